"""Liberty writer (deterministic: fixed number formats, sorted content) and a
small reader used by the re-simulation check.

Units: time ns, capacitance pF, energy pJ (internal power), leakage nW."""
from __future__ import annotations

import re

from .. import circuits as C
from . import cellinfo as ci
from .row import bench

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9


def f_ns(x):
    return f"{x * NS:.5f}"


def f_pf(x):
    return f"{x * PF:.6f}"


def f_pj(x):
    return f"{x * PJ:.6f}"


def f_nw(x):
    return f"{x * NW:.6f}"


def lib_function(cell, out):
    e = ci.expressions(cell)[out]
    m = re.fullmatch(r"\s*(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)\s*", e)
    if m:
        e = f"({m.group(1)}&{m.group(2)})|(!{m.group(1)}&{m.group(3)})"
    m = re.fullmatch(r"!\((\w+)\s*\?\s*(\w+)\s*:\s*(\w+)\)", e.replace(" ", ""))
    if m:
        e = f"!(({m.group(1)}&{m.group(2)})|(!{m.group(1)}&{m.group(3)}))"
    e = e.replace(" ", "")
    if ci.clocked(cell):
        e = f"CLK&({e})"
    return e


def _table(name, tpl, idx1, idx2, vals, fmt, ind):
    p = " " * ind
    s = [f"{p}{name} (\"{tpl}\") {{",
         f"{p}    index_1 (\"{', '.join(f_ns(x) for x in idx1)}\");"]
    if idx2 is not None:
        s.append(f"{p}    index_2 (\"{', '.join(f_pf(x) for x in idx2)}\");")
        rows = [", ".join(fmt(v) for v in row) for row in vals]
        s.append(f"{p}    values (" + f", \\\n{p}            ".join(f"\"{r}\"" for r in rows) + ");")
    else:
        s.append(f"{p}    values (\"{', '.join(fmt(v) for v in vals)}\");")
    s.append(f"{p}}}")
    return s


CHECK_ORDER = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


def no_value(vals) -> bool:
    """A constraint or pulse table with an entry whose sweep failed at its
    largest offset (no offset passes: None)."""
    return any(v is None for row in vals for v in (row if isinstance(row, list) else [row]))


def missing_entries(r) -> list[str]:
    """The constraint and pulse-width entries of a characterisation result
    that have no value (`no_value`): the Liberty writes a comment in their
    place and each is a row of the unmet list (fustr.char.run.entry_rows)."""
    out = []
    for p, c in sorted((r.get("constraints") or {}).items()):
        for typ in CHECK_ORDER:
            for e in ("rise", "fall"):
                t = c.get(typ, {}).get(e)
                if t is not None and no_value(t["values"]):
                    out.append(f"pin {p} {typ} {e}_constraint")
    for hl in ("high", "low"):
        t = (r.get("min_pulse") or {}).get(hl)
        if t is not None and no_value(t["values"]):
            out.append(f"CLK min_pulse_width {hl}")
    return out


def _group(head, body):
    """A timing group of constraint tables; when every table of it is left
    out (only comments), the comments alone, at the pin's level (a timing
    group without a table is not Liberty OpenSTA accepts)."""
    if all(ln.lstrip().startswith("/*") for ln in body):
        return [ln[4:] for ln in body]
    return head + body + ["            }"]


def _ctable(name, tpl, idx, vals, ind, cell, what):
    """A constraint table (ns on every index).  A table with an entry whose
    sweep found no passing offset is not written: a comment says so (the
    entry is a row of the unmet list, `missing_entries`)."""
    if no_value(vals):
        return [f"{' ' * ind}/* {what} {name}: no value: at some slew no offset tried passes "
                "(a row of the unmet list) */"]
    p = " " * ind
    s = [f"{p}{name} (\"{tpl}\") {{", f"{p}    index_1 (\"{', '.join(f_ns(x) for x in idx)}\");"]
    if isinstance(vals[0], list):
        s.append(f"{p}    index_2 (\"{', '.join(f_ns(x) for x in idx)}\");")
        rows = [", ".join(f_ns(v) for v in row) for row in vals]
        s.append(f"{p}    values (" + f", \\\n{p}            ".join(f"\"{r}\"" for r in rows) + ");")
    else:
        s.append(f"{p}    values (\"{', '.join(f_ns(v) for v in vals)}\");")
    s.append(f"{p}}}")
    return s


