# fustr_hs__clkinv_2

Function: `Y = !A`; area 3.284 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/clkinv_2_layout.png) | ![schematic](img/clkinv_2_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/0.15, MN1 nfet_01v8 0.42/0.15, MP0 pfet_01v8_hvt 0.64/0.15, MP1 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 3.208 | A rising | 3.206 | A falling | 3.207 | static: rise 3.208, fall 3.206 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> Y | rise | 77.9 | 52.6 | 7.8 |
| A -> Y | fall | 45.6 | 30.4 | -2.4 |

Leakage (nW): !A 0.007, A 0.012

