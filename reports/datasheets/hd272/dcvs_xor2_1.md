# fustr_hd__dcvs_xor2_1

Function: `X = A ^ B, X_N = !X (evaluate: CLK=1)`; area 21.270 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dcvs_xor2_1_layout.png) | ![schematic](img/dcvs_xor2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 1.620 | CLK low, B=0, A rising, A_N falling with it (precharge) | 1.620 | CLK low, B=0, A falling, A_N rising with it (precharge) | 1.620 | precharge, complement held: rise 1.364, fall 1.364; precharge, complement switching: rise 1.620, fall 1.620 |
| A_N | 1.727 | CLK low, B=1, A_N rising, A falling with it (precharge) | 1.727 | CLK low, B=0, A_N falling, A rising with it (precharge) | 1.727 | precharge, complement held: rise 1.471, fall 1.471; precharge, complement switching: rise 1.727, fall 1.727 |
| B | 0.607 | CLK low, A=0, B rising, B_N falling with it (precharge) | 0.608 | CLK low, A=1, B falling, B_N rising with it (precharge) | 0.607 | precharge, complement held: rise 0.598, fall 0.598; precharge, complement switching: rise 0.607, fall 0.608 |
| B_N | 0.657 | CLK low, A=0, B_N rising, B falling with it (precharge) | 0.657 | CLK low, A=0, B_N falling, B rising with it (precharge) | 0.657 | precharge, complement held: rise 0.647, fall 0.647; precharge, complement switching: rise 0.657, fall 0.657 |
| CLK | 2.727 | A=1 B=0, CLK rising (evaluate, X rises) | 2.686 | A=1 B=0, CLK falling (precharge, X falls) | 2.707 | evaluating vector: rise 2.727, fall 2.686 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 264.1 | 129.5 | 10.7 |
| CLK -> X | fall | 216.2 | 69.9 | 24.6 |
| CLK -> X_N | rise | 294.2 | 134.1 | 14.9 |
| CLK -> X_N | fall | 244.4 | 74.5 | 25.8 |
| A -> X when B_N | rise | 251.6 | 131.8 | 15.8 |
| A -> X_N when B | rise | 272.5 | 133.6 | 20.8 |
| A_N -> X_N when B_N | rise | 264.8 | 133.8 | 16.9 |
| A_N -> X when B | rise | 253.9 | 129.8 | 17.2 |
| B -> X when A_N | rise | 260.8 | 129.3 | 13.5 |
| B -> X_N when A | rise | 281.6 | 132.9 | 16.8 |
| B_N -> X_N when A_N | rise | 291.1 | 134.0 | 17.5 |
| B_N -> X when A | rise | 277.4 | 131.7 | 15.6 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_xor2_1 | tt | X | 264.1 | 216.2 | rise -59.2 / 608.0, fall -63.2 / 611.7 | — | — | rise -75.6 / -570.4, fall -88.3 / -573.7 | 196.7 | 125.3 | 0.007 / 0.002 / 0.001 |
| dcvs_xor2_1 | tt | X_N | 294.2 | 244.4 | rise -59.2 / 608.0, fall -63.2 / 611.7 | — | — | rise -75.6 / -570.4, fall -88.3 / -573.7 | 196.7 | 125.3 | 0.006 / 0.001 / 0.001 |
| dcvs_xor2_1 | ss | X | 650.4 | 304.8 | rise -119.4 / 433.5, fall -123.8 / 418.1 | — | — | rise -219.0 / -1486.2, fall -254.4 / -1506.8 | 531.2 | 149.1 | 0.015 / 0.001 / 0.000 |
| dcvs_xor2_1 | ss | X_N | 726.6 | 343.7 | rise -119.4 / 433.5, fall -123.8 / 418.1 | — | — | rise -219.0 / -1486.2, fall -254.4 / -1506.8 | 531.2 | 149.1 | 0.012 / 0.000 / 0.000 |
| dcvs_xor2_1 | ff | X | 181.8 | 163.2 | rise -38.1 / 742.1, fall -37.7 / 752.4 | — | — | rise -47.9 / -367.4, fall -53.8 / -367.4 | 137.3 | 101.2 | 0.004 / 0.001 / 0.001 |
| dcvs_xor2_1 | ff | X_N | 202.4 | 184.4 | rise -38.1 / 742.1, fall -37.7 / 752.4 | — | — | rise -47.9 / -367.4, fall -53.8 / -367.4 | 137.3 | 101.2 | 0.004 / 0.001 / 0.001 |

Leakage (nW): !CLK 0.049, CLK & !A & !B 0.053, CLK & !A & B 0.053, CLK & A & !B 0.053, CLK & A & B 0.053

Clock cost: CLK pin 2.62 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 55.6 fJ

Evaluate delay 297.9 ps, precharge delay 230.0 ps (function bench, 5 fF, kit clock driver).

