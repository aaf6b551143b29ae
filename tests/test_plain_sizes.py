import json
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, patched_package
from ufleak import cells, leakage, paths, resimulation, spice, surface
from ufleak import corners as cornermod

PLANTED = CASES / "resimulation_braced_lengths.patch"
CORNERS = [cornermod.parse("tt_025C_1v80"), cornermod.parse("ss_100C_1v60")]

# nand3_1 in A&B&C at ff_100C_1v95, from the netlist as written (0.732 nA with braced lengths)
HOT_FF = 0.569e-9


@pytest.fixture(scope="module")
def built():
    return cells.load()


def source_lines(cell):
    """The device lines of the cell's subcircuit, exactly as its netlist file writes them."""
    text, table = cells.read_toml(cells.cell_list_path())
    netlist = table[cell.name]["netlist"]
    path = paths.kit_spice() if netlist == "kit" else ROOT / netlist
    raw = path.read_text().splitlines()
    block = cells._subckt_block(path.read_text(), cell.name, str(path))
    return [raw[number - 1].rstrip() for number, line in block[1:-1]]


def subcircuit(deck, name):
    lines = deck.splitlines()
    first = lines.index(next(line for line in lines if line.split()[:2] == [".subckt", name]))
    last = lines.index(".ends", first)
    return lines[first], lines[first + 1:last]


def written_decks(cell):
    design = [point for _, point in surface.design_points()]
    validation = [point for _, _, point in surface.validation_points(CORNERS)]
    return {"design": leakage.deck(cell, "ss", design), "validation": leakage.deck(cell, "ss", validation),
            "re-simulation": resimulation.deck(cell, "ss", 1.6, 100.0)}


# DECK TEXT

def test_every_device_line_at_k1_is_the_netlists_own_line(built):
    for cell in built:
        own = source_lines(cell)
        assert own and all(line.split()[0].lower().startswith("x") for line in own)
        for kind, deck in written_decks(cell).items():
            header, devices = subcircuit(deck, cell.name)
            assert devices == own, (cell.name, kind)
            assert not spice.expression_sizes(deck), (cell.name, kind)


def test_other_copies_change_only_the_length(built):
    for cell in built:
        own = [line.split() for line in source_lines(cell)]
        deck = written_decks(cell)["validation"]
        for k in (1.011, 1.022, 1.044, 1.056, 1.0667):
            name = f"{cell.name}__k{k:.9g}".replace(".", "p")
            header, devices = subcircuit(deck, name)
            assert header.split()[2:] == cell.ports
            assert len(devices) == len(own)
            for drawn, copied in zip(own, (line.split() for line in devices)):
                assert [word for word in copied if not word.startswith("l=")] == \
                       [word for word in drawn if not word.startswith("l=")]
                length = next(word for word in copied if word.startswith("l="))[2:]
                assert spice.NUMBER.fullmatch(length)
                drawn_length = next(word for word in drawn if word.startswith("l="))[2:]
                assert cells.spice_number(length) == pytest.approx(k * cells.spice_number(drawn_length), rel=1e-9)


# THE SIZE RULE

@pytest.mark.parametrize("card", [
    "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l={150000u*lscale}",
    "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w={1e+06u} l=150000u",
    "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l='150000u*1'",
    "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=lmin",
    "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l = {150000u}",
    "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u\n+ l={150000u}",
    "m0 d g s b nmos W={1u} L=0.15u",
])
def test_a_size_that_ngspice_evaluates_is_refused(card):
    deck = f"* braced\n.option gmin=1e-18\n{card}\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match=r"braced test: deck line 3 '.*' gives a size that is not a plain"):
        spice.Job("test/braced", deck, "tt", None, "braced test")


def test_plain_sizes_and_control_lines_pass():
    deck = ("* plain\nX0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "X1 a b c d sky130_fd_pr__nfet_01v8 w=0.65 l=0.160005\nxdut pin_a rail_vgnd cell\n"
            "bload echo_load 0 v={load}\n.control\nlet l={1}\n.endc\n.end\n")
    assert spice.expression_sizes(deck) == []
    spice.Job("test/plain", deck, "tt", None, "plain test")


def test_braced_netlist_is_refused_when_read():
    text = (".subckt c A Y VGND VNB VPB VPWR\n"
            "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l={150000u*1}\n.ends\n")
    with pytest.raises(cells.CellError, match=r"netlist:2: X0 l=\{150000u\*1\} is written in braces"):
        cells.parse_subckt(text)


# STATE RE-SIMULATION

def test_resimulation_reads_the_netlist_as_written_at_ff_hot(built):
    nand3 = next(cell for cell in built if cell.name == "sky130_fd_sc_hd__nand3_1")
    result = spice.execute(resimulation.job(nand3, "ff", 1.95, 100.0, "test/resim_ff"))
    current = surface.drawn("A&B&C", result["states"]["A&B&C"])
    print(f"nand3_1 A&B&C at ff_100C_1v95: {current * 1e9:.4f} nA")
    assert current == pytest.approx(HOT_FF, rel=0.01)


