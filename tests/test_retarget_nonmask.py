"""Non-mask paint is read and kept by the retargeter, never refused (issue 21,
item 5a).  The mask types are read from the Magic technology file at run time
(fustr.magio.TechTypes.mask_types: what the cifoutput style gdsii makes masks
from); a type no mask is made from (sky130A: comment) is carried through the
compaction and written back, a mask type without rules (metal4) stays refused.

Cases: tests/cases/retarget/nonmask_inv*.mag, drawn by make_nonmask.py beside
them (our own hand-drawn inverter with comment paint added; with metal4 in
the small comment's place).
"""
import importlib.util
from pathlib import Path

import pytest

from fustr import magic as magic_mod
from fustr import magio
from fustr.layout import template
from fustr.retarget import implants, model, retarget_file, rules

CASES = Path(__file__).resolve().parent / "cases" / "retarget"
HAND = Path(__file__).resolve().parent / "cases" / "handdrawn"
RT = rules.load()
KNOWN = RT.known_types()


def _gen():
    spec = importlib.util.spec_from_file_location("make_nonmask", CASES / "make_nonmask.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


GEN = _gen()
NONMASK = CASES / "nonmask_inv.mag"
METAL4 = CASES / "nonmask_inv_metal4.mag"


def line_of(path, text):
    for n, ln in enumerate(Path(path).read_text().splitlines(), 1):
        if text in ln:
            return n
    raise AssertionError(f"{text!r} not in {path}")


def test_case_files_are_the_generators_drawing():
    for name, f in GEN.CASES.items():
        assert (CASES / f"{name}.mag").read_text() == f().text(), name


# ------------------------------------------------------------- the tech reader
def test_sky130a_comment_is_non_mask_and_layers_are_mask():
    tt = magio.tech_types()
    mask = tt.mask_types()
    assert "comment" not in mask and not tt.is_mask("comment")
    assert "comment" in tt.nonmask_types()
    # mask types, under any of their names (mcon is an alias of viali, li1 of locali)
    for t in ("ndiff", "pdiff", "viali", "mcon", "metal4", "nwell", "pwell", "nmos", "pmoshvt",
              "poly", "polycont", "locali", "li1", "metal1", "ndiffc", "pdiffc", "rmp"):
        assert tt.is_mask(t), t
    # every type the rule table compacts is a mask type (no mask type can slip through as non-mask)
    assert all(tt.is_mask(t) for t in KNOWN if not t.startswith("hint_")), \
        sorted(t for t in KNOWN if not t.startswith("hint_") and not tt.is_mask(t))
    with pytest.raises(magio.MagError, match="'bogus' is not a type"):
        tt.is_mask("bogus")


MINI_TECH = """\
tech
 format 35
 mini
end
types
 well nwell,nw
 well pwell
 active ndiff,ndif
 active ndiffc,ndc
 locali locali,li
 locali viali,mcon
 metal1 metal1,m1
 metal2 metal2,m2
 comment comment
 comment note
end
contact
 ndc ndiff locali
 mcon locali metal1
end
aliases
 allli *li
 allwell nw
end
cifoutput
style gdsii
 scalefactor 10 nanometers
 templayer T1 allwell
 layer DIFF ndiff
  calma 65 20
 layer LI allli
  calma 67 20
 layer M1 T1
  bloat-all pwell m1
  calma 68 20
 layer M2
  bloat-or ndiff * 10 @M2@ 20
  calma 69 20
 layer TXT
  labels @TXT@
  calma 1 1
style drc
 layer C comment
  calma 2 2
end
"""


def _mini(tmp_path, m2="metal2", txt="note", extra=""):
    p = tmp_path / "mini.tech"
    p.write_text(MINI_TECH.replace("@M2@", m2).replace("@TXT@", txt).replace(" calma 1 1\n", " calma 1 1\n" + extra))
    return magio.TechTypes(p)


def test_mask_types_read_through_every_form(tmp_path):
    """A type is a mask type when style gdsii names it: directly, through a
    templayer's alias (nwell), `*type` (the contacts with it as a residue:
    ndiffc, viali), bloat-all (both lists), a bloat-or distance pair; only
    in `labels` or only in another style it is not."""
    tt = _mini(tmp_path)
    assert tt.mask_types() == {"nwell", "ndiff", "locali", "ndiffc", "viali", "pwell", "metal1", "metal2"}
    assert tt.nonmask_types() == ["comment", "note"]


def test_mask_types_just_outside(tmp_path):
    # metal2 no longer in the bloat-or's pair (metal1 there instead): non-mask
    tt = _mini(tmp_path, m2="metal1")
    assert not tt.is_mask("metal2") and tt.is_mask("metal1")
    # note painted into a layer (not only its labels): a mask type
    tt = _mini(tmp_path, extra=" layer NOTE note\n  calma 3 3\n")
    assert tt.is_mask("note") and not tt.is_mask("comment")


def test_mask_types_unreadable_statement_or_name_is_an_error(tmp_path):
    tt = _mini(tmp_path, extra="  frobnicate comment\n")
    with pytest.raises(magio.MagError, match=r"mini\.tech:\d+: cifoutput statement 'frobnicate'"):
        tt.mask_types()
    tt = _mini(tmp_path, m2="nosuchtype")
    with pytest.raises(magio.MagError, match=r"mini\.tech:\d+: 'nosuchtype' is not a type"):
        tt.mask_types()
    p = tmp_path / "nogds.tech"
    p.write_text(MINI_TECH.replace("style gdsii", "style other").replace("@M2@", "m2").replace("@TXT@", "note"))
    with pytest.raises(magio.MagError, match="no 'style gdsii'"):
        magio.TechTypes(p).mask_types()


# ------------------------------------------------------------- the reader
def test_comment_paint_read_and_kept_not_refused():
    c = model.read(NONMASK, KNOWN)
    assert sorted(tuple(s.b) for s in c.nonmask) == sorted([GEN.SMALL, GEN.LARGE])
    assert {s.t for s in c.nonmask} == {"comment"}
    assert "comment" not in {s.t for s in c.shapes}
    line = line_of(NONMASK, "<< comment >>")
    assert f"nonmask_inv.mag:{line}: 2 rectangles of non-mask type comment kept, not compacted" \
        in "\n".join(c.read_notes), c.read_notes
    # the mask paint is the plain inverter's
    inv = model.read(HAND / "hd_inv.mag", KNOWN)
    assert c.signature()[:5] == inv.signature()[:5]
    assert inv.nonmask == [] and c.signature() != inv.signature()       # the signature sees the comment


def test_signature_sees_a_moved_comment():
    a = model.read(NONMASK, KNOWN)
    b = a.copy()
    b.nonmask[0].b[0] += 1
    assert a.signature() != b.signature()
    b.nonmask[0].b[0] -= 1
    assert a.signature() == b.signature()


def test_mask_type_without_rules_still_refused():
    for p, t in ((METAL4, "metal4"), (HAND / "reader_metal4.mag", "metal4")):
        line = line_of(p, f"<< {t} >>")
        with pytest.raises(model.Refused, match=rf"{p.name.replace('.', '[.]')}:{line}: type '{t}' has no rules"):
            model.read(p, KNOWN)


def test_mask_type_without_rules_refused_by_retarget_file(tmp_path):
    r = retarget_file(METAL4, tmp_path, dst_row="hd238", verify=False)
    assert r.outcome == "refused" and "metal4" in r.reason, r.reason
    assert not list(tmp_path.rglob("*.mag"))
    r = retarget_file(NONMASK, tmp_path, dst_row="hd238", verify=False)        # the control
    assert r.outcome == "unverified" and r.fitted, r.reason


# ------------------------------------------------------------- following the compaction
def test_follow_axis_clamps_keeps_a_grid_unit_never_removes():
    ident = lambda v: v
    squash = lambda v: v // 10                   # everything 10x closer
    sh = [model.Shape("comment", [0, 0, 10, 5]),         # inside: kept as mapped
          model.Shape("comment", [3, 0, 4, 5]),          # 1 unit mapped to 0 units: one unit kept
          model.Shape("comment", [95, 0, 100, 5]),       # up to the far edge: kept
          model.Shape("comment", [96, 0, 130, 5]),       # past the outline: clamped
          model.Shape("comment", [-30, 0, -20, 5])]      # left of it: clamped, one unit
    model.follow_axis(sh, 0, squash, 10)
    assert [s.b[0:3:2] for s in sh] == [[0, 1], [0, 1], [9, 10], [9, 10], [0, 1]]
    assert all(s.b[1:4:2] == [0, 5] for s in sh)                 # the other axis untouched
    one = [model.Shape("comment", [9, 2, 10, 3])]
    model.follow_axis(one, 1, ident, 3)                          # just inside: unchanged
    assert one[0].b == [9, 2, 10, 3]
    model.follow_axis(one, 1, ident, 2)                          # just outside: clamped to the edge
    assert one[0].b == [9, 1, 10, 2]


def test_monotone_map_never_folds():
    ident = model.monotone_map([(0, 0), (50, 50), (100, 100)])
    assert [ident(v) for v in (0, 17, 50, 99, 100)] == [0, 17, 50, 99, 100]
    # two anchors that changed order (60 -> 70, 70 -> 40): averaged, not folded over
    f = model.monotone_map([(0, 0), (60, 70), (70, 40), (100, 100)])
    vals = [f(v) for v in range(0, 101)]
    assert vals == sorted(vals) and f(60) == f(70) == 55
    # median per drawn value (one stray compacted place among three)
    g = model.monotone_map([(0, 0), (10, 8), (10, 8), (10, 2), (20, 20)])
    assert g(10) == 8
    with pytest.raises(ValueError):
        model.monotone_map([])


def test_anchor_pairs_are_devices_cuts_and_edges():
    sh = [model.Shape("locali", [0, 0, 5, 1]), model.Shape("nmos", [10, 0, 13, 1]),
          model.Shape("ndiffc", [20, 0, 24, 1])]
    lo, hi = [0, 2, 4], [1, 3, 5]
    orig = [0, 5, 10, 13, 20, 24, 0, 30]
    pos = [0, 9, 8, 11, 15, 19, 0, 25]
    got = model.anchor_pairs(sh, lo, hi, (6, 7), orig, pos, RT.devices | set(RT.contacts))
    assert sorted(got) == [(0, 0), (10, 8), (13, 11), (20, 15), (24, 19), (30, 25)]     # no locali edge


# ------------------------------------------------------------- retargeted and verified
@pytest.fixture(scope="module")
def runs(tmp_path_factory, need):
    need("magic", "netgen", "klayout")
    base = tmp_path_factory.mktemp("nonmask")
    taps = base / "_taps"
    return {row: retarget_file(NONMASK, base / row, dst_row=row, workdir=base / row / "v", tapdir=taps)
            for row in ("hd238", "hd272")}


def comment_rects(path):
    m = magio.read(path, types=magio.tech_types())
    return m, sorted(m.rects.get("comment", []))


def test_identity_keeps_the_comment_at_its_drawn_place(runs):
    r = runs["hd272"]
    assert r.outcome == "fitted", r.reason
    assert any("non-mask type comment kept" in n for n in r.notes), r.notes
    m, got = comment_rects(r.out)
    assert got == sorted([GEN.SMALL, GEN.LARGE])
    # the whole cell comes back as drawn (plus what brings its implants to
    # the row's bands at the edges, as for the hand-drawn cases)
    want = model.read(NONMASK, KNOWN)
    implants.close_edges(want, RT, template("hd272"))
    assert model.read(r.out, KNOWN).signature() == want.signature()


def test_hd238_keeps_the_comment_following_the_geometry(runs):
    r = runs["hd238"]
    assert r.outcome == "fitted", r.reason
    m, got = comment_rects(r.out)
    W, H = (int(v) for v in m.prop("FIXED_BBOX").split()[2:])
    assert H == int(round(2.38 / m.scale))
    assert len(got) == 2
    for x1, y1, x2, y2 in got:
        assert 0 <= x1 < x2 <= W and 0 <= y1 < y2 <= H, (x1, y1, x2, y2, W, H)
    # the large one still lies across the gate's poly column (between the nmos and the input pad)
    out = model.read(r.out, KNOWN)
    gate_n = [s.b for s in out.shapes if s.t == "nmos"]
    pad = [s.b for s in out.shapes if s.t == "polycont"]
    (big,) = [b for b in got if (b[2] - b[0]) * (b[3] - b[1]) > 1]
    (g,) = gate_n
    assert big[0] < g[0] and g[2] < big[2], (big, g)
    assert g[3] <= big[1] and big[3] <= pad[0][1], (big, g, pad)
    # the small one stays one grid unit, right of the output's contacts and above the nmos, as drawn
    (small,) = [b for b in got if b != big]
    assert (small[2] - small[0], small[3] - small[1]) == (1, 1)
    assert small[0] >= max(s.b[2] for s in out.shapes if s.t == "ndiffc") and small[1] >= g[3], (small, g)


def test_magic_reads_the_written_comment(runs, tmp_path):
    """Magic loads the written cell with its comment paint and saves it back
    with the same comment rectangles (the written file is Magic's format)."""
    r = runs["hd238"]
    name = Path(r.out).stem
    magic_mod.run(f"load {r.out}\nsave {tmp_path / 'resaved'}", tmp_path)
    _, want = comment_rects(r.out)
    _, got = comment_rects(tmp_path / "resaved.mag")
    assert got == want and len(got) == 2, (name, got, want)
