"""The kit cells of the comparison (reports/char.md section 9), extracted
from their own layout the way ours are.

Each kit cell simulated (bench.yaml kit.counterparts and the cells of
kit.or_trees) is
read at run time from its .mag under $PDK_ROOT (bench.yaml kit.mag), copied
into its own folder build/kit/<cell>/ (nothing of the kit is kept in the
repository) and extracted there by the same Magic script and merge as ours
(fustr.char.extract.rc_netlist: `rc_script`, `magic.run(..., repeatable=True)`,
`merge_rc`, `canonical`): R+C, the C-only capacitances spread over extresist's
resistor network.  The copy sits in the run folder, so Magic loads it and not
the kit's own cell of the same name on the rc file's search path.

Gates on every extraction (`KitError`, naming the file):
  - the R+C netlist has resistors (`require_kit_resistors`);
  - its pins are the pins of the kit cell's schematic netlist
    (libs.ref/sky130_fd_sc_hd/spice, bench.yaml kit_spice) (`require_kit_pins`);
  - its devices are the schematic netlist's devices: the same models with the
    same W and L, one for one (`require_kit_devices`).

The subcircuit of the simulated netlist is named <cell>__rc: it never
collides with the kit's schematic subcircuit of the same cell in a deck that
also reads the kit's netlist (the clock driver).

`python3 -m fustr.char.kit [cells]` extracts the kit cells (default: all of
the comparison) and prints one line each.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import re
import sys
from collections import Counter
from pathlib import Path

from .. import magic
from ..layout import ROOT
from . import extract as E
from .row import PDK_ROOT, bench, pdk

SUFFIX = "__rc"                   # subcircuit name of an extracted kit cell: <cell>__rc
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
BUILD = ROOT / "build" / "kit"


class KitError(RuntimeError):
    pass


def cfg() -> dict:
    return bench()["kit"]


def comparison_cells() -> list[str]:
    """Every kit cell the benches compare against: the counterparts of our
    logic cells and the cells of the kit OR trees (bench.yaml kit)."""
    c = cfg()
    out = list(c["counterparts"].values())
    for trees in c["or_trees"].values():
        for c1, _, c2 in trees.values():
            out += [c1, c2]
    return sorted(set(out))


def mag_dir() -> Path:
    """The kit's Magic layouts under $PDK_ROOT; a KitError naming PDK_ROOT
    when the folder is not there."""
    d = pdk(cfg()["mag"])
    if not d.is_dir():
        raise KitError(f"PDK_ROOT={PDK_ROOT}: no kit layout folder {d} "
                       f"(set PDK_ROOT to the folder that holds sky130A)")
    return d


def kit_mag(cell: str) -> Path:
    p = mag_dir() / f"{cell}.mag"
    if not p.exists():
        raise KitError(f"PDK_ROOT={PDK_ROOT}: no kit layout {p}")
    return p


def mag_area(path: Path) -> float:
    """Area (um2) of a cell from its .mag FIXED_BBOX (file units: 0.01 um
    divided by the magscale ratio), as our cells' areas are read
    (fustr.char.row.Row.width)."""
    unit = 0.01
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("magscale"):
            a, b = map(int, ln.split()[1:3])
            unit = 0.01 * a / b
        if ln.startswith("string FIXED_BBOX"):
            x1, y1, x2, y2 = map(int, ln.split()[2:6])
            return round((x2 - x1) * unit * (y2 - y1) * unit, 4)
    raise KitError(f"{path}: no FIXED_BBOX property")


def area(cell: str) -> float:
    return mag_area(kit_mag(cell))


# ---- the kit's schematic netlist (what the extraction is checked against) ----

def spice_um(tok: str, where) -> float:
    """A W or L of the kit's netlist ('650000u', '1e+06u': micro-units of its
    .option scale=1e-6, i.e. um x 1e6) in um."""
    m = re.fullmatch(r"([-+0-9.eE]+)(u?)", tok)
    if not m:
        raise KitError(f"{where}: unreadable size '{tok}'")
    return float(m.group(1)) * (1e-6 if m.group(2) else 1.0)


def schematic_devices(cell: str) -> list[tuple]:
    """Sorted (model, W um, L um) of the kit cell's schematic netlist."""
    from .spice import kit_subckt
    where = f"{pdk(bench()['kit_spice'])} ({cell})"
    out = []
    for ln in kit_subckt(cell):
        t = ln.split()
        kv = dict(x.split("=", 1) for x in t if "=" in x)
        model = next((x for x in t if x.startswith("sky130_fd_pr__")), None)
        if model is None or "w" not in kv or "l" not in kv:
            raise KitError(f"{where}: unreadable device line '{ln}'")
        out.append((model, round(spice_um(kv["w"], where), 4), round(spice_um(kv["l"], where), 4)))
    if not out:
        raise KitError(f"{where}: no device")
    return sorted(out)


