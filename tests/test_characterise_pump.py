import pathlib

import numpy as np
import pytest

from berylpll import spice
from berylpll.characterise import pump


class FakePoint:
    def __init__(self, ratio, band):
        self.ratio = ratio
        self.band = band


def test_pump_mismatch_samples_the_header_with_its_own_seeds(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []

    def run_deck(name, body, folder=None, header=None):
        # every sample starts from the nominal operating point that it is given
        assert ".nodeset v(vctrl)=0.9" in body.splitlines()
        text = pathlib.Path(header).read_text()
        seen.append(text)
        seed = int(text.split(".option seed=")[1].split()[0])
        log = tmp_path / f"{name}.log"
        # UP 1 % strong on odd seeds, 1 % weak on even ones
        up = 40.4e-6 if seed % 2 else 39.6e-6
        log.write_text(f"idle_0 = 0\niring_0 = 1e-3\nipump_0 = 4e-5\ndown_0 = -4e-5\nup_0_8 = {up}\n")
        return log

    monkeypatch.setattr(pump.spice, "run_deck", run_deck)
    point = FakePoint(16, 5)
    point.vctrl, point.vring = 0.9, 1.1
    mismatch = pump.pump_mismatch(1.8, point, [".nodeset v(vctrl)=0.9"])
    assert len(seen) == pump.MISMATCH_SAMPLES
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
        pump.pump_mismatch(1.8, point, [])


def test_pump_reference_from_one_pair():
    values = {"up": {0: 30e-6, 8: 40e-6, 15: 49e-6}, "dn": 41e-6}
    current, step = pump.pump_reference(values)
    assert current == pytest.approx(40.5e-6)
    assert step == pytest.approx(19e-6 / (15 * 40.5e-6))


def test_pump_at_points_reads_each_supply_at_its_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = {}

    def operating_starts(name, lines, settings):
        return [[f".nodeset v(vctrl)={index}"] for index in range(len(settings))]

    def run_deck(name, body, folder=None, header=None):
        decks[name] = body
        # UP grows 1 uA a code, DN is 40 uA, and the pair's vctrl shows in the ring current
        vctrl = float(body.split("vhold vctrl 0 ")[1].split()[0])
        codes = [int(word.split("_")[-1]) for word in body.split() if word.startswith('"up_0_')]
        text = f"idle_0 = 0\niring_0 = {vctrl * 1e-3}\nipump_0 = 4e-5\ndown_0 = -4e-5\n"
        text += "".join(f"up_0_{code} = {(32 + code) * 1e-6}\n" for code in codes)
        log = tmp_path / f"{name}.log"
        log.write_text(text)
        return log

    monkeypatch.setattr(pump.spice, "operating_starts", operating_starts)
    monkeypatch.setattr(pump.spice, "run_deck", run_deck)
    points = [FakePoint(16, 5), FakePoint(14, 4)]
    for point, vctrl in zip(points, (0.9, 0.7)):
        point.vctrl, point.vring, point.pump = vctrl, 1.1, {}
    extra = pump.pump_at_points(1.8, {1.71: (8,), 1.8: range(16)}, points, [(0.5, 1.05, (8,)), (0.85, 1.1, (0, 8, 15))])
    assert sorted(points[0].pump) == [1.71, 1.8]
    assert sorted(points[1].pump[1.8]["up"]) == list(range(16))
    assert sorted(points[1].pump[1.71]["up"]) == [8]
    assert points[1].pump[1.8]["iring"] == pytest.approx(0.7e-3)
    assert points[1].start == [".nodeset v(vctrl)=1"]
    assert [sorted(values["up"]) for values in extra] == [[8], [0, 8, 15]]
    assert extra[0]["iring"] == pytest.approx(0.5e-3)
    assert extra[1]["up"][15] == pytest.approx(47e-6)
    # the extra pairs run at the corner's own supply alone
    assert len([name for name in decks if name.startswith("pump_points_1710")]) == 2
    assert len([name for name in decks if name.startswith("pump_points_1800")]) == 4
