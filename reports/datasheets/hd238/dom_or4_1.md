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

Constraints to CLK rise (A0): hold_fall 137.7 ps, setup_fall -115.4 ps, setup_rise -13.6 ps

Leakage (nW): !CLK 0.019, CLK & !X 0.019, CLK & X 0.034

Clock cost: CLK pin 1.95 fF (footer 1.04 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.0 fJ + cell 57.0 fJ; idle cycle: driver 24.6 fJ + cell 1.3 fJ

Evaluate delay 189.7 ps, precharge delay 211.6 ps (function bench, 5 fF, kit clock driver).

