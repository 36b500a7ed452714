import math
import pathlib

import numpy as np
import pytest

from berylpll import measure

CASES = pathlib.Path(__file__).parent / "cases"
F_RING = 800e6
T_RING = 1 / F_RING


def irregular_time(stop, points, seed=1):
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(0.0, stop, points))
    return np.concatenate(([0.0], inner, [stop]))


def clock(t, rising_edges, high_time, edge_time=60e-12, vdd=1.8):
    # trapezoid whose mid-level crossings fall exactly on the given edges
    corners = []
    levels = []
    for edge in rising_edges:
        corners += [edge - edge_time / 2, edge + edge_time / 2]
        corners += [edge + high_time - edge_time / 2, edge + high_time + edge_time / 2]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(t, corners, levels)


# crossings

def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(t, v, 5.0).size == 0


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0, 1], [0, 1], 0.5, edge="both")
    with pytest.raises(ValueError, match="NaN"):
        measure.crossings([0, 1, 2], [0, math.nan, 1], 0.5)
    with pytest.raises(ValueError, match="empty"):
        measure.crossings([], [], 0.5)
    with pytest.raises(ValueError, match="3 samples but v has 2"):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError, match="increasing"):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


# frequency and duty cycle

def test_frequency_of_irregular_sine():
    t = irregular_time(50 * T_RING, 5000)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * F_RING * t + 0.3)
    assert measure.frequency(t, v, 0.9) == pytest.approx(F_RING, rel=1e-4)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(50.0, abs=0.2)


def test_frequency_skips_start_up():
    slow = 2 * T_RING * np.arange(10)
    fast = slow[-1] + 2 * T_RING + T_RING * np.arange(20)
    edges = np.concatenate((slow, fast)) + 1e-9
    t = irregular_time(edges[-1] + 2 * T_RING, 20000)
    v = clock(t, edges, 0.4 * T_RING)
    assert measure.frequency(t, v, 0.9, skip=10) == pytest.approx(F_RING, rel=1e-9)
    assert measure.frequency(t, v, 0.9) < 0.9 * F_RING


def test_duty_cycle_of_square_wave():
    edges = 1e-9 + T_RING * np.arange(30)
    t = irregular_time(edges[-1] + T_RING, 10000)
    v = clock(t, edges, 0.3 * T_RING)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(30.0, abs=1e-6)
    assert measure.duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(70.0, abs=1e-6)


def test_frequency_needs_two_periods():
    t = irregular_time(1.5 * T_RING, 300)
    v = np.sin(2 * np.pi * F_RING * t - 0.1)
    with pytest.raises(ValueError, match="whole periods"):
        measure.frequency(t, v, 0.0)
    with pytest.raises(ValueError, match="whole periods"):
        measure.duty_cycle(t, v, 0.0)
    t = irregular_time(10 * T_RING, 2000)
    v = np.sin(2 * np.pi * F_RING * t - 0.1)
    with pytest.raises(ValueError, match="after skipping 9"):
        measure.frequency(t, v, 0.0, skip=9)


# ring mode

def ring_taps(t, lag_fraction, vring=1.2):
    return [
        vring / 2 * (1 + np.sin(2 * np.pi * F_RING * (t - index * lag_fraction * T_RING)))
        for index in range(5)
    ]


@pytest.mark.parametrize("mode", [1, 2, 3, 4])
def test_ring_mode_from_lag(mode):
    t = irregular_time(20 * T_RING, 8000)
    taps = ring_taps(t, 1 - mode / 5)
    assert measure.ring_mode(t, taps, 0.6) == mode
    assert measure.ring_mode(t, taps, 0.6, skip=5) == mode


