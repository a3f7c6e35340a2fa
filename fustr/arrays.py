"""Abutment test arrays (Magic .mag written directly, units 0.005 um).

* abut_all: every ordered pair of our cells side by side (an Eulerian
  circuit of the complete digraph, so each cell meets every cell, itself
  included, on both sides), split over rows; rows alternate normal and
  flipped (mirrored about the shared rail) so both rails are shared; our tap
  cell is inserted so that no point is farther than the template's tap
  period from a tap.
* abut_kit: our cells interleaved with sky130_fd_sc_hd cells read from
  $PDK_ROOT at run time, in normal and flipped rows.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from . import circuits as C
from .layout import template

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_MAG = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/mag"
KIT_CELLS = ["inv_1", "nand2_1", "nor2_1", "dfxtp_1", "buf_2", "tapvpwrvgnd_1",
             "fill_1", "decap_3", "o21ai_1", "clkinv_2"]
U = 200  # .mag units per um


def cell_width(mag: Path) -> int:
    """Placement width in .mag units from FIXED_BBOX."""
    m = re.search(r"FIXED_BBOX 0 0 (\d+) (\d+)", mag.read_text())
    if not m:
        raise ValueError(f"{mag}: no FIXED_BBOX property")
    return int(m.group(1))


def euler_order(cells):
    """Sequence visiting every ordered pair (a, b) as neighbours once."""
    n = len(cells)
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            path.append(stack.pop())
    return [cells[i] for i in reversed(path)]


def _use(name, inst, x, y, w, h, flip):
    if flip:   # mirror about the cell's top edge: placed row above, sharing that rail
        tr = f"transform 1 0 {x} 0 -1 {y + h}"
    else:
        tr = f"transform 1 0 {x} 0 1 {y}"
    return [f"use {name}  {inst}", "timestamp 0", tr, f"box 0 0 {w} {h}"]


def write_array(path: Path, top: str, rows, widths: dict, tap: str, row: str = "hd272"):
    """rows: list of lists of cell names (full names). Row k is flipped when
    k is odd; row k sits at y = k*height (height of the row template)."""
    t = template(row)
    h = int(round(t["site"]["height"] * U))
    period = int(t["tap"]["array_period"] * U)
    pr = t.get("placement_rules", {})
    pre = t.get("library_prefix", C.LIB)
    island = {f"{pre}__{c}" for c in pr.get("vgnd_island_cells", [])}
    keep = int(round(pr.get("vgnd_island_keepout", 0) * U))
    filler = f"{pre}__fill_1"
    prev_islands, last_islands = [], []
    seqs = []
    L = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    k = 0
    maxx = 0
    for r, row in enumerate(rows):
        x, since = 0, 0
        seq = [tap]
        # rows r-1 (flipped) and r (normal) share VGND when r is even
        shares_vgnd = r % 2 == 0 and r > 0
        islands = []
        xx = widths[tap]
        for c in row:
            if since + widths[c] > period - widths[tap]:
                seq.append(tap)
                xx += widths[tap]
                since = 0
            while c in island and shares_vgnd and any(
                    xx < b + keep and a < xx + widths[c] + keep for a, b in prev_islands):
                seq.append(filler)     # placement rule: keep islands apart
                xx += widths[filler]
                since += widths[filler]
            if c in island:
                islands.append((xx, xx + widths[c]))
            seq.append(c)
            xx += widths[c]
            since += widths[c]
        seq.append(tap)
        prev_islands = islands if r % 2 == 1 else []
        seqs.append(seq)
        last_islands = islands
    # rows padded to one length (a rectangular core: every cell has a row above
    # and below but in the first and last row), taps kept within the period
    full = max(sum(widths[c] for c in q) for q in seqs)
    for q in seqs:
        x = sum(widths[c] for c in q)
        since = period           # start the padding with a tap
        while x < full:
            c = filler if since + widths[filler] <= period - widths[tap] else tap
            if full - x < widths[filler]:
                break
            q.insert(len(q) - 1, c)
            since = 0 if c == tap else since + widths[c]
            x += widths[c]
    for r, seq in enumerate(seqs):
        x = 0
        for c in seq:
            k += 1
            L += _use(c, f"i{k}", x, r * h, widths[c], h, r % 2 == 1)
            x += widths[c]
        maxx = max(maxx, x)
    nrows = len(rows)
    if nrows % 2 == 1 and last_islands:
        # placement rule: an island cell's n-well bridge merges with the n-well
        # of the row above (shared VPWR); close the array with a filler row
        x, r = 0, nrows
        while x < maxx:
            c = filler if maxx - x < widths[tap] * 2 else tap
            k += 1
            L += _use(c, f"i{k}", x, r * h, widths[c], h, True)
            x += widths[c]
        nrows += 1
    L += ["<< properties >>", f"string FIXED_BBOX 0 0 {maxx} {h * nrows}", "<< end >>"]
    path.write_text("\n".join(L) + "\n")
    return k


def kit_row(row: str) -> bool:
    """Is the row the kit's height (2.72 um), where the mixed array abut_kit is built?"""
    return abs(template(row)["site"]["height"] - 2.72) < 1e-9


