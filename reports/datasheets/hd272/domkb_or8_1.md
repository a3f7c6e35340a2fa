# fustr_hd__domkb_or8_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 (evaluate: CLK=1)`; area 38.787 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/domkb_or8_1_layout.png) | ![schematic](img/domkb_or8_1_schematic.svg) |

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
| CLK | 5.79 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 141.2 | 131.7 | 15.0 |
| CLK -> X | fall | 258.8 | 66.3 | 37.8 |
| A0 -> X | rise | 121.0 | 147.8 | 46.3 |
| A1 -> X | rise | 121.1 | 147.7 | 46.5 |
| A2 -> X | rise | 121.1 | 147.7 | 46.4 |
| A3 -> X | rise | 121.1 | 147.7 | 46.5 |
| A4 -> X | rise | 121.1 | 147.7 | 46.4 |
| A5 -> X | rise | 121.1 | 147.7 | 46.5 |
| A6 -> X | rise | 121.2 | 147.7 | 46.4 |
| A7 -> X | rise | 121.2 | 147.7 | 46.4 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkb_or8_1 | tt | X | 141.2 | 258.8 | fall -53.4 / -284.9 | fall 87.3 / 1005.0 | rise 76.7 / 1170.5 | — | 99.9 | — | 0.176 / 0.176 / 0.176 |
| domkb_or8_1 | ss | X | 252.0 | 317.7 | fall -89.8 / -899.3 | fall — / 2721.9 | rise 153.1 / 1339.4 | — | 200.4 | — | 0.169 / 0.169 / 0.169 |
| domkb_or8_1 | ff | X | 94.4 | 186.9 | fall -37.1 / -30.3 | fall 58.5 / 1033.4 | rise 55.1 / 1271.2 | — | 64.2 | — | 0.175 / 0.175 / 0.175 |

Leakage (nW): !CLK 0.046, CLK & !X 160190.267, CLK & X 244.943

Clock cost: CLK pin 5.78 fF (footer 1.05 fF, keeper_control 1.99 fF, precharge 0.45 fF); energy per active cycle: CLK driver 38.7 fJ + cell 75.0 fJ; idle cycle: driver 38.3 fJ + cell 331.4 fJ

Evaluate delay 137.9 ps, precharge delay 302.9 ps (function bench, 5 fF, kit clock driver).

