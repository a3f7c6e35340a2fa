"""`make` for a row of the library: every stage, progress per cell, a
summary table and a report.  Exit 1 if any check fails.

    python3 -m fustr.flow [--row hd272] [--cells c1 c2 ...] [--report ...]

hd272 (the drawn row): draw, GDS, Magic DRC, LVS, arrays (ours and mixed
with sky130_fd_sc_hd), KLayout deck, kit XOR -> reports/hd272_signoff.md.
hd238 (retargeted): draw the hd272 sources, retarget (fustr.retarget), the
same sign-off on every fitted cell and an abutment array of the row,
retarget timing and scaling -> reports/hd238_retarget.md.  A cell that
does not fit is a result (reported with its chain, a row of the unmet
list), not a failure; a cell refused (e.g. its source not drawn), failed by
the retargeter's own verification or left unverified fails the stage, as
does a fault of the retargeter's verification.

Each row's verdict and the exit status are composed by pure functions of the
stages' results, which the stage calls and the tests call too:
`hd272_verdict`, `hd238_verdict` (ok, reasons) and `exit_status`.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path

from . import arrays, circuits as C, kdrc, kitxor, layouts, magic, signoff, unmet
from .layout import ROOT, template as layout_template

KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
# nearest sky130_fd_sc_hd counterpart, for the area column (None: no counterpart)
KIT_NEAREST = {
    "dom_or4_1": "or4_1", "dom_or8_1": None, "dom_or16_1": None,
    "domkc_or8_1": None, "domkc_or16_1": None, "domkb_or8_1": None,
    "dcvs_and2_1": "and2_1", "dcvs_xor2_1": "xor2_1", "dcvs_xor3_1": "xor3_1",
    "dcvs_mux2_1": "mux2_1", "inv_1": "inv_1", "inv_4": "inv_4", "buf_2": "buf_2",
    "clkinv_2": "clkinv_2", "tiehi": "conb_1", "tielo": "conb_1", "tap": "tapvpwrvgnd_1",
    "decap": "decap_3", "fill_1": "fill_1", "fill_2": "fill_2", "fill_4": "fill_4",
}


def kit_areas():
    txt = KIT_LEF.read_text()
    out = {}
    for m in re.finditer(r"MACRO sky130_fd_sc_hd__(\S+)(.*?)END sky130_fd_sc_hd__\1", txt, re.S):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if s:
            out[m.group(1)] = float(s.group(1)) * float(s.group(2))
    return out


def stage(name, t0):
    dt = time.time() - t0
    print(f"== stage {name}: {dt:.1f} s", flush=True)
    return dt


def arrays_stage(d, build, cells, row, times):
    """Abutment arrays of the row: Magic full DRC (flattened) + GDS."""
    t = time.time()
    adir = build / "arrays"
    adir.mkdir(parents=True, exist_ok=True)
    for f in adir.glob("*.mag"):
        f.unlink()
    prefix = layout_template(row)["library_prefix"]
    drawn = [c for c in cells if (d["mag"] / f"{prefix}__{c}.mag").exists()]
    if len(drawn) < len(cells):
        print(f"[array] left out (no layout drawn, reported as failing): "
              f"{', '.join(sorted(set(cells) - set(drawn)))}", flush=True)
    ninst = arrays.build_arrays(d["mag"], adir, drawn, row)
    arr = {}
    for top, n in ninst.items():
        s = [f"addpath {d['mag']}", f"addpath {arrays.KIT_MAG}", magic.drc_script(top)]
        out = magic.run("\n".join(s), adir, top)
        # the KLayout deck sees the array as a P&R merge builds it (cell GDS placed)
        arrays.array_gds(adir / f"{top}.mag", d["gds"], d["gds"] / f"{top}.gds")
        cnt, why = magic.parse_drc(out)
        arr[top] = {"instances": n, "drc": cnt, "why": why}
        print(f"[array] {top}: {n} instances, Magic DRC {cnt}", flush=True)
    times["abutment arrays (Magic DRC)"] = stage("arrays", t)
    return arr


def kdrc_stage(d, build, cells, arr, times, row):
    """KLayout deck on every tap-bracketed cell, the tap and the arrays (one run)."""
    t = time.time()
    tapn = signoff.full_name("tap", row)
    gds = [str(d["gds"] / f"tapwrap_{c}.gds") for c in cells if c != "tap"]
    gds += [str(d["gds"] / f"{tapn}.gds")] if "tap" in cells else []
    gds += [str(d["gds"] / f"{a}.gds") for a in arr]
    gds = [g for g in gds if Path(g).exists()]
    kres = kdrc.check(gds, workdir=str(build / "kdrc"), log=lambda m: print(f"[kdrc] {m}", flush=True))
    times["KLayout deck"] = stage("klayout-drc", t)
    return kres


def kcount(kres, key):
    """KLayout markers of one checked unit; None when the deck did not check it
    (no GDS, or no deck run), which no verdict takes for 0."""
    if kres is None:
        return None
    hits = [dd for k, dd in kres.counts.items() if k == key or k.endswith("::" + key)]
    return sum(v for dd in hits for v in dd.values()) if hits else None


def orphan_markers(kres) -> int:
    """KLayout markers the deck reported in no checked cell (kdrc files them under
    kdrc.UNPLACED): errors of the run, counted against it."""
    return sum(kres.counts.get(kdrc.UNPLACED, {}).values()) if kres is not None else 0


def cell_faults(drc, lvs_ok, kd, xor_unique=True, hvtp=()) -> list[str]:
    """Why a signed-off cell fails ([]: it passes): Magic drc(full) count, LVS,
    KLayout markers (None: not checked), equal to a kit cell (xor_unique
    False; None: the kit XOR did not run on it), hvtp.4 hits."""
    why = []
    if drc != 0:
        why.append(f"Magic DRC {drc}")
    if not lvs_ok:
        why.append("LVS")
    if kd != 0:
        why.append("KLayout not run" if kd is None else f"KLayout {kd}")
    if not xor_unique:
        why.append("kit XOR not run" if xor_unique is None else "equal to a kit cell")
    if hvtp:
        why.append(f"hvtp.4 {len(hvtp)}")
    return why


def array_faults(drc, kd) -> list[str]:
    """Why an abutment array fails ([]: it passes)."""
    return cell_faults(drc, True, kd)


def run_faults(kres) -> list[str]:
    """Faults of the whole run: KLayout markers outside every checked cell."""
    n = orphan_markers(kres)
    return [f"KLayout markers in no checked cell: {n} ({kres.counts[kdrc.UNPLACED]})"] if n else []


def _wider(sites: str) -> bool:
    """'3->4' (source -> target sites): is the target wider than its source?"""
    a, _, b = sites.partition("->")
    return a.strip().isdigit() and b.strip().isdigit() and int(b) > int(a)


def unfit_rows(rows, row, report) -> list[dict]:
    """Unmet-list rows of the cells that did not fit the row, and of the
    fitted ones wider than their source (rows of the report table)."""
    where = str(Path(report).relative_to(ROOT)) if Path(report).is_relative_to(ROOT) else str(report)
    out = [{"target": f"{r[0]} on the {row} row", "goal": "fitted and signed off",
            "measured": f"not fitted: {r[-1]}", "where": where} for r in rows if r[1] == "no"]
    out += [{"target": f"{r[0]} on the {row} row: no wider than its source", "goal": "sites <= the source's",
             "measured": f"sites {r[2]}", "where": where} for r in rows if r[1] == "yes" and _wider(r[2])]
    return out


def exit_status(bad) -> int:
    """The stage's exit status: 0 only when nothing failed."""
    return 1 if bad else 0


