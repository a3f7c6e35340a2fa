"""Clock goal of the retargeter: a retargeted clocked cell (dom*, dcvs*) must
not cost more clock than its source cell.

For one layout (.mag) of a clocked cell:
  * Magic extraction with parasitic capacitance (ext2spice lvs, cthresh 0:
    every extracted capacitance, coupling included, is kept);
  * one ngspice transient (sky130 models, corner tt, 25 C, VDD 1.8 V) with
    CLK driven by an ideal source of the stated slew, every data input held
    low (0 V), outputs unloaded, VPWR/VPB at VDD, VGND/VNB at 0;
  * CLK pin capacitance: the charge the CLK source delivers from a rising
    edge to the next falling edge, over VDD (C_rise), and the charge it takes
    back from the falling edge to the next rising edge (C_fall);
  * clock energy per cycle: the energy a CMOS clock driver at VDD spends on
    the pin (VDD times the charge of the rising edge: an ideal source gets
    most of it back on the falling edge, a driver does not) plus the energy
    drawn from the cell supply (VDD * integral of i(VPWR)) over the cycle.
The third cycle is measured (two cycles of warm-up from the DC point).

`compare(src, dst)` is the check: it lists every figure of the target that
exceeds the source's.

    python3 -m fustr.retarget.clock --src-mag build/hd272/mag --dst-mag build/hd238/mag \\
        --work build/hd238/clock dom_or4_1 ...
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import circuits as C
from .. import magic

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

# bench conditions (stated in the report)
CORNER = "tt"
TEMP = 25.0
VDD = 1.8
PERIOD = 4.0e-9            # 50 % duty; CLK low (precharge) first half, high (evaluate) second
SLEW = 80.0e-12            # CLK 20-80 % transition time (linear ramp of SLEW / 0.6, 0-100 %)
CYCLES = 3                 # the last one is measured
FIGURES = ("c_rise", "c_fall", "e_cycle")     # compared target vs source

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class ClockError(RuntimeError):
    pass


def clocked(cell: str) -> bool:
    return bool(C.CELLS[cell].get("clock"))


def extract(mag: Path, wd: Path) -> Path:
    """C extraction of one .mag (its directory on the search path) -> SPICE."""
    mag = Path(mag).resolve()
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    full = mag.stem
    out = wd / f"{full}_c.spice"
    if out.exists():
        out.unlink()
    script = "\n".join([f"addpath {mag.parent}", f"load {full}", "extract path .", "extract all",
                        "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {out}"])
    log = magic.run(script, wd, "extract_c")
    if not out.exists():
        raise ClockError(f"{mag}: Magic C extraction wrote no netlist\n{log[-1500:]}")
    return out


def subckt_ports(netlist: Path, full: str):
    txt = netlist.read_text()
    lines, cur = [], None
    for ln in txt.splitlines():
        if ln.startswith("+") and cur is not None:
            cur += " " + ln[1:].strip()
            continue
        if cur is not None:
            lines.append(cur)
        cur = ln
    if cur is not None:
        lines.append(cur)
    for ln in lines:
        p = ln.split()
        if len(p) >= 2 and p[0].lower() == ".subckt" and p[1] == full:
            return p[2:]
    raise ClockError(f"{netlist}: no .subckt {full}")


def clk_wave(period=PERIOD, slew=SLEW, cycles=CYCLES, vdd=VDD):
    """PWL points of the CLK source: low for the first half of each cycle,
    high for the second; edges are linear ramps of slew/0.6 (0-100 %) that
    start at T/2 and T."""
    tr = slew / 0.6
    pts = [(0.0, 0.0)]
    for k in range(cycles):
        t0 = k * period
        pts += [(t0 + period / 2, 0.0), (t0 + period / 2 + tr, vdd),
                (t0 + period, vdd), (t0 + period + tr, 0.0)]
    return pts


def deck(netlist: Path, full: str, ports, inputs=(), clk="CLK", period=PERIOD, slew=SLEW,
         cycles=CYCLES, vdd=VDD, models=MODELS, corner=CORNER, temp=TEMP) -> str:
    """The bench deck: the subckt with CLK on the ideal source, `inputs` and
    the ground-side supplies at 0, the supply pins on vdd; other ports open.
    Prints the measurements as `name = value` lines."""
    conn = []
    for p in ports:
        if p == clk:
            conn.append("clk")
        elif p in SUPPLY:
            conn.append(SUPPLY[p])
        elif p in inputs:
            conn.append("0")
        else:
            conn.append(f"open_{p}")
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in clk_wave(period, slew, cycles, vdd))
    k = cycles - 1
    t0, t1 = k * period, (k + 1) * period           # the measured cycle
    tr_on, tf_on = t0 + period / 2, t1              # its rising and falling CLK edges
    L = [f"* clock bench: {full}",
         f'.lib "{models}" {corner}',
         f".include {netlist}",
         f".temp {temp}",
         f"Vdd vdd 0 {vdd}",
         f"Vclk clk 0 PWL({pwl})",
         f"X1 {' '.join(conn)} {full}",
         ".options savecurrents=0",
         ".control",
         "set noaskquit",
         f"tran 1p {(cycles * period + period / 2):.6g} 0 10p",
         # charge the CLK source delivers from the rising edge to the falling
         # edge, and takes back from the falling edge to the next rising edge
         f"meas tran q_rise integ i(vclk) from={tr_on:.6g} to={tf_on:.6g}",
         f"meas tran q_fall integ i(vclk) from={tf_on:.6g} to={tf_on + period / 2:.6g}",
         "let pclk = -v(clk) * i(vclk)",
         f"let pdd = -{vdd} * i(vdd)",
         f"meas tran e_clk integ pclk from={t0:.6g} to={t1:.6g}",
         f"meas tran e_dd integ pdd from={t0:.6g} to={t1:.6g}",
         "echo RESULT q_rise $&q_rise",
         "echo RESULT q_fall $&q_fall",
         "echo RESULT e_clk $&e_clk",
         "echo RESULT e_dd $&e_dd",
         "quit",
         ".endc",
         ".end"]
    return "\n".join(L) + "\n"


def simulate(deck_text: str, wd: Path, tag: str, timeout=600) -> dict:
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    f = wd / f"{tag}.cir"
    f.write_text(deck_text)
    p = subprocess.run(["ngspice", "-b", str(f)], cwd=wd, capture_output=True, text=True, timeout=timeout)
    out = p.stdout + p.stderr
    (wd / f"{tag}.log").write_text(out)
    if p.returncode != 0:
        raise ClockError(f"{f}: ngspice exited {p.returncode}\n{out[-1500:]}")
    errs = [ln.strip() for ln in out.splitlines() if re.match(r"\s*error\b", ln, re.I)]
    if errs:
        raise ClockError(f"{f}: ngspice reported errors: {'; '.join(errs[:3])}")
    res = {}
    for m in re.finditer(r"^RESULT (\w+) (\S+)", out, re.M):
        try:
            res[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    need = ("q_rise", "q_fall", "e_clk", "e_dd")
    if any(k not in res for k in need):
        raise ClockError(f"{f}: ngspice gave no {', '.join(k for k in need if k not in res)}\n{out[-1500:]}")
    return res


def figures(raw: dict, vdd=VDD) -> dict:
    """CLK capacitance (F) and clock energy per cycle (J) from the measures."""
    q = -raw["q_rise"]                               # the source delivers charge: i(vclk) < 0
    return {"c_rise": q / vdd,
            "c_fall": raw["q_fall"] / vdd,
            "e_drive": vdd * q,                      # drawn from VDD by a CMOS clock driver
            "e_dd": raw["e_dd"],                     # the cell's own supply over the cycle
            "e_cycle": vdd * q + raw["e_dd"],
            "e_ideal": raw["e_clk"]}                 # dissipated from the ideal source (info)


def measure(cell: str, mag: Path, wd: Path, tag: str) -> dict:
    """Extract one layout of a clocked cell and run its clock bench."""
    wd = Path(wd)
    net = extract(mag, wd / tag)
    full = Path(mag).stem
    ports = subckt_ports(net, full)
    pins = C.CELLS[cell]["pins"]
    miss = [p for p in ["CLK"] + [p for p in pins if p != "CLK"] if p not in ports]
    if miss:
        raise ClockError(f"{cell} ({mag}): extracted netlist lacks pin(s) {miss}")
    inputs = [p for p in pins if C.pin_direction(cell, p) == "input" and p not in ("CLK", "VBK")]
    r = figures(simulate(deck(net, full, ports, inputs), wd / tag, "clock"))
    r.update({"cell": cell, "mag": str(mag), "inputs_low": inputs})
    return r


def compare(src: dict, dst: dict, figs=FIGURES) -> list:
    """Figures of the target that exceed the source's: [(figure, src, dst)].
    Empty: the clock goal holds."""
    return [(k, src[k], dst[k]) for k in figs if dst[k] > src[k]]


def goal_failure(r) -> str:
    """Why one clocked cell's clock goal fails ('' when it holds): r is a
    value of `run` ({src, dst, error}); a bench that gave no figures fails,
    and so does any figure of the target above the source's (compare)."""
    if not r or r.get("error") or not r.get("src") or not r.get("dst"):
        return f"BENCH FAILED: {r.get('error') if r else 'not run'}"
    over = compare(r["src"], r["dst"])
    if over:
        return "EXCEEDS " + ", ".join(k for k, *_ in over)
    return ""


