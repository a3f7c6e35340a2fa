"""Every gate of characterisation (fustr/char) can fail (issue 20).

For each pass/fail decision: a case just inside its limit that passes and one
just outside that fails, on each side and of each kind, and for a strict limit
the value exactly on it.  The limits are read by the gates from the committed
fustr/char/bench.yaml; the test values here are fixed numbers, so loosening a
limit there (0.10 -> 0.11) makes a test fail (tests/mutations/char.yaml).

Fast: no ngspice, OpenSTA or Magic run.  Tool output comes from
tests/fixtures/char/ (real runs, recorded by its record.py); iverilog compiles
one committed model (milliseconds)."""
import copy
import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fustr import circuits as C
from fustr.char import benches, check, extract, liberty, libchar, report, run, spice, verilog, views
from fustr.char import cellinfo as ci
from fustr.char.row import Row, bench
from fustr.layout import ROOT

FIX = Path(__file__).parent / "fixtures" / "char"
REC = json.loads((FIX / "record.json").read_text())
VDD = 1.8


def fixture(name):
    return (FIX / f"{name}.txt").read_text()


# ---- re-simulation check (check.arc_within): |sim - table| <= 10 % x sim ----------------

@pytest.mark.parametrize("table, sim, ok", [
    (109.0, 100.0, True),     # table slower than the re-simulation by 9 %
    (111.0, 100.0, False),    # by 11 %
    (91.0, 100.0, True),      # table faster by 9 %
    (89.0, 100.0, False),     # by 11 %
    (110.0, 100.0, True),     # on the limit: "within 10 %" includes it
    (90.0, 100.0, True),
])
def test_recheck_arc_tolerance(table, sim, ok):
    got, rel = check.arc_within(table, sim)
    assert got is ok, (table, sim, rel)
    assert rel == pytest.approx(abs(table - sim) / sim)


@pytest.mark.parametrize("sim", [None, 0.0, -100.0, float("nan")])
def test_recheck_arc_without_a_simulated_delay_fails(sim):
    assert check.arc_within(100.0, sim)[0] is False


def test_recheck_arc_in_seconds():
    # the units the check uses (Liberty ns -> s, ngspice s): 9 % / 11 % either side
    assert check.arc_within(109e-12, 100e-12)[0] and check.arc_within(91e-12, 100e-12)[0]
    assert not check.arc_within(111e-12, 100e-12)[0] and not check.arc_within(89e-12, 100e-12)[0]


def _arc(cell, ok):
    return {"cell": cell, "arc": "A->Y cell_rise", "ok": ok}


def test_recheck_exit_all_arcs_within_passes():
    ok, problems = check.recheck_verdict({"a.lib": [_arc("inv_1", True), _arc("buf_2", True)],
                                          "b.lib": [_arc("inv_1", True)]})
    assert ok and problems == []


@pytest.mark.parametrize("per_lib", [
    {"a.lib": [_arc("inv_1", True), _arc("buf_2", False)], "b.lib": [_arc("inv_1", True)]},
    {"a.lib": [_arc("inv_1", True)], "b.lib": [_arc("inv_1", False)]},
    {"a.lib": [_arc("inv_1", True)], "b.lib": []},     # a Liberty file with no arc re-simulated
    {},                                                  # no Liberty file
], ids=["one-arc-out", "other-file", "file-without-arcs", "no-files"])
def test_recheck_exit_fails(per_lib):
    ok, problems = check.recheck_verdict(per_lib)
    assert not ok and problems


# ---- function vectors (views.function_verdict): spice samples vs Icarus -----------------

def _samples():
    # a clocked cell, three cycles: end of precharge (P) and of evaluate (E)
    spice_ = {"0P": {"X": "0"}, "0E": {"X": "1"}, "1P": {"X": "0"}, "1E": {"X": "0"},
              "2P": {"X": "0"}, "2E": {"X": "1"}}
    icarus = {(int(k[:-1]), k[-1]): dict(v) for k, v in spice_.items()}
    return spice_, icarus


def test_function_no_mismatch_passes():
    s, ref = _samples()
    r = views.function_verdict(s, ref)
    assert r["ok"] and r["mismatches"] == [] and r["n"] == 6


@pytest.mark.parametrize("damage", ["flip", "x", "no-icarus-sample", "no-spice-sample",
                                    "no-spice-output", "no-icarus-output"])
def test_function_one_mismatch_fails(damage):
    s, ref = _samples()
    if damage == "flip":
        s["1E"]["X"] = "1"
    elif damage == "x":                  # between the thresholds: never a logic value
        s["2E"]["X"] = "x"
    elif damage == "no-icarus-sample":
        del ref[(2, "E")]
    elif damage == "no-spice-sample":
        del s["2E"]
    elif damage == "no-spice-output":
        ref[(1, "E")]["X_N"] = "1"
    else:
        s["1E"]["X_N"] = "1"
    r = views.function_verdict(s, ref)
    assert not r["ok"] and len(r["mismatches"]) == 1, r


@pytest.mark.parametrize("samples", [None, {}])
def test_function_no_samples_fails(samples):
    r = views.function_verdict(samples, _samples()[1])
    assert not r["ok"] and r["n"] == 0 and r["mismatches"]


def test_function_compare_runs_icarus_on_the_model(tmp_path, need):
    """The stage's path: the model of inv_1 in Icarus against samples from the spec."""
    need("iverilog", "vvp")
    row = Row.load("hd272")
    seq = ci.sequence("inv_1")
    good = {f"{j}E": {"Y": str(ci.spec("inv_1", v)["Y"])} for j, v in enumerate(seq)}
    assert views.compare(row, "inv_1", good, tmp_path / "good")["ok"]
    bad = copy.deepcopy(good)
    bad["1E"]["Y"] = "1" if bad["1E"]["Y"] == "0" else "0"
    r = views.compare(row, "inv_1", bad, tmp_path / "bad")
    assert not r["ok"] and len(r["mismatches"]) == 1
    assert not views.compare(row, "inv_1", {}, tmp_path / "none")["ok"]


# ---- function samples (benches.sample_level): 0 below 0.20 VDD, 1 above 0.80 VDD ----------

@pytest.mark.parametrize("frac, level", [
    (0.19, "0"), (0.20, "x"), (0.21, "x"), (0.50, "x"),
    (0.79, "x"), (0.80, "x"), (0.81, "1"),
])
def test_sample_level(frac, level):
    assert benches.sample_level(frac) == level


# ---- tie, decap, tap/fill (views.dc_verdict) ----------------------------------------------

