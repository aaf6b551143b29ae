import functools
import math
import re

from . import cells as cellmod
from . import spice
from .leakage import fill, instance, node

SLEW = 0.1e-9                   # input slew, 20 to 80%
RAMP = SLEW / 0.6               # 0 to 100% time of the kit's ramp driver waveform
LOAD = 5e-15                    # output load
SETTLE = 2e-9                   # wait after each ramp
MAX_STEP = RAMP / 50
AC_FREQUENCY = 1e6
AC_POINTS = 41                  # bias points from 0 to VDD
TOLERANCE = 2e-6
EDGES = ("rise", "fall")


# SIDE STATES

def side_state(cell, pin):
    """Levels of the other inputs at which the pin controls the output.

    The first state in cells.states order wins where flipping the pin flips
    the function and neither vector is high impedance."""
    if pin not in cell.inputs:
        raise cellmod.CellError(f"{cell.name}: {pin} is not an input")
    for state in cellmod.states(cell):
        side = tuple((other, level) for other, level in state.values if other != pin)
        vectors = [dict(side, **{pin: level}) for level in (0, 1)]
        if cell.three_state and any(cellmod.evaluate(cell.three_state, vector) for vector in vectors):
            continue
        if cellmod.evaluate(cell.function, vectors[0]) != cellmod.evaluate(cell.function, vectors[1]):
            return side
    raise cellmod.CellError(f"{cell.name}: no side state lets {pin} switch {cell.function}")


# DECK PIECES

def _number(value):
    return f"{value:.9g}"


def _testbench(cell, corner, sources):
    """Values the transient and AC decks share: models, the cell, rails, load and sources."""
    xdut = instance(cell)
    if len(cell.outputs) != 1:
        raise cellmod.CellError(f"{cell.name}: pin capacitance needs exactly one output")
    return {"cell": cell.name, "corner": corner.name, "library": spice.model_library(),
            "process": corner.process, "options": spice.OPTIONS, "temp": _number(corner.temp),
            "netlist": cell.netlist.rstrip(), "instance": xdut, "vdd": _number(corner.vdd),
            "sources": "\n".join(sources), "output": node("pin", cell.outputs[0]), "load": _number(LOAD)}


def _rail_levels(corner):
    return {rail: corner.vdd if rail in ("VPWR", "VPB") else 0.0 for rail in cellmod.RAILS}


# TRANSIENT DECK

def timeline(cell):
    """Input phases of the transient and the window of every measured edge.

    Each pin has three phases: the side inputs settle with the pin low, the
    pin rises, the pin falls. Every phase lasts one ramp and the settle time."""
    window = RAMP + SETTLE
    phases = []
    windows = {}
    for pin in cell.inputs:
        side = dict(side_state(cell, pin))
        start = len(phases) * window
        for level in (0, 1, 0):
            phases.append((len(phases) * window, dict(side, **{pin: level})))
        windows[pin] = {"rise": (start + window, start + 2 * window),
                        "fall": (start + 2 * window, start + 3 * window)}
    return phases, windows, len(phases) * window + RAMP


def _waveform(pin, phases, vdd):
    points = [(0.0, phases[0][1][pin])]
    for (start, levels), (_, previous) in zip(phases[1:], phases):
        if levels[pin] != previous[pin]:
            points += [(start, previous[pin]), (start + RAMP, levels[pin])]
    return " ".join(f"{_number(time)} {_number(vdd * level)}" for time, level in points)


def deck(cell, corner):
    phases, windows, stop = timeline(cell)
    sources = [f"vin_{pin.lower()} {node('pin', pin)} 0 pwl({_waveform(pin, phases, corner.vdd)})"
               for pin in cell.inputs]
    values = _testbench(cell, corner, sources)
    pins = []
    for pin in cell.inputs:
        name = pin.lower()
        start = windows[pin]["rise"][0]
        sides = [f"meas tran side_{name}_{side.lower()} find v({node('pin', side)}) at={_number(start)}"
                 for side in cell.inputs if side != pin]
        edges = {f"{edge}_{end}": _number(time) for edge in EDGES
                 for end, time in zip(("from", "to"), windows[pin][edge])}
        pins.append(fill("capacitance_pin.sp", sides="\n".join(sides), pin=name, output=values["output"],
                         half=_number(corner.vdd / 2), **edges).rstrip("\n"))
    return fill("capacitance.sp", step=_number(MAX_STEP), stop=_number(stop), pins="\n".join(pins), **values)


# PARSERS

_MEASURED = re.compile(r"^(\w+)\s*=\s*(\S+)")


def _values(log, label):
    values = {}
    for line in log.splitlines():
        if re.search(r"\bfailed\b", line, flags=re.I):
            raise spice.SimulationError(f"{label}: ngspice says '{line.strip()}'")
        match = _MEASURED.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise spice.SimulationError(f"{label}: '{line.strip()}' does not parse") from None
        if not math.isfinite(value):
            raise spice.SimulationError(f"{label}: '{line.strip()}' is not finite")
        values[match.group(1).lower()] = value
    return values


