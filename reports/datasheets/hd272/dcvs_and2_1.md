# fustr_hd__dcvs_and2_1

Function: `X = A & B, X_N = !X (evaluate: CLK=1)`; area 17.517 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_and2_1_layout.png) | ![schematic](img/dcvs_and2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 0.59 |
| A_N | 0.63 |
| B | 0.68 |
| B_N | 0.78 |
| CLK | 2.65 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 229.0 | 114.8 | 10.8 |
| CLK -> X | fall | 199.1 | 61.7 | 23.4 |
| CLK -> X_N | rise | 212.3 | 112.6 | 14.3 |
| CLK -> X_N | fall | 233.9 | 67.3 | 26.0 |

Constraints to CLK rise (A): hold_fall -91.8 ps, hold_rise -108.4 ps, setup_fall -5.8 ps, setup_rise -12.1 ps

Leakage (nW): !CLK 0.039, CLK & !A & !B 0.043, CLK & !A & B 0.081, CLK & A & !B 0.043, CLK & A & B 0.046

Clock cost: CLK pin 2.63 fF (footer 1.18 fF, precharge 0.92 fF); energy per active cycle: CLK driver 26.6 fJ + cell 54.5 fJ

Evaluate delay 261.1 ps, precharge delay 218.2 ps (function bench, 5 fF, kit clock driver).

