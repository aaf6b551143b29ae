import functools
import itertools
import math
import re
import string
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import corners as cornermod
from . import records, surface
from . import spice
from .corners import check_point
from .deck import fill, instance, node


# DESIGN FACTORS


# DECK


def _number(value):
    return f"{value:.9g}"


def deck(cell, process, points, title="leakage", floating=False):
    """A leakage deck: one session, one op per state at each point.

    points is a list of (vdd, temp, k). Per point the length factor is set
    first by alterparam and reset, because reset restores the netlist's
    temperature and source values, then temperature and every source.
    A three-state output is tied through rhold to its own source vhold."""
    variants = cellmod.variants(cell, floating)
    xdut = instance(cell)
    sources = [f"vin_{pin.lower()} {node('pin', pin)} 0 dc 0" for pin in cell.inputs]
    pins = " ".join(f"v({node('pin', pin)})" for pin in cell.inputs)
    hold, probes = "", ""
    if cell.three_state:
        output = node("pin", cell.outputs[0])
        hold = fill("leakage_hold.sp", output=output).rstrip("\n")
        probes = f" v({output}) v(node_hold) i(vhold)"
    blocks = []
    for index, (vdd, temp, k) in enumerate(points):
        runs = []
        for number, variant in enumerate(variants):
            levels = [f"alter vin_{pin.lower()} dc={_number(vdd * level)}" for pin, level in variant.state.values]
            holding = ""
            if cell.three_state and variant.hold is None:
                holding = fill("leakage_free.sp").rstrip("\n")
            elif cell.three_state:
                holding = fill("leakage_held.sp", level=_number(vdd * variant.hold)).rstrip("\n")
            runs.append(fill("leakage_state.sp", levels="\n".join(levels), hold=holding, index=index,
                             number=number, pins=pins, probes=probes).rstrip("\n"))
        blocks.append(fill("leakage_point.sp", k=_number(k), temp=_number(temp), vdd=_number(vdd),
                           states="\n".join(runs)).rstrip("\n"))
    return fill("leakage.sp", title=title, cell=cell.name, process=process,
                library=spice.model_library(), options=spice.OPTIONS,
                netlist=cellmod.scaled_netlist(cell).rstrip(), instance=xdut,
                sources="\n".join(sources), hold=hold, points="\n".join(blocks))


# PARSER

def parse(log, label, cell_inputs, points, whens, tolerance=2e-6):
    """Rail currents per point and state, after checking every echoed condition.

    whens holds the state keys of the deck. Currents are returned as drawn from
    VPWR and VPB and as returned to VGND and VNB, so a positive number is the
    normal direction. A held output's current is returned as fed into the cell
    by its hold source, under the output's pin name."""
    blocks = spice.printed_blocks(log, "@point", label)
    results = []
    for index, (vdd, temp, k) in enumerate(points):
        states = {}
        for number, when in enumerate(whens):
            where = f"{label}, state {when}, point {index} (VDD {vdd:g} V, {temp:g} C, k {k:g})"
            values = blocks.get((index, number))
            if values is None:
                raise spice.SimulationError(f"{where}: no operating point printed")
            vector, output, hold = cellmod.split_key(when)
            levels = dict(cellmod.parse_when(vector, cell_inputs))
            expected = {"v(echo_temp)": temp, "v(echo_k)": k,
                        "v(rail_vpwr)": vdd, "v(rail_vpb)": vdd, "v(rail_vgnd)": 0.0, "v(rail_vnb)": 0.0}
            expected.update({f"v(pin_{pin.lower()})": vdd * level for pin, level in levels.items()})
            if output is not None:
                expected.update({"v(node_hold)": vdd * hold, f"v({node('pin', output)})": vdd * hold})
            for name, want in expected.items():
                if name not in values:
                    raise spice.SimulationError(f"{where}: {name} missing from the output")
                got = values[name]
                if not math.isclose(got, want, rel_tol=tolerance, abs_tol=tolerance):
                    raise spice.SimulationError(f"{where}: echoed {name} = {got:g}, intended {want:g}")
            rails = {}
            for rail in cellmod.RAILS:
                name = f"i(v{rail.lower()})"
                if name not in values or not math.isfinite(values[name]):
                    raise spice.SimulationError(f"{where}: {name} missing or not finite")
                sign = -1.0 if rail in ("VPWR", "VPB") else 1.0
                rails[rail] = sign * values[name]
            if output is not None:
                if "i(vhold)" not in values or not math.isfinite(values["i(vhold)"]):
                    raise spice.SimulationError(f"{where}: i(vhold) missing or not finite")
                rails[output] = -values["i(vhold)"]
            states[when] = rails
        results.append({"vdd": vdd, "temp": temp, "k": k, "states": states})
    return results


def job(cell, process, points, name, title="leakage", floating=False):
    whens = [variant.key for variant in cellmod.variants(cell, floating)]
    points = [tuple(float(value) for value in point) for point in points]
    for vdd, temp, k in points:
        check_point(vdd, temp, k, where=f"{cell.name} {title}")
    parser = functools.partial(parse, cell_inputs=tuple(cell.inputs), points=tuple(points),
                               whens=tuple(whens))
    return spice.Job(name, deck(cell, process, points, title, floating), process, parser,
                     f"{cell.name} {title} {process}")


# DESIGN RUNS

def run_leakage(cells, corners):
    design = surface.design_points()
    work = [(cell, process) for cell in cells for process in cornermod.processes(corners)]
    jobs = [job(cell, process, [point for _, point in design],
                        f"leakage/{process}/{cell.name}", "leakage design")
            for cell, process in work]
    print(f"leakage: {len(jobs)} sessions, {len(design)} points and "
          f"{sum(len(design) * len(cellmod.variants(cell)) for cell, _ in work)} op points")
    for (cell, process), results in zip(work, spice.run_jobs(jobs)):
        for (band, _), point in zip(design, results):
            point["band"] = band
        records.write_json(records.leakage_path(process, cell.name),
                   {"cell": cell.name, "process": process, "points": results},
                   records.make({**records.cell_sources(cell), **records.model_source(process)}))
