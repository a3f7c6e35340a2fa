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
| CLK | 1.95 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 196.7 | 115.1 | 12.1 |
| CLK -> X | fall | 205.3 | 68.1 | 23.2 |
| A0 -> X | rise | 190.6 | 111.3 | 13.0 |

Constraints to CLK rise (A0): hold_fall 163.5 ps, setup_fall -94.9 ps, setup_rise -11.5 ps

Leakage (nW): !CLK 0.019, CLK & !X 0.019, CLK & X 0.034

Clock cost: CLK pin 1.95 fF (footer 1.05 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.8 fJ + cell 57.1 fJ; idle cycle: driver 25.3 fJ + cell 1.5 fJ

Evaluate delay 191.4 ps, precharge delay 214.5 ps (function bench, 5 fF, kit clock driver).

