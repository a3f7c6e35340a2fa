"""names: how a constraint chain names the shapes it runs through, in the
designer's terms (the drawing as Magic shows it, not the rectangles Magic
stores).

  * a shape is named by the polygon it is part of in the source drawing:
    the connected paint of its type (rectangles sharing an edge merged, as
    Magic's strip fragments are), by that polygon's drawn bounds; an edge
    that is not a side of those bounds is named by where it lies;
  * a device (a gate of a transistor, a diode, a resistor body) by its type,
    W and L and drawn place: W is the gate's extent along the poly that
    crosses it (the axis on which poly continues past the gate), L the other.

The polygons are taken once from the cell as read (`index`), before any
pass changes it.
"""
from __future__ import annotations

from .model import touching_groups


def _components(rects):
    """Bounds of each connected group (an edge shared over a length, or an
    overlap: a corner touch joins nothing) of [(id, rect)]: {id: bounds}."""
    d = dict(rects)
    out = {}
    for m in touching_groups(d, corners=False):
        box = (min(d[i][0] for i in m), min(d[i][1] for i in m), max(d[i][2] for i in m), max(d[i][3] for i in m))
        for i in m:
            out[i] = box
    return out


def index(cell, rt):
    """cell.polygons {shape id: (type, polygon bounds)} and cell.device_dims
    {shape id: (W, L, W axis 'x'/'y')} from the drawing as read (once)."""
    if getattr(cell, "polygons", None) is not None:
        return cell
    by = {}
    for s in cell.shapes:
        by.setdefault(s.t, []).append((s.id, tuple(s.b)))
    polys = {}
    for t, rs in by.items():
        for i, bb in _components(rs).items():
            polys[i] = (t, bb)
    cell.polygons = polys
    # devices: W along the poly that continues past the gate
    poly = rt.groups.get("poly", set()) - rt.devices
    polyr = [s.b for s in cell.shapes if s.t in poly]
    dims = {}
    for s in cell.shapes:
        if s.t not in rt.devices:
            continue
        t, (x0, y0, x1, y1) = polys[s.id]
        w_axis = None
        for p in polyr:
            if p[0] < x1 and p[2] > x0 and (p[3] == y0 or p[1] == y1):
                w_axis = "y"
                break
            if p[1] < y1 and p[3] > y0 and (p[2] == x0 or p[0] == x1):
                w_axis = "x"
                break
        dims[s.id] = (x1 - x0, y1 - y0, w_axis)
    cell.device_dims = dims
    return cell


def _um(v, u):
    return f"{v * u:.3f}"


def shape_edge(cell, s, k, side, rt=None):
    """Name of one edge of shape s (axis k: 0 x, 1 y; side 0 low, 1 high)."""
    u = cell.unit
    e = ("left", "right")[side] if k == 0 else ("bottom", "top")[side]
    polys = getattr(cell, "polygons", None) or {}
    drawn = cell.drawn.get(s.id)
    if s.id in getattr(cell, "device_dims", {}) and drawn is not None:
        w, h, wax = cell.device_dims[s.id]
        bb = polys[s.id][1]
        if wax == "y":
            W, L = h, w
        elif wax == "x":
            W, L = w, h
        else:
            W = L = None
        dims = f"W {_um(W, u)} L {_um(L, u)}" if W is not None else f"{_um(w, u)} x {_um(h, u)}"
        at = f"at ({_um(bb[0], u)}, {_um(bb[1], u)})"
        c = drawn[k + 2 * side]
        if c != bb[k + 2 * side]:
            # a fragment of the device's polygon: where its edge lies
            return f"device {s.t} {dims} {at}, its {e} edge at {'xy'[k]} {_um(c, u)}"
        return f"device {s.t} {dims} {at} {e} edge"
    if drawn is None:
        # made by the retargeter (a rail strip, a cut's fill): its place now
        return f"{s.t} ({', '.join(_um(v, u) for v in s.b)}) {e} edge"
    t, bb = polys.get(s.id, (s.t, drawn))
    c = drawn[k + 2 * side]
    if tuple(bb) == tuple(drawn):
        return f"{s.t} ({', '.join(_um(v, u) for v in bb)}) {e} edge"
    box = f"{s.t} polygon ({', '.join(_um(v, u) for v in bb)})"
    if c == bb[k + 2 * side]:
        return f"{box} {e} edge"
    ax = "xy"[k]
    o0, o1 = drawn[1 - k], drawn[3 - k]
    return f"{box} {e} edge at {ax} {_um(c, u)} ({'yx'[k]} {_um(o0, u)}..{_um(o1, u)})"
