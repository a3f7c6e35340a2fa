"""Reports from build/<row>/char/results.json (every row that has results):

  reports/char.md            the tables of issue 4, one column per row
  build/<row>/char/char_<row>.csv   every measured figure, long format (not committed:
                             600 KiB, and it names this checkout's paths)
  reports/datasheets/<row>/<cell>.md (+ img/) one page per cell

Every number printed here is read from the run results (or, for the
paper's values, parsed from the paper's text in ../shared/seeds, found by its
title: fustr/char/papers.yaml, `seed`)."""
from __future__ import annotations

import csv
import json
import re
from pathlib import Path

import yaml

from .. import circuits as C
from ..layout import ROOT
from . import cellinfo as ci
from .row import Row, bench

REPORTS = ROOT / "reports"
ROWS = ("hd272", "hd238")
SEEDS = ROOT.parent / "shared" / "seeds"          # the papers' texts, beside the checkout
PAPERS = Path(__file__).with_name("papers.yaml")  # titles, sections, table layout


class SeedError(Exception):
    """A paper the report needs that cannot be found by its title, or a table
    of it that cannot be parsed (the message names the folder or file, the
    line and what is wrong)."""


def papers() -> dict:
    return yaml.safe_load(PAPERS.read_text())


def cite(key) -> str:
    """'"<title>", <where>' for a formula of papers.yaml `cite`."""
    c = papers()["cite"][key]
    return f"\"{c['title']}\", {c['where']}"


def _words(s) -> str:
    return " ".join(s.split())


def title_lines(path) -> list[str]:
    """The level-1 heading lines ('# ...') of a paper's text, spaces
    collapsed: the title line is one of them (a journal's masthead may come
    first)."""
    return [_words(ln[2:]) for ln in Path(path).read_text(errors="replace").splitlines() if ln.startswith("# ")]


def seed(title, folder=None) -> Path:
    """The paper's text in `folder` (default ../shared/seeds): the one .txt
    file that has the title line '# <title>'.  SeedError naming the folder
    and the title when no file, or more than one, has it."""
    folder = Path(folder or SEEDS)
    if not folder.is_dir():
        raise SeedError(f"{folder}: no such folder (looking for the paper titled \"{title}\")")
    hits = [f for f in sorted(folder.glob("*.txt")) if _words(title) in title_lines(f)]
    if not hits:
        raise SeedError(f"{folder}: no paper titled \"{title}\" (no .txt file there has the line '# {title}')")
    if len(hits) > 1:
        raise SeedError(f"{folder}: {len(hits)} papers titled \"{title}\": {', '.join(f.name for f in hits)}")
    return hits[0]


def load(row):
    p = ROOT / "build" / row / "char" / "results.json"
    return json.loads(p.read_text()) if p.exists() else None


def ps(x):
    return "—" if x is None else f"{x * 1e12:.1f}"


def ff(x):
    return "—" if x is None else f"{x * 1e15:.2f}"


def fj(x):
    return "—" if x is None else f"{x * 1e15:.1f}"


def num(x, f="{:.3g}"):
    return "—" if x is None or isinstance(x, str) else f.format(x)


def md_table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return out


# ---- derived figures --------------------------------------------------------

def eval_delay(S, cell):
    d = [x["eval"] for x in S.get(cell, {}).get("function", {}).get("delays", []) if x.get("eval")]
    return max(d) if d else None


def precharge_delay(S, cell):
    d = [x["precharge"] for x in S.get(cell, {}).get("function", {}).get("delays", []) if x.get("precharge")]
    return max(d) if d else None


def data_delay(S, cell):
    d = S.get(cell, {}).get("timing", {}).get("data_to_x", {})
    v = [x for x in d.values() if x is not None]
    return (max(v), max(d, key=lambda k: d[k] or 0)) if v else (None, None)


def energy(S, cell, active=None):
    ec = S.get(cell, {}).get("function", {}).get("energy_cycles", [])
    sel = [e for e in ec if active is None or e["active"] == active][1:] if ec else []
    if not sel:
        return None, None
    return (sum(e["e_cell"] for e in sel) / len(sel), sum(e["e_clkdrv"] for e in sel) / len(sel))


def power(S, cell, T):
    """PD: mean (cell + CLK driver) energy per cycle over the function bench / T."""
    a, b = energy(S, cell, None)
    return None if a is None else (a + b) / T


def hold_out_max(x) -> float:
    """The keeper-hold row's output maximum: the larger of the cycles' and
    the long window's."""
    return max(x["out_max_cycles"], x["out_max_long"])


def nearest(xs, x) -> int:
    """Index of the value of xs nearest x (the first of equally near ones)."""
    return min(range(len(xs)), key=lambda k: abs(xs[k] - x))


def body_floor(vbody, ibody, i_ref):
    """The least body voltage of the sweep whose junction current is at most
    i_ref (the body must stay above it); None when none is."""
    okv = [vb for vb, i in zip(vbody, ibody) if i <= i_ref]
    return min(okv) if okv else None


def best_tree(trees: dict):
    """(name, tree) of the kit's best static tree: the smallest worst delay
    (trees without one left out)."""
    best = min((t for t in trees.values() if t["worst"]), key=lambda t: t["worst"])
    return next(k for k, t in trees.items() if t is best), best


def worst_share(S, cell):
    sh = S.get(cell, {}).get("function", {}).get("charge_sharing", [])
    if not sh:
        return None
    return max(sh, key=lambda s: s["droop"])


def kr(res, cell, corner="tt"):
    """KR = mu_p (W/L)keeper / mu_n (W/L)evaluation (papers.yaml cite.kr), with mu*Cox from
    the I-V run at the device's model and size, W/L of the extracted devices."""
    dev = res["devices"][corner]["devices"]
    recp = ROOT / "build" / res["row"] / "char" / "ext" / cell / "nets.json"
    if not recp.exists():
        return None
    rec = json.loads(recp.read_text())
    keep = [d for d in ("MPK", "MPK1") if rec["devmap"].get(d)]
    ev = [d for d in ("MNE0", "MNT0") if rec["devmap"].get(d)]
    if not keep or not ev:
        return None
    k = rec["devices"][rec["devmap"][keep[0]][0]]
    e = rec["devices"][rec["devmap"][ev[0]][0]]
    mk = dev.get(f"{k[4]} W={k[5]} L={k[6]}") or _nearest(dev, k)
    me = dev.get(f"{e[4]} W={e[5]} L={e[6]}") or _nearest(dev, e)
    return {"keeper": f"{k[4]} {k[5]}/{k[6]}", "eval": f"{e[4]} {e[5]}/{e[6]}",
            "mu_ratio": mk["mu_cox"] / me["mu_cox"],
            "kr": (mk["mu_cox"] * k[5] / k[6]) / (me["mu_cox"] * e[5] / e[6])}


