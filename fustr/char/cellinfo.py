"""What the benches need to know about a cell, read from fustr.circuits:
its kind, data inputs, outputs, clock, the function spec (the strings in
circuits.py, written as Verilog expressions) and the input vectors."""
from __future__ import annotations

import itertools
import re

from .. import circuits as C

SUPPLY = ("VGND", "VPWR", "VPB", "VNB")


def kind(cell: str) -> str:
    c = C.CELLS[cell]
    if cell.startswith("dcvs_"):
        return "dcvs"
    if c.get("clock"):
        return "domino"
    if not c["devices"]:
        return "passive"          # tap, fill
    if cell in ("tiehi", "tielo"):
        return "tie"
    if cell == "decap":
        return "decap"
    return "static"


def outputs(cell):
    return [p for p in C.CELLS[cell]["pins"] if C.pin_direction(cell, p) == "output"]


def inputs(cell):
    """Data inputs (no clock, no bias pins)."""
    return [p for p in C.CELLS[cell]["pins"]
            if C.pin_direction(cell, p) == "input" and p not in ("CLK", "VBK")]


def true_inputs(cell):
    """For dual-rail cells the true rails (A for A/A_N); else all data inputs."""
    ins = inputs(cell)
    return [p for p in ins if not p.endswith("_N")] if kind(cell) == "dcvs" else ins


def expressions(cell) -> dict:
    """{output: Verilog expression} from the function string in circuits.py."""
    f = C.CELLS[cell]["function"]
    f = re.sub(r"\(evaluate:.*?\)", "", f)
    out = {}
    for part in f.split(","):
        if "=" not in part:
            continue
        lhs, rhs = (s.strip() for s in part.split("=", 1))
        out[lhs] = rhs
    # X_N = !X -> in terms of inputs
    for k, v in list(out.items()):
        for k2, v2 in out.items():
            if k2 != k and re.fullmatch(rf"!\s*{k2}", v):
                out[k] = f"!({v2})"
    return out


def py_eval(expr: str, env: dict) -> int:
    """Evaluate a Verilog-style expression (! & ^ | ?:) on 0/1 values: the
    operators map to Python's bitwise ones (same precedence order), the
    result is the least significant bit."""
    e = expr.replace("!", "~")
    e = re.sub(r"(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)", r"(\2 if \1 & 1 else \3)", e)
    return int(eval(e, {"__builtins__": {}}, {k: int(v) for k, v in env.items()})) & 1


def spec(cell, vec: dict) -> dict:
    """Expected outputs in evaluation (true inputs -> {out: 0/1})."""
    env = dict(vec)
    return {o: py_eval(e, env) for o, e in expressions(cell).items()}


def vectors(cell) -> list[dict]:
    """Input vectors of the function bench over the true inputs: all combinations
    up to 4 inputs; else all-low, walking ones, all-high."""
    ins = true_inputs(cell)
    if len(ins) <= 4:
        return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    vs = [{p: 0 for p in ins}]
    for p in ins:
        vs.append({q: int(q == p) for q in ins})
    vs.append({p: 1 for p in ins})
    return vs


def pin_levels(cell, vec: dict) -> dict:
    """Levels of every data pin for a true-input vector (complements for DCVS)."""
    out = dict(vec)
    if kind(cell) == "dcvs":
        for p in list(vec):
            out[p + "_N"] = 1 - vec[p]
    return out


