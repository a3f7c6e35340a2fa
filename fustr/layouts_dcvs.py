"""Layouts: dcvs cells (see fustr/layouts.py for the row plan).

Every dcvs cell = the OUT block (out_block(), origin P = x of the X_N
pfet contact) + TREE strips.  All pfets are pfet_01v8_hvt except the two
precharge pfets (pfet_01v8), which sit low (top 1.98: hvtp.4 below the HVTP
top strip of Cell._hvtp_hints) in the middle of the one P chain, with the
hvt keeper gates exactly hvt_gate_space (0.54) away:

  P  [X_N |D0o| VPWR |K0 X_N| D0 |P0| VPWR |P1| D1 |K1 X| VPWR |D1o| X]
     out pfets (W .64) and keepers top 2.42; the D0/D1 contacts sit at
     precharge height and reach the keeper drains through diffusion columns
     (poly.4 clear of the precharge / keeper gate ends).
  N  [VGND |D0i| X_N]  [TL |gL| FOOT |CLK| VGND |CLK| FOOT |gR| TR]  [X |D1i| VGND]
     D0i/D0o, CLK and D1i/D1o are straight N-P poly lines; gL/gR are the two
     tree devices on FOOT, TL/TR their tree nodes.

OUT wiring: X_N and X are li columns (N side up, P side down) joined by a
li link at y 1.595..1.765 that also takes the keeper gate pad (polycont
0.235 below the keeper diff, licon.9 + psdm.5a).  D0 poly pad at the left
end (li jumper to the tree's last D0 contact, or a corridor), D1 poly pad at
the right end (MD).  Met1 tracks (y): M0 0.51 (mcon on N contacts: TL |
FOOT | TR), MD 0.93 (D1 across: D1 pad, D1 precharge contact through a li
column), T2 1.71 (free in the block: used to bring a tree node back to TR
through a corridor right of the block), TT 2.21 (D0: corridor left of the
block, D0 precharge contact).  No own met1 anywhere between MD and T2, so
every pin lets a router via land at y ~1.32.

Pins: li, each covering a routing track (0.23 + k 0.46, widened where
needed).  OUT inputs gL, gR, CLK have poly pads at y 1.20 under li pins
(joint track choice, pin_row()); the outputs are pinned on the N-side li
columns.  Tree inputs: pads at 1.37 / 1.91 with li pin strips from 1.205;
duplicated inputs (xor) are joined by a poly bar above the pads or, where
two inputs interleave in one strip, by a li link between pads at pin
height.  Side edges keep half-spacing margins (diff 0.135, li 0.085, met1
0.07, poly contacts' NPC 0.27 - Cell._npc_check).  xor3 has one met2 strap
(M1, tree -> TL); no other met2.
"""
from .layout import Cell, LayoutError

SITES = {}
DRAW = {}

HC = 0.085            # half licon / mcon
E = 0.125             # contact centre to strip end (licon.5a 0.04; 0.125 in y)
PE = 0.13             # poly past diffusion
YN0, YN1 = 0.30, 0.72     # N strips (W=0.42)
YCN = 0.51
YP1 = 2.42                # hvt P top
YCP = 2.21                # hvt P contact centre
YQ0, YQ1, YCQ = 1.56, 1.98, 1.77   # precharge strip (pfet_01v8, top <= 1.98)
M0, MD, T1, T2, TT = 0.51, 0.93, 1.32, 1.71, 2.21
YPAD = 1.20           # OUT input pads
YKP = 1.68            # keeper gate pads (licon.9+psdm.5a 0.235 below the keeper diff)
YL0, YL1 = 1.595, 1.765   # X/X_N li links
PLO, PHI = 1.37, 1.91     # tree pad levels
PIN_Y = (1.205, 2.30)     # tree pin strips
YBAR_IN, YBAR_OUT = (1.745, 1.895), (2.105, 2.255)   # nested input poly bars
SITE = 0.46
XTRK0, XPITCH = 0.23, 0.46


