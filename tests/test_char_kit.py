"""The kit cells of the comparison (fustr.char.kit): extracted from their own
.mag in $PDK_ROOT by our R+C extraction, checked against the kit's schematic
netlist (pins, devices), and simulated from that extraction by bench K and the
kit OR trees (never from the kit's schematic netlist).  Unit cases on lines
written here; Magic cases on kit cells; deck cases build the bench circuits
without running ngspice (our cells from build/hd272/mag, `make hd272`)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from fustr.char import extract as E
from fustr.char import kit as K
from conftest import run_in

ROOT = Path(__file__).resolve().parent.parent
MAG = ROOT / "build" / "hd272" / "mag"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KITMAG = PDK / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag"
INV1 = "sky130_fd_sc_hd__inv_1"
N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


def dev(name, model, w, l=0.15):
    return E.LDev(name, "Y", "A", "VGND", "VNB", model, w, l, "")


# ---- the kit's schematic netlist --------------------------------------------

def test_sizes_of_the_kit_netlist_read_in_um():
    assert K.spice_um("650000u", "x") == pytest.approx(0.65)
    assert K.spice_um("1e+06u", "x") == pytest.approx(1.0)
    assert K.spice_um("0.42", "x") == pytest.approx(0.42)
    for bad in ("650000m", "w", ""):
        with pytest.raises(K.KitError, match="unreadable size"):
            K.spice_um(bad, "kit.spice")


def test_schematic_devices_of_kit_inv_1():
    assert K.schematic_devices(INV1) == [(N, 0.65, 0.15), (P, 1.0, 0.15)]


# ---- gates ---------------------------------------------------------------------

@pytest.mark.parametrize("n_r", [0, 1])
def test_resistor_gate_at_its_limit(n_r):
    lines = [".subckt c A Y"] + ["R0 A A.t0 600"] * n_r + ["C0 A Y 1f", ".ends"]
    if n_r:
        K.require_kit_resistors(INV1, lines, "x.spice")
    else:
        with pytest.raises(K.KitError, match=f"{INV1}: the R.C netlist x.spice has no resistor"):
            K.require_kit_resistors(INV1, lines, "x.spice")


def test_pin_gate():
    K.require_kit_pins(INV1, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "x.spice")
    K.require_kit_pins(INV1, ["Y", "A", "VPWR", "VPB", "VNB", "VGND"], "x.spice")      # any order
    with pytest.raises(K.KitError, match=r"missing \['VNB'\], extra \[\]"):
        K.require_kit_pins(INV1, ["A", "VGND", "VPB", "VPWR", "Y"], "x.spice")
    with pytest.raises(K.KitError, match=r"missing \[\], extra \['B'\]"):
        K.require_kit_pins(INV1, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], "x.spice")
    with pytest.raises(K.KitError, match=r"missing \['Y'\], extra \['y'\]"):
        K.require_kit_pins(INV1, ["A", "VGND", "VNB", "VPB", "VPWR", "y"], "x.spice")


def test_device_gate_passes_the_kit_sizes_only():
    K.require_kit_devices(INV1, [dev("X0", N, 0.65), dev("X1", P, 1.0)], "x.spice")
    K.require_kit_devices(INV1, [dev("X1", P, 1.0), dev("X0", N, 0.65)], "x.spice")
    bad = {"W just under": [dev("X0", N, 0.649), dev("X1", P, 1.0)],
           "W just over": [dev("X0", N, 0.651), dev("X1", P, 1.0)],
           "L longer": [dev("X0", N, 0.65, 0.16), dev("X1", P, 1.0)],
           "our inv_1 sizes": [dev("X0", N, 0.42), dev("X1", P, 0.64)],
           "a device missing": [dev("X0", N, 0.65)],
           "a device more": [dev("X0", N, 0.65), dev("X1", P, 1.0), dev("X2", P, 1.0)],
           "models swapped": [dev("X0", P, 0.65), dev("X1", N, 1.0)],
           "none": []}
    for why, devs in bad.items():
        with pytest.raises(K.KitError, match=f"{INV1}: extracted devices of x.spice differ"):
            K.require_kit_devices(INV1, devs, "x.spice")
            pytest.fail(why)


def test_area_from_fixed_bbox(tmp_path):
    m = tmp_path / "c.mag"
    m.write_text("magic\ntech sky130A\nmagscale 1 2\nstring FIXED_BBOX 0 0 276 544\n")
    assert K.mag_area(m) == pytest.approx(1.38 * 2.72)
    m.write_text("magic\ntech sky130A\nmagscale 1 2\n")
    with pytest.raises(K.KitError, match="no FIXED_BBOX"):
        K.mag_area(m)


def test_kit_area_from_the_mag_is_the_lefs():
    from fustr.char.report import kit_area
    for c in K.comparison_cells():
        assert K.area(c) == pytest.approx(kit_area(c), abs=1e-4), c


# ---- extraction (Magic) --------------------------------------------------------------

def test_kit_inv_1_extracted_has_resistors_and_the_kit_devices(tmp_path, need):
    need("magic", "setarch", files=[KITMAG / f"{INV1}.mag"])
    r = K.extract_kit(INV1, tmp_path / "inv_1")
    net = Path(r["netlist"])
    assert net.parent == tmp_path / "inv_1" and net.name == f"{INV1}__rc.spice"
    lines = E.logical_lines(net.read_text())
    assert E.resistor_count(lines) >= 5 and r["resistors"] == E.resistor_count(lines)
    assert lines[2].startswith(f".subckt {INV1}__rc ")
    # W/L read back from the simulated netlist: the kit's N 0.65 / P 1.0
    _, devs = E.parse(net, f"{INV1}__rc")
    assert K.layout_devices(devs) == [(N, 0.65, 0.15), (P, 1.0, 0.15)]
    assert K.layout_devices(devs) == K.schematic_devices(INV1)
    # the .mag was copied into the run folder and extracted there
    assert (tmp_path / "inv_1" / f"{INV1}.mag").read_bytes() == (KITMAG / f"{INV1}.mag").read_bytes()
    # a second call reuses the record; force extracts again, the same netlist
    text = net.read_text()
    assert K.extract_kit(INV1, tmp_path / "inv_1") == r
    assert Path(K.extract_kit(INV1, tmp_path / "inv_1", force=True)["netlist"]).read_text() == text


def test_every_kit_cell_of_the_comparison_extracts(tmp_path, need):
    need("magic", "setarch", files=[KITMAG / f"{c}.mag" for c in K.comparison_cells()])
    for c in K.comparison_cells():
        r = K.extract_kit(c, tmp_path / c)
        assert r["resistors"] > 0, c
        _, devs = E.parse(Path(r["netlist"]), c + K.SUFFIX)
        assert K.layout_devices(devs) == K.schematic_devices(c), c


KIT_EXTRACT = r"""
import sys
from pathlib import Path
from fustr.char import kit as K
try:
    K.extract_kit(sys.argv[1], Path(sys.argv[2]), force=True)
