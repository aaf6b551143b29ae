import math
import re

import pytest

from conftest import CASES, ROOT
from ufleak import cells, checks, corners, fit, leakage, records, resimulation, spice, surface

EBUF = "ufl_ebuf_1"
HOT = (1.6, 100.0, 1.0)


@pytest.fixture(scope="module")
def ebuf():
    return cells.load([EBUF], built_only=False)[0]


@pytest.fixture(scope="module")
def nand3():
    return cells.load(["sky130_fd_sc_hd__nand3_1"], built_only=False)[0]


@pytest.fixture(scope="module")
def hot_run(ebuf):
    """The leakage writer's deck of every state at ss, 100 C, 1.6 V and k = 1."""
    job = leakage.job(ebuf, "ss", [HOT], "test/held", "held test")
    log = spice.run_ngspice(job.deck, ROOT / "build" / "runs" / "test" / "held", "held test")
    return job, log


@pytest.fixture(scope="module")
def hot_resimulation(ebuf):
    """The state re-simulation's deck of the same point, free outputs included."""
    job = resimulation.job(ebuf, "ss", HOT[0], HOT[1], "test/held_resim")
    log = spice.run_ngspice(job.deck, ROOT / "build" / "runs" / "test" / "held_resim", "held resim")
    return job, log


# VARIANTS

def test_three_state_cell_has_two_held_variants_per_high_impedance_state(ebuf):
    keys = [variant.key for variant in cells.variants(ebuf)]
    assert keys == ["!A&!TE Z=0", "!A&!TE Z=1", "!A&TE", "A&!TE Z=0", "A&!TE Z=1", "A&TE"]
    driven = [variant for variant in cells.variants(ebuf) if not variant.state.high_z]
    assert [variant.hold for variant in driven] == [None, None]
    free = [variant.key for variant in cells.variants(ebuf, floating=True)]
    assert free == ["!A&!TE", "!A&!TE Z=0", "!A&!TE Z=1", "!A&TE", "A&!TE", "A&!TE Z=0", "A&!TE Z=1", "A&TE"]


def test_nand3_keeps_its_eight_states(nand3):
    whens = [state.when for state in cells.states(nand3)]
    for floating in (False, True):
        variants = cells.variants(nand3, floating)
        assert [variant.key for variant in variants] == whens and len(whens) == 8
        assert all(variant.hold is None for variant in variants)


def test_state_keys_split_and_garbled_keys_fail():
    assert cells.split_key("A&!TE Z=1") == ("A&!TE", "Z", 1)
    assert cells.split_key("A&!TE") == ("A&!TE", None, None)
    assert cells.supply_terminals("A&!TE Z=1") == ("VPWR", "VPB", "Z")
    assert cells.supply_terminals("A&!TE Z=0") == ("VPWR", "VPB")
    for garbled in ("A&!TE Z=2", "A&!TE Z", "A&!TE =1", "A&!TE Z=1 Y=0"):
        with pytest.raises(cells.CellError):
            cells.split_key(garbled)


def test_three_state_cell_with_two_outputs_is_refused():
    cell = cells.Cell("two", ["A", "TE"], ["Z", "Y"], "A", 1.0, "", [], [], three_state="!TE")
    with pytest.raises(cells.CellError, match="exactly one output"):
        cells.variants(cell)


# DECK

def test_ebuf_deck_holds_and_releases_its_output(ebuf):
    lines = leakage.deck(ebuf, "ss", [HOT, (1.8, 25.0, 1.0667)]).splitlines()
    assert lines.count("vhold node_hold 0 dc 0") == 1
    for copy in (0, 1):
        assert lines.count(f"rhold_{copy} copy{copy}_z node_hold_{copy} 1e20") == 1
        assert lines.count(f"vhold_{copy} node_hold_{copy} node_hold dc 0") == 1
    for point, vdd in ((0, "1.6"), (1, "1.8")):
        expected = {0: ["alter rhold_0 = 1", "alter rhold_1 = 1", "alter vhold dc = 0"],
                    1: ["alter rhold_0 = 1", "alter rhold_1 = 1", f"alter vhold dc = {vdd}"],
                    2: ["alter rhold_0 = 1e20", "alter rhold_1 = 1e20"],
                    3: ["alter rhold_0 = 1", "alter rhold_1 = 1", "alter vhold dc = 0"],
                    4: ["alter rhold_0 = 1", "alter rhold_1 = 1", f"alter vhold dc = {vdd}"],
                    5: ["alter rhold_0 = 1e20", "alter rhold_1 = 1e20"]}
        for number, alters in expected.items():
            marker = lines.index(f"echo @point {point} state {number}")
            assert lines[marker - 2 - len(alters):marker - 1] == [
                f"alter vin_te dc={vdd if number in (2, 5) else 0}", *alters]
            assert lines[marker + 1].endswith("v(copy0_z) i(vhold_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1) "
                                              "v(copy1_z) i(vhold_1) v(node_hold)")
    assert [line for line in lines if line.startswith("echo @point")][-1] == "echo @point 1 state 5"


