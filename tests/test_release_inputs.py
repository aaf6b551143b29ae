import json
import re
import shutil

import pytest

from conftest import ROOT
from ufleak import cells, corners, grids, lib, paths, release

INV = "sky130_fd_sc_hd__inv_8"
NAND3 = "sky130_fd_sc_hd__nand3_1"
FF = "ff_100C_1v95"
TT = "tt_025C_1v80"
FINISHED = [{"check": 0, "size": [3, 3], "misses": 0, "worst": 0.5, "energy": True}]


# CORNER LIST

def test_tabs_and_crlf_line_ends_read_as_spaces_and_newlines(tmp_path):
    path = tmp_path / "corners.txt"
    for text in ("tt_025C_1v80\nff_100C_1v95\trelease\n", "tt_025C_1v80\r\nff_100C_1v95 release\r\n"):
        path.write_bytes(text.encode())
        assert [corner.name for corner in corners.read(path)] == [TT]
        assert [corner.name for corner in corners.read(path, release=True)] == [TT, FF]


@pytest.mark.parametrize("line, message", [
    ("release", r"corners.txt:2: 'release' is not PROCESS_TEMPC_VvMM"),
    ("ss_100C_1v40 release", r"corners.txt:2: VDD 1.4 V lies outside the fitted 1.60 to 1.95 V"),
])
def test_a_bare_marker_or_a_marked_corner_outside_the_fit_is_refused(tmp_path, line, message):
    path = tmp_path / "corners.txt"
    path.write_text(f"tt_025C_1v80\n{line}\n")
    for release_too in (False, True):
        with pytest.raises(corners.CornerError, match=message):
            corners.read(path, release=release_too)


# GRID FILES

def grid_file(project, cell_name=INV):
    return project / "cells" / "grids" / f"{cell_name}.json"


def write_entry(project, checks=FINISHED, loads=(0.001, 0.01, 0.1)):
    path = grid_file(project)
    data = json.loads(path.read_text())
    data["corners"][FF] = {"input_transition_ns": [0.01, 0.1, 1.0], "load_pf": list(loads), "checks": checks}
    path.write_text(json.dumps(data))


def refused_everywhere(message):
    """The grid is refused by read_grid's callers: the release plan and make lib's left-out check."""
    inverter = cells.load([INV])[0]
    corner = corners.parse(FF)
    with pytest.raises(grids.GridError, match=message):
        lib.left_out(inverter, corner, {})
    with pytest.raises(release.ReleaseError, match=message):
        release.plan([inverter], [corner])


def test_a_finished_entry_passes_the_plan_and_the_left_out_check(project):
    write_entry(project)
    inverter = cells.load([INV])[0]
    assert lib.left_out(inverter, corners.parse(FF), {}) is None
    assert release.plan([inverter], [corners.parse(FF)])[0][:3] == (FF, INV, (3, 3))


def test_another_cells_grid_file_is_refused(project):
    shutil.copy(grid_file(project, NAND3), grid_file(project))
    refused_everywhere(f"cells/grids/{INV}.json: a grid of '{NAND3}', not of {INV}")


@pytest.mark.parametrize("loads", [(0.001, 0.01, float("inf")), (0.001, float("nan"), 0.1)])
def test_a_grid_value_that_is_not_finite_is_refused(project, loads):
    write_entry(project, loads=loads)
    refused_everywhere(f"cells/grids/{INV}.json: {FF} index_2 is not a rising list of positive, finite values")


@pytest.mark.parametrize("misses, shown", [("2", "'2'"), (2.0, "2.0"), (None, "None"), (True, "True"), (-1, "-1")])
def test_a_miss_count_that_is_not_a_count_is_refused_as_such(project, misses, shown):
    write_entry(project, [{"check": 6, "size": [9, 9], "misses": misses, "worst": 1.2, "left": ["A cell_rise (1, 2)"]}])
    refused_everywhere(f"cells/grids/{INV}.json: {FF} records misses = {re.escape(shown)} in its last check, "
                       f"not a count of centres$")


def test_left_centres_that_are_not_names_are_refused(project):
    write_entry(project, [{"check": 6, "size": [9, 9], "misses": 2, "worst": 1.2, "left": [1, 2]}])
    refused_everywhere(re.escape(f"cells/grids/{INV}.json: {FF} lists [1, 2] as left in its last check, "
                                 f"not the names of centres"))


# RELEASE CONFIGURATION

def edit_config(project, old, new):
    """Replace old by new in the copy's release configuration, and return the line where new starts."""
    path = project / "signoff" / "ufleak_release.toml"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return text[:text.index(old)].count("\n") + 1


