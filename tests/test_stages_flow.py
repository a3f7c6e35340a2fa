"""Every stage verdict of the cell flow and of the retargeter is a function
under test (issue 28, items 2, 4 and 7): the verdict of `make hd272` and
`make hd238` (fustr.flow.hd272_verdict, hd238_verdict) and the exit status
(flow.main), the KLayout deck's run (fustr.kdrc.read_report, run_deck), the
kit XOR over its layers (fustr.kitxor.equal, exit_status), the row's tap
that must fit (fustr.retarget.verify.ensure_tap, user_tap), a library source
that is missing (fustr.retarget.__main__.run), a crash during verification
(verify_all), and the command line's --out and refusals.

Each term has a case just inside its limit that passes and one just outside
that fails, and missing, empty or garbled inputs that must fail.  No tool
runs here: the stages' tools are replaced by their recorded or stated
results (tests/fixtures/kdrc: a report the deck wrote), so the stage's own
code makes the decision.  The mutation list tests/mutations/stages_flow.yaml
names these tests for each decision."""
import json
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from fustr import arrays, flow, kdrc, kitxor, signoff
from fustr.retarget import Result, model, retarget_file, rules
from fustr.retarget import __main__ as cli
from fustr.retarget import read as R
from fustr.retarget import verify as V

FIX = Path(__file__).parent / "fixtures"
CLEAN_LYRDB = FIX / "kdrc" / "clean.lyrdb"
HD_INV = Path(__file__).parent / "cases" / "handdrawn" / "hd_inv.mag"      # a small hd272 inverter
RT = rules.load()


class _K:
    """A kdrc.Result of the deck: counts {unit: {rule: n}}."""
    def __init__(self, counts):
        self.counts = counts


def _xr(cell, equal_to=()):
    return kitxor.CellResult(cell, "x.gds", 1.38, 3, list(equal_to))


# ====================================================================== make hd272

CELLS = ["inv_1", "dom_or4_1", "tap"]


def _hd272(**kw):
    """The stage results of a clean hd272 run; kw replaces one of them."""
    res = [{"cell": c, "drc": 0, "lvs_ok": True, "lvs": "match"} for c in CELLS]
    counts = {"tapwrap_inv_1": {}, "tapwrap_dom_or4_1": {}, "fustr_hd__tap": {},
              "abut_all": {}, "abut_kit": {}}
    xor = {f"fustr_hd__{c}": _xr(f"fustr_hd__{c}") for c in CELLS}
    arr = {"abut_all": {"instances": 9, "drc": 0}, "abut_kit": {"instances": 9, "drc": 0}}
    d = dict(cells=list(CELLS), res=res, kres=_K(counts), xor=xor, arr=arr)
    d.update(kw)
    return d


def _v272(**kw):
    d = _hd272(**kw)
    return flow.hd272_verdict(d["cells"], d["res"], d["kres"], d["xor"], d["arr"])


def _res(cell, **kw):
    r = {"cell": cell, "drc": 0, "lvs_ok": True, "lvs": "match"}
    r.update(kw)
    return r


def _with(res, cell, **kw):
    return [_res(c, **kw) if c == cell else r for c, r in zip(CELLS, res)]


def test_hd272_clean_passes():
    assert _v272() == (True, [])


def test_hd272_one_rule_of_several_at_one_marker_fails_zero_passes():
    """The deck's rules: a cell with one marker in one rule (every other rule
    0) fails; the same with 0 passes."""
    base = _hd272()["kres"].counts
    ok, why = _v272(kres=_K(dict(base, tapwrap_dom_or4_1={"m1.2": 0, "li.3": 0})))
    assert ok and why == []
    ok, why = _v272(kres=_K(dict(base, tapwrap_dom_or4_1={"m1.2": 0, "li.3": 1, "poly.1a": 0})))
    assert not ok and why == ["dom_or4_1 (KLayout 1)"]


@pytest.mark.parametrize("case, word", [
    ("drc1", "inv_1 (Magic DRC 1)"),
    ("drc_none", "inv_1 (Magic DRC None"),
    ("lvs", "inv_1 (LVS)"),
    ("error", "inv_1 (sign-off error: Magic crashed"),
    ("no_result", "inv_1 (no sign-off result)"),
    ("kd1", "inv_1 (KLayout 1)"),
    ("kd_unchecked", "inv_1 (KLayout not run)"),
    ("no_deck", "inv_1 (KLayout not run)"),
    ("xor_equal", "inv_1 (equal to a kit cell)"),
    ("xor_not_run", "inv_1 (kit XOR not run)"),
])
def test_hd272_one_cell_term_just_outside_fails(case, word):
    """Each term of a cell's verdict one step outside (every other term
    inside): the run fails and the reason names the cell and the term."""
    d = _hd272()
    counts = dict(d["kres"].counts)
    kw = {
        "drc1": dict(res=_with(d["res"], "inv_1", drc=1)),
        "drc_none": dict(res=_with(d["res"], "inv_1", drc=None)),
        "lvs": dict(res=_with(d["res"], "inv_1", lvs_ok=False)),
        # a crashed cell (signoff.sign_off_cells's dict of a cell whose sign-off raised)
        "error": dict(res=_with(d["res"], "inv_1", error="Magic crashed", drc=0, lvs_ok=True)),
        "no_result": dict(res=[r for r in d["res"] if r["cell"] != "inv_1"]),
        "kd1": dict(kres=_K(dict(counts, tapwrap_inv_1={"m1.2": 1}))),
        "kd_unchecked": dict(kres=_K({k: v for k, v in counts.items() if k != "tapwrap_inv_1"})),
        "no_deck": dict(kres=None),
        "xor_equal": dict(xor=dict(d["xor"], fustr_hd__inv_1=_xr("fustr_hd__inv_1", ["sky130_fd_sc_hd__inv_1"]))),
        "xor_not_run": dict(xor={k: v for k, v in d["xor"].items() if k != "fustr_hd__inv_1"}),
    }[case]
    ok, why = _v272(**kw)
    assert not ok
    assert any(w.startswith(word) for w in why), why
    if case != "no_deck":
        assert len(why) == 1, why


