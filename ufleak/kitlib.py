import copy
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import corners, paths

UNITS = ("delay_model", "time_unit", "voltage_unit", "current_unit",
         "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}"
                   for kind in ("input", "output", "slew_lower", "slew_upper")
                   for edge in ("rise", "fall"))
NUMBERS = THRESHOLDS + ("slew_derate_from_library", "default_max_transition")
TEMPLATES = ("power_lut_template", "lu_table_template")
POWER_UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}

CELL_LINE = re.compile(r"\s*cell\s*\(")
TOKEN = re.compile(r'(\s+|/\*.*?\*/|\\\r?\n)|("(?:[^"\\]|\\.)*")|([(){}:;,])|((?:[^\s(){}:;,"\\/]|/(?!\*))+)',
                   re.S)
BRACES = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)
STRING, WORD = 2, 4


class Shipped(NamedTuple):
    name: str
    process: str
    temp: float
    vdd: float
    path: Path


# LIBERTY PARSER

class Node:
    """A simple attribute (value), a complex attribute (args) or a group (args and items)."""

    def __init__(self, name, line, start):
        self.name, self.line, self.start, self.end = name, line, start, start
        self.args, self.value, self.items = [], None, None

    def find(self, name):
        return next((item for item in self.items if item.name == name and item.items is None), None)

    def groups(self, name):
        return [item for item in self.items if item.name == name and item.items is not None]


def _unquote(text):
    if text.startswith('"'):
        text = text[1:-1]
    return re.sub(r"\\\r?\n", "", text)


def _tokens(text, source, first_line):
    tokens, position, line = [], 0, first_line
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"{source}:{line}: garbled text {text[position:position + 30]!r}")
        if match.lastindex != 1:
            tokens.append((match.lastindex, match.group(), line, position, match.end()))
        line += match.group().count("\n")
        position = match.end()
    return tokens


def parse(text, source, first_line=1):
    """Top-level statements of Liberty text as Node trees."""
    tokens = _tokens(text, source, first_line)
    position = 0

    def take(expected=None):
        nonlocal position
        if position == len(tokens):
            line = tokens[-1][2] if tokens else first_line
            raise ValueError(f"{source}:{line}: text ends inside a statement or group")
        token = tokens[position]
        position += 1
        if expected and token[1] != expected:
            raise ValueError(f"{source}:{token[2]}: expected '{expected}', found '{token[1]}'")
        return token

    def fail(token, what):
        raise ValueError(f"{source}:{token[2]}: {what} '{token[1]}'")

    def block(inside):
        items = []
        while True:
            if position == len(tokens) and not inside:
                return items, len(text)
            token = take()
            if token[1] == "}":
                if not inside:
                    fail(token, "unmatched")
                return items, token[4]
            if token[0] != WORD:
                fail(token, "unexpected")
            node = Node(token[1], token[2], token[3])
            mark = take()
            if mark[1] == ":":
                value = take()
                if value[0] not in (WORD, STRING):
                    fail(value, "bad value")
                node.value = _unquote(value[1])
                node.end = take(";")[4]
            elif mark[1] == "(":
                token = take()
                while token[1] != ")":
                    if token[0] not in (WORD, STRING):
                        fail(token, "bad argument")
                    node.args.append(_unquote(token[1]))
                    token = take()
                    if token[1] == ",":
                        token = take()
                    elif token[1] != ")":
                        fail(token, "expected ',' or ')', found")
                after = take()
                if after[1] == "{":
                    node.items, node.end = block(True)
                elif after[1] == ";":
                    node.end = after[4]
                else:
                    fail(after, "expected '{' or ';', found")
            else:
                fail(mark, f"expected ':' or '(' after {token[1]}, found")
            items.append(node)

    return block(False)[0]


def group_end(text, start, source):
    """Offset just past the brace that closes the group opened at or after start."""
    depth = 0
    for match in BRACES.finditer(text, start):
        if match.group() == "{":
            depth += 1
        elif match.group() == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    line = text.count("\n", 0, start) + 1
    raise ValueError(f"{source}:{line}: group has no closing brace")


