# fustr_hd__dom_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 21.270 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dom_or8_1_layout.png) | ![schematic](img/dom_or8_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.72 |
| A1 | 0.71 |
| A2 | 0.78 |
| A3 | 0.71 |
| A4 | 0.78 |
| A5 | 0.71 |
| A6 | 0.78 |
| A7 | 0.69 |
| CLK | 1.97 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 213.1 | 110.7 | 11.9 |
| CLK -> X | fall | 241.7 | 69.0 | 29.1 |
| A0 -> X | rise | 205.6 | 110.7 | 13.0 |
| A1 -> X | rise | 205.7 | 110.7 | 13.2 |
| A2 -> X | rise | 205.7 | 110.7 | 13.0 |
| A3 -> X | rise | 205.7 | 110.7 | 13.2 |
| A4 -> X | rise | 205.7 | 110.7 | 13.0 |
| A5 -> X | rise | 205.7 | 110.7 | 13.2 |
| A6 -> X | rise | 205.7 | 110.7 | 13.0 |
| A7 -> X | rise | 205.7 | 110.7 | 13.0 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_or8_1 | tt | X | 213.1 | 241.7 | fall -82.7 / -564.0 | fall 112.7 / 1056.8 | rise 123.5 / 752.9 | — | 138.8 | 97.8 | 0.005 / 0.000 / 0.000 |
| dom_or8_1 | ss | X | 416.2 | 355.2 | fall -184.9 / -1396.8 | fall 261.6 / 1616.5 | rise 288.7 / 1480.7 | — | 327.5 | 125.3 | 0.010 / 0.000 / 0.000 |
| dom_or8_1 | ff | X | 146.4 | 175.5 | fall -54.6 / -299.1 | fall 75.0 / 1013.7 | rise 83.9 / 578.3 | — | 92.8 | 76.3 | 0.003 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.032, CLK & !X 0.032, CLK & X 0.034

Clock cost: CLK pin 1.97 fF (footer 1.05 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.1 fJ + cell 65.0 fJ; idle cycle: driver 24.8 fJ + cell 1.6 fJ

Evaluate delay 207.0 ps, precharge delay 278.4 ps (function bench, 5 fF, kit clock driver).