@pytest.mark.parametrize("case, word", [
    ("drc1", "abut_kit (Magic DRC 1)"),
    ("kd1", "abut_kit (KLayout 1)"),
    ("kd_unchecked", "abut_kit (KLayout not run)"),
    ("missing", "abut_kit (array not built)"),
])
def test_hd272_one_array_term_just_outside_fails(case, word):
    d = _hd272()
    counts = dict(d["kres"].counts)
    kw = {
        "drc1": dict(arr=dict(d["arr"], abut_kit={"instances": 9, "drc": 1})),
        "kd1": dict(kres=_K(dict(counts, abut_kit={"psdm.1": 1}))),
        "kd_unchecked": dict(kres=_K({k: v for k, v in counts.items() if k != "abut_kit"})),
        "missing": dict(arr={"abut_all": d["arr"]["abut_all"]}),
    }[case]
    ok, why = _v272(**kw)
    assert not ok and why == [word], why


def test_hd272_markers_in_no_cell_fail_the_run():
    base = _hd272()["kres"].counts
    assert _v272(kres=_K(dict(base, **{kdrc.UNPLACED: {}}))) == (True, [])
    ok, why = _v272(kres=_K(dict(base, **{kdrc.UNPLACED: {"m1.2": 1}})))
    assert not ok and len(why) == 1 and why[0].startswith("KLayout markers in no checked cell: 1")


def test_kit_unique_term():
    assert flow.kit_unique(_xr("a")) is True
    assert flow.kit_unique(_xr("a", ["sky130_fd_sc_hd__inv_1"])) is False
    assert flow.kit_unique(None) is None
    assert flow.cell_faults(0, True, 0, None) == ["kit XOR not run"]
    assert flow.cell_faults(0, True, 0, False) == ["equal to a kit cell"]


def test_the_rows_arrays():
    assert flow.expected_arrays("hd272") == ["abut_all", "abut_kit"]
    assert flow.expected_arrays("hd238") == ["abut_all"]
    assert arrays.kit_row("hd272") and not arrays.kit_row("hd238")


# ---- the stage calls its verdict ----------------------------------------------------

def _fake_hd272_stages(monkeypatch, d):
    monkeypatch.setattr(signoff, "sign_off_cells", lambda *a, **k: [dict(r) for r in d["res"]])
    monkeypatch.setattr(flow, "arrays_stage", lambda dd, build, cells, row, times: {
        k: dict(v) for k, v in d["arr"].items()})
    monkeypatch.setattr(flow, "kdrc_stage", lambda dd, build, cells, arr, times, row: d["kres"])
    monkeypatch.setattr(kitxor, "check", lambda gds, log=None: list(d["xor"].values()))
    monkeypatch.setattr(flow, "kit_areas", lambda: {"inv_1": 3.7536, "or4_1": 8.7584})


def test_make_hd272_fails_on_one_fault_and_passes_clean(monkeypatch, tmp_path, capsys):
    """flow.run with its tools' results stated: clean passes (report 'failing:
    none', RESULT: PASS); one cell with Magic DRC 1 fails, named in the
    report and the result line."""
    d = _hd272()
    _fake_hd272_stages(monkeypatch, d)
    bad = flow.run(list(CELLS), tmp_path / "r.md", tmp_path / "b", 1)
    assert bad == []
    assert "failing: none." in (tmp_path / "r.md").read_text()
    assert "RESULT: PASS" in capsys.readouterr().out
    d = _hd272(res=_with(d["res"], "dom_or4_1", drc=1), kres=None)
    _fake_hd272_stages(monkeypatch, d)
    bad = flow.run(list(CELLS), tmp_path / "r.md", tmp_path / "b", 1)
    assert bad and bad[0].startswith("inv_1 (KLayout not run)")
    assert any(b.startswith("dom_or4_1 (Magic DRC 1") for b in bad)
    assert "dom_or4_1 (Magic DRC 1" in (tmp_path / "r.md").read_text()
    assert "RESULT: FAIL" in capsys.readouterr().out


# ====================================================================== make hd238

C238 = ["inv_1", "dom_or4_1", "domkb_or8_1", "tap"]


def _r238(cell, outcome="fitted", reason=""):
    fitted = outcome == "fitted"
    return Result(cell, signoff.full_name(cell, "hd238"), fitted, outcome=outcome, reason=reason,
                  src_w=1.38, dst_w=1.38 if fitted else 0.0, src_area=3.7536,
                  dst_area=3.2844 if fitted else 0.0, out="x.mag" if fitted else "")


def _hd238(**kw):
    res = [_r238(c) for c in C238 if c != "domkb_or8_1"] + [
        _r238("domkb_or8_1", "unfit", "y: cell edge top fixed by row height 2.38 um: 0.340 um past it")]
    fitted = [r.cell for r in res if r.fitted]
    so = {c: {"cell": c, "drc": 0, "lvs_ok": True, "lvs": "match"} for c in fitted}
    counts = {f"tapwrap_{c}": {} for c in fitted if c != "tap"}
    counts.update({"fustr_hs__tap": {}, "abut_all": {}})
    d = dict(cells=list(C238), res=res, so=so, kres=_K(counts), arr={"abut_all": {"instances": 9, "drc": 0}},
             hv={c: [] for c in fitted}, clock_bad=[], row="hd238", faults=[])
    d.update(kw)
    return d


def _v238(**kw):
    d = _hd238(**kw)
    return flow.hd238_verdict(d["cells"], d["res"], d["so"], d["kres"], d["arr"], d["hv"], d["clock_bad"],
                              d["row"], d["faults"])


def _swap(res, cell, r):
    return [r if x.cell == cell else x for x in res]


HIT = [("hvtp.4", [1.0, 1.0, 1.15, 1.42], "mask hint HVTP", 0.355)]


def test_hd238_clean_with_an_unfit_cell_passes():
    """A cell that does not fit is a result (a row of the unmet list), not a failure."""
    assert _v238() == (True, [])


