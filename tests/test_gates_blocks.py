"""Every gate of the routed blocks (fustr/blocks, issue 20) with a case just
inside its limit that passes and one just outside that fails: the block
verdict (`passed`: error, routed netlist, Magic DRC, router DRC, KLayout deck,
LVS, Icarus vs extracted, an OpenSTA run that printed no slack), the timing
gate (setup, hold and min-pulse-width slack >= 0 at every corner of
sta.CORNERS -- tt, ss, ff from fustr/char/bench.yaml: 0 ps passes, -1 ps is
unmet and a row of the unmet list; a corner not timed, a missing ff result or
a min pulse width not checked is unmet too; a min-pulse-width report that
cannot be read, a missing line included, is an error), the stage exit
(fail -> 1, unmet alone -> 0), the report's result column, the stale-netlist
check, the cells signed off before P&R, the ORFS and retarget exits, the
Liberty coverage and the Icarus-vs-extracted summary.  No tool runs: result
dicts and OpenSTA text are built here or read from tests/fixtures/blocks/
(recorded from a `make blocks-all` run, see its README)."""
import copy
import json
import os
import shutil
from pathlib import Path

import pytest

from fustr import signoff
from fustr.blocks import __main__ as M
from fustr.blocks import gatesim, hs, netlist, orfs, sta

FIX = Path(__file__).parent / "fixtures" / "blocks"
CORNERS = list(sta.CORNERS)
KINDS = list(sta.KINDS)
ONE_PS = 0.001          # ns


MPW_HEAD = ["                                     Required   Actual",
            "Pin                                     Width    Width    Slack",
            "---------------------------------------------------------------"]


def mpw_row(pin="dom0/CLK", slack="2.270", level="low"):
    """One row of OpenSTA's min-pulse-width table (format of tests/fixtures/blocks/sta_mpw_kit_dfxtp.txt)."""
    s = float(slack)
    state = "MET" if s >= 0 else "VIOLATED"
    return f"{pin + f' ({level})':<40}{0.229:>5.3f}{0.229 + s:>9.3f}{s:>9.3f} ({state})"


def sta_text(setup="0.500", hold="0.200", mpw=("2.270",), markers=True):
    """OpenSTA output as fustr.blocks.sta asks for it (slack lines, the
    min-pulse-width table of dom0/CLK between its markers, then paths)."""
    lines = []
    if setup is not None:
        lines.append(f"FUSTR_SETUP {setup}")
    if hold is not None:
        lines.append(f"FUSTR_HOLD {hold}")
    if markers:
        lines += [sta.MPW_BEGIN] + (MPW_HEAD + [mpw_row(slack=v) for v in mpw] + [""] if mpw else []) + [sta.MPW_END]
    lines += ["FUSTR_CLOCK_NET dom0/X 0",
              "Startpoint: CLK (clock source 'clk')", "Endpoint: X (output port clocked by clk)"]
    return "\n".join(lines) + "\n"


def timed(setup=0.5, hold=0.2, corner="tt", mpw=0.3):
    return {"setup": setup, "hold": hold, "mpw": mpw, "paths": [["CLK", "X"]], "lib": f"x_{corner}.lib",
            "log": f"build/blocks/b/signoff/sta_{corner}.log"}


def good(block="or64"):
    """A block result every check passes, timed at every corner with positive slack."""
    r = {"block": block, "row": M.row_of(block), "when": "-", "orfs_s": 1.0, "check_s": 2.0,
         "metrics": {"finish__design__instance__count__stdcell": 10,
                     "finish__design__instance__area__stdcell": 100.0,
                     "finish__design__core__area": 6241.0, "finish__design__die__area": 10000.0,
                     "finish__design__instance__utilization": 0.05,
                     "detailedroute__route__wirelength": 2000,
                     "detailedroute__route__drc_errors": 0},
         "netlist_ok": True, "netlist_problems": [],
         "counts": {"fustr_hd__dom_or16_1": 4, "fustr_hd__tap": 70, "sky130_fd_sc_hd__or4_1": 1},
         "magic_drc": 0, "magic_why": [], "klayout_drc": 0, "klayout_counts": {},
         "lvs_ok": True, "lvs": "match",
         "sta": {c: timed(corner=c) for c in CORNERS}}
    if block in M.GATESIM:
        r["gatesim"] = {"vectors": 19, "mismatches": 0, "ok": True}
    return r


def with_(r, **kw):
    r = copy.deepcopy(r)
    for k, v in kw.items():
        if k == "drt":
            r["metrics"]["detailedroute__route__drc_errors"] = v
        elif v is DROP:
            r.pop(k, None)
        else:
            r[k] = v
    return r


DROP = object()


