# fustr_hs__dom_or4_1

Function: `X = A0 | A1 | A2 | A3 (evaluate: CLK=1)`; area 14.232 um2 (hd238 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dom_or4_1_layout.png) | ![schematic](img/dom_or4_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.65 |
| A1 | 0.61 |
| A2 | 0.66 |
| A3 | 0.60 |
| CLK | 1.96 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 193.5 | 111.2 | 11.9 |
| CLK -> X | fall | 205.2 | 63.9 | 23.2 |
| A0 -> X | rise | 190.7 | 111.2 | 13.0 |
| A1 -> X | rise | 190.8 | 111.2 | 13.2 |
| A2 -> X | rise | 190.8 | 111.2 | 13.0 |
| A3 -> X | rise | 190.8 | 111.2 | 13.2 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or4_1 | tt | X | 193.5 | 205.2 | fall -68.5 / -561.7 | fall 96.0 / 986.8 | rise 123.6 / 738.0 | — | 132.4 | 76.4 | 0.006 / 0.000 / 0.000 |
| dom_or4_1 | ss | X | 375.5 | 297.2 | fall -155.3 / -1326.8 | fall 232.0 / 1561.5 | rise 280.2 / 1455.6 | — | 298.3 | 114.2 | 0.012 / 0.000 / 0.000 |
| dom_or4_1 | ff | X | 134.5 | 151.5 | fall -49.3 / -300.6 | fall 64.1 / 997.4 | rise 75.8 / 574.2 | — | 87.4 | 62.4 | 0.004 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.019, CLK & !X 0.019, CLK & X 0.034

Clock cost: CLK pin 1.95 fF (footer 1.04 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.0 fJ + cell 57.0 fJ; idle cycle: driver 24.6 fJ + cell 1.3 fJ

Evaluate delay 189.7 ps, precharge delay 211.6 ps (function bench, 5 fF, kit clock driver).

