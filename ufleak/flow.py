import json
import math
import sys
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import corners as cornermod
from . import checks, leakage, paths, records, report, spice, surface
from . import pending as pendingmod

def selected(cell_names=None, corner_names=None):
    chosen_cells = cellmod.load(cell_names or None)
    chosen_corners = cornermod.read(paths.ROOT / "conditions" / "corners.txt", corner_names or None)
    return chosen_cells, chosen_corners


def processes(corners):
    return sorted({corner.process for corner in corners})


def write_json(path, data, record):
    write_text(path, json.dumps({**data, records.KEY: record}, indent=1) + "\n")


def read_json(path):
    """A step's result, after its record of inputs is checked against today's inputs."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run {records.step(path)} first")
    records.check(path)
    return json.loads(path.read_text())


def leakage_path(process, cell):
    return paths.BUILD / "leakage" / process / f"{cell}.json"


def validation_path(process, cell):
    return paths.BUILD / "validation" / process / f"{cell}.json"


def fit_path(process, cell):
    return paths.BUILD / "fit" / process / f"{cell}.json"


# LEAKAGE DESIGN RUNS

def run_leakage(cells, corners):
    design = leakage.design_points()
    work = [(cell, process) for cell in cells for process in processes(corners)]
    jobs = [leakage.job(cell, process, [point for _, point in design],
                        f"leakage/{process}/{cell.name}", "leakage design")
            for cell, process in work]
    print(f"leakage: {len(jobs)} sessions, {len(design)} points and "
          f"{sum(len(design) * len(cellmod.variants(cell)) for cell, _ in work)} op points")
    for (cell, process), results in zip(work, spice.run_jobs(jobs)):
        for (band, _), point in zip(design, results):
            point["band"] = band
        write_json(leakage_path(process, cell.name),
                   {"cell": cell.name, "process": process, "points": results},
                   records.make({**records.cell_sources(cell), **records.model_source(process)}))


# VALIDATION RUNS

def run_validation(cells, corners):
    work = [(cell, process) for cell in cells for process in processes(corners)]
    jobs, plans = [], []
    for cell, process in work:
        plan = leakage.validation_points([c for c in corners if c.process == process])
        plans.append(plan)
        jobs.append(leakage.job(cell, process, [point for _, _, point in plan],
                                f"validation/{process}/{cell.name}", "leakage validation"))
    print(f"validation: {len(jobs)} sessions, {sum(len(plan) for plan in plans)} unseen points and "
          f"{sum(len(plan) * len(cellmod.variants(cell)) for (cell, _), plan in zip(work, plans))} op points")
    for (cell, process), plan, results in zip(work, plans, spice.run_jobs(jobs)):
        for (kind, band, _), point in zip(plan, results):
            point["kind"], point["band"] = kind, band
        write_json(validation_path(process, cell.name),
                   {"cell": cell.name, "process": process, "points": results},
                   records.make({**records.cell_sources(cell), **records.model_source(process)}))


# FIT

def run_fit(cells, corners):
    for cell in cells:
        for process in processes(corners):
            source = leakage_path(process, cell.name)
            try:
                model = surface.fit(read_json(source))
            except surface.FitError as error:
                raise surface.FitError(f"{paths.relative(source)}: {error}") from None
            write_json(fit_path(process, cell.name), model,
                       records.make(records.cell_sources(cell), [source]))
            floored = sum(rail["floored"] for band in model["bands"]
                          for state in band["states"].values() for rail in state.values())
            dropped = sum(rail["dropped"] for band in model["bands"]
                          for state in band["states"].values() for rail in state.values())
            print(f"fit: {cell.name} {process}: {floored} floored rail points, {dropped} dropped band rails")


# UNSEEN-POINT CHECK

def unseen_pairs(cell_name, process):
    """(state and point, ngspice current, surface current) at every validation point.

    A current that is not a finite number is refused with its file, state and point,
    because the worst ratio would otherwise come out NaN and read as a miss of the fit."""
    model = read_json(fit_path(process, cell_name))
    validation = read_json(validation_path(process, cell_name))
    pairs = []
    for number, point in enumerate(validation["points"]):
        for when, rails in point["states"].items():
            item = (f"{when} {point['kind']} {point['vdd']:g} V {point['temp']:g} C k {point['k']:g}")
            try:
                measured = surface.drawn(when, rails)
            except KeyError as error:
                raise ValueError(f"{paths.relative(validation_path(process, cell_name))}: point {number} "
                                 f"({item}): {error.args[0]}") from None
            if not math.isfinite(measured):
                terminals = ", ".join(f"{name} {rails[name]!r}" for name in cellmod.supply_terminals(when))
                raise ValueError(f"{paths.relative(validation_path(process, cell_name))}: state {when} at "
                                 f"point {number} ({item}) has a current that is not finite: {terminals}")
            modelled = surface.predict(model, when, point["vdd"], point["temp"], point["k"])
            if not math.isfinite(modelled):
                raise ValueError(f"{paths.relative(fit_path(process, cell_name))}: the surface of state "
                                 f"{when} predicts {modelled!r} at point {number} ({item})")
            pairs.append((item, measured, modelled))
    return pairs


def unseen_misses(cells, corners):
    """(cell, process, worst ratio) for every cell and process whose surface misses."""
    misses = []
    for cell in cells:
        for process in processes(corners):
            worst = checks.worst_ratio(unseen_pairs(cell.name, process))
            if not worst <= 1:
                misses.append((cell.name, process, worst))
    return misses


def run_unseen_check(cells, corners):
    results, lines, series = [], [], {}
    reports = paths.BUILD / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    lines += ["# Response surfaces at unseen points", "",
              "Bound: 5% or 1 pA, whichever is larger, on the current drawn from VPWR and VPB "
              "and, in a state whose output is held at VDD, from the hold source.", "",
              "| cell | process | state-points | misses | worst (of the bound) | floored rail points | dropped band rails |",
              "|---|---|---|---|---|---|---|"]
    tables = []
    for cell in cells:
        for process in processes(corners):
            try:
                pairs = unseen_pairs(cell.name, process)
            except (ValueError, FileNotFoundError) as error:
                results.append(checks.Result(f"unseen {cell.name} {process}"))
                results[-1].add(f"{cell.name} {process}", str(error), False)
                lines.append(f"| {cell.name} | {process} | not checked: {error} | | | | |")
                continue
            result = checks.compare_states(f"unseen {cell.name} {process}", pairs)
            results.append(result)
            model = read_json(fit_path(process, cell.name))
            rails = [rail for band in model["bands"] for state in band["states"].values()
                     for rail in state.values()]
            worst = checks.worst_ratio(pairs)
            lines.append(f"| {cell.name} | {process} | {len(pairs)} | {len(result.failures())} | "
                         f"{worst:.3f} | {sum(rail['floored'] for rail in rails)} | "
                         f"{sum(rail['dropped'] for rail in rails)} |")
            errors = np.array([100 * (modelled - measured) / measured if measured > 0 else np.inf
                               for _, measured, modelled in pairs])
            series[f"{cell.name} {process}"] = errors
            tables.append(f"## {cell.name} {process}\n\n" + report.histogram_table(errors))
    text = "\n".join(lines) + "\n\n" + "\n".join(tables)
    write_text(reports / "unseen.md", text)
    report.histogram_png(reports / "unseen.png", series, "Response surface at unseen points")
    return results


# WRITTEN LEAKAGE

def written_value(values, where="state"):
    """The greatest of a state's variant values; a value that is not finite is refused."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"{where}: variant values {values!r} are not all finite")
    return max(values)


