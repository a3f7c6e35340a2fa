"""Circuit descriptions of every Fustr cell: the designer's transistor lists.

Device flavours: precharge pfets are pfet_01v8 (as the user asked); keepers
and every other pfet are pfet_01v8_hvt, as in sky130_fd_sc_hd, so that the
HVTP band of our cells merges with the kit's on abutment.

This is the *schematic* source: `fustr.schematic` turns each entry into an
xschem 3.4 .sch/.sym pair (cells/<cell>/), and xschem netlists those for LVS.
The layouts (fustr/layouts.py) are drawn independently; nothing here is read
from a layout.

Device tuple: (name, model, drain, gate, source, bulk, W_um, L_um)
"""

LIB = "fustr_hd"

NF, NL, PF, PH = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"

SUPPLY = ["VGND", "VNB", "VPB", "VPWR"]

# sizes (um) -- chosen so that every device fits a 2.38 um row as drawn
W_EVAL = 0.42
W_FOOT = 0.42          # per finger, two fingers
W_PRE = 0.42
W_KEEP, L_KEEP = 0.42, 0.50
W_INVN, W_INVP = 0.42, 0.64
W_AUX = 0.42           # keeper-control network devices
L_MIN = 0.15


def _d(name, model, d, g, s, b, w, l=L_MIN):
    return (name, model, d, g, s, b, w, l)


def _inv(tag, a, y, wn=W_INVN, wp=W_INVP, pmodel=None):
    return [_d(f"MN{tag}", NF, y, a, "VGND", "VNB", wn),
            _d(f"MP{tag}", pmodel or PH, y, a, "VPWR", "VPB", wp)]


def _footer():
    return [_d("MNF0", NF, "FOOT", "CLK", "VGND", "VNB", W_FOOT),
            _d("MNF1", NF, "FOOT", "CLK", "VGND", "VNB", W_FOOT)]


def dom_or(n, kind="dom"):
    """Footed domino OR-n.  kind: dom (conventional), kc (keeper-controlling
    network on the keeper gate), kb (bulk-driven keeper, gate on VBK)."""
    ins = [f"A{i}" for i in range(n)]
    dev = [_d("MPPRE", PF, "DYN", "CLK", "VPWR", "VPB", W_PRE)]
    dev += [_d(f"MNE{i}", NF, "DYN", a, "FOOT", "VNB", W_EVAL) for i, a in enumerate(ins)]
    dev += _footer()
    dev += _inv("O", "DYN", "X")
    pins = ins + ["CLK", "X"]
    if kind == "dom":
        dev.append(_d("MPK", PH, "DYN", "X", "VPWR", "VPB", W_KEEP, L_KEEP))
    else:
        ctl = "KG" if kind == "kc" else "KB"
        dev += _inv("C", "CLK", "CLKB", W_AUX, W_AUX)
        dev += [_d("MPPC", PH, ctl, "CLK", "VPWR", "VPB", W_AUX),
                _d("MNTG", NF, ctl, "CLK", "X", "VNB", W_AUX),
                _d("MPTG", PH, ctl, "CLKB", "X", "VPB", W_AUX)]
        if kind == "kc":
            dev.append(_d("MPK", PH, "DYN", "KG", "VPWR", "VPB", W_KEEP, L_KEEP))
        else:
            dev.append(_d("MPK", PH, "DYN", "VBK", "VPWR", "KB", W_KEEP, L_KEEP))
            pins.append("VBK")
    return {"pins": pins, "devices": dev,
            "function": "X = " + " | ".join(ins) + " (evaluate: CLK=1)",
            "clock": "CLK"}


def dcvs(kind):
    """Clocked DCVS: two precharged rails D1/D0, NMOS tree, footer, keepers
    gated by the rail's own output, output inverters X=f, X_N=!f."""
    n = lambda nm, d, g, s: _d(nm, NF, d, g, s, "VNB", W_EVAL)
    if kind == "and2":
        ins = ["A", "A_N", "B", "B_N"]
        tree = [n("MNT0", "D1", "B", "N1"), n("MNT1", "N1", "A", "FOOT"),
                n("MNT2", "D0", "B_N", "N1"), n("MNT3", "D0", "A_N", "FOOT")]
        fn = "X = A & B"
    elif kind == "xor2":
        ins = ["A", "A_N", "B", "B_N"]
        tree = [n("MNT0", "NB1", "B", "FOOT"), n("MNT1", "NB0", "B_N", "FOOT"),
                n("MNT2", "D1", "A", "NB0"), n("MNT3", "D1", "A_N", "NB1"),
                n("MNT4", "D0", "A", "NB1"), n("MNT5", "D0", "A_N", "NB0")]
        fn = "X = A ^ B"
    elif kind == "xor3":
        ins = ["A", "A_N", "B", "B_N", "C", "C_N"]
        tree = [n("MNT0", "M1", "C", "FOOT"), n("MNT1", "M0", "C_N", "FOOT"),
                n("MNT2", "P1", "B", "M0"), n("MNT3", "P1", "B_N", "M1"),
                n("MNT4", "P0", "B", "M1"), n("MNT5", "P0", "B_N", "M0"),
                n("MNT6", "D1", "A", "P0"), n("MNT7", "D1", "A_N", "P1"),
                n("MNT8", "D0", "A", "P1"), n("MNT9", "D0", "A_N", "P0")]
        fn = "X = A ^ B ^ C"
    elif kind == "mux2":
        ins = ["A0", "A0_N", "A1", "A1_N", "S", "S_N"]
        tree = [n("MNT0", "Q1", "S", "FOOT"), n("MNT1", "Q0", "S_N", "FOOT"),
                n("MNT2", "D1", "A1", "Q1"), n("MNT3", "D0", "A1_N", "Q1"),
                n("MNT4", "D1", "A0", "Q0"), n("MNT5", "D0", "A0_N", "Q0")]
        fn = "X = S ? A1 : A0"
    else:
        raise ValueError(kind)
    # D1 low  -> X high (f true); D0 low -> X_N high
    dev = [_d("MPP1", PF, "D1", "CLK", "VPWR", "VPB", W_PRE),
           _d("MPP0", PF, "D0", "CLK", "VPWR", "VPB", W_PRE),
           _d("MPK1", PH, "D1", "X", "VPWR", "VPB", W_KEEP, L_KEEP),
           _d("MPK0", PH, "D0", "X_N", "VPWR", "VPB", W_KEEP, L_KEEP)]
    dev += tree + _footer() + _inv("O1", "D1", "X") + _inv("O0", "D0", "X_N")
    return {"pins": ins + ["CLK", "X", "X_N"], "devices": dev,
            "function": fn + ", X_N = !X (evaluate: CLK=1)", "clock": "CLK"}


