"""What the checker knows about a cell's logic: its pins read from the
extraction record (nets.json) and the Liberty, its function read from the
specification (fustr.circuits `function` strings), and a small evaluator of
Boolean expressions used for both the function and Liberty `when` strings.

Nothing here is taken from fustr.char: the vectors, the sensitisation and the
worst-case sets are derived here on their own."""
from __future__ import annotations

import itertools
import re

from .. import circuits as C


class ExprError(ValueError):
    pass


_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9\[\]]*)|([01])|(.))")


def evaluate(expr: str, env: dict) -> int:
    """Evaluate a Boolean expression: names, 0/1, ( ), ! (prefix), '
    (postfix not), & * (and), | + (or), ^ (xor), c ? a : b.  Names not in
    env raise ExprError."""
    toks = []
    pos = 0
    s = expr.strip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            toks.append(("n", m.group(1)))
        elif m.group(2):
            toks.append(("c", int(m.group(2))))
        elif m.group(3).strip():
            toks.append(("o", m.group(3)))
    i = [0]

    def peek():
        return toks[i[0]] if i[0] < len(toks) else ("e", None)

    def take(v=None):
        t = peek()
        if v is not None and t != ("o", v):
            raise ExprError(f"expression {expr!r}: expected {v!r} at token {i[0]}")
        i[0] += 1
        return t

    def ternary():
        c = orx()
        if peek() == ("o", "?"):
            take("?")
            a = ternary()
            take(":")
            b = ternary()
            return a if c else b
        return c

    def orx():
        v = xorx()
        while peek() in (("o", "|"), ("o", "+")):
            take()
            v = v | xorx()
        return v

    def xorx():
        v = andx()
        while peek() == ("o", "^"):
            take()
            v = v ^ andx()
        return v

    def andx():
        v = unary()
        while peek() in (("o", "&"), ("o", "*")):
            take()
            v = v & unary()
        return v

    def unary():
        if peek() == ("o", "!"):
            take()
            return 1 - unary()
        v = atom()
        while peek() == ("o", "'"):
            take()
            v = 1 - v
        return v

    def atom():
        t = take()
        if t == ("o", "("):
            v = ternary()
            take(")")
            return v
        if t[0] == "c":
            return t[1]
        if t[0] == "n":
            if t[1] not in env:
                raise ExprError(f"expression {expr!r}: unknown name {t[1]}")
            return int(env[t[1]])
        raise ExprError(f"expression {expr!r}: unexpected token {t}")

    v = ternary()
    if i[0] != len(toks):
        raise ExprError(f"expression {expr!r}: text left after token {i[0]}")
    return v


class Cell:
    """A cell as the checker sees it.  kind: static, domino, dcvs, tie,
    passive (no logic pins)."""

    def __init__(self, cell: str, ports: list):
        if cell not in C.CELLS:
            raise KeyError(f"{cell}: not a cell of fustr.circuits")
        spec = C.CELLS[cell]
        self.name = cell
        self.ports = ports
        self.pins = [p for p in spec["pins"]]
        self.clock = spec.get("clock")
        f = re.sub(r"\(evaluate:.*?\)", "", spec.get("function") or "")
        self.funcs = {}
        for part in f.split(","):
            if "=" in part:
                lhs, rhs = (x.strip() for x in part.split("=", 1))
                self.funcs[lhs] = rhs
        self.outputs = [p for p in self.pins if p in self.funcs]
        self.bias = [p for p in self.pins if p == "VBK"]
        self.inputs = [p for p in self.pins if p not in self.outputs and p != self.clock and p not in self.bias]
        if self.clock and any(p.endswith("_N") for p in self.outputs):
            self.kind = "dcvs"
        elif self.clock:
            self.kind = "domino"
        elif self.outputs and self.inputs:
            self.kind = "static"
        elif self.outputs:
            self.kind = "tie"
        else:
            self.kind = "passive"
        # dual-rail inputs: A with A_N
        if self.kind == "dcvs":
            self.true_inputs = [p for p in self.inputs if not p.endswith("_N")]
            for p in self.true_inputs:
                if p + "_N" not in self.inputs:
                    raise KeyError(f"{cell}: DCVS input {p} has no {p}_N")
        else:
            self.true_inputs = list(self.inputs)

    # ---- levels ----------------------------------------------------------
    def levels(self, v: dict) -> dict:
        """Pin levels of a vector of the true inputs (complements added)."""
        out = dict(v)
        if self.kind == "dcvs":
            for p in self.true_inputs:
                out[p + "_N"] = 1 - v[p]
        return out

    def outs(self, v: dict, clk: int = 1) -> dict:
        """Output levels for a vector of true inputs (clocked cells: in
        evaluate when clk=1, all outputs low in precharge)."""
        env = self.levels(v)
        res = {}
        for _ in range(3):            # X_N = !X refers to another output
            for o, e in self.funcs.items():
                try:
                    res[o] = evaluate(e, {**env, **res})
                except ExprError:
                    pass
        if self.clock and not clk:
            res = {o: 0 for o in res}
        return res

    def vectors(self, limit: int) -> list:
        """Vectors of the true inputs: all of them up to `limit` inputs;
        wider cells: all low, all high, each input alone high, each alone low."""
        ins = self.true_inputs
        if len(ins) <= limit:
            return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
        vs = [{p: 0 for p in ins}, {p: 1 for p in ins}]
        vs += [{p: int(p == q) for p in ins} for q in ins]
        vs += [{p: int(p != q) for p in ins} for q in ins]
        return vs

    def state_env(self, v: dict, clk: int) -> dict:
        env = self.levels(v)
        if self.clock:
            env[self.clock] = clk
        env.update(self.outs(v, clk))
        return env


def vec_name(v: dict) -> str:
    return " ".join(f"{p}={b}" for p, b in v.items()) or "-"
