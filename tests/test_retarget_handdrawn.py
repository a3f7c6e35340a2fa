"""The retargeter on hand-drawn cells (tests/cases/handdrawn, drawn by its
make_cases.py): jogged polygons kept through an identity and a 2.38 um
retarget, a jog one grid step under its width rule caught, what the reader
reads (comment / space labels, rmp, subcells, names, unknown types), the
unfit chain of a cell too tall for the row, and faults planted in a written
cell (patches of tests/planted/ applied to a scratch copy of the checkout,
whose command-line retargeter writes the cell) caught by its verification.

Every verified retarget of the module runs once, side by side (one Magic or
netgen process per thread), in the `runs` fixture; the tests read the results.
"""
import concurrent.futures
import os
import re
from pathlib import Path

import pytest

from fustr import magio
from fustr.retarget import deck_results, model, retarget_file, rules

CASES = Path(__file__).resolve().parent / "cases" / "handdrawn"
RT = rules.load()
KNOWN = RT.known_types()
U = lambda um: int(round(um / RT.grid))

ROWS = ["hd272", "hd238"]
JOGS = ["jog_poly", "jog_li", "jog_diff", "jog_contacts"]
# cut copies: jog one grid step under the width rule -> (group, rule-table name,
# Magic's name of the rule, the uncut case)
CUTS = {"jog_poly_cut": ("poly", "poly.1a", "(poly.1a)", "jog_poly"),
        "jog_li_cut": ("li", "li.1", "(li.1)", "jog_li"),
        "jog_diff_cut": ("diff", "difftap.1", "(diff/tap.1)", "jog_diff")}


def src(name):
    return CASES / f"{name}.mag"


def read(path):
    return model.read(path, KNOWN)


def line_of(path, text):
    """Line number (1-based) of the first line of a file holding text."""
    for n, ln in enumerate(Path(path).read_text().splitlines(), 1):
        if text in ln:
            return n
    raise AssertionError(f"{text!r} not in {path}")


# ------------------------------------------------------------- geometry
def polygons(rects):
    """Connected pieces of a union of rectangles (touching along a side)."""
    rects = [tuple(r) for r in rects]
    par = list(range(len(rects)))

    def f(x):
        while par[x] != x:
            par[x] = par[par[x]]
            x = par[x]
        return x
    for i, a in enumerate(rects):
        for j in range(i + 1, len(rects)):
            b = rects[j]
            ox = min(a[2], b[2]) - max(a[0], b[0])
            oy = min(a[3], b[3]) - max(a[1], b[1])
            if (ox >= 0 and oy > 0) or (ox > 0 and oy >= 0):
                par[f(i)] = f(j)
    out = {}
    for i, r in enumerate(rects):
        out.setdefault(f(i), []).append(r)
    return list(out.values())


def slab_runs(rects, k):
    """Per slab across axis k: the merged intervals along k of the union."""
    c = 1 - k
    cs = sorted({v for r in rects for v in (r[c], r[c + 2])})
    out = []
    for a, b in zip(cs, cs[1:]):
        ivs = []
        for lo, hi in sorted((r[k], r[k + 2]) for r in rects if r[c] <= a and r[c + 2] >= b):
            if ivs and lo <= ivs[-1][1]:
                ivs[-1][1] = max(ivs[-1][1], hi)
            else:
                ivs.append([lo, hi])
        if ivs:
            out.append(ivs)
    return out


def min_width(poly, k):
    """The narrowest run of a polygon along axis k (0: x, the width of its
    vertical arms; 1: y, the width of its horizontal arms)."""
    return min(hi - lo for ivs in slab_runs(poly, k) for lo, hi in ivs)


def notch(poly, k):
    """The narrowest gap between two runs of one polygon along axis k (a
    notch), or None."""
    gaps = [b[0] - a[1] for ivs in slab_runs(poly, k) for a, b in zip(ivs, ivs[1:])]
    return min(gaps) if gaps else None


