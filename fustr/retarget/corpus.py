"""The kit corpus: every cell of the kit's hd library, hand-drawn by someone
else, through the retargeter as a user would run it.

    python3 -m fustr.retarget.corpus [--cells-from FILE] [--report FILE] [--out DIR] [-j N]

Each .mag of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag (sky130_fd_sc_hd
and sky130_ef_sc_hd cells, read at run time) is retargeted to its own row
(identity, hd272) and to hd238, both verified by the retargeter (Magic
drc(full) between our tap cells, the kit's KLayout deck between the same
taps and in abutment, netgen LVS against the source's extraction; the deck
runs once per chunk of cells).  The control: the source cell's own Magic and
KLayout counts in the same contexts.  Outputs stay in build/corpus under the kit's names (never part of our
library).  The report (Markdown, no run times: it regenerates byte for byte)
has a count summary, the source-dirty cells apart, the most common unfit
chains and one row per cell; run times go to the log.

Exit 1 when a cell crashes the retargeter or when an identity result is not
fitted (Magic DRC 0 + KLayout 0 + LVS match) -- except identity results of
source-dirty cells, which must only be no worse than their source in both
(an `unchanged` one, geometry-identical to its source, is its source's own
errors) -- and when the identity result of a source clean in its own
context is not geometry-identical to it (fustr.retarget.compare: XOR 0 on
every layer, every label).  A hd238 result the
verification finds dirty is `failed` (listed, never delivered as a cell).  `--cells-from` takes a list of kit cell names
(the CI subset, tests/cases/kit_corpus_ci.txt).
"""
from __future__ import annotations

import argparse
import os
import re
import statistics
import sys
import time
import traceback
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from pathlib import Path

from ..layout import ROOT, template
from ..magio import MagError
from .verify import deck_words

ROWS = ("hd272", "hd238")


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("error: PDK_ROOT is not set (the kit's cells are read from $PDK_ROOT)")
    d = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag"
    if not d.is_dir():
        raise SystemExit(f"error: {d}: no sky130_fd_sc_hd Magic views under $PDK_ROOT ({root})")
    return d


def kit_spice(name):
    """The kit's SPICE netlist that holds a cell (its own file, or the library's)."""
    d = kit_dir().parent / "spice"
    own = d / f"{name}.spice"
    return own if own.exists() else d / "sky130_fd_sc_hd.spice"


def select(names_file=None):
    d = kit_dir()
    cells = sorted(d.glob("*.mag"))
    if not names_file:
        return cells
    want = [ln.split("#", 1)[0].strip() for ln in Path(names_file).read_text().splitlines()]
    want = [w for w in want if w]
    by = {p.stem: p for p in cells}
    out = []
    for w in want:
        name = w if w in by else f"sky130_fd_sc_hd__{w}"
        if name not in by:
            raise SystemExit(f"error: {names_file}: '{w}' is not a cell of {d}")
        out.append(by[name])
    if not out:
        raise SystemExit(f"error: {names_file}: no cells listed")
    return out


