import json
import math
import os

import numpy as np
import pytest

from conftest import CASES
from ufleak import cells, corners, lib, paths, records, spice, vt

NFET = vt.Fet("d0", "sky130_fd_pr__nfet_01v8", 1.0, 0.15)
PFET = vt.Fet("d1", "sky130_fd_pr__pfet_01v8", 1.0, 0.15)


def failed(result):
    return [row[0] for row in result.failures()]


# PEAK GM

def softplus_curve(vgs, beta=4e-4, theta=0.6, vds=0.05, onset=0.45, slope=0.04):
    """Current and gm of I = beta VDS s / (1 + theta s), where s is a softplus of the overdrive.

    The gm rises with the overdrive and then falls with theta, so it has one interior maximum."""
    overdrive = slope * np.logaddexp(0.0, (vgs - onset) / slope)
    rising = 1 / (1 + np.exp(-(vgs - onset) / slope))
    current = beta * vds * overdrive / (1 + theta * overdrive)
    gm = beta * vds * rising / (1 + theta * overdrive) ** 2
    return current, gm


def test_peak_gm_meets_the_tangent_worked_out_from_the_formula():
    vds = 0.05
    fine = np.linspace(-0.5, 1.8, 2_300_001)
    current, gm = softplus_curve(fine, vds=vds)
    top = int(np.argmax(gm))
    tangent = fine[top] - current[top] / gm[top] - vds / 2

    vgs = vt.gate_points()
    found, gate, *_ = vt.peak_gm(vgs, softplus_curve(vgs, vds=vds)[0], vds)
    assert 0.5 < gate < 1.8
    assert abs(found - tangent) <= 0.001


def two_steps(vgs, first, second, centre_first=0.3, centre_second=1.0, width=0.05):
    """Two tanh steps, so that gm has a peak of height/width at each centre."""
    return (first * (1 + np.tanh((vgs - centre_first) / width))
            + second * (1 + np.tanh((vgs - centre_second) / width)))


def test_peak_gm_takes_the_greater_of_two_peaks_in_both_orders():
    vgs = vt.gate_points()
    _, gate, _, _ = vt.peak_gm(vgs, two_steps(vgs, 2e-6, 1e-6), 0.05)
    assert abs(gate - 0.3) < vt.STEP / 2
    _, gate, _, _ = vt.peak_gm(vgs, two_steps(vgs, 1e-6, 2e-6), 0.05)
    assert abs(gate - 1.0) < vt.STEP / 2


def test_peak_gm_at_the_sweep_end_refused():
    vgs = vt.gate_points()
    with pytest.raises(vt.ExtractionError, match="sweep's end"):
        vt.peak_gm(vgs, 1e-12 * 10 ** (vgs / 0.1), 0.05)


# CONSTANT CURRENT

def test_constant_current_exact_on_an_exponential_off_the_grid():
    vgs = vt.gate_points()
    swing_volts, start = 0.09, 1e-12
    current = start * 10 ** (vgs / swing_volts)
    target = 3.3e-8
    expected = swing_volts * math.log10(target / start)
    assert np.min(np.abs(vgs - expected)) > 1e-4
    assert abs(vt.constant_current(vgs, current, target) - expected) <= 1e-9


def test_constant_current_and_swing_in_the_last_interval():
    vgs = vt.gate_points()
    swing_volts, start = 0.09, 1e-12
    current = start * 10 ** (vgs / swing_volts)
    target = float(np.sqrt(current[-2] * current[-1]))
    assert abs(vt.constant_current(vgs, current, target) - (vgs[-2] + vgs[-1]) / 2) <= 1e-9
    found, begin = vt.swing(vgs, current, ceiling=current[-1], floor=current[-1] / 10.5)
    assert abs(found - swing_volts) <= 1e-9 and begin > vgs[-1] - 0.1


