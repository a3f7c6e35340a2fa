# fustr_hs__dom_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 18.612 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dom_or8_1_layout.png) | ![schematic](img/dom_or8_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 0.994 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.674 | CLK low, other inputs low, A0 falling (precharge) | 0.834 | evaluate: rise 0.994; precharge: rise 0.674, fall 0.674 |
| A1 | 0.968 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.637 | CLK low, other inputs low, A1 falling (precharge) | 0.802 | evaluate: rise 0.968; precharge: rise 0.636, fall 0.637 |
| A2 | 1.014 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.681 | CLK low, other inputs low, A2 falling (precharge) | 0.848 | evaluate: rise 1.014; precharge: rise 0.681, fall 0.681 |
| A3 | 0.964 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.632 | CLK low, other inputs low, A3 falling (precharge) | 0.798 | evaluate: rise 0.964; precharge: rise 0.632, fall 0.632 |
| A4 | 1.017 | CLK high, other inputs low, A4 rising (evaluate, discharges DYN) | 0.682 | CLK low, other inputs low, A4 falling (precharge) | 0.849 | evaluate: rise 1.017; precharge: rise 0.681, fall 0.682 |
| A5 | 0.964 | CLK high, other inputs low, A5 rising (evaluate, discharges DYN) | 0.633 | CLK low, other inputs low, A5 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.632, fall 0.633 |
| A6 | 1.013 | CLK high, other inputs low, A6 rising (evaluate, discharges DYN) | 0.679 | CLK low, other inputs low, A6 falling (precharge) | 0.846 | evaluate: rise 1.013; precharge: rise 0.679, fall 0.679 |
| A7 | 0.956 | CLK high, other inputs low, A7 rising (evaluate, discharges DYN) | 0.628 | CLK low, other inputs low, A7 falling (precharge) | 0.792 | evaluate: rise 0.956; precharge: rise 0.628, fall 0.628 |
| CLK | 2.240 | data inputs high, CLK rising (evaluate, X rises) | 2.205 | data inputs high, CLK falling (precharge, X falls) | 2.222 | data inputs low: rise 1.964, fall 1.953; evaluating vector: rise 2.240, fall 2.205 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 247.6 | 130.6 | 13.0 |
| CLK -> X | fall | 262.0 | 81.2 | 29.6 |
| A0 -> X | rise | 234.5 | 130.2 | 14.0 |
| A1 -> X | rise | 234.6 | 130.2 | 14.2 |
| A2 -> X | rise | 234.8 | 130.2 | 14.0 |
| A3 -> X | rise | 234.7 | 130.3 | 14.2 |
| A4 -> X | rise | 235.2 | 130.3 | 14.1 |
| A5 -> X | rise | 234.7 | 130.3 | 14.2 |
| A6 -> X | rise | 235.1 | 130.3 | 14.0 |
| A7 -> X | rise | 230.7 | 129.5 | 14.1 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or8_1 | tt | X | 247.6 | 262.0 | fall -97.0 / -658.7 | fall 131.3 / 1091.7 | rise 159.7 / 755.8 | — | 172.9 | 108.0 | 0.008 / 0.000 / 0.000 |
| dom_or8_1 | ss | X | 471.5 | 380.0 | fall -210.0 / -1427.2 | fall 295.7 / 1654.7 | rise 356.8 / 1426.5 | — | 377.4 | 137.6 | 0.015 / 0.000 / 0.000 |
| dom_or8_1 | ff | X | 174.8 | 193.3 | fall -64.6 / -383.4 | fall 89.1 / 1049.0 | rise 111.7 / 549.6 | — | 116.5 | 84.8 | 0.006 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.057, CLK & !X 0.032, CLK & X 0.034

Clock cost: CLK pin 1.95 fF (footer 1.05 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.0 fJ + cell 66.9 fJ; idle cycle: driver 24.6 fJ + cell 1.8 fJ

Evaluate delay 242.3 ps, precharge delay 305.4 ps (function bench, 5 fF, kit clock driver).

