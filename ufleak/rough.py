import functools
import math
import zlib

import numpy as np

from . import cells as cellmod
from . import capacitance, checks, interpolate, kitlib, liberty, paths, records, spice, timing
from .deck import fill, hold_step, instance, node

ENERGY_PERCENT = 5.0
ENERGY_FLOOR = 0.1e-15          # J
DISABLE_PERCENT = 5.0
DISABLE_FLOOR = 2e-12           # s
CAPACITANCE_PERCENT = 5.0
SEED = 18
LEAD = 1e-9                     # levels held from the DC operating point until the edge
STEPS_PER_EDGE = 50
LEVEL_TOLERANCE = 0.02          # share of VDD an output may lie from its rail at the window's end
DISABLE_MOVE = 0.1              # share of VDD a disabled output moves from its rail
DISABLE_SELF = 20e-15           # allowance for the output's own capacitance in the disable window
SPANS = ((0.15, 0.35), (0.65, 0.85))    # shares of an index interval: off its entries and its centre
EDGES = ("rise", "fall")


class RoughError(ValueError):
    pass


# POINTS OFF THE GRID

def _share(rng):
    low, high = SPANS[int(rng.integers(len(SPANS)))]
    return low + (high - low) * float(rng.random())


def _inside(axis, interval, share):
    return axis[interval] + share * (axis[interval + 1] - axis[interval])


def points(index_1, index_2, label):
    """Three (slew, load) points off the table's entries and its grid-cell centres: one in the
    last slew interval, one in the last load interval and one drawn anywhere. The draw is seeded
    by SEED and the label, so every run takes the same points."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise RoughError(f"{label}: a table needs two points on each index")
    rng = np.random.default_rng([SEED, zlib.crc32(label.encode())])
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    chosen = []
    for fixed_1, fixed_2 in ((last_1, None), (None, last_2), (None, None)):
        first = fixed_1 if fixed_1 is not None else int(rng.integers(last_1 + 1))
        second = fixed_2 if fixed_2 is not None else int(rng.integers(last_2 + 1))
        chosen.append((_inside(index_1, first, _share(rng)), _inside(index_2, second, _share(rng))))
    return chosen


def slews(index, label):
    """Two slews off a one-index table's entries: one in its last interval and one drawn anywhere."""
    if len(index) < 2:
        raise RoughError(f"{label}: a table needs two points on its index")
    rng = np.random.default_rng([SEED, zlib.crc32(label.encode())])
    last = len(index) - 2
    return [_inside(index, last, _share(rng)), _inside(index, int(rng.integers(last + 1)), _share(rng))]


# WRITTEN LIBRARY

def _table(group, name, path):
    found = group.groups(name)
    if len(found) != 1:
        raise RoughError(f"{path}:{group.line}: {len(found)} {name} tables where one is written")
    table = found[0]
    index_1 = table.find("index_1")
    if index_1 is None:
        raise RoughError(f"{path}:{table.line}: {name} has no index_1")
    index_2 = table.find("index_2")
    rows = kitlib.attribute(table, "values", path)
    first = kitlib.floats(index_1, path)
    if index_2 is None:
        values = [value for row in rows.args for value in kitlib.floats(rows, path, row)]
        if len(values) != len(first):
            raise RoughError(f"{path}:{rows.line}: {name} values do not match its index")
        return first, None, values
    second = kitlib.floats(index_2, path)
    values = [kitlib.floats(rows, path, row) for row in rows.args]
    if [len(row) for row in values] != [len(second)] * len(first):
        raise RoughError(f"{path}:{rows.line}: {name} values do not match its indices")
    return first, second, values


def power_tables(path, cell_name):
    """{(related pin, when): {"rise_power": (index_1, index_2, values), "fall_power": ...}} of the
    output's internal_power groups, and {(pin, None): ...} with index_2 None for an input's own."""
    text, line = kitlib.cell_text(path, cell_name)
    cell = kitlib.parse(text, str(path), first_line=line)[0]
    tables = {}
    for pin in cell.groups("pin"):
        direction = kitlib.attribute(pin, "direction", str(path)).value
        for group in pin.groups("internal_power"):
            related = group.find("related_pin")
            when = group.find("when")
            if direction == "input":
                key = (pin.args[0], None)
            elif related is None:
                raise RoughError(f"{path}:{group.line}: internal_power of {cell_name} output without related_pin")
            else:
                key = (related.value, when.value if when is not None else "")
            if key in tables:
                raise RoughError(f"{path}:{group.line}: second internal_power of {cell_name} for {key}")
            tables[key] = {name: _table(group, name, str(path)) for name in ("rise_power", "fall_power")}
    return tables


