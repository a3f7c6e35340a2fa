"""Input pin capacitance under the condition that matters (issue 15 item 2).

fustr.char.libchar measures each input's rise and fall capacitance under
every condition of bench.yaml `pincap` (`pincap_plan`: the phases an input
may legally switch in, docs/domino_timing.md section 7), `select_pincaps`
keeps the largest per edge and the condition that gave it, liberty.py writes
them with that condition in a comment, report.py's datasheet shows both.

Fast (no tool): the largest over the conditions on unequal values in both
orders; a missing, garbled or extra measurement is an error (never a 0); a
bench.yaml section that is missing or garbled is an error naming the file
and line; the Liberty and the datasheet carry the condition and refuse a
record without it.  One ngspice test: dom_or4_1 at tt, A0's evaluate rise
(CLK high, the rise discharges DYN) is larger than its precharge rise, and
the Liberty written from that result carries the evaluate value and its
condition.  Mutations: tests/mutations/pincap.yaml."""
import copy
import math
import re

import pytest

from fustr.char import cellinfo as ci
from fustr.char import libchar, liberty, report
from fustr.char.row import Row, bench

both = pytest.mark.parametrize("rev", [False, True], ids=["order", "reversed"])
EVAL = "CLK high, other inputs low, A0 rising (evaluate, discharges DYN)"


def _order(items, rev):
    return list(reversed(items)) if rev else list(items)


def _plan(rev=False):
    """A made-up plan of one static-like pin A: three rise conditions in two
    phases, two fall conditions."""
    def c(key, phase, edge, when):
        return {"key": key, "pin": "A", "phase": phase, "edge": edge, "when": when}
    return _order([c("r1", "precharge", "rise", "pre rise 1"), c("r2", "evaluate", "rise", "eval rise"),
                   c("r3", "precharge", "rise", "pre rise 2"), c("f1", "precharge", "fall", "pre fall 1"),
                   c("f2", "precharge", "fall", "pre fall 2")], rev)


MEAS = {"r1": 0.70e-15, "r2": 1.05e-15, "r3": 0.74e-15, "f1": 0.80e-15, "f2": 0.60e-15}


# ---- the largest over the conditions ------------------------------------------------------------

@both
def test_largest_per_edge_and_its_condition(rev):
    got = libchar.select_pincaps("inv_1", _plan(rev), dict(_order(list(MEAS.items()), rev)))["A"]
    assert got["rise"] == 1.05e-15 and got["rise_when"] == "eval rise"
    assert got["fall"] == 0.80e-15 and got["fall_when"] == "pre fall 1"
    assert got["c"] == pytest.approx((1.05e-15 + 0.80e-15) / 2, rel=1e-9, abs=0)
    # the largest within each phase
    assert got["phases"]["precharge"]["rise"] == {"value": 0.74e-15, "when": "pre rise 2"}
    assert got["phases"]["evaluate"]["rise"]["value"] == 1.05e-15
    assert got["phases"]["precharge"]["fall"]["value"] == 0.80e-15
    assert "fall" not in got["phases"]["evaluate"]


@both
def test_the_largest_moves_with_the_values(rev):
    """The evaluate value smaller than a precharge one: the precharge one is
    written (the selection follows the numbers, not the phase name)."""
    m = dict(MEAS, r2=0.50e-15)
    got = libchar.select_pincaps("inv_1", _plan(rev), m)["A"]
    assert got["rise"] == 0.74e-15 and got["rise_when"] == "pre rise 2"


def test_equal_values_keep_the_first_condition():
    m = dict(MEAS, r1=1.05e-15)
    assert libchar.select_pincaps("inv_1", _plan(), m)["A"]["rise_when"] == "pre rise 1"
    assert libchar.select_pincaps("inv_1", _plan(True), m)["A"]["rise_when"] == "eval rise"


@pytest.mark.parametrize("v", [None, float("nan"), float("inf"), -float("inf"), 0.0, -1e-18, "1e-15", True])
def test_a_garbled_measurement_is_an_error(v):
    with pytest.raises(libchar.PincapError, match="not a capacitance"):
        libchar.select_pincaps("inv_1", _plan(), dict(MEAS, r2=v))


def test_just_above_zero_is_a_capacitance():
    assert libchar.is_capacitance(1e-18) and libchar.is_capacitance(1)
    assert not libchar.is_capacitance(0) and not libchar.is_capacitance(-1e-18)
    got = libchar.select_pincaps("inv_1", _plan(), dict(MEAS, f2=1e-18))["A"]
    assert got["fall"] == 0.80e-15


def test_a_condition_not_measured_is_an_error():
    m = dict(MEAS)
    del m["r2"]
    with pytest.raises(libchar.PincapError, match="not measured: eval rise"):
        libchar.select_pincaps("inv_1", _plan(), m)