def array_names(row: str) -> list[str]:
    """The arrays build_arrays makes for a row: abut_all, and abut_kit on the kit's row."""
    return ["abut_all"] + (["abut_kit"] if kit_row(row) else [])


def build_arrays(magdir: Path, outdir: Path, cells=None, row: str = "hd272", kit: bool = None):
    """abut_all (every cell beside every cell, normal and flipped rows, taps
    of the row) and, for the kit-compatible row, abut_kit."""
    cells = cells or list(C.CELLS)
    prefix = template(row)["library_prefix"]
    full = lambda c: f"{prefix}__{c}"
    names = [full(c) for c in cells]
    widths = {n: cell_width(magdir / f"{n}.mag") for n in names}
    tap = full("tap")
    for extra in (tap, full("fill_1")):      # fill_1: spacer of the placement rules
        widths[extra] = cell_width(magdir / f"{extra}.mag")
    seq = euler_order(names)
    # split the circuit into rows of ~120 um, overlapping by one cell so no
    # adjacency is lost; rows alternate normal / flipped
    rows, cur, wsum = [], [], 0
    for c in seq:
        cur.append(c)
        wsum += widths[c]
        if wsum > 120 * U:
            rows.append(cur)
            cur, wsum = [c], widths[c]
    if len(cur) > 1 or not rows:
        rows.append(cur)
    out = {}
    n = write_array(outdir / "abut_all.mag", "abut_all", rows, widths, tap, row)
    out["abut_all"] = n
    if kit is None:
        kit = kit_row(row)
    if not kit:
        return out           # the kit's cells are 2.72 um high: no mixed array for another row
    # kit mix: ours | kit | ours | kit ..., two row pairs, second pair reversed
    kit = [f"sky130_fd_sc_hd__{k}" for k in KIT_CELLS]
    for k in kit:
        widths[k] = cell_width(KIT_MAG / f"{k}.mag")
    mix = []
    for i, c in enumerate(names):
        mix += [kit[i % len(kit)], c]
    mix.append(kit[0])
    krows = [mix, list(reversed(mix)), mix[1:] + mix[:1], mix]
    out["abut_kit"] = write_array(outdir / "abut_kit.mag", "abut_kit", krows, widths, tap, row)
    return out


KIT_GDS = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def array_gds(array_mag: Path, gds_dir: Path, out_gds: Path):
    """Assemble an array's GDS the way a P&R merge does: the cells' own GDS
    (ours from gds_dir, the kit's from $PDK_ROOT) placed by the array's
    transforms, with no shapes of the assembler's own."""
    import klayout.db as kdb
    from . import magio
    m = magio.read(array_mag)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(array_mag.stem)
    kit = None
    loaded = {}
    for u in m.uses:
        if u.cell not in loaded:
            src = kdb.Layout()
            if u.cell.startswith("sky130_fd_sc_hd__"):
                if kit is None:
                    kit = kdb.Layout()
                    kit.read(str(KIT_GDS))
                src = kit
            else:
                src.read(str(gds_dir / f"{u.cell}.gds"))
            sc = src.cell(u.cell)
            if sc is None:
                raise ValueError(f"{array_mag}: cell {u.cell} not found in its GDS")
            tc = ly.create_cell(u.cell)
            tc.copy_tree(sc)
            loaded[u.cell] = tc.cell_index()
        a, b, c, d, e, f = u.transform
        s = m.scale * 1000  # nm per .mag unit
        if (a, b, d) != (1, 0, 0) or e not in (1, -1):
            raise ValueError(f"{array_mag}: unsupported transform {u.transform}")
        mirror = e < 0
        t = kdb.Trans(0, mirror, int(round(c * s)), int(round(f * s)))
        top.insert(kdb.CellInstArray(loaded[u.cell], t))
    ly.write(str(out_gds))
    return out_gds
