"""Layouts: footed domino OR cells with a keeper-controlling network (KCN).

Left part as fustr/layouts_domino.py dom_or (eval strip, footer, foot track
at y=0.51, dynamic-node track at y=0.95).  The precharge MPPRE (pfet_01v8)
sits over the SECOND footer finger, low in the n-well (strip y 1.56..1.98,
hvtp.4 below the HVTP top strip at 2.34): VPWR at b0, CLK on the f1 poly
line shared with the footer, DYN at a1 (li stub down to the D track).
domkc: the keeper MPK (hvt, gate KG, top-aligned at 2.42) shares the DYN
contact a1 through a diffusion column (pdiff from a1-0.07 up to the keeper
strip); its gate is >= 0.54 right of the precharge gate and of a1's
diffusion (hvtp.4 + HVTP growth), its gate pad on the K met1 track (the
K mcon on its own li leg 0.17 right of the pad's li, a li bridge on top:
a compacted copy keeps the K li off the VGND rail).  CLK: polycont at b0
between the footer lines, li strip left to the pin column on the track
over the f0 line (b0 - 0.23) and to an mcon column 0.175 left of the
precharge VPWR contact li (no met1 stacked under that contact: the 2.38
row cannot hold foot, D and CLK met1 there); a separate met1 leg right of
it carries the via1 onto the met2 track (joined by a met1 bridge above).  Right of the output
inverter (column b2, from _b2()) the KCN block (0.46 pitch except where
noted):

  P:  VPWR MPO X  MPTG(CLKB)  K  MPPC(CLK) VPWR ....... MPC(CLK) CLKB
  N:  VGND MNO X  (none)      K  MNTG(CLK) X  |  VGND  MNC(CLK)  CLKB

  K = KG (domkc: keeper gate) or KB (domkb: keeper n-well island).
  MPTG is P only: its CLKB poly runs down into the empty N column to a
  polycont at y=1.0 between the X and K li verticals; CLKB on met1 at y=1.0.
  The two CLK columns are full-height poly lines bridged by poly at y=1.3;
  CLK comes from the pin at b0 on a met2 track at y=1.42.
  X of MNTG returns to the inverter output on met1 at y=0.51.
  K: li vertical; domkc: met1 track at y=1.62 to the keeper gate pad.

Flavours: MPPRE is pfet_01v8; every other pfet is pfet_01v8_hvt (HVTP band
with a hole around MPPRE, Cell._hvtp_hints()).

domkb: the keeper (gate VBK, body KB) sits alone in an n-well island in the
LOWER half, right of the KCN block: island y 0.145..0.985 (0.34 above the
flipped row below's lowest kit n+ diff, 1.45 above its n-well), x >= 1.27
from the main n-well.  The island holds the keeper p+ strip (y 0.325..0.745)
and its n-tap (KB).  The main n-well is cut around it: a left piece (every
other pfet, VPB label), a device-free right piece (nwell.1 wide, to the
right edge + 0.19) and a full-width bridge from 1.27 above the island to
y=3.095 (0.84 tall: it reaches 0.185 past the usual 2.91 overhang, always
inside the n-well of the flipped row above).  Implants: the template bands
with the NSDM band cut over the island's p+ strip (PSDM there, joined to
the PSDM band) and an HVTP piece over the keeper joined to the HVTP band.
VBK: polycont above the keeper gate, met2 pin at y=1.42 over the island
(the CLK met2 track at y=1.42 ends in the KCN block); DYN reaches the
keeper on met2 at y=0.95; VPWR on li down the n-well hole.
Placement limit: a domkb_or8_1 in the flipped row BELOW (sharing VGND) whose
island comes within 1.27 um (x) of this one's violates nwell.2a (islands
0.29 apart), and aligned islands would short the two KB nodes: no island
position in a 2.72 row avoids this, so two domkb cells must not be stacked
across a VGND rail with islands x-overlapping +- 1.27 um.
"""
import math

from .layout import Cell, LayoutError, snap
from .layouts import Y_NB, Y_PT, _dev, _rails
from . import circuits as C

