import itertools
import json
import math
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import checks, kitlib, paths

TOP = "mapped_design"
INPUT_TRANSITION = 0.1              # ns, every input
OUTPUT_LOAD = 0.005                 # pF, every output
MOST_INPUTS = 16                    # the simulation tries every input vector
TIMEOUT = 120                       # s, any one tool run

HIGH_Z = "z"
PROBLEM = re.compile(r"warning|error", re.I)
# Yosys prints this for every z it reads, and the design needs one
ACCEPTED = re.compile(r"^\S+:\d+: Warning: Yosys has only limited support for tri-state logic at the moment\.$")
NAME = re.compile(r"[A-Za-z_][\w\[\].]*")
IDENTIFIER = re.compile(r"[A-Za-z_][\w$]*")
CONSTANTS = {"0": "1'b0", "1": "1'b1"}


class MappingError(RuntimeError):
    pass


def rtl_path():
    return paths.ROOT / "rtl" / f"{TOP}.v"


def script(name):
    return paths.ROOT / "yosys" / name


def models_dir():
    return paths.ROOT / "verilog"


# YOSYS INTERNAL GATES

# abc -g type, inputs and function of each gate that the cells may stand for, whose output is Y
GATES = {
    "$_NOT_": ("NOT", ("A",), lambda v: not v["A"]),
    "$_NAND_": ("NAND", ("A", "B"), lambda v: not (v["A"] and v["B"])),
    "$_MUX_": ("MUX", ("A", "B", "S"), lambda v: v["B"] if v["S"] else v["A"]),
    "$_OAI4_": ("OAI4", ("A", "B", "C", "D"), lambda v: not ((v["A"] or v["B"]) and (v["C"] or v["D"]))),
    "$_TBUF_": ("", ("A", "E"), lambda v: v["A"] if v["E"] else HIGH_Z),
}


# LIBERTY FUNCTIONS

def parse_function(text, source):
    """A Liberty function string as a tree of ("pin", name), ("const", bool), ("not", x) and
    ("and" | "or" | "xor", x, y). Inversion binds first, then ^, then & (or a space), then |."""
    tokens = re.findall(r"[A-Za-z_][\w\[\].]*|\S", text)
    position = 0

    def fail(what):
        raise ValueError(f"{source}: function '{text}' {what}")

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            fail("ends inside an expression")
        position += 1
        return tokens[position - 1]

    def starts_operand(token):
        return token is not None and (token in ("(", "!", "0", "1") or NAME.fullmatch(token))

    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, both())
        return node

    def both():
        node = exclusive()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, exclusive())
        return node

    def exclusive():
        node = unary()
        while peek() == "^":
            take()
            node = ("xor", node, unary())
        return node

    def unary():
        token = take()
        if token == "!":
            return ("not", unary())
        if token == "(":
            node = either()
            if take() != ")":
                fail("has an unclosed parenthesis")
        elif token in ("0", "1"):
            node = ("const", token == "1")
        elif NAME.fullmatch(token):
            node = ("pin", token)
        else:
            fail(f"has '{token}' where an operand must be")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    tree = either()
    if position != len(tokens):
        fail(f"has '{tokens[position]}' after a complete expression")
    return tree


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


# LIBRARY CELLS

@dataclass
class LibraryCell:
    name: str
    inputs: tuple
    output: str
    function: tuple
    three_state: tuple | None
    leakage: float

    def value(self, values):
        if self.three_state is not None and evaluate(self.three_state, values):
            return HIGH_Z
        return evaluate(self.function, values)


def library_cells(path):
    """Cells of a Liberty file with inputs and one output, whose function and three_state name only
    its inputs. A cell marked dont_use is left out."""
    path = Path(path)
    source = paths.relative(path)
    if not path.is_file():
        raise MappingError(f"{source}: no such Liberty file")
    try:
        library = kitlib.library_group(kitlib.parse(path.read_text(), source), source)
        return [cell for cell in (_library_cell(group, source) for group in library.groups("cell")) if cell]
    except ValueError as error:
        raise MappingError(str(error)) from None


