import math
import re
from pathlib import Path

import pytest
from conftest import CASES, input_edges_per_run

from ufleak import capacitance, cells, corners, deck, leakage, liberty, spice
from ufleak.cells import Cell, CellError
from ufleak.corners import Corner

KIT_NAND3 = "sky130_fd_sc_hd__nand3_1"
TT = Corner("tt_025C_1v80", "tt", 25.0, 1.8)

NOR2 = """.subckt ufl_test_nor2 A B VGND VNB VPB VPWR Y
X0 net1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B net1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def fake_cell(function="!(A|B)", inputs=("A", "B"), three_state="", netlist=NOR2):
    ports, devices = cells.parse_subckt(netlist)
    return Cell(name="ufl_test_nor2", inputs=list(inputs), outputs=["Y"],
                function=function, area=1.0, netlist=netlist, ports=ports, devices=devices,
                three_state=three_state)


# SIDE STATES

def test_nand3_side_state_holds_the_others_high():
    cell = fake_cell("!(A&B&C)", ("A", "B", "C"))
    assert capacitance.side_state(cell, "A") == (("B", 1), ("C", 1))
    assert capacitance.side_state(cell, "C") == (("A", 1), ("B", 1))


def test_nor_side_state_holds_the_others_low():
    cell = fake_cell()
    assert capacitance.side_state(cell, "A") == (("B", 0),)
    assert capacitance.side_state(cell, "B") == (("A", 0),)


def test_first_controlling_state_wins_in_either_input_order():
    function = "(S&A1)|(!S&A0)"
    for order, select in ((("A0", "A1", "S"), {"A0": 0, "A1": 1}),
                          (("S", "A1", "A0"), {"A0": 1, "A1": 0})):
        cell = fake_cell(function, order)
        assert dict(capacitance.side_state(cell, "A0")) == {"A1": 0, "S": 0}
        assert dict(capacitance.side_state(cell, "A1")) == {"A0": 0, "S": 1}
        assert dict(capacitance.side_state(cell, "S")) == select


def test_high_impedance_states_are_passed_over():
    cell = fake_cell("A", ("A", "TE"), three_state="!TE")
    assert capacitance.side_state(cell, "A") == (("TE", 1),)


def test_pin_that_never_switches_the_output_is_refused():
    cell = fake_cell("A", ("A", "B"))
    with pytest.raises(CellError, match="no side state lets B switch"):
        capacitance.side_state(cell, "B")
    with pytest.raises(CellError, match="not an input"):
        capacitance.side_state(cell, "Q")


def test_enable_pin_takes_the_first_state_in_either_input_order():
    for order in (("A", "TE"), ("TE", "A")):
        cell = fake_cell("A", order, three_state="!TE")
        assert capacitance.enable_pins(cell) == ["TE"]
        assert capacitance.side_state(cell, "TE") == (("A", 0),)
        assert capacitance.driving_level(cell, "TE", (("A", 0),)) == 1
    active_low = fake_cell("A", ("A", "TE"), three_state="TE")
    assert capacitance.driving_level(active_low, "TE", (("A", 0),)) == 0
    assert capacitance.enable_pins(fake_cell()) == []


def test_enable_pin_that_never_releases_the_output_is_refused():
    cell = fake_cell("A", ("A", "B", "TE"), three_state="TE&B")
    with pytest.raises(CellError, match="TE does not move Y between driven and high impedance"):
        capacitance.side_state(cell, "TE")


# DECKS

def test_transient_deck_conventions():
    cell = fake_cell()
    text = capacitance.deck(cell, TT)
    assert text.startswith("* ufleak capacitance ufl_test_nor2 tt_025C_1v80\n")
    assert ".temp 25\n" in text and "set num_threads=1" in text
    assert "btemp echo_temp 0 v=temper" in text
    assert "vvgnd rail_vgnd 0 dc 0" in text and "vvpwr rail_vpwr 0 dc 1.8" in text
    assert "write" not in text and "filetype" not in text
    assert "meas tran q_a_rise integ i(vin_a)" in text


EBUF = "ufl_ebuf_1"


def ebuf(function="A"):
    cell = cells.load([EBUF])[0]
    return Cell(name=cell.name, inputs=cell.inputs, outputs=cell.outputs, function=function, area=cell.area,
                netlist=cell.netlist, ports=cell.ports, devices=cell.devices, three_state=cell.three_state)


def test_deck_of_a_cell_without_three_state_output_is_unchanged(monkeypatch):
    monkeypatch.setattr(spice, "model_library", lambda pdk=None: Path("sky130.lib.spice"))
    cell = cells.load([KIT_NAND3])[0]
    kept = (CASES / "capacitance_nand3_1_tt_025C_1v80.sp").read_text()
    assert capacitance.deck(cell, TT) == kept


def test_enable_pin_edge_out_of_high_impedance_starts_held_at_its_data():
    runs = capacitance.runs(ebuf())
    assert [(pin, state, edge, before, hold) for pin, state, edge, before, hold in runs[:4]] == [
        ("A", None, "rise", {"A": 0, "TE": 1}, None), ("A", None, "fall", {"A": 1, "TE": 1}, None),
        ("TE", None, "rise", {"A": 0, "TE": 0}, 0), ("TE", None, "fall", {"A": 0, "TE": 1}, None)]
    assert capacitance.runs(ebuf("!A"))[2][4] == 1
    active_low = fake_cell("A", ("A", "TE"), three_state="TE")
    assert [(edge, hold) for pin, _, edge, _, hold in capacitance.runs(active_low) if pin == "TE"] == [
        ("rise", None), ("fall", 0)]


def test_output_runs_cover_every_high_impedance_state():
    runs = [run for run in capacitance.runs(ebuf()) if run[1] is not None]
    assert [(pin, state, edge, before) for pin, state, edge, before, _ in runs] == [
        ("Z", index, edge, {"A": a, "TE": 0, "Z": 0 if edge == "rise" else 1})
        for index, a in enumerate((0, 1)) for edge in ("rise", "fall")]
    assert all(run[1] is None for run in capacitance.runs(fake_cell()))


def test_three_state_deck_drives_a_copy_of_the_cell():
    text = capacitance.deck(ebuf(), TT)
    lines = text.splitlines()
    assert "xoutput output_a output_te rail_vgnd rail_vnb rail_vpb rail_vpwr output_z ufl_ebuf_1" in lines
    assert ("voutput_te output_te 0 pwl(0 {from_output_te*vdd} {lead} {from_output_te*vdd} {lead+ramp} "
            "{to_output_te*vdd})") in lines
    assert [line for line in lines if line.startswith("cload")] == ["cload pin_z 0 5e-15"]
    assert not any(line.startswith("meas tran t_te_") for line in lines)
    assert "meas tran low_te_fall min v(pin_z) from=1e-09 to=3.16666667e-09" in lines
    assert "meas tran q_z_1_rise integ i(voutput_z) from=1e-09 to=3.16666667e-09" in lines
    assert "meas tran side_z_1_rise_a find v(output_a) at=0" in lines
    assert "" not in lines and all(line == line.rstrip() for line in lines)
    # the TE rise out of high impedance starts with Z held at A's level
    run = text.split("echo @run 2")[0].split("reset")[-2]
    assert "alterparam holding=1" in run and "alterparam held=0" in run
    assert "vholding hold_on 0 pwl(0 {holding} {lead*0.5} {holding} {lead*0.75} 0)" in lines
    assert "bhold pin_z 0 i=(v(pin_z)-{held*vdd})*v(hold_on)*0.001" in lines


def test_each_run_starts_from_the_dc_point_and_moves_one_source_once():
    for cell in (fake_cell(), ebuf(), inverter()):
        text = capacitance.deck(cell, TT)
        runs = input_edges_per_run(text, ("vin_", "voutput_"))
        expected = [{f"{'vin' if state is None else 'voutput'}_{pin.lower()}": 1}
                    for pin, state, _, _, _ in capacitance.runs(cell)]
        assert runs == expected


def test_window_follows_the_ramp_and_settle_time():
    assert capacitance.RAMP == pytest.approx(capacitance.SLEW / 0.6, rel=1e-6, abs=0)
    begin, end = capacitance.window()
    assert begin == capacitance.LEAD
    assert end - begin == pytest.approx(capacitance.RAMP + capacitance.SETTLE, rel=1e-6, abs=0)
    assert [(pin, edge, before) for pin, _, edge, before, _ in capacitance.runs(fake_cell())] == [
        ("A", "rise", {"A": 0, "B": 0}), ("A", "fall", {"A": 1, "B": 0}),
        ("B", "rise", {"A": 0, "B": 0}), ("B", "fall", {"A": 0, "B": 1})]


def test_ground_port_named_gnd_is_refused():
    netlist = NOR2.replace("VGND", "gnd")
    cell = fake_cell(netlist=netlist)
    with pytest.raises(CellError, match="node 0"):
        capacitance.deck(cell, TT)


INVERTER = """.subckt ufl_test_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def inverter():
    ports, devices = cells.parse_subckt(INVERTER)
    return Cell(name="ufl_test_inv", inputs=["A"], outputs=["Y"], function="!A", area=1.0,
                netlist=INVERTER, ports=ports, devices=devices)


