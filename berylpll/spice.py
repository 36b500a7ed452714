import contextlib
import fcntl
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


class SimulationError(RuntimeError):
    pass


FAILURE_MARKERS = (
    "timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "unable to open",
    "undefined parameter",
    "could not find a valid modelname",
)

NAME_PATTERN = re.compile(r"[A-Za-z_][\w.()\[\]]*")
NUMBER_PATTERN = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(
    rf"^\s*({NAME_PATTERN.pattern})\s*=\s*({NUMBER_PATTERN})(?:\s+(.*))?$"
)
ERROR_LINE = re.compile(r"^\s*(?:Error\b|error:|ERROR\b)")
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*\bfailed!")


def _variable(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise SimulationError(f"environment variable {name} is not set")
    return value


def _number(name):
    text = _variable(name)
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name}={text!r} is not a finite number")
    return value


def _word(name):
    text = _variable(name)
    if not re.fullmatch(r"[\w.+-]+", text):
        raise SimulationError(f"{name}={text!r} is not a plain name")
    return text


def corner():
    return {
        "name": _word("SIGNOFF_CORNER"),
        "process": _word("SIGNOFF_PROCESS"),
        "vdd": _number("SIGNOFF_VDD"),
        "temp": _number("SIGNOFF_TEMP"),
    }


def corner_temperature(name, config="signoff/berylpll.limits.toml"):
    """The temperature of the named corner in the specification's corner table, in C."""
    path = ROOT / config
    if not path.is_file():
        raise SimulationError(f"{path} is missing, so the temperature of corner {name} is unknown")
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        if entry.get("name") == name and "temp" in entry:
            return float(entry["temp"])
    raise SimulationError(f"corner {name} has no temperature in {path}")


def _include(name):
    path = pathlib.Path(_variable(name)).expanduser().resolve()
    if not path.is_file():
        raise SimulationError(f"{name} names {path}, which is not a file")
    if '"' in str(path):
        raise SimulationError(f"{name} path {path} contains a double quote")
    return path


def failure(log_text, limit=3):
    found = []
    for line in log_text.splitlines():
        lowered = line.lower()
        if (
            ERROR_LINE.match(line)
            or lowered.rstrip().endswith("failed!")
            or any(marker in lowered for marker in FAILURE_MARKERS)
        ):
            if line.strip() not in found:
                found.append(line.strip())
    if not found:
        return None
    return " | ".join(found[:limit])


def run_folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".")


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def bus(name, value, width, vdd):
    """dc sources that hold name0, name1, ... at the bits of value"""
    return [f"v{name}{index} {name}{index} 0 {vdd * bit}" for index, bit in enumerate(bits(value, width))]


def control(lines):
    """A .control block run on one thread, writing wrdata with one time column and vector names."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"]


def netlist_path():
    """The run's netlist of leaf cells."""
    return _include("SIGNOFF_NETLIST")


SCHEMATICS = pathlib.Path("build/netlist")
_fixtures = []


def use_fixtures(cells):
    """Include the schematic netlists of cells that a bench uses around the cell under test in every later deck."""
    given = subcircuits(netlist_text())
    for cell in cells:
        if cell in given:
            raise SimulationError(f"{cell} is in the run's netlist already, so it cannot be a fixture")
        path = (SCHEMATICS / f"{cell}.spice").resolve()
        if not path.is_file():
            raise SimulationError(f"the schematic netlist of {cell} ({path}) is missing; run make netlist")
        if path not in _fixtures:
            _fixtures.append(path)


def fixture_paths():
    return list(_fixtures)


def netlist_text():
    return netlist_path().read_text(errors="replace")


EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by\b|SPICE3? file created from (\w+)\.ext", re.M | re.I)


def extracted_cells(text):
    """Cells of a netlist that came from an extracted layout, by the header line that the extraction leaves."""
    cells = []
    for match in EXTRACTED.finditer(text):
        name = (match.group(1) or match.group(2)).lower()
        if name not in cells:
            cells.append(name)
    return cells


def cell_source(cell, text=None):
    """'extracted' when the run's netlist (or text) holds cell from an extracted layout, else 'schematic'."""
    return "extracted" if cell in extracted_cells(netlist_text() if text is None else text) else "schematic"


def netlist_kind(text=None):
    """'schematic', or 'extracted ring_core' and the like when the run's netlist holds extracted cells."""
    cells = extracted_cells(netlist_text() if text is None else text)
    return f"extracted {' and '.join(cells)}" if cells else "schematic"


def logical_lines(text):
    """Lines of a netlist with comments and blank lines dropped and + continuations joined."""
    lines = []
    for raw in text.split("\n"):
        line = "" if raw.lstrip().startswith("*") else raw.rstrip()
        if not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist, by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[1].append(words)
    return found


def element_nodes(words):
    """Nodes of an element line, and for a subcircuit call the name of the subcircuit."""
    kind = words[0][0].lower()
    if kind == "x":
        names = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            names.append(word.lower())
        return names[:-1], names[-1]
    counts = {"m": 4, "q": 3, "j": 3, "e": 4, "g": 4}
    return [word.lower() for word in words[1:1 + counts.get(kind, 2)]], None


