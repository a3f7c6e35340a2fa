# fustr_hd__dcvs_xor2_1

Function: `X = A ^ B, X_N = !X (evaluate: CLK=1)`; area 21.270 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_xor2_1_layout.png) | ![schematic](img/dcvs_xor2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 2.01 |
| A_N | 1.75 |
| B | 0.72 |
| B_N | 0.74 |
| CLK | 2.59 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 239.1 | 109.7 | 15.5 |
| CLK -> X | fall | 233.4 | 82.3 | 26.9 |
| CLK -> X_N | rise | 268.2 | 111.1 | 20.5 |
| CLK -> X_N | fall | 264.0 | 91.6 | 27.7 |

Constraints to CLK rise (A): hold_fall — ps, hold_rise — ps, setup_fall -29.7 ps, setup_rise -16.7 ps

Leakage (nW): !CLK 0.433, CLK & !A & !B 0.672, CLK & !A & B 34.835, CLK & A & !B 6.127, CLK & A & B 32.347

Clock cost: CLK pin 2.58 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 27.2 fJ + cell 62.1 fJ

Evaluate delay 266.2 ps, precharge delay 257.4 ps (function bench, 5 fF, kit clock driver).

