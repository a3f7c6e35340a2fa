"""Generator of the wide-rail library (tests/test_retarget_context.py).

A small hand-drawn 2.72 um (hd272) library of our own whose li1 rails are
taller than the kit's (0.30 um here, the kit's 0.17 um), with its own tap
cell drawn with the same rails.  Every cell is drawn by this script (no kit
cell is copied), stored as Magic stores paint (the handdrawn generator's
Cell: paint of one plane never overlaps).

  wr_tap    1 site: p-tap (psubdiff + contact + li1 strip) to VGND, n-tap in
            the n-well to VPWR, as a tap cell of this library;
  wr_inv    3 sites: nmos W 0.42, pmos (hvt) W 0.64, L 0.15, input A on a
            poly pad, output Y;
  wr_nand2  4 sites: two nmos in series, two pmos (hvt) in parallel, W 0.42,
            inputs A (left pad) and B (right pad, higher), output Y.

Rails: met1 0.48 um, li1 RAIL_LI (0.30 um) tall, centred on y = 0 and y = H,
mcons on x = 46 + 92 k; n-well from y = 1.305 um, 0.19 um past the top and
sides; the implant mask hints as full-width bands (NSDM, PSDM, HVTP) so
that the implants meet at every edge.  The tap's li1 strips to the rails sit
0.145 um from its side edges: beside a cell whose li1 rail is narrower than
its own (or a tap whose rail is narrower than the cell's, e.g. the kit-like
0.17 um rail of a tap drawn for the kit's cells) the step of the rail leaves
a notch 0.145 um wide between the strip and the taller rail, under li1's
spacing: an error at the joint, not in either cell.

    python3 tests/cases/widerail/make_cases.py      # rewrites the .mag files beside it

Units: .mag units (magscale 1 2: one unit is 0.005 um).
"""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("make_cases_hand", HERE.parent / "handdrawn" / "make_cases.py")
hand = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(hand)
Cell, H, SITE = hand.Cell, hand.H, hand.SITE

RAIL_LI = 30            # half the li1 rail height: 0.15 um (a 0.30 um rail)
RAIL_M1 = 48            # half the met1 rail height: 0.24 um (0.48 um, as the kit)
NWELL_Y = 261           # n-well bottom, 1.305 um


def frame(c, tap=False):
    """Rails (met1, the tall li1, mcons on the site grid), wells, supply
    ports, implant hints (full-width bands; a tap's split as a tap's)."""
    W = c.W
    c.rect("nwell", -38, NWELL_Y, W + 38, H + 38)
    c.rect("pwell", 0, 0, W, NWELL_Y)
    c.rect("locali", 0, -RAIL_LI, W, RAIL_LI).rect("locali", 0, H - RAIL_LI, W, H + RAIL_LI)
    c.rect("metal1", 0, -RAIL_M1, W, RAIL_M1).rect("metal1", 0, H - RAIL_M1, W, H + RAIL_M1)
    for x in range(46, W, SITE):
        c.rect("viali", x - 17, -17, x + 17, 17).rect("viali", x - 17, H - 17, x + 17, H + 17)
    c.flabel("metal1", (0, -RAIL_M1, W, RAIL_M1), "VGND", "1 nsew ground bidirectional")
    c.flabel("metal1", (0, H - RAIL_M1, W, H + RAIL_M1), "VPWR", "2 nsew power bidirectional")
    if tap:
        c.props += [("MASKHINTS_NSDM", f"0 -38 {W} 38 0 279 {W} 506"),
                    ("MASKHINTS_PSDM", f"0 38 {W} 195 0 506 {W} 582"),
                    ("MASKHINTS_HVTP", f"0 250 {W} 544"),
                    ("LEFclass", "CORE WELLTAP"), ("LEFsite", "unithd")]
    else:
        c.flabel("nwell", (0, NWELL_Y, W, H), "VPB", "3 nsew power bidirectional")
        c.flabel("pwell", (0, 0, W, NWELL_Y), "VNB", "4 nsew ground bidirectional")
        c.props += [("MASKHINTS_NSDM", f"0 -38 {W} 203"), ("MASKHINTS_PSDM", f"0 271 {W} 582"),
                    ("MASKHINTS_HVTP", f"0 250 {W} 544"), ("LEFclass", "CORE"), ("LEFsite", "unithd")]
    return c


