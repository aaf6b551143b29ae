import pytest

from conftest import ROOT
from ufleak import cells, kitlib, verilog

SAMPLE = ROOT / "lib" / "ufleak__tt_025C_1v80.lib"


def test_committed_models_are_the_generators_output():
    for cell in cells.load():
        assert (ROOT / "verilog" / f"{cell.name}.v").read_text() == verilog.module(cell, SAMPLE), cell.name


def test_delays_are_the_middle_entries_of_the_typical_tables():
    cell = cells.load(["sky130_fd_sc_hd__nand3_1"])[0]
    tables = kitlib.cell_tables(SAMPLE, cell.name)
    rise = tables[("B", "Y", "cell_rise")]
    fall = tables[("B", "Y", "cell_fall")]
    middle = (len(rise["index_1"]) // 2, len(rise["index_2"]) // 2)
    delays = {pin: (r, f) for pin, _, r, f in verilog.specify_delays(SAMPLE, cell)}
    assert delays["B"] == (rise["values"][middle[0]][middle[1]], fall["values"][middle[0]][middle[1]])
    assert delays["B"][0] != delays["B"][1] and delays["A"] != delays["C"]


@pytest.mark.parametrize("function, text", [
    ("!(A&B&C)", "~(A & B & C)"),
    ("!A", "~A"),
    ("(S&A1)|(!S&A0)", "(S & A1) | (~S & A0)"),
    ("A+B*C", "A | B & C"),
])
def test_functions_become_verilog(function, text):
    assert verilog.expression(function) == text


def test_bad_inputs_are_refused(tmp_path):
    with pytest.raises(ValueError, match="character"):
        verilog.expression("A?B:C")
    cell = cells.load(["sky130_fd_sc_hd__nand3_1"])[0]
    cut = tmp_path / "cut.lib"
    text = SAMPLE.read_text()
    start = text.index("cell_rise", text.index('cell ("sky130_fd_sc_hd__nand3_1")'))
    cut.write_text(text[:start] + "cell_rose" + text[start + len("cell_rise"):])
    with pytest.raises(ValueError, match="no cell_rise table from A to Y"):
        verilog.specify_delays(cut, cell)
