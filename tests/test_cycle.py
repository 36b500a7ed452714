import json
import pathlib

import numpy as np
import pytest

from berylpll.cycle import CycleModel, Parameters, load_parameters

FIRST_CUT = pathlib.Path(__file__).parent / "cases" / "model_first_cut.json"
FITTED = pathlib.Path(__file__).parent / "cases" / "model_typical.json"
PERIOD = 20e-9


def data(**changes):
    values = json.loads(FIRST_CUT.read_text())
    values.update(changes)
    return values


def quiet_pump():
    # no net charge at zero phase error, so a locked loop sits at zero error
    values = data()
    values["net_charge"]["coulomb"] = [[0.0] * 16 for _ in values["net_charge"]["vctrl"]]
    return Parameters(values)


def locked_model(parameters, ratio=16, band=4, offset=0.0):
    vctrl = parameters.vctrl_for(band, ratio * 50e6) + offset
    return CycleModel(parameters, ratio=ratio, vctrl=vctrl, band=band)


# parameter file

def test_fitted_file_reads():
    # the file that the logic bench runs on: a model bench fit at the typical corner
    p = load_parameters(FITTED)
    assert "characterise model" in p.source
    # generated, so it names its generator and the run, never a scratch folder
    assert "tools/model_typical.py" in p.source and "--corner tt_27c_1v80" in p.source
    assert "/tmp" not in p.source and "/work/" not in p.source
    # the filter as the pump sees it, with the capacitance beside the lpf in C2
    assert 0.2e-12 < json.loads(FITTED.read_text())["filter"]["c2"] < 0.35e-12
    assert p.frequency(5, 0.85) == pytest.approx(792.39e6, rel=1e-5)
    assert p.vctrl_for(5, 800e6) == pytest.approx(0.880, abs=0.005)
    # the pump follows the ring current, so it runs stronger at the top of the window
    assert p.dn_current(1.25) > 1.1 * p.dn_current(0.85)
    assert 30e-6 < p.up_current(8) == p.pump_current < 45e-6
    assert p.net_charge(0.85, 0) < 0 < p.net_charge(0.85, 15)


def test_first_cut_file_reads():
    p = load_parameters(FIRST_CUT)
    assert p.frequency(4, 0.45) == pytest.approx(692e6)
    assert p.frequency(4, 0.85) == pytest.approx(791.5e6)
    assert p.frequency(0, 0.0) == pytest.approx(428.7e6)
    assert p.frequency(7, 1.8) == pytest.approx(1427.7e6)
    assert p.net_charge(0.85, 8) == pytest.approx(1.0e-15)
    assert p.net_charge(0.9, 8) == pytest.approx(0.935e-15)
    assert p.net_charge(0.85, 5) - p.net_charge(0.85, 4) == pytest.approx(0.41e-15)


def test_pump_follows_its_curve_in_vctrl():
    curve = {"band": 4, "vctrl": [0.2, 0.85, 1.6], "up": [30e-6, 40e-6, 44e-6], "dn": [30e-6, 40e-6, 52e-6]}
    p = Parameters(data(pump_curve=curve))
    assert p.dn_current(0.85) == pytest.approx(p.pump_current)
    assert p.dn_current(1.6) == pytest.approx(p.pump_current * 1.3)
    # UP loses its headroom at the top of vctrl
    assert p.up_current(8, 1.6) == pytest.approx(p.pump_current * 1.1)
    assert p.up_current(15, 0.2) == pytest.approx(p.pump_current * 0.75 * (1 + 7 * p.trim_step))
    # without a curve the pump is the fixed one of the first release
    assert load_parameters(FIRST_CUT).dn_current(1.25) == pytest.approx(32e-6)
    for bad in ({"vctrl": [0.9, 1.6], "up": [4e-5, 5e-5], "dn": [4e-5, 5e-5]},
                {"vctrl": [0.2, 1.6], "up": [0.0, 4e-5], "dn": [4e-5, 5e-5]},
                {"vctrl": [0.2, 1.6], "up": [4e-5], "dn": [4e-5, 5e-5]},
                {"vctrl": [0.2, 1.6], "current": [4e-5, 5e-5]}, [1, 2]):
        with pytest.raises(ValueError):
            Parameters(data(pump_curve=bad))


