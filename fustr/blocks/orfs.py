"""Run OpenROAD-flow-scripts on a block: views (our cells drawn and signed
off, LEF, GDS, Liberty) and the sky130hd platform copied into build/, then
`make` of ORFS with the block's committed config.mk.

Liberty for P&R: the INTERIM P&R-only Liberty of fustr.views.interim_lib
(areas, pins, functions, measured pin capacitances; no timing arcs) -- the
flow is not timing-driven here (the netlist is dont_touch).  Timing is
reported by fustr.blocks.sta with the characterised Liberty of fustr/char."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import circuits as C
from ..layout import ROOT
from ..views import interim_lib, lef as lefmod
from ..views.lef import lef_with_cuts  # noqa: F401  (re-exported for fustr.blocks.hs)
from .netlist import BLOCKS_DIR, PHYSICAL

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
FILLS = ["fill_4", "fill_2", "fill_1"]


def block_cells(block: str) -> list[str]:
    v = (BLOCKS_DIR / block / f"{block}.v").read_text()
    used = set(re.findall(rf"^\s*{C.LIB}__(\w+)\s", v, re.M))
    return [c for c in C.CELLS if c in used]


def cores() -> int:
    """The cores this process may use (taskset / affinity; os.cpu_count ignores it)."""
    return len(os.sched_getaffinity(0))


def orfs_error(block: str, rc: int, log_text: str, log) -> str | None:
    """Why the ORFS run failed (None: make exited 0)."""
    if rc == 0:
        return None
    errs = sorted(set(re.findall(r"\[ERROR [^\]]+\] .*", log_text)))
    return f"ORFS failed for {block}: " + ("; ".join(errs[:6]) or f"rc {rc}") + f" (log {log})"


def sign_off(build, cells, row=None, what="cells") -> list:
    """fustr.signoff.sign_off_cells on the cells of `row` (None: the source
    row) in `build`; raises unless every cell is signed off (both rows' views
    call this)."""
    from .. import signoff
    res = signoff.sign_off_cells(cells, row=row or signoff.SOURCE_ROW, build=build, jobs=cores())
    bad = signoff.failing(res)
    if bad:
        raise RuntimeError(f"{what} not signed off: " + "; ".join(f"{c}: {e}" for c, e in bad.items()))
    return res


def views(build: Path, cells) -> dict:
    """Draw + sign off (Magic DRC, LVS) the cells, LEF and Liberty of them."""
    vb = build / "views"
    sign_off(vb, cells)
    texts = lefmod.magic_lef(cells, vb / "mag", vb / "lef")
    macros = {c: lefmod.macro_text(c, texts[c]) for c in cells}
    lef = vb / "fustr_hd.lef"
    lef.write_text(lef_with_cuts(lefmod.merged(macros, {}), vb / "mag"))
    gds = [vb / "gds" / f"{C.full_name(c)}.gds" for c in cells]
    lib, kind = interim_lib.generate(vb / "mag", vb / "fustr_hd_interim.lib", cells), "interim"
    return {"lef": lef, "gds": gds, "lib": lib, "lib_kind": kind, "mag": vb / "mag"}


def platform(build: Path, tap: str) -> Path:
    """sky130hd copied (cp -rL) into build/, TAP_CELL_NAME set to our tap."""
    dst = build / "platform" / "sky130hd"
    if dst.exists():
        shutil.rmtree(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["cp", "-rL", str(FLOW_HOME / "platforms" / "sky130hd"), str(dst)], check=True)
    cfg = dst / "config.mk"
    txt = cfg.read_text()
    txt, n = re.subn(r"^export TAP_CELL_NAME = .*$", f"export TAP_CELL_NAME = {tap}", txt, flags=re.M)
    if n != 1:
        raise RuntimeError(f"{cfg}: TAP_CELL_NAME line not found")
    cfg.write_text(txt)
    return dst


def run(block: str, build: Path, v: dict, plat: Path, fills, log: Path) -> float:
    work = build / block
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, FUSTR_PLATFORM_DIR=str(plat), FUSTR_BLOCKS=str(BLOCKS_DIR),
               FUSTR_LEF=str(v["lef"]), FUSTR_GDS=" ".join(map(str, v["gds"])),
               FUSTR_LIB=str(v["lib"]), FUSTR_FILL_CELLS=" ".join(fills),
               FUSTR_PREFIX=v.get("prefix", C.LIB))
    t = time.time()
    cmd = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={BLOCKS_DIR / block / 'config.mk'}",
           f"WORK_HOME={work}", "NUM_CORES=" + str(cores())]
    with open(log, "w") as f:
        p = subprocess.run(cmd, env=env, stdout=f, stderr=subprocess.STDOUT, timeout=3600)
    dt = time.time() - t
    err = orfs_error(block, p.returncode, log.read_text(), log)
    if err:
        raise RuntimeError(err)
    return dt


def results(block: str, build: Path) -> Path:
    return build / block / "results" / "sky130hd" / block / "base"


