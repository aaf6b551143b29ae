import os
from pathlib import Path

import pytest
from conftest import timing_log, window_values

from ufleak import cells, kitlib, liberty, spice, timing, verilog
from ufleak.cells import Cell
from ufleak.corners import Corner

TT = Corner("tt_025C_1v80", "tt", 25.0, 1.8)
HEADER = kitlib.read_header(kitlib.nearest_shipped(TT))
ROOT = Path(__file__).resolve().parent.parent
GRID = {"index_1": [0.01e-9, 0.1e-9], "index_2": [0.5e-15, 5e-15]}
KIT_TT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def logic_cell(name, inputs, function, three_state="", info=None, netlist=None, grid_cell=""):
    ports, devices = cells.parse_subckt(netlist) if netlist else ([*inputs, "Y"], [])
    output = "Z" if three_state else ("X" if "S" in inputs else "Y")
    return Cell(name=name, inputs=list(inputs), outputs=[output], function=function, area=1.0,
                netlist=netlist or "", ports=ports, devices=devices, three_state=three_state,
                grid_cell=grid_cell, info=dict(info or {}))


def o22ai(split=True):
    return logic_cell("ufl_test_o22ai", ["A1", "A2", "B1", "B2"], "!((A1|A2)&(B1|B2))",
                      info={"side_states": "split"} if split else {})


def mux2():
    return logic_cell("ufl_test_mux2", ["A0", "A1", "S"], "(S&A1)|(!S&A0)")


def ebuf():
    netlist = (ROOT / "cells" / "ufl_ebuf_1.spice").read_text()
    return logic_cell("ufl_ebuf_1", ["A", "TE"], "A", "!TE", {"disable_resistor": 200000},
                      cells.extract_subckt(netlist, "ufl_ebuf_1"), "sky130_fd_sc_hd__ebufn_1")


# PLAN

def test_split_cell_has_one_arc_per_side_state():
    arcs = [arc for arc in timing.plan(o22ai()) if arc.pin == "A1"]
    assert [arc.when for arc in arcs] == ["!A2&!B1&B2", "!A2&B1&!B2", "!A2&B1&B2"]
    assert {arc.sense for arc in arcs} == {"negative_unate"} and all(len(arc.sides) == 1 for arc in arcs)


def test_unsplit_pin_takes_its_shared_levels_as_when():
    (arc,) = [arc for arc in timing.plan(o22ai(split=False)) if arc.pin == "B2"]
    assert arc.when == "!B1" and len(arc.sides) == 3


def test_mux_data_arcs_carry_the_select_and_the_select_is_split_non_unate():
    arcs = timing.plan(mux2())
    data = {arc.pin: arc for arc in arcs if arc.pin != "S"}
    assert (data["A0"].when, data["A0"].sense, len(data["A0"].sides)) == ("!S", "positive_unate", 2)
    assert (data["A1"].when, data["A1"].sense) == ("S", "positive_unate")
    select = [arc for arc in arcs if arc.pin == "S"]
    assert sorted(arc.when for arc in select) == ["!A0&A1", "A0&!A1"]
    assert {arc.sense for arc in select} == {"non_unate"}


def test_three_state_enable_pin_gets_enable_and_disable_arcs():
    arcs = timing.plan(ebuf())
    kinds = {(arc.pin, arc.kind): arc for arc in arcs}
    assert kinds[("A", "combinational")].sides == ((("TE", 1),),)
    assert kinds[("TE", "three_state_enable")].sense == "positive_unate"
    assert kinds[("TE", "three_state_disable")].sense == "negative_unate"
    low_enable = logic_cell("ufl_test_ebufn", ["A", "TE_B"], "A", "TE_B")
    kinds = {(arc.pin, arc.kind): arc for arc in timing.plan(low_enable)}
    assert kinds[("TE_B", "three_state_enable")].sense == "negative_unate"
    assert kinds[("TE_B", "three_state_disable")].sense == "positive_unate"


def test_pin_that_is_no_lone_enable_is_refused():
    cell = logic_cell("ufl_test_and_enable", ["A", "E", "F"], "A", "!(E&F)")
    with pytest.raises(timing.TimingError, match="does not enable the output alone"):
        timing.plan(cell)


# SLOWEST SIDE STATE

def entry(rise, fall):
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": rise / 2, "fall_transition": fall / 2,
            "rise_power": rise * 1e-3, "fall_power": fall * 1e-3}


@pytest.mark.parametrize("first, second", [((40e-12, 30e-12), (50e-12, 20e-12)),
                                           ((50e-12, 20e-12), (40e-12, 30e-12))])
def test_each_entry_takes_the_slowest_side_state_in_either_order(first, second):
    cell = o22ai(split=False)
    sides = timing.pin_sides(cell, "B2")
    results = {sides[0]: [entry(*first)], sides[1]: [entry(*second)], sides[2]: [entry(10e-12, 10e-12)]}
    ((_, values),) = timing.arc_values(cell, "B2", results, 1)
    assert values["cell_rise"] == [50e-12] and values["rise_transition"] == [25e-12]
    assert values["cell_fall"] == [30e-12] and values["fall_power"] == [30e-15]


