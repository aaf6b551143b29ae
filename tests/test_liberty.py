import math
from pathlib import Path

import pytest

from ufleak import kitlib, liberty, readcheck
from ufleak.cells import Cell
from ufleak.corners import Corner

ROOT = Path(__file__).resolve().parent.parent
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


def test_three_state_output_capacitance_is_left_out_and_inputs_keep_theirs(tmp_path):
    """STA adds a pin's own capacitance to the net it drives, and Z's tables hold it already."""
    ebuf = liberty.write_cell(EBUF, TT, EBUF_LEAKAGE, {when: 0.25 for when in EBUF_LEAKAGE},
                              {"A": PIN, "TE": PIN, "Z": {"rise": 1.6e-15, "fall": 1.5e-15}}, HEADER)
    path = tmp_path / "ebuf.lib"
    path.write_text(liberty.write_library(TT, ebuf, HEADER))
    assert set(liberty.read_capacitance(path)["ufl_test_ebuf"]) == {"A", "TE"}
    z_pin = ebuf[ebuf.index('pin ("Z")'):]
    assert "capacitance" not in z_pin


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


# TIMING TABLES

def inv_timing(index_1=(0.01e-9, 0.1e-9, 1.5e-9), index_2=(0.5e-15, 5e-15)):
    """Made-up tables in seconds and joules whose entries all differ."""
    rows, columns = len(index_1), len(index_2)

    def table(base, step):
        return [[base + step * (row * columns + column) for column in range(columns)] for row in range(rows)]

    arc = {"pin": "A", "output": "Y", "sense": "negative_unate", "side": {},
           "index_1": list(index_1), "index_2": list(index_2),
           "cell_rise": table(20e-12, 1e-12), "cell_fall": table(15e-12, 1e-12),
           "rise_transition": table(12e-12, 2e-12), "fall_transition": table(8e-12, 2e-12),
           "rise_power": table(40e-15, 1e-15), "fall_power": table(-3e-15, 1e-15)}
    return {"arcs": [arc], "pin_power": {}}


def test_timing_tables_in_library_units(tmp_path):
    timing = inv_timing()
    text = liberty.write_cell(INV, TT, INV_LEAKAGE, {"!A": 0.5, "A": 0.5}, {"A": PIN}, HEADER, timing=timing)
    templates = liberty.templates([(3, 2)], HEADER)
    path = tmp_path / "timed.lib"
    path.write_text(liberty.write_library(TT, [text], HEADER, templates))
    written = path.read_text()
    assert 'cell_rise ("ufleak_delay_3x2")' in written and 'lu_table_template ("ufleak_delay_3x2")' in written
    assert 'rise_power ("ufleak_power_3x2")' in written
    assert 'timing_sense : "negative_unate";' in written
    assert "max_capacitance : 0.005;" in written and "max_transition : 1.5;" in written

    # ns, pF and pJ, read back by the kit table reader
    tables = kitlib.cell_tables(path, "ufl_test_inv")
    assert tables[("A", "Y", "cell_rise")]["index_1"] == [0.01, 0.1, 1.5]
    assert tables[("A", "Y", "cell_rise")]["index_2"] == [0.0005, 0.005]
    assert tables[("A", "Y", "cell_rise")]["values"][2][1] == pytest.approx(0.025)
    assert tables[("A", "Y", "fall_transition")]["values"][0][0] == pytest.approx(0.008)
    assert "values(\"0.04, 0.041\"" in written and "\"-0.003, -0.002\"" in written
    assert readcheck.check(path) == ["ufl_test_inv"]


def test_templates_follow_the_kit_variables():
    texts = liberty.templates([(3, 2), (3, 2), (9, 7)], HEADER)
    assert len(texts) == 6
    delay = next(text for text in texts if '"ufleak_delay_9x7"' in text)
    assert 'variable_1 : "input_net_transition";' in delay
    assert 'index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");' in delay and 'index_2("1, 2, 3, 4, 5, 6, 7");' in delay
    power = next(text for text in texts if '"ufleak_power_9"' in text)
    assert "index_2" not in power and 'variable_1 : "input_transition_time";' in power


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc["cell_rise"].pop(), "does not match its 3 by 2 grid"),
    (lambda arc: arc["fall_power"][0].append(1e-15), "does not match its 3 by 2 grid"),
    (lambda arc: arc["rise_transition"][1].__setitem__(0, 0.0), "slew of zero or less"),
    (lambda arc: arc["cell_fall"][0].__setitem__(1, float("nan")), "not finite"),
    (lambda arc: arc.__setitem__("pin", "B"), "not from each"),
    (lambda arc: arc.__setitem__("kind", "three_state_sometimes"), "unknown timing_type"),
])
def test_bad_timing_tables_are_refused(change, message):
    timing = inv_timing()
    change(timing["arcs"][0])
    with pytest.raises(ValueError, match=message):
        liberty.write_cell(INV, TT, INV_LEAKAGE, {"!A": 0.5, "A": 0.5}, {"A": PIN}, HEADER, timing=timing)


