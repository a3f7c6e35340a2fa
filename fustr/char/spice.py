"""ngspice decks, runs and waveforms (plain Python, binary raw files).

A Deck is one circuit: the kit's model library is loaded once (`.lib` of the
combined sky130 file at the corner), every bench instance is an independent
sub-circuit with its own supplies, and one `tran` (plus optional `dc`
sweeps) runs them all.  Results come back through a binary .raw file written
by `write` with only the saved vectors.
"""
from __future__ import annotations

import bisect
import copy
import os
import subprocess
import time
from array import array
from pathlib import Path

from . import models
from .row import bench, pdk


class SimError(RuntimeError):
    pass


def fmt(x: float) -> str:
    return f"{x:.6g}"


def clean_pwl(pts):
    """PWL corners with strictly increasing times: a corner at or before the
    one before it moves to 1 fs after it."""
    clean = []
    for t, val in pts:
        if clean and t <= clean[-1][0]:
            t = clean[-1][0] + 1e-15
        clean.append((t, val))
    return clean


def pwl_body(pts) -> str:
    """'t v t v ...': times in full precision (a nudged corner, +1 fs, must
    stay after the one before), values as fmt."""
    return " ".join(f"{t:.15g} {fmt(v)}" for t, v in pts)


class Deck:
    def __init__(self, corner: str, title: str, kit=False, options=None, full_models=False):
        self.corner = corner
        self.full_models = full_models      # the kit's whole .lib section (fustr.char.models)
        self.options = bench().get("spice_options", "") if options is None else options
        self.cfg = bench()["corners"][corner]
        self.vdd = float(self.cfg["vdd"])
        self.title = title
        self.includes: list[str] = []
        self.lines: list[str] = []
        self.saves: list[str] = []
        self.control: list[str] = []
        self.kit = kit
        self._n = 0
        self.ndev = 0          # device instances (for the memory gate, fustr.char.gate)

    def uid(self, tag="n"):
        self._n += 1
        return f"{tag}{self._n}"

    def include(self, path):
        p = str(path)
        if p not in self.includes:
            self.includes.append(p)

    def add(self, line: str):
        self.lines.append(line)

    def v(self, name, p, n, spec):
        self.add(f"V{name} {p} {n} {spec}")
        return f"V{name}"

    def dc(self, name, node, val):
        return self.v(name, node, 0, f"DC {fmt(val)}")

    def pwl(self, name, node, pts):
        """pts: [(t, v), ...] with t increasing (clean_pwl)."""
        return self.v(name, node, 0, f"PWL({pwl_body(clean_pwl(pts))})")

    def cap(self, node, c, n="0"):
        self.add(f"C{self.uid('l')} {node} {n} {fmt(c)}")

    def inst(self, name, rec, conn: dict):
        """Instance of an extracted cell record (fustr.char.extract)."""
        self.include(rec["netlist"])
        self.ndev += devices_in(rec["netlist"])
        nodes = []
        for p in rec["ports"]:
            if p not in conn:
                raise SimError(f"{rec['cell']}: port {p} of {name} unconnected")
            nodes.append(conn[p])
        self.add(f"X{name} " + " ".join(nodes) + f" {rec['full']}")

    def kitcell(self, name, cell, conn: dict):
        """A sky130_fd_sc_hd cell from the kit's own netlist (pins by name)."""
        self.kit = True
        self.ndev += KIT_CELL_DEVICES
        pins = kit_ports(cell)
        self.add(f"X{name} " + " ".join(conn[p] for p in pins) + f" {cell}")

    def save(self, *vecs):
        for v in vecs:
            if v not in self.saves:
                self.saves.append(v)

    def text(self, analyses: list[str]) -> str:
        c = self.cfg
        out = [f"* {self.title} ({self.corner}: {c['lib']} {c['temp']}C {c['vdd']}V)",
               models.library(c["lib"], self.full_models),
               f".temp {c['temp']}"]
        if self.options:
            out.append(".option " + self.options)
        if self.kit:
            out.append(f".include {pdk(bench()['kit_spice'])}")
        out += [f".include {p}" for p in self.includes]
        out += self.lines
        out += [".control", "set filetype=binary"]
        for k in range(0, len(self.saves), 40):       # ngspice limits a command's arguments
            out.append("save " + " ".join(self.saves[k:k + 40]))
        out += analyses
        out += [".endc", ".end", ""]
        return "\n".join(out)

    def run(self, wd: Path, tag: str, analyses: list[tuple[str, str]], timeout=3600):
        """analyses: [(name, 'tran 5p 10n'), ...]; returns {name: Waves}."""
        wd.mkdir(parents=True, exist_ok=True)
        spiceinit(wd)
        ctl = []
        for name, an in analyses:
            ctl += [an, f"write {tag}_{name}.raw all"]
        ctl += ["rusage netloadtime netparsetime", "quit"]
        cir = wd / f"{tag}.cir"
        cir.write_text(self.text(ctl))
        env = dict(os.environ, OMP_NUM_THREADS="1")
        return ngspice(cir.name, wd, env, timeout, self.ndev, 1, tag, [n for n, _ in analyses])


