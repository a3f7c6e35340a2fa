"""Views and platform of the 2.38 um row (hd238, prefix fustr_hs) for the
routed blocks, all built at run time under build/blocks_hs:

- views: the hd272 sources drawn (fustr.signoff.draw), retargeted to hd238
  (python3 -m fustr.retarget), each cell signed off on its row (Magic full
  DRC between two fustr_hs__tap, netgen LVS against the xschem netlist:
  fustr.signoff --row hd238), LEF by Magic `lef write` (fustr.views.lef
  generate_row, as `make lef` writes lef/fustr_hs.lef) plus the SITE
  (site_lef), the interim P&R Liberty (fustr.views.interim_lib on the hd238
  .mag, names fustr_hs__, areas of the 2.38 um row), the xschem netlists
  renamed fustr_hs__ for block LVS;
- platform: sky130hd copied (cp -rL) into build/blocks_hs/platform and edited:
  SITE fustr238 added to the tech LEF copy and PLACE_SITE, our LEF / GDS /
  Liberty only (no kit cell: they are 2.72 um high), TAP_CELL_NAME
  fustr_hs__tap with tapcell -distance = tap.max_spacing of
  templates/hd238.yaml, tie/buffer cells ours, met1 followpin rails 0.48
  (pitch two rows), tracks unchanged (met1 0.34 pitch: 7 per row)."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import circuits as C
from ..layout import ROOT, template
from .orfs import FLOW_HOME, cores, lef_with_cuts, sign_off

ROW = "hd238"
PREFIX = template(ROW)["library_prefix"]          # fustr_hs


def full(cell: str) -> str:
    return f"{PREFIX}__{cell}"


def _draw(args):
    from .. import signoff
    cell, build = args
    return signoff.draw(cell, Path(build))


def retarget_error(rc: int, cells, mag: Path) -> str | None:
    """Why the library retarget failed (None: exit 0 and every cell written)."""
    missing = [c for c in cells if not (mag / f"{full(c)}.mag").exists()]
    if rc != 0 or missing:
        return f"retarget to {ROW} failed (rc {rc}); not written: {missing}"
    return None


def views(build: Path, cells) -> dict:
    from ..views import interim_lib, lef as lefmod
    vb = build / "views"
    if vb.exists():
        shutil.rmtree(vb)
    src = vb / "src"
    # hd272 sources (tap first: nothing else needs it, but keep signoff's order)
    with ProcessPoolExecutor(min(8, cores())) as ex:
        list(ex.map(_draw, [(c, str(src)) for c in cells]))
    p = subprocess.run([sys.executable, "-m", "fustr.retarget", "--library", *cells, "--src", str(src / "mag"),
                        "--out", str(vb / "mag"), "--to-row", ROW, "--json", str(vb / "retarget.json")],
                       cwd=ROOT, capture_output=True, text=True, timeout=1800)
    (vb / "retarget.log").write_text(p.stdout + p.stderr)
    err = retarget_error(p.returncode, cells, vb / "mag")
    if err:
        raise RuntimeError(f"{err} (log {vb / 'retarget.log'})")
    res = sign_off(vb, cells, row=ROW, what=f"{ROW} cells")
    text, _ = lefmod.generate_row(ROW, vb / "mag", vb / "lef")
    lef = vb / f"{PREFIX}.lef"
    lef.write_text(lef_with_cuts(text, vb / "mag"))
    site = vb / f"{PREFIX}_site.lef"
    site.write_text(lefmod.site_lef(ROW))
    # interim Liberty: interim_lib reads fustr_hd__<cell>.mag -> links to the hd238 .mag
    ln = vb / "lib_src"
    ln.mkdir()
    for c in cells:
        (ln / f"{C.full_name(c)}.mag").symlink_to(vb / "mag" / f"{full(c)}.mag")
    tmp = interim_lib.generate(ln, vb / "interim_hd_names.lib", cells)
    h272, h238 = template("hd272")["site"]["height"], template(ROW)["site"]["height"]
    txt = tmp.read_text().replace(f"{C.LIB}__", f"{PREFIX}__").replace(
        "library (fustr_hd_interim)", f"library ({PREFIX}_interim)")
    txt = re.sub(r"area : ([\d.]+) ;", lambda m: f"area : {float(m.group(1)) / h272 * h238:.4f} ;", txt)
    lib = vb / f"{PREFIX}_interim.lib"
    lib.write_text(txt)
    # xschem netlists under the row's names (same circuits, fustr_hs__ subckt names)
    sch = vb / "sch_hs"
    sch.mkdir()
    for sp in sorted((vb / "sch").glob(f"{C.LIB}__*.spice")):
        (sch / sp.name.replace(f"{C.LIB}__", f"{PREFIX}__")).write_text(
            sp.read_text().replace(f"{C.LIB}__", f"{PREFIX}__"))
    gds = [vb / "gds" / f"{full(c)}.gds" for c in cells]
    return {"lef": lef, "site": site, "gds": gds, "lib": lib, "lib_kind": "interim",
            "mag": vb / "mag", "sch": sorted(sch.glob("*.spice")), "prefix": PREFIX,
            "signoff": res}


def _set(txt: str, var: str, value: str, path, op: str = "=") -> str:
    """Replace `export VAR [?+]= ...` (with its continuation lines) by `export VAR = value`."""
    lines, out, i, n = txt.split("\n"), [], 0, 0
    while i < len(lines):
        if re.match(rf"export {var}\s*[?+]?=", lines[i]):
            while lines[i].rstrip().endswith("\\"):
                i += 1
            out.append(f"export {var} {op} {value}")
            n += 1
        else:
            out.append(lines[i])
        i += 1
    if n != 1:
        raise RuntimeError(f"{path}: {var}: {n} lines found")
    return "\n".join(out)


def platform(build: Path, v: dict) -> Path:
    """sky130hd derived platform for the 2.38 um row (see the module doc)."""
    tpl = template(ROW)
    site, h = tpl["site"]["name"], tpl["site"]["height"]
    dst = build / "platform" / "sky130hd"
    if dst.exists():
        shutil.rmtree(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["cp", "-rL", str(FLOW_HOME / "platforms" / "sky130hd"), str(dst)], check=True)
    # tech LEF: our SITE before END LIBRARY
    tlef = dst / "lef" / "sky130_fd_sc_hd.tlef"
    t = tlef.read_text()
    m = re.search(rf"^SITE {site}\b.*?^END {site}\s*$", Path(v["site"]).read_text(), re.S | re.M)
    if not m or "END LIBRARY" not in t:
        raise RuntimeError(f"SITE {site} / END LIBRARY not found")
    i = t.rindex("END LIBRARY")
    tlef.write_text(t[:i] + m.group(0) + "\n\n" + t[i:])
    cfg = dst / "config.mk"
    c = cfg.read_text()
    # our cells only
    c = _set(c, "SC_LEF", str(v["lef"]), cfg)
    c = _set(c, "LIB_FILES", str(v["lib"]) + " $(ADDITIONAL_LIBS)", cfg)
    c = _set(c, "GDS_FILES", " ".join(map(str, v["gds"])), cfg)
    c = _set(c, "DONT_USE_CELLS", "", cfg, "+=")
    c = _set(c, "FILL_CELLS", " ".join(full(f) for f in ("fill_4", "fill_2", "fill_1")), cfg, "?=")
    c = _set(c, "TIEHI_CELL_AND_PORT", f"{full('tiehi')} HI", cfg)
    c = _set(c, "TIELO_CELL_AND_PORT", f"{full('tielo')} LO", cfg)
    c = _set(c, "MIN_BUF_CELL_AND_PORTS", f"{full('buf_2')} A X", cfg)
    c = _set(c, "ABC_DRIVER_CELL", full("buf_2"), cfg)
    c = _set(c, "PLACE_SITE", site, cfg)
    c = _set(c, "TAP_CELL_NAME", full("tap"), cfg)
    c = _set(c, "REMOVE_CELLS_FOR_LEC", full("tap"), cfg)
    cfg.write_text(c)
    (dst / "tapcell.tcl").write_text(
        f"# {ROW}: our tap, distance = tap.max_spacing of templates/{ROW}.yaml\n"
        f"tapcell \\\n  -distance {tpl['tap']['max_spacing']} \\\n"
        '  -tapcell_master "$::env(TAP_CELL_NAME)"\n')
    pdn = dst / "pdn.tcl"
    p = pdn.read_text()
    p, n = re.subn(r"-layer \{met1\} -width \{0.48\} -pitch \{[\d.]+\}",
                   f"-layer {{met1}} -width {{{tpl['rails']['met1_width']}}} -pitch {{{2 * h:.2f}}}", p)
    if n != 1:
        raise RuntimeError(f"{pdn}: met1 followpin line not found")
    pdn.write_text(p)
    return dst
