"""The implant closure of written cells (fustr.retarget.implants).

Unit tests on small synthetic cells: an implant 0.01 um short of an edge
reaches exactly the edge (the row's band edge in y), one 0.40 um away is
left alone, an addition never covers the opposite implant, a clipped piece
below the width rule is left alone, our own cells get nothing.

Deck test: the hand-drawn nor2_042 case and the kit's clkinv_1 (read from
$PDK_ROOT) retargeted to hd238 and to their own row, each written between
two of our tap cells and in an abutment array (cell, cell, its X-mirror,
cell between taps; rows flipped about the top and the bottom rail), GDS
from Magic, one run of the kit's KLayout deck: 0 errors.  The same
clkinv_1 contexts written with the closure skipped give the nsdm / psdm /
hvtp errors the closure is for (so the test can fail).
"""
import os
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

import fustr.retarget as R
from fustr import kdrc, magic, signoff
from fustr.layout import template
from fustr.retarget import implants, model, rules
from fustr.retarget.verify import ensure_tap

RT = rules.load()
U = lambda um: int(round(um / RT.grid))
T272, T238 = template("hd272"), template("hd238")
CASES = Path(__file__).resolve().parent / "cases" / "handdrawn"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/mag"
CLKINV = KIT / "sky130_fd_sc_hd__clkinv_1.mag"


def cell(shapes, t=T272, W=U(1.38), hints=None):
    ss = [model.Shape(ty, list(b), i) for i, (ty, b) in enumerate(shapes)]
    return model.CellGeom("t", "t.mag", ss, [], W, U(t["site"]["height"]), hints or {}, [], (1, 2))


def covered(region, box):
    return (kdb.Region(kdb.Box(*box)) - region).is_empty()


def written(c, layer):
    return implants.written(c, RT)[layer]


# ------------------------------------------------------------------ units
@pytest.mark.parametrize("t", [T272, T238], ids=["hd272", "hd238"])
def test_implant_short_of_an_edge_reaches_the_edge_or_band(t):
    """A pdiff 0.135 um from the left edge (its PSDM 0.01 um short of it)
    and near the top, an ndiff near the bottom: PSDM reaches x = 0 exactly,
    and the row's PSDM band top in y; NSDM the row's band bottom (-0.19)."""
    H = U(t["site"]["height"])
    c = cell([("pdiff", [27, H - 130, 100, H - 70]), ("ndiff", [150, 60, 220, 144])], t)
    g = written(c, "PSDM")
    assert g.bbox().left == 2 and g.bbox().top == H - 45            # 0.01 short, 0.225 under the top
    added = implants.close_edges(c, RT, t)
    assert set(added) == {"PSDM", "NSDM"}
    p, n = written(c, "PSDM"), written(c, "NSDM")
    band_p, band_n = t["implants"]["psdm"], t["implants"]["nsdm"]
    assert p.bbox().left == 0 and p.bbox().top == U(band_p[1])       # the edge, the band top (2.91 / 2.57)
    assert covered(p, (0, H - 155, 2, U(band_p[1])))
    assert n.bbox().bottom == U(band_n[0]) == U(-0.19)               # the band bottom
    assert covered(n, (125, U(-0.19), 245, 35))
    assert n.bbox().right == c.W and n.bbox().left == 125             # right edge 0.155 away: closed; left 0.625: not
    # the hints Magic will write: exactly these rectangles, none past the cell's sides
    for layer, rs in added.items():
        assert c.hints[layer] == rs
        assert all(0 <= r[0] < r[2] <= c.W for r in rs)


@pytest.mark.parametrize("x, closed", [(U(0.40) + 25, False), (U(0.375) + 25, True)])
def test_spacing_rule_is_the_threshold(x, closed):
    """PSDM 0.40 um from the left edge is left alone; 0.375 um (under the
    0.38 spacing rule) is extended to the edge."""
    c = cell([("pdiff", [x, 300, x + 40, 400])])
    assert written(c, "PSDM").bbox().left == x - 25
    added = implants.close_edges(c, RT, T272)
    assert ("PSDM" in added) == closed
    assert written(c, "PSDM").bbox().left == (0 if closed else x - 25)


def test_addition_never_covers_the_opposite_implant():
    """The n-tap's NSDM lies between the pdiff's PSDM and the edge over part
    of its height: the PSDM added there is clipped, the rest reaches x = 0."""
    c = cell([("nsubdiff", [0, 250, 20, 300]), ("pdiff", [60, 340, 140, 420])])
    n0 = written(c, "NSDM")
    added = implants.close_edges(c, RT, T272)
    add = kdb.Region()
    for r in added["PSDM"]:
        add.insert(kdb.Box(*r))
    assert (add & n0).is_empty()
    assert (add & written(c, "NSDM")).is_empty()
    assert covered(written(c, "PSDM"), (0, 325, 35, 445))