def sequence(cell) -> list[dict]:
    """Cycle sequence of the function + charge-sharing bench.
    Domino OR: every vector followed by all-low (charge sharing from each
    previous state into the only non-evaluating case).  DCVS: an Eulerian
    walk over all ordered vector pairs (every previous->current pair once).
    Static: every ordered pair of vectors (each vector from every other)."""
    vs = vectors(cell)
    k = kind(cell)
    if k == "domino":
        low = {p: 0 for p in vs[0]}
        seq = []
        for v in vs:
            seq += [v, low]
        return seq
    n = len(vs)
    # Eulerian circuit on the complete digraph with loops (Hierholzer)
    adj = {i: list(range(n)) for i in range(n)}
    stack, path = [0], []
    while stack:
        u = stack[-1]
        if adj[u]:
            stack.append(adj[u].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    return [vs[i] for i in path]


def sensitizing(cell, pin):
    """(vector with pin=0, same vector with pin=1, output that rises) where
    switching `pin` (true rail) from 0 to 1 makes some output go 0 -> 1."""
    ins = true_inputs(cell)
    base = pin[:-2] if pin.endswith("_N") else pin
    for v in vectors(cell) if len(ins) <= 4 else [{p: 0 for p in ins}]:
        if v[base] != 0:
            continue
        v1 = dict(v, **{base: 1})
        s0, s1 = spec(cell, v), spec(cell, v1)
        for o in outputs(cell):
            if s0[o] == 0 and s1[o] == 1:
                if pin.endswith("_N"):      # the complement rail rises when base falls
                    return v1, v, o
                return v, v1, o
        for o in outputs(cell):
            if s0[o] == 1 and s1[o] == 0:
                if pin.endswith("_N"):
                    return v, v1, o
                return v1, v, o
    raise ValueError(f"{cell}: no vector sensitises {pin}")


def clocked(cell):
    return kind(cell) in ("domino", "dcvs")


# ---- DCVS data arcs (issue 15) -------------------------------------------------
# A DCVS input pair comes from a precharged dual-rail stage: both rails low
# until that stage evaluates, then exactly one rail rises.  The arcs are read
# off the transistor list of fustr.circuits at switch level (an nfet conducts
# when its gate is high; the footer conducts in evaluate), not off the Boolean
# function: a rail whose arrival completes a discharge path drives an arc even
# where the function alone would call the output settled (dcvs_and2_1: B_N
# with A high discharges D0 through B_N-N1-A).

def dcvs_rails(cell) -> dict:
    """{dynamic rail: output rail it drives} of a DCVS cell: the rails are the
    drains of the CLK-gated precharge pfets, each the gate of the output
    inverter's nfet whose drain is an output."""
    devs = C.CELLS[cell]["devices"]
    rails = [d[2] for d in devs if d[1].startswith("pfet") and d[3] == "CLK"]
    outs = set(outputs(cell))
    m = {}
    for r in rails:
        o = [d[2] for d in devs if d[1].startswith("nfet") and d[3] == r and d[2] in outs]
        if len(o) != 1:
            raise ValueError(f"{cell}: dynamic rail {r} drives {o or 'no output'} (want one output inverter)")
        m[r] = o[0]
    if sorted(m.values()) != sorted(outs):
        raise ValueError(f"{cell}: rails {m} do not drive every output {sorted(outs)}")
    return m


def discharged(cell, levels: dict) -> set:
    """Dynamic rails pulled to VGND in evaluate (CLK high) with the input rails
    at `levels` ({rail: 0/1}, a rail not given is low): switch-level
    reachability from VGND through nfets whose gate is high (CLK counts high)."""
    on = dict(levels, CLK=1)
    edges = [(d[2], d[4]) for d in C.CELLS[cell]["devices"]
             if d[1].startswith("nfet") and on.get(d[3], 0) == 1]
    reach, todo = {"VGND"}, ["VGND"]
    while todo:
        n = todo.pop()
        for a, b in edges:
            for x, y in ((a, b), (b, a)):
                if x == n and y not in reach:
                    reach.add(y)
                    todo.append(y)
    return {r for r in dcvs_rails(cell) if r in reach}


def when_rails(cell, state: dict) -> list[str]:
    """The input rails that are high in `state` ({true input: 0/1}), in pin order."""
    hi = {p if v else p + "_N" for p, v in state.items()}
    return [p for p in inputs(cell) if p in hi]


def dcvs_arcs(cell) -> list[dict]:
    """Every data arc of a DCVS cell, one per state of the other inputs:
    [{related: input rail, pin: output rail, sense: positive_unate, state:
    {other true input: 0/1}, when: Liberty condition ("B&C_N": the rails
    high in that state), cond: the same as a Verilog / SDF condition
    ("B & C_N")}].  An arc exists in a state when, with every other input
    settled at it and the related rail's pair both low, no rail is discharged,
    and the related rail rising discharges the rail of `pin` (`discharged`).
    The output that rises must be the one the function (circuits.py) gives
    for the completed vector, and never both outputs: else ValueError (the
    circuit and its function disagree).  Order: inputs in pin order, then the
    other inputs' states (0 before 1, first input slowest), one arc each."""
    if kind(cell) != "dcvs":
        raise ValueError(f"{cell}: not a DCVS cell")
    rails = dcvs_rails(cell)
    tins = true_inputs(cell)
    arcs = []
    for pin in inputs(cell):
        p = pin[:-2] if pin.endswith("_N") else pin
        value = 0 if pin.endswith("_N") else 1
        others = [q for q in tins if q != p]
        for bits in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, bits))
            lv = pin_levels(cell, state)
            before = discharged(cell, lv)
            after = discharged(cell, dict(lv, **{pin: 1}))
            if len(after) > 1:
                raise ValueError(f"{cell}: {pin} rising with {state} discharges both rails {sorted(after)}")
            if before or not after:
                continue
            out = rails[next(iter(after))]
            want = spec(cell, dict(state, **{p: value}))
            if want.get(out) != 1:
                raise ValueError(f"{cell}: {pin} rising with {state} raises {out}, the function gives {want}")
            rh = when_rails(cell, state)
            arcs.append({"related": pin, "pin": out, "sense": "positive_unate", "state": state,
                         "when": "&".join(rh), "cond": " & ".join(rh)})
    return arcs
