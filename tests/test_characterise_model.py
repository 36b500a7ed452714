import math
import pathlib

import numpy as np
import pytest

from berylpll import spice
from berylpll.characterise import model

CASES = pathlib.Path(__file__).parent / "cases"


def test_device_noise_splits_flicker():
    raw = model.read_raw(CASES / "noise_devices.raw")
    assert raw["frequency"] == pytest.approx([1e4, 1e5])
    devices = model.device_noise(raw)
    assert set(devices) == {
        "m.xbias.xm30.msky130_fd_pr__nfet_01v8",
        "m.xv2i.xm45.msky130_fd_pr__nfet_01v8",
        "r.xbias.xr2.rsky130_fd_pr__res_high_po",
    }
    flicker, rest = devices["m.xbias.xm30.msky130_fd_pr__nfet_01v8"]
    # the file holds root densities (V/rtHz); the parts add in power
    assert flicker == pytest.approx([16e-14, 0.25e-14])
    assert rest == pytest.approx([25e-14 - 16e-14, 1.69e-14 - 0.25e-14])
    flicker, rest = devices["r.xbias.xr2.rsky130_fd_pr__res_high_po"]
    assert flicker == pytest.approx([0.0, 0.0])
    assert rest == pytest.approx([1e-14, 1e-14])


def test_groups_by_instance():
    devices = model.device_noise(model.read_raw(CASES / "noise_devices.raw"))
    sums = model.grouped(devices, {"bias": "xbias", "v2i": "xv2i"})
    assert sums["bias"] == pytest.approx([25e-14 + 1e-14, 1.69e-14 + 1e-14])
    assert sums["v2i"] == pytest.approx([4e-14, 1e-14])
    with pytest.raises(spice.SimulationError):
        model.grouped(devices, {"pump": "xcp"})


def test_resistors_and_bipolars_in_ngspice_names():
    # ngspice writes onoise_r.NAME_thermal and onoise_q.NAME_ic beside onoise.m.NAME.id
    devices = model.device_noise(model.read_raw(CASES / "noise_devices_ngspice.raw"))
    assert set(devices) == {
        "m.xbias.xm30.msky130_fd_pr__nfet_01v8",
        "r.xv2i.xr1.rbody",
        "q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
        "rring",
    }
    flicker, rest = devices["r.xv2i.xr1.rbody"]
    assert flicker == pytest.approx([0.0, 0.0])
    assert rest == pytest.approx([9e-14, 9e-14])
    flicker, rest = devices["q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40"]
    assert flicker == pytest.approx([1e-14, 1e-14])
    assert rest == pytest.approx([3e-14, 3e-14])
    sums = model.grouped(devices, {"bias": "xbias", "v2i": "xv2i"})
    assert sums["bias"] == pytest.approx([16e-14 + 4e-14, 1e-14 + 4e-14])
    assert sums["v2i"] == pytest.approx([9e-14, 9e-14])


def test_devices_must_add_up(tmp_path):
    text = (CASES / "noise_devices_ngspice.raw").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.replace("\t5.477226e-07", "\t4.0e-07"))
    with pytest.raises(spice.SimulationError):
        model.device_noise(model.read_raw(short))
    orphan = tmp_path / "orphan.raw"
    orphan.write_text(text.replace("onoise_r.xv2i.xr1.rbody_1overf", "onoise_r.xv2i.xr2.rbody_1overf"))
    with pytest.raises(spice.SimulationError):
        model.device_noise(model.read_raw(orphan))


def test_bad_rawfiles(tmp_path):
    with pytest.raises(spice.SimulationError):
        model.read_raw(tmp_path / "absent.raw")
    text = (CASES / "noise_devices.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: text.index("Values:")])
    with pytest.raises(spice.SimulationError):
        model.read_raw(cut)
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(spice.SimulationError):
        model.read_raw(short)
    with pytest.raises(spice.SimulationError):
        model.device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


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


def test_band_sweep_runs_band_0_point_by_point_and_each_later_band_in_one_deck(monkeypatch):
    controls = [0.2, 0.45, 0.85, 1.25, 1.6]
    # each band 9% above the last, and 40% across the controls
    truth = {(band, vctrl): (400e6 * 1.09 ** band * (1 + 0.25 * vctrl), 1.0 + 0.05 * vctrl) for band in range(8) for vctrl in controls}
    singles, decks = [], []

    def oscillate(vdd, band, vctrl, name, vring, frequency):
        singles.append(name)
        value = truth[band, vctrl]
        return {"mode": 1, "frequency": value[0], "vring": value[1]}

    def oscillate_all(vdd, points, name):
        decks.append((name, [point.name for point in points]))
        if name == "band2":
            # guessed from the two bands below at the same vctrl
            assert points[3].frequency == pytest.approx(truth[1, 1.25][0] ** 2 / truth[0, 1.25][0])
        return [{"mode": 1, "frequency": truth[point.band, point.vctrl][0], "vring": truth[point.band, point.vctrl][1]}
                for point in points]

    monkeypatch.setattr(model.chain, "oscillate", oscillate)
    monkeypatch.setattr(model.chain, "oscillate_all", oscillate_all)
    frequency, vring = model.band_frequencies(1.8, controls)
    assert singles == [f"band0_{index}" for index in range(5)]
    assert decks == [(f"band{band}", [f"band{band}_{index}" for index in range(5)]) for band in range(1, 8)]
    assert frequency[5, 2] == pytest.approx(truth[5, 0.85][0])
    assert vring[7, 4] == pytest.approx(truth[7, 1.6][1])


def test_band_sweep_refuses_a_point_off_mode_1(monkeypatch):
    monkeypatch.setattr(model.chain, "oscillate", lambda *args, **kwargs: {"mode": 1, "frequency": 500e6, "vring": 1.1})
    monkeypatch.setattr(model.chain, "oscillate_all", lambda vdd, points, name: [
        {"mode": 2 if index == 3 else 1, "frequency": 600e6, "vring": 1.1} for index, _ in enumerate(points)])
    with pytest.raises(ValueError, match="band 1 at vctrl 1.250 V runs in mode 2"):
        model.band_frequencies(1.8, [0.2, 0.45, 0.85, 1.25, 1.6])


def test_pump_mismatch_samples_the_header_with_its_own_seeds(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []

    def run_deck(name, body, folder=None, header=None):
        text = pathlib.Path(header).read_text()
        seen.append(text)
        seed = int(text.split(".option seed=")[1].split()[0])
        log = tmp_path / f"{name}.log"
        # UP 1 % strong on odd seeds, 1 % weak on even ones
        up = 40.4e-6 if seed % 2 else 39.6e-6
        log.write_text(f"idle_0 = 0\niring_0 = 1e-3\nipump_0 = 4e-5\ndown_0 = -4e-5\nup_0_8 = {up}\n")
        return log

    monkeypatch.setattr(model.spice, "run_deck", run_deck)
    point = FakePoint(16, 5)
    point.vctrl, point.vring = 0.9, 1.1
    mismatch = model.pump_mismatch(1.8, point)
    assert len(seen) == model.MISMATCH_SAMPLES
    assert all("MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text for text in seen)
    assert [int(text.split(".option seed=")[1].split()[0]) for text in seen] == list(range(1, 31))
    assert np.allclose(mismatch, [0.01 if seed % 2 else -0.01 for seed in range(1, 31)])


def test_pump_mismatch_refuses_a_header_without_its_switch(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    point = FakePoint(16, 5)
    point.vctrl, point.vring = 0.9, 1.1
    with pytest.raises(spice.SimulationError):
        model.pump_mismatch(1.8, point)