def _nearest(dev, d):
    c = [v for v in dev.values() if v["model"] == d[4]]
    return min(c, key=lambda v: abs(v["w"] - d[5]) + abs(v["l"] - d[6]))


def paper_table1(folder=None):
    """Table 1 of the paper papers.yaml `table1` names, parsed from its text
    (`seed`): {fanin: {metric: {column: value}}}.  The caption line, then
    the header line (its first cell `header`, column names from its third
    cell on), then one row per fan-in and metric ('N-bit ...' or empty,
    'Normalized <metric>', one number per column) up to the first blank
    line; every fan-in has each of `metrics` once and the columns of
    `columns` are there.  Anything else is a SeedError naming the file and
    line."""
    P = papers()["table1"]
    path = seed(P["title"], folder)
    lines = path.read_text(errors="replace").splitlines()
    what = f"{P['caption'].strip('*')} of \"{P['title']}\""

    def bad(k, why):
        return SeedError(f"{path}:{k + 1}: {what}: {why}")
    caps = [k for k, ln in enumerate(lines) if ln.startswith(P["caption"])]
    if len(caps) != 1:
        raise SeedError(f"{path}: {what}: {len(caps)} lines start with '{P['caption']}' (one expected)")
    k = caps[0] + 1
    while k < len(lines) and not lines[k].strip():
        k += 1
    if k >= len(lines) or lines[k].split("\t")[0] != P["header"]:
        raise bad(min(k, len(lines) - 1), f"no header line starting '{P['header']}<TAB>' after the caption")
    hk, head = k, lines[k].split("\t")[2:]
    missing = [c for c in P["columns"].values() if c not in head]
    if missing:
        raise bad(hk, f"no column {', '.join(repr(c) for c in missing)} in the header")
    out, fan = {}, None
    k += 1
    while k < len(lines) and lines[k].strip():
        p = lines[k].split("\t")
        if p[0].strip():
            m = re.fullmatch(r"(\d+)-bit\b.*", p[0].strip())
            if not m:
                raise bad(k, f"first cell {p[0]!r} is not a fan-in ('N-bit ...')")
            fan = int(m.group(1))
        elif fan is None:
            raise bad(k, "a row before any fan-in")
        m = re.fullmatch(r"Normalized (\w+)", p[1].strip()) if len(p) > 1 else None
        if not m or m.group(1) not in P["metrics"]:
            raise bad(k, f"second cell {p[1] if len(p) > 1 else ''!r} is not 'Normalized <one of {P['metrics']}>'")
        vals = p[2:]
        if len(vals) != len(head):
            raise bad(k, f"{len(vals)} values for {len(head)} columns")
        try:
            nums = [float(v) for v in vals]
        except ValueError:
            raise bad(k, f"a value that is not a number in {vals}") from None
        if m.group(1) in out.setdefault(fan, {}):
            raise bad(k, f"{fan}-bit Normalized {m.group(1)} given twice")
        out[fan][m.group(1)] = dict(zip(head, nums))
        k += 1
    if not out:
        raise bad(k if k < len(lines) else len(lines) - 1, "no rows after the header")
    for f, mets in out.items():
        if sorted(mets) != sorted(P["metrics"]):
            raise bad(hk, f"the {f}-bit rows give {sorted(mets)}, not {sorted(P['metrics'])}")
    return out


def paper_cell(table, cell) -> str:
    """The report's paper column for our cell: 'UNG / PD' of its column of
    Table 1 (`paper_table1`) at its fan-in; 'no counterpart' (no column of
    the paper matches it) or 'no N-bit row' (the table has no such fan-in)."""
    col = paper_column(cell)
    if not col:
        return "no counterpart"
    fan = int(re.search(r"or(\d+)", cell).group(1))
    row = table.get(fan)
    if not row:
        return f"no {fan}-bit row"
    return f"{row['UNG'][col]:.2f} / {row['PD'][col]:.2f}"


def paper_column(cell) -> str | None:
    """The paper's Table 1 column our cell matches (papers.yaml table1
    columns, by name prefix); None: no counterpart."""
    for prefix, col in papers()["table1"]["columns"].items():
        if re.fullmatch(rf"{re.escape(prefix)}\d+_\d+", cell):
            return col
    return None


def keeper_ok(i_hold, i_ref, hold_pass) -> bool:
    """Gate (the report's verdict on the bulk-driven keeper): the junction
    current in the hold state below the reference cell's supply current in the
    same state, and the keeper-hold test passed; no reference fails."""
    return i_ref is not None and i_hold < i_ref and bool(hold_pass)


def domkb_verdict(res):
    """Plain verdict on the bulk-driven keeper at tt (stated criterion):
    acceptable only if the keeper's source-body junction current in the
    hold state of the real cycle stays below the whole dom_or8_1 cell's
    leakage at the same state, and the dynamic node keeps its level."""
    S = res["sessions"].get("tt", {})
    f = S.get("domkb_or8_1", {}).get("function", {})
    if not f.get("body_current"):
        return None
    ib = f["body_current"]["eval_hold"]
    ref = None
    lib = res["liberty"].get("tt", {}).get("dom_or8_1", {})
    for x in lib.get("leakage", []):
        if x["when"] == "CLK & !X":
            ref = x["value"] / S["_meta"]["vdd"]
    sh = worst_share(S, "domkb_or8_1")
    hold = S.get("domkb_or8_1", {}).get("hold", {}).get("tt", {}).get("DYN", {})
    ok = keeper_ok(ib, ref, hold.get("pass", False))
    d = res["devices"]["tt"].get("diode")
    vok = None
    if d and ref is not None:
        vok = body_floor(d["vbody"], d["ibody"], ref)
    return {"ok": ok, "vbody_ok": vok, "i_eval_hold": ib, "i_ref": ref, "kb_min": f.get("kb_min"),
            "peak": f.get("body_current_peak"), "droop": sh["droop"] if sh else None,
            "hold_pass": hold.get("pass")}


# ---- CSV ----------------------------------------------------------------------

SKIP = {"points", "tries", "how", "dref", "measured_on", "e_cell_idle"}