def _fingers(tag, model, d, g, s, b, w, k):
    return [_d(f"{tag}{i}", model, d, g, s, b, w) for i in range(k)]


CELLS = {}
for _n in (4, 8, 16):
    CELLS[f"dom_or{_n}_1"] = dom_or(_n, "dom")
for _n in (8, 16):
    CELLS[f"domkc_or{_n}_1"] = dom_or(_n, "kc")
CELLS["domkb_or8_1"] = dom_or(8, "kb")
for _k in ("and2", "xor2", "xor3", "mux2"):
    CELLS[f"dcvs_{_k}_1"] = dcvs(_k)

CELLS["inv_1"] = {"pins": ["A", "Y"], "devices": _inv("0", "A", "Y"), "function": "Y = !A"}
CELLS["inv_4"] = {"pins": ["A", "Y"], "function": "Y = !A",
                  "devices": _fingers("MN", NF, "Y", "A", "VGND", "VNB", W_INVN, 4)
                  + _fingers("MP", PH, "Y", "A", "VPWR", "VPB", W_INVP, 4)}
CELLS["clkinv_2"] = {"pins": ["A", "Y"], "function": "Y = !A",
                     "devices": _fingers("MN", NF, "Y", "A", "VGND", "VNB", W_INVN, 2)
                     + _fingers("MP", PH, "Y", "A", "VPWR", "VPB", W_INVP, 2)}
CELLS["buf_2"] = {"pins": ["A", "X"], "function": "X = A",
                  "devices": _inv("I", "A", "XB")
                  + _fingers("MNO", NF, "X", "XB", "VGND", "VNB", W_INVN, 2)
                  + _fingers("MPO", PH, "X", "XB", "VPWR", "VPB", W_INVP, 2)}
CELLS["tiehi"] = {"pins": ["HI"], "function": "HI = 1",
                  "devices": [_d("MP0", PH, "HI", "LOI", "VPWR", "VPB", W_INVP),
                              _d("MN0", NF, "LOI", "HI", "VGND", "VNB", W_INVN)]}
CELLS["tielo"] = {"pins": ["LO"], "function": "LO = 0",
                  "devices": [_d("MN0", NF, "LO", "HII", "VGND", "VNB", W_INVN),
                              _d("MP0", PH, "HII", "LO", "VPWR", "VPB", W_INVP)]}
CELLS["decap"] = {"pins": [], "function": "decoupling capacitance",
                  "devices": [_d("MN0", NF, "VGND", "VPWR", "VGND", "VNB", W_INVN, 1.0),
                              _d("MP0", PH, "VPWR", "VGND", "VPWR", "VPB", W_INVP, 1.0)]}
CELLS["tap"] = {"pins": [], "function": "well and substrate tap", "devices": [],
                "supply": ["VGND", "VPWR"]}
for _w in (1, 2, 4):
    CELLS[f"fill_{_w}"] = {"pins": [], "function": "filler", "devices": []}

# Liberty cell_footprint of every cell (written as <library prefix>__<footprint>
# by fustr/char/liberty.py and fustr/views/interim_lib.py).  A resizer run with
# footprint matching (OpenROAD -match_cell_footprint) swaps only cells that
# share one: the drives of one function (inv_1 / inv_4).  buf and clkinv are
# their own; each dynamic cell kind is its own, so that a domino cell is never
# swapped for a keeper-controlled one of the same function (dom_or8_1 /
# domkc_or8_1).
FOOTPRINTS = {
    "dom_or4_1": "dom_or4", "dom_or8_1": "dom_or8", "dom_or16_1": "dom_or16",
    "domkc_or8_1": "domkc_or8", "domkc_or16_1": "domkc_or16", "domkb_or8_1": "domkb_or8",
    "dcvs_and2_1": "dcvs_and2", "dcvs_xor2_1": "dcvs_xor2", "dcvs_xor3_1": "dcvs_xor3",
    "dcvs_mux2_1": "dcvs_mux2",
    "inv_1": "inv", "inv_4": "inv", "clkinv_2": "clkinv", "buf_2": "buf",
    "tiehi": "tiehi", "tielo": "tielo", "decap": "decap", "tap": "tap",
    "fill_1": "fill", "fill_2": "fill", "fill_4": "fill",
}

for _c in CELLS.values():
    _c.setdefault("supply", SUPPLY)
    _c.setdefault("clock", None)


def full_name(cell):
    return f"{LIB}__{cell}"


def pin_direction(cell, pin):
    if pin in ("X", "Y", "X_N", "HI", "LO"):
        return "output"
    if pin in SUPPLY:
        return "inout"
    return "input"