except K.KitError as e:
    print("KIT_ERROR", e)
    sys.exit(3)
print("EXTRACTED")
"""


def test_planted_extraction_without_the_top_cell_selected_fails_for_the_kit(tmp_path, planted, need):
    need("magic", "setarch", files=[KITMAG / f"{INV1}.mag"])
    copy = planted.copy("no_select_top", tmp_path / "copy")
    p = run_in(copy, ["-c", KIT_EXTRACT, INV1, str(tmp_path / "w")])
    assert p.returncode == 3, p.stdout + p.stderr
    assert f"KIT_ERROR {INV1}: the R+C netlist" in p.stdout and "has no resistor" in p.stdout


def test_missing_kit_is_one_line_naming_pdk_root(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    r = subprocess.run([sys.executable, "-m", "fustr.char.kit", INV1], cwd=ROOT,
                       env=dict(os.environ, PDK_ROOT=str(nokit)), capture_output=True, text=True)
    assert r.returncode == 2
    assert "Traceback" not in r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    assert f"PDK_ROOT={nokit}" in lines[0] and "no kit layout folder" in lines[0]


# ---- the benches' circuits (built, not run) --------------------------------------------

DECKS = r"""
import json, sys
from pathlib import Path
from fustr.char.row import Row, pdk, bench
from fustr.char.extract import extract, resistor_count
from fustr.char.benches import Session
row = Row.load("hd272", sys.argv[1])
recs = {c: extract(row, c) for c in ("inv_1", "buf_2")}
s = Session(row, "tt", list(recs), recs, None)
out = {}
for c, r in recs.items():
    s.begin("kit comparison", c)
    s.kit_static(c, r)
s.begin("kit OR trees", "kit_or8")
s.kit_or(8)
s.begin("kit OR trees", "kit_or16")
s.kit_or(16)
for c in s.circuits:
    d = c["deck"]
    txt = d.text(["tran 1p 1n"])
    out[c["name"]] = {"kit_lib": d.kit, "kit_spice_read": str(pdk(bench()["kit_spice"])) in txt,
                      "includes": {p: resistor_count(Path(p).read_text().splitlines()) for p in d.includes},
                      "insts": [ln for ln in d.lines if ln.startswith("X")]}