def kit_unique(xr):
    """The kit-XOR term of a cell from its kitxor.CellResult: True when it
    ran and no kit cell is equal, False when one is, None when it did not
    run on the cell (no result): never taken for unique."""
    if xr is None:
        return None
    return not xr.equal_to


def kit_unit(cell: str, row: str) -> str:
    """The unit the KLayout deck checks for a cell: its tap-bracketed
    wrapper; the tap itself alone."""
    return f"tapwrap_{cell}" if cell != "tap" else signoff.full_name(cell, row)


def expected_arrays(row: str) -> list[str]:
    """The abutment arrays a row's sign-off builds (arrays.build_arrays)."""
    return arrays.array_names(row)


def _signoff_faults(x: dict, kd, xor_unique=True, hvtp=()) -> list[str]:
    """cell_faults of one sign-off result (signoff.sign_off_cells's dict; {}: none),
    a sign-off error (a crashed cell) named first."""
    why = cell_faults(x.get("drc"), x.get("lvs_ok"), kd, xor_unique, hvtp)
    if x.get("error"):
        why.insert(0, f"sign-off error: {x['error']}")
    return why


def _arrays_faults(arr, kres, row) -> list[str]:
    """Every array of the row built and passing array_faults (Magic DRC 0,
    KLayout 0 checked)."""
    out = [f"{a} (array not built)" for a in expected_arrays(row) if a not in arr]
    for a, v in arr.items():
        why = array_faults(v.get("drc"), kcount(kres, a))
        if why:
            out.append(f"{a} ({'; '.join(why)})")
    return out


