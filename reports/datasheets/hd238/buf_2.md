# fustr_hs__buf_2

Function: `X = A`; area 5.474 um2 (hd238 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/buf_2_layout.png) | ![schematic](img/buf_2_schematic.svg) |

Devices (schematic): MNI nfet_01v8 0.42/0.15, MPI pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15, MPO1 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 1.89 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> X | rise | 109.1 | 47.9 | 8.0 |
| A -> X | fall | 134.8 | 31.6 | 14.0 |

Leakage (nW): !A 0.015, A 0.012

