"""Characterisation of Fustr cells after RC extraction (issue 4; cost: issue 13).

`python3 -m fustr.char [--row hd272] [--ci] [cells...]` extracts every built
cell of a row (build/<row>/mag), runs each bench (function vs Icarus, domino
timing, keeper hold, charge sharing, UNG, clock cost, kit comparison) in a
circuit of its own and the Liberty points of a (corner, cell) in batches
(batch.py), over a process pool of one process per usable core; writes the
views (views/<row>/), the reports (reports/) and what it cost (cost.py)."""
