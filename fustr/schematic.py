"""xschem 3.4 schematics and symbols from the circuit descriptions.

    python3 -m fustr.schematic write [cells...]           cells/<cell>/<full>.sch/.sym
    python3 -m fustr.schematic netlist OUTDIR [cells...]  xschem LVS netlists

Every device is an instance of the kit's sky130_fd_pr symbol; each of its
terminals carries a lab_pin placed exactly on the symbol's pin box (read from
the .sym), so nets are joined by name.  Cell pins are ipin/opin/iopin.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from functools import lru_cache
from pathlib import Path

from fustr import circuits

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEM_TECH = PDK_ROOT / "sky130A" / "libs.tech" / "xschem"
XSCHEMRC = XSCHEM_TECH / "xschemrc"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_SYM = {"input": "ipin", "output": "opin", "inout": "iopin"}
SYM_DIR = {"input": "in", "output": "out", "inout": "inout"}
TERMINALS = ("D", "G", "S", "B")          # order of the device tuple nets

# drawing grid (xschem units)
COLS, DX, DY = 4, 240, 160               # device array
PIN_X, PIN_DY = -200, 40                 # pin column
SYM_W, SYM_DY, SYM_STUB = 120, 20, 20    # cell symbol


def sch_path(cell):
    return CELLS_DIR / cell / f"{circuits.full_name(cell)}.sch"


def ports(cell):
    c = circuits.CELLS[cell]
    return list(c["pins"]) + list(c["supply"])


def direction(cell, pin):
    return "inout" if pin in circuits.CELLS[cell]["supply"] else circuits.pin_direction(cell, pin)


@lru_cache(maxsize=None)
def pin_boxes(model):
    """{terminal: (x, y)} centres of the 'B 5' pin boxes of the kit symbol."""
    text = (XSCHEM_TECH / "sky130_fd_pr" / f"{model}.sym").read_text()
    out = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        out[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if set(out) != set(TERMINALS):
        raise ValueError(f"{model}.sym: pins {sorted(out)}, expected {TERMINALS}")
    return out


def _n(v):
    return f"{v:g}"


def _attrs(**kw):
    return " ".join(f"{k}={v}" for k, v in kw.items())


def schematic(cell):
    lines, k = [], 0
    for i, pin in enumerate(ports(cell)):
        d = direction(cell, pin)
        lines.append(f"C {{{PIN_SYM[d]}.sym}} {PIN_X} {i * PIN_DY} 0 0 {{{_attrs(name=f'p{i}', lab=pin)}}}")
    for i, (name, model, *nets, w, l) in enumerate(circuits.CELLS[cell]["devices"]):
        x, y = (i % COLS) * DX, (i // COLS) * DY
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                     f"{{{_attrs(name=name, W=_n(w), L=_n(l), nf=1, mult=1, model=model, spiceprefix='X')}}}")
        for term, net in zip(TERMINALS, nets):
            px, py = pin_boxes(model)[term]
            flip = 0 if term == "G" else 1        # gate label text left, others right
            lines.append(f"C {{lab_pin.sym}} {_n(x + px)} {_n(y + py)} 0 {flip} "
                         f"{{{_attrs(name=f'l{k}', sig_type='std_logic', lab=net)}}}")
            k += 1
    return HEADER + "\n".join(lines) + "\n"


def symbol(cell):
    """Box symbol: inputs on the left, outputs and supplies on the right, in port order."""
    left = [p for p in ports(cell) if direction(cell, p) == "input"]
    right = [p for p in ports(cell) if direction(cell, p) != "input"]
    h = (max(len(left), len(right), 1) + 1) * SYM_DY
    top, half = -h / 2, SYM_W / 2
    pos = {p: (-half - SYM_STUB, top + (j + 1) * SYM_DY) for j, p in enumerate(left)}
    pos.update({p: (half + SYM_STUB, top + (j + 1) * SYM_DY) for j, p in enumerate(right)})
    s = SYM_STUB / 8
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           f"P 4 5 {_n(-half)} {_n(top)} {_n(half)} {_n(top)} {_n(half)} {_n(-top)} "
           f"{_n(-half)} {_n(-top)} {_n(-half)} {_n(top)} {{}}"]
    for p in ports(cell):                      # B 5 order = .subckt port order
        x, y = pos[p]
        inner = -half if x < 0 else half
        out.append(f"L 4 {_n(x)} {_n(y)} {_n(inner)} {_n(y)} {{}}")
        out.append(f"B 5 {_n(x - s)} {_n(y - s)} {_n(x + s)} {_n(y + s)} "
                   f"{{name={p} dir={SYM_DIR[direction(cell, p)]}}}")
        out.append(f"T {{{p}}} {_n(inner + (s if x < 0 else -s))} {_n(y - s * 2)} 0 {int(x > 0)} 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} 0 {_n(top - SYM_DY)} 0 0 0.2 0.2 {{hcenter=true}}")
    out.append(f"T {{@name}} 0 {_n(-top + s)} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(out) + "\n"


def write(cells):
    for cell in cells:
        sch = sch_path(cell)
        sch.parent.mkdir(parents=True, exist_ok=True)
        sch.write_text(schematic(cell))
        sch.with_suffix(".sym").write_text(symbol(cell))


def netlist_one(cell, outdir):
    """Run xschem on one cell; return the path of the .spice holding its .subckt."""
    sch, full = sch_path(cell), circuits.full_name(cell)
    if not sch.is_file():
        raise FileNotFoundError(f"{cell}: schematic {sch} missing (run `write` first)")
    out = Path(outdir) / f"{full}.spice"
    tcl = f"set top_is_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :{sch.parent}"
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", tcl,
           "-o", str(outdir), "-N", out.name, str(sch)]
    out.unlink(missing_ok=True)              # never accept a stale netlist
    r = subprocess.run(cmd, capture_output=True, text=True)
    text = out.read_text() if out.is_file() else ""
    if not re.search(rf"^\.subckt {re.escape(full)}\b", text, re.M | re.I):
        raise RuntimeError(f"{cell}: xschem produced no .subckt {full} in {out}\n"
                           f"$ {' '.join(cmd)}\n{r.stdout}{r.stderr}")
    return out


def netlist(outdir, cells):
    Path(outdir).mkdir(parents=True, exist_ok=True)
    if not cells:
        return
    # the first xschem run on a fresh machine creates ~/.xschem; parallel
    # first runs race on it and one of them writes no netlist (seen): run
    # the first cell alone (under a lock, for netlist() calls running side by
    # side, as the blocks of both rows do), the rest in parallel
    import fcntl
    lock = Path(__file__).resolve().parent.parent / "build" / ".xschem-first.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "a") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        netlist_one(cells[0], outdir)
    print(f"[1/{len(cells)}] {cells[0]} netlist", flush=True)
    with ProcessPoolExecutor() as pool:
        futs = [pool.submit(netlist_one, c, outdir) for c in cells[1:]]
        for i, (cell, f) in enumerate(zip(cells[1:], futs), 2):
            f.result()
            print(f"[{i}/{len(cells)}] {cell} netlist", flush=True)


# ---- checking a netlist against the description ---------------------------

def parse_subckt(text, name):
    """{'ports': [...], 'devices': {inst: (model, d, g, s, b, W, L)}} of .subckt name."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    body, ports_, devs = None, None, {}
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and tok[1] == name:
            body, ports_ = True, tok[2:]
        elif body and tok[0].lower() == ".ends":
            break
        elif body and tok[0][0] in "Xx":
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            pos = [t for t in tok if "=" not in t]
            devs[pos[0]] = (pos[5], *pos[1:5], float(params["W"]), float(params["L"]))
    if ports_ is None:
        raise ValueError(f"no .subckt {name}")
    return {"ports": ports_, "devices": devs}