def hd272_verdict(cells, res, kres, xor, arr, row="hd272") -> tuple[bool, list[str]]:
    """The verdict of `make hd272` from its stages' results: (ok, reasons).
    cells: the cells asked for; res: signoff.sign_off_cells's results; kres: the
    KLayout deck's kdrc.Result (None: not run); xor: {full name:
    kitxor.CellResult}; arr: {array: {"drc": n, ...}} of arrays_stage.
    ok only when every cell asked for has a sign-off result that passes
    cell_faults (Magic DRC 0, LVS match, KLayout 0 on its checked unit, the
    kit XOR run and no kit cell equal) with no sign-off error, every array
    of the row is built with Magic DRC 0 and KLayout 0, and no KLayout
    marker lies in no checked cell.  Each reason names the cell or array."""
    got = {r["cell"]: r for r in res}
    reasons = []
    for c in cells:
        x = got.get(c)
        if x is None:
            reasons.append(f"{c} (no sign-off result)")
            continue
        why = _signoff_faults(x, kcount(kres, kit_unit(c, row)), kit_unique(xor.get(C.full_name(c))))
        if why:
            reasons.append(f"{c} ({'; '.join(why)})")
    reasons += _arrays_faults(arr, kres, row)
    reasons += run_faults(kres)
    return not reasons, reasons


# retargeter outcomes that are results of make hd238 (a row of the report
# and, not fitted, of the unmet list), not failures of the stage
HD238_RESULTS = ("fitted", "unfit")


def hd238_verdict(cells, res, so, kres, arr, hv, clock_bad, row, faults=()) -> tuple[bool, list[str]]:
    """The verdict of `make hd238` (a retargeted row) from its stages'
    results: (ok, reasons).  cells: the cells asked for; res: the
    retargeter's Results; so: {cell: signoff.sign_off_cells's dict} of the fitted
    cells; kres: the KLayout deck's kdrc.Result (None: not run); arr:
    {array: {"drc": n}}; hv: {cell: hvtp.4 hits} of the written cells;
    clock_bad: the fitted clocked cells that fail the clock goal
    (retarget.clock.markdown); faults: [(kind, message)] of the
    retargeter's verification (retarget.__main__.verify_all).
    ok only when the row's tap cell fitted; every cell asked for has a
    result, fitted or unfit (a cell that does not fit is a result, not a
    failure; refused, e.g. its source not drawn, failed, unchanged or
    unverified fail); every fitted cell passes cell_faults (Magic DRC 0,
    LVS match, KLayout 0 on its checked unit, hvtp.4 checked with no hit)
    with no sign-off error; every array of the row is built and clean; no
    KLayout marker lies in no checked cell; no clocked cell fails the clock
    goal; the retargeter's verification had no fault."""
    got = {r.cell: r for r in res}
    reasons = [f"retargeter {'error' if k == 'error' else 'fault'}: {m.splitlines()[0]}" for k, m in faults]
    if not (got.get("tap") is not None and got["tap"].fitted):
        reasons.append("tap (the row's tap cell did not retarget)")
    for c in cells:
        r = got.get(c)
        if r is None:
            reasons.append(f"{c} (no retarget result)")
        elif r.fitted:
            why = fitted_faults(c, so, kres, hv, row)
            if why:
                reasons.append(f"{c} ({'; '.join(why)})")
        elif r.outcome not in HD238_RESULTS:
            head = r.reason.splitlines()[0] if r.reason else ""
            reasons.append(f"{c} ({r.outcome or 'no outcome'}: {head[:160]})")
    reasons += _arrays_faults(arr, kres, row)
    reasons += run_faults(kres)
    reasons += [f"{c} (clock goal)" for c in clock_bad]
    return not reasons, reasons


