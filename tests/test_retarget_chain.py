"""The retargeter's verdicts are the cell's, not the tool's (issue 21):

  * a directional enclosure (li.5) is applied on the axis the drawing meets
    it: a cell meeting li.5 only in x comes back unchanged at identity and
    gets no constraint cycle on 2.38 um (tests/cases/handdrawn/li5_x.mag);
  * a move that makes the constraints contradict themselves (a positive
    cycle) is withdrawn, never reported as the cell's reason;
  * an unfit chain lists every link, device widths included, each device
    named by its type, W, L and drawn place; its links add up to the
    reported length (tests/cases/handdrawn/unfit_tall.mag);
  * a label and the shape it names keep their drawn size
    (tests/cases/handdrawn/vnb_tab.mag: VNB on a small p-well tab);
  * rail contacts: kept as drawn at identity, put back where the source
    had them on another row.
No tool runs here (verify=False): the .mag the retargeter writes is read
back and compared by geometry.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import fustr.retarget as RT
from fustr.retarget import model, retarget_file, rules as rules_mod
from fustr.retarget.constraints import directional_choices
from fustr.retarget.model import canonical
from fustr.retarget.solve import Infeasible

CASES = Path(__file__).resolve().parent / "cases" / "handdrawn"
RULES = rules_mod.load(rules_mod.DEFAULT)
WRITTEN = ("fitted", "unverified")      # written (verify=False: not checked by the tools here)


def read(p):
    return model.read(p, RULES.known_types())


def geometry(p):
    """Per Magic type the union of its paint (canonical rectangles) and the
    labels: what a geometry-identical cell keeps."""
    c = read(p)
    by = {}
    for s in c.shapes:
        by.setdefault(s.t, []).append(s.b)
    return ({t: canonical(rs) for t, rs in by.items()},
            sorted((lb.layer, tuple(lb.rect), lb.text) for lb in c.labels), (c.W, c.H))


# ------------------------------------------------------------ li.5 in x only
def test_li5_met_in_x_is_applied_in_x():
    c = read(CASES / "li5_x.mag")
    ch = directional_choices(c, RULES)
    (sid,) = [s.id for s in c.shapes if s.t == "ndiffc" and s.b == [75, 85, 109, 119]]
    assert ch[("li.5 (inside)", sid)] == "x"


def test_li5_met_in_x_identity_unchanged_and_no_cycle_on_238(tmp_path):
    src = CASES / "li5_x.mag"
    r = retarget_file(src, tmp_path / "id", dst_row="hd272", verify=False)
    assert r.outcome in WRITTEN and r.out, r.reason
    assert geometry(r.out) == geometry(src)
    r = retarget_file(src, tmp_path / "238", dst_row="hd238", verify=False)
    assert r.outcome in WRITTEN and r.out, r.reason
    assert "cycle" not in r.reason


# ------------------------------------------------------------ moves that break the cell
def _cell():
    return read(CASES / "hd_inv.mag")


def test_a_move_that_makes_a_cycle_is_withdrawn(monkeypatch):
    """The cell's own chain (0.05 um too long) is its reason, not the
    shorter positive cycle a relief move produced (0.01 um)."""
    calls = []

    def fake(cell, rt, s, d, demands, flips=(), separate=False):
        calls.append((len(demands), tuple(flips), separate))
        if demands:
            e = Infeasible("y: positive cycle: the chain is 0.010 um too long", [], 2, 0.005, kind="cycle")
        else:
            e = Infeasible("y: cell edge top fixed by row height: 0.050 um past it", [], 10, 0.005)
        e.stage = "y"
        e.cell = cell
        raise e
    monkeypatch.setattr(RT, "_compact", fake)
    monkeypatch.setattr(RT, "_flip", lambda *a, **k: None)
    n = iter(range(3))
    monkeypatch.setattr(RT, "_relief", lambda *a, **k: (1, 2, 30 + next(n, 99), "li.3") if len(calls) < 5 else None)
    with pytest.raises(Infeasible) as ei:
        RT.retarget(_cell(), RULES, {}, {})
    assert ei.value.kind == "bound" and ei.value.excess == 10, str(ei.value)
    assert any(c[0] for c in calls)                # a relief was tried


@pytest.mark.parametrize("name", ["a21o_4", "a21bo_4", "fahcin_1", "nor4bb_2"])
def test_kit_cells_unfit_by_their_own_chain_not_a_cycle(name, kit_mag):
    """Kit cells (read from $PDK_ROOT at run time, output in tmp) that a
    relief move turned into a positive cycle: their reason is the column
    of devices that is too tall for 2.38 um."""
    r = retarget_file(kit_mag(name), kit_mag.out / name, dst_row="hd238", verify=False)
    assert r.outcome == "unfit", r.reason
    assert "cycle" not in r.reason and "row height 2.38 um" in r.reason.splitlines()[0], r.reason
    assert re.search(r"device \w+ W 0\.650 ", r.reason) and re.search(r"device \w+ W 1\.000 ", r.reason), r.reason


@pytest.fixture
def kit_mag(tmp_path):
    import os
    root = os.environ.get("PDK_ROOT")
    d = Path(root or "") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag"
    if not d.is_dir():
        pytest.fail(f"the kit's Magic views are needed: {d} (is $PDK_ROOT set?)")

    def f(name):
        return d / f"sky130_fd_sc_hd__{name}.mag"
    f.out = tmp_path
    return f


# ------------------------------------------------------------ the chain: every link, summed
VALUE = re.compile(r"(?:>=|=|at) (-?[\d.]+) um(?: \(.*\))?$|\(\+(-?[\d.]+) um\)$")


def link_values(lines):
    out = []
    for ln in lines:
        m = VALUE.search(ln)
        assert m, f"a link without its length: {ln}"
        out.append(float(m.group(1) or m.group(2)))
    return out


def test_unfit_chain_lists_every_link_and_they_add_up(tmp_path):
    src = CASES / "unfit_tall.mag"
    r = retarget_file(src, tmp_path, dst_row="hd238", verify=False)
    assert r.outcome == "unfit", r.reason
    head, *lines = r.reason.splitlines()
    m = re.search(r"reaches ([\d.]+) um past it \(its links add up to ([\d.]+) um = ([\d.]+) \+ ([\d.]+) um\)",
                  head)
    assert m, head
    past, total, limit, past2 = map(float, m.groups())
    assert past == past2 == pytest.approx(r.excess_um, abs=1e-9)
    assert limit == 2.38 and total == pytest.approx(limit + past, abs=1e-9)
    vals = link_values([ln.strip() for ln in lines])
    assert sum(vals) == pytest.approx(total, abs=1e-6), list(zip(vals, lines))
    # each device of the column, named by type, W, L and drawn place, with its W as a link
    a = read(src)
    devs = {}
    for s in a.shapes:
        if s.t in RULES.devices:
            x0, y0, x1, y1 = (round(v * a.unit, 3) for v in s.b)
            devs[s.t] = (round(y1 - y0, 3), round(x1 - x0, 3), (x0, y0))
    for t, (W, L, (x, y)) in devs.items():
        name = f"device {t} W {W:.3f} L {L:.3f} at ({x:.3f}, {y:.3f})"
        wl = [ln for ln in lines if f"{name} bottom edge -> {name} top edge = {W:.3f} um" in ln]
        assert wl, f"no W link of {name}:\n" + r.reason


def test_chain_names_a_merged_polygon_by_its_drawn_bounds():
    """Magic stores a polygon as strip fragments; the chain names the
    polygon (its drawn bounds) and where the edge lies on it."""
    from fustr.retarget import names
    c = read(CASES / "jog_li.mag")
    names.index(c, RULES)
    li = [s for s in c.shapes if s.t == "locali"]
    polys = {c.polygons[s.id][1] for s in li}
    merged = [s for s in li if c.polygons[s.id][1] != tuple(s.b)]
    assert merged, "jog_li has an L-shaped li1 polygon"
    s = merged[0]
    bb = c.polygons[s.id][1]
    txt = names.shape_edge(c, s, 1, 1)
    assert f"locali polygon ({', '.join(f'{v * c.unit:.3f}' for v in bb)})" in txt, txt
    assert len(polys) < len(li)


# ------------------------------------------------------------ labels keep their drawn size
def test_body_label_and_its_well_tab_keep_their_drawn_size(tmp_path):
    src = CASES / "vnb_tab.mag"
    a = read(src)
    (lb0,) = [lb for lb in a.labels if lb.text == "VNB"]
    r = retarget_file(src, tmp_path, dst_row="hd238", verify=False)
    assert r.outcome in WRITTEN and r.out, r.reason
    b = read(r.out)
    (lb,) = [x for x in b.labels if x.text == "VNB"]
    assert lb.rect[2] - lb.rect[0] == lb0.rect[2] - lb0.rect[0]
    assert lb.rect[3] - lb.rect[1] == lb0.rect[3] - lb0.rect[1]
    # the tab under it: p-well covering the label's whole rectangle
    pw = canonical([s.b for s in b.shapes if s.t == "pwell"])
    q = lb.rect
    cover = sum(max(0, min(p[2], q[2]) - max(p[0], q[0])) * max(0, min(p[3], q[3]) - max(p[1], q[1])) for p in pw)
    assert cover == (q[2] - q[0]) * (q[3] - q[1])


# ------------------------------------------------------------ rail contacts
def _rail_cuts(c):
    return sorted(((s.b[0] + s.b[2]) // 2, 0 if s.b[1] < c.H // 2 else 1) for s in c.shapes
                  if s.t == "viali" and (s.b[1] <= 0 <= s.b[3] or s.b[1] <= c.H <= s.b[3]))


def _drop_rail_cut(src, dst, keep, shift=0):
    """The case with only the rail contacts at x in `keep`, moved by `shift`
    in x (the others become plain rail: li1 and met1)."""
    txt = Path(src).read_text().splitlines()
    out, sec = [], None
    extra = []
    for ln in txt:
        t = ln.split()
        if t[:1] == ["<<"]:
            sec = t[1]
        if sec == "viali" and t[:1] == ["rect"]:
            x0, y0, x1, y1 = map(int, t[1:])
            if (x0 + x1) // 2 not in keep:
                extra.append((x0, y0, x1, y1))
                continue
            extra.append((x0, y0, x1, y1))
            ln = f"rect {x0 + shift} {y0} {x1 + shift} {y1}"
        out.append(ln)
    i = out.index("<< labels >>")
    add = ["<< locali >>"] + [f"rect {a} {b} {c} {d}" for a, b, c, d in extra] + \
          ["<< metal1 >>"] + [f"rect {a} {b} {c} {d}" for a, b, c, d in extra]
    Path(dst).write_text("\n".join(out[:i] + add + out[i:]) + "\n")


def test_rail_contacts_where_the_source_has_them(tmp_path):
    """A cell stitched at one site of three, its contacts 0.05 um off the
    row's contact grid: at identity they stay as drawn (none added, none
    moved); on 2.38 um it keeps one per rail, not one per site; a fully
    stitched cell stays fully stitched."""
    full = CASES / "hd_inv.mag"
    part = tmp_path / "hd_inv_part.mag"
    xs = sorted({x for x, _ in _rail_cuts(read(full))})
    assert len(xs) == 3
    _drop_rail_cut(full, part, {xs[0]}, shift=10)
    p = read(part)
    assert _rail_cuts(p) == [(xs[0] + 10, 0), (xs[0] + 10, 1)]
    r = retarget_file(part, tmp_path / "id", dst_row="hd272", verify=False)
    assert r.outcome in WRITTEN and r.out, r.reason
    assert _rail_cuts(read(r.out)) == _rail_cuts(p)
    assert geometry(r.out) == geometry(part)
    r = retarget_file(part, tmp_path / "238", dst_row="hd238", verify=False)
    assert r.outcome in WRITTEN and r.out, r.reason
    assert len(_rail_cuts(read(r.out))) == 2
    r = retarget_file(full, tmp_path / "238f", dst_row="hd238", verify=False)
    b = read(r.out)
    assert len(_rail_cuts(b)) == 2 * (b.W // 92)


# ------------------------------------------------------------ rails of another width
def test_rails_drawn_wider_become_the_target_rows(tmp_path):
    """tests/cases/widerail (li1 rails 0.30 um) to 2.38 um: both edges of
    each li1 rail are the hd238 template's (half its li1 width from the cell
    edge), not the source's."""
    from fustr.layout import template
    from fustr.retarget.cuts import rail_edges
    src = Path(__file__).resolve().parent / "cases" / "widerail" / "wr_inv.mag"
    a = read(src)
    assert rail_edges(a, RULES, "li") == ((-30, 30), (a.H - 30, a.H + 30))
    r = retarget_file(src, tmp_path, dst_row="hd238", verify=False)
    assert r.outcome in WRITTEN and r.out, r.reason
    b = read(r.out)
    h = round(template("hd238")["rails"]["li1_width"] / 2 / b.unit)
    assert rail_edges(b, RULES, "li") == ((-h, h), (b.H - h, b.H + h))
    # on its own row it keeps the rails it is drawn with
    r = retarget_file(src, tmp_path / "id", dst_row="hd272", verify=False)
    assert r.outcome in WRITTEN and r.out, r.reason
    assert geometry(r.out) == geometry(src)


