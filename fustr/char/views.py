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
        vdd = R["_meta"]["vdd"]
        res = {}
        for cell in cells:
            r = R.get(cell, {})
            kind = ci.kind(cell)
            if kind in ("tie", "decap", "passive"):
                res[cell] = dc_verdict(cell, r.get("dc", {}), vdd)
                continue
            samples = r.get("function", {}).get("samples")
            if not samples:
                res[cell] = {"ok": False, "mismatches": ["no samples (bench failed)"], "n": 0}
                continue
            res[cell] = compare(row, cell, samples, wd)
        out[k] = res
    return out


def compare(row, cell, samples, wd):
    full = row.full(cell)
    wd.mkdir(parents=True, exist_ok=True)
    mp = wd / f"{full}.v"
    mp.write_text(verilog.model(cell, full))
    ref = verilog.run_icarus(cell, full, mp, ci.sequence(cell), wd)
    mism = []
    for key, s in sorted(samples.items(), key=lambda kv: (int(kv[0][:-1]), kv[0][-1])):
        j, ph = int(key[:-1]), key[-1]
        exp = ref.get((j, ph))
        if exp is None:
            mism.append(f"{key}: no Icarus sample")
            continue
        for o, v in s.items():
            if v != exp.get(o):
                mism.append(f"cycle {j} {ph} {o}: spice {v} icarus {exp.get(o)}")
    return {"ok": not mism and bool(samples), "mismatches": mism[:20], "n": len(samples)}


def dc_verdict(cell, dc, vdd):
    cfg = bench()
    kind = ci.kind(cell)
    if not dc:
        return {"ok": False, "mismatches": ["no DC result"], "n": 0}
    if kind == "tie":
        lvl = dc["out_level"] / vdd
        ok = lvl > 0.9 if cell == "tiehi" else lvl < 0.1
        return {"ok": ok, "n": 1, "test": "output level under load",
                "mismatches": [] if ok else [f"level {lvl:.3f} x VDD"]}
    if kind == "decap":
        ok = dc["capacitance"] > 0
        return {"ok": ok, "n": 1, "test": "capacitance and leakage",
                "mismatches": [] if ok else ["no capacitance"]}
    ok = abs(dc["current"]) < cfg["passive_max_current"]
    return {"ok": ok, "n": 1, "test": "VPWR-VGND DC current",
            "mismatches": [] if ok else [f"current {dc['current']:.3e} A"]}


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
        paths[(a["related"], a["pin"])] = (r, f)
    setup, hold = {}, {}
    for p, c in lr.get("constraints", {}).items():
        s = [c[k]["value"] for k in ("setup_rise", "setup_fall") if k in c and c[k]["value"] is not None]
        h = [c[k]["value"] for k in ("hold_rise", "hold_fall") if k in c and c[k]["value"] is not None]
        if s:
            setup[p] = max(s)
        if h:
            hold[p] = max(h)
    return {"paths": paths, "setup": setup, "hold": hold}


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


def sta_check(row, cells, libs):
    wd = row.build / "sta"
    wd.mkdir(parents=True, exist_ok=True)
    net, pin_, pout = sta_netlist(row, cells)
    (wd / "top.v").write_text(net)
    results = {"ok": True, "libs": {}}
    outs = [(c, p) for c in cells for p in ci.outputs(c) if ci.kind(c) != "tie"]
    for lib in libs:
        s = [f"read_liberty {lib}", f"read_verilog {wd / 'top.v'}", "link_design fustr_sta_top",
             "create_clock -name clk -period 4 [get_ports clk]",
             "set_input_delay 0.5 -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
             "set_output_delay 0.5 -clock clk [all_outputs]",
             "set_input_transition 0.08 [all_inputs]", "set_load 0.005 [all_outputs]"]
        for c, p in outs:
            s.append(f'puts "FUSTR_PATH u_{c}/{p}"')
            s.append(f"report_checks -path_delay max -through [get_pins u_{c}/{p}] -format end")
        s.append("report_check_types -max_delay -min_delay")
        s.append('puts "FUSTR_STA_DONE"')
        tcl = wd / f"{Path(lib).stem}.tcl"
        tcl.write_text("\n".join(s) + "\n")
        p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                           timeout=600, cwd=wd)
        log = p.stdout + p.stderr
        (wd / f"{Path(lib).stem}.log").write_text(log)
        errs = [ln for ln in log.splitlines() if re.search(r"\b(Error|error)\b", ln)]
        warns = [ln for ln in log.splitlines() if re.search(r"\bWarning\b", ln)]
        nopath = []
        chunks = log.split("FUSTR_PATH ")[1:]
        for ch in chunks:
            name = ch.split()[0]
            if "No paths found" in ch or "slack" not in ch.lower():
                nopath.append(name)
        ok = (p.returncode == 0 and not errs and not warns and "FUSTR_STA_DONE" in log and not nopath
              and len(chunks) == len(outs))
        results["libs"][Path(lib).name] = {"ok": ok, "errors": errs[:10], "warnings": warns[:10],
                                           "unpathed_outputs": nopath, "outputs_timed": len(chunks) - len(nopath)}
        results["ok"] &= ok
    return results
