import math
import re

import numpy as np
import pytest

from berylpll import ffring, spice
from berylpll.characterise import alpha

FIGURES = {
    "dn_cgg": 1.5e-15, "dn_cgso": 0.7e-15, "dn_cgdo": 0.74e-15, "dn_capbd": 1.55e-15,
    "dp_cgg": 3.8e-15, "dp_cgso": 0.44e-15, "dp_cgdo": 0.44e-15, "dp_capbd": 2.66e-15,
    "fn_cgg": 7.4e-15, "fn_cgso": 3.7e-15, "fn_cgdo": 3.7e-15, "fn_capbd": 7.7e-15,
    "fp_cgg": 19e-15, "fp_cgso": 2.2e-15, "fp_cgdo": 2.2e-15, "fp_capbd": 13e-15,
}


def sweep(points, direct, forward=None):
    # rows as wrdata writes a 2-d dc sweep: the input inside the output
    grid = np.linspace(-0.1, 1.2, points)
    inputs = np.tile(grid, points)
    outputs = np.repeat(grid, points)
    data = {"time": inputs, "v(in)": inputs.copy(), "v(out)": outputs}
    total = direct(inputs, outputs)
    if forward is not None:
        data["i(vsense)"] = forward(inputs, outputs)
        total = total + data["i(vsense)"]
    data["i(vout)"] = total
    return grid, data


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


def test_table_deck_sweeps_one_grid_past_both_rails():
    lines = alpha.table_deck(2.5, 1.1)
    sweep_line = next(line for line in lines if line.startswith("dc "))
    fields = sweep_line.split()
    start, stop, step = (float(value) for value in fields[2:5])
    assert fields[1] == "vin" and fields[5] == "vout"
    assert fields[6:9] == fields[2:5]
    assert start == pytest.approx(-alpha.TABLE_MARGIN)
    assert math.floor((stop - start) / step) + 1 == alpha.TABLE_POINTS
    assert start + (alpha.TABLE_POINTS - 1) * step == pytest.approx(1.1 + alpha.TABLE_MARGIN, abs=1e-5)
    assert "vsense outf out 0" in lines
    widths = sorted(float(re.search(r"W=([\d.]+)", line).group(1)) for line in lines if line.startswith("xf"))
    assert widths == [pytest.approx(13.5), pytest.approx(27.0)]
    assert sum(line.startswith("xdn") for line in lines) == alpha.DIRECT_UNITS


def test_table_deck_of_the_plain_ring_has_no_feedforward_inverter():
    lines = alpha.table_deck(0.0, 1.1)
    assert not any(line.startswith(("xf", "vsense")) for line in lines)
    assert "i(vsense)" not in " ".join(lines)


def test_read_tables_splits_the_feedforward_current():
    grid, data = sweep(7, lambda v_in, v_out: 1e-4 * (0.5 - v_in) - 1e-6 * v_out, lambda v_in, v_out: 3e-4 * (0.6 - v_in))
    found, direct, forward = alpha.read_tables(data, points=7)
    assert found == pytest.approx(grid)
    # row is the output voltage, column the input voltage
    assert direct[6, 0] == pytest.approx(1e-4 * (0.5 + 0.1) - 1e-6 * 1.2)
    assert direct[0, 6] == pytest.approx(1e-4 * (0.5 - 1.2) + 1e-6 * 0.1)
    assert forward[2, 3] == pytest.approx(3e-4 * (0.6 - grid[3]))


def test_read_tables_of_the_plain_ring():
    _, data = sweep(5, lambda v_in, v_out: 1e-4 * (0.5 - v_in))
    assert alpha.read_tables(data, points=5)[2] is None


def test_read_tables_rejects_a_short_sweep():
    _, data = sweep(7, lambda v_in, v_out: v_in)
    short = {name: values[:-1] for name, values in data.items()}
    with pytest.raises(ValueError, match="48 points, 49 expected"):
        alpha.read_tables(short, points=7)


def test_read_tables_rejects_a_missing_current():
    _, data = sweep(7, lambda v_in, v_out: v_in)
    del data["i(vout)"]
    with pytest.raises(ValueError, match="no i\\(vout\\)"):
        alpha.read_tables(data, points=7)


def test_read_tables_rejects_the_other_sweep_order():
    _, data = sweep(7, lambda v_in, v_out: v_in)
    data["v(in)"], data["v(out)"] = data["v(out)"], data["v(in)"]
    with pytest.raises(ValueError, match="one grid"):
        alpha.read_tables(data, points=7)


def test_device_figures_read_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value:e}\n" for name, value in FIGURES.items()))
    assert alpha.device_figures(log, ["dn", "dp", "fn", "fp"]) == pytest.approx(FIGURES)
    assert set(alpha.device_figures(log, ["dn", "dp"])) == {name for name in FIGURES if name.startswith("d")}


def test_device_figures_missing_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value:e}\n" for name, value in FIGURES.items() if name != "fp_cgdo"))
    with pytest.raises(spice.SimulationError, match="fp_cgdo"):
        alpha.device_figures(log, ["dn", "dp", "fn", "fp"])


def test_model_ring_takes_the_device_capacitances():
    grid = np.linspace(0.0, 1.0, 3)
    table = np.array([[1.0, 0.0, -1.0]] * 3)
    model = alpha.model_ring(2.5, grid, table, 2.5 * table, FIGURES)
    # the direct inverter is DIRECT_UNITS pairs, the feedforward inverter one wide pair
    assert model.direct.gate_capacitance == pytest.approx(2 * (1.5 + 0.7 + 3.8 + 0.44) * 1e-15)
    assert model.direct.drain_capacitance == pytest.approx(2 * (1.55 + 2.66) * 1e-15)
    assert model.direct.overlap_capacitance == pytest.approx(2 * (0.74 + 0.44) * 1e-15)
    assert model.feedforward.gate_capacitance == pytest.approx((7.4 + 3.7 + 19 + 2.2) * 1e-15)
    assert model.feedforward.overlap_capacitance == pytest.approx((3.7 + 2.2) * 1e-15)
    assert model.load == pytest.approx(3.5 * alpha.NODE_LOAD)
    assert alpha.model_ring(0.0, grid, table, None, FIGURES).feedforward is None