def state_values(cell, model, vdd, temp, k=1.0):
    """{when: {state key: supply current}} from the surfaces, held variants under their when."""
    values = {}
    for variant in cellmod.variants(cell):
        values.setdefault(variant.when, {})[variant.key] = surface.predict(model, variant.key, vdd, temp, k)
    return values


def corner_leakage(cell, corner):
    """State leakage power in watts at a written corner, from the surface at k = 1.

    A high-impedance state takes the greater of its two held variants."""
    model = read_json(fit_path(corner.process, cell.name))
    return {when: corner.vdd * written_value(held.values(), f"{cell.name} {when} at {corner.name}")
            for when, held in state_values(cell, model, corner.vdd, corner.temp, 1.0).items()}


def run_pareto(cells, corners):
    parts = ["# Leakage states by weighted contribution", ""]
    for corner in corners:
        for cell in cells:
            power = corner_leakage(cell, corner)
            probabilities = cellmod.state_probabilities(cell)
            parts.append(report.pareto(cell.name, corner.name,
                                       {when: probabilities[when] * power[when] for when in power}))
    path = paths.BUILD / "reports" / "pareto.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_text(path, "\n".join(parts))


# SWEEP

def sweep(cell, process, vdds, temps, ks):
    """State leakage in amperes over a grid, from the surfaces; points outside the fit are refused."""
    for vdd in vdds:
        for temp in temps:
            for k in ks:
                cornermod.check_point(vdd, temp, k, where=f"sweep of {cell.name}")
    model = read_json(fit_path(process, cell.name))
    rows = []
    for vdd in vdds:
        for temp in temps:
            for k in ks:
                values = state_values(cell, model, vdd, temp, k)
                rows.append({"vdd": vdd, "temp": temp, "k": k,
                             "states": {when: written_value(held.values(), f"{cell.name} {when}")
                                        for when, held in values.items()}})
    return rows


