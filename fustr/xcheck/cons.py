"""Setup/hold and min_pulse_width entries: each checked entry is simulated at
value + d (every vector must pass) and value - d (at least one vector must
fail), d = max(d_frac |value|, d_min, d_ramp x (full ramps of the two edges)),
on the pass criteria of docs/domino_timing.md section 3 (limits in
xcheck.yaml `constraint`):

  domino setup_rising fall: the input falls tau before CLK rises; X's peak
    (CLK ramp start to window end) less than glitch_frac VDD above its peak
    with every input low throughout;
  domino hold_rising fall: the input falls tau after CLK rises; X at the window
    end >= settled_frac VDD and its CLK->X delay <= (1 + pushout) x the delay
    with the input held high;
  domino setup_falling rise: the input rises tau before CLK falls (CLK high
    before); X peaks >= settled_frac VDD and its input->X delay <= (1 +
    pushout) x the delay with CLK high throughout;
  DCVS setup_rising rise/fall: the pair switches tau before CLK rises; the
    output the new vector evaluates >= settled_frac VDD at the window end,
    CLK->out delay <= (1 + pushout) x with the new vector settled, the other
    output's peak less than glitch_frac VDD above its peak with the new vector
    settled;
  DCVS hold_falling rise/fall: the pair switches tau after CLK falls; the
    output the old vector evaluated >= settled_frac VDD when CLK falls (50 %),
    the other below glitch_frac VDD from the CLK rise to the end of the run;
  min pulse high: the evaluating output peaks >= settled_frac VDD;
  min pulse low: after an evaluate with v_eval and a switch to v_hold while
    CLK is high, a low pulse, then pulse_eval of evaluate: the output below
    out_low_frac VDD and its dynamic rail above rail_high_frac VDD.

Vectors: domino data pin: the others low (the only state in which the pin
acts); DCVS pin: every vector of the other true inputs; pulses: every vector
that evaluates an output (domino: each input alone high and all high)."""
from __future__ import annotations

import re

from . import logic
from .deck import Wave, full_ramp
from .plan import NS, FLIP, NODE_SUFFIX, table_points

CONS_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")


def rail_of(rec: dict, out: str):
    """The probe port (P_<net>) of the dynamic rail that drives output `out`:
    the gate net shared by the output stage, an nfet and a pfet each between
    `out` and a supply rail (VGND / VPWR), read from the extraction record's
    device list; None when there is no such pair or its gate has no probe."""
    # a probe sits on one node of its net's resistor network (e.g. a_153_60.t11): match by net
    probes = {NODE_SUFFIX.sub("", node): net for net, node in rec.get("probe_nodes", {}).items()}
    gates = {"n": set(), "p": set()}
    for name, (d, g, s, b, model, *_) in sorted(rec.get("devices", {}).items()):
        ends = {NODE_SUFFIX.sub("", d), NODE_SUFFIX.sub("", s)}
        if out in ends and ends & {"VGND", "VPWR"}:
            gates["p" if model.startswith("pfet") else "n"].add(NODE_SUFFIX.sub("", g))
    both = sorted(gates["n"] & gates["p"] & set(probes))
    return "P_" + probes[both[0]] if len(both) == 1 else None


def eval_vectors(P, out):
    """Vectors that evaluate `out`: domino: each input alone high and all
    high (one pull-down path is the slowest; more only add parallel paths);
    DCVS: every vector of the reduced set with out = 1."""
    c = P.cell
    if c.kind == "domino":
        ins = c.true_inputs
        vs = [{p: int(p == q) for p in ins} for q in ins] + [{p: 1 for p in ins}]
    else:
        vs = P.vecs()
    return [v for v in vs if c.outs(v, 1).get(out) == 1]


def d_of(P, v, rd, rc):
    k = P.cfg["constraint"]
    return max(k["d_frac"] * abs(v), k["d_min"], k["d_ramp"] * (rd + rc))


