"""Layouts: static cells (see fustr/layouts.py for the row plan).

These cells use a tighter diffusion strip than Cell.chain: contact centre to
gate edge 0.14 (licon 0.17/2 + licon.11 0.055) -> 0.43 um contacted gate
pitch, and end contacts enclosed by 0.04 along the strip (licon.5a; the 0.06
of licon.5c is met across the strip).  Strips keep 0.135 (difftap.3 / 2)
from the cell edges.  Poly contacts keep their licon NPC_EDGE (0.37) from
both side edges: the NPC around them (licon + 0.1) then stays npc.2 (0.27)
from a sky130_fd_sc_hd neighbour, whose NPC runs out to its edge.

Channel plan (between N pads, li top 0.675, and P pads, li bottom 1.935):
li rows are placed at >= 0.845 and <= 1.765; poly contacts have their
centres in [0.995, 1.46] (licon.14 0.19 to ndiff, licon.9 0.235 to pdiff).
"""
from .layout import Cell, LayoutError
from .layouts import Y_NB, Y_PT, _rails

SITES = {}
DRAW = {}

HC = 0.085          # half licon / mcon
CG = 0.14           # contact centre to gate edge
END = 0.04          # diff past an end contact, along the strip
LI_EXT = 0.08       # li.5
NPC_EDGE = 0.37     # licon edge to side edge: NPC (licon + 0.1, npc.4) keeps npc.2 (0.27) from the edge


def _strip(c: Cell, kind, x0, items, W):
    """Diffusion strip.  items alternate contacts and gates, starting and
    ending with a contact: contact = net or (net, extra_dx); gate =
    (net, L).  N strips sit on Y_NB, P strips hang from Y_PT.  Returns the
    dict layout.chain returns ('contacts' (net, xc, y1, y2), 'gates'
    (net, xl, xr, y1, y2))."""
    isn = kind == "n"
    y1, y2 = (Y_NB, Y_NB + W) if isn else (Y_PT - W, Y_PT)
    yc = (y1 + y2) / 2
    diff, cont, fet = ("ndiff", "ndiffc", "nfet") if isn else ("pdiff", "pdiffc", "pfethvt")  # every static pfet is pfet_01v8_hvt
    out = {"contacts": [], "gates": []}
    x = None
    for it in items:
        if isinstance(it, tuple) and len(it) == 2 and isinstance(it[1], float) and it[1] >= 0.15:
            net, L = it
            xl = x + 0.055
            out["gates"].append((net, xl, xl + L, y1, y2))
            x = xl + L
        else:
            net, extra = (it, 0.0) if isinstance(it, str) else it
            xc = x0 if x is None else x + 0.055 + HC + extra
            out["contacts"].append((net, xc, y1, y2))
            x = xc + HC
    xs = [cc[1] for cc in out["contacts"]]
    c.paint(diff, xs[0] - HC - END, y1, xs[-1] + HC + END, y2)
    for net, xc, _, _ in out["contacts"]:
        c.sq(cont, xc, yc, HC)
        c.li(xc - HC, yc - HC - LI_EXT, xc + HC, yc + HC + LI_EXT)
    pe = c.r["poly_ext_gate"]
    for net, xl, xr, _, _ in out["gates"]:
        c.paint("poly", xl, y1 - pe, xr, y2 + pe)
        c.paint(fet, xl, y1, xr, y2)
    return out


