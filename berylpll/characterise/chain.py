import math
import pathlib
import re

import numpy as np

from berylpll import measure, spice

STEPS_PER_CYCLE = 50
MODE_STEPS_PER_CYCLE = 35
CLOCK_LOAD = 25e-15
# ipump flows into the pump's 4/1 nfet diode, which sits near 0.7 V; decks without the pump hold
# that node with a source, which also reads the current
PUMP_INPUT_V = 0.7
PUMP_INPUT = [f"vipump ipump 0 {PUMP_INPUT_V}", "cw_ipump ipump 0 8f"]
RELEASE = 50e-12
VRING_GUESS = 1.1
VRING_TOLERANCE = 0.015
FREQUENCY_TOLERANCE = 0.1
FREQUENCY_GUESS = 250e6
SETTLE_CYCLES = 4
MEASURE_CYCLES = 6
MODE_SETTLE_CYCLES = 4
MODE_CYCLES = 4
MARGIN = 1.15
NOISE_AT = 2e-9
NOISE_CHARGE = 2e-15
KICK_START = 1e-9
KICK_CHARGE = 60e-15
KICK_WIDTH = 100e-12
KICK_EDGE = 20e-12
KICK_ORDERS = [(0, 2, 4, 1, 3)] * 2 + [(0, 3, 1, 4, 2)] * 2
PATTERN_AMPLITUDE = 0.4
PROBES = ["v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(ph4)", "v(vring)", "v(out0)"]
SUPPLIES = {"ring_v2i_power": "i(vsupply)", "bias_power": "i(vbias)", "tap_power": "i(vtaps)"}


def netlist(vdd, band, vctrl):
    """Bias, v2i, ring core and restorers at a held vctrl, loaded as in the top level."""
    return [
        # the bias, and the v2i with the band drivers, on their own sources for the power figures
        f"vsupply vdd 0 {vdd}",
        f"vbias vddb 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vctrl vctrl 0 {vctrl}",
        "xbias en pref vddb 0 bias",
        "xv2i vctrl en pref vring ipump vdd 0 v2i",
        *PUMP_INPUT,
        *loaded_ring(vdd, band),
    ]


def loaded_ring(vdd, band):
    """Ring core at a band with a restorer and its clock load on every tap, the restorers on source vtaps."""
    return [
        f"vtaps vddt 0 {vdd}",
        *spice.bus("band", band, 3, vdd),
        "xring vring band0 band1 band2 ph0 ph1 ph2 ph3 ph4 vdd 0 ring_core",
        *[f"xrestore{tap} ph{tap} out{tap} vring vddt 0 restorer" for tap in range(5)],
        f"cload out0 0 {CLOCK_LOAD}",
        *[f"cdummy{tap} out{tap} 0 {CLOCK_LOAD}" for tap in range(1, 5)],
    ]


def fixture(kick_period=None):
    """Sources and switches that set up a start state, then let go of the ring after RELEASE."""
    # every start holds vring during the operating point, so that the v2i's cascode gate and
    # amplifier begin where they sit with the ring running; released from the level of the
    # operating point instead, they take over 100 ns to recover from the drop of vring
    lines = [
        ".model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12",
        f"vrelease release 0 pwl(0 1 {RELEASE} 1 {RELEASE + 10e-12} 0)",
        "vforce force 0 0",
        "vnoise noise 0 0",
        "vkick kick 0 0",
        "bhold taphold 0 v = v(force) * v(release)",
        f"vringlevel ringlevel 0 {VRING_GUESS}",
        "sring ringlevel vring release 0 hold",
    ]
    for tap in range(5):
        lines += [f"vtap{tap} tap{tap} 0 0", f"stap{tap} tap{tap} ph{tap} taphold 0 hold"]

    # a symmetric ring can sit on its balanced point for ever in a noiseless simulator, so one
    # small charge on one tap stands in for the noise that starts the real one
    rate = NOISE_CHARGE / (2 * KICK_EDGE)
    lines.append(f"vnoisewave noisewave 0 pwl(0 0 {NOISE_AT} 0 {NOISE_AT + KICK_EDGE} 1 {NOISE_AT + 2 * KICK_EDGE} 0)")
    lines.append(f"bnoise 0 ph0 i = v(noise) * v(noisewave) * {rate:.4e}")

    if kick_period is not None:
        amplitude = KICK_CHARGE / KICK_WIDTH
        for tap, starts in kick_times(kick_period).items():
            points = ["0 0"]
            for begin in starts:
                points += [
                    f"{begin:.4e} 0",
                    f"{begin + KICK_EDGE:.4e} 1",
                    f"{begin + KICK_WIDTH:.4e} 1",
                    f"{begin + KICK_WIDTH + KICK_EDGE:.4e} 0",
                ]
            lines.append(f"vkickwave{tap} kickwave{tap} 0 pwl({' '.join(points)})")
            lines.append(f"bkick{tap} 0 ph{tap} i = v(kick) * v(kickwave{tap}) * {amplitude:.4e}")
    return lines


