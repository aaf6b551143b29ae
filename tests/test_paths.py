import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, patched_package
from ufleak import cells, pathcase, pathdeck, pathsta, sdf, spef, spice, timedpaths
from ufleak.corners import Corner

HOT = ROOT / "lib" / "ufleak_hot__ss_100C_1v60.lib"
TT = ROOT / "lib" / "ufleak__tt_025C_1v80.lib"
SS = Corner("ss_100C_1v60", "ss", 100.0, 1.6)
TWO_NET = CASES / "path_two_net"
FAULT = CASES / "path_spef_unread.patch"
PS = 1e-12
RISE = ("in", "rise", "out", "rise")
FALL = ("in", "fall", "out", "fall")

# ngspice's chain_hot delays (with wires, without), as build/reports/paths.md gives them
HOT_SPICE = {RISE: (527.4 * PS, 325.5 * PS), FALL: (489.8 * PS, 298.1 * PS)}


@pytest.fixture(scope="module")
def built():
    return cells.load()


@pytest.fixture(scope="module")
def hot(built):
    return pathcase.read_case(ROOT / "paths" / "chain_hot", built)


@pytest.fixture
def cases(project):
    """The project copy with chain_hot and select_tt under its paths/."""
    for name in ("chain_hot", "select_tt"):
        shutil.copytree(ROOT / "paths" / name, project / "paths" / name)
    return project / "paths"


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path} holds no '{old}'"
    path.write_text(text.replace(old, new, 1))


def refused(folder, message):
    with pytest.raises(pathcase.PathError, match=message):
        pathcase.read_case(folder, cells.load())


# GATES

