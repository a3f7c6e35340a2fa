"""Independent check of the constraint and min-pulse-width entries of the
Liberty of clocked cells (issue 16): setup_rising / hold_rising /
setup_falling on a domino data input, setup_rising / hold_falling on a DCVS
input pair, min_pulse_width (high and low) on CLK.

    python3 -m fustr.char.indep --row hd272 [--lib FILE ...] [cells ...]

Separate from the characteriser's machinery on purpose: nothing here uses
fustr.char.libchar, batch, stim, spice.Deck or benches.  The decks are plain
SPICE text written here (the corner's section of the kit's combined model
file, the extracted R+C netlist of fustr.char.extract, ideal PWL sources, a
1 fF load on every output), each run by `ngspice -b` with one thread (the
kit's spinit as .spiceinit plus `set num_threads=1`), measured by `.meas tran`
statements and judged by the small functions below, on the criteria as the
Liberty states them (not as the characteriser codes them):

  setup_rising fall (domino): the input falls tau before CLK rises: X peaks
      below 0.10 VDD from the CLK rise to the end of the evaluate window;
  hold_rising fall (domino): a high input falls tau after CLK rises: X is at
      or above 0.90 VDD at the end of the window and its CLK->X delay (50 %
      to 50 %) is at most 1.10 x the delay with the input held high;
  setup_falling rise (domino): the input rises tau before CLK falls (CLK high
      since long before): X peaks at or above 0.90 VDD and its input->X delay
      (50 % to 50 %) is at most 1.10 x the delay with CLK high throughout;
  setup_rising rise/fall (DCVS): the input pair switches to a new vector tau
      before CLK rises: the output that vector evaluates is at or above 0.90
      VDD at the end of the window with its CLK->out delay at most 1.10 x
      that with the new vector held, and the other output stays below 0.10
      VDD from the CLK rise to the end;
  hold_falling rise/fall (DCVS): the pair switches tau after CLK falls (the
      evaluate lasted the window): the output that evaluated is at or above
      0.90 VDD at the CLK fall (50 %), the other stays below 0.10 VDD from the
      CLK rise to the end of the run (the window after the later of the
      edges);
  min_pulse_width rise (high): with the slowest input held high (DCVS: the
      first vector with X = 1), X peaks at or above 0.90 VDD in a CLK pulse
      of 50 %-to-50 % width tau;
  min_pulse_width fall (low): after an evaluate that discharged the dynamic
      node (checked: X >= 0.90, node < 0.10 VDD before the switch; else the
      bench is invalid and the row is a problem), the inputs go all-low while
      CLK is high, CLK goes low for tau, then an evaluate of the window with
      inputs low: at its end X < 0.10 VDD and the dynamic node (the gate net
      of the output inverter: DYN, DCVS D1) > 0.90 VDD.
The evaluate window is bench.yaml liberty.constraint_window (2 ns) after the
CLK edge's ramp ends; VDD, temperature and model section per corner from
bench.yaml corners, the corner found from the Liberty's file name and checked
against its nom_voltage / nom_temperature.

What it checks: each entry at table point (0, 0) (the index_1 / index_2
slews of that point) is simulated at tau = value + d, which must pass, and at
tau = value - d, which must fail, with d = max(0.25 x |value|, 0.025 ns).  Both
hold only when the true boundary b (smallest passing tau) lies in
(value - d, value + d]: a written value more than d from the truth is caught.
So a table off by a factor of 2 is caught either way: halved (value = b/2,
off by |b|/2, d = max(|b|/8, 25 ps)) whenever |b| >= 50 ps, doubled
(value = 2b, off by |b|, d = max(|b|/2, 25 ps)) whenever |b| >= 25 ps; and so
is an entry of the wrong kind or edge (a table taken from another check, or a
rise table where the fall belongs) whose value differs from the right one by
more than d.  It does not catch differences below d (tens of ps; the
characteriser's bisection resolution, span/64, is tens of ps as well), a
table wrong only at points other than (0, 0), or non-monotonic behaviour
between and beyond the two taus.

Gate: `verdict(rows, cells, libs)` passes only when there is at least one
row for every cell and Liberty file given, every entry has both its runs, and
every run ran, was measured and got what it expected; a simulation that did
not run, a measurement that failed where the decision needs it, or an
invalid bench is a problem, never a pass.  Exit 0 only when it passes, 1
otherwise, 2 with a one-line message for bad input.  Cells with a keeper
bias pin (VBK, domkb_*) are refused as bad input: this check does not derive
the bias.
"""
from __future__ import annotations

import argparse
import hashlib
import itertools
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import circuits as C
from . import cellinfo as ci
from .liberty import nums, parse
from .row import Row, bench, pdk

