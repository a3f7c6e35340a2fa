"""fustr.retarget: .mag + rule table -> a cell on another row template, by
constraint-graph compaction (y into the target height, then x).

The stages, one module each:
    read         .mag -> shapes (every type of the cell's Magic technology)
    constraints  the x and y constraint graphs from rules/sky130.yaml
    solve        longest path; each edge placed as near its aim as the rules allow
    write        shapes -> .mag
    verify       Magic drc(full) between tap cells + netgen LVS against the source
around them: cuts (contacts and rails between passes), moves (what is tried
on a failing chain), and here `retarget` (the passes and the moves) and
`retarget_file` (one file, one outcome: fitted / failed / unfit / refused).

A cell is first compacted with every shape keeping its drawn place among the
shapes it touches (cuts included).  When y does not fit, moves on the failing
chain are tried (see `retarget`): cuts separated from their material (a cut
may then slide inside the shapes that enclose it), a directional enclosure
met on the other axis, a pair of shapes offset or set side by side in x.
Transistor W/L are never changed; a cell no move fits is reported with the
chain that is too long.  Checks no deck makes: fustr.retarget.checks; the
clock goal: fustr.retarget.clock.

    from fustr.retarget import retarget_file
    res = retarget_file("build/hd272/mag/fustr_hd__inv_1.mag", "build/hd238/mag")
"""
from __future__ import annotations

import bisect
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..layout import template
from . import model, rules as rules_mod
from . import implants, names
from .constraints import AxisPass, directional_choices
from .cuts import _restitch, _unstitch, decouple, merge_plain, rail_edges, recouple
from .moves import _flip, _links, _relief
from .read import prop_where
from .solve import Infeasible


class RetargetError(Exception):
    pass


@dataclass
class Result:
    cell: str                 # source cell name
    name: str                 # target cell name
    fitted: bool
    reason: str = ""
    src_area: float = 0.0     # um2
    dst_area: float = 0.0
    src_w: float = 0.0
    dst_w: float = 0.0
    seconds: float = 0.0
    rects: int = 0
    nodes: int = 0
    arcs: int = 0
    notes: list = field(default_factory=list)
    out: str = ""
    chain: list = field(default_factory=list)
    excess_um: float = 0.0
    axis: str = ""
    outcome: str = ""         # fitted / unchanged / unfit / refused / failed (unverified: written, not checked)
    verify: dict = field(default_factory=dict)
    verify_s: float = 0.0     # seconds of the verification (not in `seconds`)
    errors: list = field(default_factory=list)
    src: str = ""
    src_row: str = ""
    dst_row: str = ""
    # the written cell geometry-identical to the source (fustr.retarget.compare,
    # every layer and label of the GDS Magic writes of each); None: not compared
    unchanged: bool | None = None
    # the source in its own context (verify.source_context): clean / dirty /
    # verify.CONTEXT_DIRTY ('': not judged), reported apart from the outcome
    source: str = ""
    tap: str = ""             # the user's tap cell (--tap), '' for ours

    @property
    def ratio(self):
        return self.dst_area / self.src_area if self.fitted and self.src_area else None

    @property
    def wider(self) -> bool:
        """A fitted cell wider than its source (flagged in every report)."""
        return self.outcome == "fitted" and self.dst_w > self.src_w + 1e-9


def _value_map(src_t, dst_t, U):
    """Template y values (implant / hint band edges) of the source row and
    their counterparts in the target row."""
    vm = {}
    Hs, Hd = U(src_t["site"]["height"]), U(dst_t["site"]["height"])

    def put(a, b, key):
        if a in vm and vm[a] != b:
            raise RetargetError(f"templates {src_t['name']}/{dst_t['name']}: band edge {a} maps to "
                                f"{vm[a]} and {b} ({key})")
        vm[a] = b
    for key, val in src_t["implants"].items():
        dv = dst_t["implants"].get(key)
        if dv is None:
            raise RetargetError(f"template {dst_t['name']}: implants.{key} missing")
        if isinstance(val, (int, float)):
            # a strip of that height along the top edge
            put(Hs - U(val), Hd - U(dv), key)
            continue
        sv = val if isinstance(val[0], list) else [val]
        dv = dv if isinstance(dv[0], list) else [dv]
        for a, b in zip(sv, dv):
            put(U(a[0]), U(b[0]), key)
            put(U(a[1]), U(b[1]), key)
    return vm