@pytest.mark.parametrize("scale, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_ten_percent_gate_just_inside_and_past(scale, passes):
    assert timedpaths.within_limit(500 * PS * scale, 500 * PS) is passes


@pytest.mark.parametrize("ratio, passes", [(1.2001, True), (1.1999, False), (0.7999, True), (0.8001, False)])
def test_ngspice_wire_move_just_inside_and_past(ratio, passes):
    spice_wired = 300 * PS * ratio
    move, share, passed = timedpaths.wire_effect(spice_wired, 300 * PS, spice_wired, 300 * PS)
    assert move == pytest.approx(100 * (ratio - 1))
    assert share == pytest.approx(1.0)
    assert passed is passes


@pytest.mark.parametrize("spice_bare, spice_wired", [(300, 400), (400, 300)])
@pytest.mark.parametrize("share, passes", [(0.5001, True), (0.4999, False)])
def test_opensta_share_just_inside_and_past_in_both_orders(spice_bare, spice_wired, share, passes):
    sta_bare = 1.05 * spice_bare * PS
    sta_wired = sta_bare + share * (spice_wired - spice_bare) * PS
    found = timedpaths.wire_effect(sta_wired, sta_bare, spice_wired * PS, spice_bare * PS)
    assert found[1] == pytest.approx(share) and found[2] is passes

    # OpenSTA moving against ngspice never passes
    found = timedpaths.wire_effect(sta_bare, sta_wired, spice_wired * PS, spice_bare * PS)
    assert found[1] == pytest.approx(-share) and found[2] is False


def test_no_ngspice_move_fails_the_spef_gate():
    assert timedpaths.wire_effect(400 * PS, 300 * PS, 300 * PS, 300 * PS) == (0.0, 0.0, False)


@pytest.mark.parametrize("offset, passes", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_one_picosecond_gate_just_inside_and_past(offset, passes):
    assert timedpaths.sdf_agrees((515.3 + offset) * PS, 515.3 * PS) is passes


# GATES AS CHECK_CASE APPLIES THEM

# Figures in ps, alike for every run. sdf and iverilog are offsets from OpenSTA's delay with the SPEF.
# edge is the offset of the one reported edge's delay in the SDF session.
PASSING = {"spice_bare": 300.0, "spice_wired": 500.0, "bare": 300.0, "wired": 500.0, "sdf": 0.0, "iverilog": 0.0,
           "edge": 0.0}
EDGE = pathsta.Edge("u3/A", "A -> Z combinational", "", "^ -> ^")


def fake_found(delay, stages, kind):
    if delay is None:
        return None
    arrivals = {stage: delay * PS * (number + 1) / len(stages) for number, stage in enumerate(stages)}
    return {"type": kind, "delay": delay * PS, "slew": 50 * PS, "arrivals": arrivals}


def figure(figures, name, index):
    value = figures[name]
    return value[index] if isinstance(value, tuple) else value


def check_with(monkeypatch, tmp_path, case, kinds=None, **changes):
    """{gate: passed} and the results of check_case, with given figures standing for ngspice, OpenSTA
    and iverilog."""
    figures = {**PASSING, **changes}
    kinds = kinds or {}

    def simulate(case, cells, corner, header):
        found = {}
        for index, run in enumerate(case.runs):
            for wired in (1, 0):
                delay = figure(figures, "spice_wired" if wired else "spice_bare", index) * PS
                found[(index, wired)] = {"delay": delay, "stages": [delay * (number + 1) / len(run.stages)
                                                                    for number in range(len(run.stages))]}
        return found

    def sta(case, library, folder, spef_path=None, sdf_in=None, sdf_out=None):
        delay = (200 + (figures["edge"] if sdf_in else 0)) * PS
        report = {"unannotated": [], "edges": {EDGE: (delay, delay)}}
        for index, run in enumerate(case.runs):
            delay = figure(figures, "wired" if spef_path or sdf_in else "bare", index)
            if sdf_in and delay is not None:
                delay += figure(figures, "sdf", index)
            kind = kinds.get("wired" if spef_path else "sdf" if sdf_in else "bare", "output_delay")
            report[(run.source, run.edge, run.target, run.output)] = fake_found(delay, run.stages, kind)
        return report

    def iverilog(case, sdf_path, folder):
        return {index: (figure(figures, "wired", index) + figure(figures, "iverilog", index)) * PS
                for index in range(len(case.runs))}

    monkeypatch.setattr(timedpaths, "simulate", simulate)
    monkeypatch.setattr(timedpaths, "time_case", lambda case, *_: sta(case, None, None, spef_path=True))
    monkeypatch.setattr(timedpaths, "sta", sta)
    monkeypatch.setattr(timedpaths, "iverilog", iverilog)
    results, _, _ = timedpaths.check_case(case, [], SS, HOT, tmp_path)
    gates = {}
    for result in results:
        gate = result.name.split()[1] if result.name.split()[1] in ("SPEF", "SDF", "iverilog") else "path"
        gates[gate] = gates.get(gate, True) and result.passed
    return gates, results


GATE_CASES = [
    # 10%, OpenSTA above and below ngspice, with and without the SPEF
    ({"wired": 500 * 1.0999}, set()),
    ({"wired": 500 * 1.1001}, {"path"}),
    ({"wired": 500 * 0.9001}, set()),
    ({"wired": 500 * 0.8999}, {"path"}),
    ({"bare": 300 * 1.0999}, set()),
    ({"bare": 300 * 1.1001}, {"path"}),
    ({"bare": 300 * 0.9001}, set()),
    ({"bare": 300 * 0.8999}, {"path"}),

    # ngspice's move with the wires, up and down
    ({"spice_wired": 300 * 1.2001, "wired": 300 * 1.2001}, set()),
    ({"spice_wired": 300 * 1.1999, "wired": 300 * 1.1999}, {"SPEF"}),
    ({"spice_wired": 300 * 0.7999, "wired": 300 * 0.7999}, set()),
    ({"spice_wired": 300 * 0.8001, "wired": 300 * 0.8001}, {"SPEF"}),

    # OpenSTA's share of that move, each figure within 10% of ngspice's
    ({"spice_wired": 400.0, "bare": 315.0, "wired": 315 + 0.5001 * 100}, set()),
    ({"spice_wired": 400.0, "bare": 315.0, "wired": 315 + 0.4999 * 100}, {"SPEF"}),
    ({"spice_bare": 400.0, "spice_wired": 300.0, "bare": 315 + 0.5001 * 100, "wired": 315.0}, set()),
    ({"spice_bare": 400.0, "spice_wired": 300.0, "bare": 315 + 0.4999 * 100, "wired": 315.0}, {"SPEF"}),

    # SDF against Liberty, iverilog against OpenSTA
    ({"sdf": 0.999}, set()),
    ({"sdf": 1.001}, {"SDF"}),
    ({"sdf": -0.999}, set()),
    ({"sdf": -1.001}, {"SDF"}),
    ({"edge": 0.999}, set()),
    ({"edge": 1.001}, {"SDF"}),
    ({"edge": -0.999}, set()),
    ({"edge": -1.001}, {"SDF"}),
    ({"iverilog": 0.999}, set()),
    ({"iverilog": 1.001}, {"iverilog"}),
    ({"iverilog": -0.999}, set()),
    ({"iverilog": -1.001}, {"iverilog"}),
]


@pytest.mark.parametrize("changes, failing", GATE_CASES)
def test_check_case_applies_each_gate(monkeypatch, tmp_path, hot, changes, failing):
    gates, _ = check_with(monkeypatch, tmp_path, hot, **changes)
    assert gates == {gate: gate not in failing for gate in ("path", "SPEF", "SDF", "iverilog")}


def test_opensta_figures_swapped_fail_the_spef_gate(monkeypatch, tmp_path, hot):
    gates, results = check_with(monkeypatch, tmp_path, hot, bare=500.0, wired=300.0)
    assert not gates["SPEF"]
    assert all("OpenSTA shows -1.00 of that move" in text for _, text, _ in results[1].rows)


# REPORTS THAT FAIL

def report_lines(queries, kind="output_delay"):
    """path.tcl's output for a one-stage path per query, 200 ps from input to output."""
    lines = []
    for source, source_edge, target, target_edge in queries:
        points = [{"pin": source, "arrival": 0.0}, {"pin": "u1/Y", "arrival": 1.5e-10},
                  {"pin": target, "arrival": 2e-10, "slew": 5e-11}]
        lines.append(f"ufleak path {source} {source_edge} {target} {target_edge}")
        lines += json.dumps({"checks": [{"type": kind, "source_path": points}]}, indent=2).splitlines()
        lines.append("ufleak end")
    return lines


def test_report_of_both_edges_is_read():
    found = pathsta.sta_report(report_lines([RISE, FALL]), [RISE, FALL], "test")
    assert found[RISE]["delay"] == pytest.approx(200 * PS)
    assert found[FALL]["arrivals"] == pytest.approx({"in": 0.0, "u1/Y": 150 * PS, "out": 200 * PS})


def test_report_missing_an_edge_is_refused():
    with pytest.raises(pathcase.PathError, match="reported nothing for in fall out fall"):
        pathsta.sta_report(report_lines([RISE]), [RISE, FALL], "test")


def test_report_cut_short_is_refused():
    lines = report_lines([RISE, FALL])
    with pytest.raises(pathcase.PathError, match="reported nothing for in fall out fall"):
        pathsta.sta_report(lines[:-1], [RISE, FALL], "test")


def test_report_that_does_not_parse_is_refused():
    lines = report_lines([RISE, FALL])
    lines[1] = lines[1] + ","
    with pytest.raises(pathcase.PathError, match="report for in rise out rise does not parse"):
        pathsta.sta_report(lines, [RISE, FALL], "test")


def test_report_with_a_warning_is_refused():
    lines = ["Warning 1647: chain_hot.spef line 23, pin u2:Q not found."] + report_lines([RISE, FALL])
    with pytest.raises(pathcase.PathError, match="(?s)OpenSTA printed.*pin u2:Q not found"):
        pathsta.sta_report(lines, [RISE, FALL], "test")


def test_path_without_its_endpoint_is_refused():
    lines = report_lines([RISE])
    lines[1:-1] = json.dumps({"checks": [{"type": "output_delay", "source_path": [
        {"pin": "in", "arrival": 0.0}, {"pin": "u1/Y", "arrival": 1.5e-10}]}]}).splitlines()
    with pytest.raises(pathcase.PathError, match="path for in rise out rise has no in or out"):
        pathsta.sta_report(lines, [RISE], "test")


@pytest.mark.parametrize("point", [{"arrival": 2e-10}, {"pin": "out"}, {"pin": "out", "arrival": "late"}])
def test_report_point_without_a_pin_or_arrival_is_refused(point):
    lines = report_lines([RISE])
    lines[1:-1] = json.dumps({"checks": [{"type": "output_delay", "source_path": [
        {"pin": "in", "arrival": 0.0}, point]}]}).splitlines()
    with pytest.raises(pathcase.PathError, match="in rise out rise"):
        pathsta.sta_report(lines, [RISE], "test")


@pytest.mark.parametrize("slew", [None, "fast"])
def test_report_without_the_output_slew_is_refused(slew):
    lines = report_lines([RISE])
    target = {"pin": "out", "arrival": 2e-10} if slew is None else {"pin": "out", "arrival": 2e-10, "slew": slew}
    lines[1:-1] = json.dumps({"checks": [{"type": "output_delay", "source_path": [
        {"pin": "in", "arrival": 0.0}, target]}]}).splitlines()
    with pytest.raises(pathcase.PathError, match="gives no slew at out"):
        pathsta.sta_report(lines, [RISE], "test")


@pytest.mark.parametrize("found, text", [
    (None, "OpenSTA reports no path for this edge"),
    ({"type": "unconstrained", "delay": 500 * PS, "arrivals": {}}, "OpenSTA reports the path as unconstrained"),
])
def test_missing_or_unconstrained_path_fails_however_close(found, text):
    assert timedpaths.path_row(found, 500 * PS) == (text, False)


def test_path_missing_an_edge_fails_the_check(monkeypatch, tmp_path, hot):
    gates, results = check_with(monkeypatch, tmp_path, hot, bare=(300.0, None))
    assert not gates["path"]
    assert ("in fall to out fall without SPEF", "OpenSTA reports no path for this edge", False) in results[0].rows


def test_unconstrained_path_fails_the_check(monkeypatch, tmp_path, hot):
    gates, results = check_with(monkeypatch, tmp_path, hot, kinds={"wired": "unconstrained"})
    assert not gates["path"] and not gates["SDF"]
    assert ("in rise to out rise with SPEF", "OpenSTA reports the path as unconstrained", False) in results[0].rows


# OPENSTA ON CHAIN_HOT

def test_opensta_reports_an_edge_the_chain_cannot_make_as_no_path(hot, tmp_path):
    case = dataclasses.replace(hot, runs=[dataclasses.replace(hot.runs[0], output="fall")])
    found = pathsta.sta(case, HOT, tmp_path)
    assert found[("in", "rise", "out", "fall")] is None
    assert timedpaths.path_row(None, HOT_SPICE[RISE][1])[1] is False


def test_opensta_path_without_output_delay_is_unconstrained_and_fails(hot, tmp_path):
    sdc = (hot.folder / "chain_hot.sdc").read_text()
    (tmp_path / "chain_hot.sdc").write_text(sdc.replace("set_output_delay", "# set_output_delay"))
    found = pathsta.sta(dataclasses.replace(hot, folder=tmp_path), HOT, tmp_path)
    for query, (_, spice_bare) in HOT_SPICE.items():
        assert found[query]["type"] == "unconstrained"
        assert timedpaths.within_limit(found[query]["delay"], spice_bare)
        assert timedpaths.path_row(found[query], spice_bare) == ("OpenSTA reports the path as unconstrained", False)


@pytest.mark.parametrize("old, new, message", [
    ("*END\n", "", r"exit 1\n.*syntax error"),
    ("*I u2:B I", "*I u2:Q I", r"OpenSTA printed\n.*pin u2:Q not found"),
    ("*D_NET n2", "*D_NET n9", r"OpenSTA printed\n.*net n9 not found"),
])
def test_garbled_spef_is_refused(hot, tmp_path, old, new, message):
    text = spef.spef(hot.netlist, hot.nets, hot.wires)
    assert old in text
    garbled = tmp_path / "chain_hot.spef"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(pathcase.PathError, match="(?s)OpenSTA timing chain_hot with SPEF: " + message):
        pathsta.sta(hot, HOT, tmp_path, spef_path=garbled)


def test_spef_left_unread_fails_the_spef_gate(hot, tmp_path):
    spef_path = tmp_path / "chain_hot.spef"
    spef_path.write_text(spef.spef(hot.netlist, hot.nets, hot.wires))
    bare = pathsta.sta(hot, HOT, tmp_path)
    wired = pathsta.sta(hot, HOT, tmp_path, spef_path=spef_path)
    unread = pathsta.sta(hot, HOT, tmp_path)
    for query, (spice_wired, spice_bare) in HOT_SPICE.items():
        assert timedpaths.wire_effect(wired[query]["delay"], bare[query]["delay"], spice_wired, spice_bare)[2]
        assert unread[query]["delay"] == bare[query]["delay"]
        move, share, passed = timedpaths.wire_effect(unread[query]["delay"], bare[query]["delay"],
                                                     spice_wired, spice_bare)
        assert move > timedpaths.WIRE_MOVE_PERCENT and share == 0.0 and not passed


# SPEF WRITER

def test_spef_of_two_nets_is_written_out_exactly(built):
    netlist = pathcase.read_netlist(TWO_NET / "path_two_net.v")
    nets = pathcase.connectivity(netlist, built)
    wires = pathcase.read_wires(TWO_NET / "wires.txt", nets)
    assert spef.spef(netlist, nets, wires) == (TWO_NET / "path_two_net.spef").read_text()


def test_two_net_spef_slows_both_edges_in_opensta(built, tmp_path):
    case = pathcase.read_case(TWO_NET, built)
    bare = pathsta.sta(case, TT, tmp_path)
    wired = pathsta.sta(case, TT, tmp_path, spef_path=TWO_NET / "path_two_net.spef")
    for query in pathsta.queries(case):
        assert wired[query]["delay"] > bare[query]["delay"]


# PLANTED FAULT

PATH_CHECK = """import json
from pathlib import Path
from ufleak import cells, corners, pathcase, paths, timedpaths
assert Path(timedpaths.__file__).is_relative_to(paths.ROOT), timedpaths.__file__
built = cells.load()
case = pathcase.read_case(paths.ROOT / "paths" / "chain_hot", built)
folder = paths.BUILD / "paths" / "chain_hot"
folder.mkdir(parents=True, exist_ok=True)
results, _, _ = timedpaths.check_case(case, built, corners.parse(case.corner),
                                   paths.ROOT / "lib" / "ufleak_hot__ss_100C_1v60.lib", folder)
print(json.dumps({result.name: [result.passed, result.rows] for result in results}))
"""


def check_copy(project):
    run = subprocess.run([sys.executable, "-c", PATH_CHECK], cwd=project, capture_output=True, text=True,
                         env={**os.environ, "PYTHONPATH": str(project)}, timeout=300)
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout.splitlines()[-1])


def test_planted_spef_fault_is_caught(tmp_path):
    assert FAULT.read_text().startswith("This patch is a deliberate test bug.")
    project = tmp_path / "project"
    for folder in ("ufleak", "sta", "paths", "cells", "conditions", "lib", "verilog"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))

    # The copy runs unpatched first, so the patched run takes ngspice's output from the copy's cache
    clean = check_copy(project)
    assert all(passed for passed, _ in clean.values()), clean
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=project, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "read_spef" not in (project / "sta" / "path.tcl").read_text()
    assert "read_spef" in (ROOT / "sta" / "path.tcl").read_text()

    planted = check_copy(project)
    passed, rows = planted["path SPEF chain_hot ss_100C_1v60"]
    assert not passed
    assert [label for label, _, _ in rows] == ["in rise to out rise", "in fall to out fall"]
    assert all(text.endswith("OpenSTA shows 0.00 of that move") and not verdict for _, text, verdict in rows)
    assert set(clean) == set(planted)


