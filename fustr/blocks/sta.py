"""OpenSTA on a routed block (netlist, SPEF of the flow, the block's
committed SDC) at every Liberty corner of the characterisation (tt, ss, ff:
fustr/char/bench.yaml liberty_corners), with the kit's Liberty of the same
corner and ours.  Only with a characterised Liberty of fustr/char: the
interim P&R Liberty has no arcs.

RC: the one SPEF of the flow (ORFS final_report: OpenRCX with the platform's
rcx_patterns.rules, its single extraction corner, ext_model_index 0) is read
unchanged at every Liberty corner (RC_NOTE): the corners differ in devices,
temperature and supply only, not in interconnect.

Per corner the result is one of
  {'setup': ns, 'hold': ns, 'mpw': ns | 'no check', 'paths', 'clock_nets', 'lib', 'log'}
                                                     timed (worst slacks),
  {'status': 'not timed: ...'}                       a Liberty (ours or the kit's) is missing
                                                     or ours does not cover the block,
  {'error': '...'}                                   OpenSTA ran and printed no slack, or its
                                                     min-pulse-width report is not readable.
'mpw' is the worst min-pulse-width slack (OpenSTA report_check_types
-min_pulse_width) over the pins of our cells; 'no check' when our Liberty of
that corner has no min_pulse_width for any of the block's cells (never a
number then).  'clock_nets' lists the output pins of our clocked cells
(those with a CLK pin) that OpenSTA treats as clock network (sta::is_clock).
The timing gate (`met`, `unmet_rows`): setup, hold and min-pulse-width slack
>= 0 at every corner of CORNERS; a negative slack, a corner not timed or a
min pulse width not checked ('no check', or no result) is a row of the
unmet list (fustr.unmet), an STA error fails the block."""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

from ..char.row import bench
from ..layout import ROOT

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# short name -> Liberty corner name, the characterisation's own list (one place)
CORNERS = {k: bench()["corners"][k]["liberty"] for k in bench()["liberty_corners"]}
KINDS = ("setup", "hold")                 # worst_slack -max, worst_slack -min
NO_PATH = 1e29                            # OpenSTA's slack of an unconstrained design is 1e30 (INF)
NO_CHECK = "no check"                     # 'mpw' of a Liberty without min_pulse_width
RC_NOTE = ("the one SPEF of the flow (OpenRCX with the platform's rcx_patterns.rules, its single "
           "extraction corner, ext_model_index 0) at every Liberty corner: RC does not follow tt/ss/ff")
