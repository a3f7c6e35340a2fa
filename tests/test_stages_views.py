"""Stage verdicts of the views, the characterisation checks, the blocks and the
unmet list (issue 28, items 2, 4 and 5), each composed in a function called
here: a case just inside and one just outside each term, a missing, empty or
garbled input of each kind that must fail, one item just past its limit while
every other passes, and each worst / largest value on unequal inputs in both
orders.  No tool runs: layouts are written with klayout.db, tool output is
written here (or read from tests/fixtures), and the few places that start a
tool (Magic, ngspice, iverilog, vvp) are handed a stand-in.  The mutation list
tests/mutations/stages_views.yaml names these tests."""
import copy
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from fustr import circuits as C
from fustr import unmet
from fustr.views import lef as lefmod, lefcheck

NAME = "fustr_hd__x"
STEP = 0.005                          # the layout grid (um)


# ==== LEF against the layout (fustr.views.lefcheck.check) =============================

# three pins, each its own li1 shape and label; the LEF's rects lie one grid step
# inside their shapes on every side, so that a rect moved by one step in any
# direction still lies on its shape and a move by two steps sticks out by one
SHAPES = {"A": (0.100, 1.000, 0.400, 1.500), "B": (0.550, 1.000, 0.850, 1.500),
          "Y": (1.000, 0.500, 1.250, 2.000)}
SIZE = (1.380, 2.720)


def _inside(r, d=STEP):
    return (round(r[0] + d, 3), round(r[1] + d, 3), round(r[2] - d, 3), round(r[3] - d, 3))


PINS = {p: [("li1", _inside(r))] for p, r in SHAPES.items()}


def _gds(d: Path, name=NAME, origin=(0.0, 0.0), boundary=True, shapes=SHAPES):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    ox, oy = origin
    if boundary:
        c.shapes(ly.layer(235, 4)).insert(db.DBox(ox, oy, ox + SIZE[0], oy + SIZE[1]))
    for pin, r in shapes.items():
        c.shapes(ly.layer(67, 20)).insert(db.DBox(*r))
        c.shapes(ly.layer(67, 5)).insert(db.DText(pin, (r[0] + r[2]) / 2, (r[1] + r[3]) / 2))
    d.mkdir(parents=True, exist_ok=True)
    ly.write(str(d / f"{name}.gds"))
    return d


