"""Checks of a retargeted cell that the sign-off decks do not make.

hvtp.4 (HVTP to a pfet of the other threshold flavour, 0.36 um): the kit's
KLayout deck (sky130A_mr.drc) has no hvtp.4, and Magic checks it between
device types only (pfethvt to pfet), not between the HVTP mask hint and a
pfet_01v8 gate.  The retargeter moves both the cell's HVTP band (template
band, its top strip, the holes cut around standard-Vt gates) and the gates,
so the distance is checked here on the written .mag: every gate of the
rule table's hint-cut `cut_around` group keeps `space` (euclidean) from
  * every rectangle of the cell's HVTP mask hint,
  * the HVTP Magic grows around every `keep_out` gate (gate grown by `grow`),
  * the left and right cell edges (a neighbour's band reaches the shared
    edge) and the top strip of the mirrored row above (the top edge).
All numbers come from the rule table (rules/sky130.yaml, hint_cuts).
"""
from __future__ import annotations

import math

from . import model


def _dist(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


def hint_spacing(cell: model.CellGeom, rt) -> list:
    """Violations [(rule, gate rect um, what, distance um)] of every hint-cut
    rule of the table on one cell (empty: clean)."""
    out = []
    u = cell.unit
    for hc in rt.hint_cuts:
        space, grow = hc["space"], hc["grow"]
        gates = [s.b for s in cell.shapes if s.t in rt.groups[hc["cut_around"]]]
        if not gates:
            continue
        hint = [("mask hint " + hc["hint"], r) for r in cell.hints.get(hc["hint"], [])]
        hint += [(f"{hc['hint']} grown around a {s.t} gate",
                  [s.b[0] - grow, s.b[1] - grow, s.b[2] + grow, s.b[3] + grow])
                 for s in cell.shapes if s.t in rt.groups[hc["keep_out"]]]
        if cell.hints.get(hc["hint"]):
            # neighbours: a band reaching the side edges, the row above at the top edge
            hint += [("neighbour's band at the left edge", [-10 ** 6, -10 ** 6, 0, 10 ** 6]),
                     ("neighbour's band at the right edge", [cell.W, -10 ** 6, 10 ** 6, 10 ** 6]),
                     ("row above at the top edge", [-10 ** 6, cell.H, 10 ** 6, 10 ** 6])]
        for g in gates:
            for what, r in hint:
                d = _dist(g, r)
                if d < space - 1e-9:
                    out.append((hc["rule"], [round(v * u, 3) for v in g], what, round(d * u, 3)))
    return out
