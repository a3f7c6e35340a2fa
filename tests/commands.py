"""The project's commands as a user runs them, for the tests: a subprocess of
this checkout's package (PYTHONPATH) from any working folder."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def retarget(*args, cwd=ROOT):
    """`python3 -m fustr.retarget ARGS` in cwd -> (exit status, stdout, stderr)."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))        # the checkout, from any working folder
    p = subprocess.run([sys.executable, "-m", "fustr.retarget", *map(str, args)], cwd=cwd,
                       capture_output=True, text=True, env=env)
    return p.returncode, p.stdout, p.stderr
