"""Retarget Magic cells to another row.

Your own cells (any .mag drawn in Magic, or a folder of them):

    fustr retarget CELL.mag [CELL2.mag | DIR ...] --to-row hd238 --out DIR
    (or python3 -m fustr.retarget ...)
                   [--prefix NAME] [--from-row ROW] [--tap TAP.mag] [--rules FILE] [-j N] [--json FILE]

  Each cell gets one outcome:
    fitted    written to DIR/<name>.mag and verified by the retargeter: Magic
              drc(full) 0 between two tap cells of the row; the kit's KLayout
              deck (feol, beol, offgrid) 0 between the taps and in abutment
              (beside itself, its mirror image, rows flipped about both rails);
              netgen LVS match against the source cell's extraction;
    unchanged written to DIR/unchanged/<name>.mag: geometry-identical to its
              source (every GDS layer and label), and its verification found
              errors: they are the source's own in that context (listed),
              not the retargeter's;
    failed    written to DIR/failed/<name>.mag, but its verification found
              errors (listed, each with its rule);
    unfit     it cannot fit the row: the constraint chain that is too long
              (shapes by layer and drawn coordinates, each link by its kit rule);
    refused   it uses something the retargeter does not support (file:line).
  Apart from the outcome each verified cell's source is reported in its own
  context (between two of its tap cells): clean, dirty, or "context dirty:
  the tap does not match the cell" (the errors only at the joints with the
  tap); a fitted cell wider than its source is flagged ("wider") and counted.
  The tap cells: --tap TAP.mag, your own (the source and a result of its row
  are checked between copies of it; for another row it is retargeted to that
  row); without it ours, drawn to the source's own rail widths (li1 and met1
  rails across the cell at y = 0 and its height) for the source's row, the
  row's own for another row.
  The output name is the source name (with --prefix NAME: NAME__<part after
  the source's '__'>).  The source row is found from the cell height
  (FIXED_BBOX) unless --from-row is given.  Verification work goes to
  DIR/verify.  Paths may be relative to the current folder.

  Exit status: 0 when every cell is fitted; 1 when any cell is failed,
  unchanged, unfit or refused (the table and DIR/retarget.json are still
  written); 2 on bad input (a malformed .mag, an unknown type, a bad rule
  table, a missing file, an empty selection, a bad option, a --tap whose
  height is not the source's row's or that does not fit the target row, an
  --out or --json folder that is a file, lies under one or cannot be made)
  or a fault of the retargeter (the file is named).  A cell whose
  verification crashed is failed (DIR/failed/, the reason named) and the
  status is 2.  Refusals name file:line.

Our library (cell names of fustr.circuits; needs the checkout's build/hd272):

    python3 -m fustr.retarget --library [cells...] [--src build/hd272/mag] [--out build/hd238/mag] [--to-row hd238]
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import os
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import circuits as C
from ..layout import ROOT
from ..magio import MagError
from . import OUTCOMES, RetargetError, Result, retarget_file, rows, rules as rules_mod
from .verify import TapError, VerifyError


class Crash(Exception):
    pass


def _guarded(what, fn, *args):
    """Run fn in a worker.  Bad input comes back as ('error', msg); a fault
    of the retargeter as ('crash', msg) naming `what`, with its traceback;
    never as a Result."""
    try:
        return ("ok", fn(*args))
    except (MagError, rules_mod.RuleError, TapError) as e:
        return ("error", str(e))
    except Exception as e:          # a fault: named with its file, never a result row
        return ("crash", f"{what}: internal error {e!r}\n{traceback.format_exc()}")


def _one(args):
    """Worker: one file."""
    src, out, kw = args
    return _guarded(src, lambda: retarget_file(src, out, **kw))


def _verify_one(args):
    """Worker: the verification of one written cell (Magic, LVS; the deck's
    input written, the deck itself run once for the batch)."""
    res, rules_path, work, taps = args
    from . import verify_result
    return _guarded(res.src, lambda: verify_result(res, rules_mod.load(rules_path or rules_mod.DEFAULT),
                                                   work, taps, deck=False))


def _pool(jobs, log, n, fn=_one, quiet=False):
    """Results of a list of jobs in order, progress printed."""
    def run(args):
        out = []
        if jobs > 1 and len(args) > 1:
            with ProcessPoolExecutor(jobs) as ex:
                for i, r in enumerate(ex.map(fn, args), 1):
                    out.append(r)
                    if not quiet:
                        _log(log, i, n, r)
        else:
            for i, a in enumerate(args, 1):
                r = fn(a)
                out.append(r)
                if not quiet:
                    _log(log, i, n, r)
        return out
    return run


def _cpu():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def not_verified(r, why: str):
    """A written result whose verification did not give a verdict (a crash,
    bad input such as a --tap that does not fit, the batch's deck failing):
    `failed` with that reason, its .mag moved to failed/ (never left where a
    good cell is taken from, never fitted)."""
    from . import _final
    r.errors.append(why)
    r.unchanged = None
    return _final(r)


def verify_all(done, rules_path, work, jobs, log=print):
    """Verify every written ('unverified') result: Magic + LVS in a pool,
    then the KLayout deck once over all of them.  Returns (results, faults):
    the results with their outcomes, and [(kind, message)] of what stopped
    a verification: 'crash' (a fault of the retargeter) or 'error' (bad
    input, e.g. a --tap that does not fit the target row).  A result whose
    verification stopped is failed (not_verified), as is every result the
    batch's deck was to judge when the deck fails; the others are verified
    on."""
    from . import deck_results
    work = Path(work).resolve()
    todo = [r for r in done if r.outcome == "unverified"]
    vouts = _pool(jobs, log, len(todo), fn=_verify_one, quiet=True)(
        [(r, rules_path, str(work), str(work / "_taps")) for r in todo])
    faults, verified, by = [], [], {}
    for r, (k, m) in zip(todo, vouts):
        if k == "ok":
            verified.append(m)
            by[id(r)] = m
        else:
            faults.append((k, m))
            why = "crashed" if k == "crash" else "stopped by bad input"
            by[id(r)] = not_verified(r, f"verification {why}: {m.splitlines()[0]}")
    try:
        deck_results(verified, work / "_deck", jobs)
    except Exception as e:          # a fault: every result it was to judge failed, the fault reported
        faults.append(("crash", f"KLayout deck of the batch: {e!r}\n{traceback.format_exc()}"))
        for r in verified:
            if r.outcome == "unverified":
                not_verified(r, f"verification crashed: KLayout deck of the batch: {e}")
    return [by.get(id(r), r) for r in done], faults


def missing_source(cell, src: Path, out_dir: Path, dst_row: str) -> Result:
    """The result of a library cell whose source .mag is not there: refused
    (never dropped: the run cannot pass without it); a stale written cell of
    it is removed."""
    from .. import signoff
    stale = Path(out_dir) / f"{signoff.full_name(cell, dst_row)}.mag"
    if stale.exists():
        stale.unlink()
    return Result(cell, signoff.full_name(cell, dst_row), False, reason=f"no source layout {src}",
                  outcome="refused")


def run(cells, src_dir, out_dir, rules_path=None, src_row="hd272", dst_row="hd238", jobs=None, log=print):
    """Library mode: our cells by name.  Returns (results, wall seconds,
    faults): one result per cell (a missing source refused), the faults of
    the verification as verify_all gives them; raises Crash on a fault of
    the retargeting, MagError/RuleError on bad input."""
    rules_mod.load(rules_path or rules_mod.DEFAULT)          # fail early on a bad table
    from .. import signoff
    out_dir = Path(out_dir).resolve()
    srcs = [Path(src_dir).resolve() / f"{signoff.full_name(c, src_row)}.mag" for c in cells]
    t0 = time.time()
    jobs = jobs or _cpu()
    res = []
    for c, s in zip(cells, srcs):
        if not s.exists():           # a source cell that is not built is reported, not skipped silently
            res.append(missing_source(c, s, out_dir, dst_row))
            log(f"[retarget] {c}: NO SOURCE ({s} missing)")
    work = out_dir.parent / "verify"
    # two phases, each timed: the retargeting itself, then the retargeter's
    # verification of every written cell (Magic DRC + LVS, then the deck)
    kw = dict(rules_path=rules_path, src_row=src_row, dst_row=dst_row, verify=False)
    args = [(str(s), str(out_dir), kw) for s in srcs if s.exists()]
    outs = _pool(jobs, log, len(args), quiet=True)(args)
    bad = [m for k, m in outs if k != "ok"]
    if bad:
        raise Crash("\n".join(bad))
    wall = time.time() - t0
    t1 = time.time()
    done, faults = verify_all([r for k, r in outs], rules_path, work, jobs, log)
    for i, r in enumerate(done, 1):
        _log(log, i, len(done), ("ok", r))
    log(f"[retarget] {len(done)} cells retargeted in {wall:.2f} s wall, "
        f"{sum(1 for r in done if r.verify)} verified in {time.time() - t1:.2f} s wall ({jobs} processes)")
    res += done
    res.sort(key=lambda r: cells.index(r.cell))
    return res, wall, faults


def _log(log, i, n, item):
    kind, r = item
    if kind != "ok":
        log(f"[retarget {i}/{n}] ERROR {r.splitlines()[0]}")
        return
    src = f"; source {r.source}" if r.source else ""
    if r.outcome == "fitted":
        log(f"[retarget {i}/{n}] {r.cell}: fitted {r.src_w:.2f} -> {r.dst_w:.2f} um wide"
            f"{' (WIDER than its source)' if r.wider else ''}, "
            f"area ratio {r.ratio:.3f}, verified (Magic DRC 0, KLayout deck 0, LVS match)"
            f"{', unchanged' if r.unchanged else ''}{src} "
            f"({r.rects} rects, {r.seconds:.2f} s) -> {r.out}")
    elif r.outcome == "unverified":
        log(f"[retarget {i}/{n}] {r.cell}: written, not verified ({r.seconds:.2f} s)")
    else:
        where = f" -> {r.out}" if r.outcome in ("failed", "unchanged") and r.out else ""
        log(f"[retarget {i}/{n}] {r.cell}: {r.outcome.upper()}{where}{src} ({r.seconds:.2f} s)\n    "
            + r.reason.replace("\n", "\n    "))


def _same(r) -> str:
    """'yes' / 'no' / '-': the written cell geometry-identical to its source."""
    return "-" if r.unchanged is None else ("yes" if r.unchanged else "no")


def _ctx(r) -> str:
    """The source in its own context, short: clean / dirty / context / -."""
    from .verify import CONTEXT_DIRTY
    return {CONTEXT_DIRTY: "context", "": "-"}.get(r.source, r.source)


def summary(res, wall):
    """The table (one row per cell; `same`: geometry-identical to the source;
    `source`: the source in its own context, `context` = the errors only at
    the joints with the tap; `wider`: fitted wider than the source) and the
    summary line."""
    w = max([len("cell")] + [len(r.cell) for r in res])
    L = [f"{'cell':{w}} {'outcome':9} {'src um2':>8} {'dst um2':>8} {'ratio':>6} {'same':>4} {'source':>7} "
         f"{'s':>5} flag"]
    for r in res:
        L.append(f"{r.cell:{w}} {r.outcome:9} {r.src_area:8.3f} "
                 f"{r.dst_area if r.fitted else 0:8.3f} {r.ratio if r.fitted else 0:6.3f} {_same(r):>4} "
                 f"{_ctx(r):>7} {r.seconds:5.2f} {'wider' if r.wider else ''}".rstrip())
    fit = [r for r in res if r.fitted]
    mean = sum(r.ratio for r in fit) / len(fit) if fit else 0
    counts = ", ".join(f"{sum(r.outcome == o for r in res)} {o}" for o in OUTCOMES)
    counts += f" ({sum(r.wider for r in res)} wider than their source)"
    L.append(f"{len(res)} cells: {counts}; mean area ratio of the fitted {mean:.3f}; "
             f"{wall:.2f} s wall (sum of cells {sum(r.seconds for r in res):.2f} s, "
             f"verification {sum(r.verify_s for r in res):.2f} s)")
    return "\n".join(L)


def to_json(res, wall, path):
    d = {"wall_s": wall, "cells": [dict(dataclasses.asdict(r), ratio=r.ratio, wider=r.wider) for r in res]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(d, indent=1))


class BadInput(Exception):
    """Bad input named by the message: exit status 2, no traceback."""


def user_files(paths):
    """The .mag files named (a folder: its .mag files); errors for a missing
    path or an empty selection."""
    out = []
    for p in paths:
        p = Path(p)
        if p.is_dir():
            fs = sorted(p.glob("*.mag"))
            if not fs:
                raise BadInput(f"{p}: no .mag files in this folder")
            out += fs
        elif p.suffix == ".mag":
            if not p.exists():
                raise BadInput(f"{p}: no such file")
            out.append(p)
        else:
            raise BadInput(f"{p}: not a .mag file or a folder")
    if not out:
        raise BadInput("no cells selected")
    return [q.resolve() for q in out]


def out_folder(p, what="--out", shown=None) -> Path:
    """The folder for the written cells (or the results file's folder),
    made now with its parents: a path that is a file, or lies under one, or
    that cannot be made is bad input naming the folder (`what` and `shown`:
    the option and the path as the user gave them)."""
    q = Path(p).resolve()
    shown = p if shown is None else shown
    for a in (q, *q.parents):
        if a.exists() and not a.is_dir():
            raise BadInput(f"{what} {shown}: {a} is a file, not a folder")
    try:
        q.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise BadInput(f"{what} {shown}: cannot make the folder {q} ({e.strerror or e})") from None
    return q


def results_file(p, default: Path) -> Path:
    """The JSON results file (--json p, else `default` in the --out
    folder), its folder made; a folder in its place is bad input."""
    if not p:
        return Path(default)
    q = Path(p).resolve()
    out_folder(q.parent, "--json", p)
    if q.is_dir():
        raise BadInput(f"--json {p}: {q} is a folder, not a file")
    return q


def tap_file(p) -> Path:
    """The --tap file: an existing .mag (its height is checked against each
    source's row when the source is read)."""
    p = Path(p)
    if p.suffix != ".mag":
        raise BadInput(f"--tap {p}: not a .mag file")
    if not p.exists():
        raise BadInput(f"--tap {p}: no such file")
    return p.resolve()


# exit statuses (documented in the module doc and the README)
ALL_FITTED, NOT_ALL_FITTED, BAD_INPUT = 0, 1, 2


def exit_status(res, errs=()) -> int:
    """The command's exit status: BAD_INPUT on any bad input or fault
    (`errs`), ALL_FITTED only when every result is fitted, else
    NOT_ALL_FITTED (failed, unfit, refused or left unverified)."""
    if errs:
        return BAD_INPUT
    return ALL_FITTED if all(r.outcome == "fitted" for r in res) else NOT_ALL_FITTED


def _fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    return BAD_INPUT


def main(argv=None):
    ap = argparse.ArgumentParser(prog="fustr retarget", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help=".mag files or folders (your cells); with --library our cell names")
    ap.add_argument("--to-row", default="hd238", help="target row (templates/<row>.yaml; default hd238)")
    ap.add_argument("--out", default=None, help="folder for the written cells (relative or absolute)")
    ap.add_argument("--prefix", default=None, help="name prefix of the written cells (default: names kept)")
    ap.add_argument("--from-row", default=None, help="source row (default: from the cell height)")
    ap.add_argument("--tap", default=None,
                    help="your tap cell (.mag, of the sources' row): the sources and results of their row are "
                         "checked between copies of it (default: ours, drawn to the source's rail widths)")
    ap.add_argument("--library", action="store_true",
                    help="our library's cells by name (all when none is named), from the checkout's build/hd272")
    ap.add_argument("--src", default=None, help="library mode: folder of our hd272 cells")
    ap.add_argument("--rules", default=None, help="rule table (default rules/sky130.yaml)")
    ap.add_argument("-j", type=int, default=_cpu(), help="processes (default: the cores this process may use)")
    ap.add_argument("--json", default=None, help="results as JSON (default DIR/retarget.json)")
    a = ap.parse_args(argv)
    if not a.cells and not a.library:
        ap.print_usage(sys.stderr)
        print("error: name the .mag files or folders to retarget (or --library for our own cells)",
              file=sys.stderr)
        return BAD_INPUT
    if a.to_row not in rows():
        return _fail(f"unknown row '{a.to_row}' (rows: {', '.join(rows())})")
    try:
        rules_mod.load(a.rules or rules_mod.DEFAULT)
    except (rules_mod.RuleError, MagError) as e:
        return _fail(e)
    if a.j < 1:
        return _fail(f"-j {a.j}: at least one process")
    if not a.library:
        if a.src:
            return _fail("--src is for library mode (--library); give the .mag files themselves")
        if not a.out:
            return _fail("--out DIR is needed (the folder for the written cells)")
        try:
            srcs = user_files(a.cells)
            tap = tap_file(a.tap) if a.tap else None
            out = out_folder(a.out)
            jpath = results_file(a.json, out / "retarget.json")
        except BadInput as e:
            return _fail(e)
        kw = dict(rules_path=a.rules, src_row=a.from_row, dst_row=a.to_row, prefix=a.prefix, verify=False,
                  tap=tap and str(tap))
        t0 = time.time()
        outs = _pool(a.j, print, len(srcs), quiet=True)([(str(s), str(out), kw) for s in srcs])
        res = [r for k, r in outs if k == "ok"]
        errs = [(k, m) for k, m in outs if k != "ok"]
        res, faults = verify_all(res, a.rules, out / "verify", a.j)
        errs += faults
        for i, r in enumerate(res, 1):
            _log(print, i, len(res), ("ok", r))
        wall = time.time() - t0
        print(summary(res, wall))
        to_json(res, wall, jpath)
        for k, m in errs:
            print(f"{'error' if k == 'error' else 'INTERNAL ERROR'}: {m}", file=sys.stderr)
        return exit_status(res, errs)
    bad = [c for c in a.cells if c not in C.CELLS]
    if bad:
        return _fail(f"unknown cell(s): {', '.join(bad)} (our cells: {', '.join(C.CELLS)}; "
                     f"for your own cells give the .mag files, without --library)")
    cells = a.cells or list(C.CELLS)
    src = Path(a.src or ROOT / "build" / "hd272" / "mag")
    if not src.is_dir():
        return _fail(f"{src}: no such folder (build the library first: make hd272)")
    if not any((src / f"{C.full_name(c)}.mag").exists() for c in cells):
        return _fail(f"{src}: none of the selected cells' .mag files are there")
    try:
        out = out_folder(a.out or ROOT / "build" / a.to_row / "mag")
        jpath = results_file(a.json, out.parent / "retarget.json")
        res, wall, faults = run(cells, src, out, a.rules, a.from_row or "hd272", a.to_row, a.j)
    except (RetargetError, MagError, rules_mod.RuleError, VerifyError, TapError, BadInput) as e:
        return _fail(e)
    except Crash as e:
        print(f"INTERNAL ERROR: {e}", file=sys.stderr)
        return BAD_INPUT
    print(summary(res, wall))
    to_json(res, wall, jpath)
    for k, m in faults:
        print(f"{'error' if k == 'error' else 'INTERNAL ERROR'}: {m}", file=sys.stderr)
    return exit_status(res, faults)


if __name__ == "__main__":
    sys.exit(main())
