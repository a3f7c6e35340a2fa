"""Checks that can fail, used by `make char` and pytest.

* recheck: re-simulate one timing arc per cell of a Liberty file (the first
  pin's first cell_rise table, at its middle index point) on the reference
  path (the point alone in its own circuit and ngspice run, a 1 ps largest
  step: batch.run_reference) and compare with the table: |sim - table| <= tolerance x sim
  (`arc_within`); the check passes only when every Liberty file has at least
  one arc and every arc is within (`recheck_verdict`).
* function_check: the function-vector bench of one cell from a given .mag
  directory (e.g. a damaged copy), compared with the Verilog model in Icarus.

`python3 -m fustr.char.check [--row hd272] [--lib FILE ...] [cells...]`
"""
from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import liberty
from .row import Row, bench


def corner_of(libpath: Path):
    name = Path(libpath).stem.split("__", 1)[-1]
    for k, c in bench()["corners"].items():
        if c.get("liberty") == name:
            return k
    raise ValueError(f"{libpath}: no corner named {name} in bench.yaml")


def vbk_for(row, corner, recs):
    from . import devices
    from .run import keeper_line, vbk_of
    dev = devices.session(corner, row.build / "check" / "devices" / corner, keeper_line(recs))
    return vbk_of(dev, corner)


def arc_within(table, sim):
    """Gate: (ok, relative error) of a Liberty value against its re-simulation:
    |sim - table| <= recheck_tolerance (bench.yaml) x sim, either side; no
    simulated value (or none above 0) fails."""
    tol = bench()["liberty"]["recheck_tolerance"]
    if sim is None or table is None or not sim > 0:
        return False, None
    rel = abs(sim - table) / sim
    return rel <= tol, rel


def recheck_verdict(per_lib: dict) -> tuple[bool, list]:
    """Gate of `python3 -m fustr.char.check`: {Liberty file: [recheck rows]} ->
    (ok, problems).  Passes only with at least one file, at least one arc per
    file and every arc within tolerance."""
    problems = []
    if not per_lib:
        problems.append("no Liberty file checked")
    for lib, rows in per_lib.items():
        if not rows:
            problems.append(f"{Path(lib).name}: no arc re-simulated")
        problems += [f"{Path(lib).name}: {r['cell']} {r['arc']} out of tolerance"
                     for r in rows if not r["ok"]]
    return len(problems) == 0, problems


def recheck(libpath, row: Row, cells=None, wd: Path | None = None):
    """[{cell, arc, table, sim, rel, ok}] for one arc per cell."""
    from .extract import extract
    from .libchar import Char
    libpath = Path(libpath)
    corner = corner_of(libpath)
    arcs = liberty.arcs_of(liberty.parse(libpath.read_text()))
    wd = wd or row.build / "check" / corner
    out = []
    recs = {}
    todo = []
    for full, lst in arcs.items():
        cell = full.split("__", 1)[1]
        if cells and cell not in cells:
            continue
        rise = [a for a in lst if a[2] == "cell_rise"]
        if not rise:
            continue
        pin, rel, tname, i1, i2, vals = rise[0]
        i, j = len(i1) // 2, len(i2) // 2
        recs[cell] = extract(row, cell)
        todo.append((cell, pin, rel, i1[i] * 1e-9, i2[j] * 1e-12, vals[i][j] * 1e-9))
    vbk = vbk_for(row, corner, recs) if any(t[0].startswith("domkb") for t in todo) else None
    for cell, pin, rel, s, c, tab in todo:
        # the reference path (batch.run_reference): the point alone in its own
        # circuit at reference_max_step, not the batch path that made the table
        ch = Char(corner, cell, recs[cell], vbk=vbk, slews=[s], loads=[c], reference=True)
        if rel != "CLK":
            ch.force_worst = rel        # a domino data arc: the table's input, not a re-measured choice
        r = ch.characterise(wd / cell, tables_only=True)
        sim = None
        for a in r.get("arcs", []):
            if a["pin"] == pin and a["related"] == rel:
                m = a["points"].get((0, 0))
                sim = m["rise"]["delay"] if m and m.get("rise") else None
        ok, rel_err = arc_within(tab, sim)
        out.append({"cell": cell, "arc": f"{rel}->{pin} cell_rise", "slew": s, "load": c,
                    "table": tab, "sim": sim, "rel": rel_err, "ok": ok})
    return out


def function_check(row: Row, cell: str, magdir: Path, wd: Path, corner="tt"):
    """Function bench of `cell` from the .mag files in magdir (extracted into
    wd), compared with the Verilog model in Icarus."""
    from .benches import Session
    from .extract import extract
    from .views import compare
    rec = extract(row, cell, magdir=magdir, outdir=wd / "ext" / cell, force=True)
    s = Session(row, corner, [cell], {cell: rec}, {"vbk": None}, only=("function",))
    R = s.run(wd / "session")
    samples = R.get(cell, {}).get("function", {}).get("samples")
    return compare(row, cell, samples, wd / "icarus")


def _job(row_name, magdir, lib, cell):
    row = Row.load(row_name, magdir)
    return recheck(lib, row, [cell], row.build / "check" / Path(lib).stem / cell)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m fustr.char.check")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--row", default="hd272")
    ap.add_argument("--mag", default=None)
    ap.add_argument("--lib", nargs="*", help="Liberty files (default: the row's committed views)")
    ap.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)))
    a = ap.parse_args(argv)
    row = Row.load(a.row, a.mag)
    libs = a.lib or sorted(str(p) for p in (row.views / "lib").glob("*.lib"))
    if not libs:
        raise SystemExit(f"no Liberty files under {row.views / 'lib'}")
    # one job per (Liberty file, cell), one process per core
    jobs = []
    for lib in libs:
        arcs = liberty.arcs_of(liberty.parse(Path(lib).read_text()))
        cells = [f.split("__", 1)[1] for f in arcs if any(x[2] == "cell_rise" for x in arcs[f])]
        jobs += [(lib, c) for c in cells if not a.cells or c in a.cells]
    results = {}
    with ProcessPoolExecutor(a.j) as ex:
        fut = {ex.submit(_job, row.name, a.mag, lib, c): (lib, c) for lib, c in jobs}
        for f in as_completed(fut):
            lib, c = fut[f]
            results[(lib, c)] = f.result()
    per_lib = {}
    for lib in libs:
        res = [r for (l2, c), rs in sorted(results.items()) if l2 == lib for r in rs]
        order = [c for l2, c in jobs if l2 == lib]
        res.sort(key=lambda r: order.index(r["cell"]))
        per_lib[lib] = res
        print(f"[recheck] {Path(lib).name}: {len(res)} arcs")
        for r in res:
            print(f"  {r['cell']:14} {r['arc']:22} table {r['table'] * 1e12:8.2f} ps  sim "
                  f"{(r['sim'] or 0) * 1e12:8.2f} ps  {('%.1f %%' % (r['rel'] * 100)) if r['rel'] is not None else '-':>8}"
                  f"  {'ok' if r['ok'] else 'FAIL'}")
    ok, problems = recheck_verdict(per_lib)
    for x in problems:
        print(f"  FAIL {x}")
    print(f"[recheck {row.name}] {'all arcs within tolerance' if ok else f'{len(problems)} problem(s)'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