def test_pump_current_moves_with_vctrl_in_acquisition():
    curve = {"band": 4, "vctrl": [0.2, 0.85, 1.6], "up": [20e-6, 40e-6, 60e-6], "dn": [20e-6, 40e-6, 60e-6]}
    for vctrl, share in ((0.525, 30 / 40), (1.225, 50 / 40)):
        model = CycleModel(Parameters(data(pump_curve=curve)), vctrl=vctrl, band=4)
        model.dn_since = 0.0
        assert model._current() == pytest.approx(-32e-6 * share, rel=1e-6)
        model.dn_since, model.up_since = None, 0.0
        assert model._current() == pytest.approx(32e-6 * share, rel=1e-6)


def test_trim_scales_up_current_only():
    p = load_parameters(FIRST_CUT)
    assert p.up_current(8) == pytest.approx(32e-6)
    assert p.up_current(0) == pytest.approx(32e-6 * 0.76)
    assert p.up_current(15) == pytest.approx(32e-6 * 1.21)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        load_parameters(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(FIRST_CUT.read_text()[:400])
    with pytest.raises(ValueError, match="not JSON"):
        load_parameters(path)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("pump_current"), "pump_current is missing"),
    (lambda d: d.update(source=""), "source"),
    (lambda d: d.update(vmid="0.85"), "not a number"),
    (lambda d: d.update(slip_threshold=0.0), "slip_threshold"),
    (lambda d: d["bands"].pop(), "8 bands"),
    (lambda d: d["bands"][3]["vctrl"].reverse(), "not strictly increasing"),
    (lambda d: d["bands"][5].update(vctrl=[0.45, 0.85, 1.25], frequency=[771e6, 881.5e6, 992e6]), "cover"),
    (lambda d: d["net_charge"].update(code=list(range(15))), "code"),
    (lambda d: d["net_charge"]["coulomb"][2].pop(), "16 values"),
    (lambda d: d["filter"].update(c1=-33e-12), "c1"),
])
def test_bad_parameters_fail(change, message):
    values = data()
    change(values)
    with pytest.raises(ValueError, match=message):
        Parameters(values)


# loop behaviour

def test_locked_loop_stays_put():
    model = locked_model(quiet_pump())
    vctrl = model.vctrl
    for _ in range(200):
        model.cycle()
    # half a cycle more, since the last fb edge ties with the last reference edge
    model.advance(model.time + PERIOD / 2)
    errors = np.array([comparison.error for comparison in model.comparisons])
    assert len(model.fb_edges) == 200
    assert errors.size == 200
    assert np.max(np.abs(errors)) < 1e-13
    assert model.vctrl == pytest.approx(vctrl, abs=1e-6)


@pytest.mark.parametrize("offset", [-0.02, 0.02])
def test_frequency_error_pulls_back(offset):
    p = quiet_pump()
    model = locked_model(p, offset=offset)
    target = p.vctrl_for(4, 800e6)
    frequency = model.ring_frequency
    model.cycle()
    model.cycle()
    first = model.comparisons[0].error
    assert first == pytest.approx(PERIOD * (800e6 / frequency - 1), rel=0.02)
    assert np.sign(first) == -np.sign(offset)

    for _ in range(10):
        model.cycle()
    assert abs(model.charge_voltage - target) < 0.8 * abs(offset)
    for _ in range(400):
        model.cycle()
    assert model.vctrl == pytest.approx(target, abs=1e-3)
    assert abs(model.comparisons[-1].error) < 1e-12


def test_net_charge_holds_fb_early():
    p = load_parameters(FIRST_CUT)
    model = locked_model(p)
    for _ in range(600):
        model.cycle()
    expected = -p.net_charge(model.vctrl, 8) / p.pump_current
    assert expected == pytest.approx(-30e-12, rel=0.1)
    assert model.comparisons[-1].error == pytest.approx(expected, rel=0.03)
    assert model.early


