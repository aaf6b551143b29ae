import json
import re

import pytest

from conftest import ROOT
from ufleak import cells, cli, corners, grids, lib, paths, release, spice, timedpaths

RELEASE_CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_100C_1v80", "ss_n40C_1v60", "ff_100C_1v95"]
INV = "sky130_fd_sc_hd__inv_8"


# CORNER LIST

def test_a_first_run_takes_the_unmarked_corners_and_a_release_every_one():
    path = ROOT / "conditions" / "corners.txt"
    assert [corner.name for corner in corners.read(path)] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert [corner.name for corner in corners.read(path, release=True)] == RELEASE_CORNERS
    _, chosen = cli.selected(None, None, release=True)
    assert [corner.name for corner in chosen] == RELEASE_CORNERS
    _, named = cli.selected(None, ["ff_100C_1v95"])
    assert [corner.name for corner in named] == ["ff_100C_1v95"]


@pytest.mark.parametrize("text, message", [
    ("tt_025C_1v80\nff_100C_1v95 releases\n", r"corners.txt:2: 'ff_100C_1v95 releases' is not a corner name"),
    ("tt_025C_1v80\nff_100C_1v95 release now\n", r"corners.txt:2: 'ff_100C_1v95 release now' is not"),
    ("tt_025C_1v80 release\nff_100C_1v95 release\n", r"corners.txt: every corner is marked 'release'"),
    ("# none\n", r"corners.txt: names no corner"),
    ("tt_025C_1v80\ntt_025C_1v80 release\n", r"corners.txt:2: tt_025C_1v80 is listed twice"),
])
def test_garbled_corner_lines_are_refused_with_their_line(tmp_path, text, message):
    path = tmp_path / "corners.txt"
    path.write_text(text)
    for release_too in (False, True):
        with pytest.raises(corners.CornerError, match=message):
            corners.read(path, release=release_too)


def test_release_and_corners_together_are_refused():
    with pytest.raises(corners.CornerError, match="--release takes every listed corner"):
        cli.selected(None, ["tt_025C_1v80"], release=True)


# GRIDS STILL MISSING

def grid_entry(checks):
    return {"input_transition_ns": [0.01, 0.1, 1.0], "load_pf": [0.001, 0.01, 0.1], "checks": checks}


def write_grid_file(project, corner_name, checks):
    path = project / "cells" / "grids" / f"{INV}.json"
    data = json.loads(path.read_text())
    data["corners"][corner_name] = grid_entry(checks)
    path.write_text(json.dumps(data))
    return path


FINISHED = [{"check": 0, "size": [3, 3], "misses": 2, "worst": 1.5}, {"check": 1, "size": [4, 3], "misses": 0, "worst": 0}]
EXHAUSTED = [{"check": 6, "size": [9, 9], "misses": 2, "worst": 1.2, "left": ["A cell_rise cell (1, 2) 1.2",
                                                                               "A cell_fall cell (3, 2) 1.05"]}]
STOPPED = [{"check": 0, "size": [3, 3], "misses": 2, "worst": 1.5}]


def test_a_finished_grid_leaves_nothing_and_an_exhausted_one_its_centres(project):
    inverter = cells.load([INV])[0]
    corner = corners.parse("ff_100C_1v95")
    write_grid_file(project, corner.name, FINISHED)
    assert grids.still_missing(inverter, corner) == []
    write_grid_file(project, corner.name, EXHAUSTED)
    assert grids.still_missing(inverter, corner) == EXHAUSTED[0]["left"]


