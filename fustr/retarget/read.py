"""read: a hand-drawn or generated Magic .mag -> the retargeter's cell
(fustr.retarget.model.CellGeom).

Every paint and label type of the cell's Magic technology is known (names
and aliases read at run time from $PDK_ROOT/<tech>/libs.tech/magic/<tech>.tech,
fustr.magio.TechTypes); labels on any type (comment and space included),
ports, properties, `<< checkpaint >>` and Magic's stored DRC markers;
subcells (`use`) flattened with their transforms and arrays.  Malformed
input and unknown types are MagError (file:line); what the retargeter does
not support (a mask paint type the rule table has no rules for, no cell
boundary, a missing subcell) is Refused (file:line).

Non-mask paint (a type no mask layer of the technology's GDS output is made
from, read from the tech file's `cifoutput` style gdsii: on sky130A
`comment`, as a GDS import or a designer leaves it) is read and kept: it
goes to `CellGeom.nonmask`, not into the compaction's constraints; the
retargeter carries it along (each rectangle's edges follow the compacted
devices, contacts and cell edges, inside the cell outline, at least one grid
unit: model.follow_axis) and writes it back under its type, and
`read_notes` says so.  A mask type without rules stays refused.
"""
from __future__ import annotations

from pathlib import Path

from .. import magio
from .model import CellGeom, Shape


class Refused(Exception):
    """The input uses something the retargeter does not support (file:line named)."""


# properties of the source that would be wrong on a written cell: the kit's
# pointers into its own GDS (Magic would copy the source's GDS on `gds
# write`), and its LEF path string (the old outline)
DROP_PROPS = ("GDS_FILE", "GDS_START", "GDS_END", "path")


def _xf(t, r):
    """Rectangle r through a Magic transform (a b c d e f)."""
    a, b, c, d, e, f = t
    xs = (a * r[0] + b * r[1] + c, a * r[2] + b * r[3] + c)
    ys = (d * r[0] + e * r[1] + f, d * r[2] + e * r[3] + f)
    return (min(xs), min(ys), max(xs), max(ys))


def _flat_rects(m, types, depth, notes, seen):
    """Paint of a Mag with its subcells flattened ({type: [rect]})."""
    out = {t: list(rs) for t, rs in m.rects.items()}
    for u in m.uses:
        sub = Path(m.path).parent / f"{u.cell}.mag"
        if not sub.exists():
            raise Refused(f"{m.path}:{u.line}: subcell use '{u.cell}': {sub} not found (flatten the cell in "
                          f"Magic, or put its subcells beside it)")
        if u.cell in seen or depth > 20:
            raise Refused(f"{m.path}:{u.line}: subcell use '{u.cell}' is recursive")
        sm = magio.read(sub, types=types)
        srects = _flat_rects(sm, types, depth + 1, notes, seen | {u.cell})
        nl = len(sm.labels)
        if nl:
            notes.append(f"{m.path}:{u.line}: {nl} labels of subcell {u.cell} not kept (they are not "
                         f"ports of this cell)")
        xlo, xhi, xsep, ylo, yhi, ysep = u.array or (0, 0, 0, 0, 0, 0)
        for ix in range(abs(xhi - xlo) + 1):
            for iy in range(abs(yhi - ylo) + 1):
                a, b, c, d, e, f = u.transform
                # Magic arrays step in the parent's coordinates after the transform
                t = (a, b, c + ix * xsep, d, e, f + iy * ysep)
                for ty, rs in srects.items():
                    out.setdefault(ty, []).extend(_xf(t, r) for r in rs)
    return out


