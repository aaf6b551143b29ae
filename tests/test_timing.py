import copy
import json
import re
import string

import numpy as np
import pytest

from conftest import CASES, input_edges_per_run, timing_log, window_values

from ufleak import cells, grids, kitlib, paths, refine, spice, timing
from ufleak.cells import Cell
from ufleak.corners import Corner

TT = Corner("tt_025C_1v80", "tt", 25.0, 1.8)
HEADER = kitlib.read_header(kitlib.nearest_shipped(TT))

INV = """.subckt ufl_test_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""
NAND2 = """.subckt ufl_test_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def make_cell(name, netlist, inputs, function, grid_cell):
    ports, devices = cells.parse_subckt(netlist)
    return Cell(name=name, inputs=list(inputs), outputs=["Y"], function=function, area=1.0,
                netlist=netlist, ports=ports, devices=devices, grid_cell=grid_cell)


def inverter():
    return make_cell("ufl_test_inv", INV, ["A"], "!A", "sky130_fd_sc_hd__inv_8")


def nand2():
    return make_cell("ufl_test_nand2", NAND2, ["A", "B"], "!(A&B)", "sky130_fd_sc_hd__nand3_1")


GRID = {"index_1": [0.01e-9, 0.1e-9], "index_2": [0.5e-15, 5e-15]}


# HEADER FIGURES

def test_ramp_is_the_slew_over_the_trip_span():
    assert timing.ramp_factor(HEADER) == pytest.approx(1 / 0.6, rel=1e-5)
    share = timing.thresholds(HEADER)
    assert share["slew_lower_threshold_pct_rise"] == pytest.approx(0.2)
    assert share["input_threshold_pct_fall"] == pytest.approx(0.5)


def test_waveform_that_is_not_a_straight_ramp_is_refused():
    header = copy.deepcopy(HEADER)
    header["normalized_driver_waveform"]["values"][2][1] *= 1.1
    with pytest.raises(timing.TimingError, match="straight ramp"):
        timing.ramp_factor(header)


def test_waveform_that_misses_the_trip_points_is_refused():
    header = copy.deepcopy(HEADER)
    header["slew_lower_threshold_pct_rise"] = 10.0
    with pytest.raises(timing.TimingError, match="rise slew thresholds"):
        timing.ramp_factor(header)


@pytest.mark.parametrize("scale, passes", [(1 + 5e-6, True), (1 + 2e-5, False)])
def test_ramp_multiple_just_inside_and_past_its_tolerance(scale, passes):
    header = copy.deepcopy(HEADER)
    header["normalized_driver_waveform"]["values"][3] *= scale
    if passes:
        assert timing.ramp_factor(header) == pytest.approx(1 / 0.6, rel=1e-5, abs=0)
    else:
        with pytest.raises(timing.TimingError, match="one multiple"):
            timing.ramp_factor(header)


def test_swapped_slew_thresholds_are_refused():
    header = copy.deepcopy(HEADER)
    header["slew_lower_threshold_pct_fall"], header["slew_upper_threshold_pct_fall"] = 80.0, 20.0
    with pytest.raises(timing.TimingError, match="lower < upper"):
        timing.thresholds(header)


# ARCS

def test_senses_and_side_states():
    cell = nand2()
    assert timing.sense(cell, "A", {"B": 1}) == "negative_unate"
    buffer = make_cell("ufl_test_and2", NAND2, ["A", "B"], "A&B", "sky130_fd_sc_hd__nand3_1")
    assert timing.sense(buffer, "B", {"A": 1}) == "positive_unate"
    with pytest.raises(timing.TimingError, match="does not switch"):
        timing.sense(cell, "A", {"B": 0})
    assert timing.output_edge("negative_unate", "rise") == "fall"
    assert timing.output_edge("positive_unate", "rise") == "rise"


def test_hidden_power_side_holds_the_output():
    assert timing.hidden_side(nand2(), "A") == (("B", 0),)
    assert timing.hidden_side(inverter(), "A") is None


# DECK

