import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from berylpll import cycle, measure, spice
from berylpll import loop as model
from berylpll.characterise import chain

ROOT = pathlib.Path(__file__).resolve().parents[2]

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 16
RATIO_CODE = 2
TARGET_HZ = REFERENCE_HZ * RATIO
WINDOW = (0.45, 1.25)
REFERENCE_EDGE = 60e-12
SOURCE_RESISTANCE = 100
LINK_LOAD = 0.5e-12
EARLY_LOAD = 5e-15

# ring fit
FIT_OFFSETS = (-0.02, -0.01, 0.0, 0.01, 0.02)
FIT_STOP = 40e-9
FIT_SETTLED = 10e-9
FIT_STEP = 20e-12
FIT_TOLERANCE = 0.002
VRING_GUESS = 1.1
SLOPE_GUESS = 3e9
PROBE_HZ = 50e6
PROBE_AMPLITUDE = 0.01
PROBE_DELAY = 10e-9
PROBE_PERIODS = 6
V2I_STEP = 0.025

# settling run
START_ERROR = 2e-9
FIRST_FB = 5e-9
FIRST_STEP = 20e-12
SETTLE_STOP = 3.5e-6
HELD = 1e-6
COMPARED = 2.5e-6
SETTLE_STEP = 50e-12
SETTLE_MAX_STEP = 1e-9
PACE_GAP = 100e-12
ACQUIRE_WINDOW = (-2.5e-9, 2.0e-9)
ACQUIRE_CYCLES = 75
HOLD_WINDOW = (-0.6e-9, 1.6e-9)
WINDOW_MARGIN = (0.2e-9, 1.2e-9)

# ten-cycle run
CYCLES = 10
OFFSET = 300e-12
PLACEMENT_LIMIT = 100e-12
RESET_RELEASE = 8e-9
FIRST_PASS = 6e-9
WHOLE_STEP = 25e-12
FREE_SETTLE = 2e-9
FREQUENCY_TOLERANCE = 2e-5
FREQUENCY_PASSES = 3
LOCK_CYCLES = 8
LOCK_SKIP = 3
LOCK_CHARGE = 0.5e-15
# the transient's own phase noise at ff puts up to 0.7 ps a cycle into a line through five cycles
LOCK_DRIFT = 1e-12
LOCK_PASSES = 2
LOCK_TAIL = 10 * WHOLE_STEP

OSCILLATOR_CELLS = ("ring_core", "restorer", "div2", "outbuf")
OSCILLATOR_PORTS = ("vring", "band0", "band1", "band2", "div_rst", "vdd", "vss")
SETTLING_OMITTED = ("ring_core", "restorer", "div2", "div678", "outbuf")


# measurements

def _edges(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} holds no edges")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not in rising order")
    return array


def ring_frequency(edges):
    """Frequency of a clock from a straight line through its rising edges against their count.

    The simulator places single edges a picosecond or two off the ring's own phase, and one fb
    period after the dividers' reset also carries their first latency, so neither serves to the
    few parts per million that lock needs.
    """
    edges = _edges("the clock", edges)
    if edges.size < 8:
        raise ValueError(f"the clock gave {edges.size} rising edges, at least 8 are needed")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return float(1 / period)


def placement_error(placed, first_fb, limit=PLACEMENT_LIMIT):
    """Distance of the first fb edge from where the reference was placed; beyond the limit it fails."""
    placed, first_fb = float(placed), float(first_fb)
    if not (math.isfinite(placed) and math.isfinite(first_fb)):
        raise ValueError("the placed and found edges must be finite times")
    error = first_fb - placed
    if abs(error) > limit:
        raise ValueError(
            f"first fb edge at {first_fb * 1e9:.4f} ns lies {error * 1e12:+.1f} ps from where it was placed "
            f"({placed * 1e9:.4f} ns), more than {limit * 1e12:.0f} ps"
        )
    return error


def count_errors(clock_edges, fb_edges, ratio):
    """fb periods that do not hold exactly `ratio` rising clock edges, and every period's count."""
    clock_edges = _edges("the clock", clock_edges)
    fb_edges = _edges("fb", fb_edges)
    if fb_edges.size < 2:
        raise ValueError("fb needs two edges for one period")
    if clock_edges[0] > fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise ValueError("the clock record does not cover every fb period")
    counts = np.diff(np.searchsorted(clock_edges, fb_edges))
    return int(np.count_nonzero(counts != ratio)), counts