def test_a_measurement_of_no_condition_is_an_error():
    with pytest.raises(libchar.PincapError, match="no planned condition"):
        libchar.select_pincaps("inv_1", _plan(), dict(MEAS, r9=1e-15))


def test_a_pin_or_an_edge_without_conditions_is_an_error():
    with pytest.raises(libchar.PincapError, match="no fall capacitance"):
        libchar.select_pincaps("inv_1", [c for c in _plan() if c["edge"] == "rise"],
                               {k: v for k, v in MEAS.items() if k.startswith("r")})
    # dom_or4_1 has A0..A3 and CLK: a plan of A0 alone leaves A1 without a condition
    plan = [dict(c, pin="A0") for c in _plan()]
    with pytest.raises(libchar.PincapError, match="pin A1: no pin-capacitance condition"):
        libchar.select_pincaps("dom_or4_1", plan, MEAS)


# ---- the plan (bench.yaml pincap) ----------------------------------------------------------------

def _by(plan, pin):
    return [c for c in plan if c["pin"] == pin]


def test_domino_plan_follows_the_timing_model():
    """A data input: rise and fall in precharge (CLK low), rise only in
    evaluate (CLK high: the rise discharges DYN), never a fall in evaluate;
    CLK: rise and fall with every function vector, the all-low one included."""
    cell = "dom_or4_1"
    plan = libchar.pincap_plan(cell)
    for p in ci.inputs(cell):
        mine = _by(plan, p)
        assert {(c["clk"], c["edge"]) for c in mine} == {("low", "rise"), ("low", "fall"), ("high", "rise")}
        ev = [c for c in mine if c["clk"] == "high" and all(v == 0 for q, v in c["levels"].items() if q != p)]
        assert len(ev) == 1 and ev[0]["moves"] == {p: (0, 1)} and ev[0]["phase"] == "evaluate"
        assert ev[0]["when"] == f"CLK high, other inputs low, {p} rising (evaluate, discharges DYN)"
    clk = _by(plan, "CLK")
    assert len(clk) == 2 * len(ci.vectors(cell))
    low = [c for c in clk if not any(c["levels"].values())]
    assert {c["edge"] for c in low} == {"rise", "fall"} and {c["phase"] for c in low} == {"data inputs low"}
    assert {c["phase"] for c in clk if any(c["levels"].values())} == {"evaluating vector"}
    assert len({c["key"] for c in plan}) == len(plan)


def test_dcvs_plan_switches_in_precharge_only():
    """DCVS rails are stable through evaluate: every data condition has CLK
    low; each rail rises and falls with its complement held and with it
    switching the other way, in every state of the other true inputs."""
    cell = "dcvs_xor2_1"
    plan = libchar.pincap_plan(cell)
    for p in ci.inputs(cell):
        mine = _by(plan, p)
        assert {c["clk"] for c in mine} == {"low"}
        comp = p[:-2] if p.endswith("_N") else p + "_N"
        assert len(mine) == 2 * 2 * 2            # complement held / opposite x other input 0/1 x rise/fall
        assert sum(comp in c["moves"] for c in mine) == 4         # half of them with the complement switching
        for c in mine:
            a, b = c["moves"][p]
            assert c["levels"][p] == a and c["levels"][comp] == 1 - a     # a legal start: the pair complementary
            if comp in c["moves"]:
                assert c["moves"][comp] == (b, a)
    assert len(_by(plan, "CLK")) == 2 * 4


def test_static_plan_is_every_state_of_the_other_inputs():
    plan = libchar.pincap_plan("inv_1")
    assert [(c["edge"], c["levels"], c["moves"]) for c in plan] == [
        ("rise", {"A": 0}, {"A": (0, 1)}), ("fall", {"A": 1}, {"A": (1, 0)})]
    assert [c["when"] for c in plan] == ["A rising", "A falling"]


def _cfg_without(*path):
    cfg = copy.deepcopy(bench())
    d = cfg
    for k in path[:-1]:
        d = d[k]
    del d[path[-1]]
    return cfg


def _bench_line(text):
    """Line of the first bench.yaml line that holds text."""
    lines = libchar.BENCH_YAML.read_text().splitlines()
    return next(i for i, ln in enumerate(lines, 1) if text in ln)


def test_a_missing_bench_section_is_an_error_naming_the_file():
    with pytest.raises(libchar.PincapError, match=r"bench\.yaml:\d+: pincap: no pincap section"):
        libchar.pincap_plan("inv_1", _cfg_without("pincap"))
    with pytest.raises(libchar.PincapError, match=r"bench\.yaml:\d+: pincap\.dcvs: no conditions for dcvs"):
        libchar.pincap_plan("dcvs_and2_1", _cfg_without("pincap", "dcvs"))
    with pytest.raises(libchar.PincapError, match="no CLK conditions"):
        libchar.pincap_plan("dom_or4_1", _cfg_without("pincap", "domino", "clk"))


