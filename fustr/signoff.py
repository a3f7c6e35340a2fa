"""Build and sign off a row of the library: make the .mag (hd272: drawn by
the generators; another row: retargeted from the hd272 .mag by
fustr.retarget), write GDS, Magic full DRC (cell between two taps of the
same row, flattened), extraction, netgen LVS against the xschem netlist
(the same netlist for every row).
`python3 -m fustr.signoff [--row hd238] [cells...]`"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import circuits as C
from . import layouts, magic
from .layout import LayoutError, ROOT, fix_maskhints, template

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NETGEN_SETUP = f"{PDK_ROOT}/sky130A/libs.tech/netgen/sky130A_setup.tcl"
SOURCE_ROW = "hd272"          # the drawn row every other row is retargeted from


def full_name(cell: str, row: str = SOURCE_ROW) -> str:
    if row == SOURCE_ROW:
        return C.full_name(cell)
    return f"{template(row)['library_prefix']}__{cell}"


def mag_width_um(mag: Path) -> float:
    """Placement width from the .mag's FIXED_BBOX (um)."""
    m = re.search(r"FIXED_BBOX 0 0 (\d+) (\d+)", mag.read_text())
    if not m:
        raise LayoutError(f"{mag}: no FIXED_BBOX property")
    return int(m.group(1)) * 0.005


def dirs(build: Path):
    d = {k: build / k for k in ("mag", "gds", "work", "sch")}
    for v in d.values():
        v.mkdir(parents=True, exist_ok=True)
    return d


def draw(cell: str, build: Path) -> Path:
    """Draw a cell's .mag (and GDS) from its layout description."""
    d = dirs(build)
    c = layouts.build(cell)
    mag = d["mag"] / f"{c.name}.mag"
    out = magic.run(c.tcl(mag), d["mag"], f"draw_{cell}")   # saves <name>.mag in the mag dir
    if not mag.exists():
        raise LayoutError(f"{cell}: Magic did not write {mag}\n{out[-1500:]}")
    fix_maskhints(c, mag)
    # GDS from the saved .mag, as every later user of the cell reads it
    magic.run(f"load {c.name}\ngds write {d['gds'] / c.name}.gds", d["mag"], f"gds_{cell}")
    return mag


def gds_write(cell: str, build: Path, row: str) -> Path:
    d = dirs(build)
    name = full_name(cell, row)
    magic.run(f"load {name}\ngds write {d['gds'] / name}.gds", d["mag"], f"gds_{cell}")
    return d["gds"] / f"{name}.gds"


def tapwrap_tcl(top: str, mag: Path, tap: Path) -> str:
    """Magic Tcl: a wrapper cell `top` holding tap | cell | tap side by side
    (the cells by name, their widths from their FIXED_BBOX), saved."""
    w_tap, w = mag_width_um(tap), mag_width_um(mag)
    return "\n".join([
        f"load {top} -silent",
        f"box 0um 0um 0um 0um", f"getcell {tap.stem} child 0 0",
        f"box {w_tap:.3f}um 0um {w_tap:.3f}um 0um", f"getcell {mag.stem} child 0 0",
        f"box {w_tap + w:.3f}um 0um {w_tap + w:.3f}um 0um", f"getcell {tap.stem} child 0 0",
        f"save {top}"])


def extract_tcl(name: str, sp: Path) -> str:
    """Magic Tcl: the LVS netlist (no parasitics) of a cell, written to sp."""
    return "\n".join([f"load {name}", "extract path .", "extract do local", "extract all",
                      "ext2spice lvs", f"ext2spice -o {sp}"])


def tapwrap_script(cell: str, mag: Path, row: str = SOURCE_ROW) -> str:
    """Cell between two of our tap cells (of the same row), in a wrapper."""
    tapn = full_name("tap", row)
    name = full_name(cell, row)
    top = f"tapwrap_{cell}"
    s = [f"addpath {mag.parent}",
         tapwrap_tcl(top, mag.parent / f"{name}.mag", mag.parent / f"{tapn}.mag")]
    return "\n".join(s)


def drc(cell: str, build: Path, row: str = SOURCE_ROW):
    d = dirs(build)
    wd = d["work"] / cell
    if cell == "tap":
        s = f"addpath {d['mag']}\n" + magic.drc_script(full_name(cell, row))
    else:
        for f in wd.glob("tapwrap_*.mag"):
            f.unlink()
        s = tapwrap_script(cell, d["mag"] / "x", row) + "\n" + magic.drc_script(f"tapwrap_{cell}")
        s += f"\nload tapwrap_{cell}\ngds write {d['gds'] / ('tapwrap_' + cell)}.gds"
    out = magic.run(s, wd, "drc")
    return magic.parse_drc(out)


def extract(cell: str, build: Path, row: str = SOURCE_ROW) -> Path:
    d = dirs(build)
    wd = d["work"] / cell
    name = full_name(cell, row)
    sp = wd / f"{name}.lvs.spice"
    if sp.exists():
        sp.unlink()
    s = f"addpath {d['mag']}\n" + extract_tcl(name, sp)
    out = magic.run(s, wd, "extract")
    if not sp.exists():
        raise RuntimeError(f"{cell}: extraction wrote no netlist\n{out[-1500:]}")
    return sp


def schematic_netlist(cell: str, build: Path) -> Path:
    from . import schematic
    d = dirs(build)
    out = d["sch"]
    schematic.netlist(out, [cell]) if hasattr(schematic, "netlist") else None
    p = out / f"{C.full_name(cell)}.spice"
    if not p.exists():
        raise RuntimeError(f"{cell}: no schematic netlist {p}")
    return p


