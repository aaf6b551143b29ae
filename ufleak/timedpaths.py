import subprocess

from . import cells as cellmod
from . import checks, kitlib, paths, records, spice
from .pathcase import PathError, read_cases
from .pathdeck import by_run, job, simulate
from .pathsta import sta
from .sdf import iverilog
from .spef import spef

LIMIT_PERCENT = 10.0            # OpenSTA's path delay against ngspice's, per path, edge and wiring
WIRE_MOVE_PERCENT = 20.0        # least move of ngspice's path delay by the wires, so the SPEF half can fail
SPEF_SHARE = 0.5                # least share of ngspice's wire move that OpenSTA's SPEF figure must show
SDF_LIMIT = 1e-12               # SDF-annotated delay against Liberty, and iverilog against OpenSTA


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


def check_case(case, cells, corner, library, folder, simulated=None):
    """Results of one case and its report section; simulated holds the case's ngspice results where
    they were run with other cases' in one pool."""
    name = f"{case.name} {corner.name}"
    timed, wired_check = checks.Result(f"path {name}"), checks.Result(f"path SPEF {name}")
    results = [timed, wired_check]
    header = kitlib.read_header(library)
    spef_path = folder / f"{case.name}.spef"
    paths.write_text(spef_path, spef(case.netlist, case.nets, case.wires))
    sdf_path = folder / f"{case.name}.sdf"
    if simulated is None:
        simulated = simulate(case, cells, corner, header)
    bare = sta(case, library, folder)
    annotated = sta(case, library, folder, spef_path=spef_path, sdf_out=sdf_path)
    from_sdf = sta(case, library, folder, sdf_in=sdf_path)
    rows, stage_rows, effect_rows, sdf_rows = [], [], [], []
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
        missed = list(dict.fromkeys(f"{start} -> {end}" for start, end in from_sdf["unannotated"]
                                    if start in found["arrivals"] and end in found["arrivals"]))
        sdf_check.add(run.label, f"SDF {_ps(found['delay'])} ps, Liberty with SPEF {_ps(figures[1][0])} ps, "
                                 f"{difference * 1e12:+.2f} ps"
                                 + (f"; read_sdf left {', '.join(missed)} unannotated" if missed else ""),
                      sdf_agrees(found["delay"], figures[1][0]) and not missed)
        sdf_rows.append((run.label, figures[1][0], found["delay"], None))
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
    return results, report_section(case, corner, rows, stage_rows, effect_rows, sdf_rows)


def _text(seconds, none="none"):
    return none if seconds is None else _ps(seconds)


def report_section(case, corner, rows, stage_rows, effect_rows, sdf_rows):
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
    return "\n".join(lines) + "\n"


def run_paths(corners, chosen_sets=None):
    """Results of every path case at the chosen corners and library sets, and the report."""
    corner_names = [corner.name for corner in corners]
    results, sections = [], []
    try:
        all_cells = cellmod.load()
        cases = read_cases(all_cells, corner_names, chosen_sets)
    except (PathError, cellmod.CellError) as error:
        result = checks.Result("path cases")
        result.add("paths/", str(error), False)
        return [result]
    if not cases:
        print(f"paths: no path case at {', '.join(corner_names)}, so no path is timed there")
    by_name = {corner.name: corner for corner in corners}

    # Every case's ngspice session runs in one pool, and OpenSTA then times each case
    ready = []
    for case in cases:
        corner = by_name[case.corner]
        library = records.library_path(corner.name, case.library)
        reason = records.stale(library)
        if reason:
            result = checks.Result(f"path {case.name} {corner.name}")
            result.add(paths.relative(library), reason, False)
            results.append(result)
            continue
        try:
            ready.append((case, corner, library, job(case, all_cells, corner, kitlib.read_header(library))))
        except ValueError as error:
            result = checks.Result(f"path {case.name} {corner.name}")
            result.add(case.name, str(error), False)
            results.append(result)
    try:
        simulated = spice.run_jobs([ready_job for *_, ready_job in ready], quiet=True)
    except spice.SimulationError as error:
        result = checks.Result("path simulation")
        result.add("ngspice", str(error), False)
        return results + [result]
    for (case, corner, library, _), outputs in zip(ready, simulated):
        folder = paths.BUILD / "paths" / case.name
        folder.mkdir(parents=True, exist_ok=True)
        try:
            found, section = check_case(case, all_cells, corner, library, folder, by_run(outputs))
        except (ValueError, spice.SimulationError, subprocess.TimeoutExpired, OSError) as error:
            result = checks.Result(f"path {case.name} {corner.name}")
            result.add(case.name, str(error), False)
            results.append(result)
            continue
        results += found
        sections.append(section)
    if sections:
        text = ("# Timed paths\n\n"
                f"Made by `make paths` (or `make check`) at {', '.join(corner_names)}. Each OpenSTA path delay, input "
                f"50% to output 50%, against the ngspice run of the same wiring, bound {LIMIT_PERCENT:g}%.\n\n"
                + "\n".join(sections))
        paths.write_text(paths.BUILD / "reports" / "paths.md", text)
    return results
