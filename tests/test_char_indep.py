"""fustr.char.indep: the independent check of the constraint and min-pulse-width
entries of the clocked cells' Liberty.

Fast tests (no tool): the gate `verdict`, the judges of every entry kind on
synthetic measurements just inside and just outside each limit, the offset d,
the Liberty reading and the CLI's exits.  Tool test: the real check of
dom_or8_1 on views/hd272/lib tt and ss passes, and copies of the tt Liberty
with a planted fault (hold_rising halved, min pulse high doubled) fail."""
import re
import shutil
from pathlib import Path

import pytest

from fustr.char import indep as I

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


# ---------------------------------------------------------------------------
# verdict

def row(cell="dom_or8_1", lib="a.lib", entry="A0 hold_rising fall", expected="PASS", got="PASS", note=""):
    return {"cell": cell, "corner": "tt", "lib": lib, "entry": entry, "value": 0.1, "d": 0.025,
            "tau": 0.125 if expected == "PASS" else 0.075, "expected": expected, "got": got,
            "ok": got == expected, "note": note}


def good_rows():
    out = []
    for cell in ("dom_or8_1", "dcvs_and2_1"):
        for lib in ("a.lib", "b.lib"):
            out += [row(cell, lib, expected="PASS", got="PASS"), row(cell, lib, expected="FAIL", got="FAIL")]
    return out


CELLS, LIBS = ["dom_or8_1", "dcvs_and2_1"], ["a.lib", "b.lib"]


def test_verdict_all_ok_passes():
    ok, problems = I.verdict(good_rows(), CELLS, LIBS)
    assert ok and problems == []


def test_verdict_one_row_not_ok_fails():
    rows = good_rows()
    rows[1] = dict(rows[1], got="PASS", ok=False)          # the -d run passed
    ok, problems = I.verdict(rows, CELLS, LIBS)
    assert not ok and len(problems) == 1 and "expected FAIL, got PASS" in problems[0]
    rows = good_rows()
    rows[0] = dict(rows[0], got="FAIL", ok=False)          # the +d run failed
    assert not I.verdict(rows, CELLS, LIBS)[0]


def test_verdict_row_that_did_not_run_fails():
    for got in (None, "", "ERROR"):
        rows = good_rows()
        rows[2] = dict(rows[2], got=got, ok=False, note="ngspice rc 1")
        ok, problems = I.verdict(rows, CELLS, LIBS)
        assert not ok and "did not run" in problems[0]
    # a row whose expected result is a FAIL and that did not run is no pass either
    rows = good_rows()
    rows[3] = dict(rows[3], got=None, ok=False)
    assert not I.verdict(rows, CELLS, LIBS)[0]


def test_verdict_no_rows_for_a_cell_fails():
    rows = [r for r in good_rows() if r["cell"] != "dcvs_and2_1"]
    ok, problems = I.verdict(rows, CELLS, LIBS)
    assert not ok and any("dcvs_and2_1" in p and "no rows" in p for p in problems)
    rows = [r for r in good_rows() if not (r["cell"] == "dom_or8_1" and r["lib"] == "b.lib")]
    ok, problems = I.verdict(rows, CELLS, LIBS)
    assert not ok and any("dom_or8_1 in b.lib: no rows" in p for p in problems)


def test_verdict_no_rows_at_all_fails():
    ok, problems = I.verdict([], CELLS, LIBS)
    assert not ok and "no rows at all" in problems
    assert not I.verdict([], [], [])[0]


def test_verdict_entry_with_one_run_only_fails():
    rows = [r for r in good_rows() if not (r["cell"] == "dom_or8_1" and r["lib"] == "a.lib"
                                           and r["expected"] == "FAIL")]
    ok, problems = I.verdict(rows, CELLS, LIBS)
    assert not ok and any("not one PASS and one FAIL" in p for p in problems)


# ---------------------------------------------------------------------------
# judges, just inside / just outside each limit (VDD 1.8: 0.18, 1.62 V; 1.10 x)

def hold(level=1.8, delay=110e-12, ref_level=1.8, ref_delay=100e-12):
    return {"level": level, "delay": delay, "ref_level": ref_level, "ref_delay": ref_delay}