# --------------------------------------------------------------- helpers
def nstrip(c: Cell, x0, items):
    """N strip at 0.46 pitch: items alternate contact / gate net names.
    Returns (contact xs, gate xs)."""
    xs = [x0 + 0.23 * i for i in range(len(items))]
    c.paint("ndiff", xs[0] - E, YN0, xs[-1] + E, YN1)
    cx, gx = [], []
    for i, x in enumerate(xs):
        if i % 2 == 0:
            c.sq("ndiffc", x, YCN, HC)
            c.li(x - HC, YCN - HC - .08, x + HC, YCN + HC + .08)
            cx.append(x)
        else:
            c.paint("nfet", x - .075, YN0, x + .075, YN1)
            c.paint("poly", x - .075, YN0 - PE, x + .075, YN1 + PE)
            gx.append(x)
    return cx, gx


def pc(c: Cell, x, y, lio="v", po="v"):
    """Polycont at (x, y); poly pad 'v' (long in y) or 'h'; li pad
    'v'/'h' or None."""
    if po == "v":
        c.paint("poly", x - HC - .05, y - HC - .08, x + HC + .05, y + HC + .08)
    else:
        c.paint("poly", x - HC - .08, y - HC - .05, x + HC + .08, y + HC + .05)
    c.sq("polycont", x, y, HC)
    if lio == "v":
        c.li(x - HC, y - HC - .08, x + HC, y + HC + .08)
    elif lio == "h":
        c.li(x - HC - .08, y - HC, x + HC + .08, y + HC)


def mc(c: Cell, x, y):
    c.mcon(x, y, m1=True, horizontal=True)


def vl(c: Cell, x, y1, y2):
    c.li(x - HC, min(y1, y2), x + HC, max(y1, y2))


def hm(c: Cell, y, x1, x2):
    """met1 track at y between mcon centres x1, x2."""
    c.paint("metal1", min(x1, x2) - HC - .06, y - .115, max(x1, x2) + HC + .06, y + .115)


def poly(c: Cell, x1, y1, x2, y2):
    c.paint("poly", x1, y1, x2, y2)


def gnd(c: Cell, x):
    c.li(x - HC, 0, x + HC, YCN)


def stub_md(c: Cell, x):
    vl(c, x, YCN, MD + HC)
    mc(c, x, MD)


def tracks(c: Cell):
    return [XTRK0 + XPITCH * k for k in range(int(c.w / XPITCH) + 1)]


def _spans(c, x1, x2, lo, hi):
    """Candidate li spans covering a routing track: (a, b) inside [lo, hi]."""
    out = []
    for t in tracks(c):
        a, b = min(x1, t - HC), max(x2, t + HC)
        if a >= lo - 1e-9 and b <= hi + 1e-9:
            out.append((round((b - a) - (x2 - x1), 4), a, b))
    return sorted(out)


def pin_li(c: Cell, net, x1, x2, y1, y2, lo, hi, direction="input"):
    """li pin over [x1, x2] x [y1, y2], widened to cover the nearest routing
    track (t -/+ 0.085) that stays inside [lo, hi]."""
    sp = _spans(c, x1, x2, lo, hi)
    if not sp:
        raise LayoutError(f"{c.name}: pin {net}: no routing track inside {lo:.3f}..{hi:.3f}")
    _, a, b = sp[0]
    if abs(y1 - PIN_Y[0]) < 1e-9 and abs(y2 - y1 - .40) < 1e-9:
        # tree strip pins: the wide part centred on T1 (the via row clear of
        # MD and T2), at least 0.04 past the strip each side where room allows
        y1, y2 = 2 * T1 - 1.425, 1.425
        if b - a < 0.33 - 1e-9:
            a, b = min(a, max(lo, x1 - .04)), max(b, min(hi, x2 + .04))
    c.li(a, y1, b, y2)
    c.pin(net, a, y1, b, y2, direction)


def pin_row(c: Cell, pins, y1, y2, gap=0.17):
    """Pins side by side at the same height: [(net, x1, x2, lo, hi, dir)],
    left to right; choose one track each so that the widened li stay
    0.17 apart."""
    import itertools
    cands = [_spans(c, p[1], p[2], p[3], p[4])[:3] for p in pins]
    for p, cd in zip(pins, cands):
        if not cd:
            raise LayoutError(f"{c.name}: pin {p[0]}: no routing track inside {p[3]:.3f}..{p[4]:.3f}")
    best = None
    for combo in itertools.product(*cands):
        if all(combo[i + 1][1] - combo[i][2] >= gap - 1e-9 for i in range(len(combo) - 1)):
            cost = sum(k[0] for k in combo)
            if best is None or cost < best[0]:
                best = (cost, combo)
    if best is None:
        raise LayoutError(f"{c.name}: pins {[p[0] for p in pins]}: no track assignment")
    spans = [[k[1], k[2]] for k in best[1]]
    # a pin no wider than its pad gets 0.08 more each side where room allows:
    # the wide part is then its own maximal rectangle (centred at the via row)
    for i, p in enumerate(pins):
        a, b = spans[i]
        if b - a < 0.33 - 1e-9:
            na = max(p[3], a - .08, spans[i - 1][1] + gap if i else -1e9)
            nb = min(p[4], b + .08, spans[i + 1][0] - gap if i + 1 < len(pins) else 1e9)
            spans[i] = [min(a, round(na, 3)), max(b, round(nb, 3))]
    for p, (a, b) in zip(pins, spans):
        c.li(a, y1, b, y2)
        c.pin(p[0], a, y1, b, y2, p[5])


