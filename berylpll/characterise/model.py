import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import interpolate, optimize

from berylpll import loop as pll
from berylpll import measure, noise, spice
from berylpll.characterise import chain

ROOT = pathlib.Path(__file__).resolve().parents[2]
REFERENCE_HZ = 50e6
RATIOS = (12, 14, 16)
NOISE_RATIO = 16
VMID = 0.85
WINDOW = (0.45, 1.25)
EDGE_MARGIN = 0.2
SLOPE_STEP = 0.03
SUPPLY_RANGE = (1.71, 1.89)
SUPPLY_SPREAD = 0.05
BANDS = range(8)
SUPPLY_STEP_PCT = 1.0

CHARGE_CONTROLS = (0.45, 0.85, 1.25)
CHARGE_CODES = (0, 8, 15)
EDGE = 60e-12
POLE_FIT_HZ = 10e6
PHASE_TOLERANCE = math.radians(3)
# decks of the pump alone take ipump from the v2i with vring held where the ring settles near 800 MHz
VRING_HOLD = 1.1
PUMP_REFERENCE = ["xv2i vctrl en pref vring ipump vdd 0 v2i", f"vringhold vring 0 {VRING_HOLD}"]

MISMATCH_SAMPLES = 30
MISMATCH_SIGMAS = 3
TRIM_ENDS = (0, 15)

KICKS = 24
KICK_SPACING = 3
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 4e-12
KICK_START = 15e-9
KICK_STEP = 10e-12
NOISE_PHASES = 16
ISF_HARMONICS = 6
FLICKER_HZ = 10e3
RING_NODES = 5

OFFSETS = np.logspace(3, 8.5, 111)
JITTER_BAND = (10e3, 100e6)
RIPPLE_PP = 3e-3
RIPPLE_HZ = (100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6, 20e6)
START_STOP = 3e-6
START_TOLERANCE = 0.01


def read_raw(path):
    """Vectors of an ASCII rawfile from ngspice's write, real plots only."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"rawfile {path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise spice.SimulationError(f"rawfile {path} has no variables or values") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = " ".join(lines[values:]).split()
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise spice.SimulationError(f"rawfile {path} holds {len(numbers)} numbers for {points} points of {count}") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def device_noise(raw):
    """Per-device output noise (V²/Hz) as flicker and the rest, keyed by device.

    A device's own entry holds its total, and its parts hang below it. ngspice writes a
    MOS device as onoise.m.NAME with parts .1overf, .id and so on, but a resistor or a
    bipolar as onoise_r.NAME or onoise_q.NAME with parts _1overf, _thermal, _ic and so on.
    The devices must add up to the run's total output noise.
    """
    names = {name for name in raw if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    parts = {name for name in names
             if any(name.rsplit(mark, 1)[0] in names for mark in (".", "_") if mark in name)}
    devices = {}
    for name in names - parts:
        total = raw[name] ** 2
        flicker = np.zeros_like(total)
        for mark in (".", "_"):
            if f"{name}{mark}1overf" in parts:
                flicker = raw[f"{name}{mark}1overf"] ** 2
        devices[name[len("onoise."):]] = (flicker, np.maximum(total - flicker, 0.0))
    orphans = [name for name in names if name.endswith("1overf") and name not in parts]
    if orphans:
        raise spice.SimulationError(f"the noise run holds flicker parts without their device: {', '.join(sorted(orphans))}")
    if not devices:
        raise spice.SimulationError("the noise run lists no device contributions")
    if "onoise_spectrum" in raw:
        summed = sum(flicker + rest for flicker, rest in devices.values())
        total = raw["onoise_spectrum"] ** 2
        if np.any(np.abs(summed - total) > 0.01 * total):
            raise spice.SimulationError("the devices of the noise run do not add up to its total output noise")
    return devices


def grouped(devices, groups):
    """Noise summed over the devices of each named instance (xbias, xv2i, ...)."""
    sums = {}
    for device, (flicker, rest) in devices.items():
        for group, instance in groups.items():
            if f".{instance}." in f".{device}.":
                sums[group] = sums.get(group, 0.0) + flicker + rest
                break
    missing = set(groups) - set(sums)
    if missing:
        raise spice.SimulationError(f"the noise run names no device of {', '.join(sorted(missing))}")
    return sums


# bands


def in_mode_1(result, band, vctrl):
    if result["mode"] != 1:
        raise ValueError(f"band {band} at vctrl {vctrl:.3f} V runs in mode {result['mode']}, not mode 1")
    return float(result["frequency"]), float(result["vring"])


def oscillate(vdd, band, vctrl, name, vring, frequency):
    return in_mode_1(chain.oscillate(vdd, band, vctrl, name, vring=vring, frequency=frequency), band, vctrl)


def oscillate_all(vdd, points, name):
    """Frequency and vring at each chain.Point, every round of runs in one deck."""
    return [in_mode_1(result, point.band, point.vctrl)
            for point, result in zip(points, chain.oscillate_all(vdd, points, name))]


def band_guess(frequency, vring, controls, band, index):
    """The frequency and vring that a band's run at controls[index] is set from, from the runs before it."""
    vctrl = controls[index]
    # vring barely moves between bands, and the bands step by a near-constant ratio
    if band >= 2:
        return frequency[band - 1, index] ** 2 / frequency[band - 2, index], vring[band - 1, index]
    if band:
        return frequency[0, index] * 1.08, vring[0, index]
    if index >= 2:
        slope = (vring[0, index - 1] - vring[0, index - 2]) / (controls[index - 1] - controls[index - 2])
        return (frequency[0, index - 1] * (vctrl + 1.65) / (controls[index - 1] + 1.65),
                vring[0, index - 1] + slope * (vctrl - controls[index - 1]))
    if index:
        return frequency[0, 0] * (vctrl + 1.65) / (controls[0] + 1.65), vring[0, 0] + 0.1 * (vctrl - controls[0])
    return 400e6, 1.0


def band_frequencies(vdd, controls):
    """Frequency and vring of every band at each held vctrl, each run started from the runs before it.

    Band 0 goes one vctrl at a time, each run guessed from the last; every later band is guessed
    from the two bands below it at the same vctrl, so its five runs share one deck.
    """
    frequency = np.zeros((len(BANDS), len(controls)))
    vring = np.zeros_like(frequency)
    for index, vctrl in enumerate(controls):
        guess = band_guess(frequency, vring, controls, 0, index)
        frequency[0, index], vring[0, index] = oscillate(vdd, 0, vctrl, f"band0_{index}", guess[1], guess[0])
    for band in BANDS[1:]:
        points = []
        for index, vctrl in enumerate(controls):
            guess = band_guess(frequency, vring, controls, band, index)
            points.append(chain.Point(f"band{band}_{index}", band, vctrl, vring=guess[1], frequency=guess[0]))
        frequency[band], vring[band] = np.array(oscillate_all(vdd, points, f"band{band}")).T
    return frequency, vring


def supply_frequencies(vdd, point):
    """Ring frequency at the lock point's vctrl with bias, v2i and ring on vdd ±1%."""
    return [
        oscillate(vdd * scale, point.band, point.vctrl, f"supply_{label}", point.vring, point.target)[0]
        for label, scale in (("low", 1 - SUPPLY_STEP_PCT / 100), ("high", 1 + SUPPLY_STEP_PCT / 100))
    ]