# INPUTS THAT FAIL

def test_netlist_with_an_unknown_cell_names_its_line(cases):
    edit(cases / "chain_hot" / "chain_hot.v", "ufl_nand3_svt_1 u2", "ufl_nand3_lvt_1 u2")
    refused(cases / "chain_hot", "^paths/chain_hot/chain_hot.v:7: ufl_nand3_lvt_1 is not a built cell")


@pytest.mark.parametrize("old, new, line, message", [
    (".Z(out));", ".Z(out))", 8, "'ufl_ebuf_1 u3 (.A(n2), .TE(1'b1), .Z(out))' is not a declaration or an instance"),
    (".TE(1'b1)", ".TE 1'b1", 8, "'.TE 1'b1' is not a connection"),
    ("wire n1, n2;", "wire n1, n2", 5, "'wire n1, n2' is not a declaration or an instance"),
    ("module chain_hot (in, out);", "module chain_hot (in, out)", 2, "expected 'module NAME"),
    (".C(1'b1), .Y(n1)", ".C(1'b1), .C(1'b0), .Y(n1)", 6, "pin C connected twice"),
])
def test_netlist_with_a_bad_line_names_it(cases, old, new, line, message):
    edit(cases / "chain_hot" / "chain_hot.v", old, new)
    refused(cases / "chain_hot", f"^paths/chain_hot/chain_hot.v:{line}: {re.escape(message)}")