def test_capacitance_templates_hold_title_and_end():
    titles = {"capacitance.sp": "* ufleak capacitance $cell $corner",
              "capacitance_ac.sp": "* ufleak pin capacitance ac $cell $corner",
              "capacitance_ac_output.sp": "* ufleak output capacitance ac $cell $corner"}
    for name, title in titles.items():
        lines = (deck.DECKS / name).read_text().splitlines()
        assert lines[0] == title and lines[-1] == ".end"
        assert lines.count(".end") == 1 and lines.count(".endc") == 1
    for piece in ("capacitance_pin.sp", "capacitance_ac_bias.sp", "capacitance_enable.sp",
                  "capacitance_output.sp", "capacitance_run.sp"):
        lines = (deck.DECKS / piece).read_text().splitlines()
        assert not lines[0].startswith("*") and ".end" not in lines and ".endc" not in lines


def test_side_lines_follow_the_pin_count():
    for cell in (inverter(), fake_cell()):
        for text in (capacitance.deck(cell, TT), capacitance.ac_deck(cell, TT, "A")):
            lines = text.splitlines()
            assert "" not in lines and all(line == line.rstrip() for line in lines)
    single = capacitance.ac_deck(inverter(), TT, "A").splitlines()
    assert "print v(echo_temp) v(pin_a) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb)" in single
    assert not any(line.startswith("meas tran side_") for line in capacitance.deck(inverter(), TT).splitlines())
    double = capacitance.ac_deck(fake_cell(), TT, "A").splitlines()
    assert "print v(echo_temp) v(pin_a) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_b)" in double
    assert "meas tran side_a_rise_b find v(pin_b) at=0" in capacitance.deck(fake_cell(), TT)


