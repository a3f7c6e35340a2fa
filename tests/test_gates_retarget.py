"""Every gate of the retargeter can fail (issue 20): each pass/fail decision of
fustr/retarget/ with a case just inside its limit that passes and one just
outside that fails, on each side and of each kind.  No tool runs here: the
inputs are built by hand or read from output recorded from real runs
(tests/fixtures/retarget/, see its README); where a stage would run Magic,
netgen, the KLayout deck or ngspice, the test hands it that recorded output
instead, so the stage's own code makes the decision.  The mutation list
tests/mutations/retarget.yaml names these tests for each gate."""
import dataclasses
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from fustr import kdrc, magic, magio, signoff
from fustr.layout import template
from fustr.retarget import (Result, checks, clock, corpus, deck_errors, deck_results, model, rules,
                            source_row, retarget_file, verify_errors, width_error)
from fustr.retarget import __main__ as cli
from fustr.retarget import verify as V
from fustr.retarget.solve import Graph, Infeasible

FIX = Path(__file__).parent / "fixtures" / "retarget"
HD_INV = Path(__file__).parent / "cases" / "handdrawn" / "hd_inv.mag"    # a small hd272 inverter
RT = rules.load()
GRID = RT.grid                              # 0.005 um: one step of every limit below
U = lambda um: int(round(um / GRID))
CLEAN = {"alone": {}, "tap": {}, "abut": {}}


def drc_log(n):
    """Magic's DRC lines of a real run with count n (0 or 1), as the stage parses them."""
    return (FIX / f"magic_drc_{n}.txt").read_text()


# ---------------------------------------------------------------- Magic read the copies

def test_wrapper_use_lines_point_into_the_work_folder(tmp_path):
    """Magic must check the copies in the work folder, not a same-named cell
    found elsewhere: a `use` line with no folder or with the work folder
    passes, one naming any other folder fails."""
    wd = tmp_path / "work"
    wd.mkdir()
    real = (FIX / "wrapper_copies.mag").read_text()
    assert V.foreign_children(real, wd) == []                       # recorded: the copies read
    kit = (FIX / "wrapper_kit_cell.mag").read_text()
    assert V.foreign_children(kit, wd) == [("sky130_fd_sc_hd__inv_1",
                                            "$PDKPATH/libs.ref/sky130_fd_sc_hd/mag")]
    line = "use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0"
    into = real.replace(line, f"{line} {wd}")
    assert V.foreign_children(into, wd) == []                       # the work folder, absolute
    assert V.foreign_children(real.replace(line, f"{line} ."), wd) == []    # ... and relative
    other = tmp_path / "other"
    other.mkdir()
    assert V.foreign_children(real.replace(line, f"{line} {other}"), wd) == \
        [("sky130_fd_sc_hd__inv_1", str(other))]
    assert V.foreign_children(real.replace(line, f"{line} {wd / 'sub'}"), wd)   # a folder below it
    assert V.foreign_children(real.replace(line, f"{line} .."), wd)             # and above it


def _fake_magic(monkeypatch, wrapper, n, skip=()):
    """magic.run as drc_and_extract uses it: the recorded wrapper, DRC lines,
    extraction and GDS of a real run written where Magic writes them (less
    the outputs named in `skip`)."""
    def run(script, cwd, tag="magic", timeout=600):
        cwd = Path(cwd)
        top = next(ln.split()[1] for ln in script.splitlines() if ln.startswith("save "))
        if "wrapper" not in skip:
            (cwd / f"{top}.mag").write_text(wrapper)
        for ln in script.splitlines():
            if ln.startswith("ext2spice -o ") and "spice" not in skip:
                shutil.copy(FIX / "inv_1.lvs.spice", ln.split()[-1])
            if ln.startswith("gds write ") and "gds" not in skip:
                Path(ln.split()[-1]).write_bytes(b"")
        return "" if "count" in skip else drc_log(n)
    monkeypatch.setattr(magic, "run", run)


def test_drc_and_extract_refuses_a_run_that_read_another_cell(monkeypatch, tmp_path):
    wd = tmp_path / "w"
    _fake_magic(monkeypatch, (FIX / "wrapper_copies.mag").read_text(), 1)
    n, why, sp = V.drc_and_extract(HD_INV, FIX / "fustr_hd__tap.mag", wd)
    assert n == 1 and why and sp.exists()
    _fake_magic(monkeypatch, (FIX / "wrapper_kit_cell.mag").read_text(), 0)
    with pytest.raises(V.VerifyError, match=r"Magic read sky130_fd_sc_hd__inv_1 from \$PDKPATH"):
        V.drc_and_extract(HD_INV, FIX / "fustr_hd__tap.mag", wd)


def test_drc_and_extract_needs_every_output_of_its_run(monkeypatch, tmp_path):
    """A Magic run that left out the wrapper, the DRC count, the extraction
    or the GDS is a fault, never a clean result."""
    real = (FIX / "wrapper_copies.mag").read_text()
    _fake_magic(monkeypatch, real, 0)
    assert V.drc_and_extract(HD_INV, FIX / "fustr_hd__tap.mag", tmp_path / "w")[0] == 0
    for what, msg in (("wrapper", "no wrapper"), ("count", "gave no count"), ("spice", "no extraction"),
                      ("gds", "no GDS")):
        _fake_magic(monkeypatch, real, 0, skip=(what,))
        with pytest.raises(V.VerifyError, match=msg):
            V.drc_and_extract(HD_INV, FIX / "fustr_hd__tap.mag", tmp_path / "w")


# ---------------------------------------------------------------- device-free cells: pins

def test_device_free_cells_compare_their_pins(monkeypatch, tmp_path):
    tap = FIX / "tapvpwrvgnd_1.lvs.spice"                # recorded: no devices, pins VGND VPWR
    name = "sky130_fd_sc_hd__tapvpwrvgnd_1"
    monkeypatch.setattr(signoff, "netgen_lvs", lambda *a, **k: pytest.fail("netgen run on a device-free cell"))
    ok, msg = V.lvs(tap, name, tap, name, tmp_path)
    assert ok and msg == "ports match (no devices)"
    head = f".subckt {name} VGND VPWR\n"
    for pins in ("VGND VPB",                 # one pin differs
                 "VGND VPWR VNB",            # one pin more
                 "VPWR"):                    # one pin less
        lay = tmp_path / "lay.spice"
        lay.write_text(tap.read_text().replace(head, f".subckt {name} {pins}\n"))
        assert lay.read_text() != tap.read_text()
        ok, msg = V.lvs(lay, name, tap, name, tmp_path)
        assert not ok and msg.startswith("ports differ"), pins
    assert signoff.ports_verdict(["VGND", "VPWR"], ["VPWR", "VGND"])[0]               # order is no difference
    assert not signoff.ports_verdict(["VGND", "VPWR"], ["VGND", "VPB"])[0]


