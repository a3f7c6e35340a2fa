# fustr_hd__clkinv_2

Function: `Y = !A`; area 3.754 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/clkinv_2_layout.png) | ![schematic](img/clkinv_2_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/0.15, MN1 nfet_01v8 0.42/0.15, MP0 pfet_01v8_hvt 0.64/0.15, MP1 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 3.249 | A rising | 3.248 | A falling | 3.248 | static: rise 3.249, fall 3.248 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> Y | rise | 78.4 | 53.0 | 8.0 |
| A -> Y | fall | 46.0 | 30.6 | -2.3 |

Leakage (nW): !A 0.007, A 0.012

