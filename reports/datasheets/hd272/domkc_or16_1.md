# fustr_hd__domkc_or16_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15 (evaluate: CLK=1)`; area 37.536 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/domkc_or16_1_layout.png) | ![schematic](img/domkc_or16_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNE8 nfet_01v8 0.42/0.15, MNE9 nfet_01v8 0.42/0.15, MNE10 nfet_01v8 0.42/0.15, MNE11 nfet_01v8 0.42/0.15, MNE12 nfet_01v8 0.42/0.15, MNE13 nfet_01v8 0.42/0.15, MNE14 nfet_01v8 0.42/0.15, MNE15 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MNC nfet_01v8 0.42/0.15, MPC pfet_01v8_hvt 0.42/0.15, MPPC pfet_01v8_hvt 0.42/0.15, MNTG nfet_01v8 0.42/0.15, MPTG pfet_01v8_hvt 0.42/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 1.053 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.740 | CLK low, other inputs low, A0 falling (precharge) | 0.897 | evaluate: rise 1.053; precharge: rise 0.740, fall 0.740 |
| A1 | 1.054 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A1 falling (precharge) | 0.892 | evaluate: rise 1.054; precharge: rise 0.729, fall 0.729 |
| A10 | 1.122 | CLK high, other inputs low, A10 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A10 falling (precharge) | 0.960 | evaluate: rise 1.122; precharge: rise 0.797, fall 0.797 |
| A11 | 1.055 | CLK high, other inputs low, A11 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A11 falling (precharge) | 0.892 | evaluate: rise 1.055; precharge: rise 0.729, fall 0.729 |
| A12 | 1.122 | CLK high, other inputs low, A12 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A12 falling (precharge) | 0.960 | evaluate: rise 1.122; precharge: rise 0.797, fall 0.797 |
| A13 | 1.057 | CLK high, other inputs low, A13 rising (evaluate, discharges DYN) | 0.731 | CLK low, other inputs low, A13 falling (precharge) | 0.894 | evaluate: rise 1.057; precharge: rise 0.731, fall 0.731 |
| A14 | 1.123 | CLK high, other inputs low, A14 rising (evaluate, discharges DYN) | 0.801 | CLK low, other inputs low, A14 falling (precharge) | 0.962 | evaluate: rise 1.123; precharge: rise 0.801, fall 0.801 |
| A15 | 1.052 | CLK high, other inputs low, A15 rising (evaluate, discharges DYN) | 0.724 | CLK low, other inputs low, A15 falling (precharge) | 0.888 | evaluate: rise 1.052; precharge: rise 0.723, fall 0.724 |
| A2 | 1.122 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A2 falling (precharge) | 0.960 | evaluate: rise 1.122; precharge: rise 0.797, fall 0.797 |
| A3 | 1.054 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A3 falling (precharge) | 0.892 | evaluate: rise 1.054; precharge: rise 0.729, fall 0.729 |
| A4 | 1.122 | CLK high, other inputs low, A4 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A4 falling (precharge) | 0.960 | evaluate: rise 1.122; precharge: rise 0.797, fall 0.797 |
| A5 | 1.054 | CLK high, other inputs low, A5 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A5 falling (precharge) | 0.892 | evaluate: rise 1.054; precharge: rise 0.729, fall 0.729 |
| A6 | 1.122 | CLK high, other inputs low, A6 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A6 falling (precharge) | 0.960 | evaluate: rise 1.122; precharge: rise 0.797, fall 0.797 |
| A7 | 1.054 | CLK high, other inputs low, A7 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A7 falling (precharge) | 0.892 | evaluate: rise 1.054; precharge: rise 0.729, fall 0.729 |
| A8 | 1.122 | CLK high, other inputs low, A8 rising (evaluate, discharges DYN) | 0.797 | CLK low, other inputs low, A8 falling (precharge) | 0.960 | evaluate: rise 1.122; precharge: rise 0.797, fall 0.797 |
| A9 | 1.054 | CLK high, other inputs low, A9 rising (evaluate, discharges DYN) | 0.729 | CLK low, other inputs low, A9 falling (precharge) | 0.892 | evaluate: rise 1.054; precharge: rise 0.729, fall 0.729 |
| CLK | 6.085 | data inputs low, CLK rising (evaluate, no output rises) | 6.078 | data inputs low, CLK falling (precharge, no output falls) | 6.081 | data inputs low: rise 6.085, fall 6.078; evaluating vector: rise 5.920, fall 5.888 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 275.9 | 169.8 | 16.9 |
| CLK -> X | fall | 325.1 | 86.6 | 46.9 |
| A0 -> X | rise | 297.0 | 164.8 | 21.5 |
| A1 -> X | rise | 297.1 | 164.9 | 21.7 |
| A2 -> X | rise | 297.5 | 164.9 | 21.6 |
| A3 -> X | rise | 297.5 | 164.9 | 21.7 |
| A4 -> X | rise | 297.8 | 164.9 | 21.6 |
| A5 -> X | rise | 297.7 | 164.9 | 21.7 |
| A6 -> X | rise | 297.9 | 165.0 | 21.6 |
| A7 -> X | rise | 297.8 | 165.0 | 21.7 |
| A8 -> X | rise | 298.0 | 165.0 | 21.6 |
| A9 -> X | rise | 297.9 | 165.0 | 21.7 |
| A10 -> X | rise | 298.0 | 165.0 | 21.6 |
| A11 -> X | rise | 297.8 | 165.0 | 21.7 |
| A12 -> X | rise | 298.0 | 165.0 | 21.6 |
| A13 -> X | rise | 297.7 | 165.0 | 21.7 |
| A14 -> X | rise | 297.8 | 165.0 | 21.6 |
| A15 -> X | rise | 292.4 | 163.9 | 21.5 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkc_or16_1 | tt | X | 275.9 | 325.1 | fall -115.8 / -760.5 | fall 157.3 / 1255.1 | rise 184.6 / 743.7 | — | 178.5 | 162.0 | 0.123 / 0.067 / 0.025 |
| domkc_or16_1 | ss | X | 507.7 | 480.1 | fall -237.5 / -1465.8 | fall 362.5 / 1730.3 | rise 430.3 / 1597.1 | — | 388.3 | 226.7 | 0.116 / 0.086 / 0.032 |
| domkc_or16_1 | ff | X | 192.1 | 234.8 | fall -78.2 / -471.2 | fall 106.0 / 1129.0 | rise 127.7 / 502.3 | — | 117.8 | 107.8 | 0.133 / 0.052 / 0.022 |

Leakage (nW): !CLK 0.117, CLK & !X 0.080, CLK & X 0.047

Clock cost: CLK pin 6.08 fF (footer 1.05 fF, keeper_control 2.18 fF, precharge 0.45 fF); energy per active cycle: CLK driver 37.6 fJ + cell 90.9 fJ; idle cycle: driver 39.4 fJ + cell 18.8 fJ

Evaluate delay 269.0 ps, precharge delay 438.6 ps (function bench, 5 fF, kit clock driver).

