import sys

from . import cells as cellmod
from . import corners as cornermod
from . import pending as pendingmod
from . import checks, kitleakage, liberty, mapping, paths, readcheck, records, resimulation, rough
from . import timedpaths, validate, vt


# KIT LEAKAGE REFERENCE

def kit_leakage_skip(libraries, cells=None):
    """(check, reason) of the kit leakage comparisons that these libraries of (corner, set name,
    path) leave out, one a corner, or one for the whole check when none is made."""
    return kitleakage.choose(cellmod.load() if cells is None else cells, libraries)[1]


def run_kit_leakage(cells, libraries):
    """Every state of each kit-topology cell against the kit's shipped Liberty of each checked
    corner, from the first checked library holding it there; build/reports/kit_leakage.md."""
    chosen, skipped, results = kitleakage.choose(cells, libraries)
    for name, reason in skipped:
        print(f"check: skip  {name}: {reason}")
    if not chosen and not results:
        return []

    # Off currents of the corner's process at the nearest swept temperature
    sections, sweeps = [], {}
    for corner, cell, library, ours in chosen:
        if corner.process not in sweeps:
            where = records.vt_path(corner.process)
            try:
                sweeps[corner.process] = records.read_json(where)["rows"]
            except (records.StaleError, FileNotFoundError) as error:
                sweeps[corner.process] = None
                results.append(checks.Result(f"kit leakage off currents {corner.process}"))
                results[-1].add(paths.relative(where), str(error), False)
        rows = sweeps[corner.process]
        if rows is None:
            continue
        temp = kitleakage.vt_temperature(corner.temp, vt.TEMPS)
        try:
            compared = kitleakage.pairs(cell, ours, kitleakage.kit_states(cell.name, corner.name), corner.name)
            off = [(model.removeprefix("sky130_fd_pr__"), f"{w:g}/{l:g}", vt.off_current(rows, model, w, l, temp))
                   for model, w, l in cellmod.fets([cell])]
        except (KeyError, ValueError) as error:
            results.append(checks.Result(f"kit leakage {cell.name} {corner.name}"))
            results[-1].add(cell.name, str(error), False)
            continue
        results.append(kitleakage.check(cell.name, corner.name, compared))
        sections.append(kitleakage.Section(cell.name, corner, library, compared, temp, vt.VDD, off))

    checked = list(dict.fromkeys(corner.name for corner, _, _ in libraries))
    paths.write_text(paths.BUILD / "reports" / "kit_leakage.md", kitleakage.report(sections, checked, skipped))
    return results


# OWN CHECKS

def present_sets(corner, chosen_sets=None):
    """(name, members) of the chosen library sets (default: every set) built at a corner."""
    sets = cornermod.library_sets(cellmod.load())
    if chosen_sets is not None:
        sets = {name: sets[name] for name in chosen_sets}
    return [(name, members) for name, (members, set_corners) in sets.items()
            if set_corners is None or corner.name in set_corners]


