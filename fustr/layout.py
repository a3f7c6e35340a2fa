"""Drawing primitives for Fustr cells: a cell is an ordered list of Magic
paint operations (um), written as a Magic Tcl script that draws and saves
the .mag.  Row numbers come from templates/<row>.yaml; the drawing rules
used to place shapes come from rules/sky130_drawing.yaml.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
# the folder holding templates/ and rules/ (the data every stage reads): an
# installed fustr (pip install .) carries them in its own folder (fustr/templates,
# fustr/rules); in the checkout they are at its top, beside fustr/
DATA = Path(__file__).resolve().parent if (Path(__file__).resolve().parent / "templates").is_dir() else ROOT
GRID = 0.005


class LayoutError(Exception):
    pass


def load_yaml(path: Path) -> dict:
    try:
        return yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"{path}: file missing")


def template(row: str = "hd272") -> dict:
    return load_yaml(DATA / "templates" / f"{row}.yaml")


def drawing_rules() -> dict:
    return load_yaml(DATA / "rules" / "sky130_drawing.yaml")["drawing"]


MAGIC_LAYERS = {
    "nwell", "pwell", "ndiff", "pdiff", "nfet", "pfet", "pfethvt", "nfetlvt",
    "poly", "ndiffc", "pdiffc", "polycont", "locali", "mcon", "metal1", "via1",
    "metal2", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont",
}


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


@dataclass
class Op:
    layer: str
    box: tuple
    erase: bool = False


@dataclass
class Label:
    net: str
    layer: str
    box: tuple
    direction: str = "input"   # input/output/inout
    use: str = "signal"        # signal/power/ground
    port: bool = True


@dataclass
class Cell:
    name: str              # full name, e.g. fustr_hd__inv_1
    sites: int
    row: str = "hd272"
    ops: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    props: dict = field(default_factory=dict)
    hvtp_band: tuple = None

    def __post_init__(self):
        self.t = template(self.row)
        self.r = drawing_rules()
        self.w = snap(self.sites * self.t["site"]["width"])
        self.h = self.t["site"]["height"]

    # ---------------------------------------------------------------- paint
    def paint(self, layer, x1, y1, x2, y2):
        if layer not in MAGIC_LAYERS:
            raise LayoutError(f"{self.name}: unknown layer '{layer}'")
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x1 == x2 or y1 == y2:
            raise LayoutError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        self.ops.append(Op(layer, (x1, y1, x2, y2)))

    def erase(self, layer, x1, y1, x2, y2):
        self.ops.append(Op(layer, tuple(snap(v) for v in (x1, y1, x2, y2)), True))

    def sq(self, layer, xc, yc, hx, hy=None):
        hy = hx if hy is None else hy
        self.paint(layer, xc - hx, yc - hy, xc + hx, yc + hy)

    def label(self, net, layer, x1, y1, x2, y2, direction="input", use="signal", port=True):
        self.labels.append(Label(net, layer, tuple(snap(v) for v in (x1, y1, x2, y2)),
                                 direction, use, port))

    # ------------------------------------------------------------ frame
    def hint(self, layer, x1, y1, x2, y2):
        """Magic mask hint (MASKHINTS_<layer>): an implant shape drawn as is."""
        # Magic 8.3 saves MASKHINTS_* without values; fix_maskhints() writes
        # them into the saved .mag in its own file units
        v = " ".join(f"{snap(a)}" for a in (x1, y1, x2, y2))
        k = f"MASKHINTS_{layer}"
        self.props[k] = (self.props[k] + " " + v) if k in self.props else v

    def frame(self, nwell=True, pwell=True, mcon_rails=True, body_pins=True, implants=True):
        """Rails (met1 + li1), n-well and p-well, supply labels, and the
        full-width implant bands of the template (so that implants merge with
        any sky130_fd_sc_hd neighbour)."""
        t, w, h = self.t, self.w, self.h
        if implants:
            b = t["implants"]
            self.hint("NSDM", 0, b["nsdm"][0], w, b["nsdm"][1])
            self.hint("PSDM", 0, b["psdm"][0], w, b["psdm"][1])
            self.hvtp_band = tuple(b["hvtp"])
        hm = t["rails"]["met1_width"] / 2
        hl = t["rails"]["li1_width"] / 2
        for y in (0.0, h):
            self.paint("metal1", 0, y - hm, w, y + hm)
            self.paint("locali", 0, y - hl, w, y + hl)
        if mcon_rails:
            p, x = t["rails"]["mcon_pitch"], t["routing_grid"]["x_offset"]
            while x < w:
                for y in (0.0, h):
                    self.sq("mcon", x, y, self.r["mcon"] / 2)
                x += p
        if nwell:
            o = t["nwell"]["overhang"]
            self.paint("nwell", -o, t["nwell"]["y_bottom"], w + o, h + o)
        if pwell:
            self.paint("pwell", 0, 0, w, t["pwell"]["y_top"])
        self.label("VGND", "metal1", 0, -hm, w, hm, "inout", "ground")
        self.label("VPWR", "metal1", 0, h - hm, w, h + hm, "inout", "power")
        if nwell and body_pins:
            self.label("VPB", "nwell", 0, t["nwell"]["y_bottom"], w, h, "inout", "power")
        if pwell and body_pins:
            self.label("VNB", "pwell", 0, 0, w, t["pwell"]["y_top"], "inout", "ground")

    # ---------------------------------------------------------- devices
    def chain(self, kind, x0, items, ybot=None, ytop=None):
        """Draw a diffusion strip with gates.

        kind: 'n', 'nlvt', 'p', 'phvt' (per-gate override with a 4th tuple
        field).  items alternate: contact (net name, or None for a shared
        uncontacted node) and gate tuples (net, W, L[, kind]).  N strips are
        bottom-aligned at ybot, P strips top-aligned at ytop.
        x0 is the centre of the first contact.  Returns dict with 'contacts'
        [(net, xc, ylo, yhi)] and 'gates' [(net, xl, xr, ylo, yhi)]."""
        r = self.r
        isn = kind.startswith("n")
        diff = "ndiff" if isn else "pdiff"
        cont = "ndiffc" if isn else "pdiffc"
        if items[0] is None or isinstance(items[0], tuple) or isinstance(items[-1], tuple):
            raise LayoutError(f"{self.name}: chain must start and end with a contact")
        # x positions
        x = x0
        cols = []  # (type, data, xl, xr)
        hc = r["licon"] / 2
        for i, it in enumerate(items):
            if isinstance(it, tuple):
                net, W, L = it[:3]
                gk = it[3] if len(it) > 3 else kind
                prev = items[i - 1]
                gl = x + (r["contact_to_gate_c"] if prev is not None else 0)
                if prev is None:
                    gl = x
                # hvtp.4: a pfet of the other Vt flavour keeps clear of the
                # HVTP hole (0.36) plus the HVTP grown around an hvt gate (0.18)
                last = [cc for cc in cols if cc[0] == "g"]
                if last and last[-1][1][3].startswith("p") and gk.startswith("p") \
                        and (last[-1][1][3] == "phvt") != (gk == "phvt"):
                    gl = max(gl, last[-1][3] + r["hvt_gate_space"])
                cols.append(("g", (net, W, L, gk), gl, gl + L))
                x = gl + L
            else:
                prev = items[i - 1] if i else None
                if i == 0:
                    xc = x0
                elif it is None:
                    # uncontacted shared node: poly-to-poly spacing
                    cols.append(("s", None, x, x + r["poly_space"]))
                    x = x + r["poly_space"]
                    continue
                else:
                    if items[i - 1] is None:
                        raise LayoutError(f"{self.name}: bad chain")
                    xc = x + r["contact_to_gate_c"]
                cols.append(("c", it, xc - hc, xc + hc))
                x = xc
        # heights per column: contact column takes max W of neighbours
        out = {"contacts": [], "gates": []}

        def yr(W):
            if isn:
                return ybot, ybot + W
            return ytop - W, ytop

        ws = []
        for i, (t, d, xl, xr) in enumerate(cols):
            if t == "g":
                ws.append(d[1])
            else:
                nb = [cols[j][1][1] for j in (i - 1, i + 1)
                      if 0 <= j < len(cols) and cols[j][0] == "g"]
                if t == "s":
                    nb = [min(nb)] if nb else nb
                ws.append(max(nb))
        ext = r["diff_enc_licon_end"]
        for i, (t, d, xl, xr) in enumerate(cols):
            y1, y2 = yr(ws[i])
            if t == "c":
                xc = (xl + xr) / 2
                left = xc - hc - (ext if i == 0 else 0)
                right = xc + hc + (ext if i == len(cols) - 1 else 0)
                # diffusion between contact and neighbouring gates
                gl = cols[i - 1][3] if i > 0 else left
                gr = cols[i + 1][2] if i < len(cols) - 1 else right
                self.paint(diff, min(left, gl), y1, max(right, gr), y2)
                yc = (y1 + y2) / 2
                self.sq(cont, xc, yc, hc)
                self.paint("locali", xc - hc, yc - hc - r["li_enc_licon_end"],
                           xc + hc, yc + hc + r["li_enc_licon_end"])
                out["contacts"].append((d, xc, y1, y2))
            elif t == "s":
                self.paint(diff, xl, y1, xr, y2)
        for i, (t, d, xl, xr) in enumerate(cols):
            if t != "g":
                continue
            net, W, L, gk = d
            y1, y2 = yr(W)
            fet = {"n": "nfet", "nlvt": "nfetlvt", "p": "pfet", "phvt": "pfethvt"}[gk]
            pe = r["poly_ext_gate"]
            self.paint("poly", xl, y1 - pe, xr, y2 + pe)
            self.paint(fet, xl, y1, xr, y2)
            out["gates"].append((net, xl, xr, y1, y2))
        return out

    def polycont(self, xc, yc, li=True, vertical=True):
        """Poly pad + contact (+ li pad), centred at xc, yc."""
        r = self.r
        hc = r["licon"] / 2
        e1, e2 = r["poly_enc_pc"], r["poly_enc_pc_end"]
        if vertical:
            self.paint("poly", xc - hc - e1, yc - hc - e2, xc + hc + e1, yc + hc + e2)
        else:
            self.paint("poly", xc - hc - e2, yc - hc - e1, xc + hc + e2, yc + hc + e1)
        self.sq("polycont", xc, yc, hc)
        if li:
            le = r["li_enc_licon_end"]
            self.paint("locali", xc - hc, yc - hc - le, xc + hc, yc + hc + le)

    def mcon(self, xc, yc, m1=True, horizontal=True):
        r = self.r
        h = r["mcon"] / 2
        self.sq("mcon", xc, yc, h)
        self.sq("locali", xc, yc, h)
        if m1:
            a, b = r["m1_enc_mcon"], r["m1_enc_mcon_end"]
            if horizontal:
                self.paint("metal1", xc - h - b, yc - h - a, xc + h + b, yc + h + a)
            else:
                self.paint("metal1", xc - h - a, yc - h - b, xc + h + a, yc + h + b)

    def via1(self, xc, yc, m1_horizontal=False):
        """Magic draws via1 as the 0.26 um square of cut + via.5a enclosure;
        met1/met2 extend a further 0.03 along one axis (end enclosure)."""
        r = self.r
        h = r["via1_magic"] / 2
        self.sq("via1", xc, yc, h)
        e = r["via1_end_extra"]
        if m1_horizontal:
            self.paint("metal1", xc - h - e, yc - h, xc + h + e, yc + h)
        else:
            self.paint("metal1", xc - h, yc - h - e, xc + h, yc + h + e)
        self.paint("metal2", xc - h - e, yc - h, xc + h + e, yc + h)

    def li(self, x1, y1, x2, y2):
        self.paint("locali", x1, y1, x2, y2)

    def vli(self, xc, y1, y2):
        h = self.r["li_width"] / 2
        self.paint("locali", xc - h, min(y1, y2), xc + h, max(y1, y2))

    def hli(self, yc, x1, x2):
        h = self.r["li_width"] / 2
        self.paint("locali", min(x1, x2), yc - h, max(x1, x2), yc + h)

    def hm1(self, yc, x1, x2, hw=None):
        h = hw or self.r["m1_track"] / 2
        self.paint("metal1", min(x1, x2), yc - h, max(x1, x2), yc + h)

    def vm1(self, xc, y1, y2, hw=None):
        h = hw or self.r["m1_track"] / 2
        self.paint("metal1", xc - h, min(y1, y2), xc + h, max(y1, y2))

    def vpoly(self, xc, y1, y2, hw=None):
        h = hw or 0.075
        self.paint("poly", xc - h, min(y1, y2), xc + h, max(y1, y2))

    def pin(self, net, x1, y1, x2, y2, direction="input", layer="locali"):
        self.label(net, layer, x1, y1, x2, y2, direction)

    def _hvtp_hints(self):
        """The template's full-width HVTP band (as in sky130_fd_sc_hd, so it
        merges with neighbours) with a hole around every standard-Vt pfet
        gate (hvtp.4).  The band keeps a full-width strip along the top
        edge, so neighbouring rows meet HVTP edge to edge, never corner to
        corner; pieces between holes or at the cell edges narrower than
        hvtp.1 are removed (holes merged or run to the edge).  Checked:
        every pfet_01v8 gate is hvtp.4-clear of the strip, and every
        pfet_01v8_hvt gate's own HVTP (gate + 0.18) clears the holes."""
        if not self.hvtp_band:
            return
        r = self.r
        sp, grow, wmin = r["hvtp_to_pfet"], r["hvtp_grow"], r["hvtp_width"]
        y0, y1 = self.hvtp_band
        ytop = y1 - self.t["implants"]["hvtp_top_strip"]
        holes = []
        for op in self.ops:
            if op.layer == "pfet" and not op.erase:
                x1, _, x2, y2 = op.box
                if y2 > ytop - sp + 1e-9:
                    raise LayoutError(f"{self.name}: pfet_01v8 gate at x={x1} ends at y={y2}; "
                                      f"the HVTP top strip from y={ytop} needs it below {ytop - sp:.3f} (hvtp.4)")
                holes.append([x1 - sp, x2 + sp])
        holes.sort()
        merged = []
        for h in holes:
            if merged and h[0] < merged[-1][1] + wmin - 1e-9:
                merged[-1][1] = max(merged[-1][1], h[1])
            else:
                merged.append(h)
        for h in merged:
            if h[0] < wmin - 1e-9:
                h[0] = 0.0
            if h[1] > self.w - wmin + 1e-9:
                h[1] = self.w
        for op in self.ops:
            if op.layer == "pfethvt" and not op.erase:
                x1, _, x2, _ = op.box
                for c1, c2 in merged:
                    if x2 + grow > c1 + 1e-9 and x1 - grow < c2 - 1e-9:
                        raise LayoutError(f"{self.name}: pfet_01v8_hvt gate at x={x1}..{x2} is within "
                                          f"{grow} of the HVTP hole {c1:.3f}..{c2:.3f} around a pfet_01v8")
        self.hint("HVTP", 0, snap(ytop), self.w, y1)
        x = 0.0
        for c1, c2 in merged:
            if c1 > x + 1e-9:
                self.hint("HVTP", snap(x), y0, snap(c1), snap(ytop))
            x = max(x, c2)
        if x < self.w - 1e-9:
            self.hint("HVTP", snap(x), y0, self.w, snap(ytop))

    # ------------------------------------------------------------ output
    def _npc_check(self):
        """sky130_fd_sc_hd cells run NPC (licon + 0.1) out to their side
        edges; ours keeps npc.2 (0.27) from the side edges so it never faces
        a neighbour's NPC closer than the rule."""
        g, sp = self.r["npc_enc_licon"], self.r["npc_space"]
        for op in self.ops:
            if op.layer != "polycont" or op.erase:
                continue
            x1, y1, x2, y2 = op.box
            if x1 - g < sp - 1e-9 or self.w - (x2 + g) < sp - 1e-9:
                raise LayoutError(f"{self.name}: poly contact at x={x1}..{x2}, y={y1}: its NPC "
                                  f"is closer than npc.2 ({sp}) to a side edge")

    def tcl(self, magpath: Path) -> str:
        self.props.pop("MASKHINTS_HVTP", None)
        self._hvtp_hints()
        self._npc_check()
        L = [f"# generated by fustr.layout for {self.name}",
             f"catch {{file delete {magpath.name}}}",
             f"load {self.name} -silent", "box values 0 0 0 0",
             "snap internal"]
        for op in self.ops:
            x1, y1, x2, y2 = op.box
            L.append(f"box {x1}um {y1}um {x2}um {y2}um")
            L.append(("erase " if op.erase else "paint ") + op.layer)
        for i, lb in enumerate(self.labels, 1):
            x1, y1, x2, y2 = lb.box
            L.append(f"box {x1}um {y1}um {x2}um {y2}um")
            L.append(f"label {lb.net} FreeSans 0 0 0 0 c {lb.layer}")
            if lb.port:
                L.append(f"port make {i}")
                L.append(f"port use {lb.use}")
                L.append(f"port class {'bidirectional' if lb.direction == 'inout' else lb.direction}")
        bb = f"0 0 {int(round(self.w * 200))} {int(round(self.h * 200))}"  # .mag units (0.005 um)
        L.append(f"property FIXED_BBOX {{{bb}}}")
        for k, v in self.props.items():
            if not k.startswith("MASKHINTS_"):
                L.append(f"property {k} {{{v}}}")
        L.append(f"save {self.name}")
        return "\n".join(L) + "\n"


def fix_maskhints(cell: Cell, magpath: Path):
    """Append the MASKHINTS_* properties to a saved .mag (values in 0.01 um)."""
    txt = magpath.read_text()
    lines = [ln for ln in txt.splitlines() if not ln.startswith("string MASKHINTS_")]
    import re
    m = re.search(r"^magscale (\d+) (\d+)", txt, re.M)
    unit = 0.01 * (int(m.group(1)) / int(m.group(2)) if m else 1.0)   # um per file unit
    def conv(v):
        out = []
        for a in v.split():
            q = float(a) / unit
            if abs(q - round(q)) > 1e-6:
                raise LayoutError(f"{magpath}: mask hint {a} um off the {unit} um file grid")
            out.append(str(int(round(q))))
        return " ".join(out)
    hints = [f"string {k} {conv(v)}" for k, v in cell.props.items() if k.startswith("MASKHINTS_")]
    i = lines.index("<< properties >>") + 1 if "<< properties >>" in lines else None
    if i is None:
        raise LayoutError(f"{magpath}: no properties section")
    lines[i:i] = hints
    magpath.write_text("\n".join(lines) + "\n")
