import hashlib
import json
import shutil
import subprocess

from . import cells as cellmod
from . import corners as cornermod
from . import checks, kitlib, paths, records, spice
from .pathcase import PathError, folder_name, read_cases
from .pathdeck import by_run, job, simulate
from .pathsta import sta
from .sdf import SDF_LIMIT, compare_edges, enable_rewrite, iverilog
from .spef import spef

LIMIT_PERCENT = 10.0            # OpenSTA's path delay against ngspice's, per path, edge and wiring
WIRE_MOVE_PERCENT = 20.0        # least move of ngspice's path delay by the wires, so the SPEF half can fail
SPEF_SHARE = 0.5                # least share of ngspice's wire move that OpenSTA's SPEF figure must show
SETTLE_SLEWS = 3                # output slews after OpenSTA's arrival that a case's window must hold


def percent(figure, reference):
    return 100 * (figure - reference) / reference


def within_limit(figure, reference, limit=LIMIT_PERCENT):
    return abs(figure - reference) <= limit / 100 * abs(reference)


def wire_effect(sta_wired, sta_bare, spice_wired, spice_bare):
    """(ngspice's move in per cent, OpenSTA's move as a share of ngspice's, passed)."""
    move = percent(spice_wired, spice_bare)
    share = (sta_wired - sta_bare) / (spice_wired - spice_bare) if spice_wired != spice_bare else 0.0
    return move, share, abs(move) > WIRE_MOVE_PERCENT and share >= SPEF_SHARE


def sdf_agrees(figure, reference, limit=SDF_LIMIT):
    return abs(figure - reference) <= limit


def constrained(found):
    return found is not None and found["type"] == "output_delay"


def path_row(found, reference):
    """(figure text, passed) of one OpenSTA path delay against ngspice's; a path that OpenSTA
    does not report, or reports as unconstrained, fails."""
    if found is None:
        return "OpenSTA reports no path for this edge", False
    if not constrained(found):
        return f"OpenSTA reports the path as {found['type']}", False
    delay = found["delay"]
    return (f"OpenSTA {_ps(delay)} ps, ngspice {_ps(reference)} ps, {percent(delay, reference):+.1f}%",
            within_limit(delay, reference))


# STEP

def sdf_key(case, run):
    """The signoff/pending key under which a run's SDF read-back may stand as a listed miss."""
    return f"plan:check:sdf:{case.name}/{run.source}-{run.target}/{run.edge}-{run.output}"


def _ps(seconds):
    return f"{seconds * 1e12:.1f}"


def time_case(case, cells, library, folder):
    """OpenSTA's figures from Liberty with the case's SPEF, and the case's SDF written from them with
    each three-state enable arc in six values."""
    spef_path = folder / f"{case.name}.spef"
    paths.write_text(spef_path, spef(case.netlist, case.nets, case.wires))
    written = folder / f"{case.name}.opensta.sdf"
    annotated = sta(case, library, folder, spef_path=spef_path, sdf_out=written)
    if not written.is_file():
        raise PathError(f"OpenSTA timing {case.name} with SPEF: wrote no {paths.relative(written)}")
    paths.write_text(folder / f"{case.name}.sdf", enable_rewrite(written.read_text(), case, cells, annotated["edges"],
                                                                 paths.relative(written)))
    return annotated


def window_problem(case, annotated, corner_name=None):
    """Why the case's window cannot hold a run's output edge by OpenSTA's figures, or None."""
    text = (case.folder / "case.toml").read_text()
    where = f"{paths.relative(case.folder / 'case.toml')}:{cellmod.toml_line(text, 'window') or 1}"
    for run in case.runs:
        found = annotated.get((run.source, run.edge, run.target, run.output))
        if not constrained(found):
            continue
        need = found["delay"] + SETTLE_SLEWS * found["slew"]
        if case.window < need:
            at = f" at {corner_name}" if corner_name and corner_name != case.corner else ""
            return (f"{where}: window = {case.window:g} s cannot hold {run.label}{at}: OpenSTA gives {_ps(found['delay'])} "
                    f"ps and an output slew of {_ps(found['slew'])} ps, so the window must be at least "
                    f"{_ps(need)} ps (the delay and {SETTLE_SLEWS} slews)")
    return None