@pytest.mark.parametrize("piece, build", [
    ("capacitance_pin.sp", lambda cell: capacitance.deck(cell, TT)),
    ("capacitance_run.sp", lambda cell: capacitance.deck(cell, TT)),
    ("capacitance_ac_bias.sp", lambda cell: capacitance.ac_deck(cell, TT, "A")),
    ("capacitance_enable.sp", lambda cell: capacitance.deck(ebuf(), TT)),
    ("capacitance_output.sp", lambda cell: capacitance.deck(ebuf(), TT)),
    ("capacitance_ac_output.sp", lambda cell: capacitance.ac_deck(ebuf(), TT, "Z", (("A", 0), ("TE", 0))))])
def test_capacitance_deck_names_a_broken_template(piece, build, tmp_path, monkeypatch):
    for source in deck.DECKS.glob("capacitance*.sp"):
        (tmp_path / source.name).write_text(source.read_text())
    broken = tmp_path / piece
    broken.write_text(broken.read_text() + "$window\n")
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    with pytest.raises(deck.DeckError, match=re.escape(f"{broken}, line ") + r"\d+: no value for \$window"):
        build(fake_cell())


# TRANSIENT PARSER

def transient_log(cell, corner, charges=None, crossings=None, temp=None, outputs=None, held=None):
    """Measurement lines as ngspice prints them, at 2 fF on every edge unless given.

    An enable pin's output stays at held (0 V unless given) through both edges, and outputs
    gives the output's capacitance per (high-impedance state, edge), 1 fF unless given."""
    begin, end = capacitance.window()
    lines = [f"echo_temp           =  {corner.temp if temp is None else temp:e}",
             f"vpwr                =  {corner.vdd:e}", f"vpb                 =  {corner.vdd:e}",
             "vgnd                =  0.000000e+00", "vnb                 =  0.000000e+00"]
    enables = capacitance.enable_pins(cell)
    for pin in cell.inputs:
        name = pin.lower()
        for edge in capacitance.EDGES:
            for other, level in capacitance.side_state(cell, pin):
                lines.append(f"side_{name}_{edge}_{other.lower()}          =  {corner.vdd * level:e}")
            lines.append(f"start_{name}_{edge}          =  {corner.vdd * (edge == 'fall'):e}")
            charge = (charges or {}).get((pin, edge), 2e-15 * corner.vdd * (-1 if edge == "rise" else 1))
            lines.append(f"q_{name}_{edge}            =  {charge:e} from=  {begin:e} to=  {end:e}")
            if pin in enables:
                for bound in ("high", "low"):
                    level = (held or {}).get((bound, edge), 0.0)
                    lines.append(f"{bound}_{name}_{edge}        =  {level:e} at=  {begin:e}")
            else:
                crossing = (crossings or {}).get((pin, edge), begin + 50e-12)
                lines.append(f"t_{name}_{edge}            =  {crossing:e}")
    if cell.three_state:
        output = cell.outputs[0].lower()
        for index, state in enumerate(capacitance.high_z_states(cell)):
            for edge in capacitance.EDGES:
                for other, level in state.values:
                    lines.append(f"side_{output}_{index}_{edge}_{other.lower()}       =  {corner.vdd * level:e}")
                lines.append(f"start_{output}_{index}_{edge}       =  {corner.vdd * (edge == 'fall'):e}")
                value = (outputs or {}).get((state.when, edge), 1e-15)
                charge = value * corner.vdd * (-1 if edge == "rise" else 1)
                lines.append(f"q_{output}_{index}_{edge}          =  {charge:e} from=  0 to=  1")
    return "\n".join(lines) + "\n"