@pytest.mark.parametrize("case, word", [
    ("tap_unfit", "tap (the row's tap cell did not retarget)"),
    ("tap_missing", "tap (the row's tap cell did not retarget)"),
    ("refused", "dom_or4_1 (refused: no source layout"),
    ("failed", "dom_or4_1 (failed: Magic drc(full) 1"),
    ("unverified", "dom_or4_1 (unverified: "),
    ("no_result", "dom_or4_1 (no retarget result)"),
    ("drc1", "inv_1 (Magic DRC 1)"),
    ("lvs", "inv_1 (LVS)"),
    ("error", "inv_1 (sign-off error: boom"),
    ("no_signoff", "inv_1 (Magic DRC None"),
    ("kd1", "inv_1 (KLayout 1)"),
    ("kd_unchecked", "inv_1 (KLayout not run)"),
    ("hvtp1", "inv_1 (hvtp.4 1)"),
    ("hvtp_unchecked", "inv_1 (hvtp.4 not checked)"),
    ("array_drc1", "abut_all (Magic DRC 1)"),
    ("array_kd1", "abut_all (KLayout 1)"),
    ("array_missing", "abut_all (array not built)"),
    ("unplaced", "KLayout markers in no checked cell: 1"),
    ("clock", "dom_or4_1 (clock goal)"),
    ("crash", "retargeter fault: x.mag: internal error"),
    ("bad_tap", "retargeter error: utap.mag: the tap cell does not fit"),
])
def test_hd238_one_term_just_outside_fails(case, word):
    """Each term of make hd238's verdict one step outside, every other inside."""
    d = _hd238()
    counts = dict(d["kres"].counts)
    kw = {
        "tap_unfit": dict(res=_swap(d["res"], "tap", _r238("tap", "unfit", "y: 0.005 um too long"))),
        "tap_missing": dict(cells=[c for c in C238 if c != "tap"], res=[r for r in d["res"] if r.cell != "tap"]),
        "refused": dict(res=_swap(d["res"], "dom_or4_1", _r238("dom_or4_1", "refused", "no source layout x.mag"))),
        "failed": dict(res=_swap(d["res"], "dom_or4_1", _r238("dom_or4_1", "failed", "Magic drc(full) 1: 1 x li.3"))),
        "unverified": dict(res=_swap(d["res"], "dom_or4_1", _r238("dom_or4_1", "unverified"))),
        "no_result": dict(res=[r for r in d["res"] if r.cell != "dom_or4_1"]),
        "drc1": dict(so=dict(d["so"], inv_1=_res("inv_1", drc=1))),
        "lvs": dict(so=dict(d["so"], inv_1=_res("inv_1", lvs_ok=False))),
        "error": dict(so=dict(d["so"], inv_1=_res("inv_1", error="boom"))),
        "no_signoff": dict(so={k: v for k, v in d["so"].items() if k != "inv_1"}),
        "kd1": dict(kres=_K(dict(counts, tapwrap_inv_1={"nsdm.1": 1, "m1.2": 0}))),
        "kd_unchecked": dict(kres=_K({k: v for k, v in counts.items() if k != "tapwrap_inv_1"})),
        "hvtp1": dict(hv=dict(d["hv"], inv_1=HIT)),
        "hvtp_unchecked": dict(hv={k: v for k, v in d["hv"].items() if k != "inv_1"}),
        "array_drc1": dict(arr={"abut_all": {"instances": 9, "drc": 1}}),
        "array_kd1": dict(kres=_K(dict(counts, abut_all={"m1.2": 1}))),
        "array_missing": dict(arr={}),
        "unplaced": dict(kres=_K(dict(counts, **{kdrc.UNPLACED: {"m1.2": 1}}))),
        "clock": dict(clock_bad=["dom_or4_1"]),
        "crash": dict(faults=[("crash", "x.mag: internal error RuntimeError('boom')\nTraceback ...")]),
        "bad_tap": dict(faults=[("error", "utap.mag: the tap cell does not fit the hd238 row: y")]),
    }[case]
    ok, why = _v238(**kw)
    assert not ok
    assert any(w.startswith(word) for w in why), why
    if case not in ("tap_unfit", "tap_missing"):
        assert len(why) == 1, why


def test_hd238_no_deck_fails_every_fitted_cell():
    ok, why = _v238(kres=None)
    assert not ok and "inv_1 (KLayout not run)" in why and "abut_all (KLayout not run)" in why


def test_hd238_inside_each_term_passes():
    """Just inside: a marker count of 0 in every rule, no hvtp.4 hit, no
    clock failure, no fault, an empty UNPLACED entry."""
    d = _hd238()
    counts = dict(d["kres"].counts, **{kdrc.UNPLACED: {}}, tapwrap_inv_1={"m1.2": 0})
    assert _v238(kres=_K(counts), hv=dict(d["hv"], inv_1=[]), clock_bad=[], faults=[]) == (True, [])


def test_fitted_faults_of_a_cell():
    so = {"inv_1": _res("inv_1")}
    k = _K({"tapwrap_inv_1": {}})
    assert flow.fitted_faults("inv_1", so, k, {"inv_1": []}, "hd238") == []
    assert flow.fitted_faults("inv_1", so, k, {"inv_1": HIT}, "hd238") == ["hvtp.4 1"]
    assert flow.fitted_faults("inv_1", so, k, {}, "hd238") == ["hvtp.4 not checked"]


# ---- the stage calls its verdict ----------------------------------------------------

def _fake_hd238_stages(monkeypatch, tmp_path, d, recorded):
    from fustr import unmet
    from fustr.retarget import checks as rchecks, clock as rclock, model as rmodel, scaling
    monkeypatch.setattr(flow, "sources_stage", lambda cells, src, jobs: {})
    monkeypatch.setattr(cli, "run", lambda *a, **k: ([Result(**{f: getattr(r, f) for f in
                                                              r.__dataclass_fields__}) for r in d["res"]],
                                                     0.5, list(d["faults"])))
    monkeypatch.setattr(scaling, "run", lambda *a, **k: [])
    monkeypatch.setattr(signoff, "sign_off_cells", lambda *a, **k: [dict(v) for v in d["so"].values()])
    monkeypatch.setattr(flow, "arrays_stage", lambda dd, build, cells, row, times: {
        k: dict(v) for k, v in d["arr"].items()})
    monkeypatch.setattr(flow, "kdrc_stage", lambda dd, build, cells, arr, times, row: d["kres"])
    monkeypatch.setattr(rclock, "run", lambda cells, *a, **k: {
        c: {"src": None, "dst": None, "error": "bench not run here", "exceeds": None} for c in cells})
    monkeypatch.setattr(rclock, "markdown", lambda res, row, src_row, fit, unfit: ("# clock\n", list(d["clock_bad"])))
    monkeypatch.setattr(rmodel, "read", lambda path, types: path)
    monkeypatch.setattr(rchecks, "hint_spacing", lambda cell, rt: list(d["hv"].get(
        next((r.cell for r in d["res"] if r.out == cell), ""), [])))
    monkeypatch.setattr(unmet, "record", lambda source, rows: recorded.append((source, rows)))


