# fustr_hd__domkb_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 38.787 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/domkb_or8_1_layout.png) | ![schematic](img/domkb_or8_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MNC nfet_01v8 0.42/0.15, MPC pfet_01v8_hvt 0.42/0.15, MPPC pfet_01v8_hvt 0.42/0.15, MNTG nfet_01v8 0.42/0.15, MPTG pfet_01v8_hvt 0.42/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 1.036 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.739 | CLK low, other inputs low, A0 falling (precharge) | 0.887 | evaluate: rise 1.036; precharge: rise 0.738, fall 0.739 |
| A1 | 1.035 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.728 | CLK low, other inputs low, A1 falling (precharge) | 0.881 | evaluate: rise 1.035; precharge: rise 0.727, fall 0.728 |
| A2 | 1.103 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.796 | CLK low, other inputs low, A2 falling (precharge) | 0.950 | evaluate: rise 1.103; precharge: rise 0.796, fall 0.796 |
| A3 | 1.035 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.728 | CLK low, other inputs low, A3 falling (precharge) | 0.881 | evaluate: rise 1.035; precharge: rise 0.727, fall 0.728 |
| A4 | 1.103 | CLK high, other inputs low, A4 rising (evaluate, discharges DYN) | 0.796 | CLK low, other inputs low, A4 falling (precharge) | 0.950 | evaluate: rise 1.103; precharge: rise 0.796, fall 0.796 |
| A5 | 1.038 | CLK high, other inputs low, A5 rising (evaluate, discharges DYN) | 0.730 | CLK low, other inputs low, A5 falling (precharge) | 0.884 | evaluate: rise 1.038; precharge: rise 0.730, fall 0.730 |
| A6 | 1.109 | CLK high, other inputs low, A6 rising (evaluate, discharges DYN) | 0.800 | CLK low, other inputs low, A6 falling (precharge) | 0.954 | evaluate: rise 1.109; precharge: rise 0.800, fall 0.800 |
| A7 | 1.032 | CLK high, other inputs low, A7 rising (evaluate, discharges DYN) | 0.723 | CLK low, other inputs low, A7 falling (precharge) | 0.877 | evaluate: rise 1.032; precharge: rise 0.722, fall 0.723 |
| CLK | 6.053 | data inputs high, CLK rising (evaluate, X rises) | 6.019 | data inputs high, CLK falling (precharge, X falls) | 6.036 | data inputs low: rise 5.832, fall 5.825; evaluating vector: rise 6.053, fall 6.019 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 157.6 | 153.4 | 14.7 |
| CLK -> X | fall | 277.4 | 75.0 | 37.7 |
| A0 -> X | rise | 130.2 | 164.0 | 41.4 |
| A1 -> X | rise | 130.2 | 163.9 | 41.6 |
| A2 -> X | rise | 130.3 | 164.0 | 41.5 |
| A3 -> X | rise | 130.2 | 163.9 | 41.6 |
| A4 -> X | rise | 130.3 | 163.9 | 41.5 |
| A5 -> X | rise | 130.2 | 163.9 | 41.6 |
| A6 -> X | rise | 130.3 | 163.9 | 41.4 |
| A7 -> X | rise | 128.3 | 161.9 | 41.4 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkb_or8_1 | tt | X | 157.6 | 277.4 | fall -59.2 / -313.4 | fall 96.5 / 999.8 | rise 92.9 / 1204.2 | — | 115.8 | — | 0.177 / 0.177 / 0.177 |
| domkb_or8_1 | ss | X | 272.9 | 333.8 | fall -96.7 / -926.2 | fall — / 2671.3 | rise 165.2 / 1352.8 | — | 222.4 | — | 0.173 / 0.173 / 0.173 |
| domkb_or8_1 | ff | X | 110.2 | 202.8 | fall -42.2 / -57.0 | fall 67.2 / 1047.2 | rise 58.9 / 1176.1 | — | 76.5 | — | 0.161 / 0.161 / 0.161 |

Leakage (nW): !CLK 0.071, CLK & !X 133933.326, CLK & X 244.411

Clock cost: CLK pin 5.83 fF (footer 1.05 fF, keeper_control 2.01 fF, precharge 0.45 fF); energy per active cycle: CLK driver 38.6 fJ + cell 74.4 fJ; idle cycle: driver 38.5 fJ + cell 280.0 fJ

Evaluate delay 154.2 ps, precharge delay 328.0 ps (function bench, 5 fF, kit clock driver).

