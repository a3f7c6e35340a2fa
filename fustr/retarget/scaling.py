"""Retargeting time against rectangle count: synthetic cells made by tiling a
real cell k times side by side (k = 1, 10, 100), each retargeted as one cell.

    python3 -m fustr.retarget.scaling [--cell inv_4] [--k 1 10 100]
"""
from __future__ import annotations

import argparse
import copy
import time
from pathlib import Path

from ..layout import ROOT
from . import model, retarget_file, rules as rules_mod


def tile(src: Path, k: int, out: Path) -> Path:
    """A synthetic cell: k copies of src abutted in x (rails and wells merge)."""
    rt = rules_mod.load()
    c = model.read(src, rt.known_types())
    t = c.copy()
    t.shapes, t.labels = [], []
    for j in range(k):
        dx = j * c.W
        for s in c.shapes:
            t.shapes.append(model.Shape(s.t, [s.b[0] + dx, s.b[1], s.b[2] + dx, s.b[3]]))
        for lb in c.labels:
            l2 = copy.copy(lb)
            l2.rect = [lb.rect[0] + dx, lb.rect[1], lb.rect[2] + dx, lb.rect[3]]
            t.labels.append(l2)
    for key, rs in c.hints.items():
        t.hints[key] = [[r[0] + j * c.W, r[1], r[2] + j * c.W, r[3]] for j in range(k) for r in rs]
    t.W = c.W * k
    name = f"{c.name}_x{k}"
    out.mkdir(parents=True, exist_ok=True)
    p = out / f"{name}.mag"
    model.write(t, p)
    return p


def run(cell="inv_4", ks=(1, 10, 100), build=None, log=print, src_build=None):
    """Retarget `cell` of the source build (src_build, default build/hd272)
    tiled k times, for each k; the timing of the retargeting alone."""
    build = Path(build or ROOT / "build" / "hd238")
    src = Path(src_build or ROOT / "build" / "hd272") / "mag" / f"fustr_hd__{cell}.mag"
    if not src.exists():
        raise FileNotFoundError(f"{src}: no source layout for the scaling run")
    rows = []
    for k in ks:
        p = tile(src, k, build / "scaling" / "src")
        t0 = time.time()
        # timing of the retargeting itself: a tiled cell k sites wide has no
        # well taps inside it (latch-up rules), so it is written, not verified
        r = retarget_file(p, build / "scaling" / "out", verify=False)
        dt = time.time() - t0
        rows.append({"k": k, "rects": r.rects, "seconds": dt, "fitted": r.fitted,
                     "reason": r.reason.splitlines()[0] if r.reason else ""})
        log(f"[scaling] {cell} x{k}: {r.rects} rects, {dt:.2f} s, "
            f"{'fitted' if r.fitted else 'NOT fitted: ' + rows[-1]['reason']}")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="inv_4")
    ap.add_argument("--k", type=int, nargs="*", default=[1, 10, 100])
    a = ap.parse_args(argv)
    run(a.cell, a.k)


if __name__ == "__main__":
    main()
