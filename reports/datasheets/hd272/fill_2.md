# fustr_hd__fill_2

Function: `filler`; area 2.502 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/fill_2_layout.png) | ![schematic](img/fill_2_schematic.svg) |

No devices.

Leakage (nW): all 0.001

DC / transient test: current 4.249e-13, leakage 7.649e-13 (SI units)