# ---- criteria: the characteriser's stated ones, read from bench.yaml (one source);
# the simulation code here is separate, the limits are not
_LIB = bench()["liberty"]
_PRE = bench()["min_precharge"]
_IND = bench()["indep"]
LOW_FRAC = float(_LIB["glitch_frac"])       # an output that must stay low: peak below this x VDD
HIGH_FRAC = float(_LIB["settled_frac"])     # an output that must evaluate: at or above this x VDD
PUSHOUT = float(_LIB["pushout"])            # delay at most (1 + this) x the settled delay
PULSE_OUT_LOW = float(_PRE["out_low_frac"])   # min pulse low: X below this x VDD after the evaluate
PULSE_RAIL_HIGH = float(_PRE["dyn_high_frac"])   # and the dynamic node above this x VDD
D_FRAC = float(_IND["d_frac"])              # offset d = max(D_FRAC x |value|, D_MIN_NS)
D_MIN_NS = float(_IND["d_min"]) * 1e9
DEFAULT_CELLS = tuple(_IND["cells"])
LEAD_NS = float(_IND["lead"]) * 1e9         # quiet time before the first edge of a run
MAX_STEP_PS = float(_IND["max_step"]) * 1e12   # largest internal time step of every transient
TAIL_NS = float(_IND["tail"]) * 1e9         # each transient runs this far past its last measured time

PASS, FAIL = "PASS", "FAIL"


class BadInput(Exception):
    """Bad input for the CLI (exit 2): unknown cell, missing Liberty, missing entry."""


class MeasError(Exception):
    """A measurement the decision needs did not come back, or the bench is invalid."""


# ---------------------------------------------------------------------------
# judges (pure; the fast tests drive them with synthetic values)

def offset(value_ns: float) -> float:
    """d (ns) of an entry of value `value_ns`: max(0.25 x |value|, 0.025 ns)."""
    return max(D_FRAC * abs(value_ns), D_MIN_NS)


def below_low(v, vdd) -> bool:
    """An output that must stay low: v < 0.10 VDD."""
    return v < LOW_FRAC * vdd


def reached_high(v, vdd) -> bool:
    """An output that must evaluate (or a rail that must precharge): v >= 0.90 VDD."""
    return v >= HIGH_FRAC * vdd


def within_pushout(delay, dref) -> bool:
    """delay <= 1.10 x the settled delay dref (dref > 0)."""
    return delay <= (1 + PUSHOUT) * dref


def _need(m, *keys):
    out = []
    for k in keys:
        if m.get(k) is None:
            raise MeasError(f"measurement {k} missing")
        out.append(m[k])
    return out if len(out) > 1 else out[0]


def _dref(m, vdd):
    """The settled reference delay; the reference run must have evaluated."""
    lvl, d = _need(m, "ref_level", "ref_delay")
    if not reached_high(lvl, vdd) or not d > 0:
        raise MeasError(f"reference run invalid (level {lvl:.4g} V, delay {d:.4g} s)")
    return d


def judge(kind: str, m: dict, vdd: float) -> bool:
    """Pass (True) or fail (False) of one run of an entry of `kind` from its
    measurements m (volts, seconds); MeasError when a value the decision
    needs is missing or the bench is invalid."""
    if kind == "dom_setup_rising":          # X must stay low
        return below_low(_need(m, "peak"), vdd)
    if kind == "dom_hold_rising":           # X must evaluate in time (CLK -> X)
        if not reached_high(_need(m, "level"), vdd):
            return False
        dref = _dref(m, vdd)
        return within_pushout(_need(m, "delay"), dref)
    if kind == "dom_setup_falling":         # X must evaluate in time (data -> X)
        if not reached_high(_need(m, "peak"), vdd):
            return False
        dref = _dref(m, vdd)
        return within_pushout(_need(m, "delay"), dref)
    if kind == "pulse_high":
        return reached_high(_need(m, "peak"), vdd)
    if kind == "pulse_low":
        xp, rp = _need(m, "pre_out", "pre_rail")
        if not (reached_high(xp, vdd) and below_low(rp, vdd)):
            raise MeasError(f"bench invalid: the first evaluate did not discharge the node "
                            f"(X {xp:.4g} V, node {rp:.4g} V)")
        xe, re_ = _need(m, "out_end", "rail_end")
        return xe < PULSE_OUT_LOW * vdd and re_ > PULSE_RAIL_HIGH * vdd
    if kind == "dcvs_setup_rising":
        if not below_low(_need(m, "other_peak"), vdd):
            return False
        if not reached_high(_need(m, "level"), vdd):
            return False
        dref = _dref(m, vdd)
        return within_pushout(_need(m, "delay"), dref)
    if kind == "dcvs_hold_falling":
        old, other = _need(m, "old_at_fall", "other_peak")
        return reached_high(old, vdd) and below_low(other, vdd)
    raise ValueError(f"unknown entry kind {kind}")


