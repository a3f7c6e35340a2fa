"""Run Magic batch jobs: draw .mag from layout Tcl, write GDS, full DRC, extract."""
import os
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"


def run(script: str, cwd: Path, tag="magic", timeout=600) -> str:
    cwd = Path(cwd).resolve()        # Magic runs in cwd: the script path must not be relative
    cwd.mkdir(parents=True, exist_ok=True)
    f = cwd / f"_{tag}.tcl"
    f.write_text(script + "\nquit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RC, str(f)],
                       cwd=cwd, capture_output=True, text=True, timeout=timeout)
    out = p.stdout + p.stderr
    (cwd / f"_{tag}.log").write_text(out)
    return out


def drc_script(top: str, flatten=True) -> str:
    """Full-style DRC of a loaded top cell (flattened copy), prints FUSTR_DRC lines."""
    s = [f"load {top}"]
    if flatten:
        s += [f"flatten {top}_flat", f"load {top}_flat"]
    s += ["select top cell", "drc style drc(full)", "drc check", "drc catchup",
          "set n [drc list count total]", 'puts "FUSTR_DRC_COUNT $n"',
          "set w [drc listall why]",
          'foreach {why boxes} $w { puts "FUSTR_DRC_WHY [llength $boxes] $why"; foreach b [lrange $boxes 0 3] { puts "FUSTR_DRC_BOX $b" } }']
    return "\n".join(s)


def parse_drc(out: str):
    n, why = None, []
    for ln in out.splitlines():
        if ln.startswith("FUSTR_DRC_COUNT"):
            n = int(ln.split()[1])
        elif ln.startswith("FUSTR_DRC_WHY"):
            k, msg = ln.split(" ", 2)[1:]
            why.append((int(k), msg))
    if n is None:
        raise RuntimeError("Magic DRC produced no count:\n" + out[-2000:])
    return n, why