def run_checks(cells, corners, chosen_sets=None, release=False):
    """The project's own checks of the chosen library sets (default: every set) at each corner,
    and of the leakage results of the cells. A release times each path case at every corner."""
    results = []
    fresh = []
    for corner in corners:
        record = checks.Result(f"record {corner.name}")
        present = present_sets(corner, chosen_sets)
        for name, _ in present:
            reason = records.stale(records.library_path(corner.name, name))
            record.add(f"{name}__{corner.name}", reason or "made from the inputs as they are", reason is None)
        if not present:
            record.add(corner.name, "no chosen library set is built at this corner", False)
        results.append(record)
        if not record.passed:
            continue
        for name, members in present:
            path = records.library_path(corner.name, name)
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
        for process in cornermod.processes(corners):
            for kind, where in (("design", records.leakage_path), ("validation", records.validation_path)):
                name = f"{cell.name} {process} {kind}"
                try:
                    points = records.read_json(where(process, cell.name))["points"]
                except (records.StaleError, FileNotFoundError) as error:
                    results.append(checks.Result(f"supply balance {name}"))
                    results[-1].add(name, str(error), False)
                    continue
                results.append(checks.supply_balance(name, points))
    results += validate.run_unseen_check(cells, corners)
    if corners:
        results += vt.run_vt_checks()
    results += resimulation.run([(corner, name, path) for corner, name, path, _ in fresh], cells)
    checked = [(corner, name, path) for corner, name, path, _ in fresh]
    results += run_kit_leakage(cells, checked)
    skipped = kit_leakage_skip(checked, cells)
    written = {path: liberty.read_leakage(path)["cells"] for _, _, path, _ in fresh}
    missing = sorted({(cell.name, corner.name) for corner, _, path, members in fresh for cell in cells
                      if cell.name in members and cell.name not in written[path]})
    listed = checks.Result("left out")
    rows = pendingmod.read()
    for cell_name, corner_name in missing:
        key = f"liberty:{cell_name}/{corner_name}/present"
        present = pendingmod.listed(rows, key)
        listed.add(key, "listed in signoff/pending" if present else "not listed", present)
    if listed.rows:
        results.append(listed)
    results += own_capacitance_left_out(cells, fresh, rows)
    if corners:
        results += timedpaths.run_paths(corners, chosen_sets, every_corner=release)
    if fresh:
        results += rough.run_rough(cells, fresh)
        results += mapping.run_mapping([(corner.name, name, path) for corner, name, path, _ in fresh])
    return conclude(results, rows, "check", "Own checks", paths.BUILD / "reports" / "checks.md", skipped)


def own_capacitance_left_out(cells, fresh, rows):
    """A three-state output written without its capacitance must stand in signoff/pending."""
    result = checks.Result("output capacitance left out")
    for corner, name, path, members in fresh:
        written = liberty.read_capacitance(path)
        for cell in cells:
            if not cell.three_state or cell.name not in members:
                continue
            for output in cell.outputs:
                if output in written.get(cell.name, {}):
                    continue
                key = f"plan:liberty:{cell.name}/{output}/capacitance"
                present = pendingmod.listed(rows, key)
                result.add(f"{cell.name}/{output} {corner.name}", f"left out of {path.name}, "
                           + ("listed in signoff/pending" if present else f"and {key} is not listed"), present)
    return [result] if result.rows else []


def conclude(results, rows, step, title, report_path, skipped=()):
    """Mark listed misses, write the report, print each result; the step's exit status.
    skipped holds (check, reason) of checks that this run does not make, which neither pass nor fail."""
    if not results:
        print(f"{step}: no check ran, so nothing is checked", file=sys.stderr)
        return 1
    failed = checks.mark_listed(results, rows)
    paths.write_text(report_path, f"# {title}\n\n" + checks.markdown(results, skipped))
    for result in results:
        if result.listed is not None:
            print(f"{step}: listed miss  {result.name} (in signoff/pending)")
        else:
            print(f"{step}: {'pass' if result.passed else 'FAIL'}  {result.name}")
        for item, figure, _ in result.failures()[:5]:
            print(f"         {item}: {figure}")
    listed_misses = sum(result.listed is not None for result in results)
    print(f"{step}: {sum(result.passed for result in results)} of {len(results)} checks pass and "
          f"{listed_misses} fail as listed misses"
          + (f", {len(skipped)} skipped ({', '.join(name for name, _ in skipped)})" if skipped else "")
          + f", report in {paths.relative(report_path)}")
    return 1 if failed else 0


def run_paths(corners, chosen_sets=None, release=False):
    results = timedpaths.run_paths(corners, chosen_sets, every_corner=release)
    return conclude(results, pendingmod.read(), "paths", "Timed path checks",
                    paths.BUILD / "reports" / "path_checks.md")


def run_map(corners, chosen_sets=None):
    results, libraries = [], []
    for corner in corners:
        for name, _ in present_sets(corner, chosen_sets):
            path = records.library_path(corner.name, name)
            reason = records.stale(path)
            if reason:
                results.append(checks.Result(f"record {name}__{corner.name}"))
                results[-1].add(paths.relative(path), reason, False)
            else:
                libraries.append((corner.name, name, path))
    results += mapping.run_mapping(libraries)
    return conclude(results, pendingmod.read(), "map", "Mapping checks", paths.BUILD / "reports" / "map_checks.md")
