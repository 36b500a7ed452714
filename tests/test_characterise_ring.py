import math
import re

import numpy as np
import pytest

from berylpll.characterise import alpha, ring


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


def test_pattern_start_is_the_mode_2_pattern():
    line = ring.pattern_start(1.0, 0.0)[0]
    values = [float(value) for value in re.findall(r"=([-\d.]+)", line)]
    expected = [0.5 + 0.4 * math.cos(tap * 4 * math.pi / 5) for tap in range(5)]
    assert values == pytest.approx(expected, abs=1e-4)
    # adjacent taps are 4 pi / 5 apart, so taps 1 and 4 sit at the bottom and 2 and 3 above the middle
    assert values[0] > values[2] == values[3] > values[4] == values[1]


def test_kicks_fire_in_mode_2_then_mode_3_order():
    lines = ring.kick_sources(1e-9)
    first = {}
    for line in lines:
        tap = int(re.match(r"ikick(\d)", line).group(1))
        points = [float(value) for value in re.findall(r"([-\d.e+]+) ", line.split("pwl(")[1])]
        first[tap] = points[2]
    # mode 2 has ph(i+1) rising 0.6 T after ph(i), so the taps fire 0, 2, 4, 1, 3 at T/5 apart
    assert sorted(first, key=first.get) == [0, 2, 4, 1, 3]
    assert first[2] - first[0] == pytest.approx(0.2e-9, rel=1e-3)


def test_source_interpolates_the_v2i_sweep():
    source = ring.Source(0.45, [0.8, 1.0, 1.2], [0.75e-3, 0.74e-3, 0.73e-3], 0.9e-12)
    assert source.at(1.1) == pytest.approx(0.735e-3)
    with pytest.raises(ValueError, match="outside the v2i sweep"):
        source.at(1.3)


@pytest.mark.parametrize("current, capacitance", [([0.8e-3, 0.0], 0.9e-12), ([0.8e-3, 0.8e-3], -1e-13)])
def test_source_rejects_a_dead_v2i(current, capacitance):
    with pytest.raises(ValueError, match="no current"):
        ring.Source(0.45, [0.8, 1.5], current, capacitance)


def test_fixture_feeds_the_v2i_current_and_capacitance():
    source = ring.Source(1.25, [0.8, 1.5], [1.2e-3, 1.2e-3], 0.85e-12)
    lines = ring.fixture(1.8, 5, source, 1.2e-3, ramp=False)
    assert "iring 0 vring 0.0012" in lines
    assert "csource vring 0 8.5000e-13" in lines
    assert [line for line in lines if line.startswith("vband")] == ["vband0 band0 0 1.8", "vband1 band1 0 0.0", "vband2 band2 0 1.8"]


def test_source_deck_uses_the_real_bias_and_v2i():
    lines = ring.source_deck(1.71, 0.85)
    assert "xbias en nbias pref vdd 0 bias" in lines
    assert "xv2i vctrl en pref vring vdd 0 v2i" in lines
    assert "vctrl vctrl 0 0.85" in lines


def test_stage_gain_reads_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: bench\nstage_gain = 1.219339e+01\n")
    assert alpha.stage_gain(log) == pytest.approx(12.19339)


def test_stage_gain_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: bench\n")
    with pytest.raises(Exception, match="no stage gain"):
        alpha.stage_gain(log)


def test_alpha_ring_scales_the_node_load():
    for value in (0.0, 2.5):
        loads = [line for line in alpha.bench_ring(value) if line.startswith("cload")]
        assert len(loads) == 5
        assert float(loads[0].split()[-1]) == pytest.approx(alpha.NODE_LOAD * (1 + value))
    assert not any(line.startswith("xfn") for line in alpha.bench_ring(0.0))
    widths = [float(re.search(r"W=([\d.]+)", line).group(1)) for line in alpha.bench_ring(2.5) if line.startswith("xfn0")]
    assert widths == [pytest.approx(2.5 * alpha.DIRECT_UNITS * alpha.UNIT_N)]
    assert np.isclose(alpha.RING_ALPHA, 2.5)
