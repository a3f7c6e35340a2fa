"""`pip install .` gives a `fustr` command that works outside the checkout
(issue 19, item 4).

One virtual environment per session (--system-site-packages: PyYAML,
networkx and klayout come from the interpreter running the tests), the
checkout installed offline (--no-index: no registry), not editable.  Every
command then runs from another folder, with PYTHONPATH unset and an empty
HOME, so nothing can come from the checkout: the installed package must
carry its own data (templates/ and rules/ as fustr/templates, fustr/rules)
and the retargeter must write nothing but its --out folder (relative here)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = {
    "kit_clkinv_1": PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__clkinv_1.mag",
    "handdrawn_hd_inv": ROOT / "tests/cases/handdrawn/hd_inv.mag",
}


def _env(home: Path, tmp: Path) -> dict:
    env = {k: v for k, v in os.environ.items()
           if k not in ("PYTHONPATH", "PYTHONHOME", "PYTHONSTARTUP", "VIRTUAL_ENV")}
    env.update(HOME=str(home), TMPDIR=str(tmp), PDK_ROOT=str(PDK_ROOT),
               PIP_CONFIG_FILE=os.devnull, PIP_DISABLE_PIP_VERSION_CHECK="1")
    return env


def _tree(d: Path) -> set:
    return {p.relative_to(d).as_posix() for p in d.rglob("*")}


class Installed:
    def __init__(self, base: Path):
        self.base, self.venv = base, base / "venv"
        self.bin = self.venv / "bin"

    def folder(self, name: str) -> Path:
        """A fresh folder outside the checkout and the venv, with its own empty HOME and TMPDIR."""
        d = self.base / name
        for sub in ("cwd", "home", "tmp"):
            (d / sub).mkdir(parents=True)
        return d

    def run(self, where: Path, *args, timeout=600):
        p = subprocess.run([str(a) for a in args], cwd=where / "cwd", env=_env(where / "home", where / "tmp"),
                           capture_output=True, text=True, timeout=timeout)
        return p.returncode, p.stdout, p.stderr


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    base = tmp_path_factory.mktemp("install")
    inst = Installed(base)
    where = inst.folder("pip")
    # --without-pip: the base interpreter's pip (seen through the system
    # site-packages) installs into the venv; saves bootstrapping a second pip
    rc, out, err = inst.run(where, sys.executable, "-m", "venv", "--system-site-packages", "--without-pip",
                            inst.venv)
    assert rc == 0, out + err
    before = {p.name for p in ROOT.iterdir()}
    rc, out, err = inst.run(where, inst.bin / "python", "-m", "pip", "install", "--no-index",
                            "--no-build-isolation", ROOT)
    assert rc == 0 and "Successfully installed fustr" in out, out + err
    # the build leaves nothing in the checkout (no build/lib, *.egg-info, dist/)
    new = {p.name for p in ROOT.iterdir()} - before - {"__pycache__"}
    assert not new, f"pip install left {sorted(new)} in the checkout"
    return inst


def test_no_argument_prints_usage_and_exits_2(installed):
    rc, out, err = installed.run(installed.folder("noarg"), installed.bin / "fustr")
    assert rc == 2
    assert "usage: fustr" in err and "retarget" in err and out == ""


def test_help_and_unknown_command(installed):
    w = installed.folder("help")
    rc, out, err = installed.run(w, installed.bin / "fustr", "--help")
    assert rc == 0 and "usage: fustr" in out and "retarget" in out, err
    rc, out, err = installed.run(w, installed.bin / "fustr", "no_such_command")
    assert rc == 2 and "unknown command 'no_such_command'" in err and "usage: fustr" in err


def test_retarget_help_exits_0(installed):
    rc, out, err = installed.run(installed.folder("rhelp"), installed.bin / "fustr", "retarget", "--help")
    assert rc == 0, err
    assert "--to-row" in out and "--out" in out


def test_installed_package_reads_its_own_data(installed):
    """The installed fustr (not the checkout's) is imported, and its DATA is
    the installed folder holding the same templates and rules as the checkout."""
    prog = ("import json, fustr.layout as l, fustr.retarget as r, fustr.retarget.rules as ru\n"
            "print(json.dumps({'layout': l.__file__, 'data': str(l.DATA), 'rules': str(ru.DEFAULT),\n"
            "                  'rows': sorted(r.rows()), 'rule_entries': len(ru.load(ru.DEFAULT).spacing)}))")
    rc, out, err = installed.run(installed.folder("data"), installed.bin / "python", "-c", prog)
    assert rc == 0, err
    d = yaml.safe_load(out)
    site = installed.venv.resolve()
    for k in ("layout", "data", "rules"):
        p = Path(d[k]).resolve()
        assert p.is_relative_to(site) and not p.is_relative_to(ROOT), f"{k}: {p} is not inside the venv"
    data = Path(d["data"])
    assert d["rows"] == sorted(p.stem for p in (ROOT / "templates").glob("*.yaml"))
    assert d["rule_entries"] > 0
    for sub in ("templates", "rules"):
        src = sorted(p.name for p in (ROOT / sub).glob("*.yaml"))
        assert src and sorted(p.name for p in (data / sub).glob("*.yaml")) == src, sub
        for n in src:
            assert (data / sub / n).read_bytes() == (ROOT / sub / n).read_bytes(), f"{sub}/{n} differs"
    # every module of the checkout is installed (fustr/ is a namespace package:
    # sub-packages are found by their .py files, not listed by hand)
    mods = {p.relative_to(ROOT).as_posix() for p in (ROOT / "fustr").rglob("*.py")}
    inst = {p.relative_to(data.parent).as_posix() for p in data.rglob("*.py")}
    assert mods == inst, f"missing {sorted(mods - inst)}, extra {sorted(inst - mods)}"
    assert (data / "char" / "bench.yaml").read_bytes() == (ROOT / "fustr/char/bench.yaml").read_bytes()


@pytest.mark.parametrize("case", sorted(CELLS))
def test_retarget_cell_with_relative_out(installed, need, case):
    """A cell with devices, retargeted by the installed command from another
    folder with a relative --out: fitted, written there, and nothing written
    anywhere else (venv, HOME, TMPDIR, the working folder outside --out)."""
    src = CELLS[case]
    need("magic", "netgen", "klayout", files=[src, PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech"])
    w = installed.folder(f"retarget_{case}")
    venv_before = _tree(installed.venv)
    rc, out, err = installed.run(w, installed.bin / "fustr", "retarget", src, "--to-row", "hd272",
                                 "--out", "rel/out", "-j", "2")
    assert rc == 0, out + err
    assert f"{src.stem}: fitted" in out, out + err
    assert (w / "cwd" / "rel" / "out" / f"{src.stem}.mag").is_file()
    assert sorted(_tree(w / "cwd")) == ["rel", "rel/out"] + sorted(
        f"rel/out/{p}" for p in _tree(w / "cwd" / "rel" / "out")), "written outside --out"
    for sub in ("home", "tmp"):
        assert not _tree(w / sub), f"written into {sub.upper()}: {sorted(_tree(w / sub))[:10]}"
    changed = _tree(installed.venv) ^ venv_before
    assert not changed, f"written into the venv: {sorted(changed)[:10]}"