def _pc(c: Cell, xc, yc, li="h", poly=None):
    """Poly contact at (xc, yc).  li: 'h' li pad extends 0.08 left/right,
    'v' up/down.  poly: extra poly box (x1, y1, x2, y2) merged with the
    minimal poly pad (0.05 across, 0.08 along y).  Returns the li pad.

    npc.2: sky130_fd_sc_hd runs NPC (licon + 0.1) out to its side edges, so
    every poly contact keeps its licon >= NPC_EDGE from both side edges
    (checked here; Cell._npc_check does it again on output)."""
    if xc - HC < NPC_EDGE - 1e-9 or c.w - (xc + HC) < NPC_EDGE - 1e-9:
        raise LayoutError(f"{c.name}: poly contact at x={xc} is within npc.2 of a side edge")
    c.sq("polycont", xc, yc, HC)
    c.paint("poly", xc - HC - 0.05, yc - HC - 0.08, xc + HC + 0.05, yc + HC + 0.08)
    if poly:
        c.paint("poly", *poly)
    if li == "h":
        pad = (xc - HC - LI_EXT, yc - HC, xc + HC + LI_EXT, yc + HC)
    else:
        pad = (xc - HC, yc - HC - LI_EXT, xc + HC, yc + HC + LI_EXT)
    c.li(*pad)
    return pad


def _gate_lines(c: Cell, n, p, y1=None, y2=None):
    """Vertical poly joining each N gate to the P gate above it."""
    pe = c.r["poly_ext_gate"]
    for gn, gp in zip(n["gates"], p["gates"]):
        c.paint("poly", gn[1], gn[4] + pe if y1 is None else y1,
                gn[2], gp[3] - pe if y2 is None else y2)


def _cdevs(cell):
    from . import circuits as C
    return C.CELLS[cell]["devices"]


def _w(cell, model_prefix, gate=None):
    for d in _cdevs(cell):
        if d[1].startswith(model_prefix) and (gate is None or d[3] == gate):
            return d[6], d[7]
    raise KeyError(cell)


# ------------------------------------------------------------------ inverters
def _inv_fingers(c: Cell, cell, k):
    """k-finger inverter, VGND/VPWR at the strip ends, Y columns on the
    contacts between.  The A poly contact sits left of the first gate with
    its centre at NPC_EDGE + HC from the left edge (npc.2), li pad run left
    over track 0.23; the first Y column jogs right around it."""
    c.frame()
    wn, ln = _w(cell, "nfet")
    wp, lp = _w(cell, "pfet")
    items_n, items_p = ["VGND"], ["VPWR"]
    for i in range(k):
        items_n += [("A", ln), "Y" if i % 2 == 0 else "VGND"]
        items_p += [("A", lp), "Y" if i % 2 == 0 else "VPWR"]
    n = _strip(c, "n", 0.26, items_n, wn)
    p = _strip(c, "p", 0.26, items_p, wp)
    _rails(c, n, p)
    _gate_lines(c, n, p)
    g0, gl = n["gates"][0], n["gates"][-1]
    if k > 1:
        c.paint("poly", g0[1], 1.195, gl[2], 1.345)
    # A: poly contact at (0.455, 1.27), poly pad merged with the first gate
    # line; li pad from track 0.23 to 0.08 past the contact
    xa, ya = NPC_EDGE + HC, 1.27
    a = _pc(c, xa, ya, "h")
    a = (0.145, a[1], a[2], a[3])                   # 0.145..0.62 x 1.185..1.355
    c.li(*a)
    c.pin("A", *a)
    ys = [xc for net, xc, _, _ in n["contacts"] if net == "Y"]
    ycn, ycp = (n["contacts"][0][2] + n["contacts"][0][3]) / 2, (p["contacts"][0][2] + p["contacts"][0][3]) / 2
    # first Y column: straight up to 0.17 below the A pad, then a column
    # li spacing (0.17) right of the pad while passing it, back above it.
    # The jog column keeps 0.17 in y from the rail contacts' li beside it.
    x = ys[0]
    xr = a[2] + 0.17 + 0.17                 # jog column 0.79..0.96
    ylo, yhi = a[1] - 0.17, a[3] + 0.17     # 1.015, 1.525
    c.li(x - HC, ycn - HC, x + HC, ylo)
    c.li(x - HC, ylo - 0.17, xr, ylo)
    c.li(xr - 0.17, ylo - 0.17, xr, yhi + 0.17)
    c.li(x - HC, yhi, xr, yhi + 0.17)
    c.li(x - HC, yhi, x + HC, ycp + HC)
    for x in ys[1:]:
        c.li(x - HC, ycn - HC - LI_EXT, x + HC, ycp + HC + LI_EXT)
    if len(ys) > 1:
        c.li(xr - 0.17, 1.185, ys[-1] + HC, 1.355)
        c.pin("Y", xr - 0.17, 1.185, ys[-1] + HC, 1.355, "output")
    else:
        c.pin("Y", ys[0] - HC, ycn - HC, ys[0] + HC, ylo, "output")


