"""Layouts: dcvs cells (see fustr/layouts.py for the row plan).

Every dcvs cell = a TREE region (left, no P devices above it) + the OUT
block (right), see out_block():
  P  [D1 |CLK| VPWR |CLK| D0]  pfet_01v8 precharge, top <= svt_top (1.98);
     the two W=0.64 pfet_01v8 output pfets drawn rotated (horizontal gate,
     gate top at svt_top) over the N inverter; then, clear of the HVTP holes,
     [D1 |Kx| VPWR |Kxn| D0] pfet_01v8_hvt keepers (top 2.42).
  N  [VGND |CLK| FOOT |CLK| VGND]  [X |D1g| VGND |D0g| X_N]
  CLK, D1g and D0g are shared N/P poly lines.
  OUT ports (entering from the left): FOOT on M0, D1 on MD, D0 on TT.

Tracks (met1 y): M0 0.51 (mcon on N contacts), MD 0.95 (li stubs from N
contacts), T1 1.32 / T2 1.69 (OUT and tree D-node links, fed by li
corridors at strip breaks), TT 2.21 (over the P contacts / tree corridors).
Tree input gates get poly contacts at 1.37 / 1.91 with li pin strips from
1.205 on the routing tracks; there is no own met1 between MD and T2 over a
pin, so a router via lands at y ~1.32.  Duplicated inputs (xor) are joined
by nested poly bars above the pads (inner 1.745..1.895, outer 2.105..2.255).
"""
from .layout import Cell, LayoutError

SITES = {}
DRAW = {}

HC = 0.085            # half licon / mcon
CG = 0.155            # contact centre to gate edge
PE = 0.13             # poly past diffusion
YN0, YN1 = 0.30, 0.72     # N strip (W=0.42)
YP1 = 2.42                # hvt P strip top
YCN, YCP = 0.51, 2.21     # contact centres
YKC = 1.68            # keeper polycont centre (0.235 below its 2.00 pdiff edge)
M0, MD = 0.51, 0.95   # met1 tracks over the N strips
TT = 2.21
PLO, PHI = 1.37, 1.91     # tree input polycont levels
PIN_Y = (1.205, 2.30)     # tree pin strips
SITE = 0.46


# --------------------------------------------------------------- helpers
def row(c: Cell, kind, x0, items, ytop=None, yc=None):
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
        ycc = yc if yc is not None else (YCN if isn else YCP)
        c.sq(cont, xc, ycc, HC)
        c.li(xc - HC, ycc - HC - 0.08, xc + HC, ycc + HC + 0.08)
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




def track_near(c: Cell, x):
    g = c.t["routing_grid"]
    return g["x_offset"] + round((x - g["x_offset"]) / g["x_pitch"]) * g["x_pitch"]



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


def tree_pad(c: Cell, net, xg, level, pin=True, strip=PIN_Y, off=0.0):
    """Input gate: poly from the N gate up to a polycont at level (PLO/PHI)
    (pad shifted by off), li pin strip over the polycont, widened to the
    nearest routing track."""
    y = PLO if level == "lo" else PHI
    c.vpoly(xg, YN1, y)
    xg += off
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
def svt_top(c: Cell):
    """Highest top edge of a pfet_01v8 strip: hvtp.4 below the HVTP top strip."""
    b = c.t["implants"]
    return round(b["hvtp"][1] - b["hvtp_top_strip"] - c.r["hvtp_to_pfet"], 3)


def rot_pfet(c: Cell, xd, wp, side):
    """pfet_01v8 drawn with a horizontal gate (top at svt_top): diffusion
    x in [xd, xd+wp], gate y [ys-0.15, ys]; lower contact (drain, output) and
    upper contact (source, VPWR stub to the rail).  side: which end of the
    gate bar reaches past the diffusion to meet the input line ('l'/'r')."""
    ys = svt_top(c)
    g0, g1 = ys - .15, ys
    ylo, yhi = g0 - .06 - HC, g1 + .06 + HC           # contact centres
    c.paint("pdiff", xd, ylo - HC - .06, xd + wp, yhi + HC + .06)
    c.paint("pfet", xd, g0, xd + wp, g1)
    if side == "r":
        c.paint("poly", xd - PE, g0, xd + wp + .225, g1)
    else:
        c.paint("poly", xd - .225, g0, xd + wp + PE, g1)
    xc = xd + wp / 2
    c.sq("pdiffc", xc, ylo, HC)
    c.sq("pdiffc", xc, yhi, HC)
    c.li(xc - HC, ylo - HC - .08, xc + HC, ylo + HC + .08)           # drain pad (vertical)
    c.li(xc - HC - .08, yhi - HC, xc + HC + .08, yhi + HC)           # source pad (horizontal)
    c.li(xc - HC, yhi - HC, xc + HC, c.h)                            # VPWR stub
    return xc, ylo