def test_make_hd238_fails_on_one_fault_and_passes_clean(monkeypatch, tmp_path, capsys):
    """flow.run_retarget with its tools' results stated: clean (one cell
    unfit: a row of the unmet list) passes; one cell's clock goal failing,
    or one cell refused, fails, named in the report."""
    recorded = []
    d = _hd238()
    for r in d["res"]:
        r.out = f"{r.cell}.mag" if r.fitted else ""
    _fake_hd238_stages(monkeypatch, tmp_path, d, recorded)
    rep = tmp_path / "reports" / "hd238_retarget.md"
    kw = dict(row="hd238", src_build=tmp_path / "src")
    assert flow.run_retarget(list(C238), rep, tmp_path / "b", 1, **kw) == []
    assert "Failing: none." in rep.read_text()
    assert [r["target"] for r in recorded[-1][1]] == ["domkb_or8_1 on the hd238 row"]
    d["clock_bad"] = ["dom_or4_1"]
    bad = flow.run_retarget(list(C238), rep, tmp_path / "b", 1, **kw)
    assert bad == ["dom_or4_1 (clock goal)"] and "Failing: dom_or4_1 (clock goal)." in rep.read_text()
    d["clock_bad"] = []
    d["hv"] = dict(d["hv"], inv_1=HIT)                       # the stage's own hvtp.4 check
    assert flow.run_retarget(list(C238), rep, tmp_path / "b", 1, **kw) == ["inv_1 (hvtp.4 1)"]
    assert "SIGN-OFF FAILS" in rep.read_text()
    d["hv"] = dict(d["hv"], inv_1=[])
    d["faults"] = [("crash", "x.mag: internal error RuntimeError('boom')")]
    bad = flow.run_retarget(list(C238), rep, tmp_path / "b", 1, **kw)
    assert bad == ["retargeter fault: x.mag: internal error RuntimeError('boom')"]
    d["faults"] = []
    d["res"] = _swap(d["res"], "inv_1", _r238("inv_1", "refused", "no source layout fustr_hd__inv_1.mag"))
    bad = flow.run_retarget(list(C238), rep, tmp_path / "b", 1, **kw)
    assert len(bad) == 1 and bad[0].startswith("inv_1 (refused: no source layout")
    capsys.readouterr()


# ---- the exit status ------------------------------------------------------------------

@pytest.mark.parametrize("row", ["hd272", "hd238"])
def test_make_exits_1_on_any_reason_0_on_none(monkeypatch, tmp_path, row):
    for bad, rc in (([], 0), (["inv_1 (Magic DRC 1)"], 1)):
        monkeypatch.setattr(flow, "run", lambda *a, **k: list(bad))
        monkeypatch.setattr(flow, "run_retarget", lambda *a, **k: list(bad))
        with pytest.raises(SystemExit) as e:
            flow.main(["--row", row, "--build", str(tmp_path), "--report", str(tmp_path / "r.md")])
        assert e.value.code == rc


# ====================================================================== the KLayout deck

def _report(tmp_path, drop=(), items=(), text=None):
    """The recorded clean report with categories `drop` taken out and markers
    `items` [(rule, cell)] added (as the deck writes them)."""
    import re
    t = CLEAN_LYRDB.read_text() if text is None else text
    for c in drop:
        t, n = re.subn(rf"\s*<category>\s*<name>{re.escape(c)}</name>.*?</category>", "", t, count=1, flags=re.S)
        assert n == 1, c
    body = "".join(f"\n  <item>\n   <tags/>\n   <category>'{r}'</category>\n   <cell>{c}</cell>\n"
                   f"   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n"
                   f"    <value>edge-pair: (1,0;1,1)|(1.1,1;1.1,0)</value>\n   </values>\n  </item>"
                   for r, c in items)
    t = t.replace(" <items>\n </items>", f" <items>{body}\n </items>")
    p = tmp_path / "r.lyrdb"
    p.write_text(t)
    return str(p)


def test_deck_report_clean_reads_no_marker(tmp_path):
    assert kdrc.read_report(0, _report(tmp_path), "w.gds:TOP", "log") == []


def test_deck_one_rule_of_many_with_one_marker(tmp_path):
    got = kdrc.read_report(0, _report(tmp_path, items=[("m1.2", "tapwrap_inv_1")]), "w.gds:TOP", "log")
    assert [(r, c) for r, c, _ in got] == [("m1.2", "tapwrap_inv_1")]


def test_deck_recorded_one_step_under_m1_2_fails_the_cell_clean_passes():
    """Recorded reports of the real deck: met1 0.005 um under m1.2 gives one
    marker in one rule of every rule checked, and fails its cell in make
    hd272's verdict; the clean report passes it."""
    u = kdrc.Unit("a.gds", "tapwrap_inv_1", "tapwrap_inv_1", wcell="tapwrap_inv_1")
    u.box = kdb.DBox(-10, -10, 12, 11)
    base = _hd272()["kres"].counts
    for lyrdb, want in ((CLEAN_LYRDB, (True, [])), (FIX / "kdrc" / "m1_one_step.lyrdb",
                                                     (False, ["inv_1 (KLayout 1)"]))):
        items = kdrc.read_report(0, str(lyrdb), "w.gds:TOP", "log")
        counts = kdrc.attribute([u], items)
        assert _v272(kres=_K(dict(base, **counts))) == want


@pytest.mark.parametrize("rc", [1, 2, -9])
def test_deck_non_zero_exit_fails(tmp_path, rc):
    with pytest.raises(RuntimeError, match=rf"rc={rc}"):
        kdrc.read_report(rc, _report(tmp_path), "w.gds:TOP", "log")