def test_clipped_piece_below_the_width_rule_leaves_the_joint_alone():
    """The n-tap's NSDM covers all but 0.05 um of the strip between the
    PSDM and the edge: that piece would be a psdm width error, so nothing
    is added at that joint and the log names the rules."""
    c = cell([("nsubdiff", [0, 200, 10, 390]), ("pdiff", [40, 300, 110, 400])])
    log = []
    added = implants.close_edges(c, RT, T272, log)
    assert "PSDM" not in added
    assert written(c, "PSDM").bbox().left == 15
    assert any(m.startswith("PSDM left edge") and "psdm.2" in m and "psdm.1" in m for m in log), log


def test_our_band_cell_gets_nothing():
    """A cell carrying the template's full-width bands (as ours do) with its
    diffusions near the edges: nothing added."""
    b = T272["implants"]
    W = U(1.38)
    hints = {"NSDM": [[0, U(b["nsdm"][0]), W, U(b["nsdm"][1])]],
             "PSDM": [[0, U(b["psdm"][0]), W, U(b["psdm"][1])]],
             "HVTP": [[0, U(b["hvtp"][0]), W, U(b["hvtp"][1])]]}
    c = cell([("pdiff", [27, 380, 249, 500]), ("pmoshvt", [100, 380, 130, 500]),
              ("ndiff", [27, 60, 249, 144])], hints=hints)
    before = {k: [list(r) for r in v] for k, v in hints.items()}
    assert implants.close_edges(c, RT, T272) == {}
    assert c.hints == before


@pytest.mark.parametrize("old, new, msg", [
    ('value: 0.38,  rule: "nsdm.2', 'value: wide,  rule: "nsdm.2', "value 'wide' is not a number"),
    ('value: 0.38,  rule: "nsdm.2', 'rule: "nsdm.2', "needs 'value' and 'rule'"),
])
def test_rule_table_error_names_file_line_and_rule(tmp_path, old, new, msg):
    """A non-numeric or missing value of the section is an error naming the
    file, the line and the rule, as in the table's other sections."""
    text = rules.DEFAULT.read_text()
    assert old in text
    p = tmp_path / "r.yaml"
    p.write_text(text.replace(old, new, 1))
    line = next(n for n, ln in enumerate(p.read_text().splitlines(), 1) if new in ln)
    with pytest.raises(rules.RuleError) as e:
        rules.load(p)
    assert str(e.value).startswith(f"{p}:{line}: implant_layers[0] (NSDM).width (rule nsdm.2"), str(e.value)
    assert msg in str(e.value)


@pytest.fixture(scope="module")
def ours(tmp_path_factory, need):
    """Our inv_1 and domkb_or8_1 (its keeper's n-well island and HVTP near
    the bottom edge, drawn as the placement rules allow) drawn by the generators."""
    need("magic")
    b = tmp_path_factory.mktemp("ours")
    return {c: signoff.draw(c, b) for c in ("inv_1", "domkb_or8_1")}


@pytest.mark.parametrize("name, row", [("inv_1", "hd272"), ("inv_1", "hd238"), ("domkb_or8_1", "hd272")])
def test_our_cells_written_unchanged(ours, tmp_path, monkeypatch, name, row):
    """Our library's cells meet the bands already: the closure adds nothing
    and the written .mag is the one written without it."""
    src = ours[name]
    assert implants.close_edges(model.read(src, RT.known_types()), RT, T272) == {}
    r1 = R.retarget_file(src, tmp_path / "with", dst_row=row, verify=False)
    monkeypatch.setattr(implants, "close_edges", lambda *a, **k: {})
    r2 = R.retarget_file(src, tmp_path / "without", dst_row=row, verify=False)
    assert r1.out and r2.out, (r1.reason, r2.reason)
    if name != "domkb_or8_1":
        assert Path(r1.out).read_text() == Path(r2.out).read_text()
        return
    # domkb_or8_1 at identity: the stage touches no edge (its island's HVTP
    # near the bottom edge is the placement rules' business); it may only
    # fill a gap below hvtp.2 inside the cell (the identity's HVTP hint edge
    # lands 0.035 um from the grown HVTP, a notch the deck flags without it)
    a, b = model.read(r1.out, RT.known_types()), model.read(r2.out, RT.known_types())
    assert sorted((s.t, tuple(s.b)) for s in a.shapes) == sorted((s.t, tuple(s.b)) for s in b.shapes)
    extra = {k: [r for r in v if r not in b.hints.get(k, [])] for k, v in a.hints.items()}
    extra = {k: v for k, v in extra.items() if v}
    assert set(extra) <= {"HVTP"}, extra
    for x1, y1, x2, y2 in extra.get("HVTP", []):
        assert 0 < x1 and x2 < a.W and 0 < y1 and y2 < a.H, (x1, y1, x2, y2)


