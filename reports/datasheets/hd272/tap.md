# fustr_hd__tap

Function: `well and substrate tap`; area 1.251 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/tap_layout.png) | ![schematic](img/tap_schematic.svg) |

No devices.

Leakage (nW): all 0.000

DC / transient test: current 1.626e-13, leakage 2.928e-13 (SI units)