def verdict(rows, cells, libs):
    """Gate: (ok, problems).  ok only with rows, at least one row for every
    cell x Liberty file given, both runs (+d: PASS, -d: FAIL) of every entry,
    and every run ran and got what it expected."""
    problems = []
    if not rows:
        problems.append("no rows at all")
    for c in cells:
        for lib in libs:
            if not any(r.get("cell") == c and r.get("lib") == str(lib) for r in rows):
                problems.append(f"{c} in {Path(lib).name}: no rows")
    runs = {}
    for r in rows:
        key = (r.get("cell"), r.get("lib"), r.get("entry"))
        runs.setdefault(key, set()).add(r.get("expected"))
        where = f"{r.get('cell')} {r.get('corner')} {r.get('entry')} tau {r.get('tau')}"
        if r.get("got") not in (PASS, FAIL):
            problems.append(f"{where}: did not run or was not measured: {r.get('note') or 'no result'}")
        elif r.get("got") != r.get("expected"):
            problems.append(f"{where}: expected {r.get('expected')}, got {r.get('got')}"
                            f" (value {r.get('value')})")
    for key, exp in runs.items():
        if exp != {PASS, FAIL}:
            problems.append(f"{key[0]} {Path(str(key[1])).name} {key[2]}: runs expected "
                            f"{sorted(map(str, exp))}, not one PASS and one FAIL")
    return len(problems) == 0, problems


# ---------------------------------------------------------------------------
# Liberty side

def corner_of(lib_path: Path, tree: dict) -> str:
    """The bench.yaml corner of a Liberty file (its name), checked against its
    nominal voltage and temperature."""
    hits = [k for k, c in bench()["corners"].items()
            if c.get("liberty") and Path(lib_path).name.endswith(f"__{c['liberty']}.lib")]
    if len(hits) != 1:
        raise BadInput(f"{lib_path}: no corner of bench.yaml in the file name")
    k = hits[0]
    cfg = bench()["corners"][k]
    a = tree["groups"][0]["attrs"] if tree["groups"] else {}
    try:
        v, t = float(a["nom_voltage"]), float(a["nom_temperature"])
    except (KeyError, ValueError):
        raise BadInput(f"{lib_path}: no nom_voltage / nom_temperature") from None
    if abs(v - float(cfg["vdd"])) > 1e-6 or abs(t - float(cfg["temp"])) > 1e-6:
        raise BadInput(f"{lib_path}: nom {v} V {t} C is not corner {k} ({cfg['vdd']} V {cfg['temp']} C)")
    return k


def cell_group(tree: dict, full: str):
    for cg in (tree["groups"][0]["groups"] if tree["groups"] else []):
        if cg["name"] == "cell" and cg["args"].strip('"') == full:
            return cg
    return None


def measured_on(text: str, full: str, lib_path) -> str:
    """The data input named by the Liberty comment 'constraints measured on
    X, the slowest data input' in the cell's group."""
    i = text.find(f'cell ("{full}")')
    j = text.find("cell (", i + 1)
    block = text[i:j if j > 0 else len(text)]
    names = set(re.findall(r"constraints measured on (\w+), the slowest data input", block))
    if len(names) != 1:
        raise BadInput(f"{lib_path}: {full}: {'no' if not names else 'several'} "
                       f"'constraints measured on ...' comment(s)")
    return names.pop()


def table_point(cg: dict, pin: str, typ: str, edge: str, lib_path):
    """(value ns, index_1[0] ns, index_2[0] ns or None) of table `edge`_constraint of
    timing_type `typ` of `pin` (related CLK) at point (0, 0)."""
    full = cg["args"].strip('"')
    for pg in cg["groups"]:
        if pg["name"] != "pin" or pg["args"].strip('"') != pin:
            continue
        for tg in pg["groups"]:
            a = tg["attrs"]
            if tg["name"] != "timing" or a.get("timing_type") != typ or a.get("related_pin") != "CLK":
                continue
            for t in tg["groups"]:
                if t["name"] == f"{edge}_constraint":
                    i1 = nums(t["attrs"]["index_1"][0]) if "index_1" in t["attrs"] else []
                    i2 = nums(t["attrs"]["index_2"][0]) if "index_2" in t["attrs"] else None
                    v = nums(t["attrs"]["values"][0]) if "values" in t["attrs"] else []
                    if not i1 or not v:
                        raise BadInput(f"{lib_path}: {full} pin {pin} {typ} {edge}_constraint: no table")
                    return v[0], i1[0], (i2[0] if i2 else None)
    raise BadInput(f"{lib_path}: {full} pin {pin}: no {typ} {edge}_constraint related to CLK")


def output_rail(cell: str) -> str:
    """The dynamic node driving X: gate net of the nfet whose drain is X."""
    for name, model, d, g, s, b, w, l in C.CELLS[cell]["devices"]:
        if d == "X" and model.startswith("nfet") and s == "VGND":
            return g
    raise BadInput(f"{cell}: no output inverter found for X")


def dcvs_vectors(cell: str, pin: str):
    """(v0, v1, o) over the true inputs: the first vector (binary order) in
    which `pin` 0 -> 1 changes the outputs, and the output that is 1 with pin = 1."""
    ins = ci.true_inputs(cell)
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v0 = dict(zip(ins, bits))
        if v0[pin]:
            continue
        v1 = dict(v0, **{pin: 1})
        s0, s1 = ci.spec(cell, v0), ci.spec(cell, v1)
        if s0 != s1:
            return v0, v1, next(o for o in ("X", "X_N") if s1[o] == 1)
    raise BadInput(f"{cell}: no vector sensitises {pin}")


