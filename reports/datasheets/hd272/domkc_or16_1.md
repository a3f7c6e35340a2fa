# fustr_hd__domkc_or16_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15 (evaluate: CLK=1)`; area 37.536 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/domkc_or16_1_layout.png) | ![schematic](img/domkc_or16_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNE8 nfet_01v8 0.42/0.15, MNE9 nfet_01v8 0.42/0.15, MNE10 nfet_01v8 0.42/0.15, MNE11 nfet_01v8 0.42/0.15, MNE12 nfet_01v8 0.42/0.15, MNE13 nfet_01v8 0.42/0.15, MNE14 nfet_01v8 0.42/0.15, MNE15 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MNC nfet_01v8 0.42/0.15, MPC pfet_01v8_hvt 0.42/0.15, MPPC pfet_01v8_hvt 0.42/0.15, MNTG nfet_01v8 0.42/0.15, MPTG pfet_01v8_hvt 0.42/0.15, MPK pfet_01v8_hvt 0.42/0.5

| pin | C (fF) |
|---|---|
| A0 | 0.72 |
| A1 | 0.71 |
| A10 | 0.78 |
| A11 | 0.71 |
| A12 | 0.78 |
| A13 | 0.71 |
| A14 | 0.78 |
| A15 | 0.71 |
| A2 | 0.78 |
| A3 | 0.71 |
| A4 | 0.78 |
| A5 | 0.71 |
| A6 | 0.78 |
| A7 | 0.71 |
| A8 | 0.78 |
| A9 | 0.71 |
| CLK | 6.08 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 252.9 | 144.8 | 18.0 |
| CLK -> X | fall | 317.6 | 75.5 | 47.0 |
| A0 -> X | rise | 267.4 | 142.1 | 21.1 |
| A1 -> X | rise | 267.5 | 142.1 | 21.2 |
| A2 -> X | rise | 267.5 | 142.1 | 21.1 |
| A3 -> X | rise | 267.5 | 142.1 | 21.2 |
| A4 -> X | rise | 267.5 | 142.1 | 21.1 |
| A5 -> X | rise | 267.5 | 142.1 | 21.2 |
| A6 -> X | rise | 267.5 | 142.1 | 21.1 |
| A7 -> X | rise | 267.5 | 142.1 | 21.2 |
| A8 -> X | rise | 267.5 | 142.1 | 21.1 |
| A9 -> X | rise | 267.5 | 142.1 | 21.2 |
| A10 -> X | rise | 267.5 | 142.1 | 21.1 |
| A11 -> X | rise | 267.5 | 142.1 | 21.2 |
| A12 -> X | rise | 267.5 | 142.1 | 21.1 |
| A13 -> X | rise | 267.5 | 142.1 | 21.2 |
| A14 -> X | rise | 267.5 | 142.1 | 21.1 |
| A15 -> X | rise | 267.5 | 142.1 | 21.1 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkc_or16_1 | tt | X | 252.9 | 317.6 | fall -108.6 / -661.8 | fall 143.7 / 1207.9 | rise 153.8 / 748.3 | — | 152.3 | 135.3 | 0.130 / 0.058 / 0.021 |
| domkc_or16_1 | ss | X | 471.4 | 473.6 | fall -237.8 / -1441.8 | fall 343.6 / 1687.3 | rise 407.8 / 1564.2 | — | 354.7 | 215.2 | 0.125 / 0.082 / 0.029 |
| domkc_or16_1 | ff | X | 172.3 | 225.6 | fall -65.9 / -383.1 | fall 94.1 / 1106.9 | rise 91.4 / 491.8 | — | 97.3 | 100.7 | 0.128 / 0.046 / 0.017 |

Leakage (nW): !CLK 0.072, CLK & !X 0.149, CLK & X 0.047

Clock cost: CLK pin 6.07 fF (footer 1.05 fF, keeper_control 2.18 fF, precharge 0.45 fF); energy per active cycle: CLK driver 38.2 fJ + cell 92.2 fJ; idle cycle: driver 39.3 fJ + cell 19.0 fJ

Evaluate delay 245.3 ps, precharge delay 421.0 ps (function bench, 5 fF, kit clock driver).

