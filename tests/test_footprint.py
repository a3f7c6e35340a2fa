"""cell_footprint (issue 15 item 4): one data source (fustr/circuits.py
FOOTPRINTS), written by the characterised Liberty writer (fustr/char/liberty.py)
and the interim P&R Liberty (fustr/views/interim_lib.py).  The drives of one
function share a footprint (inv_1 / inv_4); buf_2 and clkinv_2 have their own;
each dynamic cell kind its own (dom_or8_1 / domkc_or8_1 not swappable).

With OpenROAD: both Liberty files, written from the data for every cell of the
hd272 row (the committed LEF; areas from the .mag files; the interim file's
pin capacitances and the characterised file's tables are made-up numbers here,
the footprints, functions and pins are the data's), are read and
`report_equiv_cells -match_cell_footprint` (the resizer's equivalence query
with footprint matching, as repair_design / repair_timing -match_cell_footprint
use it) shows inv_1 ~ inv_4, not clkinv_2, and dom_or8_1 alone; without footprint
matching OpenROAD groups by function alone (dom_or8_1 ~ domkc_or8_1 in the
interim file, which gives the dynamic outputs a function)."""
import re
import subprocess

import pytest

from fustr import circuits as C
from fustr.char import cellinfo as ci
from fustr.char import liberty
from fustr.char.row import Row, bench, pdk
from fustr.views import interim_lib as I

DYNAMIC = [c for c in C.CELLS if ci.kind(c) in ("domino", "dcvs")]


# ---- the data --------------------------------------------------------------------------------

def test_every_cell_has_a_footprint():
    assert set(C.FOOTPRINTS) == set(C.CELLS)
    assert all(isinstance(v, str) and re.fullmatch(r"[a-z0-9_]+", v) for v in C.FOOTPRINTS.values())


def test_drives_of_one_function_share_and_others_do_not():
    F = C.FOOTPRINTS
    assert F["inv_1"] == F["inv_4"]
    assert len({F["inv_1"], F["buf_2"], F["clkinv_2"]}) == 3
    assert F["dom_or8_1"] != F["domkc_or8_1"]
    assert len({F[c] for c in DYNAMIC}) == len(DYNAMIC)         # each dynamic cell kind its own
    assert not {F[c] for c in DYNAMIC} & {F[c] for c in C.CELLS if c not in DYNAMIC}


# ---- the writers ----------------------------------------------------------------------------------

def _static(cell):
    pt = {"delay": 1e-10, "trans": 5e-11, "energy": 1e-14}
    pts = {(i, j): {"rise": dict(pt), "fall": dict(pt)} for i in range(2) for j in range(2)}
    o = ci.outputs(cell)[0]
    sense = "positive_unate" if ci.expressions(cell)[o].strip() == "A" else "negative_unate"
    return {"slews": [20e-12, 80e-12], "loads": [1e-15, 4e-15],
            "arcs": [{"related": "A", "pin": o, "sense": sense, "type": "combinational", "points": pts}],
            "pincaps": {"A": {"c": 1e-15, "rise": 1e-15, "fall": 1e-15, "rise_when": "A rising", "fall_when": "A falling"}},
            "leakage": [{"when": "!A", "value": 1e-11}, {"when": "A", "value": 2e-11}]}


def _domino(cell):
    pt = {"delay": 1e-10, "trans": 5e-11, "energy": 1e-14}
    pts = {(i, j): {"rise": dict(pt), "fall": dict(pt)} for i in range(2) for j in range(2)}
    cs = bench()["liberty"]["constraint_slews"]
    tab = lambda v: {"values": [[v * (1 + i + j) for j in range(len(cs))] for i in range(len(cs))],
                     "how": [["interpolated"] * len(cs)] * len(cs)}
    ins = ci.inputs(cell)
    arcs = [{"related": "CLK", "pin": "X", "sense": "positive_unate", "type": "combinational", "points": pts}]
    arcs += [{"related": p, "pin": "X", "sense": "positive_unate", "type": "combinational",
              "points": pts, "rise_only": True} for p in ins]
    cons = {p: {"setup_rising": {"fall": tab(-1e-11)}, "hold_rising": {"fall": tab(1e-10)},
                "setup_falling": {"rise": tab(1e-10)}} for p in ins}
    return {"slews": [20e-12, 80e-12], "loads": [1e-15, 4e-15], "arcs": arcs,
            "pincaps": {p: {"c": 1e-15, "rise": 1e-15, "fall": 1e-15, "rise_when": f"{p} rising", "fall_when": f"{p} falling"} for p in ins + ["CLK"]},
            "constraints": cons, "constraint_slews": cs, "leakage": [{"when": "!CLK", "value": 1e-11}],
            "min_pulse": {"high": {"values": [1.2e-10, 4e-10, 2.5e-9]}, "low": {"values": [8e-11, 4e-10, 2.5e-9]}}}


