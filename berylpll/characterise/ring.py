import math
import resource
import sys

import numpy as np

from berylpll import measure, spice

CONTROL = {"low": 0.45, "mid": 0.85, "high": 1.25}
ENDS = ("low", "mid", "high")
BANDS = range(8)
STOP = 40e-9
SETTLED = 20e-9
STEP = 20e-12
SKIP = 2
SWEEP = (0.8, 1.5, 0.01)
VRING_GUESS = 1.1
VRING_TOLERANCE = 1e-3
PROBE_FREQUENCY = 1e9
PUMP_LOAD = 0.2e-12
CLOCK_LOAD = 20e-15
EDGE = 70e-12
PATTERN_PHASES = (0.0, 0.4, 0.8, 1.2, 1.6)
PATTERN_AMPLITUDE = 0.4
KICK_CHARGE = 60e-15
KICK_WIDTH = 100e-12
NOISE_CHARGE = 2e-15
DUTY_TARGETS = (600e6, 800e6)
TARGET = 800e6


def bits(band):
    return [(band >> index) & 1 for index in range(3)]


def source_deck(vdd, vctrl):
    sweep = " ".join(f"{value:g}" for value in SWEEP)
    return [
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vctrl vctrl 0 {vctrl}",
        "xbias en nbias pref vdd 0 bias",
        f"cnbias nbias 0 {PUMP_LOAD}",
        "xv2i vctrl en pref vring vdd 0 v2i",
        f"vhold vring 0 dc {VRING_GUESS} ac 1",
        ".control",
        "set num_threads=1",
        f"dc vhold {sweep}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata {name}.data i(vhold)",
        # output capacitance near the ring frequency
        "op",
        f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
        f"let capacitance = -imag(i(vhold)) / (2 * pi * {PROBE_FREQUENCY:g})",
        'echo "capacitance = $&capacitance"',
        ".endc",
    ]


class Source:
    def __init__(self, vctrl, vring, current, capacitance):
        self.vctrl = vctrl
        self.vring = np.asarray(vring, dtype=float)
        self.current = np.asarray(current, dtype=float)
        self.capacitance = capacitance
        if self.vring.size < 2 or np.any(np.diff(self.vring) <= 0):
            raise ValueError(f"the v2i sweep at vctrl {vctrl} V is not a rising vring sweep")
        if not np.all(self.current > 0) or not capacitance > 0:
            raise ValueError(f"the v2i at vctrl {vctrl} V delivers no current into vring")

    def at(self, vring):
        if not self.vring[0] <= vring <= self.vring[-1]:
            raise ValueError(f"vring {vring:.3f} V lies outside the v2i sweep")
        return float(np.interp(vring, self.vring, self.current))


def measure_source(vdd, end):
    name = f"v2i_{end}"
    body = "\n".join(source_deck(vdd, CONTROL[end])).replace("{name}", name)
    log = spice.run_deck(name, body)
    data = measure.load_wrdata(log.with_name(f"{name}.data"))
    capacitance = spice.measure(log, "capacitance")
    return Source(CONTROL[end], data["time"], data["i(vhold)"], capacitance)


def fixture(vdd, band, source, current, ramp=True):
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vtaps vtap 0 {vdd}",
    ]
    for index, bit in enumerate(bits(band)):
        lines.append(f"vband{index} band{index} 0 {vdd * bit}")

    # the v2i stands here as its dc current at this vring with its output capacitance beside
    # it, because the real one takes over 100 ns to recover from the drop of vring when the
    # ring starts, longer than every run of this bench
    if ramp:
        lines.append(f"iring 0 vring pwl(0 0 1n 0 {1e-9 + EDGE} {current})")
        lines += noise_kick()
    else:
        lines.append(f"iring 0 vring {current}")
    lines.append(f"csource vring 0 {source.capacitance:.4e}")

    lines.append("xring vring band0 band1 band2 ph0 ph1 ph2 ph3 ph4 vdd 0 ring_core")
    lines.append("xtap0 ph0 clk vring vtap 0 restorer")
    for tap in range(1, 5):
        lines.append(f"xtap{tap} ph{tap} dummy{tap} vring vtap 0 restorer")
    lines.append(f"cclock clk 0 {CLOCK_LOAD}")
    return lines


def noise_kick(node="ph0", at=1.5e-9, charge=NOISE_CHARGE):
    # a symmetric ring can sit on its balanced point for ever in a noiseless simulator,
    # so one small charge on one tap stands in for the noise that starts the real one
    return [f"inoise 0 {node} pwl(0 0 {at} 0 {at + 20e-12} {charge / 40e-12:.4e} {at + 40e-12} 0)"]