def test_disable_arc_takes_the_disable_delays():
    cell = ebuf()
    high, low = timing.pin_sides(cell, "TE")
    results = {high: [{"cell_rise": 1e-10, "rise_transition": 5e-11, "rise_power": 1e-15, "disable_fall": 3e-10}],
               low: [{"cell_fall": 2e-10, "fall_transition": 6e-11, "fall_power": 2e-15, "disable_rise": 4e-10}]}
    values = dict((arc.kind, found) for arc, found in timing.arc_values(cell, "TE", results, 1))
    assert values["three_state_enable"]["cell_rise"] == [1e-10] and values["three_state_enable"]["cell_fall"] == [2e-10]
    assert values["three_state_disable"] == {"cell_rise": [4e-10], "cell_fall": [3e-10]}


@pytest.mark.parametrize("slower, ratio", [(1.0526, 0.9994), (1.0527, 1.0003)])
def test_side_spread_just_inside_and_past_the_bound(slower, ratio):
    cell = o22ai(split=False)
    sides = timing.pin_sides(cell, "B2")
    base = entry(100e-12, 100e-12)
    results = {sides[0]: [base] * 4, sides[1]: [base] * 4,
               sides[2]: [entry(100e-12 * slower, 100e-12)] * 4}
    spread = timing.side_spread(cell, "B2", GRID, results)
    assert (spread["cell_rise"] <= 1) == (ratio < 1)
    assert spread["cell_fall"] == 0


def test_hidden_power_prefers_a_driven_hold_and_else_a_released_output():
    gated = logic_cell("ufl_test_and_enable", ["A", "B", "TE"], "A&B", "!TE")
    assert timing.hidden_side(gated, "A") == (("B", 0), ("TE", 1))
    assert timing.hidden_side(ebuf(), "A") == (("TE", 0),)
    assert timing.hidden_side(ebuf(), "TE") is None


def test_released_hidden_point_takes_no_rail_but_a_driven_one_does():
    cell = ebuf()
    points = timing.pin_points(cell, TT, "A", HEADER, GRID)
    hidden = [point for point in points if point["sense"] is None]
    assert len(hidden) == 2 and all(point["held"] is None and point["side"] == {"TE": 0} for point in hidden)
    values = []
    for point in points:
        times = point["times"]
        printed = {"echo_ramp": times["ramp"], "echo_load": point["load"], "echo_temp": 25.0,
                   "echo_vpwr": 1.8, "echo_vpb": 1.8, "echo_vgnd": 0.0, "echo_vnb": 0.0,
                   "echo_te": 1.8 * point["side"]["TE"]}
        for edge in timing.EDGES:
            printed.update({**window_values(edge, -1e-15), f"level_{edge}": 0.7})
            if point["sense"] is not None:
                printed.update({f"delay_{edge}": 50e-12, f"slew_{edge}": 30e-12,
                                f"level_{edge}": 1.8 if edge == "rise" else 0.0})
        values.append(printed)
    log = timing_log(points, values)
    results = timing.parse(log, "test", cell.name, "A", "Z", points, 1.8, 25.0)
    assert set(results[-1]) == {"slew", "load", "rise_power", "fall_power"}
    driven = [dict(point, held=0) for point in points]
    with pytest.raises(spice.SimulationError, match="not settled at 0 V"):
        timing.parse(log, "test", cell.name, "A", "Z", driven, 1.8, 25.0)


# ENABLE SESSIONS

def enable_log(points, vdd=1.8, changes=None):
    values = []
    for index, point in enumerate(points):
        times, level = point["times"], point["enabled"]
        printed = {"echo_ramp": times["ramp"], "echo_load": point["load"], "echo_temp": 25.0,
                   "echo_vpwr": vdd, "echo_vpb": vdd, "echo_vgnd": 0.0, "echo_vnb": 0.0,
                   "echo_a": vdd * level, "echo_output_rise": vdd * (1 - level),
                   "echo_output_fall": vdd * level,
                   "delay_rise": 80e-12, "slew_rise": 40e-12, "delay_fall": 150e-12,
                   "level_rise": vdd * level, "level_fall": vdd * 0.5}
        for edge in timing.EDGES:
            printed.update(window_values(edge, -1e-15))
        printed.update((changes or {}).get(index, {}))
        values.append(printed)
    return timing_log(points, values, vdd)


def enable_points(level):
    cell = ebuf()
    return cell, timing.pin_points(cell, TT, "TE", HEADER, GRID, side=(("A", level),))


def test_enable_parse_gives_enable_and_disable_by_the_output_level():
    for level, edge, away in ((1, "rise", "fall"), (0, "fall", "rise")):
        cell, points = enable_points(level)
        result = timing.parse(enable_log(points), "test", cell.name, "TE", "Z", points, 1.8, 25.0)[0]
        assert result[f"cell_{edge}"] == pytest.approx(80e-12, rel=1e-6, abs=0)
        assert result[f"disable_{away}"] == pytest.approx(150e-12, rel=1e-6, abs=0)
        assert f"cell_{away}" not in result


