import math
from pathlib import Path

import pytest

from ufleak import cells, checks


@pytest.fixture(scope="module")
def nand3():
    return cells.load(["sky130_fd_sc_hd__nand3_1"])[0]


def whens(cell):
    return [state.when for state in cells.states(cell)]


def test_states_once(nand3):
    assert checks.states_once(nand3, whens(nand3)).passed
    assert checks.states_once(nand3, list(reversed(whens(nand3)))).passed


def test_state_missing_twice_or_garbled_fails(nand3):
    names = whens(nand3)
    assert not checks.states_once(nand3, names[1:]).passed
    assert not checks.states_once(nand3, names + [names[0]]).passed
    assert not checks.states_once(nand3, names[:-1] + ["A&B"]).passed
    assert not checks.states_once(nand3, names[:-1] + ["A&B&C&D"]).passed
    assert not checks.states_once(nand3, []).passed


def test_high_impedance_states_counted():
    cell = cells.Cell("t", ["A", "TE"], ["Z"], "A", 1.0, "", [], [], three_state="!TE")
    result = checks.states_once(cell, ["!A&!TE", "!A&TE", "A&TE"])
    assert not result.passed
    assert [row[0] for row in result.failures()] == ["A&!TE (high impedance)"]


def test_weighted_between_least_and_greatest():
    assert checks.weighted_between("c", [1.0, 3.0], 2.0).passed
    assert checks.weighted_between("c", [3.0, 1.0], 1.0).passed
    assert checks.weighted_between("c", [1.0, 3.0], 3.0).passed
    assert not checks.weighted_between("c", [1.0, 3.0], 3.0000001).passed
    assert not checks.weighted_between("c", [3.0, 1.0], 0.9999999).passed
    assert not checks.weighted_between("c", [1.0, 3.0], math.nan).passed
    assert not checks.weighted_between("c", [1.0, math.nan], 2.0).passed
    assert not checks.weighted_between("c", [], 0.0).passed


def point(rails):
    return {"vdd": 1.8, "temp": 25.0, "k": 1.0, "states": {"A": rails}}


def rails(vpwr, vpb, vgnd, vnb):
    return {"VPWR": vpwr, "VPB": vpb, "VGND": vgnd, "VNB": vnb}


def test_balance_percent_and_floor():
    assert checks.supply_balance("x", [point(rails(100e-12, 0, 99.01e-12, 0))]).passed
    assert not checks.supply_balance("x", [point(rails(100e-12, 0, 98.99e-12, 0))]).passed
    assert checks.supply_balance("x", [point(rails(10e-15, 0, 9.01e-15, 0))]).passed
    assert not checks.supply_balance("x", [point(rails(10e-15, 0, 8.98e-15, 0))]).passed


def test_balance_worst_in_both_orders():
    small = point(rails(1e-12, 0, 1e-12, 0))
    large = point(rails(1e-12, 0, 0.995e-12, 0))
    for order in ([small, large], [large, small]):
        result = checks.supply_balance("x", order)
        assert result.rows[-1][1].startswith("0.5 of the bound")


def test_balance_fails_on_nan_missing_and_empty():
    assert not checks.supply_balance("x", [point(rails(math.nan, 0, 1e-12, 0))]).passed
    with pytest.raises(KeyError):
        checks.supply_balance("x", [point({"VPWR": 1e-12, "VGND": 1e-12})])
    assert not checks.supply_balance("x", []).passed


def test_ground_rail_with_no_current_fails():
    """DR-11: a ground rail that reads zero (shorted to node 0) breaks the balance."""
    assert not checks.supply_balance("x", [point(rails(0, 4.5e-12, 0.0, 0.0))]).passed


def test_temperature_limits():
    assert checks.temperature("c", -40).passed and checks.temperature("c", 125).passed
    assert not checks.temperature("c", 125.01).passed
    assert not checks.temperature("c", -40.01).passed
    assert not checks.temperature("c", math.nan).passed


def test_compare_states_bound_and_worst():
    assert checks.compare_states("s", [("a", 100e-12, 104.9e-12)]).passed
    assert not checks.compare_states("s", [("a", 100e-12, 105.1e-12)]).passed
    assert checks.compare_states("s", [("a", 0.1e-12, 1.09e-12)]).passed
    assert not checks.compare_states("s", [("a", 0.1e-12, 1.11e-12)]).passed
    assert not checks.compare_states("s", [("a", math.nan, 1e-12)]).passed
    assert not checks.compare_states("s", []).passed
    pairs = [("a", 100e-12, 102e-12), ("b", 100e-12, 104e-12)]
    assert checks.worst_ratio(pairs) == pytest.approx(0.8)
    assert checks.worst_ratio(list(reversed(pairs))) == pytest.approx(0.8)
    assert checks.worst_ratio([]) == math.inf


