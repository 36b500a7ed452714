import concurrent.futures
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
from berylpll.characterise import chain, noise_runs, pump
from berylpll.characterise.noise_runs import OFFSETS
from berylpll.characterise.pump import MISMATCH_SAMPLES, VMID, WINDOW

ROOT = pathlib.Path(__file__).resolve().parents[2]
REFERENCE_HZ = 50e6
RATIOS = (12, 14, 16)
NOISE_RATIO = 16
EDGE_MARGIN = 0.2
SLOPE_STEP = 0.03
SUPPLY_RANGE = (1.71, 1.89)
SUPPLY_SPREAD = 0.05
BANDS = range(8)
SUPPLY_STEP_PCT = 1.0

POLE_FIT_HZ = 10e6
# the pump's follower leaves a plain capacitance above a few MHz; fitted up to twice the crossover,
# the filter meets the impedance on vctrl within 1 % and its phase at the crossover within 0.05 deg
FILTER_FIT_HZ = 5e6
FILTER_TOLERANCE = 0.05
PHASE_TOLERANCE = math.radians(3)
MISMATCH_SIGMAS = 3
TRIM_ENDS = (0, 15)

JITTER_BAND = (10e3, 100e6)
RIPPLE_PP = 3e-3
RIPPLE_HZ = (100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6, 20e6)
START_EN = 10e-9
START_STOP = 250e-6
START_STEP = 20e-9
START_TOLERANCE = 0.01
# the end of the logic's START, and a reading 50 us later
START_REPORTED = (4e-6, 54e-6)


# bands


def in_mode_1(result, band, vctrl):
    if result["mode"] != 1:
        raise ValueError(f"band {band} at vctrl {vctrl:.3f} V runs in mode {result['mode']}, not mode 1")
    return float(result["frequency"]), float(result["vring"])


