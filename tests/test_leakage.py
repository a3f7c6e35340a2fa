"""Liberty leakage per state (issue 15 item 3; fustr.char.leakage, Char.leakage).

The gate: a value not settled by the criterion of bench.yaml leakage, a
negative one (a mean supply current below -abstol), one that is not a number
or a point whose output is not at its level in the state is a
characterisation failure naming cell, corner and state; each just past its
limit on each side.  The largest over the input vectors a state covers, on
unequal inputs in both orders.  The Liberty line and its comment.  With
ngspice (the real cells, hd272 .mag): dom_or16_1 at ss, whose CLK & !X was
-1.07 nW over the old 3-4 ns window, is positive and settled; the old window
(tests/planted/leakage_one_short_run.yaml on a scratch copy) fails naming
the cell, the corner and the state."""
import json
import math

import pytest

from fustr.char import leakage as LK
from fustr.char import liberty
from fustr.char.libdiff import entries
from fustr.char.row import Row, bench

C = bench()["leakage"]
# the limits as stated in bench.yaml leakage, written here so that a loosened
# limit there is caught (tests/mutations/leakage.yaml)
ABSTOL = 1.0e-15
REL = 0.01
VDD = 1.6
both = pytest.mark.parametrize("rev", [False, True], ids=["order", "reversed"])


def _val(prev, last, stop=1e-3):
    return LK.value_of("dom_or16_1", "ss", "CLK & !X", "none", prev, last, stop, VDD)


# ---- the settling criterion ----------------------------------------------------------------------

def test_settled_just_inside_and_just_outside_the_criterion():
    last = 40e-12
    lim = REL * last + ABSTOL
    assert LK.is_settled(last + lim * 0.99, last)
    assert LK.is_settled(last - lim * 0.99, last)
    assert not LK.is_settled(last + lim * 1.01, last)
    assert not LK.is_settled(last - lim * 1.01, last)


def test_unsettled_trace_fails_naming_cell_corner_and_state():
    last = 40e-12
    lim = REL * last + ABSTOL
    assert _val(last + lim * 0.99, last) == pytest.approx(last * VDD)
    with pytest.raises(LK.LeakageError, match=r"dom_or16_1, corner ss, leakage state 'CLK & !X'.*not settled"):
        _val(last + lim * 1.01, last)
    with pytest.raises(LK.LeakageError, match="not settled"):
        _val(last - lim * 1.01, last)


def _exp_tail(floor, amp, tau, edge=1e-9):
    """integ(t0, t1) of the supply source current (ngspice sign: negative while
    it delivers) for a drawn current floor + amp exp(-(t - edge) / tau)."""
    def integ(t0, t1):
        q = floor * (t1 - t0) + amp * tau * (math.exp(-(t0 - edge) / tau) - math.exp(-(t1 - edge) / tau))
        return -q
    return integ


def test_a_feedthrough_tail_in_the_old_window_is_not_settled_and_is_later():
    """dom_or16_1, ss, CLK & !X as simulated: 37 pA settled, a current flowing
    back into the supply decaying with tau ~0.33 ns after the CLK edge.  Over
    the old 3-4 ns window: negative and not settled; at 1 ms: settled."""
    integ = _exp_tail(37e-12, -45e-9 * math.exp(1 / 0.33), 0.33e-9)
    prev, last = LK.means(integ, 4e-9, dict(C, window_frac=0.25))
    assert last < 0
    assert not LK.is_settled(prev, last)
    prev, last = LK.means(integ, 1e-3)
    assert LK.is_settled(prev, last)
    assert _val(prev, last) == pytest.approx(37e-12 * VDD, rel=1e-6)


def test_a_slow_drift_is_caught_by_the_windows_of_a_long_run():
    """A drift with a time constant of the run's length is not settled."""
    integ = _exp_tail(30e-12, 30e-12, 1e-3)
    assert not LK.is_settled(*LK.means(integ, 1e-3))
    assert LK.is_settled(*LK.means(integ, 64e-3))


# ---- the sign and the resolution -----------------------------------------------------------------

def test_negative_value_just_past_abstol_fails_and_just_inside_is_zero():
    with pytest.raises(LK.LeakageError, match=r"dom_or16_1, corner ss, leakage state 'CLK & !X'.*negative"):
        _val(-ABSTOL * 1.01, -ABSTOL * 1.01)
    assert _val(-ABSTOL * 0.99, -ABSTOL * 0.99) == 0.0
    assert _val(ABSTOL * 0.99, ABSTOL * 0.99) == 0.0
    assert _val(ABSTOL * 1.01, ABSTOL * 1.01) == pytest.approx(ABSTOL * 1.01 * VDD)