def kick_times(period):
    # two rounds in the mode-2 firing order, then two in the mode-3 order, a fifth of a period apart
    times = {tap: [] for tap in range(5)}
    moment = KICK_START
    for order in KICK_ORDERS:
        for tap in order:
            times[tap].append(moment)
            moment += period / 5
    return times


def kicks_end(period):
    return KICK_START + len(KICK_ORDERS) * period + KICK_WIDTH


def pattern(vring, phase):
    """Tap voltages of the mode-2 pattern cos(k 4 pi/5 + phase) about vring/2."""
    return [
        vring / 2 + PATTERN_AMPLITUDE * vring * math.cos(tap * 4 * math.pi / 5 + phase)
        for tap in range(5)
    ]


class Start:
    """One start state: vring held at a level through the operating point, the taps forced or free."""

    def __init__(self, label, vring, taps=None, noise=False, kicks=None, settle=MODE_SETTLE_CYCLES, cycles=MODE_CYCLES, steps=MODE_STEPS_PER_CYCLE):
        if taps is not None and len(taps) != 5:
            raise ValueError(f"start {label} forces {len(taps)} taps, not 5")
        self.label = label
        self.vring = vring
        self.taps = taps
        self.noise = noise
        self.kicks = kicks
        self.settle = settle
        self.cycles = cycles
        self.steps = steps

    def begin(self):
        # the time from which the ring runs on its own
        if self.kicks is not None:
            return kicks_end(self.kicks)
        if self.noise:
            return NOISE_AT + 2 * KICK_EDGE
        return RELEASE

    def settings(self):
        taps = self.taps or [0.0] * 5
        lines = [
            f"alter vringlevel dc = {self.vring:.4f}",
            f"alter vforce dc = {int(self.taps is not None)}",
            f"alter vnoise dc = {int(self.noise)}",
            f"alter vkick dc = {int(self.kicks is not None)}",
        ]
        return lines + [f"alter vtap{tap} dc = {value:.4f}" for tap, value in enumerate(taps)]

    def stop(self, frequency):
        return self.begin() + (self.settle + self.cycles + 1) * MARGIN / frequency


def running(vring):
    """The mode-2 pattern at phase 0, which turns into mode 1 within a few cycles, for the frequency."""
    return Start("running", vring, pattern(vring, 0.0), settle=SETTLE_CYCLES, cycles=MEASURE_CYCLES, steps=STEPS_PER_CYCLE)


def deck(circuit, name, starts, frequency, steps=None, temperature=None, supplies=SUPPLIES, probes=PROBES):
    kicked = sorted({start.kicks for start in starts if start.kicks is not None})
    if len(kicked) > 1:
        raise ValueError(f"one deck holds one kick train, got periods {kicked}")
    # a later .temp overrides the corner's own, which the header sets
    lines = [f".temp {temperature:g}"] if temperature is not None else []
    lines += list(circuit) + fixture(kicked[0] if kicked else None)
    vectors = " ".join(list(probes) + list(supplies.values()))
    runs = []
    for start in starts:
        runs += start_runs(start, name, frequency, steps, vectors)
    return lines + [".options method=trap", *spice.control(runs)]


def start_runs(start, name, frequency, steps, vectors):
    """The control lines of one start: its settings, a tran sized from the frequency, and its data file."""
    step = 1 / (frequency * (steps or start.steps))
    return start.settings() + [f"tran {step:.4e} {start.stop(frequency):.4e} 0 {step:.4e}",
                               f"wrdata {name}_{start.label}.data {vectors}"]


def analyse(data, vdd, begin, settle=SETTLE_CYCLES, supplies=SUPPLIES):
    """Mode, frequency, duty and the power of each supply of one start, from the cycles after the ring has settled."""
    time = data["time"]
    after = time >= begin
    if np.count_nonzero(after) < 10:
        raise ValueError("the run holds no samples after the start")
    level = 0.5 * np.median(data["v(vring)"][after])
    edges = measure.crossings(time[after], data["v(ph0)"][after], level, "rise")

    # a ring that latches, wanders or runs in a slower mode leaves too few edges in a record
    # sized for mode 1, and ring_mode reports it as mode 0
    rate = edges.size / (time[-1] - begin)
    window = time >= (edges[settle] if edges.size > settle else begin)
    t = time[window]

    def mean(vector):
        return measure.window_mean(time, data[vector], t[0])

    vring = mean("v(vring)")
    taps = [data[f"v(ph{tap})"][window] for tap in range(5)]
    result = {
        "vring": vring,
        "mode": measure.ring_mode(t, taps, vring / 2) if edges.size > settle else 0,
        **{key: -mean(vector) * vdd for key, vector in supplies.items()},
        "frequency": math.nan,
        "duty": math.nan,
        "rate": rate,
    }
    if result["mode"] != 0:
        result["frequency"] = measure.frequency(t, data["v(ph0)"][window], vring / 2)
        result["duty"] = measure.duty_cycle(t, data["v(out0)"][window], vdd / 2)
    return result