def subckt_ports(path: Path, name: str):
    for ln in path.read_text().splitlines():
        if ln.startswith(f".subckt {name} ") or ln.strip() == f".subckt {name}":
            return sorted(ln.split()[2:])
    raise RuntimeError(f"{path}: no .subckt {name}")


def lvs(cell: str, lay: Path, sch: Path, wd: Path, row: str = SOURCE_ROW):
    """Layout (row's cell name) against the xschem netlist (fustr_hd__ name)."""
    name = full_name(cell, row)
    sname = C.full_name(cell)
    if not C.CELLS[cell]["devices"]:
        # netgen does not compare device-free cells: compare the port sets
        # (a short between supplies merges two ports and fails here)
        pl, ps = subckt_ports(lay, name), subckt_ports(sch, sname)
        return (pl == ps), ("ports match (no devices)" if pl == ps
                            else f"ports differ: layout {pl} schematic {ps}")
    return netgen_lvs(lay, name, sch, sname, wd, timeout=600)


def netgen_lvs(a: Path, a_name: str, b: Path, b_name: str, wd: Path, timeout=None):
    """(ok, message): netgen LVS of two netlists with the kit's setup; its
    report and log in wd (lvs.out, lvs.log).  Every path is handed to netgen
    absolute: it runs in wd and opens its report relative to that."""
    a, b, wd = Path(a).resolve(), Path(b).resolve(), Path(wd).resolve()
    p = subprocess.run(["netgen", "-batch", "lvs", f"{a} {a_name}", f"{b} {b_name}",
                        NETGEN_SETUP, str(wd / "lvs.out")], cwd=wd, capture_output=True, text=True,
                       timeout=timeout)
    out = p.stdout + p.stderr
    (wd / "lvs.log").write_text(out)
    return lvs_verdict(out)


def lvs_verdict(out: str):
    """(ok, reason) from netgen output: unique match, pins and properties."""
    if "Circuits match uniquely." not in out:
        m = re.findall(r"(Netlists do not match.*|Circuits match with.*|Top level cell failed.*)", out)
        return False, (m[-1] if m else "no match")
    if "Property errors were found" in out:
        return False, "property (W/L) errors"
    if re.search(r"Cells have no pins|pin list mismatch|Final result: Top level cell failed pin matching", out):
        return False, "pin mismatch"
    if "Final result: Circuits match uniquely." not in out and "Circuits match uniquely." not in out:
        return False, "no final match"
    return True, "match"


def signoff_cell(cell: str, build: str, row: str = SOURCE_ROW):
    build = Path(build)
    t0 = time.time()
    res = {"cell": cell}
    if row == SOURCE_ROW:
        mag = draw(cell, build)
    else:
        # retargeted beforehand (fustr.retarget): GDS from the saved .mag
        mag = dirs(build)["mag"] / f"{full_name(cell, row)}.mag"
        if not mag.exists():
            raise LayoutError(f"{cell}: no retargeted {mag}")
        gds_write(cell, build, row)
    res["drc"], res["drc_why"] = drc(cell, build, row)
    lay = extract(cell, build, row)
    sch = Path(build) / "sch" / f"{C.full_name(cell)}.spice"
    res["lvs_ok"], res["lvs"] = lvs(cell, lay, sch, dirs(build)["work"] / cell, row)
    w = mag_width_um(mag)
    res["sites"] = int(round(w / template(row)["site"]["width"]))
    res["area"] = w * template(row)["site"]["height"]
    res["time"] = time.time() - t0
    return res


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--row", default=SOURCE_ROW)
    ap.add_argument("--build", default=None)
    ap.add_argument("-j", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    bad = [c for c in a.cells if c not in C.CELLS]
    if bad:
        raise SystemExit(f"unknown cell(s): {', '.join(bad)}")
    cells = a.cells or list(C.CELLS)
    row = a.row
    build = Path(a.build or ROOT / "build" / row)
    d = dirs(build)
    from . import schematic
    print(f"[schematic] netlisting {len(cells)} cells")
    schematic.netlist(d["sch"], cells)
    if row == SOURCE_ROW:
        # tap first: every wrapper instantiates it
        draw("tap", build)
    else:
        tap = d["mag"] / f"{full_name('tap', row)}.mag"
        if not tap.exists():
            raise SystemExit(f"{tap}: retarget the tap first (python3 -m fustr.retarget)")
        gds_write("tap", build, row)
    results, n = [], len(cells)
    with ProcessPoolExecutor(a.j) as ex:
        fut = {ex.submit(signoff_cell, c, str(build), row): c for c in cells}
        for i, f in enumerate(as_completed(fut), 1):
            c = fut[f]
            try:
                r = f.result()
            except Exception as e:  # report, do not drop
                r = {"cell": c, "error": str(e).splitlines()[0], "drc": None, "lvs_ok": False,
                     "lvs": "error"}
            results.append(r)
            print(f"[{i}/{n}] {'' if row == SOURCE_ROW else row + ' '}{c}: DRC {r.get('drc')} LVS {r.get('lvs')}"
                  + (f"  ERROR {r['error']}" if 'error' in r else ""), flush=True)
    results.sort(key=lambda r: cells.index(r["cell"]))
    return results


if __name__ == "__main__":
    rs = main()
    bad = [r for r in rs if r.get("drc") != 0 or not r.get("lvs_ok")]
    print(f"{'cell':16} {'sites':>5} {'DRC':>4} LVS")
    for r in rs:
        print(f"{r['cell']:16} {r.get('sites', '-'):>5} {str(r.get('drc')):>4} {r.get('lvs')}")
        for k, why in r.get("drc_why", [])[:6]:
            print(f"      {k} x {why}")
    sys.exit(1 if bad else 0)