Y_F, Y_D = 0.51, 0.95          # met1 tracks: foot, dynamic node
Y_PC_LO, Y_PC_HI = 1.37, 1.91  # eval gate polycont levels
PIN_Y = (1.205, 2.30)          # eval pin strip extent
Y_PT_SVT = 1.98                # pfet_01v8 strips: hvtp.4 (0.36) below the HVTP top strip (2.34)
Y_K = 1.62                     # met1 track: K (keeper gate) in domkc
Y_CLK2 = 1.42                  # met2 track: CLK to the KCN block
Y_CB = 1.0                     # met1 track: CLKB
Y_BR = 1.30                    # CLK poly bridge in the KCN block
Y_KB = 1.84                    # met1 track: KB to the island tap (domkb)
NW_ENC = 0.18                  # n-well enclosure of p+ diff / n+ tap
NW_SPACE = 1.27                # nwell.2a
NW_OVH = 0.19                  # neighbour n-well overhang past the cell edge
NW_MIN = 0.84                  # nwell.1
ISL_PT = 0.745                 # domkb island: keeper p+ strip top (bottom 0.325)
KIT_NDIFF_Y = 0.195            # lowest n+ diff edge in sky130_fd_sc_hd (a41oi_1)
NDIFF_NW = 0.34                # diff/tap.9
TAP_W, TAP_H = 0.41, 0.29      # island n-tap (licon.7 0.12 along x)
DIFF_TAP = 0.27                # difftap.3: p+ diff to n+ tap
Y_VBK = 1.42                   # domkb: VBK via1 / met2 pin track (right of the CLK track)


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
            # hvtp.4 with the site-grid HVTP cut of Cell._hvtp_hints(): a
            # gate of the other Vt flavour keeps clear of the cut
            last = [cc for cc in cols if cc[0] == "g"]
            if last and last[-1][1][3].startswith("p") and gk.startswith("p") \
                    and (last[-1][1][3] == "phvt") != (gk == "phvt"):
                site = c.t["site"]["width"]
                sp, grow = r["hvtp_to_pfet"], r["hvtp_grow"]
                if gk == "phvt":     # svt before: cut edge on the grid, then grow
                    edge = math.ceil((last[-1][3] + sp) / site - 1e-9) * site
                    gl = max(gl, edge + grow)
                else:                # hvt before: its HVTP, then the cut edge
                    edge = math.ceil((last[-1][3] + grow) / site - 1e-9) * site
                    gl = max(gl, edge + sp)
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
    b0, a1 = a0 + 0.46, a0 + 0.92
    # precharge (pfet_01v8, low in the n-well: clear of the HVTP top strip)
    # over the second footer finger: VPWR at b0, CLK on the f1 line, DYN at a1
    ppre = c.chain("p", b0, ["VPWR", ("CLK", W("MPPRE"), 0.15), "DYN"], ytop=Y_PT_SVT)
    _rails(c, nch, ppre)
    pl = ppre["contacts"][1]
    ypc = (pl[2] + pl[3]) / 2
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
    # precharge (+ keeper) drain, P contact a1: li stub down to the D track
    c.vli(a1, ypc, Y_D)
    c.mcon(a1, Y_D)
    pg = ppre["gates"][0]
    res = {"a0": a0, "b0": b0, "a1": a1, "dx0": dx[0], "n_right": fx[-1] + 0.145,
           "pre_gate": pg, "p_end": a1 + 0.145}
    if not kb:
        # keeper (hvt, top-aligned) shares the DYN contact a1 through a
        # diffusion column; gate hvtp.4 + HVTP growth clear of the hole
        # around the precharge gate
        wk = W("MPK")
        kxl = max(a1 + 0.075 + c.r["hvt_gate_space"], pg[2] + c.r["hvt_gate_space"])
        kxr = kxl + Lk
        xk = kxr + c.r["contact_to_gate_c"]                 # keeper VPWR contact
        ky1, ky2 = Y_PT - wk, Y_PT
        c.paint("pdiff", a1 - 0.07, pl[2], a1 + 0.145, ky2)   # DYN column (poly.4 to the precharge gate end)
        c.paint("pdiff", a1, ky1, xk + 0.145, ky2)
        c.paint("poly", kxl, ky1 - c.r["poly_ext_gate"], kxr, ky2 + c.r["poly_ext_gate"])
        c.paint("pfethvt", kxl, ky1, kxr, ky2)
        c.sq("pdiffc", xk, (ky1 + ky2) / 2, 0.085)
        c.li(xk - 0.085, (ky1 + ky2) / 2 - 0.165, xk + 0.085, c.h)   # VPWR
        xkp = (kxl + kxr) / 2
        c.vpoly(xkp, ky1 - 0.13, Y_K, hw=0.135)
        c.polycont(xkp, Y_K)
        xkm = xkp + 0.34                     # K mcon on its own li leg 0.17 right of the pad's li
        c.mcon(xkm, Y_K)
        c.li(xkp - 0.085, Y_K + 0.085, xkm + 0.085, Y_K + 0.255)    # li bridge on top of both
        res.update(xk=xk, xkp=xkp, xkm=xkm, p_end=xk + 0.145)
    # eval gate pins
    for i, (net, xl, xr, y1, y2) in enumerate(nch["gates"][:n]):
        xg = (xl + xr) / 2
        lo = (n - 1 - i) % 2 == 0
        yp = Y_PC_LO if lo else Y_PC_HI
        c.vpoly(xg, y2, yp)
        c.polycont(xg, yp)
        c.vli(xg, PIN_Y[0], PIN_Y[1])
        c.pin(net, xg - 0.085, PIN_Y[0], xg + 0.085, PIN_Y[1])
    # clock: footer lines bridged by a poly pad at b0; f1 continues to the precharge
    f0, f1 = nch["gates"][n], nch["gates"][n + 1]
    c.vpoly(_gx(f1), f1[4], pg[3])
    yb = 0.995
    c.paint("poly", f0[1], f0[4] + c.r["poly_ext_gate"], f1[2], yb + 0.135)
    c.sq("polycont", b0, yb, 0.085)
    # CLK li: a strip at the polycont level from b0 left to an mcon column
    # 0.175 left of the precharge VPWR contact li at b0 (so the mcon and its
    # met1 do not stack under that contact: foot, D and CLK met1 would), and
    # the pin column on the track over the f0 line (b0 - 0.23), 0.03 lower
    # than the mcon column, clear of the VPWR contact li (0.17 below it)
    ytop_clk = ypc - 0.165 - 0.17          # clear of the precharge VPWR contact li at b0
    xm, xt = b0 - 0.345, b0 - 0.23
    c.li(xm - 0.085, yb - 0.085, b0 + 0.165, yb + 0.085)
    c.li(xm - 0.085, yb - 0.085, xm + 0.085, ytop_clk)
    c.li(xt - 0.085, yb - 0.085, xt + 0.085, ytop_clk - 0.03)
    c.pin("CLK", xt - 0.085, yb - 0.085, xt + 0.085, ytop_clk - 0.03)
    # CLK up to met2: mcon at the top of the mcon column; the via1 sits
    # right of it as a separate met1 leg (0.14 clear of a router pad on the
    # pin's track), both legs joined by a met1 bridge above.  The gap keeps
    # the via1 in place when the cell is compacted (an isolated via1 on the
    # mcon's met1 slides away along its met2).
    ymc = ytop_clk - 0.085
    xv = xt + 0.145 + 0.14 + 0.13            # router pad on the track (0.29 wide) + m1.2
    ybr = Y_CLK2 + 0.16                      # bridge on top of the via1 pad
    c.mcon(xm, ymc)
    c.vm1(xm, ymc - 0.115, ybr + 0.14, hw=0.145)
    via1(c, xv, Y_CLK2)
    c.paint("metal1", xm - 0.145, ybr, xv + 0.13, ybr + 0.14)
    res["xclk"] = xv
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
    xpi, ypi = xgi - 0.2, 1.20      # m1 pad clear of the K track at Y_K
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
    c.paint("metal2", L["xclk"] - 0.16, Y_CLK2 - 0.13, xck + 0.16, Y_CLK2 + 0.13)
    # D track to the inverter pad
    return {"xX": xX, "xb": xb, "xe": xe, "xpi": xpi, "p_right": xe + 0.145}