def test_a_cell_with_devices_goes_to_netgen(monkeypatch, tmp_path):
    """Only when neither netlist has a device are pins enough: the recorded
    inv_1 (two devices) against itself or against a device-free cell is netgen's."""
    inv, tap = FIX / "inv_1.lvs.spice", FIX / "tapvpwrvgnd_1.lvs.spice"
    calls = []
    monkeypatch.setattr(signoff, "netgen_lvs", lambda *a, **k: calls.append(a) or (False, "netgen: mismatch"))
    assert not V.device_free(inv, "sky130_fd_sc_hd__inv_1") and V.device_free(tap, "sky130_fd_sc_hd__tapvpwrvgnd_1")
    assert V.lvs(inv, "sky130_fd_sc_hd__inv_1", inv, "sky130_fd_sc_hd__inv_1", tmp_path) == (False, "netgen: mismatch")
    assert V.lvs(tap, "sky130_fd_sc_hd__tapvpwrvgnd_1", inv, "sky130_fd_sc_hd__inv_1", tmp_path)[0] is False
    assert V.lvs(inv, "sky130_fd_sc_hd__inv_1", tap, "sky130_fd_sc_hd__tapvpwrvgnd_1", tmp_path)[0] is False
    assert len(calls) == 3


# ---------------------------------------------------------------- width: whole sites

@pytest.mark.parametrize("row", ["hd272", "hd238"])
def test_written_width_is_a_whole_number_of_sites(row):
    site = template(row)["site"]["width"]
    pitch = U(site)
    assert pitch * GRID == pytest.approx(site)
    for n in (1, 3, 8):
        assert width_error(n * pitch, GRID, site) == ""
        assert "not a whole number" in width_error(n * pitch + 1, GRID, site)   # one grid step wider
        assert "not a whole number" in width_error(n * pitch - 1, GRID, site)   # one grid step narrower


def test_a_cell_one_grid_step_off_the_sites_is_failed(tmp_path, planted):
    """retarget_file of a scratch copy with tests/planted/widen_one_step.yaml
    (hd_inv written one grid step wider), run in a subprocess, fails the
    cell by its width; the real code writes it whole sites wide.  No tool
    runs (verify=False, as before the patch)."""
    ok = retarget_file(HD_INV, tmp_path / "a", rt=RT, dst_row="hd238", verify=False)
    assert ok.outcome == "unverified" and not ok.errors and Path(ok.out).parent == (tmp_path / "a").resolve()
    bad = planted.retarget_file("widen_one_step", tmp_path / "p", HD_INV, tmp_path / "b", dst_row="hd238",
                                verify=False)
    assert bad.outcome == "failed" and not bad.fitted and "not a whole number" in bad.reason, bad.reason
    assert Path(bad.out).parent.name == "failed" and not (tmp_path / "b" / Path(bad.out).name).exists()


# ---------------------------------------------------------------- verification -> outcome

def _verify_fake(monkeypatch, n=0, lvs=(True, "Circuits match uniquely."), hint=(), deck=None):
    """verify.verify and verify.deck with recorded Magic counts and given
    LVS, hint and deck results (what the tools would have said)."""
    cnt, why = magic.parse_drc(drc_log(n))

    def verify(out, row, ref, wd, tapdir, rt=None):
        return {"drc": cnt, "drc_why": why, "lvs_ok": lvs[0], "lvs": lvs[1], "hint": list(hint),
                "deck_gds": str(Path(wd) / "contexts.gds"), "deck_tag": "t", "ok": None}
    monkeypatch.setattr(V, "verify", verify)
    monkeypatch.setattr(V, "deck", lambda items, work, threads=None, log=None:
                        {k: dict(deck or CLEAN) for k in items})


REF = {"drc": 0, "drc_why": [], "netlist": None, "name": "src"}


def _outcome(tmp_path, tag):
    r = retarget_file(HD_INV, tmp_path / tag, rt=RT, dst_row="hd238", ref=REF, workdir=tmp_path / tag / "v",
                      tapdir=tmp_path / "taps")
    assert r.outcome in ("fitted", "failed")
    if r.outcome == "failed":                       # never where a good cell is taken from
        assert Path(r.out).parent.name == "failed" and not (tmp_path / tag / Path(r.out).name).exists()
    else:
        assert Path(r.out).parent == (tmp_path / tag).resolve() and Path(r.out).exists()
    return r


def test_magic_drc_0_fits_1_fails(monkeypatch, tmp_path):
    _verify_fake(monkeypatch, n=0)
    r = _outcome(tmp_path, "ok")
    assert r.outcome == "fitted" and r.fitted and r.errors == []
    _verify_fake(monkeypatch, n=1)
    r = _outcome(tmp_path, "bad")
    assert r.outcome == "failed" and not r.fitted and r.reason.startswith("Magic drc(full) 1: ")
    assert "li.6" in r.reason
    v = {"drc": 0, "drc_why": [], "lvs_ok": True, "lvs": "match", "hint": []}
    assert verify_errors(v) == []
    assert verify_errors(dict(v, drc=1, drc_why=["1 x li.6"])) == ["Magic drc(full) 1: 1 x li.6"]


def test_lvs_match_fits_mismatch_fails(monkeypatch, tmp_path):
    _verify_fake(monkeypatch, lvs=(True, "Circuits match uniquely."))
    assert _outcome(tmp_path, "ok").outcome == "fitted"
    _verify_fake(monkeypatch, lvs=(False, "pins differ: ['VGND'] vs source ['VGND', 'VPWR']"))
    r = _outcome(tmp_path, "bad")
    assert r.outcome == "failed" and "LVS against the source: pins differ" in r.reason


