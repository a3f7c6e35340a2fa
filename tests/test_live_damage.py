"""Live damaged copies, each one step past its limit, checked by the real tools
(issue 28, item 3).  TOOL RUNS: Magic (drc(full), extraction), netgen with
the kit setup, the kit's KLayout deck (fustr.kdrc), the LEF-vs-layout check,
on real cells of `make hd272` (build/hd272; built here if missing) copied
into a pytest tmp folder and damaged there by tests/damage.py.

- spacing: li one grid step (0.005 um) below li.3 on inv_1: Magic and the
  deck both fail (the undamaged copy has no li.3 in either);
- LEF: one pin rectangle 0.005 um off its shape (the committed LEF against
  the layout's GDS): the LEF check fails (the unmoved copy passes);
- W and L: the kit setup's netgen tolerance is read from sky130A_setup.tcl
  (`property ... tolerance {l 0.01} {w 0.01}`: 1 %).  A device's W (and, in a
  separate copy, its L) set just past it in the real extracted netlist fails
  netgen; just inside it netgen matches (the pair), and the cell LVS still
  fails there on W/L to the nm.  One grid step of W and of L drawn in the
  layout: Magic DRC 0, LVS fails (LVS alone);
- port order: two ports swapped in the `.subckt` line only: netgen matches
  (pins by name), the cell LVS fails on the port order; the same with the
  two ports' numbers swapped in the layout;
- dcvs_mux2_1 (X = S ? A1 : A0, not symmetric in A0/A1): A0 and A1 swapped
  in the layout, port order kept: netgen fails;
- block LVS: a two-cell block (extracted cells, routed netlist in Verilog)
  through fustr.blocks.check.lvs: matches; one device's W just past the
  tolerance fails on netgen's property error, just inside it (netgen
  matches) on W/L to the nm.
"""
import re
from pathlib import Path

import pytest
import yaml

import damage
from fustr import circuits as C, signoff
from fustr.layout import ROOT
from fustr.views import lefcheck

CELLS = ["inv_1", "dcvs_mux2_1"]
MUX = C.full_name("dcvs_mux2_1")
INV = C.full_name("inv_1")


def li3_um():
    """li.3 (li spacing) from rules/sky130.yaml, the value the generators draw to."""
    r = yaml.safe_load((ROOT / "rules" / "sky130.yaml").read_text())
    (v,) = [s["value"] for s in r["spacing"] if s["rule"] == "li.3"]
    return v


def netgen_tolerance(prop: str) -> float:
    """The kit setup's netgen tolerance of W or L for the MOSFETs (sky130A_setup.tcl)."""
    text = Path(signoff.NETGEN_SETUP).read_text()
    vals = {float(v) for v in re.findall(rf"tolerance\s+\{{l\s+([\d.]+)\}}\s+\{{w\s+[\d.]+\}}" if prop == "l"
                                         else rf"tolerance\s+\{{l\s+[\d.]+\}}\s+\{{w\s+([\d.]+)\}}", text)}
    if not vals:
        raise RuntimeError(f"{signoff.NETGEN_SETUP}: no MOSFET {prop} tolerance")
    return min(vals)


@pytest.fixture(scope="module")
def built(need):
    need("magic", "netgen", "klayout", files=[signoff.NETGEN_SETUP])
    return damage.hd272_build(CELLS)


@pytest.fixture
def copy(built, tmp_path):
    return damage.copy_build(built, tmp_path / "b")


def _netgen_only(wd: Path):
    """netgen's own verdict of the last run in wd (its log)."""
    return signoff.lvs_verdict((wd / "lvs.log").read_text())


# ---- spacing one grid step below li.3: Magic drc(full) and the KLayout deck -----------------

def _li3(counts):
    return sum(n for d in counts.values() for r, n in d.items() if r.startswith("li.3"))


def test_spacing_one_step_below_li3(copy):
    rule = li3_um()
    assert rule == 0.17
    n0, why0 = damage.magic_drc(copy, "inv_1")
    k0 = damage.klayout_drc(copy, "inv_1")
    assert n0 == 0 and _li3(k0) == 0, (why0, k0)
    what, left = damage.spacing_cut(copy, "inv_1", "locali", rule, round(rule - damage.GRID_UM, 3))
    assert left == pytest.approx(0.165)
    n, why = damage.magic_drc(copy, "inv_1")
    assert n > 0 and any("li.3" in w for _, w in why), (what, why)
    counts = damage.klayout_drc(copy, "inv_1")
    assert _li3(counts) > 0, (what, counts)
    print(f"\nDAMAGE spacing: {what}; Magic {n}: {why}; deck li.3: {_li3(counts)}")


# ---- a LEF pin 0.005 um off its shape -----------------------------------------------------

