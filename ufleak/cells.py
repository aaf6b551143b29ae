import functools
import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import paths, spice

RAILS = ("VPWR", "VPB", "VGND", "VNB")
SUPPLY_RAILS = ("VPWR", "VPB")
GROUND_RAILS = ("VGND", "VNB")
MODEL_SECTION = "tt"                # model library section whose device names netlists may use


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
    flavour_check: dict | None = None
    info: dict = field(default_factory=dict)


# TOML FILES

TOML_KEY = r"""(?:"(?:[^"\\]|\\.)*"|'[^']*'|[A-Za-z0-9_-]+)"""
TOML_DOTTED = rf"{TOML_KEY}(?:\s*\.\s*{TOML_KEY})*"
TOML_HEADER = re.compile(rf"^\s*\[\[?\s*({TOML_DOTTED})\s*\]")
TOML_ASSIGN = re.compile(rf"^\s*({TOML_DOTTED})\s*=")


def _key_path(text):
    return tuple(part[1:-1] if part[0] in "\"'" else part for part in re.findall(TOML_KEY, text))


def toml_line(text, *keys):
    """Line that opens or sets a key path, else the line of its longest prefix found.

    tomllib keeps no line numbers, so the text is scanned for table headers and
    key lines. None when not even the first key is found."""
    located = []
    table = ()
    for number, line in enumerate(text.splitlines(), 1):
        header = TOML_HEADER.match(line)
        if header:
            table = _key_path(header.group(1))
            located.append((number, table))
            continue
        assign = TOML_ASSIGN.match(line)
        if assign:
            located.append((number, table + _key_path(assign.group(1))))
    for size in range(len(keys), 0, -1):
        for number, found in located:
            if found[:size] == keys[:size]:
                return number
    return None


def located(path, text, *keys):
    line = toml_line(text, *keys) if text else None
    return f"{paths.relative(path)}:{line}" if line else paths.relative(path)


def read_toml(path):
    path = Path(path)
    text = path.read_text()
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{paths.relative(path)}: {error}") from None
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise CellError(f"{located(path, text, name)}: {name} must be a [{name}] section")
    return text, table


# NETLIST READING

def _logical_lines(text, source="netlist"):
    """(number of the first physical line, text) of each line after '+' continuations are joined.

    Comment and blank lines are dropped first, so a '+' line continues the last
    line that holds something, as in ngspice."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if raw.startswith("+"):
            if not lines:
                raise CellError(f"{source}:{number}: continuation line with no line to continue")
            first, joined = lines[-1]
            lines[-1] = (first, joined + " " + raw[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _subckt_block(text, name, source="netlist"):
    block = None
    for number, line in _logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if block is None:
            if keyword == ".subckt" and words[1:2] == [name]:
                block = [(number, line)]
        elif keyword == ".subckt":
            raise CellError(f"{source}:{block[0][0]}: subcircuit {name} has no .ends before "
                            f"the .subckt on line {number}")
        else:
            block.append((number, line))
            if keyword == ".ends":
                return block
    raise CellError(f"{source}: no complete subcircuit {name}")


def extract_subckt(text, name, source="netlist"):
    return "\n".join(line for _, line in _subckt_block(text, name, source)) + "\n"


def parse_subckt(text, source="netlist"):
    return _parse_block(_logical_lines(text, source), source)


def _parse_block(block, source, models=None):
    if not block or block[0][1].split()[0].lower() != ".subckt":
        raise CellError(f"{source}: does not start with .subckt")
    number, header = block[0]
    ports = header.split()[2:]
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise CellError(f"{source}:{number}: port {', '.join(repeated)} is listed twice")
    devices = []
    for number, line in block[1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            break
        devices.append(_device(words, f"{source}:{number}", models))
    return ports, devices


def _device(words, where, models):
    name = words[0]
    if name[0].lower() != "x":
        raise CellError(f"{where}: only sky130_fd_pr subcircuit devices are read, not '{name}'")
    positional = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
    params = {}
    for word in words[1 + len(positional):]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise CellError(f"{where}: {name} parameter '{word}' is not NAME=VALUE")
        if key in params:
            raise CellError(f"{where}: {name} sets {key} twice")
        params[key] = value
    if len(positional) != 5:
        raise CellError(f"{where}: {name} has {len(positional)} words before its parameters, "
                        f"not four nodes and a model")
    if "w" not in params or "l" not in params:
        raise CellError(f"{where}: device {name} needs four nodes, a model, w and l")
    for key in ("w", "l"):
        value = params[key]

        # ngspice evaluates a braced size as a parameter expression, which can put a device in
        # another width bin of the sky130 models than the plain number selects
        if "{" in value or "}" in value:
            raise CellError(f"{where}: {name} {key}={value} is written in braces; give a SPICE number, "
                            f"because a braced size can select another model bin than the number it stands for")
        try:
            size = spice_number(value)
        except CellError:
            raise CellError(f"{where}: {name} {key}={value} is not a SPICE number") from None
        if size <= 0:
            raise CellError(f"{where}: {name} {key}={value} is not positive")
    model = positional[4]
    if models is not None and model.lower() not in models:
        raise CellError(f"{where}: {name} model {model} is no subcircuit or model of the kit "
                        f"model library (section {MODEL_SECTION})")
    return Device(name, positional[:4], model, params)


def spice_number(text):
    """Value of a SPICE number such as 150000u or 0.15."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = spice.NUMBER.fullmatch(text.lower())
    if not match:
        raise CellError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def length_copy(cell, k):
    """(subcircuit name, text) of the cell with every device's drawn length times k.

    Each length stays a plain number in the netlist's own notation (150000u at k = 1.0667
    becomes 160005u). At k = 1 it is the netlist's own text under its own name."""
    if k == 1:
        return cell.name, cell.netlist
    name = f"{cell.name}__k{k:.9g}".replace(".", "p")
    lines = []
    for line in cell.netlist.splitlines():
        words = line.split()
        if words[0].lower() in (".subckt", ".ends") and len(words) > 1:
            words[1] = name
        elif words[0].lower() != ".ends":
            words = [_scaled_length(word, k) if word.lower().startswith("l=") else word for word in words]
        lines.append(" ".join(words))
    return name, "\n".join(lines) + "\n"


