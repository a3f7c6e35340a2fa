"""Plain SPICE decks written by the checker itself, run by ngspice (one
process, one thread), measured with `.meas`.

A deck holds many copies of one extracted cell, each with its own ideal PWL
sources, its own supply source (VPWR and VPB; VGND and VNB at 0 V) and its own
load capacitors, all in one transient.  Measurements are `.meas tran` lines;
their results are read back from ngspice's output by name.  A measurement
ngspice could not make is None; a run that did not complete (non-zero exit,
no measurement section) raises SimError."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path


class SimError(RuntimeError):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def g(x: float) -> str:
    return f"{x:.6g}"


class Wave:
    """A piecewise-linear input: a start level (0/1 of VDD) and ramps, each
    placed by its 50 % time and its 20-80 % slew (a linear ramp whose full
    swing takes slew / 0.6)."""

    def __init__(self, level: int):
        self.pts = [(0.0, level)]
        self.level = level
        self.min_ramp = float("inf")

    def to(self, t50: float, level: int, slew: float) -> "Wave":
        if level == self.level:
            return self
        r = slew / 0.6
        t0 = t50 - r / 2
        if t0 < self.pts[-1][0] - 1e-18:
            raise ValueError(f"ramp at {t50} overlaps the previous one at {self.pts[-1][0]}")
        if t0 > self.pts[-1][0]:
            self.pts.append((t0, self.level))
        self.pts.append((t0 + r, level))
        self.level = level
        self.min_ramp = min(self.min_ramp, r)
        return self

    def spec(self, vdd: float) -> str:
        if len(self.pts) == 1:
            return f"DC {g(self.pts[0][1] * vdd)}"
        return "PWL(" + " ".join(f"{g(t)} {g(v * vdd)}" for t, v in self.pts) + ")"


def full_ramp(slew: float) -> float:
    return slew / 0.6


class Deck:
    def __init__(self, title, section, temp, vdd, netlist: Path, subckt: str, ports: list, cfg: dict):
        self.title, self.section, self.temp, self.vdd = title, section, temp, vdd
        self.netlist, self.subckt, self.ports, self.cfg = Path(netlist), subckt, ports, cfg
        self.lines = []
        self.meas = []
        self.n = 0
        self.tstop = 0.0
        self.family = "sim"          # the xcheck.yaml section with this deck's options and steps
        self.max_step = None         # a smaller largest step than the section's (decks of fast edges)

    def inst(self, waves: dict, loads: dict) -> str:
        """A copy of the cell: waves {pin: Wave or level}, loads {pin: F};
        pins not named are left to a 1 Gohm to ground (none should be).
        Returns its prefix p: node of pin X is p + 'X', supply source 'V' + p + 'dd'."""
        self.n += 1
        p = f"i{self.n}_"
        nodes = []
        for port in self.ports:
            if port in ("VPWR", "VPB"):
                nodes.append(p + "vdd")
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            else:
                nodes.append(p + port)
        self.lines.append(f"X{p} {' '.join(nodes)} {self.subckt}")
        self.lines.append(f"V{p}dd {p}vdd 0 DC {g(self.vdd)}")
        named = set()
        for pin, w in waves.items():
            if pin not in self.ports:
                raise SimError(f"{self.subckt}: no port {pin} in the extracted netlist")
            if not isinstance(w, Wave):
                w = Wave(int(w))
            self.lines.append(f"V{p}{pin} {p}{pin} 0 {w.spec(self.vdd)}")
            named.add(pin)
        for pin, c in loads.items():
            self.lines.append(f"C{p}{pin} {p}{pin} 0 {g(c)}")
            named.add(pin)
        for port in self.ports:
            if port not in named and port not in ("VPWR", "VPB", "VGND", "VNB") and not port.startswith("P_"):
                raise SimError(f"{self.subckt}: port {port} neither driven nor loaded")
        return p

    def m(self, name: str, body: str):
        self.meas.append(f".meas tran {name.lower()} {body}")
        return name.lower()

    # measurement helpers (times in s, absolute)
    def when(self, name, node, level, td, edge="CROSS=1"):
        return self.m(name, f"WHEN v({node})={g(level)} TD={g(max(td, 0))} {edge}")

    def find(self, name, node, t):
        return self.m(name, f"FIND v({node}) AT={g(t)}")

    def integ(self, name, src, t0, t1):
        return self.m(name, f"INTEG i({src}) FROM={g(t0)} TO={g(t1)}")

    def avg(self, name, src, t0, t1):
        return self.m(name, f"AVG i({src}) FROM={g(t0)} TO={g(t1)}")

    def peak(self, name, node, t0, t1, fn="MAX"):
        return self.m(name, f"{fn} v({node}) FROM={g(t0)} TO={g(t1)}")

    def need(self, t):
        self.tstop = max(self.tstop, t)

    def text(self) -> str:
        s = dict(self.cfg["sim"], **self.cfg.get(self.family, {}))
        models = pdk_root() / self.cfg["models"]
        out = [f"* fustr.xcheck: {self.title}",
               f".lib {models} {self.section}",
               f".include {self.netlist}",
               f".temp {g(self.temp)}",
               f".options {s['options']}"]
        out += self.lines
        # only what the measurements read is kept (memory and time of a deck of many copies)
        saved = sorted({m for ln in self.meas for m in re.findall(r"\b[vi]\([^)]*\)", ln)})
        out.append(".save " + " ".join(saved) if saved else ".save none")
        ms = min(s["max_step"], self.max_step or s["max_step"])
        out.append(f".tran {g(min(s['print_step'], ms))} {g(self.tstop)} 0 {g(ms)}")
        out += self.meas
        out.append(".end")
        return "\n".join(out) + "\n"


_RES = re.compile(r"^(\S+)\s+=\s+([-+0-9.eE]+)(\s|$)")


def run(deck: Deck, wd: Path, tag: str) -> dict:
    """Run one deck (one ngspice process, one thread) -> {meas name: value or
    None}.  SimError when ngspice did not complete."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    spin = pdk_root() / deck.cfg["spinit"]
    if not spin.exists():
        raise SimError(f"no ngspice init file {spin} (PDK_ROOT?)")
    (wd / ".spiceinit").write_text(spin.read_text() + "\nset num_threads=1\n")
    sp = wd / f"{tag}.sp"
    sp.write_text(deck.text())
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        pr = subprocess.run(["ngspice", "-b", sp.name], cwd=wd, env=env, capture_output=True, text=True)
    except OSError as e:
        raise SimError(f"{sp}: ngspice did not start: {e}")
    log = pr.stdout + pr.stderr
    (wd / f"{tag}.log").write_text(log)
    if pr.returncode != 0:
        raise SimError(f"{sp}: ngspice exit status {pr.returncode}: "
                       + " | ".join(ln for ln in log.splitlines() if "rror" in ln)[:500])
    if "Measurements for Transient Analysis" not in log:
        raise SimError(f"{sp}: ngspice wrote no transient measurements (run did not complete): "
                       + " | ".join(ln for ln in log.splitlines() if "rror" in ln)[:500])
    got = {}
    for ln in log.splitlines():
        m = _RES.match(ln.strip())
        if m:
            try:
                got[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    names = [ln.split()[2] for ln in deck.meas]
    return {n: got.get(n) for n in names}