def _b2(c: Cell, L: dict) -> float:
    """Inverter strip column b2: N diff spacing to the eval strip, P diff
    spacing to the precharge/keeper strip, and the inverter's hvt gate
    clear of the HVTP hole around the precharge gate (hvtp.4 + Magic's
    0.18 HVTP growth)."""
    r = c.r
    sp, grow, cg = r["hvtp_to_pfet"], r["hvtp_grow"], r["contact_to_gate_c"]
    need = max(L["n_right"] + 0.27 + 0.145,     # N: last FOOT contact diff end (= its m1 end)
               L["p_end"] + 0.27 + 0.145,
               L["pre_gate"][2] + sp + grow - cg)
    return snap(math.ceil(need / 0.005 - 1e-6) * 0.005)


def domkc(c: Cell, cell: str, n: int):
    c.frame()
    L = left(c, cell, n, kb=False)
    b2 = _b2(c, L)
    R = right(c, cell, b2, L, "KG")
    c.hm1(Y_D, L["dx0"] - 0.145, R["xpi"] + 0.145)
    # KG track: keeper pad to the K li vertical
    c.mcon(R["xb"], Y_K)
    c.hm1(Y_K, L["xkm"] - 0.145, R["xb"] + 0.145)
    return R


def domkb(c: Cell, cell: str, n: int):
    """See module docstring.  Island (lower half, x from left):
         n-tap (KB) | VPWR | VBK gate (L 0.5) | DYN     p+ strip y 0.325..0.745
       VBK polycont above the gate -> met1 -> via1 -> met2 pin track at
       y 1.42; DYN: met2 at y 0.95 from the inverter pad, via1 + met1 down
       to the drain; VPWR: li from the top rail down the n-well hole; KB:
       met1 track at y 1.84 from the K li vertical to the tap."""
    t, r = c.t, c.r
    c.frame(nwell=False, pwell=False, implants=False)
    b = t["implants"]
    c.hvtp_band = tuple(b["hvtp"])
    L = left(c, cell, n, kb=True)
    b2 = _b2(c, L)
    R = right(c, cell, b2, L, "KB")
    xpi = R["xpi"]
    c.hm1(Y_D, L["dx0"] - 0.145, xpi + 0.145)
    nyb, top = t["nwell"]["y_bottom"], c.h + NW_OVH
    # ---- island x plan
    nw_r = R["p_right"] + NW_ENC                 # main n-well, left piece
    isl_l = nw_r + NW_SPACE
    tap_l = isl_l + NW_ENC
    xt = tap_l + TAP_W / 2
    pdl = tap_l + TAP_W + DIFF_TAP
    xs = pdl + 0.145
    Wk, Lk = _dev(cell, "MPK")[6], _dev(cell, "MPK")[7]
    k = chain(c, "phvt", xs, ["VPWR", ("VBK", Wk, Lk, "phvt"), "DYN"], ytop=ISL_PT)
    _rails(c, None, k)
    xd2 = k["contacts"][1][1]
    ykc = (k["contacts"][1][2] + k["contacts"][1][3]) / 2
    g = k["gates"][0]
    pdr = xd2 + 0.145
    isl_r = pdr + NW_ENC
    xp = isl_r + NW_SPACE                        # right n-well piece
    if xp + NW_MIN > c.w + NW_OVH + 1e-9:
        raise LayoutError(f"{c.name}: island right edge {isl_r} leaves no room for the right n-well piece")
    isl_b = k["contacts"][0][2] - NW_ENC
    isl_t = max(ISL_PT + NW_ENC, isl_b + NW_MIN)
    # the row below (flipped, sharing VGND): n-well ends at -1.305, n+ diff
    # (kit minimum) at -0.195 (diff/tap.9 0.34)
    assert isl_b >= max(-nyb + NW_SPACE, -KIT_NDIFF_Y + NDIFF_NW) - 1e-9, isl_b
    # ---- wells: main n-well = left piece (every other pfet), a device-free
    # right piece (nwell.1 wide) and a full-width bridge >= nwell.2a above
    # the island, nwell.1 (0.84) tall: it reaches 0.185 above the template's
    # 2.91 (inside the n-well of any row above)
    br = isl_t + NW_SPACE
    c.paint("nwell", -NW_OVH, nyb, nw_r, top)
    c.paint("nwell", xp, nyb, c.w + NW_OVH, top)
    c.paint("nwell", -NW_OVH, br, c.w + NW_OVH, max(top, br + NW_MIN))
    c.paint("nwell", isl_l, isl_b, isl_r, isl_t)
    py = t["pwell"]["y_top"]
    c.paint("pwell", 0, 0, isl_l, py)
    c.paint("pwell", isl_r, 0, c.w, py)
    c.paint("pwell", isl_l, isl_t, isl_r, py)
    c.label("VPB", "nwell", 0, nyb, nw_r, c.h, "inout", "power")
    c.label("VNB", "pwell", 0, 0, isl_l, py, "inout", "ground")
    # ---- implants: template bands, NSDM band cut for the island's p+ strip
    psl, psr = pdl - 0.125, pdr + 0.125
    ns, ps = b["nsdm"], b["psdm"]
    c.hint("NSDM", 0, ns[0], psl, ns[1])
    c.hint("NSDM", psr, ns[0], c.w, ns[1])
    c.hint("NSDM", psl, ns[0], psr, -ns[0])      # meets the flipped row below's band
    c.hint("PSDM", 0, ps[0], c.w, ps[1])
    c.hint("PSDM", psl, -ns[0], psr, ps[0])      # island p+ implant, joins the band
    # island HVTP (Magic grows 0.18 around the gate; alone it would sit
    # 0.30 below the band, hvtp.2) joined to the band.  Cell.tcl() rebuilds
    # MASKHINTS_HVTP from _hvtp_hints(), so the piece is added there, for
    # this cell instance only
    band_hints = c._hvtp_hints
    box = (g[1] - 0.18, g[3] - 0.18, g[2] + 0.18, c.hvtp_band[0] + 0.01)

    def _hvtp_hints():
        band_hints()
        c.hint("HVTP", *box)
    c._hvtp_hints = _hvtp_hints
    # ---- n-tap (KB)
    yt = ykc
    c.paint("nsubdiff", tap_l, yt - TAP_H / 2, tap_l + TAP_W, yt + TAP_H / 2)
    c.sq("nsubdiffcont", xt, yt, 0.085)
    c.vli(xt, yt - 0.165, Y_KB + 0.085)
    c.mcon(xt, Y_KB)
    c.hm1(Y_KB, R["xb"] - 0.145, xt + 0.145)
    c.mcon(R["xb"], Y_KB)
    # ---- VBK: polycont above the gate, met1 up to the met2 pin track
    xg = _gx(g)
    ypc = g[4] + 0.235 + 0.085                   # licon.9 + psdm.5a to the p+ diff
    c.paint("poly", g[1], g[4], g[2], ypc)
    c.polycont(xg, ypc)
    c.mcon(xg, ypc, horizontal=False)
    c.vm1(xg, ypc, Y_VBK)
    via1(c, xg, Y_VBK)
    x2 = xd2 + 0.3
    c.paint("metal2", xg - 0.16, Y_VBK - 0.13, x2, Y_VBK + 0.13)
    c.pin("VBK", xg - 0.16, Y_VBK - 0.13, x2, Y_VBK + 0.13, layer="metal2")
    # ---- DYN: met2 from the inverter pad, met1 down to the drain
    c.mcon(xd2, ykc, horizontal=False)
    c.vm1(xd2, ykc, Y_D)
    via1(c, xd2, Y_D)
    via1(c, xpi, Y_D)
    c.paint("metal2", xpi - 0.16, Y_D - 0.13, xd2 + 0.16, Y_D + 0.13)
    return L, R, k, isl_l, isl_r


def _mk(kind, n):
    f = domkc if kind == "kc" else domkb
    return lambda c: f(c, f"dom{kind}_or{n}_1", n)


def _sites(kind, n):
    """Cell width from a scratch drawing: diff/tap right edge + half the
    diff spacing (kc); island n-well + nwell.2a + a right n-well piece of
    nwell.1 width reaching the overhang past the edge (kb)."""
    c = Cell(C.full_name(f"dom{kind}_or{n}_1"), 200)
    r = _mk(kind, n)(c)
    x = r[4] + NW_SPACE + NW_MIN - NW_OVH if kind == "kb" else r["p_right"] + 0.135
    return int(-(-round(x, 3) // 0.46))


SITES, DRAW = {}, {}
for _kind, _n in (("kc", 8), ("kc", 16), ("kb", 8)):
    DRAW[f"dom{_kind}_or{_n}_1"] = _mk(_kind, _n)
    SITES[f"dom{_kind}_or{_n}_1"] = _sites(_kind, _n)
