# fustr_hd__inv_4

Function: `Y = !A`; area 6.256 um2 (hd272 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/inv_4_layout.png) | ![schematic](img/inv_4_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/0.15, MN1 nfet_01v8 0.42/0.15, MN2 nfet_01v8 0.42/0.15, MN3 nfet_01v8 0.42/0.15, MP0 pfet_01v8_hvt 0.64/0.15, MP1 pfet_01v8_hvt 0.64/0.15, MP2 pfet_01v8_hvt 0.64/0.15, MP3 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 6.38 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> Y | rise | 60.9 | 34.0 | 15.5 |
| A -> Y | fall | 33.8 | 23.0 | -4.9 |

Leakage (nW): !A 0.013, A 0.023