def fitted_faults(c, so, kres, hv, row) -> list[str]:
    """Why a fitted cell of a retargeted row fails its sign-off ([]: it
    passes): cell_faults of its sign-off result with its hvtp.4 hits (a cell
    whose hits were not checked fails)."""
    hits = hv.get(c)
    why = _signoff_faults(so.get(c, {}), kcount(kres, kit_unit(c, row)), hvtp=hits or ())
    if hits is None:
        why.append("hvtp.4 not checked")
    return why


def run(cells, report: Path, build: Path, jobs: int):
    times = {}
    t = time.time()
    res = signoff.sign_off_cells(cells, build=build, jobs=jobs)
    times["cells (draw, Magic DRC, extract, LVS)"] = stage("cells", t)
    d = signoff.dirs(build)

    arr = arrays_stage(d, build, cells, "hd272", times)
    kres = kdrc_stage(d, build, cells, arr, times, "hd272")

    # ---- kit XOR
    t = time.time()
    xres = kitxor.check([str(d["gds"] / f"{C.full_name(c)}.gds") for c in cells
                         if (d["gds"] / f"{C.full_name(c)}.gds").exists()],
                        log=lambda m: None)
    xor = {r.cell: r for r in xres}
    times["kit XOR"] = stage("kit-xor", t)

    # ---- verdict and report
    _, bad = hd272_verdict(cells, res, kres, xor, arr)
    ka = kit_areas()
    rows = []
    for r in res:
        c = r["cell"]
        name = C.full_name(c)
        kd = kcount(kres, kit_unit(c, "hd272"))
        xr = xor.get(name)
        uniq = kit_unique(xr)
        kn = KIT_NEAREST.get(c)
        rows.append((c, r.get("sites", "-"), r.get("area"), kn, ka.get(kn) if kn else None,
                     r.get("drc"), kd, r.get("lvs"), "unique" if uniq else
                     ("EQUAL " + ",".join(xr.equal_to) if xr else "not run"),
                     xr.compared if xr else 0))
    for a, v in arr.items():
        v["kdrc"] = kcount(kres, a)
    total = sum(times.values())
    md = ["# hd272 sign-off (2.72 um row)", "",
          "Generated by `make` (python3 -m fustr.flow). Magic DRC: drc(full), flattened, "
          "cell between two of our tap cells. KLayout: sky130A_mr.drc feol beol offgrid. "
          "LVS: netgen with sky130A_setup.tcl, Magic extraction vs xschem netlist. "
          "XOR: diff/poly/met1 against every same-width sky130_fd_sc_hd cell.", "",
          "| cell | sites | area um2 | nearest kit cell | kit area um2 | Magic DRC | KLayout DRC | LVS | kit XOR (compared) |",
          "|---|---:|---:|---|---:|---:|---:|---|---|"]
    for c, s, ar, kn, kar, md_, kd, lv, xu, ncmp in rows:
        md.append(f"| {c} | {s} | {ar:.3f} | {kn or '-'} | {f'{kar:.3f}' if kar else '-'} | "
                  f"{md_} | {kd} | {lv} | {xu} ({ncmp}) |" if ar else
                  f"| {c} | - | - | - | - | {md_} | {kd} | {lv} | {xu} |")
    md += ["", "| array | instances | Magic DRC | KLayout DRC |", "|---|---:|---:|---:|"]
    for a, v in arr.items():
        md.append(f"| {a} | {v['instances']} | {v['drc']} | {v['kdrc']} |")
    md += ["", f"Cells: {len(rows)}; failing: {', '.join(bad) if bad else 'none'}.", ""]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(md))

    print()
    print(f"{'cell':14} {'sites':>5} {'mDRC':>4} {'kDRC':>4} {'LVS':28} XOR")
    for c, s, ar, kn, kar, md_, kd, lv, xu, ncmp in rows:
        print(f"{c:14} {s:>5} {str(md_):>4} {str(kd):>4} {str(lv)[:28]:28} {xu}")
    for a, v in arr.items():
        print(f"{a:14} {v['instances']:>5} {str(v['drc']):>4} {str(v['kdrc']):>4}")
    for k, v in times.items():
        print(f"  time {k}: {v:.1f} s")
    print(f"  total {total:.1f} s on {os.cpu_count()} cores; report {report}")
    print("RESULT:", "PASS" if not bad else f"FAIL ({', '.join(bad)})")
    return bad