def entries(cell: str, cg: dict, text: str, lib_path):
    """[(entry name, kind, pin, timing_type, edge, value ns, data slew ns, clk slew ns,
    held input)]: the entries checked, with the table point (0, 0) and its slews;
    held input: the domino input the constraints were measured on (None for DCVS)."""
    kind = ci.kind(cell)
    name = cg["args"].strip('"')
    out = []
    held = None
    if kind == "domino":
        p = held = measured_on(text, name, lib_path)
        if p not in ci.inputs(cell):
            raise BadInput(f"{lib_path}: {name}: constraints measured on {p}, not a data input")
        for typ, edge, k in (("setup_rising", "fall", "dom_setup_rising"),
                             ("hold_rising", "fall", "dom_hold_rising"),
                             ("setup_falling", "rise", "dom_setup_falling")):
            v, s1, s2 = table_point(cg, p, typ, edge, lib_path)
            out.append((f"{p} {typ} {edge}", k, p, typ, edge, v, s1, s2, held))
    elif kind == "dcvs":
        base = ci.true_inputs(cell)[0]
        for p in (base, base + "_N"):
            for typ, k in (("setup_rising", "dcvs_setup_rising"), ("hold_falling", "dcvs_hold_falling")):
                for edge in ("rise", "fall"):
                    v, s1, s2 = table_point(cg, p, typ, edge, lib_path)
                    out.append((f"{p} {typ} {edge}", k, p, typ, edge, v, s1, s2, held))
    else:
        raise BadInput(f"{cell}: not a clocked cell (kind {kind})")
    for edge, k in (("rise", "pulse_high"), ("fall", "pulse_low")):
        v, s1, _ = table_point(cg, "CLK", "min_pulse_width", edge, lib_path)
        out.append((f"CLK min_pulse_width {edge}", k, "CLK", "min_pulse_width", edge, v, s1, s1, held))
    return out


# ---------------------------------------------------------------------------
# stimulus and decks (times in ns inside, written with an 'n' suffix)

def full(slew_ns):
    """0-100 % time of a linear ramp of 20-80 % time slew."""
    return slew_ns / 0.6


def wave(init, edges, vdd):
    """PWL points [(t ns, V)] from level init (0/1) and edges [(t50, level,
    slew)], each a linear ramp centred on t50.  Edges fold in time order: a
    rising edge takes the larger of the wave so far and its ramp, a falling
    one the smaller, so a pulse narrower than its ramps is a runt (the two
    ramps meet below the rail) instead of a malformed PWL."""
    ramps = []
    lv = init
    for t50, new, s in sorted(edges):
        if new == lv:
            continue
        h = full(s) / 2
        ramps.append((t50 - h, t50 + h, new))
        lv = new

    def r(k, t):
        a, b, new = ramps[k]
        x = min(1.0, max(0.0, (t - a) / (b - a)))
        return x if new else 1.0 - x

    def v(t):
        y = float(init)
        for k, (_, _, new) in enumerate(ramps):
            y = max(y, r(k, t)) if new else min(y, r(k, t))
        return y

    ts = {0.0}
    for a, b, _ in ramps:
        ts |= {a, b}
    for (a1, b1, n1), (a2, b2, n2) in itertools.combinations(ramps, 2):
        # the two ramps' straight parts meet where their fractions are equal
        s1 = (1 if n1 else -1) / (b1 - a1)
        s2 = (1 if n2 else -1) / (b2 - a2)
        c1 = (0 if n1 else 1) - s1 * a1
        c2 = (0 if n2 else 1) - s2 * a2
        if s1 != s2:
            tm = (c2 - c1) / (s1 - s2)
            if max(a1, a2) < tm < min(b1, b2):
                ts.add(tm)
    pts = [(t, v(t) * vdd) for t in sorted(x for x in ts if x >= 0)]
    clean = []
    for t, y in pts:
        if clean and t - clean[-1][0] < 1e-6:     # closer than 1 fs: one corner
            continue
        clean.append((t, y))
    return clean


def pwl(name, node, pts):
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in pts) + ")"


