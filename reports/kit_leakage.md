# Leakage against the kit's tables

Made by `make check` at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_100C_1v80, ss_n40C_1v60, ff_100C_1v95. Each state of our library at a corner is compared with the kit's shipped Liberty of the same corner, read in its own leakage_power_unit. The kit's values come from other models than the installed ones, so this is a reference and not an accuracy bound. The check only asks for a factor of 10 either way, which catches a unit or sense error in the comparison itself. Off currents are single-device source currents at VGS = 0 from `make vt`, at the corner's process and at the swept temperature nearest the corner's.

## sky130_fd_sc_hd__nand3_1 at tt_025C_1v80

Ours from build/lib/ufleak__tt_025C_1v80.lib, the kit's from sky130_fd_sc_hd__tt_025C_1v80.lib.

Off currents at tt, 25 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 113.1 fA, pfet_01v8_hvt 1/0.15 4.571 fA.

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

## sky130_fd_sc_hd__inv_8 at tt_025C_1v80

Ours from build/lib/ufleak__tt_025C_1v80.lib, the kit's from sky130_fd_sc_hd__tt_025C_1v80.lib.

Off currents at tt, 25 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 113.1 fA, pfet_01v8_hvt 1/0.15 4.571 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A | 1.759 | 3.821 | 0.46 |
| A | 21.8 | 8.279 | 2.63 |

## sky130_fd_sc_hd__o22ai_1 at tt_025C_1v80

Ours from build/lib/ufleak__tt_025C_1v80.lib, the kit's from sky130_fd_sc_hd__tt_025C_1v80.lib.

Off currents at tt, 25 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 113.1 fA, pfet_01v8_hvt 1/0.15 4.571 fA.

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

## sky130_fd_sc_hd__nand3_1 at ss_100C_1v60

Ours from build/lib/ufleak__ss_100C_1v60.lib, the kit's from sky130_fd_sc_hd__ss_100C_1v60.lib.

Off currents at ss, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 1.039e+04 fA, pfet_01v8_hvt 1/0.15 3110 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A&!B&!C | 0.359 | 25.9 | 0.0139 |
| !A&!B&C | 0.6309 | 55.14 | 0.0114 |
| !A&B&!C | 0.654 | 46.74 | 0.014 |
| !A&B&C | 4.519 | 607.2 | 0.00744 |
| A&!B&!C | 0.6411 | 47.26 | 0.0136 |
| A&!B&C | 3.462 | 591.3 | 0.00586 |
| A&B&!C | 3.376 | 456.9 | 0.00739 |
| A&B&C | 3.315 | 8458 | 0.000392 |

## sky130_fd_sc_hd__inv_8 at ss_100C_1v60

Ours from build/lib/ufleak__ss_100C_1v60.lib, the kit's from sky130_fd_sc_hd__ss_100C_1v60.lib.

Off currents at ss, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 1.039e+04 fA, pfet_01v8_hvt 1/0.15 3110 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A | 36.15 | 6983 | 0.00518 |
| A | 8.839 | 1.211e+04 | 0.00073 |

## sky130_fd_sc_hd__o22ai_1 at ss_100C_1v60

Ours from build/lib/ufleak__ss_100C_1v60.lib, the kit's from sky130_fd_sc_hd__ss_100C_1v60.lib.

Off currents at ss, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 1.039e+04 fA, pfet_01v8_hvt 1/0.15 3110 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A1&!A2&!B1&!B2 | 1.262 | 108.4 | 0.0116 |
| !A1&!A2&!B1&B2 | 6.771 | 1119 | 0.00605 |
| !A1&!A2&B1&!B2 | 6.771 | 1106 | 0.00612 |
| !A1&!A2&B1&B2 | 6.925 | 1141 | 0.00607 |
| !A1&A2&!B1&!B2 | 9.038 | 1455 | 0.00621 |
| !A1&A2&!B1&B2 | 2.21 | 3264 | 0.000677 |
| !A1&A2&B1&!B2 | 1.766 | 3523 | 0.000501 |
| !A1&A2&B1&B2 | 1.702 | 1841 | 0.000924 |
| A1&!A2&!B1&!B2 | 9.038 | 1455 | 0.00621 |
| A1&!A2&!B1&B2 | 1.766 | 3455 | 0.000511 |
| A1&!A2&B1&!B2 | 1.321 | 3714 | 0.000356 |
| A1&!A2&B1&B2 | 1.258 | 2033 | 0.000619 |
| A1&A2&!B1&!B2 | 9.038 | 1455 | 0.00621 |
| A1&A2&!B1&B2 | 1.702 | 1829 | 0.00093 |
| A1&A2&B1&!B2 | 1.258 | 2088 | 0.000602 |
| A1&A2&B1&B2 | 1.193 | 406.2 | 0.00294 |

