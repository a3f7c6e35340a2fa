# fustr_hs__domkc_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 24.086 um2 (hd238 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/domkc_or8_1_layout.png) | ![schematic](img/domkc_or8_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MNC nfet_01v8 0.42/0.15, MPC pfet_01v8_hvt 0.42/0.15, MPPC pfet_01v8_hvt 0.42/0.15, MNTG nfet_01v8 0.42/0.15, MPTG pfet_01v8_hvt 0.42/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.65 |
| A1 | 0.61 |
| A2 | 0.66 |
| A3 | 0.61 |
| A4 | 0.66 |
| A5 | 0.61 |
| A6 | 0.66 |
| A7 | 0.62 |
| CLK | 5.95 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 191.4 | 145.3 | 14.3 |
| CLK -> X | fall | 244.3 | 62.9 | 34.8 |
| A0 -> X | rise | 234.0 | 140.5 | 20.6 |
| A1 -> X | rise | 234.2 | 140.5 | 20.8 |
| A2 -> X | rise | 234.2 | 140.5 | 20.7 |
| A3 -> X | rise | 234.2 | 140.5 | 20.8 |
| A4 -> X | rise | 234.2 | 140.5 | 20.7 |
| A5 -> X | rise | 234.2 | 140.5 | 20.8 |
| A6 -> X | rise | 234.2 | 140.5 | 20.6 |
| A7 -> X | rise | 234.1 | 140.5 | 20.8 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkc_or8_1 | tt | X | 191.4 | 244.3 | fall -68.5 / -474.2 | fall 100.3 / 1047.9 | rise 124.4 / 689.9 | — | 109.4 | 105.0 | 0.127 / 0.061 / 0.022 |
| domkc_or8_1 | ss | X | 332.4 | 358.1 | fall -109.7 / -1137.1 | fall 225.7 / 1435.1 | rise 332.3 / 1556.6 | — | 237.2 | 148.1 | 0.123 / 0.086 / 0.031 |
| domkc_or8_1 | ff | X | 131.9 | 177.2 | fall -49.3 / -214.7 | fall 68.1 / 1086.9 | rise 84.9 / 464.8 | — | 71.8 | 72.6 | 0.130 / 0.046 / 0.018 |

Leakage (nW): !CLK 0.046, CLK & !X 0.056, CLK & X 0.047

Clock cost: CLK pin 5.94 fF (footer 1.05 fF, keeper_control 2.18 fF, precharge 0.45 fF); energy per active cycle: CLK driver 37.4 fJ + cell 72.5 fJ; idle cycle: driver 38.8 fJ + cell 18.5 fJ

Evaluate delay 187.1 ps, precharge delay 287.0 ps (function bench, 5 fF, kit clock driver).

