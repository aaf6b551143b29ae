import functools
import math

from . import cells as cellmod
from . import corners as cornermod
from . import records, spice, surface
from .corners import check_point
from .deck import fill, instance, node


# DECK

def _number(value):
    return f"{value:.9g}"


def session(points):
    """(length factors, conditions) of a session: one copy of the cell per length factor,
    and one op per state at each (VDD, temperature), which gives every copy at once."""
    factors = sorted({k for _, _, k in points})
    conditions = list(dict.fromkeys((vdd, temp) for vdd, temp, _ in points))
    return factors, conditions


def copy_node(index, pin):
    return node(f"copy{index}", pin)


def deck(cell, process, points, title="leakage"):
    """A leakage deck: one copy of the cell per length factor, one op per state at each condition.

    points is a list of (vdd, temp, k). Every copy's lengths are plain numbers, because a
    braced size can move a sky130 device into another model bin. Per condition the
    temperature is set by option temp and the supplies by alter, and per state each input by
    alter, with no reset. Each copy reads its rail currents through 0 V sources of its own,
    and a three-state output is tied through rhold_N to the shared hold source."""
    variants = cellmod.variants(cell)
    factors, conditions = session(points)
    netlists, copies, currents = [], [], []
    for index, k in enumerate(factors):
        name, text = cellmod.length_copy(cell, k)
        netlists.append(text.rstrip("\n"))
        copies.append(fill("leakage_copy.sp", index=index, k=_number(k),
                           instance=instance(cell, f"xcopy{index}", f"copy{index}", name)).rstrip("\n"))
        currents += [f"i(v{rail.lower()}_{index})" for rail in cellmod.RAILS]
        if cell.three_state:
            output = copy_node(index, cell.outputs[0])
            copies.append(fill("leakage_copy_hold.sp", index=index, output=output).rstrip("\n"))
            currents += [f"v({output})", f"i(vhold_{index})"]
    if cell.three_state:
        currents.append("v(node_hold)")
    sources = [f"vin_{pin.lower()} {node('pin', pin)} 0 dc 0" for pin in cell.inputs]
    pins = " ".join(f"v({node('pin', pin)})" for pin in cell.inputs)
    blocks = []
    for index, (vdd, temp) in enumerate(conditions):
        runs = []
        for number, variant in enumerate(variants):
            levels = [f"alter vin_{pin.lower()} dc={_number(vdd * level)}" for pin, level in variant.state.values]
            holding = []
            if cell.three_state:
                template = "leakage_free.sp" if variant.hold is None else "leakage_held.sp"
                holding = [fill(template, index=copy).rstrip("\n") for copy in range(len(factors))]
                if variant.hold is not None:
                    holding.append(fill("leakage_hold_level.sp", level=_number(vdd * variant.hold)).rstrip("\n"))
            runs.append(fill("leakage_state.sp", levels="\n".join(levels), hold="\n".join(holding), index=index,
                             number=number, pins=pins, currents=" ".join(currents)).rstrip("\n"))
        blocks.append(fill("leakage_point.sp", temp=_number(temp), vdd=_number(vdd),
                           states="\n".join(runs)).rstrip("\n"))
    hold = fill("leakage_hold.sp").rstrip("\n") if cell.three_state else ""
    return fill("leakage.sp", title=title, cell=cell.name, process=process,
                library=spice.model_library(), options=spice.OPTIONS, netlists="\n".join(netlists),
                sources="\n".join(sources), hold=hold, copies="\n".join(copies), points="\n".join(blocks))


# PARSER

