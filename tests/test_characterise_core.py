import math
import re

import pytest

from berylpll import spice
from berylpll.characterise import chain, core, ring

VDD = 1.8


def source(current, vctrl=0.45, slope=0.0, capacitance=0.8e-12):
    # a v2i sweep that delivers current at 1.1 V and changes by slope per volt of vring
    vring = [0.8, 1.1, 1.5]
    return ring.Source(vctrl, vring, [current * (1 + slope * (value - 1.1)) for value in vring], capacitance)


def drive(line, vring):
    # the bench source's current at a vring, read back from its expression
    expression = line.split("i = ", 1)[1].replace("v(vring)", repr(vring))
    return eval(expression, {"max": max, "min": min})


def test_netlist_drives_the_loaded_ring_from_a_bench_source():
    lines = core.netlist(VDD, 5, 0.8e-3, 0.83e-12)
    assert lines[0] == "vsupply vdd 0 1.8"
    assert lines[2] == "cv2i vring 0 8.3000e-13"
    assert lines[3:] == chain.loaded_ring(VDD, 5)
    assert not any(" v2i" in line or " bias" in line for line in lines)
    assert lines[1].startswith("bv2i vdd vring i = ")


@pytest.mark.parametrize("vring, share", [(0.0, 1.0), (1.1, 1.0), (VDD - core.HEADROOM, 1.0), (VDD - core.HEADROOM / 2, 0.5), (VDD, 0.0), (2.5, 0.0)])
def test_bench_source_gives_out_at_vdd(vring, share):
    line = core.netlist(VDD, 0, 0.8e-3, 0.83e-12)[1]
    assert drive(line, vring) == pytest.approx(0.8e-3 * share, abs=1e-12)


def sources(low=0.8e-3, high=1.13e-3):
    return {"low": source(low), "high": source(high, vctrl=1.25)}


def point(vring, frequency):
    return {"vring": vring, "frequency": frequency, "mode": 1}


def test_guess_starts_band_0_from_the_drive_current():
    vring, frequency = core.guess({}, 0, "low", sources())
    assert vring == ring.VRING_GUESS
    assert frequency == pytest.approx(core.FREQUENCY_PER_AMPERE * 0.8e-3)


def test_guess_scales_band_0_at_the_high_end_by_the_current():
    found = {(0, "low"): point(1.07, 460e6)}
    vring, frequency = core.guess(found, 0, "high", sources())
    assert vring == 1.07
    assert frequency == pytest.approx(460e6 * 1.13 / 0.8)


def test_guess_steps_up_a_band_at_the_low_end():
    found = {(2, "low"): point(1.07, 560e6)}
    vring, frequency = core.guess(found, 3, "low", sources())
    assert vring == 1.07
    assert frequency == pytest.approx(560e6 * ring.BAND_STEP)


def test_guess_keeps_the_band_spacing_of_the_low_end():
    found = {(2, "low"): point(1.07, 560e6), (3, "low"): point(1.07, 700e6), (2, "high"): point(1.14, 730e6)}
    vring, frequency = core.guess(found, 3, "high", sources())
    assert vring == 1.14
    assert frequency == pytest.approx(730e6 * 700 / 560)


def outcome(mode=1, vring=1.1, frequency=600e6, rate=None):
    return {"mode": mode, "vring": vring, "frequency": frequency if mode else math.nan, "rate": rate if rate is not None else frequency}


def test_settled_needs_mode_1_the_frequency_and_the_current():
    flat = source(0.8e-3)
    assert core.settled(outcome(), flat, 0.8e-3, 580e6)
    assert not core.settled(outcome(mode=2), flat, 0.8e-3, 600e6)
    assert not core.settled(outcome(), flat, 0.8e-3, 500e6)
    assert not core.settled(outcome(), flat, 0.79e-3, 600e6)


