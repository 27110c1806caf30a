# ----------------------------------------------------------------------------
# test_corner_arcs.py    the same timing arcs at every corner
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from elmwatch.characterise import CharacteriseError, liberty

from conftest import CASES, ROOT
from test_block import RUN
from test_flop_views import group as written_flop

TYPICAL    = ROOT / "lib" / "elmw_hv_typ_3p30V_25C.lib"
SLOW       = ROOT / "lib" / "elmw_hv_slow_3p00V_125C.lib"
FIRST      = CASES / "corner_arcs_a.lib"
SECOND     = CASES / "corner_arcs_b.lib"
TWO_STATES = CASES / "corner_arcs_two_states.lib"


class ArcError(ValueError):
    pass


# ---- the arcs of a Liberty file ----------------------------------------------------

EDGES  = ("rising_edge", "falling_edge")
UNREAD = ("bus", "bundle", "ff_bank", "latch_bank", "statetable")
NAME   = re.compile(r"[A-Za-z_][\w\[\]]*")


def text(value):
    return liberty.text(value).strip('"') if value is not None else ""


def names(expression):
    return NAME.findall(expression)


def clocked(cell):
    """{stored state: (ff or latch, the pins that clock or enable it)}."""
    found = {}
    for kind, clock in (("ff", "clocked_on"), ("latch", "enable")):
        for group in cell.get_groups(kind):
            for name in group.args:
                found[str(name).strip('"')] = (kind, set(names(text(group[clock]))))
    return found


# OpenSTA gives a clock-edge arc the role of the first stored state of the output's function that
# the related pin clocks, taking the states in the order of their addresses in memory. A flop and
# a latch on that pin then give the arc either role, by corner and by run.
def refuse_two_roles(where, related, function, stored):
    kinds = {name: stored[name][0] for name in dict.fromkeys(names(function))
             if name in stored and related in stored[name][1]}
    if len(set(kinds.values())) > 1:
        raise ArcError(f"{where}: OpenSTA takes a flop's or a latch's arc by the order in memory of "
                       f"{', '.join(kinds)}, which {function!r} names")


def cell_arcs(cell):
    """{(related pin, pin, timing_type, timing_sense, when)} of one cell group."""
    name = cell.args[0]
    if unread := [kind for kind in UNREAD if cell.get_groups(kind)]:
        raise ArcError(f"{name} holds a {unread[0]} group, which this reading does not follow")
    stored = clocked(cell)
    arcs = set()
    for group in cell.get_groups("pin"):
        function = text(group["function"])
        for pin in (str(arg).strip('"') for arg in group.args):
            for timing in group.get_groups("timing"):
                kind = text(timing["timing_type"]) or "combinational"
                related = text(timing["related_pin"]).split()
                if not related:
                    raise ArcError(f"{name} pin {pin} has a {kind} arc with no related_pin")
                for source in related:
                    if kind in EDGES:
                        refuse_two_roles(f"{name} {source} -> {pin}", source, function, stored)
                    arcs.add((source, pin, kind, text(timing["timing_sense"]), text(timing["when"])))
    return arcs


def parsed(path):
    try:
        return liberty.read(path)
    except CharacteriseError as error:
        raise ArcError(str(error)) from error


def read(path):
    """(library name, {cell: arcs}) of a Liberty file."""
    library = parsed(path)
    cells = library.get_groups("cell")
    if not cells:
        raise ArcError(f"{path} holds no cell")
    return str(library.args[0]).strip('"'), {cell.args[0]: cell_arcs(cell) for cell in cells}


def shown(cell, arc):
    source, pin, kind, sense, when = arc
    return f"{cell} {source} -> {pin} {kind} {sense or 'with no sense'}{f' when {when}' if when else ''}"


def differences(first, second, labels=("first", "second")):
    """Cells and arcs that only one of two corners holds, each as a line naming its corner."""
    found = []
    for cells, others, label in ((first, second, labels[0]), (second, first, labels[1])):
        found += [f"{cell} is only in {label}" for cell in cells if cell not in others]
        for cell in cells.keys() & others.keys():
            found += [f"{shown(cell, arc)} is only in {label}" for arc in sorted(cells[cell] - others[cell])]
    return sorted(found)


# ---- OpenSTA itself ----------------------------------------------------------------

# OpenSTA meets a function's stored states in the order of their addresses, so each read runs
# after Tcl has taken and kept heaps of several sizes.
HEAPS = (0, 10000, 30000, 60000)

