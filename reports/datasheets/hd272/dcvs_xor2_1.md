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

Constraints to CLK rise (A): hold_fall -99.8 ps, hold_rise -89.6 ps, setup_fall -41.4 ps, setup_rise -39.4 ps

Leakage (nW): !CLK 0.049, CLK & !A & !B 0.098, CLK & !A & B 17.590, CLK & A & !B 42.187, CLK & A & B 47.805

Clock cost: CLK pin 2.62 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 55.3 fJ

Evaluate delay 259.2 ps, precharge delay 212.2 ps (function bench, 5 fF, kit clock driver).