def test_wire_list_naming_a_missing_net_names_its_line(cases):
    edit(cases / "chain_hot" / "wires.txt", "n2   60", "n9   60")
    refused(cases / "chain_hot", "^paths/chain_hot/wires.txt:3: net n9 is not in the netlist")


def test_wire_on_a_net_with_two_loads_names_its_line(cases):
    edit(cases / "chain_hot" / "chain_hot.v", ".B(n1), .C(1'b1)", ".B(n1), .C(n1)")
    refused(cases / "chain_hot", "^paths/chain_hot/wires.txt:2: net n1 is not a net from a cell output to one load")


@pytest.mark.parametrize("new, message", [
    ("out  30  1.0", "expected NET R_OHM C_NEAR_FF C_FAR_FF"),
    ("out  30  -1.0  1.0", "capacitance -1.0 is not a finite value >= 0"),
    ("out  thirty  1.0  1.0", "resistance 'thirty' is not a number"),
])
def test_garbled_wire_names_its_line(cases, new, message):
    edit(cases / "chain_hot" / "wires.txt", "out  30  1.0  1.0", new)
    refused(cases / "chain_hot", f"^paths/chain_hot/wires.txt:4: {re.escape(message)}")


def test_sdc_with_an_unknown_command_names_its_line(cases):
    edit(cases / "chain_hot" / "chain_hot.sdc", "set_load", "set_driving_cell -lib_cell sky130_fd_sc_hd__inv_8 "
         "[get_ports in]\nset_load")
    refused(cases / "chain_hot", "^paths/chain_hot/chain_hot.sdc:5: 'set_driving_cell .*' is not a command "
                                 "the path deck models")