def test_deck_no_report_fails(tmp_path):
    with pytest.raises(RuntimeError, match="wrote no report"):
        kdrc.read_report(0, str(tmp_path / "none.lyrdb"), "w.gds:TOP", "log")


@pytest.mark.parametrize("text", ["", "<report-database>\n <categories>\n", "not xml at all"])
def test_deck_garbled_report_fails(tmp_path, text):
    p = tmp_path / "g.lyrdb"
    p.write_text(text)
    with pytest.raises(RuntimeError, match="not a report of the deck"):
        kdrc.read_report(0, str(p), "w.gds:TOP", "log")


@pytest.mark.parametrize("cat", kdrc.REQUIRED_CATEGORIES)
def test_deck_one_required_category_missing_fails(tmp_path, cat):
    """One required category (feol, beol or offgrid) absent, every other there."""
    with pytest.raises(RuntimeError, match=rf"\['{cat}'\] absent"):
        kdrc.read_report(0, _report(tmp_path, drop=[cat]), "w.gds:TOP", "log")


def test_run_deck_reads_its_exit_status_and_report(monkeypatch, tmp_path):
    """run_deck itself: the deck's exit status and its report decide, with
    the tool's run replaced by one that writes the recorded report."""
    rep = str(tmp_path / "out.lyrdb")

    def fake(rc, write=True):
        def run(cmd, stdout=None, stderr=None):
            if write:
                Path(rep).write_text(CLEAN_LYRDB.read_text())
            return subprocess.CompletedProcess(cmd, rc)
        return run
    monkeypatch.setattr(kdrc.subprocess, "run", fake(0))
    cmd, dt, items = kdrc.run_deck("w.gds", "TOP", rep, 1, str(tmp_path / "log"))
    assert items == [] and cmd[:2] == ["klayout", "-b"]
    monkeypatch.setattr(kdrc.subprocess, "run", fake(1))
    with pytest.raises(RuntimeError, match="rc=1"):
        kdrc.run_deck("w.gds", "TOP", rep, 1, str(tmp_path / "log"))
    monkeypatch.setattr(kdrc.subprocess, "run", fake(0, write=False))
    with pytest.raises(RuntimeError, match="wrote no report"):
        kdrc.run_deck("w.gds", "TOP", rep, 1, str(tmp_path / "log"))


def test_a_marker_whose_place_cannot_be_read_fails_the_run():
    """A marker in the wrapper whose value is not a shape the attribution
    can read (an unparsed line) goes to no unit: counted against the run,
    which fails; the same marker in its named cell counts there."""
    u = kdrc.Unit("a.gds", "tapwrap_inv_1", "tapwrap_inv_1", wcell="tapwrap_inv_1")
    u.box = kdb.DBox(0, -10, 20, 12.72)
    counts = kdrc.attribute([u], [("m1.2", kdrc.WRAPPER, ["garbled: no coordinates"])])
    assert counts == {"tapwrap_inv_1": {}, kdrc.UNPLACED: {"m1.2": 1}}
    base = _hd272()["kres"].counts
    ok, why = _v272(kres=_K(dict(base, **counts)))
    assert not ok and why[0].startswith("KLayout markers in no checked cell: 1")


def test_kdrc_exit_status():
    assert kdrc.exit_status(kdrc.Result(counts={"a": {}, "b": {}})) == 0
    assert kdrc.exit_status(kdrc.Result(counts={"a": {}, "b": {"m1.2": 1}})) == 1


# ====================================================================== the kit XOR

def _regions(shift=None, inner=None):
    """diff, poly, met1 regions of a small cell; `shift`: the layer whose
    second box moves one grid step (0.005 um) right; `inner`: the layer
    whose second box moves one grid step inside the same bounding box and
    area (only the XOR can tell)."""
    out = {}
    for i, name in enumerate(kitxor.LAYERS):
        a = kdb.Box(0, 0, 1000, 200 + 10 * i)
        b = kdb.Box(200, 400, 400, 600)
        if name == shift:
            b = b.moved(5, 0)
        if name == inner:
            b = kdb.Box(200, 405, 400, 605)
        c = kdb.Box(0, 800, 1000, 1000)           # sets the bbox either way
        out[name] = kdb.Region([a, b, c])
    return out


@pytest.mark.parametrize("layer", list(kitxor.LAYERS))
def test_kit_xor_one_layer_one_step_off_the_others_equal(layer):
    """One layer one grid step off (each layer in turn), every other equal:
    not a copy; every layer equal: a copy."""
    assert kitxor.equal(_regions(), _regions())
    assert not kitxor.equal(_regions(), _regions(shift=layer))
    assert not kitxor.equal(_regions(shift=layer), _regions())
    assert not kitxor.equal(_regions(), _regions(inner=layer))


def test_kitxor_exit_status():
    assert kitxor.exit_status([_xr("a"), _xr("b")]) == 0
    assert kitxor.exit_status([_xr("a"), _xr("b", ["sky130_fd_sc_hd__inv_1"])]) == 1
    assert kitxor.exit_status([]) == 1              # nothing compared is no pass


# ====================================================================== the row's tap must fit

def _tapmag(p, h=544):
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(f"magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< properties >>\n"
                 f"string FIXED_BBOX 0 0 92 {h}\n<< end >>\n")
    return p


def _fake_retarget(monkeypatch, fitted, write=True):
    import fustr.retarget as RP

    def rf(src, outdir, **kw):
        out = Path(outdir) / Path(src).name.replace("fustr_hd__", "fustr_hs__")
        if write and fitted:
            _tapmag(out, 476)
        return Result("tap", out.stem, fitted, outcome="unverified" if fitted else "unfit",
                      reason="" if fitted else "y: cell edge top fixed by row height 2.38 um: 0.005 um past it",
                      out=str(out) if fitted else "")
    monkeypatch.setattr(RP, "retarget_file", rf)
    monkeypatch.setattr(V, "_gds_of", lambda mag, tag: Path(mag).with_suffix(".gds"))


