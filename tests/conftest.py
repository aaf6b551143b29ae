import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ufleak import paths  # noqa: E402

paths.set_root(ROOT)


@pytest.fixture
def project(tmp_path):
    """A copy of the project's inputs, with the copy as the project folder."""
    for folder in ("cells", "conditions", "signoff", "sta"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    paths.set_root(tmp_path)
    yield tmp_path
    paths.set_root(ROOT)


def patched_package(folder, patch):
    """A copy of the ufleak package in folder with a planted test patch applied, for PYTHONPATH."""
    assert patch.read_text().startswith("This patch is a deliberate test bug.")
    shutil.copytree(ROOT / "ufleak", folder / "ufleak", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return folder


def timing_log(points, values, vdd=1.8):
    """A log as a timing deck prints it: two blocks a point, the input's rise and then its fall,
    each from its own transient.

    values holds each point's printed names. A name ending in _rise or _fall prints in that
    edge's block; an echo_ name or an op's first_ or last_ name so ending prints there without
    the ending, and any other echo_ name prints in both. echo_input and first_input, the
    input's level at time 0, are 0 before the rise and VDD before the fall unless given, and
    last_input, its level in the final op, is the other rail. A value of None is left out."""
    lines = []
    for index, printed in enumerate(values[:len(points)]):
        for number, edge in enumerate(("rise", "fall")):
            start = 0.0 if edge == "rise" else vdd
            block = {"echo_input": start, "first_input": start, "last_input": vdd - start}
            for name, value in printed.items():
                ending = name.rsplit("_", 1)[-1]
                if name.startswith(("echo_", "first_", "last_")) and ending in ("rise", "fall"):
                    if ending == edge:
                        block[name[:-len(edge) - 1]] = value
                elif name.startswith("echo_") or ending == edge:
                    block[name] = value
            lines.append(f"@point {index} edge {number}")
            lines += [f"{name} = {value:.9e}" for name, value in block.items() if value is not None]
    return "\n".join(lines) + "\n"


def window_values(edge, charge, first=-1e-12, last=-1e-12, start=0.0, well=0.0):
    """Printed names of one edge's energy in a timing log: VPWR's charge over the window, VPB's,
    the output's level at time 0, and the VPWR currents of the initial and final ops (VPB's 0)."""
    return {f"charge_{edge}": charge, f"well_{edge}": well, f"start_{edge}": start,
            f"first_vpwr_{edge}": first, f"first_vpb_{edge}": 0.0,
            f"last_vpwr_{edge}": last, f"last_vpb_{edge}": 0.0}


def input_edges_per_run(text, prefixes=("vin_",)):
    """For each tran of a deck, the input sources that move in it and how many times each does.

    Sources named with one of prefixes are read; each is dc or a pwl whose braced expressions
    are worked out with the deck's .param values as the alterparam lines before that tran
    leave them. A tran with uic, or one not preceded by reset since the last alterparam,
    raises AssertionError, because it would not start from the DC operating point of the
    levels it was given."""
    import re

    params, sources, runs = {}, {}, []
    dirty = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".param":
            params.update(word.split("=", 1) for word in words[1:])
        elif words[0].startswith(prefixes):
            sources[words[0]] = line
        elif words[0] == "alterparam":
            name, value = words[1].split("=", 1)
            params[name] = value
            dirty = True
        elif words[0] == "reset":
            dirty = False
        elif words[0] == "tran":
            assert "uic" not in words, f"{line}: uic skips the DC operating point"
            assert not dirty, f"{line}: parameters altered with no reset after them"
            numbers = {name: float(eval(value, {}, {})) for name, value in params.items()}
            moved = {}
            for name, source in sources.items():
                match = re.search(r"pwl\((.*)\)", source)
                if not match:
                    assert " dc " in source, source
                    continue
                values = [float(eval(word.strip("{}"), {}, dict(numbers)))
                          for word in re.findall(r"\{[^}]*\}|\S+", match.group(1))]
                levels = values[1::2]
                changes = sum(1 for low, high in zip(levels, levels[1:]) if low != high)
                if changes:
                    moved[name] = changes
            runs.append(moved)
    return runs