def _lef_text(pins=PINS, size=SIZE, name=NAME, obs=()):
    L = [f"MACRO {name}", "  CLASS CORE ;", f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;"]
    for p, rects in pins.items():
        L += [f"  PIN {p}", "    DIRECTION INPUT ;"]
        if rects is not None:
            L.append("    PORT")
            for layer, r in rects:
                L += [f"      LAYER {layer} ;", "        RECT " + " ".join(f"{v:.3f}" for v in r) + " ;"]
            L.append("    END")
        L.append(f"  END {p}")
    if obs:
        L.append("  OBS")
        for layer, r in obs:
            L += [f"      LAYER {layer} ;", "        RECT " + " ".join(f"{v:.3f}" for v in r) + " ;"]
        L.append("  END")
    L.append(f"END {name}")
    return "\n".join(L) + "\n"


def _check(tmp_path, text, gds=None, cells=None):
    g = gds if gds is not None else _gds(tmp_path / "gds")
    f = tmp_path / "x.lef"
    f.write_text(text)
    return lefcheck.check(f, g, cells)


def _moved(pin, dx, dy):
    pins = copy.deepcopy(PINS)
    (layer, r), = pins[pin]
    pins[pin] = [(layer, (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy))]
    return pins


def test_lef_three_pins_on_their_shapes_pass(tmp_path):
    assert _check(tmp_path, _lef_text()) == ([], 1)


SIDES = [(-1, 0), (1, 0), (0, -1), (0, 1)]


@pytest.mark.parametrize("pin", list(SHAPES))
@pytest.mark.parametrize("side", SIDES, ids=["left", "right", "down", "up"])
def test_lef_one_pin_flush_with_its_shape_passes(tmp_path, pin, side):
    """Item 4, just inside: one pin moved one step to its shape's edge, the others as drawn."""
    err, n = _check(tmp_path, _lef_text(_moved(pin, side[0] * STEP, side[1] * STEP)))
    assert (err, n) == ([], 1)


@pytest.mark.parametrize("pin", list(SHAPES))
@pytest.mark.parametrize("side", SIDES, ids=["left", "right", "down", "up"])
def test_lef_one_pin_one_step_past_its_shape_fails(tmp_path, pin, side):
    """Item 4, just outside: one pin 0.005 um past its shape on one side while every other pin passes."""
    err, n = _check(tmp_path, _lef_text(_moved(pin, 2 * side[0] * STEP, 2 * side[1] * STEP)))
    assert n == 1 and len(err) == 1 and err[0].startswith(f"{NAME}/{pin}: li1 RECT"), err


@pytest.mark.parametrize("origin", [(0.46, 0.0), (0.0, 0.46), (STEP, 0.0), (0.0, STEP)],
                         ids=["x-only", "y-only", "x-one-step", "y-one-step"])
def test_lef_boundary_off_the_origin_in_one_axis_fails(tmp_path, origin):
    """The layout's boundary has the LEF's size but sits off the origin in one axis only."""
    err, n = _check(tmp_path, _lef_text(), gds=_gds(tmp_path / "gds", origin=origin))
    assert n == 1 and len(err) == 1 and "SIZE" in err[0], err


def test_lef_layout_without_boundary_fails(tmp_path):
    err, n = _check(tmp_path, _lef_text(), gds=_gds(tmp_path / "gds", boundary=False))
    assert n == 1 and len(err) == 1 and "SIZE" in err[0], err


def test_lef_pin_without_port_fails(tmp_path):
    pins = dict(PINS, B=None)
    err, n = _check(tmp_path, _lef_text(pins))
    assert n == 1 and err == [f"{NAME}/B: no PORT shapes"], err


def test_lef_pin_without_a_labelled_net_fails(tmp_path):
    shapes = {p: r for p, r in SHAPES.items() if p != "Y"}
    err, n = _check(tmp_path, _lef_text(), gds=_gds(tmp_path / "gds", shapes=shapes))
    assert n == 1 and err == [f"{NAME}/Y: no labelled net Y in the layout"], err


def test_lef_pin_on_a_layer_the_check_cannot_trace_fails(tmp_path):
    pins = dict(PINS, B=[("met3", _inside(SHAPES["B"]))])
    err, n = _check(tmp_path, _lef_text(pins))
    assert n == 1 and err == [f"{NAME}/B: layer met3 not checked by this tool"], err


def test_lef_pin_on_another_pins_shape_fails(tmp_path):
    pins = dict(PINS, B=PINS["A"])
    err, n = _check(tmp_path, _lef_text(pins))
    assert n == 1 and len(err) == 1 and err[0].startswith(f"{NAME}/B:"), err


def test_lef_macro_without_gds_fails(tmp_path):
    two = _lef_text() + _lef_text(name="fustr_hd__y")
    err, n = _check(tmp_path, two)
    assert n == 1 and err == [f"fustr_hd__y: no layout {tmp_path / 'gds' / 'fustr_hd__y.gds'}"], err


def test_lef_gds_without_the_macro_s_cell_fails(tmp_path):
    g = _gds(tmp_path / "gds", name="other")
    (g / "other.gds").rename(g / f"{NAME}.gds")
    err, n = _check(tmp_path, _lef_text(), gds=g)
    assert n == 0 and len(err) == 2 and "not read" in err[0] and "no macro checked" in err[1], err


def test_lef_garbled_gds_fails(tmp_path):
    g = tmp_path / "gds"
    g.mkdir()
    (g / f"{NAME}.gds").write_bytes(b"not a GDS file")
    err, n = _check(tmp_path, _lef_text(), gds=g)
    assert n == 0 and any("not read" in e for e in err), err


def test_lef_named_macro_not_in_the_lef_fails(tmp_path):
    err, n = _check(tmp_path, _lef_text(), cells=[NAME, "fustr_hd__y"])
    assert n == 1 and err == [f"fustr_hd__y: no MACRO fustr_hd__y in {tmp_path / 'x.lef'}"], err


def test_lef_missing_or_empty_file_fails(tmp_path):
    err, n = lefcheck.check(tmp_path / "none.lef", _gds(tmp_path / "gds"))
    assert n == 0 and len(err) == 1 and "cannot read" in err[0] and "none.lef" in err[0]
    err, n = _check(tmp_path, "")
    assert n == 0 and err == [f"{tmp_path / 'x.lef'}: no macro checked"]


GARBLED = {
    "rect-three-numbers": ("        RECT 0.105 1.005 0.395 ;", "RECT needs four numbers"),
    "rect-not-a-number": ("        RECT 0.105 1.005 0.395 x ;", "is not a number"),
    "size-without-by": ("  SIZE 1.380 2.720 ;", "SIZE needs"),
    "size-other-word": ("  SIZE 1.380 TO 2.720 ;", "SIZE needs"),
    "size-not-a-number": ("  SIZE 1.380 BY high ;", "is not a number"),
    "pin-without-name": ("  PIN", "PIN needs one name"),
    "macro-without-name": ("MACRO", "MACRO needs one name"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_lef_garbled_line_fails_naming_file_and_line(tmp_path, case):
    bad, rule = GARBLED[case]
    lines = _lef_text().splitlines()
    key = bad.split()[0]
    i = next(k for k, ln in enumerate(lines) if ln.split() and ln.split()[0] == key)
    lines[i] = bad
    err, n = _check(tmp_path, "\n".join(lines) + "\n")
    assert n == 0 and len(err) == 1, err
    assert err[0].startswith(f"{tmp_path / 'x.lef'} line {i + 1}: ") and rule in err[0], err


@pytest.mark.parametrize("case, rule", [
    ("unclosed", "not closed"), ("nested", "MACRO inside MACRO"), ("twice", "given twice"),
    ("pin-twice", "given twice"), ("rect-outside", "RECT outside PIN/OBS"), ("no-layer", "RECT before a LAYER")])
def test_lef_garbled_structure_fails(tmp_path, case, rule):
    t = _lef_text()
    if case == "unclosed":
        t = t.replace(f"END {NAME}\n", "")
    elif case == "nested":
        t = t.replace("  CLASS CORE ;", "  CLASS CORE ;\nMACRO inner", 1)
    elif case == "twice":
        t = t + t
    elif case == "pin-twice":
        t = t.replace("  PIN B", "  PIN A", 1)
    elif case == "rect-outside":
        t = t.replace("  CLASS CORE ;", "  CLASS CORE ;\n  RECT 0 0 1 1 ;", 1)
    else:
        t = t.replace("      LAYER li1 ;\n", "", 1)
    with pytest.raises(lefcheck.LefParseError, match=rule):
        lefcheck.parse_lef(t, "x.lef")
    err, n = _check(tmp_path, t)
    assert n == 0 and len(err) == 1 and rule in err[0] and " line " in err[0], err


def test_lef_check_exit_status(tmp_path, capsys):
    """`python3 -m fustr.views.lefcheck LEF GDSDIR`: 0 only without an error."""
    g = _gds(tmp_path / "gds")
    (tmp_path / "good.lef").write_text(_lef_text())
    (tmp_path / "bad.lef").write_text(_lef_text(_moved("Y", 2 * STEP, 0)))
    (tmp_path / "garbled.lef").write_text(_lef_text().replace("SIZE 1.380 BY", "SIZE 1.380"))
    assert lefcheck.main([str(tmp_path / "good.lef"), str(g)]) == 0
    assert lefcheck.main([str(tmp_path / "bad.lef"), str(g)]) == 1
    assert lefcheck.main([str(tmp_path / "garbled.lef"), str(g)]) == 1
    assert lefcheck.main([str(tmp_path / "none.lef"), str(g)]) == 1
    out = capsys.readouterr().out
    assert "[lefcheck] 1 macros, 0 errors" in out and "SIZE needs" in out and "cannot read" in out


@pytest.mark.parametrize("lef", ["fustr_hd.lef", "fustr_hs.lef"])
def test_committed_lefs_parse(lef):
    from fustr.layout import ROOT
    m = lefcheck.parse_lef((ROOT / "lef" / lef).read_text(), lef)
    assert m and all(all(rs for rs in mac.pins.values()) for mac in m.values())


# ---- LEF pins against the circuit (fustr.views.lef.macro_text) --------------------------

def _magic_inv():
    """Magic's LEF of inv_1 (the committed macro stands in for `lef write`'s output)."""
    from fustr.layout import ROOT
    t = (ROOT / "lef" / "fustr_hd.lef").read_text()
    a = t.index("MACRO fustr_hd__inv_1\n")
    b = t.index("END fustr_hd__inv_1\n") + len("END fustr_hd__inv_1\n")
    return t[a:b]


def _pin_block(text, pin):
    a = text.index(f"  PIN {pin}\n")
    b = text.index(f"  END {pin}\n") + len(f"  END {pin}\n")
    return text[a:b]


def test_lef_pins_as_in_the_circuit_pass():
    t = _magic_inv()
    assert set(C.CELLS["inv_1"]["pins"]) == {"A", "Y"}
    assert lefmod.macro_text("inv_1", t) == t


@pytest.mark.parametrize("case", ["missing", "extra", "renamed", "supply-missing"])
def test_lef_pins_against_the_circuit_fail(case):
    t = _magic_inv()
    a = _pin_block(t, "A")
    if case == "missing":
        t = t.replace(a, "")
    elif case == "extra":
        t = t.replace(a, a + a.replace("A", "B"))
    elif case == "renamed":
        t = t.replace(a, a.replace("A", "B"))
    else:
        t = t.replace(_pin_block(t, "VNB"), "")
    with pytest.raises(lefmod.LefError, match="differ from circuits.py"):
        lefmod.macro_text("inv_1", t)


@pytest.mark.parametrize("line", ["    DIRECTION INPUT ;\n", "    USE SIGNAL ;\n"])
def test_lef_pin_without_direction_or_use_fails(line):
    t = _magic_inv()
    a = _pin_block(t, "A")
    assert line in a
    with pytest.raises(lefmod.LefError, match="no DIRECTION/USE"):
        lefmod.macro_text("inv_1", t.replace(a, a.replace(line, "")))


def test_lef_macro_missing_from_magic_s_lef_fails():
    with pytest.raises(lefmod.LefError, match="no MACRO fustr_hd__inv_1"):
        lefmod.macro_text("inv_1", _magic_inv().replace("fustr_hd__inv_1", "fustr_hd__inv_2"))


def test_lef_magic_wrote_no_lef_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lefmod.magic, "run", lambda script, wd, tag: "Magic said nothing")
    with pytest.raises(lefmod.LefError, match="Magic wrote no LEF"):
        lefmod.magic_lef(["inv_1"], tmp_path / "mag", tmp_path / "lef")


def test_lef_row_without_mag_fails(tmp_path, monkeypatch):
    def no_magic(*a, **k):
        raise AssertionError("Magic must not run without a .mag")
    monkeypatch.setattr(lefmod.magic, "run", no_magic)
    with pytest.raises(lefmod.LefError, match="no .mag"):
        lefmod.generate_row("hd238", tmp_path, tmp_path / "lef")


# ---- the interim P&R Liberty's pin capacitances (fustr.views.interim_lib.pin_cap_values) ----

from fustr.views import interim_lib  # noqa: E402

PINCAP_MEAS = {"q1": ("inv_1", "A"), "q2": ("dom_or4_1", "A0"), "q3": ("dom_or4_1", "CLK")}
PINCAP_OUT = ("Circuit: * interim pin capacitance\n"
              "q1                  =   -1.89779e-15 from=  0.00000e+00 to=  1.00000e-09\n"
              "q2                  =   -1.44000e-15 from=  0.00000e+00 to=  1.00000e-09\n"
              "q3                  =   -3.60000e-15 from=  0.00000e+00 to=  1.00000e-09\n")


def test_interim_pin_caps_read():
    r = interim_lib.pin_cap_values(PINCAP_MEAS, PINCAP_OUT, PINCAP_OUT, 0, "pincap.log")
    assert r["inv_1"]["A"] == pytest.approx(1.89779e-15 / 1.8 * 1e12)
    assert r["dom_or4_1"] == pytest.approx({"A0": 0.0008, "CLK": 0.002})


@pytest.mark.parametrize("case, word", [
    ("exit-status", "exited with status 1"), ("error-line", "1 error line"),
    ("missing", "gave 0 values of q2"), ("twice", "gave 2 values of q2"),
    ("failed", "not a number"), ("zero", "no charge")])
def test_interim_pin_caps_bad_run_fails(case, word):
    out, rc = PINCAP_OUT, 0
    q2 = "q2                  =   -1.44000e-15 from=  0.00000e+00 to=  1.00000e-09\n"
    if case == "exit-status":
        rc = 1
    elif case == "error-line":
        out += "Error: no such vector i(vm9)\n"
    elif case == "missing":
        out = out.replace(q2, "")
    elif case == "twice":
        out += q2
    elif case == "failed":
        out = out.replace(q2, "q2                  =  failed\n")
    else:
        out = out.replace("-1.44000e-15", "0.00000e+00")
    with pytest.raises(RuntimeError, match=word):
        interim_lib.pin_cap_values(PINCAP_MEAS, out, out, rc, "pincap.log")


# ==== the Liberty recheck (fustr.char.check) ==========================================

from fustr.char import check, extract, libchar, run, spice, verilog, views  # noqa: E402
from fustr.char.row import Row, bench  # noqa: E402
from fustr.layout import ROOT  # noqa: E402

LIB_TT = ROOT / "views" / "hd272" / "lib" / "fustr_hd__tt_025C_1v80.lib"
TOL = bench()["liberty"]["recheck_tolerance"]


def _arc(rel, pin, delay):
    return {"related": rel, "pin": pin, "points": {(0, 0): {"rise": {"delay": delay}}}}


def test_recheck_takes_the_delay_of_the_arc_it_reports_among_arcs_that_differ():
    arcs = [_arc("CLK", "X", 200e-12), _arc("A0", "X", 100e-12), _arc("A1", "X", 150e-12)]
    r = check.recheck_row("dom_or8_1", "X", "A1", 0.25e-9, 0.01e-12, 150e-12, arcs)
    assert r["ok"] and r["simulated"] == "A1->X" and r["sim"] == 150e-12 and r["arc"] == "A1->X cell_rise"
    r = check.recheck_row("dom_or8_1", "X", "A0", 0.25e-9, 0.01e-12, 100e-12, arcs)
    assert r["ok"] and r["simulated"] == "A0->X" and r["sim"] == 100e-12


def test_recheck_among_alike_arcs_the_identity_decides():
    """dom_or8_1's data arcs are alike: a delay taken from another arc would be
    within tolerance; the simulated arc's identity is part of the row."""
    arcs = [_arc(f"A{k}", "X", 100e-12) for k in range(8)]
    for k in range(8):
        r = check.recheck_row("dom_or8_1", "X", f"A{k}", 0.25e-9, 0.01e-12, 100e-12, arcs)
        assert r["ok"] and r["simulated"] == f"A{k}->X"


def test_recheck_without_the_reported_arc_fails():
    arcs = [_arc("A0", "X", 100e-12)]
    r = check.recheck_row("dom_or8_1", "X", "A1", 0.25e-9, 0.01e-12, 100e-12, arcs)
    assert not r["ok"] and r["simulated"] is None and r["sim"] is None
    ok, problems = check.recheck_verdict({"a.lib": [r]})
    assert not ok and problems == ["a.lib: dom_or8_1 A1->X cell_rise: simulated no arc instead of A1->X"]
    assert not check.recheck_row("dom_or8_1", "X", "A0", 0.25e-9, 0.01e-12, 100e-12, [])["ok"]
    pointless = [{"related": "A0", "pin": "X", "points": {}}]
    assert not check.recheck_row("dom_or8_1", "X", "A0", 0.25e-9, 0.01e-12, 100e-12, pointless)["ok"]


class _FakeChar:
    """Stands in for libchar.Char in check.recheck: returns the arcs it is given."""
    arcs: list = []
    made: list = []

    def __init__(self, corner, cell, rec, vbk=None, slews=None, loads=None, reference=False, **kw):
        self.corner, self.cell, self.slews, self.loads, self.reference = corner, cell, slews, loads, reference
        self.force_worst = None
        _FakeChar.made.append(self)

    def characterise(self, wd, tables_only=False):
        return {"arcs": copy.deepcopy(_FakeChar.arcs)}


def _table_point(cell="dom_or8_1"):
    from fustr.char import liberty
    a = liberty.arcs_of(liberty.parse(LIB_TT.read_text()))[f"fustr_hd__{cell}"]
    pin, rel, _, i1, i2, vals = [x for x in a if x[2] == "cell_rise"][0]
    i, j = len(i1) // 2, len(i2) // 2
    return pin, rel, i1[i] * 1e-9, i2[j] * 1e-12, vals[i][j] * 1e-9


@pytest.mark.parametrize("alike", [False, True], ids=["arcs-differ", "arcs-alike"])
def test_recheck_simulates_the_reported_arc(tmp_path, monkeypatch, alike):
    """check.recheck on the committed tt Liberty (dom_or8_1, whose first cell_rise
    is a data arc) with the simulation stood in by arcs that differ, or are alike:
    the row is taken from the reported arc, the Char is asked for that arc's
    input (force_worst), at the table's middle slew and load, on the reference path."""
    pin, rel, slew, load, tab = _table_point()
    assert (pin, rel) == ("X", "A0")
    others = [("CLK", 0.5), ("A7", 1.5), ("A1", 0.7)]
    _FakeChar.arcs = [_arc(r, "X", tab * (1.0 if alike else f) * 1.05) for r, f in others] + [_arc(rel, pin, tab * 1.05)]
    _FakeChar.made = []
    monkeypatch.setattr(libchar, "Char", _FakeChar)
    monkeypatch.setattr(extract, "extract", lambda row, cell, **k: {"cell": cell})
    rows = check.recheck(LIB_TT, Row.load("hd272"), ["dom_or8_1"], tmp_path)
    assert len(rows) == 1 and rows[0]["ok"] and rows[0]["simulated"] == "A0->X", rows
    assert rows[0]["rel"] == pytest.approx(0.05 / 1.05)
    ch, = _FakeChar.made
    assert ch.force_worst == "A0" and ch.reference and ch.slews == [slew] and ch.loads == [load]
    _FakeChar.arcs = _FakeChar.arcs[:-1]                      # the reported arc not simulated
    rows = check.recheck(LIB_TT, Row.load("hd272"), ["dom_or8_1"], tmp_path)
    assert not rows[0]["ok"] and rows[0]["simulated"] is None


LIBS = ["tt.lib", "ss.lib", "ff.lib"]
CELLS3 = ["inv_1", "dom_or4_1"]


def _per_lib(bad=None, dev=TOL):
    """recheck rows of three Liberty files (corners) x two cells, every table
    within 9 % of its simulation (alternately above and below); `bad` = (lib
    index, cell index, +1 or -1): that one table `dev` above or below."""
    out = {}
    for li, lib in enumerate(LIBS):
        rows = []
        for ci_, cell in enumerate(CELLS3):
            sim = 100e-12 * (1 + li + ci_)
            f = 1 + 0.09 * (-1) ** (li + ci_)
            if bad and bad[:2] == (li, ci_):
                f = 1 + bad[2] * dev
            rows.append(check.recheck_row(cell, "X", "A", 0.25e-9, 0.01e-12, sim * f, [_arc("A", "X", sim)]))
        out[lib] = rows
    return out


def test_recheck_every_corner_within_passes():
    out = []
    assert check.recheck_verdict(_per_lib()) == (True, [])
    assert check.recheck_exit(_per_lib(), "hd272", out.append) == 0
    assert out[-1] == "[recheck hd272] all arcs within tolerance"


@pytest.mark.parametrize("lib", range(3), ids=LIBS)
@pytest.mark.parametrize("cell", range(2), ids=CELLS3)
@pytest.mark.parametrize("side", [1, -1], ids=["table-above", "table-below"])
def test_recheck_one_arc_of_one_corner_at_the_limit_passes(lib, cell, side):
    """Item 4, just inside: one arc at the tolerance (1e-9 inside it), every other within it."""
    assert check.recheck_verdict(_per_lib((lib, cell, side), TOL - 1e-9))[0]


@pytest.mark.parametrize("lib", range(3), ids=LIBS)
@pytest.mark.parametrize("cell", range(2), ids=CELLS3)
@pytest.mark.parametrize("side", [1, -1], ids=["table-above", "table-below"])
def test_recheck_one_arc_of_one_corner_past_the_limit_fails(lib, cell, side):
    """Item 4, just outside: one arc 0.1 % past the tolerance in one corner, every other within it."""
    per = _per_lib((lib, cell, side), TOL + 0.001)
    ok, problems = check.recheck_verdict(per)
    assert not ok and problems == [f"{LIBS[lib]}: {CELLS3[cell]} A->X cell_rise out of tolerance"]
    out = []
    assert check.recheck_exit(per, "hd272", out.append) == 1
    assert out[-1] == "[recheck hd272] 1 problem(s)"


@pytest.mark.parametrize("per_lib, word", [
    ({}, "no Liberty file checked"),
    ({"tt.lib": []}, "no arc re-simulated"),
    ({"tt.lib": [check.crashed_row("inv_1", RuntimeError("ngspice reported errors"))]}, "re-simulation failed"),
    ({"tt.lib": [check.crashed_row("inv_1", RuntimeError(""))]}, "RuntimeError"),
], ids=["no-file", "no-arc", "crashed-job", "crashed-silently"])
def test_recheck_exit_status_fails_on_missing_or_crashed_input(per_lib, word):
    out = []
    assert check.recheck_exit(per_lib, "hd272", out.append) == 1
    assert any(word in ln for ln in out), out


@pytest.mark.parametrize("order", [(0.02, 0.07), (0.07, 0.02)])
def test_recheck_largest_deviation_either_order(order):
    """Item 5: the largest deviation over every file and arc, whichever comes first."""
    rows = [check.recheck_row(c, "X", "A", 0, 0, 100e-12 * (1 + d), [_arc("A", "X", 100e-12)])
            for c, d in zip(CELLS3, order)]
    lib, r = check.largest_deviation({"tt.lib": rows})
    assert r["rel"] == pytest.approx(0.07) and r["cell"] == CELLS3[order.index(0.07)]
    per = {"tt.lib": rows[:1], "ss.lib": rows[1:]}
    lib, r = check.largest_deviation(per)
    assert r["rel"] == pytest.approx(0.07) and lib == ("tt.lib" if order[0] == 0.07 else "ss.lib")
    out = []
    check.recheck_exit(per, "hd272", out.append)
    assert f"[recheck hd272] largest deviation 7.0 % ({r['cell']} A->X cell_rise, {lib})" in out
    assert check.largest_deviation({"tt.lib": []}) is None


def test_recheck_liberty_cells_read():
    cells = check.lib_cells(LIB_TT)
    assert "dom_or8_1" in cells and "inv_1" in cells and "tiehi" not in cells


@pytest.mark.parametrize("case, word", [
    ("missing", "cannot read"), ("no-corner", "no corner named"), ("empty", "no library group"),
    ("garbage", "no library group"), ("no-index", "without index_2")])
def test_recheck_unreadable_liberty_fails(tmp_path, case, word):
    """A Liberty file the recheck cannot read: an error naming it, and exit status 2 (no traceback)."""
    f = tmp_path / ("fustr_hd__other.lib" if case == "no-corner" else LIB_TT.name)
    text = {"missing": None, "no-corner": LIB_TT.read_text(), "empty": "", "garbage": "garbage",
            "no-index": LIB_TT.read_text().replace("index_2", "index_9")}[case]
    if text is not None:
        f.write_text(text)
    with pytest.raises(check.RecheckInputError, match=word) as e:
        check.lib_cells(f)
    assert str(f) in str(e.value) or f.stem.split("__", 1)[1] in str(e.value)
    assert check.main(["--lib", str(f)]) == 2


def test_recheck_liberty_without_arcs_fails(tmp_path, capsys):
    f = tmp_path / LIB_TT.name
    f.write_text("library (x) {\n}\n")
    assert check.lib_cells(f) == []
    assert check.main(["--lib", str(f)]) == 1
    assert "no arc re-simulated" in capsys.readouterr().out


# ==== the characterisation verdict (fustr.char.run) ===================================

CHAR_CELLS = ["dom_or4_1", "inv_1", "tiehi"]


def _views(cells):
    cfg = bench()
    return {"liberty": {k: {"path": f"{k}.lib", "cells": list(cells), "missing": []} for k in cfg["liberty_corners"]},
            "verilog": [f"{c}.v" for c in cells], "iverilog": {"ok": True, "messages": ""},
            "sta": {"ok": True, "libs": {"tt.lib": {"ok": True}}}}


def _function(cells):
    return {k: {c: {"ok": True, "mismatches": [], "n": 1} for c in cells} for k in bench()["liberty_corners"]}


def test_char_every_extraction_done_passes():
    recs, failures = run.extractions({c: {"cell": c} for c in CHAR_CELLS})
    assert list(recs) == CHAR_CELLS and failures == []
    assert run.char_verdict(list(recs), failures, _function(recs), _views(recs)) == (True, [])


@pytest.mark.parametrize("e", [extract.ExtractError("dom_or4_1: RC extraction wrote no netlist"), RuntimeError("")])
def test_char_failed_extraction_fails_the_verdict(e):
    """A cell whose extraction failed is left out of the run and fails it, even
    when everything else (function, Liberty, STA of the other cells) passes."""
    recs, failures = run.extractions({"dom_or4_1": e, "inv_1": {"cell": "inv_1"}, "tiehi": {"cell": "tiehi"}})
    assert list(recs) == ["inv_1", "tiehi"]
    assert failures == [("dom_or4_1", "extract", str(e) or "RuntimeError")]
    ok, problems = run.char_verdict(list(recs), failures, _function(recs), _views(recs))
    assert not ok and problems == [f"FAIL dom_or4_1 extract {str(e) or 'RuntimeError'}"]


def test_char_extraction_step_counts_a_crashed_job(capsys):
    """run.extract_cells, the run's first step, on a thread pool with a stand-in job."""
    from concurrent.futures import ThreadPoolExecutor

    def job(row_name, magdir, cell):
        if cell == "dom_or4_1":
            raise extract.ExtractError("dom_or4_1: extracted netlist lacks pin(s) ['CLK'] (labels?)")
        return {"cell": cell}
    with ThreadPoolExecutor(2) as ex:
        recs, failures = run.extract_cells(ex, "hd272", None, CHAR_CELLS, job=job)
    assert sorted(recs) == ["inv_1", "tiehi"]
    assert failures == [("dom_or4_1", "extract", "dom_or4_1: extracted netlist lacks pin(s) ['CLK'] (labels?)")]
    assert "dom_or4_1: ERROR" in capsys.readouterr().out
    assert not run.char_verdict(list(recs), failures, _function(recs), _views(recs))[0]


# ==== ngspice runs (fustr.char.spice) ==================================================

def _raw(names=("time", "v(x)"), pts=((0.0, 0.0), (1e-9, 1.8)), nvar=None, cut=0, binary=True):
    head = ["Title: t", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names) if nvar is None else nvar}", f"No. Points: {len(pts)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    from array import array
    body = array("d", [v for p in pts for v in p]).tobytes()
    return ("\n".join(head) + "\n").encode() + (b"Binary:\n" if binary else b"") + body[:len(body) - cut]


def test_raw_file_read():
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        f = Path(d) / "a.raw"
        f.write_bytes(_raw())
        W = spice.read_raw(f)
        assert list(W.t) == [0.0, 1e-9] and list(W["v(x)"]) == [0.0, 1.8]


@pytest.mark.parametrize("kw, word", [
    ({"binary": False}, "no 'Binary:' line"),
    ({"cut": 8}, "bytes of data"),
    ({"nvar": 3}, "variables in the header"),
    ({"names": (), "pts": ()}, "variables in the header"),
], ids=["no-binary", "truncated", "count-differs", "empty"])
def test_garbled_raw_file_fails(tmp_path, kw, word):
    f = tmp_path / "a.raw"
    f.write_bytes(_raw(**kw))
    with pytest.raises(spice.SimError, match=word):
        spice.read_raw(f)


FIXC = Path(__file__).parent / "fixtures" / "char"


def _outputs(tmp_path, log=None, rc=0, killed=False, raws=("tran",)):
    for n in raws:
        (tmp_path / f"t_{n}.raw").write_bytes(_raw())
    log = (FIXC / "ngspice_clean.txt").read_text() if log is None else log
    return spice.run_outputs("t", tmp_path, log, rc, killed, 60, ["tran"])


def test_ngspice_clean_run_gives_its_raw_files(tmp_path):
    assert _outputs(tmp_path) == {"tran": tmp_path / "t_tran.raw"}


@pytest.mark.parametrize("case, word", [
    ("error-line", "reported errors"), ("error-run", "reported errors"), ("exit-status", "exited with status 1"),
    ("no-raw", "wrote no t_tran.raw"), ("killed", "timed out")])
def test_ngspice_failed_run_fails(tmp_path, case, word):
    clean = (FIXC / "ngspice_clean.txt").read_text()
    kw = {"error-line": dict(log=clean + "Error on line 3 : m1 a a 0 0 nosuchmodel\n"),
          "error-run": dict(log=(FIXC / "ngspice_error.txt").read_text(), rc=1),
          "exit-status": dict(rc=1), "no-raw": dict(raws=()), "killed": dict(killed=True)}[case]
    with pytest.raises(spice.SimError, match=word):
        _outputs(tmp_path, **kw)


def _fake_tool(tmp_path, monkeypatch, name, script):
    bind = tmp_path / "bin"
    bind.mkdir(exist_ok=True)
    exe = bind / name
    exe.write_text("#!/bin/sh\n" + script)
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bind}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script, ok", [
    ("cp {raw} t_tran.raw\necho done\nexit 0\n", True),
    ("cp {raw} t_tran.raw\nexit 1\n", False),                           # a non-zero exit, raw written
    ("cp {raw} t_tran.raw\necho 'Error: no such vector x'\nexit 0\n", False),
    ("echo done\nexit 0\n", False),                                    # no raw file
], ids=["clean", "exit-1", "error-line", "no-raw"])
def test_ngspice_run_through_a_stand_in(tmp_path, monkeypatch, script, ok):
    """spice.ngspice itself, with a stand-in `ngspice` on PATH (no simulation)."""
    raw = tmp_path / "good.raw"
    raw.write_bytes(_raw())
    _fake_tool(tmp_path, monkeypatch, "ngspice", script.format(raw=raw))
    monkeypatch.setenv("FUSTR_GATE", "off")
    wd = tmp_path / "wd"
    wd.mkdir()
    run_ = lambda: spice.ngspice("t.cir", wd, dict(os.environ), 60, 1, 1, "t", ["tran"])
    if ok:
        assert list(run_()["tran"]["v(x)"]) == [0.0, 1.8]
    else:
        with pytest.raises(spice.SimError):
            run_()


