"""`python3 -m fustr.char [--row hd272] [--mag DIR] [--ci] [-j N] [cells...]`

1. RC-extract every built cell of the row (process pool).
2. Device I-V session per corner (mobility, Vth, domkb keeper junction).
3. Process pool over: one bench session per corner (all cells of the
   corner in one ngspice circuit) and one Liberty job per (corner, cell);
   every ngspice run first waits at fustr.char.gate for memory and a core.
4. Icarus runs the Verilog models on the same vectors; Liberty and Verilog
   views are written; OpenSTA reads every Liberty and times a netlist.
5. Results -> build/<row>/char/results.json; reports -> reports/.
"""
from __future__ import annotations

import argparse
import json
import hashlib
import os
import pickle
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import circuits as C
from . import cellinfo as ci
from .row import Row, bench


def jsonable(o):
    if isinstance(o, dict):
        return {(str(k) if not isinstance(k, str) else k): jsonable(v) for k, v in o.items()}
    if isinstance(o, (list, tuple)):
        return [jsonable(x) for x in o]
    if isinstance(o, float) and (o != o or o in (float("inf"), float("-inf"))):
        return str(o)
    return o


# ---- pool jobs (top level: picklable) -------------------------------------

def ci_inputs(cell):
    from .cellinfo import inputs
    return inputs(cell)


def job_extract(row_name, magdir, cell):
    from .extract import extract
    row = Row.load(row_name, magdir)
    return extract(row, cell)


def job_devices(row_name, magdir, corner, keeper_line):
    from . import devices
    row = Row.load(row_name, magdir)
    return devices.session(corner, row.build / "devices" / corner, keeper_line)


def job_session(row_name, magdir, corner, cells, recs, dev, ci_mode):
    from .benches import Session
    row = Row.load(row_name, magdir)
    s = Session(row, corner, cells, recs, dev, ci_mode)
    return s.run(row.build / "sessions" / corner / "_".join(cells))


def job_liberty(row_name, magdir, corner, cell, rec, vbk, ci_mode):
    from .libchar import Char
    row = Row.load(row_name, magdir)
    return Char(corner, cell, rec, vbk=vbk, ci_mode=ci_mode).characterise(row.build / "liberty" / corner / cell)


def extract_cells(ex, row_name, magdir, cells, job=job_extract) -> tuple[dict, list]:
    """Step 1 of the run: job(row_name, magdir, cell) for every cell on the
    executor ex -> (records, failures) of `extractions`."""
    got = {}
    fut = {ex.submit(job, row_name, magdir, c): c for c in cells}
    for f in as_completed(fut):
        c = fut[f]
        try:
            got[c] = f.result()
        except Exception as e:
            got[c] = e
            print(f"[{row_name} extract] {c}: ERROR {e}", flush=True)
    return extractions(got)


def extractions(got: dict) -> tuple[dict, list]:
    """{cell: extraction record, or the exception its job raised} -> (records,
    failures): a cell whose extraction failed is a failure of the run
    (`char_verdict` fails on it) and is left out of the rest of the run."""
    recs, failures = {}, []
    for c, r in got.items():
        if isinstance(r, BaseException):
            failures.append((c, "extract", str(r).splitlines()[0] if str(r) else type(r).__name__))
        else:
            recs[c] = r
    return recs, failures


def keeper_line(recs):
    """The domkb keeper device line as extracted (for the junction sweep)."""
    rec = recs.get("domkb_or8_1")
    if not rec:
        return None
    names = rec["devmap"].get("MPK") or []
    for ln in Path(rec["netlist"]).read_text().splitlines():
        if names and ln.startswith(names[0] + " "):
            return ln
    return None


def vbk_of(dev, corner):
    """VBK = VDD - |Vth| of the keeper (pfet_01v8_hvt at its size, from the
    I-V run): the keeper gate sits at its threshold, the body controls it."""
    from . import devices
    vdd = float(bench()["corners"][corner]["vdd"])
    return round(vdd - abs(devices.vth(dev, C.PH, C.W_KEEP, C.L_KEEP)), 4)


def default_jobs():
    """One process per core this process may use (os.sched_getaffinity, not
    os.cpu_count: a taskset or a CI runner's mask counts).  Every ngspice run
    also waits at fustr.char.gate for a core and its memory."""
    return len(os.sched_getaffinity(0))