class Bench:
    """One deck: instances of the extracted cell, each with its own sources and loads."""

    def __init__(self, cell, rec, corner, title):
        self.cell, self.rec, self.corner = cell, rec, corner
        cfg = bench()["corners"][corner]
        self.vdd, self.temp, self.lib = float(cfg["vdd"]), float(cfg["temp"]), cfg["lib"]
        self.load = float(bench()["liberty"]["loads"][0])
        self.title = title
        self.lines = []
        self.meas = []          # (instance tag, key, meas name)
        self.tstop = 0.0

    def inst(self, tag, pins: dict, clk):
        """pins: {data pin: PWL points or level 0/1}; clk: PWL points.  Node of
        port p: {tag}_{p}; probe ports P_x: {tag}_p_{x}."""
        conn = []
        for p in self.rec["ports"]:
            if p in ("VPWR", "VPB"):
                conn.append("vdd")
            elif p in ("VGND", "VNB"):
                conn.append("0")
            elif p.startswith("P_"):
                conn.append(f"{tag}_p_{p[2:].lower()}")
            elif p == "VBK":
                raise BadInput(f"{self.cell}: keeper bias pin VBK: not supported by this check")
            else:
                conn.append(f"{tag}_{p.lower()}")
        for p, w in pins.items():
            node = f"{tag}_{p.lower()}"
            if isinstance(w, list):
                self.lines.append(pwl(f"{tag}_{p}", node, w))
            else:
                self.lines.append(f"V{tag}_{p} {node} 0 DC {w * self.vdd:.6g}")
        self.lines.append(pwl(f"{tag}_CLK", f"{tag}_clk", clk))
        for o in ci.outputs(self.cell):
            self.lines.append(f"C{tag}_{o} {tag}_{o.lower()} 0 {self.load:.6g}")
        driven = set(p.lower() for p in pins) | {"clk"} | {o.lower() for o in ci.outputs(self.cell)}
        for p in self.rec["ports"]:
            if p not in ("VPWR", "VPB", "VGND", "VNB") and not p.startswith("P_") and p.lower() not in driven:
                raise BadInput(f"{self.cell}: port {p} of {tag} not driven")
        self.lines.append(f"X{tag} " + " ".join(conn) + f" {self.rec['full']}")

    def m(self, tag, key, stmt):
        name = f"{tag}_{key}".lower()
        self.meas.append((tag, key, name))
        self.lines.append(f".meas tran {name} {stmt}")

    def text(self):
        cfg = [f"* fustr.char.indep: {self.title}",
               f"* netlist sha256 {hashlib.sha256(Path(self.rec['netlist']).read_bytes()).hexdigest()}",
               f".lib {pdk(bench()['models'])} {self.lib}",
               f".temp {self.temp:g}",
               f".include {self.rec['netlist']}",
               f"Vdd vdd 0 DC {self.vdd:.6g}"]
        return "\n".join(cfg + self.lines + [
            # past the last measured time: a FIND AT= the stop time itself can fall out of the run
            f".tran 1p {self.tstop + TAIL_NS:.6f}n 0 {MAX_STEP_PS:g}p", ".end", ""])


def n(t):
    return f"{t:.6f}n"