def read_back(case, annotated, from_sdf, result):
    """Every edge that OpenSTA annotates from the SDF against its own from Liberty and SPEF, and
    every arc that read_sdf left unannotated; the rows of the report."""
    rows = compare_edges(annotated["edges"], from_sdf["edges"])
    if not rows:
        result.add("edges", "OpenSTA reports no edge", False)
    for label, liberty, found, passed in rows:
        if liberty is None:
            result.add(label, "reported from the SDF only", False)
        elif found is None:
            result.add(label, f"Liberty {_range(liberty)} ps, none from the SDF", False)
        else:
            worst = max(abs(a - b) for a, b in zip(liberty, found))
            result.add(label, f"Liberty {_range(liberty)} ps, SDF {_range(found)} ps, {worst * 1e12:.2f} ps apart",
                       passed)
    missed = list(dict.fromkeys(f"{start} -> {end}" for start, end in from_sdf["unannotated"]))
    result.add("annotation", f"read_sdf left {', '.join(missed)} unannotated" if missed
               else "read_sdf annotated every arc", not missed)
    return rows


def _range(delays):
    least, greatest = (value * 1e12 for value in delays)
    return f"{least:.2f}" if abs(greatest - least) < 0.005 else f"{least:.2f} to {greatest:.2f}"


def run_arcs(found, reference):
    """[(from pin, to pin, SDF s, Liberty s)] of each step along one run's path."""
    pins = list(reference["arrivals"])
    return [(start, end, found["arrivals"].get(end, float("nan")) - found["arrivals"].get(start, float("nan")),
             reference["arrivals"][end] - reference["arrivals"][start]) for start, end in zip(pins, pins[1:])]


def check_case(case, cells, corner, library, folder, simulated=None, annotated=None):
    """Results of one case and its report section; simulated holds the case's ngspice results and
    annotated its OpenSTA figures with SPEF where they were run before."""
    name = f"{case.name} {corner.name}"
    timed, wired_check = checks.Result(f"path {name}"), checks.Result(f"path SPEF {name}")
    edge_check = checks.Result(f"path SDF edges {name}")
    results = [timed, wired_check, edge_check]
    header = kitlib.read_header(library)
    if annotated is None:
        annotated = time_case(case, cells, library, folder)
    if simulated is None:
        simulated = simulate(case, cells, corner, header)
    sdf_path = folder / f"{case.name}.sdf"
    bare = sta(case, library, folder)
    from_sdf = sta(case, library, folder, sdf_in=sdf_path)
    edge_rows = read_back(case, annotated, from_sdf, edge_check)
    rows, stage_rows, effect_rows, sdf_rows, arc_rows = [], [], [], [], []
    for index, run in enumerate(case.runs):
        query = (run.source, run.edge, run.target, run.output)
        figures = {}
        for wired, report in ((1, annotated), (0, bare)):
            wiring = "with SPEF" if wired else "without SPEF"
            item = f"{run.label} {wiring}"
            found = report[query]
            reference = simulated[(index, wired)]["delay"]
            timed.add(item, *path_row(found, reference))
            if not constrained(found):
                continue
            delay = found["delay"]
            figures[wired] = (delay, reference)
            rows.append((run.label, wiring, delay, reference, percent(delay, reference)))
            for stage, time in zip(run.stages, simulated[(index, wired)]["stages"]):
                arrival = found["arrivals"].get(stage)
                stage_rows.append((run.label, wiring, stage, arrival, time))
        if len(figures) != 2:
            wired_check.add(run.label, "OpenSTA gives no figure to compare for one wiring", False)
        else:
            move, share, passed = wire_effect(figures[1][0], figures[0][0], figures[1][1], figures[0][1])
            wired_check.add(run.label, f"ngspice moves {move:+.1f}% with the wires, OpenSTA shows {share:.2f} "
                                       f"of that move", passed)
            effect_rows.append((run.label, figures[0][0], figures[1][0], figures[0][1], figures[1][1], move, share))
        sdf_check = checks.Result(f"path SDF {name} {run.label}", key=sdf_key(case, run))
        results.append(sdf_check)
        found = from_sdf[query]
        if found is None or 1 not in figures:
            sdf_check.add(run.label, "no SDF-annotated path" if found is None else "no Liberty figure to compare",
                          False)
            sdf_rows.append((run.label, figures.get(1, (None,))[0], None, None))
            continue
        difference = found["delay"] - figures[1][0]
        sdf_check.add(run.label, f"SDF {_ps(found['delay'])} ps, Liberty with SPEF {_ps(figures[1][0])} ps, "
                                 f"{difference * 1e12:+.2f} ps", sdf_agrees(found["delay"], figures[1][0]))
        sdf_rows.append((run.label, figures[1][0], found["delay"], None))
        arc_rows += [(run.label, *arc) for arc in run_arcs(found, annotated[query])]
    if case.simulate_sdf:
        simulation = checks.Result(f"path iverilog {name}")
        results.append(simulation)
        times = iverilog(case, sdf_path, folder)
        for index, run in enumerate(case.runs):
            reference = annotated[(run.source, run.edge, run.target, run.output)]
            if reference is None:
                simulation.add(run.label, "no OpenSTA figure to compare", False)
                continue
            difference = times[index] - reference["delay"]
            simulation.add(run.label, f"iverilog {_ps(times[index])} ps, OpenSTA {_ps(reference['delay'])} ps, "
                                      f"{difference * 1e12:+.2f} ps", sdf_agrees(times[index], reference["delay"]))
            sdf_rows[index] = sdf_rows[index][:3] + (times[index],)
    section = report_section(case, corner, rows, stage_rows, effect_rows, sdf_rows, arc_rows, edge_check)
    return results, section, rows


