"""The kit's model library as the characterisation decks load it
(fustr.char.models): the corner section with only its continuous device models
gives the same waveforms as the whole section, at every corner of bench.yaml;
a missing kit, a missing section and a garbled include are errors that name
what is wrong."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from fustr.char import models
from fustr.char.row import bench
from fustr.char.spice import Deck
from fustr.layout import ROOT

DEVICES = ("nfet_01v8", "pfet_01v8_hvt", "nfet_01v8_lvt", "pfet_01v8")


def deck(corner, full):
    """A kit clock buffer driving each device type our cells use."""
    d = Deck(corner, "model subset check", kit=True, full_models=full)
    vdd = d.vdd
    d.dc("dd", "vdd", vdd)
    d.pwl("a", "a", [(0, 0), (0.2e-9, 0), (0.3e-9, vdd), (1.2e-9, vdd), (1.3e-9, 0)])
    d.kitcell("buf", "sky130_fd_sc_hd__clkbuf_2", {"A": "a", "X": "x", "VPWR": "vdd", "VPB": "vdd",
                                                   "VGND": "0", "VNB": "0"})
    for k, m in enumerate(DEVICES):
        if m.startswith("n"):
            d.add(f"XM{k} d{k} x 0 0 sky130_fd_pr__{m} w=0.65 l=0.15")
            d.add(f"R{k} vdd d{k} 10k")
        else:
            d.add(f"XM{k} d{k} x vdd vdd sky130_fd_pr__{m} w=1.0 l=0.15")
            d.add(f"R{k} d{k} 0 10k")
        d.save(f"v(d{k})")
    d.save("v(x)", "i(Vdd)")
    return d


def run(tmp, corner, full):
    d = deck(corner, full)
    return d.run(tmp / f"{corner}_{'full' if full else 'subset'}", "m", [("tran", "tran 5p 2n 0 20p")])["tran"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "tt125"])
def test_subset_gives_the_same_waveforms(tmp_path, corner):
    assert corner in bench()["corners"]
    with ThreadPoolExecutor(2) as ex:
        a, b = ex.map(lambda f: run(tmp_path, corner, f), (False, True))
    assert list(a.cols) == list(b.cols)
    assert len(a.t) == len(b.t)
    worst = max(abs(x - y) for k in a.cols for x, y in zip(a.cols[k], b.cols[k]))
    assert worst == 0.0, f"{corner}: subset and whole section differ by {worst}"
    # the devices switched: the comparison is not between two flat lines
    assert max(a["v(d0)"]) - min(a["v(d0)"]) > 0.5 * Deck(corner, "x").vdd


def test_subset_leaves_the_legacy_models_out():
    text = Path(models.library("tt").split()[1]).read_text()
    assert "continuous/models_fet.spice" in text
    included = [ln for ln in text.splitlines() if ln.startswith(".include")]
    assert included and all("/continuous/" in ln or "models_fet_used" in ln for ln in included)
    fet = Path(next(ln for ln in included if "models_fet_used" in ln).split()[1]).read_text()
    assert ".subckt  sky130_fd_pr__nfet_01v8  d g s b" in fet and ".subckt  sky130_fd_pr__nfet_20v0 " not in fet
    assert "* left out (not under continuous/): .include corners/tt.spice" in text


def test_missing_kit_is_named():
    r = subprocess.run([sys.executable, "-c", "from fustr.char import models; models.library('tt')"],
                       cwd=ROOT, env=dict(os.environ, PDK_ROOT="nokit"), capture_output=True, text=True)
    assert r.returncode != 0
    assert "nokit" in r.stderr and "model library not found" in r.stderr


def test_missing_section_names_file_and_corner(tmp_path):
    lib = tmp_path / "sky130.lib.spice"
    lib.write_text(".lib tt\n.include continuous/x.spice\n.endl tt\n")
    with pytest.raises(models.ModelError, match=r"sky130.lib.spice: no section '.lib ss'"):
        models.subset_text(lib.read_text(), "ss", lib, ["continuous/"])


def test_unterminated_section_and_bad_include_name_the_line(tmp_path):
    lib = tmp_path / "sky130.lib.spice"
    with pytest.raises(models.ModelError, match=r"sky130.lib.spice:1: section .lib tt has no .endl"):
        models.subset_text(".lib tt\n.param a=1\n", "tt", lib, ["continuous/"])
    with pytest.raises(models.ModelError, match=r"sky130.lib.spice:2: included file .* does not exist"):
        models.subset_text(".lib tt\n.include continuous/missing.spice\n.endl tt\n", "tt", lib, ["continuous/"])
    with pytest.raises(models.ModelError, match=r"sky130.lib.spice:2: .include with 2 arguments"):
        models.subset_text(".lib tt\n.include continuous/a b\n.endl tt\n", "tt", lib, ["continuous/"])


def test_trim_keeps_named_blocks_and_fails_on_a_missing_one(tmp_path):
    text = ".param a=1\n.subckt x d g\nM1 d g 0 0 n\n.ends x\n.subckt y d g\nM1 d g 0 0 n\n.ends y\n"
    out = models.trim_subckts(text, {"y"}, "f.spice")
    assert ".param a=1" in out and ".subckt y" in out and ".subckt x" not in out
    with pytest.raises(models.ModelError, match="f.spice: no .subckt z"):
        models.trim_subckts(text, {"z"}, "f.spice")
    with pytest.raises(models.ModelError, match=r"f.spice:2: .subckt without .ends"):
        models.trim_subckts(".param a=1\n.subckt x d g\n", {"x"}, "f.spice")


def test_device_outside_the_subset_is_an_ngspice_error(tmp_path):
    from fustr.char.spice import SimError
    d = Deck("tt", "legacy device")
    d.dc("dd", "vdd", 1.8)
    d.add("XM0 vdd vdd 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15")   # legacy SRAM device
    with pytest.raises(SimError):
        d.run(tmp_path, "legacy", [("tran", "tran 5p 0.1n")])
