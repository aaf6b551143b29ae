import subprocess
import sys
from pathlib import Path

import pytest

from ufleak import paths, readcheck

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "one_cell.lib"


def variant(tmp_path, *changes):
    text = GOOD.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


def test_good_library():
    assert readcheck.check(GOOD) == ["ufl_case_inv"]


@pytest.mark.parametrize("changes, message", [
    ([("area : 3.7536;", "area : 3.7536 {;")], r"OpenSTA .*\n.*syntax error"),
    ([('when : "A";', 'when : "Q";')], r"OpenSTA .*\nWarning"),
    ([('            direction : "input";\n', "")], r"Yosys .*\nERROR: Missing or invalid direction"),
    ([('    cell (', '/*\n    cell ('), ("    }\n}\n", "    }\n*/\n}\n")], "OpenSTA .* built 0 cells"),
    ([('cell ("ufl_case_inv")', 'cel ("ufl_case_inv")')], "no cell groups"),
])
def test_faulty_library(tmp_path, changes, message):
    with pytest.raises(readcheck.ReadCheckError, match=message):
        readcheck.check(variant(tmp_path, *changes))


def test_missing_file_and_tool(tmp_path, monkeypatch):
    with pytest.raises(readcheck.ReadCheckError, match="no such file"):
        readcheck.check(CASES / "nokit.lib")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(readcheck.ReadCheckError, match="sta is not on PATH"):
        readcheck.check(GOOD)


def test_problem_lines():
    lines = ["Imported 1 cell types", "Warning: Ignoring cell", "ERROR: Syntax error", "Warning 1130: x"]
    assert readcheck.problems(lines) == lines[1:]


def test_command_exit_status(tmp_path):
    bad = variant(tmp_path, ("area : 3.7536;", "area : 3.7536 {;"))
    command = [sys.executable, "-m", "ufleak.readcheck"]
    assert subprocess.run(command + [str(GOOD)], cwd=paths.ROOT, capture_output=True).returncode == 0
    assert subprocess.run(command + [str(GOOD), str(bad)], cwd=paths.ROOT, capture_output=True).returncode == 1
