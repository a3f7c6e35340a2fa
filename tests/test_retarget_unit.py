"""Retargeter unit cases (issue 3): synthetic rectangles from tests/cases/retarget."""
import shutil
from pathlib import Path

import networkx as nx
import pytest
import yaml

from fustr import magio
from fustr.retarget import compact_free, model, rules
from fustr.retarget.solve import Graph, Infeasible

CASES = Path(__file__).parent / "cases" / "retarget"
RT = rules.load()
U = lambda um: int(round(um / RT.grid))


def load(name):
    return model.read(CASES / name, RT.known_types())


def rects(c, t):
    return sorted(tuple(s.b) for s in c.shapes if s.t == t)


def covered(box, rs):
    """Is the box covered by the union of the rectangles?"""
    left = [list(box)]
    for r in rs:
        left = [p for q in left for p in model.subtract(q, r)]
    return not left


def test_spacing_violations_pushed_apart_to_exactly_the_rule():
    c = load("spacing_li_m1.mag")
    li0 = rects(c, "locali")
    assert li0[1][0] - li0[0][2] < U(0.17)            # the case violates li.3
    out = compact_free(c, RT, axes=("x",))
    li, m1 = rects(out, "locali"), rects(out, "metal1")
    assert li[1][0] - li[0][2] == U(0.17)              # li.3, exactly
    assert m1[1][0] - m1[0][2] == U(0.14)              # m1.2, exactly
    # widths as drawn (they met li.1 / m1.1 already)
    assert [r[2] - r[0] for r in li] == [U(0.17)] * 2
    assert [r[2] - r[0] for r in m1] == [U(0.14)] * 2


def test_spacing_pushed_apart_along_y():
    c = load("spacing_poly_y.mag")
    p0 = rects(c, "poly")
    assert p0[1][1] - p0[0][3] < U(0.21)
    out = compact_free(c, RT, axes=("y",))
    p = rects(out, "poly")
    assert p[1][1] - p[0][3] == U(0.21)                # poly.2, exactly


@pytest.mark.parametrize("case", ["spacing_li_m1.mag", "spacing_poly_y.mag", "contact_stack.mag"])
def test_second_pass_changes_nothing(case):
    c = load(case)
    once = compact_free(c, RT)
    twice = compact_free(once, RT)
    assert once.signature() == twice.signature()


@pytest.mark.parametrize("separate", [False, True])
def test_contact_and_label_kept_on_their_shapes(separate):
    c = load("contact_stack.mag")
    out = compact_free(c, RT, separate=separate)
    v = rects(out, "viali")
    assert len(v) == 1 and v[0][2] - v[0][0] == U(0.17) and v[0][3] - v[0][1] == U(0.17)
    m1 = rects(out, "metal1")
    x1, y1, x2, y2 = v[0]
    # m1.4 all round, m1.5 on the axis the drawing used (y): the m1 material
    # (metal1 shapes and the viali, which carries metal1) covers the box
    assert covered([x1 - U(0.03), y1 - U(0.06), x2 + U(0.03), y2 + U(0.06)], m1 + v)
    li = [s.b for s in out.shapes if s.t in ("locali", "viali")]
    assert min(b[1] for b in li) <= y1 and max(b[3] for b in li) >= y2
    lab = [lb for lb in out.labels if lb.text == "Y"]
    assert len(lab) == 1 and lab[0].port == "1 nsew signal output"
    lx1, ly1, lx2, ly2 = lab[0].rect
    assert covered([lx1, ly1, lx2, ly2], m1 + v)


def test_rule_missing_from_table_is_an_error_naming_it(tmp_path):
    d = yaml.safe_load(rules.DEFAULT.read_text())
    d["spacing"] = [e for e in d["spacing"] if e["rule"] != "li.3"]
    p = tmp_path / "r.yaml"
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(rules.RuleError, match="spacing 'li' to 'li'"):
        rules.load(p)
    d = yaml.safe_load(rules.DEFAULT.read_text())
    d["enclosure"] = [e for e in d["enclosure"] if e["rule"] != "difftap.8"]
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(rules.RuleError, match="difftap.8"):
        rules.load(p)


def test_impossible_constraints_give_the_positive_cycle_report():
    spec = yaml.safe_load((CASES / "impossible.yaml").read_text())
    g = Graph(axis="t", scale=1.0)
    ids = {n: g.node(n, 0) for n in spec["nodes"]}
    for a, b, w, why in spec["arcs"]:
        g.arc(ids[a], ids[b], w, ("test", why))
    g.fix(ids["a"], 0, "origin")
    with pytest.raises(Infeasible) as e:
        g.solve()
    msg = str(e.value)
    assert "positive cycle" in msg and "5.000 um too long" in msg
    assert "width (test)" in msg and "upper bound (test)" in msg
    assert e.value.excess == 5