def tree_pad(c: Cell, net, xg, level, pin=True, off=0.0, lo=None, hi=None):
    """Tree input gate: poly from the N gate to a polycont at PLO/PHI (pad
    shifted by off), li strip PIN_Y over it; the pin is widened (at the
    bottom of the strip) to the nearest track inside [lo, hi]."""
    y = PLO if level == "lo" else PHI
    c.vpoly(xg, YN1, y)
    xg += off
    pc(c, xg, y, lio=None)
    if not pin:
        c.li(xg - HC, y - HC - .08, xg + HC, y + HC + .08)
        return
    c.li(xg - HC, PIN_Y[0], xg + HC, PIN_Y[1])
    pin_li(c, net, xg - HC, xg + HC, PIN_Y[0], PIN_Y[0] + .40,
           xg - HC if lo is None else lo, xg + HC if hi is None else hi)


# --------------------------------------------------------------- OUT block
def out_block(c: Cell, P, gl, gr):
    """gl, gr: (gate net, tree node net) of the FOOT devices beside the
    footer.  Returns key x positions."""
    X = lambda d: P + d
    # ---- N
    nstrip(c, X(0), ["VGND", "D0", "X_N"])
    fc, fg = nstrip(c, X(1.06), [gl[1], gl[0], "FOOT", "CLK", "VGND", "CLK", "FOOT", gr[0], gr[1]])
    nstrip(c, X(3.50), ["X", "D1", "VGND"])
    for x in (0, 1.98, 3.96):
        gnd(c, X(x))
    # ---- P chain
    c.paint("pdiff", X(-E), 1.78, X(0.555), YP1)          # X_N, D0o, VPWR (W .64 part)
    c.paint("pdiff", X(0.555), 2.00, X(1.525), YP1)       # VPWR, K0, D0 keeper drain
    c.paint("pdiff", X(1.275), YQ0, X(1.525), 2.00)       # D0 column
    c.paint("pdiff", X(1.275), YQ0, X(2.55), YQ1)         # precharge D0 P0 VPWR P1 D1
    c.paint("pdiff", X(2.36), YQ1, X(2.55), 2.00)         # D1 column
    c.paint("pdiff", X(2.36), 2.00, X(3.405), YP1)        # D1 keeper drain, K1, VPWR
    c.paint("pdiff", X(3.405), 1.78, X(3.96 + E), YP1)    # VPWR, D1o, X (W .64 part)
    for x1, x2 in ((0.155, 0.305), (3.655, 3.805)):
        c.paint("pfethvt", X(x1), 1.78, X(x2), YP1)
        poly(c, X(x1), YN0 - PE, X(x2), YP1 + PE)         # D0 / D1 line, N to P
    for x1, x2 in ((0.635, 1.135), (2.825, 3.325)):
        c.paint("pfethvt", X(x1), 2.00, X(x2), YP1)
        poly(c, X(x1), YKP - HC - .05, X(x2), YP1 + PE)
    for x1, x2 in ((1.675, 1.825), (2.135, 2.285)):
        c.paint("pfet", X(x1), YQ0, X(x2), YQ1)
        poly(c, X(x1), YN0 - PE, X(x2), YQ1 + PE)          # CLK lines
    for x in (0, 0.46, 3.50, 3.96):
        c.sq("pdiffc", X(x), YCP, HC)
        c.li(X(x) - HC, YCP - HC - .08, X(x) + HC, YCP + HC + .08)
    for x in (1.40, 1.98, 2.425):
        c.sq("pdiffc", X(x), YCQ, HC)
        c.li(X(x) - HC, YCQ - HC - .08, X(x) + HC, YCQ + HC + .08)
    for x in (0.46, 3.50):
        vl(c, X(x), YCP, c.h)
    vl(c, X(1.98), YCQ, c.h)
    # ---- keeper pads and X / X_N links
    for xk, xn, xp in ((0.875, 0.46, 0.0), (3.085, 3.50, 3.96)):
        pc(c, X(xk), YKP, lio=None, po="h")
        vl(c, X(xn), YCN, YL1)                        # N side output column
        vl(c, X(xp), YL0, YCP)                        # P side output column
        c.li(min(X(xk) - HC - .08, X(xp) - HC), YL0, max(X(xk) + HC + .08, X(xp) + HC), YL1)
    # ---- D0 pad (left end), D1 pad (right end, MD)
    pc(c, X(0.10), 1.10, lio=None)
    c.li(X(0.10) - HC, 0.845, X(0.10) + HC, 1.265)
    pc(c, X(3.93), 1.10, lio=None)
    poly(c, X(3.73), 0.935, X(3.93), 1.265)
    c.li(X(3.93) - HC, 0.845, X(3.93) + HC, 1.265)
    mc(c, X(3.93), MD)
    # ---- D0 precharge contact -> TT; D1 precharge contact -> MD
    vl(c, X(1.40), YCQ, TT + HC)
    mc(c, X(1.40), TT)
    vl(c, X(2.425), MD - HC, YCQ)
    mc(c, X(2.425), MD)
    # ---- FOOT on M0 (middle), TL / TR mcons
    for x in (1.06, 1.52, 2.44, 2.90):
        mc(c, X(x), M0)
    hm(c, M0, X(1.52), X(2.44))
    # ---- input pads: gL, CLK (bar between the CLK lines), gR (moved right)
    c.vpoly(X(1.29), YN1, YPAD)
    c.vpoly(X(2.67), YN1, YPAD)
    pc(c, X(1.29), YPAD, lio=None, po="h")
    poly(c, X(1.675), YPAD - .135, X(2.285), YPAD + .135)
    c.sq("polycont", X(1.98), YPAD, HC)
    poly(c, X(2.595), YPAD - .135, X(2.85), YPAD + .135)
    pc(c, X(2.85), YPAD, lio=None, po="h")
    for x in (1.29, 1.98, 2.85):
        c.li(X(x) - HC, YPAD - HC - .08, X(x) + HC, 1.425)
    pin_row(c, [("X_N", X(0.375), X(0.545), X(0.185) + .17, X(2.0), "output"),
                (gl[0], X(1.205), X(1.375), X(0.0), X(3.0), "input"),
                ("CLK", X(1.895), X(2.065), X(0.0), X(2.34) - .17, "input"),
                (gr[0], X(2.765), X(2.935), X(2.51) + .17, X(4.0), "input"),
                ("X", X(3.415), X(3.585), X(0.0), X(3.845) - .17, "output")],
            2 * T1 - 1.425, 1.425)      # centred on T1: the one via row clear of MD and T2
    return {"P": P, "tl": X(1.06), "tr": X(2.90), "d0pad": X(0.10), "d1pad": X(3.93),
            "d0c": X(1.40), "d1c": X(2.425), "right": X(3.96 + E)}


