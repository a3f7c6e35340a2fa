"""Layouts: footed domino OR cells (see fustr/layouts.py for the row plan).

N strip (one diffusion):   F A0 D A1 F ... A(n-1) F | CLK VGND CLK F | VGND DYN X
P strips:                               DYN CLK VPWR Xk DYN | VPWR DYN X
  F (foot) on a met1 track laid on the contacts (y=0.51), D (dynamic node)
  on a met1 track at y=0.95 fed by li1 stubs; eval gate pins are li1 strips
  on the routing tracks, their poly contacts staggered on two levels.
"""
from .layout import Cell
from .layouts import Y_NB, Y_PT, _dev, _rails
from .layout import snap
from . import circuits as C

Y_F, Y_D = 0.51, 0.95          # met1 tracks: foot, dynamic node
Y_PC_LO, Y_PC_HI = 1.37, 1.91  # eval gate polycont levels
PIN_Y = (1.205, 2.30)          # eval pin strip extent
Y_PT_SVT = 1.98                # pfet_01v8 strips: hvtp.4 (0.36) below the HVTP top strip (2.34)
Y_X = 1.62                     # met1 track: X to keeper gate
B2_OFF = 2.30                  # VGND contact b0 to the inverter strip (hvtp.4 + diff spacing)


def dom_or(c: Cell, cell: str, n: int):
    c.frame()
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
    b2 = b0 + B2_OFF
    ninv = c.chain("n", b2, ["VGND", ("DYN", W("MNO"), 0.15), "X"], ybot=Y_NB)
    xc = ninv["contacts"][1][1]
    # precharge (pfet_01v8, low in the n-well: clear of the HVTP top strip)
    # over the second footer finger; keeper (hvt, top-aligned) shares its
    # DYN contact a1 through a diffusion column
    ppre = c.chain("p", b0, ["VPWR", ("CLK", W("MPPRE"), 0.15), "DYN"], ytop=Y_PT_SVT)
    wk = W("MPK")
    kxl = a1 + 0.155 + 0.075 + c.r["hvt_gate_space"] - 0.155   # keeper gate: hvtp.4 + HVTP growth
    kxl = max(kxl, ppre["gates"][0][2] + c.r["hvt_gate_space"])
    kxr = kxl + Lk
    xk = kxr + c.r["contact_to_gate_c"]                          # keeper VPWR contact
    if xk + 0.56 > b2 + 1e-9:
        raise ValueError(f"{cell}: keeper strip ends at {xk}, too close to the inverter at {b2}")
    ky1, ky2 = Y_PT - wk, Y_PT
    pl = ppre["contacts"][1]
    c.paint("pdiff", a1 - 0.07, pl[2], a1 + 0.145, ky2)           # DYN column joining both (poly.4 to the precharge gate end)
    c.paint("pdiff", a1, ky1, xk + 0.145, ky2)
    c.paint("poly", kxl, ky1 - c.r["poly_ext_gate"], kxr, ky2 + c.r["poly_ext_gate"])
    c.paint("pfethvt", kxl, ky1, kxr, ky2)
    c.sq("pdiffc", xk, (ky1 + ky2) / 2, 0.085)
    c.li(xk - 0.085, (ky1 + ky2) / 2 - 0.165, xk + 0.085, c.h)      # VPWR
    pinv = c.chain("phvt", b2, ["VPWR", ("DYN", W("MPO"), 0.15), "X"], ytop=Y_PT)
    _rails(c, nch, ppre)
    _rails(c, ninv, pinv)
    # ---- foot track on the contacts
    fx = [x for net, x, *_ in nch["contacts"] if net == "FOOT"]
    for x in fx:
        c.mcon(x, Y_F)
    c.hm1(Y_F, fx[0] - 0.145, fx[-1] + 0.145)
    # ---- dynamic node: li stubs from eval D contacts to the D track
    dx = [x for net, x, *_ in nch["contacts"] if net == "DYN"]
    for x in dx:
        c.vli(x, Y_F, Y_D)
        c.mcon(x, Y_D)
    # precharge + keeper drain (P contact a1): li stub down to the track
    ypc = (pl[2] + pl[3]) / 2
    c.vli(a1, ypc, Y_D)
    c.mcon(a1, Y_D)
    # inverter gate pad (left of its gate), tied to the D track by met1
    gi = ninv["gates"][0]
    xgi = (gi[1] + gi[2]) / 2
    c.vpoly(xgi, gi[4], pinv["gates"][0][3])
    xpi, ypi = xgi - 0.2, 1.20
    c.polycont(xpi, ypi)
    c.mcon(xpi, ypi, horizontal=False)
    c.vm1(xpi, ypi, Y_D)
    c.hm1(Y_D, dx[0] - 0.145, xpi + 0.145)
    # ---- eval gate pins
    for i, (net, xl, xr, y1, y2) in enumerate(nch["gates"][:n]):
        xg = (xl + xr) / 2
        lo = (n - 1 - i) % 2 == 0
        yp = Y_PC_LO if lo else Y_PC_HI
        c.vpoly(xg, y2, yp)
        c.polycont(xg, yp)
        c.vli(xg, PIN_Y[0], PIN_Y[1])
        c.pin(net, xg - 0.085, PIN_Y[0], xg + 0.085, PIN_Y[1])
    # ---- clock: footer lines bridged by a poly pad at b0; f1 continues to the precharge
    f0, f1 = nch["gates"][n], nch["gates"][n + 1]
    xf1 = (f1[1] + f1[2]) / 2
    pg = ppre["gates"][0]
    c.vpoly(xf1, f1[4], pg[3])
    yb = 0.995
    c.paint("poly", f0[1], f0[4] + c.r["poly_ext_gate"], f1[2], yb + 0.135)
    c.sq("polycont", b0, yb, 0.085)
    # CLK li: the pad at the polycont level runs left to a pin column
    # between the last eval pin and the precharge VPWR contact li at b0
    # (li.3 to both), not under that contact li: the column reaches past the
    # D met1 track by more than a router contact + pad needs (pin_access of
    # rules/sky130.yaml), and a compacted copy keeps that room (nothing on
    # li sits right above the column)
    ytop_clk = ypc - 0.165 - 0.17          # as high as beside the precharge VPWR contact
    xcl = b0 - 0.345
    c.li(xcl - 0.085, yb - 0.085, b0 + 0.165, yb + 0.085)
    c.li(xcl - 0.085, yb - 0.085, xcl + 0.085, ytop_clk)
    c.pin("CLK", xcl - 0.085, yb - 0.085, xcl + 0.085, ytop_clk)
    # ---- keeper gate pad, X track to the output stub
    xkp = (kxl + kxr) / 2
    c.vpoly(xkp, ky1 - 0.13, Y_X, hw=0.135)
    c.polycont(xkp, Y_X)
    c.mcon(xkp, Y_X)
    c.vli(xc, Y_F, 2.1)
    c.mcon(xc, Y_X)
    c.hm1(Y_X, xkp - 0.145, xc + 0.145)
    c.pin("X", xc - 0.085, 0.85, xc + 0.085, 1.55, "output")


def _mk(n):
    return lambda c: dom_or(c, f"dom_or{n}_1", n)


def _sites(n):
    xc = 0.46 + 0.46 * n + 0.46 + B2_OFF + 0.46
    return int(-(-(xc + 0.28) // 0.46))


SITES = {f"dom_or{n}_1": _sites(n) for n in (4, 8, 16)}
DRAW = {f"dom_or{n}_1": _mk(n) for n in (4, 8, 16)}