CHAR_CELLS = ["inv_1", "inv_4", "clkinv_2", "buf_2", "dom_or8_1", "domkc_or8_1"]


def _char_lib(prefix="fustr_hd"):
    rows = {c: (_domino(c) if ci.kind(c) == "domino" else _static(c)) for c in CHAR_CELLS}
    return liberty.write(f"{prefix}__tt_025C_1v80", "tt", rows, {c: 1.0 for c in CHAR_CELLS},
                         lambda c: f"{prefix}__{c}")


def _footprints(text):
    """{cell: footprint} of a Liberty text (either writer's spacing)."""
    out, cell = {}, None
    for ln in text.splitlines():
        m = re.match(r'\s*cell \("?(\w+)"?\) \{', ln)
        if m:
            cell = m.group(1)
        m = re.match(r'\s*cell_footprint : "(\w+)" ?;', ln)
        if m:
            out[cell] = m.group(1)
    return out


@pytest.mark.parametrize("prefix", ["fustr_hd", "fustr_hs"])
def test_characterised_liberty_writes_the_footprint_of_the_data(prefix):
    fp = _footprints(_char_lib(prefix))
    assert fp == {f"{prefix}__{c}": f"{prefix}__{C.FOOTPRINTS[c]}" for c in CHAR_CELLS}


def _interim(cells, monkeypatch):
    monkeypatch.setattr(I, "_WIDTH", {c: 1.38 for c in cells})
    caps = {c: {p: 0.001 for p in C.CELLS[c]["pins"] if C.pin_direction(c, p) == "input"} for c in cells}
    return I.liberty(cells, caps)


def test_interim_liberty_writes_the_footprint_of_every_cell(monkeypatch):
    fp = _footprints(_interim(list(C.CELLS), monkeypatch))
    assert fp == {C.full_name(c): f"{C.LIB}__{C.FOOTPRINTS[c]}" for c in C.CELLS}


def test_a_cell_without_footprint_fails_both_writers(monkeypatch):
    monkeypatch.delitem(C.FOOTPRINTS, "inv_4")
    with pytest.raises(ValueError, match="inv_4: no cell_footprint"):
        _char_lib()
    with pytest.raises(ValueError, match="inv_4: no cell_footprint"):
        _interim(["inv_1", "inv_4"], monkeypatch)


# ---- OpenROAD -------------------------------------------------------------------------------------

def equiv_lists(log: str) -> dict:
    """{cell: [equivalent cells]} from `report_equiv_cells` output (cells
    marked '*' by -all are left out); a query without its list raises."""
    out = {}
    for m in re.finditer(r"The following (\d+) cells are equivalent to (\w+)( with matching cell_footprint)?:\n"
                         r"=+\n.*\n.*\n=+\n((?:.*\n)*?)-+\n", log):
        names = [ln.split()[0] for ln in m.group(4).splitlines() if ln.strip()]
        if len(names) != int(m.group(1)):
            raise ValueError(f"report_equiv_cells for {m.group(2)}: {m.group(1)} cells announced, {len(names)} listed")
        key = m.group(2) + (" footprint" if m.group(3) else "")
        out[key] = [n for n in names if not n.startswith("*")]
    return out


