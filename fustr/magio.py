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
    sticky: bool = False          # the 's' flag (label type fixed, not re-attached by Magic)


@dataclass
class Use:
    cell: str
    inst: str
    transform: tuple
    box: tuple
    line: int = 0
    array: tuple | None = None    # xlo xhi xsep ylo yhi ysep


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
    ignored: dict = field(default_factory=dict)    # non-paint section -> [line numbers]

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


# sections Magic writes that hold no paint of the technology: stored DRC
# error markers (Magic recomputes them), the DRC check area
MAGIC_NONPAINT = ("checkpaint", "error_p", "error_s", "error_ps")


class TechTypes:
    """Paint types of a Magic technology file, read at run time: every name
    of the `types` section (the first is the name Magic writes, the others
    are aliases of it) and the single-type entries of the `aliases` section.
    `canon(name)` gives the written name, or None for an unknown name.

    `mask_types()` / `is_mask(name)`: the types Magic writes to masks, read
    from the `cifoutput` section's `style gdsii` (the style of `gds write`):
    every type its `layer` / `templayer` / `labellayer` statements and their
    operations name (and, and-not, or, the overlapping / interacting family,
    bloat-or / -max / -min, bloat-all, net, bridge-lim), with aliases of
    several types expanded and `*type` taken as the type and every contact
    type having it as a residue (the `contact` section), as Magic does.  A
    `*` standing alone in a bloat (bloat into every type, whichever it is)
    names no type.  The `labels` statement is not counted: it writes text of
    a type's labels, no geometry of its paint.  A type named nowhere there
    (sky130A: `comment`) is non-mask: its paint reaches no mask layer."""

    # cifoutput operations naming layers, and which of their arguments do
    # (argument positions after the operation's name; "rest/2": every other
    # argument from there on, the others being distances)
    CIF_LAYER_ARGS = {
        "and": (1,), "and-not": (1,), "or": (1,),
        "overlapping": (1,), "nonoverlapping": (1,), "interacting": (1,), "noninteracting": (1,),
        "bloat-or": "rest/2", "bloat-max": "rest/2", "bloat-min": "rest/2",
        "bloat-all": (1, 2), "net": (2,), "bridge-lim": (3,),
    }
    # statements and operations of a cifoutput style that name no type
    CIF_NO_TYPES = ("grow", "grow-min", "grow-grid", "shrink", "squares", "squares-grid", "slots",
                    "bbox", "maxrect", "boundary", "mask-hints", "close", "orthogonal", "bridge",
                    "calma", "gds", "labels", "min-width", "render", "options", "scalefactor",
                    "units", "stepsize", "gridlimit", "grid")

    def __init__(self, path):
        self.path = str(path)
        self.names = {}          # any name -> canonical
        self.plane = {}          # canonical -> plane
        self.multi = {}          # alias -> [names] (aliases section, as written)
        self.residues = {}       # contact type (canonical) -> [residue types (canonical)]
        self._cif = []           # (line number, tokens) of cifoutput's style gdsii
        self._mask = None
        try:
            lines = Path(path).read_text().splitlines()
        except FileNotFoundError:
            raise MagError(f"{path}: Magic technology file not found (is $PDK_ROOT set?)")
        sec = None
        style = None
        contacts = []
        for n, ln in enumerate(lines, 1):
            t = ln.split("#", 1)[0].split()
            if not t:
                continue
            if sec is None and t[0] in ("types", "aliases", "contact", "cifoutput") and len(t) == 1:
                sec, style = t[0], None
                continue
            if sec and t == ["end"]:
                sec = None
                continue
            if sec == "types" and len(t) >= 2:
                plane = t[0].lstrip("-")
                names = t[1].split(",")
                for a in names:
                    self.names.setdefault(a, names[0])
                self.plane[names[0]] = plane
            elif sec == "aliases" and len(t) >= 2:
                self.multi[t[0]] = t[1].split(",")
            elif sec == "contact" and len(t) >= 3 and t[0] not in ("stackable", "lookup"):
                contacts.append((n, t))
            elif sec == "cifoutput":
                if t[0] == "style":
                    style = t[1] if len(t) > 1 else ""
                elif style == "gdsii":
                    self._cif.append((n, t))
        for a, ts in self.multi.items():
            cs = {self.names.get(x) for x in ts}
            if len(cs) == 1 and None not in cs:
                self.names.setdefault(a, cs.pop())
        if not self.names:
            raise MagError(f"{path}: no 'types' section")
        for n, t in contacts:
            c = self.names.get(t[0])
            rs = [self.names.get(x) for x in t[1:]]
            if c is None or None in rs:
                raise MagError(f"{path}:{n}: contact '{' '.join(t)}' names a type the 'types' "
                               f"section does not have")
            self.residues[c] = rs

    def canon(self, name):
        return self.names.get(name)

    def expand(self, item, where="", _seen=()):
        """The canonical types one name of a Magic type list stands for: a
        type or alias, an alias of several types (recursively), `*type`
        (the type and every contact type having it as a residue)."""
        if item.startswith("*"):
            out = set()
            for t in self.expand(item[1:], where, _seen):
                out.add(t)
                out |= {c for c, rs in self.residues.items() if t in rs}
            return out
        if item in self.multi and item not in _seen:
            out = set()
            for x in self.multi[item]:
                out |= self.expand(x, where, _seen + (item,))
            return out
        c = self.names.get(item)
        if c is None:
            raise MagError(f"{self.path}:{where}: '{item}' is not a type or alias of the technology")
        return {c}

    def mask_types(self):
        """The canonical types whose paint Magic writes to a mask (see the
        class doc); read once per TechTypes."""
        if self._mask is not None:
            return self._mask
        if not self._cif:
            raise MagError(f"{self.path}: no 'style gdsii' in its cifoutput section (the style of "
                           f"Magic's 'gds write'): the mask types cannot be read")
        layers = set()           # cif layer names of the style (usable in later type lists)
        mask = set()

        def names(arg, n):
            for item in arg.split(","):
                if not item or item in layers:
                    continue
                if any(ch in item for ch in "~()/"):
                    raise MagError(f"{self.path}:{n}: type list '{arg}': form not read here")
                mask.update(self.expand(item, n))
        for n, t in self._cif:
            op = t[0]
            if op in ("layer", "templayer", "labellayer"):
                if len(t) < 2:
                    raise MagError(f"{self.path}:{n}: '{op}' without a layer name")
                layers.add(t[1])
                if len(t) > 2:
                    names(t[2], n)
            elif op in self.CIF_LAYER_ARGS:
                pos = self.CIF_LAYER_ARGS[op]
                if pos == "rest/2":
                    pos = (1,) + tuple(range(2, len(t), 2))
                for i in pos:
                    if i >= len(t):
                        raise MagError(f"{self.path}:{n}: '{' '.join(t)}': too few arguments")
                    if t[i] != "*":
                        names(t[i], n)
            elif op in self.CIF_NO_TYPES:
                continue
            else:
                raise MagError(f"{self.path}:{n}: cifoutput statement '{op}' not known to the "
                               f"mask-type reader (fustr.magio.TechTypes)")
        self._mask = frozenset(mask)
        return self._mask

    def is_mask(self, name):
        """Is the paint of this type (any name of it) written to a mask?"""
        c = self.canon(name)
        if c is None:
            raise MagError(f"{self.path}: '{name}' is not a type of the technology")
        return c in self.mask_types()

    def nonmask_types(self):
        """The canonical types no mask layer of style gdsii is made from."""
        return sorted(set(self.plane) - self.mask_types())


