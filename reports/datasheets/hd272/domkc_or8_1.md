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
| A1 -> X | rise | 231.7 | 138.6 | 20.1 |
| A2 -> X | rise | 231.7 | 138.6 | 19.9 |
| A3 -> X | rise | 231.7 | 138.6 | 20.1 |
| A4 -> X | rise | 231.7 | 138.6 | 19.9 |
| A5 -> X | rise | 231.7 | 138.6 | 20.1 |
| A6 -> X | rise | 231.6 | 138.6 | 19.9 |
| A7 -> X | rise | 231.7 | 138.6 | 20.0 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkc_or8_1 | tt | X | 193.2 | 243.6 | fall -69.7 / -480.1 | fall 102.8 / 1055.1 | rise 126.0 / 691.1 | — | 112.4 | 105.8 | 0.128 / 0.058 / 0.021 |
| domkc_or8_1 | ss | X | 340.5 | 357.8 | fall -129.0 / -1157.2 | fall 232.9 / 1448.3 | rise 342.8 / 1570.3 | — | 246.3 | 133.0 | 0.123 / 0.082 / 0.029 |
| domkc_or8_1 | ff | X | 132.6 | 176.5 | fall -49.9 / -214.5 | fall 69.5 / 1093.2 | rise 85.5 / 470.2 | — | 72.5 | 72.7 | 0.127 / 0.046 / 0.017 |

Leakage (nW): !CLK 0.046, CLK & !X 0.055, CLK & X 0.047

Clock cost: CLK pin 6.07 fF (footer 1.04 fF, keeper_control 2.18 fF, precharge 0.45 fF); energy per active cycle: CLK driver 38.3 fJ + cell 71.9 fJ; idle cycle: driver 39.3 fJ + cell 17.8 fJ

Evaluate delay 189.6 ps, precharge delay 286.7 ps (function bench, 5 fF, kit clock driver).

