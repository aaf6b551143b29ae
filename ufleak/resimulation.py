import functools
import math

from . import cells as cellmod
from . import checks, liberty, paths, spice, surface
from .deck import fill, node


# DECK

def _number(value):
    return f"{value:.9g}"


def deck(cell, process, vdd, temp):
    """One op per state of the cell's netlist as written, at k = 1.

    This deck shares no code with the leakage writer, so that a writer which changes the
    devices shows here. A high-impedance state is run with its output free, held at 0 and held
    at VDD."""
    output = cell.outputs[0] if cell.three_state else None
    nodes = " ".join(f"v({node('pin', pin)})" for pin in [*cell.inputs, *([output] if output else [])])
    nodes += " v(node_tie)" if output else ""
    states = []
    for number, variant in enumerate(cellmod.variants(cell, floating=True)):
        inputs = [f"alter vdrive_{pin.lower()} dc={_number(vdd * level)}" for pin, level in variant.state.values]
        tie = []
        if output and variant.hold is None:
            tie = ["alter rtie = 1e20"]
        elif output:
            tie = ["alter rtie = 1", f"alter vtie dc={_number(vdd * variant.hold)}"]
        states.append(fill("resimulation_state.sp", inputs="\n".join(inputs), output="\n".join(tie), number=number,
                           nodes=nodes, tie=" i(vtie)" if output else "").rstrip("\n"))
    drives = [f"vdrive_{pin.lower()} {node('pin', pin)} 0 dc 0" for pin in cell.inputs]
    ports = [node("rail" if port in cellmod.RAILS else "pin", port) for port in cell.ports]
    tied = fill("resimulation_output.sp", output=node("pin", output)).rstrip("\n") if output else ""
    return fill("resimulation.sp", cell=cell.name, process=process, vdd=_number(vdd), temp=_number(temp),
                library=spice.model_library(), options=spice.OPTIONS, netlist=cell.netlist.rstrip("\n"),
                instance=f"xdut {' '.join(ports)} {cell.name}", inputs="\n".join(drives), output=tied,
                states="\n".join(states))


# PARSER

def parse(log, label, cell, vdd, temp, tolerance=2e-6):
    """{"states": {state key: {terminal: current}}} with the same signs as the leakage results:
    drawn from VPWR and VPB, returned to VGND and VNB, and fed into a held output."""
    blocks = spice.printed_blocks(log, "@state", label)
    states = {}
    for number, variant in enumerate(cellmod.variants(cell, floating=True)):
        where = f"{label}, state {variant.key}"
        values = blocks.get((number,))
        if values is None:
            raise spice.SimulationError(f"{where}: no operating point printed")
        expected = {"v(echo_temp)": temp, "v(rail_vpwr)": vdd, "v(rail_vpb)": vdd,
                    "v(rail_vgnd)": 0.0, "v(rail_vnb)": 0.0}
        expected.update({f"v({node('pin', pin)})": vdd * level for pin, level in variant.state.values})
        if variant.hold is not None:
            held = vdd * variant.hold
            expected.update({f"v({node('pin', variant.output)})": held, "v(node_tie)": held})
        currents = {rail: f"i(vsupply_{rail.lower()})" for rail in cellmod.RAILS}
        if variant.hold is not None:
            currents[variant.output] = "i(vtie)"
        for name in [*expected, *currents.values()]:
            if name not in values or not math.isfinite(values[name]):
                raise spice.SimulationError(f"{where}: {name} missing or not finite")
        for name, want in expected.items():
            if not math.isclose(values[name], want, rel_tol=tolerance, abs_tol=tolerance):
                raise spice.SimulationError(f"{where}: echoed {name} = {values[name]:g}, intended {want:g}")
        signs = {"VPWR": -1.0, "VPB": -1.0, "VGND": 1.0, "VNB": 1.0}
        states[variant.key] = {terminal: signs.get(terminal, -1.0) * values[name]
                               for terminal, name in currents.items()}
    return {"states": states}


def job(cell, process, vdd, temp, name):
    label = f"{cell.name} state re-simulation {process} {vdd:g} V {temp:g} C"
    return spice.Job(name, deck(cell, process, vdd, temp), process,
                     functools.partial(parse, cell=cell, vdd=vdd, temp=temp), label)


# COMPARISON

