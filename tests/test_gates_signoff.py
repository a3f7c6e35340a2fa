"""Gates of the sign-off stages (make hd272 / hd238 / lef), each with a case just
inside its limit that passes and one just outside that fails.  No tool runs:
netgen's output is recorded in tests/fixtures/netgen (record.sh), layouts for
the LEF check are written here with klayout.db.  The mutation list
tests/mutations/signoff.yaml names these tests."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from fustr import flow, kdrc, kitxor, magic, signoff, unmet
from fustr.layout import ROOT, LayoutError
from fustr.views import lef as lefmod, lefcheck

NG = Path(__file__).parent / "fixtures" / "netgen"
MUX = "fustr_hd__dcvs_mux2_1"


# ---- Magic DRC count -------------------------------------------------------------

def test_magic_count_read():
    assert magic.parse_drc("FUSTR_DRC_COUNT 0\n") == (0, [])
    n, why = magic.parse_drc("FUSTR_DRC_COUNT 1\nFUSTR_DRC_WHY 1 Metal1 spacing < 0.14um (met1.2)\n")
    assert n == 1 and why == [(1, "Metal1 spacing < 0.14um (met1.2)")]


def test_magic_no_count_is_an_error():
    with pytest.raises(RuntimeError, match="no count"):
        magic.parse_drc("Loading DRC for sky130A\nError: cell not found\n")


# ---- a signed-off cell, an array, the run ------------------------------------------

def test_cell_clean_passes():
    assert flow.cell_faults(0, True, 0, True, ()) == []


@pytest.mark.parametrize("args, word", [
    ((1, True, 0, True, ()), "Magic DRC 1"),
    ((0, False, 0, True, ()), "LVS"),
    ((0, True, 1, True, ()), "KLayout 1"),
    ((0, True, None, True, ()), "KLayout not run"),
    ((0, True, 0, False, ()), "kit cell"),
    ((0, True, 0, True, (("hvtp.4", [0, 0, 1, 1], "hint", 0.355),)), "hvtp.4 1"),
    ((None, True, 0, True, ()), "Magic DRC None"),
])
def test_cell_one_fault_fails(args, word):
    why = flow.cell_faults(*args)
    assert len(why) == 1 and word in why[0]


def test_array_gate():
    assert flow.array_faults(0, 0) == []
    assert flow.array_faults(1, 0) == ["Magic DRC 1"]
    assert flow.array_faults(0, 1) == ["KLayout 1"]
    assert flow.array_faults(0, None) == ["KLayout not run"]


class _K:
    def __init__(self, counts):
        self.counts = counts


def test_kcount_unchecked_is_none():
    k = _K({"tapwrap_inv_1": {}, "a.gds::abut_all": {"m1.2": 2}})
    assert flow.kcount(k, "tapwrap_inv_1") == 0
    assert flow.kcount(k, "abut_all") == 2
    assert flow.kcount(k, "tapwrap_buf_2") is None      # its GDS never reached the deck
    assert flow.kcount(None, "tapwrap_inv_1") is None


def _unit(key, x0):
    u = kdrc.Unit("a.gds", key, key, wcell=key)
    u.box = db.DBox(x0, -10, x0 + 20, 12.72)
    return u


def test_marker_outside_every_cell_fails_the_run():
    units = [_unit("tapwrap_inv_1", 0), _unit("tapwrap_buf_2", 30)]
    inside = ("m1.2", kdrc.WRAPPER, ["edge-pair: (31,1;31.1,1)/(31.2,1;31.3,1)"])
    outside = ("m1.2", kdrc.WRAPPER, ["edge-pair: (100,100;100.1,100)/(100.2,100;100.3,100)"])
    counts = kdrc.attribute(units, [inside])
    assert counts == {"tapwrap_inv_1": {}, "tapwrap_buf_2": {"m1.2": 1}}
    assert flow.run_faults(_K(counts)) == []
    counts = kdrc.attribute(units, [inside, outside])
    assert counts[kdrc.UNPLACED] == {"m1.2": 1}
    assert flow.orphan_markers(_K(counts)) == 1
    assert len(flow.run_faults(_K(counts))) == 1
    # the stage's own verdict: the run's faults are part of what it fails on
    assert flow.exit_status(flow.run_faults(_K(counts))) == 1


def test_marker_in_a_named_cell_counts_there():
    units = [_unit("tapwrap_inv_1", 0)]
    counts = kdrc.attribute(units, [("li.3", "tapwrap_inv_1", [])])
    assert counts == {"tapwrap_inv_1": {"li.3": 1}}


def test_exit_status():
    assert flow.exit_status([]) == 0
    assert flow.exit_status(["inv_1"]) == 1


# ---- the KLayout deck ran feol, beol and offgrid -------------------------------------

def test_deck_categories():
    assert kdrc.missing_categories(list(kdrc.REQUIRED_CATEGORIES) + ["nwell.1"]) == []
    for c in kdrc.REQUIRED_CATEGORIES:
        assert kdrc.missing_categories([x for x in kdrc.REQUIRED_CATEGORIES if x != c]) == [c]


def test_deck_categories_cover_feol_beol_offgrid():
    req = set(kdrc.REQUIRED_CATEGORIES)
    assert {"poly.1a", "difftap.1", "licon.1"} & req, "no feol category required"
    assert "m1.2" in req, "no beol category required"
    assert any(c.endswith("_OFFGRID") for c in req), "no offgrid category required"


# ---- LVS: netgen's verdict and the W/L of every device --------------------------------

def _lvs(case, lay="layout", sch="schematic"):
    return signoff.lvs_result((NG / f"{case}.txt").read_text(), NG / f"{lay}.spice", MUX,
                              NG / f"{sch}.spice", MUX)


def test_lvs_match():
    assert _lvs("match") == (True, "match")


@pytest.mark.parametrize("case, lay, sch, word", [
    ("w_step", "layout", "w_step", "W/L differ"),        # W one grid step off: inside netgen's 1 %
    ("l_step", "layout", "l_step", "W/L differ"),        # L one grid step off
    ("w_big", "layout", "w_big", "property"),            # netgen's own property error
    ("pins_swapped", "swap", "schematic", "pin"),        # S and A0 swapped
    ("pin_missing", "nopin", "schematic", "pin"),
    ("device_missing", "nodev", "schematic", "failed"),
])
def test_lvs_one_fault_fails(case, lay, sch, word):
    ok, why = _lvs(case, lay, sch)
    assert not ok and word in why


def test_lvs_no_final_result_fails():
    out = (NG / "match.txt").read_text().split("Final result:")[0]
    assert signoff.lvs_verdict(out) == (False, "netgen printed no final result")


def test_wl_exact_to_the_nm():
    assert signoff.wl_verdict(NG / "layout.spice", MUX, NG / "schematic.spice", MUX)[0]
    assert not signoff.wl_verdict(NG / "layout.spice", MUX, NG / "w_step.spice", MUX)[0]
    with pytest.raises(RuntimeError, match="no .subckt"):
        signoff.devices(NG / "layout.spice", "no_such_cell")


def test_spice_numbers():
    assert signoff.spice_number("420000u") == pytest.approx(0.42)
    assert signoff.spice_number("0.645") == 0.645
    assert signoff.spice_number("1meg") == 1e6 and signoff.spice_number("2") == 2.0
    with pytest.raises(ValueError):
        signoff.spice_number("w")


def test_wl_reads_the_kits_unit_suffixes(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt k A Y VGND VPWR VNB VPB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                   "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n")
    ext = tmp_path / "ext.spice"
    ext.write_text(".subckt k A Y VGND VPWR VNB VPB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                   "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt\n+ w=1 l=0.15\n.ends\n")
    assert signoff.wl_verdict(kit, "k", ext, "k")[0]
    ext.write_text(ext.read_text().replace("w=0.65", "w=0.655"))
    assert not signoff.wl_verdict(kit, "k", ext, "k")[0]


def test_wl_flattens_a_hierarchical_extraction(tmp_path):
    """A source extracted with its subcells (a kit macro built of kit cells)
    against its flat retargeted copy: the subcells' devices count, in
    parallel as netgen merges them; one W a grid step off in a subcell fails."""
    hier = tmp_path / "hier.spice"
    hier.write_text(".subckt inv A Y VGND VPWR VNB VPB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"
                    ".subckt top A Y VGND VPWR VNB VPB\nX0 A m VGND VPWR VNB VPB inv\n"
                    "X1 m Y VGND VPWR VNB VPB inv\nX2 m Y VGND VPWR VNB VPB inv\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt top A Y VGND VPWR VNB VPB\n"
                    "X0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                    "X1 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                    "X2 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15\n"
                    "X3 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15\n.ends\n")
    assert signoff.devices(hier, "top") == signoff.devices(flat, "top")
    assert signoff.wl_verdict(hier, "top", flat, "top")[0]
    hier.write_text(hier.read_text().replace("w=0.65", "w=0.655"))
    assert not signoff.wl_verdict(hier, "top", flat, "top")[0]


def test_ports_of_device_free_cells():
    assert signoff.ports_verdict(["VGND", "VPWR", "VPB", "VNB"], ["VPWR", "VGND", "VNB", "VPB"])[0]
    ok, why = signoff.ports_verdict(["VGND", "VPWR", "VPB"], ["VGND", "VPWR", "VPB", "VNB"])
    assert not ok and "differ" in why


def test_failing_cells():
    good = {"cell": "inv_1", "drc": 0, "lvs_ok": True, "lvs": "match"}
    assert signoff.failing([good]) == {}
    assert list(signoff.failing([good, {**good, "cell": "a", "drc": 1}])) == ["a"]
    assert list(signoff.failing([{**good, "lvs_ok": False}])) == ["inv_1"]
    assert "boom" in signoff.failing([{**good, "error": "boom"}])["inv_1"]


# ---- kit XOR: equal only when every layer's XOR is empty -------------------------------

def _regs(extra=None):
    r = {n: db.Region(db.Box(0, 0, 1000, 500 + 100 * i)) for i, n in enumerate(kitxor.LAYERS)}
    if extra:
        name, box = extra
        r[name] = (r[name] + db.Region(box)).merged()
    return r


def test_kit_xor_equal_and_one_grid_step_sliver():
    assert kitxor.equal(_regs(), _regs())
    for name in kitxor.LAYERS:        # a 5 nm (one grid step) sliver on one layer: not a copy
        assert not kitxor.equal(_regs(), _regs((name, db.Box(1000, 0, 1005, 300))))
        # the same area moved: bbox and area equal, XOR not empty
        a = {**_regs(), name: db.Region(db.Box(0, 0, 1000, 300))}
        b = {**_regs(), name: db.Region(db.Box(0, 5, 1000, 305)) + db.Region(db.Box(0, 0, 5, 1))}
        assert not kitxor.equal(a, b)


# ---- LEF against the layout ---------------------------------------------------------------

def _gds(tmp_path, name="fustr_hd__x"):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    box = lambda *v: db.DBox(*v)
    c.shapes(ly.layer(235, 4)).insert(box(0, 0, 1.38, 2.72))
    c.shapes(ly.layer(67, 20)).insert(box(0.2, 1.0, 0.5, 1.5))
    c.shapes(ly.layer(67, 5)).insert(db.DText("A", 0.3, 1.2))
    c.shapes(ly.layer(68, 20)).insert(box(0.8, 1.0, 1.2, 1.4))
    p = tmp_path / f"{name}.gds"
    ly.write(str(p))
    return p


def _lef(size="1.380 BY 2.720", pin="0.200 1.000 0.500 1.500", obs=("met1", "0.800 1.000 1.200 1.400")):
    return (f"MACRO fustr_hd__x\n  SIZE {size} ;\n  PIN A\n    PORT\n      LAYER li1 ;\n"
            f"        RECT {pin} ;\n    END\n  END A\n  OBS\n      LAYER {obs[0]} ;\n"
            f"        RECT {obs[1]} ;\n  END\nEND fustr_hd__x\n")


def _lefcheck(tmp_path, text):
    g = _gds(tmp_path)
    (tmp_path / "x.lef").write_text(text)
    return lefcheck.check(tmp_path / "x.lef", g.parent)


def test_lef_on_layout_passes(tmp_path):
    assert _lefcheck(tmp_path, _lef()) == ([], 1)


@pytest.mark.parametrize("lef, word", [
    (_lef(size="1.385 BY 2.720"), "SIZE"),                       # one grid step wide
    (_lef(size="1.380 BY 2.715"), "SIZE"),
    (_lef(pin="0.205 1.000 0.505 1.500"), "not on the layout shapes"),   # pin 0.005 um off
    (_lef(pin="0.200 0.995 0.500 1.495"), "not on the layout shapes"),
    (_lef(obs=("met2", "0.800 1.000 1.200 1.400")), "OBS"),         # OBS off its layer
    (_lef(obs=("met1", "0.800 1.000 1.205 1.400")), "OBS"),         # OBS 0.005 um past its shape
])
def test_lef_one_step_off_fails(tmp_path, lef, word):
    err, n = _lefcheck(tmp_path, lef)
    assert n == 1 and len(err) == 1 and word in err[0]


def test_lef_no_macro_checked_fails(tmp_path):
    err, n = _lefcheck(tmp_path, "VERSION 5.7 ;\nEND LIBRARY\n")
    assert n == 0 and err and "no macro checked" in err[0]


def test_lef_stage_verdict():
    assert lefmod.stage_faults([], {}) == []
    assert lefmod.stage_faults(["x: SIZE"], {}) == ["x: SIZE"]
    assert lefmod.stage_faults([], {"inv_1": "Magic wrote nothing"}) == ["inv_1 not drawn: Magic wrote nothing"]


def test_lef_stage_exit(tmp_path):
    g = _gds(tmp_path)
    (tmp_path / "x.lef").write_text(_lef())
    assert lefmod.check_stage(tmp_path / "x.lef", g.parent) == 0
    assert lefmod.check_stage(tmp_path / "x.lef", g.parent, {"inv_1": "no layout"}) == 1
    (tmp_path / "y.lef").write_text(_lef(pin="0.205 1.000 0.505 1.500"))
    assert lefmod.check_stage(tmp_path / "y.lef", g.parent) == 1


# ---- the unmet list -------------------------------------------------------------------------

def test_unmet_lists_what_is_not_met(tmp_path):
    items = tmp_path / "unmet.yaml"
    items.write_text("not_built:\n  - {target: 3.33 um row, goal: built, measured: not built, where: specification}\n")
    rec = tmp_path / "rec"
    unmet.record("blocks", [], rec)                                   # met: no row
    unmet.record("hd238", [{"target": "x on hd238", "goal": "fitted", "measured": "0.34 um too long",
                            "where": "reports/hd238_retarget.md"}], rec)
    rows = unmet.collect(items, rec)
    assert [r["target"] for r in rows] == ["3.33 um row", "x on hd238"]
    assert "x on hd238" in unmet.table(rows)
    assert unmet.main(["--items", str(items), "--records", str(rec)]) == 0
    assert unmet.main(["--strict", "--items", str(items), "--records", str(rec)]) == 1


def test_unmet_missing_source_is_an_error(tmp_path):
    with pytest.raises(unmet.UnmetError, match="missing"):
        unmet.collect(tmp_path / "none.yaml", tmp_path)
    with pytest.raises(unmet.UnmetError, match="no measured"):
        unmet.record("x", [{"target": "t", "goal": "g", "where": "w"}], tmp_path)


def test_unmet_ci_budget():
    b = unmet.budget()
    assert b == {"seconds": 3600.0, "cores": 2}            # the specification: 60 minutes; the guide: 2 cores
    assert unmet.ci_rows(3600, 7200, 8, b) == []
    rows = unmet.ci_rows(3601, 7202, 8, b)
    assert [r["target"] for r in rows] == ["CI wall time (8 cores)", "CI on 2 cores"]


def test_unmet_ci_fast_target():
    b = unmet.fast_budget()
    assert b == {"seconds": 1800.0, "cores": 8}             # issue 13: 30 minutes on 8 cores
    assert unmet.ci_fast_rows(1800, 20000, 8, b) == []
    assert [r["measured"] for r in unmet.ci_fast_rows(1801, 100, 8, b)] == ["1801 s wall on 8 cores"]
    assert unmet.ci_fast_rows(3000, 14400, 2, b) == []         # 2 cores: CPU / 8 = 1800, within
    assert len(unmet.ci_fast_rows(3000, 14408, 2, b)) == 1     # CPU / 8 = 1801


def test_unfit_cells_are_unmet_rows():
    rows = [("dcvs_and2_1", "no", "-", 1.0, None, None, "-", "-", "-", "-", "y: chain 0.005 um too long"),
            ("inv_1", "yes", "2->2", 1.0, 0.9, 0.875, 0, 0, 0, "match", "")]
    got = flow.unfit_rows(rows, "hd238", flow.ROOT / "reports" / "hd238_retarget.md")
    assert [r["target"] for r in got] == ["dcvs_and2_1 on the hd238 row"]
    assert got[0]["where"] == "reports/hd238_retarget.md" and "0.005 um" in got[0]["measured"]


def test_fitted_cells_wider_than_their_source_are_unmet_rows():
    rows = [("tiehi", "yes", "3->4", 1.0, 1.2, 1.167, 0, 0, 0, "match", "wider than its source"),
            ("inv_1", "yes", "3->3", 1.0, 0.9, 0.875, 0, 0, 0, "match", ""),
            ("decap", "yes", "4->3", 1.0, 0.7, 0.656, 0, 0, 0, "match", "")]
    got = flow.unfit_rows(rows, "hd238", flow.ROOT / "reports" / "hd238_retarget.md")
    assert [r["target"] for r in got] == ["tiehi on the hd238 row: no wider than its source"]
    assert got[0]["measured"] == "sites 3->4"


# ---- port order: the extracted .subckt line against the schematic's (issue 28) --------

def test_port_order_equal_passes_and_two_swapped_fail():
    sch = ["A0", "A0_N", "A1", "S", "X", "VGND", "VNB", "VPB", "VPWR"]
    assert signoff.port_order_verdict(sch, sch) == (True, "port order equal")
    for i, j in ((0, 1), (2, 3), (5, 8)):            # adjacent, signal/select, supplies
        lay = list(sch)
        lay[i], lay[j] = lay[j], lay[i]
        ok, why = signoff.port_order_verdict(lay, sch)
        assert not ok and "port order differs" in why
    # the same set in another order is a fault; the sets alone would pass
    assert signoff.ports_verdict(sch[::-1], sch)[0]
    assert not signoff.port_order_verdict(sch[::-1], sch)[0]


def test_subckt_port_order_reads_continuation_lines(tmp_path):
    f = tmp_path / "c.spice"
    f.write_text("* x\n.subckt c A B\n+ Y VGND\nX0 Y A VGND VGND n w=1 l=1\n.ends\n")
    assert signoff.subckt_port_order(f, "c") == ["A", "B", "Y", "VGND"]
    assert signoff.subckt_ports(f, "c") == ["A", "B", "VGND", "Y"]
    with pytest.raises(RuntimeError, match="no .subckt d"):
        signoff.subckt_port_order(f, "d")


@pytest.mark.parametrize("lvs_ok, order_ok, words", [
    (True, True, []),
    (False, True, ["pin"]),
    (True, False, ["port order"]),
    (False, False, ["pin", "port order"]),
])
def test_cell_lvs_needs_netgen_and_port_order(lvs_ok, order_ok, words):
    ok, why = signoff.lvs_and_order((lvs_ok, "match" if lvs_ok else "pin mismatch"),
                                    (order_ok, "port order equal" if order_ok else "port order differs"))
    assert ok == (lvs_ok and order_ok)
    assert all(w in why for w in words)
    if ok:
        assert why == "match"


def test_cell_lvs_port_order_on_recorded_netgen(tmp_path, monkeypatch):
    """signoff.lvs as the stage calls it, netgen replaced by its recorded
    match (tests/fixtures/netgen/match.txt): the extracted netlist with the
    schematic's port order passes; with two ports swapped in the .subckt line
    only (body unchanged, which netgen passes) it fails on the port order."""
    sch = NG / "schematic.spice"
    order = signoff.subckt_port_order(sch, MUX)
    lay = tmp_path / "lay.spice"
    text = "\n".join(ln if not ln.startswith(".subckt") else f".subckt {MUX} {' '.join(order)}"
                     for ln in (NG / "layout.spice").read_text().splitlines())
    lay.write_text(text + "\n")
    rec = (NG / "match.txt").read_text()
    monkeypatch.setattr(signoff, "netgen_lvs",
                        lambda a, an, b, bn, wd, timeout=None: signoff.lvs_result(rec, a, an, b, bn))
    assert signoff.lvs("dcvs_mux2_1", lay, sch, tmp_path) == (True, "match")
    swapped = text.replace(f".subckt {MUX} A0 A0_N A1", f".subckt {MUX} A1 A0_N A0")
    assert swapped != text
    lay.write_text(swapped + "\n")
    ok, why = signoff.lvs("dcvs_mux2_1", lay, sch, tmp_path)
    assert not ok and "port order differs" in why and "A1 A0_N A0" in why


def test_device_free_cell_port_order(tmp_path):
    sch = tmp_path / "s.spice"
    sch.write_text(".subckt fustr_hd__fill_1 VGND VNB VPB VPWR\n.ends\n")
    lay = tmp_path / "l.spice"
    lay.write_text(".subckt fustr_hd__fill_1 VGND VNB VPB VPWR\n.ends\n")
    assert signoff.lvs("fill_1", lay, sch, tmp_path)[0]
    lay.write_text(".subckt fustr_hd__fill_1 VGND VPB VNB VPWR\n.ends\n")
    ok, why = signoff.lvs("fill_1", lay, sch, tmp_path)
    assert not ok and "port order" in why


MAG = """magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 10 10
<< labels >>
flabel metal1 0 -48 276 48 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 276 592 0 FreeSans 0 0 0 0 VPWR
port 2 nsew power bidirectional
flabel locali 74 259 155 325 0 FreeSans 0 0 0 0 HI
port 3 nsew signal output
rlabel locali 74 100 155 125 0 HI
port 3 nsew signal output
<< end >>
"""


def test_order_ports_numbers_the_schematic_order(tmp_path):
    mag = tmp_path / "c.mag"
    mag.write_text(MAG)
    signoff.order_ports(mag, ["HI", "VGND", "VPWR"])
    ports = [(a.split()[-1], b.split()[1]) for a, b in zip(mag.read_text().splitlines(),
                                                          mag.read_text().splitlines()[1:])
             if b.startswith("port ")]
    assert ports == [("VGND", "2"), ("VPWR", "3"), ("HI", "1"), ("HI", "1")]
    assert "port 2 nsew ground bidirectional" in mag.read_text()


def test_order_ports_refuses_a_stranger_and_a_missing_pin(tmp_path):
    mag = tmp_path / "c.mag"
    mag.write_text(MAG)
    with pytest.raises(LayoutError, match=r"c.mag:9: port VGND is not a pin"):
        signoff.order_ports(mag, ["HI", "VPWR"])
    mag.write_text(MAG)
    with pytest.raises(LayoutError, match="no port label for VNB"):
        signoff.order_ports(mag, ["HI", "VGND", "VPWR", "VNB"])


def test_view_port_order():
    sch = ["A0", "A0_N", "A1", "A1_N", "S", "S_N", "CLK", "X", "X_N", "VGND", "VNB", "VPB", "VPWR"]
    ver = ["X", "X_N", "A0", "A0_N", "A1", "A1_N", "S", "S_N", "CLK", "VPWR", "VGND", "VPB", "VNB"]
    lib = ["VPWR", "VGND", "VPB", "VNB", "A0", "A0_N", "A1", "A1_N", "S", "S_N", "CLK", "X", "X_N"]
    cell = "dcvs_mux2_1"
    assert signoff.view_port_faults(cell, sch, ver, lib, sch) == []
    assert signoff.view_port_faults(cell, sch) == []
    for k, view in enumerate((ver, lib, sch)):
        bad = list(view)
        bad[2], bad[4] = bad[4], bad[2]
        args = [ver, lib, sch]
        args[k] = bad
        f = signoff.view_port_faults(cell, sch, *args)
        assert len(f) == 1 and ("Verilog", "Liberty", "LEF")[k] in f[0]


def _verilog_ports(path):
    text = path.read_text()
    head = text[text.index("module "):text.index(");")]
    head = "\n".join(ln for ln in head.splitlines() if not ln.strip().startswith("`"))
    return [t for t in re.split(r"[\s,]+", head.split("(", 1)[1]) if t]


def _liberty_pins(text):
    out, cur = {}, None
    for ln in text.splitlines():
        m = re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', ln)
        if m:
            cur = out.setdefault(m.group(1), [])
            continue
        m = re.match(r'\s*(?:pg_pin|pin)\s*\(\s*"?([\w\[\]]+)"?\s*\)', ln)
        if m and cur is not None:
            cur.append(m.group(1))
    return out


@pytest.mark.parametrize("row, prefix", [("hd272", "fustr_hd"), ("hd238", "fustr_hs")])
def test_committed_verilog_and_liberty_port_order(row, prefix):
    """The committed Verilog models and Liberty (views/<row>) list every
    cell's ports in the order view_port_faults derives from the schematic."""
    from fustr import schematic
    views = ROOT / "views" / row
    libs = sorted((views / "lib").glob("*.lib"))
    assert libs, f"{views / 'lib'}: no Liberty"
    faults, seen = [], 0
    for v in sorted((views / "verilog").glob(f"{prefix}__*.v")):
        cell = v.stem.split("__", 1)[1]
        faults += signoff.view_port_faults(cell, schematic.ports(cell), verilog_ports=_verilog_ports(v))
        seen += 1
    for lib in libs:
        for name, pins in _liberty_pins(lib.read_text()).items():
            cell = name.split("__", 1)[1]
            faults += [f"{lib.name}: {f}" for f in
                       signoff.view_port_faults(cell, schematic.ports(cell), liberty_pins=pins)]
            seen += 1
    assert seen > 3 and not faults, faults


