"""The Liberty of a cell three ways, per entry type: the batch path (what
`make char` writes), the reference path (every point alone, a 1 ps largest
step: batch.run_reference) and a Liberty file given for comparison (e.g. the
one committed before a change).  Prints a Markdown table of the largest
relative difference of each against the reference.

`python3 -m fustr.char.refcheck --corner tt --against OLD.lib inv_1 dom_or4_1`
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import libdiff, liberty
from .extract import extract
from .libchar import Char
from .row import Row, bench


def cell_entries(row, cell, corner, r):
    r = dict(r)
    r.pop("_costs", None)
    name = f"{row.prefix}__{bench()['corners'][corner]['liberty']}"
    return libdiff.entries(liberty.write(name, corner, {cell: r}, {cell: row.area(cell)}, row.full))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m fustr.char.refcheck")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--row", default="hd272")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--against", help="a Liberty file to set beside them")
    a = ap.parse_args(argv)
    row = Row.load(a.row)
    cells = row.built_cells(a.cells)          # an unknown or unbuilt cell exits with its name
    try:
        other = libdiff.entries(Path(a.against).read_text()) if a.against else {}
    except (OSError, ValueError) as e:
        print(f"fustr.char.refcheck: {a.against}: {e}", file=sys.stderr)
        return 2
    print(f"| cell | entry type | batch vs reference | {'given file vs reference' if a.against else ''} |")
    print("|---|---|---|---|")
    for cell in cells:
        rec = extract(row, cell)
        wd = row.build / "refcheck" / a.corner / cell
        vbk = None
        if cell.startswith("domkb"):
            from .check import vbk_for
            vbk = vbk_for(row, a.corner, {cell: rec})
        rf = Char(a.corner, cell, rec, vbk=vbk).characterise(wd / "batch")
        fast = cell_entries(row, cell, a.corner, rf)
        rc = Char(a.corner, cell, rec, vbk=vbk, reference=True)
        rc.force_worst = rf.get("worst_input")       # nearly equal inputs: compare the same arc
        ref = cell_entries(row, cell, a.corner, rc.characterise(wd / "reference"))
        w1, _ = libdiff.diff(fast, ref)
        mine = {k: v for k, v in other.items() if k[0].startswith(f"cell({row.full(cell)})")}
        w2, _ = libdiff.diff(mine, ref) if mine else ({}, [])
        ok, problems = libdiff.agree(fast, ref, bench()["fastpath_tolerance"])
        for t in sorted(w1):
            g = f"{w2[t][0] * 100:.2f} %" if t in w2 else "—"
            print(f"| {cell} | {t} | {w1[t][0] * 100:.2f} % | {g} |")
        print(f"| {cell} | agreement within {bench()['fastpath_tolerance'] * 100:g} % "
              f"(libdiff.agree) | {'yes' if ok else 'NO: ' + '; '.join(problems[:3])} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
