"""fustr.retarget: .mag + rule table -> a cell on another row template, by
constraint-graph compaction (y into the target height, then x).

A cell is first compacted with every shape keeping its drawn place among the
shapes it touches (cuts included).  When y does not fit, moves on the failing
chain are tried (see `retarget`): cuts separated from their material (a cut
may then slide inside the shapes that enclose it), a directional enclosure
met on the other axis, a pair of shapes offset or set side by side in x.
Transistor W/L are never changed; a cell no move fits is reported with the
chain that is too long.  Checks no deck makes: fustr.retarget.checks; the
clock goal: fustr.retarget.clock.

    from fustr.retarget import retarget_file
    res = retarget_file("build/hd272/mag/fustr_hd__inv_1.mag", "build/hd238/mag")
"""
from __future__ import annotations

import bisect
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..layout import template
from . import model, rules as rules_mod
from .constraints import AxisPass, directional_choices
from .solve import Infeasible


class RetargetError(Exception):
    pass


@dataclass
class Result:
    cell: str                 # source cell name
    name: str                 # target cell name
    fitted: bool
    reason: str = ""
    src_area: float = 0.0     # um2
    dst_area: float = 0.0
    src_w: float = 0.0
    dst_w: float = 0.0
    seconds: float = 0.0
    rects: int = 0
    nodes: int = 0
    arcs: int = 0
    notes: list = field(default_factory=list)
    out: str = ""
    chain: list = field(default_factory=list)
    excess_um: float = 0.0
    axis: str = ""
    outcome: str = ""         # fitted / unfit / refused / failed
    verify: dict = field(default_factory=dict)

    @property
    def ratio(self):
        return self.dst_area / self.src_area if self.fitted and self.src_area else None


def _value_map(src_t, dst_t, U):
    """Template y values (implant / hint band edges) of the source row and
    their counterparts in the target row."""
    vm = {}
    Hs, Hd = U(src_t["site"]["height"]), U(dst_t["site"]["height"])

    def put(a, b, key):
        if a in vm and vm[a] != b:
            raise RetargetError(f"templates {src_t['name']}/{dst_t['name']}: band edge {a} maps to "
                                f"{vm[a]} and {b} ({key})")
        vm[a] = b
    for key, val in src_t["implants"].items():
        dv = dst_t["implants"].get(key)
        if dv is None:
            raise RetargetError(f"template {dst_t['name']}: implants.{key} missing")
        if isinstance(val, (int, float)):
            # a strip of that height along the top edge
            put(Hs - U(val), Hd - U(dv), key)
            continue
        sv = val if isinstance(val[0], list) else [val]
        dv = dv if isinstance(dv[0], list) else [dv]
        for a, b in zip(sv, dv):
            put(U(a[0]), U(b[0]), key)
            put(U(a[1]), U(b[1]), key)
    return vm


def _hint_map(cell, src_t, dst_t, unit):
    """Target mask hints: y edges on template band edges map to the target
    template; other hints follow the compacted geometry ('free')."""
    U = lambda v: int(round(v / unit))
    vm = _value_map(src_t, dst_t, U)
    out, bands, free = {}, {}, {}
    for layer, rs in cell.hints.items():
        for r in rs:
            if r[1] in vm and r[3] in vm:
                out.setdefault(layer, []).append([r[0], vm[r[1]], r[2], vm[r[3]]])
                bands.setdefault(layer.lower(), []).append(((r[1], r[3]), (vm[r[1]], vm[r[3]])))
            else:
                free.setdefault(layer, []).append(list(r))
    return out, bands, free