def breakpoints(W, names, vdd, stop, frac):
    """Times at which a second pass must place a time point so that no saved
    node voltage moves more than frac x VDD between two of them, read off the
    first pass's waveforms W (its own time points; linear in between)."""
    t = W.t
    cols = [W[n] for n in names]
    out = []
    if not cols:
        return out
    for k in range(1, len(t)):
        dv = max(abs(c[k] - c[k - 1]) for c in cols)
        m = int(dv / (frac * vdd))
        if m:
            h = (t[k] - t[k - 1]) / (m + 1)
            out += [t[k - 1] + h * j for j in range(1, m + 1)]
    return thin([x for x in out if 0 < x < stop])


MIN_BP_GAP = 1e-15        # breakpoints closer than this (s) are merged


def thin(times):
    """Sorted times, each at least MIN_BP_GAP after the one before."""
    out = []
    for t in sorted(times):
        if not out or t - out[-1] >= MIN_BP_GAP:
            out.append(t)
    return out


def bp_points(times):
    """PWL corners at `times` (thinned), alternating 0 and 1 mV."""
    return [(0.0, 0.0)] + [(t, 1e-3 * (j % 2)) for j, t in enumerate(thin(times), 1)]


def bp_source(name, times):
    """Lines of a PWL source on its own node whose corners are `times`: it
    drives nothing; its corners are breakpoints, so ngspice puts a time point
    on each."""
    pts = bp_points(times)
    lines = [f"V{name} {name} 0 PWL("]
    for k in range(0, len(pts), 16):
        lines.append("+ " + pwl_body(pts[k:k + 16]))
    lines.append("+ )")
    return lines


def run_circuits(wd: Path, tag: str, deck: "Deck", step, tstop, max_step, refine=True, timeout=3600):
    """One circuit, one transient to tstop: a first pass at max_step and, with
    refine, a second pass (another ngspice process) with a time point wherever
    the first saw a saved node move more than bench.yaml refine_frac x VDD in
    one step.  Returns (Waves of the last pass, [ngspice result of each pass])."""
    an = f"tran {step:.3g} {tstop:.10g} 0 {max_step:.3g}"
    passes = [deck.run(wd, tag + ("_c" if refine else ""), [("tran", an)], timeout=timeout)]
    reached(passes[0]["tran"], tstop, tag)
    if refine:
        W = passes[0]["tran"]
        bps = breakpoints(W, [n for n in W.cols if n.startswith("v(")], deck.vdd, tstop,
                          bench()["refine_frac"])
        d2 = copy.copy(deck)
        d2.lines = deck.lines + bp_source("bp_refine", bps)
        passes.append(d2.run(wd, tag, [("tran", an)], timeout=timeout))
        reached(passes[1]["tran"], tstop, tag)
    return passes[-1]["tran"], passes


def reached(W, tstop, tag):
    """A transient that ended before its stop time is an error, never a result."""
    if not len(W.t) or W.t[-1] < tstop * (1 - 1e-9):
        raise SimError(f"{tag}: the transient stopped at {W.t[-1] if len(W.t) else 0:.6g} s, "
                       f"before its stop time {tstop:.6g} s")


def spiceinit(wd: Path):
    """The kit's spinit beside the deck, plus one thread per ngspice run.  Written
    atomically (a temporary file renamed over it): runs that share a folder must
    never read it half-written (ngspice then runs without the kit's settings)."""
    models.write_if_changed(wd / ".spiceinit",
                            pdk("sky130A/libs.tech/ngspice/spinit").read_text() + "\nset num_threads=1\n")


