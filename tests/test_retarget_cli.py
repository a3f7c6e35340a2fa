"""The retargeter's command line for a user's own cells, and its errors
(issue 11): a cell that is not ours gives a verified cell; a missing input,
an empty selection, a bad rule table or an unknown kit exit non-zero with
the file (and line, rule) named and no traceback."""
import os
from pathlib import Path

import pytest
import yaml

from fustr import magio
from fustr.retarget import model, rules
from fustr.retarget import corpus

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/mag"


from commands import retarget as cli                  # noqa: E402  (tests/commands.py)


def _loose_li(tmp_path, value=0.15):
    """A rule table whose li.3 spacing is too small (0.17 in the kit): what it
    compacts, the verification must catch."""
    d = yaml.safe_load(rules.DEFAULT.read_text())
    next(e for e in d["spacing"] if e["rule"] == "li.3")["value"] = value
    p = tmp_path / "loose_li.yaml"
    p.write_text(yaml.safe_dump(d, sort_keys=False))
    return p


HAND = CASES / "handdrawn"


@pytest.mark.parametrize("case,rc_want,outcome", [
    ("fitted", 0, "fitted"),
    ("unfit", 1, "unfit"),
    ("refused", 1, "refused"),
    ("failed", 1, "failed"),
    ("mixed", 1, None),
    ("bad", 2, None),
])
def test_exit_status_per_outcome(tmp_path, need, case, rc_want, outcome):
    """0 only when every cell is fitted; 1 when any is failed, unfit or
    refused (table and JSON still written); 2 on bad input.  A failed cell
    is written under DIR/failed/, never where a good one would be."""
    need("magic", "netgen", "klayout")
    out = tmp_path / "out"
    args = {"fitted": [KIT / "sky130_fd_sc_hd__fill_4.mag"],
            "unfit": [KIT / "sky130_fd_sc_hd__inv_1.mag"],
            "refused": [HAND / "reader_metal4.mag"],
            "failed": [HAND / "hd_inv.mag", "--rules", _loose_li(tmp_path)],
            "mixed": [KIT / "sky130_fd_sc_hd__fill_4.mag", KIT / "sky130_fd_sc_hd__inv_1.mag"],
            "bad": [HAND / "reader_bogus.mag", KIT / "sky130_fd_sc_hd__fill_4.mag"]}[case]
    rc, so, err = cli(*args, "--to-row", "hd238", "--out", out)
    assert rc == rc_want, so + err
    assert "Traceback" not in err
    if case == "bad":
        assert "reader_bogus.mag:" in err and "'bogus'" in err
        return
    import json
    got = {c["cell"]: c["outcome"] for c in json.loads((out / "retarget.json").read_text())["cells"]}
    if outcome:
        assert list(got.values()) == [outcome], got
    else:
        assert sorted(got.values()) == ["fitted", "unfit"]
    if case == "failed":
        assert not (out / "hd_inv.mag").exists() and (out / "failed" / "hd_inv.mag").exists()
        assert "li.3" in so                                          # the rule named
    if case == "fitted":
        assert (out / "sky130_fd_sc_hd__fill_4.mag").exists() and not (out / "failed").exists()


@pytest.mark.parametrize("mag,row", [
    (KIT / "sky130_fd_sc_hd__clkinv_1.mag", "hd272"),     # a kit cell with devices, to its own row
    (HAND / "hd_inv.mag", "hd272"),                         # drawn by hand here (not ours, not the kit's)
    (HAND / "hd_inv.mag", "hd238"),
])
def test_relative_paths_from_another_folder(tmp_path, need, mag, row):
    """The README's form: input and --out relative to the working folder,
    which is neither the checkout nor the input's folder; a cell with
    devices comes back fitted (Magic, KLayout and LVS all run with it)."""
    need("magic", "netgen", "klayout")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / mag.name).write_text(mag.read_text())
    rc, so, err = cli(f"cells/{mag.name}", "--to-row", row, "--out", "build/mine", cwd=tmp_path)
    assert rc == 0, so + err
    assert f"{mag.stem}: fitted" in so and "1 fitted" in so
    assert (tmp_path / "build" / "mine" / mag.name).exists()
    assert "timestamp 0" not in (tmp_path / "build" / "mine" / mag.name).read_text().splitlines()[:4]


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
    assert rc == 1, err                                                      # not every cell fitted
    assert "UNFIT" in out and "scnmos" in out and "scpmoshvt" in out       # the devices set the height
    assert not (tmp_path / "sky130_fd_sc_hd__inv_1.mag").exists()