def case_tap():
    """The library's tap: p-tap 0.17 x 0.535 um with its contact and an li1
    strip down to the VGND rail; n-tap 0.17 x 0.505 um in the n-well with its
    contact and a strip up to the VPWR rail."""
    c = frame(Cell("wr_tap", SITE), tap=True)
    c.rect("psubdiff", 29, 63, 63, 170).rect("psubdiffcont", 29, 99, 63, 133)
    c.rect("locali", 29, RAIL_LI, 63, 149)
    c.rect("nsubdiff", 29, 380, 63, 481).rect("nsubdiffcont", 29, 415, 63, 449)
    c.rect("locali", 29, 399, 63, H - RAIL_LI)
    return c


def case_inv():
    """nmos W 0.42 (y 0.30..0.72), pmos hvt W 0.64 (y 1.78..2.42), L 0.15 at
    x 0.615; the input pad left of the gate, the drains joined on li1 (Y),
    the sources on li1 strips to the rails (0.08 um past their contacts)."""
    c = frame(Cell("wr_inv", 276))
    hand.mosfet(c, "nmos", "ndiff", 123, 60, 144)
    hand.mosfet(c, "pmoshvt", "pdiff", 123, 356, 484)
    c.rect("poly", 123, 144, 153, 356).rect("poly", 123, 34, 153, 60).rect("poly", 123, 484, 153, 510)
    c.rect("poly", 71, 207, 153, 273)
    c.rect("locali", 29, 207, 115, 273).rect("polycont", 81, 223, 115, 257)
    c.rect("locali", 75, RAIL_LI, 109, 135).rect("locali", 75, 387, 109, H - RAIL_LI)
    c.rect("ndiffc", 75, 85, 109, 119).rect("pdiffc", 75, 403, 109, 437)
    c.rect("ndiffc", 167, 85, 201, 119).rect("pdiffc", 167, 403, 201, 437)
    c.rect("locali", 167, 69, 201, 453)
    c.flabel("locali", (29, 207, 115, 273), "A", "5 nsew signal input")
    c.flabel("locali", (167, 180, 201, 320), "Y", "6 nsew signal output")
    return c


def case_nand2():
    """Gates (L 0.15) at x 0.45 (A) and 1.24 (B) over an ndiff and a pdiff
    W 0.42; nmos in series (source to VGND on the left, drain Y on the
    right), pmos in parallel (sources to VPWR on both sides, drain Y in the
    middle); A's pad left of its gate, B's right of its gate and higher; Y
    from the pmos drain down the middle, across under the pads to the nmos
    drain."""
    c = frame(Cell("wr_nand2", 368))
    ga, gb = 90, 248
    c.rect("ndiff", 27, 60, 341, 144)
    c.rect("pdiff", 27, 402, 341, 486)
    for g in (ga, gb):
        c.rect("nmos", g, 60, g + 30, 144).rect("pmoshvt", g, 402, g + 30, 486)
        c.rect("poly", g, 34, g + 30, 60).rect("poly", g, 144, g + 30, 402).rect("poly", g, 486, g + 30, 512)
    # input pads: poly, its contact and li1 (A left of its gate, B right of its gate, higher)
    c.rect("poly", 40, 215, ga + 30, 281).rect("locali", 34, 231, 100, 265).rect("polycont", 50, 231, 84, 265)
    c.rect("poly", gb, 284, 328, 350).rect("locali", 268, 300, 334, 334).rect("polycont", 284, 300, 318, 334)
    # nmos source (left) to VGND; pmos sources (both sides) to VPWR
    c.rect("locali", 39, RAIL_LI, 73, 135).rect("ndiffc", 39, 85, 73, 119)
    for x in (39, 295):
        c.rect("locali", x, 411, x + 34, H - RAIL_LI).rect("pdiffc", x, 427, x + 34, 461)
    # the output: pmos drain (middle) down, across under the pads to the nmos drain (right)
    c.rect("pdiffc", 167, 427, 201, 461).rect("locali", 167, 169, 201, 477)
    c.rect("locali", 167, 135, 329, 169).rect("locali", 295, 69, 329, 135).rect("ndiffc", 295, 85, 329, 119)
    c.flabel("locali", (34, 231, 100, 265), "A", "5 nsew signal input")
    c.flabel("locali", (268, 300, 334, 334), "B", "6 nsew signal input")
    c.flabel("locali", (167, 200, 201, 400), "Y", "7 nsew signal output")
    return c


CASES = {"wr_tap": case_tap, "wr_inv": case_inv, "wr_nand2": case_nand2}
CELLS = ("wr_inv", "wr_nand2")          # the library's logic cells (the tap apart)


def main(argv):
    for name, f in CASES.items():
        c = f()
        assert c.name == name, (c.name, name)
        (HERE / f"{name}.mag").write_text(c.text())
        print(HERE / f"{name}.mag")


if __name__ == "__main__":
    main(sys.argv[1:])
