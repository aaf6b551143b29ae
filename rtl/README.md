# Mapping design

`mapped_design.v` is a small combinational block that Yosys maps onto each written library. The design uses every function of the cell set. One internal net (`shared`) drives four of the five outputs, and `bus` is a three-state output.

| port | direction | function |
|---|---|---|
| a, b, c, d, s | input | data |
| en | input | enables `bus` |
| y_nand | output | `shared` = !(a&b&c) |
| y_oai | output | !((shared\|d)&(a\|s)) |
| y_mux | output | shared when s is high, else d |
| y_inv | output | !d |
| bus | output | shared when en is high, else z |

`make map` (and `make check`) maps the design with every written library at the chosen corners, in `build/mapping/SET__CORNER/`, and writes `build/reports/mapping.md`.

## Mapping

abc's Liberty mappers cannot use our six cells, because they need a buffer and a two-input gate and the set has neither. We map the logic with `abc -g` onto the Yosys internal gates that the set's functions stand for, and a techmap written from the library puts the cells in their place (`yosys/map.tcl`):

- `tribuf` runs before `synth`, because `synth` turns a z output into plain logic without a message.
- `abc -g` is offered the gates of this table that some cell of the library computes. It adds `$_NOT_` itself.

| internal gate | cell in the tt library |
|---|---|
| $_NOT_ | sky130_fd_sc_hd__inv_8 |
| $_NAND_ | sky130_fd_sc_hd__nand3_1, C tied high |
| $_OAI4_ | sky130_fd_sc_hd__o22ai_1 |
| $_MUX_ | ufl_mux2_tg_1 |
| $_TBUF_ | ufl_ebuf_1, after `tribuf` |

- The techmap replaces each gate with its cell, and an internal gate left in the netlist fails the check.

The techmap is found from the `function` and `three_state` strings of the library being mapped. For each internal gate, every connection of a cell's inputs to the gate's inputs or to 0 or 1 is tried, and a connection fits when the cell then gives the gate's truth table, z included. Where several fit, the rule is:

1. the cell with the fewest inputs,
2. the connection with the fewest pins sharing a gate input,
3. the cell with the least `cell_leakage_power`,
4. the first cell name in alphabetical order,
5. the first connection, with the pins taken in Liberty order and each trying the gate's inputs before 0 and 1.

So sky130_fd_sc_hd__nand3_1 is taken over ufl_nand3_svt_1 (0.000881 against 0.137 nW at tt_025C_1v80), with C tied high for `$_NAND_`. The hot library has no inverter, MUX2 or O22AI, so its `$_NOT_` is a NAND3 with B and C tied high.

## Proofs

- Yosys's equiv passes (`yosys/equiv.tcl`) prove the netlist equal to the RTL, with the cells' functions read from the library by `read_liberty`. Three-state outputs are left out, because `equiv_simple` has no SAT model of a tristate buffer.
- iverilog simulates every input vector on the RTL and on the netlist with the cells' models in `verilog/`. Every output bit is compared with `!==`, so z is compared as z. An x on any output, or a z on an output that is not three-state, fails.
- OpenSTA reads the netlist with the library and reports its longest path (`yosys/longest_path.tcl`), with an input transition of 0.1 ns and a load of 0.005 pF on every output.

An unproven `$equiv` cell, a differing vector, a missing tool, script, model or file, output that cannot be parsed, and any warning or error line fail the check. The one warning accepted is Yosys's note that its tri-state support is limited, which it prints for the z in the design.

## Results

`python3 -m ufleak map --corners "tt_025C_1v80 ss_100C_1v60"` on the libraries built from the committed inputs gave:

| library | cells used | proven | longest path |
|---|---|---|---|
| ufleak__tt_025C_1v80 | inv_8 2, nand3_1 2, o22ai_1 1, ufl_mux2_tg_1 1, ufl_ebuf_1 1 | 4 of 4 outputs, 64 vectors | 0.5517 ns, c to y_mux |
| ufleak_hot__ss_100C_1v60 | nand3_1 13, ufl_ebuf_1 1 | 4 of 4 outputs, 64 vectors | 0.6833 ns, c to y_oai |

abc breaks the three-input NAND into two-input NANDs and an inverter, because `abc -g` has no three-input NAND.
