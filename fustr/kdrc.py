"""Run the kit's KLayout DRC deck (sky130A_mr.drc, feol+beol+offgrid) on many GDS cells.

KLayout start-up and deck compilation dominate a run (~3 s even for one
small cell), so by default every top cell of every input GDS is copied
(flattened) into ONE wrapper GDS, each in its own cell, placed far apart
(GAP um, much more than the largest rule interaction distance, incl. the
1.5 um "huge metal" sizing), and the deck is run once on the wrapper.

In deep mode the deck reports a marker in the cell where it occurs; each
wrapper child is exactly one input top cell (flattened, so there is no
shared sub-cell), so a marker is attributed by cell name.  A marker that
the deck reports in the wrapper itself is attributed by position to the
unit whose (gap-expanded) placement box contains it; a marker that falls in
none of them is counted against the pseudo cell "(wrapper)" and still
counts as an error.

mode="pool" runs the deck once per top cell in a process pool instead
(kept for comparison / cross-checking; see `python3 -m fustr.kdrc --help`).

CLI:  python3 -m fustr.kdrc OUT.md GDS...   (exit 1 if any error)
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field

import klayout.db as kdb

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
DECK_FLAGS = {"feol": "1", "beol": "1", "offgrid": "1"}
WRAPPER = "FUSTR_KDRC_WRAPPER"
GAP_UM = 20.0          # free space between units in the wrapper
GRID_UM = 1.0          # placements snapped to whole microns (on the 5 nm grid)
UNPLACED = "(wrapper)"
# categories that must exist in every report: proves feol/beol/offgrid took effect
REQUIRED_CATEGORIES = ("poly.1a", "m1.2", "difftap.1", "licon.1", "diff_OFFGRID")


@dataclass
class Unit:
    gds: str            # source file
    cell: str           # top cell name in the source file
    key: str            # name used in results (cell, or "file::cell" if not unique)
    wcell: str = ""     # cell name inside the wrapper
    box: kdb.DBox | None = None   # placement region in the wrapper (um)


@dataclass
class Result:
    counts: dict = field(default_factory=dict)     # key -> {rule: n}
    mode: str = ""
    runs: int = 0
    seconds: float = 0.0            # wall time of the deck runs
    prep_seconds: float = 0.0       # wrapper build
    commands: list = field(default_factory=list)
    reports: list = field(default_factory=list)

    @property
    def total(self) -> int:
        return sum(sum(d.values()) for d in self.counts.values())


def _strip(name: str) -> str:
    name = name.strip()
    if len(name) >= 2 and name[0] == name[-1] and name[0] in "'\"":
        name = name[1:-1]
    return name


def parse_lyrdb(path: str):
    """Return (categories, items); items = [(rule, cell, value strings)]."""
    root = ET.parse(path).getroot()
    cats = []

    def walk(node, prefix):
        for c in node.findall("category"):
            n = _strip(c.findtext("name", ""))
            full = prefix + n
            cats.append(full)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")

    cn = root.find("categories")
    if cn is not None:
        walk(cn, "")
    items = []
    inode = root.find("items")
    for it in (inode.findall("item") if inode is not None else []):
        cat = it.findtext("category", "")
        # nested category paths look like 'a'.'b'; names with dots are quoted
        parts = re.findall(r"'[^']*'|\"[^\"]*\"|[^.]+", cat)
        rule = ".".join(_strip(p) for p in parts) if parts else cat
        cell = (it.findtext("cell", "") or "").strip()
        cell = cell.split(":")[0]            # drop variant suffix "name:1"
        vals = [v.text or "" for v in it.iter("value")]
        items.append((rule, cell, vals))
    return cats, items


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _value_box(vals) -> kdb.DBox | None:
    box = kdb.DBox()
    for v in vals:
        v = v.split(":", 1)[1] if ":" in v else v
        nums = [float(x) for x in _NUM.findall(v)]
        for i in range(0, len(nums) - 1, 2):
            box += kdb.DPoint(nums[i], nums[i + 1])
    return None if box.empty() else box


def collect_units(gds_files) -> list[Unit]:
    units = []
    for g in gds_files:
        ly = kdb.Layout()
        ly.read(g)
        tops = [c.name for c in ly.top_cells()]
        if not tops:
            raise ValueError(f"{g}: no top cell")
        for t in tops:
            units.append(Unit(g, t, t))
    seen = {}
    for u in units:
        seen[u.cell] = seen.get(u.cell, 0) + 1
    for u in units:
        if seen[u.cell] > 1:
            u.key = f"{u.gds}::{u.cell}"
    return units


def build_wrapper(units: list[Unit], out_gds: str, gap: float = GAP_UM) -> None:
    """Copy every unit (flattened) into its own cell of one wrapper GDS."""
    w = kdb.Layout()
    w.dbu = 0.001
    top = w.create_cell(WRAPPER)
    used = {WRAPPER}
    by_file: dict[str, list[Unit]] = {}
    for u in units:
        by_file.setdefault(u.gds, []).append(u)
    placed = []
    for g, us in by_file.items():
        src = kdb.Layout()
        src.read(g)
        scale = src.dbu / w.dbu
        for u in us:
            name = u.cell if u.cell not in used else f"{u.cell}__kdrc{len(used)}"
            used.add(name)
            u.wcell = name
            dst = w.create_cell(name)
            sc = src.cell(u.cell)
            for li in src.layer_indexes():
                tl = w.layer(src.get_info(li))
                it = sc.begin_shapes_rec(li)
                shapes = dst.shapes(tl)
                while not it.at_end():
                    t = kdb.ICplxTrans(scale) * it.trans()
                    shapes.insert(it.shape(), t)
                    it.next()
            placed.append((u, dst))
    # place in rows, each unit's bbox corner on a whole-micron position
    n = len(placed)
    per_row = max(1, int(n ** 0.5 + 0.999))
    x = y = 0.0
    row_h = 0.0
    for i, (u, c) in enumerate(placed):
        if i and i % per_row == 0:
            x = 0.0
            y += row_h + gap
            row_h = 0.0
        bb = c.dbbox()
        if bb.empty():
            bb = kdb.DBox(0, 0, 0, 0)
        dx = x - GRID_UM * round(bb.left / GRID_UM)
        dy = y - GRID_UM * round(bb.bottom / GRID_UM)
        top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(dx, dy)))
        pb = bb.moved(dx, dy)
        u.box = pb.enlarged(gap / 2, gap / 2)
        x = GRID_UM * (int(pb.right / GRID_UM) + 1) + gap
        row_h = max(row_h, pb.top - y)
    w.write(out_gds)


def deck_cmd(gds, top, report, threads) -> list[str]:
    cmd = ["klayout", "-b", "-r", DECK, "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}"]
    for k, v in DECK_FLAGS.items():
        cmd += ["-rd", f"{k}={v}"]
    cmd += ["-rd", f"thr={threads}"]
    return cmd


def run_deck(gds, top, report, threads, log):
    """One deck run: (command, seconds, markers); an error (RuntimeError)
    when the run cannot be read as a full check (`read_report`)."""
    cmd = deck_cmd(gds, top, report, threads)
    if os.path.exists(report):
        os.remove(report)
    t0 = time.time()
    with open(log, "w") as fh:
        p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    return cmd, dt, read_report(p.returncode, report, f"{gds}:{top}", log)


def read_report(returncode, report, what, log) -> list:
    """The markers [(rule, cell, values)] of one deck run from its exit
    status and its report.  A non-zero exit, no report, a report that is not
    the deck's XML, or one that lacks a required category (feol, beol and
    offgrid did not all run: missing_categories) is an error (RuntimeError
    naming the report and the log), never a run with 0 markers."""
    if returncode != 0:
        raise RuntimeError(f"deck failed (rc={returncode}) for {what}; log {log}")
    if not os.path.exists(report):
        raise RuntimeError(f"deck wrote no report {report} for {what}; log {log}")
    try:
        cats, items = parse_lyrdb(report)
    except ET.ParseError as e:
        raise RuntimeError(f"{report}: not a report of the deck ({e}); log {log}") from None
    missing = missing_categories(cats)
    if missing:
        raise RuntimeError(f"{report}: categories {missing} absent: feol/beol/offgrid not run?")
    return items


def missing_categories(cats) -> list[str]:
    """The required categories a report lacks ([]: feol, beol and offgrid all ran)."""
    return [c for c in REQUIRED_CATEGORIES if c not in cats]


def attribute(units, items) -> dict:
    """{unit key: {rule: n}} from the deck's markers: by the cell a marker names,
    else by the one unit whose placement box holds it; a marker in no unit (or
    in two) is counted under UNPLACED, never dropped."""
    by_wcell = {u.wcell: u for u in units}
    counts = {u.key: {} for u in units}
    for rule, cell, vals in items:
        u = by_wcell.get(cell)
        if u is None:
            bb = _value_box(vals)
            if bb is not None:
                hits = [v for v in units if v.box.contains(bb.center())]
                u = hits[0] if len(hits) == 1 else None
        _add(counts, u.key if u else UNPLACED, rule)
    return counts


def _add(counts, key, rule):
    d = counts.setdefault(key, {})
    d[rule] = d.get(rule, 0) + 1


def run_batch(units, work, threads, log=print) -> Result:
    res = Result(mode="batch", runs=1)
    t0 = time.time()
    wgds = os.path.join(work, "kdrc_wrapper.gds")
    build_wrapper(units, wgds)
    res.prep_seconds = time.time() - t0
    log(f"kdrc: wrapper with {len(units)} cells -> {wgds} ({res.prep_seconds:.2f} s)")
    rep = os.path.join(work, "kdrc_wrapper.lyrdb")
    cmd, dt, items = run_deck(wgds, WRAPPER, rep, threads, os.path.join(work, "kdrc_wrapper.log"))
    res.seconds = dt
    res.commands.append(cmd)
    res.reports.append(rep)
    log(f"kdrc: deck run {dt:.1f} s, {len(items)} markers")
    res.counts = attribute(units, items)
    return res


def _pool_one(args):
    gds, cell, rep, log = args
    cmd, dt, items = run_deck(gds, cell, rep, 1, log)
    return cmd, dt, items


def run_pool(units, work, jobs, log=print) -> Result:
    res = Result(mode="pool", runs=len(units))
    res.counts = {u.key: {} for u in units}
    t0 = time.time()
    args = []
    for i, u in enumerate(units):
        stem = os.path.join(work, f"kdrc_{i:04d}_{u.cell}")
        args.append((u.gds, u.cell, stem + ".lyrdb", stem + ".log"))
    with cf.ProcessPoolExecutor(max_workers=jobs) as ex:
        for u, a, (cmd, dt, items) in zip(units, args, ex.map(_pool_one, args)):
            res.commands.append(cmd)
            res.reports.append(a[2])
            log(f"kdrc: {u.key}: {dt:.1f} s, {len(items)} markers")
            for rule, _cell, _v in items:
                _add(res.counts, u.key, rule)
    res.seconds = time.time() - t0
    return res


def check(gds_files, mode="batch", threads=None, workdir=None, log=print) -> Result:
    """Run the deck on all top cells of gds_files; return per-cell counts by rule."""
    threads = threads or os.cpu_count() or 1
    units = collect_units(gds_files)
    tmp = None
    if workdir is None:
        base = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build")
        os.makedirs(base, exist_ok=True)      # generated files stay under build/
        tmp = workdir = tempfile.mkdtemp(prefix="kdrc_", dir=base)
    os.makedirs(workdir, exist_ok=True)
    try:
        if mode == "batch":
            res = run_batch(units, workdir, threads, log)
        elif mode == "pool":
            res = run_pool(units, workdir, threads, log)
        else:
            raise ValueError(mode)
    finally:
        if tmp:
            shutil.rmtree(tmp, ignore_errors=True)
    return res


def to_markdown(res: Result) -> str:
    out = ["# KLayout DRC (sky130A_mr.drc, feol=1 beol=1 offgrid=1)", "",
           f"mode {res.mode}, {res.runs} deck run(s), deck {res.seconds:.1f} s"
           + (f", wrapper build {res.prep_seconds:.2f} s" if res.prep_seconds else "")
           + f", {len(res.counts)} cells, {res.total} errors", "",
           "| cell | errors | rules |", "|---|---:|---|"]
    for k in sorted(res.counts):
        d = res.counts[k]
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(d.items())) or "-"
        out.append(f"| {k} | {sum(d.values())} | {rules} |")
    out += ["", "Command(s):", ""]
    out += ["    " + " ".join(c) for c in res.commands[:3]]
    if len(res.commands) > 3:
        out.append(f"    ... ({len(res.commands)} runs)")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m fustr.kdrc", description=__doc__.split("\n")[0])
    ap.add_argument("out", help="markdown report to write")
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--mode", choices=["batch", "pool"], default="batch")
    ap.add_argument("--threads", type=int, default=None, help="deck thr (batch) / workers (pool)")
    ap.add_argument("--workdir", default=None, help="keep wrapper, lyrdb and logs here")
    a = ap.parse_args(argv)
    res = check(a.gds, mode=a.mode, threads=a.threads, workdir=a.workdir,
                log=lambda m: print(m, flush=True))
    md = to_markdown(res)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as fh:
        fh.write(md)
    print(md)
    return exit_status(res)


def exit_status(res: Result) -> int:
    """python3 -m fustr.kdrc: 0 only when the deck found no marker."""
    return 1 if res.total else 0


if __name__ == "__main__":
    sys.exit(main())
