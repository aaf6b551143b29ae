import re
import shutil

import pytest

from conftest import ROOT
from ufleak import cells, cli, corners, lib, pathcase, timedpaths

LISTED = "tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_100C_1v80, ss_n40C_1v60, ff_100C_1v95"


@pytest.fixture
def cases(project):
    """The project copy with every case of paths/ under its own paths/."""
    shutil.copytree(ROOT / "paths", project / "paths")
    return project / "paths"


def edit(path, old, new, run=None):
    """Replace old by new once, within the run-th [[run]] table (from 1) when run is given."""
    text = path.read_text()
    if run is None:
        assert old in text, f"{path} holds no '{old}'"
        path.write_text(text.replace(old, new, 1))
        return
    parts = text.split("[[run]]")
    assert old in parts[run], f"run {run} of {path} holds no '{old}'"
    parts[run] = parts[run].replace(old, new, 1)
    path.write_text("[[run]]".join(parts))


def line_of(path, number, text):
    assert path.read_text().splitlines()[number - 1] == text, f"{path}:{number} is not '{text}'"
    return number


def refused(folder, message):
    with pytest.raises(pathcase.PathError, match=message):
        pathcase.read_case(folder, cells.load())


# CORNERS AND LIBRARY SETS

def test_every_case_folder_is_read(cases):
    assert [case.name for case in pathcase.read_cases(cells.load())] == ["chain_hot", "chain_tt", "select_tt"]


def test_case_at_an_unlisted_corner_is_refused_not_dropped(cases):
    """Review case: chain_tt at tt_25C_1v80 dropped out and `ufleak paths` passed."""
    path = cases / "chain_tt" / "case.toml"
    edit(path, 'corner = "tt_025C_1v80"', 'corner = "tt_25C_1v80"')
    message = (f'^paths/chain_tt/case.toml:1: corner "tt_25C_1v80" is not a corner of conditions/corners.txt, '
               f'which lists {LISTED}$')
    with pytest.raises(pathcase.PathError, match=message):
        pathcase.read_cases(cells.load(), ["tt_025C_1v80"])
    results = timedpaths.run_paths([corners.parse("tt_025C_1v80")])
    assert [(result.name, result.passed) for result in results] == [("path cases", False)]
    assert re.search(message[1:], results[0].rows[0][1])


def test_case_folder_without_a_case_file_is_refused(cases):
    (cases / "chain_new").mkdir()
    with pytest.raises(pathcase.PathError, match="^paths/chain_new/case.toml: no such case file$"):
        pathcase.read_cases(cells.load())


def test_file_among_the_case_folders_is_refused(cases):
    (cases / "chain_new.toml").write_text((cases / "chain_tt" / "case.toml").read_text())
    with pytest.raises(pathcase.PathError, match="^paths/chain_new.toml: not a case folder, and paths/ holds "
                                                 "only case folders$"):
        pathcase.read_cases(cells.load())


def test_case_library_that_is_not_a_set_is_refused(cases):
    edit(cases / "chain_hot" / "case.toml", 'library = "ufleak_hot"', 'library = "ufleak_cold"')
    refused(cases / "chain_hot", '^paths/chain_hot/case.toml:2: library "ufleak_cold" is not a set of '
                                 'conditions/libraries.toml \\(ufleak, ufleak_hot\\)$')


def test_case_library_not_built_at_its_corner_is_refused(cases):
    edit(cases / "chain_hot" / "case.toml", 'corner = "ss_100C_1v60"', 'corner = "tt_025C_1v80"')
    refused(cases / "chain_hot", "^paths/chain_hot/case.toml:2: library set ufleak_hot is not built at "
                                 "tt_025C_1v80, only at ss_100C_1v60 \\(conditions/libraries.toml\\)$")


def test_case_library_built_at_every_corner_reads_at_either(cases):
    edit(cases / "chain_tt" / "case.toml", 'corner = "tt_025C_1v80"', 'corner = "ss_100C_1v60"')
    assert pathcase.read_case(cases / "chain_tt", cells.load()).corner == "ss_100C_1v60"


# STAGES ON THE PATH

def test_stage_off_its_run_path_is_refused(cases):
    """Review case: u2/X in the s to out_p run gave OpenSTA 'none' beside an ngspice figure."""
    path = cases / "select_tt" / "case.toml"
    edit(path, '["u1/X", "u3/Z"]', '["u2/X", "u3/Z"]', run=1)
    line = line_of(path, 11, 'stages = ["u2/X", "u3/Z"]')
    refused(cases / "select_tt", f"^paths/select_tt/case.toml:{line}: run 1 stage u2/X is not on the path "
                                 "from s to out_p$")