def test_delay_deck_conventions():
    cell = nand2()
    job = timing.job(cell, TT, "A", HEADER, GRID, "test/deck")
    text = job.deck
    assert text.startswith("* ufleak delay ufl_test_nand2 tt_025C_1v80 A\n")
    assert ".option gmin=1e-18 abstol=1e-15" in text and "set num_threads=1" in text
    assert "write" not in text and "rawfile" not in text
    assert "vvgnd rail_vgnd 0 dc 0" in text and " gnd " not in text

    # thresholds from the header: 50% delay, 20% and 80% slew at 1.8 V
    assert "trig v(pin_a) val=0.9 rise=1 targ v(pin_y) val=0.9 fall=1" in text
    assert "meas tran slew_rise trig v(pin_y) val=1.44 fall=1 targ v(pin_y) val=0.36 fall=1" in text
    # two transients a point: four grid points and two of hidden power
    assert text.count("\ntran ") == 2 * (4 + 2)
    # an op at the initial levels before each transient and one at the final levels after it
    assert text.count("\nop\n") == text.count("\nreset\n") == 2 * text.count("\ntran ")
    assert text.count("alterparam start=0") == text.count("alterparam start=1") == 2 * (4 + 2)
    assert "alterparam level_b=0" in text and "alterparam level_b=1" in text


def test_points_cover_the_grid_then_hidden_power():
    points = timing.pin_points(nand2(), TT, "A", HEADER, GRID)
    assert [(point["slew"], point["load"]) for point in points[:4]] == [
        (0.01e-9, 0.5e-15), (0.01e-9, 5e-15), (0.1e-9, 0.5e-15), (0.1e-9, 5e-15)]
    assert [point["sense"] for point in points] == ["negative_unate"] * 4 + [None] * 2
    assert points[4]["side"] == {"B": 0} and points[4]["held"] == 1
    for point in points:
        times = point["times"]
        assert times["ramp"] == pytest.approx(point["slew"] / 0.6, rel=1e-5, abs=0)
        assert 0 < times["tedge"] < times["stop"]["rise"] <= times["stop"]["fall"]
        assert times["step"] <= times["ramp"] / timing.STEPS_PER_EDGE
        assert timing.LEAD / 4 / times["step"] == pytest.approx(round(timing.LEAD / 4 / times["step"]), abs=1e-9)


def test_window_grows_with_the_load():
    small = timing.schedule(inverter(), TT, 0.1e-9, 0.5e-15, 1 / 0.6)
    large = timing.schedule(inverter(), TT, 0.1e-9, 0.5e-12, 1 / 0.6)
    assert large["stop"]["rise"] > 5 * small["stop"]["rise"]


# PARSER

def fake_log(points, vdd=1.8, changes=None):
    """A log as the deck prints it, with made-up but consistent values."""
    values = []
    for index, point in enumerate(points):
        times = point["times"]
        printed = {"echo_ramp": times["ramp"], "echo_load": point["load"], "echo_temp": 25.0,
                   "echo_vpwr": vdd, "echo_vpb": vdd, "echo_vgnd": 0.0, "echo_vnb": 0.0}
        printed.update({f"echo_{pin.lower()}": vdd * level for pin, level in point["side"].items()})
        held = vdd * point.get("held", 0)
        for edge in timing.EDGES:
            if point["sense"] is not None:
                printed[f"delay_{edge}"] = 30e-12 if edge == "rise" else 40e-12
                printed[f"slew_{edge}"] = 20e-12 if edge == "rise" else 25e-12
                printed[f"level_{edge}"] = 0.0 if edge == "rise" else vdd
            else:
                printed[f"level_{edge}"] = held
            printed.update(window_values(edge, -1e-15 if edge == "rise" else -(1e-15 + point["load"] * vdd)))
        printed.update((changes or {}).get(index, {}))
        values.append(printed)
    return timing_log(points, values, vdd)


def parse(points, log):
    return timing.parse(log, "test", "ufl_test_nand2", "A", "Y", points, 1.8, 25.0)


def test_parse_tables_and_energy_signs():
    points = timing.pin_points(nand2(), TT, "A", HEADER, GRID)
    results = parse(points, fake_log(points))
    first = results[0]
    assert first["cell_fall"] == pytest.approx(30e-12, rel=1e-6, abs=0) and first["cell_rise"] == pytest.approx(40e-12, rel=1e-6, abs=0)
    assert first["fall_transition"] == pytest.approx(20e-12, rel=1e-6, abs=0)
    leak_rise = 1e-12 * 1.8 * points[0]["times"]["stop"]["rise"]
    assert first["fall_power"] == pytest.approx(1e-15 * 1.8 - leak_rise, rel=1e-6, abs=0)

    # the rising output's C V^2 comes off
    window = points[0]["times"]["stop"]["fall"]
    assert first["rise_power"] == pytest.approx(1e-15 * 1.8 - 1e-12 * 1.8 * window, rel=1e-6, abs=0)
    hidden = results[4]
    assert set(hidden) == {"slew", "load", "rise_power", "fall_power"}


