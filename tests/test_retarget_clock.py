"""Clock goal of the retargeter (issue 3): the comparison flags a target that
costs more clock than its source, and the bench measures what it claims
(a known capacitance on CLK, through ngspice)."""

import pytest

from fustr.retarget import clock


def fig(c_rise, c_fall=None, e_cycle=None):
    c_fall = c_rise if c_fall is None else c_fall
    return {"c_rise": c_rise, "c_fall": c_fall,
            "e_cycle": clock.VDD ** 2 * c_rise if e_cycle is None else e_cycle}


def test_target_with_larger_clk_cap_is_flagged():
    src = fig(1.90e-15)
    bad = clock.compare(src, fig(1.95e-15))
    assert [k for k, *_ in bad] == ["c_rise", "c_fall", "e_cycle"]
    assert bad[0][1:] == (1.90e-15, 1.95e-15)


def test_each_figure_is_checked_on_its_own():
    src = fig(1.90e-15)
    assert [k for k, *_ in clock.compare(src, fig(1.90e-15, c_fall=1.91e-15, e_cycle=src["e_cycle"]))] \
        == ["c_fall"]
    assert [k for k, *_ in clock.compare(src, fig(1.80e-15, e_cycle=src["e_cycle"] * 1.001))] == ["e_cycle"]


def test_equal_or_smaller_target_passes():
    src = fig(1.90e-15)
    assert clock.compare(src, dict(src)) == []
    assert clock.compare(src, fig(1.85e-15)) == []


@pytest.mark.parametrize("cap_ff", [2.0, 5.0])
def test_bench_measures_a_known_clk_capacitance(tmp_path, cap_ff, need):
    """A subcircuit whose CLK pin is a plain capacitor to VGND: C rise and
    C fall equal it, the driver energy per cycle is C VDD^2, the cell supply
    draws nothing."""
    need("ngspice", files=[clock.MODELS])
    net = tmp_path / "tcap.spice"
    net.write_text(f".subckt tcap VGND VPWR CLK A\nC1 CLK VGND {cap_ff}f\nR1 A VGND 1meg\n.ends\n")
    raw = clock.simulate(clock.deck(net, "tcap", ["VGND", "VPWR", "CLK", "A"], inputs=["A"]), tmp_path, "t")
    f = clock.figures(raw)
    c = cap_ff * 1e-15
    assert f["c_rise"] == pytest.approx(c, rel=1e-3)
    assert f["c_fall"] == pytest.approx(c, rel=1e-3)
    assert f["e_cycle"] == pytest.approx(c * clock.VDD ** 2, rel=1e-3)
    assert abs(f["e_dd"]) < 1e-18


def _fake_ngspice(tmp_path, monkeypatch, body):
    b = tmp_path / "bin"
    b.mkdir(exist_ok=True)
    f = b / "ngspice"
    f.write_text("#!/bin/sh\n" + body)
    f.chmod(0o755)
    monkeypatch.setenv("PATH", f"{b}:{__import__('os').environ['PATH']}")


GOOD = "echo RESULT q_rise -1e-15; echo RESULT q_fall 1e-15; echo RESULT e_clk 1e-15; echo RESULT e_dd 1e-15\n"


@pytest.mark.parametrize("body, word", [
    (GOOD + "exit 1\n", "ngspice exited 1"),
    ("echo 'Error: unknown subckt: x1'\n" + GOOD + "exit 0\n", "reported errors"),
    ("echo RESULT q_rise -1e-15\nexit 0\n", "gave no q_fall"),
], ids=["exit-status", "error-line", "missing-result"])
def test_clock_bench_run_that_failed_is_an_error(tmp_path, monkeypatch, body, word):
    """The clock bench's ngspice run (stood in on PATH): a non-zero exit, an
    error line or a missing result is a ClockError, even where results came back."""
    _fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(clock.ClockError, match=word):
        clock.simulate("* deck\n", tmp_path / "w", "t")


def test_clock_bench_run_that_worked_is_read(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, GOOD + "exit 0\n")
    assert clock.simulate("* deck\n", tmp_path / "w", "t") == {
        "q_rise": -1e-15, "q_fall": 1e-15, "e_clk": 1e-15, "e_dd": 1e-15}
