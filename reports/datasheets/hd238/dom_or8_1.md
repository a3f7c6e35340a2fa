# fustr_hs__dom_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 18.612 um2 (hd238 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dom_or8_1_layout.png) | ![schematic](img/dom_or8_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.65 |
| A1 | 0.61 |
| A2 | 0.66 |
| A3 | 0.61 |
| A4 | 0.66 |
| A5 | 0.61 |
| A6 | 0.66 |
| A7 | 0.60 |
| CLK | 1.96 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 217.2 | 112.9 | 12.5 |
| CLK -> X | fall | 245.9 | 70.6 | 29.6 |
| A0 -> X | rise | 209.8 | 112.9 | 13.6 |
| A1 -> X | rise | 210.0 | 112.9 | 13.8 |
| A2 -> X | rise | 210.0 | 112.9 | 13.6 |
| A3 -> X | rise | 210.0 | 112.9 | 13.8 |
| A4 -> X | rise | 210.0 | 112.9 | 13.6 |
| A5 -> X | rise | 210.0 | 112.9 | 13.8 |
| A6 -> X | rise | 210.0 | 112.9 | 13.6 |
| A7 -> X | rise | 209.9 | 112.9 | 13.8 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or8_1 | tt | X | 217.2 | 245.9 | fall -83.0 / -564.3 | fall 115.1 / 1067.1 | rise 141.3 / 766.2 | — | 143.2 | 99.3 | 0.005 / 0.000 / 0.000 |
| dom_or8_1 | ss | X | 424.6 | 361.1 | fall -190.0 / -1402.6 | fall 268.1 / 1625.2 | rise 323.6 / 1485.6 | — | 337.1 | 127.9 | 0.010 / 0.000 / 0.000 |
| dom_or8_1 | ff | X | 149.4 | 178.7 | fall -55.6 / -298.6 | fall 76.1 / 1002.8 | rise 86.0 / 583.1 | — | 96.1 | 77.5 | 0.003 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.032, CLK & !X 0.032, CLK & X 0.034

Clock cost: CLK pin 1.95 fF (footer 1.05 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.0 fJ + cell 66.4 fJ; idle cycle: driver 24.6 fJ + cell 1.9 fJ

Evaluate delay 210.9 ps, precharge delay 282.8 ps (function bench, 5 fF, kit clock driver).