# ==== extraction (fustr.char.extract) ==================================================

def test_extracted_netlist_with_every_pin_passes():
    pins = list(C.CELLS["dom_or4_1"]["pins"]) + ["VPWR", "VGND", "VPB", "VNB"]
    extract.require_pins("dom_or4_1", pins, "x.spice")


@pytest.mark.parametrize("pin", C.CELLS["dom_or4_1"]["pins"])
def test_extracted_netlist_missing_one_pin_fails(pin):
    pins = [p for p in C.CELLS["dom_or4_1"]["pins"] if p != pin] + ["VPWR", "VGND"]
    with pytest.raises(extract.ExtractError, match=rf"x.spice lacks pin\(s\) \['{pin}'\]"):
        extract.require_pins("dom_or4_1", pins, "x.spice")


def _extract(tmp_path, monkeypatch, netlist):
    """extract() of inv_1 from a stand-in .mag, Magic replaced by writing `netlist`."""
    mag = tmp_path / "mag"
    mag.mkdir()
    (mag / "fustr_hd__inv_1.mag").write_text("magic\n")

    def fake_run(script, wd, tag, repeatable=False):
        if netlist is not None:           # both netlists of the session (C only, R+C), in its folder
            for part in script.split("ext2spice -o ")[1:]:
                (Path(wd) / part.split()[0]).write_text(netlist)
        return "Magic ran"
    monkeypatch.setattr(extract.magic, "run", fake_run)
    return extract.extract(Row.load("hd272"), "inv_1", magdir=mag, outdir=tmp_path / "ext", force=True)


