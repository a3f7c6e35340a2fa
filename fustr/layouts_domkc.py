"""Layouts: footed domino OR cells with a keeper-controlling network (KCN).

Left part as fustr/layouts_domino.py dom_or (eval strip, footer, precharge,
foot track at y=0.51, dynamic-node track at y=0.95).  Right of the output
inverter the KCN block (columns on the 0.46 pitch except where noted):

  P:  VPWR MPO X  MPTG(CLKB)  K  MPPC(CLK) VPWR ....... MPC(CLK) CLKB
  N:  VGND MNO X  (none)      K  MNTG(CLK) X  |  VGND  MNC(CLK)  CLKB

  K = KG (domkc: keeper gate) or KB (domkb: keeper n-well island).
  MPTG is P only: its CLKB poly runs down into the empty N column to a
  polycont at y=1.0 between the X and K li verticals; CLKB on met1 at y=1.0.
  The two CLK columns are full-height poly lines bridged by poly at y=1.3;
  CLK comes from the pin at b0 on a met2 track at y=1.42.
  X of MNTG returns to the inverter output on met1 at y=0.51.
  K: li vertical; domkc: met1 track at y=1.68 to the keeper gate pad.

domkb: the keeper (gate VBK, body KB) sits alone in an n-well island at the
right end of the cell, >= 1.27 um from the main n-well and >= 1.46 um from
the right cell edge; the island has its own n-tap on KB.  The main n-well
is one piece touching the left edge.  VBK on a met2 pin strip at y=1.60
over the island (the CLK met2 track at y=1.42 ends in the KCN block); DYN
reaches the keeper on met2 at y=0.95.
Caution: the island spans y 1.305..2.91 like the main n-well, so a flipped
row above (its n-well reaches down to y=2.53) would merge with it: the cell
is DRC-clean beside taps but not placeable under a standard hd row.
"""
from .layout import Cell, LayoutError
from .layouts import Y_NB, Y_PT, _dev, _rails
from . import circuits as C

Y_F, Y_D = 0.51, 0.95          # met1 tracks: foot, dynamic node
Y_PC_LO, Y_PC_HI = 1.37, 1.91  # eval gate polycont levels
PIN_Y = (1.205, 2.30)          # eval pin strip extent
Y_K = 1.68                     # met1 track: K (keeper gate) in domkc
Y_CLK2 = 1.42                  # met2 track: CLK to the KCN block
Y_CB = 1.0                     # met1 track: CLKB
Y_BR = 1.30                    # CLK poly bridge in the KCN block
B2_OFF = 1.84                  # VGND contact b0 to the inverter strip
B2_OFF_KB = 1.02               # domkb: no keeper beside the precharge device
Y_KB = 1.84                    # met1 track: KB to the island tap (domkb)
Y_VBK = 1.60                   # VBK polycont / via1 / met2 track (domkb)
NW_ENC = 0.18                  # n-well enclosure of p+ diff / n+ tap
NW_SPACE = 1.27                # nwell.2a
NW_OVH = 0.19                  # neighbour n-well overhang past the cell edge


