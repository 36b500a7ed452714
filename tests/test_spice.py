import pathlib
import shutil
import subprocess

import pytest

from berylpll import spice

CASES = pathlib.Path(__file__).parent / "cases"

DIVIDER = """\
.subckt divider top out bottom
r1 top out 1k
r2 out bottom 2k
.ends
"""

BENCH = """\
v1 in 0 pulse(0 {vdd} 1n 0.1n 0.1n 5n 10n)
x1 in out 0 divider
.tran 0.1n 10n
.meas tran vout max v(out)
.meas tran trise trig v(in) val='0.1*vdd' rise=1 targ v(in) val='0.9*vdd' rise=1
"""


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(DIVIDER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def test_run_deck_measures_divider(signoff_files):
    log = spice.run_deck("divider", BENCH)
    assert log == signoff_files / "run" / "divider.log"

    deck = (signoff_files / "run" / "divider.sp").read_text().splitlines()
    assert deck[0] == "berylpll divider"
    assert deck[1] == f'.include "{signoff_files / "header.spice"}"'
    assert deck[2] == f'.include "{signoff_files / "netlist.spice"}"'
    assert deck[-1] == ".end"

    assert spice.measure(log, "vout") == pytest.approx(1.2, rel=1e-6)
    assert spice.measure(log, "TRISE") == pytest.approx(80e-12, rel=1e-3)


def test_run_deck_refuses_to_run_without_stdbuf(signoff_files, monkeypatch):
    # a PATH that holds ngspice alone
    bin_folder = signoff_files / "bin"
    bin_folder.mkdir()
    ngspice = shutil.which("ngspice")
    assert ngspice is not None
    (bin_folder / "ngspice").symlink_to(ngspice)
    monkeypatch.setenv("PATH", str(bin_folder))
    with pytest.raises(spice.SimulationError, match="stdbuf"):
        spice.run_deck("divider", BENCH)
    assert not (signoff_files / "run" / "divider.log").exists()


def test_run_deck_runs_ngspice_under_stdbuf(signoff_files, monkeypatch):
    commands = []
    real = subprocess.run

    def spy(command, **options):
        commands.append(command)
        return real(command, **options)

    monkeypatch.setattr(spice.subprocess, "run", spy)
    spice.run_deck("divider", BENCH)
    assert [pathlib.Path(commands[0][0]).name, *commands[0][1:]] == ["stdbuf", "-oL", "ngspice", "-b", "divider.sp"]


def test_run_deck_in_given_folder(signoff_files):
    log = spice.run_deck("divider", BENCH, folder=signoff_files / "elsewhere")
    assert log.parent == signoff_files / "elsewhere"
    assert log.is_file()


def test_run_deck_raises_on_bad_line(signoff_files):
    with pytest.raises(spice.SimulationError, match=r"Undefined parameter \[nope\]"):
        spice.run_deck("bad_line", BENCH + "r9 out 0 {nope}\n")


def test_run_deck_raises_on_failed_measure(signoff_files):
    body = BENCH + ".meas tran tnever when v(out)=1.5 rise=1\n"
    with pytest.raises(spice.SimulationError, match="tnever"):
        spice.run_deck("failed_measure", body)


def test_run_deck_needs_header(signoff_files, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER is not set"):
        spice.run_deck("divider", BENCH)
    monkeypatch.setenv("SIGNOFF_HEADER", str(signoff_files / "absent.spice"))
    with pytest.raises(spice.SimulationError, match="not a file"):
        spice.run_deck("divider", BENCH)


def test_measures_drop_failed_measure():
    log = CASES / "ngspice_failed_measure.log"
    values = spice.measures(log)
    assert values == pytest.approx({"vmax": 1.2, "trise": 6.666667e-10})
    with pytest.raises(spice.SimulationError, match="tnever"):
        spice.measure(log, "tnever")


def test_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_125c_1v71")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert spice.corner() == {"name": "ss_125c_1v71", "process": "ss", "vdd": 1.71, "temp": 125.0}

    monkeypatch.setenv("SIGNOFF_VDD", "1.71V")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDD='1.71V' is not a number"):
        spice.corner()
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_TEMP is not set"):
        spice.corner()


def test_bus_drives_each_bit_low_first():
    assert spice.bus("trim", 6, 4, 1.8) == [
        "vtrim0 trim0 0 0.0", "vtrim1 trim1 0 1.8", "vtrim2 trim2 0 1.8", "vtrim3 trim3 0 0.0",
    ]
    assert spice.bus("band", 7, 3, 1.0) == ["vband0 band0 0 1.0", "vband1 band1 0 1.0", "vband2 band2 0 1.0"]


NESTED = """* nested cells
.subckt child a b vss
XM1 a inner vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as=0.29
C1 inner vss 1f
.ends
.subckt top in out vdd vss
x1 in mid vss child
XM2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
R1 out tail vss sky130_fd_pr__res_high_po W=1 L=2
.ends
"""


def test_internal_nodes_of_nested_cells():
    cells = spice.subcircuits(NESTED)
    assert cells["top"][0] == ["in", "out", "vdd", "vss"]
    assert spice.internal_nodes(cells, "top") == ["mid", "x1.inner", "tail"]
    with pytest.raises(ValueError):
        spice.internal_nodes(cells, "missing")


def test_netlist_text_reads_the_runs_netlist(signoff_files):
    assert "subckt divider" in spice.netlist_text()
    assert spice.subcircuits(spice.netlist_text())["divider"][0] == ["top", "out", "bottom"]


def test_control_runs_on_one_thread():
    lines = spice.control(["run"])
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "set num_threads=1" in lines and lines.index("run") == len(lines) - 2


def test_netlist_kind_names_extracted_cells(signoff_files):
    extracted = "* The cells of bench ring\n* ring_core, extracted by Magic\n.subckt ring_core vring vss\n.ends\n"
    assert spice.extracted_cells(extracted) == ["ring_core"]
    assert spice.netlist_kind(extracted) == "extracted ring_core"
    assert spice.netlist_kind("** sch_path: /x/ring_core.sch\n.subckt ring_core vring vss\n.ends\n") == "schematic"
    assert spice.netlist_kind() == "schematic"


def test_fixtures_are_included_after_the_runs_netlist(signoff_files, monkeypatch):
    schematics = signoff_files / "schematics"
    schematics.mkdir()
    (schematics / "halver.spice").write_text(".subckt halver top out\nr1 top out 1k\nr2 out 0 1k\n.ends\n")
    monkeypatch.setattr(spice, "SCHEMATICS", schematics)
    monkeypatch.setattr(spice, "_fixtures", [])

    spice.use_fixtures(["halver"])
    spice.run_deck("fixture", BENCH + "x2 in half halver\n")
    deck = (signoff_files / "run" / "fixture.sp").read_text().splitlines()
    assert deck[3] == f'.include "{schematics / "halver.spice"}"'
    assert spice.fixture_paths() == [schematics / "halver.spice"]

    with pytest.raises(spice.SimulationError, match="already"):
        spice.use_fixtures(["divider"])
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.use_fixtures(["absent"])


def test_bench_main_turns_a_failure_into_exit_code_1(capsys):
    def failing():
        raise spice.SimulationError("deck.sp failed")

    assert spice.bench_main("demo", failing) == 1
    assert capsys.readouterr().err.strip() == "demo bench failed: deck.sp failed"
    assert spice.bench_main("demo", lambda: None) == 0
    assert spice.bench_main("demo", lambda value: value, 1) == 1


def test_cell_source_reads_the_extraction_header(signoff_files):
    extracted = "* ring_core, extracted by Magic\n.subckt ring_core vring vss\n.ends\n"
    assert spice.cell_source("ring_core", extracted) == "extracted"
    assert spice.cell_source("restorer", extracted) == "schematic"
    assert spice.cell_source("ring_core") == "schematic"


def test_nodesets_from_a_wrnodev_file(tmp_path):
    path = tmp_path / "start.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: t\n* Recorded at simulation time: 0\n"
                    ".ic v(vdd) = 1.8\n.ic v(xv2i.pf) = 0.547123\n.ic v(x1.y) = -2.5e-05\n")
    assert spice.nodesets(path) == [".nodeset v(vdd)=1.8", ".nodeset v(xv2i.pf)=0.547123", ".nodeset v(x1.y)=-2.5e-05"]
    with pytest.raises(spice.SimulationError):
        spice.nodesets(tmp_path / "absent.ic")
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8V?\n")
    with pytest.raises(spice.SimulationError):
        spice.nodesets(path)


def test_operating_starts_give_the_solution_of_each_setting(signoff_files):
    lines = ["vin in 0 1", "x1 in out 0 divider"]
    starts = spice.operating_starts("starts", lines, [[], ["alter vin dc = 3"]])
    values = [dict(line.split()[1].split("=") for line in start) for start in starts]
    assert float(values[0]["v(out)"]) == pytest.approx(2 / 3, rel=1e-5)
    assert float(values[1]["v(out)"]) == pytest.approx(2, rel=1e-5)


def test_corner_temperature_reads_the_corner_table(tmp_path):
    assert spice.corner_temperature("ss_125c_1v71") == 125.0
    assert spice.corner_temperature("ff_m40c_1v89") == -40.0
    with pytest.raises(spice.SimulationError, match="corner nokit_27c has no temperature"):
        spice.corner_temperature("nokit_27c")
    with pytest.raises(spice.SimulationError, match="is missing"):
        spice.corner_temperature("tt_27c_1v80", config=str(tmp_path / "absent.toml"))


def test_core_slots_hold_at_most_one_run_a_core(tmp_path):
    import threading

    held = []
    with spice.core_slot(tmp_path, 2) as first, spice.core_slot(tmp_path, 2) as second:
        assert {first, second} == {0, 1}
        def third():
            with spice.core_slot(tmp_path, 2) as index:
                held.append(index)

        waiter = threading.Thread(target=third)
        waiter.start()
        waiter.join(0.5)
        assert waiter.is_alive() and not held
    waiter.join(2)
    assert held and held[0] in (0, 1)
