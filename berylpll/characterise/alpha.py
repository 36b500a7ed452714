import math
import re
import sys

from berylpll import ffring, measure, spice
from berylpll.characterise import ring

ALPHAS = (0.0, 0.1, 0.2, 0.3, 0.8, 1.5, 2.0, 2.5, 2.6)
UNIT_N = 3.0
UNIT_P = 6.0
LENGTH = 0.15
DIRECT_UNITS = 2
NODE_LOAD = 40e-15
STOP = 80e-9
SETTLED = 40e-9
START_CHARGE = 50e-15
STEP = 5e-12
SKIP = 2
PATTERN_AMPLITUDE = 0.4
BAND_800 = 4
RING_ALPHA = 2.5


def device(name, drain, gate, source, model, width):
    return (
        f"x{name} {drain} {gate} {source} {source} sky130_fd_pr__{model} L={LENGTH} W={width:.4f} nf=1 "
        f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f} "
        f"nrd={0.29 / width:.4f} nrs={0.29 / width:.4f} sa=0 sb=0 sd=0 mult=1 m=1"
    )


def bench_ring(alpha):
    lines = []
    for stage in range(5):
        node, following, skipped = f"ph{stage}", f"ph{(stage + 1) % 5}", f"ph{(stage + 2) % 5}"
        for unit in range(DIRECT_UNITS):
            lines.append(device(f"dn{stage}_{unit}", following, node, "0", "nfet_01v8", UNIT_N))
            lines.append(device(f"dp{stage}_{unit}", following, node, "vring", "pfet_01v8", UNIT_P))
        if alpha > 0:
            lines.append(device(f"fn{stage}", skipped, node, "0", "nfet_01v8", alpha * DIRECT_UNITS * UNIT_N))
            lines.append(device(f"fp{stage}", skipped, node, "vring", "pfet_01v8", alpha * DIRECT_UNITS * UNIT_P))

        # every node carries its drivers' drains and its loads' gates, both 1 + alpha times the
        # direct pair, and the linear load is scaled the same way. The analysis takes
        # R_EQ = R/(1 + alpha) and C_EQ = C(1 + alpha), so R_EQ C_EQ stays the RC of the plain ring.
        lines.append(f"cload{stage} {node} 0 {NODE_LOAD * (1 + alpha):.4e}")
    return lines


def control(name, with_op):
    vectors = " ".join(f"v(ph{tap})" for tap in range(5))
    lines = [".options method=trap", ".control", "set num_threads=1"]
    if with_op:
        model_n = "@m.xdn0_0.msky130_fd_pr__nfet_01v8"
        model_p = "@m.xdp0_0.msky130_fd_pr__pfet_01v8"
        lines += [
            "op",
            f"let stage_gain = ({model_n}[gm] + {model_p}[gm]) / ({model_n}[gds] + {model_p}[gds])",
            "print stage_gain",
        ]
    lines += [
        f"tran {STEP} {STOP} 0 {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.data {vectors}",
        ".endc",
    ]
    return lines


def oscillation(name, lines, vring):
    log = spice.run_deck(name, "\n".join(lines))
    data = measure.load_wrdata(log.with_name(f"{name}.data"))
    time = data["time"]
    window = time >= SETTLED
    taps = [data[f"v(ph{tap})"][window] for tap in range(5)]
    level = vring / 2
    mode = measure.ring_mode(time[window], taps, level, skip=SKIP)
    if mode == 0:
        return log, 0, None
    return log, mode, measure.frequency(time[window], taps[0], level, skip=SKIP)


def stage_gain(log):
    match = re.search(r"^stage_gain\s*=\s*([-+\d.eE]+)", log.read_text(), re.M)
    if not match:
        raise spice.SimulationError(f"no stage gain in {log}")
    return float(match.group(1))


def run():
    corner = spice.corner()
    vdd = corner["vdd"]

    # hold vring where the real ring sits near 800 MHz at the middle of the window
    source = ring.measure_source(vdd, "mid")
    point = ring.settle(vdd, BAND_800, "mid", source, ring.VRING_GUESS)
    vring = point["vring"]
    print(f"# vring held at {vring:.3f} V, where band {BAND_800} runs at {point['frequency'] / 1e6:.1f} MHz")

    plain = None
    for alpha in ALPHAS:
        label = f"{alpha:.1f}".replace(".", "p")
        # held near 1.1 V the balanced point is close to threshold at the cold corner, and a
        # noise-sized kick grows too slowly, so the power-up run gets one larger kick on one tap
        supply = [f"vring vring 0 pwl(0 0 1n 0 1.1n {vring:.4f})"] + ring.noise_kick(charge=START_CHARGE)
        log, rising_mode, rising = oscillation(
            f"alpha{label}_rise", supply + bench_ring(alpha) + control(f"alpha{label}_rise", False), vring
        )

        held = [f"vring vring 0 {vring:.4f}"]
        values = [
            vring / 2 + PATTERN_AMPLITUDE * vring * math.cos(tap * 4 * math.pi / 5 + 0.4 * math.pi)
            for tap in range(5)
        ]
        start = [".ic " + " ".join(f"v(ph{tap})={value:.4f}" for tap, value in enumerate(values))]
        log, pattern_mode, _ = oscillation(
            f"alpha{label}_pattern", held + bench_ring(alpha) + start + control(f"alpha{label}_pattern", True), vring
        )
        gain = stage_gain(log)

        predicted = ffring.dominant_mode(alpha, gain)
        if alpha == RING_ALPHA:
            mode23 = max(ffring.stage_gain(alpha, gain, 2), ffring.stage_gain(alpha, gain, 3))
            print(f"stage_gain = {gain:.3f}")
            print(f"mode1_stage_gain = {ffring.stage_gain(alpha, gain, 1):.3f}")
            print(f"mode23_stage_gain = {mode23:.4f}")
        match = int(predicted != 0 and rising_mode == predicted and pattern_mode == predicted)
        running = f"{rising / 1e6:.1f} MHz" if rising else "no steady mode"
        print(
            f"# alpha {alpha:.2f}: stage gain {gain:.2f}, predicted mode {predicted}, "
            f"mode {rising_mode} from power-up and {pattern_mode} from the mode-2 pattern, {running}"
        )
        print(f"mode_match = {match}")

        if alpha == 0:
            if rising_mode != 2:
                raise ValueError(f"the plain ring runs in mode {rising_mode}, not mode 2")
            plain = rising
            continue

        # a ring that latches or wanders has no ratio to compare, and mode_match already fails it
        if not match:
            continue
        expected = ffring.frequency(alpha, predicted) / ffring.frequency(0.0, 2)
        ratio = rising / plain
        error = abs(ratio - expected) / expected * 100
        print(f"# alpha {alpha:.2f}: f/f(0) {ratio:.3f}, analysis {expected:.3f}")
        print(f"ratio_error_pct = {error:.2f}")


def main():
    try:
        run()
    except (spice.SimulationError, ValueError) as error:
        print(f"alpha bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
