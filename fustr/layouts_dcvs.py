"""Layouts: dcvs cells (see fustr/layouts.py for the row plan).

Plan shared by the dcvs cells (um, 2.72 row):
  * N strips on y 0.30..0.72 (contacts at 0.51), P strips hang from 2.42
    (contacts at 2.21).  Strips are split by breaks; a break is a free
    vertical li corridor for the node at its side (D1/D0 go up there).
  * N-N links of tree nodes (FOOT, N1, ...) run on met1 "M0" over the N
    contacts (y 0.51, mcon on the contact).
  * Input gate pads (the pins) sit on level L (polycont centre ~1.0) and
    keep a met1-free window for the router: no own met1 between 0.625
    and 1.27 over them.
  * Local P clusters ([X |D1g| VPWR |Kx| D1 |CLK| VPWR ...]) route
    inside the channel on li: H1 (1.25..1.42, D-node bars) and H2
    (1.595..1.765, output-to-keeper bars).
  * Longer links: met1 T1 (y 1.515) and TT (y 2.21, over the P
    contacts, mcon straight on a P contact).
"""
from .layout import Cell, LayoutError

SITES = {}
DRAW = {}

HC = 0.085            # half licon / mcon
CG = 0.155            # contact centre to gate edge
PE = 0.13             # poly past diffusion
YN0, YN1 = 0.30, 0.72     # N strip (W=0.42)
YP1 = 2.42                # P strip top
YCN, YCP = 0.51, 2.21     # contact centres
YL = 1.01             # input pad polycont centre (vertical li pad .845..1.175)
H1 = (1.25, 1.42)
H2 = (1.595, 1.765)
YKC = 1.68            # keeper polycont centre (0.235 below a 2.00 pdiff edge)
T1 = 1.515
TT = 2.21
M0 = 0.51


# --------------------------------------------------------------- helpers
def row(c: Cell, kind, x0, items):
    """Diffusion strip with contacts and gates.

    items: contact = net name; gate = (net, W, L[, fet]); a float adds
    that much extra space before the next item.  Contact columns between
    gates of different W are drawn narrow, with the wide part only 0.25
    past the wide gate (poly.7).  Returns {'c': [(net, x)], 'g':
    [(net, xl, xr, y1, y2)]}."""
    isn = kind == "n"
    diff, cont = ("ndiff", "ndiffc") if isn else ("pdiff", "pdiffc")
    fets = {"n": "nfet", "p": "pfet", "phvt": "pfethvt"}
    x, extra, els = x0, 0.0, []
    for i, it in enumerate(items):
        if isinstance(it, float):
            extra += it
            continue
        if isinstance(it, str):
            if els:
                x = x + CG + extra
            els.append(("c", it, x))
        else:
            net, W, L = it[:3]
            fk = it[3] if len(it) > 3 else kind
            xl = x + CG + extra
            els.append(("g", (net, W, L, fk), xl, xl + L))
            x = xl + L
        extra = 0.0
    if els[0][0] != "c" or els[-1][0] != "c":
        raise LayoutError(f"{c.name}: row must start and end with a contact")

    def yr(W):
        return (YN0, YN0 + W) if isn else (YP1 - W, YP1)

    out = {"c": [], "g": []}
    for i, e in enumerate(els):
        if e[0] != "c":
            continue
        xc = e[2]
        left = els[i - 1] if i > 0 else None
        right = els[i + 1] if i + 1 < len(els) else None
        xa = left[3] if left else xc - HC - 0.06
        xb = right[2] if right else xc + HC + 0.06
        ws = [g[1][1] for g in (left, right) if g]
        wmin, wmax = min(ws), max(ws)
        c.paint(diff, xa, *yr(wmin)[:1], xb, yr(wmin)[1])
        if wmax > wmin:
            if left and left[1][1] == wmax:
                c.paint(diff, xa, yr(wmax)[0], min(xb, xa + 0.25), yr(wmax)[1])
            if right and right[1][1] == wmax:
                c.paint(diff, max(xa, xb - 0.25), yr(wmax)[0], xb, yr(wmax)[1])
        yc = YCN if isn else YCP
        c.sq(cont, xc, yc, HC)
        c.li(xc - HC, yc - HC - 0.08, xc + HC, yc + HC + 0.08)
        out["c"].append((e[1], xc))
    for e in els:
        if e[0] != "g":
            continue
        net, W, L, fk = e[1]
        y1, y2 = yr(W)
        c.paint("poly", e[2], y1 - PE, e[3], y2 + PE)
        c.paint(fets[fk], e[2], y1, e[3], y2)
        out["g"].append((net, e[2], e[3], y1, y2))
    return out


