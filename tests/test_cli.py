import os
import re
import shlex
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from ufleak import cells, check, cli, corners, fit, leakage, lib, records, refine, release, sweep, timing, validate, vt


def readme_sweep():
    match = re.search(r"`(python3 -m ufleak sweep [^`]+)`", (ROOT / "README.md").read_text())
    return shlex.split(match.group(1))[3:]


def test_readme_sweep_command_goes_through_the_parser():
    """Review case 11: '--temp -40,25,125' was taken for an option."""
    options = cli.parse_arguments(readme_sweep())
    assert options.step == "sweep" and options.cell == "ufl_nand3_svt_1"
    assert cli._grid(options.temp, "--temp") == [-40.0, 25.0, 125.0]
    assert cli._grid(options.vdd, "--vdd") == [1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9, 1.95]
    assert cli._grid(options.k, "--k") == [1.0, 1.05]
    assert cli.parse_arguments(["sweep", "--temp=-40", "--k", "1.0"]).temp == "-40"


def test_garbled_sweep_grid_names_its_option():
    for text in ("-40,hot", "1:2", ""):
        try:
            cli._grid(text, "--temp")
        except ValueError as error:
            assert "--temp" in str(error)
        else:
            raise AssertionError(text)


def installed_copy(tmp_path):
    """The package alone, as pip puts it in site-packages, away from the project."""
    site = tmp_path / "site"
    shutil.copytree(ROOT / "ufleak", site / "ufleak", ignore=shutil.ignore_patterns("__pycache__"))
    return dict(os.environ, PYTHONPATH=str(site))


def test_installed_package_uses_the_current_folder_or_root(tmp_path):
    """Review case 10: the installed package looked for cells/cells.toml in site-packages."""
    environment = installed_copy(tmp_path)
    command = [sys.executable, "-m", "ufleak", "cells", "--cells", "sky130_fd_sc_hd__inv_8"]
    inside = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert inside.returncode == 0, inside.stderr
    assert "cells: sky130_fd_sc_hd__inv_8: 16 devices" in inside.stdout
    outside = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert outside.returncode == 1
    assert f"{tmp_path} holds no cells/cells.toml" in outside.stderr
    given = subprocess.run(command + ["--root", str(ROOT)], cwd=tmp_path, env=environment,
                           capture_output=True, text=True)
    assert given.returncode == 0, given.stderr


def test_sweep_plot_has_a_panel_per_state(tmp_path):
    """Review case 12: 32 series under one legend could not be read."""
    cell = cells.load(["sky130_fd_sc_hd__nand3_1"])[0]
    whens = [state.when for state in cells.states(cell)]
    rows = [{"vdd": vdd, "temp": temp, "k": k,
             "states": {when: 1e-12 * (1 + index) * vdd * k * (1 + temp / 100) for index, when in enumerate(whens)}}
            for vdd in (1.6, 1.8, 1.95) for temp in (-40.0, 25.0, 125.0) for k in (1.0, 1.05)]
    titles = sweep.sweep_plot(tmp_path / "sweep.png", cell, "tt", rows)
    assert titles == whens
    assert (tmp_path / "sweep.png").stat().st_size > 10000


