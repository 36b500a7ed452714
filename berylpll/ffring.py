import math
from dataclasses import dataclass, field

import numpy as np

from berylpll import measure

STAGES = 5
MODES = (1, 2, 3, 4)
MODE23_GAIN_MAX = 0.5
MODE1_GAIN_MIN = 2.0
LATCH = -1
SKIP = 2
EDGES = 4


def _alpha(alpha):
    alpha = float(alpha)
    if not math.isfinite(alpha) or alpha < 0:
        raise ValueError(f"alpha must be a finite number >= 0, got {alpha}")
    return alpha


def _gain(gain):
    gain = float(gain)
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError(f"gain must be a finite positive number, got {gain}")
    return gain


def theta(mode):
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, got {mode!r}")
    return 2 * math.pi * mode / STAGES


def stage_gain(alpha, gain, mode):
    alpha = _alpha(alpha)
    gain = _gain(gain)
    angle = theta(mode)
    return -gain * (math.cos(angle) + alpha * math.cos(2 * angle)) / (1 + alpha)


def frequency(alpha, mode):
    alpha = _alpha(alpha)
    angle = theta(mode)
    numerator = -(math.sin(angle) + alpha * math.sin(2 * angle))
    denominator = math.cos(angle) + alpha * math.cos(2 * angle)
    if denominator == 0:
        return math.copysign(math.inf, numerator)
    return numerator / denominator


def mode_table(alpha, gain):
    table = {}
    for mode in MODES:
        mode_gain = stage_gain(alpha, gain, mode)
        mode_frequency = frequency(alpha, mode)
        table[mode] = {
            "gain": mode_gain,
            "frequency": mode_frequency,
            "oscillates": mode_gain >= 1 and mode_frequency > 0,
        }
    return table


def dominant_mode(alpha, gain):
    table = mode_table(alpha, gain)
    candidates = [mode for mode in MODES if table[mode]["oscillates"]]
    if not candidates:
        return 0
    return max(candidates, key=lambda mode: table[mode]["gain"])


def alpha_min(gain):
    gain = _gain(gain)
    denominator = 1 + gain * math.cos(4 * math.pi / STAGES)
    # below a stage gain of 1/cos(pi/5) no alpha brings mode 1 to unity gain
    if denominator >= 0:
        return math.inf
    return -(1 + gain * math.cos(2 * math.pi / STAGES)) / denominator


def margins(alpha, gain_low, gain_high):
    mode23_gain = max(stage_gain(alpha, gain_high, 2), stage_gain(alpha, gain_high, 3))
    mode1_gain = stage_gain(alpha, gain_low, 1)
    mode23_ok = mode23_gain < MODE23_GAIN_MAX
    mode1_ok = mode1_gain > MODE1_GAIN_MIN
    return {
        "mode23_gain": mode23_gain,
        "mode1_gain": mode1_gain,
        "mode23_ok": mode23_ok,
        "mode1_ok": mode1_ok,
        "ok": mode23_ok and mode1_ok,
    }


def speedup(alpha):
    return frequency(alpha, 1) / frequency(0.0, 2)


def _capacitance(name, value):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be a finite capacitance >= 0, got {value}")
    return value


# static characteristic, current into the output with rows by output and columns by input voltage
@dataclass(frozen=True)
class Inverter:
    voltages: np.ndarray
    current: np.ndarray
    gate_capacitance: float = 0.0
    drain_capacitance: float = 0.0
    overlap_capacitance: float = 0.0
    _step: float = field(init=False, repr=False)

    def __post_init__(self):
        voltages = np.asarray(self.voltages, dtype=float)
        current = np.asarray(self.current, dtype=float)
        if voltages.ndim != 1 or voltages.size < 3:
            raise ValueError("the inverter table needs a grid of at least 3 voltages")
        steps = np.diff(voltages)
        if not np.all(np.isfinite(voltages)) or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
            raise ValueError("the inverter table's voltages must rise in equal steps")
        if current.shape != (voltages.size, voltages.size):
            raise ValueError(
                f"the inverter table's current must be {voltages.size} x {voltages.size} "
                f"(output by input), got {current.shape}"
            )
        if not np.all(np.isfinite(current)):
            raise ValueError("the inverter table's current contains NaN or infinite values")
        object.__setattr__(self, "voltages", voltages)
        object.__setattr__(self, "current", current)
        object.__setattr__(self, "_step", float(steps.mean()))
        for name in ("gate_capacitance", "drain_capacitance", "overlap_capacitance"):
            object.__setattr__(self, name, _capacitance(name, getattr(self, name)))

    def drive(self, v_in, v_out):
        # bilinear in the table, held at its edge outside it
        last = self.voltages.size - 1
        x = np.clip((np.asarray(v_in, dtype=float) - self.voltages[0]) / self._step, 0, last)
        y = np.clip((np.asarray(v_out, dtype=float) - self.voltages[0]) / self._step, 0, last)
        column = np.minimum(x.astype(int), last - 1)
        row = np.minimum(y.astype(int), last - 1)
        dx = x - column
        dy = y - row
        table = self.current
        low = table[row, column] * (1 - dx) + table[row, column + 1] * dx
        high = table[row + 1, column] * (1 - dx) + table[row + 1, column + 1] * dx
        return low * (1 - dy) + high * dy

    def scaled(self, factor):
        factor = float(factor)
        if not math.isfinite(factor) or factor <= 0:
            raise ValueError(f"scale factor must be a finite positive number, got {factor}")
        return Inverter(
            self.voltages,
            self.current * factor,
            self.gate_capacitance * factor,
            self.drain_capacitance * factor,
            self.overlap_capacitance * factor,
        )


