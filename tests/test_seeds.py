"""Papers by title (issue 28 item 6): fustr.char.report.seed finds a paper's
text in ../shared/seeds by its title line ('# <title>', titles in
fustr/char/papers.yaml), never by its file name; a title no file has, or
several have, and a Table 1 that cannot be parsed are errors (SeedError
naming the folder or file and line), never a silent '—' in the report.
Every case that changes a seed works on a copy in pytest's tmp folder: of
../shared/seeds (read only), or of a made-up seed folder (`fake`: a paper
with the cited title, a masthead heading before it and a Table 1 of made-up
numbers in the paper's layout) for the cases the mutation list
(tests/mutations/minmax_char.yaml) runs in a scratch copy of the checkout,
where ../shared is not beside it.  Fast: no tool runs."""
import shutil
from pathlib import Path

import pytest

from fustr.char import report
from fustr.char.report import SeedError, paper_cell, paper_table1, seed

P = report.papers()
TITLE = P["table1"]["title"]
CAPTION = P["table1"]["caption"]


@pytest.fixture(scope="module")
def real():
    assert report.SEEDS.is_dir(), f"{report.SEEDS}: the papers' folder is missing (../shared/seeds beside the checkout)"
    return report.SEEDS


@pytest.fixture
def seeds(real, tmp_path):
    """A copy of the seeds folder (never ../shared itself)."""
    d = tmp_path / "seeds"
    shutil.copytree(real, d)
    return d


COLS = ["CDC [4]", "Other [5]", "Proposed domino"]
FAKE_ROWS = {8: {"PD": [1.00, 0.91, 0.81], "UNG": [1.00, 1.12, 1.41]},
             16: {"PD": [1.00, 0.92, 0.72], "UNG": [1.00, 1.13, 1.52]}}


def fake_text(title=TITLE):
    """A made-up paper in the seeds' layout: a masthead heading, the title
    line, a section, Table 1 (tab-separated: fan-in, metric, one number per
    column; the header's second cell a group name) and a figure after it."""
    L = ["", "# A JOURNAL", "", "Volume 1", "", f"# {title}", "", "## 4 Results", "",
         "Some text about Table 1.", "", f"{CAPTION} Made-up values", "",
         "\t".join(["Fan-in", "Existing domino"] + COLS)]
    for fan, mets in FAKE_ROWS.items():
        for k, (met, vals) in enumerate(mets.items()):
            L.append("\t".join([f"{fan}-bit (60pS)" if k == 0 else "", f"Normalized {met}"] + [f"{v:.2f}" for v in vals]))
    L += ["", "", "**Fig. 5** A figure", ""]
    return "\n".join(L) + "\n"


@pytest.fixture
def fake(tmp_path):
    """A made-up seeds folder: the paper (`fake_text`) and another paper."""
    d = tmp_path / "fake"
    d.mkdir()
    (d / "a-paper.txt").write_text(fake_text())
    (d / "other.txt").write_text("# Another paper\n\nText.\n")
    return d


def _edit(path, old, new, count=1):
    t = path.read_text()
    assert t.count(old) >= 1, f"{old!r} not in {path.name}"
    path.write_text(t.replace(old, new, count))


# ---- found by title: the papers of ../shared/seeds ------------------------------------------------

def test_each_indexed_title_is_found(real):
    """Every title of INDEX.md is found, also the one whose first heading is
    the journal's masthead ('# IJRASET') and its title a later heading."""
    index = (real / "INDEX.md").read_text().splitlines()
    rows = [ln.split("|") for ln in index if ln.startswith("| ") and ln.split("|")[1].strip().endswith(".txt")]
    assert len(rows) >= 2
    for r in rows:
        assert seed(r[2].strip(), real).name == r[1].strip()


def test_the_cited_titles_are_found(real):
    for key, c in P["cite"].items():
        assert seed(c["title"], real).exists(), key
    assert seed(TITLE, real).exists()


def test_a_renamed_seed_is_still_found(seeds):
    f = seed(TITLE, seeds)
    moved = seeds / "000_renamed.txt"
    f.rename(moved)
    assert seed(TITLE, seeds) == moved
    assert paper_table1(seeds) == paper_table1(report.SEEDS)