@pytest.mark.parametrize("cell, frac, vdd, ok", [
    ("tiehi", 0.91, VDD, True), ("tiehi", 0.89, VDD, False), ("tiehi", 0.90, 1.0, False),
    ("tielo", 0.09, VDD, True), ("tielo", 0.11, VDD, False), ("tielo", 0.10, 1.0, False),
])
def test_tie_output_level(cell, frac, vdd, ok):
    r = views.dc_verdict(cell, {"out_level": frac * vdd, "load_current": 1e-5}, vdd)
    assert r["ok"] is ok, r
    assert bool(r["mismatches"]) is not ok


@pytest.mark.parametrize("cell", ["tiehi", "tielo", "decap", "tap", "fill_1"])
def test_dc_without_result_fails(cell):
    assert not views.dc_verdict(cell, {}, VDD)["ok"]
    assert not views.dc_verdict(cell, {"leakage": 1e-12}, VDD)["ok"]


@pytest.mark.parametrize("cap, ok", [(1e-18, True), (2e-15, True), (0.0, False), (-1e-18, False),
                                     (float("nan"), False)])
def test_decap_capacitance(cap, ok):
    assert views.dc_verdict("decap", {"capacitance": cap, "leakage": 1e-12}, VDD)["ok"] is ok


@pytest.mark.parametrize("cell", ["tap", "fill_1", "fill_4"])
@pytest.mark.parametrize("current, ok", [
    (0.9e-9, True), (1.1e-9, False),          # 0.9 / 1.1 nA: the limit is 1 nA
    (-0.9e-9, True), (-1.1e-9, False),        # either direction
    (1.0e-9, False),                          # "below": the limit itself fails
    (float("nan"), False),
])
def test_passive_current(cell, current, ok):
    assert views.dc_verdict(cell, {"current": current, "leakage": current * VDD}, VDD)["ok"] is ok


# ---- OpenSTA (views.sta_verdict), on recorded OpenSTA 3.1.0 output ---------------------------

OUTS = REC["sta_clean"]["outputs"]


def test_sta_fixture_is_what_the_stage_asks_for():
    # the recorded run timed the outputs the stage expects for its three cells
    assert OUTS == views.sta_outputs(["inv_1", "dom_or4_1", "dcvs_and2_1", "tiehi"])


def test_sta_clean_passes():
    r = views.sta_verdict(fixture("sta_clean"), REC["sta_clean"]["returncode"], OUTS)
    assert r["ok"] and r["outputs_timed"] == len(OUTS), r
    assert not r["errors"] and not r["warnings"] and not r["unpathed_outputs"]


def _drop_line(log, text):
    lines = log.splitlines(keepends=True)
    assert sum(ln.strip() == text for ln in lines) == 1
    return "".join(ln for ln in lines if ln.strip() != text)


def _drop_chunk(log, out):
    """The log without the path report of `out` (its marker line up to the next)."""
    a = log.index(f"{views.STA_PATH} {out}\n")
    b = log.index("FUSTR_", a + 1)
    return log[:a] + log[b:]


ERROR_LINE = "Error: cannot read file /nonexistent/fustr.lib."


def sta_cases():
    clean = fixture("sta_clean")
    rc = REC["sta_clean"]["returncode"]
    assert ERROR_LINE in fixture("sta_error")
    return {
        "real-error-run": (fixture("sta_error"), REC["sta_error"]["returncode"], OUTS),
        "one-error-line": (clean.replace(f"{views.STA_PATH} ", ERROR_LINE + "\n" + f"{views.STA_PATH} ", 1),
                           rc, OUTS),
        "one-warning": (fixture("sta_warning"), REC["sta_warning"]["returncode"], OUTS),
        "return-code": (clean, 1, OUTS),
        "no-done-marker": (_drop_line(clean, views.STA_DONE), rc, OUTS),
        "one-unpathed-output": (fixture("sta_unpathed"), REC["sta_unpathed"]["returncode"],
                                OUTS + ["u_tiehi/HI"]),
        "fewer-chunks": (_drop_chunk(clean, OUTS[1]), rc, OUTS),
        "last-output-unreported": (_drop_chunk(clean, OUTS[-1]).replace(
            f"{views.STA_PATHS_END}", f"{views.STA_PATH} {OUTS[-1]}\n{views.STA_PATHS_END}"), rc, OUTS),
        "output-not-asked-for": (clean, rc, OUTS[:-1]),
    }


@pytest.mark.parametrize("case", list(sta_cases()))
def test_sta_fails(case):
    log, rc, outs = sta_cases()[case]
    r = views.sta_verdict(log, rc, outs)
    assert not r["ok"], (case, r)


def test_sta_error_and_warning_are_reported():
    r = views.sta_verdict(fixture("sta_warning"), 0, OUTS)
    assert len(r["warnings"]) == 1 and not r["errors"]
    r = views.sta_verdict(fixture("sta_unpathed"), 0, OUTS + ["u_tiehi/HI"])
    assert r["unpathed_outputs"] == ["u_tiehi/HI"] and r["outputs_timed"] == len(OUTS)


class _TmpRow(Row):
    tmp: Path = None

    @property
    def build(self):
        return self.tmp


def test_sta_check_every_liberty_file(tmp_path, monkeypatch):
    """The stage's loop: OpenSTA (replaced by the recorded runs) once per Liberty file."""
    row = _TmpRow(**vars(Row.load("hd272")))
    row.tmp = tmp_path
    cells = ["inv_1", "dom_or4_1", "dcvs_and2_1", "tiehi"]
    logs = {}

    def fake_run(cmd, **kw):
        name = Path(cmd[-1]).stem
        return SimpleNamespace(stdout=logs[name], stderr="", returncode=0)
    monkeypatch.setattr(views.subprocess, "run", fake_run)
    logs.update(tt=fixture("sta_clean"), ss=fixture("sta_clean"))
    assert views.sta_check(row, cells, ["tt.lib", "ss.lib"])["ok"]
    logs["ss"] = fixture("sta_warning")
    r = views.sta_check(row, cells, ["tt.lib", "ss.lib"])
    assert not r["ok"] and r["libs"]["tt.lib"]["ok"] and not r["libs"]["ss.lib"]["ok"]
    assert not views.sta_check(row, cells, [])["ok"]          # no Liberty file: nothing timed


# ---- ngspice log (spice.log_errors) -------------------------------------------------------

def test_ngspice_clean_log_has_no_error():
    assert REC["ngspice_clean"]["returncode"] == 0
    assert spice.log_errors(fixture("ngspice_clean")) == []


@pytest.mark.parametrize("keep", ["Error on line", "Simulation interrupted", "Error: incomplete"])
def test_ngspice_one_error_line_fails(keep):
    # each error line of the recorded failing run, alone in the clean log
    line = next(ln for ln in fixture("ngspice_error").splitlines() if keep in ln)
    assert spice.log_errors(fixture("ngspice_clean") + line + "\n") == [line]