INV_NET = (".subckt fustr_hd__inv_1 A Y VPWR VGND VPB VNB\n"
           "X0 Y A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
           "X1 Y A.t0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
           "R0 A A.t0 600\n"
           "C0 Y VGND 0.5f\n.ends\n")


def test_extraction_through_a_stand_in_passes(tmp_path, monkeypatch):
    rec = _extract(tmp_path, monkeypatch, INV_NET)
    assert rec["ports"][:6] == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]


@pytest.mark.parametrize("case, word", [
    ("no-netlist", "extraction wrote no"), ("no-pin", r"lacks pin\(s\) \['A'\]"), ("no-subckt", "no .subckt")])
def test_extraction_missing_output_fails(tmp_path, monkeypatch, case, word):
    net = {"no-netlist": None, "no-pin": INV_NET.replace(" A Y ", " Y ", 1),
           "no-subckt": INV_NET.replace(".subckt fustr_hd__inv_1", ".subckt other")}[case]
    with pytest.raises(extract.ExtractError, match=word):
        _extract(tmp_path, monkeypatch, net)


def test_extraction_without_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extract.magic, "run", lambda *a, **k: pytest.fail("Magic ran without a layout"))
    with pytest.raises(extract.ExtractError, match="no layout"):
        extract.extract(Row.load("hd272"), "inv_1", magdir=tmp_path, outdir=tmp_path / "ext", force=True)


