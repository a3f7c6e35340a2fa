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

Constraints to CLK rise (A0): hold_fall 136.1 ps, setup_fall -114.3 ps, setup_rise -13.1 ps

Leakage (nW): !CLK 0.019, CLK & !X 0.019, CLK & X 0.034

Clock cost: CLK pin 1.96 fF (footer 1.04 fF, precharge 0.45 fF); energy per active cycle: CLK driver 25.1 fJ + cell 56.0 fJ; idle cycle: driver 24.6 fJ + cell 1.2 fJ

Evaluate delay 186.9 ps, precharge delay 209.1 ps (function bench, 5 fF, kit clock driver).