@dataclass(frozen=True)
class Ring:
    direct: Inverter
    feedforward: Inverter | None = None
    load: float = 0.0

    def __post_init__(self):
        object.__setattr__(self, "load", _capacitance("load", self.load))

    def inverters(self):
        pairs = [(1, self.direct)]
        if self.feedforward is not None:
            pairs.append((2, self.feedforward))
        return pairs


def capacitance_matrix(ring):
    matrix = np.eye(STAGES) * ring.load
    for offset, inverter in ring.inverters():
        overlap = inverter.overlap_capacitance
        # every node is the gate of one such inverter and the drain of another
        matrix += np.eye(STAGES) * (inverter.gate_capacitance + inverter.drain_capacitance + 2 * overlap)
        for node in range(STAGES):
            matrix[node, (node - offset) % STAGES] -= overlap
            matrix[node, (node + offset) % STAGES] -= overlap
    if not np.all(np.linalg.eigvalsh(matrix) > 0):
        raise ValueError("the ring's nodes carry no capacitance to ground")
    return matrix


def node_currents(ring, voltages):
    voltages = np.asarray(voltages, dtype=float)
    total = np.zeros_like(voltages)
    for offset, inverter in ring.inverters():
        total += inverter.drive(np.roll(voltages, offset, axis=-1), voltages)
    return total


def balanced_point(ring):
    low, high = ring.direct.voltages[0], ring.direct.voltages[-1]

    def stage(voltage):
        return node_currents(ring, np.full(STAGES, voltage))[0]

    if not stage(low) > 0 > stage(high):
        raise ValueError("the ring's stage does not invert across its table")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if stage(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def transient(ring, start, step, steps):
    start = np.asarray(start, dtype=float)
    if start.shape[-1:] != (STAGES,) or not np.all(np.isfinite(start)):
        raise ValueError(f"start must hold {STAGES} finite node voltages per run")
    step = float(step)
    if not math.isfinite(step) or step <= 0:
        raise ValueError(f"step must be a finite positive time, got {step}")
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 1:
        raise ValueError(f"steps must be a positive integer, got {steps!r}")

    # C dv/dt = i_direct(v[k-1], v[k]) + i_feedforward(v[k-2], v[k]), by fourth-order Runge-Kutta
    inverse = np.linalg.inv(capacitance_matrix(ring))

    def slope(voltages):
        return node_currents(ring, voltages) @ inverse.T

    voltages = np.empty((steps + 1,) + start.shape)
    voltages[0] = start
    present = start
    for index in range(steps):
        k1 = slope(present)
        k2 = slope(present + 0.5 * step * k1)
        k3 = slope(present + 0.5 * step * k2)
        k4 = slope(present + step * k3)
        present = present + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        voltages[index + 1] = present
    return step * np.arange(steps + 1), voltages


def classify(time, taps, level, still, skip=SKIP):
    # a ring whose taps all stand still has latched, one that moves without a steady mode wanders
    swing = max(float(np.ptp(np.asarray(tap, dtype=float))) for tap in taps)
    if swing < still:
        return LATCH, math.nan

    # a moving ring with too few edges left after the skip could be a slow mode as well as a
    # wandering one, so the window is called too short instead of naming it unsteady
    edges = min(measure.crossings(time, tap, level, "rise").size for tap in taps)
    if edges < skip + EDGES:
        raise ValueError(
            f"the ring moves but a tap rises through {level:.3f} V only {edges} times in the window, "
            f"{skip + EDGES} are needed to name its mode"
        )
    mode = measure.ring_mode(time, taps, level, skip=skip)
    if mode == 0:
        return 0, math.nan
    return mode, measure.frequency(time, taps[0], level, skip=skip)


def settle(ring, starts, level, still, step, steps, settled):
    time, voltages = transient(ring, starts, step, steps)
    window = time >= settled
    if np.count_nonzero(window) < 10:
        raise ValueError("the run holds no samples after the settling time")
    runs = voltages[window].reshape(np.count_nonzero(window), -1, STAGES)
    outcomes = []
    for run in range(runs.shape[1]):
        taps = [runs[:, run, tap] for tap in range(STAGES)]
        outcomes.append(classify(time[window], taps, level, still))
    return outcomes, voltages[-1]