def test_an_hvtp4_hit_makes_the_cell_failed(monkeypatch, tmp_path):
    hit = checks.hint_spacing(_hv_cell("above", 0.355), RT)
    assert len(hit) == 1
    _verify_fake(monkeypatch, hint=checks.hint_spacing(_hv_cell("above", 0.36), RT))
    assert _outcome(tmp_path, "ok").outcome == "fitted"
    _verify_fake(monkeypatch, hint=hit)
    r = _outcome(tmp_path, "bad")
    assert r.outcome == "failed" and "hvtp.4: gate" in r.reason and "0.355 um from mask hint HVTP" in r.reason


@pytest.mark.parametrize("ctx", ["alone", "tap", "abut"])
def test_klayout_deck_0_fits_1_fails(monkeypatch, tmp_path, ctx):
    _verify_fake(monkeypatch, deck=CLEAN)
    r = _outcome(tmp_path, "ok")
    assert r.outcome == "fitted" and r.verify["deck_n"] == 0
    one = dict(CLEAN, **{ctx: {"psdm.1": 1}})
    _verify_fake(monkeypatch, deck=one)
    r = _outcome(tmp_path, "bad")
    assert r.outcome == "failed" and r.verify["deck_n"] == 1
    assert r.reason.startswith(f"KLayout deck (sky130A_mr.drc) 1: {ctx}: psdm.1 x 1")
    assert deck_errors(CLEAN) == [] and len(deck_errors(one)) == 1


def test_the_batched_deck_settles_an_unverified_result(monkeypatch, tmp_path):
    """deck=False leaves a result 'unverified' (never fitted) till the batch's
    deck has spoken; then the deck's 0 / 1 decides."""
    _verify_fake(monkeypatch)
    rs = [retarget_file(HD_INV, tmp_path / t, rt=RT, dst_row="hd238", ref=REF, workdir=tmp_path / t / "v",
                        tapdir=tmp_path / "taps", deck=False) for t in ("a", "b")]
    assert [r.outcome for r in rs] == ["unverified"] * 2 and not any(r.fitted for r in rs)
    monkeypatch.setattr(V, "deck", lambda items, work, threads=None, log=None:
                        {k: dict(CLEAN, tap={"nsdm.1": 1}) if k == ("result", 1) else dict(CLEAN) for k in items})
    deck_results(rs, tmp_path / "deck")
    assert [r.outcome for r in rs] == ["fitted", "failed"]


# ---------------------------------------------------------------- the deck: every marker counts

def test_a_deck_marker_in_no_cell_is_a_fault(tmp_path):
    g = str((tmp_path / "c.gds").resolve())
    items = {"k": (g, "t")}
    counts = {"t__alone": {}, "t__tap": {"m1.2": 1}, "t__abut": {}}
    assert V.deck_counts(dict(counts, **{kdrc.UNPLACED: {}}), items) == \
        {"k": {"alone": {}, "tap": {"m1.2": 1}, "abut": {}}}
    with pytest.raises(V.VerifyError, match="1 marker"):
        V.deck_counts(dict(counts, **{kdrc.UNPLACED: {"m1.2": 1}}), items)
    with pytest.raises(V.VerifyError, match="no result for t__abut"):
        V.deck_counts({"t__alone": {}, "t__tap": {}}, items)
    assert V.deck_counts({f"{g}::t__alone": {"x": 2}, "t__tap": {}, "t__abut": {}}, items)["k"]["alone"] == {"x": 2}


# ---------------------------------------------------------------- hvtp.4

def _hv_cell(where, d_um, dy_um=None):
    """A 4.6 x 2.38 um cell with one pfet_01v8 gate (0.15 x 0.42 um) in the
    middle and HVTP d_um from it: a mask-hint rectangle above / below / left /
    right of it, diagonal (d_um in x, dy_um in y), a neighbour's band at the
    left / right edge, the row above (top edge), or the HVTP Magic grows
    around a pfet_01v8_hvt gate.  A far hint rectangle is always there (a
    cell with an HVTP hint meets its neighbours' bands)."""
    W, H = U(4.6), U(2.38)
    x1, y1 = U(2.2), U(0.9)
    g = [x1, y1, x1 + U(0.15), y1 + U(0.42)]
    d = U(d_um)
    shapes = [model.Shape("pmos", list(g), 0)]
    hints = [[0, U(2.25), U(0.5), H]]                     # far from everything
    if where == "above":
        hints.append([U(1.0), g[3] + d, U(3.6), g[3] + d + U(0.4)])
    elif where == "below":
        hints.append([U(1.0), g[1] - d - U(0.4), U(3.6), g[1] - d])
    elif where == "left":
        hints.append([g[0] - d - U(0.4), U(0.5), g[0] - d, U(1.9)])
    elif where == "right":
        hints.append([g[2] + d, U(0.5), g[2] + d + U(0.4), U(1.9)])
    elif where == "diagonal":
        dy = U(dy_um)
        hints.append([g[2] + d, g[3] + dy, g[2] + d + U(0.4), g[3] + dy + U(0.4)])
    elif where == "left edge":
        g = [d, y1, d + U(0.15), y1 + U(0.42)]
    elif where == "right edge":
        g = [W - d - U(0.15), y1, W - d, y1 + U(0.42)]
    elif where == "top edge":
        g = [x1, H - d - U(0.42), x1 + U(0.15), H - d]
    elif where == "hvt gate":                           # HVTP grown around it by the table's `grow`
        e = g[2] + d + U(0.18)
        shapes.append(model.Shape("pmoshvt", [e, y1, e + U(0.15), y1 + U(0.42)], 1))
    shapes[0].b = list(g)
    return model.CellGeom("t", "t.mag", shapes, [], W, H, {"HVTP": hints}, [], (1, 2))


SIDES = ["above", "below", "left", "right", "left edge", "right edge", "top edge", "hvt gate"]


@pytest.mark.parametrize("where", SIDES)
def test_hvtp4_036_passes_0355_fails(where):
    """hvtp.4 (kit: 0.36 um from HVTP to a pfet_01v8 gate) on each side."""
    assert checks.hint_spacing(_hv_cell(where, 0.36), RT) == []
    bad = checks.hint_spacing(_hv_cell(where, 0.355), RT)
    assert len(bad) == 1 and bad[0][0] == "hvtp.4" and bad[0][3] == pytest.approx(0.355)