def sweep_plot(path, cell, process, rows):
    """One panel per state against temperature; colour gives the supply and dashes the length factor."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    whens = list(rows[0]["states"])
    vdds = sorted({row["vdd"] for row in rows})
    ks = sorted({row["k"] for row in rows})
    columns = min(4, len(whens))
    lines_of_panels = -(-len(whens) // columns)
    figure, axes = pyplot.subplots(lines_of_panels, columns, figsize=(3.2 * columns, 2.6 * lines_of_panels + 0.8),
                                   sharex=True, squeeze=False)
    colours = pyplot.get_cmap("viridis")
    dashes = ["-", "--", ":", "-."]
    for panel, when in zip(axes.flat, whens):
        for number, vdd in enumerate(vdds):
            for index, k in enumerate(ks):
                chosen = sorted((row for row in rows if row["k"] == k and row["vdd"] == vdd),
                                key=lambda row: row["temp"])
                panel.semilogy([row["temp"] for row in chosen], [row["states"][when] for row in chosen],
                               color=colours(number / max(1, len(vdds) - 1)),
                               linestyle=dashes[index % len(dashes)], linewidth=1,
                               label=f"{vdd:g} V, k {k:g}")
        panel.set_title(when, fontsize=9)
        panel.tick_params(labelsize=7)
    for panel in axes.flat[len(whens):]:
        panel.set_visible(False)
    for panel in axes[-1]:
        panel.set_xlabel("temperature (C)", fontsize=8)
    for panel in axes[:, 0]:
        panel.set_ylabel("supply current (A)", fontsize=8)
    handles, labels = axes.flat[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=min(len(labels), 6), fontsize=7)
    figure.suptitle(f"{cell.name} {process}, from the response surfaces", fontsize=10)
    figure.tight_layout(rect=(0, 0.1, 1, 0.97))
    report.save_figure(figure, path)
    titles = [panel.get_title() for panel in axes.flat if panel.get_visible()]
    pyplot.close(figure)
    return titles


# THRESHOLD VOLTAGES

def vt_path(process):
    return paths.BUILD / "vt" / f"{process}.json"


def run_vt():
    """Sweeps of every drawn device flavour and size at each process, the extraction, the
    operating points that check each figure, and the pair cells' supply current at tt."""
    from . import vt

    built = cellmod.load()
    pairs = cellmod.flavour_pairs(built)
    fets = vt.fets(built, pairs)
    members = list({cell.name: cell for pair in pairs for cell in pair}.values())
    for cell in members:
        if len(cellmod.pull_up_models(cell)) != 1:
            raise cellmod.CellError(f"{cell.name}: the flavour cross-check needs one pull-up model on VPWR, "
                                    f"not {', '.join(cellmod.pull_up_models(cell)) or 'none'}")
    print(f"vt: {len(fets)} devices, {len(vt.PROCESSES)} processes, {len(vt.sweep_plan())} sweeps each, "
          f"and {len(members)} cells for the flavour cross-check")
    outputs = spice.run_jobs([vt.sweep_job(process, fets) for process in vt.PROCESSES]
                             + [vt.pair_job(cell) for cell in members])
    sweeps, supplies = outputs[:len(vt.PROCESSES)], outputs[len(vt.PROCESSES):]
    rows = {process: [row for fet in fets for row in vt.extract(fet, sweep)]
            for process, sweep in zip(vt.PROCESSES, sweeps)}
    jobs, plans = zip(*(vt.op_job(process, fets, rows[process]) for process in vt.PROCESSES))
    for process, plan, result in zip(vt.PROCESSES, plans, spice.run_jobs(list(jobs))):
        vt.attach(rows[process], plan, result)
    vpwr = {cell.name: supply[0]["states"] for cell, supply in zip(members, supplies)}
    flavour = []
    for cell, twin in pairs:
        check = cell.flavour_check
        flavour.append({"cell": cell.name, "twin": twin.name, "state": check["state"], "w": check["w"],
                        "l": check["l"], "models": [cellmod.pull_up_models(cell)[0], cellmod.pull_up_models(twin)[0]],
                        "vpwr": [vpwr[cell.name][check["state"]]["VPWR"], vpwr[twin.name][check["state"]]["VPWR"]]})
    sources = {}
    for cell in {cell.name: cell for cell in [*built, *members]}.values():
        sources.update(records.cell_sources(cell))
    for process in vt.PROCESSES:
        data = {"process": process, "vdd": vt.VDD, "devices": [fet.__dict__ for fet in fets], "rows": rows[process]}
        if process == vt.CROSS_PROCESS:
            data["flavour_checks"] = flavour
        write_json(vt_path(process), data, records.make({**sources, **records.model_source(process)}))
    write_text(paths.BUILD / "reports" / "vt.md", vt.report({process: read_json(vt_path(process))
                                                             for process in vt.PROCESSES}))
    print(f"vt: {paths.relative(paths.BUILD / 'reports' / 'vt.md')}")


