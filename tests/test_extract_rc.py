"""The R+C extraction (fustr.char.extract): resistors present, capacitances
those of the C-only extraction spread over the resistor network, repeatable
output.  Unit cases on small netlists written here; Magic cases on inv_1 and
dom_or8_1 of the hd272 row (build/hd272/mag from `make hd272`)."""
from pathlib import Path

import pytest

from fustr.char import extract as E
from conftest import run_in

ROOT = Path(__file__).resolve().parent.parent
MAG = ROOT / "build" / "hd272" / "mag"

# a net A with a two-node network (A, A.t0), an internal net n1# with a
# network (n1.t0, n1.n0), a net Y without one
RC = [".subckt c A Y VGND VNB",
      "X0 n1.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
      "X1 Y n1.n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
      "R0 A A.t0 600", "R1 n1.t0 n1.n0 50",
      "C0 A VNB 0.9f",            # Magic's own R+C capacitors: never used
      ".ends"]
C_ONLY = [".subckt c A Y VGND VNB", "C0 A VNB 0.3f", "C1 A n1# 0.1f", "C2 Y VNB 0.2f",
          "C3 n1# VGND 0.4f", ".ends"]
NODES = {"A": (100.0, 0, 0), "A.t0": (300.0, 10, 0), "n1.t0": (50.0, 10, 0), "n1.n0": (150.0, 90, 0)}


def net(n):
    return E.base_net(n).rstrip("#")


def test_merge_keeps_every_c_only_total_and_drops_magics_own_capacitors():
    out = E.merge_rc(C_ONLY, RC, NODES)
    got, want = E.cap_totals(out, net), E.cap_totals(C_ONLY, net)
    assert set(got) == set(want)
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-5, abs=0)
    assert not any(ln.split()[1:3] == ["A", "VNB"] and ln.endswith("0.9f") for ln in out)
    assert [ln for ln in out if ln[:1] in "XR"] == [ln for ln in RC if ln[:1] in "XR"]
    assert out[0] == RC[0] and out[-1] == ".ends"


def test_a_net_capacitance_is_spread_by_the_node_shares():
    out = E.merge_rc(C_ONLY, RC, NODES)
    to_sub = {ln.split()[1]: E.cap_value(ln.split()[3], "") for ln in out
              if ln[:1] == "C" and ln.split()[2] == "VNB" and net(ln.split()[1]) == "A"}
    assert to_sub["A"] == pytest.approx(0.3e-15 * 0.25, rel=1e-5, abs=0)
    assert to_sub["A.t0"] == pytest.approx(0.3e-15 * 0.75, rel=1e-5, abs=0)
    # the shares swapped move the pieces with them (not a fixed split)
    sw = dict(NODES, A=(300.0, 0, 0), **{"A.t0": (100.0, 10, 0)})
    out2 = E.merge_rc(C_ONLY, RC, sw)
    to_sub2 = {ln.split()[1]: E.cap_value(ln.split()[3], "") for ln in out2
               if ln[:1] == "C" and ln.split()[2] == "VNB" and net(ln.split()[1]) == "A"}
    assert to_sub2["A"] == pytest.approx(0.3e-15 * 0.75, rel=1e-5, abs=0)


def test_coupling_ties_the_largest_share_nodes_and_supplies_their_port():
    out = E.merge_rc(C_ONLY, RC, NODES)
    pairs = {tuple(ln.split()[1:3]) for ln in out if ln[:1] == "C"}
    # A -- n1#: between A's node of the largest share (A.t0, 300) and n1's (n1.n0, 150)
    assert ("A.t0", "n1.n0") in pairs
    assert not any(p in pairs for p in (("A", "n1.t0"), ("A", "n1.n0"), ("A.t0", "n1.t0")))
    assert not any("n1#" in x for p in pairs for x in p)     # the C-only name maps onto the network
    # n1# -- VGND is split over n1's nodes, both tied to the port VGND
    assert {p for p in pairs if "VGND" in p} == {("VGND", "n1.n0"), ("VGND", "n1.t0")}
    # swapped shares move the coupling to the other nodes (not a fixed pick)
    sw = dict(NODES, A=(300.0, 0, 0), **{"A.t0": (100.0, 10, 0), "n1.t0": (150.0, 10, 0), "n1.n0": (50.0, 90, 0)})
    pairs2 = {tuple(ln.split()[1:3]) for ln in E.merge_rc(C_ONLY, RC, sw) if ln[:1] == "C"}
    assert ("A", "n1.t0") in pairs2 and ("A.t0", "n1.n0") not in pairs2


def test_unreadable_capacitor_value_is_an_error_naming_the_file():
    with pytest.raises(E.ExtractError, match=r"x\.spice: unreadable capacitor value '0\.3q'"):
        E.merge_rc(["C0 A VNB 0.3q"], RC, NODES, "x.spice")


def test_rnode_records_are_read():
    t = 'rnode "A0.t0" 0 108.587 138 102 0\nrnode "A0" 0 177.05 121 241 0\nresist "A0" "A0.t0" 631.385\n'
    assert E.rnodes(t) == {"A0.t0": (108.587, 138, 102), "A0": (177.05, 121, 241)}


@pytest.mark.parametrize("n_r", [0, 1])
def test_a_cell_with_devices_needs_a_resistor(n_r):
    lines = RC[:2] + ["R0 A A.t0 600"] * n_r + [".ends"]
    if n_r:
        E.require_resistors("inv_1", lines, "x.spice")
    else:
        with pytest.raises(E.ExtractError, match="inv_1: the R.C netlist x.spice has no resistor"):
            E.require_resistors("inv_1", lines, "x.spice")


def test_a_cell_without_devices_needs_none():
    E.require_resistors("tap", [".subckt t VGND VPWR", ".ends"], "t.spice")


def _extract(cell, wd):
    from fustr.char.row import Row
    return E.extract(Row.load("hd272", None), cell, MAG, wd, force=True)


def test_inv_1_has_resistors_and_the_extraction_repeats_in_another_folder(tmp_path, need):
    need("magic", "setarch", files=[MAG / "fustr_hd__inv_1.mag"])
    a = _extract("dom_or8_1", tmp_path / "a")
    b = _extract("dom_or8_1", tmp_path / "a much longer folder name" / "b")
    ta, tb = Path(a["netlist"]).read_text(), Path(b["netlist"]).read_text()
    assert E.resistor_count(ta.splitlines()) > 0
    assert ta == tb
    r = _extract("inv_1", tmp_path / "inv")
    assert E.resistor_count(Path(r["netlist"]).read_text().splitlines()) >= 5


EXTRACT = r"""
import sys
from pathlib import Path
from fustr.char import extract as E
from fustr.char.row import Row
try:
    E.extract(Row.load("hd272", None), "inv_1", Path(sys.argv[1]), Path(sys.argv[2]), force=True)
except E.ExtractError as e:
    print("EXTRACT_ERROR", e)
    sys.exit(3)
print("EXTRACTED")
"""


def test_planted_extraction_without_the_top_cell_selected_fails(tmp_path, planted, need):
    need("magic", "setarch", files=[MAG / "fustr_hd__inv_1.mag"])
    copy = planted.copy("no_select_top", tmp_path / "copy")
    p = run_in(copy, ["-c", EXTRACT, str(MAG), str(tmp_path / "w")])
    assert p.returncode == 3, p.stdout + p.stderr
    assert "inv_1: the R+C netlist" in p.stdout and "has no resistor" in p.stdout
