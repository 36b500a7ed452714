import math
import pathlib

import numpy as np

PHASES = 5
MODE_TOLERANCE = 0.05
PERIOD_TOLERANCE = 0.02
SPACING_TOLERANCE = 0.25
SAMPLES_PER_CYCLE = 1024


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}={value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is {number}, not a finite number")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise ValueError(f"{name}={value!r} must be a non-negative integer")
    return int(value)


def _trace(t, v, name="v"):
    time = _array("t", t)
    values = _array(name, v)
    if time.size != values.size:
        raise ValueError(f"t has {time.size} samples but {name} has {values.size}")
    if time.size < 2:
        raise ValueError(f"{name} needs at least 2 samples, got {time.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("t is not in increasing order")
    return time, values


def load_wrdata(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file {path} does not exist")

    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"wrdata file {path} is empty")

    names = [name.lower() for name in lines[0]]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"wrdata file {path} has no header line (set wr_vecnames)")
    names[0] = "time"
    if len(set(names)) != len(names):
        raise ValueError(
            f"wrdata file {path} repeats a column name ({' '.join(names)}), "
            "write it with set wr_singlescale"
        )

    rows = lines[1:]
    if not rows:
        raise ValueError(f"wrdata file {path} has a header but no data")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise ValueError(
                f"wrdata file {path} line {number} has {len(fields)} fields, "
                f"the header names {len(names)}"
            )
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"wrdata file {path} has a non-numeric field") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"wrdata file {path} contains NaN or infinite values")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, values = _trace(t, v)
    level = _scalar("level", level)

    high = values >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _periods(rises, skip, least, what):
    periods = np.diff(rises)[skip:]
    if periods.size < least:
        raise ValueError(
            f"{what} has {periods.size} whole periods after skipping {skip}, "
            f"at least {least} are needed"
        )
    return periods


def frequency(t, v, level, skip=0):
    skip = _count("skip", skip)
    periods = _periods(crossings(t, v, level, "rise"), skip, 2, "the signal")
    return 1.0 / periods.mean()


def duty_cycle(t, v, level, skip=0):
    skip = _count("skip", skip)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    periods = _periods(rises, skip, 2, "the signal")
    starts = rises[skip:-1]

    following = np.searchsorted(falls, starts, side="right")
    if np.any(following >= falls.size):
        raise ValueError("a cycle has no falling edge")
    high = falls[following] - starts
    if np.any(high >= periods):
        raise ValueError("a cycle has no falling edge before the next rising edge")
    return 100.0 * high.sum() / periods.sum()


def ring_mode(t, taps, level, skip=0):
    skip = _count("skip", skip)
    if len(taps) != PHASES:
        raise ValueError(f"ring_mode needs {PHASES} taps, got {len(taps)}")
    level = _scalar("level", level)
    time = _array("t", t)

    rises = []
    for index, tap in enumerate(taps):
        edges = crossings(time, _trace(time, tap, f"ph{index}")[1], level, "rise")
        edges = edges[skip:]
        if edges.size < 4:
            return 0
        rises.append(edges)

    mean_periods = np.array([np.diff(edges).mean() for edges in rises])
    if mean_periods.max() > (1 + PERIOD_TOLERANCE) * mean_periods.min():
        return 0

    # every edge is judged against its own cycle so that a drifting frequency or a mode
    # change part way through the record is caught
    modes = set()
    for index in range(PHASES):
        leading = rises[index]
        lagging = rises[(index + 1) % PHASES]
        starts = leading[:-1]
        periods = np.diff(leading)
        following = np.searchsorted(lagging, starts, side="left")
        valid = following < lagging.size
        if not np.any(valid):
            return 0
        lag = np.mod(lagging[following[valid]] - starts[valid], periods[valid])
        fraction = lag / periods[valid]
        mode = np.mod(PHASES - np.rint(PHASES * fraction), PHASES).astype(int)
        expected = 1.0 - mode / PHASES
        error = np.abs(fraction - expected)
        error = np.minimum(error, 1.0 - error)
        if np.any(error > MODE_TOLERANCE):
            return 0
        modes.update(mode.tolist())

    if len(modes) != 1:
        return 0
    return modes.pop()


