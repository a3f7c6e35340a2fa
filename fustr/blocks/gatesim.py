"""or64 (and or64_hs): the routed block's gate-level netlist simulated in Icarus
with our Verilog models (and the kit's for kit cells) against ngspice on the
block's Magic extraction (devices + parasitic capacitance) at tt, on the same
vectors.

Vectors (one per clock cycle, fixed, no randomness at run time): all inputs
low, walking ones at the ends and the middle of every 16-input group, all
inputs high, and four sparse patterns of a fixed list.  Each cycle: CLK low
(precharge) for half a period, inputs change 0.2 ns after the CLK fall,
CLK high (evaluate); X is sampled 0.1 ns before the end of the evaluate
phase, in both simulators.  The check: for every cycle, Icarus's X, the
extracted netlist's X (above VDD/2 = 1) and |A agree.

    python3 -m fustr.blocks.gatesim --block or64 [--build build/blocks]
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from .. import magic
from ..char.row import bench, pdk
from ..char.extract import logical_lines
from ..char.spice import Deck
from ..layout import ROOT

N_IN = 64
PERIOD_NS = 4.0
T_IN_NS = 0.2            # inputs change this long after the CLK fall
T_SAMPLE_NS = 0.1        # X sampled this long before the end of the evaluate phase
SLEW_NS = 0.05           # input and clock ramps (0-100 %)
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VDD": "vdd", "VGND": "0", "VNB": "0", "VSS": "0"}
KIT_VERILOG = pdk("sky130A/libs.ref/sky130_fd_sc_hd/verilog")


class GateSimError(RuntimeError):
    pass


def vectors() -> list[int]:
    v = [0]
    for g in range(4):
        for k in (0, 7, 15):
            v.append(1 << (16 * g + k))
    v.append((1 << N_IN) - 1)
    v += [0x8000_0000_0000_0001, 0x0000_0100_0010_0000, 0x0001_0000_0000_8000, 0x4000_0000_0000_0000]
    v.append(0)
    return v


# ---------------------------------------------------------------- extraction
def extract_c(gds: Path, top: str, wd: Path) -> Path:
    """Magic extraction of the routed GDS with parasitic capacitance."""
    wd.mkdir(parents=True, exist_ok=True)
    sp = wd / f"{top}.c.spice"
    sp.unlink(missing_ok=True)
    for f in wd.glob("*.ext"):
        f.unlink()
    out = magic.run("\n".join([f"gds read {gds}", f"load {top}", "extract path .", "extract all",
                               "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {sp}"]),
                    wd, "gatesim_extract", timeout=3600)
    if not sp.exists():
        raise GateSimError(f"{top}: extraction wrote no netlist\n{out[-1500:]}")
    return prune(sp, top)


def prune(sp: Path, top: str) -> Path:
    """The top circuit without capacitors of value 0 and without those on
    nodes that reach no device or port (the floating shapes inside fill
    cells: thousands of capacitor-only nodes that only slow ngspice down).
    Writes <top>.sim.spice; the extraction itself is kept as written."""
    lines = logical_lines(sp.read_text())
    start = next((i for i, ln in enumerate(lines) if ln.startswith(f".subckt {top} ")), None)
    if start is None:
        raise GateSimError(f"{sp}: no .subckt {top}")
    live = set(lines[start].split()[2:])
    for ln in lines[start + 1:]:
        if ln[:1] in ("X", "x", "R", "r", "D", "d", "M", "m"):
            live.update(ln.split()[1:-1])
    out, dropped = [], 0
    for i, ln in enumerate(lines):
        p = ln.split()
        if i > start and p and p[0][:1] in ("C", "c") and len(p) >= 4:
            v = p[3].lower().rstrip("f")
            try:
                zero = float(v) == 0.0
            except ValueError:
                zero = False
            if zero or p[1] not in live or p[2] not in live:
                dropped += 1
                continue
        out.append(ln)
    sim = sp.with_name(f"{top}.sim.spice")
    sim.write_text("\n".join(out) + "\n")
    return sim


def subckt_ports(sp: Path, top: str) -> list[str]:
    for ln in logical_lines(sp.read_text()):
        if ln.startswith(f".subckt {top} "):
            return ln.split()[2:]
    raise GateSimError(f"{sp}: no .subckt {top}")


def node_of(port: str) -> str:
    """Testbench node for a block port: A[5] -> a5, CLK -> clk, X -> x,
    supplies -> vdd / 0."""
    if port in SUPPLY:
        return SUPPLY[port]
    m = re.fullmatch(r"A\[(\d+)\]", port)
    if m:
        return f"a{m.group(1)}"
    if port in ("CLK", "X"):
        return port.lower()
    raise GateSimError(f"unexpected block port {port}")


# ---------------------------------------------------------------- ngspice
def missing_ports(ports) -> list[str]:
    """The block ports (A[0..63], CLK, X) the extracted subcircuit lacks."""
    need = {f"A[{i}]" for i in range(N_IN)} | {"CLK", "X"}
    return sorted(need - set(ports))


def spice(sp: Path, top: str, vecs: list[int], wd: Path, corner="tt") -> list[float]:
    ports = subckt_ports(sp, top)
    miss = missing_ports(ports)
    if miss:
        raise GateSimError(f"{sp}: block ports missing from the extraction: {miss[:8]}")
    d = Deck(corner, f"{top} extracted vs Icarus")
    vdd = d.vdd
    d.include(sp)
    d.dc("dd", "vdd", vdd)
    d.add(f"Xdut {' '.join(node_of(p) for p in ports)} {top}")
    T, s = PERIOD_NS * 1e-9, SLEW_NS * 1e-9
    n = len(vecs)
    clk = [(0.0, 0.0)]
    for k in range(n):
        t = k * T + T / 2
        clk += [(t, 0.0), (t + s, vdd), (t + T / 2, vdd), (t + T / 2 + s, 0.0)]
    d.pwl("clk", "clk", clk)
    for i in range(N_IN):
        pts, prev = [(0.0, 0.0)], 0
        for k, v in enumerate(vecs):
            b = (v >> i) & 1
            t = k * T + T_IN_NS * 1e-9 + (s if k else 0)
            if b != prev:
                pts += [(t, prev * vdd), (t + s, b * vdd)]
                prev = b
        d.pwl(f"a{i}", f"a{i}", pts)
    d.cap("x", 5e-15)
    d.save("v(x)", "v(clk)")
    w = d.run(wd, "gatesim", [("tran", f"tran 10p {n * T:.4g} 0 20p")])["tran"]
    return [w.at("v(x)", (k + 1) * T - T_SAMPLE_NS * 1e-9) for k in range(n)], vdd


# ---------------------------------------------------------------- Icarus
def icarus(netlist_v: Path, top: str, views_v: list[Path], vecs: list[int], wd: Path) -> list[str]:
    wd.mkdir(parents=True, exist_ok=True)
    tb = wd / "tb.v"
    L = ["`timescale 1ns / 1ps", "module tb;", f"  reg [{N_IN - 1}:0] A = 0;", "  reg CLK;",
         "  wire X;", f"  {top} dut (.A(A), .CLK(CLK), .X(X));", "  initial begin",
         "    CLK = 0;      // from x: the first precharge (the extracted circuit starts there too)"]
    for k, v in enumerate(vecs):
        t0 = k * PERIOD_NS
        L += [f"    #({t0 + T_IN_NS} - $realtime) A = {N_IN}'h{v:016x};",
              f"    #({t0 + PERIOD_NS / 2} - $realtime) CLK = 1;",
              f"    #({t0 + PERIOD_NS - T_SAMPLE_NS} - $realtime) $display(\"CYCLE {k} X=%b\", X);",
              f"    #({t0 + PERIOD_NS} - $realtime) CLK = 0;"]
    L += ["    $finish;", "  end", "endmodule", ""]
    tb.write_text("\n".join(L))
    exe = wd / "tb.vvp"
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(exe), "-s", "tb",
           str(tb), str(netlist_v)] + [str(p) for p in views_v]
    if any("sky130_fd_sc_hd__" in ln for ln in netlist_v.read_text().splitlines() if not ln.lstrip().startswith("//")):
        cmd += [str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=wd)
    compiled(p.returncode, p.stdout + p.stderr)
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=wd)
    return samples(len(vecs), p.returncode, p.stdout, p.stderr)


def compiled(returncode: int, out: str) -> None:
    """iverilog's exit status: non-zero raises GateSimError with its output."""
    if returncode != 0:
        raise GateSimError(f"iverilog failed (exit status {returncode}):\n{out[-3000:]}")