def _hint_map(cell, src_t, dst_t, unit):
    """Target mask hints: y edges on template band edges map to the target
    template; other hints follow the compacted geometry ('free')."""
    U = lambda v: int(round(v / unit))
    vm = _value_map(src_t, dst_t, U)
    out, bands, free = {}, {}, {}
    for layer, rs in cell.hints.items():
        for r in rs:
            if r[1] in vm and r[3] in vm:
                out.setdefault(layer, []).append([r[0], vm[r[1]], r[2], vm[r[3]]])
                bands.setdefault(layer.lower(), []).append(((r[1], r[3]), (vm[r[1]], vm[r[3]])))
            else:
                free.setdefault(layer, []).append(list(r))
    return out, bands, free


def _mapper(pairs):
    """Monotone map of coordinates from (drawn, compacted) edge pairs."""
    by = {}
    for o, n in pairs:
        by.setdefault(o, []).append(n)
    xs = sorted(by)
    ys = [sorted(by[x])[len(by[x]) // 2] for x in xs]

    def f(v):
        i = bisect.bisect_left(xs, v)
        if i < len(xs) and xs[i] == v:
            return ys[i]
        if i == 0:
            return ys[0] + (v - xs[0])
        if i == len(xs):
            return ys[-1] + (v - xs[-1])
        x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
        return int(round(y0 + (y1 - y0) * (v - x0) / (x1 - x0)))
    return f


def retarget(cell: model.CellGeom, rt, src_t, dst_t, max_relief=40):
    """Compact a cell (on a copy): y into the target row, then x.  When y
    cannot fit, moves are tried in turn on the failing chain:
      separate  every cut separated from its material (decouple): the cut may
                move inside its enclosing shapes instead of keeping its drawn
                place among them (made once, kept);
      flip      a directional enclosure on the chain met on the other axis;
      relief    a corner or stacked spacing on the chain removed by an x pass
                that pushes that pair apart first.
    A flip or relief that does not shorten the failing chain, or that the x
    pass cannot meet, is withdrawn."""
    names.index(cell, rt)           # the drawing's polygons and devices, for the chains
    moves, tried = [], set()
    best = None
    for attempt in range(max_relief + 1):
        demands = [m[1] for m in moves if m[0] == "relief"]
        flips = {m[1] for m in moves if m[0] == "flip"}
        sep = any(m[0] == "separate" for m in moves)
        try:
            c, info = _compact(cell, rt, src_t, dst_t, demands, flips, sep)
            info["relief"] = len(demands)
            info["flips"] = len(flips)
            info["separated"] = sep
            return c, info
        except Infeasible as e:
            stage = getattr(e, "stage", "")
            last = moves[-1][0] if moves else None
            if stage == "relief":
                moves.pop()
            elif stage == "x" and last in ("flip", "separate"):
                moves.pop()
            elif stage == "y" and last is not None and e.kind != "bound":
                # a move that makes the constraints contradict themselves (a
                # positive cycle, kept dimensions in conflict) is the move's
                # fault, never the cell's reason: withdrawn
                moves.pop()
            elif stage == "y":
                # progress: a shorter failing chain, or (the same excess) another
                # chain, the one before met (symmetric halves of a cell)
                if best is None or last in (None, "separate") or e.excess < best.excess or \
                        (e.excess == best.excess and _links(e) != _links(best)):
                    best = e
                else:
                    moves.pop()
            else:
                raise
            if best is None:
                raise
            if "separate" not in tried:
                tried.add("separate")
                moves.append(("separate", None))
                continue
            f = _flip(best.chain, best.cell, rt, tried, getattr(best, "shape_of", {}))
            if f is not None:
                tried.add(f)
                moves.append(("flip", f))
                continue
            d = _relief(best.chain, best.cell, tried, rt.groups, best.excess)
            if d is None:
                raise best
            tried.add((d[0], d[1], d[2]))
            moves.append(("relief", d))
    raise best


def _compact(cell, rt, src_t, dst_t, demands, flips=(), separate=False):
    c = cell.copy()
    unit = c.unit
    U = lambda v: int(round(v / unit))
    if U(src_t["site"]["height"]) != c.H:
        raise RetargetError(f"{prop_where(c.path, 'FIXED_BBOX')}: height {c.H * unit:.3f} um "
                            f"(FIXED_BBOX) is not the {src_t['name']} row ({src_t['site']['height']} um)")
    # rail contacts: kept as drawn on the source's own row (its grid is the
    # row's); for another row taken out and put back on that row's grid
    # where the source had them
    same_row = src_t["name"] == dst_t["name"]
    rails = None if same_row else _unstitch(c, rt, src_t, U)
    if separate:
        decouple(c, rt)
        merge_plain(c, rt)
    hints, bands, free = _hint_map(c, src_t, dst_t, unit)
    vm0 = _value_map(src_t, dst_t, U)
    c.hints = {k: [list(r) for r in rs if r[1] in vm0 and r[3] in vm0] for k, rs in c.hints.items()}
    c.hints = {k: v for k, v in c.hints.items() if v}
    # hints of the cell's own whose pseudo type the rule table knows are compacted as shapes
    nid = max((s.id for s in c.shapes), default=0) + 1
    for layer in list(free):
        t = f"hint_{layer}"
        if t in rt.type_groups:
            for r in free.pop(layer):
                c.shapes.append(model.Shape(t, list(r), nid))
                nid += 1
    choices = directional_choices(c, rt)
    for key in flips:
        choices[key] = "x"
    info = {"nodes": 0, "arcs": 0, "notes": [], "relief": len(demands)}
    li_half = 0          # a pin contains the track centre line
    grid_d = dst_t["routing_grid"]
    fixed = []
    for layers, key in (({"nwell", "pwell"}, ("nwell", "y_bottom")), ({"nwell", "pwell"}, ("pwell", "y_top"))):
        fixed.append((layers, U(src_t[key[0]][key[1]]), U(dst_t[key[0]][key[1]]),
                      f"template {dst_t['name']} {key[0]} edge", True))
    # rails: their inner edges sit at half the template rail width from the
    # cell edge (a source drawn with other rails: its own inner edges, as drawn)
    for key, grp in (("met1_width", "m1"), ("li1_width", "li")):
        ts = rt.groups[grp] - rt.groups.get("licon", set())
        hs, hd = U(src_t["rails"][key] / 2), U(dst_t["rails"][key] / 2)
        Hs, Hd = U(src_t["site"]["height"]), U(dst_t["site"]["height"])
        bot, top = rail_edges(c, rt, grp)
        b_src = hs if bot is None else bot[1]
        t_src = Hs - hs if top is None else top[0]
        if same_row:
            # on its own row a cell keeps the rails it is drawn with
            fixed.append((ts, b_src, b_src, f"rail ({key}) as drawn", False))
            fixed.append((ts, t_src, t_src, f"rail ({key}) as drawn", False))
            continue
        why = f"template {dst_t['name']} rail ({key})"
        fixed.append((ts, b_src, hd, why, False))
        fixed.append((ts, t_src, Hd - hd, why, False))
        # a rail drawn wider or narrower than the template's: its outer edges
        # too become the target template's
        if bot is not None and bot[0] != -hs:
            fixed.append((ts, bot[0], -hd, why, False))
        if top is not None and top[1] != Hs + hs:
            fixed.append((ts, top[1], Hd + hd, why, False))
    strips = {}
    for hc in rt.hint_cuts:
        key = f"{hc['hint'].lower()}_top_strip"
        if key in src_t["implants"] and key in dst_t["implants"]:
            strips[hc["hint"]] = (U(src_t["site"]["height"] - src_t["implants"][key]),
                                  U(dst_t["site"]["height"] - dst_t["implants"][key]))
    spec_y = {"extent": U(dst_t["site"]["height"]), "extent_why": f"row height {dst_t['site']['height']} um",
              "fixed_edges": fixed, "bands": bands, "strips": strips}
    spec_x = {"extent": None, "pitch": U(dst_t["site"]["width"]),
              "cut_bands": {hc["hint"]: U(src_t["implants"][hc["hint"].lower()][0])
                            for hc in rt.hint_cuts if hc["hint"].lower() in src_t["implants"]},
              "pin_grid": (U(grid_d["x_offset"]), U(grid_d["x_pitch"]), li_half)}
    pitch = spec_x["pitch"]
    if function_width(cell, rt):
        sites = _sites(cell, U(src_t["site"]["width"]))
        spec_x["extent"] = sites * pitch
        spec_x["extent_why"] = f"{sites} sites kept (a cell whose width is its function)"
    elif src_t["name"] == dst_t["name"]:
        spec_x["extent"] = cell.W
        spec_x["extent_why"] = f"source width {cell.W * unit:.3f} um kept (retarget to its own row)"
    # the same row: every edge aims at its drawn place (a cell that meets
    # every rule comes back unchanged); another row: at its compacted place
    spec_y["target"] = spec_x["target"] = "drawn" if src_t["name"] == dst_t["name"] else "compact"
    stages = [("y", spec_y, "y"), ("x", spec_x, "x")]
    cut_body = {}
    for hc in rt.hint_cuts:
        band = src_t["implants"].get(hc["hint"].lower())
        rs = c.hints.get(hc["hint"], [])
        if band and rs:
            lo = U(band[0])
            b = [r for r in rs if r[1] == lo]
            if b:
                cut_body[hc["hint"]] = list(b[0])
    if demands:
        stages.insert(0, ("x", dict(spec_x, demands=demands), "relief"))
    for axis, spec, stage in stages:
        p = AxisPass(c, rt, axis, spec, choices)
        try:
            g = p.build()
            pos = g.solve()
        except Infeasible as e:
            e.stage, e.cell = stage, c
            e.shape_of = {n: c.shapes[i].id for lst in (p.lo, p.hi) for i, n in enumerate(lst)}
            raise
        info["nodes"] += len(g.names)
        info["arcs"] += len(g.arcs) + len(g.eqs)
        info["notes"] += p.notes
        mp = _mapper([(g.orig[n], pos[n]) for n in p.lo + p.hi])
        k = 1 if axis == "y" else 0
        if rails is not None and axis == "x":
            rails["x"] = {r: [mp(x) for x in xs] for r, xs in rails["x"].items()}
        for rs in free.values():
            for r in rs:
                r[k], r[k + 2] = mp(r[k]), mp(r[k + 2])
        # non-mask paint (e.g. comment): mapped by the devices, cuts and cell edges (a monotone
        # map), kept inside the outline, never lost
        nm_map = c.nonmask and model.monotone_map(model.anchor_pairs(
            c.shapes, p.lo, p.hi, (p.BL, p.BH), g.orig, pos, rt.devices | set(rt.contacts)))
        ext = p.apply(pos)
        if c.nonmask:
            model.follow_axis(c.nonmask, k, nm_map, ext)
        if axis == "y":
            c.H = ext
        else:
            # template hints (source y, current x): full-width ones follow the
            # width, a cut band is rebuilt from its compacted cuts
            for k, rs in c.hints.items():
                body = cut_body.get(k)
                keep = []
                for r in rs:
                    if body is not None and k in p.cuts_out and r[1] == body[1]:
                        continue
                    if r[2] == c.W:
                        r[2] = ext
                    keep.append(r)
                if body is not None and k in p.cuts_out:
                    x = 0
                    for a, b in sorted(p.cuts_out[k]):
                        if a > x:
                            keep.append([x, body[1], a, body[3]])
                        x = max(x, b)
                    if x < ext:
                        keep.append([x, body[1], ext, body[3]])
                c.hints[k] = keep
            c.W = ext
        # shapes squeezed to nothing are gone (their material is covered by neighbours)
        kept = []
        for s in c.shapes:
            if s.b[0] < s.b[2] and s.b[1] < s.b[3]:
                kept.append(s)
            elif s.t in rt.contacts or s.t in rt.devices:
                raise RetargetError(f"{c.path}: internal: {s.t} lost its size")
        c.shapes = kept
        c.labels_checked = True
        if separate:
            ids = {s.id for s in kept}
            c.fills = {k: (v if v in ids else None) for k, v in c.fills.items()}
            merge_plain(c, rt)
    vm = _value_map(src_t, dst_t, U)
    hints = {k: [[r[0], vm[r[1]], r[2], vm[r[3]]] for r in rs] for k, rs in c.hints.items()}
    for k, rs in free.items():
        hints.setdefault(k, []).extend(rs)
    keep = []
    for s_ in c.shapes:
        if s_.t.startswith("hint_"):
            hints.setdefault(s_.t[len("hint_"):], []).append(list(s_.b))
        else:
            keep.append(s_)
    c.shapes = keep
    c.hints = hints
    if separate:
        recouple(c, rt)
    if rails is not None:
        _restitch(c, rt, dst_t, U, rails)
    return c, info


def _sites(cell, pitch):
    if cell.W % pitch:
        raise RetargetError(f"{cell.path}: width {cell.W * cell.unit:.3f} um is not a whole number of "
                            f"{pitch * cell.unit:.2f} um sites")
    return cell.W // pitch


def function_width(cell, rt):
    """A cell whose width is its function (fill, decap, tap, spacer): no
    devices, no signal pin, or a LEF class SPACER / WELLTAP."""
    cls = dict(cell.props).get("LEFclass", "")
    if any(k in cls for k in ("SPACER", "WELLTAP")):
        return True
    if not any(s.t in rt.devices for s in cell.shapes):
        return True
    return not any(model.signal_pin(lb) for lb in cell.labels)


def target_name(src_name, src_t, dst_t, prefix=None):
    """(short name, written name).  Our library's cells (the source row's
    prefix) take the target row's prefix; any other cell keeps its name, or
    takes `prefix` in place of the part before its '__'."""
    lib = src_t["library_prefix"] + "__"
    if prefix is None and src_name.startswith(lib):
        short = src_name[len(lib):]
        return short, f"{dst_t['library_prefix']}__{short}"
    if not prefix:
        return src_name, src_name
    base = src_name.split("__", 1)[1] if "__" in src_name else src_name
    return src_name, f"{prefix}__{base}"


def rows():
    """The row templates (templates/*.yaml), by name."""
    from ..layout import DATA
    return {p.stem: template(p.stem) for p in sorted((DATA / "templates").glob("*.yaml"))}


def source_row(cell):
    """The row a cell is drawn for: the template whose height is the cell's."""
    for name, t in rows().items():
        if int(round(t["site"]["height"] / cell.unit)) == cell.H:
            return name
    known = ", ".join(f"{n} {t['site']['height']} um" for n, t in rows().items())
    raise model.Refused(f"{prop_where(cell.path, 'FIXED_BBOX')}: height {cell.H * cell.unit:.3f} um "
                        f"(FIXED_BBOX) is not the height of a row we know ({known})")


OUTCOMES = ("fitted", "unfit", "refused", "failed", "unchanged")


def retarget_file(src, outdir, rules_path=None, src_row=None, dst_row="hd238",
                  rt=None, prefix=None, verify=True, workdir=None, tapdir=None,
                  ref=None, deck=True, tap=None) -> Result:
    """Retarget one .mag file.  One outcome (Result.outcome):
      fitted    written to <outdir>/<name>.mag and verified (Magic drc(full) 0
                between taps, netgen LVS match against the source's extraction);
                an unchanged cell (below) whose verification is clean too;
      unchanged the written cell is geometry-identical to its source
                (Result.unchanged: fustr.retarget.compare) and its
                verification finds errors: they are the source's own in that
                context (listed), never the retargeter's; written to
                <outdir>/unchanged/<name>.mag;
      failed    written but its own verification finds errors (listed);
      unfit     no placement meets the rules: the constraint chain and excess;
      refused   the input uses something the retargeter does not support.
    Result.source says apart whether the source itself is clean in its own
    context, dirty, or dirty only at the joints with the tap
    (verify.source_context).
    Bad input (a malformed .mag, an unknown type, a `tap` whose height is not
    the source's row's: verify.TapError) raises; any other exception is a
    fault of the retargeter and propagates.
    `tap`: the user's tap cell (.mag): the source and an identity result are
    checked between copies of it, a result of another row between copies of
    it retargeted to that row; default: our tap, drawn to the source's rail
    widths for the source's row (verify.context_tap).
    `ref`: the source's verification reference when already made
    (fustr.retarget.verify.source_reference); deck=False: the KLayout deck
    is left to `deck_results` over a batch (outcome 'unverified' till then).
    A failed cell is written to <outdir>/failed/<name>.mag."""
    t0 = time.time()
    rt = rt or rules_mod.load(rules_path or rules_mod.DEFAULT)
    src = Path(src)
    res = Result(src.stem, src.stem, False)
    try:
        cell = model.read(src, rt.known_types())
        src_row = src_row or source_row(cell)
        src_t, dst_t = template(src_row), template(dst_row)
        res.cell, res.name = target_name(cell.name, src_t, dst_t, prefix)
    except model.Refused as e:
        res.outcome, res.reason = "refused", str(e)
        res.seconds = time.time() - t0
        return res
    if tap:
        from . import verify as V
        why = V.tap_height_error(Path(tap).resolve(), src_row)
        if why:
            raise V.TapError(f"{why} (the row of {src})")
        res.tap = str(Path(tap).resolve())
    outdir = Path(outdir).resolve()
    for stale in (outdir / f"{res.name}.mag", outdir / "failed" / f"{res.name}.mag",
                  outdir / "unchanged" / f"{res.name}.mag"):
        if stale.exists():
            stale.unlink()      # a cell that no longer fits leaves no old layout behind
    res.rects, res.src_area, res.src_w = len(cell.shapes), cell.area_um2(), cell.W * cell.unit
    res.notes = list(cell.read_notes)
    try:
        new, info = retarget(cell, rt, src_t, dst_t)
    except Infeasible as e:
        res.outcome, res.reason = "unfit", str(e)
        res.chain = [ln.strip() for ln in str(e).splitlines()[1:]]
        res.excess_um = e.excess * e.scale
        res.axis = str(e).split(":", 1)[0]
        res.seconds = time.time() - t0
        return res
    except (RetargetError, model.Refused) as e:
        res.outcome, res.reason = "refused", str(e)
        res.seconds = time.time() - t0
        return res
    new.name = res.name
    new.props = [(k, dst_t["site"]["name"] if k == "LEFsite" else v) for k, v in new.props]
    skipped = []
    implants.close_edges(new, rt, dst_t, log=skipped)
    res.notes += [f"implant joint left alone: {w}" for w in skipped]
    out = Path(outdir) / f"{res.name}.mag"
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    model.write(new, out)
    res.out = str(out)
    res.dst_area, res.dst_w = new.area_um2(), new.W * new.unit
    res.nodes, res.arcs, res.notes = info["nodes"], info["arcs"], res.notes + info["notes"]
    w_err = width_error(new.W, new.unit, dst_t["site"]["width"])
    if w_err:
        res.errors.append(w_err)
    res.src, res.src_row, res.dst_row = str(src), src_row, dst_row
    res.seconds = time.time() - t0
    res.outcome = "unverified"
    if verify:
        verify_result(res, rt, workdir or outdir / "verify", tapdir or outdir / "verify" / "_taps", ref,
                      deck=deck)
    else:
        _settle(res)            # written, not verified (asked not to): fitted means "written"
        if res.errors:
            _final(res)         # failed before any verification
    return res


def width_error(W: int, unit: float, site_um: float) -> str:
    """'' when a written width (W .mag units of `unit` um) is a whole number
    of the row's sites (`site_um`, the template's site width), else why."""
    pitch = int(round(site_um / unit))
    if W % pitch:
        return f"width {W * unit:.3f} um is not a whole number of {site_um} um sites"
    return ""


def verify_errors(v: dict) -> list:
    """The errors of a written cell's verification by Magic, netgen and the
    hint check (v: {drc, drc_why, lvs_ok, lvs, hint} of verify.verify,
    drc_why as 'n x why' words): Magic drc(full) 0, LVS match and no hvtp.4
    hit are clean ([])."""
    out = []
    if v["drc"] != 0:
        out.append(f"Magic drc(full) {v['drc']}: " + "; ".join(v.get("drc_why", [])))
    if not v["lvs_ok"]:
        out.append(f"LVS against the source: {v['lvs']}")
    for h in v["hint"]:
        out.append(f"{h[0]}: gate {h[1]} {h[3]:.3f} um from {h[2]}")
    return out


def deck_errors(d: dict) -> list:
    """The error of the KLayout deck's counts of one cell ({context: {rule:
    n}}): [] when every context has 0 markers."""
    from . import verify as V
    n = V.deck_total(d)
    if n != 0:
        return [f"KLayout deck (sky130A_mr.drc) {n}: {V.deck_words(d)}"]
    return []


def same_geometry(ref: dict, gds, name: str):
    """fustr.retarget.compare of the source's GDS (ref['gds'], cell
    ref['name']) and a written cell's (`gds`, cell `name`), both as the
    verification's Magic runs wrote them; None when either is not there."""
    from .compare import compare
    if not ref.get("gds") or not gds or not Path(ref["gds"]).exists() or not Path(gds).exists():
        return None
    return compare(ref["gds"], gds, ref.get("name"), name)


def _settle(res):
    """The outcome of a result from its errors: any error makes it failed,
    or `unchanged` when the written cell is geometry-identical to its
    source (Result.unchanged): the errors are then the source's own in that
    context, not the retargeter's.  No error: fitted (unchanged or not)."""
    res.fitted = not res.errors
    if res.errors:
        res.outcome = "failed"
        if res.unchanged is True:
            res.outcome = "unchanged"
    res.reason = "\n".join(res.errors)
    if res.outcome == "unchanged":
        ctx = f" ({res.source})" if res.source else ""
        res.reason = (f"geometry-identical to its source: the source's own errors in its context{ctx}\n"
                      + res.reason)


def _final(res):
    """The outcome once every check has run; a failed cell's .mag moves to
    <out>/failed/, an unchanged one's to <out>/unchanged/, where neither can
    be taken for a good one."""
    _settle(res)
    if res.outcome == "failed" and res.out and Path(res.out).exists():
        _aside(res, "failed")
    elif res.outcome == "unchanged" and res.out and Path(res.out).exists():
        _aside(res, "unchanged")
    return res


def _aside(res, folder):
    p = Path(res.out)
    dst = p.parent / folder / p.name
    dst.parent.mkdir(exist_ok=True)
    os.replace(p, dst)
    res.out = str(dst)


def verify_result(res, rt, workdir, tapdir, ref=None, deck=True):
    """The retargeter's own check of a written cell (fustr.retarget.verify):
    outcome 'fitted' when clean, 'failed' with the errors otherwise.  With
    deck=False the KLayout deck is left to `deck_results` (one deck run for
    a batch): the outcome stays 'unverified' until then."""
    from . import verify as V
    t0 = time.time()
    wd = Path(workdir).resolve() / res.name
    taps = Path(tapdir).resolve()
    ref = ref or V.source_reference(Path(res.src), res.src_row, wd / "source", taps, user_tap=res.tap or None)
    res.notes += [n for n in ref.get("notes", []) if n not in res.notes]
    # the written cell's context: on the source's own row the source's (its tap);
    # on another row that row's tap (the user's tap retargeted to it, or ours)
    kw = {}
    if res.dst_row == res.src_row and ref.get("tap"):
        kw["tap"] = ref["tap"]
    elif res.tap:
        kw["tap"] = V.context_tap(Path(res.src), res.src_row, res.dst_row, taps, res.tap)
    v = V.verify(Path(res.out), res.dst_row, ref, wd / "target", taps, rt, **kw)
    res.verify = {k: v[k] for k in ("drc", "lvs_ok", "lvs", "hint", "deck_gds", "deck_tag")}
    res.verify["drc_why"] = [f"{n} x {w}" for n, w in v["drc_why"]]
    res.verify["src_drc"] = ref["drc"]
    res.verify["src_drc_why"] = [f"{n} x {w}" for n, w in ref["drc_why"]]
    res.verify["tap"] = str(v.get("tap", ""))
    res.verify["src_boxes"], res.verify["src_joints"] = ref.get("boxes"), ref.get("joints")
    if ref.get("deck_gds"):
        res.verify["src_deck_gds"], res.verify["src_deck_tag"] = ref["deck_gds"], ref["deck_tag"]
    same = same_geometry(ref, v.get("gds"), Path(res.out).stem)
    if same is not None:
        res.unchanged, res.verify["xor"] = same.identical, same.as_dict()
    res.errors += verify_errors(res.verify)
    res.verify_s = time.time() - t0
    res.fitted = False          # not before the deck has spoken
    if deck:
        deck_results([res], wd / "deck")
    return res


def deck_results(results, work, threads=None, log=None, extra=None):
    """The KLayout deck over every result whose verification wrote its
    contexts (one deck run), then each result's final outcome: fitted only
    when Magic, LVS, the hint check and the deck are all clean.  The
    sources' own contexts join the same run (each once): Result.source
    from them (verify.source_context).  `extra` ({key: (gds, tag)}) joins
    it too; returns their counts {key: {context: {rule: n}}}."""
    from . import verify as V
    t0 = time.time()
    todo = [r for r in results if r.outcome == "unverified" and r.verify.get("deck_gds")]
    items = {("result", i): (r.verify["deck_gds"], r.verify["deck_tag"]) for i, r in enumerate(todo)}
    srcs = {}
    for r in todo:
        if r.verify.get("src_deck_gds"):
            srcs.setdefault((r.verify["src_deck_gds"], r.verify["src_deck_tag"]), len(srcs))
    items.update({("source", j): k for k, j in srcs.items()})
    items.update({("extra", k): v for k, v in (extra or {}).items()})
    got = V.deck(items, work, threads, log)
    src_got = {k[1]: v for k, v in got.items() if k[0] == "source"}
    got, ext = {k[1]: v for k, v in got.items() if k[0] == "result"}, \
        {k[1]: v for k, v in got.items() if k[0] == "extra"}
    dt = time.time() - t0
    for i, r in enumerate(todo):
        j = srcs.get((r.verify.get("src_deck_gds"), r.verify.get("src_deck_tag")))
        if j is not None:
            r.verify["src_deck"] = src_got[j]
            r.source = V.source_context(r.verify["src_drc"], r.verify.get("src_boxes"),
                                        r.verify.get("src_joints"), src_got[j])
        r.verify["deck"] = got[i]
        r.verify["deck_n"] = V.deck_total(got[i])
        r.verify_s += dt / len(todo)            # the batch's deck time, shared
        d_err = deck_errors(got[i])
        if d_err:
            r.errors += d_err
            r.errors += [n for n in r.notes if n.startswith("implant joint left alone")]
        r.outcome = "fitted"
        _final(r)
    return ext


def compact_free(cell: model.CellGeom, rt, axes=("y", "x"), separate=False):
    """Compact a cell with no row template: each axis from a cell edge at 0,
    the far edge as close as the rules allow (tests, synthetic cases).
    `separate`: cuts separated from their material (see decouple)."""
    names.index(cell, rt)
    c = cell.copy()
    if separate:
        decouple(c, rt)
        merge_plain(c, rt)
    choices = directional_choices(c, rt)
    for axis in axes:
        p = AxisPass(c, rt, axis, {"extent": None, "pitch": 1}, choices)
        g = p.build()
        pos = g.solve()
        ext = p.apply(pos)
        if axis == "y":
            c.H = ext
        else:
            c.W = ext
        c.shapes = [s for s in c.shapes if s.b[0] < s.b[2] and s.b[1] < s.b[3]]
        if separate:
            ids = {s.id for s in c.shapes}
            c.fills = {k: (v if v in ids else None) for k, v in c.fills.items()}
            merge_plain(c, rt)
    if separate:
        recouple(c, rt)
    return c
