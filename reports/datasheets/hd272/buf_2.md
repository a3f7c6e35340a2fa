# fustr_hd__buf_2

Function: `X = A`; area 6.256 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/buf_2_layout.png) | ![schematic](img/buf_2_schematic.svg) |

Devices (schematic): MNI nfet_01v8 0.42/0.15, MPI pfet_01v8_hvt 0.64/0.15, MNO0 nfet_01v8 0.42/0.15, MNO1 nfet_01v8 0.42/0.15, MPO0 pfet_01v8_hvt 0.64/0.15, MPO1 pfet_01v8_hvt 0.64/0.15

Input capacitance (fF): rise and fall the largest over every condition measured (bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.

| pin | rise C | condition (rise) | fall C | condition (fall) | C | largest per phase |
|---|---|---|---|---|---|---|
| A | 1.922 | A rising | 1.921 | A falling | 1.921 | static: rise 1.922, fall 1.921 |

Timing at 80 ps input slew, 4 fF load:

| arc | output edge | delay ps | transition ps | internal energy fJ |
|---|---|---|---|---|
| A -> X | rise | 116.4 | 53.9 | 7.6 |
| A -> X | fall | 143.3 | 34.8 | 13.6 |

Leakage (nW): !A 0.015, A 0.012

