import functools
import math
import re

from . import cells as cellmod
from . import spice
from .deck import fill, instance, node

SLEW = 0.1e-9                   # input slew, 20 to 80%
RAMP = SLEW / 0.6               # 0 to 100% time of the kit's ramp driver waveform
LOAD = 5e-15                    # output load
SETTLE = 2e-9                   # wait after each ramp
MAX_STEP = RAMP / 50
AC_FREQUENCY = 1e6
AC_POINTS = 41                  # bias points from 0 to VDD
TOLERANCE = 2e-6
# An enable edge couples charge onto the high-impedance output: 47 mV at tt and 49 mV at ss on
# the 5 fF load, which leakage takes nanoseconds to restore. 10% of VDD, the margin at which an
# output counts as settled at its rail, still shows that the output never switched.
HOLD = 0.10                     # output movement allowed while an enable pin ramps, times VDD
EDGES = ("rise", "fall")


# SIDE STATES

enable_pins = cellmod.enable_pins


def side_state(cell, pin):
    """Levels of the other inputs at which the pin is measured.

    For a pin that sets the function, the first state in cells.states order
    wins where flipping the pin flips the function and neither vector is high
    impedance. An enable pin takes the other inputs of the first state."""
    if pin not in cell.inputs:
        raise cellmod.CellError(f"{cell.name}: {pin} is not an input")
    if pin in enable_pins(cell):
        first = cellmod.states(cell)[0]
        side = tuple((other, level) for other, level in first.values if other != pin)
        driving_level(cell, pin, side)
        return side
    sides = cellmod.side_states(cell, pin)
    if not sides:
        raise cellmod.CellError(f"{cell.name}: no side state lets {pin} switch {cell.function}")
    return sides[0]


def driving_level(cell, pin, side):
    """Level of an enable pin at which the output is driven, the side inputs held as given."""
    driven = [level for level in (0, 1)
              if not cellmod.evaluate(cell.three_state, dict(side, **{pin: level}))]
    if len(driven) != 1:
        raise cellmod.CellError(f"{cell.name}: {pin} does not move {cell.outputs[0]} between driven "
                                f"and high impedance with {dict(side)}")
    return driven[0]


def data_level(cell, pin):
    """Level the output takes when an enable pin drives it, the other inputs at the pin's side state."""
    side = side_state(cell, pin)
    return int(cellmod.evaluate(cell.function, dict(side, **{pin: driving_level(cell, pin, side)})))


def high_z_states(cell):
    """States in which the output is measured from a source of its own."""
    return [state for state in cellmod.states(cell) if state.high_z]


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

LEAD = 1e-9                     # input levels held from the DC operating point until the edge
HOLD_SIEMENS = 1e-3             # holds a high-impedance output at its data's level, released over LEAD/2 to 3 LEAD/4


def window():
    """The measured window of every run: from the edge's start until SETTLE after the ramp."""
    return (LEAD, LEAD + RAMP + SETTLE)


def runs(cell):
    """The transients of the deck, one per measured edge, each from the DC operating point of
    its initial levels: [(pin, state, edge, before, hold)].

    An input's runs move it from 0 to 1 (rise) or 1 to 0 (fall) with the others at its side
    state; state is None. The three-state output's runs move the copy's output source in
    each high-impedance state, whose index is state. before holds the levels at time 0. An
    enable pin's edge out of high impedance starts with the output held at the level its
    data drives (hold, in VDD), because a high-impedance output keeps the level that was on
    it, and that must be the data's; hold is None elsewhere."""
    found = []
    enables = enable_pins(cell)
    for pin in cell.inputs:
        side = dict(side_state(cell, pin))
        for edge in EDGES:
            before = dict(side, **{pin: 0 if edge == "rise" else 1})
            hold = None
            if pin in enables and cellmod.evaluate(cell.three_state, before):
                hold = data_level(cell, pin)
            found.append((pin, None, edge, before, hold))
    output = cell.outputs[0]
    for index, state in enumerate(high_z_states(cell)):
        for edge in EDGES:
            found.append((output, index, edge, dict(state.values, **{output: 0 if edge == "rise" else 1}), None))
    return found


