import math

import numpy as np
import pytest

from berylpll import spice
from berylpll.characterise import chain

VDD = 1.8
VRING = 1.1


def record(frequency, lag, stop=40e-9, samples=8000, still=False):
    """Taps of a ring in which ph(i+1) rises lag periods after ph(i), with restored ph0 and steady supplies."""
    time = np.linspace(0, stop, samples)
    data = {"time": time}
    for tap in range(5):
        phase = 2 * math.pi * (frequency * time - lag * tap)
        swing = np.zeros(samples) if still else np.tanh(4 * np.sin(phase))
        data[f"v(ph{tap})"] = VRING / 2 * (1 + swing)
    data["v(out0)"] = VDD / 2 * (1 + (np.zeros(samples) if still else np.tanh(8 * np.sin(2 * math.pi * frequency * time))))
    data["v(vring)"] = np.full(samples, VRING)
    data["i(vsupply)"] = np.full(samples, -1.2e-3)
    data["i(vbias)"] = np.full(samples, -0.1e-3)
    data["i(vtaps)"] = np.full(samples, -0.4e-3)
    return data


def test_analyse_reads_a_mode_1_ring():
    result = chain.analyse(record(700e6, 0.8), VDD, 0.0)
    assert result["mode"] == 1
    assert result["frequency"] == pytest.approx(700e6, rel=1e-4)
    assert result["duty"] == pytest.approx(50.0, abs=0.2)
    assert result["vring"] == pytest.approx(VRING)
    assert result["ring_v2i_power"] == pytest.approx(1.2e-3 * VDD)
    assert result["bias_power"] == pytest.approx(0.1e-3 * VDD)
    assert result["tap_power"] == pytest.approx(0.4e-3 * VDD)


@pytest.mark.parametrize("lag, mode", [(0.8, 1), (0.6, 2), (0.4, 3)])
def test_analyse_tells_the_modes_apart(lag, mode):
    result = chain.analyse(record(600e6, lag), VDD, 0.0)
    assert result["mode"] == mode


def test_a_mode_2_ring_reports_its_own_frequency():
    result = chain.analyse(record(600e6, 0.6), VDD, 0.0)
    assert result["mode"] == 2
    assert result["frequency"] == pytest.approx(600e6, rel=1e-4)


def test_a_still_ring_is_mode_0():
    result = chain.analyse(record(600e6, 0.8, still=True), VDD, 0.0)
    assert result["mode"] == 0
    assert result["rate"] == 0


def test_a_record_short_of_cycles_is_mode_0():
    # four cycles are fewer than the settling cycles that the analysis skips
    result = chain.analyse(record(100e6, 0.8), VDD, 0.0)
    assert result["mode"] == 0
    assert result["rate"] == pytest.approx(100e6, rel=0.3)


def test_analyse_skips_the_settling_cycles():
    data = record(700e6, 0.8)
    # the first ten cycles run in mode 2, then the ring runs in mode 1
    early = data["time"] < 10 / 700e6
    mode2 = record(700e6, 0.6)
    for tap in range(5):
        data[f"v(ph{tap})"][early] = mode2[f"v(ph{tap})"][early]
    assert chain.analyse(data, VDD, 0.0, settle=4)["mode"] == 0
    assert chain.analyse(data, VDD, 0.0, settle=12)["mode"] == 1


def test_analyse_fails_on_a_missing_vector():
    data = record(700e6, 0.8)
    del data["i(vtaps)"]
    with pytest.raises(KeyError):
        chain.analyse(data, VDD, 0.0)


def test_analyse_fails_with_no_samples_after_the_start():
    with pytest.raises(ValueError, match="no samples"):
        chain.analyse(record(700e6, 0.8), VDD, 1e-6)


def test_pattern_is_the_mode_2_pattern():
    values = chain.pattern(1.0, 0.0)
    expected = [0.5 + 0.4 * math.cos(tap * 4 * math.pi / 5) for tap in range(5)]
    assert values == pytest.approx(expected)
    # adjacent taps are 4 pi / 5 apart, so taps 1 and 4 sit at the bottom and 2 and 3 above the middle
    assert values[2] == pytest.approx(values[3]) and values[4] == pytest.approx(values[1])
    assert values[0] > values[2] > values[4]


def test_kicks_fire_in_mode_2_then_mode_3_order():
    times = chain.kick_times(1e-9)
    first = {tap: starts[0] for tap, starts in times.items()}
    # mode 2 has ph(i+1) rising 0.6 T after ph(i), so the taps fire 0, 2, 4, 1, 3 at T/5 apart
    assert sorted(first, key=first.get) == [0, 2, 4, 1, 3]
    assert first[2] - first[0] == pytest.approx(0.2e-9)
    third = {tap: starts[2] for tap, starts in times.items()}
    assert sorted(third, key=third.get) == [0, 3, 1, 4, 2]
    assert chain.kicks_end(1e-9) == pytest.approx(chain.KICK_START + 4e-9 + chain.KICK_WIDTH)


def test_start_forces_five_taps():
    with pytest.raises(ValueError, match="forces 4 taps"):
        chain.Start("broken", VRING, [0.5] * 4)


def test_start_settings_switch_the_fixture():
    forced = chain.Start("pattern", 1.05, chain.pattern(1.05, 0.0)).settings()
    assert "alter vringlevel dc = 1.0500" in forced
    assert "alter vforce dc = 1" in forced and "alter vkick dc = 0" in forced
    free = chain.Start("powerup", 0.0, noise=True).settings()
    assert "alter vforce dc = 0" in free and "alter vnoise dc = 1" in free


