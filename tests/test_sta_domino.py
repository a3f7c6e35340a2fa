"""How OpenSTA reads the domino / DCVS timing model (docs/domino_timing.md, issue 16).

Each test runs `sta -no_init -exit script.tcl` (absolute paths, a tmp folder per
test) and parses the report strictly.  Two layers, same assertions:

* "mini": tests/fixtures/sta/fxmini.lib, a made-up Liberty in the model;
* "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95": the committed Liberty
  views/hd272/lib/fustr_hd__<corner>.lib with the kit's Liberty of the same
  corner read beside it (sky130_fd_sc_hd__inv_1 drives a domino input).

Planted errors are applied by the test to a COPY of the Liberty text under test;
the product has no switch for them.  A check that cannot run (no `sta`, a missing
file, a report that does not parse) fails; nothing here skips.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

from fustr.char import cellinfo

ROOT = Path(__file__).resolve().parents[1]
FIX = ROOT / "tests" / "fixtures" / "sta"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
REAL_LIB = ROOT / "views/hd272/lib/fustr_hd__{}.lib"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
LAYERS = ("mini",) + CORNERS
CLOCK_EDGE = {"rise": 0.0, "fall": 2.0}   # domino.sdc / dcvs.sdc: period 4, waveform {0 2}
PERIOD = 4.0
DIGITS = 6


def layer_setup(layer):
    """What a layer reads: the Liberty under test (copied, maybe planted), the
    libraries read beside it, the netlists and the cell names."""
    if layer == "mini":
        return dict(lib=FIX / "fxmini.lib", beside=[], dom_v=FIX / "mini_dom.v",
                    dcvs_v=FIX / "mini_dcvs.v", s1="fxmini_dom_or8", s2="fxmini_dom_or4",
                    inv="mini_inv", g="fxmini_dcvs_and2")
    return dict(lib=Path(str(REAL_LIB).format(layer)), beside=[Path(str(KIT_LIB).format(layer))],
                dom_v=FIX / "real_dom.v", dcvs_v=FIX / "real_dcvs.v",
                s1="fustr_hd__dom_or8_1", s2="fustr_hd__dom_or4_1",
                inv="sky130_fd_sc_hd__inv_1", g="fustr_hd__dcvs_and2_1")


# ----------------------------------------------------------------- Liberty text

def _blank_comments(text):
    """Comments replaced by spaces of the same length (offsets kept)."""
    return re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)


def _close(text, open_brace):
    depth = 0
    for i in range(open_brace, len(text)):
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i
    raise AssertionError(f"unbalanced braces from offset {open_brace}")


_HEAD = re.compile(r"\b(\w+)\s*\(\s*\"?([^\"()]*?)\"?\s*\)\s*\{")


class Group:
    """A Liberty group: kind, name, and offsets of its body in the (comment-blanked) text."""

    def __init__(self, text, kind, name, start, body, end):
        self.text, self.kind, self.name = text, kind, name
        self.start, self.body, self.end = start, body, end   # header start, after '{', at '}'

    def children(self, kind=None, name=None):
        out, pos = [], self.body
        while True:
            m = _HEAD.search(self.text, pos, self.end)
            if not m:
                return out
            end = _close(self.text, m.end() - 1)
            g = Group(self.text, m.group(1), m.group(2).strip(), m.start(), m.end(), end)
            if (kind is None or g.kind == kind) and (name is None or g.name == name):
                out.append(g)
            pos = end + 1

    def child(self, kind, name=None):
        found = self.children(kind, name)
        assert len(found) == 1, f"{self.kind}({self.name}): {len(found)} {kind}({name}) groups, want 1"
        return found[0]

    def own_text(self):
        """The body with its sub-groups blanked: only its own attributes."""
        t, out, pos = self.text, [], self.body
        for c in self.children():
            out.append(t[pos:c.start])
            out.append(" " * (c.end + 1 - c.start))
            pos = c.end + 1
        out.append(t[pos:self.end])
        return "".join(out)

    def attr(self, key):
        found = re.findall(r"\b" + key + r"\s*:\s*\"?([^\";]*?)\"?\s*;", self.own_text())
        assert len(found) <= 1, f"{self.kind}({self.name}): {key} given {len(found)} times"
        return found[0].strip() if found else None

    def complex_attr(self, key):
        m = re.search(r"\b" + key + r"\s*\(([^)]*)\)\s*;", self.own_text(), flags=re.S)
        if not m:
            return None
        return [float(v) for v in re.findall(r"[-+0-9.eE]+", m.group(1).replace("\\", " "))]


def library(text):
    text = _blank_comments(text)
    m = _HEAD.search(text)
    assert m and m.group(1) == "library", "no library group"
    return Group(text, "library", m.group(2), m.start(), m.end(), _close(text, m.end() - 1))


def timings(pin, related=None, ttype=None):
    out = []
    for t in pin.children("timing"):
        if (related is None or t.attr("related_pin") == related) and (ttype is None or t.attr("timing_type") == ttype):
            out.append(t)
    return out


def timing(pin, related, ttype):
    found = timings(pin, related, ttype)
    assert len(found) == 1, f"pin {pin.name}: {len(found)} timing groups related_pin {related} timing_type {ttype}, want 1"
    return found[0]


class Table:
    """A Liberty table with its axes named by the template's variables."""

    def __init__(self, lib, group):
        tpl_name = group.name
        tpl = None
        for kind in ("lu_table_template", "power_lut_template"):
            found = lib.children(kind, tpl_name)
            if found:
                tpl = found[0]
        self.vars, self.axes = [], []
        for k in (1, 2):
            idx = group.complex_attr(f"index_{k}")
            var = tpl.attr(f"variable_{k}") if tpl else None
            if idx is None and tpl is not None:
                idx = tpl.complex_attr(f"index_{k}")
            if idx is None:
                continue
            assert var, f"table {group.kind}({tpl_name}): index_{k} without a template variable_{k}"
            self.vars.append(var)
            self.axes.append(idx)
        self.values = group.complex_attr("values")
        assert self.values, f"table {group.kind}({tpl_name}) without values"
        n = 1
        for a in self.axes:
            n *= len(a)
        assert len(self.values) == n, f"table {group.kind}: {len(self.values)} values for axes {self.axes}"

    def __call__(self, **point):
        """OpenSTA's lookup: linear in each axis between the two nearest
        points, extrapolated linearly beyond the ends."""
        x = [point[v] for v in self.vars]

        def bracket(axis, v):
            if len(axis) == 1:
                return 0, 0, 0.0
            i = 0
            while i < len(axis) - 2 and v > axis[i + 1]:
                i += 1
            return i, i + 1, (v - axis[i]) / (axis[i + 1] - axis[i])

        if not self.axes:
            return self.values[0]
        if len(self.axes) == 1:
            i, j, f = bracket(self.axes[0], x[0])
            return self.values[i] * (1 - f) + self.values[j] * f
        n2 = len(self.axes[1])
        i, i2, f1 = bracket(self.axes[0], x[0])
        j, j2, f2 = bracket(self.axes[1], x[1])
        v = lambda a, b: self.values[a * n2 + b]
        return ((1 - f1) * (1 - f2) * v(i, j) + f1 * (1 - f2) * v(i2, j) +
                (1 - f1) * f2 * v(i, j2) + f1 * f2 * v(i2, j2))

    def tol(self, **point):
        """How far the value can move when each coordinate moves by the report's
        rounding (half a unit of the last printed digit), plus that rounding."""
        h = 0.5 * 10 ** -DIGITS
        base, spread = self(**point), 0.0
        for k in point:
            if k in self.vars:
                moved = dict(point)
                moved[k] += h
                spread += abs(self(**moved) - base)
        return spread + 2 * h + 1e-9


