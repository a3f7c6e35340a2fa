"""INTERIM Liberty for place and route only -- NOT a characterised library.

Until fustr/char (issue 4) delivers lib/*.lib, OpenROAD needs a Liberty for
every cell it links.  This one holds only what P&R uses: cell area, the
cell_footprint (fustr/circuits.py FOOTPRINTS), power pins, pin directions,
logic functions (from fustr/circuits.py), the clock flag, and input pin
capacitances MEASURED here (ngspice, tt, 1.8 V): each input of the
Magic-extracted cell (devices + parasitic C, cthresh 0) is
ramped 0 -> 1.8 V and C = Q / 1.8 V from the charge its source delivers.
It has NO timing arcs and NO power tables: nothing is invented; timing of a
block that uses it is reported as 'interim / not timed'.

    python3 -m fustr.views.interim_lib MAGDIR OUT.lib [cells...]
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import circuits as C
from .. import magic
from ..layout import template

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD = 1.8
PHYS = ("tap", "fill_1", "fill_2", "fill_4", "decap")


def functions(cell: str) -> dict:
    """Output pin -> Liberty function string, from circuits.py."""
    out = {}
    for part in C.CELLS[cell]["function"].split(","):
        part = re.sub(r"\(evaluate.*?\)", "", part).strip()
        if "=" not in part:
            continue
        pin, expr = (s.strip() for s in part.split("=", 1))
        m = re.fullmatch(r"(\w+) \? (\w+) : (\w+)", expr)
        if m:
            expr = f"({m[1]}&{m[2]})|(!{m[1]}&{m[3]})"
        out[pin] = expr.replace(" ", "")
    for pin, expr in list(out.items()):            # X_N = !X -> in terms of the inputs
        if re.fullmatch(r"!\w+", expr) and expr[1:] in out:
            out[pin] = f"!({out[expr[1:]]})"
    return out


def extract_c(cell: str, magdir: Path, wd: Path) -> Path:
    full = C.full_name(cell)
    sp = wd / f"{full}_c.spice"
    if sp.exists():
        sp.unlink()
    magic.run("\n".join([f"addpath {magdir}", f"load {full}", "extract path .",
                         "extract all", "ext2spice lvs", "ext2spice cthresh 0",
                         "ext2spice rthresh 0", f"ext2spice -o {sp}"]), wd, f"cext_{cell}")
    if not sp.exists():
        raise RuntimeError(f"{cell}: no C extraction")
    return sp


def subckt_ports(sp: Path, full: str):
    txt = sp.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt {full} (.*)$", txt, re.M)
    return m.group(1).split()


def pin_caps(cells, magdir: Path, wd: Path) -> dict:
    """{cell: {input pin: C in pF}} from one ngspice run at tt."""
    wd.mkdir(parents=True, exist_ok=True)
    shutil.copy(f"{PDK_ROOT}/sky130A/libs.tech/ngspice/spinit", wd / ".spiceinit")
    lines = ["* interim pin capacitance", f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(os.cpu_count()) as ex:
        ext = dict(zip(cells, ex.map(lambda c: extract_c(c, magdir, wd), cells)))
    meas, k = {}, 0
    for c in cells:
        ins = [p for p in C.CELLS[c]["pins"] if C.pin_direction(c, p) == "input"]
        if not ins:
            continue
        full = C.full_name(c)
        sp = ext[c]
        lines.append(f".include {sp}")
        ports = subckt_ports(sp, full)
        clk = C.CELLS[c].get("clock")
        for p in ins:
            k += 1
            conn = []
            for q in ports:
                if q in ("VPWR", "VPB"):
                    conn.append("vdd")
                elif q in ("VGND", "VNB"):
                    conn.append("0")
                elif q == p:
                    conn.append(f"in{k}")
                elif q == clk:
                    conn.append("vdd")            # other inputs measured in evaluation
                elif q in C.CELLS[c]["pins"] and C.pin_direction(c, q) == "input":
                    conn.append("0")
                else:
                    conn.append(f"n{k}_{q}")      # outputs / internal: open
            lines.append(f"X{k} {' '.join(conn)} {full}")
            lines.append(f"Vm{k} in{k} 0 PWL(0 0 100p 0 120p {VDD} 1n {VDD})")
            meas[f"q{k}"] = (c, p)
    lines.append(f"Vdd vdd 0 {VDD}")
    lines.append(".tran 1p 1n")
    lines += [f".meas tran {m} INTEG i(Vm{m[1:]}) from=0 to=1n" for m in meas]
    lines.append(".end")
    deck = wd / "pincap.cir"
    deck.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=wd, capture_output=True, text=True,
                       timeout=1200)
    (wd / "pincap.log").write_text(p.stdout + p.stderr)
    return pin_cap_values(meas, p.stdout, p.stdout + p.stderr, p.returncode, wd / "pincap.log")


def pin_cap_values(meas: dict, stdout: str, log: str, returncode: int, where) -> dict:
    """Gate of the pin-capacitance run: {cell: {pin: C in pF}} from ngspice's
    `.meas` lines (C = |Q| / VDD).  ngspice exiting non-zero, an error line in
    its log (fustr.char.spice.log_errors), a measurement missing, printed
    twice, not a number or zero raises RuntimeError naming the log."""
    from ..char.spice import log_errors
    errs = log_errors(log)
    if returncode != 0 or errs:
        raise RuntimeError(f"ngspice (pin capacitance) exited with status {returncode}, "
                           f"{len(errs)} error line(s); see {where}" + "".join(f"\n{e}" for e in errs[:5]))
    res = {}
    for m, (c, pin) in meas.items():
        v = re.findall(rf"^{m}\s*=\s*(\S+)", stdout, re.M)
        if len(v) != 1:
            raise RuntimeError(f"ngspice gave {len(v)} values of {m} ({c}/{pin}), one expected; see {where}")
        try:
            q = float(v[0])
        except ValueError:
            raise RuntimeError(f"ngspice gave {m} = {v[0]!r} ({c}/{pin}), not a number; see {where}") from None
        if not abs(q) > 0:
            raise RuntimeError(f"ngspice gave {m} = {v[0]} ({c}/{pin}): no charge, the pin reaches nothing; "
                               f"see {where}")
        res.setdefault(c, {})[pin] = abs(q) / VDD * 1e12   # pF
    return res


def liberty(cells, caps: dict, name="fustr_hd_interim") -> str:
    t = template("hd272")
    h = t["site"]["height"]
    L = ["/* INTERIM Liberty for place and route only (fustr.views.interim_lib).",
         " * Areas, footprints, pins, directions, functions, clock flags; input capacitances",
         " * measured by ngspice (tt, 1.8 V) on the Magic-extracted cells.",
         " * NO timing arcs, NO power: not for timing sign-off.  Replaced by",
         " * fustr/char (issue 4) when lib/*.lib exists. */",
         f"library ({name}) {{",
         "  delay_model : table_lookup ;", '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;',
         '  current_unit : "1mA" ;', "  capacitive_load_unit (1, pf) ;",
         '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1nW" ;',
         "  nom_process : 1 ;", "  nom_temperature : 25 ;", f"  nom_voltage : {VDD} ;",
         f"  voltage_map (VPWR, {VDD}) ;", f"  voltage_map (VPB, {VDD}) ;",
         "  voltage_map (VGND, 0) ;", "  voltage_map (VNB, 0) ;"]
    for c in cells:
        w = _width(c)
        L += [f"  cell ({C.full_name(c)}) {{", f"    area : {w * h:.4f} ;",
              f'    cell_footprint : "{footprint(c)}" ;']
        for s in C.CELLS[c]["supply"]:
            typ = {"VPWR": "primary_power", "VGND": "primary_ground",
                   "VPB": "nwell", "VNB": "pwell"}[s]
            L.append(f"    pg_pin ({s}) {{ pg_type : {typ} ; voltage_name : {s} ; }}")
        fn = functions(c)
        for p in C.CELLS[c]["pins"]:
            d = C.pin_direction(c, p)
            L.append(f"    pin ({p}) {{")
            L.append(f"      direction : {d} ;")
            if d == "input":
                L.append(f"      capacitance : {caps[c][p]:.5f} ;")
                if p == C.CELLS[c].get("clock"):
                    L.append("      clock : true ;")
            elif p in fn:
                L.append(f'      function : "{fn[p]}" ;')
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def footprint(cell):
    """cell_footprint: <library prefix>__<fustr.circuits.FOOTPRINTS entry>
    (the drives of one function share it; each dynamic kind its own)."""
    if cell not in C.FOOTPRINTS:
        raise ValueError(f"{cell}: no cell_footprint in fustr/circuits.py FOOTPRINTS")
    return f"{C.LIB}__{C.FOOTPRINTS[cell]}"


_WIDTH = {}


def _width(cell):
    return _WIDTH[cell]


def generate(magdir: Path, out: Path, cells, wd: Path | None = None) -> Path:
    from ..signoff import mag_width_um
    magdir, out = Path(magdir).resolve(), Path(out).resolve()
    wd = Path(wd or out.parent / "interim_lib_work").resolve()
    for c in cells:
        _WIDTH[c] = mag_width_um(magdir / f"{C.full_name(c)}.mag")
    caps = pin_caps([c for c in cells if c not in PHYS], magdir, wd)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(liberty(cells, caps))
    return out


if __name__ == "__main__":
    a = sys.argv[1:]
    if len(a) < 2:
        raise SystemExit(__doc__)
    cells = a[2:] or [c for c in C.CELLS if (Path(a[0]) / f"{C.full_name(c)}.mag").exists()]
    print(generate(Path(a[0]), Path(a[1]), cells))