def pc(c: Cell, x, y, lio="v", po="v"):
    """Polycont at (x, y); poly pad and li pad oriented 'v' (long in y)
    or 'h'.  lio=None: no li pad."""
    e = 0.08
    if po == "v":
        c.paint("poly", x - HC - 0.05, y - HC - e, x + HC + 0.05, y + HC + e)
    else:
        c.paint("poly", x - HC - e, y - HC - 0.05, x + HC + e, y + HC + 0.05)
    c.sq("polycont", x, y, HC)
    if lio == "v":
        c.li(x - HC, y - HC - e, x + HC, y + HC + e)
    elif lio == "h":
        c.li(x - HC - e, y - HC, x + HC + e, y + HC)


def mc(c: Cell, x, y, o="h"):
    """mcon + li square + met1 pad (o: long direction of the pad)."""
    c.mcon(x, y, m1=True, horizontal=(o == "h"))


def vl(c: Cell, x, y1, y2):
    c.li(x - HC, min(y1, y2), x + HC, max(y1, y2))


def hl(c: Cell, y1, y2, x1, x2):
    c.li(min(x1, x2), y1, max(x1, x2), y2)


def m1(c: Cell, x1, y1, x2, y2):
    c.paint("metal1", x1, y1, x2, y2)


def hm(c: Cell, y, x1, x2):
    """met1 track at y between mcon centres x1, x2 (0.23 tall)."""
    c.paint("metal1", min(x1, x2) - HC - 0.06, y - 0.115, max(x1, x2) + HC + 0.06, y + 0.115)


def poly(c: Cell, x1, y1, x2, y2):
    c.paint("poly", x1, y1, x2, y2)


def gnd(c: Cell, x):
    """li stub from an N contact to the VGND rail."""
    c.li(x - HC, 0, x + HC, YCN)


def pwr(c: Cell, x):
    c.li(x - HC, YCP, x + HC, c.h)


def gate_x(r, i):
    g = r["g"][i]
    return (g[1] + g[2]) / 2