def one(src, out):
    """Both targets of one kit cell (one source reference for both)."""
    from . import retarget_file, verify as V
    src = Path(src)
    out = Path(out)
    t0 = time.time()
    rec = {"cell": src.stem}
    try:
        work = out / "verify" / src.stem
        taps = out / "verify" / "_taps"
        ref = None
        for row in ROWS:
            if ref is None:
                # the source as drawn: the control (needs a readable, supported cell)
                from . import model, rules, source_row
                try:
                    cell = model.read(src, rules.load().known_types())
                    src_row = source_row(cell)
                    ref = V.source_reference(src, src_row, work / "source", taps)
                    rec["src_drc"] = ref["drc"]
                    rec["src_drc_why"] = [f"{n} x {w}" for n, w in ref["drc_why"]]
                    rec["src_sites"] = cell.W // int(round(template(src_row)["site"]["width"] / cell.unit))
                    # the control's LVS: the source's extraction against the kit's own netlist
                    lw = work / "source_lvs"
                    lw.mkdir(parents=True, exist_ok=True)
                    ok, msg = V.lvs(ref["netlist"], src.stem, kit_spice(src.stem), src.stem, lw)
                    rec["src_lvs"] = "match" if ok else msg
                except model.Refused:
                    pass
            # Magic + LVS here; the deck runs once over a chunk of cells (`deck_stage`)
            r = retarget_file(src, out / row, dst_row=row, workdir=str(work / row), tapdir=str(taps), ref=ref,
                              deck=False)
            rec[row] = r
        if ref is not None:
            rec["src_deck_gds"] = (ref["deck_gds"], ref["deck_tag"])
    except MagError as e:
        rec["error"] = f"bad input: {e}"
    except Exception as e:
        rec["crash"] = f"{src}: {e!r}\n{traceback.format_exc()}"
    rec["seconds"] = time.time() - t0
    return rec


def deck_chunk(part, work: Path, threads, label="", log=print):
    """The kit's KLayout deck over a chunk of records: every result and
    every source (the control) in one deck run; settles each result."""
    from . import deck_results
    part = [r for r in part if "crash" not in r and "error" not in r]
    t0 = time.time()
    extra = {k: rec["src_deck_gds"] for k, rec in enumerate(part) if rec.get("src_deck_gds")}
    results = [rec[row] for rec in part for row in ROWS if rec.get(row) is not None]
    try:
        got = deck_results(results, work, threads, extra=extra)
    except Exception as e:          # the deck crashed: every cell it was judging has no verdict, a crash
        for rec in part:
            rec["crash"] = f"KLayout deck over chunk {label} ({work}): {e!r}\n{traceback.format_exc()}"
        log(f"[corpus deck {label}] CRASH of the deck run over {len(part)} cells: {e!r}")
        return
    for k, d in got.items():
        part[k]["src_deck"] = d
        part[k]["src_deck_n"] = sum(sum(c.values()) for c in d.values())
        part[k]["src_deck_alone"] = sum(d["alone"].values())
    log(f"[corpus deck {label}] {len(part)} cells, {len(results)} results + {len(extra)} sources "
        f"in one deck run ({time.time() - t0:.1f} s)")


def chain_key(r):
    """The rules of an unfit chain, in order (its signature)."""
    rules = []
    for ln in r.chain:
        k = ln.split(":", 1)[0].strip()
        k = re.sub(r"\(.*?\)", "", k).strip()
        if not rules or rules[-1] != k:
            rules.append(k)
    return " > ".join(rules)


def _sites(r, row):
    w = template(row)["site"]["width"]
    return round(r.dst_w / w) if r.out else None


def source_of(rec) -> str:
    """The source in its own context (Result.source of its results:
    clean / dirty / verify.CONTEXT_DIRTY), '' when not judged."""
    for row in ROWS:
        x = rec.get(row)
        if x is not None and x.source:
            return x.source
    return ""


def _ctx_word(rec) -> str:
    from .verify import CONTEXT_DIRTY
    s = source_of(rec)
    return {CONTEXT_DIRTY: "context", "": "-"}.get(s, s)


def _same_word(r) -> str:
    """The identity result geometry-identical to its source: yes, or the layers that differ."""
    if r is None or r.unchanged is None:
        return "-"
    if r.unchanged:
        return "yes"
    x = r.verify.get("xor") or {}
    return "no: " + ", ".join(list(x.get("layers", {})) + (["labels"] if x.get("labels") else []))