def spacing_errors(t, taps, level, start=None):
    """Mean period, and for each tap i the mean time from a rising edge of tap i+1 to the next one of tap i less a fifth of it.

    The taps must run in mode 1, in which tap i+1 leads tap i by a fifth of a period.
    """
    if len(taps) != PHASES:
        raise ValueError(f"spacing_errors needs {PHASES} taps, got {len(taps)}")
    level = _scalar("level", level)
    time = _array("t", t)
    start = time[0] if start is None else _scalar("start", start)

    rises = []
    for index, tap in enumerate(taps):
        edges = crossings(time, _trace(time, tap, f"tap {index}")[1], level, "rise")
        edges = edges[edges >= start]
        if edges.size < 3:
            raise ValueError(f"tap {index} has {edges.size} rising edges after {start:g}, at least 3 are needed")
        rises.append(edges)

    periods = np.array([np.diff(edges).mean() for edges in rises])
    if periods.max() > (1 + PERIOD_TOLERANCE) * periods.min():
        raise ValueError("the taps do not run at one frequency")
    spacing = periods.mean() / PHASES

    errors = []
    for index in range(PHASES):
        leading = rises[(index + 1) % PHASES]
        lagging = rises[index]
        following = np.searchsorted(lagging, leading, side="right")
        valid = following < lagging.size
        gaps = lagging[following[valid]] - leading[valid]
        if gaps.size < 2 or np.any(np.abs(gaps / spacing - 1) > SPACING_TOLERANCE):
            raise ValueError(f"tap {index} does not follow tap {(index + 1) % PHASES} by a fifth of a period, so the ring is not in mode 1")
        errors.append(gaps.mean() - spacing)
    return float(periods.mean()), np.array(errors)


def band_overlap(low, high):
    low = _array("low", low)
    high = _array("high", high)
    if low.size != high.size:
        raise ValueError(f"low has {low.size} bands but high has {high.size}")
    if low.size < 2:
        raise ValueError("band_overlap needs at least 2 bands")
    if np.any(low <= 0):
        raise ValueError("every band's low frequency must be positive")
    if np.any(low >= high):
        band = int(np.flatnonzero(low >= high)[0])
        raise ValueError(f"band {band} low {low[band]:g} is not below its high {high[band]:g}")
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise ValueError("bands are not in order from slowest to fastest")
    overlap = (high[:-1] - low[1:]) / low[1:] * 100.0
    return float(overlap.min())


def _nearest_errors(ref_edges, fb_edges):
    """fb minus ref from the fb edge nearest each reference edge, and which lie within half a period."""
    half_period = 0.5 * np.median(np.diff(ref_edges))
    following = np.searchsorted(fb_edges, ref_edges)
    before = np.maximum(following - 1, 0)
    after = np.minimum(following, fb_edges.size - 1)
    closer = np.abs(fb_edges[before] - ref_edges) <= np.abs(fb_edges[after] - ref_edges)
    errors = fb_edges[np.where(closer, before, after)] - ref_edges
    return errors, np.abs(errors) <= half_period


def phase_errors(t, ref, fb, level):
    """Reference edges that have an fb edge within half a period, and their errors; the others are dropped."""
    time, reference = _trace(t, ref, "ref")
    feedback = _trace(time, fb, "fb")[1]
    ref_edges = crossings(time, reference, level, "rise")
    fb_edges = crossings(time, feedback, level, "rise")
    if ref_edges.size < 2:
        raise ValueError(f"ref has {ref_edges.size} rising edges, at least 2 are needed")
    if fb_edges.size == 0:
        raise ValueError("fb has no rising edge")

    errors, paired = _nearest_errors(ref_edges, fb_edges)
    if not np.any(paired):
        raise ValueError("no fb rising edge lies within half a reference period of a ref edge")
    return ref_edges[paired], errors[paired]


def paired_errors(ref_edges, fb_edges):
    """Phase error (fb minus ref) at every reference edge; one with no fb edge within half a period fails."""
    ref_edges = _array("ref_edges", ref_edges)
    fb_edges = _array("fb_edges", fb_edges)
    if ref_edges.size < 2:
        raise ValueError("the reference needs two edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edges must be in rising order")
    errors, paired = _nearest_errors(ref_edges, fb_edges)
    if not np.all(paired):
        raise ValueError(f"{int(np.count_nonzero(~paired))} reference edges have no fb edge within half a period")
    return errors