def test_resimulation_deck_holds_and_releases_its_output(ebuf):
    lines = resimulation.deck(ebuf, "ss", 1.6, 100.0).splitlines()
    assert lines.count("rtie pin_z node_tie 1e20") == 1 and lines.count("vtie node_tie 0 dc 0") == 1
    expected = {0: ["alter rtie = 1e20"], 1: ["alter rtie = 1", "alter vtie dc=0"],
                2: ["alter rtie = 1", "alter vtie dc=1.6"], 3: ["alter rtie = 1e20"],
                4: ["alter rtie = 1e20"], 7: ["alter rtie = 1e20"]}
    for number, alters in expected.items():
        marker = lines.index(f"echo @state {number}")
        assert lines[marker - 2 - len(alters):marker - 1] == [
            f"alter vdrive_te dc={1.6 if number in (3, 7) else 0:g}", *alters]
        assert lines[marker + 1].endswith("v(pin_z) v(node_tie) i(vsupply_vpwr) i(vsupply_vpb) i(vsupply_vgnd) "
                                          "i(vsupply_vnb) i(vtie)")
    assert ".temp 100" in lines and "vsupply_vpwr rail_vpwr 0 dc 1.6" in lines


def test_nand3_deck_is_unchanged(nand3):
    """The design writer's deck of a cell without a three-state output, as kept in tests/cases."""
    deck = leakage.deck(nand3, "ss", [(1.8, 25.0, 1.0), (1.6, 100.0, 1.0667)], "leakage design")
    kept = (CASES / "leakage_nand3_1_ss_two_points.sp").read_text()
    assert deck.replace(str(spice.model_library()), "LIBRARY") == kept
    assert "hold" not in deck


# PARSER

def test_held_echo_and_current_are_checked(hot_run, hot_resimulation):
    job, log = hot_run
    states = job.parser(log, "held test")[0]["states"]
    assert "Z" in states["A&!TE Z=0"] and "Z" in states["A&!TE Z=1"] and "Z" not in states["A&TE"]
    wrong = log.replace("v(node_hold) = 1.600000e+00", "v(node_hold) = 0.000000e+00", 1)
    with pytest.raises(spice.SimulationError, match=r"!A&!TE Z=1.*echoed v\(node_hold\) = 0, intended 1.6"):
        job.parser(wrong, "held test")
    lifted = log.replace("v(copy0_z) = 1.600000e+00", "v(copy0_z) = 1.500000e+00", 1)
    with pytest.raises(spice.SimulationError, match=r"echoed v\(copy0_z\) = 1.5, intended 1.6"):
        job.parser(lifted, "held test")
    short = "\n".join(line for line in log.splitlines() if not line.startswith("i(vhold_0)"))
    with pytest.raises(spice.SimulationError, match=r"!A&!TE Z=0.*i\(vhold_0\) missing"):
        job.parser(short, "held test")

    job, log = hot_resimulation
    states = job.parser(log, "held resim")["states"]
    assert "Z" in states["A&!TE Z=1"] and "Z" not in states["A&!TE"] and "Z" not in states["A&TE"]
    wrong = log.replace("v(node_tie) = 1.600000e+00", "v(node_tie) = 0.000000e+00", 1)
    with pytest.raises(spice.SimulationError, match=r"!A&!TE Z=1.*echoed v\(node_tie\) = 0, intended 1.6"):
        job.parser(wrong, "held resim")
    short = "\n".join(line for line in log.splitlines() if not line.startswith("i(vtie)"))
    with pytest.raises(spice.SimulationError, match=r"!A&!TE Z=0.*i\(vtie\) missing"):
        job.parser(short, "held resim")
    with pytest.raises(spice.SimulationError, match="no operating point"):
        job.parser("", "held resim")
    garbled = re.sub(r"^i\(vtie\) = \S+$", "i(vtie) = 1.5.2e-12", log, count=1, flags=re.M)
    with pytest.raises(spice.SimulationError, match="does not parse"):
        job.parser(garbled, "held resim")


