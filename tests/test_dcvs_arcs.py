"""DCVS data arcs and arcs from every input (issue 15 item 1; docs/domino_timing.md section 8).

* The derivation of the DCVS data arcs (fustr.char.cellinfo.dcvs_arcs, switch level
  on the transistor list of fustr/circuits.py) against truth tables written out by
  hand below: every (input rail, state of the other inputs) -> output rail, with its
  `when`; timing_sense positive_unate.  A swapped `when` or a flipped sense fails
  (checked on the comparison itself, and by the mutations of tests/mutations/char.yaml
  gate char.dcvs_arcs).
* Every logic cell of every committed Liberty file has an arc from every input pin
  (both rails of a DCVS input, CLK of a clocked cell) to some output.  This fails
  on the views committed before issue 15 (DCVS cells: CLK only) until `make char`
  rewrites them.
* The three corner files of a row carry the same arcs (OpenSTA STA-1111 otherwise).
* The Verilog models carry the Liberty arcs: (from, to, condition) of every
  delay arc of the tt Liberty = the specify paths of the model; a written pair
  from synthetic results (conditional paths) and the committed views.
* ngspice: dcvs_xor2_1 at tt, CI tables: every derived arc measured at every
  table point (delay, transition, energy), and written to the Liberty with its
  when and sdf_cond.
"""
import copy
import re
from pathlib import Path

import pytest

from fustr import circuits as C
from fustr.char import cellinfo as ci
from fustr.char import liberty, verilog, views
from fustr.char.row import Row
from fustr.layout import ROOT

# ---------------------------------------------------------------- truth tables (by hand)
# rows: input rail that rises, rails of the other inputs high (the state, `when`), output rail that rises.
# An (input, state) missing from a table has no arc: the rail completes no path there (dcvs_and2_1:
# B with A_N high: X_N has already risen through A_N alone).
TRUTH = {
    "dcvs_and2_1": """
        A     B      X
        A     B_N    X_N
        A_N   B      X_N
        A_N   B_N    X_N
        B     A      X
        B_N   A      X_N
    """,
    "dcvs_xor2_1": """
        A     B_N    X
        A     B      X_N
        A_N   B_N    X_N
        A_N   B      X
        B     A_N    X
        B     A      X_N
        B_N   A_N    X_N
        B_N   A      X
    """,
    "dcvs_xor3_1": """
        A     B_N&C_N    X
        A     B_N&C      X_N
        A     B&C_N      X_N
        A     B&C        X
        A_N   B_N&C_N    X_N
        A_N   B_N&C      X
        A_N   B&C_N      X
        A_N   B&C        X_N
        B     A_N&C_N    X
        B     A_N&C      X_N
        B     A&C_N      X_N
        B     A&C        X
        B_N   A_N&C_N    X_N
        B_N   A_N&C      X
        B_N   A&C_N      X
        B_N   A&C        X_N
        C     A_N&B_N    X
        C     A_N&B      X_N
        C     A&B_N      X_N
        C     A&B        X
        C_N   A_N&B_N    X_N
        C_N   A_N&B      X
        C_N   A&B_N      X
        C_N   A&B        X_N
    """,
    "dcvs_mux2_1": """
        A0    A1_N&S_N   X
        A0    A1&S_N     X
        A0_N  A1_N&S_N   X_N
        A0_N  A1&S_N     X_N
        A1    A0_N&S     X
        A1    A0&S       X
        A1_N  A0_N&S     X_N
        A1_N  A0&S       X_N
        S     A0_N&A1_N  X_N
        S     A0_N&A1    X
        S     A0&A1_N    X_N
        S     A0&A1      X
        S_N   A0_N&A1_N  X_N
        S_N   A0_N&A1    X_N
        S_N   A0&A1_N    X
        S_N   A0&A1      X
    """,
}
DCVS = list(TRUTH)


