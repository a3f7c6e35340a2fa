"""Gates of the sign-off stages (make hd272 / hd238 / lef), each with a case just
inside its limit that passes and one just outside that fails.  No tool runs:
netgen's output is recorded in tests/fixtures/netgen (record.sh), layouts for
the LEF check are written here with klayout.db.  The mutation list
tests/mutations/signoff.yaml names these tests."""
from pathlib import Path

import klayout.db as db
import pytest

from fustr import flow, kdrc, kitxor, magic, signoff, unmet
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
