"""OpenSTA on a routed block (netlist, SPEF of the flow, the block's
committed SDC) at tt and ss, with the kit's Liberty and ours.  Only with a
characterised Liberty of fustr/char: the interim P&R Liberty has no arcs.

Per corner the result is one of
  {'setup': ns, 'hold': ns, 'lib', 'paths', 'log'}   timed (worst slacks),
  {'status': 'not timed: ...'}                       our Liberty does not cover the block,
  {'error': '...'}                                   OpenSTA ran and printed no slack.
The timing gate (`met`, `unmet_rows`): setup and hold slack >= 0 at every
corner of CORNERS; a negative slack or a corner not timed is a row of the
unmet list (fustr.unmet), an STA error fails the block."""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

from ..layout import ROOT

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
KINDS = ("setup", "hold")                 # worst_slack -max, worst_slack -min
NO_PATH = 1e29                            # OpenSTA's slack of an unconstrained design is 1e30 (INF)


PREFIX = {"hd272": "fustr_hd", "hd238": "fustr_hs"}


def our_lib(corner: str, row: str = "hd272") -> Path | None:
    name = f"{PREFIX[row]}__{CORNERS[corner]}.lib"
    for d in (ROOT / "views" / row / "lib", ROOT / "lib"):
        if (d / name).exists():
            return d / name
    return None


def covers(lib: Path, masters) -> list[str]:
    """The masters the Liberty file has no cell for (empty: it covers them)."""
    txt = lib.read_text()
    return [m for m in masters if not re.search(rf"cell\s*\(\s*\"?{m}\"?\s*\)", txt)]


def parse(out: str) -> dict:
    """OpenSTA's output -> {'setup': ns, 'hold': ns, 'paths'}, or {'error': why}
    when a slack line is missing, repeated, not a number or has no path."""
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
    res["paths"] = re.findall(r"Startpoint: (\S+).*?\nEndpoint: (\S+)", out, re.S)[:2]
    return res


def met(slack_ns: float) -> bool:
    """The timing goal of a slack (setup or hold), in ns."""
    return slack_ns >= 0


def timed(s: dict | None) -> bool:
    """A corner's result holds both worst slacks."""
    return bool(s) and all(k in s for k in KINDS)


def not_measured(block: str, corner: str, s: dict | None, where: str) -> dict:
    why = (s or {}).get("status") or (s or {}).get("error") or "STA not run"
    return {"target": f"block {block} timing at {corner}", "goal": "setup and hold slack >= 0 ns",
            "measured": f"timing not measured: {why.removeprefix('not timed: ')}", "where": where}


def unmet_rows(block: str, sta: dict | None, where: str = "reports/blocks.md") -> list[dict]:
    """Rows of the unmet list (fustr.unmet) for one block's STA result: every
    negative slack (block, corner, setup/hold, measured ns) and every corner of
    CORNERS not timed.  Empty when every slack of every corner is met."""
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
    return rows


def run(block: str, netlist: Path, spef: Path, sdc: Path, masters, wd: Path, row: str = "hd272") -> dict:
    """{corner: timed | not timed | error} (see the module doc)."""
    res = {}
    for corner, kit in CORNERS.items():
        lib = our_lib(corner, row)
        if lib is None:
            res[corner] = {"status": f"not timed: no characterised Liberty in views/{row}/lib "
                                     "(interim P&R Liberty has no arcs)"}
            continue
        miss = covers(lib, masters)
        if miss:
            res[corner] = {"status": f"not timed: {lib.name} lacks {', '.join(miss)}"}
            continue
        tcl = wd / f"sta_{corner}.tcl"
        tcl.write_text("\n".join([
            f"read_liberty {KIT_LIB / f'sky130_fd_sc_hd__{kit}.lib'}", f"read_liberty {lib}",
            f"read_verilog {netlist}", f"link_design {block}", f"read_sdc {sdc}",
            f"read_spef {spef}", "set_propagated_clock [all_clocks]",
            'puts "FUSTR_SETUP [worst_slack -max]"', 'puts "FUSTR_HOLD [worst_slack -min]"',
            "report_checks -path_delay max -digits 3", "report_checks -path_delay min -digits 3",
            "exit"]) + "\n")
        p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], cwd=wd, capture_output=True,
                           text=True, timeout=600)
        out = p.stdout + p.stderr
        log = wd / f"sta_{corner}.log"
        log.write_text(out)
        r = parse(out)
        rel = str(log.relative_to(ROOT)) if log.is_relative_to(ROOT) else str(log)
        if "error" in r:
            r["error"] += f" (rc {p.returncode}, see {rel})"
        res[corner] = {**r, "lib": lib.name, "log": rel}
    return res