def flatten(prefix, o, out):
    if isinstance(o, dict):
        for k in sorted(o, key=str):
            if k in SKIP:
                continue
            flatten(f"{prefix}.{k}" if prefix else str(k), o[k], out)
    elif isinstance(o, list):
        if all(isinstance(x, (int, float)) for x in o) and len(o) <= 8:
            out.append((prefix, " ".join(f"{x:.6g}" for x in o)))
        else:
            for i, x in enumerate(o):
                flatten(f"{prefix}[{i}]", x, out)
    elif isinstance(o, float):
        out.append((prefix, f"{o:.6g}"))
    else:
        out.append((prefix, str(o)))


def write_csv(res):
    rows = []
    for k, S in sorted(res["sessions"].items()):
        for cell in res["cells"]:
            if cell in S:
                fl = []
                flatten("", {x: v for x, v in S[cell].items() if x != "function"} |
                        {"function": {x: v for x, v in S[cell].get("function", {}).items()
                                      if x not in ("samples", "energy_cycles", "delays", "charge_sharing")}},
                        fl)
                rows += [(cell, k, "bench", m, v) for m, v in fl]
    for k, L in sorted(res["liberty"].items()):
        for cell, r in L.items():
            fl = []
            flatten("", {x: r[x] for x in ("pincaps", "leakage", "constraints", "constraint_slews", "min_pulse",
                                            "worst_input") if x in r}, fl)
            rows += [(cell, k, "liberty", m, v) for m, v in fl]
    p = Row.load(res["row"], res.get("magdir")).build / f"char_{res['row']}.csv"
    with p.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["cell", "corner", "source", "metric", "value (SI units)"])
        w.writerows(rows)
    return p


# ---- Markdown -----------------------------------------------------------------

def write(row_name=None):
    REPORTS.mkdir(exist_ok=True)
    res = {r: load(r) for r in ROWS}
    res = {r: v for r, v in res.items() if v}
    if not res:
        return
    for r in res.values():
        write_csv(r)
        datasheets(r)
    (REPORTS / "char.md").write_text("\n".join(markdown(res)) + "\n")


