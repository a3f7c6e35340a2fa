"""implants: a written cell's implants meet the row's bands at its edges.

Magic writes NSDM, PSDM, HVTP, LVTN and NPC from device, diffusion and contact types
(sky130A.tech, cifoutput style gdsii: the types grown, gaps bridged and
closed) plus the cell's mask hints (MASKHINTS_<layer>).  A hand-drawn cell
(the kit's Magic views carry no hints) thus ends its implants where its
diffusions end: e.g. a pdiff 0.135 um from the left edge gives PSDM ending
0.01 um short of it, and a tap or a neighbour whose implant reaches the
shared edge meets it with a 0.01 um gap or notch (the kit deck's nsdm /
psdm / hvtp width and spacing rules).  Our own cells carry full-width bands
(templates/<row>.yaml `implants:`) and need nothing.

`close_edges` adds mask hints so that every implant the cell writes either
reaches an edge or keeps the layer's spacing from it:

  1. the implant Magic writes, per layer: the generating types grown, gaps
     bridged (off the other implant's generating types) and closed as the
     tech file does, plus the cell's own hints for that layer.  The cell's
     own hints are taken as drawn (a band, or an island the row's placement
     rules provide for): only implant Magic grows outside them is swept;
  2. bottom and top edges: a part nearer an edge than the spacing rule is
     swept to it, to the row's band edge where the band crosses that edge
     (e.g. NSDM to -0.19 um below the bottom edge), else to the cell edge;
  3. left and right edges: a part nearer than the spacing rule is swept
     to the edge (over its own y range, the y closure included);
  4. at the left and right edges the y range an implant covers must meet
     the row's band and the tap's pieces (a partial overlap below the width
     rule is a notch, a gap below the spacing rule a spacing error): where
     it does not, it is widened to the band's edge;
  5. the cell beside itself: the y ranges at its right edge meet those at
     its left edge cleanly, else both are widened to their union;
  6. gaps below the spacing rule between parts, in the drawing itself
     (first) and beside an addition (last), are filled (Magic bridges only
     catecorner gaps).
A layer may sweep only parts nearer a side edge than its `edge` value (NPC:
half its spacing, the convention of cells drawn to abut any neighbour); once
a part reaches a side edge, every part within the spacing is swept.
An addition never covers a keep-out (the opposite implant as written, a
gate of another threshold grown by its rule); clipped, it must not leave a
part below the width rule or a gap below the spacing rule inside the cell:
otherwise that joint is left alone (the deck then names the rule).

Every number (grow, bridge, close, width, spacing, keep-out) comes from the
rule table's `implant_layers` section (rules/sky130.yaml), the bands from
the row template.
"""
from __future__ import annotations

import klayout.db as kdb

from . import model

BIG = 10 ** 7


def _region(rects):
    r = kdb.Region()
    for b in rects:
        if b[0] < b[2] and b[1] < b[3]:
            r.insert(kdb.Box(*[int(v) for v in b]))
    r.merge()
    return r


def _rects(region):
    """Rectangles of a (Manhattan) region, canonical and sorted."""
    boxes = []
    for p in region.merged().each():
        for t in p.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            boxes.append([b.left, b.bottom, b.right, b.top])
    return [list(r) for r in model.canonical(boxes)]


def _grow_shrink(region, d):
    """Magic's `grow d` then `shrink d`."""
    return region.sized(d).sized(-d) if d else region.dup()


def _bridge_corners(region, v):
    """Magic's `bridge v v` (cifoutput): parts that face each other only
    across a corner (catecorner), nearer than v, are joined by the box
    between them; a straight gap is left as it is (seen in Magic's own
    output: a 0.375 um HVTP gap between two gates of the kit's einvn_1
    stays open under `bridge 380 380`)."""
    if not v:
        return region.dup()
    out = region.dup()
    for ep in region.space_check(v, False, kdb.Metrics.Euclidian).each():
        a, b = ep.first.bbox(), ep.second.bbox()
        if a.right < b.left or b.right < a.left:
            if a.top < b.bottom or b.top < a.bottom:
                out.insert(ep.bbox())           # neither x nor y projections overlap
    return out.merged()


