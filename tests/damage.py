"""Test machinery, not part of the product: damaged COPIES of real cells and
of their netlists and LEF, made in a test's tmp folder from what `make hd272`
built (build/hd272) and the committed LEF, to prove that the checks catch
faults.  Nothing here is imported by fustr/; nothing it writes is committed.

Each function edits a copy (a .mag in a copied build folder, or a netlist /
LEF written to a new path) and returns a description of what it did.  The
checkers at the end run the product's own checks on such a copy.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

from fustr import circuits as C, magio, magic, signoff
from fustr.layout import ROOT

BUILD = ROOT / "build" / "hd272"
GRID_UM = 0.005                     # the sky130 manufacturing grid, one .mag unit


def hd272_build(cells) -> Path:
    """build/hd272 with the .mag and schematic netlist of every cell in
    `cells`; the missing ones are built (python3 -m fustr.signoff), as `make
    hd272` would.  Returns the build folder."""
    need = ["tap", *cells]
    missing = [c for c in need
               if not (BUILD / "mag" / f"{C.full_name(c)}.mag").exists()
               or not (BUILD / "sch" / f"{C.full_name(c)}.spice").exists()]
    if missing:
        subprocess.run([sys.executable, "-m", "fustr.signoff", *missing], cwd=ROOT, check=False)
    still = [c for c in need if not (BUILD / "mag" / f"{C.full_name(c)}.mag").exists()]
    if still:
        raise RuntimeError(f"{BUILD / 'mag'}: no .mag of {', '.join(still)} (make hd272 failed?)")
    return BUILD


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


# ------------------------------------------------------------- layout damage
def spacing_cut(build: Path, cell: str, layer="locali", rule_um=0.17, left_um=0.165):
    """Widen one shape toward its horizontal neighbour so that their gap is
    left_um (default: one grid step below li.3's 0.17 um).  Returns the
    description and the gap (um) left."""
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
                return (f"{layer} gap {gap * m.scale:.3f} -> {left * m.scale:.3f} um "
                        f"at x={grow[2] * m.scale:.3f}", left * m.scale)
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
    """Swap the text of two pin labels (the nets they name trade places; the
    port numbers stay with the label positions)."""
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


def swap_port_numbers(build: Path, cell: str, a: str, b: str):
    """Swap the port numbers of two pins (labels and nets unchanged): the
    extracted .subckt line lists the two ports in each other's place, the
    devices are wired as before."""
    p = _magpath(build, cell)
    m = magio.read(p)
    pa = [lb for lb in m.labels if lb.text == a and lb.port]
    pb = [lb for lb in m.labels if lb.text == b and lb.port]
    if not pa or not pb:
        raise RuntimeError(f"{cell}: ports {a}/{b} not found")
    na, nb = pa[0].port.split()[0], pb[0].port.split()[0]
    for lb in pa:
        lb.port = " ".join([nb] + lb.port.split()[1:])
    for lb in pb:
        lb.port = " ".join([na] + lb.port.split()[1:])
    magio.write(m, p)
    return f"port numbers of {a} ({na}) and {b} ({nb}) swapped"


def _channel(m, layer, index):
    ts = sorted(m.rects.get(layer, []))
    if len(ts) <= index:
        raise RuntimeError(f"no {layer} channel #{index}")
    return ts[index]


def widen_channel(build: Path, cell: str, layer="nmos", diff="ndiff", steps=1, index=0, edge="top"):
    """One transistor drawn `steps` grid steps wider: its channel rectangle
    and the diffusion beside it on both sides extended at its top (or
    bottom) edge, the one the gate's poly runs well past.  Returns the
    description."""
    p = _magpath(build, cell)
    m = magio.read(p)
    t = _channel(m, layer, index)
    k, d = (3, steps) if edge == "top" else (1, -steps)
    side = [i for i, r in enumerate(m.rects[diff])
            if r[k] == t[k] and (r[2] == t[0] or r[0] == t[2])]
    if not ({m.rects[diff][i][2] == t[0] for i in side} >= {True, False}):
        raise RuntimeError(f"{cell}: {layer} at {t}: no {diff} on both sides at its {edge} edge")
    grow = lambda r: tuple(v + d if j == k else v for j, v in enumerate(r))
    for i in side:
        m.rects[diff][i] = grow(m.rects[diff][i])
    m.rects[layer][m.rects[layer].index(t)] = grow(t)
    magio.write(m, p)
    s = m.scale
    return f"{layer} W {(t[3] - t[1]) * s:.3f} -> {(t[3] - t[1] + steps) * s:.3f} um"


def lengthen_gate(build: Path, cell: str, layer="nmos", diff="ndiff", steps=1, index=0):
    """One transistor drawn `steps` grid steps longer: its channel and the
    poly touching it above and below widened to the right, the diffusion on
    its right side shortened by as much.  Returns the description."""
    p = _magpath(build, cell)
    m = magio.read(p)
    t = _channel(m, layer, index)
    poly = [i for i, r in enumerate(m.rects["poly"])
            if r[0] == t[0] and r[2] == t[2] and (r[1] == t[3] or r[3] == t[1])]
    right = [i for i, r in enumerate(m.rects[diff]) if r[0] == t[2] and t[1] <= r[1] and r[3] <= t[3]]
    if not poly or not right:
        raise RuntimeError(f"{cell}: {layer} at {t}: no poly end or no {diff} on its right")
    for i in poly:
        x1, y1, x2, y2 = m.rects["poly"][i]
        m.rects["poly"][i] = (x1, y1, x2 + steps, y2)
    for i in right:
        x1, y1, x2, y2 = m.rects[diff][i]
        if x1 + steps >= x2:
            raise RuntimeError(f"{cell}: {diff} {m.rects[diff][i]} too narrow to shorten")
        m.rects[diff][i] = (x1 + steps, y1, x2, y2)
    k = m.rects[layer].index(t)
    m.rects[layer][k] = (t[0], t[1], t[2] + steps, t[3])
    magio.write(m, p)
    s = m.scale
    return f"{layer} L {(t[2] - t[0]) * s:.3f} -> {(t[2] - t[0] + steps) * s:.3f} um"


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


# ------------------------------------------------------------- netlist damage
def _device_line(lines, name, inst):
    inside = False
    for i, ln in enumerate(lines):
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            inside = len(t) > 1 and t[1] == name
        elif t and t[0].lower() == ".ends":
            inside = False
        elif inside and t and t[0] == inst:
            return i
    raise RuntimeError(f"no device {inst} in .subckt {name}")


def get_property(src: Path, name: str, inst: str, prop: str) -> float:
    """One device's w= or l= (um) in a netlist."""
    lines = Path(src).read_text().splitlines()
    m = re.search(rf"(?<=\s){prop}=(\S+)", " " + lines[_device_line(lines, name, inst)], re.I)
    if m is None:
        raise RuntimeError(f"{src}: {inst} has no {prop}=")
    return signoff.spice_number(m.group(1))


def set_property(src: Path, dst: Path, name: str, inst: str, prop: str, value: float):
    """Copy of a netlist with one device's w= or l= (um) set to value.
    Returns (description, old value, new value)."""
    lines = Path(src).read_text().splitlines()
    i = _device_line(lines, name, inst)
    pat = re.compile(rf"(?<=\s){prop}=(\S+)", re.I)
    m = pat.search(" " + lines[i])
    if m is None:
        raise RuntimeError(f"{src}: {inst} has no {prop}=")
    old = signoff.spice_number(m.group(1))
    lines[i] = pat.sub(f"{prop}={value:.6g}", " " + lines[i], count=1)[1:]
    Path(dst).write_text("\n".join(lines) + "\n")
    return f"{inst} {prop} {old:g} -> {value:.6g} um", old, value


def swap_subckt_ports(src: Path, dst: Path, name: str, a: str, b: str):
    """Copy of a netlist with ports a and b swapped in the `.subckt name` line
    only (the body, its devices and nets, unchanged)."""
    lines = Path(src).read_text().splitlines()
    for i, ln in enumerate(lines):
        t = ln.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == name:
            if a not in t[2:] or b not in t[2:]:
                raise RuntimeError(f"{src}: .subckt {name} has no port {a} or {b}")
            ia, ib = t.index(a), t.index(b)
            t[ia], t[ib] = b, a
            lines[i] = " ".join(t)
            Path(dst).write_text("\n".join(lines) + "\n")
            return f".subckt {name}: ports {a} and {b} swapped (body unchanged)"
    raise RuntimeError(f"{src}: no .subckt {name}")


# ------------------------------------------------------------- LEF damage
def move_lef_pin(src: Path, dst: Path, macro: str, pin: str, dx: float, dy: float = 0.0):
    """Copy of a LEF with the first RECT of PIN `pin` of `macro` moved by (dx, dy) um."""
    lines = Path(src).read_text().splitlines(keepends=True)
    in_m = in_p = False
    for i, ln in enumerate(lines):
        s = ln.strip()
        if s == f"MACRO {macro}":
            in_m = True
        elif s == f"END {macro}":
            in_m = False
        elif in_m and s == f"PIN {pin}":
            in_p = True
        elif in_m and in_p and s.startswith("RECT"):
            v = [float(x) for x in s.replace(";", " ").split()[1:5]]
            v = [v[0] + dx, v[1] + dy, v[2] + dx, v[3] + dy]
            lines[i] = ln[:len(ln) - len(ln.lstrip())] + "RECT " + " ".join(f"{x:.3f}" for x in v) + " ;\n"
            Path(dst).write_text("".join(lines))
            return f"{macro}/{pin}: {s} -> {lines[i].strip()}"
    raise RuntimeError(f"{src}: no RECT of {macro}/{pin}")


# ------------------------------------------------------------- checkers
def magic_drc(build: Path, cell: str):
    """Magic drc(full) of the cell between two taps (signoff.drc): (count, [(n, why)])."""
    return signoff.drc(cell, build)


def klayout_drc(build: Path, cell: str):
    """The kit's KLayout deck (fustr.kdrc, feol/beol/offgrid) on the cell's GDS:
    {unit: {rule: count}}."""
    from fustr import kdrc
    name = C.full_name(cell)
    gds = build / "gds" / f"{name}.gds"
    magic.run(f"addpath {build / 'mag'}\nload {name}\ngds write {gds}", build / "work" / cell, "gds")
    res = kdrc.check([str(gds)], workdir=str(build / "kdrc"), log=lambda m: None)
    return res.counts


def lvs(build: Path, cell: str):
    """Extraction and the cell LVS of sign-off (signoff.lvs): (ok, reason)."""
    lay = signoff.extract(cell, build)
    sch = build / "sch" / f"{C.full_name(cell)}.spice"
    return signoff.lvs(cell, lay, sch, build / "work" / cell)
