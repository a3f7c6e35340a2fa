"""Constraint graph and its solution by longest path.

A graph holds integer-valued nodes (rectangle edges, cell boundaries) and
  arcs        v - u >= w            (minimum distance: width, spacing, ...)
  equalities  v - u == c            (kept dimensions: contacts, gates, ties)
  fixed       u == value            (rails, template edges)
  upper       u <= value            (implant bands)
  snaps       u rounded up to offset + k*pitch (site grid)
  covers      hi raised so [lo, hi] covers a track (pins)
Equalities are merged first (union-find with offsets), so a feasible system
becomes a DAG solved by one longest-path sweep in topological order (networkx);
when the merged graph has a cycle, Bellman-Ford (networkx, negated weights)
solves it or finds the positive cycle.  Infeasibility raises Infeasible with
the constraint chain, each link named by its rule, and the excess.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import networkx as nx

NEG = -10 ** 9


class Infeasible(Exception):
    """No placement meets the constraints.  `kind`:
      bound   a chain from the cell origin reaches past a fixed value or an
              upper bound (the row height, a template edge): the cell is too
              long on this axis by `excess`;
      cycle   a positive cycle: constraints that contradict one another
              whatever the extent (a drawing that meets its own rules has
              none: one is made by a move, or a rule the drawing breaks);
      kept    kept dimensions (W/L, contact sizes, fixed values) that
              contradict one another."""
    def __init__(self, msg, chain=None, excess=0, scale=1.0, kind="bound"):
        super().__init__(msg)
        self.chain = chain or []
        self.excess = excess
        self.scale = scale
        self.kind = kind


@dataclass
class Graph:
    axis: str = "y"
    scale: float = 0.005                       # um per unit (for messages)
    names: list = field(default_factory=list)  # node -> description callable/str
    orig: list = field(default_factory=list)
    arcs: dict = field(default_factory=dict)   # (u, v) -> (w, why)
    eqs: list = field(default_factory=list)    # (u, v, c, why)
    fixed: dict = field(default_factory=dict)  # u -> (value, why)
    upper: list = field(default_factory=list)  # (u, value, why)
    snaps: dict = field(default_factory=dict)  # u -> (offset, pitch, why)
    covers: list = field(default_factory=list)  # (lo, hi, offset, pitch, half, why)
    prefer: dict = field(default_factory=dict)  # u -> >0: pull up after the longest path
    attract: dict = field(default_factory=dict)  # u -> v: pull u up towards v's place (no further)
    diagnose: bool = True                       # find the positive cycle of an infeasible graph
    target: str = "drawn"                       # each edge aims at its 'drawn' or its 'compact' place
    soft: set = field(default_factory=set)      # label nodes: a chain runs through them only if it must
    top: int = -1                               # the far cell boundary node (its value: the extent)

    def node(self, name, orig):
        self.names.append(name)
        self.orig.append(orig)
        return len(self.names) - 1

    def arc(self, u, v, w, why):
        if u == v:
            if w > 0:
                raise Infeasible(f"{self.axis}: {why}: a shape edge must be {w * self.scale:.3f} um past itself",
                                 [(u, v, w, why)], w, self.scale, kind="cycle")
            return
        k = (u, v)
        old = self.arcs.get(k)
        if old is None or w > old[0]:
            self.arcs[k] = (w, why)

    def order(self, u, v, why="order"):
        """Keep the drawn order of two edges (equal stays equal)."""
        if u == v:
            return
        a, b = self.orig[u], self.orig[v]
        if a == b:
            self.eqs.append((u, v, 0, why))
        elif a < b:
            self.arc(u, v, 0, why)
        else:
            self.arc(v, u, 0, why)

    def equal(self, u, v, c, why):
        self.eqs.append((u, v, c, why))

    def fix(self, u, value, why):
        if u in self.fixed and self.fixed[u][0] != value:
            raise Infeasible(f"{self.axis}: {self.label(u)} fixed twice: {self.fixed[u][1]} and {why}", kind="kept")
        self.fixed[u] = (value, why)

    def label(self, u):
        n = self.names[u]
        return n() if callable(n) else str(n)

    # ------------------------------------------------------------ solve
    def solve(self):
        n = len(self.names)
        # union-find with offsets: pos[x] = pos[root] + off[x]
        parent = list(range(n))
        off = [0] * n
        why_eq = {}

        def find(x):
            path = []
            while parent[x] != x:
                path.append(x)
                x = parent[x]
            root = x
            # compress
            acc = 0
            for y in reversed(path):
                acc += off[y]
                off[y] = acc
                parent[y] = root
            return root

        for u, v, c, why in self.eqs:
            ru, rv = find(u), find(v)
            if ru == rv:
                if off[v] - off[u] != c:
                    raise Infeasible(
                        f"{self.axis}: conflicting kept dimensions: {self.label(u)} .. {self.label(v)} must be "
                        f"{c * self.scale:.3f} um ({why}) but other kept dimensions make it "
                        f"{(off[v] - off[u]) * self.scale:.3f} um", [(u, v, c, why)],
                        abs(off[v] - off[u] - c), self.scale, kind="kept")
                continue
            # attach rv under ru: pos[v] = pos[u] + c  -> pos[rv] = pos[ru] + off[u] + c - off[v]
            parent[rv] = ru
            off[rv] = off[u] + c - off[v]
            why_eq[rv] = why
        roots = [find(x) for x in range(n)]
        self._roots, self._off = roots, off
        S = -1
        G = nx.DiGraph()
        G.add_node(S)
        for r in set(roots):
            G.add_node(r)
        lb = {}
        for u, (val, why) in self.fixed.items():
            r = roots[u]
            v = val - off[u]
            self.fixed_root_val(lb, r, v, u, why)
        self._lb = lb
        for r, (v, u, why) in lb.items():
            G.add_edge(S, r, w=v, why=("fixed", u, why))
        for (u, v), (w, why) in self.arcs.items():
            ru, rv = roots[u], roots[v]
            ww = w + off[u] - off[v]
            if ru == rv:
                if ww > 0:
                    raise Infeasible(
                        f"{self.axis}: {why_s(why, self)}: {self.label(u)} -> {self.label(v)} needs "
                        f"{w * self.scale:.3f} um where kept dimensions give "
                        f"{(off[v] - off[u]) * self.scale:.3f} um", [(u, v, w, why)], ww, self.scale, kind="kept")
                continue
            d = G.get_edge_data(ru, rv)
            if d is None or ww > d["w"]:
                G.add_edge(ru, rv, w=ww, why=(u, v, w, why))
        # anchor every class (a class nothing pushes stays where S puts it)
        for r in set(roots):
            if r not in lb:
                G.add_edge(S, r, w=NEG, why=("anchor", r, "unanchored"))
        self.G = G
        covers_by_hi = {}
        for lo, hi, o, p, h, why in self.covers:
            covers_by_hi.setdefault(roots[hi], []).append((lo, hi, o, p, h, why))
        snaps = {}
        for u, (o, p, why) in self.snaps.items():
            snaps.setdefault(roots[u], []).append((u, o, p, why))
        comps = None       # strongly connected components in topological order
        try:
            order = list(nx.topological_sort(G))
            dist, pred = self._dag(G, order, snaps, covers_by_hi)
            comps = [[x] for x in order]
            self.method = "DAG longest path"
        except nx.NetworkXUnfeasible:
            r = self._scc(G, snaps, covers_by_hi)
            if r is None and not self.diagnose:
                raise Infeasible(f"{self.axis}: positive cycle (not diagnosed)", kind="cycle")
            if r is not None:
                dist, pred, comps = r
                self.method = "longest path over strongly connected components"
            else:
                dist, pred = self._bellman(G, snaps, covers_by_hi)
                self.method = "Bellman-Ford"
        # fixed values and upper bounds: a longer chain is a positive cycle
        for r, (v, u, why) in lb.items():
            if dist[r] > v:
                self._raise_chain(dist, pred, r, v, f"{self.label(u)} fixed by {why}", end=u)
        for u, val, why in self.upper:
            r = roots[u]
            if dist[r] + off[u] > val:
                self._raise_chain(dist, pred, r, val - off[u], f"{self.label(u)} bounded by {why}", end=u)
        self._dist, self._pred = dist, pred
        if comps is None:
            Cd = nx.condensation(G)
            comps = [list(Cd.nodes[c]["members"]) for c in nx.topological_sort(Cd)]
        order = [m for c in comps for m in c]
        # the place every class aims at: where it is drawn ('drawn'), or the
        # compacted place ('compact': longest path, low edges of stretchable
        # shapes pulled back up, so shapes shrink and wires shorten); the
        # classes are then placed as near their aim as the rules allow
        want = None
        if self.target == "compact" and (self.prefer or self.attract):
            want = self._pull(G, order, dist, lb, snaps, covers_by_hi)
        near = self._near(G, comps, dist, lb, snaps, covers_by_hi, want)
        if near is not None:
            dist = near
        else:
            # snapping or a pin cover left an aim no room: the compacted
            # answer (longest path, low edges pulled up) is feasible
            dist = want if want is not None else self._pull(G, order, dist, lb, snaps, covers_by_hi)
        pos = [dist[roots[x]] + off[x] for x in range(n)]
        bad = [x for x in range(n) if pos[x] < NEG // 2]
        if bad:
            raise Infeasible(f"{self.axis}: internal: node {self.label(bad[0])} is not anchored", kind="internal")
        return pos

    def _near(self, G, comps, dist, lb, snaps, covers, want_of=None):
        """Every class as near its drawn place as the rules allow: the latest
        place of each class (ALAP: reverse longest path from the extent the
        longest path found, fixed values and upper bounds), then one forward
        sweep over the strongly connected components in topological order
        placing each class at its drawn place clamped between what its placed
        predecessors ask and its latest place (relaxed inside a component).
        Latest places meet every arc, so a class placed at or below its own
        never leaves its successors without room; a cell whose drawing meets
        every rule comes back unchanged.  Returns None when snapping or pin
        cover rules leave no room (the caller then takes the compacted answer)."""
        roots, off = self._roots, self._off
        INF = 10 ** 12
        late = {x: INF for x in G.nodes}
        for r, (v, u, why) in lb.items():
            late[r] = v
        if self.top >= 0:
            rt = roots[self.top]
            late[rt] = min(late[rt], dist[rt])
        for u, val, why in self.upper:
            r = roots[u]
            late[r] = min(late[r], val - off[u])
        members = {}
        for x in range(len(roots)):
            members.setdefault(roots[x], []).append(x)
        def snap_dn(x, v):
            for u, o, p, why in snaps.get(x, ()):
                v = o + math.floor((v + off[u] - o) / p) * p - off[u]
            return v
        for mem in reversed(comps):
            for _ in range(len(mem) if len(mem) > 1 else 1):
                changed = False
                for x in mem:
                    v = late[x]
                    for y, d in G[x].items():
                        v = min(v, late[y] - d["w"])
                    if v < INF:
                        v = snap_dn(x, v)
                    if v < late[x]:
                        late[x] = v
                        changed = True
                if not changed:
                    break
        pos = {-1: 0}

        def place(x, v):
            for u, o, p, why in snaps.get(x, ()):
                v = o + math.ceil((v + off[u] - o) / p) * p - off[u]
            for lo_n, hi, o, p, h, why in covers.get(x, ()):
                r_lo = roots[lo_n]
                plo = (pos[r_lo] if r_lo in pos and r_lo != x else v) + off[lo_n]
                need = o + math.ceil((plo + h - o) / p) * p + h
                if v + off[hi] < need:
                    v = need - off[hi]
            return v
        for mem in comps:
            if mem == [-1]:
                continue
            inside = set(mem)
            for x in mem:
                lo = NEG
                for p_, d in G.pred[x].items():
                    if p_ in pos:
                        lo = max(lo, pos[p_] + d["w"])
                if want_of is not None:
                    want = want_of[x]
                else:
                    ms = members.get(x, [x])
                    want = sorted(self.orig[m] - off[m] for m in ms)[len(ms) // 2]
                pos[x] = place(x, max(lo, min(want, late[x])))
            if len(mem) > 1:
                for _ in range(len(mem) + 1):
                    changed = False
                    for x in mem:
                        for y, d in G[x].items():
                            if y in inside and pos[y] < pos[x] + d["w"]:
                                pos[y] = place(y, pos[x] + d["w"])
                                changed = True
                    if not changed:
                        break
            for x in mem:
                if pos[x] > late[x] or pos[x] <= NEG // 2:
                    return None
        for x, y, d in G.edges(data=True):
            if pos[y] < pos[x] + d["w"]:
                return None
        return pos

    def _pull(self, G, order, dist, lb, snaps, covers):
        """Reverse sweep: a class whose members are mostly low edges of
        stretchable shapes moves up to the latest position its successors
        allow (fixed, snapped, bounded and pin classes stay).  Raising a
        class only loosens the arcs into it and respects the arcs out of it
        at the successors' current places, so any order stays feasible."""
        roots, off = self._roots, self._off
        score = {}
        for u, v in self.prefer.items():
            score[roots[u]] = score.get(roots[u], 0) + v
        hold = set(lb) | set(snaps) | set(covers) | {-1}
        for lo, hi, *_ in self.covers:
            hold.add(roots[lo])
        ub = {}
        for u, val, why in self.upper:
            r = roots[u]
            ub[r] = min(ub.get(r, val - off[u]), val - off[u])
        att = {}
        for u, v in self.attract.items():
            att.setdefault(roots[u], (u, v))
        dist = dict(dist)
        # a few sweeps: a class pulled towards another one's place may free
        # the classes below it for the next sweep (every sweep only raises
        # classes within their successors' current places: stays feasible)
        for sweep in range(3 if att else 1):
            moved = False
            for x in reversed(order):
                if x in hold:
                    continue
                a = att.get(x)
                if a is None and score.get(x, 0) <= 0:
                    continue
                m = ub.get(x)
                for y, d in G[x].items():
                    v = dist[y] - d["w"]
                    m = v if m is None else min(m, v)
                if a is not None:
                    u, v = a
                    want = dist[roots[v]] + off[v] - off[u]
                    m = want if m is None else min(m, want)
                if m is not None and m > dist[x]:
                    dist[x] = m
                    moved = True
            if not moved:
                break
        return dist

    def fixed_root_val(self, lb, r, v, u, why):
        if r in lb and lb[r][0] != v:
            v0, u0, why0 = lb[r]
            raise Infeasible(
                f"{self.axis}: {self.label(u0)} fixed by {why0} and {self.label(u)} fixed by {why} "
                f"cannot both hold: kept dimensions between them differ by {(v - v0) * self.scale:+.3f} um",
                [], abs(v - v0), self.scale, kind="kept")
        lb[r] = (v, u, why)
        return lb

    def _scc(self, G, snaps, covers):
        """Longest path of a graph with cycles (zero-weight ones: drawn order
        kept both ways): components in topological order, relaxation inside
        each component.  None when a component holds a snapped or pin node or
        a positive cycle (then Bellman-Ford finds and reports it)."""
        Cd = nx.condensation(G)
        dist = {x: NEG for x in G.nodes}
        pred = {}
        dist[-1] = 0
        comps = []
        for c in nx.topological_sort(Cd):
            mem = list(Cd.nodes[c]["members"])
            comps.append(mem)
            if len(mem) == 1:
                self._snap_cover(mem[0], dist, pred, snaps, covers)
            else:
                ms = set(mem)
                sc = [x for x in mem if x in snaps or x in covers]
                for _ in range(len(mem) + 1):
                    changed = False
                    for x in sc:
                        before = dist[x]
                        self._snap_cover(x, dist, pred, snaps, covers)
                        changed |= dist[x] != before
                    for x in mem:
                        dx = dist[x]
                        if dx <= NEG // 2:
                            continue
                        for y, d in G[x].items():
                            if y in ms and dx + d["w"] > dist[y]:
                                dist[y] = dx + d["w"]
                                pred[y] = (x, d["why"])
                                changed = True
                    if not changed:
                        break
                else:
                    return None
            for x in mem:
                dx = dist[x]
                for y, d in G[x].items():
                    nd = dx + d["w"]
                    if nd > dist[y]:
                        dist[y] = nd
                        pred[y] = (x, d["why"])
        return dist, pred, comps

    def _snap_cover(self, x, dist, pred, snaps, covers):
        off = self._off
        if dist[x] <= NEG // 2:
            return
        if x in snaps:
            for u, o, p, why in snaps[x]:
                val = dist[x] + off[u]
                k = math.ceil((val - o) / p)
                nv = o + k * p
                if nv != val:
                    dist[x] = nv - off[u]
                    pred[x] = ("snap", f"{why} (+{(nv - val) * self.scale:.3f} um)", pred.get(x), nv - val)
        if x in covers:
            for lo, hi, o, p, h, why in covers[x]:
                plo = dist[self._roots[lo]] + off[lo]
                k = math.ceil((plo + h - o) / p)
                need = o + k * p + h
                if dist[x] + off[hi] < need:
                    pred[x] = ("cover", f"{why} (+{(need - dist[x] - off[hi]) * self.scale:.3f} um)",
                               pred.get(x), need - dist[x] - off[hi])
                    dist[x] = need - off[hi]

    def _dag(self, G, order, snaps, covers):
        dist = {x: NEG for x in G.nodes}
        pred = {}
        dist[-1] = 0
        off = self._off
        for x in order:
            if x in snaps:
                for u, o, p, why in snaps[x]:
                    val = dist[x] + off[u]
                    k = math.ceil((val - o) / p)
                    nv = o + k * p
                    if nv != val:
                        dist[x] = nv - off[u]
                        pred[x] = ("snap", f"{why} (+{(nv - val) * self.scale:.3f} um)", pred.get(x), nv - val)
            if x in covers:
                for lo, hi, o, p, h, why in covers[x]:
                    plo = dist[self._roots[lo]] + off[lo]
                    k = math.ceil((plo + h - o) / p)
                    need = o + k * p + h
                    if dist[x] + off[hi] < need:
                        pred[x] = ("cover", f"{why} (+{(need - dist[x] - off[hi]) * self.scale:.3f} um)",
                                   pred.get(x), need - dist[x] - off[hi])
                        dist[x] = need - off[hi]
            dx = dist[x]
            for y, d in G[x].items():
                nd = dx + d["w"]
                if nd > dist[y] or (nd == dist[y] and self._softer(pred.get(y), d["why"])):
                    dist[y] = nd
                    pred[y] = (x, d["why"])
        return dist, pred

    def _softer(self, old, why):
        """Of two equally long chains into a node, the one whose last arc
        leaves a shape edge (not a label edge) names the real shapes."""
        if old is None or not self.soft:
            return False
        ow = old[1] if isinstance(old, tuple) and len(old) == 2 else None
        isl = lambda w: isinstance(w, tuple) and len(w) == 4 and isinstance(w[0], int) and w[0] in self.soft
        return isl(ow) and not isl(why)

    def _bellman(self, G, snaps, covers):
        wfun = lambda u, v, d: -d["w"]
        extra = {}
        for it in range(50):
            H = G.copy()
            for r, v in extra.items():
                if not H.has_edge(-1, r) or H[-1][r]["w"] < v:
                    H.add_edge(-1, r, w=v, why=("grid", r, "snapped to the grid", v))
            try:
                pred_l, d = nx.bellman_ford_predecessor_and_distance(H, -1, weight=wfun)
            except nx.NetworkXUnbounded:
                if not self.diagnose:
                    raise Infeasible(f"{self.axis}: positive cycle (not diagnosed)", kind="cycle")
                try:
                    cyc = nx.find_negative_cycle(H, -1, weight=wfun)
                except nx.NetworkXError:
                    cyc = _positive_cycle(H)
                chain = []
                tot = 0
                for a, b in zip(cyc, cyc[1:]):
                    dd = H[a][b]
                    tot += dd["w"]
                    chain.append(dd["why"])
                links = self.links(chain, cycle=True)
                total = sum(v for _, v in links)
                if total != tot:
                    raise RuntimeError(f"{self.axis}: internal: the links of the cycle add up to "
                                       f"{total * self.scale:.3f} um, the cycle is {tot * self.scale:.3f} um")
                e = Infeasible(self._fmt(links, f"positive cycle: the chain is {tot * self.scale:.3f} um too long "
                                                f"(its links add up to {total * self.scale:.3f} um; a cycle that can "
                                                f"be met adds up to 0 or less)"), chain, tot, self.scale, kind="cycle")
                e.links, e.total = links, total
                raise e
            dist = {x: -v for x, v in d.items()}
            pred = {x: (p[0], H[p[0]][x]["why"]) for x, p in pred_l.items() if p}
            changed = False
            off = self._off
            for x, lst in snaps.items():
                for u, o, p, why in lst:
                    val = dist[x] + off[u]
                    nv = o + math.ceil((val - o) / p) * p
                    if nv != val:
                        extra[x] = max(extra.get(x, NEG), nv - off[u])
                        changed = True
            for x, lst in covers.items():
                for lo, hi, o, p, h, why in lst:
                    plo = dist[self._roots[lo]] + off[lo]
                    need = o + math.ceil((plo + h - o) / p) * p + h
                    if dist[x] + off[hi] < need:
                        extra[x] = max(extra.get(x, NEG), need - off[hi])
                        changed = True
            if not changed:
                return dist, pred
        raise Infeasible(f"{self.axis}: grid snapping did not settle", kind="snap")

    def _walk(self, pred, r):
        """The raw links of the longest path into root r, first link first."""
        chain, x, seen = [], r, set()
        while x in pred and x != -1 and x not in seen:
            seen.add(x)
            p = pred[x]
            while p and p[0] in ("snap", "cover"):
                chain.append((p[0], x, p[1], p[3]))
                p = p[2]
            if not p:
                break
            chain.append(p[1])
            x = p[0]
        chain.reverse()
        return chain

    def _eq_path(self, a, b):
        """The equalities (kept dimensions, drawn order kept equal) leading
        from node a to node b of the same class: [(u, v, c, why)] with
        pos[v] - pos[u] == c (c signed: an equality walked backwards)."""
        if a == b:
            return []
        adj = getattr(self, "_eq_adj", None)
        if adj is None:
            adj = {}
            for u, v, c, why in self.eqs:
                adj.setdefault(u, []).append((v, c, why))
                adj.setdefault(v, []).append((u, -c, why))
            self._eq_adj = adj
        prev, todo = {a: None}, [a]
        while todo and b not in prev:
            nxt = []
            for x in todo:
                for y, c, why in adj.get(x, ()):
                    if y not in prev:
                        prev[y] = (x, c, why)
                        nxt.append(y)
            todo = nxt
        if b not in prev:
            raise RuntimeError(f"{self.axis}: internal: {self.label(a)} and {self.label(b)} are in one class "
                               f"but no equality joins them")
        out, y = [], b
        while prev[y] is not None:
            x, c, why = prev[y]
            out.append((x, y, c, why))
            y = x
        out.reverse()
        return out

    def links(self, raw, end=None, cycle=False):
        """Every link of a chain, in order, with what it adds ([(text,
        value)], value in grid units): the arcs of the longest path, the
        kept dimensions (device W/L, contact sizes, edges kept equal) that
        join one arc to the next, snaps and pin covers; `end`: the node the
        chain leads to; `cycle`: back to its first node.  The values add up
        to the chain's length."""
        out, cur, first = [], None, None

        def go(node):
            nonlocal cur, first
            if cur is None:
                first = cur = node
                return
            for u, v, c, why in self._eq_path(cur, node):
                out.append((f"{why_s(why, self)}: {self.label(u)} -> {self.label(v)} = {c * self.scale:.3f} um", c))
            cur = node
        for c in raw:
            if isinstance(c, tuple) and len(c) == 4 and isinstance(c[0], int):
                u, v, w, why = c
                go(u)
                out.append((f"{why_s(why, self)}: {self.label(u)} -> {self.label(v)} >= {w * self.scale:.3f} um", w))
                cur = v
            elif c[0] == "fixed":
                u = c[1]
                val = self.fixed[u][0]
                go(u)
                out.append((f"fixed: {self.label(u)} at {val * self.scale:.3f} um ({c[2]})", val))
            elif c[0] == "grid":
                go(c[1])
                out.append((f"snapped: {self.label(c[1])} at {c[3] * self.scale:.3f} um ({c[2]})", c[3]))
            elif c[0] in ("snap", "cover"):
                go(c[1])
                out.append((f"{c[0]}: {c[2]}", c[3]))
            else:
                raise RuntimeError(f"{self.axis}: internal: unknown chain link {c!r}")
        if cycle and first is not None:
            go(first)
        elif end is not None:
            go(end)
        return out

    def explain(self, u):
        """The chain of constraints that puts node u where it is."""
        r = self._roots[u]
        links = self.links(self._walk(self._pred, r), end=u)
        return self._fmt(links, f"{self.label(u)} at {(self._dist[r] + self._off[u]) * self.scale:.3f} um")

    def _raise_chain(self, dist, pred, r, limit, what, end=None):
        chain = self._walk(pred, r)
        excess = dist[r] - limit
        links = self.links(chain, end=end)
        reach = dist[r] + (self._off[end] if end is not None else 0)
        total = sum(v for _, v in links)
        if total != reach:
            raise RuntimeError(f"{self.axis}: internal: the links of the chain add up to "
                               f"{total * self.scale:.3f} um, the chain reaches {reach * self.scale:.3f} um")
        msg = self._fmt(links, f"{what}: the constraint chain below reaches {excess * self.scale:.3f} um past it "
                               f"(its links add up to {total * self.scale:.3f} um = {(reach - excess) * self.scale:.3f}"
                               f" + {excess * self.scale:.3f} um)")
        e = Infeasible(msg, chain, excess, self.scale)
        e.links, e.total = links, total
        raise e

    def _fmt(self, links, head):
        return "\n".join([f"{self.axis}: {head}"] + ["    " + text for text, _ in links])


