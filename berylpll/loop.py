from dataclasses import dataclass
import math

import numpy as np
from scipy import linalg, optimize


@dataclass(frozen=True)
class Filter:
    resistance: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("resistance", "c1", "c2"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"filter {name} must be a finite positive number, got {value!r}")

    @property
    def time_constant(self):
        return self.resistance * self.c1 * self.c2 / (self.c1 + self.c2)

    def step(self, vc1, vctrl, current, duration):
        """Voltages on C1 and on vctrl after a constant current into vctrl for duration.

        The charge on both capacitors grows linearly; the difference across R relaxes to
        I·R·C1/(C1 + C2) with the time constant R·C1·C2/(C1 + C2).
        """
        if not (math.isfinite(duration) and duration >= 0):
            raise ValueError(f"duration must be a finite non-negative time, got {duration!r}")
        total = self.c1 + self.c2
        mean = (self.c1 * vc1 + self.c2 * vctrl) / total + current * duration / total
        final = current * self.resistance * self.c1 / total
        difference = final + (vctrl - vc1 - final) * math.exp(-duration / self.time_constant)
        return mean - self.c2 / total * difference, mean + self.c1 / total * difference


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}={value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be a finite positive number, got {value!r}")
    return number


def _frequencies(f):
    array = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError("frequencies must be finite and positive")
    return array


@dataclass(frozen=True)
class Loop:
    reference_hz: float
    ratio: int
    pump_current: float
    filter: Filter
    kvco: float
    reset_width: float = 0.0
    v2i_poles: tuple = ()
    v2i_measured: object = None

    def __post_init__(self):
        for name in ("reference_hz", "pump_current", "kvco"):
            _positive(name, getattr(self, name))
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, np.integer)) or self.ratio < 1:
            raise ValueError(f"ratio must be a positive integer, got {self.ratio!r}")
        if not isinstance(self.filter, Filter):
            raise ValueError(f"filter must be a Filter, got {self.filter!r}")
        if not (math.isfinite(self.reset_width) and 0 <= self.reset_width < 0.5 / self.reference_hz):
            raise ValueError(f"reset width {self.reset_width!r} s must lie between 0 and half a reference period")
        object.__setattr__(self, "v2i_poles", tuple(_positive("v2i pole", pole) for pole in self.v2i_poles))
        if self.v2i_measured is not None:
            object.__setattr__(self, "v2i_measured", MeasuredResponse(*self.v2i_measured)
                               if not isinstance(self.v2i_measured, MeasuredResponse) else self.v2i_measured)

    @property
    def period(self):
        return 1.0 / self.reference_hz

    @property
    def delay(self):
        # the pump acts on average half a period after the phase is sampled, and its pulse
        # ends a reset width after the later edge
        return 0.5 * self.period + self.reset_width


class MeasuredResponse:
    """A measured small-signal response over its value at the lowest frequency.

    Magnitude is interpolated in log-log and the unwrapped phase in log frequency, so a peak
    between the measured points is followed as it was measured. Below the first point the
    response is 1, and above the last it keeps its last magnitude and phase.
    """

    def __init__(self, frequency, response):
        frequency = _frequencies(frequency)
        response = np.asarray(response, dtype=complex)
        if frequency.ndim != 1 or frequency.size < 2 or response.shape != frequency.shape:
            raise ValueError("a measured response needs one complex value at each of two or more frequencies")
        if np.any(np.diff(frequency) <= 0):
            raise ValueError("the frequencies of a measured response must rise")
        if not np.all(np.isfinite(response)) or np.any(response == 0):
            raise ValueError("a measured response must be finite and non-zero")
        if not response[0].real > 0:
            raise ValueError("a measured response must be a positive gain at its lowest frequency")
        self.frequency = frequency
        self.response = response / response[0]
        self.log_f = np.log(frequency)
        self.log_magnitude = np.log(np.abs(self.response))
        self.phase = np.unwrap(np.angle(self.response))

    def __call__(self, f):
        log_f = np.log(_frequencies(f))
        magnitude = np.exp(np.interp(log_f, self.log_f, self.log_magnitude))
        return magnitude * np.exp(1j * self.angle(f))

    def angle(self, f):
        """Unwrapped phase in radians."""
        return np.interp(np.log(_frequencies(f)), self.log_f, self.phase)

    def peak(self):
        index = int(np.argmax(np.abs(self.response)))
        return float(abs(self.response[index])), float(self.frequency[index])