def oscillate(vdd, band, vctrl, name, vring, frequency):
    return in_mode_1(chain.oscillate(vdd, band, vctrl, name, vring=vring, frequency=frequency), band, vctrl)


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

    Band 0 goes one vctrl at a time, each run guessed from the last. Every later band is guessed
    from the two bands below it at the same vctrl, so the bands above band 0 run as one chain for
    each vctrl, the chains side by side.
    """
    frequency = np.zeros((len(BANDS), len(controls)))
    vring = np.zeros_like(frequency)
    for index, vctrl in enumerate(controls):
        guess = band_guess(frequency, vring, controls, 0, index)
        frequency[0, index], vring[0, index] = oscillate(vdd, 0, vctrl, f"band0_{index}", guess[1], guess[0])

    def upward(index):
        for band in BANDS[1:]:
            guess = band_guess(frequency, vring, controls, band, index)
            frequency[band, index], vring[band, index] = oscillate(
                vdd, band, controls[index], f"band{band}_{index}", guess[1], guess[0])

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(controls)) as chains:
        list(chains.map(upward, range(len(controls))))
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
        self.start = []
        self.filter = None

    def label(self):
        return f"ratio {self.ratio}, band {self.band}, vctrl {self.vctrl:.3f} V"


def lock_points(vdd, bands, ratios=RATIOS, searched_only=False):
    """Every band whose window holds each ratio's target, measured either side of the lock point.

    With searched_only, only the band that the search picks (see searched) is measured.
    """
    found = []
    for ratio in ratios:
        target = ratio * REFERENCE_HZ
        holding = [band for band in bands if band.holds(target)]
        if not holding:
            # the search still ends in the band nearest at vmid, which locks outside the window
            reaching = [band for band in bands if band.frequency[0] <= target <= band.frequency[-1]]
            holding = [min(reaching, key=lambda band: abs(float(band.f(VMID)) - target))] if reaching else []
            for band in holding:
                print(f"# no band holds {target / 1e6:.0f} MHz inside the control window, band {band.number} "
                      f"locks outside it")
        if searched_only:
            nearest = min(bands, key=lambda band: abs(float(band.f(VMID)) - target))
            holding = [band for band in holding if band is nearest]
        for band in holding:
            vctrl = band.lock(target)
            found.append((ratio, band.number, vctrl, [
                chain.Point(f"lock{ratio}_b{band.number}_{label}", band.number, vctrl + side * SLOPE_STEP,
                            vring=float(band.ring(vctrl + side * SLOPE_STEP)), frequency=float(band.f(vctrl + side * SLOPE_STEP)))
                for side, label in ((-1, "low"), (1, "high"))]))
    # the points either side of every lock point are guessed from the bands' curves alone, so they
    # run side by side
    sides = [point for *_, pair in found for point in pair]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(sides))) as pool:
        results = iter(list(pool.map(
            lambda point: oscillate(vdd, point.band, point.vctrl, point.name, point.vring, point.frequency), sides)))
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


def fit_filter(frequency, measured, limit=FILTER_FIT_HZ):
    """R, C1 and C2 fitted to an impedance at and below limit, and the worst log departure there and above."""
    frequency, measured = np.asarray(frequency, dtype=float), np.asarray(measured, dtype=complex)
    keep = frequency <= limit
    if np.count_nonzero(keep) < 6 or not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise ValueError("the impedance needs six finite points or more below the fit's limit")

    def residual(logs, chosen=keep):
        ratio = np.log(pll.impedance(pll.Filter(*np.exp(logs)), frequency[chosen]) / measured[chosen])
        return np.concatenate([ratio.real, ratio.imag])

    fit = optimize.least_squares(residual, np.log([13e3, 33e-12, 0.5e-12]), x_scale=1.0)
    worst = float(np.max(np.abs(residual(fit.x))))
    above = float(np.max(np.abs(residual(fit.x, ~keep)))) if np.any(~keep) else 0.0
    return pll.Filter(*(float(value) for value in np.exp(fit.x))), worst, above


def lpf_devices():
    netlist = spice.netlist_path()
    cells = spice.subcircuits(netlist.read_text(errors="replace"))
    if "lpf" not in cells:
        raise spice.SimulationError(f"{netlist} holds no lpf subcircuit")
    devices = [spice.element_nodes(words)[1] or "" for words in cells["lpf"][1]]
    resistors = sum("res_high_po" in device for device in devices)
    capacitors = sum("cap_mim_m3_1" in device for device in devices)
    if not resistors or not capacitors:
        raise spice.SimulationError(f"the lpf of {netlist} has no res_high_po or no cap_mim_m3_1")
    return resistors, capacitors


def top_wires(nets):
    """The top level's estimated wire loads on nets, as lines of this deck."""
    wires = []
    for line in spice.logical_lines((ROOT / "spice" / "berylpll.spice").read_text()):
        words = line.split()
        if words[0].lower().startswith("cw_") and words[1].lower() in nets:
            wires.append(f"{words[0]} {words[1]} 0 {words[3]}")
    missing = set(nets) - {line.split()[1].lower() for line in wires}
    if missing:
        raise ValueError(f"the top level puts no wire load on {', '.join(sorted(missing))}")
    return wires