def chain(c: Cell, kind, x0, items, ybot=None, ytop=None):
    """As Cell.chain, plus: a float item adds that much extra space (um) to
    the next column; a contact between gates of different widths is wide
    only over its own contact, each side painted at its gate's width (use
    extra space >= 0.075 on the narrow side)."""
    r = c.r
    isn = kind.startswith("n")
    diff = "ndiff" if isn else "pdiff"
    cont = "ndiffc" if isn else "pdiffc"
    hc = r["licon"] / 2
    cg = r["contact_to_gate_c"]
    x = x0
    cols = []
    extra = 0.0
    first = True
    for it in items:
        if isinstance(it, float):
            extra += it
            continue
        if isinstance(it, tuple):
            net, W, L = it[:3]
            gk = it[3] if len(it) > 3 else kind
            gl = x + cg + extra
            last = [cc for cc in cols if cc[0] == "g"]
            if last and (last[-1][1][3] == "phvt") != (gk == "phvt"):
                gl = max(gl, last[-1][3] + r["hvt_gate_space"])
            cols.append(("g", (net, W, L, gk), gl, gl + L))
            x = gl + L
        else:
            xc = x0 if first else x + cg + extra
            cols.append(("c", it, xc - hc, xc + hc))
            x = xc
        first = False
        extra = 0.0
    if cols[0][0] != "c" or cols[-1][0] != "c":
        raise LayoutError(f"{c.name}: chain must start and end with a contact")

    def yr(W):
        return (ybot, ybot + W) if isn else (ytop - W, ytop)

    out = {"contacts": [], "gates": []}
    ext = r["diff_enc_licon_end"]
    for i, (t, d, xl, xr) in enumerate(cols):
        if t == "g":
            continue
        xc = (xl + xr) / 2
        nb = [cols[j] for j in (i - 1, i + 1) if 0 <= j < len(cols)]
        W = max(g[1][1] for g in nb)
        y1, y2 = yr(W)
        c.paint(diff, xc - hc - ext, y1, xc + hc + ext, y2)
        for g in nb:
            gy1, gy2 = yr(g[1][1])
            if g[2] > xc:
                c.paint(diff, xc, gy1, g[2], gy2)
            else:
                c.paint(diff, g[3], gy1, xc, gy2)
        yc = (y1 + y2) / 2
        c.sq(cont, xc, yc, hc)
        c.paint("locali", xc - hc, yc - hc - r["li_enc_licon_end"],
                xc + hc, yc + hc + r["li_enc_licon_end"])
        out["contacts"].append((d, xc, y1, y2))
    for t, d, xl, xr in cols:
        if t != "g":
            continue
        net, W, L, gk = d
        y1, y2 = yr(W)
        fet = {"n": "nfet", "nlvt": "nfetlvt", "p": "pfet", "phvt": "pfethvt"}[gk]
        pe = r["poly_ext_gate"]
        c.paint("poly", xl, y1 - pe, xr, y2 + pe)
        c.paint(fet, xl, y1, xr, y2)
        out["gates"].append((net, xl, xr, y1, y2))
    return out


