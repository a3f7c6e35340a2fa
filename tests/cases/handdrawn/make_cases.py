"""Generator of the hand-drawn retargeter cases (tests/test_retarget_handdrawn.py).

Every cell here is drawn by this script (no kit cell is copied): small
2.72 um row (hd272) cells on the sky130A Magic types, stored as Magic
stores them (paint of one plane never overlaps: a contact or a gate painted
over material replaces it, polygons are several touching rectangles).

    python3 tests/cases/handdrawn/make_cases.py      # rewrites the .mag files beside it

Units: .mag units (magscale 1 2: one unit is 0.005 um).  Row: H = 544
(2.72 um), width a multiple of 92 (0.46 um site), n-well from y = 261
(1.305 um) 0.19 um past the top and sides, met1 rails 0.48 wide and li1
rails 0.17 wide centred on y = 0 and y = H, rail mcons on x = 46 + 92 k.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))          # the repository (run as a script)
from fustr.retarget import model  # noqa: E402
H = 544
SITE = 92

# Magic planes of the types used here (a type painted on a plane replaces
# whatever that plane held under it)
PLANES = {
    "nwell": ("well",), "pwell": ("well",),
    "ndiff": ("active",), "pdiff": ("active",), "poly": ("active",), "nmos": ("active",),
    "pmoshvt": ("active",), "scnmos": ("active",), "scpmoshvt": ("active",), "rmp": ("active",),
    "psubdiff": ("active",), "nsubdiff": ("active",),
    "ndiffc": ("active", "li"), "pdiffc": ("active", "li"), "polycont": ("active", "li"),
    "psubdiffcont": ("active", "li"), "nsubdiffcont": ("active", "li"),
    "locali": ("li",), "viali": ("li", "m1"), "metal1": ("m1",), "metal4": ("m4",),
}


CONTACTS = {"ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali"}
GATES = {"nmos", "pmoshvt", "scnmos", "scpmoshvt"}
RANK = {**{t: 2 for t in CONTACTS}, **{t: 1 for t in GATES}}


def subtract(b, c):
    """Rectangle b minus rectangle c (up to four rectangles, as tuples)."""
    return [tuple(r) for r in model.subtract(b, c)]


class Cell:
    def __init__(self, name, width):
        self.name, self.W = name, width
        self.paint = []          # [(type, rect)] in paint order, planes kept disjoint
        self.labels = []         # .mag label lines (with their port line)
        self.props = []
        self.extra = []          # raw lines (use blocks, unknown sections)

    def rect(self, t, x1, y1, x2, y2):
        """Paint t.  As in Magic, material painted over a contact or a
        gate leaves it in place; a contact or a gate replaces the material
        of its planes under it."""
        assert x1 < x2 and y1 < y2, (t, x1, y1, x2, y2)
        new = [(x1, y1, x2, y2)]
        planes = set(PLANES[t])
        kept = []
        for t0, b in self.paint:
            if not planes & set(PLANES[t0]):
                kept.append((t0, b))
            elif RANK.get(t0, 0) > RANK.get(t, 0):
                kept.append((t0, b))
                new = [p for q in new for p in subtract(q, b)]
            else:
                kept += [(t0, p) for p in subtract(b, (x1, y1, x2, y2))]
        self.paint = kept + [(t, p) for p in new]
        return self

    def flabel(self, layer, r, text, port=None):
        self.labels.append(f"flabel {layer} {r[0]} {r[1]} {r[2]} {r[3]} 0 FreeSans 0 0 0 0 {text}")
        if port:
            self.labels.append(f"port {port}")

    def text(self):
        by = {}
        for t, b in self.paint:
            by.setdefault(t, []).append(b)
        L = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        for t, rs in by.items():
            L.append(f"<< {t} >>")
            L += [f"rect {a} {b} {c} {d}" for a, b, c, d in sorted(rs, key=lambda r: (r[1], r[0]))]
        L += self.extra
        if self.labels:
            L.append("<< labels >>")
            L += self.labels
        L.append("<< properties >>")
        L += [f"string {k} {v}" for k, v in self.props]
        L.append(f"string FIXED_BBOX 0 0 {self.W} {H}")
        L.append("<< end >>")
        return "\n".join(L) + "\n"


def frame(c, ports=True):
    """Rails (met1, li1, mcons on the site grid), n-well, p-well, and the
    supply / body ports."""
    W = c.W
    c.rect("nwell", -38, 261, W + 38, H + 38)
    c.rect("pwell", 0, 0, W, 261)
    c.rect("locali", 0, -17, W, 17).rect("locali", 0, H - 17, W, H + 17)
    c.rect("metal1", 0, -48, W, 48).rect("metal1", 0, H - 48, W, H + 48)
    for x in range(46, W, SITE):
        c.rect("viali", x - 17, -17, x + 17, 17).rect("viali", x - 17, H - 17, x + 17, H + 17)
    if ports:
        c.flabel("metal1", (0, -48, W, 48), "VGND", "1 nsew ground bidirectional")
        c.flabel("metal1", (0, H - 48, W, H + 48), "VPWR", "2 nsew power bidirectional")
        c.flabel("nwell", (0, 261, W, H), "VPB", "3 nsew power bidirectional")
        c.flabel("pwell", (0, 0, W, 261), "VNB", "4 nsew ground bidirectional")
    c.props += [("LEFclass", "CORE"), ("LEFsite", "unithd")]
    return c


def mosfet(c, gate_t, diff_t, gx, dy1, dy2, L=30, ext=60):
    """A transistor: gate x gx..gx+L over diffusion y dy1..dy2 (its W),
    source/drain diffusion `ext` to either side."""
    c.rect(diff_t, gx - ext, dy1, gx + L + ext, dy2)
    c.rect(gate_t, gx, dy1, gx + L, dy2)


def _input_pad(c):
    """The input: a poly pad left of the gate with its contact and li1 (pin A)."""
    c.rect("poly", 71, 207, 153, 273)
    c.rect("locali", 29, 207, 115, 273).rect("polycont", 81, 223, 115, 257)


def _ports_inv(c, a_rect, y_rect):
    c.flabel("locali", a_rect, "A", "5 nsew signal input")
    c.flabel("locali", y_rect, "Y", "6 nsew signal output")


def case_plain_inv():
    """An inverter as a designer draws one: nmos W 0.42, pmos (hvt) W 0.64,
    L 0.15, a poly pad with its contact on the left (input A), the drains
    joined by an li1 strip (output Y), the sources to the rails."""
    c = frame(Cell("hd_inv", 276))
    _inv_gates(c)
    # sources (left) to the rails, the li 0.08 um past the contacts (li.5)
    c.rect("locali", 75, 17, 109, 135).rect("locali", 75, 387, 109, 527)
    c.rect("ndiffc", 75, 85, 109, 119).rect("pdiffc", 75, 403, 109, 437)
    _inv_drains(c)
    return c


def _inv_gates(c):
    """hd_inv's transistors (nmos W 0.42, pmos hvt W 0.64, L 0.15), their
    gate column and the input pad."""
    mosfet(c, "nmos", "ndiff", 123, 60, 144)
    mosfet(c, "pmoshvt", "pdiff", 123, 356, 484)
    c.rect("poly", 123, 144, 153, 356).rect("poly", 123, 34, 153, 60).rect("poly", 123, 484, 153, 510)
    _input_pad(c)


def _inv_drains(c):
    """hd_inv's drains (right) joined by the output strip, and its ports."""
    c.rect("ndiffc", 167, 85, 201, 119).rect("pdiffc", 167, 403, 201, 437)
    c.rect("locali", 167, 69, 201, 453)
    _ports_inv(c, (29, 207, 115, 273), (167, 180, 201, 320))


