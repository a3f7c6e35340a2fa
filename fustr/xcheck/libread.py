"""Read a Liberty file (fustr.char.liberty.parse, the reader) into the list of
entries the checker compares: tables of timing and internal_power groups,
pin capacitances, leakage states, constraint and min_pulse_width tables.

Everything that is not understood is an error naming the file (a garbled
Liberty is a failure of the check, never a pass)."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..char.liberty import LibertyError, parse


class LibReadError(RuntimeError):
    pass


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONS_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
CONS_TABLES = ("rise_constraint", "fall_constraint")


@dataclass
class Table:
    """One table: kind (cell_rise, rise_power, rise_constraint, ...), its
    group (pin, related, timing_type, timing_sense, when), indices (s, F)
    and values (Liberty units: ns, pJ)."""
    cell: str
    pin: str
    related: str | None
    kind: str
    ttype: str | None
    sense: str | None
    when: str | None
    idx1: list
    idx2: list | None
    values: list          # 2-D (rows over idx1) or 1-D

    def at(self, i, j=None):
        return self.values[i][j] if self.idx2 is not None else self.values[i]


@dataclass
class LibCell:
    full: str
    name: str
    pins: dict = field(default_factory=dict)      # pin -> {direction, capacitance, ...}
    tables: list = field(default_factory=list)
    leakage: list = field(default_factory=list)   # [(when or None, value nW)]


@dataclass
class Lib:
    path: Path
    name: str
    corner: str          # model section
    temp: float
    vdd: float
    time_unit: float     # s
    cap_unit: float      # F
    cells: dict = field(default_factory=dict)


def _nums(s: str) -> list:
    try:
        return [float(x) for x in s.replace('"', " ").replace(",", " ").replace("\\", " ").split()]
    except ValueError as e:
        raise LibReadError(f"not a number list: {s[:60]!r} ({e})")


def _unit(s: str, table: dict, what: str, path) -> float:
    s = s.strip().strip('"')
    for k, v in table.items():
        if s == k:
            return v
    raise LibReadError(f"{path}: {what} {s!r} is not one the checker reads ({', '.join(table)})")


def corner_of(libname: str, path) -> str:
    """The model section of a Liberty from its operating-condition name,
    matched against fustr/char/bench.yaml `corners` (name -> lib section)."""
    bench = yaml.safe_load((Path(__file__).parents[1] / "char" / "bench.yaml").read_text())
    for k, c in bench["corners"].items():
        if c.get("liberty") and libname.endswith(c["liberty"]):
            return c["lib"], float(c["temp"]), float(c["vdd"])
    raise LibReadError(f"{path}: library {libname}: no corner of fustr/char/bench.yaml has that name")


def liberty_corner_order() -> list:
    """Liberty name suffixes (tt_025C_1v80, ...) in fustr/char/bench.yaml's liberty_corners order."""
    bench = yaml.safe_load((Path(__file__).parents[1] / "char" / "bench.yaml").read_text())
    return [bench["corners"][k]["liberty"] for k in bench["liberty_corners"]]


