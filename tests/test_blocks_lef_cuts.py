"""fustr.blocks.orfs.lef_with_cuts: a cell's own via1 cuts (Magic leaves cut
layers out of `lef write`) go into the block LEF -- in the PORT of the pin
whose met1/met2 holds them, else in OBS -- so that the router does not drop
its via1 over ours (KLayout via.1a on allcells before this)."""
from fustr.blocks.orfs import lef_with_cuts

LEF = """MACRO c
  SIZE 4.000 BY 2.720 ;
  PIN CLK
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 1.000 1.290 3.000 1.550 ;
    END
  END CLK
  OBS
      LAYER met1 ;
        RECT 0.000 0.400 4.000 0.660 ;
  END
END c
"""
# Magic units 0.005 um; via1 regions 0.26 um (one split in two tiles as Magic writes them)
MAG = """magic
<< via1 >>
rect 200 258 252 310
rect 600 80 626 132
rect 626 80 652 132
<< end >>
"""


def _run(tmp_path):
    (tmp_path / "c.mag").write_text(MAG)
    return lef_with_cuts(LEF, tmp_path)


def test_pin_cut_in_port(tmp_path):
    out = _run(tmp_path)
    pin = out[out.index("  PIN CLK"):out.index("  END CLK")]
    assert "LAYER via ;\n        RECT 1.055 1.345 1.205 1.495 ;" in pin


def test_internal_cut_in_obs_and_merged(tmp_path):
    out = _run(tmp_path)
    obs = out[out.index("  OBS"):]
    assert "LAYER via ;\n        RECT 3.055 0.455 3.205 0.605 ;" in obs
    assert out.count("LAYER via ;") == 2          # the two tiles are one cut


def test_no_mag_no_change(tmp_path):
    assert lef_with_cuts(LEF, tmp_path) == LEF