def exit_status(res: dict) -> int:
    """The clock command's exit status: 0 when every cell's goal holds."""
    return 0 if all(not goal_failure(r) for r in res.values()) else 1


def _job(args):
    cell, src_mag, dst_mag, wd = args
    try:
        s = measure(cell, src_mag, wd / cell, "src")
        d = measure(cell, dst_mag, wd / cell, "dst")
        return cell, s, d, None
    except Exception as e:        # a bench fault is reported with its cell
        return cell, None, None, str(e).splitlines()[0] if str(e) else repr(e)


def run(cells, src_magdir: Path, dst_magdir: Path, src_prefix: str, dst_prefix: str, wd: Path,
        jobs=None, log=print):
    """Measure source and target of every clocked cell; returns
    {cell: {"src": .., "dst": .., "exceeds": [...], "error": ..}}."""
    args = [(c, Path(src_magdir) / f"{src_prefix}__{c}.mag", Path(dst_magdir) / f"{dst_prefix}__{c}.mag",
             Path(wd)) for c in cells]
    out = {}
    jobs = max(1, min(jobs or os.cpu_count(), len(args) or 1))
    with ProcessPoolExecutor(jobs) as ex:
        for cell, s, d, err in ex.map(_job, args):
            r = {"src": s, "dst": d, "error": err,
                 "exceeds": compare(s, d) if s and d else None}
            out[cell] = r
            if err:
                log(f"[clock] {cell}: BENCH FAILED: {err}")
            else:
                log(f"[clock] {cell}: CLK C rise {s['c_rise'] * 1e15:.3f} -> {d['c_rise'] * 1e15:.3f} fF, "
                    f"fall {s['c_fall'] * 1e15:.3f} -> {d['c_fall'] * 1e15:.3f} fF, energy/cycle "
                    f"{s['e_cycle'] * 1e15:.2f} -> {d['e_cycle'] * 1e15:.2f} fJ"
                    f"{'' if not r['exceeds'] else '  EXCEEDS: ' + ', '.join(k for k, *_ in r['exceeds'])}")
    return out