# ==== Icarus on the models (fustr.char.verilog.run_icarus, views.compare) ==============

def _icarus(tmp_path, monkeypatch, iverilog_rc, vvp_out, vvp_rc=0):
    _fake_tool(tmp_path, monkeypatch, "iverilog", f"echo 'tb.v:1: syntax error'\nexit {iverilog_rc}\n")
    _fake_tool(tmp_path, monkeypatch, "vvp", f"printf '{vvp_out}'\nexit {vvp_rc}\n")


@pytest.mark.parametrize("iverilog_rc, vvp_out, vvp_rc, word", [
    (1, "S 0 E Y=1\\n", 0, "iverilog failed"), (0, "", 0, "no samples"), (0, "VCD info\\n", 0, "no samples"),
    (0, "S 0 E Y=1\\n", 1, "vvp exited 1"), (0, "S 0 E Y=1\\nS 1 E Y\\n", 0, "sample line not read")],
    ids=["iverilog-exit", "no-output", "no-sample-line", "vvp-exit", "garbled-sample"])
def test_icarus_without_samples_fails(tmp_path, monkeypatch, iverilog_rc, vvp_out, vvp_rc, word):
    _icarus(tmp_path, monkeypatch, iverilog_rc, vvp_out, vvp_rc)
    with pytest.raises(RuntimeError, match=word):
        verilog.run_icarus("inv_1", "fustr_hd__inv_1", tmp_path / "m.v", [{"A": 0}], tmp_path / "w")
    r = views.compare(Row.load("hd272"), "inv_1", {"0E": {"Y": "1"}}, tmp_path / "w")
    assert not r["ok"] and r["mismatches"][0].startswith("Icarus: ") and word in r["mismatches"][0], r


