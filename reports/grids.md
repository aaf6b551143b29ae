# Index grid refinement

Bilinear interpolation at every grid-cell centre against ngspice, bound 2.5% or 1 ps on delay and slew (half of signoff's) and 2.5% or 0.1 fJ on energy, as recorded by `python3 -m ufleak refine` in cells/grids/. A run starts from the committed grid, marked as such in its first check, and the checks above that mark were made by earlier runs with the decks of their day.

| cell | corner | check | tables compared | grid (slews x loads) | centre misses | worst (of the bound) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_1 | ff_100C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 79 | 3.33 |
| sky130_fd_sc_hd__nand3_1 | ff_100C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 79 | 3.33 |
| sky130_fd_sc_hd__nand3_1 | ff_100C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 79 | 3.33 |
| sky130_fd_sc_hd__nand3_1 | ff_100C_1v95 | 3 | delay, slew | 12 x 12 | 2 | 1.01 |
| sky130_fd_sc_hd__nand3_1 | ff_100C_1v95 | 4 | delay, slew | 13 x 12 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | ff_100C_1v95 | 5 (committed grid) | delay, slew, energy | 13 x 12 | 47 | 2.61 |
| sky130_fd_sc_hd__nand3_1 | ff_100C_1v95 | 6 | delay, slew, energy | 17 x 19 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | ff_n40C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 92 | 4.86 |
| sky130_fd_sc_hd__nand3_1 | ff_n40C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 92 | 4.87 |
| sky130_fd_sc_hd__nand3_1 | ff_n40C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 92 | 4.87 |
| sky130_fd_sc_hd__nand3_1 | ff_n40C_1v95 | 3 | delay, slew | 11 x 12 | 23 | 1.85 |
| sky130_fd_sc_hd__nand3_1 | ff_n40C_1v95 | 4 | delay, slew | 14 x 15 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | ff_n40C_1v95 | 5 (committed grid) | delay, slew, energy | 14 x 15 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | ss_100C_1v60 | 0 | delay, slew | 7 x 7 | 141 | 4.07 |
| sky130_fd_sc_hd__nand3_1 | ss_100C_1v60 | 1 | delay, slew | 12 x 12 | 23 | 1.66 |
| sky130_fd_sc_hd__nand3_1 | ss_100C_1v60 | 2 | delay, slew | 16 x 15 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | ss_100C_1v60 | 3 (committed grid) | delay, slew | 16 x 15 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | ss_100C_1v60 | 4 (committed grid) | delay, slew, energy | 16 x 15 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | ss_n40C_1v60 | 0 (kit grid) | delay, slew | 7 x 7 | 88 | 3.36 |
| sky130_fd_sc_hd__nand3_1 | ss_n40C_1v60 | 1 (committed grid) | delay, slew | 7 x 7 | 88 | 3.36 |
| sky130_fd_sc_hd__nand3_1 | ss_n40C_1v60 | 2 (committed grid) | delay, slew | 7 x 7 | 88 | 3.36 |
| sky130_fd_sc_hd__nand3_1 | ss_n40C_1v60 | 3 | delay, slew | 12 x 12 | 11 | 1.45 |
| sky130_fd_sc_hd__nand3_1 | ss_n40C_1v60 | 4 | delay, slew | 16 x 12 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | ss_n40C_1v60 | 5 (committed grid) | delay, slew, energy | 16 x 12 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | tt_025C_1v80 | 0 | delay, slew | 7 x 7 | 93 | 3.37 |
| sky130_fd_sc_hd__nand3_1 | tt_025C_1v80 | 1 | delay, slew | 11 x 12 | 6 | 1.44 |
| sky130_fd_sc_hd__nand3_1 | tt_025C_1v80 | 2 | delay, slew | 13 x 13 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | tt_025C_1v80 | 3 (committed grid) | delay, slew | 13 x 13 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | tt_025C_1v80 | 4 (committed grid) | delay, slew, energy | 13 x 13 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | tt_100C_1v80 | 0 (kit grid) | delay, slew | 7 x 7 | 91 | 1.97 |
| sky130_fd_sc_hd__nand3_1 | tt_100C_1v80 | 1 (committed grid) | delay, slew | 7 x 7 | 91 | 1.97 |
| sky130_fd_sc_hd__nand3_1 | tt_100C_1v80 | 2 (committed grid) | delay, slew | 7 x 7 | 91 | 1.97 |
| sky130_fd_sc_hd__nand3_1 | tt_100C_1v80 | 3 | delay, slew | 11 x 12 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | tt_100C_1v80 | 4 (committed grid) | delay, slew, energy | 11 x 12 | 0 | 0 |
| ufl_nand3_svt_1 | ff_100C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 77 | 3.07 |
| ufl_nand3_svt_1 | ff_100C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 77 | 3.07 |
| ufl_nand3_svt_1 | ff_100C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 77 | 3.07 |
| ufl_nand3_svt_1 | ff_100C_1v95 | 3 | delay, slew | 11 x 12 | 1 | 1.08 |
| ufl_nand3_svt_1 | ff_100C_1v95 | 4 | delay, slew | 12 x 12 | 0 | 0 |
| ufl_nand3_svt_1 | ff_100C_1v95 | 5 (committed grid) | delay, slew, energy | 12 x 12 | 79 | 3.91 |
| ufl_nand3_svt_1 | ff_100C_1v95 | 6 | delay, slew, energy | 18 x 19 | 15 | 1.43 |
| ufl_nand3_svt_1 | ff_100C_1v95 | 7 | delay, slew, energy | 18 x 21 | 0 | 0 |
| ufl_nand3_svt_1 | ff_n40C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 95 | 3.68 |
| ufl_nand3_svt_1 | ff_n40C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 96 | 3.68 |
| ufl_nand3_svt_1 | ff_n40C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 96 | 3.68 |
| ufl_nand3_svt_1 | ff_n40C_1v95 | 3 | delay, slew | 12 x 12 | 6 | 1.19 |
| ufl_nand3_svt_1 | ff_n40C_1v95 | 4 | delay, slew | 13 x 14 | 0 | 0 |
| ufl_nand3_svt_1 | ff_n40C_1v95 | 5 (committed grid) | delay, slew, energy | 13 x 14 | 34 | 4.32 |
| ufl_nand3_svt_1 | ff_n40C_1v95 | 6 | delay, slew, energy | 17 x 18 | 8 | 1.28 |
| ufl_nand3_svt_1 | ff_n40C_1v95 | 7 | delay, slew, energy | 17 x 20 | 0 | 0 |
| ufl_nand3_svt_1 | ss_100C_1v60 | 0 | delay, slew | 7 x 7 | 168 | 4.66 |
| ufl_nand3_svt_1 | ss_100C_1v60 | 1 | delay, slew | 12 x 13 | 18 | 1.54 |
| ufl_nand3_svt_1 | ss_100C_1v60 | 2 | delay, slew | 16 x 17 | 0 | 0 |
| ufl_nand3_svt_1 | ss_100C_1v60 | 3 (committed grid) | delay, slew | 16 x 17 | 0 | 0 |
| ufl_nand3_svt_1 | ss_100C_1v60 | 4 (committed grid) | delay, slew, energy | 16 x 17 | 1 | 1.13 |
| ufl_nand3_svt_1 | ss_100C_1v60 | 5 | delay, slew, energy | 16 x 18 | 0 | 0 |
| ufl_nand3_svt_1 | ss_n40C_1v60 | 0 (kit grid) | delay, slew | 7 x 7 | 129 | 3.15 |
| ufl_nand3_svt_1 | ss_n40C_1v60 | 1 (committed grid) | delay, slew | 7 x 7 | 129 | 3.15 |
| ufl_nand3_svt_1 | ss_n40C_1v60 | 2 (committed grid) | delay, slew | 7 x 7 | 129 | 3.15 |
| ufl_nand3_svt_1 | ss_n40C_1v60 | 3 | delay, slew | 12 x 12 | 8 | 1.41 |
| ufl_nand3_svt_1 | ss_n40C_1v60 | 4 | delay, slew | 15 x 12 | 0 | 0 |
| ufl_nand3_svt_1 | ss_n40C_1v60 | 5 (committed grid) | delay, slew, energy | 15 x 12 | 0 | 0 |
| ufl_nand3_svt_1 | tt_025C_1v80 | 0 | delay, slew | 7 x 7 | 102 | 2.02 |
| ufl_nand3_svt_1 | tt_025C_1v80 | 1 | delay, slew | 12 x 12 | 0 | 0 |
| ufl_nand3_svt_1 | tt_025C_1v80 | 2 (committed grid) | delay, slew | 12 x 12 | 0 | 0 |
| ufl_nand3_svt_1 | tt_025C_1v80 | 3 (committed grid) | delay, slew, energy | 12 x 12 | 8 | 1.25 |
| ufl_nand3_svt_1 | tt_025C_1v80 | 4 | delay, slew, energy | 14 x 14 | 0 | 0 |
| ufl_nand3_svt_1 | tt_100C_1v80 | 0 (kit grid) | delay, slew | 7 x 7 | 96 | 2.36 |
| ufl_nand3_svt_1 | tt_100C_1v80 | 1 (committed grid) | delay, slew | 7 x 7 | 98 | 2.36 |
| ufl_nand3_svt_1 | tt_100C_1v80 | 2 (committed grid) | delay, slew | 7 x 7 | 98 | 2.36 |
| ufl_nand3_svt_1 | tt_100C_1v80 | 3 | delay, slew | 12 x 12 | 1 | 1.12 |
| ufl_nand3_svt_1 | tt_100C_1v80 | 4 | delay, slew | 13 x 12 | 0 | 0 |
| ufl_nand3_svt_1 | tt_100C_1v80 | 5 (committed grid) | delay, slew, energy | 13 x 12 | 23 | 2.37 |
| ufl_nand3_svt_1 | tt_100C_1v80 | 6 | delay, slew, energy | 14 x 17 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | ff_100C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 41 | 6.65 |
| sky130_fd_sc_hd__inv_8 | ff_100C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 41 | 6.65 |
| sky130_fd_sc_hd__inv_8 | ff_100C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 41 | 6.65 |
| sky130_fd_sc_hd__inv_8 | ff_100C_1v95 | 3 | delay, slew | 12 x 11 | 21 | 3.23 |
| sky130_fd_sc_hd__inv_8 | ff_100C_1v95 | 4 | delay, slew | 15 x 15 | 1 | 1.01 |
| sky130_fd_sc_hd__inv_8 | ff_100C_1v95 | 5 | delay, slew | 15 x 16 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | ff_100C_1v95 | 6 (committed grid) | delay, slew, energy | 15 x 16 | 53 | 7.98 |
| sky130_fd_sc_hd__inv_8 | ff_100C_1v95 | 7 | delay, slew, energy | 22 x 30 | 38 | 2.71 |
| sky130_fd_sc_hd__inv_8 | ff_100C_1v95 | 8 | delay, slew, energy | 27 x 43 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | ff_n40C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 46 | 11.5 |
| sky130_fd_sc_hd__inv_8 | ff_n40C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 46 | 11.5 |
| sky130_fd_sc_hd__inv_8 | ff_n40C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 46 | 11.5 |
| sky130_fd_sc_hd__inv_8 | ff_n40C_1v95 | 3 | delay, slew | 11 x 11 | 23 | 3.79 |
| sky130_fd_sc_hd__inv_8 | ff_n40C_1v95 | 4 | delay, slew | 14 x 16 | 5 | 1.2 |
| sky130_fd_sc_hd__inv_8 | ff_n40C_1v95 | 5 | delay, slew | 14 x 17 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | ff_n40C_1v95 | 6 (committed grid) | delay, slew, energy | 14 x 17 | 29 | 7.05 |
| sky130_fd_sc_hd__inv_8 | ff_n40C_1v95 | 7 | delay, slew, energy | 19 x 30 | 9 | 2.18 |
| sky130_fd_sc_hd__inv_8 | ff_n40C_1v95 | 8 | delay, slew, energy | 19 x 33 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | ss_100C_1v60 | 0 | delay, slew | 7 x 7 | 74 | 12.5 |
| sky130_fd_sc_hd__inv_8 | ss_100C_1v60 | 1 | delay, slew | 12 x 12 | 59 | 5.52 |
| sky130_fd_sc_hd__inv_8 | ss_100C_1v60 | 2 | delay, slew | 18 x 19 | 8 | 2.58 |
| sky130_fd_sc_hd__inv_8 | ss_100C_1v60 | 3 | delay, slew | 20 x 20 | 1 | 1.01 |
| sky130_fd_sc_hd__inv_8 | ss_100C_1v60 | 4 (committed grid) | delay, slew | 20 x 20 | 1 | 1.01 |
| sky130_fd_sc_hd__inv_8 | ss_100C_1v60 | 5 | delay, slew | 20 x 21 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | ss_100C_1v60 | 6 (committed grid) | delay, slew, energy | 20 x 21 | 16 | 2.71 |
| sky130_fd_sc_hd__inv_8 | ss_100C_1v60 | 7 | delay, slew, energy | 20 x 28 | 1 | 1.08 |
| sky130_fd_sc_hd__inv_8 | ss_100C_1v60 | 8 | delay, slew, energy | 20 x 29 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | ss_n40C_1v60 | 0 (kit grid) | delay, slew | 7 x 7 | 51 | 12.5 |
| sky130_fd_sc_hd__inv_8 | ss_n40C_1v60 | 1 (committed grid) | delay, slew | 7 x 7 | 51 | 12.5 |
| sky130_fd_sc_hd__inv_8 | ss_n40C_1v60 | 2 (committed grid) | delay, slew | 7 x 7 | 51 | 12.5 |
| sky130_fd_sc_hd__inv_8 | ss_n40C_1v60 | 3 | delay, slew | 12 x 12 | 34 | 4.63 |
| sky130_fd_sc_hd__inv_8 | ss_n40C_1v60 | 4 | delay, slew | 17 x 18 | 4 | 1.26 |
| sky130_fd_sc_hd__inv_8 | ss_n40C_1v60 | 5 | delay, slew | 19 x 19 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | ss_n40C_1v60 | 6 (committed grid) | delay, slew, energy | 19 x 19 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | tt_025C_1v80 | 0 | delay, slew | 7 x 7 | 52 | 6.84 |
| sky130_fd_sc_hd__inv_8 | tt_025C_1v80 | 1 | delay, slew | 12 x 12 | 21 | 2.3 |
| sky130_fd_sc_hd__inv_8 | tt_025C_1v80 | 2 | delay, slew | 15 x 17 | 1 | 1.04 |
| sky130_fd_sc_hd__inv_8 | tt_025C_1v80 | 3 | delay, slew | 15 x 18 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | tt_025C_1v80 | 4 (committed grid) | delay, slew | 15 x 18 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | tt_025C_1v80 | 5 (committed grid) | delay, slew, energy | 15 x 18 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | tt_100C_1v80 | 0 (kit grid) | delay, slew | 7 x 7 | 52 | 5.47 |
| sky130_fd_sc_hd__inv_8 | tt_100C_1v80 | 1 (committed grid) | delay, slew | 7 x 7 | 52 | 5.47 |
| sky130_fd_sc_hd__inv_8 | tt_100C_1v80 | 2 (committed grid) | delay, slew | 7 x 7 | 52 | 5.47 |
| sky130_fd_sc_hd__inv_8 | tt_100C_1v80 | 3 | delay, slew | 12 x 12 | 22 | 1.8 |
| sky130_fd_sc_hd__inv_8 | tt_100C_1v80 | 4 | delay, slew | 15 x 17 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | tt_100C_1v80 | 5 (committed grid) | delay, slew, energy | 15 x 17 | 32 | 4.31 |
| sky130_fd_sc_hd__inv_8 | tt_100C_1v80 | 6 | delay, slew, energy | 20 x 26 | 10 | 1.46 |
| sky130_fd_sc_hd__inv_8 | tt_100C_1v80 | 7 | delay, slew, energy | 20 x 29 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | ff_100C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 245 | 5.48 |
| sky130_fd_sc_hd__o22ai_1 | ff_100C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 243 | 5.47 |
| sky130_fd_sc_hd__o22ai_1 | ff_100C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 242 | 5.47 |
| sky130_fd_sc_hd__o22ai_1 | ff_100C_1v95 | 3 | delay, slew | 12 x 12 | 27 | 1.92 |
| sky130_fd_sc_hd__o22ai_1 | ff_100C_1v95 | 4 | delay, slew | 14 x 14 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | ff_100C_1v95 | 5 (committed grid) | delay, slew, energy | 14 x 14 | 66 | 1.77 |
| sky130_fd_sc_hd__o22ai_1 | ff_100C_1v95 | 6 | delay, slew, energy | 14 x 16 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | ff_n40C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 318 | 7.1 |
| sky130_fd_sc_hd__o22ai_1 | ff_n40C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 319 | 7.11 |
| sky130_fd_sc_hd__o22ai_1 | ff_n40C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 319 | 7.11 |
| sky130_fd_sc_hd__o22ai_1 | ff_n40C_1v95 | 3 | delay, slew | 11 x 12 | 85 | 2.15 |
| sky130_fd_sc_hd__o22ai_1 | ff_n40C_1v95 | 4 | delay, slew | 14 x 16 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | ff_n40C_1v95 | 5 (committed grid) | delay, slew, energy | 14 x 16 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | ss_100C_1v60 | 0 | delay, slew | 7 x 7 | 526 | 7.79 |
| sky130_fd_sc_hd__o22ai_1 | ss_100C_1v60 | 1 | delay, slew | 12 x 13 | 76 | 2.68 |
| sky130_fd_sc_hd__o22ai_1 | ss_100C_1v60 | 2 | delay, slew | 15 x 18 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | ss_100C_1v60 | 3 (committed grid) | delay, slew | 15 x 18 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | ss_100C_1v60 | 4 (committed grid) | delay, slew, energy | 15 x 18 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | ss_n40C_1v60 | 0 (kit grid) | delay, slew | 7 x 7 | 370 | 3.64 |
| sky130_fd_sc_hd__o22ai_1 | ss_n40C_1v60 | 1 (committed grid) | delay, slew | 7 x 7 | 370 | 3.64 |
| sky130_fd_sc_hd__o22ai_1 | ss_n40C_1v60 | 2 (committed grid) | delay, slew | 7 x 7 | 370 | 3.64 |
| sky130_fd_sc_hd__o22ai_1 | ss_n40C_1v60 | 3 | delay, slew | 12 x 12 | 11 | 1.48 |
| sky130_fd_sc_hd__o22ai_1 | ss_n40C_1v60 | 4 | delay, slew | 14 x 12 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | ss_n40C_1v60 | 5 (committed grid) | delay, slew, energy | 14 x 12 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | tt_025C_1v80 | 0 | delay, slew | 7 x 7 | 272 | 4.41 |
| sky130_fd_sc_hd__o22ai_1 | tt_025C_1v80 | 1 | delay, slew | 11 x 12 | 15 | 1.6 |
| sky130_fd_sc_hd__o22ai_1 | tt_025C_1v80 | 2 | delay, slew | 13 x 14 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | tt_025C_1v80 | 3 (committed grid) | delay, slew | 13 x 14 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | tt_025C_1v80 | 4 (committed grid) | delay, slew, energy | 13 x 14 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | tt_100C_1v80 | 0 (kit grid) | delay, slew | 7 x 7 | 252 | 3.38 |
| sky130_fd_sc_hd__o22ai_1 | tt_100C_1v80 | 1 (committed grid) | delay, slew | 7 x 7 | 256 | 3.38 |
| sky130_fd_sc_hd__o22ai_1 | tt_100C_1v80 | 2 (committed grid) | delay, slew | 7 x 7 | 256 | 3.38 |
| sky130_fd_sc_hd__o22ai_1 | tt_100C_1v80 | 3 | delay, slew | 11 x 12 | 7 | 1.31 |
| sky130_fd_sc_hd__o22ai_1 | tt_100C_1v80 | 4 | delay, slew | 13 x 12 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | tt_100C_1v80 | 5 (committed grid) | delay, slew, energy | 13 x 12 | 0 | 0 |
| ufl_mux2_tg_1 | ff_100C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 25 | 4.21 |
| ufl_mux2_tg_1 | ff_100C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 25 | 4.21 |
| ufl_mux2_tg_1 | ff_100C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 25 | 4.21 |
| ufl_mux2_tg_1 | ff_100C_1v95 | 3 | delay, slew | 10 x 10 | 3 | 1.42 |
| ufl_mux2_tg_1 | ff_100C_1v95 | 4 | delay, slew | 12 x 11 | 0 | 0 |
| ufl_mux2_tg_1 | ff_100C_1v95 | 5 (committed grid) | delay, slew, energy | 12 x 11 | 0 | 0 |
| ufl_mux2_tg_1 | ff_n40C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 35 | 4.33 |
| ufl_mux2_tg_1 | ff_n40C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 35 | 4.33 |
| ufl_mux2_tg_1 | ff_n40C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 35 | 4.33 |
| ufl_mux2_tg_1 | ff_n40C_1v95 | 3 | delay, slew | 10 x 10 | 9 | 1.53 |
| ufl_mux2_tg_1 | ff_n40C_1v95 | 4 | delay, slew | 12 x 12 | 0 | 0 |
| ufl_mux2_tg_1 | ff_n40C_1v95 | 5 (committed grid) | delay, slew, energy | 12 x 12 | 0 | 0 |
| ufl_mux2_tg_1 | ss_100C_1v60 | 0 | delay, slew | 7 x 7 | 73 | 2.58 |
| ufl_mux2_tg_1 | ss_100C_1v60 | 1 | delay, slew | 10 x 9 | 1 | 1.04 |
| ufl_mux2_tg_1 | ss_100C_1v60 | 2 | delay, slew | 11 x 9 | 0 | 0 |
| ufl_mux2_tg_1 | ss_100C_1v60 | 3 (committed grid) | delay, slew | 11 x 9 | 0 | 0 |
| ufl_mux2_tg_1 | ss_100C_1v60 | 4 (committed grid) | delay, slew, energy | 11 x 9 | 0 | 0 |
| ufl_mux2_tg_1 | ss_n40C_1v60 | 0 (kit grid) | delay, slew | 7 x 7 | 20 | 1.44 |
| ufl_mux2_tg_1 | ss_n40C_1v60 | 1 (committed grid) | delay, slew | 7 x 7 | 20 | 1.44 |
| ufl_mux2_tg_1 | ss_n40C_1v60 | 2 (committed grid) | delay, slew | 7 x 7 | 20 | 1.44 |
| ufl_mux2_tg_1 | ss_n40C_1v60 | 3 | delay, slew | 10 x 7 | 1 | 1.01 |
| ufl_mux2_tg_1 | ss_n40C_1v60 | 4 | delay, slew | 11 x 7 | 0 | 0 |
| ufl_mux2_tg_1 | ss_n40C_1v60 | 5 (committed grid) | delay, slew, energy | 11 x 7 | 0 | 0 |
| ufl_mux2_tg_1 | tt_025C_1v80 | 0 | delay, slew | 7 x 7 | 27 | 1.8 |
| ufl_mux2_tg_1 | tt_025C_1v80 | 1 | delay, slew | 10 x 9 | 0 | 0 |
| ufl_mux2_tg_1 | tt_025C_1v80 | 2 (committed grid) | delay, slew | 10 x 9 | 0 | 0 |
| ufl_mux2_tg_1 | tt_025C_1v80 | 3 (committed grid) | delay, slew, energy | 10 x 9 | 0 | 0 |
| ufl_mux2_tg_1 | tt_100C_1v80 | 0 (kit grid) | delay, slew | 7 x 7 | 26 | 1.86 |
| ufl_mux2_tg_1 | tt_100C_1v80 | 1 (committed grid) | delay, slew | 7 x 7 | 26 | 1.86 |
| ufl_mux2_tg_1 | tt_100C_1v80 | 2 (committed grid) | delay, slew | 7 x 7 | 26 | 1.86 |
| ufl_mux2_tg_1 | tt_100C_1v80 | 3 | delay, slew | 10 x 9 | 0 | 0 |
| ufl_mux2_tg_1 | tt_100C_1v80 | 4 (committed grid) | delay, slew, energy | 10 x 9 | 0 | 0 |
| ufl_ebuf_1 | ff_100C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 20 | 10.5 |
| ufl_ebuf_1 | ff_100C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 20 | 10.5 |
| ufl_ebuf_1 | ff_100C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 20 | 10.5 |
| ufl_ebuf_1 | ff_100C_1v95 | 3 | delay, slew | 10 x 12 | 14 | 3.13 |
| ufl_ebuf_1 | ff_100C_1v95 | 4 | delay, slew | 13 x 16 | 0 | 0 |
| ufl_ebuf_1 | ff_100C_1v95 | 5 (committed grid) | delay, slew, energy | 13 x 16 | 0 | 0 |
| ufl_ebuf_1 | ff_n40C_1v95 | 0 (kit grid) | delay, slew | 7 x 7 | 20 | 6.37 |
| ufl_ebuf_1 | ff_n40C_1v95 | 1 (committed grid) | delay, slew | 7 x 7 | 20 | 6.37 |
| ufl_ebuf_1 | ff_n40C_1v95 | 2 (committed grid) | delay, slew | 7 x 7 | 20 | 6.37 |
| ufl_ebuf_1 | ff_n40C_1v95 | 3 | delay, slew | 10 x 12 | 13 | 2.05 |
| ufl_ebuf_1 | ff_n40C_1v95 | 4 | delay, slew | 13 x 14 | 0 | 0 |
| ufl_ebuf_1 | ff_n40C_1v95 | 5 (committed grid) | delay, slew, energy | 13 x 14 | 0 | 0 |
| ufl_ebuf_1 | ss_100C_1v60 | 0 | delay, slew | 7 x 7 | 51 | 5.83 |
| ufl_ebuf_1 | ss_100C_1v60 | 1 | delay, slew | 11 x 11 | 15 | 1.87 |
| ufl_ebuf_1 | ss_100C_1v60 | 2 | delay, slew | 14 x 14 | 0 | 0 |
| ufl_ebuf_1 | ss_100C_1v60 | 3 (committed grid) | delay, slew | 14 x 14 | 0 | 0 |
| ufl_ebuf_1 | ss_100C_1v60 | 4 (committed grid) | delay, slew, energy | 14 x 14 | 0 | 0 |
| ufl_ebuf_1 | ss_n40C_1v60 | 0 (kit grid) | delay, slew | 7 x 7 | 33 | 2.95 |
| ufl_ebuf_1 | ss_n40C_1v60 | 1 (committed grid) | delay, slew | 7 x 7 | 33 | 2.95 |
| ufl_ebuf_1 | ss_n40C_1v60 | 2 (committed grid) | delay, slew | 7 x 7 | 33 | 2.95 |
| ufl_ebuf_1 | ss_n40C_1v60 | 3 | delay, slew | 10 x 10 | 3 | 1.22 |
| ufl_ebuf_1 | ss_n40C_1v60 | 4 | delay, slew | 13 x 12 | 0 | 0 |
| ufl_ebuf_1 | ss_n40C_1v60 | 5 (committed grid) | delay, slew, energy | 13 x 12 | 0 | 0 |
| ufl_ebuf_1 | tt_025C_1v80 | 0 | delay, slew | 7 x 7 | 17 | 3.23 |
| ufl_ebuf_1 | tt_025C_1v80 | 1 | delay, slew | 10 x 11 | 2 | 1.03 |
| ufl_ebuf_1 | tt_025C_1v80 | 2 | delay, slew | 11 x 11 | 0 | 0 |
| ufl_ebuf_1 | tt_025C_1v80 | 3 (committed grid) | delay, slew | 11 x 11 | 0 | 0 |
| ufl_ebuf_1 | tt_025C_1v80 | 4 (committed grid) | delay, slew, energy | 11 x 11 | 0 | 0 |
| ufl_ebuf_1 | tt_100C_1v80 | 0 (kit grid) | delay, slew | 7 x 7 | 13 | 5.32 |
| ufl_ebuf_1 | tt_100C_1v80 | 1 (committed grid) | delay, slew | 7 x 7 | 13 | 5.32 |
| ufl_ebuf_1 | tt_100C_1v80 | 2 (committed grid) | delay, slew | 7 x 7 | 13 | 5.32 |
| ufl_ebuf_1 | tt_100C_1v80 | 3 | delay, slew | 10 x 11 | 4 | 1.64 |
| ufl_ebuf_1 | tt_100C_1v80 | 4 | delay, slew | 12 x 12 | 0 | 0 |
| ufl_ebuf_1 | tt_100C_1v80 | 5 (committed grid) | delay, slew, energy | 12 x 12 | 0 | 0 |

Centres still missing after the last pass (pin, table, cell, ratio to the bound):

- sky130_fd_sc_hd__inv_8 ss_100C_1v60: A cell_fall cell (18, 5) 1.01
