#!/usr/bin/env python3
import argparse
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "berylpll_ctrl"
GATE_TOP = "berylpll_ctrl_gate"
READ_PORT = "read_data"
ADDRESS_PORT = "address"
TIME_LIMIT = 120

VIEWS = ("rtl", "gate")
BITS = re.compile(r"^(\d+)(?::(\d+))?$")
REGISTER = re.compile(r"^([A-Z][A-Z0-9_]*), address (\d+)\b")
UNKNOWN = re.compile(r"^unknown (rtl|gate) (output|flop) (\d+) (.+)$")
KNOWN_EARLY = re.compile(r"^known before reset (rtl|gate) flop (\d+)$")
SNAPSHOT = re.compile(r"^reset (\w+) (\d+) ([01xz]+) ([01xz]+)$")
SAMPLES = re.compile(r"^samples = (\d+)$", re.MULTILINE)


class Failure(Exception):
    pass


def run(command, log, cwd):
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=cwd, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise Failure(f"missing tool {command[0]}")
    except subprocess.TimeoutExpired:
        raise Failure(f"{command[0]} timed out after {TIME_LIMIT} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
        raise Failure(f"{command[0]} exited with {done.returncode}, log in {log}"
                      + (f" ({errors[0]})" if errors else ""))
    return done.stdout


# datasheet tables

def sections(text):
    found, title = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            title = line[3:].strip()
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def tables(lines):
    """(line number of the header, header cells, rows of cells) of each markdown table"""
    found, start = [], None
    for number, line in enumerate([*lines, ""]):
        if line.startswith("|"):
            if start is None:
                start = number
            continue
        if start is not None:
            rows = [[cell.strip() for cell in row.strip().strip("|").split("|")] for row in lines[start:number]]
            if len(rows) < 3 or not all(re.fullmatch(r":?-+:?", cell) for cell in rows[1]):
                raise Failure(f"cannot read the table at '{lines[start]}'")
            if any(len(row) != len(rows[0]) for row in rows):
                raise Failure(f"ragged table at '{lines[start]}'")
            found.append((start, rows[0], rows[2:]))
            start = None
    return found


def column(header, name, where):
    if name not in header:
        raise Failure(f"no {name} column in the {where} table")
    return header.index(name)


def binary(value, width, where):
    if not re.fullmatch(r"[01]+", value) or len(value) != width:
        raise Failure(f"cannot read the reset value '{value}' of {where} as {width} binary digits")
    return value


def pin_resets(section):
    """reset value of each pin of berylpll_ctrl that the Pins tables give one for"""
    found = {}
    pin_tables = tables(section)
    if not pin_tables:
        raise Failure("no table in the Pins section of the datasheet")
    for _, header, rows in pin_tables:
        name_column = column(header, TOP if TOP in header else "Pin", "pins")
        reset_column = column(header, "Reset", "pins")
        for row in rows:
            value = row[reset_column]
            if not value:
                continue
            for name in row[name_column].split(","):
                width = 1
                match = re.fullmatch(r"([a-z_][a-z0-9_]*)(?:\[(\d+):(\d+)\])?", name.strip())
                if not match:
                    raise Failure(f"cannot read the pin name '{name.strip()}'")
                if match[2]:
                    width = abs(int(match[2]) - int(match[3])) + 1
                found[match[1]] = binary(value, width, f"pin {match[1]}")
    return found


def register_resets(section):
    """{address: (register, [(low bit, high bit, field, reset value)])} from the Registers section"""
    found = {}
    register_tables = tables(section)
    for number, line in enumerate(section):
        match = REGISTER.match(line)
        if not match:
            continue
        name, address = match[1], int(match[2])
        following = [table for table in register_tables if table[0] > number]
        if not following:
            raise Failure(f"no table after '{line}'")
        _, header, rows = following[0]
        bits_column = column(header, "Bits", name)
        field_column = column(header, "Field", name)
        reset_column = column(header, "Reset", name)
        fields = []
        for row in rows:
            bits = BITS.match(row[bits_column])
            field = re.match(r"[a-z_][a-z0-9_]*", row[field_column])
            if not bits or not field:
                raise Failure(f"cannot read the row '{' | '.join(row)}' of {name}")
            high = int(bits[1])
            low = int(bits[2]) if bits[2] else high
            where = f"{name}.{field[0]}"
            fields.append((low, high, field[0], binary(row[reset_column], high - low + 1, where)))
        if address in found:
            raise Failure(f"address {address} given to both {found[address][0]} and {name}")
        found[address] = (name, fields)
    if not found:
        raise Failure("no register table in the Registers section of the datasheet")
    return found


def datasheet():
    text = (ROOT / "doc/datasheet.md").read_text()
    parts = sections(text)
    for title in ("Pins", "Registers"):
        if title not in parts:
            raise Failure(f"no {title} section in the datasheet")
    return pin_resets(parts["Pins"]), register_resets(parts["Registers"])


# flip-flops and ports from Yosys

def bit_names(module):
    """{net bit: [(wire, index or None)]} over the named wires of a module"""
    names = {}
    for wire, net in module["netnames"].items():
        if net["hide_name"]:
            continue
        width = len(net["bits"])
        for position, bit in enumerate(net["bits"]):
            index = net.get("offset", 0) + (width - 1 - position if net.get("upto") else position)
            names.setdefault(bit, []).append((wire, None if width == 1 else index))
    return names


def flop_bits(module, preferred=()):
    """(cell, wire, index) of every bit that a cell with a Q output holds"""
    names = bit_names(module)
    found = []
    for cell, content in sorted(module["cells"].items()):
        if content["type"].startswith("$mem"):
            raise Failure(f"memory {cell} has no probe")
        if "Q" not in content["connections"]:
            continue
        scope = ".".join(part.lstrip("\\") for part in cell.removeprefix("$flatten").split(".")[:-1])
        for bit in content["connections"]["Q"]:
            candidates = names.get(bit)
            if not candidates:
                raise Failure(f"flip-flop {cell} drives a bit with no name to probe")
            candidates.sort(key=lambda name: (name[0] not in preferred, name[0].rpartition(".")[0] != scope,
                                              name[0].count("."), name[0]))
            found.append((cell, *candidates[0]))
    return found


def output_bits(module):
    """(port, index) of every output bit, and the direction and width of every port"""
    found, ports = [], {}
    for port, content in module["ports"].items():
        ports[port] = (content["direction"], len(content["bits"]))
        if content["direction"] == "output":
            found += [(port, index) for index in range(len(content["bits"]))]
    return found, ports


def reference(scope, wire, index):
    path = f"{scope}.{wire}"
    return path if index is None else f"{path}[{index}]"


def label(wire, index):
    return wire if index is None else f"{wire}[{index}]"


def views_include(ports, outputs, rtl_flops, gate_flops):
    lines = ["// generated by tb/reset.py from the RTL and its Yosys gate netlist on every run", ""]
    lines += [f"localparam int OUTPUT_BITS = {len(outputs)};",
              f"localparam int FLOP_BITS = {len(rtl_flops)};",
              f"localparam int GATE_FLOP_BITS = {len(gate_flops)};", ""]
    for view in VIEWS:
        for port, (direction, width) in ports.items():
            if direction == "output":
                lines.append(f"wire [{width - 1}:0] {view}_{port};")
    lines.append("")
    for view, module, instance in (("rtl", TOP, "dut"), ("gate", GATE_TOP, "gate")):
        connections = [f"    .{port}({view}_{port})" if direction == "output" else f"    .{port}({port})"
                       for port, (direction, _) in ports.items()]
        lines += [f"{module} {instance} (", ",\n".join(connections), ");", ""]
    for view in VIEWS:
        lines.append(f"wire [OUTPUT_BITS-1:0] {view}_outputs;")
        lines += [f"assign {view}_outputs[{number}] = {view}_{port}[{index}];"
                  for number, (port, index) in enumerate(outputs)]
        lines.append("")
    lines.append("wire [FLOP_BITS-1:0] rtl_flops;")
    lines += [f"assign rtl_flops[{number}] = {reference('dut', wire, index)};"
              for number, (_, wire, index) in enumerate(rtl_flops)]
    lines += ["", "wire [GATE_FLOP_BITS-1:0] gate_flops;"]
    lines += [f"assign gate_flops[{number}] = gate.{cell}.Q;" for number, (cell, _, _) in enumerate(gate_flops)]
    return "\n".join(lines) + "\n"


def design(out, sources):
    datdir = run(["yosys-config", "--datdir"], out / "yosys-config.log", out).strip()
    simcells = pathlib.Path(datdir) / "simcells.v"
    if not simcells.is_file():
        raise Failure(f"no {simcells}")
    script = "; ".join([
        f"read_verilog -sv {' '.join(sources)}",
        f"hierarchy -check -top {TOP}",
        "proc",
        "flatten",
        "write_json rtl.json",
        # state registers keep their encoding, so that every gate flop has its RTL name
        f"synth -flatten -nofsm -top {TOP}",
        # a simcells flop with an enable keeps its value when the enable is unknown,
        # so the enables go back to multiplexers, which pass the unknown on
        "dffunmap",
        "opt_clean",
        "rename -enumerate -pattern flop_% t:$_*FF* t:$_*DLATCH* t:$_SR_*",
        f"rename {TOP} {GATE_TOP}",
        "write_json gate.json",
        "write_verilog -noexpr -noattr gate.v",
    ])
    run(["yosys", "-q", "-p", script], out / "yosys.log", out)
    rtl = json.loads((out / "rtl.json").read_text())["modules"][TOP]
    gate = json.loads((out / "gate.json").read_text())["modules"][GATE_TOP]

    rtl_flops = flop_bits(rtl)
    gate_flops = flop_bits(gate, {wire for _, wire, _ in rtl_flops})
    if not rtl_flops or not gate_flops:
        raise Failure("Yosys found no flip-flop")
    for cell, _, _ in gate_flops:
        if not re.fullmatch(r"flop_\d+", cell):
            raise Failure(f"gate netlist cell {cell} holds state but was not renamed for its probe")
    outputs, ports = output_bits(rtl)
    if output_bits(gate)[1] != ports:
        raise Failure("the gate netlist has other ports than the RTL")
    for port in (READ_PORT, ADDRESS_PORT):
        if port not in ports:
            raise Failure(f"{TOP} has no port {port}")
    (out / "reset_views.svh").write_text(views_include(ports, outputs, rtl_flops, gate_flops))
    return simcells, ports, outputs, rtl_flops, gate_flops


# results

def bit_list(indices):
    indices = sorted(indices, reverse=True)
    if None in indices:
        return ""
    if indices == list(range(indices[0], indices[-1] - 1, -1)) and len(indices) > 1:
        return f"[{indices[0]}:{indices[-1]}]"
    return "[" + ",".join(map(str, indices)) + "]"


def unknown_lines(kind, names, seen):
    """one line per wire with unknown bits, and the number of bits"""
    grouped = {}
    for (view, number), phase in seen.items():
        wire, index = names[view][number]
        entry = grouped.setdefault(wire, {"bits": set(), "views": set(), "phase": {}})
        entry["bits"].add(index)
        entry["views"].add(view)
        entry["phase"].setdefault(view, phase)
    lines = []
    for wire, entry in sorted(grouped.items()):
        views = [view for view in VIEWS if view in entry["views"]]
        phases = [entry["phase"][view] for view in views]
        first = f"first {phases[0]}" if len(set(phases)) == 1 else \
            "; ".join(f"{view} first {phase}" for view, phase in zip(views, phases))
        lines.append(f"unknown {kind} {wire}{bit_list(entry['bits'])} in {' and '.join(views)} ({first})")
    return lines, sum(len(entry["bits"]) for entry in grouped.values())


def reset_checks(snapshots, outputs, ports, pins, registers):
    """(key, expected, view, moment, observed) of every reset value that the datasheet gives"""
    layout = {}
    for number, (port, index) in enumerate(outputs):
        layout.setdefault(port, {})[index] = number
    width = ports[READ_PORT][1]
    checks = []
    for moment, address, values in snapshots:
        for view, text in zip(VIEWS, values):
            def read(port, low, high):
                return "".join(text[-1 - layout[port][index]] for index in range(high, low - 1, -1))

            if address in registers:
                name, fields = registers[address]
                used = set()
                for low, high, field, expected in fields:
                    if high >= width:
                        raise Failure(f"{name}.{field} lies beyond bit {width - 1} of {READ_PORT}")
                    used |= set(range(low, high + 1))
                    checks.append((f"{name}.{field}", expected, view, moment, read(READ_PORT, low, high)))
                for index in sorted(set(range(width)) - used):
                    checks.append((f"{name} bit {index}", "0", view, moment, read(READ_PORT, index, index)))
            for port, (direction, port_width) in ports.items():
                if direction == "output" and port != READ_PORT:
                    checks.append((f"pin {port}", pins[port], view, moment, read(port, 0, port_width - 1)))
    return checks


def reset_lines(checks):
    wrong = {}
    for key, expected, view, moment, observed in checks:
        if observed != expected:
            entry = wrong.setdefault((key, expected), {})
            entry.setdefault(observed, {"views": set(), "moments": []})
            entry[observed]["views"].add(view)
            if moment not in entry[observed]["moments"]:
                entry[observed]["moments"].append(moment)
    lines = []
    for (key, expected), found in wrong.items():
        for observed, where in found.items():
            views = " and ".join(view for view in VIEWS if view in where["views"])
            lines.append(f"reset value of {key} reads {observed} in {views}, datasheet {expected} "
                         f"({', '.join(where['moments'])})")
    return lines, len(wrong)


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test of berylpll_ctrl")
    parser.add_argument("--out", default=str(ROOT / "build/logic/reset"))
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("rtl.json", "gate.json", "gate.v", "reset_views.svh", "reset_test.vvp", "run.log"):
        (out / stale).unlink(missing_ok=True)

    try:
        pins, registers = datasheet()
        sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        if not sources:
            raise Failure("no RTL under rtl/")
        simcells, ports, outputs, rtl_flops, gate_flops = design(out, sources)

        for port, value in pins.items():
            direction, width = ports.get(port, ("none", 0))
            if direction != "output" or port == READ_PORT or len(value) != width:
                raise Failure(f"the datasheet gives a reset value of {value} to {port}, "
                              f"which is no {TOP} output of {len(value)} bits")
        missing = [port for port, (direction, _) in ports.items()
                   if direction == "output" and port != READ_PORT and port not in pins]
        if missing:
            raise Failure(f"the datasheet gives no reset value for {', '.join(missing)}")
        address_width = ports[ADDRESS_PORT][1]
        undocumented = sorted(set(range(1 << address_width)) - set(registers))
        if undocumented:
            raise Failure(f"the datasheet has no register at address {', '.join(map(str, undocumented))}")

        image = out / "reset_test.vvp"
        run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", "-I", str(out),
             *sources, str(out / "gate.v"), str(simcells), str(ROOT / "tb/reset_test.sv")],
            out / "build.log", out)
        stdout = run(["vvp", "-n", str(image)], out / "run.log", out)
        samples = SAMPLES.findall(stdout)
        if len(samples) != 1 or int(samples[0]) == 0:
            raise Failure(f"the reset test did not finish, log in {out / 'run.log'}")

        output_names = {view: [(port, None if ports[port][1] == 1 else index) for port, index in outputs]
                        for view in VIEWS}
        flop_names = {"rtl": [(wire, index) for _, wire, index in rtl_flops],
                      "gate": [(wire, index) for _, wire, index in gate_flops]}
        seen = {"output": {}, "flop": {}}
        early, snapshots = [], []
        for line in stdout.splitlines():
            if match := UNKNOWN.match(line):
                seen[match[2]][(match[1], int(match[3]))] = match[4]
            elif match := KNOWN_EARLY.match(line):
                wire, index = flop_names[match[1]][int(match[2])]
                early.append(f"{match[1]} probe of {label(wire, index)} reads a known value before reset")
            elif match := SNAPSHOT.match(line):
                snapshots.append((match[1], int(match[2]), (match[3], match[4])))
        if early:
            print("\n".join(early))
            raise Failure("some probes cannot show an unknown value")
        moments = {moment for moment, _, _ in snapshots}
        if len(moments) < 2 or len(snapshots) != len(moments) << address_width:
            raise Failure("the reset test printed no complete set of reset values")
        checks = reset_checks(snapshots, outputs, ports, pins, registers)
    except Failure as failure:
        print(f"reset test cannot run: {failure}")
        return 2

    flop_lines, unknown_flops = unknown_lines("flop", flop_names, seen["flop"])
    output_lines, unknown_outputs = unknown_lines("output", output_names, seen["output"])
    value_lines, value_errors = reset_lines(checks)
    for line in flop_lines + output_lines + value_lines:
        print(line)
    print(f"flop_bits = {len(rtl_flops)}")
    print(f"gate_flop_bits = {len(gate_flops)}")
    print(f"reset_values = {len({check[0] for check in checks})}")
    print(f"unknown_flops = {unknown_flops}")
    print(f"reset_value_errors = {value_errors}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 1 if unknown_flops or unknown_outputs or value_errors else 0


if __name__ == "__main__":
    sys.exit(main())
