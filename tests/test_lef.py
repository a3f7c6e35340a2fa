"""LEF views (issue 5): the committed lef/fustr_hd.lef is what `make lef`
regenerates from the layout, every pin rectangle lies on the layout shapes
of its own net and layer, and a LEF pin moved off its shape in a copy is
caught by the LEF-vs-layout check."""
from pathlib import Path

import pytest

from fustr import circuits as C
from fustr.layout import ROOT
from fustr.views import lef, lefcheck

import damage                                # tests/damage.py: damaged copies (test machinery)

COMMITTED = ROOT / "lef" / "fustr_hd.lef"


@pytest.fixture(scope="module")
def regen(tmp_path_factory):
    """The library drawn afresh (tmp build dir) and its LEF regenerated."""
    b = tmp_path_factory.mktemp("lefbuild")
    text, bad = lef.generate(b)
    out = b / "fustr_hd.lef"
    out.write_text(text)
    return b, out


def test_committed_lef_equals_regenerated(regen):
    _, out = regen
    assert COMMITTED.exists(), "lef/fustr_hd.lef missing: run `make lef`"
    assert COMMITTED.read_text() == out.read_text(), \
        "lef/fustr_hd.lef differs from the layout: run `make lef` and commit"


def test_lef_pins_on_layout(regen):
    b, _ = regen
    err, n = lefcheck.check(COMMITTED, b / "gds")
    assert n >= 1 and not err, "\n".join(err)


def test_lef_classes_and_pins():
    m = lefcheck.parse_lef(COMMITTED.read_text())
    txt = COMMITTED.read_text()
    for name, mac in m.items():
        cell = name.split("__", 1)[1]
        want = set(C.CELLS[cell]["pins"]) | set(C.CELLS[cell]["supply"])
        assert set(mac.pins) == want, name
        blk = txt[txt.index(f"MACRO {name}\n"):txt.index(f"END {name}\n")]
        assert f"CLASS {lef.lef_class(cell)} ;" in blk
        assert "SITE unithd ;" in blk and "SYMMETRY X Y ;" in blk
        for p in mac.pins:
            d, u = lef.pin_use_dir(cell, p)
            pb = blk[blk.index(f"  PIN {p}\n"):blk.index(f"  END {p}\n")]
            assert f"DIRECTION {d} ;" in pb and f"USE {u} ;" in pb, (name, p)
    assert "fustr_hd__tap" not in m or "CLASS CORE WELLTAP" in txt


def _damaged(regen, tmp_path, macro, pin, dx, dy):
    b, _ = regen
    m = lefcheck.parse_lef(COMMITTED.read_text())
    if macro not in m:
        pytest.fail(f"{macro} not in the committed LEF")
    bad = tmp_path / "damaged.lef"
    what = damage.move_lef_pin(COMMITTED, bad, macro, pin, dx, dy)
    err, _ = lefcheck.check(bad, b / "gds", cells=[macro])
    return what, err


@pytest.mark.parametrize("macro,pin,dx,dy", [
    ("fustr_hd__dom_or4_1", "A0", 0.46, 0.0),    # onto the neighbouring input's shape
    ("fustr_hd__dom_or4_1", "CLK", 0.0, 0.30),   # partly off its shape
    ("fustr_hd__inv_1", "Y", -0.5, 0.0),         # off the output
    ("fustr_hd__dom_or4_1", "VNB", 0.0, 1.0),    # well pin onto the n-well
])
def test_moved_pin_caught(regen, tmp_path, macro, pin, dx, dy):
    what, err = _damaged(regen, tmp_path, macro, pin, dx, dy)
    assert any(f"{macro}/{pin}:" in e for e in err), (what, err)


def test_undamaged_copy_passes(regen, tmp_path):
    """The same copy route with a zero move passes (the check is not blind)."""
    what, err = _damaged(regen, tmp_path, "fustr_hd__dom_or4_1", "A0", 0.0, 0.0)
    assert not err, (what, err)
