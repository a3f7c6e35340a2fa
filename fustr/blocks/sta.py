"""OpenSTA on a routed block (netlist, SPEF of the flow, the block's
committed SDC) at tt and ss, with the kit's Liberty and ours.  Only with a
characterised Liberty of fustr/char: the interim P&R Liberty has no arcs."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from ..layout import ROOT

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}


PREFIX = {"hd272": "fustr_hd", "hd238": "fustr_hs"}


def our_lib(corner: str, row: str = "hd272") -> Path | None:
    name = f"{PREFIX[row]}__{CORNERS[corner]}.lib"
    for d in (ROOT / "views" / row / "lib", ROOT / "lib"):
        if (d / name).exists():
            return d / name
    return None


def covers(lib: Path, masters) -> list[str]:
    txt = lib.read_text()
    return [m for m in masters if not re.search(rf"cell\s*\(\s*\"?{m}\"?\s*\)", txt)]


def run(block: str, netlist: Path, spef: Path, sdc: Path, masters, wd: Path, row: str = "hd272") -> dict:
    """{corner: {'setup': ns, 'hold': ns} | {'status': why}}."""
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
        (wd / f"sta_{corner}.log").write_text(out)
        m1 = re.search(r"FUSTR_SETUP (\S+)", out)
        m2 = re.search(r"FUSTR_HOLD (\S+)", out)
        if m1 and m2:
            ends = re.findall(r"Startpoint: (\S+).*?\nEndpoint: (\S+)", out, re.S)
            res[corner] = {"setup": float(m1.group(1)), "hold": float(m2.group(1)), "lib": lib.name,
                           "paths": ends[:2]}
        else:
            res[corner] = {"status": f"OpenSTA failed (see {wd}/sta_{corner}.log)"}
    return res
