# fustr_hs__domkc_or16_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15 (evaluate: CLK=1)`; area 32.844 um2 (hd238 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/domkc_or16_1_layout.png) | ![schematic](img/domkc_or16_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNE8 nfet_01v8 0.42/0.15, MNE9 nfet_01v8 0.42/0.15, MNE10 nfet_01v8 0.42/0.15, MNE11 nfet_01v8 0.42/0.15, MNE12 nfet_01v8 0.42/0.15, MNE13 nfet_01v8 0.42/0.15, MNE14 nfet_01v8 0.42/0.15, MNE15 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MNC nfet_01v8 0.42/0.15, MPC pfet_01v8_hvt 0.42/0.15, MPPC pfet_01v8_hvt 0.42/0.15, MNTG nfet_01v8 0.42/0.15, MPTG pfet_01v8_hvt 0.42/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.66 |
| A1 | 0.62 |
| A10 | 0.67 |
| A11 | 0.61 |
| A12 | 0.67 |
| A13 | 0.62 |
| A14 | 0.66 |
| A15 | 0.62 |
| A2 | 0.66 |
| A3 | 0.61 |
| A4 | 0.67 |
| A5 | 0.61 |
| A6 | 0.67 |
| A7 | 0.61 |
| A8 | 0.67 |
| A9 | 0.61 |
| CLK | 5.95 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 253.7 | 147.4 | 18.6 |
| CLK -> X | fall | 320.9 | 76.2 | 47.3 |
| A0 -> X | rise | 272.4 | 144.2 | 21.9 |
| A1 -> X | rise | 272.5 | 144.2 | 22.1 |
| A2 -> X | rise | 272.5 | 144.2 | 21.9 |
| A3 -> X | rise | 272.5 | 144.2 | 22.1 |
| A4 -> X | rise | 272.5 | 144.2 | 21.9 |
| A5 -> X | rise | 272.5 | 144.2 | 22.1 |
| A6 -> X | rise | 272.5 | 144.2 | 21.9 |
| A7 -> X | rise | 272.5 | 144.2 | 22.1 |
| A8 -> X | rise | 272.5 | 144.2 | 21.9 |
| A9 -> X | rise | 272.5 | 144.2 | 22.1 |
| A10 -> X | rise | 272.5 | 144.2 | 21.9 |
| A11 -> X | rise | 272.5 | 144.2 | 22.1 |
| A12 -> X | rise | 272.5 | 144.2 | 21.9 |
| A13 -> X | rise | 272.5 | 144.2 | 22.1 |
| A14 -> X | rise | 272.5 | 144.2 | 21.9 |
| A15 -> X | rise | 272.5 | 144.2 | 22.0 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkc_or16_1 | tt | X | 253.7 | 320.9 | fall -108.3 / -661.9 | fall 143.5 / 1212.8 | rise 154.3 / 751.2 | — | 152.3 | 153.3 | 0.129 / 0.061 / 0.022 |
| domkc_or16_1 | ss | X | 467.8 | 477.8 | fall -228.8 / -1438.8 | fall 339.9 / 1686.1 | rise 403.5 / 1557.8 | — | 348.8 | 215.1 | 0.124 / 0.085 / 0.030 |
| domkc_or16_1 | ff | X | 173.6 | 228.3 | fall -65.9 / -383.5 | fall 95.2 / 1111.7 | rise 104.7 / 491.1 | — | 97.5 | 101.5 | 0.131 / 0.046 / 0.018 |

Leakage (nW): !CLK 0.072, CLK & !X 0.195, CLK & X 0.047

Clock cost: CLK pin 5.94 fF (footer 1.05 fF, keeper_control 2.18 fF, precharge 0.45 fF); energy per active cycle: CLK driver 37.3 fJ + cell 93.5 fJ; idle cycle: driver 38.9 fJ + cell 20.0 fJ

Evaluate delay 245.4 ps, precharge delay 424.3 ps (function bench, 5 fF, kit clock driver).

