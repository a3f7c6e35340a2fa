"""Layouts: dcvs cells (see fustr/layouts.py for the row plan).

Every dcvs cell = a TREE region (left) + the OUT block (right).

OUT block (precharge, output inverters, keepers), p = precharge D1 contact:
  P  [D1 |CLK| VPWR |CLK| D0] [X |D1g| VPWR |D0g| X_N]  pfet_01v8, top 2.36
     ... HVTP cut ...          [D1 |Kx| VPWR |Kxn| D0]   pfet_01v8_hvt
  N  [VGND |CLK| FOOT |CLK| VGND] [X |D1g| VGND |D0g| X_N]
  The CLK, D1g and D0g lines are shared N/P poly lines.  Tracks inside:
  MD (met1 y 0.95) D1, T1 (y 1.465) D0, T2 (y 1.835) X -> Kx,
  TT (y 2.21, mcon on the P contacts) X_N -> Kxn.
  Ports to the tree (entering from the left): FOOT on M0, D1 on MD, D0 on TT.

TREE region (no P devices above): N strips, tree-node links on met1 M0
(y 0.51, mcon on the contacts) and MD (y 0.95, li stubs), D0 rises to TT
in li corridors at strip breaks.  Input gates get poly contacts on two
staggered levels (1.37 / 1.91) and li pin strips 1.205..2.30 on the
routing tracks; no own met1 between 1.065 and 2.095 over them.
"""
from .layout import Cell, LayoutError

SITES = {}
DRAW = {}

HC = 0.085            # half licon / mcon
CG = 0.155            # contact centre to gate edge
PE = 0.13             # poly past diffusion
YN0, YN1 = 0.30, 0.72     # N strip (W=0.42)
YP1 = 2.42                # hvt P strip top
YPS = 2.36                # svt P strip top (hvtp.4 below the next row's HVTP band)
YCN, YCP = 0.51, 2.21     # contact centres
YKC = 1.68            # keeper polycont centre (0.235 below its 2.00 pdiff edge)
M0, MD = 0.51, 0.95   # met1 tracks over the N strips
T1, T2, TT = 1.465, 1.835, 2.21
PLO, PHI = 1.37, 1.91     # tree input polycont levels
PIN_Y = (1.205, 2.30)     # tree pin strips
SITE = 0.46


# --------------------------------------------------------------- helpers
def row(c: Cell, kind, x0, items, ytop=None):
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

    yt = YP1 if ytop is None else ytop

    def yr(W):
        return (YN0, YN0 + W) if isn else (yt - W, yt)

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


def _pin_track(c: Cell, net, x, y, lo=None, hi=None):
    """Input pin on a vertical li pad at x (polycont centre y), widened to
    cover the nearest routing track (0.23 + k*0.46) with a full mcon."""
    g = c.t["routing_grid"]
    k = round((x - g["x_offset"]) / g["x_pitch"])
    xt = g["x_offset"] + k * g["x_pitch"]
    x1 = min(x - HC, xt - HC)
    x2 = max(x + HC, xt + HC)
    if lo is not None:
        x1 = max(x1, lo)
    if hi is not None:
        x2 = min(x2, hi)
    c.li(x1, y - .165, x2, y + .165)
    c.pin(net, x1, y - .165, x2, y + .165)


def gate_x(r, i):
    g = r["g"][i]
    return (g[1] + g[2]) / 2




def ceil_site(x):
    import math
    return math.ceil(x / SITE - 1e-9) * SITE


def sites_for(right):
    """Sites needed for a cell whose rightmost diffusion edge is at right."""
    import math
    return int(math.ceil((right + 0.135) / SITE - 1e-9))


def stub_md(c: Cell, x):
    """li stub from an N contact up to an MD mcon."""
    vl(c, x, YCN, MD + HC)
    mc(c, x, MD)


def corridor_tt(c: Cell, xc, xcont):
    """li corridor at xc (jogged from the N contact at xcont) up to a TT mcon."""
    hl(c, YCN - .165, YCN + .165, min(xc, xcont) - HC, max(xc, xcont) + HC)
    vl(c, xc, YCN, TT + HC)
    mc(c, xc, TT)


def tree_pad(c: Cell, net, xg, level, pin=True, strip=PIN_Y):
    """Input gate: poly from the N gate up to a polycont at level (PLO/PHI),
    li pin strip over the polycont, widened to the nearest routing track."""
    y = PLO if level == "lo" else PHI
    c.vpoly(xg, YN1, y)
    pc(c, xg, y, lio=None)
    if not pin:
        c.li(xg - HC, y - HC - .08, xg + HC, y + HC + .08)
        return
    g = c.t["routing_grid"]
    kk = round((xg - g["x_offset"]) / g["x_pitch"])
    xt = g["x_offset"] + kk * g["x_pitch"]
    x1, x2 = min(xg, xt) - HC, max(xg, xt) + HC
    c.li(xg - HC, strip[0], xg + HC, strip[1])
    if abs(xt - xg) > 1e-6:
        c.li(x1, strip[0], x2, strip[0] + 0.40)
        c.pin(net, x1, strip[0], x2, strip[0] + 0.40)
    else:
        c.pin(net, xg - HC, strip[0], xg + HC, strip[1])