def markdown(res):
    cfg = bench()
    rows = list(res)
    T = cfg["clock"]["period"]
    base = res[rows[0]]
    cells = list(dict.fromkeys(c for r in res.values() for c in r["cells"]))
    L = ["# Characterisation of the Fustr cells (issue 4)", "",
         "Generated by `python3 -m fustr.char` (`make char`) from the R+C extraction of each cell's .mag "
         "(fustr/char/extract.py: Magic's extresist resistor network with the capacitances of its C-only "
         "extraction spread over the network; every Liberty, datasheet and delay below comes from it) "
         "and ngspice with the corner sections of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` "
         "(their continuous device models, fustr/char/models.py), each bench and Liberty point its own transient with "
         "a refining pass (fustr/char/batch.py; cost in reports/char_cost.md). "
         "Bench conditions are in `fustr/char/bench.yaml`; nothing below is typed in.", ""]
    L += md_table(["row", "cells", "mode", "wall time (s)", "cores", "processes", "ngspice CPU s of the benches per corner"],
                  [[r, len(v["cells"]), "CI (reduced tables)" if v["ci_mode"] else "full",
                    f"{v['meta']['seconds_total']:.0f}", v["meta"]["cores"], v["meta"]["processes"],
                    ", ".join(f"{k} {sum(x['cpu'] for x in S.get('_costs', [])):.0f}"
                              for k, S in sorted(v["sessions"].items()) if S.get("_meta", {}).get("circuits"))]
                   for r, v in res.items()])
    for r, v in res.items():
        if v.get("mag_sha1"):
            L += ["", f"{r} layouts characterised: `{Path(v['magdir']).relative_to(ROOT) if Path(v['magdir']).is_relative_to(ROOT) else v['magdir']}` "
                  "(sha1 prefixes: " + ", ".join(f"{c} {h}" for c, h in v["mag_sha1"].items()) + ")."]
    corners = cfg["corners"]
    L += ["", "Corners: " + "; ".join(f"{k} = {c['lib']} {c['temp']} C {c['vdd']} V" for k, c in corners.items())
          + f". Clock period {T * 1e9:g} ns (50 %), CLK driven by the kit's `{cfg['clock']['driver']}` from its own "
          f"supply; data inputs ideal ramps of {cfg['input_slew'] * 1e12:g} ps (20-80 %); output load "
          f"{cfg['load'] * 1e15:g} fF.", ""]

    # 1. function
    L += ["## 1. Function: extracted netlist vs Verilog model in Icarus", "",
          "Logic cells: every bench sample (end of precharge and end of evaluate for clocked cells) "
          f"thresholded at {cfg['function_threshold'][0]:g}/{cfg['function_threshold'][1]:g} VDD, "
          "compared with Icarus running the cell's model on the same vectors. Cells with no logic: "
          f"tie output under a {cfg['tie_load_current'] * 1e6:g} uA load (HI > {cfg['tie_hi_min_frac']:g} VDD, "
          f"LO < {cfg['tie_lo_max_frac']:g} VDD), "
          f"decap capacitance, tap/fill VPWR-VGND current below {cfg['passive_max_current']:g} A.", ""]
    head = ["cell"] + [f"{r} {k}" for r in rows for k in cfg["liberty_corners"]]
    tab = []
    for c in cells:
        line = [c]
        for r in rows:
            for k in cfg["liberty_corners"]:
                f = res[r].get("function", {}).get(k, {}).get(c)
                line.append("—" if not f else ("pass" if f["ok"] else "**FAIL**") + f" ({f['n']})")
        tab.append(line)
    L += md_table(head, tab)

    # 2. domino timing
    dyn = [c for c in cells if ci.clocked(c)]
    L += ["", "## 2. Clocked-cell timing (tt; ss and ff in the CSV)", "",
          "Evaluate: CLK rise (at the pin) to output rise, worst over the vectors that evaluate. "
          "Data: CLK already high, an input rises; worst input. Precharge: CLK fall to output fall. "
          "Minimum precharge pulse: narrowest pulse at the pin (ideal clock) after which the output "
          f"is below {cfg['min_precharge']['out_low_frac']:g} VDD and the rail above "
          f"{cfg['min_precharge']['dyn_high_frac']:g} VDD at the end of the next evaluate, with every wider pulse tried passing.", ""]
    tab = []
    for c in dyn:
        line = [c]
        for r in rows:
            S = res[r]["sessions"].get("tt", {})
            dd, din = data_delay(S, c)
            mp = S.get(c, {}).get("timing", {}).get("min_precharge", {})
            line += [ps(eval_delay(S, c)), f"{ps(dd)}" + (f" ({din})" if din else ""),
                     ps(precharge_delay(S, c)), ps(mp.get("min_pin_width"))]
        tab.append(line)
    L += md_table(["cell"] + [f"{r} {h}" for r in rows for h in
                              ("evaluate ps", "data->X ps", "precharge ps", "min precharge ps")], tab)

    L += ["", "Liberty timing model (docs/domino_timing.md), from the Liberty jobs at each corner: CLK->out "
          f"evaluate (rising_edge) and precharge (falling_edge) delay at {cfg['input_slew'] * 1e12:g} ps / "
          "the Liberty load nearest the bench load; each check of the first data input at the table's "
          "smallest / largest slew pair (data / CLK slew); CLK min pulse width high / low at the smallest "
          "CLK slew (ps); the clock feedthrough: the peak of the output that must stay low, the data settled "
          f"before CLK, at each CLK slew of the tables (fraction of VDD; above {lc_g(cfg):g} a row of the "
          "unmet list). A setup glitch is taken above this peak (docs/domino_timing.md section 3).", ""]
    for r in rows:
        tab = []
        for c in dyn:
            tab += timing_model_rows(res[r], c)
        if tab:
            L += [f"**{r}**", ""] + md_table(TM_HEAD, tab) + [""]

    # 3. hold
    h = cfg["hold"]
    L += ["", "## 3. Keeper hold", "",
          f"All inputs low, {h['cycles']} cycles of {h['period'] * 1e9:g} ns, then one evaluate window of "
          f"{h['long_window'] * 1e6:g} us. Pass: the rail stays above {h['dyn_min_frac']:g} VDD and the output "
          f"below {h['out_max_frac']:g} VDD.", ""]
    tab = []
    for c in dyn:
        for r in rows:
            for k in cfg["hold_corners"]:
                hd = res[r]["sessions"].get(k, {}).get(c, {}).get("hold", {}).get(k, {})
                for rail in ("DYN", "D1", "D0"):
                    if rail in hd:
                        x = hd[rail]
                        tab.append([c, r, k, rail, f"{x['cycles_min']:.3f}", f"{x['long_min']:.3f}",
                                    f"{hold_out_max(x) * 1e3:.1f}",
                                    "pass" if x["pass"] else "**FAIL**"])
    L += md_table(["cell", "row", "corner", "rail", "rail min, cycles (V)", "rail min, long window (V)",
                   "output max (mV)", "verdict"], tab)

    # 4. charge sharing
    L += ["", "## 4. Charge sharing (tt)", "",
          "Every cycle of the function bench whose vector leaves a precharged rail high is a test of the "
          "pattern (previous vector -> this vector): the droop of that rail during evaluate. Domino OR: "
          "every vector followed by all-low; DCVS: every ordered pair of vectors. Worst pattern shown.", ""]
    tab = []
    for c in dyn:
        line = [c]
        for r in rows:
            w = worst_share(res[r]["sessions"].get("tt", {}), c)
            line += ["—", "—"] if not w else [f"{w['droop'] * 1e3:.1f} ({w['rail']})",
                                              f"{_vec(w['prev'])} -> {_vec(w['vector'])}"]
        tab.append(line)
    L += md_table(["cell"] + [f"{r} {h}" for r in rows for h in ("worst droop mV", "pattern")], tab)

    # 5. mobility, KR
    dv = base["devices"]["tt"]
    L += ["", "## 5. Mobility ratio and keeper ratio (tt)", "",
          f"Method: linear-region transconductance. |Vds| = {dv['vds'] * 1e3:g} mV, Vgs swept; "
          "mu*Cox = gm_max * L / (W * |Vds|); Cox is the same 01v8 gate oxide for all four devices, so "
          "mu_p/mu_n is the ratio of mu*Cox. Vth by linear extrapolation at gm_max.", ""]
    L += md_table(["device", "W/L (um)", "gm_max (uS)", "mu*Cox (uA/V^2)", "Vth (V)"],
                  [[v["model"], f"{v['w']}/{v['l']}", f"{v['gm_max'] * 1e6:.2f}", f"{v['mu_cox'] * 1e6:.1f}",
                    f"{v['vth']:.3f}"] for k, v in sorted(dv["devices"].items())])
    L += [""]
    tab = []
    for c in dyn:
        line = [c]
        for r in rows:
            k = kr(res[r], c)
            line += ["—"] * 3 if not k else [f"{k['keeper']} / {k['eval']}", f"{k['mu_ratio']:.3f}", f"{k['kr']:.4f}"]
        tab.append(line)
    L += md_table(["cell"] + [f"{r} {h}" for r in rows for h in
                              ("keeper / evaluation device", "mu_p/mu_n", "KR")], tab)
    L += ["", f"KR = mu_p (W/L)keeper / mu_n (W/L)evaluation ({cite('kr')})."]

    # 6. domkb
    L += ["", "## 6. Bulk-driven keeper (domkb_or8_1): source-body junction", ""]
    for r in rows:
        R = res[r]
        d = R["devices"]["tt"].get("diode")
        if not d:
            L.append(f"{r}: domkb_or8_1 not built.")
            continue
        vb, ib = d["vbody"], d["ibody"]
        vdd = R["sessions"]["tt"]["_meta"]["vdd"]
        pts = [round(vdd * f / 9, 3) for f in range(0, 10)]
        tab = []
        for v in pts:
            k = nearest(vb, v)
            tab.append([f"{vb[k]:.2f}", f"{vdd - vb[k]:.2f}", f"{ib[k]:.3e}"])
        L += [f"{r}: the extracted keeper (`{' '.join(d['keeper'].split()[5:])}`), source and drain at VDD, "
              f"gate at 0 V (source = drain: no channel current), body swept (tt):", ""]
        L += md_table(["body (V)", "forward bias (V)", "junction current (A)"], tab)
        v = domkb_verdict(R)
        S = R["sessions"]["tt"]
        f = S["domkb_or8_1"]["function"]
        L += ["", f"In the real cycle (function bench, tt, VBK = {S['_meta']['vbk']} V = VDD - |Vth| of the keeper): "
              f"junction current (out of the body) {f['body_current']['precharge']:.3e} A in precharge, "
              f"{f['body_current']['eval_hold']:.3e} A in evaluate with all inputs low (X = 0, TG passes X to the body), "
              f"{f['body_current']['eval_discharged']:.3e} A in evaluate with X = 1; peak {f['body_current_peak']:.3e} A; "
              f"body node minimum {f['kb_min']:.3f} V.", ""]
        if v:
            L += [f"**Verdict ({r}): domkb_or8_1 {'stays in' if v['ok'] else 'does NOT stay in'} the release.** "
                  f"Criterion: the junction current in the hold state must stay below the whole dom_or8_1 cell's "
                  f"supply current in the same state ({num(v['i_ref'], '{:.3e}')} A) and the keeper-hold test must pass. "
                  f"Measured: {v['i_eval_hold']:.3e} A; hold test {'pass' if v['hold_pass'] else 'fail'}; "
                  f"charge-sharing droop of DYN {num(v['droop'] and v['droop'] * 1e3, '{:.0f}')} mV. "
                  + ("" if v["ok"] else
                     f"Why: with X low the transmission gate pulls the keeper body towards 0 V, forward-biasing the "
                     f"keeper's p+ source / n-well body junction by nearly the whole supply; the current runs from VPWR "
                     f"through the junction, the body net and the transmission gate into X and the output pull-down on "
                     f"every evaluate cycle with X low, it holds the body node up (minimum {f['kb_min']:.3f} V) and drags "
                     f"the dynamic node down, and the p+/n-well/p-substrate stack is a vertical PNP. "
                     + (f"From the sweep above, the junction current stays below the reference only while the body is "
                        f"above {v['vbody_ok']:.2f} V (forward bias at most {vdd - v['vbody_ok']:.2f} V): the body must be "
                        f"driven from a level that never goes lower than that (not from X), or the supply lowered, "
                        f"before the cell can ship." if v.get("vbody_ok") is not None else
                        "No body voltage in the sweep meets the reference.")), ""]

    # 7. UNG / FOM
    L += ["## 7. Unity noise gain and figure of merit (tt)", "",
          f"UNG: in evaluate with all inputs low, a trapezoid pulse ({cfg['ung']['pulse_width'] * 1e12:g} ps wide) on "
          f"every data input at once, amplitudes on a grid of {cfg['ung']['grid_step']:g} VDD, then "
          f"{cfg['ung']['bisections']} rounds of one amplitude midway in the bracket; UNG is the amplitude "
          "where the output peak equals it (interpolated in the last bracket). FOM = UNG / (PD x delay x area) "
          f"({cite('fom')}) with PD the "
          "mean power (cell supply + CLK driver) over the function bench (each vector followed by all-low), delay "
          "the worst evaluate delay, area the layout area; also with that paper's transistor-count area (PMOS = 2 NMOS). "
          "Comparisons only, never pass marks.", ""]
    tp = None
    for r in rows:
        R = res[r]
        S = R["sessions"].get("tt", {})
        ors = [c for c in R["cells"] if ci.kind(c) == "domino"]
        if "dom_or8_1" not in ors:
            continue
        tp = tp or paper_table1()           # a paper it cannot find or parse is an error (SeedError)
        vals = {}
        for c in ors:
            u = S.get(c, {}).get("noise", {}).get("ung", {}).get("ung")
            pd = power(S, c, T)
            dl = eval_delay(S, c)
            ar = R["areas"][c]
            tc = sum(2 if d[1].startswith("p") else 1 for d in C.CELLS[c]["devices"])
            vals[c] = (u, pd, dl, ar, tc)
        b = vals["dom_or8_1"]

        def norm(i, c):
            x, y = vals[c][i], b[i]
            return None if x is None or not y else x / y

        tab = []
        for c in ors:
            u, pd, dl, ar, tc = vals[c]
            fom = None if None in (u, pd, dl) else (u / (pd * dl * ar))
            fom_b = None if None in b[:3] else b[0] / (b[1] * b[2] * b[3])
            fom_t = None if None in (u, pd, dl) else (u / (pd * dl * tc))
            fom_tb = None if None in b[:3] else b[0] / (b[1] * b[2] * b[4])
            fan = int(re.search(r"or(\d+)", c).group(1))
            same = f"dom_or{fan}_1"
            un_same = (u / vals[same][0]) if same in vals and u and vals[same][0] else None
            pd_same = (pd / vals[same][1]) if same in vals and pd and vals[same][1] else None
            tab.append([c, num(u, "{:.3f}"), num(pd and pd * 1e6, "{:.1f}"), ps(dl), f"{ar:.2f}", tc,
                        num(norm(0, c), "{:.2f}"), num(norm(1, c), "{:.2f}"),
                        num(fom and fom_b and fom / fom_b, "{:.2f}"),
                        num(fom_t and fom_tb and fom_t / fom_tb, "{:.2f}"),
                        num(un_same, "{:.2f}"), num(pd_same, "{:.2f}"),
                        paper_cell(tp, c)])
        L += [f"{r}:", ""]
        L += md_table(["cell", "UNG (V)", "PD (uW)", "delay (ps)", "area (um2)", "transistors (P=2)",
                       "UNG / dom_or8_1", "PD / dom_or8_1", "FOM / dom_or8_1 (layout area)",
                       "FOM / dom_or8_1 (transistor area)", "UNG / same-fan-in dom", "PD / same-fan-in dom",
                       "paper Table 1 UNG / PD (same fan-in, vs CDC)"], tab)
        L.append("")
    t1 = papers()["table1"]
    L += [f"The paper's values are Table 1 of \"{t1['title']}\" (section {t1['section']}), parsed from its text in "
          "../shared/seeds, found by its title (fustr/char/papers.yaml); normalised to its CDC at the same fan-in; "
          "'Proposed domino' is the bulk-driven keeper with the keeper-controlling network, matched to "
          "domkb_or8_1; CDC to dom_orN_1; 'no counterpart': a cell of ours the paper has no column for, "
          "'no N-bit row': a fan-in the table does not give. Its Fig. 7 (FOM at 32-bit fan-in) is a bar chart "
          "whose values are not in the stored text, so it is not reproduced. The paper's process, supply and "
          "load differ from ours (sky130, corners above).", ""]

    # 8. clock cost
    L += ["## 8. Clock cost (tt)", "",
          "CLK pin capacitance: ideal clock ramp, inputs low, charge per edge / VDD. The part each group adds: "
          "a copy of the cell with that group's gates moved off CLK onto their own copy of the clock; the charge "
          "that copy delivers / VDD. Energy per cycle with the kit clock driver (function bench): drawn from the "
          "driver's supply and from the cell's supply, for cycles that do not evaluate (all inputs low) and cycles "
          "that do (mean).", ""]
    tab = []
    for c in dyn:
        for r in rows:
            S = res[r]["sessions"].get("tt", {})
            cc = S.get(c, {}).get("clock", {}).get("clock_cap", {})
            if not cc:
                continue
            allc = cc["all"]["c"]
            parts = ", ".join(f"{g} {ff(v['c'])} ({v['c'] / allc * 100:.0f} %)" for g, v in cc.items() if g != "all")
            ei = energy(S, c, False)
            ea = energy(S, c, True)
            tab.append([c, r, ff(allc), parts, fj(ei[1]) if ei[0] is not None else "—",
                        fj(ei[0]) if ei[0] is not None else "—", fj(ea[1]), fj(ea[0])])
    L += md_table(["cell", "row", "CLK pin C (fF)", "of which (fF, share)", "idle cycle: CLK driver (fJ)",
                   "idle cycle: cell supply (fJ)", "active cycle: CLK driver (fJ)", "active cycle: cell supply (fJ)"], tab)
    for r in rows:
        S = res[r]["sessions"].get("tt", {})
        for a, b2 in (("domkc_or8_1", "dom_or8_1"), ("domkc_or16_1", "dom_or16_1"), ("domkb_or8_1", "dom_or8_1")):
            if a in S and b2 in S and S[a].get("function") and S[b2].get("function"):
                ea, eb = energy(S, a, True), energy(S, b2, True)
                ca = S[a]["clock"]["clock_cap"]["all"]["c"]
                cb = S[b2]["clock"]["clock_cap"]["all"]["c"]
                L.append(f"- {r}: {a} vs {b2}: CLK pin C {ff(ca)} vs {ff(cb)} fF; active-cycle energy "
                         f"(driver + cell) {fj(sum(ea))} vs {fj(sum(eb))} fJ: the keeper-control network adds "
                         f"{ff(ca - cb)} fF and {fj(sum(ea) - sum(eb))} fJ per cycle.")
    L.append("")

    # 9. kit
    kc_cfg = cfg["kit"]
    L += ["## 9. Against the kit (tt)", "",
          "Basis: the kit cells compared (`bench.yaml` kit: the counterparts of our static cells and the "
          "cells of the kit OR trees) are extracted from their own layouts, "
          f"`$PDK_ROOT/{kc_cfg['mag']}/<cell>.mag`, read at run time and copied into `build/kit/<cell>/` "
          "(nothing of the kit is kept in the repository), by the same R+C extraction as ours "
          "(`fustr.char.kit` calling `fustr.char.extract`: Magic extresist, the C-only capacitances spread over "
          "the resistor network); each extraction is checked to hold resistors and the devices (model, W, L) "
          "and pins of the kit's own netlist. Ours and the kit's are simulated by the same bench code "
          f"(`stim.place`), in one circuit, at tt ({cfg['corners']['tt']['temp']} C, "
          f"{cfg['corners']['tt']['vdd']:g} V, `{cfg['models']}`), input ramps of "
          f"{cfg['input_slew'] * 1e12:g} ps (20-80 %), output load {cfg['load'] * 1e15:g} fF, each cell "
          "from its own supply. Static cells: input toggled up and down once per cycle, delay 50 %-50 % the mean "
          "of the two edges, energy per cycle drawn from the cell's supply. OR8/OR16: every input position of "
          "the first-level kit gate toggled in turn; the kit's best tree is the one with the smallest worst "
          "delay. Domino: evaluate delay (CLK to X) and data-to-X delay; energy per active cycle including the "
          f"CLK driver (the kit's `{cfg['clock']['driver']}` from its schematic netlist: bench equipment in front "
          "of our CLK pin, not a cell compared). Area: the FIXED_BBOX of each .mag, ours and the kit's. "
          "Ratios are ours / kit.", ""]

    def kit_basis(x):
        """How the kit side of one result was simulated (a run before the
        kit extraction has no netlist recorded: its kit side is the
        schematic netlist, and the table says so)."""
        if x.get("kit_netlist"):
            return f"R+C extraction, {x['kit_resistors']} R"
        if x.get("netlists"):
            return "R+C extraction, " + ", ".join(f"{c.replace('sky130_fd_sc_hd__', '')} {n} R"
                                                  for c, n in x["resistors"].items())
        return "**schematic netlist, no parasitics** (older run)"

    for r in rows:
        R = res[r]
        S = R["sessions"].get("tt", {})
        tab = []
        from .benches import KIT_COUNTERPART
        from .kit import area as kit_mag_area
        for c in R["cells"]:
            k = S.get(c, {}).get("kit")
            if not k:
                kc = KIT_COUNTERPART.get(c)
                if kc:
                    ka = kit_mag_area(kc)
                    tab.append([c, kc, "—", f"{R['areas'][c]:.2f} / {ka:.2f} = {R['areas'][c] / ka:.2f}",
                                "— (no logic)", "—"])
                continue
            ka = kit_mag_area(k["kit_cell"])
            o, kk = k["ours"], k["kit"]
            do = (o["delay_a"] + o["delay_b"]) / 2
            dk = (kk["delay_a"] + kk["delay_b"]) / 2
            tab.append([c, k["kit_cell"], kit_basis(k),
                        f"{R['areas'][c]:.2f} / {ka:.2f} = {R['areas'][c] / ka:.2f}",
                        f"{ps(do)} / {ps(dk)} = {do / dk:.2f}",
                        f"{fj(o['energy_cycle'])} / {fj(kk['energy_cycle'])} = {o['energy_cycle'] / kk['energy_cycle']:.2f}"])
        if tab:
            L += [f"{r}:", ""]
            L += md_table(["ours", "kit", "kit netlist", "area um2 (ours / kit = ratio)", "delay ps",
                           "energy per cycle fJ"], tab)
            L.append("")
        ko = S.get("_kit_or") or {}
        tab = []
        for n in ("8", "16"):
            trees = ko.get(n)
            dom = f"dom_or{n}_1"
            if not trees or dom not in S:
                continue
            bname, best = best_tree(trees)
            ka = best["count"] * kit_mag_area(best["c1"]) + kit_mag_area(best["c2"])
            ed = eval_delay(S, dom)
            dd, _ = data_delay(S, dom)
            ea = energy(S, dom, True)
            ei = energy(S, dom, False)
            tab.append([dom, f"{bname} ({best['cells']})", kit_basis(best),
                        f"{R['areas'][dom]:.2f} / {ka:.2f} = {R['areas'][dom] / ka:.2f}",
                        f"{ps(ed)} / {ps(best['worst'])} = {ed / best['worst']:.2f}",
                        f"{ps(dd)} / {ps(best['worst'])} = {dd / best['worst']:.2f}",
                        f"{fj(sum(ea))} / {fj(best['energy_cycle'])} = {sum(ea) / best['energy_cycle']:.2f}",
                        f"{fj(sum(ei))}",
                        ", ".join(f"{k2} {ps(t['worst'])}" for k2, t in trees.items())])
        if tab:
            L += md_table(["domino", "kit best static tree", "kit netlists", "area um2",
                           "evaluate delay / static worst (ps)",
                           "data->X / static worst (ps)", "energy per active cycle fJ (domino incl. CLK driver / static)",
                           "domino idle-cycle energy fJ", "kit trees tried (worst delay ps)"], tab)
            L.append("")

    # 10. views
    L += ["## 10. Views", ""]
    for r in rows:
        v = res[r].get("views")
        if not v:
            continue
        L.append(f"- {r}: Liberty " + ", ".join(f"`{Path(x['path']).relative_to(ROOT)}` ({len(x['cells'])} cells"
                                               + (f", missing {x['missing']}" if x["missing"] else "") + ")"
                                               for x in v["liberty"].values()))
        vd = Path(v["verilog"][0]).parent.relative_to(ROOT) if v["verilog"] else "—"
        L.append(f"- {r}: Verilog models `{vd}/` ({len(v['verilog'])} files); iverilog -gspecify "
                 f"compiles them: {'yes' if v['iverilog']['ok'] else '**NO**'}")
        for lib, s in v["sta"]["libs"].items():
            L.append(f"- {r}: OpenSTA reads `{lib}` and times one instance of every cell: "
                     f"{'ok' if s['ok'] else '**FAIL**'} ({s['outputs_timed']} outputs timed, "
                     f"{len(s['errors'])} errors, {len(s['warnings'])} warnings)")
    lc = cfg["liberty"]
    L += ["", f"Liberty tables: input slew (20-80 %) x load; full mode {len(lc['slews'])} x {len(lc['loads'])}, "
          f"CI mode {len(lc['ci_slews'])} x {len(lc['ci_loads'])}. Domino and DCVS cells follow the timing model "
          "of docs/domino_timing.md: CLK->out as a rising_edge (evaluate) and a falling_edge (precharge) arc, "
          "data->X from every domino input, no function on the outputs, dont_use. Setup/hold and min pulse "
          f"width: tables over data slew x CLK slew ({', '.join(f'{x * 1e12:g}' for x in lc['constraint_slews'])} ps), "
          f"each entry a sweep of {lc['constraint_points']} offsets then {lc['constraint_bisections']} bisection rounds; "
          f"pass criteria: an output that must evaluate reaches {lc['settled_frac']:g} VDD with its delay within "
          f"{lc['pushout'] * 100:g} % of the settled value, an output that must stay low peaks below "
          f"{lc['glitch_frac']:g} VDD; a pulse passes when the output evaluates (high) or the next evaluate "
          "leaves it low and its dynamic rail high (low). Domino constraints are measured on the slowest input "
          "and applied to every data input.", ""]
    return L


