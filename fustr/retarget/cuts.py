"""cuts: contacts and rails around the compaction passes.

  * rail contacts become plain rail material before compaction and are
    re-stitched on the target template's contact pitch after it (rows share
    rails: every row's rail contacts sit on one grid);
  * `decouple` separates every cut from its material (the cut may then move
    inside the shapes that enclose it); `recouple` paints it back;
  * `merge_plain` merges rectangles of one plain type that share a side.
"""
from __future__ import annotations

from . import model
from .rules import RuleError


def _plain(rt, grp):
    """The plain (non-contact) type of a group, e.g. locali for li."""
    for t in rt.groups[grp]:
        if t not in rt.contacts and t not in rt.devices:
            return t
    raise RuleError(f"{rt.path}: group {grp} has no plain type")


def _rail_contacts(rt):
    """The contact type that stitches the li1 rail to the met1 rail."""
    for t, cdef in rt.contacts.items():
        if set(cdef["joins"]) == {"li", "m1"}:
            return t, cdef
    raise RuleError(f"{rt.path}: no contact joining li and m1 (rail stitching)")


def _unstitch(c, rt, t, U):
    """Rail contacts become plain rail material: the rails are re-stitched on
    the template's contact pitch after compaction (rows share rails, so
    every row's rail contacts must sit on the same grid).  Returns where the
    source had them: {rail (0 bottom, 1 top): [x centre]}, and per rail
    whether every site of the source's grid had one (`full`)."""
    ct, cdef = _rail_contacts(rt)
    h, H = U(t["rails"]["li1_width"] / 2), c.H
    nid = max((s.id for s in c.shapes), default=0) + 1
    out = []
    xs = {0: [], 1: []}
    for s in c.shapes:
        b = s.b
        on = 0 if (b[1] >= -h and b[3] <= h) else 1 if (b[1] >= H - h and b[3] <= H + h) else None
        if s.t == ct and on is not None:
            xs[on].append((b[0] + b[2]) // 2)
            for g in cdef["joins"]:
                out.append(model.Shape(_plain(rt, g), list(b), nid))
                nid += 1
        else:
            out.append(s)
    c.shapes = out
    off, pitch = U(t["routing_grid"]["x_offset"]), U(t["rails"]["mcon_pitch"])
    grid = set(range(off, c.W, pitch))
    full = {k: bool(grid) and grid <= set(v) for k, v in xs.items()}
    return {"x": xs, "full": full}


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
            raise RuleError(f"{rt.path}: contact type {s.t} has no 'fill' types")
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


def _restitch(c, rt, t, U, src):
    """Rail contacts on the template's grid (x = offset + k * pitch) where
    the source had them (`src`: what _unstitch returned, its x already
    mapped through the compaction): every site of a rail the source
    stitched at every site of its own grid; otherwise the grid place
    nearest each source contact.  A source without rail contacts gets none."""
    ct, cdef = _rail_contacts(rt)
    hc = cdef["size"] // 2
    off, pitch = U(t["routing_grid"]["x_offset"]), U(t["rails"]["mcon_pitch"])
    plains = {_plain(rt, g) for g in cdef["joins"]}
    grid = list(range(off, c.W, pitch))
    cuts = []
    for k, y in ((0, 0), (1, c.H)):
        if src["full"][k]:
            at = grid
        else:
            at = sorted({min(grid, key=lambda g: (abs(g - x), g)) for x in src["x"][k]}) if grid else []
        for x in at:
            cuts.append([x - hc, y - hc, x + hc, y + hc])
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


def rail_edges(c, rt, grp):
    """The rails a cell draws on a group's material: the material spanning
    the cell's whole width across y = 0 and y = H, at its narrowest, as
    ((bottom rail's bottom, its top), (top rail's bottom, its top)) in .mag
    units; None for a rail the cell does not draw across its width."""
    slabs = model.canonical([s.b for s in c.shapes if s.t in rt.groups[grp]])
    out = []
    for y in (0, c.H):
        ivs = sorted((x0, x1, y0, y1) for x0, y0, x1, y1 in slabs if y0 <= y <= y1)
        x, lo, hi = 0, None, None
        for x0, x1, y0, y1 in ivs:
            if x0 > x:
                break
            x = max(x, x1)
            lo, hi = (y0, y1) if lo is None else (max(lo, y0), min(hi, y1))
        out.append(None if x < c.W or lo is None else (lo, hi))
    return tuple(out)