@pytest.mark.parametrize("changes, message", [
    ({0: {"echo_ramp": 1e-9}}, "echoed echo_ramp"),
    ({1: {"echo_load": 6e-15}}, "echoed echo_load"),
    ({1: {"echo_load": 5e-15 * (1 + 3e-6)}}, "echoed echo_load"),
    ({1: {"echo_load": 5e-15 * (1 + 1e-6)}}, None),
    ({1: {"echo_load_fall": 6e-15}}, "input fall: echoed echo_load"),
    ({0: {"echo_input_rise": 1.8}}, "input rise: echoed echo_input"),
    ({0: {"echo_input_fall": 0.0}}, "input fall: echoed echo_input"),
    ({0: {"echo_input_fall": 1.8 * (1 + 1e-6)}}, None),
    ({0: {"echo_input_fall": 1.8 * (1 + 3e-6)}}, "input fall: echoed echo_input"),
    ({0: {"echo_input_rise": 1e-6}}, None),
    ({0: {"echo_input_rise": 3e-6}}, "input rise: echoed echo_input"),
    ({0: {"first_input_rise": 1.8}}, "input rise: echoed first_input"),
    ({0: {"last_input_rise": 0.0}}, "input rise: echoed last_input"),
    ({0: {"last_input_fall": 1.8}}, "input fall: echoed last_input"),
    ({0: {"last_input_fall": 1e-6}}, None),
    ({4: {"first_vpb_fall": None}}, "first_vpb_fall missing"),
    ({1: {"well_rise": None}}, "well_rise missing"),
    ({1: {"start_rise": None}}, "start_rise missing"),
    ({0: {"echo_temp": 27.0}}, "echoed echo_temp"),
    ({2: {"echo_b": 0.0}}, "echoed echo_b"),
    ({0: {"delay_rise": None}}, "delay_rise missing"),
    ({0: {"level_rise": 0.05}}, "not settled"),
    ({0: {"level_fall": 1.765}}, None),
    ({0: {"level_fall": 1.763}}, "not settled"),
    ({3: {"slew_fall": 0.0}}, "not positive"),
    ({5: {"charge_fall": None}}, "charge_fall missing"),
])
def test_parse_refuses_a_wrong_or_missing_value(changes, message):
    points = timing.pin_points(nand2(), TT, "A", HEADER, GRID)
    log = fake_log(points, changes=changes)
    if message is None:
        # 35 mV from the rail is inside the 2% of VDD (36 mV) that a settled output may lie off
        # it, and a load echo 1e-6 off is inside the 2e-6 echo tolerance
        assert parse(points, log)
        return
    with pytest.raises(spice.SimulationError, match=message):
        parse(points, log)


def test_parse_refuses_a_missing_point_and_a_garbled_number():
    points = timing.pin_points(nand2(), TT, "A", HEADER, GRID)
    log = fake_log(points)
    with pytest.raises(spice.SimulationError, match="point 5 .*input rise: nothing printed"):
        parse(points, log[:log.index("@point 5")])
    with pytest.raises(spice.SimulationError, match="point 5 .*input fall: nothing printed"):
        parse(points, log[:log.index("@point 5 edge 1")])
    with pytest.raises(spice.SimulationError, match="does not parse"):
        parse(points, log.replace("echo_temp = 2.5", "echo_temp = x2.5", 1))


# GRIDS

