# fustr_hd__decap

Function: `decoupling capacitance`; area 5.005 um2 (hd272 row). All figures: tt (25 C, 1.8 V), on the R+C extraction of the layout (resistors and capacitances; fustr/char/extract.py).

| layout | schematic |
|---|---|
| ![layout](img/decap_layout.png) | ![schematic](img/decap_schematic.svg) |

Devices (schematic): MN0 nfet_01v8 0.42/1.0, MP0 pfet_01v8_hvt 0.64/1.0

Leakage (nW): all 0.000

DC / transient test: capacitance 9.745e-15, leakage 1.387e-15 (SI units)

