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
    # paint of non-mask types without rules (e.g. comment; fustr.magio.TechTypes.is_mask):
    # no constraint; carried along by the compaction (follow_axis) and written back
    nonmask: list = field(default_factory=list)      # [Shape]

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
        count), labels, size, mask hints and the non-mask paint (per type,
        the same canonical union)."""
        def union(shapes):
            by = {}
            for sh in shapes:
                by.setdefault(sh.t, []).append(sh.b)
            return tuple(sorted((t, tuple(canonical(rs))) for t, rs in by.items()))
        lb = sorted((l.layer, tuple(l.rect), l.text, l.port or "") for l in self.labels)
        return (self.W, self.H, union(self.shapes), tuple(lb),
                tuple(sorted((k, tuple(map(tuple, v))) for k, v in self.hints.items())),
                union(self.nonmask))



def anchor_pairs(shapes, lo, hi, ends, orig, pos, types):
    """(drawn, compacted) coordinate pairs of one axis pass that non-mask
    paint follows: both edges of every shape of `types` (devices and cuts:
    they keep their size, so their edges move with the geometry around them)
    and the two cell edges (`ends`: their nodes).  Edges of plain material
    are left out: pieces of a merged polygon (rail fragments) slide freely
    inside it, and their places say nothing of where the geometry went."""
    nodes = [n for i, s in enumerate(shapes) if s.t in types for n in (lo[i], hi[i])] + list(ends)
    return [(orig[n], pos[n]) for n in nodes]


def monotone_map(pairs):
    """A non-decreasing map of coordinates from (drawn, compacted) pairs:
    per drawn value the median of its compacted values, then the closest
    non-decreasing sequence (pool-adjacent-violators, weighted by the number
    of pairs: shapes that changed order across the axis are averaged, never
    folded over), linear between the drawn values, slope 1 outside them."""
    import bisect
    by = {}
    for o, n in pairs:
        by.setdefault(o, []).append(n)
    if not by:
        raise ValueError("no coordinate pairs to map by")
    xs = sorted(by)
    blocks = []                     # [sum, weight, first, last] over xs indices
    for i, x in enumerate(xs):
        v, w = sorted(by[x])[len(by[x]) // 2], len(by[x])
        blocks.append([v * w, w, i, i])
        while len(blocks) > 1 and blocks[-2][0] * blocks[-1][1] > blocks[-1][0] * blocks[-2][1]:
            s_, w_, _, b_ = blocks.pop()
            blocks[-1][0] += s_
            blocks[-1][1] += w_
            blocks[-1][3] = b_
    ys = [0.0] * len(xs)
    for s_, w_, a_, b_ in blocks:
        for i in range(a_, b_ + 1):
            ys[i] = s_ / w_

    def f(v):
        i = bisect.bisect_left(xs, v)
        if i < len(xs) and xs[i] == v:
            y = ys[i]
        elif i == 0:
            y = ys[0] + (v - xs[0])
        elif i == len(xs):
            y = ys[-1] + (v - xs[-1])
        else:
            x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
            y = y0 + (y1 - y0) * (v - x0) / (x1 - x0)
        return int(round(y))
    return f


def follow_axis(shapes, k, mp, ext):
    """Carry rectangles (non-mask paint) along one axis pass of the
    compaction: their edges on axis k (0: x, 1: y) through the pass's
    coordinate map mp (drawn -> compacted), kept inside the cell outline
    0..ext and at least one grid unit (one .mag unit) wide; none removed."""
    if ext < 1:
        raise ValueError(f"cell extent {ext} on axis {'xy'[k]}: no room for a rectangle")
    for sh in shapes:
        lo, hi = mp(sh.b[k]), mp(sh.b[k + 2])
        lo = min(max(lo, 0), ext - 1)
        hi = min(max(hi, lo + 1), ext)
        sh.b[k], sh.b[k + 2] = lo, hi


def signal_pin(lb) -> bool:
    """A port label that is not a supply (its port line names neither power nor ground)."""
    return bool(lb.port) and not any(k in lb.port for k in ("power", "ground"))


def touching_groups(rects, corners=True):
    """Connected groups of rectangles ({key: [x1, y1, x2, y2]}, in key
    order): rectangles that overlap or touch join; with corners=False two
    that meet only at a corner do not (Magic's polygons: an edge shared over
    a length).  Returns the groups as lists of keys, each group in key order,
    the groups in the order of their first key."""
    keys = list(rects)
    parent = {k: k for k in keys}

    def f(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    srt = sorted(keys, key=lambda k: rects[k][0])
    for n, i in enumerate(srt):
        bi = rects[i]
        for j in srt[n + 1:]:
            bj = rects[j]
            if bj[0] > bi[2]:
                break
            ox = min(bi[2], bj[2]) - max(bi[0], bj[0])
            oy = min(bi[3], bj[3]) - max(bi[1], bj[1])
            if oy >= 0 and (corners or ox > 0 or oy > 0):
                parent[f(i)] = f(j)
    out = {}
    for k in keys:
        out.setdefault(f(k), []).append(k)
    return list(out.values())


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
