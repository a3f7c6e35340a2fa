"""Views from the runs: function comparison with Icarus, Liberty per corner,
Verilog per cell (specify from the tt Liberty data), OpenSTA on every
Liberty with a netlist that uses every cell."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import circuits as C
from . import cellinfo as ci
from . import liberty, verilog
from .row import bench


# ---- function -------------------------------------------------------------

def function_compare(row, cells, sessions) -> dict:
    """{corner: {cell: {ok, mismatches, n}}}: extracted-netlist samples against
    the Verilog model in Icarus on the same vectors (logic cells); the stated
    DC / transient tests for cells with no logic."""
    cfg = bench()
    out = {}
    wd = row.build / "icarus"
    for k, R in sessions.items():
        if k not in cfg["liberty_corners"]:
            continue
        vdd = (R.get("_meta") or {}).get("vdd")
        if vdd is None:                  # the corner session did not finish: no verdict is a pass
            out[k] = {c: {"ok": False, "n": 0, "mismatches": [f"corner session {k}: no result (no _meta)"]}
                      for c in cells}
            continue
        res = {}
        for cell in cells:
            r = R.get(cell, {})
            kind = ci.kind(cell)
            if kind in ("tie", "decap", "passive"):
                res[cell] = dc_verdict(cell, r.get("dc", {}), vdd)
                continue
            samples = r.get("function", {}).get("samples")
            if not samples:
                res[cell] = function_verdict(samples, {})
                continue
            res[cell] = compare(row, cell, samples, wd)
        out[k] = res
    return out


def compare(row, cell, samples, wd):
    """Icarus runs the cell's Verilog model on the bench vectors; the verdict
    of `function_verdict` on the extracted-netlist samples against it.  An
    Icarus run that fails (iverilog's exit status, no samples printed, no
    tool) fails the cell's verdict with its message."""
    if not samples:
        return function_verdict(samples, {})
    full = row.full(cell)
    wd.mkdir(parents=True, exist_ok=True)
    mp = wd / f"{full}.v"
    mp.write_text(verilog.model(cell, full))
    try:
        ref = verilog.run_icarus(cell, full, mp, ci.sequence(cell), wd)
    except (RuntimeError, OSError) as e:
        return icarus_failed(samples, e)
    return function_verdict(samples, ref)


def icarus_failed(samples, e) -> dict:
    """The verdict of a cell whose Icarus run failed: not ok, the reason as its mismatch."""
    return {"ok": False, "mismatches": [f"Icarus: {str(e).splitlines()[0] if str(e) else type(e).__name__}"],
            "n": len(samples or {})}


def function_verdict(samples, ref) -> dict:
    """Gate: the extracted netlist's samples {"<cycle><P|E>": {out: '0'|'1'|'x'}}
    against Icarus's {(cycle, phase): {out: value}}.  Passes only with samples
    and not one mismatch; a sample or an output that one side has and the other
    lacks is a mismatch.  {ok, mismatches (first 20), n (samples)}."""
    if not samples:
        return {"ok": False, "mismatches": ["no samples (bench failed)"], "n": 0}
    mism = []
    for key, s in sorted(samples.items(), key=lambda kv: (int(kv[0][:-1]), kv[0][-1])):
        j, ph = int(key[:-1]), key[-1]
        exp = ref.get((j, ph))
        if exp is None:
            mism.append(f"{key}: no Icarus sample")
            continue
        for o in list(s) + [o for o in exp if o not in s]:
            if s.get(o) != exp.get(o):
                mism.append(f"cycle {j} {ph} {o}: spice {s.get(o)} icarus {exp.get(o)}")
    seen = {(int(k[:-1]), k[-1]) for k in samples}
    for j, ph in sorted(set(ref) - seen):
        mism.append(f"{j}{ph}: no spice sample")
    ok = len(mism) == 0
    return {"ok": ok, "mismatches": mism[:20], "n": len(samples)}


def tie_level_ok(cell, level) -> bool:
    """Gate: a tie cell's output level under its load (fraction of VDD): tiehi
    above tie_hi_min_frac, tielo below tie_lo_max_frac (bench.yaml)."""
    cfg = bench()
    if cell == "tiehi":
        return level > cfg["tie_hi_min_frac"]
    if cell == "tielo":
        return level < cfg["tie_lo_max_frac"]
    raise ValueError(f"{cell}: not a tie cell (tiehi, tielo)")


def decap_ok(capacitance) -> bool:
    """Gate: a decap cell shows a capacitance between VPWR and VGND (> 0 F)."""
    return capacitance is not None and capacitance > 0


def passive_ok(current) -> bool:
    """Gate: a cell with no devices (tap, fill) draws a VPWR-VGND DC current
    below passive_max_current (bench.yaml): no short."""
    return current is not None and abs(current) < bench()["passive_max_current"]