def read(path: Path) -> Lib:
    path = Path(path)
    if not path.exists():
        raise LibReadError(f"{path}: no such Liberty file")
    try:
        root = parse(path.read_text())
    except LibertyError as e:
        raise LibReadError(f"{path}: {e}")
    lg = root["groups"][0]
    if lg["name"] != "library":
        raise LibReadError(f"{path}: first group is {lg['name']}, not library")
    name = lg["args"].strip('"')
    a = lg["attrs"]
    try:
        temp, vdd = float(a["nom_temperature"]), float(a["nom_voltage"])
    except (KeyError, ValueError) as e:
        raise LibReadError(f"{path}: library header lacks nom_temperature/nom_voltage ({e})")
    sec, t2, v2 = corner_of(name, path)
    if abs(t2 - temp) > 1e-6 or abs(v2 - vdd) > 1e-6:
        raise LibReadError(f"{path}: header {temp} C {vdd} V differs from bench.yaml's corner ({t2} C {v2} V)")
    tu = _unit(a.get("time_unit", ""), {"1ns": 1e-9, "1ps": 1e-12}, "time_unit", path)
    cu_raw = lg["attrs"].get("capacitive_load_unit")
    if not cu_raw or "pf" not in str(cu_raw[0]).lower() or not str(cu_raw[0]).strip().startswith("1"):
        raise LibReadError(f"{path}: capacitive_load_unit {cu_raw} is not (1, pf)")
    for k, want in (("leakage_power_unit", "1nW"), ("voltage_unit", "1V")):
        if a.get(k, "").strip('"') != want:
            raise LibReadError(f"{path}: {k} {a.get(k)!r} is not {want}")
    lib = Lib(path, name, sec, temp, vdd, tu, 1e-12)
    for cg in lg["groups"]:
        if cg["name"] != "cell":
            continue
        full = cg["args"].strip('"')
        short = full.split("__", 1)[1] if "__" in full else full
        lc = LibCell(full, short)
        for g in cg["groups"]:
            if g["name"] == "leakage_power":
                if "value" not in g["attrs"]:
                    raise LibReadError(f"{path}: cell {full}: leakage_power without value")
                lc.leakage.append((g["attrs"].get("when"), float(g["attrs"]["value"])))
            elif g["name"] == "pin":
                pin = g["args"].strip('"')
                lc.pins[pin] = {k: v for k, v in g["attrs"].items() if isinstance(v, str)}
                for tg in g["groups"]:
                    _group(lib, lc, pin, tg)
        lib.cells[short] = lc
    if not lib.cells:
        raise LibReadError(f"{path}: no cell")
    return lib


def _table(lib, lc, pin, g, t, related, ttype, sense, when) -> Table:
    at = t["attrs"]
    if "values" not in at:
        raise LibReadError(f"{lib.path}: cell {lc.full} pin {pin}: table {t['name']} without values")
    i1 = [x * lib.time_unit for x in _nums(at["index_1"][0])] if "index_1" in at else None
    i2 = None
    if "index_2" in at:
        f = lib.cap_unit if t["name"] in DELAY_TABLES + POWER_TABLES else lib.time_unit
        i2 = [x * f for x in _nums(at["index_2"][0])]
    vals = _nums(" ".join(at["values"]))
    if i1 is None:
        raise LibReadError(f"{lib.path}: cell {lc.full} pin {pin}: table {t['name']} without index_1 "
                           "(the checker needs the indices in the table)")
    if i2 is not None:
        if len(vals) != len(i1) * len(i2):
            raise LibReadError(f"{lib.path}: cell {lc.full} pin {pin}: {t['name']}: {len(vals)} values "
                               f"for {len(i1)} x {len(i2)}")
        vals = [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
    elif len(vals) != len(i1):
        raise LibReadError(f"{lib.path}: cell {lc.full} pin {pin}: {t['name']}: {len(vals)} values for {len(i1)}")
    return Table(lc.name, pin, related, t["name"], ttype, sense, when, i1, i2, vals)


def _group(lib, lc, pin, g):
    a = g["attrs"]
    if g["name"] == "timing":
        related = a.get("related_pin")
        ttype = a.get("timing_type", "combinational")
        for t in g["groups"]:
            if t["name"] in DELAY_TABLES + CONS_TABLES:
                lc.tables.append(_table(lib, lc, pin, g, t, related, ttype, a.get("timing_sense"), a.get("when")))
            else:
                raise LibReadError(f"{lib.path}: cell {lc.full} pin {pin}: timing table {t['name']} "
                                   "is not one the checker reads")
    elif g["name"] == "internal_power":
        related = a.get("related_pin")
        for t in g["groups"]:
            if t["name"] in POWER_TABLES:
                lc.tables.append(_table(lib, lc, pin, g, t, related, "power", None, a.get("when")))
            else:
                raise LibReadError(f"{lib.path}: cell {lc.full} pin {pin}: internal_power table "
                                   f"{t['name']} is not one the checker reads")
    else:
        raise LibReadError(f"{lib.path}: cell {lc.full} pin {pin}: group {g['name']} is not one "
                           "the checker reads")
