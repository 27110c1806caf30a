# ----------------------------------------------------------------------------
# test_cellfile.py    cell descriptions against schematic and characteriser
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys

import pytest

from elmwatch import cellfile, generators

from conftest import ROOT

INVERTER = "elmw_hv_inv_1"
NO_PAIR  = 'pairs  = []\nreason = "combinational: it stores no state, so no node has a redundant twin"'


def copied(tmp_path, name=INVERTER, old=None, new=None):
    """A cells folder holding one cell, with old replaced by new in its cell.toml."""
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / name, folder / name)
    path = folder / name / "cell.toml"
    if old is not None:
        text = path.read_text()
        assert old in text, f"{old!r} is not in {name}'s cell.toml"
        path.write_text(text.replace(old, new))
    return folder


# ---- committed descriptions ---------------------------------------------------

@pytest.mark.parametrize("name", list(generators.ALL))
def test_every_committed_description_holds(name):
    assert cellfile.read(name)["name"] == name


@pytest.mark.parametrize("pair", [['A', 'Y', 1.5], ['Y', 'edge', 1.0], ['VDD', 'VSS', 0.5]])
def test_a_stated_pair_of_schematic_nets_holds(pair, tmp_path):
    folder = copied(tmp_path, old=NO_PAIR, new=f'pairs  = [{pair!r}]'.replace("'", '"'))
    assert cellfile.read(INVERTER, folder)["spacing"]["pairs"] == [pair]


@pytest.mark.parametrize("name, function", [("elmw_hv_tie_1", "LO = 0, HI = 1"), ("elmw_hv_buf_1", "X = !(!A)")])
def test_an_equal_function_in_another_form_holds(name, function, tmp_path):
    text = (ROOT / "cells" / name / "cell.toml").read_text()
    old = next(line for line in text.splitlines() if line.startswith("function"))
    folder = copied(tmp_path, name, old, f'function = "{function}"')
    assert cellfile.read(name, folder)["function"] == function


# ---- descriptions that must fail ------------------------------------------------

@pytest.mark.parametrize("old, new, words", [
    ('function = "Y = !A"', 'function = "Y = A"',            "differs from Y = !A"),
    ('function = "Y = !A"', 'function = "Z = !A"',           "names the outputs"),
    ('function = "Y = !A"', 'function = "Y = !B"',           "no input"),
    ('function = "Y = !A"', 'function = "Y is not A"',       "OUTPUT = EXPRESSION"),
    ('function = "Y = !A"', 'function = "none"',             "OUTPUT = EXPRESSION"),
    ('function = "Y = !A"', '',                              "function is missing"),
    (NO_PAIR,               'pairs  = [["nonsense"]]\nreason = ""', "is not [net, net"),
    (NO_PAIR,               'pairs  = [["A", "nonsense", 1.0]]',    "nonsense, which the schematic lacks"),
    (NO_PAIR,               'pairs  = [["edge", "A", 1.0]]',        "edge, which the schematic lacks"),
    (NO_PAIR,               'pairs  = [["A", "A", 1.0]]',           "with itself"),
    (NO_PAIR,               'pairs  = [["A", "Y", 0]]',             "above 0 um"),
    (NO_PAIR,               'pairs  = [["A", "Y", true]]',          "is not [net, net"),
    (NO_PAIR,               'pairs  = []\nreason = "no state here"', "fewer than 4 words"),
    (NO_PAIR,               'pairs  = "none"',                      "not a list"),
    ('name     = "elmw_hv_inv_1"', 'name     = "elmw_hv_inv_2"',  "not the folder's"),
    ("sites    = 3",        "sites    = 0",                  "no whole number"),
    ('name      = "A"',     'name      = "B"',               "schematic's ports"),
    ('direction = "input"', 'direction = "in"',              "direction 'in'"),
    ("sites    = 3",        "sites    = [3",                 "cell.toml"),
])
def test_a_wrong_description_fails(old, new, words, tmp_path):
    folder = copied(tmp_path, old=old, new=new)
    with pytest.raises(cellfile.CellFileError, match=words.replace("[", r"\[").replace("(", r"\(")):
        cellfile.read(INVERTER, folder)


def test_a_missing_description_or_schematic_fails(tmp_path):
    folder = copied(tmp_path)
    (folder / INVERTER / f"{INVERTER}.spice").unlink()
    with pytest.raises(cellfile.CellFileError, match="missing"):
        cellfile.read(INVERTER, folder)
    (folder / "elmw_hv_none_1").mkdir()
    with pytest.raises(cellfile.CellFileError, match="elmw_hv_none_1/cell.toml"):
        cellfile.read("elmw_hv_none_1", folder)


