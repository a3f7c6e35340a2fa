# fustr_hs__domkc_or16_1

Function: `X = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15 (evaluate: CLK=1)`; area 32.844 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/domkc_or16_1_layout.png) | ![schematic](img/domkc_or16_1_schematic.svg) |

Devices (schematic): MPPRE pfet_01v8 0.42/0.15, MNE0 nfet_01v8 0.42/0.15, MNE1 nfet_01v8 0.42/0.15, MNE2 nfet_01v8 0.42/0.15, MNE3 nfet_01v8 0.42/0.15, MNE4 nfet_01v8 0.42/0.15, MNE5 nfet_01v8 0.42/0.15, MNE6 nfet_01v8 0.42/0.15, MNE7 nfet_01v8 0.42/0.15, MNE8 nfet_01v8 0.42/0.15, MNE9 nfet_01v8 0.42/0.15, MNE10 nfet_01v8 0.42/0.15, MNE11 nfet_01v8 0.42/0.15, MNE12 nfet_01v8 0.42/0.15, MNE13 nfet_01v8 0.42/0.15, MNE14 nfet_01v8 0.42/0.15, MNE15 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO nfet_01v8 0.42/0.15, MPO pfet_01v8_hvt 0.64/0.15, MNC nfet_01v8 0.42/0.15, MPC pfet_01v8_hvt 0.42/0.15, MPPC pfet_01v8_hvt 0.42/0.15, MNTG nfet_01v8 0.42/0.15, MPTG pfet_01v8_hvt 0.42/0.15, MPK pfet_01v8_hvt 0.42/0.5

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A0 | 0.993 | CLK high, other inputs low, A0 rising (evaluate, discharges DYN) | 0.675 | CLK low, other inputs low, A0 falling (precharge) | 0.834 | evaluate: rise 0.993; precharge: rise 0.675, fall 0.675 |
| A1 | 0.968 | CLK high, other inputs low, A1 rising (evaluate, discharges DYN) | 0.638 | CLK low, other inputs low, A1 falling (precharge) | 0.803 | evaluate: rise 0.968; precharge: rise 0.638, fall 0.638 |
| A10 | 1.017 | CLK high, other inputs low, A10 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A10 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A11 | 0.965 | CLK high, other inputs low, A11 rising (evaluate, discharges DYN) | 0.635 | CLK low, other inputs low, A11 falling (precharge) | 0.800 | evaluate: rise 0.965; precharge: rise 0.635, fall 0.635 |
| A12 | 1.017 | CLK high, other inputs low, A12 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A12 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A13 | 0.967 | CLK high, other inputs low, A13 rising (evaluate, discharges DYN) | 0.637 | CLK low, other inputs low, A13 falling (precharge) | 0.802 | evaluate: rise 0.967; precharge: rise 0.637, fall 0.637 |
| A14 | 1.014 | CLK high, other inputs low, A14 rising (evaluate, discharges DYN) | 0.682 | CLK low, other inputs low, A14 falling (precharge) | 0.848 | evaluate: rise 1.014; precharge: rise 0.681, fall 0.682 |
| A15 | 0.967 | CLK high, other inputs low, A15 rising (evaluate, discharges DYN) | 0.641 | CLK low, other inputs low, A15 falling (precharge) | 0.804 | evaluate: rise 0.967; precharge: rise 0.640, fall 0.641 |
| A2 | 1.014 | CLK high, other inputs low, A2 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A2 falling (precharge) | 0.848 | evaluate: rise 1.014; precharge: rise 0.682, fall 0.683 |
| A3 | 0.964 | CLK high, other inputs low, A3 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A3 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| A4 | 1.017 | CLK high, other inputs low, A4 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A4 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A5 | 0.964 | CLK high, other inputs low, A5 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A5 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| A6 | 1.017 | CLK high, other inputs low, A6 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A6 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A7 | 0.964 | CLK high, other inputs low, A7 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A7 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| A8 | 1.017 | CLK high, other inputs low, A8 rising (evaluate, discharges DYN) | 0.683 | CLK low, other inputs low, A8 falling (precharge) | 0.850 | evaluate: rise 1.017; precharge: rise 0.682, fall 0.683 |
| A9 | 0.964 | CLK high, other inputs low, A9 rising (evaluate, discharges DYN) | 0.634 | CLK low, other inputs low, A9 falling (precharge) | 0.799 | evaluate: rise 0.964; precharge: rise 0.634, fall 0.634 |
| CLK | 5.953 | data inputs low, CLK rising (evaluate, no output rises) | 5.946 | data inputs low, CLK falling (precharge, no output falls) | 5.950 | data inputs low: rise 5.953, fall 5.946; evaluating vector: rise 5.645, fall 5.615 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 277.4 | 174.0 | 17.6 |
| CLK -> X | fall | 332.9 | 88.8 | 47.2 |
| A0 -> X | rise | 304.2 | 168.5 | 22.4 |
| A1 -> X | rise | 304.4 | 168.6 | 22.6 |
| A2 -> X | rise | 304.8 | 168.6 | 22.5 |
| A3 -> X | rise | 304.8 | 168.6 | 22.6 |
| A4 -> X | rise | 305.4 | 168.7 | 22.5 |
| A5 -> X | rise | 305.0 | 168.7 | 22.6 |
| A6 -> X | rise | 305.6 | 168.8 | 22.5 |
| A7 -> X | rise | 305.1 | 168.7 | 22.6 |
| A8 -> X | rise | 305.7 | 168.8 | 22.5 |
| A9 -> X | rise | 305.2 | 168.7 | 22.7 |
| A10 -> X | rise | 305.7 | 168.8 | 22.5 |
| A11 -> X | rise | 305.1 | 168.7 | 22.7 |
| A12 -> X | rise | 305.6 | 168.8 | 22.5 |
| A13 -> X | rise | 305.0 | 168.7 | 22.7 |
| A14 -> X | rise | 305.4 | 168.8 | 22.5 |
| A15 -> X | rise | 299.3 | 167.5 | 22.5 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| domkc_or16_1 | tt | X | 277.4 | 332.9 | fall -116.0 / -760.9 | fall 156.0 / 1261.7 | rise 185.6 / 744.8 | — | 176.8 | 162.9 | 0.136 / 0.075 / 0.028 |
| domkc_or16_1 | ss | X | 505.9 | 487.4 | fall -233.5 / -1463.1 | fall 359.8 / 1729.3 | rise 460.6 / 1592.3 | — | 383.3 | 226.8 | 0.127 / 0.093 / 0.035 |
| domkc_or16_1 | ff | X | 193.8 | 242.3 | fall -76.4 / -472.1 | fall 106.7 / 1120.2 | rise 128.8 / 510.4 | — | 117.6 | 108.8 | 0.148 / 0.058 / 0.026 |

Leakage (nW): !CLK 0.117, CLK & !X 0.080, CLK & X 0.047

Clock cost: CLK pin 5.95 fF (footer 1.05 fF, keeper_control 2.18 fF, precharge 0.45 fF); energy per active cycle: CLK driver 36.8 fJ + cell 92.2 fJ; idle cycle: driver 38.9 fJ + cell 19.8 fJ

Evaluate delay 269.8 ps, precharge delay 444.7 ps (function bench, 5 fF, kit clock driver).

