import math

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
