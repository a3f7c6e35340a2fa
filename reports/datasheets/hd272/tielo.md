# fustr_hd__tielo

Function: `LO = 0`; area 3.754 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/tielo_layout.png) | ![schematic](img/tielo_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/0.15, MP0 pfet_01v8_hvt 0.64/0.15

Leakage (nW): all 0.000

DC / transient test: leakage -2.342e-18, load_current 1e-05, out_level 0.02865 (SI units)