def test_last_stage_of_another_output_is_refused(cases):
    path = cases / "select_tt" / "case.toml"
    edit(path, '["u1/X", "u3/Z"]', '["u1/X", "u4/Z"]', run=2)
    line = line_of(path, 19, 'stages = ["u1/X", "u4/Z"]')
    refused(cases / "select_tt", f"^paths/select_tt/case.toml:{line}: run 2 stage u4/Z is not on the path "
                                 "from s to out_p$")


def test_stages_out_of_path_order_are_refused(cases):
    path = cases / "chain_tt" / "case.toml"
    edit(path, '"u2/Y", "u3/Y"', '"u3/Y", "u2/Y"', run=2)
    line_of(path, 17, 'stages = ["u1/Y", "u3/Y", "u2/Y", "u4/Y", "u5/X", "u6/Z"]')
    refused(cases / "chain_tt", "^paths/chain_tt/case.toml:17: run 2 stage u2/Y is not reached from u3/Y, "
                                "the stage before it$")


def test_stage_named_twice_is_refused(cases):
    path = cases / "chain_tt" / "case.toml"
    edit(path, '"u2/Y", "u3/Y"', '"u2/Y", "u2/Y", "u3/Y"', run=1)
    line_of(path, 10, 'stages = ["u1/Y", "u2/Y", "u2/Y", "u3/Y", "u4/Y", "u5/X", "u6/Z"]')
    refused(cases / "chain_tt", "^paths/chain_tt/case.toml:10: run 1 names stage u2/Y twice$")


ENABLE_OUT_N = '\n[[run]]\nfrom = "te"\nedge = "rise"\nto = "out_n"\noutput = "rise"\nstages = ["u4/Z"]\n' \
               'held = { s = 0 }\nhold = { out_n = 0 }\n'


@pytest.mark.parametrize("tied", [False, True])
def test_run_whose_target_its_source_does_not_reach_is_refused(cases, tied):
    """A tied input carries no edge, so TE tied high on u4 leaves out_n out of te's reach."""
    path = cases / "select_tt" / "case.toml"
    before = len(path.read_text().splitlines())
    path.write_text(path.read_text() + ENABLE_OUT_N)
    if not tied:
        assert pathcase.read_case(cases / "select_tt", cells.load()).runs[-1].stages == ["u4/Z"]
        return
    edit(cases / "select_tt" / "select_tt.v", ".TE(te), .Z(out_n)", ".TE(1'b1), .Z(out_n)")
    line = line_of(path, before + 5, 'to = "out_n"')
    refused(cases / "select_tt", f"^paths/select_tt/case.toml:{line}: run 7 to out_n is not reached from te "
                                 "through the cells of select_tt$")


# SDC LIMITS

@pytest.mark.parametrize("value, passes", [("0", False), ("0.0", False), ("0.0001", True)])
def test_input_transition_must_be_greater_than_zero(cases, value, passes):
    """Review case: a transition of 0 reached ngspice and stopped it with 'TSTEP is invalid'."""
    edit(cases / "chain_hot" / "chain_hot.sdc", "set_input_transition 0.05", f"set_input_transition {value}")
    if passes:
        assert pathcase.read_case(cases / "chain_hot", cells.load()).sdc["transition"]["in"] == 0.0001
    else:
        refused(cases / "chain_hot", f"^paths/chain_hot/chain_hot.sdc:4: input transition {value} is not "
                                     "greater than 0$")


def test_zero_load_and_delays_are_read(cases):
    edit(cases / "chain_hot" / "chain_hot.sdc", "set_load 0.005", "set_load 0")
    sdc = pathcase.read_case(cases / "chain_hot", cells.load()).sdc
    assert sdc["load"]["out"] == 0.0 and sdc["input_delay"]["in"] == 0.0 and sdc["output_delay"]["out"] == 0.0


def test_negative_transition_is_refused(cases):
    edit(cases / "chain_hot" / "chain_hot.sdc", "set_input_transition 0.05", "set_input_transition -0.05")
    refused(cases / "chain_hot", "^paths/chain_hot/chain_hot.sdc:4: value -0.05 is not a finite value >= 0$")


# CASE FILE MESSAGES

