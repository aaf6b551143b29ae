"""Internal energy of ufl_nand3_svt_1 where Y falls and the final state leaks far more than the
initial one (issue 39), and the same energy over a longer window.

The library cases read the committed libraries by the bilinear lookup STA uses and compare them
with a direct run of the own check's deck (ufleak/decks/rough.sp) at the point, within the own
check's bound of 5% or 0.1 fJ. The window cases run one point's transient twice, the second
window 20 ns (4 ns at ff_100C_1v95) longer, and the energy must move by less than 0.01 fJ: the
final state's DC current is taken off after the input's 50% point however long the window runs."""
import functools

import pytest

from conftest import ROOT
from ufleak import cells, corners, kitlib, rough, spice, timing

CELL = "ufl_nand3_svt_1"
TT = corners.parse("tt_025C_1v80")
SS = corners.parse("ss_100C_1v60")
FF = corners.parse("ff_100C_1v95")
LIBRARIES = {TT.name: ROOT / "lib" / "ufleak__tt_025C_1v80.lib",
             SS.name: ROOT / "lib" / "ufleak_hot__ss_100C_1v60.lib"}
SIDES = {"A": {"B": 1, "C": 1}, "C": {"A": 1, "B": 1}}
WINDOW_MOVE = 0.01e-15          # J


@pytest.fixture(scope="module")
def cell():
    return cells.load([CELL])[0]


def arc_run(pin, slew, load):
    """A rising pin with the other two inputs high, so Y falls into A&B&C."""
    return {"kind": "arc", "pin": pin, "side": dict(SIDES[pin]), "input_edge": "rise", "output_edge": "fall",
            "slew": slew, "load": load}


def direct(cell, corner, run, name, longer=0.0):
    """The own check's energy of one run, its window longer by the given time."""
    header = kitlib.corner_header(corner)
    # An energy run's window follows the timing deck's rule, and the written delays size the rest
    path = LIBRARIES.get(corner.name)
    delays = kitlib.cell_tables(path, CELL) if path else {}
    schedule = rough.schedule

    def stretched(*args):
        times = schedule(*args)
        return dict(times, end=times["end"] + longer, stop=times["stop"] + longer)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(rough, "schedule", stretched)
        text = rough.deck(cell, corner, [run], delays, header)
    job = spice.Job(f"test/energy_split/{name}", text, corner.process,
                    functools.partial(rough.parse, runs=[run], vdd=corner.vdd), name)
    block = spice.run_jobs([job], quiet=True)[0][0]
    return rough.energy(block, run, corner.vdd)


def written(corner, pin, slew, load):
    path = LIBRARIES[corner.name]
    header = kitlib.read_header(path)
    table = rough.power_tables(path, CELL)[(pin, "")]["fall_power"]
    return rough.lookup(table, slew, load, rough.scales(header))


@pytest.mark.parametrize("corner, pin, slew, load", [
    # a grid entry at ss_100C_1v60, where A&B&C draws 5.3 nA and A&B&!C almost nothing
    (SS, "A", 5e-9, 218.974e-15),
    # the centre of the tt_025C_1v80 grid cell between 1.075 and 1.5 ns and 8.56 and 15.3 fF,
    # where the energy moves by 1.39 fJ between the two slews at 8.56 fF
    (TT, "C", (1.0753715e-9 + 1.5e-9) / 2, (8.55846e-15 + 15.30748e-15) / 2),
], ids=["ss_A_5ns_219fF", "tt_C_grid_cell_centre"])
def test_written_fall_power_against_a_direct_run(cell, corner, pin, slew, load):
    table = written(corner, pin, slew, load)
    value = direct(cell, corner, arc_run(pin, slew, load), f"{corner.name}_{pin}")
    allowed = max(rough.ENERGY_PERCENT / 100 * abs(value), rough.ENERGY_FLOOR)
    print(f"{corner.name} {pin} fall_power at {slew * 1e9:.4g} ns, {load * 1e15:.4g} fF: "
          f"table {table * 1e15:.4f} fJ, direct {value * 1e15:.4f} fJ")
    assert abs(table - value) <= allowed


@pytest.mark.parametrize("corner, pin, slew, load, longer", [
    (SS, "A", 5e-9, 218.974e-15, 20e-9),
    # the design review's R7-3 point, where A&B&C draws 254 nA
    (FF, "C", 229.3e-12, 150.5e-15, 4e-9),
], ids=["ss_A_20ns", "ff_100C_C_4ns"])
def test_direct_energy_holds_as_the_window_grows(cell, corner, pin, slew, load, longer):
    run = arc_run(pin, slew, load)
    short = direct(cell, corner, run, f"{corner.name}_{pin}_short")
    long = direct(cell, corner, dict(run), f"{corner.name}_{pin}_long", longer)
    print(f"direct {short * 1e15:.4f} fJ, {longer * 1e9:g} ns longer {long * 1e15:.4f} fJ")
    assert abs(long - short) < WINDOW_MOVE


def test_timing_energy_holds_as_the_window_grows(cell):
    header = kitlib.corner_header(SS)
    grid = {"index_1": [5e-9], "index_2": [218.974e-15]}
    side = tuple(SIDES["A"].items())
    points = timing.pin_points(cell, SS, "A", header, grid, side=side)[:1]
    longer = [dict(point, times=dict(point["times"], stop={edge: stop + 20e-9 for edge, stop in
                                                             point["times"]["stop"].items()}))
              for point in points]
    found = spice.run_jobs([timing.session(cell, SS, "A", header, points, "test/energy_split/timing_short"),
                            timing.session(cell, SS, "A", header, longer, "test/energy_split/timing_long")],
                           quiet=True)
    short, long = found[0][0]["fall_power"], found[1][0]["fall_power"]
    print(f"timing deck {short * 1e15:.4f} fJ, 20 ns longer {long * 1e15:.4f} fJ")
    assert abs(long - short) < WINDOW_MOVE
