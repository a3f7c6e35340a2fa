"""The build backend of pyproject.toml (PEP 517 / PEP 660), standard library only.

Why not setuptools: the setuptools of Python 3.11 (65.5) builds a wheel only
with the `wheel` package, which this interpreter does not have and the project
does not use; an offline `pip install .` then fails ("invalid command
'bdist_wheel'").  This backend needs nothing but Python >= 3.11 (tomllib), so
`python3 -m pip install .` works with no registry, and it writes nothing into
the source tree (no build/, no *.egg-info).

What goes into the wheel is read from pyproject.toml:
  [project]             name, version, summary, dependencies, scripts, readme
  [tool.fustr-build]    package: the folder and every folder under it holding
                        a .py file (fustr/ itself is a namespace package: no
                        __init__.py), their *.py and package-data patterns;
                        data: installed folder -> glob of repository files, so
                        templates/*.yaml and rules/*.yaml of the checkout land
                        in fustr/templates and fustr/rules (one copy of each
                        file in the repository).
"""
from __future__ import annotations

import base64
import hashlib
import io
import os
import re
import tarfile
import tomllib
import zipfile
from pathlib import Path

SRC = Path(__file__).resolve().parent
EPOCH = (1980, 1, 1, 0, 0, 0)        # fixed zip time stamps: the same tree gives the same wheel


class BuildError(Exception):
    pass


def _config():
    d = tomllib.loads((SRC / "pyproject.toml").read_text())
    p, b = d["project"], d["tool"]["fustr-build"]
    name = re.sub(r"[-_.]+", "_", p["name"]).lower()
    return d, p, b, name, p["version"]


def _files():
    """[(path in the wheel, file in the tree)], sorted; fails on an empty data glob."""
    _, _, b, _, _ = _config()
    pkg = SRC / b["package"]
    out = {}
    for d in sorted({f.parent for f in pkg.rglob("*.py")}):
        if "__pycache__" in d.relative_to(SRC).parts:
            continue
        for pat in ["*.py", *b.get("package-data", [])]:
            for f in d.glob(pat):
                if f.is_file():
                    out[f.relative_to(SRC).as_posix()] = f
    for dest, pat in b.get("data", {}).items():
        fs = sorted(f for f in SRC.glob(pat) if f.is_file())
        if not fs:
            raise BuildError(f"pyproject.toml [tool.fustr-build.data]: '{pat}' matches no file")
        for f in fs:
            out[f"{dest}/{f.name}"] = f
    return sorted(out.items())


def _metadata():
    _, p, _, _, version = _config()
    L = ["Metadata-Version: 2.1", f"Name: {p['name']}", f"Version: {version}"]
    if "description" in p:
        L.append(f"Summary: {p['description']}")
    if "requires-python" in p:
        L.append(f"Requires-Python: {p['requires-python']}")
    L += [f"Requires-Dist: {r}" for r in p.get("dependencies", [])]
    body = ""
    if "readme" in p:
        L.append("Description-Content-Type: text/markdown")
        body = (SRC / p["readme"]).read_text()
    return "\n".join(L) + "\n\n" + body


def _dist_info_files():
    _, p, _, name, version = _config()
    di = f"{name}-{version}.dist-info"
    files = {f"{di}/METADATA": _metadata(),
             f"{di}/WHEEL": "Wheel-Version: 1.0\nGenerator: fustr_build\nRoot-Is-Purelib: true\n"
                            "Tag: py3-none-any\n"}
    scripts = p.get("scripts", {})
    if scripts:
        files[f"{di}/entry_points.txt"] = "[console_scripts]\n" + "".join(
            f"{k} = {v}\n" for k, v in scripts.items()) + "\n"
    return di, files


def _hash(data: bytes) -> str:
    return "sha256=" + base64.urlsafe_b64encode(hashlib.sha256(data).digest()).rstrip(b"=").decode()


def _wheel(wheel_directory, members: dict, di: str) -> str:
    _, _, _, name, version = _config()
    fn = f"{name}-{version}-py3-none-any.whl"
    record = []
    with zipfile.ZipFile(Path(wheel_directory) / fn, "w", zipfile.ZIP_DEFLATED) as z:
        for arc, data in members.items():
            zi = zipfile.ZipInfo(arc, EPOCH)
            zi.external_attr = 0o644 << 16
            zi.compress_type = zipfile.ZIP_DEFLATED
            z.writestr(zi, data)
            record.append(f"{arc},{_hash(data)},{len(data)}")
        record.append(f"{di}/RECORD,,")
        zi = zipfile.ZipInfo(f"{di}/RECORD", EPOCH)
        zi.external_attr = 0o644 << 16
        z.writestr(zi, "\n".join(record) + "\n")
    return fn


def _write_metadata(metadata_directory):
    di, files = _dist_info_files()
    for arc, text in files.items():
        f = Path(metadata_directory) / arc
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(text)
    return di


# ---- PEP 517 hooks
def get_requires_for_build_wheel(config_settings=None):
    return []


def get_requires_for_build_sdist(config_settings=None):
    return []


def prepare_metadata_for_build_wheel(metadata_directory, config_settings=None):
    return _write_metadata(metadata_directory)


def build_wheel(wheel_directory, config_settings=None, metadata_directory=None):
    di, meta = _dist_info_files()
    members = {arc: f.read_bytes() for arc, f in _files()}
    members.update({arc: t.encode() for arc, t in meta.items()})
    return _wheel(wheel_directory, members, di)


def build_sdist(sdist_directory, config_settings=None):
    _, p, _, name, version = _config()
    base = f"{name}-{version}"
    fn = f"{base}.tar.gz"
    tree = ["pyproject.toml", Path(__file__).name] + ([p["readme"]] if "readme" in p else [])
    paths = [SRC / t for t in tree] + [f for _, f in _files()]
    with tarfile.open(Path(sdist_directory) / fn, "w:gz", format=tarfile.PAX_FORMAT) as t:
        def add(arc, data):
            ti = tarfile.TarInfo(f"{base}/{arc}")
            ti.size, ti.mode, ti.mtime = len(data), 0o644, 315532800
            t.addfile(ti, io.BytesIO(data))
        add("PKG-INFO", _metadata().encode())
        for f in sorted(set(paths)):
            add(f.relative_to(SRC).as_posix(), f.read_bytes())
    return fn


# ---- PEP 660 (pip install -e .): the tree itself on sys.path, data read from the checkout
def get_requires_for_build_editable(config_settings=None):
    return []


def prepare_metadata_for_build_editable(metadata_directory, config_settings=None):
    return _write_metadata(metadata_directory)


def build_editable(wheel_directory, config_settings=None, metadata_directory=None):
    _, _, _, name, _ = _config()
    di, meta = _dist_info_files()
    members = {f"__editable__.{name}.pth": (os.fspath(SRC) + "\n").encode()}
    members.update({arc: t.encode() for arc, t in meta.items()})
    return _wheel(wheel_directory, members, di)
