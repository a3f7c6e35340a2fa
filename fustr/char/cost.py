"""What characterisation costs: one record per ngspice process, a table per
job kind, cell and row.

Deterministic columns (the same on every machine with the same ngspice and
kit, whatever the load): ngspice processes, circuits read, transient analyses,
time points written (accepted steps), simulated time.  Measured columns: CPU
seconds of the ngspice processes (user + system, wait4) and of them the part
ngspice reports for reading the netlist and the model library.

Every `python3 -m fustr.char` run prints its table and writes
build/<row>/char/cost.json; `reports/char_cost.md` commits one measured run
(`python3 -m fustr.char.cost --write`), and `python3 -m fustr.char.cost
--compare` (CI) prints this run's table and fails where a deterministic column
differs from the committed one.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from ..layout import ROOT

DET = ("processes", "circuits", "analyses", "steps", "sim_ns")
REPORT = ROOT / "reports" / "char_cost.md"


def slug(kind: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", kind.lower()).strip("_")


def record(res: dict, job: str, kind: str, cell, corner: str, analyses: int, sim_time: float,
           circuits: int = 1) -> dict:
    """The cost of one ngspice run (the dict spice.ngspice returned)."""
    return {"job": job, "kind": kind, "cell": cell, "corner": corner, "processes": 1,
            "circuits": circuits, "analyses": analyses, "steps": res["_steps"],
            "sim_ns": round(sim_time * 1e9, 3), "cpu": res["_cpu"], "load": res["_load"],
            "wall": res["_seconds"], "peak_mb": res["_peak_mb"]}


def add(rows):
    out = {k: 0 for k in DET + ("cpu", "load")}
    out["peak_mb"] = 0.0
    for r in rows:
        for k in DET + ("cpu",):
            out[k] += r[k]
        if r.get("load") is None:
            out["load"] = None
        elif out["load"] is not None:
            out["load"] += r["load"]
        out["peak_mb"] = max(out["peak_mb"], r.get("peak_mb") or 0.0)
    out["sim_ns"] = round(out["sim_ns"], 3)
    return out


def by(rows, key):
    groups = {}
    for r in rows:
        groups.setdefault(key(r), []).append(r)
    return {k: add(v) for k, v in sorted(groups.items())}


def kind_key(r):
    return f"{r['job']}: {r['kind']}"


def table(title, groups: dict, first: str) -> list[str]:
    L = [f"| {first} | ngspice processes | circuits | transient analyses | time points | simulated ns | CPU s | of it netlist + models s | peak MB |",
         "|---|---|---|---|---|---|---|---|---|"]
    for k, g in groups.items():
        load = "—" if g["load"] is None else f"{g['load']:.1f}"
        L.append(f"| {k} | {g['processes']} | {g['circuits']} | {g['analyses']} | {g['steps']} | "
                 f"{g['sim_ns']:.1f} | {g['cpu']:.1f} | {load} | {g['peak_mb']:.0f} |")
    return [f"**{title}**", ""] + L + [""]


def summary(rows: list[dict], row_name: str) -> list[str]:
    """Markdown tables of one row's records: per job kind, per cell, total."""
    L = table(f"{row_name}: per job kind", by(rows, kind_key), "job kind")
    L += table(f"{row_name}: per cell", by(rows, lambda r: r["cell"] or "(corner benches)"), "cell")
    tot = add(rows)
    load = "—" if tot["load"] is None else f"{tot['load']:.0f}"
    L += [f"{row_name}: ngspice total {tot['processes']} processes, {tot['analyses']} transient analyses, "
          f"{tot['steps']} time points, CPU {tot['cpu']:.0f} s (netlist + models {load} s)", ""]
    return L


def deterministic(rows) -> dict:
    """{job kind: (processes, circuits, analyses, steps, sim_ns)} of a row's records,
    simulated time as the report prints it (0.1 ns)."""
    return {k: tuple(float(f"{g[c]:.1f}") if c == "sim_ns" else g[c] for c in DET)
            for k, g in by(rows, kind_key).items()}