def _grid(points, ns, nl, edge, key, cell, arc):
    out = []
    for i in range(ns):
        row = []
        for j in range(nl):
            m = points.get((i, j)) or points.get(str((i, j)))
            if not m or not m.get(edge) or m[edge].get(key) is None:
                raise ValueError(f"{cell}: {arc} {edge} {key} missing at point {(i, j)}")
            row.append(m[edge][key])
        out.append(row)
    return out


def write(libname, corner, rows: dict, areas: dict, full) -> str:
    """rows: {cell: characterisation result of fustr.char.libchar}."""
    cfg = bench()["corners"][corner]
    vdd, temp = float(cfg["vdd"]), float(cfg["temp"])
    lc = bench()["liberty"]
    any_res = next(iter(rows.values()))
    slews, loads = any_res["slews"], any_res["loads"]
    L = [f"library (\"{libname}\") {{",
         "    /* Fustr cells, characterised by fustr.char from Magic RC extraction with ngspice */",
         "    technology (\"cmos\");", "    delay_model : \"table_lookup\";",
         "    time_unit : \"1ns\";", "    voltage_unit : \"1V\";", "    current_unit : \"1mA\";",
         "    leakage_power_unit : \"1nW\";", "    pulling_resistance_unit : \"1kohm\";",
         "    capacitive_load_unit (1, \"pf\");",
         f"    nom_process : 1.0;", f"    nom_temperature : {temp:.1f};", f"    nom_voltage : {vdd:.2f};",
         f"    operating_conditions (\"{libname.split('__', 1)[-1]}\") {{",
         f"        process : 1.0;", f"        temperature : {temp:.1f};", f"        voltage : {vdd:.2f};",
         "    }", f"    default_operating_conditions : \"{libname.split('__', 1)[-1]}\";",
         f"    voltage_map (\"VPWR\", {vdd:.2f});", "    voltage_map (\"VGND\", 0.00);",
         f"    voltage_map (\"VPB\", {vdd:.2f});", "    voltage_map (\"VNB\", 0.00);",
         "    input_threshold_pct_rise : 50.0;", "    input_threshold_pct_fall : 50.0;",
         "    output_threshold_pct_rise : 50.0;", "    output_threshold_pct_fall : 50.0;",
         f"    slew_lower_threshold_pct_rise : {lc['slew_lo'] * 100:.1f};",
         f"    slew_lower_threshold_pct_fall : {lc['slew_lo'] * 100:.1f};",
         f"    slew_upper_threshold_pct_rise : {lc['slew_hi'] * 100:.1f};",
         f"    slew_upper_threshold_pct_fall : {lc['slew_hi'] * 100:.1f};",
         "    slew_derate_from_library : 1.0;",
         f"    default_max_transition : {f_ns(max(slews))};",
         "    default_input_pin_cap : 0.0;", "    default_output_pin_cap : 0.0;",
         "    default_inout_pin_cap : 0.0;", "    default_leakage_power_density : 0.0;",
         "    default_cell_leakage_power : 0.0;", "    default_fanout_load : 1.0;",
         f"    lu_table_template (\"delay_tpl\") {{",
         "        variable_1 : input_net_transition;", "        variable_2 : total_output_net_capacitance;",
         f"        index_1 (\"{', '.join(f_ns(x) for x in slews)}\");",
         f"        index_2 (\"{', '.join(f_pf(x) for x in loads)}\");", "    }",
         f"    power_lut_template (\"power_tpl\") {{",
         "        variable_1 : input_transition_time;", "        variable_2 : total_output_net_capacitance;",
         f"        index_1 (\"{', '.join(f_ns(x) for x in slews)}\");",
         f"        index_2 (\"{', '.join(f_pf(x) for x in loads)}\");", "    }",
         f"    power_lut_template (\"power_in_tpl\") {{",
         "        variable_1 : input_transition_time;",
         f"        index_1 (\"{', '.join(f_ns(x) for x in slews)}\");", "    }",
         f"    lu_table_template (\"constraint_tpl\") {{",
         "        variable_1 : constrained_pin_transition;", "        variable_2 : related_pin_transition;",
         f"        index_1 (\"{', '.join(f_ns(x) for x in lc['constraint_slews'])}\");",
         f"        index_2 (\"{', '.join(f_ns(x) for x in lc['constraint_slews'])}\");", "    }",
         f"    lu_table_template (\"pulse_tpl\") {{",
         "        variable_1 : related_pin_transition;",
         f"        index_1 (\"{', '.join(f_ns(x) for x in lc['constraint_slews'])}\");", "    }"]
    for cell in rows:
        L += cell_group(cell, rows[cell], areas[cell], full(cell))
    L.append("}")
    return "\n".join(L) + "\n"


