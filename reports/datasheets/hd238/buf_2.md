# fustr_hs__buf_2

Function: `X = A`; area 5.474 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/buf_2_layout.png) | ![schematic](img/buf_2_schematic.svg) |

Devices (schematic): MNI nfet_01v8 0.42/0.15, MPI pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15, MPO1 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 1.891 | A rising | 1.891 | A falling | 1.891 | static: rise 1.891, fall 1.891 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> X | rise | 117.6 | 55.7 | 8.0 |
| A -> X | fall | 143.9 | 35.7 | 13.8 |

Leakage (nW): !A 0.015, A 0.012

