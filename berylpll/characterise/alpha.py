import math
import re
import sys
from typing import NamedTuple

import numpy as np

from berylpll import ffring, measure, spice
from berylpll.characterise import ring

ALPHAS = (0.0, 0.1, 0.2, 0.3, 0.8, 1.5, 2.0, 2.5, 2.6)
UNIT_N = 2.7
UNIT_P = 5.4
LENGTH = 0.15
DIRECT_UNITS = 2
NODE_LOAD = 40e-15
STEPS_PER_PERIOD = 100
SETTLE_PERIODS = 32
JUDGE_PERIODS = 64
STEPS_PER_CYCLE_MIN = 50
START_CHARGE = 50e-15
PATTERN_AMPLITUDE = 0.4
PATTERN_PHASE = 0.4
BAND_800 = 4
RING_ALPHA = 2.5
TABLE_MARGIN = 0.1
TABLE_POINTS = 129
STILL = 0.05
DEVICES = {
    "dn": "xdn0_0.msky130_fd_pr__nfet_01v8",
    "dp": "xdp0_0.msky130_fd_pr__pfet_01v8",
    "fn": "xfn0.msky130_fd_pr__nfet_01v8",
    "fp": "xfp0.msky130_fd_pr__pfet_01v8",
}
FIGURES = ("cgg", "cgso", "cgdo", "capbd")


def device(name, drain, gate, source, model, width):
    return (
        f"x{name} {drain} {gate} {source} {source} sky130_fd_pr__{model} L={LENGTH} W={width:.4f} nf=1 "
        f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f} "
        f"nrd={0.29 / width:.4f} nrs={0.29 / width:.4f} sa=0 sb=0 sd=0 mult=1 m=1"
    )


def direct_pair(name, output, node):
    lines = []
    for unit in range(DIRECT_UNITS):
        lines.append(device(f"dn{name}_{unit}", output, node, "0", "nfet_01v8", UNIT_N))
        lines.append(device(f"dp{name}_{unit}", output, node, "vring", "pfet_01v8", UNIT_P))
    return lines


def feedforward_pair(name, output, node, alpha):
    return [
        device(f"fn{name}", output, node, "0", "nfet_01v8", alpha * DIRECT_UNITS * UNIT_N),
        device(f"fp{name}", output, node, "vring", "pfet_01v8", alpha * DIRECT_UNITS * UNIT_P),
    ]


def bench_ring(alpha):
    lines = []
    for stage in range(5):
        node, following, skipped = f"ph{stage}", f"ph{(stage + 1) % 5}", f"ph{(stage + 2) % 5}"
        lines += direct_pair(stage, following, node)
        if alpha > 0:
            lines += feedforward_pair(stage, skipped, node, alpha)

        # every node carries its drivers' drains and its loads' gates, both 1 + alpha times the
        # direct pair, and the linear load is scaled the same way. The analysis takes
        # R_EQ = R/(1 + alpha) and C_EQ = C(1 + alpha), so R_EQ C_EQ stays the RC of the plain ring.
        lines.append(f"cload{stage} {node} 0 {NODE_LOAD * (1 + alpha):.4e}")
    return lines


def table_deck(alpha, vring):
    # static characteristic of the direct pair and of the feedforward inverter, sized as in the
    # ring, with the feedforward drain current taken through its own zero-volt source
    step = (vring + 2 * TABLE_MARGIN) / (TABLE_POINTS - 1)
    start = -TABLE_MARGIN
    stop = start + (TABLE_POINTS - 0.5) * step
    lines = [f"vring vring 0 {vring:.4f}", "vin in 0 0", "vout out 0 0"]
    lines += direct_pair("t", "out", "in")
    vectors = "v(in) v(out) i(vout)"
    if alpha > 0:
        lines.append("vsense outf out 0")
        lines += feedforward_pair("t", "outf", "in", alpha)
        vectors += " i(vsense)"
    lines += [
        ".control",
        "set num_threads=1",
        f"dc vin {start:.6f} {stop:.6f} {step:.6e} vout {start:.6f} {stop:.6f} {step:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {{name}}.data {vectors}",
        ".endc",
    ]
    return lines


def read_tables(data, points=TABLE_POINTS):
    # wrdata gives the input sweep inside the output sweep, so each block of rows is one output voltage
    missing = [name for name in ("v(in)", "v(out)", "i(vout)") if name not in data]
    if missing:
        raise ValueError(f"the inverter table has no {', '.join(missing)}")
    count = points * points
    size = data["v(in)"].size
    if size != count:
        raise ValueError(f"the inverter table holds {size} points, {count} expected")
    inputs = data["v(in)"].reshape(points, points)
    outputs = data["v(out)"].reshape(points, points)
    grid = inputs[0]
    if not (np.allclose(inputs, grid[None, :], atol=1e-9) and np.allclose(outputs, grid[:, None], atol=1e-9)):
        raise ValueError("the inverter table is not swept on one grid for input and output")
    total = data["i(vout)"].reshape(points, points)
    if "i(vsense)" not in data:
        return grid, total, None
    forward = data["i(vsense)"].reshape(points, points)
    return grid, total - forward, forward


