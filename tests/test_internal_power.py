import re

import pytest
from conftest import timing_log

from ufleak import cells, corners, kitlib, paths, spice, timing

CELL = "sky130_fd_sc_hd__inv_8"
CORNER = "tt_025C_1v80"
VDD = 1.8
SLEW = 0.1224745e-9
LOAD = 0.0227538e-12
RAMP = SLEW / 0.6               # 0 to 100% time of a ramp with a 20-80% slew
SETTLE = 2e-9
START = 0.1e-9

# The two decks differ in window length, edge order and time step, and only the
# product takes off leakage. 2% leaves room for that and still fails a factor of 2
# or swapped edges. Every approx below sets abs=0, because pytest's default
# absolute tolerance of 1e-12 would pass any two energies of a few fJ.
TOLERANCE = 0.02
EXACT = 1e-6

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)$")


@pytest.fixture(scope="module")
def inverter():
    return cells.load([CELL], built_only=False)[0]


@pytest.fixture(scope="module")
def setup(inverter):
    corner = corners.parse(CORNER)
    header = kitlib.read_header(kitlib.nearest_shipped(corner))
    grid = {"index_1": [SLEW], "index_2": [LOAD]}
    return inverter, corner, header, grid


# PRODUCT

@pytest.fixture(scope="module")
def product(setup):
    cell, corner, header, grid = setup
    return spice.execute(timing.job(cell, corner, "A", header, grid, "test/internal_power"))[0]


# HAND CALCULATION DECK

def hand_deck(netlist):
    fall_at = START
    rise_at = fall_at + RAMP + SETTLE
    stop = rise_at + RAMP + SETTLE
    rise = f"from={fall_at:.9g} to={rise_at:.9g}"
    fall = f"from={rise_at:.9g} to={stop:.9g}"
    names = ["q_vpwr_rise", "q_vgnd_rise", "q_vpb_rise", "q_vnb_rise", "q_in_rise",
             "q_vpwr_fall", "q_vpb_fall", "y_before", "y_high", "y_low"]
    # The run goes past stop, because find at the last time point fails
    return f"""* {CELL} internal energy hand calculation
.lib "{paths.model_library()}" tt
.option gmin=1e-18 abstol=1e-16
.temp 25
{netlist.rstrip()}
xinv in rail_vgnd rail_vnb rail_vpb rail_vpwr out {CELL}
vvpwr rail_vpwr 0 dc {VDD}
vvpb rail_vpb 0 dc {VDD}
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
vin in 0 pwl(0 {VDD} {fall_at:.9g} {VDD} {fall_at + RAMP:.9g} 0 {rise_at:.9g} 0 {rise_at + RAMP:.9g} {VDD})
cload out 0 {LOAD:.9g}
.control
set num_threads=1
tran 1p {stop + 0.1e-9:.9g} 0 1p
meas tran q_vpwr_rise integ i(vvpwr) {rise}
meas tran q_vgnd_rise integ i(vvgnd) {rise}
meas tran q_vpb_rise integ i(vvpb) {rise}
meas tran q_vnb_rise integ i(vvnb) {rise}
meas tran q_in_rise integ i(vin) {rise}
meas tran q_vpwr_fall integ i(vvpwr) {fall}
meas tran q_vpb_fall integ i(vvpb) {fall}
meas tran y_before find v(out) at={fall_at:.9g}
meas tran y_high find v(out) at={rise_at:.9g}
meas tran y_low find v(out) at={stop:.9g}
print {" ".join(names)}
.endc
.end
"""


def printed(log):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def hand(inverter):
    assert inverter.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    log = spice.run_ngspice(hand_deck(inverter.netlist), paths.BUILD / "runs" / "test" / "internal_power",
                            "internal power hand deck")
    return printed(log)


# COMPARISON

