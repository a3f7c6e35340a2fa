# fustr_hs__inv_1

Function: `Y = !A`; area 3.284 um2 (hd238 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/inv_1_layout.png) | ![schematic](img/inv_1_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/0.15, MP0 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 1.67 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> Y | rise | 99.7 | 80.5 | 4.5 |
| A -> Y | fall | 59.1 | 40.1 | -0.6 |

Leakage (nW): !A 0.003, A 0.006

