"""Geometry model of a cell read from a Magic .mag file (fustr.magio)."""
from __future__ import annotations

import copy
from dataclasses import dataclass, field
from pathlib import Path

from .. import magio


@dataclass
class Shape:
    t: str          # Magic type
    b: list         # [x1, y1, x2, y2] in .mag units
    id: int = -1    # stable identity (index in the source file)


@dataclass
class CellGeom:
    name: str
    path: str
    shapes: list
    labels: list            # magio.Label (rect kept as list)
    W: int
    H: int
    hints: dict             # MASKHINTS layer -> [[x1,y1,x2,y2], ...]
    props: list             # other properties [(k, v)]
    magscale: tuple
    tech: str = "sky130A"
    timestamp: str = "0"    # the source's; a written cell keeps it (Magic warns on a zero one)
    # cuts separated from their material (fustr.retarget.decouple): a contact
    # type then no longer counts as material of the groups it joins
    decoupled: bool = False
    fills: dict = field(default_factory=dict)   # cut shape id -> id of a fill shape in its place
    read_notes: list = field(default_factory=list)   # what the reader did not carry over, and why
    free_labels: set = field(default_factory=set)    # labels drawn on no shape of their type
    labels_checked: bool = False                     # (every label's shape checked once)
    drawn: dict = field(default_factory=dict)        # shape id -> rectangle as drawn (for messages)

    @property
    def unit(self):
        return 0.01 * self.magscale[0] / self.magscale[1]

    def copy(self):
        return copy.deepcopy(self)

    def area_um2(self):
        return self.W * self.H * self.unit * self.unit

    def signature(self):
        """Geometry compared by the idempotence check: per type the union of
        its rectangles in a canonical decomposition (fragmentation does not
        count), labels, size and mask hints."""
        by = {}
        for sh in self.shapes:
            by.setdefault(sh.t, []).append(sh.b)
        s = tuple(sorted((t, tuple(canonical(rs))) for t, rs in by.items()))
        lb = sorted((l.layer, tuple(l.rect), l.text, l.port or "") for l in self.labels)
        return (self.W, self.H, tuple(s), tuple(lb),
                tuple(sorted((k, tuple(map(tuple, v))) for k, v in self.hints.items())))



def signal_pin(lb) -> bool:
    """A port label that is not a supply (its port line names neither power nor ground)."""
    return bool(lb.port) and not any(k in lb.port for k in ("power", "ground"))


def subtract(b, cut):
    """Rectangle b minus rectangle cut, as up to four rectangles."""
    if not (b[0] < cut[2] and cut[0] < b[2] and b[1] < cut[3] and cut[1] < b[3]):
        return [list(b)]
    x1, y1, x2, y2 = b
    cx1, cy1, cx2, cy2 = cut
    out = []
    if y1 < cy1:
        out.append([x1, y1, x2, cy1])
    if cy2 < y2:
        out.append([x1, cy2, x2, y2])
    my1, my2 = max(y1, cy1), min(y2, cy2)
    if x1 < cx1:
        out.append([x1, my1, cx1, my2])
    if cx2 < x2:
        out.append([cx2, my1, x2, my2])
    return out


def canonical(rects):
    """Canonical rectangles of the union: maximal x slabs, merged in x where
    consecutive slabs have the same y intervals."""
    xs = sorted({v for r in rects for v in (r[0], r[2])})
    out, prev, x0 = [], None, None
    for a, b in zip(xs, xs[1:]):
        ivs = []
        for r in sorted((r for r in rects if r[0] <= a and r[2] >= b), key=lambda r: r[1]):
            if ivs and r[1] <= ivs[-1][1]:
                ivs[-1][1] = max(ivs[-1][1], r[3])
            else:
                ivs.append([r[1], r[3]])
        ivs = tuple(map(tuple, ivs))
        if ivs == prev and x0 is not None and out_end == a:
            out_end = b
        else:
            if prev:
                out += [(x0, y0, out_end, y1) for y0, y1 in prev]
            prev, x0, out_end = ivs, a, b
    if prev:
        out += [(x0, y0, out_end, y1) for y0, y1 in prev]
    return sorted(out)


# the reader and the writer (fustr.retarget.read / .write), under the names
# the rest of the code uses
from .read import Refused, read  # noqa: E402,F401
from .write import write  # noqa: E402,F401
