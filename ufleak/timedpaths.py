import functools
import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellmod
from . import checks, kitlib, paths, readcheck, records, spice, timing
from .deck import fill

LIMIT_PERCENT = 10.0            # OpenSTA's path delay against ngspice's, per path, edge and wiring
WIRE_MOVE_PERCENT = 20.0        # least move of ngspice's path delay by the wires, so the SPEF half can fail
SPEF_SHARE = 0.5                # least share of ngspice's wire move that OpenSTA's SPEF figure must show
SDF_LIMIT = 1e-12               # SDF-annotated delay against Liberty, and iverilog against OpenSTA
LEAD = 1e-9                     # inputs held before the edge
LEVEL_TOLERANCE = 0.02          # share of VDD an output may lie from its rail before and after the edge
STEPS_PER_RAMP = 40
TIES = {"1'b1": "tie_hi", "1'b0": "tie_lo"}
EDGES = ("rise", "fall")
RUN_KEYS = {"from", "edge", "to", "output", "stages", "held", "hold"}
CASE_KEYS = {"corner", "library", "window", "simulate_sdf", "run"}

# vvp reports the SDF header's VOLTAGE and TEMPERATURE triples, which carry no typical value
SDF_HEADER_MESSAGE = re.compile(r"^SDF ERROR: (.+):(\d+): Chosen value not defined\.$")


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


# SPEF

def _spef_pin(instance, pin):
    return pin if instance is None else f"{instance}:{pin}"


