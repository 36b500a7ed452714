import math

import numpy as np
import pytest
from scipy import signal

from berylpll.loop import (
    Filter,
    Loop,
    bandwidth_hz,
    closed_loop,
    damping,
    natural_frequency_hz,
    open_loop,
    open_loop_phase_deg,
    phase_margin_deg,
    reference_spur_dbc,
    transient,
    v2i_response,
)

FILTER = Filter(13.4e3, 33e-12, 1.75e-12)


def test_charge_is_conserved():
    vc1, vctrl = FILTER.step(0.8, 0.9, 40e-6, 1e-9)
    charge = 33e-12 * vc1 + 1.75e-12 * vctrl
    assert charge == pytest.approx(33e-12 * 0.8 + 1.75e-12 * 0.9 + 40e-6 * 1e-9, rel=1e-12)


def test_short_pulse_lands_on_c2():
    # much shorter than R·C2, the pulse charges C2 alone
    vc1, vctrl = FILTER.step(0.85, 0.85, 40e-6, 1e-12)
    assert vctrl - 0.85 == pytest.approx(40e-6 * 1e-12 / 1.75e-12, rel=1e-3)
    assert vc1 == pytest.approx(0.85, abs=1e-9)


def test_steady_current_drop_across_r():
    vc1, vctrl = FILTER.step(0.0, 0.0, 40e-6, 1e-6)
    assert vctrl - vc1 == pytest.approx(40e-6 * 13.4e3 * 33 / 34.75, rel=1e-9)


def test_relaxation_time_constant():
    tau = 13.4e3 * 33e-12 * 1.75e-12 / 34.75e-12
    vc1, vctrl = FILTER.step(0.8, 0.9, 0.0, tau)
    assert vctrl - vc1 == pytest.approx(0.1 * math.exp(-1), rel=1e-9)
    assert FILTER.step(0.8, 0.9, 0.0, 0.0) == pytest.approx((0.8, 0.9), abs=1e-15)


def test_sign_of_current():
    _, up = FILTER.step(0.85, 0.85, 40e-6, 5e-9)
    _, down = FILTER.step(0.85, 0.85, -40e-6, 5e-9)
    assert up > 0.85 > down


@pytest.mark.parametrize("field", ["resistance", "c1", "c2"])
def test_bad_filter(field):
    values = {"resistance": 13.4e3, "c1": 33e-12, "c2": 1.75e-12, field: 0.0}
    with pytest.raises(ValueError):
        Filter(**values)
    with pytest.raises(ValueError):
        FILTER.step(0.8, 0.9, 1e-6, -1e-9)


def textbook(zeta=1 / math.sqrt(2)):
    # C2 and the delay vanish: a 1 THz reference puts the sampling delay at 0.5 ps
    loop = Loop(1e12, 10, 100e-6, Filter(1.0, 100e-12, 1e-21), 100e6)
    omega = math.sqrt(100e-6 * 100e6 / (10 * 100e-12))
    resistance = 2 * zeta / (omega * 100e-12)
    return Loop(1e12, 10, 100e-6, Filter(resistance, 100e-12, 1e-21), 100e6), omega


def test_textbook_natural_frequency_and_damping():
    loop, omega = textbook()
    assert natural_frequency_hz(loop) == pytest.approx(omega / (2 * math.pi), rel=1e-12)
    assert natural_frequency_hz(loop) == pytest.approx(503.29e3, rel=1e-5)
    assert damping(loop) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("zeta, margin", [(0.5, 51.83), (1 / math.sqrt(2), 65.53), (1.0, 76.35)])
def test_textbook_phase_margin(zeta, margin):
    loop, _ = textbook(zeta)
    assert phase_margin_deg(loop) == pytest.approx(margin, abs=0.01)


def test_textbook_bandwidth():
    loop, omega = textbook()
    expected = omega * math.sqrt(2 + math.sqrt(5)) / (2 * math.pi)
    assert bandwidth_hz(loop) == pytest.approx(expected, rel=1e-5)
    assert abs(closed_loop(loop, expected)[()]) == pytest.approx(10 / math.sqrt(2), rel=1e-5)


