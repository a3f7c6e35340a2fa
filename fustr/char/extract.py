"""R+C extraction of a cell from its Magic .mag and a map from the schematic's
internal nets (DYN, FOOT, KB, D1, ...) to nodes of the extracted netlist,
found by matching devices.

One Magic session (fustr.magic.run, repeatable) extracts the cell twice:
  - C only (`ext2spice cthresh 0`): every capacitance, to the substrate and
    between nets, as Magic's extractor computes it;
  - R+C (`extresist`, then `ext2spice extresist on`): the resistor network of
    each net and its nodes (the .res.ext `rnode` records: name, share of the
    net's capacitance, position).
The simulated netlist takes devices and resistors from the second and the
capacitances from the first, each net's capacitance spread over its network
nodes in proportion to extresist's node shares (`merge_rc`).  Magic 8.3.629's
own R+C capacitors are not used: extresist moves coupling capacitance to the
substrate on both nets and ext2spice keeps the original coupling capacitor
too (measured on dom_or8_1: A0 to substrate 0.414 fF against 0.128 fF C-only;
coupling to internal nets dropped; RTimothyEdwards/magic issue 550).
`extresist` works in batch mode only with the top cell selected (else
"Couldn't find def corresponding to box" and no resistor at all):
`require_resistors` fails a cell with devices whose netlist has none.

Output per cell, in build/<row>/char/ext/<cell>/:
  <full>_rc.spice   the merged R+C netlist (canonical order)
  <full>.ch.spice   the same subcircuit with probe ports appended
  nets.json         port order, probe map, device map (schematic -> layout)
"""
from __future__ import annotations

import json
import re
import shutil
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .. import circuits as C
from .. import magic

DEV_RE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$")
NODE_SUFFIX = re.compile(r"\.(t|n)\d+$")


class ExtractError(RuntimeError):
    pass


def base_net(node: str) -> str:
    """Net of a node of the resistor network ('X.t2' -> 'X')."""
    return NODE_SUFFIX.sub("", node)


@dataclass
class LDev:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    line: str

    @property
    def short(self):
        return self.model.replace("sky130_fd_pr__", "")


def logical_lines(text: str):
    """SPICE lines with '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def rc_script(full: str) -> str:
    """Magic script of the extraction (run in the folder the .mag was copied
    to; relative names only, for a repeatable run)."""
    return "\n".join([
        f"load {full}", "select top cell", "extract path .", "extract all",
        "ext2spice lvs", "ext2spice cthresh 0", "ext2spice rthresh 0",
        f"ext2spice -o {full}_c.raw.spice",
        "ext2sim labels on", "ext2sim",
        "extresist tolerance 10", "extresist all",
        "ext2spice extresist on", f"ext2spice -o {full}_rc.raw.spice"])


SUPPLIES = ("VGND", "VPWR", "VPB", "VNB")
RNODE_RE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)')


def cap_value(tok: str, where) -> float:
    """A capacitor value as ext2spice writes it ('0.123f', '1.2e-16') in F."""
    m = re.fullmatch(r"([-+0-9.eE]+)([fpa]?)", tok)
    if not m:
        raise ExtractError(f"{where}: unreadable capacitor value '{tok}'")
    return float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "a": 1e-18, "": 1.0}[m.group(2)]


def rnodes(text: str) -> dict:
    """node -> (capacitance share in aF, x, y) from a .res.ext's rnode records."""
    out = {}
    for ln in text.splitlines():
        m = RNODE_RE.match(ln)
        if m:
            out[m.group(1)] = (float(m.group(2)), int(m.group(3)), int(m.group(4)))
    return out


