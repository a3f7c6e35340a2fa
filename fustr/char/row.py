"""A row to characterise: its template, .mag directory, cell prefix and the
cells that are built there.  Works for hd272 (build/hd272/mag) and for the
retargeted rows (build/hd238/mag, prefix from templates/hd238.yaml)."""
from __future__ import annotations

import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

from .. import circuits as C
from ..layout import ROOT

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@lru_cache(None)
def bench() -> dict:
    return yaml.safe_load((Path(__file__).parent / "bench.yaml").read_text())


def pdk(rel: str) -> Path:
    return PDK_ROOT / rel


@dataclass
class Row:
    name: str
    magdir: Path
    prefix: str
    height: float
    site_w: float
    site_name: str

    @classmethod
    def load(cls, name: str, magdir: str | None = None) -> "Row":
        t = yaml.safe_load((ROOT / "templates" / f"{name}.yaml").read_text())
        md = Path(magdir) if magdir else ROOT / "build" / name / "mag"
        return cls(name, md, t["library_prefix"], float(t["site"]["height"]),
                   float(t["site"]["width"]), t["site"]["name"])

    @property
    def build(self) -> Path:
        return ROOT / "build" / self.name / "char"

    views_dir: Path | None = None     # CI mode writes reduced views under build/

    @property
    def views(self) -> Path:
        return self.views_dir or ROOT / "views" / self.name

    def full(self, cell: str) -> str:
        return f"{self.prefix}__{cell}"

    def mag(self, cell: str) -> Path:
        return self.magdir / f"{self.full(cell)}.mag"

    def built_cells(self, wanted=None):
        """Cells of fustr.circuits whose .mag exists in this row (in library order)."""
        cells = [c for c in C.CELLS if self.mag(c).exists()]
        if wanted:
            bad = [c for c in wanted if c not in C.CELLS]
            if bad:
                raise SystemExit(f"unknown cell(s): {', '.join(bad)}")
            miss = [c for c in wanted if c not in cells]
            if miss:
                raise SystemExit(f"{self.name}: not built (no .mag in {self.magdir}): "
                                 + ", ".join(miss))
            cells = [c for c in cells if c in wanted]
        return cells

    def width(self, cell: str) -> float:
        """Cell width from the .mag FIXED_BBOX property (file units: lambda
        = 0.01 um divided by the `magscale` ratio)."""
        unit = 0.01
        for ln in self.mag(cell).read_text().splitlines():
            if ln.startswith("magscale"):
                a, b = map(int, ln.split()[1:3])
                unit = 0.01 * a / b
            if ln.startswith("string FIXED_BBOX"):
                x1, y1, x2, y2 = map(int, ln.split()[2:6])
                return round((x2 - x1) * unit, 3)
        # no FIXED_BBOX: the extent of the painted rectangles
        xs = []
        for ln in self.mag(cell).read_text().splitlines():
            if ln.startswith("rect "):
                x1, y1, x2, y2 = map(int, ln.split()[1:5])
                xs += [x1, x2]
        if not xs:
            raise RuntimeError(f"{self.mag(cell)}: no FIXED_BBOX property and no geometry")
        return round((max(xs) - min(xs)) * unit, 3)

    def area(self, cell: str) -> float:
        return round(self.width(cell) * self.height, 4)