def run(vdd, band, vctrl, name, starts, frequency=FREQUENCY_GUESS, steps=None, temperature=None):
    """Runs every start of the chain at a held vctrl in one deck and returns their results, in order.

    frequency is a guess of the mode-1 frequency, which sets the length of each run and its
    time step. steps, when given, overrides every start's steps per cycle.
    """
    return simulate(netlist(vdd, band, vctrl), vdd, name, starts, frequency, steps, temperature)


def simulate(circuit, vdd, name, starts, frequency=FREQUENCY_GUESS, steps=None, temperature=None, supplies=SUPPLIES, probes=PROBES):
    """Runs every start of a circuit that holds the loaded ring in one deck, as run does for the chain.

    supplies names the source of each power figure, and every one must be in the circuit. probes
    are the vectors written for each start, and must hold those of PROBES.
    """
    missing = [probe for probe in PROBES if probe not in probes]
    if missing:
        raise ValueError(f"the probes leave out {', '.join(missing)}, which the analysis reads")
    labels = [start.label for start in starts]
    if len(set(labels)) != len(labels):
        raise ValueError(f"start labels repeat: {labels}")
    log = spice.run_deck(name, "\n".join(deck(circuit, name, starts, frequency, steps, temperature, supplies, probes)))
    if temperature is not None:
        check_temperature(log, temperature)
    return [read_start(vdd, name, start, supplies) for start in starts]


def read_start(vdd, name, start, supplies=SUPPLIES):
    """The analysed result of one start from the data file that its deck wrote under name, with its label."""
    data = measure.load_wrdata(spice.run_folder() / f"{name}_{start.label}.data")
    result = analyse(data, vdd, start.begin(), start.settle, supplies)
    result["label"] = start.label
    return result


def check_temperature(log, temperature):
    found = re.findall(r"analysis at TEMP = ([-+\d.eE]+)", pathlib.Path(log).read_text(errors="replace"))
    if not found or any(abs(float(value) - temperature) > 1e-6 for value in found):
        raise spice.SimulationError(f"{log} ran at TEMP {found or 'unknown'}, not {temperature:g}")


def judge(result, vring, frequency):
    """None when a running-chain result stands, else the vring and frequency guesses of its rerun."""
    if result["mode"] == 0:
        # a record sized from a guess well above the real frequency holds too few cycles
        if 0 < result["rate"] < (1 - FREQUENCY_TOLERANCE) * frequency:
            return vring, result["rate"]
        return None
    # the time step follows the frequency, and the v2i starts undisturbed only from the right vring
    if abs(result["vring"] - vring) < VRING_TOLERANCE and abs(result["frequency"] / frequency - 1) < FREQUENCY_TOLERANCE:
        return None
    return result["vring"], result["frequency"]


def oscillate(vdd, band, vctrl, name, vring=VRING_GUESS, frequency=FREQUENCY_GUESS, steps=STEPS_PER_CYCLE, temperature=None):
    """The running chain, rerun until vring and the frequency match the guesses that the run was set from."""
    for attempt in range(4):
        label = name if attempt == 0 else f"{name}_{attempt}"
        result = run(vdd, band, vctrl, label, [running(vring)], frequency, steps, temperature)[0]
        guess = judge(result, vring, frequency)
        if guess is None:
            return result
        vring, frequency = guess
    raise ValueError(f"band {band} at vctrl {vctrl:.3f} V finds no steady vring")


class Point:
    """One band and held vctrl of the chain, with the vring and frequency guesses that its run is set from."""

    def __init__(self, name, band, vctrl, vring=VRING_GUESS, frequency=FREQUENCY_GUESS):
        self.name = name
        self.band = band
        self.vctrl = vctrl
        self.vring = vring
        self.frequency = frequency


def frequency(vdd, band, vctrl, name):
    """Ring frequency of the whole chain at a held vctrl, read from tap ph0."""
    result = oscillate(vdd, band, vctrl, name)
    if result["mode"] != 1:
        raise ValueError(f"band {band} at vctrl {vctrl:.3f} V runs in mode {result['mode']}, not mode 1")
    return result["frequency"]
