"""fustr.kitxor can flag a kit copy; fustr.kdrc finds a met1 spacing error and attributes it."""


import klayout.db as kdb
import pytest

from fustr import kdrc, kitxor

KIT_INV = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def kit():
    return kitxor.Kit()


def _kit_copy(path, name="fustr_hd__copy", shift_poly=False, prboundary=False, shift=None):
    src = kdb.Layout()
    src.read(kitxor.KIT_GDS)
    ly = kdb.Layout()
    ly.dbu = src.dbu
    dst = ly.create_cell(name)
    sc = src.cell(KIT_INV)
    for li in src.layer_indexes():
        tl = ly.layer(src.get_info(li))
        it = sc.begin_shapes_rec(li)
        while not it.at_end():
            dst.shapes(tl).insert(it.shape(), it.trans())
            it.next()
    if shift_poly:
        poly = dst.shapes(ly.layer(66, 20))
        shp = next(iter(poly.each()))
        shp.transform(kdb.Trans(0, 10))          # one poly shape moved up 10 nm
    if shift is not None:                        # one shape of one layer one grid step (5 nm) right
        shapes = dst.shapes(ly.layer(*kitxor.LAYERS[shift]))
        shp = next(iter(shapes.each()))
        shp.transform(kdb.Trans(int(round(0.005 / ly.dbu)), 0))
    if prboundary:
        dst.shapes(ly.layer(235, 4)).insert(kdb.DBox(0, 0, 1.38, 2.72))
    ly.write(str(path))
    return str(path)


def test_kitxor_flags_copy_and_not_modified(tmp_path, kit):
    same = _kit_copy(tmp_path / "copy.gds")
    moved = _kit_copy(tmp_path / "moved.gds", name="fustr_hd__moved", shift_poly=True)
    res = {r.cell: r for r in kitxor.check([same, moved], kit=kit, log=lambda m: None)}
    assert res["fustr_hd__copy"].equal_to == [KIT_INV]
    assert res["fustr_hd__copy"].compared > 1
    assert res["fustr_hd__moved"].equal_to == []
    assert res["fustr_hd__moved"].compared == res["fustr_hd__copy"].compared


@pytest.mark.parametrize("layer", list(kitxor.LAYERS))
def test_kitxor_one_layer_one_grid_step_off_is_no_copy(tmp_path, kit, layer):
    """The kit's inv_1 with one shape of one layer (each of diff, poly, met1
    in turn) moved one grid step (0.005 um), every other layer as the kit
    draws it: compared with the same kit cells, equal to none."""
    p = _kit_copy(tmp_path / "one.gds", name="fustr_hd__one", shift=layer)
    (r,) = kitxor.check([p], kit=kit, log=lambda m: None)
    assert r.compared > 1 and r.equal_to == []


def test_kitxor_width_with_prboundary_still_finds_copy(tmp_path, kit):
    # a prBoundary (1.38 um) makes our width differ from the kit bbox width (1.76 um):
    # the copy must still be compared with inv_1 and reported
    p = _kit_copy(tmp_path / "prb.gds", name="fustr_hd__prb", prboundary=True)
    (r,) = kitxor.check([p], kit=kit, log=lambda m: None)
    assert r.width_um == pytest.approx(1.38)
    assert KIT_INV in r.equal_to


def test_kitxor_cli_exit_codes(tmp_path):
    same = _kit_copy(tmp_path / "copy.gds")
    moved = _kit_copy(tmp_path / "moved.gds", name="fustr_hd__moved", shift_poly=True)
    assert kitxor.main([str(tmp_path / "a.md"), same]) == 1
    assert kitxor.main([str(tmp_path / "b.md"), moved]) == 0
    assert "none" in (tmp_path / "b.md").read_text()


def _drc_gds(path, cells):
    ly = kdb.Layout()
    ly.dbu = 0.001
    m1 = ly.layer(68, 20)
    for name, gap in cells:
        c = ly.create_cell(name)
        c.shapes(m1).insert(kdb.DBox(0, 0, 1.0, 1.0))
        c.shapes(m1).insert(kdb.DBox(1.0 + gap, 0, 2.0 + gap, 1.0))
    ly.write(str(path))
    return str(path)


def test_kdrc_m1_spacing_attributed(tmp_path):
    bad = _drc_gds(tmp_path / "bad.gds", [("bad_m1", 0.10)])
    # a second file with two top cells: one clean, one bad -> per-cell attribution
    two = _drc_gds(tmp_path / "two.gds", [("clean_m1", 0.30), ("bad_m1b", 0.10)])
    res = kdrc.check([bad, two], workdir=str(tmp_path / "w"), log=lambda m: None)
    assert res.runs == 1
    assert res.counts["bad_m1"].get("m1.2", 0) > 0
    assert res.counts["bad_m1b"].get("m1.2", 0) > 0
    assert res.counts["clean_m1"] == {}
    assert kdrc.UNPLACED not in res.counts


def test_kdrc_cli_clean_and_dirty(tmp_path):
    clean = _drc_gds(tmp_path / "clean.gds", [("clean_m1", 0.30)])
    bad = _drc_gds(tmp_path / "bad.gds", [("bad_m1", 0.10)])
    assert kdrc.main([str(tmp_path / "c.md"), clean]) == 0
    assert "| clean_m1 | 0 |" in (tmp_path / "c.md").read_text()
    assert kdrc.main([str(tmp_path / "d.md"), bad]) == 1
    assert "m1.2" in (tmp_path / "d.md").read_text()
