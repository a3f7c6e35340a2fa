"""The one list of what is not met or not built.

Two sources, one table:

- `unmet.yaml` (committed, at the top of the checkout): every row, cell, corner
  and planted fault of the specification (../shared/spec/REQUIREMENTS.md)
  that is not built yet, each with where the specification asks for it;
- records the stages write while they run (`record(source, rows)` ->
  build/unmet/<source>.json): every figure a stage measured and did not meet
  (a block's negative slack, a cell that does not fit the row, CI over the
  specification's time budget), each row naming the target, its goal, the measured
  value and where it was measured.  A stage that measured everything and met
  it records an empty list, which clears its old rows.

`python3 -m fustr.unmet` prints the table (CI prints it last).  It does not
fail CI by itself; `--strict` exits 1 while the list holds a row (a release
is cut only from an empty list).  A source it cannot read (unmet.yaml missing
or not YAML, a record file that is not a record, a row without one of its
fields) is an error naming the file and the line: exit status 2, never an
empty list.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import yaml

from .layout import ROOT

SPEC_ITEMS = ROOT / "unmet.yaml"
RECORDS = ROOT / "build" / "unmet"
FIELDS = ("target", "goal", "measured", "where")


class UnmetError(Exception):
    pass


def _check(rows, what, lines=None):
    """rows, each a mapping with every field of FIELDS filled; else UnmetError
    naming `what`, the row and (with `lines`, the line of each row) its line."""
    if not isinstance(rows, list):
        raise UnmetError(f"{what}: rows are not a list")
    for i, r in enumerate(rows):
        at = f"line {lines[i]} (row {i + 1})" if lines and i < len(lines) else f"row {i + 1}"
        if not isinstance(r, dict):
            raise UnmetError(f"{what}: {at} is not a mapping of {', '.join(FIELDS)}: {r!r}")
        miss = [k for k in FIELDS if not str(r.get(k, "")).strip()]
        if miss:
            raise UnmetError(f"{what}: {at} has no {', '.join(miss)}: {r}")
    return rows


def _yaml(path: Path):
    """The YAML document of `path`; UnmetError naming the file (and the line) when
    it is missing or is not YAML."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise UnmetError(f"{path}: cannot read ({e.strerror or e})") from None
    return _parse_yaml(text, path)


def _parse_yaml(text: str, path):
    try:
        return yaml.safe_load(text)
    except yaml.YAMLError as e:
        raise UnmetError(f"{path}: {_yaml_where(e)}not YAML: {getattr(e, 'problem', None) or e}") from None


def _yaml_where(e) -> str:
    m = getattr(e, "problem_mark", None) or getattr(e, "context_mark", None)
    return f"line {m.line + 1}: " if m is not None else ""


def _yaml_item_lines(text: str, key: str) -> list[int]:
    """Line of each item of the top-level list `key` of a YAML mapping text."""
    try:
        node = yaml.compose(text)
    except yaml.YAMLError:
        return []
    if not isinstance(node, yaml.MappingNode):
        return []
    for k, v in node.value:
        if getattr(k, "value", None) == key and isinstance(v, yaml.SequenceNode):
            return [item.start_mark.line + 1 for item in v.value]
    return []


def _json_row_lines(text: str) -> list[int]:
    """Line of each item of the top-level "rows" list of a JSON object text
    (one json.loads has read)."""
    dec, ws = json.JSONDecoder(), re.compile(r"\s*")
    i = ws.match(text, 0).end()
    if text[i:i + 1] != "{":
        return []
    i = ws.match(text, i + 1).end()
    while i < len(text) and text[i] != "}":
        key, i = dec.raw_decode(text, i)
        i = ws.match(text, ws.match(text, i).end() + 1).end()          # past ':'
        if key == "rows" and text[i:i + 1] == "[":
            lines = []
            i = ws.match(text, i + 1).end()
            while text[i] != "]":
                lines.append(text.count("\n", 0, i) + 1)
                _, i = dec.raw_decode(text, i)
                i = ws.match(text, i).end()
                if text[i] == ",":
                    i = ws.match(text, i + 1).end()
            return lines
        _, i = dec.raw_decode(text, i)
        i = ws.match(text, i).end()
        if text[i:i + 1] == ",":
            i = ws.match(text, i + 1).end()
    return []


def record(source: str, rows: list[dict], records: Path = RECORDS) -> Path:
    """Replace the rows measured by `source` (an empty list: all met)."""
    _check(rows, f"record {source}")
    records.mkdir(parents=True, exist_ok=True)
    p = records / f"{source}.json"
    p.write_text(json.dumps({"source": source, "rows": rows}, indent=1) + "\n")
    return p


