import math
import shutil

import pytest

from conftest import CASES, ROOT
from ufleak import cells, check, corners, kitleakage, kitlib


@pytest.fixture(scope="module")
def nand3():
    return cells.load(["sky130_fd_sc_hd__nand3_1"])[0]


def test_kit_nand3_all_high_reads_as_picowatts():
    """R3-3: the entry 0.0072118 in units of 1nW is 7.21 pW, not 7.21 nW."""
    states = kitleakage.kit_states("sky130_fd_sc_hd__nand3_1")
    assert states["A&B&C"] == pytest.approx(7.2118e-12)
    assert states["!A&B&C"] == pytest.approx(0.3124e-12)
    assert len(states) == 8


def test_leakage_unit_is_read_from_the_header(tmp_path):
    text = (CASES / "one_cell.lib").read_text()
    assert kitlib.cell_leakage(CASES / "one_cell.lib", "ufl_case_inv") == pytest.approx({"!A": 1.5e-12, "A": 4.5e-12})
    path = tmp_path / "one_cell.lib"
    path.write_text(text.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";'))
    assert kitlib.cell_leakage(path, "ufl_case_inv") == pytest.approx({"!A": 1.5e-15, "A": 4.5e-15})


@pytest.mark.parametrize("old, new, message", [
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";', r"one_cell.lib:7: .*not a power unit"),
    ('leakage_power_unit : "1nW";', "", r"no leakage_power_unit"),
    ("value : 0.0045;", "value : 0.00x45;", r"one_cell.lib:51: value '0.00x45' is not a number"),
    ('            when : "A";\n', "", r"one_cell.lib:50: leakage_power without when"),
    ('when : "A";', 'when : "!A";', r"one_cell.lib:50: ufl_case_inv has a second leakage_power when !A"),
])
def test_garbled_kit_leakage_names_its_line(tmp_path, old, new, message):
    text = (CASES / "one_cell.lib").read_text()
    assert old in text
    path = tmp_path / "one_cell.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        kitlib.cell_leakage(path, "ufl_case_inv")


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(ValueError, match="no cell ufl_nand3_svt_1"):
        kitleakage.kit_states("ufl_nand3_svt_1")


def test_states_match_by_vector_in_any_order(nand3):
    kit = kitleakage.kit_states(nand3.name)
    ours = {"C&B&A" if when == "A&B&C" else when: 2 * watts for when, watts in kit.items()}
    rows = kitleakage.pairs(nand3, ours, kit)
    assert len(rows) == 8
    assert all(ours_value == pytest.approx(2 * kit_value) for _, ours_value, kit_value in rows)
    assert kitleakage.check(nand3.name, rows).passed


def test_garbled_or_repeated_state_is_refused(nand3):
    kit = kitleakage.kit_states(nand3.name)
    with pytest.raises(ValueError, match="is not a full vector"):
        kitleakage.pairs(nand3, {**kit, "A&B": 1e-12}, kit)
    with pytest.raises(ValueError, match="gives the state of C&B&A twice"):
        kitleakage.pairs(nand3, {**kit, "C&B&A": 1e-12}, kit)


def test_missing_state_fails(nand3):
    kit = kitleakage.kit_states(nand3.name)
    ours = dict(kit)
    del ours["A&B&C"]
    result = kitleakage.check(nand3.name, kitleakage.pairs(nand3, ours, kit))
    assert [row[0] for row in result.failures()] == ["A&B&C"]


@pytest.mark.parametrize("ratio, passed", [(9.99, True), (10.01, False), (1 / 9.99, True), (1 / 10.01, False),
                                           (1.0, True), (math.nan, False), (0.0, False), (-1.0, False)])
def test_factor_ten_either_way(ratio, passed):
    assert kitleakage.check("c", [("A", ratio * 2e-12, 2e-12)]).passed is passed


def test_zero_or_nan_kit_value_fails():
    assert not kitleakage.check("c", [("A", 1e-12, 0.0)]).passed
    assert not kitleakage.check("c", [("A", 1e-12, math.nan)]).passed
    assert not kitleakage.check("c", []).passed


def test_one_failing_state_fails_the_cell_in_either_order():
    good, bad = ("A", 2e-12, 1e-12), ("!A", 2e-10, 1e-12)
    for rows in ([good, bad], [bad, good]):
        result = kitleakage.check("c", rows)
        assert not result.passed and [row[0] for row in result.failures()] == ["!A"]


def test_kit_leakage_without_the_vt_result_fails(project):
    library = project / "build" / "lib" / "ufleak__tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "ufleak__tt_025C_1v80.lib", library)
    tt = corners.Corner("tt_025C_1v80", "tt", 25.0, 1.8)
    results = check.run_kit_leakage(cells.load(), [(tt, "ufleak", library)])
    assert len(results) == 1 and not results[0].passed
    assert "build/vt/tt.json is missing; run make vt" in results[0].rows[0][1]


def test_kit_leakage_is_skipped_without_the_tt_library(capsys):
    ss = corners.Corner("ss_100C_1v60", "ss", 100.0, 1.6)
    assert check.run_kit_leakage(cells.load(), [(ss, "ufleak", ROOT / "lib" / "x.lib")]) == []
    assert "check: skip  kit leakage" in capsys.readouterr().out
