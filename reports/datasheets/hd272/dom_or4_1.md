# fustr_hd__dom_or4_1

Function: `X = A0 | A1 | A2 | A3 (evaluate: CLK=1)`; area 16.266 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dom_or4_1_layout.png) | ![schematic](img/dom_or4_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.71 |
| A1 | 0.70 |
| A2 | 0.77 |
| A3 | 0.69 |
| CLK | 1.97 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 190.5 | 109.1 | 11.3 |
| CLK -> X | fall | 202.7 | 62.7 | 22.9 |
| A0 -> X | rise | 187.7 | 109.1 | 12.4 |
| A1 -> X | rise | 187.8 | 109.1 | 12.6 |
| A2 -> X | rise | 187.8 | 109.1 | 12.4 |
| A3 -> X | rise | 187.8 | 109.1 | 12.5 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or4_1 | tt | X | 190.5 | 202.7 | fall -67.4 / -561.3 | fall 95.1 / 991.4 | rise 121.2 / 735.4 | — | 125.3 | 75.6 | 0.005 / 0.000 / 0.000 |
| dom_or4_1 | ss | X | 369.1 | 293.7 | fall -152.9 / -1321.5 | fall 227.1 / 1554.6 | rise 274.3 / 1449.0 | — | 292.2 | 112.4 | 0.011 / 0.000 / 0.000 |
| dom_or4_1 | ff | X | 132.2 | 149.5 | fall -48.7 / -300.9 | fall 63.9 / 996.6 | rise 74.2 / 573.5 | — | 84.5 | 61.7 | 0.004 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.019, CLK & !X 0.019, CLK & X 0.034

Clock cost: CLK pin 1.96 fF (footer 1.04 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.1 fJ + cell 56.0 fJ; idle cycle: driver 24.6 fJ + cell 1.2 fJ

Evaluate delay 186.9 ps, precharge delay 209.1 ps (function bench, 5 fF, kit clock driver).