def test_a_clearly_negative_settled_value_fails():
    with pytest.raises(LK.LeakageError, match="negative"):
        _val(-0.67e-9, -0.67e-9)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_a_garbled_current_fails(bad):
    with pytest.raises(LK.LeakageError, match="dom_or16_1, corner ss.*not a finite number"):
        _val(bad, 1e-12)
    with pytest.raises(LK.LeakageError, match="dom_or16_1, corner ss.*not a finite number"):
        _val(1e-12, bad)


def test_a_missing_trace_fails():
    from fustr.char.batch import Bundle
    with pytest.raises(KeyError, match="no vector"):
        LK.means(lambda a, b: Bundle().integ("i(vp_vdd)", a, b), 1e-3)


# ---- the state the point measured ----------------------------------------------------------------

def test_output_off_its_level_fails_just_past_each_threshold():
    lo, hi = 0.20, 0.80          # bench.yaml function_threshold, as stated
    LK.state_check("dom_or8_1", "tt", "CLK & X", "A0", {"X": (hi * VDD * 1.01, 1)}, VDD)
    LK.state_check("dom_or8_1", "tt", "CLK & !X", "none", {"X": (lo * VDD * 0.99, 0)}, VDD)
    with pytest.raises(LK.LeakageError, match=r"dom_or8_1, corner tt, leakage state 'CLK & X'.*output X"):
        LK.state_check("dom_or8_1", "tt", "CLK & X", "A0", {"X": (hi * VDD * 0.99, 1)}, VDD)
    with pytest.raises(LK.LeakageError, match="output X"):
        LK.state_check("dom_or8_1", "tt", "CLK & !X", "none", {"X": (lo * VDD * 1.01, 0)}, VDD)
    with pytest.raises(LK.LeakageError, match="output X"):
        LK.state_check("dom_or8_1", "tt", "CLK & !X", "none", {"X": (float("nan"), 0)}, VDD)


# ---- the largest over the covered input vectors --------------------------------------------------

@both
def test_a_state_over_several_vectors_is_written_as_the_largest(rev):
    m = [("none", 0.0326e-9), ("all", 0.0597e-9), ("A0", 0.0586e-9)]
    m = list(reversed(m)) if rev else m
    assert LK.largest(m) == ("all", 0.0597e-9)


@both
def test_largest_of_two_unequal(rev):
    m = [("none", 1e-12), ("A3", 2e-12)]
    m = list(reversed(m)) if rev else m
    assert LK.largest(m) == ("A3", 2e-12)


def test_largest_of_nothing_is_an_error():
    with pytest.raises(ValueError):
        LK.largest([])


def test_largest_of_equal_values_is_the_first():
    assert LK.largest([("A", 1e-12), ("B", 1e-12)]) == ("A", 1e-12)


def test_the_states_of_each_kind_cover_every_vector():
    """The plan: domino !CLK and CLK & X over the function-bench vectors,
    CLK & !X alone; DCVS !CLK over every vector, CLK & each vector alone."""
    from fustr.char import cellinfo as ci
    from fustr.char.libchar import Char
    for cell in ("dom_or16_1", "dom_or4_1", "dcvs_xor3_1", "inv_1", "tiehi"):
        plan = {w: v for w, v, _ in Char("tt", cell, None).leakage_plan()}
        vs = ci.vectors(cell)
        if ci.kind(cell) == "domino":
            assert set(plan) == {"!CLK", "CLK & !X", "CLK & X"}
            assert len(plan["!CLK"]) == len(vs)
            assert len(plan["CLK & X"]) == len(vs) - 1
            assert [lab for lab, _ in plan["CLK & !X"]] == ["none"]
        elif ci.kind(cell) == "dcvs":
            assert len(plan["!CLK"]) == len(vs) == 8
            assert len(plan) == 9 and all(len(v) == 1 for w, v in plan.items() if w != "!CLK")
        elif cell == "inv_1":
            assert set(plan) == {"!A", "A"}
        else:
            assert plan == {"": [("", {})]}


# ---- bad settings ----------------------------------------------------------------------------------

