"""The per-corner session: every bench of every cell of a row in one ngspice
circuit (the model library is loaded once), one transient.

Benches (instances are independent; each has its own supplies):
  F  function vectors (+ charge-sharing pairs, delays, clock energy per cycle);
     clock through the kit's clock driver from its own supply
  D  domino: latest-input-rise to output delay (CLK already high)
  M  minimum precharge pulse (domino, DCVS)
  U  unity noise gain (domino OR): pulses of growing amplitude on all inputs
  H  keeper hold (hold corners): many cycles with all inputs low + long window
  C  CLK pin capacitance with an ideal clock, and per-group variants
     (precharge, footer, keeper control detached onto their own clock copy)
  K  kit comparison: our static cells vs their sky130_fd_sc_hd counterparts,
     kit static OR8/OR16 trees built from kit cells, same stimulus; the kit
     cells extracted from their own .mag as ours are (fustr.char.kit)
  T  tie / decap / tap / fill: DC and transient tests
"""
from __future__ import annotations

from pathlib import Path

from .. import circuits as C
from . import cellinfo as ci
from .extract import variant
from .kit import SUPPLIES, extract_kit
from .row import bench
from .spice import Deck
from .stim import Wave, place

# the kit cells of the comparison (bench.yaml kit): ours -> kit cell (simulated,
# then area only), and the kit static OR trees: n -> name -> (first-level
# cell, count, second-level cell)
KIT_COUNTERPART = {**bench()["kit"]["counterparts"], **bench()["kit"]["area_only"]}
KIT_OR = {int(n): {name: tuple(t) for name, t in trees.items()}
          for n, trees in bench()["kit"]["or_trees"].items()}


def kit_record(kc, ours=None) -> dict:
    """The R+C extraction of kit cell kc from its own .mag (fustr.char.kit),
    shared by every session; with `ours`, its signal pins must be our cell's
    (the same stimulus and load go to the same pin names)."""
    r = extract_kit(kc)
    if ours is not None:
        want = set(ci.inputs(ours)) | set(ci.outputs(ours))
        got = {p for p in r["ports"] if p not in SUPPLIES}
        if got != want:
            raise ValueError(f"kit counterpart {kc} of {ours}: pins {sorted(got)}, ours {sorted(want)}")
    return r


CLOCK_GROUPS = {
    "precharge": ["MPPRE", "MPP0", "MPP1"],
    "footer": ["MNF0", "MNF1"],
    "keeper_control": ["MNC", "MPC", "MPPC", "MNTG"],
}


def groups_of(cell):
    names = {d[0] for d in C.CELLS[cell]["devices"] if d[3] == "CLK"}
    out = {}
    for g, devs in CLOCK_GROUPS.items():
        ds = [d for d in devs if d in names]
        if ds:
            out[g] = ds
    return out


def dynamic_rails(cell):
    return ["DYN"] if ci.kind(cell) == "domino" else ["D1", "D0"]


def rail_output(cell, rail):
    return {"DYN": "X", "D1": "X", "D0": "X_N"}[rail]


def sample_level(frac) -> str:
    """Gate of one function sample: the output (fraction of VDD) reads '0'
    below the low function_threshold (bench.yaml), '1' above the high one and
    'x' between them (never equal to the Verilog model's 0 or 1)."""
    lo, hi = bench()["function_threshold"]
    return "0" if frac < lo else "1" if frac > hi else "x"


def precharge_try_ok(out_end, rail_end) -> bool:
    """Gate of one minimum-precharge try (fractions of VDD at the end of the
    next evaluate): the output below min_precharge.out_low_frac and the
    dynamic rail above min_precharge.dyn_high_frac (bench.yaml)."""
    c = bench()["min_precharge"]
    return out_end < c["out_low_frac"] and rail_end > c["dyn_high_frac"]


def hold_ok(rail_min, out_max, vdd) -> bool:
    """Gate of the keeper-hold test (volts): the dynamic rail stays above
    hold.dyn_min_frac x VDD and the output below hold.out_max_frac x VDD."""
    h = bench()["hold"]
    return rail_min > h["dyn_min_frac"] * vdd and out_max < h["out_max_frac"] * vdd