def test_sdc_load_without_its_value_names_its_line(cases):
    edit(cases / "chain_hot" / "chain_hot.sdc", "set_load 0.005", "set_load")
    refused(cases / "chain_hot", r"^paths/chain_hot/chain_hot.sdc:5: expected set_load VALUE \[get_ports PORT\]")


def test_sdc_without_a_load_names_the_file_and_the_port(cases):
    edit(cases / "chain_hot" / "chain_hot.sdc", "set_load 0.005 [get_ports out]", "")
    refused(cases / "chain_hot", "^paths/chain_hot/chain_hot.sdc: no load for out$")


@pytest.mark.parametrize("key", ["corner", "library", "window"])
def test_case_missing_a_key_names_the_file_and_key(cases, key):
    path = cases / "chain_hot" / "case.toml"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(f"{key} =")))
    refused(cases / "chain_hot", f"^paths/chain_hot/case.toml: no '{key}'$")


def test_garbled_case_file_names_its_line(cases):
    edit(cases / "chain_hot" / "case.toml", "window = 3e-9", "window = 3e-9 ns")
    refused(cases / "chain_hot", r"^paths/chain_hot/case.toml: .*line 3")


# WORST STAGE

@pytest.mark.parametrize("errors", [(3.0, -7.0), (-7.0, 3.0), (-3.0, 7.0), (7.0, -3.0)])
def test_worst_stage_error_in_both_orders(hot, errors):
    label = "in rise to out rise"
    stage_rows = [(label, "with SPEF", stage, 100 * PS * (1 + error / 100), 100 * PS)
                  for stage, error in zip(("u1/Y", "u2/Y"), errors)]
    stage_rows.append((label, "without SPEF", "u3/Z", None, 100 * PS))
    text = timedpaths.report_section(hot, SS, [], stage_rows, [], [])
    worst = "u1/Y" if abs(errors[0]) > abs(errors[1]) else "u2/Y"
    assert f"Worst stage error: 7.0% ({worst}, {label}, with SPEF)." in text


# NGSPICE OUTPUT

def spice_log(case, vdd, temp, changes=None):
    """A log as the path deck prints it, each run 500 ps from input to output and settled at its end."""
    lines = []
    for index, run in enumerate(case.runs):
        for wired in (1, 0):
            start, end = (0.0, vdd) if run.output == "rise" else (vdd, 0.0)
            block = {"echo_wired": wired, "echo_temp": temp, "cross_input": 1.025e-9,
                     "cross_output": 1.525e-9, "start_output": start, "end_output": end}
            for port in case.netlist.inputs:
                level = (run.edge == "fall") if port == run.source else run.held[port]
                block[f"echo_{port}"] = level * vdd
            for number in range(len(run.stages)):
                block[f"cross_stage{number}"] = 1.025e-9 + 500e-12 * (number + 1) / len(run.stages)
            block.update((changes or {}).get((index, wired), {}))
            lines.append(f"@run {index} wired {wired}")
            lines += [f"{name} = {value:.9e}" for name, value in block.items() if value is not None]
    return "\n".join(lines) + "\n"


def parse(case, log):
    return pathdeck.parse(log, "test", case, SS.vdd, SS.temp)


def test_settled_log_is_read(hot):
    found = parse(hot, spice_log(hot, SS.vdd, SS.temp))
    assert [(result["run"], result["wired"]) for result in found] == [(0, 1), (0, 0), (1, 1), (1, 0)]
    assert all(result["delay"] == pytest.approx(500 * PS) for result in found)
    assert found[0]["stages"] == pytest.approx([500 * PS / 3, 1000 * PS / 3, 500 * PS])


@pytest.mark.parametrize("run, share, passes", [(0, 0.019, True), (0, 0.021, False),
                                                (1, 0.019, True), (1, 0.021, False)])
def test_output_not_settled_at_the_window_end_is_refused(hot, run, share, passes):
    end = SS.vdd * (1 - share) if run == 0 else SS.vdd * share
    log = spice_log(hot, SS.vdd, SS.temp, {(run, 0): {"end_output": end}})
    if passes:
        assert len(parse(hot, log)) == 4
    else:
        with pytest.raises(spice.SimulationError, match=f"run {run} .*without wires.*at the window end"):
            parse(hot, log)


