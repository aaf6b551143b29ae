import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import paths

PROBLEM = re.compile(r"warning|error", re.I)
CELL = re.compile(r'^[ \t]*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)


class ReadCheckError(RuntimeError):
    pass


def problems(lines):
    return [line for line in lines if PROBLEM.search(line)]


def _run(tool, command, environment, path):
    if shutil.which(command[0]) is None:
        raise ReadCheckError(f"{tool}: {command[0]} is not on PATH")
    result = subprocess.run(command, env={**os.environ, **environment}, capture_output=True,
                            text=True, timeout=600)
    lines = (result.stdout + result.stderr).splitlines()
    if result.returncode or problems(lines):
        shown = problems(lines) or lines[-20:]
        raise ReadCheckError(f"{tool} reading {path}: exit {result.returncode}\n" + "\n".join(shown))
    return lines


def _compare(tool, found, expected, path):
    if not found or sorted(found) != sorted(expected):
        raise ReadCheckError(f"{tool} reading {path}: built {len(found)} cells {sorted(found)}, "
                             f"the file has {len(expected)} {sorted(expected)}")


def check(path):
    """Cell names of a Liberty file that OpenSTA and Yosys both read with no warning."""
    path = Path(path).resolve()
    if not path.is_file():
        raise ReadCheckError(f"{path}: no such file")
    expected = CELL.findall(path.read_text())
    if not expected:
        raise ReadCheckError(f"{path}: no cell groups")

    lines = _run("OpenSTA", ["sta", "-no_init", "-no_splash", "-exit", str(paths.ROOT / "sta" / "read_lib.tcl")],
                 {"LIBERTY": str(path)}, path)
    counts = [line.split()[2] for line in lines if line.startswith("ufleak cells ")]
    found = [line.split(None, 2)[2] for line in lines if line.startswith("ufleak cell ")]
    if counts != [str(len(found))]:
        raise ReadCheckError(f"OpenSTA reading {path}: no cell count reported\n" + "\n".join(lines))
    _compare("OpenSTA", found, expected, path)

    # Yosys prints nothing but warnings and errors under -q, so the cell list goes through a file
    with tempfile.TemporaryDirectory() as directory:
        listing = Path(directory) / "cells.txt"
        _run("Yosys", ["yosys", "-q", "-c", str(paths.ROOT / "sta" / "read_lib_yosys.tcl")],
             {"LIBERTY": str(path), "CELL_LIST": str(listing)}, path)
        if not listing.is_file():
            raise ReadCheckError(f"Yosys reading {path}: no cell list written")
        found = [line.strip() for line in listing.read_text().splitlines()
                 if line.strip() and "/" not in line]
    _compare("Yosys", found, expected, path)
    return expected


def main(argv=None):
    files = sys.argv[1:] if argv is None else argv
    if not files:
        print("usage: python3 -m ufleak.readcheck FILE...", file=sys.stderr)
        return 1
    failed = False
    for name in files:
        try:
            cells = check(name)
            print(f"{name}: OpenSTA and Yosys read {len(cells)} cells with no warning")
        except ReadCheckError as error:
            print(error, file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