## sky130_fd_sc_hd__nand3_1 at ff_n40C_1v95

Ours from build/lib/ufleak__ff_n40C_1v95.lib, the kit's from sky130_fd_sc_hd__ff_n40C_1v95.lib.

Off currents at ff, -40 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 2.676 fA, pfet_01v8_hvt 1/0.15 0.02427 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A&!B&!C | 0.02513 | 0.008096 | 3.1 |
| !A&!B&C | 0.02511 | 0.008227 | 3.05 |
| !A&B&!C | 0.02591 | 0.008413 | 3.08 |
| !A&B&C | 0.02633 | 0.02511 | 1.05 |
| A&!B&!C | 0.0629 | 0.01481 | 4.25 |
| A&!B&C | 0.06252 | 0.03059 | 2.04 |
| A&B&!C | 0.1003 | 0.03165 | 3.17 |
| A&B&C | 28.41 | 18.62 | 1.53 |

## sky130_fd_sc_hd__inv_8 at ff_n40C_1v95

Ours from build/lib/ufleak__ff_n40C_1v95.lib, the kit's from sky130_fd_sc_hd__ff_n40C_1v95.lib.

Off currents at ff, -40 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 2.676 fA, pfet_01v8_hvt 1/0.15 0.02427 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A | 0.2107 | 0.2779 | 0.758 |
| A | 75.75 | 49.59 | 1.53 |

## sky130_fd_sc_hd__o22ai_1 at ff_n40C_1v95

Ours from build/lib/ufleak__ff_n40C_1v95.lib, the kit's from sky130_fd_sc_hd__ff_n40C_1v95.lib.

Off currents at ff, -40 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 2.676 fA, pfet_01v8_hvt 1/0.15 0.02427 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A1&!A2&!B1&!B2 | 0.05021 | 11.45 | 0.00439 |
| !A1&!A2&!B1&B2 | 0.1248 | 0.2673 | 0.467 |
| !A1&!A2&B1&!B2 | 0.1248 | 0.2493 | 0.501 |
| !A1&!A2&B1&B2 | 0.125 | 0.2735 | 0.457 |
| !A1&A2&!B1&!B2 | 0.05267 | 0.05768 | 0.913 |
| !A1&A2&!B1&B2 | 18.94 | 12.4 | 1.53 |
| !A1&A2&B1&!B2 | 9.762 | 6.611 | 1.48 |
| !A1&A2&B1&B2 | 18.94 | 12.4 | 1.53 |
| A1&!A2&!B1&!B2 | 0.05266 | 0.0577 | 0.913 |
| A1&!A2&!B1&B2 | 9.761 | 6.611 | 1.48 |
| A1&!A2&B1&!B2 | 0.5507 | 0.8228 | 0.669 |
| A1&!A2&B1&B2 | 9.763 | 6.608 | 1.48 |
| A1&A2&!B1&!B2 | 0.05266 | 0.0577 | 0.913 |
| A1&A2&!B1&B2 | 18.94 | 12.4 | 1.53 |
| A1&A2&B1&!B2 | 9.763 | 6.608 | 1.48 |
| A1&A2&B1&B2 | 18.94 | 12.39 | 1.53 |

## sky130_fd_sc_hd__nand3_1 at tt_100C_1v80

Ours from build/lib/ufleak__tt_100C_1v80.lib, the kit's from sky130_fd_sc_hd__tt_100C_1v80.lib.

Off currents at tt, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 2.477e+04 fA, pfet_01v8_hvt 1/0.15 3.314e+04 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A&!B&!C | 0.9267 | 6.003 | 0.154 |
| !A&!B&C | 1.737 | 6.981 | 0.249 |
| !A&B&!C | 1.764 | 7.508 | 0.235 |
| !A&B&C | 15.23 | 23.08 | 0.66 |
| A&!B&!C | 1.723 | 8.263 | 0.208 |
| A&!B&C | 12.03 | 24.55 | 0.49 |
| A&B&!C | 11.67 | 21.78 | 0.536 |
| A&B&C | 38.65 | 2642 | 0.0146 |

