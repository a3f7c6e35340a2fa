"""Blocks of the 2.38 um row (issue 5): the committed hd238 structural
netlists are what fustr.blocks.netlist writes, use our hd238 cells only,
or64_hs is the 64-input OR with a monotonic domino merge and one CLK net,
allcells_hs holds every logic cell of lef/fustr_hs.lef, and the platform
editor of fustr.blocks.hs replaces whole (continued) make variables and
fails on a missing one."""
import re

import pytest

from fustr import circuits as C
from fustr.blocks import check, hs, netlist
from fustr.layout import ROOT

BLOCKS = netlist.BLOCKS_DIR


@pytest.mark.parametrize("block", ["or64_hs", "allcells_hs"])
def test_committed_netlist_is_generated(block):
    gen = netlist.blocks()[block].verilog(netlist.HEADER[block])
    assert (BLOCKS / block / f"{block}.v").read_text() == gen, \
        f"blocks/{block}/{block}.v is stale: python3 -m fustr.blocks.netlist"


@pytest.mark.parametrize("block", ["or64_hs", "allcells_hs"])
def test_hs_blocks_use_only_our_hd238_cells(block):
    insts = check.parse_verilog((BLOCKS / block / f"{block}.v").read_text())
    assert insts
    assert all(m.startswith("fustr_hs__") for m, _ in insts.values()), \
        sorted({m for m, _ in insts.values()})


def test_or64_hs_structure():
    insts = check.parse_verilog((BLOCKS / "or64_hs" / "or64_hs.v").read_text())
    dom = {i: c for i, (m, c) in insts.items() if m == "fustr_hs__dom_or16_1"}
    assert len(dom) == 4
    ins = sorted(n for c in dom.values() for p, n in c.items() if p.startswith("A"))
    assert ins == sorted(f"A[{i}]" for i in range(64))
    merge = [c for m, c in insts.values() if m == "fustr_hs__dom_or4_1"]
    assert len(merge) == 1
    m = merge[0]
    # monotonic merge: the domino merge is fed by the four dom_or16 outputs, on the same CLK
    assert sorted(m[f"A{k}"] for k in range(4)) == sorted(c["X"] for c in dom.values())
    assert m["X"] == "X"
    clk = {c["CLK"] for c in dom.values()} | {m["CLK"]}
    assert len(clk) == 1
    drv = [c for mm, c in insts.values() if mm == "fustr_hs__buf_2"]
    assert len(drv) == 1 and drv[0]["A"] == "CLK" and drv[0]["X"] in clk


def test_allcells_hs_has_every_logic_cell_of_the_row():
    lef = ROOT / "lef" / "fustr_hs.lef"
    assert lef.exists(), "lef/fustr_hs.lef (make lef) is missing"
    names = re.findall(r"^MACRO fustr_hs__(\S+)$", lef.read_text(), re.M)
    want = {f"fustr_hs__{c}" for c in names if c not in netlist.PHYSICAL}
    insts = check.parse_verilog((BLOCKS / "allcells_hs" / "allcells_hs.v").read_text())
    used = {m for m, _ in insts.values()}
    assert want == used, (want - used, used - want)


def test_fill_decap_hook_takes_the_prefix():
    t = (BLOCKS / "fill_decap.tcl").read_text()
    body = [l for l in t.splitlines() if not l.lstrip().startswith("#")]
    assert not any("fustr_hd__" in l for l in body)
    assert "FUSTR_PREFIX" in t


CFG = """export A = 1
export LIB_FILES = $(PLATFORM_DIR)/lib/x.lib \\
                     $(ADDITIONAL_LIBS)
export FILL_CELLS ?= f1 f2
export B = 2
"""


def test_platform_set_replaces_continued_variable():
    t = hs._set(CFG, "LIB_FILES", "our.lib", "cfg")
    assert "export LIB_FILES = our.lib\nexport FILL_CELLS" in t
    assert "x.lib" not in t and "ADDITIONAL_LIBS" not in t
    t = hs._set(t, "FILL_CELLS", "g", "cfg", "?=")
    assert "export FILL_CELLS ?= g\n" in t and "export B = 2" in t


def test_platform_set_fails_on_missing_variable():
    with pytest.raises(RuntimeError):
        hs._set(CFG, "PLACE_SITE", "fustr238", "cfg")
