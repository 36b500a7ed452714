import math

STAGES = 5
MODES = (1, 2, 3, 4)
MODE23_GAIN_MAX = 0.5
MODE1_GAIN_MIN = 2.0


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