def truth(cell):
    """{(related, when): (output, sense)} of a hand table."""
    out = {}
    for ln in TRUTH[cell].strip().splitlines():
        rel, when, o = ln.split()
        assert (rel, when) not in out, f"{cell}: {rel} when {when} twice in the table"
        out[(rel, when)] = (o, "positive_unate")
    return out


def derived(arcs):
    return {(a["related"], a["when"]): (a["pin"], a["sense"]) for a in arcs}


def arc_mismatches(cell, arcs):
    """What differs between derived arcs and the cell's hand table (empty: equal)."""
    want, got = truth(cell), derived(arcs)
    bad = [f"{k[0]} when {k[1]}: derived {got.get(k)}, table {want.get(k)}"
           for k in sorted(set(want) | set(got)) if want.get(k) != got.get(k)]
    if len(got) != len(arcs):
        bad.append(f"{len(arcs)} arcs but {len(got)} distinct (related, when)")
    return bad


@pytest.mark.parametrize("cell", DCVS)
def test_dcvs_arcs_match_the_truth_table(cell):
    arcs = ci.dcvs_arcs(cell)
    assert not arc_mismatches(cell, arcs), arc_mismatches(cell, arcs)
    for a in arcs:
        # the condition in Verilog / SDF syntax is the same rails as the Liberty when
        assert a["cond"].split(" & ") == a["when"].split("&"), a
        # the state is every other true input, and the when its rails
        p = a["related"][:-2] if a["related"].endswith("_N") else a["related"]
        assert sorted(a["state"]) == sorted(q for q in ci.true_inputs(cell) if q != p), a
        assert sorted(a["when"].split("&")) == sorted(q if v else q + "_N" for q, v in a["state"].items()), a


@pytest.mark.parametrize("cell", DCVS)
def test_every_rail_of_every_input_has_an_arc(cell):
    rel = {a["related"] for a in ci.dcvs_arcs(cell)}
    assert rel == set(ci.inputs(cell)), sorted(set(ci.inputs(cell)) - rel)


@pytest.mark.parametrize("cell", DCVS)
def test_arc_comparison_fails_on_a_swapped_when(cell):
    arcs = copy.deepcopy(ci.dcvs_arcs(cell))
    # two arcs of one rail to different outputs, their conditions exchanged
    x, y = next((x, y) for x in arcs for y in arcs if x["related"] == y["related"] and x["pin"] != y["pin"])
    x["when"], y["when"] = y["when"], x["when"]
    assert arc_mismatches(cell, arcs)