# ------------------------------------------------------------------ deck
def _bbox(mag):
    m = re.search(r"FIXED_BBOX 0 0 (\d+) (\d+)", Path(mag).read_text())
    return int(m.group(1)), int(m.group(2))


def _use(name, inst, tr, w, h):
    return [f"use {name}  {inst}", "timestamp 0", "transform " + " ".join(map(str, tr)), f"box 0 0 {w} {h}"]


def _wrappers(cell, tap, wd, tag):
    """tap | cell | tap, and an array: tap, cell, cell, its X-mirror, cell,
    tap in a row, the same row flipped about the top rail above it and about
    the bottom rail below it (cells placed by FIXED_BBOX)."""
    w, H = _bbox(wd / f"{cell}.mag")
    wt, _ = _bbox(wd / f"{tap}.mag")
    head = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    L, x, k = list(head), 0, 0
    for n, ww in ((tap, wt), (cell, w), (tap, wt)):
        k += 1
        L += _use(n, f"i{k}", (1, 0, x, 0, 1, 0), ww, H)
        x += ww
    (wd / f"t_{tag}.mag").write_text("\n".join(L + ["<< end >>"]) + "\n")
    L = list(head)
    seq = [(tap, wt, 1), (cell, w, 1), (cell, w, 1), (cell, w, -1), (cell, w, 1), (tap, wt, 1)]
    for flip, f in ((1, 0), (-1, 2 * H), (-1, 0)):
        x = 0
        for n, ww, a in seq:
            k += 1
            L += _use(n, f"i{k}", (a, 0, x if a > 0 else x + ww, 0, flip, f), ww, H)
            x += ww
    (wd / f"a_{tag}.mag").write_text("\n".join(L + ["<< end >>"]) + "\n")
    return [f"t_{tag}", f"a_{tag}"]


def _contexts(mags, tap, wd):
    """GDS of the contexts of every cell (one Magic run; the cells copied
    into wd, Magic's first search place: a kit name would otherwise find
    the kit's own cell)."""
    wd.mkdir(parents=True)
    shutil.copy(tap, wd / tap.name)
    tops = {}
    for tag, mag in mags.items():
        shutil.copy(mag, wd / Path(mag).name)
        tops[tag] = _wrappers(Path(mag).stem, tap.stem, wd, tag)
    s = [f"load {t} -silent\ngds write {wd / t}.gds" for ts in tops.values() for t in ts]
    log = magic.run("\n".join(s), wd, "contexts")
    gds = {t: wd / f"{t}.gds" for ts in tops.values() for t in ts}
    missing = [t for t, g in gds.items() if not g.exists()]
    assert not missing, (missing, log[-2000:])
    return tops, gds


def test_kit_deck_clean_in_every_context(need, tmp_path, monkeypatch):
    need("magic", "netgen", "klayout", files=[CLKINV])
    runs = {}                 # (tag, closure on) -> written .mag
    for row in ("hd272", "hd238"):
        for name, src in (("nor2_042", CASES / "nor2_042.mag"), ("clkinv_1", CLKINV)):
            r = R.retarget_file(src, tmp_path / "on" / row, dst_row=row, verify=False)
            assert r.out and not r.errors, r.reason
            runs[(f"{name}_{row}", True)] = r.out
    with monkeypatch.context() as m:
        m.setattr(implants, "close_edges", lambda *a, **k: {})
        for row in ("hd272", "hd238"):
            r = R.retarget_file(CLKINV, tmp_path / "off" / row, dst_row=row, verify=False)
            assert r.out, r.reason
            runs[(f"clkinv_1_{row}", False)] = r.out
    gds, tops = [], {}
    for row in ("hd272", "hd238"):
        tap = ensure_tap(row, tmp_path / "taps" / row)
        for on in (True, False):
            mags = {f"{'on' if on else 'off'}_{tag}": mag for (tag, o), mag in runs.items()
                    if o == on and tag.endswith(row)}
            t, g = _contexts(mags, tap, tmp_path / "ctx" / f"{row}_{'on' if on else 'off'}")
            tops.update(t)
            gds += [str(p) for p in g.values()]
    res = kdrc.check(gds, threads=3, workdir=str(tmp_path / "kdrc"), log=lambda m: None)
    assert set(res.counts) >= {t for ts in tops.values() for t in ts}
    assert kdrc.UNPLACED not in res.counts, res.counts[kdrc.UNPLACED]
    for tag, ts in tops.items():
        for t in ts:
            if tag.startswith("on_"):
                assert res.counts[t] == {}, (t, res.counts[t])
    # the control: without the closure the kit cell meets our taps and itself with notches and gaps
    for row in ("hd272", "hd238"):
        rules_hit = {r for t in tops[f"off_clkinv_1_{row}"] for r in res.counts[t]}
        assert {"nsdm.1", "psdm.1", "hvtp.2"} <= rules_hit, (row, rules_hit)
