import math

import numpy as np
import pytest

from berylpll import spice
from berylpll.characterise import chain, loop

PERIOD = loop.PERIOD
RING = loop.PERIOD / loop.RATIO
VDD = 1.8


def square(time, rises, high, edge=40e-12):
    # a clock whose mid-level crossings fall exactly on the given rising edges
    corners, levels = [], []
    for rise in rises:
        corners += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


# first-edge placement

@pytest.mark.parametrize("found, expected", [(10.05e-9, 50e-12), (9.93e-9, -70e-12)])
def test_placement_within_limit(found, expected):
    assert loop.placement_error(10e-9, found) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("found", [10.15e-9, 9.85e-9])
def test_placement_beyond_limit_fails(found):
    with pytest.raises(ValueError, match="more than 100 ps"):
        loop.placement_error(10e-9, found)


def test_placement_garbled():
    with pytest.raises(ValueError):
        loop.placement_error(10e-9, math.nan)


# ring cycles in each fb period

def clock_and_fb(periods, drop=None):
    clock = np.arange(periods * loop.RATIO + 3) * RING + 0.3e-9
    fb = clock[::loop.RATIO][: periods + 1] + 0.4e-9
    if drop is not None:
        clock = np.delete(clock, drop)
    return clock, fb


def test_counts_exact():
    clock, fb = clock_and_fb(9)
    errors, counts = loop.count_errors(clock, fb, loop.RATIO)
    assert errors == 0
    assert list(counts) == [16] * 9


@pytest.mark.parametrize("drop, period", [(5, 0), (16 * 8 + 3, 8)])
def test_counts_catch_a_lost_cycle_in_either_period(drop, period):
    clock, fb = clock_and_fb(9, drop=drop)
    errors, counts = loop.count_errors(clock, fb, loop.RATIO)
    assert errors == 1
    assert counts[period] == 15
    assert np.count_nonzero(counts == 16) == 8


def test_counts_at_another_ratio():
    clock, fb = clock_and_fb(4)
    assert loop.count_errors(clock, fb, 8)[0] == 4


@pytest.mark.parametrize("clock, fb", [
    (np.arange(10.0), np.array([3.0])),
    (np.arange(10.0)[::-1], np.array([1.0, 3.0])),
    (np.arange(10.0), np.array([-1.0, 3.0])),
    (np.array([]), np.array([1.0, 3.0])),
    (np.array([0.0, np.nan, 2.0]), np.array([0.5, 1.5])),
])
def test_counts_garbled(clock, fb):
    with pytest.raises(ValueError):
        loop.count_errors(clock, fb, loop.RATIO)


# correction sign

EDGES = np.arange(loop.CYCLES)


def test_late_fb_pulled_back_and_vctrl_rising():
    errors = 300e-12 * np.exp(-EDGES / 6)
    free = 300e-12 + EDGES * 2e-12
    assert loop.correction_sign(errors, free, 0.870, 0.874) == 1


def test_early_fb_pulled_back_and_vctrl_falling():
    errors = -300e-12 * np.exp(-EDGES / 6)
    free = -300e-12 + EDGES * 2e-12
    assert loop.correction_sign(errors, free, 0.870, 0.866) == 1


def test_vctrl_moving_the_wrong_way():
    errors = 300e-12 * np.exp(-EDGES / 6)
    assert loop.correction_sign(errors, np.full(loop.CYCLES, 300e-12), 0.874, 0.870) == 0


def test_error_growing():
    errors = 300e-12 * np.exp(EDGES / 6)
    assert loop.correction_sign(errors, np.full(loop.CYCLES, 300e-12), 0.870, 0.874) == 0


def test_drift_alone_is_no_correction():
    # a ring running fast drifts toward lock with the pump off; the pumped run must beat it
    free = 300e-12 - EDGES * 30e-12
    assert loop.correction_sign(free + 5e-12, free, 0.870, 0.874) == 0
    assert loop.correction_sign(free - 5e-12, free, 0.870, 0.874) == 1


@pytest.mark.parametrize("errors, free", [
    (np.zeros(10), np.zeros(10)),
    (np.ones(10), np.ones(9)),
    (np.array([1.0, math.nan]), np.array([1.0, 1.0])),
    (np.array([1.0]), np.array([1.0])),
])
def test_correction_garbled(errors, free):
    with pytest.raises(ValueError):
        loop.correction_sign(errors, free, 0.87, 0.88)