def test_row_that_cannot_hold_the_chain_reports_chain_and_excess():
    # a stack of li strips taller than the row: 5 x 0.17 + 4 x 0.17 > 1.2
    g = Graph(axis="y", scale=RT.grid)
    n = [g.node(f"edge {i}", 0) for i in range(10)]
    for i in range(9):
        g.arc(n[i], n[i + 1], U(0.17), ("spacing" if i % 2 else "width", "li.3" if i % 2 else "li.1"))
    g.fix(n[0], 0, "cell origin")
    g.fix(n[9], U(1.2), "row height")
    with pytest.raises(Infeasible) as e:
        g.solve()
    assert "0.330 um past it" in str(e.value)
    assert str(e.value).count("li.3") == 4 and str(e.value).count("li.1") == 5


def test_unknown_layer_names_file_and_line():
    with pytest.raises(magio.MagError, match=r"unknown_layer\.mag:7: type 'unobtainium' is not a paint type"):
        load("unknown_layer.mag")


def test_malformed_line_names_file_and_line():
    with pytest.raises(magio.MagError, match=r"malformed_rect\.mag:7: rect needs 4 coordinates"):
        load("malformed_rect.mag")


def _svt_cell(gate_top_um, hvt_x_um=None):
    """A 2.38 um cell: HVTP band with its top strip and a hole around one
    pfet_01v8 gate (x 1.38..1.53); optionally a pfet_01v8_hvt gate at hvt_x."""
    W, H = U(2.76), U(2.38)
    g = [U(1.38), U(gate_top_um - 0.42), U(1.53), U(gate_top_um)]
    shapes = [model.Shape("pmos", g, 0)]
    if hvt_x_um is not None:
        shapes.append(model.Shape("pmoshvt", [U(hvt_x_um), U(1.3), U(hvt_x_um + 0.15), U(1.94)], 1))
    hints = {"HVTP": [[0, U(2.0), W, H], [0, U(0.985), U(0.92), U(2.0)], [U(2.30), U(0.985), W, U(2.0)]]}
    return model.CellGeom("t", "t.mag", shapes, [], W, H, hints, [], (1, 2))


def test_hvtp4_check_flags_a_gate_near_the_strip_or_an_hvt_gate():
    from fustr.retarget import checks
    assert checks.hint_spacing(_svt_cell(1.64), RT) == []               # 0.36 below the strip
    bad = checks.hint_spacing(_svt_cell(1.67), RT)
    assert bad and bad[0][0] == "hvtp.4" and bad[0][3] == pytest.approx(0.33)
    assert "mask hint HVTP" in bad[0][2]
    # an hvt gate 0.45 to the right: Magic grows HVTP 0.18 around it -> 0.27 < 0.36
    bad = checks.hint_spacing(_svt_cell(1.64, hvt_x_um=1.98), RT)
    assert bad and "grown around a pmoshvt" in bad[0][2]
    assert checks.hint_spacing(_svt_cell(1.64, hvt_x_um=2.10), RT) == []


def test_separated_cut_moves_inside_its_material():
    """A viali in a tab on top of an m1 bus: kept in its drawn place the tab
    stays stacked on the bus; separated from its material, the cut slides
    down into the bus (its m1 enclosure met by the bus) and the cell is lower."""
    c = load("cut_in_tab.mag")
    kept = compact_free(c, RT, axes=("y",))
    sep = compact_free(c, RT, axes=("y",), separate=True)
    assert sep.H < kept.H
    v = rects(sep, "viali")
    assert len(v) == 1 and v[0][3] - v[0][1] == U(0.17)
    x1, y1, x2, y2 = v[0]
    m1 = rects(sep, "metal1")
    assert covered([x1 - U(0.03), y1 - U(0.03), x2 + U(0.03), y2 + U(0.06)], m1 + v)
    # the m1 material is one connected piece (the tab still joins the bus)
    assert all(any(a != b and a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]
                   for b in m1 + v) for a in m1 + v)


def test_pin_keeps_router_access_past_a_met1_strap():
    """An li pin the source takes past a met1 strap keeps the rule table's
    pin_access distance past it (room for the router's mcon + met1 pad);
    without the rule the compactor shrinks the pin under the strap."""
    import dataclasses
    c = load("pin_access.mag")
    (r,) = RT.pin_access
    for rt, ok in ((RT, True), (dataclasses.replace(RT, pin_access=[]), False)):
        out = compact_free(c, rt, axes=("y",))
        (m1,) = rects(out, "metal1")
        (lb,) = [l for l in out.labels if l.text == "CLK"]
        assert covered(tuple(lb.rect), rects(out, "locali"))
        assert (lb.rect[3] - m1[3] >= r.value) == ok
    assert r.value == U(0.34)