def test_constant_current_outside_the_sweep_refused():
    vgs = vt.gate_points()
    current = 1e-12 * 10 ** (vgs / 0.09)
    with pytest.raises(vt.ExtractionError, match="below the least"):
        vt.constant_current(vgs, current, current[0] / 2)
    with pytest.raises(vt.ExtractionError, match="never reaches"):
        vt.constant_current(vgs, current, current[-1] * 2)


def test_constant_current_takes_the_last_rise():
    # three decades drop out above 0.5 V, so 10^-8.987 A is passed at 0.3013 V and again at 0.6013 V
    vgs = vt.gate_points()
    logs = -12 + vgs / 0.1 - 3 * (vgs > 0.5)
    target = 10 ** -8.987
    assert abs(vt.constant_current(vgs, 10 ** logs, target) - 0.6013) <= 1e-9


# SWING

def two_slopes(vgs, first, second, knee=0.4, level=-12.0):
    """Current of log slope 1/first below the knee and 1/second above, meeting at 10^level A."""
    logs = np.where(vgs < knee, level + (vgs - knee) / first, level + (vgs - knee) / second)
    return 10 ** logs


def test_swing_of_an_exponential():
    vgs = vt.gate_points()
    found, _ = vt.swing(vgs, 1e-13 * 10 ** (vgs / 0.08), 1e-6)
    assert abs(found - 0.08) <= 1e-6


def test_swing_takes_the_steeper_segment_in_both_orders():
    vgs = vt.gate_points()
    found, start = vt.swing(vgs, two_slopes(vgs, 0.065, 0.1), 1e-6)
    assert abs(found - 0.065) <= 1e-6 and start < 0.4
    found, start = vt.swing(vgs, two_slopes(vgs, 0.1, 0.065), 1e-6)
    assert abs(found - 0.065) <= 1e-6 and start >= 0.4


def test_swing_ignores_currents_below_the_floor():
    vgs = vt.gate_points()
    current = two_slopes(vgs, 0.05, 0.1, level=-15.0)
    assert abs(vt.swing(vgs, current, 1e-6, floor=1e-14)[0] - 0.1) <= 1e-6
    assert abs(vt.swing(vgs, current, 1e-6, floor=1e-18)[0] - 0.05) <= 1e-6


def test_swing_without_a_full_decade_refused():
    vgs = vt.gate_points()
    current = 1e-13 * 10 ** (vgs / 0.08)
    with pytest.raises(vt.ExtractionError, match="no decade"):
        vt.swing(vgs, current, 9e-12, floor=1e-12)
    with pytest.raises(vt.ExtractionError, match="no decade"):
        vt.swing(vgs, np.minimum(current, 5e-14), 1e-6, floor=1e-14)


# MINISET

def test_miniset_recovers_its_own_model():
    vgs = vt.gate_points()
    vgs = vgs[vgs >= 0.95]
    current = vt.miniset_current(vgs, 0.05, 0.7, 4e-4, 0.6)
    found = vt.miniset(vgs, current, 0.05, 0.95)
    assert found == pytest.approx((0.7, 4e-4, 0.6), rel=1e-6)
    doubled = vt.miniset(vgs, 2 * current, 0.05, 0.95)
    assert doubled == pytest.approx((0.7, 8e-4, 0.6), rel=1e-6)


def test_miniset_with_four_points_refused():
    vgs = vt.gate_points()
    current = vt.miniset_current(vgs, 0.05, 0.7, 4e-4, 0.6)
    assert np.count_nonzero(vgs >= 1.794) == 4
    with pytest.raises(vt.ExtractionError, match="fewer than five"):
        vt.miniset(vgs, current, 0.05, 1.794)


# FLAVOUR CROSS-CHECK

def test_cross_check_five_percent_both_ways():
    for device_ratio in (3.0, 0.25):
        assert vt.cross_check("x", 1.0499 * device_ratio, device_ratio).passed
        assert vt.cross_check("x", 0.9501 * device_ratio, device_ratio).passed
        assert not vt.cross_check("x", 1.0501 * device_ratio, device_ratio).passed
        assert not vt.cross_check("x", 0.9499 * device_ratio, device_ratio).passed