def out_block(c: Cell, p):
    """Precharge, output inverters and keepers; p = precharge D1 contact.

    P  [D1 |CLK| VPWR |CLK| D0]  pfet_01v8 (top <= svt_top), the two output
       pfet_01v8 drawn rotated over the N inverter, then (HVTP clear)
       [D1 |Kx| VPWR |Kxn| D0] pfet_01v8_hvt.
    N  [VGND |CLK| FOOT |CLK| VGND]   [X |D1g| VGND |D0g| X_N]
    Tracks: M0 FOOT (tree) and X (-> Kx); MD D1; T1 D0g -> keeper D0;
    T2 X_N -> Kxn; TT D0 (tree, precharge, keeper)."""
    ys = svt_top(c)
    ycs = ys - .21                        # precharge contact centre (W 0.42 strip)
    wp = .64
    n0 = p + 1.895
    k = n0 + 1.895
    n3 = (.42, .15)
    nf = row(c, "n", p, ["VGND", ("CLK",) + n3, "FOOT", ("CLK",) + n3, "VGND"])
    ni = row(c, "n", n0, ["X", ("D1",) + n3, "VGND", ("D0",) + n3, "X_N"])
    pp = row(c, "p", p, ["D1", ("CLK",) + n3, "VPWR", ("CLK",) + n3, "D0"], ytop=ys, yc=ycs)
    pk = row(c, "phvt", k, ["D1", ("X", .42, .50), "VPWR", ("X_N", .42, .50), "D0"])
    for r in (nf, ni):
        for net, x in r["c"]:
            if net == "VGND":
                gnd(c, x)
    c.li(p + .375, ycs, p + .545, c.h)
    pwr(c, k + .81)
    # output pfets, rotated, gate bars meeting the N input lines
    xX, yX = rot_pfet(c, n0 - .56, wp, "r")
    xN, yN = rot_pfet(c, n0 + .84, wp, "l")
    c.vpoly(n0 + .23, YN1, ys - .08)
    c.vpoly(n0 + .69, YN1, ys - .08)
    # CLK: shared N/P lines, poly bar, polycont, pin strip
    for x in (p + .23, p + .69):
        c.vpoly(x, YN1, ys - .42)
    poly(c, p + .155, 1.065, p + .765, 1.335)
    c.sq("polycont", p + .46, 1.20, HC)
    xt = track_near(c, p + .46)
    x1, x2 = max(min(p + .375, xt - HC), p + .255), min(max(p + .545, xt + HC), p + .665)
    c.li(x1, 1.035, x2, 1.435)
    c.pin("CLK", x1, 1.035, x2, 1.435)
    # FOOT on M0
    mc(c, p + .46, M0)
    # D1 on MD: precharge D1 stub, D1g polycont, keeper D1 stub
    vl(c, p, MD - HC, ycs)
    mc(c, p, MD)
    pc(c, n0 + .21, 1.01, lio="v")
    mc(c, n0 + .21, MD)
    vl(c, k, MD - HC, YCP)
    mc(c, k, MD)
    hm(c, MD, p, k)
    # D0: TT on the precharge and keeper D0 contacts; D0g on T1 to the keeper
    yt1 = 1.32
    vl(c, p + .92, ycs, TT + HC)
    mc(c, p + .92, TT)
    pc(c, n0 + .69, 1.01, lio="v")
    vl(c, n0 + .69, 1.01, yt1 + HC)
    mc(c, n0 + .69, yt1)
    vl(c, k + 1.62, yt1 - HC, YCP)
    mc(c, k + 1.62, yt1)
    mc(c, k + 1.62, TT)
    hm(c, TT, p + .92, k + 1.62)
    hm(c, yt1, n0 + .69, k + 1.62)
    # X: li column N contact -> rotated pfet drain; M0 to the keeper gate
    c.li(n0 - .225, YCN - .165, n0 - .055, yX + .165)
    mc(c, n0, M0)
    pc(c, k + .405, YKC, lio=None)
    poly(c, k + .27, YKC - .165, k + .54, YP1 - .42 - PE + .01)
    c.li(k + .32, M0 - HC, k + .49, YKC + HC + .08)
    mc(c, k + .405, M0)
    hm(c, M0, n0, k + .405)
    c.pin("X", n0 - .225, 1.1, n0 - .055, 1.6, "output")
    # X_N: li column N contact -> rotated pfet drain; T2 to the keeper gate
    yt2 = 1.69
    c.li(n0 + .955, YCN - .165, n0 + 1.125, yN + .165)
    mc(c, n0 + 1.04, yt2)
    pc(c, k + 1.215, YKC, lio="v")
    poly(c, k + 1.08, YKC - .165, k + 1.35, YP1 - .42 - PE + .01)
    mc(c, k + 1.215, yt2)
    hm(c, yt2, n0 + 1.04, k + 1.215)
    c.pin("X_N", n0 + .955, 0.85, n0 + 1.125, 1.15, "output")
    return {"p": p, "n0": n0, "k": k, "foot": p + .46, "d1": p, "d0": p + .92,
            "right": k + 1.62 + HC + .06}