def parse(log, label, cell_inputs, points, whens, tolerance=2e-6):
    """Rail currents per point and state, after checking every echoed condition.

    whens holds the state keys of the deck. A point's currents are those of the copy of its
    length factor, in the op of its VDD and temperature. Currents are returned as drawn from
    VPWR and VPB and as returned to VGND and VNB, so a positive number is the normal
    direction. A held output's current is returned as fed into the cell by its hold source,
    under the output's pin name."""
    blocks = spice.printed_blocks(log, "@point", label)
    factors, conditions = session(points)
    results = []
    for vdd, temp, k in points:
        index, copy = conditions.index((vdd, temp)), factors.index(k)
        states = {}
        for number, when in enumerate(whens):
            where = f"{label}, state {when}, point {index} (VDD {vdd:g} V, {temp:g} C), copy {copy} (k {k:g})"
            values = blocks.get((index, number))
            if values is None:
                raise spice.SimulationError(f"{where}: no operating point printed")
            vector, output, hold = cellmod.split_key(when)
            levels = dict(cellmod.parse_when(vector, cell_inputs))
            expected = {"v(echo_temp)": temp, "v(rail_vpwr)": vdd, "v(rail_vpb)": vdd,
                        "v(rail_vgnd)": 0.0, "v(rail_vnb)": 0.0}
            expected.update({f"v(pin_{pin.lower()})": vdd * level for pin, level in levels.items()})
            if output is not None:
                expected.update({"v(node_hold)": vdd * hold, f"v({copy_node(copy, output)})": vdd * hold})
            for name, want in expected.items():
                if name not in values:
                    raise spice.SimulationError(f"{where}: {name} missing from the output")
                got = values[name]
                if not math.isclose(got, want, rel_tol=tolerance, abs_tol=tolerance):
                    raise spice.SimulationError(f"{where}: echoed {name} = {got:g}, intended {want:g}")
            rails = {}
            for rail in cellmod.RAILS:
                name = f"i(v{rail.lower()}_{copy})"
                if name not in values or not math.isfinite(values[name]):
                    raise spice.SimulationError(f"{where}: {name} missing or not finite")
                sign = -1.0 if rail in ("VPWR", "VPB") else 1.0
                rails[rail] = sign * values[name]
            if output is not None:
                name = f"i(vhold_{copy})"
                if name not in values or not math.isfinite(values[name]):
                    raise spice.SimulationError(f"{where}: {name} missing or not finite")
                rails[output] = -values[name]
            states[when] = rails
        results.append({"vdd": vdd, "temp": temp, "k": k, "states": states})
    return results


def job(cell, process, points, name, title="leakage"):
    whens = [variant.key for variant in cellmod.variants(cell)]
    points = [tuple(float(value) for value in point) for point in points]
    for vdd, temp, k in points:
        check_point(vdd, temp, k, where=f"{cell.name} {title}")
    parser = functools.partial(parse, cell_inputs=tuple(cell.inputs), points=tuple(points),
                               whens=tuple(whens))
    return spice.Job(name, deck(cell, process, points, title), process, parser,
                     f"{cell.name} {title} {process}")


def summary(sessions):
    """What a list of (cell, points) sessions runs, for the progress line."""
    copies = sorted({len(session(points)[0]) for _, points in sessions})
    operating_points = sum(len(session(points)[1]) * len(cellmod.variants(cell)) for cell, points in sessions)
    return (f"{len(sessions)} sessions of {' or '.join(map(str, copies))} copies of the cell, "
            f"{sum(len(points) for _, points in sessions)} points in {operating_points} ops")


# DESIGN RUNS

def run_leakage(cells, corners):
    design = surface.design_points()
    work = [(cell, process) for cell in cells for process in cornermod.processes(corners)]
    jobs = [job(cell, process, [point for _, point in design],
                        f"leakage/{process}/{cell.name}", "leakage design")
            for cell, process in work]
    print(f"leakage: {summary([(cell, [point for _, point in design]) for cell, _ in work])}")
    for (cell, process), results in zip(work, spice.run_jobs(jobs)):
        for (band, _), point in zip(design, results):
            point["band"] = band
        records.write_json(records.leakage_path(process, cell.name),
                   {"cell": cell.name, "process": process, "points": results},
                   records.make({**records.cell_sources(cell), **records.model_source(process),
                                 **records.deck_source("leakage")}))
