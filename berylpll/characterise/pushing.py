import sys

from berylpll import measure, spice
from berylpll.characterise import chain

TARGET = 800e6
VMID = 0.85
WINDOW = (0.45, 1.25)
OFFSET = 1.65
DELTA_PCT = 1.0
TOLERANCE = 0.005
BAND_STEP = 1.12
SUPPLY_STEPS = 200


def oscillate(name, vdd, band, vctrl, guess=(chain.VRING_GUESS, chain.FREQUENCY_GUESS), steps=chain.STEPS_PER_CYCLE):
    """Frequency and vring of the running chain; guess is the (vring, frequency) that the run starts from."""
    result = chain.oscillate(vdd, band, vctrl, name, *guess, steps=steps)
    if result["mode"] != 1:
        raise spice.SimulationError(f"band {band} at vctrl {vctrl:.4f} V runs in mode {result['mode']}, not mode 1")
    frequency, vring = result["frequency"], result["vring"]
    print(f"# band {band}, vctrl {vctrl:.4f} V, vdd {vdd:.4f} V: {frequency / 1e6:.3f} MHz, vring {vring:.3f} V")
    return frequency, vring


def pick_band(vdd):
    # the logic's own search: three binary steps on the frequency at vmid
    seen = {}
    last = [chain.VRING_GUESS, None, None]

    def at(band):
        if band not in seen:
            vring, frequency, known = last
            guess = (vring, frequency * BAND_STEP ** (band - known)) if known is not None else (vring, chain.FREQUENCY_GUESS)
            seen[band], vring = oscillate(f"band{band}", vdd, band, VMID, guess)
            last[:] = [vring, seen[band], band]
        return seen[band]

    band = 0
    for bit in (4, 2, 1):
        if at(band | bit) <= TARGET:
            band |= bit
    if at(band) > TARGET:
        return band, seen[band], last[0]
    if band < 7 and abs(at(band + 1) - TARGET) < abs(seen[band] - TARGET):
        band += 1
    return band, seen[band], last[0]


def solve_vctrl(vdd, band, f_mid, vring=chain.VRING_GUESS):
    # the ring frequency follows iring, which is linear in vctrl + 1.65 V
    points = [(VMID, f_mid)]
    vctrl = TARGET / f_mid * (VMID + OFFSET) - OFFSET
    for attempt in range(4):
        vctrl = min(max(vctrl, WINDOW[0] - 0.2), WINDOW[1] + 0.2)
        frequency, vring = oscillate(f"solve{attempt}", vdd, band, vctrl, (vring, TARGET))
        points.append((vctrl, frequency))
        if abs(frequency / TARGET - 1) < TOLERANCE:
            return vctrl, frequency, vring
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        vctrl = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
    raise spice.SimulationError(f"no vctrl gives {TARGET / 1e6:.0f} MHz in band {band}: {points}")


def run():
    corner = spice.corner()
    vdd = corner["vdd"]

    band, f_mid, vring = pick_band(vdd)
    vctrl, frequency, vring = solve_vctrl(vdd, band, f_mid, vring)

    # the supply runs share the held vring and a finer time step, so that their difference is
    # the supply's effect and not the integration's
    guess = (vring, frequency)
    f_nom, vring = oscillate("supply_nominal", vdd, band, vctrl, guess, SUPPLY_STEPS)
    f_low = oscillate("supply_low", vdd * (1 - DELTA_PCT / 100), band, vctrl, guess, SUPPLY_STEPS)[0]
    f_high = oscillate("supply_high", vdd * (1 + DELTA_PCT / 100), band, vctrl, guess, SUPPLY_STEPS)[0]

    for label, value in (("low", f_low), ("high", f_high)):
        side = 100 * abs(value - f_nom) / f_nom / DELTA_PCT
        print(f"# {label} side: {value / 1e6:.4f} MHz, {side:.4f} %/%")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"vring_v = {vring:.4f}")
    print(f"frequency_mhz = {f_nom / 1e6:.3f}")
    print(f"sensitivity_pct_per_pct = {measure.supply_sensitivity(f_low, f_nom, f_high, DELTA_PCT):.5f}")

    spice.print_cpu_time()


def main():
    return spice.bench_main("pushing", run)


if __name__ == "__main__":
    sys.exit(main())