def filter_on_vctrl(vdd, points, capacitance):
    """The filter as the pump sees it at each lock point: lpf with the idle pump, bias, v2i and wires on vctrl.

    The impedance is fitted by R, C1 and C2 below FILTER_FIT_HZ, so C2 carries the capacitance of
    the pump's follower, switches and dummies, the v2i's input and the wire at that vctrl. The lpf
    alone is fitted too, for comparison.
    """
    resistors, capacitors = lpf_devices()
    lines = [
        f"vsupply vdd 0 {vdd}", "vforce force 0 0", "xlpf vctrl force vdd 0 lpf",
        "vbias bias 0 0.85", "rbias bias vctrl 1e12", "itest 0 vctrl dc 0 ac 1",
        *spice.control(["ac dec 10 10k 100meg", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
                        "wrdata lpf_z.txt zr zi"]),
    ]
    spice.run_deck("lpf_z", "\n".join(lines))
    data = measure.load_wrdata(spice.run_folder() / "lpf_z.txt")
    alone, worst, above = fit_filter(data["time"], data["zr"] + 1j * data["zi"])
    print(f"# lpf alone ({resistors} res_high_po, {capacitors} cap_mim_m3_1): R {alone.resistance / 1e3:.3f} kOhm, "
          f"C1 {alone.c1 * 1e12:.3f} pF, C2 {alone.c2 * 1e12:.4f} pF, within {100 * worst:.2f} % below "
          f"{FILTER_FIT_HZ / 1e6:g} MHz and {100 * above:.2f} % above")

    first = points[0]
    lines = [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", *spice.bus("trim", 8, 4, vdd),
        "vup up 0 0", f"vupb up_b 0 {vdd}", "vdn dn 0 0", f"vdnb dn_b 0 {vdd}", "vforce force 0 0",
        "xbias en pref vdd 0 bias", "xv2i vctrl en pref vring ipump vdd 0 v2i",
        "xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp", "xlpf vctrl force vdd 0 lpf",
        *top_wires(("vctrl", "ipump", "pref")),
        f"rring vring ringbase {first.load:.4f} noisy=0", f"vringbase ringbase 0 {first.vring - first.current * first.load:.5f}",
        f"cring vring 0 {capacitance:.4e}",
        # the inductor holds vctrl at the lock point for the operating point and opens for the ac test
        f"vhold held 0 {first.vctrl:.5f}", "lhold held vctrl 1e6", "itest 0 vctrl dc 0 ac 1",
    ]
    runs = []
    for index, point in enumerate(points):
        runs += [f"alter vhold dc = {point.vctrl:.5f}", f"alter rring r = {point.load:.4f}",
                 f"alter vringbase dc = {point.vring - point.current * point.load:.5f}", "ac dec 10 10k 100meg",
                 "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))", f"wrdata vctrl_z_{index}.txt zr zi"]
    spice.run_deck("vctrl_z", "\n".join(lines + spice.control(runs)))
    for index, point in enumerate(points):
        data = measure.load_wrdata(spice.run_folder() / f"vctrl_z_{index}.txt")
        point.filter, worst, above = fit_filter(data["time"], data["zr"] + 1j * data["zi"])
        if worst > FILTER_TOLERANCE:
            raise ValueError(f"the impedance on vctrl at {point.label()} departs {worst:.3f} (log) from R, C1 and C2 "
                             f"below {FILTER_FIT_HZ / 1e6:g} MHz")
        print(f"# filter on vctrl at {point.label()}: R {point.filter.resistance / 1e3:.3f} kOhm, "
              f"C1 {point.filter.c1 * 1e12:.3f} pF, C2 {point.filter.c2 * 1e12:.4f} pF "
              f"({(point.filter.c2 - alone.c2) * 1e12:+.4f} pF beside the lpf), within {100 * worst:.2f} % below "
              f"{FILTER_FIT_HZ / 1e6:g} MHz and {100 * above:.1f} % above")
    return alone


def spread_supplies(vdd):
    """Supplies of the design rows: the corner's own and ±5 % of it."""
    return [round(vdd * (1 - SUPPLY_SPREAD), 4), vdd, round(vdd * (1 + SUPPLY_SPREAD), 4)]