def d0_left(c: Cell, P, xcont):
    """D0: li jumper from the D0 pad to the tree's D0 contact at xcont
    (the last tree contact, <= P-0.52) and corridor at P-0.37 to TT."""
    c.li(xcont - HC, 0.845, P + 0.185, 1.015)
    vl(c, xcont, YCN, 1.015)
    xk = P - 0.37
    vl(c, xk, 0.845, TT + HC)
    mc(c, xk, TT)
    hm(c, TT, xk, P + 1.40)


XR = 4.30              # return column right of the OUT block (0.17 from the X li)


def right_column(c: Cell, P, ytop, xfrom):
    """li column at P + XR from M0 up to ytop, vertical mcon pads (met1
    0.115 beside the mcon: half met1 spacing to the cell edge), met1 M0
    from xfrom (an mcon centre) and the ytop track ending on the pad."""
    xk = P + XR
    ym0, ytp = M0 + .03, {TT: TT - .03}.get(ytop, ytop)   # pads clear of the rails
    vl(c, xk, M0, ytp + HC)
    for y in (ym0, ytp):
        c.mcon(xk, y, m1=True, horizontal=False)
    c.paint("metal1", xfrom - HC - .06, M0 - .115, xk + .115, M0 + .115)
    return xk


def sites_for(right):
    import math
    return int(math.ceil((right + 0.135) / SITE - 1e-9))


