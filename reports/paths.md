# Timed paths

Made by `make paths` (or `make check`) at tt_025C_1v80, ss_100C_1v60. Each OpenSTA path delay, input 50% to output 50%, against the ngspice run of the same wiring, bound 10%.

## chain_hot at ss_100C_1v60

| run | wiring | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| in rise to out rise | with SPEF | 515.3 | 527.4 | -2.3% |
| in rise to out rise | without SPEF | 320.3 | 325.5 | -1.6% |
| in fall to out fall | with SPEF | 469.6 | 489.8 | -4.1% |
| in fall to out fall | without SPEF | 289.2 | 298.1 | -3.0% |

Arrival at each stage output, from the input's crossing (not gated):

| run | wiring | stage | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| in rise to out rise | with SPEF | u1/Y | 137.2 | 133.9 | +2.4% |
| in rise to out rise | with SPEF | u2/Y | 255.4 | 260.3 | -1.9% |
| in rise to out rise | with SPEF | u3/Z | 515.1 | 527.2 | -2.3% |
| in rise to out rise | without SPEF | u1/Y | 70.1 | 66.0 | +6.2% |
| in rise to out rise | without SPEF | u2/Y | 124.1 | 124.1 | +0.0% |
| in rise to out rise | without SPEF | u3/Z | 320.3 | 325.5 | -1.6% |
| in fall to out fall | with SPEF | u1/Y | 119.1 | 116.7 | +2.0% |
| in fall to out fall | with SPEF | u2/Y | 265.5 | 268.1 | -1.0% |
| in fall to out fall | with SPEF | u3/Z | 469.5 | 489.6 | -4.1% |
| in fall to out fall | without SPEF | u1/Y | 66.2 | 62.9 | +5.1% |
| in fall to out fall | without SPEF | u2/Y | 136.1 | 132.6 | +2.7% |
| in fall to out fall | without SPEF | u3/Z | 289.2 | 298.1 | -3.0% |

Worst stage error: 6.2% (u1/Y, in rise to out rise, without SPEF).

| run | OpenSTA without SPEF ps | OpenSTA with SPEF ps | ngspice without wires ps | ngspice with wires ps | ngspice move | OpenSTA share |
|---|---|---|---|---|---|---|
| in rise to out rise | 320.3 | 515.3 | 325.5 | 527.4 | +62.0% | 0.97 |
| in fall to out fall | 289.2 | 469.6 | 298.1 | 489.8 | +64.3% | 0.94 |

| run | Liberty with SPEF ps | from SDF ps | iverilog ps |
|---|---|---|---|
| in rise to out rise | 515.3 | 515.4 | 515.4 |
| in fall to out fall | 469.6 | 469.7 | 469.7 |

Each step of each run's path, from the SDF and from Liberty with SPEF:

| run | from | to | Liberty ps | from SDF ps | difference ps |
|---|---|---|---|---|---|
| in rise to out rise | in | u1/A | 0.0 | 0.0 | +0.00 |
| in rise to out rise | u1/A | u1/Y | 137.2 | 137.2 | +0.00 |
| in rise to out rise | u1/Y | u2/B | 0.4 | 0.4 | +0.00 |
| in rise to out rise | u2/B | u2/Y | 117.8 | 117.8 | +0.00 |
| in rise to out rise | u2/Y | u3/A | 0.2 | 0.2 | +0.00 |
| in rise to out rise | u3/A | u3/Z | 259.5 | 259.6 | +0.10 |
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
| in rise to out rise | with SPEF | u1/Y | 19.7 | 19.2 | +2.3% |
| in rise to out rise | with SPEF | u2/Y | 94.1 | 93.2 | +0.9% |
| in rise to out rise | with SPEF | u3/Y | 179.5 | 180.1 | -0.4% |
| in rise to out rise | with SPEF | u4/Y | 381.1 | 388.9 | -2.0% |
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
| in fall to out fall | with SPEF | u3/Y | 190.5 | 196.7 | -3.2% |
| in fall to out fall | with SPEF | u4/Y | 280.5 | 290.6 | -3.5% |
| in fall to out fall | with SPEF | u5/X | 467.4 | 485.1 | -3.6% |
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
| in rise to out rise | u2/A | u2/Y | 74.1 | 74.1 | -0.04 |
| in rise to out rise | u2/Y | u3/B | 0.4 | 0.4 | -0.01 |
| in rise to out rise | u3/B | u3/Y | 85.0 | 85.0 | -0.03 |
| in rise to out rise | u3/Y | u4/A1 | 0.1 | 0.2 | +0.10 |
| in rise to out rise | u4/A1 | u4/Y | 201.5 | 201.5 | +0.00 |
| in rise to out rise | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in rise to out rise | u5/A0 | u5/X | 157.2 | 157.1 | -0.10 |
| in rise to out rise | u5/X | u6/A | 0.2 | 0.2 | +0.00 |
| in rise to out rise | u6/A | u6/Z | 172.7 | 172.7 | +0.00 |
| in rise to out rise | u6/Z | out | 0.2 | 0.2 | +0.00 |
| in fall to out fall | in | u1/A | 0.0 | 0.0 | +0.00 |
| in fall to out fall | u1/A | u1/Y | 36.5 | 36.5 | -0.03 |
| in fall to out fall | u1/Y | u2/A | 0.2 | 0.2 | -0.05 |
| in fall to out fall | u2/A | u2/Y | 75.9 | 75.9 | -0.02 |
| in fall to out fall | u2/Y | u3/B | 0.4 | 0.4 | -0.00 |
| in fall to out fall | u3/B | u3/Y | 77.4 | 77.4 | +0.00 |
| in fall to out fall | u3/Y | u4/A1 | 0.2 | 0.2 | -0.00 |
| in fall to out fall | u4/A1 | u4/Y | 89.8 | 89.8 | -0.00 |
| in fall to out fall | u4/Y | u5/A0 | 0.5 | 0.5 | +0.00 |
| in fall to out fall | u5/A0 | u5/X | 186.4 | 186.5 | +0.10 |
| in fall to out fall | u5/X | u6/A | 0.3 | 0.2 | -0.10 |
| in fall to out fall | u6/A | u6/Z | 118.3 | 118.3 | +0.00 |
| in fall to out fall | u6/Z | out | 0.2 | 0.2 | +0.00 |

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
| s fall to out_p fall | 300.5 | 300.6 | not run |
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
| s fall to out_p fall | u3/A | u3/Z | 130.9 | 130.9 | +0.00 |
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