# ------------------------------------------------------------ the block verdict
def test_a_clean_timed_block_passes():
    for b in M.BLOCKS:
        r = good(b)
        assert M.failures(r) == [] and M.passed(r)
        assert M.timing_rows(r) == []
        assert M.outcome(r) == "pass"


@pytest.mark.parametrize("field,inside,outside", [
    ("magic_drc", 0, 1),
    ("drt", 0, 1),
    ("klayout_drc", 0, 1),
    ("lvs_ok", True, False),
    ("netlist_ok", True, False),
])
def test_signoff_check_boundary(field, inside, outside):
    ok, bad = with_(good(), **{field: inside}), with_(good(), **{field: outside})
    assert M.passed(ok) and M.outcome(ok) == "pass"
    assert not M.passed(bad) and M.outcome(bad) == "fail"
    assert len(M.failures(bad)) == 1


@pytest.mark.parametrize("field", ["magic_drc", "klayout_drc", "lvs_ok", "netlist_ok"])
def test_a_missing_check_fails(field):
    assert M.outcome(with_(good(), **{field: DROP})) == "fail"


def test_missing_router_count_fails():
    r = good()
    del r["metrics"]["detailedroute__route__drc_errors"]
    assert M.outcome(r) == "fail"


@pytest.mark.parametrize("block", ["or64", "or64_hs"])
def test_gatesim_boundary(block):
    assert block in M.GATESIM
    ok = good(block)
    assert M.outcome(ok) == "pass"
    one = with_(ok, gatesim={"vectors": 19, "mismatches": 1, "ok": False})
    assert M.outcome(one) == "fail"
    err = with_(ok, gatesim={"ok": False, "error": "vvp printed 0 of 19 cycles"})
    assert M.outcome(err) == "fail"
    assert M.outcome(with_(ok, gatesim=DROP)) == "fail"


@pytest.mark.parametrize("block", ["allcells", "allcells_hs"])
def test_gatesim_not_asked_of_other_blocks(block):
    assert "gatesim" not in good(block) and M.outcome(good(block)) == "pass"


def test_error_fails():
    r = with_(good(), error="ORFS failed for or64: [ERROR GRT-0116] ...")
    assert M.failures(r) and M.outcome(r) == "fail"
    bare = {"block": "or64", "row": "hd272", "error": "checks: RuntimeError: x", "orfs_s": 1.0}
    assert M.outcome(bare) == "fail"


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_error_fails_the_block(corner):
    r = good()
    r["sta"][corner] = {**sta.parse(sta_text(setup=None)), "lib": "x.lib"}
    assert "error" in r["sta"][corner]
    assert M.outcome(r) == "fail"


# ------------------------------------------------------------ the timing gate
def test_met_boundary():
    assert sta.met(0.0) and sta.met(ONE_PS)
    assert not sta.met(-ONE_PS)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", KINDS)
def test_slack_zero_passes(corner, kind):
    r = good()
    r["sta"][corner][kind] = 0.0
    assert M.timing_rows(r) == []
    assert M.outcome(r) == "pass"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", KINDS)
def test_slack_minus_one_ps_is_unmet(corner, kind):
    r = good()
    r["sta"][corner][kind] = -ONE_PS
    assert M.passed(r)                       # signed off ...
    assert M.outcome(r) == "unmet"           # ... but not met
    rows = M.timing_rows(r)
    assert len(rows) == 1
    row = rows[0]
    assert set(row) == {"target", "goal", "measured", "where"}
    assert "or64" in row["target"] and corner in row["target"] and kind in row["target"]
    assert row["measured"] == "-0.0010 ns"
    assert row["goal"] == ">= 0 ns"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", KINDS)
def test_slack_parsed_from_sta_text(corner, kind):
    """The same pair through OpenSTA's text: 0.000 passes, -0.001 is unmet."""
    for txt, want in (("0.000", "pass"), ("-0.001", "unmet")):
        vals = {"setup": "0.500", "hold": "0.200", kind: txt}
        r = good()
        r["sta"][corner] = {**sta.parse(sta_text(**vals), ["dom0"], True), "lib": "x.lib"}
        assert M.outcome(r) == want, (txt, r["sta"][corner])


def test_every_negative_slack_is_a_row():
    r = good()
    for c in CORNERS:
        r["sta"][c].update(setup=-0.101, hold=-0.118)
    rows = M.timing_rows(r)
    assert len(rows) == len(CORNERS) * len(KINDS)
    assert {row["measured"] for row in rows} == {"-0.1010 ns", "-0.1180 ns"}


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_not_timed_is_unmet(corner):
    r = good()
    r["sta"][corner] = {"status": "not timed: fustr_hd__ss_100C_1v60.lib lacks fustr_hd__inv_1"}
    assert M.passed(r) and M.outcome(r) == "unmet"
    rows = M.timing_rows(r)
    assert len(rows) == 1 and "timing not measured" in rows[0]["measured"]
    assert corner in rows[0]["target"]
    missing = good()
    del missing["sta"][corner]
    assert M.outcome(missing) == "unmet"
    assert len(M.timing_rows(missing)) == 1


