import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellmod
from . import corners as cornermod
from . import paths

TIES = {"1'b1": "tie_hi", "1'b0": "tie_lo"}
EDGES = ("rise", "fall")
RUN_KEYS = {"from", "edge", "to", "output", "stages", "held", "hold"}
CASE_KEYS = {"corner", "library", "window", "simulate_sdf", "run"}


class PathError(ValueError):
    pass


@dataclass
class Run:
    source: str
    edge: str
    target: str
    output: str
    stages: list
    held: dict
    hold: dict
    index: int

    @property
    def label(self):
        return f"{self.source} {self.edge} to {self.target} {self.output}"


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    wires: list
    instances: list                 # (cell name, instance name, {pin: net}, line)
    path: Path


@dataclass
class Wire:
    net: str
    resistance: float               # ohm
    near: float                     # F at the driver
    far: float                      # F at the load
    line: int


@dataclass
class Case:
    name: str
    folder: Path
    corner: str
    library: str
    window: float
    simulate_sdf: bool
    runs: list
    netlist: Netlist
    sdc: dict
    wires: list
    nets: dict = field(default_factory=dict)


def cases_folder():
    return paths.ROOT / "paths"


# NETLIST

MODULE = re.compile(r"module\s+(\w+)\s*\(([\w\s,]*)\)\s*;")
DECLARATION = re.compile(r"(input|output|wire)\s+([\w\s,]+);")
INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)\s*;")
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*(\w+|1'b[01])\s*\)\s*")


def read_netlist(path):
    """The one module of a structural Verilog file: ports, wires and instances, one statement a line."""
    path = Path(path)
    where = paths.relative(path)
    if not path.is_file():
        raise PathError(f"{where}: no such netlist")
    top, inputs, outputs, wires, instances, ended = None, [], [], [], [], False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        if ended:
            raise PathError(f"{where}:{number}: text after endmodule")
        if top is None:
            match = MODULE.fullmatch(line)
            if not match:
                raise PathError(f"{where}:{number}: expected 'module NAME (PORTS);', found '{line}'")
            top = match.group(1)
            continue
        if line == "endmodule":
            ended = True
            continue
        declared = DECLARATION.fullmatch(line)
        instance = INSTANCE.fullmatch(line)
        if declared:
            names = [name.strip() for name in declared.group(2).split(",")]
            {"input": inputs, "output": outputs, "wire": wires}[declared.group(1)].extend(names)
        elif instance:
            connections = {}
            for part in instance.group(3).split(","):
                match = CONNECTION.fullmatch(part)
                if not match:
                    raise PathError(f"{where}:{number}: '{part.strip()}' is not a connection .PIN(NET)")
                if match.group(1) in connections:
                    raise PathError(f"{where}:{number}: pin {match.group(1)} connected twice")
                connections[match.group(1)] = match.group(2)
            instances.append((instance.group(1), instance.group(2), connections, number))
        else:
            raise PathError(f"{where}:{number}: '{line}' is not a declaration or an instance")
    if top is None or not ended:
        raise PathError(f"{where}: no complete module")
    return Netlist(top, inputs, outputs, wires, instances, path)


def connectivity(netlist, cells):
    """{net: {"driver": (instance or None for a port, pin), "loads": [(instance or None, pin)]}}."""
    where = paths.relative(netlist.path)
    known = {cell.name: cell for cell in cells}
    nets = {net: {"driver": None, "loads": []} for net in netlist.inputs + netlist.outputs + netlist.wires}
    for port in netlist.inputs:
        nets[port]["driver"] = (None, port)
    for port in netlist.outputs:
        nets[port]["loads"].append((None, port))
    names = set()
    for cell_name, name, connections, line in netlist.instances:
        if cell_name not in known:
            raise PathError(f"{where}:{line}: {cell_name} is not a built cell of cells/cells.toml")
        if name in names:
            raise PathError(f"{where}:{line}: instance {name} named twice")
        names.add(name)
        cell = known[cell_name]
        pins = cell.inputs + cell.outputs
        if sorted(connections) != sorted(pins):
            raise PathError(f"{where}:{line}: {name} connects {sorted(connections)}, {cell_name} has {sorted(pins)}")
        for pin, net in connections.items():
            if net in TIES:
                if pin not in cell.inputs:
                    raise PathError(f"{where}:{line}: output {name}/{pin} tied to {net}")
                continue
            if net not in nets:
                raise PathError(f"{where}:{line}: net {net} is not declared")
            if pin in cell.outputs:
                if nets[net]["driver"] is not None:
                    raise PathError(f"{where}:{line}: net {net} has a second driver {name}/{pin}")
                nets[net]["driver"] = (name, pin)
            else:
                nets[net]["loads"].append((name, pin))
    for net, ends in nets.items():
        if ends["driver"] is None or not ends["loads"]:
            raise PathError(f"{where}: net {net} needs one driver and a load")
    return nets


# CASE FILES

def _number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise PathError(f"{where}: {what} {text} is not a finite value >= 0")
    return value


def read_wires(path, nets):
    """One pi model a net: NET R_OHM C_NEAR_FF C_FAR_FF, for nets from a cell output to one load."""
    path = Path(path)
    where = paths.relative(path)
    if not path.is_file():
        raise PathError(f"{where}: no such wire list")
    wires = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#")[0].split()
        if not line:
            continue
        at = f"{where}:{number}"
        if len(line) != 4:
            raise PathError(f"{at}: expected NET R_OHM C_NEAR_FF C_FAR_FF, found '{raw.strip()}'")
        net = line[0]
        if net not in nets:
            raise PathError(f"{at}: net {net} is not in the netlist")
        if nets[net]["driver"][0] is None or len(nets[net]["loads"]) != 1:
            raise PathError(f"{at}: net {net} is not a net from a cell output to one load")
        if any(wire.net == net for wire in wires):
            raise PathError(f"{at}: net {net} listed twice")
        resistance = _number(line[1], at, "resistance")
        near, far = (_number(value, at, "capacitance") * 1e-15 for value in line[2:])
        wires.append(Wire(net, resistance, near, far, number))
    if not wires:
        raise PathError(f"{where}: no wire")
    return wires


OPTION = re.compile(r"-[A-Za-z_]\w*")


def read_sdc(path, netlist):
    """Input transitions and output loads from the SDC, in library units. Commands other than the
    clock, delays, transitions and loads are refused, because the deck would not model them."""
    path = Path(path)
    where = paths.relative(path)
    if not path.is_file():
        raise PathError(f"{where}: no such SDC")
    found = {"transition": {}, "load": {}, "input_delay": {}, "output_delay": {}}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.replace("[", " [ ").replace("]", " ] ").split()
        command = words[0]
        at = f"{where}:{number}"
        if command == "create_clock":
            continue
        port = words[-2] if words[-1] == "]" and words[-4:-2] == ["[", "get_ports"] else None
        if command not in ("set_input_transition", "set_load", "set_input_delay", "set_output_delay") \
                or port is None:
            raise PathError(f"{at}: '{line}' is not a command the path deck models")
        options = [word for word in words[1:-4] if OPTION.fullmatch(word)]
        values = [word for word in words[1:-4] if word not in options]
        if command in ("set_input_delay", "set_output_delay"):
            if options != ["-clock"] or len(values) != 2:
                raise PathError(f"{at}: expected {command} VALUE -clock CLOCK [get_ports PORT]")
            value = _number(values[0], at, "delay")
        elif options or len(values) != 1:
            raise PathError(f"{at}: expected {command} VALUE [get_ports PORT]")
        else:
            value = _number(values[0], at, "value")
        key = {"set_input_transition": "transition", "set_load": "load"}.get(command, command[4:])

        # ngspice stops on a zero rise time ("TSTEP is invalid") without naming the SDC
        if key == "transition" and value <= 0:
            raise PathError(f"{at}: input transition {values[0]} is not greater than 0")
        ports = netlist.inputs if key in ("transition", "input_delay") else netlist.outputs
        if port not in ports:
            raise PathError(f"{at}: {port} is not an {'input' if ports is netlist.inputs else 'output'} "
                            f"of {netlist.top}")
        found[key][port] = value
    for key, ports in (("transition", netlist.inputs), ("input_delay", netlist.inputs),
                       ("load", netlist.outputs), ("output_delay", netlist.outputs)):
        missing = [port for port in ports if port not in found[key]]
        if missing:
            raise PathError(f"{where}: no {key.replace('_', ' ')} for {', '.join(missing)}")
    return found


RUN_HEADER = re.compile(r"\s*\[\[\s*run\s*\]\]\s*(#.*)?")


def run_line(text, number, *keys):
    """Line of a key path within the number-th [[run]] table (from 1), else of the table's header."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if RUN_HEADER.fullmatch(line)]
    if number > len(headers):
        return cellmod.toml_line(text, "run", *keys) or 1
    start = headers[number - 1]
    end = headers[number] if number < len(headers) else len(lines)
    return start + cellmod.toml_line("\n".join(lines[start:end]), "run", *keys)


def shown(value):
    """A TOML value as case.toml would write it."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(shown(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {shown(item)}" for key, item in value.items()) + " }" if value else "{}"
    return str(value)