def parse(cell, log, corner=TT):
    job = capacitance.job(cell, corner, "unused")
    return job.parser(log, job.label)


def test_clean_log_parses_to_charge_over_swing():
    cell = fake_cell()
    result = parse(cell, transient_log(cell, TT))
    assert set(result) == {"A", "B"}
    for edges in result.values():
        assert edges["rise"] == pytest.approx(2e-15, rel=1e-6, abs=0)
        assert edges["fall"] == pytest.approx(2e-15, rel=1e-6, abs=0)


def test_missing_measurement_names_pin_edge_and_corner():
    cell = fake_cell()
    log = "".join(line + "\n" for line in transient_log(cell, TT).splitlines()
                  if not line.startswith("q_b_fall"))
    with pytest.raises(spice.SimulationError, match="ufl_test_nor2 .*tt_025C_1v80, pin B fall"):
        parse(cell, log)


def test_failed_measurement_is_refused():
    cell = fake_cell()
    log = transient_log(cell, TT) + " meas tran t_a_rise when v(pin_y)=0.9 cross=1 failed!\n"
    with pytest.raises(spice.SimulationError, match="failed"):
        parse(cell, log)
    garbled = transient_log(cell, TT).replace("t_a_fall            =  ", "t_a_fall            =  x")
    with pytest.raises(spice.SimulationError, match="does not parse"):
        parse(cell, garbled)


def test_echoed_temperature_must_match():
    cell = fake_cell()
    assert parse(cell, transient_log(cell, TT, temp=25.0 * (1 + 1e-6)))
    with pytest.raises(spice.SimulationError, match="echo_temp"):
        parse(cell, transient_log(cell, TT, temp=25.0 * (1 + 4e-6)))
    with pytest.raises(spice.SimulationError, match="echo_temp"):
        parse(cell, transient_log(cell, TT, temp=27.0))


def test_output_crossing_must_lie_in_the_window():
    cell = fake_cell()
    end = capacitance.window()[1]
    assert parse(cell, transient_log(cell, TT, crossings={("A", "rise"): end * (1 - 1e-6)}))
    with pytest.raises(spice.SimulationError, match="pin A rise: output crossed"):
        parse(cell, transient_log(cell, TT, crossings={("A", "rise"): end * (1 + 1e-6)}))


def test_charge_sign_must_match_the_edge():
    cell = fake_cell()
    with pytest.raises(spice.SimulationError, match="pin A rise.*wrong sign"):
        parse(cell, transient_log(cell, TT, charges={("A", "rise"): 3.6e-15}))
    with pytest.raises(spice.SimulationError, match="pin B fall.*wrong sign"):
        parse(cell, transient_log(cell, TT, charges={("B", "fall"): -3.6e-15}))


