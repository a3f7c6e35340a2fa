# fustr_hd__dcvs_xor3_1

Function: `X = A ^ B ^ C, X_N = !X (evaluate: CLK=1)`; area 26.275 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/dcvs_xor3_1_layout.png) | ![schematic](img/dcvs_xor3_1_schematic.svg) |

Devices (schematic): MPP1 pfet_01v8 0.42/0.15, MPP0 pfet_01v8 0.42/0.15, MPK1 pfet_01v8_hvt 0.42/0.5, MPK0 pfet_01v8_hvt 0.42/0.5, MNT0 nfet_01v8 0.42/0.15, MNT1 nfet_01v8 0.42/0.15, MNT2 nfet_01v8 0.42/0.15, MNT3 nfet_01v8 0.42/0.15, MNT4 nfet_01v8 0.42/0.15, MNT5 nfet_01v8 0.42/0.15, MNT6 nfet_01v8 0.42/0.15, MNT7 nfet_01v8 0.42/0.15, MNT8 nfet_01v8 0.42/0.15, MNT9 nfet_01v8 0.42/0.15, MNF0 nfet_01v8 0.42/0.15, MNF1 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO1 pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 1.77 |
| A_N | 1.43 |
| B | 1.98 |
| B_N | 1.80 |
| C | 0.72 |
| CLK | 2.60 |
| C_N | 0.76 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| CLK -> X | rise | 309.6 | 120.5 | 16.6 |
| CLK -> X | fall | 258.7 | 87.5 | 31.5 |
| CLK -> X_N | rise | 358.9 | 127.7 | 22.3 |
| CLK -> X_N | fall | 296.9 | 89.4 | 33.8 |

Constraints to CLK rise (A): hold_fall — ps, hold_rise — ps, setup_fall -79.9 ps, setup_rise -73.0 ps

Leakage (nW): !CLK 0.451, CLK & !A & !B & !C 72.317, CLK & !A & !B & C 78.486, CLK & !A & B & !C 82.950, CLK & !A & B & C 113.820, CLK & A & !B & !C 53.632, CLK & A & !B & C 52.314, CLK & A & B & !C 66.539, CLK & A & B & C 85.686

Clock cost: CLK pin 2.59 fF (footer 1.17 fF, precharge 0.92 fF); energy per active cycle: CLK driver 27.4 fJ + cell 69.0 fJ

Evaluate delay 362.2 ps, precharge delay 292.5 ps (function bench, 5 fF, kit clock driver).

