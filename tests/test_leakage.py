import functools
import re

import pytest

from conftest import CASES, ROOT
from ufleak import cells, checks, deck, leakage, spice, surface
from ufleak import corners as cornermod


@pytest.fixture(scope="module")
def nand3():
    return cells.load(["sky130_fd_sc_hd__nand3_1"])[0]


def long_cell():
    text = (CASES / "nand3_long_x0.spice").read_text()
    body = cells.extract_subckt(text, "nand3_long_x0")
    ports, devices = cells.parse_subckt(body)
    return cells.Cell("nand3_long_x0", ["A", "B", "C"], ["Y"], "!(A&B&C)", 1.0, body, ports, devices)


def test_box_behnken_layout():
    points = surface.box_behnken()
    assert len(points) == 13 and len(set(points)) == 13
    assert points.count((0, 0, 0)) == 1
    assert all(sorted(map(abs, point)) in ([0, 1, 1], [0, 0, 0]) for point in points)
    design = surface.design_points()
    assert len(design) == 52
    assert {band for band, _ in design} == {0, 1, 2, 3}


def test_coding_round_trip_and_bands():
    assert surface.decode((-1, -1, -1), 0) == (1.60, -40.0, 1.0)
    assert surface.decode((1, 1, 1), 3) == (1.95, 125.0, 1.0667)
    assert surface.encode(1.775, 21.875, 1.03335, 1) == pytest.approx((0, 0, 0))
    assert surface.band_of(25) == 1 and surface.band_of(-40) == 0 and surface.band_of(125) == 3
    with pytest.raises(ValueError):
        surface.band_of(125.5)


def test_validation_points_fixed_and_unseen():
    first, second = surface.validation_points(), surface.validation_points()
    assert first == second
    assert len(first) == 4 * (8 + 12)
    design = {point for _, point in surface.design_points()}
    assert not design & {point for _, _, point in first}
    interior = {k for kind, _, (_, _, k) in first if kind == "interior"}
    assert interior == set(surface.VALIDATION_K)
    assert not interior & {k for _, (_, _, k) in surface.design_points()}


def test_sessions_hold_three_and_six_copies():
    """R6-1: the design's three length factors, and six for the validation with its corners."""
    design = leakage.session([point for _, point in surface.design_points()])
    # nine supply and temperature pairs a band, of which neighbouring bands share three
    assert design[0] == [1.0, 1.03335, 1.0667] and len(design[1]) == 4 * 9 - 3 * 3
    corners = [cornermod.parse("tt_025C_1v80"), cornermod.parse("ss_100C_1v60")]
    factors, conditions = leakage.session([point for _, _, point in surface.validation_points(corners)])
    assert factors == [1.0, 1.011, 1.022, 1.044, 1.056, 1.0667]
    assert len(conditions) == 4 * (4 + 12) - 3 * 2 + 2


def test_deck_never_uses_node_zero_for_ground(nand3):
    deck = leakage.deck(nand3, "tt", [(1.8, 25.0, 1.0)])
    assert "vvgnd rail_vgnd 0" in deck and " gnd " not in deck
    assert ".option gmin=1e-18 abstol=1e-16" in deck and "set num_threads=1" in deck
    assert str(ROOT) not in deck


def test_deck_sets_each_condition_without_reset(nand3):
    deck = leakage.deck(nand3, "tt", [(1.8, 25.0, 1.0), (1.6, 100.0, 1.0667)]).splitlines()
    assert not [line for line in deck if line.split()[:1] in (["reset"], ["alterparam"])]
    second = deck.index("option temp=100")
    assert deck[second + 1] == "alter vvpwr dc=1.6" and deck[second + 2] == "alter vvpb dc=1.6"
    assert deck.index("echo @point 0 state 7") < second < deck.index("echo @point 1 state 0")
    prints = [index for index, line in enumerate(deck) if line.startswith("print ")]
    assert len(prints) == 16 and all(deck[index + 1] == "destroy all" for index in prints)


def test_copies_share_the_sources_and_read_their_own_rails(nand3):
    deck = leakage.deck(nand3, "tt", [(1.8, 25.0, 1.0), (1.6, 100.0, 1.0667)]).splitlines()
    assert deck.count("vvpwr rail_vpwr 0 dc 0") == 1 and deck.count("vin_a pin_a 0 dc 0") == 1
    assert "xcopy0 pin_a pin_b pin_c copy0_vgnd copy0_vnb copy0_vpb copy0_vpwr copy0_y sky130_fd_sc_hd__nand3_1" in deck
    assert ("xcopy1 pin_a pin_b pin_c copy1_vgnd copy1_vnb copy1_vpb copy1_vpwr copy1_y "
            "sky130_fd_sc_hd__nand3_1__k1p0667") in deck
    for copy in (0, 1):
        for rail in ("vpwr", "vpb", "vgnd", "vnb"):
            assert f"v{rail}_{copy} copy{copy}_{rail} rail_{rail} dc 0" in deck