@pytest.mark.parametrize("fixture, name", [("hot_run", "v(node_hold)"), ("hot_resimulation", "v(node_tie)")])
def test_held_echo_just_inside_and_past_its_tolerance(fixture, name, request):
    """2e-6 relative of 1.6 V is 3.2 uV: 3 uV off passes and 4 uV off fails, in both writers' parsers."""
    job, log = request.getfixturevalue(fixture)
    inside = log.replace(f"{name} = 1.600000e+00", f"{name} = 1.600003e+00", 1)
    job.parser(inside, "tolerance test")
    past = log.replace(f"{name} = 1.600000e+00", f"{name} = 1.600004e+00", 1)
    with pytest.raises(spice.SimulationError, match=rf"echoed {re.escape(name)} = 1.6, intended 1.6"):
        job.parser(past, "tolerance test")


def hand_deck(cell):
    """Every state of the cell as its own instance with its own sources, values written in place."""
    lines = [f"* {cell.name} held and free, one instance per state", f'.lib "{spice.model_library()}" ss',
             ".option gmin=1e-18 abstol=1e-16", ".temp 100", cell.netlist.rstrip()]
    vdd = HOT[0]
    prints = []
    for number, variant in enumerate(cells.variants(cell, floating=True)):
        nets = {port: f"s{number}_{port.lower()}" for port in cell.ports}
        lines.append(f"x{number} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
        levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0, "VNB": 0,
                  **{pin: vdd * level for pin, level in variant.state.values}}
        if variant.hold is not None:
            levels["Z"] = vdd * variant.hold
        for port, level in levels.items():
            lines.append(f"v{number}_{port.lower()} {nets[port]} 0 dc {level}")
        prints += [f"i(v{number}_{port.lower()})" for port in ("VPWR", "VPB", "VGND", "VNB", "Z") if port in levels]
    return "\n".join(lines + [".control", "op", "print " + " ".join(prints), ".endc", ".end"]) + "\n"


def test_parsed_currents_match_a_hand_written_deck(ebuf, hot_run, hot_resimulation):
    """A second simulation with the levels written in place and Z on a plain source, against the
    leakage writer's held and driven states and the re-simulation's every state."""
    job, log = hot_run
    written = job.parser(log, "held test")[0]["states"]
    job, log = hot_resimulation
    again = job.parser(log, "held resim")["states"]
    hand = spice.run_ngspice(hand_deck(ebuf), ROOT / "build" / "runs" / "test" / "held_hand", "held hand deck")
    values = spice.printed_blocks("@point 0\n" + hand, "@point", "held hand deck")[(0,)]
    compared = 0
    for number, variant in enumerate(cells.variants(ebuf, floating=True)):
        for parsed in (written, again):
            if variant.key not in parsed:
                continue
            rails = parsed[variant.key]
            for port, current in rails.items():
                # into the cell from VPWR, VPB and the hold source, out of it at VGND and VNB
                sign = -1.0 if port in ("VPWR", "VPB", "Z") else 1.0
                direct = sign * values[f"i(v{number}_{port.lower()})"]
                if abs(direct) > 10e-15:
                    assert current == pytest.approx(direct, rel=2e-3, abs=0), (variant.key, port)
                    compared += 1
            if variant.hold is not None:
                assert "Z" in rails
    assert compared >= 45
    held_high = written["!A&!TE Z=1"]
    assert held_high["Z"] > 1e-12 and surface.drawn("!A&!TE Z=1", held_high) > held_high["VPWR"] + held_high["VPB"]
    print("ss 100 C 1.6 V supply current (A): " + ", ".join(
        f"{key} {surface.drawn(key, rails):.4g}" for key, rails in again.items()))


# SUPPLY BALANCE

def point(key, rails):
    return {"vdd": 1.6, "temp": 100.0, "k": 1.0, "states": {key: rails}}