@pytest.mark.parametrize("args,needle", [
    (["/nonexistent/cell.mag", "--out", "OUT"], "/nonexistent/cell.mag: no such file"),
    (["EMPTY", "--out", "OUT"], "no .mag files in this folder"),
    (["--library", "inv_1", "--src", "EMPTY"], "none of the selected cells' .mag files are there"),
    (["--library", "not_a_cell"], "unknown cell(s): not_a_cell"),
    (["not_a_cell", "--out", "OUT"], "not_a_cell: not a .mag file or a folder"),
    ([], "name the .mag files or folders to retarget (or --library for our own cells)"),
    ([str(KIT / "sky130_fd_sc_hd__inv_1.mag"), "--out", "OUT", "-j", "0"], "-j 0: at least one process"),
    ([str(KIT / "sky130_fd_sc_hd__inv_1.mag")], "--out DIR is needed"),
    ([str(KIT / "sky130_fd_sc_hd__inv_1.mag"), "--out", "OUT", "--to-row", "nokit"], "unknown row 'nokit'"),
])
def test_missing_input_or_empty_selection_exits_nonzero(tmp_path, args, needle):
    (tmp_path / "empty").mkdir()
    args = [a.replace("EMPTY", str(tmp_path / "empty")).replace("OUT", str(tmp_path / "out")) for a in args]
    rc, out, err = cli(*args)
    assert rc == 2                      # bad input: the documented status, apart from "not fitted" (1)
    assert needle in err
    assert "Traceback" not in err + out
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").glob("*.mag"))


def test_unknown_kit_is_a_clear_error(tmp_path):
    with pytest.raises(magio.MagError, match=r"no Magic technology 'nokit'"):
        magio.tech_types("nokit")
    case = CASES / "handdrawn_cli" / "nokit_cell.mag"
    with pytest.raises(magio.MagError, match=r"nokit_cell\.mag:2: technology 'nokit'"):
        model.read(case, rules.load().known_types())
    rc, out, err = cli(case, "--out", tmp_path)
    assert rc == 2 and "nokit_cell.mag:2: technology 'nokit'" in err and "Traceback" not in err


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
    assert rc == 2 and needle in err and "Traceback" not in err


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
    """The CI gate of the kit corpus: an identity result that is not clean
    (Magic, KLayout, LVS), or a crash, fails; a source whose own paint is
    flagged only has to be no worse, with no rule broken at a joint that it
    does not break inside itself."""
    from fustr.retarget import Result
    clean = {"alone": {}, "tap": {}, "abut": {}}

    def res(outcome, drc=0, deck=None, lvs=True):
        deck = deck or clean
        return Result("x", "x", outcome == "fitted", outcome=outcome, reason="r",
                      verify={"drc": drc, "lvs_ok": lvs, "deck": deck,
                              "deck_n": sum(sum(c.values()) for c in deck.values())})
    ok = res("fitted")
    assert corpus.gate([{"cell": "a", "src_drc": 0, "hd272": ok}]) == []
    # fitted must be clean in every check: one marker of the deck is one too many
    assert corpus.gate([{"cell": "a", "src_drc": 0,
                         "hd272": res("fitted", deck={"alone": {}, "tap": {"psdm.1": 1}, "abut": {}})}])
    assert corpus.gate([{"cell": "a", "src_drc": 0, "hd272": res("fitted", lvs=False)}])
    dirty = res("failed", drc=1)
    assert corpus.gate([{"cell": "b", "src_drc": 0, "hd272": dirty}])            # one step past: 1 > 0
    assert corpus.gate([{"cell": "b", "src_drc": 1, "hd272": dirty}]) == []      # no worse than its source
    assert corpus.gate([{"cell": "b", "src_drc": 1, "hd272": res("failed", drc=2)}])
    # a source the deck flags on its own (its paint as Magic writes it)
    inside = {"alone": {"npc.2": 2}, "tap": {"npc.2": 2}, "abut": {"npc.2": 24}}
    src = {"cell": "c", "src_drc": 0, "src_deck": inside}
    assert corpus.gate([dict(src, hd272=res("failed", deck=inside))]) == []
    worse = {"alone": {"npc.2": 3}, "tap": {"npc.2": 2}, "abut": {"npc.2": 24}}
    assert corpus.gate([dict(src, hd272=res("failed", deck=worse))])             # one more inside
    joint = {"alone": {"npc.2": 2}, "tap": {"npc.2": 2, "psdm.1": 1}, "abut": {"npc.2": 24}}
    assert corpus.gate([dict(src, hd272=res("failed", deck=joint))])             # a joint rule not inside
    clean_src = {"cell": "c", "src_drc": 0, "src_deck": clean}
    assert corpus.gate([dict(clean_src, hd272=res("failed", deck=inside))])       # the source is clean
    assert corpus.gate([{"cell": "b", "src_drc": 0, "hd272": ok, "crash": "x: boom"}])
    assert corpus.gate([{"cell": "d", "src_drc": 0, "hd272": res("unverified")}])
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
