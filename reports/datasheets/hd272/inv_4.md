# fustr_hd__inv_4

Function: `Y = !A`; area 6.256 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/inv_4_layout.png) | ![schematic](img/inv_4_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/0.15, MN1 nfet_01v8 0.42/0.15, MN2 nfet_01v8 0.42/0.15, MN3 nfet_01v8 0.42/0.15, MP0 pfet_01v8_hvt 0.64/0.15, MP1 pfet_01v8_hvt 0.64/0.15, MP2 pfet_01v8_hvt 0.64/0.15, MP3 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 6.379 | A rising | 6.376 | A falling | 6.378 | static: rise 6.379, fall 6.376 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> Y | rise | 66.6 | 38.3 | 15.5 |
| A -> Y | fall | 37.9 | 24.5 | -4.8 |

Leakage (nW): !A 0.013, A 0.023