def out_width(p):
    return p + 1.895 + 1.895 + 1.62 + HC + .06


# --------------------------------------------------------------- and2
def dcvs_and2_1(c: Cell):
    """TREE: [D0 |A_N| FOOT |A| N1 |B_N| D0] [N1 |B| D1]"""
    c.frame()
    t = 0.51
    n3 = (.42, .15)
    c1 = row(c, "n", t, ["D0", ("A_N",) + n3, "FOOT", ("A",) + n3, "N1", ("B_N",) + n3, "D0"])
    c2 = row(c, "n", t + 1.94, ["N1", ("B",) + n3, "D1"])
    o = out_block(c, t + 2.96)
    mc(c, t + .46, M0)
    hm(c, M0, t + .46, o["foot"])
    stub_md(c, t + .92)
    stub_md(c, t + 1.94)
    hm(c, MD, t + .92, t + 1.94)
    stub_md(c, t + 2.40)
    hm(c, MD, t + 2.40, o["d1"])
    corridor_tt(c, t - .17, t)
    corridor_tt(c, t + 1.60, t + 1.38)
    hm(c, TT, t - .17, o["d0"])
    tree_pad(c, "A_N", gate_x(c1, 0), "lo")
    tree_pad(c, "A", gate_x(c1, 1), "hi")
    tree_pad(c, "B_N", gate_x(c1, 2), "lo")
    tree_pad(c, "B", gate_x(c2, 0), "hi")


SITES["dcvs_and2_1"] = sites_for(out_width(0.51 + 2.96))
DRAW["dcvs_and2_1"] = dcvs_and2_1


# --------------------------------------------------------------- mux2
YT2 = 1.69            # T2 level (tree: D-node link; OUT: X_N)


def corridor(c: Cell, xc, xcont, ytop):
    """li corridor at xc (jogged from the N contact at xcont) up to an mcon at ytop."""
    hl(c, YCN - .165, YCN + .165, min(xc, xcont) - HC, max(xc, xcont) + HC)
    vl(c, xc, YCN, ytop + HC)
    mc(c, xc, ytop)


def dcvs_mux2_1(c: Cell):
    """TREE: [D1 |A1| Q1 |A1_N| D0] [Q1 |S| FOOT |S_N| Q0] [D0 |A0_N| Q0 |A0| D1]
    Q1, FOOT on M0; Q0, D1 on MD; D1 of the first strip on T2; D0 on TT."""
    c.frame()
    t = 0.82              # strip gates within 0.1 of a routing track
    n3 = (.42, .15)
    h1 = row(c, "n", t, ["D1", ("A1",) + n3, "Q1", ("A1_N",) + n3, "D0"])
    cf = row(c, "n", t + 1.48, ["Q1", ("S",) + n3, "FOOT", ("S_N",) + n3, "Q0"])
    h0 = row(c, "n", t + 2.96, ["D0", ("A0_N",) + n3, "Q0", ("A0",) + n3, "D1"])
    o = out_block(c, t + 4.44)
    # M0: Q1, FOOT
    mc(c, t + .46, M0)
    mc(c, t + 1.48, M0)
    hm(c, M0, t + .46, t + 1.48)
    mc(c, t + 1.94, M0)
    hm(c, M0, t + 1.94, o["foot"])
    # MD: Q0, D1
    stub_md(c, t + 2.40)
    stub_md(c, t + 3.42)
    hm(c, MD, t + 2.40, t + 3.42)
    mc(c, t + 4.08, MD)                   # on the D1 corridor
    hm(c, MD, t + 4.08, o["d1"])
    # T2: D1 of the first strip to the D1 corridor before the OUT block
    corridor(c, t - .34, t, YT2)
    corridor(c, t + 4.08, t + 3.88, YT2)
    hm(c, YT2, t - .34, t + 4.08)
    # TT: D0
    corridor(c, t + 1.14, t + .92, TT)
    corridor(c, t + 2.74, t + 2.96, TT)
    hm(c, TT, t + 1.14, o["d0"])
    # pads
    tree_pad(c, "A1", gate_x(h1, 0), "lo")
    tree_pad(c, "A1_N", gate_x(h1, 1), "hi")
    tree_pad(c, "S", gate_x(cf, 0), "lo")
    tree_pad(c, "S_N", gate_x(cf, 1), "hi")
    tree_pad(c, "A0_N", gate_x(h0, 0), "lo")
    tree_pad(c, "A0", gate_x(h0, 1), "hi")


