"""Retargeted real cells (issue 3): sign-off, idempotence, nothing lost, and
planted faults (patches of tests/planted/ applied to a scratch copy of the
checkout, whose command-line retargeter writes the cell).  Sources are drawn
by the generators into a pytest tmp folder; the xschem netlists are made
there too.  Nothing here is committed."""
import copy
import shutil
from pathlib import Path

import pytest
import yaml

from fustr import schematic, signoff
from fustr.retarget import checks, deck_results, model, retarget_file, rules

RT = rules.load()
CELLS = ["tap", "inv_1", "decap", "dom_or4_1"]   # dom_or4_1: fits only with its cuts separated
BODY = "domkb_or8_1"        # its keeper body (KB) n-tap contact is the planted LVS fault


@pytest.fixture(scope="module")
def src(tmp_path_factory):
    """hd272 sources drawn by the generators, and the xschem netlists."""
    b = tmp_path_factory.mktemp("hd272")
    drawn = []
    for c in CELLS + [BODY]:
        try:
            signoff.draw(c, b)
            drawn.append(c)
        except Exception:
            assert c == BODY, f"{c} does not draw"
    schematic.netlist(signoff.dirs(b)["sch"], drawn)
    return b


def _target(src, tmp, cells, rules_path=None, planted=None, patch=None):
    """Retarget `cells` (our hd272 sources in `src`) to hd238 into tmp/hd238
    and write their GDS for the sign-off.  With `patch`, the command-line
    retargeter of a scratch copy of the checkout with that planted patch
    (tests/planted/) does it, else retarget_file of the real code."""
    b = tmp / "hd238"
    d = signoff.dirs(b)
    for f in (src / "sch").glob("*.spice"):
        shutil.copy(f, d["sch"] / f.name)
    if patch:
        mags = [src / "mag" / f"fustr_hd__{c}.mag" for c in cells]
        opts = ["--rules", str(rules_path)] if rules_path else []
        _, got = planted.retarget(patch, tmp / "planted", mags, *opts, jobs=2, out=d["mag"])
        res = {c: got[f"fustr_hd__{c}"] for c in cells}
    else:
        res = {}
        for c in cells:
            res[c] = retarget_file(src / "mag" / f"fustr_hd__{c}.mag", d["mag"], rules_path, deck=False)
        deck_results(list(res.values()), tmp / "deck")        # one KLayout deck run for the cells
    for c in cells:
        if res[c].out:
            if Path(res[c].out).parent.name == "failed":
                # a failed cell is never written where a good one lies; the
                # independent sign-off of the test reads it from there
                assert not (d["mag"] / Path(res[c].out).name).exists()
                shutil.copy(res[c].out, d["mag"])
            signoff.gds_write(c, b, "hd238")
    return b, res


def _lvs(b, c):
    lay = signoff.extract(c, b, "hd238")
    return signoff.lvs(c, lay, b / "sch" / f"fustr_hd__{c}.spice", b / "work" / c, "hd238")


def test_retargeted_cells_pass_drc_and_lvs(src, tmp_path):
    b, res = _target(src, tmp_path, CELLS)
    for c in CELLS:
        assert res[c].fitted, res[c].reason
        assert abs(res[c].dst_area / res[c].src_area - 2.38 / 2.72 * res[c].dst_w / res[c].src_w) < 1e-6
        n, why = signoff.drc(c, b, "hd238")
        assert n == 0, (c, why)
        ok, msg = _lvs(b, c)
        assert ok, (c, msg)
        # hvtp.4 (no deck checks it): the precharge gate under the HVTP top strip
        assert checks.hint_spacing(model.read(res[c].out, RT.known_types()), RT) == [], c


@pytest.mark.parametrize("cell", ["inv_1", "decap"])
def test_second_retarget_changes_nothing(src, tmp_path, cell):
    r1 = retarget_file(src / "mag" / f"fustr_hd__{cell}.mag", tmp_path / "a", deck=False)
    r2 = retarget_file(r1.out, tmp_path / "b", src_row="hd238", dst_row="hd238", deck=False)
    deck_results([r1, r2], tmp_path / "deck")
    assert r1.fitted, r1.reason
    assert r2.fitted, r2.reason
    g1 = model.read(r1.out, RT.known_types())
    g2 = model.read(r2.out, RT.known_types())
    assert g1.signature() == g2.signature()


def _inside(rect, shapes):
    """Is rect covered by the union of shapes (checked on a grid of sample points)?"""
    x1, y1, x2, y2 = rect
    xs = sorted({x1, x2, *(b[0] for b in shapes), *(b[2] for b in shapes)})
    ys = sorted({y1, y2, *(b[1] for b in shapes), *(b[3] for b in shapes)})
    xs = [x for x in xs if x1 <= x <= x2]
    ys = [y for y in ys if y1 <= y <= y2]
    pts = [((a + b) / 2, (c + d) / 2) for a, b in zip(xs, xs[1:]) for c, d in zip(ys, ys[1:])] or [(x1, y1)]
    return all(any(b[0] <= px <= b[2] and b[1] <= py <= b[3] for b in shapes) for px, py in pts)