def _draw_one(cell, build):
    """Draw one hd272 source (a stale .mag of a cell that no longer draws is removed)."""
    mag = signoff.dirs(Path(build))["mag"] / f"{C.full_name(cell)}.mag"
    if mag.exists():
        mag.unlink()
    try:
        signoff.draw(cell, Path(build))
        return cell, None
    except Exception as e:
        return cell, str(e).splitlines()[0]


def sources_stage(cells, src_build: Path, jobs: int):
    from concurrent.futures import ProcessPoolExecutor
    errs = {}
    with ProcessPoolExecutor(jobs) as ex:
        for i, (c, e) in enumerate(ex.map(_draw_one, cells, [str(src_build)] * len(cells)), 1):
            print(f"[source {i}/{len(cells)}] {c}: {'drawn' if e is None else 'NOT DRAWN: ' + e}", flush=True)
            if e:
                errs[c] = e
    return errs


def _chain_rules(r):
    """The rules of a failing chain, in order, for the report."""
    out = []
    for ln in r.chain:
        m = re.match(r"(spacing|enclosure|extension|width|area|edge clearance|topology|overlap|kept|"
                     r"fixed|relief|implant band|hint cut|snap|cover|frame|label)[: ]\s*([^:]*)", ln)
        if m:
            k = m.group(2).strip() if m.group(1) in ("spacing", "enclosure", "extension", "width", "area") \
                else m.group(1)
            if not out or out[-1] != k:
                out.append(k)
    return " > ".join(out)


def scheme_text(t):
    """The row's well / implant / HVTP scheme in words (from its template)."""
    im = t["implants"]
    return (f"height {t['site']['height']} um, site {t['site']['width']} um; n-well from y = "
            f"{t['nwell']['y_bottom']} um to the top edge + {t['nwell']['overhang']} um; NSDM band "
            f"{im['nsdm'][0]}..{im['nsdm'][1]}, PSDM band {im['psdm'][0]}..{im['psdm'][1]}; HVTP band "
            f"{im['hvtp'][0]}..{im['hvtp'][1]} with a full-width {im['hvtp_top_strip']} um strip along the top "
            f"edge and holes (on the site grid, 0.36 um from the gate, hvtp.4) around every pfet_01v8 gate, "
            f"whose top therefore stays <= {t['site']['height'] - im['hvtp_top_strip'] - 0.36:.2f} um; tap cell "
            f"NSDM {im['tap_nsdm']}, PSDM {im['tap_psdm']}. {t.get('scheme_note', '')}").strip()


