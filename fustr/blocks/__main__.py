"""`make blocks`: our cells signed off and their views (LEF, GDS, Liberty)
built, the sky130hd platform copied into build/blocks, each block placed and
routed by OpenROAD-flow-scripts, then checked: routed netlist vs committed
structural netlist, Magic full DRC and the kit's KLayout deck on the merged
GDS, netgen LVS, OpenSTA (with a characterised Liberty).  Writes
reports/blocks.md and the blocks' rows of the unmet list (fustr.unmet).
Each block's outcome (`outcome`): fail (a sign-off check, `failures`),
unmet (signed off, a setup/hold/min-pulse-width slack < 0, a corner not
timed or a min pulse width not checked, `timing_rows`) or pass; exit 1 if any block of the run fails (unmet alone
does not fail the stage).

2.38 um row (hd238, blocks *_hs): views, retargeted cells and a platform
derived from sky130hd are built in build/blocks_hs (fustr.blocks.hs).
Each block's result is kept in <build>/<block>.result.json; the report
lists every block that has a result (one table, a row column).

    python3 -m fustr.blocks [--blocks or64 allcells or64_hs allcells_hs] [--row hd272|hd238]
                            [--build build/blocks] [--build-hs build/blocks_hs] [--report ...]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import circuits as C
from ..layout import ROOT
from . import check, netlist, orfs, sta

BLOCKS = ["or64", "allcells", "or64_hs", "allcells_hs"]
GATESIM = {"or64", "or64_hs"}      # Icarus vs extracted ngspice on vectors (fustr.blocks.gatesim)
EXTRA = {"or64": [], "allcells": ["decap"], "or64_hs": [], "allcells_hs": ["decap"]}  # views besides the netlist's cells
ROWS = {"hd272": "fustr_hd", "hd238": "fustr_hs"}


def row_of(block):
    return "hd238" if block.endswith("_hs") else "hd272"


def fills(block):
    return [f"{ROWS[row_of(block)]}__{f}" for f in orfs.FILLS]


def block_cells(block):
    pre = ROWS[row_of(block)]
    v = (netlist.BLOCKS_DIR / block / f"{block}.v").read_text()
    used = set(re.findall(rf"^\s*{pre}__(\w+)\s", v, re.M))
    return [c for c in C.CELLS if c in used]


def metrics(work: Path, block: str) -> dict:
    logs = work / "logs" / "sky130hd" / block / "base"
    m = {}
    for f in ("5_2_route.json", "6_report.json"):
        p = logs / f
        if p.exists():
            m.update(json.loads(p.read_text()))
    return m


def one_block(block, build, v, plat, log=print) -> dict:
    r = {"block": block, "row": row_of(block), "when": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    work = build / block
    t0 = time.time()
    try:
        r["orfs_s"] = orfs.run(block, build, v, plat, fills(block), build / f"{block}.orfs.log")
    except Exception as e:
        r["error"] = str(e)
        r["orfs_s"] = time.time() - t0
        log(f"[{block}] {e}")
        return r
    log(f"[{block}] ORFS done in {r['orfs_s']:.0f} s")
    res = orfs.results(block, build)
    m = metrics(work, block)
    r["metrics"] = {k: m.get(k) for k in (
        "finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
        "finish__design__core__area", "finish__design__die__area",
        "finish__design__instance__utilization", "detailedroute__route__wirelength",
        "detailedroute__route__drc_errors")}
    t1 = time.time()
    try:
        wd = build / block / "signoff"
        wd.mkdir(parents=True, exist_ok=True)
        pwr = check.powered_netlist(res / "6_final.odb", wd / f"{block}_pwr.v", wd)
        ok, probs, counts = check.compare_netlists(netlist.BLOCKS_DIR / block / f"{block}.v", pwr)
        r["netlist_ok"], r["netlist_problems"], r["counts"] = ok, probs, counts
        log(f"[{block}] routed netlist vs blocks/{block}/{block}.v: {'same + flow cells' if ok else probs[:3]}")
        gds = res / "6_final.gds"
        r["magic_drc"], r["magic_why"] = check.magic_drc(gds, block, wd)
        log(f"[{block}] Magic DRC (full, flat): {r['magic_drc']}")
        r["klayout_drc"], r["klayout_counts"] = check.klayout_drc(gds, wd)
        log(f"[{block}] KLayout deck: {r['klayout_drc']}")
        lay = check.extract(gds, block, wd)
        spice = v.get("sch") or sorted((v["mag"].parent / "sch").glob("*.spice"))
        r["lvs_ok"], r["lvs"] = check.lvs(lay, pwr, spice, block, wd)
        log(f"[{block}] LVS: {r['lvs']}")
        if block in GATESIM:
            from . import gatesim
            views_v = sorted((ROOT / "views" / r["row"] / "verilog").glob(f"{ROWS[r['row']]}__*.v"))
            r["gatesim"] = gatesim_result(lambda: gatesim.compare(block, gds, res / "6_final.v", views_v,
                                                                  build / block / "gatesim", log=log),
                                          block, log)
        masters = sorted({m for m in counts if m.startswith(ROWS[r["row"]] + "__")} - check.FLOW_CELLS)
        r["sta"] = sta.run(block, res / "6_final.v", res / "6_final.spef",
                           netlist.BLOCKS_DIR / block / "constraint.sdc", masters, wd, r["row"])
    except Exception as e:          # a check that crashed fails the block; the others go on
        r["error"] = f"checks: {type(e).__name__}: {e}"
        log(f"[{block}] {r['error']}")
    r["check_s"] = time.time() - t1
    return r


def gatesim_result(run, block="", log=print) -> dict:
    """The block's Icarus-vs-extracted result from run() (fustr.blocks.gatesim.compare):
    its vectors, mismatches and ok; a run that raised (a crashed simulation,
    iverilog or vvp failing, no extraction) is {'ok': False, 'error': why}."""
    try:
        g = run()
        return {k: g[k] for k in ("vectors", "mismatches", "ok")}
    except Exception as e:
        why = str(e).splitlines()[0] if str(e) else type(e).__name__
        log(f"[{block}] gate-level vs extracted: ERROR {e}")
        return {"ok": False, "error": why}


# ------------------------------------------------------------------ the gates
def failures(r) -> list[str]:
    """Every sign-off check a block's result fails (empty: signed off): an
    error of the run, the routed netlist, Magic DRC, the router's DRC, the
    KLayout deck, LVS, Icarus vs extracted (GATESIM blocks), an OpenSTA run
    that printed no slack or an unreadable min-pulse-width report (sta.parse)."""
    if "error" in r:
        return [f"error: {str(r['error']).splitlines()[0] if r['error'] else '?'}"]
    bad = []
    if not r.get("netlist_ok"):
        bad.append("routed netlist is not the structural netlist plus flow cells")
    if r.get("magic_drc") != 0:
        bad.append(f"Magic DRC {r.get('magic_drc')}")
    drt = (r.get("metrics") or {}).get("detailedroute__route__drc_errors")
    if drt != 0:
        bad.append(f"detailed-route violations {drt}")
    if r.get("klayout_drc") != 0:
        bad.append(f"KLayout deck {r.get('klayout_drc')}")
    if not r.get("lvs_ok"):
        bad.append(f"LVS {r.get('lvs')}")
    if r.get("block") in GATESIM and not (r.get("gatesim") or {}).get("ok"):
        bad.append(f"Icarus vs extracted {r.get('gatesim')}")
    for corner, s in sorted((r.get("sta") or {}).items()):
        if "error" in (s or {}):
            bad.append(f"STA {corner}: {s['error']}")
    return bad


def passed(r) -> bool:
    """The block is signed off (timing aside: see outcome)."""
    return not failures(r)


def timing_rows(r) -> list[dict]:
    """The block's rows of the unmet list: every negative setup/hold/min-pulse-
    width slack at every corner (sta.CORNERS: tt, ss, ff) it is timed at, every
    corner not timed, every min pulse width not checked (fustr.blocks.sta)."""
    why = f" ({str(r['error']).splitlines()[0]})" if r.get("error") else ""
    if "sta" not in r:
        return [sta.not_measured(r["block"], c, {"status": f"block not timed{why}"}, "reports/blocks.md")
                for c in sta.CORNERS]
    return sta.unmet_rows(r["block"], r["sta"])


def outcome(r) -> str:
    """'fail' (a sign-off check fails), 'unmet' (signed off, timing not met
    or not measured) or 'pass'."""
    if not passed(r):
        return "fail"
    return "unmet" if timing_rows(r) else "pass"


def exit_status(rs, blocks) -> int:
    """1 when a block of this run fails; unmet alone does not fail the stage."""
    return 0 if all(outcome(r) != "fail" for r in rs if r["block"] in blocks) else 1


def stale(blocks, blocks_dir: Path = netlist.BLOCKS_DIR) -> list[str]:
    """The blocks whose committed blocks/<b>/<b>.v is not what the generator
    (fustr.blocks.netlist) writes (a missing file is stale)."""
    gen = netlist.blocks()
    out = []
    for b in blocks:
        f = blocks_dir / b / f"{b}.v"
        committed = f.read_text() if f.exists() else None
        if gen[b].verilog(netlist.HEADER[b]) != committed:
            out.append(b)
    return out


def stale_message(blocks, blocks_dir: Path = netlist.BLOCKS_DIR) -> str | None:
    """Why `make blocks` refuses to start (None: it may): a block netlist of
    this run that is stale (`stale`)."""
    old = stale(blocks, blocks_dir)
    if old:
        return (f"{', '.join(f'blocks/{b}/{b}.v' for b in old)} stale: "
                "run python3 -m fustr.blocks.netlist")
    return None


def record_unmet(rs, records: Path | None = None) -> list[dict]:
    """Every reported block's timing rows -> the project's unmet list (source
    'blocks'; an empty list clears the old rows)."""
    from .. import unmet
    rows = [row for r in rs for row in timing_rows(r)]
    unmet.record("blocks", rows, *([records] if records else []))
    return rows


RESULT = {"pass": "pass", "unmet": "unmet", "fail": "**FAIL**"}


def gs(r):
    g = r.get("gatesim")
    if r["block"] not in GATESIM:
        return "-"
    if not g or "error" in g:
        return f"**ERROR** {(g or {}).get('error', 'not run')}"
    return f"{g['vectors'] - g['mismatches']}/{g['vectors']} cycles agree" + ("" if g["ok"] else " **FAIL**")


def fmt_counts(counts):
    ours = {m: n for m, n in counts.items() if m.startswith("fustr_")}
    kit = {m: n for m, n in counts.items() if not m.startswith("fustr_")}
    short = lambda d: ", ".join(f"{n} {m.split('__', 1)[1]}" for m, n in sorted(d.items()))
    return short(ours), short(kit)


def report(rs, times) -> str:
    L = ["# Routed blocks (hd272 and hd238 rows)", "",
         "Written by `make blocks` (`python3 -m fustr.blocks`). OpenROAD-flow-scripts "
         f"({orfs.FLOW_HOME}), structural netlists of blocks/ (no synthesis; instances and signal "
         "nets dont_touch, CTS kept off the netlist's own CLK buffer), our LEF/GDS from the layout, "
         "100 x 100 um die.",
         "",
         "- **hd272** (2.72 um row): a copy of the sky130hd platform in build/blocks (our tap as "
         "TAP_CELL_NAME); kit cells beside ours; antenna diodes (kit diode_2) allowed.",
         "- **hd238** (2.38 um row, `fustr_hs`): a platform derived from sky130hd built at run time in "
         "build/blocks_hs (fustr.blocks.hs): SITE fustr238 0.46 x 2.38 added to the tech LEF copy and "
         "used as PLACE_SITE, our hd238 LEF/GDS/Liberty only (kit cells are 2.72 um high), tap "
         "fustr_hs__tap every tap.max_spacing (templates/hd238.yaml), met1 followpin rails 0.48, "
         "sky130hd tracks (met1 0.34 pitch: 7 per row), antenna repair off (no diode cell of ours); "
         "the hd238 cells retargeted from freshly drawn hd272 sources and signed off (Magic full DRC, "
         "LVS) there.",
         "",
         "Liberty for P&R: **interim** (fustr.views.interim_lib: pins, areas, functions and "
         "ngspice-measured input capacitances, no timing arcs; the flow is not timing-driven). Timing: "
         "OpenSTA with the characterised Liberty of fustr/char (views/<row>/lib) at "
         + ", ".join(f"{c} ({n})" for c, n in sta.CORNERS.items())
         + " (fustr/char/bench.yaml liberty_corners) and the kit's Liberty of the same corner, "
         "blocks/<block>/constraint.sdc, propagated clock; a block whose cells that Liberty does not "
         "cover is reported 'not timed'. RC: " + sta.RC_NOTE + ". Min pulse width: the worst slack "
         "of OpenSTA's min_pulse_width checks on our cells' pins; 'no check' when our Liberty has no "
         "min_pulse_width (never a number then).",
         "",
         "Result: **pass** = every sign-off check below clean and setup, hold and min-pulse-width slack "
         f">= 0 at every corner ({', '.join(sta.CORNERS)}); **unmet** = signed off, but a slack < 0, a "
         "corner not timed or a min pulse width not checked, each a row of "
         "the project's unmet list (`python3 -m fustr.unmet`, source blocks); **FAIL** = a sign-off "
         "check fails, or OpenSTA printed no slack or a min-pulse-width report that cannot be read "
         "(the stage exits 1).",
         "", "Sign-off of the merged GDS: Magic DRC (full style, flattened), the kit's KLayout deck "
         "(feol, beol, offgrid), netgen LVS of the Magic extraction against the routed netlist with "
         "power (our cells' xschem netlists -- under the fustr_hs__ names for hd238 -- and the kit's "
         "spice); the routed netlist is checked to be the committed structural netlist plus flow "
         "cells (tap, fill, decap, antenna diodes) only.",
         "", "Clock: 5 ns on CLK, 0.5 ns input/output delays (blocks/<block>/constraint.sdc).",
         "", "Icarus vs extracted (or64 blocks, fustr.blocks.gatesim): the routed gate-level netlist in "
         "Icarus with our Verilog models (kit cells: the kit's functional models) against ngspice at tt "
         "on the Magic extraction of the routed GDS (devices + parasitic C), 19 vectors, one per 4 ns "
         "clock cycle (all low, walking ones at the ends and middle of each 16-input group, all high, "
         "four sparse patterns); X sampled 0.1 ns before the end of evaluate; agree = Icarus, "
         "extracted X (> VDD/2) and |A equal.",
         "", "What blocks a failing block, and the fixes measured: reports/blocks_issues.md.",
         "", "| block | row | result | our cells | kit cells | std-cell area um2 | core um2 | utilisation "
         f"| wire um | DRT viol. | Magic DRC | KLayout DRC | LVS | netlist | slack {' / '.join(sta.CORNERS)} "
         f"(setup, hold) ns | min pulse width slack {' / '.join(sta.CORNERS)} ns "
         "| Icarus vs extracted | ORFS s | checks s | run |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        if "error" in r:
            err = r["error"].splitlines()[0].replace(str(ROOT) + "/", "")
            L.append(f"| {r['block']} | {r.get('row', '-')} | **FAIL** ({err}) |" + " - |" * 14
                     + f" {r['orfs_s']:.0f} | - | {r.get('when', '-')} |")
            continue
        m = r["metrics"]
        ours, kit = fmt_counts(r["counts"])
        tm, mpw = [], []
        for c in sta.CORNERS:
            s = (r.get("sta") or {}).get(c) or {}
            tm.append(f"{s['setup']:.3f}, {s['hold']:.3f}" if sta.timed(s)
                      else "**error**" if "error" in s else "not timed")
            mpw.append(sta.fmt_mpw(s) if sta.timed(s) else tm[-1])
        f = lambda x, d=1: "-" if x is None else f"{x:.{d}f}"
        L.append(f"| {r['block']} | {r['row']} | {RESULT[outcome(r)]} | {ours} | {kit or '-'} | "
                 f"{f(m['finish__design__instance__area__stdcell'])} | {f(m['finish__design__core__area'])} | "
                 f"{f(100 * (m['finish__design__instance__utilization'] or 0))} % | "
                 f"{m['detailedroute__route__wirelength']} | {m['detailedroute__route__drc_errors']} | "
                 f"{r['magic_drc']} | {r['klayout_drc']} | {r['lvs']} | "
                 f"{'ok' if r['netlist_ok'] else 'changed'} | {' / '.join(tm)} | {' / '.join(mpw)} | {gs(r)} | "
                 f"{r['orfs_s']:.0f} | {r['check_s']:.0f} | {r.get('when', '-')} |")
    L.append("")
    for r in rs:
        notes = []
        if r.get("magic_why"):
            notes += [f"Magic DRC: {n} x {w}" for n, w in r["magic_why"][:10]]
        for cell, d in (r.get("klayout_counts") or {}).items():
            notes += [f"KLayout {cell}: {rule} x {n}" for rule, n in sorted(d.items())[:10]]
        notes += r.get("netlist_problems", [])[:10]
        if "error" not in r:
            notes += [f"sign-off: {f}" for f in failures(r)]
            notes += [f"unmet: {u['target']}: {u['measured']} (goal {u['goal']})" for u in timing_rows(r)]
        for c, s in (r.get("sta") or {}).items():
            s = s or {}
            if "status" in s or "error" in s or not sta.timed(s):
                notes.append(f"timing {c}: {s.get('status') or s.get('error') or 'no result'}")
            else:
                if s.get("paths"):
                    notes.append(f"timing {c} ({s['lib']}): worst setup path {' -> '.join(s['paths'][0])}"
                                 + (f", worst hold path {' -> '.join(s['paths'][1])}" if len(s['paths']) > 1 else ""))
                notes.append(f"timing {c}: min pulse width slack {sta.fmt_mpw(s)}"
                             + (" ns" if sta.fmt_mpw(s) not in (sta.NO_CHECK, "not measured") else ""))
                if s.get("clock_nets"):
                    notes.append(f"timing {c}: OpenSTA treats {', '.join(s['clock_nets'])} as clock network")
        if notes:
            L += [f"{r['block']}:", ""] + [f"- {n}" for n in notes] + [""]
    L += [f"- {k}: {v:.0f} s" for k, v in times.items()]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", nargs="*", default=None)
    ap.add_argument("--row", choices=sorted(ROWS), default=None)
    ap.add_argument("--build", default=str(ROOT / "build" / "blocks"))
    ap.add_argument("--build-hs", default=str(ROOT / "build" / "blocks_hs"))
    ap.add_argument("--report", default=str(ROOT / "reports" / "blocks.md"))
    a = ap.parse_args(argv)
    blocks = [b for b in (a.blocks or BLOCKS) if a.row is None or row_of(b) == a.row]
    bad = [b for b in blocks if b not in BLOCKS]
    if bad or not blocks:
        raise SystemExit(f"unknown or no blocks: {bad}; known {BLOCKS}")
    t0 = time.time()
    builds = {"hd272": Path(a.build).resolve(), "hd238": Path(a.build_hs).resolve()}
    # the committed netlists must be what the generator writes
    msg = stale_message(blocks)
    if msg:
        raise SystemExit(msg)
    times = {}

    def prepare(row, rb):
        """The row's cell views and ORFS platform (built once per row)."""
        build = builds[row]
        build.mkdir(parents=True, exist_ok=True)
        cells = set()
        for b in rb:
            cells |= set(block_cells(b) + EXTRA[b])
        cells = [c for c in C.CELLS if c in cells | {"tap", *orfs.FILLS}]
        t1 = time.time()
        if row == "hd272":
            v = orfs.views(build, cells)
            plat = orfs.platform(build, C.full_name("tap"))
        else:
            from . import hs
            v = hs.views(build, cells)
            plat = hs.platform(build, v)
        times[f"{row} views (cell sign-off, LEF, Liberty, platform)"] = time.time() - t1
        return build, v, plat

    def block_job(b, prep):
        build, v, plat = prep.result()
        t1 = time.time()
        r = one_block(b, build, v, plat)
        (build / f"{b}.result.json").write_text(json.dumps(r, indent=1, default=str))
        times[f"{b} (ORFS + checks)"] = time.time() - t1
        return r

    # the rows' views side by side, then every block side by side: the work is
    # in subprocesses (OpenROAD, Magic, KLayout, netgen, ngspice), so threads do
    rows = [row for row in ROWS if any(row_of(b) == row for b in blocks)]
    with ThreadPoolExecutor(len(rows) + len(blocks)) as ex:
        preps = {row: ex.submit(prepare, row, [b for b in blocks if row_of(b) == row]) for row in rows}
        futs = [ex.submit(block_job, b, preps[row_of(b)]) for b in blocks]
        for f in futs:
            f.result()
    times["this run (" + " ".join(blocks) + ")"] = time.time() - t0
    # every block with a result (this run or an earlier one), in BLOCKS order
    rs = []
    for b in BLOCKS:
        f = builds[row_of(b)] / f"{b}.result.json"
        if f.exists():
            rs.append(json.loads(f.read_text()))
    txt = report(rs, times)
    Path(a.report).write_text(txt)
    print(txt)
    rows = record_unmet(rs)
    print(f"unmet list (blocks): {len(rows)} row(s)" + "".join(
        f"\n  {u['target']}: {u['measured']} (goal {u['goal']})" for u in rows))
    return exit_status(rs, blocks)


if __name__ == "__main__":
    sys.exit(main())
