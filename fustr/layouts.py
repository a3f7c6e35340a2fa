"""The Fustr cell layouts, drawn with fustr.layout primitives (um).

Vertical plan of the 2.72 um row (drawing choices, not rules):
  N diffusion bottom-aligned at Y_NB, P diffusion top-aligned at Y_PT,
  gate pads (polycont + li1 pin) in the channel between.
"""
from .layout import Cell, LayoutError
from . import circuits as C

Y_NB = 0.30       # n diffusion bottom
Y_PT = 2.42       # p diffusion top


def _dev(cell, name):
    for d in C.CELLS[cell]["devices"]:
        if d[0] == name:
            return d
    raise LayoutError(f"{cell}: no device {name} in circuits")


def inv_1(c: Cell):
    c.frame()
    wn, wp = _dev("inv_1", "MN0")[6], _dev("inv_1", "MP0")[6]
    n = c.chain("n", 0.46, ["VGND", ("A", wn, 0.15), "Y"], ybot=Y_NB)
    p = c.chain("phvt", 0.46, ["VPWR", ("A", wp, 0.15), "Y"], ytop=Y_PT)
    _rails(c, n, p)
    g = n["gates"][0]
    xg = (g[1] + g[2]) / 2
    c.vpoly(xg, g[4], p["gates"][0][3])
    yc = 1.2
    _gate_pin(c, "A", xg, yc, side=-1)
    xy = n["contacts"][1][1]
    c.vli(xy, 0.51, 2.1)
    c.pin("Y", xy - 0.085, 0.9, xy + 0.085, 1.6, "output")


def _gate_pin(c, net, xg, yc, side=-1, x_to=None, pin=True):
    """Polycont beside a vertical gate line at xg (side -1 left / +1 right),
    li1 pad reaching the routing track x_to (default: the next track out)."""
    xp = xg + side * 0.2
    c.polycont(xp, yc, li=False)
    g = c.t["routing_grid"]
    if x_to is None:
        k = round((xp - g["x_offset"]) / g["x_pitch"])
        x_to = g["x_offset"] + k * g["x_pitch"]
        if side * (x_to - xp) < 0:
            x_to += side * g["x_pitch"]
    x1, x2 = min(xp, x_to) - 0.085, max(xp, x_to) + 0.085
    c.li(x1, yc - 0.165, x2, yc + 0.165)
    if pin:
        c.pin(net, x1, yc - 0.165, x2, yc + 0.165)
    return x1, x2


def _rails(c, n, p):
    """Connect rail-net contacts straight to the li1 rails."""
    h = c.r["li_width"] / 2
    for net, xc, y1, y2 in n["contacts"] if n else []:
        if net == "VGND":
            c.li(xc - h, 0, xc + h, (y1 + y2) / 2)
    for net, xc, y1, y2 in p["contacts"] if p else []:
        if net == "VPWR":
            c.li(xc - h, (y1 + y2) / 2, xc + h, c.h)


def tap(c: Cell):
    """Well tap: p+ tap to VGND, n+ tap in the n-well to VPWR (1 site)."""
    c.frame(body_pins=False, implants=False)
    b = c.t["implants"]
    for y1, y2 in b["tap_nsdm"]:
        c.hint("NSDM", 0, y1, c.w, y2)
    for y1, y2 in b["tap_psdm"]:
        c.hint("PSDM", 0, y1, c.w, y2)
    c.hvtp_band = tuple(b["hvtp"])
    xc = c.w / 2
    c.paint("psubdiff", xc - 0.085, 0.315, xc + 0.085, 0.85)   # licon.7: 0.12 end enclosure
    c.sq("psubdiffcont", xc, 0.58, 0.085)
    c.li(xc - 0.085, 0, xc + 0.085, 0.745)
    c.vpoly(xc, 0.93, 1.82)    # dummy poly (poly density), floating
    c.paint("nsubdiff", xc - 0.085, 1.90, xc + 0.085, 2.405)   # its NSDM (tap + 0.125) meets the band edge 2.53
    c.sq("nsubdiffcont", xc, 2.16, 0.085)
    c.li(xc - 0.085, 1.995, xc + 0.085, c.h)


def fill(c: Cell):
    """Filler: rails, wells and one floating dummy poly line per site (keeps
    poly density even across filled gaps)."""
    c.frame(mcon_rails=True)
    for k in range(c.sites):
        x = 0.23 + 0.46 * k
        c.vpoly(x, 0.60, 2.12)


SITES = {"inv_1": 3, "tap": 1, "fill_1": 1, "fill_2": 2, "fill_4": 4}
_registered = []
DRAW = {"inv_1": inv_1, "tap": tap, "fill_1": fill, "fill_2": fill, "fill_4": fill}


def _register():
    from . import layouts_static, layouts_dcvs, layouts_domino, layouts_domkc
    for m in (layouts_static, layouts_dcvs, layouts_domino, layouts_domkc):
        for k, v in m.DRAW.items():
            if k in DRAW:
                raise LayoutError(f"{k}: drawn twice ({m.__name__})")
            DRAW[k] = v
            SITES[k] = m.SITES[k]


def build(cell: str) -> Cell:

    if cell not in C.CELLS:
        raise LayoutError(f"{cell}: not in fustr.circuits")
    if cell not in DRAW:
        raise LayoutError(f"{cell}: no layout drawer")
    c = Cell(C.full_name(cell), SITES[cell])
    DRAW[cell](c)
    return c


_register()
