"""Damaged copies of real cells must fail the checks (issue 2, check 5): a
contact removed, a track cut.  Tool runs (Magic, netgen): the cells of
`make hd272` (build/hd272, built here if missing) are copied into a pytest tmp
folder and damaged there by tests/damage.py (test machinery, not part of the
package).  The damage one grid step past each limit (spacing, LEF pin, W, L,
port order, swapped inputs) is in tests/test_live_damage.py."""
import pytest

import damage

CELLS = ["inv_1", "dom_or4_1"]


@pytest.fixture(scope="module")
def built(need):
    need("magic", "netgen")
    return damage.hd272_build(CELLS)


def _copy(built, tmp_path):
    return damage.copy_build(built, tmp_path / "b")


@pytest.mark.parametrize("cell", CELLS)
def test_originals_pass(built, tmp_path, cell):
    b = _copy(built, tmp_path)
    n, why = damage.magic_drc(b, cell)
    assert n == 0, why
    ok, msg = damage.lvs(b, cell)
    assert ok, msg


def test_only_contact_removed_caught_by_lvs(built, tmp_path):
    b = _copy(built, tmp_path)
    damage.remove_contact(b, "inv_1", "A", "polycont")
    ok, msg = damage.lvs(b, "inv_1")
    assert not ok, msg


def test_inner_node_cut_caught_by_lvs(built, tmp_path):
    b = _copy(built, tmp_path)
    # the dynamic-node met1 track between the first two eval D contacts
    from fustr.layouts_domino import Y_D
    damage.cut_metal(b, "dom_or4_1", 0.46 + 0.46 * 2, Y_D)
    ok, msg = damage.lvs(b, "dom_or4_1")
    assert not ok, msg
