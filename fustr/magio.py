"""Read and write Magic .mag files (the subset Magic 8.3 writes for
sky130A cells): paint rectangles per layer, labels with ports, properties
and subcell uses.  Malformed input raises MagError naming file and line.

Coordinates are kept as integers in file units; `scale` gives um per unit
(0.005 for `magscale 1 2`).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class MagError(Exception):
    pass


# paint layers of the sky130A tech that our cells may use
KNOWN_LAYERS = {
    "nwell", "pwell", "dnwell", "ndiff", "pdiff", "nfet", "pfet", "pfethvt", "nfetlvt",
    "pmoshvt", "nmoslvt", "nmos", "pmos", "poly", "ndiffc", "pdiffc", "polycont",
    "locali", "viali", "mcon", "metal1", "via1", "metal2", "via2", "metal3",
    "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont", "scnmos", "scpmoshvt",
    "ndcontact", "pdcontact", "pcontact",
}


@dataclass
class Label:
    layer: str
    rect: tuple
    text: str
    kind: str = "flabel"          # flabel / rlabel
    extra: str = ""               # the label's font/justification fields
    port: str | None = None       # the 'port ...' line following, if any
    line: int = 0


@dataclass
class Use:
    cell: str
    inst: str
    transform: tuple
    box: tuple
    line: int = 0


@dataclass
class Mag:
    path: str
    tech: str = "sky130A"
    magscale: tuple = (1, 1)
    timestamp: str = "0"
    rects: dict = field(default_factory=dict)      # layer -> [(x1,y1,x2,y2)]
    labels: list = field(default_factory=list)
    uses: list = field(default_factory=list)
    props: list = field(default_factory=list)      # [(key, value)]

    @property
    def scale(self) -> float:
        return 0.01 * self.magscale[0] / self.magscale[1]

    def prop(self, key, default=None):
        for k, v in self.props:
            if k == key:
                return v
        return default

    def bbox(self):
        bb = self.prop("FIXED_BBOX")
        if bb:
            return tuple(int(v) for v in bb.split())
        xs = [r for rs in self.rects.values() for r in rs]
        return (min(r[0] for r in xs), min(r[1] for r in xs),
                max(r[2] for r in xs), max(r[3] for r in xs))


def _ints(tok, path, n, ln):
    try:
        return tuple(int(t) for t in tok)
    except ValueError:
        raise MagError(f"{path}:{n}: expected integers in '{ln.strip()}'")


def read(path, known=KNOWN_LAYERS) -> Mag:
    path = str(path)
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MagError(f"{path}: file not found")
    if not lines or lines[0].strip() != "magic":
        raise MagError(f"{path}:1: not a Magic file (first line must be 'magic')")
    m = Mag(path)
    section = None
    cur_use = None
    for n, ln in enumerate(lines[1:], start=2):
        t = ln.split()
        if not t:
            continue
        if t[0] == "tech":
            m.tech = t[1] if len(t) > 1 else ""
        elif t[0] == "magscale":
            m.magscale = _ints(t[1:3], path, n, ln)
        elif t[0] == "timestamp" and cur_use is None:
            m.timestamp = t[1] if len(t) > 1 else "0"
        elif t[0] == "<<":
            if len(t) < 3 or t[-1] != ">>":
                raise MagError(f"{path}:{n}: malformed section header '{ln.strip()}'")
            section = " ".join(t[1:-1])
            if section not in ("labels", "properties", "end", "checkpaint") and section not in known:
                raise MagError(f"{path}:{n}: unknown layer '{section}'")
            if section not in ("labels", "properties", "end", "checkpaint"):
                m.rects.setdefault(section, [])
            cur_use = None
        elif t[0] == "rect":
            if section is None or section in ("labels", "properties", "end"):
                raise MagError(f"{path}:{n}: rect outside a layer section")
            if len(t) != 5:
                raise MagError(f"{path}:{n}: rect needs 4 coordinates: '{ln.strip()}'")
            r = _ints(t[1:], path, n, ln)
            if r[0] >= r[2] or r[1] >= r[3]:
                raise MagError(f"{path}:{n}: empty or inverted rect '{ln.strip()}'")
            if section == "checkpaint":
                continue
            m.rects[section].append(r)
        elif t[0] in ("flabel", "rlabel"):
            # flabel layer [s] x1 y1 x2 y2 rot font size ... text   |  rlabel layer [s] x1 y1 x2 y2 pos text
            k = 1
            layer = t[k]; k += 1
            if t[k] == "s":
                k += 1
            if len(t) < k + 5:
                raise MagError(f"{path}:{n}: malformed label '{ln.strip()}'")
            r = _ints(t[k:k + 4], path, n, ln)
            if layer not in known and layer != "space":
                raise MagError(f"{path}:{n}: label on unknown layer '{layer}'")
            m.labels.append(Label(layer, r, t[-1], t[0], " ".join(t[k + 4:-1]), None, n))
        elif t[0] == "port":
            if not m.labels:
                raise MagError(f"{path}:{n}: port line without a label")
            m.labels[-1].port = " ".join(t[1:])
        elif t[0] == "use":
            if len(t) < 2:
                raise MagError(f"{path}:{n}: malformed use '{ln.strip()}'")
            cur_use = Use(t[1], t[2] if len(t) > 2 else t[1], (1, 0, 0, 0, 1, 0), (0, 0, 0, 0), n)
            m.uses.append(cur_use)
        elif t[0] == "transform" and cur_use is not None:
            cur_use.transform = _ints(t[1:7], path, n, ln)
        elif t[0] == "box" and cur_use is not None:
            cur_use.box = _ints(t[1:5], path, n, ln)
        elif t[0] == "timestamp" and cur_use is not None:
            pass
        elif t[0] == "string" and section == "properties":
            m.props.append((t[1], " ".join(t[2:])))
        elif t[0] in ("array", "parameters"):
            pass
        else:
            raise MagError(f"{path}:{n}: unrecognised line '{ln.strip()}'")
    return m


def write(m: Mag, path) -> None:
    L = ["magic", f"tech {m.tech}"]
    if m.magscale != (1, 1):
        L.append(f"magscale {m.magscale[0]} {m.magscale[1]}")
    L.append(f"timestamp {m.timestamp}")
    for layer, rs in m.rects.items():
        if not rs:
            continue
        L.append(f"<< {layer} >>")
        L += [f"rect {a} {b} {c} {d}" for a, b, c, d in rs]
    for u in m.uses:
        L += [f"use {u.cell}  {u.inst}", "timestamp 0",
              "transform " + " ".join(map(str, u.transform)), "box " + " ".join(map(str, u.box))]
    if m.labels:
        L.append("<< labels >>")
        for lb in m.labels:
            a, b, c, d = lb.rect
            if lb.kind == "flabel":
                L.append(f"flabel {lb.layer} {a} {b} {c} {d} {lb.extra} {lb.text}")
            else:
                L.append(f"rlabel {lb.layer} {a} {b} {c} {d} {lb.extra} {lb.text}")
            if lb.port:
                L.append(f"port {lb.port}")
    if m.props:
        L.append("<< properties >>")
        L += [f"string {k} {v}" for k, v in m.props]
    L.append("<< end >>")
    Path(path).write_text("\n".join(L) + "\n")
