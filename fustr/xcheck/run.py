"""`python3 -m fustr.xcheck [--row hd272 ...] [--corner tt ...] [--cells c ...]
[--lib FILE ...] [--ext DIR] [-j N] [--json FILE] [--report]`

For every Liberty file of the rows (views/<row>/lib/*.lib, or the files
given) and every cell: plan the checks (fustr.xcheck.plan, .cons), run the
decks on a dask.distributed LocalCluster (one worker process per core this
process may use, os.sched_getaffinity, or -j; one ngspice of one thread per
worker), judge, print a one-screen summary, write the rows as JSON and (with
--report) reports/xcheck_<row>.md.  Exit status 0 only when every check ran
and passed; a garbled Liberty, a missing netlist or a failed ngspice run is a
failure."""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import sys
import time
from pathlib import Path

import yaml

from ..layout import ROOT
from . import libread, cons
from .deck import SimError, pdk_root, run as run_deck
from .plan import Plan


def config() -> dict:
    return yaml.safe_load((Path(__file__).parent / "xcheck.yaml").read_text())


def fail_row(cell, what, msg, lib=None):
    return {"cell": cell, "pin": "-", "related": None, "entry": what, "point": "-", "lib": None,
            "sim": None, "worst": None, "ok": False, "msg": msg, "file": lib}


def make_plans(libpath: Path, ext: Path, cells, cfg):
    """-> (lib or None, [Plan], [failure rows])"""
    try:
        lib = libread.read(libpath)
    except (libread.LibReadError, ValueError) as e:
        return None, [], [fail_row("-", "Liberty file", f"{e}", str(libpath))]
    plans, rows = [], []
    names = [c for c in lib.cells if not cells or c in cells]
    for c in (cells or []):
        if c not in lib.cells:
            rows.append(fail_row(c, "cell", f"{libpath}: no cell {c} in the Liberty file", str(libpath)))
    for c in names:
        lc = lib.cells[c]
        recp = ext / c / "nets.json"
        if not recp.exists():
            rows.append(fail_row(c, "netlist", f"no extraction record {recp} (run the extraction)", str(libpath)))
            continue
        try:
            rec = json.loads(recp.read_text())
            if not Path(rec["netlist"]).exists():
                raise FileNotFoundError(f"netlist {rec['netlist']} named by {recp} does not exist")
        except (ValueError, KeyError, FileNotFoundError) as e:
            rows.append(fail_row(c, "netlist", f"{e}", str(libpath)))
            continue
        try:
            P = Plan(lib, lc, rec, cfg)
        except KeyError as e:
            rows.append(fail_row(c, "cell", f"{e}", str(libpath)))
            continue
        if P.cell.bias:
            rows.append(fail_row(c, "bias pin", f"pin(s) {', '.join(P.cell.bias)}: the Liberty does not state the "
                                 "bias voltage its tables were taken at, so no entry of the cell can be "
                                 "re-simulated", str(libpath)))
            continue
        try:
            P.plan_arcs()
            P.plan_caps()
            P.plan_leakage()
            cons.plan_constraints(P)
        except Exception as e:          # a planning error is a failure of that cell, named
            rows.append(fail_row(c, "plan", f"{type(e).__name__}: {e}", str(libpath)))
            continue
        plans.append(P)
    return lib, plans, rows


def _work(deck, wd, tag):
    """Worker task: run one deck -> (meas dict or None, error text or None, cpu s)."""
    t0 = os.times()
    try:
        res = run_deck(deck, Path(wd), tag)
        err = None
    except SimError as e:
        res, err = None, str(e)
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    return res, err, cpu


def cache_key(deck) -> str:
    """The result of a deck is a function of its text, the netlist it
    includes, the model file and ngspice's init file: their digest."""
    h = hashlib.sha1(deck.text().encode())
    for f in (deck.netlist, pdk_root() / deck.cfg["models"], pdk_root() / deck.cfg["spinit"]):
        h.update(str(f).encode())
        h.update(Path(f).read_bytes() if Path(f).exists() else b"missing")
    return h.hexdigest()