def _cellrow(rec):
    def part(row):
        r = rec.get(row)
        extra = (lambda r: [_same_word(r)]) if row == "hd272" else (lambda r: ["wider" if r.wider else ""])
        if r is None:
            return ["-"] * 6
        if r.outcome in ("fitted", "failed", "unchanged") and r.verify:
            v = r.verify
            return [r.outcome, str(_sites(r, row)), str(v.get("drc")), str(v.get("deck_n", "-")),
                    "match" if v.get("lvs_ok") else "no"] + extra(r)
        return [r.outcome, "-", "-", "-", "-", "-"]

    def why():
        out = []
        for row in ROWS:
            r = rec.get(row)
            if r is None or r.outcome == "fitted":
                continue
            if r.outcome == "unfit":
                out.append(f"{row}: {r.axis} {r.excess_um:.3f} um too long: {chain_key(r)}")
            else:
                first = r.reason.splitlines()[0] if r.reason else ""
                first = first.replace(str(kit_dir()) + "/", "")
                out.append(f"{row}: {first[:160]}")
        return "; ".join(out).replace("|", "/")
    r238 = rec.get("hd238")
    ratio = f"{r238.ratio:.3f}" if r238 is not None and r238.fitted else "-"
    name = rec["cell"].replace("sky130_fd_sc_hd__", "").replace("sky130_ef_sc_hd__", "ef:")
    src_lvs = rec.get("src_lvs", "-")
    src_kl = f"{rec['src_deck_alone']}/{rec['src_deck_n']}" if "src_deck_n" in rec else "-"
    return ([name, str(rec.get("src_sites", "-")), str(rec.get("src_drc", "-")), src_kl,
             src_lvs if src_lvs in ("match", "-") else "no", _ctx_word(rec)] + part("hd272")
            + part("hd238") + [ratio, why() or ""])


def _deck_only(r):
    """A failed result that only the KLayout deck fails."""
    v = r.verify
    return bool(v.get("deck_n")) and v.get("drc") == 0 and v.get("lvs_ok") and not v.get("hint")