def test_ring_mode_rejects_broken_rings():
    t = irregular_time(20 * T_RING, 8000)

    in_phase = ring_taps(t, 0.0)
    assert measure.ring_mode(t, in_phase, 0.6) == 0

    off_mode = ring_taps(t, 0.8 + 0.08)
    assert measure.ring_mode(t, off_mode, 0.6) == 0

    stopped = ring_taps(t, 0.8)
    stopped[3] = np.full_like(t, 0.3)
    assert measure.ring_mode(t, stopped, 0.6) == 0

    detuned = ring_taps(t, 0.8)
    detuned[2] = 0.6 * (1 + np.sin(2 * np.pi * 1.03 * F_RING * t))
    assert measure.ring_mode(t, detuned, 0.6) == 0

    assert measure.ring_mode(t, ring_taps(t, 0.8), 0.6, skip=17) == 0

    with pytest.raises(ValueError, match="5 taps"):
        measure.ring_mode(t, ring_taps(t, 0.8)[:4], 0.6)


# adjacent-phase spacing

def phase_edges(offsets, cycles=20, start=1e-9):
    """Rising edges of five taps in mode 1, in which tap i rises a fifth of a period after tap i+1, each moved by its offset."""
    return [start + T_RING * (np.arange(cycles) + 1 - tap / 5) + offsets[tap] for tap in range(5)]


def phase_clocks(*offset_sets, highs=None, edge_time=60e-12):
    """A time axis holding every corner of the clocks of each set of offsets, and those clocks."""
    highs = highs or [0.5 * T_RING] * 5
    sets = [phase_edges(offsets) for offsets in offset_sets]
    corners = [edge + shift for edges in sets for tap in range(5) for edge in edges[tap] for shift in (
        -edge_time / 2, edge_time / 2, highs[tap] - edge_time / 2, highs[tap] + edge_time / 2)]
    t = np.union1d(irregular_time(max(corners) + T_RING, 800), corners)
    return t, *[[clock(t, edges[tap], highs[tap], edge_time) for tap in range(5)] for edges in sets]


def test_spacing_errors_of_known_offsets():
    offsets = [0.0, 3e-12, -2e-12, 1e-12, 0.5e-12]
    # unequal high times, so that falling edges would give other spacings
    highs = [0.5 * T_RING + tap * 20e-12 for tap in range(5)]
    t, taps = phase_clocks(offsets, highs=highs)
    period, errors = measure.spacing_errors(t, taps, 0.9)
    assert period == pytest.approx(T_RING, rel=1e-9)
    expected = [offsets[tap] - offsets[(tap + 1) % 5] for tap in range(5)]
    assert errors == pytest.approx(expected, abs=1e-15)
    assert errors.sum() == pytest.approx(0.0, abs=1e-15)


def test_spacing_errors_of_an_even_ring_are_zero():
    t, taps = phase_clocks([0.0] * 5)
    period, errors = measure.spacing_errors(t, taps, 0.9)
    assert period == pytest.approx(T_RING, rel=1e-9)
    assert np.abs(errors).max() < 1e-15


def test_spacing_errors_skip_the_start():
    t, taps, late = phase_clocks([0.0] * 5, [0.0, 0.0, 30e-12, 0.0, 0.0])
    # tap 2 is late by 30 ps for its first five cycles
    taps[2] = np.where(t < 1e-9 + 5.5 * T_RING, late[2], taps[2])
    assert np.abs(measure.spacing_errors(t, taps, 0.9)[1]).max() > 5e-12
    assert np.abs(measure.spacing_errors(t, taps, 0.9, start=1e-9 + 6 * T_RING)[1]).max() < 1e-15


def test_spacing_errors_reject_broken_rings():
    t, taps = phase_clocks([0.0] * 5)

    with pytest.raises(ValueError, match="5 taps"):
        measure.spacing_errors(t, taps[:4], 0.9)
    with pytest.raises(ValueError, match="mode 1"):
        measure.spacing_errors(t, taps[::-1], 0.9)
    with pytest.raises(ValueError, match="mode 1"):
        measure.spacing_errors(t, [taps[0], taps[2], taps[1], taps[3], taps[4]], 0.9)

    stopped = list(taps)
    stopped[3] = np.zeros_like(t)
    with pytest.raises(ValueError, match="tap 3 has 0 rising edges"):
        measure.spacing_errors(t, stopped, 0.9)

    detuned = list(taps)
    detuned[1] = clock(t, 1e-9 + 1.05 * T_RING * np.arange(18), 0.5 * T_RING)
    with pytest.raises(ValueError, match="one frequency"):
        measure.spacing_errors(t, detuned, 0.9)

    garbled = list(taps)
    garbled[0] = np.where(t > 5e-9, math.nan, taps[0])
    with pytest.raises(ValueError, match="NaN"):
        measure.spacing_errors(t, garbled, 0.9)
    with pytest.raises(ValueError, match="samples but tap 4 has"):
        measure.spacing_errors(t, taps[:4] + [taps[4][:-1]], 0.9)
    with pytest.raises(ValueError, match="rising edges after"):
        measure.spacing_errors(t, taps, 0.9, start=t[-1] - T_RING)


