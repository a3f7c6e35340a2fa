# fustr_hs__clkinv_2

Function: `Y = !A`; area 3.284 um2 (hd238 row). All figures: tt (25 C, 1.8 V), RC-extracted layout.

| layout | schematic |
|---|---|
| ![layout](img/clkinv_2_layout.png) | ![schematic](img/clkinv_2_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/0.15, MN1 nfet_01v8 0.42/0.15, MP0 pfet_01v8_hvt 0.64/0.15, MP1 pfet_01v8_hvt 0.64/0.15

| pin | C (fF) |
|---|---|
| A | 3.21 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> Y | rise | 73.0 | 46.6 | 7.8 |
| A -> Y | fall | 43.1 | 29.0 | -2.4 |

Leakage (nW): !A 0.007, A 0.012

