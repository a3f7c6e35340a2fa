# fustr_hs__inv_1

Function: `Y = !A`; area 3.284 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/inv_1_layout.png) | ![schematic](img/inv_1_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/0.15, MP0 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 1.667 | A rising | 1.666 | A falling | 1.666 | static: rise 1.667, fall 1.666 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> Y | rise | 106.9 | 90.6 | 4.5 |
| A -> Y | fall | 61.6 | 42.3 | -0.6 |

Leakage (nW): !A 0.003, A 0.006

