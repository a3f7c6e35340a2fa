# fustr_hd__dom_or16_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15 (evaluate: CLK=1)`; area 31.280 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dom_or16_1_layout.png) | ![schematic](img/dom_or16_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNE8 nfet_01v8 0.42/0.15, MNE9 nfet_01v8 0.42/0.15, MNE10 nfet_01v8 0.42/0.15, MNE11 nfet_01v8 0.42/0.15, MNE12 nfet_01v8 0.42/0.15, MNE13 nfet_01v8 0.42/0.15, MNE14 nfet_01v8 0.42/0.15, MNE15 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.72 |
| A1 | 0.71 |
| A10 | 0.78 |
| A11 | 0.71 |
| A12 | 0.78 |
| A13 | 0.71 |
| A14 | 0.78 |
| A15 | 0.69 |
| A2 | 0.78 |
| A3 | 0.71 |
| A4 | 0.78 |
| A5 | 0.71 |
| A6 | 0.78 |
| A7 | 0.71 |
| A8 | 0.78 |
| A9 | 0.71 |
| CLK | 1.97 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 255.8 | 115.0 | 13.2 |
| CLK -> X | fall | 316.3 | 81.5 | 41.2 |
| A0 -> X | rise | 240.8 | 115.0 | 14.1 |
| A1 -> X | rise | 240.9 | 115.0 | 14.3 |
| A2 -> X | rise | 240.9 | 115.0 | 14.1 |
| A3 -> X | rise | 240.9 | 115.0 | 14.3 |
| A4 -> X | rise | 240.9 | 115.0 | 14.1 |
| A5 -> X | rise | 240.9 | 115.0 | 14.3 |
| A6 -> X | rise | 240.9 | 115.0 | 14.1 |
| A7 -> X | rise | 240.9 | 115.0 | 14.3 |
| A8 -> X | rise | 240.9 | 115.0 | 14.1 |
| A9 -> X | rise | 240.9 | 115.0 | 14.3 |
| A10 -> X | rise | 240.9 | 115.0 | 14.1 |
| A11 -> X | rise | 240.9 | 115.0 | 14.3 |
| A12 -> X | rise | 240.9 | 115.0 | 14.1 |
| A13 -> X | rise | 240.9 | 115.0 | 14.3 |
| A14 -> X | rise | 240.9 | 115.0 | 14.1 |
| A15 -> X | rise | 240.9 | 115.0 | 14.2 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or16_1 | tt | X | 255.8 | 316.3 | fall -107.9 / -661.5 | fall 144.3 / 1160.7 | rise 151.8 / 795.7 | — | 171.0 | 132.9 | 0.004 / 0.000 / 0.000 |
| dom_or16_1 | ss | X | 506.0 | 472.6 | fall -244.3 / -1460.3 | fall 326.8 / 1723.4 | rise 360.5 / 1523.5 | — | 398.8 | 188.0 | 0.007 / 0.000 / 0.000 |
| dom_or16_1 | ff | X | 173.3 | 225.1 | fall -72.0 / -383.5 | fall 95.0 / 1059.4 | rise 102.0 / 601.0 | — | 108.3 | 99.6 | 0.003 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.058, CLK & !X 0.035, CLK & X 0.034

Clock cost: CLK pin 1.97 fF (footer 1.05 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.1 fJ + cell 82.8 fJ; idle cycle: driver 24.7 fJ + cell 2.8 fJ

Evaluate delay 246.3 ps, precharge delay 413.0 ps (function bench, 5 fF, kit clock driver).

