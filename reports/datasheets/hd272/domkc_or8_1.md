# fustr_hd__domkc_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 27.526 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/domkc_or8_1_layout.png) | ![schematic](img/domkc_or8_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MNC nfet_01v8 0.42/0.15, MPC pfet_01v8_hvt 0.42/0.15, MPPC pfet_01v8_hvt 0.42/0.15, MNTG nfet_01v8 0.42/0.15, MPTG pfet_01v8_hvt 0.42/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 1.054 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.739 | CLK low, other inputs low, A0 falling (precharge) | 0.896 | evaluate: rise 1.054; precharge: rise 0.738, fall 0.739 |
| A1 | 1.055 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.728 | CLK low, other inputs low, A1 falling (precharge) | 0.891 | evaluate: rise 1.055; precharge: rise 0.727, fall 0.728 |
| A2 | 1.123 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.796 | CLK low, other inputs low, A2 falling (precharge) | 0.959 | evaluate: rise 1.123; precharge: rise 0.796, fall 0.796 |
| A3 | 1.055 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.728 | CLK low, other inputs low, A3 falling (precharge) | 0.891 | evaluate: rise 1.055; precharge: rise 0.727, fall 0.728 |
| A4 | 1.123 | CLK high, other inputs low, A4 rising (evaluate, discharges DYN) | 0.796 | CLK low, other inputs low, A4 falling (precharge) | 0.959 | evaluate: rise 1.123; precharge: rise 0.796, fall 0.796 |
| A5 | 1.057 | CLK high, other inputs low, A5 rising (evaluate, discharges DYN) | 0.730 | CLK low, other inputs low, A5 falling (precharge) | 0.893 | evaluate: rise 1.057; precharge: rise 0.730, fall 0.730 |
| A6 | 1.123 | CLK high, other inputs low, A6 rising (evaluate, discharges DYN) | 0.800 | CLK low, other inputs low, A6 falling (precharge) | 0.962 | evaluate: rise 1.123; precharge: rise 0.799, fall 0.800 |
| A7 | 1.052 | CLK high, other inputs low, A7 rising (evaluate, discharges DYN) | 0.722 | CLK low, other inputs low, A7 falling (precharge) | 0.887 | evaluate: rise 1.052; precharge: rise 0.722, fall 0.722 |
| CLK | 6.087 | data inputs low, CLK rising (evaluate, no output rises) | 6.077 | data inputs low, CLK falling (precharge, no output falls) | 6.082 | data inputs low: rise 6.087, fall 6.077; evaluating vector: rise 5.922, fall 5.889 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 212.9 | 164.8 | 13.3 |
| CLK -> X | fall | 257.6 | 71.8 | 34.8 |
| A0 -> X | rise | 258.2 | 160.0 | 20.3 |
| A1 -> X | rise | 258.3 | 160.0 | 20.5 |
| A2 -> X | rise | 258.5 | 160.0 | 20.4 |
| A3 -> X | rise | 258.4 | 160.0 | 20.5 |
| A4 -> X | rise | 258.6 | 160.0 | 20.4 |
| A5 -> X | rise | 258.5 | 160.0 | 20.5 |
| A6 -> X | rise | 258.6 | 160.0 | 20.3 |
| A7 -> X | rise | 254.5 | 159.3 | 20.3 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkc_or8_1 | tt | X | 212.9 | 257.6 | fall -76.3 / -563.5 | fall 113.1 / 1058.7 | rise 151.4 / 681.4 | — | 132.5 | 112.4 | 0.123 / 0.067 / 0.025 |
| domkc_or8_1 | ss | X | 367.7 | 373.8 | fall -119.5 / -1169.5 | fall 247.5 / 1466.1 | rise 364.1 / 1498.0 | — | 271.7 | 141.9 | 0.116 / 0.087 / 0.033 |
| domkc_or8_1 | ff | X | 149.5 | 189.0 | fall -54.6 / -298.0 | fall 77.1 / 1050.1 | rise 105.4 / 477.3 | — | 87.1 | 77.4 | 0.133 / 0.052 / 0.022 |

Leakage (nW): !CLK 0.071, CLK & !X 0.053, CLK & X 0.047

Clock cost: CLK pin 6.08 fF (footer 1.05 fF, keeper_control 2.18 fF, precharge 0.45 fF); energy per active cycle: CLK driver 38.3 fJ + cell 71.3 fJ; idle cycle: driver 39.3 fJ + cell 17.6 fJ

Evaluate delay 210.2 ps, precharge delay 307.5 ps (function bench, 5 fF, kit clock driver).

