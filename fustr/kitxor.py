"""Prove no Fustr cell is a copy of a kit cell: XOR diff/poly/met1 against every same-width kit cell.

For every top cell fustr_hd__* of the given GDS files, the flattened layers
diff 65/20, poly 66/20 and met1 68/20 are XORed (klayout.db Region, both
cells at their own origin, no alignment shift) against every cell of
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds of the
same width.  A pair is "equal" when all three XORs are empty.

Width, made comparable on both sides (the kit GDS has no prBoundary, its
bbox includes the n-well overhang; a Magic cell may have a prBoundary):
  * placement width: prBoundary 235/4 width if present, for a kit cell the
    LEF SIZE (libs.ref/sky130_fd_sc_hd/lef/*.lef) when present;
  * bbox width: the cell's full bbox width.
A kit cell is "same width" if its placement width equals ours (both known)
OR its bbox width equals ours.  Taking the union only adds comparisons, so
it cannot hide a copy.

CLI:  python3 -m fustr.kitxor OUT.md GDS...   (exit 1 if any cell is equal to a kit cell)
"""

from __future__ import annotations

import argparse
import glob
import os
import re
import sys
import time
from dataclasses import dataclass, field

import klayout.db as kdb

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_DIR = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
KIT_GDS = os.path.join(KIT_DIR, "gds", "sky130_fd_sc_hd.gds")
LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
PRB = (235, 4)
PREFIX = "fustr_hd__"
DBU = 0.001   # comparison grid (um); widths compared in these integer units


def _regions(ly: kdb.Layout, cell: kdb.Cell) -> dict:
    scale = ly.dbu / DBU
    out = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        if abs(scale - 1.0) > 1e-12:
            r = r.transformed(kdb.ICplxTrans(scale))
        r.merge()
        out[name] = r
    return out


def _iw(x_um: float) -> int:
    return int(round(x_um / DBU))


def _widths(ly: kdb.Layout, cell: kdb.Cell, lef_w: float | None = None):
    """(placement width or None, bbox width) in DBU units."""
    bb = cell.dbbox()
    bw = _iw(bb.width()) if not bb.empty() else 0
    pw = None
    li = ly.find_layer(*PRB)
    if li is not None:
        pb = cell.dbbox_per_layer(li)
        if not pb.empty():
            pw = _iw(pb.width())
    if pw is None and lef_w is not None:
        pw = _iw(lef_w)
    return pw, bw


def lef_sizes(lef_dir: str) -> dict:
    sizes = {}
    for f in sorted(glob.glob(os.path.join(lef_dir, "*.lef"))):
        macro = None
        for line in open(f):
            m = re.match(r"\s*MACRO\s+(\S+)", line)
            if m:
                macro = m.group(1)
                continue
            m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
            if m and macro:
                sizes[macro] = float(m.group(1))
                macro = None
    return sizes


@dataclass
class KitCell:
    name: str
    pw: int | None
    bw: int
    _ly: kdb.Layout
    _ci: int
    _reg: dict | None = None

    def regions(self):
        if self._reg is None:
            self._reg = _regions(self._ly, self._ly.cell(self._ci))
        return self._reg


class Kit:
    """The kit library, loaded once; regions computed lazily and cached."""

    def __init__(self, gds: str = KIT_GDS, lef_dir: str = os.path.join(KIT_DIR, "lef")):
        self.ly = kdb.Layout()
        self.ly.read(gds)
        lefs = lef_sizes(lef_dir)
        self.cells = []
        for c in self.ly.each_cell():       # EVERY cell of the kit GDS
            pw, bw = _widths(self.ly, c, lefs.get(c.name))
            self.cells.append(KitCell(c.name, pw, bw, self.ly, c.cell_index()))
        self.by_pw, self.by_bw = {}, {}
        for k in self.cells:
            if k.pw is not None:
                self.by_pw.setdefault(k.pw, []).append(k)
            self.by_bw.setdefault(k.bw, []).append(k)

    def same_width(self, pw, bw) -> list:
        seen, out = set(), []
        for k in (self.by_pw.get(pw, []) if pw is not None else []) + self.by_bw.get(bw, []):
            if k.name not in seen:
                seen.add(k.name)
                out.append(k)
        return out


def equal(a: dict, b: dict) -> bool:
    for name in LAYERS:
        ra, rb = a[name], b[name]
        if ra.bbox() != rb.bbox() or ra.area() != rb.area():
            return False                      # XOR cannot be empty
        if not (ra ^ rb).is_empty():
            return False
    return True


@dataclass
class CellResult:
    cell: str
    gds: str
    width_um: float
    compared: int
    equal_to: list = field(default_factory=list)


def check(gds_files, kit: Kit | None = None, log=print) -> list:
    kit = kit or Kit()
    res = []
    for g in gds_files:
        ly = kdb.Layout()
        ly.read(g)
        tops = [c for c in ly.top_cells() if c.name.startswith(PREFIX)]
        if not tops:
            raise ValueError(f"{g}: no top cell named {PREFIX}*")
        for c in tops:
            pw, bw = _widths(ly, c)
            ours = _regions(ly, c)
            cands = kit.same_width(pw, bw)
            eq = [k.name for k in cands if equal(ours, k.regions())]
            w = (pw if pw is not None else bw) * DBU
            res.append(CellResult(c.name, g, w, len(cands), eq))
            log(f"kitxor: {c.name}: width {w:.3f} um, {len(cands)} kit cells compared, "
                f"{'EQUAL to ' + ', '.join(eq) if eq else 'none equal'}")
    return res


def to_markdown(res, seconds: float) -> str:
    n_eq = sum(1 for r in res if r.equal_to)
    out = ["# Kit XOR check (diff 65/20, poly 66/20, met1 68/20 vs sky130_fd_sc_hd)", "",
           f"{len(res)} cells, {n_eq} equal to a kit cell, {seconds:.1f} s", "",
           "| cell | width um | kit cells compared | equal to |", "|---|---:|---:|---|"]
    for r in res:
        out.append(f"| {r.cell} | {r.width_um:.3f} | {r.compared} | "
                   f"{'**' + ', '.join(r.equal_to) + '**' if r.equal_to else 'none'} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m fustr.kitxor", description=__doc__.split("\n")[0])
    ap.add_argument("out")
    ap.add_argument("gds", nargs="+")
    a = ap.parse_args(argv)
    t0 = time.time()
    res = check(a.gds, log=lambda m: print(m, flush=True))
    md = to_markdown(res, time.time() - t0)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as fh:
        fh.write(md)
    print(md)
    return exit_status(res)


def exit_status(res) -> int:
    """python3 -m fustr.kitxor: 0 only when cells were compared and none is
    equal to a kit cell."""
    return 1 if not res or any(r.equal_to for r in res) else 0


if __name__ == "__main__":
    sys.exit(main())