def impedance(filter, f):
    """Impedance of the filter seen by the pump at frequency f (Hz)."""
    s = 2j * math.pi * _frequencies(f)
    total = filter.c1 + filter.c2
    return (1 + s * filter.resistance * filter.c1) / (s * total * (1 + s * filter.time_constant))


def v2i_response(loop, f):
    """vctrl to ring current over its dc value: the measured response where the loop has one, else the poles."""
    f = _frequencies(f)
    if loop.v2i_measured is not None:
        return loop.v2i_measured(f)
    response = np.ones_like(f, dtype=complex)
    for pole in loop.v2i_poles:
        response = response / (1 + 1j * f / pole)
    return response


def open_loop(loop, f):
    f = _frequencies(f)
    s = 2j * math.pi * f
    forward = loop.pump_current * impedance(loop.filter, f) * loop.kvco * v2i_response(loop, f) / (loop.ratio * s)
    return forward * np.exp(-s * loop.delay)


def closed_loop(loop, f):
    """Output phase over reference phase, which tends to the ratio N at low frequency."""
    gain = open_loop(loop, f)
    return loop.ratio * gain / (1 + gain)


def open_loop_phase_deg(loop, f):
    """Unwrapped phase of the open loop, from its poles, zero and delay."""
    f = _frequencies(f)
    zero = 1 / (2 * math.pi * loop.filter.resistance * loop.filter.c1)
    pole = 1 / (2 * math.pi * loop.filter.time_constant)
    phase = -math.pi + np.arctan(f / zero) - np.arctan(f / pole)
    if loop.v2i_measured is not None:
        phase = phase + loop.v2i_measured.angle(f)
    else:
        for v2i in loop.v2i_poles:
            phase = phase - np.arctan(f / v2i)
    return np.degrees(phase) - 360 * f * loop.delay


def crossover_hz(loop):
    def excess(log_f):
        return math.log(abs(open_loop(loop, math.exp(log_f))[()]))

    low, high = math.log(1.0), math.log(0.5 * loop.reference_hz)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("the open-loop gain does not cross unity below half the reference frequency")
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-12))


def phase_margin_deg(loop):
    return float(180 + open_loop_phase_deg(loop, crossover_hz(loop))[()])


def bandwidth_hz(loop):
    """Highest frequency at which |closed loop| / N falls through -3 dB."""
    grid = np.logspace(2, math.log10(0.5 * loop.reference_hz), 2000)
    level = np.abs(closed_loop(loop, grid)) / loop.ratio - 1 / math.sqrt(2)
    above = np.flatnonzero(level >= 0)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("the closed-loop response has no -3 dB point below half the reference frequency")
    index = above[-1]

    def excess(log_f):
        return abs(closed_loop(loop, math.exp(log_f))[()]) / loop.ratio - 1 / math.sqrt(2)

    return math.exp(optimize.brentq(excess, math.log(grid[index]), math.log(grid[index + 1]), xtol=1e-12))


def reference_spur_dbc(loop, charge):
    """Sidebands at the reference offset for a narrow pulse of charge into vctrl once a period.

    The pulse's fundamental, 2·charge·fref, flows into the filter, the v2i carries the ripple
    to the ring with its response at fref, and a small frequency modulation puts half its
    index into each sideband. Only the ripple of the net charge is counted; the pump's
    switching transients and every path that bypasses vctrl are not.
    """
    f = loop.reference_hz
    ripple = 2 * abs(charge) * f * abs(impedance(loop.filter, f)[()])
    index = loop.kvco * abs(v2i_response(loop, f)[()]) * ripple / f
    if index == 0:
        return -math.inf
    return 20 * math.log10(index / 2)


def natural_frequency_hz(loop):
    """Natural frequency of the textbook type-II loop that leaves out C2, the delay and the v2i."""
    omega = math.sqrt(loop.pump_current * loop.kvco / (loop.ratio * loop.filter.c1))
    return omega / (2 * math.pi)