def test_icarus_with_samples_is_compared(tmp_path, monkeypatch):
    _icarus(tmp_path, monkeypatch, 0, "S 0 E Y=1\\n")
    assert views.compare(Row.load("hd272"), "inv_1", {"0E": {"Y": "1"}}, tmp_path / "w")["ok"]
    assert not views.compare(Row.load("hd272"), "inv_1", {"0E": {"Y": "0"}}, tmp_path / "w")["ok"]


# ==== OpenSTA over the outputs (fustr.char.views.sta_verdict) ==========================

REC = json.loads((FIXC / "record.json").read_text())
OUTS = REC["sta_clean"]["outputs"]
STA_CLEAN = (FIXC / "sta_clean.txt").read_text()


def _chunk(log, out):
    a = log.index(f"{views.STA_PATH} {out}\n")
    b = log.index("FUSTR_", a + 1)
    return a, b


def test_sta_every_output_timed_passes():
    assert len(OUTS) >= 3
    assert views.sta_verdict(STA_CLEAN, 0, OUTS)["ok"]


@pytest.mark.parametrize("k", range(4))
def test_sta_one_output_without_a_path_fails(k):
    """Item 4: one output reported without a path (no slack) while every other is timed."""
    out = OUTS[k]
    a, b = _chunk(STA_CLEAN, out)
    log = STA_CLEAN[:a] + f"{views.STA_PATH} {out}\nNo paths found.\n" + STA_CLEAN[b:]
    r = views.sta_verdict(log, 0, OUTS)
    assert not r["ok"] and r["unpathed_outputs"] == [out] and r["outputs_timed"] == len(OUTS) - 1


@pytest.mark.parametrize("k", range(4))
def test_sta_one_output_not_reported_fails(k):
    """Item 4: one output missing from the report while every other is timed."""
    out = OUTS[k]
    a, b = _chunk(STA_CLEAN, out)
    r = views.sta_verdict(STA_CLEAN[:a] + STA_CLEAN[b:], 0, OUTS)
    assert not r["ok"] and r["missing_outputs"] == [out] and not r["unpathed_outputs"]


@pytest.mark.parametrize("k", range(4))
def test_sta_one_output_reported_twice_fails(k):
    out = OUTS[k]
    a, b = _chunk(STA_CLEAN, out)
    log = STA_CLEAN[:b] + STA_CLEAN[a:b] + STA_CLEAN[b:]
    assert not views.sta_verdict(log, 0, OUTS)["ok"]


# ==== the blocks (fustr.blocks) ========================================================

from fustr.blocks import __main__ as B  # noqa: E402
from fustr.blocks import gatesim, netlist as bnet, sta as bsta  # noqa: E402


def test_block_netlists_fresh_no_message(tmp_path):
    for b in B.BLOCKS:
        (tmp_path / b).mkdir()
        (tmp_path / b / f"{b}.v").write_text((bnet.BLOCKS_DIR / b / f"{b}.v").read_text())
    assert B.stale_message(B.BLOCKS, tmp_path) is None


@pytest.mark.parametrize("edit", ["one-character", "missing", "empty"])
def test_stale_block_netlist_refuses_the_run(tmp_path, edit):
    for b in ("or64", "allcells"):
        (tmp_path / b).mkdir()
        (tmp_path / b / f"{b}.v").write_text((bnet.BLOCKS_DIR / b / f"{b}.v").read_text())
    f = tmp_path / "allcells" / "allcells.v"
    if edit == "missing":
        f.unlink()
    else:
        f.write_text("" if edit == "empty" else f.read_text().replace(";", " ;", 1))
    msg = B.stale_message(["or64", "allcells"], tmp_path)
    assert msg == "blocks/allcells/allcells.v stale: run python3 -m fustr.blocks.netlist"


def test_block_main_refuses_a_stale_netlist(monkeypatch):
    """`python3 -m fustr.blocks` stops before any tool with the stale message."""
    monkeypatch.setattr(B, "stale_message", lambda blocks: "blocks/or64/or64.v stale: run x")
    monkeypatch.setattr(B.orfs, "views", lambda *a: pytest.fail("a tool stage ran"))
    with pytest.raises(SystemExit, match="or64.v stale"):
        B.main(["--blocks", "or64"])


def test_gate_simulation_result_kept():
    g = B.gatesim_result(lambda: {"vectors": 19, "mismatches": 0, "ok": True, "rows": []}, "or64", log=lambda m: None)
    assert g == {"vectors": 19, "mismatches": 0, "ok": True}


@pytest.mark.parametrize("e", [gatesim.GateSimError("iverilog failed (exit status 1)"),
                               spice.SimError("gatesim: ngspice reported errors"), KeyError("X"), RuntimeError("")])
def test_crashed_gate_simulation_fails_the_block(e):
    def crash():
        raise e
    logged = []
    g = B.gatesim_result(crash, "or64", log=logged.append)
    assert g["ok"] is False and g["error"] == (str(e).splitlines()[0] if str(e) else type(e).__name__)
    assert logged and "ERROR" in logged[0]
    from test_gates_blocks import good
    r = good("or64")
    r["gatesim"] = g
    assert B.outcome(r) == "fail" and any("Icarus vs extracted" in f for f in B.failures(r))


