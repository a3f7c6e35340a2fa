"""Compare two Liberty files entry by entry: the largest relative difference
per entry type (cell_rise, rise_transition, rise_power, capacitance,
leakage value, rise_constraint, ...), with where it is.

`python3 -m fustr.char.libdiff NEW.lib REF.lib [--limit 0.01]` prints the
table; with --limit it exits 1 when an entry type differs by more, or when an
entry is on one side only.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .liberty import nums, parse

SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance", "value", "cell_leakage_power", "area")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
          "rise_constraint", "fall_constraint")


def _key(g):
    a = g["attrs"]
    extra = [f"{k}={a[k]}" for k in ("related_pin", "timing_type", "when") if k in a and isinstance(a[k], str)]
    return f"{g['name']}({g['args'].strip(chr(34))}{';' if extra else ''}{','.join(extra)})"


def entries(text: str) -> dict:
    """{(path, entry type): [numbers]} of a Liberty text (cells only)."""
    out = {}

    def walk(g, path):
        for k in SCALARS:
            v = g["attrs"].get(k)
            if isinstance(v, str) and path and path[0].startswith("cell("):
                typ = "leakage value" if (k == "value" and g["name"] == "leakage_power") else k
                out[("/".join(path), typ)] = [float(v)]
        for sub in g["groups"]:
            p = path + [_key(sub)]
            if sub["name"] in TABLES:
                vals = sub["attrs"].get("values")
                if vals:
                    out[("/".join(p), sub["name"])] = nums(vals[0])
            else:
                walk(sub, p)
    top = parse(text)["groups"]
    if not top or top[0]["name"] != "library":
        raise ValueError("no library group")
    lib = top[0]
    if not any(cg["name"] == "cell" for cg in lib["groups"]):
        raise ValueError("library group without a cell")
    for cg in lib["groups"]:
        if cg["name"] == "cell":
            walk(cg, [_key(cg)])
    return out


def keep_worst(worst: dict, typ: str, cand: tuple):
    """worst[typ] becomes cand = (relative, absolute, where) when cand's
    relative difference is the larger (the first one kept on a tie)."""
    if typ not in worst or cand[0] > worst[typ][0]:
        worst[typ] = cand


def diff(new: dict, ref: dict) -> tuple[dict, list]:
    """({entry type: (max relative difference, max absolute, where)}, entries on one side only).
    Relative to the reference value's magnitude."""
    worst, only = {}, []
    for k in sorted(set(new) | set(ref)):
        if k not in new or k not in ref:
            only.append(f"{k[0]} {k[1]}: {'only in the reference' if k not in new else 'only in the new file'}")
            continue
        a, b = new[k], ref[k]
        if len(a) != len(b):
            only.append(f"{k[0]} {k[1]}: {len(a)} values, reference {len(b)}")
            continue
        for i, (x, y) in enumerate(zip(a, b)):
            ab = abs(x - y)
            rel = ab / abs(y) if y else (0.0 if x == y else float("inf"))
            keep_worst(worst, k[1], (rel, ab, f"{k[0]} [{i}]: {x:g} vs {y:g}"))
    return worst, only


def agree(new: dict, ref: dict, tol: float) -> tuple[bool, list]:
    """Gate: two Liberty texts' entries (`entries`) agree when every value is
    within tol of its reference value, relative to that value or, for a value
    of a table (which may cross zero, as internal power does), to the largest
    magnitude of its reference table; an entry on one side only fails."""
    problems = []
    for k in sorted(set(new) | set(ref)):
        if k not in new or k not in ref or len(new[k]) != len(ref[k]):
            problems.append(f"{k[0]} {k[1]}: not on both sides alike")
            continue
        scale = max(abs(y) for y in ref[k])
        for i, (x, y) in enumerate(zip(new[k], ref[k])):
            d = abs(x - y)
            if d > tol * abs(y) and d > tol * scale:
                problems.append(f"{k[0]} {k[1]} [{i}]: {x:g} vs reference {y:g}")
    if not ref:
        problems.append("no reference entries")
    return not problems, problems


def against_rev(rev: str, files) -> tuple[dict, list]:
    """The largest difference per entry type of Liberty files against the same
    files at git revision rev (e.g. the commit before a change), over all of
    them; (worst, entries on one side only)."""
    import subprocess
    from ..layout import ROOT
    worst, only = {}, []
    for f in files:
        rel = Path(f).resolve().relative_to(ROOT)
        r = subprocess.run(["git", "show", f"{rev}:{rel}"], cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            raise RuntimeError(f"git show {rev}:{rel}: {r.stderr.strip()}")
        w, o = diff(entries(Path(f).read_text()), entries(r.stdout))
        for t, v in w.items():
            keep_worst(worst, t, (v[0], v[1], f"{rel.name}: {v[2]}"))
        only += [f"{rel.name}: {x}" for x in o]
    return worst, only


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m fustr.char.libdiff")
    ap.add_argument("new")
    ap.add_argument("ref")
    ap.add_argument("--limit", type=float, default=None)
    a = ap.parse_args(argv)
    got = []
    for f in (a.new, a.ref):
        try:
            got.append(entries(Path(f).read_text()))
        except (OSError, ValueError) as e:
            print(f"fustr.char.libdiff: {f}: {e}", file=sys.stderr)
            return 2
    w, only = diff(*got)
    print("| entry type | largest relative difference | absolute | where |")
    print("|---|---|---|---|")
    for t, (rel, ab, where) in sorted(w.items()):
        print(f"| {t} | {rel * 100:.3f} % | {ab:.3g} | {where} |")
    for x in only:
        print("ONLY", x)
    if a.limit is not None:
        bad = [t for t, (rel, _, _) in w.items() if rel > a.limit]
        return 1 if bad or only else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