def _sources(cell, corner):
    """Input sources of xdut, and of the copy where the output is three-state, each moving once
    at LEAD between the levels from_NAME and to_NAME that a run sets."""
    def source(name, node_name, param):
        return (f"{name} {node_name} 0 pwl(0 {{from_{param}*vdd}} {{lead}} {{from_{param}*vdd}} "
                f"{{lead+ramp}} {{to_{param}*vdd}})")
    sources = [source(f"vin_{pin.lower()}", node("pin", pin), pin.lower()) for pin in cell.inputs]
    if cell.three_state:
        connections = [node("rail", port) if port in cellmod.RAILS else node("output", port)
                       for port in cell.ports]
        sources.append(f"xoutput {' '.join(connections)} {cell.name}")
        sources += [source(f"voutput_{pin.lower()}", node("output", pin), "output_" + pin.lower())
                    for pin in cell.inputs + cell.outputs]
        output = node("pin", cell.outputs[0])
        sources += ["vholding hold_on 0 pwl(0 {holding} {lead*0.5} {holding} {lead*0.75} 0)",
                    f"bhold {output} 0 i=(v({output})-{{held*vdd}})*v(hold_on)*{HOLD_SIEMENS:g}"]
    return sources


def _params(cell, pin, state, edge, before, hold):
    """Levels of one run: the moving source goes from its level in before to the other."""
    first = cell.inputs[0]
    idle = dict(side_state(cell, first), **{first: 0})
    copy = {name: 0 for name in cell.inputs + cell.outputs}
    if cell.three_state:
        copy.update(high_z_states(cell)[0].values)
    levels = before if state is None else idle
    params = [(f"from_{other.lower()}", levels[other]) for other in cell.inputs]
    params += [(f"to_{other.lower()}", (1 - levels[other]) if other == pin and state is None else levels[other])
               for other in cell.inputs]
    if cell.three_state:
        levels = copy if state is None else before
        params += [(f"from_output_{name.lower()}", levels[name]) for name in cell.inputs + cell.outputs]
        params += [(f"to_output_{name.lower()}", (1 - levels[name]) if name == pin and state is not None
                    else levels[name]) for name in cell.inputs + cell.outputs]
        params += [("holding", 0 if hold is None else 1), ("held", 0 if hold is None else hold)]
    return params


def deck(cell, corner):
    """Two transients an input pin, and two a high-impedance state of a three-state output,
    each from the DC operating point of its initial levels and moving one source once."""
    values = _testbench(cell, corner, _sources(cell, corner))
    plan = runs(cell)
    initial = " ".join(f"{name}={value}" for name, value in _params(cell, *plan[0]))
    begin, end = window()
    span = {"from": _number(begin), "to": _number(end)}
    blocks = []
    for index, (pin, state, edge, before, hold) in enumerate(plan):
        levels = "\n".join(f"alterparam {name}={value}" for name, value in _params(cell, pin, state, edge, before, hold))
        name = pin.lower()
        if state is None:
            sides = [f"meas tran side_{name}_{edge}_{other.lower()} find v({node('pin', other)}) at=0"
                     for other in cell.inputs if other != pin]
            sides.append(f"meas tran start_{name}_{edge} find v({node('pin', pin)}) at=0")
            piece = "capacitance_enable.sp" if pin in enable_pins(cell) else "capacitance_pin.sp"
            measures = fill(piece, sides="\n".join(sides), pin=name, edge=edge, output=values["output"],
                            **({} if pin in enable_pins(cell) else {"half": _number(corner.vdd / 2)}), **span)
        else:
            sides = [f"meas tran side_{name}_{state}_{edge}_{other.lower()} find v({node('output', other)}) at=0"
                     for other in cell.inputs]
            sides.append(f"meas tran start_{name}_{state}_{edge} find v({node('output', pin)}) at=0")
            measures = fill("capacitance_output.sp", sides="\n".join(sides), pin=name, state=state, edge=edge, **span)
        blocks.append(fill("capacitance_run.sp", levels=levels, index=index, step=_number(MAX_STEP),
                           stop=_number(end + LEAD), measures=measures.rstrip("\n")).rstrip("\n"))
    return fill("capacitance.sp", lead=_number(LEAD), ramp=_number(RAMP), params=initial,
                runs="\n".join(blocks), **values)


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