## sky130_fd_sc_hd__inv_8 at tt_100C_1v80

Ours from build/lib/ufleak__tt_100C_1v80.lib, the kit's from sky130_fd_sc_hd__tt_100C_1v80.lib.

Off currents at tt, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 2.477e+04 fA, pfet_01v8_hvt 1/0.15 3.314e+04 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A | 121.8 | 239.5 | 0.509 |
| A | 103.1 | 3880 | 0.0266 |

## sky130_fd_sc_hd__o22ai_1 at tt_100C_1v80

Ours from build/lib/ufleak__tt_100C_1v80.lib, the kit's from sky130_fd_sc_hd__tt_100C_1v80.lib.

Off currents at tt, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 2.477e+04 fA, pfet_01v8_hvt 1/0.15 3.314e+04 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A1&!A2&!B1&!B2 | 3.473 | 12.37 | 0.281 |
| !A1&!A2&!B1&B2 | 23.59 | 46.35 | 0.509 |
| !A1&!A2&B1&!B2 | 23.59 | 46.02 | 0.513 |
| !A1&!A2&B1&B2 | 24.06 | 46.95 | 0.512 |
| !A1&A2&!B1&!B2 | 30.45 | 50.77 | 0.6 |
| !A1&A2&!B1&B2 | 25.77 | 1046 | 0.0246 |
| !A1&A2&B1&!B2 | 21.12 | 1185 | 0.0178 |
| !A1&A2&B1&B2 | 17.07 | 648.4 | 0.0263 |
| A1&!A2&!B1&!B2 | 30.45 | 50.77 | 0.6 |
| A1&!A2&!B1&B2 | 21.12 | 1162 | 0.0182 |
| A1&!A2&B1&!B2 | 16.47 | 1301 | 0.0127 |
| A1&!A2&B1&B2 | 12.42 | 764.4 | 0.0162 |
| A1&A2&!B1&!B2 | 30.45 | 50.77 | 0.6 |
| A1&A2&!B1&B2 | 17.07 | 643.3 | 0.0265 |
| A1&A2&B1&!B2 | 12.42 | 782 | 0.0159 |
| A1&A2&B1&B2 | 8.363 | 245.7 | 0.034 |

## sky130_fd_sc_hd__nand3_1 at ss_n40C_1v60

Ours from build/lib/ufleak__ss_n40C_1v60.lib, the kit's from sky130_fd_sc_hd__ss_n40C_1v60.lib.

Off currents at ss, -40 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 0.07117 fA, pfet_01v8_hvt 1/0.15 7.937e-06 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A&!B&!C | 0.0162 | 0.005474 | 2.96 |
| !A&!B&C | 0.0162 | 0.005566 | 2.91 |
| !A&B&!C | 0.01625 | 0.005689 | 2.86 |
| !A&B&C | 0.01633 | 0.01349 | 1.21 |
| A&!B&!C | 0.0482 | 0.009907 | 4.86 |
| A&!B&C | 0.04831 | 0.01732 | 2.79 |
| A&B&!C | 0.08029 | 0.01895 | 4.24 |
| A&B&C | 1.234 | 1.531 | 0.806 |

## sky130_fd_sc_hd__inv_8 at ss_n40C_1v60

Ours from build/lib/ufleak__ss_n40C_1v60.lib, the kit's from sky130_fd_sc_hd__ss_n40C_1v60.lib.

Off currents at ss, -40 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 0.07117 fA, pfet_01v8_hvt 1/0.15 7.937e-06 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A | 0.1307 | 0.1407 | 0.929 |
| A | 3.29 | 4.065 | 0.809 |

## sky130_fd_sc_hd__o22ai_1 at ss_n40C_1v60

Ours from build/lib/ufleak__ss_n40C_1v60.lib, the kit's from sky130_fd_sc_hd__ss_n40C_1v60.lib.