def spec_items(path: Path = SPEC_ITEMS) -> list[dict]:
    """The specification's items not built yet (unmet.yaml)."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise UnmetError(f"{path}: missing (the specification's items not built)") from None
    except OSError as e:
        raise UnmetError(f"{path}: cannot read ({e.strerror or e})") from None
    data = _parse_yaml(text, path)
    if not isinstance(data, dict):
        raise UnmetError(f"{path}: not a mapping with a 'not_built' list")
    rows = data.get("not_built")
    if not isinstance(rows, list):
        raise UnmetError(f"{path}: no 'not_built' list")
    _check(rows, str(path), _yaml_item_lines(text, "not_built"))
    return [{**r, "source": "not built"} for r in rows]


def collect(path: Path = SPEC_ITEMS, records: Path = RECORDS) -> list[dict]:
    out = spec_items(path)
    for p in sorted(records.glob("*.json")) if records.is_dir() else []:
        out += read_record(p)
    return out


def read_record(p: Path) -> list[dict]:
    """The rows of one record file (written by `record`), each with its source.
    A file that is not JSON, not an object with a 'source' and a 'rows' list, or
    holds a row without every field is an UnmetError naming the file and the
    line, never an empty list."""
    try:
        text = p.read_text()
        d = json.loads(text)
    except OSError as e:
        raise UnmetError(f"{p}: cannot read ({e.strerror or e})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        where = f"line {e.lineno}: " if isinstance(e, json.JSONDecodeError) else ""
        raise UnmetError(f"{p}: {where}not JSON ({e})") from None
    if not isinstance(d, dict) or not isinstance(d.get("rows"), list) or not str(d.get("source", "")).strip():
        raise UnmetError(f"{p}: line 1: not a record (an object with a 'source' and a 'rows' list)")
    return [{**r, "source": d["source"]} for r in _check(d["rows"], str(p), _json_row_lines(text))]


def _section(path: Path, key: str):
    data = _yaml(path)
    if not isinstance(data, dict):
        raise UnmetError(f"{path}: not a mapping (no '{key}')")
    return data.get(key) or {}


def budget(path: Path = SPEC_ITEMS) -> dict:
    """The specification's CI budget (unmet.yaml `ci_budget`: seconds, and the fewest cores it must hold on)."""
    b = _section(path, "ci_budget")
    try:
        return {"seconds": float(b["seconds"]), "cores": int(b["cores"])}
    except (KeyError, TypeError, ValueError):
        raise UnmetError(f"{path}: ci_budget needs numeric 'seconds' and 'cores'") from None


def ci_rows(wall: float, cpu: float, cores: int, b: dict) -> list[dict]:
    """Rows for a CI run over the budget: its own wall time, and on b['cores']
    cores at least its CPU seconds / b['cores'] (a lower bound)."""
    rows = []
    if wall > b["seconds"]:
        rows.append({"target": f"CI wall time ({cores} cores)", "goal": f"<= {b['seconds']:.0f} s",
                     "measured": f"{wall:.0f} s", "where": "this CI run (.ci/run)"})
    if cpu / b["cores"] > b["seconds"]:
        rows.append({"target": f"CI on {b['cores']} cores", "goal": f"<= {b['seconds']:.0f} s",
                     "measured": f">= {cpu / b['cores']:.0f} s (CPU {cpu:.0f} s / {b['cores']})",
                     "where": "this CI run (.ci/run)"})
    return rows


def fast_budget(path: Path = SPEC_ITEMS) -> dict:
    """The CI target on a larger machine (unmet.yaml `ci_fast`: seconds on cores)."""
    b = _section(path, "ci_fast")
    try:
        return {"seconds": float(b["seconds"]), "cores": int(b["cores"])}
    except (KeyError, TypeError, ValueError):
        raise UnmetError(f"{path}: ci_fast needs numeric 'seconds' and 'cores'") from None


def ci_fast_rows(wall: float, cpu: float, cores: int, b: dict) -> list[dict]:
    """A row when this run shows CI over b['seconds'] on b['cores'] cores: on at
    least that many cores its own wall time, else its CPU seconds / b['cores'] (a
    lower bound of the wall time there)."""
    lim, n = b["seconds"], b["cores"]
    row = {"target": f"CI on {n} cores", "goal": f"<= {lim:.0f} s", "where": "this CI run (.ci/run)"}
    if cores >= n:
        return [dict(row, measured=f"{wall:.0f} s wall on {cores} cores")] if wall > lim else []
    if cpu / n > lim:
        return [dict(row, measured=f">= {cpu / n:.0f} s (CPU {cpu:.0f} s / {n})")]
    return []


def table(rows) -> str:
    if not rows:
        return "Unmet list: empty (every figure met, every item of the specification built)."
    md = [f"Unmet list: {len(rows)} row(s)", "",
          "| target | goal | measured | where | source |", "|---|---|---|---|---|"]
    md += [f"| {r['target']} | {r['goal']} | {r['measured']} | {r['where']} | {r['source']} |" for r in rows]
    return "\n".join(md)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m fustr.unmet", description=__doc__.split("\n")[0])
    ap.add_argument("--strict", action="store_true", help="exit 1 while the list holds a row")
    ap.add_argument("--items", default=str(SPEC_ITEMS), help="the specification's items not built yet (unmet.yaml)")
    ap.add_argument("--records", default=str(RECORDS))
    ap.add_argument("--ci", nargs=3, type=float, metavar=("WALL_S", "CPU_S", "CORES"),
                    help="record this CI run's wall and CPU seconds against the budget first")
    a = ap.parse_args(argv)
    try:
        if a.ci:
            record("ci", ci_rows(a.ci[0], a.ci[1], int(a.ci[2]), budget(Path(a.items)))
                   + ci_fast_rows(a.ci[0], a.ci[1], int(a.ci[2]), fast_budget(Path(a.items))), Path(a.records))
        rows = collect(Path(a.items), Path(a.records))
    except UnmetError as e:
        print(f"fustr.unmet: {e}", file=sys.stderr)
        return 2
    print(table(rows))
    return 1 if (a.strict and rows) else 0


if __name__ == "__main__":
    sys.exit(main())
