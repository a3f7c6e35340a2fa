"""`make blocks`: our cells signed off and their views (LEF, GDS, Liberty)
built, the sky130hd platform copied into build/blocks, each block placed and
routed by OpenROAD-flow-scripts, then checked: routed netlist vs committed
structural netlist, Magic full DRC and the kit's KLayout deck on the merged
GDS, netgen LVS, OpenSTA (with a characterised Liberty).  Writes
reports/blocks.md; exit 1 if any block fails.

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
        try:
            g = gatesim.compare(block, gds, res / "6_final.v", views_v, build / block / "gatesim", log=log)
            r["gatesim"] = {k: g[k] for k in ("vectors", "mismatches", "ok")}
        except Exception as e:
            r["gatesim"] = {"ok": False, "error": str(e).splitlines()[0]}
            log(f"[{block}] gate-level vs extracted: ERROR {e}")
    masters = sorted({m for m in counts if m.startswith(ROWS[r["row"]] + "__")} - check.FLOW_CELLS)
    r["sta"] = sta.run(block, res / "6_final.v", res / "6_final.spef",
                       netlist.BLOCKS_DIR / block / "constraint.sdc", masters, wd, r["row"])
    r["check_s"] = time.time() - t1
    return r


def passed(r):
    return ("error" not in r and r.get("netlist_ok") and r.get("magic_drc") == 0
            and (r.get("metrics") or {}).get("detailedroute__route__drc_errors") == 0
            and r.get("klayout_drc") == 0 and r.get("lvs_ok")
            and (r["block"] not in GATESIM or (r.get("gatesim") or {}).get("ok")))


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
         "OpenSTA with the characterised Liberty of fustr/char (views/<row>/lib) at tt and ss (and the "
         "kit's Liberty), routed SPEF, blocks/<block>/constraint.sdc, propagated clock; a block whose "
         "cells that Liberty does not cover is reported 'not timed'.",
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
         "| wire um | DRT viol. | Magic DRC | KLayout DRC | LVS | netlist | slack tt / ss (setup, hold) ns "
         "| Icarus vs extracted | ORFS s | checks s | run |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        if "error" in r:
            err = r["error"].splitlines()[0].replace(str(ROOT) + "/", "")
            L.append(f"| {r['block']} | {r.get('row', '-')} | **FAIL** ({err}) |" + " - |" * 13
                     + f" {r['orfs_s']:.0f} | - | {r.get('when', '-')} |")
            continue
        m = r["metrics"]
        ours, kit = fmt_counts(r["counts"])
        tm = []
        for c in ("tt", "ss"):
            s = r["sta"][c]
            tm.append(f"{s['setup']:.3f}, {s['hold']:.3f}" if "setup" in s else "not timed")
        f = lambda x, d=1: "-" if x is None else f"{x:.{d}f}"
        L.append(f"| {r['block']} | {r['row']} | {'pass' if passed(r) else '**FAIL**'} | {ours} | {kit or '-'} | "
                 f"{f(m['finish__design__instance__area__stdcell'])} | {f(m['finish__design__core__area'])} | "
                 f"{f(100 * (m['finish__design__instance__utilization'] or 0))} % | "
                 f"{m['detailedroute__route__wirelength']} | {m['detailedroute__route__drc_errors']} | "
                 f"{r['magic_drc']} | {r['klayout_drc']} | {r['lvs']} | "
                 f"{'ok' if r['netlist_ok'] else 'changed'} | {' / '.join(tm)} | {gs(r)} | "
                 f"{r['orfs_s']:.0f} | {r['check_s']:.0f} | {r.get('when', '-')} |")
    L.append("")
    for r in rs:
        notes = []
        if r.get("magic_why"):
            notes += [f"Magic DRC: {n} x {w}" for n, w in r["magic_why"][:10]]
        for cell, d in (r.get("klayout_counts") or {}).items():
            notes += [f"KLayout {cell}: {rule} x {n}" for rule, n in sorted(d.items())[:10]]
        notes += r.get("netlist_problems", [])[:10]
        for c, s in (r.get("sta") or {}).items():
            if "status" in s:
                notes.append(f"timing {c}: {s['status']}")
            elif s.get("paths"):
                notes.append(f"timing {c} ({s['lib']}): worst setup path {' -> '.join(s['paths'][0])}"
                             + (f", worst hold path {' -> '.join(s['paths'][1])}" if len(s['paths']) > 1 else ""))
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
    gen = netlist.blocks()
    for b in blocks:
        committed = (netlist.BLOCKS_DIR / b / f"{b}.v").read_text()
        if gen[b].verilog(netlist.HEADER[b]) != committed:
            raise SystemExit(f"blocks/{b}/{b}.v is stale: run python3 -m fustr.blocks.netlist")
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
    return 0 if all(passed(r) for r in rs if r["block"] in blocks) else 1


if __name__ == "__main__":
    sys.exit(main())