def footprint(cell, name):
    """cell_footprint of `cell` written under the full name `name`: the
    library prefix of that name and the cell's entry of
    fustr.circuits.FOOTPRINTS (the drives of one function share it)."""
    if cell not in C.FOOTPRINTS:
        raise ValueError(f"{cell}: no cell_footprint in fustr/circuits.py FOOTPRINTS")
    suffix = "__" + cell
    return (name[:-len(suffix)] + "__" if name.endswith(suffix) else "") + C.FOOTPRINTS[cell]


def vectors_note(cell):
    """Which input vectors the leakage of a state that covers several is the largest of."""
    if len(ci.true_inputs(cell)) <= 4:
        return "every combination of " + " ".join(ci.true_inputs(cell))
    return "all low, each input alone high, all high"


def pin_order(cell, pin):
    """Position of a pin in the cell's pin list (arcs are written in this order)."""
    return C.CELLS[cell]["pins"].index(pin)


def pin_cap_lines(cell, pin, c) -> list[str]:
    """The capacitance attributes of an input pin from its record of
    fustr.char.libchar.select_pincaps: rise_capacitance / fall_capacitance
    the largest over the conditions measured, each with a comment naming the
    condition that gave it; capacitance their mean (the kit's rule,
    libchar.pin_capacitance).  ValueError naming the cell and pin when the
    record, a value (a finite number > 0 F) or a condition is missing."""
    from .libchar import is_capacitance
    if not isinstance(c, dict):
        raise ValueError(f"{cell}: no measured capacitance for pin {pin}")
    for k in ("c", "rise", "fall"):
        if not is_capacitance(c.get(k)):
            raise ValueError(f"{cell}: pin {pin}: capacitance '{k}' is {c.get(k)!r}, not a measured capacitance")
    for e in ("rise", "fall"):
        w = c.get(f"{e}_when")
        if not isinstance(w, str) or not w.strip() or "*/" in w or "\n" in w:
            raise ValueError(f"{cell}: pin {pin}: no condition for its {e} capacitance ({e}_when {w!r})")
    return [f"            capacitance : {f_pf(c['c'])};    /* the mean of rise and fall, as the kit's Liberty */",
            f"            /* rise_capacitance: {c['rise_when']} */",
            f"            rise_capacitance : {f_pf(c['rise'])};",
            f"            /* fall_capacitance: {c['fall_when']} */",
            f"            fall_capacitance : {f_pf(c['fall'])};"]