def v2i_currents(vdd, pairs):
    """The v2i's dc current into vring at each (vctrl, vring)."""
    lines = [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", f"vctrl vctrl 0 {pairs[0][0]}",
        "xbias en pref vdd 0 bias", "xv2i vctrl en pref vring ipump vdd 0 v2i", *chain.PUMP_INPUT, f"vhold vring 0 {pairs[0][1]}",
    ]
    runs = []
    for index, (vctrl, vring) in enumerate(pairs):
        runs += [f"alter vctrl dc = {vctrl:.5f}", f"alter vhold dc = {vring:.5f}", "op",
                 f'echo "iring_{index} = $&i(vhold)"']
    log = spice.run_deck("v2i_dc", "\n".join(lines + spice.control(runs)))
    return np.array([spice.measure(log, f"iring_{index}") for index in range(len(pairs))])


class Band:
    def __init__(self, number, controls, frequency, vring):
        if np.any(np.diff(frequency) <= 0):
            raise ValueError(f"band {number} frequency does not rise with vctrl: {frequency}")
        self.number = number
        self.controls = np.asarray(controls)
        self.frequency = np.asarray(frequency)
        self.vring = np.asarray(vring)
        self.f = interpolate.CubicSpline(self.controls, self.frequency)
        self.ring = interpolate.CubicSpline(self.controls, self.vring)

    def holds(self, target):
        return self.f(WINDOW[0]) <= target <= self.f(WINDOW[1])

    def lock(self, target):
        low, high = (WINDOW if self.holds(target) else (self.controls[0], self.controls[-1]))
        return optimize.brentq(lambda v: self.f(v) - target, low, high, xtol=1e-7)


class LockPoint:
    """A lock point from two chain runs either side of it: Kvco, vring and the ring's load."""

    def __init__(self, ratio, band, vctrl, frequency, vring, current):
        self.ratio = ratio
        self.band = band
        self.target = ratio * REFERENCE_HZ
        (f_low, f_high), (r_low, r_high), (i_low, i_high) = frequency, vring, current
        self.kvco = (f_high - f_low) / (2 * SLOPE_STEP)
        if not self.kvco > 0:
            raise ValueError(f"band {band} does not speed up with vctrl near {vctrl:.3f} V")
        self.vctrl = vctrl + (self.target - 0.5 * (f_low + f_high)) / self.kvco
        share = (self.vctrl - vctrl + SLOPE_STEP) / (2 * SLOPE_STEP)
        self.vring = r_low + share * (r_high - r_low)
        self.current = i_low + share * (i_high - i_low)
        # the ring's exponent in f against its current, and the v2i's slope, along the band
        self.gamma = math.log(f_high / f_low) / math.log(i_high / i_low)
        self.gm = (i_high - i_low) / (2 * SLOPE_STEP)
        # the ring's own small-signal resistance, along the band's measured curve
        self.load = (r_high - r_low) / (i_high - i_low)
        self.ring_gain = self.kvco / ((r_high - r_low) / (2 * SLOPE_STEP))
        self.poles = ()
        self.response = None
        self.pump = {}

    def label(self):
        return f"ratio {self.ratio}, band {self.band}, vctrl {self.vctrl:.3f} V"


def lock_points(vdd, bands):
    """Every band whose window holds each ratio's target, measured either side of the lock point."""
    found = []
    for ratio in RATIOS:
        target = ratio * REFERENCE_HZ
        holding = [band for band in bands if band.holds(target)]
        if not holding:
            # the search still ends in the band nearest at vmid, which locks outside the window
            reaching = [band for band in bands if band.frequency[0] <= target <= band.frequency[-1]]
            holding = [min(reaching, key=lambda band: abs(float(band.f(VMID)) - target))] if reaching else []
            for band in holding:
                print(f"# no band holds {target / 1e6:.0f} MHz inside the control window, band {band.number} "
                      f"locks outside it")
        for band in holding:
            vctrl = band.lock(target)
            found.append((ratio, band.number, vctrl, [
                chain.Point(f"lock{ratio}_b{band.number}_{label}", band.number, vctrl + side * SLOPE_STEP,
                            vring=float(band.ring(vctrl + side * SLOPE_STEP)), frequency=float(band.f(vctrl + side * SLOPE_STEP)))
                for side, label in ((-1, "low"), (1, "high"))]))
    # the points either side of every lock point are guessed from the bands' curves alone, so they share a deck
    results = iter(oscillate_all(vdd, [point for *_, sides in found for point in sides], "lock"))
    found = [(ratio, band, vctrl, [next(results), next(results)]) for ratio, band, vctrl, _ in found]
    pairs = [(vctrl + side * SLOPE_STEP, run[1]) for _, _, vctrl, runs in found for side, run in zip((-1, 1), runs)]
    currents = v2i_currents(vdd, pairs).reshape(-1, 2)
    return [LockPoint(ratio, band, vctrl, [run[0] for run in runs], [run[1] for run in runs], current)
            for (ratio, band, vctrl, runs), current in zip(found, currents)]


def searched(bands, points, ratio):
    """The lock point that the band search picks: the band nearest the target at vmid."""
    target = ratio * REFERENCE_HZ
    band = min(bands, key=lambda band: abs(float(band.f(VMID)) - target))
    for point in points:
        if point.ratio == ratio and point.band == band.number:
            return point
    raise ValueError(f"band {band.number}, nearest {target / 1e6:.0f} MHz at vmid, cannot reach it in the window")


# filter


def filter_from_netlist():
    """R, C1 and C2 of lpf, fitted to the impedance of the lpf in the run's netlist."""
    netlist = spice.netlist_path()
    cells = spice.subcircuits(netlist.read_text(errors="replace"))
    if "lpf" not in cells:
        raise spice.SimulationError(f"{netlist} holds no lpf subcircuit")
    devices = [spice.element_nodes(words)[1] or "" for words in cells["lpf"][1]]
    resistors = sum("res_high_po" in device for device in devices)
    capacitors = sum("cap_mim_m3_1" in device for device in devices)
    if not resistors or not capacitors:
        raise spice.SimulationError(f"the lpf of {netlist} has no res_high_po or no cap_mim_m3_1")

    lines = [
        "vsupply vdd 0 {vdd}", "vforce force 0 0", "xlpf vctrl force vdd 0 lpf",
        "vbias bias 0 0.85", "rbias bias vctrl 1e12", "itest 0 vctrl dc 0 ac 1",
        *spice.control(["ac dec 10 10k 100meg", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
                  "wrdata lpf_z.txt zr zi"]),
    ]
    spice.run_deck("lpf_z", "\n".join(lines))
    data = measure.load_wrdata(spice.run_folder() / "lpf_z.txt")
    f = data["time"]
    measured = data["zr"] + 1j * data["zi"]

    def residual(logs):
        model = pll.impedance(pll.Filter(*np.exp(logs)), f)
        ratio = np.log(model / measured)
        return np.concatenate([ratio.real, ratio.imag])

    fit = optimize.least_squares(residual, np.log([13e3, 33e-12, 1.75e-12]), x_scale=1.0)
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.05:
        raise ValueError(f"the lpf impedance departs {worst:.3f} (log) from R, C1 and C2")
    print(f"# lpf: {resistors} res_high_po and {capacitors} cap_mim_m3_1 in {netlist.name}, fit within {100 * worst:.2f} %")
    return pll.Filter(*(float(value) for value in np.exp(fit.x)))


# pump and phase detector


