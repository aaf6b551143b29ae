# Release

Made by `make release` from commit fc9323f, on 8 cores. signoff's verdict on signoff/ufleak_release.toml with --release: PASS. No release is cut, held by:

- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__o22ai_1/tt_025C_1v80
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__nand3_1/ss_100C_1v60
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__inv_8/ss_100C_1v60
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__o22ai_1/ss_100C_1v60
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__o22ai_1/ff_n40C_1v95
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__nand3_1/tt_100C_1v80
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__inv_8/tt_100C_1v80
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__o22ai_1/tt_100C_1v80
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__nand3_1/ff_100C_1v95
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__inv_8/ff_100C_1v95
- signoff/pending: plan:check:kit_leakage:sky130_fd_sc_hd__o22ai_1/ff_100C_1v95
- signoff/pending: plan:check:rough_energy:ufl_nand3_svt_1/ff_100C_1v95
- signoff/pending: plan:check:rough_energy:sky130_fd_sc_hd__inv_8/ff_100C_1v95
- signoff/pending: plan:check:rough_energy:sky130_fd_sc_hd__o22ai_1/ff_100C_1v95
- signoff/pending: plan:liberty:ufl_ebuf_1/Z/capacitance
- signoff/pending: plan:kit:ihp_sg13g2
- signoff/pending: plan:mc:sky130A
- signoff/pending: plan:mc:ihp_sg13g2

| corner | cells | arcs | grids (slews x loads) | transients | worst unseen point (of 5% or 1 pA) | kit median (signoff) | worst path, with SPEF | worst path, without SPEF | signoff worst arc on the grid (of 5% or 2 ps) | between points |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 6 | 26 | 13x13, 14x14, 15x18, 13x14, 10x9, 11x11 | 9252 | 0.337 (tt) | 9.17% | -3.1% (chain_tt in fall to out fall) | +1.2% (select_tt s rise to out_n fall) | 0.46 (ufl_ebuf_1/tt_025C_1v80/delay/TE-Z~pos/fall) | 0.29 (sky130_fd_sc_hd__nand3_1/tt_025C_1v80/slew/A-Y/rise/between) |
| ss_100C_1v60 | 6 | 26 | 16x15, 16x18, 20x29, 15x18, 11x9, 14x14 | 13578 | 0.231 (ss) | 19.30% | -4.1% (chain_hot in fall to out fall) | -3.0% (chain_hot in fall to out fall) | 0.26 (ufl_ebuf_1/ss_100C_1v60/delay/TE-Z~pos/fall) | 0.39 (sky130_fd_sc_hd__nand3_1/ss_100C_1v60/slew/A-Y/rise/between) |
| ff_n40C_1v95 | 6 | 26 | 14x15, 17x20, 19x33, 14x16, 12x12, 13x14 | 13146 | 0.885 (ff) | 12.07% | -2.8% (chain_tt in fall to out fall) | +1.3% (select_tt s rise to out_n fall) | 0.29 (ufl_ebuf_1/ff_n40C_1v95/delay/TE-Z~pos/fall) | 0.33 (sky130_fd_sc_hd__o22ai_1/ff_n40C_1v95/delay/B2-Y@!A1&A2&!B1/fall/between) |
| tt_100C_1v80 | 6 | 26 | 11x12, 14x17, 20x29, 13x12, 10x9, 12x12 | 9406 | 0.337 (tt) | 8.62% | -2.4% (chain_tt in fall to out fall) | -1.5% (chain_tt in rise to out rise) | 0.18 (ufl_ebuf_1/tt_100C_1v80/delay/TE-Z~pos/rise) | 0.33 (sky130_fd_sc_hd__nand3_1/tt_100C_1v80/delay/B-Y/rise/between) |
| ss_n40C_1v60 | 6 | 26 | 16x12, 15x12, 19x19, 14x12, 11x7, 13x12 | 9236 | 0.231 (ss) | 17.12% | -4.8% (chain_tt in fall to out fall) | -2.4% (chain_tt in fall to out fall) | 0.16 (sky130_fd_sc_hd__o22ai_1/ss_n40C_1v60/slew/A2-Y@!A1&B1&B2/rise) | 0.31 (ufl_mux2_tg_1/ss_n40C_1v60/slew/S-X@!A0&A1/fall/between) |
| ff_100C_1v95 | 6 | 26 | 17x19, 18x21, 27x43, 14x16, 12x11, 13x16 | 15156 | 0.885 (ff) | 14.37% | -2.0% (chain_tt in fall to out fall) | +1.1% (select_tt s fall to out_p fall) | 0.12 (ufl_nand3_svt_1/ff_100C_1v95/slew/A-Y/rise) | 0.60 (ufl_ebuf_1/ff_100C_1v95/delay/TE-Z~pos/fall/between) |

The grids are listed cell by cell in the order of cells/cells.toml. The unseen-point figure is the worst of every cell at the corner's process section, over its validation points (build/reports/unseen.md). The path figures are the largest OpenSTA error against ngspice of any case at the corner (build/reports/paths.md). The arc figures are computed from table_ps and ngspice_ps of signoff's report.json items, as the distance from the ngspice range over 5% or 2 ps, whichever is larger.
