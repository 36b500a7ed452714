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