class Schedule(NamedTuple):
    step: float
    steps: int
    settled: float

    @property
    def stop(self):
        return self.step * self.steps


def schedule(frequency):
    # bench and model runs are counted in periods of band 4 at the held vring, so the judged
    # window holds as many cycles of a slow mode at every corner
    frequency = float(frequency)
    if not math.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"the held point's frequency must be positive, got {frequency}")
    period = 1 / frequency
    steps = STEPS_PER_PERIOD * (SETTLE_PERIODS + JUDGE_PERIODS)
    return Schedule(period / STEPS_PER_PERIOD, steps, SETTLE_PERIODS * period)


def resolved(outcome, step, what):
    mode, frequency = outcome
    if mode >= 1 and frequency * step * STEPS_PER_CYCLE_MIN > 1:
        raise ValueError(
            f"{what} runs at {frequency / 1e6:.1f} MHz, under {STEPS_PER_CYCLE_MIN} steps of "
            f"{step * 1e12:.1f} ps a cycle"
        )
    return outcome


def control(name, timing, devices=()):
    vectors = " ".join(f"v(ph{tap})" for tap in range(5))
    lines = [".options method=trap", ".control", "set num_threads=1"]
    if devices:
        model_n = f"@m.{DEVICES['dn']}"
        model_p = f"@m.{DEVICES['dp']}"
        lines += [
            "op",
            f"let stage_gain = ({model_n}[gm] + {model_p}[gm]) / ({model_n}[gds] + {model_p}[gds])",
            "print stage_gain",
        ]
        for prefix in devices:
            for figure in FIGURES:
                lines += [f"let {prefix}_{figure} = @m.{DEVICES[prefix]}[{figure}]", f"print {prefix}_{figure}"]
    lines += [
        f"tran {timing.step:.4e} {timing.stop:.4e} 0 {timing.step:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.data {vectors}",
        ".endc",
    ]
    return lines


def waveforms(name, lines, settled):
    log = spice.run_deck(name, "\n".join(lines))
    data = measure.load_wrdata(log.with_name(f"{name}.data"))
    time = data["time"]
    window = time >= settled
    if np.count_nonzero(window) < 10:
        raise ValueError(f"{name} holds no samples after the settling time")
    return log, time[window], [data[f"v(ph{tap})"][window] for tap in range(5)]


def stage_gain(log):
    match = re.search(r"^stage_gain\s*=\s*([-+\d.eE]+)", log.read_text(), re.M)
    if not match:
        raise spice.SimulationError(f"no stage gain in {log}")
    return float(match.group(1))


def inverter(grid, current, figures, prefix, units):
    n, p = f"{prefix}n", f"{prefix}p"
    return ffring.Inverter(
        grid,
        current,
        gate_capacitance=units * sum(figures[f"{kind}_cgg"] + figures[f"{kind}_cgso"] for kind in (n, p)),
        drain_capacitance=units * sum(figures[f"{kind}_capbd"] for kind in (n, p)),
        overlap_capacitance=units * sum(figures[f"{kind}_cgdo"] for kind in (n, p)),
    )


def model_ring(alpha, grid, direct, forward, figures):
    direct = inverter(grid, direct, figures, "d", DIRECT_UNITS)
    forward = inverter(grid, forward, figures, "f", 1) if alpha > 0 else None
    return ffring.Ring(direct, forward, load=NODE_LOAD * (1 + alpha))


def device_figures(log, devices):
    values = spice.measures(log)
    names = [f"{prefix}_{figure}" for prefix in devices for figure in FIGURES]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"no {', '.join(missing)} in {log}")
    return {name: values[name] for name in names}


def pattern_values(vring):
    return [
        vring / 2 + PATTERN_AMPLITUDE * vring * math.cos(tap * 4 * math.pi / 5 + PATTERN_PHASE * math.pi)
        for tap in range(5)
    ]


def model_starts(model, pattern):
    # power-up leaves every node at the balanced point until the kick's charge lands on ph0
    kick = np.linalg.solve(ffring.capacitance_matrix(model), START_CHARGE * np.eye(5)[0])
    return np.array([ffring.balanced_point(model) + kick, pattern])


def describe(outcome):
    mode, frequency = outcome
    if mode == ffring.LATCH:
        return "latched"
    if mode == 0:
        return "no steady mode"
    return f"mode {mode} at {frequency / 1e6:.1f} MHz"


