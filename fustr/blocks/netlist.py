"""Structural (gate-level) Verilog of the blocks, written by us: our cells
and sky130_fd_sc_hd cells instantiated by name, no synthesis.

or64     X = |A[63:0]: four fustr_hd__dom_or16_1 (domino, evaluate at CLK=1)
         merged by a static sky130_fd_sc_hd__or4_1 (the domino outputs rise
         monotonically in evaluation, so a non-inverting static OR follows
         them); CLK is distributed to the four domino gates by a
         sky130_fd_sc_hd__clkbuf_2.
allcells one instance of every logic cell of our library that is in
         lef/fustr_hd.lef, inputs from ports (or from tielo/tiehi), every
         output on a port; CLK through a kit clkbuf.  tap, fill and decap are
         placed by the flow (tapcell, filler placement).

or64_hs  the same function on the 2.38 um row from our hd238 cells only (no
         kit cell fits a 2.38 um row): four fustr_hs__dom_or16_1 merged by a
         domino fustr_hs__dom_or4_1 clocked with them -- a monotonic merge: in
         evaluation the dom_or16 outputs only rise, which is what the dom_or4
         inputs require, and in precharge (CLK=0) all are low; CLK is
         distributed by fustr_hs__buf_2.
allcells_hs every logic cell of the hd238 row once (the cells of
         build/blocks_hs/views, i.e. those that fit the row); CLK through our
         fustr_hs__buf_2 (the buf_2 instance), tielo on the last input of each
         domino OR, tiehi on the fustr_hs__inv_1 input.

    python3 -m fustr.blocks.netlist    -> rewrites blocks/*/<block>.v
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import circuits as C
from ..layout import ROOT

KIT = "sky130_fd_sc_hd__"
BLOCKS_DIR = ROOT / "blocks"
PHYSICAL = ("tap", "fill_1", "fill_2", "fill_4", "decap")   # placed by the flow


class Block:
    def __init__(self, name):
        self.name = name
        self.inputs, self.outputs, self.insts = [], [], []   # ports: (name, width|None)

    def inst(self, master, name, conn):
        self.insts.append((master, name, dict(conn)))

    def verilog(self, header: str) -> str:
        def decl(kind, ports):
            return [f"  {kind} {'[%d:0] ' % (w - 1) if w else ''}{p};" for p, w in ports]
        ports = [p for p, _ in self.inputs + self.outputs]
        nets = sorted({n for _, _, c in self.insts for n in c.values()
                       if "[" not in n and n not in ports})
        out = [f"// {l}" if l else "//" for l in header.strip().splitlines()]
        out += [f"module {self.name} ({', '.join(ports)});"]
        out += decl("input", self.inputs) + decl("output", self.outputs)
        out += [f"  wire {n};" for n in nets]
        for m, n, c in self.insts:
            pins = ", ".join(f".{p}({v})" for p, v in c.items())
            out.append(f"  {m} {n} ({pins});")
        out.append("endmodule")
        return "\n".join(out) + "\n"


def or64() -> Block:
    b = Block("or64")
    b.inputs = [("A", 64), ("CLK", None)]
    b.outputs = [("X", None)]
    b.inst(KIT + "clkbuf_2", "clkbuf", {"A": "CLK", "X": "clk_d"})
    for i in range(4):
        conn = {f"A{k}": f"A[{16 * i + k}]" for k in range(16)}
        conn.update(CLK="clk_d", X=f"d{i}")
        b.inst(C.full_name("dom_or16_1"), f"dom{i}", conn)
    b.inst(KIT + "or4_1", "merge", {"A": "d0", "B": "d1", "C": "d2", "D": "d3", "X": "X"})
    return b


HS = "fustr_hs"          # hd238 prefix (templates/hd238.yaml library_prefix)
HS_CELLS = ["buf_2", "clkinv_2", "dom_or4_1", "dom_or8_1", "dom_or16_1", "domkc_or8_1",
            "domkc_or16_1", "inv_1", "inv_4", "tiehi", "tielo"]   # hd238 logic cells (fitted)


def or64_hs() -> Block:
    b = Block("or64_hs")
    b.inputs = [("A", 64), ("CLK", None)]
    b.outputs = [("X", None)]
    b.inst(f"{HS}__buf_2", "clkbuf", {"A": "CLK", "X": "clk_d"})
    for i in range(4):
        conn = {f"A{k}": f"A[{16 * i + k}]" for k in range(16)}
        conn.update(CLK="clk_d", X=f"d{i}")
        b.inst(f"{HS}__dom_or16_1", f"dom{i}", conn)
    b.inst(f"{HS}__dom_or4_1", "merge", {"A0": "d0", "A1": "d1", "A2": "d2", "A3": "d3",
                                         "CLK": "clk_d", "X": "X"})
    return b


def allcells_hs(cells=HS_CELLS) -> Block:
    """Every hd238 logic cell once, our cells only."""
    b = Block("allcells_hs")
    logic = [c for c in C.CELLS if c in cells and c not in PHYSICAL]
    b.inst(f"{HS}__tielo", "tielo", {"LO": "tie_lo"})
    b.inst(f"{HS}__tiehi", "tiehi", {"HI": "tie_hi"})
    b.inst(f"{HS}__buf_2", "buf_2", {"A": "CLK", "X": "clk_d"})
    n_in, outs = 0, 0
    for c in logic:
        if c in ("tielo", "tiehi", "buf_2"):
            continue
        conn = {}
        for p in C.CELLS[c]["pins"]:
            if p == C.CELLS[c].get("clock"):
                conn[p] = "clk_d"
            elif C.pin_direction(c, p) == "output":
                conn[p] = f"Y[{outs}]"
                outs += 1
            else:
                conn[p] = None
        data = [p for p, v in conn.items() if v is None]
        for i, p in enumerate(data):
            if c == "inv_1":
                conn[p] = "tie_hi"
            elif c.startswith("dom") and i == len(data) - 1:
                conn[p] = "tie_lo"
            else:
                conn[p] = f"A[{n_in}]"
                n_in += 1
        b.inst(f"{HS}__{c}", c, conn)
    b.inputs = [("A", n_in), ("CLK", None)]
    b.outputs = [("Y", outs)]
    return b


def lef_cells(lef: Path) -> list[str]:
    names = re.findall(r"^MACRO (\S+)$", lef.read_text(), re.M)
    return [n.split("__", 1)[1] for n in names if n.startswith(C.LIB + "__")]


def allcells(cells) -> Block:
    """Every logic cell in `cells` once (circuits.py order)."""
    b = Block("allcells")
    logic = [c for c in C.CELLS if c in cells and c not in PHYSICAL]
    ins, outs = [], []
    tie = {}
    for t in ("tielo", "tiehi"):
        if t in logic:
            tie[t] = f"tie_{t[3:]}"
            b.inst(C.full_name(t), t, {C.CELLS[t]["pins"][0]: tie[t]})
    b.inst(KIT + "clkbuf_2", "clkbuf", {"A": "CLK", "X": "clk_d"})
    n_in = 0
    for c in logic:
        if c in ("tielo", "tiehi"):
            continue
        conn = {}
        for p in C.CELLS[c]["pins"]:
            if p == C.CELLS[c].get("clock"):
                conn[p] = "clk_d"
            elif p == "VBK":
                conn[p] = "VBK"
            elif C.pin_direction(c, p) == "output":
                conn[p] = f"Y[{len(outs)}]"
                outs.append((c, p))
            else:
                conn[p] = None
        # the last input of each domino OR is tied low (tielo), as an unused
        # input would be; all other inputs (and every dual-rail DCVS input) from ports
        data = [p for p, v in conn.items() if v is None]
        for i, p in enumerate(data):
            if "tielo" in tie and c.startswith("dom") and i == len(data) - 1:
                conn[p] = tie["tielo"]
            else:
                conn[p] = f"A[{n_in}]"
                n_in += 1
        b.inst(C.full_name(c), c, conn)
    # tiehi drives one inverter input when both exist
    if "tiehi" in tie:
        b.inst(KIT + "inv_1", "kit_inv", {"A": tie["tiehi"], "Y": f"Y[{len(outs)}]"})
        outs.append(("kit_inv", "Y"))
    b.inputs = [("A", n_in), ("CLK", None)] + ([("VBK", None)] if "domkb_or8_1" in logic else [])
    b.outputs = [("Y", len(outs))]
    return b



FAMILY = {"dcvs": "dcvs_", "domino": "dom"}          # cell-name prefix of each clocked family


def data_ports(b: Block, family: str) -> list[str]:
    """The block's input port bits (e.g. 'A[54]') that drive a data input (not
    the clock, not VBK) of one of our cells of `family` ('dcvs': dcvs_*,
    'domino': dom*), in netlist order.  blocks/<b>/constraint.sdc launches
    the DCVS ones at the CLK falling edge (their inputs must not change while
    CLK is high)."""
    ports = {p for p, _ in b.inputs}
    out = []
    for m, _, conn in b.insts:
        cell = m.split("__", 1)[1] if "__" in m and not m.startswith(KIT) else None
        if cell not in C.CELLS or not cell.startswith(FAMILY[family]):
            continue
        for pin, net in conn.items():
            if pin in (C.CELLS[cell].get("clock"), "VBK") or C.pin_direction(cell, pin) != "input":
                continue
            if net.split("[", 1)[0] in ports and net not in out:
                out.append(net)
    return out

HEADER = {
    "or64": "or64: X = |A[63:0] -- four fustr_hd__dom_or16_1 (domino) + static sky130_fd_sc_hd__or4_1 merge,\n"
            "CLK -> sky130_fd_sc_hd__clkbuf_2 -> the four domino CLK pins.\n"
            "Written by python3 -m fustr.blocks.netlist (structural, no synthesis).",
    "allcells": "allcells: every logic cell of lef/fustr_hd.lef once; tap/fill/decap placed by the flow.\n"
                "Written by python3 -m fustr.blocks.netlist from the committed LEF's cell list.",
    "or64_hs": "or64_hs: X = |A[63:0] on the 2.38 um row -- four fustr_hs__dom_or16_1 (domino) merged by a\n"
               "domino fustr_hs__dom_or4_1 on the same CLK (monotonic merge: the dom_or16 outputs only rise in\n"
               "evaluation); CLK -> fustr_hs__buf_2 -> the five domino CLK pins. Our hd238 cells only.\n"
               "Written by python3 -m fustr.blocks.netlist (structural, no synthesis).",
    "allcells_hs": "allcells_hs: every logic cell of the hd238 row once (our cells only); tap/fill/decap placed by the flow.\n"
                   "Written by python3 -m fustr.blocks.netlist.",
}


def blocks(lef: Path | None = None) -> dict:
    lef = lef or ROOT / "lef" / "fustr_hd.lef"
    return {"or64": or64(), "allcells": allcells(lef_cells(lef)),
            "or64_hs": or64_hs(), "allcells_hs": allcells_hs()}


def write(lef: Path | None = None) -> list[Path]:
    out = []
    for name, b in blocks(lef).items():
        p = BLOCKS_DIR / name / f"{name}.v"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(b.verilog(HEADER[name]))
        out.append(p)
    return out


if __name__ == "__main__":
    for p in write():
        print(f"[netlist] {p}")