@pytest.mark.parametrize("ratio, frequency, count", [(16, 900e6, 36), (12, 900e6, 48), (16, 700e6, 28)])
def test_count_at_known_frequency(ratio, frequency, count):
    p = load_parameters(FIRST_CUT)
    model = CycleModel(p, ratio=ratio, vctrl=p.vctrl_for(4, frequency), band=4, phase=0.5)
    model.set_controls(cp_en=False)
    edges = sum(len(model.cycle()) for _ in range(32))
    assert edges == count
    assert model.vctrl == pytest.approx(p.vctrl_for(4, frequency), abs=1e-12)


def test_force_holds_vmid():
    p = load_parameters(FIRST_CUT)
    model = CycleModel(p, vctrl=0.2, band=4)
    model.set_controls(force=True)
    assert model.vctrl == model.vc1 == pytest.approx(0.85)
    for _ in range(20):
        model.cycle()
    assert model.vctrl == model.vc1 == pytest.approx(0.85)
    assert model.ring_frequency == pytest.approx(791.5e6)


def test_stopped_reference_runs_dn_until_cp_en_falls():
    p = quiet_pump()
    model = locked_model(p)
    for _ in range(20):
        model.cycle()
    model.advance(model.time + PERIOD / 2)
    held = model.charge_voltage
    first = model.cycle(reference=False)
    assert len(first) == 1 and model.dn_since == first[0]
    second = model.advance(model.time + PERIOD)
    assert second is not None

    # the watchdog drops cp_en on the second fb edge without a reference edge
    pumping = second - first[0]
    assert pumping == pytest.approx(PERIOD, rel=0.1)
    assert model.charge_voltage - held == pytest.approx(-32e-6 * pumping / 34.75e-12, rel=1e-3)
    model.set_controls(cp_en=False)
    stopped = model.charge_voltage
    for _ in range(5):
        model.cycle(reference=False)
    assert model.charge_voltage == pytest.approx(stopped, abs=1e-9)
    assert -20.5e-3 < stopped - held < -18e-3


def test_divider_reset_holds_fb():
    p = load_parameters(FIRST_CUT)
    model = locked_model(p)
    model.set_controls(div_rst=True, cp_en=False)
    assert sum(len(model.cycle()) for _ in range(10)) == 0
    released = model.time
    model.set_controls(div_rst=False)
    first = model.cycle()[0]
    assert first - released == pytest.approx(1 / model.ring_frequency, rel=1e-3)


def test_ring_waits_for_start_time():
    p = load_parameters(FIRST_CUT)
    model = locked_model(p)
    model.set_controls(en=False, cp_en=False)
    model.cycle()
    model.set_controls(en=True)
    enabled = model.time
    edges = []
    for _ in range(60):
        edges += model.cycle()
    assert edges[0] - enabled == pytest.approx(1e-6 + 1 / 50e6, rel=1e-3)


@pytest.mark.parametrize("error, early, slip", [
    (2e-12, True, False), (4e-12, False, False), (-2e-12, True, False),
    (0.9e-9, False, False), (1.1e-9, False, True), (-1.1e-9, True, True),
])
def test_early_and_slip(error, early, slip):
    # the reference edge is moved so that the fb edge of a locked loop lands error after it
    model = locked_model(quiet_pump())
    model.set_controls(cp_en=False)
    model.cycle(period=PERIOD - error)
    model.cycle(period=2e-9 + max(error, 0))
    comparison = model.comparisons[0]
    assert comparison.error == pytest.approx(error, abs=1e-15)
    assert (comparison.early, comparison.slip) == (early, slip)


def test_bad_controls():
    model = CycleModel(load_parameters(FIRST_CUT))
    with pytest.raises(ValueError):
        model.set_controls(band=8)
    with pytest.raises(ValueError):
        model.set_controls(trim=16)
    with pytest.raises(ValueError):
        model.set_controls(ratio=15)
    with pytest.raises(ValueError):
        model.advance(-1e-9)