@pytest.mark.parametrize("checks, message", [
    (STOPPED, "records 2 centre misses in its last check and 0 left, so its refinement stopped before the last "
              "pass; make grids CORNERS=ff_100C_1v95 CELLS=sky130_fd_sc_hd__inv_8 goes on from it"),
    ([{**EXHAUSTED[0], "left": EXHAUSTED[0]["left"][:1]}], "records 2 centre misses in its last check and 1 left"),
    ([], "has no usable checks"),
    ([{"check": 0, "size": [3, 3]}], "has no usable checks"),
    ([{"check": 0, "misses": 1, "left": "A"}], "records 1 centre misses in its last check and 'A' left"),
])
def test_an_unfinished_or_garbled_grid_is_refused(project, checks, message):
    inverter = cells.load([INV])[0]
    write_grid_file(project, "ff_100C_1v95", checks)
    with pytest.raises(grids.GridError, match=f"^cells/grids/{INV}.json: ff_100C_1v95 " + re.escape(message)):
        grids.still_missing(inverter, corners.parse("ff_100C_1v95"))


def test_a_grid_whose_last_check_compared_energy_is_so_read(project):
    inverter = cells.load([INV])[0]
    corner = corners.parse("ff_100C_1v95")
    write_grid_file(project, corner.name, [dict(FINISHED[0], energy=True), FINISHED[1]])
    assert grids.energy_checked(inverter, corner) is False
    write_grid_file(project, corner.name, [FINISHED[0], dict(FINISHED[1], energy=True)])
    assert grids.energy_checked(inverter, corner) is True
    write_grid_file(project, corner.name, [FINISHED[0], dict(FINISHED[1], energy="yes")])
    with pytest.raises(grids.GridError, match=f"^cells/grids/{INV}.json: ff_100C_1v95 records energy = 'yes' "
                                              f"in its last check, not true or false"):
        grids.energy_checked(inverter, corner)


def test_a_grid_refined_on_delay_and_slew_only_stops_the_release(project, monkeypatch):
    monkeypatch.setattr(spice, "run_jobs", no_simulation)
    inverter = cells.load([INV])[0]
    corner = corners.parse("ff_100C_1v95")
    write_grid_file(project, corner.name, FINISHED)
    with pytest.raises(release.ReleaseError, match=re.escape(
            f"cells/grids/{INV}.json: the last check of the ff_100C_1v95 grid compared delay and slew only; "
            f"make grids CORNERS=ff_100C_1v95 CELLS={INV} checks its energy tables")):
        release.plan([inverter], [corner])
    write_grid_file(project, corner.name, [FINISHED[0], dict(FINISHED[1], energy=True)])
    assert release.plan([inverter], [corner])[0][:3] == ("ff_100C_1v95", INV, (3, 3))


# PLAN

def no_simulation(*arguments, **keywords):
    raise AssertionError("a simulation ran")


