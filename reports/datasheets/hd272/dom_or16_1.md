# fustr_hd__dom_or16_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15 (evaluate: CLK=1)`; area 31.280 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/dom_or16_1_layout.png) | ![schematic](img/dom_or16_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNE8 nfet_01v8 0.42/0.15, MNE9 nfet_01v8 0.42/0.15, MNE10 nfet_01v8 0.42/0.15, MNE11 nfet_01v8 0.42/0.15, MNE12 nfet_01v8 0.42/0.15, MNE13 nfet_01v8 0.42/0.15, MNE14 nfet_01v8 0.42/0.15, MNE15 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 1.054 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.740 | CLK low, other inputs low, A0 falling (precharge) | 0.897 | evaluate: rise 1.054; precharge: rise 0.740, fall 0.740 |
| A1 | 1.055 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A1 falling (precharge) | 0.892 | evaluate: rise 1.055; precharge: rise 0.729, fall 0.729 |
| A10 | 1.123 | CLK high, other inputs low, A10 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A10 falling (precharge) | 0.960 | evaluate: rise 1.123; precharge: rise 0.797, fall 0.797 |
| A11 | 1.055 | CLK high, other inputs low, A11 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A11 falling (precharge) | 0.892 | evaluate: rise 1.055; precharge: rise 0.729, fall 0.729 |
| A12 | 1.123 | CLK high, other inputs low, A12 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A12 falling (precharge) | 0.960 | evaluate: rise 1.123; precharge: rise 0.797, fall 0.797 |
| A13 | 1.055 | CLK high, other inputs low, A13 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A13 falling (precharge) | 0.892 | evaluate: rise 1.055; precharge: rise 0.729, fall 0.729 |
| A14 | 1.120 | CLK high, other inputs low, A14 rising (evaluate, discharges DYN) | 0.798 | CLK low, other inputs low, A14 falling (precharge) | 0.959 | evaluate: rise 1.120; precharge: rise 0.798, fall 0.798 |
| A15 | 1.038 | CLK high, other inputs low, A15 rising (evaluate, discharges DYN) | 0.710 | CLK low, other inputs low, A15 falling (precharge) | 0.874 | evaluate: rise 1.038; precharge: rise 0.710, fall 0.710 |
| A2 | 1.123 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A2 falling (precharge) | 0.960 | evaluate: rise 1.123; precharge: rise 0.797, fall 0.797 |
| A3 | 1.055 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A3 falling (precharge) | 0.892 | evaluate: rise 1.055; precharge: rise 0.729, fall 0.729 |
| A4 | 1.123 | CLK high, other inputs low, A4 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A4 falling (precharge) | 0.960 | evaluate: rise 1.123; precharge: rise 0.797, fall 0.797 |
| A5 | 1.055 | CLK high, other inputs low, A5 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A5 falling (precharge) | 0.892 | evaluate: rise 1.055; precharge: rise 0.729, fall 0.729 |
| A6 | 1.123 | CLK high, other inputs low, A6 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A6 falling (precharge) | 0.960 | evaluate: rise 1.123; precharge: rise 0.797, fall 0.797 |
| A7 | 1.055 | CLK high, other inputs low, A7 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A7 falling (precharge) | 0.892 | evaluate: rise 1.055; precharge: rise 0.729, fall 0.729 |
| A8 | 1.123 | CLK high, other inputs low, A8 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A8 falling (precharge) | 0.960 | evaluate: rise 1.123; precharge: rise 0.797, fall 0.797 |
| A9 | 1.055 | CLK high, other inputs low, A9 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A9 falling (precharge) | 0.892 | evaluate: rise 1.055; precharge: rise 0.729, fall 0.729 |
| CLK | 2.262 | data inputs high, CLK rising (evaluate, X rises) | 2.228 | data inputs high, CLK falling (precharge, X falls) | 2.245 | data inputs low: rise 1.978, fall 1.970; evaluating vector: rise 2.262, fall 2.228 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 289.3 | 133.6 | 13.7 |
| CLK -> X | fall | 322.5 | 93.4 | 41.2 |
| A0 -> X | rise | 265.4 | 132.0 | 14.4 |
| A1 -> X | rise | 265.5 | 132.1 | 14.6 |
| A2 -> X | rise | 265.8 | 132.1 | 14.5 |
| A3 -> X | rise | 265.8 | 132.1 | 14.6 |
| A4 -> X | rise | 266.1 | 132.2 | 14.5 |
| A5 -> X | rise | 266.0 | 132.2 | 14.6 |
| A6 -> X | rise | 266.2 | 132.2 | 14.5 |
| A7 -> X | rise | 266.1 | 132.2 | 14.6 |
| A8 -> X | rise | 266.3 | 132.2 | 14.5 |
| A9 -> X | rise | 266.1 | 132.2 | 14.6 |
| A10 -> X | rise | 266.3 | 132.2 | 14.5 |
| A11 -> X | rise | 266.1 | 132.2 | 14.6 |
| A12 -> X | rise | 266.2 | 132.3 | 14.5 |
| A13 -> X | rise | 266.0 | 132.2 | 14.6 |
| A14 -> X | rise | 266.1 | 132.3 | 14.5 |
| A15 -> X | rise | 261.1 | 131.2 | 14.4 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or16_1 | tt | X | 289.3 | 322.5 | fall -122.9 / -761.4 | fall 165.7 / 1226.5 | rise 170.0 / 813.3 | — | 206.1 | 145.0 | 0.006 / 0.000 / 0.000 |
| dom_or16_1 | ss | X | 569.4 | 479.8 | fall -275.4 / -1512.6 | fall 365.3 / 1777.6 | rise 402.9 / 1525.9 | — | 461.7 | 205.8 | 0.012 / 0.000 / 0.000 |
| dom_or16_1 | ff | X | 199.8 | 232.9 | fall -84.1 / -472.0 | fall 102.4 / 1071.9 | rise 116.2 / 584.9 | — | 134.7 | 109.0 | 0.005 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.103, CLK & !X 0.059, CLK & X 0.034

Clock cost: CLK pin 1.97 fF (footer 1.05 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.0 fJ + cell 83.1 fJ; idle cycle: driver 24.7 fJ + cell 2.7 fJ

Evaluate delay 280.5 ps, precharge delay 429.9 ps (function bench, 5 fF, kit clock driver).