def _bridge(region, v):
    """Gaps below v filled between facing parts (Magic's `bridge v v`),
    computed on a doubled grid so that a gap of exactly v stays open."""
    if not v:
        return region.dup()
    r2 = region.transformed(kdb.ICplxTrans(2))
    c = r2.sized(v - 1).sized(-(v - 1))
    return c.transformed(kdb.ICplxTrans(0.5))


def _pair(v, U):
    """A template band value [lo, hi] (um) as units, or None."""
    if isinstance(v, (list, tuple)) and len(v) == 2 and all(isinstance(a, (int, float)) for a in v):
        return (U(v[0]), U(v[1]))
    return None


def _pairs(v, U):
    if v is None:
        return []
    p = _pair(v, U)
    if p:
        return [p]
    return [q for q in (_pair(x, U) for x in v) if q]


def compatible(p, q, s, w):
    """Two y ranges meeting at a shared edge (one on each side): clean when
    one holds the other, when they overlap by at least the width rule, or
    when they keep the spacing rule."""
    lo, hi = max(p[0], q[0]), min(p[1], q[1])
    if hi <= lo:
        return lo - hi >= s
    if (p[0] <= q[0] and q[1] <= p[1]) or (q[0] <= p[0] and p[1] <= q[1]):
        return True
    return hi - lo >= w


def _profile(region, x0, x1):
    """y ranges of the region in the strip x0..x1 (merged)."""
    r = region & kdb.Region(kdb.Box(x0, -BIG, x1, BIG))
    return sorted((p.bbox().bottom, p.bbox().top) for p in r.merged().each())


def _run(region, y, W, left):
    """Length of the region's run from the left (right) edge along y..y+1."""
    r = region & kdb.Region(kdb.Box(0, y, W, y + 1))
    for p in r.merged().each():
        b = p.bbox()
        if left and b.left <= 0:
            return b.right
        if not left and b.right >= W:
            return W - b.left
    return 0


def _markers(region, il):
    """Width and spacing violations of a region (as small polygons)."""
    m = kdb.Region()
    m += region.width_check(il.width[0], False, kdb.Metrics.Euclidian).polygons(1)
    m += region.space_check(il.spacing[0], False, kdb.Metrics.Euclidian).polygons(1)
    return m.merged()