def test_judge_setup_rising_domino_glitch_limit():
    assert I.judge("dom_setup_rising", {"peak": 0.1799}, VDD)
    assert not I.judge("dom_setup_rising", {"peak": 0.1801}, VDD)
    with pytest.raises(I.MeasError):
        I.judge("dom_setup_rising", {"peak": None}, VDD)


def test_judge_hold_rising_domino_level_and_pushout():
    assert I.judge("dom_hold_rising", hold(level=1.6201, delay=109.99e-12), VDD)
    assert not I.judge("dom_hold_rising", hold(level=1.6199), VDD)
    assert not I.judge("dom_hold_rising", hold(delay=110.01e-12), VDD)
    # not evaluated: fails without a delay; evaluated without a delay: no decision
    assert not I.judge("dom_hold_rising", hold(level=0.5, delay=None), VDD)
    with pytest.raises(I.MeasError):
        I.judge("dom_hold_rising", hold(delay=None), VDD)
    # the reference must have evaluated
    with pytest.raises(I.MeasError):
        I.judge("dom_hold_rising", hold(ref_level=1.6199), VDD)
    with pytest.raises(I.MeasError):
        I.judge("dom_hold_rising", hold(ref_delay=None), VDD)
    with pytest.raises(I.MeasError):
        I.judge("dom_hold_rising", hold(ref_delay=0.0), VDD)


def test_judge_setup_falling_domino_peak_and_pushout():
    m = {"peak": 1.6201, "delay": 109.99e-12, "ref_level": 1.8, "ref_delay": 100e-12}
    assert I.judge("dom_setup_falling", m, VDD)
    assert not I.judge("dom_setup_falling", dict(m, peak=1.6199), VDD)
    assert not I.judge("dom_setup_falling", dict(m, delay=110.01e-12), VDD)
    with pytest.raises(I.MeasError):
        I.judge("dom_setup_falling", dict(m, delay=None), VDD)


def test_judge_pulse_high_and_low():
    assert I.judge("pulse_high", {"peak": 1.6201}, VDD)
    assert not I.judge("pulse_high", {"peak": 1.6199}, VDD)
    m = {"pre_out": 1.8, "pre_rail": 0.0, "out_end": 0.1799, "rail_end": 1.6201}
    assert I.judge("pulse_low", m, VDD)
    assert not I.judge("pulse_low", dict(m, out_end=0.1801), VDD)
    assert not I.judge("pulse_low", dict(m, rail_end=1.6199), VDD)
    # the first evaluate must have discharged the node: else the bench is invalid
    with pytest.raises(I.MeasError):
        I.judge("pulse_low", dict(m, pre_out=1.6199), VDD)
    with pytest.raises(I.MeasError):
        I.judge("pulse_low", dict(m, pre_rail=0.1801), VDD)
    with pytest.raises(I.MeasError):
        I.judge("pulse_low", dict(m, rail_end=None), VDD)


def test_judge_dcvs_setup_and_hold():
    m = {"level": 1.6201, "delay": 109.99e-12, "ref_level": 1.8, "ref_delay": 100e-12, "other_peak": 0.1799}
    assert I.judge("dcvs_setup_rising", m, VDD)
    assert not I.judge("dcvs_setup_rising", dict(m, other_peak=0.1801), VDD)
    assert not I.judge("dcvs_setup_rising", dict(m, level=1.6199), VDD)
    assert not I.judge("dcvs_setup_rising", dict(m, delay=110.01e-12), VDD)
    with pytest.raises(I.MeasError):
        I.judge("dcvs_setup_rising", dict(m, other_peak=None), VDD)
    h = {"old_at_fall": 1.6201, "other_peak": 0.1799}
    assert I.judge("dcvs_hold_falling", h, VDD)
    assert not I.judge("dcvs_hold_falling", dict(h, old_at_fall=1.6199), VDD)
    assert not I.judge("dcvs_hold_falling", dict(h, other_peak=0.1801), VDD)
    with pytest.raises(I.MeasError):
        I.judge("dcvs_hold_falling", dict(h, other_peak=None), VDD)