def case_li5_x():
    """li.5 met on x only: the nmos source contact sits in an li1 pad exactly
    its height (0 above and below) that reaches 0.08 um past it on the
    right and on to the rail strip on the left (li.5 asks 0.08 um on both
    sides of one axis).  Otherwise the inverter hd_inv."""
    c = frame(Cell("li5_x", 276))
    _inv_gates(c)
    c.rect("locali", 25, 17, 59, 119).rect("locali", 59, 85, 125, 119)
    c.rect("ndiffc", 75, 85, 109, 119)
    c.rect("locali", 75, 387, 109, 527).rect("pdiffc", 75, 403, 109, 437)
    _inv_drains(c)
    return c


def case_vnb_tab():
    """The body label VNB on a small p-well tab under the VGND rail (as hand
    drawn libraries do): the p-well body from y 0.105 up to the n-well, a
    0.17 x 0.19 um tab down from it under the rail, the label on the tab.
    Otherwise the inverter hd_inv."""
    c = frame(Cell("vnb_tab", 276), ports=False)
    c.paint = [(t, r) for t, r in c.paint if t != "pwell"]
    c.rect("pwell", 0, 21, 276, 261).rect("pwell", 30, -17, 64, 21)
    c.flabel("metal1", (0, -48, 276, 48), "VGND", "1 nsew ground bidirectional")
    c.flabel("metal1", (0, H - 48, 276, H + 48), "VPWR", "2 nsew power bidirectional")
    c.flabel("nwell", (0, 261, 276, H), "VPB", "3 nsew power bidirectional")
    c.flabel("pwell", (30, -17, 64, 17), "VNB", "4 nsew ground bidirectional")
    _inv_gates(c)
    c.rect("locali", 75, 17, 109, 135).rect("locali", 75, 387, 109, 527)
    c.rect("ndiffc", 75, 85, 109, 119).rect("pdiffc", 75, 403, 109, 437)
    _inv_drains(c)
    return c