class _Layer:
    """One implant layer of one cell: what Magic writes and the additions."""

    def __init__(self, il, gen, own, W, H, band, taps):
        self.il, self.gen, self.W, self.H = il, gen, W, H
        self.own = own             # the cell's own mask hints for the layer (taken as drawn)
        self.band, self.taps = band, taps
        self.cur = gen.dup()
        self.skipped = []          # joints left alone (why)

    def accept(self, pieces, keep, what):
        """Add each connected piece, clipped by the keep-out, unless it (or
        what clipping leaves of it) makes a width or spacing error."""
        added = False
        before = None
        for comp in pieces.merged().each():
            P = kdb.Region(comp)
            C = (P - keep).merged()
            clipped = C.area() != P.area()
            C = C - self.cur
            if C.is_empty():
                continue
            new = (self.cur + C).merged()
            if before is None:
                before = _markers(self.cur, self.il)
            after = _markers(new, self.il)
            fresh = after - before.sized(2)
            if not fresh.is_empty():
                self.skipped.append(f"{self.il.layer} {what} at {comp.bbox()}: the addition "
                                    f"{'clipped by a keep-out ' if clipped else ''}"
                                    f"would break {self.il.width[1]} / {self.il.spacing[1]}")
                continue
            self.cur, before = new, after
            added = True
        return added

    def y_edges(self, keep, s=None):
        s, W, H = s if s is not None else self.il.spacing[0], self.W, self.H
        band = self.band
        lo = band[0] if band and band[0] <= 0 else 0
        hi = band[1] if band and band[1] >= H else H
        for side in ("bottom", "top"):
            pieces = kdb.Region()
            for x1, y1, x2, y2 in _rects(self.cur - self.own):
                x1, x2 = max(x1, 0), min(x2, W)
                if x1 >= x2:
                    continue
                if side == "bottom" and 0 < y1 < s:
                    pieces.insert(kdb.Box(x1, lo, x2, y1))
                elif side == "top" and H - s < y2 < H:
                    pieces.insert(kdb.Box(x1, y2, x2, hi))
            self.accept(pieces, keep, f"{side} edge")

    def at_sides(self):
        """Whether any part reaches the left or the right edge."""
        return any(self.side_profiles().values())

    def at_ends(self):
        """Whether any part reaches the bottom or the top edge (the row across
        the rail, flipped, then has its part at the shared edge too)."""
        return any(b.bottom <= 0 or b.top >= self.H for b in (p.bbox() for p in (self.cur - self.own).each()))

    def x_edges(self, keep, s=None):
        s, W = s if s is not None else self.il.spacing[0], self.W
        for side in ("left", "right"):
            pieces = kdb.Region()
            for x1, y1, x2, y2 in _rects(self.cur - self.own):
                if side == "left" and 0 < x1 < s and x2 > 0:
                    pieces.insert(kdb.Box(0, y1, x1, y2))
                elif side == "right" and W - s < x2 < W and x1 < W:
                    pieces.insert(kdb.Box(x2, y1, W, y2))
            self.accept(pieces, keep, f"{side} edge")

    def neighbours(self):
        return ([self.band] if self.band else []) + list(self.taps)

    def side_profiles(self):
        return {"left": _profile(self.cur, 0, 1), "right": _profile(self.cur, self.W - 1, self.W)}

    def snap_to_band(self, keep):
        """A y range at a side edge that does not meet the band or the tap's
        pieces is widened to the band's edge (a ledge at least the width rule
        deep, along the edge)."""
        il, W, band = self.il, self.W, self.band
        s, w = il.spacing[0], il.width[0]
        if not band:
            return
        for side, prof in self.side_profiles().items():
            left = side == "left"
            for p in prof:
                if all(compatible(p, q, s, w) for q in self.neighbours()):
                    continue
                if p[1] <= band[0] or p[0] >= band[1]:
                    continue            # not the band's range: left alone
                pieces = kdb.Region()
                for y0, y1, yrun in ((band[0], p[0], p[0]), (p[1], band[1], p[1] - 1)):
                    if y0 >= y1:
                        continue
                    d = min(max(_run(self.cur, yrun, W, left), w), W)
                    pieces.insert(kdb.Box(0, y0, d, y1) if left else kdb.Box(W - d, y0, W, y1))
                self.accept(pieces, keep, f"{side} edge (band {band[0]}..{band[1]})")

    def match_sides(self, keep):
        """The cell beside itself (C | C): every y range at its right edge
        meets every one at its left edge cleanly (one holds the other, they
        overlap by the width rule or keep the spacing); where not, both are
        widened to their union along the edge."""
        il, W = self.il, self.W
        s, w = il.spacing[0], il.width[0]
        for _ in range(4):
            prof = self.side_profiles()
            bad = [(p, q) for p in prof["left"] for q in prof["right"] if not compatible(p, q, s, w)]
            if not bad:
                return
            pieces = kdb.Region()
            for p, q in bad:
                u0, u1 = min(p[0], q[0]), max(p[1], q[1])
                for left, r in ((True, p), (False, q)):
                    d = min(max(_run(self.cur, r[0], W, left), w), W)
                    for y0, y1 in ((u0, r[0]), (r[1], u1)):
                        if y0 < y1:
                            pieces.insert(kdb.Box(0, y0, d, y1) if left else kdb.Box(W - d, y0, W, y1))
            if not self.accept(pieces, keep, "side edges (the cell beside itself)"):
                return

    def bridge_gaps(self, keep):
        """Gaps below the spacing rule between parts, filled where the
        keep-out allows and nothing new breaks (Magic bridges catecorner
        gaps only): beside an addition, and inside the drawing itself."""
        fill = _bridge(self.cur, self.il.spacing[0]) - self.cur
        if not fill.is_empty():
            self.accept(fill, keep, "gap below the spacing rule")

    def added(self):
        return _rects(self.cur - self.gen)