@pytest.mark.parametrize("cell", CELLS)
def test_no_contact_label_or_port_lost_or_moved_off(src, tmp_path, cell):
    r = retarget_file(src / "mag" / f"fustr_hd__{cell}.mag", tmp_path)
    assert r.fitted, r.reason
    a = model.read(src / "mag" / f"fustr_hd__{cell}.mag", RT.known_types())
    b = model.read(r.out, RT.known_types())
    sites_a, sites_b = round(a.W * a.unit / 0.46), round(b.W * b.unit / 0.46)

    def contacts(c):
        out = {}
        for s in c.shapes:
            if s.t in RT.contacts:
                out.setdefault(s.t, []).append((s.b[2] - s.b[0], s.b[3] - s.b[1]))
        return {k: sorted(v) for k, v in out.items()}
    ca, cb = contacts(a), contacts(b)
    # rail contacts are re-stitched one per site; every other contact is kept at its size
    rail = "viali"
    for t in set(ca) | set(cb):
        if t == rail:
            assert len(cb[t]) - 2 * sites_b == len(ca[t]) - 2 * sites_a, t
        else:
            assert ca.get(t) == cb.get(t), t
    la = sorted((lb.text, lb.layer, lb.port or "") for lb in a.labels)
    lb_ = sorted((lb.text, lb.layer, lb.port or "") for lb in b.labels)
    assert la == lb_
    for lb in b.labels:
        grp = RT.label_groups[lb.layer]
        mat = [s.b for s in b.shapes if s.t in RT.groups[grp]]
        assert _inside(lb.rect, mat), f"{cell}: label {lb.text} off its {lb.layer} shape"
        if lb.port and lb.layer == "locali" and "signal" in lb.port:
            x1, _, x2, _ = lb.rect
            tracks = [round((0.23 + 0.46 * k) / b.unit) for k in range(sites_b)]
            assert any(x1 <= t <= x2 for t in tracks), f"{cell}: pin {lb.text} on no routing track"


@pytest.mark.parametrize("rule,section,value,cell", [("poly.8", "extension", 0.05, "inv_1"),
                                                     ("li.3", "spacing", 0.10, "inv_1")])
def test_lowered_rule_makes_regenerated_cells_fail_drc(src, tmp_path, rule, section, value, cell):
    d = yaml.safe_load(rules.DEFAULT.read_text())
    hit = [e for e in d[section] if e["rule"] == rule]
    assert hit
    for e in hit:
        e["value"] = value
    p = tmp_path / "lowered.yaml"
    p.write_text(yaml.safe_dump(d))
    b, res = _target(src, tmp_path, ["tap", cell], p)
    # written, and the retargeter's own verification already names the rule
    assert res[cell].outcome == "failed" and res[cell].out, res[cell].reason
    assert any(f"({rule})" in w for w in res[cell].verify["drc_why"]), res[cell].verify
    n, why = signoff.drc(cell, b, "hd238")
    assert n > 0 and any(f"({rule})" in w for _, w in why), (rule, why)
    # the real table on the same cell is clean (the fault is the lowered entry)
    b2, res2 = _target(src, tmp_path / "real", ["tap", cell])
    assert signoff.drc(cell, b2, "hd238")[0] == 0


def test_dropped_body_contact_makes_lvs_fail(src, tmp_path, planted):
    """tests/planted/drop_ntap_contact.yaml: the keeper body's n-tap contact of
    domkb_or8_1 dropped by the retargeter of a scratch copy (when that cell
    does not fit: drop_vpwr_source_contact.yaml, inv_1's VPWR source
    contacts).  The retargeter's own verification fails it by LVS and the
    independent sign-off LVS finds no match.  Runs Magic, netgen and the
    KLayout deck."""
    cell, patch = BODY, "drop_ntap_contact"
    probe = None
    if (src / "mag" / f"fustr_hd__{BODY}.mag").exists():
        probe = retarget_file(src / "mag" / f"fustr_hd__{BODY}.mag", tmp_path / "probe")
    if probe is None or not probe.fitted:
        cell, patch = "inv_1", "drop_vpwr_source_contact"
    b, res = _target(src, tmp_path, ["tap", cell])
    ok, msg = _lvs(b, cell)
    assert ok, (cell, msg)                    # intact: match
    b2, res2 = _target(src, tmp_path / "fault", ["tap", cell], planted=planted, patch=patch)
    assert res2["tap"].outcome == "fitted", res2["tap"].reason      # the patch touches the one cell
    # written, but the retargeter's own verification finds it (never 'fitted')
    assert res2[cell].outcome == "failed" and res2[cell].out, res2[cell].outcome
    assert "LVS against the source" in res2[cell].reason, res2[cell].reason
    ok, msg = _lvs(b2, cell)
    assert not ok, (cell, "LVS matched with the contact dropped")


def test_dropped_body_contact_of_the_keeper_cell_fails_lvs_in_its_own_row(src, tmp_path, planted):
    """tests/planted/drop_ntap_contact.yaml, live whether or not domkb_or8_1
    fits hd238 (it does not today: the test above then uses inv_1): the
    keeper cell retargeted to its own row (hd272) by the command line of a
    scratch copy with the patch is failed by the retargeter's LVS against
    the source; the real code's identity retarget matches by LVS (its
    outcome is not asserted here: the KLayout deck flags its HVTP joint).
    Runs Magic, netgen and the KLayout deck."""
    mag = src / "mag" / f"fustr_hd__{BODY}.mag"
    assert mag.exists(), f"{BODY} does not draw"
    ok = retarget_file(mag, tmp_path / "intact", dst_row="hd272", deck=False)
    assert ok.verify["lvs_ok"], ok.verify["lvs"]
    _, got = planted.retarget("drop_ntap_contact", tmp_path / "fault", [mag], "--to-row", "hd272", jobs=2)
    r = got[f"fustr_hd__{BODY}"]
    assert r.outcome == "failed" and not r.verify["lvs_ok"], r.reason
    assert "LVS against the source" in r.reason, r.reason
