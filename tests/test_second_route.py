import functools

import pytest

from conftest import ROOT
from ufleak import capacitance, cells, corners, kitlib, rough, spice, timing

TT = corners.parse("tt_025C_1v80")
LIBRARY = ROOT / "lib" / "ufleak__tt_025C_1v80.lib"
INV = "sky130_fd_sc_hd__inv_8"
EBUF = "ufl_ebuf_1"
VDD = 1.8


def simulate(cell, runs, name):
    header = kitlib.read_header(LIBRARY)
    text = rough.deck(cell, TT, runs, kitlib.cell_tables(LIBRARY, cell.name), header)
    job = spice.Job(f"test/second_route/{name}", text, TT.process,
                    functools.partial(rough.parse, runs=runs, vdd=VDD), name)
    return spice.run_jobs([job], quiet=True)[0]


# INV_8 ENERGY BY THE GROUND RAIL

@pytest.fixture(scope="module")
def inverter_edges():
    cell = cells.load([INV])[0]
    runs = [{"kind": "arc", "pin": "A", "side": {}, "input_edge": "fall", "output_edge": "rise",
             "slew": 100e-12, "load": 100e-15},
            {"kind": "arc", "pin": "A", "side": {}, "input_edge": "rise", "output_edge": "fall",
             "slew": 100e-12, "load": 100e-15}]
    return cell, runs, simulate(cell, runs, "inv_8_energy")


def written_power(edge):
    header = kitlib.read_header(LIBRARY)
    table = rough.power_tables(LIBRARY, INV)[("A", "")][f"{edge}_power"]
    return rough.lookup(table, 100e-12, 100e-15, rough.scales(header))


def test_inv8_rise_energy_from_vpwr_less_the_load(inverter_edges):
    """R4-3: C VDD^2 of the load belongs to the rising output. Taken on the falling edge instead, it
    moves each written energy by 324 fJ at 0.1 pF, so the bound is 5% of that."""
    _, runs, blocks = inverter_edges
    run, block = runs[0], blocks[0]
    load_energy = run["load"] * VDD * VDD
    drawn = -VDD * rough.switching_charge(block, run, cells.SUPPLY_RAILS)
    route = drawn - load_energy
    written = written_power("rise")
    print(f"rise: VPWR and VPB less C VDD^2 {route * 1e15:.2f} fJ, written {written * 1e15:.2f} fJ")
    assert abs(written - route) < 0.05 * load_energy
    assert abs(written + load_energy - route) > 0.05 * load_energy


def test_inv8_fall_energy_from_the_charge_into_vgnd(inverter_edges):
    """R4-3: on a falling output VGND and VNB carry the load's charge and the input's, and the
    rest is what VPWR and VPB supplied. The input's charge is the written rise capacitance of A
    times VDD."""
    _, runs, blocks = inverter_edges
    run, block = runs[1], blocks[1]
    load_energy = run["load"] * VDD * VDD
    through_ground = VDD * rough.switching_charge(block, run, cells.GROUND_RAILS)
    pin = rough.capacitance_written(LIBRARY, INV)["A"]["rise"]
    route = through_ground - load_energy - pin * VDD * VDD
    written = written_power("fall")
    print(f"fall: VGND and VNB less the load and the input {route * 1e15:.2f} fJ, written {written * 1e15:.2f} fJ")
    assert abs(written - route) < 0.05 * load_energy
    assert abs(written - load_energy - route) > 0.05 * load_energy


# DISABLE DELAY

def disable_tables():
    tables = kitlib.cell_tables(LIBRARY, EBUF)
    return (tables[("TE", "Z", "three_state_disable:cell_rise")],
            tables[("TE", "Z", "three_state_disable:cell_fall")])


def test_disable_slope_over_load_is_the_resistor_time_constant():
    """R4-3: the output moves 10% of VDD through the disable resistor in -ln(0.9) R C = 0.105 R C,
    so at the fastest slew each written disable table rises by 0.105 R a unit of load, within 20%."""
    resistor = timing.disable_resistor(cells.load([EBUF])[0])
    header = kitlib.read_header(LIBRARY)
    time, capacitance_unit, _ = rough.scales(header)
    for table in disable_tables():
        row, loads = table["values"][0], table["index_2"]
        slope = (row[-1] - row[0]) * time / ((loads[-1] - loads[0]) * capacitance_unit)
        print(f"slope {slope * 1e-3:.2f} ps/fF against 0.105 R {0.105 * resistor * 1e-3:.2f} ps/fF")
        assert abs(slope / (0.105 * resistor) - 1) < 0.20


def test_z_leaving_1_is_slower_than_z_leaving_0_at_the_least_load():
    """R4-3: TE turns the NMOS enable device off at once and the PMOS one through an inverter, so
    with little load Z leaves 1 later than 0. A swap of the two tables fails this."""
    leaving_0, leaving_1 = disable_tables()
    for row_0, row_1 in zip(leaving_0["values"], leaving_1["values"]):
        assert row_1[0] > row_0[0]


# Z CHARGE

def test_z_charge_with_te_high_is_several_times_the_te_low_capacitance():
    """R4-3: with the output driven the source fights the cell, so a capacitance taken with TE
    high is several times the TE-low figure of the same run."""
    cell = cells.load([EBUF])[0]
    runs = [{"kind": "output capacitance", "pin": "Z", "edge": edge, "before": {"A": level, "TE": enable},
             "hold": None, "slew": capacitance.SLEW, "load": capacitance.LOAD}
            for enable in (0, 1) for level in (0, 1) for edge in ("rise", "fall")]
    blocks = simulate(cell, runs, "ebuf_z_charge")
    charge = [abs(block["q_moving"]) / VDD for block in blocks]
    low, driven = max(charge[:4]), min(charge[4:])
    print(f"Z with TE high at least {driven * 1e15:.1f} fF, with TE low at most {low * 1e15:.3f} fF")
    assert driven > 5 * low


# CAPACITANCE BY AN AC RUN

def test_written_pin_capacitance_agrees_with_an_ac_run():
    cell = cells.load(["sky130_fd_sc_hd__nand3_1"])[0]
    ac = spice.execute(capacitance.ac_job(cell, TT, "A", f"test/second_route/ac/{cell.name}/A"))
    written = rough.capacitance_written(LIBRARY, cell.name)["A"]
    for edge in ("rise", "fall"):
        print(f"A {edge}: written {written[edge] * 1e15:.4f} fF, ac mean {ac['ac_mean'] * 1e15:.4f} fF")
        assert abs(written[edge] / ac["ac_mean"] - 1) < 0.10