def build(cell, rec, corner, ent, taus):
    """Bench of one entry: instances 'p' (tau = taus[0]) and 'm' (taus[1]) and,
    when the criterion needs one, 'r' (the settled reference)."""
    name, kind, pin, typ, edge, value, sd, sc, held = ent
    # the title names the stimulus, not the entry: two entries with the same
    # stimulus and taus (a DCVS rail and its complement's other edge) share one run
    B = Bench(cell, rec, corner, f"{cell} {corner} {kind} taus {taus[0]:.6f} {taus[1]:.6f} "
                                 f"slews {sd} {sc}")
    if held:
        B.title += f" held {held}"
    vdd, win = B.vdd, float(bench()["liberty"]["constraint_window"]) * 1e9
    rd, rc = full(sd), full(sc)
    ins = ci.inputs(cell)
    half = vdd / 2
    tags = ("p", "m")
    big = max(abs(t) for t in taus)

    if kind in ("dom_setup_rising", "dom_hold_rising"):
        tc = LEAD_NS + rd + rc + big
        end = tc + rc / 2 + win
        B.tstop = end + max(0.0, max(taus) + rd)
        clk = wave(0, [(tc, 1, sc)], vdd)
        for tag, tau in zip(tags, taus):
            td = tc - tau if kind == "dom_setup_rising" else tc + tau
            pins = {q: (wave(1, [(td, 0, sd)], vdd) if q == pin else 0) for q in ins}
            B.inst(tag, pins, clk)
            if kind == "dom_setup_rising":
                B.m(tag, "peak", f"MAX v({tag}_x) FROM={n(tc - rc / 2)} TO={n(end)}")
            else:
                B.m(tag, "level", f"FIND v({tag}_x) AT={n(end)}")
                B.m(tag, "tx", f"WHEN v({tag}_x)={half:.6g} RISE=1 FROM={n(tc - rc / 2)}")
        if kind == "dom_hold_rising":
            B.inst("r", {q: int(q == pin) for q in ins}, clk)
            B.m("r", "level", f"FIND v(r_x) AT={n(end)}")
            B.m("r", "tx", f"WHEN v(r_x)={half:.6g} RISE=1 FROM={n(tc - rc / 2)}")
        return B, {"tc": tc}

    if kind == "dom_setup_falling":
        ton = LEAD_NS + rc / 2
        tf = ton + rc + rd + 0.5 + max(0.0, max(taus))
        end = tf + rc / 2 + win
        B.tstop = end
        clk = wave(0, [(ton, 1, sc), (tf, 0, sc)], vdd)
        tds = {}
        for tag, tau in zip(tags, taus):
            td = tf - tau
            tds[tag] = td
            B.inst(tag, {q: (wave(0, [(td, 1, sd)], vdd) if q == pin else 0) for q in ins}, clk)
            B.m(tag, "peak", f"MAX v({tag}_x) FROM={n(td - rd / 2)} TO={n(end)}")
            B.m(tag, "tx", f"WHEN v({tag}_x)={half:.6g} RISE=1 FROM={n(td - rd / 2)}")
        tdr = ton + rc / 2 + rd / 2 + 0.5
        tds["r"] = tdr
        B.inst("r", {q: (wave(0, [(tdr, 1, sd)], vdd) if q == pin else 0) for q in ins},
               wave(0, [(ton, 1, sc)], vdd))
        B.m("r", "level", f"MAX v(r_x) FROM={n(tdr - rd / 2)} TO={n(end)}")
        B.m("r", "tx", f"WHEN v(r_x)={half:.6g} RISE=1 FROM={n(tdr - rd / 2)}")
        return B, {"td": tds}

    if kind in ("pulse_high", "pulse_low"):
        if ci.kind(cell) == "domino":
            v_eval = {q: int(q == held) for q in ins}
        else:
            v_eval = ci.pin_levels(cell, dcvs_eval_vector(cell))
        if kind == "pulse_high":
            t1 = LEAD_NS + rc / 2
            ends = {}
            for tag, w in zip(tags, taus):
                ends[tag] = t1 + w + rc / 2 + win
                B.inst(tag, dict(v_eval), wave(0, [(t1, 1, sc), (t1 + w, 0, sc)], vdd))
                B.m(tag, "peak", f"MAX v({tag}_x) FROM=0n TO={n(ends[tag])}")
            B.tstop = max(ends.values())
            return B, {}
        low = ci.pin_levels(cell, {p: 0 for p in ci.true_inputs(cell)})
        if ci.kind(cell) == "dcvs" and ci.spec(cell, {p: 0 for p in ci.true_inputs(cell)})["X"] != 0:
            raise BadInput(f"{cell}: X is not 0 with all inputs low")
        rail = output_rail(cell)
        if f"P_{rail}" not in rec["ports"]:
            raise BadInput(f"{cell}: extracted netlist has no probe port P_{rail}")
        ss = sd      # the data switch: the table's slew (index 0)
        t0 = LEAD_NS + rc / 2
        t_sw = t0 + rc / 2 + win
        tf = t_sw + full(ss) / 2 + 0.5
        ends = {}
        for tag, w in zip(tags, taus):
            pins = {}
            for q in ins:
                if v_eval[q] != low[q]:
                    pins[q] = wave(v_eval[q], [(t_sw, low[q], ss)], vdd)
                else:
                    pins[q] = v_eval[q]
            ends[tag] = tf + w + rc / 2 + win
            B.inst(tag, pins, wave(0, [(t0, 1, sc), (tf, 0, sc), (tf + w, 1, sc)], vdd))
            pre = t_sw - full(ss) / 2
            B.m(tag, "pre_out", f"FIND v({tag}_x) AT={n(pre)}")
            B.m(tag, "pre_rail", f"FIND v({tag}_p_{rail.lower()}) AT={n(pre)}")
            B.m(tag, "out_end", f"FIND v({tag}_x) AT={n(ends[tag])}")
            B.m(tag, "rail_end", f"FIND v({tag}_p_{rail.lower()}) AT={n(ends[tag])}")
        B.tstop = max(ends.values())
        return B, {}

    # DCVS input pair
    base = pin[:-2] if pin.endswith("_N") else pin
    v0, v1, o = dcvs_vectors(cell, base)
    rising_true = (edge == "rise") != pin.endswith("_N")     # the true rail rises
    before, after = (v0, v1) if rising_true else (v1, v0)
    s_b, s_a = ci.spec(cell, before), ci.spec(cell, after)
    out_new = next(x for x in ("X", "X_N") if s_a[x] == 1)
    out_old = next(x for x in ("X", "X_N") if s_b[x] == 1)
    if out_new == out_old:
        raise BadInput(f"{cell}: vectors {before} -> {after} do not change the outputs")
    lb, la = ci.pin_levels(cell, before), ci.pin_levels(cell, after)
    B.title += f" {before} -> {after}"

    def pins_at(td):
        return {q: (wave(lb[q], [(td, la[q], sd)], vdd) if lb[q] != la[q] else lb[q]) for q in ins}

    if kind == "dcvs_setup_rising":
        tc = LEAD_NS + rd + rc + big
        end = tc + rc / 2 + win
        B.tstop = end
        clk = wave(0, [(tc, 1, sc)], vdd)
        for tag, tau in zip(tags, taus):
            B.inst(tag, pins_at(tc - tau), clk)
            B.m(tag, "level", f"FIND v({tag}_{out_new.lower()}) AT={n(end)}")
            B.m(tag, "tx", f"WHEN v({tag}_{out_new.lower()})={half:.6g} RISE=1 FROM={n(tc - rc / 2)}")
            B.m(tag, "other_peak", f"MAX v({tag}_{out_old.lower()}) FROM={n(tc - rc / 2)} TO={n(end)}")
        B.inst("r", dict(la), clk)
        B.m("r", "level", f"FIND v(r_{out_new.lower()}) AT={n(end)}")
        B.m("r", "tx", f"WHEN v(r_{out_new.lower()})={half:.6g} RISE=1 FROM={n(tc - rc / 2)}")
        return B, {"tc": tc, "out": out_new}

    if kind == "dcvs_hold_falling":
        tc = LEAD_NS + rc / 2
        tf = tc + rc + win
        end = max(tf + rc / 2, tf + max(taus) + rd / 2) + win
        B.tstop = end
        clk = wave(0, [(tc, 1, sc), (tf, 0, sc)], vdd)
        for tag, tau in zip(tags, taus):
            B.inst(tag, pins_at(tf + tau), clk)
            B.m(tag, "old_at_fall", f"FIND v({tag}_{out_old.lower()}) AT={n(tf)}")
            B.m(tag, "other_peak", f"MAX v({tag}_{out_new.lower()}) FROM={n(tc - rc / 2)} TO={n(end)}")
        return B, {"tf": tf}
    raise ValueError(kind)