def merge_sessions(parts):
    """One corner's session results from its per-cell jobs."""
    out = {"_meta": None, "_costs": []}
    for r in parts:
        for key, v in r.items():
            if key == "_meta":
                if out["_meta"] is None:
                    out["_meta"] = dict(v, circuits=[])
                out["_meta"]["circuits"] += v.get("circuits", [])
            elif key == "_costs":
                out["_costs"] += v
            elif key == "_kit_or":
                out.setdefault("_kit_or", {}).update(v)
            else:
                if key in out:
                    raise RuntimeError(f"session results of {key} from two jobs")
                out[key] = v
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m fustr.char")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--row", default="hd272")
    ap.add_argument("--mag", default=None, help="directory of the row's .mag files")
    ap.add_argument("--ci", action="store_true", help="reduced Liberty tables (CI mode)")
    ap.add_argument("-j", type=int, default=default_jobs(),
                    help="processes (default: the cores; memory is gated per ngspice run, fustr.char.gate)")
    ap.add_argument("--no-views", action="store_true",
                    help="no Liberty, Verilog or OpenSTA (so no pass: the exit status is 1)")
    ap.add_argument("--from-results", action="store_true",
                    help="rewrite views and reports from build/<row>/char/results.pkl (no simulation)")
    a = ap.parse_args(argv)
    t_start = time.time()
    row = Row.load(a.row, a.mag)
    if a.ci:
        # reduced tables must not replace the committed full-mode views
        row.views_dir = row.build / "views_ci"
    cells = row.built_cells(a.cells)
    if not cells:
        raise SystemExit(f"{row.name}: no built cells in {row.magdir}")
    row.build.mkdir(parents=True, exist_ok=True)
    cfg = bench()
    pkl = row.build / "results.pkl"
    if a.from_results:
        res = pickle.loads(pkl.read_bytes())
        return finish(row, res, res.get("failures", []), t_start, a)
    print(f"[char] row {row.name}: {len(cells)} cells from {row.magdir}; {a.j} processes"
          f"{' (CI mode)' if a.ci else ''}", flush=True)
    with ProcessPoolExecutor(a.j) as ex:
        # 1. extraction
        recs, failures = extract_cells(ex, row.name, a.mag, cells)
        print(f"[{row.name} extract] {len(recs)}/{len(cells)} cells ({time.time() - t_start:.0f} s)", flush=True)
        cells = [c for c in cells if c in recs]
        # 2. devices
        corners = list(cfg["corners"])
        kl = keeper_line(recs)
        devs = {}
        fut = {ex.submit(job_devices, row.name, a.mag, k, kl): k for k in corners}
        for f in as_completed(fut):
            devs[fut[f]] = f.result()
        for k in corners:
            devs[k]["vbk"] = vbk_of(devs[k], k)
        print(f"[{row.name} devices] I-V runs done ({time.time() - t_start:.0f} s)", flush=True)
        # 3. liberty + sessions.  The longest jobs first, so that no slow job
        # starts last: the Liberty jobs of the clocked cells by their extracted
        # device count x inputs (dcvs_xor3_1, the 16-input domino cells: 400+
        # CPU s each), then the other Liberty jobs, then the corner sessions
        # (about 100 s at most).  Results do not depend on the order.
        jobs = {}
        order = sorted(cells, key=lambda c: (not C.CELLS[c].get("clock"),
                                             -len(recs[c].get("devices", {})) * (1 + len(ci_inputs(c))),
                                             cells.index(c)))
        for c in order:
            for k in cfg["liberty_corners"]:
                jobs[ex.submit(job_liberty, row.name, a.mag, k, c, recs[c], devs[k]["vbk"], a.ci)] = ("liberty", k, c)
        for k in corners:
            for c in cells:
                jobs[ex.submit(job_session, row.name, a.mag, k, [c], recs, devs[k], a.ci)] = ("session", k, c)
        parts, libs, costs = {}, {}, []
        n = len(jobs)
        for i, f in enumerate(as_completed(jobs), 1):
            kind, k, c = jobs[f]
            try:
                r = f.result()
                if kind == "session":
                    parts.setdefault(k, []).append(r)
                    rc = r.get("_costs", [])
                else:
                    rc = r.pop("_costs", [])
                    libs.setdefault(k, {})[c] = r
                costs += [dict(x, row=row.name) for x in rc]
                extra = (f"{sum(x['cpu'] for x in rc):.1f} CPU s in {len(rc)} ngspice run(s), peak "
                         f"{max((x['peak_mb'] for x in rc), default=0):.0f} MB")
                print(f"[{row.name} {i}/{n}] {kind} {k}{' ' + c if c else ''} ok {extra} "
                      f"({time.time() - t_start:.0f} s)", flush=True)
            except Exception as e:
                failures.append((c or k, kind, str(e).splitlines()[0]))
                print(f"[{row.name} {i}/{n}] {kind} {k}{' ' + c if c else ''}: ERROR {e}", flush=True)
                traceback.print_exc()
    sessions = {k: merge_sessions(v) for k, v in parts.items()}
    for k, v in devs.items():
        costs += [dict(x, row=row.name) for x in v.pop("_costs", [])]
    results = {"row": row.name, "cells": cells, "ci_mode": a.ci, "devices": devs,
               "views_dir": str(row.views),
               "sessions": sessions, "liberty": libs,
               "areas": {c: row.area(c) for c in cells},
               "magdir": str(row.magdir),
               "mag_sha1": {c: hashlib.sha1(row.mag(c).read_bytes()).hexdigest()[:10] for c in cells},
               "meta": {"cores": default_jobs(), "processes": a.j,
                        "seconds_sim": time.time() - t_start},
               "costs": costs,
               "failures": failures}
    t = os.times()
    results["meta"]["cpu_total"] = t.user + t.system + t.children_user + t.children_system
    pkl.write_bytes(pickle.dumps(results))
    return finish(row, results, failures, t_start, a)


