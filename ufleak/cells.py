import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import paths

RAILS = ("VPWR", "VPB", "VGND", "VNB")


def cell_list_path():
    return paths.ROOT / "cells" / "cells.toml"


def probabilities_path():
    return paths.ROOT / "conditions" / "state_probability.toml"


class CellError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    function: str
    area: float
    netlist: str                    # subcircuit text as drawn
    ports: list
    devices: list
    three_state: str = ""
    kit_reference: bool = False
    grid_cell: str = ""
    area_note: str = ""
    info: dict = field(default_factory=dict)


# NETLIST READING

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return [line for line in lines if line and not line.startswith("*")]


def extract_subckt(text, name, source="netlist"):
    lines = _logical_lines(text)
    body = None
    for line in lines:
        words = line.split()
        if body is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
                body = [line]
        else:
            body.append(line)
            if words[0].lower() == ".ends":
                return "\n".join(body) + "\n"
    raise CellError(f"{source}: no complete subcircuit {name}")


def parse_subckt(text, source="netlist"):
    lines = _logical_lines(text)
    if not lines or lines[0].split()[0].lower() != ".subckt":
        raise CellError(f"{source}: does not start with .subckt")
    ports = lines[0].split()[2:]
    devices = []
    for line in lines[1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            break
        if not words[0][0].lower() == "x":
            raise CellError(f"{source}: only sky130_fd_pr subcircuit devices are read, not '{words[0]}'")
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) != 5 or "l" not in params or "w" not in params:
            raise CellError(f"{source}: device {words[0]} needs four nodes, a model, w and l")
        devices.append(Device(words[0], positional[:4], positional[4], params))
    return ports, devices


def spice_number(text):
    """Value of a SPICE number such as 150000u or 0.15."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise CellError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def scaled_netlist(cell, parameter="lscale"):
    """The subcircuit with each device's drawn length multiplied by a parameter."""
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        params = dict(device.params)
        params["l"] = "{" + params["l"] + "*" + parameter + "}"
        words = [device.name, *device.nodes, device.model]
        words += [f"{key}={value}" for key, value in params.items()]
        lines.append(" ".join(words))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def lef_area(name, lef=None):
    text = Path(lef or paths.kit_lef()).read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$",
                      text, flags=re.M | re.S)
    size = match and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise CellError(f"kit LEF: no SIZE for {name}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# CELL LIST

def load(names=None, cell_list=None, built_only=True):
    cell_list = Path(cell_list or cell_list_path())
    table = tomllib.loads(cell_list.read_text())
    chosen = names or [name for name, entry in table.items()
                       if not built_only or entry.get("status") == "built"]
    cells = []
    for name in chosen:
        if name not in table:
            raise CellError(f"{cell_list}: no cell {name}")
        cells.append(make_cell(name, table[name], cell_list))
    return cells


def netlist_text(name, entry, base=None):
    if entry["netlist"] == "kit":
        return extract_subckt(paths.kit_spice().read_text(), name, source="kit SPICE")
    path = Path(base or paths.ROOT) / entry["netlist"]
    return extract_subckt(path.read_text(), name, source=str(path))


def make_cell(name, entry, cell_list=None):
    cell_list = cell_list or cell_list_path()
    where = f"{cell_list}: {name}"
    for key in ("netlist", "inputs", "outputs", "function", "area"):
        if key not in entry:
            raise CellError(f"{where}: no '{key}'")
    text = netlist_text(name, entry)
    ports, devices = parse_subckt(text, source=where)
    for pin in [*entry["inputs"], *entry["outputs"], *RAILS]:
        if pin not in ports:
            raise CellError(f"{where}: the subcircuit has no port {pin}")
    for port in ports:
        if port not in [*entry["inputs"], *entry["outputs"], *RAILS]:
            raise CellError(f"{where}: port {port} has no direction in the cell list")
    area = lef_area(name) if entry["area"] == "lef" else float(entry["area"])
    return Cell(name=name, inputs=list(entry["inputs"]), outputs=list(entry["outputs"]),
                function=entry["function"], area=area, netlist=text, ports=ports,
                devices=devices, three_state=entry.get("three_state", ""),
                kit_reference=bool(entry.get("kit_reference", False)),
                grid_cell=entry.get("grid_cell", ""), area_note=entry.get("area_note", ""),
                info=dict(entry))


# STATES

def evaluate(expression, values):
    """Value of a Liberty boolean expression (! & | ^, parentheses, 0 and 1)."""
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    text = text.replace("^", " != ")
    names = re.findall(r"[A-Za-z_]\w*", expression)
    for name in names:
        if name not in values:
            raise CellError(f"'{expression}' names {name}, which is not an input")
    return bool(eval(text, {"__builtins__": {}}, {key: bool(value) for key, value in values.items()}))


@dataclass(frozen=True)
class State:
    values: tuple                   # (pin, 0 or 1) in input order
    high_z: bool

    @property
    def when(self):
        return "&".join(pin if level else "!" + pin for pin, level in self.values)

    def level(self, pin):
        return dict(self.values)[pin]


def states(cell):
    """Every input vector, high-impedance where the three_state expression is true."""
    result = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = tuple(zip(cell.inputs, levels))
        high_z = bool(cell.three_state) and evaluate(cell.three_state, dict(values))
        result.append(State(values, high_z))
    result.sort(key=lambda state: state.when)
    return result


def parse_when(when, inputs):
    """Input vector of a when string that names every input once."""
    levels = {}
    for term in when.split("&"):
        term = term.strip()
        pin = term.lstrip("!").strip()
        if pin not in inputs or pin in levels or term.count("!") > 1:
            raise CellError(f"when '{when}' is not a full vector of {', '.join(inputs)}")
        levels[pin] = 0 if term.startswith("!") else 1
    if set(levels) != set(inputs):
        raise CellError(f"when '{when}' is not a full vector of {', '.join(inputs)}")
    return tuple((pin, levels[pin]) for pin in inputs)


# PROBABILITIES

def state_probabilities(cell, table=None, path=None):
    """Probability of each state by when string, from input probabilities or a state table."""
    path = Path(path or probabilities_path())
    if table is None:
        table = tomllib.loads(path.read_text()) if path.exists() else {}
    entry = table.get(cell.name, {})
    names = [state.when for state in states(cell)]
    if "states" in entry:
        given = dict(entry["states"])
        unknown = [when for when in given if when not in names]
        if unknown:
            raise CellError(f"{path}: {cell.name} has no state {', '.join(unknown)}")
        total = sum(given.values())
        if any(not 0 <= value <= 1 for value in given.values()) or abs(total - 1) > 1e-9:
            raise CellError(f"{path}: {cell.name} state probabilities sum to {total:.12g}, not 1")
        return {when: float(given.get(when, 0.0)) for when in names}
    for pin, value in entry.items():
        if pin not in cell.inputs:
            raise CellError(f"{path}: {cell.name} has no input {pin}")
        if not isinstance(value, (int, float)) or not 0 <= value <= 1:
            raise CellError(f"{path}: {cell.name}.{pin} = {value!r} is not a probability")
    high = {pin: float(entry.get(pin, 0.5)) for pin in cell.inputs}
    result = {}
    for state in states(cell):
        probability = 1.0
        for pin, level in state.values:
            probability *= high[pin] if level else 1 - high[pin]
        result[state.when] = probability
    return result