def internal_nodes(cells, name, prefix=""):
    """Nodes inside a subcircuit that are none of its ports, with the hierarchical prefix."""
    if name not in cells:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    ports, elements = cells[name]
    nodes = []
    for words in elements:
        connected, child = element_nodes(words)
        for node in connected:
            if node not in ports and node not in ("0", "gnd") and f"{prefix}{node}" not in nodes:
                nodes.append(f"{prefix}{node}")
        if child in cells:
            inner = internal_nodes(cells, child, f"{prefix}{words[0].lower()}.")
            nodes += [node for node in inner if node not in nodes]
    return nodes


def cpu_seconds():
    """CPU time of this process and of every simulator run that it has waited for"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu_time():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s")


def bench_main(name, run, *arguments):
    """Exit code of a command bench: 1, with the reason on stderr, when a simulation fails or its result is refused."""
    try:
        result = run(*arguments)
    except (SimulationError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    return 0 if result is None else int(result)


def header_path():
    """The corner's header of models and options."""
    return _include("SIGNOFF_HEADER")


# one slot a core, machine-wide: the benches run decks side by side within a run, and signoff runs
# one job a core beside them, so without the slots a loaded machine would hold several ngspice
# processes a core, each slower for it, while an idle one would leave cores unused
CORE_SLOTS = pathlib.Path(tempfile.gettempdir()) / "berylpll-ngspice-slots"
SLOT_POLL = 0.2


@contextlib.contextmanager
def core_slot(slots=None, count=None):
    """Hold one of count (the machine's cores) slots in the folder slots while the block runs, waiting for one if all are held."""
    slots = pathlib.Path(slots or CORE_SLOTS)
    count = count or os.cpu_count() or 1
    slots.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(slots / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


def run_deck(name, body, folder=None, header=None):
    """Run a deck on the corner's header, or on header (a sampled copy of it) where given."""
    if not re.fullmatch(r"[\w.+-]+", name):
        raise ValueError(f"deck name {name!r} must be a plain file name")

    if header is None:
        header = _include("SIGNOFF_HEADER")
    else:
        header = pathlib.Path(header).resolve()
        if not header.is_file():
            raise SimulationError(f"header {header} is not a file")
    netlist = _include("SIGNOFF_NETLIST")
    folder = (run_folder() if folder is None else pathlib.Path(folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    lines = [
        f"berylpll {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in _fixtures),
        body.rstrip("\n"),
        ".end",
        "",
    ]
    deck.write_text("\n".join(lines))

    # ngspice buffers its standard output but not its notes on standard error, so a note can
    # land inside an echoed value; stdbuf's line buffering keeps each line whole
    stdbuf = shutil.which("stdbuf")
    if stdbuf is None:
        raise SimulationError(f"stdbuf is not on PATH, so {deck.name} cannot run with line-buffered output")

    # no timeout: the deck's own stop time bounds the run
    try:
        with core_slot(), open(log, "w") as stream:
            result = subprocess.run(
                [stdbuf, "-oL", "ngspice", "-b", deck.name],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=stream,
                stderr=subprocess.STDOUT,
            )
    except OSError as error:
        raise SimulationError(f"cannot run ngspice on {deck}: {error}") from None

    text = log.read_text(errors="replace")
    line = failure(text)
    if line is not None:
        raise SimulationError(f"{deck.name} failed, see {log}: {line}")
    if result.returncode != 0:
        raise SimulationError(
            f"ngspice exited with code {result.returncode} on {deck.name}, see {log}"
        )
    return log


def nodesets(path):
    """The node voltages that ngspice's wrnodev wrote to path, as .nodeset lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"node voltage file {path} was not written")
    found = re.findall(rf"^\.ic\s+(v\([^()\s]+\))\s*=\s*({NUMBER_PATTERN})\s*$", path.read_text(errors="replace"), re.M)
    if not found:
        raise SimulationError(f"{path} holds no node voltages")
    return [f".nodeset {node}={value}" for node, value in found]


def operating_starts(name, lines, settings):
    """.nodeset lines from an operating point of a circuit at each list of alter lines in settings.

    ngspice begins every operating point from its junction guesses, and the v2i then needs
    gmin stepping, which took most of each run. A later deck of the same circuit given these
    nodesets converges straight to the same solution.
    """
    runs = []
    for index, alters in enumerate(settings):
        runs += [*alters, "op", f"wrnodev {name}_{index}.ic"]
    run_deck(name, "\n".join([*lines, *control(runs)]))
    return [nodesets(run_folder() / f"{name}_{index}.ic") for index in range(len(settings))]


def measures(log_path):
    path = pathlib.Path(log_path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot read log {path}: {error}") from None

    values = {}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            values.pop(failed.group(1).lower(), None)
            continue

        match = VALUE_LINE.match(line)
        if not match:
            continue
        # .meas appends "at=" or "targ= trig=" fields, anything else is prose
        rest = match.group(3)
        if rest and not re.match(r"\w+\s*=", rest):
            continue
        value = float(match.group(2))
        if math.isfinite(value):
            values[match.group(1).lower()] = value
    return values


def measure(log_path, name):
    values = measures(log_path)
    key = name.lower()
    if key not in values:
        raise SimulationError(f"no value for {name!r} in {log_path}")
    return values[key]