# band overlap

def test_band_overlap_picks_the_worst_pair():
    worst_first = measure.band_overlap([500, 560, 620], [600, 700, 760])
    assert worst_first == pytest.approx(40 / 560 * 100)
    worst_last = measure.band_overlap([500, 560, 660], [620, 700, 760])
    assert worst_last == pytest.approx(40 / 660 * 100)
    assert measure.band_overlap([500, 610], [600, 700]) == pytest.approx(-10 / 610 * 100)


def test_band_overlap_rejects_bad_bands():
    with pytest.raises(ValueError, match="3 bands but high has 2"):
        measure.band_overlap([500, 560, 620], [600, 700])
    with pytest.raises(ValueError, match="at least 2 bands"):
        measure.band_overlap([500], [600])
    with pytest.raises(ValueError, match="band 1 low 720 is not below"):
        measure.band_overlap([500, 720], [600, 700])
    with pytest.raises(ValueError, match="not in order"):
        measure.band_overlap([600, 500], [700, 650])


# phase error and settling

T_REF = 20e-9


def settling_edges(count, offset, step, tau_edges):
    index = np.arange(count)
    ref = 5e-9 + T_REF * index
    error = offset + step * np.exp(-index / tau_edges)
    return ref, ref + error, error


def test_phase_errors_follow_a_settling_loop():
    ref_edges, fb_edges, expected = settling_edges(60, 20e-12, 2e-9, 10)
    t = np.union1d(np.linspace(0, 1.25e-6, 5001), np.concatenate((ref_edges, fb_edges)))
    ref = clock(t, ref_edges, T_REF / 2)
    fb = clock(t, fb_edges, T_REF / 2)

    times, errors = measure.phase_errors(t, ref, fb, 0.9)
    assert times == pytest.approx(ref_edges, abs=1e-15)
    assert errors == pytest.approx(expected, abs=1e-15)

    times, errors = measure.phase_errors(t, fb, ref, 0.9)
    assert errors == pytest.approx(-expected, abs=1e-15)

    hold, static = measure.settle_stats(times, errors, times[40], times[-1])
    assert hold == pytest.approx(expected[40], rel=1e-9)
    assert static == pytest.approx(-expected[40:].mean(), rel=1e-9)