def correction_sign(errors, free_errors, vctrl_start, vctrl_end):
    """1 when the loop pulls the phase error and vctrl back toward lock, else 0.

    errors are the phase errors (fb minus ref) of the closed loop at its reference edges and
    free_errors those of the same ring with the pump off against the same edges. Lock lies on
    the side opposite the first error: a late fb must end earlier than it would unpumped and
    nearer the reference than it began, and vctrl must rise.
    """
    errors = np.asarray(errors, dtype=float)
    free_errors = np.asarray(free_errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or errors.shape != free_errors.shape:
        raise ValueError("the closed and open errors need the same two or more edges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(free_errors))):
        raise ValueError("a phase error is not finite")
    if not (math.isfinite(vctrl_start) and math.isfinite(vctrl_end)):
        raise ValueError("vctrl must be finite")
    sign = np.sign(errors[0])
    if sign == 0:
        raise ValueError("the first phase error is zero, so no direction toward lock exists")
    pulled = sign * (errors[-1] - free_errors[-1]) < 0
    shrinks = abs(errors[-1]) < abs(errors[0])
    steered = sign * (vctrl_end - vctrl_start) > 0
    return int(pulled and shrinks and steered)


def early_share(sample_times, early, reference_edges, start, stop, level):
    """Share (%) of early decisions captured after the reference edges that lie in [start, stop].

    Each comparison is read half a reference period after its edge, when the capture flip-flop
    has settled and the next comparison has not begun.
    """
    time = np.asarray(sample_times, dtype=float)
    values = np.asarray(early, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("early needs one sample for every time, two at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) < 0):
        raise ValueError("the early record is not a finite, time-ordered trace")
    edges = _edges("the reference", reference_edges)
    if edges.size < 2:
        raise ValueError("the reference needs two edges")
    half = 0.5 * np.median(np.diff(edges))
    chosen = edges[(edges >= start) & (edges <= stop)]
    if chosen.size < 5:
        raise ValueError(f"{chosen.size} reference edges lie between {start:g} and {stop:g} s, at least 5 are needed")
    reads = chosen + half
    if reads[-1] > time[-1]:
        raise ValueError("the record ends before the last decision is read")
    decisions = np.interp(reads, time, values) > level
    return 100.0 * np.count_nonzero(decisions) / decisions.size


def model_difference(measured, predicted, step):
    """Largest |measured - predicted| phase error, as a share (%) of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.size == 0 or measured.shape != predicted.shape:
        raise ValueError(f"measured ({measured.shape}) and predicted ({predicted.shape}) errors must pair up")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ValueError("a phase error is not finite")
    step = float(step)
    if not math.isfinite(step) or step == 0:
        raise ValueError("the step must be a finite, non-zero time")
    return float(100.0 * np.max(np.abs(measured - predicted)) / abs(step))


# netlists

def top_level():
    return spice.logical_lines((ROOT / "spice" / "berylpll.spice").read_text())


def oscillator_top():
    """The ring core, restorers, div2 and outbuf of the top level with their wire loads, as one subcircuit.

    Instance and net names are those of the top level, so a node of this subcircuit placed as
    xdut has the same name as in the whole deck.
    """
    kept, nets = [], set()
    for line in top_level():
        words = line.split()
        if words[0].lower().startswith("x") and words[-1] in OSCILLATOR_CELLS:
            kept.append(line)
            nets.update(word.lower() for word in words[1:-1])
    for line in top_level():
        words = line.split()
        if words[0].lower().startswith("cw_") and words[1].lower() in nets - set(OSCILLATOR_PORTS):
            kept.append(line)
    if not any(line.split()[-1] == "ring_core" for line in kept):
        raise ValueError("the top level places no ring_core")
    return [f".subckt oscillator {' '.join(OSCILLATOR_PORTS)}", *kept, f"cload clk_out vss {LINK_LOAD}",
            ".ends oscillator"]


def settling_top(fit):
    """The top level with ring core, restorers, dividers and outbuf replaced by the fitted stand-in."""
    parameters = " ".join(f"{key}={value:.10g}" for key, value in fit.parameters().items())
    lines = [f".include \"{ROOT / 'benches' / 'behavioural.spice'}\""]
    removed = set()
    for line in top_level():
        words = line.split()
        if words[0].lower() == ".subckt":
            line = line.replace("berylpll ref clk_out", "berylpll_settling ref", 1)
        elif words[0].lower() == ".ends":
            line = ".ends berylpll_settling"
        elif words[0].lower().startswith("x") and words[-1] in SETTLING_OMITTED:
            if not removed:
                lines.append(f"xosc vring fb vdd vss ring_divider_fit {parameters}")
            removed.update(word.lower() for word in words[1:-1])
            continue
        lines.append(line)
    if not removed:
        raise ValueError(f"the top level places none of {', '.join(SETTLING_OMITTED)}")

    # wires on nets that only the removed cells touch would float
    kept = " ".join(line for line in lines if not line.split()[0].lower().startswith("cw_"))
    orphans = {net for net in removed if not re.search(rf"\s{re.escape(net)}(\s|$)", kept)}
    return [line for line in lines if not (line.split()[0].lower().startswith("cw_")
                                            and line.split()[1].lower() in orphans)]


# stimulus

def controls(vdd, band, trim, cp_enable=True, reset_until=None):
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vcpen cp_en 0 {vdd if cp_enable else 0}",
        "vforce force 0 0",
    ]
    if reset_until is None:
        lines.append("vrst div_rst 0 0")
    else:
        lines.append(f"vrst div_rst 0 pwl(0 {vdd} {reset_until} {vdd} {reset_until + REFERENCE_EDGE} 0)")
    return lines + spice.bus("band", band, 3, vdd) + spice.bus("trim", trim, 4, vdd) + spice.bus("ratio", RATIO_CODE, 2, vdd)


def reference(vdd, first_edge):
    if first_edge is None:
        return ["vref ref_src 0 0", f"rref ref_src ref {SOURCE_RESISTANCE}"]
    high = 0.5 * PERIOD - REFERENCE_EDGE
    # the pulse starts half an edge early so that its mid-level crossing falls on first_edge
    return [
        f"vref ref_src 0 pulse(0 {vdd} {first_edge - REFERENCE_EDGE / 2:.6e} {REFERENCE_EDGE} {REFERENCE_EDGE} "
        f"{high:.6e} {PERIOD})",
        f"rref ref_src ref {SOURCE_RESISTANCE}",
    ]


# ring fit

def ring_deck(vdd, band, vring, name, stop=FIT_STOP, probe=False, saved=()):
    vectors = " ".join(dict.fromkeys(["v(xdut.clk)", "i(vhold)", *[f"v({node})" for node in saved]]))
    probe_source = f"sin(0 {PROBE_AMPLITUDE} {PROBE_HZ} {PROBE_DELAY})" if probe else "0"
    return "\n".join([
        *oscillator_top(),
        f"vsupply vdd 0 {vdd}",
        f"vhold held 0 {vring}",
        f"vprobe vring held {probe_source}",
        *spice.bus("band", band, 3, vdd),
        f"vrst div_rst 0 {vdd}",
        f"xdut {' '.join(OSCILLATOR_PORTS[:-1])} 0 oscillator",
        # the operating point is solved with the taps held off the balanced point, where a
        # noiseless ring would stay
        ".ic " + " ".join(f"v(xdut.ph{tap})={0.2 * tap:.1f}" for tap in range(5)),
        ".options method=trap",
        f".tran {FIT_STEP} {stop} 0 {FIT_STEP}",
        *spice.control([
            "run",
            f"wrdata {name}.txt {vectors}",
        ]),
    ])


def cycle_means(data, vdd, settled=FIT_SETTLED):
    """Frequency of the restored tap and mean current from vring, over whole cycles after settled."""
    time = data["time"]
    keep = time >= settled
    rises = measure.crossings(time[keep], data["v(xdut.clk)"][keep], vdd / 2)
    if rises.size < 5:
        raise ValueError(f"the ring gave {rises.size} cycles after {settled * 1e9:g} ns")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    grid = np.linspace(rises[0], rises[-1], 20001)
    return frequency, -float(np.interp(grid, time, data["i(vhold)"]).mean())


def ring_point(vdd, band, vring, name):
    spice.run_deck(name, ring_deck(vdd, band, vring, name))
    return cycle_means(measure.load_wrdata(spice.run_folder() / f"{name}.txt"), vdd)


def ring_admittance(vdd, band, vring):
    """Conductance and capacitance that the running ring shows on vring, by a small sine on it."""
    name = "ring_probe"
    stop = PROBE_DELAY + (PROBE_PERIODS + 1) / PROBE_HZ
    spice.run_deck(name, ring_deck(vdd, band, vring, name, stop=stop, probe=True))
    data = measure.load_wrdata(spice.run_folder() / f"{name}.txt")
    start = PROBE_DELAY + 1 / PROBE_HZ
    grid = np.linspace(start, start + PROBE_PERIODS / PROBE_HZ, 200000 * PROBE_PERIODS, endpoint=False)
    current = -np.interp(grid, data["time"], data["i(vhold)"])
    angle = 2 * math.pi * PROBE_HZ * (grid - PROBE_DELAY)
    conductance = 2 * np.mean(current * np.sin(angle)) / PROBE_AMPLITUDE
    capacitance = 2 * np.mean(current * np.cos(angle)) / (PROBE_AMPLITUDE * 2 * math.pi * PROBE_HZ)
    return float(conductance), float(capacitance)


class RingFit:
    """Frequency and mean current of the ring, each a quadratic in vring about vcenter."""

    def __init__(self, band, vcenter, vring, frequency, current, capacitance):
        self.band = band
        self.vcenter = float(vcenter)
        self.vring = np.asarray(vring, dtype=float)
        self.measured_frequency = np.asarray(frequency, dtype=float)
        self.measured_current = np.asarray(current, dtype=float)
        if np.any(np.diff(self.vring) <= 0):
            raise ValueError("the ring fit needs rising vring points")
        if np.any(np.diff(self.measured_frequency) <= 0) or np.any(np.diff(self.measured_current) <= 0):
            raise ValueError("the ring's frequency and current must rise with vring across the fit")
        if not capacitance > 0:
            raise ValueError(f"the ring shows {capacitance * 1e12:.3f} pF on vring, not a capacitance")
        offsets = self.vring - self.vcenter
        self.span = float(np.max(np.abs(offsets)))
        # constant, linear and square terms about vcenter
        self.frequency_terms = np.polyfit(offsets, self.measured_frequency, 2)[::-1]
        self.current_terms = np.polyfit(offsets, self.measured_current, 2)[::-1]
        self.capacitance = float(capacitance)

    def _quadratic(self, terms, vring):
        offset = np.asarray(vring, dtype=float) - self.vcenter
        return terms[0] + terms[1] * offset + terms[2] * offset * offset

    def frequency(self, vring):
        return self._quadratic(self.frequency_terms, vring)

    def current(self, vring):
        return self._quadratic(self.current_terms, vring)

    def vring_for(self, frequency):
        constant, linear, square = self.frequency_terms
        roots = np.roots([square, linear, constant - frequency])
        real = [root.real for root in roots if abs(root.imag) < 1e-12 and abs(root.real) <= self.span]
        if not real:
            raise ValueError(f"{frequency / 1e6:.1f} MHz lies outside the ring fit")
        return self.vcenter + min(real, key=abs)

    def residual(self):
        return float(np.max(np.abs(self.frequency(self.vring) / self.measured_frequency - 1)))

    def parameters(self):
        return {
            "vcenter": self.vcenter,
            "span": self.span,
            "i0": self.current_terms[0],
            "i1": self.current_terms[1],
            "i2": self.current_terms[2],
            "f0": self.frequency_terms[0],
            "f1": self.frequency_terms[1],
            "f2": self.frequency_terms[2],
            "cring": self.capacitance,
            "ratio": RATIO,
            # the behavioural edge takes about one reference edge from 10 to 90 %
            "sharpness": 2.2 / (2 * math.pi * REFERENCE_HZ * REFERENCE_EDGE),
        }


def fit_ring(vdd, band):
    """The ring core and its loads held about the vring that gives the target in the chosen band."""
    vring, previous = VRING_GUESS, None
    for attempt in range(6):
        frequency, current = ring_point(vdd, band, vring, f"ring_search{attempt}")
        print(f"# ring search: vring {vring:.4f} V gives {frequency / 1e6:.2f} MHz in band {band}")
        if abs(frequency / TARGET_HZ - 1) < FIT_TOLERANCE:
            break
        slope = SLOPE_GUESS if previous is None else (frequency - previous[1]) / (vring - previous[0])
        if not slope > 0:
            raise ValueError(f"the ring frequency does not rise with vring near {vring:.3f} V")
        previous = (vring, frequency)
        vring += (TARGET_HZ - frequency) / slope
    else:
        raise ValueError(f"no vring near {vring:.3f} V gives {TARGET_HZ / 1e6:g} MHz in band {band}")

    points = [vring + offset for offset in FIT_OFFSETS]
    measured = [(frequency, current) if offset == 0 else ring_point(vdd, band, point, f"ring_fit{index}")
                for index, (offset, point) in enumerate(zip(FIT_OFFSETS, points))]
    conductance, capacitance = ring_admittance(vdd, band, vring)
    fit = RingFit(band, vring, points, *zip(*measured), capacitance)
    for point, (frequency, current) in zip(points, measured):
        print(f"# ring fit: vring {point:.4f} V, {frequency / 1e6:.2f} MHz, {current * 1e3:.4f} mA")
    print(f"# ring on vring: {conductance * 1e3:.3f} mS and {capacitance * 1e12:.3f} pF by a {PROBE_HZ / 1e6:g} MHz "
          f"probe, {fit.current_terms[1] * 1e3:.3f} mS from the held points, frequency fit within "
          f"{fit.residual() * 100:.4f} %")
    return fit


def preset_vctrl(vdd, fit):
    """vctrl at which the v2i delivers into the vring for the target the current that the ring draws there."""
    vring = fit.vring_for(TARGET_HZ)
    current = float(fit.current(vring))
    name = "v2i_preset"
    spice.run_deck(name, "\n".join([
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vctrl vctrl 0 {WINDOW[0]}",
        "xbias en pref vdd 0 bias",
        "xv2i vctrl en pref vring ipump vdd 0 v2i",
        *chain.PUMP_INPUT,
        f"vhold vring 0 {vring}",
        *spice.control([f"dc vctrl {WINDOW[0] - 0.1} {WINDOW[1] + 0.1} {V2I_STEP}", f"wrdata {name}.txt i(vhold)"]),
    ]))
    data = measure.load_wrdata(spice.run_folder() / f"{name}.txt")
    vctrl, delivered = data["time"], data["i(vhold)"]
    if np.any(np.diff(delivered) <= 0):
        raise ValueError("the v2i current does not rise with vctrl across the sweep")
    if not delivered[0] < current < delivered[-1]:
        raise ValueError(f"the v2i cannot deliver {current * 1e3:.3f} mA into vring at {vring:.3f} V")
    preset = float(np.interp(current, delivered, vctrl))
    if not WINDOW[0] <= preset <= WINDOW[1]:
        raise ValueError(f"{TARGET_HZ / 1e6:g} MHz needs vctrl = {preset:.3f} V, outside the window")
    print(f"# preset: vring {vring:.4f} V, {current * 1e3:.4f} mA, vctrl {preset:.4f} V")
    return preset, vring


# settling run

def windows(first_reference, stop):
    """Paced windows about the reference edges: wide while the loop acquires, then narrow."""
    count = int(math.ceil((stop - first_reference) / PERIOD)) + 1
    bounds = []
    for number in range(count):
        low, high = ACQUIRE_WINDOW if number < ACQUIRE_CYCLES else HOLD_WINDOW
        edge = first_reference + number * PERIOD
        bounds.append((edge + low, edge + high))
    return bounds


def pacer(first_reference):
    # ngspice lets a behavioural edge fall between two long time steps, and its error control
    # does not catch it, so a dummy source puts a breakpoint every PACE_GAP inside the windows
    # that hold every edge of the loop, falling ones too; the last period repeats to the end.
    # A fall taken in one long step rang the pfd's fb input through a false DN at the fast corner
    spans = []
    for start, stop in windows(first_reference, first_reference + (ACQUIRE_CYCLES - 1) * PERIOD):
        spans += [(start, stop), (start + PERIOD / 2, stop + PERIOD / 2)]
    repeat = first_reference + (ACQUIRE_CYCLES - 0.25) * PERIOD
    hold_edge = repeat + PERIOD / 4
    spans += [(hold_edge + HOLD_WINDOW[0], hold_edge + HOLD_WINDOW[1]),
              (hold_edge + PERIOD / 2 + HOLD_WINDOW[0], hold_edge + PERIOD / 2 + HOLD_WINDOW[1])]

    points, level = ["0 0"], 0
    for index, (start, stop) in enumerate(spans):
        if index == len(spans) - 2:
            points.append(f"{repeat:.6e} 0")
            level = 0
        for time in np.arange(start, stop, PACE_GAP):
            level = 1 - level
            points.append(f"{time:.6e} {level}")
    points.append(f"{repeat + PERIOD:.6e} 0")
    return [f"vpace pace 0 pwl({' '.join(points)}) r={repeat:.6e}", "rpace pace 0 1k"]


def outside_windows(fb_edges, first_reference, stop):
    """fb edges that left the paced windows, less their margins."""
    bounds = windows(first_reference, stop)
    return [
        edge for edge in fb_edges
        if edge >= bounds[0][0]
        and not any(start + WINDOW_MARGIN[0] <= edge <= end - WINDOW_MARGIN[1] for start, end in bounds)
    ]


def settling_deck(vdd, fit, band, trim, vctrl, first_reference, stop, name):
    periods = -FIRST_FB * REFERENCE_HZ
    paced = first_reference is not None
    return "\n".join([
        *settling_top(fit),
        *controls(vdd, band, trim),
        *reference(vdd, first_reference),
        "xdut ref en cp_en force div_rst band0 band1 band2 trim0 trim1 trim2 trim3 ratio0 ratio1 "
        "fb early slip vdd 0 berylpll_settling",
        f"cearly early 0 {EARLY_LOAD}",
        *(pacer(first_reference) if paced else []),
        f".ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xlpf.vc1)={vctrl:.6f} v(xdut.xosc.periods)={periods:.6f}",
        ".options method=trap",
        f".tran {SETTLE_STEP} {stop} 0 {SETTLE_MAX_STEP if paced else FIRST_STEP}",
        *spice.control([
            "run",
            f"wrdata {name}.txt v(ref) v(fb) v(early) v(xdut.vctrl) v(xdut.xlpf.vc1) v(xdut.vring)",
        ]),
    ])


def settling_run(vdd, fit, band, trim, vctrl):
    name = "settling_first"
    spice.run_deck(name, settling_deck(vdd, fit, band, trim, vctrl, None, FIRST_FB + 3e-9, name))
    data = measure.load_wrdata(spice.run_folder() / f"{name}.txt")
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    if not edges.size:
        raise ValueError("the behavioural divider gave no fb edge in the first pass")
    first_reference = edges[0] + START_ERROR

    spice.run_deck("settling", settling_deck(vdd, fit, band, trim, vctrl, first_reference, SETTLE_STOP, "settling"))
    return measure.load_wrdata(spice.run_folder() / "settling.txt"), first_reference


def settling_figures(data, vdd, first_reference, stop=SETTLE_STOP, paced=True):
    time = data["time"]
    reference_edges = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    if paced:
        stray = outside_windows(fb_edges, first_reference, stop)
        if stray:
            raise ValueError(f"{len(stray)} fb edges left the paced windows, the first at {stray[0] * 1e9:.2f} ns")
    errors = measure.paired_errors(reference_edges, fb_edges)
    hold, static = measure.settle_stats(reference_edges, errors, stop - HELD, stop)
    return {
        "edges": reference_edges,
        "errors": errors,
        "hold": hold,
        "static": abs(static),
        "early": early_share(time, data["v(early)"], reference_edges, stop - HELD, stop - PERIOD / 2, vdd / 2),
    }


# ten-cycle run

def snapshot_nodes():
    cells = spice.subcircuits(spice.netlist_text() + "\n" + "\n".join(oscillator_top()))
    return [f"xdut.{node}" for node in spice.internal_nodes(cells, "oscillator")]


def snapshot(vdd, band, vring):
    """Every node of the running ring core, restorers, div2 and outbuf at the end of a held-vring run."""
    nodes = snapshot_nodes()
    name = "ring_snapshot"
    spice.run_deck(name, ring_deck(vdd, band, vring, name, saved=nodes))
    data = measure.load_wrdata(spice.run_folder() / f"{name}.txt")
    values = {node: float(data[f"v({node})"][-1]) for node in nodes}
    values["xdut.vring"] = vring
    return values


def whole_deck(vdd, band, trim, vc1, vctrl, state, first_reference, stop, name, cp_enable=True):
    """The whole transistor deck from a running ring, with the dividers in reset until RESET_RELEASE."""
    values = {"xdut.vctrl": vctrl, "xdut.xlpf.vc1": vc1, **state}
    initial = [f"v({node})={value:.7f}" for node, value in values.items()]
    return "\n".join([
        f".include \"{ROOT / 'spice' / 'berylpll.spice'}\"",
        *controls(vdd, band, trim, cp_enable=cp_enable, reset_until=RESET_RELEASE),
        *reference(vdd, first_reference),
        "xdut ref clk_out en cp_en force div_rst band0 band1 band2 trim0 trim1 trim2 trim3 ratio0 ratio1 "
        "fb early slip vdd 0 berylpll",
        f"cload clk_out 0 {LINK_LOAD}",
        f"cearly early 0 {EARLY_LOAD}",
        *[".ic " + " ".join(initial[index:index + 8]) for index in range(0, len(initial), 8)],
        ".options method=trap",
        f".tran {WHOLE_STEP} {stop} 0 {WHOLE_STEP}",
        *spice.control([
            "run",
            f"wrdata {name}.txt v(ref) v(fb) v(early) v(xdut.clk) v(clk_out) v(xdut.vctrl) v(xdut.xlpf.vc1) "
            "v(xdut.vring) i(vsupply)",
        ]),
    ])


def free_pass(vdd, band, trim, vc1, vctrl, state, name="free"):
    """First fb edge and ring frequency of the whole deck with the pump off and no reference."""
    spice.run_deck(name, whole_deck(vdd, band, trim, vc1, vctrl, state, None, RESET_RELEASE + FIRST_PASS + PERIOD,
                                    name, cp_enable=False))
    free = measure.load_wrdata(spice.run_folder() / f"{name}.txt")
    edges = measure.crossings(free["time"], free["v(fb)"], vdd / 2)
    if edges.size < 2:
        raise ValueError(f"the pump-off pass {name} gave {edges.size} fb edges, not two")
    clock_edges = measure.crossings(free["time"], free["v(xdut.clk)"], vdd / 2)
    return edges[0], ring_frequency(clock_edges[clock_edges >= FREE_SETTLE])


def placed_pass(vdd, band, trim, vc1, vctrl, state, first_reference, stop_after, name):
    spice.run_deck(name, whole_deck(vdd, band, trim, vc1, vctrl, state, first_reference,
                                    first_reference + stop_after, name))
    return measure.load_wrdata(spice.run_folder() / f"{name}.txt")


def whole_run(vdd, band, trim, vctrl, vring, offset, stop_after, name):
    """A pump-off pass over the first fb period, then the loop with its reference placed offset before that edge."""
    state = snapshot(vdd, band, vring)
    placed, ring_hz = free_pass(vdd, band, trim, vctrl, vctrl, state)
    data = placed_pass(vdd, band, trim, vctrl, vctrl, state, placed - offset, stop_after, name)
    return data, placed, ring_hz


def lock_start(vdd, band, trim, vc1, vctrl, state, kvco):
    """Filter voltages at which the transistor ring runs at the target, by pump-off passes from the settled state.

    Both capacitors move by one step, so the charge that the settling run left between them is kept.
    The first step takes the model's Kvco, later ones the slope between the last two passes. The
    last pass places the reference of every pass that follows it.
    """
    passes = []
    for number in range(FREQUENCY_PASSES):
        placed, ring_hz = free_pass(vdd, band, trim, vc1, vctrl, state, f"free{number}")
        passes.append((vctrl, ring_hz))
        print(f"# pump-off pass {number}: vctrl {vctrl:.6f} V, vc1 {vc1:.6f} V, ring at {ring_hz / 1e6:.4f} MHz, "
              f"first fb edge at {placed * 1e9:.4f} ns")
        if abs(ring_hz / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
            return vc1, vctrl, placed, ring_hz, passes
        if len(passes) > 1:
            (before, before_hz), (now, now_hz) = passes[-2:]
            kvco = (now_hz - before_hz) / (now - before)
        if not kvco > 0:
            raise ValueError(f"the ring frequency does not rise with vctrl near {vctrl:.4f} V")
        shift = (TARGET_HZ - ring_hz) / kvco
        vc1, vctrl = vc1 + shift, vctrl + shift
    raise ValueError(f"{FREQUENCY_PASSES} pump-off passes left the ring at {ring_hz / 1e6:.4f} MHz, more than "
                     f"{FREQUENCY_TOLERANCE * 100:g} % from {TARGET_HZ / 1e6:g} MHz")


def supply_power(data, vdd, start, stop):
    return -measure.window_mean(data["time"], data["i(vsupply)"], start, stop) * vdd


def net_charges(vc1, vctrl, c1, c2):
    """Charge (C) into the filter over each interval between samples, from C1 and C2 at its ends."""
    vc1 = np.asarray(vc1, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if vc1.ndim != 1 or vc1.size < 2 or vc1.shape != vctrl.shape:
        raise ValueError("vc1 and vctrl need the same two or more samples")
    if not (np.all(np.isfinite(vc1)) and np.all(np.isfinite(vctrl))):
        raise ValueError("a filter voltage is not finite")
    if not (math.isfinite(c1) and math.isfinite(c2) and c1 > 0 and c2 > 0):
        raise ValueError("the filter capacitors must be finite and positive")
    return c1 * np.diff(vc1) + c2 * np.diff(vctrl)


def pass_edges(data, vdd, placed, cycles):
    time = data["time"]
    reference_edges = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    if not fb_edges.size:
        raise ValueError("the pass gave no fb edge")
    placement = placement_error(placed, fb_edges[0])
    if reference_edges.size < cycles:
        raise ValueError(f"the pass holds {reference_edges.size} reference edges, not {cycles}")
    reference_edges = reference_edges[:cycles]
    errors = measure.paired_errors(reference_edges, fb_edges)
    return reference_edges, fb_edges, errors, placement


def filter_before(data, instants):
    # read just before each comparison, when the pump is off and vctrl has come back to vc1
    before = np.asarray(instants) - 5 * WHOLE_STEP
    return (np.interp(before, data["time"], data["v(xdut.xlpf.vc1)"]),
            np.interp(before, data["time"], data["v(xdut.vctrl)"]))


def ten_cycle_figures(data, vdd, placed, ring_hz):
    reference_edges, fb_edges, errors, placement = pass_edges(data, vdd, placed, CYCLES)
    clock_edges = measure.crossings(data["time"], data["v(xdut.clk)"], vdd / 2)
    miscounts, counts = count_errors(clock_edges, fb_edges[fb_edges <= reference_edges[-1] + PERIOD / 2], RATIO)

    # the unpumped ring keeps its pass-one frequency against the same reference edges
    free = errors[0] + np.arange(CYCLES) * (RATIO / ring_hz - PERIOD)
    vc1, vctrl = filter_before(data, reference_edges)
    return {
        "placement": placement,
        "errors": errors,
        "free": free,
        "counts": counts,
        "count_errors": miscounts,
        "correction": correction_sign(errors, free, vctrl[0], vctrl[-1]),
        "vctrl": vctrl,
        "vc1": vc1,
    }


def periodic_spur_dbc(edges, start, periods):
    """Reference sideband of a clock from its rising edges averaged over whole reference periods, with the edge noise.

    Each edge's distance from an even grid is averaged at each of the RATIO places in a period,
    which keeps what repeats every period. The fundamental of that average, as a phase index,
    gives the sideband. The rms of what the average leaves is the edge noise (s), and the level
    that this noise alone gives the same reading is returned with it. The grid's slope comes from
    the means of whole periods, since a line fitted to the edges would take part of the pattern.
    """
    edges = _edges("the clock", edges)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 2:
        raise ValueError(f"periods must be an integer of 2 or more, got {periods!r}")
    chosen = edges[(edges >= start) & (edges < start + periods * PERIOD)]
    if chosen.size != periods * RATIO:
        raise ValueError(f"the clock has {chosen.size} rising edges in {periods} reference periods, not "
                         f"{periods * RATIO}")
    count = np.arange(chosen.size)
    offsets = (chosen - count * PERIOD / RATIO).reshape(periods, RATIO)
    drift = np.polyfit(np.arange(periods), offsets.mean(axis=1), 1)[0]
    deviation = offsets - drift * (np.arange(periods)[:, None] + np.arange(RATIO)[None, :] / RATIO)
    pattern = deviation.mean(axis=0)
    fundamental = 2 * abs(np.sum(pattern * np.exp(-2j * np.pi * np.arange(RATIO) / RATIO))) / RATIO
    noise = float(np.sqrt(np.sum((deviation - pattern) ** 2) / (chosen.size - RATIO)))

    def level(amplitude):
        index = 2 * math.pi * TARGET_HZ * amplitude
        return 20 * math.log10(index / 2) if index > 0 else -math.inf

    return level(fundamental), noise, level(2 * noise / math.sqrt(chosen.size))


def error_drift(errors):
    """Slope of the phase error over the read cycles (s a cycle), from a straight line through them."""
    read = np.asarray(errors, dtype=float)[LOCK_SKIP:]
    if read.size < 2 or not np.all(np.isfinite(read)):
        raise ValueError("the lock pass needs two or more finite phase errors in its read cycles")
    return float(np.polyfit(np.arange(read.size), read, 1)[0])


def lock_faults(mean_charge, drift):
    """Why the read cycles are not those of lock; empty when they are.

    A loop that still pulls in moves vctrl every cycle, and its sawtooth, not the ripple of lock,
    then sets the sidebands. A loop that has stopped pumping but still runs off frequency moves
    its phase error instead.
    """
    if not (math.isfinite(mean_charge) and math.isfinite(drift)):
        raise ValueError("the net charge or the phase drift of the lock pass is not finite")
    faults = []
    if abs(mean_charge) > LOCK_CHARGE:
        faults.append(f"moves {mean_charge * 1e15:+.2f} fC a cycle into the filter, more than "
                      f"{LOCK_CHARGE * 1e15:g} fC")
    if abs(drift) > LOCK_DRIFT:
        faults.append(f"moves its phase error {drift * 1e12:+.2f} ps a cycle, more than {LOCK_DRIFT * 1e12:g} ps")
    return faults


def require_lock(mean_charge, drift):
    faults = lock_faults(mean_charge, drift)
    if faults:
        raise ValueError(f"over its read cycles the lock pass {' and '.join(faults)}, so it is not in lock")


def balance_error(errors, charges, pump_current):
    """Phase error at which the pump would put no net charge into the filter, from the last cycle of a pass.

    The last cycle's charge is carried back to zero along the pump current, so this holds only
    near balance, where that charge is small.
    """
    if not (math.isfinite(pump_current) and pump_current > 0):
        raise ValueError("the pump current must be finite and positive")
    error, charge = float(errors[-1]), float(charges[-1])
    if not (math.isfinite(error) and math.isfinite(charge)):
        raise ValueError("the last phase error or net charge of the pass is not finite")
    return error - charge / pump_current


def lock_figures(data, vdd, placed, c1, c2):
    """Phase error and net charge of every cycle of the lock pass, and the spur and power of the read cycles.

    The read cycles run from reference edge LOCK_SKIP to the end of the pass.
    """
    reference_edges, _, errors, placement = pass_edges(data, vdd, placed, LOCK_CYCLES)
    stop = data["time"][-1]
    if stop < reference_edges[-1] + PERIOD - WHOLE_STEP:
        raise ValueError("the lock pass ends before its last cycle is whole")
    vc1, vctrl = filter_before(data, np.append(reference_edges, reference_edges[-1] + PERIOD))
    charges = net_charges(vc1, vctrl, c1, c2)
    mean_charge = float(np.mean(charges[LOCK_SKIP:]))
    drift = error_drift(errors)
    span = (reference_edges[LOCK_SKIP], reference_edges[LOCK_SKIP] + (LOCK_CYCLES - LOCK_SKIP) * PERIOD)
    # the edge average starts between two clock edges, so that none falls on its bounds
    clock_edges = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2)
    return {
        "placement": placement,
        "errors": errors,
        "charges": charges,
        "mean_charge": mean_charge,
        "drift": drift,
        "vctrl": vctrl,
        "span": span,
        "spur": measure.spur_dbc(data["time"], data["v(clk_out)"], TARGET_HZ, REFERENCE_HZ, *span),
        "edge_spur": periodic_spur_dbc(clock_edges, clock_edges[clock_edges >= span[0]][0] - PERIOD / RATIO / 2,
                                       LOCK_CYCLES - LOCK_SKIP),
        "power": supply_power(data, vdd, *span),
    }


# the model and the logic

def start_point(vdd):
    """Model parameters at this corner, and the band and trim code that the logic picks around them."""
    from berylpll.characterise import model as characterised

    # only what the parameter file needs at this bench's ratio; the model bench measures the rest
    before = spice.cpu_seconds()
    parameters = characterised.fit(vdd, ratios=(RATIO,), rows=False)
    cycle.Parameters(parameters)
    path = spice.run_folder() / "loop_params.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"# model fit: {(spice.cpu_seconds() - before) / 60:.1f} min of one core, parameters in {path.name}")

    out = spice.run_folder() / "cold_start"
    result = subprocess.run(
        [sys.executable, str(ROOT / "tb" / "run.py"), "--params", str(path), "--case", "cold_start",
         "--ratio", str(RATIO), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    (spice.run_folder() / "cold_start.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(band|trim_code|trim_fail|search_fail)\s*=\s*(\d+)\s*$", result.stdout, re.M))
    if result.returncode != 0 or len(figures) != 4:
        raise ValueError("the cold start of the logic around the model failed, see cold_start.log")
    if figures["search_fail"] != "0":
        raise ValueError("the band search around the model set search_fail, see cold_start.log")
    band, trim = int(figures["band"]), int(figures["trim_code"])
    print(f"# cold start of the logic around the model at N = {RATIO}: band {band}, trim code {trim}, "
          f"trim_fail {figures['trim_fail']}")
    return parameters, band, trim


def kvco_at(parameters, band, vctrl):
    """Kvco of the model at its lock point for the ratio, else the local slope of the band's curve."""
    lock = parameters.get("kvco_lock", {}).get(str(RATIO))
    if lock is not None:
        return float(lock)
    curve = parameters["bands"][band]
    points, frequencies = np.asarray(curve["vctrl"], dtype=float), np.asarray(curve["frequency"], dtype=float)
    nearest = np.sort(np.argsort(np.abs(points - vctrl))[:3])
    square, linear, _ = np.polyfit(points[nearest], frequencies[nearest], 2)
    return float(2 * square * vctrl + linear)


def v2i_measured(parameters):
    """The v2i's measured response at the model's 800 MHz lock point, where the file holds it."""
    response = parameters.get("v2i_response")
    if response is None:
        return None
    return (np.asarray(response["frequency"], dtype=float),
            np.asarray(response["real"], dtype=float) + 1j * np.asarray(response["imag"], dtype=float))


def model_loop(parameters, band, vctrl):
    # the pump copies the ring current, so its current follows vctrl
    return model.Loop(
        reference_hz=REFERENCE_HZ,
        ratio=RATIO,
        pump_current=cycle.Parameters(parameters).dn_current(vctrl),
        filter=model.Filter(**parameters["filter"]),
        kvco=kvco_at(parameters, band, vctrl),
        reset_width=parameters["reset_width"],
        v2i_poles=tuple(parameters["v2i_poles"]),
        v2i_measured=v2i_measured(parameters),
    )


# the benches

def run():
    corner = spice.corner()
    vdd, name = corner["vdd"], corner["name"]
    parameters, band, trim = start_point(vdd)
    charge = cycle.Parameters(parameters).net_charge
    begin = spice.cpu_seconds()

    ring = fit_ring(vdd, band)
    vctrl, _ = preset_vctrl(vdd, ring)
    data, first_reference = settling_run(vdd, ring, band, trim, vctrl)
    settled = settling_figures(data, vdd, first_reference)
    last_cycle = data["time"][-1] - PERIOD
    final_vctrl = measure.window_mean(data["time"], data["v(xdut.vctrl)"], last_cycle)
    final_vring = measure.window_mean(data["time"], data["v(xdut.vring)"], last_cycle)
    if abs(final_vring - ring.vcenter) > ring.span:
        raise ValueError(f"vring settled at {final_vring:.4f} V, outside the ring fit about {ring.vcenter:.4f} V")

    compared = int(np.count_nonzero(settled["edges"] <= COMPARED))
    start = settled["errors"][0]
    predicted = model.transient(model_loop(parameters, band, vctrl), vctrl, vctrl, start, compared - 1,
                                net_charge=charge(vctrl, trim))
    settling_agreement = model_difference(settled["errors"][1:compared], predicted, start)

    # the ten-cycle run starts from the filter as the settling run left it, moved together until the
    # transistor ring runs at the target, with fb placed where the settling run holds it
    _, settled_mean = measure.settle_stats(settled["edges"], settled["errors"], SETTLE_STOP - HELD, SETTLE_STOP)
    settled_at = spice.cpu_seconds()
    state = snapshot(vdd, band, final_vring)
    lock_vc1, lock_vctrl, placed, ring_hz, passes = lock_start(
        vdd, band, trim, float(data["v(xdut.xlpf.vc1)"][-1]), float(data["v(xdut.vctrl)"][-1]), state,
        kvco_at(parameters, band, final_vctrl))

    # the offset pass and the lock passes start from the same state, so the offset pass runs beside them
    offset_at = spice.cpu_seconds()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as background:
        ten_run = background.submit(placed_pass, vdd, band, trim, lock_vc1, lock_vctrl, state, placed - OFFSET,
                                    CYCLES * PERIOD, "ten")

        # the lock pass starts where the settling run holds fb; the whole deck can balance its pump at
        # another phase error, and then a second pass starts at the error that the first one reached
        filt = parameters["filter"]
        pump_current = cycle.Parameters(parameters).dn_current(lock_vctrl)
        lock_offset = settled_mean
        lock_passes = []
        for number in range(LOCK_PASSES):
            held = placed_pass(vdd, band, trim, lock_vc1, lock_vctrl, state, placed - lock_offset,
                               LOCK_CYCLES * PERIOD + LOCK_TAIL, f"locked{number}")
            locked = lock_figures(held, vdd, placed, filt["c1"], filt["c2"])
            lock_passes.append((lock_offset, locked))
            if not lock_faults(locked["mean_charge"], locked["drift"]):
                break
            lock_offset += balance_error(locked["errors"], locked["charges"], pump_current) - locked["errors"][0]
        ten = ten_run.result()
    spent = spice.cpu_seconds() - begin

    whole = ten_cycle_figures(ten, vdd, placed, ring_hz)
    step = whole["errors"][0]
    expected = model.transient(model_loop(parameters, band, lock_vctrl), whole["vc1"][0], whole["vctrl"][0], step,
                               CYCLES - 1, frequency_error=ring_hz - TARGET_HZ,
                               net_charge=charge(whole["vctrl"][0], trim))
    ten_agreement = model_difference(whole["errors"][1:], expected, step)

    core = spice.cell_source("ring_core")
    settling = (f"settling run at {name} (schematic pfd, cp, lpf, bias and v2i, behavioural ring fitted to the "
                f"{core} ring core at this corner, behavioural dividers, band {band}, trim code {trim})")
    whole_source = "the whole schematic" if core == "schematic" else f"schematic with the {core} ring core"
    tenfold = f"ten-cycle run at {name} ({whole_source}, band {band}, trim code {trim})"
    print(f"# settling run: vctrl {vctrl:.4f} V at the start and {final_vctrl:.4f} V at the end")
    for stamp, error, guess in zip(settled["edges"][:compared:10], settled["errors"][:compared:10],
                                   np.concatenate([[start], predicted])[::10]):
        print(f"# {stamp * 1e9:8.1f} ns  phase error {error * 1e12:+9.2f} ps, model {guess * 1e12:+9.2f} ps")
    print(f"# {settling}, largest phase error over the last microsecond")
    print(f"hold_error_ps = {settled['hold'] * 1e12:.2f}")
    print(f"# {settling}, mean time from ref to fb at the pfd inputs over the last microsecond, magnitude")
    print(f"static_phase_error_ps = {settled['static'] * 1e12:.2f}")
    print(f"# {settling}, share of the pfd's captured early decisions over the last microsecond")
    print(f"early_pct = {settled['early']:.1f}")

    if len(passes) > 1:
        print(f"# ten-cycle run: the settled filter ran the ring at {passes[0][1] / 1e6:.4f} MHz with the pump off, "
              f"so both capacitors start {(lock_vctrl - passes[0][0]) * 1e3:+.3f} mV from where the settling run "
              f"left them")
    print(f"# ten-cycle run: ring at {ring_hz / 1e6:.4f} MHz with the pump off, vctrl {lock_vctrl:.6f} V and vc1 "
          f"{lock_vc1:.6f} V at the start")
    print(f"# offset pass: first fb edge {whole['placement'] * 1e12:+.2f} ps from where the reference was placed, "
          f"{OFFSET * 1e12:.0f} ps after it")
    for edge, (error, free, guess) in enumerate(zip(whole["errors"], whole["free"],
                                                   np.concatenate([[step], expected]))):
        print(f"# edge {edge}: phase error {error * 1e12:+8.2f} ps, {free * 1e12:+8.2f} ps unpumped, "
              f"model {guess * 1e12:+8.2f} ps, vctrl {whole['vctrl'][edge]:.5f} V")
    print(f"# {tenfold}, offset pass, ring cycles in each fb period: "
          f"{' '.join(str(value) for value in whole['counts'])}")
    print(f"count_errors = {whole['count_errors']}")
    print(f"# {tenfold}, offset pass, phase error and vctrl after fb is placed {OFFSET * 1e12:.0f} ps late")
    print(f"correction_sign = {whole['correction']}")

    for number, (offset, figures) in enumerate(lock_passes):
        where = ("as the settling run holds it" if number == 0 else
                 "where the last pass's final error and charge put the pump's balance")
        print(f"# lock pass {number}: fb placed {offset * 1e12:+.2f} ps from the reference, {where}; first fb edge "
              f"{figures['placement'] * 1e12:+.2f} ps from there")
        for edge, (error, moved) in enumerate(zip(figures["errors"], figures["charges"])):
            mark = "read" if edge >= LOCK_SKIP else "    "
            print(f"# {mark} cycle {edge}: phase error {error * 1e12:+7.2f} ps, net charge {moved * 1e15:+7.3f} fC, "
                  f"vctrl {figures['vctrl'][edge]:.6f} V")
        print(f"# lock pass {number}: over the read cycles, mean net charge {figures['mean_charge'] * 1e15:+.3f} fC "
              f"a cycle, phase error {np.mean(figures['errors'][LOCK_SKIP:]) * 1e12:+.2f} ps moving "
              f"{figures['drift'] * 1e12:+.3f} ps a cycle")
    require_lock(locked["mean_charge"], locked["drift"])
    window = f"cycles {LOCK_SKIP} to {LOCK_CYCLES - 1} of lock pass {len(lock_passes) - 1}"
    print(f"# {tenfold}, reference sidebands of clk_out over {window}, "
          f"{locked['span'][0] * 1e9:.3f} to {locked['span'][1] * 1e9:.3f} ns")
    print(f"ref_spur_dbc = {locked['spur']:.2f}")
    edge_spur, edge_noise, noise_level = locked["edge_spur"]
    print(f"# the same sideband from clk_out's rising edges averaged over the {LOCK_CYCLES - LOCK_SKIP} periods: "
          f"{edge_spur:.1f} dBc; the transient places single edges {edge_noise * 1e12:.2f} ps rms off that average, "
          f"which alone reads about {noise_level:.1f} dBc")
    estimate = model.reference_spur_dbc(model_loop(parameters, band, lock_vctrl), charge(lock_vctrl, trim))
    print(f"# model estimate of the same sidebands from the net charge at code {trim} and the measured v2i "
          f"response: {estimate:.1f} dBc")
    print(f"# {tenfold}, supply power over {window}, clk_out into {LINK_LOAD * 1e12:g} pF")
    print(f"power_mw = {locked['power'] * 1e3:.3f}")
    print(f"# model against the settling run over its first {COMPARED * 1e6:g} us: {settling_agreement:.2f} % "
          f"of the step")
    print(f"# model against the offset pass of the ten-cycle run: {ten_agreement:.2f} % of the step")
    print(f"# the larger of the two, from the {'ten-cycle' if ten_agreement >= settling_agreement else 'settling'} run")
    print(f"step_error_pct = {max(settling_agreement, ten_agreement):.2f}")
    print(f"# {spent / 60:.1f} min of one core at {name} beyond the model fit: ring fit and settling run "
          f"{(settled_at - begin) / 60:.1f}, snapshot and pump-off passes {(offset_at - settled_at) / 60:.1f}, "
          f"offset and lock passes side by side {(begin + spent - offset_at) / 60:.1f}")


def run_whole():
    corner = spice.corner()
    vdd, name = corner["vdd"], corner["name"]
    _, band, trim = start_point(vdd)
    begin = spice.cpu_seconds()
    vctrl, vring = preset_vctrl(vdd, fit_ring(vdd, band))
    data, placed, ring_hz = whole_run(vdd, band, trim, vctrl, vring, -START_ERROR, SETTLE_STOP, "whole")
    time = data["time"]
    stop = time[-1]
    settled = settling_figures(data, vdd, None, stop=stop, paced=False)
    spent = spice.cpu_seconds() - begin

    core = spice.cell_source("ring_core")
    source = "schematic" if core == "schematic" else f"schematic with the {core} ring core"
    label = f"whole transistor loop at {name} ({source}, band {band}, trim code {trim}, {SETTLE_STOP * 1e6:g} us)"
    print(f"# whole loop: ring at {ring_hz / 1e6:.4f} MHz with the pump off, first fb edge at {placed * 1e9:.3f} ns")
    for stamp, error in zip(settled["edges"][::10], settled["errors"][::10]):
        print(f"# {stamp * 1e9:8.1f} ns  phase error {error * 1e12:+9.2f} ps")
    print(f"# {label}, largest phase error over the last microsecond")
    print(f"hold_error_ps = {settled['hold'] * 1e12:.2f}")
    print(f"# {label}, mean time from ref to fb at the pfd inputs over the last microsecond, magnitude")
    print(f"static_phase_error_ps = {settled['static'] * 1e12:.2f}")
    print(f"# {label}, share of captured early decisions over the last microsecond")
    print(f"early_pct = {settled['early']:.1f}")
    print(f"# {label}, reference sidebands of clk_out over the last microsecond")
    print(f"ref_spur_dbc = {measure.spur_dbc(time, data['v(clk_out)'], TARGET_HZ, REFERENCE_HZ, stop - HELD, stop):.2f}")
    print(f"# {label}, supply power over the last microsecond")
    print(f"power_mw = {supply_power(data, vdd, stop - HELD, stop) * 1e3:.3f}")
    print(f"# {label}, CPU beyond the model fit")
    print(f"cpu_minutes = {spent / 60:.1f}")


def main():
    parser = argparse.ArgumentParser(description="closed loop at 800 MHz, N = 16: settling and ten-cycle runs")
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop for 3.5 us instead")
    options = parser.parse_args()
    return spice.bench_main("loop", run_whole if options.whole else run)


if __name__ == "__main__":
    sys.exit(main())