def test_root_is_also_the_folder_of_pool_workers(tmp_path, monkeypatch):
    """Pool workers import the package afresh and take the project folder from their directory."""
    from ufleak import paths

    for folder in ("cells", "conditions"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.chdir(ROOT.parent)
    try:
        assert cli.main(["records", "--root", str(tmp_path), "--libs", "build/lib/none.lib"]) == 0
        assert os.getcwd() == str(tmp_path) and paths.BUILD == tmp_path / "build"
    finally:
        paths.set_root(ROOT)


def test_cells_module_has_one_import_name():
    """Review case 14: the cells module was cellmod in six modules and cell_model in one."""
    names = set()
    for path in (ROOT / "ufleak").glob("*.py"):
        names.update(re.findall(r"^from \. import cells as (\w+)", path.read_text(), flags=re.M))
    assert names == {"cellmod"}


def test_sets_give_their_cells_and_an_unknown_set_is_refused():
    command = [sys.executable, "-m", "ufleak", "cells", "--sets", "ufleak_hot"]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    given = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert given.returncode == 0, given.stderr
    named = re.findall(r"^cells: (\S+):", given.stdout, flags=re.M)
    assert named == corners.library_sets(cells.load())["ufleak_hot"][0]
    unknown = subprocess.run(command[:-1] + ["nokit_set"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert unknown.returncode == 1 and "no set nokit_set" in unknown.stderr


# STEP COMMANDS

INV = "sky130_fd_sc_hd__inv_8"
SELECTION = {"--root", "--cells", "--corners", "--release", "--sets"}
OWN_OPTIONS = {
    "cells": SELECTION, "leakage": SELECTION, "validate": SELECTION, "fit": SELECTION, "timing": SELECTION,
    "refine": SELECTION, "lib": SELECTION, "check": SELECTION,
    "paths": {"--root", "--corners", "--release", "--sets"}, "map": {"--root", "--corners", "--release", "--sets"},
    "vt": {"--root"},
    "verilog": {"--root", "--cells"},
    "sweep": {"--root", "--cell", "--process", "--vdd", "--temp", "--k", "--plot"},
    "records": {"--root", "--libs", "--corners"},
    "release": {"--root", "--plan"},
}
FLAGS = {"--release", "--plan"}

# Defaults of the former single parser, which every step keeps
OLD_DEFAULTS = {"root": None, "cells": "", "corners": "", "sets": "", "cell": None, "process": None,
                "vdd": "1.6:1.95:0.05", "temp": "-40,0,25,85,125", "k": "1.0", "plot": None, "libs": "",
                "release": False, "plan": False}


def help_text(words, capsys):
    with pytest.raises(SystemExit) as ended:
        cli.parse_arguments(words)
    assert ended.value.code == 0
    return capsys.readouterr().out


def test_each_step_has_its_own_help(capsys):
    assert set(cli.STEPS) == set(OWN_OPTIONS)
    for step, summary in cli.STEPS.items():
        text = help_text([step, "--help"], capsys)
        assert text.startswith(f"usage: ufleak {step} ")
        assert summary in " ".join(text.split())
        assert set(re.findall(r"--[a-z]+", text)) == OWN_OPTIONS[step] | {"--help"}, step
    sweep_help, lib_help = help_text(["sweep", "--help"], capsys), help_text(["lib", "--help"], capsys)
    assert "--vdd" in sweep_help and "--temp" in sweep_help and "--sets" not in sweep_help
    assert "--sets" in lib_help and "--vdd" not in lib_help and "--libs" not in lib_help


def test_step_list_gives_each_description(capsys):
    text = " ".join(help_text(["--help"], capsys).split())
    for step, summary in cli.STEPS.items():
        assert "\n" not in summary and len(summary) < 64
        assert f" {step} {summary}" in text


def test_unknown_step_is_refused(capsys):
    for words, message in ((["lint"], "invalid choice: 'lint'"), ([], "required: STEP"),
                           (["lib", "--vdd", "1.8"], "unrecognized arguments: --vdd=1.8")):
        with pytest.raises(SystemExit) as ended:
            cli.parse_arguments(words)
        assert ended.value.code == 2
        assert message in capsys.readouterr().err


def make_commands(values):
    """The ufleak command lines of the Makefile's recipes, with make's variables set to values."""
    text = (ROOT / "Makefile").read_text()
    select = re.search(r"^SELECT = (.*)$", text, flags=re.M).group(1)
    checked = re.search(r"^CHECKED = (.*)$", text, flags=re.M).group(1)
    commands = []
    for line in re.findall(r"^\t\$\(UFLEAK\) (.*)$", text, flags=re.M):
        line = line.replace("$(SELECT)", select).replace("$(CHECKED)", checked)
        line = re.sub(r"\$\(if \$\((\w+)\),([^()]*(?:\$\(\1\)[^()]*)?)\)",
                      lambda match: match.group(2) if values[match.group(1)] else "", line)
        line = re.sub(r"\$\((\w+)\)", lambda match: values[match.group(1)], line)
        commands.append(shlex.split(line))
    return commands


def written_commands():
    """The ufleak command lines that the README and the signoff configurations give."""
    commands = []
    for path in [ROOT / "README.md", *sorted((ROOT / "signoff").glob("*.toml"))]:
        commands += [shlex.split(line) for line in re.findall(r"python3 -m ufleak ([a-z][^`\"\n]*)", path.read_text())]
    return commands


def given(words):
    step, values, words = None, {}, list(words)
    while words:
        word = words.pop(0)
        if word in FLAGS:
            values[word[2:]] = True
        elif word.startswith("--"):
            name, joined, value = word.partition("=")
            values[name[2:]] = value if joined else words.pop(0)
        else:
            step = word
    return step, values


def test_command_forms_in_use_parse_as_before():
    narrowed = make_commands({"CORNERS": "tt_025C_1v80 ss_100C_1v60", "CELLS": f"{INV} ufl_ebuf_1",
                              "SETS": "ufleak_hot", "RELEASE": ""})
    plain = make_commands({"CORNERS": "", "CELLS": "", "SETS": "", "RELEASE": ""})
    released = make_commands({"CORNERS": "", "CELLS": "", "SETS": "", "RELEASE": "1"})
    assert ["check", "--release"] in released and ["release", "--plan"] in released
    assert {words[0] for words in narrowed} == set(cli.STEPS) - {"sweep", "records"}
    assert ["lib", "--corners", "tt_025C_1v80 ss_100C_1v60", "--cells", f"{INV} ufl_ebuf_1",
            "--sets", "ufleak_hot"] in narrowed
    assert ["verilog", "--cells", f"{INV} ufl_ebuf_1"] in narrowed and ["vt"] in narrowed
    written = written_commands()
    assert readme_sweep() in written and ["records", "--libs", "FILE"] in written
    assert ["lib", "--corners", "ss_100C_1v60", "--sets", "ufleak_hot"] in written
    tests = [["cells", "--cells", INV, "--root", "/project"], ["--root", "/project", "cells"],
             ["records", "--root", "/project", "--libs", "build/lib/none.lib"], ["cells", "--sets", "nokit_set"],
             ["sweep", "--temp=-40", "--k", "1.0"]]
    for words in narrowed + plain + released + written + tests:
        options = vars(cli.parse_arguments(words))
        step, values = given(words)
        assert options.pop("step") == step, words
        assert set(values) <= set(options), words
        assert options == {name: values.get(name, OLD_DEFAULTS[name]) for name in options}, words


INTERRUPTED = {
    "cells": (["cells", "--cells", INV], cells, "write_cells"),
    "leakage": (["leakage", "--cells", INV, "--corners", "tt_025C_1v80"], leakage, "run_leakage"),
    "validate": (["validate", "--cells", INV], validate, "run_validation"),
    "fit": (["fit", "--sets", "ufleak_hot"], fit, "run_fit"),
    "timing": (["timing", "--cells", INV, "--corners", "tt_025C_1v80"], timing, "run_timing"),
    "refine": (["refine", "--cells", INV], refine, "run_refine"),
    "vt": (["vt"], vt, "run_vt"),
    "lib": (["lib", "--corners", "ss_100C_1v60", "--sets", "ufleak_hot"], lib, "run_lib"),
    "verilog": (["verilog", "--cells", INV], records, "check"),
    "check": (["check", "--corners", "tt_025C_1v80"], check, "run_checks"),
    "paths": (["paths", "--corners", "tt_025C_1v80"], check, "run_paths"),
    "map": (["map", "--corners", "tt_025C_1v80"], check, "run_map"),
    "sweep": (readme_sweep(), sweep, "sweep"),
    "records": (["records", "--libs", "build/lib/none.lib"], records, "stale"),
    "release": (["release", "--plan"], release, "plan"),
}


def interrupt(*arguments, **keywords):
    raise KeyboardInterrupt


@pytest.mark.parametrize("step", list(INTERRUPTED))
def test_interrupted_step_ends_with_one_line(step, monkeypatch, capsys):
    words, module, name = INTERRUPTED[step]
    monkeypatch.setattr(module, name, interrupt)
    # Catch an interrupt that leaves main, because it would end the whole pytest session.
    try:
        status = cli.main(words)
    except KeyboardInterrupt:
        pytest.fail(f"the interrupt of {step} left cli.main")
    assert status == 130
    error = capsys.readouterr().err
    assert error.splitlines() == [f"ufleak {step}: interrupted"]
    assert "Traceback" not in error


def test_interrupted_run_exits_130_without_traceback():
    script = ("import runpy, sys\n"
              "from ufleak import timing\n"
              "def stop(*arguments):\n"
              "    raise KeyboardInterrupt\n"
              "timing.run_timing = stop\n"
              f"sys.argv = ['ufleak', 'timing', '--cells', '{INV}', '--corners', 'tt_025C_1v80']\n"
              "runpy.run_module('ufleak', run_name='__main__')\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 130
    assert run.stderr == "ufleak timing: interrupted\n"


# CONDITIONS READ FIRST

@pytest.mark.parametrize("text, message", [
    ('[ufleak]\ncells = ["ufl_ebuf_1"\n', "conditions/libraries.toml: Unclosed array"),
    ('[ufleak]\ncells = "built"\n[hot]\ncells = ["ufl_ebuf_1"]\ncorners = ["tt_025C_1V80"]\n',
     "conditions/libraries.toml:5: \\[hot\\] names tt_025C_1V80, not a corner"),
])
def test_a_bad_library_set_stops_the_first_step(project, capsys, text, message):
    (project / "conditions" / "libraries.toml").write_text(text)
    assert cli.main(["cells", "--root", str(project)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (project / "build" / "cells").exists()
    os.chdir(ROOT)


# PROBABILITIES READ FIRST

MUX_INPUTS = "[ufl_mux2_tg_1]\nA0 = 0.5\nA1 = 0.5\nS = 0.3\n"


def mux_whens():
    return [state.when for state in cells.states(cells.load(["ufl_mux2_tg_1"])[0])]


def mux_table(shares):
    words = ", ".join(f'"{when}" = {value!r}' for when, value in shares.items())
    return "[ufl_mux2_tg_1]\nstates = { " + words + " }\n"


def left_out():
    shares = dict.fromkeys(mux_whens(), 0.125)
    shares["!A0&!A1&!S"] += shares.pop("A0&A1&S")
    return mux_table(shares)


def summing_to(total):
    shares = dict.fromkeys(mux_whens(), 0.125)
    shares["A0&A1&S"] -= 1 - total
    return mux_table(shares)


def with_mux_section(project, section, key="states"):
    """Replace the mux section of the project copy's probability file, and give the line of
    the section's key."""
    path = project / "conditions" / "state_probability.toml"
    text = path.read_text()
    assert MUX_INPUTS in text
    path.write_text(text.replace(MUX_INPUTS, section))
    header = text[:text.index(MUX_INPUTS)].count("\n") + 1
    own = [number for number, line in enumerate(section.splitlines()) if line.startswith(f"{key} = ")]
    assert len(own) == 1 and own[0] > 0
    return header + own[0]


@pytest.mark.parametrize("section, fault, message", [
    (left_out, "states", "ufl_mux2_tg_1 state table leaves out A0&A1&S"),
    (lambda: summing_to(0.9), "states", "ufl_mux2_tg_1 state probabilities sum to 0.9, not 1"),
    (lambda: summing_to(1 - 2e-9), "states", "ufl_mux2_tg_1 state probabilities sum to 0.999999998, not 1"),
    (lambda: MUX_INPUTS.replace("S = 0.3", "S = -0.3"), "S", "ufl_mux2_tg_1.S = -0.3 is not a probability"),
])
def test_bad_probabilities_stop_the_cells_step(project, monkeypatch, capsys, section, fault, message):
    """Review case: each was refused only at lib or fit, after the leakage runs."""
    monkeypatch.chdir(ROOT)
    line = with_mux_section(project, section(), fault)
    assert cli.main(["--root", str(project), "cells"]) == 1
    assert capsys.readouterr().err == f"ufleak cells: conditions/state_probability.toml:{line}: {message}\n"
    assert not (project / "build").exists()


@pytest.mark.parametrize("section, key", [(lambda: summing_to(1 - 5e-10), "states"),
                                          (lambda: MUX_INPUTS.replace("S = 0.3", "S = 0"), "S")])
def test_probabilities_just_inside_the_rules_pass_the_cells_step(project, monkeypatch, section, key):
    monkeypatch.chdir(ROOT)
    with_mux_section(project, section(), key)
    assert cli.main(["--root", str(project), "cells", "--cells", "ufl_mux2_tg_1"]) == 0
    assert (project / "build" / "cells" / "ufl_mux2_tg_1.spice").is_file()


def test_missing_or_garbled_probability_file_stops_the_cells_step(project, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = project / "conditions" / "state_probability.toml"
    text = path.read_text()
    path.write_text(text.replace("[ufl_mux2_tg_1]", "[ufl_mux2_tg_1", 1))
    assert cli.main(["--root", str(project), "cells"]) == 1
    assert capsys.readouterr().err.startswith("ufleak cells: conditions/state_probability.toml: ")
    path.unlink()
    assert cli.main(["--root", str(project), "cells"]) == 1
    assert capsys.readouterr().err == ("ufleak cells: conditions/state_probability.toml is missing; "
                                       "it gives each input's probability of being high\n")
    assert not (project / "build").exists()


def test_leakage_step_refuses_a_short_state_table_before_any_deck(project, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    line = with_mux_section(project, left_out())
    assert cli.main(["--root", str(project), "leakage", "--cells", "ufl_mux2_tg_1", "--corners", "tt_025C_1v80"]) == 1
    assert capsys.readouterr().err == (f"ufleak leakage: conditions/state_probability.toml:{line}: "
                                       f"ufl_mux2_tg_1 state table leaves out A0&A1&S\n")
    assert not (project / "build" / "runs").exists()
    assert not (project / "build").exists()
