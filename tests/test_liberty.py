import math
from pathlib import Path

import pytest

from ufleak import kitlib, liberty, readcheck
from ufleak.cells import Cell
from ufleak.corners import Corner

CASES = Path(__file__).parent / "cases"
TT = Corner("tt_025C_1v80", "tt", 25.0, 1.8)
SS = Corner("ss_100C_1v60", "ss", 100.0, 1.6)
HEADER = kitlib.read_header(kitlib.nearest_shipped(TT))

INV = Cell("ufl_test_inv", ["A"], ["Y"], "!A", 3.7536, "", [], [])
NAND2 = Cell("ufl_test_nand2", ["A", "B"], ["Y"], "!(A&B)", 3.7536, "", [], [],
             area_note="estimate: 3 sites")
EBUF = Cell("ufl_test_ebuf", ["A", "TE"], ["Z"], "A", 10.0096, "", [], [], three_state="!TE")

# made-up leakage in watts, down to the fA level
INV_LEAKAGE = {"!A": 1.234567e-15, "A": 2.5e-12}
NAND2_LEAKAGE = {"!A&!B": 3.1e-14, "!A&B": 4.7e-14, "A&!B": 5.3e-14, "A&B": 6.85e-13}
NAND2_PROBABILITIES = {"!A&!B": 0.1, "!A&B": 0.2, "A&!B": 0.3, "A&B": 0.4}
EBUF_LEAKAGE = {"!A&!TE": 1e-13, "!A&TE": 2e-13, "A&!TE": 3e-13, "A&TE": 4e-13}
PIN = {"rise": 2.3e-15, "fall": 2.2e-15}


def inv_text(leakage=INV_LEAKAGE, probabilities=None, capacitance=None, corner=TT, header=HEADER):
    return liberty.write_cell(INV, corner, leakage, probabilities or {"!A": 0.5, "A": 0.5},
                              capacitance or {"A": PIN}, header)


def nand2_text(leakage=NAND2_LEAKAGE, probabilities=NAND2_PROBABILITIES):
    return liberty.write_cell(NAND2, TT, leakage, probabilities, {"A": PIN, "B": PIN}, HEADER)


