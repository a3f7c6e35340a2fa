"""or64 gate-level vs extracted comparison (issue 5, fustr.blocks.gatesim):
the Icarus half on the committed structural netlist gives |A on every
vector, and a copy with two inputs of one dom_or16_1 tied together is
caught; the per-cycle verdict fails on any disagreement."""

import pytest

from fustr.blocks import gatesim
from fustr.layout import ROOT



@pytest.fixture(scope="module", autouse=True)
def _iverilog(need):
    need("iverilog")


def views(row, pre):
    return sorted((ROOT / "views" / row / "verilog").glob(f"{pre}__*.v"))


@pytest.mark.parametrize("block,row,pre", [("or64", "hd272", "fustr_hd"), ("or64_hs", "hd238", "fustr_hs")])
def test_icarus_gives_the_or_of_the_inputs(tmp_path, block, row, pre):
    vecs = gatesim.vectors()
    got = gatesim.icarus(ROOT / "blocks" / block / f"{block}.v", block, views(row, pre), vecs, tmp_path)
    assert got == ["1" if v else "0" for v in vecs]


def test_damaged_netlist_is_caught(tmp_path):
    src = (ROOT / "blocks" / "or64" / "or64.v").read_text()
    bad = src.replace(".A15(A[63])", ".A15(A[62])")
    assert bad != src
    v = tmp_path / "or64.v"
    v.write_text(bad)
    vecs = gatesim.vectors()
    got = gatesim.icarus(v, "or64", views("hd272", "fustr_hd"), vecs, tmp_path / "sim")
    rows = gatesim.verdict(vecs, got, [1.8 if v else 0.0 for v in vecs], 1.8)
    assert [r["A"] for r in rows if not r["ok"]] == ["8000000000000000"]


def test_verdict_fails_on_a_wrong_extracted_level_or_an_unknown():
    vecs = [0, 1, 2]
    ok = gatesim.verdict(vecs, ["0", "1", "1"], [0.0, 1.7, 1.75], 1.8)
    assert all(r["ok"] for r in ok)
    assert not gatesim.verdict(vecs, ["0", "1", "1"], [0.0, 0.6, 1.75], 1.8)[1]["ok"]
    assert not gatesim.verdict(vecs, ["x", "1", "1"], [0.0, 1.7, 1.75], 1.8)[0]["ok"]
    with pytest.raises(gatesim.GateSimError):
        gatesim.verdict(vecs, ["0"], [0.0], 1.8)
