import os
import re
import shlex
import shutil
import subprocess
import sys

from conftest import ROOT
from ufleak import cells, cli, corners, sweep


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