def _charge(values, where, key, edge, vdd):
    if key not in values:
        raise spice.SimulationError(f"{where}: {key} missing from the output")
    drawn = -values[key]
    if (drawn <= 0) if edge == "rise" else (drawn >= 0):
        raise spice.SimulationError(f"{where}: charge drawn from the pin's source is "
                                    f"{drawn:g} C, the wrong sign for a {edge}")
    return abs(drawn) / vdd


def _hold(values, where, name, edge, held, vdd):
    """An enable pin's edge leaves the output within HOLD of VDD of the level its data drives."""
    for bound in ("high", "low"):
        key = f"{bound}_{name}_{edge}"
        if key not in values:
            raise spice.SimulationError(f"{where}: {key} missing from the output")
        if not abs(values[key] - held) <= HOLD * vdd:
            raise spice.SimulationError(f"{where}: output reached {values[key]:g} V, more than "
                                        f"{HOLD:.0%} of VDD from the {held:g} V its data drives")


def _crossing(values, where, name, edge, window):
    key = f"t_{name}_{edge}"
    if key not in values:
        raise spice.SimulationError(f"{where}: {key} missing from the output")
    begin, end = window
    crossing = values[key]
    if not begin <= crossing <= end:
        raise spice.SimulationError(f"{where}: output crossed 50% at {crossing:g} s, "
                                    f"outside the window {begin:g} to {end:g} s")


def _echoes(log, label, corner):
    values = _values(log, label)
    expected = {rail.lower(): level for rail, level in _rail_levels(corner).items()}
    _check(values, dict(expected, echo_temp=corner.temp), label)
    return values


def _inputs(values, label, corner, sides, holds):
    """Rise and fall capacitance per input pin, each edge from its own run.

    The integral of i(vin) is the charge into the source's plus terminal, so
    a rising ramp that charges the pin reads negative."""
    results = {}
    for pin, side in sides.items():
        name = pin.lower()
        results[pin] = {}
        for edge in EDGES:
            where = f"{label}, pin {pin} {edge}"
            expected = {f"side_{name}_{edge}_{other.lower()}": corner.vdd * level for other, level in side}
            expected[f"start_{name}_{edge}"] = corner.vdd * (0 if edge == "rise" else 1)
            _check(values, expected, where)
            if pin in holds:
                _hold(values, where, name, edge, holds[pin], corner.vdd)
            else:
                _crossing(values, where, name, edge, window())
            results[pin][edge] = _charge(values, where, f"q_{name}_{edge}", edge, corner.vdd)
    return results


def _output_levels(values, label, corner, output):
    """Rise and fall capacitance of the three-state output in each high-impedance state."""
    pin, states = output
    name = pin.lower()
    levels = {}
    for index, state in enumerate(states):
        where = f"{label}, pin {pin} at {state.when}"
        levels[state.when] = {}
        for edge in EDGES:
            expected = {f"side_{name}_{index}_{edge}_{other.lower()}": corner.vdd * level
                        for other, level in state.values}
            expected[f"start_{name}_{index}_{edge}"] = corner.vdd * (0 if edge == "rise" else 1)
            _check(values, expected, f"{where} {edge}")
            levels[state.when][edge] = _charge(values, f"{where} {edge}", f"q_{name}_{index}_{edge}",
                                               edge, corner.vdd)
    return levels


def greatest(levels, where):
    """The greater capacitance over the high-impedance states, per edge."""
    if not levels:
        raise spice.SimulationError(f"{where}: no high-impedance state measured")
    result = {}
    for edge in EDGES:
        found = [edges.get(edge) for edges in levels.values()]
        if any(value is None or not math.isfinite(value) for value in found):
            raise spice.SimulationError(f"{where} {edge}: a high-impedance state has no finite value")
        result[edge] = max(found)
    return result