@pytest.mark.parametrize("lef_name", ["fustr_hd.lef", "fustr_hs.lef"])
def test_committed_lef_pin_order(lef_name):
    from fustr import schematic
    text = (ROOT / "lef" / lef_name).read_text()
    faults, seen = [], 0
    for name, mac in lefcheck.parse_lef(text).items():
        cell = name.split("__", 1)[1]
        faults += signoff.view_port_faults(cell, schematic.ports(cell), lef_pins=list(mac.pins))
        seen += 1
    assert seen > 3 and not faults, faults[:3]


# ---- a crashed cell in signoff.sign_off_cells-----------------------------------------------

def test_crashed_cell_counts_as_a_failure():
    good = {"cell": "inv_1", "drc": 0, "lvs_ok": True, "lvs": "match"}
    assert signoff.cell_result("inv_1", lambda: good) is good
    assert signoff.exit_status([good], ["inv_1"]) == 0

    def boom():
        raise RuntimeError("Magic wrote nothing\nmore")
    r = signoff.cell_result("dom_or4_1", boom)
    assert r["cell"] == "dom_or4_1" and "Magic wrote nothing" in r["error"] and r["lvs_ok"] is False
    assert "dom_or4_1" in signoff.failing([good, r])
    assert signoff.exit_status([good, r], ["inv_1", "dom_or4_1"]) == 1

    def silent():
        raise ValueError()
    r = signoff.cell_result("tap", silent)
    assert r["error"] == "ValueError" and signoff.exit_status([r]) == 1