Off currents at ss, -40 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 0.07117 fA, pfet_01v8_hvt 1/0.15 7.937e-06 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A1&!A2&!B1&!B2 | 0.03242 | 0.008479 | 3.82 |
| !A1&!A2&!B1&B2 | 0.09659 | 0.02521 | 3.83 |
| !A1&!A2&B1&!B2 | 0.0966 | 0.1581 | 0.611 |
| !A1&!A2&B1&B2 | 0.09663 | 0.1782 | 0.542 |
| !A1&A2&!B1&!B2 | 0.03267 | 0.02995 | 1.09 |
| !A1&A2&!B1&B2 | 0.8226 | 1.018 | 0.808 |
| !A1&A2&B1&!B2 | 0.4606 | 0.5382 | 0.856 |
| !A1&A2&B1&B2 | 0.8227 | 1.017 | 0.809 |
| A1&!A2&!B1&!B2 | 0.03267 | 0.02995 | 1.09 |
| A1&!A2&!B1&B2 | 0.4604 | 0.5382 | 0.855 |
| A1&!A2&B1&!B2 | 0.09648 | 0.05831 | 1.65 |
| A1&!A2&B1&B2 | 0.4605 | 0.5375 | 0.857 |
| A1&A2&!B1&!B2 | 0.03267 | 0.02995 | 1.09 |
| A1&A2&!B1&B2 | 0.8226 | 1.017 | 0.809 |
| A1&A2&B1&!B2 | 0.4605 | 0.5375 | 0.857 |
| A1&A2&B1&B2 | 0.8226 | 1.017 | 0.809 |

## sky130_fd_sc_hd__nand3_1 at ff_100C_1v95

Ours from build/lib/ufleak__ff_100C_1v95.lib, the kit's from sky130_fd_sc_hd__ff_100C_1v95.lib.

Off currents at ff, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 9.194e+04 fA, pfet_01v8_hvt 1/0.15 7.45e+05 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A&!B&!C | 3.004 | 32.55 | 0.0923 |
| !A&!B&C | 5.988 | 71.95 | 0.0832 |
| !A&B&!C | 6.019 | 60.79 | 0.099 |
| !A&B&C | 75.15 | 1036 | 0.0725 |
| A&!B&!C | 5.859 | 61.3 | 0.0956 |
| A&!B&C | 59.1 | 1010 | 0.0585 |
| A&B&!C | 56.94 | 781.9 | 0.0728 |
| A&B&C | 1100 | 1.692e+04 | 0.065 |

## sky130_fd_sc_hd__inv_8 at ff_100C_1v95

Ours from build/lib/ufleak__ff_100C_1v95.lib, the kit's from sky130_fd_sc_hd__ff_100C_1v95.lib.

Off currents at ff, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 9.194e+04 fA, pfet_01v8_hvt 1/0.15 7.45e+05 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A | 601.2 | 1.186e+04 | 0.0507 |
| A | 2933 | 2.491e+04 | 0.118 |

## sky130_fd_sc_hd__o22ai_1 at ff_100C_1v95

Ours from build/lib/ufleak__ff_100C_1v95.lib, the kit's from sky130_fd_sc_hd__ff_100C_1v95.lib.

Off currents at ff, 125 C and VDS = 1.8 V: nfet_01v8 0.65/0.15 9.194e+04 fA, pfet_01v8_hvt 1/0.15 7.45e+05 fA.

| state | ours (pW) | kit (pW) | ours over kit |
|---|---|---|---|
| !A1&!A2&!B1&!B2 | 11.98 | 141.3 | 0.0847 |
| !A1&!A2&!B1&B2 | 115.8 | 1915 | 0.0605 |
| !A1&!A2&B1&!B2 | 115.8 | 1896 | 0.0611 |
| !A1&!A2&B1&B2 | 118.2 | 1949 | 0.0607 |
| !A1&A2&!B1&!B2 | 150.3 | 2477 | 0.0607 |
| !A1&A2&!B1&B2 | 733.4 | 6717 | 0.109 |
| !A1&A2&B1&!B2 | 589.5 | 6977 | 0.0845 |
| !A1&A2&B1&B2 | 389.5 | 3639 | 0.107 |
| A1&!A2&!B1&!B2 | 150.3 | 2477 | 0.0607 |
| A1&!A2&!B1&B2 | 589.5 | 6852 | 0.086 |
| A1&!A2&B1&!B2 | 445.8 | 7111 | 0.0627 |
| A1&!A2&B1&B2 | 245.9 | 3773 | 0.0652 |
| A1&A2&!B1&!B2 | 150.3 | 2477 | 0.0607 |
| A1&A2&!B1&B2 | 389.5 | 3619 | 0.108 |
| A1&A2&B1&!B2 | 245.9 | 3878 | 0.0634 |
| A1&A2&B1&B2 | 46.27 | 540.2 | 0.0857 |
