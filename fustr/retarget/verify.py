"""verify: the retargeter checks every cell it writes before calling it fitted.

  * Magic drc(full), flattened, with the cell between two tap cells of its
    row (a lone cell has no well taps: nwell.4 / LU rules), count 0;
  * the kit's KLayout deck (sky130A_mr.drc, feol + beol + offgrid, through
    fustr.kdrc) on the cell's GDS in three contexts assembled from the GDS
    Magic writes of its paint (as a P&R merge does): `alone`, `tap` (tap |
    cell | tap) and `abut` (three rows, the middle one normal, the others
    flipped about its rails, each tap | cell | cell | X-mirrored cell | cell
    | tap), 0 markers in each;
    the deck runs once for a whole batch of cells (`deck`);
  * netgen LVS of the written cell's extraction against the source cell's
    extraction (the source as drawn is the reference: same devices, W/L,
    nets and pins), "Circuits match uniquely"; a cell without devices
    compares its pin sets (netgen compares no device-free circuits);
  * hvtp.4 against the cell's HVTP mask hint (fustr.retarget.checks), a rule
    neither deck checks there.

The tap of a row is our own tap cell: drawn by our generator for the drawn
row and retargeted by fustr.retarget for the others (`ensure_tap`).  The
source is checked in its own context (`context_tap`): between copies of the
user's tap when one is given (retargeted to another row, verify=False, for a
written cell of that row), else between our tap drawn to the source's own
rail widths (`rail_widths`; the template's rails give `ensure_tap`'s tap);
a written cell of another row between that row's tap.  Whether the
source's errors in that context are its own or the joint's with the tap:
`source_context`.
Every Magic and netgen run writes its script and log in the work folder;
every path handed to a tool is absolute (the tools run in other folders).
"""
from __future__ import annotations

import copy
import fcntl
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

from .. import magic, signoff
from ..layout import template


class VerifyError(Exception):
    pass


class TapError(Exception):
    """A user's tap cell that cannot bracket the cell (bad input: its file named)."""