# (run, old text, new text, line, its text, message), the line being that of the key within the run
RUN_FAULTS = {
    "unknown key": (3, 'edge = "rise"', 'edge = "rise"\nedges = "rise"', 26, 'edges = "rise"',
                    "run 3 has unknown key edges"),
    "missing key": (3, 'output = "fall"\n', "", 23, "[[run]]", "run 3 has no 'output'"),
    "bad edge": (3, 'edge = "rise"', 'edge = "sideways"', 25, 'edge = "sideways"',
                 'run 3 edge "sideways" is neither rise nor fall'),
    "bad output": (4, 'output = "rise"', 'output = "up"', 35, 'output = "up"',
                   'run 4 output "up" is neither rise nor fall'),
    "held level": (3, "held = { te = 1 }", "held = { te = 2 }", 29, "held = { te = 2 }",
                   "run 3 held te = 2 is neither 0 nor 1"),
    "held true": (4, "held = { te = 1 }", "held = { te = true }", 37, "held = { te = true }",
                  "run 4 held te = true is neither 0 nor 1"),
    "held source": (3, "held = { te = 1 }", "held = { te = 1, s = 0 }", 29, "held = { te = 1, s = 0 }",
                    r"run 3 held names s, not another input of select_tt \(te\)"),
    "held short": (3, "held = { te = 1 }", "held = {}", 29, "held = {}",
                   r"run 3 must hold each other input \(te\) at 0 or 1, and holds no level for te"),
    "held absent": (3, "held = { te = 1 }\n", "", 23, "[[run]]",
                    r"run 3 must hold each other input \(te\) at 0 or 1, and holds no level for te"),
    "held not a table": (3, "held = { te = 1 }", "held = 1", 29, "held = 1",
                         "run 3 held 1 is not a table of input levels"),
    "hold level": (5, "hold = { out_p = 0 }", "hold = { out_p = 2 }", 48, "hold = { out_p = 2 }",
                   "run 5 hold out_p = 2 is neither 0 nor 1"),
    "hold port": (6, "hold = { out_p = 1 }", "hold = { out_q = 1 }", 57, "hold = { out_q = 1 }",
                  r"run 6 hold names out_q, not an output of select_tt \(out_p, out_n\)"),
    "stage not a cell output": (3, '["u2/X", "u4/Z"]', '["u2/Y", "u4/Z"]', 28, 'stages = ["u2/Y", "u4/Z"]',
                                "run 3 stage u2/Y is not a cell output of select_tt, as INSTANCE/PIN"),
    "stages not a list": (3, '["u2/X", "u4/Z"]', '"u2/X"', 28, 'stages = "u2/X"',
                          'run 3 stages "u2/X" is not a list of INSTANCE/PIN'),
    "no stage": (3, '["u2/X", "u4/Z"]', "[]", 28, "stages = []", "run 3 has no stage"),
    "from not an input": (3, 'from = "s"', 'from = "n2"', 24, 'from = "n2"',
                          r'run 3 from "n2" is not an input of select_tt \(s, te\)'),
    "to not an output": (3, 'to = "out_n"', 'to = "te"', 26, 'to = "te"',
                         r'run 3 to "te" is not an output of select_tt \(out_p, out_n\)'),
}


@pytest.mark.parametrize("fault", list(RUN_FAULTS))
def test_run_fault_names_its_key_line_and_value(cases, fault):
    """Review case: run messages cited the [[run]] line and counted runs from 0."""
    run, old, new, line, text, message = RUN_FAULTS[fault]
    path = cases / "select_tt" / "case.toml"
    edit(path, old, new, run=run)
    line_of(path, line, text)
    refused(cases / "select_tt", f"^paths/select_tt/case.toml:{line}: {message}$")


@pytest.mark.parametrize("run, line, other", [(1, 6, "te"), (5, 41, "s")])
def test_run_not_holding_every_other_input_names_its_header(cases, run, line, other):
    path = cases / "select_tt" / "case.toml"
    held = [text for text in path.read_text().split("[[run]]")[run].splitlines(keepends=True)
            if text.startswith("held")]
    edit(path, held[0], "", run=run)
    line_of(path, line, "[[run]]")
    refused(cases / "select_tt", f"^paths/select_tt/case.toml:{line}: run {run} must hold each other input "
                                 rf"\({other}\) at 0 or 1, and holds no level for {other}$")


