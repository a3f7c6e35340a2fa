"""Every gate can fail: apply each mutation of tests/mutations/*.yaml to a
scratch copy of the checkout and require the gate's own tests to catch it.

    python3 tests/mutate.py [tests/mutations/AREA.yaml ...] [-j N] [--keep]

For each gate: its tests must pass on the unmutated copy (else the list or the
tests are broken); then each mutation (always-pass: the decision made to pass
whatever it is given; one-step: its limit loosened by one step) is applied
alone, the gate's tests run, and at least one must fail.  A mutation whose
`find` text is not in its file exactly once, or that makes pytest fail to
collect (exit 2-5), is an error, never a catch.  Prints progress (i of n), a
table of what survived and a summary: gates, mutations caught N/N by kind.
Exit 0 only when every mutation is caught and no entry is in error.

Work stays in build/mutants/<pid>/w<k> (one scratch copy per worker; the copy
is restored after every mutation; removed at the end unless --keep).  Workers: one per core this process may use
(os.sched_getaffinity), or -j.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from queue import Queue

import yaml

ROOT = Path(__file__).resolve().parent.parent
LISTS = ROOT / "tests" / "mutations"
SCRATCH = ROOT / "build" / "mutants" / str(os.getpid())    # one folder per run: runs side by side do not meet
KINDS = ("always-pass", "one-step")
# what the scratch copy holds: the package, its data and the tests (not build/)
COPY = ("fustr", "tests", "rules", "templates", "views", "lef", "blocks", "cells", "reports",
        "unmet.yaml", "pyproject.toml", "fustr_build.py", "requirements.txt", "Makefile")


class ListError(Exception):
    pass


def load(paths):
    """[(gate dict)], each gate checked for its fields and its mutations' find texts."""
    gates, seen = [], set()
    for p in paths:
        try:
            data = yaml.safe_load(Path(p).read_text())
        except (OSError, yaml.YAMLError) as e:
            raise ListError(f"{p}: {e}") from None
        if not isinstance(data, list):
            raise ListError(f"{p}: not a list of gates")
        for i, g in enumerate(data, 1):
            where = f"{p}: gate {i} ({g.get('gate', '?') if isinstance(g, dict) else g})"
            if not isinstance(g, dict):
                raise ListError(f"{where}: not a mapping")
            for k in ("gate", "where", "tests", "mutations"):
                if not g.get(k):
                    raise ListError(f"{where}: no '{k}'")
            if g["gate"] in seen:
                raise ListError(f"{where}: gate id repeated")
            seen.add(g["gate"])
            if isinstance(g["tests"], str):
                g["tests"] = g["tests"].split()
            for j, m in enumerate(g["mutations"], 1):
                mw = f"{where}, mutation {j}"
                if m.get("kind") not in KINDS:
                    raise ListError(f"{mw}: kind must be one of {KINDS}")
                if not isinstance(m.get("find"), str) or not isinstance(m.get("replace"), str) \
                        or m["find"] == m["replace"]:
                    raise ListError(f"{mw}: needs 'find' and a different 'replace'")
                m["file"] = m.get("file", g["where"])
                f = ROOT / m["file"]
                if not f.is_file():
                    raise ListError(f"{mw}: {m['file']} not found")
                n = f.read_text().count(m["find"])
                if n != 1:
                    raise ListError(f"{mw}: 'find' occurs {n} times in {m['file']} (must be once): "
                                    f"{m['find']!r}")
            for t in g["tests"]:
                tf = ROOT / t.split("::")[0]
                if not tf.is_file():
                    raise ListError(f"{where}: test file {t} not found")
            g["list"] = str(p)
            gates.append(g)
    return gates


