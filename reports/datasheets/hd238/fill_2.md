# fustr_hs__fill_2

Function: `filler`; area 2.190 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/fill_2_layout.png) | ![schematic](img/fill_2_schematic.svg) |

No devices.

Leakage (nW): all 0.000

DC / transient test: current 7.71e-15, leakage 1.388e-14 (SI units)