def run_retarget(cells, report: Path, build: Path, jobs: int, row: str, src_build: Path,
                 scaling_cell="inv_4", scaling_k=(1, 10, 100)):
    from .retarget import __main__ as rtm, scaling
    times = {}
    t = time.time()
    errs = sources_stage(cells, src_build, jobs)
    times["draw hd272 sources"] = stage("sources", t)
    d = signoff.dirs(build)
    t = time.time()
    res, wall, faults = rtm.run(cells, src_build / "mag", d["mag"], None, signoff.SOURCE_ROW, row, jobs)
    times["retarget (library)"] = stage("retarget", t)
    rtm.to_json(res, wall, build / "retarget.json")
    print(rtm.summary(res, wall))
    for k, m in faults:
        print(f"[retarget] {'error' if k == 'error' else 'INTERNAL ERROR'}: {m}", flush=True)
    fitted = [r.cell for r in res if r.fitted]
    t = time.time()
    sc_cell = scaling_cell if scaling_cell in fitted else (fitted[0] if fitted else None)
    sc = scaling.run(sc_cell, scaling_k, build, src_build=src_build) if sc_cell else []
    times["retarget scaling (synthetic)"] = stage("scaling", t)
    so, arr, kres = [], {}, None
    if fitted and "tap" in fitted:
        t = time.time()
        so = signoff.sign_off_cells(fitted, row=row, build=build, jobs=jobs)
        times["sign-off (GDS, Magic DRC, extract, LVS)"] = stage("signoff", t)
        arr = arrays_stage(d, build, fitted, row, times)
        kres = kdrc_stage(d, build, fitted, arr, times, row)
    # clock goal: every fitted clocked cell vs its source (extracted C, ngspice)
    from .retarget import clock as rclock
    clocked = [r.cell for r in res if rclock.clocked(r.cell)]
    fit_clk = [c for c in clocked if c in fitted]
    t = time.time()
    cres = rclock.run(fit_clk, src_build / "mag", d["mag"], signoff.template(signoff.SOURCE_ROW)["library_prefix"],
                      signoff.template(row)["library_prefix"], build / "clock", jobs) if fit_clk else {}
    clock_md, clock_bad = rclock.markdown(cres, row, signoff.SOURCE_ROW, fit_clk,
                                          [c for c in clocked if c not in fitted])
    clock_report = report.parent / f"{row}_clock.md"
    clock_report.parent.mkdir(parents=True, exist_ok=True)
    clock_report.write_text(clock_md)
    times["clock goal (extract C, ngspice)"] = stage("clock", t)
    sod = {r["cell"]: r for r in so}
    tpl = signoff.template(row)
    # hvtp.4 on the written cells (neither deck checks the HVTP hint against pfet_01v8 gates)
    from .retarget import checks as rchecks, model as rmodel, rules as rrules
    rt = rrules.load()
    hv = {}
    for r in res:
        if r.fitted:
            hv[r.cell] = rchecks.hint_spacing(rmodel.read(r.out, rt.known_types()), rt)
            for v in hv[r.cell]:
                print(f"[hvtp.4] {r.cell}: gate {v[1]} {v[3]:.3f} um from {v[2]}", flush=True)
    _, bad = hd238_verdict(cells, res, sod, kres, arr, hv, clock_bad, row, faults)
    rows = []
    for r in res:
        c = r.cell
        if r.fitted:
            x = sod.get(c, {})
            kd = kcount(kres, kit_unit(c, row))
            ok = not fitted_faults(c, sod, kres, hv, row)
            sites = (f"{round(r.src_w / signoff.template(signoff.SOURCE_ROW)['site']['width'])}->"
                     f"{round(r.dst_w / tpl['site']['width'])}")
            note = "" if ok else "SIGN-OFF FAILS"
            if _wider(sites):
                note = (note + "; " if note else "") + "wider than its source"
            rows.append((c, "yes", sites, r.src_area, r.dst_area,
                         r.ratio, x.get("drc"), kd, len(hv[c]), x.get("lvs"), note))
        else:
            if c in errs or r.reason.startswith("no source"):
                why = f"no source: the hd272 cell is not drawn ({errs.get(c, r.reason)[:90]})"
            else:
                head = r.reason.splitlines()[0] if r.reason else ""
                why = (f"{r.axis or '?'}: chain {r.excess_um:.3f} um too long "
                       f"({_chain_rules(r)})" if r.excess_um else head[:160])
            rows.append((c, "no", "-", r.src_area, None, None, "-", "-", "-", "-", why))
    # a cell of the library that does not fit the row is a figure not met: a row of the unmet list
    unmet.record(f"{row}_cells", unfit_rows(rows, row, report))
    for a, v in arr.items():
        v["kdrc"] = kcount(kres, a)
    fit = [r for r in res if r.fitted]
    mean = sum(r.ratio for r in fit) / len(fit) if fit else 0.0
    total = sum(times.values())
    md = [f"# {row} retarget ({tpl['site']['height']} um row, site {tpl['site']['name']})", "",
          "Generated by `make hd238` (python3 -m fustr.flow --row hd238). Every hd272 cell's .mag "
          "(drawn by the generators) is compacted by fustr.retarget (constraint graphs, rules/sky130.yaml) "
          f"into the {row} template; transistor W/L are kept, a cell that cannot fit is listed with the "
          "constraint chain that is too long. Fitted cells get the hd272 sign-off: Magic drc(full) "
          f"flattened between two {row} taps and in an abutment array (normal + flipped rows), the kit "
          "KLayout deck (feol beol offgrid), netgen LVS against the same xschem netlist; and hvtp.4 on the "
          "written cell (fustr.retarget.checks: HVTP hint, HVTP grown around hvt gates and the neighbours' "
          "bands 0.36 um from every pfet_01v8 gate; neither deck checks it). Clock goal: "
          f"{row}_clock.md.", "",
          f"Row scheme ({row}, templates/{row}.yaml): {scheme_text(tpl)}", "",
          f"Fitted: **{len(fit)} of {len(res)}**; mean area ratio (target / source) of the fitted cells: "
          f"**{mean:.3f}**.", "",
          "| cell | fits | sites | src um2 | dst um2 | ratio | Magic DRC | KLayout DRC | hvtp.4 | LVS | reason |",
          "|---|---|---|---:|---:|---:|---:|---:|---:|---|---|"]
    for c, f, st, sa, da, ra, md_, kd, hvn, lv, why in rows:
        md.append(f"| {c} | {f} | {st} | {f'{sa:.3f}' if sa else '-'} | {'-' if da is None else f'{da:.3f}'} | "
                  f"{'-' if ra is None else f'{ra:.3f}'} | {md_} | {kd} | {hvn} | {lv} | {why} |")
    if arr:
        md += ["", "| array | instances | Magic DRC | KLayout DRC |", "|---|---:|---:|---:|"]
        for a, v in arr.items():
            md.append(f"| {a} | {v['instances']} | {v['drc']} | {v['kdrc']} |")
    unfit = [r for r in res if not r.fitted and r.chain]
    if unfit:
        md += ["", "## Cells that do not fit: the chains", "",
               "Each chain is the constraint path (rule by rule; shapes named by their drawn coordinates, x after "
               "any relief move, in the attempt that came closest) that needs more than the row gives; its "
               "excess is what the row lacks. Moves tried "
               "before giving up: cuts separated from their material, directional enclosures flipped, "
               "shape pairs offset or set side by side in x.", ""]
        for r in unfit:
            md += [f"**{r.cell}** ({r.axis}, {r.excess_um:.3f} um too long): {r.reason.splitlines()[0]}", "", "```"]
            md += [ln for ln in r.chain]
            md += ["```", ""]
    md += ["", "## Retargeting time", "",
           f"Whole library: {wall:.2f} s wall on {jobs} processes ({sum(r.seconds for r in res):.2f} s summed "
           f"over cells, including relief retries of the cells that do not fit); target < 10 s. "
           f"The retargeter's own verification of every written cell (Magic DRC between taps, LVS "
           f"against the source's extraction) comes after it: {sum(r.verify_s for r in res):.2f} s summed "
           f"over cells. Machine: {os.cpu_count()} cores.", ""]
    if sc:
        md += [f"Scaling: synthetic cells of {sc_cell} tiled k times side by side, each retargeted as one cell:", "",
               "| k | rectangles | seconds | written (timing only, not verified) |", "|---:|---:|---:|---|"]
        for x in sc:
            md.append(f"| {x['k']} | {x['rects']} | {x['seconds']:.2f} | {'yes' if x['fitted'] else 'no'} |")
    md += ["", f"Failing: {', '.join(bad) if bad else 'none'}.", ""]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(md))

    print()
    print(f"{'cell':14} {'fit':3} {'sites':>7} {'ratio':>5} {'mDRC':>4} {'kDRC':>4} {'LVS':22} reason")
    for c, f, st, sa, da, ra, md_, kd, hvn, lv, why in rows:
        print(f"{c:14} {f:3} {st:>7} {'-' if ra is None else f'{ra:.3f}':>5} {str(md_):>4} {str(kd):>4} "
              f"{str(lv)[:22]:22} {why[:70]}")
    for a, v in arr.items():
        print(f"{a:14} {v['instances']:>5} {str(v['drc']):>4} {str(v['kdrc']):>4}")
    print(f"  fitted {len(fit)} of {len(res)}, mean area ratio {mean:.3f}; library retarget {wall:.2f} s")
    for k, v in times.items():
        print(f"  time {k}: {v:.1f} s")
    print(f"  total {total:.1f} s on {os.cpu_count()} cores; report {report}")
    print("RESULT:", "PASS" if not bad else f"FAIL ({', '.join(bad)})")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--row", default="hd272")
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--report", default=None)
    ap.add_argument("--build", default=None)
    ap.add_argument("--src-build", default=None,
                    help="retargeted rows: build dir of the hd272 sources (default build/hd272)")
    ap.add_argument("-j", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    cells = a.cells or list(C.CELLS)
    cells += [c for c in ("tap", "fill_1") if c not in cells]   # the arrays use them
    build = Path(a.build or ROOT / "build" / a.row)
    if a.row == signoff.SOURCE_ROW:
        bad = run(cells, Path(a.report or ROOT / "reports" / "hd272_signoff.md"), build, a.j)
    else:
        bad = run_retarget(cells, Path(a.report or ROOT / "reports" / f"{a.row}_retarget.md"), build, a.j,
                          a.row, Path(a.src_build).resolve() if a.src_build
                          else ROOT / "build" / signoff.SOURCE_ROW)
    sys.exit(exit_status(bad))


if __name__ == "__main__":
    main()