KIT_CELL_DEVICES = 16          # a kit cell in a bench (the clock driver, clkbuf_2: 6 devices)
_NDEV: dict[str, int] = {}


def devices_in(netlist) -> int:
    """Device instances of an extracted cell netlist (X/M lines, flat)."""
    k = str(netlist)
    if k not in _NDEV:
        _NDEV[k] = sum(1 for ln in Path(k).read_text().splitlines() if ln[:1] in "XxMm")
    return _NDEV[k]


def log_errors(log: str) -> list:
    """Gate: the lines of an ngspice log that make its run fail (an error or
    an interrupted simulation); a run passes only with none."""
    return [ln for ln in log.splitlines()
            if ln.startswith("Error") or "Simulation interrupted" in ln
            or "non-increasing PWL time points" in ln]


def run_outputs(tag: str, wd: Path, log: str, returncode: int, killed: bool, timeout, names) -> dict:
    """Gate of one ngspice run: {analysis name: its raw file <tag>_<name>.raw}.
    The run fails (SimError) when it was stopped at its timeout, when its log
    holds an error line (`log_errors`), when ngspice exited non-zero, or when
    a raw file it was asked for is missing."""
    where = wd / f"{tag}.log"
    if killed:
        raise SimError(f"{tag}: ngspice timed out after {timeout} s (in {wd})")
    errs = log_errors(log)
    if errs:
        raise SimError(f"{tag}: ngspice reported errors; see {where}\n" + "\n".join(errs[:5])[:2000])
    if returncode != 0:
        raise SimError(f"{tag}: ngspice exited with status {returncode}; see {where}\n" + log[-2000:])
    out = {}
    for name in names:
        f = wd / f"{tag}_{name}.raw"
        if not f.exists():
            raise SimError(f"{tag}: ngspice wrote no {f.name} (rc {returncode}); see {where}\n" + log[-2000:])
        out[name] = f
    return out


