# Timed paths

Made by `make paths` (or `make check`) at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_100C_1v80, ss_n40C_1v60, ff_100C_1v95. Each OpenSTA path delay, input 50% to output 50%, against the ngspice run of the same wiring, bound 10%.

## chain_hot at ss_100C_1v60

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| in rise to out rise | with SPEF | 515.3 | 527.4 | -2.3% |
| in rise to out rise | without SPEF | 320.2 | 325.5 | -1.6% |
| in fall to out fall | with SPEF | 469.6 | 489.8 | -4.1% |
| in fall to out fall | without SPEF | 289.2 | 298.1 | -3.0% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| in rise to out rise | with SPEF | u1/Y | 137.2 | 133.9 | +2.4% |
| in rise to out rise | with SPEF | u2/Y | 255.4 | 260.3 | -1.9% |
| in rise to out rise | with SPEF | u3/Z | 515.1 | 527.2 | -2.3% |
| in rise to out rise | without SPEF | u1/Y | 70.1 | 66.0 | +6.2% |
| in rise to out rise | without SPEF | u2/Y | 124.1 | 124.0 | +0.0% |
| in rise to out rise | without SPEF | u3/Z | 320.2 | 325.5 | -1.6% |
| in fall to out fall | with SPEF | u1/Y | 119.1 | 116.7 | +2.0% |
| in fall to out fall | with SPEF | u2/Y | 265.5 | 268.1 | -1.0% |
| in fall to out fall | with SPEF | u3/Z | 469.5 | 489.6 | -4.1% |
| in fall to out fall | without SPEF | u1/Y | 66.2 | 62.9 | +5.1% |
| in fall to out fall | without SPEF | u2/Y | 136.1 | 132.6 | +2.7% |
| in fall to out fall | without SPEF | u3/Z | 289.2 | 298.1 | -3.0% |

