"""Characterisation checks must catch planted faults (issue 4).

* S and A0 (with their complement rails) swapped on a copy of dcvs_mux2_1:
  the function-vector simulation of the extracted copy disagrees with the
  Verilog model in Icarus.  The undamaged copy agrees (control).
* A Liberty delay halved in a copy: re-simulating the checked arc of that
  cell falls outside the 10 % tolerance.  The committed file passes (control).

The copies are made in pytest's tmp folder from the .mag files that `make`
built (built here if missing) and from the committed Liberty file."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fustr.char import check, liberty
from fustr.char.row import Row
from fustr.layout import ROOT

ROW = Row.load("hd272")
LIB_TT = ROOT / "views" / "hd272" / "lib" / "fustr_hd__tt_025C_1v80.lib"


def _built(cells):
    missing = [c for c in cells if not ROW.mag(c).exists()]
    if missing:
        subprocess.run([sys.executable, "-m", "fustr.signoff", *missing], cwd=ROOT, check=False)
    missing = [c for c in cells if not ROW.mag(c).exists()]
    assert not missing, f"cells not built: {missing}"


def swap_labels(mag: Path, a: str, b: str):
    """Swap the names of two labels (pins) in a .mag file."""
    txt = mag.read_text()
    pat = re.compile(rf"^(flabel .* )({re.escape(a)}|{re.escape(b)})$", re.M)
    n = len(pat.findall(txt))
    assert n == 2, f"{mag}: expected one label each of {a} and {b}, found {n}"
    mag.write_text(pat.sub(lambda m: m.group(1) + (b if m.group(2) == a else a), txt))


@pytest.fixture(scope="module")
def mux_copy(tmp_path_factory):
    _built(["dcvs_mux2_1"])
    d = tmp_path_factory.mktemp("mux")
    good, bad = d / "good", d / "bad"
    for x in (good, bad):
        x.mkdir()
        shutil.copy(ROW.mag("dcvs_mux2_1"), x)
    m = bad / ROW.mag("dcvs_mux2_1").name
    swap_labels(m, "S", "A0")
    swap_labels(m, "S_N", "A0_N")
    return d, good, bad


def test_mux_original_passes_function(mux_copy):
    d, good, _ = mux_copy
    r = check.function_check(ROW, "dcvs_mux2_1", good, d / "w_good")
    assert r["ok"], r["mismatches"]


def test_mux_s_a_swap_caught_by_function_vectors(mux_copy):
    d, _, bad = mux_copy
    r = check.function_check(ROW, "dcvs_mux2_1", bad, d / "w_bad")
    assert not r["ok"] and r["mismatches"], "swapped S/A0 not caught"


def _halve_cell_rise(text: str, full: str) -> str:
    """Halve every value of the first cell_rise table of cell `full`."""
    i = text.index(f'cell ("{full}")')
    j = text.index("cell_rise", i)
    k = text.index("values (", j)
    e = text.index(");", k)
    vals = text[k:e]
    halved = re.sub(r"-?\d+\.\d+", lambda m: f"{float(m.group(0)) / 2:.5f}", vals)
    return text[:k] + halved + text[e:]


@pytest.mark.parametrize("cell", ["inv_1", "dom_or8_1"])
def test_liberty_recheck_and_halved_delay(tmp_path, cell):
    assert LIB_TT.exists(), f"{LIB_TT} missing: run `make char`"
    _built([cell])
    ok = check.recheck(LIB_TT, ROW, [cell], tmp_path / "ok")
    assert len(ok) == 1 and ok[0]["ok"], ok
    assert ok[0]["simulated"] == ok[0]["arc"].split()[0], ok          # the reported arc was the one simulated
    bad_lib = tmp_path / LIB_TT.name
    bad_lib.write_text(_halve_cell_rise(LIB_TT.read_text(), ROW.full(cell)))
    # the copy still parses and really differs at the checked point
    a = liberty.arcs_of(liberty.parse(bad_lib.read_text()))[ROW.full(cell)]
    assert a, "no arcs in the damaged copy"
    bad = check.recheck(bad_lib, ROW, [cell], tmp_path / "bad")
    assert len(bad) == 1 and not bad[0]["ok"], bad
    assert abs(bad[0]["table"] * 2 - ok[0]["table"]) < 1e-14
