import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellmod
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


SDC_LINE = re.compile(r"(\w+)((?:\s+-\w+(?:\s+[\w.]+)?)*)\s*(\S+)?\s*(\[get_ports\s+\{?(\w+)\}?\])?")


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
        values = [word for word in words[1:-4] if not word.startswith("-")]
        options = [word for word in words[1:-4] if word.startswith("-")]
        if command in ("set_input_delay", "set_output_delay"):
            if options != ["-clock"] or len(values) != 2:
                raise PathError(f"{at}: expected {command} VALUE -clock CLOCK [get_ports PORT]")
            value = _number(values[0], at, "delay")
        elif options or len(values) != 1:
            raise PathError(f"{at}: expected {command} VALUE [get_ports PORT]")
        else:
            value = _number(values[0], at, "value")
        key = {"set_input_transition": "transition", "set_load": "load"}.get(command, command[4:])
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


def _run(entry, number, text, where, netlist, nets):
    headers = [index for index, line in enumerate(text.splitlines(), 1) if line.strip() == "[[run]]"]
    at = f"{where}:{headers[number] if number < len(headers) else cellmod.toml_line(text, 'run') or 1}"
    unknown = sorted(set(entry) - RUN_KEYS)
    if unknown:
        raise PathError(f"{at}: run {number} has unknown keys {', '.join(unknown)}")
    for key in ("from", "edge", "to", "output", "stages"):
        if key not in entry:
            raise PathError(f"{at}: run {number} has no '{key}'")
    if entry["from"] not in netlist.inputs or entry["to"] not in netlist.outputs:
        raise PathError(f"{at}: run {number} must go from an input to an output of {netlist.top}")
    for key in ("edge", "output"):
        if entry[key] not in EDGES:
            raise PathError(f"{at}: run {number} {key} '{entry[key]}' is neither rise nor fall")
    held = dict(entry.get("held", {}))
    others = sorted(port for port in netlist.inputs if port != entry["from"])
    if sorted(held) != others or any(level not in (0, 1) for level in held.values()):
        raise PathError(f"{at}: run {number} must hold each other input ({', '.join(others) or 'none'}) at 0 or 1")
    hold = dict(entry.get("hold", {}))
    if any(port not in netlist.outputs or level not in (0, 1) for port, level in hold.items()):
        raise PathError(f"{at}: run {number} hold names an output that is not {netlist.top}'s, or a level not 0 or 1")
    drivers = {f"{ends['driver'][0]}/{ends['driver'][1]}" for ends in nets.values() if ends["driver"][0]}
    stages = list(entry["stages"])
    if not stages or any(stage not in drivers for stage in stages):
        raise PathError(f"{at}: run {number} stages must be cell outputs of {netlist.top}, as INSTANCE/PIN")
    return Run(entry["from"], entry["edge"], entry["to"], entry["output"], stages, held, hold, number)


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
    netlist = read_netlist(folder / f"{folder.name}.v")
    if netlist.top != folder.name:
        raise PathError(f"{paths.relative(netlist.path)}: module {netlist.top} is not named for its case {folder.name}")
    nets = connectivity(netlist, cells)
    runs = [_run(entry, number, text, where, netlist, nets) for number, entry in enumerate(table["run"])]
    window = _number(str(table["window"]), f"{where}:{cellmod.toml_line(text, 'window')}", "window")
    return Case(folder.name, folder, table["corner"], table["library"], window,
                bool(table.get("simulate_sdf", False)), runs, netlist,
                read_sdc(folder / f"{folder.name}.sdc", netlist), read_wires(folder / "wires.txt", nets), nets)


def read_cases(cells, corner_names=None, set_names=None):
    folder = cases_folder()
    if not folder.is_dir():
        raise PathError(f"{paths.relative(folder)}: no path cases")
    cases = [read_case(case, cells) for case in sorted(folder.iterdir()) if case.is_dir()]
    return [case for case in cases if (corner_names is None or case.corner in corner_names)
            and (set_names is None or case.library in set_names)]


def fixed(value):
    return f"{value:.6g}"