SCRIPT = """\
set heap {{}}
for {{set k 0}} {{$k < {heap}}} {{incr k}} {{ lappend heap [string repeat x [expr {{$k % 97 + 1}}]] }}
define_corners {corners}
{reads}
foreach library {{{libraries}}} {{
  foreach cell [get_lib_cells $library/*] {{
    puts "CELL $library [get_name $cell]"
    foreach set [lindex [get_timing_edges -of_objects $cell] 0] {{
      set edges {{}}
      foreach arc [$set timing_arcs] {{ lappend edges "[$arc from_edge_name]/[$arc to_edge_name]" }}
      puts "ARC $library [get_name $cell] [[$set from] name] [[$set to] name] [list [$set role]] [join [lsort $edges] ,]"
    }}
  }}
}}
"""


def opensta(paths, folder, heap=0):
    """({library: {cell: {(from, to, role, edges)}}}, [warnings]) as openroad reads the files as corners, in order."""
    libraries = [str(parsed(path).args[0]).strip('"') for path in paths]
    if len(set(libraries)) != len(libraries):
        raise ArcError(f"two of the files are the library {libraries[0]}")
    corners = [f"c{k}" for k in range(len(paths))]
    reads = "\n".join(f"read_liberty -corner {corner} {{{Path(path).resolve()}}}" for corner, path in zip(corners, paths))
    script = Path(folder) / f"arcs_{heap}.tcl"
    script.write_text(SCRIPT.format(heap=heap, corners=" ".join(corners), reads=reads, libraries=" ".join(libraries)))
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise ArcError("openroad is not on the PATH") from error
    said = run.stdout + run.stderr
    if run.returncode != 0:
        raise ArcError(f"openroad stopped with {run.returncode}: {said[-400:]}")
    found = {library: {} for library in libraries}
    for library, cell in re.findall(r"^CELL (\S+) (\S+)$", said, re.M):
        found[library][cell] = set()
    for library, cell, source, pin, role, edges in re.findall(r"^ARC (\S+) (\S+) (\S+) (\S+) \{?([^{}\n]+?)\}? (\S*)$", said, re.M):
        found[library][cell].add((source, pin, role, edges))
    if not all(found.values()):
        raise ArcError(f"openroad listed no cell of {', '.join(name for name, cells in found.items() if not cells)}")
    return found, re.findall(r"^\[(?:WARNING|ERROR) [^\]]+\].*$", said, re.M)


# ---- the committed corners ----------------------------------------------------------

def test_the_committed_corners_form_the_same_arcs():
    assert differences(read(TYPICAL)[1], read(SLOW)[1], ("typ", "slow")) == []


@pytest.mark.parametrize("heap", HEAPS)
def test_opensta_forms_the_same_arcs_at_both_committed_corners(heap, tmp_path):
    found, warnings = opensta([TYPICAL, SLOW], tmp_path, heap)
    assert warnings == []
    typical, slow = found.values()
    assert typical == slow


def test_the_written_flop_reads_its_latch_through_one_pin():
    arcs = cell_arcs(written_flop())
    assert {arc[:3] for arc in arcs if arc[2] in EDGES} == {("CLK", "Q", "rising_edge"), ("CLK", "Error_SET", "falling_edge"),
                                                            ("CLK", "Error_SEU_bar", "rising_edge")}


@pytest.mark.parametrize("function, found", [("!(IQ ^ IT)", "!(IQ ^ TD)"), ("IT & !ITN", "TD & !ITN"), ("IQ", None)])
def test_the_writer_reads_the_latch_through_its_pin(function, found):
    if found is None:
        with pytest.raises(CharacteriseError, match="names no state IT"):
            liberty.through_pin(function, "IT", liberty.TD_PIN)
    else:
        assert liberty.through_pin(function, "IT", liberty.TD_PIN) == found


# ---- a pair that differs in one arc ---------------------------------------------------

SENSES = {FIRST: "negative_unate", SECOND: "positive_unate"}


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)], ids=["a_b", "b_a"])
def test_a_pair_that_differs_in_one_arc_is_refused_in_either_order(order):
    found = differences(read(order[0])[1], read(order[1])[1])
    assert found == sorted(f"case_nand2 B -> Y combinational {SENSES[path]} is only in {label}"
                           for path, label in zip(order, ("first", "second")))


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)], ids=["a_b", "b_a"])
def test_opensta_refuses_the_pair_in_either_order(order, tmp_path):
    found, warnings = opensta(list(order), tmp_path)
    assert warnings and all("STA-1111" in line and "case_nand2 B -> Y" in line for line in warnings), warnings
    first, second = found.values()
    assert first["case_nand2"] != second["case_nand2"] and first["case_dff"] == second["case_dff"]


def test_a_corner_is_not_refused_against_itself():
    assert differences(read(FIRST)[1], read(FIRST)[1]) == []


