# fustr_hs__fill_1

Function: `filler`; area 1.095 um2 (hd238 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/fill_1_layout.png) | ![schematic](img/fill_1_schematic.svg) |

No devices.

Leakage (nW): all 0.000

DC / transient test: current 2.904e-15, leakage 5.228e-15 (SI units)

