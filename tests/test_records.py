import json
import math
import shutil

import pytest

from conftest import ROOT
from ufleak import cells, check, cli, corners, deck, lib, liberty, paths, records, surface, validate

TT = corners.Corner("tt_025C_1v80", "tt", 25.0, 1.8)
SAMPLE = ROOT / "lib" / "ufleak__tt_025C_1v80.lib"
SVT = "ufl_nand3_svt_1"


def per_cell_library(corner, name, record):
    """A one-cell library cut from the committed sample, with a record."""
    head, groups = liberty._split(SAMPLE)
    head = records.strip_liberty(head)
    text = head.replace(liberty.GENERATED + "\n", liberty.GENERATED + "\n" + records.liberty_comment(record)
                        + "\n", 1) + dict(groups)[name] + "}\n"
    path = records.cell_library_path(corner.name, name)
    paths.write_text(path, text)
    return path


def write_cell_libraries(corner):
    for cell in cells.load():
        per_cell_library(corner, cell.name, records.make({**records.cell_sources(cell),
                                                          **records.probability_source(cell)}))


# DIGESTS AND RECORD TEXT

def test_digest_ignores_key_order_and_sees_values():
    assert records.digest({"A": 0.9, "B": 0.5}) == records.digest({"B": 0.5, "A": 0.9})
    assert records.digest({"A": 0.9, "B": 0.5}) != records.digest({"A": 0.5, "B": 0.9})
    assert records.digest("text") == records.digest(b"text")


def test_record_names_files_by_project_path_never_absolute(project):
    path = project / "build" / "fit" / "tt" / "x.json"
    paths.write_text(path, "{}")
    record = records.make({"set ufleak": "0" * 64}, [path])
    assert list(record["reads"]) == ["build/fit/tt/x.json"]
    assert str(project) not in json.dumps(record)


def test_liberty_record_round_trip(project):
    record = records.make({"probabilities a": "1" * 64, "set ufleak": "2" * 64})
    record["reads"]["build/lib/tt/a.lib"] = "3" * 64
    path = project / "x.lib"
    path.write_text(liberty.GENERATED + "\n" + records.liberty_comment(record) + "\nlibrary (x) {\n}\n")
    assert records.read(path) == record
    assert records.strip_liberty(path.read_text()) == liberty.GENERATED + "\nlibrary (x) {\n}\n"


@pytest.mark.parametrize("body, message", [
    ("library (x) {\n}\n", "no record"),
    (records.LIBERTY_START + "\n * source set ufleak = 12ab\n */\n", "x.lib:3: .* is not a record line"),
    (records.LIBERTY_START + "\n * source set ufleak = " + "a" * 64 + "\n", "has no end"),
])
def test_garbled_liberty_records_fail(project, body, message):
    path = project / "x.lib"
    path.write_text(liberty.GENERATED + "\n" + body)
    with pytest.raises(records.StaleError, match=message):
        records.read(path)


@pytest.mark.parametrize("text, message", [
    ('{"cell": "x"}', "no record"),
    ('{"cell": "x", "made_from": {"sources": {}}}', "no record"),
    ('{"cell": ', "x.json:1: not JSON"),
])
def test_results_without_a_good_record_fail(project, text, message):
    path = project / "x.json"
    path.write_text(text)
    with pytest.raises(records.StaleError, match=message):
        records.read(path)
    with pytest.raises(records.StaleError, match="is missing"):
        records.read(project / "build" / "fit" / "tt" / "none.json")


# STALE INPUTS

def chain(project):
    """leakage, then fit reading it, both of the svt cell, as the flow writes them."""
    cell = cells.load([SVT])[0]
    leakage_path = records.leakage_path("tt", SVT)
    records.write_json(leakage_path, {"cell": SVT, "points": []}, records.make(records.cell_sources(cell)))
    fit_path = records.fit_path("tt", SVT)
    records.write_json(fit_path, {"cell": SVT, "bands": []},
                    records.make(records.cell_sources(cell), [leakage_path]))
    return leakage_path, fit_path


def test_a_fresh_chain_is_read(project):
    _, fit_path = chain(project)
    assert records.read_json(fit_path)["cell"] == SVT


def test_changed_netlist_refuses_the_old_fit(project):
    """Review case 1: make leakage fails on a changed netlist, and lib must not run from the old fit."""
    _, fit_path = chain(project)
    netlist = project / "cells" / f"{SVT}.spice"
    netlist.write_text(netlist.read_text().replace("w=1e+06u", "w=1.1e+06u", 1))
    with pytest.raises(records.StaleError, match=f"another netlist {SVT} than today's; run make fit"):
        records.read_json(fit_path)


