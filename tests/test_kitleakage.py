import math
import shutil

import pytest

from conftest import CASES, ROOT
from ufleak import cells, check, corners, kitleakage, kitlib, paths, records, vt

TT = corners.Corner("tt_025C_1v80", "tt", 25.0, 1.8)
SS = corners.Corner("ss_100C_1v60", "ss", 100.0, 1.6)
TT_LIBRARY = ROOT / "lib" / "ufleak__tt_025C_1v80.lib"
HOT_LIBRARY = ROOT / "lib" / "ufleak_hot__ss_100C_1v60.lib"
KIT_PREFIX = "sky130_fd_sc_hd__"


@pytest.fixture(scope="module")
def nand3():
    return cells.load(["sky130_fd_sc_hd__nand3_1"])[0]


def kit_folder(folder, corner_names):
    """A kit Liberty folder holding links to the kit's files of the named corners only."""
    folder.mkdir(exist_ok=True)
    for name in corner_names:
        (folder / f"{KIT_PREFIX}{name}.lib").symlink_to(paths.kit_liberty_dir() / f"{KIT_PREFIX}{name}.lib")
    return folder


def fake_vt(monkeypatch):
    """VT results for every drawn device whose off current encodes its process and temperature
    (process number times (temp + 100) fA), so a test can see which sweep was read."""
    number = {"tt": 1, "ss": 2, "ff": 3}
    sizes = cells.fets(cells.load())
    real = records.read_json

    def read_json(path):
        if path.parent.name != "vt":
            return real(path)
        process = path.stem
        return {"rows": [{"model": model, "w": w, "l": l, "temp": temp, "vds": vt.VDD,
                          "off": number[process] * (temp + 100) * 1e-15}
                         for model, w, l in sizes for temp in vt.TEMPS]}

    monkeypatch.setattr(records, "read_json", read_json)


# KIT TABLES

def test_kit_nand3_all_high_reads_as_picowatts():
    """R3-3: the entry 0.0072118 in units of 1nW is 7.21 pW, not 7.21 nW."""
    states = kitleakage.kit_states("sky130_fd_sc_hd__nand3_1", "tt_025C_1v80")
    assert states["A&B&C"] == pytest.approx(7.2118e-12)
    assert states["!A&B&C"] == pytest.approx(0.3124e-12)
    assert len(states) == 8


def test_kit_nand3_at_ss_reads_the_entries_of_its_own_file():
    """sky130_fd_sc_hd__ss_100C_1v60.lib gives nand3_1 'value :  8.458211000;' for A&B&C and
    0.6072301000 for !A&B&C, in its leakage_power_unit of 1nW (read with grep)."""
    states = kitleakage.kit_states("sky130_fd_sc_hd__nand3_1", "ss_100C_1v60")
    assert states["A&B&C"] == pytest.approx(8.458211e-9)
    assert states["!A&B&C"] == pytest.approx(0.6072301e-9)
    assert len(states) == 8


def test_kit_path_is_the_plain_liberty_of_the_corner():
    assert kitleakage.kit_path("ss_100C_1v60").name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    for name in ("ff_n40C_1v95_ccsnoise", "ss_n40C_1v60_ccsnoise", "typical", ""):
        with pytest.raises(ValueError, match="is not a corner name"):
            kitleakage.kit_path(name)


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


def test_garbled_kit_liberty_at_ss_names_its_file_and_line(tmp_path, monkeypatch):
    name = f"{KIT_PREFIX}ss_100C_1v60.lib"
    text = (paths.kit_liberty_dir() / name).read_text()
    entry = "            value :  8.458211000;\n"
    assert text.count(entry) == 1
    line = text[:text.index(entry)].count("\n") + 1
    (tmp_path / name).write_text(text.replace(entry, "            value :  8.45x211000;\n"))
    monkeypatch.setattr(paths, "kit_liberty_dir", lambda pdk=None: tmp_path)
    with pytest.raises(ValueError, match=rf"{name}:{line}: value '8.45x211000' is not a number"):
        kitleakage.kit_states("sky130_fd_sc_hd__nand3_1", "ss_100C_1v60")


def test_cell_missing_from_the_kit_fails():
    for corner_name in ("tt_025C_1v80", "ss_100C_1v60"):
        with pytest.raises(ValueError, match="no cell ufl_nand3_svt_1"):
            kitleakage.kit_states("ufl_nand3_svt_1", corner_name)


# COMPARISON

def test_states_match_by_vector_in_any_order(nand3):
    kit = kitleakage.kit_states(nand3.name, "ss_100C_1v60")
    ours = [("C&B&A" if when == "A&B&C" else when, 2 * watts) for when, watts in kit.items()]
    rows = kitleakage.pairs(nand3, ours, kit, "ss_100C_1v60")
    assert len(rows) == 8
    assert all(ours_value == pytest.approx(2 * kit_value) for _, ours_value, kit_value in rows)
    assert kitleakage.check(nand3.name, "ss_100C_1v60", rows).passed


