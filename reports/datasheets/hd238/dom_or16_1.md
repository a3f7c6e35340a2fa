# fustr_hs__dom_or16_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15 (evaluate: CLK=1)`; area 27.370 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dom_or16_1_layout.png) | ![schematic](img/dom_or16_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNE8 nfet_01v8 0.42/0.15, MNE9 nfet_01v8 0.42/0.15, MNE10 nfet_01v8 0.42/0.15, MNE11 nfet_01v8 0.42/0.15, MNE12 nfet_01v8 0.42/0.15, MNE13 nfet_01v8 0.42/0.15, MNE14 nfet_01v8 0.42/0.15, MNE15 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 0.994 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.675 | CLK low, other inputs low, A0 falling (precharge) | 0.835 | evaluate: rise 0.994; precharge: rise 0.675, fall 0.675 |
| A1 | 0.968 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.638 | CLK low, other inputs low, A1 falling (precharge) | 0.803 | evaluate: rise 0.968; precharge: rise 0.638, fall 0.638 |
| A10 | 1.017 | CLK high, other inputs low, A10 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A10 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A11 | 0.964 | CLK high, other inputs low, A11 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A11 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| A12 | 1.017 | CLK high, other inputs low, A12 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A12 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A13 | 0.964 | CLK high, other inputs low, A13 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A13 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| A14 | 1.013 | CLK high, other inputs low, A14 rising (evaluate, discharges DYN) | 0.680 | CLK low, other inputs low, A14 falling (precharge) | 0.847 | evaluate: rise 1.013; precharge: rise 0.680, fall 0.680 |
| A15 | 0.956 | CLK high, other inputs low, A15 rising (evaluate, discharges DYN) | 0.630 | CLK low, other inputs low, A15 falling (precharge) | 0.793 | evaluate: rise 0.956; precharge: rise 0.629, fall 0.630 |
| A2 | 1.014 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A2 falling (precharge) | 0.848 | evaluate: rise 1.014; precharge: rise 0.682, fall 0.683 |
| A3 | 0.964 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A3 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| A4 | 1.017 | CLK high, other inputs low, A4 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A4 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A5 | 0.964 | CLK high, other inputs low, A5 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A5 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| A6 | 1.017 | CLK high, other inputs low, A6 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A6 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A7 | 0.964 | CLK high, other inputs low, A7 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A7 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| A8 | 1.017 | CLK high, other inputs low, A8 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A8 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A9 | 0.964 | CLK high, other inputs low, A9 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A9 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| CLK | 2.240 | data inputs high, CLK rising (evaluate, X rises) | 2.205 | data inputs high, CLK falling (precharge, X falls) | 2.223 | data inputs low: rise 1.964, fall 1.956; evaluating vector: rise 2.240, fall 2.205 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 297.9 | 137.5 | 14.5 |
| CLK -> X | fall | 331.3 | 96.1 | 42.2 |
| A0 -> X | rise | 274.3 | 136.0 | 15.2 |
| A1 -> X | rise | 274.5 | 136.0 | 15.4 |
| A2 -> X | rise | 274.8 | 136.1 | 15.3 |
| A3 -> X | rise | 274.8 | 136.1 | 15.4 |
| A4 -> X | rise | 275.4 | 136.2 | 15.3 |
| A5 -> X | rise | 275.0 | 136.2 | 15.4 |
| A6 -> X | rise | 275.6 | 136.2 | 15.3 |
| A7 -> X | rise | 275.1 | 136.2 | 15.4 |
| A8 -> X | rise | 275.6 | 136.3 | 15.3 |
| A9 -> X | rise | 275.1 | 136.2 | 15.4 |
| A10 -> X | rise | 275.6 | 136.3 | 15.3 |
| A11 -> X | rise | 275.0 | 136.2 | 15.4 |
| A12 -> X | rise | 275.5 | 136.3 | 15.3 |
| A13 -> X | rise | 274.9 | 136.2 | 15.4 |
| A14 -> X | rise | 275.3 | 136.3 | 15.2 |
| A15 -> X | rise | 269.5 | 135.0 | 15.3 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or16_1 | tt | X | 297.9 | 331.3 | fall -125.6 / -763.2 | fall 170.2 / 1235.1 | rise 175.6 / 811.6 | — | 212.3 | 150.1 | 0.007 / 0.000 / 0.000 |
| dom_or16_1 | ss | X | 587.3 | 490.0 | fall -283.6 / -1533.9 | fall 377.9 / 1792.9 | rise 416.8 / 1536.6 | — | 478.2 | 212.2 | 0.013 / 0.000 / 0.000 |
| dom_or16_1 | ff | X | 206.5 | 240.6 | fall -85.9 / -472.1 | fall 106.3 / 1059.8 | rise 120.6 / 594.9 | — | 141.7 | 112.0 | 0.005 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.103, CLK & !X 0.059, CLK & X 0.034

Clock cost: CLK pin 1.96 fF (footer 1.05 fF, precharge 0.45 fF); energy per active cycle: CLK driver 24.9 fJ + cell 85.3 fJ; idle cycle: driver 24.6 fJ + cell 3.3 fJ

Evaluate delay 289.1 ps, precharge delay 437.3 ps (function bench, 5 fF, kit clock driver).