@pytest.mark.parametrize("macro, pin, dx, dy", [
    (INV, "A", damage.GRID_UM, 0.0),
    (INV, "Y", 0.0, -damage.GRID_UM),
    (MUX, "A0", -damage.GRID_UM, 0.0),
])
def test_lef_pin_one_step_off(built, tmp_path, macro, pin, dx, dy):
    lef = ROOT / "lef" / "fustr_hd.lef"
    same = tmp_path / "same.lef"
    damage.move_lef_pin(lef, same, macro, pin, 0.0, 0.0)
    err, n = lefcheck.check(same, built / "gds", cells=[macro])
    assert n == 1 and err == [], err
    bad = tmp_path / "bad.lef"
    what = damage.move_lef_pin(lef, bad, macro, pin, dx, dy)
    err, n = lefcheck.check(bad, built / "gds", cells=[macro])
    assert n == 1 and len(err) == 1 and f"{macro}/{pin}:" in err[0] and "not on the layout shapes" in err[0], (what, err)
    print(f"\nDAMAGE LEF: {what}: {err[0]}")


# ---- W and L just past netgen's tolerance (netlist), one grid step (layout) ---------------

def _extracted(copy, cell):
    return signoff.extract(cell, copy)


def _first_device(path, name, model_part):
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        if t and t[0].startswith("X") and any(model_part in x for x in t) and "w=" in ln:
            return t[0]
    raise RuntimeError(f"{path}: no {model_part} device")


@pytest.mark.parametrize("prop", ["w", "l"])
def test_wl_just_past_netgen_tolerance(copy, tmp_path, prop):
    tol = netgen_tolerance(prop)
    assert tol == 0.01
    lay = _extracted(copy, "inv_1")
    sch = copy / "sch" / f"{INV}.spice"
    inst = _first_device(lay, INV, "nfet")
    wd = tmp_path / "wd"
    wd.mkdir()
    out = {}
    for side, k in (("inside", 0.99), ("past", 1.01)):
        dam = tmp_path / f"{side}.spice"
        old = damage.get_property(lay, INV, inst, prop)
        what, old, new = damage.set_property(lay, dam, INV, inst, prop, round(old * (1 + k * tol), 6))
        full = signoff.lvs("inv_1", dam, sch, wd)
        out[side] = (what, (new - old) / old, _netgen_only(wd), full)
    what, rel, ng, full = out["inside"]
    assert ng == (True, "match"), (what, ng)                  # netgen: inside its tolerance
    assert not full[0] and "W/L differ" in full[1], full      # the cell LVS: to the nm
    what, rel, ng, full = out["past"]
    assert ng == (False, "property (W/L) errors"), (what, ng)
    assert not full[0] and "property" in full[1], full
    for side, (what, rel, ng, full) in out.items():
        print(f"\nDAMAGE {prop.upper()} {side}: {what} ({rel * 100:+.2f} % vs netgen {tol * 100:g} %); "
              f"netgen: {ng[1]}; cell LVS: {full[1]}")


@pytest.mark.parametrize("case", ["w_past", "w_inside", "l_past"])
def test_wl_one_grid_step_in_the_layout(copy, tmp_path, case):
    """A device drawn one grid step (0.005 um) wider or longer: Magic DRC 0;
    the nfet's W 0.42 -> 0.425 (+1.19 %) and L 0.15 -> 0.155 (+3.3 %) are past
    netgen's 1 % (property error), the pfet's W 0.64 -> 0.645 (+0.78 %) is
    inside it (netgen matches) and caught by W/L to the nm: LVS alone fails."""
    if case == "w_past":
        what = damage.widen_channel(copy, "inv_1", "nmos", "ndiff", edge="top")
    elif case == "w_inside":
        what = damage.widen_channel(copy, "inv_1", "pmoshvt", "pdiff", edge="bottom")
    else:
        what = damage.lengthen_gate(copy, "inv_1", "nmos", "ndiff")
    n, why = damage.magic_drc(copy, "inv_1")
    ok, msg = damage.lvs(copy, "inv_1")
    ng = _netgen_only(copy / "work" / "inv_1")
    assert n == 0, (what, why)
    assert not ok, (what, msg)
    if case == "w_inside":
        assert ng == (True, "match") and "W/L differ" in msg, (what, ng, msg)
    else:
        assert ng == (False, "property (W/L) errors") and "property" in msg, (what, ng, msg)
    print(f"\nDAMAGE layout {case}: {what}; Magic DRC {n}; netgen: {ng[1]}; cell LVS: {msg}")


# ---- two ports swapped in the .subckt line only ---------------------------------------------