def test_cross_check_fails_on_nan_and_zero():
    assert not vt.cross_check("x", math.nan, 3.0).passed
    assert not vt.cross_check("x", 3.0, 0.0).passed


def test_vt_order_follows_the_leakage_ratio():
    assert vt.vt_order("x", {"peak gm": (0.40, 0.45)}, 3.0).passed
    assert not vt.vt_order("x", {"peak gm": (0.45, 0.40)}, 3.0).passed
    assert vt.vt_order("x", {"peak gm": (0.45, 0.40)}, 0.3).passed
    assert not vt.vt_order("x", {"peak gm": (0.40, 0.45)}, 0.3).passed
    assert not vt.vt_order("x", {"peak gm": (0.42, 0.42)}, 3.0).passed
    assert not vt.vt_order("x", {"peak gm": (0.42, 0.42)}, 0.3).passed


def test_vt_order_fails_only_the_wrong_method_in_both_orders():
    right, wrong = ("peak gm", (0.40, 0.45)), ("miniset", (0.45, 0.40))
    for methods in (dict([right, wrong]), dict([wrong, right])):
        assert failed(vt.vt_order("x", methods, 3.0)) == ["miniset"]


# SECOND SIMULATIONS

def linear_row():
    return {"device": "d0", "model": NFET.model, "w": NFET.w, "l": NFET.l, "temp": 25.0,
            "vds": vt.LINEAR_VDS, "off": 1e-11, "vt_constant": 0.42, "swing": 0.08, "swing_from": 0.1,
            "vt_peak_gm": 0.5, "peak_vgs": 0.7, "peak_gm": 3e-5, "peak_current": 5e-6,
            "vt_miniset": 0.48, "beta": 4e-4, "theta": 0.6}


def with_ops(row, constant=0.0, decade=10.0, tangent=0.0, linear=0.0):
    """The row with its operating points, each off by the given error."""
    plan = vt.op_plan([row])
    gm = 3e-5
    target = vt.CRITICAL * 1e-6 / 0.15e-6
    model = vt.miniset_current(vt.VDD, row["vds"], row["vt_miniset"], row["beta"], row["theta"])
    currents = {"constant": target * (1 + constant), "swing_low": 1e-10, "swing_high": 1e-10 * decade,
                "peak": 5e-6, "linear": model / (1 + linear)}
    results = []
    for _, what, vgs, vds in plan:
        result = {"current": currents[what], "intrinsic_gm": 1.05 * gm, "id": currents[what],
                  "w": 1e-6, "l": 0.15e-6, "vth": 0.45}
        if what == "peak":
            result["id"] = gm * (vgs - vds / 2 - row["vt_peak_gm"] - tangent)
            result["gm"] = gm
        results.append(result)
    return vt.attach([row], plan, results)[0]


def passes(row):
    return {figure: passed for figure, _, passed in vt.second_simulation(row)}


def test_second_simulation_of_a_clean_row_passes():
    assert all(passes(with_ops(linear_row())).values())
    assert vt.check_rows("tt", [with_ops(linear_row())]).passed


def test_constant_current_two_percent_both_ways():
    for error, passed in ((0.019, True), (-0.019, True), (0.021, False), (-0.021, False)):
        assert passes(with_ops(linear_row(), constant=error))["constant-current VT"] is passed


def test_swing_decade_twenty_percent_both_ways():
    for decade, passed in ((10.0, True), (11.9, True), (8.1, True), (12.1, False), (7.9, False)):
        assert passes(with_ops(linear_row(), decade=decade))["swing"] is passed


def test_peak_tangent_five_millivolts_both_ways():
    for tangent, passed in ((0.0049, True), (-0.0049, True), (0.0051, False), (-0.0051, False)):
        assert passes(with_ops(linear_row(), tangent=tangent))["peak-gm VT"] is passed