def spef(netlist, nets, wires):
    """SPEF text of the wires: one pi model a net, R between the driver and its load."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{netlist.top}"', '*DATE ""', '*VENDOR "ufleak"',
             '*PROGRAM "ufleak paths"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{port} I" for port in netlist.inputs] + [f"{port} O" for port in netlist.outputs]
    for wire in wires:
        driver = _spef_pin(*nets[wire.net]["driver"])
        load_instance, load_pin = nets[wire.net]["loads"][0]
        load = _spef_pin(load_instance, load_pin)
        lines += ["", f"*D_NET {wire.net} {_fixed((wire.near + wire.far) * 1e15)}", "*CONN",
                  f"*I {driver} O", f"*P {load} O" if load_instance is None else f"*I {load} I",
                  "*CAP", f"1 {driver} {_fixed(wire.near * 1e15)}", f"2 {load} {_fixed(wire.far * 1e15)}",
                  "*RES", f"1 {driver} {load} {_fixed(wire.resistance)}", "*END"]
    return "\n".join(lines) + "\n"


def _fixed(value):
    return f"{value:.6g}"


# DECK

def _node(case, net, end="near"):
    if net in TIES:
        return TIES[net]
    wired = any(wire.net == net for wire in case.wires)
    return f"net_{net}_far" if wired and end == "far" else f"net_{net}"


def output_node(case, port):
    """The node of an output port: the far end of its wire, where the load sits."""
    return _node(case, port, "far")


def stage_node(case, stage):
    instance, pin = stage.split("/")
    for net, ends in case.nets.items():
        if ends["driver"] == (instance, pin):
            return _node(case, net)
    raise PathError(f"{case.name}: no net driven by {stage}")


def _levels(case, run):
    """alterparam values of a run: each input's level before and after the edge, each output's hold."""
    levels = {}
    for port in case.netlist.inputs:
        if port == run.source:
            start = 0 if run.edge == "rise" else 1
            levels[f"from_{port}"], levels[f"to_{port}"] = start, 1 - start
        else:
            levels[f"from_{port}"] = levels[f"to_{port}"] = run.held[port]
    for port in case.netlist.outputs:
        levels[f"hold_{port}"] = 1 if port in run.hold else 0
        levels[f"holdlevel_{port}"] = run.hold.get(port, 0)
    return levels


def schedule(case, header):
    time_unit = kitlib.time_scale_seconds(header["time_unit"])
    factor = timing.ramp_factor(header)
    ramps = {port: case.sdc["transition"][port] * time_unit * factor for port in case.netlist.inputs}
    ramp = max(ramps.values())
    if any(not math.isclose(value, ramp, rel_tol=1e-9) for value in ramps.values()):
        raise PathError(f"{case.name}: every input must have the same input transition")
    end = LEAD + ramp + case.window
    return {"ramp": ramp, "tedge": LEAD, "end": end, "stop": end + 0.1e-9, "step": ramp / STEPS_PER_RAMP}


def deck(case, cells, corner, header):
    times = schedule(case, header)
    half = kitlib.delay_trip_point(header) * corner.vdd
    capacitance_unit = kitlib.capacitance_scale_farads(header["capacitive_load_unit"])
    used = {cell_name for cell_name, *_ in case.netlist.instances}
    known = {cell.name: cell for cell in cells}
    instances = []
    for cell_name, name, connections, _ in case.netlist.instances:
        cell = known[cell_name]
        nodes = []
        for port in cell.ports:
            if port in cellmod.RAILS:
                nodes.append(f"rail_{port.lower()}")
            else:
                net = connections[port]
                load = port in cell.inputs
                nodes.append(_node(case, net, "far" if load else "near"))
        instances.append(f"x{name} {' '.join(nodes)} {cell_name}")
    wires = []
    for wire in case.wires:
        # Without wires each resistor is 1 ohm, because ngspice stops on a milliohm ("timestep too small")
        wires += [f"r_{wire.net} net_{wire.net} net_{wire.net}_far {{max(wired*{_fixed(wire.resistance)}, 1)}}",
                  f"cnear_{wire.net} net_{wire.net} 0 {{wired*{_fixed(wire.near)}}}",
                  f"cfar_{wire.net} net_{wire.net}_far 0 {{wired*{_fixed(wire.far)}}}"]
    sources = [f"vin_{port} net_{port} 0 pwl(0 {{from_{port}*vdd}} {{tedge}} {{from_{port}*vdd}} "
               f"{{tedge+ramp}} {{to_{port}*vdd}})" for port in case.netlist.inputs]
    for port in case.netlist.outputs:
        node = output_node(case, port)
        sources.append(f"bhold_{port} {node} 0 i=(v({node})-{{holdlevel_{port}*vdd}})*v(hold_on)*{{hold_{port}}}*1e-3")
    loads = [f"cload_{port} {output_node(case, port)} 0 {_fixed(case.sdc['load'][port] * capacitance_unit)}"
             for port in case.netlist.outputs]
    blocks = []
    for index, run in enumerate(case.runs):
        levels = _levels(case, run)
        for wired in (1, 0):
            echoes = [f"meas tran echo_{port} find v(net_{port}) at=0" for port in case.netlist.inputs]
            out = output_node(case, run.target)
            measures = [f"meas tran cross_input when v(net_{run.source})={_fixed(half)} cross=1"]
            measures += [f"meas tran cross_stage{number} when v({stage_node(case, stage)})={_fixed(half)} cross=1"
                         for number, stage in enumerate(run.stages)]
            measures += [f"meas tran cross_output when v({out})={_fixed(half)} cross=1",
                         f"meas tran start_output find v({out}) at={_fixed(times['tedge'])}",
                         f"meas tran end_output find v({out}) at={_fixed(times['end'])}"]
            names = ["echo_wired", "echo_temp"] + [line.split()[2] for line in echoes + measures]
            blocks.append(fill("path_run.sp", wired=wired, index=index,
                               levels="\n".join(f"alterparam {name}={value}" for name, value in levels.items()),
                               print=_fixed(times["step"] * 10), stop=_fixed(times["stop"]),
                               step=_fixed(times["step"]), echoes="\n".join(echoes),
                               measures="\n".join(measures), names=" ".join(names)).rstrip())
    first = _levels(case, case.runs[0])
    return fill("path.sp", case=case.name, corner=corner.name, library=spice.model_library(),
                process=corner.process, options=spice.DELAY_OPTIONS, temp=_fixed(corner.temp),
                vdd=_fixed(corner.vdd), ramp=_fixed(times["ramp"]), tedge=_fixed(times["tedge"]),
                levels=" ".join(f"{name}={value}" for name, value in first.items()),
                subcircuits="\n".join(known[name].netlist.rstrip() for name in sorted(used)),
                instances="\n".join(instances), wires="\n".join(wires), sources="\n".join(sources),
                loads="\n".join(loads), runs="\n".join(blocks))


def _close(value, want, tolerance):
    return abs(value - want) <= tolerance


def parse(log, label, case, vdd, temp):
    """[{"run", "wired", "delay": s, "stages": [s]}], times from the input's crossing."""
    blocks = spice.printed_blocks(log, "@run", label)
    results = []
    for index, run in enumerate(case.runs):
        for wired in (1, 0):
            at = f"{label}, run {index} ({run.label}, {'with' if wired else 'without'} wires)"
            block = blocks.get((index, wired))
            if block is None:
                raise spice.SimulationError(f"{at}: nothing printed")
            names = ["echo_wired", "echo_temp", "cross_input", "cross_output", "start_output", "end_output"]
            names += [f"echo_{port}" for port in case.netlist.inputs]
            names += [f"cross_stage{number}" for number in range(len(run.stages))]
            missing = [name for name in names if name not in block]
            if missing:
                raise spice.SimulationError(f"{at}: {', '.join(missing)} missing from the output")
            if block["echo_wired"] != wired or not _close(block["echo_temp"], temp, 1e-6):
                raise spice.SimulationError(f"{at}: echoed wiring {block['echo_wired']:g} and temperature "
                                            f"{block['echo_temp']:g}, intended {wired} and {temp:g}")
            levels = _levels(case, run)
            for port in case.netlist.inputs:
                if not _close(block[f"echo_{port}"], levels[f"from_{port}"] * vdd, 1e-6 * vdd):
                    raise spice.SimulationError(f"{at}: {port} starts at {block[f'echo_{port}']:.4g} V")
            start, end = (0.0, vdd) if run.output == "rise" else (vdd, 0.0)
            for name, want in (("start_output", start), ("end_output", end)):
                if not _close(block[name], want, LEVEL_TOLERANCE * vdd):
                    raise spice.SimulationError(f"{at}: {run.target} is at {block[name]:.4g} V "
                                                f"{'before the edge' if name == 'start_output' else 'at the window end'}"
                                                f", not {want:g} V")
            origin = block["cross_input"]
            results.append({"run": index, "wired": wired, "delay": block["cross_output"] - origin,
                            "stages": [block[f"cross_stage{number}"] - origin
                                       for number in range(len(run.stages))]})
    return results