def test_a_corner_without_grids_stops_the_release_before_any_simulation(project, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run_jobs", no_simulation)
    for path in (project / "cells" / "grids").glob("*.json"):
        data = json.loads(path.read_text())
        for corner_name in RELEASE_CORNERS[2:] + (["ss_100C_1v60"] if path.stem == INV else []):
            data["corners"].pop(corner_name, None)
        path.write_text(json.dumps(data))
    status = cli.main(["--root", str(project), "release", "--plan"])
    error = capsys.readouterr().err
    assert status == 1
    assert f"ss_100C_1v60: cells/grids/ holds no grid of {INV} at this corner; make grids CORNERS=ss_100C_1v60 " \
           f"refines it from the kit's grids" in error
    for corner_name in RELEASE_CORNERS[2:]:
        assert f"make grids CORNERS={corner_name} refines them" in error
    assert "tt_025C_1v80:" not in error


def test_plan_counts_two_transients_a_point_of_each_side_state(project):
    """Hand count: inv_8 has one input and one side state, so a grid of n slews and m loads
    gives 2 n m transients."""
    inverter = cells.load([INV])[0]
    corner = corners.parse("tt_025C_1v80")
    grid = grids.read_grid(inverter, corner)
    rows = release.plan([inverter], [corner])
    assert rows == [("tt_025C_1v80", INV, (len(grid["index_1"]), len(grid["index_2"])),
                     2 * len(grid["index_1"]) * len(grid["index_2"]), [])]


# SIGNOFF'S REPORT

def arc_item(name, table, low, high=None):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": [low, high if high is not None else low]}


@pytest.mark.parametrize("table, low, high, ratio", [
    (105.0, 100.0, None, 1.0),          # 5% of 100 ps
    (105.06, 100.0, None, 1.012),       # just past
    (95.0, 100.0, None, 1.0),
    (21.0, 20.0, None, 0.5),            # the 2 ps floor
    (150.0, 140.0, 160.0, 0.0),         # within the side states' range
    (170.0, 140.0, 160.0, 10.0 / 8.0),
    (130.0, 140.0, 160.0, 10.0 / 7.0),
])
def test_arc_ratio_is_the_distance_from_ngspice_over_the_bound(table, low, high, ratio):
    assert release.arc_ratio(arc_item("x", table, low, high)) == pytest.approx(ratio, rel=1e-3)


def test_worst_arc_picks_the_largest_on_the_grid_and_between_points_apart():
    small = arc_item("c/ff_100C_1v95/delay/A-Y/fall", 101.0, 100.0)
    large = arc_item("c/ff_100C_1v95/slew/A-Y/rise", 104.0, 100.0)
    between = arc_item("c/ff_100C_1v95/delay/A-Y/fall/between", 102.0, 100.0)
    other = arc_item("c/tt_025C_1v80/delay/A-Y/fall", 150.0, 100.0)
    energy = {"name": "c/ff_100C_1v95/energy/A", "status": "pass", "text": "x"}
    for items in ([small, large, between, other, energy], [energy, other, between, large, small]):
        worst = release.worst_arcs({"checks": {"arcs": {"items": items}}}, "ff_100C_1v95")
        assert worst["grid"] == (pytest.approx(0.8), large["name"])
        assert worst["between"] == (pytest.approx(0.4), between["name"])
    assert release.worst_arcs({"checks": {}}, "ff_100C_1v95") == {}
    with pytest.raises(release.ReleaseError, match="gives no table_ps"):
        release.worst_arcs({"checks": {"arcs": {"items": [{"name": "c/ff_100C_1v95/delay/A-Y/fall"}]}}},
                           "ff_100C_1v95")


def report_file(project, **changes):
    report = {"name": "ufleak_release", "verdict": "PASS", "release": True, "checks": {}, "inputs": {},
              "figures": {}, **changes}
    path = project / release.SIGNOFF_REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report))
    return path


def test_signoff_report_is_read_whole_or_refused(project):
    with pytest.raises(release.ReleaseError, match="no signoff report; signoff run signoff/ufleak_release.toml"):
        release.read_signoff()
    report_file(project)
    assert release.read_signoff()["verdict"] == "PASS"
    report_file(project, name="ufleak")
    with pytest.raises(release.ReleaseError, match="a report of 'ufleak', not of ufleak_release"):
        release.read_signoff()
    (project / release.SIGNOFF_REPORT).write_text('{"verdict": "PASS"')
    with pytest.raises(release.ReleaseError, match="not a signoff report"):
        release.read_signoff()
    (project / release.SIGNOFF_REPORT).write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(release.ReleaseError, match="not a signoff report"):
        release.read_signoff()


def test_signoff_misses_name_the_corner_to_leave_out():
    report = {"checks": {
        "reference": {"items": [{"name": "ff_100C_1v95/plain", "status": "fail", "text": "31 %"},
                                {"name": "tt_025C_1v80/plain", "status": "pass"}]},
        "arcs": {"items": [arc_item("c/ss_n40C_1v60/delay/A-Y/fall", 120.0, 100.0) | {"status": "fail",
                                                                                    "text": "20% off"}]}}}
    found = release.signoff_misses(report)
    assert len(found) == 2
    assert found[0].startswith("ff_100C_1v95: signoff reference ff_100C_1v95/plain fails (31 %)")
    assert found[1].startswith("ss_n40C_1v60: signoff arcs c/ss_n40C_1v60/delay/A-Y/fall fails (20% off)")


# RELEASE CONFIGURATION