def test_ngspice_error_run_fails():
    assert len(spice.log_errors(fixture("ngspice_error"))) == 3


def test_ngspice_non_increasing_pwl_fails():
    # ngspice reorders such a source's corners and goes on: the stimulus is not the one asked for
    line = "Warning : voltage source vm_dom_or8_1_clk has non-increasing PWL time points."
    assert spice.log_errors(fixture("ngspice_clean") + line + "\n") == [line]


def test_transient_stopped_early_fails():
    W = spice.Waves({"time": [0.0, 1e-9, 2e-9], "v(x)": [0.0, 1.0, 1.0]}, "time")
    spice.reached(W, 2e-9, "t")                       # reached its stop: passes
    with pytest.raises(spice.SimError, match="stopped at"):
        spice.reached(W, 2.001e-9, "t")
    with pytest.raises(spice.SimError, match="stopped at"):
        spice.reached(spice.Waves({"time": []}, "time"), 1e-9, "t")


# ---- the exit of `python3 -m fustr.char` (run.char_verdict) ---------------------------------

CELLS = ["dom_or4_1", "inv_1", "tiehi"]


def _good_run():
    cfg = bench()
    function = {k: {c: {"ok": True, "mismatches": [], "n": 1} for c in CELLS} for k in cfg["liberty_corners"]}
    views_ = {"liberty": {k: {"path": f"{k}.lib", "cells": list(CELLS), "missing": []}
                          for k in cfg["liberty_corners"]},
              "verilog": [f"{c}.v" for c in CELLS],
              "iverilog": {"ok": True, "messages": ""},
              "sta": {"ok": True, "libs": {"tt.lib": {"ok": True}}}}
    return {"cells": list(CELLS), "failures": [], "function": function, "views": views_}


def test_char_exit_good_run_passes():
    ok, problems = run.char_verdict(**_good_run())
    assert ok and problems == []


def _bad(what):
    r = _good_run()
    # the function corners of the spec (bench.yaml function_corners): tt and ss
    if what == "job-failure":
        r["failures"] = [("inv_1", "liberty", "ngspice reported errors")]
    elif what == "function-mismatch-tt":
        r["function"]["tt"]["inv_1"]["ok"] = False
    elif what == "function-mismatch-ss":
        r["function"]["ss"]["dom_or4_1"]["ok"] = False
    elif what == "function-corner-missing":
        del r["function"]["ss"]
    elif what == "function-cell-missing":
        del r["function"]["tt"]["tiehi"]
    elif what == "no-views":                       # STA did not run: not a pass
        r["views"] = None
    elif what == "sta-missing":
        del r["views"]["sta"]
    elif what == "sta-fails":
        r["views"]["sta"] = {"ok": False, "libs": {"tt.lib": {"ok": False}}}
    elif what == "iverilog-fails":
        r["views"]["iverilog"]["ok"] = False
    elif what == "liberty-cell-missing":
        lv = r["views"]["liberty"]["ss"]
        lv["cells"].remove("inv_1")
        lv["missing"] = ["inv_1"]
    elif what == "liberty-corner-missing":
        del r["views"]["liberty"]["ff"]
    elif what == "no-cells":                     # nothing characterised, all else consistent
        r["cells"] = []
        r["function"] = {k: {} for k in r["function"]}
        for lv in r["views"]["liberty"].values():
            lv["cells"] = []
    return r


CHAR_BAD = ["job-failure", "function-mismatch-tt", "function-mismatch-ss",
            "function-corner-missing", "function-cell-missing", "no-views", "sta-missing", "sta-fails",
            "iverilog-fails", "liberty-cell-missing", "liberty-corner-missing", "no-cells"]


@pytest.mark.parametrize("what", CHAR_BAD)
def test_char_exit_fails(what):
    ok, problems = run.char_verdict(**_bad(what))
    assert not ok and problems, what


def test_char_exit_code(monkeypatch, tmp_path, capsys):
    """finish() returns the verdict as the exit status (views and report stubbed)."""
    row = _TmpRow(**vars(Row.load("hd272")))
    row.tmp = tmp_path
    good = _good_run()
    monkeypatch.setattr(views, "function_compare", lambda *a: good["function"])
    monkeypatch.setattr(views, "write_all", lambda *a: copy.deepcopy(good["views"]))
    monkeypatch.setattr(report, "write", lambda *a: None)
    from fustr import unmet
    real_record = unmet.record
    recs = tmp_path / "unmet"                         # never the real build/unmet of the last char run
    monkeypatch.setattr(unmet, "record", lambda source, rows, records=None: real_record(source, rows, recs))
    a = SimpleNamespace(no_views=False, from_results=False)
    res = {"cells": CELLS, "sessions": {}, "meta": {"seconds_sim": 0}}
    assert run.finish(row, copy.deepcopy(res), [], 0.0, a) == 0
    assert run.finish(row, copy.deepcopy(res), [("inv_1", "liberty", "x")], 0.0, a) == 1
    a.no_views = True                                 # no views: no STA result, no pass
    assert run.finish(row, copy.deepcopy(res), [], 0.0, a) == 1
    assert sorted(p.name for p in recs.glob("*.json")) == ["char_cells_hd272.json", "char_feedthrough_hd272.json"]
    a.no_views = False                                # a paper not found: the report is not written, no pass

    def no_seed(*_):
        raise report.SeedError("../shared/seeds: no file with the title line '# X'")
    monkeypatch.setattr(report, "write", no_seed)
    assert run.finish(row, copy.deepcopy(res), [], 0.0, a) == 1
    assert "no file with the title line" in capsys.readouterr().err


# ---- Verilog models compile (verilog.compile_check) ----------------------------------------

def test_iverilog_compile_check(tmp_path, need):
    need("iverilog")
    good = ROOT / "views" / "hd272" / "verilog" / "fustr_hd__inv_1.v"
    assert verilog.compile_check([good])[0]
    bad = tmp_path / good.name
    bad.write_text(good.read_text().replace("endmodule", "endmodul", 1))
    assert not verilog.compile_check([bad])[0]


# ---- minimum precharge try (benches.precharge_try_ok): X < 0.10 VDD and rail > 0.90 VDD -------

@pytest.mark.parametrize("out_end, rail_end, ok", [
    (0.09, 0.91, True),
    (0.11, 0.91, False), (0.10, 0.91, False),
    (0.09, 0.89, False), (0.09, 0.90, False),
])
def test_precharge_try(out_end, rail_end, ok):
    assert benches.precharge_try_ok(out_end, rail_end) is ok


# ---- keeper hold (benches.hold_ok): rail > 0.80 VDD and output < 0.10 VDD --------------------

