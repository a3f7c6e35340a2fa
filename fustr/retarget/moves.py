"""moves: what the retargeter tries on a failing y chain before it calls a
cell unfit (fustr.retarget.retarget runs them): a directional enclosure met
on the other axis (flip), a corner or stacked spacing removed by pushing the
pair apart in x first (relief).  Transistor W/L never change."""
from __future__ import annotations

import math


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