# THREE-STATE PARSER

def test_three_state_result_holds_the_output_beside_the_inputs():
    cell = ebuf()
    result = parse(cell, transient_log(cell, TT))
    assert set(result) == {"A", "TE", "Z"}
    assert result["Z"] == {"rise": pytest.approx(1e-15, rel=1e-6, abs=0),
                           "fall": pytest.approx(1e-15, rel=1e-6, abs=0)}
    liberty._check_capacitance(cell, result)


@pytest.mark.parametrize("bound, edge, sign", [("low", "rise", -1), ("high", "rise", 1),
                                               ("low", "fall", -1), ("high", "fall", 1)])
def test_enable_pin_output_must_hold_within_its_bound(bound, edge, sign):
    cell = ebuf()
    limit = capacitance.HOLD * TT.vdd
    assert parse(cell, transient_log(cell, TT, held={(bound, edge): sign * limit * (1 - 1e-6)}))
    with pytest.raises(spice.SimulationError, match=f"pin TE {edge}: output reached"):
        parse(cell, transient_log(cell, TT, held={(bound, edge): sign * limit * (1 + 1e-6)}))


def test_enable_pin_holds_the_level_its_data_drives():
    cell = ebuf("!A")
    high = {(bound, edge): TT.vdd for bound in ("high", "low") for edge in capacitance.EDGES}
    assert parse(cell, transient_log(cell, TT, held=high))
    with pytest.raises(spice.SimulationError, match="pin TE rise: output reached 0 V.* the 1.8 V its data drives"):
        parse(cell, transient_log(cell, TT))


def test_enable_pin_hold_missing_garbled_or_nan_is_refused():
    cell = ebuf()
    log = transient_log(cell, TT)
    missing = "".join(line + "\n" for line in log.splitlines() if not line.startswith("high_te_fall"))
    with pytest.raises(spice.SimulationError, match="pin TE fall: high_te_fall missing"):
        parse(cell, missing)
    with pytest.raises(spice.SimulationError, match="does not parse"):
        parse(cell, log.replace("low_te_rise        =  ", "low_te_rise        =  x"))
    with pytest.raises(spice.SimulationError, match="not finite"):
        parse(cell, transient_log(cell, TT, held={("low", "rise"): math.nan}))
    crossing = log.replace("high_te_rise", "t_te_rise").replace("low_te_rise", "t_te_fall")
    with pytest.raises(spice.SimulationError, match="pin TE rise: high_te_rise missing"):
        parse(cell, crossing)


def test_output_takes_the_greater_over_states_in_either_order():
    cell = ebuf()
    for low, high in ((1.2e-15, 1.5e-15), (1.5e-15, 1.2e-15)):
        outputs = {("!A&!TE", "rise"): low, ("A&!TE", "rise"): high,
                   ("!A&!TE", "fall"): high, ("A&!TE", "fall"): low}
        log = transient_log(cell, TT, outputs=outputs)
        assert parse(cell, log)["Z"] == {"rise": pytest.approx(max(low, high), rel=1e-6, abs=0),
                                         "fall": pytest.approx(max(low, high), rel=1e-6, abs=0)}
        job = capacitance.output_job(cell, TT, "unused")
        levels = job.parser(log, job.label)
        assert levels["!A&!TE"]["rise"] == pytest.approx(low, rel=1e-6, abs=0)
        assert levels["A&!TE"]["rise"] == pytest.approx(high, rel=1e-6, abs=0)
    for first, second in ((1e-15, 2e-15), (2e-15, 1e-15)):
        levels = {"!A&!TE": {"rise": first, "fall": second}, "A&!TE": {"rise": second, "fall": first}}
        assert capacitance.greatest(levels, "here") == {"rise": 2e-15, "fall": 2e-15}


def test_greatest_refuses_a_missing_or_nan_value():
    with pytest.raises(spice.SimulationError, match="here fall"):
        capacitance.greatest({"!A&!TE": {"rise": 1e-15, "fall": 1e-15}, "A&!TE": {"rise": 1e-15}}, "here")
    with pytest.raises(spice.SimulationError, match="here rise"):
        capacitance.greatest({"!A&!TE": {"rise": math.nan, "fall": 1e-15}}, "here")
    with pytest.raises(spice.SimulationError, match="no high-impedance state"):
        capacitance.greatest({}, "here")