def test_garbled_or_repeated_state_is_refused(nand3):
    kit = kitleakage.kit_states(nand3.name, "tt_025C_1v80")
    with pytest.raises(ValueError, match="is not a full vector"):
        kitleakage.pairs(nand3, {**kit, "A&B": 1e-12}, kit, "tt_025C_1v80")
    with pytest.raises(ValueError, match="gives the state of C&B&A twice"):
        kitleakage.pairs(nand3, {**kit, "C&B&A": 1e-12}, kit, "tt_025C_1v80")
    with pytest.raises(ValueError, match="our ss_100C_1v60 library: .* gives the state of A&B&C twice"):
        kitleakage.pairs(nand3, [*kit.items(), ("A&B&C", 1e-12)], kit, "ss_100C_1v60")


def test_missing_state_fails(nand3):
    kit = kitleakage.kit_states(nand3.name, "ss_100C_1v60")
    ours = dict(kit)
    del ours["A&B&C"]
    result = kitleakage.check(nand3.name, "ss_100C_1v60", kitleakage.pairs(nand3, ours, kit, "ss_100C_1v60"))
    assert [row[0] for row in result.failures()] == ["A&B&C"]


def test_result_names_its_corner():
    result = kitleakage.check("c", "ss_100C_1v60", [("A", 1e-12, 1e-12)])
    assert result.name == "kit leakage c ss_100C_1v60"
    assert result.key == "plan:check:kit_leakage:c/ss_100C_1v60"


@pytest.mark.parametrize("ratio, passed", [(9.99, True), (10.01, False), (1 / 9.99, True), (1 / 10.01, False),
                                           (1.0, True), (math.nan, False), (0.0, False), (-1.0, False)])
def test_factor_ten_either_way(ratio, passed):
    assert kitleakage.check("c", "tt_025C_1v80", [("A", ratio * 2e-12, 2e-12)]).passed is passed


def test_zero_or_nan_kit_value_fails():
    assert not kitleakage.check("c", "tt_025C_1v80", [("A", 1e-12, 0.0)]).passed
    assert not kitleakage.check("c", "tt_025C_1v80", [("A", 1e-12, math.nan)]).passed
    assert not kitleakage.check("c", "tt_025C_1v80", []).passed


def test_one_failing_state_fails_the_cell_in_either_order():
    good, bad = ("A", 2e-12, 1e-12), ("!A", 2e-10, 1e-12)
    for rows in ([good, bad], [bad, good]):
        result = kitleakage.check("c", "tt_025C_1v80", rows)
        assert not result.passed and [row[0] for row in result.failures()] == ["!A"]


@pytest.mark.parametrize("temp, swept", [(25.0, 25.0), (100.0, 125.0), (-40.0, -40.0), (74.9, 25.0),
                                         (75.0, 25.0), (75.1, 125.0), (-7.5, -40.0), (-7.4, 25.0)])
def test_off_currents_from_the_nearest_swept_temperature(temp, swept):
    assert kitleakage.vt_temperature(temp, vt.TEMPS) == swept


# CHOICE OF LIBRARIES