def case_jog_poly(arm=30):
    """L-shaped poly: the gate column jogs from the nmos (x 0.615) to the
    pmos (x 1.075) through an arm `arm` units thick (0.15 um, poly.1a)
    hanging off the input pad; the pmos gate rises from the arm's end."""
    c = frame(Cell("jog_poly" if arm == 30 else "jog_poly_cut", 368))
    mosfet(c, "nmos", "ndiff", 123, 60, 144)
    mosfet(c, "pmoshvt", "pdiff", 215, 356, 484)
    # poly: nmos column, pad, arm, pmos column (an L corner at the arm's end)
    c.rect("poly", 123, 34, 153, 60).rect("poly", 123, 144, 153, 207)
    _input_pad(c)
    c.rect("poly", 153, 273 - arm, 245, 273)
    c.rect("poly", 215, 273, 245, 356).rect("poly", 215, 484, 245, 510)
    # nmos source (left) to VGND, drain (right) to Y
    c.rect("locali", 75, 17, 109, 135).rect("ndiffc", 75, 85, 109, 119)
    c.rect("ndiffc", 167, 85, 201, 119)
    # pmos drain (left) to Y, source (right) to VPWR
    c.rect("pdiffc", 167, 403, 201, 437)
    c.rect("locali", 259, 387, 293, 527).rect("pdiffc", 259, 403, 293, 437)
    c.rect("locali", 167, 69, 201, 453)
    _ports_inv(c, (29, 207, 115, 273), (167, 180, 201, 320))
    return c


def case_jog_li(stem=34):
    """T-shaped li1 (the output): a bar 0.17 um thick (li.1) over the two
    nmos drain contacts and a stem `stem` units wide (0.17 um) rising from
    the bar's middle to the pmos drain contact (0.17 um wide around it),
    stored as Magic stores a polygon (horizontal strips: the bar, then the
    stem)."""
    c = frame(Cell("jog_li" if stem == 34 else "jog_li_cut", 368))
    mosfet(c, "nmos", "ndiff", 123, 60, 144)
    c.rect("ndiff", 153, 60, 313, 144)
    mosfet(c, "pmoshvt", "pdiff", 123, 356, 484)
    c.rect("pdiff", 153, 356, 265, 484)
    c.rect("poly", 123, 34, 153, 60).rect("poly", 123, 144, 153, 356).rect("poly", 123, 484, 153, 510)
    _input_pad(c)
    c.rect("locali", 75, 17, 109, 135).rect("ndiffc", 75, 85, 109, 119)
    c.rect("locali", 75, 387, 109, 527).rect("pdiffc", 75, 403, 109, 437)
    # the T: bar (li.5: 0.08 past its end contacts in x), stem to the pmos drain
    c.rect("locali", 151, 85, 321, 119)
    c.rect("locali", 219, 119, 219 + stem, 387)
    c.rect("locali", 219, 387, 253, 453)             # li.5 around the pmos drain contact
    c.rect("ndiffc", 167, 85, 201, 119).rect("ndiffc", 271, 85, 305, 119)
    c.rect("pdiffc", 219, 403, 253, 437)
    _ports_inv(c, (29, 207, 115, 273), (219, 180, 219 + stem, 320))
    return c