def group_polys(c, grp):
    return polygons([s.b for s in c.shapes if s.t in RT.groups[grp]])


def holding(c, grp, t, n):
    """The polygon of group grp holding at least n shapes of type t."""
    ts = [s.b for s in c.shapes if s.t == t]
    hits = [p for p in group_polys(c, grp)
            if sum(any(r[0] <= b[0] and b[2] <= r[2] and r[1] <= b[1] and b[3] <= r[3] for r in p)
                   for b in ts) >= n]
    assert len(hits) == 1, (c.path, grp, t, n, len(hits))
    return hits[0]


def covered(box, rects):
    left = [list(box)]
    for r in rects:
        left = [p for q in left for p in model.subtract(q, r)]
    return not left


def sizes(c, types):
    out = {}
    for s in c.shapes:
        if s.t in types:
            out.setdefault(s.t, []).append((s.b[2] - s.b[0], s.b[3] - s.b[1]))
    return {t: sorted(v) for t, v in out.items()}


# The polygon each jog case is about, and the features of it whose drawn
# widths the retarget must keep (0: narrowest vertical arm, 1: narrowest
# horizontal arm)
JOG_POLY = {
    "jog_poly": lambda c: holding(c, "poly", "polycont", 1),        # the L (gate column jogs)
    "jog_li": lambda c: holding(c, "li", "ndiffc", 2),              # the T (output)
    "jog_diff": lambda c: holding(c, "diff", "ndiffc", 3),          # the notched drain
    "jog_contacts": lambda c: holding(c, "diff", "pdiffc", 3),      # the jogged pmos diffusion
}


# ------------------------------------------------------------- planted faults
# tests/planted/<name>.yaml: each a deliberate test bug the retargeter of a
# scratch copy of the checkout applies to hd_inv before writing it
FAULTS = {"intact": None, "label_off": "label_off", "no_polycont": "no_polycont", "thin_endcap": "thin_endcap"}


# ------------------------------------------------------------- the runs
def _jobs():
    j = {}
    for c in JOGS + list(CUTS) + ["reader_labels"]:
        for row in ROWS:
            j[(c, row)] = dict(case=c, dst_row=row)
    j[("jog_li_cut_contact", "hd272")] = dict(case="jog_li_cut_contact", dst_row="hd272")
    j[("unfit_tall", "hd272")] = dict(case="unfit_tall", dst_row="hd272")      # the control: it is valid
    j[("unfit_tall", "hd238")] = dict(case="unfit_tall", dst_row="hd238")
    j[("reader_use", "hd272")] = dict(case="reader_use", dst_row="hd272")
    for k, f in FAULTS.items():
        j[("hd_inv", "hd238", k)] = dict(case="hd_inv", dst_row="hd238", patch=f)
    return j


