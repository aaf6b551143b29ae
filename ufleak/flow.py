import json
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import corners as cornermod
from . import checks, leakage, paths, report, spice, surface
from . import pending as pendingmod

CORNERS_FILE = paths.ROOT / "conditions" / "corners.txt"


def selected(cell_names=None, corner_names=None):
    chosen_cells = cellmod.load(cell_names or None)
    chosen_corners = cornermod.read(CORNERS_FILE, corner_names or None)
    return chosen_cells, chosen_corners


def processes(corners):
    return sorted({corner.process for corner in corners})


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def read_json(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run the step that makes it first")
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
          f"{sum(len(design) * len(cellmod.states(cell)) for cell, _ in work)} op points")
    for (cell, process), results in zip(work, spice.run_jobs(jobs)):
        for (band, _), point in zip(design, results):
            point["band"] = band
        write_json(leakage_path(process, cell.name),
                   {"cell": cell.name, "process": process, "points": results})


# VALIDATION RUNS

def run_validation(cells, corners):
    work = [(cell, process) for cell in cells for process in processes(corners)]
    jobs, plans = [], []
    for cell, process in work:
        plan = leakage.validation_points([c for c in corners if c.process == process])
        plans.append(plan)
        jobs.append(leakage.job(cell, process, [point for _, _, point in plan],
                                f"validation/{process}/{cell.name}", "leakage validation"))
    print(f"validation: {len(jobs)} sessions, {sum(len(plan) for plan in plans)} unseen points")
    for (cell, process), plan, results in zip(work, plans, spice.run_jobs(jobs)):
        for (kind, band, _), point in zip(plan, results):
            point["kind"], point["band"] = kind, band
        write_json(validation_path(process, cell.name),
                   {"cell": cell.name, "process": process, "points": results})


# FIT

def run_fit(cells, corners):
    for cell in cells:
        for process in processes(corners):
            model = surface.fit(read_json(leakage_path(process, cell.name)))
            write_json(fit_path(process, cell.name), model)
            floored = sum(rail["floored"] for band in model["bands"]
                          for state in band["states"].values() for rail in state.values())
            dropped = sum(rail["dropped"] for band in model["bands"]
                          for state in band["states"].values() for rail in state.values())
            print(f"fit: {cell.name} {process}: {floored} floored rail points, {dropped} dropped band rails")


# UNSEEN-POINT CHECK

def unseen_pairs(cell_name, process):
    model = read_json(fit_path(process, cell_name))
    validation = read_json(validation_path(process, cell_name))
    pairs = []
    for point in validation["points"]:
        for when, rails in point["states"].items():
            measured = rails["VPWR"] + rails["VPB"]
            modelled = surface.predict(model, when, point["vdd"], point["temp"], point["k"])
            item = (f"{when} {point['kind']} {point['vdd']:g} V {point['temp']:g} C k {point['k']:g}")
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
              "Bound: 5% or 1 pA, whichever is larger, on the current drawn from VPWR and VPB.", "",
              "| cell | process | state-points | misses | worst (of the bound) | floored rail points | dropped band rails |",
              "|---|---|---|---|---|---|---|"]
    tables = []
    for cell in cells:
        for process in processes(corners):
            pairs = unseen_pairs(cell.name, process)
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
    (reports / "unseen.md").write_text(text)
    report.histogram_png(reports / "unseen.png", series, "Response surface at unseen points")
    return results


# WRITTEN LEAKAGE

def corner_leakage(cell, corner):
    """State leakage power in watts at a written corner, from the surface at k = 1."""
    model = read_json(fit_path(corner.process, cell.name))
    return {state.when: corner.vdd * surface.predict(model, state.when, corner.vdd, corner.temp, 1.0)
            for state in cellmod.states(cell)}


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
    path.write_text("\n".join(parts))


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
                rows.append({"vdd": vdd, "temp": temp, "k": k,
                             "states": {state.when: surface.predict(model, state.when, vdd, temp, k)
                                        for state in cellmod.states(cell)}})
    return rows