# --------------------------------------------------------------- and2
AND2_P = 1.90


def dcvs_and2_1(c: Cell):
    """TREE [D1 |B| N1 |B_N| D0] left; OUT with gL = A (N1), gR = A_N (D0).
    N1 on M0 (tree -> TL), D1 on MD, D0: TR on M0 to a column right of the
    OUT block, up to TT."""
    c.frame()
    P = AND2_P
    o = out_block(c, P, ("A", "N1"), ("A_N", "D0"))
    t = P - 1.44
    cx, gx = nstrip(c, t, ["D1", "B", "N1", "B_N", "D0"])
    stub_md(c, cx[0])
    hm(c, MD, cx[0], o["d1pad"])
    mc(c, cx[1], M0)
    hm(c, M0, cx[1], o["tl"])
    d0_left(c, P, cx[2])
    tree_pad(c, "B", gx[0], "lo", lo=cx[0] - 0.30, hi=gx[1] - .085 - .17)
    tree_pad(c, "B_N", gx[1], "hi", lo=gx[0] + .085 + .17, hi=P - .455 - .17)
    # TR (D0) -> column right of the block -> TT
    xk = right_column(c, P, TT, o["tr"])
    c.paint("metal1", o["d0c"] - HC - .06, TT - .115, xk + .115, TT + .115)


SITES["dcvs_and2_1"] = sites_for(AND2_P + XR + HC + .085 - .135)
DRAW["dcvs_and2_1"] = dcvs_and2_1


# --------------------------------------------------------------- mux2
MUX2_P = 1.90


def dcvs_mux2_1(c: Cell):
    """TREE [D1 |A1| Q1 |A1_N| D0] | OUT (gL = S: Q1, gR = S_N: Q0) |
    [D0 |A0_N| Q0 |A0| D1].  Q1, Q0 on M0, D1 on MD, D0 on TT."""
    c.frame()
    P = MUX2_P
    o = out_block(c, P, ("S", "Q1"), ("S_N", "Q0"))
    t = P - 1.44
    cx, gx = nstrip(c, t, ["D1", "A1", "Q1", "A1_N", "D0"])
    stub_md(c, cx[0])
    mc(c, cx[1], M0)
    hm(c, M0, cx[1], o["tl"])
    d0_left(c, P, cx[2])
    tree_pad(c, "A1", gx[0], "lo", lo=cx[0] - 0.30, hi=gx[1] - .085 - .17)
    tree_pad(c, "A1_N", gx[1], "hi", lo=gx[0] + .085 + .17, hi=P - .455 - .17)
    r = P + 4.54
    rx, rg = nstrip(c, r, ["D0", "A0_N", "Q0", "A0", "D1"])
    xk = P + 4.33                      # D0 corridor
    c.li(xk - HC, YCN - HC - .08, rx[0], YCN + HC + .08)
    vl(c, xk, YCN, TT + HC)
    mc(c, xk, TT)
    hm(c, TT, o["d0c"], xk)
    mc(c, rx[1], M0)
    hm(c, M0, o["tr"], rx[1])
    stub_md(c, rx[2])
    hm(c, MD, cx[0], rx[2])
    tree_pad(c, "A0_N", rg[0], "lo", lo=xk + HC + .17, hi=rg[1] - .085 - .17)
    tree_pad(c, "A0", rg[1], "hi", lo=rg[0] + .085 + .17, hi=c.w - .085)


SITES["dcvs_mux2_1"] = sites_for(MUX2_P + 4.54 + 0.92 + E)
DRAW["dcvs_mux2_1"] = dcvs_mux2_1


# --------------------------------------------------------------- xor2
XOR2_B = 0.92


def link_pads(c: Cell, xs, y=PLO):
    """Polycont pads on gates joined by a li link at the pin height."""
    for x in xs:
        pc(c, x, y, lio="v")
    c.li(min(xs) - HC, PIN_Y[0], max(xs) + HC, 1.435)