@pytest.mark.parametrize("key,val", [("tries", 0), ("growth", 1), ("window_frac", 0.6), ("first_stop", 2e-9)])
def test_bad_settings_are_refused(key, val):
    with pytest.raises(ValueError, match="bench.yaml leakage"):
        LK.stops(dict(C, **{key: val}))


# ---- the Liberty lines -----------------------------------------------------------------------------

def _lib(leaks):
    row = Row.load("hd272")
    from fustr import circuits as Cc
    r = {"slews": [1e-11], "loads": [1e-15], "leakage": leaks,
         "pincaps": {p: {"c": 1e-15, "rise": 1e-15, "fall": 1e-15, "rise_when": f"{p} rising",
                         "fall_when": f"{p} falling"} for p in Cc.CELLS["inv_1"]["pins"][:1]},
         "arcs": []}
    return liberty.write("t", "tt", {"inv_1": r}, {"inv_1": 1.0}, row.full)


def test_liberty_writes_the_largest_with_its_comment_and_parses():
    text = _lib([{"when": "!A", "value": 3.3e-12, "vector": "none", "over": 1},
                 {"when": "A", "value": 5.8e-12, "vector": "all", "over": 18}])
    assert "the largest over the 18 input vectors measured in this state" in text
    assert "here inputs high: all" in text
    e = entries(text)
    vals = sorted(v[0] for k, v in e.items() if k[1] == "leakage value")
    assert vals == [pytest.approx(0.0033), pytest.approx(0.0058)]


# ---- with ngspice: the real cell at ss ----------------------------------------------------------

NEEDS = ("ngspice",)
SCRIPT = r"""
import json, sys
from pathlib import Path
from fustr.char.extract import extract
from fustr.char.libchar import Char
from fustr.char.row import Row
row = Row.load("hd272", sys.argv[1])
c = Char(sys.argv[3], sys.argv[2], extract(row, sys.argv[2], outdir=Path(sys.argv[4]) / "ext"))
c.new("leakage")
c.leakage(c.leakage_plan())
try:
    r = c.run(Path(sys.argv[4]), "lk")
    print(json.dumps({"ok": r["leakage"]}))
except Exception as e:
    print(json.dumps({"error": f"{type(e).__name__}: {e}"}))
"""


@pytest.fixture(scope="module")
def row():
    r = Row.load("hd272")
    assert r.mag("dom_or16_1").exists(), f"{r.mag('dom_or16_1')} missing: run `make hd272`"
    return r


def test_dom_or16_ss_leakage_is_settled_and_positive(tmp_path, row, need):
    from fustr.char.extract import extract
    from fustr.char.libchar import Char
    need(*NEEDS)
    c = Char("ss", "dom_or16_1", extract(row, "dom_or16_1"))
    c.new("leakage")
    c.leakage(c.leakage_plan())
    r = {x["when"]: x for x in c.run(tmp_path, "lk")["leakage"]}
    assert set(r) == {"!CLK", "CLK & !X", "CLK & X"}
    assert all(x["value"] > 0 for x in r.values())
    # CLK & !X: -1.07 nW over 3-4 ns before; settled 0.0596 nW
    assert r["CLK & !X"]["value"] == pytest.approx(0.0596e-9, rel=0.02)
    # !CLK: the largest over 18 vectors, with every input high (0.106 nW; inputs low 0.059 nW)
    assert r["!CLK"]["over"] == 18 and r["!CLK"]["vector"] == "all"
    assert r["!CLK"]["value"] > 1.5 * r["CLK & !X"]["value"]


def test_the_old_short_window_fails_naming_cell_corner_and_state(tmp_path, row, need, planted):
    """One 4 ns run (the old 3-4 ns window), planted on a scratch copy: the
    gate fails on dom_or16_1 at ss in the state CLK & !X."""
    need(*NEEDS)
    copy = planted.copy("leakage_one_short_run", tmp_path / "copy")
    r = planted.run(copy, ["-c", SCRIPT, str(row.magdir), "dom_or16_1", "ss", str(tmp_path / "w")])
    assert r.returncode == 0, r.stderr[-2000:]
    out = json.loads(r.stdout.splitlines()[-1])
    assert "error" in out, out
    assert "LeakageError" in out["error"]
    assert "dom_or16_1, corner ss, leakage state 'CLK & !X'" in out["error"]
    assert "not settled" in out["error"]