def control(name, stop=STOP):
    vectors = " ".join(f"v(ph{tap})" for tap in range(5))
    return [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {stop} 0 {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.data {vectors} v(vring) v(clk) i(vsupply) i(vtaps)",
        ".endc",
    ]


def pattern_start(vring, phase):
    # .ic without uic: the operating point is solved with the taps held, so vring, the
    # band gates and the restorer bias start where they belong instead of at zero
    values = [
        vring / 2 + PATTERN_AMPLITUDE * vring * math.cos(tap * 4 * math.pi / 5 + phase * math.pi)
        for tap in range(5)
    ]
    return [".ic " + " ".join(f"v(ph{tap})={value:.4f}" for tap, value in enumerate(values))]


def kick_sources(period):
    # two rounds in the mode-2 firing order, then two in the mode-3 order
    orders = [(0, 2, 4, 1, 3)] * 2 + [(0, 3, 1, 4, 2)] * 2
    spacing = period / 5
    amplitude = KICK_CHARGE / KICK_WIDTH
    times = {tap: [] for tap in range(5)}
    start = 1e-9
    for order in orders:
        for tap in order:
            times[tap].append(start)
            start += spacing
    lines = []
    for tap, starts in times.items():
        points = ["0 0"]
        for begin in starts:
            points += [
                f"{begin:.4e} 0",
                f"{begin + 20e-12:.4e} {amplitude:.4e}",
                f"{begin + KICK_WIDTH:.4e} {amplitude:.4e}",
                f"{begin + KICK_WIDTH + 20e-12:.4e} 0",
            ]
        lines.append(f"ikick{tap} 0 ph{tap} pwl({' '.join(points)})")
    return lines


def simulate(name, lines, stop=STOP):
    log = spice.run_deck(name, "\n".join(lines + control(name, stop)))
    data = measure.load_wrdata(log.with_name(f"{name}.data"))
    return data


def analyse(data, vdd, current):
    time = data["time"]
    window = time >= SETTLED
    if np.count_nonzero(window) < 10:
        raise ValueError("the run holds no samples after the settling time")
    t = time[window]
    span = t[-1] - t[0]
    taps = [data[f"v(ph{tap})"][window] for tap in range(5)]
    vring = np.trapezoid(data["v(vring)"][window], t) / span
    level = vring / 2
    result = {
        "vring": vring,
        "mode": measure.ring_mode(t, taps, level, skip=SKIP),
        "ring_power": vring * current,
        "tap_power": -np.trapezoid(data["i(vtaps)"][window], t) / span * vdd,
    }

    # a start state that ends latched or wandering is reported as mode 0 by the mode row
    if result["mode"] == 0:
        result["frequency"] = result["duty"] = math.nan
        return result
    result["frequency"] = measure.frequency(t, taps[0], level, skip=SKIP)
    result["duty"] = measure.duty_cycle(t, data["v(clk)"][window], vdd / 2, skip=SKIP)
    return result


def operating_point(frequencies, target=TARGET):
    # vctrl for the target in each band from a quadratic through its three points, and the
    # band whose solution lies nearest the middle of the window
    controls = [CONTROL[end] for end in ("low", "mid", "high")]
    solutions = {}
    for band, values in frequencies.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (3,) or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise ValueError(f"band {band} needs three rising frequencies, got {values}")
        if not values[0] <= target <= values[-1]:
            continue
        roots = np.roots(np.polyfit(controls, values - target, 2))
        roots = [root.real for root in roots if abs(root.imag) < 1e-9 and controls[0] - 1e-6 <= root.real <= controls[-1] + 1e-6]
        if roots:
            solutions[band] = min(roots, key=lambda root: abs(root - CONTROL["mid"]))
    if not solutions:
        raise ValueError(f"no band reaches {target / 1e6:.0f} MHz inside the control window")
    band = min(solutions, key=lambda band: abs(solutions[band] - CONTROL["mid"]))
    return band, float(solutions[band])


def settle(vdd, band, end, source, guess):
    # the v2i current falls slightly as vring rises, so a run is repeated until its current
    # is the one that the v2i delivers at the vring where the ring settled
    current = source.at(guess)
    for attempt in range(3):
        name = f"band{band}_{end}" + (f"_{attempt}" if attempt else "")
        result = analyse(simulate(name, fixture(vdd, band, source, current)), vdd, current)
        result["current"] = current
        if result["mode"] == 0:
            return result
        matched = source.at(result["vring"])
        if abs(matched / current - 1) < VRING_TOLERANCE:
            return result
        current = matched
    raise ValueError(f"band {band} at vctrl {source.vctrl:.2f} V finds no vring that matches the v2i current")


def report(label, result):
    print(
        f"# {label}: {result['frequency'] / 1e6:.1f} MHz, mode {result['mode']}, "
        f"vring {result['vring']:.3f} V, duty {result['duty']:.1f} %"
    )
    print(f"mode = {result['mode']}")


def run():
    corner = spice.corner()
    vdd = corner["vdd"]

    sources = {end: measure_source(vdd, end) for end in ENDS}
    for end, source in sources.items():
        print(
            f"# v2i at vctrl {source.vctrl:.2f} V: {source.at(VRING_GUESS) * 1e3:.3f} mA at vring "
            f"{VRING_GUESS:.2f} V, {source.capacitance * 1e12:.3f} pF on vring"
        )

    results = {}
    for end in ENDS:
        guess = VRING_GUESS
        for band in BANDS:
            result = settle(vdd, band, end, sources[end], guess)
            results[(band, end)] = result
            label = f"band {band} at vctrl {CONTROL[end]:.2f} V ({result['current'] * 1e3:.3f} mA) from power-up"
            report(label, result)
            if result["mode"] == 0:
                raise ValueError(f"band {band} at vctrl {CONTROL[end]:.2f} V does not settle into a mode")
            guess = result["vring"]

    for band in (0, 7):
        for end in ("low", "high"):
            base = results[(band, end)]
            current = base["current"]
            for phase in PATTERN_PHASES:
                name = f"pattern{band}_{end}_{int(round(phase * 10))}"
                lines = fixture(vdd, band, sources[end], current, ramp=False) + pattern_start(base["vring"], phase)
                result = analyse(simulate(name, lines), vdd, current)
                report(f"band {band} at vctrl {CONTROL[end]:.2f} V from the mode-2 pattern at {phase:.1f} pi", result)

            name = f"kicks{band}_{end}"
            # the kicks mimic a mode-2 ring, which runs at about half the mode-1 frequency
            lines = fixture(vdd, band, sources[end], current, ramp=False) + kick_sources(2 / base["frequency"])
            result = analyse(simulate(name, lines, STOP + 10e-9), vdd, current)
            report(f"band {band} at vctrl {CONTROL[end]:.2f} V after charge kicks", result)

    low = [results[(band, "low")]["frequency"] for band in BANDS]
    high = [results[(band, "high")]["frequency"] for band in BANDS]
    print(f"f_low_mhz = {low[0] / 1e6:.2f}")
    print(f"f_high_mhz = {high[-1] / 1e6:.2f}")
    print(f"overlap_min_pct = {measure.band_overlap(low, high):.2f}")

    for band in BANDS:
        middle = results[(band, "mid")]["frequency"]
        slope = (high[band] - low[band]) / (CONTROL["high"] - CONTROL["low"])
        print(f"# band {band}: {low[band] / 1e6:.1f} to {high[band] / 1e6:.1f} MHz")
        print(f"fmid_mhz = {middle / 1e6:.2f}")
        print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")

    nearest, vctrl = operating_point({band: [results[(band, end)]["frequency"] for end in ENDS] for band in BANDS})
    controls = [CONTROL[end] for end in ENDS]
    vring = np.polyval(np.polyfit(controls, [results[(nearest, end)]["vring"] for end in ENDS], 2), vctrl)
    current = np.polyval(np.polyfit(controls, [results[(nearest, end)]["current"] for end in ENDS], 2), vctrl)
    middle = results[(nearest, "mid")]
    print(f"# 800 MHz point: band {nearest} at vctrl {vctrl:.3f} V ({current * 1e3:.3f} mA)")
    print(f"band_800 = {nearest}")
    print(f"vctrl_800_v = {vctrl:.4f}")
    print(f"vring_v = {vring:.4f}")
    print(f"ring_power_mw = {vring * current * 1e3:.3f}")
    print(f"# restorer power taken at vctrl 0.85 V in band {nearest}, {middle['frequency'] / 1e6:.1f} MHz")
    print(f"restorer_power_mw = {middle['tap_power'] * 1e3:.3f}")

    for target in DUTY_TARGETS:
        band = min(BANDS, key=lambda band: abs(results[(band, "mid")]["frequency"] - target))
        result = results[(band, "mid")]
        print(f"# duty at {result['frequency'] / 1e6:.1f} MHz (band {band}, vctrl 0.85 V)")
        print(f"duty_pct = {result['duty']:.2f}")
    print(f"# duty at the top of band 7: {high[-1] / 1e6:.1f} MHz")
    print(f"duty_pct = {results[(7, 'high')]['duty']:.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s")


def main():
    try:
        run()
    except (spice.SimulationError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
