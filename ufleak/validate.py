import math

import numpy as np

from . import cells as cellmod
from . import corners as cornermod
from . import checks, leakage, paths, records, report, spice, surface


# VALIDATION RUNS

def run_validation(cells, corners):
    work = [(cell, process) for cell in cells for process in cornermod.processes(corners)]
    jobs, plans = [], []
    for cell, process in work:
        plan = surface.validation_points([c for c in corners if c.process == process])
        plans.append(plan)
        jobs.append(leakage.job(cell, process, [point for _, _, point in plan],
                                f"validation/{process}/{cell.name}", "leakage validation"))
    sessions = [(cell, [point for _, _, point in plan]) for (cell, _), plan in zip(work, plans)]
    print(f"validation: {leakage.summary(sessions)}")
    for (cell, process), plan, results in zip(work, plans, spice.run_jobs(jobs)):
        for (kind, band, _), point in zip(plan, results):
            point["kind"], point["band"] = kind, band
        records.write_json(records.validation_path(process, cell.name),
                   {"cell": cell.name, "process": process, "points": results},
                   records.make({**records.cell_sources(cell), **records.model_source(process),
                                 **records.deck_source("leakage")}))


# UNSEEN-POINT CHECK

def unseen_pairs(cell_name, process):
    """(state and point, ngspice current, surface current) at every validation point.

    A current that is not a finite number is refused with its file, state and point,
    because the worst ratio would otherwise come out NaN and read as a miss of the fit."""
    model = records.read_json(records.fit_path(process, cell_name))
    validation = records.read_json(records.validation_path(process, cell_name))
    pairs = []
    for number, point in enumerate(validation["points"]):
        for when, rails in point["states"].items():
            item = (f"{when} {point['kind']} {point['vdd']:g} V {point['temp']:g} C k {point['k']:g}")
            try:
                measured = surface.drawn(when, rails)
            except KeyError as error:
                raise ValueError(f"{paths.relative(records.validation_path(process, cell_name))}: point {number} "
                                 f"({item}): {error.args[0]}") from None
            if not math.isfinite(measured):
                terminals = ", ".join(f"{name} {rails[name]!r}" for name in cellmod.supply_terminals(when))
                raise ValueError(f"{paths.relative(records.validation_path(process, cell_name))}: state {when} at "
                                 f"point {number} ({item}) has a current that is not finite: {terminals}")
            modelled = surface.predict(model, when, point["vdd"], point["temp"], point["k"])
            if not math.isfinite(modelled):
                raise ValueError(f"{paths.relative(records.fit_path(process, cell_name))}: the surface of state "
                                 f"{when} predicts {modelled!r} at point {number} ({item})")
            pairs.append((item, measured, modelled))
    return pairs


def unseen_misses(cells, corners):
    """(cell, process, worst ratio) for every cell and process whose surface misses."""
    misses = []
    for cell in cells:
        for process in cornermod.processes(corners):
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
        for process in cornermod.processes(corners):
            try:
                pairs = unseen_pairs(cell.name, process)
            except (ValueError, FileNotFoundError) as error:
                results.append(checks.Result(f"unseen {cell.name} {process}"))
                results[-1].add(f"{cell.name} {process}", str(error), False)
                lines.append(f"| {cell.name} | {process} | not checked: {error} | | | | |")
                continue
            result = checks.compare_states(f"unseen {cell.name} {process}", pairs)
            results.append(result)
            model = records.read_json(records.fit_path(process, cell.name))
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
    paths.write_text(reports / "unseen.md", text)
    report.histogram_png(reports / "unseen.png", series, "Response surface at unseen points")
    return results
