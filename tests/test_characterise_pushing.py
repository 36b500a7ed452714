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
        def oscillate(name, vdd, band, vctrl, guess=None, steps=None):
            record.append((name, band, vctrl, guess))
            return model(band, vctrl), 1.1

        monkeypatch.setattr(pushing, "oscillate", oscillate)
        return record

    return install


@pytest.mark.parametrize("base, band", [(560e6, 3), (520e6, 4), (780e6, 0), (300e6, 7)])
def test_band_nearest_to_target_at_vmid(calls, base, band):
    calls(ring(base))
    chosen, frequency, vring = pushing.pick_band(1.8)
    model = ring(base)
    assert vring == 1.1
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
    assert all(vctrl == pushing.VMID for _, _, vctrl, _ in record)


def test_band_search_guesses_from_the_last_band(calls):
    # each run is sized from the band before it, scaled by the usual step between bands
    record = calls(ring(560e6))
    pushing.pick_band(1.8)
    (_, first, _, first_guess), (_, second, _, second_guess) = record[:2]
    assert first == 4 and second in (2, 6)
    assert second_guess[1] == pytest.approx(ring(560e6)(4, pushing.VMID) * pushing.BAND_STEP ** (second - 4))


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


@pytest.mark.parametrize("gain", [0.2, -0.2])
def test_supply_runs_report_the_larger_side(monkeypatch, capsys, gain):
    # 0.2 %/% on the low side, 0.1 %/% on the high side, either sign
    def oscillate(name, vdd, band, vctrl, guess=None, steps=None):
        shift = vdd / 1.8 - 1
        factor = 1 + gain * shift * (1 if shift < 0 else 0.5)
        return 800e6 * factor * (vctrl + pushing.OFFSET) / (pushing.VMID + pushing.OFFSET) * 1.12 ** (band - 4), 1.1

    runs = []

    def record(*args, **kwargs):
        runs.append((args, kwargs))
        return oscillate(*args, **kwargs)

    monkeypatch.setattr(pushing, "oscillate", record)
    monkeypatch.setattr(pushing.spice, "corner", lambda: {"vdd": 1.8})
    pushing.run()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("#"))
    assert float(printed["sensitivity_pct_per_pct"]) == pytest.approx(0.2, rel=1e-3)
    assert int(printed["band"]) == 4
    supply = [args for args, kwargs in runs if args[0].startswith("supply")]
    assert [args[1] for args in supply] == pytest.approx([1.8, 1.782, 1.818])
    assert all(args[5] == pushing.SUPPLY_STEPS for args in supply)


def test_garbled_supply_figures_fail(monkeypatch):
    monkeypatch.setattr(pushing, "oscillate", lambda *args, **kwargs: (float("nan"), 1.1))
    monkeypatch.setattr(pushing.spice, "corner", lambda: {"vdd": 1.8})
    assert pushing.main() == 1
