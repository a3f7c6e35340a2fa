"""fustr.xcheck, the independent checker of the Liberty files (issue 15 item 5).

Fast tests drive its pieces with synthetic inputs (expression evaluator,
vectors, Liberty reader, tolerance gate on both sides, worst over vectors in
both orders, refusals).  The ngspice tests run the CI subset (xcheck.yaml
`ci`: inv_1, dom_or4_1, dcvs_xor2_1 of hd272 at tt) once, then plant one fault
of each kind in a copy of the tt Liberty and require the checker to fail with
a message naming cell, pin, entry and point that the unplanted file does not
give.  Decks whose text is unchanged reuse the stored result of the first run
(build/xcheck/cache), so only the decks a fault changes run again."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from fustr.xcheck import cons, libread, logic, run
from fustr.xcheck.plan import Plan, point_indices

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "views" / "hd272" / "lib" / "fustr_hd__tt_025C_1v80.lib"
EXT = ROOT / "build" / "hd272" / "char" / "ext"
CFG = run.config()
CELLS = CFG["ci"]["cells"]


# ---- expressions, cells, vectors ------------------------------------------------
def test_evaluate_liberty_and_spec_expressions():
    env = {"A": 1, "B": 0, "S": 1, "A0": 0, "A1": 1, "CLK": 1, "X": 0}
    assert logic.evaluate("A ^ B", env) == 1
    assert logic.evaluate("!(A & B)", env) == 1
    assert logic.evaluate("CLK&!X", env) == 1
    assert logic.evaluate("S ? A1 : A0", env) == 1
    assert logic.evaluate("A'", env) == 0
    assert logic.evaluate("A0 | A1 | B", env) == 1
    with pytest.raises(logic.ExprError):
        logic.evaluate("A & Q", env)
    with pytest.raises(logic.ExprError):
        logic.evaluate("A &", env)


def test_cell_kinds_and_vectors():
    d = logic.Cell("dcvs_xor2_1", [])
    assert d.kind == "dcvs" and d.true_inputs == ["A", "B"]
    assert d.levels({"A": 1, "B": 0}) == {"A": 1, "B": 0, "A_N": 0, "B_N": 1}
    assert d.outs({"A": 1, "B": 0}) == {"X": 1, "X_N": 0}
    assert d.outs({"A": 1, "B": 0}, clk=0) == {"X": 0, "X_N": 0}
    assert len(d.vectors(4)) == 4
    w = logic.Cell("dom_or16_1", [])
    assert w.kind == "domino" and len(w.vectors(4)) == 2 + 16 + 16
    assert logic.Cell("inv_1", []).kind == "static"
    assert logic.Cell("tiehi", []).kind == "tie"
    assert logic.Cell("domkb_or8_1", []).bias == ["VBK"]


def test_point_indices_smallest_middle_largest():
    assert point_indices(5) == [0, 2, 4]
    assert point_indices(3) == [0, 1, 2]
    assert point_indices(1) == [0]


# ---- the Liberty reader: a garbled file is a failure ------------------------------
def test_reader_reads_the_committed_liberty():
    lib = libread.read(TT)
    assert lib.corner == "tt" and lib.vdd == 1.8 and lib.temp == 25.0
    assert "dom_or4_1" in lib.cells and lib.cells["inv_1"].leakage


@pytest.mark.parametrize("garble", ["unclosed", "values", "unit", "header", "missing"])
def test_garbled_liberty_fails(tmp_path, garble):
    text = TT.read_text()
    if garble == "unclosed":
        text = text.rstrip().rstrip("}")
    elif garble == "values":
        text, n = re.subn(r'values \("([-0-9.]+),', r'values ("\1, 7,', text, count=1)   # one row one longer
        assert n == 1
    elif garble == "unit":
        text = text.replace('time_unit : "1ns"', 'time_unit : "1fs"')
    elif garble == "header":
        text = text.replace("nom_voltage : 1.80;", "nom_voltage : 1.70;")
    p = tmp_path / "bad.lib"
    if garble != "missing":
        p.write_text(text)
    with pytest.raises(libread.LibReadError):
        libread.read(p)
    lib, plans, rows = run.make_plans(p, EXT, ["inv_1"], CFG)
    assert lib is None and not plans and rows and not rows[0]["ok"]


def test_missing_netlist_and_bias_pin_are_failures(tmp_path):
    lib, plans, rows = run.make_plans(TT, tmp_path / "noext", ["inv_1"], CFG)
    assert not plans and len(rows) == 1 and not rows[0]["ok"] and "nets.json" in rows[0]["msg"]
    lib, plans, rows = run.make_plans(TT, tmp_path, ["nokit_cell"], CFG)
    assert not plans and rows and not rows[0]["ok"]


# ---- the tolerance gate, both sides ----------------------------------------------
class _P(Plan):
    def __init__(self):
        self.cfg = CFG


@pytest.mark.parametrize("what", ["delay", "transition", "power", "capacitance", "leakage"])
def test_tolerance_gate_just_inside_passes_just_outside_fails_on_both_sides(what):
    P = _P()
    rel, ab = CFG["tolerance"][what]["rel"], CFG["tolerance"][what]["abs"]
    sim = 100 * ab
    lim = rel * sim + ab
    assert P.compare(what, sim + 0.999 * lim, sim)[0]
    assert P.compare(what, sim - 0.999 * lim, sim)[0]
    assert not P.compare(what, sim + 1.001 * lim, sim)[0]
    assert not P.compare(what, sim - 1.001 * lim, sim)[0]
    assert not P.compare(what, None, sim)[0] and not P.compare(what, sim, None)[0]


def test_tolerances_are_the_stated_ones():
    """The values README.md states and argues for (a change is a change of the README too)."""
    assert CFG["tolerance"] == {"delay": {"rel": 0.05, "abs": 2.0e-3}, "transition": {"rel": 0.05, "abs": 2.0e-3},
                                "power": {"rel": 0.10, "abs": 5.0e-4}, "capacitance": {"rel": 0.05, "abs": 2.0e-5},
                                "leakage": {"rel": 0.10, "abs": 1.0e-3}}
    k = CFG["constraint"]
    assert (k["d_frac"], k["d_min"], k["d_ramp"]) == (0.15, 20.0e-12, 0.02)


def test_tolerances_catch_each_fault_kind():
    """The stated faults move a value by far more than the tolerance."""
    for what in ("delay", "transition", "power", "capacitance", "leakage"):
        t = CFG["tolerance"][what]
        assert t["rel"] <= 0.10          # a factor of 2, a halving: 100 % / 50 %
    assert CFG["constraint"]["d_frac"] < 0.5


# ---- worst over vectors, unequal inputs in both orders ------------------------
def _leak_plan():
    lib = libread.read(TT)
    rec = {"ports": ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], "netlist": "x", "full": "fustr_hd__inv_1"}
    return Plan(lib, lib.cells["inv_1"], rec, CFG)


@pytest.mark.parametrize("order", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_leakage_is_compared_with_the_worst_state_in_either_order(order):
    P = _leak_plan()
    insts = [("s0", (("leak", 0), {"i": "a", "ia": "a", "ib": "a"})),
             ("s1", (("leak", 0), {"i": "b", "ia": "b", "ib": "b"}))]
    cur = {"a": -order[0], "b": -order[1]}
    worst = max(order) * 1.8e9
    rows = P.judge_leak("A", worst, insts)(lambda did, n: cur[n])
    assert rows[0]["ok"] and abs(rows[0]["sim"] - worst) < 1e-12
    rows = P.judge_leak("A", min(order) * 1.8e9, insts)(lambda did, n: cur[n])
    assert not rows[0]["ok"]                      # the least state written where the worst belongs


@pytest.mark.parametrize("order", [(1.0e-15, 2.0e-15), (2.0e-15, 1.0e-15)])
def test_capacitance_is_compared_with_the_worst_phase_in_either_order(order):
    P = _leak_plan()
    insts = [("ph0", (("arcs", 0), {"q1": "r0", "q2": "f0"})), ("ph1", (("arcs", 0), {"q1": "r1", "q2": "f1"}))]
    q = {"r0": -order[0] * 1.8, "r1": -order[1] * 1.8, "f0": order[1] * 1.8, "f1": order[0] * 1.8}
    worst = max(order) * 1e12
    at = {"rise_capacitance": f"{worst:.6f}", "fall_capacitance": f"{worst:.6f}", "capacitance": f"{worst:.6f}"}
    rows = P.judge_caps("A", at, insts)(lambda did, n: q[n])
    assert all(r["ok"] for r in rows), [r["msg"] for r in rows]
    at = {"rise_capacitance": f"{min(order) * 1e12:.6f}", "fall_capacitance": f"{worst:.6f}"}
    rows = P.judge_caps("A", at, insts)(lambda did, n: q[n])
    assert [r["ok"] for r in rows] == [False, True]      # the least phase written where the worst belongs


def test_leakage_negative_value_and_unsettled_state_fail():
    P = _leak_plan()
    insts = [("s0", (("leak", 0), {"i": "a", "ia": "a", "ib": "b"}))]
    rows = P.judge_leak("A", -1e-4, insts)(lambda did, n: {"a": 0.0, "b": 0.0}[n])
    assert not rows[0]["ok"] and "negative" in rows[0]["msg"]
    rows = P.judge_leak("A", 1.0, insts)(lambda did, n: {"a": -1e-9, "b": -0.5e-9}[n])
    assert not rows[0]["ok"] and "settling" in rows[0]["msg"]


def test_constraint_verdict_needs_pass_at_plus_d_and_a_fail_at_minus_d():
    P = _leak_plan()
    ok_ = lambda M: (True, "ok")
    bad = lambda M: (False, "bad")
    mk = lambda plus, minus: cons.judge_pm(P, "A0", "CLK", "setup_rising fall_constraint", "[0,0]", 1e-10, 2e-11,
                                           {"+d": (1.2e-10, plus), "-d": (0.8e-10, minus)})(None)[0]
    assert mk([("v0", ok_), ("v1", ok_)], [("v0", ok_), ("v1", bad)])["ok"]
    assert mk([("v0", ok_), ("v1", ok_)], [("v0", bad), ("v1", ok_)])["ok"]
    assert not mk([("v0", ok_), ("v1", bad)], [("v0", bad), ("v1", bad)])["ok"]     # optimistic
    assert not mk([("v0", bad), ("v1", ok_)], [("v0", bad), ("v1", bad)])["ok"]
    assert not mk([("v0", ok_), ("v1", ok_)], [("v0", ok_), ("v1", ok_)])["ok"]     # pessimistic by > d


def test_d_is_the_largest_of_its_three_terms():
    P = _leak_plan()
    k = CFG["constraint"]
    assert cons.d_of(P, 1e-9, 0, 0) == pytest.approx(k["d_frac"] * 1e-9)
    assert cons.d_of(P, 1e-12, 0, 0) == pytest.approx(k["d_min"])
    assert cons.d_of(P, 1e-12, 5e-9, 5e-9) == pytest.approx(k["d_ramp"] * 1e-8)


# ---- ngspice: the CI subset and the planted faults ---------------------------------
@pytest.fixture(scope="module")
def extracted(need):
    need("ngspice", "magic")
    from fustr.char.extract import extract
    from fustr.char.row import Row
    row = Row.load("hd272", None)          # build/hd272/mag (`make hd272`)
    for c in CELLS:
        if not (EXT / c / "nets.json").exists():
            extract(row, c)
    return EXT


@pytest.fixture(scope="module")
def baseline(extracted):
    rows, stats = run.check([("hd272", TT)], lambda r: extracted, CELLS, workers=2, progress=lambda s: None)
    return rows


def key(r):
    return (r["cell"], r["pin"], r.get("related"), r["entry"], r["point"])


def test_ci_subset_checks_every_entry_type(baseline):
    kinds = {r.get("kind") or r["entry"].split(" ")[0] for r in baseline}
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
              "rise_capacitance", "fall_capacitance", "leakage_power", "timing_sense",
              "setup_rising fall_constraint", "hold_rising fall_constraint", "setup_falling rise_constraint",
              "setup_rising rise_constraint", "hold_falling rise_constraint",
              "min_pulse_width rise_constraint (high)", "min_pulse_width fall_constraint (low)"):
        assert k in kinds, k
    # no row of the subset failed for want of a run or a measurement
    assert not [r for r in baseline if "not measured" in r["msg"] or "ngspice run failed" in r["msg"]]
    # inv_1 agrees everywhere (the checker's own accuracy on a plain gate)
    assert all(r["ok"] for r in baseline if r["cell"] == "inv_1"), [r["msg"] for r in baseline
                                                                    if r["cell"] == "inv_1" and not r["ok"]]


def _cell_span(text, full):
    a = text.index(f'cell ("{full}")')
    b = text.find("    cell (", a + 10)
    return a, (b if b > 0 else len(text))


def _edit_cell(text, full, fn):
    a, b = _cell_span(text, full)
    return text[:a] + fn(text[a:b]) + text[b:]


def _pin_span(seg, pin):
    a = seg.index(f'pin ("{pin}")')
    b = seg.find("        pin (", a + 5)
    return a, (b if b > 0 else len(seg))


def _edit_pin(text, full, pin, fn):
    def f(seg):
        a, b = _pin_span(seg, pin)
        return seg[:a] + fn(seg[a:b]) + seg[b:]
    return _edit_cell(text, full, f)


def _table_values(seg, head):
    """(start, end) of the values ( ... ); of the first table after `head`."""
    h = seg.index(head)
    a = seg.index("values (", h)
    b = seg.index(");", a)
    return a, b


def _map_values(seg, head, fn):
    a, b = _table_values(seg, head)
    body = seg[a:b]
    nums = re.findall(r"-?\d+\.\d+", body)
    rows = body.count('"') // 2
    n = len(nums)
    cols = n // rows
    new = [fn(k // cols, k % cols, float(x)) for k, x in enumerate(nums)]
    it = iter(new)
    body2 = re.sub(r"-?\d+\.\d+", lambda m: f"{next(it):.5f}", body)
    return seg[:a] + body2 + seg[b:]


def plant(text, kind, baseline):
    if kind == "table_x2":
        return _edit_pin(text, "fustr_hd__inv_1", "Y",
                         lambda s: _map_values(s, 'cell_rise ("delay_tpl")', lambda i, j, v: 2 * v))
    if kind == "rise_fall_swap":
        return _edit_pin(text, "fustr_hd__inv_1", "Y", lambda s: s.replace('cell_rise ("', "@@R").replace(
            'cell_fall ("', 'cell_rise ("').replace("@@R", 'cell_fall ("'))
    if kind == "transition_swap":
        return _edit_pin(text, "fustr_hd__inv_1", "Y", lambda s: s.replace('rise_transition ("', "@@R").replace(
            'fall_transition ("', 'rise_transition ("').replace("@@R", 'fall_transition ("'))
    if kind == "sense_flip":
        return _edit_pin(text, "fustr_hd__inv_1", "Y",
                         lambda s: s.replace("timing_sense : negative_unate", "timing_sense : positive_unate"))
    if kind == "setup_hold_swap":
        return _edit_pin(text, "fustr_hd__dom_or4_1", "A0", lambda s: s.replace(
            "timing_type : setup_rising", "@@S").replace("timing_type : hold_rising",
                                                          "timing_type : setup_rising").replace(
            "@@S", "timing_type : hold_rising"))
    if kind == "min_over_vectors":
        # dom_or4_1 X <- CLK rising_edge cell_rise: at the checked points, the least over the
        # evaluating vectors (as the checker measured them) in place of the Liberty's value
        least = {}
        for r in baseline:
            if (r["cell"], r["pin"], r.get("related"), r.get("kind")) == ("dom_or4_1", "X", "CLK", "cell_rise"):
                i, j = map(int, r["point"][1:].split("]")[0].split(","))
                least[(i, j)] = min(x[0] for x in r["per"])

        def f(seg):
            h = seg.index("timing_type : rising_edge")
            return seg[:h] + _map_values(seg[h:], 'cell_rise ("delay_tpl")',
                                         lambda i, j, v: least.get((i, j), v)) 
        return _edit_pin(text, "fustr_hd__dom_or4_1", "X", f)
    if kind == "cap_halved":
        return _edit_pin(text, "fustr_hd__inv_1", "A", lambda s: re.sub(
            r"rise_capacitance : ([0-9.]+)", lambda m: f"rise_capacitance : {float(m.group(1)) / 2:.6f}", s))
    if kind == "leak_sign":
        return _edit_cell(text, "fustr_hd__inv_1", lambda s: s.replace(
            'when : "A";\n            value : 0.', 'when : "A";\n            value : -0.'))
    raise KeyError(kind)


# what each fault must produce: a failing row of this cell, pin, entry (kind) at these points
EXPECT = {
    "table_x2": ("inv_1", "Y", "cell_rise", 3),
    "rise_fall_swap": ("inv_1", "Y", "cell_rise", 3),
    "transition_swap": ("inv_1", "Y", "rise_transition", 3),
    "sense_flip": ("inv_1", "Y", "timing_sense", 1),
    "setup_hold_swap": ("dom_or4_1", "A0", "hold_rising fall_constraint", 1),
    "min_over_vectors": ("dom_or4_1", "X", "cell_rise", 1),
    "cap_halved": ("inv_1", "A", "rise_capacitance", 1),
    "leak_sign": ("inv_1", "-", "leakage_power", 1),
}


@pytest.mark.parametrize("kind", list(EXPECT))
def test_planted_fault_fails_the_checker(tmp_path, baseline, extracted, kind):
    text = TT.read_text()
    bad = plant(text, kind, baseline)
    assert bad != text, f"planting {kind} changed nothing"
    p = tmp_path / TT.name
    p.write_text(bad)
    rows, stats = run.check([("hd272", p)], lambda r: extracted, CELLS, workers=2, progress=lambda s: None)
    before = {key(r): r for r in baseline}
    new = [r for r in rows if not r["ok"] and (key(r) not in before or before[key(r)]["ok"]
                                               or before[key(r)]["msg"] != r["msg"])]
    cell, pin, entry, npts = EXPECT[kind]
    hit = [r for r in new if r["cell"] == cell and r["pin"] == pin
           and (r.get("kind") == entry or r["entry"].startswith(entry))]
    assert len(hit) >= npts, f"{kind}: new failures {[run.message(r) for r in new]}"
    for r in hit:
        m = run.message(r)
        assert cell in m and f"pin {pin}" in m and entry.split(" ")[0] in m and " at " in m
    out = ROOT / "build" / "xcheck" / "planted"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{kind}.txt").write_text("\n".join(run.message(r) for r in hit) + "\n")


def test_ngspice_crash_is_a_failure(tmp_path, extracted):
    """A netlist that makes ngspice stop (a garbled copy of inv_1's) fails every
    entry of the cell, never a pass."""
    rec = json.loads((extracted / "inv_1" / "nets.json").read_text())
    d = tmp_path / "ext" / "inv_1"
    d.mkdir(parents=True)
    bad = d / "inv_1.spice"
    bad.write_text(Path(rec["netlist"]).read_text().replace(".ends", "X99 a b c nokit_model\n.ends"))
    rec["netlist"] = str(bad)
    (d / "nets.json").write_text(json.dumps(rec))
    rows, stats = run.check([("hd272", TT)], lambda r: tmp_path / "ext", ["inv_1"], workers=1,
                            progress=lambda s: None, cache=False)
    assert rows and not any(r["ok"] for r in rows)
    assert any("ngspice run failed" in r["msg"] for r in rows)


def test_cached_only_cell_without_results_is_not_run_never_a_pass(tmp_path, extracted):
    rows, stats = run.check([("hd272", TT)], lambda r: extracted, ["inv_1"], workers=1, progress=lambda s: None,
                            cache=tmp_path / "empty", cached_only=True)
    assert len(rows) == 1 and not rows[0]["ok"] and rows[0]["not_run"] and rows[0]["cell"] == "inv_1"


def test_rail_of_an_output_is_the_input_of_its_output_stage():
    """domkc cells have a keeper-control device between X and an internal net
    (gate CLKB): the rail is the net on the gates of X's nfet/pfet pair to the supplies."""
    rec = {"probe_nodes": {"CLKB": "n1", "DYN": "n2", "KG": "n3"},
           "devices": {"X0": ["n3", "n1", "X", "VPB", "pfet_01v8_hvt", 0.42, 0.15],
                       "X14": ["X", "n2", "VGND", "VNB", "nfet_01v8", 0.42, 0.15],
                       "X17": ["X", "n2", "VPWR", "VPB", "pfet_01v8_hvt", 0.64, 0.15],
                       "X18": ["X", "CLK", "n3", "VNB", "nfet_01v8", 0.42, 0.15]}}
    assert cons.rail_of(rec, "X") == "P_DYN"
    del rec["devices"]["X17"]
    assert cons.rail_of(rec, "X") is None


# ---- --unmet: findings on the unmet list, a check that could not run fails ------------------
def _row(ok, lib, sim, msg="x", entry="cell_rise", file="views/hd272/lib/a.lib"):
    return {"cell": "inv_1", "pin": "Y", "related": "A", "entry": entry, "point": "[0,0]", "lib": lib,
            "sim": sim, "ok": ok, "msg": msg, "file": file}


def test_unmet_rows_list_findings_not_passes_and_the_largest_deviation_in_either_order():
    a, b = _row(False, 1.5, 1.0, "plus 50 %"), _row(False, 1.1, 1.0, "plus 10 %")
    for rows in ([a, b, _row(True, 1.0, 1.0)], [b, _row(True, 1.0, 1.0), a]):
        u = run.unmet_rows(rows)
        assert len(u) == 1 and u[0]["measured"].startswith("2 of 3 outside") and "plus 50 %" in u[0]["measured"]
    assert run.unmet_rows([_row(True, 1.0, 1.0)]) == []


@pytest.mark.parametrize("row", [_row(False, None, None, "missing netlist"),
                                 _row(False, 1.0, None, "ngspice run failed: x"),
                                 _row(False, 1.0, None, "supply current not measured")])
def test_a_check_that_could_not_run_is_not_a_finding(row):
    assert run.could_not_run(row)
    assert run.unmet_rows([row]) == []


def test_rail_of_an_r_c_netlist_matches_the_probe_by_its_net():
    """On the R+C extraction a probe sits on one node of its net's network
    (a_153_60.t11) while the output stage's gate is another (a_153_60.t2)."""
    rec = {"probe_nodes": {"DYN": "a_153_60.t11"},
           "devices": {"X0": ["X.t0", "a_153_60.t2", "VGND.t1", "VNB", "nfet_01v8", 0.42, 0.15],
                       "X1": ["X.t1", "a_153_60.t3", "VPWR.t1", "VPB", "pfet_01v8_hvt", 0.64, 0.15]}}
    assert cons.rail_of(rec, "X") == "P_DYN"
    assert cons.rail_of(dict(rec, probe_nodes={"FOOT": "a_63_60.t1"}), "X") is None