def test_ports_swapped_in_the_subckt_line_only(copy, tmp_path):
    lay = _extracted(copy, "dcvs_mux2_1")
    sch = copy / "sch" / f"{MUX}.spice"
    wd = tmp_path / "wd"
    wd.mkdir()
    assert signoff.lvs("dcvs_mux2_1", lay, sch, wd) == (True, "match")
    dam = tmp_path / "swapped.spice"
    what = damage.swap_subckt_ports(lay, dam, MUX, "A0", "A1")
    ng = signoff.netgen_lvs(dam, MUX, sch, MUX, wd)
    assert ng == (True, "match"), ng            # netgen matches pins by name: it passes
    ok, why = signoff.lvs("dcvs_mux2_1", dam, sch, wd)
    assert not ok and "port order differs" in why, why
    print(f"\nDAMAGE port order: {what}; netgen: {ng[1]}; cell LVS: {why}")


def test_port_numbers_swapped_in_the_layout(copy):
    what = damage.swap_port_numbers(copy, "dcvs_mux2_1", "A0", "A1")
    n, why = damage.magic_drc(copy, "dcvs_mux2_1")
    ok, msg = damage.lvs(copy, "dcvs_mux2_1")
    assert n == 0 and not ok and "port order differs" in msg, (what, why, msg)
    print(f"\nDAMAGE port numbers: {what}; Magic DRC {n}; cell LVS: {msg}")


# ---- two inputs of dcvs_mux2_1 swapped ------------------------------------------------------

def test_mux_inputs_swapped(copy, tmp_path):
    """A0 and A1 trade places in the layout (labels swapped, then their port
    numbers, so the .subckt order stays the schematic's): only the wiring
    differs, and netgen fails it."""
    ok, msg = damage.lvs(copy, "dcvs_mux2_1")
    assert ok, msg
    what = damage.swap_pins(copy, "dcvs_mux2_1", "A0", "A1")
    what += "; " + damage.swap_port_numbers(copy, "dcvs_mux2_1", "A0", "A1")
    lay = _extracted(copy, "dcvs_mux2_1")
    assert signoff.subckt_port_order(lay, MUX) == signoff.subckt_port_order(copy / "sch" / f"{MUX}.spice", MUX)
    ok, msg = signoff.lvs("dcvs_mux2_1", lay, copy / "sch" / f"{MUX}.spice", tmp_path)
    ng = _netgen_only(tmp_path)
    assert not ok and not ng[0] and "port order" not in msg, (what, msg)
    print(f"\nDAMAGE mux inputs: {what}; netgen: {ng[1]}; cell LVS: {msg}")


# ---- block LVS: netgen's property check and W/L to the nm ------------------------------------

BLK_V = """module blk (A, Y, VDD, VSS);
 input A;
 output Y;
 inout VDD;
 inout VSS;
 wire m;
 fustr_hd__inv_1 u1 (.A(A), .Y(m), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 fustr_hd__inv_1 u2 (.A(m), .Y(Y), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
endmodule
"""


def _block_layout(cell_sp: Path, out: Path, w=None):
    """A block as an extraction writes it: the extracted cell's .subckt (its W
    of the first nfet set to w), two instances wired A -> m -> Y."""
    text = cell_sp.read_text()
    ports = signoff.subckt_port_order(cell_sp, INV)
    if w is not None:
        inst = _first_device(cell_sp, INV, "nfet")
        damage.set_property(cell_sp, out, INV, inst, "w", w)
        text = out.read_text()
    conn = lambda a, y: " ".join({"A": a, "Y": y, "VGND": "VSS", "VNB": "VSS",
                                  "VPB": "VDD", "VPWR": "VDD"}[p] for p in ports)
    out.write_text(text + f"\n.subckt blk A Y VDD VSS\nXi0 {conn('A', 'm')} {INV}\n"
                   f"Xi1 {conn('m', 'Y')} {INV}\n.ends\n")
    return out


def test_block_lvs_wl(copy, tmp_path):
    from fustr.blocks import check
    cell_sp = _extracted(copy, "inv_1")
    sch = copy / "sch" / f"{INV}.spice"
    v = tmp_path / "blk.v"
    v.write_text(BLK_V)
    tol = netgen_tolerance("w")
    w0 = damage.get_property(cell_sp, INV, _first_device(cell_sp, INV, "nfet"), "w")
    res = {}
    for side, w in (("equal", None), ("inside", round(w0 * (1 + 0.99 * tol), 6)),
                    ("past", round(w0 * (1 + 1.01 * tol), 6))):
        wd = tmp_path / side.replace(" ", "_")
        wd.mkdir()
        lay = _block_layout(cell_sp, wd / "lay.spice", w)
        res[side] = (w, check.lvs(lay, v, [sch], "blk", wd), _netgen_only(wd))
    assert res["equal"][1] == (True, "match"), res["equal"]
    w, full, ng = res["past"]
    assert ng == (False, "property (W/L) errors") and not full[0], res["past"]
    w, full, ng = res["inside"]
    assert ng == (True, "match") and not full[0] and "W/L differ" in full[1], res["inside"]
    for side, (w, full, ng) in res.items():
        print(f"\nDAMAGE block {side}: W {w0} -> {w}; netgen: {ng[1]}; block LVS: {full[1]}")