def pump_dc(vdd):
    lines = [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}",
        *spice.bus("trim", 8, 4, vdd),
        "vup up 0 0", f"vupb up_b 0 {vdd}", "vdn dn 0 0", f"vdnb dn_b 0 {vdd}",
        f"vhold vctrl 0 {VMID}",
        "xbias en pref vdd 0 bias", *PUMP_REFERENCE,
        "xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp",
    ]
    runs = []
    # each op's current is echoed at once, because vectors do not outlive their analysis
    for index, vctrl in enumerate(WINDOW + (VMID,)):
        runs += [f"alter vhold dc = {vctrl}", "op", f'echo "idle_{index} = $&i(vhold)"',
                 f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op", f'echo "down_{index} = $&i(vhold)"',
                 "alter vdn dc = 0", f"alter vdnb dc = {vdd}", f"alter vup dc = {vdd}", "alter vupb dc = 0"]
        for code in range(16) if vctrl == VMID else (8,):
            runs += [f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(code, 4))]
            runs += ["op", f'echo "up_{index}_{code} = $&i(vhold)"']
        runs += ["alter vup dc = 0", f"alter vupb dc = {vdd}"]
        runs += [f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(8, 4))]
    log = spice.run_deck("pump_dc", "\n".join(lines + spice.control(runs)))
    controls = [*WINDOW, VMID]
    middle = len(WINDOW)
    idle = [spice.measure(log, f"idle_{index}") for index in range(len(controls))]
    down = [idle[index] - spice.measure(log, f"down_{index}") for index in range(len(controls))]
    up8 = [spice.measure(log, f"up_{index}_8") - idle[index] for index in range(len(controls))]
    up = [spice.measure(log, f"up_{middle}_{code}") - idle[middle] for code in range(16)]
    order = np.argsort(controls)
    mean = interpolate.interp1d(np.array(controls)[order], 0.5 * (np.array(up8) + np.array(down))[order])
    pump_current = 0.5 * (up[8] + down[middle])
    trim_step = (up[15] - up[0]) / (15 * pump_current)
    print(f"# pump at vmid: up {up[8] * 1e6:.2f} uA at code 8, dn {down[middle] * 1e6:.2f} uA, "
          f"trim {up[0] * 1e6:.2f} to {up[15] * 1e6:.2f} uA")
    return pump_current, trim_step, mean


def pump_lines(vdd, vctrl, vring):
    # the v2i's ipump passes through vipsense so that its copy of the ring current is read
    return [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}",
        *spice.bus("trim", 8, 4, vdd),
        "vup up 0 0", f"vupb up_b 0 {vdd}", "vdn dn 0 0", f"vdnb dn_b 0 {vdd}",
        f"vhold vctrl 0 {vctrl:.5f}", f"vringhold vring 0 {vring:.5f}",
        "xbias en pref vdd 0 bias", "xv2i vctrl en pref vring ipump_v2i vdd 0 v2i", "vipsense ipump_v2i ipump 0",
        "xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp",
    ]


def pump_runs(vdd, pairs, codes):
    runs = []
    for index, (vctrl, vring) in enumerate(pairs):
        runs += [f"alter vhold dc = {vctrl:.5f}", f"alter vringhold dc = {vring:.5f}", "op",
                 f'echo "idle_{index} = $&i(vhold)"', f'echo "iring_{index} = $&i(vringhold)"',
                 f'echo "ipump_{index} = $&i(vipsense)"',
                 f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op", f'echo "down_{index} = $&i(vhold)"',
                 "alter vdn dc = 0", f"alter vdnb dc = {vdd}", f"alter vup dc = {vdd}", "alter vupb dc = 0"]
        for code in codes:
            runs += [f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(code, 4))]
            runs += ["op", f'echo "up_{index}_{code} = $&i(vhold)"']
        runs += ["alter vup dc = 0", f"alter vupb dc = {vdd}"]
        runs += [f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(8, 4))]
    return runs


def pump_read(log, count, codes):
    found = []
    for index in range(count):
        idle = spice.measure(log, f"idle_{index}")
        found.append({
            "iring": spice.measure(log, f"iring_{index}"),
            "ipump": abs(spice.measure(log, f"ipump_{index}")),
            "dn": idle - spice.measure(log, f"down_{index}"),
            "up": {code: spice.measure(log, f"up_{index}_{code}") - idle for code in codes},
        })
    return found


def supplies(vdd):
    """Supplies of the bandwidth and margin rows: the range of the specification, and ±5 % of the corner's own."""
    return sorted({round(value, 4) for value in (vdd, *SUPPLY_RANGE, vdd * (1 - SUPPLY_SPREAD), vdd * (1 + SUPPLY_SPREAD))})


def pump_at_points(vdd, points, curve):
    """The pump's currents, the ring current and ipump at each lock point's vctrl and vring, at each supply.

    The bias, v2i and pump run on the supply together, with vring held at the lock point's,
    so the pump current is what the v2i's copy gives there. curve adds (vctrl, vring) pairs
    read at the corner's own supply alone.
    """
    codes = range(16)
    pairs = [(point.vctrl, point.vring) for point in points]
    for supply in supplies(vdd):
        extra = curve if supply == vdd else []
        chosen = pairs + list(extra)
        name = f"pump_points_{supply * 1000:.0f}"
        log = spice.run_deck(name, "\n".join(pump_lines(supply, *chosen[0]) + spice.control(pump_runs(supply, chosen, codes))))
        found = pump_read(log, len(chosen), codes)
        for point, values in zip(points, found):
            point.pump[supply] = values
        if extra:
            curve_values = found[len(pairs):]
    return curve_values


def pump_mismatch(vdd, point):
    """Untrimmed UP over DN less one at code 8, one dc run for each of MISMATCH_SAMPLES device mismatch samples.

    Each sample is the corner's header with the kit's mismatch switched on and its own seed,
    as signoff samples the pump's mismatch bench, at the lock point's vctrl and vring.
    """
    text = spice.header_path().read_text()
    if "MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise spice.SimulationError("the corner's header sets no mismatch switch or seed to sample with")
    mismatch = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        header = spice.run_folder() / f"header_mismatch_{seed}.spice"
        header.write_text(re.sub(r"^\.option seed=\d+", f".option seed={seed}",
                                 text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), flags=re.M))
        log = spice.run_deck(f"pump_mismatch_{seed}", "\n".join(
            pump_lines(vdd, point.vctrl, point.vring) + spice.control(pump_runs(vdd, [(point.vctrl, point.vring)], (8,)))),
            header=header)
        values = pump_read(log, 1, (8,))[0]
        mismatch.append(values["up"][8] / values["dn"] - 1)
    return np.array(mismatch)


def pfd_lines(vdd, vctrl, code):
    rise = f"4n {4e-9 + EDGE:.4e}"
    return [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}",
        *spice.bus("trim", code, 4, vdd),
        f"vref ref_src 0 pwl(0 0 {rise.split()[0]} 0 {rise.split()[1]} {vdd} 14n {vdd} {14e-9 + EDGE:.4e} 0)",
        f"vfb fb_src 0 pwl(0 0 {rise.split()[0]} 0 {rise.split()[1]} {vdd} 14n {vdd} {14e-9 + EDGE:.4e} 0)",
        "rref ref_src ref 100", "rfb fb_src fb 100",
        "xbias en pref vdd 0 bias", *PUMP_REFERENCE,
        "xpfd ref fb en up up_b dn dn_b early slip vdd 0 pfd",
        "xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp",
        f"vhold vctrl 0 {vctrl}",
        # wire loads of the top level
        "cw_up up 0 4f", "cw_up_b up_b 0 4f", "cw_dn dn 0 4f", "cw_dn_b dn_b 0 4f",
        "cw_vctrl vctrl 0 12f", "cw_ipump ipump 0 8f", "cw_pref pref 0 8f",
        "cw_ref ref 0 10f", "cw_fb fb 0 15f", "cearly early 0 5f", "cslip slip 0 5f",
        ".options method=trap trtol=1 reltol=2e-4 abstol=1e-13",
    ]