def supplies(vdd):
    """Supplies of the bandwidth and margin rows: the range of the specification, and ±5 % of the corner's own."""
    return sorted({vdd, *SUPPLY_RANGE, *spread_supplies(vdd)})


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
    # the ring stands as its dc conductance along the band and its capacitance, at the lock point;
    # the resistor is noiseless, because the ring's own noise enters through its impulse sensitivity
    offset = point.vring - point.current * point.load
    return [
        f"vsupply vdd 0 dc {vdd} ac 0", f"ven en 0 {vdd}", f"vctrl vctrl 0 dc {point.vctrl} ac 1",
        "xbias en pref vdd 0 bias", "xv2i vctrl en pref vring ipump vdd 0 v2i", *chain.PUMP_INPUT,
        f"rring vring ringbase {point.load:.4f} noisy=0", f"vringbase ringbase 0 {offset:.5f}",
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


def settle_time(time, current, settled, begin, tolerance=START_TOLERANCE):
    """Time after begin from which current stays within tolerance of settled; the record must end inside it."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("the start-up record needs one current for every time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise ValueError("the start-up record is not a finite, time-ordered trace")
    if not settled > 0:
        raise ValueError("the v2i delivers no settled ring current")
    outside = np.flatnonzero(np.abs(current / settled - 1) > tolerance)
    if outside.size and outside[-1] == current.size - 1:
        raise ValueError(f"the ring current is still {100 * (current[-1] / settled - 1):+.2f} % off its settled value "
                         f"at the end of the start-up run, {time[-1] * 1e6:g} us")
    return float((time[outside[-1] + 1] if outside.size else time[0]) - begin)


def start_time(vdd, point, capacitance):
    """Time from en rising until the ring current stays within 1 % of its settled value, vctrl at 0.

    The settled value is an operating point of the same circuit with en high, because the
    offset filter's last few percent decay over tens of microseconds.
    """
    lines = v2i_lines(vdd, point, capacitance)
    lines = [line for line in lines if not line.startswith(("ven ", "vctrl "))]
    lines += [f"ven en 0 pwl(0 0 {START_EN:g} 0 {START_EN + 0.1e-9:g} {vdd})", "vctrl vctrl 0 0", "vsense vring sensed 0"]
    lines = [line.replace("rring vring", "rring sensed") for line in lines]
    runs = [f"alter @ven[pwl] = [ 0 {vdd} {START_EN:g} {vdd} ]", "op", 'echo "settled = $&i(vsense)"',
            f"alter @ven[pwl] = [ 0 0 {START_EN:g} 0 {START_EN + 0.1e-9:g} {vdd} ]",
            f"tran 1n {START_STOP:g} 0 {START_STEP:g}", "wrdata start.txt i(vsense)"]
    log = spice.run_deck("start", "\n".join(lines + spice.control(runs)))
    settled = spice.measure(log, "settled")
    data = measure.load_wrdata(spice.run_folder() / "start.txt")
    notes = []
    for at in START_REPORTED:
        error = np.interp(START_EN + at, data["time"], data["i(vsense)"]) / settled - 1
        notes.append(f"# ring current {at * 1e6:g} us after en: {100 * error:+.2f} % of its settled value {settled * 1e6:.1f} uA")
    return settle_time(data["time"], data["i(vsense)"], settled, START_EN), notes


# the model's parameters


def characterise(vdd, ratios=RATIOS, rows=True):
    """The model's parameters and what the figures need, at the corner's supply vdd.

    Without rows, only what the loop bench's own runs use is measured at the given ratios: the
    bands for the search, the lock point that the search picks at the corner's supply, the filter
    and the v2i's response there, the pump's curve and reference, the net charge at vmid and at
    the lock point, the pfd's timing and the start time. Each comes from the same decks as in
    the full run.
    """
    # three workers: the pfd's decks, the mismatch samples and the start run
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as background:
        return _characterise(vdd, ratios, rows, background)


def _characterise(vdd, ratios, rows, background):
    # the pfd's deck needs no band in the full run, so it runs beside the band runs
    controls = [EDGE_MARGIN, WINDOW[0], VMID, WINDOW[1], vdd - EDGE_MARGIN]
    pfd = background.submit(pump.pfd_timing, vdd) if rows else None
    frequency, vring = band_frequencies(vdd, controls)
    bands = [Band(band, controls, frequency[band], vring[band]) for band in BANDS]
    for band in bands:
        print(f"# band {band.number}: " + ", ".join(
            f"{f / 1e6:.1f}" for f in band.frequency) + f" MHz at vctrl {', '.join(f'{v:.2f}' for v in controls)} V")

    points = lock_points(vdd, bands, ratios, searched_only=not rows)
    noise_point = searched(bands, points, NOISE_RATIO)
    if pfd is None:
        pfd = background.submit(pump.pfd_timing, vdd, (round(noise_point.vctrl, 4),))
    # the mismatch samples need only the noise point's operating point, so they run beside the
    # pfd's deck and the v2i, filter and pump runs that follow
    mismatch_run = background.submit(pump.pump_mismatch, vdd, noise_point, noise_point.start) if rows else None
    picked = []
    for ratio in ratios:
        try:
            picked.append(searched(bands, points, ratio))
        except ValueError as error:
            print(f"model: {error}", file=sys.stderr)
    capacitance = ring_capacitance(vdd, noise_point.band, noise_point.vring)
    # the start run needs only the noise point and the ring's load, so it runs beside what follows
    start_run = background.submit(start_time, vdd, noise_point, capacitance)
    v2i_small_signal(vdd, points, capacitance)
    filter_on_vctrl(vdd, points, capacitance)
    filt = noise_point.filter

    # UP at every code where the design rows read the trim, at code 8 where only the specification's rows do
    spread = spread_supplies(vdd)
    plan = {supply: range(16) if supply in spread else (8,) for supply in supplies(vdd)} if rows else {vdd: ()}
    noise_band = bands[noise_point.band]
    extra = [(vctrl, float(noise_band.ring(vctrl)), (8,)) for vctrl in controls]
    extra.append((VMID, pump.VRING_HOLD, (0, 8, 15)))
    *curve, reference = pump.pump_at_points(vdd, plan, points if rows else [], extra)
    pump_current, trim_step = pump.pump_reference(reference)
    mismatch = mismatch_run.result() if rows else None
    timing = pfd.result()
    start, notes = start_run.result()
    print("\n".join(notes))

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
        "slopes": timing["slopes"], "filter": filt, "mismatch": mismatch,
        "trim_step": trim_step,
    }
    return parameters, details


def fit(vdd, ratios=RATIOS, rows=True):
    return characterise(vdd, ratios, rows)[0]


# figures


def loop_at(parameters, details, point, pump_current, measured=True):
    return pll.Loop(REFERENCE_HZ, point.ratio, pump_current, point.filter, point.kvco,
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
    bandwidths = []
    for point in details["points"]:
        for supply in spread_supplies(vdd):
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


def phase_noise(vdd, parameters, details):
    point = details["noise_point"]
    loop = loop_at(parameters, details, point, pump_mean_at(point, vdd))
    sources = {}

    ring, isf, period = noise_runs.ring_noise(vdd, point)
    phases = noise_runs.NOISE_PHASES
    rms, dc = noise.isf_coefficients(2 * math.pi * np.arange(phases) / phases, isf)
    print(f"# ring impulse sensitivity over q_max: rms {rms:.3e}, dc {dc:.3e} rad/C at {1 / period / 1e6:.1f} MHz")
    vco = np.abs(noise.vco_transfer(loop, OFFSETS)) ** 2
    sources["ring devices"] = ring * vco

    frequency, v2i_groups, supply_frequency, supply_response = noise_runs.v2i_noise_and_supply(
        v2i_lines(vdd, point, details["capacitance"]))
    for name, density in v2i_groups.items():
        at = np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(density, 1e-300))))
        sources[f"{name} (ring current)" if name == "bias" else "v2i and source"] = (point.ring_gain ** 2 * at / OFFSETS ** 2) * vco

    frequency, pump_groups = noise_runs.pump_noise(vdd, point.vctrl)
    duty = parameters["reset_width"] * REFERENCE_HZ
    pump_gain = np.abs(noise.pump_transfer(loop, OFFSETS)) ** 2
    names = {"pump": "pump", "bias": "bias (pump current)", "v2i": "v2i (pump current)"}
    for name, density in pump_groups.items():
        at = np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(density, 1e-300))))
        sources[names[name]] = duty * at * pump_gain

    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    sources["loop resistor"] = (noise.resistor_density(details["filter"].resistance, temperature)
                                * np.abs(noise.resistor_transfer(loop, OFFSETS)) ** 2)
    reference = np.abs(noise.input_transfer(loop, OFFSETS)) ** 2
    sources["reference"] = noise.reference_density(OFFSETS) * reference

    spreads = noise_runs.edge_noise(vdd)
    jitter = math.hypot(*(spread / slope for spread, slope in zip(spreads, details["slopes"])))
    print(f"# pfd input buffers: {jitter * 1e15:.1f} fs rms a comparison, ref and fb together")
    sources["pfd"] = noise.edge_density(jitter, REFERENCE_HZ) * reference

    # the v2i's and the bias's devices reach the loop both through the ring current and through ipump
    through_pump = sources.pop("v2i (pump current)")
    carrier = point.target
    print(f"# v2i devices through ipump: {noise.rms_jitter(OFFSETS, through_pump, carrier, *JITTER_BAND) * 1e12:.3f} ps rms, "
          f"through the ring current: {noise.rms_jitter(OFFSETS, sources['v2i and source'], carrier, *JITTER_BAND) * 1e12:.3f} ps rms")
    sources["v2i and source"] = sources["v2i and source"] + through_pump
    sources["bias"] = sources.pop("bias (ring current)") + sources.pop("bias (pump current)")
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


def print_ripple(vdd, details, loop, supply, frequencies):
    point = details["noise_point"]
    low, high = frequencies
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


def cold_starts():
    """The RTL's cold start around the model at every ratio, the three runs side by side: {ratio: (code, output)}."""
    runner = ROOT / "tb" / "run.py"
    if not runner.is_file():
        return None
    path = spice.run_folder() / "model_params.json"
    running = {}
    for ratio in RATIOS:
        out = spice.run_folder() / f"cold_start_{ratio}"
        running[ratio] = subprocess.Popen(
            [sys.executable, str(runner), "--params", str(path), "--case", "cold_start", "--ratio", str(ratio), "--out", str(out)],
            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
        )
    results = {}
    for ratio, process in running.items():
        stdout, stderr = process.communicate()
        results[ratio] = (process.returncode, stdout, stderr)
    return results


def print_lock_time(runs):
    if runs is None:
        print("model: tb/run.py is missing, so lock_time_us cannot be measured", file=sys.stderr)
        return False
    ok = True
    for ratio in RATIOS:
        code, stdout, stderr = runs[ratio]
        (spice.run_folder() / f"cold_start_{ratio}.log").write_text(stdout + stderr)
        found = re.search(r"^lock_time_us\s*=\s*(\S+)", stdout, re.M)
        if code != 0 or found is None:
            print(f"model: cold start at ratio {ratio} failed, see cold_start_{ratio}.log", file=sys.stderr)
            ok = False
            continue
        details = " ".join(re.findall(r"^((?:band|trim_code|trim_fail|search_fail)\s*=\s*\S+)", stdout, re.M))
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

    # the supply steps and the cold starts need only the parameters, so they run beside the noise runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as side:
        stepped = side.submit(supply_frequencies, vdd, details["noise_point"])
        started = side.submit(cold_starts)
        print_dynamics(parameters, details, vdd)
        print_spur(parameters, details, vdd)
        reached = {point.ratio for point in details["points"]}
        unreached = [ratio for ratio in RATIOS if ratio not in reached]
        sources, loop, supply = phase_noise(vdd, parameters, details)
        print_noise(sources, details["noise_point"])
        print_ripple(vdd, details, loop, supply, stepped.result())
        ok = print_lock_time(started.result())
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