def test_output_away_from_its_rail_before_the_edge_is_refused(hot):
    log = spice_log(hot, SS.vdd, SS.temp, {(0, 1): {"start_output": 0.1}})
    with pytest.raises(spice.SimulationError, match="before the edge"):
        parse(hot, log)


@pytest.mark.parametrize("name", ["cross_output", "cross_stage2", "end_output", "echo_in"])
def test_missing_printed_value_is_refused(hot, name):
    log = spice_log(hot, SS.vdd, SS.temp, {(1, 1): {name: None}})
    with pytest.raises(spice.SimulationError, match=f"run 1 .*with wires.*: {name} missing from the output"):
        parse(hot, log)


def test_run_that_printed_nothing_is_refused(hot):
    log = spice_log(hot, SS.vdd, SS.temp).split("@run 1 wired 0")[0]
    with pytest.raises(spice.SimulationError, match="run 1 .*without wires.*nothing printed"):
        parse(hot, log)


def test_echoed_wiring_or_temperature_not_as_intended_is_refused(hot):
    for changes in ({(0, 1): {"echo_wired": 0}}, {(1, 0): {"echo_temp": 25.0}}):
        with pytest.raises(spice.SimulationError, match="echoed wiring"):
            parse(hot, spice_log(hot, SS.vdd, SS.temp, changes))


# IVERILOG OUTPUT

# An SDF laid out as OpenSTA writes it, VOLTAGE on line 9 and TEMPERATURE on line 11
SDF_TEXT = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "chain_hot")
 (DATE "")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.600::1.600)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 100.000::100.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand3_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1191:0.1191:0.1191) (0.1372:0.1372:0.1372))
   )
  )
 )
)
"""


def header_message(line):
    return f"SDF ERROR: /build/paths/chain_hot/chain_hot.sdf:{line}: Chosen value not defined."


def test_sdf_header_messages_pass():
    lines = [header_message(9), header_message(11), "ufleak run 0 edge 10.0000", "ufleak output out 1 10.5154"]
    assert sdf.sdf_messages(lines, SDF_TEXT) == []


@pytest.mark.parametrize("line", [
    header_message(10),
    header_message(18),
    header_message(0),
    header_message(99),
    "SDF ERROR: /build/paths/chain_hot/chain_hot.sdf:18: Unable to match ModPath Q -> Y in ufleak_testbench.dut.u1",
    "SDF ERROR: /build/paths/chain_hot/chain_hot.sdf:15: Unable to find u9 in scope ufleak_testbench.dut.",
    "SDF WARNING: /build/paths/chain_hot/chain_hot.sdf:18: Pulse rejection limits ignored",
    "SDF ERROR: /build/paths/chain_hot/chain_hot.sdf:9: Invalid/malformed delay type",
    "SDF ERROR: /build/paths/chain_hot/chain_hot.sdf: Too many errors: syntax error",
])
def test_other_sdf_messages_are_kept(line):
    assert sdf.sdf_messages([header_message(9), line, header_message(11)], SDF_TEXT) == [line]


VVP_LINES = ["ufleak output out 0 0.3506", "ufleak run 0 edge 10.0000", "ufleak output out 1 10.5154",
             "ufleak run 1 edge 30.0000", "ufleak output out 0 30.4697"]


def test_edge_times_are_read(hot):
    times = sdf.edge_times(VVP_LINES, hot)
    assert times == pytest.approx({0: 515.4 * PS, 1: 469.7 * PS})


def test_run_with_no_printed_edge_is_refused(hot):
    lines = [line for line in VVP_LINES if not line.startswith("ufleak run 1")]
    with pytest.raises(pathcase.PathError, match="iverilog chain_hot: run 1 printed no edge"):
        sdf.edge_times(lines, hot)


@pytest.mark.parametrize("lines, run", [
    (VVP_LINES[:2] + VVP_LINES[3:], 0),
    (VVP_LINES[:4], 1),
    (VVP_LINES[:2] + ["ufleak output out 0 10.5154"] + VVP_LINES[3:], 0),
    (VVP_LINES[:2] + ["ufleak output out 1 20.5154"] + VVP_LINES[3:], 0),
])
def test_output_that_does_not_change_after_the_edge_is_refused(hot, lines, run):
    output = hot.runs[run].output
    with pytest.raises(pathcase.PathError, match=f"out has no {output} after run {run}'s edge"):
        sdf.edge_times(lines, hot)


# THREE-STATE SDF ARCS

SDF_FAULT = CASES / "sdf_data_arc_rewritten.patch"

EDGE_REPORT = """ufleak edges u3/TE
TE -> Z tristate disable
  v -> 0Z 0.249766:0.249766
  v -> 1Z 0.293842:0.293842
TE -> Z tristate enable
  ^ -> Z1 0.193641:0.193641
  ^ -> Z0 0.075692:0.075692
ufleak end
ufleak edges u1/S
S -> X combinational
  Disabled by constant
  Condition: A0*!A1
  v -> v 0.157860:0.157860
  ^ -> v 0.157860:0.157860 disabled
S -> X combinational
  Condition: !A0*A1
  v -> v 0.169072:0.169072
ufleak end
ufleak edges u3/A
A -> Z combinational
  ^ -> ^ 0.205371:0.205435
  v -> v 0.130709:0.130851