def test_ff_alone_fails():
    """ff hold -1 ps while tt and ss pass: unmet, one row naming ff; 0 passes."""
    r = good()
    r["sta"]["ff"]["hold"] = 0.0
    assert M.outcome(r) == "pass"
    r["sta"]["ff"]["hold"] = -ONE_PS
    assert all(r["sta"][c]["hold"] > 0 and r["sta"][c]["setup"] > 0 for c in ("tt", "ss"))
    rows = M.timing_rows(r)
    assert M.passed(r) and M.outcome(r) == "unmet"
    assert [u["target"] for u in rows] == ["block or64 hold slack at ff"]
    assert rows[0]["measured"] == "-0.0010 ns"
    md = M.report([r], {})
    assert _row(md, "or64")[2] == "unmet"
    assert _row(md, "or64")[14] == "0.500, 0.200 / 0.500, 0.200 / 0.500, -0.001"


@pytest.mark.parametrize("ff", [DROP, None, {}, {"setup": 0.5}])
def test_missing_ff_result_is_not_timed(ff):
    """A result without ff (absent, empty, half) is 'not timed' at ff, never met."""
    r = good()
    if ff is DROP:
        del r["sta"]["ff"]
    else:
        r["sta"]["ff"] = ff
    rows = M.timing_rows(r)
    assert M.outcome(r) == "unmet"
    assert len(rows) == 1 and rows[0]["target"] == "block or64 timing at ff"
    assert "timing not measured" in rows[0]["measured"]
    assert _row(M.report([r], {}), "or64")[14].endswith("/ not timed")


@pytest.mark.parametrize("corner", CORNERS)
def test_min_pulse_width_boundary(corner):
    r = good()
    r["sta"][corner]["mpw"] = 0.0
    assert M.timing_rows(r) == [] and M.outcome(r) == "pass"
    r["sta"][corner]["mpw"] = -ONE_PS
    rows = M.timing_rows(r)
    assert M.outcome(r) == "unmet" and len(rows) == 1
    assert rows[0]["target"] == f"block or64 min pulse width slack at {corner}"
    assert rows[0]["measured"] == "-0.0010 ns" and rows[0]["goal"] == ">= 0 ns"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mpw", [sta.NO_CHECK, DROP, None, "0.3", True])
def test_min_pulse_width_not_checked_is_unmet(corner, mpw):
    """'no check' (our Liberty has none), no result or not a number: unmet, never met."""
    r = good()
    if mpw is DROP:
        del r["sta"][corner]["mpw"]
    else:
        r["sta"][corner]["mpw"] = mpw
    rows = M.timing_rows(r)
    assert M.passed(r) and M.outcome(r) == "unmet" and len(rows) == 1
    assert rows[0]["target"] == f"block or64 min pulse width at {corner}"
    assert rows[0]["measured"].startswith("not checked")
    cell = _row(M.report([r], {}), "or64")[15].split(" / ")[CORNERS.index(corner)]
    assert cell == (sta.NO_CHECK if mpw == sta.NO_CHECK else "not measured")


def test_min_pulse_width_parse():
    """The worst slack of our pins; other instances' rows ignored; markers
    missing, repeated or out of order, a line not read, or no row of ours
    while our Liberty has the check: an error."""
    ours = ["dom0", "dom1"]
    two = sta_text(mpw=("0.400", "0.000")).replace(mpw_row(slack="0.000"), mpw_row("dom1/CLK", "0.000", "high"))
    assert sta.parse(two, ours, True)["mpw"] == 0.0
    neg = two.replace(mpw_row("dom1/CLK", "0.000", "high"), mpw_row("dom1/CLK", "-0.001", "high"))
    assert sta.parse(neg, ours, True)["mpw"] == -0.001
    other = neg.replace("dom1/CLK", "kit_ff/CLK")
    assert sta.parse(other, ours, True)["mpw"] == 0.4
    assert sta.parse(two, ours, False)["mpw"] == sta.NO_CHECK          # never a number
    assert sta.parse(sta_text(mpw=()), ours, False)["mpw"] == sta.NO_CHECK
    bad = [sta_text(mpw=()),                                          # no row although checked
           sta_text(markers=False),                                   # no markers
           sta_text().replace(sta.MPW_END + "\n", ""),                # one marker
           sta_text().replace(sta.MPW_BEGIN + "\n", ""),
           sta_text() + sta.MPW_BEGIN + "\n" + sta.MPW_END + "\n",     # repeated
           sta_text().replace(sta.MPW_BEGIN, "@@").replace(sta.MPW_END, sta.MPW_BEGIN).replace("@@", sta.MPW_END),
           sta_text().replace("(MET)", "(MET) x"),                     # a line not read
           sta_text().replace(mpw_row(), "dom0/CLK (low) 0.229 abc 2.270 (MET)")]
    for txt in bad:
        s = sta.parse(txt, ours, True)
        assert "error" in s and not sta.timed(s), txt
    assert "error" in sta.parse(sta_text(markers=False), ours, False)  # missing lines: error even unchecked
    swapped = bad[5]
    assert "error" in sta.parse(swapped, ours, False)                 # out of order: error even unchecked