def report(recs, path, subset):
    n = len(recs)
    L = ["# Kit corpus: the kit's hand-drawn cells through the retargeter", "",
         f"Generated by `{'make corpus-ci' if subset else 'make corpus'}` (python3 -m fustr.retarget.corpus"
         f"{' --cells-from ' + subset if subset else ''}). Every cell of "
         "`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag` (sky130_fd_sc_hd and sky130_ef_sc_hd, read at run "
         "time; outputs in build/corpus under the kit's names, never part of our library) retargeted to its "
         "own row (hd272, identity: the source width kept, every edge aimed at its drawn place) and to the "
         "2.38 um row (hd238), each result verified by the retargeter itself: Magic drc(full) of the cell "
         "between two of our tap cells, flattened; the kit's KLayout deck (sky130A_mr.drc, feol beol offgrid) "
         "on the cell's GDS between the same taps and in abutment (beside itself and its mirror image, rows "
         "flipped about both rails; KL: its marker count over both); netgen LVS against the source cell's "
         "extraction. Control: the source's Magic DRC and KLayout counts in the same contexts (src DRC, src KL). "
         "Run times are in the log.", ""]
    ok = [r for r in recs if "crash" not in r and "error" not in r]
    cnt = {row: Counter(r[row].outcome for r in ok if row in r) for row in ROWS}
    clean_id = [r for r in ok if r.get("hd272") and r["hd272"].outcome == "fitted"]
    L += ["## Summary", "",
          "| | cells |", "|---|---:|",
          f"| in the corpus | {n} |",
          f"| read (every type and label known to the Magic technology) | {len(ok)} |",
          f"| supported (a row height we know, layers the rule table covers) | "
          f"{sum(1 for r in ok if 'src_drc' in r)} |",
          f"| identity (hd272) fitted: Magic DRC 0 + KLayout 0 + LVS match | {len(clean_id)} |"]
    for o in ("unfit", "refused", "failed", "unchanged"):
        L.append(f"| identity (hd272) {o} | {cnt['hd272'].get(o, 0)} |")
    for o in ("fitted", "unfit", "refused", "failed", "unchanged"):
        L.append(f"| 2.38 um (hd238) {o} | {cnt['hd238'].get(o, 0)} |")
    L.append(f"| 2.38 um fitted wider than their source | "
             f"{sum(1 for r in ok if r.get('hd238') and r['hd238'].wider)} |")
    from .verify import CONTEXT_DIRTY
    ctx = Counter(source_of(r) for r in ok)
    L += [f"| source clean in its own context (Magic 0, KLayout 0 between its taps and in abutment) | "
          f"{ctx.get('clean', 0)} |",
          f"| source {CONTEXT_DIRTY} (errors only at the joints with the tap) | {ctx.get(CONTEXT_DIRTY, 0)} |",
          f"| source dirty in its own context (errors in the cell) | {ctx.get('dirty', 0)} |"]
    clean = [r for r in ok if source_of(r) == "clean"]
    same = [r for r in clean if r.get("hd272") and r["hd272"].unchanged is True]
    L.append(f"| sources clean in their own context whose identity result is geometry-identical "
             f"(XOR 0 on every layer and label) | {len(same)} of {len(clean)} |")
    for row in ROWS:
        deck_only = [r for r in ok if r.get(row) and r[row].outcome == "failed" and _deck_only(r[row])]
        L.append(f"| {row} failed by the KLayout deck alone (Magic DRC 0, LVS match) | {len(deck_only)} |")
    L.append(f"| control: source clean in the KLayout deck (between taps and in abutment) | "
             f"{sum(1 for r in ok if r.get('src_deck_n') == 0)} |")
    L.append(f"| crashed or bad input | {n - len(ok)} |")
    dirty = [r for r in ok if r.get("src_drc") or r.get("src_deck_alone")]
    deck_rules = Counter(rule for r in ok for row in ROWS if r.get(row) and r[row].verify.get("deck")
                         for ctx in r[row].verify["deck"].values() for rule in ctx)
    nolvs = [r for r in ok if r.get("src_lvs") not in (None, "match")]
    L.append(f"| control: source LVS (its extraction vs the kit's SPICE netlist) match | "
             f"{sum(1 for r in ok if r.get('src_lvs') == 'match')} |")
    L += ["", "## KLayout deck rules in the results (cells x rows with each rule)", ""]
    L += ["| rule | results |", "|---|---:|"] + [f"| {k} | {v} |" for k, v in deck_rules.most_common()] \
        if deck_rules else ["None."]
    L += ["", "## Source cells flagged as drawn (control, listed apart)", "",
          "The source's own paint, as Magic writes it, already breaks a rule: in Magic drc(full) between "
          "taps, or in the KLayout deck on the cell alone. Its identity result need only be no worse, with "
          "no rule broken at a joint that it does not break inside itself.", ""]
    if dirty:
        L += ["| cell | src DRC | what Magic reports | src KL alone | identity DRC | identity KL | hd238 DRC |",
              "|---|---:|---|---|---:|---|---:|"]
        for r in dirty:
            x = r.get("hd272")
            d272 = x.verify.get("drc", "-") if x is not None and x.verify else "-"
            k272 = deck_words(x.verify.get("deck", {})) if x is not None and x.verify else "-"
            d238 = r["hd238"].verify.get("drc", "-") if r.get("hd238") and r["hd238"].verify else "-"
            alone = ", ".join(f"{k} x {n}" for k, n in sorted(r.get("src_deck", {}).get("alone", {}).items()))
            L.append(f"| {r['cell']} | {r['src_drc']} | {'; '.join(r['src_drc_why']) or '-'} | {alone or '0'} "
                     f"| {d272} | {k272 or '0'} | {d238} |")
    else:
        L.append("None.")
    if nolvs:
        L += ["", "Source cells whose extraction does not match the kit's SPICE netlist: "
              + ", ".join(f"{r['cell']} ({r['src_lvs']})" for r in nolvs) + "."]
    differ = [r for r in clean if identity_differs(r)]
    L += ["", "## Clean sources whose identity result is not geometry-identical", "",
          "The source is clean in its own context; its identity result must be the source itself "
          "(the XOR of the GDS Magic writes of each, every layer; every label).", ""]
    if differ:
        L += ["| cell | what differs |", "|---|---|"]
        L += [f"| {r['cell']} | {identity_differs(r).split(': ', 1)[-1]} |" for r in differ]
    else:
        L.append("None.")
    chains = Counter(chain_key(r["hd238"]) for r in ok if r.get("hd238") and r["hd238"].outcome == "unfit")
    L += ["", "## Most common unfit chains (hd238)", "",
          "| cells | chain of rules (bottom to top) |", "|---:|---|"]
    for k, v in chains.most_common(8):
        L.append(f"| {v} | {k} |")
    if chains:
        # the most common chain in full, on its first cell: each link a shape
        # by layer and drawn coordinates (um) and the kit rule to the next
        top = chains.most_common(1)[0][0]
        ex = next(r for r in ok if r.get("hd238") and r["hd238"].outcome == "unfit"
                  and chain_key(r["hd238"]) == top)
        L += ["", f"The most common chain in full, on {ex['cell']}:", "", "```",
              ex["hd238"].reason.splitlines()[0]] + ["    " + ln for ln in ex["hd238"].chain] + ["```"]
    L += ["", "## Every cell", "",
          "sites: source sites; DRC: Magic drc(full) count; KL: KLayout deck markers (between taps and in "
          "abutment); src ctx: the source in its own context (clean, dirty, context: errors only at the "
          "joints with the tap); same: the identity result geometry-identical to the source (or the "
          "layers that differ); wider: hd238 fitted wider than the source; ratio: hd238 area / source area.", "",
          "| cell | sites | src DRC | src KL | src LVS | src ctx | hd272 | sites | DRC | KL | LVS | same "
          "| hd238 | sites | DRC | KL | LVS | wider | ratio | reason or chain |",
          "|---|---:|---:|---:|---|---|---|---:|---:|---:|---|---|---|---:|---:|---:|---|---|---:|---|"]
    for r in recs:
        if "crash" in r or "error" in r:
            L.append(f"| {r['cell']} | - | - | - | - | - | {'crash' if 'crash' in r else 'error'} "
                     f"| | | | | | | | | | | | | "
                     f"{(r.get('crash') or r.get('error')).splitlines()[0][:160]} |")
            continue
        L.append("| " + " | ".join(_cellrow(r)) + " |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L) + "\n")


def _n(d, ctx):
    return sum(d.get(ctx, {}).values())


def source_flagged_ok(r, x):
    """An identity result of a source its own paint already fails (Magic
    DRC, or the KLayout deck on the cell alone): acceptable when it is no
    worse than the source in Magic and in every deck context, and every
    rule it breaks at a joint it breaks inside itself too (the retargeter
    mends every joint; what the drawing gets wrong inside is the drawing's)."""
    src, sd = r.get("src_drc") or 0, r.get("src_deck") or {}
    v = x.verify
    if not (src or _n(sd, "alone")) or x.outcome != "failed" or not v.get("lvs_ok") or v.get("hint"):
        return False
    d = v.get("deck") or {}
    inside = set(d.get("alone", {}))
    joints = set(d.get("tap", {})) | set(d.get("abut", {}))
    return (v.get("drc", 0) <= src and all(_n(d, c) <= _n(sd, c) for c in d) and joints <= inside)


def fitted_unclean(x) -> str:
    """Why a result the retargeter calls fitted is not verified clean
    ('' when it is: Magic DRC 0, KLayout deck 0, LVS match, no hvtp.4 hit)."""
    v = x.verify
    if v.get("drc") != 0 or v.get("deck_n") != 0 or not v.get("lvs_ok") or v.get("hint"):
        return (f"fitted but DRC {v.get('drc')} KLayout {v.get('deck_n')} LVS {v.get('lvs')}"
                + (f" hvtp.4 {len(v['hint'])}" if v.get("hint") else ""))
    return ""


def unchanged_ok(r, x) -> bool:
    """An identity result `unchanged` (geometry-identical to its source, its
    verification not clean): its errors are its source's own in that
    context.  It passes when its source is not clean in its own context
    (dirty, or dirty at the joints with the tap), with LVS match and no
    hvtp.4 hit."""
    v = x.verify
    return (x.outcome == "unchanged" and x.unchanged is True and source_of(r) not in ("", "clean")
            and bool(v.get("lvs_ok")) and not v.get("hint"))


def identity_differs(r) -> str:
    """Why the identity (hd272) result of a source clean in its own context
    is not geometry-identical to it ('' when it is, when the source is not
    clean, or when the identity result was not verified)."""
    x = r.get("hd272")
    if x is None or not x.verify or source_of(r) != "clean":
        return ""
    if x.unchanged is None:
        return "identity of a source clean in its own context: not compared with its source"
    if x.unchanged is not True:
        d = x.verify.get("xor") or {}
        what = [f"{k} {a:.4g} um2" for k, a in d.get("layers", {}).items()] + list(d.get("labels", []))
        return "identity of a source clean in its own context differs from it: " + "; ".join(what)
    return ""


def gate(recs, strict=False):
    """The verdict: [(cell, why)] of every result that must not pass.  A
    refused cell is an honest outcome in the whole corpus; in a chosen list
    (`strict`, the CI subset) every cell must be supported.  A source whose
    own paint Magic or the KLayout deck flags (the control) only asks its
    identity result to be no worse (source_flagged_ok; unchanged_ok for a
    result geometry-identical to it).  The identity result of a source clean
    in its own context must be geometry-identical to it (identity_differs)."""
    bad = []
    for r in recs:
        if "crash" in r or "error" in r:
            bad.append((r["cell"], (r.get("crash") or r.get("error")).splitlines()[0]))
            continue
        for row in ROWS:
            x = r.get(row)
            if x is None:
                continue
            if x.outcome == "unverified":
                bad.append((r["cell"], f"{row}: left unverified"))
            # a cell the retargeter calls fitted is verified clean
            elif x.outcome == "fitted" and (why := fitted_unclean(x)):
                bad.append((r["cell"], f"{row}: {why}"))
        x = r.get("hd272")
        if x is not None and (why := identity_differs(r)):
            bad.append((r["cell"], why))
        if x is not None and x.outcome != "fitted":
            if source_flagged_ok(r, x):
                continue
            if unchanged_ok(r, x):
                continue
            if x.outcome == "refused" and not strict:
                continue
            bad.append((r["cell"], f"identity {x.outcome}: {x.reason.splitlines()[0] if x.reason else ''}"))
    return bad


def exit_status(bad) -> int:
    """`make corpus(-ci)`'s exit status from the gate's list: 0 only when no
    result must fail."""
    return 1 if bad else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells-from", default=None, help="a list of kit cell names (the CI subset)")
    ap.add_argument("--report", default=None)
    ap.add_argument("--out", default=str(ROOT / "build" / "corpus"))
    ap.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)))
    a = ap.parse_args(argv)
    cells = select(a.cells_from)
    out = Path(a.out).resolve()
    report_path = a.report or (out / "kit_corpus_ci.md" if a.cells_from else ROOT / "reports" / "kit_corpus.md")
    # our tap cells of both rows first (every verification brackets its cell with them)
    from . import verify as V
    for row in ROWS:
        V.ensure_tap(row, out / "verify" / "_taps" / row)
    n = len(cells)
    print(f"[corpus] {n} kit cells, {len(ROWS)} targets each, {a.j} processes", flush=True)
    t0 = time.time()
    recs = {}
    # the deck runs on each chunk of finished cells while the workers go on
    chunk = 40
    nchunks = (n + chunk - 1) // chunk
    pending, decks = [], []
    deck_ex = ThreadPoolExecutor(1)

    def deck(part):
        k = len(decks) + 1
        decks.append(deck_ex.submit(deck_chunk, part, out / "verify" / "_deck" / f"chunk_{k}", a.j,
                                    f"{k}/{nchunks}", lambda m: print(m, flush=True)))
    with ProcessPoolExecutor(a.j) as ex:
        fut = {ex.submit(one, str(c), str(out)): c.stem for c in cells}
        for i, f in enumerate(as_completed(fut), 1):
            rec = f.result()
            recs[rec["cell"]] = rec
            pending.append(rec)
            if len(pending) == chunk:
                deck(pending)
                pending = []
            parts = []
            for row in ROWS:
                x = rec.get(row)
                if x is not None:
                    parts.append(f"{row} {x.outcome}" + (f" (DRC {x.verify.get('drc')}, LVS "
                                 f"{'match' if x.verify.get('lvs_ok') else 'NO'}; deck next)" if x.verify else ""))
            extra = " CRASH" if "crash" in rec else (" ERROR " + rec["error"] if "error" in rec else "")
            print(f"[corpus {i}/{n}] {rec['cell']}: {', '.join(parts)}{extra} ({rec['seconds']:.1f} s)", flush=True)
    if pending:
        deck(pending)
    t1 = time.time()
    for d in decks:
        d.result()              # a fault of a deck run propagates
    deck_ex.shutdown()
    print(f"[corpus] waited {time.time() - t1:.0f} s for the KLayout deck after the last cell", flush=True)
    recs = [recs[c.stem] for c in cells]
    report(recs, report_path, a.cells_from)
    secs = [r["seconds"] for r in recs]
    bad = gate(recs, strict=bool(a.cells_from))
    ok = [r for r in recs if "crash" not in r and "error" not in r]
    print(f"\n[corpus] summary ({n} cells, {time.time() - t0:.0f} s wall on {a.j} processes; "
          f"per cell median {statistics.median(secs):.1f} s, max {max(secs):.1f} s)")
    for row in ROWS:
        c = Counter(r[row].outcome for r in ok if row in r)
        print(f"  {row}: " + ", ".join(f"{c.get(o, 0)} {o}" for o in ("fitted", "unfit", "refused", "failed",
                                                                     "unchanged"))
              + (f" ({sum(1 for r in ok if r.get(row) and r[row].wider)} wider than their source)"
                 if row != "hd272" else ""))
    clean = [r for r in ok if source_of(r) == "clean"]
    print(f"  sources clean in their own context: {len(clean)}, their identity result geometry-identical: "
          f"{sum(1 for r in clean if r.get('hd272') and r['hd272'].unchanged is True)}")
    vs = [r[row].verify_s for r in ok for row in ROWS if r.get(row) is not None and r[row].verify]
    if vs:
        print(f"  verification per written cell (Magic + LVS in its worker, its share of the batched deck): "
              f"median {statistics.median(vs):.2f} s, mean {statistics.mean(vs):.2f} s, max {max(vs):.2f} s "
              f"({len(vs)} cells)")
    for r in recs:
        if "crash" in r:
            print(f"CRASH {r['crash']}", file=sys.stderr)
    print(f"  report {report_path}")
    if exit_status(bad):
        print(f"[corpus] FAIL: {len(bad)} results must not pass:")
        for c, w in bad:
            print(f"  {c}: {w}")
    else:
        print("[corpus] PASS: every identity result fitted (Magic DRC 0, KLayout 0, LVS match) or no worse "
              "than its source; no crash; every fitted result clean; every clean source's identity "
              "result geometry-identical to it")
    return exit_status(bad)


if __name__ == "__main__":
    sys.exit(main())