def _library_cell(group, source):
    dont_use = group.find("dont_use")
    if dont_use is not None and dont_use.value.lower() == "true":
        return None
    if group.groups("bus") or group.groups("bundle"):
        return None
    pins = {"input": [], "output": []}
    for pin in group.groups("pin"):
        direction = kitlib.attribute(pin, "direction", source).value
        if direction not in pins:
            return None
        pins[direction].append(pin)
    if not pins["input"] or len(pins["output"]) != 1 or pins["output"][0].find("function") is None:
        return None
    inputs = tuple(pin.args[0] for pin in pins["input"])
    output = pins["output"][0]
    written = output.find("function")
    function = parse_function(written.value, f"{source}:{written.line}")
    enable = output.find("three_state")
    three_state = parse_function(enable.value, f"{source}:{enable.line}") if enable is not None else None
    named = pins_of(function) | (pins_of(three_state) if three_state else set())
    if not named <= set(inputs):
        raise ValueError(f"{source}:{output.line}: the function of {group.args[0]} names "
                         f"{', '.join(sorted(named - set(inputs)))}, not among its input pins")
    leakage = group.find("cell_leakage_power")
    return LibraryCell(group.args[0], inputs, output.args[0], function, three_state,
                       kitlib.number(leakage, source) if leakage is not None else math.inf)


# GATE CHOICE