def _scaled_length(word, k):
    key, _, value = word.partition("=")
    match = spice.NUMBER.fullmatch(value)
    if not match:
        raise CellError(f"length {word} is not a SPICE number")
    return f"{key}={float(match.group(1)) * k:.9g}{match.group(2) or ''}"


def lef_area(name, lef=None):
    text = Path(lef or paths.kit_lef()).read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$",
                      text, flags=re.M | re.S)
    size = match and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise CellError(f"kit LEF: no SIZE for {name}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# KIT DEVICE NAMES

MODEL_DEFINITION = re.compile(r"^[ \t]*\.(?:subckt|model)[ \t]+(\S+)", flags=re.M | re.I)


@functools.lru_cache(maxsize=None)
def model_names(section=MODEL_SECTION, pdk=None):
    """Lower-case names of every .subckt and .model that a model library section brings in."""
    return frozenset(word.lower() for _, text in spice.model_texts(section, pdk)
                     for word in MODEL_DEFINITION.findall(text))


# CELL LIST

def load(names=None, cell_list=None, built_only=True):
    cell_list = Path(cell_list or cell_list_path())
    text, table = read_toml(cell_list)

    # A cell whose status is misspelt or missing would silently drop out of the library.
    for name, entry in table.items():
        where = functools.partial(located, cell_list, text, name)
        if "status" in entry:
            _check_choice(name, entry, "status", where)
        elif built_only and not names:
            raise CellError(f"{where()}: [{name}] has no 'status' ({' or '.join(STATUSES)})")

    chosen = names or [name for name, entry in table.items()
                       if not built_only or entry["status"] == "built"]
    cells = []
    for name in chosen:
        if name not in table:
            raise CellError(f"{paths.relative(cell_list)}: no cell {name}")
        cells.append(make_cell(name, table[name], cell_list, text))
        twin = cells[-1].flavour_check and cells[-1].flavour_check["twin"]
        if twin and twin not in table:
            raise CellError(f"{located(cell_list, text, name, 'flavour_check')}: [{name}] flavour_check "
                            f"twin {twin} is not a cell of {paths.relative(cell_list)}")
    return cells


STATUSES = ("built", "planned")
CHOICES = {"status": STATUSES, "side_states": ("split",), "high_z_output": ("held",)}
TEXT_KEYS = ("area_note", "devices_note", "grid_cell")
THREE_STATE_KEYS = ("high_z_output", "disable_resistor")
CELL_KEYS = {"netlist", "inputs", "outputs", "function", "area", "three_state", "kit_reference",
             "flavour_check", *CHOICES, *TEXT_KEYS, *THREE_STATE_KEYS}


def _check_choice(name, entry, key, where):
    value = entry[key]
    allowed = CHOICES[key]
    if value not in allowed:
        if len(allowed) == 1:
            rule = f"is not {allowed[0]!r}"
        else:
            rule = f"is neither {', '.join(map(repr, allowed[:-1]))} nor {allowed[-1]!r}"
        raise CellError(f"{where(key)}: [{name}] {key} = {value!r} {rule}")


def _check_values(name, entry, where):
    """Every optional key of a cell's section holds a value the flow understands."""
    for key in CHOICES:
        if key in entry:
            _check_choice(name, entry, key, where)
    for key in TEXT_KEYS:
        if key not in entry:
            continue
        if not isinstance(entry[key], str):
            raise CellError(f"{where(key)}: [{name}] {key} = {entry[key]!r} is not a string")
        if not entry[key].strip():
            raise CellError(f"{where(key)}: [{name}] {key} is empty")
    if "kit_reference" in entry and not isinstance(entry["kit_reference"], bool):
        raise CellError(f"{where('kit_reference')}: [{name}] kit_reference = {entry['kit_reference']!r} "
                        f"is neither true nor false")
    if "disable_resistor" in entry:
        resistor = entry["disable_resistor"]
        if isinstance(resistor, bool) or not isinstance(resistor, (int, float)) or not resistor > 0:
            raise CellError(f"{where('disable_resistor')}: [{name}] disable_resistor = {resistor!r} "
                            f"is not a resistance in ohms")
    for key in THREE_STATE_KEYS:
        if key in entry and "three_state" not in entry:
            raise CellError(f"{where(key)}: [{name}] has {key} but no three_state")


def _check_expression(name, entry, key, where):
    """A function or three_state expression of the cell's inputs, as the value it takes at each input vector."""
    expression = entry[key]
    if not isinstance(expression, str):
        raise CellError(f"{where(key)}: [{name}] {key} = {expression!r} is not an expression")
    inputs = entry["inputs"]
    try:
        return [evaluate(expression, dict(zip(inputs, levels)))
                for levels in itertools.product((0, 1), repeat=len(inputs))]
    except CellError as error:
        raise CellError(f"{where(key)}: [{name}] {key} {error}") from None


def _check_pins(name, entry, where):
    """where(key) gives the 'file:line' of a key of the cell's section."""
    for key in ("inputs", "outputs"):
        pins = entry[key]
        if not isinstance(pins, list) or not all(isinstance(pin, str) and pin for pin in pins):
            raise CellError(f"{where(key)}: [{name}] {key} must be a list of pin names")
        for pin in pins:
            if pins.count(pin) > 1:
                raise CellError(f"{where(key)}: [{name}] lists {pin} twice in {key}")
            if pin in RAILS:
                raise CellError(f"{where(key)}: [{name}] lists the rail {pin} in {key}")
    both = [pin for pin in entry["inputs"] if pin in entry["outputs"]]
    if both:
        raise CellError(f"{where('outputs')}: [{name}] lists {', '.join(both)} "
                        f"as both an input and an output")


def _netlist_block(name, entry, where):
    """Netlist file as named in messages, and the cell's subcircuit as numbered lines."""
    netlist = entry["netlist"]
    if netlist == "kit":
        path = paths.kit_spice()
    elif isinstance(netlist, str) and netlist:
        path = paths.ROOT / netlist
    else:
        raise CellError(f"{where('netlist')}: [{name}] netlist must be \"kit\" or a file name")
    if not path.is_file():
        raise CellError(f"{where('netlist')}: [{name}] netlist {paths.relative(path)} does not exist")
    source = paths.relative(path)
    return source, _subckt_block(path.read_text(), name, source)


def make_cell(name, entry, cell_list=None, cell_list_text=None):
    cell_list = Path(cell_list or cell_list_path())
    if cell_list_text is None and cell_list.is_file():
        cell_list_text = cell_list.read_text()

    def where(*keys):
        return located(cell_list, cell_list_text, name, *keys)

    for key in entry:
        if key not in CELL_KEYS:
            raise CellError(f"{where(key)}: [{name}] {key} is not a cell-list key")
    for key in ("netlist", "inputs", "outputs", "function", "area"):
        if key not in entry:
            raise CellError(f"{where()}: [{name}] has no '{key}'")
    _check_pins(name, entry, where)
    area = entry["area"]
    if area != "lef" and (isinstance(area, bool) or not isinstance(area, (int, float)) or area <= 0):
        raise CellError(f"{where('area')}: [{name}] area {area!r} is neither \"lef\" nor a positive number")

    if entry.get("three_state") and entry.get("high_z_output") != "held":
        raise CellError(f"{where('high_z_output')}: [{name}] is three-state and needs high_z_output = \"held\", "
                        f"the rule by which its high-impedance states are simulated")
    _check_values(name, entry, where)
    source, block = _netlist_block(name, entry, where)
    ports, devices = _parse_block(block, source, model_names())
    header = f"{source}:{block[0][0]}"
    for pin in [*entry["inputs"], *entry["outputs"], *RAILS]:
        if pin not in ports:
            raise CellError(f"{header}: subcircuit {name} has no port {pin}")
    for port in ports:
        if port not in [*entry["inputs"], *entry["outputs"], *RAILS]:
            raise CellError(f"{header}: port {port} of {name} has no direction in "
                            f"{where()}")
    _check_expression(name, entry, "function", where)
    if "three_state" in entry:
        levels = set(_check_expression(name, entry, "three_state", where))
        if len(levels) == 1:
            raise CellError(f"{where('three_state')}: [{name}] three_state '{entry['three_state']}' "
                            f"is {'true' if levels.pop() else 'false'} at every input vector")
    _check_outputs(name, entry["outputs"], devices, block, source)

    text = "\n".join(line for _, line in block) + "\n"
    area = lef_area(name) if area == "lef" else float(area)
    flavour = _flavour_check(name, entry, where) if "flavour_check" in entry else None
    return Cell(name=name, inputs=list(entry["inputs"]), outputs=list(entry["outputs"]),
                function=entry["function"], area=area, netlist=text, ports=ports,
                devices=devices, three_state=entry.get("three_state", ""),
                kit_reference=bool(entry.get("kit_reference", False)),
                grid_cell=entry.get("grid_cell", ""), area_note=entry.get("area_note", ""),
                flavour_check=flavour, info=dict(entry))


def _check_outputs(name, outputs, devices, block, source):
    """Each output is on a device channel, and no device that is always on ties it to a rail."""
    for output in outputs:
        if not any(output in (device.nodes[0], device.nodes[2]) for device in devices):
            raise CellError(f"{source}:{block[0][0]}: output {output} of {name} reaches no device "
                            f"drain or source")

    # device lines follow the .subckt line in order
    for device, (number, _) in zip(devices, block[1:]):
        drain, gate, source_node = device.nodes[:3]
        model = device.model.lower()
        always_on = ("nfet" in model and gate in SUPPLY_RAILS) or ("pfet" in model and gate in GROUND_RAILS)
        for output, rail in ((drain, source_node), (source_node, drain)):
            if always_on and output in outputs and rail in RAILS:
                raise CellError(f"{source}:{number}: {device.name} ties output {output} to {rail} "
                                f"because its gate is on {gate}")


FLAVOUR_KEYS = {"twin", "state", "w", "l"}


def _flavour_check(name, entry, where):
    """The twin, state and pull-up size (um) of a cell's threshold-flavour cross-check."""
    check = entry["flavour_check"]
    here = where("flavour_check")
    if not isinstance(check, dict) or set(check) != FLAVOUR_KEYS:
        raise CellError(f"{here}: [{name}] flavour_check must be a table of exactly "
                        f"{', '.join(sorted(FLAVOUR_KEYS))}")
    if not isinstance(check["twin"], str) or check["twin"] == name:
        raise CellError(f"{here}: [{name}] flavour_check twin must name another cell")
    for key in ("w", "l"):
        value = check[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CellError(f"{here}: [{name}] flavour_check {key} = {value!r} is not a size in um")
    try:
        parse_when(check["state"], entry["inputs"])
    except (CellError, AttributeError):
        raise CellError(f"{here}: [{name}] flavour_check state {check['state']!r} is not a full "
                        f"vector of {', '.join(entry['inputs'])}") from None
    return {"twin": check["twin"], "state": check["state"], "w": float(check["w"]), "l": float(check["l"])}


def flavour_pairs(cells):
    """(cell, twin) of every cell with a flavour cross-check; a twin outside cells is loaded."""
    known = {cell.name: cell for cell in cells}
    pairs = []
    for cell in cells:
        if cell.flavour_check:
            twin = cell.flavour_check["twin"]
            pairs.append((cell, known.get(twin) or load([twin], built_only=False)[0]))
    return pairs


def fets(cells):
    """(model, W um, L um) of every device the cells draw, sorted."""
    return sorted({(device.model, spice_number(device.params["w"]), spice_number(device.params["l"]))
                   for cell in cells for device in cell.devices})


def pull_up_models(cell):
    """Models of the PMOS devices with a terminal on VPWR."""
    return sorted({device.model for device in cell.devices
                   if "pfet" in device.model and "VPWR" in (device.nodes[0], device.nodes[2])})


# STATES

EXPRESSION_TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01]|[!&|^()])")
OPERATORS = set("!&|^()")


