# fustr_hd__tiehi

Function: `HI = 1`; area 3.754 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/tiehi_layout.png) | ![schematic](img/tiehi_schematic.svg) |

Devices (schematic): MP0 pfet_01v8_hvt 0.64/0.15, MN0 nfet_01v8 0.42/0.15

Leakage (nW): all 0.000

DC / transient test: leakage 1.249e-17, load_current 1e-05, out_level 1.716 (SI units)