def layout_devices(devs) -> list[tuple]:
    """Sorted (model, W um, L um) of extracted devices (extract.parse)."""
    return sorted((d.model, round(d.w, 4), round(d.l, 4)) for d in devs)


# ---- gates -----------------------------------------------------------------

def require_kit_resistors(cell: str, lines, where) -> None:
    """Gate: a kit cell's R+C netlist has at least one resistor (every cell
    compared has devices and routed poly/li1); none means extresist did not
    run and the netlist is C only."""
    if E.resistor_count(lines) == 0:
        raise KitError(f"{cell}: the R+C netlist {where} has no resistor: extresist did not run; "
                       f"a C-only netlist is not the extraction ours get")


def require_kit_pins(cell: str, ports, where) -> None:
    """Gate: the extracted pins are exactly the pins of the kit's schematic
    netlist (bench.yaml kit_spice)."""
    from .spice import kit_ports
    want = set(kit_ports(cell))
    if set(ports) != want:
        raise KitError(f"{cell}: extracted netlist {where} has pins {sorted(ports)}, the kit's netlist "
                       f"{sorted(want)} (missing {sorted(want - set(ports))}, extra {sorted(set(ports) - want)})")


def require_kit_devices(cell: str, devs, where) -> None:
    """Gate: the extracted devices are the schematic netlist's, one for one
    (model, W, L to 0.1 nm)."""
    got, want = Counter(layout_devices(devs)), Counter(schematic_devices(cell))
    if got != want:
        raise KitError(f"{cell}: extracted devices of {where} differ from the kit's netlist: "
                       f"only extracted {sorted((got - want).elements())}, "
                       f"only in the kit's netlist {sorted((want - got).elements())}")


# ---- extraction --------------------------------------------------------------

def key(mag: Path, cell: str) -> str:
    """What the extraction depends on: the kit's .mag, the Magic script and
    the code of the merge and of this module."""
    h = hashlib.sha1()
    h.update(mag.read_bytes())
    h.update(E.rc_script(cell).encode())
    for f in (Path(E.__file__), Path(__file__)):
        h.update(f.read_bytes())
    return h.hexdigest()


def extract_kit(cell: str, outdir: Path | None = None, force=False) -> dict:
    """Extract kit cell `cell` from its .mag into outdir (default
    build/kit/<cell>) and return its record (the fields Deck.inst and
    stim.place use: cell, full, ports, netlist; plus devices, resistors,
    source .mag, area).  Concurrent sessions share one extraction (a lock
    file beside the folder); a record whose key (`key`) matches is reused."""
    mag = kit_mag(cell)
    wd = Path(outdir or BUILD / cell).resolve()
    wd.parent.mkdir(parents=True, exist_ok=True)
    with open(wd.parent / f".{wd.name}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        return _extract_locked(cell, mag, wd, force)


def _extract_locked(cell, mag, wd, force):
    rec_p = wd / "kit.json"
    k = key(mag, cell)
    if rec_p.exists() and not force:
        rec = json.loads(rec_p.read_text())
        if rec.get("key") == k and Path(rec["netlist"]).exists():
            return rec
    lines = E.rc_netlist(cell, mag, wd, lambda rc_lines, where: require_kit_resistors(cell, rc_lines, where),
                         error=KitError)
    rc = wd / f"{cell}_rc.spice"
    rc.write_text("\n".join(lines) + "\n")
    ports, devs = E.parse(rc, cell)
    require_kit_pins(cell, ports, rc)
    require_kit_devices(cell, devs, rc)
    # the simulated netlist: the same, its subcircuit renamed <cell>__rc
    sim = wd / f"{cell}{SUFFIX}.spice"
    head = f".subckt {cell} " + " ".join(ports)
    txt = rc.read_text()
    if txt.count(head) != 1:
        raise KitError(f"{rc}: unexpected .subckt line")
    sim.write_text(txt.replace(head, f".subckt {cell}{SUFFIX} " + " ".join(ports), 1))
    rec = {"cell": cell, "full": cell + SUFFIX, "ports": ports, "netlist": str(sim),
           "kit": True, "mag": str(mag), "area": mag_area(mag),
           "resistors": E.resistor_count(lines),
           "devices": {d.name: [d.d, d.g, d.s, d.b, d.short, d.w, d.l] for d in devs},
           "key": k}
    rec_p.write_text(json.dumps(rec, indent=1, sort_keys=True))
    return rec


def main(argv=None) -> int:
    """`python3 -m fustr.char.kit [cells]`: extract the kit cells; a missing
    kit or a failed gate is one line on stderr and exit status 2."""
    cells = list(sys.argv[1:] if argv is None else argv)
    try:
        for c in cells or comparison_cells():
            r = extract_kit(c)
            print(f"{c}: {len(r['devices'])} devices, {r['resistors']} resistors, area {r['area']:g} um2, "
                  f"{Path(r['netlist']).relative_to(ROOT)}")
    except (KitError, E.ExtractError, magic.MagicError) as e:
        print(f"fustr.char.kit: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