class Ring:
    """A fake core whose running start ends as told, one outcome a deck."""

    def __init__(self, monkeypatch, *outcomes, others=1):
        self.outcomes = list(outcomes)
        self.others = others
        self.calls = []
        monkeypatch.setattr(chain, "simulate", self.simulate)

    def simulate(self, circuit, vdd, name, starts, frequency, supplies):
        assert supplies == {}
        current = float(re.search(r"i = ([-+.\de]+) \*", circuit[1]).group(1))
        self.calls.append({"name": name, "vring": starts[0].vring, "frequency": frequency, "current": current, "starts": [start.label for start in starts]})
        running = self.outcomes.pop(0) if len(self.outcomes) > 1 else self.outcomes[0]
        return [dict(running, label="running")] + [dict(running, label=start.label, mode=self.others) for start in starts[1:]]


def test_measure_case_runs_every_start_in_one_deck(monkeypatch):
    fake = Ring(monkeypatch, outcome(vring=1.08, frequency=610e6))
    current, results, found = core.measure_case(VDD, 4, "high", source(1.1e-3), 1.1, 600e6)
    assert [call["name"] for call in fake.calls] == ["band4_high"]
    assert fake.calls[0]["starts"] == list(ring.STARTS)
    assert [result["label"] for result in results] == list(ring.STARTS)
    assert current == pytest.approx(1.1e-3)
    assert found == {"vring": 1.08, "frequency": 610e6, "mode": 1}


def test_a_poor_frequency_guess_reruns_the_deck(monkeypatch):
    fake = Ring(monkeypatch, outcome(vring=1.05, frequency=460e6))
    core.measure_case(VDD, 0, "low", source(0.8e-3), 1.1, 400e6)
    assert [call["name"] for call in fake.calls] == ["band0_low", "band0_low_1"]
    assert fake.calls[1]["vring"] == 1.05 and fake.calls[1]["frequency"] == 460e6


def test_the_current_follows_the_vring_that_the_ring_finds(monkeypatch):
    # a v2i whose current rises 10 % a volt, and a ring that settles 0.1 V below the guess
    fake = Ring(monkeypatch, outcome(vring=1.0, frequency=600e6))
    steep = source(1e-3, slope=0.1)
    current, _, _ = core.measure_case(VDD, 2, "low", steep, 1.1, 600e6)
    assert [call["current"] for call in fake.calls] == pytest.approx([1e-3, 0.99e-3])
    assert current == pytest.approx(0.99e-3)


def test_a_record_sized_too_short_reruns_at_the_edge_rate(monkeypatch):
    fake = Ring(monkeypatch, outcome(mode=0, rate=300e6), outcome(frequency=310e6))
    _, results, found = core.measure_case(VDD, 0, "low", source(0.8e-3), 1.1, 450e6, retime=True)
    assert [call["frequency"] for call in fake.calls] == [450e6, 300e6]
    assert results[0]["mode"] == 1 and found["frequency"] == 310e6


def test_a_ring_that_never_settles_is_retimed_once(monkeypatch):
    fake = Ring(monkeypatch, outcome(mode=0, rate=300e6), outcome(mode=0, rate=200e6), others=0)
    _, results, found = core.measure_case(VDD, 0, "low", source(0.8e-3), 1.1, 450e6, retime=True)
    assert [call["frequency"] for call in fake.calls] == [450e6, 300e6]
    # the next band is sized from the guess, not from the edge rate of a ring without a mode
    assert found == {"vring": 1.1, "frequency": 450e6, "mode": 0}


def test_only_a_retimed_case_reruns_at_the_edge_rate(monkeypatch):
    fake = Ring(monkeypatch, outcome(mode=0, rate=300e6), others=0)
    core.measure_case(VDD, 3, "low", source(0.8e-3), 1.1, 600e6)
    assert len(fake.calls) == 1


def test_a_latched_ring_is_reported_once(monkeypatch):
    fake = Ring(monkeypatch, outcome(mode=0, vring=1.6, rate=0.0), others=0)
    _, results, found = core.measure_case(VDD, 3, "low", source(0.8e-3), 1.1, 600e6, retime=True)
    assert len(fake.calls) == 1
    assert {result["mode"] for result in results} == {0}
    assert found == {"vring": 1.1, "frequency": 600e6, "mode": 0}


def test_measure_case_stops_after_its_attempts(monkeypatch):
    fake = Ring(monkeypatch, outcome(frequency=800e6), outcome(frequency=600e6), outcome(frequency=800e6), outcome(frequency=600e6))
    core.measure_case(VDD, 0, "low", source(0.8e-3), 1.1, 700e6)
    assert len(fake.calls) == core.ATTEMPTS