def test_signoff_exit_status_each_term():
    good = {"cell": "inv_1", "drc": 0, "lvs_ok": True, "lvs": "match"}
    assert signoff.exit_status([good]) == 0
    assert signoff.exit_status([{**good, "drc": 1}]) == 1
    assert signoff.exit_status([{**good, "lvs_ok": False}]) == 1
    assert signoff.exit_status([good], ["inv_1", "buf_2"]) == 1          # a cell with no result
    assert signoff.exit_status([], ["inv_1"]) == 1


# ---- block LVS: netgen's property check and every W/L to the nm ------------------------------

from fustr.blocks import check as bcheck      # noqa: E402

INV = (".subckt fustr_hd__inv_1 A Y VGND VNB VPB VPWR\n"
       "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1\n"
       "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1\n.ends\n")
BLK_V = ("module blk (A, Y, VDD, VSS);\n input A;\n output Y;\n inout VDD;\n inout VSS;\n wire m;\n"
         " fustr_hd__inv_1 u1 (.A(A), .Y(m), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));\n"
         " fustr_hd__inv_1 u2 (.A(m), .Y(Y), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));\n"
         "endmodule\n")


def _blk_layout(w="0.65", l="0.15"):
    """An extracted block as Magic writes it: the cell with its ports in another order."""
    return (".subckt fustr_hd__inv_1 VNB VPB VGND VPWR Y A\n"
            f"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w={w} l={l}\n"
            "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n.ends\n"
            ".subckt blk A Y VDD VSS\n"
            "Xfustr_hd__inv_1_0 VSS VDD VSS VDD m A fustr_hd__inv_1\n"
            "Xfustr_hd__inv_1_1 VSS VDD VSS VDD Y m fustr_hd__inv_1\n.ends\n")


