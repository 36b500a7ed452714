import math

import pytest

from berylpll.characterise import chain, drift


def table(base, step=1.12):
    return {band: base * step**band for band in range(8)}


@pytest.mark.parametrize("base, target, band", [(560e6, 800e6, 3), (520e6, 800e6, 4), (780e6, 800e6, 0), (300e6, 600e6, 6)])
def test_search_finds_the_band_nearest_at_vmid(base, target, band):
    values = table(base)
    assert drift.search(values, target) == band
    assert band == min(values, key=lambda key: abs(values[key] - target))


@pytest.mark.parametrize("below, above, chosen", [(790e6, 900e6, 3), (700e6, 805e6, 4)])
def test_search_takes_the_nearer_neighbour_either_side(below, above, chosen):
    values = {0: 400e6, 1: 500e6, 2: 600e6, 3: below, 4: above, 5: 1000e6, 6: 1100e6, 7: 1200e6}
    assert drift.search(values, 800e6) == chosen


def test_search_is_blind_to_the_order_of_the_table():
    values = table(560e6)
    assert drift.search(dict(reversed(list(values.items()))), 700e6) == drift.search(values, 700e6)


@pytest.mark.parametrize(
    "values, message",
    [
        ({**table(500e6), 3: math.nan}, "positive numbers"),
        ({**table(500e6), 3: -1.0}, "positive numbers"),
        ({**table(500e6), 5: 400e6}, "do not rise"),
    ],
)
def test_search_rejects_a_garbled_table(values, message):
    with pytest.raises(ValueError, match=message):
        drift.search(values, 800e6)


def test_search_fails_on_a_missing_band():
    values = table(500e6)
    del values[6]
    with pytest.raises(KeyError):
        drift.search(values, 800e6)


def test_secant_lands_on_a_straight_line():
    # 200 MHz/V through 700 MHz at 0.85 V reaches 800 MHz at 1.35 V
    points = [(0.85, 700e6), (0.95, 720e6)]
    assert drift.secant(points, 800e6, 0.2, 1.6) == pytest.approx(1.35)
    assert drift.secant(points, 600e6, 0.2, 1.6) == pytest.approx(0.35)


def test_secant_stays_inside_the_reach():
    points = [(0.85, 700e6), (0.95, 720e6)]
    assert drift.secant(points, 1000e6, 0.2, 1.6) == 1.6
    assert drift.secant(points, 100e6, 0.2, 1.6) == 0.2


@pytest.mark.parametrize("points, message", [([(0.85, 700e6), (0.95, 700e6)], "does not move"), ([(0.85, 720e6), (0.95, 700e6)], "falls"), ([(0.85, math.nan), (0.95, 700e6)], "not finite")])
def test_secant_rejects_garbled_points(points, message):
    with pytest.raises(ValueError, match=message):
        drift.secant(points, 800e6, 0.2, 1.6)


def fake_ring(monkeypatch, per_volt=300e6, at_vmid=800e6, curve=0.0):
    runs = []

    def oscillate(vdd, band, vctrl, name, vring, frequency, temperature=None):
        runs.append((vctrl, temperature, name))
        value = at_vmid + per_volt * (vctrl - drift.VMID) + curve * (vctrl - drift.VMID) ** 2
        return {"mode": 1, "frequency": value, "vring": 1.1}

    monkeypatch.setattr(chain, "oscillate", oscillate)
    return runs


@pytest.mark.parametrize("target, expected", [(700e6, 0.85 - 100 / 300), (920e6, 0.85 + 120 / 300)])
def test_solve_finds_the_vctrl_of_the_target(monkeypatch, target, expected):
    runs = fake_ring(monkeypatch, curve=150e6)
    vctrl = drift.solve(1.8, 4, target, 125.0, (800e6, 1.1))
    line = 800e6 + 300e6 * (vctrl - 0.85) + 150e6 * (vctrl - 0.85) ** 2
    assert line == pytest.approx(target, rel=drift.TOLERANCE)
    assert abs(vctrl - expected) < 0.1
    assert all(temperature == 125.0 for _, temperature, _ in runs)
    assert len({name for _, _, name in runs}) == len(runs)


def test_solve_fails_out_of_reach(monkeypatch):
    fake_ring(monkeypatch, per_volt=50e6)
    with pytest.raises(ValueError, match="does not reach"):
        drift.solve(1.8, 4, 1200e6, -40.0, (800e6, 1.1))


def test_solve_fails_off_mode_1(monkeypatch):
    monkeypatch.setattr(chain, "oscillate", lambda *args, **kwargs: {"mode": 2, "frequency": 400e6, "vring": 1.1})
    with pytest.raises(ValueError, match="mode 2"):
        drift.solve(1.8, 4, 800e6, -40.0, (800e6, 1.1))


def test_bench_prints_one_vctrl_for_each_ratio_and_direction(monkeypatch, capsys):
    # the ring runs 5 % faster cold than hot, so a band found cold needs more vctrl hot
    def oscillate(vdd, band, vctrl, name, vring, frequency, temperature=None):
        value = 500e6 * 1.12**band * (1 + 0.3 * (vctrl - 0.85)) * (1.025 if temperature < 0 else 0.975)
        return {"mode": 1, "frequency": value, "vring": 1.1}

    monkeypatch.setattr(chain, "oscillate", oscillate)
    monkeypatch.setattr(drift.spice, "corner", lambda: {"vdd": 1.8})
    assert drift.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("vctrl_v = ")]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert len(values) == 2 * len(drift.TARGETS)
    cold_found, hot_found = values[:3], values[3:]
    # a band found cold runs slower hot and needs more vctrl, and the other way round
    assert min(cold_found) > 0.85 > max(hot_found)
    # cold, band 4 runs at 806.8 MHz at vmid and is the nearest to 800 MHz, and hot it
    # reaches 800 MHz where 500 MHz * 1.12**4 * 0.975 * (1 + 0.3 (v - 0.85)) = 800 MHz
    expected = 0.85 + (800e6 / (500e6 * 1.12**4 * 0.975) - 1) / 0.3
    assert values[2] == pytest.approx(expected, abs=0.002)
