import math

import numpy as np
import pytest

from berylpll import ffring


def test_plain_ring_runs_in_mode_2():
    assert ffring.dominant_mode(0.0, 1000) == 2
    assert ffring.frequency(0.0, 2) == pytest.approx(math.tan(math.pi / 5), rel=1e-12)
    assert ffring.frequency(0.0, 2) == pytest.approx(0.7265, abs=1e-4)


def test_stage_gain_matches_closed_forms():
    for alpha in (0.0, 0.5, 1.0, 2.5):
        mode1 = 1000 * (0.809017 * alpha - 0.309017) / (1 + alpha)
        mode23 = 1000 * (0.809017 - 0.309017 * alpha) / (1 + alpha)
        assert ffring.stage_gain(alpha, 1000, 1) == pytest.approx(mode1, rel=1e-5, abs=1e-3)
        assert ffring.stage_gain(alpha, 1000, 2) == pytest.approx(mode23, rel=1e-5, abs=1e-3)
        assert ffring.stage_gain(alpha, 1000, 3) == pytest.approx(mode23, rel=1e-5, abs=1e-3)


@pytest.mark.parametrize(
    "alpha, mode",
    [(0.3, 2), (0.5, 2), (0.7, 3), (0.9, 3), (1.1, 1), (2.5, 1)],
)
def test_dominant_mode_at_large_gain(alpha, mode):
    assert ffring.dominant_mode(alpha, 1000) == mode


def test_no_mode_at_low_gain():
    assert ffring.dominant_mode(2.5, 1.0) == 0
    assert not any(row["oscillates"] for row in ffring.mode_table(2.5, 1.0).values())


def test_mode_4_never_oscillates():
    for alpha in (0.0, 0.2, 0.5, 1.0, 3.0):
        assert not ffring.mode_table(alpha, 1000)[4]["oscillates"]


def test_mode_1_frequency():
    assert ffring.frequency(1.0, 1) == pytest.approx(3.078, abs=1e-3)
    assert ffring.frequency(0.3, 1) < 0
    assert ffring.speedup(2.5) == pytest.approx(1.945, abs=2e-3)


@pytest.mark.parametrize(
    "gain, alpha",
    [
        (2, (math.sqrt(5) + 1) / (math.sqrt(5) - 1)),
        (4, 1.0),
        (20, (5 * math.sqrt(5) - 4) / (5 * math.sqrt(5) + 4)),
    ],
)
def test_alpha_min(gain, alpha):
    assert ffring.alpha_min(gain) == pytest.approx(alpha, rel=1e-12)
    assert ffring.stage_gain(alpha, gain, 1) == pytest.approx(1.0, rel=1e-12)


def test_alpha_min_limits():
    assert ffring.alpha_min(1e9) == pytest.approx(0.381966, abs=1e-6)
    assert ffring.alpha_min(1.2) == math.inf


def test_margins():
    result = ffring.margins(2.5, 5, 20)
    assert result["mode23_gain"] == pytest.approx(20 * 0.036475 / 3.5, rel=1e-4)
    assert result["mode1_gain"] == pytest.approx(5 * 1.713525 / 3.5, rel=1e-4)
    assert result["ok"]
    assert not ffring.margins(1.2, 5, 20)["mode23_ok"]
    assert not ffring.margins(2.5, 4, 20)["mode1_ok"]


def test_bad_arguments():
    with pytest.raises(ValueError, match="mode"):
        ffring.theta(5)
    with pytest.raises(ValueError, match="alpha"):
        ffring.frequency(-0.1, 1)
    with pytest.raises(ValueError, match="gain"):
        ffring.stage_gain(1.0, float("nan"), 1)


def linear_inverter(gain, span=1.0, points=101):
    # i = -gm v_in - g v_out with g = 1, so R = 1 and the stage gain is gm R
    voltages = np.linspace(-span, span, points)
    return ffring.Inverter(voltages, -gain * voltages[None, :] - voltages[:, None])