def damping(loop):
    omega = 2 * math.pi * natural_frequency_hz(loop)
    return 0.5 * loop.filter.resistance * loop.filter.c1 * omega


SUBSTEPS = 16


class _Oscillator:
    """The v2i poles and the fb phase, driven by vctrl that moves linearly over each interval.

    State: pole outputs, phase error (s), vctrl, its slope, and a constant 1 that carries the
    frequency offset.
    """

    def __init__(self, loop, frequency_error, vctrl):
        poles = [2 * math.pi * pole for pole in loop.v2i_poles]
        order = len(poles)
        size = order + 4
        self.error, self.input, self.slope, self.one = order, order + 1, order + 2, order + 3
        matrix = np.zeros((size, size))
        previous = self.input
        for index, omega in enumerate(poles):
            matrix[index, index] = -omega
            matrix[index, previous] = omega
            previous = index
        scale = -1.0 / (loop.ratio * loop.reference_hz)
        matrix[self.error, previous] = scale * loop.kvco
        matrix[self.error, self.one] = scale * (frequency_error - loop.kvco * vctrl)
        matrix[self.input, self.slope] = 1.0
        self.matrix = matrix
        self.cache = {}
        self.state = np.zeros(size)
        self.state[:order] = vctrl
        self.state[self.input] = vctrl
        self.state[self.one] = 1.0

    def advance(self, vctrl, duration):
        if duration <= 0:
            return
        propagator = self.cache.get(duration)
        if propagator is None:
            propagator = linalg.expm(self.matrix * duration)
        self.state[self.slope] = (vctrl - self.state[self.input]) / duration
        self.state = propagator @ self.state
        self.state[self.input] = vctrl
        self.state[self.slope] = 0.0

    def keep(self, duration):
        self.cache[duration] = linalg.expm(self.matrix * duration)

    @property
    def phase_error(self):
        return self.state[self.error]

    @phase_error.setter
    def phase_error(self, value):
        self.state[self.error] = value


def transient(loop, vc1, vctrl, error, cycles, frequency_error=0.0, net_charge=0.0, states=False):
    """Phase error (s, fb minus ref) at each of the next `cycles` reference edges.

    The loop starts at a reference edge with the given error and filter voltages, the
    oscillator frequency_error (Hz) above N times the reference at this vctrl. Each
    comparison drives the pump for |error| (UP when fb is late) and adds net_charge (C, UP
    positive) over the reset width. With states=True, vc1 and vctrl at each edge come too.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    for name, value in (("vc1", vc1), ("vctrl", vctrl), ("error", error),
                        ("frequency_error", frequency_error), ("net_charge", net_charge)):
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise ValueError(f"{name}={value!r} is not a finite number")

    period = loop.period
    # a charge with no reset width still needs a pulse of some length
    charge_width = loop.reset_width if loop.reset_width > 0 else 1e-12
    oscillator = _Oscillator(loop, frequency_error, vctrl)
    oscillator.phase_error = error
    substep = period / SUBSTEPS
    oscillator.keep(substep)
    errors = np.empty(cycles)
    trace = np.empty((cycles, 2))

    for cycle in range(cycles):
        width = min(abs(oscillator.phase_error), period - charge_width)
        current = math.copysign(loop.pump_current, oscillator.phase_error)
        spent = 0.0
        if width > 0:
            vc1, vctrl = loop.filter.step(vc1, vctrl, current, width)
            oscillator.advance(vctrl, width)
            spent += width
        if net_charge:
            vc1, vctrl = loop.filter.step(vc1, vctrl, net_charge / charge_width, charge_width)
            oscillator.advance(vctrl, charge_width)
            spent += charge_width
        remaining = period - spent
        whole = int(remaining // substep)
        for duration in [remaining - whole * substep] + [substep] * whole:
            vc1, vctrl = loop.filter.step(vc1, vctrl, 0.0, duration)
            oscillator.advance(vctrl, duration)
        errors[cycle] = oscillator.phase_error
        trace[cycle] = vc1, vctrl

    if states:
        return errors, trace[:, 0], trace[:, 1]
    return errors