def scales(header):
    """Seconds, farads and joules per library unit."""
    time = kitlib.time_scale_seconds(header["time_unit"])
    capacitance_unit = kitlib.capacitance_scale_farads(header["capacitive_load_unit"])
    return time, capacitance_unit, kitlib.voltage_scale_volts(header["voltage_unit"]) * capacitance_unit


def lookup(table, slew, load, units):
    """A written table's value at a point in SI units, by the interpolation STA uses."""
    time, capacitance_unit, quantity = units
    index_1, index_2, values = table
    if index_2 is None:
        return interpolate.linear(index_1, values, slew / time) * quantity
    return interpolate.bilinear(index_1, index_2, values, slew / time, load / capacitance_unit) * quantity


def si_index(table, units):
    time, capacitance_unit, _ = units
    index_1, index_2, _ = table
    return [value * time for value in index_1], [value * capacitance_unit for value in index_2 or []]


# ITEMS

def _input_edge(arc_sense, output):
    return output if arc_sense == "positive_unate" else "fall" if output == "rise" else "rise"


def items(cell, path, header, timing_result=None):
    """Every figure of the cell to simulate: arc energies and disable delays at points off the grid,
    input toggles' energies at two slews, and pin capacitance. Each item holds its runs."""
    units = scales(header)
    power = power_tables(path, cell.name)
    delays = kitlib.cell_tables(path, cell.name)
    output = cell.outputs[0]
    found = []
    for arc in timing.plan(cell):
        if arc.kind == "three_state_disable":
            for table_name, level in (("cell_rise", 0), ("cell_fall", 1)):
                key = (arc.pin, output, f"three_state_disable:{table_name}")
                if key not in delays:
                    raise RoughError(f"{path}: {cell.name} has no {key[2]} table from {arc.pin}")
                table = (delays[key]["index_1"], delays[key]["index_2"], delays[key]["values"])
                sides = [side for side in arc.sides if cellmod.evaluate(cell.function, dict(side)) == level]
                label = f"{cell.name} {arc.pin} {table_name} disable"
                first, second = si_index(table, units)
                for slew, load in points(first, second, label):
                    found.append({"figure": "disable delay", "label": f"{arc.pin} {output} leaving {level}",
                                  "table": lookup(table, slew, load, (units[0], units[1], units[0])),
                                  "slew": slew, "load": load, "level": level, "pin": arc.pin,
                                  "runs": [{"kind": "disable", "pin": arc.pin, "side": dict(side), "level": level,
                                            "input_edge": "fall" if capacitance.driving_level(cell, arc.pin, side)
                                            else "rise", "slew": slew, "load": load} for side in sides]})
            continue
        key = (arc.pin, arc.when)
        if key not in power:
            raise RoughError(f"{path}: {cell.name} has no internal_power from {arc.pin}"
                             + (f" when {arc.when}" if arc.when else ""))
        for edge in EDGES:
            table = power[key][f"{edge}_power"]
            label = f"{cell.name} {arc.pin} {arc.when} {edge}_power"
            first, second = si_index(table, units)
            if arc.kind == "three_state_enable":
                enabling = 1 if arc.sense == "positive_unate" else 0
                sides = [side for side in arc.sides
                         if cellmod.evaluate(cell.function, dict(side)) == (edge == "rise")]
                input_edge = "rise" if enabling else "fall"
            else:
                sides = list(arc.sides)
                input_edge = None
            for slew, load in points(first, second, label):
                runs = []
                for side in sides:
                    run_edge = input_edge or _input_edge(timing.sense(cell, arc.pin, side), edge)
                    runs.append({"kind": "enable" if arc.kind == "three_state_enable" else "arc", "pin": arc.pin,
                                 "side": dict(side), "input_edge": run_edge, "output_edge": edge,
                                 "slew": slew, "load": load})
                found.append({"figure": "energy", "label": f"{arc.pin}{' ' + arc.when if arc.when else ''} {edge}_power",
                              "table": lookup(table, slew, load, units), "slew": slew, "load": load,
                              "output_edge": edge, "runs": runs})
    for pin in cell.inputs:
        if (pin, None) not in power:
            continue
        side = timing.hidden_side(cell, pin)
        if side is None:
            raise RoughError(f"{path}: {cell.name} writes power for a toggle of {pin} that no side state holds")
        loads = sorted({load for (related, _), tables in power.items() if related == pin and _ is not None
                        for load in si_index(tables["rise_power"], units)[1]})
        if not loads:
            raise RoughError(f"{path}: {cell.name} has no arc table from {pin} to take the toggle's load from")
        for edge in EDGES:
            table = power[(pin, None)][f"{edge}_power"]
            first, _ = si_index(table, units)
            for slew in slews(first, f"{cell.name} {pin} toggle {edge}_power"):
                found.append({"figure": "toggle energy", "label": f"{pin} {edge}_power",
                              "table": lookup(table, slew, loads[0], units), "slew": slew, "load": loads[0],
                              "runs": [{"kind": "toggle", "pin": pin, "side": dict(side), "input_edge": edge,
                                        "slew": slew, "load": loads[0]}]})
    written = capacitance_written(path, cell.name)
    outputs = {}
    for pin, state, edge, before, hold in capacitance.runs(cell):
        run = {"kind": "capacitance", "pin": pin, "edge": edge, "before": dict(before), "hold": hold,
               "slew": capacitance.SLEW, "load": capacitance.LOAD}
        label = f"{pin} {edge}_capacitance"
        if state is None:
            if pin not in written:
                raise RoughError(f"{path}: {cell.name} pin {pin} has no capacitance")
            found.append({"figure": "capacitance", "label": label, "table": written[pin][edge], "runs": [run]})
            continue
        # A three-state output's capacitance is not written, so the timing result's is compared
        if label not in outputs:
            if timing_result is None or pin not in timing_result.get("capacitance", {}):
                raise RoughError(f"{cell.name}: no capacitance of {pin} in its timing result to compare")
            outputs[label] = {"figure": "capacitance", "label": label, "output": True,
                              "table": timing_result["capacitance"][pin][edge], "runs": []}
            found.append(outputs[label])
        outputs[label]["runs"].append(dict(run, kind="output capacitance"))
    return found