def pfd_timing(vdd):
    """Net pump charge per comparison at zero error, reset width, arbiter flip and slip threshold."""
    # vectors made before the first run live in the const plot and outlast every run
    runs = [f"let half = {vdd / 2}", f"let supply = {vdd}", "let edge = 60p"]
    runs += [f"let {name} = 0" for name in ("low", "high", "middle", "rise", "top", "stop", "flip", "threshold",
                                            "first_early", "charge", "width_up", "width_dn")]
    for index, vctrl in enumerate(CHARGE_CONTROLS):
        runs.append(f"alter vhold dc = {vctrl}")
        for code in CHARGE_CODES:
            runs += [f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(code, 4))]
            runs += ["tran 20p 22n 0 200p", "meas tran charge integ i(vhold) from=2n to=22n",
                     f'echo "charge_{index}_{code} = $&charge"']
            if vctrl == VMID and code == 8:
                runs += [
                    "meas tran width_up trig v(up) val=half rise=1 targ v(up) val=half fall=1",
                    "meas tran width_dn trig v(dn) val=half rise=1 targ v(dn) val=half fall=1",
                    'echo "width_up = $&width_up"', 'echo "width_dn = $&width_dn"',
                    *[f"meas tran {node}_{level} when v(xpfd.{node}_buf)={vdd * fraction} rise=1"
                      for node in ("ref", "fb") for level, fraction in (("low", 0.4), ("high", 0.6))],
                    *[f'echo "{node}_{level} = $&{node}_{level}"' for node in ("ref", "fb") for level in ("low", "high")],
                ]
    runs += [f"alter vhold dc = {VMID}"]
    runs += [f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(8, 4))]

    # the runs below give fb a single rising edge at 4 ns plus the error, as the pfd bench does
    runs += [
        "let low = -20p", "let high = 20p", "let rise = 4n + low", "let top = rise + edge",
        "alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]",
        "tran 20p 7.5n 0 200p", "meas tran early_low find v(early) at=7.5n", "let first_early = early_low",
        "let rise = 4n + high", "let top = rise + edge",
        "alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]",
        "tran 20p 7.5n 0 200p", "meas tran early_high find v(early) at=7.5n",
        "let flip = 1",
        "if (first_early gt half) and (early_high lt half)",
        "  while high - low > 0.5p",
        "    let middle = (low + high)/2", "    let rise = 4n + middle", "    let top = rise + edge",
        "    alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]",
        "    tran 20p 7.5n 0 200p", "    meas tran early_middle find v(early) at=7.5n",
        "    if early_middle > half", "      let low = middle", "    else", "      let high = middle", "    end",
        "  end",
        "  let flip = (low + high)/2",
        "end",
        'echo "arbiter_flip = $&flip"',
    ]
    for sign, label in ((1, "late"), (-1, "early")):
        runs += [
            "let low = 0", "let high = 2.56n", f"let rise = 4n + {sign}*high", "let top = rise + edge",
            "let stop = 4n + high + 3n",
            "alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]",
            "tran 20p $&stop 0 200p", "let stop = stop - 10p", "meas tran slip_high find v(slip) at=$&stop",
            "let threshold = 1",
            "if slip_high > half",
            "  while high - low > 40p",
            "    let middle = (low + high)/2", f"    let rise = 4n + {sign}*middle", "    let top = rise + edge",
            "    let stop = 4n + middle + 3n",
            "    alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]",
            "    tran 20p $&stop 0 200p", "    let stop = stop - 10p",
            "    meas tran slip_middle find v(slip) at=$&stop",
            "    if slip_middle > half", "      let high = middle", "    else", "      let low = middle", "    end",
            "  end",
            "  let threshold = (low + high)/2",
            "end",
            f'echo "slip_{label} = $&threshold"',
        ]
    log = spice.run_deck("pfd_pump", "\n".join(pfd_lines(vdd, VMID, 8) + [".control", "set num_threads=1", *runs, ".endc"]))
    values = spice.measures(log)

    charge = np.array([[spice.measure(log, f"charge_{index}_{code}") for code in CHARGE_CODES]
                       for index in range(len(CHARGE_CONTROLS))])
    table = [list(np.interp(range(16), CHARGE_CODES, row)) for row in charge]
    flip = values.get("arbiter_flip")
    if flip is None or flip == 1:
        raise ValueError("the arbiter does not flip between fb 20 ps early and 20 ps late")
    slips = [values.get("slip_late"), values.get("slip_early")]
    if None in slips or 1 in slips:
        raise ValueError("slip is not set by a 2.56 ns phase error on both sides")
    width = 0.5 * (spice.measure(log, "width_up") + spice.measure(log, "width_dn"))
    return {
        "net_charge": {"vctrl": list(CHARGE_CONTROLS), "code": list(range(16)), "coulomb": table},
        "reset_width": width,
        "arbiter_offset": flip,
        "slip_threshold": min(abs(value) for value in slips),
        "slopes": tuple(0.2 * vdd / (spice.measure(log, f"{node}_high") - spice.measure(log, f"{node}_low"))
                        for node in ("ref", "fb")),
    }


# ring load and v2i small signal


def ring_capacitance(vdd, band, vring, phases=8):
    """vring's capacitance to ground with the taps held at snapshots of a mode-1 cycle."""
    lines = [
        f"vsupply vdd 0 {vdd}", f"vring vring 0 dc {vring} ac 1",
        *spice.bus("band", band, 3, vdd),
        "xring vring band0 band1 band2 ph0 ph1 ph2 ph3 ph4 vdd 0 ring_core",
        *[f"xrestore{tap} ph{tap} out{tap} vring vdd 0 restorer" for tap in range(5)],
        *[f"cload{tap} out{tap} 0 {chain.CLOCK_LOAD}" for tap in range(5)],
        *[f"vtap{tap} ph{tap} 0 {vring / 2}" for tap in range(5)],
    ]
    runs = []
    for step in range(phases):
        angle = 2 * math.pi * step / phases
        for tap in range(5):
            level = vring / 2 * (1 + 0.9 * math.cos(angle - 2 * math.pi * tap / 5))
            runs.append(f"alter vtap{tap} dc = {level:.4f}")
        runs += ["ac lin 1 100meg 100meg", "let cring = abs(imag(i(vring))) / (2 * pi * 1e8)",
                 f'echo "cring_{step} = $&cring"']
    log = spice.run_deck(f"ring_c{band}", "\n".join(lines + spice.control(runs)))
    return float(np.mean([spice.measure(log, f"cring_{step}") for step in range(phases)]))


def v2i_lines(vdd, point, capacitance):
    # the ring stands as its dc conductance along the band and its capacitance, at the lock point
    offset = point.vring - point.current * point.load
    return [
        f"vsupply vdd 0 dc {vdd} ac 0", f"ven en 0 {vdd}", f"vctrl vctrl 0 dc {point.vctrl} ac 1",
        "xbias en pref vdd 0 bias", "xv2i vctrl en pref vring ipump vdd 0 v2i", *chain.PUMP_INPUT,
        f"rring vring ringbase {point.load:.4f}", f"vringbase ringbase 0 {offset:.5f}",
        f"cring vring 0 {capacitance:.4e}",
    ]


