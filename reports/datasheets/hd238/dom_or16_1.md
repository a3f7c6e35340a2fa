# fustr_hs__dom_or16_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15 (evaluate: CLK=1)`; area 27.370 um2 (hd238 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dom_or16_1_layout.png) | ![schematic](img/dom_or16_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNE8 nfet_01v8 0.42/0.15, MNE9 nfet_01v8 0.42/0.15, MNE10 nfet_01v8 0.42/0.15, MNE11 nfet_01v8 0.42/0.15, MNE12 nfet_01v8 0.42/0.15, MNE13 nfet_01v8 0.42/0.15, MNE14 nfet_01v8 0.42/0.15, MNE15 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.66 |
| A1 | 0.62 |
| A10 | 0.67 |
| A11 | 0.61 |
| A12 | 0.67 |
| A13 | 0.61 |
| A14 | 0.66 |
| A15 | 0.61 |
| A2 | 0.67 |
| A3 | 0.61 |
| A4 | 0.67 |
| A5 | 0.61 |
| A6 | 0.67 |
| A7 | 0.61 |
| A8 | 0.67 |
| A9 | 0.61 |
| CLK | 1.96 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 261.7 | 117.5 | 13.9 |
| CLK -> X | fall | 323.4 | 83.6 | 42.2 |
| A0 -> X | rise | 247.4 | 117.5 | 14.8 |
| A1 -> X | rise | 247.5 | 117.5 | 15.0 |
| A2 -> X | rise | 247.5 | 117.5 | 14.8 |
| A3 -> X | rise | 247.6 | 117.5 | 15.0 |
| A4 -> X | rise | 247.6 | 117.5 | 14.8 |
| A5 -> X | rise | 247.6 | 117.5 | 15.0 |
| A6 -> X | rise | 247.6 | 117.5 | 14.8 |
| A7 -> X | rise | 247.6 | 117.5 | 15.0 |
| A8 -> X | rise | 247.6 | 117.5 | 14.8 |
| A9 -> X | rise | 247.6 | 117.5 | 15.0 |
| A10 -> X | rise | 247.6 | 117.5 | 14.8 |
| A11 -> X | rise | 247.6 | 117.5 | 15.0 |
| A12 -> X | rise | 247.6 | 117.5 | 14.8 |
| A13 -> X | rise | 247.6 | 117.5 | 15.0 |
| A14 -> X | rise | 247.6 | 117.5 | 14.8 |
| A15 -> X | rise | 247.5 | 117.5 | 15.0 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or16_1 | tt | X | 261.7 | 323.4 | fall -110.3 / -733.8 | fall 147.5 / 1165.7 | rise 155.9 / 804.6 | — | 175.8 | 137.3 | 0.004 / 0.000 / 0.000 |
| dom_or16_1 | ss | X | 518.2 | 483.0 | fall -249.9 / -1468.6 | fall 336.1 / 1734.1 | rise 370.7 / 1535.5 | — | 413.8 | 193.9 | 0.007 / 0.000 / 0.000 |
| dom_or16_1 | ff | X | 177.7 | 230.4 | fall -74.6 / -383.2 | fall 97.6 / 1045.4 | rise 105.0 / 610.4 | — | 112.1 | 101.7 | 0.003 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.058, CLK & !X 0.023, CLK & X 0.034

Clock cost: CLK pin 1.96 fF (footer 1.05 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.0 fJ + cell 84.9 fJ; idle cycle: driver 24.6 fJ + cell 3.4 fJ

Evaluate delay 252.1 ps, precharge delay 420.8 ps (function bench, 5 fF, kit clock driver).