def floats(node, source, words=None):
    """Numbers of a complex attribute such as index_1("1, 2, 3"), or of one of its rows."""
    try:
        return [float(word) for word in ",".join(node.args if words is None else [words]).split(",")]
    except ValueError:
        raise ValueError(f"{source}:{node.line}: {node.name} holds a word that is not a number") from None


def library_group(nodes, source):
    if len(nodes) != 1 or nodes[0].name != "library" or nodes[0].items is None:
        raise ValueError(f"{source}: not a single library group")
    return nodes[0]


def attribute(group, name, source):
    node = group.find(name)
    if node is None:
        raise ValueError(f"{source}: no {name} in {group.name} at line {group.line}")
    return node


def number(node, source):
    try:
        return float(node.value)
    except (TypeError, ValueError):
        raise ValueError(f"{source}:{node.line}: {node.name} '{node.value}' is not a number") from None


# SHIPPED CORNERS

def shipped_corners(directory=None):
    directory = Path(directory or paths.kit_liberty_dir())
    prefix = paths.cell_library_dir().name + "__"
    if not directory.is_dir():
        raise ValueError(f"{directory}: no kit Liberty directory")
    shipped = []
    for path in sorted(directory.glob(f"{prefix}*.lib")):
        match = corners.NAME.match(path.name[len(prefix):-len(".lib")])
        if match:
            process, minus, degrees, volts, hundredths = match.groups()
            temp = -float(degrees) if minus else float(degrees)
            shipped.append(Shipped(match.group(0), process, temp, int(volts) + int(hundredths) / 100, path))
    if not shipped:
        raise ValueError(f"{directory}: no {prefix}CORNER.lib files")
    return shipped


def nearest_shipped(corner, directory=None):
    shipped = shipped_corners(directory)
    pool = [entry for entry in shipped if entry.process == corner.process] or shipped
    temp_span = corners.TEMP_RANGE[1] - corners.TEMP_RANGE[0]
    vdd_span = corners.VDD_RANGE[1] - corners.VDD_RANGE[0]
    # distance |dT|/165 C + |dV|/0.35 V, rounded so equal distances tie and the name decides
    return min(pool, key=lambda entry: (round(abs(entry.temp - corner.temp) / temp_span
                                              + abs(entry.vdd - corner.vdd) / vdd_span, 9),
                                        entry.name)).path


# HEADER

def leakage_scale_watts(unit_text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)?(pW|nW|uW|mW|W)", unit_text.strip())
    if not match or float(match.group(1) or 1) <= 0:
        raise ValueError(f"leakage_power_unit '{unit_text}' is not a power unit (pW, nW, uW, mW, W)")
    return float(match.group(1) or 1) * POWER_UNITS[match.group(2)]


def voltage_scale_volts(unit_text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)?(mV|V)", unit_text.strip())
    if not match or float(match.group(1) or 1) <= 0:
        raise ValueError(f"voltage_unit '{unit_text}' is not a voltage unit (mV, V)")
    return float(match.group(1) or 1) * {"mV": 1e-3, "V": 1.0}[match.group(2)]


def time_scale_seconds(unit_text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)?(ps|ns|us)", unit_text.strip())
    if not match or float(match.group(1) or 1) <= 0:
        raise ValueError(f"time_unit '{unit_text}' is not a time unit (ps, ns, us)")
    return float(match.group(1) or 1) * TIME_UNITS[match.group(2)]


def capacitance_scale_farads(statement):
    match = re.fullmatch(r'\s*capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?(ff|pf)"?\s*\)\s*;?\s*',
                         statement, flags=re.I)
    if not match:
        raise ValueError(f"'{statement}' is not a capacitive_load_unit in ff or pf")
    return float(match.group(1)) * CAPACITANCE_UNITS[match.group(2).lower()]


_headers = {}


def _header_text(path):
    if not path.is_file():
        raise ValueError(f"{path}: no such Liberty file")
    lines = []
    with path.open() as handle:
        for line in handle:
            if CELL_LINE.match(line):
                return "".join(lines) + "}\n"
            lines.append(line)
    return "".join(lines)