def test_offset_d_larger_of_quarter_and_25ps():
    assert I.offset(0.2) == pytest.approx(0.05)              # 0.25 x |value| wins
    assert I.offset(-0.2) == pytest.approx(0.05)
    assert I.offset(0.04) == pytest.approx(0.025)            # the floor wins
    assert I.offset(-0.04) == pytest.approx(0.025)
    assert I.offset(0.1) == pytest.approx(0.025)             # equal
    assert I.offset(0.0) == pytest.approx(0.025)


def test_rows_of_a_run_that_failed_are_problems():
    """A run with an error gives rows without a result even where a measurement came back."""
    B = I.Bench.__new__(I.Bench)
    B.meas = [("p", "peak", "p_peak"), ("m", "peak", "m_peak")]
    job = {"cell": "dom_or8_1", "corner": "tt", "lib": "a.lib", "entry": "A0 setup_rising fall", "value": 0.1,
           "d": 0.025, "taus": (0.125, 0.075), "kind": "dom_setup_rising", "vdd": VDD, "B": B, "info": {}}
    rows = I.rows_of(job, {"p_peak": 0.0, "m_peak": 1.8}, "ngspice rc 1: Error: x")
    assert [r["got"] for r in rows] == [None, None] and not any(r["ok"] for r in rows)
    assert not I.verdict(rows, ["dom_or8_1"], ["a.lib"])[0]
    rows = I.rows_of(job, {"p_peak": 0.0, "m_peak": 1.8}, None)
    assert [r["got"] for r in rows] == ["PASS", "FAIL"] and I.verdict(rows, ["dom_or8_1"], ["a.lib"])[0]
    rows = I.rows_of(job, {"p_peak": 0.0}, None)               # the -d measurement failed
    assert rows[1]["got"] is None and not I.verdict(rows, ["dom_or8_1"], ["a.lib"])[0]