def compare(now: dict, committed: dict) -> list[str]:
    """Gate: the job kinds whose deterministic columns differ (or that are on
    one side only), as messages; [] when all agree."""
    out = []
    for k in sorted(set(now) | set(committed)):
        a, b = now.get(k), committed.get(k)
        if a is None or b is None:
            out.append(f"{k}: {'not in this run' if a is None else 'not in the committed report'}")
            continue
        for c, x, y in zip(DET, a, b):
            if (round(x, 3) if isinstance(x, float) else x) != (round(y, 3) if isinstance(y, float) else y):
                out.append(f"{k}: {c} {x} here, {y} committed")
    return out


def save(row, results):
    """build/<row>/char/cost.json: the run's records and what ran them."""
    m = results.get("meta", {})
    (row.build / "cost.json").write_text(json.dumps(
        {"row": row.name, "ci_mode": results.get("ci_mode"), "cores": m.get("cores"),
         "processes": m.get("processes"), "cpu_total": m.get("cpu_total"),
         "wall": m.get("seconds_sim"), "records": results.get("costs", [])}, indent=1))


def load(row_name) -> dict:
    p = ROOT / "build" / row_name / "char" / "cost.json"
    if not p.exists():
        raise FileNotFoundError(f"{p}: no cost record (run `make char ROW={row_name}` first)")
    return json.loads(p.read_text())


ROWS = ("hd272", "hd238")


def machine() -> str:
    import os
    import platform
    import subprocess
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
    except OSError:
        commit = "unknown"
    mem = next((ln.split()[1] for ln in open("/proc/meminfo") if ln.startswith("MemTotal:")), "?")
    return (f"commit {commit} (with the working tree of this change), host {platform.node()}, "
            f"{len(os.sched_getaffinity(0))} usable cores of {os.cpu_count()}, "
            f"{int(mem) / 1048576:.0f} GiB")


def report_text(runs: dict, when: str, where: str) -> str:
    """reports/char_cost.md from {row: cost.json content}."""
    from .row import bench
    target = bench()["cost_target_cpu"]
    total = sum(r["cpu_total"] for r in runs.values())
    ng = sum(add(r["records"])["cpu"] for r in runs.values())
    L = ["# What characterisation costs (issue 13)", "",
         f"One measured run of `make char-both` (both rows side by side, full mode): {when}, {where}. "
         "Generated by `python3 -m fustr.char.cost --write` from build/<row>/char/cost.json.", "",
         "Deterministic columns (ngspice processes, circuits, transient analyses, time points, simulated ns) "
         "are the same on every run with this ngspice and kit; CI prints its own table and fails where one of "
         "them differs from this file (`python3 -m fustr.char.cost --compare`). CPU seconds are measured "
         "(user + system of each ngspice process; of it, what ngspice reports for reading the netlist and "
         "the model library) and vary from run to run.", ""]
    for name, r in runs.items():
        L += [f"## {name}", "",
              f"{r['cores']} usable cores, {r['processes']} worker processes; wall {r['wall']:.0f} s of "
              f"simulation; mode {'CI' if r['ci_mode'] else 'full'}.", ""]
        L += summary(r["records"], name)
    L += ["## Total", "",
          f"Target (bench.yaml cost_target_cpu): characterisation of both rows at the three corners <= "
          f"{target} CPU s.", "",
          f"CPU seconds of ngspice, both rows: {ng:.0f}", "",
          f"CPU seconds of the whole characterisation, both rows (Python and ngspice): {total:.0f}", ""]
    return "\n".join(L)


def parse_report(text: str, path) -> dict:
    """{row: {job kind: deterministic tuple}} of a committed report; a table
    row that does not parse is an error naming its line."""
    out, row, on = {}, None, False
    for i, ln in enumerate(text.splitlines(), 1):
        m = re.match(r"\*\*(\S+): per job kind\*\*$", ln)
        if m:
            row, on = m.group(1), False
            out[row] = {}
            continue
        if ln.startswith("**"):
            row, on = None, False
            continue
        if row and ln.startswith("|---"):
            on = True
            continue
        if row and on:
            if not ln.startswith("|"):
                row, on = None, False
                continue
            c = [x.strip() for x in ln.strip("|").split("|")]
            try:
                out[row][c[0]] = (int(c[1]), int(c[2]), int(c[3]), int(c[4]), float(c[5]))
            except (IndexError, ValueError):
                raise ValueError(f"{path}:{i}: cost table row does not parse: {ln}") from None
    if not out:
        raise ValueError(f"{path}: no '**<row>: per job kind**' table")
    return out