def jobs(path, corner, cells):
    """One session per cell of a written library, at the library's own voltage and temperature."""
    written = liberty.read_leakage(path)
    known = {cell.name: cell for cell in cells}
    plans = []
    for name, entry in written["cells"].items():
        if name not in known:
            raise ValueError(f"{path}: cell {name} is not in the cell list")
        plans.append((known[name], entry, job(known[name], corner.process, written["voltage"],
                                               written["temperature"], f"resim/{corner.name}/{name}")))
    return written, plans


def simulated_variants(cell, simulated):
    """{input vector: {state key: supply current}} of one re-simulated point."""
    grouped = {}
    for key, rails in simulated["states"].items():
        when = cellmod.split_key(key)[0]
        grouped.setdefault(cellmod.parse_when(when, cell.inputs), {})[key] = surface.drawn(key, rails)
    return grouped


def _greatest(values):
    values = list(values)
    return max(values) if values and all(math.isfinite(value) for value in values) else math.nan


def pairs(cell, entry, voltage, simulated):
    """(when, ngspice current, Liberty current) per leakage_power group; unparsable whens fail.

    A high-impedance state is compared with the greater of its two held variants."""
    grouped = simulated_variants(cell, simulated)
    keys = {}
    for variant in cellmod.variants(cell):
        keys.setdefault(variant.state.values, []).append(variant.key)
    compared = []
    for when, watts in entry["states"]:
        try:
            vector = cellmod.parse_when(when, cell.inputs)
        except cellmod.CellError:
            compared.append((when, math.nan, watts / voltage))
            continue
        found = grouped.get(vector, {})
        compared.append((when, _greatest(found.get(key, math.nan) for key in keys[vector]), watts / voltage))
    return compared


def held_rows(cell, entry, voltage, simulated):
    """(when, free, held at 0, held at VDD, written) supply currents of each high-impedance
    state, and which held value lies nearest the written one."""
    grouped = simulated_variants(cell, simulated)
    written = dict(entry["states"])
    rows = []
    for state in cellmod.states(cell):
        if not state.high_z:
            continue
        found = grouped.get(state.values, {})
        free, low, high = (found.get(cellmod.Variant(state, cell.outputs[0], level).key, math.nan)
                           for level in (None, 0, 1))
        when = state.when
        value = written.get(when, math.nan) / voltage
        nearest = "neither"
        if abs(high - value) < abs(low - value):
            nearest = "held at VDD"
        elif abs(low - value) <= abs(high - value):
            nearest = "held at 0"
        rows.append((when, free, low, high, value, nearest))
    return rows


def held_report(rows):
    """Markdown of (cell, corner, when, free, held at 0, held at VDD, written, nearest) rows."""
    lines = ["# Held outputs of three-state cells", "",
             "Each high-impedance state is simulated at its written corner with the output free and "
             "held at 0 and at VDD. The library takes the greater held value. Values are power over VDD, "
             "which is the current from VPWR and VPB and, with the output held at VDD, from the hold source.", ""]
    if not rows:
        return "\n".join(lines + ["No written library holds a high-impedance state."]) + "\n"
    lines += ["| cell | corner | state | free (pA) | held at 0 (pA) | held at VDD (pA) | written (pA) | "
              "written value nearest |", "|---|---|---|---|---|---|---|---|"]
    for cell_name, corner_name, when, free, low, high, value, nearest in rows:
        figures = " | ".join(f"{number * 1e12:.4g}" for number in (free, low, high, value))
        lines.append(f"| {cell_name} | {corner_name} | {when} | {figures} | {nearest} |")
    return "\n".join(lines) + "\n"


def run(libraries, cells):
    """State re-simulation of every (corner, set name, path) library."""
    results, held = [], []
    for corner, name, path in libraries:
        label = f"{corner.name}" + (f" {name}" if name != "ufleak" else "")
        written, plans = jobs(path, corner, cells)
        outputs = spice.run_jobs([job for _, _, job in plans])
        for (cell, entry, _), output in zip(plans, outputs):
            compared = pairs(cell, entry, written["voltage"], output)
            results.append(checks.compare_states(f"resim {cell.name} {label}", compared))
            rows = held_rows(cell, entry, written["voltage"], output)
            if rows:
                listed = checks.Result(f"held {cell.name} {label}")
                for when, free, low, high, value, nearest in rows:
                    listed.add(when, f"free {free:.4g} A, held at 0 {low:.4g} A, held at VDD {high:.4g} A, "
                                     f"written {value:.4g} A (nearest {nearest})",
                               all(math.isfinite(number) for number in (free, low, high, value)))
                results.append(listed)
            held += [(cell.name, label, *row) for row in rows]
    paths.write_text(paths.BUILD / "reports" / "held.md", held_report(held))
    return results