def test_our_tap_that_fits_is_used_one_that_does_not_is_a_fault(monkeypatch, tmp_path):
    """ensure_tap for another row: the retargeted tap written and fitted is
    the row's tap; one that does not fit (or is not written) is a fault."""
    for tag, fitted, write, err in (("ok", True, True, None), ("unfit", False, False, "does not fit"),
                                    ("gone", True, False, "no tap cell")):
        base = tmp_path / tag
        _tapmag(base / "_drawn" / "mag" / "fustr_hd__tap.mag")
        _fake_retarget(monkeypatch, fitted, write)
        if err is None:
            assert V.ensure_tap("hd238", base / "taps") == (base / "taps" / "fustr_hs__tap.mag").resolve()
        else:
            with pytest.raises(V.VerifyError, match=err):
                V.ensure_tap("hd238", base / "taps")


def test_a_users_tap_that_does_not_fit_the_row_is_bad_input(monkeypatch, tmp_path):
    tap = _tapmag(tmp_path / "mine" / "utap.mag")
    _fake_retarget(monkeypatch, True)
    got = V.user_tap(tap, "hd238", "hd272", tmp_path / "taps1")
    assert got.exists() and got.parent.name == "hd238"
    _fake_retarget(monkeypatch, False)
    with pytest.raises(V.TapError, match=r"utap\.mag: the tap cell does not fit the hd238 row: y: cell edge"):
        V.user_tap(tap, "hd238", "hd272", tmp_path / "taps2")


# ====================================================================== the retargeter's command

def _fake_verification(monkeypatch, crash=(), deck_crash=False):
    """The verification's tools replaced: Magic and LVS clean, the deck 0;
    a cell named in `crash` crashes in its verification; deck_crash: the
    batch's deck fails."""
    def verify(out, row, ref, wd, tapdir, rt=None, tap=None):
        if Path(out).stem in crash:
            raise RuntimeError(f"{out}: Magic wrote nothing")
        return {"drc": 0, "drc_why": [], "lvs_ok": True, "lvs": "Circuits match uniquely.", "hint": [],
                "deck_gds": str(Path(wd) / "contexts.gds"), "deck_tag": Path(out).stem, "ok": None}

    def deck(items, work, threads=None, log=None):
        if deck_crash:
            raise V.VerifyError("KLayout deck: no result for t__abut")
        return {k: {"alone": {}, "tap": {}, "abut": {}} for k in items}
    monkeypatch.setattr(V, "verify", verify)
    monkeypatch.setattr(V, "deck", deck)
    monkeypatch.setattr(V, "source_reference", lambda *a, **k: {"drc": 0, "drc_why": [], "netlist": None,
                                                                 "name": "src"})


def _two(tmp_path):
    d = tmp_path / "cells"
    d.mkdir(exist_ok=True)
    for n in ("a_inv", "b_inv"):
        (d / f"{n}.mag").write_text(HD_INV.read_text())
    return d


def test_a_crash_in_one_cells_verification_fails_it_and_exits_2(monkeypatch, tmp_path, capsys):
    """A fault in one cell's verification: that cell failed (its .mag under
    failed/, never where a good cell is taken from), the other verified on,
    the command exits 2 naming the cell; none: exit 0."""
    d = _two(tmp_path)
    _fake_verification(monkeypatch)
    assert cli.main([str(d), "--to-row", "hd238", "--out", str(tmp_path / "ok"), "-j", "1"]) == 0
    _fake_verification(monkeypatch, crash=("b_inv",))
    out = tmp_path / "o"
    assert cli.main([str(d), "--to-row", "hd238", "--out", str(out), "-j", "1"]) == cli.BAD_INPUT
    err = capsys.readouterr().err
    assert "INTERNAL ERROR" in err and "b_inv.mag" in err and "Magic wrote nothing" in err
    got = {c["cell"]: c for c in json.loads((out / "retarget.json").read_text())["cells"]}
    assert got["a_inv"]["outcome"] == "fitted" and (out / "a_inv.mag").exists()
    assert got["b_inv"]["outcome"] == "failed" and "verification crashed" in got["b_inv"]["reason"]
    assert not (out / "b_inv.mag").exists() and (out / "failed" / "b_inv.mag").exists()


def test_a_crash_of_the_batchs_deck_fails_every_cell_it_judges(monkeypatch, tmp_path, capsys):
    d = _two(tmp_path)
    _fake_verification(monkeypatch, deck_crash=True)
    out = tmp_path / "o"
    assert cli.main([str(d), "--to-row", "hd238", "--out", str(out), "-j", "1"]) == cli.BAD_INPUT
    assert "KLayout deck of the batch" in capsys.readouterr().err
    got = [c["outcome"] for c in json.loads((out / "retarget.json").read_text())["cells"]]
    assert got == ["failed", "failed"] and not any(out.glob("*.mag"))


def test_verify_all_counts_a_crash_as_a_failure(monkeypatch, tmp_path):
    d = _two(tmp_path)
    _fake_verification(monkeypatch, crash=("a_inv",))
    rs = [retarget_file(d / f"{n}.mag", tmp_path / "o", rt=RT, dst_row="hd238", verify=False)
          for n in ("a_inv", "b_inv")]
    done, faults = cli.verify_all(rs, None, tmp_path / "o" / "verify", 1)
    assert [r.outcome for r in done] == ["failed", "fitted"] and not done[0].fitted
    assert [k for k, _ in faults] == ["crash"] and "a_inv.mag" in faults[0][1]
    assert cli.exit_status(done, faults) == cli.BAD_INPUT


def _library_src(tmp_path, cells):
    src = tmp_path / "src"
    src.mkdir()
    for c in cells:
        (src / f"{signoff.full_name(c, 'hd272')}.mag").write_text(HD_INV.read_text())
    return src


def _fake_library(monkeypatch):
    """retarget_file and the verification of library mode stated: every
    cell given a source is fitted."""
    def rf(src, outdir, **kw):
        out = Path(outdir) / Path(src).name.replace("fustr_hd__", "fustr_hs__")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("magic\n")
        return Result(Path(src).stem.split("__")[1], out.stem, True, outcome="unverified", out=str(out),
                      src_area=3.7536, dst_area=3.2844, src_w=1.38, dst_w=1.38)

    def va(done, rules_path, work, jobs, log=print):
        for r in done:
            r.outcome, r.fitted = "fitted", True
        return done, []
    monkeypatch.setattr(cli, "retarget_file", rf)
    monkeypatch.setattr(cli, "verify_all", va)