def test_planted_braced_writer_fails_the_resimulation(tmp_path):
    package = patched_package(tmp_path / "package", PLANTED)

    # The planted deck runs through run_ngspice, because Job refuses its braced sizes before
    # any simulation; the figure shows what the re-simulation would read without that refusal.
    program = ("import json, sys\n"
               "from pathlib import Path\n"
               "from ufleak import cells, paths, resimulation, spice, surface\n"
               "assert resimulation.__file__.startswith(sys.argv[1]), resimulation.__file__\n"
               "paths.set_root(Path(sys.argv[2]))\n"
               "nand3 = cells.load(['sky130_fd_sc_hd__nand3_1'])[0]\n"
               "deck = resimulation.deck(nand3, 'ff', 1.95, 100.0)\n"
               "log = spice.run_ngspice(deck, paths.BUILD / 'runs' / 'test' / 'resim_planted', 'planted')\n"
               "states = resimulation.parse(log, 'planted', nand3, 1.95, 100.0)['states']\n"
               "try:\n"
               "    resimulation.job(nand3, 'ff', 1.95, 100.0, 'test/resim_planted')\n"
               "    refused = ''\n"
               "except spice.SimulationError as error:\n"
               "    refused = str(error)\n"
               "print(json.dumps([surface.drawn('A&B&C', states['A&B&C']), refused]))\n")
    run = subprocess.run([sys.executable, "-c", program, str(package), str(ROOT)], cwd=tmp_path, text=True,
                         capture_output=True, env={**os.environ, "PYTHONPATH": str(package)})
    assert run.returncode == 0, run.stderr
    current, refused = json.loads(run.stdout.splitlines()[-1])
    print(f"planted braced writer: nand3_1 A&B&C at ff_100C_1v95 {current * 1e9:.4f} nA")
    assert current != pytest.approx(HOT_FF, rel=0.01)
    assert current == pytest.approx(0.732e-9, rel=0.01)
    assert "gives a size that is not a plain number" in refused


# COPIES IN ONE SESSION

@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__o22ai_1", "ufl_ebuf_1"])
def test_each_copy_of_a_session_equals_that_copy_alone(built, name):
    """At ff and -40 C, the six copies of a validation session against six single-copy decks."""
    cell = next(cell for cell in built if cell.name == name)
    factors = [1.0, *surface.VALIDATION_K, 1.0667]
    points = [(1.95, -40.0, k) for k in factors]
    jobs = [leakage.job(cell, "ff", points, f"test/copies/{name}/all", "copies test")]
    jobs += [leakage.job(cell, "ff", [point], f"test/copies/{name}/{index}", "copy alone")
             for index, point in enumerate(points)]
    together, *alone = spice.run_jobs(jobs, quiet=True)

    # within ngspice's own convergence tolerance (reltol 1e-3), or both under the fit's 1 fA floor
    compared, worst = 0, 0.0
    for point, single in zip(together, alone):
        for when, rails in single[0]["states"].items():
            for rail, value in rails.items():
                assert point["states"][when][rail] == pytest.approx(value, rel=1e-3, abs=surface.FLOOR), \
                    (name, point["k"], when, rail)
                if abs(value) > surface.FLOOR:
                    compared += 1
                    worst = max(worst, abs(point["states"][when][rail] / value - 1))
    print(f"{name} at ff, 1.95 V, -40 C: {compared} currents over 1 fA, worst relative difference {worst:.2e}")
    assert compared > 10 * len(factors)


def test_twenty_five_copies_in_one_op_are_refused(built):
    """R6-1: o22ai_1 at tt, -24 C and 1.8 V, 25 copies; each converges alone."""
    cell = next(cell for cell in built if cell.name == "sky130_fd_sc_hd__o22ai_1")
    points = [(1.8, -24.0, round(1.0 + 0.0667 * index / 24, 6)) for index in range(25)]
    job = leakage.job(cell, "tt", points, "test/copies/twenty_five", "R6-1 test")
    with pytest.raises(spice.SimulationError, match="gmin stepping"):
        spice.execute(job)
    cached = spice.memory().cache(spice._simulate, ignore=["run_dir", "label"])
    assert not cached.check_call_in_cache(spice.cache_key(job.deck, "tt"), job.deck, None, None)


# STEPPING

@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Warning: True gmin stepping failed",
                                  "Note: Starting source stepping", "Note: Transient op started",
                                  "Note: Transient op finished successfully"])
def test_stepping_or_a_transient_op_is_refused(line):
    log = f"Circuit: * t\n@point 0 state 0\nv(echo_temp) = 2.500000e+01\n{line}\n"
    problem = spice._problem(log, "* t\n.end\n", 0)
    assert problem and line in problem and "after '@point 0 state 0'" in problem


def test_a_clean_op_log_passes():
    log = ("Note: Compatibility modes selected: hs a\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
           "@point 0 state 0\nv(echo_temp) = 2.500000e+01\nNote: Simulation executed from .control section\n")
    assert spice._problem(log, "* t\n.end\n", 0) is None


def test_a_stored_log_with_stepping_is_refused_and_dropped(built, monkeypatch):
    """A log kept in the cache is judged again when it is read, so a rule added later holds for it."""
    nand3 = next(cell for cell in built if cell.name == "sky130_fd_sc_hd__nand3_1")
    job = leakage.job(nand3, "tt", [(1.8, 25.0, 1.0)], "test/stored_stepping", "stored log test")
    job.deck += "* stored log test\n"
    monkeypatch.setattr(spice, "run_ngspice", lambda deck, run_dir, label: "Note: Transient op started\n")
    said = "nand3_1 stored log test tt: ngspice says 'Note: Transient op started'"
    with pytest.raises(spice.SimulationError, match=said):
        spice.execute(job)
    cached = spice.memory().cache(spice._simulate, ignore=["run_dir", "label"])
    assert not cached.check_call_in_cache(spice.cache_key(job.deck, "tt"), job.deck, None, None)