def _text(seconds, none="none"):
    return none if seconds is None else _ps(seconds)


def report_section(case, corner, rows, stage_rows, effect_rows, sdf_rows, arc_rows=(), edge_check=None):
    lines = [f"## {case.name} at {corner.name}", "",
             "| run | wiring | OpenSTA ps | ngspice ps | error |", "|---|---|---|---|---|"]
    lines += [f"| {label} | {wiring} | {_ps(delay)} | {_ps(reference)} | {error:+.1f}% |"
              for label, wiring, delay, reference, error in rows]
    worst = max(((abs(percent(arrival, time)), label, wiring, stage) for label, wiring, stage, arrival, time
                 in stage_rows if arrival is not None), default=None)
    lines += ["", "Arrival at each stage output, from the input's crossing (not gated):", "",
              "| run | wiring | stage | OpenSTA ps | ngspice ps | error |", "|---|---|---|---|---|---|"]
    lines += [f"| {label} | {wiring} | {stage} | {'none' if arrival is None else _ps(arrival)} | {_ps(time)} | "
              f"{'' if arrival is None else f'{percent(arrival, time):+.1f}%'} |"
              for label, wiring, stage, arrival, time in stage_rows]
    if worst:
        lines += ["", f"Worst stage error: {worst[0]:.1f}% ({worst[3]}, {worst[1]}, {worst[2]})."]
    lines += ["", "| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | "
                  "ngspice with wires ps | ngspice move | OpenSTA share |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {label} | {_ps(bare)} | {_ps(wired)} | {_ps(spice_bare)} | {_ps(spice_wired)} | {move:+.1f}% | "
              f"{share:.2f} |" for label, bare, wired, spice_bare, spice_wired, move, share in effect_rows]
    lines += ["", "| run | Liberty with SPEF ps | from SDF ps | iverilog ps |", "|---|---|---|---|"]
    lines += [f"| {label} | {_text(liberty)} | {_text(from_sdf)} | {_text(simulated, 'not run')} |"
              for label, liberty, from_sdf, simulated in sdf_rows]
    if arc_rows:
        lines += ["", "Each step of each run's path, from the SDF and from Liberty with SPEF:", "",
                  "| run | from | to | Liberty ps | from SDF ps | difference ps |", "|---|---|---|---|---|---|"]
        lines += [f"| {label} | {start} | {end} | {_ps(liberty)} | {_ps(found)} | {(found - liberty) * 1e12:+.2f} |"
                  for label, start, end, found, liberty in arc_rows]
    if edge_check is not None:
        edges = [row for row in edge_check.rows if row[0] != "annotation"]
        misses = [row for row in edges if not row[2]]
        lines += ["", f"SDF read-back: {len(edges) - len(misses)} of {len(edges)} edges that OpenSTA reports agree "
                      f"within {SDF_LIMIT * 1e12:g} ps; "
                  + "; ".join(text for item, text, _ in edge_check.rows if item == "annotation") + "."]
        lines += [f"- {item}: {text}" for item, text, _ in misses]
    return "\n".join(lines) + "\n"


def _clear(folder):
    if folder.is_dir():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def case_folder(case, corner):
    """build/paths/CASE at the case's own corner, and build/paths/CASE__CORNER at another."""
    return paths.BUILD / "paths" / folder_name(case, corner.name)


def case_corners(cases, corners, sets, chosen_sets=None, every_corner=False):
    """(case, corner) of each run: a case of a chosen set at its own corner, or with every_corner
    at each chosen corner where its library set is built."""
    chosen = [case for case in cases if chosen_sets is None or case.library in chosen_sets]
    if every_corner:
        return [(case, corner) for case in chosen for corner in corners
                if sets[case.library][1] is None or corner.name in sets[case.library][1]]
    by_name = {corner.name: corner for corner in corners}
    return [(case, by_name[case.corner]) for case in chosen if case.corner in by_name]


