# fustr_hd__dcvs_xor3_1

Function: `X = A ^ B ^ C, X_N = !X (evaluate: CLK=1)`; area 26.275 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dcvs_xor3_1_layout.png) | ![schematic](img/dcvs_xor3_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNT6 nfet_01v8 0.42/0.15, MNT7 nfet_01v8 0.42/0.15, MNT8 nfet_01v8 0.42/0.15, MNT9 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 1.765 | CLK low, B=1 C=1, A rising, A_N falling with it (precharge) | 1.765 | CLK low, B=0 C=1, A falling, A_N rising with it (precharge) | 1.765 | precharge, complement held: rise 1.536, fall 1.537; precharge, complement switching: rise 1.765, fall 1.765 |
| A_N | 1.527 | CLK low, B=0 C=1, A_N rising, A falling with it (precharge) | 1.527 | CLK low, B=0 C=0, A_N falling, A rising with it (precharge) | 1.527 | precharge, complement held: rise 1.299, fall 1.300; precharge, complement switching: rise 1.527, fall 1.527 |
| B | 1.543 | CLK low, A=0 C=0, B rising, B_N falling with it (precharge) | 1.543 | CLK low, A=0 C=1, B falling, B_N rising with it (precharge) | 1.543 | precharge, complement held: rise 1.273, fall 1.275; precharge, complement switching: rise 1.543, fall 1.543 |
| B_N | 1.691 | CLK low, A=0 C=0, B_N rising, B falling with it (precharge) | 1.691 | CLK low, A=0 C=0, B_N falling, B rising with it (precharge) | 1.691 | precharge, complement held: rise 1.421, fall 1.422; precharge, complement switching: rise 1.691, fall 1.691 |
| C | 0.620 | CLK low, A=1 B=0, C rising, C_N falling with it (precharge) | 0.620 | CLK low, A=0 B=1, C falling, C_N rising with it (precharge) | 0.620 | precharge, complement held: rise 0.610, fall 0.611; precharge, complement switching: rise 0.620, fall 0.620 |
| CLK | 2.718 | A=0 B=1 C=0, CLK rising (evaluate, X rises) | 2.673 | A=1 B=0 C=0, CLK falling (precharge, X falls) | 2.695 | evaluating vector: rise 2.718, fall 2.673 |
| C_N | 0.652 | CLK low, A=0 B=1, C_N rising, C falling with it (precharge) | 0.652 | CLK low, A=1 B=0, C_N falling, C rising with it (precharge) | 0.652 | precharge, complement held: rise 0.642, fall 0.643; precharge, complement switching: rise 0.652, fall 0.652 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 356.2 | 143.8 | 12.4 |
| CLK -> X | fall | 241.9 | 74.4 | 29.4 |
| CLK -> X_N | rise | 388.5 | 149.1 | 16.9 |
| CLK -> X_N | fall | 263.1 | 79.3 | 29.7 |
| A -> X when B_N&C_N | rise | 309.0 | 145.7 | 20.8 |
| A -> X_N when B_N&C | rise | 336.5 | 149.6 | 25.7 |
| A -> X_N when B&C_N | rise | 326.3 | 149.5 | 22.8 |
| A -> X when B&C | rise | 318.4 | 145.6 | 23.4 |
| A_N -> X_N when B_N&C_N | rise | 325.0 | 149.1 | 23.2 |
| A_N -> X when B_N&C | rise | 313.4 | 144.8 | 23.2 |
| A_N -> X when B&C_N | rise | 306.7 | 145.8 | 21.4 |
| A_N -> X_N when B&C | rise | 338.2 | 150.1 | 27.1 |
| B -> X when A_N&C_N | rise | 337.7 | 145.6 | 17.6 |
| B -> X_N when A_N&C | rise | 367.8 | 149.8 | 23.1 |
| B -> X_N when A&C_N | rise | 356.9 | 149.3 | 19.7 |
| B -> X when A&C | rise | 346.5 | 145.3 | 20.2 |
| B_N -> X_N when A_N&C_N | rise | 356.6 | 149.0 | 19.2 |
| B_N -> X when A_N&C | rise | 342.4 | 144.7 | 18.8 |
| B_N -> X when A&C_N | rise | 338.7 | 145.5 | 17.3 |
| B_N -> X_N when A&C | rise | 365.2 | 149.4 | 22.0 |
| C -> X when A_N&B_N | rise | 352.7 | 143.6 | 15.2 |
| C -> X_N when A_N&B | rise | 376.4 | 148.4 | 18.5 |
| C -> X_N when A&B_N | rise | 376.6 | 148.3 | 18.4 |
| C -> X when A&B | rise | 354.1 | 143.9 | 15.6 |
| C_N -> X_N when A_N&B_N | rise | 384.9 | 149.0 | 19.6 |
| C_N -> X when A_N&B | rise | 369.2 | 145.4 | 17.5 |
| C_N -> X when A&B_N | rise | 366.9 | 145.3 | 17.3 |
| C_N -> X_N when A&B | rise | 388.9 | 149.3 | 20.0 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_xor3_1 | tt | X | 356.2 | 241.9 | rise -97.0 / 656.2, fall -99.6 / 647.3 | — | — | rise -102.0 / -671.9, fall -115.9 / -675.4 | 287.5 | 172.1 | 0.007 / 0.002 / 0.000 |
| dcvs_xor3_1 | tt | X_N | 388.5 | 263.1 | rise -97.0 / 656.2, fall -99.6 / 647.3 | — | — | rise -102.0 / -671.9, fall -115.9 / -675.4 | 287.5 | 172.1 | 0.006 / 0.001 / 0.000 |
| dcvs_xor3_1 | ss | X | 1274.9 | 337.1 | rise -221.4 / 219.9, fall -232.0 / 199.3 | — | — | rise -502.0 / -1928.4, fall -568.5 / -1986.6 | 1035.9 | 196.1 | 0.015 / 0.001 / 0.000 |
| dcvs_xor3_1 | ss | X_N | 1416.0 | 366.6 | rise -221.4 / 219.9, fall -232.0 / 199.3 | — | — | rise -502.0 / -1928.4, fall -568.5 / -1986.6 | 1035.9 | 196.1 | 0.012 / 0.001 / 0.000 |
| dcvs_xor3_1 | ff | X | 237.9 | 183.4 | rise -61.0 / 777.0, fall -65.6 / 784.0 | — | — | rise -62.9 / -469.0, fall -72.6 / -469.0 | 191.3 | 125.6 | 0.004 / 0.001 / 0.000 |
| dcvs_xor3_1 | ff | X_N | 259.7 | 199.0 | rise -61.0 / 777.0, fall -65.6 / 784.0 | — | — | rise -62.9 / -469.0, fall -72.6 / -469.0 | 191.3 | 125.6 | 0.004 / 0.001 / 0.001 |

Leakage (nW): !CLK 0.067, CLK & !A & !B & !C 0.063, CLK & !A & !B & C 0.063, CLK & !A & B & !C 0.063, CLK & !A & B & C 0.063, CLK & A & !B & !C 0.063, CLK & A & !B & C 0.063, CLK & A & B & !C 0.063, CLK & A & B & C 0.063

Clock cost: CLK pin 2.61 fF (footer 1.16 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 61.7 fJ

Evaluate delay 399.0 ps, precharge delay 252.7 ps (function bench, 5 fF, kit clock driver).

