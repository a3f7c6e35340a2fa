"""Liberty characterisation of one cell at one corner (one ngspice circuit:
every table point, pin-capacitance, leakage and constraint-sweep instance is
its own sub-circuit, one transient).  Ideal linear ramps on the inputs
(20-80 % slew = index), capacitive loads, delays 50 %-50 %, transitions 20-80 %.

Domino cells run two circuits: a short one that finds the slowest data input
(CLK->X with each input high), then the tables with that input.

Criteria (stated, from bench.yaml liberty.*):
  setup, input rising (domino) / vector change (DCVS): latest data edge before
    CLK rise at which the CLK->out delay is at most (1 + pushout) x its value
    with the data settled early, and (DCVS, falling-input setup for domino) the
    output that must stay low peaks below glitch_frac x VDD;
  hold: earliest data edge after CLK rise at which the output that evaluates
    still reaches 90 % VDD with at most (1 + pushout) x the settled delay, and
    the other output peaks below glitch_frac x VDD.
Internal power: output rising: E(VDD) - C_load VDD^2; output falling: E(VDD);
CLK pin (domino, no output change): E(VDD) per CLK edge.  Leakage: VDD x
the mean supply current once settled, per state the largest over the input
vectors it covers (fustr.char.leakage; bench.yaml leakage)."""
from __future__ import annotations

import itertools
import math
from pathlib import Path

import yaml

from . import batch
from . import cellinfo as ci
from .leakage import high_label
from .row import bench
from .spice import Deck
from .stim import Wave, full_ramp

SETTLE = 6e-9       # settle window after each edge (the slowest table point must complete)
PROBE_BEFORE_END = 50e-12   # a pulse-low sweep reads its levels this long before its run ends


def settled(level, vdd) -> bool:
    """Gate: an output that must evaluate reached liberty.settled_frac x VDD
    (bench.yaml) inside the window."""
    return level >= bench()["liberty"]["settled_frac"] * vdd


def glitch_margin(peaks, vdd):
    """The worst peak (V) of the outputs that must stay low, as a fraction of
    VDD above liberty.glitch_frac (bench.yaml): <= 0 passes; -1 with none."""
    g = bench()["liberty"]["glitch_frac"]
    return max([p / vdd - g for p in peaks], default=-1)


def constraint_score(m, dref, push):
    """Gate of one setup/hold or pulse-width sweep point: score <= 0 passes.
    The glitch margin (or a pulse sweep's margin), and with a settled
    reference delay dref the push-out delay/dref - 1 - push; inf when the
    output did not settle."""
    s = m.get("glitch", -1)
    if "margin" in m:
        s = max(s, m["margin"])
    if "delay" in m and m.get("score") == float("inf"):
        return float("inf")
    if m.get("delay") is not None and dref:
        s = max(s, m["delay"] / dref - 1 - push)
    return s


def slowest_input(per_input: dict) -> str:
    """The data input a domino cell's tables and constraints are taken on:
    the one with the largest CLK->X delay ({pin: delay}; the first of equal
    ones)."""
    return max(per_input, key=lambda p: per_input[p])


def feedthrough_table(outputs, n, peaks) -> dict:
    """{output: [feedthrough at CLK slew j]} of a DCVS cell: each entry the
    largest of the peaks (fractions of VDD) of the reference runs in which
    that output must stay low at that slew (peaks: [(output, j, peak)]; one
    entry serves every input's two reference vectors), 0.0 with none."""
    ft = {o: [0.0] * n for o in outputs}
    for o, j, v in peaks:
        ft[o][j] = max(ft[o][j], v)
    return ft


# ---- pin capacitance: what is measured, and the value written ----------------

BENCH_YAML = Path(__file__).parent / "bench.yaml"
EDGE_WORD = {"rise": "rising", "fall": "falling"}


class PincapError(ValueError):
    """A pin-capacitance plan (bench.yaml pincap) that cannot be read, or a
    measurement that is missing or not a capacitance."""


def _yaml_line(keys) -> int:
    """Line (1-based) of the entry at `keys` of bench.yaml (the deepest one
    found: a missing key gives its parent's line)."""
    node = yaml.compose(BENCH_YAML.read_text())
    line = node.start_mark.line + 1
    for k in keys:
        nxt = None
        if isinstance(node, yaml.MappingNode):
            nxt = next((v for kn, v in node.value if kn.value == k), None)
        elif isinstance(node, yaml.SequenceNode) and isinstance(k, int) and 0 <= k < len(node.value):
            nxt = node.value[k]
        if nxt is None:
            break
        node = nxt
        line = node.start_mark.line + 1
    return line


def _bad_plan(keys, rule):
    where = "pincap" + "".join(f"[{k}]" if isinstance(k, int) else f".{k}" for k in keys[1:])
    return PincapError(f"{BENCH_YAML}:{_yaml_line(keys)}: {where}: {rule}")


def _levels_text(cell, vec: dict, others=False) -> str:
    """The levels of true inputs in words: domino and static 'other inputs
    low' / 'data inputs high' when all are equal, domino 'A2, A3 high, the
    other inputs low'; DCVS and the rest 'A=1 B=0' (a DCVS complement rail
    at the complement of its true rail)."""
    if not vec:
        return ""
    who = "other inputs" if others else "data inputs"
    vals = set(vec.values())
    if len(vals) == 1 and ci.kind(cell) != "dcvs" and (len(vec) > 1 or ci.kind(cell) == "domino"):
        return f"{who} {'high' if vals == {1} else 'low'}"
    if ci.kind(cell) == "domino":
        return f"{', '.join(q for q, v in vec.items() if v)} high, {'other' if others else 'the other'} inputs low"
    return " ".join(f"{q}={v}" for q, v in vec.items())


def _check_entry(c, keys, allowed):
    """A pincap condition of bench.yaml: a mapping with every key of
    `allowed`, each value (each item of a list) one of its allowed values, or
    a string where they are None."""
    if not isinstance(c, dict):
        raise _bad_plan(keys, "a condition must be a mapping")
    for key, ok in allowed.items():
        if key not in c:
            raise _bad_plan(keys, f"no '{key}'")
        v = c[key]
        if ok is None:
            if not isinstance(v, str):
                raise _bad_plan(keys + [key], f"'{v}' is not a string")
            continue
        vs = v if isinstance(v, list) else [v]
        if not vs or any(x not in ok for x in vs):
            raise _bad_plan(keys + [key], f"'{v}' is not one of {sorted(ok)}")