def test_release_configuration_names_every_listed_corner_once():
    config = release.read_config()
    assert list(config) == RELEASE_CORNERS
    assert [paths.relative(library) for library in config.values()] == \
        [f"build/lib/ufleak__{name}.lib" for name in RELEASE_CORNERS]


@pytest.mark.parametrize("old, new, message", [
    ('lib = ["build/lib/ufleak__ff_100C_1v95.lib"]', 'lib = ["a.lib", "b.lib"]', "one merged library or none"),
    ('name = "ff_100C_1v95"', 'name = "tt_025C_1v80"', "'tt_025C_1v80' is missing or given twice"),
    ('[library]', '[library', "ufleak_release.toml: "),
])
def test_garbled_release_configuration_is_refused(project, old, new, message):
    path = project / "signoff" / "ufleak_release.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(release.ReleaseError, match=message):
        release.read_config()


def test_a_dropped_lib_leaves_its_corner_out_and_holds_the_release(project):
    path = project / "signoff" / "ufleak_release.toml"
    path.write_text(path.read_text().replace('lib = ["build/lib/ufleak__ff_100C_1v95.lib"]\n', ""))
    config = release.read_config()
    assert config["ff_100C_1v95"] is None
    report = report_file(project).read_text()
    found = release.problems_of(corners.read(project / "conditions" / "corners.txt", release=True), config,
                                json.loads(report))
    assert "ff_100C_1v95 is left out of the release: its lib is dropped in signoff/ufleak_release.toml" in found
    assert "build/lib/ufleak__tt_025C_1v80.lib: not built" in found


def test_a_library_that_signoff_did_not_judge_holds_the_release(project, monkeypatch):
    library = project / "build" / "lib" / "ufleak__tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    monkeypatch.setattr(release.records, "stale", lambda path: None)
    tt = [corners.parse("tt_025C_1v80")]
    config = {"tt_025C_1v80": library}
    judged = {"build/lib/ufleak__tt_025C_1v80.lib": release.sha256(library)}
    assert release.problems_of(tt, config, {"release": True, "inputs": judged}) == []
    assert release.problems_of(tt, config, {"release": False, "inputs": judged}) == \
        [f"{release.SIGNOFF_REPORT} was not a --release run"]
    library.write_text("library (y) { }\n")
    assert release.problems_of(tt, config, {"release": True, "inputs": judged}) == \
        ["build/lib/ufleak__tt_025C_1v80.lib is not the file that signoff judged"]
    assert release.problems_of(tt, {**config, "ff_100C_1v95": library}, {"release": True, "inputs": judged})[0] == \
        "signoff/ufleak_release.toml has corners tt_025C_1v80, ff_100C_1v95, conditions/corners.txt lists tt_025C_1v80"


# PATHS AT EVERY CORNER

def test_a_release_times_each_case_at_every_corner_where_its_set_is_built():
    every = timedpaths.read_cases(cells.load())
    sets = corners.library_sets(cells.load())
    listed = corners.read(ROOT / "conditions" / "corners.txt", release=True)
    own = timedpaths.case_corners(every, listed, sets)
    assert [(case.name, corner.name) for case, corner in own] == \
        [("chain_hot", "ss_100C_1v60"), ("chain_tt", "tt_025C_1v80"), ("select_tt", "tt_025C_1v80")]
    released = timedpaths.case_corners(every, listed, sets, every_corner=True)
    assert [(case.name, corner.name) for case, corner in released] == \
        [("chain_hot", "ss_100C_1v60")] + [(name, corner) for name in ("chain_tt", "select_tt")
                                           for corner in RELEASE_CORNERS]
    hot = timedpaths.case_corners(every, listed, sets, ["ufleak_hot"], every_corner=True)
    assert [(case.name, corner.name) for case, corner in hot] == [("chain_hot", "ss_100C_1v60")]
    folders = {timedpaths.case_folder(case, corner).name for case, corner in released}
    assert {"chain_tt", "chain_tt__ff_100C_1v95", "select_tt__ss_n40C_1v60", "chain_hot"} <= folders


