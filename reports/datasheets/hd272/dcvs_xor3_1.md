# fustr_hd__dcvs_xor3_1

Function: `X = A ^ B ^ C, X_N = !X (evaluate: CLK=1)`; area 26.275 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_xor3_1_layout.png) | ![schematic](img/dcvs_xor3_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNT6 nfet_01v8 0.42/0.15, MNT7 nfet_01v8 0.42/0.15, MNT8 nfet_01v8 0.42/0.15, MNT9 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 1.54 |
| A_N | 1.25 |
| B | 1.27 |
| B_N | 1.43 |
| C | 0.61 |
| CLK | 2.64 |
| C_N | 0.64 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 311.3 | 127.2 | 11.9 |
| CLK -> X | fall | 228.8 | 66.6 | 29.4 |
| CLK -> X_N | rise | 335.0 | 130.9 | 16.3 |
| CLK -> X_N | fall | 247.5 | 70.9 | 29.7 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_xor3_1 | tt | X | 311.3 | 228.8 | rise -83.5 / 666.2, fall -88.7 / 655.5 | — | — | rise -89.3 / -664.9, fall -101.3 / -670.6 | 248.0 | 149.0 | 0.004 / 0.001 / 0.000 |
| dcvs_xor3_1 | tt | X_N | 335.0 | 247.5 | rise -83.5 / 666.2, fall -88.7 / 655.5 | — | — | rise -89.3 / -664.9, fall -101.3 / -670.6 | 248.0 | 149.0 | 0.004 / 0.000 / 0.000 |
| dcvs_xor3_1 | ss | X | 1133.4 | 322.8 | rise -194.3 / 277.3, fall -202.4 / 257.3 | — | — | rise -434.4 / -1881.8, fall -486.1 / -1895.7 | 917.8 | 172.9 | 0.010 / 0.000 / 0.000 |
| dcvs_xor3_1 | ss | X_N | 1209.5 | 349.3 | rise -194.3 / 277.3, fall -202.4 / 257.3 | — | — | rise -434.4 / -1881.8, fall -486.1 / -1895.7 | 917.8 | 172.9 | 0.008 / 0.000 / 0.000 |
| dcvs_xor3_1 | ff | X | 200.5 | 171.1 | rise -53.3 / 787.8, fall -55.7 / 771.9 | — | — | rise -52.1 / -372.9, fall -57.5 / -465.2 | 159.4 | 102.3 | 0.002 / 0.001 / 0.000 |
| dcvs_xor3_1 | ff | X_N | 215.0 | 184.8 | rise -53.3 / 787.8, fall -55.7 / 771.9 | — | — | rise -52.1 / -372.9, fall -57.5 / -465.2 | 159.4 | 102.3 | 0.003 / 0.000 / 0.000 |

Leakage (nW): !CLK 0.067, CLK & !A & !B & !C 16.790, CLK & !A & !B & C 46.489, CLK & !A & B & !C 78.620, CLK & !A & B & C 97.867, CLK & A & !B & !C 55.241, CLK & A & !B & C 62.933, CLK & A & B & !C 45.661, CLK & A & B & C 74.666

Clock cost: CLK pin 2.61 fF (footer 1.16 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 61.2 fJ

Evaluate delay 343.7 ps, precharge delay 235.2 ps (function bench, 5 fF, kit clock driver).

