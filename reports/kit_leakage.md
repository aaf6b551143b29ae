# Leakage against the kit's tables

Made by `make check` at tt_025C_1v80. Each state of our tt_025C_1v80 library against the kit's shipped tt_025C_1v80 Liberty, read in its own leakage_power_unit. The kit's values come from other models than the installed ones, so this is a reference and not an accuracy bound. The check only asks for a factor of 10 either way, which catches a unit or sense error in the comparison itself. Off currents are single-device source currents at VGS = 0 and VDS = 1.8 V, tt and 25 C, from `make vt`.

## sky130_fd_sc_hd__nand3_1

Off currents: nfet_01v8 0.65/0.15 113.1 fA, pfet_01v8_hvt 1/0.15 4.571 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A&!B&!C | 0.05615 | 0.02263 | 2.48 |
| !A&!B&C | 0.05914 | 0.03956 | 1.49 |
| !A&B&!C | 0.07807 | 0.03372 | 2.31 |
| !A&B&C | 0.2199 | 0.3124 | 0.704 |
| A&!B&!C | 0.09258 | 0.03936 | 2.35 |
| A&!B&C | 0.2059 | 0.3155 | 0.653 |
| A&B&!C | 0.2368 | 0.2441 | 0.97 |
| A&B&C | 8.172 | 7.212 | 1.13 |

## sky130_fd_sc_hd__inv_8

Off currents: nfet_01v8 0.65/0.15 113.1 fA, pfet_01v8_hvt 1/0.15 4.571 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A | 1.759 | 3.821 | 0.46 |
| A | 21.8 | 8.279 | 2.63 |

## sky130_fd_sc_hd__o22ai_1

Off currents: nfet_01v8 0.65/0.15 113.1 fA, pfet_01v8_hvt 1/0.15 4.571 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A1&!A2&!B1&!B2 | 0.1183 | 0.0106 | 11.2 |
| !A1&!A2&!B1&B2 | 0.4063 | 0.5941 | 0.684 |
| !A1&!A2&B1&!B2 | 0.4063 | 0.5872 | 0.692 |
| !A1&!A2&B1&B2 | 0.4118 | 0.6024 | 0.684 |
| !A1&A2&!B1&!B2 | 0.4397 | 0.7704 | 0.571 |
| !A1&A2&!B1&B2 | 5.448 | 2.173 | 2.51 |
| !A1&A2&B1&!B2 | 2.886 | 2.685 | 1.07 |
| !A1&A2&B1&B2 | 5.445 | 1.252 | 4.35 |
| A1&!A2&!B1&!B2 | 0.4397 | 0.7704 | 0.571 |
| A1&!A2&!B1&B2 | 2.886 | 2.606 | 1.11 |
| A1&!A2&B1&!B2 | 0.3335 | 3.118 | 0.107 |
| A1&!A2&B1&B2 | 2.883 | 1.684 | 1.71 |
| A1&A2&!B1&!B2 | 0.4397 | 0.7704 | 0.571 |
| A1&A2&!B1&B2 | 5.445 | 1.24 | 4.39 |
| A1&A2&B1&!B2 | 2.883 | 1.752 | 1.65 |
| A1&A2&B1&B2 | 5.444 | 0.3181 | 17.1 |