def test_a_missing_library_source_is_refused_never_dropped(monkeypatch, tmp_path, capsys):
    """--library with one source missing: that cell refused (named), the
    run exits 1; every source there: exit 0."""
    _fake_library(monkeypatch)
    src = _library_src(tmp_path, ["inv_1"])
    res, wall, faults = cli.run(["inv_1", "buf_2"], src, tmp_path / "o" / "mag", jobs=1, log=lambda m: None)
    assert [(r.cell, r.outcome) for r in res] == [("inv_1", "fitted"), ("buf_2", "refused")]
    assert "no source layout" in res[1].reason and "fustr_hd__buf_2.mag" in res[1].reason
    assert cli.exit_status(res, faults) == cli.NOT_ALL_FITTED
    rc = cli.main(["--library", "inv_1", "buf_2", "--src", str(src), "--out", str(tmp_path / "p" / "mag"),
                   "-j", "1"])
    assert rc == cli.NOT_ALL_FITTED
    got = {c["cell"]: c["outcome"] for c in json.loads((tmp_path / "p" / "retarget.json").read_text())["cells"]}
    assert got == {"inv_1": "fitted", "buf_2": "refused"}
    assert cli.main(["--library", "inv_1", "--src", str(src), "--out", str(tmp_path / "q" / "mag"),
                     "-j", "1"]) == cli.ALL_FITTED
    capsys.readouterr()


def test_library_mode_a_crash_in_verification_exits_2(monkeypatch, tmp_path, capsys):
    """--library: a crash in one cell's verification fails that cell and
    the command exits 2 (a fault of the retargeter); none: 0."""
    src = _library_src(tmp_path, ["inv_1", "buf_2"])
    _fake_verification(monkeypatch)
    args = ["--library", "inv_1", "buf_2", "--src", str(src), "-j", "1"]
    assert cli.main(args + ["--out", str(tmp_path / "a" / "mag")]) == cli.ALL_FITTED
    _fake_verification(monkeypatch, crash=("fustr_hs__buf_2",))
    assert cli.main(args + ["--out", str(tmp_path / "b" / "mag")]) == cli.BAD_INPUT
    assert "INTERNAL ERROR" in capsys.readouterr().err
    got = {c["cell"]: c["outcome"] for c in json.loads((tmp_path / "b" / "retarget.json").read_text())["cells"]}
    assert got == {"inv_1": "fitted", "buf_2": "failed"}


def test_missing_source_result():
    r = cli.missing_source("buf_2", Path("/x/fustr_hd__buf_2.mag"), Path("/nonexistent"), "hd238")
    assert r.outcome == "refused" and not r.fitted and r.name == "fustr_hs__buf_2"
    assert cli.exit_status([r]) == cli.NOT_ALL_FITTED


# ---- --out: a folder, not a file (item 7) ------------------------------------------------

from commands import retarget as _cmd                 # noqa: E402  (tests/commands.py)