def test_liberty_min_pulse_width_cells(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text(LIB_MPW + '  cell (fustr_hd__dom_or8_1) {\n    pin (CLK) { min_pulse_width_high : 0.2 ; }\n  }\n'
                   '  cell (fustr_hd__inv_1) {\n  }\n')
    assert sta.mpw_cells(lib, [MASTER, "fustr_hd__dom_or8_1", "fustr_hd__inv_1"]) == [MASTER, "fustr_hd__dom_or8_1"]
    assert sta.mpw_cells(lib, ["fustr_hd__inv_1"]) == []
    assert sta.mpw_cells(lib, ["fustr_hd__dom_or4_1"]) == []          # not in the Liberty
    lib.write_text(LIB_MPW.replace("min_pulse_width", "min_pulse_widthx"))
    assert sta.mpw_cells(lib, [MASTER]) == []


def test_instances_of_our_cells(tmp_path):
    v = tmp_path / "b.v"
    v.write_text(" sky130_fd_sc_hd__clkbuf_2 clkbuf (.A(CLK),\n fustr_hd__dom_or16_1 dom0 (.A0(A[0]),\n"
                 " fustr_hs__buf_2 b (.A(x));\n")
    assert sta.instances(v) == ["dom0", "b"]


def test_block_not_timed_at_all_is_unmet():
    r = with_(good(), sta=DROP)
    assert M.outcome(r) == "unmet"
    rows = M.timing_rows(r)
    assert len(rows) == len(CORNERS)
    assert all("timing not measured" in row["measured"] for row in rows)
    # a failed block: not timed either, and failed
    bad = {"block": "allcells", "row": "hd272", "error": "ORFS failed for allcells: rc 2", "orfs_s": 1.0}
    assert M.outcome(bad) == "fail" and len(M.timing_rows(bad)) == len(CORNERS)


# ------------------------------------------------------------ OpenSTA's text
def test_parse_reads_both_slacks():
    s = sta.parse(sta_text("0.962", "-0.118"), ["dom0"], True)
    assert s["setup"] == 0.962 and s["hold"] == -0.118 and s["mpw"] == 2.27
    assert s["paths"] == [("CLK", "X")]
    assert s["clock_nets"] == []
    assert sta.parse(sta_text() + "FUSTR_CLOCK_NET dom1/X 1\n")["clock_nets"] == ["dom1/X"]


@pytest.mark.parametrize("setup,hold", [(None, "0.1"), ("0.1", None), (None, None)])
def test_missing_slack_line_is_an_error(setup, hold):
    s = sta.parse(sta_text(setup, hold))
    assert "error" in s and not sta.timed(s)


@pytest.mark.parametrize("value", ["INF", "1e+30", "-1e+30", "nan", "[worst_slack", "abc"])
def test_slack_not_a_measured_number_is_an_error(value):
    assert "error" in sta.parse(sta_text(setup=value))
    assert "error" in sta.parse(sta_text(hold=value))


def test_repeated_slack_line_is_an_error():
    assert "error" in sta.parse(sta_text() + "FUSTR_SETUP 0.5\n")


def fake_sta(tmp_path, monkeypatch, text):
    """An `sta` on PATH that prints `text` whatever it is given."""
    bind = tmp_path / "bin"
    bind.mkdir()
    (tmp_path / "out.txt").write_text(text)
    exe = bind / "sta"
    exe.write_text(f"#!/bin/sh\ncat {tmp_path / 'out.txt'}\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bind}{os.pathsep}{os.environ['PATH']}")


MASTER = "fustr_hd__dom_or16_1"
LIB_MPW = (f'library (x) {{\n  cell ("{MASTER}") {{\n    pin (CLK) {{\n      timing () {{\n'
           '        related_pin : "CLK" ;\n        timing_type : min_pulse_width ;\n      }\n    }\n  }\n}\n')


def _run_sta(tmp_path, mpw=True, libs=True):
    """sta.run on a one-instance netlist (dom0 of MASTER), with a Liberty per
    corner in tmp_path that has (mpw) or has not a min_pulse_width."""
    wd = tmp_path / "wd"
    wd.mkdir()
    (tmp_path / "n.v").write_text(f"module or64 (CLK);\n  input CLK;\n  {MASTER} dom0 (.CLK(CLK));\nendmodule\n")
    lib = tmp_path / "ours.lib"
    lib.write_text(LIB_MPW if mpw else LIB_MPW.replace("min_pulse_width", "combinational"))
    return sta.run("or64", tmp_path / "n.v", tmp_path / "n.spef", tmp_path / "c.sdc", [MASTER], wd,
                   libs={c: lib for c in CORNERS} if libs else None)


def test_sta_run_without_slack_line_fails_the_block(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, "Error: read_spef: cannot open n.spef\n")
    res = _run_sta(tmp_path)
    assert set(res) == set(CORNERS)
    assert all("error" in s for s in res.values()), res
    assert M.outcome(with_(good(), sta=res)) == "fail"


def test_sta_run_with_slack_lines(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, sta_text("0.000", "-0.001", mpw=("0.000",)))
    res = _run_sta(tmp_path)
    assert set(res) == set(CORNERS) == {"tt", "ss", "ff"}
    assert all(s["setup"] == 0.0 and s["hold"] == -0.001 and s["mpw"] == 0.0 for s in res.values()), res
    assert all(s["kit"] == f"sky130_fd_sc_hd__{sta.CORNERS[c]}.lib" and s["rc"] == sta.RC_NOTE
               for c, s in res.items())
    r = with_(good(), sta=res)
    assert M.outcome(r) == "unmet" and len(M.timing_rows(r)) == len(CORNERS)


def test_sta_run_min_pulse_width_missing_line_is_an_error(tmp_path, monkeypatch):
    """Our Liberty has min_pulse_width: an OpenSTA output with no row of our
    pins, or without the markers, fails the block (never a pass)."""
    for text in (sta_text(mpw=()), sta_text(markers=False)):
        fake_sta(tmp_path, monkeypatch, text)
        res = _run_sta(tmp_path)
        assert all("error" in s for s in res.values()), res
        assert M.outcome(with_(good(), sta=res)) == "fail"
        shutil.rmtree(tmp_path / "wd")
        shutil.rmtree(tmp_path / "bin")


def test_sta_run_liberty_without_min_pulse_width_says_no_check(tmp_path, monkeypatch):
    """Our Liberty has no min_pulse_width: 'no check' even when OpenSTA prints
    a row for the pin (never a number), and it is an unmet row per corner."""
    fake_sta(tmp_path, monkeypatch, sta_text(mpw=("-0.500",)))
    res = _run_sta(tmp_path, mpw=False)
    assert all(s["mpw"] == sta.NO_CHECK for s in res.values()), res
    r = with_(good(), sta=res)
    rows = M.timing_rows(r)
    assert M.outcome(r) == "unmet" and len(rows) == len(CORNERS)
    assert all("not checked" in u["measured"] and "min_pulse_width" in u["measured"] for u in rows)
    md = M.report([r], {})
    assert _row(md, "or64")[15] == " / ".join([sta.NO_CHECK] * len(CORNERS))


def test_sta_run_without_kit_liberty_is_not_timed(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, sta_text())
    monkeypatch.setattr(sta, "KIT_LIB", tmp_path / "no_kit")
    res = _run_sta(tmp_path)
    assert all("status" in s and "no kit Liberty" in s["status"] for s in res.values()), res
    r = with_(good(), sta=res)
    assert M.outcome(r) == "unmet" and len(M.timing_rows(r)) == len(CORNERS)


def test_corners_are_the_characterisation_s():
    """One list: bench.yaml liberty_corners (tt, ss, ff) and their Liberty
    names; the kit has a Liberty of each."""
    from fustr.char.row import bench
    cfg = bench()
    assert sta.CORNERS == {k: cfg["corners"][k]["liberty"] for k in cfg["liberty_corners"]}
    assert list(sta.CORNERS) == ["tt", "ss", "ff"]
    assert sta.CORNERS["ff"] == "ff_n40C_1v95"
    for c in CORNERS:
        assert sta.kit_lib(c).is_file(), sta.kit_lib(c)


# recorded OpenSTA logs of real runs (tests/fixtures/blocks/README.md)
LOGS = sorted(FIX.glob("sta_ci8b_*.txt"))                          # with the min-pulse-width report
OLD_LOGS = sorted(set(FIX.glob("sta_*.txt")) - set(LOGS) - {FIX / "sta_mpw_kit_dfxtp.txt"}
            - set(FIX.glob("sta_i16_*.txt")))                         # recorded with the issue-16 Liberty


def test_recorded_logs_boundary():
    """Each real log parses; its slack lines set to 0.000 pass, to -0.001 are
    unmet, and with a slack line removed it is an error."""
    assert len(LOGS) >= 2, f"no recorded OpenSTA logs in {FIX}"
    for log in LOGS:
        _recorded(log)


def test_recorded_logs_without_min_pulse_width_report_are_errors():
    """The logs recorded before the min-pulse-width report: a missing line is
    an error, not a pass."""
    assert len(OLD_LOGS) >= 2, f"no older recorded OpenSTA logs in {FIX}"
    for log in OLD_LOGS:
        s = sta.parse(log.read_text())
        assert "error" in s and sta.MPW_BEGIN in s["error"], (log.name, s)


def test_recorded_logs_domino_outputs_are_clock_nets():
    """The old combinational CLK->X model: OpenSTA takes every domino output for
    clock network (recorded, issue 16's 'before')."""
    s = sta.parse((FIX / "sta_ci8b_or64_ss.txt").read_text())
    assert s["clock_nets"] == ["dom0/X", "dom1/X", "dom2/X", "dom3/X"]
    assert s["mpw"] == sta.NO_CHECK


def test_recorded_logs_domino_outputs_are_data():
    """The issue-16 Liberty (edge arcs, no function on X): OpenSTA takes no
    domino output for clock network; the worst setup path starts at the
    precharge (falling) edge of a domino gate, the worst hold path ends at a
    domino input's hold_rising check; min pulse width is checked on every
    domino CLK pin (recorded: or64, ss, the run of the issue-16 tree)."""
    txt = (FIX / "sta_i16_or64_ss.txt").read_text()
    s = sta.parse(txt, ours=["dom0", "dom1", "dom2", "dom3"], checked=True)
    assert s["clock_nets"] == [], s
    assert [ln for ln in txt.splitlines() if ln.startswith("FUSTR_CLOCK_NET")] == \
        [f"FUSTR_CLOCK_NET dom{i}/X 0" for i in range(4)]
    assert round(s["setup"], 4) == -0.1024 and round(s["hold"], 4) == -0.0888, s
    assert s["mpw"] == 2.041, s
    assert s["paths"][0] == ("dom0", "X") and s["paths"][1] == ("A[14]", "dom0"), s["paths"]
    assert "Startpoint: dom0 (falling edge-triggered flip-flop clocked by clk)" in txt
    assert "Endpoint: dom0 (rising edge-triggered flip-flop clocked by clk)" in txt


def _recorded(log):
    txt = log.read_text()
    s = sta.parse(txt)
    assert sta.timed(s) and s["mpw"] == sta.NO_CHECK, s     # committed Liberty: no min_pulse_width
    for kind in KINDS:
        tag = f"FUSTR_{kind.upper()}"
        line = next(ln for ln in txt.splitlines() if ln.startswith(tag + " "))
        for val, want in (("0.000", "pass"), ("-0.001", "unmet")):
            r = good()
            r["sta"]["ss"] = sta.parse(txt.replace(line, f"{tag} {val}"))
            r["sta"]["ss"]["mpw"] = 0.0            # as if checked: only the slack decides
            r["sta"]["tt"] = timed()
            other = "hold" if kind == "setup" else "setup"
            r["sta"]["ss"][other] = 0.0
            assert M.outcome(r) == want, (log.name, kind, val)
        assert "error" in sta.parse(txt.replace(line + "\n", ""))
    for m in (sta.MPW_BEGIN, sta.MPW_END):
        assert "error" in sta.parse(txt.replace(m + "\n", ""))


def test_recorded_min_pulse_width_table():
    """OpenSTA's own table (kit dfxtp_1): the worst slack of the named
    instances' pins; a row removed changes nothing when the other pin of the
    same slack stays, every row of the instances removed is an error, a row
    not read is an error."""
    txt = (FIX / "sta_mpw_kit_dfxtp.txt").read_text()
    assert sta.parse_mpw(txt, ["r", "r2"], True) == 2.27
    assert sta.parse_mpw(txt, ["r2"], True) == 2.27
    assert sta.parse_mpw(txt, ["r", "r2"], False) == sta.NO_CHECK
    assert "error" in sta.parse_mpw(txt, ["other"], True)
    rows = [ln for ln in txt.splitlines() if ln.startswith("r/CLK (") or ln.startswith("r2/CLK (")]
    assert len(rows) == 4
    lo = rows[0]
    assert sta.parse_mpw(txt.replace(lo, lo.replace("2.270 (MET)", "-0.001 (VIOLATED)")), ["r"], True) == -0.001
    assert "error" in sta.parse_mpw(txt.replace(lo, lo.replace("(MET)", "MET")), ["r"], True)
    cut = txt
    for ln in rows:
        cut = cut.replace(ln + "\n", "")
    assert "error" in sta.parse_mpw(cut, ["r", "r2"], True)


RESULTS = sorted(FIX.glob("*.result.json"))


def test_recorded_results_boundary():
    """Each recorded block result (a run timed at tt and ss, before ff and the
    min-pulse-width report): unmet, one row per negative slack, one for ff not
    timed, one per corner whose min pulse width was not measured; with every
    slack below 0 set to 0, a timed ff and a min-pulse-width slack of 0 at
    every corner it passes; then any one slack set to -1 ps is unmet; a Magic
    DRC count of 1 fails."""
    assert len(RESULTS) == len(M.BLOCKS), f"recorded results in {FIX}: {RESULTS}"
    for f in RESULTS:
        r = json.loads(f.read_text())
        assert M.passed(r), (f.name, M.failures(r))
        assert set(r["sta"]) == {"tt", "ss"}, f.name
        neg = [(c, k) for c in r["sta"] for k in KINDS if r["sta"][c][k] < 0]
        rows = M.timing_rows(r)
        assert M.outcome(r) == "unmet", f.name
        assert len(rows) == len(neg) + 1 + len(r["sta"]), (f.name, rows)
        assert sum("timing at ff" in u["target"] for u in rows) == 1
        for c, k in neg:
            r["sta"][c][k] = 0.0
        r["sta"]["ff"] = timed(corner="ff")
        for c in CORNERS:
            r["sta"][c]["mpw"] = 0.0
        assert M.outcome(r) == "pass", f.name
        for c in CORNERS:
            for k in KINDS + ["mpw"]:
                u = copy.deepcopy(r)
                u["sta"][c][k] = -ONE_PS
                assert M.outcome(u) == "unmet", (f.name, c, k)
        assert M.outcome(with_(r, magic_drc=1)) == "fail"


# ------------------------------------------------------------ stage exit, report, unmet list
def test_exit_status():
    blocks = ["or64", "allcells"]
    unmet = good("or64")
    unmet["sta"]["ss"]["hold"] = -ONE_PS
    fail = with_(good("allcells"), magic_drc=1)
    assert M.exit_status([good("or64"), good("allcells")], blocks) == 0
    assert M.exit_status([unmet, good("allcells")], blocks) == 0
    assert M.exit_status([unmet, fail], blocks) == 1
    assert M.exit_status([good("or64"), fail], ["or64"]) == 0     # not of this run


def _row(md, block):
    line = next(ln for ln in md.splitlines() if ln.startswith(f"| {block} |"))
    return [c.strip() for c in line.strip("|").split("|")]


def test_report_result_column():
    p, u, f = good("or64"), good("allcells"), with_(good("or64_hs"), lvs_ok=False, lvs="mismatch")
    u["sta"]["tt"]["setup"] = -ONE_PS
    e = {"block": "allcells_hs", "row": "hd238", "error": "ORFS failed for allcells_hs: rc 2", "orfs_s": 3.0}
    md = M.report([p, u, f, e], {})
    assert _row(md, "or64")[2] == "pass"
    assert _row(md, "allcells")[2] == "unmet"
    assert _row(md, "or64_hs")[2] == "**FAIL**"
    assert _row(md, "allcells_hs")[2].startswith("**FAIL**")
    assert "-0.0010 ns" in md
    s = good("or64")
    s["sta"]["ss"] = {"error": "OpenSTA printed 0 FUSTR_SETUP lines (one expected)"}
    md = M.report([s], {})
    assert _row(md, "or64")[2] == "**FAIL**" and "**error**" in _row(md, "or64")[14]


def test_record_unmet(tmp_path):
    u = good("or64")
    u["sta"]["ss"]["setup"] = -ONE_PS
    n = with_(good("allcells"), sta=DROP)
    rows = M.record_unmet([u, n, good("or64_hs")], tmp_path)
    d = json.loads((tmp_path / "blocks.json").read_text())
    assert d["source"] == "blocks" and d["rows"] == rows
    assert len(rows) == 1 + len(CORNERS)
    assert M.record_unmet([good("or64")], tmp_path) == []
    assert json.loads((tmp_path / "blocks.json").read_text())["rows"] == []


# ------------------------------------------------------------ stale netlist
def _blocks_copy(tmp_path, blocks):
    for b in blocks:
        (tmp_path / b).mkdir()
        shutil.copy(netlist.BLOCKS_DIR / b / f"{b}.v", tmp_path / b)
    return tmp_path


def test_committed_netlists_are_not_stale(tmp_path):
    d = _blocks_copy(tmp_path, M.BLOCKS)
    assert M.stale(M.BLOCKS, d) == []


@pytest.mark.parametrize("edit", [
    lambda t: t.replace(";", " ;", 1),                   # one character
    lambda t: t + "\n",                                  # a trailing newline
    None,                                                # the file is missing
])
def test_stale_netlist_is_found(tmp_path, edit):
    d = _blocks_copy(tmp_path, ["or64", "allcells"])
    f = d / "or64" / "or64.v"
    if edit is None:
        f.unlink()
    else:
        f.write_text(edit(f.read_text()))
    assert M.stale(["or64", "allcells"], d) == ["or64"]


# ------------------------------------------------------------ cells signed off before P&R
def so(cell="inv_1", **kw):
    return {"cell": cell, "drc": 0, "lvs_ok": True, "lvs": "match", **kw}


def test_signed_off_cells_pass():
    assert signoff.failing([so("inv_1"), so("buf_2")]) == {}


@pytest.mark.parametrize("bad", [
    so(drc=1), so(lvs_ok=False, lvs="mismatch"), so(drc=None), {"cell": "inv_1", "lvs_ok": True},
    so(error="magic crashed", drc=None, lvs_ok=False),
])
def test_not_signed_off_cells_found(bad):
    got = signoff.failing([so("buf_2"), bad])
    assert list(got) == ["inv_1"]


@pytest.mark.parametrize("bad", [None, so(drc=1), so(lvs_ok=False, lvs="mismatch")])
def test_sign_off_stops_before_p_and_r(monkeypatch, bad):
    """orfs.sign_off (called by the views of both rows) raises on a cell not
    signed off and returns the results when all are."""
    from fustr import signoff
    got = []
    res = [so("buf_2")] + ([bad] if bad else [])
    monkeypatch.setattr(signoff, "sign_off_cells", lambda cells, row, build, jobs: got.append((row, build)) or res)
    if bad is None:
        assert orfs.sign_off("b", ["buf_2"]) == res
    else:
        with pytest.raises(RuntimeError, match="inv_1"):
            orfs.sign_off("b", ["buf_2", "inv_1"])
    assert got and got[0] == (signoff.SOURCE_ROW, "b")


def test_both_rows_use_the_one_sign_off():
    assert "sign_off" in orfs.views.__code__.co_names
    assert hs.sign_off is orfs.sign_off and "sign_off" in hs.views.__code__.co_names


# ------------------------------------------------------------ tool exits
def test_orfs_exit():
    assert orfs.orfs_error("or64", 0, "[ERROR GRT-0001] ignored when make exits 0", "log") is None
    msg = orfs.orfs_error("or64", 2, "x\n[ERROR GRT-0116] Global routing failed.\n", "log")
    assert msg and "GRT-0116" in msg
    msg = orfs.orfs_error("or64", 1, "no error lines", "log")
    assert msg and "rc 1" in msg


def test_retarget_exit(tmp_path):
    cells = ["inv_1", "buf_2"]
    for c in cells:
        (tmp_path / f"{hs.full(c)}.mag").write_text("magic\n")
    assert hs.retarget_error(0, cells, tmp_path) is None
    assert hs.retarget_error(1, cells, tmp_path)
    (tmp_path / f"{hs.full('buf_2')}.mag").unlink()
    msg = hs.retarget_error(0, cells, tmp_path)
    assert msg and "buf_2" in msg


def test_cores_follow_affinity():
    assert orfs.cores() == len(os.sched_getaffinity(0))


# ------------------------------------------------------------ Liberty coverage
LIB = 'library (x) {\n  cell ("fustr_hd__inv_1") {\n  }\n  cell (fustr_hd__dom_or16_1) {\n  }\n}\n'


def test_liberty_covers(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text(LIB)
    assert sta.covers(lib, ["fustr_hd__inv_1", "fustr_hd__dom_or16_1"]) == []
    assert sta.covers(lib, ["fustr_hd__inv_1", "fustr_hd__inv_4"]) == ["fustr_hd__inv_4"]
    assert sta.covers(lib, ["fustr_hd__dom_or16"]) == ["fustr_hd__dom_or16"]     # a prefix is not the cell


# ------------------------------------------------------------ Icarus vs extracted
def _rows(n_bad, n=19):
    return [{"ok": k >= n_bad} for k in range(n)]


def test_gatesim_summary_boundary():
    assert gatesim.summary(_rows(0))["ok"]
    one = gatesim.summary(_rows(1))
    assert not one["ok"] and one["mismatches"] == 1 and one["vectors"] == 19
    assert not gatesim.summary([])["ok"]


def test_gatesim_verdict_threshold():
    vdd = 1.8
    step = 1e-4
    up = gatesim.verdict([1, 0], ["1", "0"], [vdd / 2 + step, vdd / 2 - step], vdd)
    assert all(r["ok"] for r in up)
    down = gatesim.verdict([1, 0], ["1", "0"], [vdd / 2 - step, vdd / 2 + step], vdd)
    assert not any(r["ok"] for r in down)
    assert not gatesim.verdict([1], ["0"], [vdd], vdd)[0]["ok"]       # Icarus disagrees
    assert not gatesim.verdict([0], ["1"], [vdd], vdd)[0]["ok"]       # both wrong
