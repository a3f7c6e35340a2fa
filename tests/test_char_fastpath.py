"""The batch path of the Liberty jobs (fustr.char.batch: one ngspice process
per kind of point, `alter` between points, a refining pass) against the
reference: every point alone in its own circuit and process, one pass at
bench.yaml reference_max_step.  Every Liberty entry type of one cell at one
corner agrees within fastpath_tolerance (libdiff.agree); the same batch path
with one table point's slew doubled (tests/planted/slew_doubled.yaml, applied
to a scratch copy of the checkout by the `planted` fixture of tests/conftest.py) does not."""
import json

import pytest

from fustr.char import libdiff
from fustr.char.extract import extract
from fustr.char.libchar import Char
from fustr.char.refcheck import cell_entries
from fustr.char.row import Row, bench

ROW = Row.load("hd272")
CELL, CORNER = "inv_1", "tt"

SCRIPT = r"""
import json, sys
from pathlib import Path
from fustr.char.extract import extract
from fustr.char.libchar import Char
from fustr.char.refcheck import cell_entries
from fustr.char.row import Row
row = Row.load("hd272", sys.argv[1])
cell, corner, wd = sys.argv[2], sys.argv[3], Path(sys.argv[4])
r = Char(corner, cell, extract(row, cell)).characterise(wd)
print(json.dumps([[k[0], k[1], v] for k, v in cell_entries(row, cell, corner, r).items()]))
"""


def entries_of(r, cell):
    return cell_entries(ROW, cell, CORNER, r)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    assert ROW.mag(CELL).exists(), f"{ROW.mag(CELL)} missing: run `make hd272`"
    wd = tmp_path_factory.mktemp("ref")
    rec = extract(ROW, CELL)
    return entries_of(Char(CORNER, CELL, rec, reference=True).characterise(wd), CELL)


def test_batch_path_agrees_with_the_reference(tmp_path, reference):
    rec = extract(ROW, CELL)
    fast = entries_of(Char(CORNER, CELL, rec).characterise(tmp_path), CELL)
    ok, problems = libdiff.agree(fast, reference, bench()["fastpath_tolerance"])
    assert ok, problems[:10]
    kinds = {k[1] for k in reference}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "capacitance", "leakage value"} <= kinds


def test_planted_slew_doubling_is_caught(tmp_path, reference, planted):
    copy = planted.copy("slew_doubled", tmp_path / "copy")
    r = planted.run(copy, ["-c", SCRIPT, str(ROW.magdir), CELL, CORNER, str(tmp_path / "w")])
    assert r.returncode == 0, r.stderr[-2000:]
    bad = {(a, b): v for a, b, v in json.loads(r.stdout.splitlines()[-1])}
    ok, problems = libdiff.agree(bad, reference, bench()["fastpath_tolerance"])
    assert not ok
    assert any("[6]" in p for p in problems), problems      # slew index 1, load index 1 of a 5 x 5 table
