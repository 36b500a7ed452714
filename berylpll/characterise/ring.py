import math
import sys

import numpy as np

from berylpll import measure, spice
from berylpll.characterise import chain

CONTROL = {"low": 0.45, "mid": 0.85, "high": 1.25}
ENDS = ("low", "mid", "high")
WINDOW_ENDS = ("low", "high")
BANDS = range(8)
SWEEP = (0.8, 1.5, 0.01)
VRING_GUESS = chain.VRING_GUESS
FREQUENCY_GUESS = 400e6
BAND_STEP = 1.12
END_GUESS = {"low": (-0.03, 0.88), "high": (0.03, 1.12)}
PROBE_FREQUENCY = 1e9
NOISE_CHARGE = chain.NOISE_CHARGE

# the pattern repeats under a rotation of the taps every 2 pi/5, so distinct phases lie below that
PATTERN_PHASES = (0.0, 2 * math.pi / 15, 4 * math.pi / 15)
DUTY_TARGETS = (600e6, 800e6)
TARGET = 800e6

STARTS = {
    "running": "the mode-2 pattern at phase 0",
    "pattern1": "the mode-2 pattern at phase 2 pi/15",
    "pattern2": "the mode-2 pattern at phase 4 pi/15",
    "powerup": "vring rising from 0 V",
    "kicks": "charge kicks",
}