# ------------------------------------------------------------ implants at the bottom / top edge
def _npc_cell(y0):
    """A bare 3-site cell with one poly pad and its contact, the contact's
    bottom at y0 (Magic grows NPC 0.1 um around it)."""
    s = [model.Shape("poly", [100, y0 - 16, 176, y0 + 50], 0), model.Shape("polycont", [121, y0, 155, y0 + 34], 1)]
    return model.CellGeom("npc_edge", "npc_edge.mag", s, [], 276, 544, {}, [], (1, 2))


@pytest.mark.parametrize("y0, moved", [(47, False), (46, True)])
def test_npc_half_spacing_from_the_rail_left_as_drawn(y0, moved):
    """NPC kept npc.2 / 2 (0.135 um) inside the bottom edge, as the kit's
    cells keep it, meets any such row across the rail: left as drawn; one
    grid step nearer it is taken to the edge (where the row across merges
    with it)."""
    from fustr.layout import template
    from fustr.retarget import implants
    c = _npc_cell(y0)
    npc = implants.written(c, RULES)["NPC"]
    assert npc.bbox().bottom == y0 - 20
    added = implants.close_edges(c, RULES, template("hd272"))
    if moved:
        assert any(r[1] <= 0 for r in added.get("NPC", [])), added
    else:
        assert not added.get("NPC"), added