def fit_poles(frequency, response):
    """Real poles (one or two) that follow the phase of a low-pass response in the loop's band.

    The fit covers the band up to POLE_FIT_HZ and the phase alone, because the v2i's
    amplifier peaks well above the band and real poles cannot follow that peak. What the
    poles leave out of the magnitude there is returned too.
    """
    keep = frequency <= POLE_FIT_HZ
    f = frequency[keep]
    if not response[0].real > 0:
        raise ValueError("the v2i response is not a positive gain at its lowest frequency")
    target = response[keep] / abs(response[0])

    def model(logs):
        value = np.ones_like(f, dtype=complex)
        for pole in np.exp(logs):
            value = value / (1 + 1j * f / pole)
        return value

    def residual(logs):
        return np.angle(model(logs) / target)

    best = None
    for count in (1, 2):
        fit = optimize.least_squares(residual, np.log(np.geomspace(20e6, 200e6, count)), bounds=(np.log(1e5), np.log(1e11)))
        error = np.max(np.abs(residual(fit.x)))
        if best is None or error < 0.5 * best[1]:
            best = (fit.x, error)
    if best[1] > PHASE_TOLERANCE:
        raise ValueError(f"the v2i response departs {math.degrees(best[1]):.1f} deg from real poles below {POLE_FIT_HZ / 1e6:g} MHz")
    magnitude = float(np.max(np.abs(np.log(np.abs(model(best[0]) / target)))))
    return tuple(sorted(float(pole) for pole in np.exp(best[0]))), magnitude


def v2i_small_signal(vdd, points, capacitance):
    lines = v2i_lines(vdd, points[0], capacitance)
    runs = []
    for index, point in enumerate(points):
        offset = point.vring - point.current * point.load
        runs += [f"alter vctrl dc = {point.vctrl:.5f}", f"alter rring r = {point.load:.4f}",
                 f"alter vringbase dc = {offset:.5f}", "ac dec 10 10k 1g",
                 "let hr = real(v(vring))", "let hi = imag(v(vring))", f"wrdata v2i_ac_{index}.txt hr hi"]
    spice.run_deck("v2i_ac", "\n".join(lines + spice.control(runs)))
    for index, point in enumerate(points):
        data = measure.load_wrdata(spice.run_folder() / f"v2i_ac_{index}.txt")
        response = data["hr"] + 1j * data["hi"]
        point.poles, departure = fit_poles(data["time"], response)
        point.response = (data["time"], response)
        peak = np.argmax(np.abs(response))
        print(f"# v2i at {point.label()}: poles {', '.join(f'{pole / 1e6:.1f}' for pole in point.poles)} MHz, "
              f"magnitude within {100 * departure:.1f} % below {POLE_FIT_HZ / 1e6:g} MHz, "
              f"peak {abs(response[peak] / response[0]):.2f} at {data['time'][peak] / 1e6:.1f} MHz")


def v2i_noise_and_supply(vdd, point, capacitance):
    """Output noise on vring of the v2i and the bias, and vring's response to the supply."""
    runs = [
        "set filetype=ascii",
        "noise v(vring) vctrl dec 10 1k 1g 1", "setplot previous", "write v2i_noise.raw", "setplot const",
        "alter @vctrl[acmag] = 0", "alter @vsupply[acmag] = 1",
        "ac dec 10 10k 100meg", "let sr = real(v(vring))", "let si = imag(v(vring))", "wrdata v2i_supply.txt sr si",
    ]
    spice.run_deck("v2i_noise", "\n".join(v2i_lines(vdd, point, capacitance) + spice.control(runs)))
    raw = read_raw(spice.run_folder() / "v2i_noise.raw")
    groups = grouped(device_noise(raw), {"v2i": "xv2i", "bias": "xbias"})
    data = measure.load_wrdata(spice.run_folder() / "v2i_supply.txt")
    return raw["frequency"], groups, data["time"], data["sr"] + 1j * data["si"]


def start_time(vdd, point, capacitance):
    """Time from en rising until the ring current is within 1 % of its final value, vctrl at 0."""
    lines = v2i_lines(vdd, point, capacitance)
    lines = [line for line in lines if not line.startswith(("ven ", "vctrl "))]
    lines += [f"ven en 0 pwl(0 0 10n 0 10.1n {vdd})", "vctrl vctrl 0 0", "vsense vring sensed 0"]
    lines = [line.replace("rring vring", "rring sensed") for line in lines]
    runs = [f"tran 1n {START_STOP} 0 5n", "wrdata start.txt i(vsense)"]
    spice.run_deck("start", "\n".join(lines + spice.control(runs)))
    data = measure.load_wrdata(spice.run_folder() / "start.txt")
    current = data["i(vsense)"]
    final = current[-1]
    if not final > 0:
        raise ValueError("the v2i delivers no ring current after start-up")
    outside = np.flatnonzero(np.abs(current / final - 1) > START_TOLERANCE)
    if outside.size and outside[-1] == current.size - 1:
        raise ValueError("the ring current has not settled at the end of the start-up run")
    settled = data["time"][outside[-1] + 1] if outside.size else data["time"][0]
    return float(settled - 10e-9)


# the model's parameters


def characterise(vdd):
    controls = [EDGE_MARGIN, WINDOW[0], VMID, WINDOW[1], vdd - EDGE_MARGIN]
    frequency, vring = band_frequencies(vdd, controls)
    bands = [Band(band, controls, frequency[band], vring[band]) for band in BANDS]
    for band in bands:
        print(f"# band {band.number}: " + ", ".join(
            f"{f / 1e6:.1f}" for f in band.frequency) + f" MHz at vctrl {', '.join(f'{v:.2f}' for v in controls)} V")

    points = lock_points(vdd, bands)
    noise_point = searched(bands, points, NOISE_RATIO)
    picked = []
    for ratio in RATIOS:
        try:
            picked.append(searched(bands, points, ratio))
        except ValueError as error:
            print(f"model: {error}", file=sys.stderr)
    capacitance = ring_capacitance(vdd, noise_point.band, noise_point.vring)
    v2i_small_signal(vdd, points, capacitance)
    pump_current, trim_step, pump_mean = pump_dc(vdd)
    noise_band = bands[noise_point.band]
    curve = pump_at_points(vdd, points, [(vctrl, float(noise_band.ring(vctrl))) for vctrl in controls])
    mismatch = pump_mismatch(vdd, noise_point)
    timing = pfd_timing(vdd)
    start = start_time(vdd, noise_point, capacitance)
    filt = filter_from_netlist()

    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    parameters = {
        "source": f"python3 -m berylpll.characterise model at {corner}, {spice.netlist_kind()} netlists",
        "reference_hz": REFERENCE_HZ,
        "vdd": vdd,
        "vmid": VMID,
        "filter": {"resistance": filt.resistance, "c1": filt.c1, "c2": filt.c2},
        "pump_current": pump_current,
        "trim_step": trim_step,
        "net_charge": timing["net_charge"],
        "reset_width": timing["reset_width"],
        "arbiter_offset": timing["arbiter_offset"],
        "slip_threshold": timing["slip_threshold"],
        "bands": [{"vctrl": list(band.controls), "frequency": list(band.frequency)} for band in bands],
        "kvco_lock": {str(point.ratio): point.kvco for point in picked},
        "v2i_poles": list(noise_point.poles),
        "v2i_response": {"frequency": list(map(float, noise_point.response[0])),
                         "real": list(map(float, noise_point.response[1].real)),
                         "imag": list(map(float, noise_point.response[1].imag))},
        "pump_curve": {"band": noise_point.band, "vctrl": list(controls),
                       "up": [values["up"][8] for values in curve], "dn": [values["dn"] for values in curve]},
        "start_time": start,
    }
    details = {
        "bands": bands, "points": points, "noise_point": noise_point, "capacitance": capacitance,
        "pump_mean": pump_mean, "slopes": timing["slopes"], "filter": filt, "mismatch": mismatch,
        "trim_step": trim_step,
    }
    return parameters, details