def via1(c: Cell, xc, yc):
    """via1 as Magic draws it: the contact layer covers cut + via.4a
    enclosure (0.26 square); met1/met2 pads add the end enclosure on one
    axis (m1 along y, m2 along x)."""
    c.sq("via1", xc, yc, 0.13)
    c.paint("metal1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
    c.paint("metal2", xc - 0.16, yc - 0.13, xc + 0.16, yc + 0.13)


def _gx(g):
    return (g[1] + g[2]) / 2


def left(c: Cell, cell: str, n: int, kb: bool):
    """Eval strip, footer, precharge (+ keeper for kc), as dom_or.
    Returns a dict of positions for the right part."""
    W = lambda nm: _dev(cell, nm)[6]
    Lk = _dev(cell, "MPK")[7]
    ins = [f"A{i}" for i in range(n)]
    items = ["FOOT"]
    for i, a in enumerate(ins):
        items += [(a, W(f"MNE{i}"), 0.15), "DYN" if i % 2 == 0 else "FOOT"]
    items += [("CLK", W("MNF0"), 0.15), "VGND", ("CLK", W("MNF1"), 0.15), "FOOT"]
    nch = c.chain("n", 0.46, items, ybot=Y_NB)
    a0 = nch["contacts"][n][1]
    b0 = a0 + 0.46
    pitems = ["DYN", ("CLK", W("MPPRE"), 0.15), "VPWR"]
    if not kb:
        pitems += [("KG", W("MPK"), Lk, "phvt"), "DYN"]
    ppre = c.chain("p", a0, pitems, ytop=Y_PT)
    _rails(c, nch, ppre)
    # foot track on the contacts
    fx = [x for net, x, *_ in nch["contacts"] if net == "FOOT"]
    for x in fx:
        c.mcon(x, Y_F)
    c.hm1(Y_F, fx[0] - 0.145, fx[-1] + 0.145)
    # dynamic node: li stubs from eval D contacts to the D track
    dx = [x for net, x, *_ in nch["contacts"] if net == "DYN"]
    for x in dx:
        c.vli(x, Y_F, Y_D)
        c.mcon(x, Y_D)
    ypc = [(y1 + y2) / 2 for net, x, y1, y2 in ppre["contacts"]][0]
    c.mcon(a0, ypc)
    c.vm1(a0, ypc, Y_D)
    res = {"a0": a0, "b0": b0, "dx0": dx[0], "n_right": fx[-1] + 0.145}
    if not kb:
        xk, _, ky1, ky2 = [(x, net, y1, y2) for net, x, y1, y2 in ppre["contacts"]][2]
        c.vli(xk, (ky1 + ky2) / 2, Y_D)
        c.mcon(xk, Y_D)
        res["xk"] = xk
        kg = ppre["gates"][1]
        xkp = min(b0 + 0.45, xk - 0.36)
        c.vpoly(xkp, kg[3] - 0.13, Y_K, hw=0.135)
        c.polycont(xkp, Y_K)
        c.mcon(xkp, Y_K)
        res["xkp"] = xkp
    # eval gate pins
    for i, (net, xl, xr, y1, y2) in enumerate(nch["gates"][:n]):
        xg = (xl + xr) / 2
        lo = (n - 1 - i) % 2 == 0
        yp = Y_PC_LO if lo else Y_PC_HI
        c.vpoly(xg, y2, yp)
        c.polycont(xg, yp)
        top = PIN_Y[1] if xg + 0.34 < a0 else 1.87
        c.vli(xg, PIN_Y[0], top)
        c.pin(net, xg - 0.085, PIN_Y[0], xg + 0.085, top)
    # clock: footer lines bridged by a poly pad at b0, shared with precharge
    f0, f1 = nch["gates"][n], nch["gates"][n + 1]
    xf0 = _gx(f0)
    pg = ppre["gates"][0]
    c.vpoly(xf0, f0[4], pg[3])
    yb = 0.995
    c.paint("poly", f0[1], f0[4] + c.r["poly_ext_gate"], f1[2], yb + 0.135)
    c.sq("polycont", b0, yb, 0.085)
    c.li(b0 - 0.085, yb - 0.085, b0 + 0.085, 1.60)
    c.li(b0 - 0.165, yb - 0.085, b0 + 0.165, yb + 0.085)
    c.pin("CLK", b0 - 0.085, yb - 0.085, b0 + 0.085, 1.60)
    # CLK up to met2
    c.mcon(b0, Y_CLK2)
    via1(c, b0, Y_CLK2)
    return res


def right(c: Cell, cell: str, b2: float, L: dict, K: str):
    """Output inverter + KCN block from the inverter's VGND/VPWR column b2.
    Returns positions."""
    W = lambda nm: _dev(cell, nm)[6]
    xX = b2 + 0.46
    ninv = chain(c, "n", b2, ["VGND", ("DYN", W("MNO"), 0.15), "X"], ybot=Y_NB)
    # N: K MNTG X | VGND MNC CLKB
    xb = xX + 0.68
    xcc = xb + 0.46
    xd = xcc + 0.56
    xe = xd + 0.46
    ntg = chain(c, "n", xb, [K, ("CLK", W("MNTG"), 0.15), "X"], ybot=Y_NB)
    nc = chain(c, "n", xd, ["VGND", ("CLK", W("MNC"), 0.15), "CLKB"], ybot=Y_NB)
    p = chain(c, "phvt", b2, ["VPWR", ("DYN", W("MPO"), 0.15), "X", 0.11,
                           ("CLKB", W("MPTG"), 0.15), 0.11, K,
                           ("CLK", W("MPPC"), 0.15), "VPWR", 0.56,
                           ("CLK", W("MPC"), 0.15), "CLKB"], ytop=Y_PT)
    _rails(c, ninv, p)
    _rails(c, nc, None)
    pc = {net: (x, (y1 + y2) / 2) for net, x, y1, y2 in p["contacts"]}
    assert abs(pc[K][0] - xb) < 1e-6 and abs(pc["CLKB"][0] - xe) < 1e-6, (pc, xb, xe)
    # inverter gate pad, tied to the D track
    gi = ninv["gates"][0]
    xgi = _gx(gi)
    c.vpoly(xgi, gi[4], p["gates"][0][3])
    xpi, ypi = xgi - 0.2, 1.25
    c.polycont(xpi, ypi)
    c.mcon(xpi, ypi, horizontal=False)
    c.vm1(xpi, ypi, Y_D)
    # X: li vertical (output pin), met1 at y=0.51 to the MNTG source
    c.vli(xX, Y_F, pc["X"][1])
    c.pin("X", xX - 0.085, 0.85, xX + 0.085, 1.55, "output")
    c.mcon(xX, Y_F)
    c.mcon(xcc, Y_F)
    c.hm1(Y_F, xX - 0.145, xcc + 0.145)
    # K: li vertical
    c.vli(xb, Y_F, pc[K][1])
    # MPTG gate: poly down to a polycont at Y_CB, CLKB met1 to the inverter
    gtg = p["gates"][1]
    xtg = _gx(gtg)
    c.vpoly(xtg, Y_CB, gtg[3])
    c.polycont(xtg, Y_CB)
    c.mcon(xtg, Y_CB)
    c.vli(xe, Y_F, pc["CLKB"][1])
    c.mcon(xe, Y_CB)
    c.hm1(Y_CB, xtg - 0.145, xe + 0.145)
    # CLK columns: full-height poly, bridged at Y_BR, met2 from the pin
    g1, g2 = _gx(ntg["gates"][0]), _gx(nc["gates"][0])
    assert abs(g1 - _gx(p["gates"][2])) < 1e-6 and abs(g2 - _gx(p["gates"][3])) < 1e-6
    c.vpoly(g1, ntg["gates"][0][4], p["gates"][2][3])
    c.vpoly(g2, nc["gates"][0][4], p["gates"][3][3])
    c.paint("poly", g1 - 0.075, Y_BR - 0.1, g2 + 0.075, Y_BR + 0.1)
    xck = (xcc + xd) / 2
    c.polycont(xck, Y_BR)
    c.vli(xck, Y_BR, Y_CLK2 + 0.085)
    c.mcon(xck, Y_CLK2)
    via1(c, xck, Y_CLK2)
    c.paint("metal2", L["b0"] - 0.16, Y_CLK2 - 0.13, xck + 0.16, Y_CLK2 + 0.13)
    # D track to the inverter pad
    return {"xX": xX, "xb": xb, "xe": xe, "xpi": xpi, "p_right": xe + 0.145}


def domkc(c: Cell, cell: str, n: int):
    c.frame()
    L = left(c, cell, n, kb=False)
    b2 = L["b0"] + B2_OFF
    R = right(c, cell, b2, L, "KG")
    c.hm1(Y_D, L["dx0"] - 0.145, max(R["xpi"], L["xk"]) + 0.145)
    # KG track: keeper pad to the K li vertical
    c.mcon(R["xb"], Y_K)
    c.hm1(Y_K, L["xkp"] - 0.145, R["xb"] + 0.145)
    return R


def domkb(c: Cell, cell: str, n: int):
    """See module docstring.  Island (x from left):
         y 2.065..2.485  keeper p+ strip  VPWR | VBK gate (L 0.5) | DYN
         y 1.485..1.775  n-tap (KB) under the VPWR contact
       VBK polycont at y=1.6 under the gate -> via1 -> met2 pin track;
       DYN: met1 down the DYN column -> via1 -> met2 at y=0.95 -> via1 on
       the D track at the inverter pad; KB: met1 track at y=1.84 from the
       K li vertical of the KCN block to the tap."""
    t = c.t
    c.frame(nwell=False)
    L = left(c, cell, n, kb=True)
    b2 = L["b0"] + B2_OFF_KB
    R = right(c, cell, b2, L, "KB")
    xpi = R["xpi"]
    c.hm1(Y_D, L["dx0"] - 0.145, xpi + 0.145)
    # main n-well: left edge to past the KCN P strip
    nw_r = R["p_right"] + NW_ENC
    c.paint("nwell", -NW_OVH, t["nwell"]["y_bottom"], nw_r, c.h + NW_OVH)
    c.label("VPB", "nwell", 0, t["nwell"]["y_bottom"], nw_r, c.h, "inout", "power")
    # island
    isl = nw_r + NW_SPACE
    Wk, Lk = _dev(cell, "MPK")[6], _dev(cell, "MPK")[7]
    tap_hw = 0.205                       # n-tap 0.41 x 0.29 (licon.7 along x)
    xt = isl + NW_ENC + tap_hw           # tap centre
    xs = xt + 0.06                       # VPWR contact centre
    ytop = c.h - 0.105 - c.r["poly_ext_gate"]    # keeper poly end half poly.2 off the edge
    k = chain(c, "phvt", xs, ["VPWR", ("VBK", Wk, Lk, "phvt"), "DYN"], ytop=ytop)
    _rails(c, None, k)
    xd2 = k["contacts"][1][1]
    ykc = (k["contacts"][1][2] + k["contacts"][1][3]) / 2
    kbot = k["gates"][0][3]
    # tap 0.41 x 0.25 (licon.7 along x, 0.04 along y); its nsdm (bloat
    # 0.125) kept >= 0.38 (nsdm.2) above the N-side nsdm band (top 1.015)
    ytap = 1.015 + 0.38 + 0.125 + 0.125
    c.paint("nsubdiff", xt - tap_hw, ytap - 0.125, xt + tap_hw, ytap + 0.125)
    c.sq("nsubdiffcont", xt, ytap, 0.085)
    c.vli(xt, ytap - 0.165, Y_KB + 0.085)
    # KB track
    c.mcon(xt, Y_KB)
    c.hm1(Y_KB, R["xb"] - 0.145, xt + 0.145)
    c.mcon(R["xb"], Y_KB)
    # VBK: polycont under the gate, via1, met2 pin track
    xg = xs + 0.145 + 0.19 + 0.085           # polycont clear of the tap (licon.14)
    c.paint("poly", xg - 0.135, Y_VBK, k["gates"][0][2], kbot - 0.13)
    c.polycont(xg, Y_VBK)
    c.mcon(xg, Y_VBK, horizontal=False)
    via1(c, xg, Y_VBK)
    x2 = xd2 + 0.3
    c.paint("metal2", xg - 0.16, Y_VBK - 0.13, x2, Y_VBK + 0.13)
    c.pin("VBK", xg - 0.16, Y_VBK - 0.13, x2, Y_VBK + 0.13, layer="metal2")
    # DYN: met1 down the column, met2 west to the D track
    ym = ykc - 0.075                          # m1 pad clear of the VPWR rail
    c.mcon(xd2, ym)
    c.vm1(xd2, ym, Y_D)
    via1(c, xd2, Y_D)
    via1(c, xpi, Y_D)
    c.paint("metal2", xpi - 0.16, Y_D - 0.13, xd2 + 0.16, Y_D + 0.13)
    isl_r = xd2 + 0.145 + NW_ENC
    c.paint("nwell", isl, 1.305, isl_r, c.h + NW_OVH)
    return L, R, k, isl, isl_r


def _mk(kind, n):
    f = domkc if kind == "kc" else domkb
    return lambda c: f(c, f"dom{kind}_or{n}_1", n)


def _sites(kind, n):
    """Cell width from a scratch drawing: diff/tap right edge + half the
    diff spacing (kc); island n-well + nwell.2a + neighbour overhang (kb)."""
    c = Cell(C.full_name(f"dom{kind}_or{n}_1"), 200)
    r = _mk(kind, n)(c)
    x = r[4] + NW_SPACE + NW_OVH if kind == "kb" else r["p_right"] + 0.135
    return int(-(-round(x, 3) // 0.46))


SITES, DRAW = {}, {}
for _kind, _n in (("kc", 8), ("kc", 16), ("kb", 8)):
    DRAW[f"dom{_kind}_or{_n}_1"] = _mk(_kind, _n)
    SITES[f"dom{_kind}_or{_n}_1"] = _sites(_kind, _n)