def _openroad(tmp_path, lib_text, queries):
    from fustr.layout import ROOT
    lef = ROOT / "lef" / "fustr_hd.lef"          # the committed LEF of the hd272 row
    (tmp_path / "t.lib").write_text(lib_text)
    cells = list(CHAR_CELLS)
    v = ["module t (a, clk, " + ", ".join(f"y{i}" for i in range(len(cells))) + ");",
         "  input a, clk;", "  output " + ", ".join(f"y{i}" for i in range(len(cells))) + ";"]
    for i, c in enumerate(cells):
        pins = [f".{p}(a)" for p in ci.inputs(c)] + ([".CLK(clk)"] if ci.clocked(c) else [])
        pins.append(f".{ci.outputs(c)[0]}(y{i})")
        v.append(f"  {C.full_name(c)} u{i} ({', '.join(pins)});")
    v.append("endmodule")
    (tmp_path / "t.v").write_text("\n".join(v) + "\n")
    tcl = [f"read_lef {pdk('sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef')}",
           f"read_lef {lef}", "read_liberty t.lib", "read_verilog t.v", "link_design t"]
    tcl += [f"report_equiv_cells {opt} {C.full_name(c)}" for c, opt in queries]
    (tmp_path / "t.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", "t.tcl"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300)
    assert p.returncode == 0 and "Error" not in p.stdout, p.stdout[-3000:] + p.stderr[-2000:]
    return equiv_lists(p.stdout)


Q = [("inv_1", "-match_cell_footprint"), ("inv_4", "-match_cell_footprint"),
     ("dom_or8_1", "-match_cell_footprint"), ("clkinv_2", "-match_cell_footprint"),
     ("inv_1", ""), ("dom_or8_1", "")]
P = C.full_name


def _row_cells():
    row = Row.load("hd272")
    return [c for c in C.CELLS if row.mag(c).exists()]


def test_openroad_interim_liberty_footprints_separate_the_dynamic_kinds(tmp_path, need, monkeypatch):
    need("openroad", files=[pdk("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")])
    cells = _row_cells()
    assert set(CHAR_CELLS) <= set(cells), "build/hd272/mag: run `make hd272`"
    from fustr.signoff import mag_width_um
    row = Row.load("hd272")
    monkeypatch.setattr(I, "_WIDTH", {c: mag_width_um(row.mag(c)) for c in cells})
    caps = {c: {p: 0.001 for p in C.CELLS[c]["pins"] if C.pin_direction(c, p) == "input"} for c in cells}
    eq = _openroad(tmp_path, I.liberty(cells, caps), Q)
    assert sorted(eq[P("inv_1") + " footprint"]) == [P("inv_1"), P("inv_4")]
    assert sorted(eq[P("inv_4") + " footprint"]) == [P("inv_1"), P("inv_4")]
    assert eq[P("clkinv_2") + " footprint"] == [P("clkinv_2")]
    assert eq[P("dom_or8_1") + " footprint"] == [P("dom_or8_1")]
    # without footprint matching OpenROAD goes by function alone: the kinds are "equivalent"
    assert P("domkc_or8_1") in eq[P("dom_or8_1")]
    assert P("clkinv_2") in eq[P("inv_1")]


def test_openroad_characterised_liberty_footprints(tmp_path, need):
    need("openroad", files=[pdk("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")])
    eq = _openroad(tmp_path, _char_lib(), Q)
    assert sorted(eq[P("inv_1") + " footprint"]) == [P("inv_1"), P("inv_4")]
    assert eq[P("clkinv_2") + " footprint"] == [P("clkinv_2")]
    assert eq[P("dom_or8_1") + " footprint"] == [P("dom_or8_1")]
    # the characterised dynamic cells carry no output function: equivalent to nothing even by function
    assert eq[P("dom_or8_1")] == [P("dom_or8_1")]