def capacitance_written(path, cell_name):
    return liberty.read_capacitance(path).get(cell_name, {})


# DECK

def _number(value):
    return f"{value:.9g}"


def expected(delays, slew, load, units):
    """(delay, transition) the written tables give at a point, the greatest over the cell's arcs but
    the disable arcs, to size a window."""
    time, capacitance_unit, _ = units
    delay = transition = 0.0
    for (_, _, name), grid in delays.items():
        if name.startswith("three_state_disable:"):
            continue
        bare = kitlib.table_name(name)
        first = min(max(slew / time, grid["index_1"][0]), grid["index_1"][-1])
        second = min(max(load / capacitance_unit, grid["index_2"][0]), grid["index_2"][-1])
        value = interpolate.bilinear(grid["index_1"], grid["index_2"], grid["values"], first, second) * time
        if bare.startswith("cell_"):
            delay = max(delay, value)
        elif bare.endswith("_transition"):
            transition = max(transition, value)
    return delay, transition


ENERGY_KINDS = ("arc", "enable", "toggle")


def schedule(cell, corner, run, delays, units, factor, resistor):
    """Ramp, end of the measured window, stop and step of one run.

    An energy run's window ends after its edge where the timing deck's does (timing.after_edge),
    so that both count alike what the cell still draws there beyond its final DC current."""
    ramp = run["slew"] * factor
    if run["kind"] in ("capacitance", "output capacitance"):
        end = LEAD + ramp + capacitance.SETTLE
        edge = ramp
    elif run["kind"] in ENERGY_KINDS:
        after, transition = timing.after_edge(cell, corner, run["slew"], run["load"], ramp)
        end = LEAD + after
        edge = min(ramp, transition) if transition > 0 else ramp
    else:
        delay, transition = expected(delays, run["slew"], run["load"], units)
        end = LEAD + ramp + max(3 * delay + 8 * transition, 0.3e-9)
        edge = min(ramp, transition) if transition > 0 else ramp
        end += 0.3 * resistor * (run["load"] + DISABLE_SELF)
    step = hold_step(max(edge / STEPS_PER_EDGE, 0.1e-12), LEAD / 4)
    return {"ramp": ramp, "end": end, "stop": end + 0.1e-9, "step": step}