SITES["dcvs_mux2_1"] = sites_for(out_width(0.82 + 4.44))
DRAW["dcvs_mux2_1"] = dcvs_mux2_1


# --------------------------------------------------------------- xor2
YBAR_IN, YBAR_OUT = (1.745, 1.895), (2.105, 2.255)   # nested input poly bars


def dcvs_xor2_1(c: Cell):
    """TREE (mux2 plan): [D0 |A| NB1 |A_N| D1] [NB1 |B| FOOT |B_N| NB0]
    [D0 |A_N| NB0 |A| D1].  The two A_N gates (inner) and the two A gates
    (outer) are joined by nested poly bars above the pads; all pads on the
    low level inside the bars.  D1 on T2 (+MD to the OUT block), D0 on TT."""
    c.frame()
    t = 0.82
    n3 = (.42, .15)
    h1 = row(c, "n", t, ["D0", ("A",) + n3, "NB1", ("A_N",) + n3, "D1"])
    cf = row(c, "n", t + 1.48, ["NB1", ("B",) + n3, "FOOT", ("B_N",) + n3, "NB0"])
    h0 = row(c, "n", t + 2.96, ["D0", ("A_N",) + n3, "NB0", ("A",) + n3, "D1"])
    o = out_block(c, t + 4.44)
    mc(c, t + .46, M0)
    mc(c, t + 1.48, M0)
    hm(c, M0, t + .46, t + 1.48)
    mc(c, t + 1.94, M0)
    hm(c, M0, t + 1.94, o["foot"])
    stub_md(c, t + 2.40)
    stub_md(c, t + 3.42)
    hm(c, MD, t + 2.40, t + 3.42)
    corridor(c, t + 1.14, t + .92, YT2)        # D1 (strip 1 right end)
    corridor(c, t + 4.08, t + 3.88, YT2)       # D1 (strip 3 right end)
    mc(c, t + 4.08, MD)
    hm(c, MD, t + 4.08, o["d1"])
    hm(c, YT2, t + 1.14, t + 4.08)
    corridor(c, t - .34, t, TT)                # D0 (strip 1 left end)
    corridor(c, t + 2.74, t + 2.96, TT)        # D0 (strip 3 left end)
    hm(c, TT, t - .34, o["d0"])
    # input bars: A_N (inner) and A (outer)
    xa0, xan0 = gate_x(h1, 0), gate_x(h1, 1)
    xan1, xa1 = gate_x(h0, 0), gate_x(h0, 1)
    for x in (xan0, xan1):
        c.vpoly(x, YN1, YBAR_IN[1])
    for x in (xa0, xa1):
        c.vpoly(x, YN1, YBAR_OUT[1])
    poly(c, xan0 - .075, YBAR_IN[0], xan1 + .075, YBAR_IN[1])
    poly(c, xa0 - .075, YBAR_OUT[0], xa1 + .075, YBAR_OUT[1])
    # pins (low pads, offset to keep the poly pads 0.21 apart)
    tree_pad(c, "A", xa0, "lo")
    tree_pad(c, "A_N", xan0, "lo", off=.02)
    tree_pad(c, "B", gate_x(cf, 0), "lo")
    tree_pad(c, "B_N", gate_x(cf, 1), "lo", off=.02)


SITES["dcvs_xor2_1"] = sites_for(out_width(0.82 + 4.44))
DRAW["dcvs_xor2_1"] = dcvs_xor2_1


# --------------------------------------------------------------- xor3
YV1 = 0.535           # via1 centre on an M0 pad (met1 pad 0.405..0.665)


def via1_m0(c: Cell, x):
    """via1 on an M0 mcon pad; met1/met2 end enclosure along x."""
    c.sq("via1", x, YV1, 0.13)
    c.paint("metal1", x - .16, YV1 - .13, x + .16, YV1 + .13)
    c.paint("metal2", x - .16, YV1 - .13, x + .16, YV1 + .13)


