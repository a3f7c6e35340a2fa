"""LEF-vs-layout check: every PIN rectangle of a LEF macro must lie on the
layout shapes (GDS written by Magic from the .mag) of the same layer that
belong to the net carrying that pin's label; every OBS rectangle must lie
on layout shapes of its layer; SIZE must equal the cell's boundary.

Nets are traced in the GDS with KLayout (li1/met1/met2 through contacts,
diffusion split by gates, wells through their taps), independently of
Magic's LEF writer.

    python3 -m fustr.views.lefcheck LEF GDSDIR   -> exit 1 on any error
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# sky130 GDS layer/datatype (drawing, label text)
GDS = {"nwell": (64, 20), "nwell_lbl": (64, 5), "pwell_lbl": (64, 59),
       "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
       "li1": (67, 20), "li1_lbl": (67, 5), "mcon": (67, 44),
       "met1": (68, 20), "met1_lbl": (68, 5), "via": (68, 44),
       "met2": (69, 20), "met2_lbl": (69, 5), "boundary": (235, 4)}
LEF_LAYERS = ("li1", "met1", "via", "met2", "nwell", "pwell")


@dataclass
class Macro:
    name: str
    size: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)     # pin -> [(layer, (x1,y1,x2,y2))]
    obs: list = field(default_factory=list)      # [(layer, rect)]


class LefParseError(ValueError):
    """A LEF line this check cannot read (the message names the file, the line and the rule)."""


def _num(tok, n, src, what):
    try:
        return float(tok)
    except ValueError:
        raise LefParseError(f"{src} line {n}: {what}: {tok!r} is not a number") from None


def parse_lef(text: str, src: str = "LEF") -> dict:
    """MACRO name -> Macro (SIZE, PIN PORT rects, OBS rects).  A line it cannot
    read raises LefParseError naming `src`, the line and the rule: a MACRO or
    PIN without a name or given twice, SIZE not `w BY h`, RECT not four
    numbers, a RECT before its LAYER or outside PIN/OBS, a MACRO inside another
    or not closed by its END."""
    macros, cur, pin, where, layer = {}, None, None, None, None
    start = 0
    for n, raw in enumerate(text.splitlines(), 1):
        ln = raw.split("#", 1)[0].strip()
        if not ln:
            continue
        tok = ln.replace(";", " ").split()
        k = tok[0]
        if k == "MACRO":
            if cur is not None:
                raise LefParseError(f"{src} line {n}: MACRO inside MACRO {cur.name} (line {start}) "
                                    f"before its END")
            if len(tok) != 2:
                raise LefParseError(f"{src} line {n}: MACRO needs one name")
            if tok[1] in macros:
                raise LefParseError(f"{src} line {n}: MACRO {tok[1]} given twice")
            cur = Macro(tok[1]); macros[cur.name] = cur; where, layer, start = None, None, n
        elif cur is None:
            continue
        elif k == "SIZE":
            if len(tok) != 4 or tok[2] != "BY":
                raise LefParseError(f"{src} line {n}: SIZE needs 'SIZE w BY h ;'")
            cur.size = (_num(tok[1], n, src, "SIZE"), _num(tok[3], n, src, "SIZE"))
        elif k == "PIN":
            if len(tok) != 2:
                raise LefParseError(f"{src} line {n}: PIN needs one name")
            if tok[1] in cur.pins:
                raise LefParseError(f"{src} line {n}: PIN {tok[1]} of {cur.name} given twice")
            pin = tok[1]; cur.pins[pin] = []; where, layer = "pin", None
        elif k == "OBS":
            where, layer = "obs", None
        elif k == "LAYER":
            layer = tok[1] if len(tok) > 1 else None
        elif k == "RECT":
            if len(tok) != 5:
                raise LefParseError(f"{src} line {n}: RECT needs four numbers")
            r = tuple(_num(x, n, src, "RECT") for x in tok[1:5])
            if where not in ("pin", "obs"):
                raise LefParseError(f"{src} line {n}: RECT outside PIN/OBS")
            if layer is None:
                raise LefParseError(f"{src} line {n}: RECT before a LAYER")
            if where == "pin":
                cur.pins[pin].append((layer, r))
            else:
                cur.obs.append((layer, r))
        elif k == "END" and len(tok) > 1 and tok[1] == cur.name:
            cur, where = None, None
        elif k == "END" and len(tok) == 1 and where == "obs":
            where = None
    if cur is not None:
        raise LefParseError(f"{src} line {start}: MACRO {cur.name} not closed by END {cur.name}")
    return macros


def _box(r, dbu):
    return db.Box(*(int(round(v / dbu)) for v in r))


class Layout:
    """Nets of one cell's GDS: per layer, per net name, a merged Region."""

    def __init__(self, gds: Path, cell: str):
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(cell)
        if top is None:
            raise ValueError(f"{gds}: no cell {cell}")
        self.dbu = ly.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        L = {k: (l2n.make_text_layer if k.endswith("_lbl") else l2n.make_polygon_layer)(
             ly.layer(*v), k) for k, v in GDS.items()}
        sd = L["diff"] - L["poly"]
        pwell = L["boundary"] - L["nwell"]
        l2n.register(sd, "sd")
        l2n.register(pwell, "pwell")
        self._l2n = l2n                      # owns the deep regions
        deep = {"li1": L["li1"], "met1": L["met1"], "via": L["via"], "met2": L["met2"],
                "nwell": L["nwell"], "pwell": pwell}
        for a in ("nwell", "li1", "met1", "met2"):
            l2n.connect(L[a])
        l2n.connect(pwell)
        l2n.connect(sd)
        l2n.connect(L["poly"])
        for a, b in (("nwell", "tap"), ("licon", "poly"), ("licon", "tap"), ("licon", "li1"),
                     ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")):
            l2n.connect(L[a], L[b])
        l2n.connect(pwell, L["tap"])
        l2n.connect(L["licon"], sd)
        for lay in ("nwell", "li1", "met1", "met2"):
            l2n.connect(L[lay], L[lay + "_lbl"])
        l2n.connect(pwell, L["pwell_lbl"])
        l2n.extract_netlist()
        circ = l2n.netlist().circuit_by_name(cell)
        self.nets = {}                       # name -> {layer: Region}
        for net in circ.each_net():
            names = {n for n in re.split(r",", net.expanded_name()) if n}
            for nm in names:
                d = self.nets.setdefault(nm, {})
                for lay, reg in deep.items():
                    sh = l2n.shapes_of_net(net, reg, True)
                    d[lay] = (d.get(lay, db.Region()) + sh).merged()
        self.boundary = L["boundary"].bbox()
        self.region = {k: v.merged() for k, v in deep.items()}

    def on_net(self, net, layer, rect) -> bool:
        reg = self.nets.get(net, {}).get(layer)
        if reg is None:
            return False
        return (db.Region(_box(rect, self.dbu)) - reg).is_empty()

    def on_layer(self, layer, rect) -> bool:
        return (db.Region(_box(rect, self.dbu)) - self.region[layer]).is_empty()


def check_macro(m: Macro, lay: Layout) -> list[str]:
    err = []
    bb = lay.boundary
    size = (round(bb.width() * lay.dbu, 3), round(bb.height() * lay.dbu, 3))
    if bb.left != 0 or bb.bottom != 0 or size != tuple(round(v, 3) for v in m.size):
        err.append(f"{m.name}: SIZE {m.size} but layout boundary {bb} (um {size})")
    for pin, rects in m.pins.items():
        if not rects:
            err.append(f"{m.name}/{pin}: no PORT shapes")
        if pin not in lay.nets:
            err.append(f"{m.name}/{pin}: no labelled net {pin} in the layout")
            continue
        for layer, r in rects:
            if layer not in LEF_LAYERS:
                err.append(f"{m.name}/{pin}: layer {layer} not checked by this tool")
            elif not lay.on_net(pin, layer, r):
                err.append(f"{m.name}/{pin}: {layer} RECT {r} is not on the layout shapes of net {pin}")
    for layer, r in m.obs:
        if layer not in LEF_LAYERS or not lay.on_layer(layer, r):
            err.append(f"{m.name}/OBS: {layer} RECT {r} is not on a layout shape")
    return err


def check(lef: Path, gdsdir: Path, cells=None) -> tuple[list[str], int]:
    """(errors, macros checked) of the macros of `lef` (or of those named in
    `cells`).  A LEF that cannot be read or parsed, a named macro not in it, a
    macro without its GDS or whose GDS cannot be read is an error, never a pass."""
    try:
        macros = parse_lef(Path(lef).read_text(), str(lef))
    except OSError as e:
        return [f"{lef}: cannot read the LEF ({e.strerror or e})"], 0
    except LefParseError as e:
        return [str(e)], 0
    err, n = [], 0
    err += [f"{c}: no MACRO {c} in {lef}" for c in (cells or []) if c not in macros]
    for name, m in sorted(macros.items()):
        if cells and name not in cells:
            continue
        g = Path(gdsdir) / f"{name}.gds"
        if not g.exists():
            err.append(f"{name}: no layout {g}")
            continue
        try:
            lay = Layout(g, name)
        except (ValueError, RuntimeError, OSError) as e:
            err.append(f"{name}: layout {g} not read: {str(e).splitlines()[0] if str(e) else type(e).__name__}")
            continue
        err += check_macro(m, lay)
        n += 1
    if n == 0:
        err.append(f"{lef}: no macro checked")
    return err, n


def main(argv=None):
    a = argv or sys.argv[1:]
    if len(a) != 2:
        raise SystemExit(__doc__)
    err, n = check(Path(a[0]), Path(a[1]))
    for e in err:
        print(e)
    print(f"[lefcheck] {n} macros, {len(err)} errors")
    return 1 if err else 0


if __name__ == "__main__":
    sys.exit(main())