def test_worst_path_error_keeps_the_largest_magnitude_in_either_order(tmp_path):
    library = tmp_path / "x.lib"
    library.write_text("library (x) { }\n")
    case = type("Case", (), {"name": "chain_tt"})()
    corner = corners.parse("ff_100C_1v95")
    first = [("in rise to out rise", "with SPEF", 1e-10, 1e-10, -4.2), ("in fall to out fall", "with SPEF", 1, 1, 3.9)]
    second = [("in rise to out rise", "without SPEF", 1, 1, 2.0), ("in fall to out fall", "without SPEF", 1, 1, -2.5)]
    for rows in (first + second, list(reversed(first + second))):
        worst = {}
        timedpaths.worst_errors(worst, case, corner, library, rows)
        entry = worst["ff_100C_1v95"]
        assert entry["with SPEF"] == {"percent": -4.2, "run": "chain_tt in rise to out rise"}
        assert entry["without SPEF"] == {"percent": -2.5, "run": "chain_tt in fall to out fall"}
        assert entry["libraries"] == {paths.relative(library): release.sha256(library)}


# COLLECTION

CHECKS_PASS = ("# Own checks\n\n| check | item | figure | verdict |\n|---|---|---|---|\n"
               "| record tt_025C_1v80 | ufleak__tt_025C_1v80 | made from the inputs as they are | pass |\n"
               "| kit leakage sky130_fd_sc_hd__o22ai_1 tt_025C_1v80 | A1&A2&B1&B2 | ratio 17.1 | "
               "listed miss (signoff/pending) |\n")


def test_own_checks_hold_the_release_unless_the_report_covers_every_corner_and_passes(project):
    tt, ff = corners.parse("tt_025C_1v80"), corners.parse("ff_100C_1v95")
    report = project / "build" / "reports" / "checks.md"
    assert release.own_checks([tt]) == ["build/reports/checks.md is missing, so make check RELEASE=1 did not finish"]
    report.parent.mkdir(parents=True)
    report.write_text(CHECKS_PASS)
    assert release.own_checks([tt]) == []
    assert release.own_checks([tt, ff]) == ["build/reports/checks.md holds no record check of ff_100C_1v95, so it "
                                            "is not a report of the release's corners"]
    report.write_text(CHECKS_PASS + "| rough ufl_ebuf_1 tt_025C_1v80 | disable | 7.1% | FAIL |\n")
    assert release.own_checks([tt]) == ["1 own checks fail in build/reports/checks.md, the first rough ufl_ebuf_1 "
                                        "tt_025C_1v80 disable"]

def test_collection_cuts_only_a_clean_release_and_lists_every_file(project, monkeypatch, capsys):
    tt = corners.parse("tt_025C_1v80")
    library = project / "build" / "lib" / "ufleak__tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    library.with_suffix(".vt.md").write_text("# VT\n")
    (project / "build" / "reports").mkdir()
    (project / "build" / "reports" / "checks.md").write_text(CHECKS_PASS)
    (project / "signoff" / "ufleak_release.toml").write_text(
        '[[corner]]\nname = "tt_025C_1v80"\nlib = ["build/lib/ufleak__tt_025C_1v80.lib"]\n')
    report_file(project, inputs={"build/lib/ufleak__tt_025C_1v80.lib": release.sha256(library)})
    monkeypatch.setattr(release, "plan", lambda cells, corners: [("tt_025C_1v80", INV, (2, 2), 8, [])])
    monkeypatch.setattr(release.records, "stale", lambda path: None)
    figures = {"cells": [INV], "arcs": 1, "unseen": 0.5, "median": 9.17, "with SPEF": None,
               "without SPEF": {"percent": -3.0, "run": "chain_tt in rise"}, "signoff": {}}
    monkeypatch.setattr(release, "corner_figures", lambda *arguments: figures)
    (project / "signoff" / "pending").write_text("# none\n")

    assert release.collect([], [tt]) == 0
    out = project / "build" / "release"
    listed = (out / "SHA256SUMS").read_text().splitlines()
    files = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file() and path.name != "SHA256SUMS")
    assert sorted(line.split("  ")[1] for line in listed) == files
    assert "lib/ufleak__tt_025C_1v80.lib" in files and "lib/ufleak__tt_025C_1v80.vt.md" in files
    assert "reports/checks.md" in files and "reports/signoff_report.json" in files and "release.md" in files
    for line in listed:
        digest, name = line.split("  ")
        assert digest == release.sha256(out / name)
    assert "release: cut" in capsys.readouterr().out
    text = (out / "release.md").read_text()
    assert "| tt_025C_1v80 | 1 | 1 | 2x2 | 8 | 0.500 (tt) | 9.17% | no path case | -3.0% (chain_tt in rise) |" in text

    (project / "signoff" / "pending").write_text("plan:kit:x  not built yet\n")
    assert release.collect([], [tt]) == 1
    assert "release: not cut (1 reasons above)" in capsys.readouterr().out
    assert "- signoff/pending: plan:kit:x" in (out / "release.md").read_text()

    (project / "signoff" / "pending").write_text("# none\n")
    report_file(project, verdict="FAIL", inputs={"build/lib/ufleak__tt_025C_1v80.lib": release.sha256(library)})
    assert release.collect([], [tt]) == 1
    assert "- signoff's verdict is FAIL" in (out / "release.md").read_text()