def switch_inverter(points=101):
    # a current of 1 into or out of the node whichever side of 0.5 the input is, cut off at the rails
    voltages = np.linspace(0.0, 1.0, points)
    v_in, v_out = voltages[None, :], voltages[:, None]
    current = 1.0 * ((v_in < 0.5) & (v_out < 1.0)) - 1.0 * ((v_in > 0.5) & (v_out > 0.0))
    return ffring.Inverter(voltages, current)


def ring_of(unit, alpha):
    # unit capacitance on every unit of drive, so RC = 1 and C(1 + alpha) at each node
    return ffring.Ring(unit, unit.scaled(alpha) if alpha else None, load=1 + alpha)


def pattern(mode, middle=0.0, amplitude=0.1):
    return np.array([middle + amplitude * math.cos(-tap * ffring.theta(mode)) for tap in range(5)])


@pytest.mark.parametrize("alpha, mode", [(0.0, 2), (1.0, 1), (2.5, 1)])
def test_linear_stage_at_threshold_keeps_equation_6(alpha, mode):
    threshold = (1 + alpha) / -(math.cos(ffring.theta(mode)) + alpha * math.cos(2 * ffring.theta(mode)))
    ring = ring_of(linear_inverter(1.001 * threshold), alpha)
    periods = 8 * 2 * math.pi / ffring.frequency(alpha, mode)
    outcomes, _ = ffring.settle(ring, pattern(mode)[None, :], 0.0, 0.01, 0.02, round(periods / 0.02), 0.0)
    found, frequency = outcomes[0]
    assert found == mode
    # f = -(sin θ + α sin 2θ) / (2π RC (cos θ + α cos 2θ)), 1.001 times for the gain above threshold
    assert frequency == pytest.approx(ffring.frequency(alpha, mode) / (2 * math.pi), rel=3e-3)


def test_linear_ring_below_threshold_dies_out():
    # mode 2 of the plain ring needs a stage gain of 1/cos(pi/5)
    ring = ring_of(linear_inverter(0.9 / math.cos(math.pi / 5)), 0.0)
    outcomes, last = ffring.settle(ring, pattern(2)[None, :], 0.0, 0.01, 0.05, 1200, 40.0)
    assert outcomes[0][0] == ffring.LATCH
    assert np.abs(last).max() < 1e-3


@pytest.fixture(scope="module")
def plain_switching_ring():
    outcomes, _ = ffring.settle(ring_of(switch_inverter(), 0.0), pattern(2, 0.5, 0.4)[None, :], 0.5, 0.05, 0.02, 4000, 30.0)
    return outcomes[0]


def test_switching_ring_runs_at_i_over_5cv(plain_switching_ring):
    assert plain_switching_ring[0] == 2
    assert plain_switching_ring[1] == pytest.approx(0.2, rel=0.02)


@pytest.mark.parametrize("alpha, mode, speed", [(0.1, 2, 0.9 / 1.1), (0.2, 2, 0.8 / 1.2), (2.5, 1, 1.0)])
def test_switching_ring_has_no_mode_1_speed_up(plain_switching_ring, alpha, mode, speed):
    # each node slews at I/C(1 + alpha) with I(1 + alpha) when both inverters agree, so a stage
    # takes C V/2I and the plain ring runs at I/5CV. In mode 2 the feedforward inverter opposes
    # the whole transition, (1 - alpha)/(1 + alpha) of the speed; in mode 1 it starts every
    # transition with the direct one joining before the crossing, the plain ring's speed
    ring = ring_of(switch_inverter(), alpha)
    outcomes, _ = ffring.settle(ring, pattern(mode, 0.5, 0.4)[None, :], 0.5, 0.05, 0.02, 4000, 30.0)
    assert outcomes[0][0] == mode
    assert outcomes[0][1] / plain_switching_ring[1] == pytest.approx(speed, rel=0.02)


