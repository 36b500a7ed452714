import math

import numpy as np
import pytest

from berylpll.characterise import chain, ring


def band(f_at_low, rise=0.3):
    # frequency linear in vctrl, rising by the given share across the window
    return [f_at_low * (1 + rise * (v - 0.45) / 0.8) for v in (0.45, 0.85, 1.25)]


def test_operating_point_solves_vctrl():
    frequencies = {3: band(700e6), 4: band(600e6)}
    chosen, vctrl = ring.operating_point(frequencies)
    # band 3 reaches 800 MHz at 0.45 + 0.8 * (800/700 - 1) / 0.3 = 0.831 V
    assert chosen == 3
    assert vctrl == pytest.approx(0.45 + 0.8 * (800 / 700 - 1) / 0.3, abs=1e-6)


@pytest.mark.parametrize("order", [(2, 5), (5, 2)])
def test_operating_point_takes_the_band_nearest_the_middle(order):
    # band 2 reaches 800 MHz at 1.10 V, band 5 at 0.75 V, whichever comes first
    values = {2: band(800e6 / (1 + 0.3 * 0.65 / 0.8)), 5: band(800e6 / (1 + 0.3 * 0.30 / 0.8))}
    frequencies = {key: values[key] for key in order}
    chosen, vctrl = ring.operating_point(frequencies)
    assert chosen == 5
    assert vctrl == pytest.approx(0.75, abs=1e-6)


def test_operating_point_fails_out_of_reach():
    with pytest.raises(ValueError, match="no band reaches"):
        ring.operating_point({0: band(400e6), 1: band(450e6)})


@pytest.mark.parametrize("values", [[600e6, 700e6], [600e6, math.nan, 800e6], [900e6, 800e6, 700e6]])
def test_operating_point_rejects_garbled_bands(values):
    with pytest.raises(ValueError, match="three rising frequencies"):
        ring.operating_point({0: values})


def result(vring, frequency):
    return {"vring": vring, "frequency": frequency}


def test_guesses_start_band_0_from_the_middle_of_the_window():
    results = {(0, "mid"): result(1.10, 500e6)}
    shift, ratio = ring.END_GUESS["low"]
    vring, frequency = ring.guesses(results, 0, "low")
    assert vring == pytest.approx(1.10 + shift)
    assert frequency == pytest.approx(500e6 * ratio)
    assert ring.guesses(results, 0, "high")[1] > 500e6 > frequency


def test_guesses_carry_the_band_below_over():
    results = {
        (2, "mid"): result(1.09, 600e6),
        (2, "high"): result(1.13, 780e6),
        (3, "mid"): result(1.08, 700e6),
    }
    vring, frequency = ring.guesses(results, 3, "high")
    # vring 0.04 V above the middle and the frequency 1.3 times it, as in band 2
    assert vring == pytest.approx(1.12)
    assert frequency == pytest.approx(910e6)


def test_window_starts_cover_every_start_state():
    starts = ring.window_starts(1.1, 800e6)
    labels = [start.label for start in starts]
    assert labels == ["running", "pattern1", "pattern2", "powerup", "kicks"]
    assert set(labels) == set(ring.STARTS)

    powerup = starts[labels.index("powerup")]
    assert powerup.vring == 0.0 and powerup.noise and powerup.taps is None
    # the kicks mimic mode 2, at about half the mode-1 frequency
    assert starts[labels.index("kicks")].kicks == pytest.approx(2.5e-9)

    # the phases lie inside the 2 pi/5 that a rotation of the taps repeats, so no two are the same state
    patterns = [start.taps for start in starts if start.taps is not None]
    assert len(patterns) == 3
    for first in range(3):
        for second in range(first + 1, 3):
            rotations = [np.roll(patterns[second], shift) for shift in range(5)]
            assert min(np.max(np.abs(np.subtract(patterns[first], other))) for other in rotations) > 0.05


def actual(band, vctrl):
    return 600e6 * 1.1**band * (1.3 if vctrl > 1 else 0.85 if vctrl < 0.5 else 1.0)


def test_a_poor_frequency_guess_reruns_the_deck(monkeypatch):
    calls = []

    def run(vdd, band, vctrl, name, starts, frequency):
        calls.append(name)
        return [
            {"label": start.label, "mode": 1, "frequency": actual(band, vctrl), "vring": 1.1, "duty": 50.0}
            for start in starts
        ]

    def oscillate(vdd, band, vctrl, name, vring, frequency):
        calls.append(name)
        return {"label": "running", "mode": 1, "frequency": actual(band, vctrl), "vring": 1.1}

    monkeypatch.setattr(chain, "run", run)
    monkeypatch.setattr(chain, "oscillate", oscillate)
    results = ring.measure_bands(1.8)
    for end, vctrl in ring.CONTROL.items():
        assert [results[(band, end)]["frequency"] for band in ring.BANDS] == pytest.approx([actual(band, vctrl) for band in ring.BANDS])

    # band 0 at the top of the window runs 16 % above its guess and gets a second deck from
    # the first one's vring, and every other guess comes from the band below; band 0 at the
    # bottom starts 30 mV off in vring, which reruns its running start alone
    assert [name for name in calls if name.endswith("_1")] == ["band0_high_1"]
    assert [name for name in calls if name.endswith("_running")] == ["band0_low_running"]


@pytest.mark.parametrize("mode", [0, 2])
def test_a_band_off_mode_1_fails_the_bench(monkeypatch, mode):
    def oscillate(vdd, band, vctrl, name, vring, frequency):
        return {"label": "running", "mode": mode if band == 3 else 1, "frequency": 600e6, "vring": 1.1}

    monkeypatch.setattr(chain, "oscillate", oscillate)
    with pytest.raises(ValueError, match="band 3"):
        ring.measure_bands(1.8)


def test_source_interpolates_the_v2i_sweep():
    source = ring.Source(0.45, [0.8, 1.0, 1.2], [0.75e-3, 0.74e-3, 0.73e-3], 0.9e-12)
    assert source.at(1.1) == pytest.approx(0.735e-3)
    with pytest.raises(ValueError, match="outside the v2i sweep"):
        source.at(1.3)


@pytest.mark.parametrize("current, capacitance", [([0.8e-3, 0.0], 0.9e-12), ([0.8e-3, 0.8e-3], -1e-13)])
def test_source_rejects_a_dead_v2i(current, capacitance):
    with pytest.raises(ValueError, match="no current"):
        ring.Source(0.45, [0.8, 1.5], current, capacitance)


def test_source_deck_uses_the_real_bias_and_v2i():
    lines = ring.source_deck(1.71, 0.85)
    assert "xbias en pref vdd 0 bias" in lines
    assert "xv2i vctrl en pref vring ipump vdd 0 v2i" in lines
    assert "vctrl vctrl 0 0.85" in lines


def test_noise_kick_carries_its_charge():
    line = ring.noise_kick(charge=4e-15)[0]
    points = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    times, currents = np.array(points[0::2]), np.array(points[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(4e-15, rel=1e-6)

