"""Stimulus helpers: digital waveforms as PWL, and placing an extracted cell
instance with its own supplies, inputs, clock (ideal or through a kit clock
driver), loads and saved vectors."""
from __future__ import annotations

from . import cellinfo as ci
from .row import bench


def full_ramp(slew2080: float) -> float:
    """0-100 % duration of a linear ramp whose 20-80 % time is slew2080."""
    return slew2080 / 0.6


class Wave:
    """Initial level (0/1 or volts) and edges (t50, level, slew20-80)."""

    def __init__(self, init, vdd):
        self.vdd = vdd
        self.init = init
        self.edges = []

    def to(self, t50, level, slew):
        self.edges.append((t50, level, slew))
        return self

    def volts(self, lv):
        return lv * self.vdd if isinstance(lv, int) else lv

    def pwl(self):
        v = self.volts(self.init)
        pts = [(0.0, v)]
        for t50, lv, s in sorted(self.edges, key=lambda e: e[0]):
            nv = self.volts(lv)
            if nv == v:
                continue
            h = full_ramp(s) / 2
            pts += [(t50 - h, v), (t50 + h, nv)]
            v = nv
        return pts

    def level_at(self, t):
        v = self.init
        for t50, lv, _ in sorted(self.edges, key=lambda e: e[0]):
            if t50 <= t:
                v = lv
        return v


def place(deck, tag, rec, cell, waves: dict, load=None, clk=None, driver=False,
          vbk=None, probes=True, ideal_clk_ports=(), vdd=None):
    """Instance `tag` of `cell` (record rec) in deck.
    waves: {pin: Wave or level}; clk: Wave of the clock (source side);
    driver: put the kit clock driver (own supply) between source and pin.
    ideal_clk_ports: extra ports of a variant netlist driven by their own
    ideal copy of the clock wave.  Returns {name: node or source}."""
    vdd = deck.vdd if vdd is None else vdd
    n = {}
    conn = {}
    vsup = f"{tag}_vdd"
    deck.dc(f"{tag}_vdd", vsup, vdd)
    n["isup"] = f"i(V{tag}_vdd)"
    for p in rec["ports"]:
        if p in ("VPWR", "VPB"):
            conn[p] = vsup
        elif p in ("VGND", "VNB"):
            conn[p] = "0"
        elif p.startswith("P_"):
            conn[p] = f"{tag}_{p[2:]}"
            n[p[2:]] = conn[p]
        elif p == "VBK":
            conn[p] = f"{tag}_VBK"
            deck.dc(f"{tag}_vbk", conn[p], vbk if vbk is not None else 0.0)
        elif p.endswith("_CK"):
            pass
        else:
            conn[p] = f"{tag}_{p}"
            n[p] = conn[p]
    for p, w in waves.items():
        node = conn[p]
        if isinstance(w, Wave):
            deck.pwl(f"{tag}_{p}", node, w.pwl())
        else:
            deck.dc(f"{tag}_{p}", node, w * vdd if isinstance(w, int) else w)
        n[f"i{p}"] = f"i(V{tag}_{p})"
    if clk is not None:
        ck = conn["CLK"]
        if driver:
            src = f"{tag}_ck0"
            deck.pwl(f"{tag}_ck0", src, clk.pwl())
            dv = f"{tag}_ckv"
            deck.dc(f"{tag}_ckv", dv, vdd)
            deck.kitcell(f"{tag}_drv", bench()["clock"]["driver"],
                         {"A": src, "X": ck, "VPWR": dv, "VPB": dv, "VGND": "0", "VNB": "0"})
            n["iclkdrv"] = f"i(V{tag}_ckv)"
        else:
            deck.pwl(f"{tag}_CLK", ck, clk.pwl())
            n["iCLK"] = f"i(V{tag}_CLK)"
        for port in ideal_clk_ports:
            conn[port] = f"{tag}_{port}"
            deck.pwl(f"{tag}_{port}", conn[port], clk.pwl())
            n[f"i{port}"] = f"i(V{tag}_{port})"
    for p in rec["ports"]:
        if p not in conn:
            raise KeyError(f"{cell}: port {p} of {tag} not driven")
    if load is not None:
        for o in ci.outputs(cell):
            if o in conn:
                deck.cap(conn[o], load)
    deck.inst(tag, rec, conn)
    deck.save(*[f"v({v})" for k, v in n.items() if not k.startswith("i") and v != "0"],
              *[v for k, v in n.items() if k.startswith("i")])
    return n
