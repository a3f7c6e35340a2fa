"""The retargeter's command line for a user's own cells, and its errors
(issue 11): a cell that is not ours gives a verified cell; a missing input,
an empty selection, a bad rule table or an unknown kit exit non-zero with
the file (and line, rule) named and no traceback."""
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from fustr import magio
from fustr.retarget import model, rules
from fustr.retarget import corpus

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/mag"


def cli(*args, cwd=ROOT):
    p = subprocess.run([sys.executable, "-m", "fustr.retarget", *map(str, args)], cwd=cwd,
                       capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def test_kit_cell_to_238_is_written_and_verified(tmp_path):
    # a hand-drawn cell that is not ours (the kit's fill_4, read at run time)
    rc, out, err = cli(KIT / "sky130_fd_sc_hd__fill_4.mag", "--to-row", "hd238", "--out", tmp_path)
    assert rc == 0, err
    assert "sky130_fd_sc_hd__fill_4: fitted" in out and "1 fitted" in out
    written = tmp_path / "sky130_fd_sc_hd__fill_4.mag"
    c = model.read(written, rules.load().known_types())
    assert c.H == round(2.38 / c.unit) and c.W == round(4 * 0.46 / c.unit)     # keeps its 4 sites
    txt = written.read_text()
    assert "GDS_FILE" not in txt and "LEFsite fustr238" in txt


def test_prefix_names_the_output(tmp_path):
    rc, out, err = cli(KIT / "sky130_fd_sc_hd__fill_2.mag", "--to-row", "hd272", "--out", tmp_path,
                       "--prefix", "mylib")
    assert rc == 0, err
    assert (tmp_path / "mylib__fill_2.mag").exists()
    assert "<< end >>" in (tmp_path / "mylib__fill_2.mag").read_text()


def test_unfit_kit_cell_reports_its_chain(tmp_path):
    rc, out, err = cli(KIT / "sky130_fd_sc_hd__inv_1.mag", "--to-row", "hd238", "--out", tmp_path)
    assert rc == 0, err
    assert "UNFIT" in out and "scnmos" in out and "scpmoshvt" in out       # the devices set the height
    assert not (tmp_path / "sky130_fd_sc_hd__inv_1.mag").exists()


@pytest.mark.parametrize("args,needle", [
    (["/nonexistent/cell.mag", "--out", "OUT"], "/nonexistent/cell.mag: no such file"),
    (["EMPTY", "--out", "OUT"], "no .mag files in this folder"),
    (["inv_1", "--src", "EMPTY"], "none of the selected cells' .mag files are there"),
    (["not_a_cell"], "unknown cell(s): not_a_cell"),
    ([str(KIT / "sky130_fd_sc_hd__inv_1.mag")], "--out DIR is needed"),
    ([str(KIT / "sky130_fd_sc_hd__inv_1.mag"), "--out", "OUT", "--to-row", "nokit"], "unknown row 'nokit'"),
])
def test_missing_input_or_empty_selection_exits_nonzero(tmp_path, args, needle):
    (tmp_path / "empty").mkdir()
    args = [a.replace("EMPTY", str(tmp_path / "empty")).replace("OUT", str(tmp_path / "out")) for a in args]
    rc, out, err = cli(*args)
    assert rc != 0
    assert needle in err + out
    assert "Traceback" not in err + out


def test_unknown_kit_is_a_clear_error(tmp_path):
    with pytest.raises(magio.MagError, match=r"no Magic technology 'nokit'"):
        magio.tech_types("nokit")
    case = CASES / "handdrawn_cli" / "nokit_cell.mag"
    with pytest.raises(magio.MagError, match=r"nokit_cell\.mag:2: technology 'nokit'"):
        model.read(case, rules.load().known_types())
    rc, out, err = cli(case, "--out", tmp_path)
    assert rc != 0 and "nokit_cell.mag:2: technology 'nokit'" in err and "Traceback" not in err


def _bad_table(tmp_path, mutate):
    text = rules.DEFAULT.read_text()
    d = yaml.safe_load(text)
    entry = next(e for e in d["spacing"] if e["rule"] == "li.3")
    mutate(entry)
    p = tmp_path / "bad.yaml"
    p.write_text(yaml.safe_dump(d, sort_keys=False))
    line = next(n for n, ln in enumerate(p.read_text().splitlines(), 1) if "li.3" in ln and "rule" in ln)
    return p, line


@pytest.mark.parametrize("mutate,needle", [
    (lambda e: e.__setitem__("value", "abc"), "value 'abc' is not a number"),
    (lambda e: e.__setitem__("value", -0.005), "value -0.005 is negative"),
    (lambda e: e.pop("value"), "needs 'value' and 'rule'"),
    (lambda e: e.__setitem__("value", True), "value True is not a number"),
])
def test_bad_rule_value_names_file_line_and_rule(tmp_path, mutate, needle):
    p, line = _bad_table(tmp_path, mutate)
    with pytest.raises(rules.RuleError) as ei:
        rules.load(p)
    msg = str(ei.value)
    assert needle in msg and "rule li.3" in msg
    # file:line of the entry (yaml.safe_dump writes each mapping on its own lines)
    assert f"{p}:" in msg
    got = int(msg.split(f"{p}:", 1)[1].split(":", 1)[0])
    assert abs(got - line) <= 3, (got, line)
    rc, out, err = cli(KIT / "sky130_fd_sc_hd__fill_1.mag", "--out", tmp_path / "o", "--rules", p)
    assert rc != 0 and needle in err and "Traceback" not in err


def test_zero_rule_value_is_accepted_and_the_real_one_loads(tmp_path):
    # one step inside the limit: 0 is a value (the well-plane rule is 0.0); the table itself loads
    p, _ = _bad_table(tmp_path, lambda e: e.__setitem__("value", 0.0))
    assert any(r.rule == "li.3" and r.value == 0 for r in rules.load(p).spacing)
    assert any(r.rule == "li.3" and r.value == 34 for r in rules.load().spacing)


def test_rule_table_type_not_in_the_technology(tmp_path):
    d = yaml.safe_load(rules.DEFAULT.read_text())
    d["groups"]["li"].append("unobtainium")
    p = tmp_path / "t.yaml"
    p.write_text(yaml.safe_dump(d, sort_keys=False))
    with pytest.raises(rules.RuleError, match=r"group 'li': 'unobtainium' is not a type of"):
        rules.load(p)


def test_corpus_gate_fails_on_a_dirty_identity_and_a_crash():
    """The CI gate of the kit corpus: an identity result that is not clean, or
    a crash, fails; a source-dirty cell only has to be no worse."""
    from fustr.retarget import Result
    ok = Result("a", "a", True, outcome="fitted", verify={"drc": 0, "lvs_ok": True})
    dirty = Result("b", "b", False, outcome="failed", verify={"drc": 1, "lvs_ok": True}, reason="DRC 1")
    assert corpus.gate([{"cell": "a", "src_drc": 0, "hd272": ok}]) == []
    assert corpus.gate([{"cell": "b", "src_drc": 0, "hd272": dirty}])            # one step past: 1 > 0
    assert corpus.gate([{"cell": "b", "src_drc": 1, "hd272": dirty}]) == []      # no worse than its source
    assert corpus.gate([{"cell": "b", "src_drc": 0, "hd272": ok, "crash": "x: boom"}])
    refused = Result("c", "c", False, outcome="refused", reason="x.mag:3: ...")
    assert corpus.gate([{"cell": "c", "hd272": refused}]) == []
    assert corpus.gate([{"cell": "c", "hd272": refused}], strict=True)


def test_jogged_poly_keeps_its_neck_in_a_hand_drawn_cell(tmp_path):
    """The kit's a2111oi_0 (hand-drawn, read at run time) to 2.38 um: its gate
    poly jogs between slabs that the compaction moves apart; every neck keeps
    poly.1a (with the overlap of a jog kept only at its drawn value it came
    out failed: 1 x poly width < 0.15um (poly.1a))."""
    from fustr.retarget import retarget_file
    r = retarget_file(KIT / "sky130_fd_sc_hd__a2111oi_0.mag", tmp_path, dst_row="hd238")
    assert r.outcome == "fitted", r.reason
    assert r.verify["drc"] == 0 and r.verify["lvs_ok"]