# early share

def early_record(decisions, capture=1.5e-9):
    # decision k appears capture after reference edge k and holds until the next capture
    edges = 100e-9 + np.arange(len(decisions)) * PERIOD
    time = np.linspace(0, edges[-1] + PERIOD, 200001)
    levels = np.zeros_like(time)
    for edge, decision in zip(edges, decisions):
        levels[time >= edge + capture] = VDD * decision
    return time, levels, edges


def test_early_share_known_count():
    decisions = [1] * 30 + [0] * 20
    time, early, edges = early_record(decisions)
    assert loop.early_share(time, early, edges, edges[0], edges[-1], VDD / 2) == pytest.approx(60.0)


def test_early_share_reads_each_comparison_after_its_capture():
    # reading just before each capture would shift every decision one edge and give 50 %
    decisions = [1] + [0] * 9
    time, early, edges = early_record(decisions)
    assert loop.early_share(time, early, edges, edges[0], edges[-1], VDD / 2) == pytest.approx(10.0)


@pytest.mark.parametrize("first, share", [(1, 100.0), (0, 0.0)])
def test_early_share_window_in_both_orders(first, share):
    decisions = [first] * 20 + [1 - first] * 20
    time, early, edges = early_record(decisions)
    assert loop.early_share(time, early, edges, edges[0], edges[19], VDD / 2) == pytest.approx(share)
    assert loop.early_share(time, early, edges, edges[20], edges[-1], VDD / 2) == pytest.approx(100.0 - share)