def test_dead_zone_ring_latches():
    # neither device conducts within 0.2 of the middle, so a ring started there stays put
    voltages = np.linspace(0.0, 1.0, 51)
    v_in, v_out = voltages[None, :], voltages[:, None]
    current = 1.0 * ((v_in < 0.3) & (v_out < 1.0)) - 1.0 * ((v_in > 0.7) & (v_out > 0.0))
    current = current + 0.01 * (0.5 - v_out)
    ring = ring_of(ffring.Inverter(voltages, current), 0.3)
    assert ffring.balanced_point(ring) == pytest.approx(0.5, abs=1e-9)
    start = np.array([0.5, 0.6, 0.45, 0.55, 0.4])
    outcomes, last = ffring.settle(ring, start[None, :], 0.5, 0.05, 0.1, 200, 10.0)
    assert outcomes[0] == (ffring.LATCH, pytest.approx(math.nan, nan_ok=True))


def test_runs_share_one_transient():
    ring = ring_of(switch_inverter(), 2.5)
    starts = np.array([pattern(1, 0.5, 0.4), pattern(2, 0.5, 0.4)])
    time, voltages = ffring.transient(ring, starts, 0.02, 10)
    assert voltages.shape == (11, 2, 5)
    assert time[-1] == pytest.approx(0.2)
    single = ffring.transient(ring, starts[1], 0.02, 10)[1]
    assert np.allclose(single, voltages[:, 1])


def test_balanced_point_of_an_offset_stage():
    # i = 0.3 - v_in - v_out per unit of drive balances at 0.15 whatever alpha
    voltages = np.linspace(0.0, 1.0, 11)
    unit = ffring.Inverter(voltages, 0.3 - voltages[None, :] - voltages[:, None])
    for alpha in (0.0, 2.5):
        assert ffring.balanced_point(ring_of(unit, alpha)) == pytest.approx(0.15, abs=1e-9)


def test_drive_is_bilinear_in_the_table():
    voltages = np.linspace(-0.2, 1.2, 15)
    unit = ffring.Inverter(voltages, 2.0 - 3.0 * voltages[None, :] + 0.5 * voltages[:, None])
    v_in = np.array([0.013, 0.5, 1.07])
    v_out = np.array([0.99, 0.031, 0.6])
    assert unit.drive(v_in, v_out) == pytest.approx(2.0 - 3.0 * v_in + 0.5 * v_out, rel=1e-12)
    # held at the edge of the table beyond it
    assert unit.drive(1.5, 0.0) == pytest.approx(2.0 - 3.0 * 1.2)


def test_node_currents_take_v_k_minus_1_and_v_k_minus_2():
    voltages = np.linspace(0.0, 1.0, 11)
    direct = ffring.Inverter(voltages, np.tile(voltages, (11, 1)))
    forward = ffring.Inverter(voltages, 10 * np.tile(voltages, (11, 1)))
    nodes = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    currents = ffring.node_currents(ffring.Ring(direct, forward), nodes)
    # node 0 is driven by node 4 directly and by node 3 through the feedforward inverter
    assert currents == pytest.approx([0.4 + 3.0, 0.0 + 4.0, 0.1 + 0.0, 0.2 + 1.0, 0.3 + 2.0])


def test_capacitance_matrix():
    voltages = np.linspace(0.0, 1.0, 3)
    table = np.zeros((3, 3))
    direct = ffring.Inverter(voltages, table, gate_capacitance=1.0, drain_capacitance=2.0, overlap_capacitance=0.5)
    forward = ffring.Inverter(voltages, table, gate_capacitance=3.0, drain_capacitance=4.0, overlap_capacitance=0.25)
    matrix = ffring.capacitance_matrix(ffring.Ring(direct, forward, load=10.0))
    assert matrix[0, 0] == pytest.approx(10.0 + 1.0 + 2.0 + 3.0 + 4.0 + 2 * 0.5 + 2 * 0.25)
    assert [matrix[0, 1], matrix[0, 4]] == [-0.5, -0.5]
    assert [matrix[0, 2], matrix[0, 3]] == [-0.25, -0.25]
    # the overlaps couple nodes and add nothing to ground
    assert matrix.sum(axis=1) == pytest.approx([20.0] * 5)