def sweep_plot(path, cell, process, rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for when in rows[0]["states"]:
        for k in sorted({row["k"] for row in rows}):
            for vdd in sorted({row["vdd"] for row in rows})[::max(1, len({row["vdd"] for row in rows}) - 1)]:
                chosen = [row for row in rows if row["k"] == k and row["vdd"] == vdd]
                axes.semilogy([row["temp"] for row in chosen], [row["states"][when] for row in chosen],
                              label=f"{when} {vdd:g} V k {k:g}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("leakage from VPWR and VPB (A)")
    axes.set_title(f"{cell.name} {process}, from the response surfaces")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# CELLS

def write_cells(cells):
    for cell in cells:
        path = paths.BUILD / "cells" / f"{cell.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cell.netlist)
        print(f"cells: {cell.name}: {len(cell.devices)} devices, ports {' '.join(cell.ports)}")


# TIMING

def timing_path(corner, cell):
    return paths.BUILD / "timing" / corner / f"{cell}.json"


def run_timing(cells, corners):
    from . import capacitance

    work = [(cell, corner) for corner in corners for cell in cells]
    jobs = [capacitance.job(cell, corner, f"capacitance/{corner.name}/{cell.name}")
            for cell, corner in work]
    print(f"timing: {len(jobs)} capacitance sessions")
    for (cell, corner), result in zip(work, spice.run_jobs(jobs)):
        write_json(timing_path(corner.name, cell.name), {"cell": cell.name, "corner": corner.name,
                                                         "capacitance": result})


# LIBERTY

def library_path(corner_name):
    return paths.BUILD / "lib" / f"ufleak__{corner_name}.lib"


def run_lib(cells, corners):
    from . import kitlib, liberty

    misses = {(cell, process): worst for cell, process, worst in unseen_misses(cells, corners)}
    for corner in corners:
        header = kitlib.read_header(kitlib.nearest_shipped(corner))
        files = []
        for cell in cells:
            if (cell.name, corner.process) in misses:
                print(f"lib: {cell.name} left out of {corner.name}: its {corner.process} surface "
                      f"misses unseen points by {misses[(cell.name, corner.process)]:.3g} of the bound")
                continue
            capacitance = read_json(timing_path(corner.name, cell.name))["capacitance"]
            text = liberty.write_cell(cell, corner, corner_leakage(cell, corner),
                                      cellmod.state_probabilities(cell), capacitance)
            path = paths.BUILD / "lib" / corner.name / f"{cell.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.write_library(corner, [text], header))
            files.append(path)
        liberty.merge(corner, files, library_path(corner.name))
        print(f"lib: {library_path(corner.name).relative_to(paths.ROOT)} with {len(files)} cells")


# STATE RE-SIMULATION

def resimulation_jobs(path, corner, cells):
    """One session per cell of a written library, simulating every when string at its corner."""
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
                          f"resim/{corner.name}/{name}", "state re-simulation")
        plans.append((cell, entry, job))
    return written, plans


def resimulation_pairs(cell, entry, voltage, simulated):
    """(when, ngspice current, Liberty current) per leakage_power group; unparsable whens fail."""
    measured = {cellmod.parse_when(when, cell.inputs): rails["VPWR"] + rails["VPB"]
                for when, rails in simulated["states"].items()}
    pairs = []
    for when, watts in entry["states"]:
        try:
            vector = cellmod.parse_when(when, cell.inputs)
        except cellmod.CellError:
            pairs.append((when, float("nan"), watts / voltage))
            continue
        pairs.append((when, measured[vector], watts / voltage))
    return pairs


def run_resimulation(corners, cells):
    results = []
    for corner in corners:
        path = library_path(corner.name)
        written, plans = resimulation_jobs(path, corner, cells)
        outputs = spice.run_jobs([job for _, _, job in plans])
        for (cell, entry, _), output in zip(plans, outputs):
            pairs = resimulation_pairs(cell, entry, written["voltage"], output[0])
            results.append(checks.compare_states(f"resim {cell.name} {corner.name}", pairs))
    return results


# OWN CHECKS

def run_checks(cells, corners):
    from . import liberty, readcheck

    results = []
    for corner in corners:
        path = library_path(corner.name)
        written = liberty.read_leakage(path)
        results.append(checks.temperature(corner.name, written["temperature"]))
        for cell in cells:
            if cell.name not in written["cells"]:
                continue
            entry = written["cells"][cell.name]
            results.append(checks.states_once(cell, [when for when, _ in entry["states"]]))
            results[-1].name += f" {corner.name}"
            results.append(checks.weighted_between(f"{cell.name} {corner.name}",
                                                   [value for _, value in entry["states"]],
                                                   entry["cell_leakage_power"]))
        read = checks.Result(f"read {corner.name}")
        try:
            readcheck.check(path)
            read.add(path.name, "OpenSTA and Yosys read it with no warning", True)
        except (RuntimeError, ValueError) as error:
            read.add(path.name, str(error).splitlines()[0], False)
        results.append(read)
    for cell in cells:
        for process in processes(corners):
            for kind, where in (("design", leakage_path), ("validation", validation_path)):
                results.append(checks.supply_balance(f"{cell.name} {process} {kind}",
                                                     read_json(where(process, cell.name))["points"]))
    results += run_unseen_check(cells, corners)
    results += run_resimulation(corners, cells)
    missing = [(cell, corner) for corner in corners for cell in cells
               if cell.name not in liberty.read_leakage(library_path(corner.name))["cells"]]
    listed = checks.Result("left out")
    rows = pendingmod.read()
    for cell, corner in missing:
        key = f"liberty:{cell.name}/{corner.name}/present"
        present = pendingmod.listed(rows, key)
        listed.add(key, "listed in signoff/pending" if present else "not listed", present)
    if listed.rows:
        results.append(listed)
    text = "# Own checks\n\n" + checks.markdown(results)
    report_path = paths.BUILD / "reports" / "checks.md"
    report_path.write_text(text)
    failed = [result for result in results if not result.passed]
    for result in results:
        print(f"check: {'pass' if result.passed else 'FAIL'}  {result.name}")
        for item, figure, _ in result.failures()[:5]:
            print(f"         {item}: {figure}")
    print(f"check: {len(results) - len(failed)} of {len(results)} checks pass, report in "
          f"{report_path.relative_to(paths.ROOT)}")
    return 1 if failed else 0