def case_jog_diff(left=30):
    """A diffusion with a notch: the nmos drain runs right with a row of two
    contacts; between them its top edge has a notch 0.27 um wide
    (difftap.3) leaving `left` units (0.15 um, difftap.1) of diffusion
    below it."""
    c = frame(Cell("jog_diff" if left == 30 else "jog_diff_cut", 368))
    mosfet(c, "nmos", "ndiff", 123, 60, 144)
    c.rect("ndiff", 153, 60, 313, 144)
    c.paint = [(t, p) for t, b in c.paint for p in
               (subtract(b, (209, 60 + left, 263, 144)) if t == "ndiff" else [b])]
    mosfet(c, "pmoshvt", "pdiff", 123, 356, 484)
    c.rect("poly", 123, 34, 153, 60).rect("poly", 123, 144, 153, 356).rect("poly", 123, 484, 153, 510)
    _input_pad(c)
    c.rect("locali", 75, 17, 109, 135).rect("ndiffc", 75, 85, 109, 119)
    c.rect("locali", 75, 387, 109, 527).rect("pdiffc", 75, 403, 109, 437)
    c.rect("locali", 167, 69, 305, 135).rect("locali", 167, 135, 201, 453)
    c.rect("ndiffc", 167, 85, 201, 119).rect("ndiffc", 271, 85, 305, 119)
    c.rect("pdiffc", 167, 403, 201, 437)
    _ports_inv(c, (29, 207, 115, 273), (167, 180, 201, 320))
    return c


def case_jog_contacts():
    """A contact row on a jogged diffusion: the pmos (W 0.42) drain steps
    down 0.17 um past the gate's edge, its taller part holding a column of
    two contacts; the nmos drain contact sits under that column."""
    c = frame(Cell("jog_contacts", 368))
    c.rect("ndiff", 63, 60, 247, 144).rect("nmos", 123, 60, 153, 144)
    c.rect("pdiff", 63, 380, 247, 464).rect("pdiff", 185, 346, 247, 380)
    c.rect("pmoshvt", 123, 380, 153, 464)
    c.rect("poly", 123, 34, 153, 60).rect("poly", 123, 144, 153, 380).rect("poly", 123, 464, 153, 490)
    _input_pad(c)
    c.rect("locali", 75, 17, 109, 135).rect("ndiffc", 75, 85, 109, 119)
    c.rect("locali", 75, 389, 109, 527).rect("pdiffc", 75, 405, 109, 439)
    c.rect("locali", 199, 69, 233, 472)
    c.rect("ndiffc", 199, 85, 233, 119)
    c.rect("pdiffc", 199, 354, 233, 388).rect("pdiffc", 199, 422, 233, 456)
    _ports_inv(c, (29, 207, 115, 273), (199, 180, 233, 320))
    return c


def case_jog_li_cut_contact():
    """jog_li with its stem 0.165 um wide all along (li.1), the pmos drain
    contact (0.17 um) poking 0.005 um out of it (li.5), the pin Y on it."""
    c = case_jog_li(stem=33)
    c.name = "jog_li_cut_contact"
    c.paint = [(t, b) for t, b in c.paint if not (t == "locali" and b == (219, 387, 253, 453))]
    c.paint = [(t, p) for t, b in c.paint for p in
               (subtract(b, (252, 387, 253, 453)) if t == "locali" else [b])]
    c.rect("locali", 219, 387, 252, 453)
    return c


