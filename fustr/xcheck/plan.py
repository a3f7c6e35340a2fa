"""The checks of one cell of one Liberty file: the instances (cell copies with
their stimuli) placed in decks, and the judges that turn the measurements into
result rows after every deck has run.

Result row: {cell, pin, related, entry, point, lib, sim, worst, ok, msg}.
Units in rows: the Liberty's (ns, pF, pJ, nW)."""
from __future__ import annotations

import re
from pathlib import Path

from . import logic
from .deck import Deck, Wave, full_ramp

NODE_SUFFIX = re.compile(r"\.(t|n)\d+$")
NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9
FLIP = {"rise": "fall", "fall": "rise"}


def point_indices(n: int) -> list:
    """The smallest index, the middle, the largest (distinct, in order)."""
    return sorted({0, (n - 1) // 2, n - 1})


def table_points(t) -> list:
    """(i, j) of the points checked: the smallest, middle and largest index of
    each axis taken together ((i, None) for a 1-D table)."""
    p1 = point_indices(len(t.idx1))
    if t.idx2 is None:
        return [(i, None) for i in p1]
    p2 = point_indices(len(t.idx2))
    n = max(len(p1), len(p2))
    return [(p1[min(k, len(p1) - 1)], p2[min(k, len(p2) - 1)]) for k in range(n)]


def fmt_v(x, unit):
    return "none" if x is None else f"{x:.5g} {unit}"


class Plan:
    def __init__(self, lib, lc, rec: dict, cfg: dict):
        self.lib, self.lc, self.rec, self.cfg = lib, lc, rec, cfg
        self.cell = logic.Cell(lc.name, rec["ports"])
        self.vdd = lib.vdd
        self.decks = {}          # family -> [Deck]
        self.order = []          # [(family, index)] in creation order
        self.judges = []         # functions(M) -> [rows]
        self.memo = {}
        self.rows_pre = []       # rows decided without simulation (refusals, text checks)
        self.s = cfg["sim"]

    # ---- decks and instances ------------------------------------------------
    def _deck(self, family):
        ds = self.decks.setdefault(family, [])
        if not ds or ds[-1].n >= self.s["max_instances"]:
            ds.append(Deck(f"{self.lib.name} {self.lc.full} {family} {len(ds)}", self.lib.corner,
                           self.lib.temp, self.vdd, Path(self.rec["netlist"]), self.rec["full"],
                           self.rec["ports"], self.cfg))
            if family in self.cfg:
                ds[-1].family = family
            self.order.append((family, len(ds) - 1))
        return (family, len(ds) - 1), ds[-1]

    def inst(self, family, key, waves, loads, build):
        """One cell copy (memoised by key): build(deck, prefix) adds its
        measurements and returns {what: meas name}; returns (deck id, names)."""
        if key in self.memo:
            return self.memo[key]
        ramp = min([w.min_ramp for w in waves.values() if isinstance(w, Wave)] or [float("inf")])
        fast = family != "leak" and ramp < self.s["fast_ramp"]
        if fast:
            family += "_fast"
        did, d = self._deck(family)
        if fast:
            d.max_step = self.s["fast_max_step"]
        p = d.inst(waves, loads)
        names = build(d, p)
        self.memo[key] = (did, names)
        return self.memo[key]

    def loads_for(self, c):
        return {o: c for o in self.cell.outputs}

    def row(self, pin, related, entry, point, lib, sim, worst, ok, msg):
        return {"cell": self.lc.name, "pin": pin, "related": related, "entry": entry, "point": point,
                "lib": lib, "sim": sim, "worst": worst, "ok": bool(ok), "msg": msg}

    # ---- tolerances ---------------------------------------------------------
    def tol(self, what):
        t = self.cfg["tolerance"][what]
        return t["rel"], t["abs"]

    def compare(self, what, lib, sim):
        rel, ab = self.tol(what)
        if lib is None or sim is None:
            return False, None
        dev = lib - sim
        return abs(dev) <= rel * abs(sim) + ab, (dev / abs(sim) if sim else float("inf"))

    # ---- vectors ------------------------------------------------------------
    def vecs(self):
        return self.cell.vectors(self.cfg["all_vectors_max_inputs"])

    def others(self, pin_true):
        """Vectors of the true inputs other than pin_true (reduced as vecs)."""
        seen, out = set(), []
        for v in self.vecs():
            w = {p: b for p, b in v.items() if p != pin_true}
            k = tuple(sorted(w.items()))
            if k not in seen:
                seen.add(k)
                out.append(w)
        return out

    def vname(self, v, rel, mode):
        """A vector's name: comb arcs name the other pins only ('-': none)."""
        if mode == "comb":
            t = rel[:-2] if (self.cell.kind == "dcvs" and rel.endswith("_N")) else rel
            v = {p: b for p, b in v.items() if p != t}
        return logic.vec_name(v)

    def when_ok(self, when, v, clk):
        if not when:
            return True
        return bool(logic.evaluate(when, self.cell.state_env(v, clk)))

    # =========================================================================
    # arcs: delay, transition, internal power
    def arc_vectors(self, rel, out, mode, when):
        c = self.cell
        if mode == "clk":
            vs = [v for v in self.vecs() if c.outs(v, 1).get(out) == 1]
        else:
            t = rel[:-2] if (c.kind == "dcvs" and rel.endswith("_N")) else rel
            vs = []
            for w in self.others(t):
                a, b = dict(w, **{t: 0}), dict(w, **{t: 1})
                if c.outs(a, 1).get(out) != c.outs(b, 1).get(out):
                    vs.append(a)
        return [v for v in vs if self.when_ok(when, v, 1)]

    def arc_inst(self, rel, out, mode, v, slew, load):
        """Instance: mode comb: CLK (if any) high from the start, rel ramps
        up then down with the others at v; mode clk: v set, CLK ramps up then
        down.  Measures at each edge k: input 50 %, output 50/20/80 % times
        after the ramp start, output level before and after, supply energy."""
        c, s, vdd = self.cell, self.s, self.vdd
        key = ("arc", rel, out, mode, tuple(sorted(v.items())), slew, load)
        r = full_ramp(slew)
        lv = c.levels(v)
        t_first = s["lead"] + (1e-9 if (c.clock and mode == "comb") else 0)
        t1 = t_first + r / 2
        t2 = t1 + r + s["settle"]
        stop = t2 + r / 2 + s["settle"]
        waves = {p: lv[p] for p in c.inputs}
        if c.clock:
            if mode == "clk":
                waves[c.clock] = Wave(0).to(t1, 1, slew).to(t2, 0, slew)
            else:
                waves[c.clock] = Wave(0).to(s["lead"] + full_ramp(s["clk_slew"]) / 2, 1, s["clk_slew"])
        if mode == "comb":
            waves[rel] = Wave(0).to(t1, 1, slew).to(t2, 0, slew)
        for b in c.bias:
            raise RuntimeError("bias pins are refused before planning")
        loads = self.loads_for(load)
        g = self.s["energy_guard"]

        def build(d, p):
            d.need(stop)
            src = c.clock if mode == "clk" else rel
            nm = {}
            for k, (tk, nxt) in enumerate(((t1, t2 - r / 2), (t2, stop)), 1):
                st = tk - r / 2
                nm[k] = {
                    "tin": d.when(f"{p}tin{k}", p + src, vdd / 2, st - 1e-12),
                    "t50": d.when(f"{p}t50_{k}", p + out, vdd / 2, st - 1e-12),
                    "t20": d.when(f"{p}t20_{k}", p + out, 0.2 * vdd, st - 1e-12),
                    "t80": d.when(f"{p}t80_{k}", p + out, 0.8 * vdd, st - 1e-12),
                    "lb": d.find(f"{p}lb{k}", p + out, st - 1e-12),
                    "la": d.find(f"{p}la{k}", p + out, nxt - 2e-12),
                    "e": d.integ(f"{p}e{k}", f"V{p}dd", st - g, nxt - g),
                }
            return nm
        return self.inst("arcs", key, waves, loads, build)

    def arc_event(self, M, nm, k):
        """Edge k of an arc instance -> {'dir', 'delay', 'trans', 'energy'}
        (s, J); dir None when the output did not switch."""
        m = {a: M(nm[k][a]) for a in nm[k]}
        vdd = self.vdd
        if m["lb"] is None or m["la"] is None:
            return {"dir": None, "why": "levels not measured"}
        if m["lb"] < vdd / 2 < m["la"]:
            dr = "rise"
        elif m["lb"] > vdd / 2 > m["la"]:
            dr = "fall"
        else:
            return {"dir": None, "why": f"output {m['lb']:.3f} V -> {m['la']:.3f} V: no switch"}
        ev = {"dir": dr, "delay": None, "trans": None, "energy": None}
        if m["tin"] is not None and m["t50"] is not None:
            ev["delay"] = m["t50"] - m["tin"]
        if m["t20"] is not None and m["t80"] is not None:
            ev["trans"] = abs(m["t80"] - m["t20"])
        if m["e"] is not None:
            ev["energy"] = -vdd * m["e"]
        return ev

    def plan_arcs(self):
        c = self.cell
        groups = {}
        for t in self.lc.tables:
            if t.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                groups.setdefault((t.pin, t.related, t.ttype, t.when), []).append(t)
            elif t.kind in ("rise_power", "fall_power"):
                groups.setdefault((t.pin, t.related, "power", t.when), []).append(t)
        for (pin, rel, ttype, when), tabs in groups.items():
            if rel is None and ttype == "power":
                self.plan_pin_power(pin, tabs)
                continue
            if rel is None:
                self.rows_pre.append(self.row(pin, rel, f"{ttype} tables", "-", None, None, None, False,
                                              "timing group without related_pin"))
                continue
            if rel not in c.inputs and rel != c.clock:
                self.rows_pre.append(self.row(pin, rel, f"{ttype}", "-", None, None, None, False,
                                              f"related pin {rel} is not an input of the cell"))
                continue
            if pin not in c.outputs:
                self.rows_pre.append(self.row(pin, rel, f"{ttype}", "-", None, None, None, False,
                                              f"pin {pin} is not an output of the cell"))
                continue
            mode = "clk" if rel == c.clock else "comb"
            if mode == "clk" and ttype not in ("rising_edge", "falling_edge", "power"):
                self.rows_pre.append(self.row(pin, rel, f"timing_type {ttype}", "-", ttype, None, None, False,
                                              f"an arc from the clock must be rising_edge or falling_edge "
                                              f"(docs/domino_timing.md), not {ttype}"))
                continue
            vs = self.arc_vectors(rel, pin, mode, when)
            if not vs:
                self.rows_pre.append(self.row(pin, rel, f"{ttype} arc", "-", None, None, None, False,
                                              f"no input vector makes {pin} respond to {rel}"
                                              + (f" under when {when}" if when else "")))
                continue
            insts = {}
            for t in tabs:
                for i, j in table_points(t):
                    slew = t.idx1[i]
                    load = t.idx2[j] if t.idx2 is not None else min(self.cfg_load())
                    for v in vs:
                        insts[(i, j, self.vname(v, rel, mode))] = (self.arc_inst(rel, pin, mode, v, slew, load),
                                                                   v, slew, load)
                    self.judges.append(self.judge_arc(t, i, j, vs, insts, mode, ttype, slew, load))
            if ttype != "power":
                self.judges.append(self.judge_sense(pin, rel, mode, ttype, tabs, vs, insts))

    def cfg_load(self):
        loads = [t.idx2 for t in self.lc.tables if t.kind == "cell_rise" and t.idx2]
        return loads[0] if loads else [1e-15]

    def edge_of(self, table_kind, mode, ttype, evs):
        """Which edge (1: first input/CLK edge, 2: second) a table is
        measured on, from the events of one vector."""
        want = "rise" if table_kind.startswith(("cell_rise", "rise_")) else "fall"
        if mode == "clk" and ttype == "rising_edge":
            return 1, want
        if mode == "clk" and ttype == "falling_edge":
            return 2, want
        for k in (1, 2):
            if evs[k]["dir"] == want:
                return k, want
        return None, want

    def judge_arc(self, t, i, j, vs, insts, mode, ttype, slew, load):
        what = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
                "fall_transition": "transition", "rise_power": "power", "fall_power": "power"}[t.kind]
        unit = {"delay": "ns", "transition": "ns", "power": "pJ"}[what]
        point = f"[{i}{'' if j is None else f',{j}'}] slew {slew * NS:.4g} ns, load {load * PF:.4g} pF"
        entry = f"{t.kind}" + (f" ({t.ttype})" if t.ttype not in (None, "power", "combinational") else "") \
            + (f" when {t.when}" if t.when else "")
        libv = t.at(i, j) if t.idx2 is not None else t.at(i)

        def f(M):
            per = []
            for v in vs:
                vn = self.vname(v, t.related, mode)
                (did, nm), _, _, _ = insts[(i, j, vn)]
                evs = {k: self.arc_event(lambda n: M(did, n), nm, k) for k in (1, 2)}
                k, want = self.edge_of(t.kind, mode, ttype, evs)
                if k is None or evs[k]["dir"] != want:
                    why = evs[k]["why"] if k and "why" in evs[k] else f"the output does not {want}"
                    return [self.row(t.pin, t.related, entry, point, libv, None, vn, False,
                                     f"not measured for vector {vn}: {why}")]
                ev = evs[k]
                if what == "delay":
                    x = ev["delay"]
                    x = None if x is None else x * NS
                elif what == "transition":
                    x = ev["trans"]
                    x = None if x is None else x * NS
                else:
                    x = ev["energy"]
                    if x is not None:
                        if want == "rise":
                            x -= load * self.vdd ** 2
                        x *= PJ
                if x is None:
                    return [self.row(t.pin, t.related, entry, point, libv, None, vn, False,
                                     f"not measured for vector {vn} (ngspice .meas failed)")]
                per.append((x, vn))
            worst, wv = max(per)
            best, bv = min(per)
            ok, dev = self.compare(what, libv, worst)
            rel, ab = self.tol(what)
            msg = (f"Liberty {libv:.5g} {unit}, simulated worst {worst:.5g} {unit} (vector {wv})"
                   + (f", best {best:.5g} (vector {bv})" if len(per) > 1 else "")
                   + f": {100 * dev:+.1f} %" + ("" if ok else f" > tolerance {100 * rel:.0f} % + {ab:g} {unit}"))
            return [self.row(t.pin, t.related, entry, point, libv, worst, wv, ok, msg)
                    | {"dev": dev, "kind": t.kind, "per": per}]
        return f

    def judge_sense(self, pin, rel, mode, ttype, tabs, vs, insts):
        sense = tabs[0].sense
        if mode == "clk":
            want = "rise" if ttype == "rising_edge" else "fall"

            def f(M):
                return []                # the edge arcs are judged by their tables (the edge must switch the output)
            return f

        def f(M):
            dirs = set()
            for (i, j, vn), ((did, nm), v, slew, load) in insts.items():
                e1 = self.arc_event(lambda n: M(did, n), nm, 1)
                if e1["dir"] is not None:
                    dirs.add(e1["dir"])
            sim = ("positive_unate" if dirs == {"rise"} else "negative_unate" if dirs == {"fall"}
                   else "non_unate" if dirs else None)
            ok = sim is not None and sense == sim
            return [self.row(pin, rel, "timing_sense", "all points checked", sense, sim, None, ok,
                             f"Liberty {sense}, simulated {sim} (output on a rising {rel}, "
                             f"{len(vs)} vector(s) x {len({(i, j) for i, j, _ in insts})} point(s))")]
        return f

    # ---- the clock pin's own power (no output change) -----------------------
    def plan_pin_power(self, pin, tabs):
        c = self.cell
        if pin != c.clock:
            for t in tabs:
                self.rows_pre.append(self.row(pin, None, t.kind, "-", None, None, None, False,
                                              "a data pin's own internal power: the checker has no bench for it"))
            return
        vs = [v for v in self.vecs() if not any(c.outs(v, 1).values())]
        if not vs:
            for t in tabs:
                self.rows_pre.append(self.row(pin, None, t.kind, "-", None, None, None, False,
                                              "no input vector keeps every output low with CLK high: "
                                              "the clock's own power is not defined"))
            return
        load = min(self.cfg_load())
        for t in tabs:
            for i in point_indices(len(t.idx1)):
                slew = t.idx1[i]
                insts = {logic.vec_name(v): self.arc_inst(c.clock, c.outputs[0], "clk", v, slew, load) for v in vs}
                self.judges.append(self.judge_pin_power(t, i, slew, insts))

    def judge_pin_power(self, t, i, slew, insts):
        k = 1 if t.kind == "rise_power" else 2
        libv = t.at(i)
        point = f"[{i}] slew {slew * NS:.4g} ns"

        def f(M):
            per = []
            for vn, (did, nm) in insts.items():
                e = M(did, nm[k]["e"])
                if e is None:
                    return [self.row(t.pin, None, t.kind, point, libv, None, vn, False, "energy not measured")]
                per.append((-self.vdd * e * PJ, vn))
            worst, wv = max(per)
            ok, dev = self.compare("power", libv, worst)
            rel, ab = self.tol("power")
            return [self.row(t.pin, None, f"{t.kind} (pin, outputs quiet)", point, libv, worst, wv, ok,
                             f"Liberty {libv:.5g} pJ, simulated worst {worst:.5g} pJ (vector {wv}): "
                             f"{100 * dev:+.1f} %" + ("" if ok else f" > tolerance {100 * rel:.0f} % + {ab:g} pJ"))
                    | {"dev": dev, "kind": t.kind}]
        return f

    # =========================================================================
    # pin capacitance
    def cap_contexts(self, pin):
        """[(name, clk mode, vector of the other pins, partner level)] in which
        the pin may switch: static: every vector of the others; domino data
        pin: precharge (others all low / all high) and evaluate (others low:
        the rise discharges the node; the fall then comes in the precharge
        after); CLK: every vector; DCVS data pin: precharge only, every vector
        of the other true inputs, its complement held high."""
        c = self.cell
        out = []
        if pin == c.clock:
            for v in self.vecs():
                out.append((f"vector {logic.vec_name(v)}", "clkpin", v))
            return out
        t = pin[:-2] if (c.kind == "dcvs" and pin.endswith("_N")) else pin
        if c.kind == "static":
            for w in self.others(t):
                out.append((f"others {logic.vec_name(w)}", "static", w))
        elif c.kind == "domino":
            ws = self.others(t)
            lo = {p: 0 for p in c.true_inputs if p != t}
            hi = {p: 1 for p in c.true_inputs if p != t}
            for w in ([lo, hi] if len(ws) > 2 else ws):
                out.append((f"precharge, others {logic.vec_name(w)}", "pre", w))
            # in evaluate the pin may rise (it discharges the node) and, after the hold
            # time, fall (docs/domino_timing.md: hold_rising)
            out.append(("evaluate, others low", "eval", lo))
            out.append(("evaluate, others high", "eval", hi))
        elif c.kind == "dcvs":
            for w in self.others(t):
                out.append((f"precharge, others {logic.vec_name(w)}", "pre", w))
        return out

    def cap_inst(self, pin, mode, w):
        c, s = self.cell, self.s
        key = ("cap", pin, mode, tuple(sorted(w.items())))
        sl = s["cap_slew"]
        r = full_ramp(sl)
        cs = full_ramp(s["clk_slew"])
        waves = {}
        if pin == c.clock:
            lv = c.levels(w)
            waves.update({p: lv[p] for p in c.inputs})
        elif c.kind == "dcvs":
            t = pin[:-2] if pin.endswith("_N") else pin
            lv = c.levels(dict(w, **{t: 0}))
            waves.update({p: lv[p] for p in c.inputs})
            waves[(t + "_N") if pin == t else t] = 1      # the complement held high
        else:
            waves.update({p: w.get(p, 0) for p in c.inputs if p != pin})
        t0 = s["lead"]
        if mode == "eval":
            waves[c.clock] = Wave(0).to(t0 + cs / 2, 1, s["clk_slew"])
            t1 = t0 + cs + 1e-9 + r / 2
        else:
            if c.clock and pin != c.clock:
                waves[c.clock] = 0
            t1 = t0 + r / 2
        t2 = t1 + r + s["cap_settle"]
        waves[pin] = Wave(0).to(t1, 1, sl).to(t2, 0, sl)
        stop = t2 + r / 2 + s["cap_settle"]
        loads = self.loads_for(self.cfg_load()[0])

        def build(d, p):
            d.need(stop)
            return {"q1": d.integ(f"{p}q1", f"V{p}{pin}", t1 - r / 2 - 2e-12, t1 + r / 2 + s["cap_settle"]),
                    "q2": d.integ(f"{p}q2", f"V{p}{pin}", t2 - r / 2 - 2e-12, stop)}
        return self.inst("arcs", key, waves, loads, build)

    def plan_caps(self):
        c = self.cell
        for pin, at in self.lc.pins.items():
            if at.get("direction") != "input":
                continue
            if pin in c.bias:
                continue
            have = [k for k in ("rise_capacitance", "fall_capacitance", "capacitance") if k in at]
            if not have:
                self.rows_pre.append(self.row(pin, None, "capacitance", "-", None, None, None, False,
                                              "input pin without capacitance"))
                continue
            ctx = self.cap_contexts(pin)
            insts = [(name, self.cap_inst(pin, mode, w)) for name, mode, w in ctx]
            self.judges.append(self.judge_caps(pin, at, insts))

    def judge_caps(self, pin, at, insts):
        def f(M):
            rises, falls = [], []
            for name, (did, nm) in insts:
                q1, q2 = M(did, nm["q1"]), M(did, nm["q2"])
                if q1 is None or q2 is None:
                    return [self.row(pin, None, "capacitance", "-", None, None, name, False,
                                     f"charge not measured ({name})")]
                rises.append((-q1 / self.vdd * PF, name))
                falls.append((q2 / self.vdd * PF, name))
            out = []
            wr, wf = max(rises), max(falls)
            for k, (w, lst) in (("rise_capacitance", (wr, rises)), ("fall_capacitance", (wf, falls))):
                if k not in at:
                    out.append(self.row(pin, None, k, "-", None, w[0], w[1], False, f"{k} missing"))
                    continue
                libv = float(at[k])
                ok, dev = self.compare("capacitance", libv, w[0])
                rel, ab = self.tol("capacitance")
                best = min(lst)
                out.append(self.row(pin, None, k, "worst over phases", libv, w[0], w[1], ok,
                                    f"Liberty {libv * 1e3:.4g} fF, simulated worst {w[0] * 1e3:.4g} fF ({w[1]})"
                                    + (f", least {best[0] * 1e3:.4g} fF ({best[1]})" if len(lst) > 1 else "")
                                    + f": {100 * dev:+.1f} %"
                                    + ("" if ok else f" > tolerance {100 * rel:.0f} % + {ab * 1e3:g} fF"))
                           | {"dev": dev, "kind": k})
            if "capacitance" in at:
                libv = float(at["capacitance"])
                lo, hi = min(wr[0], wf[0]), max(wr[0], wf[0])
                rel, ab = self.tol("capacitance")
                ok = lo - rel * lo - ab <= libv <= hi + rel * hi + ab
                ref = lo if libv < lo else hi if libv > hi else libv
                dev = (libv - ref) / ref if ref else 0.0
                out.append(self.row(pin, None, "capacitance", "between worst rise and worst fall", libv, ref,
                                    None, ok, f"Liberty {libv * 1e3:.4g} fF, simulated worst rise "
                                    f"{wr[0] * 1e3:.4g} fF / fall {wf[0] * 1e3:.4g} fF"
                                    + ("" if ok else " : outside that span + tolerance"))
                           | {"dev": dev, "kind": "capacitance"})
            return out
        return f

    # =========================================================================
    # leakage per state
    def leak_inst(self, v, clk):
        c, s = self.cell, self.s
        key = ("leak", tuple(sorted(v.items())), clk)
        lv = c.levels(v)
        waves = {p: lv[p] for p in c.inputs}
        if c.clock:
            waves[c.clock] = Wave(0).to(s["lead"] + full_ramp(s["clk_slew"]) / 2, 1, s["clk_slew"]) if clk else 0
        loads = self.loads_for(self.cfg_load()[0]) if c.outputs else {}

        s = self.cfg["leak"]
        mid = (s["leak_from"] + s["leak_to"]) / 2

        def build(d, p):
            d.need(s["leak_to"])
            return {"i": d.avg(f"{p}ilk", f"V{p}dd", s["leak_from"], s["leak_to"]),
                    "ia": d.avg(f"{p}ila", f"V{p}dd", s["leak_from"], mid),
                    "ib": d.avg(f"{p}ilb", f"V{p}dd", mid, s["leak_to"])}
        return self.inst("leak", key, waves, loads, build)

    def plan_leakage(self):
        c = self.cell
        states = [(v, k) for v in (self.vecs() if c.true_inputs else [{}]) for k in ((0, 1) if c.clock else (0,))]
        for n, (when, val) in enumerate(self.lc.leakage):
            try:
                sel = [(v, k) for v, k in states if self.when_ok(when, v, k)]
            except logic.ExprError as e:
                self.rows_pre.append(self.row("-", None, f"leakage_power when {when}", "-", val, None, None,
                                              False, str(e)))
                continue
            if not sel:
                self.rows_pre.append(self.row("-", None, f"leakage_power when {when}", "-", val, None, None,
                                              False, "no state satisfies the when condition"))
                continue
            insts = [(f"{logic.vec_name(v)}" + (f" CLK={k}" if c.clock else ""), self.leak_inst(v, k))
                     for v, k in sel]
            self.judges.append(self.judge_leak(when, val, insts))

    def judge_leak(self, when, val, insts):
        def f(M):
            per = []
            rel, ab = self.tol("leakage")
            for name, (did, nm) in insts:
                i, ia, ib = M(did, nm["i"]), M(did, nm["ia"]), M(did, nm["ib"])
                if i is None or ia is None or ib is None:
                    return [self.row("-", None, f"leakage_power when {when}", "-", val, None, name, False,
                                     "supply current not measured")]
                pa, pb = -self.vdd * ia * NW, -self.vdd * ib * NW
                if abs(pa - pb) > rel * abs(pb) + ab:
                    return [self.row("-", None, f"leakage_power when {when}", "-", val, None, name, False,
                                     f"state {name} still settling: {pa:.5g} nW then {pb:.5g} nW over the two "
                                     "halves of the window")]
                per.append((-self.vdd * i * NW, name))
            worst, wv = max(per)
            best, bv = min(per)
            ok, dev = self.compare("leakage", val, worst)
            msg = (f"Liberty {val:.5g} nW, simulated worst {worst:.5g} nW ({wv})"
                   + (f", least {best:.5g} nW ({bv})" if len(per) > 1 else "")
                   + f": {100 * dev:+.1f} %" + ("" if ok else f" > tolerance {100 * rel:.0f} % + {ab:g} nW"))
            if val < 0:
                ok = False
                msg += "; the Liberty value is negative (leakage is never negative)"
            return [self.row("-", None, f"leakage_power when {when or '(none)'}", f"{len(per)} state(s)", val,
                             worst, wv, ok, msg) | {"dev": dev, "kind": "leakage_power"}]
        return f
