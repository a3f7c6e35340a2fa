"""The blocks' SDC (blocks/<block>/constraint.sdc) states the domino
discipline (issue 16): every input port bit that drives a DCVS data pin is
launched at the CLK falling edge (it changes during precharge: a DCVS input
must not change while CLK is high, and OpenSTA's hold_falling check cannot
see a change launched by the rising edge); every other input bit (domino
and static cells) at the rising edge; one input delay per bit.  Read from
the text and, for the block with DCVS cells, from what OpenSTA itself
understood (its write_sdc after read_sdc)."""
import re
import shutil
import subprocess

import pytest

from fustr.blocks import netlist, sta

BLOCKS = ["or64", "allcells", "or64_hs", "allcells_hs"]


def commands(sdc: str) -> list[str]:
    """The SDC's commands, continuation lines joined, comments dropped."""
    txt = re.sub(r"\\\n", " ", sdc)
    return [ln.strip() for ln in txt.splitlines() if ln.strip() and not ln.strip().startswith("#")]


def expand(ports: str, width: int) -> list[str]:
    """The port bits a get_ports argument names ('A*' or '{A[0] A[1] ...}')."""
    if ports == "A*":
        return [f"A[{i}]" for i in range(width)]
    return ports.strip("{}").split()


def input_delays(sdc: str, width: int) -> dict:
    """{port bit: ['rise' | 'fall', ...]} of the set_input_delay commands."""
    out = {}
    for c in commands(sdc):
        if not c.startswith("set_input_delay"):
            continue
        m = re.fullmatch(r"set_input_delay ([\d.]+) -clock clk( -clock_fall)? \[get_ports (\{[^}]*\}|A\*)\]", c)
        assert m, f"set_input_delay not read: {c!r}"
        for p in expand(m.group(3), width):
            out.setdefault(p, []).append("fall" if m.group(2) else "rise")
    return out


def edges(block, sdc):
    b = netlist.blocks()[block]
    width = dict(b.inputs)["A"]
    return b, width, input_delays(sdc, width)


def check(block, sdc):
    """What is wrong with the SDC text (empty: the discipline holds)."""
    b, width, d = edges(block, sdc)
    dcvs = set(netlist.data_ports(b, "dcvs"))
    bad = []
    for i in range(width):
        p = f"A[{i}]"
        want = ["fall"] if p in dcvs else ["rise"]
        if d.get(p) != want:
            bad.append(f"{p}: {d.get(p)} (want {want})")
    bad += [f"{p}: not an A bit" for p in d if p not in {f"A[{i}]" for i in range(width)}]
    return bad


@pytest.mark.parametrize("block", BLOCKS)
def test_input_launch_edges(block):
    sdc = (netlist.BLOCKS_DIR / block / "constraint.sdc").read_text()
    assert check(block, sdc) == []
    assert "create_clock -name clk -period 5.0 [get_ports CLK]" in commands(sdc)


def test_allcells_has_dcvs_inputs():
    """The block with DCVS cells: its 20 DCVS ports (and only those) fall-launched, and the SDC says why."""
    b = netlist.blocks()["allcells"]
    dcvs = netlist.data_ports(b, "dcvs")
    assert dcvs == [f"A[{i}]" for i in range(54, 74)]
    assert set(dcvs).isdisjoint(netlist.data_ports(b, "domino"))
    sdc = (netlist.BLOCKS_DIR / "allcells" / "constraint.sdc").read_text()
    assert "hold_falling" in sdc and "must not change while CLK is high" in sdc


@pytest.mark.parametrize("block", BLOCKS)
def test_sdc_does_not_say_timing_is_not_signed_off(block):
    sdc = (netlist.BLOCKS_DIR / block / "constraint.sdc").read_text()
    assert "not sign-off" not in sdc
    assert "tt, ss and ff" in sdc


def test_check_catches_a_wrong_edge():
    """The check just outside: one DCVS bit at the rising edge, one domino bit
    at the falling edge, a bit with two delays, a bit without one."""
    sdc = (netlist.BLOCKS_DIR / "allcells" / "constraint.sdc").read_text()
    assert check("allcells", sdc) == []
    assert check("allcells", sdc.replace(" -clock_fall", "")) != []
    assert check("allcells", sdc.replace("A[54] ", "")) == ["A[54]: None (want ['fall'])"]
    assert check("allcells", sdc.replace("{A[0] ", "{")) == ["A[0]: None (want ['rise'])"]
    assert check("allcells", sdc + "set_input_delay 0.5 -clock clk -clock_fall [get_ports {A[0]}]\n") \
        == ["A[0]: ['rise', 'fall'] (want ['rise'])"]
    assert check("allcells", sdc + "set_input_delay 0.5 -clock clk [get_ports {A[54]}]\n") \
        == ["A[54]: ['fall', 'rise'] (want ['fall'])"]
    or64 = (netlist.BLOCKS_DIR / "or64" / "constraint.sdc").read_text()
    assert check("or64", or64) == []
    assert check("or64", or64.replace("-clock clk [get_ports A*]", "-clock clk -clock_fall [get_ports A*]"))


def test_opensta_reads_the_launch_edges(tmp_path):
    """OpenSTA (the sign-off tool) on the committed allcells netlist and SDC:
    its write_sdc holds one input delay per A bit, -clock_fall exactly on the
    DCVS bits.  Needs `sta` (a missing tool fails, no skip)."""
    assert shutil.which("sta"), "OpenSTA (sta) not on PATH"
    lib = sta.our_lib("tt", "hd272")
    assert lib, "no characterised Liberty in views/hd272/lib"
    tcl = tmp_path / "w.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {sta.kit_lib('tt')}", f"read_liberty {lib}",
        f"read_verilog {netlist.BLOCKS_DIR / 'allcells' / 'allcells.v'}", "link_design allcells",
        f"read_sdc {netlist.BLOCKS_DIR / 'allcells' / 'constraint.sdc'}",
        f"write_sdc -digits 3 {tmp_path / 'out.sdc'}", "exit"]) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    out = tmp_path / "out.sdc"
    assert out.exists(), p.stdout + p.stderr
    got = {}
    for m in re.finditer(r"^set_input_delay 0\.500 -clock \[get_clocks \{clk\}\]( -clock_fall)? -add_delay "
                         r"\[get_ports \{(A\[\d+\])\}\]$", out.read_text(), re.M):
        got.setdefault(m.group(2), []).append("fall" if m.group(1) else "rise")
    n_lines = len(re.findall(r"^set_input_delay", out.read_text(), re.M))
    b = netlist.blocks()["allcells"]
    dcvs = set(netlist.data_ports(b, "dcvs"))
    width = dict(b.inputs)["A"]
    assert n_lines == width == len(got)
    assert got == {f"A[{i}]": ["fall" if f"A[{i}]" in dcvs else "rise"] for i in range(width)}