def test_path_figures_of_a_changed_library_are_refused(project):
    library = project / "build" / "lib" / "ufleak__ff_100C_1v95.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    worst = {}
    rows = [("in rise to out rise", "with SPEF", 1, 1, 2.5)]
    timedpaths.worst_errors(worst, type("Case", (), {"name": "chain_tt"})(), corners.parse("ff_100C_1v95"), library, rows)
    assert release.timed_paths(worst, "ff_100C_1v95")["with SPEF"]["percent"] == 2.5
    assert release.timed_paths(worst, "tt_025C_1v80") == {}
    library.write_text("library (y) { }\n")
    with pytest.raises(release.ReleaseError, match="build/lib/ufleak__ff_100C_1v95.lib changed since the paths"):
        release.timed_paths(worst, "ff_100C_1v95")
    library.unlink()
    with pytest.raises(release.ReleaseError, match="changed since the paths were timed"):
        release.timed_paths(worst, "ff_100C_1v95")


def test_a_cell_whose_grid_still_misses_is_left_out_of_its_corner(project):
    inverter = cells.load([INV])[0]
    corner = corners.parse("ff_100C_1v95")
    write_grid_file(project, corner.name, FINISHED)
    assert lib.left_out(inverter, corner, {}) is None
    assert lib.left_out(inverter, corner, {(INV, "ff"): 1.25}) == "its ff surface misses unseen points by 1.25 of the bound"
    write_grid_file(project, corner.name, EXHAUSTED)
    assert lib.left_out(inverter, corner, {}) == ("its committed grid still misses 2 grid-cell centres after the "
                                                  "last refinement pass (A cell_rise cell (1, 2) 1.2)")
    write_grid_file(project, corner.name, STOPPED)
    with pytest.raises(grids.GridError, match="stopped before the last pass"):
        lib.left_out(inverter, corner, {})


def test_a_case_timed_at_each_corner_runs_in_a_folder_of_its_own():
    """In the first make release, chain_tt at six corners shared build/runs/paths/chain_tt and a job found
    its deck gone."""
    from ufleak import kitlib, pathdeck
    every = timedpaths.read_cases(cells.load())
    chain = [case for case in every if case.name == "chain_tt"][0]
    names = set()
    for corner in corners.read(ROOT / "conditions" / "corners.txt", release=True):
        header = kitlib.read_header(kitlib.nearest_shipped(corner))
        job = pathdeck.job(chain, cells.load(), corner, header)
        names.add(job.name)
        assert job.name == "paths/chain_tt" if corner.name == chain.corner else job.name == f"paths/chain_tt__{corner.name}"
    assert len(names) == 6
