"""compare: is a written cell the same geometry as its source?

The mask XOR of two cells from the GDS Magic writes of each (the
verification writes `<name>.gds` of the source and of the written cell in
its work folders): for every GDS layer/datatype that holds shapes in either
file (diff 65/20, tap 65/44, poly 66/20, licon 66/44, li1 67/20, mcon 67/44,
met1 68/20, the implants, wells, pins, the boundary, ...: the numbers are
read from the two GDS files themselves, never listed here), the cell
flattened at its own origin (klayout.db Regions, merged) XOR the other; a
layer differs when the XOR has any area.  Labels are compared too: every
text (its string, layer and position) of one cell must be in the other.

The names of the layers in reports are those of the Magic technology's GDS
output style (`cifoutput`, `style gdsii`: `layer NAME ...` then `calma L D`
in $PDK_ROOT/<tech>/libs.tech/magic/<tech>.tech), read at run time; a
layer the style does not name is shown by its numbers.

    from fustr.retarget.compare import compare
    d = compare("src/inv.gds", "dst/inv.gds")    # d.identical, d.layers {(l, d): um2}, d.labels
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

DBU = 0.001         # the grid the comparison is made on (um); Magic writes GDS at this dbu


class CompareError(Exception):
    pass


@dataclass
class Diff:
    """What differs between two cells: `layers` {(layer, datatype): XOR area
    in um2} of the layers whose XOR is not empty; `labels` [(side, text,
    (layer, datatype), x, y)] of the texts only in the first ('-') or only in
    the second ('+') cell, positions in um."""
    layers: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    names: dict = field(default_factory=dict)

    @property
    def identical(self) -> bool:
        return not self.layers and not self.labels

    def name(self, ld) -> str:
        n = self.names.get(ld)
        return f"{n} {ld[0]}/{ld[1]}" if n else f"{ld[0]}/{ld[1]}"

    def words(self) -> str:
        """'LI 67/20 0.0023 um2; MCON 67/44 ...; label Y 67/5 at (0.92, 1.0) only in the source'
        ('' when identical)."""
        out = [f"{self.name(ld)} {a:.4g} um2" for ld, a in sorted(self.layers.items())]
        side = {"-": "only in the first", "+": "only in the second"}
        out += [f"label {t} {self.name(ld)} at ({x:.3f}, {y:.3f}) {side[s]}"
                for s, t, ld, x, y in self.labels]
        return "; ".join(out)

    def as_dict(self) -> dict:
        """JSON-ready: {'layers': {'LI 67/20': um2}, 'labels': [...]}."""
        return {"layers": {self.name(ld): a for ld, a in sorted(self.layers.items())},
                "labels": [f"{s} {t} {self.name(ld)} ({x:.3f}, {y:.3f})" for s, t, ld, x, y in self.labels]}


_NAMES = {}


def layer_names(tech: str = "sky130A") -> dict:
    """{(layer, datatype): NAME} of the technology's GDS output style
    (`style gdsii` of the tech file's `cifoutput` section).  {} when the
    technology file is not there (names are for reports only)."""
    if tech in _NAMES:
        return _NAMES[tech]
    root = os.environ.get("PDK_ROOT", "")
    p = Path(root) / tech / "libs.tech" / "magic" / f"{tech}.tech"
    out = {}
    if root and p.exists():
        out = parse_names(p.read_text())
    _NAMES[tech] = out
    return out


def parse_names(text: str) -> dict:
    """{(layer, datatype): NAME} from a Magic tech file's text: in section
    `cifoutput`, style `gdsii`, each `layer NAME` (or `templayer`) and the
    `calma L D` that follows it (the first name of a pair wins)."""
    out = {}
    section = style = cur = None
    for raw in text.splitlines():
        ln = raw.split("#", 1)[0].strip()
        if not ln:
            continue
        t = ln.split()
        if section is None:
            if len(t) == 1 and t[0] != "end":
                section = t[0]
            continue
        if t == ["end"]:
            section = style = cur = None
            continue
        if section != "cifoutput":
            continue
        if t[0] == "style":
            style, cur = t[1] if len(t) > 1 else None, None
        elif style != "gdsii":
            continue
        elif t[0] in ("layer", "templayer") and len(t) > 1:
            cur = t[1] if t[0] == "layer" else None
        elif t[0] == "calma" and cur and len(t) >= 3:
            try:
                ld = (int(t[1]), int(t[2]))
            except ValueError:
                continue
            out.setdefault(ld, cur)
    return out


def cell_shapes(gds, cell: str | None = None):
    """({(layer, datatype): merged Region}, {(text, (layer, datatype), x, y)})
    of one cell of a GDS file, flattened, at its own origin, on the DBU grid
    (x, y of texts in DBU).  `cell`: its name (default: the file's only top
    cell)."""
    gds = Path(gds)
    if not gds.exists():
        raise CompareError(f"{gds}: no such GDS file")
    ly = kdb.Layout()
    ly.read(str(gds))
    if cell is None:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise CompareError(f"{gds}: {len(tops)} top cells, name the one to compare")
        c = tops[0]
    else:
        c = ly.cell(cell)
        if c is None:
            raise CompareError(f"{gds}: no cell {cell}")
    scale = kdb.ICplxTrans(ly.dbu / DBU)
    regions, texts = {}, set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        ld = (info.layer, info.datatype)
        r = kdb.Region(c.begin_shapes_rec(li))
        if abs(ly.dbu / DBU - 1.0) > 1e-12:
            r = r.transformed(scale)
        r.merge()
        if not r.is_empty():
            regions[ld] = r
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(scale * it.trans())
                texts.add((t.string, ld, t.x, t.y))
            it.next()
    return regions, texts


def compare(gds_a, gds_b, cell_a: str | None = None, cell_b: str | None = None, tech="sky130A") -> Diff:
    """The XOR of two cells (see the module doc): Diff.layers names every
    layer whose XOR has area, Diff.labels every text in one cell only;
    Diff.identical when both are empty."""
    ra, ta = cell_shapes(gds_a, cell_a)
    rb, tb = cell_shapes(gds_b, cell_b)
    d = Diff(names=layer_names(tech))
    for ld in sorted(set(ra) | set(rb)):
        x = ra.get(ld, kdb.Region()) ^ rb.get(ld, kdb.Region())
        area = x.area()
        if area:
            d.layers[ld] = area * DBU * DBU
    d.labels = sorted([("-", s, ld, x * DBU, y * DBU) for s, ld, x, y in ta - tb]
                      + [("+", s, ld, x * DBU, y * DBU) for s, ld, x, y in tb - ta])
    return d