def test_a_seed_whose_title_is_gone_is_an_error(seeds):
    f = seed(TITLE, seeds)
    _edit(f, f"# {TITLE}\n", f"# {TITLE} (draft)\n")
    with pytest.raises(SeedError) as e:
        seed(TITLE, seeds)
    assert str(e.value).startswith(f"{seeds}: no paper titled \"{TITLE}\""), str(e.value)
    with pytest.raises(SeedError):
        paper_table1(seeds)


def test_table1_of_the_paper():
    t = paper_table1()
    assert sorted(t) == [8, 16, 32, 64]
    assert t[8]["PD"]["Proposed domino"] == 0.82 and t[8]["UNG"]["Proposed domino"] == 1.43
    assert t[64]["UNG"]["Proposed domino"] == 1.56 and t[64]["PD"]["Proposed domino"] == 0.63
    assert all(t[f][m]["CDC [4]"] == 1.00 for f in t for m in ("PD", "UNG"))


def test_the_report_column_of_each_kind_of_cell():
    t = paper_table1()
    assert paper_cell(t, "dom_or8_1") == "1.00 / 1.00"
    assert paper_cell(t, "domkb_or8_1") == "1.43 / 0.82"
    assert paper_cell(t, "dom_or16_1") == "1.00 / 1.00"
    assert paper_cell(t, "dom_or4_1") == "no 4-bit row"
    assert paper_cell(t, "domkc_or8_1") == "no counterpart"


def test_a_garbled_value_in_the_real_table_is_an_error(seeds):
    f = seed(TITLE, seeds)
    n, line = _table_line(f, "16-bit")
    _edit(f, line + "\n", line.replace("\t0.88\t", "\t0.8B\t") + "\n")
    with pytest.raises(SeedError) as e:
        paper_table1(seeds)
    assert str(e.value).startswith(f"{f}:{n}: Table 1 of \"{TITLE}\": a value that is not a number")


# ---- found by title: a made-up seeds folder (`fake`) -------------------------------------------

def test_fake_paper_is_found_after_its_masthead(fake):
    assert seed(TITLE, fake) == fake / "a-paper.txt"
    assert report.title_lines(fake / "a-paper.txt") == ["A JOURNAL", TITLE]


def test_fake_renamed_is_still_found(fake):
    (fake / "a-paper.txt").rename(fake / "000_x.txt")
    assert seed(TITLE, fake) == fake / "000_x.txt"


def test_fake_title_gone_is_an_error(fake):
    (fake / "a-paper.txt").write_text(fake_text(TITLE + " (draft)"))
    with pytest.raises(SeedError) as e:
        seed(TITLE, fake)
    assert str(e.value) == f"{fake}: no paper titled \"{TITLE}\" (no .txt file there has the line '# {TITLE}')"
    with pytest.raises(SeedError, match="no paper titled"):
        paper_table1(fake)


def test_the_title_in_the_body_only_is_not_a_title_line(fake):
    f = fake / "a-paper.txt"
    _edit(f, f"# {TITLE}\n", f"{TITLE}\n")          # the words stay, the heading is gone
    with pytest.raises(SeedError, match="no paper titled"):
        seed(TITLE, fake)


def test_two_seeds_with_the_title_are_an_error(fake):
    shutil.copy(fake / "a-paper.txt", fake / "copy.txt")
    with pytest.raises(SeedError) as e:
        seed(TITLE, fake)
    assert str(e.value) == f"{fake}: 2 papers titled \"{TITLE}\": a-paper.txt, copy.txt"


def test_a_missing_folder_is_an_error(tmp_path):
    with pytest.raises(SeedError) as e:
        seed(TITLE, tmp_path / "nowhere")
    assert str(e.value).startswith(f"{tmp_path / 'nowhere'}: no such folder") and TITLE in str(e.value)


def test_an_empty_folder_is_an_error(tmp_path):
    with pytest.raises(SeedError, match="no paper titled"):
        seed(TITLE, tmp_path)


def test_spaces_inside_the_title_line_do_not_matter(fake):
    f = fake / "a-paper.txt"
    _edit(f, f"# {TITLE}\n", "#  " + TITLE.replace(" ", "  ") + " \n")
    assert seed(TITLE, fake) == f


# ---- Table 1 of the made-up paper: parsed, or an error naming file and line ----------------------