def dcvs_xor2_1(c: Cell):
    """TREE [D0 |A_N| NB0 |A| D1 |A_N| NB1 |A| D0] | OUT (gL = B: NB1,
    gR = B_N: NB0).  A_N: poly bar (gates 1, 3), pin on gate 1; A: pads on
    gates 2, 4 joined by a li link, pin on gate 4.  NB1 on M0 to TL; NB0 on
    M0 to a corridor at the left edge, T2 across, down right of the block to
    M0 and TR; D1 on MD; D0 on TT (left-edge corridor, OUT left corridor)."""
    c.frame()
    b = XOR2_B
    P = b + 2.36
    o = out_block(c, P, ("B", "NB1"), ("B_N", "NB0"))
    x, g = nstrip(c, b, ["D0", "A_N", "NB0", "A", "D1", "A_N", "NB1", "A", "D0"])
    stub_md(c, x[2])
    hm(c, MD, x[2], o["d1pad"])
    mc(c, x[3], M0)
    hm(c, M0, x[3], o["tl"])
    d0_left(c, P, x[4])
    # D0 (left end) -> corridor -> TT
    xd = b - .17
    c.li(xd - HC, YCN - HC - .08, x[0], YCN + HC + .08)
    vl(c, xd, YCN, TT + HC)
    mc(c, xd, TT)
    hm(c, TT, xd, P - 0.37)
    # NB0: M0 to the left-edge corridor, T2 across, right of the block, M0, TR
    xn = b - .51
    mc(c, x[1], M0)
    mc(c, xn, M0)
    hm(c, M0, xn, x[1])
    vl(c, xn, M0, T2 + HC)
    mc(c, xn, T2)
    xk = right_column(c, P, T2, o["tr"])
    c.paint("metal1", xn - HC - .06, T2 - .115, xk + .115, T2 + .115)
    # inputs
    for xx in (g[0], g[2]):
        c.vpoly(xx, YN1, YBAR_IN[1])
    poly(c, g[0] - .075, YBAR_IN[0], g[2] + .075, YBAR_IN[1])
    pc(c, g[0], PLO, lio=None)
    c.li(g[0] - HC, PIN_Y[0], g[0] + HC, PIN_Y[1])
    pin_li(c, "A_N", g[0] - HC, g[0] + HC, PIN_Y[0], PIN_Y[0] + .40, xd + HC + .17, g[1] + .02 - HC - .17)
    for xx in (g[1], g[3]):
        c.vpoly(xx, YN1, PLO)
    link_pads(c, [g[1] + .02, g[3]])
    c.li(g[3] - HC, PIN_Y[0], g[3] + HC, PIN_Y[1] - .40)
    pin_li(c, "A", g[3] - HC, g[3] + HC, PIN_Y[0], PIN_Y[0] + .40, g[1] + .02 - HC, P - .455 - .17)


SITES["dcvs_xor2_1"] = sites_for(XOR2_B + 2.36 + XR + HC + .085 - .135)
DRAW["dcvs_xor2_1"] = dcvs_xor2_1


# --------------------------------------------------------------- xor3
XOR3_L = 0.39
YV1 = 0.535           # via1 centre on an M0 pad (met1 pad 0.405..0.665)


def via1_m0(c: Cell, x):
    c.sq("via1", x, YV1, 0.13)
    c.paint("metal1", x - .16, YV1 - .13, x + .16, YV1 + .13)
    c.paint("metal2", x - .16, YV1 - .13, x + .16, YV1 + .13)


