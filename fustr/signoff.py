"""Build and sign off a row of the library: make the .mag (hd272: drawn by
the generators, its ports numbered in the schematic's .subckt order;
another row: retargeted from the hd272 .mag by fustr.retarget), write GDS,
Magic full DRC (cell between two taps of the same row, flattened),
extraction, LVS against the xschem netlist (the same netlist for every row).

Cell LVS (`lvs`) passes only with all of: netgen's unique match with the
kit setup (sky130A_setup.tcl: W and L within its 1 % tolerance), every
device's W and L equal to the nm (`wl_verdict`), and the extracted
.subckt's port ORDER equal to the schematic's (`port_order_verdict`):
netgen matches pins by name, so a layout whose ports are in another order
passes netgen while every positional instance of it (a SPICE deck, an
extracted parent) is wired wrong.  Device-free cells, which netgen does not
compare, are compared by port set and order.

The port order is compared with the schematic's here, on every cell LVS.
The views are compared by tests, not in this stage (`view_port_faults`,
tests/test_gates_signoff.py): the Verilog model's port list (the kit's Verilog
convention: outputs, then inputs, each in schematic order, then VPWR VGND
VPB VNB) and the Liberty pin groups (pg_pin VPWR VGND VPB VNB, then the
signal pins in schematic order), both on the committed views; the LEF PIN
order (Magic writes it in port-number order, i.e. the schematic's) on the
committed LEF.  LEF and Liberty readers match pins by name, so their order
is checked for consistency only; Verilog order matters to positional
instances.  The live damaged copies (ports swapped in the .subckt line, in
the .mag's port numbers) are tests/test_live_damage.py.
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
    from . import schematic
    order_ports(mag, schematic.ports(cell))
    # GDS from the saved .mag, as every later user of the cell reads it
    magic.run(f"load {c.name}\ngds write {d['gds'] / c.name}.gds", d["mag"], f"gds_{cell}")
    return mag


def order_ports(mag: Path, order) -> None:
    """Number the ports of a saved .mag 1..n in `order` (the schematic's .subckt
    order; every label of a net gets its number).  Magic's ext2spice and
    `lef write` list ports by that number, so the extracted .subckt line and
    the LEF follow the schematic (the kit's own .mag number their ports in
    the order of the kit's spice .subckt lines)."""
    order = list(order)
    lines = mag.read_text().splitlines()
    seen = set()
    for i, ln in enumerate(lines):
        if not ln.startswith("port ") or i == 0:
            continue
        lab = lines[i - 1].split()
        if not lab or lab[0] not in ("flabel", "rlabel"):
            raise LayoutError(f"{mag}:{i + 1}: port line without a label")
        name = lab[-1]
        if name not in order:
            raise LayoutError(f"{mag}:{i + 1}: port {name} is not a pin of the schematic "
                              f"({' '.join(order)})")
        t = ln.split()
        t[1] = str(order.index(name) + 1)
        lines[i] = " ".join(t)
        seen.add(name)
    missing = [p for p in order if p not in seen]
    if missing:
        raise LayoutError(f"{mag}: no port label for {', '.join(missing)}")
    mag.write_text("\n".join(lines) + "\n")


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


def subckt_port_order(path: Path, name: str) -> list[str]:
    """The ports of .subckt name in their order (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for ln in text.splitlines():
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            return [x for x in t[2:] if "=" not in x]
    raise RuntimeError(f"{path}: no .subckt {name}")


def subckt_ports(path: Path, name: str):
    return sorted(subckt_port_order(path, name))


def port_order_verdict(layout_ports, reference_ports):
    """(ok, reason): the layout's .subckt ports in the reference's order (SPICE
    instances are positional; netgen matches pins by name and does not see it)."""
    pl, pr = list(layout_ports), list(reference_ports)
    if pl == pr:
        return True, "port order equal"
    return False, f"port order differs: layout {' '.join(pl)} schematic {' '.join(pr)}"


def lvs(cell: str, lay: Path, sch: Path, wd: Path, row: str = SOURCE_ROW):
    """Layout (row's cell name) against the xschem netlist (fustr_hd__ name):
    netgen + W/L (or, device-free, the port sets), and the port order."""
    name = full_name(cell, row)
    sname = C.full_name(cell)
    order = port_order_verdict(subckt_port_order(lay, name), subckt_port_order(sch, sname))
    if not C.CELLS[cell]["devices"]:
        # netgen does not compare device-free cells: compare the port sets
        # (a short between supplies merges two ports and fails here)
        ok, why = ports_verdict(subckt_ports(lay, name), subckt_ports(sch, sname))
    else:
        ok, why = netgen_lvs(lay, name, sch, sname, wd, timeout=600)
    return lvs_and_order((ok, why), order)


def lvs_and_order(lvs_res, order_res):
    """(ok, reason) of a cell LVS: the netlist comparison and the port order
    must both pass; every failing part is named."""
    (ok, why), (ook, owhy) = lvs_res, order_res
    if ok and ook:
        return True, why
    return False, "; ".join(w for good, w in ((ok, why), (ook, owhy)) if not good)


def view_port_faults(cell: str, sch_ports, verilog_ports=None, liberty_pins=None, lef_pins=None):
    """Port-order faults of a cell's views against its schematic's .subckt
    order (None: that view not given).  Verilog (the kit's convention):
    outputs, then inputs, each in schematic order, then VPWR VGND VPB VNB.
    Liberty: the pg_pin groups VPWR VGND VPB VNB (those the cell has), then the
    signal pins in schematic order.  LEF: the schematic order (Magic writes
    PINs by port number, see order_ports)."""
    sch = list(sch_ports)
    supply = set(C.CELLS[cell]["supply"])
    sig = [p for p in sch if p not in supply]
    pg = [p for p in ("VPWR", "VGND", "VPB", "VNB") if p in supply]
    outs = [p for p in sig if C.pin_direction(cell, p) == "output"]
    want = {"Verilog": outs + [p for p in sig if p not in outs] + pg,
            "Liberty": pg + sig, "LEF": sch}
    got = {"Verilog": verilog_ports, "Liberty": liberty_pins, "LEF": lef_pins}
    return [f"{cell}: {v} port order {' '.join(got[v])}, expected {' '.join(want[v])}"
            for v in ("Verilog", "Liberty", "LEF") if got[v] is not None and list(got[v]) != want[v]]


def ports_verdict(layout_ports, reference_ports):
    """(ok, reason) of a device-free cell, which netgen does not compare: the
    two port sets must be equal (a short between supplies merges two ports)."""
    pl, pr = sorted(layout_ports), sorted(reference_ports)
    return (pl == pr), ("ports match (no devices)" if pl == pr
                        else f"ports differ: layout {pl} reference {pr}")


def cell_result(cell: str, run) -> dict:
    """The sign-off result of one cell: run() (its signoff_cell), or, if that
    raised, a failing record naming the error: a crashed cell is counted as
    a failure (`failing`), never dropped or taken for clean."""
    try:
        return run()
    except Exception as e:                       # report, do not drop
        first = (str(e).strip().splitlines() or [""])[0]
        return {"cell": cell, "error": f"{type(e).__name__}: {first}".rstrip(": "),
                "drc": None, "lvs_ok": False, "lvs": "error"}


def exit_status(results, cells=None) -> int:
    """1 if any cell failed (`failing`), crashed, or, of `cells` asked for, has no result."""
    got = {r.get("cell") for r in results}
    lost = [c for c in (cells or []) if c not in got]
    return 1 if failing(results) or lost else 0


def failing(results) -> dict:
    """{cell: reason} of the sign-off results that are not Magic DRC 0 + LVS
    match (a cell whose sign-off raised counts, with its error)."""
    return {r["cell"]: (r.get("error") or f"DRC {r.get('drc')} LVS {r.get('lvs')}")
            for r in results if r.get("error") or r.get("drc") != 0 or not r.get("lvs_ok")}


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
    return lvs_result(out, a, a_name, b, b_name)


def lvs_result(out: str, a: Path, a_name: str, b: Path, b_name: str):
    """(ok, reason): netgen's verdict, then every device's W/L to the nm."""
    ok, why = lvs_verdict(out)
    if ok:
        ok, wl = wl_verdict(a, a_name, b, b_name)
        why = why if ok else wl
    return ok, why


_DEV = re.compile(r"^[XM]\S*\s", re.I)


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(v: str) -> float:
    """A SPICE value with its scale suffix (the kit's netlists write 0.42 um as 420000u)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", v.strip(), re.I)
    if m is None:
        raise ValueError(f"not a SPICE number: {v!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def devices(path: Path, name: str):
    """{(model, W nm, L nm): count} of the subckt's devices, parallel devices
    (same model, L, gate, bulk and drain/source pair) merged by adding W, as
    netgen merges them; m= multiplies W.  Instances of subckts defined in
    the same file (a hierarchical extraction) are flattened into it."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    subs, cur = {}, None
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            cur = t[1] if len(t) > 1 else None
            if cur is not None:
                subs[cur] = ([x for x in t[2:] if "=" not in x], [])
        elif t and t[0].lower() == ".ends":
            cur = None
        elif cur is not None and _DEV.match(ln):
            subs[cur][1].append(t)
    if name not in subs:
        raise RuntimeError(f"{path}: no .subckt {name}")
    body = []

    def flat(sub, nets, prefix, depth):
        if depth > 50:
            raise RuntimeError(f"{path}: subckt {sub} instantiates itself")
        ports, lines = subs[sub]
        for t in lines:
            pos = [x for x in t[1:] if "=" not in x]
            m = lambda n: nets.get(n, prefix + n)
            if pos and pos[-1] in subs and t[0][0].lower() == "x":
                child = pos[-1]
                cports = subs[child][0]
                if len(pos) - 1 != len(cports):
                    raise RuntimeError(f"{path}: {t[0]} of {child}: {len(pos) - 1} nets for {len(cports)} ports")
                flat(child, {p: m(n) for p, n in zip(cports, pos[:-1])}, f"{prefix}{t[0]}/", depth + 1)
            else:
                body.append([t[0]] + [m(x) if "=" not in x and x is not pos[-1] else x for x in t[1:]])
    flat(name, {}, "", 0)
    groups = {}
    for t in body:
        kv = {k.lower(): v for k, _, v in (x.partition("=") for x in t if "=" in x)}
        pos = [x for x in t[1:] if "=" not in x]
        if "w" not in kv or "l" not in kv or len(pos) < 5:
            continue                       # not a MOSFET (no W/L): netgen compares it
        d, g, s, b, model = pos[0], pos[1], pos[2], pos[3], pos[-1]
        w = round(spice_number(kv["w"]) * spice_number(kv.get("m", kv.get("mult", "1"))) * 1000)
        key = (model, round(spice_number(kv["l"]) * 1000), g, b, frozenset((d, s)))
        groups[key] = groups.get(key, 0) + w
    out = {}
    for (model, l, *_), w in groups.items():
        out[(model, w, l)] = out.get((model, w, l), 0) + 1
    return out


def wl_verdict(a: Path, a_name: str, b: Path, b_name: str):
    """(ok, reason): every device's W and L equal to the nm in both netlists
    (netgen's kit setup lets W and L differ by 1 %, more than a grid step)."""
    da, db = devices(a, a_name), devices(b, b_name)
    if da == db:
        return True, "W/L equal"
    only_a = sorted(k for k in da if da[k] > db.get(k, 0))
    only_b = sorted(k for k in db if db[k] > da.get(k, 0))
    fmt = lambda ks: ", ".join(f"{m} W={w / 1000:g} L={l / 1000:g}" for m, w, l in ks[:4])
    return False, f"device W/L differ: {fmt(only_a) or '-'} vs {fmt(only_b) or '-'}"


def lvs_verdict(out: str):
    """(ok, reason) from netgen's output: its final result must be a unique
    match (a pin or device mismatch ends otherwise), with no property errors."""
    m = re.findall(r"Final result:\s*(\S.*)", out)    # stdout puts it on the next line
    if not m:
        return False, "netgen printed no final result"
    final = m[-1].strip()                               # the top cell's (subcells come first)
    if final != "Circuits match uniquely.":
        return False, final
    if "Property errors were found" in out or "had property errors" in out:
        return False, "property (W/L) errors"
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


def sign_off_cells(cells=None, row: str = SOURCE_ROW, build=None, jobs: int | None = None) -> list[dict]:
    """Draw (hd272) or write the GDS of (a retargeted row), DRC, extract and
    LVS every cell (all of the library when cells is empty): one result dict
    per cell, in the order asked (cell_result: a crash is a failing result).
    ValueError for an unknown cell or a retargeted row without its tap."""
    bad = [c for c in cells or () if c not in C.CELLS]
    if bad:
        raise ValueError(f"unknown cell(s): {', '.join(bad)}")
    cells = list(cells) if cells else list(C.CELLS)
    jobs = jobs or os.cpu_count()
    build = Path(build or ROOT / "build" / row)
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
            raise ValueError(f"{tap}: retarget the tap first (python3 -m fustr.retarget)")
        gds_write("tap", build, row)
    results, n = [], len(cells)
    with ProcessPoolExecutor(jobs) as ex:
        fut = {ex.submit(signoff_cell, c, str(build), row): c for c in cells}
        for i, f in enumerate(as_completed(fut), 1):
            c = fut[f]
            r = cell_result(c, f.result)
            results.append(r)
            print(f"[{i}/{n}] {'' if row == SOURCE_ROW else row + ' '}{c}: DRC {r.get('drc')} LVS {r.get('lvs')}"
                  + (f"  ERROR {r['error']}" if 'error' in r else ""), flush=True)
    results.sort(key=lambda r: cells.index(r["cell"]))
    return results


def main(argv=None):
    """Command line: python3 -m fustr.signoff [cells] [--row R] [--build DIR] [-j N]."""
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--row", default=SOURCE_ROW)
    ap.add_argument("--build", default=None)
    ap.add_argument("-j", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    try:
        return sign_off_cells(a.cells, a.row, a.build, a.j)
    except ValueError as e:
        raise SystemExit(f"fustr.signoff: {e}") from None


if __name__ == "__main__":
    rs = main()
    print(f"{'cell':16} {'sites':>5} {'DRC':>4} LVS")
    for r in rs:
        print(f"{r['cell']:16} {r.get('sites', '-'):>5} {str(r.get('drc')):>4} {r.get('lvs')}")
        for k, why in r.get("drc_why", [])[:6]:
            print(f"      {k} x {why}")
    sys.exit(exit_status(rs))
