"""The retargeter checks a cell in the source's own context, and an unchanged
cell is never `failed` (issue 21).

  * fustr.retarget.compare: the mask XOR of two cells from their GDS (a
    planted 5 nm change on one layer is reported on that layer, an
    identical pair reports nothing; labels too);
  * the wide-rail library (tests/cases/widerail, drawn by its make_cases.py:
    li1 rails 0.30 um, its own tap with the same rails) through the command
    line from another folder with relative paths: identity between its own
    tap: every cell fitted and unchanged (exit 0); between a tap that does
    not match (our hd272 tap, kit-like 0.17 um rails, given as --tap): every
    cell `unchanged`, its source "context dirty" (exit 1); by default (our
    tap drawn to the source's rails): fitted (exit 0); a tap of another
    row's height: bad input (exit 2, the file named);
  * the other side of the context verdict: an error planted inside the cell
    makes the source `dirty`, not "context dirty".
"""
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from fustr.retarget import compare as CMP
from fustr.retarget import verify as V

WIDE = Path(__file__).resolve().parent / "cases" / "widerail"
HAND = Path(__file__).resolve().parent / "cases" / "handdrawn"
CELLS = ("wr_inv", "wr_nand2")


# ---------------------------------------------------------------- compare (no tool)

# layers every comparison must cover (GDS layer, datatype)
DIFF, TAP, POLY, LICON, LI1, MCON, MET1 = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)