def test_held_output_counts_in_the_balance():
    """R3-1: held at 0, VPWR+VPB 5.098 pA against VGND+VNB 0.023 pA, the rest leaves through Z."""
    rails = {"VPWR": 5.0e-12, "VPB": 0.098e-12, "VGND": 0.020e-12, "VNB": 0.003e-12, "Z": -5.075e-12}
    assert checks.supply_balance("R3-1", [point("!A&!TE Z=0", rails)]).passed
    assert not checks.supply_balance("R3-1", [point("!A&!TE", rails)]).passed
    without = {rail: value for rail, value in rails.items() if rail != "Z"}
    assert not checks.supply_balance("R3-1", [point("!A&!TE", without)]).passed
    with pytest.raises(KeyError):
        checks.supply_balance("R3-1", [point("!A&!TE Z=0", without)])
    assert checks.supply_balance("x", [point("!A&!TE Z=0", dict(rails, Z=-5.025e-12))]).passed
    assert not checks.supply_balance("x", [point("!A&!TE Z=0", dict(rails, Z=-5.023e-12))]).passed
    assert not checks.supply_balance("x", [point("!A&!TE Z=0", dict(rails, Z=math.nan))]).passed


def test_output_held_high_feeds_the_supply_side():
    rails = {"VPWR": 0.21e-12, "VPB": 0.0, "VGND": 2.32e-12, "VNB": 0.05e-12, "Z": 2.16e-12}
    assert checks.supply_balance("x", [point("!A&!TE Z=1", rails)]).passed
    assert not checks.supply_balance("x", [point("!A&!TE Z=1", dict(rails, Z=2.13e-12))]).passed
    assert not checks.supply_balance("x", [point("!A&!TE Z=1", dict(rails, Z=math.nan))]).passed


# WRITTEN VALUE

def test_written_value_is_the_greater_and_nan_fails():
    assert fit.written_value([1e-12, 3e-12]) == 3e-12
    assert fit.written_value([3e-12, 1e-12]) == 3e-12
    for values in ([math.nan, 1e-12], [1e-12, math.nan], [math.inf, 1e-12], []):
        with pytest.raises(ValueError, match="not all finite"):
            fit.written_value(values)


def synthetic_ebuf(cell):
    """A design run whose held variants cross near 35 C: held at 0 wins below, held at VDD above."""
    def low(temp):
        return 2e-12 * math.exp(0.02 * temp)

    def high(temp):
        return 1e-12 * math.exp(0.04 * temp)

    points = []
    for band, (vdd, temp, k) in surface.design_points():
        states = {}
        for variant in cells.variants(cell):
            rails = {"VPWR": 1e-13, "VPB": 1e-13, "VGND": 2e-13, "VNB": 0.0}
            if variant.hold == 0:
                rails.update(VPWR=low(temp), VPB=0.0, Z=-low(temp), VGND=1e-13)
            elif variant.hold == 1:
                rails.update(VPWR=0.1 * high(temp), VPB=0.0, Z=0.9 * high(temp), VGND=high(temp))
            states[variant.key] = rails
        points.append({"band": band, "vdd": vdd, "temp": temp, "k": k, "states": states})
    return {"cell": cell.name, "process": "tt", "points": points}, low, high


def test_corner_takes_the_greater_held_prediction(ebuf, monkeypatch):
    data, low, high = synthetic_ebuf(ebuf)
    model = surface.fit(data)
    assert all(band["states"]["A&!TE Z=0"]["Z"]["dropped"] for band in model["bands"])
    monkeypatch.setattr(records, "read_json", lambda path: model)
    for name, winner in (("tt_025C_1v80", low), ("ss_100C_1v60", high)):
        corner = corners.parse(name)
        written = fit.corner_leakage(ebuf, corner)
        assert written["A&!TE"] == pytest.approx(corner.vdd * winner(corner.temp), rel=2e-3, abs=0)
        assert written["!A&TE"] == pytest.approx(corner.vdd * 2e-13, rel=2e-3, abs=0)
        assert set(written) == {state.when for state in cells.states(ebuf)}
    assert low(25.0) > high(25.0) and high(100.0) > low(100.0)


def test_corner_refuses_a_nan_variant_in_either_place(ebuf, monkeypatch):
    model = surface.fit(synthetic_ebuf(ebuf)[0])
    monkeypatch.setattr(records, "read_json", lambda path: model)
    predict = surface.predict
    for broken in ("A&!TE Z=0", "A&!TE Z=1"):
        monkeypatch.setattr(surface, "predict", lambda model, key, *point, broken=broken:
                            math.nan if key == broken else predict(model, key, *point))
        with pytest.raises(ValueError, match="ufl_ebuf_1 A&!TE at ss_100C_1v60: variant values"):
            fit.corner_leakage(ebuf, corners.parse("ss_100C_1v60"))


