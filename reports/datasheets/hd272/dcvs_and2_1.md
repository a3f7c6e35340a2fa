# fustr_hd__dcvs_and2_1

Function: `X = A & B, X_N = !X (evaluate: CLK=1)`; area 17.517 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_and2_1_layout.png) | ![schematic](img/dcvs_and2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 0.59 |
| A_N | 0.63 |
| B | 0.68 |
| B_N | 0.78 |
| CLK | 2.65 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 229.0 | 114.8 | 10.8 |
| CLK -> X | fall | 199.1 | 61.7 | 23.4 |
| CLK -> X_N | rise | 212.3 | 112.6 | 14.3 |
| CLK -> X_N | fall | 233.9 | 67.3 | 26.0 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_and2_1 | tt | X | 229.0 | 199.1 | rise -23.8 / 557.4, fall -19.4 / 595.7 | — | — | rise -81.6 / -484.6, fall -61.4 / -472.2 | 173.3 | 78.9 | 0.005 / 0.001 / 0.000 |
| dcvs_and2_1 | tt | X_N | 212.3 | 233.9 | rise -23.8 / 557.4, fall -19.4 / 595.7 | — | — | rise -81.6 / -484.6, fall -61.4 / -472.2 | 173.3 | 78.9 | 0.004 / 0.001 / 0.000 |
| dcvs_and2_1 | ss | X | 576.4 | 283.3 | rise -55.3 / 431.7, fall -42.1 / 461.3 | — | — | rise -230.3 / -1380.3, fall -138.6 / -1276.1 | 469.5 | 102.2 | 0.011 / 0.000 / 0.000 |
| dcvs_and2_1 | ss | X_N | 423.8 | 337.9 | rise -55.3 / 431.7, fall -42.1 / 461.3 | — | — | rise -230.3 / -1380.3, fall -138.6 / -1276.1 | 469.5 | 102.2 | 0.009 / 0.000 / 0.000 |
| dcvs_and2_1 | ff | X | 153.1 | 148.8 | rise -12.4 / 851.2, fall -10.0 / 954.7 | — | — | rise -50.3 / -265.9, fall -36.9 / -265.8 | 114.7 | 55.4 | 0.003 / 0.001 / 0.000 |
| dcvs_and2_1 | ff | X_N | 145.6 | 172.6 | rise -12.4 / 851.2, fall -10.0 / 954.7 | — | — | rise -50.3 / -265.9, fall -36.9 / -265.8 | 114.7 | 55.4 | 0.002 / 0.001 / 0.000 |

Leakage (nW): !CLK 0.039, CLK & !A & !B 0.043, CLK & !A & B 0.081, CLK & A & !B 0.043, CLK & A & B 0.046

Clock cost: CLK pin 2.63 fF (footer 1.18 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 54.5 fJ

Evaluate delay 261.1 ps, precharge delay 218.2 ps (function bench, 5 fF, kit clock driver).