def _blk(tmp_path, out, w="0.65", l="0.15"):
    (tmp_path / "inv.spice").write_text(INV)
    (tmp_path / "blk.v").write_text(BLK_V)
    (tmp_path / "lay.spice").write_text(_blk_layout(w, l))
    ref = bcheck.reference_spice(tmp_path / "blk.v", [tmp_path / "inv.spice"], "blk", tmp_path / "ref.spice")
    return signoff.lvs_result(out, tmp_path / "lay.spice", "blk", ref, "blk")


MATCH = "\nFinal result: \nCircuits match uniquely.\n.\n"
PROP = ("\nFinal result: \nCircuits match uniquely.\nProperty errors were found.\n\n"
        "The following cells had property errors:\n fustr_hd__inv_1\n")


def test_block_reference_spice_flattens_through_the_cells(tmp_path):
    assert _blk(tmp_path, MATCH) == (True, "match")
    ref = (tmp_path / "ref.spice").read_text()
    assert "Xu1 A m VSS VSS VDD VDD fustr_hd__inv_1" in ref


@pytest.mark.parametrize("w, l, ok", [
    ("0.65", "0.15", True),
    ("0.655", "0.15", False),     # one grid step: inside netgen's 1 %, caught to the nm
    ("0.645", "0.15", False),
    ("0.65", "0.155", False),
    ("0.651", "0.15", False),     # 1 nm
])
def test_block_wl_to_the_nm(tmp_path, w, l, ok):
    got, why = _blk(tmp_path, MATCH, w, l)
    assert got == ok and (ok or "W/L differ" in why)


