"""The planted patches (tests/planted/README.md): every patch loads (its first
line says it is a deliberate test bug, its `find` is in its file exactly
once, its replacing text says what it is), is listed in the README and is
applied by a test; the loader refuses each kind of bad patch.  Fast: no
tool runs, no copy of the checkout."""
import re
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
PATCHES = sorted(HERE.glob("*.yaml"))


def test_there_are_patches():
    assert len(PATCHES) >= 7, [p.name for p in PATCHES]


@pytest.mark.parametrize("path", PATCHES, ids=lambda p: p.stem)
def test_every_patch_loads_and_applies(planted, path):
    d = planted.load_patch(path)
    assert (ROOT / d["file"]).read_text().count(d["find"]) == 1


def test_readme_lists_every_patch_and_no_other():
    rows = set(re.findall(r"^\| `([\w.-]+\.yaml)` \|", (HERE / "README.md").read_text(), re.M))
    assert rows == {p.name for p in PATCHES}


@pytest.mark.parametrize("path", PATCHES, ids=lambda p: p.stem)
def test_every_patch_is_applied_by_a_test(path):
    users = [t for t in (ROOT / "tests").glob("test_*.py") if f'"{path.stem}"' in t.read_text()]
    assert users, f"{path.name}: no test applies it"


GOOD = ('# DELIBERATE TEST BUG: x\nfile: f.py\nfind: "a = 1"\n'
        'replace: "a = 2   # deliberate test bug"\n')


@pytest.mark.parametrize("text, why", [
    (GOOD.replace("# DELIBERATE TEST BUG: x\n", "# x\n"), "the first line must start with"),
    (GOOD.replace("# DELIBERATE TEST BUG: x\n", "\n# DELIBERATE TEST BUG: x\n"), "the first line must start with"),
    (GOOD.replace('find: "a = 1"', 'find: "a = 3"'), "occurs 0 times"),
    (GOOD.replace('find: "a = 1"', 'find: "b"'), "occurs 2 times"),
    (GOOD.replace("   # deliberate test bug", ""), "must say 'deliberate test bug'"),
    (GOOD.replace("file: f.py\n", ""), "needs 'file', 'find' and 'replace'"),
    (GOOD.replace("file: f.py", "file: g.py"), "g.py not found"),
    (GOOD + "find: [\n", ""),                                      # garbled YAML
])
def test_loader_refuses_a_bad_patch(tmp_path, planted, text, why):
    from conftest import PatchError
    (tmp_path / "f.py").write_text("a = 1\nb\nb\n")
    p = tmp_path / "bad.yaml"
    p.write_text(text)
    with pytest.raises(PatchError) as e:
        planted.load_patch(p, tmp_path)
    assert str(e.value).startswith(str(p)) and why in str(e.value), str(e.value)


def test_loader_takes_a_good_patch(tmp_path, planted):
    (tmp_path / "f.py").write_text("a = 1\nb\nb\n")
    p = tmp_path / "good.yaml"
    p.write_text(GOOD)
    assert planted.load_patch(p, tmp_path)["replace"].startswith("a = 2")
