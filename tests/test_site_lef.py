# ----------------------------------------------------------------------------
# test_site_lef.py    the site LEF writer against the template
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
import subprocess
from pathlib import Path

from elmwatch import site
from elmwatch.template import TEMPLATE

from conftest import ROOT


def parsed(text):
    body = re.search(r"^SITE (\S+)\n(.*?)^END \1$", text, re.M | re.S)
    assert body, "no SITE block"
    size = re.search(r"SIZE (\S+) BY (\S+) ;", body[2])
    return body[1], float(size[1]), float(size[2]), re.search(r"CLASS (\S+) ;", body[2])[1], re.search(r"SYMMETRY (\S+) ;", body[2])[1]


def test_site_lef_holds_the_template_numbers(tmp_path):
    path = site.write(tmp_path / "site.lef")
    name, width, height, kind, symmetry = parsed(path.read_text())
    assert (name, width, height) == (TEMPLATE.site_name, TEMPLATE.site_width, TEMPLATE.height)
    assert (kind, symmetry) == ("CORE", "Y")


def test_site_lef_follows_a_changed_template():
    other = dataclasses.replace(TEMPLATE, site_name="other_site", site_width=0.42, height=3.78)
    assert parsed(site.text(other))[:3] == ("other_site", 0.42, 3.78)


# ---- the committed LEF as a reader sees it -----------------------------------------

WARNINGS     = re.compile(r"ODB-0186|LEFPARS-\d+")
CELL_FOLDERS = [path for path in (ROOT / "cells").iterdir() if path.is_dir()]


def read_warnings(files, tmp_path):
    """Warnings of openroad reading the kit's technology LEF, then files in the given order."""
    tech = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    assert tech.is_file(), f"{tech} is missing"
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_lef {path}\n" for path in [tech, *files]))
    done = subprocess.run(["openroad", "-exit", "-no_splash", str(script)], capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    read = re.findall(r"ODB-0227\] LEF file: ([^\s,]+)", log)
    assert read[1:] == [str(path) for path in files], log[-2000:]
    return [line for line in log.splitlines() if WARNINGS.search(line)]


def test_committed_lef_reads_in_name_order_without_warnings(tmp_path):
    files = sorted((ROOT / "lef").glob("*.lef"))
    assert files[0].name == site.FILE_NAME and len(files) == len(CELL_FOLDERS) + 1
    assert read_warnings(files, tmp_path) == []


def test_site_file_sorts_first_in_c_and_locale_order():
    names = [path.name for path in (ROOT / "lef").glob("*.lef")]
    assert sorted(names)[0] == site.FILE_NAME
    # glibc's locales pass over punctuation at the first level of collation
    assert sorted(names, key=lambda name: re.sub(r"[^a-z0-9]", "", name.lower()))[0] == site.FILE_NAME


def test_a_site_read_after_its_cells_is_seen(tmp_path):
    files = sorted((ROOT / "lef").glob("*.lef"))
    found = read_warnings(files[1:] + files[:1], tmp_path)
    assert len(found) == len(CELL_FOLDERS) and all("ODB-0186" in line for line in found), found


def test_an_obsolete_statement_is_seen(tmp_path):
    text = (ROOT / "lef" / "elmw_hv_inv_1.lef").read_text()
    planted = tmp_path / "elmw_hv_inv_1.lef"
    planted.write_text(text.replace("VERSION 5.7 ;\n", "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n"))
    found = read_warnings([ROOT / "lef" / site.FILE_NAME, planted], tmp_path)
    assert len(found) == 1 and "LEFPARS-2008" in found[0], found


def test_no_committed_lef_holds_nowireextensionatpin():
    files = sorted((ROOT / "lef").glob("*.lef"))
    assert files
    assert [path.name for path in files if "NOWIREEXTENSIONATPIN" in path.read_text()] == []
