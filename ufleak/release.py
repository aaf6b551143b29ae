import hashlib
import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

from . import cells as cellmod
from . import corners as cornermod
from . import checks, grids, liberty, pathcase, paths, records, timedpaths, timing, validate
from . import pending as pendingmod

CONFIG = Path("signoff") / "ufleak_release.toml"
SIGNOFF_REPORT = Path("build") / "signoff" / "ufleak_release" / "report.json"
PATH_SUMMARY = Path("build") / "reports" / "paths.json"
CHECKS = Path("build") / "reports" / "checks.md"
ARC_PERCENT = 5.0                   # signoff's arc bound, 5% or 2 ps
ARC_PS = 2.0
TABLES = ("delay", "slew")
WIRINGS = ("with SPEF", "without SPEF")


class ReleaseError(ValueError):
    pass


# PLAN

def plan(cells, corners):
    """[(corner, cell, grid size, transients, centres still missing)] of every built cell at every
    release corner. A cell or corner without a committed grid, or whose grid's last check did not
    compare the energy tables, stops the release here, before any simulation, with the command
    that makes or checks the grid."""
    problems, rows = [], []
    for corner in corners:
        missing = []
        for cell in cells:
            try:
                grid = grids.read_grid(cell, corner)
                left = grids.still_missing(cell, corner)
                energy = grids.energy_checked(cell, corner)
            except grids.MissingGrid:
                missing.append(cell.name)
                continue
            except grids.GridError as error:
                problems.append(str(error))
                continue
            if not energy:
                problems.append(f"{paths.relative(grids.grid_path(cell.name))}: the last check of the {corner.name} "
                                f"grid compared delay and slew only; make grids CORNERS={corner.name} "
                                f"CELLS={cell.name} checks its energy tables")
                continue
            work = timing.timing_jobs([cell], [corner], {(cell.name, corner.name): grid}, "plan")
            points = sum(len(job.parser.keywords["points"]) for _, sides in work for _, jobs in sides for job in jobs)
            rows.append((corner.name, cell.name, (len(grid["index_1"]), len(grid["index_2"])),
                         len(timing.EDGES) * points, left))
        if missing:
            problems.append(f"{corner.name}: cells/grids/ holds no grid of {', '.join(missing)} at this corner; "
                            f"make grids CORNERS={corner.name} refines "
                            f"{'it' if len(missing) == 1 else 'them'} from the kit's grids")
    if problems:
        raise ReleaseError("a release corner has no usable committed grid, so nothing is simulated:\n  "
                           + "\n  ".join(problems))
    return rows


def print_plan(rows):
    print("release: corner, cell, grid (slews x loads), timing transients")
    for corner in dict.fromkeys(row[0] for row in rows):
        mine = [row for row in rows if row[0] == corner]
        for _, cell, size, transients, left in mine:
            out = f", left out: {len(left)} centres still miss after the last pass" if left else ""
            print(f"release: {corner} {cell} {size[0]}x{size[1]} {transients}{out}")
        print(f"release: {corner} {sum(row[3] for row in mine)} transients in all")


# RELEASE CONFIGURATION AND SIGNOFF REPORT

def corner_located(path, text, index, key):
    """FILE:LINE of a key in the index-th [[corner]] table, else of the table's header."""
    lines = [line.split("#")[0].strip() for line in text.splitlines()]
    headers = [number for number, line in enumerate(lines, 1) if line.replace(" ", "") == "[[corner]]"]
    if index >= len(headers):
        return paths.relative(path)
    found = headers[index]
    for number in range(headers[index] + 1, len(lines) + 1):
        if lines[number - 1].startswith("["):
            break
        if lines[number - 1].split("=")[0].strip() == key:
            found = number
    return f"{paths.relative(path)}:{found}"


def read_config(path=None):
    """{corner name: library path or None} of the release configuration; None is a corner whose
    lib was dropped because it misses."""
    path = Path(path or paths.ROOT / CONFIG)
    text = path.read_text()
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReleaseError(f"{paths.relative(path)}: {error}") from None
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ReleaseError(f"{cellmod.located(path, text, 'corner')}: corner must be [[corner]] tables")
    corners = {}
    for index, entry in enumerate(entries):
        where = lambda key: corner_located(path, text, index, key)
        name, libraries = entry.get("name"), entry.get("lib", [])
        if not isinstance(name, str) or name in corners:
            raise ReleaseError(f"{where('name')}: [[corner]] name {name!r} is missing or given twice")
        if not isinstance(libraries, list) or len(libraries) > 1 or not all(isinstance(library, str)
                                                                             for library in libraries):
            raise ReleaseError(f"{where('lib')}: corner {name} must name one merged library or none")
        own = paths.relative(records.library_path(name))
        if libraries and Path(libraries[0]) != Path(own):
            raise ReleaseError(f"{where('lib')}: corner {name} names {libraries[0]}, not its own merged "
                               f"library {own}")
        corners[name] = paths.ROOT / libraries[0] if libraries else None
    return corners