def expected(desc):
    return {"ports": list(desc["pins"]) + list(desc["supply"]),
            "devices": {f"X{n}": (f"sky130_fd_pr__{m}", d, g, s, b, float(w), float(l))
                        for n, m, d, g, s, b, w, l in desc["devices"]}}


def compare(desc, parsed):
    """List of mismatches between a description and a parsed subckt (empty = match)."""
    want, errs = expected(desc), []
    if want["ports"] != parsed["ports"]:
        errs.append(f"ports {parsed['ports']} != {want['ports']}")
    for inst in sorted(set(want["devices"]) | set(parsed["devices"])):
        a, b = parsed["devices"].get(inst), want["devices"].get(inst)
        if a != b:
            errs.append(f"{inst}: netlist {a} != description {b}")
    return errs


def _cells(names):
    unknown = [c for c in names if c not in circuits.CELLS]
    if unknown:
        sys.exit(f"unknown cell(s): {' '.join(unknown)}")
    return names or list(circuits.CELLS)


def main(argv):
    if argv[:1] == ["write"]:
        cells = _cells(argv[1:])
        write(cells)
        print(f"wrote {len(cells)} cells")
    elif argv[:1] == ["netlist"] and len(argv) > 1:
        netlist(argv[1], _cells(argv[2:]))
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