def test_phase_errors_drop_unpaired_edges():
    ref_edges = 5e-9 + T_REF * np.arange(20)
    fb_edges = ref_edges[3:] - 50e-12
    t = np.union1d(np.linspace(0, 0.45e-6, 2001), np.concatenate((ref_edges, fb_edges)))
    times, errors = measure.phase_errors(
        t, clock(t, ref_edges, T_REF / 2), clock(t, fb_edges, T_REF / 2), 0.9
    )
    assert times == pytest.approx(ref_edges[3:], abs=1e-15)
    assert errors == pytest.approx(np.full(17, -50e-12), abs=1e-15)

    with pytest.raises(ValueError, match="fb has no rising edge"):
        measure.phase_errors(t, clock(t, ref_edges, T_REF / 2), np.zeros_like(t), 0.9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_stats_takes_largest_magnitude(sign):
    times = np.arange(8.0)
    errors = sign * np.array([9.0, 1.0, -3.0, 2.0, 0.0, 1.0, 0.5, 0.5])
    hold, static = measure.settle_stats(times, errors, 1, 5)
    assert hold == pytest.approx(3.0)
    assert static == pytest.approx(sign * 0.2)


def test_paired_errors_both_signs():
    reference = 10e-9 + np.arange(5) * 20e-9
    offsets = np.array([-2e-9, -0.5e-9, 40e-12, 0.0, 300e-12])
    assert measure.paired_errors(reference, reference + offsets) == pytest.approx(offsets, abs=1e-18)


def test_paired_errors_missing_fb_edge():
    reference = 10e-9 + np.arange(5) * 20e-9
    with pytest.raises(ValueError, match="no fb edge"):
        measure.paired_errors(reference, reference[:2])


def test_settle_stats_needs_five_edges():
    with pytest.raises(ValueError, match="4 edges lie between"):
        measure.settle_stats(np.arange(8.0), np.zeros(8), 1, 4)
    with pytest.raises(ValueError, match="8 values but errors has 7"):
        measure.settle_stats(np.arange(8.0), np.zeros(7), 1, 6)


# spurs

F_SPUR = 50e6


def test_spur_of_phase_modulation():
    beta = 0.01
    t = irregular_time(1e-6, 100000)
    v = np.sin(2 * np.pi * F_RING * t + beta * np.sin(2 * np.pi * F_SPUR * t))
    expected = 20 * math.log10(beta / 2)
    assert measure.spur_dbc(t, v, F_RING, F_SPUR) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_takes_larger_sideband(lower, upper):
    t = irregular_time(1e-6, 100000)
    v = (
        np.sin(2 * np.pi * F_RING * t)
        + lower * np.sin(2 * np.pi * (F_RING - F_SPUR) * t)
        + upper * np.sin(2 * np.pi * (F_RING + F_SPUR) * t)
    )
    assert measure.spur_dbc(t, v, F_RING, F_SPUR) == pytest.approx(-40.0, abs=0.2)


def test_spur_window():
    t = irregular_time(1e-6, 100000)
    spur = np.where(t > 0.5e-6, 0.01, 0.0)
    v = np.sin(2 * np.pi * F_RING * t) + spur * np.sin(2 * np.pi * (F_RING + F_SPUR) * t)
    assert measure.spur_dbc(t, v, F_RING, F_SPUR, start=0.5e-6) == pytest.approx(-40.0, abs=0.2)
    assert measure.spur_dbc(t, v, F_RING, F_SPUR, stop=0.49e-6) < -80


def test_spur_rejects_short_windows():
    t = irregular_time(1e-6, 100000)
    v = np.sin(2 * np.pi * F_RING * t)
    with pytest.raises(ValueError, match="carrier cycles"):
        measure.spur_dbc(t, v, F_RING, F_SPUR, stop=20e-9)
    with pytest.raises(ValueError, match="below 4 bins"):
        measure.spur_dbc(t, v, F_RING, F_SPUR, stop=60e-9)


def modulated_clock(beta, stop, edge, late=None, step=25e-12):
    # a square clock whose edges are phase modulated by beta at F_SPUR (by late instead after
    # 100 ns), sampled as a simulator writes it: every corner of its edges and a 25 ps grid
    halves = np.arange(-4, 2 * math.ceil(stop / T_RING) + 4) / 2
    index = np.where(halves * T_RING < 100e-9, beta, beta if late is None else late)
    edges = halves * T_RING - index / (2 * np.pi * F_RING) * np.sin(2 * np.pi * F_SPUR * halves * T_RING)
    corners = np.concatenate([edges - edge / 2, edges + edge / 2])
    levels = np.concatenate([np.where(halves % 1 == 0, 0.0, 1.8), np.where(halves % 1 == 0, 1.8, 0.0)])
    order = np.argsort(corners)
    corners, levels = corners[order], levels[order]
    t = np.unique(np.concatenate([np.arange(0.0, stop, step), corners[(corners > 0) & (corners < stop)], [stop]]))
    return t, np.interp(t, corners, levels)


@pytest.mark.parametrize("edge", [30e-12, 45e-12, 80e-12])
def test_spur_of_a_modulated_clock_over_five_reference_periods(edge):
    t, v = modulated_clock(2e-4, 300e-9, edge)
    assert measure.spur_dbc(t, v, F_RING, F_SPUR, 100e-9, 200e-9) == pytest.approx(-80.0, abs=0.5)


def test_spur_follows_the_modulation():
    t, v = modulated_clock(2e-4, 300e-9, 45e-12)
    t2, v2 = modulated_clock(4e-4, 300e-9, 45e-12)
    doubled = measure.spur_dbc(t2, v2, F_RING, F_SPUR, 100e-9, 200e-9) - measure.spur_dbc(t, v, F_RING, F_SPUR, 100e-9, 200e-9)
    assert doubled == pytest.approx(20 * math.log10(2), abs=0.2)


def test_spur_of_lock_after_pull_in():
    t, v = modulated_clock(2e-3, 300e-9, 45e-12, late=2e-4)
    assert measure.spur_dbc(t, v, F_RING, F_SPUR, 0.0, 100e-9) == pytest.approx(-60.0, abs=0.5)
    assert measure.spur_dbc(t, v, F_RING, F_SPUR, 150e-9, 250e-9) == pytest.approx(-80.0, abs=0.5)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, np.where(t > 150e-9, np.nan, v)), "NaN"),
    (lambda t, v: (t[::-1], v), "increasing"),
    (lambda t, v: (t, v[:-1]), "samples but v has"),
    (lambda t, v: (t, np.full(t.size, 0.9)), "no clock"),
    (lambda t, v: (t, 0.9 + 0.9 * np.sin(np.pi * F_RING * t)), "no clock"),
    (lambda t, v: (t[t < 180e-9], v[t < 180e-9]), "not inside the record"),
])
def test_spur_rejects_garbled_records(change, message):
    t, v = change(*modulated_clock(2e-4, 300e-9, 45e-12))
    with pytest.raises(ValueError, match=message):
        measure.spur_dbc(t, v, F_RING, F_SPUR, 100e-9, 200e-9)


