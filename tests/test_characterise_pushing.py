import pytest

from berylpll import spice
from berylpll.characterise import pushing

BAND_STEP = 1.12


def ring(base):
    # a ring whose frequency rises 12 % a band and is proportional to vctrl + 1.65 V
    def frequency(band, vctrl):
        return base * BAND_STEP**band * (vctrl + pushing.OFFSET) / (pushing.VMID + pushing.OFFSET)

    return frequency


@pytest.fixture
def calls(monkeypatch):
    record = []

    def install(model):
        def oscillate(name, vdd, band, vctrl, stop=None, settled=None):
            record.append((name, band, vctrl))
            return model(band, vctrl), 1.1

        monkeypatch.setattr(pushing, "oscillate", oscillate)
        return record

    return install


@pytest.mark.parametrize("base, band", [(560e6, 3), (520e6, 4), (780e6, 0), (300e6, 7)])
def test_band_nearest_to_target_at_vmid(calls, base, band):
    calls(ring(base))
    chosen, frequency = pushing.pick_band(1.8)
    model = ring(base)
    assert chosen == band
    assert frequency == pytest.approx(model(band, pushing.VMID))
    nearest = min(range(8), key=lambda b: abs(model(b, pushing.VMID) - pushing.TARGET))
    assert chosen == nearest


def test_band_picks_the_upper_neighbour_when_it_is_nearer(calls):
    # 800 MHz lies just below band 4 at vmid, so band 4 is nearer than band 3
    base = 805e6 / BAND_STEP**4
    calls(ring(base))
    assert pushing.pick_band(1.8)[0] == 4


def test_band_search_runs_at_most_four_points(calls):
    record = calls(ring(560e6))
    pushing.pick_band(1.8)
    assert len(record) <= 4
    assert all(vctrl == pushing.VMID for _, _, vctrl in record)


def test_vctrl_solve_lands_on_target(calls):
    model = ring(560e6)
    calls(model)
    vctrl, frequency, _ = pushing.solve_vctrl(1.8, 3, model(3, pushing.VMID))
    assert frequency == pytest.approx(pushing.TARGET, rel=pushing.TOLERANCE)
    assert model(3, vctrl) == pytest.approx(pushing.TARGET, rel=pushing.TOLERANCE)


def test_vctrl_solve_with_a_bent_ring(calls):
    # a frequency that grows as the square of the current still converges by secant steps
    def model(band, vctrl):
        return 700e6 * ((vctrl + pushing.OFFSET) / (pushing.VMID + pushing.OFFSET)) ** 2

    calls(model)
    vctrl, frequency, _ = pushing.solve_vctrl(1.8, 0, model(0, pushing.VMID))
    assert frequency == pytest.approx(pushing.TARGET, rel=pushing.TOLERANCE)
    assert vctrl > pushing.VMID


def test_vctrl_solve_fails_when_vctrl_has_no_effect(calls):
    calls(lambda band, vctrl: 600e6)
    with pytest.raises(spice.SimulationError):
        pushing.solve_vctrl(1.8, 0, 600e6)
