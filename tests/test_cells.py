import itertools
import re

import pytest

from conftest import CASES
from ufleak import cells, paths


def test_kit_nand3_read_from_kit_spice():
    cell = cells.load(["sky130_fd_sc_hd__nand3_1"])[0]
    assert cell.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(cell.devices) == 6
    assert {device.model for device in cell.devices} == {"sky130_fd_pr__pfet_01v8_hvt",
                                                         "sky130_fd_pr__nfet_01v8"}
    assert cell.area == pytest.approx(1.84 * 2.72)


def test_svt_twin_differs_only_in_pmos_flavour():
    kit, own = cells.load(["sky130_fd_sc_hd__nand3_1", "ufl_nand3_svt_1"])
    def sizes(cell, kind):
        return sorted((d.params["w"], d.params["l"]) for d in cell.devices if kind in d.model)
    assert sizes(kit, "nfet") == sizes(own, "nfet")
    assert sizes(kit, "pfet") == sizes(own, "pfet")
    assert {d.model for d in own.devices if "pfet" in d.model} == {"sky130_fd_pr__pfet_01v8"}


def test_eight_states_each_once():
    cell = cells.load(["sky130_fd_sc_hd__nand3_1"])[0]
    whens = [state.when for state in cells.states(cell)]
    assert len(whens) == len(set(whens)) == 8
    assert "!A&!B&!C" in whens and "A&B&C" in whens


def test_three_state_vectors_are_high_impedance():
    cell = cells.Cell("t", ["A", "TE"], ["Z"], "A", 1.0, "", [], [], three_state="!TE")
    high_z = sorted(state.when for state in cells.states(cell) if state.high_z)
    assert high_z == ["!A&!TE", "A&!TE"]