@pytest.fixture(scope="module")
def runs(tmp_path_factory, planted):
    """Every verified retarget of the module: key -> Result (or the
    exception it raised).  A planted fault's run is the command-line
    retargeter of its patched copy (its own verification and deck run)."""
    base = tmp_path_factory.mktemp("handdrawn")
    taps = base / "_taps"
    jobs = _jobs()

    def go(item):
        key, kw = item
        d = base / "_".join(key)
        try:
            if kw.get("patch"):
                _, got = planted.retarget(kw["patch"], d, [src(kw["case"])], "--to-row", kw["dst_row"])
                return key, (d, got[kw["case"]])
            return key, (d, retarget_file(src(kw["case"]), d, dst_row=kw["dst_row"],
                                          workdir=d / "verify", tapdir=taps, deck=False))
        except (Exception, pytest.fail.Exception) as e:      # kept for the test that reads it
            return key, (d, e)
    # the tap cells first (drawn and retargeted once, under a lock)
    first = dict([go((("hd_inv", "hd238", "intact"), jobs.pop(("hd_inv", "hd238", "intact"))))])
    n = max(1, min(8, len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(n) as ex:
        first.update(ex.map(go, jobs.items()))
    # the KLayout deck of every written cell in one run, as the command line does
    # (the planted runs are final already: deck_results passes over them)
    deck_results([r for d, r in first.values() if not isinstance(r, BaseException)], base / "_deck")
    return first


def result(runs, *key):
    d, r = runs[key]
    if isinstance(r, BaseException):
        raise r
    return r


# ------------------------------------------------------------- the cases
def test_case_files_are_the_generators_drawing():
    """The committed .mag files are what make_cases.py draws (edit the
    generator, not the files)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mc)
    assert set(mc.CASES) >= set(JOGS) | set(CUTS) | {"hd_inv", "unfit_tall", "reader_labels"}
    for name, f in mc.CASES.items():
        assert src(name).read_text() == f().text(), name
    assert src("reader_sub").read_text() == mc.sub_cell()


# ------------------------------------------------------------- 1. jogs
@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("case", JOGS)
def test_jog_cell_fits_and_verifies_clean(runs, case, row):
    r = result(runs, case, row)
    assert r.outcome == "fitted", r.reason
    assert r.verify["drc"] == 0 and r.verify["lvs_ok"], r.verify
    assert r.verify["src_drc"] == 0, r.verify["src_drc_why"]       # the drawing itself is clean
    out = read(r.out)
    assert out.H == U(2.72 if row == "hd272" else 2.38) and out.W % U(0.46) == 0


@pytest.mark.parametrize("case", JOGS)
def test_jog_identity_retarget_gives_the_drawing_back(runs, case):
    """A cell that meets every rule comes back from its own row unchanged:
    every polygon, label and size as drawn; its mask hints are the drawing's
    plus what brings its implants to the row's bands at the edges (the cases
    carry none: Magic's own implants stop short of the edges)."""
    from fustr.layout import template
    from fustr.retarget import implants
    r = result(runs, case, "hd272")
    assert r.outcome == "fitted", r.reason
    want = read(src(case))
    added = implants.close_edges(want, RT, template("hd272"))
    assert added                                            # the hand-drawn case needs them
    assert read(r.out).signature() == want.signature()


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("case", JOGS)
def test_jog_widths_kept(runs, case, row):
    r = result(runs, case, row)
    assert r.outcome == "fitted", r.reason
    a, b = read(src(case)), read(r.out)
    # devices keep W and L, contacts their size and number (rail mcons are re-stitched per site)
    assert sizes(a, RT.devices) == sizes(b, RT.devices)
    cuts = set(RT.contacts) - {"viali"}
    assert sizes(a, cuts) == sizes(b, cuts)
    # no polygon merged or split, none under its width rule
    for grp in ("poly", "li", "diff"):
        pa, pb = group_polys(a, grp), group_polys(b, grp)
        assert len(pa) == len(pb), grp
        w = RT.width[grp].value
        assert all(min_width(p, k) >= w for p in pb for k in (0, 1)), grp
    pa, pb = JOG_POLY[case](a), JOG_POLY[case](b)
    if case in ("jog_poly", "jog_li"):
        # the arms of the L and of the T are drawn at the width rule: kept, both ways
        for k in (0, 1):
            assert min_width(pb, k) == min_width(pa, k), (k, min_width(pa, k), min_width(pb, k))
    elif case == "jog_diff":
        # the notch keeps its drawn width (difftap.3, 0.27 um); the diffusion
        # beside it keeps at least its drawn width (0.15 um)
        assert notch(pa, 0) == U(0.27) and notch(pb, 0) == notch(pa, 0)
        assert min_width(pb, 1) >= min_width(pa, 1) == U(0.15)
    else:
        # the contact column stays a column of two in the jog, the jog at
        # least the contacts and their licon.5c enclosure wide
        col = sorted((s.b for s in b.shapes if s.t == "pdiffc"), key=lambda q: (q[0], q[1]))
        stacks = [(p, q) for p, q in zip(col, col[1:]) if p[0] == q[0]]
        assert len(stacks) == 1 and stacks[0][1][1] - stacks[0][0][3] >= U(0.17)
        assert min_width(pb, 0) >= U(0.17) + 2 * U(0.06)
        assert min_width(pb, 1) == min_width(pa, 1) == U(0.42)         # W under the gate


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("cut", list(CUTS))
def test_jog_under_its_width_rule_is_caught(runs, cut, row):
    """The jog one grid step (0.005 um) under its width rule: the retargeter
    widens it to the rule, says so (note), and the written cell verifies
    clean; the source's own DRC shows the error.  A written cell that Magic
    finds dirty would be 'failed', never 'fitted'."""
    grp, rule, magic_rule, whole = CUTS[cut]
    w = RT.width[grp].value
    a = read(src(cut))
    pa = JOG_POLY[whole](a)
    drawn = min(min_width(pa, 0), min_width(pa, 1))
    assert drawn == w - 1                                            # the case: one grid step under
    r = result(runs, cut, row)
    dirty = r.verify["drc"] > 0 or not r.verify["lvs_ok"]
    assert r.outcome == ("failed" if dirty else "fitted"), r.reason
    assert r.verify["src_drc"] > 0 and any(magic_rule in x for x in r.verify["src_drc_why"]), r.verify
    assert f"{rule}: drawn width {drawn * RT.grid:.3f}" in r.notes, r.notes
    # what it does: repaired (the jog at least at the rule; an L or T arm
    # exactly at it, as the uncut case draws it), the cell clean
    assert r.outcome == "fitted", r.reason
    pb = JOG_POLY[whole](read(r.out))
    got = min(min_width(pb, 0), min_width(pb, 1))
    assert got == w if grp in ("poly", "li") else got >= w, (got, w)


def test_pin_stem_under_li_rule_over_its_contact_is_not_reported_unfit(runs):
    """jog_li with its stem (carrying the pin Y) 0.165 um wide all along, the
    contact under it 0.005 um wider: a placement meeting every rule exists
    (the retargeter's own longest-path answer), so the cell is not 'unfit'."""
    r = result(runs, "jog_li_cut_contact", "hd272")
    assert "internal" not in r.reason, r.reason
    assert r.outcome in ("fitted", "failed"), r.reason
    dirty = r.verify["drc"] > 0 or not r.verify["lvs_ok"]
    assert r.outcome == ("failed" if dirty else "fitted"), r.reason
    assert all(min_width(p, k) >= RT.width["li"].value for p in group_polys(read(r.out), "li") for k in (0, 1))


# ------------------------------------------------------------- 2. reader
@pytest.mark.parametrize("row", ROWS)
def test_comment_and_space_labels_read_and_kept(runs, row):
    a = read(src("reader_labels"))
    got = {(l.kind, l.layer, l.text): l for l in a.labels}
    com, sp = ("rlabel", "comment", "reader_labels"), ("flabel", "space", "NOTE_SPACE")
    assert got[com].rect == [0, 0, 0, 0] and got[sp].rect == [240, 300, 240, 300]
    r = result(runs, "reader_labels", row)
    assert r.outcome == "fitted", r.reason
    m = magio.read(r.out, types=magio.tech_types())               # the written file, as Magic reads it
    out = {(l.kind, l.layer, l.text): l for l in m.labels}
    assert com in out and sp in out
    W, H = (int(v) for v in m.prop("FIXED_BBOX").split()[2:])
    for k in (com, sp):
        assert out[k].sticky == got[k].sticky is True, k              # the 's' flag kept
        x1, y1, x2, y2 = out[k].rect
        assert 0 <= x1 <= x2 <= W and 0 <= y1 <= y2 <= H, (k, out[k].rect)
    if row == "hd272":
        assert list(out[sp].rect) == [240, 300, 240, 300] and list(out[com].rect) == [0, 0, 0, 0]
    # the ports are all there too
    assert {l.text for l in m.labels if l.port} == {l.text for l in a.labels if l.port}


def test_rmp_rectangle_read_and_kept(tmp_path):
    a = read(src("reader_rmp"))
    rmp = [s.b for s in a.shapes if s.t == "rmp"]
    assert rmp == [[123, 200, 153, 340]]
    assert "rmp" in RT.devices
    r = retarget_file(src("reader_rmp"), tmp_path, dst_row="hd238", verify=False)
    assert r.outcome == "unverified" and r.fitted, r.reason        # written; not verified when asked not to
    assert sizes(read(r.out), {"rmp"}) == {"rmp": [(30, 140)]}      # a resistor keeps its W and L


def test_use_with_subcell_beside_is_flattened():
    a = read(src("reader_use"))
    sub = magio.read(src("reader_sub"), types=magio.tech_types())
    (u,) = magio.read(src("reader_use"), types=magio.tech_types()).uses
    assert u.cell == "reader_sub" and tuple(u.transform) == (-1, 0, 250, 0, 1, 40)
    have = {(s.t, tuple(s.b)) for s in a.shapes}
    expect = set()
    for t, rs in sub.rects.items():
        for x1, y1, x2, y2 in rs:
            # mirrored in x about 0, then moved by (250, 40)
            expect.add((t, (250 - x2, y1 + 40, 250 - x1, y2 + 40)))
    assert expect == {("locali", (206, 140, 240, 340)), ("poly", (160, 190, 190, 440))}
    assert expect <= have
    assert "SUBLABEL" not in {l.text for l in a.labels}
    line = line_of(src("reader_use"), "use reader_sub")
    assert any(f"reader_use.mag:{line}:" in n and "reader_sub" in n for n in a.read_notes), a.read_notes


def test_cell_with_subcell_retargets_flattened(runs):
    r = result(runs, "reader_use", "hd272")
    assert r.outcome == "fitted", r.reason
    out = read(r.out)
    assert ("poly", (160, 190, 190, 440)) in {(s.t, tuple(s.b)) for s in out.shapes}
    assert "use " not in Path(r.out).read_text()


def test_missing_subcell_is_refused_naming_file_and_line(tmp_path):
    p = src("reader_use_missing")
    line = line_of(p, "use reader_nosuch_sub")
    with pytest.raises(model.Refused, match=rf"reader_use_missing\.mag:{line}: subcell use 'reader_nosuch_sub'"):
        read(p)
    r = retarget_file(p, tmp_path, dst_row="hd238", verify=False)
    assert r.outcome == "refused" and f"reader_use_missing.mag:{line}:" in r.reason, r.reason
    assert not list(tmp_path.glob("*.mag"))


@pytest.mark.parametrize("row", ROWS)
def test_name_without_library_prefix(tmp_path, row):
    r = retarget_file(src("hd_inv"), tmp_path / "plain", dst_row=row, verify=False)
    assert r.outcome == "unverified" and r.fitted, r.reason
    assert r.name == "hd_inv" and Path(r.out) == tmp_path / "plain" / "hd_inv.mag" and Path(r.out).exists()
    r = retarget_file(src("hd_inv"), tmp_path / "pre", dst_row=row, verify=False, prefix="mylib")
    assert r.outcome == "unverified" and r.fitted, r.reason
    assert r.name == "mylib__hd_inv" and Path(r.out) == tmp_path / "pre" / "mylib__hd_inv.mag"
    assert Path(r.out).exists() and not (tmp_path / "pre" / "hd_inv.mag").exists()


def test_type_unknown_to_magic_is_a_mag_error_naming_file_and_line(tmp_path):
    p = src("reader_bogus")
    line = line_of(p, "<< bogus >>")
    with pytest.raises(magio.MagError, match=rf"reader_bogus\.mag:{line}: type 'bogus'"):
        read(p)
    with pytest.raises(magio.MagError, match=rf"reader_bogus\.mag:{line}: type 'bogus'"):
        retarget_file(p, tmp_path, dst_row="hd238", verify=False)


def test_type_without_rules_is_refused_naming_file_and_line(tmp_path):
    p = src("reader_metal4")
    line = line_of(p, "<< metal4 >>")
    assert magio.tech_types().canon("metal4") == "metal4" and "metal4" not in KNOWN
    with pytest.raises(model.Refused, match=rf"reader_metal4\.mag:{line}: type 'metal4'"):
        read(p)
    r = retarget_file(p, tmp_path, dst_row="hd238", verify=False)
    assert r.outcome == "refused", r.reason
    assert f"reader_metal4.mag:{line}:" in r.reason and "metal4" in r.reason
    assert not list(tmp_path.glob("*.mag"))


# ------------------------------------------------------------- 3. unfit
def test_too_tall_cell_reports_the_device_chain_not_the_label(runs):
    ok = result(runs, "unfit_tall", "hd272")
    assert ok.outcome == "fitted", ok.reason                  # a valid cell: it only does not fit 2.38 um
    r = result(runs, "unfit_tall", "hd238")
    d = runs[("unfit_tall", "hd238")][0]
    assert r.outcome == "unfit", r.reason
    assert r.axis == "y" and r.excess_um > 0
    assert "device scnmos " in r.reason and "device scpmoshvt " in r.reason, r.reason
    assert "label" not in r.reason, r.reason                   # label Y lies across the column
    assert len(r.chain) >= 3
    assert not (d / "unfit_tall.mag").exists()


def test_unfit_chain_names_the_shapes_where_they_are_drawn(runs):
    """Each device the chain names is a gate of the drawing: its type, W, L
    and drawn place (um)."""
    r = result(runs, "unfit_tall", "hd238")
    assert r.outcome == "unfit", r.reason
    a = read(src("unfit_tall"))
    named = re.findall(r"\bdevice (scnmos|scpmoshvt) W ([\d.]+) L ([\d.]+) at \(([-\d.]+), ([-\d.]+)\)", r.reason)
    assert {t for t, *_ in named} == {"scnmos", "scpmoshvt"}
    # (the gates of this cell are single rectangles under a vertical poly: W in y)
    drawn = {(s.t, round((s.b[3] - s.b[1]) * a.unit, 3), round((s.b[2] - s.b[0]) * a.unit, 3),
              round(s.b[0] * a.unit, 3), round(s.b[1] * a.unit, 3)) for s in a.shapes if s.t in RT.devices}
    for t, *xs in named:
        assert (t, *(float(v) for v in xs)) in drawn, (t, xs, sorted(drawn))


# ------------------------------------------------------------- 4. planted faults
def test_planted_faults_fail_verification(runs):
    """tests/planted/label_off.yaml, no_polycont.yaml (LVS against the source)
    and thin_endcap.yaml (Magic's poly.1a), each written into hd_inv by the
    retargeter of a scratch copy: failed by the retargeter's verification."""
    ok = result(runs, "hd_inv", "hd238", "intact")
    assert ok.outcome == "fitted" and ok.reason == "", ok.reason
    for k in ("label_off", "no_polycont"):
        r = result(runs, "hd_inv", "hd238", k)
        assert r.outcome == "failed", (k, r.reason)
        assert "LVS against the source" in r.reason, (k, r.reason)
    # one grid step under poly.1a in the written cell: Magic's poly.1a, never fitted
    r = result(runs, "hd_inv", "hd238", "thin_endcap")
    assert r.outcome == "failed" and "(poly.1a)" in r.reason, r.reason
    # the faults are in the written cells
    b = read(result(runs, "hd_inv", "hd238", "label_off").out)
    (lb,) = [l for l in b.labels if l.text == "A"]
    assert not any(covered([lb.rect[0], lb.rect[1], lb.rect[0] + 1, lb.rect[1] + 1], [s.b])
                   for s in b.shapes if s.t in RT.groups["li"])
    assert sizes(read(ok.out), {"polycont"}) and not sizes(read(result(runs, "hd_inv", "hd238", "no_polycont").out),
                                                           {"polycont"})