MPW_BEGIN, MPW_END = "FUSTR_MPW_BEGIN", "FUSTR_MPW_END"
MPW_ROW = re.compile(r"^(\S+) \((high|low)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
MPW_FRAME = re.compile(r"^(Required\s+Actual|Pin\s+Width\s+Width\s+Slack|-+)$")


PREFIX = {"hd272": "fustr_hd", "hd238": "fustr_hs"}


def our_lib(corner: str, row: str = "hd272") -> Path | None:
    name = f"{PREFIX[row]}__{CORNERS[corner]}.lib"
    for d in (ROOT / "views" / row / "lib", ROOT / "lib"):
        if (d / name).exists():
            return d / name
    return None


def kit_lib(corner: str) -> Path:
    return KIT_LIB / f"sky130_fd_sc_hd__{CORNERS[corner]}.lib"


def _cells(txt: str) -> dict:
    """Liberty text -> {cell name: its text} (top-level cell groups)."""
    heads = list(re.finditer(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", txt, re.M))
    return {m.group(1): txt[m.start():(heads[i + 1].start() if i + 1 < len(heads) else len(txt))]
            for i, m in enumerate(heads)}


def covers(lib: Path, masters) -> list[str]:
    """The masters the Liberty file has no cell for (empty: it covers them)."""
    txt = lib.read_text()
    return [m for m in masters if not re.search(rf"cell\s*\(\s*\"?{m}\"?\s*\)", txt)]


def mpw_cells(lib: Path, masters) -> list[str]:
    """The masters whose cell in the Liberty has a min_pulse_width (a
    `timing_type : min_pulse_width` arc, a `min_pulse_width` group or a
    min_pulse_width_high / _low attribute)."""
    cells = _cells(lib.read_text())
    return [m for m in masters if re.search(r"\bmin_pulse_width(_high|_low)?\b", cells.get(m, ""))]


def parse_mpw(out: str, ours, checked: bool):
    """The worst min-pulse-width slack (ns) over the pins of the instances
    `ours`, from the table OpenSTA printed between MPW_BEGIN and MPW_END.
    checked: our Liberty has a min_pulse_width for a cell of the block.
    -> float, NO_CHECK (not checked: never a number), or {'error': why}: the
    markers missing or repeated, a line of the table not read, or no row of
    our pins although the Liberty has the check (a missing line is an error)."""
    b = [m.end() for m in re.finditer(rf"^{MPW_BEGIN}$", out, re.M)]
    e = [m.start() for m in re.finditer(rf"^{MPW_END}$", out, re.M)]
    if len(b) != 1 or len(e) != 1 or b[0] > e[0]:
        return {"error": f"OpenSTA printed {len(b)} {MPW_BEGIN} and {len(e)} {MPW_END} lines "
                         "(one each, in this order, expected)"}
    body = out[b[0]:e[0]]
    ours = set(ours)
    slacks = []
    for ln in body.splitlines():
        ln = ln.strip()
        if not ln or MPW_FRAME.match(ln):
            continue
        m = MPW_ROW.match(ln)
        if not m:
            return {"error": f"min-pulse-width line not read: {ln!r}"}
        if m.group(1).rsplit("/", 1)[0] in ours:
            slacks.append(float(m.group(5)))
    if not checked:
        return NO_CHECK
    if not slacks:
        return {"error": "our Liberty has min_pulse_width but OpenSTA printed no min-pulse-width "
                         "line for a pin of our cells"}
    return min(slacks)


def parse(out: str, ours=(), checked: bool = False) -> dict:
    """OpenSTA's output -> {'setup': ns, 'hold': ns, 'mpw', 'paths', 'clock_nets'},
    or {'error': why} when a slack line is missing, repeated, not a number or
    has no path, or the min-pulse-width report is not readable (parse_mpw)."""
    res = {}
    for kind in KINDS:
        tag = f"FUSTR_{kind.upper()}"
        vals = re.findall(rf"^{tag} (\S+)\s*$", out, re.M)
        if len(vals) != 1:
            return {"error": f"OpenSTA printed {len(vals)} {tag} lines (one expected)"}
        try:
            v = float(vals[0])
        except ValueError:
            return {"error": f"OpenSTA printed {tag} {vals[0]!r}, not a number"}
        if not math.isfinite(v) or abs(v) >= NO_PATH:
            return {"error": f"OpenSTA found no constrained {kind} path ({tag} {vals[0]})"}
        res[kind] = v
    mpw = parse_mpw(out, ours, checked)
    if isinstance(mpw, dict):
        return mpw
    res["mpw"] = mpw
    res["paths"] = re.findall(r"Startpoint: (\S+).*?\nEndpoint: (\S+)", out, re.S)[:2]
    res["clock_nets"] = re.findall(r"^FUSTR_CLOCK_NET (\S+) 1\s*$", out, re.M)
    return res


def judge_run(out: str, returncode: int, ours=(), checked: bool = False) -> dict:
    """One corner's OpenSTA run: `parse` of its output, or {'error': ...} when
    OpenSTA exited non-zero (never timed then, whatever it printed)."""
    r = parse(out, ours, checked)
    if returncode != 0 and "error" not in r:
        return {"error": f"OpenSTA exited with status {returncode}"}
    return r


def met(slack_ns: float) -> bool:
    """The timing goal of a slack (setup, hold or min pulse width), in ns."""
    return slack_ns >= 0


def timed(s: dict | None) -> bool:
    """A corner's result holds both worst slacks."""
    return bool(s) and all(k in s for k in KINDS)


def number(v) -> bool:
    """A measured slack (not 'no check', None, a string or a bool)."""
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def fmt_mpw(s: dict | None) -> str:
    """A corner's min-pulse-width slack as the report prints it."""
    v = (s or {}).get("mpw")
    if number(v):
        return f"{v:.3f}"
    return NO_CHECK if v == NO_CHECK else "not measured"


def not_measured(block: str, corner: str, s: dict | None, where: str) -> dict:
    why = (s or {}).get("status") or (s or {}).get("error") or "STA not run"
    return {"target": f"block {block} timing at {corner}", "goal": "setup and hold slack >= 0 ns",
            "measured": f"timing not measured: {why.removeprefix('not timed: ')}", "where": where}


def mpw_not_checked(block: str, corner: str, s: dict, where: str) -> dict:
    v = s.get("mpw")
    why = f"{s.get('lib', 'our Liberty')} has no min_pulse_width" if v == NO_CHECK else "no result"
    return {"target": f"block {block} min pulse width at {corner}", "goal": "min-pulse-width slack >= 0 ns",
            "measured": f"not checked: {why}", "where": where}


def unmet_rows(block: str, sta: dict | None, where: str = "reports/blocks.md") -> list[dict]:
    """Rows of the unmet list (fustr.unmet) for one block's STA result: every
    negative slack (block, corner, setup/hold/min pulse width, measured ns),
    every corner of CORNERS not timed and every timed corner whose min pulse
    width was not checked.  Empty when every slack of every corner is met."""
    rows = []
    for corner in CORNERS:
        s = (sta or {}).get(corner)
        at = f"{where} ({s['log']})" if s and s.get("log") else where
        if not timed(s):
            rows.append(not_measured(block, corner, s, at))
            continue
        for kind in KINDS:
            if not met(s[kind]):
                rows.append({"target": f"block {block} {kind} slack at {corner}", "goal": ">= 0 ns",
                             "measured": f"{s[kind]:.4f} ns", "where": at})
        v = s.get("mpw")
        if not number(v):
            rows.append(mpw_not_checked(block, corner, s, at))
        elif not met(v):
            rows.append({"target": f"block {block} min pulse width slack at {corner}", "goal": ">= 0 ns",
                         "measured": f"{v:.4f} ns", "where": at})
    return rows


def instances(netlist: Path, prefixes=tuple(PREFIX.values())) -> list[str]:
    """Names of the netlist's instances of our cells."""
    pre = "|".join(prefixes)
    return re.findall(rf"^\s*(?:{pre})__\w+\s+(\S+)\s*\(", Path(netlist).read_text(), re.M)


def tcl(block, netlist, spef, sdc, kit: Path, lib: Path) -> str:
    return "\n".join([
        f"read_liberty {kit}", f"read_liberty {lib}",
        f"read_verilog {netlist}", f"link_design {block}", f"read_sdc {sdc}",
        f"read_spef {spef}", "set_propagated_clock [all_clocks]",
        'puts "FUSTR_SETUP [worst_slack -max]"', 'puts "FUSTR_HOLD [worst_slack -min]"',
        f'puts "{MPW_BEGIN}"', "report_check_types -min_pulse_width -max_count 100000 -digits 3",
        f'puts "{MPW_END}"',
        # output pins of our clocked cells: clock network for OpenSTA?
        "foreach c [get_cells *] {",
        "  if {![string match fustr_* [get_property $c ref_name]]} continue",
        "  if {[llength [get_pins -quiet [get_full_name $c]/CLK]] == 0} continue",
        "  foreach p [get_pins -of_objects $c] {",
        '    if {[get_property $p direction] == "output"} {',
        '      puts "FUSTR_CLOCK_NET [get_full_name $p] [sta::is_clock $p]" } } }',
        "report_checks -path_delay max -digits 3", "report_checks -path_delay min -digits 3",
        "report_check_types -min_pulse_width -verbose -digits 3",
        "exit"]) + "\n"


def run(block: str, netlist: Path, spef: Path, sdc: Path, masters, wd: Path, row: str = "hd272",
        libs=None) -> dict:
    """{corner: timed | not timed | error} (see the module doc).  libs:
    {corner: our Liberty} instead of views/<row>/lib (a re-timing)."""
    res = {}
    ours = instances(netlist) if Path(netlist).exists() else []
    for corner in CORNERS:
        lib = (libs or {}).get(corner) if libs else our_lib(corner, row)
        kit = kit_lib(corner)
        if lib is None:
            res[corner] = {"status": f"not timed: no characterised Liberty of {CORNERS[corner]} in "
                                     f"views/{row}/lib (interim P&R Liberty has no arcs)"}
            continue
        if not kit.exists():
            res[corner] = {"status": f"not timed: no kit Liberty {kit}"}
            continue
        miss = covers(lib, masters)
        if miss:
            res[corner] = {"status": f"not timed: {lib.name} lacks {', '.join(miss)}"}
            continue
        f = wd / f"sta_{corner}.tcl"
        f.write_text(tcl(block, netlist, spef, sdc, kit, lib))
        p = subprocess.run(["sta", "-no_init", "-exit", str(f)], cwd=wd, capture_output=True,
                           text=True, timeout=600)
        out = p.stdout + p.stderr
        log = wd / f"sta_{corner}.log"
        log.write_text(out)
        r = judge_run(out, p.returncode, ours, bool(mpw_cells(lib, masters)))
        rel = str(log.relative_to(ROOT)) if log.is_relative_to(ROOT) else str(log)
        if "error" in r:
            r["error"] += f" (rc {p.returncode}, see {rel})"
        res[corner] = {**r, "lib": lib.name, "kit": kit.name, "rc": RC_NOTE, "log": rel}
    return res