def test_hvtp4_is_euclidean():
    # 0.255 um in x and in y: 0.3606 um apart (passes); 0.25 and 0.255: 0.3571 um (fails)
    assert checks.hint_spacing(_hv_cell("diagonal", 0.255, 0.255), RT) == []
    bad = checks.hint_spacing(_hv_cell("diagonal", 0.25, 0.255), RT)
    assert len(bad) == 1 and bad[0][3] == pytest.approx(0.357, abs=1e-3)


def test_hvtp4_limit_comes_from_the_rule_table():
    """The 0.36 is the rule table's (rules/sky130.yaml hint_cuts, hvtp.4),
    not the code's: the same cell measured against a table with another
    value gives that table's verdict."""
    d = yaml.safe_load(rules.DEFAULT.read_text())
    (hc,) = [h for h in d["hint_cuts"] if h["rule"] == "hvtp.4"]
    assert hc["space"] == 0.36 and hc["hint"] == "HVTP"
    wider = dataclasses.replace(RT, hint_cuts=[dict(h, space=U(0.365)) for h in RT.hint_cuts])
    assert checks.hint_spacing(_hv_cell("above", 0.36), wider)
    assert checks.hint_spacing(_hv_cell("above", 0.365), wider) == []


def test_verify_checks_hvtp4_on_the_written_cell(monkeypatch, tmp_path):
    """The verification reads the .mag it checks (Magic, the deck's input and
    LVS stand in with recorded results) and finds the hvtp.4 hit in it."""
    monkeypatch.setattr(V, "ensure_tap", lambda row, d: FIX / "fustr_hd__tap.mag")
    monkeypatch.setattr(V, "drc_and_extract", lambda mag, tap, wd, extract=True:
                        (*magic.parse_drc(drc_log(0)), FIX / "inv_1.lvs.spice"))
    monkeypatch.setattr(V, "contexts", lambda *a, **k: tmp_path / "ctx.gds")
    monkeypatch.setattr(V, "lvs", lambda *a, **k: (True, "Circuits match uniquely."))
    for d_um, n in ((0.36, 0), (0.355, 1)):
        c = _hv_cell("above", d_um)
        c.name = "t"
        out = tmp_path / f"t{n}.mag"
        model.write(c, out)
        v = V.verify(out, "hd238", REF, tmp_path / "w", tmp_path / "taps", RT)
        assert len(v["hint"]) == n and v["ok"] == (n == 0)


# ---------------------------------------------------------------- rule values on the grid

def test_rule_value_on_the_grid_half_a_step_off_fails(tmp_path):
    assert rules._units(0.17, GRID, "w") == 34
    assert rules._units(0.0, GRID, "w") == 0
    for off in (0.17 + GRID / 2, 0.17 - GRID / 2):
        with pytest.raises(rules.RuleError, match="off the 0.005 um grid"):
            rules._units(off, GRID, "w")
    # through the table: li.3 at 0.17 loads, at 0.1725 names the file, line and rule
    text = rules.DEFAULT.read_text()
    d = yaml.safe_load(text)
    ok = tmp_path / "ok.yaml"
    ok.write_text(yaml.safe_dump(d, sort_keys=False))
    assert rules.load(ok).grid == GRID
    (sp,) = [e for e in d["spacing"] if e.get("rule") == "li.3"]
    sp["value"] = 0.1725
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(d, sort_keys=False))
    with pytest.raises(rules.RuleError, match=r"bad\.yaml:\d+: .*value 0.1725 is off the 0.005 um grid"):
        rules.load(bad)


# ---------------------------------------------------------------- unfit: the chain and the row

def _chain(top_at, need, upper=False):
    """Two shape edges joined by a rule of `need` units; the upper one fixed
    at top_at (or only bounded by it)."""
    g = Graph(axis="y", scale=GRID)
    a, b = g.node("bottom", 0), g.node("top", 10)
    g.fix(a, 0, "rail")
    if upper:
        g.upper.append((b, top_at, "band"))
    else:
        g.fix(b, top_at, "row height")
    g.arc(a, b, need, "li.1")
    return g


@pytest.mark.parametrize("upper", [False, True])
def test_a_chain_that_fits_exactly_fits_one_step_more_is_unfit(upper):
    pos = _chain(100, 100, upper).solve()
    assert pos[1] - pos[0] >= 100 and pos[1] <= 100
    with pytest.raises(Infeasible) as e:
        _chain(100, 101, upper).solve()
    assert e.value.excess == 1 and "li.1" in str(e.value)


# ---------------------------------------------------------------- refused

def _mag(tmp_path, name, bbox, types=("locali",), extra=""):
    body = "".join(f"<< {t} >>\nrect 10 10 50 50\n" for t in types)
    p = tmp_path / f"{name}.mag"
    p.write_text(f"magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n{body}{extra}<< properties >>\n"
                 f"string FIXED_BBOX {bbox}\n<< end >>\n")
    return p


def test_a_cell_not_on_a_row_height_is_refused(tmp_path):
    for row in ("hd272", "hd238"):
        h = U(template(row)["site"]["height"])
        assert source_row(model.read(_mag(tmp_path, "a", f"0 0 92 {h}"), RT.known_types())) == row
        for hh in (h + 1, h - 1):
            with pytest.raises(model.Refused, match="is not the height of a row we know"):
                source_row(model.read(_mag(tmp_path, "b", f"0 0 92 {hh}"), RT.known_types()))


def test_the_outline_must_start_at_0_0(tmp_path):
    assert model.read(_mag(tmp_path, "a", "0 0 92 544"), RT.known_types()).W == 92
    for bb in ("0 1 92 544", "1 0 92 544", "-1 0 92 544"):
        with pytest.raises(model.Refused, match="FIXED_BBOX must start at 0 0"):
            model.read(_mag(tmp_path, "b", bb), RT.known_types())


