"""Damaged copies of real cells, built in a temporary folder from the real
.mag files, to prove that the checks catch faults.  Never committed.

Each function edits a copy of a cell's .mag (via fustr.magio) and returns
a description of what it did.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from . import circuits as C, magio, magic, signoff


def copy_build(src: Path, dst: Path):
    """Copy the built .mag files and schematic netlists into dst (a build dir)."""
    for sub in ("mag", "sch"):
        (dst / sub).mkdir(parents=True, exist_ok=True)
        for f in (src / sub).glob("*"):
            if f.suffix in (".mag", ".spice"):
                shutil.copy(f, dst / sub / f.name)
    (dst / "gds").mkdir(exist_ok=True)
    (dst / "work").mkdir(exist_ok=True)
    return dst


def _magpath(build: Path, cell: str) -> Path:
    return build / "mag" / f"{C.full_name(cell)}.mag"


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def subtract(rects, cut):
    """Rectangles minus one cut rectangle."""
    out = []
    for r in rects:
        if not _overlap(r, cut):
            out.append(r)
            continue
        x1, y1, x2, y2 = r
        cx1, cy1, cx2, cy2 = cut
        if y1 < cy1:
            out.append((x1, y1, x2, cy1))
        if cy2 < y2:
            out.append((x1, cy2, x2, y2))
        my1, my2 = max(y1, cy1), min(y2, cy2)
        if x1 < cx1:
            out.append((x1, my1, cx1, my2))
        if cx2 < x2:
            out.append((cx2, my1, x2, my2))
    return out


SAME_PLANE = {"locali": ("viali", "polycont", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont")}


def spacing_cut(build: Path, cell: str, layer="locali", rule_um=0.17, left_um=0.14):
    """Widen one shape toward its horizontal neighbour so that their gap is
    left_um (< rule_um)."""
    p = _magpath(build, cell)
    m = magio.read(p)
    rs = m.rects[layer]
    # contacts sit on the same plane (li1: licon/mcon types) and count as the shape
    plane = rs + [r for k in SAME_PLANE.get(layer, ()) for r in m.rects.get(k, [])]
    rule, left = round(rule_um / m.scale), round(left_um / m.scale)
    for a in plane:
        for b in plane:
            gap = b[0] - a[2]
            if rule <= gap <= 3 * rule and min(a[3], b[3]) - max(a[1], b[1]) >= rule // 2:
                # nothing else of the layer may lie in the widened part
                grow = (a[2], max(a[1], b[1]), b[0] - left, min(a[3], b[3]))
                if any(_overlap(grow, r) for r in plane if r not in (a, b)):
                    continue
                rs.append(grow)
                magio.write(m, p)
                return f"{layer} gap {gap * m.scale:.3f} -> {left_um} um at x={grow[2] * m.scale:.3f}"
    raise RuntimeError(f"{cell}: no {layer} pair to bring together")


def remove_contact(build: Path, cell: str, pin: str, layer="polycont"):
    """Delete the contact under a pin label: the only connection of that node."""
    p = _magpath(build, cell)
    m = magio.read(p)
    lab = [lb for lb in m.labels if lb.text == pin]
    if not lab:
        raise RuntimeError(f"{cell}: no label {pin}")
    lr = lab[0].rect
    hit = [r for r in m.rects.get(layer, []) if _overlap(r, lr)]
    if not hit:
        raise RuntimeError(f"{cell}: no {layer} under {pin}")
    m.rects[layer] = [r for r in m.rects[layer] if r not in hit]
    magio.write(m, p)
    return f"removed {len(hit)} {layer} under {pin}"


def swap_pins(build: Path, cell: str, a: str, b: str):
    p = _magpath(build, cell)
    m = magio.read(p)
    la = [lb for lb in m.labels if lb.text == a]
    lb_ = [lb for lb in m.labels if lb.text == b]
    if not la or not lb_:
        raise RuntimeError(f"{cell}: labels {a}/{b} not found")
    for lb in la:
        lb.text = b
    for lb in lb_:
        lb.text = a
    magio.write(m, p)
    return f"swapped pin labels {a} and {b}"


def cut_metal(build: Path, cell: str, x_um: float, y_um: float, layer="metal1", w_um=0.10, h_um=0.40):
    """Erase a small window of a layer (cuts a track)."""
    p = _magpath(build, cell)
    m = magio.read(p)
    s = m.scale
    cut = (round((x_um - w_um / 2) / s), round((y_um - h_um / 2) / s),
           round((x_um + w_um / 2) / s), round((y_um + h_um / 2) / s))
    before = len(m.rects[layer])
    m.rects[layer] = subtract(m.rects[layer], cut)
    if m.rects[layer] == [] or not any(_overlap(r, cut) for r in magio.read(p).rects[layer]):
        raise RuntimeError(f"{cell}: nothing of {layer} at ({x_um}, {y_um})")
    magio.write(m, p)
    return f"cut {layer} at ({x_um}, {y_um}) ({before} -> {len(m.rects[layer])} rects)"


# ------------------------------------------------------------- checkers
def magic_drc(build: Path, cell: str):
    return signoff.drc(cell, build)


def klayout_drc(build: Path, cell: str):
    from . import kdrc
    name = C.full_name(cell)
    gds = build / "gds" / f"{name}.gds"
    magic.run(f"addpath {build / 'mag'}\nload {name}\ngds write {gds}", build / "work" / cell, "gds")
    res = kdrc.check([str(gds)], workdir=str(build / "kdrc"), log=lambda m: None)
    return res.counts


def lvs(build: Path, cell: str):
    lay = signoff.extract(cell, build)
    sch = build / "sch" / f"{C.full_name(cell)}.spice"
    return signoff.lvs(cell, lay, sch, build / "work" / cell)