def test_openroad_sees_swappable_kinds_when_the_footprints_are_made_equal(tmp_path, need, monkeypatch):
    """The same query on a Liberty whose data gives domkc_or8_1 the footprint
    of dom_or8_1 (and clkinv_2 that of inv_1): they become swappable, so the
    queries above do test the footprints."""
    need("openroad", files=[pdk("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")])
    monkeypatch.setitem(C.FOOTPRINTS, "domkc_or8_1", C.FOOTPRINTS["dom_or8_1"])
    monkeypatch.setitem(C.FOOTPRINTS, "clkinv_2", C.FOOTPRINTS["inv_1"])
    cells = CHAR_CELLS
    caps = {c: {p: 0.001 for p in C.CELLS[c]["pins"] if C.pin_direction(c, p) == "input"} for c in cells}
    monkeypatch.setattr(I, "_WIDTH", {c: 1.38 for c in cells})
    eq = _openroad(tmp_path, I.liberty(cells, caps), Q)
    assert sorted(eq[P("dom_or8_1") + " footprint"]) == [P("dom_or8_1"), P("domkc_or8_1")]
    assert P("clkinv_2") in eq[P("inv_1") + " footprint"]


def test_equiv_report_parser_refuses_a_garbled_list():
    good = ("The following 2 cells are equivalent to fustr_hd__inv_1 with matching cell_footprint:\n"
            "=====\n  Cell  Area\n  (um^2)\n=====\nfustr_hd__inv_1  3.7\nfustr_hd__inv_4  6.2\n-----\n")
    assert equiv_lists(good) == {"fustr_hd__inv_1 footprint": ["fustr_hd__inv_1", "fustr_hd__inv_4"]}
    with pytest.raises(ValueError, match="2 cells announced, 1 listed"):
        equiv_lists(good.replace("fustr_hd__inv_4  6.2\n", ""))
    assert equiv_lists("no report here") == {}


RESIZE_V = """module rs (a, y);
  input a;
  output y;
  fustr_hd__inv_1 u_inv (.A(a), .Y(y));
endmodule
"""


def _with_footprints(text):
    """The committed Liberty with the cell_footprint line the writer now puts
    after `area` (liberty.footprint from the data), where it is not there yet."""
    def rep(m):
        cell = m.group(1)[len("fustr_hd__"):]
        return m.group(0) + f'\n        cell_footprint : "{liberty.footprint(cell, m.group(1))}";'
    if "cell_footprint" in text:
        return text
    out, n = re.subn(r'cell \("(fustr_hd__\w+)"\) \{\n        area : [0-9.]+;', rep, text)
    assert n == len(re.findall(r'^    cell \(', text, re.M)), "a cell group without its area line"
    return out


def _resize(tmp_path, lib_text, dont_touch, match):
    """repair_design on inv_1 driving 0.15 pF (slew and capacitance violations):
    the cell u_inv ends as, and the buffers inserted."""
    kit = pdk("sky130A/libs.ref/sky130_fd_sc_hd")
    from fustr.layout import ROOT
    (tmp_path / "our.lib").write_text(lib_text)
    (tmp_path / "rs.v").write_text(RESIZE_V)
    tcl = [f"read_lef {kit}/techlef/sky130_fd_sc_hd__nom.tlef", f"read_lef {kit}/lef/sky130_fd_sc_hd.lef",
           f"read_lef {ROOT / 'lef' / 'fustr_hd.lef'}", f"read_liberty {kit}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
           "read_liberty our.lib", "read_verilog rs.v", "link_design rs",
           "initialize_floorplan -die_area {0 0 40 40} -core_area {5 5 35 35} -site unithd", "make_tracks",
           "place_pins -hor_layers met3 -ver_layers met2", "global_placement -skip_io -density 0.6",
           "set_wire_rc -signal -layer met2", "estimate_parasitics -placement",
           "set_load 0.15 [get_ports y]", "set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports a]"]
    if dont_touch:
        tcl.append("set_dont_touch [get_cells u_inv]")
    tcl += [f"repair_design{' -match_cell_footprint' if match else ''}",
            'puts "FUSTR u_inv [get_property [get_lib_cells -of_objects [get_cells u_inv]] name]"',
            'puts "FUSTR instances [llength [get_cells *]]"']
    (tmp_path / "rs.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", "rs.tcl"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300)
    m1 = re.search(r"^FUSTR u_inv (\S+)$", p.stdout, re.M)
    m2 = re.search(r"^FUSTR instances (\d+)$", p.stdout, re.M)
    assert p.returncode == 0 and m1 and m2, p.stdout[-3000:] + p.stderr[-2000:]
    return m1.group(1), int(m2.group(1)) - 1