def levels(cell, run):
    """from_ and to_ levels of every input for one run, and the output's hold and resistor settings."""
    values = {}
    if run["kind"] == "output capacitance":
        for pin in cell.inputs:
            values[f"from_{pin.lower()}"] = values[f"to_{pin.lower()}"] = run["before"][pin]
        start = 0 if run["edge"] == "rise" else 1
        values["from_out"], values["to_out"] = start, 1 - start
        return values
    if run["kind"] == "capacitance":
        moving, start = run["pin"], 0 if run["edge"] == "rise" else 1
        side = {pin: level for pin, level in run["before"].items() if pin != moving}
    else:
        moving, start = run["pin"], 0 if run["input_edge"] == "rise" else 1
        side = run["side"]
    for pin in cell.inputs:
        if pin == moving:
            values[f"from_{pin.lower()}"], values[f"to_{pin.lower()}"] = start, 1 - start
        else:
            values[f"from_{pin.lower()}"] = values[f"to_{pin.lower()}"] = side[pin]
    return values


def outputs(run, vdd):
    """(other, hold, engage) of a run: the rail the output is held at or pulled to, and whether the
    hold before the edge and the disable resistor after it are switched in."""
    if run["kind"] == "enable":
        return 1 - (run["output_edge"] == "rise"), 1, 0
    if run["kind"] == "capacitance" and run["hold"] is not None:
        return run["hold"], 1, 0
    if run["kind"] == "disable":
        return 1 - run["level"], 0, 1
    return 0, 0, 0


def measures(cell, run, times, vdd, share):
    """meas lines of one run, written here and not taken from the characterisation decks."""
    out = node("pin", cell.outputs[0])
    end = _number(times["end"])
    half = _number(vdd * share)
    level = f"meas tran v_out find v({out}) at={end}"
    if run["kind"] == "output capacitance":
        return [f"meas tran q_moving integ i(vout) from=0 to={end}", level], ["q_moving", "v_out"]
    pin = node("pin", run["pin"])
    if run["kind"] == "capacitance":
        return [f"meas tran q_moving integ i(vin_{run['pin'].lower()}) from=0 to={end}", level], ["q_moving", "v_out"]
    lines = [level]
    if run["kind"] in ("arc", "enable"):
        lines.append(f"meas tran delay trig v({pin}) val={half} {run['input_edge']}=1 "
                     f"targ v({out}) val={half} {run['output_edge']}=1")
    if run["kind"] == "disable":
        # The delay is measured only where Z has moved, because a meas that finds no crossing stops the
        # session, and the parser then names the run whose output stayed at its rail
        away = "fall" if run["level"] else "rise"
        moved = _number(vdd * (1 - DISABLE_MOVE) if run["level"] else vdd * DISABLE_MOVE)
        lines += [f"if v_out {'<' if run['level'] else '>'} {moved}",
                  f"meas tran delay trig v({pin}) val={half} {run['input_edge']}=1 targ v({out}) val={moved} {away}=1",
                  "print delay", "end"]
    lines += [f"meas tran q_{rail.lower()} integ i(v{rail.lower()}) from=0 to={end}" for rail in cellmod.RAILS]
    lines.append(f"meas tran v_start find v({out}) at=0")
    names = [line.split()[2] for line in lines if line.startswith("meas ") and not
             (run["kind"] == "disable" and line.split()[2] == "delay")]
    return lines, names