def plan_constraints(P):
    c = P.cell
    for t in P.lc.tables:
        if t.kind not in ("rise_constraint", "fall_constraint"):
            continue
        if t.ttype == "min_pulse_width":
            plan_pulse(P, t)
            continue
        entry = f"{t.ttype} {t.kind}"
        if t.ttype not in CONS_TYPES or t.related != c.clock or t.idx2 is None:
            P.rows_pre.append(P.row(t.pin, t.related, entry, "-", None, None, None, False,
                                    "not a constraint the checker has a criterion for "
                                    f"(timing_type {t.ttype}, related {t.related}, 2-D table)"))
            continue
        edge = "rise" if t.kind == "rise_constraint" else "fall"
        fn = {("domino", "setup_rising", "fall"): dom_setup_rising,
              ("domino", "hold_rising", "fall"): dom_hold_rising,
              ("domino", "setup_falling", "rise"): dom_setup_falling,
              ("dcvs", "setup_rising", "rise"): dcvs_setup, ("dcvs", "setup_rising", "fall"): dcvs_setup,
              ("dcvs", "hold_falling", "rise"): dcvs_hold, ("dcvs", "hold_falling", "fall"): dcvs_hold,
              }.get((c.kind, t.ttype, edge))
        if fn is None:
            P.rows_pre.append(P.row(t.pin, t.related, entry, "-", None, None, None, False,
                                    f"no pass criterion for a {c.kind} cell's {t.ttype} {t.kind} "
                                    "(docs/domino_timing.md section 3 states none)"))
            continue
        for i, j in table_points(t):
            v = t.at(i, j) * P.lib.time_unit
            sd, sc = t.idx1[i], t.idx2[j]
            d = d_of(P, v, full_ramp(sd), full_ramp(sc))
            point = f"[{i},{j}] data slew {sd * NS:.4g} ns, CLK slew {sc * NS:.4g} ns"
            sides = {}
            for side, tau in (("+d", v + d), ("-d", v - d)):
                sides[side] = (tau, fn(P, t.pin, edge, tau, sd, sc))
            P.judges.append(judge_pm(P, t.pin, t.related, entry, point, v, d, sides))


def judge_pm(P, pin, related, entry, point, v, d, sides):
    """sides {'+d': (tau, [(vector name, judge(M) -> (ok, what))]), '-d': ...}"""
    def f(M):
        res = {}
        for side, (tau, items) in sides.items():
            res[side] = [(vn, *jf(M)) for vn, jf in items]
        plus, minus = res["+d"], res.get("-d")
        bad_plus = [(vn, w) for vn, ok, w in plus if not ok]
        msg = f"Liberty {v * NS:.5g} ns, d {d * NS:.3g} ns: "
        ok = not bad_plus
        if bad_plus:
            msg += (f"at value+d = {sides['+d'][0] * NS:.5g} ns FAILS for vector {bad_plus[0][0]} "
                    f"({bad_plus[0][1]}; {len(bad_plus)} of {len(plus)} vectors fail): the Liberty value is "
                    "optimistic")
        else:
            msg += f"at value+d = {sides['+d'][0] * NS:.5g} ns passes on all {len(plus)} vector(s)"
        if minus:
            fails = [(vn, w) for vn, okk, w in minus if not okk]
            if fails:
                msg += f"; at value-d = {sides['-d'][0] * NS:.5g} ns fails for vector {fails[0][0]} ({fails[0][1]})"
            else:
                ok = False
                msg += (f"; at value-d = {sides['-d'][0] * NS:.5g} ns PASSES on every vector "
                        f"({minus[0][2]}): the true boundary lies more than d below the Liberty value")
        return [P.row(pin, related, entry, point, v * NS, None, None, ok, msg) | {"kind": entry, "dev": None}]
    return f


def _t_c(P, tau, rd, rc):
    return P.s["lead"] + abs(tau) + rd + rc + 0.3e-9


def dom_setup_rising(P, pin, edge, tau, sd, sc):
    """The pin falls tau before CLK rises; X must not false-evaluate."""
    c, k, vdd = P.cell, P.cfg["constraint"], P.vdd
    rd, rc = full_ramp(sd), full_ramp(sc)
    tc = _t_c(P, tau, rd, rc)
    wend = tc + rc / 2 + k["window"]
    waves = {p: 0 for p in c.inputs}
    waves[pin] = Wave(1).to(tc - tau, 0, sd)
    waves[c.clock] = Wave(0).to(tc, 1, sc)
    stop = max(wend, tc - tau + rd / 2) + 0.1e-9
    did, nm = P.inst("cons", ("dsr", pin, tau, sd, sc), waves, P.loads_for(P.cfg_load()[0]),
                     lambda d, p: (d.need(stop), {"pk": d.peak(f"{p}pk", p + "X", tc - rc / 2, wend)})[1])
    rdid, rnm = ref_quiet(P, sc)

    def jf(M):
        pk, pr = M(did, nm["pk"]), M(rdid, rnm["pk"])
        if pk is None or pr is None:
            return False, "X peak not measured"
        ok = (pk - pr) / vdd < k["glitch_frac"]
        return ok, f"X peak {pk:.3f} V, {pk - pr:+.3f} V above the quiet reference"
    return [("others low", jf)]