def _read_header(path):
    text = _header_text(path)
    library = library_group(parse(text, path), path)
    header = {"path": path, "library": library.args[0] if library.args else ""}
    for name in UNITS:
        header[name] = attribute(library, name, path).value
    node = attribute(library, "capacitive_load_unit", path)
    header["capacitive_load_unit"] = text[node.start:node.end]
    try:
        capacitance_scale_farads(header["capacitive_load_unit"])
    except ValueError as error:
        raise ValueError(f"{path}:{node.line}: {error}") from None
    for name in NUMBERS:
        header[name] = number(attribute(library, name, path), path)

    header["templates"] = {group.args[0]: text[group.start:group.end]
                           for name in TEMPLATES for group in library.groups(name) if group.args}
    if not header["templates"]:
        raise ValueError(f"{path}: no power_lut_template or lu_table_template groups")

    waveforms = library.groups("normalized_driver_waveform")
    if not waveforms:
        raise ValueError(f"{path}: no normalized_driver_waveform group")
    group = waveforms[0]
    waveform = {"text": text[group.start:group.end]}
    for name in ("index_1", "index_2"):
        waveform[name] = np.array(floats(attribute(group, name, path), path))
    rows = attribute(group, "values", path)
    values = [floats(rows, path, row) for row in rows.args]
    if [len(row) for row in values] != [len(waveform["index_2"])] * len(waveform["index_1"]):
        raise ValueError(f"{path}:{rows.line}: normalized_driver_waveform values do not match its indices")
    waveform["values"] = np.array(values)
    header["normalized_driver_waveform"] = waveform

    header["voltage_map"] = {}
    for node in library.items:
        if node.name == "voltage_map" and node.items is None:
            if len(node.args) != 2:
                raise ValueError(f"{path}:{node.line}: voltage_map needs a name and a voltage")
            header["voltage_map"][node.args[0]] = floats(node, path, node.args[1])[0]
    if not header["voltage_map"]:
        raise ValueError(f"{path}: no voltage_map")
    return header


def read_header(path):
    path = Path(path)
    if str(path) not in _headers:
        _headers[str(path)] = _read_header(path)
    return copy.deepcopy(_headers[str(path)])


# CELL GRIDS

_texts = {}


def cell_text(path, cell_name):
    """Text of one cell group, found by brace counting from its cell line, and its first line number."""
    path = Path(path)
    if str(path) not in _texts:
        if not path.is_file():
            raise ValueError(f"{path}: no such Liberty file")
        _texts[str(path)] = path.read_text()
    text = _texts[str(path)]
    match = re.search(rf'^[ \t]*cell\s*\(\s*"?{re.escape(cell_name)}"?\s*\)\s*\{{', text, flags=re.M)
    if not match:
        raise ValueError(f"{path}: no cell {cell_name}")
    return text[match.start():group_end(text, match.start(), path)], text.count("\n", 0, match.start()) + 1


def _grid(table, source, names):
    grid = {"template": table.args[0] if table.args else ""}
    for name in names:
        node = table.find(name)
        grid[name] = floats(node, source) if node else []
    return grid


def _timing_tables(cell, path, cell_name):
    """(key, table group) of every two-index table in the timing groups of a cell.

    The key is (related pin, pin, name). The name is the table's, prefixed by a timing_type other
    than combinational and suffixed by '@' and the when string. Where two groups still share a
    key, as the S arcs of a MUX2 written once per sense do, each name also takes '~' and the
    timing_sense. A second table under one key after that is refused rather than one of them taken."""
    found = []
    for pin in cell.groups("pin"):
        name = pin.args[0] if pin.args else ""
        for arc in pin.groups("timing"):
            related, kind = arc.find("related_pin"), arc.find("timing_type")
            when, sense = arc.find("when"), arc.find("timing_sense")
            prefix = "" if kind is None or kind.value == "combinational" else kind.value + ":"
            suffix = f"@{when.value}" if when is not None else ""
            for table in arc.items:
                if table.items is None or table.find("index_1") is None or table.find("index_2") is None:
                    continue
                key = (related.value if related else "", name, prefix + table.name + suffix)
                found.append((key, sense.value if sense is not None else "", table))
    counts = {}
    for key, _, _ in found:
        counts[key] = counts.get(key, 0) + 1
    tables = {}
    for key, sense, table in found:
        named = (*key[:2], f"{key[2]}~{sense}") if counts[key] > 1 and sense else key
        if named in tables:
            raise ValueError(f"{path}:{table.line}: second {key} table in {cell_name}")
        tables[named] = table
    return list(tables.items())


