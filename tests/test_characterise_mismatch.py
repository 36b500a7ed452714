import numpy as np
import pytest

from berylpll.characterise import __main__ as characterise
from berylpll.characterise import chain, mismatch, pushing

VDD = 1.8
VRING = 1.1
FREQUENCY = 800e6
PERIOD = 1 / FREQUENCY
CYCLES = 24
EDGE = 40e-12


def edges(offsets, late=None):
    """Rising edges of five taps in mode 1, tap i a fifth of a period after tap i+1, moved by their offsets."""
    taps = [PERIOD * (np.arange(CYCLES) + 1 - tap / 5) + offsets[tap] for tap in range(5)]
    if late is not None:
        tap, shift, cycles = late
        taps[tap][:cycles] += shift
    return taps


def waveform(time, rises, high):
    corners, levels = [], []
    for rise in rises:
        corners += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    return np.interp(time, corners, levels)


def write_record(path, outputs, taps):
    corners = [edge + shift for group in (outputs, taps) for tap in group for edge in tap
               for shift in (-EDGE / 2, EDGE / 2, PERIOD / 2 - EDGE / 2, PERIOD / 2 + EDGE / 2)]
    time = np.union1d(np.linspace(0, (CYCLES + 1) * PERIOD, 20 * CYCLES), corners)
    columns = {"time": time}
    columns.update({f"v(out{tap})": VDD * waveform(time, outputs[tap], PERIOD / 2) for tap in range(5)})
    columns.update({f"v(ph{tap})": VRING * waveform(time, taps[tap], PERIOD / 2) for tap in range(5)})
    lines = [" ".join(columns)] + [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def bench(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* ring_core, extracted by Magic\n.subckt ring_core a b\n.ends\n")
    for name, value in {"CORNER": "tt_27c_1v80", "PROCESS": "tt", "VDD": VDD, "TEMP": 27, "SEED": 7,
                        "DIR": tmp_path, "NETLIST": netlist}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(pushing, "pick_band", lambda vdd: (5, 795e6, VRING))
    monkeypatch.setattr(pushing, "solve_vctrl", lambda vdd, band, f_mid, vring: (0.8474, FREQUENCY, VRING))
    calls = []

    def install(outputs, taps, mode=1, write=True):
        def simulate(circuit, vdd, name, starts, frequency, probes):
            calls.append({"name": name, "starts": starts, "frequency": frequency, "probes": probes})
            if write:
                write_record(tmp_path / f"{name}_{starts[0].label}.data", outputs, taps)
            return [{"mode": mode, "frequency": FREQUENCY, "vring": VRING, "label": starts[0].label}]

        monkeypatch.setattr(chain, "simulate", simulate)
        return calls

    return install


def figure(text, name="spacing_error_ps"):
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1
    return float(values[0])


def test_prints_the_largest_output_spacing_error(bench, capsys):
    offsets = [0.0, 4e-12, -3e-12, 1e-12, 0.0]
    calls = bench(edges(offsets), edges([0.0, 1e-12, 0.0, 0.0, 0.0]))
    assert mismatch.main() == 0
    text = capsys.readouterr().out

    # out(i+1) to out(i) is off by offsets[i] - offsets[i+1]: -4, +7, -4, +1 and 0 ps
    assert figure(text) == pytest.approx(7.0, abs=1e-3)
    assert "# out3 to out2: -4.000 ps (ph3 to ph2: +0.000 ps)" in text
    assert "# out1 to out0: -4.000 ps (ph1 to ph0: -1.000 ps)" in text
    assert "# out2 to out1: +7.000 ps (ph2 to ph1: +1.000 ps)" in text
    assert "extracted ring_core netlist at tt_27c_1v80, mismatch sample 7" in text

    run = calls[0]
    assert all(f"v(out{tap})" in run["probes"] for tap in range(5))
    assert run["starts"][0].settle == mismatch.SETTLE_CYCLES
    assert run["starts"][0].steps == mismatch.STEPS_PER_CYCLE


def test_reads_only_the_settled_cycles(bench, capsys):
    # out2 is 30 ps late in its first five cycles, all inside the settling time
    bench(edges([0.0] * 5, late=(2, 30e-12, 5)), edges([0.0] * 5))
    assert mismatch.main() == 0
    assert figure(capsys.readouterr().out) == pytest.approx(0.0, abs=1e-3)


def test_a_ring_out_of_mode_1_fails(bench, capsys):
    bench(edges([0.0] * 5), edges([0.0] * 5), mode=2)
    assert mismatch.main() == 1
    captured = capsys.readouterr()
    assert "mode 2, not mode 1" in captured.err
    assert "spacing_error_ps" not in captured.out


def test_a_missing_record_fails(bench, capsys):
    bench(edges([0.0] * 5), edges([0.0] * 5), write=False)
    assert mismatch.main() == 1
    captured = capsys.readouterr()
    assert "does not exist" in captured.err
    assert "spacing_error_ps" not in captured.out


def test_outputs_in_the_wrong_order_fail(bench, capsys):
    outputs = edges([0.0] * 5)
    bench(outputs[::-1], edges([0.0] * 5))
    assert mismatch.main() == 1
    assert "not in mode 1" in capsys.readouterr().err


def test_the_bench_is_a_subcommand():
    assert "mismatch" in characterise.SUBCOMMANDS


def test_the_chain_writes_the_extra_probes():
    circuit = chain.netlist(VDD, 5, 0.85)
    start = [chain.running(VRING)]
    written = [line for line in chain.deck(circuit, "deck", start, FREQUENCY, probes=mismatch.PROBES) if line.startswith("wrdata")]
    assert all(f"v(out{tap})" in written[0].split() for tap in range(5))
    default = [line for line in chain.deck(circuit, "deck", start, FREQUENCY) if line.startswith("wrdata")]
    assert default[0].split()[2:] == chain.PROBES + list(chain.SUPPLIES.values())


def test_the_chain_refuses_probes_that_the_analysis_needs():
    with pytest.raises(ValueError, match="v\\(vring\\)"):
        chain.simulate(chain.netlist(VDD, 5, 0.85), VDD, "deck", [chain.running(VRING)], FREQUENCY, probes=mismatch.OUTPUTS)