@pytest.mark.parametrize("name", ["elmw_hv_none_1", "", ".", f"../cells/{INVERTER}", f"{INVERTER}/"])
def test_a_cell_without_a_folder_of_its_own_is_unknown(name, tmp_path):
    folder = copied(tmp_path)
    with pytest.raises(cellfile.CellFileError, match=f"no cell {re.escape(repr(name))} in .*, which holds {INVERTER}$"):
        cellfile.read(name, folder)


def test_a_missing_cells_folder_fails(tmp_path):
    with pytest.raises(cellfile.CellFileError, match="none is missing"):
        cellfile.read(INVERTER, tmp_path / "none")


def test_an_area_only_cell_needs_no_function(tmp_path):
    folder = copied(tmp_path, "elmw_hv_fill_1", 'function = "none"', 'function = "X = 1"')
    with pytest.raises(cellfile.CellFileError, match="needs 'none'"):
        cellfile.read("elmw_hv_fill_1", folder)


FLOP     = "elmw_hv_settoff_1"
FLOP_ALL = 'function = "Q = !(IQ ^ IT), Error_SET = IE, Error_SEU_bar = IT"'


def test_a_flop_function_in_another_form_holds(tmp_path):
    other = 'function = "Error_SEU_bar = !!IT, Q = (IQ & IT) | (!IQ & !IT), Error_SET = IE"'
    folder = copied(tmp_path, FLOP, FLOP_ALL, other)
    assert cellfile.read(FLOP, folder)["function"] == other.split('"')[1]


@pytest.mark.parametrize("new, words", [
    ('function = "Q = IQ, Error_SET = IE, Error_SEU_bar = IT"',        "differs from Q = !(IQ ^ IT)"),
    ('function = "Q = IQ ^ IT, Error_SET = IE, Error_SEU_bar = IT"',   "differs from Q = !(IQ ^ IT)"),
    ('function = "Q = !(IQ ^ IT), Error_SET = IE, Error_SEU_bar = !IT"', "differs from Error_SEU_bar = IT"),
    ('function = "Q = !(D ^ IT), Error_SET = IE, Error_SEU_bar = IT"', "differs from Q = !(IQ ^ IT)"),
    ('function = "Q = !(IQ ^ IT), Error_SET = IE"',                     "names the outputs"),
    ('function = "Q = !(IQ ^ IT), Error_SET = IE, Error_SEU_bar = IX"', "no input"),
])
def test_a_wrong_flop_function_fails(new, words, tmp_path):
    folder = copied(tmp_path, FLOP, FLOP_ALL, new)
    with pytest.raises(cellfile.CellFileError, match=re.escape(words)):
        cellfile.read(FLOP, folder)


# ---- command line ---------------------------------------------------------------

def command(*words):
    return subprocess.run([sys.executable, "-m", "elmwatch.cellfile", *words], cwd=ROOT, capture_output=True, text=True)


def test_the_command_refuses_a_wrong_description_in_one_line(tmp_path):
    folder = copied(tmp_path, old='function = "Y = !A"', new='function = "Y = A"')
    shutil.copytree(ROOT / "elmwatch", tmp_path / "elmwatch")
    shutil.rmtree(tmp_path / "elmwatch" / "__pycache__", ignore_errors=True)
    done = subprocess.run([sys.executable, "-m", "elmwatch.cellfile", INVERTER], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 1 and folder.is_dir()
    assert len(done.stderr.strip().splitlines()) == 1 and "differs from Y = !A" in done.stderr, done.stderr


def test_the_command_passes_the_committed_descriptions():
    done = command()
    assert done.returncode == 0, done.stderr
    folders = [path for path in (ROOT / "cells").iterdir() if path.is_dir()]
    assert done.stdout == f"cellfile: {len(folders)} cell descriptions hold\n"


@pytest.mark.parametrize("words", [["nocell"], [INVERTER, "nocell"], ["nocell", INVERTER], [""], [f"../cells/{INVERTER}"]])
def test_the_command_refuses_an_unknown_cell_in_one_line(words):
    done = command(*words)
    assert done.returncode == 1 and done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("cellfile: no cell ") and INVERTER in lines[0], done.stderr


@pytest.mark.parametrize("word", ["--help", "-h"])
def test_the_command_prints_its_usage_for_help(word):
    done = command(word)
    assert done.returncode == 0 and done.stderr == ""
    assert done.stdout.startswith("usage: elmwatch.cellfile [-h] [CELL ...]"), done.stdout
    assert "cell descriptions hold" not in done.stdout


def test_the_command_refuses_an_unknown_option():
    done = command("--all")
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.strip().splitlines()[-1] == "elmwatch.cellfile: error: unrecognized arguments: --all", done.stderr