def _level(value):
    return type(value) is int and value in (0, 1)


def reach(nets):
    """{net: nets that an edge on it reaches through one or more cells}. A tied pin is in no net,
    so a constant input carries no edge."""
    driven = {}
    for net, ends in nets.items():
        if ends["driver"][0] is not None:
            driven.setdefault(ends["driver"][0], []).append(net)
    reached = {}
    for start in nets:
        found, queue = set(), [start]
        while queue:
            for instance, _ in nets[queue.pop()]["loads"]:
                for net in driven.get(instance, []):
                    if net not in found:
                        found.add(net)
                        queue.append(net)
        reached[start] = found
    return reached


def _run(entry, number, text, where, netlist, nets):
    """One [[run]] table, number counted from 1 as messages give it."""
    at = lambda *keys: f"{where}:{run_line(text, number, *keys)}"
    run = f"run {number}"
    unknown = sorted(set(entry) - RUN_KEYS)
    if unknown:
        raise PathError(f"{at(unknown[0])}: {run} has unknown key {unknown[0]}")
    for key in ("from", "edge", "to", "output", "stages"):
        if key not in entry:
            raise PathError(f"{at()}: {run} has no '{key}'")

    # Ports and edges
    source, target = entry["from"], entry["to"]
    if not isinstance(source, str) or source not in netlist.inputs:
        raise PathError(f"{at('from')}: {run} from {shown(source)} is not an input of {netlist.top} "
                        f"({', '.join(netlist.inputs)})")
    if not isinstance(target, str) or target not in netlist.outputs:
        raise PathError(f"{at('to')}: {run} to {shown(target)} is not an output of {netlist.top} "
                        f"({', '.join(netlist.outputs)})")
    for key in ("edge", "output"):
        if entry[key] not in EDGES:
            raise PathError(f"{at(key)}: {run} {key} {shown(entry[key])} is neither rise nor fall")

    # Held inputs and outputs
    others = [port for port in netlist.inputs if port != source]
    held = entry.get("held", {})
    if not isinstance(held, dict):
        raise PathError(f"{at('held')}: {run} held {shown(held)} is not a table of input levels")
    for port, level in held.items():
        if port not in others:
            raise PathError(f"{at('held', port)}: {run} held names {port}, not another input of {netlist.top} "
                            f"({', '.join(others) or 'none'})")
        if not _level(level):
            raise PathError(f"{at('held', port)}: {run} held {port} = {shown(level)} is neither 0 nor 1")
    missing = [port for port in others if port not in held]
    if missing:
        raise PathError(f"{at('held')}: {run} must hold each other input ({', '.join(others)}) at 0 or 1, "
                        f"and holds no level for {', '.join(missing)}")
    hold = entry.get("hold", {})
    if not isinstance(hold, dict):
        raise PathError(f"{at('hold')}: {run} hold {shown(hold)} is not a table of output levels")
    for port, level in hold.items():
        if port not in netlist.outputs:
            raise PathError(f"{at('hold', port)}: {run} hold names {port}, not an output of {netlist.top} "
                            f"({', '.join(netlist.outputs)})")
        if not _level(level):
            raise PathError(f"{at('hold', port)}: {run} hold {port} = {shown(level)} is neither 0 nor 1")

    # Stages along the path
    reached = reach(nets)
    if target not in reached[source]:
        raise PathError(f"{at('to')}: {run} to {target} is not reached from {source} through the cells of "
                        f"{netlist.top}")
    stages = entry["stages"]
    if not isinstance(stages, list) or not all(isinstance(stage, str) for stage in stages):
        raise PathError(f"{at('stages')}: {run} stages {shown(stages)} is not a list of INSTANCE/PIN")
    if not stages:
        raise PathError(f"{at('stages')}: {run} has no stage")
    driven = {f"{ends['driver'][0]}/{ends['driver'][1]}": net for net, ends in nets.items() if ends["driver"][0]}
    for index, stage in enumerate(stages):
        if stage not in driven:
            raise PathError(f"{at('stages')}: {run} stage {stage} is not a cell output of {netlist.top}, "
                            "as INSTANCE/PIN")
        if stage in stages[:index]:
            raise PathError(f"{at('stages')}: {run} names stage {stage} twice")
        net = driven[stage]
        if net not in reached[source] or (net != target and target not in reached[net]):
            raise PathError(f"{at('stages')}: {run} stage {stage} is not on the path from {source} to {target}")
        if index and net not in reached[driven[stages[index - 1]]]:
            raise PathError(f"{at('stages')}: {run} stage {stage} is not reached from {stages[index - 1]}, "
                            "the stage before it")
    return Run(source, entry["edge"], target, entry["output"], list(stages), dict(held), dict(hold), number - 1)