def run():
    corner = spice.corner()
    vdd = corner["vdd"]

    # hold vring where the real ring sits near 800 MHz at the middle of the window
    source = ring.measure_source(vdd, "mid")
    point = ring.settle(vdd, BAND_800, "mid", source, ring.VRING_GUESS)
    vring = point["vring"]
    level = vring / 2
    print(f"# vring held at {vring:.3f} V, where band {BAND_800} runs at {point['frequency'] / 1e6:.1f} MHz")
    timing = schedule(point["frequency"])
    print(
        f"# every run settles for {SETTLE_PERIODS} periods of that band ({timing.settled * 1e9:.1f} ns) and is "
        f"judged over the next {JUDGE_PERIODS}, in steps of {timing.step * 1e12:.2f} ps"
    )

    plain = None
    for alpha in ALPHAS:
        label = f"{alpha:.1f}".replace(".", "p")
        # held near 1.1 V the balanced point is close to threshold at the cold corner, and a
        # noise-sized kick grows too slowly, so the power-up run gets one larger kick on one tap
        supply = [f"vring vring 0 pwl(0 0 1n 0 1.1n {vring:.4f})"] + ring.noise_kick(charge=START_CHARGE)
        deck = supply + bench_ring(alpha) + control(f"alpha{label}_rise", timing)
        _, time, taps = waveforms(f"alpha{label}_rise", deck, timing.settled)
        rising = resolved(ffring.classify(time, taps, level, STILL * vring), timing.step, "the bench")

        held = [f"vring vring 0 {vring:.4f}"]
        values = pattern_values(vring)
        start = [".ic " + " ".join(f"v(ph{tap})={value:.4f}" for tap, value in enumerate(values))]
        devices = [prefix for prefix in DEVICES if alpha > 0 or prefix.startswith("d")]
        deck = held + bench_ring(alpha) + start + control(f"alpha{label}_pattern", timing, devices)
        log, time, taps = waveforms(f"alpha{label}_pattern", deck, timing.settled)
        patterned = resolved(ffring.classify(time, taps, level, STILL * vring), timing.step, "the bench")
        gain = stage_gain(log)
        figures = device_figures(log, devices)

        name = f"alpha{label}_table"
        table = spice.run_deck(name, "\n".join(table_deck(alpha, vring)).replace("{name}", name))
        grid, direct, forward = read_tables(measure.load_wrdata(table.with_name(f"{name}.data")))
        model = model_ring(alpha, grid, direct, forward, figures)
        starts = model_starts(model, values)
        predicted, _ = ffring.settle(model, starts, level, STILL * vring, timing.step, timing.steps, timing.settled)
        predicted = [resolved(outcome, timing.step, "the model") for outcome in predicted]

        linear = ffring.dominant_mode(alpha, gain)
        if alpha == RING_ALPHA:
            mode23 = max(ffring.stage_gain(alpha, gain, 2), ffring.stage_gain(alpha, gain, 3))
            print(f"stage_gain = {gain:.3f}")
            print(f"mode1_stage_gain = {ffring.stage_gain(alpha, gain, 1):.3f}")
            print(f"mode23_stage_gain = {mode23:.4f}")
        print(
            f"# alpha {alpha:.2f}: bench {describe(rising)} from power-up and {describe(patterned)} "
            f"from the mode-2 pattern"
        )
        print(
            f"# alpha {alpha:.2f}: model {describe(predicted[0])} and {describe(predicted[1])}, "
            f"single-pole analysis mode {linear} at stage gain {gain:.2f}"
        )
        print(f"mode_match = {int(matches([rising, patterned], predicted))}")

        if alpha == 0:
            if rising[0] != 2 or predicted[0][0] != 2:
                raise ValueError(
                    f"the plain ring must run in mode 2, the bench is {describe(rising)} "
                    f"and the model {describe(predicted[0])}"
                )
            plain = (rising, predicted[0])
            continue

        ratios = speed_ratios(rising, predicted[0], plain)
        if ratios is None:
            continue
        measured, expected = ratios
        single_pole = ffring.frequency(alpha, rising[0]) / ffring.frequency(0.0, 2)
        print(
            f"# alpha {alpha:.2f}: f/f(0) {measured:.3f} on the bench, {expected:.3f} from the model, "
            f"{single_pole:.3f} from the single-pole analysis"
        )
        print(f"ratio_error_pct = {abs(measured - expected) / expected * 100:.2f}")


def matches(bench, predicted):
    # a latch and a ring without a steady mode are outcomes of their own, and each start is
    # held to the model's outcome from the same start
    if len(bench) != len(predicted):
        raise ValueError(f"{len(bench)} bench runs against {len(predicted)} model runs")
    return all(measured[0] == expected[0] for measured, expected in zip(bench, predicted))


def speed_ratios(bench, predicted, plain):
    # a ring that latches or wanders, or runs in a mode other than the model's, has no ratio
    if bench[0] < 1 or bench[0] != predicted[0]:
        return None
    return bench[1] / plain[0][1], predicted[1] / plain[1][1]


def main():
    return spice.bench_main("alpha", run)


if __name__ == "__main__":
    sys.exit(main())