def test_model_starts_put_the_kick_on_ph0():
    grid = np.linspace(0.0, 1.0, 11)
    table = 0.6 - grid[None, :] - 0.2 * grid[:, None]
    model = alpha.model_ring(2.5, grid, table, 2.5 * table, FIGURES)
    pattern = alpha.pattern_values(1.1)
    starts = alpha.model_starts(model, pattern)
    assert starts[1] == pytest.approx(pattern)
    charge = ffring.capacitance_matrix(model) @ (starts[0] - 0.5)
    assert charge == pytest.approx([alpha.START_CHARGE, 0, 0, 0, 0], abs=1e-20)


def test_pattern_values_are_the_mode_2_pattern():
    values = alpha.pattern_values(1.0)
    assert values[0] == pytest.approx(0.5 + 0.4 * math.cos(0.4 * math.pi))
    assert values[1] == pytest.approx(0.5 + 0.4 * math.cos(0.8 * math.pi + 0.4 * math.pi))


@pytest.mark.parametrize(
    "bench, predicted, expected",
    [
        ([(1, 7e8), (1, 7e8)], [(1, 8e8), (1, 8e8)], True),
        ([(ffring.LATCH, math.nan)] * 2, [(ffring.LATCH, math.nan)] * 2, True),
        ([(0, math.nan)] * 2, [(0, math.nan)] * 2, True),
        ([(ffring.LATCH, math.nan)] * 2, [(0, math.nan)] * 2, False),
        ([(0, math.nan)] * 2, [(ffring.LATCH, math.nan)] * 2, False),
        ([(1, 7e8), (2, 3e8)], [(1, 8e8), (1, 8e8)], False),
        ([(1, 7e8), (1, 7e8)], [(2, 3e8), (1, 8e8)], False),
    ],
)
def test_matches(bench, predicted, expected):
    assert alpha.matches(bench, predicted) is expected


def test_matches_needs_a_model_run_for_every_bench_run():
    with pytest.raises(ValueError, match="2 bench runs against 1 model runs"):
        alpha.matches([(1, 7e8)] * 2, [(1, 7e8)])


def test_speed_ratios():
    plain = ((2, 500e6), (2, 520e6))
    measured, expected = alpha.speed_ratios((1, 740e6), (1, 750e6), plain)
    assert measured == pytest.approx(1.48)
    assert expected == pytest.approx(750 / 520)
    assert alpha.speed_ratios((ffring.LATCH, math.nan), (ffring.LATCH, math.nan), plain) is None
    assert alpha.speed_ratios((0, math.nan), (0, math.nan), plain) is None
    assert alpha.speed_ratios((1, 740e6), (3, 300e6), plain) is None


def test_describe():
    assert alpha.describe((ffring.LATCH, math.nan)) == "latched"
    assert alpha.describe((0, math.nan)) == "no steady mode"
    assert alpha.describe((1, 730.8e6)) == "mode 1 at 730.8 MHz"


def test_schedule_counts_periods_of_the_held_point():
    timing = alpha.schedule(625e6)
    assert timing.step == pytest.approx(16e-12)
    assert timing.steps == 9600
    assert timing.settled == pytest.approx(32 * 1.6e-9)
    assert timing.stop == pytest.approx(96 * 1.6e-9)
    assert alpha.schedule(1250e6).stop == pytest.approx(timing.stop / 2)


@pytest.mark.parametrize("frequency", [0.0, -625e6, math.nan, math.inf])
def test_schedule_rejects_a_bad_frequency(frequency):
    with pytest.raises(ValueError, match="must be positive"):
        alpha.schedule(frequency)


def test_control_runs_the_schedule():
    lines = alpha.control("run", alpha.schedule(625e6))
    assert "tran 1.6000e-11 1.5360e-07 0 1.6000e-11" in lines
    assert "op" not in lines


def test_judged_window_names_a_mode_at_a_tenth_of_the_held_frequency():
    # at ss_125c_1v71 the ring runs mode 2 at 0.23 of the held frequency at alpha 0.3, and the
    # judged window must still hold six edges of a mode twice as slow as that
    held = 625e6
    timing = alpha.schedule(held)
    time = timing.settled + timing.step * np.arange(alpha.JUDGE_PERIODS * alpha.STEPS_PER_PERIOD + 1)
    frequency = 0.1 * held
    taps = [0.55 + 0.5 * np.sin(2 * np.pi * frequency * time + tap * 4 * np.pi / 5) for tap in range(5)]
    mode, found = ffring.classify(time, taps, 0.55, 0.05)
    assert mode == 2
    assert found == pytest.approx(frequency, rel=1e-3)


def test_resolved_needs_50_steps_a_cycle():
    outcome = (1, 1.2e9)
    assert alpha.resolved(outcome, 16e-12, "the bench") == outcome
    with pytest.raises(ValueError, match="the model runs at 1300.0 MHz, under 50 steps of 16.0 ps"):
        alpha.resolved((1, 1.3e9), 16e-12, "the model")
    assert alpha.resolved((ffring.LATCH, math.nan), 1e-9, "the bench")[0] == ffring.LATCH
    assert alpha.resolved((0, math.nan), 1e-9, "the bench")[0] == 0