def dcvs_xor3_1(c: Cell):
    """TREE: inner xor2 of B, C (as dcvs_xor2_1: P1 on T2, P0 on TT)
        [P0 |B| M1 |B_N| P1] [M1 |C| FOOT |C_N| M0] [P0 |B_N| M0 |B| P1]
    then the A level [D0 |A| P1 |A_N| D1] [D0 |A_N| P0 |A| D1]:
    P1 on MD, P0 on M0, D1 on MD, D0 on TT.  FOOT runs to the footer on a
    met2 strap (the only met2 of the library's dcvs cells)."""
    c.frame()
    t = 0.82
    n3 = (.42, .15)
    h1 = row(c, "n", t, ["P0", ("B",) + n3, "M1", ("B_N",) + n3, "P1"])
    cf = row(c, "n", t + 1.48, ["M1", ("C",) + n3, "FOOT", ("C_N",) + n3, "M0"])
    h0 = row(c, "n", t + 2.96, ["P0", ("B_N",) + n3, "M0", ("B",) + n3, "P1"])
    a = t + 3.88 + .70
    b = a + 1.48
    ha = row(c, "n", a, ["D0", ("A",) + n3, "P1", ("A_N",) + n3, "D1"])
    hb = row(c, "n", b, ["D0", ("A_N",) + n3, "P0", ("A",) + n3, "D1"])
    o = out_block(c, b + .92 + .60)           # CLK pin strip on a track
    # M1 on M0; FOOT on met2; M0 on MD
    mc(c, t + .46, M0)
    mc(c, t + 1.48, M0)
    hm(c, M0, t + .46, t + 1.48)
    mc(c, t + 1.94, M0)
    via1_m0(c, t + 1.94)
    via1_m0(c, o["foot"])
    c.paint("metal2", t + 1.94, YV1 - .13, o["foot"], YV1 + .13)
    stub_md(c, t + 2.40)
    stub_md(c, t + 3.42)
    hm(c, MD, t + 2.40, t + 3.42)
    # P1: corridors on T2, MD to the A level
    xp1 = t + 3.88 + .17
    corridor(c, t + 1.14, t + .92, YT2)
    corridor(c, xp1, t + 3.88, YT2)
    hm(c, YT2, t + 1.14, xp1)
    mc(c, xp1, MD)
    stub_md(c, a + .46)
    hm(c, MD, xp1, a + .46)
    # P0: corridors on TT, M0 from the inner P0 contact to the A level
    corridor(c, t - .34, t, TT)
    corridor(c, t + 2.74, t + 2.96, TT)
    hm(c, TT, t - .34, t + 2.74)
    mc(c, t + 2.96, M0)
    mc(c, b + .46, M0)
    hm(c, M0, t + 2.96, b + .46)
    # D1 on MD to the OUT block, D0 on TT
    stub_md(c, a + .92)
    stub_md(c, b + .92)
    hm(c, MD, a + .92, o["d1"])
    corridor(c, a - .17, a, TT)
    corridor(c, b - .22, b, TT)
    hm(c, TT, a - .17, o["d0"])
    # input bars: B_N inner / B outer, A_N inner / A outer
    for (x0, x1), (y0, y1) in (((gate_x(h1, 1), gate_x(h0, 0)), YBAR_IN),
                               ((gate_x(h1, 0), gate_x(h0, 1)), YBAR_OUT),
                               ((gate_x(ha, 1), gate_x(hb, 0)), YBAR_IN),
                               ((gate_x(ha, 0), gate_x(hb, 1)), YBAR_OUT)):
        c.vpoly(x0, YN1, y1)
        c.vpoly(x1, YN1, y1)
        poly(c, x0 - .075, y0, x1 + .075, y1)
    tree_pad(c, "B", gate_x(h1, 0), "lo")
    tree_pad(c, "B_N", gate_x(h1, 1), "lo", off=.02)
    tree_pad(c, "C", gate_x(cf, 0), "lo")
    tree_pad(c, "C_N", gate_x(cf, 1), "lo", off=.02)
    tree_pad(c, "A", gate_x(ha, 0), "lo")
    tree_pad(c, "A_N", gate_x(ha, 1), "lo", off=.02)


SITES["dcvs_xor3_1"] = sites_for(out_width(0.82 + 3.88 + .70 + 1.48 + .92 + .60))
DRAW["dcvs_xor3_1"] = dcvs_xor3_1