def ref_quiet(P, sc):
    """Every input low, CLK rises: X's peak from the clock edge alone."""
    c, k = P.cell, P.cfg["constraint"]
    rc = full_ramp(sc)
    tc = P.s["lead"] + rc
    wend = tc + rc / 2 + k["window"]
    waves = {p: 0 for p in c.inputs}
    waves[c.clock] = Wave(0).to(tc, 1, sc)
    return P.inst("cons", ("quiet", sc), waves, P.loads_for(P.cfg_load()[0]),
                  lambda d, p: (d.need(wend + 0.1e-9), {"pk": d.peak(f"{p}pk", p + "X", tc - rc / 2, wend)})[1])


def dom_hold_rising(P, pin, edge, tau, sd, sc):
    """The pin (high) falls tau after CLK rises; X must still evaluate."""
    c, k, vdd = P.cell, P.cfg["constraint"], P.vdd
    rd, rc = full_ramp(sd), full_ramp(sc)
    tc = _t_c(P, tau, rd, rc)
    wend = tc + rc / 2 + k["window"]
    waves = {p: 0 for p in c.inputs}
    waves[pin] = Wave(1).to(tc + tau, 0, sd)
    waves[c.clock] = Wave(0).to(tc, 1, sc)
    stop = max(wend, tc + tau + rd / 2) + 0.1e-9

    def build(d, p):
        d.need(stop)
        return {"tck": d.when(f"{p}tck", p + c.clock, vdd / 2, tc - rc / 2 - 1e-12),
                "tx": d.when(f"{p}tx", p + "X", vdd / 2, tc - rc / 2, "RISE=1"),
                "xe": d.find(f"{p}xe", p + "X", wend)}
    did, nm = P.inst("cons", ("dhr", pin, tau, sd, sc), waves, P.loads_for(P.cfg_load()[0]), build)
    # reference: the pin held high
    rtc = P.s["lead"] + rc
    rw = {p: 0 for p in c.inputs}
    rw[pin] = 1
    rw[c.clock] = Wave(0).to(rtc, 1, sc)

    def rbuild(d, p):
        d.need(rtc + rc / 2 + k["window"] + 0.1e-9)
        return {"tck": d.when(f"{p}tck", p + c.clock, vdd / 2, rtc - rc / 2 - 1e-12),
                "tx": d.when(f"{p}tx", p + "X", vdd / 2, rtc - rc / 2, "RISE=1")}
    rdid, rnm = P.inst("cons", ("dhr_ref", pin, sc), rw, P.loads_for(P.cfg_load()[0]), rbuild)

    def jf(M):
        tck, tx, xe = M(did, nm["tck"]), M(did, nm["tx"]), M(did, nm["xe"])
        r0, r1 = M(rdid, rnm["tck"]), M(rdid, rnm["tx"])
        if None in (r0, r1, tck):
            return False, "reference not measured"
        dref = r1 - r0
        if tx is None or xe is None or xe < k["settled_frac"] * vdd:
            return False, f"X {xe if xe is None else round(xe, 3)} V at the window end"
        dl = tx - tck
        ok = dl <= (1 + k["pushout"]) * dref
        return ok, f"CLK->X {dl * NS:.4g} ns vs held {dref * NS:.4g} ns"
    return [("others low", jf)]