def test_log_problems():
    assert I.log_problems("Error: unknown subckt: x1 foo\n")
    assert I.log_problems("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert I.log_problems("tran simulation(s) aborted\n")
    assert not I.log_problems("Error: measure  p_tx  when(WHEN) : out of interval\np_peak = 1.0\n")


def test_wave_ramps_and_runt_pulse():
    w = I.wave(0, [(1.0, 1, 0.06), (2.0, 0, 0.06)], 1.8)
    assert w == [(0.0, 0.0), (0.95, 0.0), (1.05, 1.8), (1.95, 1.8), (2.05, 0.0)]
    # a 50 %-to-50 % width of half the ramp: the two ramps meet at 75 % of VDD
    r = I.wave(0, [(1.0, 1, 0.06), (1.05, 0, 0.06)], 1.8)
    assert max(v for _, v in r) == pytest.approx(0.75 * 1.8)
    assert all(b[0] > a[0] for a, b in zip(r, r[1:]))


# ---------------------------------------------------------------------------
# Liberty reading and the CLI's exits (no simulation)

def lib_text(full="fustr_hd__dom_or8_1", hold_typ="hold_rising", comment=True):
    def tab(name, vals, tpl="constraint_tpl"):
        i2 = '            index_2 ("0.02000, 0.25000, 1.50000");\n' if tpl == "constraint_tpl" else ""
        return (f'          {name} ("{tpl}") {{\n            index_1 ("0.02000, 0.25000, 1.50000");\n'
                f'{i2}            values ({vals});\n          }}\n')
    t3 = '"0.11000, 0.2, 0.3", \\\n "0.4, 0.5, 0.6", "0.7, 0.8, 0.9"'
    pins = ""
    for p in ("A0", "A1"):
        pins += f'      pin ("{p}") {{\n        direction : input;\n'
        if comment and p == "A1":
            pins += "        /* constraints measured on A0, the slowest data input */\n"
        for typ, e, v in (("setup_rising", "fall", t3.replace("0.11000", "-0.05000")),
                          (hold_typ, "fall", t3), ("setup_falling", "rise", t3.replace("0.11000", "0.07000"))):
            pins += (f'        timing () {{\n          related_pin : "CLK";\n          timing_type : {typ};\n'
                     + tab(f"{e}_constraint", v) + "        }\n")
        pins += "      }\n"
    clk = ('      pin ("CLK") {\n        direction : input;\n        timing () {\n'
           '          related_pin : "CLK";\n          timing_type : min_pulse_width;\n'
           + tab("rise_constraint", '"0.12000, 0.2, 0.3"', "pulse_tpl")
           + tab("fall_constraint", '"0.09000, 0.2, 0.3"', "pulse_tpl") + "        }\n      }\n")
    return ('library ("fustr_hd__tt_025C_1v80") {\n  nom_temperature : 25.0;\n  nom_voltage : 1.80;\n'
            f'  cell ("{full}") {{\n{pins}{clk}  }}\n}}\n')


def test_liberty_entries_at_point_00():
    text = lib_text()
    tree = I.parse(text)
    assert I.corner_of(Path("x/fustr_hd__tt_025C_1v80.lib"), tree) == "tt"
    cg = I.cell_group(tree, "fustr_hd__dom_or8_1")
    ents = I.entries("dom_or8_1", cg, text, "x.lib")
    got = {e[0]: (e[5], e[6], e[7], e[8]) for e in ents}
    assert got == {"A0 setup_rising fall": (-0.05, 0.02, 0.02, "A0"),
                   "A0 hold_rising fall": (0.11, 0.02, 0.02, "A0"),
                   "A0 setup_falling rise": (0.07, 0.02, 0.02, "A0"),
                   "CLK min_pulse_width rise": (0.12, 0.02, 0.02, "A0"),
                   "CLK min_pulse_width fall": (0.09, 0.02, 0.02, "A0")}


def test_liberty_without_the_entry_or_comment_is_bad_input():
    text = lib_text(hold_typ="hold_falling")
    cg = I.cell_group(I.parse(text), "fustr_hd__dom_or8_1")
    with pytest.raises(I.BadInput, match="no hold_rising fall_constraint"):
        I.entries("dom_or8_1", cg, text, "x.lib")
    text = lib_text(comment=False)
    cg = I.cell_group(I.parse(text), "fustr_hd__dom_or8_1")
    with pytest.raises(I.BadInput, match="constraints measured on"):
        I.entries("dom_or8_1", cg, text, "x.lib")
    with pytest.raises(I.BadInput, match="corner"):
        I.corner_of(Path("x/fustr_hd__zz.lib"), I.parse(lib_text()))
    with pytest.raises(I.BadInput, match="is not corner ss"):
        I.corner_of(Path("x/fustr_hd__ss_100C_1v60.lib"), I.parse(lib_text()))


def test_cli_bad_input_exits_2(tmp_path, capsys):
    assert I.main(["--row", "hd272", "no_such_cell"]) == 2
    assert "unknown" in capsys.readouterr().err
    assert I.main(["--row", "hd272", "--lib", str(tmp_path / "missing.lib"), "dom_or8_1"]) == 2
    assert "no such Liberty" in capsys.readouterr().err
    lib = tmp_path / "fustr_hd__tt_025C_1v80.lib"
    lib.write_text(lib_text(hold_typ="hold_falling"))
    assert I.main(["--row", "hd272", "--lib", str(lib), "--work", str(tmp_path / "w"), "dom_or8_1"]) == 2
    assert "no hold_rising" in capsys.readouterr().err
    lib.write_text(lib_text(full="fustr_hd__dom_or4_1"))
    assert I.main(["--row", "hd272", "--lib", str(lib), "--work", str(tmp_path / "w"), "dom_or8_1"]) == 2
    assert "no cell" in capsys.readouterr().err


def test_cli_exit_follows_the_verdict(tmp_path, monkeypatch, capsys):
    lib = tmp_path / "fustr_hd__tt_025C_1v80.lib"
    lib.write_text(lib_text())
    rows = [row(lib=str(lib), expected="PASS", got="PASS"), row(lib=str(lib), expected="FAIL", got="FAIL")]
    monkeypatch.setattr(I, "check", lambda *a, **k: rows)
    assert I.main(["--lib", str(lib), "dom_or8_1"]) == 0
    rows[1] = dict(rows[1], got="PASS", ok=False)
    assert I.main(["--lib", str(lib), "dom_or8_1"]) == 1
    rows[1] = dict(rows[1], got=None, ok=False)
    assert I.main(["--lib", str(lib), "dom_or8_1"]) == 1
    assert "verdict: FAIL" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# tool test: the real check, and planted faults in copies of the Liberty

LIBDIR = ROOT / "views" / "hd272" / "lib"
TT, SS = LIBDIR / "fustr_hd__tt_025C_1v80.lib", LIBDIR / "fustr_hd__ss_100C_1v60.lib"


def plant(text, full, typ, table, factor):
    """The Liberty text with every `table` of timing_type `typ` in cell `full` scaled."""
    i = text.index(f'cell ("{full}")')
    j = text.find("cell (", i + 1)
    j = len(text) if j < 0 else j
    pat = re.compile(rf'(timing_type : {typ};\s*(?:\w+_constraint \("\w+"\) \{{.*?\}}\s*)*?'
                     rf'{table} \("\w+"\) \{{[^}}]*?values \()([^;]*?)(\);)', re.S)

    def scale(m):
        body = re.sub(r"-?\d+\.\d+", lambda x: f"{float(x.group(0)) * factor:.5f}", m.group(2))
        return m.group(1) + body + m.group(3)
    block, k = pat.subn(scale, text[i:j])
    assert k >= 1, f"no {typ} {table} in {full}"
    return text[:i] + block + text[j:], k


def test_indep_check_dom_or8_1_tt_ss_and_planted_faults(tmp_path, need):
    need("ngspice", files=[TT, SS])
    from fustr.char.row import Row
    row = Row.load("hd272")
    ext = row.build / "ext" / "dom_or8_1" / "nets.json"
    if not ext.exists():
        pytest.fail(f"{ext} missing: this test needs the characterisation's extraction "
                    f"(run `make char` for hd272 first)", pytrace=False)
    for lib in (TT, SS):
        if "setup_falling" not in lib.read_text():
            pytest.fail(f"{lib} has no setup_falling entry: not the issue-16 Liberty", pytrace=False)
    rows = I.check(row, [TT, SS], ["dom_or8_1"], tmp_path / "intact", workers=2)
    print(I.table(rows))
    ok, problems = I.verdict(rows, ["dom_or8_1"], [str(TT), str(SS)])
    assert ok, problems
    assert len(rows) == 2 * 5 * 2

    text = TT.read_text()
    for name, typ, table, factor, entry in (
            ("hold_halved", "hold_rising", "fall_constraint", 0.5, "hold_rising fall"),
            ("mpw_high_doubled", "min_pulse_width", "rise_constraint", 2.0, "CLK min_pulse_width rise")):
        d = tmp_path / name
        d.mkdir()
        copy = d / TT.name
        new, k = plant(text, "fustr_hd__dom_or8_1", typ, table, factor)
        copy.write_text(new)
        rows = I.check(row, [copy], ["dom_or8_1"], d / "work", workers=2)
        print(I.table(rows))
        ok, problems = I.verdict(rows, ["dom_or8_1"], [str(copy)])
        assert not ok, f"{name}: the planted fault passed"
        bad = [r for r in rows if not r["ok"]]
        assert bad and all(entry in r["entry"] for r in bad), [r["entry"] for r in bad]
        assert all(r["got"] in ("PASS", "FAIL") for r in rows), "a run of the faulted copy did not run"


def test_limits_themselves():
    """At VDD 2.0 V and a reference of 1.0 the limits are exact floats: an
    output exactly at 0.10 VDD is not below it, one exactly at 0.90 VDD has
    reached it, a delay of exactly 1.10 x passes, a rail exactly at 0.90 VDD
    is not above it."""
    assert not I.below_low(0.2, 2.0) and I.below_low(0.19999, 2.0)
    assert I.reached_high(1.8, 2.0) and not I.reached_high(1.79999, 2.0)
    assert I.within_pushout(1.1, 1.0) and not I.within_pushout(1.10001, 1.0)
    m = {"pre_out": 2.0, "pre_rail": 0.0, "out_end": 0.0, "rail_end": 1.8}
    assert not I.judge("pulse_low", m, 2.0)
    assert not I.judge("pulse_low", dict(m, rail_end=2.0, out_end=0.2), 2.0)