def _vec(v):
    """'A7' (the one input high), 'all', '0' for wide cells; 'A0A1S=010' for <= 4 inputs."""
    if not v:
        return "start"
    ones = [k for k, x in v.items() if x]
    if len(v) > 4:
        return "0" if not ones else ("all" if len(ones) == len(v) else "+".join(ones))
    return "".join(v) + "=" + "".join(str(v[k]) for k in v)


_KIT_AREA = {}


def kit_area(cell):
    if not _KIT_AREA:
        from .row import pdk
        txt = pdk(bench()["kit_lef"]).read_text()
        for m in re.finditer(r"MACRO (\S+)\n(.*?)END \1", txt, re.S):
            s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
            if s:
                _KIT_AREA[m.group(1)] = float(s.group(1)) * float(s.group(2))
    return _KIT_AREA[cell]


# ---- datasheets ---------------------------------------------------------------

def pin_table(cell, caps) -> list[str]:
    """The datasheet's input-pin table: per pin the rise and fall capacitance
    written to the Liberty (the largest over the conditions measured,
    bench.yaml pincap) with the condition that gave each, C (their mean),
    and the largest of each phase.  ValueError naming the cell and pin when a
    value or a condition is missing."""
    f3 = lambda x: f"{x * 1e15:.3f}"
    rows = []
    for p, v in caps.items():
        for k in ("rise", "fall", "c", "rise_when", "fall_when", "phases"):
            if v.get(k) is None:
                raise ValueError(f"{cell}: pin {p}: no '{k}' in its pin-capacitance record")
        per = "; ".join(f"{ph}: " + ", ".join(f"{e} {f3(es[e]['value'])}" for e in ("rise", "fall") if e in es)
                        for ph, es in v["phases"].items())
        rows.append([p, f3(v["rise"]), v["rise_when"], f3(v["fall"]), v["fall_when"], f3(v["c"]), per])
    return ([f"Input capacitance (fF): rise and fall the largest over every condition measured "
             f"(bench.yaml pincap; charge over one edge / VDD), C their mean as in the kit's Liberty.", ""] +
            md_table(["pin", "rise C", "condition (rise)", "fall C", "condition (fall)", "C",
                      "largest per phase"], rows))