def fit(vdd):
    return characterise(vdd)[0]


# figures


def loop_at(parameters, details, point, pump_current, measured=True):
    return pll.Loop(REFERENCE_HZ, point.ratio, pump_current, details["filter"], point.kvco,
                    parameters["reset_width"], point.poles, point.response if measured else None)


def pump_mean_at(point, supply, code=8):
    values = point.pump[supply]
    return 0.5 * (values["up"][code] + values["dn"])


def cancelling_codes(point, supply, sigma):
    """UP codes that cancel an untrimmed UP excess of +3 sigma and -3 sigma."""
    up = point.pump[supply]["up"]
    codes = []
    for sign in (1, -1):
        wanted = up[8] / (1 + sign * MISMATCH_SIGMAS * sigma)
        codes.append(min(up, key=lambda code: abs(up[code] - wanted)))
    return codes


def print_gains(details, vdd):
    print("# self-biased gain at each lock point (corner's supply): gamma = d ln f / d ln iring, "
          "Gm = d iring / d vctrl, k = iring over the pump current (mean of UP at code 8 and DN)")
    for point in details["points"]:
        values = point.pump[vdd]
        current = pump_mean_at(point, vdd)
        k = values["iring"] / current
        copy = values["iring"] / values["ipump"]
        predicted = point.gamma * point.gm * point.target / point.current
        print(f"# {point.label()}, vring {point.vring:.4f} V: gamma {point.gamma:.3f}, Gm {point.gm * 1e3:.4f} mA/V, "
              f"iring {values['iring'] * 1e6:.1f} uA, ipump {values['ipump'] * 1e6:.2f} uA (iring/ipump {copy:.2f}), "
              f"UP {values['up'][8] * 1e6:.2f} uA, DN {values['dn'] * 1e6:.2f} uA, k {k:.2f}, "
              f"Kvco {point.kvco / 1e6:.1f} MHz/V against gamma Gm f/iring {predicted / 1e6:.1f} MHz/V, "
              f"Icp Kvco/N {current * point.kvco / point.ratio:.3f} against gamma Gm fref/k "
              f"{point.gamma * point.gm * REFERENCE_HZ / k:.3f} uA MHz/V")


def print_dynamics(parameters, details, vdd):
    spread = [point.kvco / point.target for point in details["points"]]
    print(f"# Kvco/f over {len(spread)} lock points: {min(spread):.3f} to {max(spread):.3f} /V, "
          f"spread {max(spread) / min(spread):.2f} to 1")
    print_gains(details, vdd)
    sigma = float(np.std(details["mismatch"], ddof=1))
    print(f"# untrimmed UP/DN - 1 at code 8 over {MISMATCH_SAMPLES} mismatch samples (seeds 1 to {MISMATCH_SAMPLES}) "
          f"at {details['noise_point'].label()}: mean {100 * np.mean(details['mismatch']):+.2f} %, "
          f"sigma {100 * sigma:.2f} %")

    # the specification's rows: every lock point, the mean of UP at code 8 and DN, vdd of 1.71 and 1.89 V
    specified = sorted({vdd, *SUPPLY_RANGE})
    for point in details["points"]:
        for supply in specified:
            loop = loop_at(parameters, details, point, pump_mean_at(point, supply))
            poles = ", ".join(f"{pole / 1e6:.0f}" for pole in point.poles)
            print(f"# {point.label()}, Kvco {point.kvco / 1e6:.1f} MHz/V ({point.kvco / point.target:.3f}/V), "
                  f"Icp {loop.pump_current * 1e6:.2f} uA at vdd {supply:.3f} V, v2i measured (poles {poles} MHz)")
            print(f"bandwidth_mhz = {pll.bandwidth_hz(loop) / 1e6:.4f}")
            print(f"phase_margin_deg = {pll.phase_margin_deg(loop):.3f}")

    # the design's rows: vdd ±5 % of the corner's own, at the codes that cancel ±3 sigma, and at the trim ends
    spread_supplies = [round(vdd * (1 - SUPPLY_SPREAD), 4), vdd, round(vdd * (1 + SUPPLY_SPREAD), 4)]
    bandwidths = []
    for point in details["points"]:
        for supply in spread_supplies:
            up = point.pump[supply]["up"]
            # the mismatch is shared by UP and DN, so the loop's current after trimming is the
            # mean of the code's UP and DN, as at code 8 in the rows above
            for code in cancelling_codes(point, supply, sigma):
                current = pump_mean_at(point, supply, code)
                loop = loop_at(parameters, details, point, current)
                bandwidth, margin = pll.bandwidth_hz(loop), pll.phase_margin_deg(loop)
                bandwidths.append((bandwidth, point, supply, code))
                print(f"# {point.label()}, vdd {supply:.3f} V, code {code} cancelling 3 sigma: UP {up[code] * 1e6:.2f} uA, "
                      f"DN {point.pump[supply]['dn'] * 1e6:.2f} uA, bandwidth {bandwidth / 1e6:.3f} MHz")
                print(f"phase_margin_design_deg = {margin:.3f}")
            # a code at either end leaves its UP current to carry the error, the harsher reading
            for code in TRIM_ENDS:
                loop = loop_at(parameters, details, point, up[code])
                print(f"# {point.label()}, vdd {supply:.3f} V, code {code}: UP {up[code] * 1e6:.2f} uA "
                      f"({up[code] / up[8]:.3f} of code 8), bandwidth {pll.bandwidth_hz(loop) / 1e6:.3f} MHz")
                print(f"phase_margin_trim_ends_deg = {pll.phase_margin_deg(loop):.3f}")
    low, high = min(bandwidths, key=lambda item: item[0]), max(bandwidths, key=lambda item: item[0])
    for word, (bandwidth, point, supply, code) in (("lowest", low), ("highest", high)):
        print(f"# {word} bandwidth {bandwidth / 1e6:.3f} MHz at {point.label()}, vdd {supply:.3f} V, code {code}")
    print(f"bandwidth_spread = {high[0] / low[0]:.4f}")

    # the measured v2i response against its poles
    for point in details["points"]:
        current = pump_mean_at(point, vdd)
        measured = loop_at(parameters, details, point, current)
        fitted = loop_at(parameters, details, point, current, measured=False)
        peak, where = measured.v2i_measured.peak()
        print(f"# {point.label()}: v2i peak {peak:.2f} at {where / 1e6:.1f} MHz, margin {pll.phase_margin_deg(measured):.2f} deg "
              f"with the measured response, {pll.phase_margin_deg(fitted):.2f} deg with its poles alone; "
              f"|H| at the reference {abs(pll.v2i_response(measured, REFERENCE_HZ)[()]):.3f}")