def test_classify_synthetic_taps():
    time = np.linspace(0.0, 20e-9, 4001)
    frequency = 700e6
    mode_1 = [0.5 + 0.5 * np.sin(2 * np.pi * frequency * time + tap * 2 * np.pi / 5) for tap in range(5)]
    # ph(i+1) leads ph(i) by 2 pi/5 in mode 1
    mode, found = ffring.classify(time, mode_1, 0.5, 0.05)
    assert mode == 1
    assert found == pytest.approx(frequency, rel=1e-3)

    still = [np.full(time.size, value) for value in (0.74, 0.0, 1.08, 0.04, 0.76)]
    assert ffring.classify(time, still, 0.5, 0.05)[0] == ffring.LATCH

    mixed = [0.5 + 0.5 * np.sin(2 * np.pi * frequency * (1 + 0.2 * tap) * time) for tap in range(5)]
    assert ffring.classify(time, mixed, 0.5, 0.05)[0] == 0


def mode_2_taps(time, frequency):
    # ph(i+1) trails ph(i) by 4 pi/5, and every tap rises through 0.5 once a cycle after t = 0
    return [0.5 + 0.5 * np.sin(2 * np.pi * frequency * time + tap * 4 * np.pi / 5) for tap in range(5)]


def test_classify_names_a_slow_mode_with_six_edges():
    time = np.linspace(0.0, 20e-9, 8001)
    frequency = 6.1 / 20e-9
    mode, found = ffring.classify(time, mode_2_taps(time, frequency), 0.5, 0.05)
    assert mode == 2
    assert found == pytest.approx(frequency, rel=1e-3)


def test_classify_calls_a_window_of_five_edges_too_short():
    # 5.1 cycles leave three edges on each tap after the skip, too few to tell a slow mode 2
    # from a ring without a steady mode
    time = np.linspace(0.0, 20e-9, 8001)
    with pytest.raises(ValueError, match="only 5 times in the window, 6 are needed"):
        ffring.classify(time, mode_2_taps(time, 5.1 / 20e-9), 0.5, 0.05)


def test_classify_with_one_tap_standing_still_is_too_short():
    time = np.linspace(0.0, 20e-9, 8001)
    taps = mode_2_taps(time, 700e6)
    taps[3] = np.full(time.size, 0.04)
    with pytest.raises(ValueError, match="only 0 times"):
        ffring.classify(time, taps, 0.5, 0.05)


@pytest.mark.parametrize(
    "voltages, current, match",
    [
        ([0.0, 0.5, 1.0], np.zeros((3, 2)), "output by input"),
        ([0.0, 0.4, 1.0], np.zeros((3, 3)), "equal steps"),
        ([1.0, 0.5, 0.0], np.zeros((3, 3)), "equal steps"),
        ([0.0, 0.5, 1.0], np.full((3, 3), np.nan), "NaN"),
    ],
)
def test_garbled_inverter_table(voltages, current, match):
    with pytest.raises(ValueError, match=match):
        ffring.Inverter(voltages, current)


def test_bad_model_arguments():
    voltages = np.linspace(0.0, 1.0, 3)
    with pytest.raises(ValueError, match="gate_capacitance"):
        ffring.Inverter(voltages, np.zeros((3, 3)), gate_capacitance=-1e-15)
    flat = ffring.Ring(ffring.Inverter(voltages, np.zeros((3, 3))), load=1.0)
    with pytest.raises(ValueError, match="does not invert"):
        ffring.balanced_point(flat)
    with pytest.raises(ValueError, match="5 finite node voltages"):
        ffring.transient(flat, [0.5] * 4, 0.1, 10)
    with pytest.raises(ValueError, match="steps"):
        ffring.transient(flat, [0.5] * 5, 0.1, 0)
    with pytest.raises(ValueError, match="capacitance to ground"):
        ffring.capacitance_matrix(ffring.Ring(ffring.Inverter(voltages, np.zeros((3, 3)))))