# --------------------------------------------------------------- OUT block
def out_block(c: Cell, p):
    """Precharge + output inverters + keepers, precharge D1 contact at p.
    Returns the port positions and the right diffusion edge."""
    s = p + 1.48
    k = max(s + 1.48, ceil_site(s + .765 + .36) + .18 - CG)
    n3 = (.42, .15)
    nf = row(c, "n", p, ["VGND", ("CLK",) + n3, "FOOT", ("CLK",) + n3, "VGND"])
    ni = row(c, "n", s, ["X", ("D1",) + n3, "VGND", ("D0",) + n3, "X_N"])
    pp = row(c, "p", p, ["D1", ("CLK",) + n3, "VPWR", ("CLK",) + n3, "D0"], ytop=YPS)
    pi = row(c, "p", s, ["X", ("D1", .64, .15), "VPWR", ("D0", .64, .15), "X_N"], ytop=YPS)
    pk = row(c, "phvt", k, ["D1", ("X", .42, .50), "VPWR", ("X_N", .42, .50), "D0"])
    for r in (nf, ni):
        for net, x in r["c"]:
            if net == "VGND":
                gnd(c, x)
    for r in (pp, pi, pk):
        for net, x in r["c"]:
            if net == "VPWR":
                pwr(c, x)
    # shared N/P gate lines
    for x in (p + .23, p + .69):
        c.vpoly(x, YN1, YPS - .42)
    for x in (s + .23, s + .69):
        c.vpoly(x, YN1, YPS - .64)
    # CLK: poly bar between the two lines, polycont, pin strip
    poly(c, p + .155, 1.165, p + .765, 1.435)
    c.sq("polycont", p + .46, 1.30, HC)
    c.li(p + .375, 1.13, p + .545, 1.875)
    c.pin("CLK", p + .375, 1.13, p + .545, 1.875)
    # FOOT on M0
    mc(c, p + .46, M0)
    # D1 on MD: precharge D1 stub, D1g pad, keeper D1 stub
    vl(c, p, MD - HC, YCP)
    mc(c, p, MD)
    pc(c, s + .21, 1.01, lio="v")
    mc(c, s + .21, MD)
    vl(c, k, MD - HC, YCP)
    mc(c, k, MD)
    hm(c, MD, p, k)
    # D0 on T1: precharge D0 stub, D0g pad, keeper D0 stub; TT mcon on the
    # precharge D0 contact (tree port)
    vl(c, p + .92, T1 - HC, YCP)
    mc(c, p + .92, T1)
    mc(c, p + .92, TT)
    pc(c, s + .69, 1.01, lio="v")
    vl(c, s + .69, 1.01, T1 + HC)
    mc(c, s + .69, T1)
    vl(c, k + 1.62, T1 - HC, YCP)
    mc(c, k + 1.62, T1)
    hm(c, T1, p + .92, k + 1.62)
    # X: li column left of the X contacts, T2 to the keeper gate
    xx = s - .13
    vl(c, xx, YCN - .165, YCP + .165)
    mc(c, xx, T2)
    pc(c, k + .405, YKC, lio="v")
    poly(c, k + .27, YKC - .165, k + .54, YP1 - .42 - PE + .01)
    vl(c, k + .405, YKC, T2 + HC)
    mc(c, k + .405, T2)
    hm(c, T2, xx, k + .405)
    c.pin("X", xx - HC, 0.4, xx + HC, 1.3, "output")
    # X_N: li column right of the X_N contacts, TT to the keeper gate
    xn = s + 1.03
    vl(c, xn, YCN - .165, YCP + .165)
    mc(c, s + .92, TT)
    pc(c, k + 1.215, YKC, lio="v")
    poly(c, k + 1.08, YKC - .165, k + 1.35, YP1 - .42 - PE + .01)
    vl(c, k + 1.215, YKC, TT + HC)
    mc(c, k + 1.215, TT)
    hm(c, TT, s + .92, k + 1.215)
    c.pin("X_N", xn - HC, 0.4, xn + HC, 1.3, "output")
    return {"p": p, "s": s, "k": k, "foot": p + .46, "d1": p, "d0": p + .92,
            "right": k + 1.62 + HC + .06}


# --------------------------------------------------------------- and2
def dcvs_and2_1(c: Cell):
    """TREE: [D0 |A_N| FOOT |A| N1 |B_N| D0] [N1 |B| D1]"""
    c.frame()
    t = 0.51
    n3 = (.42, .15)
    c1 = row(c, "n", t, ["D0", ("A_N",) + n3, "FOOT", ("A",) + n3, "N1", ("B_N",) + n3, "D0"])
    c2 = row(c, "n", t + 1.94, ["N1", ("B",) + n3, "D1"])
    o = out_block(c, t + 2.96)
    # FOOT on M0
    mc(c, t + .46, M0)
    hm(c, M0, t + .46, o["foot"])
    # N1 on MD
    stub_md(c, t + .92)
    stub_md(c, t + 1.94)
    hm(c, MD, t + .92, t + 1.94)
    # D1 on MD to the OUT block
    stub_md(c, t + 2.40)
    hm(c, MD, t + 2.40, o["d1"])
    # D0: corridors at both ends of strip 1 up to TT
    corridor_tt(c, t - .34, t)
    corridor_tt(c, t + 1.60, t + 1.38)
    hm(c, TT, t - .34, o["d0"])
    # pads
    tree_pad(c, "A_N", gate_x(c1, 0), "lo")
    tree_pad(c, "A", gate_x(c1, 1), "hi")
    tree_pad(c, "B_N", gate_x(c1, 2), "lo")
    tree_pad(c, "B", gate_x(c2, 0), "hi")
    c._dcvs_right = o["right"]


SITES["dcvs_and2_1"] = 19
DRAW["dcvs_and2_1"] = dcvs_and2_1