@pytest.mark.parametrize("changes, message", [
    ({0: {"echo_output_rise": 1.8}}, "input rise: echoed echo_output"),
    ({0: {"echo_output_fall": 0.0}}, "input fall: echoed echo_output"),
    ({0: {"echo_output_rise": 0.0359}}, None),
    ({0: {"echo_output_rise": 0.0361}}, "input rise: echoed echo_output"),
    ({0: {"echo_output_fall": 1.8 - 0.0361}}, "input fall: echoed echo_output"),
    ({0: {"level_fall": 1.8 * 0.91}}, "has not moved"),
    ({0: {"level_fall": 1.8 * 0.89}}, None),
    ({0: {"delay_fall": None}}, "has not moved"),
    ({1: {"level_rise": 1.7}}, "not settled"),
])
def test_enable_parse_refuses_an_unmoved_or_unprecharged_output(changes, message):
    cell, points = enable_points(1)
    log = enable_log(points, changes=changes)
    if message is None:
        assert timing.parse(log, "test", cell.name, "TE", "Z", points, 1.8, 25.0)
        return
    with pytest.raises(spice.SimulationError, match=message):
        timing.parse(log, "test", cell.name, "TE", "Z", points, 1.8, 25.0)


def test_enable_deck_precharges_and_switches_the_disable_resistor():
    cell, points = enable_points(1)
    text = timing.deck(cell, TT, "TE", points, HEADER)
    assert "bpull pin_z 0 i=(v(pin_z)-{other*vdd})*(v(precharge_on)*0.001+v(disable_on)/200000)" in text
    assert "alterparam other=0" in text and "other=0" in text.split(".subckt")[0]
    assert "vprecharge precharge_on 0 pwl(0 {1-start} {tedge*0.5} {1-start} {tedge*0.75} 0)" in text
    assert "vdisable disable_on 0 pwl(0 0 {tedge} 0 {tedge+1e-12} {start})" in text
    assert "meas tran delay_fall trig v(pin_te)" in text and " td=" not in text


def test_missing_disable_resistor_is_refused():
    cell = ebuf()
    cell.info.pop("disable_resistor")
    with pytest.raises(timing.TimingError, match="disable_resistor"):
        timing.pin_points(cell, TT, "TE", HEADER, GRID)


def test_disable_window_grows_with_the_resistor_and_load():
    plain = timing.schedule(ebuf(), TT, 0.1e-9, 5e-15, 1 / 0.6)
    held = timing.schedule(ebuf(), TT, 0.1e-9, 5e-15, 1 / 0.6, 200000)
    assert held["stop"]["rise"] == plain["stop"]["rise"] == plain["stop"]["fall"]
    assert held["stop"]["fall"] - plain["stop"]["fall"] == pytest.approx(0.25 * 200000 * (5e-15 + timing.DISABLE_SELF), rel=1e-9, abs=0)


# KIT KEYS AND WRITTEN VIEWS

def test_kit_mux2_select_arcs_are_keyed_by_sense_and_ebufn_by_timing_type():
    tables = kitlib.cell_tables(KIT_TT, "sky130_fd_sc_hd__mux2_1")
    assert {key for key in tables if key[0] == "S" and kitlib.table_name(key[2]) == "cell_rise"} == {
        ("S", "X", "cell_rise~positive_unate"), ("S", "X", "cell_rise~negative_unate")}
    assert kitlib.table_name("three_state_enable:cell_fall@!A~negative_unate") == "cell_fall"


def test_written_arc_carries_its_type_and_when_and_a_disable_has_no_slew():
    arc = {"pin": "TE", "kind": "three_state_disable", "sense": "negative_unate", "when": "",
           "index_1": GRID["index_1"], "index_2": GRID["index_2"],
           "cell_rise": [[1e-10, 2e-10], [3e-10, 4e-10]], "cell_fall": [[1e-10, 2e-10], [3e-10, 4e-10]]}
    text = "\n".join(liberty.timing_groups(arc, HEADER))
    assert 'timing_type : "three_state_disable";' in text and "internal_power" not in text
    assert text.count('("scalar") {\n        values("0");') == 2 and "ufleak_delay_2x2" in text
    arc = dict(arc, kind="combinational", when="!S", pin="A0", sense="positive_unate",
               rise_transition=arc["cell_rise"], fall_transition=arc["cell_rise"],
               rise_power=arc["cell_rise"], fall_power=arc["cell_rise"])
    text = "\n".join(liberty.timing_groups(arc, HEADER))
    assert text.count('when : "!S";') == 2 and 'timing_type : "combinational";' in text


def test_three_state_model_floats_its_output():
    cell = ebuf()
    text = verilog.module(cell, ROOT / "lib" / "ufleak__tt_025C_1v80.lib")
    assert "assign Z = (~TE) ? 1'bz : (A);" in text