def test_session_changes_length_and_temperature_together(nand3):
    """DR-1 with copies: the second point takes another copy at another temperature and supply."""
    points = [(1.8, 25.0, 1.0), (1.6, 100.0, 1.0667)]
    job = leakage.job(nand3, "ss", points, "test/dr1", "DR-1 test")
    results = spice.execute(job)
    assert [(r["vdd"], r["temp"], r["k"]) for r in results] == points
    alone = spice.execute(leakage.job(nand3, "ss", points[1:], "test/dr1_alone", "DR-1 test"))

    # a rail that carries nothing reads round-off, which the fit's 1 fA floor takes out
    for when, rails in alone[0]["states"].items():
        for rail, value in rails.items():
            assert results[1]["states"][when][rail] == pytest.approx(value, rel=1e-4, abs=surface.FLOOR)
    log = (ROOT / "build" / "runs" / "test" / "dr1" / "ngspice.log").read_text()
    assert "v(echo_temp) = 1.000000e+02" in log


def test_wrong_echo_fails(nand3):
    job = leakage.job(nand3, "tt", [(1.8, 25.0, 1.0)], "test/echo", "echo test")
    log = spice.run_ngspice(job.deck, ROOT / "build" / "runs" / "test" / "echo", "echo test")
    job.parser(log, "echo test")
    wrong = log.replace("v(echo_temp) = 2.500000e+01", "v(echo_temp) = 2.700000e+01", 1)
    with pytest.raises(spice.SimulationError, match="echoed v.echo_temp. = 27"):
        job.parser(wrong, "echo test")
    short = "\n".join(line for line in log.splitlines() if "i(vvnb_0)" not in line)
    with pytest.raises(spice.SimulationError, match="i.vvnb_0. missing"):
        job.parser(short, "echo test")
    with pytest.raises(spice.SimulationError, match="no operating point"):
        job.parser("", "echo test")


def test_length_factor_multiplies_each_drawn_length():
    """DR-4: a device drawn at 0.30 um is simulated at 0.30 k um."""
    cell = long_cell()
    deck = leakage.deck(cell, "tt", [(1.8, 25.0, 1.05)])
    assert "l=315000u" in deck and "l=157500u" in deck
    probe = "print @m.xcopy0.x0.msky130_fd_pr__pfet_01v8[l] @m.xcopy0.x1.msky130_fd_pr__pfet_01v8[l]\n"
    deck = deck.replace(".endc", probe + ".endc")
    log = spice.run_ngspice(deck, ROOT / "build" / "runs" / "test" / "dr4", "DR-4 test")
    assert "@m.xcopy0.x0.msky130_fd_pr__pfet_01v8[l] = 3.150000e-07" in log
    assert "@m.xcopy0.x1.msky130_fd_pr__pfet_01v8[l] = 1.575000e-07" in log


def test_ground_named_gnd_breaks_the_balance(nand3):
    """DR-11: a ground rail on a node named gnd is node 0, and the balance check sees it."""
    job = leakage.job(nand3, "tt", [(1.8, 25.0, 1.0)], "test/dr11", "DR-11 test")
    good = job.parser(spice.run_ngspice(job.deck, ROOT / "build/runs/test/dr11", "DR-11"), "DR-11")
    assert checks.supply_balance("clean", good).passed
    lines = job.deck.splitlines()
    instance = next(index for index, line in enumerate(lines) if line.startswith("xcopy0 "))
    lines[instance] = lines[instance].replace("copy0_vgnd", "gnd")
    grounded = "\n".join(lines) + "\n"
    bad = job.parser(spice.run_ngspice(grounded, ROOT / "build/runs/test/dr11_gnd", "DR-11"), "DR-11")
    assert bad[0]["states"]["A&B&C"]["VGND"] == 0.0
    assert not checks.supply_balance("gnd", bad).passed


def test_cell_port_named_gnd_refused():
    cell = cells.Cell("g", ["A"], ["Y"], "!A", 1.0, "", ["A", "gnd", "Y"], [])
    with pytest.raises(cells.CellError, match="node 0"):
        leakage.deck(cell, "tt", [(1.8, 25.0, 1.0)])


