import math

import numpy as np
import pytest

from berylpll.characterise import v2i

RISE = 0.1e-6
FALL = RISE + v2i.START + 0.3e-6
SETTLED = 1.0e-3


def start_record(residual, tau=2e-6, step=1e-9):
    # zero until en rises, then the settled current with a residual that decays from the rise
    time = np.arange(0, FALL + 0.5e-6, step)
    current = np.where(time < RISE, 0.0, SETTLED * (1 + residual * np.exp(-(time - RISE) / tau)))
    return time, current


def stop_record(tau, step=1e-9):
    # the running current until en falls, then a decay
    time = np.arange(0, FALL + 0.5e-6, step)
    current = np.where(time < FALL, SETTLED, SETTLED * np.exp(-(np.maximum(time, FALL) - FALL) / tau))
    return time, current


def enable(time, rise=RISE, fall=FALL, vdd=1.8):
    return np.where((time >= rise) & (time < fall), vdd, 0.0)


def test_start_error_reads_the_residual_at_the_end_of_start():
    time, current = start_record(0.1)
    expected = 100 * 0.1 * math.exp(-v2i.START / 2e-6)
    assert v2i.start_error(time, current, RISE, SETTLED, window=3e-9) == pytest.approx(expected, rel=2e-3)


def test_start_error_keeps_its_sign():
    time, current = start_record(-0.1)
    assert v2i.start_error(time, current, RISE, SETTLED) < -1


def test_start_error_follows_the_settled_current():
    # a settled current half as large doubles the reading, a factor that must show
    time, current = start_record(0.0)
    assert v2i.start_error(time, current, RISE, SETTLED) == pytest.approx(0, abs=1e-9)
    assert v2i.start_error(time, current, RISE, SETTLED / 2) == pytest.approx(100)


def test_start_error_is_read_from_the_rise_not_the_record_start():
    time, current = start_record(0.1, tau=1e-6)
    late = v2i.start_error(time, current, RISE, SETTLED)
    early = v2i.start_error(time, current, 0.0, SETTLED)
    assert early > 1.05 * late


def test_off_current_reads_the_decay_after_the_fall():
    time, current = stop_record(0.05e-6)
    expected = 100 * math.exp(-v2i.OFF_DELAY / 0.05e-6)
    assert v2i.off_current(time, current, FALL, SETTLED, window=3e-9) == pytest.approx(expected, rel=0.05)


def test_off_current_of_a_slow_stop_is_large():
    time, current = stop_record(1e-6)
    assert v2i.off_current(time, current, FALL, SETTLED) == pytest.approx(100 * math.exp(-0.2), rel=0.02)


def test_off_current_at_the_rise_instead_of_the_fall_reads_the_running_current():
    # a swapped edge reads the ring still running, so it cannot pass for a stopped one
    time, current = stop_record(0.05e-6)
    assert v2i.off_current(time, current, RISE, SETTLED) == pytest.approx(100)


def test_enable_edges_in_order():
    time = np.arange(0, 5e-6, 1e-9)
    rise, fall = v2i.enable_edges(time, enable(time), 0.9)
    assert rise == pytest.approx(RISE, abs=1e-9)
    assert fall == pytest.approx(FALL, abs=1e-9)


def test_enable_edges_refuse_a_fall_before_the_rise():
    time = np.arange(0, 5e-6, 1e-9)
    inverted = 1.8 - enable(time)
    with pytest.raises(ValueError):
        v2i.enable_edges(time, inverted, 0.9)


def test_enable_edges_refuse_a_missing_fall():
    time = np.arange(0, 5e-6, 1e-9)
    with pytest.raises(ValueError):
        v2i.enable_edges(time, np.where(time >= RISE, 1.8, 0.0), 0.9)


@pytest.mark.parametrize("garble", ["nan", "reversed", "short", "ragged"])
def test_garbled_records_fail(garble):
    time, current = start_record(0.1)
    if garble == "nan":
        current = current.copy()
        current[len(current) // 2] = np.nan
    elif garble == "reversed":
        time = time[::-1]
    elif garble == "short":
        time, current = time[:1], current[:1]
    else:
        current = current[:-3]
    with pytest.raises(ValueError):
        v2i.start_error(time, current, RISE, SETTLED)


def test_a_read_outside_the_record_fails():
    time, current = start_record(0.1)
    keep = time < RISE + 2e-6
    with pytest.raises(ValueError):
        v2i.start_error(time[keep], current[keep], RISE, SETTLED)
    with pytest.raises(ValueError):
        v2i.off_current(time[keep], current[keep], FALL, SETTLED)


@pytest.mark.parametrize("reference", [0.0, -1e-3, float("nan"), float("inf")])
def test_a_settled_current_that_is_no_current_fails(reference):
    time, current = start_record(0.1)
    with pytest.raises(ValueError):
        v2i.start_error(time, current, RISE, reference)
    with pytest.raises(ValueError):
        v2i.off_current(time, current, FALL, reference)


NETLIST = """* two cells
.subckt bias en pref vdd vss
XM1 a en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
.ends
.subckt v2i vctrl en pref vring ipump vdd vss
XM51 fb vctrl net2 vss sky130_fd_pr__nfet_03v3_nvt l=0.9 w=16
XM50 fa xs net1 vss sky130_fd_pr__nfet_03v3_nvt l=0.9
+ w=16 nf=4
XR2 x xs vss sky130_fd_pr__res_high_po W=1 L=192 mult=1 m=1
.ends
"""


def test_probe_copy_breaks_the_loop_at_the_input_gate():
    copy = v2i.probe_copy(NETLIST)
    assert copy[0].split()[:2] == [".subckt", v2i.PROBE_CELL]
    assert copy[0].split()[2:] == "vctrl en pref vring ipump vdd vss".split()
    assert copy[-1] == f".ends {v2i.PROBE_CELL}"
    gate = next(line for line in copy if line.lower().startswith("xm50"))
    assert gate.split()[1:4] == ["fa", "xg", "net1"]
    assert "w=16 nf=4" in gate
    assert "vloop xg xs 0" in copy
    # every other device is copied as it stands, xs still reaching r2
    assert any(line.startswith("XR2 x xs") for line in copy)
    assert not any(line.startswith("XM1 ") for line in copy)


def test_probe_copy_needs_the_input_device():
    with pytest.raises(ValueError):
        v2i.probe_copy(NETLIST.replace("XM50", "XM59"))


def test_probe_copy_needs_xs_on_the_gate():
    with pytest.raises(ValueError):
        v2i.probe_copy(NETLIST.replace("XM50 fa xs", "XM50 fa xg"))


@pytest.mark.parametrize("text", ["", NETLIST.replace(".subckt v2i", ".subckt v2x"), NETLIST + NETLIST,
                                  NETLIST.replace(".ends\n", "", 2).replace(".ends", "")])
def test_probe_copy_needs_one_whole_v2i(text):
    with pytest.raises(ValueError):
        v2i.probe_copy(text)


def test_held_deck_away_from_the_corner_temperature_runs_the_transfer_sweeps_alone():
    whole = v2i.held_deck(1.8)
    transfer = v2i.held_deck(1.8, transfer_only=True)
    assert transfer.count("dc vctrl") == len(v2i.RING_LEVELS)
    assert "dc vring" in whole and "dc vring" not in transfer
    assert "iring_sens_pct_per_pct" in whole and "iring_sens_pct_per_pct" not in transfer
