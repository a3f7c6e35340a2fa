"""Retarget the library: every hd272 .mag to the hd238 row.

    python3 -m fustr.retarget [cells...] [--src build/hd272/mag] [--out build/hd238/mag]
                              [--rules rules/sky130.yaml] [-j N] [--json FILE]

Prints one line per cell (fitted: widths and area ratio; not fitted: the
constraint chain and its excess), a summary table, and writes the results
as JSON (for fustr.flow).  Exit 0 even when cells do not fit (that is a
result, not an error); exit 1 on bad input.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import circuits as C
from ..layout import ROOT
from . import RetargetError, Result, retarget_file, rules as rules_mod
from ..magio import MagError


def _one(args):
    src, out, rules_path, src_row, dst_row = args
    try:
        return retarget_file(src, out, rules_path, src_row, dst_row)
    except (MagError, rules_mod.RuleError):
        raise
    except Exception as e:          # a retargeter fault is reported with the cell, not hidden
        import traceback
        name = Path(src).stem.split("__", 1)[-1]
        return Result(name, name, False, reason=f"internal error: {e!r}\n{traceback.format_exc()}")


def run(cells, src_dir, out_dir, rules_path=None, src_row="hd272", dst_row="hd238", jobs=None, log=print):
    rules_mod.load(rules_path or rules_mod.DEFAULT)          # fail early on a bad table
    from .. import signoff
    srcs = [Path(src_dir) / f"{signoff.full_name(c, src_row)}.mag" for c in cells]
    t0 = time.time()
    jobs = jobs or os.cpu_count()
    res = []
    for c, s in zip(cells, srcs):
        if not s.exists():           # a source cell that is not built is reported, not skipped silently
            stale = Path(out_dir) / f"{signoff.full_name(c, dst_row)}.mag"
            if stale.exists():
                stale.unlink()
            r = Result(c, signoff.full_name(c, dst_row), False, reason=f"no source layout {s}")
            res.append(r)
            log(f"[retarget] {c}: NO SOURCE ({s} missing)")
    args = [(str(s), str(out_dir), rules_path, src_row, dst_row) for s in srcs if s.exists()]
    if jobs > 1 and len(args) > 1:
        with ProcessPoolExecutor(jobs) as ex:
            for i, r in enumerate(ex.map(_one, args), 1):
                res.append(r)
                _log(log, i, len(args), r)
    elif args:
        for i, a in enumerate(args, 1):
            r = _one(a)
            res.append(r)
            _log(log, i, len(args), r)
    wall = time.time() - t0
    res.sort(key=lambda r: cells.index(r.cell))
    return res, wall


def _log(log, i, n, r):
    if r.fitted:
        log(f"[retarget {i}/{n}] {r.cell}: fitted {r.src_w:.2f} -> {r.dst_w:.2f} um wide, "
            f"area ratio {r.ratio:.3f} ({r.rects} rects, {r.seconds:.2f} s)")
    else:
        log(f"[retarget {i}/{n}] {r.cell}: DOES NOT FIT ({r.seconds:.2f} s)\n    "
            + r.reason.replace("\n", "\n    "))


def summary(res, wall):
    L = [f"{'cell':14} {'fit':4} {'src um2':>8} {'dst um2':>8} {'ratio':>6} {'s':>5}"]
    for r in res:
        L.append(f"{r.cell:14} {'yes' if r.fitted else 'NO':4} {r.src_area:8.3f} "
                 f"{r.dst_area if r.fitted else 0:8.3f} {r.ratio if r.fitted else 0:6.3f} {r.seconds:5.2f}")
    fit = [r for r in res if r.fitted]
    mean = sum(r.ratio for r in fit) / len(fit) if fit else 0
    L.append(f"fitted {len(fit)} of {len(res)}, mean area ratio {mean:.3f}, "
             f"library retarget {wall:.2f} s wall (sum of cells {sum(r.seconds for r in res):.2f} s)")
    return "\n".join(L)


def to_json(res, wall, path):
    d = {"wall_s": wall, "cells": [dict(dataclasses.asdict(r), ratio=r.ratio) for r in res]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(d, indent=1))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--src", default=str(ROOT / "build" / "hd272" / "mag"))
    ap.add_argument("--out", default=str(ROOT / "build" / "hd238" / "mag"))
    ap.add_argument("--rules", default=None)
    ap.add_argument("--from-row", default="hd272")
    ap.add_argument("--to-row", default="hd238")
    ap.add_argument("-j", type=int, default=os.cpu_count())
    ap.add_argument("--json", default=None)
    a = ap.parse_args(argv)
    bad = [c for c in a.cells if c not in C.CELLS]
    if bad:
        sys.exit(f"unknown cell(s): {', '.join(bad)}")
    cells = a.cells or list(C.CELLS)
    try:
        res, wall = run(cells, a.src, a.out, a.rules, a.from_row, a.to_row, a.j)
    except (RetargetError, MagError, rules_mod.RuleError) as e:
        sys.exit(f"error: {e}")
    print(summary(res, wall))
    to_json(res, wall, a.json or Path(a.out).parent / "retarget.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
