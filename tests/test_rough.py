import dataclasses
import os
import re
import subprocess
import sys

import pytest
from conftest import ROOT

from ufleak import cells, corners, kitlib, paths, records, rough, spice, timing

TT = corners.parse("tt_025C_1v80")
LIBRARY = ROOT / "lib" / "ufleak__tt_025C_1v80.lib"
NAND3 = "sky130_fd_sc_hd__nand3_1"
EBUF = "ufl_ebuf_1"
VDD = 1.8
FJ = 1e-15                      # J
FF = 1e-15                      # F
PS = 1e-12                      # s

# Made-up written indices, unevenly spaced
SLEW_INDEX = [0.01e-9, 0.03e-9, 0.1e-9, 0.4e-9, 1.5e-9]
LOAD_INDEX = [0.5e-15, 1e-15, 3e-15, 9e-15]
LABELS = [f"{cell} {pin} {edge}_power" for cell in (NAND3, EBUF, "ufl_mux2_tg_1")
          for pin in ("A", "B", "S", "TE") for edge in ("rise", "fall")]

# Z's capacitance as a timing result would give it
EBUF_TIMING = {"capacitance": {"Z": {"rise": 1.62 * FF, "fall": 1.51 * FF}}}


def close(value):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two femtojoules."""
    return pytest.approx(value, rel=1e-9, abs=0)


# POINTS OFF THE GRID

def share(axis, value):
    """(interval, share of that interval) at which a value lies on an axis."""
    for interval in range(len(axis) - 1):
        if axis[interval] <= value <= axis[interval + 1]:
            return interval, (value - axis[interval]) / (axis[interval + 1] - axis[interval])
    raise AssertionError(f"{value} lies off the axis {axis}")


def off_entries_and_centre(portion):
    return min(abs(portion - mark) for mark in (0.0, 0.5, 1.0)) >= 0.1


def test_points_lie_off_every_entry_and_centre():
    for label in LABELS:
        for slew, load in rough.points(SLEW_INDEX, LOAD_INDEX, label):
            assert off_entries_and_centre(share(SLEW_INDEX, slew)[1]), (label, slew)
            assert off_entries_and_centre(share(LOAD_INDEX, load)[1]), (label, load)
        for slew in rough.slews(SLEW_INDEX, label):
            assert off_entries_and_centre(share(SLEW_INDEX, slew)[1]), (label, slew)


def test_points_take_the_last_interval_of_each_axis():
    last_slew, last_load = len(SLEW_INDEX) - 2, len(LOAD_INDEX) - 2
    for label in LABELS:
        chosen = rough.points(SLEW_INDEX, LOAD_INDEX, label)
        assert any(share(SLEW_INDEX, slew)[0] == last_slew for slew, _ in chosen), label
        assert any(share(LOAD_INDEX, load)[0] == last_load for _, load in chosen), label
        assert any(share(SLEW_INDEX, slew)[0] == last_slew for slew in rough.slews(SLEW_INDEX, label)), label


def test_points_repeat_for_a_label_and_differ_between_labels():
    drawn = {label: rough.points(SLEW_INDEX, LOAD_INDEX, label) for label in LABELS}
    assert all(rough.points(SLEW_INDEX, LOAD_INDEX, label) == points for label, points in drawn.items())
    assert len({tuple(points) for points in drawn.values()}) == len(LABELS)
    toggles = {label: rough.slews(SLEW_INDEX, label) for label in LABELS}
    assert all(rough.slews(SLEW_INDEX, label) == slews for label, slews in toggles.items())
    assert len({tuple(slews) for slews in toggles.values()}) == len(LABELS)


def test_points_repeat_in_another_process():
    # A second interpreter with its own string hashing must draw the same points
    script = ("import sys; sys.path.insert(0, sys.argv[1]); from ufleak import rough; "
              f"print(repr(rough.points({SLEW_INDEX!r}, {LOAD_INDEX!r}, {LABELS[0]!r})), "
              f"repr(rough.slews({SLEW_INDEX!r}, {LABELS[0]!r})))")
    environment = dict(os.environ, PYTHONHASHSEED="12345")
    result = subprocess.run([sys.executable, "-c", script, str(ROOT)], capture_output=True, text=True,
                            env=environment, check=True)
    here = f"{rough.points(SLEW_INDEX, LOAD_INDEX, LABELS[0])!r} {rough.slews(SLEW_INDEX, LABELS[0])!r}"
    assert result.stdout.strip() == here


def test_index_of_one_point_is_refused():
    with pytest.raises(rough.RoughError, match="two points on each index"):
        rough.points(SLEW_INDEX, LOAD_INDEX[:1], "one load")
    with pytest.raises(rough.RoughError, match="two points on its index"):
        rough.slews(SLEW_INDEX[:1], "one slew")


# BOUNDS

def bound_cases():
    cases = []
    for figure_name, direct, allowed in (("energy", 10 * FJ, 0.5 * FJ),          # 5%
                                         ("energy", 1 * FJ, 0.1 * FJ),           # floor
                                         ("toggle energy", 1 * FJ, 0.1 * FJ),
                                         ("disable delay", 1000 * PS, 50 * PS),
                                         ("disable delay", 20 * PS, 2 * PS),
                                         ("capacitance", 2 * FF, 0.1 * FF)):
        for side in (1, -1):
            for scale, passes in ((0.999, True), (1.001, False)):
                cases.append((figure_name, direct, side * scale * allowed, passes))
    return cases


@pytest.mark.parametrize("figure_name, direct, offset, passes", bound_cases())
def test_bound_just_inside_and_past_on_either_side(figure_name, direct, offset, passes):
    ratio, text = rough.compare({"figure": figure_name, "table": direct + offset}, direct)
    assert (ratio <= 1) == passes
    assert text.endswith(f"{ratio:.2f} of the bound")


def test_bound_units_and_floors():
    allowed, unit = rough.bound({"figure": "energy"}, 1 * FJ)
    assert (allowed, unit) == (close(0.1 * FJ), "fJ")
    allowed, unit = rough.bound({"figure": "disable delay"}, 20 * PS)
    assert (allowed, unit) == (close(2 * PS), "ps")

    # capacitance has no floor
    allowed, unit = rough.bound({"figure": "capacitance"}, 0.01 * FF)
    assert (allowed, unit) == (close(0.0005 * FF), "fF")


# NEGATIVE ENERGY

def test_negative_energy_bound_takes_the_magnitude():
    item = {"figure": "energy"}
    allowed, _ = rough.bound(item, -4 * FJ)
    assert allowed == close(0.2 * FJ)
    assert rough.compare(dict(item, table=-4.199 * FJ), -4 * FJ)[0] <= 1
    assert rough.compare(dict(item, table=-3.801 * FJ), -4 * FJ)[0] <= 1
    assert rough.compare(dict(item, table=-4.201 * FJ), -4 * FJ)[0] > 1
    assert rough.compare(dict(item, table=-1.0999 * FJ), -1 * FJ)[0] <= 1
    assert rough.compare(dict(item, table=-1.1001 * FJ), -1 * FJ)[0] > 1


def test_energy_of_the_wrong_sign_fails():
    item = {"figure": "energy", "table": 4 * FJ}
    ratio, text = rough.compare(item, -4 * FJ)
    assert ratio > 1
    assert "table 4 fJ, ngspice -4 fJ" in text
    assert rough.compare({"figure": "energy", "table": -4 * FJ}, 4 * FJ)[0] > 1


def test_written_negative_toggle_energy_against_both_signs():
    header = kitlib.read_header(LIBRARY)
    table = rough.power_tables(LIBRARY, NAND3)[("A", None)]["rise_power"]
    written = rough.lookup(table, 100 * PS, 0.0, rough.scales(header))
    assert -4 * FJ < written < -1 * FJ
    item = {"figure": "toggle energy", "table": written}
    assert rough.compare(item, written * 1.04)[0] <= 1
    assert rough.compare(item, written * 0.96)[0] <= 1
    assert rough.compare(item, -written)[0] > 1


# ENERGY

def window_run(output_edge=None, load=2 * FF, end=3e-9, ramp=0.2e-9):
    run = {"kind": "arc" if output_edge else "toggle", "pin": "A", "load": load,
           "times": {"end": end, "ramp": ramp}}
    if output_edge:
        run["output_edge"] = output_edge
    return run


# Printed values: 5 fC drawn from VPWR and 1 fC from VPB; the initial state draws 0.2 uA from VPWR
# and the final state 0.4 uA from VPWR and 0.1 uA from VPB; the output rises from 0 to VDD
STATES = {"first_vpwr": -0.2e-6, "first_vpb": 0.0, "last_vpwr": -0.4e-6, "last_vpb": -0.1e-6}
DRAWN = {"q_vpwr": -5e-15, "q_vpb": -1e-15, **STATES, "v_start": 0.0, "v_out": VDD}


@pytest.mark.parametrize("output_edge, block, want", [
    # 10.8 fJ drawn; the input's 50% point lies at 1 ns + 0.1 ns, so the leakage is
    # 1.8 V x (0.2 uA x 1.1 ns + 0.5 uA x 1.9 ns) = 2.106 fJ (the mean of the currents over
    # the whole window would take 1.89 fJ); 2 fF x 1.8 V x 1.8 V = 6.48 fJ on a rising output
    ("rise", DRAWN, 2.214e-15),
    ("fall", DRAWN, 8.694e-15),
    (None, DRAWN, 8.694e-15),

    # an output 10 mV short of VDD that started 2 mV above 0 charged its load by 1.788 V: 6.4368 fJ
    ("rise", dict(DRAWN, v_start=0.002, v_out=VDD - 0.01), 2.2572e-15),

    # 0.5 fC given back to VPWR and 1 fC drawn from VPB: 0.9 fJ less the leakage
    (None, dict(DRAWN, q_vpwr=0.5e-15), -1.206e-15),
])
def test_energy_against_a_hand_calculation(output_edge, block, want):
    assert rough.energy(block, window_run(output_edge), VDD) == close(want)


# FIGURES AND THE GREATEST

def arc_block(delay, q_vpwr, v_out=VDD):
    return {"delay": delay, "q_vpwr": q_vpwr, "q_vpb": 0.0, **dict.fromkeys(STATES, 0.0), "v_start": 0.0,
            "v_out": v_out}


@pytest.mark.parametrize("slow, fast", [
    (arc_block(120 * PS, -6e-15), arc_block(100 * PS, -5e-15)),
    (arc_block(120 * PS, -5e-15), arc_block(100 * PS, -6e-15)),
])
def test_energy_is_the_slowest_side_states_in_either_order(slow, fast):
    want = rough.energy(slow, window_run("rise"), VDD)
    for blocks in ((slow, fast), (fast, slow)):
        item = {"figure": "energy", "runs": [window_run("rise"), window_run("rise")]}
        assert rough.figure(item, list(blocks), VDD, "two sides") == close(want)


def disable_run(level):
    return {"kind": "disable", "pin": "TE", "level": level}


def test_disable_delay_is_the_greatest_in_either_order():
    blocks = [{"delay": 300 * PS, "v_out": 0.5 * VDD}, {"delay": 340 * PS, "v_out": 0.5 * VDD}]
    item = {"figure": "disable delay", "runs": [disable_run(1), disable_run(1)]}
    assert rough.figure(item, blocks, VDD, "two sides") == close(340 * PS)
    assert rough.figure(item, blocks[::-1], VDD, "two sides") == close(340 * PS)


def test_capacitance_is_the_greater_in_either_order():
    runs = [{"kind": "output capacitance", "edge": "fall"}] * 2
    blocks = [{"q_moving": -3.6e-15, "v_out": 0.0}, {"q_moving": -4.5e-15, "v_out": 0.0}]
    item = {"figure": "capacitance", "runs": runs}
    assert rough.figure(item, blocks, VDD, "two states") == close(2.5 * FF)
    assert rough.figure(item, blocks[::-1], VDD, "two states") == close(2.5 * FF)


@pytest.mark.parametrize("output_edge, v_out, passes", [
    ("rise", VDD * 0.9801, True),
    ("rise", VDD * 0.9799, False),
    ("fall", VDD * 0.0199, True),
    ("fall", VDD * 0.0201, False),
])
def test_arc_output_must_end_at_its_rail(output_edge, v_out, passes):
    run = window_run(output_edge)
    if passes:
        rough.settled({"v_out": v_out}, run, VDD, "arc")
    else:
        with pytest.raises(rough.RoughError, match="the window is too short"):
            rough.settled({"v_out": v_out}, run, VDD, "arc")


# DISABLE WITHOUT A MOVE

@pytest.mark.parametrize("level, v_out, passes", [
    (1, VDD, False),
    (1, VDD * 0.9 + 0.001, False),
    (1, VDD * 0.9 - 0.001, True),
    (0, 0.0, False),
    (0, VDD * 0.1 - 0.001, False),
    (0, VDD * 0.1 + 0.001, True),
])
def test_disabled_output_must_move_a_tenth_of_vdd(level, v_out, passes):
    item = {"figure": "disable delay", "runs": [disable_run(level)]}
    block = {"delay": 250 * PS, "v_out": v_out}
    if passes:
        assert rough.figure(item, [block], VDD, "TE Z") == close(250 * PS)
    else:
        with pytest.raises(rough.RoughError, match=r"TE Z: .* has not moved 0\.1 of VDD from its rail"):
            rough.figure(item, [block], VDD, "TE Z")


def disable_only(monkeypatch, count=None):
    """Keep the disable items of a cell only, the first count of them where given."""
    items = rough.items

    def chosen(*args, **kwargs):
        found = [item for item in items(*args, **kwargs) if item["figure"] == "disable delay"]
        return found[:count] if count else found

    monkeypatch.setattr(rough, "items", chosen)


def quiet_check(monkeypatch, timing_result=None):
    """The timing result run_rough reads, and its report held in a dict rather than written."""
    monkeypatch.setattr(records, "read_json", lambda path: timing_result or {})
    written = {}
    monkeypatch.setattr(paths, "write_text", lambda path, text: written.update({path.name: text}))
    return written


def test_stuck_disable_fails_its_rows_in_the_check(monkeypatch):
    disable_only(monkeypatch)
    quiet_check(monkeypatch, EBUF_TIMING)

    sessions = []
    run_cell = rough.run_cell

    def kept(*args):
        found, cell_sessions, jobs = run_cell(*args)
        sessions.extend(runs for _, runs in cell_sessions)
        return found, cell_sessions, jobs

    # Z left at the rail it started from, with a delay as if one had been printed
    def printed(jobs, quiet=False):
        return [[{"delay": 250 * PS, "v_out": VDD * run["level"]} for run in runs] for runs in sessions]

    monkeypatch.setattr(rough, "run_cell", kept)
    monkeypatch.setattr(spice, "run_jobs", printed)
    results = rough.run_rough(cells.load([EBUF]), [(TT, "ufleak", LIBRARY, [EBUF])])
    assert [result.name for result in results] == [f"rough disable delay {EBUF} {TT.name}"]
    rows = results[0].rows
    assert len(rows) == 6 and not results[0].passed
    assert all("has not moved 0.1 of VDD" in text and not passed for _, text, passed in rows)


@pytest.fixture(scope="module")
def stuck_disable():
    """The check of ufl_ebuf_1's first disable item in ngspice, its disable resistor a million times
    the cell list's in a window sized for the cell list's own."""
    cell = cells.load([EBUF])[0]
    own = timing.disable_resistor(cell)
    stuck = dataclasses.replace(cell, info=dict(cell.info, disable_resistor=own * 1e6))
    schedule = rough.schedule
    with pytest.MonkeyPatch.context() as patch:
        disable_only(patch, 1)
        quiet_check(patch, EBUF_TIMING)
        patch.setattr(rough, "schedule", lambda cell, corner, run, delays, units, factor, resistor:
                      schedule(cell, corner, run, delays, units, factor, own))
        return rough.run_rough([stuck], [(TT, "test_rough_stuck", LIBRARY, [EBUF])])


def test_stuck_disable_in_ngspice_gives_no_delay(stuck_disable):
    assert stuck_disable and not any(result.passed for result in stuck_disable)
    rows = [row for result in stuck_disable for row in result.rows]
    assert not any(re.search(r"ngspice [-\d.e+]+ ps", text) for _, text, _ in rows)


def test_stuck_disable_in_ngspice_fails_its_own_row(stuck_disable):
    results = {result.name: result for result in stuck_disable}
    result = results[f"rough disable delay {EBUF} {TT.name}"]
    assert len(result.rows) == 1 and not result.passed
    assert "has not moved 0.1 of VDD" in result.rows[0][1]


# WRITTEN LIBRARY

def cut_table(lines, first):
    """Cuts the rise_power of Y's first internal_power group and gives the group's line."""
    pin = next(number for number in range(first, len(lines)) if 'pin ("Y")' in lines[number])
    group = next(number for number in range(pin, len(lines)) if "internal_power" in lines[number])
    start = next(number for number in range(group, len(lines)) if "rise_power" in lines[number])
    end = next(number for number in range(start, len(lines)) if lines[number].strip() == "}")
    del lines[start:end + 1]
    return group + 1, "0 rise_power tables where one is written"


def values_line(lines, first, output):
    """The values line of the first rise_power of Y (output) or of the first input pin."""
    start = first
    if output:
        start = next(number for number in range(first, len(lines)) if 'pin ("Y")' in lines[number])
        start = next(number for number in range(start, len(lines)) if "internal_power" in lines[number])
    table = next(number for number in range(start, len(lines)) if "rise_power" in lines[number])
    return next(number for number in range(table, len(lines)) if lines[number].strip().startswith("values("))


def word_in_values(lines, first):
    number = values_line(lines, first, True)
    lines[number] = re.sub(r'values\("[^,]+', 'values("high', lines[number])
    return number + 1, "values holds a word that is not a number"


def short_row(lines, first, output):
    number = values_line(lines, first, output)
    lines[number] = re.sub(r',\s*[^,"]+"', '"', lines[number], count=1)
    return number + 1, "rise_power values do not match its " + ("indices" if output else "index")


EDITS = {
    "missing": cut_table,
    "word": word_in_values,
    "row": lambda lines, first: short_row(lines, first, True),
    "own": lambda lines, first: short_row(lines, first, False),
}


@pytest.fixture(params=sorted(EDITS))
def broken(request, tmp_path):
    """(path, line, message) of a copy of the library with one power table of nand3_1 cut or garbled."""
    lines = LIBRARY.read_text().splitlines(keepends=True)
    first = next(number for number, line in enumerate(lines) if f'cell ("{NAND3}")' in line)
    line, message = EDITS[request.param](lines, first)
    path = tmp_path / LIBRARY.name
    path.write_text("".join(lines))
    return path, line, message


def test_broken_power_table_names_file_and_line(broken):
    path, line, message = broken
    with pytest.raises(ValueError, match=re.escape(f"{path}:{line}: ") + ".*" + re.escape(message)):
        rough.power_tables(path, NAND3)


def test_broken_power_table_fails_the_check(broken, monkeypatch):
    path, line, message = broken
    written = quiet_check(monkeypatch)
    results = rough.run_rough(cells.load([NAND3]), [(TT, "ufleak", path, [NAND3])])
    assert [result.name for result in results] == [f"rough {NAND3} {TT.name}"]
    assert not results[0].passed
    assert f"{path}:{line}: " in results[0].rows[0][1] and message in results[0].rows[0][1]
    assert NAND3 not in written["rough.md"]


def test_written_library_gives_every_power_table():
    tables = rough.power_tables(LIBRARY, NAND3)
    assert {key for key in tables if key[1] is None} == {("A", None), ("B", None), ("C", None)}
    assert {key[0] for key in tables if key[1] is not None} == {"A", "B", "C"}
    for key, pair in tables.items():
        assert set(pair) == {"rise_power", "fall_power"}
        assert (pair["rise_power"][1] is None) == (key[1] is None)


# ITEMS OF THE THREE-STATE BUFFER

def test_three_state_items_take_z_from_the_timing_result():
    cell = cells.load([EBUF])[0]
    found = rough.items(cell, LIBRARY, kitlib.read_header(LIBRARY), EBUF_TIMING)
    output = [item for item in found if item.get("output")]
    assert sorted(item["label"] for item in output) == ["Z fall_capacitance", "Z rise_capacitance"]
    for item in output:
        edge = item["label"].split()[1].split("_")[0]
        assert item["table"] == EBUF_TIMING["capacitance"]["Z"][edge]
        assert item["runs"] and all(run["kind"] == "output capacitance" for run in item["runs"])
        assert rough.compare(item, item["table"])[1].startswith("timing result (not written)")

    # both edges of Z, each level of A
    disable = [item for item in found if item["figure"] == "disable delay"]
    assert len(disable) == 6
    assert {(item["level"], run["side"]["A"]) for item in disable for run in item["runs"]} == {(0, 0), (1, 1)}

    with pytest.raises(rough.RoughError, match="no capacitance of Z in its timing result"):
        rough.items(cell, LIBRARY, kitlib.read_header(LIBRARY), {})


# PARSER

ARC_RUN = {"kind": "arc", "pin": "A", "input_edge": "rise", "output_edge": "fall", "start": 0.0}
ARC_BLOCK = {"at_start": 0.0, "v_out": 0.0, "v_start": VDD, "q_vpwr": -3e-15, "q_vpb": -0.1e-15,
             "q_vgnd": 2e-15, "q_vnb": 0.1e-15, "first_vpwr": -1e-11, "first_vpb": -1e-13,
             "first_vgnd": 1e-11, "first_vnb": 1e-13, "first_moving": 0.0, "last_vpwr": -2e-11,
             "last_vpb": -2e-13, "last_vgnd": 2e-11, "last_vnb": 2e-13, "last_moving": VDD, "delay": 40e-12}
CAPACITANCE_RUN = {"kind": "capacitance", "pin": "B", "edge": "fall", "start": VDD}
CAPACITANCE_BLOCK = {"at_start": VDD, "v_out": 0.0, "q_moving": -3.6e-15}


def log_of(*blocks):
    lines = ["Note: Simulation executed from .control section"]
    for index, block in enumerate(blocks):
        lines.append(f"@run {index}")
        lines += [f"{name:20s}=  {value:.9e}" for name, value in block.items()]
    return "\n".join(lines) + "\n"


def test_clean_log_gives_each_runs_values():
    found = rough.parse(log_of(ARC_BLOCK, CAPACITANCE_BLOCK), "nand3", [ARC_RUN, CAPACITANCE_RUN], VDD)
    assert found == [close(ARC_BLOCK), close(CAPACITANCE_BLOCK)]


@pytest.mark.parametrize("log, run", [("", r"run 0 \(arc A\)"), (log_of(ARC_BLOCK), r"run 1 \(capacitance B\)")])
def test_run_that_printed_nothing_is_refused(log, run):
    with pytest.raises(spice.SimulationError, match=rf"nand3, {run}: nothing printed"):
        rough.parse(log, "nand3", [ARC_RUN, CAPACITANCE_RUN], VDD)


@pytest.mark.parametrize("run, block, name", [(ARC_RUN, ARC_BLOCK, name) for name in ARC_BLOCK]
                         + [(CAPACITANCE_RUN, CAPACITANCE_BLOCK, name) for name in CAPACITANCE_BLOCK])
def test_run_missing_a_value_is_refused(run, block, name):
    short = {key: value for key, value in block.items() if key != name}
    with pytest.raises(spice.SimulationError, match=rf"run 0 .*: {name} missing from the output"):
        rough.parse(log_of(short), "nand3", [run], VDD)


@pytest.mark.parametrize("start, passes", [(0.9e-6 * VDD, True), (1.1e-6 * VDD, False), (VDD, False)])
def test_moving_source_must_start_at_its_level(start, passes):
    log = log_of(dict(ARC_BLOCK, at_start=start))
    if passes:
        rough.parse(log, "nand3", [ARC_RUN], VDD)
    else:
        with pytest.raises(spice.SimulationError, match="the moving source starts at"):
            rough.parse(log, "nand3", [ARC_RUN], VDD)


@pytest.mark.parametrize("state, value, passes", [
    ("first_moving", 0.9e-6 * VDD, True), ("first_moving", 1.1e-6 * VDD, False),
    ("last_moving", VDD * (1 - 0.9e-6), True), ("last_moving", VDD * (1 - 1.1e-6), False),
    ("last_moving", 0.0, False),
])
def test_each_op_must_hold_the_moving_pin_at_its_state(state, value, passes):
    log = log_of(dict(ARC_BLOCK, **{state: value}))
    if passes:
        rough.parse(log, "nand3", [ARC_RUN], VDD)
    else:
        with pytest.raises(spice.SimulationError, match=f"the {state.split('_')[0]} op has the moving pin at"):
            rough.parse(log, "nand3", [ARC_RUN], VDD)


def test_energy_runs_have_an_op_at_each_state_and_other_runs_none():
    """An arc's final op moves the pin to its final level; an enable run's also releases the hold,
    so that the final op has the output driven; a capacitance run needs no op."""
    nand3 = cells.load([NAND3])[0]
    arc = {"kind": "arc", "pin": "B", "side": {"A": 1, "C": 1}, "input_edge": "fall", "output_edge": "rise"}
    ops = rough.state_ops(nand3, arc, "pin_b")
    assert ops["first"].splitlines()[:2] == ["reset", "op"] and "let first_vpb = i(vvpb)" in ops["first"]
    assert ops["last"].splitlines()[:3] == ["alterparam from_b=0", "reset", "op"]
    assert "let last_moving = v(pin_b)" in ops["last"]
    ebuf = cells.load([EBUF])[0]
    enable = {"kind": "enable", "pin": "TE", "side": {"A": 1}, "input_edge": "rise", "output_edge": "rise"}
    assert rough.state_ops(ebuf, enable, "pin_te")["last"].splitlines()[:3] == [
        "alterparam from_te=1", "alterparam hold=0", "reset"]
    capacitance_run = {"kind": "capacitance", "pin": "A", "edge": "rise", "before": {"A": 0, "B": 1, "C": 1}}
    assert rough.state_ops(nand3, capacitance_run, "pin_a") == {"first": "", "last": ""}


# REPORT

def test_report_keeps_the_worst_ratio_in_either_order():
    rows = [(NAND3, "energy", TT.name, 0.31, "A rise_power", "lesser"),
            (NAND3, "energy", TT.name, 0.72, "B rise_power", "greater"),
            (NAND3, "capacitance", TT.name, 0.05, "A rise_capacitance", "other figure"),
            (EBUF, "energy", TT.name, 0.9, "TE rise_power", "other cell"),
            (NAND3, "energy", "ss_100C_1v60", 0.95, "C rise_power", "other corner")]
    for order in (rows, rows[::-1]):
        lines = rough.report(order).splitlines()
        assert f"| {NAND3} | energy | {TT.name} | 2 | 0.72 | B rise_power: greater |" in lines
        assert f"| {NAND3} | capacitance | {TT.name} | 1 | 0.05 | A rise_capacitance: other figure |" in lines
        assert f"| {EBUF} | energy | {TT.name} | 1 | 0.90 | TE rise_power: other cell |" in lines
        assert f"| {NAND3} | energy | ss_100C_1v60 | 1 | 0.95 | C rise_power: other corner |" in lines