@pytest.mark.parametrize("key, value, rule", [("clk", "mid", "'mid' is not one of"),
                                              ("edges", ["rise", "up"], "is not one of"),
                                              ("edges", [], "is not one of"),
                                              ("others", None, "is not one of")])
def test_a_garbled_bench_entry_is_an_error_naming_the_line(key, value, rule):
    cfg = copy.deepcopy(bench())
    cfg["pincap"]["domino"]["data"][2][key] = value
    with pytest.raises(libchar.PincapError) as e:
        libchar.pincap_plan("dom_or4_1", cfg)
    msg = str(e.value)
    assert rule in msg and f"pincap.domino.data[2].{key}" in msg
    line = int(re.search(r"bench\.yaml:(\d+):", msg).group(1))
    assert line == _bench_line("{phase: evaluate, clk: high, others: low")


def test_a_bench_entry_without_a_key_is_an_error():
    cfg = copy.deepcopy(bench())
    del cfg["pincap"]["dcvs"]["data"][1]["complement"]
    with pytest.raises(libchar.PincapError, match=r"pincap\.dcvs\.data\[1\]: no 'complement'"):
        libchar.pincap_plan("dcvs_xor2_1", cfg)
    cfg = copy.deepcopy(bench())
    cfg["pincap"]["static"]["data"][0] = "rise and fall"
    with pytest.raises(libchar.PincapError, match=r"pincap\.static\.data\[0\]: a condition must be a mapping"):
        libchar.pincap_plan("inv_1", cfg)
    cfg = copy.deepcopy(bench())
    cfg["pincap"]["static"]["data"][0]["note"] = None
    with pytest.raises(libchar.PincapError, match=r"pincap\.static\.data\[0\]\.note: 'None' is not a string"):
        libchar.pincap_plan("inv_1", cfg)


# ---- Liberty and datasheet ----------------------------------------------------------------------

def _measured(cell, eval_c=1.05e-15, pre_c=0.70e-15):
    """A made-up measurement of every condition of the plan: evaluate
    conditions eval_c, the rest pre_c (CLK 2 fF)."""
    plan = libchar.pincap_plan(cell)
    m = {c["key"]: (2e-15 if c["pin"] == "CLK" else eval_c if c["phase"] == "evaluate" else pre_c)
         for c in plan}
    return libchar.select_pincaps(cell, plan, m)


def _domino_result(caps):
    """A dom_or4_1 characterisation result for the Liberty writer (made-up
    numbers, the shape libchar returns)."""
    cell = "dom_or4_1"
    sl, ld = [20e-12, 80e-12], [1e-15, 4e-15]
    pt = {"delay": 1e-10, "trans": 5e-11, "energy": 1e-14}
    pts = {(i, j): {"rise": dict(pt), "fall": dict(pt)} for i in range(2) for j in range(2)}
    cs = bench()["liberty"]["constraint_slews"]
    tab = lambda v: {"values": [[v] * len(cs) for _ in cs], "how": [["interpolated"] * len(cs)] * len(cs)}
    ins = ci.inputs(cell)
    arcs = [{"related": "CLK", "pin": "X", "sense": "positive_unate", "type": "combinational", "points": pts}]
    arcs += [{"related": p, "pin": "X", "sense": "positive_unate", "type": "combinational", "points": pts,
              "rise_only": True} for p in ins]
    cons = {p: {"setup_rising": {"fall": tab(-1e-11)}, "hold_rising": {"fall": tab(1e-10)},
                "setup_falling": {"rise": tab(1e-10)}} for p in ins}
    return cell, {"slews": sl, "loads": ld, "arcs": arcs, "pincaps": caps, "constraints": cons,
                  "constraint_slews": cs, "leakage": [{"when": "!CLK", "value": 1e-11}],
                  "min_pulse": {"high": {"values": [1.2e-10] * len(cs)}, "low": {"values": [8e-11] * len(cs)}}}


def _pin(text, pin):
    tree = liberty.parse("library (x) {\n" + text + "\n}\n")
    cg = tree["groups"][0]["groups"][0]
    return next(g for g in cg["groups"] if g["name"] == "pin" and g["args"].strip('"') == pin)["attrs"]