def test_linear_current_ten_percent_both_ways():
    for error, passed in ((0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False)):
        assert passes(with_ops(linear_row(), linear=error))["beta and theta"] is passed


HVT_ROW = CASES / "vt_pfet_01v8_hvt_ff_125C_row.json"
HVT_SIZE = ("sky130_fd_pr__pfet_01v8_hvt", 0.64, 0.15, 125.0)
HVT_MADE_BY = ("Written by write_hvt_row in tests/test_vt.py from build/vt/ff.json of `python3 -m ufleak vt`, "
               "with UFLEAK_WRITE_CASES=1 python3 -m pytest -q tests/test_vt.py -k halved_theta")


def write_hvt_row():
    """The linear-VDS row of pfet_01v8_hvt 0.64/0.15 at ff and 125 C, with its linear op, as the vt step wrote it."""
    model, w, l, temp = HVT_SIZE
    row = vt.sweep_row(records.read_json(records.vt_path("ff"))["rows"], model, w, l, temp, vt.LINEAR_VDS)
    kept = {key: value for key, value in row.items() if key != "ops"}
    kept["ops"] = {"linear": row["ops"]["linear"]}
    paths.write_text(HVT_ROW, json.dumps({"made_by": HVT_MADE_BY, "process": "ff", "row": kept}, indent=1) + "\n")


def linear_error(row):
    model = vt.miniset_current(vt.VDD, row["vds"], row["vt_miniset"], row["beta"], row["theta"])
    return 100 * (model / row["ops"]["linear"]["current"] - 1)


def test_halved_theta_of_a_simulated_row_fails_beta_and_theta():
    """On the row the vt step extracted, the fit meets its op within 0.6%, and halving theta
    moves the fit 18.4% above the op."""
    if os.environ.get("UFLEAK_WRITE_CASES"):
        write_hvt_row()
    case = json.loads(HVT_ROW.read_text())
    row = case["row"]
    assert case["made_by"] == HVT_MADE_BY
    assert (row["model"], row["w"], row["l"], row["temp"], row["vds"]) == (*HVT_SIZE, vt.LINEAR_VDS)
    assert abs(linear_error(row)) < 1.0
    assert passes(row)["beta and theta"] is True

    halved = {**row, "theta": row["theta"] / 2}
    assert linear_error(halved) == pytest.approx(18.43, abs=0.01)
    assert passes(halved)["beta and theta"] is False


def test_nan_op_values_fail():
    for what, key, figure in (("constant", "current", "constant-current VT"), ("swing_high", "current", "swing"),
                              ("peak", "gm", "peak-gm VT"), ("linear", "current", "beta and theta")):
        row = with_ops(linear_row())
        row["ops"][what][key] = math.nan
        assert passes(row)[figure] is False


def test_row_without_ops_fails_every_figure():
    result = vt.check_rows("tt", [linear_row()])
    assert len(result.rows) == 4 and not any(passed for _, _, passed in result.rows)
    assert not vt.check_rows("tt", []).passed


# SWEEP OUTPUT

RULE = "-" * 120
COLUMNS = ("v-sweep", "v(echo_temp)", "v(drain_n)", "i(vsource_d0)", "i(vsource_d1)")


@pytest.fixture
def four_points(monkeypatch):
    monkeypatch.setattr(vt, "GATE_FROM", 0.0)
    monkeypatch.setattr(vt, "STEP", 0.6)
    monkeypatch.setattr(vt, "VDD", 1.8)
    return vt.gate_points()


def sweep_log(gates, temp=25.0, vds=0.05, columns=COLUMNS, index=0):
    """A sweep as ngspice prints it: marker, title, rule, column names, rule, tab-separated rows."""
    lines = [f"No. of Data Rows : {len(gates)}", f"@sweep {index}", " " * 40 + "* ufleak vt sweep tt",
             " " * 40 + "DC transfer characteristic", RULE,
             "Index   " + "".join(f"{name:<16}" for name in columns), RULE]
    for number, gate in enumerate(gates):
        values = [gate, temp, vds, 1e-9 * (number + 1), -2e-9 * (number + 1)][:len(columns)]
        lines.append(f"{number}\t" + "".join(f"{value:.6e}\t" for value in values))
    return "\n".join(lines) + "\n"