Worst stage error: 6.2% (u1/Y, in rise to out rise, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| in rise to out rise | 320.2 | 515.3 | 325.5 | 527.4 | +62.0% | 0.97 |
| in fall to out fall | 289.2 | 469.6 | 298.1 | 489.8 | +64.3% | 0.94 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| in rise to out rise | 515.3 | 515.3 | 515.3 |
| in fall to out fall | 469.6 | 469.7 | 469.7 |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| in rise to out rise | in | u1/A | 0.0 | 0.0 | +0.00 |
| in rise to out rise | u1/A | u1/Y | 137.2 | 137.2 | +0.00 |
| in rise to out rise | u1/Y | u2/B | 0.4 | 0.4 | +0.00 |
| in rise to out rise | u2/B | u2/Y | 117.8 | 117.8 | +0.00 |
| in rise to out rise | u2/Y | u3/A | 0.2 | 0.2 | +0.00 |
| in rise to out rise | u3/A | u3/Z | 259.5 | 259.5 | +0.00 |
| in rise to out rise | u3/Z | out | 0.2 | 0.2 | +0.00 |
| in fall to out fall | in | u1/A | 0.0 | 0.0 | +0.00 |
| in fall to out fall | u1/A | u1/Y | 119.1 | 119.1 | +0.00 |
| in fall to out fall | u1/Y | u2/B | 0.4 | 0.4 | +0.00 |
| in fall to out fall | u2/B | u2/Y | 146.0 | 146.1 | +0.10 |
| in fall to out fall | u2/Y | u3/A | 0.2 | 0.2 | +0.00 |
| in fall to out fall | u3/A | u3/Z | 203.8 | 203.7 | -0.10 |
| in fall to out fall | u3/Z | out | 0.1 | 0.2 | +0.10 |

SDF read-back: 26 of 26 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## chain_tt at tt_025C_1v80

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| in rise to out rise | with SPEF | 711.9 | 724.0 | -1.7% |
| in rise to out rise | without SPEF | 424.0 | 428.9 | -1.1% |
| in fall to out fall | with SPEF | 586.2 | 605.1 | -3.1% |
| in fall to out fall | without SPEF | 392.6 | 396.9 | -1.1% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| in rise to out rise | with SPEF | u1/Y | 19.7 | 19.3 | +2.2% |
| in rise to out rise | with SPEF | u2/Y | 94.0 | 93.2 | +0.9% |
| in rise to out rise | with SPEF | u3/Y | 179.6 | 180.1 | -0.3% |
| in rise to out rise | with SPEF | u4/Y | 381.2 | 388.9 | -2.0% |
| in rise to out rise | with SPEF | u5/X | 538.8 | 548.5 | -1.8% |
| in rise to out rise | with SPEF | u6/Z | 711.7 | 723.8 | -1.7% |
| in rise to out rise | without SPEF | u1/Y | 15.4 | 14.7 | +4.6% |
| in rise to out rise | without SPEF | u2/Y | 50.7 | 48.9 | +3.8% |
| in rise to out rise | without SPEF | u3/Y | 97.9 | 95.5 | +2.6% |
| in rise to out rise | without SPEF | u4/Y | 194.0 | 195.2 | -0.6% |
| in rise to out rise | without SPEF | u5/X | 293.3 | 296.0 | -0.9% |
| in rise to out rise | without SPEF | u6/Z | 424.0 | 428.9 | -1.1% |
| in fall to out fall | with SPEF | u1/Y | 36.5 | 36.3 | +0.6% |
| in fall to out fall | with SPEF | u2/Y | 112.7 | 112.2 | +0.5% |
| in fall to out fall | with SPEF | u3/Y | 190.6 | 196.7 | -3.1% |
| in fall to out fall | with SPEF | u4/Y | 280.5 | 290.6 | -3.5% |
| in fall to out fall | with SPEF | u5/X | 467.5 | 485.1 | -3.6% |
| in fall to out fall | with SPEF | u6/Z | 586.0 | 604.9 | -3.1% |
| in fall to out fall | without SPEF | u1/Y | 30.8 | 30.3 | +1.6% |
| in fall to out fall | without SPEF | u2/Y | 67.2 | 65.7 | +2.2% |
| in fall to out fall | without SPEF | u3/Y | 108.3 | 110.7 | -2.2% |
| in fall to out fall | without SPEF | u4/Y | 155.5 | 159.3 | -2.4% |
| in fall to out fall | without SPEF | u5/X | 293.6 | 297.5 | -1.3% |
| in fall to out fall | without SPEF | u6/Z | 392.6 | 396.9 | -1.1% |

Worst stage error: 4.6% (u1/Y, in rise to out rise, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| in rise to out rise | 424.0 | 711.9 | 428.9 | 724.0 | +68.8% | 0.98 |
| in fall to out fall | 392.6 | 586.2 | 396.9 | 605.1 | +52.5% | 0.93 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| in rise to out rise | 711.9 | 711.8 | not run |
| in fall to out fall | 586.2 | 586.1 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| in rise to out rise | in | u1/A | 0.0 | 0.0 | +0.00 |
| in rise to out rise | u1/A | u1/Y | 19.7 | 19.7 | +0.02 |
| in rise to out rise | u1/Y | u2/A | 0.2 | 0.2 | -0.04 |
| in rise to out rise | u2/A | u2/Y | 74.1 | 74.1 | -0.03 |
| in rise to out rise | u2/Y | u3/B | 0.4 | 0.4 | -0.02 |
| in rise to out rise | u3/B | u3/Y | 85.1 | 85.1 | -0.03 |
| in rise to out rise | u3/Y | u4/A1 | 0.1 | 0.2 | +0.10 |
| in rise to out rise | u4/A1 | u4/Y | 201.5 | 201.4 | -0.10 |
| in rise to out rise | u4/Y | u5/A0 | 0.4 | 0.5 | +0.10 |
| in rise to out rise | u5/A0 | u5/X | 157.2 | 157.1 | -0.10 |
| in rise to out rise | u5/X | u6/A | 0.2 | 0.2 | +0.00 |
| in rise to out rise | u6/A | u6/Z | 172.7 | 172.7 | +0.00 |
| in rise to out rise | u6/Z | out | 0.2 | 0.2 | +0.00 |
| in fall to out fall | in | u1/A | 0.0 | 0.0 | +0.00 |
| in fall to out fall | u1/A | u1/Y | 36.5 | 36.5 | -0.03 |
| in fall to out fall | u1/Y | u2/A | 0.2 | 0.2 | -0.05 |
| in fall to out fall | u2/A | u2/Y | 75.9 | 75.9 | -0.02 |
| in fall to out fall | u2/Y | u3/B | 0.4 | 0.4 | -0.00 |
| in fall to out fall | u3/B | u3/Y | 77.5 | 77.5 | +0.00 |
| in fall to out fall | u3/Y | u4/A1 | 0.2 | 0.2 | +0.00 |
| in fall to out fall | u4/A1 | u4/Y | 89.7 | 89.7 | -0.00 |
| in fall to out fall | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in fall to out fall | u5/A0 | u5/X | 186.5 | 186.5 | +0.00 |
| in fall to out fall | u5/X | u6/A | 0.2 | 0.2 | +0.00 |
| in fall to out fall | u6/A | u6/Z | 118.3 | 118.3 | +0.00 |
| in fall to out fall | u6/Z | out | 0.2 | 0.2 | +0.00 |

SDF read-back: 70 of 70 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## chain_tt at ss_100C_1v60

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| in rise to out rise | with SPEF | 1107.0 | 1136.8 | -2.6% |
| in rise to out rise | without SPEF | 663.2 | 677.8 | -2.2% |
| in fall to out fall | with SPEF | 947.9 | 981.7 | -3.4% |
| in fall to out fall | without SPEF | 634.5 | 644.8 | -1.6% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| in rise to out rise | with SPEF | u1/Y | 29.1 | 28.8 | +1.4% |
| in rise to out rise | with SPEF | u2/Y | 131.0 | 130.3 | +0.5% |
| in rise to out rise | with SPEF | u3/Y | 272.6 | 275.5 | -1.0% |
| in rise to out rise | with SPEF | u4/Y | 574.9 | 590.5 | -2.6% |
| in rise to out rise | with SPEF | u5/X | 844.0 | 867.9 | -2.8% |
| in rise to out rise | with SPEF | u6/Z | 1107.0 | 1136.6 | -2.6% |
| in rise to out rise | without SPEF | u1/Y | 24.2 | 23.5 | +3.0% |
| in rise to out rise | without SPEF | u2/Y | 72.6 | 70.9 | +2.5% |
| in rise to out rise | without SPEF | u3/Y | 151.6 | 149.0 | +1.7% |
| in rise to out rise | without SPEF | u4/Y | 296.3 | 300.2 | -1.3% |
| in rise to out rise | without SPEF | u5/X | 465.5 | 475.9 | -2.2% |
| in rise to out rise | without SPEF | u6/Z | 663.2 | 677.8 | -2.2% |
| in fall to out fall | with SPEF | u1/Y | 45.1 | 44.7 | +0.8% |
| in fall to out fall | with SPEF | u2/Y | 172.7 | 172.5 | +0.1% |
| in fall to out fall | with SPEF | u3/Y | 288.1 | 295.7 | -2.6% |
| in fall to out fall | with SPEF | u4/Y | 435.1 | 449.1 | -3.1% |
| in fall to out fall | with SPEF | u5/X | 760.9 | 790.9 | -3.8% |
| in fall to out fall | with SPEF | u6/Z | 947.7 | 981.5 | -3.4% |
| in fall to out fall | without SPEF | u1/Y | 38.8 | 38.4 | +1.0% |
| in fall to out fall | without SPEF | u2/Y | 98.7 | 96.4 | +2.3% |
| in fall to out fall | without SPEF | u3/Y | 157.8 | 161.0 | -2.0% |
| in fall to out fall | without SPEF | u4/Y | 234.1 | 240.1 | -2.5% |
| in fall to out fall | without SPEF | u5/X | 479.4 | 488.5 | -1.9% |
| in fall to out fall | without SPEF | u6/Z | 634.5 | 644.8 | -1.6% |

Worst stage error: 3.8% (u5/X, in fall to out fall, with SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| in rise to out rise | 663.2 | 1107.0 | 677.8 | 1136.8 | +67.7% | 0.97 |
| in fall to out fall | 634.5 | 947.9 | 644.8 | 981.7 | +52.3% | 0.93 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| in rise to out rise | 1107.0 | 1107.0 | not run |
| in fall to out fall | 947.9 | 947.9 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| in rise to out rise | in | u1/A | 0.0 | 0.0 | +0.00 |
| in rise to out rise | u1/A | u1/Y | 29.1 | 29.1 | -0.05 |
| in rise to out rise | u1/Y | u2/A | 0.2 | 0.2 | -0.04 |
| in rise to out rise | u2/A | u2/Y | 101.6 | 101.6 | -0.01 |
| in rise to out rise | u2/Y | u3/B | 0.4 | 0.4 | +0.00 |
| in rise to out rise | u3/B | u3/Y | 141.2 | 141.2 | -0.00 |
| in rise to out rise | u3/Y | u4/A1 | 0.2 | 0.2 | +0.00 |
| in rise to out rise | u4/A1 | u4/Y | 302.1 | 302.2 | +0.10 |
| in rise to out rise | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in rise to out rise | u5/A0 | u5/X | 268.6 | 268.6 | +0.00 |
| in rise to out rise | u5/X | u6/A | 0.2 | 0.2 | +0.00 |
| in rise to out rise | u6/A | u6/Z | 262.8 | 262.8 | +0.00 |
| in rise to out rise | u6/Z | out | 0.0 | 0.0 | +0.00 |
| in fall to out fall | in | u1/A | 0.0 | 0.0 | +0.00 |
| in fall to out fall | u1/A | u1/Y | 45.1 | 45.1 | +0.04 |
| in fall to out fall | u1/Y | u2/A | 0.2 | 0.2 | -0.04 |
| in fall to out fall | u2/A | u2/Y | 127.4 | 127.4 | +0.00 |
| in fall to out fall | u2/Y | u3/B | 0.4 | 0.4 | +0.00 |
| in fall to out fall | u3/B | u3/Y | 115.0 | 115.0 | +0.00 |
| in fall to out fall | u3/Y | u4/A1 | 0.2 | 0.2 | +0.00 |
| in fall to out fall | u4/A1 | u4/Y | 146.8 | 146.8 | +0.00 |
| in fall to out fall | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in fall to out fall | u5/A0 | u5/X | 325.3 | 325.4 | +0.10 |
| in fall to out fall | u5/X | u6/A | 0.3 | 0.2 | -0.10 |
| in fall to out fall | u6/A | u6/Z | 186.5 | 186.5 | +0.00 |
| in fall to out fall | u6/Z | out | 0.2 | 0.2 | +0.00 |

SDF read-back: 70 of 70 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## chain_tt at ff_n40C_1v95

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| in rise to out rise | with SPEF | 537.9 | 543.6 | -1.0% |
| in rise to out rise | without SPEF | 315.3 | 317.1 | -0.6% |
| in fall to out fall | with SPEF | 407.4 | 419.3 | -2.8% |
| in fall to out fall | without SPEF | 271.9 | 274.5 | -0.9% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| in rise to out rise | with SPEF | u1/Y | 11.8 | 11.5 | +2.5% |
| in rise to out rise | with SPEF | u2/Y | 77.8 | 77.3 | +0.7% |
| in rise to out rise | with SPEF | u3/Y | 136.0 | 135.6 | +0.3% |
| in rise to out rise | with SPEF | u4/Y | 294.7 | 298.0 | -1.1% |
| in rise to out rise | with SPEF | u5/X | 403.8 | 408.5 | -1.2% |
| in rise to out rise | with SPEF | u6/Z | 537.7 | 543.4 | -1.0% |
| in rise to out rise | without SPEF | u1/Y | 8.2 | 7.6 | +6.6% |
| in rise to out rise | without SPEF | u2/Y | 38.9 | 37.1 | +4.9% |
| in rise to out rise | without SPEF | u3/Y | 70.6 | 68.2 | +3.4% |
| in rise to out rise | without SPEF | u4/Y | 145.5 | 145.2 | +0.2% |
| in rise to out rise | without SPEF | u5/X | 213.4 | 214.1 | -0.3% |
| in rise to out rise | without SPEF | u6/Z | 315.3 | 317.1 | -0.6% |
| in fall to out fall | with SPEF | u1/Y | 30.7 | 30.6 | +0.3% |
| in fall to out fall | with SPEF | u2/Y | 81.0 | 80.9 | +0.1% |
| in fall to out fall | with SPEF | u3/Y | 141.0 | 146.3 | -3.7% |
| in fall to out fall | with SPEF | u4/Y | 202.0 | 209.8 | -3.7% |
| in fall to out fall | with SPEF | u5/X | 324.4 | 335.8 | -3.4% |
| in fall to out fall | with SPEF | u6/Z | 407.2 | 419.1 | -2.8% |
| in fall to out fall | without SPEF | u1/Y | 25.2 | 24.8 | +1.6% |
| in fall to out fall | without SPEF | u2/Y | 49.5 | 48.8 | +1.4% |
| in fall to out fall | without SPEF | u3/Y | 82.4 | 84.4 | -2.4% |
| in fall to out fall | without SPEF | u4/Y | 114.5 | 117.1 | -2.2% |
| in fall to out fall | without SPEF | u5/X | 202.6 | 204.7 | -1.0% |
| in fall to out fall | without SPEF | u6/Z | 271.9 | 274.5 | -0.9% |

Worst stage error: 6.6% (u1/Y, in rise to out rise, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| in rise to out rise | 315.3 | 537.9 | 317.1 | 543.6 | +71.4% | 0.98 |
| in fall to out fall | 271.9 | 407.4 | 274.5 | 419.3 | +52.8% | 0.94 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| in rise to out rise | 537.9 | 538.0 | not run |
| in fall to out fall | 407.4 | 407.5 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| in rise to out rise | in | u1/A | 0.0 | 0.0 | +0.00 |
| in rise to out rise | u1/A | u1/Y | 11.8 | 11.8 | +0.02 |
| in rise to out rise | u1/Y | u2/A | 0.2 | 0.2 | -0.05 |
| in rise to out rise | u2/A | u2/Y | 65.8 | 65.8 | +0.05 |
| in rise to out rise | u2/Y | u3/B | 0.4 | 0.4 | -0.02 |
| in rise to out rise | u3/B | u3/Y | 57.8 | 57.8 | +0.00 |
| in rise to out rise | u3/Y | u4/A1 | 0.1 | 0.2 | +0.10 |
| in rise to out rise | u4/A1 | u4/Y | 158.6 | 158.5 | -0.10 |
| in rise to out rise | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in rise to out rise | u5/A0 | u5/X | 108.6 | 108.6 | +0.00 |
| in rise to out rise | u5/X | u6/A | 0.2 | 0.3 | +0.10 |
| in rise to out rise | u6/A | u6/Z | 133.7 | 133.7 | +0.00 |
| in rise to out rise | u6/Z | out | 0.2 | 0.2 | +0.00 |
| in fall to out fall | in | u1/A | 0.0 | 0.0 | +0.00 |
| in fall to out fall | u1/A | u1/Y | 30.7 | 30.7 | -0.01 |
| in fall to out fall | u1/Y | u2/A | 0.2 | 0.2 | -0.05 |
| in fall to out fall | u2/A | u2/Y | 50.1 | 50.1 | +0.04 |
| in fall to out fall | u2/Y | u3/B | 0.4 | 0.4 | -0.02 |
| in fall to out fall | u3/B | u3/Y | 59.6 | 59.5 | -0.06 |
| in fall to out fall | u3/Y | u4/A1 | 0.1 | 0.2 | +0.10 |
| in fall to out fall | u4/A1 | u4/Y | 60.9 | 60.9 | +0.00 |
| in fall to out fall | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in fall to out fall | u5/A0 | u5/X | 121.9 | 121.9 | +0.00 |
| in fall to out fall | u5/X | u6/A | 0.2 | 0.3 | +0.10 |
| in fall to out fall | u6/A | u6/Z | 82.6 | 82.6 | +0.00 |
| in fall to out fall | u6/Z | out | 0.2 | 0.2 | +0.00 |

SDF read-back: 70 of 70 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## chain_tt at tt_100C_1v80

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| in rise to out rise | with SPEF | 683.3 | 697.3 | -2.0% |
| in rise to out rise | without SPEF | 416.5 | 422.8 | -1.5% |
| in fall to out fall | with SPEF | 609.5 | 624.8 | -2.4% |
| in fall to out fall | without SPEF | 401.5 | 404.5 | -0.8% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| in rise to out rise | with SPEF | u1/Y | 20.3 | 19.8 | +2.3% |
| in rise to out rise | with SPEF | u2/Y | 89.5 | 88.6 | +1.1% |
| in rise to out rise | with SPEF | u3/Y | 181.7 | 182.1 | -0.2% |
| in rise to out rise | with SPEF | u4/Y | 369.1 | 376.8 | -2.0% |
| in rise to out rise | with SPEF | u5/X | 522.0 | 533.6 | -2.2% |
| in rise to out rise | with SPEF | u6/Z | 683.1 | 697.1 | -2.0% |
| in rise to out rise | without SPEF | u1/Y | 15.8 | 15.2 | +4.5% |
| in rise to out rise | without SPEF | u2/Y | 49.3 | 47.3 | +4.1% |
| in rise to out rise | without SPEF | u3/Y | 101.9 | 99.0 | +2.9% |
| in rise to out rise | without SPEF | u4/Y | 193.5 | 193.9 | -0.2% |
| in rise to out rise | without SPEF | u5/X | 293.4 | 297.3 | -1.3% |
| in rise to out rise | without SPEF | u6/Z | 416.5 | 422.8 | -1.5% |
| in fall to out fall | with SPEF | u1/Y | 32.5 | 32.2 | +0.9% |
| in fall to out fall | with SPEF | u2/Y | 120.5 | 119.7 | +0.7% |
| in fall to out fall | with SPEF | u3/Y | 196.5 | 199.8 | -1.7% |
| in fall to out fall | with SPEF | u4/Y | 298.3 | 305.0 | -2.2% |
| in fall to out fall | with SPEF | u5/X | 486.3 | 500.2 | -2.8% |
| in fall to out fall | with SPEF | u6/Z | 609.3 | 624.6 | -2.4% |
| in fall to out fall | without SPEF | u1/Y | 26.7 | 26.1 | +2.1% |
| in fall to out fall | without SPEF | u2/Y | 68.8 | 67.1 | +2.5% |
| in fall to out fall | without SPEF | u3/Y | 109.6 | 110.6 | -0.9% |
| in fall to out fall | without SPEF | u4/Y | 164.1 | 166.6 | -1.5% |
| in fall to out fall | without SPEF | u5/X | 299.9 | 302.5 | -0.9% |
| in fall to out fall | without SPEF | u6/Z | 401.5 | 404.5 | -0.7% |

Worst stage error: 4.5% (u1/Y, in rise to out rise, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| in rise to out rise | 416.5 | 683.3 | 422.8 | 697.3 | +64.9% | 0.97 |
| in fall to out fall | 401.5 | 609.5 | 404.5 | 624.8 | +54.4% | 0.94 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| in rise to out rise | 683.3 | 683.3 | not run |
| in fall to out fall | 609.5 | 609.6 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| in rise to out rise | in | u1/A | 0.0 | 0.0 | +0.00 |
| in rise to out rise | u1/A | u1/Y | 20.3 | 20.3 | +0.03 |
| in rise to out rise | u1/Y | u2/A | 0.2 | 0.2 | -0.05 |
| in rise to out rise | u2/A | u2/Y | 69.0 | 69.0 | -0.02 |
| in rise to out rise | u2/Y | u3/B | 0.4 | 0.4 | -0.02 |
| in rise to out rise | u3/B | u3/Y | 91.7 | 91.7 | -0.04 |
| in rise to out rise | u3/Y | u4/A1 | 0.1 | 0.2 | +0.10 |
| in rise to out rise | u4/A1 | u4/Y | 187.3 | 187.3 | +0.00 |
| in rise to out rise | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in rise to out rise | u5/A0 | u5/X | 152.4 | 152.4 | +0.00 |
| in rise to out rise | u5/X | u6/A | 0.3 | 0.3 | +0.00 |
| in rise to out rise | u6/A | u6/Z | 160.8 | 160.8 | +0.00 |
| in rise to out rise | u6/Z | out | 0.2 | 0.2 | +0.00 |
| in fall to out fall | in | u1/A | 0.0 | 0.0 | +0.00 |
| in fall to out fall | u1/A | u1/Y | 32.5 | 32.5 | +0.03 |
| in fall to out fall | u1/Y | u2/A | 0.2 | 0.2 | -0.04 |
| in fall to out fall | u2/A | u2/Y | 87.8 | 87.8 | +0.01 |
| in fall to out fall | u2/Y | u3/B | 0.4 | 0.4 | +0.00 |
| in fall to out fall | u3/B | u3/Y | 75.6 | 75.6 | +0.00 |
| in fall to out fall | u3/Y | u4/A1 | 0.2 | 0.2 | +0.00 |
| in fall to out fall | u4/A1 | u4/Y | 101.6 | 101.6 | +0.00 |
| in fall to out fall | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in fall to out fall | u5/A0 | u5/X | 187.5 | 187.5 | +0.00 |
| in fall to out fall | u5/X | u6/A | 0.2 | 0.3 | +0.10 |
| in fall to out fall | u6/A | u6/Z | 122.8 | 122.8 | +0.00 |
| in fall to out fall | u6/Z | out | 0.2 | 0.2 | +0.00 |

SDF read-back: 70 of 70 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## chain_tt at ss_n40C_1v60

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| in rise to out rise | with SPEF | 1354.0 | 1379.1 | -1.8% |
| in rise to out rise | without SPEF | 755.0 | 768.5 | -1.8% |
| in fall to out fall | with SPEF | 932.8 | 979.8 | -4.8% |
| in fall to out fall | without SPEF | 654.6 | 671.0 | -2.4% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| in rise to out rise | with SPEF | u1/Y | 28.8 | 28.5 | +0.8% |
| in rise to out rise | with SPEF | u2/Y | 162.1 | 162.0 | +0.1% |
| in rise to out rise | with SPEF | u3/Y | 297.2 | 301.3 | -1.4% |
| in rise to out rise | with SPEF | u4/Y | 690.1 | 707.3 | -2.4% |
| in rise to out rise | with SPEF | u5/X | 1007.0 | 1025.4 | -1.8% |
| in rise to out rise | with SPEF | u6/Z | 1354.0 | 1379.0 | -1.8% |
| in rise to out rise | without SPEF | u1/Y | 24.4 | 23.9 | +2.1% |
| in rise to out rise | without SPEF | u2/Y | 85.0 | 83.9 | +1.3% |
| in rise to out rise | without SPEF | u3/Y | 153.2 | 152.5 | +0.5% |
| in rise to out rise | without SPEF | u4/Y | 330.6 | 336.9 | -1.9% |
| in rise to out rise | without SPEF | u5/X | 500.6 | 510.4 | -1.9% |
| in rise to out rise | without SPEF | u6/Z | 755.0 | 768.5 | -1.8% |
| in fall to out fall | with SPEF | u1/Y | 56.2 | 55.9 | +0.7% |
| in fall to out fall | with SPEF | u2/Y | 155.0 | 156.4 | -0.9% |
| in fall to out fall | with SPEF | u3/Y | 279.2 | 297.1 | -6.0% |
| in fall to out fall | with SPEF | u4/Y | 397.6 | 423.1 | -6.0% |
| in fall to out fall | with SPEF | u5/X | 739.8 | 783.0 | -5.5% |
| in fall to out fall | with SPEF | u6/Z | 932.6 | 979.6 | -4.8% |
| in fall to out fall | without SPEF | u1/Y | 48.7 | 48.1 | +1.2% |
| in fall to out fall | without SPEF | u2/Y | 93.7 | 93.6 | +0.1% |
| in fall to out fall | without SPEF | u3/Y | 157.1 | 165.2 | -4.9% |
| in fall to out fall | without SPEF | u4/Y | 216.2 | 226.0 | -4.3% |
| in fall to out fall | without SPEF | u5/X | 489.1 | 503.9 | -2.9% |
| in fall to out fall | without SPEF | u6/Z | 654.6 | 671.0 | -2.4% |

Worst stage error: 6.0% (u3/Y, in fall to out fall, with SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| in rise to out rise | 755.0 | 1354.0 | 768.5 | 1379.1 | +79.5% | 0.98 |
| in fall to out fall | 654.6 | 932.8 | 671.0 | 979.8 | +46.0% | 0.90 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| in rise to out rise | 1354.0 | 1354.0 | not run |
| in fall to out fall | 932.8 | 932.7 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| in rise to out rise | in | u1/A | 0.0 | 0.0 | +0.00 |
| in rise to out rise | u1/A | u1/Y | 28.8 | 28.7 | -0.05 |
| in rise to out rise | u1/Y | u2/A | 0.2 | 0.2 | -0.03 |
| in rise to out rise | u2/A | u2/Y | 133.1 | 133.1 | -0.02 |
| in rise to out rise | u2/Y | u3/B | 0.4 | 0.4 | -0.00 |
| in rise to out rise | u3/B | u3/Y | 134.7 | 134.7 | -0.00 |
| in rise to out rise | u3/Y | u4/A1 | 0.1 | 0.1 | +0.00 |
| in rise to out rise | u4/A1 | u4/Y | 392.8 | 392.8 | -0.00 |
| in rise to out rise | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in rise to out rise | u5/A0 | u5/X | 316.4 | 316.5 | +0.10 |
| in rise to out rise | u5/X | u6/A | 0.0 | 0.0 | +0.00 |
| in rise to out rise | u6/A | u6/Z | 347.0 | 347.0 | +0.00 |
| in rise to out rise | u6/Z | out | 0.0 | 0.0 | +0.00 |
| in fall to out fall | in | u1/A | 0.0 | 0.0 | +0.00 |
| in fall to out fall | u1/A | u1/Y | 56.2 | 56.2 | -0.04 |
| in fall to out fall | u1/Y | u2/A | 0.2 | 0.2 | -0.03 |
| in fall to out fall | u2/A | u2/Y | 98.5 | 98.5 | -0.03 |
| in fall to out fall | u2/Y | u3/B | 0.3 | 0.4 | +0.10 |
| in fall to out fall | u3/B | u3/Y | 123.9 | 123.9 | +0.00 |
| in fall to out fall | u3/Y | u4/A1 | 0.2 | 0.1 | -0.10 |
| in fall to out fall | u4/A1 | u4/Y | 118.2 | 118.2 | +0.00 |
| in fall to out fall | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in fall to out fall | u5/A0 | u5/X | 341.7 | 341.7 | +0.00 |
| in fall to out fall | u5/X | u6/A | 0.2 | 0.2 | -0.00 |
| in fall to out fall | u6/A | u6/Z | 192.6 | 192.6 | +0.00 |
| in fall to out fall | u6/Z | out | 0.2 | 0.2 | +0.00 |

SDF read-back: 70 of 70 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## chain_tt at ff_100C_1v95

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| in rise to out rise | with SPEF | 536.9 | 543.9 | -1.3% |
| in rise to out rise | without SPEF | 325.4 | 328.1 | -0.8% |
| in fall to out fall | with SPEF | 449.0 | 458.1 | -2.0% |
| in fall to out fall | without SPEF | 294.2 | 296.2 | -0.7% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| in rise to out rise | with SPEF | u1/Y | 13.6 | 13.3 | +2.7% |
| in rise to out rise | with SPEF | u2/Y | 79.3 | 78.3 | +1.2% |
| in rise to out rise | with SPEF | u3/Y | 149.1 | 148.1 | +0.7% |
| in rise to out rise | with SPEF | u4/Y | 299.0 | 302.6 | -1.2% |
| in rise to out rise | with SPEF | u5/X | 410.4 | 416.6 | -1.5% |
| in rise to out rise | with SPEF | u6/Z | 536.7 | 543.8 | -1.3% |
| in rise to out rise | without SPEF | u1/Y | 9.8 | 9.3 | +5.8% |
| in rise to out rise | without SPEF | u2/Y | 41.2 | 39.0 | +5.8% |
| in rise to out rise | without SPEF | u3/Y | 81.0 | 77.9 | +4.0% |
| in rise to out rise | without SPEF | u4/Y | 155.3 | 154.2 | +0.7% |
| in rise to out rise | without SPEF | u5/X | 227.7 | 229.3 | -0.7% |
| in rise to out rise | without SPEF | u6/Z | 325.4 | 328.1 | -0.8% |
| in fall to out fall | with SPEF | u1/Y | 26.2 | 25.9 | +1.3% |
| in fall to out fall | with SPEF | u2/Y | 92.9 | 92.4 | +0.5% |
| in fall to out fall | with SPEF | u3/Y | 151.0 | 153.3 | -1.5% |
| in fall to out fall | with SPEF | u4/Y | 227.4 | 231.6 | -1.8% |
| in fall to out fall | with SPEF | u5/X | 357.2 | 365.5 | -2.3% |
| in fall to out fall | with SPEF | u6/Z | 448.8 | 457.9 | -2.0% |
| in fall to out fall | without SPEF | u1/Y | 20.6 | 20.0 | +2.9% |
| in fall to out fall | without SPEF | u2/Y | 52.9 | 51.8 | +2.0% |
| in fall to out fall | without SPEF | u3/Y | 84.8 | 85.6 | -0.9% |
| in fall to out fall | without SPEF | u4/Y | 126.4 | 127.9 | -1.2% |
| in fall to out fall | without SPEF | u5/X | 218.4 | 220.0 | -0.7% |
| in fall to out fall | without SPEF | u6/Z | 294.2 | 296.2 | -0.7% |

Worst stage error: 5.8% (u1/Y, in rise to out rise, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| in rise to out rise | 325.4 | 536.9 | 328.1 | 543.9 | +65.8% | 0.98 |
| in fall to out fall | 294.2 | 449.0 | 296.2 | 458.1 | +54.6% | 0.96 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| in rise to out rise | 536.9 | 536.9 | not run |
| in fall to out fall | 449.0 | 449.1 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| in rise to out rise | in | u1/A | 0.0 | 0.0 | +0.00 |
| in rise to out rise | u1/A | u1/Y | 13.6 | 13.6 | -0.02 |
| in rise to out rise | u1/Y | u2/A | 0.2 | 0.3 | +0.05 |
| in rise to out rise | u2/A | u2/Y | 65.4 | 65.4 | -0.04 |
| in rise to out rise | u2/Y | u3/B | 0.4 | 0.4 | -0.03 |
| in rise to out rise | u3/B | u3/Y | 69.4 | 69.4 | +0.04 |
| in rise to out rise | u3/Y | u4/A1 | 0.2 | 0.2 | +0.00 |
| in rise to out rise | u4/A1 | u4/Y | 149.7 | 149.7 | +0.00 |
| in rise to out rise | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in rise to out rise | u5/A0 | u5/X | 110.9 | 110.9 | +0.00 |
| in rise to out rise | u5/X | u6/A | 0.3 | 0.3 | +0.00 |
| in rise to out rise | u6/A | u6/Z | 126.0 | 126.0 | +0.00 |
| in rise to out rise | u6/Z | out | 0.2 | 0.2 | +0.00 |
| in fall to out fall | in | u1/A | 0.0 | 0.0 | +0.00 |
| in fall to out fall | u1/A | u1/Y | 26.2 | 26.2 | +0.00 |
| in fall to out fall | u1/Y | u2/A | 0.3 | 0.3 | +0.04 |
| in fall to out fall | u2/A | u2/Y | 66.4 | 66.4 | -0.04 |
| in fall to out fall | u2/Y | u3/B | 0.4 | 0.4 | -0.02 |
| in fall to out fall | u3/B | u3/Y | 57.7 | 57.7 | +0.02 |
| in fall to out fall | u3/Y | u4/A1 | 0.2 | 0.2 | +0.00 |
| in fall to out fall | u4/A1 | u4/Y | 76.2 | 76.2 | +0.00 |
| in fall to out fall | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in fall to out fall | u5/A0 | u5/X | 129.3 | 129.3 | +0.00 |
| in fall to out fall | u5/X | u6/A | 0.3 | 0.3 | +0.00 |
| in fall to out fall | u6/A | u6/Z | 91.3 | 91.4 | +0.10 |
| in fall to out fall | u6/Z | out | 0.2 | 0.2 | -0.00 |

SDF read-back: 70 of 70 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## select_tt at tt_025C_1v80

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| s rise to out_p rise | with SPEF | 322.4 | 324.2 | -0.6% |
| s rise to out_p rise | without SPEF | 206.4 | 206.9 | -0.2% |
| s fall to out_p fall | with SPEF | 300.5 | 300.8 | -0.1% |
| s fall to out_p fall | without SPEF | 232.4 | 229.6 | +1.2% |
| s rise to out_n fall | with SPEF | 281.4 | 281.6 | -0.1% |
| s rise to out_n fall | without SPEF | 221.2 | 218.5 | +1.2% |
| s fall to out_n rise | with SPEF | 354.1 | 355.7 | -0.5% |
| s fall to out_n rise | without SPEF | 248.1 | 248.5 | -0.2% |
| te rise to out_p rise | with SPEF | 193.9 | 194.1 | -0.1% |
| te rise to out_p rise | without SPEF | 133.2 | 133.4 | -0.2% |
| te rise to out_p fall | with SPEF | 76.0 | 75.9 | +0.0% |
| te rise to out_p fall | without SPEF | 54.0 | 54.0 | +0.0% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| s rise to out_p rise | with SPEF | u1/X | 116.3 | 115.4 | +0.7% |
| s rise to out_p rise | with SPEF | u3/Z | 322.1 | 324.0 | -0.6% |
| s rise to out_p rise | without SPEF | u1/X | 75.8 | 74.2 | +2.2% |
| s rise to out_p rise | without SPEF | u3/Z | 206.4 | 206.9 | -0.2% |
| s fall to out_p fall | with SPEF | u1/X | 169.1 | 167.6 | +0.9% |
| s fall to out_p fall | with SPEF | u3/Z | 300.3 | 300.5 | -0.1% |
| s fall to out_p fall | without SPEF | u1/X | 133.6 | 130.6 | +2.3% |
| s fall to out_p fall | without SPEF | u3/Z | 232.4 | 229.6 | +1.2% |
| s rise to out_n fall | with SPEF | u2/X | 151.8 | 150.7 | +0.8% |
| s rise to out_n fall | with SPEF | u4/Z | 281.1 | 281.3 | -0.1% |
| s rise to out_n fall | without SPEF | u2/X | 122.4 | 119.3 | +2.6% |
| s rise to out_n fall | without SPEF | u4/Z | 221.2 | 218.5 | +1.2% |
| s fall to out_n rise | with SPEF | u2/X | 150.2 | 149.4 | +0.6% |
| s fall to out_n rise | with SPEF | u4/Z | 353.8 | 355.5 | -0.5% |
| s fall to out_n rise | without SPEF | u2/X | 117.4 | 115.8 | +1.4% |
| s fall to out_n rise | without SPEF | u4/Z | 248.1 | 248.5 | -0.2% |
| te rise to out_p rise | with SPEF | u3/Z | 193.6 | 193.8 | -0.1% |
| te rise to out_p rise | without SPEF | u3/Z | 133.2 | 133.4 | -0.2% |
| te rise to out_p fall | with SPEF | u3/Z | 75.7 | 75.7 | +0.0% |
| te rise to out_p fall | without SPEF | u3/Z | 54.0 | 54.0 | +0.0% |

Worst stage error: 2.6% (u2/X, s rise to out_n fall, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| s rise to out_p rise | 206.4 | 322.4 | 206.9 | 324.2 | +56.7% | 0.99 |
| s fall to out_p fall | 232.4 | 300.5 | 229.6 | 300.8 | +31.0% | 0.96 |
| s rise to out_n fall | 221.2 | 281.4 | 218.5 | 281.6 | +28.9% | 0.95 |
| s fall to out_n rise | 248.1 | 354.1 | 248.5 | 355.7 | +43.1% | 0.99 |
| te rise to out_p rise | 133.2 | 193.9 | 133.4 | 194.1 | +45.5% | 1.00 |
| te rise to out_p fall | 54.0 | 76.0 | 54.0 | 75.9 | +40.7% | 1.00 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| s rise to out_p rise | 322.4 | 322.3 | not run |
| s fall to out_p fall | 300.5 | 300.5 | not run |
| s rise to out_n fall | 281.4 | 281.4 | not run |
| s fall to out_n rise | 354.1 | 354.0 | not run |
| te rise to out_p rise | 193.9 | 193.9 | not run |
| te rise to out_p fall | 76.0 | 76.0 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| s rise to out_p rise | s | u1/S | 0.0 | 0.0 | +0.00 |
| s rise to out_p rise | u1/S | u1/X | 116.3 | 116.3 | +0.00 |
| s rise to out_p rise | u1/X | u3/A | 0.4 | 0.3 | -0.10 |
| s rise to out_p rise | u3/A | u3/Z | 205.4 | 205.4 | +0.00 |
| s rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| s fall to out_p fall | s | u1/S | 0.0 | 0.0 | +0.00 |
| s fall to out_p fall | u1/S | u1/X | 169.1 | 169.1 | +0.00 |
| s fall to out_p fall | u1/X | u3/A | 0.3 | 0.3 | +0.00 |
| s fall to out_p fall | u3/A | u3/Z | 130.9 | 130.8 | -0.10 |
| s fall to out_p fall | u3/Z | out_p | 0.2 | 0.3 | +0.10 |
| s rise to out_n fall | s | u2/S | 0.0 | 0.0 | +0.00 |
| s rise to out_n fall | u2/S | u2/X | 151.8 | 151.8 | +0.00 |
| s rise to out_n fall | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s rise to out_n fall | u4/A | u4/Z | 129.1 | 129.1 | +0.00 |
| s rise to out_n fall | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| s fall to out_n rise | s | u2/S | 0.0 | 0.0 | +0.00 |
| s fall to out_n rise | u2/S | u2/X | 150.2 | 150.2 | +0.00 |
| s fall to out_n rise | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s fall to out_n rise | u4/A | u4/Z | 203.4 | 203.3 | -0.10 |
| s fall to out_n rise | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| te rise to out_p rise | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p rise | u3/TE | u3/Z | 193.6 | 193.6 | +0.00 |
| te rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| te rise to out_p fall | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p fall | u3/TE | u3/Z | 75.7 | 75.7 | +0.01 |
| te rise to out_p fall | u3/Z | out_p | 0.3 | 0.3 | +0.02 |

SDF read-back: 52 of 52 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## select_tt at ss_100C_1v60

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| s rise to out_p rise | with SPEF | 488.6 | 493.0 | -0.9% |
| s rise to out_p rise | without SPEF | 315.3 | 316.9 | -0.5% |
| s fall to out_p fall | with SPEF | 490.3 | 492.7 | -0.5% |
| s fall to out_p fall | without SPEF | 382.3 | 379.1 | +0.9% |
| s rise to out_n fall | with SPEF | 463.6 | 466.1 | -0.5% |
| s rise to out_n fall | without SPEF | 367.7 | 365.3 | +0.6% |
| s fall to out_n rise | with SPEF | 537.5 | 541.5 | -0.7% |
| s fall to out_n rise | without SPEF | 379.8 | 381.3 | -0.4% |
| te rise to out_p rise | with SPEF | 284.2 | 284.6 | -0.2% |
| te rise to out_p rise | without SPEF | 196.1 | 196.5 | -0.2% |
| te rise to out_p fall | with SPEF | 118.3 | 118.4 | -0.1% |
| te rise to out_p fall | without SPEF | 82.2 | 82.4 | -0.2% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| s rise to out_p rise | with SPEF | u1/X | 175.9 | 174.8 | +0.6% |
| s rise to out_p rise | with SPEF | u3/Z | 488.3 | 492.8 | -0.9% |
| s rise to out_p rise | without SPEF | u1/X | 117.7 | 115.5 | +1.9% |
| s rise to out_p rise | without SPEF | u3/Z | 315.3 | 316.9 | -0.5% |
| s fall to out_p fall | with SPEF | u1/X | 281.6 | 280.2 | +0.5% |
| s fall to out_p fall | with SPEF | u3/Z | 490.0 | 492.5 | -0.5% |
| s fall to out_p fall | without SPEF | u1/X | 227.3 | 223.0 | +1.9% |
| s fall to out_p fall | without SPEF | u3/Z | 382.3 | 379.0 | +0.9% |
| s rise to out_n fall | with SPEF | u2/X | 258.5 | 257.3 | +0.5% |
| s rise to out_n fall | with SPEF | u4/Z | 463.3 | 465.9 | -0.6% |
| s rise to out_n fall | without SPEF | u2/X | 212.7 | 209.2 | +1.7% |
| s rise to out_n fall | without SPEF | u4/Z | 367.7 | 365.3 | +0.6% |
| s fall to out_n rise | with SPEF | u2/X | 229.7 | 228.1 | +0.7% |
| s fall to out_n rise | with SPEF | u4/Z | 537.2 | 541.2 | -0.7% |
| s fall to out_n rise | without SPEF | u2/X | 182.2 | 179.7 | +1.4% |
| s fall to out_n rise | without SPEF | u4/Z | 379.8 | 381.3 | -0.4% |
| te rise to out_p rise | with SPEF | u3/Z | 283.9 | 284.3 | -0.2% |
| te rise to out_p rise | without SPEF | u3/Z | 196.1 | 196.5 | -0.2% |
| te rise to out_p fall | with SPEF | u3/Z | 118.0 | 118.1 | -0.1% |
| te rise to out_p fall | without SPEF | u3/Z | 82.2 | 82.4 | -0.2% |

Worst stage error: 1.9% (u1/X, s fall to out_p fall, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| s rise to out_p rise | 315.3 | 488.6 | 316.9 | 493.0 | +55.6% | 0.98 |
| s fall to out_p fall | 382.3 | 490.3 | 379.1 | 492.7 | +30.0% | 0.95 |
| s rise to out_n fall | 367.7 | 463.6 | 365.3 | 466.1 | +27.6% | 0.95 |
| s fall to out_n rise | 379.8 | 537.5 | 381.3 | 541.5 | +42.0% | 0.98 |
| te rise to out_p rise | 196.1 | 284.2 | 196.5 | 284.6 | +44.8% | 1.00 |
| te rise to out_p fall | 82.2 | 118.3 | 82.4 | 118.4 | +43.7% | 1.00 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| s rise to out_p rise | 488.6 | 488.5 | not run |
| s fall to out_p fall | 490.3 | 490.2 | not run |
| s rise to out_n fall | 463.6 | 463.6 | not run |
| s fall to out_n rise | 537.5 | 537.5 | not run |
| te rise to out_p rise | 284.2 | 284.2 | not run |
| te rise to out_p fall | 118.3 | 118.3 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| s rise to out_p rise | s | u1/S | 0.0 | 0.0 | +0.00 |
| s rise to out_p rise | u1/S | u1/X | 175.9 | 175.9 | +0.00 |
| s rise to out_p rise | u1/X | u3/A | 0.4 | 0.3 | -0.10 |
| s rise to out_p rise | u3/A | u3/Z | 312.0 | 312.0 | +0.00 |
| s rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | -0.00 |
| s fall to out_p fall | s | u1/S | 0.0 | 0.0 | +0.00 |
| s fall to out_p fall | u1/S | u1/X | 281.6 | 281.6 | +0.00 |
| s fall to out_p fall | u1/X | u3/A | 0.4 | 0.3 | -0.10 |
| s fall to out_p fall | u3/A | u3/Z | 208.0 | 208.0 | +0.00 |
| s fall to out_p fall | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| s rise to out_n fall | s | u2/S | 0.0 | 0.0 | +0.00 |
| s rise to out_n fall | u2/S | u2/X | 258.5 | 258.5 | +0.00 |
| s rise to out_n fall | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s rise to out_n fall | u4/A | u4/Z | 204.6 | 204.6 | +0.00 |
| s rise to out_n fall | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| s fall to out_n rise | s | u2/S | 0.0 | 0.0 | +0.00 |
| s fall to out_n rise | u2/S | u2/X | 229.7 | 229.7 | +0.00 |
| s fall to out_n rise | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s fall to out_n rise | u4/A | u4/Z | 307.3 | 307.3 | +0.00 |
| s fall to out_n rise | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| te rise to out_p rise | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p rise | u3/TE | u3/Z | 283.9 | 283.9 | +0.00 |
| te rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| te rise to out_p fall | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p fall | u3/TE | u3/Z | 118.0 | 118.0 | +0.00 |
| te rise to out_p fall | u3/Z | out_p | 0.3 | 0.3 | +0.00 |

SDF read-back: 52 of 52 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## select_tt at ff_n40C_1v95

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| s rise to out_p rise | with SPEF | 251.5 | 252.4 | -0.4% |
| s rise to out_p rise | without SPEF | 157.8 | 157.9 | -0.1% |
| s fall to out_p fall | with SPEF | 207.8 | 207.2 | +0.3% |
| s fall to out_p fall | without SPEF | 159.7 | 157.7 | +1.3% |
| s rise to out_n fall | with SPEF | 190.5 | 189.8 | +0.4% |
| s rise to out_n fall | without SPEF | 147.6 | 145.7 | +1.3% |
| s fall to out_n rise | with SPEF | 277.1 | 277.5 | -0.2% |
| s fall to out_n rise | without SPEF | 191.1 | 191.1 | +0.0% |
| te rise to out_p rise | with SPEF | 153.0 | 153.1 | -0.1% |
| te rise to out_p rise | without SPEF | 103.4 | 103.6 | -0.2% |
| te rise to out_p fall | with SPEF | 53.5 | 53.4 | +0.1% |
| te rise to out_p fall | without SPEF | 38.4 | 38.4 | -0.2% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| s rise to out_p rise | with SPEF | u1/X | 91.2 | 90.8 | +0.4% |
| s rise to out_p rise | with SPEF | u3/Z | 251.2 | 252.1 | -0.4% |
| s rise to out_p rise | without SPEF | u1/X | 56.0 | 55.0 | +1.9% |
| s rise to out_p rise | without SPEF | u3/Z | 157.8 | 157.9 | -0.1% |
| s fall to out_p fall | with SPEF | u1/X | 116.2 | 115.2 | +0.9% |
| s fall to out_p fall | with SPEF | u3/Z | 207.5 | 207.0 | +0.3% |
| s fall to out_p fall | without SPEF | u1/X | 90.6 | 88.5 | +2.4% |
| s fall to out_p fall | without SPEF | u3/Z | 159.7 | 157.7 | +1.3% |
| s rise to out_n fall | with SPEF | u2/X | 100.4 | 99.2 | +1.3% |
| s rise to out_n fall | with SPEF | u4/Z | 190.3 | 189.5 | +0.4% |
| s rise to out_n fall | without SPEF | u2/X | 78.5 | 76.1 | +3.1% |
| s rise to out_n fall | without SPEF | u4/Z | 147.6 | 145.7 | +1.3% |
| s fall to out_n rise | with SPEF | u2/X | 117.7 | 117.1 | +0.5% |
| s fall to out_n rise | with SPEF | u4/Z | 276.8 | 277.3 | -0.2% |
| s fall to out_n rise | without SPEF | u2/X | 89.2 | 88.0 | +1.4% |
| s fall to out_n rise | without SPEF | u4/Z | 191.1 | 191.1 | +0.0% |
| te rise to out_p rise | with SPEF | u3/Z | 152.7 | 152.9 | -0.1% |
| te rise to out_p rise | without SPEF | u3/Z | 103.4 | 103.6 | -0.2% |
| te rise to out_p fall | with SPEF | u3/Z | 53.2 | 53.2 | +0.1% |
| te rise to out_p fall | without SPEF | u3/Z | 38.4 | 38.4 | -0.2% |

Worst stage error: 3.1% (u2/X, s rise to out_n fall, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| s rise to out_p rise | 157.8 | 251.5 | 157.9 | 252.4 | +59.8% | 0.99 |
| s fall to out_p fall | 159.7 | 207.8 | 157.7 | 207.2 | +31.4% | 0.97 |
| s rise to out_n fall | 147.6 | 190.5 | 145.7 | 189.8 | +30.3% | 0.97 |
| s fall to out_n rise | 191.1 | 277.1 | 191.1 | 277.5 | +45.3% | 0.99 |
| te rise to out_p rise | 103.4 | 153.0 | 103.6 | 153.1 | +47.9% | 1.00 |
| te rise to out_p fall | 38.4 | 53.5 | 38.4 | 53.4 | +39.1% | 1.01 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| s rise to out_p rise | 251.5 | 251.4 | not run |
| s fall to out_p fall | 207.8 | 207.8 | not run |
| s rise to out_n fall | 190.5 | 190.5 | not run |
| s fall to out_n rise | 277.1 | 277.1 | not run |
| te rise to out_p rise | 153.0 | 153.0 | not run |
| te rise to out_p fall | 53.5 | 53.5 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| s rise to out_p rise | s | u1/S | 0.0 | 0.0 | +0.00 |
| s rise to out_p rise | u1/S | u1/X | 91.2 | 91.1 | -0.05 |
| s rise to out_p rise | u1/X | u3/A | 0.3 | 0.3 | -0.05 |
| s rise to out_p rise | u3/A | u3/Z | 159.7 | 159.7 | -0.00 |
| s rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| s fall to out_p fall | s | u1/S | 0.0 | 0.0 | +0.00 |
| s fall to out_p fall | u1/S | u1/X | 116.2 | 116.2 | +0.00 |
| s fall to out_p fall | u1/X | u3/A | 0.4 | 0.3 | -0.10 |
| s fall to out_p fall | u3/A | u3/Z | 90.9 | 91.0 | +0.10 |
| s fall to out_p fall | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| s rise to out_n fall | s | u2/S | 0.0 | 0.0 | +0.00 |
| s rise to out_n fall | u2/S | u2/X | 100.4 | 100.4 | +0.00 |
| s rise to out_n fall | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s rise to out_n fall | u4/A | u4/Z | 89.7 | 89.6 | -0.10 |
| s rise to out_n fall | u4/Z | out_n | 0.2 | 0.3 | +0.10 |
| s fall to out_n rise | s | u2/S | 0.0 | 0.0 | +0.00 |
| s fall to out_n rise | u2/S | u2/X | 117.7 | 117.7 | +0.00 |
| s fall to out_n rise | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s fall to out_n rise | u4/A | u4/Z | 158.9 | 158.9 | +0.00 |
| s fall to out_n rise | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| te rise to out_p rise | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p rise | u3/TE | u3/Z | 152.7 | 152.7 | +0.00 |
| te rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| te rise to out_p fall | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p fall | u3/TE | u3/Z | 53.2 | 53.2 | +0.00 |
| te rise to out_p fall | u3/Z | out_p | 0.3 | 0.3 | +0.02 |

SDF read-back: 52 of 52 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## select_tt at tt_100C_1v80

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| s rise to out_p rise | with SPEF | 306.0 | 307.7 | -0.6% |
| s rise to out_p rise | without SPEF | 199.7 | 200.1 | -0.2% |
| s fall to out_p fall | with SPEF | 303.0 | 303.1 | -0.0% |
| s fall to out_p fall | without SPEF | 229.0 | 226.3 | +1.2% |
| s rise to out_n fall | with SPEF | 286.5 | 286.7 | -0.1% |
| s rise to out_n fall | without SPEF | 220.9 | 218.4 | +1.2% |
| s fall to out_n rise | with SPEF | 334.6 | 336.2 | -0.5% |
| s fall to out_n rise | without SPEF | 237.5 | 237.9 | -0.2% |
| te rise to out_p rise | with SPEF | 180.6 | 180.7 | -0.1% |
| te rise to out_p rise | without SPEF | 125.8 | 125.9 | -0.1% |
| te rise to out_p fall | with SPEF | 82.7 | 82.6 | +0.0% |
| te rise to out_p fall | without SPEF | 57.8 | 57.8 | +0.0% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| s rise to out_p rise | with SPEF | u1/X | 115.1 | 114.1 | +0.8% |
| s rise to out_p rise | with SPEF | u3/Z | 305.7 | 307.4 | -0.6% |
| s rise to out_p rise | without SPEF | u1/X | 76.6 | 74.8 | +2.3% |
| s rise to out_p rise | without SPEF | u3/Z | 199.7 | 200.1 | -0.2% |
| s fall to out_p fall | with SPEF | u1/X | 165.5 | 164.0 | +0.9% |
| s fall to out_p fall | with SPEF | u3/Z | 302.8 | 302.9 | -0.0% |
| s fall to out_p fall | without SPEF | u1/X | 127.6 | 124.6 | +2.4% |
| s fall to out_p fall | without SPEF | u3/Z | 229.0 | 226.3 | +1.2% |
| s rise to out_n fall | with SPEF | u2/X | 150.9 | 149.8 | +0.8% |
| s rise to out_n fall | with SPEF | u4/Z | 286.2 | 286.4 | -0.1% |
| s rise to out_n fall | without SPEF | u2/X | 119.5 | 116.5 | +2.5% |
| s rise to out_n fall | without SPEF | u4/Z | 220.9 | 218.4 | +1.2% |
| s fall to out_n rise | with SPEF | u2/X | 145.6 | 144.8 | +0.6% |
| s fall to out_n rise | with SPEF | u4/Z | 334.3 | 335.9 | -0.5% |
| s fall to out_n rise | without SPEF | u2/X | 114.4 | 112.6 | +1.6% |
| s fall to out_n rise | without SPEF | u4/Z | 237.5 | 237.9 | -0.2% |
| te rise to out_p rise | with SPEF | u3/Z | 180.3 | 180.5 | -0.1% |
| te rise to out_p rise | without SPEF | u3/Z | 125.8 | 125.9 | -0.1% |
| te rise to out_p fall | with SPEF | u3/Z | 82.4 | 82.4 | +0.0% |
| te rise to out_p fall | without SPEF | u3/Z | 57.8 | 57.8 | +0.0% |

Worst stage error: 2.5% (u2/X, s rise to out_n fall, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| s rise to out_p rise | 199.7 | 306.0 | 200.1 | 307.7 | +53.8% | 0.99 |
| s fall to out_p fall | 229.0 | 303.0 | 226.3 | 303.1 | +34.0% | 0.96 |
| s rise to out_n fall | 220.9 | 286.5 | 218.4 | 286.7 | +31.3% | 0.96 |
| s fall to out_n rise | 237.5 | 334.6 | 237.9 | 336.2 | +41.3% | 0.99 |
| te rise to out_p rise | 125.8 | 180.6 | 125.9 | 180.7 | +43.5% | 1.00 |
| te rise to out_p fall | 57.8 | 82.7 | 57.8 | 82.6 | +43.1% | 1.00 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| s rise to out_p rise | 306.0 | 306.0 | not run |
| s fall to out_p fall | 303.0 | 303.0 | not run |
| s rise to out_n fall | 286.5 | 286.5 | not run |
| s fall to out_n rise | 334.6 | 334.6 | not run |
| te rise to out_p rise | 180.6 | 180.6 | not run |
| te rise to out_p fall | 82.7 | 82.7 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| s rise to out_p rise | s | u1/S | 0.0 | 0.0 | +0.00 |
| s rise to out_p rise | u1/S | u1/X | 115.1 | 115.1 | +0.00 |
| s rise to out_p rise | u1/X | u3/A | 0.3 | 0.3 | +0.00 |
| s rise to out_p rise | u3/A | u3/Z | 190.3 | 190.3 | +0.00 |
| s rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| s fall to out_p fall | s | u1/S | 0.0 | 0.0 | +0.00 |
| s fall to out_p fall | u1/S | u1/X | 165.5 | 165.5 | +0.00 |
| s fall to out_p fall | u1/X | u3/A | 0.4 | 0.3 | -0.10 |
| s fall to out_p fall | u3/A | u3/Z | 136.9 | 136.9 | +0.00 |
| s fall to out_p fall | u3/Z | out_p | 0.2 | 0.3 | +0.10 |
| s rise to out_n fall | s | u2/S | 0.0 | 0.0 | +0.00 |
| s rise to out_n fall | u2/S | u2/X | 150.9 | 150.9 | +0.00 |
| s rise to out_n fall | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s rise to out_n fall | u4/A | u4/Z | 135.1 | 135.1 | +0.00 |
| s rise to out_n fall | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| s fall to out_n rise | s | u2/S | 0.0 | 0.0 | +0.00 |
| s fall to out_n rise | u2/S | u2/X | 145.6 | 145.6 | +0.00 |
| s fall to out_n rise | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s fall to out_n rise | u4/A | u4/Z | 188.5 | 188.5 | +0.00 |
| s fall to out_n rise | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| te rise to out_p rise | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p rise | u3/TE | u3/Z | 180.3 | 180.3 | +0.00 |
| te rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| te rise to out_p fall | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p fall | u3/TE | u3/Z | 82.4 | 82.4 | +0.00 |
| te rise to out_p fall | u3/Z | out_p | 0.3 | 0.3 | +0.02 |

SDF read-back: 52 of 52 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## select_tt at ss_n40C_1v60

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| s rise to out_p rise | with SPEF | 609.6 | 614.5 | -0.8% |
| s rise to out_p rise | without SPEF | 371.9 | 372.8 | -0.2% |
| s fall to out_p fall | with SPEF | 519.6 | 523.7 | -0.8% |
| s fall to out_p fall | without SPEF | 428.8 | 426.5 | +0.5% |
| s rise to out_n fall | with SPEF | 486.6 | 490.2 | -0.7% |
| s rise to out_n fall | without SPEF | 405.7 | 404.5 | +0.3% |
| s fall to out_n rise | with SPEF | 668.1 | 672.4 | -0.6% |
| s fall to out_n rise | without SPEF | 451.9 | 452.7 | -0.2% |
| te rise to out_p rise | with SPEF | 373.6 | 374.0 | -0.1% |
| te rise to out_p rise | without SPEF | 248.2 | 248.6 | -0.2% |
| te rise to out_p fall | with SPEF | 100.6 | 100.7 | -0.1% |
| te rise to out_p fall | without SPEF | 72.1 | 72.2 | -0.1% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| s rise to out_p rise | with SPEF | u1/X | 191.6 | 190.0 | +0.8% |
| s rise to out_p rise | with SPEF | u3/Z | 609.3 | 614.2 | -0.8% |
| s rise to out_p rise | without SPEF | u1/X | 117.5 | 115.2 | +2.0% |
| s rise to out_p rise | without SPEF | u3/Z | 371.9 | 372.8 | -0.2% |
| s fall to out_p fall | with SPEF | u1/X | 309.0 | 308.9 | +0.0% |
| s fall to out_p fall | with SPEF | u3/Z | 519.4 | 523.4 | -0.8% |
| s fall to out_p fall | without SPEF | u1/X | 263.4 | 259.5 | +1.5% |
| s fall to out_p fall | without SPEF | u3/Z | 428.8 | 426.5 | +0.5% |
| s rise to out_n fall | with SPEF | u2/X | 279.1 | 279.2 | -0.0% |
| s rise to out_n fall | with SPEF | u4/Z | 486.3 | 489.9 | -0.7% |
| s rise to out_n fall | without SPEF | u2/X | 240.2 | 237.4 | +1.2% |
| s rise to out_n fall | without SPEF | u4/Z | 405.7 | 404.5 | +0.3% |
| s fall to out_n rise | with SPEF | u2/X | 257.1 | 255.0 | +0.8% |
| s fall to out_n rise | with SPEF | u4/Z | 667.8 | 672.1 | -0.6% |
| s fall to out_n rise | without SPEF | u2/X | 197.5 | 194.9 | +1.3% |
| s fall to out_n rise | without SPEF | u4/Z | 451.9 | 452.7 | -0.2% |
| te rise to out_p rise | with SPEF | u3/Z | 373.3 | 373.7 | -0.1% |
| te rise to out_p rise | without SPEF | u3/Z | 248.2 | 248.6 | -0.2% |
| te rise to out_p fall | with SPEF | u3/Z | 100.4 | 100.5 | -0.0% |
| te rise to out_p fall | without SPEF | u3/Z | 72.1 | 72.2 | -0.1% |

Worst stage error: 2.0% (u1/X, s rise to out_p rise, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| s rise to out_p rise | 371.9 | 609.6 | 372.8 | 614.5 | +64.8% | 0.98 |
| s fall to out_p fall | 428.8 | 519.6 | 426.5 | 523.7 | +22.8% | 0.93 |
| s rise to out_n fall | 405.7 | 486.6 | 404.5 | 490.2 | +21.2% | 0.94 |
| s fall to out_n rise | 451.9 | 668.1 | 452.7 | 672.4 | +48.5% | 0.98 |
| te rise to out_p rise | 248.2 | 373.6 | 248.6 | 374.0 | +50.4% | 1.00 |
| te rise to out_p fall | 72.1 | 100.6 | 72.2 | 100.7 | +39.5% | 1.00 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| s rise to out_p rise | 609.6 | 609.6 | not run |
| s fall to out_p fall | 519.6 | 519.7 | not run |
| s rise to out_n fall | 486.6 | 486.6 | not run |
| s fall to out_n rise | 668.1 | 668.2 | not run |
| te rise to out_p rise | 373.6 | 373.6 | not run |
| te rise to out_p fall | 100.6 | 100.7 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| s rise to out_p rise | s | u1/S | 0.0 | 0.0 | +0.00 |
| s rise to out_p rise | u1/S | u1/X | 191.6 | 191.6 | +0.00 |
| s rise to out_p rise | u1/X | u3/A | 0.3 | 0.3 | +0.00 |
| s rise to out_p rise | u3/A | u3/Z | 417.4 | 417.4 | +0.00 |
| s rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| s fall to out_p fall | s | u1/S | 0.0 | 0.0 | +0.00 |
| s fall to out_p fall | u1/S | u1/X | 309.0 | 309.0 | +0.00 |
| s fall to out_p fall | u1/X | u3/A | 0.3 | 0.3 | +0.00 |
| s fall to out_p fall | u3/A | u3/Z | 210.1 | 210.1 | +0.00 |
| s fall to out_p fall | u3/Z | out_p | 0.2 | 0.3 | +0.10 |
| s rise to out_n fall | s | u2/S | 0.0 | 0.0 | +0.00 |
| s rise to out_n fall | u2/S | u2/X | 279.1 | 279.1 | +0.00 |
| s rise to out_n fall | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s rise to out_n fall | u4/A | u4/Z | 207.0 | 207.0 | +0.00 |
| s rise to out_n fall | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| s fall to out_n rise | s | u2/S | 0.0 | 0.0 | +0.00 |
| s fall to out_n rise | u2/S | u2/X | 257.1 | 257.1 | +0.00 |
| s fall to out_n rise | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s fall to out_n rise | u4/A | u4/Z | 410.5 | 410.6 | +0.10 |
| s fall to out_n rise | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| te rise to out_p rise | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p rise | u3/TE | u3/Z | 373.3 | 373.3 | +0.00 |
| te rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| te rise to out_p fall | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p fall | u3/TE | u3/Z | 100.4 | 100.4 | +0.00 |
| te rise to out_p fall | u3/Z | out_p | 0.2 | 0.3 | +0.10 |

SDF read-back: 52 of 52 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.

## select_tt at ff_100C_1v95

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| s rise to out_p rise | with SPEF | 244.9 | 245.4 | -0.2% |
| s rise to out_p rise | without SPEF | 157.1 | 156.8 | +0.2% |
| s fall to out_p fall | with SPEF | 218.7 | 218.2 | +0.2% |
| s fall to out_p fall | without SPEF | 163.3 | 161.5 | +1.1% |
| s rise to out_n fall | with SPEF | 205.2 | 204.6 | +0.3% |
| s rise to out_n fall | without SPEF | 155.8 | 154.1 | +1.1% |
| s fall to out_n rise | with SPEF | 266.4 | 266.6 | -0.1% |
| s fall to out_n rise | without SPEF | 186.1 | 185.8 | +0.2% |
| te rise to out_p rise | with SPEF | 144.5 | 144.6 | -0.1% |
| te rise to out_p rise | without SPEF | 99.8 | 100.0 | -0.2% |
| te rise to out_p fall | with SPEF | 62.7 | 62.6 | +0.1% |
| te rise to out_p fall | without SPEF | 43.6 | 43.7 | -0.1% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| s rise to out_p rise | with SPEF | u1/X | 94.9 | 94.3 | +0.7% |
| s rise to out_p rise | with SPEF | u3/Z | 244.6 | 245.1 | -0.2% |
| s rise to out_p rise | without SPEF | u1/X | 59.4 | 58.1 | +2.4% |
| s rise to out_p rise | without SPEF | u3/Z | 157.1 | 156.8 | +0.2% |
| s fall to out_p fall | with SPEF | u1/X | 116.0 | 114.9 | +1.0% |
| s fall to out_p fall | with SPEF | u3/Z | 218.4 | 217.9 | +0.2% |
| s fall to out_p fall | without SPEF | u1/X | 87.6 | 85.6 | +2.3% |
| s fall to out_p fall | without SPEF | u3/Z | 163.3 | 161.5 | +1.1% |
| s rise to out_n fall | with SPEF | u2/X | 104.0 | 102.8 | +1.2% |
| s rise to out_n fall | with SPEF | u4/Z | 205.0 | 204.3 | +0.3% |
| s rise to out_n fall | without SPEF | u2/X | 80.1 | 78.0 | +2.7% |
| s rise to out_n fall | without SPEF | u4/Z | 155.8 | 154.1 | +1.1% |
| s fall to out_n rise | with SPEF | u2/X | 117.2 | 116.5 | +0.6% |
| s fall to out_n rise | with SPEF | u4/Z | 266.1 | 266.3 | -0.1% |
| s fall to out_n rise | without SPEF | u2/X | 88.5 | 87.0 | +1.7% |
| s fall to out_n rise | without SPEF | u4/Z | 186.1 | 185.8 | +0.2% |
| te rise to out_p rise | with SPEF | u3/Z | 144.2 | 144.3 | -0.1% |
| te rise to out_p rise | without SPEF | u3/Z | 99.8 | 100.0 | -0.1% |
| te rise to out_p fall | with SPEF | u3/Z | 62.4 | 62.4 | +0.1% |
| te rise to out_p fall | without SPEF | u3/Z | 43.6 | 43.7 | -0.1% |

Worst stage error: 2.7% (u2/X, s rise to out_n fall, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| s rise to out_p rise | 157.1 | 244.9 | 156.8 | 245.4 | +56.5% | 0.99 |
| s fall to out_p fall | 163.3 | 218.7 | 161.5 | 218.2 | +35.1% | 0.98 |
| s rise to out_n fall | 155.8 | 205.2 | 154.1 | 204.6 | +32.8% | 0.98 |
| s fall to out_n rise | 186.1 | 266.4 | 185.8 | 266.6 | +43.5% | 0.99 |
| te rise to out_p rise | 99.8 | 144.5 | 100.0 | 144.6 | +44.7% | 1.00 |
| te rise to out_p fall | 43.6 | 62.7 | 43.7 | 62.6 | +43.4% | 1.00 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| s rise to out_p rise | 244.9 | 245.0 | not run |
| s fall to out_p fall | 218.7 | 218.8 | not run |
| s rise to out_n fall | 205.2 | 205.2 | not run |
| s fall to out_n rise | 266.4 | 266.4 | not run |
| te rise to out_p rise | 144.5 | 144.5 | not run |
| te rise to out_p fall | 62.7 | 62.7 | not run |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| s rise to out_p rise | s | u1/S | 0.0 | 0.0 | +0.00 |
| s rise to out_p rise | u1/S | u1/X | 94.9 | 94.9 | +0.03 |
| s rise to out_p rise | u1/X | u3/A | 0.3 | 0.4 | +0.05 |
| s rise to out_p rise | u3/A | u3/Z | 149.4 | 149.4 | +0.02 |
| s rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| s fall to out_p fall | s | u1/S | 0.0 | 0.0 | +0.00 |
| s fall to out_p fall | u1/S | u1/X | 116.0 | 116.0 | +0.00 |
| s fall to out_p fall | u1/X | u3/A | 0.3 | 0.4 | +0.10 |
| s fall to out_p fall | u3/A | u3/Z | 102.1 | 102.1 | +0.00 |
| s fall to out_p fall | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| s rise to out_n fall | s | u2/S | 0.0 | 0.0 | +0.00 |
| s rise to out_n fall | u2/S | u2/X | 104.0 | 104.0 | +0.00 |
| s rise to out_n fall | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s rise to out_n fall | u4/A | u4/Z | 100.8 | 100.7 | -0.10 |
| s rise to out_n fall | u4/Z | out_n | 0.2 | 0.3 | +0.10 |
| s fall to out_n rise | s | u2/S | 0.0 | 0.0 | +0.00 |
| s fall to out_n rise | u2/S | u2/X | 117.2 | 117.2 | +0.00 |
| s fall to out_n rise | u2/X | u4/A | 0.2 | 0.2 | +0.00 |
| s fall to out_n rise | u4/A | u4/Z | 148.7 | 148.7 | +0.00 |
| s fall to out_n rise | u4/Z | out_n | 0.3 | 0.3 | +0.00 |
| te rise to out_p rise | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p rise | u3/TE | u3/Z | 144.2 | 144.2 | +0.00 |
| te rise to out_p rise | u3/Z | out_p | 0.3 | 0.3 | +0.00 |
| te rise to out_p fall | te | u3/TE | 0.0 | 0.0 | +0.00 |
| te rise to out_p fall | u3/TE | u3/Z | 62.4 | 62.4 | +0.00 |
| te rise to out_p fall | u3/Z | out_p | 0.3 | 0.3 | +0.02 |

SDF read-back: 52 of 52 edges that OpenSTA reports agree within 1 ps; read_sdf annotated every arc.