def case_reader_labels():
    """Labels a designer's cell carries besides its ports: the cell-name
    comment label (as every kit hd cell) and a label on space."""
    c = case_plain_inv()
    c.name = "reader_labels"
    c.labels.append("flabel space s 240 300 240 300 0 FreeSans 100 0 0 0 NOTE_SPACE")
    c.labels.append("rlabel comment s 0 0 0 0 4 reader_labels")
    return c


def case_reader_rmp():
    """A poly resistor (Magic type rmp) between two poly contacts on li."""
    c = frame(Cell("reader_rmp", 276))
    c.rect("poly", 105, 120, 171, 200).rect("rmp", 123, 200, 153, 340).rect("poly", 105, 340, 171, 420)
    c.rect("locali", 105, 120, 171, 200).rect("polycont", 121, 143, 155, 177)
    c.rect("locali", 105, 340, 171, 420).rect("polycont", 121, 363, 155, 397)
    c.flabel("locali", (105, 120, 171, 200), "LO", "5 nsew signal output")
    c.flabel("locali", (105, 340, 171, 420), "HI", "6 nsew signal output")
    return c


def sub_cell():
    """The subcell placed by reader_use (an li strip and a poly strip)."""
    L = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0",
         "<< poly >>", "rect 60 150 90 400",
         "<< locali >>", "rect 10 100 44 300",
         "<< labels >>", "flabel locali 10 100 44 300 0 FreeSans 0 0 0 0 SUBLABEL",
         "<< properties >>", "string FIXED_BBOX 0 0 100 400", "<< end >>"]
    return "\n".join(L) + "\n"


def _use(c, cell, inst, transform, box):
    c.extra += [f"use {cell}  {inst}", "timestamp 0", "transform " + " ".join(map(str, transform)),
                "box " + " ".join(map(str, box))]


def case_reader_use():
    """Rails and wells of its own, and the subcell reader_sub placed
    mirrored in x (transform -1 0 250 0 1 40)."""
    c = frame(Cell("reader_use", 276))
    _use(c, "reader_sub", "reader_sub_0", (-1, 0, 250, 0, 1, 40), (0, 0, 100, 400))
    return c


def case_reader_use_missing():
    c = frame(Cell("reader_use_missing", 276))
    _use(c, "reader_nosuch_sub", "reader_nosuch_sub_0", (1, 0, 0, 0, 1, 0), (0, 0, 100, 400))
    return c


def case_reader_bogus():
    """A paint section of a type the Magic technology does not know."""
    c = case_plain_inv()
    c.name = "reader_bogus"
    c.extra += ["<< bogus >>", "rect 100 300 200 320"]
    return c


def case_reader_metal4():
    """metal4: a type of the Magic technology with no rules in the table."""
    c = case_plain_inv()
    c.name = "reader_metal4"
    c.rect("metal4", 0, 200, 276, 300)
    return c


def case_unfit_tall():
    """Too tall for the 2.38 um row: an nmos W 0.65 and a pmos W 1.0
    (Magic's standard-cell types scnmos / scpmoshvt) stacked in one column
    under one gate, contact stacks on both sides, the output li strip Y
    between them carrying a label across the whole column."""
    c = frame(Cell("unfit_tall", 276))
    c.rect("ndiff", 63, 47, 213, 177).rect("scnmos", 123, 47, 153, 177)
    c.rect("pdiff", 63, 297, 213, 497).rect("scpmoshvt", 123, 297, 153, 497)
    c.rect("poly", 123, 21, 153, 47).rect("poly", 123, 177, 153, 297).rect("poly", 123, 497, 153, 523)
    c.rect("poly", 55, 199, 153, 265)
    c.rect("locali", 49, 215, 115, 249).rect("polycont", 65, 215, 99, 249)
    c.rect("locali", 75, 17, 109, 181).rect("locali", 75, 299, 109, 527)
    c.rect("locali", 151, 63, 217, 485)
    for y in (63, 131):
        c.rect("ndiffc", 75, y, 109, y + 34).rect("ndiffc", 167, y, 201, y + 34)
    for y in (315, 383, 451):
        c.rect("pdiffc", 75, y, 109, y + 34).rect("pdiffc", 167, y, 201, y + 34)
    c.flabel("locali", (49, 215, 115, 249), "A", "5 nsew signal input")
    c.flabel("locali", (151, 63, 217, 485), "Y", "6 nsew signal output")
    return c


