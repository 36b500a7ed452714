import resource
import sys

from berylpll import measure, spice

TARGET = 800e6
VMID = 0.85
WINDOW = (0.45, 1.25)
OFFSET = 1.65
DELTA_PCT = 1.0
TOLERANCE = 0.005
STEP = 20e-12
SEARCH_STOP = 60e-9
SEARCH_SETTLED = 40e-9
STOP = 170e-9
SETTLED = 130e-9
SKIP = 2
CLOCK_LOAD = 20e-15
PUMP_LOAD = 0.2e-12
NOISE_CHARGE = 2e-15


def deck(vdd, band, vctrl, stop):
    lines = [f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", f"vctrl vctrl 0 {vctrl}"]
    for index in range(3):
        lines.append(f"vband{index} band{index} 0 {vdd * ((band >> index) & 1)}")
    lines += [
        "xbias en nbias pref vdd 0 bias",
        f"cnbias nbias 0 {PUMP_LOAD}",
        "xv2i vctrl en pref vring vdd 0 v2i",
        "xring vring band0 band1 band2 ph0 ph1 ph2 ph3 ph4 vdd 0 ring_core",
        "xtap0 ph0 clk vring vdd 0 restorer",
    ]
    lines += [f"xtap{tap} ph{tap} dummy{tap} vring vdd 0 restorer" for tap in range(1, 5)]
    lines.append(f"cclock clk 0 {CLOCK_LOAD}")

    # the operating point leaves a symmetric ring on its balanced point, so one small
    # charge on one tap stands in for the noise that starts a real one
    rate = NOISE_CHARGE / 20e-12
    lines.append(f"inoise 0 ph0 pwl(0 0 1.5n 0 1.51n {rate:.4e} 1.53n {rate:.4e} 1.54n 0)")

    # the ring starts from an operating point with vring near 1.4 V and pulls it to about
    # 1.1 V; the v2i's cascode gate and amplifier take over 100 ns to recover from that step,
    # so the search reads the frequency after 40 ns and the supply runs only after 130 ns
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {stop} 0 {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata {name}.data v(ph0) v(vring)",
        ".endc",
    ]
    return lines


def oscillate(name, vdd, band, vctrl, stop=SEARCH_STOP, settled=SEARCH_SETTLED):
    body = "\n".join(deck(vdd, band, vctrl, stop)).replace("{name}", name)
    log = spice.run_deck(name, body)
    data = measure.load_wrdata(log.with_name(f"{name}.data"))
    time = data["time"]
    window = time >= settled
    vring = data["v(vring)"][window].mean()
    frequency = measure.frequency(time[window], data["v(ph0)"][window], vring / 2, skip=SKIP)
    print(f"# band {band}, vctrl {vctrl:.4f} V, vdd {vdd:.4f} V: {frequency / 1e6:.2f} MHz, vring {vring:.3f} V")
    return frequency, vring


def pick_band(vdd):
    # the logic's own search: three binary steps on the frequency at vmid
    seen = {}

    def at(band):
        if band not in seen:
            seen[band] = oscillate(f"band{band}", vdd, band, VMID)[0]
        return seen[band]

    band = 0
    for bit in (4, 2, 1):
        if at(band | bit) <= TARGET:
            band |= bit
    if at(band) > TARGET:
        return band, seen[band]
    if band < 7 and abs(at(band + 1) - TARGET) < abs(seen[band] - TARGET):
        band += 1
    return band, seen[band]


def solve_vctrl(vdd, band, f_mid):
    # the ring frequency follows iring, which is linear in vctrl + 1.65 V
    points = [(VMID, f_mid)]
    vctrl = TARGET / f_mid * (VMID + OFFSET) - OFFSET
    for attempt in range(4):
        vctrl = min(max(vctrl, WINDOW[0] - 0.2), WINDOW[1] + 0.2)
        frequency, vring = oscillate(f"solve{attempt}", vdd, band, vctrl)
        points.append((vctrl, frequency))
        if abs(frequency / TARGET - 1) < TOLERANCE:
            return vctrl, frequency, vring
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        vctrl = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
    raise spice.SimulationError(f"no vctrl gives {TARGET / 1e6:.0f} MHz in band {band}: {points}")


def main():
    corner = spice.corner()
    vdd = corner["vdd"]

    band, f_mid = pick_band(vdd)
    vctrl = solve_vctrl(vdd, band, f_mid)[0]
    f_nom, vring = oscillate("supply_nominal", vdd, band, vctrl, STOP, SETTLED)
    f_low = oscillate("supply_low", vdd * (1 - DELTA_PCT / 100), band, vctrl, STOP, SETTLED)[0]
    f_high = oscillate("supply_high", vdd * (1 + DELTA_PCT / 100), band, vctrl, STOP, SETTLED)[0]

    for label, frequency in (("low", f_low), ("high", f_high)):
        side = 100 * abs(frequency - f_nom) / f_nom / DELTA_PCT
        print(f"# {label} side: {frequency / 1e6:.3f} MHz, {side:.4f} %/%")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"vring_v = {vring:.4f}")
    print(f"frequency_mhz = {f_nom / 1e6:.3f}")
    print(f"sensitivity_pct_per_pct = {measure.supply_sensitivity(f_low, f_nom, f_high, DELTA_PCT):.5f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