def deck(cell, corner, runs, delays, header):
    """One session of a cell's runs, each a transient from the DC operating point of its levels."""
    units = scales(header)
    factor = timing.ramp_factor(header)
    share = kitlib.delay_trip_point(header)
    resistor = timing.disable_resistor(cell) if cell.three_state else 1e6
    output = node("pin", cell.outputs[0])
    output_kind = any(run["kind"] == "output capacitance" for run in runs)
    if output_kind and not all(run["kind"] == "output capacitance" for run in runs):
        raise RoughError(f"{cell.name}: the output's capacitance runs take a session of their own")
    pins = cell.inputs + (["out"] if output_kind else [])
    first = levels(cell, runs[0])
    sources = [f"vin_{pin.lower()} {node('pin', pin)} 0 pwl(0 {{from_{pin.lower()}*vdd}} {{tedge}} "
               f"{{from_{pin.lower()}*vdd}} {{tedge+ramp}} {{to_{pin.lower()}*vdd}})" for pin in cell.inputs]
    if output_kind:
        sources.append(f"vout {output} 0 pwl(0 {{from_out*vdd}} {{tedge}} {{from_out*vdd}} {{tedge+ramp}} "
                       f"{{to_out*vdd}})")
        output_lines = []
    else:
        output_lines = [f"cload {output} 0 {{load}}",
                        f"bhold {output} 0 i=(v({output})-{{other*vdd}})*v(release_on)*1e-3",
                        f"bdisable {output} 0 i=(v({output})-{{other*vdd}})*v(switch_on)/{{resistor}}"]
    blocks = []
    for index, run in enumerate(runs):
        times = schedule(cell, corner, run, delays, units, factor, resistor)
        run["times"] = times
        other, hold, engage = outputs(run, corner.vdd)
        lines, names = measures(cell, run, times, corner.vdd, share)
        moving = "out" if run["kind"] == "output capacitance" else run["pin"]
        run["start"] = levels(cell, run)[f"from_{moving.lower()}"] * corner.vdd
        blocks.append(fill("rough_run.sp", ramp=_number(times["ramp"]), load=_number(run.get("load", 0.0)),
                           other=other, hold=hold, engage=engage,
                           levels="\n".join(f"alterparam {name}={value}" for name, value in levels(cell, run).items()),
                           index=index, stop=_number(times["stop"]),
                           step=_number(times["step"]),
                           moving=output if moving == "out" else node("pin", moving),
                           measures="\n".join(lines), names=" ".join(names),
                           **state_ops(cell, run, node("pin", moving))).rstrip())
    return fill("rough.sp", cell=cell.name, corner=corner.name, library=spice.model_library(),
                process=corner.process, options=spice.DELAY_OPTIONS, temp=_number(corner.temp),
                vdd=_number(corner.vdd), ramp=_number(runs[0]["times"]["ramp"]), tedge=_number(LEAD),
                load=_number(runs[0].get("load", 0.0)), resistor=_number(resistor),
                levels=" ".join(f"{name}={value}" for name, value in first.items()),
                netlist=cell.netlist.rstrip(), instance=instance(cell), sources="\n".join(sources),
                output="\n".join(output_lines), runs="\n".join(blocks))


def state_ops(cell, run, moving):
    """The ops of an energy run, at its initial levels before the transient and at its final
    levels after it (an enabled output released from its hold), for each state's DC currents;
    empty for other runs."""
    if run["kind"] not in ENERGY_KINDS:
        return {"first": "", "last": ""}
    pin = run["pin"].lower()
    final = [f"alterparam from_{pin}={levels(cell, run)[f'to_{pin}']}"]
    if run["kind"] == "enable":
        final.append("alterparam hold=0")
    return {"first": fill("rough_op.sp", levels="", state="first", moving=moving).rstrip(),
            "last": fill("rough_op.sp", levels="\n".join(final), state="last", moving=moving).rstrip()}


# PARSER

def parse(log, label, runs, vdd):
    """Printed values of each run, checked for the start level of the moving source."""
    blocks = spice.printed_blocks(log, "@run", label)
    found = []
    for index, run in enumerate(runs):
        block = blocks.get((index,))
        where = f"{label}, run {index} ({run['kind']} {run.get('pin', 'out')})"
        if block is None:
            raise spice.SimulationError(f"{where}: nothing printed")
        names = ["at_start", "v_out"] + (["q_moving"] if "capacitance" in run["kind"] else
                                         [f"q_{rail.lower()}" for rail in cellmod.RAILS] + ["v_start"])
        if run["kind"] in ENERGY_KINDS:
            names += [f"{state}_{rail.lower()}" for state in ("first", "last") for rail in cellmod.RAILS]
            names += ["first_moving", "last_moving"]
        if run["kind"] in ("arc", "enable"):
            names.append("delay")
        missing = [name for name in names if name not in block]
        if missing:
            raise spice.SimulationError(f"{where}: {', '.join(missing)} missing from the output")
        if "start" in run and abs(block["at_start"] - run["start"]) > 1e-6 * vdd:
            raise spice.SimulationError(f"{where}: the moving source starts at {block['at_start']:.6g} V, "
                                        f"intended {run['start']:.6g} V")
        if run["kind"] in ENERGY_KINDS:
            for state, want in (("first", run["start"]), ("last", vdd - run["start"])):
                if abs(block[f"{state}_moving"] - want) > 1e-6 * vdd:
                    raise spice.SimulationError(f"{where}: the {state} op has the moving pin at "
                                                f"{block[f'{state}_moving']:.6g} V, intended {want:.6g} V")
        found.append(block)
    return found