def test_iverilog_exit_status():
    gatesim.compiled(0, "")
    for rc in (1, 2, -11):
        with pytest.raises(gatesim.GateSimError, match=f"exit status {rc}"):
            gatesim.compiled(rc, "or64.v:3: syntax error")


def _vvp(n):
    return "".join(f"CYCLE {k} X={k % 2}\n" for k in range(n)) + "tb.v:9: $finish called\n"


def test_vvp_every_cycle_read():
    assert gatesim.samples(3, 0, _vvp(3)) == ["0", "1", "0"]


@pytest.mark.parametrize("case", ["exit-status", "one-missing", "one-extra", "repeated", "duplicate", "none",
                                  "other-cycle"])
def test_vvp_output_short_or_garbled_fails(case):
    out, rc = _vvp(3), 0
    if case == "exit-status":
        rc = 1
    elif case == "one-missing":
        out = out.replace("CYCLE 2 X=0\n", "")
    elif case == "one-extra":
        out = _vvp(4)
    elif case == "repeated":
        out = out.replace("CYCLE 2 X=0\n", "CYCLE 1 X=1\n")
    elif case == "duplicate":                     # every cycle there, one of them twice
        out = out + "CYCLE 1 X=1\n"
    elif case == "none":
        out = ""
    else:
        out = out.replace("CYCLE 2 ", "CYCLE 7 ")
    with pytest.raises(gatesim.GateSimError):
        gatesim.samples(3, rc, out)


@pytest.mark.parametrize("iverilog_rc, vvp_rc, ok", [(0, 0, True), (1, 0, False), (0, 1, False)])
def test_icarus_of_a_block_through_stand_ins(tmp_path, monkeypatch, iverilog_rc, vvp_rc, ok):
    """gatesim.icarus itself, iverilog and vvp stood in on PATH."""
    vecs = gatesim.vectors()
    (tmp_path / "cycles.txt").write_text("".join(f"CYCLE {k} X={1 if v else 0}\n" for k, v in enumerate(vecs)))
    _fake_tool(tmp_path, monkeypatch, "iverilog", f"exit {iverilog_rc}\n")
    _fake_tool(tmp_path, monkeypatch, "vvp", f"cat {tmp_path / 'cycles.txt'}\nexit {vvp_rc}\n")
    net = tmp_path / "or64.v"
    net.write_text("module or64 (A, CLK, X);\nendmodule\n")
    run_ = lambda: gatesim.icarus(net, "or64", [], vecs, tmp_path / "w")
    if ok:
        assert run_() == ["1" if v else "0" for v in vecs]
    else:
        with pytest.raises(gatesim.GateSimError, match="with status 1|exit status 1"):
            run_()


def test_extracted_block_ports():
    every = [f"A[{i}]" for i in range(64)] + ["CLK", "X", "VPWR", "VGND"]
    assert gatesim.missing_ports(every) == []
    assert gatesim.missing_ports([p for p in every if p != "A[17]"]) == ["A[17]"]
    assert gatesim.missing_ports([p for p in every if p != "X"]) == ["X"]
    assert gatesim.missing_ports([]) == sorted(every[:66])


def test_block_extraction_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gatesim.magic, "run", lambda *a, **k: "Magic ran")
    with pytest.raises(gatesim.GateSimError, match="extraction wrote no netlist"):
        gatesim.extract_c(tmp_path / "b.gds", "or64", tmp_path / "ext")
    sp = tmp_path / "x.spice"
    sp.write_text(".subckt other A X\n.ends\n")
    with pytest.raises(gatesim.GateSimError, match="no .subckt or64"):
        gatesim.prune(sp, "or64")
    with pytest.raises(gatesim.GateSimError, match="no .subckt or64"):
        gatesim.subckt_ports(sp, "or64")
    sp.write_text(".subckt or64 A[0] CLK X VPWR VGND\n.ends\n")       # 63 inputs short: refused before ngspice
    monkeypatch.setattr(spice.Deck, "run", lambda *a, **k: pytest.fail("ngspice ran"))
    with pytest.raises(gatesim.GateSimError, match="block ports missing"):
        gatesim.spice(sp, "or64", [0], tmp_path)


# ---- block STA: the run's exit status, one corner past the limit, the worst in both orders ----

from test_gates_blocks import ONE_PS, good as block_good, mpw_row, sta_text  # noqa: E402

CORNERS = list(bsta.CORNERS)


def test_block_sta_run_exit_status():
    r = bsta.judge_run(sta_text(), 0, ["dom0"], True)
    assert bsta.timed(r) and r["mpw"] == 2.27
    for rc in (1, 134):
        r = bsta.judge_run(sta_text(), rc, ["dom0"], True)
        assert r == {"error": f"OpenSTA exited with status {rc}"} and not bsta.timed(r)
    r = bsta.judge_run(sta_text(setup=None), 1, ["dom0"], True)
    assert "FUSTR_SETUP" in r["error"]                        # the parse error is kept


def test_block_sta_run_non_zero_exit_fails_the_block(tmp_path, monkeypatch):
    """sta.run with an `sta` stand-in that prints slack lines and exits 1."""
    from test_gates_blocks import LIB_MPW, MASTER
    (tmp_path / "out.txt").write_text(sta_text())
    _fake_tool(tmp_path, monkeypatch, "sta", f"cat {tmp_path / 'out.txt'}\nexit 1\n")
    wd = tmp_path / "wd"
    wd.mkdir()
    (tmp_path / "n.v").write_text(f"module or64 (CLK);\n  input CLK;\n  {MASTER} dom0 (.CLK(CLK));\nendmodule\n")
    lib = tmp_path / "ours.lib"
    lib.write_text(LIB_MPW)
    res = bsta.run("or64", tmp_path / "n.v", tmp_path / "n.spef", tmp_path / "c.sdc", [MASTER], wd,
                   libs={c: lib for c in CORNERS})
    assert all("exited with status 1" in s["error"] for s in res.values()), res
    r = block_good()
    r["sta"] = res
    assert B.outcome(r) == "fail"


@pytest.mark.parametrize("kind", ["setup", "hold", "mpw"])
@pytest.mark.parametrize("corner", CORNERS)
def test_block_one_corner_one_step_past_the_limit(kind, corner):
    """Item 4: one corner's slack at 0 passes, at -1 ps is the one unmet row,
    while every other corner and kind has its own positive slack."""
    r = block_good()
    for k, c in enumerate(CORNERS):
        r["sta"][c].update(setup=0.1 + k / 10, hold=0.05 + k / 10, mpw=0.3 + k / 10)
    r["sta"][corner][kind] = 0.0
    assert B.timing_rows(r) == [] and B.outcome(r) == "pass"
    r["sta"][corner][kind] = -ONE_PS
    rows = B.timing_rows(r)
    name = {"mpw": "min pulse width"}.get(kind, kind)
    assert [u["target"] for u in rows] == [f"block or64 {name} slack at {corner}"]
    assert rows[0]["measured"] == "-0.0010 ns" and B.outcome(r) == "unmet"


@pytest.mark.parametrize("kind", ["setup", "hold", "mpw"])
@pytest.mark.parametrize("order", [(-0.002, -0.001), (-0.001, -0.002)])
def test_block_slack_rows_keep_each_corner_s_own_value_either_order(kind, order):
    """Item 5: two corners below 0 by unequal amounts, in both orders: each row
    carries its own corner's slack (not the worst or the least of the two)."""
    r = block_good()
    r["sta"]["tt"][kind], r["sta"]["ff"][kind] = order
    rows = B.timing_rows(r)
    got = {u["target"].rsplit(" ", 1)[1]: u["measured"] for u in rows}
    assert got == {"tt": f"{order[0]:.4f} ns", "ff": f"{order[1]:.4f} ns"}