def table_name(name):
    """The bare Liberty table name of a key name such as 'three_state_enable:cell_rise@A'."""
    return re.split(r"[@~]", name.rpartition(":")[2])[0]


def cell_tables(path, cell_name):
    """Delay and transition tables of a cell with their values, keyed as _timing_tables keys them."""
    text, line = cell_text(path, cell_name)
    cell = parse(text, path, first_line=line)[0]
    tables = {}
    for key, table in _timing_tables(cell, path, cell_name):
        grid = _grid(table, path, ("index_1", "index_2"))
        rows = attribute(table, "values", path)
        values = [floats(rows, path, row) for row in rows.args]
        if [len(row) for row in values] != [len(grid["index_2"])] * len(grid["index_1"]):
            raise ValueError(f"{path}:{rows.line}: {table.name} values do not match its indices")
        grid["values"] = values
        tables[key] = grid
    return tables


def cell_grids(path, cell_name):
    text, line = cell_text(path, cell_name)
    cell = parse(text, path, first_line=line)[0]
    timing, power = {}, {}
    for key, table in _timing_tables(cell, path, cell_name):
        timing[key] = _grid(table, path, ("index_1", "index_2"))
    for pin in cell.groups("pin"):
        name = pin.args[0] if pin.args else ""
        direction = pin.find("direction")
        if direction is None or direction.value != "input":
            continue
        for group in pin.groups("internal_power"):
            for table in group.items:
                if table.items is None or table.find("index_1") is None:
                    continue
                grid = _grid(table, path, ("index_1",))
                if power.setdefault((name, table.name), grid) != grid:
                    raise ValueError(f"{path}:{table.line}: {cell_name} pin {name} has unequal {table.name} grids")
    return {"timing": timing, "power": power}


# LEAKAGE

def leakage_scale(library, path):
    """Watts per unit of a library's leakage_power_unit."""
    unit = attribute(library, "leakage_power_unit", path)
    try:
        return leakage_scale_watts(unit.value)
    except ValueError as error:
        raise ValueError(f"{path}:{unit.line}: {error}") from None


def leakage_states(cell, path, scale):
    """(when, watts) of every leakage_power group of a cell, in file order."""
    states = []
    for group in cell.groups("leakage_power"):
        when = group.find("when")
        if when is None:
            raise ValueError(f"{path}:{group.line}: leakage_power without when")
        value = number(attribute(group, "value", path), path)
        if not math.isfinite(value):
            raise ValueError(f"{path}:{group.line}: leakage_power value '{value}' is not finite")
        states.append((when.value, value * scale))
    return states


def cell_leakage(path, cell_name):
    """{when: watts} of a shipped cell's leakage_power groups, in the unit its header states."""
    path = Path(path)
    scale = leakage_scale(library_group(parse(_header_text(path), path), path), path)
    text, line = cell_text(path, cell_name)
    cell = parse(text, path, first_line=line)[0]
    states = {}
    for group, (when, watts) in zip(cell.groups("leakage_power"), leakage_states(cell, path, scale)):
        if when in states:
            raise ValueError(f"{path}:{group.line}: {cell_name} has a second leakage_power when {when}")
        states[when] = watts
    if not states:
        raise ValueError(f"{path}: {cell_name} has no leakage_power group")
    return states


def corner_header(corner):
    """The library header of the shipped corner nearest a corner."""
    return read_header(nearest_shipped(corner))


def delay_trip_point(header):
    """The one delay trip point of a library, as a share of VDD, where every input and output
    threshold is the same."""
    shares = {header[f"{kind}_threshold_pct_{edge}"] for kind in ("input", "output") for edge in ("rise", "fall")}
    if len(shares) != 1:
        raise ValueError(f"{header['path']}: the input and output trip points differ, so one crossing "
                         f"cannot serve both")
    return shares.pop() / 100