def _mapper(pairs):
    """Monotone map of coordinates from (drawn, compacted) edge pairs."""
    by = {}
    for o, n in pairs:
        by.setdefault(o, []).append(n)
    xs = sorted(by)
    ys = [sorted(by[x])[len(by[x]) // 2] for x in xs]

    def f(v):
        i = bisect.bisect_left(xs, v)
        if i < len(xs) and xs[i] == v:
            return ys[i]
        if i == 0:
            return ys[0] + (v - xs[0])
        if i == len(xs):
            return ys[-1] + (v - xs[-1])
        x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
        return int(round(y0 + (y1 - y0) * (v - x0) / (x1 - x0)))
    return f


def _component(c, types, seed):
    """Indices of the shapes of `types` connected (touching) to shape seed."""
    ids = [i for i, s in enumerate(c.shapes) if s.t in types]
    comp, todo = {seed}, [seed]
    while todo:
        a = c.shapes[todo.pop()].b
        for j in ids:
            if j in comp:
                continue
            b = c.shapes[j].b
            if b[0] <= a[2] and a[0] <= b[2] and b[1] <= a[3] and a[1] <= b[3]:
                comp.add(j)
                todo.append(j)
    return comp


def _relief(chain, c, tried, groups, excess=None):
    """A corner or stacked spacing in a failed y chain that an x move can
    shorten.  Two kinds of move, the cheapest (least x push) first:
      partial  the two shapes on the chain offset in x just enough that the
               corner (euclidean) spacing in y is shorter by the excess;
      full     the two shapes (connected material of their groups) side by
               side instead, at the whole spacing.
    Returns (id of the left shape, id of the right shape, x distance, rule)
    or None."""
    best = None
    for link in chain:
        if not (isinstance(link, tuple) and len(link) == 4 and isinstance(link[3], tuple)):
            continue
        why = link[3]
        if why[0] != "spacing" or len(why) < 7:
            continue
        P, Q, sp, gp, gq = why[2], why[3], why[4], why[5], why[6]
        cands = []
        if excess is not None and 0 < excess < sp:
            need = int(math.ceil(math.sqrt(sp * sp - (sp - excess) ** 2) - 1e-9))
            if need < sp:
                pa = max(P.members, key=lambda i: c.shapes[i].b[2])
                qa = min(Q.members, key=lambda i: c.shapes[i].b[0])
                pb = min(P.members, key=lambda i: c.shapes[i].b[0])
                qb = max(Q.members, key=lambda i: c.shapes[i].b[2])
                if (P.a0 + P.a1) <= (Q.a0 + Q.a1):
                    cands.append((need - (c.shapes[qa].b[0] - c.shapes[pa].b[2]), pa, qa, need))
                else:
                    cands.append((need - (c.shapes[pb].b[0] - c.shapes[qb].b[2]), qb, pb, need))
        cp = _component(c, groups[gp], P.members[0])
        cq = _component(c, groups[gq], Q.members[0])
        if not cp & cq:
            xp = (min(c.shapes[i].b[0] for i in cp), max(c.shapes[i].b[2] for i in cp))
            xq = (min(c.shapes[i].b[0] for i in cq), max(c.shapes[i].b[2] for i in cq))
            (L, xl), (R_, xr) = ((cp, xp), (cq, xq)) if sum(xp) <= sum(xq) else ((cq, xq), (cp, xp))
            a = max(L, key=lambda i: c.shapes[i].b[2])
            b = min(R_, key=lambda i: c.shapes[i].b[0])
            cands.append((sp - (xr[0] - xl[1]), a, b, sp))
        for cost, a, b, w in cands:
            key = (c.shapes[a].id, c.shapes[b].id, w)
            if key in tried:
                continue
            if best is None or cost < best[0]:
                best = (cost, key, w, why[1])
    if best is None:
        return None
    return best[1][0], best[1][1], best[2], best[3]


def _links(e):
    """The arcs of a failing chain (node pairs), to tell two chains apart."""
    return tuple((ln[0], ln[1]) for ln in e.chain if isinstance(ln, tuple) and len(ln) == 4
                 and isinstance(ln[0], int))


def _flip(chain, c, rt, tried, shape_of):
    """A directional enclosure in a failed y chain that the drawing meets on
    y: the same rule met on x instead (the larger value on the left and right
    sides, the base value above and below) may shorten the chain.  Returns the
    (rule, shape id) to flip, or None."""
    base = {r.extra["directional_rule"]: r for r in rt.enclosure if r.extra.get("directional_rule")}
    for link in chain:
        if not (isinstance(link, tuple) and len(link) == 4 and isinstance(link[3], tuple)):
            continue
        why = link[3]
        if why[0] != "enclosure" or why[1] not in base:
            continue
        r = base[why[1]]
        for n in (link[0], link[1]):
            sid = shape_of.get(n)
            if sid is None:
                continue
            t = next((s.t for s in c.shapes if s.id == sid), None)
            if t in rt.groups[r.a] and (r.rule, sid) not in tried:
                return (r.rule, sid)
    return None


def retarget(cell: model.CellGeom, rt, src_t, dst_t, max_relief=40):
    """Compact a cell (on a copy): y into the target row, then x.  When y
    cannot fit, moves are tried in turn on the failing chain:
      separate  every cut separated from its material (decouple): the cut may
                move inside its enclosing shapes instead of keeping its drawn
                place among them (made once, kept);
      flip      a directional enclosure on the chain met on the other axis;
      relief    a corner or stacked spacing on the chain removed by an x pass
                that pushes that pair apart first.
    A flip or relief that does not shorten the failing chain, or that the x
    pass cannot meet, is withdrawn."""
    moves, tried = [], set()
    best = None
    for attempt in range(max_relief + 1):
        demands = [m[1] for m in moves if m[0] == "relief"]
        flips = {m[1] for m in moves if m[0] == "flip"}
        sep = any(m[0] == "separate" for m in moves)
        try:
            c, info = _compact(cell, rt, src_t, dst_t, demands, flips, sep)
            info["relief"] = len(demands)
            info["flips"] = len(flips)
            info["separated"] = sep
            return c, info
        except Infeasible as e:
            stage = getattr(e, "stage", "")
            last = moves[-1][0] if moves else None
            if stage == "relief":
                moves.pop()
            elif stage == "x" and last in ("flip", "separate"):
                moves.pop()
            elif stage == "y":
                # progress: a shorter failing chain, or (the same excess) another
                # chain, the one before met (symmetric halves of a cell)
                if best is None or last in (None, "separate") or e.excess < best.excess or \
                        (e.excess == best.excess and _links(e) != _links(best)):
                    best = e
                else:
                    moves.pop()
            else:
                raise
            if best is None:
                raise
            if "separate" not in tried:
                tried.add("separate")
                moves.append(("separate", None))
                continue
            f = _flip(best.chain, best.cell, rt, tried, getattr(best, "shape_of", {}))
            if f is not None:
                tried.add(f)
                moves.append(("flip", f))
                continue
            d = _relief(best.chain, best.cell, tried, rt.groups, best.excess)
            if d is None:
                raise best
            tried.add((d[0], d[1], d[2]))
            moves.append(("relief", d))
    raise best


def _plain(rt, grp):
    """The plain (non-contact) type of a group, e.g. locali for li."""
    for t in rt.groups[grp]:
        if t not in rt.contacts and t not in rt.devices:
            return t
    raise RetargetError(f"{rt.path}: group {grp} has no plain type")


def _rail_contacts(rt):
    """The contact type that stitches the li1 rail to the met1 rail."""
    for t, cdef in rt.contacts.items():
        if set(cdef["joins"]) == {"li", "m1"}:
            return t, cdef
    raise RetargetError(f"{rt.path}: no contact joining li and m1 (rail stitching)")


def _unstitch(c, rt, t, U):
    """Rail contacts become plain rail material: the rails are re-stitched on
    the template's contact pitch after compaction (rows share rails, so
    every row's rail contacts must sit on the same grid)."""
    ct, cdef = _rail_contacts(rt)
    h, H = U(t["rails"]["li1_width"] / 2), c.H
    nid = max((s.id for s in c.shapes), default=0) + 1
    out = []
    for s in c.shapes:
        b = s.b
        if s.t == ct and ((b[1] >= -h and b[3] <= h) or (b[1] >= H - h and b[3] <= H + h)):
            for g in cdef["joins"]:
                out.append(model.Shape(_plain(rt, g), list(b), nid))
                nid += 1
        else:
            out.append(s)
    c.shapes = out


def decouple(c, rt):
    """Separate every cut from its material: a plain shape of each joined
    group's fill type is left in the cut's place (it keeps the material
    connected and in order), the cut itself then moves inside the material,
    held by its enclosure, spacing and size rules only."""
    nid = max((s.id for s in c.shapes), default=0) + 1
    add = []
    for s in c.shapes:
        cdef = rt.contacts.get(s.t)
        if not cdef:
            continue
        if not cdef.get("fill"):
            raise RetargetError(f"{rt.path}: contact type {s.t} has no 'fill' types")
        for ft in cdef["fill"].values():
            add.append(model.Shape(ft, list(s.b), nid))
            c.fills.setdefault(s.id, nid)
            nid += 1
    c.shapes += add
    c.decoupled = True


def merge_plain(c, rt):
    """Merge rectangles of one plain type (not a contact, not a device) that
    share a whole side into one: the same material with fewer free edges
    (fragment boundaries inside a shape carry no rule)."""
    fixed = set(c.fills.values()) - {None}       # fills keep their box (a cut is drawn back to it)
    keep = [s for s in c.shapes if s.t in rt.contacts or s.t in rt.devices or s.id in fixed]
    by = {}
    for s in c.shapes:
        if s.t not in rt.contacts and s.t not in rt.devices and s.id not in fixed:
            by.setdefault(s.t, []).append(s)
    out = []
    for t, ss in by.items():
        rs = {s.id: list(s.b) for s in ss}
        changed = True
        while changed:
            changed = False
            for k in (0, 1):           # k=0: merge along x (same y range); k=1: along y
                a, b = k, k + 2        # along coordinates
                c0, c1 = 1 - k, 3 - k  # across coordinates
                order = sorted(rs, key=lambda i: (rs[i][c0], rs[i][c1], rs[i][a]))
                prev = None
                for i in order:
                    r = rs[i]
                    if prev is not None:
                        q = rs[prev]
                        if q[c0] == r[c0] and q[c1] == r[c1] and q[b] == r[a]:
                            q[b] = r[b]
                            del rs[i]
                            changed = True
                            continue
                    prev = i
        out += [model.Shape(t, r, i) for i, r in sorted(rs.items())]
    c.shapes = sorted(keep + out, key=lambda s: s.id)


def recouple(c, rt):
    """Paint the cuts back: the plain material of the groups a cut joins is
    cut out under it (a Magic contact type carries that material itself)."""
    cuts = [s for s in c.shapes if s.t in rt.contacts]
    plain = {}
    for t, cdef in rt.contacts.items():
        plain[t] = {x for g in cdef["joins"] for x in rt.groups[g]
                    if x not in rt.contacts and x not in rt.devices}
    nid = max((s.id for s in c.shapes), default=0) + 1
    out = []
    for s in c.shapes:
        if s.t in rt.contacts:
            out.append(s)
            continue
        parts = [s.b]
        for q in cuts:
            if s.t in plain[q.t]:
                parts = [r for p in parts for r in model.subtract(p, q.b)]
        if len(parts) == 1 and parts[0] == s.b:
            out.append(s)
            continue
        for r in parts:
            out.append(model.Shape(s.t, r, nid))
            nid += 1
    c.shapes = out
    c.decoupled = False
    c.fills = {}


def _restitch(c, rt, t, U):
    ct, cdef = _rail_contacts(rt)
    hc = cdef["size"] // 2
    off, pitch = U(t["routing_grid"]["x_offset"]), U(t["rails"]["mcon_pitch"])
    plains = {_plain(rt, g) for g in cdef["joins"]}
    cuts = []
    x = off
    while x < c.W:
        for y in (0, c.H):
            cuts.append([x - hc, y - hc, x + hc, y + hc])
        x += pitch
    nid = max((s.id for s in c.shapes), default=0) + 1
    out = []
    for s in c.shapes:
        if s.t in plains and any(s.b[0] < q[2] and q[0] < s.b[2] and s.b[1] < q[3] and q[1] < s.b[3]
                                 for q in cuts):
            parts = [s.b]
            for q in cuts:
                parts = [r for p in parts for r in model.subtract(p, q)]
            for r in parts:
                out.append(model.Shape(s.t, r, nid))
                nid += 1
        else:
            out.append(s)
    for q in cuts:
        out.append(model.Shape(ct, q, nid))
        nid += 1
    c.shapes = out


def _compact(cell, rt, src_t, dst_t, demands, flips=(), separate=False):
    c = cell.copy()
    unit = c.unit
    U = lambda v: int(round(v / unit))
    if U(src_t["site"]["height"]) != c.H:
        raise RetargetError(f"{c.path}: height {c.H * unit:.3f} um is not the {src_t['name']} row "
                            f"({src_t['site']['height']} um)")
    _unstitch(c, rt, src_t, U)
    if separate:
        decouple(c, rt)
        merge_plain(c, rt)
    hints, bands, free = _hint_map(c, src_t, dst_t, unit)
    vm0 = _value_map(src_t, dst_t, U)
    c.hints = {k: [list(r) for r in rs if r[1] in vm0 and r[3] in vm0] for k, rs in c.hints.items()}
    c.hints = {k: v for k, v in c.hints.items() if v}
    # hints of the cell's own whose pseudo type the rule table knows are compacted as shapes
    nid = max((s.id for s in c.shapes), default=0) + 1
    for layer in list(free):
        t = f"hint_{layer}"
        if t in rt.type_groups:
            for r in free.pop(layer):
                c.shapes.append(model.Shape(t, list(r), nid))
                nid += 1
    choices = directional_choices(c, rt)
    for key in flips:
        choices[key] = "x"
    info = {"nodes": 0, "arcs": 0, "notes": [], "relief": len(demands)}
    li_half = 0          # a pin contains the track centre line
    grid_d = dst_t["routing_grid"]
    fixed = []
    for layers, key in (({"nwell", "pwell"}, ("nwell", "y_bottom")), ({"nwell", "pwell"}, ("pwell", "y_top"))):
        fixed.append((layers, U(src_t[key[0]][key[1]]), U(dst_t[key[0]][key[1]]),
                      f"template {dst_t['name']} {key[0]} edge", True))
    # rails: their inner edges sit at half the template rail width from the cell edge
    for key, grp in (("met1_width", "m1"), ("li1_width", "li")):
        ts = rt.groups[grp] - rt.groups.get("licon", set())
        hs, hd = U(src_t["rails"][key] / 2), U(dst_t["rails"][key] / 2)
        Hs, Hd = U(src_t["site"]["height"]), U(dst_t["site"]["height"])
        fixed.append((ts, hs, hd, f"template {dst_t['name']} rail ({key})", False))
        fixed.append((ts, Hs - hs, Hd - hd, f"template {dst_t['name']} rail ({key})", False))
    strips = {}
    for hc in rt.hint_cuts:
        key = f"{hc['hint'].lower()}_top_strip"
        if key in src_t["implants"] and key in dst_t["implants"]:
            strips[hc["hint"]] = (U(src_t["site"]["height"] - src_t["implants"][key]),
                                  U(dst_t["site"]["height"] - dst_t["implants"][key]))
    spec_y = {"extent": U(dst_t["site"]["height"]), "extent_why": f"row height {dst_t['site']['height']} um",
              "fixed_edges": fixed, "bands": bands, "strips": strips}
    spec_x = {"extent": None, "pitch": U(dst_t["site"]["width"]),
              "cut_bands": {hc["hint"]: U(src_t["implants"][hc["hint"].lower()][0])
                            for hc in rt.hint_cuts if hc["hint"].lower() in src_t["implants"]},
              "pin_grid": (U(grid_d["x_offset"]), U(grid_d["x_pitch"]), li_half)}
    pitch = spec_x["pitch"]
    if function_width(cell, rt):
        sites = _sites(cell, U(src_t["site"]["width"]))
        spec_x["extent"] = sites * pitch
        spec_x["extent_why"] = f"{sites} sites kept (a cell whose width is its function)"
    elif src_t["name"] == dst_t["name"]:
        spec_x["extent"] = cell.W
        spec_x["extent_why"] = f"source width {cell.W * unit:.3f} um kept (retarget to its own row)"
    # the same row: every edge aims at its drawn place (a cell that meets
    # every rule comes back unchanged); another row: at its compacted place
    spec_y["target"] = spec_x["target"] = "drawn" if src_t["name"] == dst_t["name"] else "compact"
    stages = [("y", spec_y, "y"), ("x", spec_x, "x")]
    cut_body = {}
    for hc in rt.hint_cuts:
        band = src_t["implants"].get(hc["hint"].lower())
        rs = c.hints.get(hc["hint"], [])
        if band and rs:
            lo = U(band[0])
            b = [r for r in rs if r[1] == lo]
            if b:
                cut_body[hc["hint"]] = list(b[0])
    if demands:
        stages.insert(0, ("x", dict(spec_x, demands=demands), "relief"))
    for axis, spec, stage in stages:
        p = AxisPass(c, rt, axis, spec, choices)
        try:
            g = p.build()
            pos = g.solve()
        except Infeasible as e:
            e.stage, e.cell = stage, c
            e.shape_of = {n: c.shapes[i].id for lst in (p.lo, p.hi) for i, n in enumerate(lst)}
            raise
        info["nodes"] += len(g.names)
        info["arcs"] += len(g.arcs) + len(g.eqs)
        info["notes"] += p.notes
        mp = _mapper([(g.orig[n], pos[n]) for n in p.lo + p.hi])
        k = 1 if axis == "y" else 0
        for rs in free.values():
            for r in rs:
                r[k], r[k + 2] = mp(r[k]), mp(r[k + 2])
        ext = p.apply(pos)
        if axis == "y":
            c.H = ext
        else:
            # template hints (source y, current x): full-width ones follow the
            # width, a cut band is rebuilt from its compacted cuts
            for k, rs in c.hints.items():
                body = cut_body.get(k)
                keep = []
                for r in rs:
                    if body is not None and k in p.cuts_out and r[1] == body[1]:
                        continue
                    if r[2] == c.W:
                        r[2] = ext
                    keep.append(r)
                if body is not None and k in p.cuts_out:
                    x = 0
                    for a, b in sorted(p.cuts_out[k]):
                        if a > x:
                            keep.append([x, body[1], a, body[3]])
                        x = max(x, b)
                    if x < ext:
                        keep.append([x, body[1], ext, body[3]])
                c.hints[k] = keep
            c.W = ext
        # shapes squeezed to nothing are gone (their material is covered by neighbours)
        kept = []
        for s in c.shapes:
            if s.b[0] < s.b[2] and s.b[1] < s.b[3]:
                kept.append(s)
            elif s.t in rt.contacts or s.t in rt.devices:
                raise RetargetError(f"{c.path}: internal: {s.t} lost its size")
        c.shapes = kept
        c.labels_checked = True
        if separate:
            ids = {s.id for s in kept}
            c.fills = {k: (v if v in ids else None) for k, v in c.fills.items()}
            merge_plain(c, rt)
    vm = _value_map(src_t, dst_t, U)
    hints = {k: [[r[0], vm[r[1]], r[2], vm[r[3]]] for r in rs] for k, rs in c.hints.items()}
    for k, rs in free.items():
        hints.setdefault(k, []).extend(rs)
    keep = []
    for s_ in c.shapes:
        if s_.t.startswith("hint_"):
            hints.setdefault(s_.t[len("hint_"):], []).append(list(s_.b))
        else:
            keep.append(s_)
    c.shapes = keep
    c.hints = hints
    if separate:
        recouple(c, rt)
    _restitch(c, rt, dst_t, U)
    return c, info


def _sites(cell, pitch):
    if cell.W % pitch:
        raise RetargetError(f"{cell.path}: width {cell.W * cell.unit:.3f} um is not a whole number of "
                            f"{pitch * cell.unit:.2f} um sites")
    return cell.W // pitch


def function_width(cell, rt):
    """A cell whose width is its function (fill, decap, tap, spacer): no
    devices, no signal pin, or a LEF class SPACER / WELLTAP."""
    cls = dict(cell.props).get("LEFclass", "")
    if any(k in cls for k in ("SPACER", "WELLTAP")):
        return True
    if not any(s.t in rt.devices for s in cell.shapes):
        return True
    return not any(lb.port and not any(k in lb.port for k in ("power", "ground")) for lb in cell.labels)


def target_name(src_name, src_t, dst_t, prefix=None):
    """(short name, written name).  Our library's cells (the source row's
    prefix) take the target row's prefix; any other cell keeps its name, or
    takes `prefix` in place of the part before its '__'."""
    lib = src_t["library_prefix"] + "__"
    if prefix is None and src_name.startswith(lib):
        short = src_name[len(lib):]
        return short, f"{dst_t['library_prefix']}__{short}"
    if not prefix:
        return src_name, src_name
    base = src_name.split("__", 1)[1] if "__" in src_name else src_name
    return src_name, f"{prefix}__{base}"


def rows():
    """The row templates (templates/*.yaml), by name."""
    from ..layout import ROOT
    return {p.stem: template(p.stem) for p in sorted((ROOT / "templates").glob("*.yaml"))}


def source_row(cell):
    """The row a cell is drawn for: the template whose height is the cell's."""
    for name, t in rows().items():
        if int(round(t["site"]["height"] / cell.unit)) == cell.H:
            return name
    known = ", ".join(f"{n} {t['site']['height']} um" for n, t in rows().items())
    raise model.Refused(f"{cell.path}: height {cell.H * cell.unit:.3f} um (FIXED_BBOX) is not the height of "
                        f"a row we know ({known})")


OUTCOMES = ("fitted", "unfit", "refused", "failed")


def retarget_file(src, outdir, rules_path=None, src_row=None, dst_row="hd238",
                  rt=None, drop=None, prefix=None, verify=True, workdir=None, tapdir=None,
                  ref=None) -> Result:
    """Retarget one .mag file.  One outcome (Result.outcome):
      fitted   written to <outdir>/<name>.mag and verified (Magic drc(full) 0
               between taps, netgen LVS match against the source's extraction);
      failed   written but its own verification finds errors (listed);
      unfit    no placement meets the rules: the constraint chain and excess;
      refused  the input uses something the retargeter does not support.
    Bad input (a malformed .mag, an unknown type) raises MagError; any other
    exception is a fault of the retargeter and propagates.
    `drop`: planted-fault hook (a callable editing the compacted cell);
    `ref`: the source's verification reference when already made
    (fustr.retarget.verify.source_reference)."""
    t0 = time.time()
    rt = rt or rules_mod.load(rules_path or rules_mod.DEFAULT)
    src = Path(src)
    res = Result(src.stem, src.stem, False)
    try:
        cell = model.read(src, rt.known_types())
        src_row = src_row or source_row(cell)
        src_t, dst_t = template(src_row), template(dst_row)
        res.cell, res.name = target_name(cell.name, src_t, dst_t, prefix)
    except model.Refused as e:
        res.outcome, res.reason = "refused", str(e)
        res.seconds = time.time() - t0
        return res
    stale = Path(outdir) / f"{res.name}.mag"
    if stale.exists():
        stale.unlink()          # a cell that no longer fits leaves no old layout behind
    res.rects, res.src_area, res.src_w = len(cell.shapes), cell.area_um2(), cell.W * cell.unit
    res.notes = list(cell.read_notes)
    try:
        new, info = retarget(cell, rt, src_t, dst_t)
    except Infeasible as e:
        res.outcome, res.reason = "unfit", str(e)
        res.chain = [ln.strip() for ln in str(e).splitlines()[1:]]
        res.excess_um = e.excess * e.scale
        res.axis = str(e).split(":", 1)[0]
        res.seconds = time.time() - t0
        return res
    except (RetargetError, model.Refused) as e:
        res.outcome, res.reason = "refused", str(e)
        res.seconds = time.time() - t0
        return res
    if drop:
        drop(new)
    new.name = res.name
    new.props = [(k, dst_t["site"]["name"] if k == "LEFsite" else v) for k, v in new.props]
    out = Path(outdir) / f"{res.name}.mag"
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    model.write(new, out)
    res.out = str(out)
    res.dst_area, res.dst_w = new.area_um2(), new.W * new.unit
    res.nodes, res.arcs, res.notes = info["nodes"], info["arcs"], res.notes + info["notes"]
    pitch = int(round(dst_t["site"]["width"] / new.unit))
    errors = []
    if new.W % pitch:
        errors.append(f"width {new.W * new.unit:.3f} um is not a whole number of {dst_t['site']['width']} um sites")
    if verify:
        from . import verify as V
        wd = Path(workdir or Path(outdir) / "verify") / res.name
        taps = Path(tapdir or Path(outdir) / "verify" / "_taps")
        ref = ref or V.source_reference(src, src_row, wd / "source", taps)
        v = V.verify(out, dst_row, ref, wd / "target", taps, rt)
        res.verify = {k: v[k] for k in ("drc", "lvs_ok", "lvs", "hint")}
        res.verify["drc_why"] = [f"{n} x {w}" for n, w in v["drc_why"]]
        res.verify["src_drc"] = ref["drc"]
        res.verify["src_drc_why"] = [f"{n} x {w}" for n, w in ref["drc_why"]]
        if v["drc"]:
            errors.append(f"Magic drc(full) {v['drc']}: " + "; ".join(res.verify["drc_why"]))
        if not v["lvs_ok"]:
            errors.append(f"LVS against the source: {v['lvs']}")
        for h in v["hint"]:
            errors.append(f"{h[0]}: gate {h[1]} {h[3]:.3f} um from {h[2]}")
    res.outcome = "failed" if errors else ("fitted" if verify else "unverified")
    res.fitted = not errors
    res.reason = "\n".join(errors)
    res.seconds = time.time() - t0
    return res


def compact_free(cell: model.CellGeom, rt, axes=("y", "x"), separate=False):
    """Compact a cell with no row template: each axis from a cell edge at 0,
    the far edge as close as the rules allow (tests, synthetic cases).
    `separate`: cuts separated from their material (see decouple)."""
    c = cell.copy()
    if separate:
        decouple(c, rt)
        merge_plain(c, rt)
    choices = directional_choices(c, rt)
    for axis in axes:
        p = AxisPass(c, rt, axis, {"extent": None, "pitch": 1}, choices)
        g = p.build()
        pos = g.solve()
        ext = p.apply(pos)
        if axis == "y":
            c.H = ext
        else:
            c.W = ext
        c.shapes = [s for s in c.shapes if s.b[0] < s.b[2] and s.b[1] < s.b[3]]
        if separate:
            ids = {s.id for s in c.shapes}
            c.fills = {k: (v if v in ids else None) for k, v in c.fills.items()}
            merge_plain(c, rt)
    if separate:
        recouple(c, rt)
    return c