def run_all(jobs, workers: int, progress=print, cache: Path | None = None, cached_only=False):
    """jobs: [(key, deck, wd, tag)] -> ({key: (meas, err)}, cpu seconds of ngspice).
    With a cache folder, a deck whose digest (cache_key) has a stored result of
    a completed run is not run again (failed runs are never stored)."""
    out, cpu = {}, 0.0
    if cache:
        cache.mkdir(parents=True, exist_ok=True)
        todo = []
        for j in jobs:
            ck = cache / f"{cache_key(j[1])}.json"
            if ck.exists():
                out[j[0]] = (json.loads(ck.read_text()), None)
            else:
                todo.append(j + (ck,))
        if len(todo) < len(jobs):
            progress(f"[xcheck] {len(jobs) - len(todo)} deck(s) of {len(jobs)} unchanged: results from {cache}")
        jobs = todo
        if cached_only:
            for j in jobs:
                out[j[0]] = (None, "not run (--cached-only: no stored result of this deck)")
            return out, cpu
    else:
        jobs = [j + (None,) for j in jobs]
    if not jobs:
        return out, cpu
    from dask.distributed import Client, LocalCluster, as_completed
    n = len(jobs)
    with LocalCluster(n_workers=workers, threads_per_worker=1, processes=True, dashboard_address=None,
                      silence_logs=40) as cl, Client(cl) as client:
        futs = {}
        for key, deck, wd, tag, ck in jobs:
            futs[client.submit(_work, deck, str(wd), tag, pure=False)] = (key, ck)
        for i, f in enumerate(as_completed(list(futs)), 1):
            key, ck = futs[f]
            try:
                res, err, c = f.result()
            except Exception as e:       # the worker died
                res, err, c = None, f"worker failed: {type(e).__name__}: {e}", 0.0
            cpu += c
            out[key] = (res, err)
            if ck and res is not None and not err:
                ck.write_text(json.dumps(res))
            progress(f"[xcheck] deck {i} of {n}: {key[1]} {key[2]} {key[3]} ({c:.0f} s CPU)"
                     + (f" ERROR {err[:200]}" if err else ""))
    return out, cpu


def judge(plans, results):
    rows = []
    for pi, P in enumerate(plans):
        errs = {}
        for (fam, k) in P.order:
            res, err = results.get((pi, P.lib.name, P.lc.name, f"{fam}{k}"), (None, "not run"))
            if err:
                errs[(fam, k)] = err

        def M(did, name, pi=pi, P=P):
            res, err = results.get((pi, P.lib.name, P.lc.name, f"{did[0]}{did[1]}"), (None, "not run"))
            return None if res is None else res.get(name)
        unrun = [d for d, e in errs.items() if e.startswith("not run")]
        if unrun:
            # a cell some of whose decks did not run (--cached-only) is not judged at all
            rows.append({"cell": P.lc.name, "pin": "-", "related": None, "entry": "not run", "point": "-",
                         "lib": None, "sim": None, "worst": None, "ok": False, "file": str(P.lib.path),
                         "corner": P.lib.name, "not_run": True, "kind": "not run",
                         "msg": f"not checked: {len(unrun)} of {len(P.order)} decks not run in this invocation"})
            continue
        got = list(P.rows_pre)
        for (fam, k), err in errs.items():
            got.append({"cell": P.lc.name, "pin": "-", "related": None, "entry": f"deck {fam}{k}", "point": "-",
                        "lib": None, "sim": None, "worst": None, "ok": False, "msg": f"ngspice run failed: {err}"})
        for jf in P.judges:
            try:
                got += jf(M)
            except Exception as e:
                got.append({"cell": P.lc.name, "pin": "-", "related": None, "entry": "judge", "point": "-",
                            "lib": None, "sim": None, "worst": None, "ok": False,
                            "msg": f"judging failed: {type(e).__name__}: {e}"})
        for r in got:
            r["file"] = str(P.lib.path)
            r["corner"] = P.lib.name
        rows += got
    return rows