@pytest.mark.parametrize("carrier, offset, start, stop", [
    (F_RING, F_RING, 100e-9, 200e-9),
    (F_RING, -F_SPUR, 100e-9, 200e-9),
    (F_RING, F_SPUR, 200e-9, 100e-9),
    (F_RING, math.nan, 100e-9, 200e-9),
])
def test_spur_rejects_bad_settings(carrier, offset, start, stop):
    t, v = modulated_clock(2e-4, 300e-9, 45e-12)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, carrier, offset, start, stop)


# supply sensitivity

def test_supply_sensitivity_takes_larger_side():
    assert measure.supply_sensitivity(796, 800, 801, 5) == pytest.approx(0.1)
    assert measure.supply_sensitivity(799, 800, 804, 5) == pytest.approx(0.1)
    assert measure.supply_sensitivity(804, 800, 796, 5) == pytest.approx(0.1)
    with pytest.raises(ValueError, match="f_nom must be positive"):
        measure.supply_sensitivity(1, 0, 1, 5)
    with pytest.raises(ValueError, match="f_high is nan"):
        measure.supply_sensitivity(1, 2, math.nan, 5)


# wrdata files

def test_load_wrdata():
    data = measure.load_wrdata(CASES / "wrdata_rc.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"].size == 17
    assert data["time"][-1] == pytest.approx(4e-9)
    assert data["v(out)"][3] == pytest.approx(0.589880974)


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "does not exist"),
        ("wrdata_ragged.txt", "line 6 has 2 fields, the header names 3"),
        ("wrdata_garbled.txt", "non-numeric"),
        ("wrdata_headless.txt", "no header"),
    ],
)
def test_load_wrdata_rejects_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        measure.load_wrdata(CASES / name)


def test_window_mean_of_a_ramp():
    t = np.linspace(0.0, 1.0, 101)
    assert measure.window_mean(t, 2 * t, 0.5) == pytest.approx(1.5)
    assert measure.window_mean(t, 2 * t, 0.2, 0.4) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        measure.window_mean(t, 2 * t, 0.995)
