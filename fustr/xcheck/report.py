"""reports/xcheck_<row>.md: per Liberty corner and entry type, the checks, the
failures and the largest deviation found and where; then every failure."""
from __future__ import annotations

import platform
import sys
import subprocess
import time
from pathlib import Path

from ..layout import ROOT

MAX_LISTED = 80


def kind_of(r):
    return r.get("kind") or r["entry"].split(" ")[0]


def where(r):
    rel = f"<-{r['related']}" if r.get("related") else ""
    return f"{r['cell']} {r['pin']}{rel} {r['point']}"


def write(row: str, rows: list, stats: dict, libs, cells) -> Path:
    unrun = [r for r in rows if r.get("not_run")]
    rows = [r for r in rows if not r.get("not_run")]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
    except OSError:
        commit = "?"
    files = sorted({str(Path(p).name) for r_, p in libs if r_ == row})
    L = [f"# Independent check of the {row} Liberty files (fustr.xcheck)", "",
         f"Run: `python3 -m fustr.xcheck {' '.join(sys.argv[1:])}` on commit "
         f"{commit} (uncommitted changes, if any, not named), host `{platform.node()}`, "
         f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}; {stats['workers']} dask workers, "
         f"{stats['decks']} decks of {stats['copies']} cell copies planned, ngspice CPU of the decks this "
         f"invocation ran {stats['cpu_s']} s (decks with a result stored by an earlier identical run are "
         f"read, not run), wall {stats['wall_s']} s.",
         "",
         f"Liberty files: {', '.join(files) or 'none'}. Cells: {', '.join(cells) if cells else 'every cell of each file'}."
         " Method, tolerances and what is not checked: fustr/xcheck/README.md.", "",
         f"Verdict: {sum(r['ok'] for r in rows)} of {len(rows)} checks pass, "
         f"**{sum(not r['ok'] for r in rows)} fail**.", "",
         "## Largest deviation per corner and entry type", "",
         "Deviation = (Liberty - simulated worst) / simulated worst; negative: the Liberty is optimistic "
         "(delay, capacitance, power, leakage lower than the worst simulated). Constraints and pulse widths "
         "have no deviation: they pass or fail at value +- d.", "",
         "| corner | entry type | checks | fail | largest deviation | where |", "|---|---|---:|---:|---:|---|"]
    if unrun:
        at = L.index("## Largest deviation per corner and entry type")
        L[at:at] = ["**Not run** in this invocation (its decks had no stored result; not judged, not counted "
                    "in the verdict):", ""] + [
            f"- {c}: {', '.join(sorted(r['cell'] for r in unrun if r.get('corner') == c))}"
            for c in sorted({r.get('corner') for r in unrun})] + [""]
    groups = {}
    for r in rows:
        groups.setdefault((r.get("corner") or "-", kind_of(r)), []).append(r)
    for (corner, kind), rs in sorted(groups.items()):
        devs = [r for r in rs if r.get("dev") is not None]
        nb = sum(not r["ok"] for r in rs)
        if devs:
            w = max(devs, key=lambda r: abs(r["dev"]))
            L.append(f"| {corner} | {kind} | {len(rs)} | {nb} | {100 * w['dev']:+.1f} % | {where(w)} |")
        else:
            L.append(f"| {corner} | {kind} | {len(rs)} | {nb} | - | - |")
    bad = [r for r in rows if not r["ok"]]
    L += ["", f"## Failures ({len(bad)})", ""]
    for r in bad[:MAX_LISTED]:
        rel = f" related {r['related']}" if r.get("related") else ""
        L.append(f"- {r.get('corner')} {r['cell']} pin {r['pin']}{rel} {r['entry']} at {r['point']}: {r['msg']}")
    if len(bad) > MAX_LISTED:
        L.append(f"- ... {len(bad) - MAX_LISTED} more in build/xcheck/{row}.json")
    p = ROOT / "reports" / f"xcheck_{row}.md"
    p.write_text("\n".join(L) + "\n")
    return p
