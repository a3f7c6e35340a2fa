# fustr_hd__fill_4

Function: `filler`; area 5.005 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/fill_4_layout.png) | ![schematic](img/fill_4_schematic.svg) |

No devices.

Leakage (nW): all 0.002

DC / transient test: current 1.195e-12, leakage 2.15e-12 (SI units)