def read_signoff(path=None):
    path = Path(path or paths.ROOT / SIGNOFF_REPORT)
    if not path.is_file():
        raise ReleaseError(f"{paths.relative(path)}: no signoff report; signoff run {CONFIG} --release makes it")
    try:
        report = json.loads(path.read_text())
        report["verdict"], report["checks"], report["inputs"], report["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReleaseError(f"{paths.relative(path)}: not a signoff report ({error})") from None
    if report.get("name") != CONFIG.stem:
        raise ReleaseError(f"{paths.relative(path)}: a report of {report.get('name')!r}, not of {CONFIG.stem}")
    for key in ("checks", "inputs", "figures"):
        if not isinstance(report[key], dict):
            raise ReleaseError(f"{paths.relative(path)}: {key} is not a JSON object")
    for check, entry in report["checks"].items():
        items = entry.get("items", []) if isinstance(entry, dict) else None
        if not isinstance(items, list):
            raise ReleaseError(f"{paths.relative(path)}: check {check} holds no list of items")
        for number, item in enumerate(items):
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise ReleaseError(f"{paths.relative(path)}: {check} item {number} has no name")
    return report


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def arc_ratio(item):
    """Distance of signoff's table value from its ngspice range, as a share of 5% or 2 ps."""
    table, simulated = item["table_ps"], item["ngspice_ps"]
    low, high = min(simulated), max(simulated)
    nearest = min(max(table, low), high)
    return abs(table - nearest) / max(ARC_PERCENT / 100 * abs(nearest), ARC_PS)


def worst_arcs(report, corner_name):
    """{'grid' | 'between': (ratio, item name)} of signoff's delay and slew items at a corner."""
    worst = {}
    for item in report["checks"].get("arcs", {}).get("items", []):
        parts = item["name"].split("/")
        if len(parts) < 3 or parts[1] != corner_name or parts[2] not in TABLES:
            continue
        if "table_ps" not in item:
            raise ReleaseError(f"{SIGNOFF_REPORT}: arcs item {item['name']} gives no table_ps")
        simulated = item.get("ngspice_ps")
        if not is_number(item["table_ps"]) or not isinstance(simulated, list) or not simulated \
                or not all(is_number(value) for value in simulated):
            raise ReleaseError(f"{SIGNOFF_REPORT}: arcs item {item['name']} gives no number as table_ps or no list "
                               f"of numbers as ngspice_ps")
        place = "between" if parts[-1] == "between" else "grid"
        ratio = arc_ratio(item)
        if place not in worst or ratio > worst[place][0]:
            worst[place] = (ratio, item["name"])
    return worst


# COLLECTION

def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_name():
    """The commit the release was made from, marked where the working tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=paths.ROOT, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, cwd=paths.ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def read_summary():
    """Corners of build/reports/paths.json, or none where the file is missing."""
    path = paths.ROOT / PATH_SUMMARY
    if not path.is_file():
        return {}
    try:
        summary = json.loads(path.read_text())["corners"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReleaseError(f"{PATH_SUMMARY}: not a path summary ({error})") from None
    if not isinstance(summary, dict) or not all(isinstance(entry, dict) for entry in summary.values()):
        raise ReleaseError(f"{PATH_SUMMARY}: corners is not an object of corners")
    return summary


def timed_paths(summary, corner_name, cases=()):
    """The worst path errors of a corner from build/reports/paths.json, refused where a library
    has changed since its paths were timed, or where the named cases are timed at the corner and
    the file has no figures of it."""
    timed = summary.get(corner_name, {})
    if cases and not timed:
        raise ReleaseError(f"{PATH_SUMMARY}: no path figures at {corner_name}, where {', '.join(cases)} "
                           f"{'is' if len(cases) == 1 else 'are'} timed; make check RELEASE=1 times them")
    if not isinstance(timed.get("libraries", {}), dict):
        raise ReleaseError(f"{PATH_SUMMARY}: {corner_name} libraries is not an object of SHA-256 sums")
    for wiring in WIRINGS:
        worst = timed.get(wiring)
        if worst is not None and not (isinstance(worst, dict) and is_number(worst.get("percent"))
                                      and isinstance(worst.get("run"), str)):
            raise ReleaseError(f"{PATH_SUMMARY}: {corner_name} {wiring} gives no percent and run")
    for name, digest in timed.get("libraries", {}).items():
        path = paths.ROOT / name
        if not path.is_file() or sha256(path) != digest:
            raise ReleaseError(f"build/reports/paths.json: {name} changed since the paths were timed; "
                               f"make check RELEASE=1 times them again")
    return timed


def corner_figures(cells, corner, library, report, summary):
    """Figures of one release corner for reports/release.md."""
    written = liberty.read_arcs(library)
    unseen = max(checks.worst_ratio(validate.unseen_pairs(cell.name, corner.process)) for cell in cells)
    median = report["figures"].get(f"kit_median_error_{corner.name}_plain_pct")
    built = cellmod.load()
    cases = [case.name for case, _ in timedpaths.case_corners(pathcase.read_cases(built), [corner],
                                                                cornermod.library_sets(built), every_corner=True)]
    timed = timed_paths(summary, corner.name, cases)
    return {"cells": sorted(written), "arcs": sum(len(arcs) for arcs in written.values()), "unseen": unseen,
            "median": median, "with SPEF": timed.get("with SPEF"), "without SPEF": timed.get("without SPEF"),
            "signoff": worst_arcs(report, corner.name)}


def own_checks(corners):
    """Why the own checks of make check RELEASE=1 hold the release: a report that is missing, that
    covers fewer corners, or that holds a failing row."""
    path = paths.ROOT / CHECKS
    if not path.is_file():
        return [f"{CHECKS} is missing, so make check RELEASE=1 did not finish"]
    rows = [line.split("|")[1:-1] for line in path.read_text().splitlines()
            if line.startswith("| ") and not line.startswith("| check |")]
    names = {row[0].strip() for row in rows if len(row) == 4}
    found = [f"{CHECKS} holds no record check of {corner.name}, so it is not a report of the release's corners"
             for corner in corners if f"record {corner.name}" not in names]
    failed = [f"{row[0].strip()} {row[1].strip()}" for row in rows if len(row) == 4 and row[3].strip() == "FAIL"]
    if failed:
        found.append(f"{len(failed)} own checks fail in {CHECKS}, the first {failed[0]}")
    return found


def problems_of(corners, config, report):
    """Why the built libraries cannot be the release, apart from signoff's verdict and pending rows."""
    found = []
    names = [corner.name for corner in corners]
    if sorted(config) != sorted(names):
        found.append(f"{CONFIG} has corners {', '.join(config)}, conditions/corners.txt lists {', '.join(names)}")
    for name, library in config.items():
        if library is None:
            found.append(f"{name} is left out of the release: its lib is dropped in {CONFIG}")
            continue
        reason = records.stale(library) if library.is_file() else "not built"
        if reason:
            found.append(f"{paths.relative(library)}: {reason}")
        elif report["inputs"].get(paths.relative(library)) != sha256(library):
            found.append(f"{paths.relative(library)} is not the file that signoff judged")
    if not report.get("release"):
        found.append(f"{SIGNOFF_REPORT} was not a --release run")
    return found


def figure_text(value, form):
    return "none" if value is None else form.format(value)


def path_text(worst):
    return "no path case" if worst is None else f"{worst['percent']:+.1f}% ({worst['run']})"


def signoff_misses(report):
    """signoff's failed reference and arcs items by corner, each to be left out and listed."""
    found = []
    for check in ("reference", "arcs"):
        for item in report["checks"].get(check, {}).get("items", []):
            if item.get("status") == "fail":
                parts = item["name"].split("/")
                corner = parts[0] if check == "reference" else parts[1] if len(parts) > 1 else "?"
                found.append(f"{corner}: signoff {check} {item['name']} fails ({item.get('text', '')}); "
                             f"leave the corner or cell out of {CONFIG} and list it in signoff/pending "
                             f"with this figure")
    return found


def release_report(corners, figures, plan_rows, verdict, run, cut, held):
    lines = ["# Release", "",
             f"Made by `make release` from {run}, on {os.cpu_count()} cores. signoff's verdict on "
             f"{CONFIG} with --release: {verdict}. " + ("The release is cut." if cut else
                                                         "No release is cut, held by:"), ""]
    lines += [f"- {reason}" for reason in held] + ([""] if held else [])
    lines += ["| corner | cells | arcs | grids (slews x loads) | transients | worst unseen point (of 5% or 1 pA) "
              "| kit median (signoff) | worst path, with SPEF | worst path, without SPEF "
              "| signoff worst arc on the grid (of 5% or 2 ps) | between points |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        entry = figures.get(corner.name)
        rows = [row for row in plan_rows if row[0] == corner.name]
        sizes = ", ".join(f"{size[0]}x{size[1]}" for _, _, size, _, _ in rows)
        transients = sum(row[3] for row in rows)
        if entry is None:
            lines.append(f"| {corner.name} | not in the release | | {sizes} | {transients} | | | | | | |")
            continue
        paths_text = [path_text(entry[key]) for key in ("with SPEF", "without SPEF")]
        arcs = [f"{entry['signoff'][place][0]:.2f} ({entry['signoff'][place][1]})" if place in entry["signoff"]
                else "none" for place in ("grid", "between")]
        lines.append(f"| {corner.name} | {len(entry['cells'])} | {entry['arcs']} | {sizes} | {transients} | "
                     f"{entry['unseen']:.3f} ({corner.process}) | {figure_text(entry['median'], '{:.2f}%')} | "
                     f"{paths_text[0]} | {paths_text[1]} | {arcs[0]} | {arcs[1]} |")
    lines += ["", "The grids are listed cell by cell in the order of cells/cells.toml. The unseen-point figure is "
              "the worst of every cell at the corner's process section, over its validation points "
              "(build/reports/unseen.md). The path figures are the largest OpenSTA error against ngspice of any "
              "case at the corner (build/reports/paths.md). The arc figures are computed from table_ps and "
              "ngspice_ps of signoff's report.json items, as the distance from the ngspice range over "
              "5% or 2 ps, whichever is larger."]
    return "\n".join(lines) + "\n"


def collect(cells, corners):
    """build/release/: the release libraries, their VT tables, the reports, signoff's report and a
    SHA-256 list, with reports/release.md's text; exit status 0 only when the release is cut."""
    plan_rows = plan(cells, corners)
    config = read_config()
    report = read_signoff()
    rows = pendingmod.read()
    summary = read_summary()
    held = own_checks(corners) + problems_of(corners, config, report)
    figures = {}
    for corner in corners:
        library = config.get(corner.name)
        if library is not None and library.is_file():
            figures[corner.name] = corner_figures(cells, corner, library, report, summary)
    held += signoff_misses(report)
    if report["verdict"] != "PASS":
        held.append(f"signoff's verdict is {report['verdict']}")
    held += [f"signoff/pending: {key}" for key, _ in rows]
    cut = not held
    text = release_report(corners, figures, plan_rows, report["verdict"], run_name(), cut, held)

    out = paths.BUILD / "release"
    if out.exists():
        shutil.rmtree(out)
    (out / "lib").mkdir(parents=True)
    (out / "reports").mkdir()
    for library in (library for library in config.values() if library is not None and library.is_file()):
        shutil.copy2(library, out / "lib" / library.name)
        table = library.with_suffix(".vt.md")
        if table.is_file():
            shutil.copy2(table, out / "lib" / table.name)
    for report_file in sorted((paths.BUILD / "reports").iterdir()):
        if report_file.is_file() and report_file.suffix in (".md", ".png", ".json"):
            shutil.copy2(report_file, out / "reports" / report_file.name)
    shutil.copy2(paths.ROOT / SIGNOFF_REPORT, out / "reports" / "signoff_report.json")
    paths.write_text(out / "release.md", text)
    paths.write_text(paths.BUILD / "reports" / "release.md", text)
    listing = [f"{sha256(path)}  {path.relative_to(out)}" for path in sorted(out.rglob("*")) if path.is_file()]
    paths.write_text(out / "SHA256SUMS", "\n".join(listing) + "\n")
    print(text)
    if cut:
        print(f"release: cut, {len(listing)} files in {paths.relative(out)}")
        return 0
    print(f"release: not cut ({len(held)} reasons above); {paths.relative(out)} holds the candidate")
    return 1