def test_missing_or_wrong_output_measurement_is_refused():
    cell = ebuf()
    log = transient_log(cell, TT)
    missing = "".join(line + "\n" for line in log.splitlines() if not line.startswith("q_z_1_fall"))
    for job in (capacitance.job(cell, TT, "unused"), capacitance.output_job(cell, TT, "unused")):
        with pytest.raises(spice.SimulationError, match="pin Z at A&!TE fall: q_z_1_fall missing"):
            job.parser(missing, job.label)
    with pytest.raises(spice.SimulationError, match="pin Z at !A&!TE rise: echoed side_z_0_rise_te"):
        parse(cell, log.replace(f"side_z_0_rise_te       =  {0:e}", f"side_z_0_rise_te       =  {TT.vdd:e}"))
    with pytest.raises(spice.SimulationError, match="pin Z at A&!TE fall: echoed start_z_1_fall"):
        parse(cell, log.replace(f"start_z_1_fall       =  {TT.vdd:e}", f"start_z_1_fall       =  {0:e}"))
    with pytest.raises(spice.SimulationError, match="pin Z at A&!TE rise.*wrong sign"):
        parse(cell, transient_log(cell, TT, outputs={("A&!TE", "rise"): -1e-15}))
    with pytest.raises(CellError, match="no three-state output"):
        capacitance.output_job(fake_cell(), TT, "unused")


@pytest.mark.parametrize("scale, passes", [(1 + 1e-6, True), (1 + 3e-6, False)])
def test_input_start_level_just_inside_and_past_its_tolerance(scale, passes):
    cell = fake_cell()
    clean = transient_log(cell, TT)
    log = clean.replace(f"start_b_fall          =  {TT.vdd:e}", f"start_b_fall          =  {TT.vdd * scale:.7e}")
    assert log != clean
    if passes:
        assert parse(cell, log)
        return
    with pytest.raises(spice.SimulationError, match="pin B fall: echoed start_b_fall"):
        parse(cell, log)


# AC PARSER

def ac_log(cell, corner, pin, curve, temp=None, skip=None, side=None):
    side = dict(capacitance.side_state(cell, pin) if side is None else side)
    lines = []
    for index, bias in enumerate(capacitance.biases(corner.vdd)):
        if index == skip:
            continue
        lines += [f"@bias {index}", f"v(echo_temp) = {corner.temp if temp is None else temp:e}",
                  f"v(pin_{pin.lower()}) = {bias:e}",
                  f"v(rail_vpwr) = {corner.vdd:e}", f"v(rail_vpb) = {corner.vdd:e}",
                  "v(rail_vgnd) = 0.000000e+00", "v(rail_vnb) = 0.000000e+00"]
        lines += [f"v(pin_{other.lower()}) = {corner.vdd * level:e}" for other, level in side.items()]
        lines.append(f"capacitance = {curve(bias):e}")
    return "\n".join(lines) + "\n"


def ac_parse(cell, log, pin="A", side=None):
    job = capacitance.ac_job(cell, TT, pin, "unused", side)
    return job.parser(log, job.label)


def test_ac_mean_is_the_trapezoid_over_the_sweep():
    cell = fake_cell()
    assert len(capacitance.biases(TT.vdd)) >= 20
    flat = ac_parse(cell, ac_log(cell, TT, "A", lambda bias: 2e-15))
    assert flat["ac_mean"] == pytest.approx(2e-15, rel=1e-6, abs=0)
    sloped = ac_parse(cell, ac_log(cell, TT, "A", lambda bias: 1e-15 + 1e-15 * bias / TT.vdd))
    assert sloped["ac_mean"] == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    assert sloped["points"][0] == [0.0, pytest.approx(1e-15, rel=1e-6, abs=0)]


def test_ac_missing_bias_or_bad_value_is_refused():
    cell = fake_cell()
    with pytest.raises(spice.SimulationError, match="pin A, bias .* nothing printed"):
        ac_parse(cell, ac_log(cell, TT, "A", lambda bias: 2e-15, skip=7))
    with pytest.raises(spice.SimulationError, match="not positive"):
        ac_parse(cell, ac_log(cell, TT, "A", lambda bias: -2e-15))
    with pytest.raises(spice.SimulationError, match="echoed v\\(echo_temp\\)"):
        ac_parse(cell, ac_log(cell, TT, "A", lambda bias: 2e-15, temp=24.0))


