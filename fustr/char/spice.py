"""ngspice decks, runs and waveforms (plain Python, binary raw files).

A Deck is one circuit: the kit's model library is loaded once (`.lib` of the
combined sky130 file at the corner), every bench instance is an independent
sub-circuit with its own supplies, and one `tran` (plus optional `dc`
sweeps) runs them all.  Results come back through a binary .raw file written
by `write` with only the saved vectors.
"""
from __future__ import annotations

import bisect
import os
import shutil
import struct
import subprocess
import time
from array import array
from pathlib import Path

from .row import bench, pdk


class SimError(RuntimeError):
    pass


def fmt(x: float) -> str:
    return f"{x:.6g}"


class Deck:
    def __init__(self, corner: str, title: str, kit=False, options=None):
        self.corner = corner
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
        """pts: [(t, v), ...] with t increasing (duplicates removed)."""
        clean = []
        for t, val in pts:
            if clean and t <= clean[-1][0]:
                t = clean[-1][0] + 1e-15
            clean.append((t, val))
        body = " ".join(f"{fmt(t)} {fmt(val)}" for t, val in clean)
        return self.v(name, node, 0, f"PWL({body})")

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

    def circuit(self) -> str:
        """The circuit alone (no .control), for a multi-circuit session."""
        c = self.cfg
        out = [f"* {self.title} ({self.corner}: {c['lib']} {c['temp']}C {c['vdd']}V)",
               f".lib {pdk(bench()['models'])} {c['lib']}", f".temp {c['temp']}"]
        if self.options:
            out.append(".option " + self.options)
        if self.kit:
            out.append(f".include {pdk(bench()['kit_spice'])}")
        out += [f".include {p}" for p in self.includes]
        out += self.lines + [".end", ""]
        return "\n".join(out)

    def save_lines(self):
        return ["save " + " ".join(self.saves[k:k + 40]) for k in range(0, len(self.saves), 40)]

    def text(self, analyses: list[str]) -> str:
        c = self.cfg
        out = [f"* {self.title} ({self.corner}: {c['lib']} {c['temp']}C {c['vdd']}V)",
               f".lib {pdk(bench()['models'])} {c['lib']}",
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
        spinit = pdk("sky130A/libs.tech/ngspice/spinit")
        # the kit's spinit, one thread (cells and corners run in parallel processes)
        (wd / ".spiceinit").write_text(spinit.read_text() + "\nset num_threads=1\n")
        ctl = []
        for name, an in analyses:
            ctl += [an, f"write {tag}_{name}.raw all"]
        ctl.append("quit")
        cir = wd / f"{tag}.cir"
        cir.write_text(self.text(ctl))
        env = dict(os.environ, OMP_NUM_THREADS="1")
        return ngspice(cir.name, wd, env, timeout, self.ndev, 1, tag, [n for n, _ in analyses])


def run_session(wd: Path, tag: str, items, timeout=7200):
    """One ngspice process running several circuits in turn (`source`):
    items [(name, deck, analysis)].  Returns {name: Waves, '_seconds': s}."""
    wd.mkdir(parents=True, exist_ok=True)
    spinit = pdk("sky130A/libs.tech/ngspice/spinit")
    # corner sessions are the long poles of a run: they may use several
    # OpenMP threads for the BSIM4 model evaluation (FUSTR_SESSION_THREADS,
    # fustr.char.run sets 2); results do not depend on it
    nt = max(1, int(os.environ.get("FUSTR_SESSION_THREADS", "1")))
    (wd / ".spiceinit").write_text(spinit.read_text() + f"\nset num_threads={nt}\n")
    ctl = [f"* {tag}", ".control", "set filetype=binary"]
    for name, deck, an in items:
        cir = wd / f"{tag}_{name}.cir"
        cir.write_text(deck.circuit())
        ctl += [f"source {cir.name}"] + deck.save_lines() + [an, f"write {tag}_{name}.raw all"]
    ctl += ["quit", ".endc", ""]
    sp = wd / f"{tag}.sp"
    sp.write_text("\n".join(ctl))
    env = dict(os.environ, OMP_NUM_THREADS=str(nt), OMP_WAIT_POLICY="PASSIVE")
    # ngspice keeps every sourced circuit loaded: the estimate is their sum
    # (gated as one core: the extra OpenMP threads wait passively most of the time)
    return ngspice(sp.name, wd, env, timeout, sum(d.ndev for _, d, _ in items), 1, tag,
                   [n for n, _, _ in items], prio=0)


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
            if ln.startswith("Error") or "Simulation interrupted" in ln]


def ngspice(deck: str, wd: Path, env: dict, timeout: float, ndev: int, cores: int, tag: str,
            names, prio: int = 1):
    """ngspice -b deck in wd, started through the memory/core gate
    (fustr.char.gate); the log goes to wd/<tag>.log, errors raise SimError.
    Returns {name: Waves} of the raw files <tag>_<name>.raw, plus '_seconds'
    (run time, not counting the wait at the gate), '_peak_mb' (the run's own
    peak resident memory, wait4 rusage) and '_waited'."""
    import threading
    from . import gate
    with gate.slot(gate.estimate_mb(ndev), cores, tag, prio) as waited:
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
    if killed:
        raise SimError(f"{tag}: ngspice timed out after {timeout} s (in {wd})")
    log = "".join(buf)
    (wd / f"{tag}.log").write_text(log)
    errs = log_errors(log)
    if errs:
        raise SimError(f"{tag}: ngspice reported errors; see {wd / (tag + '.log')}\n" + "\n".join(errs[:5])[:2000])
    res = {}
    for name in names:
        f = wd / f"{tag}_{name}.raw"
        if not f.exists():
            raise SimError(f"{tag}: ngspice wrote no {f.name} (rc {p.returncode}); see "
                           f"{wd / (tag + '.log')}\n" + log[-2000:])
        res[name] = read_raw(f)
    res["_seconds"], res["_peak_mb"], res["_waited"] = seconds, ru.ru_maxrss / 1024, waited
    return res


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
    data = path.read_bytes()
    i = data.index(b"Binary:\n")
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
    a = array("d")
    a.frombytes(data[i + 8:i + 8 + 8 * nvar * npts])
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