def test_early_share_garbled():
    time, early, edges = early_record([1] * 10)
    with pytest.raises(ValueError):
        loop.early_share(time, early, edges, edges[0], edges[2], VDD / 2)
    with pytest.raises(ValueError):
        loop.early_share(time[: time.size // 2], early[: time.size // 2], edges, edges[0], edges[-1], VDD / 2)
    with pytest.raises(ValueError):
        loop.early_share(time, early[:-1], edges, edges[0], edges[-1], VDD / 2)


# comparison with the model

def test_model_difference_known():
    predicted = np.array([-1.8e-9, -1.2e-9, -0.5e-9, 0.1e-9])
    measured = predicted + np.array([0.0, 10e-12, -40e-12, 5e-12])
    assert loop.model_difference(measured, predicted, -2e-9) == pytest.approx(2.0)


@pytest.mark.parametrize("where", [0, -1])
def test_model_difference_largest_in_either_place(where):
    predicted = np.linspace(300e-12, 20e-12, 10)
    measured = predicted + 3e-12
    measured[where] = predicted[where] - 60e-12
    assert loop.model_difference(measured, predicted, 300e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("measured, predicted, step", [
    (np.zeros(3), np.zeros(4), 1e-9),
    (np.zeros(3), np.zeros(3), 0.0),
    (np.array([0.0, math.nan]), np.zeros(2), 1e-9),
    (np.array([]), np.array([]), 1e-9),
])
def test_model_difference_garbled(measured, predicted, step):
    with pytest.raises(ValueError):
        loop.model_difference(measured, predicted, step)


# phase errors and the settling figures

def settling_record(offset, first_error=-2e-9):
    # a phase step that decays by 40 % a cycle onto a static offset, with a 3 ps ripple
    first_reference = 7e-9
    reference = first_reference + np.arange(int((loop.SETTLE_STOP - first_reference) / PERIOD) + 1) * PERIOD
    reference = reference[reference < loop.SETTLE_STOP - 1e-9]
    cycles = np.arange(reference.size)
    errors = offset + (first_error - offset) * 0.6 ** cycles + 3e-12 * (-1) ** cycles
    time = np.unique(np.concatenate([np.arange(0, loop.SETTLE_STOP, 50e-12),
                                     *((edges[:, None] + np.array([-30e-12, -10e-12, 0, 10e-12, 30e-12])).ravel()
                                       for edges in (reference, reference + errors))]))
    time = time[(time >= 0) & (time <= loop.SETTLE_STOP)]
    data = {
        "time": time,
        "v(ref)": square(time, reference, PERIOD / 2),
        "v(fb)": square(time, reference + errors, PERIOD / 2),
        "v(early)": np.full(time.size, VDD * (offset < 0)),
    }
    return data, first_reference, reference, errors


@pytest.mark.parametrize("offset", [-30e-12, 25e-12])
def test_settling_figures_known_offset(offset):
    data, first_reference, reference, errors = settling_record(offset)
    figures = loop.settling_figures(data, VDD, first_reference)
    assert figures["static"] == pytest.approx(abs(offset), abs=0.2e-12)
    assert figures["hold"] == pytest.approx(abs(offset) + 3e-12, abs=0.2e-12)
    assert figures["early"] == (100.0 if offset < 0 else 0.0)
    assert figures["errors"] == pytest.approx(errors, abs=0.5e-12)
    assert figures["errors"][0] == pytest.approx(-2e-9 + 3e-12, abs=0.5e-12)


def test_settling_figures_fb_outside_the_windows():
    # a loop that settles 500 ps late leaves the narrow windows of the last cycles
    data, first_reference, _, _ = settling_record(500e-12)
    with pytest.raises(ValueError, match="paced windows"):
        loop.settling_figures(data, VDD, first_reference)


# ring fit and netlist reading

def test_ring_fit_recovers_a_quadratic():
    vring = 1.1 + np.array(loop.FIT_OFFSETS)
    offset = vring - 1.1
    frequency = 800e6 + 3.4e9 * offset + 1.8e9 * offset**2
    current = 1.0e-3 + 5.5e-3 * offset + 2e-3 * offset**2
    fit = loop.RingFit(4, 1.1, vring, frequency, current, 0.14e-12)
    assert fit.frequency_terms == pytest.approx([800e6, 3.4e9, 1.8e9], rel=1e-6)
    assert fit.current_terms == pytest.approx([1.0e-3, 5.5e-3, 2e-3], rel=1e-6)
    assert fit.vring_for(800e6 + 3.4e9 * 0.005 + 1.8e9 * 0.005**2) == pytest.approx(1.105, abs=1e-9)
    with pytest.raises(ValueError):
        fit.vring_for(1.2e9)


def test_ring_fit_rejects_a_falling_frequency():
    vring = 1.1 + np.array(loop.FIT_OFFSETS)
    with pytest.raises(ValueError):
        loop.RingFit(4, 1.1, vring, 800e6 - 1e9 * (vring - 1.1), 1e-3 + 5e-3 * (vring - 1.1), 0.1e-12)


def test_preset_deck_holds_the_pump_input(monkeypatch):
    class Fit:
        def vring_for(self, frequency):
            return 1.1

        def current(self, vring):
            return 1e-3

    decks = []

    def run_deck(name, body, folder=None, header=None):
        decks.append(body)
        raise spice.SimulationError("stop after the deck is written")

    monkeypatch.setattr(loop.spice, "run_deck", run_deck)
    with pytest.raises(spice.SimulationError):
        loop.preset_vctrl(1.8, Fit())
    assert "xv2i vctrl en pref vring ipump vdd 0 v2i" in decks[0]
    assert all(line in decks[0] for line in chain.PUMP_INPUT)


# ring frequency from the pump-off pass

def test_ring_frequency_through_placement_noise():
    count = np.arange(27)
    edges = 2.1e-9 + count / 800e6 + 1.5e-12 * (-1) ** count
    assert loop.ring_frequency(edges) == pytest.approx(800e6, rel=2e-6)
    assert loop.ring_frequency(edges[::2]) == pytest.approx(400e6, rel=2e-6)


@pytest.mark.parametrize("edges", [
    np.arange(5) * 1.25e-9,
    np.arange(12)[::-1] * 1.25e-9,
    np.append(np.arange(11) * 1.25e-9, np.nan),
    np.array([]),
])
def test_ring_frequency_garbled(edges):
    with pytest.raises(ValueError):
        loop.ring_frequency(edges)


# filters moved to the target frequency

def linear_ring(slope, sample=None):
    passes = []

    def free_pass(vdd, band, trim, vc1, vctrl, state, name="free"):
        passes.append((vc1, vctrl))
        frequency = 800e6 + slope * (vctrl - 0.879) if sample is None else sample(vctrl)
        return 9.4e-9, frequency

    return free_pass, passes


def test_lock_start_moves_both_capacitors_together(monkeypatch):
    free_pass, passes = linear_ring(250e6)
    monkeypatch.setattr(loop, "free_pass", free_pass)
    vc1, vctrl, placed, ring_hz, measured = loop.lock_start(1.8, 5, 7, 0.878010, 0.878000, {}, 262e6)
    assert vctrl - 0.879 == pytest.approx(0, abs=80e-6)
    assert vc1 - vctrl == pytest.approx(10e-6, abs=1e-12)
    assert ring_hz == pytest.approx(800e6, rel=loop.FREQUENCY_TOLERANCE)
    assert placed == 9.4e-9
    assert len(passes) == len(measured) == 2


def test_lock_start_takes_the_measured_slope(monkeypatch):
    # a model gain twice the ring's leaves the first step halfway, the secant then lands
    free_pass, passes = linear_ring(125e6)
    monkeypatch.setattr(loop, "free_pass", free_pass)
    _, vctrl, _, ring_hz, _ = loop.lock_start(1.8, 5, 7, 0.878, 0.878, {}, 250e6)
    assert len(passes) == 3
    assert vctrl == pytest.approx(0.879, abs=1e-7)


@pytest.mark.parametrize("sample", [
    lambda vctrl: 800e6 - 250e6 * (vctrl - 0.879),
    lambda vctrl: 799.9e6 if vctrl < 0.8787 else 800.1e6,
])
def test_lock_start_fails_on_a_ring_it_cannot_centre(monkeypatch, sample):
    free_pass, _ = linear_ring(0, sample)
    monkeypatch.setattr(loop, "free_pass", free_pass)
    with pytest.raises(ValueError):
        loop.lock_start(1.8, 5, 7, 0.878, 0.878, {}, 262e6)


# charge into the filter

def test_net_charges_known():
    vc1 = np.array([0.8780, 0.8781, 0.8781, 0.8779])
    vctrl = vc1 + np.array([0.0, 1e-3, 0.0, 0.0])
    charges = loop.net_charges(vc1, vctrl, 36e-12, 0.25e-12)
    assert charges == pytest.approx([3.875e-15, -0.25e-15, -7.25e-15], abs=1e-20)
    assert loop.net_charges(vc1, vctrl, 72e-12, 0.5e-12) == pytest.approx(2 * charges, abs=1e-20)


@pytest.mark.parametrize("vc1, vctrl, c1", [
    (np.zeros(3), np.zeros(4), 36e-12),
    (np.zeros(1), np.zeros(1), 36e-12),
    (np.array([0.0, math.nan]), np.zeros(2), 36e-12),
    (np.zeros(3), np.zeros(3), 0.0),
    (np.zeros(3), np.zeros(3), math.inf),
])
def test_net_charges_garbled(vc1, vctrl, c1):
    with pytest.raises(ValueError):
        loop.net_charges(vc1, vctrl, c1, 0.25e-12)


# the lock pass

C1, C2 = 36e-12, 0.25e-12


def modulated_clock(stop, tones, extra=()):
    # an 800 MHz square clock whose edges are phase modulated by each {offset: index}, sampled as
    # a simulator writes it: every corner of its edges and a 25 ps grid
    halves = np.arange(0, 2 * math.ceil(stop * 800e6) + 2) / 2
    clock = halves / 800e6
    for offset, index in tones.items():
        clock = clock - index / (2 * np.pi * 800e6) * np.sin(2 * np.pi * offset * halves / 800e6)
    corners = np.concatenate([clock - 20e-12, clock + 20e-12])
    levels = np.concatenate([np.where(halves % 1 == 0, 0.0, VDD), np.where(halves % 1 == 0, VDD, 0.0)])
    order = np.argsort(corners)
    time = np.unique(np.concatenate([np.arange(0, stop, 25e-12), corners[(corners > 0) & (corners < stop)],
                                     *extra, [stop]]))
    return time, np.interp(time, corners[order], levels[order])


def clock_edges(beta, noise=0.0, periods=5, seed=3):
    count = np.arange(periods * loop.RATIO + 3)
    edges = 100e-9 + count * RING - beta / (2 * np.pi * 800e6) * np.sin(2 * np.pi * 50e6 * count * RING)
    return edges + noise * np.random.default_rng(seed).standard_normal(edges.size)


def test_periodic_spur_known():
    spur, noise, level = loop.periodic_spur_dbc(clock_edges(2e-4), 100e-9 - RING / 4, 5)
    assert spur == pytest.approx(-80.0, abs=0.01)
    assert noise < 1e-15
    assert level < -200
    assert loop.periodic_spur_dbc(clock_edges(4e-4), 100e-9 - RING / 4, 5)[0] == pytest.approx(-80.0 + 6.02, abs=0.01)


def test_periodic_spur_edge_noise():
    # 1 ps of random edge noise, about what the loop bench's transients show; 2 x 1 ps / root 80
    # of fundamental, as a phase index at 800 MHz, is -65.0 dBc
    readings, levels = [], []
    for seed in range(40):
        spur, noise, level = loop.periodic_spur_dbc(clock_edges(0.0, noise=1e-12, seed=seed), 100e-9 - RING / 4, 5)
        assert noise == pytest.approx(1e-12, rel=0.3)
        readings.append(10 ** (spur / 10))
        levels.append(level)
    assert np.mean(levels) == pytest.approx(-65.0, abs=0.5)
    assert 10 * math.log10(np.mean(readings)) == pytest.approx(-65.0, abs=1.0)
    doubled = loop.periodic_spur_dbc(clock_edges(0.0, noise=2e-12, seed=0), 100e-9 - RING / 4, 5)[2]
    assert doubled - levels[0] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_periodic_spur_ignores_a_frequency_offset():
    edges = clock_edges(2e-4)
    edges = edges + (edges - edges[0]) * 2e-5
    assert loop.periodic_spur_dbc(edges, 100e-9 - RING / 4, 5)[0] == pytest.approx(-80.0, abs=0.01)


@pytest.mark.parametrize("edges, periods", [
    (clock_edges(2e-4)[::2], 5),
    (clock_edges(2e-4), 6),
    (clock_edges(2e-4), 1),
    (clock_edges(2e-4)[::-1], 5),
    (np.append(clock_edges(2e-4), np.nan), 5),
])
def test_periodic_spur_garbled(edges, periods):
    with pytest.raises(ValueError):
        loop.periodic_spur_dbc(edges, 100e-9 - RING / 4, periods)


def lock_record(charge=0.2e-15, error=-20e-12, beta=2e-4, placed=10e-9, first_error=None, drift=0.0):
    # reference edges every period from placed less the error, fb edges error after them, a
    # charge into the filter at each comparison, and a clock phase modulated by beta at 50 MHz
    first_reference = placed - error
    reference = first_reference + np.arange(loop.LOCK_CYCLES) * PERIOD
    fb = reference + error + drift * np.arange(loop.LOCK_CYCLES)
    if first_error is not None:
        fb[0] = reference[0] + first_error
    stop = first_reference + loop.LOCK_CYCLES * PERIOD + loop.LOCK_TAIL

    time, clock = modulated_clock(stop, {50e6: beta}, [edges + shift for edges in (reference, fb)
                                                     for shift in (-30e-12, 0, 30e-12)])
    steps = np.searchsorted(reference + 1e-9, time)
    vc1 = 0.878 + steps * charge / (C1 + C2)
    return {
        "time": time,
        "v(ref)": square(time, reference, PERIOD / 2),
        "v(fb)": square(time, fb, PERIOD / 2),
        "v(clk_out)": clock,
        "v(xdut.vctrl)": vc1,
        "v(xdut.xlpf.vc1)": vc1,
        "i(vsupply)": np.where(time < reference[loop.LOCK_SKIP], -9e-3, -3e-3),
    }


def test_lock_figures_known():
    figures = loop.lock_figures(lock_record(), VDD, 10e-9, C1, C2)
    assert figures["errors"] == pytest.approx(np.full(loop.LOCK_CYCLES, -20e-12), abs=0.05e-12)
    assert figures["charges"] == pytest.approx(np.full(loop.LOCK_CYCLES, 0.2e-15), rel=1e-6)
    assert figures["spur"] == pytest.approx(-80.0, abs=0.5)
    assert figures["edge_spur"][0] == pytest.approx(-80.0, abs=0.5)
    assert figures["power"] == pytest.approx(5.4e-3, rel=1e-3)
    assert figures["span"][1] - figures["span"][0] == pytest.approx((loop.LOCK_CYCLES - loop.LOCK_SKIP) * PERIOD)


def test_lock_figures_follow_the_record():
    figures = loop.lock_figures(lock_record(charge=0.4e-15, beta=4e-4), VDD, 10e-9, C1, C2)
    assert figures["mean_charge"] == pytest.approx(0.4e-15, rel=1e-6)
    assert figures["spur"] == pytest.approx(-80.0 + 20 * math.log10(2), abs=0.5)


@pytest.mark.parametrize("charge", [4e-15, -4e-15, 0.6e-15])
def test_lock_refused_while_the_loop_pulls_in(charge):
    figures = loop.lock_figures(lock_record(charge=charge), VDD, 10e-9, C1, C2)
    assert figures["mean_charge"] == pytest.approx(charge, rel=1e-6)
    assert loop.lock_faults(figures["mean_charge"], figures["drift"])
    with pytest.raises(ValueError, match="fC a cycle into the filter.*not in lock"):
        loop.require_lock(figures["mean_charge"], figures["drift"])


@pytest.mark.parametrize("drift", [2e-12, -2e-12, 1.2e-12])
def test_lock_refused_while_the_phase_moves(drift):
    figures = loop.lock_figures(lock_record(charge=0.0, drift=drift), VDD, 10e-9, C1, C2)
    assert figures["drift"] == pytest.approx(drift, abs=0.02e-12)
    with pytest.raises(ValueError, match="phase error .* a cycle.*not in lock"):
        loop.require_lock(figures["mean_charge"], figures["drift"])


@pytest.mark.parametrize("charge, drift", [(0.4e-15, 0.0), (-0.4e-15, 0.8e-12), (0.0, -0.8e-12)])
def test_lock_held(charge, drift):
    figures = loop.lock_figures(lock_record(charge=charge, drift=drift), VDD, 10e-9, C1, C2)
    assert not loop.lock_faults(figures["mean_charge"], figures["drift"])
    loop.require_lock(figures["mean_charge"], figures["drift"])


@pytest.mark.parametrize("charge, drift", [(math.nan, 0.0), (0.0, math.inf)])
def test_lock_garbled(charge, drift):
    with pytest.raises(ValueError):
        loop.require_lock(charge, drift)


def test_error_drift_reads_only_the_read_cycles():
    errors = np.full(loop.LOCK_CYCLES, -20e-12)
    errors[:loop.LOCK_SKIP] = [-300e-12, -150e-12, -60e-12][:loop.LOCK_SKIP]
    assert loop.error_drift(errors) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ValueError):
        loop.error_drift(errors[:loop.LOCK_SKIP + 1])


def test_balance_error_carries_the_charge_back():
    errors = np.array([-4.7e-12, -16.6e-12, -24.4e-12])
    charges = np.array([0.9e-15, 0.37e-15, -0.012e-15])
    assert loop.balance_error(errors, charges, 40e-6) == pytest.approx(-24.1e-12, abs=0.01e-12)
    assert loop.balance_error(errors, np.zeros(3), 40e-6) == pytest.approx(-24.4e-12)


@pytest.mark.parametrize("errors, charges, current", [
    ([-4e-12, math.nan], [0.1e-15, 0.0], 40e-6),
    ([-4e-12, -5e-12], [0.1e-15, 0.0], 0.0),
    ([-4e-12, -5e-12], [0.1e-15, 0.0], math.nan),
])
def test_balance_error_garbled(errors, charges, current):
    with pytest.raises(ValueError):
        loop.balance_error(np.array(errors), np.array(charges), current)


def test_lock_figures_check_the_placement():
    with pytest.raises(ValueError, match="more than 100 ps"):
        loop.lock_figures(lock_record(first_error=130e-12), VDD, 10e-9, C1, C2)


def test_lock_figures_need_every_cycle():
    record = lock_record()
    keep = record["time"] < record["time"][-1] - 2 * PERIOD
    with pytest.raises(ValueError):
        loop.lock_figures({name: values[keep] for name, values in record.items()}, VDD, 10e-9, C1, C2)
