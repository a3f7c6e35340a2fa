"""Generator of the non-mask paint cases (tests/test_retarget_nonmask.py).

Both cells are our own hand-drawn inverter (tests/cases/handdrawn/make_cases.py
`case_plain_inv`, drawn by that script) with something added:

  nonmask_inv         two rectangles of `comment` paint (a type no mask layer
                      is made from): one 5 x 5 nm (one .mag unit, as a GDS
                      import leaves them) and one 0.8 x 0.2 um across the
                      gate's poly column between the nmos and the input pad;
  nonmask_inv_metal4  the same cell with a metal4 rectangle (a mask type the
                      rule table has no rules for) where the small comment is,
                      of the same size: the case that must be refused.

    python3 tests/cases/retarget/make_nonmask.py     # rewrites the .mag files beside it

Units: .mag units (magscale 1 2: one unit is 0.005 um).
"""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("make_cases", HERE.parent / "handdrawn" / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)

# (x1, y1, x2, y2) in .mag units
SMALL = (240, 300, 241, 301)          # 5 x 5 nm, in the empty area right of the output strip
LARGE = (60, 150, 220, 190)           # 0.8 x 0.2 um, across the poly column x 123..153


def case_nonmask_inv():
    c = make_cases.case_plain_inv()
    c.name = "nonmask_inv"
    c.extra += ["<< comment >>"] + [f"rect {a} {b} {x} {y}" for a, b, x, y in sorted((SMALL, LARGE),
                                                                                    key=lambda r: (r[1], r[0]))]
    return c


def case_nonmask_inv_metal4():
    c = make_cases.case_plain_inv()
    c.name = "nonmask_inv_metal4"
    c.rect("metal4", *SMALL)
    return c


CASES = {"nonmask_inv": case_nonmask_inv, "nonmask_inv_metal4": case_nonmask_inv_metal4}


def main(argv):
    for name, f in CASES.items():
        c = f()
        assert c.name == name, (c.name, name)
        (HERE / f"{name}.mag").write_text(c.text())
        print(HERE / f"{name}.mag")


if __name__ == "__main__":
    main(sys.argv[1:])
