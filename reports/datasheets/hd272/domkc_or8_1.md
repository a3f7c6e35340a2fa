# fustr_hd__domkc_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 27.526 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/domkc_or8_1_layout.png) | ![schematic](img/domkc_or8_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MNC nfet_01v8 0.42/0.15, MPC pfet_01v8_hvt 0.42/0.15, MPPC pfet_01v8_hvt 0.42/0.15, MNTG nfet_01v8 0.42/0.15, MPTG pfet_01v8_hvt 0.42/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.72 |
| A1 | 0.71 |
| A2 | 0.78 |
| A3 | 0.71 |
| A4 | 0.78 |
| A5 | 0.71 |
| A6 | 0.78 |
| A7 | 0.70 |
| CLK | 6.08 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 193.2 | 142.5 | 13.8 |
| CLK -> X | fall | 243.6 | 63.0 | 35.0 |
| A0 -> X | rise | 231.5 | 138.6 | 19.9 |

Constraints to CLK rise (A0): hold_fall 146.2 ps, setup_fall — ps, setup_rise -10.5 ps

Leakage (nW): !CLK 0.046, CLK & !X 0.055, CLK & X 0.047

Clock cost: CLK pin 6.07 fF (footer 1.04 fF, keeper_control 2.18 fF, precharge 0.45 fF); energy per active cycle: CLK driver 38.3 fJ + cell 71.9 fJ; idle cycle: driver 39.3 fJ + cell 17.8 fJ

Evaluate delay 189.6 ps, precharge delay 286.7 ps (function bench, 5 fF, kit clock driver).