def inv_4(c: Cell):
    _inv_fingers(c, "inv_4", 4)


def clkinv_2(c: Cell):
    _inv_fingers(c, "clkinv_2", 2)


# ---------------------------------------------------------------------- buf_2
BUF_X0 = 0.63       # first contact: A pad on track 0.69, X column on track 1.61


def buf_2(c: Cell):
    """N: XB |A| VGND |XB| X |XB| VGND (P alike).  XB columns reach the XB
    gate line through two poly contacts (rows R1, R3); A pad in R2 on the
    left (licon >= NPC_EDGE from the edge: the strips start at BUF_X0, five
    sites); X column jogs right of the XB contacts."""
    c.frame()
    wn, ln = _w("buf_2", "nfet", "A")
    wp, lp = _w("buf_2", "pfet", "A")
    wno, lno = _w("buf_2", "nfet", "XB")
    wpo, lpo = _w("buf_2", "pfet", "XB")
    assert wn == wno and wp == wpo
    x0 = BUF_X0
    n = _strip(c, "n", x0, ["XB", ("A", ln), "VGND", ("XB", lno), "X", ("XB", lno),
                            ("VGND", 0.03)], wn)
    p = _strip(c, "p", x0, ["XB", ("A", lp), "VPWR", ("XB", lpo), "X", ("XB", lpo),
                            ("VPWR", 0.03)], wp)
    _rails(c, n, p)
    _gate_lines(c, n, p)
    ga, gb1, gb2 = n["gates"]
    # A pad (R2)
    xa = x0 - 0.01
    a = _pc(c, xa, 1.27, "h", poly=(xa - HC - 0.05, 1.105, ga[2], 1.435))
    c.pin("A", *a)
    # XB gate lines joined, poly contacts at R1 and R3 on the first XB line
    c.paint("poly", gb1[1], 1.195, gb2[2], 1.345)
    xp = gb1[1] + 0.065         # poly pad edge 0.21 from the A line
    _pc(c, xp, 1.01, "v")
    _pc(c, xp, 1.46, "v")
    c.paint("poly", xp - HC - 0.05, 0.845, xp + HC + 0.05, 1.625)   # one XB poly pad
    c.li(xp - HC, 0.845, xp + HC, 1.625)                             # one XB li strip
    xxb = n["contacts"][0][1]
    c.li(xxb - HC, 0.345, xxb + HC, 1.015)          # N XB column
    c.li(xxb - HC, 0.845, xp + HC, 1.015)           # R1 bar
    c.li(xxb - HC, 1.595, xxb + HC, 2.265)          # P XB column
    c.li(xxb - HC, 1.595, xp + HC, 1.765)           # R3 bar
    # X column, right of the XB contacts, out to the routing track it can
    # hold whole (li 0.17 from the XB strip and from the VGND/VPWR contacts)
    xx = n["contacts"][2][1]
    x1 = xp + HC + 0.17
    x2 = n["contacts"][3][1] - HC - 0.17
    g = c.t["routing_grid"]
    k = int((x2 - HC - g["x_offset"]) / g["x_pitch"] + 1e-6)
    xt = g["x_offset"] + k * g["x_pitch"]
    if xt - HC < x1 - 1e-9:
        raise LayoutError(f"{c.name}: X column {x1}..{x2} holds no routing track")
    x2 = xt + HC
    c.li(x1, 0.345, x2, 2.265)
    c.li(xx - HC, 0.345, x2, 0.675)
    c.li(xx - HC, 1.935, x2, 2.265)
    c.pin("X", x1, 0.9, x2, 1.7, "output")