def read(path, known_types, types=None) -> CellGeom:
    """Read a hand-drawn or generated .mag: every type of the Magic
    technology (names and aliases from $PDK_ROOT's tech file), labels on any
    type, subcells flattened with their transforms.  A type the technology
    does not know is a MagError (file:line); a mask paint type the rule
    table has no rules for, or a cell without a boundary, is Refused
    (file:line).  Non-mask paint (TechTypes.is_mask false) without rules is
    kept in CellGeom.nonmask and noted in read_notes."""
    if types is None:
        tech, line = _tech_of(path)
        try:
            types = magio.tech_types(tech)
        except magio.MagError as e:
            raise magio.MagError(f"{path}:{line}: technology '{tech}': {e}")
    m = magio.read(path, types=types)
    notes = []
    for sec, lines in m.ignored.items():
        if sec != "checkpaint":
            notes.append(f"{path}:{lines[0]}: {len(lines)} rectangles of '{sec}' (Magic's stored DRC "
                         f"markers) not read")
    bb = m.prop("FIXED_BBOX")
    if not bb:
        raise Refused(f"{path}:{properties_line(path)}: no FIXED_BBOX property: the cell boundary (set it in "
                      f"Magic with 'property FIXED_BBOX {{0 0 W H}}')")
    at = prop_where(path, "FIXED_BBOX")
    try:
        x0, y0, x1, y1 = (int(v) for v in bb.split())
    except ValueError:
        raise magio.MagError(f"{at}: FIXED_BBOX '{bb}' needs four integers")
    if (x0, y0) != (0, 0):
        raise Refused(f"{at}: FIXED_BBOX must start at 0 0 (is {x0} {y0})")
    rects = _flat_rects(m, types, 0, notes, {Path(path).stem}) if m.uses else m.rects
    known = set(known_types)
    nonmask = {}
    for t, rs in rects.items():
        if rs and t not in known:
            if not types.is_mask(t):
                nonmask[t] = rs
                continue
            raise Refused(f"{_type_where(path, t, types)}: type '{t}' has no rules in the rule table (a mask "
                          f"layer the retargeter does not handle)")
    shapes = [Shape(t, list(r)) for t, rs in rects.items() if t not in nonmask for r in rs]
    for i, sh in enumerate(shapes):
        sh.id = i
    for t, rs in nonmask.items():
        line = _section_line(path, t, types)
        where = f"{path}:{line}" if line else str(path)      # (line 0: only in a subcell)
        notes.append(f"{where}: {len(rs)} rectangles of non-mask type {t} kept, not compacted")
    hints, props = {}, []
    for k, v in m.props:
        if k.startswith("MASKHINTS_"):
            try:
                vals = [int(a) for a in v.split()]
            except ValueError:
                raise magio.MagError(f"{prop_where(path, k)}: property {k}: non-integer coordinate")
            if len(vals) % 4:
                raise magio.MagError(f"{prop_where(path, k)}: {k} needs groups of 4 coordinates")
            hints[k[len("MASKHINTS_"):]] = [vals[i:i + 4] for i in range(0, len(vals), 4)]
        elif k in DROP_PROPS:
            notes.append(f"property {k} not written (it describes the source's own GDS or outline)")
        elif k != "FIXED_BBOX":
            props.append((k, v))
    labels = []
    for lb in m.labels:
        lb.rect = list(lb.rect)
        labels.append(lb)
    name = Path(path).stem
    c = CellGeom(name, str(path), shapes, labels, x1, y1, hints, props, m.magscale, m.tech)
    c.read_notes = notes
    c.nonmask = [Shape(t, list(r), -1) for t, rs in nonmask.items() for r in rs]
    c.timestamp = m.timestamp
    c.drawn = {sh.id: tuple(sh.b) for sh in shapes}
    return c


def _tech_of(path):
    """The technology a .mag names on its 'tech' line (and that line)."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise magio.MagError(f"{path}: file not found")
    except (UnicodeDecodeError, IsADirectoryError) as e:
        raise magio.MagError(f"{path}: not a Magic text file ({e.__class__.__name__})")
    for n, ln in enumerate(lines, 1):
        t = ln.split()
        if t[:1] == ["tech"]:
            if len(t) != 2:
                raise magio.MagError(f"{path}:{n}: malformed tech line '{ln.strip()}'")
            return t[1], n
        if t[:1] == ["<<"]:
            break
    raise magio.MagError(f"{path}: no 'tech' line (the Magic technology of the cell)")


def prop_line(path, key) -> int:
    """The line of property `key` (`string KEY ...`) in a .mag (0: none, or
    no such file)."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        return 0
    for n, ln in enumerate(lines, 1):
        t = ln.split()
        if t[:2] == ["string", key]:
            return n
    return 0


def prop_where(path, key) -> str:
    """'file:line' of property `key` in a .mag ('file' when it has none)."""
    n = prop_line(path, key)
    return f"{path}:{n}" if n else str(path)


def properties_line(path) -> int:
    """Where a property of the cell belongs: the line of its `<< properties >>`
    section, else of `<< end >>`, else the last line."""
    lines = Path(path).read_text().splitlines()
    for want in ("properties", "end"):
        for n, ln in enumerate(lines, 1):
            if ln.split() == ["<<", want, ">>"]:
                return n
    return len(lines)


def _type_where(path, t, types, seen=None) -> str:
    """file:line of the paint section of type t: in the cell itself, else in
    the subcell (beside it, through its `use` lines) that draws it."""
    line = _section_line(path, t, types)
    if line:
        return f"{path}:{line}"
    seen = (seen or set()) | {Path(path).stem}
    for ln in Path(path).read_text().splitlines():
        w = ln.split()
        if w[:1] == ["use"] and len(w) > 1 and w[1] not in seen:
            sub = Path(path).parent / f"{w[1]}.mag"
            if sub.exists():
                got = _type_where(sub, t, types, seen)
                if got != str(sub):
                    return got
    return str(path)


def _section_line(path, t, types):
    for n, ln in enumerate(Path(path).read_text().splitlines(), 1):
        tt = ln.split()
        if len(tt) == 3 and tt[0] == "<<" and types.canon(tt[1]) == t:
            return n
    return 0