def test_gmin_difference_printed(nand3):
    """DR-6: one state at gmin 1e-15 and 1e-18; the default-free deck reads the lower value."""
    job = leakage.job(nand3, "tt", [(1.8, 25.0, 1.0)], "test/dr6", "DR-6")
    clean = job.parser(spice.run_ngspice(job.deck, ROOT / "build/runs/test/dr6", "DR-6"), "DR-6")
    loose_deck = job.deck.replace("gmin=1e-18", "gmin=1e-15")
    loose = job.parser(spice.run_ngspice(loose_deck, ROOT / "build/runs/test/dr6_loose", "DR-6"), "DR-6")
    state = "!A&!B&!C"
    tight = clean[0]["states"][state]["VPWR"] + clean[0]["states"][state]["VPB"]
    wide = loose[0]["states"][state]["VPWR"] + loose[0]["states"][state]["VPB"]
    print(f"DR-6 {state} tt 25 C: gmin 1e-18 {tight:.4g} A, gmin 1e-15 {wide:.4g} A, "
          f"{100 * (wide / tight - 1):+.1f}%")
    assert wide > tight


def test_failed_run_raises_and_is_not_cached(nand3, tmp_path):
    job = leakage.job(nand3, "tt", [(1.8, 25.0, 1.0)], "test/fail", "fail test")
    broken = spice.Job("test/fail", job.deck.replace("op\n", "op nonsense_argument\n", 1) + "* broken\n",
                       "tt", job.parser, "sky130_fd_sc_hd__nand3_1 fail test tt")
    broken.deck = broken.deck.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ", 1)
    with pytest.raises(spice.SimulationError, match="sky130_fd_sc_hd__nand3_1"):
        spice.execute(broken)
    cached = spice.memory().cache(spice._simulate, ignore=["run_dir", "label"])
    key = spice.cache_key(broken.deck, "tt")
    assert not cached.check_call_in_cache(key, broken.deck, None, None)


def test_missing_echo_is_not_cached(nand3):
    job = leakage.job(nand3, "tt", [(1.8, 25.0, 1.0)], "test/uncached", "uncached")
    wrong = functools.partial(leakage.parse, cell_inputs=("A", "B", "C"),
                              points=((1.8, 30.0, 1.0),), whens=tuple(s.when for s in cells.states(nand3)))
    bad = spice.Job(job.name, job.deck + "* parse test\n", "tt", wrong, job.label)
    with pytest.raises(spice.SimulationError, match="echoed"):
        spice.execute(bad)
    cached = spice.memory().cache(spice._simulate, ignore=["run_dir", "label"])
    assert not cached.check_call_in_cache(spice.cache_key(bad.deck, "tt"), bad.deck, None, None)


def test_out_of_range_point_refused(nand3):
    with pytest.raises(ValueError, match="1.60 to 1.95 V"):
        leakage.job(nand3, "ss", [(1.4, 100.0, 1.0)], "test/range", "range")


def test_error_names_the_analysis_it_followed():
    log = "Circuit\n@point 0 state 6\nv(echo_temp) = 25\nError: no convergence in op\n"
    assert "after '@point 0 state 6'" in spice._place(log, log.index("Error"))
    assert spice._place("Error: x", 0) == "before the first analysis "


def test_printed_names_with_digits_are_read():
    """Pin names such as A1 gave echo_a1, which a pattern without digits passed over."""
    log = "@point 0\necho_a1 = 1.800000e+00\ndelay_rise = 3.0e-11\n1echo = 2\n"
    assert spice.printed_blocks(log, "@point", "t") == {(0,): {"echo_a1": 1.8, "delay_rise": 3.0e-11}}


def test_printed_blocks_refuse_garbled_and_repeated_output():
    log = "@point 0 state 1\ni(vvpwr) = 1.5e-12\n@point 0 state 2\nv(echo_k) = 1.05\n"
    assert spice.printed_blocks(log, "@point", "t") == {(0, 1): {"i(vvpwr)": 1.5e-12},
                                                        (0, 2): {"v(echo_k)": 1.05}}
    with pytest.raises(spice.SimulationError, match="does not parse"):
        spice.printed_blocks("@point 0 state 1\ni(vvpwr) = 1.5.2e-12\n", "@point", "t")
    with pytest.raises(spice.SimulationError, match="printed twice"):
        spice.printed_blocks("@point 0 state 1\n@point 0 state 1\n", "@point", "t")


# DECK TEMPLATES