def cell_group(cell, r, area, name):
    ns, nl = len(r["slews"]), len(r["loads"])
    k = ci.kind(cell)
    pins = C.CELLS[cell]["pins"]
    L = [f"    cell (\"{name}\") {{", f"        area : {area:.4f};",
         f"        cell_footprint : \"{footprint(cell, name)}\";"]
    leaks = r.get("leakage", [])
    if leaks:
        L.append(f"        cell_leakage_power : {f_nw(sum(x['value'] for x in leaks) / len(leaks))};")
        for x in leaks:
            L.append("        leakage_power () {")
            if x.get("over", 1) > 1:
                # a state that holds for several input vectors: the largest measured (fustr.char.leakage)
                L.append(f"            /* the largest over the {x['over']} input vectors measured in this state "
                         f"(those of: {vectors_note(cell)}); here inputs high: {x['vector']} */")
            if x["when"]:
                L.append(f"            when : \"{x['when'].replace(' ', '')}\";")
            L.append(f"            value : {f_nw(x['value'])};")
            L.append("        }")
    if k == "passive":
        L.append("        dont_touch : true;")
        L.append("        dont_use : true;")
    if k in ("domino", "dcvs"):
        # a clocked dynamic cell: instantiated by hand, never picked by synthesis or a resizer
        # (docs/domino_timing.md)
        L.append("        dont_use : true;")
    sup = C.CELLS[cell]["supply"]
    for pg, typ in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        if pg in sup:
            L += [f"        pg_pin (\"{pg}\") {{", f"            voltage_name : \"{pg}\";",
                  f"            pg_type : \"{typ}\";", "        }"]
    caps = r.get("pincaps", {})
    cons = r.get("constraints", {})
    arcs = r.get("arcs", [])
    cp = r.get("clock_power")
    for p in pins:
        d = C.pin_direction(cell, p)
        L.append(f"        pin (\"{p}\") {{")
        if p == "VBK":
            L.append("            /* keeper gate bias: tie to the bias net (no timing) */")
            L.append("            direction : input;")
            L.append("        }")
            continue
        L.append(f"            direction : {d};")
        if d == "input":
            L += pin_cap_lines(cell, p, caps.get(p))
            if p == "CLK":
                L.append("            clock : true;")
                mp = r.get("min_pulse")
                if k in ("domino", "dcvs"):
                    if not mp:
                        raise ValueError(f"{cell}: no measured min pulse width on CLK")
                    L += _group(["            timing () {", "                related_pin : \"CLK\";",
                                 "                timing_type : min_pulse_width;"],
                                _ctable("rise_constraint", "pulse_tpl", r["constraint_slews"],
                                        mp["high"]["values"], 16, cell, "CLK min_pulse_width high") +
                                _ctable("fall_constraint", "pulse_tpl", r["constraint_slews"],
                                        mp["low"]["values"], 16, cell, "CLK min_pulse_width low"))
                if cp:
                    L.append("            internal_power () {")
                    L += _table("rise_power", "power_in_tpl", r["slews"], None,
                                [cp.get(i, cp.get(str(i)))["rise"] for i in range(ns)], f_pj, 16)
                    L += _table("fall_power", "power_in_tpl", r["slews"], None,
                                [cp.get(i, cp.get(str(i)))["fall"] for i in range(ns)], f_pj, 16)
                    L.append("            }")
            if p in cons:
                c = cons[p]
                if c.get("measured_on") and c["measured_on"] != p:
                    L.append(f"            /* constraints measured on {c['measured_on']}, the slowest data input */")
                for typ in CHECK_ORDER:
                    if typ not in c:
                        continue
                    body = []
                    for e in ("rise", "fall"):
                        if e in c[typ]:
                            body += _ctable(f"{e}_constraint", "constraint_tpl", r["constraint_slews"],
                                            c[typ][e]["values"], 16, cell, f"pin {p} {typ} {e}")
                    L += _group(["            timing () {", "                related_pin : \"CLK\";",
                                 f"                timing_type : {typ};"], body)
        else:
            if k in ("static", "tie"):
                L.append(f"            function : \"{lib_function(cell, p)}\";")
            elif k in ("domino", "dcvs"):
                # no function: a function of CLK would make tools treat the cell as logic
                # of its clock; the timing arcs below are the model (docs/domino_timing.md)
                L.append(f"            /* evaluate (CLK high): {p} = {ci.expressions(cell)[p].replace(' ', '')}, "
                         f"rising once; precharge (CLK low): {p} = 0 */")
            if arcs:
                L.append(f"            max_capacitance : {f_pf(max(r['loads']))};")
            for a in sorted((a for a in arcs if a["pin"] == p), key=lambda a: pin_order(cell, a["related"])):
                pts = a["points"]
                edges = ["rise"] if a.get("rise_only") else ["rise", "fall"]
                if a["related"] == "CLK" and k in ("domino", "dcvs"):
                    # evaluate (CLK rise: the output rises) and precharge (CLK fall: it falls),
                    # each its own edge arc: the output is data launched by CLK, not clock
                    groups = [("rising_edge", None, ["rise"]), ("falling_edge", None, ["fall"])]
                else:
                    groups = [(a["type"], a["sense"], edges)]
                # a DCVS data arc holds in one state of the other inputs: `when` for STA,
                # sdf_cond (the Verilog model's specify condition) for SDF (docs/domino_timing.md)
                cond = [f"                when : \"{a['when']}\";",
                        f"                sdf_cond : \"{a['cond']}\";"] if a.get("when") else []
                for typ, sense, es in groups:
                    L += ["            timing () {", f"                related_pin : \"{a['related']}\";"] + cond
                    if sense:
                        L.append(f"                timing_sense : {sense};")
                    L.append(f"                timing_type : {typ};")
                    for e in es:
                        L += _table(f"cell_{e}", "delay_tpl", r["slews"], r["loads"],
                                    _grid(pts, ns, nl, e, "delay", cell, a["related"]), f_ns, 16)
                        L += _table(f"{e}_transition", "delay_tpl", r["slews"], r["loads"],
                                    _grid(pts, ns, nl, e, "trans", cell, a["related"]), f_ns, 16)
                    L.append("            }")
                L += ["            internal_power () {", f"                related_pin : \"{a['related']}\";"]
                if a.get("when"):
                    L.append(f"                when : \"{a['when']}\";")
                for e in edges:
                    L += _table(f"{e}_power", "power_tpl", r["slews"], r["loads"],
                                _grid(pts, ns, nl, e, "energy", cell, a["related"]), f_pj, 16)
                L.append("            }")
        L.append("        }")
    L.append("    }")
    return L