def scratch(k: int) -> Path:
    d = SCRATCH / f"w{k}"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    for name in COPY:
        s = ROOT / name
        if s.is_dir():
            shutil.copytree(s, d / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        elif s.is_file():
            shutil.copy2(s, d / name)
    (d / "build").mkdir()
    return d


def pytest(d: Path, tests) -> tuple[int, str]:
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", PYTHONPATH=str(d))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                        "--no-header", *tests], cwd=d, env=env, capture_output=True, text=True)
    return p.returncode, (p.stdout + p.stderr)


def tail(out: str, n=6) -> str:
    lines = [ln for ln in out.splitlines() if ln.strip()]
    return " | ".join(lines[-n:])[-600:]


def run_job(d: Path, job):
    """job = (gate, mutation or None) -> (status, detail)."""
    g, m = job
    if m is None:
        rc, out = pytest(d, g["tests"])
        return ("ok", "") if rc == 0 else ("error", f"unmutated tests fail (rc {rc}): {tail(out)}")
    f = d / m["file"]
    orig = f.read_text()
    try:
        f.write_text(orig.replace(m["find"], m["replace"], 1))
        rc, out = pytest(d, g["tests"])
    finally:
        f.write_text(orig)
    if rc == 1:
        return "caught", ""
    if rc == 0:
        return "survived", "every test of the gate passes with the mutation"
    return "error", f"pytest rc {rc} (collection or usage error, not a catch): {tail(out)}"


def run(gates, jobs: int, log=print):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    q = Queue()
    for k in range(jobs):
        q.put(scratch(k))
    results = {}

    def work(job):
        d = q.get()
        try:
            return job, run_job(d, job)
        finally:
            q.put(d)

    # the unmutated tests of every gate first, then every mutation
    base = [(g, None) for g in gates]
    muts = [(g, m) for g in gates for m in g["mutations"]]
    n = len(base) + len(muts)
    i = 0
    with ThreadPoolExecutor(jobs) as ex:
        for batch in (base, muts):
            for (g, m), (st, why) in ex.map(work, batch):
                i += 1
                tag = "unmutated" if m is None else m["kind"]
                log(f"[mutate {i}/{n}] {g['gate']} {tag}: {st}", flush=True)
                results[(g["gate"], None if m is None else id(m))] = (st, why)
    return results


def summary(gates, results) -> tuple[str, bool]:
    lines, ok = [], True
    bad = []
    counts = {k: [0, 0] for k in KINDS}
    for g in gates:
        st, why = results[(g["gate"], None)]
        if st != "ok":
            bad.append((g["gate"], "unmutated", "-", why))
        for m in g["mutations"]:
            st, why = results[(g["gate"], id(m))]
            counts[m["kind"]][1] += 1
            counts[m["kind"]][0] += st == "caught"
            if st != "caught":
                bad.append((g["gate"], m["kind"], f"{m['file']}: {m['find'].strip()[:60]!r}", f"{st}: {why}"))
    if bad:
        ok = False
        lines += ["| gate | mutation | where | result |", "|---|---|---|---|"]
        lines += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in bad]
        lines.append("")
    tot = [sum(v[0] for v in counts.values()), sum(v[1] for v in counts.values())]
    lines.append(f"gates: {len(gates)}; mutations caught {tot[0]}/{tot[1]} "
                 + "(" + ", ".join(f"{k} {v[0]}/{v[1]}" for k, v in counts.items()) + ")")
    lines.append("RESULT: " + ("PASS" if ok else "FAIL"))
    return "\n".join(lines), ok


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 tests/mutate.py", description=__doc__.split("\n")[0])
    ap.add_argument("lists", nargs="*", help="mutation lists (default: tests/mutations/*.yaml)")
    ap.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--keep", action="store_true", help="keep build/mutants")
    a = ap.parse_args(argv)
    paths = a.lists or sorted(LISTS.glob("*.yaml"))
    if not paths:
        print(f"mutate: no lists in {LISTS}", file=sys.stderr)
        return 2
    try:
        gates = load(paths)
    except ListError as e:
        print(f"mutate: {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    jobs = max(1, a.j)
    print(f"mutate: {len(gates)} gates, {sum(len(g['mutations']) for g in gates)} mutations "
          f"from {len(paths)} list(s), {jobs} worker(s)", flush=True)
    results = run(gates, jobs)
    text, ok = summary(gates, results)
    print()
    print(text)
    print(f"mutate: {time.time() - t0:.0f} s on {jobs} worker(s)")
    if not a.keep:
        shutil.rmtree(SCRATCH, ignore_errors=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