def test_liberty_writes_the_largest_with_its_condition():
    cell, r = _domino_result(_measured("dom_or4_1"))
    g = "\n".join(liberty.cell_group(cell, r, 10.0, f"fustr_hd__{cell}"))
    a = _pin(g, "A0")
    assert float(a["rise_capacitance"]) == pytest.approx(1.05e-3, rel=1e-6, abs=0)     # pF: the evaluate value
    assert float(a["fall_capacitance"]) == pytest.approx(0.70e-3, rel=1e-6, abs=0)
    assert float(a["capacitance"]) == pytest.approx((1.05e-3 + 0.70e-3) / 2, rel=1e-6, abs=0)
    lines = g.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.strip().startswith("rise_capacitance : 0.001050"))
    assert lines[k - 1].strip() == f"/* rise_capacitance: {EVAL} */"
    k = next(i for i, ln in enumerate(lines) if ln.strip().startswith("fall_capacitance : 0.000700"))
    assert lines[k - 1].strip() == "/* fall_capacitance: CLK low, other inputs low, A0 falling (precharge) */"
    assert g.count("/* rise_capacitance: ") == len(ci.inputs(cell)) + 1       # every data pin and CLK


def test_liberty_writes_the_precharge_value_where_it_is_the_larger():
    cell, r = _domino_result(_measured("dom_or4_1", eval_c=0.5e-15, pre_c=0.7e-15))
    g = "\n".join(liberty.cell_group(cell, r, 10.0, "x"))
    assert float(_pin(g, "A2")["rise_capacitance"]) == pytest.approx(0.7e-3, rel=1e-6, abs=0)
    assert "/* rise_capacitance: CLK low, other inputs low, A2 rising (precharge) */" in g


@pytest.mark.parametrize("damage", ["no record", "no rise_when", "empty fall_when", "rise None", "rise NaN",
                                    "c zero", "comment closer in the condition"])
def test_liberty_refuses_a_record_without_value_or_condition(damage):
    caps = _measured("dom_or4_1")
    a = caps["A1"]
    if damage == "no record":
        del caps["A1"]
    elif damage == "no rise_when":
        del a["rise_when"]
    elif damage == "empty fall_when":
        a["fall_when"] = " "
    elif damage == "rise None":
        a["rise"] = None
    elif damage == "rise NaN":
        a["rise"] = math.nan
    elif damage == "c zero":
        a["c"] = 0.0
    else:
        a["rise_when"] = "CLK high */ evil"
    cell, r = _domino_result(caps)
    with pytest.raises(ValueError, match="dom_or4_1.*A1"):
        liberty.cell_group(cell, r, 10.0, "x")


def test_datasheet_shows_rise_fall_and_the_condition(tmp_path, monkeypatch):
    caps = _measured("dom_or4_1")
    monkeypatch.setattr(report, "REPORTS", tmp_path)
    monkeypatch.setattr(report, "pictures", lambda row, cell, img: (None, None))
    res = {"row": "hd272", "cells": ["dom_or4_1"], "areas": {"dom_or4_1": 10.0}, "sessions": {"tt": {}},
           "liberty": {"tt": {"dom_or4_1": {"pincaps": caps}}}}
    report.datasheets(res)
    text = (tmp_path / "datasheets" / "hd272" / "dom_or4_1.md").read_text()
    row = next(ln for ln in text.splitlines() if ln.startswith("| A0 |"))
    cells = [x.strip() for x in row.strip("|").split("|")]
    assert cells[:6] == ["A0", "1.050", EVAL, "0.700", "CLK low, other inputs low, A0 falling (precharge)", "0.875"]
    assert "evaluate: rise 1.050" in cells[6] and "precharge: rise 0.700, fall 0.700" in cells[6]
    assert "| pin | rise C | condition (rise) | fall C | condition (fall) | C |" in text


def test_datasheet_refuses_a_record_without_its_condition():
    caps = _measured("dom_or4_1")
    del caps["A3"]["fall_when"]
    with pytest.raises(ValueError, match="dom_or4_1: pin A3: no 'fall_when'"):
        report.pin_table("dom_or4_1", caps)


# ---- ngspice: dom_or4_1 at tt -------------------------------------------------------------------

def test_dom_or4_evaluate_rise_exceeds_precharge_and_is_written(tmp_path):
    from fustr.char.extract import extract
    row = Row.load("hd272")
    cell = "dom_or4_1"
    assert row.mag(cell).exists(), f"{row.mag(cell)} missing: run `make hd272`"
    ch = libchar.Char("tt", cell, extract(row, cell))
    ch.new("pin capacitance")
    ch.pincaps()
    caps = ch.run(tmp_path, "pc_tt_dom_or4_1")["pincaps"]
    a0 = caps["A0"]
    ev, pre = a0["phases"]["evaluate"]["rise"], a0["phases"]["precharge"]["rise"]
    assert ev["when"] == EVAL
    assert ev["value"] > pre["value"], (ev, pre)
    assert a0["rise"] == ev["value"] and a0["rise_when"] == EVAL
    _, r = _domino_result(caps)
    g = "\n".join(liberty.cell_group(cell, r, 10.0, "x"))
    assert float(_pin(g, "A0")["rise_capacitance"]) == pytest.approx(ev["value"] * 1e12, abs=1e-6)
    assert f"/* rise_capacitance: {EVAL} */" in g
