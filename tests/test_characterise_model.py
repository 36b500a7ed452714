import math

import numpy as np
import pytest

from berylpll.characterise import model


def low_pass(frequency, *poles):
    response = np.full(frequency.shape, 0.07 + 0j)
    for pole in poles:
        response = response / (1 + 1j * frequency / pole)
    return response


def test_fit_one_pole():
    frequency = np.logspace(4, 9, 51)
    poles, departure = model.fit_poles(frequency, low_pass(frequency, 30e6))
    assert poles == pytest.approx((30e6,), rel=1e-3)
    assert departure < 1e-3


def test_fit_keeps_phase_of_two_poles():
    frequency = np.logspace(4, 9, 51)
    poles, _ = model.fit_poles(frequency, low_pass(frequency, 25e6, 60e6))
    fitted = low_pass(frequency, *poles) / 0.07
    exact = low_pass(frequency, 25e6, 60e6) / 0.07
    band = frequency <= model.POLE_FIT_HZ
    assert np.max(np.abs(np.angle(fitted[band] / exact[band]))) < math.radians(0.5)
    # a pole that halves the frequency would show
    assert sum(1 / pole for pole in poles) == pytest.approx(1 / 25e6 + 1 / 60e6, rel=0.05)


def test_fit_refuses_a_lead():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(ValueError):
        model.fit_poles(frequency, 0.07 * (1 + 1j * frequency / 3e6))
    with pytest.raises(ValueError):
        model.fit_poles(frequency, -low_pass(frequency, 30e6))


def test_lock_point_from_two_runs():
    step = model.SLOPE_STEP
    # 250 MHz/V through 790 MHz at 0.85 V, so 800 MHz sits 40 mV higher
    frequency = (790e6 - 250e6 * step, 790e6 + 250e6 * step)
    vring = (1.09 - 0.07 * step, 1.09 + 0.07 * step)
    current = (1.0e-3 - 0.44e-3 * step, 1.0e-3 + 0.44e-3 * step)
    point = model.LockPoint(16, 4, 0.85, frequency, vring, current)
    assert point.kvco == pytest.approx(250e6)
    assert point.vctrl == pytest.approx(0.89)
    assert point.vring == pytest.approx(1.09 + 0.07 * 0.04)
    assert point.current == pytest.approx(1.0e-3 + 0.44e-3 * 0.04)
    assert point.load == pytest.approx(0.07 / 0.44e-3)
    assert point.ring_gain == pytest.approx(250e6 / 0.07)
    with pytest.raises(ValueError):
        model.LockPoint(16, 4, 0.85, frequency[::-1], vring, current)


class FakeBand:
    def __init__(self, number, at_vmid):
        self.number = number
        self.at_vmid = at_vmid

    def f(self, vctrl):
        return self.at_vmid


class FakePoint:
    def __init__(self, ratio, band):
        self.ratio = ratio
        self.band = band


@pytest.mark.parametrize("order", [1, -1])
def test_search_picks_the_band_nearest_at_vmid(order):
    bands = [FakeBand(3, 760e6), FakeBand(4, 812e6), FakeBand(5, 900e6)][::order]
    points = [FakePoint(16, 3), FakePoint(16, 4), FakePoint(14, 4)]
    assert model.searched(bands, points, 16).band == 4
    with pytest.raises(ValueError):
        model.searched(bands, [FakePoint(16, 3)], 16)


def test_supplies_of_the_rows():
    assert model.supplies(1.8) == pytest.approx([1.71, 1.8, 1.89])
    assert model.supplies(1.71) == pytest.approx([1.6245, 1.71, 1.7955, 1.89])
    assert model.supplies(1.89) == pytest.approx([1.71, 1.7955, 1.89, 1.9845])


def test_self_biased_gain_of_a_lock_point():
    step = model.SLOPE_STEP
    # f follows iring to the power 0.9, and iring = 0.5 mA/V (vctrl + 1.2 V)
    current = (0.5e-3 * (0.85 - step + 1.2), 0.5e-3 * (0.85 + step + 1.2))
    frequency = tuple(800e6 * (value / 0.5e-3 / 2.05) ** 0.9 for value in current)
    point = model.LockPoint(16, 4, 0.85, frequency, (1.09, 1.10), current)
    assert point.gamma == pytest.approx(0.9, rel=1e-9)
    assert point.gm == pytest.approx(0.5e-3, rel=1e-9)
    assert point.kvco == pytest.approx(point.gamma * point.gm * 800e6 / point.current, rel=1e-3)


def test_cancelling_codes_take_the_up_current_nearest_the_mismatch():
    point = FakePoint(16, 4)
    # 3 % of code 8 a code
    point.pump = {1.8: {"up": {code: 40e-6 * (1 + 0.03 * (code - 8)) for code in range(16)}, "dn": 40e-6}}
    # 3 sigma of 9 % asks for UP at 1/1.09 and 1/0.91 of code 8
    assert model.cancelling_codes(point, 1.8, 0.03) == [5, 11]
    assert model.cancelling_codes(point, 1.8, 0.0) == [8, 8]