DESIGN = Loop(50e6, 16, 40e-6, Filter(13.4e3, 33e-12, 1.75e-12), 248e6, 256e-12, (30e6,))


def test_design_point():
    # 40 uA, the first filter and Kvco/f of 0.31/V at 800 MHz
    assert bandwidth_hz(DESIGN) == pytest.approx(2.19e6, rel=0.01)
    assert phase_margin_deg(DESIGN) == pytest.approx(57.0, abs=0.2)


def test_delay_and_v2i_pole_cost_margin():
    bare = Loop(50e6, 16, 40e-6, DESIGN.filter, 248e6)
    late = Loop(50e6, 16, 40e-6, DESIGN.filter, 248e6, 256e-12)
    assert phase_margin_deg(bare) > phase_margin_deg(late) > phase_margin_deg(DESIGN)


def test_phase_matches_complex_gain():
    f = np.logspace(4, 6.5, 30)
    wrapped = np.degrees(np.angle(open_loop(DESIGN, f)))
    assert np.allclose(np.mod(open_loop_phase_deg(DESIGN, f) - wrapped + 180, 360) - 180, 0, atol=1e-9)


def rational(loop):
    """Open loop without the delay as numerator and denominator polynomials in s."""
    r, c1, c2 = loop.filter.resistance, loop.filter.c1, loop.filter.c2
    numerator = np.array([loop.pump_current * loop.kvco * r * c1, loop.pump_current * loop.kvco])
    denominator = np.polymul([loop.ratio * (c1 + c2), 0, 0], [loop.filter.time_constant, 1])
    for pole in loop.v2i_poles:
        denominator = np.polymul(denominator, [1 / (2 * math.pi * pole), 1])
    return numerator, denominator


def test_slow_loop_step_matches_continuous_time():
    # 100 kHz of bandwidth against a 50 MHz reference
    loop = Loop(50e6, 16, 2e-6, Filter(40e3, 200e-12, 10e-12), 100e6, 200e-12, (20e6,))
    assert bandwidth_hz(loop) < 2e5
    step = 1e-9
    errors = transient(loop, 0.85, 0.85, step, 2000)
    numerator, denominator = rational(loop)
    error_transfer = signal.lti(denominator, np.polyadd(denominator, numerator))
    times = np.arange(1, 2001) / loop.reference_hz
    _, expected = signal.step(error_transfer, T=times)
    assert np.max(np.abs(errors - step * expected)) < 0.02 * step
    assert np.min(errors) < -0.05 * step


def test_phase_step_direction():
    errors, vc1, vctrl = transient(DESIGN, 0.85, 0.85, 500e-12, 1, states=True)
    assert vctrl[0] > 0.85 and vc1[0] > 0.85
    assert errors[0] < 500e-12
    errors, _, vctrl = transient(DESIGN, 0.85, 0.85, -500e-12, 1, states=True)
    assert vctrl[0] < 0.85 and errors[0] > -500e-12


def test_frequency_step_pulled_back():
    offset = 2e6
    errors, vc1, vctrl = transient(DESIGN, 0.85, 0.85, 0.0, 1000, frequency_error=offset, states=True)
    assert errors[0] < 0
    assert abs(errors[-1]) < 1e-13
    assert vctrl[-1] - 0.85 == pytest.approx(-offset / DESIGN.kvco, rel=1e-3)
    assert vc1[-1] == pytest.approx(vctrl[-1], abs=1e-6)


def test_net_charge_offsets_the_phase():
    charge = 2e-15
    errors = transient(DESIGN, 0.85, 0.85, 0.0, 2000, net_charge=charge)
    assert errors[-1] == pytest.approx(-charge / DESIGN.pump_current, rel=0.01)


@pytest.mark.parametrize("change", [
    {"pump_current": -40e-6},
    {"pump_current": "40u"},
    {"ratio": 0},
    {"ratio": 12.5},
    {"kvco": float("nan")},
    {"reset_width": 15e-9},
    {"v2i_poles": (30e6, -1.0)},
    {"filter": (13.4e3, 33e-12, 1.75e-12)},
])
def test_bad_loop(change):
    values = {
        "reference_hz": 50e6, "ratio": 16, "pump_current": 40e-6,
        "filter": DESIGN.filter, "kvco": 248e6, "reset_width": 256e-12, "v2i_poles": (30e6,),
    }
    values.update(change)
    with pytest.raises(ValueError):
        Loop(**values)


