"""Checks that can fail, used by `make char` and pytest.

* recheck: re-simulate one timing arc per cell of a Liberty file (the first
  pin's first cell_rise table, at its middle index point) on the reference
  path (the point alone in its own circuit and ngspice run, a 1 ps largest
  step: batch.run_reference) and compare with the table: |sim - table| <= tolerance x sim
  (`arc_within`), the delay taken from the very arc the table is of
  (`recheck_row`: the simulated arc's identity is part of the result); the
  check passes only when every Liberty file has at least one arc, no job
  crashed and every arc is within (`recheck_verdict`); `recheck_exit` prints
  the table and the largest deviation and gives the exit status.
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


class RecheckInputError(Exception):
    """A Liberty file the recheck cannot read (the message names the file)."""


def lib_cells(lib) -> list[str]:
    """The cells of a Liberty file that have a cell_rise table (the recheck's
    jobs).  A file that is missing, names no corner of bench.yaml, holds no
    library group or a timing table without its indices raises
    RecheckInputError naming it."""
    try:
        text = Path(lib).read_text()
    except OSError as e:
        raise RecheckInputError(f"{lib}: cannot read ({e.strerror or e})") from None
    try:
        corner_of(lib)
    except ValueError as e:
        raise RecheckInputError(str(e)) from None
    try:
        arcs = liberty.arcs_of(liberty.parse(text))
    except liberty.LibertyError as e:
        raise RecheckInputError(f"{lib}: no library group read: {e}") from None
    except KeyError as e:
        raise RecheckInputError(f"{lib}: a timing table without {e.args[0]}") from None
    return [f.split("__", 1)[1] for f in arcs if any(x[2] == "cell_rise" for x in arcs[f])]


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


def simulated(arcs, pin, rel):
    """The re-simulation of the arc rel->pin among the arcs of one Char run (one
    point, (0, 0)): (its rise delay or None, the identity 'related->pin' of the
    arc the delay was taken from, or None when no arc matches)."""
    for a in arcs:
        if a["pin"] == pin and a["related"] == rel:
            m = a["points"].get((0, 0))
            return (m["rise"]["delay"] if m and m.get("rise") else None), f"{a['related']}->{a['pin']}"
    return None, None


def recheck_row(cell, pin, rel, slew, load, table, arcs) -> dict:
    """Gate of one re-simulated Liberty arc rel->pin (cell_rise at one slew and
    load): ok only when the delay was taken from that very arc (`simulated`:
    its identity is part of the row) and it is within tolerance (`arc_within`)."""
    sim, got = simulated(arcs, pin, rel)
    want = f"{rel}->{pin}"
    within, rel_err = arc_within(table, sim)
    return {"cell": cell, "arc": f"{want} cell_rise", "simulated": got, "slew": slew, "load": load,
            "table": table, "sim": sim, "rel": rel_err, "ok": within and got == want}


def recheck_verdict(per_lib: dict) -> tuple[bool, list]:
    """Gate of `python3 -m fustr.char.check`: {Liberty file: [recheck rows]} ->
    (ok, problems).  Passes only with at least one file, at least one arc per
    file, no job that crashed (a row with 'error') and every arc within
    tolerance, simulated on the arc it reports."""
    problems = []
    if not per_lib:
        problems.append("no Liberty file checked")
    for lib, rows in per_lib.items():
        if not rows:
            problems.append(f"{Path(lib).name}: no arc re-simulated")
        problems += [f"{Path(lib).name}: {r['cell']} {problem_of(r)}" for r in rows if not r["ok"]]
    return len(problems) == 0, problems


def problem_of(r) -> str:
    """Why a recheck row fails, in words."""
    if r.get("error"):
        return f"re-simulation failed: {r['error']}"
    want = r["arc"].split()[0]
    if r.get("simulated") != want:
        return f"{r['arc']}: simulated {r.get('simulated') or 'no arc'} instead of {want}"
    return f"{r['arc']} out of tolerance"


def largest_deviation(per_lib: dict):
    """(Liberty file, row) of the largest relative deviation |sim - table| / sim
    over every re-simulated arc of every file (rows without one left out), or
    None when no row has one."""
    best = None
    for lib, rows in per_lib.items():
        for r in rows:
            if r.get("rel") is not None and (best is None or r["rel"] > best[1]["rel"]):
                best = (lib, r)
    return best


def crashed_row(cell, e) -> dict:
    """The row of a recheck job that raised (it fails the check)."""
    return {"cell": cell, "arc": "-", "simulated": None, "table": None, "sim": None, "rel": None,
            "ok": False, "error": str(e).splitlines()[0] if str(e) else type(e).__name__}


def recheck_exit(per_lib: dict, row_name: str, out=print) -> int:
    """Print every Liberty file's rows, the problems, the largest deviation and
    the summary line; the exit status of `python3 -m fustr.char.check` (0 only
    when `recheck_verdict` passes)."""
    for lib, res in per_lib.items():
        out(f"[recheck] {Path(lib).name}: {len(res)} arcs")
        for r in res:
            if r.get("error"):
                out(f"  {r['cell']:14} ERROR {r['error']}")
                continue
            out(f"  {r['cell']:14} {r['arc']:22} table {r['table'] * 1e12:8.2f} ps  sim "
                f"{(r['sim'] or 0) * 1e12:8.2f} ps  {('%.1f %%' % (r['rel'] * 100)) if r['rel'] is not None else '-':>8}"
                f"  {'ok' if r['ok'] else 'FAIL'}")
    ok, problems = recheck_verdict(per_lib)
    for x in problems:
        out(f"  FAIL {x}")
    big = largest_deviation(per_lib)
    if big:
        lib, r = big
        out(f"[recheck {row_name}] largest deviation {r['rel'] * 100:.1f} % ({r['cell']} {r['arc']}, "
            f"{Path(lib).name})")
    out(f"[recheck {row_name}] {'all arcs within tolerance' if ok else f'{len(problems)} problem(s)'}")
    return 0 if ok else 1


def recheck(libpath, row: Row, cells=None, wd: Path | None = None):
    """[{cell, arc, simulated, slew, load, table, sim, rel, ok}] for one arc per cell (`recheck_row`)."""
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
        out.append(recheck_row(cell, pin, rel, s, c, tab, r.get("arcs", [])))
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
        try:
            cells = lib_cells(lib)
        except RecheckInputError as e:
            print(f"fustr.char.check: {e}", file=sys.stderr)
            return 2
        jobs += [(lib, c) for c in cells if not a.cells or c in a.cells]
    results = {}
    with ProcessPoolExecutor(a.j) as ex:
        fut = {ex.submit(_job, row.name, a.mag, lib, c): (lib, c) for lib, c in jobs}
        for f in as_completed(fut):
            lib, c = fut[f]
            try:
                results[(lib, c)] = f.result()
            except Exception as e:          # a job that crashed fails the check (crashed_row)
                results[(lib, c)] = [crashed_row(c, e)]
    per_lib = {}
    for lib in libs:
        res = [r for (l2, c), rs in sorted(results.items()) if l2 == lib for r in rs]
        order = [c for l2, c in jobs if l2 == lib]
        res.sort(key=lambda r: order.index(r["cell"]))
        per_lib[lib] = res
    return recheck_exit(per_lib, row.name)


if __name__ == "__main__":
    sys.exit(main())
