"""Damaged copies of real cells must fail the checks (issue 2, check 5).

The copies are made by fustr.damage in a pytest tmp folder from the .mag
files that `make` built under build/hd272 (built here if missing)."""
import subprocess
import sys
from pathlib import Path

import pytest

from fustr import damage, layouts
from fustr.layout import ROOT

BUILD = ROOT / "build" / "hd272"
CELLS = ["tap", "inv_1", "dom_or4_1", "dcvs_and2_1"]


@pytest.fixture(scope="module")
def built():
    missing = [c for c in CELLS
               if not (BUILD / "mag" / f"fustr_hd__{c}.mag").exists()
               or not (BUILD / "sch" / f"fustr_hd__{c}.spice").exists()]
    if missing:
        subprocess.run([sys.executable, "-m", "fustr.signoff", *CELLS], cwd=ROOT, check=False)
    return BUILD


def _copy(built, tmp_path):
    return damage.copy_build(built, tmp_path / "b")


@pytest.mark.parametrize("cell", ["inv_1", "dom_or4_1"])
def test_originals_pass(built, tmp_path, cell):
    b = _copy(built, tmp_path)
    n, why = damage.magic_drc(b, cell)
    assert n == 0, why
    ok, msg = damage.lvs(b, cell)
    assert ok, msg


def test_spacing_cut_caught_by_magic_and_klayout(built, tmp_path):
    b = _copy(built, tmp_path)
    what = damage.spacing_cut(b, "inv_1", "locali", 0.17, 0.14)
    n, why = damage.magic_drc(b, "inv_1")
    assert n > 0 and any("li.3" in w for _, w in why), (what, why)
    counts = damage.klayout_drc(b, "inv_1")
    assert any(r.startswith("li.3") for d in counts.values() for r in d), (what, counts)


def test_only_contact_removed_caught_by_lvs(built, tmp_path):
    b = _copy(built, tmp_path)
    damage.remove_contact(b, "inv_1", "A", "polycont")
    ok, msg = damage.lvs(b, "inv_1")
    assert not ok, msg


def test_inputs_swapped_caught_by_lvs(built, tmp_path):
    b = _copy(built, tmp_path)
    damage.swap_pins(b, "dcvs_and2_1", "A", "B")
    ok, msg = damage.lvs(b, "dcvs_and2_1")
    assert not ok, msg


def test_inner_node_cut_caught_by_lvs(built, tmp_path):
    b = _copy(built, tmp_path)
    # the dynamic-node met1 track between the first two eval D contacts
    from fustr.layouts_domino import Y_D
    damage.cut_metal(b, "dom_or4_1", 0.46 + 0.46 * 2, Y_D)
    ok, msg = damage.lvs(b, "dom_or4_1")
    assert not ok, msg
