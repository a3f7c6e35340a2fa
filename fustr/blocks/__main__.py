"""`make blocks`: our cells signed off and their views (LEF, GDS, Liberty)
built, the sky130hd platform copied into build/blocks, each block placed and
routed by OpenROAD-flow-scripts, then checked: routed netlist vs committed
structural netlist, Magic full DRC and the kit's KLayout deck on the merged
GDS, netgen LVS, OpenSTA (with a characterised Liberty).  Writes
reports/blocks.md; exit 1 if any block fails.

    python3 -m fustr.blocks [--blocks or64 allcells] [--build build/blocks] [--report ...]
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from .. import circuits as C
from ..layout import ROOT
from . import check, netlist, orfs, sta

BLOCKS = ["or64", "allcells"]
EXTRA = {"or64": [], "allcells": ["decap"]}          # views needed besides the netlist's cells


def fills(block):
    return [C.full_name(f) for f in orfs.FILLS]


def metrics(work: Path, block: str) -> dict:
    logs = work / "logs" / "sky130hd" / block / "base"
    m = {}
    for f in ("5_2_route.json", "6_report.json"):
        p = logs / f
        if p.exists():
            m.update(json.loads(p.read_text()))
    return m


def one_block(block, build, v, plat, log=print) -> dict:
    r = {"block": block}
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
    spice = sorted((v["mag"].parent / "sch").glob("*.spice"))
    r["lvs_ok"], r["lvs"] = check.lvs(lay, pwr, spice, block, wd)
    log(f"[{block}] LVS: {r['lvs']}")
    masters = sorted({m for m in counts if m.startswith(C.LIB + "__")} - check.FLOW_CELLS)
    r["sta"] = sta.run(block, res / "6_final.v", res / "6_final.spef",
                       netlist.BLOCKS_DIR / block / "constraint.sdc", masters, wd)
    r["check_s"] = time.time() - t1
    return r


def passed(r):
    return ("error" not in r and r.get("netlist_ok") and r.get("magic_drc") == 0
            and r.get("klayout_drc") == 0 and r.get("lvs_ok"))


def fmt_counts(counts):
    ours = {m: n for m, n in counts.items() if m.startswith(C.LIB)}
    kit = {m: n for m, n in counts.items() if not m.startswith(C.LIB)}
    short = lambda d: ", ".join(f"{n} {m.split('__', 1)[1]}" for m, n in sorted(d.items()))
    return short(ours), short(kit)


def report(rs, v, total_s, views_s) -> str:
    L = ["# Routed blocks (hd272 row, sky130hd platform)", "",
         "Written by `make blocks` (`python3 -m fustr.blocks`). OpenROAD-flow-scripts "
         f"({orfs.FLOW_HOME}) on a copy of the sky130hd platform in build/blocks (our tap as "
         "TAP_CELL_NAME), structural netlists of blocks/ (no synthesis; instances and signal "
         "nets dont_touch, CTS kept off the netlist's own CLK buffer, antenna diodes allowed), "
         "our LEF/GDS from the layout, 100 x 100 um die.",
         f"Liberty for P&R: **{v['lib_kind']}** (`{Path(v['lib']).name}`, fustr.views.interim_lib: "
         "pins, areas, functions and ngspice-measured input capacitances, no timing arcs; the "
         "flow is not timing-driven). Timing: OpenSTA with the kit's Liberty and the characterised "
         "Liberty of fustr/char (views/hd272/lib) at tt and ss, routed SPEF, blocks/<block>/constraint.sdc, "
         "propagated clock; a block whose cells that Liberty does not cover is reported 'not timed'.",
         "", "Sign-off of the merged GDS: Magic DRC (full style, flattened), the kit's KLayout deck "
         "(feol, beol, offgrid), netgen LVS of the Magic extraction against the routed netlist with "
         "power (our cells' xschem netlists, the kit's spice); the routed netlist is checked to be "
         "the committed structural netlist plus flow cells (tap, fill, decap, antenna diodes) only.",
         "", "Clock: 5 ns on CLK, 0.5 ns input/output delays (blocks/<block>/constraint.sdc); the "
         "domino CLK arcs and setup/hold constraints are those of fustr/char's Liberty.",
         "", "| block | result | our cells | kit cells | std-cell area um2 | core um2 | utilisation "
         "| wire um | DRT viol. | Magic DRC | KLayout DRC | LVS | netlist | slack tt / ss (setup, hold) ns "
         "| ORFS s | checks s |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        if "error" in r:
            err = r["error"].splitlines()[0].replace(str(ROOT) + "/", "")
            L.append(f"| {r['block']} | **FAIL** ({err}) |" + " - |" * 13
                     + f" {r['orfs_s']:.0f} | - |")
            continue
        m = r["metrics"]
        ours, kit = fmt_counts(r["counts"])
        tm = []
        for c in ("tt", "ss"):
            s = r["sta"][c]
            tm.append(f"{s['setup']:.3f}, {s['hold']:.3f}" if "setup" in s else "not timed")
        f = lambda x, d=1: "-" if x is None else f"{x:.{d}f}"
        L.append(f"| {r['block']} | {'pass' if passed(r) else '**FAIL**'} | {ours} | {kit} | "
                 f"{f(m['finish__design__instance__area__stdcell'])} | {f(m['finish__design__core__area'])} | "
                 f"{f(100 * (m['finish__design__instance__utilization'] or 0))} % | "
                 f"{m['detailedroute__route__wirelength']} | {m['detailedroute__route__drc_errors']} | "
                 f"{r['magic_drc']} | {r['klayout_drc']} | {r['lvs']} | "
                 f"{'ok' if r['netlist_ok'] else 'changed'} | {' / '.join(tm)} | "
                 f"{r['orfs_s']:.0f} | {r['check_s']:.0f} |")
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
    L.append(f"Views (cell sign-off, LEF, Liberty) {views_s:.0f} s; whole run {total_s:.0f} s.")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", nargs="*", default=BLOCKS)
    ap.add_argument("--build", default=str(ROOT / "build" / "blocks"))
    ap.add_argument("--report", default=str(ROOT / "reports" / "blocks.md"))
    a = ap.parse_args(argv)
    t0 = time.time()
    build = Path(a.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    # the committed netlists must be what the generator writes
    gen = netlist.blocks()
    for b in a.blocks:
        committed = (netlist.BLOCKS_DIR / b / f"{b}.v").read_text()
        if gen[b].verilog(netlist.HEADER[b]) != committed:
            raise SystemExit(f"blocks/{b}/{b}.v is stale: run python3 -m fustr.blocks.netlist")
    cells = []
    for b in a.blocks:
        cells += orfs.block_cells(b) + EXTRA[b]
    cells = [c for c in C.CELLS if c in set(cells) | {"tap", *orfs.FILLS}]
    v = orfs.views(build, cells)
    views_s = time.time() - t0
    plat = orfs.platform(build, C.full_name("tap"))
    rs = [one_block(b, build, v, plat) for b in a.blocks]
    txt = report(rs, v, time.time() - t0, views_s)
    Path(a.report).write_text(txt)
    print(txt)
    return 0 if all(passed(r) for r in rs) else 1


if __name__ == "__main__":
    sys.exit(main())