def _check(values, expected, where):
    for name, want in expected.items():
        if name not in values:
            raise spice.SimulationError(f"{where}: {name} missing from the output")
        got = values[name]
        if not math.isclose(got, want, rel_tol=TOLERANCE, abs_tol=TOLERANCE):
            raise spice.SimulationError(f"{where}: echoed {name} = {got:g}, intended {want:g}")


def parse(log, label, corner, sides, windows):
    """Rise and fall capacitance per pin from the transient's measurements.

    The integral of i(vin) is the charge into the source's plus terminal, so
    a rising ramp that charges the pin reads negative."""
    values = _values(log, label)
    expected = {rail.lower(): level for rail, level in _rail_levels(corner).items()}
    _check(values, dict(expected, echo_temp=corner.temp), label)
    results = {}
    for pin, side in sides.items():
        name = pin.lower()
        _check(values, {f"side_{name}_{other.lower()}": corner.vdd * level for other, level in side},
               f"{label}, pin {pin}")
        results[pin] = {}
        for edge in EDGES:
            where = f"{label}, pin {pin} {edge}"
            for key in (f"q_{name}_{edge}", f"t_{name}_{edge}"):
                if key not in values:
                    raise spice.SimulationError(f"{where}: {key} missing from the output")
            begin, end = windows[pin][edge]
            crossing = values[f"t_{name}_{edge}"]
            if not begin <= crossing <= end:
                raise spice.SimulationError(f"{where}: output crossed 50% at {crossing:g} s, "
                                            f"outside the window {begin:g} to {end:g} s")
            drawn = -values[f"q_{name}_{edge}"]
            if (drawn <= 0) if edge == "rise" else (drawn >= 0):
                raise spice.SimulationError(f"{where}: charge drawn from the pin's source is "
                                            f"{drawn:g} C, the wrong sign for a {edge}")
            results[pin][edge] = abs(drawn) / corner.vdd
    return results


def job(cell, corner, name):
    sides = {pin: side_state(cell, pin) for pin in cell.inputs}
    _, windows, _ = timeline(cell)
    label = f"{cell.name} capacitance {corner.name}"
    parser = functools.partial(parse, corner=corner, sides=sides, windows=windows)
    return spice.Job(name, deck(cell, corner), corner.process, parser, label)


# SMALL-SIGNAL CROSS-CHECK

# The Miller peak at the switching threshold is narrow, so the sweep takes 40
# steps. With 18 steps the kit NAND3's pin A read 0.9% above a 180-step sweep.
def biases(vdd):
    return [round(vdd * index / (AC_POINTS - 1), 9) for index in range(AC_POINTS)]


def ac_deck(cell, corner, pin):
    side = dict(side_state(cell, pin))
    sources = []
    for other in cell.inputs:
        if other == pin:
            sources.append(f"vin_{other.lower()} {node('pin', other)} 0 dc 0 ac 1")
        else:
            sources.append(f"vin_{other.lower()} {node('pin', other)} 0 dc {_number(corner.vdd * side[other])}")
    values = _testbench(cell, corner, sources)

    # Each side probe carries its own leading space, so a one-input cell leaves no trailing space
    sides = "".join(f" v({node('pin', other)})" for other in cell.inputs if other != pin)
    blocks = [fill("capacitance_ac_bias.sp", pin=pin.lower(), bias=_number(bias), index=index,
                   sides=sides, frequency=_number(AC_FREQUENCY)).rstrip("\n")
              for index, bias in enumerate(biases(corner.vdd))]
    return fill("capacitance_ac.sp", biases="\n".join(blocks), **values)


def ac_parse(log, label, corner, pin, side):
    """Capacitance at each bias and its trapezoid mean over 0 to VDD."""
    blocks = {key[0]: values for key, values in spice.printed_blocks(log, "@bias", label).items()}
    points = []
    for index, bias in enumerate(biases(corner.vdd)):
        where = f"{label}, pin {pin}, bias {bias:g} V"
        values = blocks.get(index)
        if values is None:
            raise spice.SimulationError(f"{where}: nothing printed")
        expected = {"v(echo_temp)": corner.temp, f"v({node('pin', pin)})": bias}
        expected.update({f"v({node('pin', other)})": corner.vdd * level for other, level in side})
        expected.update({f"v({node('rail', rail)})": level for rail, level in _rail_levels(corner).items()})
        _check(values, expected, where)
        capacitance = values.get("capacitance")
        if capacitance is None or not math.isfinite(capacitance) or capacitance <= 0:
            raise spice.SimulationError(f"{where}: capacitance {capacitance} missing or not positive")
        points.append([bias, capacitance])
    area = sum((right[0] - left[0]) * (right[1] + left[1]) / 2 for left, right in zip(points, points[1:]))
    return {"ac_mean": area / corner.vdd, "points": points}


def ac_job(cell, corner, pin, name):
    side = side_state(cell, pin)
    label = f"{cell.name} pin {pin} capacitance ac {corner.name}"
    parser = functools.partial(ac_parse, corner=corner, pin=pin, side=side)
    return spice.Job(name, ac_deck(cell, corner, pin), corner.process, parser, label)