FF_LIB = 'lib = ["build/lib/ufleak__ff_100C_1v95.lib"]'


@pytest.mark.parametrize("new, message", [
    ('lib = ["build/lib/ufleak__ff_100C_1v95.lib", "build/lib/ufleak_hot__ff_100C_1v95.lib"]',
     "corner ff_100C_1v95 must name one merged library or none"),
    ("lib = [3]", "corner ff_100C_1v95 must name one merged library or none"),
    ('lib = ["build/lib/ufleak__ss_100C_1v60.lib"]',
     "corner ff_100C_1v95 names build/lib/ufleak__ss_100C_1v60.lib, not its own merged library "
     "build/lib/ufleak__ff_100C_1v95.lib"),
    ('lib = ["build/lib/ufleak__ff_100C_1v59.lib"]',
     "corner ff_100C_1v95 names build/lib/ufleak__ff_100C_1v59.lib, not its own merged library"),
])
def test_a_bad_lib_is_refused_with_its_line(project, new, message):
    line = edit_config(project, FF_LIB, new)
    with pytest.raises(release.ReleaseError, match=f"^signoff/ufleak_release.toml:{line}: {re.escape(message)}"):
        release.read_config()


def test_a_corner_given_twice_or_without_a_name_is_refused_with_its_line(project):
    line = edit_config(project, 'name = "ff_100C_1v95"', 'name = "tt_025C_1v80"')
    with pytest.raises(release.ReleaseError, match=f"^signoff/ufleak_release.toml:{line}: \\[\\[corner\\]\\] name "
                                                   f"'tt_025C_1v80' is missing or given twice"):
        release.read_config()
    edit_config(project, 'name = "tt_025C_1v80"\nprocess = "ff"', 'process = "ff"')
    with pytest.raises(release.ReleaseError, match=f"^signoff/ufleak_release.toml:{line - 1}: \\[\\[corner\\]\\] "
                                                   f"name None is missing"):
        release.read_config()


def test_corners_that_are_not_tables_are_refused(project):
    path = project / "signoff" / "ufleak_release.toml"
    path.write_text('corner = ["tt_025C_1v80"]\n')
    with pytest.raises(release.ReleaseError, match="^signoff/ufleak_release.toml:1: corner must be \\[\\[corner\\]\\] "
                                                   "tables"):
        release.read_config()


# SIGNOFF'S REPORT

def arc(name=f"{INV}/{TT}/delay/A-Y/fall", **changes):
    return {"name": name, "status": "pass", "table_ps": 20.0, "ngspice_ps": [20.5, 20.5], **changes}


def write_report(project, **changes):
    report = {"name": "ufleak_release", "verdict": "PASS", "release": True, "checks": {"arcs": {"items": [arc()]}},
              "inputs": {}, "figures": {}, **changes}
    path = project / release.SIGNOFF_REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report))
    return report


@pytest.mark.parametrize("changes, message", [
    ({"checks": []}, "checks is not a JSON object"),
    ({"inputs": []}, "inputs is not a JSON object"),
    ({"figures": []}, "figures is not a JSON object"),
    ({"checks": {"arcs": {"items": [{"status": "pass", "table_ps": 1.0}]}}}, "arcs item 0 has no name"),
    ({"checks": {"reference": {"items": [{"status": "fail", "text": "31 %"}]}}}, "reference item 0 has no name"),
    ({"checks": {"arcs": []}}, "check arcs holds no list of items"),
])
def test_a_report_of_the_wrong_shape_is_refused(project, changes, message):
    write_report(project, **changes)
    with pytest.raises(release.ReleaseError, match=f"^build/signoff/ufleak_release/report.json: {message}$"):
        release.read_signoff()


@pytest.mark.parametrize("item", [
    {key: value for key, value in arc().items() if key != "ngspice_ps"},
    arc(ngspice_ps=[]),
    arc(ngspice_ps=20.5),
    arc(table_ps="20.0"),
])
def test_an_arcs_item_without_usable_figures_is_refused(project, item):
    write_report(project, checks={"arcs": {"items": [item]}})
    report = release.read_signoff()
    message = (f"^build/signoff/ufleak_release/report.json: arcs item {item['name']} gives no number as table_ps "
               f"or no list of numbers as ngspice_ps")
    with pytest.raises(release.ReleaseError, match=message):
        release.worst_arcs(report, TT)


# PATH FIGURES

