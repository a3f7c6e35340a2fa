"""Block netlists (issue 5): the committed structural netlists are what
fustr.blocks.netlist writes, and the routed-netlist check of fustr.blocks
catches a routed netlist that is not the structural one plus flow cells."""
import re

import pytest

from fustr import circuits as C
from fustr.blocks import check, netlist

BLOCKS = netlist.BLOCKS_DIR


@pytest.mark.parametrize("block", ["or64", "allcells"])
def test_committed_netlist_is_generated(block):
    gen = netlist.blocks()[block].verilog(netlist.HEADER[block])
    assert (BLOCKS / block / f"{block}.v").read_text() == gen, \
        f"blocks/{block}/{block}.v is stale: python3 -m fustr.blocks.netlist"


def test_or64_structure():
    insts = check.parse_verilog((BLOCKS / "or64" / "or64.v").read_text())
    masters = sorted(m for m, _ in insts.values())
    assert masters.count("fustr_hd__dom_or16_1") == 4
    ins = sorted(n for m, c in insts.values() if m == "fustr_hd__dom_or16_1"
                 for p, n in c.items() if p.startswith("A"))
    assert ins == sorted(f"A[{i}]" for i in range(64))
    clk = {c["CLK"] for m, c in insts.values() if m == "fustr_hd__dom_or16_1"}
    assert len(clk) == 1


def test_allcells_has_every_logic_cell_of_the_lef():
    insts = check.parse_verilog((BLOCKS / "allcells" / "allcells.v").read_text())
    used = {m for m, _ in insts.values()}
    lef = netlist.lef_cells(netlist.ROOT / "lef" / "fustr_hd.lef")
    want = {C.full_name(c) for c in lef if c not in netlist.PHYSICAL}
    assert want <= used, want - used


def _routed(tmp_path, edit):
    """A 'routed' copy of or64.v with power pins and flow cells, then edited."""
    txt = (BLOCKS / "or64" / "or64.v").read_text()
    txt = re.sub(r"\)\);", "), .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));", txt)
    txt = txt.replace("endmodule", "  fustr_hd__tap TAP_1 (.VPWR(VDD), .VGND(VSS));\n"
                      "  sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(A[3]), .VPWR(VDD), .VGND(VSS), "
                      ".VPB(VDD), .VNB(VSS));\nendmodule")
    p = tmp_path / "routed.v"
    p.write_text(edit(txt))
    return check.compare_netlists(BLOCKS / "or64" / "or64.v", p)


def test_routed_with_flow_cells_passes(tmp_path):
    ok, probs, counts = _routed(tmp_path, lambda t: t)
    assert ok, probs
    assert counts["fustr_hd__tap"] == 1 and counts["sky130_fd_sc_hd__diode_2"] == 1


@pytest.mark.parametrize("what,edit", [
    ("swapped inputs", lambda t: t.replace(".A0(A[0])", ".A0(A[1])", 1)),
    ("resized merge", lambda t: t.replace("sky130_fd_sc_hd__or4_1 merge", "sky130_fd_sc_hd__or4_4 merge")),
    ("buffer added", lambda t: t.replace("endmodule", "  sky130_fd_sc_hd__buf_1 B (.A(d0), .X(d0x));\nendmodule")),
    ("instance removed", lambda t: re.sub(r"\n\s*fustr_hd__dom_or16_1 dom3 \(.*?\);", "", t, flags=re.S)),
    ("diode on a new net", lambda t: t.replace(".DIODE(A[3])", ".DIODE(zz)")),
])
def test_changed_routed_netlist_caught(tmp_path, what, edit):
    ok, probs, _ = _routed(tmp_path, edit)
    assert not ok, what