def pincap_plan(cell, cfg=None) -> list[dict]:
    """Every (pin, condition, edge) `cell`'s input pin capacitance is measured
    in, from bench.yaml pincap.<kind>: for each data input each `data`
    condition (clk low/high; the other true inputs low, high or in every
    state; DCVS: the complement rail held or switching the other way), each
    legal edge; for CLK each vector of `clk` (cellinfo.vectors), rise and
    fall.  Each entry: key, pin, phase (the group the datasheet and the
    report give a largest for), edge, clk ('low', 'high', 'edge' or None),
    levels {data pin: 0/1 before the edge}, moves {pin: (from, to)} and
    when (the condition in words).  PincapError naming bench.yaml's line on
    a section that is missing or malformed."""
    cfg = cfg or bench()
    k = ci.kind(cell)
    if "pincap" not in cfg:
        raise _bad_plan(["pincap"], "no pincap section")
    if k not in cfg["pincap"]:
        raise _bad_plan(["pincap", k], f"no conditions for {k} cells ({cell})")
    spec = cfg["pincap"][k]
    clocked = ci.clocked(cell)
    ins, tins = ci.inputs(cell), ci.true_inputs(cell)
    if ins and not spec.get("data"):
        raise _bad_plan(["pincap", k, "data"], f"no data-input conditions ({cell})")
    if clocked and not spec.get("clk"):
        raise _bad_plan(["pincap", k, "clk"], f"no CLK conditions ({cell})")
    plan = []
    for p in ins:
        base = p[:-2] if k == "dcvs" and p.endswith("_N") else p
        comp = (p + "_N" if p == base else base) if k == "dcvs" else None
        others = [q for q in tins if q != base]
        for idx, c in enumerate(spec.get("data") or []):
            keys = ["pincap", k, "data", idx]
            need = {"phase": None, "others": ("low", "high", "every"), "edges": ("rise", "fall"), "note": None}
            if clocked:
                need["clk"] = ("low", "high")
            if comp:
                need["complement"] = ("held", "opposite")
            _check_entry(c, keys, need)
            states = {"low": [[0] * len(others)], "high": [[1] * len(others)],
                      "every": list(itertools.product((0, 1), repeat=len(others)))}[c["others"]]
            for bits in states:
                st = dict(zip(others, bits))
                for e in c["edges"]:
                    start = 0 if e == "rise" else 1
                    lv = ci.pin_levels(cell, dict(st, **{base: start if p == base else 1 - start}))
                    moves = {p: (start, 1 - start)}
                    words = [f"CLK {c['clk']}"] if clocked else []
                    words.append(_levels_text(cell, st, others=True))
                    words.append(f"{p} {EDGE_WORD[e]}")
                    if comp and c["complement"] == "opposite":
                        moves[comp] = (1 - start, start)
                        words.append(f"{comp} {EDGE_WORD['fall' if e == 'rise' else 'rise']} with it")
                    elif comp:
                        words.append(f"{comp} held {'high' if start == 0 else 'low'}")
                    when = ", ".join(w for w in words if w) + (f" ({c['note']})" if c["note"] else "")
                    plan.append({"key": f"{p}|{idx}|{''.join(map(str, bits))}|{e}", "pin": p,
                                 "phase": c["phase"], "edge": e, "clk": c["clk"] if clocked else None,
                                 "levels": lv, "moves": moves, "when": when})
    if clocked:
        for idx, c in enumerate(spec["clk"]):
            keys = ["pincap", k, "clk", idx]
            _check_entry(c, keys, {"vectors": ("function",), "edges": ("rise", "fall")})
            for v in ci.vectors(cell):
                out = ci.spec(cell, v)
                ev = [o for o in ci.outputs(cell) if out[o]]
                for e in c["edges"]:
                    if e == "rise":
                        what = f"evaluate, {' and '.join(ev)} rises" if ev else "evaluate, no output rises"
                    else:
                        what = f"precharge, {' and '.join(ev)} falls" if ev else "precharge, no output falls"
                    plan.append({"key": f"CLK|{idx}|{''.join(str(v[q]) for q in tins)}|{e}", "pin": "CLK",
                                 "phase": "evaluating vector" if ev else "data inputs low", "edge": e,
                                 "clk": "edge", "levels": ci.pin_levels(cell, v), "moves": {"CLK": (0, 1)}
                                 if e == "rise" else {"CLK": (1, 0)},
                                 "when": f"{_levels_text(cell, v)}, CLK {EDGE_WORD[e]} ({what})"})
    return plan


def is_capacitance(v) -> bool:
    """Gate of one pin-capacitance measurement: a finite number > 0 F (None,
    NaN, inf, 0 or a negative charge is a measurement gone wrong)."""
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0


def pin_capacitance(rise, fall):
    """The Liberty `capacitance` of a pin: the mean of its rise and fall
    capacitance, as the kit's Liberty (sky130_fd_sc_hd tt_025C_1v80: all
    1311 input pins)."""
    return (rise + fall) / 2


def select_pincaps(cell, plan, measured: dict) -> dict:
    """{pin: {rise, fall, c, rise_when, fall_when, phases}} from the plan
    (`pincap_plan`) and the measurements {key: C}: rise / fall the largest
    over every condition with that edge (the first of equal ones) and the
    condition that gave it; c = `pin_capacitance`; phases {phase: {edge:
    {value, when}}} the largest within each phase.  PincapError when an
    input pin (or CLK) has no condition, a condition has no measurement or
    one that is not a capacitance (`is_capacitance`), a pin lacks an edge,
    or a measurement belongs to no condition."""
    pins = ci.inputs(cell) + (["CLK"] if ci.clocked(cell) else [])
    extra = set(measured) - {c["key"] for c in plan}
    if extra:
        raise PincapError(f"{cell}: pin capacitance measured for no planned condition: {sorted(extra)}")
    out = {}
    for p in pins:
        mine = [c for c in plan if c["pin"] == p]
        if not mine:
            raise PincapError(f"{cell}: pin {p}: no pin-capacitance condition planned")
        best, phases = {}, {}
        for c in mine:
            if c["key"] not in measured:
                raise PincapError(f"{cell}: pin {p}: not measured: {c['when']}")
            v = measured[c["key"]]
            if not is_capacitance(v):
                raise PincapError(f"{cell}: pin {p}: {c['when']}: measured {v!r}, not a capacitance")
            e = c["edge"]
            if e not in best or v > best[e][0]:
                best[e] = (v, c["when"])
            ph = phases.setdefault(c["phase"], {})
            if e not in ph or v > ph[e]["value"]:
                ph[e] = {"value": v, "when": c["when"]}
        for e in ("rise", "fall"):
            if e not in best:
                raise PincapError(f"{cell}: pin {p}: no {e} capacitance planned")
        out[p] = {"rise": best["rise"][0], "fall": best["fall"][0],
                  "c": pin_capacitance(best["rise"][0], best["fall"][0]),
                  "rise_when": best["rise"][1], "fall_when": best["fall"][1], "phases": phases}
    return out


def arc_key(a) -> tuple:
    """The identity of a timing arc of a result: (related pin, pin, `when`
    condition or None)."""
    return a["related"], a["pin"], a.get("when") or None