def dc_verdict(cell, dc, vdd):
    """The verdict of a cell with no logic (tie, decap, tap/fill) from its DC
    bench result; a missing result fails."""
    kind = ci.kind(cell)
    if not dc:
        return {"ok": False, "mismatches": ["no DC result"], "n": 0}
    if kind == "tie":
        if dc.get("out_level") is None:
            return {"ok": False, "n": 0, "test": "output level under load", "mismatches": ["no output level"]}
        lvl = dc["out_level"] / vdd
        ok = tie_level_ok(cell, lvl)
        return {"ok": ok, "n": 1, "test": "output level under load",
                "mismatches": [] if ok else [f"level {lvl:.3f} x VDD"]}
    if kind == "decap":
        ok = decap_ok(dc.get("capacitance"))
        return {"ok": ok, "n": 1, "test": "capacitance and leakage",
                "mismatches": [] if ok else ["no capacitance"]}
    cur = dc.get("current")
    ok = passive_ok(cur)
    return {"ok": ok, "n": 1, "test": "VPWR-VGND DC current",
            "mismatches": [] if ok else [f"current {cur:.3e} A" if cur is not None else "no current"]}


# ---- Liberty / Verilog ----------------------------------------------------

def lib_name(row, corner):
    return f"{row.prefix}__{bench()['corners'][corner]['liberty']}"


def nominal_index(vals, target):
    return min(range(len(vals)), key=lambda i: abs(vals[i] - target))


def tt_timing(cell, lr):
    """Specify-block values: delays at the bench slew/load, constraints."""
    if not lr or "arcs" not in lr:
        return None
    cfg = bench()
    i = nominal_index(lr["slews"], cfg["input_slew"])
    j = nominal_index(lr["loads"], cfg["load"])
    paths = {}
    for a in lr["arcs"]:
        pts = a["points"]
        m = pts.get((i, j)) or pts.get(str((i, j)))
        r = m["rise"]["delay"]
        f = m["fall"]["delay"] if m.get("fall") else r
        # a conditional arc (DCVS: one per state of the other inputs) keeps its condition
        paths[(a["related"], a["pin"]) + ((a["cond"],) if a.get("cond") else ())] = (r, f)
    # timing checks at the constraint-table point nearest the bench slew (data and CLK)
    checks = []
    cs = lr.get("constraint_slews")
    if cs:
        k = nominal_index(cs, cfg["input_slew"])
        for p, c in sorted(lr.get("constraints", {}).items()):
            for typ in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
                for e in ("rise", "fall"):
                    # an entry without value is left out (the Liberty says so; a row of the unmet list)
                    if e in c.get(typ, {}) and c[typ][e]["values"][k][k] is not None:
                        checks.append((typ, p, e, c[typ][e]["values"][k][k]))
    pulses = {}
    if lr.get("min_pulse") and cs:
        k = nominal_index(cs, cfg["input_slew"])
        pulses = {hl: lr["min_pulse"][hl]["values"][k] for hl in ("high", "low")
                  if lr["min_pulse"][hl]["values"][k] is not None}
    return {"paths": paths, "checks": checks, "pulses": pulses}


def write_all(row, cells, results) -> dict:
    cfg = bench()
    out = {"liberty": {}, "verilog": []}
    libdir = row.views / "lib"
    vdir = row.views / "verilog"
    libdir.mkdir(parents=True, exist_ok=True)
    vdir.mkdir(parents=True, exist_ok=True)
    for k in cfg["liberty_corners"]:
        lr = results["liberty"].get(k, {})
        rows = {c: lr[c] for c in cells if c in lr}
        missing = [c for c in cells if c not in lr]
        name = lib_name(row, k)
        p = libdir / f"{name}.lib"
        p.write_text(liberty.write(name, k, rows, results["areas"], row.full))
        out["liberty"][k] = {"path": str(p), "cells": list(rows), "missing": missing}
    tt = results["liberty"].get("tt", {})
    for c in cells:
        p = vdir / f"{row.full(c)}.v"
        p.write_text(verilog.model(c, row.full(c), tt_timing(c, tt.get(c))))
        out["verilog"].append(str(p))
    ok, msg = verilog.compile_check([Path(x) for x in out["verilog"]])
    out["iverilog"] = {"ok": ok, "messages": msg}
    out["sta"] = sta_check(row, cells, [v["path"] for v in out["liberty"].values()])
    return out


# ---- OpenSTA --------------------------------------------------------------