def test_missing_grid_file_names_the_step(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    with pytest.raises(grids.GridError, match="make grids CORNERS=tt_025C_1v80 CELLS=ufl_test_inv refines one"):
        grids.read_grid(inverter(), TT)


def test_grid_round_trip_and_garbled_grids(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    cell = inverter()
    grids.write_grid(cell, {TT.name: (GRID, [{"check": 0, "misses": 0}])})
    grid = grids.read_grid(cell, TT)
    assert np.allclose(grid["index_1"], GRID["index_1"], rtol=1e-9)
    assert np.allclose(grid["index_2"], GRID["index_2"], rtol=1e-9)
    data = json.loads(grids.grid_path(cell.name).read_text())
    assert "python3 -m ufleak refine" in data["generated_by"]

    data["corners"][TT.name]["load_pf"] = [0.005, 0.0005]
    grids.grid_path(cell.name).write_text(json.dumps(data))
    with pytest.raises(grids.GridError, match="rising list"):
        grids.read_grid(cell, TT)
    grids.grid_path(cell.name).write_text("{")
    with pytest.raises(grids.GridError, match="no usable grid"):
        grids.read_grid(cell, TT)
    with pytest.raises(grids.GridError, match="no usable grid"):
        grids.read_grid(cell, Corner("ss_100C_1v60", "ss", 100.0, 1.6))
    grids.grid_path(cell.name).unlink()
    grids.write_grid(cell, {TT.name: (GRID, [{"check": 0, "misses": 0}])})
    with pytest.raises(grids.GridError, match="^[^(]*: no committed grid for ss_100C_1v60; make grids CORNERS=ss_100C_1v60 "
                                              "CELLS=ufl_test_inv refines one from the kit's grid$"):
        grids.read_grid(cell, Corner("ss_100C_1v60", "ss", 100.0, 1.6))


def test_kit_grid_is_the_grid_cells_own():
    grid = refine.kit_grid(inverter(), TT)
    assert len(grid["index_1"]) == 7 and grid["index_1"][0] == pytest.approx(0.01e-9, rel=1e-6, abs=0)
    assert grid["index_2"][-1] == pytest.approx(1.03547e-12, rel=1e-6, abs=0)


def test_window_estimate_takes_the_greatest_kit_figure():
    delay, slew = timing.estimate(inverter(), TT, 0.01e-9, 0.0005e-12)
    # inv_8 at the first grid point: cell_rise 20.27 ps and rise_transition 11.96 ps are the greater
    assert delay == pytest.approx(0.0202742e-9, rel=1e-6, abs=0) and slew == pytest.approx(0.0119599e-9, rel=1e-6, abs=0)


def test_large_grids_split_into_sessions(monkeypatch):
    monkeypatch.setattr(timing, "CHUNK", 3)
    jobs = timing.jobs(nand2(), TT, "A", HEADER, GRID, "test/chunks")
    assert [job.name for job in jobs] == ["test/chunks/0", "test/chunks/1"]
    points = [job.parser.keywords["points"] for job in jobs]
    assert [len(part) for part in points] == [3, 3]
    whole = timing.pin_points(nand2(), TT, "A", HEADER, GRID)
    assert [point["slew"] for part in points for point in part] == [point["slew"] for point in whole]
    assert "@point 2" in jobs[0].deck and "@point 3" not in jobs[0].deck


def test_window_estimate_takes_the_greater_table_in_either_order(monkeypatch):
    index = ([1e-11, 1e-10], [1e-15, 1e-14])
    fast = (*index, [[10e-12, 20e-12], [30e-12, 40e-12]])
    slow = (*index, [[-50e-12, 60e-12], [70e-12, 80e-12]])
    for delays in ([fast, slow], [slow, fast]):
        monkeypatch.setattr(timing, "_estimate_tables", lambda path, name, delays=delays: (delays, [fast]))
        delay, slew = timing.estimate(inverter(), TT, 1e-11, 1e-15)
        assert delay == pytest.approx(50e-12, rel=1e-9, abs=0) and slew == pytest.approx(10e-12, rel=1e-9, abs=0)


# EDGES FROM THE DC OPERATING POINT

def test_no_edge_of_a_timing_deck_follows_another():
    """Every tran of a timing deck starts from the DC operating point and moves one input once."""
    ebuf = cells.load(["ufl_ebuf_1"])[0]
    o22ai = cells.load(["sky130_fd_sc_hd__o22ai_1"])[0]
    decks = [timing.job(nand2(), TT, "A", HEADER, GRID, "test/deck").deck,
             timing.job(inverter(), TT, "A", HEADER, GRID, "test/deck").deck]
    decks += [job.deck for _, jobs in timing.side_jobs(ebuf, TT, "TE", HEADER, GRID, "test/deck") for job in jobs]
    decks += [job.deck for _, jobs in timing.side_jobs(ebuf, TT, "A", HEADER, GRID, "test/deck") for job in jobs]
    decks += [job.deck for _, jobs in timing.side_jobs(o22ai, TT, "B2", HEADER, GRID, "test/deck") for job in jobs]
    for text in decks:
        runs = input_edges_per_run(text)
        pin = text.splitlines()[0].split()[-1].lower()
        assert runs and len(runs) == text.count("echo @point")
        assert all(moved == {f"vin_{pin}": 1} for moved in runs), runs


def test_deck_shape_check_finds_a_second_edge_and_a_missing_reset():
    text = timing.job(nand2(), TT, "A", HEADER, GRID, "test/deck").deck
    two_edges = text.replace("{(1-start)*vdd})", "{(1-start)*vdd} {tedge+2*ramp} {start*vdd})")
    assert input_edges_per_run(two_edges)[0] == {"vin_a": 2}
    with pytest.raises(AssertionError, match="no reset"):
        input_edges_per_run(text.replace("reset\n", "", 1))
    with pytest.raises(AssertionError, match="uic"):
        input_edges_per_run(re.sub(r"^(tran .*)$", r"\1 uic", text, count=1, flags=re.M))


def test_refinement_starts_from_the_committed_grid_and_else_the_kits(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    cell = inverter()
    kit = refine.kit_grid(cell, TT)
    assert refine.start_grid(cell, TT) == (kit, [])
    grids.write_grid(cell, {TT.name: (GRID, [{"check": 0, "misses": 0}])})
    grid, checks = refine.start_grid(cell, TT)
    assert checks == [{"check": 0, "misses": 0}] and np.allclose(grid["index_2"], GRID["index_2"], rtol=1e-9)
    ss = Corner("ss_100C_1v60", "ss", 100.0, 1.6)
    assert refine.start_grid(cell, ss) == (refine.kit_grid(cell, ss), [])
    for garbled in ("[1, 2]", '{"corners": {"tt_025C_1v80": {"load_pf": [1]}}}', "{"):
        grids.grid_path(cell.name).write_text(garbled)
        with pytest.raises(grids.GridError, match="not a grid file"):
            refine.start_grid(cell, TT)


def test_o22ai_b2_written_entry_agrees_with_a_single_edge_reference_deck():
    """The written rise of B2 to Y with A1 high and A2, B1 low, at slew 10 ps and 0.5 fF, against
    tests/cases/o22ai_1_b2_single_edge.sp, a deck of its own that moves B2 once from the DC
    operating point. When that edge followed a rising one, the stack node between the A1 and
    A2 pull-ups began at 0.81 V instead of its DC 0.39 V, and the transition read 8.3% low."""
    cell = cells.load(["sky130_fd_sc_hd__o22ai_1"])[0]
    text = string.Template((CASES / "o22ai_1_b2_single_edge.sp").read_text()).substitute(
        library=spice.model_library(), netlist=cell.netlist.rstrip())
    log = spice.run_ngspice(text, paths.BUILD / "runs" / "test" / "o22ai_1_b2_single_edge", "o22ai_1 reference")
    printed = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            printed[words[0]] = float(words[2])
    assert printed["stack"] == pytest.approx(0.39, abs=0.01)
    assert printed["settled"] == pytest.approx(1.8, abs=0.01)
    tables = kitlib.cell_tables(paths.ROOT / "lib" / "ufleak__tt_025C_1v80.lib", cell.name)
    for name, measured in (("cell_rise", "delay"), ("rise_transition", "slew")):
        table = tables[("B2", "Y", f"{name}@A1&!A2&!B1")]
        assert table["index_1"][0] == pytest.approx(0.01, rel=1e-9) and table["index_2"][0] == pytest.approx(0.0005, rel=1e-9)
        written = table["values"][0][0] * 1e-9
        print(f"{name}: written {written * 1e12:.2f} ps, reference deck {printed[measured] * 1e12:.2f} ps")
        assert written == pytest.approx(printed[measured], rel=0.01, abs=0)


@pytest.mark.parametrize("cell_name, corner, pin, ramp, load", [
    ("sky130_fd_sc_hd__nand3_1", Corner("ss_n40C_1v60", "ss", -40.0, 1.6), "A", 8.96190027e-11, 3.86206e-15),
    ("ufl_ebuf_1", Corner("ff_n40C_1v95", "ff", -40.0, 1.95), "TE", 3.84176656e-11, 2.7418e-15),
    ("sky130_fd_sc_hd__o22ai_1", Corner("ff_100C_1v95", "ff", 100.0, 1.95), "A1", 3.37320822e-10, 5e-16),
])
def test_points_that_stopped_ngspice_at_a_hold_breakpoint_run(tmp_path, monkeypatch, cell_name, corner, pin, ramp,
                                                              load):
    """In refinement sessions ngspice stopped with "Timestep too small" at 19.99999 ps (nand3_1, the
    edge, with a step of a fortieth of the edge), at 15 ps (ufl_ebuf_1, the end of the output's hold)
    and at 19.99999 ps again (o22ai_1, with a step that divided the hold but a print step ten times
    larger). The nand3_1 session of this test stops the same way with the first step; the others
    run with either."""
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    cell = cells.load([cell_name])[0]
    header = kitlib.read_header(kitlib.nearest_shipped(corner))
    grid = {"index_1": [ramp / timing.ramp_factor(header)], "index_2": [load]}
    job = timing.job(cell, corner, pin, header, grid, f"refine/{corner.name}/{cell_name}/{pin}")
    assert "tedge=2e-11" in job.deck and f"ramp={ramp:.9g}" in job.deck
    for line in re.findall(r"^tran .*$", job.deck, flags=re.M):
        print_step, _, _, largest = line.split()[1:]
        assert print_step == largest
    [points] = spice.run_jobs([job], quiet=True)
    assert all(value > 0 for key, value in points[0].items() if key.startswith("cell_"))