def dom_setup_falling(P, pin, edge, tau, sd, sc):
    """CLK high; the pin rises tau before CLK falls; X must evaluate in time."""
    c, k, s, vdd = P.cell, P.cfg["constraint"], P.s, P.vdd
    rd, rc, cs = full_ramp(sd), full_ramp(sc), full_ramp(s["clk_slew"])
    tf = s["lead"] + cs + 1e-9 + abs(tau) + rd + rc
    tp = tf - tau
    end = max(tf, tp) + rc / 2 + rd / 2 + k["window"]
    waves = {p: 0 for p in c.inputs}
    waves[pin] = Wave(0).to(tp, 1, sd)
    waves[c.clock] = Wave(0).to(s["lead"] + cs / 2, 1, s["clk_slew"]).to(tf, 0, sc)

    def build(d, p):
        d.need(end)
        return {"tp": d.when(f"{p}tp", p + pin, vdd / 2, tp - rd / 2 - 1e-12),
                "tx": d.when(f"{p}tx", p + "X", vdd / 2, tp - rd / 2, "RISE=1"),
                "pk": d.peak(f"{p}pk", p + "X", tp - rd / 2, end)}
    did, nm = P.inst("cons", ("dsf", pin, tau, sd, sc), waves, P.loads_for(P.cfg_load()[0]), build)
    rtp = s["lead"] + cs + 1e-9 + rd / 2
    rw = {p: 0 for p in c.inputs}
    rw[pin] = Wave(0).to(rtp, 1, sd)
    rw[c.clock] = Wave(0).to(s["lead"] + cs / 2, 1, s["clk_slew"])

    def rbuild(d, p):
        d.need(rtp + rd / 2 + k["window"] + 0.1e-9)
        return {"tp": d.when(f"{p}tp", p + pin, vdd / 2, rtp - rd / 2 - 1e-12),
                "tx": d.when(f"{p}tx", p + "X", vdd / 2, rtp - rd / 2, "RISE=1")}
    rdid, rnm = P.inst("cons", ("dsf_ref", pin, sd), rw, P.loads_for(P.cfg_load()[0]), rbuild)

    def jf(M):
        t0, tx, pk = M(did, nm["tp"]), M(did, nm["tx"]), M(did, nm["pk"])
        r0, r1 = M(rdid, rnm["tp"]), M(rdid, rnm["tx"])
        if None in (r0, r1, t0):
            return False, "reference not measured"
        dref = r1 - r0
        if tx is None or pk is None or pk < k["settled_frac"] * vdd:
            return False, f"X peak {pk if pk is None else round(pk, 3)} V"
        dl = tx - t0
        ok = dl <= (1 + k["pushout"]) * dref
        return ok, f"{pin}->X {dl * NS:.4g} ns vs CLK-high {dref * NS:.4g} ns"
    return [("others low", jf)]


def _dcvs_vectors(P, pin, edge):
    """[(name, v_before, v_after)] for a DCVS pin making `edge`: every vector
    of the other true inputs."""
    c = P.cell
    t = pin[:-2] if pin.endswith("_N") else pin
    te = edge if pin == t else FLIP[edge]
    out = []
    for w in P.others(t):
        vb = dict(w, **{t: 0 if te == "rise" else 1})
        va = dict(w, **{t: 1 - vb[t]})
        out.append((f"{logic.vec_name(vb)} -> {t}={va[t]}", vb, va))
    return out


def _switch_waves(P, vb, va, t50, slew):
    c = P.cell
    lb, la = c.levels(vb), c.levels(va)
    w = {}
    for p in c.inputs:
        w[p] = Wave(lb[p])
        if la[p] != lb[p]:
            w[p].to(t50, la[p], slew)
    return w


def _evaluated(P, v):
    o = [q for q, b in P.cell.outs(v, 1).items() if b == 1]
    return o[0] if o else None


def dcvs_setup(P, pin, edge, tau, sd, sc):
    c, k, vdd = P.cell, P.cfg["constraint"], P.vdd
    rd, rc = full_ramp(sd), full_ramp(sc)
    tc = _t_c(P, tau, rd, rc)
    wend = tc + rc / 2 + k["window"]
    tf = tc + rc + k["window"]
    items = []
    for vn, vb, va in _dcvs_vectors(P, pin, edge):
        on = _evaluated(P, va)
        oo = [o for o in c.outputs if o != on][0]
        waves = _switch_waves(P, vb, va, tc - tau, sd)
        waves[c.clock] = Wave(0).to(tc, 1, sc).to(tf, 0, sc)

        def build(d, p, on=on, oo=oo):
            d.need(max(wend, tc - tau + rd / 2) + 0.1e-9)
            return {"tck": d.when(f"{p}tck", p + c.clock, vdd / 2, tc - rc / 2 - 1e-12),
                    "tx": d.when(f"{p}tx", p + on, vdd / 2, tc - rc / 2, "RISE=1"),
                    "xe": d.find(f"{p}xe", p + on, wend),
                    "pk": d.peak(f"{p}pk", p + oo, tc - rc / 2, wend)}
        did, nm = P.inst("cons", ("vsu", pin, edge, tau, sd, sc, vn), waves, P.loads_for(P.cfg_load()[0]), build)
        rdid, rnm = dcvs_ref(P, va, sc, on, oo)

        def jf(M, did=did, nm=nm, rdid=rdid, rnm=rnm, on=on, oo=oo):
            tck, tx, xe, pk = (M(did, nm[a]) for a in ("tck", "tx", "xe", "pk"))
            r0, r1, rp = (M(rdid, rnm[a]) for a in ("tck", "tx", "pk"))
            if None in (r0, r1, rp, tck, pk):
                return False, "reference or peak not measured"
            dref = r1 - r0
            if tx is None or xe is None or xe < k["settled_frac"] * vdd:
                return False, f"{on} {xe if xe is None else round(xe, 3)} V at the window end"
            dl = tx - tck
            ok = dl <= (1 + k["pushout"]) * dref and (pk - rp) / vdd < k["glitch_frac"]
            return ok, f"CLK->{on} {dl * NS:.4g} ns vs settled {dref * NS:.4g} ns, {oo} peak {pk - rp:+.3f} V"
        items.append((vn, jf))
    return items