def sta_netlist(row, cells):
    """One instance of every cell; data inputs from ports, CLK from the
    clock port, outputs to ports; a static chain feeds the first domino."""
    ports_in, ports_out, body = ["clk"], [], []
    for c in cells:
        pins = C.CELLS[c]["pins"]
        conn = []
        for p in pins:
            if p == "CLK":
                conn.append(f".CLK(clk)")
            elif p == "VBK":
                ports_in.append("vbk")
                conn.append(".VBK(vbk)")
            elif C.pin_direction(c, p) == "input":
                n = f"{c}_{p}"
                ports_in.append(n)
                conn.append(f".{p}({n})")
            else:
                n = f"{c}_{p}"
                ports_out.append(n)
                conn.append(f".{p}({n})")
        body.append(f"  {row.full(c)} u_{c} ({', '.join(conn)});")
    ports_in = list(dict.fromkeys(ports_in))
    v = ["module fustr_sta_top (" + ", ".join(ports_in + ports_out) + ");"]
    v += [f"  input {p};" for p in ports_in] + [f"  output {p};" for p in ports_out]
    v += body + ["endmodule", ""]
    return "\n".join(v), ports_in, ports_out


STA_PATH = "FUSTR_PATH"        # printed before the path report of each output
STA_PATHS_END = "FUSTR_PATHS_END"   # printed after the last path report
STA_DONE = "FUSTR_STA_DONE"    # printed last: the script ran to its end


def sta_outputs(cells):
    """The instance pins STA must time: every output of every cell but the ties."""
    return [f"u_{c}/{p}" for c in cells for p in ci.outputs(c) if ci.kind(c) != "tie"]


def sta_script(lib, top_v, outputs) -> str:
    """OpenSTA script: read the Liberty and the netlist, constrain, report the
    worst path through each output (after a STA_PATH line naming it)."""
    s = [f"read_liberty {lib}", f"read_verilog {top_v}", "link_design fustr_sta_top",
         "create_clock -name clk -period 4 [get_ports clk]",
         "set_input_delay 0.5 -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
         "set_output_delay 0.5 -clock clk [all_outputs]",
         "set_input_transition 0.08 [all_inputs]", "set_load 0.005 [all_outputs]"]
    for o in outputs:
        s.append(f'puts "{STA_PATH} {o}"')
        s.append(f"report_checks -path_delay max -through [get_pins {o}] -format end")
    s.append(f'puts "{STA_PATHS_END}"')
    s.append("report_check_types -max_delay -min_delay")
    s.append(f'puts "{STA_DONE}"')
    return "\n".join(s) + "\n"


def sta_verdict(log: str, returncode: int, outputs) -> dict:
    """Gate: OpenSTA's run of `sta_script` passes only with return code 0, no
    error and no warning line, the closing marker printed, and every expected
    output (each once, no other) reported with a path (a slack) before the
    end-of-paths marker (the summary after it has slacks of its own)."""
    lines = log.splitlines()
    errs = [ln for ln in lines if re.search(r"\b(Error|error)\b", ln)]
    warns = [ln for ln in lines if re.search(r"\bWarning\b", ln)]
    done = STA_DONE in (ln.strip() for ln in lines)
    paths = log.split(STA_PATHS_END, 1)[0]
    chunks = paths.split(STA_PATH + " ")[1:]
    names, nopath = [], []
    for ch in chunks:
        name = (ch.split() or [""])[0]
        names.append(name)
        if "No paths found" in ch or "slack" not in ch.lower():
            nopath.append(name)
    missing = [o for o in outputs if o not in names]
    ok = (returncode == 0
          and len(errs) == 0
          and len(warns) == 0
          and done
          and len(nopath) == 0
          and sorted(names) == sorted(outputs))
    return {"ok": ok, "errors": errs[:10], "warnings": warns[:10], "unpathed_outputs": nopath,
            "missing_outputs": missing, "outputs_timed": len(chunks) - len(nopath), "done": done,
            "returncode": returncode}


def run_sta(tcl: Path, wd: Path, timeout=600) -> tuple[str, int]:
    """(output, exit status) of `sta -no_init -exit tcl` in wd; OpenSTA missing
    from PATH gives status 127, a run past its timeout status 124, each with a
    line saying so (sta_verdict fails both)."""
    try:
        p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                           timeout=timeout, cwd=wd)
    except FileNotFoundError:
        return "Error: sta (OpenSTA) not found on PATH\n", 127
    except subprocess.TimeoutExpired:
        return f"Error: sta (OpenSTA) stopped after {timeout} s\n", 124
    return p.stdout + p.stderr, p.returncode


def sta_check(row, cells, libs):
    """OpenSTA on every Liberty file (`sta_verdict` each); passes only when
    there is at least one file and every one passes."""
    wd = row.build / "sta"
    wd.mkdir(parents=True, exist_ok=True)
    net, pin_, pout = sta_netlist(row, cells)
    (wd / "top.v").write_text(net)
    results = {"libs": {}}
    outs = sta_outputs(cells)
    for lib in libs:
        tcl = wd / f"{Path(lib).stem}.tcl"
        tcl.write_text(sta_script(lib, wd / "top.v", outs))
        log, rc = run_sta(tcl, wd)
        (wd / f"{Path(lib).stem}.log").write_text(log)
        results["libs"][Path(lib).name] = sta_verdict(log, rc, outs)
    results["ok"] = bool(results["libs"]) and all(v["ok"] for v in results["libs"].values())
    return results