def merge_rc(c_lines, rc_lines, nodes: dict, where="") -> list:
    """The simulated netlist: the R+C netlist's lines without its
    capacitors, and the C-only netlist's capacitors moved onto the network
    nodes (C-only net 'a_153_60#' = R+C nodes 'a_153_60.t0', ...):
      - a capacitor between a signal net and a supply (VGND, VPWR, VPB, VNB)
        is split over the signal net's nodes in proportion to their rnode
        capacitance shares (equal shares when none is known) and tied to the
        supply's port;
      - a coupling capacitor between two signal nets is tied between the
        node of each net with the largest share.
    Every net pair keeps its C-only total (`cap_totals`).  Why coupling is
    not split as well: its pieces tie every node of one network to nodes of
    the other, and ngspice's sparse matrix fills in: dom_or8_1's setup/hold
    deck took 4.4 s against 1.5 s, while the delays of a test deck (A0->X,
    CLK->X precharge, X slew, supply charge; tt, 10 fF) moved by 0.1-0.5 %
    (measured 2026-12-18 on this machine; C-only: 5-12 % faster)."""
    body = [ln for ln in rc_lines if not (ln[:1] == "C" and len(ln.split()) == 4)]
    used = set()
    for ln in body:
        t = ln.split()
        if t and t[0][:1] in "XR":
            used.update(t[1:5] if t[0][:1] == "X" else t[1:3])
        elif t and t[0] == ".subckt":
            used.update(t[2:])
    nets = defaultdict(list)
    for n in sorted(used):
        nets[base_net(n)].append(n)

    def members(net):
        """Network nodes of a C-only net: R+C nodes whose net is its name
        without Magic's trailing '#' (or the name itself)."""
        key = net[:-1] if net.endswith("#") else net
        return nets.get(key) or nets.get(net) or [net]

    def weight(m):
        return max(nodes.get(m, (0.0, 0, 0))[0], 0.0)

    def share(ms):
        w = [weight(m) for m in ms]
        tot = sum(w)
        return [x / tot for x in w] if tot > 0 else [1.0 / len(ms)] * len(ms)

    def centre(ms):
        return max(ms, key=lambda m: (weight(m), [-ord(c) for c in m]))

    def supply(net):
        b = base_net(net[:-1] if net.endswith("#") else net)
        return b if b in SUPPLIES else None

    caps = defaultdict(float)
    for ln in c_lines:
        t = ln.split()
        if not (ln[:1] == "C" and len(t) == 4):
            continue
        v = cap_value(t[3], where)
        if v == 0.0:
            continue
        sa, sb = supply(t[1]), supply(t[2])
        if sa and sb:
            caps[tuple(sorted((sa, sb)))] += v
        elif sa or sb:
            sig, sup = (t[2], sa) if sa else (t[1], sb)
            ms = members(sig)
            for m, w in zip(ms, share(ms)):
                caps[tuple(sorted((m, sup)))] += v * w
        else:
            caps[tuple(sorted((centre(members(t[1])), centre(members(t[2])))))] += v
    out = [f"C{k} {a} {b} {v * 1e15:.6g}f"
           for k, ((a, b), v) in enumerate(sorted((k, v) for k, v in caps.items() if k[0] != k[1]))]
    end = max(i for i, ln in enumerate(body) if ln.startswith(".ends"))
    return body[:end] + out + body[end:]


def cap_totals(lines, map_name=lambda n: n) -> dict:
    """{(net, net): F} summed over a netlist's capacitors, nodes mapped to
    their nets (for the check that merge_rc keeps every total)."""
    tot = defaultdict(float)
    for ln in lines:
        t = ln.split()
        if ln[:1] == "C" and len(t) == 4:
            a, b = sorted((map_name(t[1]), map_name(t[2])))
            tot[(a, b)] += cap_value(t[3], "")
    return dict(tot)


def resistor_count(lines) -> int:
    return sum(1 for ln in lines if ln[:1] == "R" and len(ln.split()) >= 4)


def require_resistors(cell: str, lines, where) -> None:
    """Gate: a cell with devices (poly gates, li1 routing) yields resistors
    in its R+C netlist; none means extresist did not run (e.g. the top cell
    not selected in batch mode) and the netlist is C only."""
    if C.CELLS[cell]["devices"] and resistor_count(lines) == 0:
        raise ExtractError(f"{cell}: the R+C netlist {where} has no resistor: extresist did not run "
                           f"(top cell not selected?); a C-only netlist is not the R+C extraction")


def parse(path: Path, full: str):
    """(ports, devices, text of the subckt body) of an extracted netlist."""
    ports, devs = None, []
    for ln in logical_lines(path.read_text()):
        if ln.startswith(f".subckt {full}"):
            ports = ln.split()[2:]
        m = DEV_RE.match(ln)
        if m:
            kv = dict(re.findall(r"(\w+)=(\S+)", m.group(7)))
            devs.append(LDev(m.group(1), m.group(2), m.group(3), m.group(4), m.group(5),
                             m.group(6), float(kv["w"]), float(kv["l"]), ln))
    if ports is None:
        raise ExtractError(f"{path}: no .subckt {full}")
    return ports, devs