ufleak end""".splitlines()


@pytest.fixture(scope="module")
def select(built):
    return pathcase.read_case(ROOT / "paths" / "select_tt", built)


def test_edges_are_read_with_their_condition_and_both_delays():
    found = pathsta.edges(EDGE_REPORT, "test")
    assert len(found) == 9
    disable = pathsta.Edge("u3/TE", "TE -> Z tristate disable", "", "v -> 1Z")
    assert found[disable] == pytest.approx((293.842 * PS, 293.842 * PS))
    assert disable.label == "u3/TE -> Z tristate disable v -> 1Z"
    second = pathsta.Edge("u1/S", "S -> X combinational", "!A0*A1", "v -> v")
    assert found[second] == pytest.approx((169.072 * PS, 169.072 * PS))
    assert found[pathsta.Edge("u3/A", "A -> Z combinational", "", "v -> v")] == pytest.approx(
        (130.709 * PS, 130.851 * PS))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + ["  v -> 1Z 0.29"] + lines[4:], "is not read"),
    (lambda lines: lines[:-1], "cut short"),
    (lambda lines: lines + lines[-5:], "twice"),
])
def test_garbled_edge_report_is_refused(change, message):
    with pytest.raises(pathcase.PathError, match=message):
        pathsta.edges(change(EDGE_REPORT), "test")


SELECT_SDF = """ (CELL
  (CELLTYPE "ufl_ebuf_1")
  (INSTANCE u3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2054:0.2054:0.2054) (0.1307:0.1308:0.1309))
    (IOPATH TE Z (0.1936:0.1936:0.1936) (0.0757:0.0757:0.0757))
   )
  )
 )
 (CELL
  (CELLTYPE "ufl_ebuf_1")
  (INSTANCE u4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.2033:0.2033:0.2033) (0.1290:0.1290:0.1291))
    (IOPATH TE Z (0.1000:0.1000:0.1000))
   )
  )
 )
"""


def select_edges(skip=None):
    found = {}
    for instance, zero, one in (("u3", 249.8, 293.8), ("u4", 250.0, 294.0)):
        for target, delay in (("0Z", zero), ("1Z", one)):
            edge = pathsta.Edge(f"{instance}/TE", "TE -> Z tristate disable", "", f"v -> {target}")
            if edge != skip:
                found[edge] = (delay * PS, (delay + 0.2) * PS)
    return found


def test_enable_iopath_is_written_in_six_values_and_the_data_iopath_is_left(built, select):
    text = sdf.enable_rewrite(SELECT_SDF, select, built, select_edges(), "test.sdf")
    lines = text.splitlines()
    assert lines[5] == SELECT_SDF.splitlines()[5]
    assert lines[6] == ("    (IOPATH TE Z (0.1936:0.1936:0.1936) (0.0757:0.0757:0.0757) (0.2498:0.2499:0.2500) "
                        "(0.1936:0.1936:0.1936) (0.2938:0.2939:0.2940) (0.0757:0.0757:0.0757))")
    assert lines[15] == SELECT_SDF.splitlines()[15]
    assert lines[16] == ("    (IOPATH TE Z (0.1000:0.1000:0.1000) (0.1000:0.1000:0.1000) (0.2500:0.2501:0.2502) "
                         "(0.1000:0.1000:0.1000) (0.2940:0.2941:0.2942) (0.1000:0.1000:0.1000))")
    assert [line for number, line in enumerate(lines) if number not in (6, 16)] == \
        [line for number, line in enumerate(SELECT_SDF.splitlines()) if number not in (6, 16)]


def test_enable_iopath_without_its_disable_edge_is_refused(built, select):
    missing = pathsta.Edge("u4/TE", "TE -> Z tristate disable", "", "v -> 1Z")
    with pytest.raises(pathcase.PathError, match="0 1Z disable edges of u4/TE"):
        sdf.enable_rewrite(SELECT_SDF, select, built, select_edges(skip=missing), "test.sdf")


def test_sdf_without_an_enable_iopath_is_refused(built, select):
    text = SELECT_SDF.replace("    (IOPATH TE Z (0.1000:0.1000:0.1000))\n", "")
    with pytest.raises(pathcase.PathError, match="no IOPATH for the enable u4/TE"):
        sdf.enable_rewrite(text, select, built, select_edges(), "test.sdf")


@pytest.mark.parametrize("offset, passes", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_each_edge_read_back_within_one_picosecond_in_both_orders(offset, passes):
    edge = pathsta.Edge("u3/A", "A -> Z combinational", "", "^ -> ^")
    liberty = {edge: (205.0 * PS, 206.0 * PS)}
    for changed in ((205.0 + offset, 206.0), (205.0, 206.0 + offset)):
        rows = sdf.compare_edges(liberty, {edge: tuple(value * PS for value in changed)})
        assert [row[3] for row in rows] == [passes]


def test_edge_missing_from_either_session_fails():
    one = pathsta.Edge("u3/A", "A -> Z combinational", "", "^ -> ^")
    other = pathsta.Edge("u3/A", "A -> Z combinational", "", "v -> v")
    rows = sdf.compare_edges({one: (PS, PS)}, {other: (PS, PS)})
    assert [(row[0], row[3]) for row in rows] == [(one.label, False), (other.label, False)]


def read_back_select(library, folder):
    """(edge check, Liberty session, SDF session) of select_tt from OpenSTA alone."""
    built = cells.load()
    case = pathcase.read_case(ROOT / "paths" / "select_tt", built)
    annotated = timedpaths.time_case(case, built, library, folder)
    from_sdf = pathsta.sta(case, library, folder, sdf_in=folder / "select_tt.sdf")
    result = timedpaths.checks.Result("edges")
    timedpaths.read_back(case, annotated, from_sdf, result)
    return result, annotated, from_sdf


def test_select_tt_sdf_annotates_every_arc_and_each_agrees(tmp_path):
    result, annotated, from_sdf = read_back_select(TT, tmp_path)
    assert result.passed, result.failures()
    assert from_sdf["unannotated"] == []
    assert len(result.rows) == len(annotated["edges"]) + 1
    enable = [label for label, *_ in result.rows if "tristate" in label]
    assert len(enable) == 8
    for query in (("te", "rise", "out_p", "rise"), ("te", "rise", "out_p", "fall")):
        assert abs(from_sdf[query]["delay"] - annotated[query]["delay"]) <= PS


def test_opensta_own_sdf_leaves_the_enable_arcs_unannotated(tmp_path):
    """The case that the six-value rewrite repairs: OpenSTA's SDF as written."""
    result, annotated, _ = read_back_select(TT, tmp_path)
    case = pathcase.read_case(ROOT / "paths" / "select_tt", cells.load())
    own = pathsta.sta(case, TT, tmp_path, sdf_in=tmp_path / "select_tt.opensta.sdf")
    assert ("u3/TE", "u3/Z") in own["unannotated"]
    rows = sdf.compare_edges(annotated["edges"], own["edges"])
    assert not all(row[3] for row in rows)