def test_run_holding_an_input_at_a_bad_level_names_its_held_line(cases):
    edit(cases / "select_tt" / "case.toml", "held = { te = 1 }", "held = { te = 2 }", run=1)
    refused(cases / "select_tt", "^paths/select_tt/case.toml:12: run 1 held te = 2 is neither 0 nor 1$")


def test_held_level_in_a_subtable_names_its_own_line(cases):
    path = cases / "select_tt" / "case.toml"
    edit(path, "held = { s = 0 }\n", "", run=6)
    path.write_text(path.read_text() + "\n[run.held]\ns = 2\n")
    refused(cases / "select_tt", f"^paths/select_tt/case.toml:{line_of(path, 59, 's = 2')}: "
                                 "run 6 held s = 2 is neither 0 nor 1$")


@pytest.mark.parametrize("value, message", [
    ('"fast"', 'window "fast" is not a number'),
    ('"3e-9"', 'window "3e-9" is not a number'),
    ("true", "window true is not a number"),
    ("-3e-9", "window -3e-09 is not a finite value >= 0"),
])
def test_window_not_a_number_names_its_line_and_value(cases, value, message):
    edit(cases / "chain_hot" / "case.toml", "window = 3e-9", f"window = {value}")
    refused(cases / "chain_hot", f"^paths/chain_hot/case.toml:3: {message}$")


@pytest.mark.parametrize("old, new, line, message", [
    ('simulate_sdf = true', 'simulate_sdf = "yes"', 4, 'simulate_sdf "yes" is neither true nor false'),
    ('corner = "ss_100C_1v60"', "corner = 100", 1,
     f"corner 100 is not a corner of conditions/corners.txt, which lists {LISTED}"),
    ('library = "ufleak_hot"', 'library = ["ufleak_hot"]', 2,
     r'library \["ufleak_hot"\] is not a set of conditions/libraries.toml \(ufleak, ufleak_hot\)'),
    ("[[run]]", "[run]", 6, "run must be one or more \\[\\[run\\]\\] tables"),
])
def test_case_key_of_the_wrong_kind_names_its_line_and_value(cases, old, new, line, message):
    path = cases / "chain_hot" / "case.toml"
    edit(path, old, new)
    if new == "[run]":
        path.write_text(path.read_text().split("\n[[run]]")[0] + "\n")
    refused(cases / "chain_hot", f"^paths/chain_hot/case.toml:{line}: {message}$")


# CORNERS ON THE COMMAND LINE

@pytest.mark.parametrize("names, unlisted", [(["tt_25C_1v80"], "tt_25C_1v80"),
                                             (["ss_100C_1v60", "ff_100C_1v65", "tt_100C_1v70"],
                                              "ff_100C_1v65, tt_100C_1v70")])
def test_unlisted_corner_is_refused_by_the_selection(project, names, unlisted):
    with pytest.raises(corners.CornerError, match=f"^--corners names {unlisted}, not listed in "
                                                  f"conditions/corners.txt \\({LISTED}\\)$"):
        cli.selected(None, names)


def test_listed_corners_are_selected_in_the_order_given(project):
    _, chosen = cli.selected(None, ["ss_100C_1v60", "tt_025C_1v80"])
    assert [corner.name for corner in chosen] == ["ss_100C_1v60", "tt_025C_1v80"]


def ran(*arguments, **keywords):
    raise AssertionError("the step ran")


@pytest.mark.parametrize("step, module, name", [
    ("cells", cells, "write_cells"), ("lib", lib, "run_lib"), ("paths", timedpaths, "run_paths"),
    ("check", cli.check, "run_checks"), ("map", cli.check, "run_map"), ("timing", cli.timing, "run_timing"),
    ("leakage", cli.leakage, "run_leakage"), ("validate", cli.validate, "run_validation"),
    ("fit", cli.fit, "run_fit"), ("refine", cli.refine, "run_refine"), ("records", cli.records, "stale"),
])
def test_every_step_refuses_an_unlisted_corner(project, monkeypatch, capsys, step, module, name):
    """Review case: `ufleak paths --corners tt_25C_1v80` reported no path case there."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(module, name, ran)
    assert cli.main(["--root", str(project), step, "--corners", "tt_25C_1v80"]) == 1
    assert capsys.readouterr().err == (f"ufleak {step}: --corners names tt_25C_1v80, not listed in "
                                       f"conditions/corners.txt ({LISTED})\n")
    assert not (project / "build").exists()