def dcvs_ref(P, va, sc, on, oo):
    c, k, vdd = P.cell, P.cfg["constraint"], P.vdd
    rc = full_ramp(sc)
    tc = P.s["lead"] + rc
    wend = tc + rc / 2 + k["window"]
    lv = c.levels(va)
    waves = {p: lv[p] for p in c.inputs}
    waves[c.clock] = Wave(0).to(tc, 1, sc)

    def build(d, p):
        d.need(wend + 0.1e-9)
        return {"tck": d.when(f"{p}tck", p + c.clock, vdd / 2, tc - rc / 2 - 1e-12),
                "tx": d.when(f"{p}tx", p + on, vdd / 2, tc - rc / 2, "RISE=1"),
                "pk": d.peak(f"{p}pk", p + oo, tc - rc / 2, wend)}
    return P.inst("cons", ("vref", tuple(sorted(va.items())), sc), waves, P.loads_for(P.cfg_load()[0]), build)


def dcvs_hold(P, pin, edge, tau, sd, sc):
    c, k, vdd = P.cell, P.cfg["constraint"], P.vdd
    rd, rc = full_ramp(sd), full_ramp(sc)
    tc = P.s["lead"] + rc
    tf = tc + rc + k["window"]
    tsw = tf + tau
    end = tf + abs(tau) + rd / 2 + rc / 2 + 1.5e-9
    items = []
    for vn, vb, va in _dcvs_vectors(P, pin, edge):
        oold = _evaluated(P, vb)
        other = [o for o in c.outputs if o != oold][0]
        waves = _switch_waves(P, vb, va, tsw, sd)
        waves[c.clock] = Wave(0).to(tc, 1, sc).to(tf, 0, sc)

        def build(d, p, oold=oold, other=other):
            d.need(end)
            return {"xo": d.find(f"{p}xo", p + oold, tf), "pk": d.peak(f"{p}pk", p + other, tc - rc / 2, end)}
        did, nm = P.inst("cons", ("vho", pin, edge, tau, sd, sc, vn), waves, P.loads_for(P.cfg_load()[0]), build)

        def jf(M, did=did, nm=nm, oold=oold, other=other):
            xo, pk = M(did, nm["xo"]), M(did, nm["pk"])
            if xo is None or pk is None:
                return False, "levels not measured"
            ok = xo >= k["settled_frac"] * vdd and pk / vdd < k["glitch_frac"]
            return ok, f"{oold} {xo:.3f} V at the CLK fall, {other} peak {pk:.3f} V"
        items.append((vn, jf))
    return items


# ---- min pulse width --------------------------------------------------------
def plan_pulse(P, t):
    c, k = P.cell, P.cfg["constraint"]
    hl = "high" if t.kind == "rise_constraint" else "low"
    entry = f"min_pulse_width {t.kind} ({hl})"
    if c.kind not in ("domino", "dcvs") or t.pin != c.clock:
        P.rows_pre.append(P.row(t.pin, t.related, entry, "-", None, None, None, False,
                                "min_pulse_width on a pin that is not the clock of a dynamic cell"))
        return
    for i, _ in table_points(t):
        v = t.at(i) * P.lib.time_unit
        sc = t.idx1[i]
        rc = full_ramp(sc)
        d = d_of(P, v, rc, rc)
        point = f"[{i}] CLK slew {sc * NS:.4g} ns"
        sides = {"+d": (v + d, pulse_items(P, hl, v + d, sc))}
        lo = v - d
        if lo < rc:
            if v < rc - 2e-12:
                P.rows_pre.append(P.row(t.pin, t.related, entry, point, v * NS, None, None, False,
                                        f"Liberty {v * NS:.5g} ns is below the full ramp {rc * NS:.5g} ns of "
                                        "its CLK slew: no such pulse exists"))
                continue
            if v <= rc * 1.001 + 2e-12:
                # the narrowest pulse this slew can form is its full ramp: the entry is at that bound
                sides["-d"] = (rc, "bound")
            else:
                sides["-d"] = (rc, pulse_items(P, hl, rc, sc))
        else:
            sides["-d"] = (lo, pulse_items(P, hl, lo, sc))
        P.judges.append(judge_pulse(P, t, entry, point, v, d, sides, rc))