# LISTED MISSES

def keyed(name, passed, key="plan:check:kit_leakage:c"):
    result = checks.Result(name, key=key)
    result.add("A", "figure", passed)
    return result


def test_listed_miss_does_not_count_in_either_order():
    rows = [("plan:check:kit_leakage:c", "two states outside a factor of 10")]
    for listed_first in (True, False):
        listed, plain = keyed("listed", False), keyed("plain", False, key="")
        results = [listed, plain] if listed_first else [plain, listed]
        assert checks.mark_listed(results, rows) == [plain]
        assert listed.listed == "two states outside a factor of 10" and plain.listed is None


def test_row_under_which_nothing_fails_fails():
    result = keyed("c", True)
    failed = checks.mark_listed([result], [("plan:check:kit_leakage:c", "reason")])
    assert failed == [result] and result.listed is None
    assert "remove the row" in result.failures()[0][1]


def test_unlisted_or_other_key_still_fails():
    result = keyed("c", False)
    assert checks.mark_listed([result], [("plan:check:kit_leakage:other", "reason")]) == [result]
    assert checks.mark_listed([result], []) == [result]
    unkeyed = keyed("c", False, key="")
    assert checks.mark_listed([unkeyed], [("plan:check:kit_leakage:c", "reason")]) == [unkeyed]


def test_listed_miss_reads_as_listed_in_the_report():
    result = keyed("c", False)
    checks.mark_listed([result], [("plan:check:kit_leakage:c", "reason")])
    assert "listed miss (signoff/pending)" in checks.markdown([result])


def test_listed_miss_printed_as_such_and_counted_apart(tmp_path, capsys):
    from ufleak import check
    rows = [("plan:check:kit_leakage:c", "reason")]
    results = [keyed("listed", False), keyed("good", True, key=""), keyed("bad", False, key="")]
    assert check.conclude(results, rows, "check", "Own checks", tmp_path / "checks.md") == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "check: listed miss  listed (in signoff/pending)"
    assert "check: pass  good" in lines and "check: FAIL  bad" in lines
    assert not any(line.startswith("check: FAIL  listed") for line in lines)
    assert lines[-1].startswith("check: 1 of 3 checks pass and 1 fail as listed misses, report in ")
    assert check.conclude(results[:2], rows, "check", "Own checks", tmp_path / "checks.md") == 0


# SKIPPED CHECKS

SKIP = ("kit leakage", "no checked library holds a cell with kit_reference = true at a corner the kit ships a "
                       "Liberty for")
LIBRARIES = Path(__file__).resolve().parent.parent / "lib"
CASES = Path(__file__).resolve().parent / "cases"


def test_kit_leakage_skip_at_every_shipped_corner_in_either_order():
    from ufleak import check
    from ufleak.corners import Corner
    tt = (Corner("tt_025C_1v80", "tt", 25.0, 1.8), "ufleak", LIBRARIES / "ufleak__tt_025C_1v80.lib")
    ss = (Corner("ss_100C_1v60", "ss", 100.0, 1.6), "ufleak_hot", LIBRARIES / "ufleak_hot__ss_100C_1v60.lib")
    tt_other = (tt[0], "ufleak_hot", CASES / "one_cell.lib")
    assert check.kit_leakage_skip([ss, tt]) == []
    assert check.kit_leakage_skip([tt, ss]) == []
    assert check.kit_leakage_skip([ss]) == []
    assert check.kit_leakage_skip([tt_other, tt]) == []
    assert check.kit_leakage_skip([tt, tt_other]) == []
    assert check.kit_leakage_skip([tt_other]) == [SKIP]
    assert check.kit_leakage_skip([]) == [SKIP]
    assert check.kit_leakage_skip([ss, tt], cells.load(["ufl_nand3_svt_1"])) == [
        ("kit leakage", "no chosen cell has kit_reference = true")]