@pytest.mark.parametrize("rail, out, vdd, ok", [
    (0.81, 0.09, VDD, True),
    (0.79, 0.09, VDD, False), (0.80, 0.09, 1.0, False),
    (0.81, 0.11, VDD, False), (0.81, 0.10, 1.0, False),
])
def test_keeper_hold(rail, out, vdd, ok):
    assert benches.hold_ok(rail * vdd, out * vdd, vdd) is ok


# ---- setup/hold criterion (libchar): push-out 10 %, glitch 0.10 VDD, settled 0.90 VDD ---------

PUSH = bench()["liberty"]["pushout"]


@pytest.mark.parametrize("delay, ok", [(109.0, True), (111.0, False), (110.5, False), (95.0, True)])
def test_constraint_pushout(delay, ok):
    assert (libchar.constraint_score({"delay": delay, "glitch": -1}, 100.0, PUSH) <= 0) is ok


@pytest.mark.parametrize("peak, ok", [(0.09, True), (0.11, False), (0.105, False)])
def test_constraint_glitch(peak, ok):
    g = libchar.glitch_margin([0.01, peak], 1.0)
    assert (libchar.constraint_score({"peaks": [peak], "glitch": g}, None, PUSH) <= 0) is ok
    assert (libchar.glitch_margin([peak * VDD], VDD) <= 0) is ok


def test_constraint_unsettled_output_fails():
    assert libchar.constraint_score({"delay": None, "score": float("inf")}, 100.0, PUSH) == float("inf")


@pytest.mark.parametrize("frac, ok", [(0.91, True), (0.90, True), (0.89, False)])
def test_settled(frac, ok):
    assert libchar.settled(frac * 1.0, 1.0) is ok
    assert libchar.settled(frac * VDD, VDD) is ok


def test_constraint_boundary_uses_the_criterion():
    m = lambda d: {"delay": d, "glitch": -1}
    val, how = libchar.Char.boundary([(3.0, m(100.0)), (2.0, m(109.0)), (1.0, m(111.0))], 100.0, PUSH)
    assert how == "interpolated" and 1.0 < val < 2.0
    assert libchar.Char.boundary([(3.0, m(111.0)), (2.0, m(100.0))], 100.0, PUSH)[0] is None
    val, how = libchar.Char.boundary([(3.0, m(100.0)), (2.0, m(109.0))], 100.0, PUSH)
    assert val == 2.0


# ---- bulk-driven keeper verdict in the report (report.keeper_ok) ---------------------------

@pytest.mark.parametrize("i_hold, i_ref, hold, ok", [
    (0.9e-11, 1e-11, True, True),
    (1.1e-11, 1e-11, True, False),
    (1e-11, 1e-11, True, False),           # "below": equal fails
    (0.9e-11, 1e-11, False, False),        # the hold test failed
    (0.9e-11, None, True, False),          # no reference
])
def test_keeper_verdict(i_hold, i_ref, hold, ok):
    assert report.keeper_ok(i_hold, i_ref, hold) is ok


# ---- extraction pins (extract.missing_pins) -----------------------------------------------

def test_extracted_pins():
    pins = C.CELLS["dom_or4_1"]["pins"]
    assert extract.missing_pins("dom_or4_1", list(pins) + ["VPWR", "VGND"]) == []
    assert extract.missing_pins("dom_or4_1", [p for p in pins if p != "CLK"]) == ["CLK"]
    assert extract.missing_pins("tap", []) == []          # no devices: nothing to extract


# ---- Liberty tables complete (liberty._grid) ----------------------------------------------

def test_liberty_table_complete():
    pts = {(i, j): {"rise": {"delay": i + j / 10}} for i in range(2) for j in range(2)}
    assert liberty._grid(pts, 2, 2, "rise", "delay", "c", "A->X") == [[0.0, 0.1], [1.0, 1.1]]
    for hole in ("point", "value"):
        p2 = copy.deepcopy(pts)
        if hole == "point":
            del p2[(1, 0)]
        else:
            p2[(0, 1)]["rise"]["delay"] = None
        with pytest.raises(ValueError):
            liberty._grid(p2, 2, 2, "rise", "delay", "c", "A->X")


# ---- cost table: deterministic columns (cost.compare) --------------------------------------

def _cost(**kw):
    base = {"processes": 2, "circuits": 2, "analyses": 50, "steps": 1000, "sim_ns": 12.5}
    base.update(kw)
    return tuple(base[c] for c in ("processes", "circuits", "analyses", "steps", "sim_ns"))


def test_cost_compare_equal_passes():
    from fustr.char import cost
    assert cost.compare({"liberty: leakage": _cost()}, {"liberty: leakage": _cost()}) == []


@pytest.mark.parametrize("col,val", [("processes", 3), ("circuits", 1), ("analyses", 51), ("steps", 1001),
                                     ("steps", 999), ("sim_ns", 12.501)])
def test_cost_compare_one_column_off_fails(col, val):
    from fustr.char import cost
    now = {"liberty: leakage": _cost(**{col: val}), "session: function": _cost()}
    out = cost.compare(now, {"liberty: leakage": _cost(), "session: function": _cost()})
    assert len(out) == 1 and col in out[0] and "liberty: leakage" in out[0]


def test_cost_compare_kind_on_one_side_fails():
    from fustr.char import cost
    assert cost.compare({"a": _cost()}, {"a": _cost(), "b": _cost()}) == ["b: not in this run"]
    assert cost.compare({"a": _cost(), "b": _cost()}, {"a": _cost()}) == ["b: not in the committed report"]


# ---- keeper hold cycle count (benches.hold_settled) ----------------------------------------

def test_hold_settled_limit():
    from fustr.char import benches
    assert benches.hold_settled(0.005)                 # 5 mV spread: the limit
    assert benches.hold_settled(0.0)
    assert not benches.hold_settled(0.0050001)         # just past it
    assert not benches.hold_settled(None)


# ---- batch path vs reference (libdiff.agree) -----------------------------------------------

def test_agree_within_passes_and_just_outside_fails():
    from fustr.char import libdiff
    tol = bench()["fastpath_tolerance"]
    assert tol == 0.01                                 # 1 % (issue 13)
    ref = {("c/t", "cell_rise"): [1.0, 2.0, 4.0], ("c", "capacitance"): [0.002]}
    ok, _ = libdiff.agree({("c/t", "cell_rise"): [1.0, 2.0, 4.0 * (1 + tol * 0.999)],
                           ("c", "capacitance"): [0.002 * (1 - tol * 0.999)]}, ref, tol)
    assert ok
    for new in ({("c/t", "cell_rise"): [1.0, 2.0, 4.0 * (1 + tol * 1.001) + 0.0], ("c", "capacitance"): [0.002]},
                {("c/t", "cell_rise"): [1.0, 2.0, 4.0 * (1 - tol * 1.001)], ("c", "capacitance"): [0.002]},
                {("c/t", "cell_rise"): [1.0, 2.0, 4.0], ("c", "capacitance"): [0.002 * (1 + tol * 1.001)]},
                {("c/t", "cell_rise"): [1.0, 2.0, 4.0], ("c", "capacitance"): [0.002 * (1 - tol * 1.001)]}):
        ok, problems = libdiff.agree(new, ref, tol)
        assert not ok and len(problems) == 1