def judge_pulse(P, t, entry, point, v, d, sides, rc):
    base = judge_pm(P, t.pin, t.related, entry, point, v, d,
                    {s: x for s, x in sides.items() if x[1] != "bound"} | (
                        {"-d": (sides["-d"][0], [])} if sides["-d"][1] == "bound" else {}))

    def f(M):
        rows = base(M)
        if sides["-d"][1] == "bound":
            r = rows[0]
            plus_ok = "FAILS" not in r["msg"]
            r["ok"] = plus_ok
            r["msg"] = r["msg"].split("; at value-d")[0] + (
                f"; value-d not simulated: the Liberty value is the full ramp {rc * NS:.4g} ns of the "
                "CLK edge, the narrowest pulse that exists")
        return rows
    return f


def pulse_items(P, hl, w, sc):
    c, k, s, vdd = P.cell, P.cfg["constraint"], P.s, P.vdd
    rc = full_ramp(sc)
    items = []
    if hl == "high":
        t1 = s["lead"] + rc / 2
        end = t1 + w + rc / 2 + 1e-9
        for o in c.outputs:
            for v in eval_vectors(P, o):
                lv = c.levels(v)
                waves = {p: lv[p] for p in c.inputs}
                waves[c.clock] = Wave(0).to(t1, 1, sc).to(t1 + w, 0, sc)
                did, nm = P.inst("cons", ("ph", w, sc, tuple(sorted(v.items()))), waves,
                                 P.loads_for(P.cfg_load()[0]),
                                 lambda d, p, o=o: (d.need(end), {"pk": d.peak(f"{p}pk", p + o, t1 - rc / 2, end)})[1])

                def jf(M, did=did, nm=nm, o=o):
                    pk = M(did, nm["pk"])
                    if pk is None:
                        return False, f"{o} peak not measured"
                    return pk >= k["settled_frac"] * vdd, f"{o} peak {pk:.3f} V"
                items.append((f"{logic.vec_name(v)} ({o})", jf))
        return items
    cs = full_ramp(s["clk_slew"])
    t0 = s["lead"] + rc / 2
    tsw = t0 + rc / 2 + k["window"]
    tf = tsw + 0.5e-9
    te = tf + w + rc / 2 + k["pulse_eval"]
    for o in c.outputs:
        rail = rail_of(P.rec, o)
        if rail is None:
            items.append((f"({o})", lambda M, o=o: (False, f"no dynamic rail found driving {o} in the netlist")))
            continue
        E = eval_vectors(P, o)
        H = [v for v in P.vecs() if c.outs(v, 1).get(o) == 0]
        for n, ve in enumerate(E):
            vh = H[n % len(H)]
            waves = _switch_waves(P, ve, vh, tsw, s["clk_slew"])
            waves[c.clock] = Wave(0).to(t0, 1, sc).to(tf, 0, sc).to(tf + w, 1, sc)

            def build(d, p, o=o, rail=rail):
                d.need(te + 0.1e-9)
                return {"xo": d.find(f"{p}xo", p + o, te), "rv": d.find(f"{p}rv", p + rail, te)}
            did, nm = P.inst("cons", ("pl", w, sc, o, tuple(sorted(ve.items())), tuple(sorted(vh.items()))),
                             waves, P.loads_for(P.cfg_load()[0]), build)

            def jf(M, did=did, nm=nm, o=o, rail=rail):
                xo, rv = M(did, nm["xo"]), M(did, nm["rv"])
                if xo is None or rv is None:
                    return False, "levels not measured"
                ok = xo < k["out_low_frac"] * vdd and rv > k["rail_high_frac"] * vdd
                return ok, f"{o} {xo:.3f} V, rail {rail[2:]} {rv:.3f} V at the end"
            items.append((f"{logic.vec_name(ve)} -> {logic.vec_name(vh)} ({o})", jf))
    return items