# FIGURES

def split(run):
    """The input's 50% point, where the initial state's DC current gives way to the final state's."""
    return LEAD + run["times"]["ramp"] / 2


def switching_charge(block, run, rails):
    """Charge through the sources of rails over the run's window, less the initial state's DC
    current through them up to the input's 50% point and the final state's after it. i() of a
    source is negative while it supplies the cell, and positive where the cell returns current."""
    charge = sum(block[f"q_{rail.lower()}"] for rail in rails)
    first = sum(block[f"first_{rail.lower()}"] for rail in rails)
    last = sum(block[f"last_{rail.lower()}"] for rail in rails)
    end, middle = run["times"]["end"], split(run)
    return charge - first * middle - last * (end - middle)


def energy(block, run, vdd):
    """Energy drawn from VPWR and VPB over the run's window, less each state's DC current on its
    side of the input's 50% point, less C VDD times the output's own change of voltage on a
    rising output."""
    value = -vdd * switching_charge(block, run, cellmod.SUPPLY_RAILS)
    if run.get("output_edge") == "rise":
        value -= run["load"] * vdd * (block["v_out"] - block["v_start"])
    return value


def settled(block, run, vdd, where):
    """The output's level at the window's end must be the rail the run drives it to."""
    if run["kind"] in ("arc", "enable"):
        want = vdd if run["output_edge"] == "rise" else 0.0
    elif run["kind"] == "disable":
        moved = vdd * (1 - DISABLE_MOVE) if run["level"] else vdd * DISABLE_MOVE
        if not (block["v_out"] < moved if run["level"] else block["v_out"] > moved):
            raise RoughError(f"{where}: the output is at {block['v_out']:.4g} V at the window's end and has not "
                             f"moved {DISABLE_MOVE:g} of VDD from its rail, so there is no delay to compare")
        return
    else:
        return
    if abs(block["v_out"] - want) > LEVEL_TOLERANCE * vdd:
        raise RoughError(f"{where}: the output is at {block['v_out']:.4g} V at the window's end, not at "
                         f"{want:g} V; the window is too short")


def figure(item, blocks, vdd, where):
    """The directly simulated value of an item: the slowest side state's energy, the disable delay
    of the slowest side state, or charge over swing."""
    runs = item["runs"]
    for run, block in zip(runs, blocks):
        settled(block, run, vdd, where)
    if item["figure"] == "capacitance":
        return max(abs(block["q_moving"]) / vdd for block in blocks)
    if item["figure"] == "disable delay":
        missing = [number for number, block in enumerate(blocks) if "delay" not in block]
        if missing:
            raise RoughError(f"{where}: no delay printed for run {missing[0]} although its output moved")
        return max(block["delay"] for block in blocks)
    if item["figure"] == "toggle energy":
        return energy(blocks[0], runs[0], vdd)
    slowest = max(range(len(runs)), key=lambda number: blocks[number]["delay"])
    return energy(blocks[slowest], runs[slowest], vdd)


def bound(item, direct):
    """(allowed difference, unit name) of an item against its direct figure."""
    if item["figure"] == "capacitance":
        return CAPACITANCE_PERCENT / 100 * abs(direct), "fF"
    if item["figure"] == "disable delay":
        return max(DISABLE_PERCENT / 100 * abs(direct), DISABLE_FLOOR), "ps"
    return max(ENERGY_PERCENT / 100 * abs(direct), ENERGY_FLOOR), "fJ"


def compare(item, direct):
    """(ratio of the difference to its bound, figure text) of one item."""
    allowed, unit = bound(item, direct)
    scale = {"fF": 1e15, "ps": 1e12, "fJ": 1e15}[unit]
    difference = abs(item["table"] - direct)
    ratio = difference / allowed if allowed > 0 else 0.0 if difference == 0 else math.inf
    where = "" if "slew" not in item else f" at {item['slew'] * 1e12:.4g} ps, {item['load'] * 1e15:.4g} fF"
    source = "timing result (not written)" if item.get("output") else "table"
    return ratio, (f"{source} {item['table'] * scale:.4g} {unit}, ngspice {direct * scale:.4g} {unit}{where}, "
                   f"{ratio:.2f} of the bound")