@functools.lru_cache(maxsize=None)
def _expression(expression):
    """Pin names of a Liberty boolean expression, in order, and its value as a function of pin levels.

    Precedence is Liberty's: ! binds first, then ^, then &, then |."""
    garbled = CellError(f"'{expression}' is not a boolean expression of pins, 0 and 1 "
                        f"with ! & | ^ and parentheses")
    tokens = []
    position = 0
    while expression[position:].strip():
        token = EXPRESSION_TOKEN.match(expression, position)
        if not token:
            raise garbled
        tokens.append(token.group(1))
        position = token.end()
    tokens.append(None)
    names = []
    cursor = 0

    def take(token):
        nonlocal cursor
        if tokens[cursor] != token:
            return False
        cursor += 1
        return True

    def operand():
        nonlocal cursor
        if take("!"):
            inner = operand()
            return lambda values: not inner(values)
        if take("("):
            inner = either()
            if not take(")"):
                raise garbled
            return inner
        token = tokens[cursor]
        if token is None or token in OPERATORS:
            raise garbled
        cursor += 1
        if token in ("0", "1"):
            return lambda values, level=token == "1": level
        names.append(token)
        return lambda values: bool(values[token])

    def chain(symbol, lower, combine):
        def parse():
            left = lower()
            while take(symbol):
                left = functools.partial(combine, left, lower())
            return left
        return parse

    exclusive = chain("^", operand, lambda left, right, values: left(values) != right(values))
    both = chain("&", exclusive, lambda left, right, values: left(values) and right(values))
    either = chain("|", both, lambda left, right, values: left(values) or right(values))
    function = either()
    if tokens[cursor] is not None:
        raise garbled
    return tuple(names), function