def _gds(path, edits=(), cell="c"):
    """A small cell on every layer of the list (boxes in nm, dbu 1 nm), a
    label on li1; `edits`: (what, *args) planted changes."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    boxes = {DIFF: (100, 300, 1200, 720), TAP: (1300, 300, 1500, 720), POLY: (600, 200, 750, 2400),
             LICON: (300, 400, 470, 570), LI1: (250, 350, 520, 2000), MCON: (300, 1700, 470, 1870),
             MET1: (0, -240, 1380, 240)}
    label = ("A", (67, 5), 385, 1200)
    for what, *a in edits:
        if what == "grow":                      # one edge of a layer's box moved out by a[1] nm
            x1, y1, x2, y2 = boxes[a[0]]
            boxes[a[0]] = (x1, y1, x2 + a[1], y2)
        elif what == "speck":                   # an a[1] x a[1] nm square added on a layer
            s = a[1]
            c.shapes(ly.layer(*a[0])).insert(kdb.Box(3000, 3000, 3000 + s, 3000 + s))
        elif what == "label":
            label = a[0]
        elif what == "nolabel":
            label = None
    for (l, d), b in boxes.items():
        c.shapes(ly.layer(l, d)).insert(kdb.Box(*b))
    if label:
        t, (l, d), x, y = label
        c.shapes(ly.layer(l, d)).insert(kdb.Text(t, kdb.Trans(x, y)))
    ly.write(str(path))
    return path


def test_compare_identical_pair_reports_nothing(tmp_path):
    a, b = _gds(tmp_path / "a.gds"), _gds(tmp_path / "b.gds", cell="other_name")
    d = CMP.compare(a, b)
    assert d.identical and d.layers == {} and d.labels == [] and d.words() == ""
    regions, texts = CMP.cell_shapes(a)
    assert {DIFF, TAP, POLY, LICON, LI1, MCON, MET1} <= set(regions)     # every layer compared
    assert texts == {("A", (67, 5), 385, 1200)}


@pytest.mark.parametrize("layer", [DIFF, TAP, POLY, LICON, LI1, MCON, MET1])
def test_compare_5nm_on_one_layer_reports_that_layer(tmp_path, layer):
    a = _gds(tmp_path / "a.gds")
    moved = CMP.compare(a, _gds(tmp_path / "b.gds", [("grow", layer, 5)]))
    assert set(moved.layers) == {layer} and not moved.identical
    assert moved.layers[layer] == pytest.approx(0.005 * 0.420 if layer in (DIFF, TAP) else
                                                {POLY: 0.005 * 2.2, LICON: 0.005 * 0.17, LI1: 0.005 * 1.65,
                                                 MCON: 0.005 * 0.17, MET1: 0.005 * 0.48}[layer])
    speck = CMP.compare(a, _gds(tmp_path / "c.gds", [("speck", layer, 5)]))     # 5 x 5 nm
    assert set(speck.layers) == {layer} and speck.layers[layer] == pytest.approx(0.005 * 0.005)
    assert CMP.layer_names().get(LI1) == "LI"                  # named as the tech file's GDS style names it
    assert "LI 67/20" in CMP.compare(a, _gds(tmp_path / "d.gds", [("grow", LI1, 5)])).words()


def test_compare_a_layer_in_one_cell_only_and_labels(tmp_path):
    a = _gds(tmp_path / "a.gds")
    m2 = CMP.compare(a, _gds(tmp_path / "b.gds", [("speck", (69, 20), 200)]))
    assert set(m2.layers) == {(69, 20)}                         # met2, in the second cell only
    moved = CMP.compare(a, _gds(tmp_path / "c.gds", [("label", ("A", (67, 5), 390, 1200))]))
    assert moved.layers == {} and not moved.identical
    assert [(s, t) for s, t, *_ in moved.labels] == [("+", "A"), ("-", "A")]
    renamed = CMP.compare(a, _gds(tmp_path / "d.gds", [("label", ("B", (67, 5), 385, 1200))]))
    assert not renamed.identical
    gone = CMP.compare(a, _gds(tmp_path / "e.gds", [("nolabel",)]))
    assert gone.labels == [("-", "A", (67, 5), 0.385, 1.2)] and gone.layers == {}


def test_compare_names_a_missing_file_or_cell(tmp_path):
    a = _gds(tmp_path / "a.gds")
    with pytest.raises(CMP.CompareError, match="no such GDS"):
        CMP.compare(a, tmp_path / "none.gds")
    with pytest.raises(CMP.CompareError, match="no cell nocell"):
        CMP.compare(a, a, "c", "nocell")


# ---------------------------------------------------------------- the library (no tool)

def test_widerail_cases_are_what_the_generator_draws():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_widerail", WIDE / "make_cases.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    for name, f in m.CASES.items():
        assert (WIDE / f"{name}.mag").read_text() == f().text(), f"{name}.mag: run {WIDE}/make_cases.py"


def test_rail_widths_are_measured_from_the_drawing():
    wide = {"li1_width": (0.3, 0.3), "met1_width": (0.48, 0.48)}
    for name in ("wr_tap",) + CELLS:
        assert V.rail_widths(WIDE / f"{name}.mag") == wide
    # the kit's rails (our hand-drawn inverter)
    assert V.rail_widths(HAND / "hd_inv.mag") == {"li1_width": (0.17, 0.17), "met1_width": (0.48, 0.48)}


def test_rail_widths_top_and_bottom_apart(tmp_path):
    """A rail is only what spans the whole width: a li1 rail cut short (one
    grid step from the right edge) is no rail; the top and bottom rails are
    measured each on its own."""
    txt = (WIDE / "wr_inv.mag").read_text()
    # the top li1 rail 0.34 um instead of 0.30 (its reach into the cell 0.17 um)
    top = tmp_path / "top.mag"
    top.write_text(txt.replace("rect 0 514 276 527", "rect 0 510 276 527"))
    assert V.rail_widths(top)["li1_width"] == (0.3, 0.34)
    short = tmp_path / "short.mag"
    short.write_text(txt.replace("rect 0 -30 276 -17", "rect 0 -30 275 -17")
                     .replace("rect 0 17 276 30", "rect 0 17 275 30"))
    assert V.rail_widths(short)["li1_width"] == (0.17, 0.3)       # what still spans: the kit-like core


# ---------------------------------------------------------------- through the command line (tools)

from commands import retarget as cli                  # noqa: E402  (tests/commands.py)


def _library(tmp_path):
    """The wide-rail library copied to a folder of the user's, beside the
    folder the command runs from."""
    lib = tmp_path / "lib"
    lib.mkdir()
    for f in WIDE.glob("*.mag"):
        (lib / f.name).write_text(f.read_text())
    return lib


def _json(path):
    return {c["cell"]: c for c in json.loads(Path(path).read_text())["cells"]}


@pytest.fixture(scope="module")
def our_tap(tmp_path_factory, need):
    """Our hd272 tap cell (kit-like 0.17 um li1 rails), as a user would give it."""
    need("magic")
    d = tmp_path_factory.mktemp("ourtap")
    return V.ensure_tap("hd272", d / "hd272")


def test_identity_between_its_own_tap_fitted_and_unchanged(tmp_path, need):
    need("magic", "netgen", "klayout")
    _library(tmp_path)
    rc, so, err = cli("lib/wr_inv.mag", "lib/wr_nand2.mag", "--to-row", "hd272", "--tap", "lib/wr_tap.mag",
                      "--out", "out", "-j", "2", cwd=tmp_path)
    assert rc == 0, so + err
    got = _json(tmp_path / "out" / "retarget.json")
    for c in CELLS:
        r = got[c]
        assert r["outcome"] == "fitted" and r["unchanged"] is True and r["source"] == "clean", r
        assert r["verify"]["drc"] == 0 and r["verify"]["deck_n"] == 0 and r["verify"]["src_drc"] == 0
        assert "user_wr_tap_" in r["verify"]["tap"]                      # between copies of the user's tap
        assert (tmp_path / "out" / f"{c}.mag").exists()
    assert "2 fitted" in so and "0 unchanged" in so and "0 wider than their source" in so
    # LVS-sensible: the source's own extraction holds the circuit drawn
    sp = {c: (tmp_path / "out" / "verify" / c / "source" / f"{c}.lvs.spice").read_text() for c in CELLS}
    head = {c: next(ln for ln in sp[c].splitlines() if ln.startswith(".subckt")).split()[2:] for c in CELLS}
    assert set(head["wr_inv"]) == {"VGND", "VPWR", "VPB", "VNB", "A", "Y"}
    assert set(head["wr_nand2"]) == {"VGND", "VPWR", "VPB", "VNB", "A", "B", "Y"}
    devs = {c: sorted(ln.split()[5] for ln in sp[c].splitlines() if ln.startswith("X")) for c in CELLS}
    assert devs["wr_inv"] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert devs["wr_nand2"] == ["sky130_fd_pr__nfet_01v8"] * 2 + ["sky130_fd_pr__pfet_01v8_hvt"] * 2


def test_identity_between_a_tap_that_does_not_match_is_unchanged_context_dirty(tmp_path, need, our_tap):
    need("magic", "netgen", "klayout")
    _library(tmp_path)
    # the file name is the cell name Magic uses: the tap keeps its own
    tap = tmp_path / our_tap.name
    tap.write_text(our_tap.read_text())
    rc, so, err = cli("lib/wr_inv.mag", "lib/wr_nand2.mag", "--to-row", "hd272", "--tap", tap.name,
                      "--out", "out", "-j", "2", cwd=tmp_path)
    assert rc == 1, so + err                                  # not fitted: exit 1, never 0
    assert "Traceback" not in err
    got = _json(tmp_path / "out" / "retarget.json")
    for c in CELLS:
        r = got[c]
        assert r["outcome"] == "unchanged" and r["unchanged"] is True, r
        assert r["source"] == V.CONTEXT_DIRTY                # the context, not the cell
        assert r["verify"]["src_drc"] > 0 and r["verify"]["drc"] == r["verify"]["src_drc"]
        assert sum(r["verify"]["src_deck"]["alone"].values()) == 0       # nothing inside the cell
        assert r["verify"]["src_deck"]["tap"]                             # the joint with the tap
        assert "the source's own errors" in r["reason"] and "li.3" in r["reason"]
        assert not (tmp_path / "out" / f"{c}.mag").exists()               # not where good cells are
        assert (tmp_path / "out" / "unchanged" / f"{c}.mag").exists()
    assert "2 unchanged" in so and "0 failed" in so and "UNCHANGED" in so


def test_default_tap_is_drawn_to_the_sources_rails(tmp_path, need):
    need("magic", "netgen", "klayout")
    _library(tmp_path)
    rc, so, err = cli("lib/wr_inv.mag", "lib/wr_nand2.mag", "--to-row", "hd272", "--out", "out", "-j", "2",
                      cwd=tmp_path)
    assert rc == 0, so + err
    got = _json(tmp_path / "out" / "retarget.json")
    for c in CELLS:
        r = got[c]
        assert r["outcome"] == "fitted" and r["unchanged"] is True and r["source"] == "clean", r
        tap = Path(r["verify"]["tap"])
        assert V.rail_widths(tap) == V.rail_widths(WIDE / f"{c}.mag")     # our tap, the source's rails
        assert tap.stem == "fustr_hd__tap"


def test_a_tap_of_another_rows_height_is_bad_input(tmp_path, need):
    need("magic")
    _library(tmp_path)
    txt = (WIDE / "wr_tap.mag").read_text()
    assert "string FIXED_BBOX 0 0 92 544" in txt
    (tmp_path / "lib" / "short_tap.mag").write_text(txt.replace("FIXED_BBOX 0 0 92 544", "FIXED_BBOX 0 0 92 476"))
    rc, so, err = cli("lib/wr_inv.mag", "--to-row", "hd272", "--tap", "lib/short_tap.mag", "--out", "out",
                      cwd=tmp_path)
    assert rc == 2, so + err
    assert "short_tap.mag" in err and "2.38" in err and "2.72" in err and "Traceback" not in err
    rc, so, err = cli("lib/wr_inv.mag", "--to-row", "hd272", "--tap", "lib/none.mag", "--out", "out",
                      cwd=tmp_path)
    assert rc == 2 and "lib/none.mag: no such file" in err


def test_an_error_inside_the_cell_makes_the_source_dirty(tmp_path, need):
    """The other side of the verdict: a floating li1 square 0.10 um from the
    output strip (li.3 inside the cell), between the library's own taps:
    its source is `dirty` (not the context), whatever the identity result
    (the retargeter moves the square out to li.3: fitted, not unchanged)."""
    need("magic", "netgen", "klayout")
    lib = _library(tmp_path)
    txt = (lib / "wr_inv.mag").read_text()
    bad = txt.replace("<< locali >>\n", "<< locali >>\nrect 221 300 255 334\n", 1)    # Y strip ends at x 201
    assert bad != txt
    (lib / "wr_inv_bad.mag").write_text(bad)
    rc, so, err = cli("lib/wr_inv_bad.mag", "--to-row", "hd272", "--tap", "lib/wr_tap.mag", "--out", "out",
                      cwd=tmp_path)
    r = _json(tmp_path / "out" / "retarget.json")["wr_inv_bad"]
    assert r["source"] == "dirty", r
    assert rc == (0 if r["outcome"] == "fitted" else 1), so + err
    assert r["outcome"] == ("unchanged" if r["unchanged"] else "fitted"), r       # its own verification clean
    assert r["verify"]["src_drc"] > 0
    assert sum(r["verify"]["src_deck"]["alone"].values()) > 0          # the deck finds it in the cell alone
    joints = r["verify"]["src_joints"]
    assert V.own_boxes(r["verify"]["src_boxes"], joints)               # Magic's boxes inside the cell


def test_user_tap_retargeted_for_another_row(tmp_path, need):
    """--tap for a 2.38 um result: the user's tap retargeted to that row (the
    source still checked between the tap as drawn)."""
    need("magic", "netgen", "klayout")
    _library(tmp_path)
    rc, so, err = cli("lib/wr_tap.mag", "--to-row", "hd238", "--tap", "lib/wr_tap.mag", "--out", "out",
                      cwd=tmp_path)
    r = _json(tmp_path / "out" / "retarget.json")["wr_tap"]
    assert rc == (0 if r["outcome"] == "fitted" else 1), so + err
    tap = Path(r["verify"]["tap"])
    assert tap.parent.name == "hd238" and tap.parent.parent.name.startswith("user_wr_tap_")
    assert V.tap_height_error(tap, "hd238") == ""
    src_tap = next((tmp_path / "out" / "verify" / "_taps").glob("user_wr_tap_*/hd272/wr_tap.mag"))
    assert V.tap_height_error(src_tap, "hd272") == ""


def test_wide_rails_become_the_rows_rails_on_another_row(tmp_path, need):
    """The wide-rail cells to 2.38 um: their rails (both edges) become the
    hd238 template's, so the cells abut the row's own; verified clean."""
    need("magic", "netgen", "klayout")
    _library(tmp_path)
    rc, so, err = cli("lib/wr_inv.mag", "lib/wr_nand2.mag", "--to-row", "hd238", "--out", "out", "-j", "2",
                      cwd=tmp_path)
    assert rc == 0, so + err
    got = _json(tmp_path / "out" / "retarget.json")
    tap = V.ensure_tap("hd238", tmp_path / "taps" / "hd238")
    for c in CELLS:
        assert got[c]["outcome"] == "fitted", got[c]
        assert V.rail_widths(tmp_path / "out" / f"{c}.mag") == V.rail_widths(tap)