class Char:
    def __init__(self, corner, cell, rec, vbk=None, ci_mode=False, slews=None, loads=None, reference=False):
        self.cfg = bench()
        # reference=True: every point alone, one pass at reference_max_step
        # (batch.run_reference), to check the batch path against
        self.reference = reference
        # the data input the domino tables are taken on (None: the slowest, measured);
        # a reference run set beside a batch run takes the batch run's choice
        self.force_worst = None
        lc = self.cfg["liberty"]
        self.corner, self.cell, self.rec, self.vbk = corner, cell, rec, vbk
        self.slews = slews or (lc["ci_slews"] if ci_mode else lc["slews"])
        self.loads = loads or (lc["ci_loads"] if ci_mode else lc["loads"])
        self.npts = lc["ci_constraint_points"] if ci_mode else lc["constraint_points"]
        self.kind = ci.kind(cell)
        self.deck = None
        self.settle = SETTLE
        self.costs = []        # one record per ngspice run (fustr.char.cost)
        self.sweep_defs = {}   # setup/hold/pulse sweep name -> (make(tau), judge, reference sweep, cost kind)
        self.sweep_grid = {}   # sweep name -> its first offsets
        self.sweep_base = {}   # sweep name -> reference sweep of its glitch (or None)
        self.points = []
        self.cost_kind = "tables"

    # ------------------------------------------------------------------
    def new(self, title):
        self.deck = Deck(self.corner, f"{self.cell} {title}")
        self.vdd = self.deck.vdd
        self.fns = []
        self.points = []

    def stop(self, t):
        """Stop time of every point placed since the last call."""
        for p in self.points:
            if p.stop is None:
                p.stop = t

    def run(self, wd, tag):
        """Each point its own transient (fustr.char.batch), one ngspice process
        per cost kind; the measurement functions read the points by name."""
        from . import cost
        W = batch.Bundle()
        kinds = list(dict.fromkeys(p.kind for p in self.points))
        for kind in kinds:
            pts = [p for p in self.points if p.kind == kind]
            t = f"{tag}_{cost.slug(kind)}"
            if kind == "leakage":
                # runs until every point has settled (both paths; fustr.char.leakage, bench.yaml leakage)
                W.map.update(self.leakage_runs(Path(wd), t, pts).map)
                continue
            if self.reference:
                B, passes = batch.run_reference(Path(wd), t, self.corner, self.rec, self.cell, pts, self.vbk,
                                                self.cfg["reference_max_step"])
            elif kind in ("setup/hold sweeps", "pulse-width sweeps"):
                # pass/fail points of a bisection: one pass (sweeps_refine, bench.yaml)
                B, passes = batch.run(Path(wd), t, self.corner, self.rec, self.cell, pts, self.vbk,
                                      refine=self.cfg["sweeps_refine"])
            else:
                B, passes = batch.run(Path(wd), t, self.corner, self.rec, self.cell, pts, self.vbk)
            W.map.update(B.map)
            for res in passes:
                self.costs.append(cost.record(res, job="liberty", kind=kind, cell=self.cell,
                                              corner=self.corner, analyses=len(pts),
                                              sim_time=sum(p.stop for p in pts)))
        out = {}
        for fn in self.fns:
            fn(W, out)
        return out

    def inst(self, tag, waves, load, clk=None):
        n = batch.names_of(self.corner, self.rec, self.cell, tag, waves, load, clk, self.vbk)
        self.points.append(batch.Point(tag, dict(waves), load, clk, n, self.cost_kind))
        return n

    # ---- generic measurements -----------------------------------------
    def edge_meas(self, W, n, pin, out, t_in, rise_in, rise_out, load, window, ramp=0.0):
        vdd = self.vdd
        lo, hi = self.cfg["liberty"]["slew_lo"], self.cfg["liberty"]["slew_hi"]
        tin = W.cross(f"v({n[pin]})", vdd / 2, t_in - window, t_in + window, rise=rise_in)
        tx = W.cross(f"v({n[out]})", vdd / 2, t_in - window / 4, t_in + window, rise=rise_out)
        if tin is None or tx is None:
            return None
        a = W.cross(f"v({n[out]})", (lo if rise_out else hi) * vdd, t_in - window / 4, t_in + window, rise=rise_out)
        b = W.cross(f"v({n[out]})", (hi if rise_out else lo) * vdd, a or tin, t_in + window, rise=rise_out)
        # energy: from just before the input edge to just before the next one
        e = -vdd * W.integ(n["isup"], t_in - ramp / 2 - 0.1e-9, t_in + ramp / 2 + self.settle - 0.2e-9)
        if rise_out:
            e -= load * vdd * vdd
        return {"delay": tx - tin, "trans": (b - a) if (a and b) else None, "energy": e}

    # ---- pin caps & leakage -------------------------------------------
    def pincaps(self):
        """Every input pin (and CLK) under every condition of `pincap_plan`
        (bench.yaml pincap), each (condition, edge) its own transient: C =
        the charge the pin's ideal source delivers over the edge / VDD,
        integrated from pincap.before ahead of the ramp to pincap.after past
        it.  The result is `select_pincaps` of the plan: the largest per edge,
        the condition that gave it, the largest per phase."""
        self.cost_kind = "pin capacitance"
        pc = self.cfg["pincap"]
        sl = self.cfg["input_slew"]
        half = full_ramp(sl) / 2
        te = pc["edge_at"]
        t0, t1 = te - half - pc["before"], te + half + pc["after"]
        plan = pincap_plan(self.cell, self.cfg)
        vdd = self.vdd
        ns = []
        for k, c in enumerate(plan):
            waves = {}
            for q, lv in c["levels"].items():
                if q in c["moves"]:
                    a, b = c["moves"][q]
                    waves[q] = Wave(a, vdd).to(te, b, sl)
                else:
                    waves[q] = lv
            clk = None
            if ci.clocked(self.cell):
                if c["pin"] == "CLK":
                    clk = (Wave(0, vdd).to(te, 1, sl) if c["edge"] == "rise"
                           else Wave(0, vdd).to(pc["clk_at"], 1, sl).to(te, 0, sl))
                elif c["clk"] == "high":
                    clk = Wave(0, vdd).to(pc["clk_at"], 1, sl)
                else:
                    clk = Wave(0, vdd)
            ns.append((c, self.inst(f"pc{k}", waves, None, clk=clk)))
        self.stop(t1)

        def an(W, out):
            meas = {}
            for c, n in ns:
                q = W.integ(n["iCLK" if c["pin"] == "CLK" else f"i{c['pin']}"], t0, t1)
                # a source's current is positive into its + terminal: a rise draws charge out of it
                meas[c["key"]] = (-q if c["edge"] == "rise" else q) / vdd
            out["pincaps"] = select_pincaps(self.cell, plan, meas)
        self.fns.append(an)

    def leakage_plan(self):
        """The leakage states of the cell: [(when, [(vector label, {pin:
        level})], clk_level)].  A state that holds for several input vectors
        lists each vector of the function bench (ci.vectors: every
        combination up to 4 inputs; else all low, each input alone high, all
        high) and is written as the largest (domino !CLK and CLK & X, DCVS
        !CLK); the others are one vector each."""
        cell, k = self.cell, self.kind
        vs = ci.vectors(cell)
        ins = ci.true_inputs(cell)

        def one(v):
            return (high_label(v), ci.pin_levels(cell, v))

        def when(v):
            return " & ".join(f"{'' if v[p] else '!'}{p}" for p in ins)
        if k == "static":
            return [(when(v), [one(v)], 0) for v in vs]
        if k == "domino":
            low = {p: 0 for p in ins}
            return [("!CLK", [one(v) for v in vs], 0), ("CLK & !X", [one(low)], 1),
                    ("CLK & X", [one(v) for v in vs if ci.spec(cell, v)["X"]], 1)]
        if k == "dcvs":
            return [("!CLK", [one(v) for v in vs], 0)] + [("CLK & " + when(v), [one(v)], 1) for v in vs]
        return [("", [("", {})], 0)]          # tie, decap, passive: no inputs

    def leakage(self, states):
        """states: [(when, [(vector label, {pin: level})], clk_level)]; clk 1 =
        raised at leakage.edge (bench.yaml).  Each vector is a point; the value
        of a state is the largest over its vectors, each settled and not
        negative (fustr.char.leakage: the criterion and the gate)."""
        from . import leakage as LK
        self.cost_kind = "leakage"
        lc = LK.cfg()
        pts = []
        for k, (when, vecs, ck) in enumerate(states):
            for m, (label, lv) in enumerate(vecs):
                clk = None
                if ci.clocked(self.cell):
                    clk = Wave(0, self.vdd)
                    if ck:
                        clk.to(float(lc["edge"]), 1, self.cfg["input_slew"])
                n = self.inst(f"lk{k}_{m}", dict(lv), None, clk=clk)
                # the outputs in this state: precharged (CLK low) or the function of the inputs
                want = ({o: 0 for o in ci.outputs(self.cell)} if ci.clocked(self.cell) and not ck
                        else ci.spec(self.cell, lv))
                pts.append((when, label, n, self.points[-1], want))
        self.stop(LK.stops(lc)[0])       # later runs (Char.leakage_runs) set each point's own stop

        def an(W, out):
            res = []
            for when in dict.fromkeys(x[0] for x in pts):
                vals = []
                for w, label, n, p, want in pts:
                    if w == when:
                        LK.state_check(self.cell, self.corner, when, label,
                                       {o: (W.at(f"v({n[o]})", p.stop), x) for o, x in want.items()}, self.vdd)
                        if ci.clocked(self.cell):
                            prev, last = LK.means(lambda a, b: W.integ(n["isup"], a, b), p.stop, lc)
                        else:
                            # nothing switches in a cell without a clock: its leakage is the DC
                            # operating point (the transient's t = 0 solution).  The transient's
                            # later current carries an integration-method residual of ~1e-15 A
                            # (decap, tt: +1.01e-15 A with Gear, -7.7e-16 A trapezoidal, -7.59e-16 A
                            # at the operating point; ss: +9.9e-16 A trapezoidal against +1.0e-16 A)
                            prev = last = -W.at(n["isup"], 0.0)
                        vals.append((label, LK.value_of(self.cell, self.corner, when, label, prev, last,
                                                        p.stop, self.vdd, lc)))
                label, v = LK.largest(vals)
                res.append({"when": when, "value": v, "vector": label, "over": len(vals)})
            out["leakage"] = res
        self.fns.append(an)

    def leakage_runs(self, wd, tag, pts):
        """The leakage points run first_stop long, then those not settled by
        the criterion (fustr.char.leakage.is_settled) growth x longer, at
        most `tries` runs (bench.yaml leakage); each run's largest step its
        stop / steps (the reference path: each point alone in its own
        process, stop / reference_steps).  Returns the Bundle of every
        point's last run."""
        from . import cost
        from . import leakage as LK
        lc = LK.cfg()
        W = batch.Bundle()
        todo = list(pts)
        for k, stop in enumerate(LK.stops(lc)):
            for p in todo:
                p.stop = stop
            if self.reference:
                # each point alone in its own ngspice process, a finer step; not
                # batch.run_reference: its fixed options (trapezoidal rule, abstol
                # 1e-12) do not settle (dom_or4_1, tt, CLK & X: 18.9 then 12.0 pA
                # over the last two windows of a 64 ms run)
                B, passes = batch.Bundle(), []
                for i, p in enumerate(todo):
                    b, ps = batch.run(wd, f"{tag}_{k}_ref{i}", self.corner, self.rec, self.cell, [p], self.vbk,
                                      options=LK.options(lc), max_step=stop / float(lc["reference_steps"]),
                                      refine=False)
                    B.map.update(b.map)
                    passes += ps
            else:
                B, passes = batch.run(wd, f"{tag}_{k}", self.corner, self.rec, self.cell, todo, self.vbk,
                                      options=LK.options(lc), max_step=stop / float(lc["steps"]), refine=False)
            W.map.update(B.map)
            for res in passes:
                self.costs.append(cost.record(res, job="liberty", kind="leakage", cell=self.cell,
                                              corner=self.corner, analyses=len(todo),
                                              sim_time=sum(p.stop for p in todo)))
            todo = [p for p in todo
                    if not LK.is_settled(*LK.means(lambda a, b, p=p: B.integ(p.names["isup"], a, b), stop, lc), lc)]
            if not todo:
                break
        return W

    # ---- tables -------------------------------------------------------
    def grid(self):
        return [(i, j, s, c) for i, s in enumerate(self.slews) for j, c in enumerate(self.loads)]

    def static_tables(self):
        self.cost_kind = "tables: data->out"
        cell = self.cell
        ins, outs = ci.inputs(cell), ci.outputs(cell)
        arcs = []
        for p in ins:
            v0, v1, _ = ci.sensitizing(cell, p)
            lo_, hi_ = dict(v0, **{p: 0}), dict(v0, **{p: 1})
            base = ci.pin_levels(cell, lo_)
            for o2 in outs:
                e0, e1 = ci.spec(cell, lo_)[o2], ci.spec(cell, hi_)[o2]
                if e0 == e1:
                    continue
                arcs.append((p, o2, "positive_unate" if e1 == 1 else "negative_unate", base))
        res_ns = []
        for (p, o, sense, base) in arcs:
            for i, j, s, c in self.grid():
                r = full_ramp(s)
                t1 = 0.3e-9 + r
                t2 = t1 + r + self.settle
                w = {q: base[q] for q in ins}
                w[p] = Wave(0, self.vdd).to(t1, 1, s).to(t2, 0, s)
                n = self.inst(f"t_{p}_{o}_{i}_{j}", w, c)
                res_ns.append((p, o, sense, i, j, c, t1, t2, r, n))
                self.stop(t2 + r + self.settle)

        def an(W, out):
            tabs = {}
            for p, o, sense, i, j, c, t1, t2, r, n in res_ns:
                a = tabs.setdefault((p, o), {"related": p, "pin": o, "sense": sense, "type": "combinational",
                                             "points": {}})
                up = sense == "positive_unate"
                m1 = self.edge_meas(W, n, p, o, t1, True, up, c, self.settle, r)
                m2 = self.edge_meas(W, n, p, o, t2, False, not up, c, self.settle, r)
                mr, mf = (m1, m2) if up else (m2, m1)
                a["points"][(i, j)] = {"rise": mr, "fall": mf}
            out["arcs"] = list(tabs.values())
        self.fns.append(an)

    def clocked_tables(self, vec_for_out: dict):
        """CLK -> out rise (evaluate) and fall (precharge) for each output,
        with the vector that makes it evaluate; CLK slew x load."""
        self.cost_kind = "tables: CLK->out"
        cell = self.cell
        ins = ci.inputs(cell)
        res_ns = []
        for o, v in vec_for_out.items():
            lv = ci.pin_levels(cell, v)
            for i, j, s, c in self.grid():
                r = full_ramp(s)
                t1 = 0.5e-9 + r
                t2 = t1 + r + self.settle
                ck = Wave(0, self.vdd).to(t1, 1, s).to(t2, 0, s)
                n = self.inst(f"k_{o}_{i}_{j}", {q: lv[q] for q in ins}, c, clk=ck)
                res_ns.append((o, i, j, c, t1, t2, r, n))
                self.stop(t2 + r + self.settle)

        def an(W, out):
            tabs = {}
            for o, i, j, c, t1, t2, r, n in res_ns:
                a = tabs.setdefault(o, {"related": "CLK", "pin": o, "sense": "positive_unate",
                                        "type": "combinational", "points": {}})
                mr = self.edge_meas(W, n, "CLK", o, t1, True, True, c, self.settle, r)
                mf = self.edge_meas(W, n, "CLK", o, t2, False, False, c, self.settle, r)
                a["points"][(i, j)] = {"rise": mr, "fall": mf}
            out.setdefault("arcs", []).extend(tabs.values())
        self.fns.append(an)

    def data_tables(self, pin):
        """Domino: CLK high, data input rises -> X rises (falls only by precharge)."""
        self.cost_kind = "tables: data->out"
        cell = self.cell
        ins = ci.inputs(cell)
        res_ns = []
        for i, j, s, c in self.grid():
            r = full_ramp(s)
            t0 = 0.5e-9
            t1 = t0 + 1e-9 + r
            ck = Wave(0, self.vdd).to(t0, 1, self.cfg["input_slew"])
            w = {q: 0 for q in ins}
            w[pin] = Wave(0, self.vdd).to(t1, 1, s)
            n = self.inst(f"d_{pin}_{i}_{j}", w, c, clk=ck)
            res_ns.append((i, j, c, t1, r, n))
            self.stop(t1 + r + self.settle)

        def an(W, out):
            a = {"related": pin, "pin": "X", "sense": "positive_unate", "type": "combinational",
                 "points": {}, "rise_only": True}
            for i, j, c, t1, r, n in res_ns:
                a["points"][(i, j)] = {"rise": self.edge_meas(W, n, pin, "X", t1, True, True, c, self.settle, r)}
            out.setdefault("arcs", []).append(a)
        self.fns.append(an)

    def clock_power(self):
        """Domino: energy per CLK edge with all inputs low (output stays low)."""
        self.cost_kind = "clock power"
        ins = ci.inputs(self.cell)
        ns = []
        for i, s in enumerate(self.slews):
            r = full_ramp(s)
            t1 = 0.5e-9 + r
            t2 = t1 + r + SETTLE
            ck = Wave(0, self.vdd).to(t1, 1, s).to(t2, 0, s)
            ns.append((i, t1, t2, r, self.inst(f"cp_{i}", {q: 0 for q in ins}, self.loads[0], clk=ck)))
            self.stop(t2 + r + SETTLE)

        def an(W, out):
            pw = {}
            for i, t1, t2, r, n in ns:
                er = -self.vdd * W.integ(n["isup"], t1 - r, t1 + r + SETTLE / 2)
                ef = -self.vdd * W.integ(n["isup"], t2 - r, t2 + r + SETTLE / 2)
                pw[i] = {"rise": er, "fall": ef}
            out["clock_power"] = pw
        self.fns.append(an)

    # ---- constraints --------------------------------------------------
    def sweep(self, name, make, taus, judge, dref=None, kind="setup/hold sweeps", base=None):
        """Instances of one setup/hold or pulse-width sweep: make(tau) ->
        (waves, CLK wave, stop time) places the data edge (or the pulse) at
        offset tau; judge(W, names) measures it (`constraint_score`); dref
        names the reference sweep whose delay the push-out is taken against,
        base the one whose peaks of the outputs that must stay low the glitch
        is taken above (`rebase`; None: none).  `bisect` adds points to the
        same sweep."""
        self.sweep_defs[name] = (make, judge, dref, kind)
        self.sweep_base[name] = base
        self.sweep_grid[name] = list(taus)
        self._sweep_insts(name, taus, "")

    def _sweep_insts(self, name, taus, suffix):
        make, judge, _, kind = self.sweep_defs[name]
        self.cost_kind = kind
        ns = []
        for k, tau in enumerate(taus):
            waves, ck, t_stop = make(tau)
            ns.append((tau, self.inst(f"s_{name}{suffix}_{k}", waves, self.loads[0], clk=ck)))
            self.stop(t_stop)

        def an(W, out):
            out.setdefault("sweeps", {})[name] = [(tau, judge(W, n)) for tau, n in ns]
        self.fns.append(an)

    @staticmethod
    def bracket(pts, dref, push):
        """(last passing tau, first failing tau) walking from the largest tau
        down, as `boundary` reads a sweep; None when there is no such pair."""
        sp = sorted(((t, constraint_score(m, dref, push)) for t, m in pts), key=lambda x: -x[0])
        largest_tau_score = sp[0][1]
        if largest_tau_score > 0:          # no passing point to bisect from
            return None
        for (t0, _), (t, sc) in zip(sp, sp[1:]):
            if sc > 0:
                return t0, t
        return None

    def dref(self, r, name):
        """The settled delay sweep `name` is judged against: the delay of its
        reference sweep (one point) in the results r; None without one."""
        ref = self.sweep_defs[name][2]
        return r["sweeps"][ref][0][1]["delay"] if ref else None

    def rebase(self, r):
        """The glitch of each point of a sweep with a base reference, taken
        above that reference's peaks (the same outputs with the data settled
        before CLK: what the clock edge alone does, reported on its own as the
        clock feedthrough): glitch_margin of peak - base peak."""
        for name, base in self.sweep_base.items():
            if not base or name not in r.get("sweeps", {}):
                continue
            bp = r["sweeps"][base][0][1]["peaks"]
            for _, m in r["sweeps"][name]:
                if "peaks" in m:
                    m["glitch"] = glitch_margin([p - b for p, b in zip(m["peaks"], bp)], self.vdd)

    def bisect(self, wd, tag, r, names):
        """constraint_bisections rounds (bench.yaml): each sweep of `names`
        gets a point midway in its bracket (all sweeps of a round in one
        batch), so the boundary is found to span / (points - 1) / 2^rounds."""
        push = self.cfg["liberty"]["pushout"]
        for k in range(self.cfg["liberty"]["constraint_bisections"]):
            todo = {}
            for name in names:
                br = self.bracket(r["sweeps"][name], self.dref(r, name), push)
                if br:
                    todo[name] = (br[0] + br[1]) / 2
            if not todo:
                return
            self.new(f"bisection {k + 1}")
            for name, tau in todo.items():
                self._sweep_insts(name, [tau], f"_b{k + 1}")
            rb = self.run(wd, f"{tag}_b{k + 1}")
            for name in todo:
                r["sweeps"][name] = r["sweeps"][name] + rb["sweeps"][name]
            self.rebase(r)

    def judge(self, rise_out, low_outs, dref_key):
        """score <= 0: pass (`constraint_score`).  score = max(delay/dref - 1 -
        pushout, peak/VDD - glitch of outputs that must stay low, from the CLK
        rise to the end of the run); inf when the output does not reach
        settled_frac (90 %) by the end of the run."""
        vdd = self.vdd

        def f(W, n, dref=None):
            tck = W.cross(f"v({n['CLK']})", vdd / 2, 0, None, rise=True)
            end = W.tend(f"v({n['CLK']})")      # the sweep ends constraint_window after the CLK ramp
            if rise_out:
                tx = W.cross(f"v({n[rise_out]})", vdd / 2, tck - 1e-9, end, rise=True)
                fin = W.at(f"v({n[rise_out]})", end)
                if tx is None or not settled(fin, vdd):
                    return {"delay": None, "score": float("inf")}
                d = tx - tck
            else:
                d = None
            peaks = [W.extreme(f"v({n[o]})", tck, end, max) for o in low_outs]
            return {"delay": d, "peaks": peaks, "glitch": glitch_margin(peaks, vdd)}
        return f

    def judge_fall(self, evaluated, other):
        """DCVS hold to CLK fall: the evaluated output reached 90 % VDD before
        CLK fell, and the other output peaks below glitch_frac x VDD from CLK
        rise until the end of the run."""
        vdd = self.vdd

        def f(W, n):
            tck = W.cross(f"v({n['CLK']})", vdd / 2, 0, None, rise=True)
            tcf = W.cross(f"v({n['CLK']})", vdd / 2, tck, None, rise=False)
            if not settled(W.at(f"v({n[evaluated]})", tcf), vdd):
                return {"delay": None, "score": float("inf")}
            peak = W.extreme(f"v({n[other]})", tck, W.tend(f"v({n[other]})"), max)
            return {"peaks": [peak], "glitch": glitch_margin([peak], vdd)}
        return f

    def judge_data(self, out, pin):
        """Rising data input while CLK is high (domino setup to the CLK fall):
        the delay from the input's 50 % to the output's 50 % rise, inf when
        the output does not reach settled_frac (90 %) before precharge takes
        it back."""
        vdd = self.vdd

        def f(W, n):
            td = W.cross(f"v({n[pin]})", vdd / 2, 0, None, rise=True)
            if td is None:
                return {"delay": None, "score": float("inf")}
            tx = W.cross(f"v({n[out]})", vdd / 2, td - 1e-9, None, rise=True)
            peak = W.extreme(f"v({n[out]})", td - 1e-9, W.tend(f"v({n[out]})"), max)
            if tx is None or not settled(peak, vdd):
                return {"delay": None, "score": float("inf")}
            return {"delay": tx - td, "peak": peak}
        return f

    def judge_pulse_high(self, out):
        """Min pulse width high: the output that evaluates reaches
        settled_frac (90 %) VDD; margin = settled_frac - peak / VDD."""
        vdd = self.vdd

        def f(W, n):
            peak = W.extreme(f"v({n[out]})", 0, W.tend(f"v({n[out]})"), max)
            return {"peak": peak, "margin": self.cfg["liberty"]["settled_frac"] - peak / vdd}
        return f

    def judge_pulse_low(self, out, rail):
        """Min pulse width low (precharge): at the end of the next evaluate
        (inputs that do not evaluate `out`), the output below
        min_precharge.out_low_frac and its dynamic rail above
        min_precharge.dyn_high_frac (bench.yaml, the session's criterion)."""
        vdd = self.vdd
        c = self.cfg["min_precharge"]

        def f(W, n):
            te = W.tend(f"v({n[out]})") - PROBE_BEFORE_END
            xo, rv = W.at(f"v({n[out]})", te) / vdd, W.at(f"v({n[rail]})", te) / vdd
            return {"out_end": xo, "rail_end": rv,
                    "margin": max(xo - c["out_low_frac"], c["dyn_high_frac"] - rv)}
        return f

    @staticmethod
    def boundary(pts, dref, push, setup=True):
        """Constraint value from a sweep: pts [(tau, meas)] with tau = time of the
        data edge before (setup) or after (hold) CLK.  Returns the smallest tau
        that passes (all larger taus pass), interpolated on the score."""
        sp = sorted(((t, constraint_score(m, dref, push)) for t, m in pts), key=lambda x: -x[0])   # large tau first
        if sp[0][1] > 0:
            return None, "fails at the largest tau"
        prev = sp[0]
        for t, s in sp[1:]:
            if s > 0:
                t0, s0 = prev
                if s == float("inf"):
                    return (t0 + t) / 2, "midpoint (no crossing to interpolate)"
                return t0 + (t - t0) * (0 - s0) / (s - s0), "interpolated"
            prev = (t, s)
        return sp[-1][0], "passes at the smallest tau tried (bound)"

    # ---- top-level ----------------------------------------------------
    def characterise(self, wd: Path, tables_only=False):
        res = self._characterise(wd, tables_only)
        missing = self.missing(res)
        if missing:
            # points whose output had not settled inside the window (a slow cell at
            # a large load): re-simulate the tables with a 3x longer window
            again = Char(self.corner, self.cell, self.rec, vbk=self.vbk, slews=self.slews,
                         loads=self.loads, reference=self.reference)
            again.settle = 3 * self.settle
            r2 = again._characterise(Path(wd) / "retry", tables_only=True)
            # an arc is its related pin, its pin and its condition (DCVS: one arc per state)
            by = {arc_key(a): a for a in r2.get("arcs", [])}
            for a in res["arcs"]:
                b = by.get(arc_key(a))
                for pt in missing.get(arc_key(a), []):
                    if b:
                        a["points"][pt] = b["points"][pt]
            res["retried_points"] = {f"{k[0]}->{k[1]}" + (f" when {k[2]}" if k[2] else ""): v
                                     for k, v in missing.items()}
            for c in again.costs:
                c["kind"] = "retry: " + c["kind"]
            self.costs += again.costs
        res["_costs"] = self.costs
        return res

    @staticmethod
    def missing(res):
        out = {}
        for a in res.get("arcs", []):
            for pt, m in a["points"].items():
                for e in ("rise", "fall"):
                    if e == "fall" and a.get("rise_only"):
                        continue
                    if not m.get(e) or m[e].get("delay") is None or m[e].get("trans") is None:
                        out.setdefault(arc_key(a), []).append(pt)
                        break
        return out

    def _characterise(self, wd: Path, tables_only=False):
        cell, kind = self.cell, self.kind
        ins = ci.inputs(cell)
        res = {"cell": cell, "corner": self.corner, "slews": self.slews, "loads": self.loads,
               "kind": kind}
        if kind == "static":
            self.new("liberty")
            self.static_tables()
            if not tables_only:
                self.pincaps()
                self.leakage(self.leakage_plan())
            res.update(self.run(wd, f"lib_{self.corner}_{cell}"))
        elif kind in ("tie", "decap", "passive"):
            self.new("liberty")
            self.leakage(self.leakage_plan())
            res.update(self.run(wd, f"lib_{self.corner}_{cell}"))
        elif kind == "domino":
            res.update(self.characterise_domino(wd, tables_only))
        elif kind == "dcvs":
            res.update(self.characterise_dcvs(wd, tables_only))
        return res

    def characterise_domino(self, wd, tables_only):
        cell = self.cell
        ins = ci.inputs(cell)
        vdd_sl = self.cfg["input_slew"]
        # step 1: slowest data input
        self.new("worst input")
        self.cost_kind = "worst input"
        ns = {}
        for p in ins:
            ns[p] = self.inst(f"w_{p}", {q: int(q == p) for q in ins}, self.loads[0],
                              clk=Wave(0, self.deck.vdd).to(1e-9, 1, vdd_sl))
        self.stop(1e-9 + SETTLE)

        def an(W, out):
            out["per_input"] = {p: W.cross(f"v({n['X']})", self.vdd / 2, 0.5e-9, None, rise=True)
                                - W.cross(f"v({n['CLK']})", self.vdd / 2, 0.5e-9, None, rise=True)
                                for p, n in ns.items()}
        self.fns.append(an)
        s1 = self.run(wd, f"lib_{self.corner}_{cell}_w")
        worst = self.force_worst or slowest_input(s1["per_input"])
        res = {"worst_input": worst, "per_input": s1["per_input"]}
        # step 2: CLK->X (evaluate with the slowest input high, precharge), a
        # data->X table from every input (CLK high), constraints and pulse widths
        self.new("liberty")
        vw = {p: int(p == worst) for p in ins}
        self.clocked_tables({"X": vw})
        for p in ins:
            self.data_tables(p)
        names = []
        if not tables_only:
            self.clock_power()
            self.pincaps()
            low = {p: 0 for p in ins}
            self.leakage(self.leakage_plan())
            d0 = s1["per_input"][worst]
            names = self.domino_constraints(worst, vw, low, d0) + self.pulse_sweeps(vw, low, "X", "DYN", d0)
        r2 = self.run(wd, f"lib_{self.corner}_{cell}")
        res.update(r2)
        if not tables_only:
            self.rebase(r2)
            self.bisect(wd, f"lib_{self.corner}_{cell}", r2, names)
            res["feedthrough"] = {"X": [r2["sweeps"][f"rf{j}"][0][1]["peaks"][0] / self.vdd
                                        for j in range(len(self.cslews()))]}
            c = self.constraint_tables(r2, {"setup_rising": {"fall": "sf"}, "hold_rising": {"fall": "hf"},
                                            "setup_falling": {"rise": "sr"}})
            # the slowest input's tables apply to every data input (stated in the Liberty)
            res["constraints"] = {p: dict(c, measured_on=worst) for p in ins}
            res["constraint_slews"] = list(self.cslews())
            res["min_pulse"] = self.pulse_tables(r2)
        return res

    # ---- constraint and pulse-width sweeps ------------------------------
    def after(self, slew):
        """How long a sweep runs past an edge (50 %) of this slew: the rest of
        its ramp and constraint_window (bench.yaml), the evaluate window
        an output must have settled in."""
        return full_ramp(slew) / 2 + self.cfg["liberty"]["constraint_window"]

    def cslews(self):
        """Slews of the constraint tables (index_1 data, index_2 CLK) and of
        the pulse-width tables (CLK)."""
        return self.cfg["liberty"]["constraint_slews"]

    def offsets(self, lo, hi, sd, sc):
        """constraint_points offsets from lo to hi, widened on each side by
        half the two ramps (the edges' 0-100 % times shift the boundary)."""
        w = (full_ramp(sd) + full_ramp(sc)) / 2
        lo, hi = lo - w, hi + w
        n = self.npts
        return [lo + (hi - lo) * k / (n - 1) for k in range(n)]

    def levels(self, v):
        return ci.pin_levels(self.cell, v)

    def step_waves(self, before, after, t, slew):
        """Every input at its level in `before`, those that differ in `after`
        switching at t (50 %) with slew."""
        lb, la = self.levels(before), self.levels(after)
        w = {}
        for q in ci.inputs(self.cell):
            w[q] = Wave(lb[q], self.vdd)
            if la[q] != lb[q]:
                w[q].to(t, la[q], slew)
        return w

    def domino_constraints(self, worst, vw, low, d0):
        """Sweeps of the three checks of a domino data input, for every pair
        (data slew i, CLK slew j) of constraint_slews, and their references.
          sf: the input falls before CLK rises (setup_rising, fall): X must
              stay below glitch_frac;
          hf: the input falls after CLK rises (hold_rising, fall): X must
              still evaluate, CLK->X within pushout of the held input's (rh_j);
          sr: the input rises before CLK falls (setup_falling, rise): X must
              evaluate, data->X within pushout of the CLK-high value (rs_i)."""
        a, b = self.cfg["liberty"]["constraint_span"]
        J = self.judge
        S = self.cslews()
        names = []
        for j, sc in enumerate(S):
            rc = full_ramp(sc)
            clk_at = 0.5e-9 + rc
            self.sweep(f"rh{j}", lambda tau, clk_at=clk_at, sc=sc: (
                self.step_waves(vw, vw, 0, 0), Wave(0, self.vdd).to(clk_at, 1, sc), clk_at + self.after(sc)),
                [0.0], J("X", [], None))
            # every input low throughout: X's peak from the clock edge alone (feedthrough)
            self.sweep(f"rf{j}", lambda tau, clk_at=clk_at, sc=sc: (
                self.step_waves(low, low, 0, 0), Wave(0, self.vdd).to(clk_at, 1, sc), clk_at + self.after(sc)),
                [0.0], J(None, ["X"], None))
        for i, sd in enumerate(S):
            rd = full_ramp(sd)
            t_on = 0.5e-9
            t_d = t_on + 1e-9 + rd
            self.sweep(f"rs{i}", lambda tau, t_on=t_on, t_d=t_d, sd=sd: (
                self.step_waves(low, vw, t_d, sd), Wave(0, self.vdd).to(t_on, 1, self.cfg["input_slew"]),
                t_d + self.after(sd)), [0.0], self.judge_data("X", worst))
        for i, sd in enumerate(S):
            for j, sc in enumerate(S):
                taus = self.offsets(a * d0, b * d0, sd, sc)
                lead = max(abs(t) for t in taus) + full_ramp(sd) + full_ramp(sc) + 0.3e-9
                clk_at = lead
                self.sweep(f"sf{i}{j}", lambda tau, clk_at=clk_at, sd=sd, sc=sc: (
                    self.step_waves(vw, low, clk_at - tau, sd), Wave(0, self.vdd).to(clk_at, 1, sc),
                    clk_at + self.after(sc)), taus, J(None, ["X"], None), base=f"rf{j}")
                self.sweep(f"hf{i}{j}", lambda tau, clk_at=clk_at, sd=sd, sc=sc: (
                    self.step_waves(vw, low, clk_at + tau, sd), Wave(0, self.vdd).to(clk_at, 1, sc),
                    clk_at + self.after(sc)), taus, J("X", [], None), dref=f"rh{j}")
                t_on = 0.5e-9
                t_f = t_on + lead + 0.5e-9
                self.sweep(f"sr{i}{j}", lambda tau, t_on=t_on, t_f=t_f, sd=sd, sc=sc: (
                    self.step_waves(low, vw, t_f - tau, sd),
                    Wave(0, self.vdd).to(t_on, 1, self.cfg["input_slew"]).to(t_f, 0, sc),
                    t_f + self.after(sc) / 2), taus, self.judge_data("X", worst), dref=f"rs{i}")
                names += [f"sf{i}{j}", f"hf{i}{j}", f"sr{i}{j}"]
        return names

    def pulse_sweeps(self, v_eval, v_hold, out, rail, d0):
        """Min pulse width of CLK at every CLK slew j of constraint_slews
        (widths at 50 %, from the full ramp up by pulse_span x d0):
          ph_j: high pulse with v_eval: `out` must reach settled_frac;
          pl_j: after an evaluate with v_eval and a switch to v_hold while
                CLK is high, a low (precharge) pulse, then an evaluate with
                v_hold: `out` low and `rail` high at its end (min_precharge)."""
        lc = self.cfg["liberty"]
        win = self.cfg["liberty"]["constraint_window"]
        names = []
        for j, sc in enumerate(self.cslews()):
            rc = full_ramp(sc)
            n = self.npts
            ws = [rc + 1e-12 + lc["pulse_span"] * d0 * k / (n - 1) for k in range(n)]
            t1 = 0.3e-9 + rc
            self.sweep(f"ph{j}", lambda w, t1=t1, sc=sc, rc=rc: (
                self.step_waves(v_eval, v_eval, 0, 0), Wave(0, self.vdd).to(t1, 1, sc).to(t1 + w, 0, sc),
                t1 + w + self.after(sc) / 2), ws, self.judge_pulse_high(out), kind="pulse-width sweeps")
            t0 = 0.3e-9 + rc
            t_sw = t0 + rc / 2 + win
            tf = t_sw + 0.5e-9
            self.sweep(f"pl{j}", lambda w, t0=t0, t_sw=t_sw, tf=tf, sc=sc: (
                self.step_waves(v_eval, v_hold, t_sw, self.cfg["input_slew"]),
                Wave(0, self.vdd).to(t0, 1, sc).to(tf, 0, sc).to(tf + w, 1, sc),
                tf + w + self.after(sc)), ws, self.judge_pulse_low(out, rail), kind="pulse-width sweeps")
            names += [f"ph{j}", f"pl{j}"]
        return names

    def constraint_tables(self, r, plan):
        """{timing_type: {edge: table}} from the sweeps named by plan
        {timing_type: {edge: sweep prefix}}: table values[i][j] over data
        slew i x CLK slew j, each the boundary of sweep prefix+i+j (None when
        the sweep fails at its largest offset: the Liberty writer refuses it)."""
        push = self.cfg["liberty"]["pushout"]
        S = self.cslews()
        out = {}
        for typ, edges in plan.items():
            for edge, pre in edges.items():
                vals, hows = [], []
                for i in range(len(S)):
                    row, hrow = [], []
                    for j in range(len(S)):
                        name = f"{pre}{i}{j}"
                        v, how = self.boundary(r["sweeps"][name], self.dref(r, name), push)
                        row.append(v)
                        hrow.append(how)
                    vals.append(row)
                    hows.append(hrow)
                out.setdefault(typ, {})[edge] = {"values": vals, "how": hows}
        return out

    def pulse_tables(self, r):
        push = self.cfg["liberty"]["pushout"]
        out = {}
        for key, pre in (("high", "ph"), ("low", "pl")):
            vals, hows = [], []
            for j in range(len(self.cslews())):
                v, how = self.boundary(r["sweeps"][f"{pre}{j}"], None, push)
                vals.append(v)
                hows.append(how)
            out[key] = {"values": vals, "how": hows}
        return out

    def characterise_dcvs(self, wd, tables_only):
        cell = self.cell
        ins, tins = ci.inputs(cell), ci.true_inputs(cell)
        vs = ci.vectors(cell)
        vx = next(v for v in vs if ci.spec(cell, v)["X"] == 1)
        vxn = next(v for v in vs if ci.spec(cell, v)["X_N"] == 1)
        res = {}
        self.new("liberty")
        self.clocked_tables({"X": vx, "X_N": vxn})
        self.dcvs_data_tables(ci.dcvs_arcs(cell))
        names = []
        plan = {}
        if not tables_only:
            self.pincaps()
            self.leakage(self.leakage_plan())
            names = self.dcvs_constraints(tins, plan)
            names += self.pulse_sweeps(vx, vxn, "X", "D1", self.dcvs_d0())
        r = self.run(wd, f"lib_{self.corner}_{cell}")
        res.update(r)
        if not tables_only:
            self.rebase(r)
            self.bisect(wd, f"lib_{self.corner}_{cell}", r, names)
            # the output that must stay low, with a settled vector: its peak from the clock edge alone
            peaks = []
            for p in plan:
                o = ci.sensitizing(cell, p)[2]                    # v1 evaluates o, v0 the other
                ob = "X_N" if o == "X" else "X"
                for j in range(len(self.cslews())):
                    for ref, low in ((f"{p}r1_{j}", ob), (f"{p}r0_{j}", o)):
                        peaks.append((low, j, r["sweeps"][ref][0][1]["peaks"][0] / self.vdd))
            res["feedthrough"] = feedthrough_table(ci.outputs(cell), len(self.cslews()), peaks)
            cons = {}
            flip = {"rise": "fall", "fall": "rise"}
            for p, pl in plan.items():
                c = self.constraint_tables(r, pl)
                cons[p] = c
                # the complement rail switches the other way at the same time
                cons[p + "_N"] = {typ: {flip[e]: t for e, t in tabs.items()} for typ, tabs in c.items()}
            res["constraints"] = cons
            res["constraint_slews"] = list(self.cslews())
            res["min_pulse"] = self.pulse_tables(r)
        return res

    def dcvs_data_tables(self, arcs):
        """DCVS data arcs (cellinfo.dcvs_arcs, one per state of the other
        inputs): CLK rises first (input_slew), every other input settled at
        the arc's state from the start, the related input's two rails low (a
        dual-rail source that has not evaluated yet); 1 ns after the CLK edge
        the related rail rises at the table slew and the output rail of the arc
        rises (rise only: it falls by precharge).  Delay, 20-80 % transition and
        internal energy as the domino data arcs (`data_tables`)."""
        self.cost_kind = "tables: data->out"
        cell = self.cell
        ins = ci.inputs(cell)
        res_ns = []
        for k, arc in enumerate(arcs):
            lv = ci.pin_levels(cell, arc["state"])
            for i, j, s, c in self.grid():
                r = full_ramp(s)
                t0 = 0.5e-9
                t1 = t0 + 1e-9 + r
                ck = Wave(0, self.vdd).to(t0, 1, self.cfg["input_slew"])
                w = {q: lv.get(q, 0) for q in ins}
                w[arc["related"]] = Wave(0, self.vdd).to(t1, 1, s)
                n = self.inst(f"dd{k}_{i}_{j}", w, c, clk=ck)
                res_ns.append((k, i, j, c, t1, r, n))
                self.stop(t1 + r + self.settle)

        def an(W, out):
            tabs = []
            for arc in arcs:
                tabs.append({"related": arc["related"], "pin": arc["pin"], "sense": arc["sense"],
                             "type": "combinational", "when": arc["when"], "cond": arc["cond"],
                             "points": {}, "rise_only": True})
            for k, i, j, c, t1, r, n in res_ns:
                a = tabs[k]
                a["points"][(i, j)] = {"rise": self.edge_meas(W, n, a["related"], a["pin"], t1, True, True, c,
                                                             self.settle, r)}
            out.setdefault("arcs", []).extend(tabs)
        self.fns.append(an)

    def dcvs_d0(self):
        """The delay scale of a DCVS cell's pulse-width sweeps: the span of
        dcvs_constraint_range (s)."""
        lo, hi = self.cfg["liberty"]["dcvs_constraint_range"]
        return (hi - lo) / self.cfg["liberty"]["pulse_span"]

    def dcvs_constraints(self, tins, plan):
        """Per true input p and pair (data slew i, CLK slew j):
          {p}sr/{p}sf: p switches (rising / falling) before CLK rises
              (setup_rising): the output the new vector evaluates within
              pushout of its settled delay, the other below glitch_frac;
          {p}hr/{p}hf: p switches after CLK falls (hold_falling): the
              evaluated output had settled before CLK fell and the other
              stays below glitch_frac (any change while CLK is high
              discharges the other rail)."""
        cell = self.cell
        lo, hi = self.cfg["liberty"]["dcvs_constraint_range"]
        J = self.judge
        S = self.cslews()
        names = []
        for p in tins:
            v0, v1, o = ci.sensitizing(cell, p)       # p: 0 -> 1 makes o rise
            ob = "X_N" if o == "X" else "X"
            for j, sc in enumerate(S):
                clk_at = 0.5e-9 + full_ramp(sc)
                for nm, v, out, other in ((f"{p}r1_{j}", v1, o, ob), (f"{p}r0_{j}", v0, ob, o)):
                    self.sweep(nm, lambda tau, v=v, clk_at=clk_at, sc=sc: (
                        self.step_waves(v, v, 0, 0), Wave(0, self.vdd).to(clk_at, 1, sc), clk_at + self.after(sc)),
                        [0.0], J(out, [other], None))
            for i, sd in enumerate(S):
                for j, sc in enumerate(S):
                    taus = self.offsets(lo, hi, sd, sc)
                    clk_at = max(abs(t) for t in taus) + full_ramp(sd) + full_ramp(sc) + 0.3e-9
                    tf = clk_at + full_ramp(sc) / 2 + self.after(sc)    # the fall ramp starts constraint_window after the rise's
                    end = tf + max(taus) + full_ramp(sd) + 1.5e-9
                    # every value a make function uses is bound now (bisection calls it later)
                    ck = lambda clk_at=clk_at, tf=tf, sc=sc: Wave(0, self.vdd).to(clk_at, 1, sc).to(tf, 0, sc)
                    t_end = tf - full_ramp(sc) / 2
                    self.sweep(f"{p}sr{i}{j}", lambda tau, a=v0, b=v1, clk_at=clk_at, sd=sd, ck=ck, t_end=t_end: (
                        self.step_waves(a, b, clk_at - tau, sd), ck(), t_end),
                        taus, J(o, [ob], None), dref=f"{p}r1_{j}", base=f"{p}r1_{j}")
                    self.sweep(f"{p}sf{i}{j}", lambda tau, a=v1, b=v0, clk_at=clk_at, sd=sd, ck=ck, t_end=t_end: (
                        self.step_waves(a, b, clk_at - tau, sd), ck(), t_end),
                        taus, J(ob, [o], None), dref=f"{p}r0_{j}", base=f"{p}r0_{j}")
                    self.sweep(f"{p}hr{i}{j}", lambda tau, a=v0, b=v1, tf=tf, sd=sd, ck=ck, end=end: (
                        self.step_waves(a, b, tf + tau, sd), ck(), end), taus, self.judge_fall(ob, o))
                    self.sweep(f"{p}hf{i}{j}", lambda tau, a=v1, b=v0, tf=tf, sd=sd, ck=ck, end=end: (
                        self.step_waves(a, b, tf + tau, sd), ck(), end), taus, self.judge_fall(o, ob))
                    names += [f"{p}sr{i}{j}", f"{p}sf{i}{j}", f"{p}hr{i}{j}", f"{p}hf{i}{j}"]
            plan[p] = {"setup_rising": {"rise": f"{p}sr", "fall": f"{p}sf"},
                       "hold_falling": {"rise": f"{p}hr", "fall": f"{p}hf"}}
        return names