def tt_release(project, monkeypatch):
    """A one-corner release of a built tt library that signoff judged, with every other input in order."""
    library = project / "build" / "lib" / "ufleak__tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    (project / "build" / "reports").mkdir()
    (project / "signoff" / "ufleak_release.toml").write_text(
        '[[corner]]\nname = "tt_025C_1v80"\nlib = ["build/lib/ufleak__tt_025C_1v80.lib"]\n')
    (project / "signoff" / "pending").write_text("# none\n")
    (project / "build" / "reports" / "checks.md").write_text(
        "# Own checks\n\n| check | item | figure | verdict |\n|---|---|---|---|\n"
        "| record tt_025C_1v80 | ufleak__tt_025C_1v80 | made from the inputs as they are | pass |\n")
    write_report(project, inputs={"build/lib/ufleak__tt_025C_1v80.lib": release.sha256(library)})
    monkeypatch.setattr(release, "plan", lambda cells, corners: [(TT, INV, (2, 2), 8, [])])
    monkeypatch.setattr(release.records, "stale", lambda path: None)
    return library


def write_summary(project, text):
    (project / "build" / "reports" / "paths.json").write_text(text)


def summary_of(library, **changes):
    entry = {"libraries": {"build/lib/ufleak__tt_025C_1v80.lib": release.sha256(library)},
             "with SPEF": {"percent": 2.1, "run": "chain_tt in rise to out rise"},
             "without SPEF": {"percent": -1.3, "run": "chain_tt in fall to out fall"}, **changes}
    return {"made_by": "make paths (or make check)", "corners": {TT: entry}}


@pytest.mark.parametrize("text, message", [
    ('{"corners": {', r"not a path summary \(Expecting"),
    ('{"made_by": "make paths"}', r"not a path summary \('corners'\)"),
    ('{"corners": []}', "corners is not an object of corners"),
])
def test_a_garbled_path_summary_stops_the_collection_with_its_name(project, monkeypatch, text, message):
    tt_release(project, monkeypatch)
    write_summary(project, text)
    with pytest.raises(release.ReleaseError, match=f"^build/reports/paths.json: {message}"):
        release.collect([], [corners.parse(TT)])


@pytest.mark.parametrize("changes, message", [
    ({"libraries": ["build/lib/ufleak__tt_025C_1v80.lib"]}, "tt_025C_1v80 libraries is not an object of SHA-256 sums"),
    ({"with SPEF": {"run": "chain_tt in rise to out rise"}}, "tt_025C_1v80 with SPEF gives no percent and run"),
    ({"without SPEF": {"percent": "-1.3", "run": "chain_tt"}}, "tt_025C_1v80 without SPEF gives no percent and run"),
])
def test_a_garbled_corner_of_the_path_summary_is_refused(project, monkeypatch, changes, message):
    library = tt_release(project, monkeypatch)
    summary = summary_of(library, **changes)
    with pytest.raises(release.ReleaseError, match=f"^build/reports/paths.json: {message}$"):
        release.timed_paths(summary["corners"], TT)


def figures_without_libraries(project, monkeypatch):
    """corner_figures as the collection runs it, with the library's arcs and unseen points stubbed,
    so that only the path figures are read from the project."""
    shutil.copytree(ROOT / "paths", project / "paths")
    monkeypatch.setattr(release.liberty, "read_arcs", lambda library: {INV: [("A", "Y", "combinational")]})
    monkeypatch.setattr(release.validate, "unseen_pairs", lambda cell, process: [])
    monkeypatch.setattr(release.checks, "worst_ratio", lambda pairs: 0.5)


def test_missing_path_figures_at_a_corner_with_path_cases_stop_the_collection(project, monkeypatch):
    library = tt_release(project, monkeypatch)
    figures_without_libraries(project, monkeypatch)
    message = ("^build/reports/paths.json: no path figures at tt_025C_1v80, where chain_tt, select_tt are timed; "
               "make check RELEASE=1 times them$")
    with pytest.raises(release.ReleaseError, match=message):
        release.collect(cells.load([INV]), [corners.parse(TT)])
    write_summary(project, json.dumps({"corners": {"ss_100C_1v60": summary_of(library)["corners"][TT]}}))
    with pytest.raises(release.ReleaseError, match=message):
        release.collect(cells.load([INV]), [corners.parse(TT)])

    write_summary(project, json.dumps(summary_of(library)))
    assert release.collect(cells.load([INV]), [corners.parse(TT)]) == 0
    assert "| +2.1% (chain_tt in rise to out rise) | -1.3% (chain_tt in fall to out fall) |" in \
        (paths.BUILD / "release" / "release.md").read_text()