def test_output_ac_deck_drives_the_output_in_a_high_impedance_state():
    cell = ebuf()
    side = (("A", 1), ("TE", 0))
    lines = capacitance.ac_deck(cell, TT, "Z", side).splitlines()
    assert lines[0] == "* ufleak output capacitance ac ufl_ebuf_1 tt_025C_1v80"
    assert "vin_z pin_z 0 dc 0 ac 1" in lines and "vin_a pin_a 0 dc 1.8" in lines and "vin_te pin_te 0 dc 0" in lines
    assert not any(line.startswith("cload") for line in lines)
    flat = ac_parse(cell, ac_log(cell, TT, "Z", lambda bias: 1.5e-15, side=side), "Z", side)
    assert flat["ac_mean"] == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    with pytest.raises(spice.SimulationError, match="echoed v\\(pin_a\\)"):
        ac_parse(cell, ac_log(cell, TT, "Z", lambda bias: 1.5e-15, side=(("A", 0), ("TE", 0))), "Z", side)


def test_output_ac_outside_a_high_impedance_state_is_refused():
    cell = ebuf()
    with pytest.raises(CellError, match="high-impedance state"):
        capacitance.ac_job(cell, TT, "Z", "unused", (("A", 1), ("TE", 1)))
    with pytest.raises(CellError, match="high-impedance state"):
        capacitance.ac_job(cell, TT, "Z", "unused", (("TE", 0),))
    with pytest.raises(CellError, match="not a three-state output"):
        capacitance.ac_job(fake_cell(), TT, "Y", "unused", (("A", 0), ("B", 0)))
    with pytest.raises(CellError, match="own side state"):
        capacitance.ac_job(cell, TT, "A", "unused", (("TE", 1),))


# KIT NAND3 IN NGSPICE

@pytest.fixture(scope="module")
def nand3():
    cell = cells.load([KIT_NAND3])[0]
    corner = corners.parse("tt_025C_1v80")
    return cell, corner, spice.execute(capacitance.job(cell, corner, f"test/capacitance/{corner.name}/{cell.name}"))


def test_transient_agrees_with_ac_mean(nand3):
    cell, corner, result = nand3
    ac = spice.execute(capacitance.ac_job(cell, corner, "A", f"test/capacitance_ac/{corner.name}/{cell.name}/A"))
    mean = ac["ac_mean"]
    for edge in capacitance.EDGES:
        print(f"pin A {edge}: transient {result['A'][edge] * 1e15:.4f} fF, "
              f"ac mean {mean * 1e15:.4f} fF, {100 * (result['A'][edge] / mean - 1):+.2f}%")
        assert abs(result["A"][edge] / mean - 1) < 0.10


def test_kit_nand3_pins_lie_in_a_sane_range(nand3):
    _, _, result = nand3
    assert set(result) == {"A", "B", "C"}
    for pin, edges in result.items():
        for edge, value in edges.items():
            print(f"pin {pin} {edge}: {value * 1e15:.4f} fF")
            assert 0.5e-15 < value < 20e-15


# THREE-STATE OUTPUT IN NGSPICE

def test_output_transient_agrees_with_ac_mean_in_each_state():
    cell = cells.load([EBUF])[0]
    corner = corners.parse("tt_025C_1v80")
    states = capacitance.high_z_states(cell)
    assert [state.when for state in states] == ["!A&!TE", "A&!TE"]
    jobs = [capacitance.output_job(cell, corner, f"test/capacitance/{corner.name}/{cell.name}")]
    jobs += [capacitance.ac_job(cell, corner, "Z", f"test/capacitance_ac/{corner.name}/{cell.name}/Z/{index}",
                                state.values) for index, state in enumerate(states)]
    levels, *means = spice.run_jobs(jobs, quiet=True)
    for state, ac in zip(states, means):
        for edge in capacitance.EDGES:
            value = levels[state.when][edge]
            print(f"Z at {state.when} {edge}: transient {value * 1e15:.4f} fF, "
                  f"ac mean {ac['ac_mean'] * 1e15:.4f} fF, {100 * (value / ac['ac_mean'] - 1):+.2f}%")
            assert abs(value / ac["ac_mean"] - 1) < 0.10