def check(libs, ext_of, cells=None, workers=None, work=None, progress=print, cache=True, cached_only=False):
    """Check Liberty files: libs [(row, path)], ext_of(row) -> extraction dir.
    Returns (rows, stats)."""
    cfg = config()
    workers = workers or len(os.sched_getaffinity(0))
    t0 = time.time()
    rows, plans, jobs = [], [], []
    for row, path in libs:
        lib, ps, bad = make_plans(Path(path), Path(ext_of(row)), cells, cfg)
        for r in bad:
            r["corner"] = lib.name if lib else Path(path).name
        rows += bad
        for P in ps:
            pi = len(plans)
            plans.append(P)
            wd = Path(work or ROOT / "build" / row / "xcheck") / P.lib.name / P.lc.name
            for fam, k in P.order:
                jobs.append(((pi, P.lib.name, P.lc.name, f"{fam}{k}"), P.decks[fam][k], wd, f"{fam}{k}"))
    progress(f"[xcheck] {len(libs)} Liberty file(s), {len(plans)} cell(s) planned, {len(jobs)} deck(s), "
             f"{sum(d.n for _, d, _, _ in jobs)} cell copies, {workers} worker(s)")
    results, cpu = run_all(jobs, workers, progress, (ROOT / "build" / "xcheck" / "cache") if cache is True
                           else (Path(cache) if cache else None), cached_only)
    rows += judge(plans, results)
    return rows, {"decks": len(jobs), "cpu_s": round(cpu, 1), "wall_s": round(time.time() - t0, 1),
                  "workers": workers, "copies": sum(d.n for _, d, _, _ in jobs)}


def summary(rows, stats) -> str:
    """One screen: the verdict, one line per entry type (checks, failures, the
    largest deviation at each corner), the first failures."""
    bad = [r for r in rows if not r["ok"]]
    unrun = [r for r in rows if r.get("not_run")]
    lines = [f"fustr.xcheck: {len(rows)} checks, {len(rows) - len(bad)} pass, {len(bad)} FAIL"
             + (f" ({len(unrun)} of them cells not run)" if unrun else "")
             + f"; {stats['decks']} decks, {stats['copies']} cell copies, ngspice CPU {stats['cpu_s']} s "
             f"(decks run now), wall {stats['wall_s']} s, {stats['workers']} workers",
             "entry type: checks/fail; largest deviation (Liberty vs simulated worst) per corner"]
    kinds = {}
    for r in rows:
        kinds.setdefault(r.get("kind") or r["entry"].split(" ")[0], []).append(r)
    for kind, rs in sorted(kinds.items()):
        parts = []
        for corner in sorted({str(r.get("corner")) for r in rs}):
            devs = [r for r in rs if str(r.get("corner")) == corner and r.get("dev") is not None]
            if devs:
                w = max(devs, key=lambda r: abs(r["dev"]))
                parts.append(f"{corner.split('__')[-1][:2]} {100 * w['dev']:+.1f}% {w['cell']} "
                             f"{w['pin']}{'<-' + w['related'] if w.get('related') else ''} {w['point'].split(' ')[0]}")
        lines.append(f"  {kind}: {len(rs)}/{sum(not r['ok'] for r in rs)}" + ("; " + " | ".join(parts) if parts else ""))
    shown = [r for r in bad if not r.get("not_run")][:10]
    for r in shown:
        lines.append("  FAIL " + message(r)[:220])
    if len(bad) > len(shown):
        lines.append(f"  ... {len(bad) - len(shown)} more failures: the JSON and the report")
    return "\n".join(lines)


def message(r) -> str:
    rel = f" related {r['related']}" if r.get("related") else ""
    return f"{r.get('corner')} {r['cell']} pin {r['pin']}{rel} {r['entry']} at {r['point']}: {r['msg']}"