def evaluate(expression, values):
    """Value of a Liberty boolean expression (! & | ^, parentheses, 0 and 1)."""
    names, function = _expression(expression)
    for name in names:
        if name not in values:
            raise CellError(f"'{expression}' names {name}, which is not an input")
    return bool(function(values))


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


def high_z(cell, vector):
    """True where the three_state expression holds at an input vector."""
    return bool(cell.three_state) and evaluate(cell.three_state, vector)


def enable_pins(cell):
    """Inputs named in the three_state expression."""
    named = set(re.findall(r"[A-Za-z_]\w*", cell.three_state or ""))
    return [pin for pin in cell.inputs if pin in named]


def side_states(cell, pin):
    """Every level of the other inputs at which the pin switches a driven output, in states order."""
    sides = []
    for state in states(cell):
        side = tuple((other, level) for other, level in state.values if other != pin)
        vectors = [dict(side, **{pin: level}) for level in (0, 1)]
        if side in sides or any(high_z(cell, vector) for vector in vectors):
            continue
        if evaluate(cell.function, vectors[0]) != evaluate(cell.function, vectors[1]):
            sides.append(side)
    return sides


@dataclass(frozen=True)
class Variant:
    state: State
    output: str = ""                # three-state output held by its own source
    hold: int | None = None         # level the output is held at; None leaves it free

    @property
    def when(self):
        return self.state.when

    @property
    def key(self):
        return self.when if self.hold is None else f"{self.when} {self.output}={self.hold}"