def job(case, cells, corner, header):
    label = f"path {case.name} {corner.name}"
    parser = functools.partial(parse, case=case, vdd=corner.vdd, temp=corner.temp)
    return spice.Job(f"paths/{case.name}", deck(case, cells, corner, header), corner.process, parser, label)


def by_run(results):
    return {(result["run"], result["wired"]): result for result in results}


def simulate(case, cells, corner, header):
    return by_run(spice.run_jobs([job(case, cells, corner, header)], quiet=True)[0])


# OPENSTA

def _tool(command, environment=None, timeout=600, cwd=None):
    if shutil.which(command[0]) is None:
        raise PathError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, env={**os.environ, **(environment or {})}, capture_output=True,
                            text=True, timeout=timeout, cwd=cwd)
    return result.returncode, (result.stdout + result.stderr).splitlines()


def queries(case):
    return [(run.source, run.edge, run.target, run.output) for run in case.runs]


def sta_report(lines, wanted, where):
    """{query: {"type", "delay", "arrivals": {pin: s}}} from path.tcl's output; a query with no
    reported path maps to None."""
    problems = readcheck.problems(lines)
    if problems:
        raise PathError(f"{where}: OpenSTA printed\n" + "\n".join(problems[:10]))
    found, current, text = {}, None, []
    annotation, unannotated = False, []
    for line in lines:
        if line == "ufleak annotation":
            annotation = True
            continue
        if annotation:
            words = line.split()
            if line == "ufleak end":
                annotation = False
            elif len(words) == 4 and words[2] == "->":
                unannotated.append((words[1], words[3]))
            continue
        if line.startswith("ufleak path "):
            current, text = tuple(line.split()[2:]), []
        elif line == "ufleak end" and current is not None:
            try:
                checks_found = json.loads("\n".join(text))["checks"]
            except (json.JSONDecodeError, KeyError, TypeError):
                raise PathError(f"{where}: OpenSTA's report for {' '.join(current)} does not parse") from None
            if not checks_found:
                found[current] = None
            else:
                path = checks_found[0]
                try:
                    arrivals = {point["pin"]: float(point["arrival"]) for point in path["source_path"]}
                except (KeyError, TypeError, ValueError):
                    raise PathError(f"{where}: OpenSTA's report for {' '.join(current)} has a point "
                                    f"without a pin or an arrival") from None
                source, _, target, _ = current
                if source not in arrivals or target not in arrivals:
                    raise PathError(f"{where}: OpenSTA's path for {' '.join(current)} has no {source} or {target}")
                found[current] = {"type": path.get("type"), "delay": arrivals[target] - arrivals[source],
                                  "arrivals": {pin: time - arrivals[source] for pin, time in arrivals.items()}}
            current = None
        elif current is not None:
            text.append(line)
    for query in wanted:
        if query not in found:
            raise PathError(f"{where}: OpenSTA reported nothing for {' '.join(query)}")
    found["unannotated"] = unannotated
    return found