def map_nets(cell: str, ports, devs):
    """Schematic net -> layout net, by propagating from the pins through
    devices of the same model and size.  Returns (netmap, devmap) where
    devmap maps each schematic device to the layout devices (fingers) that
    realise it."""
    sch = C.CELLS[cell]["devices"]
    nm = {p: p for p in ports}
    nm.update({s: s for s in ("VGND", "VPWR", "VPB", "VNB") if s in ports})
    lay = [(ld, base_net(ld.d), base_net(ld.g), base_net(ld.s), base_net(ld.b)) for ld in devs]

    def cands(sd):
        name, model, d, g, s, b, w, l = sd
        out = []
        for ld, ld_d, ld_g, ld_s, ld_b in lay:
            if ld.short != model or abs(ld.l - l) > 1e-3:
                continue
            if g in nm and nm[g] != ld_g:
                continue
            if b in nm and nm[b] != ld_b:
                continue
            ok = False
            for x, y in ((ld_d, ld_s), (ld_s, ld_d)):
                if (d not in nm or nm[d] == x) and (s not in nm or nm[s] == y):
                    ok = True
            if ok:
                out.append((ld, ld_d, ld_g, ld_s, ld_b))
        return out

    changed = True
    while changed:
        changed = False
        for sd in sch:
            _, _, d, g, s, b, _, _ = sd
            cs = cands(sd)
            if not cs:
                continue
            # nets every candidate agrees on
            for net, pick in ((g, lambda c: {c[2]}), (b, lambda c: {c[4]})):
                if net not in nm:
                    vals = set.union(*(pick(c) for c in cs))
                    if len(vals) == 1:
                        nm[net] = vals.pop()
                        changed = True
            for known, unknown in ((d, s), (s, d)):
                if known in nm and unknown not in nm:
                    vals = set()
                    for c in cs:
                        vals |= ({c[3]} if c[1] == nm[known] else set()) | \
                                ({c[1]} if c[3] == nm[known] else set())
                    if len(vals) == 1:
                        nm[unknown] = vals.pop()
                        changed = True
    devmap = {}
    for sd in sch:
        cs = [c[0].name for c in cands(sd)
              if all(n in nm for n in (sd[2], sd[3], sd[4], sd[5]))]
        devmap[sd[0]] = cs
    return nm, devmap


def probe_node(net: str, netmap, devs):
    """A node of the extracted netlist on the layout net of `net` (a device
    terminal, so that it exists inside the subcircuit)."""
    ln = netmap[net]
    for ld in devs:
        for t in (ld.d, ld.s, ld.g, ld.b):
            if base_net(t) == ln:
                return t
    return ln


def canonical(lines):
    """Magic writes the parasitic C and R elements in a hash order that
    changes from run to run, and ngspice's rounding depends on the order in
    which elements are loaded: the Liberty would differ in its last digits
    between two runs of the same layout.  Sort the C and R elements (by
    nodes and value) and renumber them, in the places they occupied."""
    for kind in ("C", "R"):
        idx = [i for i, ln in enumerate(lines)
               if ln[:1] == kind and len(ln.split()) == 4]
        body = sorted(" ".join(lines[i].split()[1:]) for i in idx)
        for k, (i, b) in enumerate(zip(idx, body)):
            lines[i] = f"{kind}{k} {b}"
    return lines


def missing_pins(cell: str, ports) -> list:
    """Gate: the schematic pins of a cell with devices that its extracted
    netlist lacks (none may be); a cell with no devices (tap, fill) needs none."""
    if not C.CELLS[cell]["devices"]:
        return []
    return [p for p in C.CELLS[cell]["pins"] if p not in ports]


def require_pins(cell: str, ports, where) -> None:
    """Raise ExtractError (naming the netlist `where`) when the extracted
    netlist lacks a schematic pin (`missing_pins`)."""
    need = missing_pins(cell, ports)
    if need:
        raise ExtractError(f"{cell}: extracted netlist {where} lacks pin(s) {need} (labels?)")


def rc_netlist(full: str, mag: Path, wd: Path, require, error=ExtractError) -> list:
    """The simulated R+C netlist of the layout `mag` (top cell `full`) as
    canonical lines: wd emptied, the .mag copied into it (Magic reads it by a
    relative name: a repeatable run, and not a kit cell of the same name on
    the rc file's search path), one Magic session (rc_script), the resistor
    gate `require(rc_lines, where)`, then merge_rc.  A session that wrote no
    netlist raises `error`."""
    wd.mkdir(parents=True, exist_ok=True)
    for f in wd.glob("*"):
        if f.is_file():
            f.unlink()
    shutil.copy2(mag, wd / mag.name)
    out = magic.run(rc_script(full), wd, "extract_rc", repeatable=True)
    raw_c, raw_rc, resext = (wd / f"{full}_c.raw.spice", wd / f"{full}_rc.raw.spice",
                             wd / f"{full}.res.ext")
    for f in (raw_c, raw_rc):
        if not f.exists():
            raise error(f"{full}: extraction wrote no {f.name}\n{out[-1500:]}")
    rc_lines = logical_lines(raw_rc.read_text())
    require(rc_lines, raw_rc)
    return canonical(merge_rc(logical_lines(raw_c.read_text()), rc_lines,
                              rnodes(resext.read_text()) if resext.exists() else {}, raw_c))