def ung_bracket(pts):
    """The first pair of neighbouring points (amplitude, output peak), in rising
    amplitude, across which the gain x - a goes from below 0 to 0 or above; None
    when there is none."""
    for (a0, x0), (a1, x1) in zip(pts, pts[1:]):
        if x0 - a0 < 0 <= x1 - a1:
            return (a0, x0), (a1, x1)
    return None


def cycle_drift(mins):
    """Spread (V) of the per-cycle rail minima: the largest less the least;
    None for no cycle."""
    return (max(mins) - min(mins)) if mins else None


def hold_settled(drift) -> bool:
    """Gate of the keeper-hold cycle count: the per-cycle rail minima after the
    first cycle spread by at most hold.max_cycle_drift (V); none (a single
    cycle) fails."""
    return drift is not None and drift <= bench()["hold"]["max_cycle_drift"]


class Session:
    def __init__(self, row, corner, cells, recs, dev, ci_mode=False, only=None):
        self.only = only
        # variant netlists of this session (never shared between concurrent sessions)
        self.vdir = row.build / "variants" / corner
        self.row, self.corner, self.cells, self.recs, self.dev = row, corner, cells, recs, dev
        self.cfg = bench()
        # one circuit per bench (begin): [{name, kind, deck, tstop, analyses, hold}]
        self.circuits = []
        self.deck = Deck(corner, f"{row.name} benches")
        self.vdd = self.deck.vdd
        self.T = self.cfg["clock"]["period"]
        self.sl = self.cfg["input_slew"]
        self.cks = self.cfg["clock"]["source_slew"]
        self.load = self.cfg["load"]
        self.hold_only = corner not in self.cfg["liberty_corners"]
        self.vbk = None
        if dev and "vbk" in dev:
            self.vbk = dev["vbk"]

    # -- helpers -------------------------------------------------------------
    def clock(self, ncyc, T=None, t0=0.0):
        T = T or self.T
        w = Wave(0, self.vdd)
        for k in range(ncyc):
            w.to(t0 + k * T + T / 2, 1, self.cks).to(t0 + (k + 1) * T, 0, self.cks)
        return w

    def begin(self, kind, cell, hold=False):
        """A new circuit for one bench (its own ngspice run, time steps and
        stop time).  The keeper-hold bench measures levels, not delays:
        ngspice's default truncation-error control (hold.spice_options), its
        own largest step, no refining pass."""
        opts = self.cfg["hold"].get("spice_options", "") if hold else None
        name = f"{kind.replace(' ', '_')}_{cell}"
        used = {c["name"] for c in self.circuits}
        if name in used:
            name = next(f"{name}_{k}" for k in range(2, 10000) if f"{name}_{k}" not in used)
        self.deck = Deck(self.corner, f"{self.row.name} {name}", options=opts)
        self.circuits.append({"name": name, "kind": kind, "cell": cell, "deck": self.deck, "tstop": 0.0,
                              "analyses": [], "hold": hold})

    def stop(self, t):
        self.circuits[-1]["tstop"] = max(self.circuits[-1]["tstop"], t)

    def later(self, fn):
        self.circuits[-1]["analyses"].append(fn)

    # -- benches -------------------------------------------------------------
    def function(self, cell, rec):
        k = ci.kind(cell)
        seq = ci.sequence(cell)
        ins, outs = ci.inputs(cell), ci.outputs(cell)
        T, vdd = self.T, self.vdd
        waves = {p: Wave(ci.pin_levels(cell, seq[0])[p], vdd) for p in ins}
        for j, v in enumerate(seq[1:], 1):
            lv = ci.pin_levels(cell, v)
            for p in ins:
                waves[p].to(j * T + T / 4, lv[p], self.sl)
        clocked = ci.clocked(cell)
        tag = f"F_{cell}"
        extra = {}
        r = rec
        if cell.startswith("domkb"):
            # ammeter on the keeper body: the junction current in the real cycle
            r = variant(rec, "ambody", {}, self.vdir, {"kb": ("MPK", 3)})
            self.deck.save(f"i(v.x{tag}.vam_kb)")
            extra["ibody"] = f"i(v.x{tag}.vam_kb)"
        n = place(self.deck, tag, r, cell, waves, load=self.load,
                  clk=self.clock(len(seq)) if clocked else None, driver=True, vbk=self.vbk)
        n.update(extra)
        self.stop(len(seq) * T + T / 4)

        def an(W, res):
            samples, delays, share, energy = {}, [], [], []
            for j, v in enumerate(seq):
                t_e = (j + 1) * T          # clock source falls here; pin later
                phases = [("P", j * T + T / 2), ("E", t_e)] if clocked else [("E", t_e)]
                for ph, ts in phases:
                    s = {}
                    for o in outs:
                        s[o] = sample_level(W.at(f"v({n[o]})", ts) / vdd)
                    samples[f"{j}{ph}"] = s
                exp = ci.spec(cell, v)
                if clocked:
                    tck = W.cross(f"v({n['CLK']})", vdd / 2, j * T + T / 4, (j + 1) * T, rise=True)
                    tckf = W.cross(f"v({n['CLK']})", vdd / 2, (j + 1) * T - T / 4,
                                   (j + 1) * T + T / 4, rise=False)
                    for o in outs:
                        if exp[o] == 1:
                            tx = W.cross(f"v({n[o]})", vdd / 2, tck, (j + 1) * T, rise=True)
                            txf = W.cross(f"v({n[o]})", vdd / 2, tckf, tckf + T / 4, rise=False)
                            delays.append({"cycle": j, "vector": v, "out": o,
                                           "eval": (tx - tck) if tx and tck else None,
                                           "precharge": (txf - tckf) if txf and tckf else None})
                    for rail in dynamic_rails(cell):
                        o = rail_output(cell, rail)
                        if exp[o] == 0 and rail in n and j > 0:   # cycle 0 has no previous vector
                            vmin = W.extreme(f"v({n[rail]})", tck, (j + 1) * T, min)
                            share.append({"cycle": j, "prev": seq[j - 1] if j else None,
                                          "vector": v, "rail": rail, "droop": vdd - vmin})
                    t0, t1 = j * T + T / 4, (j + 1) * T + T / 4
                    e_cell = -vdd * W.integ(n["isup"], t0, t1)
                    e_drv = -vdd * W.integ(n["iclkdrv"], t0, t1)
                    energy.append({"cycle": j, "vector": v, "active": any(exp.values()) if k == "domino" else True,
                                   "e_cell": e_cell, "e_clkdrv": e_drv})
                else:
                    if j:
                        prev = ci.spec(cell, seq[j - 1])
                        for o in outs:
                            if prev[o] != exp[o]:
                                tin = j * T + T / 4
                                tx = W.cross(f"v({n[o]})", vdd / 2, tin - T / 8, (j + 1) * T,
                                             rise=exp[o] == 1)
                                delays.append({"cycle": j, "vector": v, "out": o,
                                               "edge": "rise" if exp[o] else "fall",
                                               "delay": tx - tin if tx else None})
            res["samples"] = samples
            res["delays"] = delays
            if share:
                res["charge_sharing"] = share
            if energy:
                res["energy_cycles"] = energy
            if "ibody" in n:
                ib = n["ibody"]
                # forward junction current = current out of the body terminal
                ph = {"precharge": [], "eval_hold": [], "eval_discharged": []}
                for j, v in enumerate(seq):
                    e = ci.spec(cell, v)["X"]
                    a = -W.integ(ib, j * T + T / 8, j * T + T / 2 - T / 16) / (3 * T / 8 - T / 16)
                    b = -W.integ(ib, j * T + T / 2 + T / 4, (j + 1) * T - T / 16) / (T / 4 - T / 16)
                    ph["precharge"].append(a)
                    ph["eval_discharged" if e else "eval_hold"].append(b)
                res["body_current"] = {k2: (max(v2) if v2 else None) for k2, v2 in ph.items()}
                res["body_current_peak"] = max(-x for x in W[ib])
                res["kb_min"] = W.extreme(f"v({n['KB']})", T, len(seq) * T, min)
        self.later(lambda W, R: an(W, R.setdefault(cell, {}).setdefault("function", {})))
        return seq

    def data_delay(self, cell, rec):
        """Domino: CLK high, then one input rises (each input in turn)."""
        ins = ci.inputs(cell)
        T, vdd = self.T, self.vdd
        waves = {p: Wave(0, vdd) for p in ins}
        for j, p in enumerate(ins):
            waves[p].to(j * T + T / 2 + T / 8, 1, self.sl).to((j + 1) * T + T / 4, 0, self.sl)
        tag = f"D_{cell}"
        n = place(self.deck, tag, rec, cell, waves, load=self.load, clk=self.clock(len(ins)),
                  driver=True, vbk=self.vbk)
        self.stop(len(ins) * T + T / 4)

        def an(W, res):
            out = {}
            for j, p in enumerate(ins):
                tin = j * T + T / 2 + T / 8
                tx = W.cross(f"v({n['X']})", vdd / 2, tin - T / 16, (j + 1) * T, rise=True)
                out[p] = (tx - tin) if tx else None
            res["data_to_x"] = out
        self.later(lambda W, R: an(W, R.setdefault(cell, {}).setdefault("timing", {})))

    def min_precharge(self, cell, rec):
        k = ci.kind(cell)
        widths = self.cfg["min_precharge"]["widths"]
        T, vdd = self.T, self.vdd
        ins = ci.inputs(cell)
        vs = ci.vectors(cell)
        if k == "domino":
            v_dis = {p: int(p == ins[0]) for p in ci.true_inputs(cell)}
            v_hold = {p: 0 for p in ci.true_inputs(cell)}
            rail, out = "DYN", "X"
        else:
            v_dis = next(v for v in vs if ci.spec(cell, v)["X"] == 1)
            v_hold = next(v for v in vs if ci.spec(cell, v)["X"] == 0)
            rail, out = "D1", "X"
        ld, lh = ci.pin_levels(cell, v_dis), ci.pin_levels(cell, v_hold)
        waves = {p: Wave(ld[p], vdd) for p in ins}
        ck = Wave(0, vdd)
        t = 0.0
        marks = []
        for w in widths:
            # c0: precharge T/2, evaluate T/2 with the discharging vector
            ck.to(t + T / 2, 1, self.cks)
            for p in ins:
                waves[p].to(t + T - T / 8, lh[p], self.sl)      # switch while CLK high
            ck.to(t + T, 0, self.cks)
            ck.to(t + T + w, 1, self.cks)                       # short precharge pulse
            marks.append((w, t + T, t + 2 * T + w))            # long evaluate of T
            ck.to(t + 2 * T + w, 0, self.cks)                   # normal precharge (reset)
            for p in ins:
                waves[p].to(t + 2 * T + w + T / 4, ld[p], self.sl)
            t = t + 2 * T + w + T / 2
            ck.to(t, 1, self.cks)
            ck.to(t + T / 2, 0, self.cks)
            t += T / 2
        tag = f"M_{cell}"
        # ideal clock at the pin: the cell's own need, not the driver's pulse limit
        n = place(self.deck, tag, rec, cell, waves, load=self.load, clk=ck, driver=False, vbk=self.vbk)
        self.stop(t + T / 4)

        def an(W, res):
            tries = []
            for w, tf, te in marks:
                t1 = W.cross(f"v({n['CLK']})", vdd / 2, tf - T / 8, tf + T / 2, rise=False)
                t2 = W.cross(f"v({n['CLK']})", vdd / 2, t1 or tf, tf + T, rise=True) if t1 else None
                pw = (t2 - t1) if (t1 and t2) else 0.0
                xo = W.at(f"v({n[out]})", te - T / 16) / vdd
                rv = W.at(f"v({n[rail]})", te - T / 16) / vdd
                ok = precharge_try_ok(xo, rv)
                tries.append({"source_width": w, "pin_width": pw, "out_end": xo, "rail_end": rv, "pass": ok})
            passing = [x for x in tries if x["pass"]]
            # minimum: the narrowest pin pulse above which every try passes
            mn = None
            for x in sorted(tries, key=lambda x: x["pin_width"], reverse=True):
                if not x["pass"]:
                    break
                mn = x["pin_width"]
            res["min_precharge"] = {"tries": tries, "min_pin_width": mn,
                                    "all_fail": not passing}
        self.later(lambda W, R: an(W, R.setdefault(cell, {}).setdefault("timing", {})))

    def ung(self, cell, rec, amps=None, rnd=0):
        """Unity noise gain: a trapezoid pulse of amplitude a on every data input
        during evaluate (all inputs low otherwise), one amplitude per cycle; the
        output peak x(a).  UNG is the amplitude where x(a) = a, interpolated
        between the two amplitudes that bracket it.  First the grid of
        ung.grid_step x VDD, then ung.bisections rounds of one amplitude midway
        in the bracket (each a circuit of one cycle)."""
        u = self.cfg["ung"]
        if amps is None:
            st = u["grid_step"]
            amps = [round(k * st * self.vdd, 6) for k in range(1, int(round(1 / st)) + 1)]
        pw = u["pulse_width"]
        T, vdd = self.T, self.vdd
        ins = ci.inputs(cell)
        waves = {p: Wave(0.0, vdd) for p in ins}
        for j, a in enumerate(amps):
            t0 = j * T + T / 2 + T / 8
            for p in ins:
                w = waves[p]
                w.edges += [(t0 + pw / 6, a, pw / 3 * 0.6), (t0 + pw - pw / 6, 0.0, pw / 3 * 0.6)]
        tag = f"U_{cell}" + (f"_b{rnd}" if rnd else "")
        n = place(self.deck, tag, rec, cell, waves, load=self.load, clk=self.clock(len(amps)),
                  driver=True, vbk=self.vbk)
        self.stop(len(amps) * T + T / 4)

        def an(W, res):
            old = res.get("ung", {}).get("points", [])
            pts = sorted(old + [(a, W.extreme(f"v({n['X']})", j * T + T / 2 + T / 16, (j + 1) * T, max))
                                for j, a in enumerate(amps)])
            br = ung_bracket(pts)
            ung = None
            if br:
                (a0, x0), (a1, x1) = br
                g0, g1 = x0 - a0, x1 - a1
                ung = a0 + (a1 - a0) * (-g0) / (g1 - g0)
            res["ung"] = {"points": pts, "ung": ung, "pulse_width": pw, "rounds": rnd}

        def then(R):
            res = R.get(cell, {}).get("noise", {}).get("ung", {})
            br = ung_bracket(res.get("points", []))
            if not br or rnd >= u["bisections"]:
                return
            self.begin("noise gain", cell)
            self.ung(cell, rec, [round((br[0][0] + br[1][0]) / 2, 6)], rnd + 1)
        self.later(lambda W, R: an(W, R.setdefault(cell, {}).setdefault("noise", {})))
        self.circuits[-1]["then"] = then

    def hold(self, cell, rec):
        h = self.cfg["hold"]
        Th, ncy, lw = h["period"], h["cycles"], h["long_window"]
        vdd = self.vdd
        ins = ci.inputs(cell)
        v0 = {p: 0 for p in ci.true_inputs(cell)}
        lv = ci.pin_levels(cell, v0)
        exp = ci.spec(cell, v0)
        ck = self.clock(ncy, Th)
        t_long = ncy * Th
        ck.to(t_long + Th / 2, 1, self.cks).to(t_long + Th / 2 + lw, 0, self.cks)
        tag = f"H_{cell}"
        n = place(self.deck, tag, rec, cell, {p: lv[p] for p in ins}, load=self.load, clk=ck,
                  driver=True, vbk=self.vbk)
        tend = t_long + Th / 2 + lw
        self.stop(tend + Th / 4)

        def an(W, res):
            out = {"cycles": ncy, "period": Th, "long_window": lw}
            for rail in dynamic_rails(cell):
                o = rail_output(cell, rail)
                if exp[o] != 0 or rail not in n:
                    continue
                tck = W.cross(f"v({n['CLK']})", vdd / 2, Th / 4, Th, rise=True) or Th / 2
                out[rail] = {
                    "cycles_min": W.extreme(f"v({n[rail]})", tck, t_long, min),
                    "long_min": W.extreme(f"v({n[rail]})", t_long + Th / 2, tend, min),
                    "out_max_cycles": W.extreme(f"v({n[o]})", tck, t_long, max),
                    "out_max_long": W.extreme(f"v({n[o]})", t_long + Th / 2, tend, max)}
                # the rail's minimum in each cycle after the first: they must agree
                # (the cycle is periodic) or the count is too short to judge
                out[rail]["cycle_drift"] = cycle_drift(
                    [W.extreme(f"v({n[rail]})", k * Th, (k + 1) * Th, min) for k in range(1, ncy)])
                out[rail]["pass"] = (hold_ok(min(out[rail]["cycles_min"], out[rail]["long_min"]),
                                             max(out[rail]["out_max_cycles"], out[rail]["out_max_long"]),
                                             vdd)
                                     and hold_settled(out[rail]["cycle_drift"]))
            res[self.corner] = out
        self.later(lambda W, R: an(W, R.setdefault(cell, {}).setdefault("hold", {})))

    def clock_cap(self, cell, rec):
        """CLK pin capacitance with an ideal clock (inputs low), and the part of
        it each group of clocked devices carries (variants with the group's
        gates on their own copy of the clock)."""
        T, vdd = self.T, self.vdd
        ins = ci.inputs(cell)
        v0 = ci.pin_levels(cell, {p: 0 for p in ci.true_inputs(cell)})
        specs = [("all", rec, ())]
        for g, devs in groups_of(cell).items():
            vr = variant(rec, f"no_{g}", {f"{g.upper()}_CK": devs}, self.vdir)
            specs.append((g, vr, (f"{g.upper()}_CK",)))
        ns = []
        for g, r, extra in specs:
            tag = f"C_{cell}_{g}"
            n = place(self.deck, tag, r, cell, {p: v0[p] for p in ins}, load=self.load,
                      clk=self.clock(2), driver=False, ideal_clk_ports=extra, vbk=self.vbk)
            ns.append((g, n, extra))
        self.stop(2 * T + T / 4)

        def an(W, res):
            out = {}
            for g, n, extra in ns:
                key = "iCLK" if g == "all" else f"i{extra[0]}"
                qr = -W.integ(n[key], T + T / 4, T + 3 * T / 4)      # rising edge at 1.5T
                qf = W.integ(n[key], T + 3 * T / 4, 2 * T + T / 4)   # falling edge at 2T
                e_sup = -vdd * W.integ(n["isup"], T, 2 * T)
                out[g] = {"c_rise": qr / vdd, "c_fall": qf / vdd, "c": (qr + qf) / 2 / vdd,
                          "e_cell_idle": e_sup}
            res["clock_cap"] = out
        self.later(lambda W, R: an(W, R.setdefault(cell, {}).setdefault("clock", {})))

    def tie_and_passive(self, cell, rec):
        k = ci.kind(cell)
        vdd = self.vdd
        tag = f"T_{cell}"
        n = place(self.deck, tag, rec, cell, {}, load=None)
        res_fns = []
        if k == "tie":
            o = ci.outputs(cell)[0]
            il = self.cfg.get("tie_load_current", 1e-5)
            # load current pulls the output away from its rail
            # ramped after the DC point (a DC load from t=0 lets the solver pick the
            # undriven state of the tie loop)
            pwl = f"PWL(0 0 1n 0 2n {il})"
            if o == "HI":
                self.deck.add(f"I{tag}_load {n[o]} 0 {pwl}")
            else:
                self.deck.add(f"I{tag}_load {tag}_vdd {n[o]} {pwl}")
            res_fns.append(lambda W: {"out_level": W.at(f"v({n[o]})", 2.9e-9), "load_current": il,
                                      "leakage": -W.at(n["isup"], 0.0) * vdd})
        elif k == "decap":
            # VPWR from a ramped source: C = I / (dV/dt) during a 50 mV ramp
            tagr = f"T2_{cell}"
            dv, tr = 0.05, 1e-9
            conn_v = f"{tagr}_vdd"
            self.deck.pwl(f"{tagr}_vdd", conn_v, [(0, vdd - dv), (1e-9, vdd - dv), (1e-9 + tr, vdd)])
            conn = {p: (conn_v if p in ("VPWR", "VPB") else "0") for p in rec["ports"]}
            self.deck.inst(tagr, rec, conn)
            self.deck.save(f"i(V{tagr}_vdd)")
            res_fns.append(lambda W: {"leakage": -W.at(n["isup"], 0.0) * vdd,
                                      "capacitance": -W.integ(f"i(V{tagr}_vdd)", 1e-9, 1e-9 + tr) / dv})
        else:
            res_fns.append(lambda W: {"leakage": -W.at(n["isup"], 0.0) * vdd,
                                      "current": -W.at(n["isup"], 0.0)})
        self.stop(3e-9)
        self.later(lambda W, R: R.setdefault(cell, {}).setdefault("dc", {}).update(
            {k2: v2 for f in res_fns for k2, v2 in f(W).items()}))

    def kit_static(self, cell, rec):
        """Our static cell and its kit counterpart, each its R+C extraction
        (the kit's from its own .mag, fustr.char.kit), placed by the same
        function with the same input wave and load."""
        kc = bench()["kit"]["counterparts"].get(cell)
        if not kc or ci.kind(cell) != "static":
            return
        krec = kit_record(kc, cell)
        T, vdd = self.T, self.vdd
        a = Wave(0, vdd).to(T / 4, 1, self.sl).to(3 * T / 4, 0, self.sl).to(
            T + T / 4, 1, self.sl).to(T + 3 * T / 4, 0, self.sl)
        tag = f"K_{cell}"
        n = place(self.deck, tag, rec, cell, {"A": a}, load=self.load)
        kn = place(self.deck, f"KK_{cell}", krec, cell, {"A": a}, load=self.load)
        o = ci.outputs(cell)[0]
        self.stop(2 * T)

        def meas(W, out, isup):
            ds = []
            for tin in (T + T / 4, T + 3 * T / 4):
                tx = W.cross(f"v({out})", vdd / 2, tin - T / 8, tin + T / 4)
                ds.append(tx - tin if tx else None)
            return {"delay_a": ds[0], "delay_b": ds[1],
                    "energy_cycle": -vdd * W.integ(isup, T, 2 * T),
                    "leakage": -vdd * W.at(isup, 0.0)}

        def an(W, R):
            R.setdefault(cell, {})["kit"] = {"kit_cell": kc,
                                             "ours": meas(W, n[o], n["isup"]),
                                             "kit": meas(W, kn[o], kn["isup"]),
                                             "kit_netlist": krec["netlist"], "kit_resistors": krec["resistors"]}
        self.later(an)

    def kit_or(self, nin):
        """Kit static OR-n trees from kit cells: each input position of the first
        level toggled in turn (one up/down pair per cycle)."""
        T, vdd = self.T, self.vdd
        outs = {}
        for name, (c1, cnt, c2) in KIT_OR[nin].items():
            tag = f"KO{nin}_{name.replace('+', '_')}"
            vd = f"{tag}_vdd"
            self.deck.dc(vd, vd, vdd)
            sup = {"VPWR": vd, "VPB": vd, "VGND": "0", "VNB": "0"}
            r1, r2 = kit_record(c1), kit_record(c2)
            p1 = sorted(p for p in r1["ports"] if p in "ABCD" and len(p) == 1)
            p2 = sorted(p for p in r2["ports"] if p in "ABCD" and len(p) == 1)
            o1 = "X" if "X" in r1["ports"] else "Y"
            o2 = "X" if "X" in r2["ports"] else "Y"
            if len(p2) != cnt:
                raise ValueError(f"kit OR tree {name}: {cnt} first-level cells, {len(p2)} inputs of {c2}")
            mids = []
            for k in range(cnt):
                conn = dict(sup)
                for p in p1:
                    conn[p] = f"{tag}_i{k}{p}"
                conn[o1] = f"{tag}_m{k}"
                mids.append(conn[o1])
                self.deck.inst(f"{tag}_l1_{k}", r1, conn)
            conn = dict(sup)
            for p, m in zip(p2, mids):
                conn[p] = m
            conn[o2] = f"{tag}_X"
            self.deck.inst(f"{tag}_l2", r2, conn)
            self.deck.cap(f"{tag}_X", self.load)
            # toggles on the first gate's inputs, one position per cycle; others low
            for k in range(cnt):
                for j, p in enumerate(p1):
                    node = f"{tag}_i{k}{p}"
                    if k == 0:
                        w = Wave(0, vdd).to(j * T + T / 4, 1, self.sl).to(j * T + 3 * T / 4, 0, self.sl)
                        self.deck.pwl(f"{tag}_i{k}{p}", node, w.pwl())
                    else:
                        self.deck.dc(f"{tag}_i{k}{p}", node, 0.0)
            self.deck.save(f"v({tag}_X)", f"i(V{vd})")
            outs[name] = (tag, p1, cnt, c1, c2, [r1["netlist"], r2["netlist"]], r1["resistors"], r2["resistors"])
            self.stop(len(p1) * T + T / 4)

        def an(W, R):
            res = {}
            for name, (tag, p1, cnt, c1, c2, nets, r1s, r2s) in outs.items():
                rise, fall, en = [], [], []
                for j, p in enumerate(p1):
                    tr, tf = j * T + T / 4, j * T + 3 * T / 4
                    # each output edge looked for until the next input edge (T/2 later):
                    # a slow tree (or4_1+or4_1 extracted: its fall > T/4) is measured, not dropped
                    xr = W.cross(f"v({tag}_X)", vdd / 2, tr - T / 8, tr + T / 2, rise=True)
                    xf = W.cross(f"v({tag}_X)", vdd / 2, tf - T / 8, tf + T / 2, rise=False)
                    rise.append(xr - tr if xr else None)
                    fall.append(xf - tf if xf else None)
                    en.append(-vdd * W.integ(f"i(V{tag}_vdd)", j * T, (j + 1) * T))
                res[name] = {"cells": f"{cnt} x {c1} + {c2}", "rise": rise, "fall": fall,
                             "worst": max(x for x in rise + fall if x is not None)
                             if all(x is not None for x in rise + fall) else None,
                             "energy_cycle": sum(en) / len(en),
                             "leakage": -vdd * W.at(f"i(V{tag}_vdd)", 0.0), "c1": c1, "c2": c2,
                             "count": cnt, "netlists": nets,
                             "resistors": {c1: r1s, c2: r2s}}
            R.setdefault("_kit_or", {})[str(nin)] = res
        self.later(an)

    # -- build + run ---------------------------------------------------------
    def bench(self, kind, cell, fn, *args, hold=False):
        self.begin(kind, cell, hold)
        return fn(*args)

    def build(self):
        B = self.bench
        if self.only == ("function",):
            for cell in self.cells:
                B("function", cell, self.function, cell, self.recs[cell])
            return
        for cell in self.cells:
            rec = self.recs[cell]
            k = ci.kind(cell)
            if self.hold_only:
                if ci.clocked(cell):
                    B("keeper hold", cell, self.hold, cell, rec, hold=True)
                continue
            if k in ("tie", "decap", "passive"):
                B("tie and passive", cell, self.tie_and_passive, cell, rec)
                continue
            B("function", cell, self.function, cell, rec)
            if k == "static":
                B("kit comparison", cell, self.kit_static, cell, rec)
            if ci.clocked(cell):
                B("min precharge", cell, self.min_precharge, cell, rec)
                B("clock cap", cell, self.clock_cap, cell, rec)
                if self.corner in self.cfg["hold_corners"]:
                    B("keeper hold", cell, self.hold, cell, rec, hold=True)
            if k == "domino":
                B("data delay", cell, self.data_delay, cell, rec)
                B("noise gain", cell, self.ung, cell, rec)
        if not self.hold_only:
            built = set(self.cells)
            if "dom_or8_1" in built:
                B("kit OR trees", "kit_or8", self.kit_or, 8)
            if "dom_or16_1" in built:
                B("kit OR trees", "kit_or16", self.kit_or, 16)

    def run(self, wd: Path):
        """One ngspice process per bench circuit (spice.run_circuits: a first
        pass and a refining pass, the keeper hold in one pass); the results of
        every bench of this session's cells, and a cost record per run."""
        from . import cost
        from .spice import run_circuits
        self.build()
        R = {"_meta": {"corner": self.corner, "vdd": self.vdd, "vbk": self.vbk}, "_costs": []}
        step = self.cfg["tran_step"]
        k = 0
        while k < len(self.circuits):          # a circuit's `then` may add more
            c = self.circuits[k]
            k += 1
            if c["tstop"] <= 0:
                continue
            ms = self.cfg["hold"]["max_step"] if c["hold"] else self.cfg["tran_max_step"]
            W, passes = run_circuits(Path(wd), f"{self.corner}_{c['name']}", c["deck"], step, c["tstop"], ms,
                                     refine=not c["hold"])
            for res in passes:
                R["_costs"].append(cost.record(res, job="session", kind=c["kind"],
                                               cell=c["cell"],
                                               corner=self.corner, analyses=1, sim_time=c["tstop"]))
            for fn in c["analyses"]:
                fn(W, R)
            if c.get("then"):
                c["then"](R)
        R["_meta"]["circuits"] = [c["name"] for c in self.circuits if c["tstop"] > 0]
        return R