def read_case(folder, cells):
    folder = Path(folder)
    path = folder / "case.toml"
    where = paths.relative(path)
    if not path.is_file():
        raise PathError(f"{where}: no such case file")
    text = path.read_text()
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{where}: {error}") from None
    unknown = sorted(set(table) - CASE_KEYS)
    if unknown:
        raise PathError(f"{where}:{cellmod.toml_line(text, unknown[0])}: unknown key {unknown[0]}")
    for key in ("corner", "library", "window", "run"):
        if key not in table:
            raise PathError(f"{where}: no '{key}'")
    at = lambda key: f"{where}:{cellmod.toml_line(text, key)}"

    # Corner and library set, both as conditions/ lists them
    corner_list = paths.ROOT / "conditions" / "corners.txt"
    listed = [corner.name for corner in cornermod.read(corner_list, release=True)]
    corner, library = table["corner"], table["library"]
    if not isinstance(corner, str) or corner not in listed:
        raise PathError(f"{at('corner')}: corner {shown(corner)} is not a corner of {paths.relative(corner_list)}, "
                        f"which lists {', '.join(listed)}")
    sets = cornermod.library_sets(cells)
    if not isinstance(library, str) or library not in sets:
        raise PathError(f"{at('library')}: library {shown(library)} is not a set of conditions/libraries.toml "
                        f"({', '.join(sets)})")
    set_corners = sets[library][1]
    if set_corners is not None and corner not in set_corners:
        raise PathError(f"{at('library')}: library set {library} is not built at {corner}, only at "
                        f"{', '.join(set_corners)} (conditions/libraries.toml)")

    window = table["window"]
    if isinstance(window, bool) or not isinstance(window, (int, float)):
        raise PathError(f"{at('window')}: window {shown(window)} is not a number")
    window = _number(str(window), at("window"), "window")
    simulate_sdf = table.get("simulate_sdf", False)
    if not isinstance(simulate_sdf, bool):
        raise PathError(f"{at('simulate_sdf')}: simulate_sdf {shown(simulate_sdf)} is neither true nor false")
    entries = table["run"]
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise PathError(f"{at('run')}: run must be one or more [[run]] tables")

    netlist = read_netlist(folder / f"{folder.name}.v")
    if netlist.top != folder.name:
        raise PathError(f"{paths.relative(netlist.path)}: module {netlist.top} is not named for its case {folder.name}")
    nets = connectivity(netlist, cells)
    runs = [_run(entry, number, text, where, netlist, nets) for number, entry in enumerate(entries, 1)]
    return Case(folder.name, folder, corner, library, window, simulate_sdf, runs, netlist,
                read_sdc(folder / f"{folder.name}.sdc", netlist), read_wires(folder / "wires.txt", nets), nets)


def read_cases(cells, corner_names=None, set_names=None):
    """Every case folder under paths/ is read, so a bad one stops the step rather than dropping out
    of it, and the cases at the chosen corners and sets are returned."""
    folder = cases_folder()
    if not folder.is_dir():
        raise PathError(f"{paths.relative(folder)}: no path cases")
    cases = []
    for entry in sorted(folder.iterdir()):
        if not entry.is_dir():
            raise PathError(f"{paths.relative(entry)}: not a case folder, and paths/ holds only case folders")
        cases.append(read_case(entry, cells))
    return [case for case in cases if (corner_names is None or case.corner in corner_names)
            and (set_names is None or case.library in set_names)]


def folder_name(case, corner_name):
    """CASE at the case's own corner, and CASE__CORNER at another."""
    return case.name if corner_name == case.corner else f"{case.name}__{corner_name}"


def fixed(value):
    return f"{value:.6g}"