@pytest.mark.parametrize("order", [("0.400", "-0.001"), ("-0.001", "0.400"), ("0.200", "0.100"), ("0.100", "0.200")])
def test_block_min_pulse_width_is_the_worst_pin_either_order(order):
    """Item 5: the min-pulse-width slack of the block is its least pin slack, whichever row comes first."""
    txt = sta_text(mpw=order).replace(mpw_row(slack=order[1]), mpw_row("dom1/CLK", order[1], "high"))
    assert bsta.parse(txt, ["dom0", "dom1"], True)["mpw"] == min(map(float, order))


# ==== the unmet list (fustr.unmet) =====================================================

GOOD_ITEMS = """# the specification's items
not_built:
  - target: a row
    goal: built
    measured: not built
    where: specification
  - target: Monte Carlo
    goal: spread
    measured: not built
    where: specification
ci_budget:
  seconds: 3600
  cores: 2
ci_fast:
  seconds: 1800
  cores: 8
"""


def _items(tmp_path, text=GOOD_ITEMS):
    f = tmp_path / "unmet.yaml"
    f.write_text(text)
    return f


def test_unmet_good_sources_read(tmp_path):
    rec = tmp_path / "rec"
    unmet.record("blocks", [{"target": "t", "goal": "g", "measured": "m", "where": "w"}], rec)
    unmet.record("char", [], rec)                                   # a stage that met everything
    rows = unmet.collect(_items(tmp_path), rec)
    assert [r["target"] for r in rows] == ["a row", "Monte Carlo", "t"]
    assert rows[-1]["source"] == "blocks"
    assert unmet.budget(_items(tmp_path)) == {"seconds": 3600.0, "cores": 2}
    assert unmet.fast_budget(_items(tmp_path)) == {"seconds": 1800.0, "cores": 8}


BROKEN_ITEMS = {
    "not-yaml": ("not_built:\n  - target: a\n    goal: [b\n", "line 4: not YAML"),
    "tab": ("not_built:\n\t- target: a\n", "line 2: not YAML"),
    "a-list": ("- target: a\n", "not a mapping"),
    "empty": ("", "not a mapping"),
    "no-list": ("not_built: none\n", "no 'not_built' list"),
    "row-not-a-mapping": (GOOD_ITEMS.replace("  - target: Monte Carlo\n    goal: spread\n    measured: not built\n"
                                             "    where: specification\n", "  - Monte Carlo\n"), "line 7 (row 2) is not a mapping"),
    "row-without-measured": (GOOD_ITEMS.replace("    measured: not built\n    where: specification\nci_budget",
                                                "    where: specification\nci_budget"), "line 7 (row 2) has no measured"),
}


@pytest.mark.parametrize("case", list(BROKEN_ITEMS))
def test_unmet_broken_items_is_an_error_naming_file_and_line(tmp_path, case):
    text, word = BROKEN_ITEMS[case]
    f = _items(tmp_path, text)
    with pytest.raises(unmet.UnmetError) as e:
        unmet.collect(f, tmp_path / "none")
    assert str(e.value).startswith(f"{f}: ") and word in str(e.value), str(e.value)
    assert unmet.main(["--items", str(f), "--records", str(tmp_path / "none")]) == 2


@pytest.mark.parametrize("case, word", [("not-yaml", "line 3: not YAML"), ("a-list", "not a mapping"),
                                        ("missing", "cannot read"), ("no-seconds", "needs numeric")])
def test_unmet_broken_budget_is_an_error(tmp_path, case, word):
    f = tmp_path / "unmet.yaml"
    if case != "missing":
        f.write_text({"not-yaml": "ci_budget:\n  seconds: [1\n", "a-list": "- 1\n",
                      "no-seconds": "ci_budget:\n  cores: 2\nci_fast:\n  cores: 8\n"}[case])
    for fn in (unmet.budget, unmet.fast_budget):
        with pytest.raises(unmet.UnmetError) as e:
            fn(f)
        assert str(e.value).startswith(f"{f}: ") and word in str(e.value), str(e.value)
    rec = tmp_path / "rec"
    assert unmet.main(["--ci", "1", "1", "8", "--items", str(f), "--records", str(rec)]) == 2


GOOD_ROW = {"target": "t", "goal": "g", "measured": "m", "where": "w"}
BROKEN_RECORD = {
    "not-json": ('{"source": "x", "rows": [\n  {"target": "t"\n', "line 3: not JSON"),
    "empty-file": ("", "line 1: not JSON"),
    "a-list": ("[]\n", "not a record"),
    "no-rows": ('{"source": "x"}\n', "not a record"),
    "rows-not-a-list": ('{"source": "x", "rows": {"target": "t"}}\n', "not a record"),
    "no-source": ('{"rows": []}\n', "not a record"),
    "row-without-where": (json.dumps({"source": "x", "rows": [GOOD_ROW, {k: v for k, v in GOOD_ROW.items()
                                                                         if k != "where"}]}, indent=1) + "\n",
                          "line 10 (row 2) has no where"),
    "row-not-a-mapping": (json.dumps({"source": "x", "rows": [GOOD_ROW, "t"]}, indent=1) + "\n",
                          "line 10 (row 2) is not a mapping"),
}


@pytest.mark.parametrize("case", list(BROKEN_RECORD))
def test_unmet_broken_record_is_an_error_naming_file_and_line(tmp_path, case):
    text, word = BROKEN_RECORD[case]
    rec = tmp_path / "rec"
    unmet.record("blocks", [GOOD_ROW], rec)
    (rec / "x.json").write_text(text)
    with pytest.raises(unmet.UnmetError) as e:
        unmet.collect(_items(tmp_path), rec)
    assert str(e.value).startswith(f"{rec / 'x.json'}: ") and word in str(e.value), str(e.value)
    assert unmet.main(["--items", str(_items(tmp_path)), "--records", str(rec)]) == 2


def test_unmet_record_of_rows_not_a_list_is_an_error(tmp_path):
    with pytest.raises(unmet.UnmetError, match="rows are not a list"):
        unmet.record("x", "target t", tmp_path)
    with pytest.raises(unmet.UnmetError, match="row 1 is not a mapping"):
        unmet.record("x", ["target t"], tmp_path)


def test_unmet_record_rows_are_on_their_lines(tmp_path):
    """The line named for a row is the line its object starts on, in the file as record() writes it."""
    rec = tmp_path / "rec"
    rows = [dict(GOOD_ROW, target=f"t{k}") for k in range(3)]
    p = unmet.record("x", rows, rec)
    text = p.read_text()
    lines = text.splitlines()
    got = unmet._json_row_lines(text)
    assert len(got) == 3 and all(lines[n - 1].strip() == "{" for n in got)
    assert [lines[n].strip() for n in got] == [f'"target": "t{k}",' for k in range(3)]
    assert unmet._json_row_lines('{"source": "x", "rows": []}') == []


def test_sta_not_on_path_fails_with_its_reason(tmp_path, monkeypatch):
    """OpenSTA missing: each Liberty file's result fails with status 127 and says why (no traceback)."""
    from test_gates_char import _TmpRow
    row = _TmpRow(**vars(Row.load("hd272")))
    row.tmp = tmp_path
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    r = views.sta_check(row, ["inv_1"], ["tt.lib", "ss.lib"])
    assert not r["ok"] and set(r["libs"]) == {"tt.lib", "ss.lib"}
    for v in r["libs"].values():
        assert not v["ok"] and v["returncode"] == 127 and v["errors"] == ["Error: sta (OpenSTA) not found on PATH"]