def datasheets(res):
    row = Row.load(res["row"], res.get("magdir"))     # the layouts characterised (--mag)
    out = REPORTS / "datasheets" / row.name
    img = out / "img"
    img.mkdir(parents=True, exist_ok=True)
    S = res["sessions"].get("tt", {})
    lib = res["liberty"].get("tt", {})
    for c in res["cells"]:
        full = row.full(c)
        pics = pictures(row, c, img)
        k = ci.kind(c)
        L = [f"# {full}", "", f"Function: `{C.CELLS[c]['function']}`; area {res['areas'][c]:.3f} um2 "
             f"({row.name} row). All figures: tt ({bench()['corners']['tt']['temp']} C, "
             f"{bench()['corners']['tt']['vdd']} V), on the R+C extraction of the layout (resistors and "
             f"capacitances; fustr/char/extract.py).", ""]
        L += [f"| layout | schematic |", "|---|---|",
              f"| ![layout](img/{pics[0]}) | " + (f"![schematic](img/{pics[1]})" if pics[1] else "—") + " |", ""]
        L += ["Devices (schematic): " + ", ".join(f"{d[0]} {d[1]} {d[6]}/{d[7]}" for d in C.CELLS[c]["devices"])
              if C.CELLS[c]["devices"] else "No devices.", ""]
        r = lib.get(c, {})
        if r.get("pincaps"):
            L += pin_table(c, r["pincaps"])
            L.append("")
        if r.get("arcs"):
            i, j = nearest(r["slews"], bench()["input_slew"]), nearest(r["loads"], bench()["load"])
            tab = []
            for a in r["arcs"]:
                m = a["points"].get(str((i, j))) or a["points"].get((i, j))
                for e in ("rise", "fall"):
                    if m.get(e):
                        tab.append([f"{a['related']} -> {a['pin']}" + (f" when {a['when']}" if a.get("when") else ""), e, ps(m[e]["delay"]), ps(m[e]["trans"]),
                                    fj(m[e]["energy"])])
            L += [f"Timing at {r['slews'][i] * 1e12:g} ps input slew, {r['loads'][j] * 1e15:g} fF load:", ""]
            L += md_table(["arc", "output edge", "delay ps", "transition ps", "internal energy fJ"], tab)
            L.append("")
        if r.get("constraints"):
            L += timing_model_lines(res, c)
        if r.get("leakage"):
            L.append("Leakage (nW): " + ", ".join(f"{x['when'] or 'all'} {x['value'] * 1e9:.3f}" for x in r["leakage"]))
            L.append("")
        if ci.clocked(c) and c in S:
            cc = S[c].get("clock", {}).get("clock_cap", {})
            ea, ei = energy(S, c, True), energy(S, c, False)
            if cc:
                L.append(f"Clock cost: CLK pin {ff(cc['all']['c'])} fF (" + ", ".join(
                    f"{g} {ff(v['c'])} fF" for g, v in cc.items() if g != "all") + "); energy per active cycle: "
                    f"CLK driver {fj(ea[1])} fJ + cell {fj(ea[0])} fJ" +
                    (f"; idle cycle: driver {fj(ei[1])} fJ + cell {fj(ei[0])} fJ" if ei[0] is not None else ""))
                L.append("")
            L.append(f"Evaluate delay {ps(eval_delay(S, c))} ps, precharge delay {ps(precharge_delay(S, c))} ps "
                     f"(function bench, {bench()['load'] * 1e15:g} fF, kit clock driver).")
            L.append("")
        dc = S.get(c, {}).get("dc")
        if dc:
            L.append("DC / transient test: " + ", ".join(f"{kk} {v:.4g}" for kk, v in dc.items()) + " (SI units)")
            L.append("")
        (out / f"{c}.md").write_text("\n".join(L) + "\n")