def sta(case, library, folder, spef_path=None, sdf_in=None, sdf_out=None):
    environment = {"LIBERTY": str(library), "NETLIST": str(case.netlist.path), "TOP": case.netlist.top,
                   "SDC": str(case.folder / f"{case.name}.sdc"), "SPEF": str(spef_path or ""),
                   "SDF": str(sdf_in or ""), "WRITE_SDF": str(sdf_out or ""),
                   "QUERIES": " ".join("{" + " ".join(query) + "}" for query in queries(case))}
    command = ["sta", "-no_init", "-no_splash", "-exit", str(paths.ROOT / "sta" / "path.tcl")]
    status, lines = _tool(command, environment)
    what = "with SPEF" if spef_path else "with SDF" if sdf_in else "without SPEF"
    (folder / f"sta_{what.replace(' ', '_').lower()}.log").write_text("\n".join(lines) + "\n")
    if status:
        raise PathError(f"OpenSTA timing {case.name} {what}: exit {status}\n" + "\n".join(lines[-10:]))
    return sta_report(lines, queries(case), f"OpenSTA timing {case.name} {what}")


# IVERILOG

def testbench(case, sdf_path):
    """A testbench that annotates the SDF and, per run, sets the held levels, waits, moves the source
    and prints each change of the run's output with its time."""
    inputs, outputs = case.netlist.inputs, case.netlist.outputs
    steps = []
    for index, run in enumerate(case.runs):
        levels = _levels(case, run)
        setting = " ".join(f"{port} = 1'b{levels[f'from_{port}']};" for port in inputs)
        steps += [f"        {setting}", f'        #10 $display("ufleak run {index} edge %0.4f", $realtime);',
                  f"        {run.source} = 1'b{levels[f'to_{run.source}']};", "        #10;"]
    monitors = [f'    always @({port}) $display("ufleak output {port} %b %0.4f", {port}, $realtime);'
                for port in outputs]
    return fill("path_testbench.v", sdf=str(sdf_path), top=case.netlist.top,
                registers=", ".join(inputs), outputs=", ".join(outputs),
                connections=", ".join(f".{port}({port})" for port in inputs + outputs),
                steps="\n".join(steps), monitors="\n".join(monitors))


def sdf_messages(lines, sdf_text):
    """vvp's lines about the SDF other than the two about the header's VOLTAGE and TEMPERATURE."""
    sdf_lines = sdf_text.splitlines()
    left = []
    for line in lines:
        if "SDF" not in line:
            continue
        match = SDF_HEADER_MESSAGE.match(line.strip())
        number = int(match.group(2)) if match else 0
        if match and 0 < number <= len(sdf_lines) \
                and sdf_lines[number - 1].strip().startswith(("(VOLTAGE", "(TEMPERATURE")):
            continue
        left.append(line)
    return left