def test_block_netgen_property_error_fails(tmp_path):
    """netgen's own property error in a subcell (W past the kit setup's 1 %)."""
    ok, why = _blk(tmp_path, PROP, "0.66")
    assert not ok and "property" in why
    ok, why = _blk(tmp_path, PROP)              # the W/L equal, netgen's error still fails
    assert not ok and "property" in why


def test_block_reference_refuses_unknown_masters_and_pins(tmp_path):
    (tmp_path / "inv.spice").write_text(INV)
    (tmp_path / "blk.v").write_text(BLK_V.replace("fustr_hd__inv_1 u2", "fustr_hd__buf_2 u2"))
    with pytest.raises(RuntimeError, match="instance u2: no .subckt fustr_hd__buf_2"):
        bcheck.reference_spice(tmp_path / "blk.v", [tmp_path / "inv.spice"], "blk", tmp_path / "r.spice")
    (tmp_path / "blk.v").write_text(BLK_V.replace(".A(m)", ".B(m)"))
    with pytest.raises(RuntimeError, match="instance u2: fustr_hd__inv_1 has no pin B"):
        bcheck.reference_spice(tmp_path / "blk.v", [tmp_path / "inv.spice"], "blk", tmp_path / "r.spice")


def test_block_open_pin_gets_its_own_net(tmp_path):
    (tmp_path / "inv.spice").write_text(INV)
    (tmp_path / "blk.v").write_text(BLK_V.replace(".Y(Y), ", ""))
    ref = bcheck.reference_spice(tmp_path / "blk.v", [tmp_path / "inv.spice"], "blk", tmp_path / "r.spice")
    assert "Xu2 m u2/Y VSS" in ref.read_text()