_TECH = {}


def tech_types(tech="sky130A") -> TechTypes:
    """The paint types of a technology of $PDK_ROOT (cached per process)."""
    if tech not in _TECH:
        import os
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MagError("PDK_ROOT is not set: the Magic technology file cannot be found")
        p = Path(root) / tech / "libs.tech" / "magic" / f"{tech}.tech"
        if not p.exists():
            raise MagError(f"{p}: no Magic technology '{tech}' under $PDK_ROOT ({root})")
        _TECH[tech] = TechTypes(p)
    return _TECH[tech]


def read(path, known=KNOWN_LAYERS, types: TechTypes | None = None) -> Mag:
    """Read a .mag.  With `types` (a TechTypes) every paint and label type
    of that technology is accepted and stored under the name Magic writes;
    without it only `known` (the layers our generators use)."""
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
            if section in ("labels", "properties", "end") or section in MAGIC_NONPAINT:
                pass
            elif types is not None:
                c = types.canon(section)
                if c is None:
                    raise MagError(f"{path}:{n}: type '{section}' is not a paint type of {types.path}")
                section = c
                m.rects.setdefault(section, [])
            elif section not in known:
                raise MagError(f"{path}:{n}: unknown layer '{section}'")
            else:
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
            if section in MAGIC_NONPAINT:
                m.ignored.setdefault(section, []).append(n)
                continue
            m.rects[section].append(r)
        elif t[0] in ("flabel", "rlabel"):
            # flabel layer [s] x1 y1 x2 y2 rot font size ... text   |  rlabel layer [s] x1 y1 x2 y2 pos text
            k = 1
            layer = t[k]; k += 1
            if t[k] == "s":
                k += 1
            if len(t) < k + 6:
                raise MagError(f"{path}:{n}: malformed label '{ln.strip()}'")
            r = _ints(t[k:k + 4], path, n, ln)
            if r[0] > r[2] or r[1] > r[3]:
                raise MagError(f"{path}:{n}: inverted label rectangle '{ln.strip()}'")
            if types is not None and layer != "space":
                c = types.canon(layer)
                if c is None:
                    raise MagError(f"{path}:{n}: label type '{layer}' is not a type of {types.path}")
                layer = c
            elif types is None and layer not in known and layer != "space":
                raise MagError(f"{path}:{n}: label on unknown layer '{layer}'")
            m.labels.append(Label(layer, r, t[-1], t[0], " ".join(t[k + 4:-1]), None, n,
                                  sticky=(t[2] == "s")))
        elif t[0] == "port":
            if not m.labels:
                raise MagError(f"{path}:{n}: port line without a label")
            m.labels[-1].port = " ".join(t[1:])
        elif t[0] == "use":
            if len(t) < 2:
                raise MagError(f"{path}:{n}: malformed use '{ln.strip()}'")
            cur_use = Use(t[1], t[2] if len(t) > 2 else t[1], (1, 0, 0, 0, 1, 0), (0, 0, 0, 0), n)
            m.uses.append(cur_use)
            section = None
        elif t[0] == "transform" and cur_use is not None:
            cur_use.transform = _ints(t[1:7], path, n, ln)
        elif t[0] == "box" and cur_use is not None:
            cur_use.box = _ints(t[1:5], path, n, ln)
        elif t[0] == "timestamp" and cur_use is not None:
            pass
        elif t[0] == "string" and section == "properties":
            m.props.append((t[1], " ".join(t[2:])))
        elif t[0] == "array" and cur_use is not None:
            cur_use.array = _ints(t[1:7], path, n, ln)
        elif t[0] == "parameters":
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
            st = "s " if getattr(lb, "sticky", False) else ""
            L.append(f"{'flabel' if lb.kind == 'flabel' else 'rlabel'} {lb.layer} {st}{a} {b} {c} {d} "
                     f"{lb.extra} {lb.text}")
            if lb.port:
                L.append(f"port {lb.port}")
    if m.props:
        L.append("<< properties >>")
        L += [f"string {k} {v}" for k, v in m.props]
    L.append("<< end >>")
    Path(path).write_text("\n".join(L) + "\n")