def variants(cell, floating=False):
    """The states of a leakage deck, in deck order.

    A high-impedance state becomes two variants, its output held at 0 and at VDD,
    because on a bus another driver holds it. With floating the state with its
    output free is kept as well, for the re-simulation report."""
    result = []
    for state in states(cell):
        if not state.high_z:
            result.append(Variant(state))
            continue
        if len(cell.outputs) != 1:
            raise CellError(f"{cell.name}: a three-state cell needs exactly one output, "
                            f"not {', '.join(cell.outputs) or 'none'}")
        if floating:
            result.append(Variant(state))
        result += [Variant(state, cell.outputs[0], level) for level in (0, 1)]
    return result


def split_key(key):
    """(when, held output, level) of a state key such as 'A&!TE Z=1'; the last two are None
    for a state whose output is free."""
    when, _, hold = key.partition(" ")
    if not hold:
        return when, None, None
    output, _, level = hold.partition("=")
    if not re.fullmatch(r"[A-Za-z_]\w*", output) or level not in ("0", "1"):
        raise CellError(f"state '{key}' is neither a when string nor a when string "
                        f"with its output held at 0 or 1")
    return when, output, int(level)


def supply_terminals(key):
    """Terminals at VDD in a state, whose currents in make its power over VDD."""
    _, output, level = split_key(key)
    return SUPPLY_RAILS + (output,) if level == 1 else SUPPLY_RAILS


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