def source_deck(vdd, vctrl):
    sweep = " ".join(f"{value:g}" for value in SWEEP)
    return [
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vctrl vctrl 0 {vctrl}",
        "xbias en pref vdd 0 bias",
        "xv2i vctrl en pref vring ipump vdd 0 v2i",
        *chain.PUMP_INPUT,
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


def noise_kick(node="ph0", at=1.5e-9, charge=NOISE_CHARGE):
    # a symmetric ring can sit on its balanced point for ever in a noiseless simulator,
    # so one small charge on one tap stands in for the noise that starts the real one
    return [f"inoise 0 {node} pwl(0 0 {at} 0 {at + 20e-12} {charge / 40e-12:.4e} {at + 40e-12} 0)"]


def settle(vdd, band, end, source, guess):
    """The whole chain at the end's vctrl, with the v2i current at the vring it settles at."""
    result = chain.oscillate(vdd, band, CONTROL[end], f"band{band}_{end}", vring=guess)
    if result["mode"] != 1:
        raise ValueError(f"band {band} at vctrl {CONTROL[end]:.2f} V runs in mode {result['mode']}, not mode 1")
    result["current"] = source.at(result["vring"])
    return result


def window_starts(vring, frequency):
    starts = [chain.running(vring)]
    for index, phase in enumerate(PATTERN_PHASES[1:], start=1):
        starts.append(chain.Start(f"pattern{index}", vring, chain.pattern(vring, phase)))
    # the kicks mimic a mode-2 ring, which runs at about half the mode-1 frequency
    starts += [
        chain.Start("powerup", 0.0, noise=True),
        chain.Start("kicks", vring, kicks=2 / frequency),
    ]
    return starts


def guesses(results, band, end):
    """vring and frequency of a band at a window end, from the middle of the window and the band below."""
    middle = results[(band, "mid")]
    if band == 0:
        shift, ratio = END_GUESS[end]
    else:
        below, below_middle = results[(band - 1, end)], results[(band - 1, "mid")]
        shift, ratio = below["vring"] - below_middle["vring"], below["frequency"] / below_middle["frequency"]
    return middle["vring"] + shift, middle["frequency"] * ratio


def operating_point(frequencies, target=TARGET):
    # vctrl for the target in each band from a quadratic through its three points, and the
    # band whose solution lies nearest the middle of the window
    controls = [CONTROL[end] for end in ENDS]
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


def report(band, end, result):
    frequency = f"{result['frequency'] / 1e6:.1f} MHz" if result["mode"] else "no steady mode"
    print(
        f"# band {band} at vctrl {CONTROL[end]:.2f} V from {STARTS[result['label']]}: {frequency}, "
        f"mode {result['mode']}, vring {result['vring']:.3f} V"
    )
    print(f"mode = {result['mode']}")


def measure_bands(vdd):
    results = {}
    vring, frequency = VRING_GUESS, FREQUENCY_GUESS
    for band in BANDS:
        result = chain.oscillate(vdd, band, CONTROL["mid"], f"band{band}_mid", vring, frequency)
        result["label"] = "running"
        report(band, "mid", result)
        if result["mode"] != 1:
            raise ValueError(f"band {band} at vctrl {CONTROL['mid']:.2f} V does not settle into mode 1")
        results[(band, "mid")] = result
        vring, frequency = result["vring"], result["frequency"] * BAND_STEP

    for end in WINDOW_ENDS:
        for band in BANDS:
            vring, frequency = guesses(results, band, end)
            for attempt in range(2):
                name = f"band{band}_{end}" + (f"_{attempt}" if attempt else "")
                outcome = chain.run(vdd, band, CONTROL[end], name, window_starts(vring, frequency), frequency)
                running = outcome[0]
                if running["mode"] != 1 or abs(running["frequency"] / frequency - 1) < chain.FREQUENCY_TOLERANCE:
                    break
                # every record was sized from the frequency guess, so a poor one reruns the deck
                vring, frequency = running["vring"], running["frequency"]
            for result in outcome:
                report(band, end, result)
            if running["mode"] != 1:
                raise ValueError(f"band {band} at vctrl {CONTROL[end]:.2f} V does not settle into mode 1")

            # the v2i starts undisturbed only from the right vring
            if abs(running["vring"] - vring) >= chain.VRING_TOLERANCE:
                running = chain.oscillate(vdd, band, CONTROL[end], f"band{band}_{end}_running", running["vring"], running["frequency"])
            results[(band, end)] = running
    return results


def run():
    corner = spice.corner()
    vdd = corner["vdd"]

    for end in ENDS:
        source = measure_source(vdd, end)
        print(
            f"# v2i at vctrl {source.vctrl:.2f} V: {source.at(VRING_GUESS) * 1e3:.3f} mA at vring "
            f"{VRING_GUESS:.2f} V, {source.capacitance * 1e12:.3f} pF on vring"
        )

    results = measure_bands(vdd)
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

    def at_point(key):
        return float(np.polyval(np.polyfit(controls, [results[(nearest, end)][key] for end in ENDS], 2), vctrl))

    print(f"# 800 MHz point: band {nearest} at vctrl {vctrl:.3f} V")
    print(f"band_800 = {nearest}")
    print(f"vctrl_800_v = {vctrl:.4f}")
    print(f"vring_v = {at_point('vring'):.4f}")
    print(f"ring_v2i_power_mw = {at_point('ring_v2i_power') * 1e3:.3f}")
    middle = results[(nearest, "mid")]
    print(f"# restorer power taken at vctrl 0.85 V in band {nearest}, {middle['frequency'] / 1e6:.1f} MHz")
    print(f"restorer_power_mw = {middle['tap_power'] * 1e3:.3f}")

    for target in DUTY_TARGETS:
        band = min(BANDS, key=lambda band: abs(results[(band, "mid")]["frequency"] - target))
        result = results[(band, "mid")]
        print(f"# duty at {result['frequency'] / 1e6:.1f} MHz (band {band}, vctrl 0.85 V)")
        print(f"duty_pct = {result['duty']:.2f}")
    print(f"# duty at the top of band 7: {high[-1] / 1e6:.1f} MHz")
    print(f"duty_pct = {results[(7, 'high')]['duty']:.2f}")

    spice.print_cpu_time()


def main():
    return spice.bench_main("ring", run)


if __name__ == "__main__":
    sys.exit(main())
