# fustr_hs__fill_4

Function: `filler`; area 4.379 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/fill_4_layout.png) | ![schematic](img/fill_4_schematic.svg) |

No devices.

Leakage (nW): all 0.000

DC / transient test: current 1.827e-14, leakage 3.289e-14 (SI units)