def extract(row, cell: str, magdir: Path | None = None, outdir: Path | None = None,
            force=False) -> dict:
    """Extract `cell` of `row` (from magdir, default the row's) into outdir
    (default build/<row>/char/ext/<cell>).  Returns the nets.json record."""
    full = row.full(cell)
    magdir = Path(magdir or row.magdir).resolve()
    wd = Path(outdir or row.build / "ext" / cell).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    rec_p = wd / "nets.json"
    mag = magdir / f"{full}.mag"
    if not mag.exists():
        raise ExtractError(f"{cell}: no layout {mag}")
    if rec_p.exists() and not force:
        rec = json.loads(rec_p.read_text())
        if rec.get("mag_mtime") == mag.stat().st_mtime and rec.get("magdir") == str(magdir):
            return rec
    lines = rc_netlist(full, mag, wd, lambda rc_lines, where: require_resistors(cell, rc_lines, where))
    rc = wd / f"{full}_rc.spice"
    rc.write_text("\n".join(lines) + "\n")
    ports, devs = parse(rc, full)
    require_pins(cell, ports, rc)
    netmap, devmap = map_nets(cell, ports, devs)
    inner = sorted({n for d in C.CELLS[cell]["devices"] for n in (d[2], d[3], d[4], d[5])}
                   - set(ports))
    # internal nets the device match cannot place (a layout that does not
    # match its schematic, e.g. a damaged copy) get no probe; the benches
    # that need them report it, the function bench does not need them
    miss = [n for n in inner if n not in netmap]
    inner = [n for n in inner if n in netmap]
    probes = {n: probe_node(n, netmap, devs) for n in inner}
    # subckt with probe ports appended
    ch = wd / f"{full}.ch.spice"
    txt = rc.read_text()
    head = f".subckt {full} " + " ".join(ports)
    if head not in txt:
        raise ExtractError(f"{rc}: unexpected .subckt line")
    txt = txt.replace(head, head + " " + " ".join(probes[n] for n in inner), 1)
    ch.write_text(txt)
    rec = {"cell": cell, "full": full, "ports": ports + [f"P_{n}" for n in inner],
           "probes": inner, "probe_nodes": probes, "unmapped": miss, "netmap": netmap, "devmap": devmap,
           "devices": {d.name: [d.d, d.g, d.s, d.b, d.short, d.w, d.l] for d in devs},
           "netlist": str(ch), "magdir": str(magdir), "mag_mtime": mag.stat().st_mtime}
    rec_p.write_text(json.dumps(rec, indent=1, sort_keys=True))
    return rec


def variant(rec: dict, name: str, detach: dict, outdir: Path, ammeter: dict | None = None) -> dict:
    """A copy of the extracted cell whose listed schematic devices have their
    gate moved off its net onto a new port (for the clock-cost split).
    detach: {new_port_name: [schematic device names]}."""
    full = rec["full"]
    txt = Path(rec["netlist"]).read_text()
    lines = txt.splitlines()
    ports = list(rec["ports"])
    extra = []
    for port, sdevs in detach.items():
        lnames = {ln for sd in sdevs for ln in rec["devmap"].get(sd, [])}
        if not lnames:
            raise ExtractError(f"{rec['cell']}: no layout device for {sdevs}")
        node = f"{port}_int"
        for i, ln in enumerate(lines):
            m = DEV_RE.match(ln)
            if m and m.group(1) in lnames:
                p = ln.split()
                p[2] = node
                lines[i] = " ".join(p)
        extra.append(node)
        ports.append(port)
    # ammeter: {label: (schematic device, terminal index 0=d 1=g 2=s 3=b)}:
    # a 0 V source in series with that terminal, i(v.x<inst>.vam_<label>)
    # is the current into the device terminal
    for label, (sd, term) in (ammeter or {}).items():
        lnames = set(rec["devmap"].get(sd, []))
        if not lnames:
            raise ExtractError(f"{rec['cell']}: no layout device for {sd}")
        for i, ln in enumerate(lines):
            m = DEV_RE.match(ln)
            if m and m.group(1) in lnames:
                p = ln.split()
                old = p[1 + term]
                p[1 + term] = f"am_{label}"
                lines[i] = " ".join(p)
        end = max(i for i, ln in enumerate(lines) if ln.startswith(".ends"))
        lines.insert(end, f"Vam_{label} {old} am_{label} 0")
    new = f"{full}__{name}"
    for i, ln in enumerate(lines):
        if ln.startswith(f".subckt {full} "):
            lines[i] = ln.replace(f".subckt {full} ", f".subckt {new} ", 1) + " " + " ".join(extra)
        elif ln.startswith(".ends"):
            lines[i] = ".ends"
    outdir.mkdir(parents=True, exist_ok=True)
    p = outdir / f"{new}.spice"
    p.write_text("\n".join(lines) + "\n")
    r = dict(rec, full=new, ports=ports, netlist=str(p))
    return r