def _fake_magic(script, wd, tag, *a, **k):
    """Magic's draw job without Magic: the .mag it would save, one label per
    `label` command and its `port make N` number (the generators' order)."""
    if tag.startswith("draw_"):
        name = re.search(r"^save (\S+)", script, re.M).group(1)
        mag = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0", "<< labels >>"]
        for ln in script.splitlines():
            m = re.match(r"label (\S+) ", ln)
            if m:
                mag.append(f"flabel locali 0 0 10 10 0 FreeSans 0 0 0 0 {m.group(1)}")
            m = re.match(r"port make (\d+)", ln)
            if m:
                mag.append(f"port {m.group(1)} nsew signal input")
        mag += ["<< properties >>", "<< end >>"]
        (Path(wd) / f"{name}.mag").write_text("\n".join(mag) + "\n")
    return ""


@pytest.mark.parametrize("cell", ["dcvs_mux2_1", "tiehi", "dom_or4_1", "fill_1"])
def test_draw_numbers_ports_in_schematic_order(tmp_path, monkeypatch, cell):
    """signoff.draw (Magic faked): the saved .mag numbers its ports in the
    schematic's order, whatever order the generator labelled them in."""
    from fustr import schematic
    monkeypatch.setattr(signoff.magic, "run", _fake_magic)
    mag = signoff.draw(cell, tmp_path)
    lines = mag.read_text().splitlines()
    num = {}
    for a, b in zip(lines, lines[1:]):
        if b.startswith("port "):
            num.setdefault(a.split()[-1], set()).add(int(b.split()[1]))
    assert all(len(v) == 1 for v in num.values())
    assert sorted(num, key=lambda p: min(num[p])) == schematic.ports(cell)