def test_length_copy_keeps_each_drawn_length_and_its_notation():
    text = (".subckt c A Y VGND VNB VPB VPWR\n"
            "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=300000u\n"
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    ports, devices = cells.parse_subckt(text)
    cell = cells.Cell("c", ["A"], ["Y"], "!A", 1.0, text, ports, devices)
    assert cells.length_copy(cell, 1.0) == ("c", text)
    name, copied = cells.length_copy(cell, 1.05)
    assert name == "c__k1p05"
    assert copied.splitlines() == [".subckt c__k1p05 A Y VGND VNB VPB VPWR",
                                   "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=315000u",
                                   "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.1575", ".ends"]
    named = text.replace(".ends\n", ".ends c\n")
    ports, devices = cells.parse_subckt(named)
    cell = cells.Cell("c", ["A"], ["Y"], "!A", 1.0, named, ports, devices)
    assert cells.length_copy(cell, 1.05)[1].splitlines()[-1] == ".ends c__k1p05"


def test_garbled_netlists_fail():
    with pytest.raises(cells.CellError):
        cells.parse_subckt("X0 a b c d model w=1 l=1\n")
    with pytest.raises(cells.CellError, match="w and l"):
        cells.parse_subckt(".subckt c A\nX0 a b c d model w=1\n.ends\n")
    with pytest.raises(cells.CellError, match="no complete subcircuit"):
        cells.extract_subckt(".subckt c A\nX0 a b c d m w=1 l=1\n", "c")


def test_unknown_cell_fails():
    with pytest.raises(cells.CellError, match="no cell nokit_nand3"):
        cells.load(["nokit_nand3"])


def test_when_parsing():
    assert cells.parse_when("!A&B&C", ["A", "B", "C"]) == (("A", 0), ("B", 1), ("C", 1))
    for bad in ["!A&B", "A&A&B", "!A&B&D", "A|B|C", ""]:
        with pytest.raises(cells.CellError):
            cells.parse_when(bad, ["A", "B", "C"])


def test_probabilities_weight_states(tmp_path):
    cell = cells.load(["sky130_fd_sc_hd__nand3_1"])[0]
    table = {cell.name: {"A": 0.9, "B": 0.5, "C": 0.2}}
    weights = cells.state_probabilities(cell, table)
    assert weights["A&B&C"] == pytest.approx(0.9 * 0.5 * 0.2)
    assert weights["!A&!B&!C"] == pytest.approx(0.1 * 0.5 * 0.8)
    assert sum(weights.values()) == pytest.approx(1.0, abs=1e-12)


def test_probability_garbage_fails():
    cell = cells.load(["sky130_fd_sc_hd__nand3_1"])[0]
    with pytest.raises(cells.CellError, match="not a probability"):
        cells.state_probabilities(cell, {cell.name: {"A": 1.2}})
    with pytest.raises(cells.CellError, match="no input D"):
        cells.state_probabilities(cell, {cell.name: {"D": 0.5}})
    states = {state.when: 0.125 for state in cells.states(cell)}
    states["A&B&C"] += 2e-9
    with pytest.raises(cells.CellError, match="sum to"):
        cells.state_probabilities(cell, {cell.name: {"states": states}})
    states["A&B&C"] -= 2e-9 - 5e-10
    assert sum(cells.state_probabilities(cell, {cell.name: {"states": states}}).values()) \
        == pytest.approx(1.0)


# CELL LIST AND NETLIST FAULTS

NAND3 = """* NAND3 with standard-threshold pull-ups
.subckt ufl_bad_1 A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8
+ w=1e+06u l=150000u
X2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X3 Y A mid_a VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 mid_a B mid_b VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def write_cell_list(tmp_path, netlist, name="ufl_bad_1", inputs='["A", "B", "C"]', outputs='["Y"]'):
    (tmp_path / "cells.toml").write_text(
        "# one cell\n\n"
        "[ufl_other_1]\n"
        'inputs = ["A"]\n'
        "\n"
        f"[{name}]\n"
        f'netlist = "{netlist}"\n'
        f"inputs = {inputs}\n"
        f"outputs = {outputs}\n"
        'function = "!(A&B&C)"\n'
        "area = 5.0048\n")
    return tmp_path / "cells.toml"


def load_netlist(tmp_path, text, name="ufl_bad_1"):
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(text)
    return cells.load([name], cell_list=write_cell_list(tmp_path, netlist, name))


def at(path, line):
    return re.escape(f"{path}:{line}: ")


def test_good_netlist_loads_with_continuation_joined(tmp_path):
    cell = load_netlist(tmp_path, NAND3)[0]
    assert [device.name for device in cell.devices] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert cell.devices[1].params == {"w": "1e+06u", "l": "150000u"}
    assert "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u\n" in cell.netlist


@pytest.mark.parametrize("inputs, outputs, line, message", [
    ('["A", "B", "C", "Y"]', '["Y"]', 9, "lists Y as both an input and an output"),
    ('["A", "B", "C"]', '["Y", "A"]', 9, "lists A as both an input and an output"),
    ('["A", "B", "A", "C"]', '["Y"]', 8, "lists A twice in inputs"),
    ('["A", "B", "C"]', '["Y", "Y"]', 9, "lists Y twice in outputs"),
    ('["A", "B", "C", "VPWR"]', '["Y"]', 8, "lists the rail VPWR in inputs"),
    ('["A", "B", "C"]', '["Y", "VGND"]', 9, "lists the rail VGND in outputs"),
    ('"ABC"', '["Y"]', 8, "inputs must be a list of pin names"),
])
def test_bad_pin_lists_name_the_cell_list_line(tmp_path, inputs, outputs, line, message):
    netlist = tmp_path / "ufl_bad_1.spice"
    netlist.write_text(NAND3)
    cell_list = write_cell_list(tmp_path, netlist, inputs=inputs, outputs=outputs)
    with pytest.raises(cells.CellError, match=at(cell_list, line) + re.escape(f"[ufl_bad_1] {message}")):
        cells.load(["ufl_bad_1"], cell_list=cell_list)


@pytest.mark.parametrize("device, message", [
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l", "X5 parameter 'l' is not NAME=VALUE"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w = 650000u l=150000u", "X5 parameter '=' is not"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=", "X5 parameter 'l=' is not"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u w=1u l=150000u", "X5 sets w twice"),
    ("X5 mid_b C VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u", "X5 has 4 words before its parameters"),
    ("X5 mid_b C VGND VNB VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", "X5 has 6 words"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u", "device X5 needs four nodes, a model, w and l"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=abc l=150000u", "X5 w=abc is not a SPICE number"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=1.5.0u", "X5 l=1.5.0u is not a SPICE number"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l={150000u", "X5 l={150000u is written in braces"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l={}", "X5 l={} is written in braces"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=1e-3u l={150000u*1.5}", "X5 l={150000u*1.5} is written in braces"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w={650000u} l=150000u", "X5 w={650000u} is written in braces"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=0 l=150000u", "X5 w=0 is not positive"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=-1u", "X5 l=-1u is not positive"),
    ("M5 mid_b C VGND VNB nmos w=650000u l=150000u", "only sky130_fd_pr subcircuit devices"),
    ("X5 mid_b C VGND VNB sky130_fd_pr__nfet_nokit w=650000u l=150000u",
     "X5 model sky130_fd_pr__nfet_nokit is no subcircuit or model of the kit model library"),
])
def test_garbled_device_names_netlist_line(tmp_path, device, message):
    text = NAND3.replace("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", device)
    netlist = tmp_path / "ufl_bad_1.spice"
    with pytest.raises(cells.CellError, match=at(netlist, 9) + re.escape(message)):
        load_netlist(tmp_path, text)


@pytest.mark.parametrize("device", [
    "X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=1e-3u l=150000.5u",
    "X5 mid_b C VGND VNB SKY130_FD_PR__NFET_01V8 w=.65 l=0.15 nf=1",
])
def test_device_just_inside_the_rules_loads(tmp_path, device):
    text = NAND3.replace("X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", device)
    assert len(load_netlist(tmp_path, text)[0].devices) == 6


def test_unknown_model_after_continuations_names_its_first_line(tmp_path):
    netlist = CASES / "ufl_nand3_nokit_1.spice"
    cell_list = write_cell_list(tmp_path, netlist, name="ufl_nand3_nokit_1")
    with pytest.raises(cells.CellError, match=at(paths.relative(netlist), 11) + "X5 model sky130_fd_pr__nfet_nokit"):
        cells.load(["ufl_nand3_nokit_1"], cell_list=cell_list)


def test_logical_lines_keep_first_physical_line():
    text = "* title\n.subckt c A\n\nX0 a\n* note\n+ b\n+ c\nX1 d\n.ends\n"
    assert cells._logical_lines(text) == [(2, ".subckt c A"), (4, "X0 a b c"), (8, "X1 d"), (9, ".ends")]
    with pytest.raises(cells.CellError, match="netlist:2: continuation line with no line"):
        cells._logical_lines("* title\n+ X0 a b\n")


def test_subcircuit_header_faults_name_their_line(tmp_path):
    netlist = tmp_path / "ufl_bad_1.spice"
    with pytest.raises(cells.CellError, match=at(netlist, 2) + "port B is listed twice"):
        load_netlist(tmp_path, NAND3.replace("A B C VGND", "A B B C VGND"))
    unended = NAND3.replace(".ends\n", "") + ".subckt other A\n.ends\n"
    with pytest.raises(cells.CellError, match=at(netlist, 2) + "subcircuit ufl_bad_1 has no .ends before "
                                                               "the .subckt on line 10"):
        load_netlist(tmp_path, unended)
    with pytest.raises(cells.CellError, match=at(netlist, 2) + "subcircuit ufl_bad_1 has no port C"):
        load_netlist(tmp_path, NAND3.replace("A B C VGND", "A B VGND"))


def test_kit_cell_fault_names_the_kit_spice_line(tmp_path):
    kit = paths.kit_spice()
    line = kit.read_text().splitlines().index(
        ".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y") + 1
    cell_list = write_cell_list(tmp_path, "kit", name="sky130_fd_sc_hd__nand3_1", inputs='["A", "B"]')
    with pytest.raises(cells.CellError, match=at(kit, line) + "port C of sky130_fd_sc_hd__nand3_1 has no direction"):
        cells.load(["sky130_fd_sc_hd__nand3_1"], cell_list=cell_list)


def test_missing_netlist_names_cell_list_line(tmp_path):
    cell_list = write_cell_list(tmp_path, tmp_path / "absent.spice")
    with pytest.raises(cells.CellError, match=at(cell_list, 7) + r"\[ufl_bad_1\] netlist .*absent.spice does not exist"):
        cells.load(["ufl_bad_1"], cell_list=cell_list)


def test_kit_model_names():
    names = cells.model_names()
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= names
    assert "sky130_fd_pr__nfet_nokit" not in names


def test_committed_cells_load_unchanged():
    netlist = (paths.ROOT / "cells" / "ufl_nand3_svt_1.spice").read_text()
    kit, own, inverter = cells.load(["sky130_fd_sc_hd__nand3_1", "ufl_nand3_svt_1", "sky130_fd_sc_hd__inv_8"])
    assert own.netlist == "\n".join(netlist.splitlines()[1:]) + "\n"
    assert kit.netlist.startswith(".subckt sky130_fd_sc_hd__nand3_1 ") and kit.netlist.endswith("\n.ends\n")
    assert len(inverter.devices) == 16


@pytest.mark.parametrize("rule, loads", [('high_z_output = "held"\n', True), ('high_z_output = "floating"\n', False), ("", False)])
def test_three_state_cell_states_the_held_rule(tmp_path, rule, loads):
    text = (paths.ROOT / "cells" / "cells.toml").read_text()
    start = text.index("[ufl_ebuf_1]")
    entry = text[start:].replace('high_z_output = "held"\n', rule).replace(
        'netlist = "cells/ufl_ebuf_1.spice"', f'netlist = "{paths.ROOT / "cells" / "ufl_ebuf_1.spice"}"')
    (tmp_path / "cells.toml").write_text(entry)
    if loads:
        assert cells.load(["ufl_ebuf_1"], cell_list=tmp_path / "cells.toml")[0].three_state == "!TE"
        return
    with pytest.raises(cells.CellError, match=r"cells.toml:\d+: \[ufl_ebuf_1\] is three-state and needs high_z_output"):
        cells.load(["ufl_ebuf_1"], cell_list=tmp_path / "cells.toml")


CELL_LIST = paths.ROOT / "cells" / "cells.toml"


def edited_cell_list(tmp_path, old, new):
    text = CELL_LIST.read_text()
    assert old in text
    (tmp_path / "cells.toml").write_text(text.replace(old, new, 1))
    return tmp_path / "cells.toml"


@pytest.mark.parametrize("status, line, message", [
    ('status = "planned"\n', None, None),
    ('status = "biult"\n', 13, "status = 'biult' is neither 'built' nor 'planned'"),
    ('status = "Built"\n', 13, "status = 'Built' is neither 'built' nor 'planned'"),
    ('status = "built "\n', 13, "status = 'built ' is neither 'built' nor 'planned'"),
    ("status = true\n", 13, "status = True is neither 'built' nor 'planned'"),
    ("", 5, "has no 'status'"),
])
def test_unknown_status_is_refused(tmp_path, status, line, message):
    cell_list = edited_cell_list(tmp_path, 'status = "built"\n', status)
    if message is None:
        built = [cell.name for cell in cells.load(cell_list=cell_list)]
        assert len(built) == 5 and "sky130_fd_sc_hd__nand3_1" not in built
        return
    with pytest.raises(cells.CellError, match=at(cell_list, line) + re.escape(f"[sky130_fd_sc_hd__nand3_1] {message}")):
        cells.load(cell_list=cell_list)
    if status:
        with pytest.raises(cells.CellError, match=at(cell_list, line)):
            cells.load(["sky130_fd_sc_hd__inv_8"], cell_list=cell_list)


def test_cell_with_no_status_loads_by_name(tmp_path):
    cell_list = edited_cell_list(tmp_path, 'status = "built"\n', "")
    assert cells.load(["sky130_fd_sc_hd__nand3_1"], cell_list=cell_list)[0].kit_reference


@pytest.mark.parametrize("lines, message", [
    ('side_states = "split"', None),
    ('side_states = "Split"', "side_states = 'Split' is not 'split'"),
    ("side_states = true", "side_states = True is not 'split'"),
    ('sidestates = "split"', "sidestates is not a cell-list key"),
    ('Status = "built"', "Status is not a cell-list key"),
    ("kit_reference = false", None),
    ('kit_reference = "true"', "kit_reference = 'true' is neither true nor false"),
    ("kit_reference = 1", "kit_reference = 1 is neither true nor false"),
    ('grid_cell = "sky130_fd_sc_hd__nand3_1"', None),
    ("grid_cell = 3", "grid_cell = 3 is not a string"),
    ('grid_cell = ""', "grid_cell is empty"),
    ('area_note = ["4 sites"]', "area_note = ['4 sites'] is not a string"),
    ('high_z_output = "Held"', "high_z_output = 'Held' is not 'held'"),
    ('high_z_output = "held"', "has high_z_output but no three_state"),
    ("disable_resistor = 200000", "has disable_resistor but no three_state"),
    ('disable_resistor = "200k"', "disable_resistor = '200k' is not a resistance in ohms"),
    ("disable_resistor = 0", "disable_resistor = 0 is not a resistance in ohms"),
    ('three_state = "!A"\nhigh_z_output = "held"\ndisable_resistor = 1e-3', None),
])
def test_cell_list_keys_and_values_are_refused_with_their_line(tmp_path, lines, message):
    netlist = tmp_path / "ufl_bad_1.spice"
    netlist.write_text(NAND3)
    cell_list = write_cell_list(tmp_path, netlist)
    cell_list.write_text(cell_list.read_text() + lines + "\n")
    if message is None:
        assert cells.load(["ufl_bad_1"], cell_list=cell_list)[0].info["function"] == "!(A&B&C)"
        return
    with pytest.raises(cells.CellError, match=at(cell_list, 12) + re.escape(f"[ufl_bad_1] {message}")):
        cells.load(["ufl_bad_1"], cell_list=cell_list)


@pytest.mark.parametrize("function, message", [
    ('"A^B^C"', None),
    ('"!(A&B&D)"', "function '!(A&B&D)' names D, which is not an input"),
    ('"!(A&B&Y)"', "function '!(A&B&Y)' names Y, which is not an input"),
    ('"!(A&B&C"', "function '!(A&B&C' is not a boolean expression"),
    ('"!(A&&B&C)"', "function '!(A&&B&C)' is not a boolean expression"),
    ('"A B C"', "function 'A B C' is not a boolean expression"),
    ('"A*B*C"', "function 'A*B*C' is not a boolean expression"),
    ('""', "function '' is not a boolean expression"),
    ("0", "function = 0 is not an expression"),
])
def test_function_names_only_inputs(tmp_path, function, message):
    netlist = tmp_path / "ufl_bad_1.spice"
    netlist.write_text(NAND3)
    cell_list = write_cell_list(tmp_path, netlist)
    cell_list.write_text(cell_list.read_text().replace('function = "!(A&B&C)"', f"function = {function}"))
    if message is None:
        assert cells.load(["ufl_bad_1"], cell_list=cell_list)[0].function == "A^B^C"
        return
    with pytest.raises(cells.CellError, match=at(cell_list, 10) + re.escape(f"[ufl_bad_1] {message}")):
        cells.load(["ufl_bad_1"], cell_list=cell_list)


@pytest.mark.parametrize("three_state, message", [
    ('"!A&B"', None),
    ('"!TE"', "three_state '!TE' names TE, which is not an input"),
    ('"A&!A"', "three_state 'A&!A' is false at every input vector"),
    ('"0"', "three_state '0' is false at every input vector"),
    ('"A|!A|B"', "three_state 'A|!A|B' is true at every input vector"),
    ('"!"', "three_state '!' is not a boolean expression"),
    ("true", "three_state = True is not an expression"),
])
def test_three_state_needs_an_enable_input(tmp_path, three_state, message):
    netlist = tmp_path / "ufl_bad_1.spice"
    netlist.write_text(NAND3)
    cell_list = write_cell_list(tmp_path, netlist)
    cell_list.write_text(cell_list.read_text() + f'three_state = {three_state}\nhigh_z_output = "held"\n')
    if message is None:
        cell = cells.load(["ufl_bad_1"], cell_list=cell_list)[0]
        assert [state.when for state in cells.states(cell) if state.high_z] == ["!A&B&!C", "!A&B&C"]
        return
    with pytest.raises(cells.CellError, match=at(cell_list, 12) + re.escape(f"[ufl_bad_1] {message}")):
        cells.load(["ufl_bad_1"], cell_list=cell_list)


def test_expressions_take_liberty_precedence():
    for levels in itertools.product((0, 1), repeat=3):
        a, b, c = map(bool, levels)
        values = dict(zip("ABC", levels))
        assert cells.evaluate("A^B^C", values) == (a ^ b ^ c)
        assert cells.evaluate("!A^!B", values) == ((not a) ^ (not b))
        assert cells.evaluate("A&B^C|!C", values) == ((a and (b ^ c)) or not c)
        assert cells.evaluate("!(A|B)&1", values) == (not (a or b))
    for garbled in ["A&&B", "A+B", "(A", "A)", "!", "A B", "2", ""]:
        with pytest.raises(cells.CellError, match="is not a boolean expression"):
            cells.evaluate(garbled, {"A": 1, "B": 0})


PULL_DOWN_END = "X5 mid_b C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"


@pytest.mark.parametrize("device, line, message", [
    ("X6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", None, None),
    ("X6 Y VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", 10,
     "X6 ties output Y to VGND because its gate is on VPWR"),
    ("X6 VPB VGND Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u", 10,
     "X6 ties output Y to VPB because its gate is on VGND"),
    ("X6 Y VPB VPWR VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", 10,
     "X6 ties output Y to VPWR because its gate is on VPB"),
])
def test_output_tied_to_a_rail_is_refused(tmp_path, device, line, message):
    text = NAND3.replace(PULL_DOWN_END, PULL_DOWN_END + device + "\n")
    if message is None:
        assert len(load_netlist(tmp_path, text)[0].devices) == 7
        return
    with pytest.raises(cells.CellError, match=at(tmp_path / "ufl_bad_1.spice", line) + re.escape(message)):
        load_netlist(tmp_path, text)


@pytest.mark.parametrize("extra", ["", "X6 VGND Y VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"])
def test_output_on_no_drain_or_source_is_refused(tmp_path, extra):
    text = NAND3.replace(" Y ", " out ").replace(PULL_DOWN_END, PULL_DOWN_END + extra)
    with pytest.raises(cells.CellError, match=at(tmp_path / "ufl_bad_1.spice", 2)
                       + re.escape("output Y of ufl_bad_1 reaches no device drain or source")):
        load_netlist(tmp_path, text)


# PROBABILITY FILE FAULTS

GOOD_PROBABILITIES = """# input probabilities
[sky130_fd_sc_hd__nand3_1]
A = 0.9
B = 0.5
C = 0.2

[ufl_nand3_svt_1]
A = 0.9
"""


@pytest.fixture(scope="module")
def nand3():
    return cells.load(["sky130_fd_sc_hd__nand3_1"])[0]


def read_probabilities(tmp_path, cell, text):
    path = tmp_path / "state_probability.toml"
    path.write_text(text)
    return path, lambda: cells.state_probabilities(cell, path=path)


def test_toml_line_tells_sections_apart():
    text = ('# A = 1\n[first]\nA = 0.1\n\n[ "second" ]\nB = 0.2\nA = 0.3\n'
            '[second.states]\n"A&B" = 1\n[third]\nstates = { "A&B" = 1 }\n')
    assert cells.toml_line(text, "first", "A") == 3
    assert cells.toml_line(text, "second", "A") == 7
    assert cells.toml_line(text, "second") == 5
    assert cells.toml_line(text, "second", "states", "A&B") == 9
    assert cells.toml_line(text, "third", "states", "A&B") == 11
    assert cells.toml_line(text, "first", "C") == 2
    assert cells.toml_line(text, "fourth") is None


def test_good_probability_file_is_read(tmp_path, nand3):
    _, read = read_probabilities(tmp_path, nand3, GOOD_PROBABILITIES + "\n[sky130_fd_sc_hd__o22ai_1]\nB2 = 0\n")
    assert read()["A&B&C"] == pytest.approx(0.9 * 0.5 * 0.2, rel=1e-12)


def test_section_for_no_cell_is_refused(tmp_path, nand3):
    text = GOOD_PROBABILITIES + "\n[ufl_nand3_svt1]\nA = 0.9\nB = 0.5\nC = 0.2\n"
    path, read = read_probabilities(tmp_path, nand3, text)
    message = at(path, 10) + re.escape("[ufl_nand3_svt1] names no cell of cells/cells.toml")
    with pytest.raises(cells.CellError, match=message):
        read()
    with pytest.raises(cells.CellError, match=message):
        cells.check_probability_file(path)


@pytest.mark.parametrize("value, line, message", [
    ("B = true", 4, "sky130_fd_sc_hd__nand3_1.B = True is not a probability"),
    ('B = "0.5"', 4, "sky130_fd_sc_hd__nand3_1.B = '0.5' is not a probability"),
    ("B = 1.000001", 4, "sky130_fd_sc_hd__nand3_1.B = 1.000001 is not a probability"),
    ("B = -1e-9", 4, "sky130_fd_sc_hd__nand3_1.B = -1e-09 is not a probability"),
    ("B = nan", 4, "sky130_fd_sc_hd__nand3_1.B = nan is not a probability"),
    ("D = 0.5", 4, "sky130_fd_sc_hd__nand3_1 has no input D"),
])
def test_bad_input_probability_names_its_line(tmp_path, nand3, value, line, message):
    path, read = read_probabilities(tmp_path, nand3, GOOD_PROBABILITIES.replace("B = 0.5", value))
    with pytest.raises(cells.CellError, match=at(path, line) + re.escape(message)):
        read()


def test_probability_limits_are_accepted(tmp_path, nand3):
    _, read = read_probabilities(tmp_path, nand3, GOOD_PROBABILITIES.replace("B = 0.5", "B = 1").replace("C = 0.2", "C = 0"))
    weights = read()
    assert weights["A&B&!C"] == pytest.approx(0.9, rel=1e-12, abs=0)
    assert weights["A&!B&!C"] == 0


def test_fault_in_another_cell_section_is_refused(tmp_path, nand3):
    text = GOOD_PROBABILITIES.replace("[ufl_nand3_svt_1]\nA = 0.9", "[ufl_nand3_svt_1]\nA = true")
    path, read = read_probabilities(tmp_path, nand3, text)
    with pytest.raises(cells.CellError, match=at(path, 8) + re.escape("ufl_nand3_svt_1.A = True")):
        read()


def state_table(**changes):
    values = {state.when: 0.125 for state in cells.states(cells.Cell("t", ["A", "B", "C"], [], "", 1.0, "", [], []))}
    words = [f'"{when}" = {changes.get(when, value)}' for when, value in values.items()]
    return "[sky130_fd_sc_hd__nand3_1]\nstates = { " + ", ".join(words) + " }\n"


@pytest.mark.parametrize("value, shown", [('"0.125"', "'0.125'"), ("true", "True"), ("{ p = 0.125 }", "{'p': 0.125}")])
def test_state_value_of_wrong_type_is_refused(tmp_path, nand3, value, shown):
    text = "# states\n" + state_table(**{"A&B&C": value})
    path, read = read_probabilities(tmp_path, nand3, text)
    with pytest.raises(cells.CellError, match=at(path, 3) + re.escape(f"sky130_fd_sc_hd__nand3_1 state A&B&C = {shown} is not")):
        read()


def test_state_sub_table_names_the_key_line(tmp_path, nand3):
    lines = [f'"{state.when}" = 0.125' for state in cells.states(nand3)]
    lines[3] = f'"{cells.states(nand3)[3].when}" = false'
    text = "[sky130_fd_sc_hd__nand3_1.states]\n" + "\n".join(lines) + "\n"
    path, read = read_probabilities(tmp_path, nand3, text)
    with pytest.raises(cells.CellError, match=at(path, 5) + re.escape("sky130_fd_sc_hd__nand3_1 state !A&B&C = False")):
        read()
    path.write_text(text.replace("false", "0.125"))
    assert sum(read().values()) == pytest.approx(1.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, line, message", [
    ("[sky130_fd_sc_hd__nand3_1]\nstates = 0.5\n", 2, "sky130_fd_sc_hd__nand3_1.states = 0.5 is not a table"),
    ("[sky130_fd_sc_hd__nand3_1]\nA = 0.5\n" + state_table().split("\n", 1)[1], 2,
     "sky130_fd_sc_hd__nand3_1 gives both a state table and input probabilities (A)"),
    ("\nsky130_fd_sc_hd__nand3_1 = 0.5\n", 2, "sky130_fd_sc_hd__nand3_1 must be a [sky130_fd_sc_hd__nand3_1] section"),
])
def test_misshapen_sections_are_refused(tmp_path, nand3, text, line, message):
    path, read = read_probabilities(tmp_path, nand3, text)
    with pytest.raises(cells.CellError, match=at(path, line) + re.escape(message)):
        read()


@pytest.mark.parametrize("left_out, message", [
    (None, None),
    ("A&B&C", "sky130_fd_sc_hd__nand3_1 state table leaves out A&B&C"),
    ("!A&!B&!C", "sky130_fd_sc_hd__nand3_1 state table leaves out !A&!B&!C"),
])
def test_state_table_lists_every_state(tmp_path, nand3, left_out, message):
    whens = [state.when for state in cells.states(nand3)]
    shares = {when: 0.125 for when in whens}
    if left_out is None:
        shares.update({"A&B&C": 0, "!A&!B&!C": 0.25})
    else:
        shares[next(when for when in whens if when != left_out)] += shares.pop(left_out)
    text = "# states\n[sky130_fd_sc_hd__nand3_1.states]\n" + "".join(f'"{when}" = {value}\n' for when, value in shares.items())
    path, read = read_probabilities(tmp_path, nand3, text)
    if message is None:
        assert read()["A&B&C"] == 0
        return
    with pytest.raises(cells.CellError, match=at(path, 2) + re.escape(message)):
        read()
    with pytest.raises(cells.CellError, match="probability table: " + re.escape(message)):
        cells.state_probabilities(nand3, {nand3.name: {"states": shares}})


def test_committed_probability_file_loads():
    table = cells.check_probability_file()
    for cell in cells.load():
        assert sum(cells.state_probabilities(cell, table).values()) == pytest.approx(1.0, rel=1e-12, abs=0)


def test_garbled_probability_file_names_the_file(tmp_path, nand3):
    path, read = read_probabilities(tmp_path, nand3, "[sky130_fd_sc_hd__nand3_1\nA = 0.5\n")
    with pytest.raises(cells.CellError, match=re.escape(f"{path}: ") + r".*line 1"):
        read()


def test_given_table_refuses_bool(nand3):
    with pytest.raises(cells.CellError, match="probability table: sky130_fd_sc_hd__nand3_1.A = True"):
        cells.state_probabilities(nand3, {nand3.name: {"A": True}})
    states = {state.when: 0.125 for state in cells.states(nand3)}
    states["A&B&C"] = "0.125"
    with pytest.raises(cells.CellError, match="state A&B&C = '0.125' is not a probability"):
        cells.state_probabilities(nand3, {nand3.name: {"states": states}})


def test_missing_probability_file_is_refused(tmp_path):
    cell = cells.load(["sky130_fd_sc_hd__inv_8"])[0]
    with pytest.raises(cells.CellError, match="none.toml is missing"):
        cells.state_probabilities(cell, path=tmp_path / "none.toml")


# FLAVOUR CROSS-CHECK ENTRY

def test_svt_cell_states_its_flavour_check():
    cell = cells.load(["ufl_nand3_svt_1"])[0]
    assert cell.flavour_check == {"twin": "sky130_fd_sc_hd__nand3_1", "state": "A&B&C", "w": 1.0, "l": 0.15}
    assert cells.pull_up_models(cell) == ["sky130_fd_pr__pfet_01v8"]
    assert cells.pull_up_models(cells.load(["sky130_fd_sc_hd__nand3_1"])[0]) == ["sky130_fd_pr__pfet_01v8_hvt"]


@pytest.mark.parametrize("entry, message", [
    ('{ twin = "ufl_other_1", state = "A&B&C", w = 1.0, l = 0.15 }', None),
    ('{ twin = "ufl_none_1", state = "A&B&C", w = 1.0, l = 0.15 }', "twin ufl_none_1 is not a cell of"),
    ('{ twin = "ufl_bad_1", state = "A&B&C", w = 1.0, l = 0.15 }', "must name another cell"),
    ('{ twin = "ufl_other_1", state = "A&B", w = 1.0, l = 0.15 }', "state 'A&B' is not a full vector"),
    ('{ twin = "ufl_other_1", state = "A&B&C", w = 0, l = 0.15 }', "w = 0 is not a size in um"),
    ('{ twin = "ufl_other_1", state = "A&B&C", w = 1.0, l = true }', "l = True is not a size in um"),
    ('{ twin = "ufl_other_1", state = "A&B&C", w = 1.0 }', "must be a table of exactly l, state, twin, w"),
    ('{ twin = "ufl_other_1", state = "A&B&C", w = 1.0, l = 0.15, k = 1 }', "must be a table of exactly"),
    ('"ufl_other_1"', "must be a table of exactly"),
])
def test_flavour_check_entry_is_refused_with_its_line(tmp_path, entry, message):
    netlist = tmp_path / "ufl_bad_1.spice"
    netlist.write_text(NAND3)
    cell_list = write_cell_list(tmp_path, netlist)
    cell_list.write_text(cell_list.read_text() + f"flavour_check = {entry}\n")
    if message is None:
        assert cells.load(["ufl_bad_1"], cell_list=cell_list)[0].flavour_check["twin"] == "ufl_other_1"
        return
    with pytest.raises(cells.CellError, match=at(paths.relative(cell_list), 12) + ".*" + re.escape(message)):
        cells.load(["ufl_bad_1"], cell_list=cell_list)


def test_device_sizes_are_sorted_once_each():
    built = cells.load(["sky130_fd_sc_hd__nand3_1", "ufl_nand3_svt_1", "sky130_fd_sc_hd__inv_8"])
    assert cells.fets(built) == [("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__pfet_01v8", 1.0, 0.15),
                                 ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]
    assert cells.fets(list(reversed(built))) == cells.fets(built)


def test_device_drawn_at_an_expression_is_refused(tmp_path):
    text = NAND3.replace("w=650000u l=150000u", "w=650000u l={0.15*2}", 1)
    with pytest.raises(cells.CellError, match=r"X3 l=\{0.15\*2\} is written in braces"):
        load_netlist(tmp_path, text)