print(json.dumps(out))
"""


def decks(root, tmp_path):
    p = subprocess.run([sys.executable, "-c", DECKS, str(MAG)], cwd=root, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1"))
    assert p.returncode == 0, p.stdout + p.stderr
    import json
    return json.loads(p.stdout.splitlines()[-1])


def kit_decks_ok(D, root):
    """The kit side of bench K and of the kit OR trees: the R+C netlists of
    fustr.char.kit under <root>/build/kit (resistors in each), never the
    kit's schematic library."""
    kit_build = Path(root) / "build" / "kit"
    problems = []
    for name, d in D.items():
        if d["kit_lib"] or d["kit_spice_read"]:
            problems.append(f"{name}: reads the kit's schematic netlist")
        kit_nets = [p for p in d["includes"] if Path(p).parent.parent == kit_build]
        if not kit_nets:
            problems.append(f"{name}: no extracted kit netlist")
        problems += [f"{name}: {p} has no resistor" for p in kit_nets if d["includes"][p] == 0]
        for ln in d["insts"]:
            sub = ln.split()[-1]
            if sub.startswith("sky130_fd_sc_hd__") and not sub.endswith(K.SUFFIX):
                problems.append(f"{name}: instance of the schematic cell {sub}")
    return problems


def test_bench_k_and_kit_or_simulate_the_extracted_kit_cells(tmp_path, need):
    need("magic", "setarch", files=[MAG / "fustr_hd__inv_1.mag", MAG / "fustr_hd__buf_2.mag"])
    D = decks(ROOT, tmp_path)
    assert set(D) == {"kit_comparison_inv_1", "kit_comparison_buf_2", "kit_OR_trees_kit_or8",
                      "kit_OR_trees_kit_or16"}
    assert kit_decks_ok(D, ROOT) == []
    # ours and the kit's counterpart side by side; the kit's is <cell>__rc
    ins = D["kit_comparison_inv_1"]["insts"]
    assert [ln.split()[-1] for ln in ins] == ["fustr_hd__inv_1", f"{INV1}__rc"]
    assert len(D["kit_OR_trees_kit_or16"]["insts"]) == (4 + 1) * 2


def test_planted_kit_from_its_schematic_netlist_is_caught(tmp_path, planted, need):
    need("magic", "setarch", files=[MAG / "fustr_hd__inv_1.mag", MAG / "fustr_hd__buf_2.mag"])
    copy = planted.copy("kit_schematic", tmp_path / "copy")
    problems = kit_decks_ok(decks(copy, tmp_path), copy)
    assert "kit_comparison_inv_1: reads the kit's schematic netlist" in problems
    assert "kit_comparison_inv_1: no extracted kit netlist" in problems
    assert f"kit_comparison_inv_1: instance of the schematic cell {INV1}" in problems


# ---- the benches' pin checks (fake kit records, nothing run) ------------------------------

def fake(tmp_path, cell, ports):
    net = tmp_path / f"{cell}.spice"
    net.write_text(f".subckt {cell}__rc {' '.join(ports)}\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    return {"cell": cell, "full": cell + K.SUFFIX, "ports": ports, "netlist": str(net), "resistors": 1}


def test_kit_counterpart_must_have_our_pins(tmp_path, monkeypatch):
    from fustr.char import benches
    sup = ["VGND", "VNB", "VPB", "VPWR"]
    monkeypatch.setattr(benches, "extract_kit", lambda kc: fake(tmp_path, kc, ["A", "Y"] + sup))
    assert benches.kit_record(INV1, "inv_1")["ports"][:2] == ["A", "Y"]
    for ports in (["A", "X"], ["A"], ["A", "Y", "B"]):
        monkeypatch.setattr(benches, "extract_kit", lambda kc, p=ports: fake(tmp_path, kc, p + sup))
        with pytest.raises(ValueError, match=f"kit counterpart {INV1} of inv_1: pins"):
            benches.kit_record(INV1, "inv_1")


@pytest.mark.parametrize("count,ok", [(1, False), (2, True), (3, False)])
def test_kit_or_tree_needs_one_first_level_cell_per_second_level_input(tmp_path, monkeypatch, count, ok):
    from fustr.char import benches
    from fustr.char.row import Row
    sup = ["VGND", "VNB", "VPB", "VPWR"]
    recs = {"nor4": fake(tmp_path, "nor4", ["A", "B", "C", "D", "Y"] + sup),
            "nand2": fake(tmp_path, "nand2", ["A", "B", "Y"] + sup)}
    monkeypatch.setattr(benches, "kit_record", lambda kc, ours=None: recs[kc])
    monkeypatch.setitem(benches.KIT_OR, 8, {"t": ("nor4", count, "nand2")})
    s = benches.Session(Row.load("hd272"), "tt", [], {}, None)
    s.begin("kit OR trees", "kit_or8")
    if ok:
        s.kit_or(8)
        assert [ln.split()[-1] for ln in s.deck.lines if ln.startswith("X")] == ["nor4__rc"] * 2 + ["nand2__rc"]
    else:
        with pytest.raises(ValueError, match=f"kit OR tree t: {count} first-level cells, 2 inputs of nand2"):
            s.kit_or(8)