def markdown(res: dict, row: str, src_row: str, fitted_clocked, unfit_clocked) -> str:
    L = [f"# {row} clock goal (retargeted clocked cells vs their {src_row} sources)", "",
         f"Generated by `make {row}` (fustr.retarget.clock). Goal: the extracted CLK pin capacitance "
         "and the clock energy per cycle of a retargeted clocked cell do not exceed its source cell's.", "",
         "Bench: Magic extraction of each .mag with parasitic capacitance (`ext2spice lvs`, "
         "`ext2spice cthresh 0`), ngspice with `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` "
         f"corner {CORNER}, {TEMP:g} C, VDD {VDD} V. CLK from an ideal source, period {PERIOD * 1e9:g} ns, "
         f"50 % duty (low = precharge first), {SLEW * 1e12:g} ps 20-80 % edges (linear ramps of "
         f"{SLEW / 0.6 * 1e12:.0f} ps 0-100 %); every data input held at 0 V; outputs unloaded. "
         f"Cycle {CYCLES} of {CYCLES} is measured. C rise / C fall: charge delivered by / returned to the "
         "CLK source from one edge to the next, over VDD. Energy per cycle: what a CMOS clock driver at "
         "VDD spends on the pin (VDD x the rising-edge charge) plus the cell's own supply energy "
         "(VDD x integral of i(VPWR)) over the cycle. "
         "Check: every figure of the target <= the source's (no tolerance).", "",
         "| cell | C rise src fF | C rise dst fF | C fall src fF | C fall dst fF | E/cycle src fJ | "
         "E/cycle dst fJ | dst: driver / cell supply fJ | check |",
         "|---|---:|---:|---:|---:|---:|---:|---|---|"]
    bad = []
    for c in fitted_clocked:
        r = res.get(c)
        why = goal_failure(r)
        if why:
            bad.append(c)
        if why.startswith("BENCH FAILED"):
            L.append(f"| {c} | - | - | - | - | - | - | - | {why} |")
            continue
        s, d = r["src"], r["dst"]
        f = lambda x: f"{x * 1e15:.3f}"
        L.append(f"| {c} | {f(s['c_rise'])} | {f(d['c_rise'])} | {f(s['c_fall'])} | {f(d['c_fall'])} | "
                 f"{s['e_cycle'] * 1e15:.2f} | {d['e_cycle'] * 1e15:.2f} | "
                 f"{d['e_drive'] * 1e15:.2f} / {d['e_dd'] * 1e15:.3f} | "
                 f"{why or 'pass'} |")
    L.append("")
    if unfit_clocked:
        L.append(f"Clocked cells that do not fit the {row} row (no target to measure; see "
                 f"{row}_retarget.md): {', '.join(unfit_clocked)}.")
        L.append("")
    n_ok = len(fitted_clocked) - len(bad)
    L.append(f"Clock goal: {n_ok} of {len(fitted_clocked)} fitted clocked cells pass"
             f"{'' if not bad else '; failing: ' + ', '.join(bad)}.")
    L.append("")
    return "\n".join(L), bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--src-mag", required=True)
    ap.add_argument("--dst-mag", required=True)
    ap.add_argument("--src-prefix", default="fustr_hd")
    ap.add_argument("--dst-prefix", default="fustr_hs")
    ap.add_argument("--work", required=True)
    ap.add_argument("-j", type=int, default=os.cpu_count())
    ap.add_argument("--json", default=None)
    a = ap.parse_args(argv)
    cells = a.cells or [c for c in C.CELLS if clocked(c)]
    res = run(cells, Path(a.src_mag), Path(a.dst_mag), a.src_prefix, a.dst_prefix, Path(a.work), a.j)
    if a.json:
        Path(a.json).write_text(json.dumps(res, indent=1))
    return exit_status(res)


if __name__ == "__main__":
    sys.exit(main())
