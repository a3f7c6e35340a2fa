"""verify: the retargeter checks every cell it writes before calling it fitted.

  * Magic drc(full), flattened, with the cell between two tap cells of its
    row (a lone cell has no well taps: nwell.4 / LU rules), count 0;
  * netgen LVS of the written cell's extraction against the source cell's
    extraction (the source as drawn is the reference: same devices, W/L,
    nets and pins), "Circuits match uniquely"; a cell without devices
    compares its pin sets (netgen compares no device-free circuits);
  * hvtp.4 against the cell's HVTP mask hint (fustr.retarget.checks), a rule
    neither deck checks there.

The tap of a row is our own tap cell: drawn by our generator for the drawn
row and retargeted by fustr.retarget for the others (`ensure_tap`).
Every Magic and netgen run writes its script and log in the work folder.
"""
from __future__ import annotations

import fcntl
import re
import shutil
from pathlib import Path

from .. import magic, signoff
from ..layout import template


class VerifyError(Exception):
    pass


def ensure_tap(row: str, tapdir: Path) -> Path:
    """Our tap cell of `row` in tapdir (made once, under a lock)."""
    tapdir = Path(tapdir).resolve()
    tapdir.mkdir(parents=True, exist_ok=True)
    name = f"{template(row)['library_prefix']}__tap"
    out = tapdir / f"{name}.mag"
    with open(tapdir.parent / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if out.exists():
            return out
        src_row = signoff.SOURCE_ROW
        src = tapdir.parent / "_drawn" / "mag" / f"{signoff.full_name('tap', src_row)}.mag"
        if not src.exists():
            signoff.draw("tap", tapdir.parent / "_drawn")
        if row == src_row:
            shutil.copy(src, out)
        else:
            from . import retarget_file
            r = retarget_file(src, tapdir, src_row=src_row, dst_row=row, verify=False)
            if not r.fitted:
                raise VerifyError(f"the {row} tap cell does not fit: {r.reason}")
        if not out.exists():
            raise VerifyError(f"no tap cell {out}")
        return out


def _copy_with_subcells(mag: Path, wd: Path, seen=None):
    """The cell and every subcell it uses (from beside it) into wd."""
    seen = seen if seen is not None else set()
    if mag.name in seen:
        return
    seen.add(mag.name)
    shutil.copy(mag, wd / mag.name)
    for ln in mag.read_text().splitlines():
        t = ln.split()
        if t[:1] == ["use"] and len(t) > 1:
            sub = mag.parent / f"{t[1]}.mag"
            if not sub.exists():
                raise VerifyError(f"{mag}: subcell {t[1]} not found beside it ({sub})")
            _copy_with_subcells(sub, wd, seen)


def drc_and_extract(mag: Path, tap: Path, wd: Path, extract=True):
    """Magic drc(full) of the cell between two taps (flattened) and, in the
    same run, its LVS extraction.  Returns (count, [(n, why)], netlist)."""
    wd, mag, tap = Path(wd).resolve(), Path(mag).resolve(), Path(tap).resolve()
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    name = mag.stem
    # the cell and the tap are copied into the work folder, Magic's first
    # search place: the kit's library paths (set by the technology's rc
    # file) would otherwise give a cell of the same name, e.g. the kit's own
    # source of an identity retarget, instead of the file to check
    _copy_with_subcells(mag, wd)
    shutil.copy(tap, wd / tap.name)
    mag, tap = wd / mag.name, wd / tap.name
    top = "vwrap_" + re.sub(r"\W", "_", name)
    sp = wd / f"{name}.lvs.spice"
    s = signoff.tapwrap_tcl(top, mag, tap) + "\n" + magic.drc_script(top)
    if extract:
        s += "\n" + signoff.extract_tcl(name, sp)
    out = magic.run(s, wd, "verify")
    # the run must have read the copies: the saved wrapper names the folder
    # of every child Magic took from elsewhere (a cell found there is a wrong check)
    wrap = wd / f"{top}.mag"
    if not wrap.exists():
        raise VerifyError(f"{mag}: Magic wrote no wrapper (log {wd}/_verify.log)")
    for ln in wrap.read_text().splitlines():
        t = ln.split()
        if t and t[0] == "use" and len(t) > 3:
            raise VerifyError(f"{mag}: Magic read {t[1]} from {t[3]}, not the copy in {wd}")
    try:
        n, why = magic.parse_drc(out)
    except RuntimeError as e:
        raise VerifyError(f"{mag}: Magic DRC gave no count (log {wd}/_verify.log)") from e
    if extract and not sp.exists():
        raise VerifyError(f"{mag}: Magic wrote no extraction (log {wd}/_verify.log)")
    return n, why, (sp if extract else None)


def lvs(lay: Path, lay_name: str, ref: Path, ref_name: str, wd: Path):
    """(ok, message): netgen of two extracted netlists; device-free cells by pins."""
    if not re.search(r"^[XM]", _body(ref, ref_name), re.M) and not re.search(r"^[XM]", _body(lay, lay_name), re.M):
        pl, pr = signoff.subckt_ports(lay, lay_name), signoff.subckt_ports(ref, ref_name)
        return (pl == pr), ("pins match (no devices)" if pl == pr else f"pins differ: {pl} vs source {pr}")
    return signoff.netgen_lvs(lay, lay_name, ref, ref_name, wd)


def _body(sp: Path, name: str) -> str:
    txt = sp.read_text()
    m = re.search(rf"^\.subckt {re.escape(name)}\b.*?^\.ends", txt, re.M | re.S)
    if not m:
        raise VerifyError(f"{sp}: no .subckt {name}")
    return "\n".join(ln for ln in m.group(0).splitlines()[1:])


def source_reference(src: Path, row: str, wd: Path, tapdir: Path):
    """The source cell as drawn: its Magic DRC between taps of its own row
    (the control: a source-dirty cell is listed apart) and its extraction."""
    tap = ensure_tap(row, tapdir / row)
    n, why, sp = drc_and_extract(src, tap, wd)
    return {"drc": n, "drc_why": why, "netlist": sp, "name": src.stem}


def verify(out: Path, row: str, ref: dict, wd: Path, tapdir: Path, rt=None):
    """Check a written cell; returns {drc, drc_why, lvs_ok, lvs, hint, ok}."""
    tap = ensure_tap(row, tapdir / row)
    n, why, sp = drc_and_extract(out, tap, wd)
    ok_lvs, msg = lvs(sp, out.stem, ref["netlist"], ref["name"], wd)
    hint = []
    if rt is not None:
        from . import checks, model
        hint = checks.hint_spacing(model.read(out, rt.known_types()), rt)
    return {"drc": n, "drc_why": why, "lvs_ok": ok_lvs, "lvs": msg, "hint": hint,
            "ok": n == 0 and ok_lvs and not hint}