def run_vt_checks():
    """Each extracted figure against its operating points, and the flavour cross-check at tt."""
    from . import vt

    results = []
    for process in vt.PROCESSES:
        try:
            data = read_json(vt_path(process))
        except (records.StaleError, FileNotFoundError) as error:
            results.append(checks.Result(f"vt {process}"))
            results[-1].add(process, str(error), False)
            continue
        results.append(vt.check_rows(process, data["rows"]))
        if process == vt.CROSS_PROCESS:
            results += vt.flavour_results(data)
    return results


# CELLS

def write_cells(cells):
    for cell in cells:
        path = paths.BUILD / "cells" / f"{cell.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_text(path, cell.netlist)
        print(f"cells: {cell.name}: {len(cell.devices)} devices, ports {' '.join(cell.ports)}")


# TIMING

def timing_path(corner, cell):
    return paths.BUILD / "timing" / corner / f"{cell}.json"


def _header(corner):
    from . import kitlib

    return kitlib.read_header(kitlib.nearest_shipped(corner))


def timing_jobs(cells, corners, grids, folder, extra=None):
    """Sessions of every cell, corner, input pin and side state; extra maps (cell, corner) to more points.

    Returns the (cell, corner, pin) of each pin and its [(side state, sessions)]."""
    from . import timing

    work = []
    for corner in corners:
        header = _header(corner)
        for cell in cells:
            grid = grids[(cell.name, corner.name)]
            more = (extra or {}).get((cell.name, corner.name), ())
            for pin in cell.inputs:
                work.append(((cell, corner, pin),
                             timing.side_jobs(cell, corner, pin, header, grid,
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
    from . import capacitance, timing

    grids = {(cell.name, corner.name): timing.read_grid(cell, corner) for cell in cells for corner in corners}
    work = timing_jobs(cells, corners, grids, "delay")
    pairs = [(cell, corner) for corner in corners for cell in cells]
    capacitance_jobs = [capacitance.job(cell, corner, f"capacitance/{corner.name}/{cell.name}")
                        for cell, corner in pairs]
    for (cell, corner, pin), sides in work:
        print(f"timing: {cell.name} {corner.name} {pin}: side states {len(sides)}, "
              f"{sum(len(jobs) for _, jobs in sides)} sessions, "
              f"{len(timing.EDGES) * sum(len(job.parser.keywords['points']) for _, jobs in sides for job in jobs)} "
              f"transients")
    joined, capacitances = run_pin_jobs(work, capacitance_jobs)
    arcs = {}
    for ((cell, corner, pin), _), result in zip(work, joined):
        grid = grids[(cell.name, corner.name)]
        tables, power = timing.arc_tables(cell, pin, grid, result)
        entry = arcs.setdefault((cell.name, corner.name), {"arcs": [], "pin_power": {}, "side_spread": {}})
        entry["arcs"] += tables
        if power is not None:
            entry["pin_power"][pin] = power
        spread = timing.side_spread(cell, pin, grid, result)
        if spread is not None:
            entry["side_spread"][pin] = spread
    side_state_report(cells, corners, arcs)
    for (cell, corner), result in zip(pairs, capacitances):
        sources = {**records.cell_sources(cell), **records.model_source(corner.process),
                   **records.grid_source(cell, corner), **records.header_source(corner)}
        write_json(timing_path(corner.name, cell.name),
                   {"cell": cell.name, "corner": corner.name, "capacitance": result,
                    **arcs[(cell.name, corner.name)]}, records.make(sources))


def side_state_report(cells, corners, arcs):
    """build/reports/side_states.md: how far the side states of each pin move its delays and slews."""
    from . import timing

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
                written = [arc for arc in timing.plan(cell) if arc.pin == pin]
                form = f"{len(written)} arcs by when" if len(written) > 1 else f"one arc, when '{written[0].when}'"
                lines.append(f"| {cell.name} | {corner.name} | {pin} | {len(timing.pin_sides(cell, pin))} | {form} | "
                             + " | ".join(f"{spread[name]:.2f}" for name in timing.TABLES) + " |")
    write_text(paths.BUILD / "reports" / "side_states.md", "\n".join(lines) + "\n")


# GRID REFINEMENT

def run_refine(cells, corners, passes=3):
    """Check each cell's committed grid at grid-cell centres, refine it where a centre misses,
    and write cells/grids/CELL.json. A corner with no committed grid starts from the kit's.

    Every check simulates each arc on the grid and at every grid-cell centre.
    A pass adds the midpoint of each missed cell's interval on the axis whose
    curvature explains the miss, or on both."""
    from . import interpolate, timing

    grids, earlier = {}, {}
    for cell in cells:
        for corner in corners:
            grids[(cell.name, corner.name)], earlier[(cell.name, corner.name)] = timing.start_grid(cell, corner)
    history = {key: list(checks) for key, checks in earlier.items()}
    open_keys = set(grids)
    for number in range(passes + 1):
        chosen_cells = [cell for cell in cells if any(key[0] == cell.name for key in open_keys)]
        centres = {key: interpolate.centres(grid["index_1"], grid["index_2"]) for key, grid in grids.items()}
        extra = {key: [(x1, x2) for _, _, x1, x2 in centres[key]] for key in grids}
        work = [(item, jobs) for item, jobs in timing_jobs(chosen_cells, corners, grids, "refine", extra)
                if (item[0].name, item[1].name) in open_keys]
        print(f"refine: check {number}, {sum(len(jobs) for _, sides in work for _, jobs in sides)} sessions")
        joined, _ = run_pin_jobs(work)
        misses = {key: [] for key in open_keys}
        for ((cell, corner, pin), _), result in zip(work, joined):
            key = (cell.name, corner.name)
            grid = grids[key]
            count = len(grid["index_1"]) * len(grid["index_2"])
            number_of_centres = len(centres[key])
            on_grid = {side: points[:count] + points[count + number_of_centres:] for side, points in result.items()}
            at_centres = {side: points[count:count + number_of_centres] for side, points in result.items()}
            arcs, _ = timing.arc_tables(cell, pin, grid, on_grid)
            simulated = timing.arc_values(cell, pin, at_centres, number_of_centres)
            for tables, (arc, values) in zip(arcs, simulated):
                name = f"{pin}" + (f" {arc.kind}" if arc.kind != "combinational" else "") + (f" when {arc.when}" if arc.when else "")
                for table, flat in values.items():
                    if table not in timing.TABLES:
                        continue
                    centre_values = {(i, j): value for (i, j, _, _), value in zip(centres[key], flat)}
                    for miss in interpolate.centre_misses(grid["index_1"], grid["index_2"], tables[table], centre_values):
                        i, j, _, value, _ = miss
                        bound = max(interpolate.PERCENT / 100 * abs(value), interpolate.FLOOR)
                        axes = interpolate.split_axes(grid["index_1"], grid["index_2"], tables[table], i, j, bound)
                        misses[key].append((name, table, *miss, axes))
        for key in sorted(open_keys):
            found = misses[key]
            worst, rows, columns = refinement(found)
            size = [len(grids[key]["index_1"]), len(grids[key]["index_2"])]
            history[key].append({"check": len(earlier[key]) + number, "size": size, "misses": len(found),
                                 "worst": round(worst, 4)})
            if number == 0:
                history[key][-1]["start"] = "committed" if earlier[key] else "kit"
            print(f"refine: {key[0]} {key[1]} {size[0]}x{size[1]}: {len(found)} centre misses, "
                  f"worst {worst:.3g} of half the bound")
            if not found:
                open_keys.discard(key)
            elif number == passes:
                history[key][-1]["left"] = [f"{pin} {table} cell ({i}, {j}) {ratio:.3g}"
                                            for pin, table, i, j, _, _, ratio, _ in found]
            else:
                grids[key]["index_1"], grids[key]["index_2"] = interpolate.refined_by_axis(
                    grids[key]["index_1"], grids[key]["index_2"], rows, columns)
    for cell in cells:
        timing.write_grid(cell, {corner.name: (grids[(cell.name, corner.name)],
                                               history[(cell.name, corner.name)]) for corner in corners})
    grid_report(cells)
    return sorted(open_keys)


def refinement(found):
    """Worst ratio to the bound and the index_1 and index_2 intervals to split, from misses
    given as (pin, table, i, j, interpolated, simulated, ratio, (split index_1, split index_2))."""
    worst = 0.0
    rows, columns = set(), set()
    for _, _, i, j, _, _, ratio, (first, second) in found:
        if not ratio <= worst and worst == worst:
            worst = ratio
        if first:
            rows.add(i)
        if second:
            columns.add(j)
    return worst, rows, columns


def grid_report(cells, path=None):
    """build/reports/grids.md from the checks recorded in each committed grid file."""
    from . import timing

    lines = ["# Index grid refinement", "",
             "Bilinear interpolation at every grid-cell centre against ngspice, bound 2.5% or 1 ps "
             "(half of signoff's), as recorded by `python3 -m ufleak refine` in cells/grids/. A run starts "
             "from the committed grid, marked as such in its first check, and the checks above that mark were "
             "made by earlier runs with the decks of their day.", "",
             "| cell | corner | check | grid (slews x loads) | centre misses | worst (of the bound) |",
             "|---|---|---|---|---|---|"]
    left = []
    for cell in cells:
        data = json.loads(timing.grid_path(cell.name).read_text())
        for corner_name, entry in data["corners"].items():
            for check in entry["checks"]:
                start = f" ({check['start']} grid)" if "start" in check else ""
                lines.append(f"| {cell.name} | {corner_name} | {check['check']}{start} | {check['size'][0]} x "
                             f"{check['size'][1]} | {check['misses']} | {check['worst']:.3g} |")
                left += [f"- {cell.name} {corner_name}: {item}" for item in check.get("left", [])]
    if left:
        lines += ["", "Centres still missing after the last pass (pin, table, cell, ratio to the bound):", ""] + left
    write_text(path or paths.BUILD / "reports" / "grids.md", "\n".join(lines) + "\n")


# LIBERTY

def library_path(corner_name, name="ufleak"):
    return paths.BUILD / "lib" / f"{name}__{corner_name}.lib"


def library_sets(built, path=None):
    """{set name: (cell names, corner names or None)} from conditions/libraries.toml."""
    import tomllib

    path = Path(path or paths.ROOT / "conditions" / "libraries.toml")
    table = tomllib.loads(path.read_text())
    known = [cell.name for cell in built]
    sets = {}
    for name, entry in table.items():
        members = entry.get("cells")
        if members == "built":
            members = known
        if not isinstance(members, list) or not members:
            raise cellmod.CellError(f"{path}: [{name}] needs cells = \"built\" or a list of cell names")
        unknown = [member for member in members if member not in known]
        if unknown:
            raise cellmod.CellError(f"{path}: [{name}] names {', '.join(unknown)}, not built cells")
        extra = set(entry) - {"cells", "corners"}
        if extra:
            raise cellmod.CellError(f"{path}: [{name}] has unknown keys {', '.join(sorted(extra))}")
        sets[name] = (members, entry.get("corners"))
    if "ufleak" not in sets:
        raise cellmod.CellError(f"{path}: no [ufleak] set")
    return sets


def cell_library_path(corner_name, cell_name):
    return paths.BUILD / "lib" / corner_name / f"{cell_name}.lib"


def remove_stale_libraries():
    """Take every Liberty under build/lib whose record no longer matches out of the way first,
    so an interrupted run leaves no stale library under its final name."""
    for path in sorted((paths.BUILD / "lib").rglob("*.lib")):
        reason = records.stale(path)
        if reason:
            path.unlink()
            print(f"lib: removed {paths.relative(path)}: {reason}")


def run_lib(cells, corners, chosen_sets=None):
    """Per-cell libraries of the selection, then the merged libraries of the chosen sets (default: all)."""
    from . import liberty, timing

    built = cellmod.load()
    sets = library_sets(built)
    if chosen_sets is not None:
        sets = {name: sets[name] for name in chosen_sets}
    remove_stale_libraries()
    misses = {(cell, process): worst for cell, process, worst in unseen_misses(cells, corners)}
    for corner in corners:
        header = _header(corner)
        sizes = [tuple(len(axis) for axis in timing.read_grid(cell, corner).values()) for cell in built]
        templates = liberty.templates(sizes, header)
        for cell in cells:
            path = cell_library_path(corner.name, cell.name)
            if (cell.name, corner.process) in misses:
                path.unlink(missing_ok=True)
                print(f"lib: {cell.name} left out of {corner.name}: its {corner.process} surface "
                      f"misses unseen points by {misses[(cell.name, corner.process)]:.3g} of the bound")
                continue
            results = [fit_path(corner.process, cell.name), validation_path(corner.process, cell.name),
                       timing_path(corner.name, cell.name)]
            result = read_json(results[2])
            record = records.make({**records.cell_sources(cell), **records.probability_source(cell),
                                   **records.header_source(corner)}, results)
            text = liberty.write_cell(cell, corner, corner_leakage(cell, corner),
                                      cellmod.state_probabilities(cell), result["capacitance"], header,
                                      timing={"arcs": result["arcs"], "pin_power": result["pin_power"]})
            write_text(path, liberty.write_library(corner, [text], header, templates, record))
        vt_data = read_json(vt_path(corner.process))
        for library in merge_sets(corner, sets, [cell.name for cell in cells]):
            write_text(library.with_suffix(".vt.md"), vt_table(corner, vt_data))


def vt_table(corner, data):
    """The threshold voltages of a corner's process section, written beside its libraries."""
    from . import vt

    return (f"# Threshold voltages at {corner.process}\n\nFrom {paths.relative(vt_path(corner.process))}, made by "
            f"`make vt`; build/reports/vt.md gives the methods.\n\n" + vt.table({corner.process: data}))


def merge_sets(corner, sets, selected):
    """Merge every library set of the corner from the per-cell files.

    A member outside the selection must already have its file, so a narrowed
    run never shrinks a set. A member of the selection without a file was left out."""
    from . import liberty

    written = []
    for name, (members, set_corners) in sets.items():
        if set_corners is not None and corner.name not in set_corners:
            continue
        files = [cell_library_path(corner.name, member) for member in members]
        present = [path for path in files if path.is_file()]
        for member, path in zip(members, files):
            if not path.is_file() and member not in selected:
                raise FileNotFoundError(f"{paths.relative(path)} is missing; "
                                        f"build {member} at {corner.name} before the {name} library")
        for path in present:
            records.check(path)
        out = library_path(corner.name, name)
        liberty.merge(corner, present, out, library_name=f"{name}__{corner.name}",
                      record=records.make(records.set_source(name, members, set_corners), present))
        print(f"lib: {paths.relative(out)} with {len(present)} cells")
        written.append(out)
    return written


def write_text(path, text):
    """Write under a temporary name and rename, so a failed run leaves no half-written file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


# STATE RE-SIMULATION

def resimulation_jobs(path, corner, cells):
    """One session per cell of a written library, simulating every when string at its corner.

    A high-impedance state is simulated held at 0, held at VDD and with its output free."""
    from . import liberty

    written = liberty.read_leakage(path)
    known = {cell.name: cell for cell in cells}
    plans = []
    for name, entry in written["cells"].items():
        if name not in known:
            raise ValueError(f"{path}: cell {name} is not in the cell list")
        cell = known[name]
        point = (written["voltage"], written["temperature"], 1.0)
        job = leakage.job(cell, corner.process, [point],
                          f"resim/{corner.name}/{name}", "state re-simulation", floating=True)
        plans.append((cell, entry, job))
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


def resimulation_pairs(cell, entry, voltage, simulated):
    """(when, ngspice current, Liberty current) per leakage_power group; unparsable whens fail.

    A high-impedance state is compared with the greater of its two held variants."""
    grouped = simulated_variants(cell, simulated)
    keys = {}
    for variant in cellmod.variants(cell):
        keys.setdefault(variant.state.values, []).append(variant.key)
    pairs = []
    for when, watts in entry["states"]:
        try:
            vector = cellmod.parse_when(when, cell.inputs)
        except cellmod.CellError:
            pairs.append((when, math.nan, watts / voltage))
            continue
        found = grouped.get(vector, {})
        pairs.append((when, _greatest(found.get(key, math.nan) for key in keys[vector]), watts / voltage))
    return pairs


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


def run_resimulation(libraries, cells):
    """State re-simulation of every (corner, set name, path) library."""
    results, held = [], []
    for corner, name, path in libraries:
        label = f"{corner.name}" + (f" {name}" if name != "ufleak" else "")
        written, plans = resimulation_jobs(path, corner, cells)
        outputs = spice.run_jobs([job for _, _, job in plans])
        for (cell, entry, _), output in zip(plans, outputs):
            pairs = resimulation_pairs(cell, entry, written["voltage"], output[0])
            results.append(checks.compare_states(f"resim {cell.name} {label}", pairs))
            rows = held_rows(cell, entry, written["voltage"], output[0])
            if rows:
                listed = checks.Result(f"held {cell.name} {label}")
                for when, free, low, high, value, nearest in rows:
                    listed.add(when, f"free {free:.4g} A, held at 0 {low:.4g} A, held at VDD {high:.4g} A, "
                                     f"written {value:.4g} A (nearest {nearest})",
                               all(math.isfinite(number) for number in (free, low, high, value)))
                results.append(listed)
            held += [(cell.name, label, *row) for row in rows]
    write_text(paths.BUILD / "reports" / "held.md", held_report(held))
    return results


# KIT LEAKAGE REFERENCE

def run_kit_leakage(cells, libraries):
    """Every state of each kit-topology cell against the kit's shipped tt_025C_1v80 table,
    from the chosen ufleak library at that corner; build/reports/kit_leakage.md."""
    from . import kitleakage, liberty, vt

    chosen = [path for corner, name, path in libraries if corner.name == kitleakage.CORNER and name == "ufleak"]
    if not chosen:
        print(f"check: skip  kit leakage: made from ufleak__{kitleakage.CORNER}, which this run does not check")
        return []
    written = liberty.read_leakage(chosen[0])
    try:
        rows = read_json(vt_path(vt.CROSS_PROCESS))["rows"]
    except (records.StaleError, FileNotFoundError) as error:
        result = checks.Result("kit leakage")
        result.add("off currents", str(error), False)
        return [result]
    results, sections = [], []
    for cell in cells:
        if not cell.kit_reference:
            continue
        try:
            entry = written["cells"][cell.name]
            compared = kitleakage.pairs(cell, dict(entry["states"]), kitleakage.kit_states(cell.name))
            off = [(model.removeprefix("sky130_fd_pr__"), f"{w:g}/{l:g}", vt.off_current(rows, model, w, l))
                   for model, w, l in cellmod.fets([cell])]
        except (KeyError, ValueError) as error:
            results.append(checks.Result(f"kit leakage {cell.name}"))
            results[-1].add(cell.name, str(error), False)
            continue
        results.append(kitleakage.check(cell.name, compared))
        sections.append((cell.name, compared, off))
    write_text(paths.BUILD / "reports" / "kit_leakage.md", kitleakage.report(sections))
    return results


# OWN CHECKS

def run_checks(cells, corners, chosen_sets=None):
    """The project's own checks of the chosen library sets (default: every set) at each corner,
    and of the leakage results of the cells."""
    from . import liberty, readcheck

    results = []
    fresh = []
    sets = library_sets(cellmod.load())
    if chosen_sets is not None:
        sets = {name: sets[name] for name in chosen_sets}
    for corner in corners:
        record = checks.Result(f"record {corner.name}")
        present = [(name, members) for name, (members, set_corners) in sets.items()
                   if set_corners is None or corner.name in set_corners]
        for name, _ in present:
            reason = records.stale(library_path(corner.name, name))
            record.add(f"{name}__{corner.name}", reason or "made from the inputs as they are", reason is None)
        if not present:
            record.add(corner.name, "no chosen library set is built at this corner", False)
        results.append(record)
        if not record.passed:
            continue
        for name, members in present:
            path = library_path(corner.name, name)
            label = f"{corner.name}" + (f" {name}" if name != "ufleak" else "")
            fresh.append((corner, name, path, members))
            written = liberty.read_leakage(path)
            results.append(checks.temperature(label, written["temperature"]))
            for cell in cells:
                if cell.name not in written["cells"]:
                    continue
                entry = written["cells"][cell.name]
                results.append(checks.states_once(cell, [when for when, _ in entry["states"]]))
                results[-1].name += f" {label}"
                results.append(checks.weighted_between(f"{cell.name} {label}",
                                                       [value for _, value in entry["states"]],
                                                       entry["cell_leakage_power"]))
            read = checks.Result(f"read {label}")
            try:
                readcheck.check(path)
                read.add(path.name, "OpenSTA and Yosys read it with no warning", True)
            except (RuntimeError, ValueError) as error:
                read.add(path.name, str(error).splitlines()[0], False)
            results.append(read)
    for cell in cells:
        for process in processes(corners):
            for kind, where in (("design", leakage_path), ("validation", validation_path)):
                name = f"{cell.name} {process} {kind}"
                try:
                    points = read_json(where(process, cell.name))["points"]
                except (records.StaleError, FileNotFoundError) as error:
                    results.append(checks.Result(f"supply balance {name}"))
                    results[-1].add(name, str(error), False)
                    continue
                results.append(checks.supply_balance(name, points))
    results += run_unseen_check(cells, corners)
    if corners:
        results += run_vt_checks()
    results += run_resimulation([(corner, name, path) for corner, name, path, _ in fresh], cells)
    results += run_kit_leakage(cells, [(corner, name, path) for corner, name, path, _ in fresh])
    missing = sorted({(cell.name, corner.name) for corner, _, path, members in fresh for cell in cells
                      if cell.name in members and cell.name not in liberty.read_leakage(path)["cells"]})
    listed = checks.Result("left out")
    rows = pendingmod.read()
    for cell_name, corner_name in missing:
        key = f"liberty:{cell_name}/{corner_name}/present"
        present = pendingmod.listed(rows, key)
        listed.add(key, "listed in signoff/pending" if present else "not listed", present)
    if listed.rows:
        results.append(listed)
    if not results:
        print("check: no check ran, so nothing is checked", file=sys.stderr)
        return 1
    failed = checks.mark_listed(results, rows)
    text = "# Own checks\n\n" + checks.markdown(results)
    report_path = paths.BUILD / "reports" / "checks.md"
    write_text(report_path, text)
    for result in results:
        print(f"check: {'pass' if result.passed else 'FAIL'}  {result.name}"
              + (" (listed in signoff/pending)" if result.listed else ""))
        for item, figure, _ in result.failures()[:5]:
            print(f"         {item}: {figure}")
    listed_misses = sum(result.listed is not None for result in results)
    print(f"check: {sum(result.passed for result in results)} of {len(results)} checks pass and "
          f"{listed_misses} fail as listed misses, report in {paths.relative(report_path)}")
    return 1 if failed else 0