def dcvs_xor3_1(c: Cell):
    """TREE L [M0 |B_N| P0 |B| M1 |B_N| P1 |B| M0]   (B_N: poly bar, B: li link)
         R [D0 |A_N| P0 |A| D1 |A_N| P1 |A| D0]   (A: poly bar, A_N: li link)
    | OUT (gL = C: M1, gR = C_N: M0).
    P1 on M0 and P0 on MD (mid to mid); M0 from both L ends to T2 (left-edge
    corridor, corridor between the strips), across, down right of the block
    to M0 and TR; D1 on MD; D0 on TT (corridor between the strips, OUT left
    corridor); M1 on a met2 strap (L mid -> TL), the only met2 of the
    library's dcvs cells."""
    c.frame()
    L = XOR3_L
    R = L + 2.40
    P = R + 2.36
    o = out_block(c, P, ("C", "M1"), ("C_N", "M0"))
    lx, lg = nstrip(c, L, ["M0", "B_N", "P0", "B", "M1", "B_N", "P1", "B", "M0"])
    rx, rg = nstrip(c, R, ["D0", "A_N", "P0", "A", "D1", "A_N", "P1", "A", "D0"])
    # P1: M0 mid to mid; P0: MD mid to mid; D1: MD to the OUT block
    mc(c, lx[3], M0)
    mc(c, rx[3], M0)
    hm(c, M0, lx[3], rx[3])
    stub_md(c, lx[1])
    stub_md(c, rx[1])
    hm(c, MD, lx[1], rx[1])
    stub_md(c, rx[2])
    hm(c, MD, rx[2], o["d1pad"])
    # M1: met2 strap from the L mid to TL
    mc(c, lx[2], M0)
    via1_m0(c, lx[2])
    via1_m0(c, o["tl"])
    c.paint("metal2", lx[2], YV1 - .13, o["tl"], YV1 + .13)
    # M0: corridors at the left edge and right of L, T2 across, TR
    xf = L - .17
    xa = L + 1.95
    c.li(xf - HC, YCN - HC - .08, lx[0], YCN + HC + .08)
    c.li(lx[4], YCN - HC - .08, xa + HC, YCN + HC + .08)
    for x in (xf, xa):
        vl(c, x, YCN, T2 + HC)
    c.mcon(xf, T2, m1=True, horizontal=False)
    mc(c, xa, T2)
    xk = right_column(c, P, T2, o["tr"])
    c.paint("metal1", xf - .115, T2 - .115, xk + .115, T2 + .115)
    # D0: corridor left of R to TT, OUT left corridor (jumper from the D0 pad)
    xb = L + 2.29
    c.li(xb - HC, YCN - HC - .08, rx[0], YCN + HC + .08)
    vl(c, xb, YCN, TT + HC)
    mc(c, xb, TT)
    hm(c, TT, xb, P - 0.37)
    d0_left(c, P, rx[4])
    # inputs.  L: B_N bar (gates 1, 3), pin on gate 1; B pads on gates 2, 4
    # joined by a li link, pin on gate 2.  R: A_N pads on gates 1, 3 joined
    # by a li link, pin on gate 3; A bar (gates 2, 4) with its pad (hi) and
    # pin on gate 4.
    for x in (lg[0], lg[2]):
        c.vpoly(x, YN1, YBAR_IN[1])
    poly(c, lg[0] - .075, YBAR_IN[0], lg[2] + .075, YBAR_IN[1])
    pc(c, lg[0], PLO, lio=None)
    c.li(lg[0] - HC, PIN_Y[0], lg[0] + HC, PIN_Y[1])
    pin_li(c, "B_N", lg[0] - HC, lg[0] + HC, PIN_Y[0], PIN_Y[0] + .40, xf + HC + .17, lg[1] + .02 - HC - .17)
    for x in (lg[1], lg[3]):
        c.vpoly(x, YN1, PLO)
    link_pads(c, [lg[1] + .02, lg[3]])
    pin_li(c, "B", lg[1] + .02 - HC, lg[1] + .02 + HC, PIN_Y[0], 1.435,
           lg[0] + HC + .17, lg[3] + HC)
    for x in (rg[0], rg[2]):
        c.vpoly(x, YN1, PLO)
    link_pads(c, [rg[0], rg[2]])
    pin_li(c, "A_N", rg[2] - HC, rg[2] + HC, PIN_Y[0], 1.435, rg[0] - HC, rg[3] - HC - .17)
    for x in (rg[1], rg[3]):
        c.vpoly(x, YN1, YBAR_OUT[1])
    poly(c, rg[1] - .075, YBAR_OUT[0], rg[3] + .075, YBAR_OUT[1])
    pc(c, rg[3], PHI, lio=None)
    poly(c, rg[3] - HC - .05, PHI, rg[3] + HC + .05, YBAR_OUT[1])   # pad merged with the bar
    c.li(rg[3] - HC, PIN_Y[0], rg[3] + HC, PHI + HC + .08)
    pin_li(c, "A", rg[3] - HC, rg[3] + HC, PIN_Y[0], PIN_Y[0] + .40, rg[2] + HC + .17, P - .455 - .17)


SITES["dcvs_xor3_1"] = sites_for(XOR3_L + 2.40 + 2.36 + XR + HC + .085 - .135)
DRAW["dcvs_xor3_1"] = dcvs_xor3_1
