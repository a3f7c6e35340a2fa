# fustr_hd__dcvs_and2_1

Function: `X = A & B, X_N = !X (evaluate: CLK=1)`; area 17.517 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_and2_1_layout.png) | ![schematic](img/dcvs_and2_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 0.79 |
| A_N | 0.70 |
| B | 0.76 |
| B_N | 0.70 |
| CLK | 2.59 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 220.0 | 106.9 | 14.1 |
| CLK -> X | fall | 213.1 | 80.6 | 24.3 |
| CLK -> X_N | rise | 207.8 | 99.4 | 18.2 |
| CLK -> X_N | fall | 258.5 | 87.0 | 28.0 |

Constraints to CLK rise (A): hold_fall — ps, hold_rise — ps, setup_fall 17.9 ps, setup_rise 12.9 ps

Leakage (nW): !CLK 0.422, CLK & !A & !B 0.235, CLK & !A & B 36.863, CLK & A & !B 0.235, CLK & A & B 0.242

Clock cost: CLK pin 2.59 fF (footer 1.18 fF, precharge 0.92 fF); energy per active cycle: CLK driver 27.1 fJ + cell 60.3 fJ

Evaluate delay 257.9 ps, precharge delay 251.3 ps (function bench, 5 fF, kit clock driver).