def test_a_type_without_rules_or_a_missing_subcell_is_refused(tmp_path):
    assert "metal1" in RT.known_types() and "metal4" not in RT.known_types()
    assert magio.tech_types().canon("metal4") == "metal4"
    model.read(_mag(tmp_path, "a", "0 0 92 544", types=("locali", "metal1")), RT.known_types())
    with pytest.raises(model.Refused, match=r"b\.mag:7: type 'metal4' has no rules"):
        model.read(_mag(tmp_path, "b", "0 0 92 544", types=("locali", "metal4")), RT.known_types())
    _mag(tmp_path, "sub", "0 0 92 544")
    use = "use sub sub_0\ntimestamp 1\ntransform 1 0 0 0 1 0\nbox 0 0 92 544\n"
    c = model.read(_mag(tmp_path, "c", "0 0 92 544", extra=use), RT.known_types())
    assert len([s for s in c.shapes if s.t == "locali"]) == 2
    with pytest.raises(model.Refused, match="subcell use 'nosuch'"):
        model.read(_mag(tmp_path, "d", "0 0 92 544", extra=use.replace("sub sub_0", "nosuch nosuch_0")),
                   RT.known_types())


# ---------------------------------------------------------------- contexts: the tap's row

def test_a_cell_off_its_taps_height_is_a_fault(tmp_path):
    import klayout.db as kdb

    def cell(name, w, h):
        ly = kdb.Layout()
        ly.dbu = 0.001
        c = ly.create_cell(name)
        c.shapes(ly.layer(67, 20)).insert(kdb.Box(0, 0, w * 5, h * 5))
        ly.write(str(tmp_path / f"{name}.gds"))
        (tmp_path / f"{name}.mag").write_text(f"magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n"
                                              f"<< properties >>\nstring FIXED_BBOX 0 0 {w} {h}\n<< end >>\n")
        return tmp_path / f"{name}.mag"
    tap = cell("tap", 92, 476)
    ok = cell("ok", 276, 476)
    out = V.contexts(tmp_path / "ok.gds", ok, tap, tmp_path / "ctx_ok.gds", "v_ok")
    ly = kdb.Layout()
    ly.read(str(out))
    assert sorted(c.name for c in ly.top_cells()) == ["v_ok__abut", "v_ok__alone", "v_ok__tap"]
    for h in (477, 475):
        bad = cell(f"bad{h}", 276, h)
        with pytest.raises(V.VerifyError, match="its row's tap"):
            V.contexts(tmp_path / f"bad{h}.gds", bad, tap, tmp_path / f"ctx_{h}.gds", f"v_{h}")


# ---------------------------------------------------------------- the command's exit status

def test_exit_status_0_only_when_every_cell_is_fitted():
    fitted = Result("a", "a", True, outcome="fitted")
    assert cli.exit_status([fitted, fitted]) == cli.ALL_FITTED == 0
    for o in ("failed", "unfit", "refused", "unverified"):
        assert cli.exit_status([fitted, Result("b", "b", False, outcome=o)]) == cli.NOT_ALL_FITTED == 1
    assert cli.exit_status([fitted], [("error", "x.mag: bad")]) == cli.BAD_INPUT == 2


def test_the_command_exits_by_the_verification(monkeypatch, tmp_path, capsys):
    """`fustr retarget` on a cell: Magic, LVS and the deck stand in with
    recorded counts; DRC 0 exits 0, DRC 1 exits 1 with the cell in failed/."""
    monkeypatch.setattr(V, "source_reference", lambda *a, **k: dict(REF))
    for n, rc in ((0, 0), (1, 1)):
        _verify_fake(monkeypatch, n=n)
        out = tmp_path / f"o{n}"
        assert cli.main([str(HD_INV), "--to-row", "hd238", "--out", str(out), "-j", "1"]) == rc
        assert (out / "hd_inv.mag").exists() == (rc == 0) and (out / "failed" / "hd_inv.mag").exists() == (rc == 1)
    capsys.readouterr()


# ---------------------------------------------------------------- kit corpus gate and exit

def _res(outcome, drc=0, deck=None, lvs=True, hint=()):
    deck = deck or CLEAN
    return Result("x", "x", outcome == "fitted", outcome=outcome, reason="r", out="x.mag", dst_w=1.38,
                  src_area=3.7536, dst_area=3.2844,
                  verify={"drc": drc, "lvs_ok": lvs, "lvs": "match" if lvs else "mismatch", "deck": deck,
                          "deck_n": sum(sum(c.values()) for c in deck.values()), "hint": list(hint)})


HIT = [("hvtp.4", [1.0, 1.0, 1.15, 1.42], "mask hint HVTP", 0.355)]


@pytest.mark.parametrize("row", corpus.ROWS)
def test_corpus_fitted_must_be_clean(row):
    """A result called fitted: Magic DRC 0 / 1, KLayout 0 / 1 (in each
    context), LVS match / mismatch, hvtp.4 none / one hit."""
    def gate(x):
        rec = {"cell": "a", "src_drc": 0, "hd272": _res("fitted")}
        rec[row] = x
        return corpus.gate([rec])
    assert gate(_res("fitted")) == []
    assert gate(_res("fitted", drc=1))
    for ctx in ("alone", "tap", "abut"):
        assert gate(_res("fitted", deck=dict(CLEAN, **{ctx: {"psdm.1": 1}})))
    assert gate(_res("fitted", lvs=False))
    assert gate(_res("fitted", hint=HIT))
    assert corpus.fitted_unclean(_res("fitted")) == ""


def test_corpus_source_dirty_identity_no_worse_not_one_more():
    inside = {"alone": {"npc.2": 2}, "tap": {"npc.2": 2}, "abut": {"npc.2": 24}}

    def gate(x, src_drc=1, src_deck=inside):
        return corpus.gate([{"cell": "c", "src_drc": src_drc, "src_deck": src_deck, "hd272": x}])
    assert gate(_res("failed", drc=1, deck=inside)) == []                     # equal: no worse
    assert gate(_res("failed", drc=0, deck=inside)) == []                     # better
    assert gate(_res("failed", drc=2, deck=inside))                           # Magic: one more
    for ctx in ("alone", "tap", "abut"):                                      # the deck: one more
        more = {k: dict(v) for k, v in inside.items()}
        more[ctx]["npc.2"] += 1
        assert gate(_res("failed", drc=1, deck=more)), ctx
    # a rule at a joint (tap, abut) that the cell does not break inside, the counts no higher
    joint = dict(inside, tap={"npc.2": 1, "psdm.1": 1}, abut={"npc.2": 23, "psdm.1": 1})
    assert gate(_res("failed", drc=1, deck=joint))
    assert gate(_res("failed", drc=1, deck=inside, lvs=False))
    assert gate(_res("failed", drc=1, deck=inside, hint=HIT))
    assert gate(_res("failed", drc=0, deck=inside), src_drc=0, src_deck=CLEAN)     # a clean source
    assert gate(_res("unfit"))
    # Magic alone: the source 1, the result 1 / 2
    assert gate(_res("failed", drc=1), src_deck=CLEAN) == []
    assert gate(_res("failed", drc=2), src_deck=CLEAN)


