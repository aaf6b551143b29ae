import pytest

from ufleak import cells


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


def test_scaled_netlist_keeps_each_drawn_length():
    text = (".subckt c A Y VGND VNB VPB VPWR\n"
            "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=300000u\n"
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n")
    ports, devices = cells.parse_subckt(text)
    cell = cells.Cell("c", ["A"], ["Y"], "!A", 1.0, text, ports, devices)
    scaled = cells.scaled_netlist(cell)
    assert "l={300000u*lscale}" in scaled and "l={150000u*lscale}" in scaled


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