def test_two_arcs_of_one_pin_kind_and_when_are_refused():
    timing = inv_timing()
    timing["arcs"].append(dict(timing["arcs"][0]))
    with pytest.raises(ValueError, match="two combinational arcs from A with when ''"):
        liberty.write_cell(INV, TT, INV_LEAKAGE, {"!A": 0.5, "A": 0.5}, {"A": PIN}, HEADER, timing=timing)
    timing["arcs"][1]["when"] = "B"
    assert liberty.write_cell(INV, TT, INV_LEAKAGE, {"!A": 0.5, "A": 0.5}, {"A": PIN}, HEADER, timing=timing)


def test_input_pin_power_is_written_in_its_pin(tmp_path):
    timing = inv_timing()
    timing["arcs"][0]["pin"] = "A"
    timing["pin_power"] = {"A": {"side": {}, "index_1": [0.01e-9, 0.1e-9, 1.5e-9],
                                 "rise_power": [-2e-15, -2.1e-15, -2.2e-15], "fall_power": [3e-15, 3.1e-15, 3.3e-15]}}
    text = liberty.write_cell(INV, TT, INV_LEAKAGE, {"!A": 0.5, "A": 0.5}, {"A": PIN}, HEADER, timing=timing)
    pin_a = text[text.index('pin ("A")'):text.index('pin ("Y")')]
    assert 'rise_power ("ufleak_power_3")' in pin_a and 'values("-0.002, -0.0021, -0.0022");' in pin_a
    path = tmp_path / "pinpower.lib"
    path.write_text(liberty.write_library(TT, [text], HEADER, liberty.templates([(3, 2)], HEADER)))
    assert readcheck.check(path) == ["ufl_test_inv"]
    timing["pin_power"]["A"]["fall_power"].pop()
    with pytest.raises(ValueError, match="pin A fall_power"):
        liberty.write_cell(INV, TT, INV_LEAKAGE, {"!A": 0.5, "A": 0.5}, {"A": PIN}, HEADER, timing=timing)


# SDF CONDITIONS

def _timing_groups(text, source):
    library = kitlib.parse(text, source)[0]
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for group in pin.groups("timing"):
                yield cell.args[0], pin.args[0], group


def sdf_conditions_missing(text, source):
    """(cell, pin, line) of every timing group whose when has no equal sdf_cond."""
    missing = []
    for cell, pin, group in _timing_groups(text, source):
        when = group.find("when")
        if when is None:
            continue
        sdf_cond = group.find("sdf_cond")
        if sdf_cond is None or sdf_cond.value != when.value:
            missing.append((cell, pin, group.line))
    return missing


@pytest.mark.parametrize("name", ["ufleak__tt_025C_1v80.lib", "ufleak_hot__ss_100C_1v60.lib"])
def test_every_when_of_a_written_timing_arc_has_its_sdf_cond(name):
    path = ROOT / "lib" / name
    text = path.read_text()
    conditioned = [group for _, _, group in _timing_groups(text, str(path)) if group.find("when")]
    assert not sdf_conditions_missing(text, str(path))
    if name.startswith("ufleak__"):
        assert len(conditioned) == 16     # the arcs of o22ai_1 and ufl_mux2_tg_1 that carry a when


def test_a_when_without_its_sdf_cond_is_found():
    text = (ROOT / "lib" / "ufleak__tt_025C_1v80.lib").read_text()
    first = text.index('sdf_cond : "')
    line = text[first:].index("\n")
    dropped = text[:first] + text[first + line + 1:]
    assert len(sdf_conditions_missing(dropped, "dropped.lib")) == 1
    changed = text.replace('sdf_cond : "!S";', 'sdf_cond : "S";', 1)
    assert len(sdf_conditions_missing(changed, "changed.lib")) == 1