READ_BACK = """import json
from pathlib import Path
from ufleak import cells, checks, pathcase, paths, pathsta, sdf, timedpaths
assert Path(sdf.__file__).is_relative_to({package!r}), sdf.__file__
built = cells.load()
case = pathcase.read_case(paths.ROOT / "paths" / "select_tt", built)
folder = Path({folder!r})
annotated = timedpaths.time_case(case, built, paths.ROOT / "lib" / "ufleak__tt_025C_1v80.lib", folder)
from_sdf = pathsta.sta(case, paths.ROOT / "lib" / "ufleak__tt_025C_1v80.lib", folder, sdf_in=folder / "select_tt.sdf")
result = checks.Result("edges")
timedpaths.read_back(case, annotated, from_sdf, result)
query = ("s", "rise", "out_p", "rise")
print(json.dumps({{"rows": result.rows, "sdf": from_sdf[query]["delay"], "liberty": annotated[query]["delay"]}}))
"""


def test_planted_rewrite_of_the_data_arc_fails_the_read_back(tmp_path):
    package = patched_package(tmp_path / "package", SDF_FAULT)
    folder = tmp_path / "run"
    folder.mkdir()
    # -P keeps the project folder, which is the current directory, off the module path
    run = subprocess.run([sys.executable, "-P", "-c", READ_BACK.format(folder=str(folder), package=str(package))],
                         cwd=ROOT,
                         capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(package)}, timeout=300)
    assert run.returncode == 0, run.stderr
    found = json.loads(run.stdout.splitlines()[-1])
    failed = sorted(item for item, _, passed in found["rows"] if not passed)
    assert failed == ["u3/A -> Z combinational ^ -> ^", "u3/A -> Z combinational v -> v",
                      "u4/A -> Z combinational ^ -> ^", "u4/A -> Z combinational v -> v"]
    assert [passed for item, _, passed in found["rows"] if item == "annotation"] == [True]
    assert found["sdf"] < found["liberty"] - PS


# WINDOW AND STALE REPORTS

@pytest.mark.parametrize("window, passes", [(350.001e-12, True), (349.999e-12, False)])
def test_window_must_hold_the_delay_and_three_output_slews(select, window, passes):
    case = dataclasses.replace(select, window=window)
    annotated = {query: fake_found(200.0, ["u3/Z"], "output_delay") for query in pathsta.queries(case)}
    problem = timedpaths.window_problem(case, annotated)
    assert (problem is None) is passes
    if not passes:
        assert problem.startswith("paths/select_tt/case.toml:3: window = 3.49999e-10 s cannot hold s rise to out_p rise")


def test_window_too_short_is_refused_before_ngspice_runs(cases, monkeypatch):
    edit(cases / "select_tt" / "case.toml", "window = 3e-9", "window = 3e-10")
    shutil.rmtree(cases / "chain_hot")
    monkeypatch.setattr(timedpaths.records, "library_path", lambda corner, name: TT)
    monkeypatch.setattr(timedpaths.records, "stale", lambda path: None)
    queued = []
    monkeypatch.setattr(timedpaths.spice, "run_jobs", lambda jobs, **_: queued.extend(jobs) or [])
    results = timedpaths.run_paths([Corner("tt_025C_1v80", "tt", 25.0, 1.8)])
    assert queued == []
    assert [result.name for result in results] == ["path select_tt tt_025C_1v80"]
    assert results[0].rows[0][1].startswith("paths/select_tt/case.toml:3: window = 3e-10 s cannot hold")
    report = (cases.parent / "build" / "reports" / "paths.md").read_text()
    assert "- Failed: path select_tt tt_025C_1v80: paths/select_tt/case.toml:3: window = 3e-10 s" in report


def test_refused_run_leaves_no_old_report_or_case_files(cases):
    report = cases.parent / "build" / "reports" / "paths.md"
    old = cases.parent / "build" / "paths" / "select_tt" / "select_tt.sdf"
    for path in (report, old):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("from an earlier run\n")
    edit(cases / "chain_hot" / "case.toml", 'window = 3e-9', 'window = [3e-9')
    results = timedpaths.run_paths([Corner("tt_025C_1v80", "tt", 25.0, 1.8)])
    assert [result.passed for result in results] == [False]
    assert not report.exists()
    assert not (cases.parent / "build" / "paths").exists()
