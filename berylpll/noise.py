import math

import numpy as np

from berylpll import measure
from berylpll.loop import closed_loop, open_loop, v2i_response

BOLTZMANN = 1.380649e-23
REFERENCE_AT_10K_DBC = -130.0
REFERENCE_FLOOR_DBC = -150.0


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError(f"frequency and density must be matching 1-d arrays, got {frequency.shape} and {density.shape}")
    if frequency.size < 2:
        raise ValueError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density cannot be negative")
    return frequency, density


def integrate(frequency, density, low, high):
    """Integral of a density from low to high, each segment taken as a power law."""
    frequency, density = _spectrum(frequency, density)
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(
            f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz and cannot be integrated "
            f"from {low:g} to {high:g} Hz"
        )
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([_at(frequency, density, low)], density[inside], [_at(frequency, density, high)]))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        ratio = f1 / f0
        if s0 == 0 or s1 == 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        exponent = math.log(s1 / s0) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return total


def _at(frequency, density, point):
    index = int(np.clip(np.searchsorted(frequency, point), 1, frequency.size - 1))
    f0, f1, s0, s1 = frequency[index - 1], frequency[index], density[index - 1], density[index]
    if s0 == 0 or s1 == 0:
        return s0 + (s1 - s0) * (point - f0) / (f1 - f0)
    return s0 * (s1 / s0) ** (math.log(point / f0) / math.log(f1 / f0))


def rms_jitter(frequency, phase_density, carrier_hz, low=10e3, high=100e6):
    """Rms jitter (s) of a single-sided phase density (rad²/Hz) integrated from low to high."""
    if not (math.isfinite(carrier_hz) and carrier_hz > 0):
        raise ValueError(f"carrier {carrier_hz!r} Hz must be positive")
    return math.sqrt(integrate(frequency, phase_density, low, high)) / (2 * math.pi * carrier_hz)


def dbc_per_hz(phase_density):
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


def _cycle(phase, values):
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or values.shape[-1] != phase.size or phase.size < 3:
        raise ValueError("a cycle needs at least three phases, one value for each")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise ValueError("a cycle holds NaN or infinite values")
    if np.any(phase < 0) or np.any(phase >= 2 * math.pi) or np.any(np.diff(phase) <= 0):
        raise ValueError("phases must rise within one period, 0 to 2 pi")
    return phase, values


def cycle_mean(phase, values):
    """Mean over one period of samples at rising phases, closed round the end of the period."""
    phase, values = _cycle(phase, values)
    closed = np.concatenate((phase, [phase[0] + 2 * math.pi]))
    wrapped = np.concatenate((values, values[..., :1]), axis=-1)
    return np.trapezoid(wrapped, closed, axis=-1) / (2 * math.pi)


def isf_coefficients(phase, isf):
    """Rms and dc value of an impulse sensitivity function sampled over one period."""
    isf = np.asarray(isf, dtype=float)
    return math.sqrt(cycle_mean(phase, isf ** 2)), float(cycle_mean(phase, isf))


def periodic_fit(phase, values, harmonics):
    """Least-squares Fourier series through scattered samples of one period, as a callable."""
    phase = np.mod(np.asarray(phase, dtype=float), 2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phase.shape != values.shape or phase.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("periodic_fit needs matching finite 1-d phases and values")
    if values.size < 2 * harmonics + 2:
        raise ValueError(f"{values.size} samples cannot fix {harmonics} harmonics")

    def basis(x):
        columns = [np.ones_like(x)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * x), np.sin(order * x)]
        return np.stack(columns, axis=-1)

    coefficients = np.linalg.lstsq(basis(phase), values, rcond=None)[0]
    return lambda x: basis(np.asarray(x, dtype=float)) @ coefficients