def test_block_lvs_runs_netgen_with_the_kit_setup_and_checks_wl(tmp_path, monkeypatch):
    """fustr.blocks.check.lvs with netgen faked (its recorded verdict lines):
    the netgen script names the kit setup; the verdict needs netgen's match,
    no property error, and every W/L to the nm."""
    import subprocess as sp
    (tmp_path / "inv.spice").write_text(INV)
    (tmp_path / "blk.v").write_text(BLK_V)
    kit = tmp_path / "kit.spice"
    kit.write_text("* no kit cells used\n")
    monkeypatch.setattr(bcheck, "KIT_SPICE", kit)
    said = {}

    def fake(cmd, cwd=None, **k):
        said["tcl"] = Path(cmd[-1]).read_text()
        return sp.CompletedProcess(cmd, 0, said["out"], "")
    monkeypatch.setattr(bcheck.subprocess, "run", fake)
    for out, w, ok in ((MATCH, "0.65", True), (MATCH, "0.655", False), (PROP, "0.65", False),
                       ("netgen crashed\n", "0.65", False)):
        said["out"] = out
        (tmp_path / "lay.spice").write_text(_blk_layout(w))
        got = bcheck.lvs(tmp_path / "lay.spice", tmp_path / "blk.v", [tmp_path / "inv.spice"], "blk", tmp_path)
        assert got[0] == ok, (out, w, got)
        lvs_line = [ln for ln in said["tcl"].splitlines() if ln.startswith("lvs ")]
        assert len(lvs_line) == 1 and signoff.NETGEN_SETUP in lvs_line[0]