def finish(row, results, failures, t_start, a):
    cfg = bench()
    cells = results["cells"]
    sessions = results["sessions"]
    if results.get("ci_mode"):
        row.views_dir = Path(results["views_dir"])
    from . import views
    results["function"] = views.function_compare(row, cells, sessions)
    if not a.no_views:
        results["views"] = views.write_all(row, cells, results)
    if not a.from_results or "seconds_total" not in results["meta"]:
        results["meta"]["seconds_total"] = time.time() - t_start + (
            results["meta"]["seconds_sim"] if a.from_results else 0)
    (row.build / "results.json").write_text(json.dumps(jsonable(results), indent=1, sort_keys=True))
    from . import cost
    cost.save(row, results)
    for ln in cost.summary(results.get("costs", []), row.name):
        print(ln)
    print(f"{row.name}: CPU of the whole characterisation run (Python and ngspice, "
          f"{results['meta'].get('processes')} processes): {results['meta'].get('cpu_total', 0):.0f} s", flush=True)
    from . import report
    from .. import unmet
    try:
        report.write(row.name)
    except report.SeedError as e:          # a paper not found or not parsed: the report is not written
        print(f"[char] {row.name}: reports/char.md not written: {e}", file=sys.stderr, flush=True)
        failures = list(failures) + [("reports/char.md", "report", str(e))]
    unmet.record(f"char_feedthrough_{row.name}", feedthrough_rows(results.get("liberty", {}), row.name))
    unmet.record(f"char_cells_{row.name}", entry_rows(results.get("liberty", {}), row.name) +
                 hold_rows(sessions, cells, row.name) + release_rows(results, row.name))
    ok, problems = char_verdict(cells, failures, results["function"], results.get("views"))
    print(f"[char] {row.name}: {len(cells)} cells, wall {time.time() - t_start:.0f} s on "
          f"{default_jobs()} usable cores; failures: {len(failures)}; function corners "
          f"{'/'.join(cfg['function_corners'])}; {'PASS' if ok else f'FAIL ({len(problems)} problem(s))'}",
          flush=True)
    for x in problems:
        print(f"  {x}")
    return 0 if ok else 1


def feedthrough_rows(libs: dict, row: str) -> list[dict]:
    """Rows of the unmet list: every clocked cell, Liberty corner and CLK slew
    (liberty.constraint_slews) at which an output that must stay low (the data
    settled before CLK) peaks above liberty.glitch_frac x VDD from the clock
    edge alone (`feedthrough` of the Liberty job); a clocked cell without the
    measurement is a row too (not measured is never met)."""
    cfg = bench()
    g = cfg["liberty"]["glitch_frac"]
    rows = []
    for k in cfg["liberty_corners"]:
        for cell, r in sorted((libs.get(k) or {}).items()):
            if not ci.clocked(cell):
                continue
            ft = r.get("feedthrough")
            if not ft:
                rows.append({"target": f"{row} {cell} clock feedthrough at {k}", "goal": f"<= {g:g} VDD",
                             "measured": "not measured", "where": f"build/{row}/char/results.json"})
                continue
            for out, peaks in sorted(ft.items()):
                for s, v in zip(cfg["liberty"]["constraint_slews"], peaks):
                    if v > g:
                        rows.append({"target": f"{row} {cell} {out} peak from the clock edge alone (inputs "
                                               f"settled before CLK) at {k}, CLK slew {s * 1e12:g} ps",
                                     "goal": f"<= {g:g} VDD", "measured": f"{v:.3f} VDD",
                                     "where": "reports/char.md (timing model)"})
    return rows


def entry_rows(libs: dict, row: str) -> list[dict]:
    """Rows of the unmet list: every Liberty entry (cell, corner, pin, check)
    for which no offset tried passes (`liberty.missing_entries`)."""
    from .liberty import missing_entries
    rows = []
    for k in bench()["liberty_corners"]:
        for cell, r in sorted((libs.get(k) or {}).items()):
            for e in missing_entries(r):
                rows.append({"target": f"{row} {cell} Liberty {e} at {k}", "goal": "a value (some offset passes)",
                             "measured": "no offset tried passes; the entry is left out of the Liberty",
                             "where": f"views/{row}/lib ({bench()['corners'][k]['liberty']})"})
    return rows