def test_changed_leakage_deck_template_refuses_the_old_result(project, tmp_path, monkeypatch):
    """A leakage result simulated from other decks, such as the braced lengths of R5-7, is stale."""
    cell = cells.load([SVT])[0]
    templates = tmp_path / "decks"
    shutil.copytree(deck.DECKS, templates)
    monkeypatch.setattr(deck, "DECKS", templates)
    leakage_path = records.leakage_path("tt", SVT)
    records.write_json(leakage_path, {"cell": SVT, "points": []},
                       records.make({**records.cell_sources(cell), **records.deck_source("leakage")}))
    assert records.read_json(leakage_path)["cell"] == SVT
    (templates / "timing.sp").write_text("* a template of another step\n")
    assert records.read_json(leakage_path)["cell"] == SVT
    copy = templates / "leakage_copy.sp"
    copy.write_text(copy.read_text().replace("$k", "$k (changed)"))
    with pytest.raises(records.StaleError, match="another decks leakage than today.s; run make leakage"):
        records.read_json(leakage_path)


def test_rewritten_leakage_result_refuses_the_fit_that_read_the_old_one(project):
    leakage_path, fit_path = chain(project)
    data = json.loads(leakage_path.read_text())
    data["points"] = [{"vdd": 1.8}]
    leakage_path.write_text(json.dumps(data))
    with pytest.raises(records.StaleError, match=f"another build/leakage/tt/{SVT}.json than today's"):
        records.read_json(fit_path)
    leakage_path.unlink()
    with pytest.raises(records.StaleError, match="which is missing; run make leakage"):
        records.read_json(fit_path)


def test_a_cell_gone_from_the_list_refuses_its_results(project):
    _, fit_path = chain(project)
    cell_list = project / "cells" / "cells.toml"
    cell_list.write_text(cell_list.read_text().replace(f"[{SVT}]", "[ufl_nand3_other_1]"))
    with pytest.raises(records.StaleError, match="no longer exists"):
        records.read_json(fit_path)


def test_changed_probability_refuses_and_removes_every_library_holding_the_cell(project, capsys):
    """Review case 1: a probability changed after make lib; check fails, and lib first removes the stale files."""
    ss = corners.Corner("ss_100C_1v60", "ss", 100.0, 1.6)
    write_cell_libraries(TT)
    sets = corners.library_sets(cells.load())
    lib.merge_sets(TT, sets, [])
    merged = records.library_path(TT.name)
    assert records.stale(merged) is None
    assert not records.library_path(ss.name, "ufleak_hot").exists()
    probabilities = project / "conditions" / "state_probability.toml"
    text = probabilities.read_text()
    probabilities.write_text(text.replace(f"[{SVT}]\nA = 0.9", f"[{SVT}]\nA = 0.3"))
    assert f"another probabilities {SVT}" in records.stale(merged)
    assert check.run_checks(cells.load(), [TT]) == 1
    assert "FAIL  record tt_025C_1v80" in capsys.readouterr().out
    lib.remove_stale_libraries()
    assert not merged.exists() and not records.cell_library_path(TT.name, SVT).exists()
    assert records.cell_library_path(TT.name, "sky130_fd_sc_hd__nand3_1").exists()


# NARROWED LIBRARY BUILDS

def test_narrowed_merge_keeps_every_member_of_each_set(project):
    """Review case 4 (R3-5): make lib CELLS=ufl_nand3_svt_1 must not shrink the full library."""
    write_cell_libraries(TT)
    sets = corners.library_sets(cells.load())
    lib.merge_sets(TT, sets, [SVT])
    written = liberty.read_leakage(records.library_path(TT.name))
    assert sorted(written["cells"]) == sorted(cell.name for cell in cells.load())
    assert not records.library_path(TT.name, "ufleak_hot").exists()


def test_narrowed_merge_leaves_out_a_set_with_an_unbuilt_member_and_says_how_to_build_it(project, capsys):
    """Review case 6 of the second review: make lib CELLS=ufl_nand3_svt_1 on a fresh clone exits 0."""
    write_cell_libraries(TT)
    records.cell_library_path(TT.name, "sky130_fd_sc_hd__inv_8").unlink()
    assert lib.merge_sets(TT, corners.library_sets(cells.load()), [SVT]) == []
    assert not records.library_path(TT.name).exists()
    assert ('lib: ufleak__tt_025C_1v80 not merged: sky130_fd_sc_hd__inv_8 has no Liberty at tt_025C_1v80 yet; '
            'make lib CORNERS=tt_025C_1v80 CELLS="sky130_fd_sc_hd__inv_8" builds it') in capsys.readouterr().out
    records.cell_library_path(TT.name, "sky130_fd_sc_hd__nand3_1").unlink()
    lib.merge_sets(TT, corners.library_sets(cells.load()), [SVT])
    assert "sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__inv_8 have no Liberty" in capsys.readouterr().out
    write_cell_libraries(TT)
    records.cell_library_path(TT.name, "sky130_fd_sc_hd__inv_8").unlink()
    lib.merge_sets(TT, corners.library_sets(cells.load()), ["sky130_fd_sc_hd__inv_8"])
    assert "sky130_fd_sc_hd__inv_8" not in liberty.read_leakage(records.library_path(TT.name))["cells"]


