"""The retargeter's rule table (rules/sky130.yaml) as data.

Values are converted to integer .mag units (the table's `grid`); a value
off that grid is an error.  Every entry carries the kit rule it comes from.
A structural rule the compactor needs and the table lacks is an error
naming it (kind, groups); `required:` in the table may also list kit rule
names that must appear.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..layout import DATA

DEFAULT = DATA / "rules" / "sky130.yaml"


class RuleError(Exception):
    pass


@dataclass
class Rule:
    kind: str
    a: str                 # group (inner / outer for enclosure ...)
    b: str
    value: int             # .mag units
    rule: str
    extra: dict = field(default_factory=dict)

    def um(self, grid):
        return self.value * grid


@dataclass
class RuleTable:
    path: str
    grid: float
    groups: dict                      # group -> set(types)
    contacts: dict                    # type -> {size (units), joins, rule}
    devices: set
    label_groups: dict
    width: dict                       # group -> Rule
    spacing: list                     # [Rule] a,b
    enclosure: list
    extension: list
    area: list
    area_keep_below: float
    clearance: dict                   # group -> Rule
    implants: list
    hint_cuts: list = field(default_factory=list)      # [dict] (values in units)
    horizon: int = 0                                   # visibility horizon (units)
    topology: list = field(default_factory=list)       # extra groups kept connected
    type_groups: dict = field(default_factory=dict)   # type -> [groups]
    pin_access: list = field(default_factory=list)     # [Rule] a = pin group, b = over group
    implant_layers: list = field(default_factory=list)  # [ImplantLayer] (fustr.retarget.implants)

    def groups_of(self, t):
        return self.type_groups.get(t, ())

    def known_types(self):
        return set(self.type_groups)

    def ordered(self, group):
        """Is every type of the group in a group with a same-group spacing
        (so its pieces keep their order among themselves)?"""
        same = {r.a for r in self.spacing if r.a == r.b}
        return all(any(g in same for g in self.type_groups.get(t, ())) for t in self.groups[group])


@dataclass
class ImplantLayer:
    """An implant layer Magic writes from device / diffusion types (values
    in .mag units; every (value, rule) pair names its kit rule or tech line)."""
    layer: str                 # mask-hint layer name (MASKHINTS_<layer>)
    grow: list                 # [(group, value, rule)]
    bridge: tuple              # (value, rule)
    close: tuple               # (value, rule)
    width: tuple               # (value, rule)
    spacing: tuple             # (value, rule)
    not_over: str = ""         # the layer whose generating types the bridge stays off
    band: str = ""             # template implants key of the row's band
    tap_band: str = ""         # template implants key of the tap cell's pieces
    keep_out: list = field(default_factory=list)   # [(kind 'implant'/'group', name, value, rule)]
    # a part nearer a side edge than this is swept to it (default: the spacing);
    # once a part reaches a side edge, every part within the spacing of either is
    edge: tuple = None         # (value, rule)


class _LDict(dict):
    """A YAML mapping that knows its line in the file."""
    line = 0


class _Loader(yaml.SafeLoader):
    pass


def _mapping(loader, node, deep=False):
    d = _LDict(loader.construct_mapping(node, deep=True))
    d.line = node.start_mark.line + 1
    return d


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def _num(v, where):
    """A rule value: a number >= 0 (bool and strings are errors)."""
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise RuleError(f"{where}: value {v!r} is not a number")
    if v < 0 or v != v:
        raise RuleError(f"{where}: value {v} is negative")
    return float(v)


def _units(v, grid, where):
    v = _num(v, where)
    q = v / grid
    if abs(q - round(q)) > 1e-6:
        raise RuleError(f"{where}: value {v} is off the {grid} um grid")
    return int(round(q))


def load(path=DEFAULT) -> RuleTable:
    path = Path(path)
    try:
        d = yaml.load(path.read_text(), Loader=_Loader)
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table missing")
    except yaml.YAMLError as e:
        raise RuleError(f"{path}: not valid YAML: {e}")
    if not isinstance(d, dict):
        raise RuleError(f"{path}: expected a mapping")
    for key in ("grid", "groups", "contacts", "devices", "width", "spacing", "enclosure",
                "extension", "edge_clearance", "label_groups"):
        if key not in d:
            raise RuleError(f"{path}: section '{key}' missing")
    grid = _num(d["grid"], f"{path}: grid")
    if grid <= 0:
        raise RuleError(f"{path}: grid must be > 0")
    groups = {g: set(ts) for g, ts in d["groups"].items()}
    from .. import magio
    tt = magio.tech_types()
    for g, ts in groups.items():
        for t in ts:
            if not str(t).startswith("hint_") and tt.canon(t) != t:
                raise RuleError(f"{path}:{d['groups'].line}: group '{g}': '{t}' is not a type of "
                                f"{tt.path}" + (f" (write '{tt.canon(t)}')" if tt.canon(t) else ""))
    tg = {}
    for g, ts in groups.items():
        for t in ts:
            tg.setdefault(t, []).append(g)

    def grp(g, where):
        if g not in groups:
            raise RuleError(f"{path}: {where}: unknown group '{g}'")
        return g

    def at(e, kind, i):
        line = getattr(e, "line", 0)
        rule = e.get("rule", "?") if isinstance(e, dict) else "?"
        return f"{path}:{line}: {kind}[{i}] (rule {rule})"

    def mk(kind, e, a, b, i):
        if not isinstance(e, dict):
            raise RuleError(f"{path}: {kind}[{i}]: expected a mapping, got {e!r}")
        where = at(e, kind, i)
        if "value" not in e or "rule" not in e:
            raise RuleError(f"{where}: needs 'value' and 'rule' (the kit rule name)")
        extra = {k: v for k, v in e.items() if k not in ("a", "b", "group", "inner", "outer", "value", "rule")}
        if "directional" in extra:
            extra["directional"] = _units(extra["directional"], grid, where + " directional")
        return Rule(kind, grp(a, where), grp(b, where) if b else "", _units(e["value"], grid, where),
                    str(e["rule"]), extra)

    width = {}
    for i, e in enumerate(d["width"]):
        r = mk("width", e, e.get("group"), None, i)
        width[r.a] = r
    spacing = [mk("spacing", e, e.get("a"), e.get("b"), i) for i, e in enumerate(d["spacing"])]
    enclosure = [mk("enclosure", e, e.get("inner"), e.get("outer"), i) for i, e in enumerate(d["enclosure"])]
    extension = [mk("extension", e, e.get("inner"), e.get("outer"), i) for i, e in enumerate(d["extension"])]
    area = []
    for i, e in enumerate(d.get("area", [])):
        grp(e["group"], f"area[{i}]")
        if "value" not in e or "rule" not in e:
            raise RuleError(f"{at(e, 'area', i)}: needs 'value' and 'rule'")
        area.append(Rule("area", e["group"], "", 0, str(e["rule"]), {"um2": _num(e["value"], at(e, "area", i))}))
    clearance = {}
    for i, e in enumerate(d["edge_clearance"]):
        r = mk("edge_clearance", e, e.get("group"), None, i)
        ax = e.get("axis")
        if ax not in (None, "x", "y"):
            raise RuleError(f"{path}: edge_clearance[{i}]: axis must be x or y")
        for a in ((ax,) if ax else ("x", "y")):
            clearance[(r.a, a)] = r
    contacts = {}
    for t, e in d["contacts"].items():
        if t not in tg:
            raise RuleError(f"{path}: contact type '{t}' is in no group")
        for g in e["joins"]:
            grp(g, f"contacts.{t}")
        fill = list(e.get("fill", []))
        if fill and len(fill) != len(e["joins"]):
            raise RuleError(f"{path}: contacts.{t}: 'fill' needs one plain type per joined group")
        for g, ft in zip(e["joins"], fill):
            if ft not in groups[g] or ft in e or ft in d["contacts"]:
                raise RuleError(f"{path}: contacts.{t}: fill type '{ft}' is not a plain type of group '{g}'")
        if "size" not in e:
            raise RuleError(f"{path}:{getattr(e, 'line', 0)}: contacts.{t}: needs 'size'")
        contacts[t] = {"size": _units(e["size"], grid, f"{path}:{getattr(e, 'line', 0)}: contacts.{t} size"),
                       "joins": list(e["joins"]), "rule": str(e.get("rule", "")),
                       "fill": dict(zip(e["joins"], fill))}
    implants = []
    for i, e in enumerate(d.get("implants", [])):
        grp(e["types"], f"implants[{i}]")
        implants.append(Rule("implant", e["types"], "", _units(e["value"], grid, at(e, "implants", i)),
                             str(e["rule"]), {"implant": e["implant"], "opposite": e["opposite"]}))
    cuts = []
    for i, e in enumerate(d.get("hint_cuts", [])):
        w = at(e, "hint_cuts", i)
        for k in ("hint", "cut_around", "space", "rule", "keep_out", "grow", "min_piece"):
            if k not in e:
                raise RuleError(f"{w}: needs '{k}'")
        grp(e["cut_around"], w)
        grp(e["keep_out"], w)
        cuts.append(dict(e, space=_units(e["space"], grid, w), grow=_units(e["grow"], grid, w),
                         min_piece=_units(e["min_piece"], grid, w)))
    implant_layers = _implant_layers(d.get("implant_layers", []), path, grid, grp)
    pin_access = []
    for i, e in enumerate(d.get("pin_access", [])):
        pin_access.append(mk("pin_access", e, e.get("pin"), e.get("over"), i))
    t = RuleTable(str(path), grid, groups, contacts, set(d["devices"]["types"]), dict(d["label_groups"]),
                  width, spacing, enclosure, extension, area,
                  _num(d.get("area_keep_below", 2.0), f"{path}: area_keep_below"),
                  clearance, implants, hint_cuts=cuts, type_groups=tg, pin_access=pin_access,
                  implant_layers=implant_layers,
                  topology=[grp(g, "topology") for g in d.get("topology", [])],
                  horizon=_units(d.get("visibility_horizon", 4.0), grid, f"{path}: visibility_horizon"))
    check_required(t, d.get("required", []))
    return t


def _implant_layers(entries, path, grid, grp):
    """The `implant_layers` section: every value a number on the grid, with
    the kit rule or tech line it comes from (errors name file:line and rule)."""
    out = []
    if not isinstance(entries, list):
        raise RuleError(f"{path}: implant_layers: expected a list")

    def val(e, where):
        """(units, rule) of a {value, rule} mapping."""
        if not isinstance(e, dict):
            raise RuleError(f"{where}: expected a mapping with 'value' and 'rule', got {e!r}")
        line = getattr(e, "line", 0)
        w = f"{path}:{line}: {where} (rule {e.get('rule', '?')})"
        if "value" not in e or "rule" not in e:
            raise RuleError(f"{w}: needs 'value' and 'rule' (the kit rule or tech line)")
        return _units(e["value"], grid, w), str(e["rule"])

    for i, e in enumerate(entries):
        if not isinstance(e, dict) or "layer" not in e:
            raise RuleError(f"{path}:{getattr(e, 'line', 0)}: implant_layers[{i}]: needs 'layer'")
        name = f"implant_layers[{i}] ({e['layer']})"
        for k in ("grow", "bridge", "close", "width", "spacing"):
            if k not in e:
                raise RuleError(f"{path}:{e.line}: {name}: needs '{k}'")
        grow = []
        for j, g in enumerate(e["grow"] or []):
            where = f"{name}.grow[{j}]"
            v, r = val(g, where)
            grow.append((grp(g.get("types"), where), v, r))
        if not grow:
            raise RuleError(f"{path}:{e.line}: {name}: 'grow' lists no types")
        keep = []
        for j, k in enumerate(e.get("keep_out", []) or []):
            where = f"{name}.keep_out[{j}]"
            v, r = val(k, where)
            if "implant" in k:
                keep.append(("implant", str(k["implant"]), v, r))
            elif "group" in k:
                keep.append(("group", grp(k["group"], where), v, r))
            else:
                raise RuleError(f"{path}:{getattr(k, 'line', 0)}: {where}: needs 'implant' or 'group'")
        out.append(ImplantLayer(str(e["layer"]), grow,
                                *(val(e[k], f"{name}.{k}") for k in ("bridge", "close", "width", "spacing")),
                                not_over=str(e.get("not_over", "") or ""), band=str(e.get("band", "") or ""),
                                tap_band=str(e.get("tap_band", "") or ""), keep_out=keep,
                                edge=val(e["edge"], f"{name}.edge") if "edge" in e else None))
    names = {il.layer for il in out}
    for il in out:
        for kind, n, _v, r in il.keep_out:
            if kind == "implant" and n not in names:
                raise RuleError(f"{path}: implant_layers ({il.layer}): keep_out names layer '{n}' "
                                f"that the section does not define (rule {r})")
        if il.not_over and il.not_over not in names:
            raise RuleError(f"{path}: implant_layers ({il.layer}): not_over names layer '{il.not_over}' "
                            f"that the section does not define")
    return out


def check_required(t: RuleTable, required_names=()):
    """Structural completeness: what the compactor needs for every material.
    Raises RuleError naming the missing rule."""
    p = t.path
    sp = {(r.a, r.b) for r in t.spacing} | {(r.b, r.a) for r in t.spacing}
    # every routing / device material that contacts join: width + spacing + edge clearance
    mats = set()
    for c in t.contacts.values():
        mats.update(c["joins"])
    mats.update(g for g in t.label_groups.values())
    for g in sorted(mats):
        if g in ("pwell",):
            continue
        if g not in t.width:
            raise RuleError(f"{p}: missing rule: width of '{g}' (minimum width, e.g. {g}.1)")
        if (g, g) not in sp:
            raise RuleError(f"{p}: missing rule: spacing '{g}' to '{g}' (minimum spacing)")
        if (g, "x") not in t.clearance or (g, "y") not in t.clearance:
            raise RuleError(f"{p}: missing rule: edge_clearance of '{g}' (half spacing to the cell edge)")
    for ct, c in t.contacts.items():
        if (ct in t.type_groups) and not any((ct in t.groups[g]) and ((g, g) in sp) for g in t.type_groups[ct]):
            raise RuleError(f"{p}: missing rule: spacing of contact type '{ct}' to its own kind")
        for g in c["joins"]:
            if not any(ct in t.groups[r.a] and (r.b == g or t.groups[r.b] <= t.groups[g]) for r in t.enclosure):
                raise RuleError(f"{p}: missing rule: enclosure of contact '{ct}' by '{g}'")
    if t.devices:
        outs = {r.b for r in t.extension}
        for need in ("poly", "diff"):
            if need not in outs:
                raise RuleError(f"{p}: missing rule: extension of '{need}' past the gate "
                                f"({'poly.8' if need == 'poly' else 'poly.7'} kind)")
    names = {r.rule for r in t.spacing + t.enclosure + t.extension + t.area} | \
            {r.rule for r in t.width.values()}
    names |= {r.extra.get("directional_rule") for r in t.enclosure if r.extra.get("directional_rule")}
    for n in required_names:
        if not any(n == x or x.startswith(n + " ") for x in names):
            raise RuleError(f"{p}: missing rule: {n} (listed in 'required')")