# --------------------------------------------------------------- and2
def dcvs_and2_1(c: Cell):
    """N: [X |D1g| VGND |CLK| FOOT |CLK| VGND] [D0 |A_N| FOOT |A| N1 |B| D1]
          [N1 |B_N| D0] [VGND |D0g| X_N]
       P: [X |D1g| VPWR |Kx| D1 |CLK| VPWR |CLK| D0] [D0 |Kxn| VPWR |D0g| X_N]"""
    c.frame()
    a = 0.30
    n3 = ("n", 0.42, 0.15)
    nA = row(c, "n", a, ["X", ("D1",) + n3[1:], "VGND", ("CLK",) + n3[1:], "FOOT",
                         ("CLK",) + n3[1:], "VGND"])
    nT = row(c, "n", a + 1.94, ["D0", ("A_N", .42, .15), "FOOT", ("A", .42, .15), "N1",
                                ("B", .42, .15), "D1"])
    n2 = row(c, "n", a + 3.88, ["N1", ("B_N", .42, .15), "D0"])
    nI = row(c, "n", a + 4.90, ["VGND", ("D0", .42, .15), "X_N"])
    p1 = row(c, "p", a, ["X", ("D1", .64, .15), "VPWR", 0.05, ("X", .42, .50, "phvt"), 0.05, "D1",
                         ("CLK", .42, .15), "VPWR", ("CLK", .42, .15), "D0"])
    p2 = row(c, "p", a + 4.04, ["D0", ("X_N", .42, .50, "phvt"), 0.05, "VPWR",
                                ("D0", .64, .15), "X_N"])
    for r in (nA, nT, n2, nI):
        for net, x in r["c"]:
            if net == "VGND":
                gnd(c, x)
    for r in (p1, p2):
        for net, x in r["c"]:
            if net == "VPWR":
                pwr(c, x)
    xX, xD1g, xC1, xC2 = a, a + .23, a + .69, a + 1.15
    xD1p = p1["c"][2][1]            # P D1 contact
    xK = (p1["g"][1][1] + p1["g"][1][2]) / 2
    xPC1, xPC2 = gate_x(p1, 2), gate_x(p1, 3)
    xD0p = p1["c"][4][1]
    xD0p2 = p2["c"][0][1]
    xKn = (p2["g"][0][1] + p2["g"][0][2]) / 2
    xD0g = gate_x(nI, 0)
    xXN = nI["c"][1][1]

    # gate lines N <-> P
    c.vpoly(xD1g, YN1, YP1 - .64)
    c.vpoly(xD0g, YN1, YP1 - .64)

    # --- X: li column left of the X contacts, bar to the keeper gate
    xXl = xX - 0.11
    vl(c, xXl, YCN - .165, YCP + .165)
    hl(c, YCN - .165, YCN + .165, xXl - HC, xX)
    hl(c, YCP - .165, YCP + .165, xXl - HC, xX)
    xk = a + 0.90
    pc(c, xk, YKC, lio="h")
    poly(c, xk - .135, YKC - .165, xk + .135, YP1 - .42 - PE + 0.01)
    hl(c, H2[0], H2[1], xXl - HC, xk + .165)
    c.pin("X", xXl - HC, 0.9, xXl + HC, 1.5, "output")

    # --- D1: D1g pad (L) up to bar H1, bar to the P D1 contact stub
    pc(c, xD1g, YL, lio="v")
    vl(c, xD1g, YL, H1[1])
    hl(c, H1[0], H1[1], xD1g - HC, xD1p + HC)
    vl(c, xD1p, H1[0], YCP)
    mc(c, xD1p, TT)

    # --- CLK: footer lines joined by a bar, polycont between; poly jog
    # from the right footer line up to the first P precharge line, bar
    # between the two P precharge lines.
    poly(c, xC1 - .075, 0.80, xC2 + .075, 1.16)
    pc(c, a + .92, 0.995, lio="h", po="h")
    poly(c, xC2 - .075, 1.13, xPC1 + .075, 1.28)
    poly(c, xPC1 - .075, 1.13, xPC1 + .075, YP1 - .42 - PE + .01)
    poly(c, xPC1 - .075, 1.62, xPC2 + .075, YP1 - .42 - PE + .01)
    c.pin("CLK", a + .92 - .165, 0.91, a + .92 + .165, 1.08)

    # --- FOOT / N1 on M0
    xF1, xF2 = nA["c"][2][1], nT["c"][1][1]
    xN1a, xN1b = nT["c"][2][1], n2["c"][0][1]
    for x in (xF1, xF2, xN1a, xN1b):
        mc(c, x, M0)
    hm(c, M0, xF1, xF2)
    hm(c, M0, xN1a, xN1b)

    # --- D0 (left): corridor left of the tree D0 contact, bar to P D0
    xD0t = nT["c"][0][1]
    xcor = a + 1.72
    hl(c, YCN - .165, YCN + .165, xcor - HC, xD0t)
    vl(c, xcor, YCN, 1.60)
    hl(c, 1.43, 1.60, xcor - HC, xD0p + HC)
    vl(c, xD0p, 1.43, YCP)
    mc(c, xD0p, T1)

    # --- tree pads (L), staggered
    xs = [gate_x(nT, 0), gate_x(nT, 1) + .02, gate_x(nT, 2) + .04]
    for net, x in zip(("A_N", "A", "B"), xs):
        pc(c, x, YL, lio="v")
        c.pin(net, x - HC, YL - .165, x + HC, YL + .165)
    xBN = gate_x(n2, 0)
    pc(c, xBN, 0.995, lio="h", po="v")
    c.pin("B_N", xBN - .165, 0.91, xBN + .165, 1.08)

    # --- D1 (N): corridor right of the tree D1 contact, up to TT
    xD1t = nT["c"][3][1]
    xc1 = xD1t + 0.165
    hl(c, YCN - .165, YCN + .165, xD1t - HC, xc1 + HC)
    vl(c, xc1, YCN, TT + HC)
    mc(c, xc1, TT)
    hm(c, TT, xD1p, xc1)

    # --- D0 (right): corridor right of the T2 D0 contact to bar H1,
    # D0g pad, P D0 stub, link to the left D0 on T1
    xD0b = n2["c"][1][1]
    xc0 = xD0b + 0.19
    hl(c, YCN - .165, YCN + .165, xD0b - HC, xc0 + HC)
    vl(c, xc0, YCN, H1[1])
    pc(c, xD0g, YL, lio="v")
    vl(c, xD0g, YL, H1[1])
    hl(c, H1[0], H1[1], xD0p2 - HC, xD0g + HC)
    vl(c, xD0p2, H1[0], YCP)
    mc(c, xD0p2, T1)
    hm(c, T1, xD0p, xD0p2)

    # --- X_N: li column right of the X_N contacts, bar to the keeper
    xXr = xXN + 0.11
    vl(c, xXr, YCN - .165, YCP + .165)
    hl(c, YCN - .165, YCN + .165, xXN, xXr + HC)
    hl(c, YCP - .165, YCP + .165, xXN, xXr + HC)
    xkn = a + 4.47
    pc(c, xkn, YKC, lio="h")
    poly(c, xkn - .135, YKC - .165, xkn + .135, YP1 - .42 - PE + 0.01)
    hl(c, H2[0], H2[1], xkn - .165, xXr + HC)
    c.pin("X_N", xXr - HC, 0.9, xXr + HC, 1.5, "output")


SITES["dcvs_and2_1"] = 13
DRAW["dcvs_and2_1"] = dcvs_and2_1