def test_a_chosen_set_merges_alone_and_a_set_absent_at_the_corner_fails_the_check(project, capsys):
    """CI builds only the hot set at ss: the full set's library must stay as it was."""
    write_cell_libraries(TT)
    sets = corners.library_sets(cells.load())
    lib.merge_sets(TT, {"ufleak_hot": sets["ufleak_hot"]}, [])
    assert not records.library_path(TT.name).exists()
    assert check.run_checks(cells.load(), [TT], ["ufleak_hot"]) == 1
    assert "no chosen library set is built at this corner" in (project / "build" / "reports" / "checks.md").read_text()


# NOTHING TO CHECK

def test_empty_corner_list_fails(project):
    """Review case 2: an empty corners.txt made make check pass 0 of 0 checks."""
    (project / "conditions" / "corners.txt").write_text("# no corner\n\n")
    with pytest.raises(corners.CornerError, match="corners.txt: names no corner"):
        cli.selected()


def test_a_check_that_runs_nothing_fails(project, capsys):
    assert check.run_checks([], []) == 1
    assert "no check ran" in capsys.readouterr().err


# NON-FINITE VALIDATION RESULTS

def test_nan_in_a_validation_result_names_file_state_and_point(project, monkeypatch):
    """Review case 5: a NaN read as a miss of the fit; it must name where it is."""
    cell = cells.load([SVT])[0]
    sources = records.make(records.cell_sources(cell))
    records.write_json(records.fit_path("tt", SVT), {"cell": SVT, "bands": []}, sources)
    good = {"VPWR": 1e-12, "VPB": 1e-13, "VGND": 1.1e-12, "VNB": 0.0}
    points = [{"vdd": 1.8, "temp": 25.0, "k": 1.0, "kind": "vertex", "band": 1, "states": {"A&B&C": good}},
              {"vdd": 1.6, "temp": 30.0, "k": 1.0, "kind": "interior", "band": 1,
               "states": {"A&B&C": good, "!A&B&C": dict(good, VPB=math.nan)}}]
    records.write_json(records.validation_path("tt", SVT), {"cell": SVT, "points": points}, sources)
    monkeypatch.setattr(surface, "predict", lambda *args: 1.1e-12)
    with pytest.raises(ValueError, match=rf"build/validation/tt/{SVT}.json: state !A&B&C at point 1 "
                                         r"\(!A&B&C interior 1.6 V 30 C k 1\)"):
        validate.unseen_pairs(SVT, "tt")
    monkeypatch.setattr(surface, "predict", lambda *args: math.nan)
    with pytest.raises(ValueError, match=rf"build/fit/tt/{SVT}.json: the surface of state A&B&C predicts nan"):
        validate.unseen_pairs(SVT, "tt")


# THE RECORDS FIGURE

def test_records_figure_counts_stale_and_missing_libraries(project, capsys):
    from ufleak import cli

    write_cell_libraries(TT)
    lib.merge_sets(TT, corners.library_sets(cells.load()), [])
    merged = "build/lib/ufleak__tt_025C_1v80.lib"
    assert cli.main(["records", "--libs", merged]) == 0
    assert "stale = 0" in capsys.readouterr().out
    probabilities = project / "conditions" / "state_probability.toml"
    probabilities.write_text(probabilities.read_text().replace(f"[{SVT}]\nA = 0.9", f"[{SVT}]\nA = 0.3"))
    assert cli.main(["records", "--libs", merged]) == 0
    assert "stale = 1" in capsys.readouterr().out
    assert cli.main(["records", "--libs", f"{merged} build/lib/none.lib"]) == 0
    output = capsys.readouterr().out
    assert "none.lib is missing" in output and "stale = 2" in output


# SOURCES WITHIN ONE STEP

def test_a_step_reads_each_source_once_and_the_next_step_afresh(project, monkeypatch):
    _, fit_path = chain(project)
    counted = []
    current = records.current
    monkeypatch.setattr(records, "current", lambda name: counted.append(name) or current(name))
    with records.step_sources():
        records.check(fit_path)
        records.check(fit_path)
    assert sorted(counted) == [f"cell {SVT}", f"netlist {SVT}"]
    netlist = project / "cells" / f"{SVT}.spice"
    netlist.write_text(netlist.read_text().replace("w=1e+06u", "w=1.1e+06u", 1))
    assert f"another netlist {SVT}" in records.stale(fit_path)
