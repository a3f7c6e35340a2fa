# fustr_hd__fill_1

Function: `filler`; area 1.251 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/fill_1_layout.png) | ![schematic](img/fill_1_schematic.svg) |

No devices.

Leakage (nW): all 0.000

DC / transient test: current 1.311e-13, leakage 2.36e-13 (SI units)