def samples(n: int, returncode: int, stdout: str, stderr: str = "") -> list[str]:
    """X of each of the n cycles from vvp's output (`CYCLE k X=v` lines).  vvp
    exiting non-zero, a cycle missing or printed twice, or a line for a cycle
    that does not exist raises GateSimError."""
    lines = re.findall(r"CYCLE (\d+) X=(\S)", stdout)
    got = dict(lines)
    if returncode != 0:
        raise GateSimError(f"vvp exited with status {returncode}\n{stdout[-1500:]}{stderr[-800:]}")
    if len(lines) != n or sorted(got) != sorted(str(k) for k in range(n)):
        raise GateSimError(f"vvp printed {len(lines)} cycle lines for {n} cycles\n{stdout[-1500:]}{stderr[-800:]}")
    return [got[str(k)] for k in range(n)]


# ---------------------------------------------------------------- the check
def verdict(vecs, ivs, xs, vdd) -> list[dict]:
    """Per cycle: Icarus's X, the extracted X (above VDD/2 -> 1) and |A must
    be equal (an x or z from Icarus never agrees)."""
    if not (len(vecs) == len(ivs) == len(xs)):
        raise GateSimError(f"{len(vecs)} vectors, {len(ivs)} Icarus samples, {len(xs)} ngspice samples")
    rows = []
    for k, (v, x, iv) in enumerate(zip(vecs, xs, ivs)):
        ref = "1" if v else "0"
        sx = "1" if x > vdd / 2 else "0"
        rows.append({"cycle": k, "A": f"{v:016x}", "expected": ref, "icarus": iv,
                     "spice_v": round(x, 4), "spice": sx, "ok": sx == iv == ref})
    return rows