def test_agree_table_value_near_zero_is_judged_on_the_table_scale():
    """An internal-power table crosses zero: 1e-5 against 0 is 0.001 % of a table
    whose largest value is 1.0, within; 0.02 against 0 is 2 %, outside."""
    from fustr.char import libdiff
    ref = {("c/p", "rise_power"): [1.0, 0.0, -0.5]}
    assert libdiff.agree({("c/p", "rise_power"): [1.0, 1e-5, -0.5]}, ref, 0.01)[0]
    assert not libdiff.agree({("c/p", "rise_power"): [1.0, 0.02, -0.5]}, ref, 0.01)[0]


def test_agree_entry_on_one_side_or_no_reference_fails():
    from fustr.char import libdiff
    ref = {("c", "capacitance"): [0.002]}
    assert not libdiff.agree({}, ref, 0.01)[0]
    assert not libdiff.agree({("c", "capacitance"): [0.002], ("c", "area"): [1.0]}, ref, 0.01)[0]
    assert not libdiff.agree({}, {}, 0.01)[0]


def test_cost_report_parses_and_a_garbled_row_fails(tmp_path):
    from fustr.char import cost
    text = cost.REPORT.read_text()
    got = cost.parse_report(text, cost.REPORT)
    assert set(got) == {"hd272", "hd238"} and all(got.values())
    i = text.index("| liberty: leakage |")
    bad = text[:i] + "| liberty: leakage | x |" + text[text.index("\n", i):]
    with pytest.raises(ValueError, match=r"char_cost.md:\d+: cost table row does not parse"):
        cost.parse_report(bad, cost.REPORT)
    with pytest.raises(ValueError, match="no '\\*\\*<row>: per job kind\\*\\*' table"):
        cost.parse_report("# nothing here\n", cost.REPORT)


def test_cost_compare_without_a_run_fails(tmp_path, monkeypatch):
    from fustr.char import cost
    monkeypatch.setattr(cost, "ROOT", tmp_path)
    assert cost.main(["--compare"]) == 2


# ---- greatest / least values, on unequal inputs in both orders -----------------------------

@pytest.mark.parametrize("mins", [[1.740, 1.750, 1.745], [1.750, 1.745, 1.740]])
def test_cycle_drift_is_largest_less_least_either_order(mins):
    from fustr.char import benches
    assert benches.cycle_drift(mins) == pytest.approx(0.010)
    assert benches.cycle_drift([]) is None


@pytest.mark.parametrize("order", [(0.01, 0.05), (0.05, 0.01)])
def test_libdiff_keeps_the_largest_difference_either_order(order):
    from fustr.char import libdiff
    ref = {("c/t", "cell_rise"): [1.0, 1.0]}
    new = {("c/t", "cell_rise"): [1.0 + order[0], 1.0 + order[1]]}
    w, only = libdiff.diff(new, ref)
    assert w["cell_rise"][0] == pytest.approx(0.05) and not only
    worst = {}
    for rel in order:
        libdiff.keep_worst(worst, "x", (rel, 0, ""))
    assert worst["x"][0] == 0.05


@pytest.mark.parametrize("ref_vals", [[1.0, 0.0, -0.5], [-0.5, 0.0, 1.0]])
def test_agree_table_scale_is_the_largest_magnitude_either_order(ref_vals):
    from fustr.char import libdiff
    i = ref_vals.index(0.0)
    near = list(ref_vals)
    near[i] = 0.009                                  # 0.9 % of the table's largest magnitude (1.0)
    assert libdiff.agree({("c/p", "rise_power"): near}, {("c/p", "rise_power"): ref_vals}, 0.01)[0]
    near[i] = 0.0101
    assert not libdiff.agree({("c/p", "rise_power"): near}, {("c/p", "rise_power"): ref_vals}, 0.01)[0]


@pytest.mark.parametrize("peaks", [(50.0, 100.0), (100.0, 50.0)])
def test_cost_peak_is_the_largest_either_order(peaks):
    from fustr.char import cost
    recs = [{"processes": 1, "circuits": 1, "analyses": 1, "steps": 1, "sim_ns": 1.0, "cpu": 1.0, "load": 0.1,
             "peak_mb": p} for p in peaks]
    assert cost.add(recs)["peak_mb"] == 100.0


def _pt(score):
    # a sweep point whose constraint_score is `score` (glitch margin only)
    return {"glitch": score}


@pytest.mark.parametrize("rev", [False, True])
def test_bracket_walks_down_from_the_largest_tau_either_order(rev):
    pts = [(3.0, _pt(-1)), (2.0, _pt(-0.5)), (1.0, _pt(0.2)), (0.0, _pt(0.5))]
    if rev:
        pts = pts[::-1]
    assert libchar.Char.bracket(pts, None, 0.1) == (2.0, 1.0)
    assert libchar.Char.bracket([(t, _pt(0.3)) for t, _ in pts], None, 0.1) is None   # fails at the largest
    assert libchar.Char.bracket([(t, _pt(-0.3)) for t, _ in pts], None, 0.1) is None  # never fails


def test_ung_bracket_is_the_first_crossing_in_rising_amplitude():
    pts = [(0.2, 0.01), (0.4, 0.02), (0.6, 0.9), (0.8, 1.7), (1.0, 1.8)]
    assert benches.ung_bracket(pts) == ((0.4, 0.02), (0.6, 0.9))
    assert benches.ung_bracket([(a, 0.0) for a, _ in pts]) is None


