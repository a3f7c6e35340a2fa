"""Run Magic batch jobs: draw .mag from layout Tcl, write GDS, full DRC, extract."""
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"


class MagicError(RuntimeError):
    pass


def fixed_env() -> dict:
    """The environment of a repeatable Magic run (`run(..., repeatable=True)`):
    nothing of the caller's (HOME, the checkout's path, the shell's
    variables) but the kit and the folders of the tools."""
    exe = shutil.which("magic")
    if exe is None:
        raise MagicError("magic not on PATH (see ../shared/notes/toolchain.md)")
    return {"PATH": f"{Path(exe).parent}:/usr/bin:/bin", "HOME": "/nonexistent",
            "PDK_ROOT": PDK_ROOT, "LC_ALL": "C"}


def run(script: str, cwd: Path, tag="magic", timeout=600, repeatable=False) -> str:
    """Run `script` in a Magic batch session in cwd.  repeatable=True: the
    same output for the same input on any checkout.  Magic's resistance
    extraction (extresist) walks hash tables keyed by heap addresses, so the
    order of its floating-point sums, and the last digit of a node
    capacitance, change with address-space randomisation and with the
    strings the process holds (measured: dom_or16_1, 2 of 6 runs differ).
    The run then has ASLR off (`setarch -R`), a fixed environment
    (fixed_env) and only paths relative to cwd in the script: the caller
    copies its inputs into cwd."""
    cwd = Path(cwd).resolve()        # Magic runs in cwd: the script path must not be relative
    cwd.mkdir(parents=True, exist_ok=True)
    f = cwd / f"_{tag}.tcl"
    f.write_text(script + "\nquit -noprompt\n")
    if repeatable:
        if shutil.which("setarch") is None:
            raise MagicError("setarch (util-linux) not on PATH: a repeatable Magic run needs it")
        cmd = ["setarch", "-R", "magic", "-dnull", "-noconsole", "-rcfile", RC, f.name]
        env = fixed_env()
    else:
        cmd, env = ["magic", "-dnull", "-noconsole", "-rcfile", RC, str(f)], None
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)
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
