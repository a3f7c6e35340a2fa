# fustr_hs__domkc_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 24.086 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/domkc_or8_1_layout.png) | ![schematic](img/domkc_or8_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MNC nfet_01v8 0.42/0.15, MPC pfet_01v8_hvt 0.42/0.15, MPPC pfet_01v8_hvt 0.42/0.15, MNTG nfet_01v8 0.42/0.15, MPTG pfet_01v8_hvt 0.42/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 0.993 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.674 | CLK low, other inputs low, A0 falling (precharge) | 0.834 | evaluate: rise 0.993; precharge: rise 0.674, fall 0.674 |
| A1 | 0.968 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.637 | CLK low, other inputs low, A1 falling (precharge) | 0.802 | evaluate: rise 0.968; precharge: rise 0.636, fall 0.637 |
| A2 | 1.014 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.681 | CLK low, other inputs low, A2 falling (precharge) | 0.848 | evaluate: rise 1.014; precharge: rise 0.681, fall 0.681 |
| A3 | 0.965 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A3 falling (precharge) | 0.799 | evaluate: rise 0.965; precharge: rise 0.633, fall 0.634 |
| A4 | 1.017 | CLK high, other inputs low, A4 rising (evaluate, discharges DYN) | 0.682 | CLK low, other inputs low, A4 falling (precharge) | 0.849 | evaluate: rise 1.017; precharge: rise 0.681, fall 0.682 |
| A5 | 0.967 | CLK high, other inputs low, A5 rising (evaluate, discharges DYN) | 0.635 | CLK low, other inputs low, A5 falling (precharge) | 0.801 | evaluate: rise 0.967; precharge: rise 0.635, fall 0.635 |
| A6 | 1.015 | CLK high, other inputs low, A6 rising (evaluate, discharges DYN) | 0.680 | CLK low, other inputs low, A6 falling (precharge) | 0.847 | evaluate: rise 1.015; precharge: rise 0.680, fall 0.680 |
| A7 | 0.967 | CLK high, other inputs low, A7 rising (evaluate, discharges DYN) | 0.639 | CLK low, other inputs low, A7 falling (precharge) | 0.803 | evaluate: rise 0.967; precharge: rise 0.639, fall 0.639 |
| CLK | 5.955 | data inputs low, CLK rising (evaluate, no output rises) | 5.945 | data inputs low, CLK falling (precharge, no output falls) | 5.950 | data inputs low: rise 5.955, fall 5.945; evaluating vector: rise 5.647, fall 5.612 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 211.7 | 169.0 | 13.9 |
| CLK -> X | fall | 261.5 | 73.8 | 34.7 |
| A0 -> X | rise | 262.7 | 163.4 | 21.1 |
| A1 -> X | rise | 262.8 | 163.4 | 21.3 |
| A2 -> X | rise | 263.0 | 163.4 | 21.2 |
| A3 -> X | rise | 262.9 | 163.4 | 21.3 |
| A4 -> X | rise | 263.4 | 163.5 | 21.2 |
| A5 -> X | rise | 262.9 | 163.4 | 21.3 |
| A6 -> X | rise | 263.3 | 163.4 | 21.1 |
| A7 -> X | rise | 258.7 | 162.7 | 21.2 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkc_or8_1 | tt | X | 211.7 | 261.5 | fall -74.1 / -563.4 | fall 110.4 / 1048.5 | rise 164.4 / 679.8 | — | 127.5 | 112.0 | 0.136 / 0.075 / 0.029 |
| domkc_or8_1 | ss | X | 361.2 | 376.8 | fall -110.9 / -1149.9 | fall 241.3 / 1451.1 | rise 377.7 / 1586.4 | — | 263.3 | 158.9 | 0.127 / 0.093 / 0.035 |
| domkc_or8_1 | ff | X | 149.2 | 193.3 | fall -54.2 / -294.1 | fall 76.0 / 1047.9 | rise 104.9 / 472.6 | — | 84.9 | 77.3 | 0.148 / 0.057 / 0.026 |

Leakage (nW): !CLK 0.071, CLK & !X 0.053, CLK & X 0.047

Clock cost: CLK pin 5.94 fF (footer 1.05 fF, keeper_control 2.18 fF, precharge 0.45 fF); energy per active cycle: CLK driver 37.3 fJ + cell 72.0 fJ; idle cycle: driver 38.9 fJ + cell 18.3 fJ

Evaluate delay 208.4 ps, precharge delay 310.7 ps (function bench, 5 fF, kit clock driver).