def two_cells(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text(liberty.write_library(TT, [inv_text(), nand2_text()], HEADER))
    return path


def close(a, b):
    return math.isclose(a, b, rel_tol=5e-6, abs_tol=0)


# WRITE AND READ BACK

def test_two_cells_read_back(tmp_path):
    path = two_cells(tmp_path)
    result = liberty.read_leakage(path)
    assert result["scale"] == 1e-9
    assert (result["temperature"], result["voltage"]) == (25.0, 1.8)
    for name, leakage in (("ufl_test_inv", INV_LEAKAGE), ("ufl_test_nand2", NAND2_LEAKAGE)):
        states = result["cells"][name]["states"]
        assert [when for when, _ in states] == sorted(leakage)
        assert all(close(value, leakage[when]) for when, value in states)
    text = path.read_text()
    assert text.startswith(liberty.GENERATED)
    assert "value : 0.00000123457;" in text
    assert "/* area estimate: 3 sites */" in text
    assert 'library ("ufleak__tt_025C_1v80")' in text


def test_cell_leakage_power_is_weighted_sum(tmp_path):
    expected = 0.1 * 3.1e-14 + 0.2 * 4.7e-14 + 0.3 * 5.3e-14 + 0.4 * 6.85e-13
    result = liberty.read_leakage(two_cells(tmp_path))
    assert close(result["cells"]["ufl_test_nand2"]["cell_leakage_power"], expected)
    assert close(result["cells"]["ufl_test_inv"]["cell_leakage_power"], 0.5 * 1.234567e-15 + 0.5 * 2.5e-12)


def test_capacitance_read_back(tmp_path):
    pins = liberty.read_capacitance(two_cells(tmp_path))["ufl_test_nand2"]
    assert set(pins) == {"A", "B"}
    assert close(pins["B"]["rise"], 2.3e-15) and close(pins["B"]["fall"], 2.2e-15)


def test_tools_read_written_library(tmp_path):
    ebuf = liberty.write_cell(EBUF, TT, EBUF_LEAKAGE, {when: 0.25 for when in EBUF_LEAKAGE},
                              {"A": PIN, "TE": PIN, "Z": PIN}, HEADER)
    path = tmp_path / "three.lib"
    path.write_text(liberty.write_library(TT, [inv_text(), nand2_text(), ebuf], HEADER))
    assert sorted(readcheck.check(path)) == ["ufl_test_ebuf", "ufl_test_inv", "ufl_test_nand2"]
    assert 'three_state : "!TE";' in path.read_text()


def test_tiny_leakage_uses_exponent_and_reads_back(tmp_path):
    path = tmp_path / "tiny.lib"
    path.write_text(liberty.write_library(TT, inv_text({"!A": 1.5e-30, "A": 2.5e-12}), HEADER))
    assert "value : 1.500000e-21;" in path.read_text()
    assert close(liberty.read_leakage(path)["cells"]["ufl_test_inv"]["states"][0][1], 1.5e-30)
    readcheck.check(path)


def test_header_from_nearest_shipped_file():
    text = liberty.write_library(SS, liberty.write_cell(INV, SS, INV_LEAKAGE, {"!A": 0.5, "A": 0.5}, {"A": PIN}))
    assert "voltage_map (\"VPWR\", 1.6);" in text
    assert kitlib.read_header(kitlib.nearest_shipped(SS))["normalized_driver_waveform"]["text"] in text


# REFUSALS

def test_leakage_keys_must_be_the_states():
    with pytest.raises(ValueError, match="missing"):
        inv_text({"!A": 1e-12})
    with pytest.raises(ValueError, match="unknown"):
        inv_text({**INV_LEAKAGE, "B": 1e-12})


def test_leakage_must_be_finite_and_not_negative():
    with pytest.raises(ValueError, match="finite"):
        inv_text({"!A": float("nan"), "A": 1e-12})
    with pytest.raises(ValueError, match="finite"):
        inv_text({"!A": -1e-15, "A": 1e-12})


def test_probabilities_must_sum_to_one():
    with pytest.raises(ValueError, match="sum to 0.99"):
        nand2_text(probabilities={**NAND2_PROBABILITIES, "A&B": 0.39})
    with pytest.raises(ValueError, match="sum to"):
        inv_text(probabilities={"!A": 0.5, "A": 0.5 + 2e-9})
    inv_text(probabilities={"!A": 0.5, "A": 0.5 + 5e-10})


def test_input_capacitance_required():
    with pytest.raises(ValueError, match="pin B"):
        liberty.write_cell(NAND2, TT, NAND2_LEAKAGE, NAND2_PROBABILITIES, {"A": PIN}, HEADER)
    with pytest.raises(ValueError, match="three-state"):
        inv_text(capacitance={"A": PIN, "Y": PIN})


# MERGE

def test_merge(tmp_path):
    (tmp_path / "inv.lib").write_text(liberty.write_library(TT, inv_text(), HEADER))
    (tmp_path / "nand2.lib").write_text(liberty.write_library(TT, nand2_text(), HEADER))
    out = liberty.merge(TT, [tmp_path / "inv.lib", tmp_path / "nand2.lib"], tmp_path / "out" / "all.lib")
    assert list(liberty.read_leakage(out)["cells"]) == ["ufl_test_inv", "ufl_test_nand2"]
    assert out.read_text() == liberty.write_library(TT, [inv_text(), nand2_text()], HEADER)
    readcheck.check(out)


def test_merge_refuses_other_header_and_repeats(tmp_path):
    (tmp_path / "tt.lib").write_text(liberty.write_library(TT, inv_text(), HEADER))
    (tmp_path / "ss.lib").write_text(liberty.write_library(TT, nand2_text(), kitlib.read_header(
        kitlib.nearest_shipped(SS))))
    with pytest.raises(ValueError, match="header differs"):
        liberty.merge(TT, [tmp_path / "tt.lib", tmp_path / "ss.lib"], tmp_path / "all.lib")
    with pytest.raises(ValueError, match="header differs"):
        liberty.merge(TT, [tmp_path / "ss.lib", tmp_path / "tt.lib"], tmp_path / "all.lib")
    with pytest.raises(ValueError, match="appears twice"):
        liberty.merge(TT, [tmp_path / "tt.lib", tmp_path / "tt.lib"], tmp_path / "all.lib")
    with pytest.raises(ValueError, match="not a ufleak__ss_100C_1v60"):
        liberty.merge(SS, [tmp_path / "tt.lib"], tmp_path / "all.lib")


# READ FAULTS

@pytest.mark.parametrize("old, new, message", [
    ('            when : "A";\n', "", r"one_cell.lib:50: leakage_power without when"),
    ("value : 0.0045;", "value : 0.00x45;", r"one_cell.lib:51: value '0.00x45' is not a number"),
    ('    leakage_power_unit : "1nW";\n', "", "no leakage_power_unit"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";', r"one_cell.lib:7: .*not a power unit"),
    ("    }\n}\n", "    }\n", "text ends inside"),
])
def test_read_leakage_faults(tmp_path, old, new, message):
    text = (CASES / "one_cell.lib").read_text()
    assert old in text
    path = tmp_path / "one_cell.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        liberty.read_leakage(path)


def test_read_leakage_case_and_missing_file():
    cell = liberty.read_leakage(CASES / "one_cell.lib")["cells"]["ufl_case_inv"]
    assert cell["states"] == [("!A", pytest.approx(1.5e-12)), ("A", pytest.approx(4.5e-12))]
    with pytest.raises(ValueError, match="no such Liberty file"):
        liberty.read_leakage(CASES / "nokit.lib")
