# fustr_hd__inv_1

Function: `Y = !A`; area 3.754 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/inv_1_layout.png) | ![schematic](img/inv_1_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/0.15, MP0 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 1.739 | A rising | 1.738 | A falling | 1.738 | static: rise 1.739, fall 1.738 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> Y | rise | 107.8 | 91.6 | 4.7 |
| A -> Y | fall | 62.4 | 42.9 | -0.6 |

Leakage (nW): !A 0.003, A 0.006

