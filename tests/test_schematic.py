"""The xschem netlist of every cell matches its circuits.py description device by device."""
import copy
import os

import pytest

from fustr import circuits, schematic as sc

CELLS = list(circuits.CELLS)


@pytest.fixture(scope="module", autouse=True)
def _xschem(need):
    need("xschem")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("xschem")
    sc.netlist(out, CELLS)
    return {c: sc.parse_subckt((out / f"{circuits.full_name(c)}.spice").read_text(),
                               circuits.full_name(c)) for c in CELLS}


def test_files_are_up_to_date():
    for c in CELLS:
        sch = sc.sch_path(c)
        assert sch.read_text() == sc.schematic(c), f"{sch} stale: run python3 -m fustr.schematic write"
        assert sch.with_suffix(".sym").read_text() == sc.symbol(c), f"{c}.sym stale"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_description(netlists, cell):
    desc, got = circuits.CELLS[cell], netlists[cell]
    assert got["ports"] == list(desc["pins"]) + list(desc["supply"])
    assert len(got["devices"]) == len(desc["devices"])
    assert sc.compare(desc, got) == []


def _first_device_cell():
    return next(c for c in CELLS if circuits.CELLS[c]["devices"])


@pytest.mark.parametrize("field, value", [(2, "WRONGNET"), (3, "VPWR"), (1, circuits.NL),
                                          (6, 1.0), (7, 1.0)])
def test_wrong_description_detected(netlists, field, value):
    cell = _first_device_cell()
    bad = copy.deepcopy(circuits.CELLS[cell])
    dev = list(bad["devices"][0])
    assert dev[field] != value
    dev[field] = value
    bad["devices"][0] = tuple(dev)
    errs = sc.compare(bad, netlists[cell])
    assert len(errs) == 1 and dev[0] in errs[0]


def test_missing_or_extra_device_and_port_detected(netlists):
    cell = _first_device_cell()
    bad = copy.deepcopy(circuits.CELLS[cell])
    bad["devices"].pop()
    bad["pins"] = list(reversed(bad["pins"]))
    errs = sc.compare(bad, netlists[cell])
    assert any(e.startswith("ports") for e in errs)
    assert any("description None" in e for e in errs)


def test_missing_schematic_is_reported(tmp_path, monkeypatch):
    monkeypatch.setattr(sc, "CELLS_DIR", tmp_path)
    with pytest.raises(FileNotFoundError, match=CELLS[0]):
        sc.netlist_one(CELLS[0], tmp_path)


def test_no_subckt_is_reported(tmp_path, monkeypatch):
    """An xschem run that writes no .subckt (here a stand-in that writes nothing) is an error."""
    fake = tmp_path / "bin" / "xschem"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho fake xschem\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(RuntimeError, match=f"(?s){CELLS[0]}.*fake xschem"):
        sc.netlist_one(CELLS[0], tmp_path)
