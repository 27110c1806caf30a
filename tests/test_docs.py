# ----------------------------------------------------------------------------
# test_docs.py    every reStructuredText file renders without a warning
# ----------------------------------------------------------------------------

import io
import os
import re
from pathlib import Path

import docutils.core
import docutils.nodes
import pytest

from conftest import CASES, ROOT

SETTINGS  = {"report_level": 2, "halt_level": 5, "_disable_config": True}
REPORTED  = re.compile(r"^.*\((?:WARNING|ERROR|SEVERE)/\d\) .*$", re.M)
ADORNMENT = re.compile(r"([!-/:-@\[-`{-~])\1{2,}")
LEFT_OUT  = (ROOT / "build", CASES)
REQUIRED  = ["doc/design_review.rst", "doc/library.rst", "doc/reports/first-cells.rst",
             "doc/reports/settoff-against-kit.rst"]


def documents():
    """Every .rst of the repository, by path from its root; build/, hidden folders and the cases aside."""
    found = []
    for folder, subfolders, files in os.walk(ROOT):
        subfolders[:] = [name for name in subfolders if not name.startswith(".") and Path(folder, name) not in LEFT_OUT]
        found += [Path(folder, name).relative_to(ROOT).as_posix() for name in files if name.endswith(".rst")]
    return sorted(found)


def swallowed_titles(tree, name):
    """Titles that a paragraph took in as its own lines, for want of a blank line before them."""
    found = []
    for paragraph in tree.findall(docutils.nodes.paragraph):
        lines = [line.rstrip() for line in paragraph.rawsource.splitlines()]
        for offset, (title, line) in enumerate(zip(lines, lines[1:]), start=1):
            if ADORNMENT.fullmatch(line) and title.strip() and not ADORNMENT.fullmatch(title.strip()):
                where = "?" if paragraph.line is None else paragraph.line + offset - 1
                found.append(f"{name}:{where}: title {title.strip()!r} runs on from the paragraph above it, "
                             "which needs a blank line between them")
    return found


def problems(path, name):
    """Each warning or error that docutils reports on the file, then each title that a paragraph swallowed."""
    stream = io.StringIO()
    tree = docutils.core.publish_doctree(path.read_text(encoding="utf-8"), source_path=name,
                                         settings_overrides={**SETTINGS, "warning_stream": stream})
    reported = stream.getvalue().strip()
    found = REPORTED.findall(reported)
    if reported and not found:
        found = [reported]
    return found + swallowed_titles(tree, name)


# ---- the repository's documents ---------------------------------------------------

def test_the_documents_are_found():
    found = documents()
    assert [name for name in REQUIRED if name not in found] == [], found
    assert not [name for name in found if name.startswith(("build/", "tests/cases/"))]


@pytest.mark.parametrize("name", documents())
def test_a_document_renders_without_a_warning(name):
    found = problems(ROOT / name, name)
    assert found == [], "\n".join(found)


# ---- garbled cases ----------------------------------------------------------------

def test_a_title_without_a_blank_line_before_it_is_found():
    found = problems(CASES / "heading_without_blank_line.rst", "heading_without_blank_line.rst")
    assert len(found) == 1, found
    assert found[0].startswith("heading_without_blank_line.rst:17: title '3.2 Device sizes' runs on"), found


def test_the_same_title_after_a_blank_line_renders_clean(tmp_path):
    text = (CASES / "heading_without_blank_line.rst").read_text()
    assert text.count("rails, so rows need no tap columns.\n3.2") == 1
    path = tmp_path / "mended.rst"
    path.write_text(text.replace("columns.\n3.2", "columns.\n\n3.2"))
    assert problems(path, "mended.rst") == []


def test_a_short_title_underline_is_a_warning():
    found = problems(CASES / "short_underline.rst", "short_underline.rst")
    assert found == ["short_underline.rst:13: (WARNING/2) Title underline too short."]


def test_a_list_table_row_with_a_cell_missing_is_an_error():
    found = problems(CASES / "short_table_row.rst", "short_table_row.rst")
    assert len(found) == 1 and "(ERROR/3)" in found[0] and "list-table" in found[0], found
    assert "(2 vs 3)" in found[0], found