def written(cell, rt):
    """{layer: Region}: each implant layer as Magic writes it from the cell
    (generating types grown, bridged off the other implant's generating
    types, closed; plus the cell's own mask hints for the layer)."""
    base = {}
    for il in rt.implant_layers:
        rs = []
        for grp, v, _r in il.grow:
            ts = rt.groups[grp]
            rs += [[s.b[0] - v, s.b[1] - v, s.b[2] + v, s.b[3] + v] for s in cell.shapes if s.t in ts]
        base[il.layer] = _region(rs)
    out = {}
    for il in rt.implant_layers:
        b = base[il.layer]
        ext = _bridge_corners(b, il.bridge[0])
        if il.not_over:
            ext = ext - base[il.not_over]
        g = _grow_shrink((b + ext).merged(), il.close[0])
        g += _region(cell.hints.get(il.layer, []))
        out[il.layer] = g.merged()
    return out


def _keep_out(il, cell, rt, final):
    k = kdb.Region()
    for kind, name, v, _r in il.keep_out:
        if kind == "implant":
            src = final.get(name, kdb.Region())
        else:
            src = _region([s.b for s in cell.shapes if s.t in rt.groups[name]])
        k += src.sized(v) if v else src
    return k.merged()


def close_edges(cell: model.CellGeom, rt, t: dict, log=None) -> dict:
    """Add mask hints to `cell` (in place) so that its implants meet the
    row's bands at its edges (see the module doc).  `t`: the row template.
    Returns {layer: [added rectangles]} (empty for a cell that meets the
    bands already) and puts the joints it left alone in `log` (a list)."""
    if not rt.implant_layers:
        return {}
    U = lambda v: int(round(v / cell.unit))
    imp = t.get("implants", {})
    final = written(cell, rt)
    added = {}
    for il in rt.implant_layers:
        band = _pair(imp.get(il.band), U) if il.band else None
        # the tap's pieces at its side edges (a layer with none: the tap draws the band itself)
        taps = _pairs(imp.get(il.tap_band), U) if il.tap_band else []
        L = _Layer(il, final[il.layer], _region(cell.hints.get(il.layer, [])), cell.W, cell.H, band, taps)
        keep = _keep_out(il, cell, rt, final)
        L.bridge_gaps(keep)             # the drawing's own gaps first: what reaches an edge is then whole
        if il.edge is not None:
            # a row keeping half the spacing inside its bottom and top edges
            # (as the kit's cells do) meets any such row across the rail
            L.y_edges(keep, il.edge[0])
            if L.at_ends():
                L.y_edges(keep)
        else:
            L.y_edges(keep)
        if il.edge is not None:
            L.x_edges(keep, il.edge[0])
            if L.at_sides():            # a neighbour's part then reaches the shared edge
                L.x_edges(keep)
        else:
            L.x_edges(keep)
        L.snap_to_band(keep)
        L.match_sides(keep)
        L.bridge_gaps(keep)
        final[il.layer] = L.cur
        rs = L.added()
        if log is not None:
            log.extend(L.skipped)
        if rs:
            added[il.layer] = rs
            cell.hints.setdefault(il.layer, []).extend(rs)
    return added