def case_nor2_042():
    """A two-input NOR with 0.42 um devices, drawn as the kit draws its
    cells: the diffusions 0.135 um from the side edges (so the implants Magic
    grows around them end 0.01 um short of the edges), the pmos (hvt) high
    in the n-well (their HVTP ends 0.11 um under the top edge).  nmos A and
    B in parallel (sources to VGND on both sides, drain Y in the middle),
    pmos in series (source to VPWR on the left, drain Y on the right), L
    0.15, the inputs on poly pads with their contacts (A left, B right),
    ports on li1."""
    c = frame(Cell("nor2_042", 368))
    ga, gb = 90, 248                                   # gate columns (x of the left edge)
    c.rect("ndiff", 27, 60, 341, 144)
    c.rect("pdiff", 27, 402, 341, 486)
    for g in (ga, gb):
        c.rect("nmos", g, 60, g + 30, 144).rect("pmoshvt", g, 402, g + 30, 486)
        c.rect("poly", g, 34, g + 30, 60).rect("poly", g, 144, g + 30, 402).rect("poly", g, 486, g + 30, 512)
    # input pads: poly, its contact and li1 (A left of its gate, B right of its gate)
    c.rect("poly", 40, 215, ga + 30, 281).rect("locali", 34, 231, 100, 265).rect("polycont", 50, 231, 84, 265)
    c.rect("poly", gb, 215, 328, 281).rect("locali", 268, 231, 334, 265).rect("polycont", 284, 231, 318, 265)
    # nmos sources to VGND (both sides), pmos source to VPWR (left)
    for x in (39, 295):
        c.rect("locali", x, 17, x + 34, 135).rect("ndiffc", x, 85, x + 34, 119)
    c.rect("locali", 39, 411, 73, 527).rect("pdiffc", 39, 427, 73, 461)
    # the output: nmos drain (middle) up, across above the B pad, up to the pmos drain (right)
    c.rect("ndiffc", 167, 85, 201, 119).rect("locali", 167, 69, 201, 339)
    c.rect("locali", 201, 305, 295, 339).rect("locali", 295, 305, 329, 477).rect("pdiffc", 295, 427, 329, 461)
    c.flabel("locali", (34, 231, 100, 265), "A", "5 nsew signal input")
    c.flabel("locali", (268, 231, 334, 265), "B", "6 nsew signal input")
    c.flabel("locali", (167, 180, 201, 300), "Y", "7 nsew signal output")
    return c


CASES = {
    "hd_inv": case_plain_inv,
    "jog_poly": case_jog_poly,
    "jog_li": case_jog_li,
    "jog_diff": case_jog_diff,
    "jog_contacts": case_jog_contacts,
    # one grid step (0.005 um) below the width rule at the jog
    "jog_poly_cut": lambda: case_jog_poly(arm=29),
    "jog_li_cut": lambda: case_jog_li(stem=33),
    "jog_diff_cut": lambda: case_jog_diff(left=29),
    "jog_li_cut_contact": case_jog_li_cut_contact,
    "unfit_tall": case_unfit_tall,
    "li5_x": case_li5_x,
    "vnb_tab": case_vnb_tab,
    "reader_labels": case_reader_labels,
    "reader_rmp": case_reader_rmp,
    "reader_use": case_reader_use,
    "reader_use_missing": case_reader_use_missing,
    "reader_bogus": case_reader_bogus,
    "reader_metal4": case_reader_metal4,
    "nor2_042": case_nor2_042,
}


def main(argv):
    for name, f in CASES.items():
        c = f()
        assert c.name == name, (c.name, name)
        (HERE / f"{name}.mag").write_text(c.text())
        print(HERE / f"{name}.mag")
    (HERE / "reader_sub.mag").write_text(sub_cell())
    print(HERE / "reader_sub.mag")


if __name__ == "__main__":
    main(sys.argv[1:])