def edge_times(lines, case):
    """{run: output edge time after the input edge, s} from the testbench's printed lines."""
    edges, changes = {}, []
    for line in lines:
        words = line.split()
        if line.startswith("ufleak run "):
            edges[int(words[2])] = float(words[4]) * 1e-9
        elif line.startswith("ufleak output "):
            changes.append((words[2], words[3], float(words[4]) * 1e-9))
    times = {}
    for index, run in enumerate(case.runs):
        if index not in edges:
            raise PathError(f"iverilog {case.name}: run {index} printed no edge")
        after = [time for port, value, time in changes
                 if port == run.target and time >= edges[index] and time < edges[index] + 10e-9
                 and value == ("1" if run.output == "rise" else "0")]
        if not after:
            raise PathError(f"iverilog {case.name}: {run.target} has no {run.output} after run {index}'s edge")
        times[index] = after[0] - edges[index]
    return times


def iverilog(case, sdf_path, folder):
    sdf_text = Path(sdf_path).read_text()
    if "(COND" in sdf_text:
        raise PathError(f"{paths.relative(sdf_path)}: holds COND, which iverilog does not read")
    bench = folder / "testbench.v"
    paths.write_text(bench, testbench(case, sdf_path.resolve()))
    cell_names = sorted({cell_name for cell_name, *_ in case.netlist.instances})
    models = [str(paths.ROOT / "verilog" / f"{name}.v") for name in cell_names]
    status, lines = _tool(["iverilog", "-gspecify", "-ginterconnect", "-o", str(folder / "testbench.vvp"),
                           str(bench), str(case.netlist.path), *models])
    if status or lines:
        raise PathError(f"iverilog {case.name}: exit {status}\n" + "\n".join(lines[-10:]))
    status, lines = _tool(["vvp", "-n", str(folder / "testbench.vvp")], cwd=folder)
    (folder / "vvp.log").write_text("\n".join(lines) + "\n")
    if status:
        raise PathError(f"vvp {case.name}: exit {status}\n" + "\n".join(lines[-10:]))
    left = sdf_messages(lines, sdf_text)
    if left:
        raise PathError(f"vvp {case.name}: SDF messages\n" + "\n".join(left[:10]))
    return edge_times(lines, case)


# GATES

def percent(figure, reference):
    return 100 * (figure - reference) / reference


def within_limit(figure, reference, limit=LIMIT_PERCENT):
    return abs(figure - reference) <= limit / 100 * abs(reference)


def wire_effect(sta_wired, sta_bare, spice_wired, spice_bare):
    """(ngspice's move in per cent, OpenSTA's move as a share of ngspice's, passed)."""
    move = percent(spice_wired, spice_bare)
    share = (sta_wired - sta_bare) / (spice_wired - spice_bare) if spice_wired != spice_bare else 0.0
    return move, share, abs(move) > WIRE_MOVE_PERCENT and share >= SPEF_SHARE


def sdf_agrees(figure, reference, limit=SDF_LIMIT):
    return abs(figure - reference) <= limit


def constrained(found):
    return found is not None and found["type"] == "output_delay"


def path_row(found, reference):
    """(figure text, passed) of one OpenSTA path delay against ngspice's; a path that OpenSTA
    does not report, or reports as unconstrained, fails."""
    if found is None:
        return "OpenSTA reports no path for this edge", False
    if not constrained(found):
        return f"OpenSTA reports the path as {found['type']}", False
    delay = found["delay"]
    return (f"OpenSTA {_ps(delay)} ps, ngspice {_ps(reference)} ps, {percent(delay, reference):+.1f}%",
            within_limit(delay, reference))


# STEP

def sdf_key(case, run):
    """The signoff/pending key under which a run's SDF read-back may stand as a listed miss."""
    return f"plan:check:sdf:{case.name}/{run.source}-{run.target}/{run.edge}-{run.output}"


def _ps(seconds):
    return f"{seconds * 1e12:.1f}"