# ---------------------------------------------------------------------------
# reader (enough for the check: cells, pins, timing groups, tables)

class LibertyError(ValueError):
    """Liberty text that does not parse (the message names the line)."""


def parse(text: str) -> dict:
    """Nested groups -> {'name', 'args', 'attrs', 'groups'} tree.  LibertyError,
    naming the line, on text that is not read: a brace without its group or its
    pair, a group left open at the end, no group."""
    # comments removed, line continuations made a blank; where they took newlines
    # out is kept (position in the new text, newlines) to name the line of an error
    gone, parts, last, shift = [], [], 0, 0
    for m in re.finditer(r"/\*.*?\*/|\\\n", text, flags=re.S):
        new = "" if m.group(0).startswith("/*") else " "
        parts += [text[last:m.start()], new]
        gone.append((m.start() - shift + len(new), m.group(0).count("\n")))
        shift += len(m.group(0)) - len(new)
        last = m.end()
    text = "".join(parts) + text[last:]
    tok = re.compile(r'\s*(?:(\{)|(\})|(;)|("(?:[^"\\]|\\.)*")|([^\s{};"()]+\s*\([^)]*\))|([^\s{};]+(?:\s*:\s*(?:"[^"]*"|[^;{}]+))?))')
    root = {"name": "root", "args": "", "attrs": {}, "groups": []}
    stack = [root]
    opened = []
    pos = 0
    pending = None

    def line(at):
        return text.count("\n", 0, at) + sum(k for p, k in gone if p <= at) + 1

    while pos < len(text):
        m = tok.match(text, pos)
        if not m:                   # only blanks remain (every other character starts a token)
            break
        pos = m.end()
        if m.group(1):
            if pending is None:
                raise LibertyError(f"line {line(m.start(1))}: '{{' without a group name")
            g = {"name": pending[0], "args": pending[1], "attrs": {}, "groups": []}
            stack[-1]["groups"].append(g)
            stack.append(g)
            opened.append(m.start(1))
            pending = None
        elif m.group(2):
            if len(stack) == 1:
                raise LibertyError(f"line {line(m.start(2))}: '}}' closes no group")
            stack.pop()
            opened.pop()
        elif m.group(3):
            if pending:
                stack[-1]["attrs"].setdefault(pending[0], []).append(pending[1])
            pending = None
        elif m.group(5):
            s = m.group(5)
            name, args = s.split("(", 1)
            pending = (name.strip(), args.rsplit(")", 1)[0].strip())
        elif m.group(6):
            s = m.group(6)
            if ":" in s:
                k, v = s.split(":", 1)
                stack[-1]["attrs"][k.strip()] = v.strip().strip('"')
            else:
                pending = (s.strip(), "")
    if len(stack) > 1:
        raise LibertyError(f"line {line(opened[-1])}: group {stack[-1]['name']} ({stack[-1]['args']}) "
                           "not closed at the end of the text")
    if not root["groups"]:
        raise LibertyError("no group in the text (empty or not Liberty)")
    return root


def nums(s):
    return [float(x) for x in s.replace('"', " ").replace(",", " ").split()]


def arcs_of(lib: dict) -> dict:
    """{cell: [(pin, related, table_name, index_1, index_2, values 2-D)]}"""
    out = {}
    libg = lib["groups"][0]
    for cg in libg["groups"]:
        if cg["name"] != "cell":
            continue
        cell = cg["args"].strip('"')
        for pg in cg["groups"]:
            if pg["name"] != "pin":
                continue
            for tg in pg["groups"]:
                if tg["name"] != "timing" or "related_pin" not in tg["attrs"]:
                    continue
                if tg["attrs"].get("timing_type", "").startswith(("setup", "hold")):
                    continue
                for t in tg["groups"]:
                    if t["name"] in ("cell_rise", "cell_fall"):
                        i1 = nums(t["attrs"]["index_1"][0])
                        i2 = nums(t["attrs"]["index_2"][0])
                        v = nums(t["attrs"]["values"][0])
                        rows = [v[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
                        out.setdefault(cell, []).append(
                            (pg["args"].strip('"'), tg["attrs"]["related_pin"], t["name"], i1, i2, rows))
    return out