def test_parse_sweeps_reads_columns_and_flips_the_pmos(four_points):
    assert len(four_points) == 4
    sweeps = vt.parse_sweeps(sweep_log(four_points), "t", [NFET, PFET], [(25.0, 0.05)])
    assert np.allclose(sweeps[0]["vgs"], [0.0, 0.6, 1.2, 1.8])
    assert np.allclose(sweeps[0]["d0"], [1e-9, 2e-9, 3e-9, 4e-9])
    assert np.allclose(sweeps[0]["d1"], [2e-9, 4e-9, 6e-9, 8e-9])


def test_parse_sweeps_refuses_bad_output(four_points):
    fets, plan = [NFET, PFET], [(25.0, 0.05)]
    good = sweep_log(four_points)
    marker = good.index("@sweep 0")
    header_end = good.index(RULE, good.index("Index")) + len(RULE) + 1
    bad = {"without i.vsource_d1.": sweep_log(four_points, columns=COLUMNS[:-1]),
           "does not parse": good.replace("2.000000e-09", "2.0000x0e-09", 1),
           "no sweep printed": good[:header_end],
           "echoed temperature": sweep_log(four_points, temp=27.0),
           "3 rows": sweep_log(four_points[:-1]),
           "printed twice": good + good[marker:]}
    for message, log in bad.items():
        with pytest.raises(spice.SimulationError, match=message):
            vt.parse_sweeps(log, "t", fets, plan)


# OPERATING POINTS

OP_LOG = """@op 0
v(echo_temp) = 2.500000e+01
v(gate_n) = 7.000000e-01
v(drain_n) = 5.000000e-02
i(vsource_d0) = 5.000000e-06
model_gm = 3.150000e-05
model_id = 5.000000e-06
model_w = 1.000000e-06
model_l = 1.500000e-07
model_vth = 4.500000e-01
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 1
terminal_gm = 3.000000e-05
"""


def test_parse_ops_reads_a_peak_and_refuses_bad_output():
    rows, plan = [linear_row()], [(0, "peak", 0.7, vt.LINEAR_VDS)]
    result, = vt.parse_ops(OP_LOG, "t", [NFET], rows, plan)
    assert result["current"] == 5e-6 and result["gm"] == 3e-5 and result["intrinsic_gm"] == 3.15e-5
    assert result["w"] / result["l"] == pytest.approx(1.0 / 0.15)
    with pytest.raises(spice.SimulationError, match="terminal_gm missing"):
        vt.parse_ops(OP_LOG.replace("terminal_gm", "terminal"), "t", [NFET], rows, plan)
    with pytest.raises(spice.SimulationError, match="echoed v.gate_n."):
        vt.parse_ops(OP_LOG.replace("7.000000e-01", "7.100000e-01"), "t", [NFET], rows, plan)


# NGSPICE

def test_sweep_of_a_model_missing_from_the_kit_refused(monkeypatch):
    monkeypatch.setattr(vt, "TEMPS", (25.0,))
    monkeypatch.setattr(vt, "STEP", 0.3)
    deck = vt.sweep_deck("tt", [vt.Fet("d0", "sky130_fd_pr__nfet_nokit", 1.0, 0.15)])
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.run_ngspice(deck, paths.BUILD / "runs" / "test" / "vt_missing_model", "missing model test")


# DEVICES AND DECKS

def test_devices_cover_every_drawn_size_the_pair_and_lvt():
    built = cells.load()
    found = {(fet.model, fet.w, fet.l) for fet in vt.fets(built, cells.flavour_pairs(built))}
    assert set(cells.fets(built)) <= found
    assert set(vt.LVT) <= found
    assert ("sky130_fd_pr__pfet_01v8", 1.0, 0.15) in found and ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15) in found
    names = [fet.name for fet in vt.fets(built, cells.flavour_pairs(built))]
    assert names == [f"d{number}" for number in range(len(found))]