def check_case(case, cells, corner, library, folder, simulated=None):
    """Results of one case and its report section; simulated holds the case's ngspice results where
    they were run with other cases' in one pool."""
    name = f"{case.name} {corner.name}"
    timed, wired_check = checks.Result(f"path {name}"), checks.Result(f"path SPEF {name}")
    results = [timed, wired_check]
    header = kitlib.read_header(library)
    spef_path = folder / f"{case.name}.spef"
    paths.write_text(spef_path, spef(case.netlist, case.nets, case.wires))
    sdf_path = folder / f"{case.name}.sdf"
    if simulated is None:
        simulated = simulate(case, cells, corner, header)
    bare = sta(case, library, folder)
    annotated = sta(case, library, folder, spef_path=spef_path, sdf_out=sdf_path)
    from_sdf = sta(case, library, folder, sdf_in=sdf_path)
    rows, stage_rows, effect_rows, sdf_rows = [], [], [], []
    for index, run in enumerate(case.runs):
        query = (run.source, run.edge, run.target, run.output)
        figures = {}
        for wired, report in ((1, annotated), (0, bare)):
            wiring = "with SPEF" if wired else "without SPEF"
            item = f"{run.label} {wiring}"
            found = report[query]
            reference = simulated[(index, wired)]["delay"]
            timed.add(item, *path_row(found, reference))
            if not constrained(found):
                continue
            delay = found["delay"]
            figures[wired] = (delay, reference)
            rows.append((run.label, wiring, delay, reference, percent(delay, reference)))
            for stage, time in zip(run.stages, simulated[(index, wired)]["stages"]):
                arrival = found["arrivals"].get(stage)
                stage_rows.append((run.label, wiring, stage, arrival, time))
        if len(figures) != 2:
            wired_check.add(run.label, "OpenSTA gives no figure to compare for one wiring", False)
        else:
            move, share, passed = wire_effect(figures[1][0], figures[0][0], figures[1][1], figures[0][1])
            wired_check.add(run.label, f"ngspice moves {move:+.1f}% with the wires, OpenSTA shows {share:.2f} "
                                       f"of that move", passed)
            effect_rows.append((run.label, figures[0][0], figures[1][0], figures[0][1], figures[1][1], move, share))
        sdf_check = checks.Result(f"path SDF {name} {run.label}", key=sdf_key(case, run))
        results.append(sdf_check)
        found = from_sdf[query]
        if found is None or 1 not in figures:
            sdf_check.add(run.label, "no SDF-annotated path" if found is None else "no Liberty figure to compare",
                          False)
            sdf_rows.append((run.label, figures.get(1, (None,))[0], None, None))
            continue
        difference = found["delay"] - figures[1][0]
        missed = list(dict.fromkeys(f"{start} -> {end}" for start, end in from_sdf["unannotated"]
                                    if start in found["arrivals"] and end in found["arrivals"]))
        sdf_check.add(run.label, f"SDF {_ps(found['delay'])} ps, Liberty with SPEF {_ps(figures[1][0])} ps, "
                                 f"{difference * 1e12:+.2f} ps"
                                 + (f"; read_sdf left {', '.join(missed)} unannotated" if missed else ""),
                      sdf_agrees(found["delay"], figures[1][0]) and not missed)
        sdf_rows.append((run.label, figures[1][0], found["delay"], None))
    if case.simulate_sdf:
        simulation = checks.Result(f"path iverilog {name}")
        results.append(simulation)
        times = iverilog(case, sdf_path, folder)
        for index, run in enumerate(case.runs):
            reference = annotated[(run.source, run.edge, run.target, run.output)]
            if reference is None:
                simulation.add(run.label, "no OpenSTA figure to compare", False)
                continue
            difference = times[index] - reference["delay"]
            simulation.add(run.label, f"iverilog {_ps(times[index])} ps, OpenSTA {_ps(reference['delay'])} ps, "
                                      f"{difference * 1e12:+.2f} ps", sdf_agrees(times[index], reference["delay"]))
            sdf_rows[index] = sdf_rows[index][:3] + (times[index],)
    return results, report_section(case, corner, rows, stage_rows, effect_rows, sdf_rows)


def _text(seconds, none="none"):
    return none if seconds is None else _ps(seconds)