def test_fit_refuses_a_held_state_without_its_output_current(ebuf):
    data, _, _ = synthetic_ebuf(ebuf)
    del data["points"][7]["states"]["A&!TE Z=1"]["Z"]
    with pytest.raises(surface.FitError, match="design point 7: state A&!TE Z=1 has rails"):
        surface.fit(data)


# RE-SIMULATION

def simulated(low, high):
    rails = {"VPWR": 0.1e-12, "VPB": 0.0, "VGND": 0.1e-12, "VNB": 0.0}
    states = {state.when: dict(rails) for state in cells.states(cells.load([EBUF], built_only=False)[0])}
    states["A&!TE Z=0"] = dict(rails, VPWR=low, Z=-low)
    states["A&!TE Z=1"] = dict(rails, VPWR=0.0, Z=high)
    states["!A&!TE Z=0"] = dict(rails, Z=0.0)
    states["!A&!TE Z=1"] = dict(rails, VPWR=0.0, Z=0.1e-12)
    return {"states": states}


def test_resimulation_compares_the_greater_held_variant(ebuf):
    vdd = 1.6
    for low, high in ((0.6e-12, 2.4e-12), (2.4e-12, 0.6e-12)):
        entry = {"states": [("A&!TE", vdd * 2.4e-12), ("A&TE", vdd * 0.1e-12)]}
        pairs = dict((when, (measured, modelled))
                     for when, measured, modelled in resimulation.pairs(ebuf, entry, vdd, simulated(low, high)))
        assert pairs["A&!TE"][0] == pytest.approx(2.4e-12, rel=1e-9, abs=0)
        assert checks.compare_states("r", resimulation.pairs(ebuf, entry, vdd, simulated(low, high))).passed
        smaller = {"states": [("A&!TE", vdd * 0.6e-12)]}
        assert not checks.compare_states("r", resimulation.pairs(ebuf, smaller, vdd, simulated(low, high))).passed
        rows = {row[0]: row for row in resimulation.held_rows(ebuf, smaller, vdd, simulated(low, high))}
        assert rows["A&!TE"][5] == ("held at 0" if low < high else "held at VDD")
    gone = simulated(0.6e-12, 2.4e-12)
    del gone["states"]["A&!TE Z=1"]
    entry = {"states": [("A&!TE", vdd * 0.6e-12)]}
    assert not checks.compare_states("r", resimulation.pairs(ebuf, entry, vdd, gone)).passed
    broken = simulated(0.6e-12, 2.4e-12)
    broken["states"]["A&!TE Z=1"]["Z"] = math.nan
    assert not checks.compare_states("r", resimulation.pairs(ebuf, entry, vdd, broken)).passed


def test_held_rows_list_free_and_held_values(ebuf):
    entry = {"states": [("A&!TE", 1.6 * 2.4e-12), ("!A&!TE", 1.6 * 0.2e-12), ("A&TE", 0.0), ("!A&TE", 0.0)]}
    rows = resimulation.held_rows(ebuf, entry, 1.6, simulated(0.6e-12, 2.4e-12))
    assert [row[0] for row in rows] == ["!A&!TE", "A&!TE"]
    when, free, low, high, value, nearest = rows[1]
    assert (free, low, high) == (pytest.approx(0.1e-12, rel=1e-9, abs=0), pytest.approx(0.6e-12, rel=1e-9, abs=0),
                                 pytest.approx(2.4e-12, rel=1e-9, abs=0))
    assert value == pytest.approx(2.4e-12, rel=1e-9, abs=0) and nearest == "held at VDD"
    text = resimulation.held_report([(EBUF, "ss_100C_1v60", *row) for row in rows])
    assert "| ufl_ebuf_1 | ss_100C_1v60 | A&!TE | 0.1 | 0.6 | 2.4 | 2.4 | held at VDD |" in text
    missing = {"states": [("!A&!TE", 1.6 * 0.2e-12)]}
    assert resimulation.held_rows(ebuf, missing, 1.6, simulated(0.6e-12, 2.4e-12))[1][5] == "neither"