def lc_g(cfg):
    return cfg["liberty"]["glitch_frac"]


TM_HEAD = ["cell", "corner", "out", "evaluate", "precharge", "setup_rising", "hold_rising", "setup_falling",
           "hold_falling", "min high", "min low", "CLK feedthrough (VDD)"]


def timing_model_rows(res, c):
    """Per Liberty corner and output of a clocked cell: CLK->out evaluate /
    precharge delay at the bench slew and load, each check of the first data
    input (both edges where it has two) at the table's smallest and largest
    slew pair, and the CLK min pulse widths at the smallest CLK slew."""
    rows = []
    for corner in bench()["liberty_corners"]:
        r = res["liberty"].get(corner, {}).get(c)
        if not r or not r.get("constraints"):
            continue
        i, j = nearest(r["slews"], bench()["input_slew"]), nearest(r["loads"], bench()["load"])
        con = next(iter(r["constraints"].values()))
        checks = []
        for typ in TM_HEAD[5:9]:
            t = con.get(typ, {})
            checks.append(", ".join(f"{e} {ps(t[e]['values'][0][0])} / {ps(t[e]['values'][-1][-1])}"
                                    for e in ("rise", "fall") if e in t) or "—")
        for a in r["arcs"]:
            if a["related"] != "CLK":
                continue
            m = a["points"].get(str((i, j))) or a["points"].get((i, j))
            ft = (r.get("feedthrough") or {}).get(a["pin"])
            rows.append([c, corner, a["pin"], ps(m["rise"]["delay"]), ps(m["fall"]["delay"])] + checks +
                        [ps(r["min_pulse"]["high"]["values"][0]), ps(r["min_pulse"]["low"]["values"][0]),
                         " / ".join(f"{v:.3f}" for v in ft) if ft else "—"])
    return rows