def test_out_under_a_file_is_bad_input_from_another_folder(tmp_path):
    """As a new user types it: relative paths from a folder of their own,
    --out F/o with F a file: exit 2, the folder named, no traceback (no
    tool runs: the command stops before any cell is read)."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "hd_inv.mag").write_text(HD_INV.read_text())
    (tmp_path / "F").write_text("a file\n")
    for out in ("F/o", "F"):
        rc, so, err = _cmd("cells/hd_inv.mag", "--to-row", "hd238", "--out", out, cwd=tmp_path)
        assert rc == 2, so + err
        assert f"--out {out}: {tmp_path / 'F'} is a file, not a folder" in err
        assert "Traceback" not in err + so
    rc, so, err = _cmd("cells/hd_inv.mag", "--to-row", "hd238", "--out", "o", "--json", "F/r.json", cwd=tmp_path)
    assert rc == 2 and f"--json F/r.json: {tmp_path / 'F'} is a file, not a folder" in err
    assert "Traceback" not in err + so
    assert not any((tmp_path / "o").glob("*.mag"))


def test_out_folder_checks(monkeypatch, tmp_path, capsys):
    (tmp_path / "F").write_text("x")
    assert cli.out_folder(tmp_path / "new" / "deep") == (tmp_path / "new" / "deep").resolve()
    assert (tmp_path / "new" / "deep").is_dir()
    for p in (tmp_path / "F", tmp_path / "F" / "o", tmp_path / "F" / "o" / "p"):
        with pytest.raises(cli.BadInput, match=f"{tmp_path / 'F'} is a file, not a folder"):
            cli.out_folder(p)
    (tmp_path / "J").mkdir()
    with pytest.raises(cli.BadInput, match="is a folder, not a file"):
        cli.results_file(str(tmp_path / "J"), tmp_path / "x.json")
    # a folder that cannot be made (here: the system refuses it) is bad input too
    def deny(self, *a, **k):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(Path, "mkdir", deny)
    with pytest.raises(cli.BadInput, match="cannot make the folder .*Permission denied"):
        cli.out_folder(tmp_path / "nope")
    assert cli.main([str(HD_INV), "--out", str(tmp_path / "nope")]) == cli.BAD_INPUT
    assert "cannot make the folder" in capsys.readouterr().err


def test_the_fustr_command_passes_the_retargeters_status_on(tmp_path, capsys):
    """`fustr retarget ...` (fustr.cli, the installed command): the
    retargeter's own status (2 for --out under a file); an unknown or
    missing command is 2, --help 0."""
    from fustr import cli as fustr_cli
    (tmp_path / "F").write_text("x")
    assert fustr_cli.main(["retarget", str(HD_INV), "--out", str(tmp_path / "F" / "o")]) == 2
    assert "is a file, not a folder" in capsys.readouterr().err
    assert fustr_cli.main(["nosuch"]) == 2 and "unknown command 'nosuch'" in capsys.readouterr().err
    assert fustr_cli.main([]) == 2
    assert fustr_cli.main(["--help"]) == 0 and "retarget" in capsys.readouterr().out


def test_library_out_under_a_file_is_bad_input(tmp_path, capsys):
    src = _library_src(tmp_path, ["inv_1"])
    (tmp_path / "F").write_text("x")
    rc = cli.main(["--library", "inv_1", "--src", str(src), "--out", str(tmp_path / "F" / "mag")])
    assert rc == cli.BAD_INPUT and "is a file, not a folder" in capsys.readouterr().err


# ---- refusals name their line (item 7) ---------------------------------------------------

def _line(path, text):
    return next(n for n, ln in enumerate(Path(path).read_text().splitlines(), 1) if text in ln)


def _variant(tmp_path, name, old, new):
    t = HD_INV.read_text()
    assert old in t
    p = tmp_path / name
    p.write_text(t.replace(old, new))
    return p


def _bbox():
    return next(ln for ln in HD_INV.read_text().splitlines() if ln.startswith("string FIXED_BBOX"))


def test_a_cell_without_fixed_bbox_names_the_properties_line(tmp_path):
    p = _variant(tmp_path, "nobb.mag", _bbox() + "\n", "")
    r = retarget_file(p, tmp_path / "o", rt=RT, dst_row="hd238", verify=False)
    assert r.outcome == "refused"
    assert r.reason.startswith(f"{p}:{_line(p, '<< properties >>')}: no FIXED_BBOX property")


def test_a_cell_of_no_rows_height_names_the_fixed_bbox_line(tmp_path):
    w, h = _bbox().split()[-2:]
    p = _variant(tmp_path, "tall.mag", _bbox(), f"string FIXED_BBOX 0 0 {w} {int(h) + 1}")
    r = retarget_file(p, tmp_path / "o", rt=RT, dst_row="hd238", verify=False)
    assert r.outcome == "refused"
    assert r.reason.startswith(f"{p}:{_line(p, 'FIXED_BBOX')}: height ")


def test_a_cell_off_the_row_given_names_the_fixed_bbox_line(tmp_path):
    r = retarget_file(HD_INV, tmp_path / "o", rt=RT, src_row="hd238", dst_row="hd238", verify=False)
    assert r.outcome == "refused"
    assert r.reason.startswith(f"{HD_INV}:{_line(HD_INV, 'FIXED_BBOX')}: height 2.720 um (FIXED_BBOX) is not "
                               f"the hd238 row")


def test_fixed_bbox_off_the_origin_or_garbled_names_its_line(tmp_path):
    w, h = _bbox().split()[-2:]
    p = _variant(tmp_path, "off.mag", _bbox(), f"string FIXED_BBOX 1 0 {w} {h}")
    with pytest.raises(model.Refused, match=rf"off\.mag:{_line(p, 'FIXED_BBOX')}: FIXED_BBOX must start at 0 0"):
        model.read(p, RT.known_types())
    p = _variant(tmp_path, "garbled.mag", _bbox(), f"string FIXED_BBOX 0 0 {w}")
    from fustr import magio
    with pytest.raises(magio.MagError, match=rf"garbled\.mag:{_line(p, 'FIXED_BBOX')}: FIXED_BBOX"):
        model.read(p, RT.known_types())


def test_a_type_without_rules_in_a_subcell_names_the_subcells_line(tmp_path):
    """A mask type without rules drawn only in a subcell: the subcell's file
    and the line of its paint section (it used to say line 0)."""
    sub = tmp_path / "sub.mag"
    sub.write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< metal4 >>\nrect 0 0 100 100\n<< end >>\n")
    t = HD_INV.read_text().replace("<< end >>", "use sub sub_0\ntimestamp 1\ntransform 1 0 0 0 1 0\n"
                                                "box 0 0 100 100\n<< end >>")
    p = tmp_path / "withsub.mag"
    p.write_text(t)
    with pytest.raises(model.Refused, match=rf"sub\.mag:5: type 'metal4' has no rules"):
        model.read(p, RT.known_types())


def test_prop_where():
    assert R.prop_where(HD_INV, "FIXED_BBOX") == f"{HD_INV}:{_line(HD_INV, 'FIXED_BBOX')}"
    assert R.prop_where(HD_INV, "NO_SUCH_PROPERTY") == str(HD_INV)
    assert R.prop_where("/nonexistent.mag", "FIXED_BBOX") == "/nonexistent.mag"


def test_refusals_name_file_and_line_on_the_command_line(tmp_path):
    """As a new user: relative paths from their own folder, two cells that
    are refused (no FIXED_BBOX; a height of no row): exit 1, each message
    file:line (no tool runs: refused cells are not verified)."""
    (tmp_path / "cells").mkdir()
    nobb = _variant(tmp_path / "cells", "nobb.mag", _bbox() + "\n", "")
    w, h = _bbox().split()[-2:]
    tall = _variant(tmp_path / "cells", "tall.mag", _bbox(), f"string FIXED_BBOX 0 0 {w} {int(h) - 1}")
    rc, so, err = _cmd("cells/nobb.mag", "cells/tall.mag", "--to-row", "hd238", "--out", "o", cwd=tmp_path)
    assert rc == 1, so + err
    assert f"{nobb.resolve()}:{_line(nobb, '<< properties >>')}: no FIXED_BBOX property" in so
    assert f"{tall.resolve()}:{_line(tall, 'FIXED_BBOX')}: height 2.715 um" in so
    assert "Traceback" not in so + err


# ---- the kit corpus: a crash of the deck over a chunk (fustr.retarget.corpus.deck_chunk) ----

def test_corpus_deck_crash_over_a_chunk_fails_each_of_its_cells(tmp_path, monkeypatch):
    """The KLayout deck crashing over a chunk gives every cell of the chunk a
    crash (the corpus gate fails each, exit 1 through gate), never a traceback
    that ends the run, never a pass; cells already crashed stay as they were."""
    import fustr.retarget as R
    from fustr.retarget import corpus

    def crash(*a, **k):
        raise RuntimeError("klayout: segmentation fault")
    monkeypatch.setattr(R, "deck_results", crash)
    part = [{"cell": "a", "seconds": 1.0}, {"cell": "b", "seconds": 1.0}, {"cell": "c", "error": "bad input"}]
    msgs = []
    corpus.deck_chunk(part, tmp_path, 1, "1/1", msgs.append)
    assert "CRASH" in msgs[0]
    assert all("klayout: segmentation fault" in r["crash"] for r in part[:2]), part
    assert "crash" not in part[2]
    bad = corpus.gate(part)
    assert sorted(c for c, _ in bad) == ["a", "b", "c"], bad
