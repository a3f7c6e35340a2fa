"""The retargeter's own verification (fustr.retarget.verify) with the kit's
KLayout deck: a written cell whose implant stops one grid step (0.005 um)
short of its edge is `failed` by the deck, the rule named, although Magic
finds it clean; the same cell with the implant at the edge is `fitted`.
The contexts the deck checks hold the cell between taps and in abutment."""
import copy
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from fustr import magio
from fustr.retarget import retarget_file, rules, verify_result
from fustr.retarget import verify as V

CASES = Path(__file__).resolve().parent / "cases" / "handdrawn"
RT = rules.load()


def _hints(mag, layer):
    m = magio.read(mag, types=magio.tech_types())
    v = m.prop(f"MASKHINTS_{layer}")
    n = list(map(int, v.split())) if v else []
    return [n[i:i + 4] for i in range(0, len(n), 4)]


def _set_hints(mag, layer, rects):
    txt = Path(mag).read_text()
    val = " ".join(str(v) for r in rects for v in r)
    txt, k = re.subn(rf"^string MASKHINTS_{layer} .*$", f"string MASKHINTS_{layer} {val}", txt, flags=re.M)
    assert k == 1
    Path(mag).write_text(txt)


@pytest.fixture(scope="module")
def fitted(tmp_path_factory, need):
    """hd_inv (drawn by hand for the tests) at identity: fitted, with its
    implants brought to the edges by the retargeter."""
    need("magic", "netgen", "klayout")
    d = tmp_path_factory.mktemp("ok")
    r = retarget_file(CASES / "hd_inv.mag", d, dst_row="hd272")
    assert r.outcome == "fitted", r.reason
    return r, d


def test_contexts_hold_the_cell_between_taps_and_in_abutment(fitted):
    r, d = fitted
    ly = kdb.Layout()
    ly.read(r.verify["deck_gds"])
    tops = {c.name: c for c in ly.top_cells()}
    tag = r.verify["deck_tag"]
    assert set(tops) == {f"{tag}__alone", f"{tag}__tap", f"{tag}__abut"}
    assert sum(1 for _ in tops[f"{tag}__alone"].each_inst()) == 1
    n = lambda c: sum(1 for _ in c.each_inst())
    assert n(tops[f"{tag}__tap"]) == 3                     # tap | cell | tap
    assert n(tops[f"{tag}__abut"]) == 18                   # 3 rows x (tap, 4 cells, tap)
    # the abutment has rows flipped about both rails and an X-mirrored copy
    rots = {i.trans.rot for i in tops[f"{tag}__abut"].each_inst()}
    # normal, flipped rows (M0), X-mirror in the normal row (M90) and in the flipped rows (R180)
    assert rots == {kdb.Trans.R0.rot, kdb.Trans.M0.rot, kdb.Trans.M90.rot, kdb.Trans.R180.rot}
    bb = tops[f"{tag}__abut"].dbbox()
    assert bb.height() > 3 * 2.72 - 0.01 and bb.bottom < -2.7


def test_implant_one_step_short_of_the_edge_fails_by_the_deck(fitted, tmp_path):
    r, d = fitted
    assert r.verify["deck_n"] == 0 and r.verify["drc"] == 0 and r.verify["lvs_ok"]
    # the written cell's PSDM hint at its left edge, cut back one grid step
    ps = _hints(r.out, "PSDM")
    at_edge = [h for h in ps if h[0] == 0]
    assert at_edge, f"no PSDM hint reaches the left edge of {r.out}: {ps}"
    cut = [[h[0] + 1] + h[1:] if h[0] == 0 else h for h in ps]
    planted = tmp_path / "short"
    planted.mkdir()
    shutil.copy(r.out, planted / Path(r.out).name)
    _set_hints(planted / Path(r.out).name, "PSDM", cut)
    res = copy.deepcopy(r)
    res.out, res.outcome, res.errors, res.verify = str(planted / Path(r.out).name), "unverified", [], {}
    verify_result(res, RT, tmp_path / "verify", tmp_path / "verify" / "_taps")
    assert res.outcome == "failed"
    assert res.verify["drc"] == 0 and res.verify["lvs_ok"]          # Magic does not see it
    assert res.verify["deck_n"] > 0
    rules_hit = {k for ctx in res.verify["deck"].values() for k in ctx}
    assert rules_hit and all(k.startswith("psdm.") for k in rules_hit), rules_hit
    assert "KLayout deck" in res.reason and "psdm." in res.reason      # the rule named
    assert Path(res.out).parent.name == "failed"                       # not where a good cell lies


def test_deck_attributes_markers_per_context(fitted, tmp_path):
    """Two cells in one deck run: the clean one stays clean, the planted
    one's markers land on its own contexts (not on its neighbour's)."""
    r, d = fitted
    planted = tmp_path / "p"
    planted.mkdir()
    mag = planted / Path(r.out).name
    shutil.copy(r.out, mag)
    ps = _hints(mag, "PSDM")
    _set_hints(mag, "PSDM", [[h[0] + 1] + h[1:] if h[0] == 0 else h for h in ps])
    tap = V.ensure_tap("hd272", tmp_path / "taps" / "hd272")
    n, why, _ = V.drc_and_extract(mag, tap, tmp_path / "w", extract=False)
    g = V.contexts(tmp_path / "w" / f"{mag.stem}.gds", mag, tap, tmp_path / "w" / "ctx.gds", "planted")
    got = V.deck({"clean": (r.verify["deck_gds"], r.verify["deck_tag"]), "planted": (g, "planted")},
                 tmp_path / "deck")
    assert sum(sum(c.values()) for c in got["clean"].values()) == 0
    assert sum(got["planted"]["alone"].values()) == 0          # nothing wrong inside the cell
    assert sum(got["planted"]["tap"].values()) > 0            # the joint with the tap
    assert sum(got["planted"]["abut"].values()) > 0


def test_a_deck_marker_no_cell_owns_is_a_fault(monkeypatch, tmp_path):
    """A marker the deck puts in no cell of the batch is never dropped: the
    batch fails (a fault), as does a context the deck did not report."""
    from fustr import kdrc
    g = str((tmp_path / "c.gds").resolve())

    def fake(counts):
        return lambda files, **kw: kdrc.Result(counts=counts, reports=["r.lyrdb"])
    clean = {"t__alone": {}, "t__tap": {}, "t__abut": {}}
    monkeypatch.setattr(kdrc, "check", fake(dict(clean)))
    assert V.deck({"k": (g, "t")}, tmp_path)["k"] == {"alone": {}, "tap": {}, "abut": {}}
    monkeypatch.setattr(kdrc, "check", fake(dict(clean, **{kdrc.UNPLACED: {"m1.2": 1}})))
    with pytest.raises(V.VerifyError, match="in no cell of the batch"):
        V.deck({"k": (g, "t")}, tmp_path)
    monkeypatch.setattr(kdrc, "check", fake({"t__alone": {}, "t__tap": {}}))
    with pytest.raises(V.VerifyError, match="no result for t__abut"):
        V.deck({"k": (g, "t")}, tmp_path)