def settle_stats(times, errors, start, stop):
    times = _array("times", times)
    errors = _array("errors", errors)
    if times.size != errors.size:
        raise ValueError(f"times has {times.size} values but errors has {errors.size}")
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if start > stop:
        raise ValueError(f"start {start:g} is after stop {stop:g}")

    window = (times >= start) & (times <= stop)
    count = int(window.sum())
    if count < 5:
        raise ValueError(f"{count} edges lie between {start:g} and {stop:g}, at least 5 are needed")
    selected = errors[window]
    return float(np.abs(selected).max()), float(selected.mean())


def window_mean(t, v, start, stop=None):
    """Time average of v over the samples from start to stop (to the end when stop is None)."""
    time, values = _trace(t, v)
    start = _scalar("start", start)
    stop = time[-1] if stop is None else _scalar("stop", stop)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than two samples lie between {start:g} and {stop:g}")
    chosen = time[window]
    return float(np.trapezoid(values[window], chosen) / (chosen[-1] - chosen[0]))


def _blackman_harris(size):
    phase = 2.0 * np.pi * np.arange(size) / size
    return (
        0.35875
        - 0.48829 * np.cos(phase)
        + 0.14128 * np.cos(2 * phase)
        - 0.01168 * np.cos(3 * phase)
    )


def spur_dbc(t, v, f_carrier, f_offset, start=None, stop=None):
    time, values = _trace(t, v)
    f_carrier = _scalar("f_carrier", f_carrier)
    f_offset = _scalar("f_offset", f_offset)
    if not 0 < f_offset < f_carrier:
        raise ValueError(
            f"f_offset {f_offset:g} Hz must be positive and below f_carrier {f_carrier:g} Hz"
        )
    start = time[0] if start is None else _scalar("start", start)
    stop = time[-1] if stop is None else _scalar("stop", stop)
    if start < time[0] or stop > time[-1] or start >= stop:
        raise ValueError(
            f"window {start:g} to {stop:g} is not inside the record {time[0]:g} to {time[-1]:g}"
        )

    cycles = math.floor((stop - start) * f_carrier)
    if cycles < 20:
        raise ValueError(f"the window holds {cycles} carrier cycles, at least 20 are needed")

    # sampling at a whole multiple of the carrier over whole cycles puts the carrier and
    # its harmonics on bins, away from the sidebands. Piecewise-linear edges alias the
    # sidebands of harmonics near the sampling rate onto the fundamental's, so the rate is
    # high: at 64 samples a cycle a modulated clock read up to 6 dB off.
    size = cycles * SAMPLES_PER_CYCLE
    rate = SAMPLES_PER_CYCLE * f_carrier
    bin_width = rate / size
    if f_offset < 4 * bin_width:
        raise ValueError(
            f"f_offset {f_offset:g} Hz is below 4 bins of {bin_width:g} Hz, use a longer window"
        )
    if f_carrier + f_offset + bin_width >= rate / 2:
        raise ValueError("the upper sideband lies above the resampled Nyquist frequency")

    grid = start + np.arange(size) / rate
    samples = np.interp(grid, time, values)
    samples -= samples.mean()
    window = _blackman_harris(size)
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()

    def peak(target):
        centre = int(round(target / bin_width))
        return amplitude[max(centre - 1, 0):centre + 2].max()

    # a square clock puts about 0.9 of its rms swing times root 2 into the fundamental
    carrier = peak(f_carrier)
    swing = math.sqrt(2) * samples.std()
    if not swing > 0 or carrier < 0.5 * swing:
        raise ValueError(f"the window holds no clock at {f_carrier:g} Hz: the carrier has no power or under half "
                         "of the swing")
    sideband = max(peak(f_carrier - f_offset), peak(f_carrier + f_offset))
    if sideband <= 0:
        return -math.inf
    return 20.0 * math.log10(sideband / carrier)


def supply_sensitivity(f_low, f_nom, f_high, delta_pct):
    f_low = _scalar("f_low", f_low)
    f_nom = _scalar("f_nom", f_nom)
    f_high = _scalar("f_high", f_high)
    delta_pct = _scalar("delta_pct", delta_pct)
    if f_nom <= 0:
        raise ValueError(f"f_nom must be positive, got {f_nom:g}")
    if delta_pct <= 0:
        raise ValueError(f"delta_pct must be positive, got {delta_pct:g}")
    change = max(abs(f_low - f_nom), abs(f_high - f_nom)) / f_nom * 100.0
    return change / delta_pct