def test_internal_energy_matches_hand_calculation(product, hand):
    assert hand["y_before"] < 0.02 * VDD
    assert hand["y_high"] > 0.98 * VDD
    assert hand["y_low"] < 0.02 * VDD

    # i(vvpwr) is negative while VPWR supplies the cell, and the energy counts VPB's charge
    # beside it. Leakage over a window is of order 1e-21 J and is left out.
    load_energy = 0.0227538e-12 * 1.8**2
    hand_rise = -VDD * (hand["q_vpwr_rise"] + hand["q_vpb_rise"]) - load_energy
    hand_fall = -VDD * (hand["q_vpwr_fall"] + hand["q_vpb_fall"])

    # Charge is conserved in the cell, so what VPWR and VPB supply beyond the load's
    # charge leaves by VGND, the input source (gate and Miller charge) and VNB. Both sides come from one run and differ by integration error only,
    # so 1% is ample. The falling input draws gate charge out of VGND, so the VGND
    # charge is negative at this point and is not the short-circuit charge alone.
    short = hand["q_vgnd_rise"]
    own = hand["q_in_rise"] + hand["q_vnb_rise"]
    balance = VDD * (short + own)

    print(f"\nC V^2            {load_energy * 1e15:10.4f} fJ")
    print(f"VPWR charge      rise {-hand['q_vpwr_rise'] * 1e15:10.4f} fC  fall {-hand['q_vpwr_fall'] * 1e15:10.4f} fC")
    print(f"VGND charge      rise {short * 1e15:10.4f} fC")
    print(f"VPB charge       rise {-hand['q_vpb_rise'] * 1e15:10.4f} fC  fall {-hand['q_vpb_fall'] * 1e15:10.4f} fC")
    print(f"input and VNB    rise {own * 1e15:10.4f} fC")
    print(f"hand             rise {hand_rise * 1e15:10.4f} fJ  fall {hand_fall * 1e15:10.4f} fJ")
    print(f"charge balance   rise {balance * 1e15:10.4f} fJ")
    print(f"product          rise {product['rise_power'] * 1e15:10.4f} fJ  "
          f"fall {product['fall_power'] * 1e15:10.4f} fJ")

    assert balance == pytest.approx(hand_rise, rel=0.01, abs=0)
    assert abs(hand_rise - hand_fall) > TOLERANCE * max(abs(hand_rise), abs(hand_fall))
    assert product["rise_power"] == pytest.approx(hand_rise, rel=TOLERANCE, abs=0)
    assert product["fall_power"] == pytest.approx(hand_fall, rel=TOLERANCE, abs=0)


# PARSER SIGN CONVENTIONS

def test_parse_takes_load_and_leakage_off_the_drawn_energy(setup):
    """Each state's DC current is taken off on its side of the input's 50% point, VPB's charge
    counts with VPWR's, and a rising output gives back C VDD times its own change of voltage."""
    cell, corner, header, grid = setup
    points = timing.pin_points(cell, corner, "A", header, grid)
    times = points[0]["times"]
    split = times["tedge"] + times["ramp"] / 2
    # A rising input makes Y fall: state A draws more than state !A in this made-up log
    low, high = (-2e-6, -0.5e-6), (-4e-6, -1e-6)        # VPWR and VPB currents of each state

    values = {"echo_ramp": times["ramp"], "echo_load": LOAD, "echo_temp": corner.temp,
              "echo_vpwr": VDD, "echo_vpb": VDD, "echo_vgnd": 0.0, "echo_vnb": 0.0,
              "delay_rise": 45e-12, "slew_rise": 34e-12, "charge_rise": -10e-15, "well_rise": -1e-15,
              "first_vpwr_rise": low[0], "first_vpb_rise": low[1], "last_vpwr_rise": high[0],
              "last_vpb_rise": high[1], "start_rise": VDD, "level_rise": 0.0,
              "delay_fall": 85e-12, "slew_fall": 49e-12, "charge_fall": -60e-15, "well_fall": -3e-15,
              "first_vpwr_fall": high[0], "first_vpb_fall": high[1], "last_vpwr_fall": low[0],
              "last_vpb_fall": low[1], "start_fall": 0.001, "level_fall": VDD - 0.002}
    log = timing_log(points[:1], [values], VDD)
    result = timing.parse(log, "made-up log", cell.name, "A", "Y", points, VDD, corner.temp)[0]

    # Each input edge has a transient of its own, whose window runs from 0 to its stop
    fall = 11e-15 * VDD - VDD * (2.5e-6 * split + 5e-6 * (times["stop"]["rise"] - split))
    rise = (63e-15 * VDD - VDD * (5e-6 * split + 2.5e-6 * (times["stop"]["fall"] - split))
            - LOAD * VDD * (VDD - 0.003))
    assert result["rise_power"] == pytest.approx(rise, rel=EXACT, abs=0)
    assert result["fall_power"] == pytest.approx(fall, rel=EXACT, abs=0)
    assert result["cell_rise"] == 85e-12 and result["cell_fall"] == 45e-12