def run_paths(corners, chosen_sets=None, every_corner=False):
    """Results of every path case at the chosen corners and library sets, and the report. Each case
    runs at its own corner, or with every_corner (a release) at each chosen corner where its library
    set is built. The report and the case folders are removed first, so a refused run leaves none
    that reads as current."""
    corner_names = [corner.name for corner in corners]
    report = paths.BUILD / "reports" / "paths.md"
    summary = paths.BUILD / "reports" / "paths.json"
    report.unlink(missing_ok=True)
    summary.unlink(missing_ok=True)
    results, sections, notes = [], [], []
    try:
        all_cells = cellmod.load()
        every = read_cases(all_cells)
        sets = cornermod.library_sets(all_cells)
    except (PathError, cellmod.CellError, cornermod.CornerError) as error:
        shutil.rmtree(paths.BUILD / "paths", ignore_errors=True)
        result = checks.Result("path cases")
        result.add("paths/", str(error), False)
        return [result]
    pairs = case_corners(every, corners, sets, chosen_sets, every_corner)
    timed = {case.name for case, _ in pairs}
    notes += [f"{case.name} times {case.library}__{case.corner}, which this run does not check"
              for case in every if case.name not in timed]
    if not pairs:
        print(f"paths: no path case at {', '.join(corner_names)}, so no path is timed there")
    for folder in (paths.BUILD / "paths").glob("*"):
        if folder.is_dir():
            shutil.rmtree(folder)

    # OpenSTA times each case with its SPEF first, so a window too short is refused before ngspice runs
    ready = []
    for case, corner in pairs:
        failed = checks.Result(f"path {case.name} {corner.name}")
        folder = case_folder(case, corner)
        _clear(folder)
        library = records.library_path(corner.name, case.library)
        reason = records.stale(library)
        if reason:
            failed.add(paths.relative(library), reason, False)
            results.append(failed)
            continue
        try:
            annotated = time_case(case, all_cells, library, folder)
            problem = window_problem(case, annotated, corner.name)
            if problem:
                raise PathError(problem)
            ready.append((case, corner, library, folder, annotated,
                          job(case, all_cells, corner, kitlib.read_header(library))))
        except (ValueError, subprocess.TimeoutExpired, OSError) as error:
            failed.add(case.name, str(error), False)
            results.append(failed)
    try:
        simulated = spice.run_jobs([ready_job for *_, ready_job in ready], step="paths")
    except spice.SimulationError as error:
        result = checks.Result("path simulation")
        result.add("ngspice", str(error), False)
        return results + [result]
    worst = {}
    for (case, corner, library, folder, annotated, _), outputs in zip(ready, simulated):
        try:
            found, section, rows = check_case(case, all_cells, corner, library, folder, by_run(outputs), annotated)
        except (ValueError, spice.SimulationError, subprocess.TimeoutExpired, OSError) as error:
            result = checks.Result(f"path {case.name} {corner.name}")
            result.add(case.name, str(error), False)
            results.append(result)
            continue
        results += found
        sections.append(section)
        worst_errors(worst, case, corner, library, rows)
    failures = [f"{result.name}: {result.failures()[0][1].splitlines()[0]}" for result in results
                if result.failures()]
    if sections or failures:
        text = ("# Timed paths\n\n"
                f"Made by `make paths` (or `make check`) at {', '.join(corner_names)}. Each OpenSTA path delay, input "
                f"50% to output 50%, against the ngspice run of the same wiring, bound {LIMIT_PERCENT:g}%.\n\n"
                + "".join(f"- Not run: {note}.\n" for note in notes)
                + "".join(f"- Failed: {failure}\n" for failure in failures)
                + ("\n" if notes or failures else "")
                + "\n".join(sections))
        paths.write_text(report, text)
    if worst:
        paths.write_text(summary, json.dumps({"made_by": "make paths (or make check)", "corners": worst},
                                             indent=1, sort_keys=True) + "\n")
    return results


def worst_errors(worst, case, corner, library, rows):
    """Keep the largest path error of each corner and wiring, with the SHA-256 of the library it timed."""
    entry = worst.setdefault(corner.name, {"libraries": {}})
    entry["libraries"][paths.relative(library)] = hashlib.sha256(library.read_bytes()).hexdigest()
    for label, wiring, _, _, error in rows:
        kept = entry.get(wiring)
        if kept is None or abs(error) > abs(kept["percent"]):
            entry[wiring] = {"percent": round(error, 3), "run": f"{case.name} {label}"}