def test_deck_sizes_each_run_by_cycles():
    starts = [chain.running(VRING), chain.Start("kicks", VRING, kicks=2e-9)]
    lines = chain.deck(chain.netlist(VDD, 5, 0.85), "deck", starts, 1e9, temperature=125)
    assert lines[0] == ".temp 125"
    assert "vband0 band0 0 1.8" in lines and "vband1 band1 0 0.0" in lines and "vband2 band2 0 1.8" in lines
    runs = [line.split() for line in lines if line.startswith("tran ")]
    assert len(runs) == 2
    step, stop = float(runs[0][1]), float(runs[0][2])
    assert step == pytest.approx(1e-9 / chain.STEPS_PER_CYCLE)
    cycles = chain.SETTLE_CYCLES + chain.MEASURE_CYCLES + 1
    assert stop == pytest.approx(chain.RELEASE + cycles * chain.MARGIN * 1e-9)
    # the kicked run starts counting after its last kick
    assert float(runs[1][2]) == pytest.approx(chain.kicks_end(2e-9) + (chain.MODE_SETTLE_CYCLES + chain.MODE_CYCLES + 1) * chain.MARGIN * 1e-9)
    assert float(runs[1][1]) == pytest.approx(1e-9 / chain.MODE_STEPS_PER_CYCLE)
    assert any(line.startswith("bkick4 ") for line in lines)
    assert not any(line.startswith(".temp") for line in chain.deck(chain.netlist(VDD, 5, 0.85), "deck", starts[:1], 1e9))


def test_check_temperature_reads_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 2)
    chain.check_temperature(log, 125)
    with pytest.raises(spice.SimulationError, match="not -40"):
        chain.check_temperature(log, -40)
    log.write_text("Doing analysis at TEMP = 125.000000\nDoing analysis at TEMP = 27.000000\n")
    with pytest.raises(spice.SimulationError):
        chain.check_temperature(log, 125)
    log.write_text("no analysis\n")
    with pytest.raises(spice.SimulationError, match="unknown"):
        chain.check_temperature(log, 125)


def fake_run(vring_settles, frequency_settles, calls, mode=1):
    def run(vdd, band, vctrl, name, starts, frequency, steps, temperature):
        calls.append((name, starts[0].vring, frequency))
        return [{"mode": mode, "vring": vring_settles, "frequency": frequency_settles if mode else math.nan, "rate": frequency_settles}]

    return run


def test_oscillate_reruns_from_the_vring_it_finds(monkeypatch):
    calls = []
    monkeypatch.setattr(chain, "run", fake_run(1.06, 500e6, calls))
    result = chain.oscillate(VDD, 0, 0.45, "point", vring=1.1, frequency=480e6)
    assert result["frequency"] == 500e6
    assert calls == [("point", 1.1, 480e6), ("point_1", 1.06, 500e6)]


def test_oscillate_keeps_a_good_guess(monkeypatch):
    calls = []
    monkeypatch.setattr(chain, "run", fake_run(1.10, 500e6, calls))
    chain.oscillate(VDD, 0, 0.45, "point", vring=1.105, frequency=490e6)
    assert len(calls) == 1


def test_oscillate_lengthens_a_record_sized_too_short(monkeypatch):
    calls = []
    monkeypatch.setattr(chain, "run", fake_run(1.10, 300e6, calls, mode=0))
    result = chain.oscillate(VDD, 0, 0.45, "point", vring=1.1, frequency=600e6)
    assert result["mode"] == 0
    assert [call[2] for call in calls] == [600e6, 300e6]


def test_frequency_rejects_a_ring_off_mode_1(monkeypatch):
    monkeypatch.setattr(chain, "run", fake_run(1.10, 500e6, [], mode=2))
    with pytest.raises(ValueError, match="mode 2"):
        chain.frequency(VDD, 0, 0.45, "point")


def test_deck_holds_one_kick_train():
    starts = [chain.Start("slow", VRING, kicks=2e-9), chain.Start("fast", VRING, kicks=1e-9)]
    with pytest.raises(ValueError, match="one kick train"):
        chain.deck(chain.netlist(VDD, 0, 0.45), "deck", starts, 1e9)


def test_netlist_feeds_the_loaded_ring_from_the_v2i():
    lines = chain.netlist(VDD, 3, 0.85)
    ring = chain.loaded_ring(VDD, 3)
    assert lines[-len(ring):] == ring
    assert "xv2i vctrl en pref vring ipump vdd 0 v2i" in lines
    assert "xring vring band0 band1 band2 ph0 ph1 ph2 ph3 ph4 vdd 0 ring_core" in ring
    assert sum(line.startswith("xrestore") for line in ring) == 5
    assert not any("v2i" in line or "bias" in line for line in ring)


def test_deck_writes_the_supplies_it_is_given():
    circuit = ["vsupply vdd 0 1.8", *chain.loaded_ring(VDD, 2)]
    lines = chain.deck(circuit, "deck", [chain.running(VRING)], 1e9, supplies={})
    assert [line for line in lines if line.startswith("wrdata")] == [f"wrdata deck_running.data {' '.join(chain.PROBES)}"]
    assert lines[:len(circuit)] == circuit
    every = chain.deck(chain.netlist(VDD, 2, 0.85), "deck", [chain.running(VRING)], 1e9)
    assert [line for line in every if line.startswith("wrdata")][0].endswith("i(vsupply) i(vbias) i(vtaps)")


def test_analyse_reads_only_the_supplies_it_is_given():
    data = record(700e6, 0.8)
    for vector in chain.SUPPLIES.values():
        del data[vector]
    result = chain.analyse(data, VDD, 0.0, supplies={})
    assert result["mode"] == 1
    assert not set(chain.SUPPLIES) & set(result)