def ring_phase_density(offset, phase, sensitivity, white, flicker, flicker_hz, exponent, nodes=1):
    """Phase density (rad²/Hz, single-sided) of a ring from the noise currents into its nodes.

    sensitivity: the node's phase shift per unit charge (rad/C) at each phase, that is the
    impulse sensitivity over q_max. white: summed white current density (A²/Hz) at each
    phase. flicker: one row per device, its flicker density (A²/Hz) at flicker_hz at each
    phase, falling as f^-exponent. White noise is weighted by the mean of h², flicker by the
    square of the mean of h times its amplitude, device by device. nodes: equal nodes.
    """
    offset = np.asarray(offset, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    exponent = np.broadcast_to(np.asarray(exponent, dtype=float), flicker.shape[:1])
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density cannot be negative")
    if np.any(offset <= 0):
        raise ValueError("offsets must be positive")
    if not (isinstance(nodes, int) and nodes >= 1):
        raise ValueError(f"nodes={nodes!r} must be a positive integer")

    white_term = cycle_mean(phase, sensitivity ** 2 * white)
    upconverted = cycle_mean(phase, sensitivity * np.sqrt(flicker)) ** 2
    flicker_term = sum(
        weight * (flicker_hz / offset) ** slope for weight, slope in zip(upconverted, exponent)
    )
    return nodes * (white_term + flicker_term) / (2 * math.pi * offset) ** 2


def reference_density(frequency, at_10k_dbc=REFERENCE_AT_10K_DBC, floor_dbc=REFERENCE_FLOOR_DBC):
    """Reference phase density (rad²/Hz): flicker through the value at 10 kHz, down to the floor."""
    frequency = np.asarray(frequency, dtype=float)
    single = 10 ** (at_10k_dbc / 10) * 10e3 / frequency + 10 ** (floor_dbc / 10)
    return 2 * single


def edge_density(jitter_s, reference_hz):
    """White phase density (rad² of the reference /Hz) of a per-comparison timing jitter."""
    return (2 * math.pi * reference_hz * jitter_s) ** 2 * 2 / reference_hz


def vco_transfer(loop, f):
    """Oscillator phase noise to the output: the loop's high pass."""
    return 1 / (1 + open_loop(loop, f))


def input_transfer(loop, f):
    """Reference-side phase (rad of the reference) to output phase: N times the low pass."""
    return closed_loop(loop, f)


def pump_transfer(loop, f):
    """Pump noise current (A) to output phase (rad)."""
    return 2 * math.pi / loop.pump_current * closed_loop(loop, f)


def resistor_transfer(loop, f):
    """Noise voltage in series with the filter resistor to output phase (rad)."""
    f = np.asarray(f, dtype=float)
    r, c1, c2 = loop.filter.resistance, loop.filter.c1, loop.filter.c2
    divider = c1 / (c1 + c2 + 2j * math.pi * f * r * c1 * c2)
    return divider * loop.kvco * v2i_response(loop, f) / (1j * f) * vco_transfer(loop, f)


def resistor_density(resistance, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def tone_jitter_pp(deviation_hz, modulation_hz, carrier_hz):
    """Peak-to-peak time deviation of a carrier frequency-modulated by a tone."""
    for name, value in (("deviation", deviation_hz), ("modulation", modulation_hz), ("carrier", carrier_hz)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} {value!r} Hz must be finite and non-negative")
    if modulation_hz == 0 or carrier_hz == 0:
        raise ValueError("modulation and carrier frequencies must be positive")
    return deviation_hz / (math.pi * modulation_hz * carrier_hz)


def ripple_jitter_pp(loop, ripple_hz, supply_gain, ripple_pp_v, carrier_hz):
    """Peak-to-peak jitter for a supply tone, its frequency deviation cut by the loop's high pass.

    supply_gain: oscillator frequency per supply volt (Hz/V) at the ripple frequency.
    """
    if not (math.isfinite(ripple_pp_v) and ripple_pp_v >= 0):
        raise ValueError(f"ripple {ripple_pp_v!r} V must be finite and non-negative")
    deviation = abs(supply_gain) * ripple_pp_v / 2
    return tone_jitter_pp(deviation, ripple_hz, carrier_hz) * abs(vco_transfer(loop, ripple_hz)[()])


def isf_from_kicks(time, taps, level, kicks, charge, settle=1.5):
    """Phase shift per unit charge (rad/C) of each kick into the first tap, from the taps' edges.

    Every rising and falling crossing of every tap is fitted at once by its own offset, one
    common period and one phase step for each kick; edges within `settle` periods after a
    kick are left out while the swing recovers. The phase of each kick is taken from the
    first tap's rising crossing before it. Returns the phases (rad, rising), the sensitivity
    at each, the period and the time of one undisturbed rising crossing of the first tap.
    """
    time = np.asarray(time, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 3 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kicks must be at least three rising times")
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError(f"kick charge {charge!r} C must be finite and non-zero")

    rises = measure.crossings(time, taps[0], level, "rise")
    before = rises[rises < kicks[0]]
    if before.size < 4:
        raise ValueError("the first tap shows fewer than four rising edges before the first kick")
    estimate = float(np.median(np.diff(before[-4:])))
    start = kicks[0] - 3 * estimate

    series = []
    for tap in taps:
        for edge in ("rise", "fall"):
            found = measure.crossings(time, tap, level, edge)
            series.append(found[found > start])
    if min(len(found) for found in series) < 2 * kicks.size:
        raise ValueError("the taps stop crossing the level part way through the kicks")

    count = len(series)
    rows, edges = [], []
    for index, found in enumerate(series):
        for number, stamp in enumerate(found):
            since = stamp - kicks
            if np.any((since > -0.05 * estimate) & (since < settle * estimate)):
                continue
            row = np.zeros(count + 1 + kicks.size)
            row[index] = 1.0
            row[count] = number
            row[count + 1:] = since >= settle * estimate
            rows.append(row)
            edges.append(stamp)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("some kick is followed by no undisturbed edge before the next one")
    solution = np.linalg.lstsq(matrix, np.array(edges), rcond=None)[0]
    period = solution[count]
    jumps = solution[count + 1:]

    phases = np.empty(kicks.size)
    numbers = np.arange(len(series[0]))
    for index, kick in enumerate(kicks):
        predicted = solution[0] + numbers * period + jumps[:index].sum()
        previous = predicted[predicted <= kick]
        if previous.size == 0:
            raise ValueError("a kick comes before the first tap's first rising edge")
        phases[index] = 2 * math.pi * ((kick - previous.max()) / period % 1.0)
    sensitivity = -2 * math.pi * jumps / period / charge
    order = np.argsort(phases)
    return phases[order], sensitivity[order], float(period), float(before[-2])
