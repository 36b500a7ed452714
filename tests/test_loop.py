import math

import pytest

from berylpll.loop import Filter

FILTER = Filter(13.4e3, 33e-12, 1.75e-12)


def test_charge_is_conserved():
    vc1, vctrl = FILTER.step(0.8, 0.9, 40e-6, 1e-9)
    charge = 33e-12 * vc1 + 1.75e-12 * vctrl
    assert charge == pytest.approx(33e-12 * 0.8 + 1.75e-12 * 0.9 + 40e-6 * 1e-9, rel=1e-12)


def test_short_pulse_lands_on_c2():
    # much shorter than R·C2, the pulse charges C2 alone
    vc1, vctrl = FILTER.step(0.85, 0.85, 40e-6, 1e-12)
    assert vctrl - 0.85 == pytest.approx(40e-6 * 1e-12 / 1.75e-12, rel=1e-3)
    assert vc1 == pytest.approx(0.85, abs=1e-9)


def test_steady_current_drop_across_r():
    vc1, vctrl = FILTER.step(0.0, 0.0, 40e-6, 1e-6)
    assert vctrl - vc1 == pytest.approx(40e-6 * 13.4e3 * 33 / 34.75, rel=1e-9)


def test_relaxation_time_constant():
    tau = 13.4e3 * 33e-12 * 1.75e-12 / 34.75e-12
    vc1, vctrl = FILTER.step(0.8, 0.9, 0.0, tau)
    assert vctrl - vc1 == pytest.approx(0.1 * math.exp(-1), rel=1e-9)
    assert FILTER.step(0.8, 0.9, 0.0, 0.0) == pytest.approx((0.8, 0.9), abs=1e-15)


def test_sign_of_current():
    _, up = FILTER.step(0.85, 0.85, 40e-6, 5e-9)
    _, down = FILTER.step(0.85, 0.85, -40e-6, 5e-9)
    assert up > 0.85 > down


@pytest.mark.parametrize("field", ["resistance", "c1", "c2"])
def test_bad_filter(field):
    values = {"resistance": 13.4e3, "c1": 33e-12, "c2": 1.75e-12, field: 0.0}
    with pytest.raises(ValueError):
        Filter(**values)
    with pytest.raises(ValueError):
        FILTER.step(0.8, 0.9, 1e-6, -1e-9)