# CHECK

def cell_runs(found):
    """The runs of a cell's items, the output's capacitance runs apart, and each item's run numbers."""
    main, output = [], []
    for item in found:
        for run in item["runs"]:
            target = output if run["kind"] == "output capacitance" else main
            run["session"], run["number"] = ("output" if target is output else "main"), len(target)
            target.append(run)
    return main, output


def run_cell(cell, corner, path, set_name):
    header = kitlib.read_header(path)
    timing_result = records.read_json(records.timing_path(corner.name, cell.name))
    found = items(cell, path, header, timing_result)
    delays = kitlib.cell_tables(path, cell.name)
    sessions = [(kind, runs) for kind, runs in zip(("main", "output"), cell_runs(found)) if runs]
    jobs = []
    for kind, runs in sessions:
        label = f"{cell.name} rough {kind} {corner.name}"
        text = deck(cell, corner, runs, delays, header)
        jobs.append(spice.Job(f"rough/{set_name}__{corner.name}/{cell.name}/{kind}", text, corner.process,
                              functools.partial(parse, runs=runs, vdd=corner.vdd), label))
    return found, sessions, jobs


def run_rough(cells, libraries):
    """The energy, disable and capacitance checks of each (corner, set name, Liberty path, members),
    and build/reports/rough.md."""
    results, rows, plans = [], [], []
    for corner, set_name, path, members in libraries:
        for cell in cells:
            if cell.name not in members:
                continue
            try:
                plans.append((corner, cell, *run_cell(cell, corner, path, set_name)))
            except (RoughError, ValueError, records.StaleError, FileNotFoundError) as error:
                result = checks.Result(f"rough {cell.name} {corner.name}")
                result.add(cell.name, str(error), False)
                results.append(result)
    jobs = [job for *_, job_list in plans for job in job_list]
    try:
        outputs = iter(spice.run_jobs(jobs))
    except spice.SimulationError as error:
        result = checks.Result("rough simulation")
        result.add("ngspice", str(error), False)
        return results + [result]
    for corner, cell, found, sessions, job_list in plans:
        blocks = {kind: next(outputs) for kind, _ in sessions}
        figures = {}
        for item in found:
            name = f"rough {item['figure']} {cell.name} {corner.name}"
            result = figures.setdefault(name, checks.Result(name))
            where = f"{cell.name} {corner.name} {item['label']}"
            try:
                direct = figure(item, [blocks[run["session"]][run["number"]] for run in item["runs"]],
                                corner.vdd, where)
            except RoughError as error:
                result.add(item["label"], str(error), False)
                continue
            ratio, text = compare(item, direct)
            result.add(item["label"], text, ratio <= 1)
            rows.append((cell.name, item["figure"], corner.name, ratio, item["label"], text))
        results += figures.values()
    paths.write_text(paths.BUILD / "reports" / "rough.md", report(rows))
    return results


def report(rows):
    """The worst ratio to the bound per cell, figure and corner."""
    worst = {}
    for cell_name, figure_name, corner_name, ratio, label, text in rows:
        key = (cell_name, figure_name, corner_name)
        count = worst.get(key, (None, 0))[1] + 1
        if key not in worst or ratio > worst[key][0][0]:
            worst[key] = ((ratio, label, text), count)
        else:
            worst[key] = (worst[key][0], count)
    lines = ["# Energy, disable delay and capacitance against direct runs", "",
             f"Made by `make check`. Each figure of the written library at points off its grid against a direct "
             f"ngspice run of its own deck (ufleak/decks/rough.sp). Bounds: energy {ENERGY_PERCENT:g}% or "
             f"{ENERGY_FLOOR * 1e15:g} fJ, disable delay {DISABLE_PERCENT:g}% or {DISABLE_FLOOR * 1e12:g} ps, "
             f"capacitance {CAPACITANCE_PERCENT:g}%.", "",
             "| cell | figure | corner | items | worst ratio to the bound | worst item |", "|---|---|---|---|---|---|"]
    for (cell_name, figure_name, corner_name), ((ratio, label, text), count) in sorted(worst.items()):
        lines.append(f"| {cell_name} | {figure_name} | {corner_name} | {count} | {ratio:.2f} | {label}: {text} |")
    return "\n".join(lines) + "\n"
