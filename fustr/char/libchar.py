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
supply current at the end of a 3 ns settle in each state."""
from __future__ import annotations

from pathlib import Path

from . import batch
from . import cellinfo as ci
from .row import bench
from .spice import Deck
from .stim import Wave, full_ramp

SETTLE = 6e-9       # settle window after each edge (the slowest table point must complete)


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
    """Gate of one setup/hold sweep point: score <= 0 passes.  The glitch
    margin, and with a settled reference delay dref the push-out
    delay/dref - 1 - push; inf when the output did not settle."""
    s = m.get("glitch", -1)
    if "delay" in m and m.get("score") == float("inf"):
        return float("inf")
    if m.get("delay") is not None and dref:
        s = max(s, m["delay"] / dref - 1 - push)
    return s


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
        self.sweep_defs = {}   # setup/hold sweep name -> (levels before/after, CLK edge, tau line, judge, extra)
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
            if self.reference:
                B, passes = batch.run_reference(Path(wd), t, self.corner, self.rec, self.cell, pts, self.vbk,
                                                self.cfg["reference_max_step"])
            elif kind == "leakage":
                # a current of nA after the edges have settled: with the trapezoidal
                # rule it rings at the size of the leakage itself (dom_or4_1, tt,
                # CLK & X: -19.4 nW at a 50 ps largest step, 0.0336 nW at 1 ps);
                # Gear integration does not ring (0.0336 nW at 50 ps); a state that
                # still settles (dom_or16_1, CLK & !X: 0.0351 nW at 1 ps) needs a
                # finer step (0.0401 at 50 ps, 0.0352 at 10 ps): one pass with
                # leakage_options at leakage_max_step
                B, passes = batch.run(Path(wd), t, self.corner, self.rec, self.cell, pts, self.vbk,
                                      options=self.cfg["leakage_options"], max_step=self.cfg["leakage_max_step"],
                                      refine=False)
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
    def pincaps(self, base_levels: dict, clk_level=0):
        """Each input pin (and CLK) ramped alone; C = charge / VDD."""
        self.cost_kind = "pin capacitance"
        sl = self.cfg["input_slew"]
        t1, t2 = 0.5e-9, 2.5e-9
        pins = ci.inputs(self.cell) + (["CLK"] if ci.clocked(self.cell) else [])
        ns = {}
        for p in pins:
            waves = {q: base_levels[q] for q in ci.inputs(self.cell)}
            if ci.clocked(self.cell):
                waves["CLK"] = clk_level
            waves[p] = Wave(0, self.vdd).to(t1, 1, sl).to(t2, 0, sl)
            clk = waves.pop("CLK") if "CLK" in waves else None
            if isinstance(clk, int):
                clk = Wave(clk, self.vdd)
            ns[p] = self.inst(f"pc_{p}", waves, None, clk=clk)
        self.stop(4.5e-9)
        vdd = self.vdd

        def an(W, out):
            caps = {}
            for p, n in ns.items():
                key = "iCLK" if p == "CLK" else f"i{p}"
                qr = -W.integ(n[key], 0, (t1 + t2) / 2)
                qf = W.integ(n[key], (t1 + t2) / 2, 4.5e-9)
                caps[p] = {"rise": qr / vdd, "fall": qf / vdd, "c": (qr + qf) / 2 / vdd}
            out["pincaps"] = caps
        self.fns.append(an)

    def leakage(self, states):
        """states: [(when, {pin: level}, clk_level)]; clk 1 = raised at 1 ns."""
        self.cost_kind = "leakage"
        ns = []
        for k, (when, lv, ck) in enumerate(states):
            clk = None
            if ci.clocked(self.cell):
                clk = Wave(0, self.vdd)
                if ck:
                    clk.to(1e-9, 1, self.cfg["input_slew"])
            ns.append((when, self.inst(f"lk{k}", dict(lv), None, clk=clk)))
        self.stop(4e-9)

        def an(W, out):
            out["leakage"] = [{"when": w, "value": -self.vdd * W.integ(n["isup"], 3e-9, 4e-9) / 1e-9}
                              for w, n in ns]
        self.fns.append(an)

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
            n = self.inst(f"d_{i}_{j}", w, c, clk=ck)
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
    def sweep(self, name, pin_changes, v_before, v_after, clk_at, taus, judge, extra=0.0):
        """Instances with the data change (v_before -> v_after) at clk_at - tau
        (setup, tau > 0 = before the clock) or clk_at + tau (hold): taus is
        [(tau, data edge time)], a straight line in tau, so that `bisect`
        can place more points on it."""
        if len(taus) > 1:
            (t0, d0), (t1, d1) = taus[0], taus[1]
            slope = (d1 - d0) / (t1 - t0)
            line = (d0 - slope * t0, slope)
        else:
            line = None
        self.sweep_defs[name] = (v_before, v_after, clk_at, line, judge, extra)
        self._sweep_insts(name, taus, "")

    def _sweep_insts(self, name, taus, suffix):
        self.cost_kind = "setup/hold sweeps"
        v_before, v_after, clk_at, line, judge, extra = self.sweep_defs[name]
        ins = ci.inputs(self.cell)
        sl = self.cfg["input_slew"]
        lb, la = ci.pin_levels(self.cell, v_before), ci.pin_levels(self.cell, v_after)
        ns = []
        for k, (tau, t_data) in enumerate(taus):
            w = {}
            for q in ins:
                w[q] = Wave(lb[q], self.vdd)
                if la[q] != lb[q]:
                    w[q].to(t_data, la[q], sl)
            ck = Wave(0, self.vdd).to(clk_at, 1, sl).to(clk_at + SETTLE, 0, sl)
            ns.append((tau, self.inst(f"s_{name}{suffix}_{k}", w, self.loads[0], clk=ck)))
        self.stop(clk_at + SETTLE + extra + 1.5e-9)

        def an(W, out):
            pts = [(tau, judge(W, n)) for tau, n in ns]
            out.setdefault("sweeps", {})[name] = pts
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

    def bisect(self, wd, tag, r, names, dref_of):
        """constraint_bisections rounds (bench.yaml): each sweep of `names`
        gets a point midway in its bracket (all sweeps of a round in one
        batch), so the boundary is found to span / (points - 1) / 2^rounds."""
        push = self.cfg["liberty"]["pushout"]
        for k in range(self.cfg["liberty"]["constraint_bisections"]):
            todo = {}
            for name in names:
                br = self.bracket(r["sweeps"][name], dref_of(name), push)
                if br and self.sweep_defs[name][3]:
                    a, s = self.sweep_defs[name][3]
                    tau = (br[0] + br[1]) / 2
                    todo[name] = (tau, a + s * tau)
            if not todo:
                return
            self.new(f"bisection {k + 1}")
            for name, pt in todo.items():
                self._sweep_insts(name, [pt], f"_b{k + 1}")
            rb = self.run(wd, f"{tag}_b{k + 1}")
            for name in todo:
                r["sweeps"][name] = r["sweeps"][name] + rb["sweeps"][name]

    def judge(self, rise_out, low_outs, dref_key):
        """score <= 0: pass (`constraint_score`).  score = max(delay/dref - 1 -
        pushout, peak/VDD - glitch of outputs that must stay low); inf when the
        output does not reach settled_frac (90 %)."""
        vdd = self.vdd

        def f(W, n, dref=None):
            tck = W.cross(f"v({n['CLK']})", vdd / 2, 0, None, rise=True)
            sc = []
            if rise_out:
                tx = W.cross(f"v({n[rise_out]})", vdd / 2, tck - 1e-9, tck + SETTLE * 0.9, rise=True)
                fin = W.at(f"v({n[rise_out]})", tck + SETTLE * 0.9)
                if tx is None or not settled(fin, vdd):
                    return {"delay": None, "score": float("inf")}
                d = tx - tck
            else:
                d = None
            peaks = [W.extreme(f"v({n[o]})", tck, tck + SETTLE * 0.9, max) for o in low_outs]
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
            by = {(a["related"], a["pin"]): a for a in r2.get("arcs", [])}
            for a in res["arcs"]:
                b = by.get((a["related"], a["pin"]))
                for pt in missing.get((a["related"], a["pin"]), []):
                    if b:
                        a["points"][pt] = b["points"][pt]
            res["retried_points"] = {f"{k[0]}->{k[1]}": v for k, v in missing.items()}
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
                        out.setdefault((a["related"], a["pin"]), []).append(pt)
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
                self.pincaps({p: 0 for p in ins})
                self.leakage([(" & ".join(f"{'' if v[p] else '!'}{p}" for p in ins),
                               ci.pin_levels(cell, v), 0) for v in ci.vectors(cell)])
            res.update(self.run(wd, f"lib_{self.corner}_{cell}"))
        elif kind in ("tie", "decap", "passive"):
            self.new("liberty")
            self.leakage([("", {}, 0)])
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
            ck = Wave(0, 1).to(1e-9, 1, vdd_sl)
            ns[p] = self.inst(f"w_{p}", {q: int(q == p) for q in ins}, self.loads[0],
                              clk=Wave(0, self.deck.vdd).to(1e-9, 1, vdd_sl))
        self.stop(1e-9 + SETTLE)

        def an(W, out):
            out["per_input"] = {p: W.cross(f"v({n['X']})", self.vdd / 2, 0.5e-9, None, rise=True)
                                - W.cross(f"v({n['CLK']})", self.vdd / 2, 0.5e-9, None, rise=True)
                                for p, n in ns.items()}
        self.fns.append(an)
        s1 = self.run(wd, f"lib_{self.corner}_{cell}_w")
        worst = self.force_worst or max(s1["per_input"], key=lambda p: s1["per_input"][p])
        res = {"worst_input": worst, "per_input": s1["per_input"]}
        # step 2
        self.new("liberty")
        vw = {p: int(p == worst) for p in ins}
        self.clocked_tables({"X": vw})
        self.data_tables(worst)
        if not tables_only:
            self.clock_power()
            self.pincaps({p: 0 for p in ins}, clk_level=0)
            low = {p: 0 for p in ins}
            self.leakage([("!CLK", low, 0), ("CLK & !X", low, 1),
                          ("CLK & X", ci.pin_levels(cell, vw), 1)])
            d0 = s1["per_input"][worst]
            taus = self.taus(d0)
            clk_at = 1.5e-9 + 3 * d0
            J = self.judge
            self.sweep("setup_rise", worst, {p: 0 for p in ins}, vw, clk_at,
                       [(t, clk_at - t) for t in taus], J("X", [], None))
            self.sweep("setup_fall", worst, vw, {p: 0 for p in ins}, clk_at,
                       [(t, clk_at - t) for t in taus], J(None, ["X"], None))
            self.sweep("hold_fall", worst, vw, {p: 0 for p in ins}, clk_at,
                       [(t, clk_at + t) for t in taus], J("X", [], None))
            self.sweep("ref", worst, vw, vw, clk_at, [(0.0, clk_at)], J("X", [], None))
        r2 = self.run(wd, f"lib_{self.corner}_{cell}")
        res.update(r2)
        if not tables_only:
            dref = r2["sweeps"]["ref"][0][1]["delay"]
            self.bisect(wd, f"lib_{self.corner}_{cell}", r2, ["setup_rise", "setup_fall", "hold_fall"],
                        lambda name: dref)
            res["constraints"] = self.constraints_from(r2, {"X": "ref"},
                                                       {worst: {"setup_rise": "setup_rise", "setup_fall": "setup_fall",
                                                                "hold_fall": "hold_fall"}})
            # the slowest input's values apply to every data input (stated)
            c = res["constraints"][worst]
            res["constraints"] = {p: dict(c, measured_on=worst) for p in ins}
        return res

    def taus(self, d0):
        n = self.npts
        a, b = self.cfg["liberty"]["constraint_span"]
        lo, hi = a * d0, b * d0
        return [lo + (hi - lo) * k / (n - 1) for k in range(n)]

    def constraints_from(self, r, refs, plan):
        push = self.cfg["liberty"]["pushout"]
        out = {}
        for pin, kinds in plan.items():
            c = {}
            for kname, sweep in kinds.items():
                pts = r["sweeps"][sweep]
                ref_name = refs.get(kname + "_ref") or refs.get("X")
                dref = r["sweeps"][ref_name][0][1]["delay"]
                val, how = self.boundary(pts, dref, push)
                c[kname] = {"value": val, "how": how, "dref": dref}
            out[pin] = c
        return out

    def characterise_dcvs(self, wd, tables_only):
        cell = self.cell
        ins, tins = ci.inputs(cell), ci.true_inputs(cell)
        vs = ci.vectors(cell)
        vx = next(v for v in vs if ci.spec(cell, v)["X"] == 1)
        vxn = next(v for v in vs if ci.spec(cell, v)["X_N"] == 1)
        res = {}
        # nominal delays for the sweeps come from a reference instance per sweep
        self.new("liberty")
        self.clocked_tables({"X": vx, "X_N": vxn})
        plan = {}
        refs = {}
        if not tables_only:
            self.pincaps(ci.pin_levels(cell, {p: 0 for p in tins}), clk_level=0)
            self.leakage([("!CLK", ci.pin_levels(cell, vs[0]), 0)] +
                         [("CLK & " + " & ".join(f"{'' if v[p] else '!'}{p}" for p in tins),
                           ci.pin_levels(cell, v), 1) for v in vs])
            lo, hi = self.cfg["liberty"]["dcvs_constraint_range"]
            taus = [lo + (hi - lo) * k / (self.npts - 1) for k in range(self.npts)]
            clk_at = 2.5e-9
            for p in tins:
                v0, v1, o = ci.sensitizing(cell, p)       # p: 0 -> 1 makes o rise
                ob = "X_N" if o == "X" else "X"
                J = self.judge
                self.sweep(f"{p}_sr", p, v0, v1, clk_at, [(t, clk_at - t) for t in taus], J(o, [ob], None))
                self.sweep(f"{p}_sf", p, v1, v0, clk_at, [(t, clk_at - t) for t in taus], J(ob, [o], None))
                # hold: any input change while CLK is high discharges the other rail
                # (both outputs high), so the hold check is to the CLK fall: the
                # earliest change after CLK falls at which the output that did not
                # evaluate stays below glitch_frac x VDD
                tf = clk_at + SETTLE
                self.sweep(f"{p}_hr", p, v0, v1, clk_at, [(t, tf + t) for t in taus], self.judge_fall(ob, o),
                           extra=max(taus))
                self.sweep(f"{p}_hf", p, v1, v0, clk_at, [(t, tf + t) for t in taus], self.judge_fall(o, ob),
                           extra=max(taus))
                self.sweep(f"{p}_r1", p, v1, v1, clk_at, [(0.0, clk_at)], J(o, [], None))
                self.sweep(f"{p}_r0", p, v0, v0, clk_at, [(0.0, clk_at)], J(ob, [], None))
                plan[p] = {"setup_rise": f"{p}_sr", "setup_fall": f"{p}_sf",
                           "hold_rise": f"{p}_hr", "hold_fall": f"{p}_hf"}
                refs[p] = {"setup_rise": f"{p}_r1", "setup_fall": f"{p}_r0",
                           "hold_rise": f"{p}_r0", "hold_fall": f"{p}_r1"}
        r = self.run(wd, f"lib_{self.corner}_{cell}")
        res.update(r)
        if not tables_only:
            push = self.cfg["liberty"]["pushout"]
            dref_of = {}
            for p, kinds in plan.items():
                for kname, sw in kinds.items():
                    dref_of[sw] = r["sweeps"][refs[p][kname]][0][1]["delay"] if kname.startswith("setup") else None
            self.bisect(wd, f"lib_{self.corner}_{cell}", r, list(dref_of), dref_of.get)
            cons = {}
            for p, kinds in plan.items():
                c = {}
                for kname, sw in kinds.items():
                    dref = r["sweeps"][refs[p][kname]][0][1]["delay"] if kname.startswith("setup") else None
                    val, how = self.boundary(r["sweeps"][sw], dref, push)
                    c[kname] = {"value": val, "how": how, "dref": dref}
                cons[p] = c
                # the complement rail switches the other way at the same time
                sw = {"setup_rise": "setup_fall", "setup_fall": "setup_rise",
                      "hold_rise": "hold_fall", "hold_fall": "hold_rise"}
                cons[p + "_N"] = {sw[k]: v for k, v in c.items()}
            res["constraints"] = cons
        return res