def test_a_cell_at_one_corner_only_is_refused_in_either_order(tmp_path):
    text = FIRST.read_text()
    start = text.index("  cell (case_dff)")
    fewer = tmp_path / "fewer.lib"
    fewer.write_text(text[:start] + "}\n")
    cells, some = read(FIRST)[1], read(fewer)[1]
    assert differences(cells, some) == ["case_dff is only in first"]
    assert differences(some, cells) == ["case_dff is only in second"]


# ---- a function that names two states on one clock ----------------------------------------

def test_a_flop_and_a_latch_on_one_clock_in_one_function_are_refused():
    with pytest.raises(ArcError, match=r"case_two_states CLK -> Q: OpenSTA takes .* order in memory of IQ, IT"):
        read(TWO_STATES)


def through_pin(folder):
    """The two-state case with Q reading the latch through an internal pin, as the flop's Liberty does."""
    text = TWO_STATES.read_text().replace('function : "!(IQ ^ IT)";', 'function : "!(IQ ^ TD)";')
    text = text.replace("    pin (CLK) {", '    pin (TD) {\n      direction : internal;\n      function : "IT";\n    }\n    pin (CLK) {', 1)
    path = Path(folder) / "through_pin.lib"
    path.write_text(text.replace("library (case_two_states)", "library (case_through_pin)"))
    return path


def test_the_latch_read_through_an_internal_pin_leaves_one_role(tmp_path):
    library, cells = read(through_pin(tmp_path))
    assert ("CLK", "Q", "rising_edge", "", "") in cells["case_two_states"]
    for heap in HEAPS:
        found, warnings = opensta([through_pin(tmp_path)], tmp_path, heap)
        assert warnings == []
        assert {role for source, pin, role, _ in found[library]["case_two_states"] if (source, pin) == ("CLK", "Q")} \
            == {"Reg Clk to Q"}


# ---- refused inputs ---------------------------------------------------------------------

@pytest.mark.parametrize("content, says", [
    (None,                                                                              "is missing"),
    ("library (garbled) { cell (x) { area : 1 ",                                       "does not parse"),
    ("library (empty) { }",                                                            "holds no cell"),
    ("library (banked) { cell (x) { bus (D) { direction : input; } } }",               "holds a bus group"),
    ('library (bare) { cell (x) { pin (Y) { direction : output; timing () { timing_type : combinational; } } } }',
                                                                                        "no related_pin"),
])
def test_a_file_this_reading_cannot_judge_fails(content, says, tmp_path):
    path = tmp_path / "probe.lib"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ArcError, match=says):
        read(path)


def test_two_corners_of_one_library_name_fail(tmp_path):
    with pytest.raises(ArcError, match="two of the files are the library case_corner_a"):
        opensta([FIRST, FIRST], tmp_path)


def test_a_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ArcError, match="not on the PATH"):
        opensta([FIRST], tmp_path)


@pytest.mark.parametrize("script, says", [
    ("echo '[ERROR STA-0000] stopped' >&2\nexit 1\n", "stopped with 1"),
    ("exit 0\n",                                       "listed no cell of case_corner_a"),
])
def test_an_openroad_that_stops_or_lists_nothing_fails(script, says, tmp_path, monkeypatch):
    stub = tmp_path / "openroad"
    stub.write_text("#!/bin/sh\n" + script)
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ArcError, match=says):
        opensta([FIRST], tmp_path)


# ---- the routed block -------------------------------------------------------------------

def corner_warnings(folder):
    """Each line of the flow's stage logs in folder that says a corner lacks an arc of another."""
    logs = sorted(Path(folder).glob("*.log"))
    if not any(log.name == "6_report.log" for log in logs):
        raise ArcError(f"{folder} holds no final report log; run make block first")
    return [f"{log.name}: {line}" for log in logs for line in log.read_text().splitlines() if "STA-1111" in line]


def test_no_stage_of_the_routed_block_warns_of_corner_arcs():
    assert corner_warnings(RUN / "logs" / "elmw_hv" / "elmw_rows" / "base") == []


def test_one_corner_warning_in_any_stage_log_is_found(tmp_path):
    (tmp_path / "6_report.log").write_text("Cell type report:\n")
    (tmp_path / "3_3_place_gp.log").write_text(
        "[WARNING STA-1111] cell typ/elmw_hv_settoff_1 CLK -> Q timing group Latch En to Q not found in cell slow/elmw_hv_settoff_1.\n")
    assert [line.split(":")[0] for line in corner_warnings(tmp_path)] == ["3_3_place_gp.log"]


def test_a_routed_block_without_its_final_report_log_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text("")
    with pytest.raises(ArcError, match="holds no final report log"):
        corner_warnings(tmp_path)
