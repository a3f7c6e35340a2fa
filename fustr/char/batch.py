"""Many measurement points of one cell in one ngspice process, each its own
transient.

A Liberty job used to place every table point as its own instance of the cell
in one circuit and run one transient over all of them: every instance was
integrated at the time steps of every other one, and each instance carried
its own copy of the kit's binned model cards (about 0.7 MB a device), so a
clocked cell's deck needed up to 4 GB.  Here the circuit holds ONE instance
(tag "p") whose inputs, clock and loads are sources and capacitors; a
`.control` script sets them for each point with `alter` (the PWL vector of
each source, the value of each load capacitor), runs that point's transient
to its own stop time and writes its own raw file.  The model library is read
once per process (fustr.char.models).

Every point keeps the names its measurement code gave it (the instance tag
of `place`): `Bundle` maps `v(<tag>_X)`, `i(V<tag>_vdd)`, ... to the point's
own waveforms, so the measurement functions are the same as for a circuit
that holds every point.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from . import cellinfo as ci
from .row import bench
from .spice import Deck, bp_points, breakpoints, clean_pwl, fmt, ngspice, pwl_body, reached, spiceinit
from .stim import Wave, place

TAG = "p"          # the one instance of a batch circuit


@dataclass
class Point:
    tag: str
    waves: dict            # pin -> Wave, level (0/1) or volts
    load: float | None     # output load (F); None: no load (0 F)
    clk: Wave | None
    names: dict            # place()'s names for this tag
    kind: str              # cost-table kind (fustr.char.cost)
    stop: float | None = None


def names_of(corner, rec, cell, tag, waves, load, clk, vbk):
    """The node and source names `place` gives instance `tag` (not run)."""
    return place(Deck(corner, "names"), tag, rec, cell, waves, load=load, clk=clk,
                 driver=False, vbk=vbk, probes=True)


def pwl_points(w, vdd):
    """PWL points of a pin stimulus: a Wave, a logic level (int) or volts."""
    if isinstance(w, Wave):
        pts = w.pwl()
    else:
        pts = [(0.0, w * vdd if isinstance(w, int) else float(w))]
    return clean_pwl(pts)


def vec(pts):
    return f"[ {pwl_body(pts)} ]"


class Bundle:
    """The waveforms of every point of a batch under the points' own names;
    the measurement methods of spice.Waves, dispatched by vector name."""

    def __init__(self):
        self.map = {}          # lower-case name -> (Waves, name in that run)

    def add(self, named: dict, generic: dict, W):
        for k, v in named.items():
            g = generic[k]
            if k.startswith("i"):
                self.map[v.lower()] = (W, g)
            else:
                self.map[f"v({v})".lower()] = (W, f"v({g})")
                self.map[v.lower()] = (W, f"v({g})")

    def _r(self, name):
        try:
            return self.map[name.lower()]
        except KeyError:
            raise KeyError(f"no vector {name} in this batch") from None

    def __getitem__(self, name):
        W, g = self._r(name)
        return W[g]

    def at(self, name, t):
        W, g = self._r(name)
        return W.at(g, t)

    def cross(self, name, level, t0, t1=None, rise=None):
        W, g = self._r(name)
        return W.cross(g, level, t0, t1, rise)

    def extreme(self, name, t0, t1, fn=max):
        W, g = self._r(name)
        return W.extreme(g, t0, t1, fn)

    def integ(self, name, t0, t1):
        W, g = self._r(name)
        return W.integ(g, t0, t1)

    def tend(self, name):
        W, _ = self._r(name)
        return W.t[-1]


def run(wd: Path, tag: str, corner: str, rec: dict, cell: str, points: list[Point], vbk,
        options=None, max_step=None, timeout=3600, refine=True):
    """Run `points` (one kind of cost each run; see Point.kind): a first pass
    at bench.yaml tran_max_step, then a second in which every point gets a
    time point wherever its first pass saw a saved node move more than
    refine_frac x VDD in one step (bench.yaml; the breakpoints of an otherwise
    unconnected PWL source), so the edges are resolved and the quiet stretches
    are not.  Returns (Bundle of the second pass, [cost of each pass])."""
    cfg = bench()
    if not refine:
        B, res = _run(wd, tag, corner, rec, cell, points, vbk, options, max_step, timeout, None)
        return B, [res]
    _, r1 = _run(wd, tag + "_c", corner, rec, cell, points, vbk, options, max_step, timeout, None)
    vdd = float(cfg["corners"][corner]["vdd"])
    frac = cfg["refine_frac"]
    bps = []
    for k, p in enumerate(points):
        W = r1[str(k)]
        names = [n for n in W.cols if n.startswith("v(")]
        bps.append(breakpoints(W, names, vdd, p.stop, frac))
    B2, r2 = _run(wd, tag, corner, rec, cell, points, vbk, options, max_step, timeout, bps)
    return B2, [r1, r2]


def _run(wd, tag, corner, rec, cell, points, vbk, options, max_step, timeout, bps):
    cfg = bench()
    if not points:
        raise ValueError(f"{tag}: no points")
    if any(p.stop is None for p in points):
        raise ValueError(f"{tag}: a point without a stop time")
    deck = Deck(corner, f"{cell} {tag}", options=options)
    vdd = deck.vdd
    clocked = ci.clocked(cell)
    ins = ci.inputs(cell)
    generic = place(deck, TAG, rec, cell, {p: Wave(0, vdd) for p in ins}, load=None,
                    clk=Wave(0, vdd) if clocked else None, driver=False, vbk=vbk, probes=True)
    outs = [o for o in ci.outputs(cell) if o in generic]
    for o in outs:
        deck.add(f"C{TAG}_{o} {generic[o]} 0 0")
    if bps is not None:
        # time points wanted by the second pass: corners of a PWL source that
        # drives nothing but its own node
        deck.add(f"V{TAG}_bp {TAG}_bp 0 PWL(0 0)")
    ms = cfg["tran_max_step"] if max_step is None else max_step
    ctl = []
    for k, p in enumerate(points):
        if set(p.waves) - set(ins):
            raise ValueError(f"{tag}: point {p.tag} drives {sorted(set(p.waves) - set(ins))}, not inputs")
        for pin in ins:
            w = p.waves.get(pin, 0)
            ctl.append(f"alter @v{TAG}_{pin}[pwl] = {vec(pwl_points(w, vdd))}".lower())
        if clocked:
            ctl.append(f"alter @v{TAG}_clk[pwl] = {vec(pwl_points(p.clk if p.clk is not None else 0, vdd))}")
        for o in outs:
            ctl.append(f"alter c{TAG}_{o} = {fmt(p.load or 0.0)}".lower())
        if bps is not None:
            ctl.append(f"alter @v{TAG}_bp[pwl] = {vec(bp_points(bps[k]))}")   # as spice.bp_source
        ctl += [f"tran {fmt(cfg['tran_step'])} {p.stop:.10g} 0 {ms:.3g}",
                f"write {tag}_{k}.raw all", "rusage trantime", "destroy all"]
    ctl.append("rusage netloadtime netparsetime")
    ctl.append("quit")
    wd.mkdir(parents=True, exist_ok=True)
    spiceinit(wd)
    cir = wd / f"{tag}.cir"
    cir.write_text(deck.text(ctl))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    res = ngspice(cir.name, wd, env, timeout, deck.ndev, 1, tag, [str(k) for k in range(len(points))])
    B = Bundle()
    for k, p in enumerate(points):
        reached(res[str(k)], p.stop, f"{tag} point {p.tag}")
        B.add(p.names, generic, res[str(k)])
    return B, res


def run_reference(wd: Path, tag: str, corner: str, rec: dict, cell: str, points: list[Point], vbk,
                  max_step: float, timeout=3600):
    """The reference for the batch path: each point alone in a circuit of its
    own (the stimulus written into the netlist, no `alter`, no load capacitor
    where the point has none), its own ngspice process, one pass at max_step
    (bench.yaml reference_max_step).  Returns (Bundle, [ngspice results])."""
    cfg = bench()
    B, out = Bundle(), []
    for k, p in enumerate(points):
        deck = Deck(corner, f"{cell} {tag} reference {p.tag}")
        n = place(deck, p.tag, rec, cell, p.waves, load=p.load, clk=p.clk, driver=False, vbk=vbk, probes=True)
        res = deck.run(Path(wd), f"{tag}_{k}",
                       [("tran", f"tran {fmt(cfg['tran_step'])} {p.stop:.10g} 0 {max_step:.3g}")], timeout=timeout)
        reached(res["tran"], p.stop, f"{tag} point {p.tag}")
        B.add(n, n, res["tran"])
        out.append(res)
    return B, out