@pytest.mark.parametrize("dont_touch,match,cell", [
    (False, False, ("clkinv_2",)),          # by function alone: any inverter
    (False, True, ("inv_1", "inv_4")),      # footprint matching: a drive of inv only
    (True, False, ("inv_1",)),              # dont_touch: never resized
    (True, True, ("inv_1",))])
def test_openroad_resizer_swaps_within_the_footprint_and_not_a_dont_touch_instance(tmp_path, need, dont_touch,
                                                                                    match, cell):
    """OpenROAD repair_design on the committed tt Liberty of hd272 with the
    footprints of the data: inv_1 stays in its footprint (inv_1 or inv_4)
    with -match_cell_footprint, becomes clkinv_2 without it, is not resized
    when dont_touch; the driven net is buffered in every case (dont_touch on
    an instance does not cover its nets).  (On the Liberty before issue 15's
    R+C extraction the matched case upsized to inv_4; on the R+C Liberty the
    resizer keeps inv_1 and buffers, at 0.05-0.2 pF alike: which drive it
    picks is its choice, the footprint is the rule.)"""
    from fustr.layout import ROOT
    lib = ROOT / "views" / "hd272" / "lib" / "fustr_hd__tt_025C_1v80.lib"
    need("openroad", files=[lib, pdk("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")])
    got, buffers = _resize(tmp_path, _with_footprints(lib.read_text()), dont_touch, match)
    assert got in {C.full_name(c) for c in cell}, got
    assert buffers == 1


# ---- Yosys and dont_use (README: Synthesis and resizing) --------------------------------------------

YS_V = """module ys (input clk, input a, input [7:0] b, output y, output z);
  assign y = ~a;
  fustr_hd__dom_or8_1 u_or (.A0(b[0]), .A1(b[1]), .A2(b[2]), .A3(b[3]), .A4(b[4]), .A5(b[5]), .A6(b[6]),
                            .A7(b[7]), .CLK(clk), .X(z));
endmodule
"""


def _yosys(wd, lib_text):
    """synth + abc with the kit's tt Liberty beside `lib_text`: {cell: count}.
    Each Liberty in a folder of its own: Yosys 0.69 keeps the merged Liberty
    files of `abc -liberty` in a cache under /tmp keyed by their paths and
    modification times (whole seconds), so a file rewritten under the same
    name within a second is read as it was."""
    kit = pdk("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    wd.mkdir(parents=True)
    (wd / "our.lib").write_text(lib_text)
    (wd / "ys.v").write_text(YS_V)
    p = subprocess.run(["yosys", "-p", f"read_liberty -lib our.lib; read_verilog ys.v; synth -top ys -flatten; "
                                       f"abc -liberty {kit} -liberty our.lib; stat"],
                       cwd=wd, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    stat = p.stdout[p.stdout.rindex("Printing statistics"):]
    return {m.group(2): int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+((?:fustr|sky130)\w+)$", stat, re.M)}


def test_yosys_abc_leaves_dont_use_cells_and_keeps_a_hand_instance(tmp_path, need):
    """Our characterised Liberty (made-up tables, the writer's dont_use and
    footprints): abc maps ~a to our clkinv_2, and with `dont_use : true` added
    to our static cells to a kit inverter; the hand-instantiated dom_or8_1
    (dont_use) stays."""
    need("yosys", files=[pdk("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")])
    text = _char_lib()
    assert text.count("dont_use : true;") == 2                     # dom_or8_1, domkc_or8_1
    got = _yosys(tmp_path / "plain", text)
    assert got.get(P("dom_or8_1")) == 1 and got.get(P("clkinv_2")) == 1, got
    du = re.sub(r'(cell \("fustr_hd__(?:inv_1|inv_4|clkinv_2|buf_2)"\) \{\n)', r"\1        dont_use : true;\n", text)
    assert du.count("dont_use : true;") == 6
    got = _yosys(tmp_path / "dont_use", du)
    assert got.get(P("dom_or8_1")) == 1, got
    assert not any(c.startswith("fustr_hd__") and c != P("dom_or8_1") for c in got), got
    assert any(c.startswith("sky130_fd_sc_hd__") and "inv" in c for c in got), got
