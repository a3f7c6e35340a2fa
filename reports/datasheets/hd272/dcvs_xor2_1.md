# fustr_hd__dcvs_xor2_1

Function: `X = A ^ B, X_N = !X (evaluate: CLK=1)`; area 21.270 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_xor2_1_layout.png) | ![schematic](img/dcvs_xor2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 1.35 |
| A_N | 1.41 |
| B | 0.59 |
| B_N | 0.64 |
| CLK | 2.63 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 235.8 | 117.5 | 10.6 |
| CLK -> X | fall | 203.4 | 67.0 | 24.7 |
| CLK -> X_N | rise | 259.4 | 121.4 | 14.6 |
| CLK -> X_N | fall | 227.9 | 72.7 | 25.8 |

Constraints to CLK rise (A): hold_fall -59.5 ps, hold_rise -52.7 ps, setup_fall -41.1 ps, setup_rise -39.5 ps

Leakage (nW): !CLK 0.049, CLK & !A & !B 0.098, CLK & !A & B 17.589, CLK & A & !B 42.183, CLK & A & B 47.819

Clock cost: CLK pin 2.62 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 27.3 fJ + cell 55.3 fJ

Evaluate delay 261.4 ps, precharge delay 214.3 ps (function bench, 5 fF, kit clock driver).