def timing_model_lines(res, c):
    """The datasheet's timing-model section (`timing_model_rows`)."""
    rows = timing_model_rows(res, c)
    if not rows:
        return []
    return (["Timing model (Liberty, docs/domino_timing.md; ps): CLK->out evaluate / precharge delay at the "
             "bench slew and load; checks of the first data input at the smallest / largest data/CLK slew "
             "pair; CLK min pulse at the smallest CLK slew:", ""] + md_table(TM_HEAD, rows) + [""])


def pictures(row, cell, img):
    """Layout PNG (GDS written by Magic from the .mag, rendered by KLayout) and
    the xschem schematic as SVG (headless).  Regenerated only when missing or
    older than the source."""
    import subprocess
    from .. import magic
    full = row.full(cell)
    png = img / f"{cell}_layout.png"
    mag = row.mag(cell)
    if not png.exists() or png.stat().st_mtime < mag.stat().st_mtime:
        gdir = row.build / "gds"
        gdir.mkdir(parents=True, exist_ok=True)
        gds = gdir / f"{full}.gds"
        magic.run(f"addpath {row.magdir}\nload {full}\ngds write {gds}", gdir, f"gds_{cell}")
        if gds.exists():
            subprocess.run(["python3", "-m", "fustr.render", str(gds), str(png), full],
                           cwd=ROOT, capture_output=True, timeout=120)
    svg = img / f"{cell}_schematic.svg"
    sch = ROOT / "cells" / cell / f"{C.full_name(cell)}.sch"
    if sch.exists() and (not svg.exists() or svg.stat().st_mtime < sch.stat().st_mtime):
        from .row import pdk
        subprocess.run(["xschem", "-q", "-x", "--rcfile", str(pdk("sky130A/libs.tech/xschem/xschemrc")),
                        "--svg", "--plotfile", str(svg), str(sch)], capture_output=True, timeout=120,
                       cwd=img)
    return (png.name if png.exists() else None), (svg.name if svg.exists() else None)
