"""Sign-off of a routed block: the routed netlist against our structural
netlist, Magic full DRC (flattened) and the kit's KLayout deck on the merged
GDS, Magic extraction and LVS against the routed netlist with power
(write_verilog -include_pwr_gnd of the final database), reading our cells'
xschem netlists and the kit's sky130_fd_sc_hd spice.

Block LVS is the cell LVS's two parts: netgen with the kit setup
(sky130A_setup.tcl: every subcell's devices compared with its property
tolerance, W and L within 1 %; a property error anywhere fails), and every
device's W and L equal to the nm (`signoff.wl_verdict`) between the
extracted block and the routed netlist flattened through the cells'
netlists (`reference_spice`)."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .. import circuits as C
from .. import magic
from ..signoff import NETGEN_SETUP, lvs_result

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SPICE = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR", "VGND", "VPB", "VNB"}
# cells the flow may add: our tap/fill/decap, the kit's antenna diode
FLOW_CELLS = {f"{lib}__{c}" for lib in (C.LIB, "fustr_hs")
              for c in ("tap", "fill_1", "fill_2", "fill_4", "decap")} | {"sky130_fd_sc_hd__diode_2"}
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg"}


def parse_verilog(text: str) -> dict:
    """{instance: (master, {pin: net})} of a flat structural module."""
    text = re.sub(r"//.*", "", text)
    insts = {}
    for m in re.finditer(r"^\s*([\w$\\]+)\s+([\w$\\\[\].]+)\s*\((.*?)\)\s*;", text, re.S | re.M):
        master, inst, body = m.groups()
        if master in KEYWORDS:
            continue
        conn = dict((p, n.strip()) for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body))
        insts[inst] = (master, conn)
    return insts


def compare_netlists(struct_v: Path, routed_v: Path) -> tuple[bool, list[str], dict]:
    """Routed = structural + flow cells only (same masters, same signal
    connections); diodes only on existing nets.  Returns (ok, problems, counts)."""
    s, r = parse_verilog(struct_v.read_text()), parse_verilog(routed_v.read_text())
    bad = []
    nets = {n for _, c in s.values() for n in c.values()}
    for inst, (m, c) in s.items():
        if inst not in r:
            bad.append(f"{inst} ({m}) missing from the routed netlist")
            continue
        rm, rc = r[inst]
        sig = {p: n for p, n in rc.items() if p not in SUPPLY_PINS}
        if rm != m or sig != c:
            bad.append(f"{inst}: {m} {c} became {rm} {sig}")
    counts = {}
    for inst, (m, c) in r.items():
        counts[m] = counts.get(m, 0) + 1
        if inst in s:
            continue
        if m not in FLOW_CELLS:
            bad.append(f"{inst}: {m} added by the flow")
        elif m.endswith("diode_2") and c.get("DIODE") not in nets:
            bad.append(f"{inst}: diode on unknown net {c.get('DIODE')}")
    return not bad, bad, counts


def powered_netlist(odb: Path, out: Path, wd: Path):
    tcl = wd / "write_pwr_verilog.tcl"
    tcl.write_text(f"read_db {odb}\nwrite_verilog -include_pwr_gnd {out}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], cwd=wd,
                       capture_output=True, text=True, timeout=600)
    if not out.exists():
        raise RuntimeError(f"openroad wrote no {out}\n{p.stdout[-1500:]}{p.stderr[-1500:]}")
    return out


def magic_drc(gds: Path, top: str, wd: Path):
    """Full-style Magic DRC of the flattened block: (count, [(n, why)])."""
    out = magic.run(f"gds read {gds}\n" + magic.drc_script(top, flatten=True), wd, "block_drc",
                    timeout=3600)
    return magic.parse_drc(out)


def klayout_drc(gds: Path, wd: Path):
    from .. import kdrc
    res = kdrc.check([str(gds)], workdir=str(wd / "kdrc"), log=lambda *a: None)
    return res.total, res.counts


def extract(gds: Path, top: str, wd: Path) -> Path:
    sp = wd / f"{top}.lay.spice"
    if sp.exists():
        sp.unlink()
    for f in wd.glob("*.ext"):
        f.unlink()
    out = magic.run("\n".join([f"gds read {gds}", f"load {top}", "extract path .",
                               "extract do local", "extract all", "ext2spice lvs",
                               f"ext2spice -o {sp}"]), wd, "block_extract", timeout=3600)
    if not sp.exists():
        raise RuntimeError(f"{top}: extraction wrote no netlist\n{out[-1500:]}")
    return sp


def reference_spice(ref_v: Path, spice: list[Path], top: str, out: Path) -> Path:
    """The routed netlist as SPICE, for the W/L comparison: the .subckt
    definitions of every file in `spice` (the kit's and our cells'), then
    `.subckt top` with one positional instance per Verilog instance, its nets
    in the master's port order (a port the Verilog leaves open gets a net of
    its own).  A master without a definition, or a pin it does not have, is
    an error naming the instance."""
    defs = "\n".join(Path(f).read_text() for f in spice)
    ports = {}
    for ln in re.sub(r"\n\+", " ", defs).splitlines():
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt":
            ports.setdefault(t[1], [x for x in t[2:] if "=" not in x])
    body = []
    for inst, (master, conn) in sorted(parse_verilog(Path(ref_v).read_text()).items()):
        if master not in ports:
            raise RuntimeError(f"{ref_v}: instance {inst}: no .subckt {master} in the cell netlists")
        extra = sorted(set(conn) - set(ports[master]))
        if extra:
            raise RuntimeError(f"{ref_v}: instance {inst}: {master} has no pin {', '.join(extra)}")
        nets = [(conn.get(p) or f"{inst}/{p}").replace(" ", "") for p in ports[master]]
        body.append(f"X{inst} {' '.join(nets)} {master}")
    out.write_text(f"{defs}\n.subckt {top}\n" + "\n".join(body) + "\n.ends\n")
    return out


def lvs(lay: Path, ref_v: Path, cell_spice: list[Path], top: str, wd: Path):
    """Extracted layout vs routed netlist (our cells' xschem + kit spice):
    netgen with the kit setup, then every device's W/L to the nm (`lvs_result`)."""
    rpt = wd / f"{top}.lvs.out"
    s = [f"set f1 [readnet spice {lay}]", f"set f2 [readnet spice {KIT_SPICE}]"]
    s += [f"readnet spice {p} $f2" for p in cell_spice]
    s += [f"readnet verilog {ref_v} $f2",
          f'lvs "$f1 {top}" "$f2 {top}" {NETGEN_SETUP} {rpt}']
    tcl = wd / "lvs.tcl"
    tcl.write_text("\n".join(s) + "\n")
    p = subprocess.run(["netgen", "-batch", "source", str(tcl)], cwd=wd, capture_output=True,
                       text=True, timeout=3600)
    out = p.stdout + p.stderr
    (wd / "lvs.log").write_text(out)
    ref = reference_spice(ref_v, [KIT_SPICE, *cell_spice], top, wd / f"{top}.ref.spice")
    return lvs_result(out, lay, top, ref, top)
