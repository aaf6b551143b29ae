import json
import os
import shutil
import subprocess
import sys
import time

import pytest

from conftest import CASES, ROOT, patched_package
from ufleak import kitlib, mapping, paths

TT = ROOT / "lib" / "ufleak__tt_025C_1v80.lib"
HOT = ROOT / "lib" / "ufleak_hot__ss_100C_1v60.lib"
FAULT = CASES / "mapping_last_vector_skipped.patch"


@pytest.fixture
def mapped_project(tmp_path):
    """A project folder holding the design, the scripts and the cell models."""
    for folder in ("rtl", "yosys", "verilog"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    paths.set_root(tmp_path)
    yield tmp_path
    paths.set_root(ROOT)


def without(tmp_path, *names):
    """The tt library with the named cells cut out."""
    text = TT.read_text()
    for name in names:
        text = text.replace(kitlib.cell_text(TT, name)[0], "")
    path = tmp_path / f"without_{len(names)}.lib"
    path.write_text(text)
    return path


def rows(result):
    return {item: (text, passed) for item, text, passed in result.rows}


def cells_used(label):
    netlist = json.loads((paths.BUILD / "mapping" / label / "netlist.json").read_text())
    return {cell["type"] for cell in netlist["modules"][mapping.TOP]["cells"].values()}


# BOTH LIBRARIES

def test_both_libraries_map_and_are_proven(mapped_project):
    started = time.monotonic()
    results = mapping.run_mapping([("tt_025C_1v80", "ufleak", TT), ("ss_100C_1v60", "ufleak_hot", HOT)])
    assert time.monotonic() - started < 30
    assert [result.passed for result in results] == [True, True], [result.rows for result in results]
    assert cells_used("ufleak__tt_025C_1v80") == {"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1",
                                                  "sky130_fd_sc_hd__o22ai_1", "ufl_mux2_tg_1", "ufl_ebuf_1"}
    assert cells_used("ufleak_hot__ss_100C_1v60") == {"sky130_fd_sc_hd__nand3_1", "ufl_ebuf_1"}
    for result in results:
        assert rows(result)["simulation"][0].startswith("64 vectors equal")
        assert rows(result)["simulation"][0].endswith("bus at z in 32")
    report = (mapped_project / "build" / "reports" / "mapping.md").read_text()
    assert "## ufleak__tt_025C_1v80" in report and "## ufleak_hot__ss_100C_1v60" in report
    assert "| $_NOT_ | sky130_fd_sc_hd__nand3_1 | A=A, B=1, C=1 |" in report
    assert report.count("| longest path |") == 2


# GATE CHOICE

def test_gates_take_the_cells_of_the_stated_rule():
    chosen = {gate: (cell.name, choice) for gate, (cell, choice) in mapping.choose(mapping.library_cells(TT)).items()}
    assert chosen["$_NOT_"] == ("sky130_fd_sc_hd__inv_8", ("A",))
    assert chosen["$_NAND_"] == ("sky130_fd_sc_hd__nand3_1", ("A", "B", "1"))
    assert chosen["$_OAI4_"] == ("sky130_fd_sc_hd__o22ai_1", ("A", "B", "C", "D"))
    assert chosen["$_MUX_"] == ("ufl_mux2_tg_1", ("A", "B", "S"))
    assert chosen["$_TBUF_"] == ("ufl_ebuf_1", ("A", "E"))
    assert "$_XOR_" not in chosen and "$_AOI4_" not in chosen
    hot = mapping.choose(mapping.library_cells(HOT))
    assert sorted(hot) == ["$_NAND_", "$_NOT_", "$_TBUF_"]
    assert (hot["$_NOT_"][0].name, hot["$_NOT_"][1]) == ("sky130_fd_sc_hd__nand3_1", ("A", "1", "1"))


def test_the_nand3_that_leaks_less_is_taken(tmp_path):
    text = TT.read_text()
    assert text.count("cell_leakage_power : 0.137378;") == 1
    path = tmp_path / "svt_leaks_least.lib"
    path.write_text(text.replace("cell_leakage_power : 0.137378;", "cell_leakage_power : 0.0001;"))
    assert mapping.choose(mapping.library_cells(path))["$_NAND_"][0].name == "ufl_nand3_svt_1"
    assert mapping.choose(mapping.library_cells(TT))["$_NAND_"][0].name == "sky130_fd_sc_hd__nand3_1"


def test_library_without_mux2_maps_by_nand3(mapped_project, tmp_path):
    library = without(tmp_path, "ufl_mux2_tg_1")
    chosen = mapping.choose(mapping.library_cells(library))
    assert "$_MUX_" not in chosen and "ufl_mux2_tg_1" not in mapping.techmap(chosen, library)
    result = mapping.run_mapping([("tt_025C_1v80", "no_mux", library)])[0]
    assert result.passed, result.rows
    used = cells_used("no_mux__tt_025C_1v80")
    assert "ufl_mux2_tg_1" not in used and "sky130_fd_sc_hd__nand3_1" in used


@pytest.mark.parametrize("function, vectors", [
    ("!(A&B&C)", {(1, 1, 1): False, (1, 0, 1): True}),
    ("(S&A1)|(!S&A0)", {(0, 1, 1): True, (1, 0, 1): False}),
    ("A B + C'", {(1, 1, 1): True, (0, 1, 1): False, (0, 0, 0): True}),
    ("A^B&C", {(1, 0, 1): True, (1, 1, 1): False, (0, 0, 1): False}),
])
def test_liberty_functions_evaluate(function, vectors):
    tree = mapping.parse_function(function, "case")
    pins = sorted(mapping.pins_of(tree))
    for bits, value in vectors.items():
        assert mapping.evaluate(tree, dict(zip(pins, map(bool, bits)))) == value


@pytest.mark.parametrize("function", ["A&", "(A|B", "A?B", "A B)"])
def test_garbled_function_names_the_source(function):
    with pytest.raises(ValueError, match=r"^case: function"):
        mapping.parse_function(function, "case")


# WRONG NETLISTS

def test_wrong_netlists_fail_their_proofs(mapped_project):
    folder = mapped_project / "build" / "mapping" / "wrong"
    folder.mkdir(parents=True)
    rtl = mapping.rtl_path()
    ports = mapping.design_ports(rtl, folder)
    assert ports["three_state"] == ["bus"]
    used = [cell.name for cell in mapping.library_cells(TT)]

    total, proven, unproven = mapping.prove(TT, rtl, CASES / "mapping_wrong_oai.v", ports["three_state"], folder)
    assert proven < total and unproven == ["y_oai"]
    with pytest.raises(mapping.MappingError, match=r"mapping_wrong_oai\.v: \d+ output bits differ"):
        mapping.simulate(rtl, CASES / "mapping_wrong_oai.v", ports, used, folder)

    # the three-state output is the simulation's alone, so only it sees a wrong enable
    total, proven, unproven = mapping.prove(TT, rtl, CASES / "mapping_wrong_enable.v", ports["three_state"], folder)
    assert total == proven == 4 and not unproven
    with pytest.raises(mapping.MappingError, match=r"(?s)mapping_wrong_enable\.v: .*differs bus"):
        mapping.simulate(rtl, CASES / "mapping_wrong_enable.v", ports, used, folder)


def test_planted_fault_is_caught(mapped_project, tmp_path):
    package = patched_package(tmp_path / "package", FAULT)
    program = ("import json, sys\n"
               "from ufleak import mapping\n"
               "assert mapping.__file__.startswith(sys.argv[1]), mapping.__file__\n"
               "results = mapping.run_mapping([('tt_025C_1v80', 'ufleak', sys.argv[2])])\n"
               "print(json.dumps([[result.passed, result.rows] for result in results]))\n")
    run = subprocess.run([sys.executable, "-c", program, str(package), str(TT)], cwd=mapped_project, text=True,
                         capture_output=True, env={**os.environ, "PYTHONPATH": str(package)})
    assert run.returncode == 0, run.stderr
    [(passed, found)] = json.loads(run.stdout)
    assert not passed
    verdicts = {item: verdict for item, _, verdict in found}
    assert verdicts["equivalence"] is False and verdicts["simulation"] is False
    assert "| $_NAND_ | sky130_fd_sc_hd__nand3_1 | A=A, B=B, C=0 |" in \
        (mapped_project / "build" / "reports" / "mapping.md").read_text()


# INPUTS THAT FAIL

def test_missing_library_fails_naming_it(mapped_project, tmp_path):
    missing = tmp_path / "absent.lib"
    result = mapping.run_mapping([("tt_025C_1v80", "ufleak", missing)])[0]
    assert rows(result)["techmap"] == ("absent.lib: no such Liberty file", False)


def test_garbled_library_fails_naming_it(mapped_project, tmp_path):
    garbled = tmp_path / "garbled.lib"
    text = TT.read_text()
    assert text.count('function : "!A";') == 1
    garbled.write_text(text.replace('function : "!A";', 'function : "!A&";'))
    result = mapping.run_mapping([("tt_025C_1v80", "ufleak", garbled)])[0]
    line = text.count("\n", 0, text.index('function : "!A";')) + 1
    assert rows(result)["techmap"] == (f"garbled.lib:{line}: function '!A&' ends inside an expression", False)
    garbled.write_text(text.replace("    cell (", "    cell {", 1))
    result = mapping.run_mapping([("tt_025C_1v80", "ufleak", garbled)])[0]
    line = text.count("\n", 0, text.index("    cell (")) + 1
    assert not result.passed and rows(result)["techmap"][0].startswith(f"garbled.lib:{line}: ")


def test_missing_design_and_model_fail_naming_them(mapped_project):
    (mapped_project / "verilog" / "ufl_ebuf_1.v").unlink()
    result = mapping.run_mapping([("tt_025C_1v80", "ufleak", TT)])[0]
    assert not result.passed
    assert rows(result)["simulation"] == ("verilog/ufl_ebuf_1.v: no Verilog model of ufl_ebuf_1; "
                                         "run make verilog", False)
    (mapped_project / "rtl" / "mapped_design.v").unlink()
    result = mapping.run_mapping([("tt_025C_1v80", "ufleak", TT)])[0]
    assert rows(result)["techmap"] == ("rtl/mapped_design.v: no such design file", False)


def test_no_library_fails(mapped_project):
    assert not mapping.run_mapping([])[0].passed


def test_library_from_which_nothing_maps_fails(mapped_project, tmp_path):
    library = without(tmp_path, "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1", "ufl_nand3_svt_1",
                      "sky130_fd_sc_hd__o22ai_1", "ufl_mux2_tg_1")
    result = mapping.run_mapping([("tt_025C_1v80", "ufleak", library)])[0]
    assert not result.passed
    assert rows(result)["techmap"][0].startswith(f"{library.name}: no internal gate of two or more inputs")


def test_gate_left_unmapped_fails(mapped_project, monkeypatch):
    choose = mapping.choose
    monkeypatch.setattr(mapping, "choose", lambda cells: {gate: pick for gate, pick in choose(cells).items()
                                                          if gate != "$_NOT_"})
    result = mapping.run_mapping([("tt_025C_1v80", "ufleak", TT)])[0]
    assert not result.passed
    assert "left unmapped $_NOT_ 2" in rows(result)["cells"][0]


@pytest.mark.parametrize("tool, row", [("yosys", "techmap"), ("iverilog", "simulation"), ("sta", "longest path")])
def test_missing_tool_fails(mapped_project, tmp_path, monkeypatch, tool, row):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in ("yosys", "yosys-abc", "iverilog", "vvp", "sta"):
        if name != tool and shutil.which(name):
            (folder / name).symlink_to(shutil.which(name))
    monkeypatch.setenv("PATH", str(folder))
    result = mapping.run_mapping([("tt_025C_1v80", "ufleak", TT)])[0]
    assert not result.passed
    assert f"{tool} is not on PATH" in rows(result)[row][0]


# TOOL OUTPUT

def test_equiv_status_is_read_or_refused():
    proven = ("Found 4 $equiv cells in equiv:\n  Of those cells 4 are proven and 0 are unproven.\n"
              "  Equivalence successfully proven!\n")
    assert mapping.equiv_counts(proven, "status") == (4, 4, [])
    undecided = ("Found 4 $equiv cells in equiv:\n  Of those cells 3 are proven and 1 are unproven.\n"
                 "  Unproven $equiv $auto$equiv_make.cc:258:find_same_wires$55: \\y_oai_gold \\y_oai_gate\n")
    assert mapping.equiv_counts(undecided, "status") == (4, 3, ["y_oai"])
    for text in ("", "Found 4 $equiv cells in equiv:\n  Of those cells 3 are proven and 0 are unproven.\n"):
        with pytest.raises(mapping.MappingError, match="^status: "):
            mapping.equiv_counts(text, "status")


def test_timing_report_without_a_path_is_refused():
    lines = ["Startpoint: c (input port clocked by virtual)", "Endpoint: bus (output port clocked by virtual)",
             "             0.2959   data arrival time"]
    assert mapping.arrival(lines, "sta.log") == (0.2959, "c", "bus")
    for broken in (lines[:2], lines[1:], [lines[0], lines[1], "  nan   data arrival time"]):
        with pytest.raises(mapping.MappingError, match="^sta.log: no path"):
            mapping.arrival(broken, "sta.log")


def test_tribuf_after_synth_fails(mapped_project):
    """R4-7: synth before tribuf turns the z output into plain logic with no message."""
    script = mapped_project / "yosys" / "map.tcl"
    text = script.read_text()
    assert "yosys tribuf\nyosys synth" in text
    script.write_text(text.replace("yosys tribuf\nyosys synth -top $::env(TOP) -noabc\n",
                                   "yosys synth -top $::env(TOP) -noabc\nyosys tribuf\n"))
    result = mapping.run_mapping([("tt_025C_1v80", "ufleak", TT)])[0]
    assert not result.passed
    assert rows(result)["simulation"][1] is False
