# fustr_hd__dcvs_xor2_1

Function: `X = A ^ B, X_N = !X (evaluate: CLK=1)`; area 21.270 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_xor2_1_layout.png) | ![schematic](img/dcvs_xor2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 1.36 |
| A_N | 1.42 |
| B | 0.60 |
| B_N | 0.65 |
| CLK | 2.65 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 233.6 | 115.3 | 10.4 |
| CLK -> X | fall | 203.4 | 62.4 | 24.6 |
| CLK -> X_N | rise | 256.9 | 118.5 | 14.6 |
| CLK -> X_N | fall | 228.0 | 66.8 | 25.8 |

Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the bench slew and load; checks of the first data input at the smallest / largest data/CLK slew pair; CLK min pulse at the smallest CLK slew:

| cell | corner | out | evaluate | precharge | setup_rising | hold_rising | setup_falling | hold_falling | min high | min low | CLK feedthrough (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_xor2_1 | tt | X | 233.6 | 203.4 | rise -53.6 / 604.5, fall -55.2 / 621.5 | — | — | rise -67.9 / -569.0, fall -77.8 / -570.1 | 178.8 | 102.3 | 0.004 / 0.001 / 0.000 |
| dcvs_xor2_1 | tt | X_N | 256.9 | 228.0 | rise -53.6 / 604.5, fall -55.2 / 621.5 | — | — | rise -67.9 / -569.0, fall -77.8 / -570.1 | 178.8 | 102.3 | 0.004 / 0.000 / 0.000 |
| dcvs_xor2_1 | ss | X | 588.5 | 290.2 | rise -105.9 / 459.6, fall -109.5 / 445.2 | — | — | rise -200.6 / -1478.9, fall -232.7 / -1489.4 | 478.1 | 126.0 | 0.010 / 0.001 / 0.000 |
| dcvs_xor2_1 | ss | X_N | 644.0 | 325.1 | rise -105.9 / 459.6, fall -109.5 / 445.2 | — | — | rise -200.6 / -1478.9, fall -232.7 / -1489.4 | 478.1 | 126.0 | 0.009 / 0.000 / 0.000 |
| dcvs_xor2_1 | ff | X | 155.8 | 151.6 | rise -30.5 / 776.7, fall -32.1 / 746.4 | — | — | rise -39.5 / -361.9, fall -48.4 / -365.7 | 117.2 | 78.8 | 0.002 / 0.001 / 0.000 |
| dcvs_xor2_1 | ff | X_N | 170.5 | 169.8 | rise -30.5 / 776.7, fall -32.1 / 746.4 | — | — | rise -39.5 / -361.9, fall -48.4 / -365.7 | 117.2 | 78.8 | 0.003 / 0.001 / 0.000 |

Leakage (nW): !CLK 0.049, CLK & !A & !B 0.098, CLK & !A & B 17.590, CLK & A & !B 42.187, CLK & A & B 47.805

Clock cost: CLK pin 2.62 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 55.3 fJ

Evaluate delay 259.2 ps, precharge delay 212.2 ps (function bench, 5 fF, kit clock driver).