def dcvs_eval_vector(cell):
    """The first vector (binary order over the true inputs) with X = 1."""
    ins = ci.true_inputs(cell)
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, bits))
        if ci.spec(cell, v)["X"] == 1:
            return v
    raise BadInput(f"{cell}: no vector with X = 1")


def measurements(B, raw: dict, info: dict):
    """Per instance tag: the judge's keys (s, V) from the .meas values."""
    out = {}
    for tag, key, name in B.meas:
        out.setdefault(tag, {})[key] = raw.get(name)
    res = {}
    for tag in ("p", "m"):
        m = dict(out.get(tag, {}))
        if "tx" in m:
            tx = m.pop("tx")
            t_ref = info["td"][tag] if "td" in info else info["tc"]
            m["delay"] = None if tx is None else tx - t_ref * 1e-9
        if "r" in out:
            r = out["r"]
            t_ref = info["td"]["r"] if "td" in info else info["tc"]
            m["ref_level"] = r.get("level")
            m["ref_delay"] = None if r.get("tx") is None else r["tx"] - t_ref * 1e-9
        res[tag] = m
    return res


# ---------------------------------------------------------------------------
# running

MEAS_RE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def log_problems(log: str) -> list:
    """Lines of an ngspice log that make the run fail (errors other than a
    failed .meas, which is read as a missing value)."""
    bad = []
    for ln in log.splitlines():
        s = ln.strip()
        if s.startswith("Error") and not s.startswith("Error: measure"):
            bad.append(s)
        elif "simulation interrupted" in s.lower() or "timestep too small" in s.lower() \
                or "aborted" in s.lower():
            bad.append(s)
    return bad