def test_pair_size_comes_from_the_cell_list_not_the_netlist():
    """With X0 drawn at twice its length, the pair is still swept at W 1 um and L 0.15 um."""
    svt, kit = cells.load(["ufl_nand3_svt_1", "sky130_fd_sc_hd__nand3_1"])
    svt.devices[0].params["l"] = "300000u"
    found = {(fet.model, fet.w, fet.l) for fet in vt.fets([svt, kit], cells.flavour_pairs([svt, kit]))}
    assert ("sky130_fd_pr__pfet_01v8", 1.0, 0.3) in found and ("sky130_fd_pr__pfet_01v8", 1.0, 0.15) in found


def test_sweep_deck_runs_one_thread_with_the_leakage_options():
    built = cells.load()
    deck = vt.sweep_deck("tt", vt.fets(built, cells.flavour_pairs(built)))
    assert "set num_threads=1" in deck and ".option gmin=1e-18 abstol=1e-16" in deck
    assert "vbulk_d0 bulk_d0 0 dc 0" in deck and "vsource_d0 source_d0 0 dc 0" in deck
    assert deck.count("dc vgate -0.5 1.8 0.002") == len(vt.sweep_plan()) == 6
    assert str(paths.ROOT) not in deck


# RESULTS AND THEIR RECORDS

def test_missing_results_fail_every_vt_check(project):
    results = vt.run_vt_checks()
    assert [result.name for result in results] == [f"vt {process}" for process in vt.PROCESSES]
    assert not any(result.passed for result in results)
    assert "build/vt/tt.json is missing; run make vt" in results[0].rows[0][1]


def test_result_of_another_netlist_is_refused(project):
    sources = {}
    for cell in cells.load():
        sources.update(records.cell_sources(cell))
    records.write_json(records.vt_path("tt"), {"process": "tt", "rows": [], "flavour_checks": []},
                    records.make({**sources, **records.model_source("tt")}))
    assert vt.run_vt_checks()[0].rows[0][1] == "no extracted row"
    netlist = project / "cells" / "ufl_nand3_svt_1.spice"
    drawn = "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u"
    assert drawn in netlist.read_text()
    netlist.write_text(netlist.read_text().replace(drawn, drawn.replace("l=150000u", "l=300000u")))
    found = vt.run_vt_checks()[0]
    assert not found.passed
    assert "build/vt/tt.json was made from another netlist ufl_nand3_svt_1 than today's; run make vt" in found.rows[0][1]


def test_no_flavour_check_in_the_result_fails():
    results = vt.flavour_results({"process": "tt", "rows": [], "flavour_checks": []})
    assert len(results) == 1 and not results[0].passed


def test_pair_without_its_device_sweep_fails():
    check = {"cell": "a", "twin": "b", "state": "A", "w": 1.0, "l": 0.15,
             "models": ["sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"], "vpwr": [1e-9, 1e-14]}
    results = vt.flavour_results({"process": "tt", "rows": [], "flavour_checks": [check]})
    assert len(results) == 1 and not results[0].passed
    assert "no sweep of sky130_fd_pr__pfet_01v8 at W 1 um" in results[0].rows[0][1]


def test_table_beside_a_library_holds_its_process_alone():
    row = {**linear_row(), "ops": {}}
    data = {"rows": [row, {**row, "vds": vt.VDD, "temp": 125.0}]}
    text = lib.vt_table(corners.Corner("ss_100C_1v60", "ss", 100.0, 1.6), data)
    assert text.startswith("# Threshold voltages at ss")
    lines = [line for line in text.splitlines() if line.startswith("| nfet_01v8 ")]
    assert len(lines) == 2 and all(" | ss | " in line for line in lines)
    assert "| 0.5000 | 0.4800 | 0.4200 |" in lines[0]