def assignments(gate, cell):
    """Every connection of the cell's inputs, in pin order, to the gate's inputs or to 0 or 1 under
    which the cell computes the gate, z included. Each gate input is on at least one pin."""
    _, inputs, function = GATES[gate]
    vectors = [dict(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]
    expected = [function(vector) for vector in vectors]
    found = []
    for choice in itertools.product(inputs + ("0", "1"), repeat=len(cell.inputs)):
        if not set(inputs) <= set(choice):
            continue
        if all(cell.value({pin: vector[source] if source in vector else source == "1"
                           for pin, source in zip(cell.inputs, choice)}) == value
               for vector, value in zip(vectors, expected)):
            found.append(choice)
    return found


def choose(cells):
    """{gate: (cell, connection)} for every internal gate that some cell computes.

    Where several fit, the cell with the fewest inputs is taken, then the connection with the
    fewest pins sharing a gate input, then the least cell_leakage_power, then the first name in
    alphabetical order, and of that cell's connections the first in the order of assignments()."""
    chosen = {}
    for gate, (_, inputs, _) in GATES.items():
        options = []
        for cell in cells:
            for index, choice in enumerate(assignments(gate, cell)):
                doubled = len(choice) - sum(source in CONSTANTS for source in choice) - len(inputs)
                options.append(((len(cell.inputs), doubled, cell.leakage, cell.name, index), cell, choice))
        if options:
            _, cell, choice = min(options, key=lambda option: option[0])
            chosen[gate] = (cell, choice)
    return chosen


def abc_gates(chosen, library):
    """The -g list for abc: every chosen gate but NOT, which abc always adds, and the tristate buffer."""
    gates = [GATES[gate][0] for gate in chosen if gate not in ("$_NOT_", "$_TBUF_")]
    if not gates:
        raise MappingError(f"{paths.relative(library)}: no internal gate of two or more inputs maps "
                           f"onto its cells, so abc has nothing to map onto")
    return gates


def _escaped(name):
    return name if IDENTIFIER.fullmatch(name) else f"\\{name} "


def connection_text(cell, choice):
    return ", ".join(f"{pin}={source}" for pin, source in zip(cell.inputs, choice))


def techmap(chosen, library):
    lines = [f"// Generated by ufleak.mapping from {Path(library).name}", ""]
    for gate, (cell, choice) in chosen.items():
        inputs = GATES[gate][1]
        connections = [f".{_escaped(pin)}({CONSTANTS.get(source, source)})"
                       for pin, source in zip(cell.inputs, choice)] + [f".{_escaped(cell.output)}(Y)"]
        lines += [f"module \\{gate} ({', '.join(inputs)}, Y);",
                  f"    input {', '.join(inputs)};",
                  "    output Y;",
                  f"    {_escaped(cell.name)} _TECHMAP_REPLACE_ ({', '.join(connections)});",
                  "endmodule", ""]
    return "\n".join(lines)


# TOOL RUNS

def run_tool(tool, command, environment, log, subject):
    """Output lines of one run. A missing tool, a non-zero exit or any warning or error line
    (save the accepted one) raises an error naming the subject and the log."""
    if shutil.which(command[0]) is None:
        raise MappingError(f"{paths.relative(subject)}: {command[0]} is not on PATH, so {tool} cannot run")
    try:
        result = subprocess.run(command, env={**os.environ, **environment}, capture_output=True,
                                text=True, timeout=TIMEOUT, cwd=log.parent)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{paths.relative(subject)}: {tool} did not finish in {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    paths.write_text(log, text)
    lines = text.splitlines()
    problems = [line for line in lines if PROBLEM.search(line) and not ACCEPTED.match(line)]
    if result.returncode or problems:
        shown = problems[:8] or lines[-8:]
        raise MappingError(f"{paths.relative(subject)}: {tool} exit {result.returncode}, "
                           f"log {paths.relative(log)}\n" + "\n".join(shown))
    return lines


def yosys(name, environment, folder, subject):
    tcl = script(f"{name}.tcl")
    if not tcl.is_file():
        raise MappingError(f"{paths.relative(tcl)}: no such Yosys script")
    return run_tool("Yosys", ["yosys", "-q", "-c", str(tcl)], environment, folder / f"{name}.log", subject)


def read_json(path, subject):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MappingError(f"{paths.relative(path)}: unreadable JSON written for {subject} ({error})") from None


# DESIGN PORTS

def design_ports(rtl, folder):
    """{"inputs": [(name, width)], "outputs": [(name, width)], "three_state": [name]} of the RTL,
    with three-state outputs those a tristate buffer drives after Yosys's tribuf pass."""
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise MappingError(f"{paths.relative(rtl)}: no such design file")
    target = folder / "ports.json"
    yosys("ports", {"RTL": str(rtl), "TOP": TOP, "PORTS_JSON": str(target)}, folder, rtl)
    module = read_json(target, rtl).get("modules", {}).get(TOP)
    if module is None:
        raise MappingError(f"{paths.relative(rtl)}: no module {TOP}")
    driven = set()
    for cell in module["cells"].values():
        if cell["type"] in ("$tribuf", "$_TBUF_"):
            driven.update(bit for bit in cell["connections"]["Y"] if isinstance(bit, int))
    ports = {"inputs": [], "outputs": [], "three_state": []}
    for name, port in module["ports"].items():
        if port["direction"] == "input":
            ports["inputs"].append((name, len(port["bits"])))
        elif port["direction"] == "output":
            ports["outputs"].append((name, len(port["bits"])))
            if driven & set(port["bits"]):
                ports["three_state"].append(name)
        else:
            raise MappingError(f"{paths.relative(rtl)}: port {name} is {port['direction']}, "
                               f"and only inputs and outputs are mapped")
    if not ports["inputs"] or not ports["outputs"]:
        raise MappingError(f"{paths.relative(rtl)}: {TOP} needs inputs and outputs")
    return ports


# MAPPING

def map_design(library, rtl, chosen, folder):
    """The mapped netlist and the count of each cell type in it, internal gates included."""
    library, rtl = Path(library).resolve(), Path(rtl).resolve()
    gates = abc_gates(chosen, library)
    map_file = folder / "techmap.v"
    paths.write_text(map_file, techmap(chosen, library))
    netlist, netlist_json = folder / "netlist.v", folder / "netlist.json"
    yosys("map", {"LIBERTY": str(library), "RTL": str(rtl), "TOP": TOP, "GATES": ",".join(gates),
                  "TECHMAP": str(map_file), "NETLIST": str(netlist), "NETLIST_JSON": str(netlist_json)},
          folder, library)
    module = read_json(netlist_json, library).get("modules", {}).get(TOP)
    if module is None:
        raise MappingError(f"{paths.relative(netlist_json)}: no module {TOP}")
    used = Counter(cell["type"] for cell in module["cells"].values())
    return netlist, used


def unmapped(used, cells):
    names = {cell.name for cell in cells}
    return {kind: count for kind, count in used.items() if kind not in names}


# EQUIVALENCE

EQUIV_STATUS = re.compile(r"Found (\d+) \$equiv cells in \S+:\s*\n\s*Of those cells (\d+) are proven "
                          r"and (\d+) are unproven\.")


def equiv_counts(text, source):
    """(cells, proven, unproven signals) from the text of equiv_status."""
    match = EQUIV_STATUS.search(text)
    if not match:
        raise MappingError(f"{paths.relative(source)}: no $equiv cell count in the equiv_status output")
    total, proven, unproven = (int(group) for group in match.groups())
    if proven + unproven != total:
        raise MappingError(f"{paths.relative(source)}: {proven} proven and {unproven} unproven "
                           f"of {total} $equiv cells")
    signals = re.findall(r"Unproven \$equiv \S+: \\(\S+)_gold \\\S+_gate", text)
    return total, proven, signals


def prove(library, rtl, netlist, three_state, folder):
    """(cells, proven, unproven signals) of Yosys's equiv passes on the netlist against the RTL."""
    library, rtl, netlist = (Path(path).resolve() for path in (library, rtl, netlist))
    if not netlist.is_file():
        raise MappingError(f"{paths.relative(netlist)}: no such netlist")
    status = folder / "equiv_status.txt"
    status.unlink(missing_ok=True)
    yosys("equiv", {"LIBERTY": str(library), "RTL": str(rtl), "TOP": TOP, "NETLIST": str(netlist),
                    "THREE_STATE": " ".join(three_state), "STATUS": str(status)}, folder, netlist)
    if not status.is_file():
        raise MappingError(f"{paths.relative(netlist)}: Yosys wrote no equiv_status output")
    return equiv_counts(status.read_text(), status)


# SIMULATION

def bench(ports):
    """A testbench that drives every input vector into the RTL and the gate netlist and counts
    the output bits that differ, with z compared as z, and any unknown bit."""
    width = sum(size for _, size in ports["inputs"])
    outputs = [(name, index if size > 1 else None) for name, size in ports["outputs"]
               for index in reversed(range(size))]

    def bits(names, vector):
        connections, offset = [], 0
        for name, size in reversed(names):
            connections.append(f".{name}({vector}[{offset + size - 1}:{offset}])")
            offset += size
        return list(reversed(connections))

    connections = bits(ports["inputs"], "vector")
    lines = ["`timescale 1ns / 1ps",
             "module mapping_bench;",
             f"    reg [{width - 1}:0] vector;",
             f"    wire [{len(outputs) - 1}:0] gold, gate;",
             "    integer count, mismatches, unknown, high_z;",
             "",
             f"    {TOP} gold_design ({', '.join(connections + bits(ports['outputs'], 'gold'))});",
             f"    {TOP}__gate gate_design ({', '.join(connections + bits(ports['outputs'], 'gate'))});",
             "",
             "    initial begin",
             "        mismatches = 0;",
             "        unknown = 0;",
             "        high_z = 0;",
             f"        for (count = 0; count < {2 ** width}; count = count + 1) begin",
             "            vector = count;",
             "            #1;"]
    for index, (name, bit) in reversed(list(enumerate(reversed(outputs)))):
        label = name if bit is None else f"{name}[{bit}]"
        z_allowed = name in ports["three_state"]
        lines += [f"            if (gold[{index}] !== gate[{index}]) begin",
                  "                mismatches = mismatches + 1;",
                  f'                $display("differs {label} at %b: rtl %b netlist %b", vector, '
                  f"gold[{index}], gate[{index}]);",
                  "            end",
                  f"            if (gold[{index}] === 1'bx || gate[{index}] === 1'bx"
                  + ("" if z_allowed else f" || gold[{index}] === 1'bz || gate[{index}] === 1'bz") + ") begin",
                  "                unknown = unknown + 1;",
                  f'                $display("unknown {label} at %b: rtl %b netlist %b", vector, '
                  f"gold[{index}], gate[{index}]);",
                  "            end"]
        if z_allowed:
            lines.append(f"            if (gold[{index}] === 1'bz) high_z = high_z + 1;")
    lines += ["        end",
              '        $display("vectors %0d mismatches %0d unknown %0d high_z %0d", count, mismatches, '
              "unknown, high_z);",
              "        $finish(0);",
              "    end",
              "endmodule", ""]
    return "\n".join(lines)


def simulate(rtl, netlist, ports, used, folder):
    """(vectors, output bits at z) of an exhaustive iverilog run of the netlist, on the cells'
    Verilog models, against the RTL; any differing or unknown bit raises."""
    rtl, netlist = Path(rtl).resolve(), Path(netlist).resolve()
    width = sum(size for _, size in ports["inputs"])
    if width > MOST_INPUTS:
        raise MappingError(f"{paths.relative(rtl)}: {width} input bits, more than the {MOST_INPUTS} "
                           f"simulated exhaustively")
    for name in used:
        model = models_dir() / f"{name}.v"
        if not model.is_file():
            raise MappingError(f"{paths.relative(model)}: no Verilog model of {name}; run make verilog")
    if not netlist.is_file():
        raise MappingError(f"{paths.relative(netlist)}: no such netlist")
    text, renamed = re.subn(rf"^(\s*module\s+){TOP}\b", rf"\g<1>{TOP}__gate", netlist.read_text(), flags=re.M)
    if renamed != 1:
        raise MappingError(f"{paths.relative(netlist)}: {renamed} definitions of module {TOP}, expected 1")
    gate = folder / "netlist_sim.v"
    paths.write_text(gate, text)
    testbench = folder / "bench.v"
    paths.write_text(testbench, bench(ports))
    compiled = folder / "bench.vvp"
    run_tool("iverilog", ["iverilog", "-g2005", "-s", "mapping_bench", "-y", str(models_dir()),
                          "-o", str(compiled), str(testbench), str(rtl), str(gate)],
             {}, folder / "iverilog.log", netlist)
    lines = run_tool("vvp", ["vvp", "-n", str(compiled)], {}, folder / "vvp.log", netlist)
    summary = [line for line in lines if line.startswith("vectors ")]
    match = summary and re.fullmatch(r"vectors (\d+) mismatches (\d+) unknown (\d+) high_z (\d+)", summary[-1])
    if not match:
        raise MappingError(f"{paths.relative(netlist)}: no vector count in the simulation log "
                           f"{paths.relative(folder / 'vvp.log')}")
    vectors, mismatches, unknown, high_z = (int(group) for group in match.groups())
    if vectors != 2 ** width:
        raise MappingError(f"{paths.relative(netlist)}: simulated {vectors} vectors of {2 ** width}")
    if mismatches or unknown:
        shown = [line for line in lines if line.startswith(("differs ", "unknown "))][:4]
        raise MappingError(f"{paths.relative(netlist)}: {mismatches} output bits differ from {rtl.name} "
                           f"and {unknown} are unknown in {vectors} vectors\n" + "\n".join(shown))
    return vectors, high_z


# TIMING

def longest_path(library, netlist, folder):
    """(arrival in ns, start, end) of OpenSTA's longest path through the netlist."""
    tcl = script("longest_path.tcl")
    if not tcl.is_file():
        raise MappingError(f"{paths.relative(tcl)}: no such OpenSTA script")
    environment = {"LIBERTY": str(Path(library).resolve()), "NETLIST": str(Path(netlist).resolve()), "TOP": TOP,
                   "INPUT_TRANSITION": str(INPUT_TRANSITION), "OUTPUT_LOAD": str(OUTPUT_LOAD)}
    lines = run_tool("OpenSTA", ["sta", "-no_init", "-no_splash", "-exit", str(tcl)], environment,
                     folder / "sta.log", netlist)
    return arrival(lines, netlist)


def arrival(lines, source):
    start = [line.split()[1] for line in lines if line.startswith("Startpoint:")]
    end = [line.split()[1] for line in lines if line.startswith("Endpoint:")]
    times = [line.split()[0] for line in lines if re.fullmatch(r"\s*\S+\s+data arrival time\s*", line)]
    try:
        value = float(times[0])
    except (IndexError, ValueError):
        value = math.nan
    if not (start and end and math.isfinite(value) and value > 0):
        raise MappingError(f"{paths.relative(source)}: no path with a finite arrival time in the OpenSTA "
                           f"report")
    return value, start[0], end[0]


# ONE LIBRARY

def map_library(corner_name, set_name, library):
    """The result of one library and the text of its report section."""
    label = f"{set_name}__{corner_name}"
    library = Path(library).resolve()
    folder = paths.BUILD / "mapping" / label
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    result = checks.Result(f"mapping {label}")
    section = [f"## {label}", "", f"Library {paths.relative(library)}.", ""]
    started = time.monotonic()
    _check_library(library, folder, result, section)
    return result, section + _rows(result, started)


def _check_library(library, folder, result, section):
    """Map, prove and time, adding a row to the result and tables to the section at each step.
    A failed step ends the check where the later ones would have nothing sound to read."""
    rtl = rtl_path()
    try:
        cells = library_cells(library)
        chosen = choose(cells)
        abc_gates(chosen, library)
        ports = design_ports(rtl, folder)
    except MappingError as error:
        result.add("techmap", str(error), False)
        return
    section += ["| internal gate | cell | pins |", "|---|---|---|"]
    section += [f"| {gate} | {cell.name} | {connection_text(cell, choice)} |"
                for gate, (cell, choice) in chosen.items()]
    section.append("")
    mapped_cells = len({cell.name for cell, _ in chosen.values()})
    result.add("techmap", f"{len(chosen)} internal gates map onto {mapped_cells} cells of {library.name}", True)

    try:
        netlist, used = map_design(library, rtl, chosen, folder)
    except MappingError as error:
        result.add("cells", str(error), False)
        return
    section += ["| cell | instances |", "|---|---|"]
    section += [f"| {name} | {count} |" for name, count in sorted(used.items())]
    section.append("")
    left = unmapped(used, cells)
    if left:
        counts = ", ".join(f"{kind} {count}" for kind, count in sorted(left.items()))
        result.add("cells", f"{paths.relative(netlist)}: left unmapped {counts}", False)
        return
    if not used:
        result.add("cells", f"{paths.relative(netlist)}: no cell instances", False)
        return
    result.add("cells", ", ".join(f"{name} {count}" for name, count in sorted(used.items())), True)

    try:
        total, proven, signals = prove(library, rtl, netlist, ports["three_state"], folder)
        unproven = f", unproven {', '.join(signals)}" if signals else ""
        result.add("equivalence", f"{proven} of {total} $equiv cells proven{unproven}",
                   total > 0 and proven == total)
    except MappingError as error:
        result.add("equivalence", str(error), False)

    try:
        vectors, high_z = simulate(rtl, netlist, ports, used, folder)
        three_state = ", ".join(ports["three_state"]) or "no output"
        result.add("simulation", f"{vectors} vectors equal with z compared as z, {three_state} at z in {high_z}",
                   True)
    except MappingError as error:
        result.add("simulation", str(error), False)

    try:
        delay, start, end = longest_path(library, netlist, folder)
        result.add("longest path", f"{delay:.4f} ns from {start} to {end}", True)
    except MappingError as error:
        result.add("longest path", str(error), False)


def _rows(result, started):
    lines = ["| check | figure | verdict |", "|---|---|---|"]
    for item, text, passed in result.rows:
        lines.append(f"| {item} | {' '.join(text.split())} | {'pass' if passed else 'FAIL'} |")
    return lines + ["", f"Time {time.monotonic() - started:.1f} s.", ""]


# ALL LIBRARIES

def run_mapping(libraries):
    """Map the design with every (corner name, set name, Liberty path) and write build/reports/mapping.md."""
    results = []
    sections = []
    for corner_name, set_name, library in libraries:
        result, section = map_library(corner_name, set_name, library)
        results.append(result)
        sections += section
    if not libraries:
        result = checks.Result("mapping")
        result.add("libraries", "no library to map", False)
        results.append(result)
    text = ["# Mapping", "",
            f"Yosys maps {paths.relative(rtl_path())} onto each library through the internal gates that its "
            f"cells compute. OpenSTA times the mapped netlist with an input transition of {INPUT_TRANSITION} ns "
            f"and a load of {OUTPUT_LOAD} pF on every output.", ""]
    paths.write_text(paths.BUILD / "reports" / "mapping.md", "\n".join(text + sections))
    return results
