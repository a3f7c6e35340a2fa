"""Shared test set-up.  A tool or kit file a test needs must be there: a
missing one fails the test with a message naming it (never a skip, so a
machine without it cannot go green with fewer tests).

Planted faults (tests/planted/, see its README): each is a patch file whose
first line says it is a deliberate test bug; `planted.copy(name, dest)`
applies it to a scratch copy of the checkout (the package and the data it
reads, never build/), `planted.retarget(...)` runs the command-line
retargeter of that copy and `planted.retarget_file(...)` its retarget_file,
each in a subprocess.  The product has no switch, option or hook for a
fault."""
import dataclasses
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests" / "planted"
HEADER = "# DELIBERATE TEST BUG"
# what a scratch copy holds: the package and the data it reads (not build/, not tests/)
COPY = ("fustr", "rules", "templates", "cells", "views", "lef", "blocks", "pyproject.toml")


@pytest.fixture(scope="session")
def need():
    """need(*tools, files=()): fail unless every tool is on PATH and every file exists."""
    def check(*tools, files=()):
        missing = [t for t in tools if shutil.which(t) is None]
        if missing:
            pytest.fail(f"{', '.join(missing)} not on PATH: this test needs it "
                        f"(see ../shared/notes/toolchain.md)", pytrace=False)
        for f in files:
            if not Path(f).exists():
                pytest.fail(f"{f} missing: this test needs it (is $PDK_ROOT a folder with sky130A?)",
                            pytrace=False)
    return check


class PatchError(Exception):
    """A planted patch that cannot be applied as written (named by its file)."""


def load_patch(path, root=ROOT) -> dict:
    """A planted patch (tests/planted/<name>.yaml): {file, find, replace}.
    Its first line starts with HEADER, `find` occurs exactly once in `file`
    of the checkout at `root`, and the replacing text carries the words
    'deliberate test bug' (a reader of the patched copy sees what it is);
    else PatchError naming the patch."""
    path = Path(path)
    try:
        text = path.read_text()
        d = yaml.safe_load(text)
    except (OSError, yaml.YAMLError) as e:
        raise PatchError(f"{path}: {e}") from None
    if not text.startswith(HEADER):
        raise PatchError(f"{path}:1: the first line must start with '{HEADER}'")
    if not isinstance(d, dict) or not all(isinstance(d.get(k), str) and d.get(k) for k in ("file", "find", "replace")):
        raise PatchError(f"{path}: needs 'file', 'find' and 'replace' (strings)")
    if "deliberate test bug" not in d["replace"].lower():
        raise PatchError(f"{path}: the replacing text must say 'deliberate test bug'")
    f = Path(root) / d["file"]
    if not f.is_file():
        raise PatchError(f"{path}: {d['file']} not found")
    n = f.read_text().count(d["find"])
    if n != 1:
        raise PatchError(f"{path}: 'find' occurs {n} times in {d['file']} (must be once): the patch no longer applies")
    return d


def scratch_copy(name, dest, root=ROOT) -> Path:
    """A copy of the checkout at `root` in `dest` (COPY) with the planted
    patch tests/planted/<name>.yaml applied; returns the copy's root."""
    patch = load_patch(Path(root) / "tests" / "planted" / f"{name}.yaml", root)
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for item in COPY:
        s = Path(root) / item
        if s.is_dir():
            shutil.copytree(s, dest / item, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        elif s.is_file():
            shutil.copy2(s, dest / item)
    f = dest / patch["file"]
    f.write_text(f.read_text().replace(patch["find"], patch["replace"], 1))
    return dest


def run_in(copy, args, **kw):
    """python3 ARGS in the scratch copy (its package first on the path)."""
    env = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, *args], cwd=copy, env=env, capture_output=True, text=True, **kw)


def retarget_copy(name, dest, mags, *opts, jobs=1, out=None):
    """`python3 -m fustr.retarget MAGS --out OUT OPTS` (OUT default DEST/out)
    of a scratch copy (DEST/copy) with the planted patch `name`: (completed process,
    {source cell: Result} from the command's JSON).  An exit status other
    than 0 or 1 (bad input, a fault) fails the test with the command's
    output."""
    from fustr.retarget import Result
    dest = Path(dest)
    copy = scratch_copy(name, dest / "copy")
    out = Path(out or dest / "out")
    js = dest / "retarget.json"
    p = run_in(copy, ["-m", "fustr.retarget", *map(str, mags), "--out", str(out), "--json", str(js),
                      "-j", str(jobs), *opts])
    if p.returncode not in (0, 1) or not js.exists():
        pytest.fail(f"planted {name}: fustr.retarget exited {p.returncode}\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}",
                    pytrace=False)
    keys = {f.name for f in dataclasses.fields(Result)}
    res = {}
    for d in json.loads(js.read_text())["cells"]:
        r = Result(**{k: v for k, v in d.items() if k in keys})
        res[Path(r.src).stem if r.src else r.cell] = r
    return p, res


RETARGET_FILE = r"""
import dataclasses, json, sys
from fustr.retarget import retarget_file
kw = json.loads(sys.argv[3])
print(json.dumps(dataclasses.asdict(retarget_file(sys.argv[1], sys.argv[2], **kw))))
"""


def retarget_file_copy(name, dest, src, outdir=None, **kw):
    """`retarget_file(src, outdir, **kw)` (keywords JSON-able, e.g.
    dst_row, verify=False) of a scratch copy (DEST/copy) with the planted
    patch `name`, run in a subprocess: its Result.  A crash fails the test
    with its output."""
    from fustr.retarget import Result
    dest = Path(dest)
    copy = scratch_copy(name, dest / "copy")
    p = run_in(copy, ["-c", RETARGET_FILE, str(src), str(outdir or dest / "out"), json.dumps(kw)])
    if p.returncode != 0:
        pytest.fail(f"planted {name}: retarget_file exited {p.returncode}\n{p.stderr[-3000:]}", pytrace=False)
    return Result(**json.loads(p.stdout.splitlines()[-1]))


@pytest.fixture(scope="session")
def planted():
    """Planted faults as patches (tests/planted/README.md): .load(name) the
    patch, .copy(name, dest) a patched scratch copy of the checkout,
    .run(copy, args) python3 in it, .retarget(name, dest, mags, *opts) the
    command-line retargeter of a patched copy, .retarget_file(name, dest,
    src, **kw) its retarget_file."""
    return SimpleNamespace(load=lambda name: load_patch(PLANTED / f"{name}.yaml"), load_patch=load_patch,
                           copy=scratch_copy, run=run_in, retarget=retarget_copy,
                           retarget_file=retarget_file_copy)
