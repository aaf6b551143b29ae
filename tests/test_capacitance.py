import re

import pytest

from ufleak import capacitance, cells, corners, leakage, spice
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
    cell = fake_cell("A", ("A", "TE"), three_state="!TE")
    with pytest.raises(CellError, match="TE"):
        capacitance.side_state(cell, "TE")
    with pytest.raises(CellError, match="not an input"):
        capacitance.side_state(cell, "Q")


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


def test_windows_follow_the_ramp_and_settle_time():
    assert capacitance.RAMP == pytest.approx(capacitance.SLEW / 0.6, rel=1e-6, abs=0)
    phases, windows, stop = capacitance.timeline(fake_cell())
    assert [levels for _, levels in phases[:3]] == [{"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 0, "B": 0}]
    for edges in windows.values():
        for begin, end in edges.values():
            assert end - begin == pytest.approx(capacitance.RAMP + capacitance.SETTLE, rel=1e-6, abs=0)
            assert end <= stop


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
              "capacitance_ac.sp": "* ufleak pin capacitance ac $cell $corner"}
    for name, title in titles.items():
        lines = (leakage.DECKS / name).read_text().splitlines()
        assert lines[0] == title and lines[-1] == ".end"
        assert lines.count(".end") == 1 and lines.count(".endc") == 1
    for piece in ("capacitance_pin.sp", "capacitance_ac_bias.sp"):
        lines = (leakage.DECKS / piece).read_text().splitlines()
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
    assert "meas tran side_a_b find v(pin_b) at=2.16666667e-09" in capacitance.deck(fake_cell(), TT)


@pytest.mark.parametrize("piece, build", [
    ("capacitance_pin.sp", lambda cell: capacitance.deck(cell, TT)),
    ("capacitance_ac_bias.sp", lambda cell: capacitance.ac_deck(cell, TT, "A"))])
def test_capacitance_deck_names_a_broken_template(piece, build, tmp_path, monkeypatch):
    for source in leakage.DECKS.glob("capacitance*.sp"):
        (tmp_path / source.name).write_text(source.read_text())
    broken = tmp_path / piece
    broken.write_text(broken.read_text() + "$window\n")
    monkeypatch.setattr(leakage, "DECKS", tmp_path)
    with pytest.raises(leakage.DeckError, match=re.escape(f"{broken}, line ") + r"\d+: no value for \$window"):
        build(fake_cell())


# TRANSIENT PARSER

def transient_log(cell, corner, charges=None, crossings=None, temp=None):
    """Measurement lines as ngspice prints them, at 2 fF on every edge unless given."""
    _, windows, _ = capacitance.timeline(cell)
    lines = [f"echo_temp           =  {corner.temp if temp is None else temp:e}",
             f"vpwr                =  {corner.vdd:e}", f"vpb                 =  {corner.vdd:e}",
             "vgnd                =  0.000000e+00", "vnb                 =  0.000000e+00"]
    for pin in cell.inputs:
        name = pin.lower()
        for other, level in capacitance.side_state(cell, pin):
            lines.append(f"side_{name}_{other.lower()}          =  {corner.vdd * level:e}")
        for edge in capacitance.EDGES:
            begin, end = windows[pin][edge]
            charge = (charges or {}).get((pin, edge), 2e-15 * corner.vdd * (-1 if edge == "rise" else 1))
            crossing = (crossings or {}).get((pin, edge), begin + 50e-12)
            lines += [f"q_{name}_{edge}            =  {charge:e} from=  {begin:e} to=  {end:e}",
                      f"t_{name}_{edge}            =  {crossing:e}"]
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
    _, windows, _ = capacitance.timeline(cell)
    end = windows["A"]["rise"][1]
    assert parse(cell, transient_log(cell, TT, crossings={("A", "rise"): end * (1 - 1e-6)}))
    with pytest.raises(spice.SimulationError, match="pin A rise: output crossed"):
        parse(cell, transient_log(cell, TT, crossings={("A", "rise"): end * (1 + 1e-6)}))


def test_charge_sign_must_match_the_edge():
    cell = fake_cell()
    with pytest.raises(spice.SimulationError, match="pin A rise.*wrong sign"):
        parse(cell, transient_log(cell, TT, charges={("A", "rise"): 3.6e-15}))
    with pytest.raises(spice.SimulationError, match="pin B fall.*wrong sign"):
        parse(cell, transient_log(cell, TT, charges={("B", "fall"): -3.6e-15}))


# AC PARSER

def ac_log(cell, corner, pin, curve, temp=None, skip=None):
    side = dict(capacitance.side_state(cell, pin))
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


def ac_parse(cell, log, pin="A"):
    job = capacitance.ac_job(cell, TT, pin, "unused")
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


# KIT NAND3 IN NGSPICE

@pytest.fixture(scope="module")
def nand3():
    cell = cells.load([KIT_NAND3])[0]
    corner = corners.parse("tt_025C_1v80")
    return cell, corner, spice.execute(capacitance.job(cell, corner, f"capacitance/{corner.name}/{cell.name}"))


def test_transient_agrees_with_ac_mean(nand3):
    cell, corner, result = nand3
    ac = spice.execute(capacitance.ac_job(cell, corner, "A", f"capacitance_ac/{corner.name}/{cell.name}/A"))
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