def cell_of(lib, name):
    return lib.child("cell", name)


def table_of(lib, cell, pin, related, ttype, kind):
    t = timing(cell_of(lib, cell).child("pin", pin), related, ttype)
    found = t.children(kind)
    assert len(found) == 1, f"{cell}/{pin} {ttype} from {related}: {len(found)} {kind} tables, want 1"
    return Table(lib, found[0])


# ------------------------------------------------------------------ running sta

def run_sta(tmp, lib_text, beside, netlist, top, sdc, sections, tag):
    """Write the Liberty copy and a script, run sta, return {section: text}."""
    lib_copy = tmp / f"{tag}.lib"
    lib_copy.write_text(lib_text)
    lines = [f"read_liberty {p}" for p in beside] + [f"read_liberty {lib_copy}",
             f"read_verilog {netlist}", f"link_design {top}", f"read_sdc {sdc}",
             'puts "@@@ clock_pins"',
             'foreach p [get_pins -hierarchical *] { puts "PIN [get_full_name $p] [sta::is_clock $p]" }']
    for name, cmd in sections:
        lines += [f'puts "@@@ {name}"', cmd]
    lines.append('puts "@@@ END"')
    script = tmp / f"{tag}.tcl"
    script.write_text("\n".join(lines) + "\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                       cwd=tmp, timeout=600)
    out = r.stdout + r.stderr
    (tmp / f"{tag}.log").write_text(out)
    assert r.returncode == 0, f"sta exited {r.returncode}:\n{out[-3000:]}"
    bad = [ln for ln in out.splitlines() if ln.startswith("Error")
           or (ln.startswith("Warning") and str(lib_copy) in ln)]
    assert not bad, "sta complained:\n" + "\n".join(bad)
    parts = re.split(r"^@@@ (\S+)\n", out, flags=re.M)
    got = dict(zip(parts[1::2], parts[2::2]))
    assert "END" in got, f"sta did not reach the end of the script:\n{out[-3000:]}"
    return got


def clock_pins(section):
    pins = {}
    for ln in section.splitlines():
        m = re.fullmatch(r"PIN (\S+) ([01])", ln)
        assert m, f"unparsed clock-pin line {ln!r}"
        pins[m.group(1)] = m.group(2) == "1"
    assert pins, "no pins listed"
    return {p for p, c in pins.items() if c}, set(pins)


NUM = r"-?\d+\.\d+"


class StaPath:
    pass


def parse_paths(text):
    """report_checks -format full -fields {cap slew input_pin}: a list of paths,
    each with startpoint, endpoint, group, type, and rows (cap, slew, delay, time,
    edge, desc, part: 0 arrival, 1 required, 2 summary)."""
    text = text.strip()
    if text == "No paths found.":
        return []
    blocks = re.split(r"\n\s*\n(?=Startpoint:)", text)
    paths = []
    for b in blocks:
        lines = b.splitlines()
        p = StaPath()
        heads = {}
        for key, ln in zip(("Startpoint", "Endpoint", "Path Group", "Path Type"), lines[:4]):
            assert ln.startswith(key + ": "), f"expected {key}: in {ln!r}\n{b}"
            heads[key] = ln[len(key) + 2:]
        p.start, p.end, p.group, p.type = (heads[k] for k in ("Startpoint", "Endpoint", "Path Group", "Path Type"))
        hdr_i = next(i for i, ln in enumerate(lines) if re.match(r"\s+Cap\s+Slew\s+Delay\s+Time\s+Description$", ln))
        hdr = lines[hdr_i]
        ends = [hdr.index(c) + len(c) for c in ("Cap", "Slew", "Delay", "Time")]
        p.rows, part = [], 0
        for ln in lines[hdr_i + 1:]:
            if ln.startswith("-----"):
                if p.rows and p.rows[-1]["desc"] == "data required time":
                    part = 2
                continue
            if not ln.strip():
                part = 1 if part == 0 else part
                continue
            cols, prev = [], 0
            for e in ends:
                cell = ln[prev:e].strip()
                assert cell == "" or re.fullmatch(NUM, cell), f"unparsed column {cell!r} in {ln!r}"
                cols.append(float(cell) if cell else None)
                prev = e
            m = re.fullmatch(r" ([\^v ]) (.*)", ln[ends[-1]:])
            assert m, f"unparsed description in {ln!r}"
            p.rows.append(dict(cap=cols[0], slew=cols[1], delay=cols[2], time=cols[3],
                               edge=m.group(1).strip(), desc=m.group(2).strip(), part=part))
        paths.append(p)
    return paths


def one_path(text):
    paths = parse_paths(text)
    assert len(paths) == 1, f"want one path, got {len(paths)}:\n{text}"
    return paths[0]


def row(p, desc, part=None):
    found = [r for r in p.rows if r["desc"] == desc and (part is None or r["part"] == part)]
    assert len(found) == 1, f"want one row {desc!r} (part {part}), got {len(found)}:\n" + \
        "\n".join(f"{r}" for r in p.rows)
    return found[0]


def near(got, want, tol, what):
    assert abs(got - want) <= tol, f"{what}: report {got:.6f}, expected {want:.6f} (tol {tol:.2e})"


def check_slack(p):
    arr = row(p, "data arrival time", 0)["time"]
    req = row(p, "data required time", 1)["time"]
    slack = [r for r in p.rows if r["desc"] in ("slack (MET)", "slack (VIOLATED)")]
    assert len(slack) == 1, "no slack row"
    want = (req - arr) if p.type == "max" else (arr - req)
    near(slack[0]["time"], want, 2e-6, "slack")
    return slack[0]["time"]


def check_clock_line(p, part, edge, t):
    r = row(p, f"clock clk ({edge} edge)", part)
    near(r["time"], t, 1e-9, f"clock clk ({edge} edge) time")


def parse_mpw(text):
    """report_check_types -min_pulse_width -verbose: one dict per block."""
    text = text.strip()
    out = []
    if not text:
        return out
    for b in re.split(r"\n\s*\n(?=Pin: )", text):
        lines = b.splitlines()
        m1 = re.fullmatch(r"Pin: (\S+)", lines[0])
        m2 = re.fullmatch(r"Check: (\S+)", lines[1])
        assert m1 and m2, f"unparsed pulse-width block:\n{b}"
        d = dict(pin=m1.group(1), check=m2.group(1), clock=[])
        for ln in lines[2:]:
            m = re.fullmatch(r"\s*(" + NUM + r")\s+(" + NUM + r")\s+clock clk \((rise|fall) edge\)", ln)
            if m:
                d["clock"].append((m.group(3), float(m.group(2))))
            m = re.fullmatch(r"\s*(" + NUM + r")\s+required pulse width \((high|low)\)", ln)
            if m:
                d["required"], d["sense"] = float(m.group(1)), m.group(2)
            m = re.fullmatch(r"\s*(" + NUM + r")\s+actual pulse width", ln)
            if m:
                d["actual"] = float(m.group(1))
            m = re.fullmatch(r"\s*(" + NUM + r")\s+slack \((MET|VIOLATED)\)", ln)
            if m:
                d["slack"] = float(m.group(1))
        for k in ("required", "actual", "slack"):
            assert k in d, f"pulse-width block without {k}:\n{b}"
        assert len(d["clock"]) == 2, f"pulse-width block without open and close clock lines:\n{b}"
        out.append(d)
    return out


# ------------------------------------------------------------------ the domino run

FIELDS = f"-format full -fields {{cap slew input_pin}} -digits {DIGITS}"
DOM_SECTIONS = [
    ("eval_setup", f"report_checks -path_delay max -from [get_pins s1/CLK] -rise_to [get_pins s2/A0] {FIELDS}"),
    ("pre_setup", f"report_checks -path_delay max -from [get_pins s1/CLK] -fall_to [get_pins s2/A0] {FIELDS}"),
    ("pre_hold", f"report_checks -path_delay min -from [get_pins s1/CLK] -fall_to [get_pins s2/A0] {FIELDS}"),
    ("eval_hold", f"report_checks -path_delay min -from [get_pins s1/CLK] -rise_to [get_pins s2/A0] {FIELDS}"),
    ("static", f"report_checks -path_delay max -from [get_ports A] -rise_to [get_pins s2/A0] {FIELDS}"),
    ("mpw", f"report_check_types -min_pulse_width -verbose -max_count 20 -digits {DIGITS}"),
    ("dont_use", "foreach c {s1 s2 u_inv} { puts \"$c [get_property [get_property [get_cells $c] liberty_cell] dont_use]\" }"),
]


def run_domino(tmp, layer, lib_text, tag):
    s = layer_setup(layer)
    return run_sta(tmp, lib_text, s["beside"], s["dom_v"], "dom_top", FIX / "domino.sdc", DOM_SECTIONS, tag)


def need_layer(need, layer):
    s = layer_setup(layer)
    need("sta", files=[s["lib"], s["dom_v"], s["dcvs_v"], FIX / "domino.sdc", FIX / "dcvs.sdc",
                       FIX / "dcvs_rise.sdc"] + s["beside"])
    return s


def clk_slew(p, part, pin):
    return row(p, pin, part)["slew"]


def assert_domino_model(got, lib, s):
    """The model's reading by OpenSTA, each number recomputed from the Liberty tables."""
    s1, s2 = s["s1"], s["s2"]
    # X is data: only the two CLK pins are clock pins.
    clocks, pins = clock_pins(got["clock_pins"])
    assert {"s1/X", "s2/A0", "s2/X", "u_inv/Y"} <= pins
    assert clocks == {"s1/CLK", "s2/CLK"}, f"clock pins {sorted(clocks)}, want only s1/CLK s2/CLK"

    # Evaluate: CLK rise -> s1/X rise -> s2/A0, setup_falling (rise_constraint) at CLK fall.
    p = one_path(got["eval_setup"])
    assert (p.start, p.end, p.type) == ("s1 (rising edge-triggered flip-flop clocked by clk)",
                                        "s2 (falling edge-triggered flip-flop clocked by clk)", "max")
    check_clock_line(p, 0, "rise", 0.0)
    check_clock_line(p, 1, "fall", 2.0)
    assert row(p, f"s1/CLK ({s1})", 0)["edge"] == "^"
    x = row(p, f"s1/X ({s1})", 0)
    assert x["edge"] == "^"
    pt = dict(input_net_transition=clk_slew(p, 0, f"s1/CLK ({s1})"), total_output_net_capacitance=x["cap"])
    d = table_of(lib, s1, "X", "CLK", "rising_edge", "cell_rise")
    near(x["delay"], d(**pt), d.tol(**pt), "s1 CLK->X rising_edge cell_rise")
    tr = table_of(lib, s1, "X", "CLK", "rising_edge", "rise_transition")
    near(x["slew"], tr(**pt), tr.tol(**pt), "s1 CLK->X rising_edge rise_transition")
    a0 = row(p, f"s2/A0 ({s2})", 0)
    assert a0["edge"] == "^"
    assert row(p, f"s2/CLK ({s2})", 1)["edge"] == "v"
    cpt = dict(constrained_pin_transition=a0["slew"], related_pin_transition=clk_slew(p, 0, f"s1/CLK ({s1})"))
    su = table_of(lib, s2, "A0", "CLK", "setup_falling", "rise_constraint")
    lst = row(p, "library setup time", 1)
    near(lst["delay"], -su(**cpt), su.tol(**cpt), "s2/A0 setup_falling rise_constraint")
    near(lst["time"], 2.0 - su(**cpt), su.tol(**cpt), "required time at CLK fall")
    assert not [r for r in p.rows if r["desc"] == "library hold time"]
    check_slack(p)

    # Precharge: CLK fall -> s1/X fall -> s2/A0, setup_rising (fall_constraint) at the next CLK rise.
    p = one_path(got["pre_setup"])
    assert (p.start, p.end, p.type) == ("s1 (falling edge-triggered flip-flop clocked by clk)",
                                        "s2 (rising edge-triggered flip-flop clocked by clk)", "max")
    check_clock_line(p, 0, "fall", 2.0)
    check_clock_line(p, 1, "rise", 4.0)
    assert row(p, f"s1/CLK ({s1})", 0)["edge"] == "v"
    x = row(p, f"s1/X ({s1})", 0)
    assert x["edge"] == "v"
    pt = dict(input_net_transition=clk_slew(p, 0, f"s1/CLK ({s1})"), total_output_net_capacitance=x["cap"])
    d = table_of(lib, s1, "X", "CLK", "falling_edge", "cell_fall")
    near(x["delay"], d(**pt), d.tol(**pt), "s1 CLK->X falling_edge cell_fall")
    tr = table_of(lib, s1, "X", "CLK", "falling_edge", "fall_transition")
    near(x["slew"], tr(**pt), tr.tol(**pt), "s1 CLK->X falling_edge fall_transition")
    a0 = row(p, f"s2/A0 ({s2})", 0)
    assert a0["edge"] == "v" and row(p, f"s2/CLK ({s2})", 1)["edge"] == "^"
    cpt = dict(constrained_pin_transition=a0["slew"], related_pin_transition=clk_slew(p, 0, f"s1/CLK ({s1})"))
    su = table_of(lib, s2, "A0", "CLK", "setup_rising", "fall_constraint")
    near(row(p, "library setup time", 1)["delay"], -su(**cpt), su.tol(**cpt), "s2/A0 setup_rising fall_constraint")
    check_slack(p)

    # Hold: the precharge fall of s1/X against hold_rising (fall_constraint), CLK rise at 0.
    hold = assert_hold(got, lib, s)

    # A rising input has no hold check (no hold_rising rise_constraint).
    assert parse_paths(got["eval_hold"]) == [], f"a hold check on rising data:\n{got['eval_hold']}"

    # Static gate into a domino input, through the data arc A0->X (positive unate, rise only).
    p = one_path(got["static"])
    assert (p.start, p.end) == ("A (input port clocked by clk)",
                                "s2 (falling edge-triggered flip-flop clocked by clk)")
    check_clock_line(p, 0, "fall", 2.0)
    check_clock_line(p, 1, "fall", 6.0)
    assert row(p, "A (in)", 0)["edge"] == "v"
    inv_y = row(p, f"u_inv/Y ({s['inv']})", 0)
    assert inv_y["edge"] == "^"
    a_in = row(p, f"s1/A0 ({s1})", 0)
    assert a_in["edge"] == "^"
    x = row(p, f"s1/X ({s1})", 0)
    assert x["edge"] == "^"
    pt = dict(input_net_transition=a_in["slew"], total_output_net_capacitance=x["cap"])
    d = table_of(lib, s1, "X", "A0", "combinational", "cell_rise")
    near(x["delay"], d(**pt), d.tol(**pt), "s1 A0->X combinational cell_rise")
    assert row(p, f"s2/A0 ({s2})", 0)["edge"] == "^"
    check_slack(p)

    # Minimum pulse width: high (rise_constraint) and low (fall_constraint) on both CLK pins.
    assert_mpw(got, lib, s, present=True)

    # dont_use: the domino cells yes, the static inverter no.
    du = dict(ln.split() for ln in got["dont_use"].strip().splitlines())
    assert du == {"s1": "1", "s2": "1", "u_inv": "0"}, f"dont_use as OpenSTA reads it: {du}"
    return hold


def assert_hold(got, lib, s):
    s1, s2 = s["s1"], s["s2"]
    p = one_path(got["pre_hold"])
    assert (p.start, p.end, p.type) == ("s1 (falling edge-triggered flip-flop clocked by clk)",
                                        "s2 (rising edge-triggered flip-flop clocked by clk)", "min")
    check_clock_line(p, 0, "fall", 2.0)
    check_clock_line(p, 1, "rise", 0.0)
    a0 = row(p, f"s2/A0 ({s2})", 0)
    assert a0["edge"] == "v" and row(p, f"s2/CLK ({s2})", 1)["edge"] == "^"
    assert not [r for r in p.rows if r["desc"] == "library setup time"]
    cpt = dict(constrained_pin_transition=a0["slew"], related_pin_transition=clk_slew(p, 0, f"s1/CLK ({s1})"))
    h = table_of(lib, s2, "A0", "CLK", "hold_rising", "fall_constraint")
    lht = row(p, "library hold time", 1)
    near(lht["delay"], h(**cpt), h.tol(**cpt), "s2/A0 hold_rising fall_constraint")
    return dict(slack=check_slack(p), hold=lht["delay"], table=h(**cpt), tol=h.tol(**cpt))


def assert_mpw(got, lib, s, present):
    blocks = parse_mpw(got["mpw"])
    if not present:
        assert blocks == [], f"pulse-width checks left: {[(b['pin'], b['sense']) for b in blocks]}"
        return
    seen = {}
    for b in blocks:
        assert b["check"] == "sequential_clock_pulse_width", b
        seen[(b["pin"], b["sense"])] = b
    assert set(seen) == {(p, k) for p in ("s1/CLK", "s2/CLK") for k in ("high", "low")}, sorted(seen)
    for inst, cell in (("s1", s["s1"]), ("s2", s["s2"])):
        for sense, kind, edges in (("high", "rise_constraint", [("rise", 0.0), ("fall", 2.0)]),
                                   ("low", "fall_constraint", [("fall", 2.0), ("rise", 4.0)])):
            b = seen[(f"{inst}/CLK", sense)]
            assert b["clock"] == edges, f"{inst}/CLK {sense}: clock lines {b['clock']}, want {edges}"
            t = table_of(lib, cell, "CLK", "CLK", "min_pulse_width", kind)
            pt = dict(related_pin_transition=s["clk_slew"])
            near(b["required"], t(**pt), t.tol(**pt), f"{inst}/CLK min pulse {sense} ({kind})")
            near(b["actual"], 2.0, 1e-9, "actual pulse width")
            near(b["slack"], b["actual"] - b["required"], 2e-6, "pulse-width slack")


def clock_transition():
    m = re.search(r"set_clock_transition\s+(" + NUM + r")", (FIX / "domino.sdc").read_text())
    assert m, "domino.sdc has no set_clock_transition"
    return float(m.group(1))


@pytest.fixture
def setup(need, request):
    layer = request.param
    s = need_layer(need, layer)
    s["layer"] = layer
    s["text"] = s["lib"].read_text()
    s["clk_slew"] = clock_transition()
    return s


LAYER_PARAM = pytest.mark.parametrize("setup", LAYERS, indirect=True)


@LAYER_PARAM
def test_domino_model(setup, tmp_path):
    """X is data; the evaluate, precharge, hold and pulse-width checks read as the model says."""
    got = run_domino(tmp_path, setup["layer"], setup["text"], "intact")
    assert_domino_model(got, library(setup["text"]), setup)


def _x_clk_groups(lib, cell):
    x = cell_of(lib, cell).child("pin", "X")
    return timings(x, "CLK", "rising_edge") + timings(x, "CLK", "falling_edge")


@LAYER_PARAM
def test_planted_clk_arc_combinational(setup, tmp_path):
    """(i) CLK->X back to a combinational arc: X becomes a clock pin and the
    dom->dom data path is gone from report_checks."""
    text = setup["text"]
    lib = library(text)
    groups = _x_clk_groups(lib, setup["s1"])
    assert len(groups) == 2, f"{setup['s1']}/X: {len(groups)} rising_edge/falling_edge groups from CLK, want 2"
    planted = text
    for g in sorted(groups, key=lambda g: -g.start):
        body = text[g.body:g.end]
        new, n = re.subn(r"timing_type\s*:\s*(rising_edge|falling_edge)\s*;",
                         "timing_type : combinational;\n timing_sense : positive_unate;", body)
        assert n == 1, "planting failed"
        planted = planted[:g.body] + new + planted[g.end:]
    got = run_domino(tmp_path, setup["layer"], planted, "planted_i")
    clocks, _ = clock_pins(got["clock_pins"])
    assert {"s1/X", "s2/A0"} <= clocks, f"with a combinational CLK->X arc, clock pins {sorted(clocks)}"
    for sec in ("eval_setup", "pre_setup", "pre_hold"):
        assert parse_paths(got[sec]) == [], f"{sec}: a dom->dom path is still reported:\n{got[sec]}"


@LAYER_PARAM
def test_planted_hold_halved(setup, tmp_path):
    """(ii) s2/A0's hold_rising table halved: the hold slack grows by exactly half the hold value."""
    text = setup["text"]
    lib = library(text)
    intact = assert_hold(run_domino(tmp_path, setup["layer"], text, "intact"), lib, setup)
    g = timing(cell_of(lib, setup["s2"]).child("pin", "A0"), "CLK", "hold_rising").child("fall_constraint")
    body = text[g.body:g.end]
    m = re.search(r"values\s*\((.*?)\)\s*;", body, flags=re.S)
    assert m, "no values in the hold table"
    halved = re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", lambda v: repr(float(v.group(0)) / 2), m.group(1))
    planted = text[:g.body] + body[:m.start(1)] + halved + body[m.end(1):] + text[g.end:]
    got = run_domino(tmp_path, setup["layer"], planted, "planted_ii")
    after = assert_hold(got, library(planted), setup)
    h = intact["table"]
    near(after["hold"], h / 2, intact["tol"], "halved hold time")
    near(after["slack"], intact["slack"] + h / 2, intact["tol"] + 2e-6, "hold slack after halving")


@LAYER_PARAM
def test_planted_mpw_removed(setup, tmp_path):
    """(iii) the CLK min_pulse_width groups removed: the pulse-width checks disappear."""
    text = setup["text"]
    lib = library(text)
    cuts = []
    for cell in (setup["s1"], setup["s2"]):
        clk = cell_of(lib, cell).child("pin", "CLK")
        cuts.append(timing(clk, "CLK", "min_pulse_width"))
    planted = text
    for g in sorted(cuts, key=lambda g: -g.start):
        planted = planted[:g.start] + planted[g.end + 1:]
    got = run_domino(tmp_path, setup["layer"], planted, "planted_iii")
    assert_mpw(got, library(planted), setup, present=False)
    assert one_path(got["eval_setup"]).end == "s2 (falling edge-triggered flip-flop clocked by clk)"


# ------------------------------------------------------------------ DCVS

DCVS_SECTIONS = [
    ("setup", f"report_checks -path_delay max -from [get_ports A] -rise_to [get_pins g/A] {FIELDS}"),
    ("hold", f"report_checks -path_delay min -from [get_ports A] -rise_to [get_pins g/A] {FIELDS}"),
    ("setup_f", f"report_checks -path_delay max -from [get_ports A_N] -fall_to [get_pins g/A_N] {FIELDS}"),
    ("hold_f", f"report_checks -path_delay min -from [get_ports A_N] -fall_to [get_pins g/A_N] {FIELDS}"),
    # from CLK: an input rail now reaches X through a data arc as well
    ("out_x", f"report_checks -path_delay max -from [get_pins g/CLK] -rise_to [get_ports X] {FIELDS}"),
    ("out_xn_fall", f"report_checks -path_delay max -from [get_pins g/CLK] -fall_to [get_ports X_N] {FIELDS}"),
    ("through", f"report_checks -path_delay max -from [get_ports A] -to [get_ports X] {FIELDS}"),
    ("through_an", f"report_checks -path_delay max -from [get_ports A_N] -to [get_ports X_N] {FIELDS}"),
    # last: case analysis on the other input's rails selects the A_N->X_N arc of that state
    ("case_b", "set_case_analysis 1 [get_ports B]; set_case_analysis 0 [get_ports B_N]; "
               f"report_checks -path_delay max -from [get_ports A_N] -to [get_ports X_N] {FIELDS}"),
    ("case_bn", "set_case_analysis 0 [get_ports B]; set_case_analysis 1 [get_ports B_N]; "
                f"report_checks -path_delay max -from [get_ports A_N] -to [get_ports X_N] {FIELDS}"),
]


def data_arcs(lib, cell, pin, related):
    """{when: timing group} of the combinational arcs related -> pin."""
    ts = timings(cell_of(lib, cell).child("pin", pin), related, "combinational")
    out = {t.attr("when"): t for t in ts}
    assert len(out) == len(ts) and ts, f"{cell}/{pin} from {related}: {len(ts)} arcs, whens {sorted(map(str, out))}"
    return out


def assert_through(p, lib, s, pin, out, whens):
    """One path from port `pin` through g/pin -> g/out (a data arc, rise) to port
    `out`; the delay is the largest of the arcs' cell_rise in `whens` at the
    reported slew and load (OpenSTA takes every arc whose when is not false
    under case analysis).  Returns the when of the table that gave it."""
    g = s["g"]
    assert (p.start, p.end) == (f"{pin} (input port clocked by clk)", f"{out} (output port clocked by clk)"), \
        (p.start, p.end)
    a = row(p, f"g/{pin} ({g})", 0)
    x = row(p, f"g/{out} ({g})", 0)
    assert a["edge"] == "^" and x["edge"] == "^", (a, x)
    pt = dict(input_net_transition=a["slew"], total_output_net_capacitance=x["cap"])
    arcs = data_arcs(lib, g, out, pin)
    assert set(whens) <= set(arcs), f"{g}/{out} from {pin}: whens {sorted(arcs)}, want {whens}"
    vals = {w: Table(lib, arcs[w].child("cell_rise"))(**pt) for w in whens}
    worst = max(vals, key=vals.get)
    d = Table(lib, arcs[worst].child("cell_rise"))
    near(x["delay"], vals[worst], d.tol(**pt), f"g {pin}->{out} cell_rise (when {worst} of {vals})")
    # the pin's slew is OpenSTA's largest over every rising arc into it (CLK's too): at least this arc's
    tr = Table(lib, arcs[worst].child("rise_transition"))
    assert x["slew"] >= tr(**pt) - tr.tol(**pt), f"g {pin}->{out}: slew {x['slew']} < rise_transition {tr(**pt)}"
    check_slack(p)
    return worst


def assert_dcvs_through(got, lib, s):
    """Data arcs: A -> X (when B), A_N -> X_N (when B_N and when B: the larger
    without case analysis, each state's own under case analysis on B, B_N)."""
    assert_through(one_path(got["through"]), lib, s, "A", "X", ["B"])
    worst = assert_through(one_path(got["through_an"]), lib, s, "A_N", "X_N", ["B", "B_N"])
    assert assert_through(one_path(got["case_b"]), lib, s, "A_N", "X_N", ["B"]) == "B"
    assert assert_through(one_path(got["case_bn"]), lib, s, "A_N", "X_N", ["B_N"]) == "B_N"
    return worst


@LAYER_PARAM
def test_dcvs_model(setup, tmp_path):
    """DCVS: X, X_N are data launched by CLK edges; inputs have setup_rising and
    hold_falling; an input rail rising during evaluate reaches X / X_N through the
    data arcs (docs/domino_timing.md section 8).  The limitation: data launched by
    the RISING edge is hold-checked against the previous FALLING edge."""
    s = setup
    lib = library(s["text"])
    g = s["g"]
    for sdc, launch in (("dcvs.sdc", ("fall", 2.0)), ("dcvs_rise.sdc", ("rise", 4.0))):
        got = run_sta(tmp_path, s["text"], s["beside"], s["dcvs_v"], "dcvs_top", FIX / sdc, DCVS_SECTIONS,
                      sdc.replace(".sdc", ""))
        clocks, _ = clock_pins(got["clock_pins"])
        assert clocks == {"g/CLK"}, f"clock pins {sorted(clocks)}, want only g/CLK"
        for sec, pin, edge, kind in (("setup", "A", "^", "rise_constraint"), ("setup_f", "A_N", "v", "fall_constraint")):
            p = one_path(got[sec])
            assert p.end == "g (rising edge-triggered flip-flop clocked by clk)", p.end
            # Setup: next rise after the launch edge.
            check_clock_line(p, 1, "rise", 4.0)
            d = row(p, f"g/{pin} ({g})", 0)
            assert d["edge"] == edge
            cpt = dict(constrained_pin_transition=d["slew"], related_pin_transition=s["clk_slew"])
            t = table_of(lib, g, pin, "CLK", "setup_rising", kind)
            near(row(p, "library setup time", 1)["delay"], -t(**cpt), t.tol(**cpt), f"g/{pin} setup_rising {kind}")
            check_slack(p)
        for sec, pin, edge, kind in (("hold", "A", "^", "rise_constraint"), ("hold_f", "A_N", "v", "fall_constraint")):
            p = one_path(got[sec])
            assert p.end == "g (falling edge-triggered flip-flop clocked by clk)", p.end
            lt = [r for r in p.rows if r["part"] == 0 and r["desc"].startswith("clock clk (")]
            assert [(r["desc"], r["time"]) for r in lt] == [(f"clock clk ({launch[0]} edge)", launch[1])], lt
            # The hold check is against the fall edge at 2.0: for fall-launched data
            # the same edge; for rise-launched data (at 4.0) the PREVIOUS fall.
            check_clock_line(p, 1, "fall", 2.0)
            assert row(p, f"g/CLK ({g})", 1)["edge"] == "v"
            d = row(p, f"g/{pin} ({g})", 0)
            assert d["edge"] == edge
            cpt = dict(constrained_pin_transition=d["slew"], related_pin_transition=s["clk_slew"])
            t = table_of(lib, g, pin, "CLK", "hold_falling", kind)
            near(row(p, "library hold time", 1)["delay"], t(**cpt), t.tol(**cpt), f"g/{pin} hold_falling {kind}")
            check_slack(p)
        for sec, port, edge, clk_edge, ttype, kind in (
                ("out_x", "X", "^", ("rise", 0.0), "rising_edge", "cell_rise"),
                ("out_xn_fall", "X_N", "v", ("fall", 2.0), "falling_edge", "cell_fall")):
            p = one_path(got[sec])
            word = {"rise": "rising", "fall": "falling"}[clk_edge[0]]
            assert p.start == f"g ({word} edge-triggered flip-flop clocked by clk)", p.start
            check_clock_line(p, 0, *clk_edge)
            x = row(p, f"g/{port} ({g})", 0)
            assert x["edge"] == edge
            pt = dict(input_net_transition=s["clk_slew"], total_output_net_capacitance=x["cap"])
            t = table_of(lib, g, port, "CLK", ttype, kind)
            near(x["delay"], t(**pt), t.tol(**pt), f"g CLK->{port} {ttype} {kind}")
        assert_dcvs_through(got, lib, s)


def test_dcvs_worst_state_either_order(need, tmp_path):
    """The mini cell's two A_N->X_N arcs (when B_N the larger) and a copy with
    their values exchanged: without case analysis OpenSTA reports the larger
    in both orders, under case analysis each state's own."""
    s = need_layer(need, "mini")
    s["clk_slew"] = clock_transition()
    text = s["lib"].read_text()
    lib = library(text)
    arcs = data_arcs(lib, s["g"], "X_N", "A_N")
    got = run_sta(tmp_path, text, s["beside"], s["dcvs_v"], "dcvs_top", FIX / "dcvs.sdc", DCVS_SECTIONS, "intact")
    assert assert_dcvs_through(got, lib, s) == "B_N"
    # exchange the bodies of the two groups' tables (their when lines stay)
    gb, gbn = arcs["B"], arcs["B_N"]
    first, second = sorted((gb, gbn), key=lambda g: g.start)

    def tables(g):
        kids = g.children()
        return text[kids[0].start:kids[-1].end + 1]
    swapped = (text[:first.children()[0].start] + tables(second) +
               text[first.children()[-1].end + 1:second.children()[0].start] + tables(first) +
               text[second.children()[-1].end + 1:])
    lib2 = library(swapped)
    got = run_sta(tmp_path, swapped, s["beside"], s["dcvs_v"], "dcvs_top", FIX / "dcvs.sdc", DCVS_SECTIONS, "swapped")
    assert assert_dcvs_through(got, lib2, s) == "B"


# ------------------------------------------------------------------ the Liberty text itself

DOMINO = {"dom_or4_1": 4, "dom_or8_1": 8, "dom_or16_1": 16, "domkc_or8_1": 8, "domkc_or16_1": 16, "domkb_or8_1": 8}
DCVS = {"dcvs_and2_1": ("A", "A_N", "B", "B_N"), "dcvs_xor2_1": ("A", "A_N", "B", "B_N"),
        "dcvs_xor3_1": ("A", "A_N", "B", "B_N", "C", "C_N"), "dcvs_mux2_1": ("A0", "A0_N", "A1", "A1_N", "S", "S_N")}


def _tables(t):
    return sorted(c.kind for c in t.children() if c.kind not in ("internal_power",))


# domkb_or8_1 is out of the release (reports/char.md, bulk-driven keeper): no precharge pulse
# width passes at any corner and at ss no hold offset passes either, so its Liberty leaves those
# entries out (each a row of the unmet list, fustr.char.run.entry_rows).  The case stays in as
# a listed miss: strict, so it fails the suite the day the cell meets the model.
KNOWN_MISS = {"domkb_or8_1": "domkb_or8_1 out of the release: Liberty entries without value "
                             "(min pulse low; hold at ss), rows of the unmet list"}


def _cell_params():
    out = []
    for corner in CORNERS:
        for short in list(DOMINO) + list(DCVS):
            marks = [pytest.mark.xfail(strict=True, reason=KNOWN_MISS[short])] if short in KNOWN_MISS else []
            out.append(pytest.param(corner, short, marks=marks, id=f"{corner}-{short}"))
    return out


@pytest.mark.parametrize("corner, only", _cell_params())
def test_liberty_text_model(need, corner, only):
    """Every dynamic cell of the committed Liberty written in the model (the text
    the STA tests rely on; docs/domino_timing.md section 2), one case per cell
    and corner."""
    path = Path(str(REAL_LIB).format(corner))
    need(files=[path])
    lib = library(path.read_text())
    errors = []

    def expect(cond, msg):
        if not cond:
            errors.append(msg)

    def constraint(pin, ttype, kinds, where):
        ts = timings(pin, "CLK", ttype)
        expect(len(ts) == 1, f"{where}/{pin.name}: {len(ts)} {ttype} groups")
        for t in ts:
            expect(_tables(t) == sorted(kinds), f"{where}/{pin.name} {ttype}: tables {_tables(t)}, want {kinds}")
            for c in t.children():
                tab = Table(lib, c)
                expect(tab.vars == ["constrained_pin_transition", "related_pin_transition"]
                       and [len(a) for a in tab.axes] == [3, 3],
                       f"{where}/{pin.name} {ttype} {c.kind}: axes {tab.vars} {[len(a) for a in tab.axes]}")

    def clk_pin(cell, where):
        clk = cell.child("pin", "CLK")
        expect(clk.attr("clock") == "true", f"{where}/CLK: clock : true missing")
        ts = timings(clk, "CLK", "min_pulse_width")
        expect(len(ts) == 1, f"{where}/CLK: {len(ts)} min_pulse_width groups")
        for t in ts:
            expect(_tables(t) == ["fall_constraint", "rise_constraint"], f"{where}/CLK mpw tables {_tables(t)}")
            for c in t.children():
                tab = Table(lib, c)
                expect(tab.vars == ["related_pin_transition"], f"{where}/CLK mpw {c.kind}: axes {tab.vars}")

    def edge_arcs(x, where, rise_tables, fall_tables):
        expect(x.attr("function") is None, f"{where}/{x.name}: has a function")
        for ttype, want in (("rising_edge", rise_tables), ("falling_edge", fall_tables)):
            ts = timings(x, "CLK", ttype)
            expect(len(ts) == 1, f"{where}/{x.name}: {len(ts)} {ttype} groups from CLK")
            for t in ts:
                expect(_tables(t) == want, f"{where}/{x.name} {ttype}: tables {_tables(t)}, want {want}")
        expect(not timings(x, "CLK", "combinational"), f"{where}/{x.name}: a combinational arc from CLK")

    for short, n in DOMINO.items():
        if short != only:
            continue
        name = f"fustr_hd__{short}"
        cell = cell_of(lib, name)
        expect(cell.attr("dont_use") == "true", f"{name}: dont_use : true missing")
        clk_pin(cell, name)
        x = cell.child("pin", "X")
        edge_arcs(x, name, ["cell_rise", "rise_transition"], ["cell_fall", "fall_transition"])
        data = [f"A{i}" for i in range(n)]
        for a in data:
            pin = cell.child("pin", a)
            constraint(pin, "setup_rising", ["fall_constraint"], name)
            constraint(pin, "hold_rising", ["fall_constraint"], name)
            constraint(pin, "setup_falling", ["rise_constraint"], name)
            ts = timings(x, a, "combinational")
            expect(len(ts) == 1, f"{name}/X: {len(ts)} combinational arcs from {a}")
            for t in ts:
                expect(t.attr("timing_sense") == "positive_unate", f"{name}/X from {a}: not positive_unate")
                expect(_tables(t) == ["cell_rise", "rise_transition"], f"{name}/X from {a}: tables {_tables(t)}")
        others = {t.attr("related_pin") for t in x.children("timing")} - set(data) - {"CLK"}
        expect(not others, f"{name}/X: arcs from {sorted(others)}")
        if short.startswith("domkb"):
            expect(not cell.child("pin", "VBK").children("timing"), f"{name}/VBK has timing")
    for short, ins in DCVS.items():
        if short != only:
            continue
        name = f"fustr_hd__{short}"
        cell = cell_of(lib, name)
        expect(cell.attr("dont_use") == "true", f"{name}: dont_use : true missing")
        clk_pin(cell, name)
        want_arcs = {(a["pin"], a["related"], a["when"], a["cond"]) for a in cellinfo.dcvs_arcs(short)}
        got_arcs = set()
        for out in ("X", "X_N"):
            x = cell.child("pin", out)
            edge_arcs(x, name, ["cell_rise", "rise_transition"], ["cell_fall", "fall_transition"])
            for t in x.children("timing"):
                if t.attr("related_pin") == "CLK":
                    continue
                where = f"{name}/{out} from {t.attr('related_pin')} when {t.attr('when')}"
                got_arcs.add((out, t.attr("related_pin"), t.attr("when"), t.attr("sdf_cond")))
                expect(t.attr("timing_type") == "combinational", f"{where}: timing_type {t.attr('timing_type')}")
                expect(t.attr("timing_sense") == "positive_unate", f"{where}: not positive_unate")
                expect(_tables(t) == ["cell_rise", "rise_transition"], f"{where}: tables {_tables(t)}")
        expect(got_arcs == want_arcs, f"{name}: data arcs missing {sorted(want_arcs - got_arcs)}, "
                                      f"not derived {sorted(got_arcs - want_arcs)}")
        inputs = [p.name for p in cell.children("pin") if p.attr("direction") == "input" and p.name != "CLK"]
        if ins is not None:
            expect(sorted(inputs) == sorted(ins), f"{name}: inputs {inputs}")
        for a in inputs:
            pin = cell.child("pin", a)
            constraint(pin, "setup_rising", ["fall_constraint", "rise_constraint"], name)
            constraint(pin, "hold_falling", ["fall_constraint", "rise_constraint"], name)
    assert not errors, f"{path.name}: {len(errors)} departures from the model:\n" + "\n".join(errors[:40])