def summary(rows) -> dict:
    """The block agrees only when every cycle agrees (and there are cycles)."""
    bad = sum(not r["ok"] for r in rows)
    return {"vectors": len(rows), "mismatches": bad, "ok": bool(rows) and bad == 0}


def compare(top: str, gds: Path, routed_v: Path, views_v: list[Path], wd: Path, log=print) -> dict:
    vecs = vectors()
    sp = extract_c(gds, top, wd / "ext")
    log(f"[{top}] gate-level vs extracted: {len(vecs)} vectors, extraction {sp.name}")
    xs, vdd = spice(sp, top, vecs, wd / "spice")
    ivs = icarus(routed_v, top, views_v, vecs, wd / "icarus")
    rows = verdict(vecs, ivs, xs, vdd)
    res = {**summary(rows), "rows": rows, "corner": "tt", "period_ns": PERIOD_NS}
    bad = res["mismatches"]
    (wd / "gatesim.json").write_text(json.dumps(res, indent=1))
    log(f"[{top}] gate-level (Icarus) vs extracted (ngspice tt): {len(vecs) - bad}/{len(vecs)} cycles agree")
    return res


def main(argv=None):
    from . import orfs
    from .__main__ import row_of, ROWS
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", default="or64")
    ap.add_argument("--build", default=None)
    a = ap.parse_args(argv)
    row = row_of(a.block)
    build = Path(a.build or ROOT / "build" / ("blocks_hs" if row == "hd238" else "blocks")).resolve()
    res = orfs.results(a.block, build)
    views_v = sorted((ROOT / "views" / row / "verilog").glob(f"{ROWS[row]}__*.v"))
    r = compare(a.block, res / "6_final.gds", res / "6_final.v", views_v, build / a.block / "gatesim")
    for row_ in r["rows"]:
        print(f"  cycle {row_['cycle']:2d} A={row_['A']} expected {row_['expected']} icarus {row_['icarus']} "
              f"spice {row_['spice_v']:.3f} V -> {row_['spice']} {'ok' if row_['ok'] else 'MISMATCH'}")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
