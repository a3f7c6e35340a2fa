"""Constraint-graph compaction of one cell along one axis.

Nodes are rectangle edges (low and high edge of every shape and label along
the axis) plus the two cell boundaries.  Per material group of the rule
table the shapes are merged into pieces (maximal runs of slabs with the same
merged interval); arcs come from
  * topology: within a connected run of a group, every rectangle edge keeps
    its drawn order (equal stays equal), and two connected slabs keep an
    overlap of min(width, either slab's width) -- shapes that touch stay
    connected and a jog keeps its width;
  * width, same-group spacing (visible pairs, Euclidean at corners),
    cross-group spacing, enclosure (directional rules on the axis the source
    drawing uses), extension past gates, minimum area (small shapes keep
    their drawn size), kept dimensions (contacts, transistor W and L);
  * the frame: edges on or past the cell edge keep their offset to it,
    edges inside keep the edge clearance, template edges (n-well) are fixed,
    implant bands bound the diffusions, pins cover a routing track, the cell
    width is a whole number of sites.
"""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass

from . import names
from .model import signal_pin, touching_groups
from .solve import Graph, Infeasible


@dataclass
class Piece:
    a0: int
    a1: int
    lo: int
    hi: int
    lo_n: int
    hi_n: int
    members: tuple


class Index:
    """Pieces bucketed by across and along range, for window queries."""
    B = 200

    def __init__(self, pieces):
        self.b = {}
        B = self.B
        for P in pieces:
            for k in range(P.a0 // B, P.a1 // B + 1):
                for m in range(P.lo // B, P.hi // B + 1):
                    self.b.setdefault((k, m), []).append(P)

    def query(self, lo, hi, alo=None, ahi=None):
        """Pieces whose across range meets [lo, hi] (and along range meets
        [alo, ahi] when given), touching included."""
        B = self.B
        if alo is None:
            ms = None
        out, seen = [], set()
        keys = self.b.keys() if alo is None else None
        if alo is None:
            cand = (P for (k, m), ps in self.b.items() if lo // B <= k <= hi // B for P in ps)
        else:
            cand = (P for k in range(lo // B, hi // B + 1) for m in range(alo // B, ahi // B + 1)
                    for P in self.b.get((k, m), ()))
        for P in cand:
            if id(P) not in seen and P.a0 <= hi and P.a1 >= lo and \
                    (alo is None or (P.lo <= ahi and P.hi >= alo)):
                seen.add(id(P))
                out.append(P)
        return out


def _covered(seg, cov):
    """Is the interval seg fully covered by the union of intervals cov?"""
    s0, s1 = seg
    if s0 >= s1:
        return True
    x = s0
    for a, b in sorted(cov):
        if a > x:
            return False
        if b > x:
            x = b
            if x >= s1:
                return True
    return x >= s1


class AxisPass:
    """Build and solve the constraint graph of one axis ('x' or 'y')."""

    def __init__(self, cell, rules, axis, spec, choices=None):
        self.c, self.R, self.axis = cell, rules, axis
        self.k = 0 if axis == "x" else 1
        self.spec = spec                 # boundary / template facts for this axis
        self.choices = choices or {}
        self.g = Graph(axis=axis, scale=cell.unit)
        self.notes = []                  # source distances below a rule (information)
        g, k = self.g, self.k
        sh = cell.shapes
        self.lo = [0] * len(sh)
        self.hi = [0] * len(sh)
        for i, s in enumerate(sh):
            self.lo[i] = g.node(self._namer("s", i, 0), s.b[k])
            self.hi[i] = g.node(self._namer("s", i, 1), s.b[k + 2])
        self.llo, self.lhi = [], []
        for j, lb in enumerate(cell.labels):
            self.llo.append(g.node(self._namer("l", j, 0), lb.rect[k]))
            self.lhi.append(g.node(self._namer("l", j, 1), lb.rect[k + 2]))
        ext = cell.W if axis == "x" else cell.H
        self.BL = g.node(lambda: f"cell edge {'left' if axis == 'x' else 'bottom'}", 0)
        self.BH = g.node(lambda: f"cell edge {'right' if axis == 'x' else 'top'}", ext)
        self.ext = ext
        g.top = self.BH
        g.target = spec.get("target", "compact")
        self._pieces = {}
        self._index = {}

    # ------------------------------------------------------------- names
    def _namer(self, kind, i, side):
        c, k, u = self.c, self.k, self.c.unit
        if kind == "s":
            def f():
                # named by the polygon it is part of where it is drawn in the source
                return names.shape_edge(c, c.shapes[i], k, side)
        else:
            def f():
                lb = c.labels[i]
                e = ("left", "right")[side] if k == 0 else ("bottom", "top")[side]
                return f"label {lb.text} on {lb.layer} {e} edge"
        return f

    # ------------------------------------------------------------- helpers
    def along(self, i):
        b = self.c.shapes[i].b
        return b[self.k], b[self.k + 2]

    def across(self, i):
        b = self.c.shapes[i].b
        return b[1 - self.k], b[3 - self.k]

    def ids_of(self, group):
        # '=TYPE': the shapes of one type (a label on a type no label group names)
        ts = {group[1:]} if group.startswith("=") else self.R.groups[group]
        if getattr(self.c, "decoupled", False):
            # a separated cut is not material of the groups it joins (its
            # material is the fill shapes left in its place)
            # (every group holding one of its fill types)
            C = self.R.contacts
            ts = {t for t in ts if t not in C or not (set(C[t]["fill"].values()) & ts)}
        return [i for i, s in enumerate(self.c.shapes) if s.t in ts]

    def u(self, um):
        q = um / self.c.unit
        return int(round(q))

    def pieces(self, group):
        """Merged material of a group: (pieces, slabs)."""
        if group in self._pieces:
            return self._pieces[group]
        ids = self.ids_of(group)
        if not ids:
            self._pieces[group] = ([], [])
            return self._pieces[group]
        xs = sorted({v for i in ids for v in self.across(i)})
        by_lo = sorted(ids, key=lambda i: self.across(i)[0])
        p = 0
        active = []
        slabs = []
        for s in range(len(xs) - 1):
            c0, c1 = xs[s], xs[s + 1]
            while p < len(by_lo) and self.across(by_lo[p])[0] <= c0:
                active.append(by_lo[p])
                p += 1
            active = [i for i in active if self.across(i)[1] > c0]
            cur = sorted(active, key=lambda i: self.along(i)[0])
            ivs = []
            for i in cur:
                a, b = self.along(i)
                if ivs and a <= ivs[-1][1]:
                    iv = ivs[-1]
                    if b > iv[1]:
                        iv[1] = b
                        iv[3] = self.hi[i]
                    iv[4].append(i)
                else:
                    ivs.append([a, b, self.lo[i], self.hi[i], [i]])
            slabs.append((c0, c1, [(a, b, ln, hn, tuple(sorted(m))) for a, b, ln, hn, m in ivs]))
        pieces = []
        openp = {}
        for c0, c1, ivs in slabs:
            nxt = {}
            for a, b, ln, hn, m in ivs:
                key = (a, b, m)
                pc = openp.get(key)
                if pc is not None and pc.a1 == c0:
                    pc.a1 = c1
                else:
                    pc = Piece(c0, c1, a, b, ln, hn, m)
                    pieces.append(pc)
                nxt[key] = pc
            openp = nxt
        self._pieces[group] = (pieces, slabs)
        return self._pieces[group]

    def index(self, group):
        if group not in self._index:
            self._index[group] = Index(self.pieces(group)[0])
        return self._index[group]

    # ------------------------------------------------------------- build
    def build(self):
        R = self.R
        self.exact()
        primary = set(R.width) | {r.a for r in R.spacing if r.a == r.b} | set(R.label_groups.values()) \
            | set(R.topology)
        for grp in sorted(primary):
            self.topology(grp)
        for grp, r in R.width.items():
            self.width(grp, r)
        for r in R.spacing:
            if r.a == r.b:
                self.same_spacing(r)
            else:
                self.cross_spacing(r)
        for r in R.enclosure:
            self.enclosure(r)
        for r in R.extension:
            self.extension(r)
        self.area()
        self.labels()
        self.pin_access()
        self.frame()
        self.demands()
        self.hint_cuts()
        # after the longest path, low edges of stretchable shapes are pulled
        # back up as far as their constraints allow: shapes do not grow
        for i, s in enumerate(self.c.shapes):
            if s.t not in self.R.contacts and s.t not in self.R.devices:
                self.g.prefer[self.lo[i]] = self.g.prefer.get(self.lo[i], 0) + 1
                self.g.prefer[self.hi[i]] = self.g.prefer.get(self.hi[i], 0) - 1
        # a separated cut is drawn back towards its material's place (the
        # fill left there), as far as its rules allow
        # (a fill squeezed to nothing in an earlier pass is gone: the cut is
        # then pulled up like a low edge, its material follows)
        fills = getattr(self.c, "fills", {})
        if fills:
            idx = {s.id: i for i, s in enumerate(self.c.shapes)}
            for cid, fid in fills.items():
                if cid not in idx:
                    continue
                if fid is not None and fid in idx:
                    self.g.attract[self.lo[idx[cid]]] = self.lo[idx[fid]]
                else:
                    n = self.lo[idx[cid]]
                    self.g.prefer[n] = self.g.prefer.get(n, 0) + 1
        return self.g

    def hint_cuts(self):
        """Mask-hint bands cut around devices (x only): each cut of the source
        band gets two nodes snapped to the site grid; the devices inside keep
        `space` from its edges, the keep-out devices outside keep `grow`, the
        band pieces between cuts keep `min_piece`."""
        self.cuts = {}
        if self.axis == "y":
            self._strips()
            return
        if not self.spec.get("pitch"):
            return
        g, pitch = self.g, self.spec["pitch"]
        for hc in self.R.hint_cuts:
            rs = self.c.hints.get(hc["hint"])
            if not rs:
                continue
            band = self.spec.get("cut_bands", {}).get(hc["hint"])
            if band is None:
                continue
            rs = [r for r in rs if r[1] == band]      # the band body (not a strip along the edge)
            if not rs:
                continue
            pieces = sorted((r[0], r[2]) for r in rs)
            gaps, x = [], 0
            for a, b in pieces:
                if a > x:
                    gaps.append((x, a))
                x = max(x, b)
            if x < self.ext:
                gaps.append((x, self.ext))
            nodes = []
            for a, b in gaps:
                cl = g.node(lambda a=a: f"{hc['hint']} cut left edge (drawn {a * self.c.unit:.3f})", a)
                cr = g.node(lambda b=b: f"{hc['hint']} cut right edge (drawn {b * self.c.unit:.3f})", b)
                if a <= 0:
                    g.equal(self.BL, cl, 0, ("hint cut", "at the cell edge"))
                else:
                    g.arc(self.BL, cl, 0, ("hint cut", "inside"))
                    g.snaps[cl] = (0, pitch, f"{hc['hint']} cut on the site grid")
                if b >= self.ext:
                    g.equal(self.BH, cr, 0, ("hint cut", "at the cell edge"))
                else:
                    g.arc(cr, self.BH, 0, ("hint cut", "inside"))
                    g.snaps[cr] = (0, pitch, f"{hc['hint']} cut on the site grid")
                g.arc(cl, cr, hc["min_piece"], ("hint cut", hc["piece_rule"]))
                nodes.append((cl, cr, a, b))
            for (l1, r1, a1, b1), (l2, r2, a2, b2) in zip(nodes, nodes[1:]):
                g.arc(r1, l2, hc["min_piece"], ("hint cut", hc["piece_rule"]))
            for i in self.ids_of(hc["cut_around"]):
                lo, hi = self.along(i)
                inside = [n for n in nodes if n[2] < hi and n[3] > lo]
                if not inside:
                    self.notes.append(f"{hc['rule']}: device under the {hc['hint']} band")
                for cl, cr, a, b in inside:
                    g.arc(cl, self.lo[i], min(hc["space"], max(lo - a, 0)) if a <= 0 else hc["space"],
                          ("hint cut", hc["rule"]))
                    g.arc(self.hi[i], cr, min(hc["space"], max(b - hi, 0)) if b >= self.ext else hc["space"],
                          ("hint cut", hc["rule"]))
            for i in self.ids_of(hc["keep_out"]):
                lo, hi = self.along(i)
                for cl, cr, a, b in nodes:
                    if hi <= a:
                        g.arc(self.hi[i], cl, hc["grow"], ("hint cut", hc.get("grow_rule", "keep out")))
                    elif lo >= b:
                        g.arc(cr, self.lo[i], hc["grow"], ("hint cut", hc.get("grow_rule", "keep out")))
                    else:
                        self.notes.append(f"{hc['rule']}: keep-out device inside a {hc['hint']} cut")
            self.cuts[hc["hint"]] = nodes

    def _strips(self):
        """y: a band kept as a full-width strip along the top edge (the
        template's `<hint>_top_strip`) bounds the devices cut out of the band
        from above: their tops stay `space` below the strip's lower edge."""
        for hc in self.R.hint_cuts:
            st = self.spec.get("strips", {}).get(hc["hint"])
            if st is None or not self.c.hints.get(hc["hint"]):
                continue
            src_lo, dst_lo = st
            for i in self.ids_of(hc["cut_around"]):
                lo, hi = self.along(i)
                if hi > src_lo - hc["space"]:
                    self.notes.append(f"{hc['rule']}: device {hi * self.c.unit:.3f} closer than the rule "
                                      f"to the {hc['hint']} top strip in the source")
                self.g.upper.append((self.hi[i], dst_lo - hc["space"],
                                     f"{hc['hint']} top strip ({hc['rule']})"))

    def demands(self):
        """Separations asked for by an earlier failed pass on the other axis
        (shape ids, left/bottom first): the pair moves apart on this axis so
        the other axis no longer needs the corner distance."""
        ids = {s.id: i for i, s in enumerate(self.c.shapes)}
        if self.spec.get("demands"):
            # (a relief pass that cannot be met is withdrawn: no diagnosis needed)
            self.g.diagnose = False
            # a relief pass only pushes: nothing moves left of where it is
            for n in self.lo + self.hi + self.llo + self.lhi:
                self.g.arc(self.BL, n, self.g.orig[n], ("relief", "stays at or right of its place"))
        for a, b, w, why in self.spec.get("demands", []):
            if a in ids and b in ids:
                self.g.arc(self.hi[ids[a]], self.lo[ids[b]], w, ("relief", why))

    def exact(self):
        R, g = self.R, self.g
        for i, s in enumerate(self.c.shapes):
            if s.t in R.contacts or s.t in R.devices:
                a, b = self.along(i)
                why = ("kept", "device W/L as drawn" if s.t in R.devices else
                       f"contact size ({R.contacts[s.t]['rule']})")
                g.equal(self.lo[i], self.hi[i], b - a, why)

    def topology(self, grp):
        """Connected material keeps its drawn order and stays connected."""
        pieces, slabs = self.pieces(grp)
        g = self.g
        wr = self.R.width.get(grp)
        w = wr.value if wr else 0
        why = ("topology", grp)
        prev = None
        for c0, c1, ivs in slabs:
            if prev is not None and prev[1] == c0 and prev[2] == ivs:
                prev = (c0, c1, ivs)
                continue
            items = [("c", iv) for iv in ivs]
            if prev is not None and prev[1] == c0:
                items += [("p", iv) for iv in prev[2]]
            # clusters of intervals that overlap or touch along the axis
            items.sort(key=lambda t: t[1][0])
            clusters, cur, end = [], [], None
            for it in items:
                if cur and it[1][0] <= end:
                    cur.append(it)
                    end = max(end, it[1][1])
                else:
                    if cur:
                        clusters.append(cur)
                    cur, end = [it], it[1][1]
            if cur:
                clusters.append(cur)
            for cl in clusters:
                edges = {}
                for _, iv in cl:
                    for i in iv[4]:
                        a, b = self.along(i)
                        edges.setdefault(a, []).append(self.lo[i])
                        edges.setdefault(b, []).append(self.hi[i])
                cs = sorted(edges)
                for c in cs:
                    ns = edges[c]
                    for n in ns[1:]:
                        g.equal(ns[0], n, 0, why)
                for c, d in zip(cs, cs[1:]):
                    g.arc(edges[c][0], edges[d][0], 0, why)
                # connected slabs keep an overlap: the neck where one slab of
                # a polygon meets the next is as wide as the width rule (or
                # as the narrower of the two, if that one is thinner): a jog
                # keeps its width however far its parts move
                cur_iv = [iv for t, iv in cl if t == "c"]
                prv_iv = [iv for t, iv in cl if t == "p"]
                for P in prv_iv:
                    for Q in cur_iv:
                        lo_c, hi_c = max(P[0], Q[0]), min(P[1], Q[1])
                        if hi_c > lo_c:
                            ln = P[2] if P[0] >= Q[0] else Q[2]
                            hn = P[3] if P[1] <= Q[1] else Q[3]
                            g.arc(ln, hn, min(w, P[1] - P[0], Q[1] - Q[0]), ("overlap", grp))
            prev = (c0, c1, ivs)

    def width(self, grp, r):
        pieces, _ = self.pieces(grp)
        for P in pieces:
            if P.hi - P.lo < r.value:
                self.notes.append(f"{r.rule}: drawn width {(P.hi - P.lo) * self.c.unit:.3f}")
            self.g.arc(P.lo_n, P.hi_n, r.value, ("width", r.rule))

    def _euclid(self, s, dx):
        if dx <= 0:
            return s
        if dx >= s:
            return None
        return int(math.ceil(math.sqrt(s * s - dx * dx) - 1e-9))

    def _empty_between(self, group, P, Q):
        """No piece inside the open region between P (below) and Q (above)."""
        x0, x1 = (P.a1, Q.a0) if P.a1 <= Q.a0 else (Q.a1, P.a0)
        for T in self.index(group).query(x0, x1, P.hi, Q.lo):
            if T is P or T is Q:
                continue
            if T.a0 < x1 and T.a1 > x0 and T.lo < Q.lo and T.hi > P.hi:
                return False
        return True

    def same_spacing(self, r):
        pieces, _ = self.pieces(r.a)
        if not pieces:
            return
        s = r.value
        order = sorted(pieces, key=lambda P: P.lo)
        los = [P.lo for P in order]
        hz = self.R.horizon
        for P in pieces:
            w0, w1 = P.a0 - s, P.a1 + s
            cov = []
            j = bisect.bisect_left(los, P.hi)
            for Q in order[j:]:
                if Q.lo - P.hi > hz:
                    break
                if Q.a1 <= w0 or Q.a0 >= w1:
                    continue
                seg = (max(Q.a0, w0), min(Q.a1, w1))
                if not _covered(seg, cov):
                    dx = max(Q.a0 - P.a1, P.a0 - Q.a1)
                    w = self._euclid(s, dx)
                    if w is not None and (dx <= 0 or self._empty_between(r.a, P, Q)):
                        if Q.lo - P.hi < w:
                            self.notes.append(f"{r.rule}: drawn {(Q.lo - P.hi) * self.c.unit:.3f}")
                        self.g.arc(P.hi_n, Q.lo_n, w, ("spacing", r.rule, P, Q, s, r.a, r.a))
                cov.append(seg)
                if _covered((w0, w1), cov):
                    break

    def cross_spacing(self, r):
        A, _ = self.pieces(r.a)
        B, _ = self.pieces(r.b)
        if not A or not B:
            return
        s = r.value
        ex = r.extra.get("corner_ok")
        exempt = ex if ex and self.pieces(ex)[0] else None
        hz = self.R.horizon
        # pieces of B (or A) shadow farther ones when their material is ordered
        # by a same-group spacing of its own
        shade_b, shade_a = self.R.ordered(r.b), self.R.ordered(r.a)
        up = sorted(B, key=lambda Q: Q.lo)
        ups = [Q.lo for Q in up]
        dn = sorted(B, key=lambda Q: -Q.hi)
        dns = [-Q.hi for Q in dn]
        for P in A:
            w0, w1 = P.a0 - s, P.a1 + s
            for direction in (1, -1):
                cov = []
                if direction == 1:
                    seq = up[bisect.bisect_left(ups, P.hi):]
                else:
                    seq = dn[bisect.bisect_left(dns, -P.lo):]
                for Q in seq:
                    gap = (Q.lo - P.hi) if direction == 1 else (P.lo - Q.hi)
                    if gap > hz:
                        break
                    if Q.a1 <= w0 or Q.a0 >= w1:
                        continue
                    seg = (max(Q.a0, w0), min(Q.a1, w1))
                    if shade_b and _covered(seg, cov):
                        continue
                    cov.append(seg)
                    self._cross_pair(r, P, Q, direction, gap, s, exempt)
                    if shade_b and _covered((w0, w1), cov):
                        break

    def _cross_pair(self, r, P, Q, direction, gap, s, exempt):
        lo, hi = (P, Q) if direction == 1 else (Q, P)
        if gap == 0 and s > 0:
            return      # drawn touching: the kit allows it (gate corner)
        dx = max(Q.a0 - P.a1, P.a0 - Q.a1)
        w = self._euclid(s, dx)
        if w is None:
            return
        if dx >= 0 and exempt and self._corner_exempt(exempt, P, Q, lo, hi):
            return
        if gap < w:
            self.notes.append(f"{r.rule}: drawn {gap * self.c.unit:.3f}")
        self.g.arc(lo.hi_n, hi.lo_n, w, ("spacing", r.rule, lo, hi, s, r.a if lo is P else r.b,
                                         r.b if lo is P else r.a))

    def _corner_exempt(self, group, P, Q, lo, hi):
        x0, x1 = (P.a1, Q.a0) if P.a1 <= Q.a0 else (Q.a1, P.a0)
        for T in self.index(group).query(x0, x1, lo.hi, hi.lo):
            if T.lo <= hi.lo and T.hi >= lo.hi:
                return True
        return False

    def enclosure(self, r):
        O, _ = self.pieces(r.b)
        if not O:
            return
        d = r.extra.get("directional")
        if d is not None:
            items = []
            for i in self.ids_of(r.a):
                a, b = self.along(i)
                c0, c1 = self.across(i)
                ch = self.choices.get((r.rule, self.c.shapes[i].id))
                v = d if ch == self.axis else r.value
                items.append((Piece(c0, c1, a, b, self.lo[i], self.hi[i], (i,)), v))
        else:
            items = [(P, r.value) for P in self.pieces(r.a)[0]]
        base = r.value
        iO = self.index(r.b)
        for X, v in items:
            found = False
            for P in iO.query(X.a0 - base, X.a1 + base, X.lo, X.hi):
                if P.lo > X.lo or P.hi < X.hi:
                    continue
                if P.a1 <= X.a0 or P.a0 >= X.a1:
                    # beside the inner shape, within the rule: the corner must be covered too
                    gx = X.a0 - P.a1 if P.a1 <= X.a0 else P.a0 - X.a1
                    ev = self._euclid(base, gx) if base > 0 else None
                    if ev is None or ev <= 0:
                        continue
                    for (u, w_, dist) in ((P.lo_n, X.lo_n, X.lo - P.lo), (X.hi_n, P.hi_n, P.hi - X.hi)):
                        if dist >= ev and u != w_:
                            self.g.arc(u, w_, ev, ("enclosure", r.rule + " (corner)"))
                    continue
                found = True
                for (u, w_, dist) in ((P.lo_n, X.lo_n, X.lo - P.lo), (X.hi_n, P.hi_n, P.hi - X.hi)):
                    if dist < v:
                        self.notes.append(f"{r.rule}: drawn enclosure {dist * self.c.unit:.3f}")
                        if u == w_:
                            continue
                    self.g.arc(u, w_, v, ("enclosure", r.extra.get("directional_rule") if v != r.value
                                          else r.rule))
            if not found:
                self.notes.append(f"{r.rule}: inner shape not inside {r.b}")

    def extension(self, r):
        iO = self.index(r.b)
        for i in self.ids_of(r.a):
            a, b = self.along(i)
            c0, c1 = self.across(i)
            for P in iO.query(c0, c1, a, b):
                if P.a1 <= c0 or P.a0 >= c1 or P.lo > a or P.hi < b:
                    continue
                if P.lo < a:
                    self.g.arc(P.lo_n, self.lo[i], r.value, ("extension", r.rule))
                if P.hi > b:
                    self.g.arc(self.hi[i], P.hi_n, r.value, ("extension", r.rule))

    def area(self):
        R, u = self.R, self.c.unit
        for ar in R.area:
            ids = self.ids_of(ar.a)
            if not ids:
                continue
            # connected components (touching / overlapping rectangles)
            bs = {i: self.c.shapes[i].b for i in ids}
            comp = touching_groups(bs)
            amin = ar.extra["um2"] / (u * u)
            lim = amin * R.area_keep_below
            for m in comp:
                a = sum((bs[i][2] - bs[i][0]) * (bs[i][3] - bs[i][1]) for i in m)
                if a >= lim:
                    continue
                x0 = min(bs[i][0] for i in m); y0 = min(bs[i][1] for i in m)
                x1 = max(bs[i][2] for i in m); y1 = max(bs[i][3] for i in m)
                if a == (x1 - x0) * (y1 - y0):
                    # a rectangle: its extent along the axis covers the area at its width
                    lo_c, hi_c = (x0, x1) if self.k == 0 else (y0, y1)
                    acr = (y1 - y0) if self.k == 0 else (x1 - x0)
                    ln = next(self.lo[i] for i in m if self.along(i)[0] == lo_c)
                    hn = next(self.hi[i] for i in m if self.along(i)[1] == hi_c)
                    need = -(-int(math.ceil(amin - 1e-9)) // acr)
                    self.g.arc(ln, hn, min(need, hi_c - lo_c) if a >= amin else need, ("area", ar.rule))
                    continue
                for i in m:
                    lo, hi = self.along(i)
                    self.g.arc(self.lo[i], self.hi[i], hi - lo, ("area", ar.rule))

    def labels(self):
        """A label stays on the shape it is drawn on (the pieces of its
        layer's label group, or of its own type) and keeps its drawn size up
        to the width rule of that material (one grid step on a material
        without one).  A label on no shape of its type in the
        drawing (comment, space, or a type with no shapes) only stays inside
        the cell."""
        R, g = self.R, self.g
        for j, lb in enumerate(self.c.labels):
            grp = R.label_groups.get(lb.layer)
            if grp is None and lb.layer in R.type_groups:
                grp = "=" + lb.layer
            a, b = lb.rect[self.k], lb.rect[self.k + 2]
            c0, c1 = lb.rect[1 - self.k], lb.rect[3 - self.k]
            g.soft.update((self.llo[j], self.lhi[j]))
            g.order(self.llo[j], self.lhi[j], ("label", lb.text))
            if grp is None:
                continue
            P0 = None
            for P in self.index(grp).query(c0, c1, a, b):
                if P.lo > a or P.hi < b:
                    continue
                if c1 > c0:
                    if P.a1 <= c0 or P.a0 >= c1:
                        continue
                elif not (P.a0 <= c0 <= P.a1):
                    continue
                P0 = P
                g.order(P.lo_n, self.llo[j], ("label", lb.text))
                g.order(self.lhi[j], P.hi_n, ("label", lb.text))
            if P0 is None:
                if self.c.labels_checked and j not in self.c.free_labels:
                    raise RuntimeError(f"{self.c.path}:{lb.line}: internal: label {lb.text} left its "
                                       f"{lb.layer} shape in an earlier pass")
                self.notes.append(f"{self.c.path}:{lb.line}: label {lb.text} on {lb.layer} lies on no "
                                  f"{lb.layer} shape in the drawing: kept inside the cell only")
                self.c.free_labels.add(j)
                continue
            if j in self.c.free_labels:
                continue
            # a label keeps its drawn size, and with it the shape it names (a
            # well tab under a body label stays as drawn); on a material with
            # a width rule a label longer than that rule may shorten to it (a
            # pin on a wire the row shortens); a label whose both edges the
            # frame places (cell edges, template edges) takes the frame's size
            wr = R.width.get(grp)
            keep = min(b - a, wr.value) if wr is not None else b - a
            if keep > 0 and not self._label_framed(lb):
                g.arc(self.llo[j], self.lhi[j], keep, ("label", f"{lb.text} keeps its drawn size"))

    def _label_framed(self, lb):
        """Are both edges of a label along this axis placed by the frame: at
        or past a cell edge, or on a template edge of its layer (the row's
        well boundary: a well label ending there follows the well)?"""
        ext = self.ext
        fixed = {src for layers, src, dst, why, side_only in self.spec.get("fixed_edges", [])
                 if lb.layer in layers}
        return all(c <= 0 or c >= ext or c in fixed for c in (lb.rect[self.k], lb.rect[self.k + 2]))

    def pin_access(self):
        """A signal pin (port label) that the source takes past an edge of a
        shape it crosses (a met1 strap over an li pin) keeps the rule's
        distance past that edge: the router's contact and pad still land on
        the pin clear of the strap."""
        for r in self.R.pin_access:
            layers = {lb for lb, g in self.R.label_groups.items() if g == r.a}
            over = self.index(r.b) if self.ids_of(r.b) else None
            if over is None:
                continue
            # the cell's own contacts from the pin layer up (a pin that
            # carries one has its access point there: the router's pad
            # merges with the cell's metal of the same net)
            vias = [s.b for s in self.c.shapes
                    if s.t in self.R.contacts and {r.a, r.b} <= set(self.R.contacts[s.t]["joins"])]
            for j, lb in enumerate(self.c.labels):
                if lb.layer not in layers or not signal_pin(lb):
                    continue
                q = lb.rect
                if any(v[0] < q[2] and v[2] > q[0] and v[1] < q[3] and v[3] > q[1] for v in vias):
                    continue
                a, b = lb.rect[self.k], lb.rect[self.k + 2]
                c0, c1 = lb.rect[1 - self.k], lb.rect[3 - self.k]
                for M in over.query(c0, c1, a, b):
                    if M.a1 <= c0 or M.a0 >= c1:
                        continue            # only touching across: not over the pin
                    if b - M.hi >= r.value:
                        self.g.arc(M.hi_n, self.lhi[j], r.value, ("pin access", r.rule))
                    if M.lo - a >= r.value:
                        self.g.arc(self.llo[j], M.lo_n, r.value, ("pin access", r.rule))

    def frame(self):
        """Cell edges, template edges, implant bands, pins, site grid."""
        R, g, sp = self.R, self.g, self.spec
        BL, BH, ext = self.BL, self.BH, self.ext
        g.fix(BL, 0, "cell origin")
        if sp.get("extent") is not None:
            g.fix(BH, sp["extent"], sp["extent_why"])
        else:
            g.arc(BL, BH, sp["pitch"], ("site", "at least one site"))
            g.snaps[BH] = (0, sp["pitch"], "whole sites")
            if sp.get("extent_max") is not None:
                g.upper.append((BH, sp["extent_max"], sp["extent_max_why"]))
        clear = {}
        for (grp, ax), r in R.clearance.items():
            if ax != self.axis:
                continue
            for t in R.groups[grp]:
                clear[t] = max(clear.get(t, 0), r.value)
        # template edges (n-well / p-well boundary, rails), fixed in the target row
        fixed_nodes = {}
        for layers, src, dst, why, side_only in sp.get("fixed_edges", []):
            for i, s in enumerate(self.c.shapes):
                c0, c1 = self.across(i)
                if s.t in layers and (not side_only or c0 <= 0 or c1 >= self.c.W):
                    # (a well that reaches a side edge meets the neighbour's well there)
                    a, b = self.along(i)
                    if a == src:
                        fixed_nodes[self.lo[i]] = (dst, why)
                    if b == src:
                        fixed_nodes[self.hi[i]] = (dst, why)
            for j, lb in enumerate(self.c.labels):
                if lb.layer in layers and (not side_only or lb.rect[1 - self.k] <= 0
                                           or lb.rect[3 - self.k] >= self.c.W):
                    if lb.rect[self.k] == src:
                        fixed_nodes[self.llo[j]] = (dst, why)
                    if lb.rect[self.k + 2] == src:
                        fixed_nodes[self.lhi[j]] = (dst, why)
        for n, (dst, why) in fixed_nodes.items():
            g.fix(n, dst, why)
        for i, s in enumerate(self.c.shapes):
            a, b = self.along(i)
            cl = clear.get(s.t, 0)
            for n, c in ((self.lo[i], a), (self.hi[i], b)):
                if n in fixed_nodes:
                    continue            # placed by the template (a rail's outer edge)
                if c <= 0:
                    g.equal(BL, n, c, ("frame", "offset to the cell edge"))
                elif c >= ext:
                    g.equal(BH, n, c - ext, ("frame", "offset to the cell edge"))
            if self.lo[i] in fixed_nodes:
                a = -1
            if self.hi[i] in fixed_nodes:
                b = ext + 1
            if 0 < a < ext:
                g.arc(BL, self.lo[i], min(a, cl), ("edge clearance", s.t))
            if 0 < b < ext:
                g.arc(self.hi[i], BH, min(ext - b, cl), ("edge clearance", s.t))
        for j, lb in enumerate(self.c.labels):
            for n, c in ((self.llo[j], lb.rect[self.k]), (self.lhi[j], lb.rect[self.k + 2])):
                if n in fixed_nodes:
                    continue
                if c <= 0:
                    g.equal(BL, n, c, ("frame", "label at the cell edge"))
                elif c >= ext:
                    g.equal(BH, n, c - ext, ("frame", "label at the cell edge"))
                else:
                    g.arc(BL, n, 0, ("frame", "label inside"))
                    g.arc(n, BH, 0, ("frame", "label inside"))
        # implant bands: a diffusion stays clear of the other implant's bands
        bands = sp.get("bands", {})
        for r in R.implants:
            v = r.value
            for (b0, b1), (d0, d1) in bands.get(r.extra["opposite"], []):
                for P in self.pieces(r.a)[0]:
                    if P.hi + v <= b0:
                        g.upper.append((P.hi_n, d0 - v, f"{r.extra['opposite']} band ({r.rule})"))
                    elif P.lo - v >= b1:
                        g.arc(BL, P.lo_n, d1 + v, ("implant band", r.rule))
            # a diffusion whose implant lay inside its own band stays inside it
            for (b0, b1), (d0, d1) in bands.get(r.extra["implant"], []):
                for P in self.pieces(r.a)[0]:
                    if P.lo - v >= b0 and P.hi + v <= b1:
                        if b0 > -ext:
                            g.arc(BL, P.lo_n, d0 + v, ("implant band", r.rule + " (own band)"))
                        g.upper.append((P.hi_n, d1 - v, f"{r.extra['implant']} band ({r.rule})"))
        # pins on the routing grid
        pg = sp.get("pin_grid")
        if pg:
            off, pitch, half = pg

            def on_track(a, b):
                return math.floor((b - half - off) / pitch) >= math.ceil((a + half - off) / pitch)
            for j, lb in enumerate(self.c.labels):
                if lb.layer != "locali" or not signal_pin(lb):
                    continue
                a, b = lb.rect[self.k], lb.rect[self.k + 2]
                # moved to another row, every signal pin label is put across
                # a track of the target row; kept on its own row ('drawn'),
                # a pin keeps what its drawing gives it (a label the designer
                # placed off the tracks stays where it is)
                if g.target == "compact" or on_track(a, b):
                    g.covers.append((self.llo[j], self.lhi[j], off, pitch, half, f"pin {lb.text} on a track"))

    # ------------------------------------------------------------- apply
    def apply(self, pos):
        k = self.k
        self.cuts_out = {h: [(pos[cl], pos[cr]) for cl, cr, a, b in ns] for h, ns in getattr(self, "cuts", {}).items()}
        for i, s in enumerate(self.c.shapes):
            s.b[k], s.b[k + 2] = pos[self.lo[i]], pos[self.hi[i]]
        for j, lb in enumerate(self.c.labels):
            lb.rect[k], lb.rect[k + 2] = pos[self.llo[j]], pos[self.lhi[j]]
        return pos[self.BH]


def directional_choices(cell, rules):
    """For each directional enclosure and inner shape: the axis on which the
    source drawing meets the larger (directional) value on both sides."""
    meas = {}
    for axis in ("x", "y"):
        p = AxisPass(cell, rules, axis, {})
        for r in rules.enclosure:
            d = r.extra.get("directional")
            if d is None:
                continue
            O, _ = p.pieces(r.b)
            for i in p.ids_of(r.a):
                a, b = p.along(i)
                c0, c1 = p.across(i)
                m = None
                for P in O:
                    if P.a1 <= c0 or P.a0 >= c1 or P.lo > a or P.hi < b:
                        continue
                    e = min(a - P.lo, P.hi - b)
                    m = e if m is None else min(m, e)
                meas[(r.rule, i, axis)] = m if m is not None else -1
    out = {}
    for r in rules.enclosure:
        d = r.extra.get("directional")
        if d is None:
            continue
        for i, s in enumerate(cell.shapes):
            if s.t not in rules.groups[r.a]:
                continue
            mx, my = meas.get((r.rule, i, "x"), -1), meas.get((r.rule, i, "y"), -1)
            out[(r.rule, s.id)] = "x" if mx >= d else ("y" if my >= d else None)
    return out
