import functools
import itertools
import json
import math
import string
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellmod
from . import capacitance, interpolate, kitlib, paths, records, spice
from . import grids
from .deck import hold_step, instance, node


DECKS = Path(__file__).resolve().parent / "decks"
LEAD = 20e-12                   # input held before its first edge
SETTLE_FLOOR = 0.2e-9           # least settle time after an edge
STEPS_PER_EDGE = 40             # time steps across the faster of the input ramp and the output edge
LEVEL_TOLERANCE = 0.02          # share of VDD an output may lie from its rail at a window's end
CHUNK = 100                     # transients a session
TOLERANCE = 2e-6
EDGES = ("rise", "fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
PRECHARGE_SIEMENS = 1e-3        # holds a three-state output at the other rail until the enable edge
DISABLE_MOVE = 0.1              # share of VDD a disabled output moves from its rail
DISABLE_SELF = 10e-15           # allowance for the output's own capacitance in the disable window


class TimingError(ValueError):
    pass


def template(name):
    return string.Template((DECKS / name).read_text())


def _number(value):
    return f"{value:.9g}"


# ARCS

def sense(cell, pin, side):
    """Unateness of pin to the output with the side inputs held as given."""
    levels = dict(side)
    low = cellmod.evaluate(cell.function, dict(levels, **{pin: 0}))
    high = cellmod.evaluate(cell.function, dict(levels, **{pin: 1}))
    if low == high:
        raise TimingError(f"{cell.name}: {pin} does not switch {cell.function} with {levels}")
    return "positive_unate" if high else "negative_unate"


def hidden_side(cell, pin):
    """Side levels at which the pin toggles and the output holds, or None.

    A driven output that holds is preferred; else one that stays high impedance,
    as a three-state buffer's data input toggling while the buffer is disabled."""
    released = None
    for state in cellmod.states(cell):
        side = tuple((other, level) for other, level in state.values if other != pin)
        vectors = [dict(side, **{pin: level}) for level in (0, 1)]
        high_z = [cellmod.high_z(cell, vector) for vector in vectors]
        if all(high_z) and released is None:
            released = side
        if any(high_z):
            continue
        if cellmod.evaluate(cell.function, vectors[0]) == cellmod.evaluate(cell.function, vectors[1]):
            return side
    return released


def output_edge(sense_name, input_edge):
    if sense_name == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


enable_pins = cellmod.enable_pins
side_states = cellmod.side_states


def when_string(levels):
    return "&".join(pin if level else "!" + pin for pin, level in levels)


@dataclass(frozen=True)
class Arc:
    pin: str
    kind: str                   # combinational, three_state_enable or three_state_disable
    sense: str
    when: str                   # empty where the arc holds in every side state
    sides: tuple                # side states simulated; each table entry is the slowest of them


def plan(cell):
    """The timing arcs of a cell, each with the side states its tables are taken from.

    A pin with one side state gets one arc. Where the side states differ in sense, or the
    cell list says side_states = "split", each side state is an arc of its own, written
    with its full when string (non_unate where the senses differ). Otherwise one arc takes
    the slowest side state at each table entry, with the levels they share as its when.
    An enable pin of a three-state output gets three_state_enable and three_state_disable
    arcs over every level of the other inputs."""
    arcs = []
    split = cell.info.get("side_states") == "split"
    for pin in cell.inputs:
        if pin in enable_pins(cell):
            others = [other for other in cell.inputs if other != pin]
            sides = tuple(tuple(zip(others, levels)) for levels in itertools.product((1, 0), repeat=len(others)))
            enabling = [level for level in (0, 1)
                        if not cellmod.high_z(cell, dict(sides[0], **{pin: level}))]
            if len(enabling) != 1 or any(cellmod.high_z(cell, dict(side, **{pin: enabling[0]}))
                                         or not cellmod.high_z(cell, dict(side, **{pin: 1 - enabling[0]}))
                                         for side in sides):
                raise TimingError(f"{cell.name}: {pin} does not enable the output alone")
            rising = "positive_unate" if enabling[0] else "negative_unate"
            falling = "negative_unate" if enabling[0] else "positive_unate"
            arcs += [Arc(pin, "three_state_enable", rising, "", sides),
                     Arc(pin, "three_state_disable", falling, "", sides)]
            continue
        sides = side_states(cell, pin)
        if not sides:
            raise TimingError(f"{cell.name}: no side state lets {pin} switch {cell.function}")
        senses = [sense(cell, pin, side) for side in sides]
        if len(sides) == 1:
            arcs.append(Arc(pin, "combinational", senses[0], "", tuple(sides)))
        elif split or len(set(senses)) > 1:
            for side, one in zip(sides, senses):
                arcs.append(Arc(pin, "combinational", one if split else "non_unate",
                                when_string(side), (side,)))
        else:
            shared = [pair for pair in sides[0] if all(pair in side for side in sides)]
            arcs.append(Arc(pin, "combinational", senses[0], when_string(shared), tuple(sides)))
    return arcs


def pin_sides(cell, pin):
    """Side states simulated for a pin, in the order of its sessions."""
    sides = []
    for arc in plan(cell):
        if arc.pin == pin:
            sides += [side for side in arc.sides if side not in sides]
    return sides


# HEADER FIGURES

def thresholds(header):
    """Delay and slew trip points from the library header, as shares of VDD."""
    share = {name: header[name] / 100 for name in kitlib.THRESHOLDS}
    for edge in EDGES:
        if not 0 < share[f"slew_lower_threshold_pct_{edge}"] < share[f"slew_upper_threshold_pct_{edge}"] < 1:
            raise TimingError(f"{header['path']}: slew thresholds for {edge} are not 0 < lower < upper < 100")
    return share


def ramp_factor(header):
    """Full-swing ramp time per unit of library slew, from normalized_driver_waveform.

    The waveform must be a straight ramp from 0 at time 0, because the deck
    drives a two-point PWL edge."""
    waveform = header["normalized_driver_waveform"]
    slews, levels, times = waveform["index_1"], list(waveform["index_2"]), waveform["values"]
    if levels[0] != 0 or levels[-1] != 1:
        raise TimingError(f"{header['path']}: driver waveform does not run from 0 to 1")
    factors = []
    for slew, row in zip(slews, times):
        if row[0] != 0 or slew <= 0:
            raise TimingError(f"{header['path']}: driver waveform row at {slew:g} does not start at 0")
        for level, time in zip(levels, row):
            if not math.isclose(time, row[-1] * level, rel_tol=1e-6, abs_tol=1e-9):
                raise TimingError(f"{header['path']}: driver waveform at slew {slew:g} is not a straight ramp")
        factors.append(row[-1] / slew)
    factor = sum(factors) / len(factors)
    if not all(math.isclose(each, factor, rel_tol=1e-5) for each in factors):
        raise TimingError(f"{header['path']}: driver waveform ramps are not one multiple of the slew")

    # The ramp's time between the slew trip points must be the slew times the derate
    for edge in EDGES:
        span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100
        if not math.isclose(factor * span, header["slew_derate_from_library"], rel_tol=1e-4):
            raise TimingError(f"{header['path']}: driver waveform ramp {factor:g} times the slew does not "
                              f"meet the {edge} slew thresholds and derate")
    return factor


# GRIDS


# WINDOW ESTIMATES

@functools.lru_cache(maxsize=None)
def _estimate_tables(path, cell_name):
    header = kitlib.read_header(path)
    time = kitlib.time_scale_seconds(header["time_unit"])
    capacitance = kitlib.capacitance_scale_farads(header["capacitive_load_unit"])
    delays, slews = [], []
    for (_, _, key), table in kitlib.cell_tables(path, cell_name).items():
        name = kitlib.table_name(key)
        scaled = ([value * time for value in table["index_1"]],
                  [value * capacitance for value in table["index_2"]],
                  [[value * time for value in row] for row in table["values"]])
        if name in ("cell_rise", "cell_fall"):
            delays.append(scaled)
        elif name in ("rise_transition", "fall_transition"):
            slews.append(scaled)
    if not delays or not slews:
        raise TimingError(f"{path}: {cell_name} has no delay and transition tables to size windows from")
    return delays, slews


def estimate(cell, corner, slew, load):
    """Greatest delay and output slew of the grid cell's kit tables at a point, in seconds.

    They size the transient's window only. Points beyond the kit's grid are
    extrapolated, and every window is checked in the run itself."""
    delays, slews = _estimate_tables(str(kitlib.nearest_shipped(corner)), cell.grid_cell)
    delay = max(abs(interpolate.bilinear(*table, slew, load)) for table in delays)
    output = max(abs(interpolate.bilinear(*table, slew, load)) for table in slews)
    return delay, output


def after_edge(cell, corner, slew, load, ramp):
    """(time from the input's edge to the window's end, expected output slew) at a point.

    The one window rule of the timing decks and of the own check's direct runs: the ramp, then
    twice the expected delay and six output slews, at least SETTLE_FLOOR. Energy counts what
    the cell still draws at the window's end beyond the final state's DC current, such as stack
    nodes charging below threshold, so both decks must end their windows alike."""
    delay, output = estimate(cell, corner, slew, load)
    return ramp + max(2 * delay + 6 * output, SETTLE_FLOOR), output


def schedule(cell, corner, slew, load, factor, disable=None):
    """Times of the two transients of one point, one per input edge.

    Each transient starts at the DC operating point of its initial input levels, holds them
    for LEAD and moves the input once at tedge. stop[edge] ends the edge's window. With a
    disable resistance the fall's window is long enough for the released output to move
    DISABLE_MOVE of VDD through it, about a tenth of its RC time, with margin."""
    ramp = slew * factor
    window, output = after_edge(cell, corner, slew, load, ramp)
    # The hold's breakpoints (LEAD/2, 3 LEAD/4 and LEAD) lie on the step grid
    step = hold_step(max(min(ramp, output) / STEPS_PER_EDGE, 0.1e-12), LEAD / 4)
    fall = window if disable is None else window + 0.25 * disable * (load + DISABLE_SELF)
    # Each run goes on past its window, because find at= the final time point fails
    return {"ramp": ramp, "tedge": LEAD, "stop": {"rise": LEAD + window, "fall": LEAD + fall},
            "step": step}


# DECK

def starts_high(input_edge):
    """The input's level before an edge: 0 before a rise, 1 before a fall."""
    return 0 if input_edge == "rise" else 1


def measures(cell, pin, edge_sense, times, share, vdd, input_edge):
    """meas lines of one transient of a point and the names they print; share holds the trip points.

    The transient moves the pin once, at tedge, and its window runs from 0 to stop[input_edge]."""
    node_in, node_out = node("pin", pin), node("pin", cell.outputs[0])
    lines = []
    if edge_sense is not None:
        out = output_edge(edge_sense, input_edge)
        trig = f"trig v({node_in}) val={_number(vdd * share[f'input_threshold_pct_{input_edge}'])} {input_edge}=1"
        targ = f"targ v({node_out}) val={_number(vdd * share[f'output_threshold_pct_{out}'])} {out}=1"
        lower = vdd * share[f"slew_lower_threshold_pct_{out}"]
        upper = vdd * share[f"slew_upper_threshold_pct_{out}"]
        first, last = (lower, upper) if out == "rise" else (upper, lower)
        lines += [f"meas tran delay_{input_edge} {trig} {targ}",
                  f"meas tran slew_{input_edge} trig v({node_out}) val={_number(first)} {out}=1 "
                  f"targ v({node_out}) val={_number(last)} {out}=1"]
    lines += _window_measures(cell, times, input_edge)
    return lines, [line.split()[2] for line in lines]


def _window_measures(cell, times, input_edge):
    """Charge drawn from VPWR and VPB over the edge's window, and the output's level at its
    start and end. The DC currents of the two states come from the ops around the transient."""
    end = _number(times["stop"][input_edge])
    output = node("pin", cell.outputs[0])
    return [f"meas tran charge_{input_edge} integ i(vvpwr) from=0 to={end}",
            f"meas tran well_{input_edge} integ i(vvpb) from=0 to={end}",
            f"meas tran start_{input_edge} find v({output}) at=0",
            f"meas tran level_{input_edge} find v({output}) at={end}"]


def enable_measures(cell, pin, level, times, share, vdd, input_edge):
    """meas lines of one transient of an enable pin's point with the output enabled to level.

    The pin's rise enables the output, which the precharge holds at the other rail until
    just before the edge. Its fall disables the output, and the delay runs until the
    output has moved DISABLE_MOVE of VDD from its rail towards the other one, through the
    disable resistor switched in as the pin starts to move."""
    node_in, node_out = node("pin", pin), node("pin", cell.outputs[0])
    lines = [f"meas tran echo_output find v({node_out}) at=0"]
    if input_edge == "rise":
        out = "rise" if level else "fall"
        lower = vdd * share[f"slew_lower_threshold_pct_{out}"]
        upper = vdd * share[f"slew_upper_threshold_pct_{out}"]
        first, last = (lower, upper) if out == "rise" else (upper, lower)
        lines += [f"meas tran delay_rise trig v({node_in}) val={_number(vdd * share['input_threshold_pct_rise'])} "
                  f"rise=1 targ v({node_out}) val={_number(vdd * share[f'output_threshold_pct_{out}'])} {out}=1",
                  f"meas tran slew_rise trig v({node_out}) val={_number(first)} {out}=1 "
                  f"targ v({node_out}) val={_number(last)} {out}=1"]
    else:
        away = "fall" if level else "rise"
        moved = vdd * (1 - DISABLE_MOVE) if level else vdd * DISABLE_MOVE
        lines.append(f"meas tran delay_fall trig v({node_in}) val={_number(vdd * share['input_threshold_pct_fall'])} "
                     f"fall=1 targ v({node_out}) val={_number(moved)} {away}=1")
    lines += _window_measures(cell, times, input_edge)
    return lines, [line.split()[2] for line in lines]


def deck(cell, corner, pin, points, header):
    """One session over every point of one input pin, two transients a point.

    Each transient starts at the DC operating point of its initial input levels and moves
    the pin once: 0 to VDD with start=0, VDD to 0 with start=1. No edge follows another.
    An op at the initial levels comes before each transient and one at the final levels
    after it, for the DC currents of the two states.
    points: dicts with slew, load, side (levels of the other inputs), sense (None where
    the output holds) and the schedule's times."""
    first = points[0]
    share = thresholds(header)
    others = [other for other in cell.inputs if other != pin]
    sources = [f"vin_{pin.lower()} {node('pin', pin)} 0 pwl(0 {{start*vdd}} {{tedge}} {{start*vdd}} "
               f"{{tedge+ramp}} {{(1-start)*vdd}})"]
    sources += [f"vin_{other.lower()} {node('pin', other)} 0 dc {{level_{other.lower()}*vdd}}"
                for other in others]
    enable = "enabled" in first
    if enable:
        # Before the enabling rise the output is held at the other rail, and released just
        # before the edge. The disable resistor to that rail is switched in as the pin starts
        # to fall. Neither is present in the other transient.
        output = node("pin", cell.outputs[0])
        sources += ["vprecharge precharge_on 0 pwl(0 {1-start} {tedge*0.5} {1-start} {tedge*0.75} 0)",
                    "vdisable disable_on 0 pwl(0 0 {tedge} 0 {tedge+1e-12} {start})",
                    f"bpull {output} 0 i=(v({output})-{{other*vdd}})*(v(precharge_on)*{PRECHARGE_SIEMENS:g}"
                    f"+v(disable_on)/{_number(first['resistor'])})"]
    blocks = []
    point_template = template("delay_point.sp")
    for index, point in enumerate(points):
        times = point["times"]
        params = [(f"level_{other.lower()}", point["side"][other]) for other in others]
        params += [("other", 1 - point["enabled"])] if enable else []
        levels = "\n".join(f"alterparam {name}={value}" for name, value in params)
        echoes = [f"meas tran echo_{rail.lower()} find v({node('rail', rail)}) at=0" for rail in cellmod.RAILS]
        echoes += [f"meas tran echo_{other.lower()} find v({node('pin', other)}) at=0" for other in others]
        echoes.append(f"meas tran echo_input find v({node('pin', pin)}) at=0")
        for number, input_edge in enumerate(EDGES):
            if enable:
                lines, names = enable_measures(cell, pin, point["enabled"], times, share, corner.vdd, input_edge)
            else:
                lines, names = measures(cell, pin, point["sense"], times, share, corner.vdd, input_edge)
            names = ["echo_ramp", "echo_load", "echo_temp"] + [line.split()[2] for line in echoes] + names
            blocks.append(point_template.substitute(
                ramp=_number(times["ramp"]), load=_number(point["load"]), start=starts_high(input_edge),
                final=1 - starts_high(input_edge), input=node("pin", pin),
                levels=levels, index=index, edge=number, step=_number(times["step"]),
                stop=_number(times["stop"][input_edge] + LEAD),
                echoes="\n".join(echoes), measures="\n".join(lines), names=" ".join(names)).rstrip())
    text = template("delay.sp").substitute(
        cell=cell.name, corner=corner.name, pin=pin, library=spice.model_library(), process=corner.process,
        options=spice.DELAY_OPTIONS, temp=_number(corner.temp), vdd=_number(corner.vdd),
        ramp=_number(first["times"]["ramp"]), load=_number(first["load"]),
        tedge=_number(first["times"]["tedge"]),
        levels=" ".join([f"level_{other.lower()}={first['side'][other]}" for other in others]
                        + ([f"other={1 - first['enabled']}"] if enable else [])),
        netlist=cell.netlist.rstrip(), instance=instance(cell), sources="\n".join(sources),
        output=node("pin", cell.outputs[0]), points="\n".join(blocks))
    return text


# PARSER

def _check(values, name, want, where, absolute=TOLERANCE):
    if name not in values:
        raise spice.SimulationError(f"{where}: {name} missing from the output")
    got = values[name]
    if not math.isclose(got, want, rel_tol=TOLERANCE, abs_tol=absolute):
        raise spice.SimulationError(f"{where}: echoed {name} = {got:g}, intended {want:g}")


def parse(log, label, cell_name, pin, output, points, vdd, temp):
    """Delay, output slew and internal energy per point and input edge, each edge from its own
    transient.

    Energy is drawn from VPWR and VPB over the edge's window, less the initial state's DC
    current up to the input's 50% point and the final state's after it, each from an op at
    that state's levels. Where the output rises, C VDD times the output's own change of
    voltage over the window is taken off as well, which the load's charge drew."""
    blocks = spice.printed_blocks(log, "@point", label)
    results = []
    for index, point in enumerate(points):
        times = point["times"]
        where = (f"{label}, point {index} (slew {point['slew'] * 1e9:.4g} ns, "
                 f"load {point['load'] * 1e12:.4g} pF)")
        values = {}
        for number, input_edge in enumerate(EDGES):
            at = f"{where}, input {input_edge}"
            block = blocks.get((index, number))
            if block is None:
                raise spice.SimulationError(f"{at}: nothing printed")
            _check(block, "echo_ramp", times["ramp"], at, absolute=0)
            _check(block, "echo_load", point["load"], at, absolute=0)
            _check(block, "echo_temp", temp, at)
            for rail in cellmod.RAILS:
                _check(block, f"echo_{rail.lower()}", vdd if rail in ("VPWR", "VPB") else 0.0, at)
            for other, level in point["side"].items():
                _check(block, f"echo_{other.lower()}", vdd * level, at)
            _check(block, "echo_input", vdd * starts_high(input_edge), at)
            _check(block, "first_input", vdd * starts_high(input_edge), at)
            _check(block, "last_input", vdd * (1 - starts_high(input_edge)), at)
            if "enabled" in point:
                # precharged to the other rail before the enabling rise, driven before the fall
                start = 1 - point["enabled"] if input_edge == "rise" else point["enabled"]
                _check(block, "echo_output", vdd * start, at, absolute=LEVEL_TOLERANCE * vdd)
            values.update((f"{name}_{input_edge}" if name.startswith(("first_", "last_")) else name, value)
                          for name, value in block.items() if not name.startswith("echo_"))
        result = {"slew": point["slew"], "load": point["load"]}
        windows = times["stop"]
        for input_edge in EDGES:
            at = f"{where}, input {input_edge}"
            for name in ("charge", "well", "start", "level", "first_vpwr", "first_vpb", "last_vpwr", "last_vpb"):
                if f"{name}_{input_edge}" not in values:
                    raise spice.SimulationError(f"{at}: {name}_{input_edge} missing from the output")
            level = values[f"level_{input_edge}"]
            if "enabled" in point and input_edge == "fall":
                enabled = point["enabled"]
                moved = vdd * (1 - DISABLE_MOVE if enabled else DISABLE_MOVE)
                if not (level < moved if enabled else level > moved) or "delay_fall" not in values:
                    raise spice.SimulationError(f"{at}: {output} is at {level:.4g} V at the window's end and has "
                                                f"not moved {DISABLE_MOVE:g} of VDD from its rail; the window is too short")
                result[f"disable_{'fall' if enabled else 'rise'}"] = values["delay_fall"]
                continue
            if "enabled" in point:
                out = "rise" if point["enabled"] else "fall"
                settled = vdd * point["enabled"]
            elif point["sense"] is None and point["held"] is None:
                # a high-impedance output keeps whatever level it had and settles at no rail
                settled = level
                out = None
            elif point["sense"] is None:
                settled = vdd * point["held"]
                out = None
            else:
                out = output_edge(point["sense"], input_edge)
                settled = vdd if out == "rise" else 0.0
            if not abs(level - settled) <= LEVEL_TOLERANCE * vdd:
                raise spice.SimulationError(f"{at}: {output} is at {level:.4g} V at the window's end, "
                                            f"not settled at {settled:g} V; the window is too short")
            energy = state_energy(values, input_edge, vdd, times["tedge"] + times["ramp"] / 2, windows[input_edge])
            if out is not None:
                for name in ("delay", "slew"):
                    if f"{name}_{input_edge}" not in values:
                        raise spice.SimulationError(f"{at}: {name}_{input_edge} missing from the output")
                slew = values[f"slew_{input_edge}"]
                if not slew > 0:
                    raise spice.SimulationError(f"{at}: output slew {slew:g} s is not positive")
                result[f"cell_{out}"] = values[f"delay_{input_edge}"]
                result[f"{out}_transition"] = slew / point["derate"]
                if out == "rise":
                    energy -= point["load"] * vdd * (level - values[f"start_{input_edge}"])
                result[f"{out}_power"] = energy
            else:
                result[f"{input_edge}_power"] = energy
            if not all(math.isfinite(value) for value in result.values()):
                raise spice.SimulationError(f"{at}: a measured value is not finite")
        results.append(result)
    return results


def state_energy(values, input_edge, vdd, split, end):
    """Energy drawn from VPWR and VPB over a window from 0 to end, less the initial state's DC
    current up to split (the input's 50% point) and the final state's DC current after it.

    i() of a source is negative while it supplies the cell."""
    drawn = -(values[f"charge_{input_edge}"] + values[f"well_{input_edge}"]) * vdd
    first = -(values[f"first_vpwr_{input_edge}"] + values[f"first_vpb_{input_edge}"])
    last = -(values[f"last_vpwr_{input_edge}"] + values[f"last_vpb_{input_edge}"])
    return drawn - vdd * (first * split + last * (end - split))


# JOBS

def pin_points(cell, corner, pin, header, grid, extra=(), side=None):
    """Points of one session of a pin at one side state: the grid (and extra points), then,
    in the session of the pin's first side state, the points of its hidden power."""
    factor = ramp_factor(header)
    derate = header["slew_derate_from_library"]
    sides = pin_sides(cell, pin)
    side = tuple(side) if side is not None else sides[0]
    pairs = [(slew, load) for slew in grid["index_1"] for load in grid["index_2"]] + list(extra)
    if pin in enable_pins(cell):
        resistor = disable_resistor(cell)
        enabled = int(cellmod.evaluate(cell.function, dict(side)))
        return [{"slew": slew, "load": load, "side": dict(side), "sense": None, "enabled": enabled,
                 "resistor": resistor, "derate": derate,
                 "times": schedule(cell, corner, slew, load, factor, resistor)} for slew, load in pairs]
    arc_sense = sense(cell, pin, side)
    points = [{"slew": slew, "load": load, "side": dict(side), "sense": arc_sense, "derate": derate,
               "times": schedule(cell, corner, slew, load, factor)} for slew, load in pairs]
    hidden = hidden_side(cell, pin)
    if hidden is not None and side == sides[0]:
        released = cellmod.high_z(cell, dict(hidden, **{pin: 0}))
        held = None if released else int(cellmod.evaluate(cell.function, dict(hidden, **{pin: 0})))
        load = grid["index_2"][0]
        points += [{"slew": slew, "load": load, "side": dict(hidden), "sense": None, "held": held,
                    "derate": derate, "times": schedule(cell, corner, slew, load, factor)}
                   for slew in grid["index_1"]]
    return points


def disable_resistor(cell):
    value = cell.info.get("disable_resistor")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise TimingError(f"{cell.name}: the cell list gives no disable_resistor in ohms for its "
                          f"three_state_disable arcs")
    return float(value)


def session(cell, corner, pin, header, points, name):
    if len(cell.outputs) != 1:
        raise TimingError(f"{cell.name}: timing is written for one output, not {len(cell.outputs)}")
    label = f"{cell.name} delay {pin} {corner.name}"
    parser = functools.partial(parse, cell_name=cell.name, pin=pin, output=cell.outputs[0],
                               points=points, vdd=corner.vdd, temp=corner.temp)
    return spice.Job(name, deck(cell, corner, pin, points, header), corner.process, parser, label)


def job(cell, corner, pin, header, grid, name, extra=(), side=None):
    """Every point of one pin at one side state in one session."""
    return session(cell, corner, pin, header, pin_points(cell, corner, pin, header, grid, extra, side), name)


def jobs(cell, corner, pin, header, grid, name, extra=(), side=None):
    """The points of one pin at one side state split into sessions of at most CHUNK points,
    so that a large grid spreads over the pool; their results joined in order are the side's results."""
    points = pin_points(cell, corner, pin, header, grid, extra, side)
    return [session(cell, corner, pin, header, points[start:start + CHUNK], f"{name}/{start // CHUNK}")
            for start in range(0, len(points), CHUNK)]


def side_jobs(cell, corner, pin, header, grid, name, extra=()):
    """[(side, sessions)] of every side state of a pin. The run folders of a pin with one side
    state keep the names they had before side states were split."""
    sides = pin_sides(cell, pin)
    return [(side, jobs(cell, corner, pin, header, grid, name if len(sides) == 1 else f"{name}/{number}", extra, side))
            for number, side in enumerate(sides)]


# TABLES

def arc_values(cell, pin, results, count):
    """[(arc, {table name: value per point})] of one pin over its first count points.

    results maps each side state of the pin to its points' results in session order. Each
    entry takes the side state with the greatest delay on its output edge, with that side
    state's slew and energy."""
    found = []
    for arc in (arc for arc in plan(cell) if arc.pin == pin):
        values = {}
        for edge in EDGES:
            measured = f"disable_{edge}" if arc.kind == "three_state_disable" else f"cell_{edge}"
            chosen = []
            for entry in range(count):
                candidates = [results[side][entry] for side in arc.sides if measured in results[side][entry]]
                if not candidates:
                    raise TimingError(f"{cell.name}: no side state of {pin} {arc.kind} {arc.when} "
                                      f"makes a {edge} edge")
                chosen.append(max(candidates, key=lambda point: point[measured]))
            if arc.kind == "three_state_disable":
                values[f"cell_{edge}"] = [point[measured] for point in chosen]
                continue
            for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                values[name] = [point[name] for point in chosen]
        found.append((arc, values))
    return found


def arc_tables(cell, pin, grid, results):
    """Arcs of one pin on the grid and the pin's hidden-power rows.

    results maps each side state of the pin to its points' results in session order:
    the grid, then the hidden-power points in the first side state's session."""
    results = {tuple(side): points for side, points in results.items()}
    count = len(grid["index_1"]) * len(grid["index_2"])
    width = len(grid["index_2"])
    arcs = []
    for arc, values in arc_values(cell, pin, results, count):
        tables = {"pin": pin, "output": cell.outputs[0], "kind": arc.kind, "sense": arc.sense,
                  "when": arc.when, "sides": [dict(side) for side in arc.sides],
                  "index_1": grid["index_1"], "index_2": grid["index_2"]}
        for name, flat in values.items():
            tables[name] = [flat[row * width:(row + 1) * width] for row in range(len(grid["index_1"]))]
        arcs.append(tables)
    power = None
    hidden = results[pin_sides(cell, pin)[0]][count:]
    if hidden:
        power = {"side": dict(hidden_side(cell, pin)), "index_1": grid["index_1"],
                 "rise_power": [point["rise_power"] for point in hidden],
                 "fall_power": [point["fall_power"] for point in hidden]}
    return arcs, power


# SIDE STATES

ARC_PERCENT = 5.0               # signoff's arc bound: 5% or 2 ps, whichever is larger
ARC_FLOOR = 2e-12


def side_spread(cell, pin, grid, results):
    """Per delay and slew table, the greatest spread between a pin's side states over the grid,
    as a ratio to the arc bound, or None for a pin with one side state or an enable pin."""
    sides = pin_sides(cell, pin)
    if len(sides) < 2 or pin in enable_pins(cell):
        return None
    count = len(grid["index_1"]) * len(grid["index_2"])
    spread = {}
    for name in TABLES:
        worst = 0.0
        for entry in range(count):
            values = [results[tuple(side)][entry][name] for side in sides]
            ratio = (max(values) - min(values)) / max(ARC_PERCENT / 100 * abs(max(values)), ARC_FLOOR)
            if not ratio <= worst:
                worst = ratio
        spread[name] = worst
    return spread


# STEP

def timing_jobs(cells, corners, index_grids, folder, extra=None):
    """Sessions of every cell, corner, input pin and side state; extra maps (cell, corner) to more points.

    Returns the (cell, corner, pin) of each pin and its [(side state, sessions)]."""
    work = []
    for corner in corners:
        header = kitlib.corner_header(corner)
        for cell in cells:
            grid = index_grids[(cell.name, corner.name)]
            more = (extra or {}).get((cell.name, corner.name), ())
            for pin in cell.inputs:
                work.append(((cell, corner, pin),
                             side_jobs(cell, corner, pin, header, grid,
                                              f"{folder}/{corner.name}/{cell.name}/{pin}", more)))
    return work


def run_pin_jobs(work, extra_jobs=()):
    """Run every pin's sessions and any extra jobs in one pool.

    Each pin's results come back as {side state: its sessions' results joined}."""
    flat = [job for _, sides in work for _, jobs in sides for job in jobs]
    results = spice.run_jobs(flat + list(extra_jobs))
    joined, position = [], 0
    for _, sides in work:
        pin = {}
        for side, jobs in sides:
            pin[side] = [point for result in results[position:position + len(jobs)] for point in result]
            position += len(jobs)
        joined.append(pin)
    return joined, results[position:]


def run_timing(cells, corners):
    index_grids = {(cell.name, corner.name): grids.read_grid(cell, corner) for cell in cells for corner in corners}
    work = timing_jobs(cells, corners, index_grids, "delay")
    pairs = [(cell, corner) for corner in corners for cell in cells]
    capacitance_jobs = [capacitance.job(cell, corner, f"capacitance/{corner.name}/{cell.name}")
                        for cell, corner in pairs]
    for (cell, corner, pin), sides in work:
        print(f"timing: {cell.name} {corner.name} {pin}: side states {len(sides)}, "
              f"{sum(len(jobs) for _, jobs in sides)} sessions, "
              f"{len(EDGES) * sum(len(job.parser.keywords['points']) for _, jobs in sides for job in jobs)} "
              f"transients")
    joined, capacitances = run_pin_jobs(work, capacitance_jobs)
    arcs = {}
    for ((cell, corner, pin), _), result in zip(work, joined):
        grid = index_grids[(cell.name, corner.name)]
        tables, power = arc_tables(cell, pin, grid, result)
        entry = arcs.setdefault((cell.name, corner.name), {"arcs": [], "pin_power": {}, "side_spread": {}})
        entry["arcs"] += tables
        if power is not None:
            entry["pin_power"][pin] = power
        spread = side_spread(cell, pin, grid, result)
        if spread is not None:
            entry["side_spread"][pin] = spread
    side_state_report(cells, corners, arcs)
    for (cell, corner), result in zip(pairs, capacitances):
        sources = {**records.cell_sources(cell), **records.model_source(corner.process),
                   **records.grid_source(cell, corner), **records.header_source(corner)}
        records.write_json(records.timing_path(corner.name, cell.name),
                   {"cell": cell.name, "corner": corner.name, "capacitance": result,
                    **arcs[(cell.name, corner.name)]}, records.make(sources))


def side_state_report(cells, corners, arcs):
    """build/reports/side_states.md: how far the side states of each pin move its delays and slews."""
    lines = ["# Side states", "",
             "Greatest spread between the side states of a pin over its grid, as a ratio to the arc bound "
             "(5% or 2 ps), for the cells and corners of the last `python3 -m ufleak timing` run. A pin written as one arc takes the slowest side "
             "state at each entry; a split pin has one arc per side state.", "",
             "| cell | corner | pin | side states | written as | cell_rise | cell_fall | rise_transition | fall_transition |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for cell in cells:
            entry = arcs.get((cell.name, corner.name), {})
            for pin, spread in entry.get("side_spread", {}).items():
                written = [arc for arc in plan(cell) if arc.pin == pin]
                form = f"{len(written)} arcs by when" if len(written) > 1 else f"one arc, when '{written[0].when}'"
                lines.append(f"| {cell.name} | {corner.name} | {pin} | {len(pin_sides(cell, pin))} | {form} | "
                             + " | ".join(f"{spread[name]:.2f}" for name in TABLES) + " |")
    paths.write_text(paths.BUILD / "reports" / "side_states.md", "\n".join(lines) + "\n")