def lib_files(row):
    d = ROOT / "views" / row / "lib"
    return sorted(d.glob("*.lib"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m fustr.xcheck", description=__doc__.split("\n\n")[0])
    ap.add_argument("--row", action="append", help="hd272, hd238 (default: both)")
    ap.add_argument("--corner", action="append", help="only Liberty files whose name contains this (tt, ss, ff)")
    ap.add_argument("--cells", nargs="*", help="only these cells")
    ap.add_argument("--lib", action="append", help="a Liberty file to check (with --row for its extraction)")
    ap.add_argument("--ext", help="extraction directory (default build/<row>/char/ext)")
    ap.add_argument("--ci", action="store_true", help="the CI subset of xcheck.yaml `ci`")
    ap.add_argument("-j", type=int, help="workers (default: the cores this process may use)")
    ap.add_argument("--json", help="write every row here (default build/xcheck/<rows>.json)")
    ap.add_argument("--report", action="store_true", help="write reports/xcheck_<row>.md")
    ap.add_argument("--unmet", action="store_true",
                    help="put every entry outside tolerance on the unmet list (fustr.unmet, source xcheck_<rows>) "
                         "and exit 0 with findings; a check that could not run still exits 1")
    ap.add_argument("--work", help="deck directory (default build/<row>/xcheck)")
    ap.add_argument("--no-cache", action="store_true", help="run every deck (no stored results)")
    ap.add_argument("--cached-only", action="store_true",
                    help="run no deck: judge from stored results, a deck without one is a failure (not run)")
    a = ap.parse_args(argv)
    cfg = config()
    rows_ = a.row or (["hd272", "hd238"] if not a.ci else [cfg["ci"]["row"]])
    corners = a.corner or (cfg["ci"]["corners"] if a.ci else None)
    cells = a.cells or (cfg["ci"]["cells"] if a.ci else None)
    libs = []
    if a.lib:
        if len(rows_) != 1:
            ap.error("--lib needs exactly one --row (whose extraction it uses)")
        libs = [(rows_[0], Path(p)) for p in a.lib]
    else:
        for r in rows_:
            fs = lib_files(r)
            if not fs:
                print(f"[xcheck] FAIL {r}: no Liberty file in views/{r}/lib", flush=True)
                return 1
            libs += [(r, f) for f in fs if not corners or any(f"__{c}_" in f.name for c in corners)]
    # the corners in bench.yaml's order (tt first): a run stopped early has whole corners
    order = libread.liberty_corner_order()
    libs.sort(key=lambda x: (rows_.index(x[0]), min([k for k, c in enumerate(order) if c in x[1].name]
                                                     or [len(order)])))
    ext_of = (lambda r: Path(a.ext)) if a.ext else (lambda r: ROOT / "build" / r / "char" / "ext")
    rows, stats = check(libs, ext_of, cells, a.j, a.work, progress=lambda s: print(s, flush=True),
                        cache=not a.no_cache, cached_only=a.cached_only)
    print(summary(rows, stats), flush=True)
    out = Path(a.json) if a.json else ROOT / "build" / "xcheck" / ("_".join(rows_) + ".json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"stats": stats, "rows": rows}, indent=1, default=str))
    print(f"[xcheck] rows -> {out}")
    if a.report:
        from .report import write
        for r in rows_:
            mine = [x for x in rows if f"/{r}/" in str(Path(x.get("file") or "").resolve())]
            print(f"[xcheck] report -> {write(r, mine, stats, libs, cells)}")
    if a.unmet:
        from .. import unmet
        src = "xcheck_" + "_".join(rows_) + ("_ci" if a.ci else "")
        unmet.record(src, unmet_rows(rows))
        bad = [r for r in rows if could_not_run(r)]
        for r in bad[:20]:
            print(f"[xcheck] NOT CHECKED {r['cell']} {r['entry']}: {r['msg'][:200]}", flush=True)
        return 0 if rows and not bad else 1
    return 0 if rows and all(r["ok"] for r in rows) else 1


NOT_RUN_WORDS = ("not measured", "ngspice run failed", "judging failed", "not checked", "not run",
                 "no dynamic rail found")


def could_not_run(r) -> bool:
    """A failed row that is not a comparison: no Liberty value read, or the
    simulation or its measurement did not happen (never a pass, never a finding)."""
    return (not r["ok"]) and (r.get("lib") is None or any(w in r["msg"] for w in NOT_RUN_WORDS))


def unmet_rows(rows) -> list[dict]:
    """One unmet row per (Liberty file, entry type) with entries outside the
    tolerance: how many of how many, and the largest deviation's message."""
    groups = {}
    for r in rows:
        k = (Path(str(r.get("file") or "-")).name, str(r.get("kind") or r["entry"]))
        groups.setdefault(k, []).append(r)
    out = []
    for (f, e), rs in sorted(groups.items()):
        bad = [r for r in rs if not r["ok"] and not could_not_run(r)]
        if not bad:
            continue
        w = max(bad, key=lambda r: abs((r["lib"] - r["sim"]) / r["sim"]) if r.get("sim") else 0.0)
        out.append({"target": f"{f}: {e} against the independent checker (fustr.xcheck)",
                    "goal": "every checked entry within the tolerance of fustr/xcheck/xcheck.yaml",
                    "measured": f"{len(bad)} of {len(rs)} outside; e.g. {w['cell']} {w['pin']} "
                                f"{w.get('related') or ''} {w['point']}: {w['msg'][:160]}",
                    "where": "python3 -m fustr.xcheck (issue 15)"})
    return out