def hold_rows(sessions: dict, cells, row: str) -> list[dict]:
    """Rows of the unmet list: every clocked cell, hold corner and rail whose
    keeper-hold test fails (benches.hold_ok), and a clocked cell without a
    result there (not measured is never met)."""
    rows = []
    for k in bench()["hold_corners"]:
        for c in cells:
            if not ci.clocked(c):
                continue
            hd = (sessions.get(k) or {}).get(c, {}).get("hold", {}).get(k)
            if not hd:
                rows.append({"target": f"{row} {c} keeper hold at {k}", "goal": "pass",
                             "measured": "not measured", "where": "reports/char.md (keeper hold)"})
                continue
            rails = [r for r in ("DYN", "D1", "D0") if r in hd]       # the rails the test watches
            if not rails:
                rows.append({"target": f"{row} {c} keeper hold at {k}", "goal": "pass",
                             "measured": "not measured (no rail)", "where": "reports/char.md (keeper hold)"})
            for rail in rails:
                x = hd[rail]
                if not x.get("pass"):
                    rows.append({"target": f"{row} {c} keeper hold at {k} ({rail})", "goal": "pass",
                                 "measured": f"fail: rail min {min(x['cycles_min'], x['long_min']):.3f} V, "
                                             f"output max {max(x['out_max_cycles'], x['out_max_long']) * 1e3:.1f} mV",
                                 "where": "reports/char.md (keeper hold)"})
    return rows


def release_rows(results: dict, row: str) -> list[dict]:
    """A row of the unmet list when the bulk-driven keeper's verdict
    (report.domkb_verdict) keeps domkb_or8_1 out of the release."""
    from .report import domkb_verdict
    if "domkb_or8_1" not in results.get("cells", []):
        return []
    v = domkb_verdict(results)
    if v and v["ok"]:
        return []
    lim = f"{v['i_ref']:.3e} A" if v and v.get("i_ref") is not None else "not measured"
    meas = ("not measured" if not v else
            f"junction current {v['i_eval_hold']:.3e} A (limit {lim}), hold test "
            f"{'pass' if v['hold_pass'] else 'fail'}")
    return [{"target": f"{row} domkb_or8_1 in the release", "goal": "keeper junction current below dom_or8_1's "
             "supply current in the hold state, keeper hold passes", "measured": meas,
             "where": "reports/char.md (bulk-driven keeper)"}]


def char_verdict(cells, failures, function, views) -> tuple[bool, list]:
    """Gate: the exit of `python3 -m fustr.char` -> (ok, problems).  Passes only
    when there are cells, no job failed, every cell has a passing function
    verdict at every function corner (bench.yaml function_corners), and the
    views were written: a Liberty file per Liberty corner holding every cell,
    Verilog models that iverilog compiles, and an OpenSTA result that passes.
    A result that is not there fails (no views: no STA, not a pass)."""
    cfg = bench()
    problems = []
    if not cells:
        problems.append("no cells characterised")
    problems += ["FAIL " + " ".join(map(str, f)) for f in failures]
    for k in cfg["function_corners"]:
        d = (function or {}).get(k)
        if d is None:
            problems.append(f"FUNCTION no results at {k}")
            continue
        for c in cells:
            v = d.get(c)
            if v is None:
                problems.append(f"FUNCTION no result for {c} at {k}")
            elif not v.get("ok"):
                problems.append(f"FUNCTION MISMATCH {c} at {k}")
    if not views:
        problems.append("VIEWS not written: no Liberty, Verilog or OpenSTA result")
    else:
        problems += views_problems(cells, views)
    return len(problems) == 0, problems


def views_problems(cells, views) -> list:
    """What `char_verdict` finds wrong with the written views (see there)."""
    cfg = bench()
    problems = []
    libs = views.get("liberty") or {}
    for k in cfg["liberty_corners"]:
        lv = libs.get(k)
        if lv is None:
            problems.append(f"LIBERTY no file for {k}")
        elif lv.get("missing") or set(lv.get("cells", [])) != set(cells):
            problems.append(f"LIBERTY {k} lacks {sorted(set(cells) - set(lv.get('cells', [])))}")
    if not (views.get("iverilog") or {}).get("ok"):
        problems.append("VERILOG iverilog does not compile the models")
    sta = views.get("sta")
    if not sta:
        problems.append("STA did not run")
    elif not sta.get("ok"):
        problems.append("STA FAIL " + ", ".join(n for n, v in sta.get("libs", {}).items() if not v.get("ok")))
    return problems


if __name__ == "__main__":
    sys.exit(main())