@pytest.mark.parametrize("arguments", [
    (0.85, 0.85, 1e-9, 0),
    (0.85, 0.85, 1e-9, 10.0),
    (0.85, 0.85, float("nan"), 10),
    (0.85, "0.85", 1e-9, 10),
    (None, 0.85, 1e-9, 10),
])
def test_bad_transient(arguments):
    with pytest.raises(ValueError):
        transient(DESIGN, *arguments)


def test_unstable_crossing_is_refused():
    # no crossover below half the reference: the gain is far too high
    with pytest.raises(ValueError):
        phase_margin_deg(Loop(50e6, 1, 1e-3, DESIGN.filter, 5e9))


def peaking(f, peak_hz=40e6, q=2.0):
    """A pole pair that peaks near peak_hz, flat and real at low frequency."""
    s = 1j * f / peak_hz
    return 1 / (1 + s / q + s * s)


def v2i_loop(measured, poles=(30e6,)):
    return Loop(50e6, 16, 40e-6, Filter(13.4e3, 33e-12, 1.05e-12), 250e6, 256e-12, poles, measured)


def test_measured_v2i_response_is_followed_with_its_peak():
    f = np.logspace(4, 9, 201)
    loop = v2i_loop((f, 3 * peaking(f)))
    at = np.array([1e6, 20e6, 40e6, 50e6])
    assert np.allclose(v2i_response(loop, at), peaking(at), rtol=0.02, atol=0.01)
    assert abs(v2i_response(loop, 40e6)[()]) == pytest.approx(2.0, rel=0.02)


def test_margin_follows_a_peaking_v2i_that_its_poles_leave_out():
    from scipy import optimize
    from berylpll.characterise.model import fit_poles

    # a pole pair at 20 MHz with Q of 2 peaks above the loop's band; the bench fits poles to its phase below 10 MHz
    f = np.logspace(4, 9, 401)
    response = peaking(f, 20e6, 2.0)
    poles, _ = fit_poles(f, response)
    measured = v2i_loop((f, response), poles)
    fitted = v2i_loop(None, poles)
    bare = Loop(50e6, 16, 40e-6, Filter(13.4e3, 33e-12, 1.05e-12), 250e6, 256e-12)

    def excess(log_f):
        return math.log(abs(open_loop(bare, math.exp(log_f))[()] * peaking(math.exp(log_f), 20e6, 2.0)))

    crossing = math.exp(optimize.brentq(excess, math.log(1e5), math.log(2e7)))
    expected = 180 + open_loop_phase_deg(bare, crossing)[()] + np.degrees(np.angle(peaking(crossing, 20e6, 2.0)))
    assert phase_margin_deg(measured) == pytest.approx(expected, abs=0.02)
    assert abs(phase_margin_deg(fitted) - expected) > 0.2
    assert abs(open_loop(measured, 20e6)[()] / open_loop(fitted, 20e6)[()]) > 1.5


def test_spur_estimate_takes_the_v2i_at_the_reference():
    f = np.logspace(4, 9, 201)
    flat = v2i_loop((f, np.ones_like(f, dtype=complex)))
    peaked = v2i_loop((f, peaking(f, 50e6, 1.43)))
    # 1.43 at 50 MHz is 3.1 dB more sideband
    assert reference_spur_dbc(peaked, 1e-15) - reference_spur_dbc(flat, 1e-15) == pytest.approx(
        20 * math.log10(1.43), abs=0.05)
    assert reference_spur_dbc(flat, 0.0) == -math.inf


def test_measured_response_refused_when_unusable():
    f = np.logspace(4, 9, 11)
    for measured in ((f, -np.ones(11)), (f[::-1], np.ones(11)), (f, np.ones(5)), (f, np.zeros(11))):
        with pytest.raises(ValueError):
            v2i_loop(measured)
