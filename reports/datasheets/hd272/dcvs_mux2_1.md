# fustr_hd__dcvs_mux2_1

Function: `X = S ? A1 : A0, X_N = !X (evaluate: CLK=1)`; area 21.270 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dcvs_mux2_1_layout.png) | ![schematic](img/dcvs_mux2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 0.885 | CLK low, A1=0 S=0, A0 rising, A0_N falling with it (precharge) | 0.885 | CLK low, A1=0 S=0, A0 falling, A0_N rising with it (precharge) | 0.885 | precharge, complement held: rise 0.752, fall 0.753; precharge, complement switching: rise 0.885, fall 0.885 |
| A0_N | 0.854 | CLK low, A1=0 S=0, A0_N rising, A0 falling with it (precharge) | 0.854 | CLK low, A1=1 S=0, A0_N falling, A0 rising with it (precharge) | 0.854 | precharge, complement held: rise 0.721, fall 0.722; precharge, complement switching: rise 0.854, fall 0.854 |
| A1 | 0.817 | CLK low, A0=0 S=1, A1 rising, A1_N falling with it (precharge) | 0.817 | CLK low, A0=1 S=1, A1 falling, A1_N rising with it (precharge) | 0.817 | precharge, complement held: rise 0.685, fall 0.685; precharge, complement switching: rise 0.817, fall 0.817 |
| A1_N | 0.938 | CLK low, A0=1 S=1, A1_N rising, A1 falling with it (precharge) | 0.938 | CLK low, A0=1 S=1, A1_N falling, A1 rising with it (precharge) | 0.938 | precharge, complement held: rise 0.805, fall 0.806; precharge, complement switching: rise 0.938, fall 0.938 |
| CLK | 2.710 | A0=1 A1=0 S=0, CLK rising (evaluate, X rises) | 2.673 | A0=0 A1=1 S=1, CLK falling (precharge, X falls) | 2.692 | evaluating vector: rise 2.710, fall 2.673 |
| S | 0.600 | CLK low, A0=1 A1=1, S rising, S_N falling with it (precharge) | 0.600 | CLK low, A0=0 A1=1, S falling, S_N rising with it (precharge) | 0.600 | precharge, complement held: rise 0.591, fall 0.591; precharge, complement switching: rise 0.600, fall 0.600 |
| S_N | 0.646 | CLK low, A0=0 A1=1, S_N rising, S falling with it (precharge) | 0.646 | CLK low, A0=1 A1=1, S_N falling, S rising with it (precharge) | 0.646 | precharge, complement held: rise 0.636, fall 0.637; precharge, complement switching: rise 0.646, fall 0.646 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 272.6 | 130.7 | 11.4 |
| CLK -> X | fall | 225.1 | 71.5 | 25.5 |
| CLK -> X_N | rise | 318.3 | 141.1 | 16.0 |
| CLK -> X_N | fall | 267.9 | 76.2 | 28.4 |
| A0 -> X when A1_N&S_N | rise | 256.2 | 130.7 | 14.0 |
| A0 -> X when A1&S_N | rise | 277.2 | 136.6 | 14.3 |
| A0_N -> X_N when A1_N&S_N | rise | 296.0 | 140.8 | 17.8 |
| A0_N -> X_N when A1&S_N | rise | 267.0 | 132.7 | 16.5 |
| A1 -> X when A0_N&S | rise | 256.9 | 130.5 | 14.1 |
| A1 -> X when A0&S | rise | 278.1 | 136.8 | 14.5 |
| A1_N -> X_N when A0_N&S | rise | 295.1 | 140.7 | 17.6 |
| A1_N -> X_N when A0&S | rise | 268.1 | 132.6 | 16.4 |
| S -> X_N when A0_N&A1_N | rise | 310.1 | 140.9 | 18.6 |
| S -> X when A0_N&A1 | rise | 269.7 | 130.6 | 14.2 |
| S -> X_N when A0&A1_N | rise | 283.2 | 132.7 | 17.3 |
| S -> X when A0&A1 | rise | 290.8 | 136.9 | 14.7 |
| S_N -> X_N when A0_N&A1_N | rise | 313.9 | 141.1 | 18.6 |
| S_N -> X_N when A0_N&A1 | rise | 284.8 | 132.9 | 17.2 |
| S_N -> X when A0&A1_N | rise | 272.1 | 131.0 | 14.4 |
| S_N -> X when A0&A1 | rise | 293.3 | 136.8 | 14.7 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_mux2_1 | tt | X | 272.6 | 225.1 | rise -44.1 / 622.0, fall -47.5 / 612.3 | — | — | rise -85.6 / -571.6, fall -104.3 / -666.8 | 206.9 | 102.3 | 0.007 / 0.001 / 0.000 |
| dcvs_mux2_1 | tt | X_N | 318.3 | 267.9 | rise -44.1 / 622.0, fall -47.5 / 612.3 | — | — | rise -85.6 / -571.6, fall -104.3 / -666.8 | 206.9 | 102.3 | 0.006 / 0.001 / 0.001 |
| dcvs_mux2_1 | ss | X | 673.0 | 319.3 | rise -96.4 / 455.2, fall -102.5 / 419.2 | — | — | rise -244.8 / -1505.7, fall -289.8 / -1550.3 | 553.2 | 125.7 | 0.014 / 0.000 / 0.000 |
| dcvs_mux2_1 | ss | X_N | 803.0 | 377.5 | rise -96.4 / 455.2, fall -102.5 / 419.2 | — | — | rise -244.8 / -1505.7, fall -289.8 / -1550.3 | 553.2 | 125.7 | 0.011 / 0.000 / 0.000 |
| dcvs_mux2_1 | ff | X | 186.9 | 169.0 | rise -27.2 / 776.3, fall -29.6 / 714.0 | — | — | rise -53.1 / -367.4, fall -66.8 / -408.4 | 142.8 | 78.8 | 0.004 / 0.002 / 0.001 |
| dcvs_mux2_1 | ff | X_N | 215.5 | 201.0 | rise -27.2 / 776.3, fall -29.6 / 714.0 | — | — | rise -53.1 / -367.4, fall -66.8 / -408.4 | 142.8 | 78.8 | 0.004 / 0.001 / 0.001 |

Leakage (nW): !CLK 0.049, CLK & !A0 & !A1 & !S 0.046, CLK & !A0 & !A1 & S 0.046, CLK & !A0 & A1 & !S 0.053, CLK & !A0 & A1 & S 0.053, CLK & A0 & !A1 & !S 0.053, CLK & A0 & !A1 & S 0.053, CLK & A0 & A1 & !S 0.046, CLK & A0 & A1 & S 0.046

Clock cost: CLK pin 2.62 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 57.1 fJ

Evaluate delay 322.9 ps, precharge delay 253.5 ps (function bench, 5 fF, kit clock driver).