def run_deck(wd: str, text: str):
    """ngspice -b on `text` in folder wd (one thread).  Returns (meas {name:
    value}, error or None, seconds)."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text(pdk("sky130A/libs.tech/ngspice/spinit").read_text()
                                   + "\nset num_threads=1\n")
    (wd / "deck.cir").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=wd, env=env, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        return {}, "ngspice not on PATH", 0.0
    log = p.stdout
    (wd / "deck.log").write_text(log)
    meas = {}
    for ln in log.splitlines():
        mm = MEAS_RE.match(ln.strip())
        if mm:
            try:
                meas[mm.group(1).lower()] = float(mm.group(2))
            except ValueError:
                pass
    bad = log_problems(log)
    if p.returncode != 0 or bad:
        return meas, f"ngspice rc {p.returncode}: {'; '.join(bad[:3]) or 'no error line'} (see {wd / 'deck.log'})", \
            time.time() - t0
    return meas, None, time.time() - t0


def slug(s):
    return re.sub(r"[^A-Za-z0-9]+", "_", s).strip("_")


def plan(row, libs, cells, work: Path, only=None):
    """[(job)] for every cell x Liberty x entry: each job is one deck.
    only: entry names to keep (None: all)."""
    from .extract import extract
    jobs = []
    recs = {}
    for lib in libs:
        lib = Path(lib)
        if not lib.exists():
            raise BadInput(f"{lib}: no such Liberty file")
        text = lib.read_text()
        try:
            tree = parse(text)
        except ValueError as e:
            raise BadInput(f"{lib}: {e}") from None
        corner = corner_of(lib, tree)
        for cell in cells:
            cg = cell_group(tree, row.full(cell))
            if cg is None:
                raise BadInput(f"{lib}: no cell {row.full(cell)}")
            if "VBK" in C.CELLS[cell]["pins"]:
                raise BadInput(f"{cell}: keeper bias pin VBK: not supported by this check")
            ents = entries(cell, cg, text, lib)
            if cell not in recs:
                recs[cell] = extract(row, cell)
            for ent in ents:
                if only and ent[0] not in only:
                    continue
                v = ent[5]
                d = offset(v)
                taus = (v + d, v - d)
                B, info = build(cell, recs[cell], corner, ent, taus)
                wd = work / lib.stem / cell / slug(ent[0])
                jobs.append({"cell": cell, "corner": corner, "lib": str(lib), "entry": ent[0], "kind": ent[1],
                             "value": v, "d": d, "taus": taus, "slews": (ent[6], ent[7]),
                             "vdd": B.vdd, "deck": B.text(), "wd": str(wd), "B": B, "info": info,
                             "measured_on": ent[8]})
    return jobs


def rows_of(job, meas, err):
    """Two rows (tau + d expected PASS, tau - d expected FAIL) of a job."""
    out = []
    ms = measurements(job["B"], meas, job["info"])
    for tag, tau, exp in (("p", job["taus"][0], PASS), ("m", job["taus"][1], FAIL)):
        r = {k: job[k] for k in ("cell", "corner", "lib", "entry", "value", "d")}
        r.update(tau=tau, expected=exp, got=None, ok=False, note="", meas=ms[tag])
        if err:
            r["note"] = err
        else:
            try:
                r["got"] = PASS if judge(job["kind"], ms[tag], job["vdd"]) else FAIL
            except MeasError as e:
                r["note"] = str(e)
        r["ok"] = r["got"] == exp
        out.append(r)
    return out


def check(row, libs, cells, work: Path, workers=None, only=None, log=print):
    """Rows of every entry of every cell in every Liberty file."""
    jobs = plan(row, libs, cells, work, only)
    workers = workers or len(os.sched_getaffinity(0))
    uniq = {}
    for j in jobs:
        uniq.setdefault(hashlib.sha256(j["deck"].encode()).hexdigest(), j)
    results = {}
    t0 = time.time()
    with ProcessPoolExecutor(workers) as ex:
        fut = {ex.submit(run_deck, j["wd"], j["deck"]): h for h, j in uniq.items()}
        for i, f in enumerate(as_completed(fut), 1):
            h = fut[f]
            try:
                results[h] = f.result()
            except Exception as e:          # a crash of the worker: a problem, never a pass
                results[h] = ({}, f"run crashed: {e}", 0.0)
            j = uniq[h]
            log(f"[indep] {i}/{len(uniq)} {j['cell']} {j['corner']} {j['entry']}: "
                f"{'ERROR ' + results[h][1] if results[h][1] else 'ran'} ({results[h][2]:.0f} s; "
                f"{time.time() - t0:.0f} s)", flush=True)
    rows = []
    for j in jobs:
        meas, err, _ = results[hashlib.sha256(j["deck"].encode()).hexdigest()]
        rows += rows_of(j, meas, err)
    return rows


def detail(r):
    m = r.get("meas") or {}
    bits = []
    for k in ("peak", "level", "other_peak", "old_at_fall", "out_end", "rail_end"):
        if m.get(k) is not None:
            bits.append(f"{k} {m[k]:.3f} V")
    if m.get("delay") is not None and m.get("ref_delay"):
        bits.append(f"delay {m['delay'] * 1e12:.1f} ps / ref {m['ref_delay'] * 1e12:.1f} ps")
    return ", ".join(bits) + (f"; {r['note']}" if r.get("note") else "")


def table(rows):
    L = ["| cell | corner | entry | value (ns) | tau (ns) | expected | got | ok | measured |",
         "|---|---|---|---:|---:|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['cell']} | {r['corner']} | {r['entry']} | {r['value']:.5f} | {r['tau']:.5f} | "
                 f"{r['expected']} | {r['got'] or '-'} | {'yes' if r['ok'] else 'NO'} | {detail(r)} |")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m fustr.char.indep", description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--row", default="hd272")
    ap.add_argument("--mag", default=None, help="directory of the row's .mag files")
    ap.add_argument("--lib", action="append", default=[], help="Liberty file (default: the row's three corners)")
    ap.add_argument("--work", default=None, help="run folder (default build/<row>/char/indep)")
    a = ap.parse_args(argv)
    try:
        try:
            row = Row.load(a.row, a.mag)
        except FileNotFoundError:
            raise BadInput(f"unknown row {a.row}") from None
        libs = [Path(x) for x in a.lib] or [
            row.views / "lib" / f"{row.prefix}__{bench()['corners'][k]['liberty']}.lib"
            for k in bench()["liberty_corners"]]
        for lib in libs:
            if not lib.exists():
                raise BadInput(f"{lib}: no such Liberty file")
        bad = [c for c in a.cells if c not in C.CELLS or not ci.clocked(c)]
        if bad:
            raise BadInput(f"unknown or unclocked cell(s): {', '.join(bad)}")
        cells = list(a.cells)
        if not cells:
            texts = [lib.read_text() for lib in libs]
            cells = [c for c in DEFAULT_CELLS if all(f'cell ("{row.full(c)}")' in t for t in texts)]
            if not cells:
                raise BadInput("none of the default cells is in the Liberty files")
        work = Path(a.work) if a.work else row.build / "indep"
        print(f"[indep] row {row.name}: {', '.join(cells)} in {len(libs)} Liberty file(s); "
              f"{len(os.sched_getaffinity(0))} workers", flush=True)
        rows = check(row, libs, cells, work)
    except BadInput as e:
        print(f"indep: {e}", file=sys.stderr)
        return 2
    ok, problems = verdict(rows, cells, [str(x) for x in libs])
    print(table(rows))
    for p in problems:
        print(f"PROBLEM: {p}")
    print(f"[indep] verdict: {'PASS' if ok else 'FAIL'} ({len(rows)} runs, {len(problems)} problems)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
