"""Characterisation of Fustr cells after RC extraction (issue 4).

`python3 -m fustr.char [--row hd272] [--ci] [cells...]` extracts every built
cell of a row (build/<row>/mag), runs one ngspice session per corner for the
benches (function vs Icarus, domino timing, keeper hold, charge sharing, UNG,
clock cost, mobility/KR, domkb body diode, kit comparison), characterises the
Liberty tables with a process pool over (corner, cell), and writes the views
(views/<row>/) and reports (reports/)."""