def test_leakage_templates_hold_title_and_end():
    lines = (deck.DECKS / "leakage.sp").read_text().splitlines()
    assert lines[0] == "* ufleak $title $cell $process" and lines[-1] == ".end"
    assert lines.count(".end") == 1 and lines.count(".endc") == 1
    for piece in ("leakage_point.sp", "leakage_state.sp"):
        lines = (deck.DECKS / piece).read_text().splitlines()
        assert not lines[0].startswith("*") and ".end" not in lines and ".endc" not in lines
    for piece in ("leakage_copy.sp", "leakage_copy_hold.sp", "resimulation_output.sp", "resimulation_state.sp"):
        lines = (deck.DECKS / piece).read_text().splitlines()
        assert ".end" not in lines and ".endc" not in lines
    lines = (deck.DECKS / "resimulation.sp").read_text().splitlines()
    assert lines[0].startswith("* ufleak state re-simulation $cell") and lines[-1] == ".end"


def test_state_block_follows_its_alters(nand3):
    deck = leakage.deck(nand3, "tt", [(1.8, 25.0, 1.0)]).splitlines()
    first = deck.index("echo @point 0 state 0")
    assert deck[first - 4:first] == ["alter vin_a dc=0", "alter vin_b dc=0", "alter vin_c dc=0", "op"]
    assert deck[first + 1] == ("print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) "
                               "v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0)")
    assert deck[first + 2] == "destroy all"
    assert "" not in deck


@pytest.fixture
def probe(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    path = tmp_path / "probe.sp"
    path.write_text("* probe\nv1 a 0 dc $vdd\n$loads\nr1 a 0 ${ohms}k\n.end\n")
    return path


def test_fill_gives_the_filled_template(probe):
    text = deck.fill("probe.sp", vdd=1.8, loads="c1 a 0 1f\nc2 a 0 2f", ohms=10)
    assert text == "* probe\nv1 a 0 dc 1.8\nc1 a 0 1f\nc2 a 0 2f\nr1 a 0 10k\n.end\n"


def test_missing_placeholder_names_the_template_and_line(probe):
    with pytest.raises(deck.DeckError, match=re.escape(f"{probe}, line 4: no value for $ohms")):
        deck.fill("probe.sp", vdd=1.8, loads="")
    with pytest.raises(deck.DeckError, match=re.escape(f"{probe}, line 2: no value for $vdd")):
        deck.fill("probe.sp", loads="", ohms=10)


def test_value_without_a_placeholder_is_refused(probe):
    with pytest.raises(deck.DeckError, match=re.escape(f"{probe}: no placeholder for $temp")):
        deck.fill("probe.sp", vdd=1.8, loads="", ohms=10, temp=25)


def test_garbled_dollar_names_the_template_and_line(probe):
    probe.write_text("* probe\nv1 a 0 dc $vdd\nr1 a 0 $ 10k\n.end\n")
    with pytest.raises(deck.DeckError, match=re.escape(f"{probe}, line 3: a $ that starts no placeholder")):
        deck.fill("probe.sp", vdd=1.8)
    probe.write_text("* probe $$5\n.end\n")
    assert deck.fill("probe.sp") == "* probe $5\n.end\n"


def test_missing_template_names_the_file(probe):
    with pytest.raises(FileNotFoundError, match="absent.sp"):
        deck.fill("absent.sp", vdd=1.8)


def test_only_an_empty_lone_placeholder_drops_its_line(probe):
    assert deck.fill("probe.sp", vdd=1.8, loads="", ohms=10) == "* probe\nv1 a 0 dc 1.8\nr1 a 0 10k\n.end\n"
    assert deck.fill("probe.sp", vdd=1.8, loads=" ", ohms=10) == "* probe\nv1 a 0 dc 1.8\n \nr1 a 0 10k\n.end\n"
    assert deck.fill("probe.sp", vdd="", loads="", ohms=10) == "* probe\nv1 a 0 dc \nr1 a 0 10k\n.end\n"


def test_leakage_deck_names_a_broken_template(nand3, tmp_path, monkeypatch):
    for source in deck.DECKS.glob("leakage*.sp"):
        (tmp_path / source.name).write_text(source.read_text())
    state = tmp_path / "leakage_state.sp"
    state.write_text(state.read_text().replace("op\n", "op $mode\n"))
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    with pytest.raises(deck.DeckError, match=re.escape(f"{state}, line 3: no value for $mode")):
        leakage.deck(nand3, "tt", [(1.8, 25.0, 1.0)])
