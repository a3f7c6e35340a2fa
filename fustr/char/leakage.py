"""Liberty leakage_power per state: the settling criterion, the gate on each
value and the choice of the largest over the input vectors a state covers.

Every state of a cell is one or more points (an input vector each): CLK
raised at leakage.edge where the state has CLK high, else DC from t = 0.
A point runs first_stop long; its value is VDD x the mean supply current
over the last window_frac of the run.  It is settled when the means over the
last two such windows differ by at most settle_rel x |the last| + abstol
(bench.yaml leakage); a point not settled is run again growth x longer, at
most `tries` runs in all.  Why: a dynamic node lifted above VDD by the CLK
edge (clock feedthrough) flows back into the supply for some ns after it
(dom_or16_1, ss: -1.07 nW over 3-4 ns, +0.0596 nW settled), and an internal
node of a DCVS tree charged through a device in subthreshold draws a 1/t
current for hundreds of us (dcvs_xor2_1, tt: 42 nW over 3-4 ns, 0.0534 nW
settled).

Gate (`value_of`): a point still not settled after the last run, a mean
current below -abstol (negative) or not a number is a characterisation
failure (LeakageError) naming cell, corner, state and vector; so is an
output not at its level in the state at the end of the run (`state_check`).  A mean
current within +-abstol (ngspice's current tolerance of these runs) is not
resolved and is written as 0.

A state that covers several input vectors (domino !CLK and CLK & X, DCVS
!CLK) is written as the largest of its vectors (`largest`)."""
from __future__ import annotations

import math

from .row import bench


class LeakageError(RuntimeError):
    """A leakage value the Liberty must not carry (not settled, negative, not a number)."""


def cfg() -> dict:
    return bench()["leakage"]


def options(c=None) -> str:
    """ngspice options of the leakage runs: leakage.options and its abstol."""
    c = c or cfg()
    return f"{c['options']} abstol={c['abstol']:.3g}"


def stops(c=None) -> list:
    """Stop time of each run a point may get (first_stop x growth^k, k < tries)."""
    c = c or cfg()
    if int(c["tries"]) < 1 or float(c["growth"]) <= 1 or not 0 < float(c["window_frac"]) <= 0.5:
        raise ValueError(f"bench.yaml leakage: tries >= 1, growth > 1 and 0 < window_frac <= 0.5 are needed, "
                         f"have {c['tries']}, {c['growth']}, {c['window_frac']}")
    start = float(c["first_stop"]) * (1 - 2 * float(c["window_frac"]))
    if start <= float(c["edge"]) + 2 * float(bench()["input_slew"]):
        raise ValueError(f"bench.yaml leakage: the first window starts at {start:.3g} s, "
                         f"not after the CLK edge at {c['edge']} s")
    return [float(c["first_stop"]) * float(c["growth"]) ** k for k in range(int(c["tries"]))]


def windows(stop, c=None):
    """(previous window, last window) of a run to `stop`: [(t0, t1), (t1, t2)]."""
    c = c or cfg()
    w = float(c["window_frac"]) * stop
    return (stop - 2 * w, stop - w), (stop - w, stop)


def means(integ, stop, c=None):
    """Mean supply current (A, drawn from the supply > 0) over the two windows;
    integ(t0, t1) is the integral of the supply source's current (ngspice:
    negative while the source delivers)."""
    out = []
    for t0, t1 in windows(stop, c):
        out.append(-integ(t0, t1) / (t1 - t0))
    return tuple(out)


def is_settled(prev, last, c=None) -> bool:
    """The criterion: |last - prev| <= settle_rel x |last| + abstol (A)."""
    c = c or cfg()
    if not (math.isfinite(prev) and math.isfinite(last)):
        return False
    return abs(last - prev) <= float(c["settle_rel"]) * abs(last) + float(c["abstol"])


def value_of(cell, corner, when, vector, prev, last, stop, vdd, c=None) -> float:
    """The gate of one point: its leakage power (W) from the mean supply
    currents (A) over the last two windows of its last run (to `stop`), or
    LeakageError naming cell, corner, state and vector."""
    c = c or cfg()
    where = f"{cell}, corner {corner}, leakage state '{when or 'any'}'" + (f" (inputs high: {vector})" if vector else "")
    if not (math.isfinite(prev) and math.isfinite(last)):
        raise LeakageError(f"{where}: supply current not a finite number ({prev}, {last} A)")
    if not is_settled(prev, last, c):
        raise LeakageError(
            f"{where}: not settled: mean supply current {prev:.4g} A then {last:.4g} A over the last two "
            f"{float(c['window_frac']) * stop:.3g} s windows of a {stop:.3g} s run (criterion: differ by at most "
            f"{c['settle_rel']} x the last + {c['abstol']} A, bench.yaml leakage; {c['tries']} runs)")
    if last < -float(c["abstol"]):
        raise LeakageError(f"{where}: negative leakage {last * vdd:.4g} W (mean supply current {last:.4g} A "
                           f"flows back into the supply; abstol {c['abstol']} A)")
    if abs(last) <= float(c["abstol"]):
        return 0.0
    return last * vdd


def state_check(cell, corner, when, vector, ends: dict, vdd):
    """Gate: each output at the end of the run at its level in the state
    (ends: {output: (volts, expected 0/1)}; below / above function_threshold
    x VDD, bench.yaml), else LeakageError: the point measured another state."""
    lo, hi = bench()["function_threshold"]
    where = f"{cell}, corner {corner}, leakage state '{when or 'any'}'" + (f" (inputs high: {vector})" if vector else "")
    for o, (v, want) in ends.items():
        ok = math.isfinite(v) and (v > hi * vdd if want else v < lo * vdd)
        if not ok:
            raise LeakageError(f"{where}: output {o} ends at {v:.4g} V, expected {'high' if want else 'low'} "
                               f"(function_threshold {lo}/{hi} x VDD): not the state named")


def largest(measured):
    """[(vector label, value)] -> (label, value) of the largest value (the
    first of equal ones)."""
    if not measured:
        raise ValueError("no input vector measured for a leakage state")
    best = measured[0]
    for m in measured[1:]:
        if m[1] > best[1]:
            best = m
    return best


def high_label(vec: dict) -> str:
    """A vector by the inputs it holds high: 'none', 'all' (more than two
    inputs, every one high) or their names."""
    hi = [p for p, v in vec.items() if v]
    if not hi:
        return "none"
    if len(hi) == len(vec) and len(vec) > 2:
        return "all"
    return " ".join(hi)