def print_spur(parameters, details, vdd):
    """Reference sidebands of the model from the net charge at the lock point's vctrl and code 8."""
    charge = interpolate.interp1d(parameters["net_charge"]["vctrl"],
                                  [row[8] for row in parameters["net_charge"]["coulomb"]], fill_value="extrapolate")
    for point in details["points"]:
        loop = loop_at(parameters, details, point, pump_mean_at(point, vdd))
        net = float(charge(point.vctrl))
        print(f"# {point.label()}: reference spur estimate {pll.reference_spur_dbc(loop, net):.1f} dBc for "
              f"{net * 1e15:.2f} fC a comparison (measured v2i), {pll.reference_spur_dbc(loop_at(parameters, details, point, loop.pump_current, measured=False), net):.1f} dBc with its poles")


def ring_noise(vdd, point):
    """Phase density of the ring from charge kicks and from .noise at the cycle's bias points."""
    period = 1 / point.target
    times = [KICK_START + index * (KICK_SPACING * period + period / KICKS) for index in range(KICKS)]
    stop = times[-1] + (KICK_SPACING + 0.5) * period
    amplitude = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    pulse = ["0 0"]
    for start in times:
        pulse += [f"{start:.5e} 0", f"{start + KICK_EDGE:.5e} {amplitude:.4e}",
                  f"{start + KICK_WIDTH:.5e} {amplitude:.4e}", f"{start + KICK_WIDTH + KICK_EDGE:.5e} 0"]
    ring = [
        f"vsupply vdd 0 {vdd}", f"vring vring 0 dc {point.vring:.5f} ac 1",
        *spice.bus("band", point.band, 3, vdd),
        "xring vring band0 band1 band2 ph0 ph1 ph2 ph3 ph4 vdd 0 ring_core",
        *[f"xrestore{tap} ph{tap} out{tap} vring vdd 0 restorer" for tap in range(5)],
        *[f"cload{tap} out{tap} 0 {chain.CLOCK_LOAD}" for tap in range(5)],
    ]
    # vring is held at the lock point's mean so that only the kick moves the phase
    lines = ring + [
        f"ikick 0 ph0 pwl({' '.join(pulse)})",
        ".ic v(ph0)=0 v(ph1)=0.2 v(ph2)=0.4 v(ph3)=0.6 v(ph4)=0.8",
        ".options method=trap",
        *spice.control([f"tran {KICK_STEP} {stop} 0 {KICK_STEP}",
                  "wrdata isf.txt " + " ".join(f"v(ph{tap})" for tap in range(5))]),
    ]
    spice.run_deck("isf", "\n".join(lines))
    data = measure.load_wrdata(spice.run_folder() / "isf.txt")
    kicks = np.array(times) + 0.5 * (KICK_WIDTH + KICK_EDGE)
    phase, sensitivity, period, first_rise = noise.isf_from_kicks(
        data["time"], [data[f"v(ph{tap})"] for tap in range(5)], point.vring / 2, kicks, KICK_CHARGE)

    # bias points: the five taps at even phases of the cycle before the first kick
    samples = []
    for step in range(NOISE_PHASES):
        at = first_rise + step / NOISE_PHASES * period
        samples.append([float(np.interp(at, data["time"], data[f"v(ph{tap})"])) for tap in range(5)])
    lines = ring + [f"vhold{tap} ph{tap} 0 {samples[0][tap]:.5f}" for tap in range(5)] + ["hsense sense 0 vhold0 1"]
    runs = ["set filetype=ascii"]
    for step, levels in enumerate(samples):
        runs += [f"alter vhold{tap} dc = {level:.5f}" for tap, level in enumerate(levels)]
        runs += [f"noise v(sense) vring dec 1 {FLICKER_HZ:g} {10 * FLICKER_HZ:g} 1",
                 "setplot previous", f"write ring_noise_{step}.raw"]
    spice.run_deck("ring_noise", "\n".join(lines + spice.control(runs)))

    flicker, white, slope = {}, np.zeros(NOISE_PHASES), {}
    for step in range(NOISE_PHASES):
        for device, (low, rest) in device_noise(read_raw(spice.run_folder() / f"ring_noise_{step}.raw")).items():
            flicker.setdefault(device, np.zeros(NOISE_PHASES))[step] = low[0]
            white[step] += rest[0]
            if low[0] > 0 and low[1] > 0:
                slope.setdefault(device, []).append(math.log10(low[0] / low[1]))
    names = sorted(flicker)
    grid = 2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    isf = noise.periodic_fit(phase, sensitivity, ISF_HARMONICS)(grid)
    exponents = [float(np.median(slope[name])) if name in slope else 1.0 for name in names]
    density = noise.ring_phase_density(OFFSETS, grid, isf, white, np.array([flicker[name] for name in names]),
                                       FLICKER_HZ, exponents, nodes=RING_NODES)
    return density, isf, period


def pump_noise(vdd, vctrl):
    lines = [
        f"vsupply vdd 0 dc {vdd} ac 1", f"ven en 0 {vdd}",
        *spice.bus("trim", 8, 4, vdd),
        f"vup up 0 {vdd}", "vupb up_b 0 0", f"vdn dn 0 {vdd}", "vdnb dn_b 0 0",
        f"vhold vctrl 0 {vctrl}", "hsense sense 0 vhold 1",
        "xbias en pref vdd 0 bias", *PUMP_REFERENCE,
        "xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp",
    ]
    runs = ["set filetype=ascii", "noise v(sense) vsupply dec 10 1k 1g 1", "setplot previous", "write pump_noise.raw"]
    spice.run_deck("pump_noise", "\n".join(lines + spice.control(runs)))
    raw = read_raw(spice.run_folder() / "pump_noise.raw")
    groups = grouped(device_noise(raw), {"pump": "xcp", "bias": "xbias"})
    return raw["frequency"], groups


def edge_noise(vdd):
    """Output noise of the pfd's ref and fb input buffers held at their switching threshold."""
    lines = [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", "vref ref 0 dc 0 ac 0", "vfb fb 0 dc 0 ac 0",
        "xbias en pref vdd 0 bias", *PUMP_REFERENCE,
        "xpfd ref fb en up up_b dn dn_b early slip vdd 0 pfd",
        *spice.bus("trim", 8, 4, vdd),
        "xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp",
        f"vhold vctrl 0 {VMID}",
    ]
    half = vdd / 2
    # the buffer's input is set by bisection on its output, so that the op sits on the steep part
    runs = ["set filetype=ascii", "let low = 0", "let high = 0", "let middle = 0"]
    for index, (source, node) in enumerate((("vref", "ref_buf"), ("vfb", "fb_buf"))):
        runs += [
            "let low = 0", f"let high = {vdd}",
            "while high - low > 10u",
            "  let middle = (low + high)/2", f"  alter {source} dc = $&middle", "  op",
            f"  if v(xpfd.{node}) > {half}", "    let high = middle", "  else", "    let low = middle", "  end",
            "end",
            f"alter {source} dc = $&middle", f"alter @{source}[acmag] = 1",
            f"noise v(xpfd.{node}) {source} dec 10 1k 10g 1",
            "setplot previous", f"write edge_noise_{index}.raw", "setplot const",
            f"alter {source} dc = 0", f"alter @{source}[acmag] = 0",
        ]
    spice.run_deck("edge_noise", "\n".join(lines + spice.control(runs)))
    spreads = []
    for index in range(2):
        raw = read_raw(spice.run_folder() / f"edge_noise_{index}.raw")
        spreads.append(math.sqrt(noise.integrate(raw["frequency"], raw["onoise_spectrum"] ** 2, 1e3, 10e9)))
    return spreads