def test_band_sweep_runs_band_0_first_and_each_vctrl_as_a_chain_of_bands(monkeypatch):
    controls = [0.2, 0.45, 0.85, 1.25, 1.6]
    # each band 9% above the last, and 40% across the controls
    truth = {(band, vctrl): (400e6 * 1.09 ** band * (1 + 0.25 * vctrl), 1.0 + 0.05 * vctrl) for band in range(8) for vctrl in controls}
    runs = []

    def oscillate(vdd, band, vctrl, name, vring, frequency):
        runs.append(name)
        if name == "band2_3":
            # guessed from the two bands below at the same vctrl
            assert frequency == pytest.approx(truth[1, 1.25][0] ** 2 / truth[0, 1.25][0])
        value = truth[band, vctrl]
        return {"mode": 1, "frequency": value[0], "vring": value[1]}

    monkeypatch.setattr(model.chain, "oscillate", oscillate)
    frequency, vring = model.band_frequencies(1.8, controls)
    assert runs[:5] == [f"band0_{index}" for index in range(5)]
    # the chains run side by side, so only the set of runs and each chain's order are fixed
    assert sorted(runs[5:]) == sorted(f"band{band}_{index}" for band in range(1, 8) for index in range(5))
    for index in range(5):
        assert [name for name in runs[5:] if name.endswith(f"_{index}")] == [f"band{band}_{index}" for band in range(1, 8)]
    assert frequency[5, 2] == pytest.approx(truth[5, 0.85][0])
    assert vring[7, 4] == pytest.approx(truth[7, 1.6][1])


def test_band_sweep_refuses_a_point_off_mode_1(monkeypatch):
    monkeypatch.setattr(model.chain, "oscillate", lambda vdd, band, vctrl, name, **kwargs: {
        "mode": 2 if (band, vctrl) == (1, 1.25) else 1, "frequency": 600e6, "vring": 1.1})
    with pytest.raises(ValueError, match="band 1 at vctrl 1.250 V runs in mode 2"):
        model.band_frequencies(1.8, [0.2, 0.45, 0.85, 1.25, 1.6])


def test_settle_time_against_the_settled_current():
    time = np.linspace(0, 100e-6, 10001)
    # 5 % high decaying with 20 us, against a settled 1 mA
    current = 1e-3 * (1 + 0.05 * np.exp(-time / 20e-6))
    expected = 20e-6 * math.log(5) - 10e-9
    assert model.settle_time(time, current, 1e-3, 10e-9) == pytest.approx(expected, abs=20e-9)
    # a 40 us record read against its own last sample settles far too early
    assert model.settle_time(time[:4001], current[:4001], current[4000], 10e-9) < 0.75 * expected
    # low by the same amount
    assert model.settle_time(time, 2e-3 - current, 1e-3, 10e-9) == pytest.approx(expected, abs=20e-9)


def test_settle_time_refuses_a_record_that_ends_outside():
    time = np.linspace(0, 10e-6, 101)
    current = 1e-3 * (1 + 0.05 * np.exp(-time / 20e-6))
    with pytest.raises(ValueError, match="still"):
        model.settle_time(time, current, 1e-3, 0)
    with pytest.raises(ValueError):
        model.settle_time(time, current, 0.0, 0)
    with pytest.raises(ValueError):
        model.settle_time(time[::-1], current, 1e-3, 0)
    with pytest.raises(ValueError):
        model.settle_time(time, current[:-1], 1e-3, 0)


def test_fit_filter_takes_the_band_below_its_limit():
    frequency = np.logspace(4, 8, 41)
    exact = model.pll.Filter(13e3, 36e-12, 0.5e-12)
    impedance = model.pll.impedance(exact, frequency)
    # above the limit a negative conductance, as the pump's follower shows, that the fit must leave out
    admittance = 1 / impedance - 1e-20 * frequency ** 2
    fitted, worst, above = model.fit_filter(frequency, 1 / admittance)
    assert fitted.resistance == pytest.approx(13e3, rel=0.01)
    assert fitted.c1 == pytest.approx(36e-12, rel=0.01)
    assert fitted.c2 == pytest.approx(0.5e-12, rel=0.03)
    assert worst < 0.02
    assert above > 0.05
    # C2 doubled shows
    assert model.fit_filter(frequency, model.pll.impedance(model.pll.Filter(13e3, 36e-12, 1e-12), frequency))[0].c2 \
        == pytest.approx(1e-12, rel=0.01)
    with pytest.raises(ValueError):
        model.fit_filter(frequency[-3:], impedance[-3:])


def test_top_wires_on_the_pump_and_v2i_nets():
    wires = model.top_wires(("vctrl", "ipump"))
    assert sorted(line.split()[1] for line in wires) == ["ipump", "vctrl"]
    assert all(line.split()[2] == "0" for line in wires)
    with pytest.raises(ValueError):
        model.top_wires(("vctrl", "nowhere"))