def _is_probability(value):
    # bool is a subclass of int, so TOML true would pass as 1
    return isinstance(value, (int, float)) and not isinstance(value, bool) and 0 <= value <= 1


def _check_probabilities(name, entry, inputs, where):
    """where(*keys) gives the file and line of a key under the cell's section."""
    if not isinstance(entry, dict):
        raise CellError(f"{where()}: {name} must be a [{name}] section")
    if "states" not in entry:
        for pin, value in entry.items():
            if pin not in inputs:
                raise CellError(f"{where(pin)}: {name} has no input {pin}")
            if not _is_probability(value):
                raise CellError(f"{where(pin)}: {name}.{pin} = {value!r} is not a probability")
        return

    others = sorted(set(entry) - {"states"})
    if others:
        raise CellError(f"{where(others[0])}: {name} gives both a state table and input "
                        f"probabilities ({', '.join(others)})")
    given = entry["states"]
    if not isinstance(given, dict):
        raise CellError(f"{where('states')}: {name}.states = {given!r} is not a table of "
                        f"state probabilities")
    whens = {State(tuple(zip(inputs, levels)), False).when
             for levels in itertools.product((0, 1), repeat=len(inputs))}
    for when, value in given.items():
        if when not in whens:
            raise CellError(f"{where('states', when)}: {name} has no state {when}")
        if not _is_probability(value):
            raise CellError(f"{where('states', when)}: {name} state {when} = {value!r} "
                            f"is not a probability")

    # a state left out would weigh nothing in cell_leakage_power
    missing = sorted(whens - set(given))
    if missing:
        raise CellError(f"{where('states')}: {name} state table leaves out {', '.join(missing)}")
    total = sum(given.values())
    if abs(total - 1) > 1e-9:
        raise CellError(f"{where('states')}: {name} state probabilities sum to {total:.12g}, not 1")


def check_probability_file(path=None, cell_list=None):
    """The probability table, after every section is checked against the whole cell list.

    A missing file is refused, because every input would silently take 0.5."""
    path = Path(path or probabilities_path())
    cell_list = Path(cell_list or cell_list_path())
    if not path.is_file():
        raise CellError(f"{paths.relative(path)} is missing; it gives each input's probability of being high")
    text, table = read_toml(path)
    cell_list_text, known = read_toml(cell_list)
    for name, entry in table.items():
        if name not in known:
            raise CellError(f"{located(path, text, name)}: [{name}] names no cell of "
                            f"{paths.relative(cell_list)}")
        listed = known[name]
        for key in ("inputs", "outputs"):
            if key not in listed:
                raise CellError(f"{located(cell_list, cell_list_text, name)}: [{name}] has no '{key}'")
        _check_pins(name, listed, lambda *keys: located(cell_list, cell_list_text, name, *keys))
        _check_probabilities(name, entry, listed["inputs"],
                             lambda *keys: located(path, text, name, *keys))
    return table


def state_probabilities(cell, table=None, path=None):
    """Probability of each state by when string, from input probabilities or a state table.

    With no table the probability file is read and checked whole."""
    if table is None:
        path = Path(path or probabilities_path())
        table = check_probability_file(path)
    source = paths.relative(path) if path else "probability table"
    entry = table.get(cell.name, {})
    _check_probabilities(cell.name, entry, cell.inputs, lambda *keys: source)

    names = [state.when for state in states(cell)]
    if "states" in entry:
        return {when: float(entry["states"][when]) for when in names}
    high = {pin: float(entry.get(pin, 0.5)) for pin in cell.inputs}
    result = {}
    for state in states(cell):
        probability = 1.0
        for pin, level in state.values:
            probability *= high[pin] if level else 1 - high[pin]
        result[state.when] = probability
    return result


# STEP

def write_cells(cells):
    for cell in cells:
        path = paths.BUILD / "cells" / f"{cell.name}.spice"
        paths.write_text(path, cell.netlist)
        print(f"cells: {cell.name}: {len(cell.devices)} devices, ports {' '.join(cell.ports)}")