def target_rows(runs: dict) -> list[dict]:
    """Unmet rows: the characterisation's CPU over bench.yaml cost_target_cpu."""
    from .row import bench
    target = bench()["cost_target_cpu"]
    total = sum(r["cpu_total"] for r in runs.values())
    if total <= target:
        return []
    per = ", ".join(f"{k} {r['cpu_total']:.1f}" for k, r in runs.items())
    return [{"target": "characterisation of both rows at three corners (CPU)", "goal": f"<= {target} s",
             "measured": f"{total:.1f} s ({per})",
             "where": "make char-both, python3 -m fustr.char.cost"}]


def liberty_change(rev: str) -> list[str]:
    """Markdown: the largest difference per entry type of every committed
    Liberty file (both rows, three corners) against the files at rev."""
    from . import libdiff
    files = sorted(str(p) for r in ROWS for p in (ROOT / "views" / r / "lib").glob("*.lib"))
    w, only = libdiff.against_rev(rev, files)
    L = [f"| entry type | largest relative difference | where (file: entry [index]: now vs {rev}) |", "|---|---|---|"]
    L += [f"| {t} | {rel * 100:.2f} % | {where} |" for t, (rel, ab, where) in sorted(w.items())]
    only = [x.replace("only in the reference", f"only at {rev}").replace("only in the new file", "only now") for x in only]
    L += ["", f"Entries on one side only: {len(only)}" + (" (" + "; ".join(only[:6]) + (" ..." if len(only) > 6 else "") + ")" if only else ""), ""]
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m fustr.char.cost")
    ap.add_argument("--write", action="store_true", help="write reports/char_cost.md from this run")
    ap.add_argument("--compare", action="store_true",
                    help="print this run's table; fail where a deterministic column differs from the report")
    ap.add_argument("--rows", nargs="*", default=list(ROWS))
    ap.add_argument("--liberty-before", metavar="REV",
                    help="with --write: add the Liberty files' difference against those of git revision REV")
    ap.add_argument("--append", metavar="FILE", help="with --write: append this Markdown file (e.g. a refcheck table)")
    a = ap.parse_args(argv)
    import datetime
    from .. import unmet
    try:
        runs = {r: load(r) for r in a.rows}
    except FileNotFoundError as e:
        print(f"fustr.char.cost: {e}", file=sys.stderr)
        return 2
    for name, r in runs.items():
        for ln in summary(r["records"], name):
            print(ln)
    print(f"CPU seconds of the whole characterisation, both rows: {sum(r['cpu_total'] for r in runs.values()):.0f}")
    unmet.record("char_cost", target_rows(runs))
    if a.write:
        text = report_text(runs, datetime.date.today().isoformat(), machine())
        if a.liberty_before:
            text += "\n".join(["", f"## The Liberty files against those of {a.liberty_before} (before issue 13)", "",
                                f"Every Liberty file of both rows against the same file at {a.liberty_before}: the "
                                "largest relative difference per entry type (relative to the value before; the "
                                "largest ones sit on values near zero).", ""]
                               + liberty_change(a.liberty_before))
        if a.append:
            text += "\n" + Path(a.append).read_text()
        REPORT.write_text(text)
        print(f"wrote {REPORT}")
    if a.compare:
        if not REPORT.exists():
            print(f"fustr.char.cost: {REPORT} missing", file=sys.stderr)
            return 2
        try:
            committed = parse_report(REPORT.read_text(), REPORT)
        except ValueError as e:
            print(f"fustr.char.cost: {e}", file=sys.stderr)
            return 2
        bad = []
        for name, r in runs.items():
            if name not in committed:
                bad.append(f"{name}: not in {REPORT.name}")
                continue
            bad += [f"{name}: {x}" for x in compare(deterministic(r["records"]), committed[name])]
        for x in bad:
            print("COST DIFFERS", x)
        print(f"cost: deterministic columns {'agree with' if not bad else 'DIFFER from'} {REPORT.name}")
        return 1 if bad else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