def test_ufleak_set_is_read_first_in_either_order(tmp_path):
    """Two sets at one corner: nand3_1 comes from ufleak whichever is listed first."""
    other = tmp_path / "ufleak_hot__tt_025C_1v80.lib"
    shutil.copy(TT_LIBRARY, other)
    built = cells.load()
    for libraries in ([(TT, "ufleak", TT_LIBRARY), (TT, "ufleak_hot", other)],
                      [(TT, "ufleak_hot", other), (TT, "ufleak", TT_LIBRARY)]):
        chosen, skipped, failed = kitleakage.choose(built, libraries)
        assert skipped == [] and failed == []
        assert [(entry.corner.name, entry.cell.name, entry.library) for entry in chosen] == [
            ("tt_025C_1v80", name, TT_LIBRARY) for name in
            ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__o22ai_1")]


def test_each_corner_once_from_the_library_holding_the_cell():
    built = cells.load()
    for libraries in ([(TT, "ufleak", TT_LIBRARY), (SS, "ufleak_hot", HOT_LIBRARY)],
                      [(SS, "ufleak_hot", HOT_LIBRARY), (TT, "ufleak", TT_LIBRARY)]):
        chosen, skipped, failed = kitleakage.choose(built, libraries)
        assert skipped == [] and failed == []
        compared = sorted((entry.corner.name, entry.cell.name) for entry in chosen)
        assert compared == [("ss_100C_1v60", "sky130_fd_sc_hd__nand3_1"),
                            ("tt_025C_1v80", "sky130_fd_sc_hd__inv_8"),
                            ("tt_025C_1v80", "sky130_fd_sc_hd__nand3_1"),
                            ("tt_025C_1v80", "sky130_fd_sc_hd__o22ai_1")]


def test_unreadable_library_fails_and_is_not_skipped(tmp_path):
    missing = tmp_path / "ufleak__tt_025C_1v80.lib"
    chosen, skipped, failed = kitleakage.choose(cells.load(), [(TT, "ufleak", missing)])
    assert chosen == [] and skipped == []
    assert len(failed) == 1 and not failed[0].passed and "no such Liberty file" in failed[0].rows[0][1]


# THE CHECK IN MAKE CHECK

def test_kit_leakage_without_the_vt_result_fails(project):
    library = project / "build" / "lib" / "ufleak__tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(TT_LIBRARY, library)
    results = check.run_kit_leakage(cells.load(), [(TT, "ufleak", library)])
    assert len(results) == 1 and not results[0].passed
    assert results[0].name == "kit leakage off currents tt"
    assert "build/vt/tt.json is missing; run make vt" in results[0].rows[0][1]


def test_kit_leakage_at_tt_and_ss_with_its_off_currents(project, monkeypatch):
    fake_vt(monkeypatch)
    results = check.run_kit_leakage(cells.load(), [(TT, "ufleak", TT_LIBRARY), (SS, "ufleak_hot", HOT_LIBRARY)])
    assert [result.name for result in results] == [
        "kit leakage sky130_fd_sc_hd__nand3_1 tt_025C_1v80", "kit leakage sky130_fd_sc_hd__inv_8 tt_025C_1v80",
        "kit leakage sky130_fd_sc_hd__o22ai_1 tt_025C_1v80", "kit leakage sky130_fd_sc_hd__nand3_1 ss_100C_1v60"]
    assert all(len(result.rows) == 8 for result in results if "nand3_1" in result.name)
    report = (project / "build" / "reports" / "kit_leakage.md").read_text()
    assert "Made by `make check` at tt_025C_1v80, ss_100C_1v60." in report
    assert "## sky130_fd_sc_hd__nand3_1 at ss_100C_1v60" in report
    # ss is process 2 and 125 C is the sweep nearest 100 C: 2 * 225 fA
    assert "Off currents at ss, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 450 fA" in report
    assert "Off currents at tt, 25 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 125 fA" in report
    assert "Not compared" not in report


def test_corner_without_a_kit_liberty_is_skipped_not_passed(project, monkeypatch, capsys):
    fake_vt(monkeypatch)
    folder = kit_folder(project / "kit", ["tt_025C_1v80"])
    monkeypatch.setattr(paths, "kit_liberty_dir", lambda pdk=None: folder)
    results = check.run_kit_leakage(cells.load(), [(SS, "ufleak_hot", HOT_LIBRARY), (TT, "ufleak", TT_LIBRARY)])
    assert not any("ss_100C_1v60" in result.name for result in results)
    assert len(results) == 3
    reason = f"the kit ships no Liberty at ss_100C_1v60 ({KIT_PREFIX}ss_100C_1v60.lib is not in {project / 'kit'})"
    assert f"check: skip  kit leakage ss_100C_1v60: {reason}" in capsys.readouterr().out
    assert f"| kit leakage ss_100C_1v60 | {reason} |" in (project / "build" / "reports" / "kit_leakage.md").read_text()

    assert check.run_kit_leakage(cells.load(), [(SS, "ufleak_hot", HOT_LIBRARY)]) == []
    assert "check: skip  kit leakage: no checked library holds a cell with kit_reference = true at a corner " \
           "the kit ships a Liberty for, and the kit ships none at ss_100C_1v60" in capsys.readouterr().out


def test_garbled_kit_liberty_at_ss_fails_the_cell(project, monkeypatch):
    fake_vt(monkeypatch)
    name = f"{KIT_PREFIX}ss_100C_1v60.lib"
    folder = project / "kit"
    folder.mkdir()
    text = (paths.kit_liberty_dir() / name).read_text()
    entry = "            value :  8.458211000;\n"
    line = text[:text.index(entry)].count("\n") + 1
    (folder / name).write_text(text.replace(entry, "            value :  ;\n"))
    monkeypatch.setattr(paths, "kit_liberty_dir", lambda pdk=None: folder)
    [result] = check.run_kit_leakage(cells.load(), [(SS, "ufleak_hot", HOT_LIBRARY)])
    assert result.name == "kit leakage sky130_fd_sc_hd__nand3_1 ss_100C_1v60" and not result.passed
    assert f"{name}:{line}: bad value ';'" in result.rows[0][1]