def why_s(c, g):
    """Text of one chain link."""
    if isinstance(c, tuple) and len(c) == 4 and isinstance(c[0], int):
        u, v, w, why = c
        return f"{why_s(why, g)}: {g.label(u)} -> {g.label(v)} >= {w * g.scale:.3f} um"
    if isinstance(c, tuple) and len(c) == 3 and c[0] in ("fixed", "anchor", "snap", "cover"):
        kind, u, why = c
        if kind == "fixed":
            return f"fixed: {g.label(u)} ({why})"
        return f"{kind}: {why}"
    if isinstance(c, tuple):
        return " ".join(str(x) for x in c[:2])
    return str(c)


def _positive_cycle(H):
    """A positive cycle of H (weights 'w'), as a closed node list: longest-path
    Bellman-Ford from the source with predecessors; a node still relaxed after
    |V| rounds leads back into a cycle."""
    nodes = list(H.nodes)
    dist = {x: NEG for x in nodes}
    pred = {}
    dist[-1] = 0
    last = None
    for _ in range(len(nodes) + 1):
        last = None
        for u in nodes:
            du = dist[u]
            if du <= NEG // 2:
                continue
            for v, d in H[u].items():
                if du + d["w"] > dist[v]:
                    dist[v] = du + d["w"]
                    pred[v] = u
                    last = v
        if last is None:
            return []
    x = last
    for _ in range(len(nodes)):
        x = pred[x]
    cyc, y = [x], pred[x]
    while y != x:
        cyc.append(y)
        y = pred[y]
    cyc.append(x)
    cyc.reverse()
    return cyc