@pytest.mark.parametrize("order", [("v(a)", "v(b)"), ("v(b)", "v(a)")])
def test_breakpoints_follow_the_node_that_moves_most_either_order(order):
    """Node a moves 0.9 V in the second step, b 0.09 V: at 2 % of 1.8 V that is
    int(0.9 / 0.036) time points (24 in floating point) between t = 1 and 2 ns,
    whichever node is listed first (b alone would give 2)."""
    W = spice.Waves({"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 0.0, 0.9], "v(b)": [0.0, 0.0, 0.09]}, "time")
    bps = spice.breakpoints(W, list(order), 1.8, 3e-9, 0.02)
    assert len(bps) == int(0.9 / (0.02 * 1.8)) == 24 and all(1e-9 < t < 2e-9 for t in bps)


# ---- the characterisation's CPU against its target (cost.target_rows) ----------------------

@pytest.mark.parametrize("rows", [(1500.0, 500.0), (500.0, 1500.0)])
def test_char_cpu_target_at_the_limit_passes(rows):
    from fustr.char import cost
    assert bench()["cost_target_cpu"] == 2000                  # issue 13: both rows, three corners
    runs = {"hd272": {"cpu_total": rows[0]}, "hd238": {"cpu_total": rows[1]}}
    assert cost.target_rows(runs) == []


@pytest.mark.parametrize("rows", [(1500.5, 500.0), (500.0, 1500.5)])
def test_char_cpu_target_just_past_is_a_row(rows):
    from fustr.char import cost
    runs = {"hd272": {"cpu_total": rows[0]}, "hd238": {"cpu_total": rows[1]}}
    out = cost.target_rows(runs)
    assert len(out) == 1 and out[0]["measured"].startswith("2000.5 s") and out[0]["goal"] == "<= 2000 s"


# ---- issue 16: pulse-width and data-rise judges, the constraint margin, the Liberty model ----------

def _waves(t, **vecs):
    """A spice.Waves over time points t with vectors v(<name>) (volts)."""
    cols = {"time": list(t)}
    cols.update({f"v({k.lower()})": list(v) for k, v in vecs.items()})
    return spice.Waves(cols, "time")


def _char(cell="dom_or4_1"):
    ch = libchar.Char.__new__(libchar.Char)
    ch.cfg, ch.vdd = bench(), VDD
    return ch


N = {"X": "x", "CLK": "clk", "A0": "a0", "DYN": "dyn"}


@pytest.mark.parametrize("peak, ok", [(0.91, True), (0.90, True), (0.89, False)])
def test_pulse_high_judge(peak, ok):
    # min pulse width high: the output must reach settled_frac (0.90) VDD
    W = _waves([0, 1e-9, 2e-9], x=[0, peak * VDD, 0], clk=[0, VDD, 0])
    m = _char().judge_pulse_high("X")(W, N)
    assert (libchar.constraint_score(m, None, PUSH) <= 0) is ok


@pytest.mark.parametrize("out, rail, ok", [(0.09, 0.91, True), (0.11, 0.91, False), (0.09, 0.89, False),
                                           (0.11, 0.89, False)])
def test_pulse_low_judge(out, rail, ok):
    # min pulse width low: at the end of the next evaluate the output below 0.10 VDD and
    # the dynamic rail above 0.90 VDD (min_precharge in bench.yaml), each term alone
    W = _waves([0, 1e-9, 2e-9], x=[VDD, out * VDD, out * VDD], dyn=[0, rail * VDD, rail * VDD],
               clk=[0, VDD, VDD])
    m = _char().judge_pulse_low("X", "DYN")(W, N)
    assert (libchar.constraint_score(m, None, PUSH) <= 0) is ok


@pytest.mark.parametrize("peak, ok", [(0.91, True), (0.89, False)])
def test_data_rise_judge_needs_the_output_settled(peak, ok):
    # setup to the CLK fall: the output must reach 0.90 VDD after the data rise
    W = _waves([0, 1e-9, 1.1e-9, 1.3e-9, 3e-9], a0=[0, 0, VDD, VDD, VDD], x=[0, 0, 0, peak * VDD, 0],
               clk=[VDD] * 5)
    m = _char().judge_data("X", "A0")(W, N)
    s = libchar.constraint_score(m, 200e-12, PUSH)       # a settled delay well above this one
    assert (s <= 0) is ok
    if ok:
        # data 50 % at 1.05 ns; X 50 % on its ramp from 1.1 ns to peak at 1.3 ns
        assert m["delay"] == pytest.approx(1.1e-9 + 0.2e-9 * 0.5 / peak - 1.05e-9, rel=1e-6)


@pytest.mark.parametrize("margin, ok", [(-0.001, True), (0.0, True), (0.001, False)])
def test_constraint_margin_term(margin, ok):
    assert (libchar.constraint_score({"margin": margin}, None, PUSH) <= 0) is ok
    # the margin and the glitch are both terms: either alone fails the point
    assert (libchar.constraint_score({"margin": margin, "glitch": -1}, None, PUSH) <= 0) is ok
    assert libchar.constraint_score({"margin": -1, "glitch": 0.001}, None, PUSH) > 0


def _lib_result(kind):
    """A characterisation result for the Liberty writer (made-up numbers)."""
    cell = {"domino": "dom_or4_1", "dcvs": "dcvs_and2_1"}[kind]
    sl, ld = [20e-12, 80e-12], [1e-15, 4e-15]
    pt = {"delay": 1e-10, "trans": 5e-11, "energy": 1e-14}
    pts = {(i, j): {"rise": dict(pt), "fall": dict(pt)} for i in range(2) for j in range(2)}
    cs = bench()["liberty"]["constraint_slews"]
    tab = lambda v: {"values": [[v * (1 + i + j) for j in range(len(cs))] for i in range(len(cs))],
                     "how": [["interpolated"] * len(cs)] * len(cs)}
    ins = ci.inputs(cell)
    outs = ci.outputs(cell)
    arcs = [{"related": "CLK", "pin": o, "sense": "positive_unate", "type": "combinational", "points": pts}
            for o in outs]
    if kind == "domino":
        arcs += [{"related": p, "pin": "X", "sense": "positive_unate", "type": "combinational",
                  "points": pts, "rise_only": True} for p in ins]
        cons = {p: {"setup_rising": {"fall": tab(-1e-11)}, "hold_rising": {"fall": tab(1e-10)},
                    "setup_falling": {"rise": tab(1e-10)}} for p in ins}
    else:
        cons = {p: {"setup_rising": {"rise": tab(-1e-11), "fall": tab(-2e-11)},
                    "hold_falling": {"rise": tab(-1e-10), "fall": tab(-9e-11)}} for p in ins}
    caps = {p: {"c": 1e-15, "rise": 1e-15, "fall": 1e-15, "rise_when": f"{p} rising", "fall_when": f"{p} falling"}
            for p in ins + ["CLK"]}
    r = {"slews": sl, "loads": ld, "arcs": arcs, "pincaps": caps, "constraints": cons,
         "constraint_slews": cs, "leakage": [{"when": "!CLK", "value": 1e-11}],
         "min_pulse": {"high": {"values": [1.2e-10, 4e-10, 2.5e-9]}, "low": {"values": [8e-11, 4e-10, 2.5e-9]}}}
    return cell, r


@pytest.mark.parametrize("kind", ["domino", "dcvs"])
def test_liberty_writes_the_domino_timing_model(kind):
    cell, r = _lib_result(kind)
    g = "\n".join(liberty.cell_group(cell, r, 10.0, f"fustr_hd__{cell}"))
    assert "dont_use : true;" in g
    assert "function" not in g                         # no function of CLK on a dynamic output
    assert "timing_type : combinational;\n" not in g.split('related_pin : "CLK";', 1)[1].split("}", 1)[0]
    assert g.count("timing_type : rising_edge;") == len(ci.outputs(cell))
    assert g.count("timing_type : falling_edge;") == len(ci.outputs(cell))
    assert g.count("timing_type : min_pulse_width;") == 1
    tree = liberty.parse("library (x) {\n" + g + "\n}\n")
    cg = tree["groups"][0]["groups"][0]
    for pg in cg["groups"]:
        for tg in pg["groups"]:
            if tg["name"] != "timing" or tg["attrs"].get("related_pin") != "CLK":
                continue
            typ = tg["attrs"]["timing_type"]
            names = sorted(t["name"] for t in tg["groups"])
            if typ == "rising_edge":                  # evaluate: the output rises
                assert names == ["cell_rise", "rise_transition"]
            elif typ == "falling_edge":               # precharge: it falls
                assert names == ["cell_fall", "fall_transition"]
    if kind == "domino":
        assert g.count("timing_type : setup_falling;") == len(ci.inputs(cell))
        assert g.count("timing_type : hold_rising;") == len(ci.inputs(cell))
    else:
        assert g.count("timing_type : hold_falling;") == len(ci.inputs(cell))
        assert "setup_falling" not in g


@pytest.mark.parametrize("kind", ["domino", "dcvs"])
def test_liberty_entry_without_value_is_a_comment_and_a_listed_miss(kind):
    # a sweep with no passing offset: the table is not written (never a made-up value), a
    # comment says so, and missing_entries (the unmet rows) names it; a result without
    # any pulse-width measurement is refused
    cell, r = _lib_result(kind)
    assert liberty.missing_entries(r) == []
    p = ci.inputs(cell)[0]
    typ = next(iter(r["constraints"][p]))
    e = next(iter(r["constraints"][p][typ]))
    bad = copy.deepcopy(r)
    bad["constraints"][p][typ][e]["values"][2][1] = None
    g = "\n".join(liberty.cell_group(cell, bad, 10.0, "x"))
    assert f"pin {p} {typ} {e} {e}_constraint: no value" in g
    assert liberty.missing_entries(bad) == [f"pin {p} {typ} {e}_constraint"]
    assert g.count(f"{e}_constraint (") == "\n".join(liberty.cell_group(cell, r, 10.0, "x")).count(
        f"{e}_constraint (") - 1
    bad = copy.deepcopy(r)
    bad["min_pulse"]["low"]["values"][0] = None
    g = "\n".join(liberty.cell_group(cell, bad, 10.0, "x"))
    assert "CLK min_pulse_width low fall_constraint: no value" in g and "CLK min_pulse_width high" not in g
    assert liberty.missing_entries(bad) == ["CLK min_pulse_width low"]
    bad = copy.deepcopy(r)
    del bad["min_pulse"]
    with pytest.raises(ValueError, match="min pulse"):
        liberty.cell_group(cell, bad, 10.0, "x")


def test_entry_rows_name_each_entry_without_value():
    cell, r = _lib_result("domino")
    bad = copy.deepcopy(r)
    bad["min_pulse"]["low"]["values"][1] = None
    libs = {"tt": {cell: r}, "ss": {cell: bad}, "ff": {cell: r}}
    rows = run.entry_rows(libs, "hd272")
    assert [x["target"] for x in rows] == [f"hd272 {cell} Liberty CLK min_pulse_width low at ss"]
    assert run.entry_rows({"tt": {cell: r}, "ss": {cell: r}, "ff": {cell: r}}, "hd272") == []


def _hold(pass_):
    return {"DYN": {"pass": pass_, "cycles_min": 1.5, "long_min": 1.4, "out_max_cycles": 0.01,
                    "out_max_long": 0.02}}


@pytest.mark.parametrize("tt, tt125, n", [(True, True, 0), (False, True, 1), (True, False, 1), (None, True, 1)])
def test_hold_rows(tt, tt125, n):
    S = {"tt": {"dom_or8_1": {"hold": {"tt": _hold(tt)}} if tt is not None else {}},
         "tt125": {"dom_or8_1": {"hold": {"tt125": _hold(tt125)}}}}
    rows = run.hold_rows(S, ["dom_or8_1", "inv_1"], "hd272")
    assert len(rows) == n, rows
def test_constraint_table_orientation():
    # values[i][j]: i the data (constrained pin) slew, j the CLK (related pin) slew, as the template says
    cell, r = _lib_result("domino")
    p = ci.inputs(cell)[0]
    r["constraints"][p]["hold_rising"]["fall"]["values"] = [[1e-12, 2e-12, 3e-12], [4e-12, 5e-12, 6e-12],
                                                            [7e-12, 8e-12, 9e-12]]
    g = "\n".join(liberty.cell_group(cell, r, 10.0, "x"))
    blk = g.split("timing_type : hold_rising;", 1)[1].split("values (", 1)[1].split(");", 1)[0].replace("\\", " ")
    assert liberty.nums(blk) == pytest.approx([0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007, 0.008, 0.009])


def _fake_rec(tmp_path, cell):
    net = tmp_path / f"{cell}.spice"
    net.write_text(f".subckt {cell} a\n.ends\n")
    ports = list(C.CELLS[cell]["pins"]) + ["VPWR", "VGND", "VPB", "VNB"] + \
        (["P_DYN"] if ci.kind(cell) == "domino" else ["P_D1"])
    return {"cell": cell, "full": cell, "netlist": str(net), "ports": ports}


def _stim(waves, ck, stop):
    return ({k: (w.pwl() if hasattr(w, "pwl") else w) for k, w in waves.items()}, ck.pwl(), stop)


@pytest.mark.parametrize("cell", ["dom_or4_1", "dcvs_xor2_1"])
def test_sweep_stimulus_made_again_later_is_the_same(tmp_path, cell):
    # bisection calls a sweep's make(tau) after every sweep is defined: a value the make
    # function did not bind when it was made (a loop variable) would give another
    # sweep's stimulus (the bug of the first draft: DCVS setup points ran with the last
    # input's vectors and stop time)
    ch = libchar.Char("tt", cell, _fake_rec(tmp_path, cell))
    ch.new("t")
    if ci.kind(cell) == "domino":
        ins = ci.inputs(cell)
        vw, low = {p: int(p == ins[-1]) for p in ins}, {p: 0 for p in ins}
        ch.domino_constraints(ins[-1], vw, low, 150e-12)
        ch.pulse_sweeps(vw, low, "X", "DYN", 150e-12)
    else:
        ch.dcvs_constraints(ci.true_inputs(cell), {})
    placed = {p.tag: _stim(p.waves, p.clk, p.stop) for p in ch.points}
    assert len(ch.sweep_defs) > 20
    for name, (make, *_rest) in ch.sweep_defs.items():
        for k, tau in enumerate(ch.sweep_grid[name]):
            assert _stim(*make(tau)) == placed[f"s_{name}_{k}"], name


# ---- setup glitch above the clock feedthrough (Char.rebase), feedthrough rows (run.feedthrough_rows) ----

@pytest.mark.parametrize("excess, ok", [(0.09, True), (0.10, True), (0.11, False)])
def test_setup_glitch_is_taken_above_the_settled_reference(excess, ok):
    # the output's peak with the data settled before CLK is 0.13 VDD (a clock edge's feedthrough);
    # a late data edge fails only when it adds more than glitch_frac (0.10) VDD to it
    ch = _char()
    ch.sweep_base = {"sf": "rf"}
    base = 0.13 * VDD
    r = {"sweeps": {"rf": [(0.0, {"peaks": [base], "glitch": libchar.glitch_margin([base], VDD)})],
                    "sf": [(1e-10, {"peaks": [base + excess * VDD],
                                    "glitch": libchar.glitch_margin([base + excess * VDD], VDD)})]}}
    ch.rebase(r)
    m = r["sweeps"]["sf"][0][1]
    assert (libchar.constraint_score(m, None, PUSH) <= 1e-12) is ok
    assert r["sweeps"]["rf"][0][1]["glitch"] > 0        # the reference itself is judged elsewhere (feedthrough)


def _ft_libs(v_tt, v_ss):
    return {"tt": {"domkc_or8_1": {"feedthrough": {"X": [v_tt, 0.05, 0.02]}}, "inv_1": {}},
            "ss": {"domkc_or8_1": {"feedthrough": {"X": [v_ss, 0.05, 0.02]}}},
            "ff": {"domkc_or8_1": {"feedthrough": {"X": [0.05, 0.05, 0.02]}}}}


@pytest.mark.parametrize("v_tt, v_ss, n", [(0.10, 0.10, 0), (0.101, 0.09, 1), (0.09, 0.101, 1), (0.13, 0.12, 2)])
def test_feedthrough_rows(v_tt, v_ss, n):
    rows = run.feedthrough_rows(_ft_libs(v_tt, v_ss), "hd272")
    assert len(rows) == n, rows
    assert all("CLK slew 20 ps" in r["target"] for r in rows)


def test_feedthrough_not_measured_is_a_row():
    libs = _ft_libs(0.05, 0.05)
    del libs["ss"]["domkc_or8_1"]["feedthrough"]
    rows = run.feedthrough_rows(libs, "hd272")
    assert len(rows) == 1 and rows[0]["measured"] == "not measured"


@pytest.mark.parametrize("verdict, n", [({"ok": True}, 0), (None, 1),
                                        ({"ok": False, "i_eval_hold": 8.9e-5, "i_ref": 1.8e-11, "hold_pass": False}, 1),
                                        ({"ok": False, "i_eval_hold": 1e-12, "i_ref": 1.8e-11, "hold_pass": False}, 1)])
def test_release_row_of_the_bulk_driven_keeper(monkeypatch, verdict, n):
    monkeypatch.setattr(report, "domkb_verdict", lambda res: verdict)
    assert len(run.release_rows({"cells": ["domkb_or8_1"]}, "hd272")) == n
    assert run.release_rows({"cells": ["dom_or8_1"]}, "hd272") == []


def test_a_timing_group_without_any_table_is_not_written():
    # OpenSTA warns on a timing group with no table (Warning 1311): when both edges of a
    # check have no value, only the comments remain
    cell, r = _lib_result("domino")
    p = ci.inputs(cell)[0]
    bad = copy.deepcopy(r)
    bad["constraints"][p]["hold_rising"]["fall"]["values"][0][0] = None
    g = "\n".join(liberty.cell_group(cell, bad, 10.0, "x"))
    pin = g.split(f'pin ("{p}")', 1)[1].split('pin ("', 1)[0]
    assert "timing_type : hold_rising;" not in pin and "hold_rising fall fall_constraint: no value" in pin
    assert "timing_type : setup_rising;" in pin
    bad["min_pulse"]["low"]["values"][0] = None
    bad["min_pulse"]["high"]["values"][2] = None
    g = "\n".join(liberty.cell_group(cell, bad, 10.0, "x"))
    assert "min_pulse_width;" not in g and g.count("CLK min_pulse_width") == 2


# ---- the Liberty parser refuses text it does not read (liberty.parse) ----------------------

@pytest.mark.parametrize("text, where", [
    ("", "no group"),
    ("garbage", "no group"),
    ("library (x) {\n  cell (a) {\n    area : 1;\n", "line 2: group cell (a) not closed"),
    ("library (x) {\n}\n}\n", "line 3: '}' closes no group"),
    ("library (x) {\n  /* two\n  lines */\n  cell (a) { \\\n  area : 1; }\n}\n}\n", "line 7: '}' closes no group"),
    ("library (x) {\n  { area : 1; }\n}\n", "line 2: '{' without a group name"),
], ids=["empty", "not-liberty", "unclosed", "extra-brace", "extra-brace-after-comment-and-continuation",
        "brace-without-name"])
def test_liberty_parse_refuses_what_it_does_not_read(text, where):
    with pytest.raises(liberty.LibertyError, match=re.escape(where)):
        liberty.parse(text)


def test_liberty_parse_reads_the_committed_files():
    for f in sorted((ROOT / "views").glob("*/lib/*.lib")):
        lib = liberty.parse(f.read_text())["groups"][0]
        assert lib["name"] == "library" and any(g["name"] == "cell" for g in lib["groups"]), f


def test_function_compare_corner_session_without_result_fails_every_cell(tmp_path):
    """A corner session that did not finish (no _meta) fails each cell's function
    verdict at that corner, with its reason; no crash, no pass."""
    row = _TmpRow(**vars(Row.load("hd272")))
    row.tmp = tmp_path
    out = views.function_compare(row, ["inv_1", "tiehi"], {"tt": {"inv_1": {}}})
    assert set(out["tt"]) == {"inv_1", "tiehi"}
    for r in out["tt"].values():
        assert r["ok"] is False and "no result" in r["mismatches"][0], r