# ------------------------------------------------------------------ tie cells
def _tie(c: Cell, cell, pin):
    """N: VGND |a| b ;  P: a |b| VPWR, P strip shifted one contact right.
    a = N gate = P drain (pad upper left), b = P gate = N drain (pad lower
    right)."""
    c.frame()
    devs = _cdevs(cell)
    mn = [d for d in devs if d[1].startswith("nfet")][0]
    mp = [d for d in devs if d[1].startswith("pfet")][0]
    a, b = mn[3], mn[2]
    assert mp[2] == a and mp[3] == b and mn[4] == "VGND" and mp[4] == "VPWR"
    n = _strip(c, "n", 0.26, ["VGND", (a, mn[7]), b], mn[6])
    p = _strip(c, "p", 0.69, [a, (b, mp[7]), "VPWR"], mp[6])
    _rails(c, n, p)
    pe = c.r["poly_ext_gate"]
    gn, gp = n["gates"][0], p["gates"][0]
    xa = n["contacts"][1][1]      # b column (N drain) / a column (P drain)
    # a: N gate up to a pad at (0.455, 1.46), licon NPC_EDGE from the edge
    c.paint("poly", gn[1], gn[4] + pe, gn[2], 1.46)
    la = _pc(c, NPC_EDGE + HC, 1.46, "v")
    c.li(la[0], la[1], xa + HC, la[3])
    c.li(xa - HC, la[1], xa + HC, 2.265)
    # b: P gate down to a pad centred on it at y 0.995 (poly pad 0.22
    # from the a gate line)
    c.paint("poly", gp[1], 0.995, gp[2], gp[3] - pe)
    lb = _pc(c, (gp[1] + gp[2]) / 2, 0.995, "h")
    c.li(xa - HC, lb[1], lb[2], lb[3])
    c.li(xa - HC, 0.345, xa + HC, lb[3])
    if pin == a:
        c.pin(a, la[0], la[1], xa + HC, la[3], "output")
    else:
        c.pin(b, xa - HC, lb[1], lb[2], lb[3], "output")


def tiehi(c: Cell):
    _tie(c, "tiehi", "HI")


def tielo(c: Cell):
    _tie(c, "tielo", "LO")


# ---------------------------------------------------------------------- decap
def decap(c: Cell):
    """One long N gate tied to VPWR (pad lower left -> P left VPWR contact),
    one long P gate tied to VGND (pad upper right -> N right VGND contact)."""
    c.frame()
    wn, ln = _w("decap", "nfet")
    wp, lp = _w("decap", "pfet")
    span = 2 * (HC + END) + 2 * (HC + 0.055) + max(ln, lp)
    x0 = round(((c.w - span) / 2 + HC + END) / 0.005) * 0.005
    n = _strip(c, "n", x0, ["VGND", ("VPWR", ln), "VGND"], wn)
    p = _strip(c, "p", x0, ["VPWR", ("VGND", lp), "VPWR"], wp)
    _rails(c, n, p)
    xl, xr = n["contacts"][0][1], n["contacts"][1][1]
    # N gate -> VPWR
    lv = _pc(c, xl + 0.32, 0.995, "h", poly=(xl + 0.155, 0.85, xl + 0.485, 1.13))
    c.li(lv[0], lv[1], lv[0] + 0.17, 2.265)
    c.li(xl - HC, 1.935, lv[0] + 0.17, 2.265)
    # P gate -> VGND
    lg = _pc(c, xr - 0.36, 1.46, "h", poly=(xr - 0.495, 1.295, xr - 0.225, 1.65))
    c.li(lg[2] - 0.17, 0.345, lg[2], lg[3])
    c.li(lg[2] - 0.17, 0.345, xr + HC, 0.675)


SITES.update({"inv_4": 5, "clkinv_2": 3, "buf_2": 5, "tiehi": 3, "tielo": 3, "decap": 4})
DRAW.update({"inv_4": inv_4, "clkinv_2": clkinv_2, "buf_2": buf_2,
             "tiehi": tiehi, "tielo": tielo, "decap": decap})