def ensure_tap(row: str, tapdir: Path) -> Path:
    """Our tap cell of `row` in tapdir (made once, under a lock)."""
    tapdir = Path(tapdir).resolve()
    tapdir.mkdir(parents=True, exist_ok=True)
    name = f"{template(row)['library_prefix']}__tap"
    out = tapdir / f"{name}.mag"
    with open(tapdir.parent / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if out.exists() and out.with_suffix(".gds").exists():
            return out
        src_row = signoff.SOURCE_ROW
        src = tapdir.parent / "_drawn" / "mag" / f"{signoff.full_name('tap', src_row)}.mag"
        if not src.exists():
            signoff.draw("tap", tapdir.parent / "_drawn")
        if row == src_row:
            shutil.copy(src, out)
        else:
            from . import retarget_file
            r = retarget_file(src, tapdir, src_row=src_row, dst_row=row, verify=False)
            if not r.fitted:
                raise VerifyError(f"the {row} tap cell does not fit: {r.reason}")
        if not out.exists():
            raise VerifyError(f"no tap cell {out}")
        _gds_of(out, "tap_gds")
        return out


# the template's rail keys and the rule table's group of each rail's material
RAILS = (("li1_width", "li"), ("met1_width", "m1"))


def rail_widths(mag: Path, rt=None) -> dict:
    """The rails a cell is drawn with: {template rail key: (bottom, top)} in
    um, e.g. {'li1_width': (0.30, 0.30), 'met1_width': (0.48, 0.48)}.  A
    rail is the material of its layer's group (the rule table's `li`, `m1`:
    contacts carry it too) that spans the cell's whole width at y = 0
    (bottom) and y = H (top); its width is twice its reach into the cell
    (the tap draws its rails centred on the cell edge).  None for a rail the
    cell does not draw across its width."""
    from . import model, rules as rules_mod
    from .cuts import rail_edges
    rt = rt or rules_mod.load()
    c = model.read(Path(mag), rt.known_types())
    out = {}
    for key, grp in RAILS:
        bot, top = rail_edges(c, rt, grp)
        out[key] = (None if bot is None else round(2 * bot[1] * c.unit, 4),
                    None if top is None else round(2 * (c.H - top[0]) * c.unit, 4))
    return out


def _lock(tapdir: Path):
    """An exclusive lock for making context taps (apart from ensure_tap's)."""
    lk = open(Path(tapdir) / ".lock_context", "w")
    fcntl.flock(lk, fcntl.LOCK_EX)
    return lk


def _gds_of(mag: Path, tag: str) -> Path:
    gds = mag.with_suffix(".gds")
    magic.run(f"load {mag.stem}\ngds write {gds}", mag.parent, tag)
    if not gds.exists():
        raise VerifyError(f"Magic wrote no GDS of the tap cell {mag} (log {mag.parent}/_{tag}.log)")
    return gds


def rails_tap(row: str, tapdir: Path, rails: dict) -> Path:
    """Our tap cell of `row` (the row our generator draws, SOURCE_ROW) with
    the given rails ({key: (bottom, top)} um): drawn by fustr.layouts.tap
    with those rail widths.  Made once per (row, rails) in tapdir/<row>_<rails>/."""
    if row != signoff.SOURCE_ROW:
        raise VerifyError(f"our generator draws taps for {signoff.SOURCE_ROW}, not {row}")
    tapdir = Path(tapdir).resolve()
    tapdir.mkdir(parents=True, exist_ok=True)
    words = "_".join(f"{k.split('_')[0]}{b:.3f}-{t:.3f}" for k, (b, t) in sorted(rails.items()))
    folder = tapdir / f"{row}_{words}"
    name = f"{template(row)['library_prefix']}__tap"
    out = folder / f"{name}.mag"
    with _lock(tapdir):
        if out.exists() and out.with_suffix(".gds").exists():
            return out
        folder.mkdir(parents=True, exist_ok=True)
        _draw_tap(row, out, rails)
        if not out.exists():
            raise VerifyError(f"no tap cell {out}")
        _gds_of(out, "tap_gds")
        return out


def _draw_tap(row: str, mag: Path, rails: dict):
    """fustr.layouts.tap drawn with the rail widths `rails` (bottom / top)
    in place of the template's."""
    from .. import layouts
    from ..layout import Cell, fix_maskhints, snap
    c = Cell(signoff.full_name("tap", row), layouts.SITES["tap"], row=row)
    c.t = copy.deepcopy(c.t)
    for key, (b, t) in rails.items():
        c.t["rails"][key] = b
    layouts.tap(c)
    # a top rail of another width than the bottom one: its paint (and label) redrawn
    layer = {"li1_width": "locali", "met1_width": "metal1"}
    for key, (b, t) in rails.items():
        if t == b:
            continue
        old = (0.0, snap(c.h - b / 2), c.w, snap(c.h + b / 2))
        new = (0.0, snap(c.h - t / 2), c.w, snap(c.h + t / 2))
        hit = [op for op in c.ops if op.layer == layer[key] and tuple(op.box) == old and not op.erase]
        if len(hit) != 1:
            raise VerifyError(f"tap drawing: no top {layer[key]} rail {old} to redraw")
        hit[0].box = new
        for lb in c.labels:
            if lb.layer == layer[key] and tuple(lb.box) == old:
                lb.box = new
    if mag.exists():
        mag.unlink()
    log = magic.run(c.tcl(mag), mag.parent, "draw_tap")
    if not mag.exists():
        raise VerifyError(f"Magic did not draw the tap cell {mag}\n{log[-1500:]}")
    fix_maskhints(c, mag)


def tap_height_error(tap: Path, row: str) -> str:
    """'' when a tap .mag is as tall as `row`, else why (naming the file)."""
    try:
        _, h = _size_dbu(tap)
    except VerifyError as e:
        return str(e)
    want = template(row)["site"]["height"]
    if h != int(round(want * 1000)):
        return f"{tap}: tap cell height {h / 1000:.3f} um is not the {row} row's {want} um"
    return ""


def user_tap(tap: Path, row: str, tap_row: str, tapdir: Path) -> Path:
    """The user's tap cell for `row`: copied (without its GDS_* properties,
    with its subcells) when it is of `row` (its own row, `tap_row`), else
    retarget to `row` (verify=False, as ensure_tap does with ours); its GDS
    beside it.  Made once per (file content, row) in tapdir/user_<name>_<hash>/<row>/."""
    tap = Path(tap).resolve()
    if not tap.exists():
        raise TapError(f"{tap}: no such tap cell")
    why = tap_height_error(tap, tap_row)
    if why:
        raise TapError(why)
    tapdir = Path(tapdir).resolve()
    tapdir.mkdir(parents=True, exist_ok=True)
    h = hashlib.sha1(tap.read_bytes()).hexdigest()[:10]
    folder = tapdir / f"user_{tap.stem}_{h}" / row
    with _lock(tapdir):
        out = folder / tap.name
        if out.exists() and out.with_suffix(".gds").exists():
            return out
        folder.mkdir(parents=True, exist_ok=True)
        if row == tap_row:
            _copy_with_subcells(tap, folder)
        else:
            from . import retarget_file
            r = retarget_file(tap, folder, src_row=tap_row, dst_row=row, verify=False)
            if not r.fitted:
                raise TapError(f"{tap}: the tap cell does not fit the {row} row: {r.reason.splitlines()[0]}")
            out = Path(r.out)
        _gds_of(out, "tap_gds")
        return out


def context_tap(src: Path, src_row: str, row: str, tapdir: Path, user=None, rt=None, notes=None) -> Path:
    """The tap a cell of `row` retargeted from `src` (of `src_row`) is
    checked between: the user's tap (`user`, for `row`: see user_tap); else,
    for the source's own row, our tap drawn to the source's rail widths
    (a rail the source does not draw across its width: the template's); for
    another row, that row's own tap (ensure_tap: the written cell's rails
    are the template's).  Our generator draws taps for SOURCE_ROW only: a
    source of another row with other rails than the template's is checked
    between that row's own tap, said in `notes` (a list, appended to)."""
    tapdir = Path(tapdir).resolve()
    if user:
        return user_tap(Path(user), row, src_row, tapdir)
    if row != src_row:
        return ensure_tap(row, tapdir / row)
    t = template(row)["rails"]
    got = rail_widths(src, rt)
    rails = {k: tuple(t[k] if v is None else v for v in got[k]) for k, _ in RAILS}
    words = ", ".join(f"{k} {b}/{tp} um" for k, (b, tp) in rails.items())
    for k, _ in RAILS:
        for side, v in zip(("bottom", "top"), got[k]):
            if v is None and notes is not None:
                notes.append(f"{src}: no {k.split('_')[0]} rail across the cell at its {side} edge: the "
                             f"tap drawn with the template's ({t[k]} um)")
    if all(v == (t[k], t[k]) for k, v in rails.items()):
        return ensure_tap(row, tapdir / row)
    if row != signoff.SOURCE_ROW:
        if notes is not None:
            notes.append(f"{src}: rails {words}; the {row} tap has the template's (our generator draws "
                         f"taps for {signoff.SOURCE_ROW} only; give your own with --tap)")
        return ensure_tap(row, tapdir / row)
    return rails_tap(row, tapdir, rails)


# properties that make Magic's `gds write` copy a cell's GDS from another file
# (a kit cell's .mag names the kit's own GDS) instead of writing its paint
GDS_COPY_PROPS = ("GDS_FILE", "GDS_START", "GDS_END")


def _copy_with_subcells(mag: Path, wd: Path, seen=None):
    """The cell and every subcell it uses (from beside it) into wd, without
    the GDS_* properties: the GDS the deck checks is the paint as Magic
    writes it, for a source as for a written cell."""
    seen = seen if seen is not None else set()
    if mag.name in seen:
        return
    seen.add(mag.name)
    keep = [ln for ln in mag.read_text().splitlines(keepends=True)
            if not (ln.startswith("string ") and ln.split()[1:2] and ln.split()[1] in GDS_COPY_PROPS)]
    (wd / mag.name).write_text("".join(keep))
    for ln in mag.read_text().splitlines():
        t = ln.split()
        if t[:1] == ["use"] and len(t) > 1:
            sub = mag.parent / f"{t[1]}.mag"
            if not sub.exists():
                raise VerifyError(f"{mag}: subcell {t[1]} not found beside it ({sub})")
            _copy_with_subcells(sub, wd, seen)


def foreign_children(wrapper: str, wd: Path) -> list:
    """[(cell, folder)] of every child a saved wrapper (.mag text) says Magic
    read from a folder other than wd ([]: every child is the copy in wd).
    Magic writes a folder on a `use` line only for a child it did not find
    beside the parent; a folder naming wd itself (absolute, or relative to
    the wrapper's own folder) is the copy."""
    wd = Path(wd).resolve()
    out = []
    for ln in wrapper.splitlines():
        t = ln.split()
        if t[:1] != ["use"] or len(t) < 4:
            continue
        where = Path(os.path.expanduser(os.path.expandvars(t[3])))
        if not where.is_absolute():
            where = wd / where
        if where.resolve() != wd:
            out.append((t[1], t[3]))
    return out


def drc_and_extract(mag: Path, tap: Path, wd: Path, extract=True):
    """Magic drc(full) of the cell between two taps (flattened) and, in the
    same run, its LVS extraction and its GDS (wd/<name>.gds, for the deck).
    Returns (count, [(n, why)], netlist)."""
    wd, mag, tap = Path(wd).resolve(), Path(mag).resolve(), Path(tap).resolve()
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    name = mag.stem
    # the cell and the tap are copied into the work folder, Magic's first
    # search place: the kit's library paths (set by the technology's rc
    # file) would otherwise give a cell of the same name, e.g. the kit's own
    # source of an identity retarget, instead of the file to check
    seen = set()
    _copy_with_subcells(mag, wd, seen)
    _copy_with_subcells(tap, wd, seen)          # a user's tap may have subcells too
    mag, tap = wd / mag.name, wd / tap.name
    top = "vwrap_" + re.sub(r"\W", "_", name)
    sp = wd / f"{name}.lvs.spice"
    s = signoff.tapwrap_tcl(top, mag, tap) + "\n" + magic.drc_script(top) + "\n" + BOXES_TCL
    if extract:
        s += "\n" + signoff.extract_tcl(name, sp)
    gds = wd / f"{name}.gds"
    s += f"\nload {name}\ngds write {gds}"
    out = magic.run(s, wd, "verify")
    # the run must have read the copies: the saved wrapper names the folder
    # of every child Magic took from elsewhere (a cell found there is a wrong check)
    wrap = wd / f"{top}.mag"
    if not wrap.exists():
        raise VerifyError(f"{mag}: Magic wrote no wrapper (log {wd}/_verify.log)")
    foreign = foreign_children(wrap.read_text(), wd)
    if foreign:
        raise VerifyError(f"{mag}: Magic read " + ", ".join(f"{c} from {f}" for c, f in foreign)
                          + f", not the copy in {wd}")
    try:
        n, why = magic.parse_drc(out)
    except RuntimeError as e:
        raise VerifyError(f"{mag}: Magic DRC gave no count (log {wd}/_verify.log)") from e
    boxes = parse_boxes(out)
    if boxes is not None:
        (wd / BOXES_FILE).write_text(json.dumps(boxes))
    if extract and not sp.exists():
        raise VerifyError(f"{mag}: Magic wrote no extraction (log {wd}/_verify.log)")
    if not gds.exists():
        raise VerifyError(f"{mag}: Magic wrote no GDS (log {wd}/_verify.log)")
    return n, why, (sp if extract else None)


# every error box of Magic's drc(full) (`drc listall why`), with the size of
# its unit in um: where the errors are (`source_context`)
BOXES_TCL = "\n".join([
    'puts "FUSTR_DRC_SCALE [cif scale out]"',
    'foreach {why boxes} [drc listall why] { foreach b $boxes { puts "FUSTR_DRC_ALLBOX $b" } }'])
BOXES_FILE = "drc_boxes.json"


def parse_boxes(out: str):
    """[[x1, y1, x2, y2] um] of the FUSTR_DRC_ALLBOX lines of a Magic run
    (BOXES_TCL), None when the run printed no scale."""
    scale, boxes = None, []
    for ln in out.splitlines():
        if ln.startswith("FUSTR_DRC_SCALE "):
            scale = float(ln.split()[1])
        elif ln.startswith("FUSTR_DRC_ALLBOX "):
            boxes.append([int(v) for v in ln.split()[1:5]])
    if scale is None:
        return None
    return [[round(v * scale, 4) for v in b] for b in boxes]


def lvs(lay: Path, lay_name: str, ref: Path, ref_name: str, wd: Path):
    """(ok, message): netgen of two extracted netlists; device-free cells by pins."""
    if device_free(lay, lay_name) and device_free(ref, ref_name):
        return signoff.ports_verdict(signoff.subckt_ports(lay, lay_name), signoff.subckt_ports(ref, ref_name))
    return signoff.netgen_lvs(lay, lay_name, ref, ref_name, wd)


def device_free(sp: Path, name: str) -> bool:
    """Does the extracted .subckt hold no device (no X or M line)?"""
    return not re.search(r"^[XM]", _body(sp, name), re.M)


def _body(sp: Path, name: str) -> str:
    txt = sp.read_text()
    m = re.search(rf"^\.subckt {re.escape(name)}\b.*?^\.ends", txt, re.M | re.S)
    if not m:
        raise VerifyError(f"{sp}: no .subckt {name}")
    return "\n".join(ln for ln in m.group(0).splitlines()[1:])


def _size_dbu(mag: Path, dbu=0.001):
    """(width, height) of a cell from its FIXED_BBOX, in GDS database units."""
    txt = Path(mag).read_text()
    m = re.search(r"^magscale (\d+) (\d+)", txt, re.M)
    unit = 0.01 * (int(m.group(1)) / int(m.group(2)) if m else 1.0)
    b = re.search(r"FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", txt)
    if not b:
        raise VerifyError(f"{mag}: no FIXED_BBOX property (the cell's outline)")
    x1, y1, x2, y2 = map(int, b.groups())
    if (x1, y1) != (0, 0):
        raise VerifyError(f"{mag}: FIXED_BBOX does not start at 0 0")
    return int(round(x2 * unit / dbu)), int(round(y2 * unit / dbu))


CONTEXTS = ("alone", "tap", "abut")


def contexts(cell_gds: Path, cell_mag: Path, tap: Path, out_gds: Path, tag: str) -> Path:
    """The GDS the deck checks for one cell: top cells <tag>__alone (the cell
    by itself: what is wrong inside it), <tag>__tap (tap | cell | tap) and
    <tag>__abut (rows flipped below and above a normal row, each tap | cell |
    cell | X-mirrored cell | cell | tap), assembled from the cells' own GDS
    as a P&R merge does.  `tap` is the tap's .mag (its GDS beside it)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001

    def take(gds, name):
        src = kdb.Layout()
        src.read(str(gds))
        sc = src.cell(name)
        if sc is None:
            raise VerifyError(f"{gds}: no cell {name}")
        c = ly.create_cell(name)
        c.copy_tree(sc)
        return c
    cell = take(cell_gds, Path(cell_mag).stem)
    tapc = take(Path(tap).with_suffix(".gds"), Path(tap).stem)
    W, H = _size_dbu(cell_mag)
    Wt, Ht = _size_dbu(tap)
    if Ht != H:
        raise VerifyError(f"{cell_mag}: height {H / 1000:.3f} um, its row's tap {tap} {Ht / 1000:.3f} um")
    T = kdb.Trans

    def place(top, seq, row):
        """row 0: normal; 1: flipped about y = H (above); -1: about y = 0 (below)."""
        x = 0
        for c, w, mx in seq:
            if row == 0:
                t = T(T.M90, x + w, 0) if mx else T(T.R0, x, 0)
            else:
                y = 2 * H if row == 1 else 0
                t = T(T.R180, x + w, y) if mx else T(T.M0, x, y)
            top.insert(kdb.CellInstArray(c.cell_index(), t))
            x += w
    t0 = ly.create_cell(f"{tag}__alone")
    place(t0, [(cell, W, False)], 0)
    t1 = ly.create_cell(f"{tag}__tap")
    place(t1, [(tapc, Wt, False), (cell, W, False), (tapc, Wt, False)], 0)
    t2 = ly.create_cell(f"{tag}__abut")
    seq = [(tapc, Wt, False), (cell, W, False), (cell, W, False), (cell, W, True), (cell, W, False),
           (tapc, Wt, False)]
    for row in (-1, 0, 1):
        place(t2, seq, row)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    # only the contexts are top cells of the file (the deck checks each)
    for c in list(ly.top_cells()):
        if c.name not in (t0.name, t1.name, t2.name):
            raise VerifyError(f"{out_gds}: stray top cell {c.name}")
    ly.write(str(out_gds))
    return out_gds


def deck(items, work: Path, threads=None, log=None):
    """The kit's KLayout deck, once over a batch.  items: {key: (gds, tag)}
    from `contexts`; returns {key: {context: {rule: n}}}.  A marker the deck
    reports in no cell of the batch is a fault (VerifyError), never dropped."""
    from .. import kdrc
    if not items:
        return {}
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    threads = threads or len(os.sched_getaffinity(0))
    files = sorted({str(Path(g).resolve()) for g, _ in items.values()})
    res = kdrc.check(files, threads=threads, workdir=str(work), log=log or (lambda m: None))
    return deck_counts(res.counts, items, res.reports[0] if res.reports else "-")


def deck_counts(counts: dict, items, report="-"):
    """The deck's counts ({key: {rule: n}} of kdrc, a marker in no cell
    under kdrc.UNPLACED) -> {item key: {context: {rule: n}}}.  Every marker
    counts: one in no cell of the batch, or a context the deck did not
    report, is a fault (VerifyError)."""
    from .. import kdrc
    lost = counts.get(kdrc.UNPLACED) or {}
    if lost:
        raise VerifyError(f"KLayout deck: {sum(lost.values())} marker(s) in no cell "
                          f"of the batch ({lost}; report {report})")
    out = {}
    for key, (g, tag) in items.items():
        g = str(Path(g).resolve())
        d = {}
        for ctx in CONTEXTS:
            top = f"{tag}__{ctx}"
            got = counts.get(f"{g}::{top}", counts.get(top))
            if got is None:
                raise VerifyError(f"KLayout deck: no result for {top} of {g}")
            d[ctx] = dict(got)
        out[key] = d
    return out


def deck_total(d: dict) -> int:
    """Markers of one cell over its contexts ({context: {rule: n}})."""
    return sum(sum(c.values()) for c in d.values())


def deck_words(d: dict) -> str:
    """'tap: psdm.2 x 2; abut: ...' of the contexts with markers ('' when clean)."""
    return "; ".join(f"{ctx}: " + ", ".join(f"{r} x {n}" for r, n in sorted(c.items()))
                     for ctx, c in d.items() if c)


def source_reference(src: Path, row: str, wd: Path, tapdir: Path, user_tap=None, tap=None):
    """The source cell as drawn, in its own context: its Magic DRC between
    two copies of its tap (context_tap: the user's tap `user_tap`, or ours
    drawn to the source's rails; `tap` a tap already made), with Magic's
    error boxes and the tap|cell joints (um, in the wrapper), its
    extraction, its GDS and the deck's contexts of it."""
    src = Path(src)
    notes = []
    tap = Path(tap) if tap else context_tap(src, row, row, tapdir, user_tap, notes=notes)
    n, why, sp = drc_and_extract(src, tap, wd)
    wd = Path(wd).resolve()
    ctx = contexts(wd / f"{src.stem}.gds", src, tap, wd / "contexts.gds", _tag(src.stem))
    bx = wd / BOXES_FILE
    wt, w = _size_dbu(tap)[0] / 1000, _size_dbu(src)[0] / 1000
    return {"drc": n, "drc_why": why, "netlist": sp, "name": src.stem, "deck_gds": str(ctx),
            "deck_tag": _tag(src.stem), "gds": str(wd / f"{src.stem}.gds"), "tap": str(tap),
            "boxes": json.loads(bx.read_text()) if bx.exists() else None,
            "joints": [round(wt, 4), round(wt + w, 4)], "notes": notes}


CONTEXT_DIRTY = "context dirty: the tap does not match the cell"


def own_boxes(boxes, joints) -> list:
    """The Magic error boxes ([x1, y1, x2, y2] um in the tap | cell | tap
    wrapper) that lie in the cell itself: strictly inside its outline in x,
    touching neither joint (`joints`: the x of the two tap|cell joints)."""
    a, b = joints
    return [bx for bx in boxes if a < bx[0] and bx[2] < b]


def source_context(drc_n, boxes, joints, deck) -> str:
    """Whose are a source's errors in its own context (its tap | cell | tap):
      'clean'        Magic drc(full) 0 and the deck 0 in every context;
      CONTEXT_DIRTY  the errors sit at the joints with the tap, not in the
                     cell: the deck finds nothing in the cell alone (`alone`
                     0), every Magic error box touches a tap|cell joint or
                     lies in a tap (own_boxes: none strictly inside the
                     cell), and every rule the deck reports in abutment it
                     reports between the taps too (the cell beside itself
                     adds no rule of its own);
      'dirty'        anything else (an error inside the cell, Magic errors
                     without their boxes);
      ''             not judged (the deck did not run on the source).
    drc_n: Magic's count; boxes: Magic's boxes (None: not known); joints:
    the two tap|cell joint x; deck: {context: {rule: n}} of the source."""
    if deck is None:
        return ""
    if drc_n == 0 and deck_total(deck) == 0:
        return "clean"
    if sum(deck.get("alone", {}).values()):
        return "dirty"
    if drc_n and (not boxes or joints is None or own_boxes(boxes, joints)):
        return "dirty"
    if not set(deck.get("abut", {})) <= set(deck.get("tap", {})):
        return "dirty"
    return CONTEXT_DIRTY


def _tag(name: str) -> str:
    return "v_" + re.sub(r"\W", "_", name)


def verify(out: Path, row: str, ref: dict, wd: Path, tapdir: Path, rt=None, tap=None):
    """Check a written cell (Magic, LVS, hint; the deck's input written, the
    deck itself run by `deck` over a batch) between two copies of `tap`
    (default: our tap of the row); returns {drc, drc_why, lvs_ok, lvs, hint,
    deck_gds, deck_tag, gds, tap, ok}, ok of the parts checked here."""
    tap = Path(tap) if tap else ensure_tap(row, tapdir / row)
    out, wd = Path(out).resolve(), Path(wd).resolve()
    n, why, sp = drc_and_extract(out, tap, wd)
    ctx = contexts(wd / f"{out.stem}.gds", out, tap, wd / "contexts.gds", _tag(out.stem))
    ok_lvs, msg = lvs(sp, out.stem, ref["netlist"], ref["name"], wd)
    hint = hint_check(out, rt) if rt is not None else []
    return {"drc": n, "drc_why": why, "lvs_ok": ok_lvs, "lvs": msg, "hint": hint,
            "deck_gds": str(ctx), "deck_tag": _tag(out.stem), "gds": str(wd / f"{out.stem}.gds"),
            "tap": str(tap), "ok": n == 0 and ok_lvs and not hint}


def hint_check(mag: Path, rt) -> list:
    """hvtp.4 of a written cell (fustr.retarget.checks.hint_spacing on the
    .mag as written): its violations, [] when clean."""
    from . import checks, model
    return checks.hint_spacing(model.read(mag, rt.known_types()), rt)