@pytest.fixture
def corner(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* ring_core, extracted by Magic\n.subckt ring_core vring\n.ends\n")
    settings = {"SIGNOFF_CORNER": "tt_27c_1v80", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_NETLIST": str(netlist)}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    schematics = tmp_path / "schematics"
    schematics.mkdir()
    for cell in core.FIXTURES:
        (schematics / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    monkeypatch.setattr(spice, "SCHEMATICS", schematics)
    monkeypatch.setattr(spice, "_fixtures", [])
    drives = sources()
    monkeypatch.setattr(ring, "measure_source", lambda vdd, end: drives[end])


def bands(monkeypatch, others=1):
    # frequency proportional to the current and 12 % up a band, so every guess after the first holds
    def simulate(circuit, vdd, name, starts, frequency, supplies):
        current = float(re.search(r"i = ([-+.\de]+) \*", circuit[1]).group(1))
        band = int(re.match(r"band(\d)", name).group(1))
        actual = 5.6e11 * current * ring.BAND_STEP**band
        results = []
        for start in starts:
            mode = 1 if start.label == "running" else others
            results.append(dict(outcome(mode=mode, vring=1.07, frequency=actual), label=start.label))
        return results

    monkeypatch.setattr(chain, "simulate", simulate)


def test_every_band_end_and_start_prints_its_own_mode(corner, monkeypatch, capsys):
    bands(monkeypatch)
    assert core.main() == 0
    lines = capsys.readouterr().out.splitlines()
    modes = [index for index, line in enumerate(lines) if line.startswith("mode = ")]
    assert len(modes) == len(core.BANDS) * len(core.ENDS) * len(ring.STARTS)
    assert all(lines[index] == "mode = 1" for index in modes)
    comments = [lines[index - 1] for index in modes]
    for band in core.BANDS:
        for end in core.ENDS:
            for description in ring.STARTS.values():
                assert sum(line.startswith(f"# band {band}, {end} end (") and f"from {description}: " in line for line in comments) == 1
    assert all(re.search(r"MHz, vring 1\.070 V$", line) for line in comments)
    assert lines[0] == "# ring_core: extracted ring_core netlist at tt_27c_1v80"
    assert lines[1].startswith("# fixture, schematic: ") and lines[1].endswith("restorer.spice")
    assert lines[-1].startswith("# ngspice cpu time ")
    assert "# band 0 at the low end: 448.0 MHz, vring 1.070 V" in lines


def test_a_ring_off_mode_1_is_printed_and_judged(corner, monkeypatch, capsys):
    bands(monkeypatch, others=2)
    assert core.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines.count("mode = 2") == len(core.BANDS) * len(core.ENDS) * (len(ring.STARTS) - 1)


def test_a_core_without_a_mode_is_run_once_a_case(corner, monkeypatch, capsys):
    calls = []

    def simulate(circuit, vdd, name, starts, frequency, supplies):
        calls.append((name, frequency))
        return [dict(outcome(mode=0, rate=0.3 * frequency), label=start.label) for start in starts]

    monkeypatch.setattr(chain, "simulate", simulate)
    assert core.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines.count("mode = 0") == len(core.BANDS) * len(core.ENDS) * len(ring.STARTS)
    assert [name for name, _ in calls if name.endswith("_1")] == ["band0_low_1"]
    assert len(calls) == len(core.BANDS) * len(core.ENDS) + 1
    # the guesses keep stepping up from the first one
    first = core.FREQUENCY_PER_AMPERE * 0.8e-3
    assert dict(calls)["band3_low"] == pytest.approx(first * ring.BAND_STEP**3)
    assert "# band 0 at the low end: mode 0 from the mode-2 pattern at phase 0" in lines


def test_a_failed_simulation_fails_the_bench(corner, monkeypatch, capsys):
    def simulate(*arguments, **keywords):
        raise spice.SimulationError("band0_low.sp failed")

    monkeypatch.setattr(chain, "simulate", simulate)
    assert core.main() == 1
    assert "core bench failed: band0_low.sp failed" in capsys.readouterr().err
