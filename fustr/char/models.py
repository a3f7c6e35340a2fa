"""The kit's model library as the characterisation decks load it.

`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (bench.yaml `models`)
defines each corner as a `.lib` section: corner parameters, the continuous
device models (`continuous/`: every 1.8 V fet our cells and the kit's cells
use), then the legacy discrete models (RF, vpp caps, SONOS, SRAM special
devices).  ngspice spends about 6 s of every run reading the legacy part
(measured: 6.1 s for the whole tt section, 0.11 s for the continuous fet
models; reports/char_cost.md), which no device of our benches uses.

`library(lib)` writes, at run time, `build/models/sky130_<lib>.spice`: the
section's lines as the kit has them, with each `.include` whose path starts
with one of bench.yaml `model_subset` kept (made absolute) and every other
include left out and named in a comment.  Nothing of the kit is copied into the
repository; the file is derived from the installed kit each run.  Of
continuous/models_fet.spice it keeps the sub-circuits of bench.yaml
`model_subset.fet_devices` (the 1.8 V fets) and every line outside a
sub-circuit (its parameters).  A device the
subset lacks is an ngspice error ("unknown subckt"), never a silent
substitution; tests/test_char_models.py shows the subset and the full section
give the same waveforms at every corner of bench.yaml.
"""
from __future__ import annotations

import os
import threading
from functools import lru_cache
from pathlib import Path

from ..layout import ROOT
from .row import bench, pdk


class ModelError(RuntimeError):
    pass


def section(text: str, lib: str, path) -> list[tuple[int, str]]:
    """(line number, line) of the `.lib <lib>` ... `.endl` section of a model
    file; a missing or unterminated section is an error naming file and line."""
    out, on, start = [], False, 0
    for i, ln in enumerate(text.splitlines(), 1):
        w = ln.split()
        if not on and len(w) == 2 and w[0].lower() == ".lib" and w[1] == lib:
            on, start = True, i
            continue
        if on:
            if w[:1] and w[0].lower() == ".endl":
                return out
            out.append((i, ln))
    if on:
        raise ModelError(f"{path}:{start}: section .lib {lib} has no .endl")
    raise ModelError(f"{path}: no section '.lib {lib}' (corner library of bench.yaml)")


def subset_text(text: str, lib: str, path: Path, keep: list[str]) -> str:
    """The section `lib` of model file `path` with only the includes under
    `keep` (relative prefixes), made absolute; the others named in comments."""
    base = Path(path).parent
    body = [f"* sky130 models, section '{lib}' of {path}, includes under {', '.join(keep)} only",
            "* (written by fustr.char.models at run time; see that module)"]
    kept = 0
    for i, ln in section(text, lib, path):
        w = ln.split()
        if w[:1] and w[0].lower() == ".include":
            if len(w) != 2:
                raise ModelError(f"{path}:{i}: .include with {len(w) - 1} arguments, expected one")
            rel = w[1].strip("\"'")
            if any(rel.startswith(k) for k in keep):
                f = base / rel
                if not f.exists():
                    raise ModelError(f"{path}:{i}: included file {f} does not exist")
                body.append(f".include {f}")
                kept += 1
            else:
                body.append(f"* left out (not under {', '.join(keep)}): {ln.strip()}")
        elif w[:1] and w[0].lower() in (".lib", ".endl"):
            raise ModelError(f"{path}:{i}: nested '{w[0]}' inside section {lib}")
        else:
            body.append(ln)
    if not kept:
        raise ModelError(f"{path}: section {lib} has no include under {', '.join(keep)}")
    return "\n".join(body) + "\n"


def trim_subckts(text: str, keep: set, path) -> str:
    """A model file with only the `.subckt` blocks named in keep (every line
    outside a block kept: its parameters); a block without `.ends` or a kept
    name the file lacks is an error naming the file."""
    out, inb, take, seen, start = [], False, False, set(), 0
    for i, ln in enumerate(text.splitlines(keepends=True), 1):
        w = ln.split()
        if w[:1] and w[0].lower() == ".subckt":
            if inb:
                raise ModelError(f"{path}:{i}: .subckt inside the block opened at line {start}")
            inb, start = True, i
            take = len(w) > 1 and w[1] in keep
            if take:
                seen.add(w[1])
        if not inb or take:
            out.append(ln)
        if w[:1] and w[0].lower() == ".ends":
            inb = False
    if inb:
        raise ModelError(f"{path}:{start}: .subckt without .ends")
    if keep - seen:
        raise ModelError(f"{path}: no .subckt {', '.join(sorted(keep - seen))}")
    return "".join(out)


def write_if_changed(out: Path, text: str) -> Path:
    """Write text to out unless it holds it already, atomically (a temporary
    file renamed over it): processes that share the file never read it
    half-written."""
    if not out.exists() or out.read_text() != text:
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_name(f".{out.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(text)
        tmp.replace(out)
    return out


@lru_cache(None)
def library(lib: str, full: bool = False) -> str:
    """The deck line that loads corner library `lib`: the subset file (written
    here if its content changed; once per process), or with full=True the kit's
    whole section."""
    kit = pdk(bench()["models"])
    if full:
        return f".lib {kit} {lib}"
    if not kit.exists():
        raise ModelError(f"{kit}: model library not found (PDK_ROOT={os.environ.get('PDK_ROOT', '(unset)')})")
    m = bench()["model_subset"]
    text = subset_text(kit.read_text(), lib, kit, list(m["includes"]))
    # the fet model file, with the sub-circuits of the devices our benches use only
    fet = kit.parent / m["fet_file"]
    if f".include {fet}\n" not in text:
        raise ModelError(f"{kit}: section {lib} does not include {m['fet_file']}")
    trimmed = write_if_changed(ROOT / "build" / "models" / "models_fet_used.spice",
                       trim_subckts(fet.read_text(), set(m["fet_devices"]), fet))
    text = text.replace(f".include {fet}\n",
                        f"* {m['fet_file']} with the sub-circuits {', '.join(m['fet_devices'])} only\n"
                        f".include {trimmed}\n")
    return f".include {write_if_changed(ROOT / 'build' / 'models' / f'sky130_{lib}.spice', text)}"