def ngspice(deck: str, wd: Path, env: dict, timeout: float, ndev: int, cores: int, tag: str,
            names):
    """ngspice -b deck in wd, started through the memory/core gate
    (fustr.char.gate); the log goes to wd/<tag>.log, errors raise SimError.
    Returns {name: Waves} of the raw files <tag>_<name>.raw, plus '_seconds'
    (run time, not counting the wait at the gate), '_peak_mb' (the run's own
    peak resident memory, wait4 rusage) and '_waited'."""
    import threading
    from . import gate
    with gate.slot(gate.estimate_mb(ndev), cores, tag) as waited:
        t0 = time.time()
        p = subprocess.Popen(["ngspice", "-b", deck], cwd=wd, env=env, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        buf, killed = [], []
        reader = threading.Thread(target=lambda: buf.append(p.stdout.read()), daemon=True)
        reader.start()
        timer = threading.Timer(timeout, lambda: (killed.append(1), p.kill()))
        timer.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
        p.returncode = os.waitstatus_to_exitcode(status)
        reader.join()
        p.stdout.close()
        seconds = time.time() - t0
    log = "".join(buf)
    if not killed:
        (wd / f"{tag}.log").write_text(log)
    res = {name: read_raw(f) for name, f in run_outputs(tag, wd, log, p.returncode, bool(killed),
                                                          timeout, names).items()}
    res["_seconds"], res["_peak_mb"], res["_waited"] = seconds, ru.ru_maxrss / 1024, waited
    # CPU of the ngspice process (user + system) and what its log says it spent
    # reading the netlist and the model library (`rusage netloadtime netparsetime`)
    res["_cpu"] = ru.ru_utime + ru.ru_stime
    res["_load"] = load_seconds(log)
    res["_steps"] = sum(len(res[n].t) for n in names)
    return res


def load_seconds(log: str) -> float | None:
    """Seconds ngspice reports for netlist loading and parsing (the model
    library included), summed over its `rusage` lines; None if it printed none."""
    vals = [float(ln.split("=", 1)[1]) for ln in log.splitlines()
            if ln.startswith(("Netlist loading time", "Netlist parsing time"))]
    return sum(vals) if vals else None


_KIT_PORTS = {}


def kit_ports(cell):
    if not _KIT_PORTS:
        for ln in pdk(bench()["kit_spice"]).read_text().splitlines():
            if ln.startswith(".subckt "):
                p = ln.split()
                _KIT_PORTS[p[1]] = p[2:]
    if cell not in _KIT_PORTS:
        raise SimError(f"kit cell {cell} not in {bench()['kit_spice']}")
    return _KIT_PORTS[cell]


def kit_subckt(cell):
    """Device lines of a kit cell's own netlist."""
    out, on = [], False
    for ln in pdk(bench()["kit_spice"]).read_text().splitlines():
        if ln.startswith(f".subckt {cell} "):
            on = True
        elif on and ln.startswith(".ends"):
            break
        elif on and ln.startswith("X"):
            out.append(ln)
    return out


def read_raw(path: Path) -> "Waves":
    """The vectors of an ngspice binary raw file.  A file this cannot read (no
    'Binary:' section, no variable or a count that differs from its list, data
    shorter than its header says) raises SimError naming it."""
    data = path.read_bytes()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise SimError(f"{path}: not an ngspice binary raw file (no 'Binary:' line)")
    head = data[:i].decode(errors="replace").splitlines()
    nvar = npts = 0
    names = []
    complex_ = False
    invars = False
    for ln in head:
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Flags:") and "complex" in ln:
            complex_ = True
        elif ln.startswith("Variables:"):
            invars = True
        elif invars and ln.strip():
            p = ln.split()
            names.append(p[1])
    if complex_:
        raise SimError(f"{path}: complex data not supported")
    if nvar < 1 or len(names) != nvar:
        raise SimError(f"{path}: {nvar} variables in the header, {len(names)} listed")
    body = data[i + 8:i + 8 + 8 * nvar * npts]
    if len(body) != 8 * nvar * npts:
        raise SimError(f"{path}: {len(body)} bytes of data, the header says {nvar} x {npts} values "
                       f"({8 * nvar * npts} bytes)")
    a = array("d")
    a.frombytes(body)
    cols = {n.lower(): a[k::nvar] for k, n in enumerate(names)}
    return Waves(cols, names[0].lower())


class Waves:
    def __init__(self, cols, scale):
        self.cols = cols
        self.t = cols[scale]

    def __getitem__(self, name):
        k = name.lower()
        if k in self.cols:
            return self.cols[k]
        for alt in (f"v({k})", k.replace("v(", "").rstrip(")"), k.replace("i(", "").rstrip(")") + "#branch"):
            if alt in self.cols:
                return self.cols[alt]
        raise KeyError(f"no vector {name} (have {len(self.cols)}: {list(self.cols)[:8]}...)")

    # --- measurements -------------------------------------------------------
    def tend(self, name=None):
        """Last time point of the run."""
        return self.t[-1]

    def idx(self, t):
        return min(max(bisect.bisect_left(self.t, t), 0), len(self.t) - 1)

    def at(self, name, t):
        y, ts = self[name], self.t
        i = bisect.bisect_left(ts, t)
        if i <= 0:
            return y[0]
        if i >= len(ts):
            return y[-1]
        t0, t1 = ts[i - 1], ts[i]
        return y[i - 1] + (y[i] - y[i - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else y[i]

    def cross(self, name, level, t0, t1=None, rise=None):
        """First time in [t0, t1] the vector crosses level (rise True/False/None)."""
        y, ts = self[name], self.t
        i = max(bisect.bisect_left(ts, t0), 1)
        j = len(ts) if t1 is None else bisect.bisect_right(ts, t1)
        for k in range(i, j):
            a, b = y[k - 1] - level, y[k] - level
            if a == b:
                continue
            if (a < 0 <= b and rise is not False) or (a > 0 >= b and rise is not True):
                return ts[k - 1] + (ts[k] - ts[k - 1]) * a / (a - b)
        return None

    def extreme(self, name, t0, t1, fn=max):
        y, ts = self[name], self.t
        i, j = bisect.bisect_left(ts, t0), bisect.bisect_right(ts, t1)
        vals = list(y[i:j]) + [self.at(name, t0), self.at(name, t1)]
        return fn(vals)

    def integ(self, name, t0, t1):
        """Trapezoidal integral over [t0, t1]."""
        y, ts = self[name], self.t
        i, j = bisect.bisect_right(ts, t0), bisect.bisect_left(ts, t1)
        pts = [(t0, self.at(name, t0))] + [(ts[k], y[k]) for k in range(i, j)] + \
              [(t1, self.at(name, t1))]
        return sum((pts[k][0] - pts[k - 1][0]) * (pts[k][1] + pts[k - 1][1]) / 2
                   for k in range(1, len(pts)))