def report_section(case, corner, rows, stage_rows, effect_rows, sdf_rows):
    lines = [f"## {case.name} at {corner.name}", "",
             "| run | wiring | OpenSTA ps | ngspice ps | error |", "|---|---|---|---|---|"]
    lines += [f"| {label} | {wiring} | {_ps(delay)} | {_ps(reference)} | {error:+.1f}% |"
              for label, wiring, delay, reference, error in rows]
    worst = max(((abs(percent(arrival, time)), label, wiring, stage) for label, wiring, stage, arrival, time
                 in stage_rows if arrival is not None), default=None)
    lines += ["", "Arrival at each stage output, from the input's crossing (not gated):", "",
              "| run | wiring | stage | OpenSTA ps | ngspice ps | error |", "|---|---|---|---|---|---|"]
    lines += [f"| {label} | {wiring} | {stage} | {'none' if arrival is None else _ps(arrival)} | {_ps(time)} | "
              f"{'' if arrival is None else f'{percent(arrival, time):+.1f}%'} |"
              for label, wiring, stage, arrival, time in stage_rows]
    if worst:
        lines += ["", f"Worst stage error: {worst[0]:.1f}% ({worst[3]}, {worst[1]}, {worst[2]})."]
    lines += ["", "| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | "
                  "ngspice with wires ps | ngspice move | OpenSTA share |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {label} | {_ps(bare)} | {_ps(wired)} | {_ps(spice_bare)} | {_ps(spice_wired)} | {move:+.1f}% | "
              f"{share:.2f} |" for label, bare, wired, spice_bare, spice_wired, move, share in effect_rows]
    lines += ["", "| run | Liberty with SPEF ps | from SDF ps | iverilog ps |", "|---|---|---|---|"]
    lines += [f"| {label} | {_text(liberty)} | {_text(from_sdf)} | {_text(simulated, 'not run')} |"
              for label, liberty, from_sdf, simulated in sdf_rows]
    return "\n".join(lines) + "\n"


def run_paths(corners, chosen_sets=None):
    """Results of every path case at the chosen corners and library sets, and the report."""
    corner_names = [corner.name for corner in corners]
    results, sections = [], []
    try:
        all_cells = cellmod.load()
        cases = read_cases(all_cells, corner_names, chosen_sets)
    except (PathError, cellmod.CellError) as error:
        result = checks.Result("path cases")
        result.add("paths/", str(error), False)
        return [result]
    if not cases:
        print(f"paths: no path case at {', '.join(corner_names)}, so no path is timed there")
    by_name = {corner.name: corner for corner in corners}

    # Every case's ngspice session runs in one pool, and OpenSTA then times each case
    ready = []
    for case in cases:
        corner = by_name[case.corner]
        library = records.library_path(corner.name, case.library)
        reason = records.stale(library)
        if reason:
            result = checks.Result(f"path {case.name} {corner.name}")
            result.add(paths.relative(library), reason, False)
            results.append(result)
            continue
        try:
            ready.append((case, corner, library, job(case, all_cells, corner, kitlib.read_header(library))))
        except ValueError as error:
            result = checks.Result(f"path {case.name} {corner.name}")
            result.add(case.name, str(error), False)
            results.append(result)
    try:
        simulated = spice.run_jobs([ready_job for *_, ready_job in ready], quiet=True)
    except spice.SimulationError as error:
        result = checks.Result("path simulation")
        result.add("ngspice", str(error), False)
        return results + [result]
    for (case, corner, library, _), outputs in zip(ready, simulated):
        folder = paths.BUILD / "paths" / case.name
        folder.mkdir(parents=True, exist_ok=True)
        try:
            found, section = check_case(case, all_cells, corner, library, folder, by_run(outputs))
        except (ValueError, spice.SimulationError, subprocess.TimeoutExpired, OSError) as error:
            result = checks.Result(f"path {case.name} {corner.name}")
            result.add(case.name, str(error), False)
            results.append(result)
            continue
        results += found
        sections.append(section)
    if sections:
        text = ("# Timed paths\n\n"
                f"Made by `make paths` (or `make check`) at {', '.join(corner_names)}. Each OpenSTA path delay, input "
                f"50% to output 50%, against the ngspice run of the same wiring, bound {LIMIT_PERCENT:g}%.\n\n"
                + "\n".join(sections))
        paths.write_text(paths.BUILD / "reports" / "paths.md", text)
    return results