def test_fake_table1(fake):
    t = paper_table1(fake)
    assert t == {fan: {met: dict(zip(COLS, vals)) for met, vals in mets.items()} for fan, mets in FAKE_ROWS.items()}
    assert paper_cell(t, "domkb_or8_1") == "1.41 / 0.81" and paper_cell(t, "dom_or16_1") == "1.00 / 1.00"
    assert paper_cell(t, "dom_or32_1") == "no 32-bit row" and paper_cell(t, "domkc_or8_1") == "no counterpart"


def _table_line(f, start):
    """(line number 1-based, text) of the first line of Table 1's block starting with `start`."""
    lines = f.read_text().splitlines()
    k0 = next(k for k, ln in enumerate(lines) if ln.startswith(CAPTION))
    k = next(k for k in range(k0, len(lines)) if lines[k].startswith(start))
    return k + 1, lines[k]


GARBLES = {
    # name: (line of the table to change (its start), how, message)
    "value_not_a_number": ("16-bit", lambda ln: ln.replace("\t0.92\t", "\t0.9B\t"), "not a number"),
    "value_missing": ("16-bit", lambda ln: ln.rsplit("\t", 1)[0], "2 values for 3 columns"),
    "value_extra": ("8-bit", lambda ln: ln + "\t0.50", "4 values for 3 columns"),
    "fanin_garbled": ("16-bit", lambda ln: ln.replace("16-bit", "16 bits"), "is not a fan-in"),
    "fanin_before_rows": ("8-bit", lambda ln: "\t" + ln.split("\t", 1)[1], "a row before any fan-in"),
    "metric_garbled": ("8-bit", lambda ln: ln.replace("Normalized PD", "Normalised PD"), "is not 'Normalized"),
    "metric_unknown": ("16-bit", lambda ln: ln.replace("Normalized PD", "Normalized NI"), "is not 'Normalized"),
    "metric_repeated": ("\tNormalized UNG\t1.00\t1.13", lambda ln: ln.replace("UNG", "PD"), "given twice"),
    "column_gone": ("Fan-in", lambda ln: ln.replace("Proposed domino", "Proposed"), "no column 'Proposed domino'"),
    "header_gone": ("Fan-in", lambda ln: ln.replace("Fan-in", "Fan in"), "no header line"),
}


@pytest.mark.parametrize("name", GARBLES)
def test_a_garbled_table_is_an_error_naming_file_and_line(fake, name):
    start, how, why = GARBLES[name]
    f = fake / "a-paper.txt"
    n, line = _table_line(f, start)
    _edit(f, line + "\n", how(line) + "\n")
    with pytest.raises(SeedError) as e:
        paper_table1(fake)
    assert str(e.value).startswith(f"{f}:{n}: Table 1 of \"{TITLE}\": ") and why in str(e.value), str(e.value)


def test_a_fanin_without_its_ung_row_is_an_error(fake):
    f = fake / "a-paper.txt"
    n, line = _table_line(f, "\tNormalized UNG\t1.00\t1.13")      # the 16-bit UNG row
    _edit(f, line + "\n", "")
    with pytest.raises(SeedError, match=r"the 16-bit rows give \['PD'\], not \['PD', 'UNG'\]"):
        paper_table1(fake)


def test_no_caption_is_an_error(fake):
    f = fake / "a-paper.txt"
    _edit(f, CAPTION, "**Tab. 1**")
    with pytest.raises(SeedError) as e:
        paper_table1(fake)
    assert str(e.value) == f"{f}: Table 1 of \"{TITLE}\": 0 lines start with '{CAPTION}' (one expected)"


def test_two_captions_are_an_error(fake):
    f = fake / "a-paper.txt"
    f.write_text(f.read_text() + f"\n{CAPTION} again\n")
    with pytest.raises(SeedError, match="2 lines start with"):
        paper_table1(fake)


def test_no_rows_is_an_error(fake):
    f = fake / "a-paper.txt"
    lines = f.read_text().splitlines()
    n, _ = _table_line(f, "Fan-in")
    rows = 0
    while lines[n + rows].strip():
        rows += 1
    f.write_text("\n".join(lines[:n] + lines[n + rows:]) + "\n")
    with pytest.raises(SeedError, match="no rows after the header"):
        paper_table1(fake)
