# fustr_hd__dcvs_and2_1

Function: `X = A & B, X_N = !X (evaluate: CLK=1)`; area 17.517 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dcvs_and2_1_layout.png) | ![schematic](img/dcvs_and2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 0.600 | CLK low, B=0, A rising, A_N falling with it (precharge) | 0.600 | CLK low, B=0, A falling, A_N rising with it (precharge) | 0.600 | precharge, complement held: rise 0.591, fall 0.591; precharge, complement switching: rise 0.600, fall 0.600 |
| A_N | 0.656 | CLK low, B=0, A_N rising, A falling with it (precharge) | 0.655 | CLK low, B=1, A_N falling, A rising with it (precharge) | 0.655 | precharge, complement held: rise 0.646, fall 0.646; precharge, complement switching: rise 0.656, fall 0.655 |
| B | 0.817 | CLK low, A=1, B rising, B_N falling with it (precharge) | 0.817 | CLK low, A=1, B falling, B_N rising with it (precharge) | 0.817 | precharge, complement held: rise 0.685, fall 0.685; precharge, complement switching: rise 0.817, fall 0.817 |
| B_N | 0.938 | CLK low, A=1, B_N rising, B falling with it (precharge) | 0.938 | CLK low, A=1, B_N falling, B rising with it (precharge) | 0.938 | precharge, complement held: rise 0.805, fall 0.806; precharge, complement switching: rise 0.938, fall 0.938 |
| CLK | 2.710 | A=1 B=1, CLK rising (evaluate, X rises) | 2.674 | A=1 B=1, CLK falling (precharge, X falls) | 2.692 | evaluating vector: rise 2.710, fall 2.674 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 258.0 | 128.6 | 11.0 |
| CLK -> X | fall | 213.3 | 68.9 | 23.4 |
| CLK -> X_N | rise | 239.1 | 126.6 | 14.5 |
| CLK -> X_N | fall | 251.8 | 74.7 | 26.0 |
| A -> X_N when B_N | rise | 290.5 | 133.7 | 17.7 |
| A -> X when B | rise | 255.1 | 128.6 | 13.8 |
| A_N -> X_N when B_N | rise | 236.3 | 126.5 | 17.1 |
| A_N -> X_N when B | rise | 217.7 | 122.3 | 15.9 |
| B -> X when A | rise | 242.3 | 128.5 | 13.6 |
| B_N -> X_N when A | rise | 275.4 | 133.6 | 16.7 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_and2_1 | tt | X | 258.0 | 213.3 | rise -27.7 / 526.9, fall -23.9 / 552.5 | — | — | rise -92.6 / -542.9, fall -69.8 / -493.6 | 192.9 | 101.5 | 0.007 / 0.002 / 0.001 |
| dcvs_and2_1 | tt | X_N | 239.1 | 251.8 | rise -27.7 / 526.9, fall -23.9 / 552.5 | — | — | rise -92.6 / -542.9, fall -69.8 / -493.6 | 192.9 | 101.5 | 0.005 / 0.001 / 0.001 |
| dcvs_and2_1 | ss | X | 633.2 | 299.6 | rise -60.9 / 405.6, fall -47.1 / 438.8 | — | — | rise -244.6 / -1380.7, fall -146.9 / -1276.1 | 515.8 | 102.5 | 0.015 / 0.000 / 0.000 |
| dcvs_and2_1 | ss | X_N | 470.4 | 358.5 | rise -60.9 / 405.6, fall -47.1 / 438.8 | — | — | rise -244.6 / -1380.7, fall -146.9 / -1276.1 | 515.8 | 102.5 | 0.011 / 0.000 / 0.000 |
| dcvs_and2_1 | ff | X | 178.3 | 161.3 | rise -15.9 / 700.7, fall -13.8 / 818.9 | — | — | rise -55.3 / -266.2, fall -46.2 / -265.8 | 132.2 | 78.6 | 0.005 / 0.002 / 0.001 |
| dcvs_and2_1 | ff | X_N | 168.7 | 188.2 | rise -15.9 / 700.7, fall -13.8 / 818.9 | — | — | rise -55.3 / -266.2, fall -46.2 / -265.8 | 132.2 | 78.6 | 0.004 / 0.001 / 0.001 |

Leakage (nW): !CLK 0.038, CLK & !A & !B 0.043, CLK & !A & B 0.050, CLK & A & !B 0.043, CLK & A & B 0.046

Clock cost: CLK pin 2.63 fF (footer 1.18 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 54.7 fJ

Evaluate delay 295.8 ps, precharge delay 237.5 ps (function bench, 5 fF, kit clock driver).