@pytest.mark.parametrize("cell", DCVS)
@pytest.mark.parametrize("field, value", [("sense", "negative_unate"), ("pin", None)])
def test_arc_comparison_fails_on_a_flipped_sense_or_output(cell, field, value):
    arcs = copy.deepcopy(ci.dcvs_arcs(cell))
    a = arcs[len(arcs) // 2]
    a[field] = value or ("X_N" if a["pin"] == "X" else "X")
    assert arc_mismatches(cell, arcs)


def test_arc_comparison_fails_on_a_missing_or_extra_arc():
    arcs = ci.dcvs_arcs("dcvs_xor2_1")
    assert arc_mismatches("dcvs_xor2_1", arcs[1:])
    extra = dict(arcs[0], when="B")
    assert arc_mismatches("dcvs_xor2_1", arcs + [extra])


def _patched(monkeypatch, cell, edit):
    """A copy of the cell's circuit, its device list edited, in circuits.CELLS."""
    c = copy.deepcopy(C.CELLS[cell])
    c["devices"] = edit(c["devices"])
    monkeypatch.setitem(C.CELLS, cell, c)


def test_derivation_refuses_a_rail_driving_no_output(monkeypatch):
    _patched(monkeypatch, "dcvs_xor2_1", lambda ds: [d for d in ds if d[0] != "MNO1"])
    with pytest.raises(ValueError, match="D1 drives no output"):
        ci.dcvs_arcs("dcvs_xor2_1")


def test_derivation_refuses_a_tree_against_its_function(monkeypatch):
    # the D1 and D0 branches of A exchanged: the tree computes XNOR, the function says XOR
    swap = {"MNT2": "D0", "MNT3": "D0", "MNT4": "D1", "MNT5": "D1"}
    _patched(monkeypatch, "dcvs_xor2_1",
             lambda ds: [(d[0], d[1], swap.get(d[0], d[2])) + tuple(d[3:]) for d in ds])
    with pytest.raises(ValueError, match="the function gives"):
        ci.dcvs_arcs("dcvs_xor2_1")


def test_derivation_refuses_a_tree_that_discharges_both_rails(monkeypatch):
    # an extra device: D0 discharged by A through NB0 as well as D1
    _patched(monkeypatch, "dcvs_xor2_1",
             lambda ds: ds + [("MNTX", "nfet_01v8", "D0", "A", "NB0", "VNB", 0.42, 0.15)])
    with pytest.raises(ValueError, match="discharges both rails"):
        ci.dcvs_arcs("dcvs_xor2_1")


def test_derivation_only_for_dcvs():
    with pytest.raises(ValueError, match="not a DCVS cell"):
        ci.dcvs_arcs("dom_or4_1")


# ---------------------------------------------------------------- Liberty: arcs from every input

LIBS = sorted((ROOT / "views").glob("*/lib/*.lib"))


def uncovered(tree) -> tuple[int, list[str]]:
    """(logic cells read, [what is missing]): every input pin of a logic cell
    (static, domino, DCVS; both rails; CLK; not the bias pin VBK) must be the
    related_pin of a delay arc (not a constraint) of some output, and the cell's
    Liberty pins must be its pins in fustr/circuits.py."""
    n, bad = 0, []
    for cg in tree["groups"][0]["groups"]:
        if cg["name"] != "cell":
            continue
        full = cg["args"].strip('"')
        short = full.split("__", 1)[1]
        if short not in C.CELLS:
            bad.append(f"{full}: not a cell of fustr/circuits.py")
            continue
        if ci.kind(short) not in ("static", "domino", "dcvs"):
            continue
        n += 1
        pins = {pg["args"].strip('"'): pg for pg in cg["groups"] if pg["name"] == "pin"}
        if sorted(pins) != sorted(C.CELLS[short]["pins"]):
            bad.append(f"{full}: pins {sorted(pins)}, circuits.py {sorted(C.CELLS[short]['pins'])}")
        related = set()
        for p, pg in pins.items():
            if pg["attrs"].get("direction") != "output":
                continue
            for tg in pg["groups"]:
                typ = tg["attrs"].get("timing_type", "combinational")
                if tg["name"] == "timing" and typ in ("combinational", "rising_edge", "falling_edge") \
                        and any(t["name"] in ("cell_rise", "cell_fall") for t in tg["groups"]):
                    related.add(tg["attrs"].get("related_pin"))
        for p, pg in pins.items():
            if pg["attrs"].get("direction") == "input" and p != "VBK" and p not in related:
                bad.append(f"{full}: no arc from input {p} to any output")
    if n == 0:
        bad.append("no logic cell in the file")
    return n, bad


@pytest.mark.parametrize("lib", LIBS, ids=[f"{p.parent.parent.name}-{p.stem}" for p in LIBS])
def test_every_input_of_every_logic_cell_has_an_arc(lib):
    """Committed Liberty files: fails on the DCVS cells of views committed before
    issue 15 (arcs from CLK only) until the views are regenerated."""
    n, bad = uncovered(liberty.parse(lib.read_text()))
    assert not bad, f"{lib.relative_to(ROOT)}: {len(bad)} problem(s):\n" + "\n".join(bad)


def test_liberty_files_found():
    rows = {p.parent.parent.name for p in LIBS}
    assert "hd272" in rows and len(LIBS) >= 3, LIBS


def _result(cell, data_arcs=True):
    """A made-up characterisation result of a DCVS cell with the CLK arcs and
    (data_arcs) the derived data arcs, one table point."""
    pt = {"delay": 1e-10, "trans": 5e-11, "energy": 1e-14}
    pts = {(0, 0): {"rise": dict(pt), "fall": dict(pt)}}
    arcs = [{"related": "CLK", "pin": o, "sense": "positive_unate", "type": "combinational", "points": pts}
            for o in ci.outputs(cell)]
    if data_arcs:
        for k, a in enumerate(ci.dcvs_arcs(cell)):
            p = {"delay": 1e-10 + k * 1e-12, "trans": 5e-11, "energy": 1e-14}
            arcs.append({"related": a["related"], "pin": a["pin"], "sense": a["sense"], "type": "combinational",
                         "when": a["when"], "cond": a["cond"], "points": {(0, 0): {"rise": p}}, "rise_only": True})
    caps = {p: {"c": 1e-15, "rise": 1e-15, "fall": 1e-15, "rise_when": f"{p} rising", "fall_when": f"{p} falling"} for p in ci.inputs(cell) + ["CLK"]}
    return {"slews": [80e-12], "loads": [5e-15], "arcs": arcs, "pincaps": caps, "constraint_slews": [2e-11],
            "min_pulse": {"high": {"values": [1e-10]}, "low": {"values": [1e-10]}},
            "leakage": [{"when": "!CLK", "value": 1e-11}]}


def _lib_text(cell, r):
    return "library (x) {\n" + "\n".join(liberty.cell_group(cell, r, 10.0, f"fustr_hd__{cell}")) + "\n}\n"


@pytest.mark.parametrize("cell", DCVS)
def test_coverage_check_on_written_liberty(cell):
    """The check itself: a Liberty written with the data arcs passes; without
    them (CLK arcs only, the views before issue 15) it names every data rail;
    one rail's groups removed, it names that rail."""
    n, bad = uncovered(liberty.parse(_lib_text(cell, _result(cell))))
    assert n == 1 and not bad, bad
    n, bad = uncovered(liberty.parse(_lib_text(cell, _result(cell, data_arcs=False))))
    assert sorted(bad) == sorted(f"fustr_hd__{cell}: no arc from input {p} to any output" for p in ci.inputs(cell))
    r = _result(cell)
    gone = ci.inputs(cell)[1]                      # the first complement rail (A_N / A0_N)
    r["arcs"] = [a for a in r["arcs"] if a["related"] != gone]
    n, bad = uncovered(liberty.parse(_lib_text(cell, r)))
    assert bad == [f"fustr_hd__{cell}: no arc from input {gone} to any output"], bad


def test_coverage_check_fails_on_an_empty_or_foreign_file():
    assert uncovered(liberty.parse("library (x) {\n}\n"))[1] == ["no logic cell in the file"]
    text = _lib_text("dcvs_xor2_1", _result("dcvs_xor2_1")).replace("fustr_hd__dcvs_xor2_1", "fustr_hd__nand9")
    assert "not a cell of fustr/circuits.py" in uncovered(liberty.parse(text))[1][0]


@pytest.mark.parametrize("cell", DCVS)
def test_written_liberty_carries_when_and_sdf_cond(cell):
    tree = liberty.parse(_lib_text(cell, _result(cell)))
    got = set()
    for pg in tree["groups"][0]["groups"][0]["groups"]:
        if pg["name"] != "pin":
            continue
        for tg in pg["groups"]:
            if tg["attrs"].get("related_pin") not in (None, "CLK") and tg["name"] == "timing":
                assert tg["attrs"]["timing_sense"] == "positive_unate"
                assert sorted(t["name"] for t in tg["groups"]) == ["cell_rise", "rise_transition"]
                got.add((tg["attrs"]["related_pin"], tg["attrs"]["when"], pg["args"].strip('"'),
                         tg["attrs"]["sdf_cond"]))
            if tg["name"] == "internal_power" and tg["attrs"].get("related_pin") != "CLK":
                assert tg["attrs"].get("when"), tg["attrs"]      # one internal_power per state
    want = {(a["related"], a["when"], a["pin"], a["cond"]) for a in ci.dcvs_arcs(cell)}
    assert got == want


# ---------------------------------------------------------------- corners congruent

def arc_set(tree):
    """{(cell, pin, related_pin, timing_type, when, tables)} of a Liberty tree."""
    out = set()
    for cg in tree["groups"][0]["groups"]:
        if cg["name"] != "cell":
            continue
        for pg in cg["groups"]:
            if pg["name"] != "pin":
                continue
            for tg in pg["groups"]:
                if tg["name"] == "timing":
                    out.add((cg["args"], pg["args"], tg["attrs"].get("related_pin"), tg["attrs"].get("timing_type"),
                             tg["attrs"].get("when"), tuple(sorted(t["name"] for t in tg["groups"]))))
    return out


# domkb_or8_1 is out of the release (tests/test_sta_domino.py KNOWN_MISS): at ss no hold offset
# passes, so the ss file has no hold_rising group on its inputs and the corners differ there.
KNOWN_MISS = {"domkb_or8_1": "domkb_or8_1 out of the release: no hold_rising at ss (a row of the unmet list)"}


def _corner_params():
    out = []
    for row in sorted({p.parent.parent.name for p in LIBS}):
        out.append(pytest.param(row, None, id=f"{row}-others"))
        tt = next((ROOT / "views" / row / "lib").glob("*tt_025C_1v80.lib")).read_text()
        for c in (c for c in KNOWN_MISS if f"__{c}\"" in tt):
            out.append(pytest.param(row, c, id=f"{row}-{c}",
                                    marks=pytest.mark.xfail(strict=True, reason=KNOWN_MISS[c])))
    return out


@pytest.mark.parametrize("row, only", _corner_params())
def test_corner_files_carry_the_same_arcs(row, only):
    """Every timing group (cell, pin, related pin, type, when, tables) in all three
    corner files of a row; the cells of KNOWN_MISS each in their own strict case."""
    files = sorted((ROOT / "views" / row / "lib").glob("*.lib"))
    assert len(files) == 3, files
    keep = (lambda c: c.strip('"').split("__", 1)[1] == only) if only else \
        (lambda c: c.strip('"').split("__", 1)[1] not in KNOWN_MISS)
    sets = {f.name: {x for x in arc_set(liberty.parse(f.read_text())) if keep(x[0])} for f in files}
    first = files[0].name
    assert sets[first], f"{row}: no timing group read"
    for f, s in sets.items():
        assert s == sets[first], f"{row}: {f} and {first} differ: {sorted(s ^ sets[first], key=str)[:10]}"


def test_corner_congruence_check_sees_one_arc_less():
    a = arc_set(liberty.parse(_lib_text("dcvs_xor2_1", _result("dcvs_xor2_1"))))
    r = _result("dcvs_xor2_1")
    r["arcs"].pop()
    assert arc_set(liberty.parse(_lib_text("dcvs_xor2_1", r))) != a


# ---------------------------------------------------------------- Liberty and Verilog carry the same arcs

SPEC = re.compile(r"^\s*(?:if \((?P<cond>[^)]*)\) )?\((?P<a>\w+) => (?P<b>\w+)\) = \(")


def liberty_paths(tree) -> dict:
    """{cell: {(related, pin, sdf_cond or None)}} of the delay arcs."""
    out = {}
    for cg in tree["groups"][0]["groups"]:
        if cg["name"] != "cell":
            continue
        s = out.setdefault(cg["args"].strip('"'), set())
        for pg in cg["groups"]:
            if pg["name"] != "pin":
                continue
            for tg in pg["groups"]:
                if tg["name"] == "timing" and tg["attrs"].get("timing_type", "combinational") in (
                        "combinational", "rising_edge", "falling_edge"):
                    s.add((tg["attrs"]["related_pin"], pg["args"].strip('"'), tg["attrs"].get("sdf_cond")))
    return out


def verilog_paths(text) -> set:
    """{(from, to, condition or None)} of a model's specify paths; a line with
    '=>' that is not read fails."""
    out = set()
    for ln in text.splitlines():
        if "=>" not in ln:
            continue
        m = SPEC.match(ln)
        assert m, f"specify line not read: {ln!r}"
        out.add((m.group("a"), m.group("b"), m.group("cond")))
    return out


@pytest.mark.parametrize("cell", DCVS)
def test_written_verilog_carries_the_liberty_arcs(cell):
    r = _result(cell)
    lp = liberty_paths(liberty.parse(_lib_text(cell, r)))[f"fustr_hd__{cell}"]
    v = verilog.model(cell, f"fustr_hd__{cell}", views.tt_timing(cell, r))
    vp = verilog_paths(v)
    assert vp == lp, f"Liberty only {sorted(lp - vp, key=str)}, Verilog only {sorted(vp - lp, key=str)}"
    assert sum(1 for x in vp if x[2]) == len(ci.dcvs_arcs(cell))
    # the comparison sees a path lost
    first = next(ln for ln in v.splitlines() if ln.strip().startswith("if (") and "=>" in ln)
    assert verilog_paths(v.replace(first + "\n", "")) != lp


def test_written_verilog_compiles_with_conditional_paths(tmp_path, need):
    need("iverilog")
    paths = []
    for cell in DCVS:
        p = tmp_path / f"fustr_hd__{cell}.v"
        p.write_text(verilog.model(cell, f"fustr_hd__{cell}", views.tt_timing(cell, _result(cell))))
        paths.append(p)
    ok, msg = verilog.compile_check(paths)
    assert ok, msg


@pytest.mark.parametrize("row", sorted({p.parent.parent.name for p in LIBS}))
def test_committed_verilog_carries_the_tt_liberty_arcs(row):
    tt = next((ROOT / "views" / row / "lib").glob("*tt_025C_1v80.lib"))
    lp = liberty_paths(liberty.parse(tt.read_text()))
    assert lp, tt
    for full, want in sorted(lp.items()):
        v = ROOT / "views" / row / "verilog" / f"{full}.v"
        assert v.exists(), v
        got = verilog_paths(v.read_text())
        assert got == want, f"{v.name}: Liberty only {sorted(want - got, key=str)}, " \
                            f"Verilog only {sorted(got - want, key=str)}"


# ---------------------------------------------------------------- ngspice: the arcs are measured

ROW = Row.load("hd272")


def test_dcvs_xor2_tt_data_arcs_measured(tmp_path, need):
    """dcvs_xor2_1 at tt, CI tables (2 slews x 2 loads), tables only: the 8
    derived arcs each measured at every point (delay and transition > 0, an
    energy), in derivation order after the CLK arcs, and written with their
    when.  The extracted layout of the row (build/hd272/mag) is needed."""
    need("ngspice", "magic", files=[ROW.mag("dcvs_xor2_1")])
    from fustr.char.extract import extract
    from fustr.char.libchar import Char
    cell = "dcvs_xor2_1"
    rec = extract(ROW, cell, outdir=tmp_path / "ext")
    ch = Char("tt", cell, rec, ci_mode=True)
    r = ch.characterise(tmp_path / "run", tables_only=True)
    data = [a for a in r["arcs"] if a["related"] != "CLK"]
    want = ci.dcvs_arcs(cell)
    assert [(a["related"], a["pin"], a["when"]) for a in data] == [(a["related"], a["pin"], a["when"]) for a in want]
    npts = len(ch.slews) * len(ch.loads)
    for a in data:
        assert a["rise_only"] and a["sense"] == "positive_unate"
        assert len(a["points"]) == npts, (a["related"], a["when"], sorted(a["points"]))
        for pt, m in a["points"].items():
            e = m["rise"]
            assert e["delay"] is not None and 0 < e["delay"] < 2e-9, (a["related"], a["when"], pt, e)
            assert e["trans"] is not None and 0 < e["trans"] < 5e-9, (a["related"], a["when"], pt, e)
            assert e["energy"] is not None, (a["related"], a["when"], pt, e)
        # a larger load is slower (same slew)
        assert a["points"][(0, 1)]["rise"]["delay"] > a["points"][(0, 0)]["rise"]["delay"], a["points"]
    r["pincaps"] = {p: {"c": 1e-15, "rise": 1e-15, "fall": 1e-15, "rise_when": f"{p} rising", "fall_when": f"{p} falling"} for p in ci.inputs(cell) + ["CLK"]}
    r["min_pulse"] = {"high": {"values": [1e-10] * 3}, "low": {"values": [1e-10] * 3}}
    r["constraint_slews"] = [2e-11, 2.5e-10, 1.5e-9]
    n, bad = uncovered(liberty.parse(_lib_text(cell, r)))
    assert n == 1 and not bad, bad


# ---------------------------------------------------------------- OpenSTA and `when` (the choice of section 8)

def _when_lib(arcs):
    """A throw-away Liberty: cell c, inputs A B C, output X without function,
    one combinational A->X arc per (when or None, sdf_cond or None, delay)."""
    def tab(name, v):
        return (f'{name} ("t") {{ index_1 ("0.01, 0.5"); index_2 ("0.001, 0.1"); '
                f'values ("{v}, {v}", "{v}, {v}"); }}')
    groups = []
    for when, sdf, d in arcs:
        groups.append("timing () { related_pin : \"A\"; "
                      + (f'when : "{when}"; ' if when else "") + (f'sdf_cond : "{sdf}"; ' if sdf else "")
                      + "timing_sense : positive_unate; timing_type : combinational; "
                      + " ".join(tab(n, v) for n, v in (("cell_rise", d), ("rise_transition", 0.05),
                                                         ("cell_fall", d), ("fall_transition", 0.05))) + " }")
    return ('library (w) { delay_model : table_lookup; time_unit : "1ns"; capacitive_load_unit (1, pf); '
            'voltage_unit : "1V"; current_unit : "1mA"; '
            'lu_table_template ("t") { variable_1 : input_net_transition; '
            'variable_2 : total_output_net_capacitance; index_1 ("0.01, 0.5"); index_2 ("0.001, 0.1"); } '
            'cell (c) { area : 1; pin (A) { direction : input; capacitance : 0.001; } '
            'pin (B) { direction : input; capacitance : 0.001; } pin (C) { direction : input; capacitance : 0.001; } '
            'pin (X) { direction : output; ' + " ".join(groups) + " } } }\n"
            # OpenSTA's reader wants one statement a line (on one line it reads no arc, silently)
            ).replace("; ", ";\n").replace("{ ", "{\n").replace("} ", "}\n")


def _when_sta(tmp_path, tag, arcs):
    """{case: A->X rise delay or None (no path)} with B unset, B=1, B=0; and the SDF OpenSTA writes."""
    import subprocess
    (tmp_path / f"{tag}.lib").write_text(_when_lib(arcs))
    (tmp_path / "top.v").write_text("module top (A, B, C, X); input A, B, C; output X; "
                                    "c u (.A(A), .B(B), .C(C), .X(X)); endmodule\n")
    rep = "report_checks -from [get_ports A] -rise_to [get_ports X] -format full -digits 4"
    script = [f"read_liberty {tmp_path / tag}.lib", f"read_verilog {tmp_path / 'top.v'}", "link_design top",
              "create_clock -name clk -period 4", "set_input_delay 0 -clock clk [get_ports {A B C}]",
              "set_output_delay 0 -clock clk [get_ports X]", 'puts "@@@ none"', rep,
              "set_case_analysis 1 [get_ports B]", 'puts "@@@ B1"', rep,
              "set_case_analysis 0 [get_ports B]", 'puts "@@@ B0"', rep, "unset_case_analysis [get_ports B]",
              f"write_sdf -no_timestamp -no_version {tmp_path / tag}.sdf", 'puts "@@@ END"']
    (tmp_path / f"{tag}.tcl").write_text("\n".join(script) + "\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / f"{tag}.tcl")], capture_output=True, text=True,
                       timeout=300)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "@@@ END" in out, out[-2000:]
    assert not [ln for ln in out.splitlines() if ln.startswith(("Error", "Warning"))], out
    parts = re.split(r"^@@@ (\S+)\n", out, flags=re.M)
    got = {}
    for k, text in zip(parts[1::2], parts[2::2]):
        if k == "END":
            continue
        m = re.search(r"^\s+(\d+\.\d+)\s+\d+\.\d+ \^ u/X \(c\)$", text, flags=re.M)
        assert m or "No paths found." in text, f"{k}: not read:\n{text}"
        got[k] = float(m.group(1)) if m else None
    return got, (tmp_path / f"{tag}.sdf").read_text()


def test_opensta_takes_the_worst_when_and_the_state_under_case_analysis(tmp_path, need):
    need("sta")
    # two states, either order: without case analysis the larger, under case analysis its own
    for arcs in ([("B", "B", 0.1), ("!B", "!B", 0.3)], [("!B", "!B", 0.3), ("B", "B", 0.1)],
                 [("B", "B", 0.3), ("!B", "!B", 0.1)]):
        got, sdf = _when_sta(tmp_path, "two", arcs)
        d = {w: v for w, _, v in arcs}
        assert got == {"none": max(d.values()), "B1": d["B"], "B0": d["!B"]}, (arcs, got)
        # sdf_cond is written as the COND of each IOPATH
        assert sdf.count("(COND B\n") == 1 and sdf.count("(COND !B\n") == 1, sdf
    # one state only: no path in the other
    got, _ = _when_sta(tmp_path, "one", [("B", "B", 0.1)])
    assert got == {"none": 0.1, "B1": 0.1, "B0": None}, got


def test_opensta_drops_an_unconditional_arc_beside_a_true_when(tmp_path, need):
    """Why section 8 never writes an unconditional data arc beside conditional
    ones: OpenSTA uses it as a default, dropped as soon as a when holds."""
    need("sta")
    got, sdf = _when_sta(tmp_path, "dflt", [("B", None, 0.1), ("!B", None, 0.3), (None, None, 0.5)])
    assert got == {"none": 0.5, "B1": 0.1, "B0": 0.3}, got
    got, _ = _when_sta(tmp_path, "dflt1", [(None, None, 0.2), ("B", None, 0.4)])
    assert got == {"none": 0.4, "B1": 0.4, "B0": 0.2}, got
    # a when without sdf_cond: plain IOPATHs, no COND (an SDF annotator cannot tell them apart)
    assert "COND" not in sdf and sdf.count("IOPATH A X") == 3, sdf


def test_points_to_retry_are_kept_per_state():
    """Char.missing keys an arc by (related, pin, when): two states of one rail
    pair are retried each on its own (a point missing in one is not taken for
    the other)."""
    from fustr.char.libchar import Char, arc_key
    ok = {"rise": {"delay": 1e-10, "trans": 5e-11}}
    res = {"arcs": [{"related": "A_N", "pin": "X_N", "when": "B", "rise_only": True, "points": {(0, 0): ok}},
                    {"related": "A_N", "pin": "X_N", "when": "B_N", "rise_only": True,
                     "points": {(0, 0): {"rise": {"delay": None, "trans": None}}}},
                    {"related": "CLK", "pin": "X", "points": {(0, 0): dict(ok, fall=ok["rise"])}}]}
    assert Char.missing(res) == {("A_N", "X_N", "B_N"): [(0, 0)]}
    assert arc_key(res["arcs"][2]) == ("CLK", "X", None)