def test_kit_leakage_skip_where_the_kit_ships_no_liberty(tmp_path, monkeypatch):
    from ufleak import check, paths
    from ufleak.corners import Corner
    prefix = "sky130_fd_sc_hd__"
    (tmp_path / f"{prefix}tt_025C_1v80.lib").symlink_to(paths.kit_liberty_dir() / f"{prefix}tt_025C_1v80.lib")
    monkeypatch.setattr(paths, "kit_liberty_dir", lambda pdk=None: tmp_path)
    tt = (Corner("tt_025C_1v80", "tt", 25.0, 1.8), "ufleak", LIBRARIES / "ufleak__tt_025C_1v80.lib")
    ss = (Corner("ss_100C_1v60", "ss", 100.0, 1.6), "ufleak_hot", LIBRARIES / "ufleak_hot__ss_100C_1v60.lib")
    reason = f"the kit ships no Liberty at ss_100C_1v60 ({prefix}ss_100C_1v60.lib is not in {tmp_path})"
    assert check.kit_leakage_skip([ss, tt]) == [("kit leakage ss_100C_1v60", reason)]
    assert check.kit_leakage_skip([tt, ss]) == [("kit leakage ss_100C_1v60", reason)]
    assert check.kit_leakage_skip([ss]) == [(SKIP[0], f"{SKIP[1]}, and the kit ships none at ss_100C_1v60")]
    tt_other = (tt[0], "ufleak_hot", CASES / "one_cell.lib")
    assert check.kit_leakage_skip([ss, tt_other]) == [(SKIP[0], f"{SKIP[1]}, and the kit ships none at ss_100C_1v60")]


def test_skip_written_to_the_report_and_leaves_the_exit_status(tmp_path, capsys):
    from ufleak import check
    report = tmp_path / "checks.md"
    for passed, status in ((True, 0), (False, 1)):
        assert check.conclude([keyed("c", passed, key="")], [], "check", "Own checks", report, [SKIP]) == status
        text = report.read_text()
        assert "## Skipped" in text and f"| {SKIP[0]} | {SKIP[1]} |" in text
        assert text.count("| pass |") == passed and text.count("| FAIL |") == (not passed)
        summary = capsys.readouterr().out.splitlines()[-1]
        assert summary.startswith(f"check: {int(passed)} of 1 checks pass and 0 fail as listed misses, "
                                  "1 skipped (kit leakage), report in ")
    assert check.conclude([keyed("c", True, key="")], [], "check", "Own checks", report) == 0
    assert "Skipped" not in report.read_text()
    assert check.conclude([], [], "check", "Own checks", report, [SKIP]) == 1


# OUTPUT CAPACITANCE LEFT OUT

def test_three_state_output_left_without_capacitance_must_be_listed(tmp_path):
    from ufleak import cells as cellmod, check
    from ufleak.corners import Corner
    library = Path(__file__).resolve().parent.parent / "lib" / "ufleak__tt_025C_1v80.lib"
    ebuf = cellmod.load(["ufl_ebuf_1"])
    fresh = [(Corner("tt_025C_1v80", "tt", 25.0, 1.8), "ufleak", library, ["ufl_ebuf_1"])]
    key = "plan:liberty:ufl_ebuf_1/Z/capacitance"
    [unlisted] = check.own_capacitance_left_out(ebuf, fresh, [])
    assert not unlisted.passed and key in unlisted.rows[0][1]
    [listed] = check.own_capacitance_left_out(ebuf, fresh, [(key, "left out")])
    assert listed.passed
    text = library.read_text()
    written = text.replace('three_state : "!TE";', 'three_state : "!TE";\n            capacitance : 0.0015;', 1)
    copy = tmp_path / "written.lib"
    copy.write_text(written)
    assert check.own_capacitance_left_out(ebuf, [(fresh[0][0], "ufleak", copy, ["ufl_ebuf_1"])], []) == []


def test_garbled_library_stops_the_left_out_check_naming_its_line(tmp_path):
    from ufleak import cells as cellmod, check
    from ufleak.corners import Corner
    library = Path(__file__).resolve().parent.parent / "lib" / "ufleak__tt_025C_1v80.lib"
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library.read_text().replace("capacitance : ", "capacitance : (", 1))
    fresh = [(Corner("tt_025C_1v80", "tt", 25.0, 1.8), "ufleak", garbled, ["ufl_ebuf_1"])]
    with pytest.raises(ValueError, match=r"garbled.lib:\d+"):
        check.own_capacitance_left_out(cellmod.load(["ufl_ebuf_1"]), fresh, [])