def phase_noise(vdd, parameters, details):
    point = details["noise_point"]
    loop = loop_at(parameters, details, point, pump_mean_at(point, vdd))
    sources = {}

    ring, isf, period = ring_noise(vdd, point)
    rms, dc = noise.isf_coefficients(2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES, isf)
    print(f"# ring impulse sensitivity over q_max: rms {rms:.3e}, dc {dc:.3e} rad/C at {1 / period / 1e6:.1f} MHz")
    vco = np.abs(noise.vco_transfer(loop, OFFSETS)) ** 2
    sources["ring devices"] = ring * vco

    frequency, v2i_groups, supply_frequency, supply_response = v2i_noise_and_supply(vdd, point, details["capacitance"])
    for name, density in v2i_groups.items():
        at = np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(density, 1e-300))))
        sources[f"{name} (ring current)" if name == "bias" else "v2i and source"] = (point.ring_gain ** 2 * at / OFFSETS ** 2) * vco

    frequency, pump_groups = pump_noise(vdd, point.vctrl)
    duty = parameters["reset_width"] * REFERENCE_HZ
    pump_gain = np.abs(noise.pump_transfer(loop, OFFSETS)) ** 2
    for name, density in pump_groups.items():
        at = np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(density, 1e-300))))
        sources["pump" if name == "pump" else "bias (pump current)"] = duty * at * pump_gain

    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    sources["loop resistor"] = (noise.resistor_density(details["filter"].resistance, temperature)
                                * np.abs(noise.resistor_transfer(loop, OFFSETS)) ** 2)
    reference = np.abs(noise.input_transfer(loop, OFFSETS)) ** 2
    sources["reference"] = noise.reference_density(OFFSETS) * reference

    spreads = edge_noise(vdd)
    jitter = math.hypot(*(spread / slope for spread, slope in zip(spreads, details["slopes"])))
    print(f"# pfd input buffers: {jitter * 1e15:.1f} fs rms a comparison, ref and fb together")
    sources["pfd"] = noise.edge_density(jitter, REFERENCE_HZ) * reference

    bias = sources.pop("bias (ring current)") + sources.pop("bias (pump current)")
    sources["bias"] = bias
    return sources, loop, (supply_frequency, supply_response)


def write_spectrum(sources, point):
    path = spice.run_folder() / "phase_noise.csv"
    names = list(sources)
    total = sum(sources.values())
    with open(path, "w") as stream:
        stream.write(f"# phase noise by source at {point.target / 1e6:.0f} MHz, dBc/Hz, model estimate from "
                     f"simulated sensitivities and device noise, {os.environ.get('SIGNOFF_CORNER', '')}\n")
        stream.write("offset_hz," + ",".join(names) + ",total\n")
        for index, offset in enumerate(OFFSETS):
            values = [noise.dbc_per_hz(sources[name][index]) for name in names] + [noise.dbc_per_hz(total[index])]
            stream.write(f"{offset:.6e}," + ",".join(f"{value:.3f}" for value in values) + "\n")
    return path


def print_noise(sources, point):
    carrier = point.target
    for name, density in sources.items():
        print(f"# {name}: {noise.rms_jitter(OFFSETS, density, carrier, *JITTER_BAND) * 1e12:.3f} ps rms")
    print(f"# v2i and its cascoded source alone, estimate from simulated sensitivities and device noise ({point.label()})")
    print(f"v2i_jitter_ps = {noise.rms_jitter(OFFSETS, sources['v2i and source'], carrier, *JITTER_BAND) * 1e12:.4f}")
    total = sum(sources.values())
    print(f"# estimate from simulated sensitivities and device noise ({point.label()}), 10 kHz to 100 MHz")
    print(f"jitter_rms_ps = {noise.rms_jitter(OFFSETS, total, carrier, *JITTER_BAND) * 1e12:.4f}")
    print(f"# written to {write_spectrum(sources, point)}")


def print_ripple(vdd, details, loop, supply):
    point = details["noise_point"]
    low, high = supply_frequencies(vdd, point)
    static = (high - low) / (2 * SUPPLY_STEP_PCT / 100 * vdd)
    frequency, response = supply
    through_vring = point.ring_gain * response
    direct = static - point.ring_gain * response[0].real
    print(f"# supply to frequency at {point.label()}: {static / 1e6:.2f} MHz/V static "
          f"({static * vdd / point.target:.4f} %/%), {direct / 1e6:.2f} MHz/V of it not through vring")
    for ripple in RIPPLE_HZ:
        gain = np.interp(ripple, frequency, through_vring.real) + 1j * np.interp(ripple, frequency, through_vring.imag) + direct
        jitter = noise.ripple_jitter_pp(loop, ripple, gain, RIPPLE_PP, point.target)
        print(f"# estimate from the simulated supply gain {abs(gain) / 1e6:.2f} MHz/V at {ripple / 1e6:g} MHz, "
              f"3 mV peak to peak")
        print(f"ripple_jitter_pp_ps = {jitter * 1e12:.3f}")


def print_lock_time():
    runner = ROOT / "tb" / "run.py"
    if not runner.is_file():
        print("model: tb/run.py is missing, so lock_time_us is not measured", file=sys.stderr)
        return True
    path = spice.run_folder() / "model_params.json"
    ok = True
    for ratio in RATIOS:
        out = spice.run_folder() / f"cold_start_{ratio}"
        result = subprocess.run(
            [sys.executable, str(runner), "--params", str(path), "--case", "cold_start", "--ratio", str(ratio), "--out", str(out)],
            cwd=ROOT, capture_output=True, text=True,
        )
        (spice.run_folder() / f"cold_start_{ratio}.log").write_text(result.stdout + result.stderr)
        found = re.search(r"^lock_time_us\s*=\s*(\S+)", result.stdout, re.M)
        if result.returncode != 0 or found is None:
            print(f"model: cold start at ratio {ratio} failed, see cold_start_{ratio}.log", file=sys.stderr)
            ok = False
            continue
        details = " ".join(re.findall(r"^((?:band|trim_code|trim_fail|search_fail)\s*=\s*\S+)", result.stdout, re.M))
        print(f"# cold start at ratio {ratio}, RTL around the model: {details}")
        print(f"lock_time_us = {float(found.group(1)):.3f}")
    return ok


def run():
    corner = spice.corner()
    vdd = corner["vdd"]
    parameters, details = characterise(vdd)
    path = spice.run_folder() / "model_params.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"# parameters in {path}")

    print_dynamics(parameters, details, vdd)
    print_spur(parameters, details, vdd)
    reached = {point.ratio for point in details["points"]}
    unreached = [ratio for ratio in RATIOS if ratio not in reached]
    sources, loop, supply = phase_noise(vdd, parameters, details)
    print_noise(sources, details["noise_point"])
    print_ripple(vdd, details, loop, supply)
    ok = print_lock_time()
    if unreached:
        # a ratio that no band reaches has no loop to judge, so the run fails
        print(f"model: no lock point at ratio {', '.join(map(str, unreached))}", file=sys.stderr)
        ok = False

    print(f"# {spice.cpu_seconds() / 60:.1f} minutes of one core at {corner['name']}")
    return 0 if ok else 1


def main():
    return spice.bench_main("model", run)


if __name__ == "__main__":
    sys.exit(main())