def test_corpus_crash_unverified_and_refused():
    ok = _res("fitted")
    assert corpus.gate([{"cell": "b", "src_drc": 0, "hd272": ok}]) == []
    assert corpus.gate([{"cell": "b", "src_drc": 0, "hd272": ok, "crash": "x: boom"}])
    assert corpus.gate([{"cell": "b", "error": "bad input: x"}])
    assert corpus.gate([{"cell": "d", "src_drc": 0, "hd272": ok, "hd238": _res("unverified")}])
    refused = Result("c", "c", False, outcome="refused", reason="x.mag:3: ...")
    assert corpus.gate([{"cell": "c", "hd272": refused}]) == []
    assert corpus.gate([{"cell": "c", "hd272": refused}], strict=True)


def test_corpus_exit_0_with_no_bad_result_1_with_one():
    assert corpus.exit_status([]) == 0
    assert corpus.exit_status([("a", "identity failed")]) == 1


def test_make_corpus_ci_exit(monkeypatch, tmp_path, capsys):
    """`make corpus-ci` (corpus.main with --cells-from) end to end, the tools
    standing in with finished records: all clean exits 0, one identity
    result one Magic error worse than its source exits 1."""
    recs = {}
    monkeypatch.setattr(corpus, "select", lambda f=None: [Path(f"/kit/{c}.mag") for c in recs])
    monkeypatch.setattr(corpus, "kit_dir", lambda: Path("/kit"))
    monkeypatch.setattr(corpus, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(corpus, "one", lambda src, out: recs[Path(src).stem])
    monkeypatch.setattr(corpus, "deck_chunk", lambda *a, **k: None)
    monkeypatch.setattr(V, "ensure_tap", lambda row, d: None)
    names = tmp_path / "cells.txt"
    names.write_text("a\nb\n")

    def rec(cell, x272, src_drc=0):
        return {"cell": cell, "src_drc": src_drc, "src_drc_why": [], "src_sites": 3, "src_lvs": "match",
                "src_deck": CLEAN, "src_deck_n": 0, "src_deck_alone": 0, "seconds": 0.1,
                "hd272": x272, "hd238": _res("fitted")}

    def run():
        return corpus.main(["--cells-from", str(names), "--report", str(tmp_path / "r.md"),
                            "--out", str(tmp_path / "out"), "-j", "1"])
    recs.update(a=rec("a", _res("fitted")), b=rec("b", _res("failed", drc=1), src_drc=1))
    assert run() == 0 and "[corpus] PASS" in capsys.readouterr().out
    recs.update(b=rec("b", _res("failed", drc=2), src_drc=1))
    assert run() == 1 and "[corpus] FAIL: 1 results" in capsys.readouterr().out


# ---------------------------------------------------------------- clock goal

SRC = {"c_rise": 1.90e-15, "c_fall": 1.85e-15, "e_cycle": 6.5e-15, "e_drive": 6.1e-15, "e_dd": 0.4e-15}


@pytest.mark.parametrize("fig", clock.FIGURES)
def test_clock_goal_equal_passes_one_percent_over_fails(fig):
    """CLK pin capacitance (rising and falling) and clock energy per cycle of
    the retargeted cell <= its source's, each on its own."""
    assert set(clock.FIGURES) == {"c_rise", "c_fall", "e_cycle"}
    assert clock.compare(SRC, dict(SRC)) == []
    over = dict(SRC, **{fig: SRC[fig] * 1.01})
    assert clock.compare(SRC, over) == [(fig, SRC[fig], over[fig])]
    assert clock.goal_failure({"src": SRC, "dst": dict(SRC), "error": None}) == ""
    assert clock.goal_failure({"src": SRC, "dst": over, "error": None}) == f"EXCEEDS {fig}"
    under = dict(SRC, **{fig: SRC[fig] * 0.99})
    assert clock.goal_failure({"src": SRC, "dst": under, "error": None}) == ""


def test_clock_goal_report_and_exit(tmp_path):
    """The stage's verdict (flow.py takes the list of `markdown`) and the
    command's exit: equal passes, 1 % over or a failed bench fails."""
    res = {"a": {"src": SRC, "dst": dict(SRC), "error": None}}
    md, bad = clock.markdown(res, "hd238", "hd272", ["a"], [])
    assert bad == [] and "| pass |" in md and clock.exit_status(res) == 0
    for fig in clock.FIGURES:
        res["b"] = {"src": SRC, "dst": dict(SRC, **{fig: SRC[fig] * 1.01}), "error": None}
        md, bad = clock.markdown(res, "hd238", "hd272", ["a", "b"], [])
        assert bad == ["b"] and f"EXCEEDS {fig}" in md and clock.exit_status(res) == 1
    res["b"] = {"src": None, "dst": None, "error": "ngspice gave no q_rise"}
    md, bad = clock.markdown(res, "hd238", "hd272", ["a", "b"], [])
    assert bad == ["b"] and "BENCH FAILED" in md and clock.exit_status(res) == 1
    md, bad = clock.markdown({}, "hd238", "hd272", ["a"], [])
    assert bad == ["a"] and "not run" in md


# ---------------------------------------------------------------- unchanged is never failed (issue 21)

def _errs(unchanged, errors=("Magic drc(full) 1: 1 x li.3",), out=None):
    return Result("c", "c", False, outcome="unverified", errors=list(errors), unchanged=unchanged,
                  out=str(out) if out else "", source=V.CONTEXT_DIRTY)


def test_an_unchanged_cell_with_errors_is_unchanged_a_changed_one_failed(tmp_path):
    """Errors on a cell geometry-identical to its source: `unchanged` (the
    source's own, the .mag in unchanged/); the same errors on a cell that
    differs (or was not compared): `failed`; no error: fitted either way."""
    from fustr.retarget import _final
    for unchanged, want, folder in ((True, "unchanged", "unchanged"), (False, "failed", "failed"),
                                    (None, "failed", "failed")):
        d = tmp_path / str(unchanged)
        d.mkdir()
        (d / "c.mag").write_text("magic\n")
        r = _final(_errs(unchanged, out=d / "c.mag"))
        assert r.outcome == want and not r.fitted
        assert Path(r.out) == d / folder / "c.mag" and not (d / "c.mag").exists()
        if want == "unchanged":
            assert r.reason.startswith("geometry-identical to its source: the source's own errors")
            assert V.CONTEXT_DIRTY in r.reason and "li.3" in r.reason
        else:
            assert r.reason == "Magic drc(full) 1: 1 x li.3"
    for unchanged in (True, False, None):
        r = _final(_errs(unchanged, errors=()))
        assert r.outcome == "unverified" and r.fitted          # settled by the caller: nothing against it


def _gds_box(path, cell, box):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    c.shapes(ly.layer(67, 20)).insert(kdb.Box(*box))
    ly.write(str(path))
    return str(path)


def test_verify_result_compares_the_written_cell_with_its_source(monkeypatch, tmp_path):
    """verify_result records Result.unchanged from the two GDS files the
    verification wrote (recorded here): the same li1 box is unchanged, one
    5 nm wider is not; either file missing: not compared (None)."""
    from fustr.retarget import verify_result
    src = _gds_box(tmp_path / "src.gds", "hd_inv", (0, 0, 1000, 170))
    cases = {"same": (0, 0, 1000, 170), "wider": (0, 0, 1005, 170)}
    def written(tag):            # a written cell of its own (the outcome moves it)
        (tmp_path / tag).mkdir()
        shutil.copy(HD_INV, tmp_path / tag / "hd_inv.mag")
        return str(tmp_path / tag / "hd_inv.mag")
    for tag, box in cases.items():
        dst = _gds_box(tmp_path / f"{tag}.gds", "hd_inv", box)
        _verify_fake(monkeypatch, n=1)
        real = V.verify
        monkeypatch.setattr(V, "verify", lambda *a, **k: dict(real(*a, **k), gds=dst))
        r = Result("hd_inv", "hd_inv", False, outcome="unverified", out=written(tag), src=str(HD_INV),
                   src_row="hd272", dst_row="hd272")
        verify_result(r, RT, tmp_path / tag / "v", tmp_path / "taps", ref=dict(REF, gds=src, name="hd_inv"))
        assert r.unchanged is (tag == "same")
        assert r.verify["xor"]["layers"] == ({} if tag == "same" else {"LI 67/20": pytest.approx(0.005 * 0.17)})
        assert r.outcome == ("unchanged" if tag == "same" else "failed")
    r = Result("hd_inv", "hd_inv", False, outcome="unverified", out=written("none"), src=str(HD_INV),
               src_row="hd272", dst_row="hd272")
    verify_result(r, RT, tmp_path / "none" / "v", tmp_path / "taps", ref=dict(REF, gds=str(tmp_path / "no.gds")))
    assert r.unchanged is None and r.outcome == "failed"
    assert HD_INV.exists()


# ---------------------------------------------------------------- the source's own context

JOINTS = [0.46, 1.84]                   # tap | cell 1.38 um | tap
AT_JOINT = {"alone": {}, "tap": {"li.3": 4}, "abut": {"li.3": 12}}


def test_source_context_clean_dirty_or_the_joint():
    sc = V.source_context
    assert sc(0, [], JOINTS, CLEAN) == "clean"
    assert sc(0, [], JOINTS, None) == ""                              # the deck did not run: not judged
    assert sc(1, [[0.46, 2.57, 0.485, 2.635]], JOINTS, CLEAN) == V.CONTEXT_DIRTY   # Magic, at the joint
    assert sc(1, [[0.29, 2.4, 0.315, 2.635]], JOINTS, CLEAN) == V.CONTEXT_DIRTY    # ... in the tap
    assert sc(1, [[1.815, 0.0, 1.84, 0.1]], JOINTS, CLEAN) == V.CONTEXT_DIRTY      # ... the right joint
    assert sc(0, [], JOINTS, AT_JOINT) == V.CONTEXT_DIRTY                          # the deck, at the joint
    # one grid step (0.005 um) inside the cell, on either side: the cell's own
    assert sc(1, [[0.465, 2.57, 0.49, 2.635]], JOINTS, CLEAN) == "dirty"
    assert sc(1, [[1.81, 0.0, 1.835, 0.1]], JOINTS, CLEAN) == "dirty"
    assert sc(2, [[0.46, 2.57, 0.485, 2.635], [1.0, 1.0, 1.1, 1.1]], JOINTS, CLEAN) == "dirty"
    assert sc(1, None, JOINTS, CLEAN) == "dirty"                      # Magic's errors without their boxes
    assert sc(1, [], JOINTS, CLEAN) == "dirty"
    assert sc(0, [], JOINTS, dict(AT_JOINT, alone={"li.3": 1})) == "dirty"      # the deck, inside the cell
    assert sc(0, [], JOINTS, dict(AT_JOINT, abut={"li.3": 12, "npc.2": 1})) == "dirty"   # a rule of its own
    assert sc(0, [], JOINTS, dict(CLEAN, abut={"li.3": 1})) == "dirty"
    assert sc(1, [[0.46, 2.57, 0.485, 2.635]], JOINTS, AT_JOINT) == V.CONTEXT_DIRTY


def test_the_batched_deck_judges_each_source_once(monkeypatch, tmp_path):
    """The sources' contexts join the results' deck run (once each): a
    source clean in every context is clean, one with a marker between the
    taps only (Magic 0) is dirty at the joint."""
    _verify_fake(monkeypatch)
    rs = []
    for t in ("a", "b"):
        ref = dict(REF, deck_gds=str(tmp_path / f"src_{t}.gds"), deck_tag=f"s_{t}", boxes=[], joints=JOINTS)
        rs.append(retarget_file(HD_INV, tmp_path / t, rt=RT, dst_row="hd238", ref=ref,
                                workdir=tmp_path / t / "v", tapdir=tmp_path / "taps", deck=False))
    seen = []

    def deck(items, work, threads=None, log=None):
        seen.append(sorted(k for k in items if k[0] == "source"))
        return {k: dict(CLEAN, tap={"li.3": 2}) if items[k][1] == "s_b" else dict(CLEAN) for k in items}
    monkeypatch.setattr(V, "deck", deck)
    deck_results(rs, tmp_path / "deck")
    assert seen == [[("source", 0), ("source", 1)]]
    assert [r.source for r in rs] == ["clean", V.CONTEXT_DIRTY]
    assert [r.outcome for r in rs] == ["fitted", "fitted"]          # the source's verdict is apart


# ---------------------------------------------------------------- the user's tap: its row's height

def _tap(tmp_path, h):
    p = tmp_path / f"t{h}" / "utap.mag"
    p.parent.mkdir()
    p.write_text(f"magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< properties >>\n"
                 f"string FIXED_BBOX 0 0 92 {h}\n<< end >>\n")
    return p


def test_a_tap_of_the_rows_height_passes_one_step_off_is_bad_input(monkeypatch, tmp_path, capsys):
    H = U(2.72)
    assert V.tap_height_error(_tap(tmp_path, H), "hd272") == ""
    for h in (H + 1, H - 1):
        t = _tap(tmp_path, h)
        assert str(t) in V.tap_height_error(t, "hd272") and "2.72" in V.tap_height_error(t, "hd272")
        with pytest.raises(V.TapError, match="utap.mag"):
            retarget_file(HD_INV, tmp_path / f"o{h}", rt=RT, dst_row="hd238", verify=False, tap=t)
        # the command: bad input, exit 2, the file named
        assert cli.main([str(HD_INV), "--to-row", "hd238", "--out", str(tmp_path / f"c{h}"), "-j", "1",
                         "--tap", str(t)]) == cli.BAD_INPUT
        assert "utap.mag" in capsys.readouterr().err
    r = retarget_file(HD_INV, tmp_path / "ok", rt=RT, dst_row="hd238", verify=False,
                      tap=tmp_path / f"t{H}" / "utap.mag")
    assert r.outcome == "unverified" and r.tap == str((tmp_path / f"t{H}" / "utap.mag").resolve())


# ---------------------------------------------------------------- wider than its source

def test_a_fitted_cell_one_site_wider_is_flagged_the_same_width_not(tmp_path):
    def r(dst_w, outcome="fitted"):
        return Result("c", "c", outcome == "fitted", outcome=outcome, src_w=2.76, dst_w=dst_w,
                      src_area=2.76 * 2.72, dst_area=dst_w * 2.38)
    assert not r(2.76).wider and not r(2.30).wider
    assert r(2.76 + 0.46).wider
    assert not r(3.22, "failed").wider                         # only fitted cells are flagged
    table = cli.summary([r(2.76), r(3.22)], 1.0)
    rows = table.splitlines()
    assert rows[1].split()[-1] != "wider" and rows[2].split()[-1] == "wider"
    assert "(1 wider than their source)" in rows[-1]
    assert "(0 wider than their source)" in cli.summary([r(2.76)], 1.0)


def test_corpus_report_counts_wider_and_unchanged(tmp_path):
    def rec(cell, x238):
        return {"cell": cell, "src_drc": 0, "src_drc_why": [], "src_sites": 6, "src_lvs": "match",
                "src_deck": CLEAN, "src_deck_n": 0, "src_deck_alone": 0, "seconds": 0.1,
                "hd272": _res("fitted"), "hd238": x238}
    wide = _res("fitted")
    wide.src_w, wide.dst_w = 2.76, 4.14
    same = _res("fitted")
    same.src_w, same.dst_w = 1.38, 1.38
    un = _res("unchanged")
    un.unchanged = True
    corpus.report([rec("a", wide), rec("b", same), rec("c", un)], tmp_path / "r.md", None)
    md = (tmp_path / "r.md").read_text()
    assert "| 2.38 um fitted wider than their source | 1 |" in md
    assert "| 2.38 um (hd238) unchanged | 1 |" in md and "| identity (hd272) unchanged | 0 |" in md
    rows = {ln.split(" | ")[0][2:]: ln for ln in md.splitlines() if ln.startswith("| a |") or ln.startswith("| b |")}
    assert "| wider |" in rows["a"] and "| wider |" not in rows["b"]


# ---------------------------------------------------------------- corpus: clean sources stay the same

def _id(unchanged, outcome="fitted", source="clean", xor=None, lvs=True):
    x = _res(outcome, lvs=lvs)
    x.unchanged, x.source = unchanged, source
    x.verify["xor"] = xor or {"layers": {}, "labels": []}
    return x


def test_corpus_identity_of_a_clean_source_must_be_geometry_identical():
    def gate(x):
        return corpus.gate([{"cell": "a", "src_drc": 0, "hd272": x}])
    assert gate(_id(True)) == []
    bad = gate(_id(False, xor={"layers": {"MCON 67/44": 0.0289}, "labels": []}))
    assert len(bad) == 1 and "MCON 67/44" in bad[0][1]                    # the layer named
    assert gate(_id(False, xor={"layers": {}, "labels": ["+ A LITXT 67/5 (0.385, 1.200)"]}))
    assert gate(_id(None))                                                 # not compared: not proven
    # not this gate's: a source not clean in its own context, or not judged
    for src in ("dirty", V.CONTEXT_DIRTY, ""):
        assert corpus.identity_differs({"cell": "a", "hd272": _id(False, source=src)}) == ""
    assert corpus.identity_differs({"cell": "a", "hd272": _id(False)}) != ""


def test_corpus_unchanged_identity_passes_only_for_a_source_not_clean():
    def gate(x):
        return corpus.gate([{"cell": "a", "src_drc": 0, "src_deck": CLEAN, "hd272": x}])
    dirty = _res("unchanged", drc=1)
    dirty.unchanged, dirty.source = True, V.CONTEXT_DIRTY
    assert gate(dirty) == []
    dirty.source = "dirty"
    assert gate(dirty) == []
    dirty.source = "clean"                      # the source clean, its identical copy not: never
    assert gate(dirty)
    dirty.source = ""                           # not judged: not proven
    assert gate(dirty)
    nolvs = _res("unchanged", drc=1, lvs=False)
    nolvs.unchanged, nolvs.source = True, "dirty"
    assert gate(nolvs)
    hit = _res("unchanged", drc=1, hint=HIT)
    hit.unchanged, hit.source = True, "dirty"
    assert gate(hit)