def parse(log, label, corner, sides, holds=None, output=None):
    """Rise and fall capacitance per pin, the three-state output's the greater over its states."""
    values = _echoes(log, label, corner)
    results = _inputs(values, label, corner, sides, holds or {})
    if output is not None:
        results[output[0]] = greatest(_output_levels(values, label, corner, output),
                                      f"{label}, pin {output[0]}")
    return results


def output_parse(log, label, corner, output):
    """The three-state output's rise and fall capacitance in each high-impedance state.

    The input pins' measurements of the same log are left to parse."""
    return _output_levels(_echoes(log, label, corner), label, corner, output)


def job(cell, corner, name):
    sides = {pin: side_state(cell, pin) for pin in cell.inputs}
    holds = {pin: corner.vdd * data_level(cell, pin) for pin in enable_pins(cell)}
    output = (cell.outputs[0], high_z_states(cell)) if cell.three_state else None
    label = f"{cell.name} capacitance {corner.name}"
    parser = functools.partial(parse, corner=corner, sides=sides, holds=holds, output=output)
    return spice.Job(name, deck(cell, corner), corner.process, parser, label)


def output_job(cell, corner, name):
    """The deck of job, read for the three-state output in each high-impedance state."""
    if not cell.three_state:
        raise cellmod.CellError(f"{cell.name}: no three-state output")
    label = f"{cell.name} capacitance {corner.name}"
    parser = functools.partial(output_parse, corner=corner, output=(cell.outputs[0], high_z_states(cell)))
    return spice.Job(name, deck(cell, corner), corner.process, parser, label)


# SMALL-SIGNAL CROSS-CHECK

# The Miller peak at the switching threshold is narrow, so the sweep takes 40
# steps. With 18 steps the kit NAND3's pin A read 0.9% above a 180-step sweep.
def biases(vdd):
    return [round(vdd * index / (AC_POINTS - 1), 9) for index in range(AC_POINTS)]


def _output_side(cell, pin, side):
    """Input levels of a high-impedance state at which the output pin is driven by its own source."""
    if not cell.three_state or pin not in cell.outputs:
        raise cellmod.CellError(f"{cell.name}: {pin} is not a three-state output")
    levels = dict(side or ())
    if sorted(levels) != sorted(cell.inputs) or not cellmod.evaluate(cell.three_state, levels):
        raise cellmod.CellError(f"{cell.name}: {pin} takes a source of its own only in a "
                                f"high-impedance state, not at {levels}")
    return tuple((other, levels[other]) for other in cell.inputs)


def ac_deck(cell, corner, pin, side=None):
    """The AC sweep of an input at its side state, or of the three-state output at the
    high-impedance state given as side."""
    driven = pin in cell.outputs
    if not driven and side is not None:
        raise cellmod.CellError(f"{cell.name}: input {pin} is swept at its own side state")
    side = dict(_output_side(cell, pin, side) if driven else side_state(cell, pin))
    sources = []
    for other in cell.inputs + ([pin] if driven else []):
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
    if driven:
        # the output's own source replaces the load
        del values["output"], values["load"]
        return fill("capacitance_ac_output.sp", biases="\n".join(blocks), **values)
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


def ac_job(cell, corner, pin, name, side=None):
    """AC job of an input pin, or of the three-state output at the high-impedance state side."""
    text = ac_deck(cell, corner, pin, side)
    if pin in cell.outputs:
        side = _output_side(cell, pin, side)
        label = f"{cell.name} pin {pin} at {cellmod.State(side, True).when} capacitance ac {corner.name}"
    else:
        side = side_state(cell, pin)
        label = f"{cell.name} pin {pin} capacitance ac {corner.name}"
    parser = functools.partial(ac_parse, corner=corner, pin=pin, side=side)
    return spice.Job(name, text, corner.process, parser, label)
