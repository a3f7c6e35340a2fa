# fustr_hd__buf_2

Function: `X = A`; area 6.256 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/buf_2_layout.png) | ![schematic](img/buf_2_schematic.svg) |

Devices (schematic): MNI nfet_01v8 0.42/0.15, MPI pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15, MPO1 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 1.92 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> X | rise | 108.0 | 46.5 | 7.6 |
| A -> X | fall | 134.3 | 30.9 | 13.7 |

Leakage (nW): !A 0.015, A 0.012

