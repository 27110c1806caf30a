# ----------------------------------------------------------------------------
# test_report.py    interpolation and refusals of the cell and flop comparisons
# ----------------------------------------------------------------------------

import ast
import os
import shutil
import subprocess
import sys

import pytest

from elmwatch import flop_report, report, reporting

from conftest import CASES, ROOT

SLEWS  = [0.05, 0.2]
LOADS  = [0.005, 0.022]
VALUES = [[1.0, 2.0], [3.0, 5.0]]

HEADER = """/* small.lib, {mark} from build/extracted */
library (small) {{
  time_unit : "{time_unit}";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 3.3;
  nom_temperature : 25;
{cells}}}
"""

CELL = """  cell ({name}) {{
    area : {area};
    cell_leakage_power : 0.5;
    pin (A) {{
      direction : input;
      capacitance : 0.004;
    }}
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
{timing}      }}
      internal_power () {{
        related_pin : "A";
{power}      }}
    }}
  }}
"""

TABLE = """        {kind} (t) {{
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.022");
          values ("{first}", "{second}");
        }}
"""


def table(kind, first="1, 2", second="3, 5"):
    return TABLE.format(kind=kind, first=first, second=second)


def liberty(tmp_path, names=("elmw_hv_inv_1", "elmw_hv_buf_1"), area="7.2576", time_unit="1ns", rise="1, 2",
            mark="written by elmwatch.characterise"):
    timing = table("cell_rise", first=rise) + table("cell_fall", "2, 4", "6, 10")
    power = table("rise_power", "0.02, 0.04", "0.06, 0.1") + table("fall_power", "0.01, 0.01", "0.01, 0.01")
    cells = "".join(CELL.format(name=name, area=area, timing=timing, power=power) for name in names)
    path = tmp_path / "small.lib"
    path.write_text(HEADER.format(mark=mark, time_unit=time_unit, cells=cells))
    return path


# ---- interpolation -----------------------------------------------------------

@pytest.mark.parametrize("slew, load, expected", [(0.125, 0.0135, 2.75), (0.1, 0.005, 1 + 2 / 3),
                                                  (0.05, 0.0135, 1.5)])
def test_a_middle_point_is_interpolated_in_both_directions(slew, load, expected):
    assert reporting.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected)


@pytest.mark.parametrize("slew, load, expected", [(0.05, 0.005, 1.0), (0.05, 0.022, 2.0),
                                                  (0.2, 0.005, 3.0), (0.2, 0.022, 5.0)])
def test_a_corner_point_returns_the_table_entry(slew, load, expected):
    assert reporting.bilinear(SLEWS, LOADS, VALUES, slew, load) == expected


@pytest.mark.parametrize("slew, load", [(0.0499, 0.01), (0.2001, 0.01), (0.1, 0.0049), (0.1, 0.0221)])
def test_a_point_just_past_the_grid_is_refused(slew, load):
    with pytest.raises(SystemExit, match="does not reach"):
        reporting.bilinear(SLEWS, LOADS, VALUES, slew, load)


@pytest.mark.parametrize("slews", [[0.2, 0.05], [0.05, 0.05], [0.05]])
def test_an_axis_that_does_not_rise_is_refused(slews):
    with pytest.raises(SystemExit, match="no rising axis"):
        reporting.bilinear(slews, LOADS, VALUES, 0.1, 0.01)


# ---- Liberty -----------------------------------------------------------------

def test_the_figures_of_a_small_library(tmp_path):
    found = report.own_source(liberty(tmp_path)).figures["elmw_hv_inv_1"]
    assert (found["rise"], found["fall"]) == pytest.approx((109 / 51, 218 / 51))
    assert found["delay"] == pytest.approx(163.5 / 51)
    assert found["energy"] == pytest.approx(0.02 * 109 / 51 + 0.01)
    assert (found["area"], found["capacitance"], found["leakage"]) == (7.2576, 0.004, 0.5)


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        report.own_source(tmp_path / "nokit.lib")


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        report.kit_source(tmp_path / "nokit", "sg13g2_stdcell_typ_1p20V_25C.lib")


TWICE = ["elmw_hv_inv_1", "elmw_hv_buf_1", "elmw_hv_inv_1"]


@pytest.mark.parametrize("names, message", [(["elmw_hv_inv_1"], "0 cells elmw_hv_buf_1"),
                                           (TWICE, "2 cells elmw_hv_inv_1")])
def test_a_library_without_the_cell_or_with_it_twice_fails(tmp_path, names, message):
    with pytest.raises(SystemExit, match=message):
        report.own_source(liberty(tmp_path, names=names))


def test_a_library_the_characteriser_did_not_write_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run of make lib"):
        report.own_source(liberty(tmp_path, mark="written elsewhere"))


@pytest.mark.parametrize("change, message", [({"area": "big"}, "area is 'big', not a number"),
                                             ({"area": "7.2x"}, "area is '7.2x', not a number"),
                                             ({"rise": "1, nan"}, "cell_rise values is 'nan'"),
                                             ({"rise": "1"}, "not 2 by 2"),
                                             ({"time_unit": "1ps"}, "time_unit is '1ps'")])
def test_a_garbled_value_fails(tmp_path, change, message):
    with pytest.raises(SystemExit, match=message):
        report.own_source(liberty(tmp_path, **change))


def test_a_file_that_is_not_liberty_fails(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text("library (small) { cell (")
    with pytest.raises(SystemExit, match="does not parse"):
        report.own_source(path)


def test_a_kit_figure_of_zero_gives_no_ratio():
    with pytest.raises(SystemExit, match="zero"):
        reporting.ratio(1.0, 0.0, "leakage")


def test_the_committed_report_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert report.document(report.sources()) == (ROOT / report.OUTPUT).read_text()


# ---- SETTOFF flop against the kit --------------------------------------------

OWN_CASE = CASES / "settoff_report_own.lib"
KIT_CASE = CASES / "settoff_report_kit.lib"
OWN      = flop_report.OWN_CELL
KIT      = flop_report.KIT_FLOP

# setup rise_constraint of the own case at D and CLK slews of 0.1 ns
FRACTION   = (0.1 - 0.05) / (0.4 - 0.05)
FIRST_ROW  = 0.20 + FRACTION * (0.15 - 0.20)
SECOND_ROW = 0.34 + FRACTION * (0.29 - 0.34)
BY_HAND    = FIRST_ROW + FRACTION * (SECOND_ROW - FIRST_ROW)


def own_library():
    return reporting.load(OWN_CASE)


def kit_library():
    return reporting.load(KIT_CASE)


def own_figures(library):
    return flop_report.flop_figures(library, OWN, "own")


def kit_figures(library):
    return flop_report.flop_figures(library, KIT, "kit")


def cell(library, name):
    return library.get_groups("cell", name)[0]


def pin(library, name, pin_name):
    return cell(library, name).get_groups("pin", pin_name)[0]


def timing(library, name, pin_name, kind):
    found = [group for group in pin(library, name, pin_name).get_groups("timing")
             if reporting.text(group["timing_type"]) == kind]
    assert len(found) == 1
    return found[0]


def swap_constraints(arc):
    for group in arc.groups:
        if group.group_name in ("rise_constraint", "fall_constraint"):
            group.group_name = "fall_constraint" if group.group_name == "rise_constraint" else "rise_constraint"


def remove(parent, kind, keep=lambda group: False):
    before = len(parent.groups)
    parent.groups = [group for group in parent.groups if group.group_name != kind or keep(group)]
    assert len(parent.groups) < before


def edited(tmp_path, case, old, new, count=1):
    text = case.read_text()
    assert text.count(old) >= count
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, count))
    return path


def pairs_of(own, kit):
    return [(corner, own, kit) for corner in reporting.CORNERS]


# ---- flop figures ------------------------------------------------------------

def test_the_settoff_figures_of_the_own_case():
    found = flop_report.own_source(OWN_CASE).figures
    assert found["flop"] == pytest.approx({"area": 191.1168, "rise": 0.406, "fall": 0.335, "setup": BY_HAND,
                                          "hold": 0.07 + FRACTION * 0.01, "clock": 0.025,
                                          "capture": 0.0532 + 0.0431, "leakage": 850.0})
    assert found["checks"] == pytest.approx({"hold_falling": 0.40 + FRACTION * 0.11,
                                             "high": 0.90 + FRACTION * 0.14, "low": 0.60 + FRACTION * 0.14})


def test_a_constraint_between_grid_points_matches_a_hand_calculation():
    library = own_library()
    setup = timing(library, OWN, "D", "setup_rising")
    found = flop_report.read(flop_report.templates(library, "own"), setup, "rise_constraint", "own")
    assert BY_HAND == pytest.approx(0.2128571428571)
    assert found == pytest.approx(BY_HAND, abs=1e-12)


def test_the_kit_figures_of_the_kit_case():
    found = flop_report.kit_source(KIT_CASE, "kit").figures
    assert found["flop"] == pytest.approx({"area": 48.9888, "rise": 0.15 + 0.05 + 0.033, "fall": 0.17 + 0.04 + 0.022,
                                          "setup": 0.09 + 0.03 - 0.01, "hold": -0.02 - 0.02 + 0.01,
                                          "clock": (0.010 + 0.002 + 0.020 + 0.001) / 2,
                                          "capture": 0.008 + 0.0005 + 0.00011 + 0.009 + 0.001 + 0.00022,
                                          "leakage": 510.25})
    assert found["NAND voter"] == pytest.approx({"area": 2 * 7.2576 + 9.072, "leakage": 2 * 80.5 + 60.25})
    assert found["AND-OR voter"] == pytest.approx({"area": 9.072 + 9.072 + 12.7008,
                                                   "leakage": 110.25 + 120.75 + 150.5})


def test_two_clock_power_groups_without_when_fail(tmp_path):
    path = edited(tmp_path, KIT_CASE, 'when : "(D * RESET_B * Q)";\n', "")
    with pytest.raises(SystemExit, match="2 internal_power groups without when"):
        flop_report.kit_source(path, "kit")


def test_the_pulse_widths_follow_rise_and_fall_and_pick_no_worst():
    library = own_library()
    swap_constraints(timing(library, OWN, "CLK", "min_pulse_width"))
    found = flop_report.check_figures(library, "own")
    assert (found["high"], found["low"]) == pytest.approx((0.62, 0.92))


WORSE = [(own_library, own_figures, OWN, "setup_rising", "setup", BY_HAND),
         (own_library, own_figures, OWN, "hold_rising", "hold", 0.07 + FRACTION * 0.01),
         (own_library, lambda library: flop_report.check_figures(library, "own"), OWN, "hold_falling",
          "hold_falling", 0.40 + FRACTION * 0.11),
         (kit_library, kit_figures, KIT, "setup_rising", "setup", 0.11),
         (kit_library, kit_figures, KIT, "hold_rising", "hold", -0.03)]


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("load, figures, name, kind, key, expected", WORSE,
                         ids=["own setup", "own hold", "own falling hold", "kit setup", "kit hold"])
def test_the_worse_constraint_wins_in_either_order(load, figures, name, kind, key, expected, swapped):
    library = load()
    arc = timing(library, name, "D", kind)
    tables = flop_report.templates(library, "case")
    rise, fall = (flop_report.read(tables, arc, f"{edge}_constraint", "case") for edge in ("rise", "fall"))
    assert rise != pytest.approx(fall)
    if swapped:
        swap_constraints(arc)
    assert figures(library)[key] == pytest.approx(expected)


def test_a_tmr_bit_is_three_flops_and_a_voter():
    flop = {"area": 48.9888, "clock": 0.0165, "leakage": 510.25}
    voter = {"area": 23.5872, "leakage": 221.25}
    assert flop_report.tmr(flop, voter) == pytest.approx({"area": 170.5536, "clock": 0.0495, "leakage": 1752.0})


# ---- voters ------------------------------------------------------------------

@pytest.mark.parametrize("voter", flop_report.VOTERS, ids=lambda voter: voter.name)
def test_both_voters_give_the_majority_in_the_kit_case(voter):
    flop_report.check_voter(kit_library(), voter, "kit")


WRONG = [flop_report.Voter("wired wrong", (flop_report.Instance("pair", "sg13g2_nand2_1", {"A": "Q1", "B": "Q2"}),
                                          flop_report.Instance("third", "sg13g2_o21ai_1",
                                                               {"A1": "Q1", "A2": "Q2", "B1": "Q2"}),
                                          flop_report.Instance("X", "sg13g2_nand2_1", {"A": "pair", "B": "third"}))),
         flop_report.Voter("out of order", tuple(reversed(flop_report.SMALLEST.instances))),
         flop_report.Voter("one pin", (flop_report.Instance("X", "sg13g2_nand2_1", {"A": "Q1"}),))]


@pytest.mark.parametrize("voter, message", zip(WRONG, ["no majority", "before it is driven", "reads pins A, B"]),
                         ids=lambda value: getattr(value, "name", ""))
def test_a_voter_that_does_not_vote_fails(voter, message):
    with pytest.raises(SystemExit, match=message):
        flop_report.check_voter(kit_library(), voter, "kit")


def test_a_kit_cell_of_another_function_fails_the_voter(tmp_path):
    path = edited(tmp_path, KIT_CASE, 'function : "!(A*B)";', 'function : "(A*B)";')
    with pytest.raises(SystemExit, match="NAND voter gives 0 for 011"):
        flop_report.kit_source(path, "kit")


def test_a_kit_function_that_does_not_parse_fails(tmp_path):
    path = edited(tmp_path, KIT_CASE, 'function : "!(A*B)";', 'function : "!(A*+B)";')
    with pytest.raises(SystemExit, match="does not parse"):
        flop_report.kit_source(path, "kit")


def test_both_voters_give_the_majority_in_the_kits_liberty():
    library = reporting.load(reporting.kit_folder() / reporting.CORNERS[0].kit)
    for voter in flop_report.VOTERS:
        flop_report.check_voter(library, voter, "kit")


# ---- flop refusals -----------------------------------------------------------

def test_a_missing_flop_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        flop_report.own_source(tmp_path / "nokit.lib")


def test_a_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        flop_report.kit_source(tmp_path / "nokit" / "sg13g2_stdcell_typ_1p20V_25C.lib", "kit")


def test_an_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        flop_report.sources()


def test_a_flop_liberty_the_characteriser_did_not_write_fails(tmp_path):
    path = edited(tmp_path, OWN_CASE, "in the form written by elmwatch.characterise", "written elsewhere")
    with pytest.raises(SystemExit, match="no run of make lib"):
        flop_report.own_source(path)


@pytest.mark.parametrize("case, old, new, message",
                         [(OWN_CASE, "cell (elmw_hv_settoff_1)", "cell (elmw_hv_other_1)", "0 cells elmw_hv_settoff_1"),
                          (KIT_CASE, "cell (sg13g2_dfrbpq_1)", "cell (sg13g2_other_1)", "0 cells sg13g2_dfrbpq_1"),
                          (KIT_CASE, "cell (sg13g2_o21ai_1)", "cell (sg13g2_other_1)", "0 cells sg13g2_o21ai_1"),
                          (KIT_CASE, "cell (sg13g2_a21o_1)", "cell (sg13g2_other_1)", "0 cells sg13g2_a21o_1")])
def test_a_missing_cell_fails(tmp_path, case, old, new, message):
    path = edited(tmp_path, case, old, new)
    source = flop_report.own_source if case == OWN_CASE else lambda path: flop_report.kit_source(path, "kit")
    with pytest.raises(SystemExit, match=message):
        source(path)


def drop_arc(name, pin_name, kind):
    return lambda library: remove(pin(library, name, pin_name), "timing",
                                  keep=lambda group: reporting.text(group["timing_type"]) != kind)


def drop_table(name, pin_name, kind, table):
    return lambda library: remove(timing(library, name, pin_name, kind), table)


def drop_power(name, pin_name, table=None):
    def drop(library):
        parent = pin(library, name, pin_name)
        if table is None:
            remove(parent, "internal_power", keep=lambda group: group["when"] is not None)
        else:
            remove([group for group in parent.get_groups("internal_power") if group["when"] is None][0], table)
    return drop


def drop_pin(name, pin_name):
    return lambda library: remove(cell(library, name), "pin", keep=lambda group: reporting.text(group.args[0]) != pin_name)


def drop_template(name):
    return lambda library: remove(library, "lu_table_template", keep=lambda group: reporting.text(group.args[0]) != name)


MISSING = [(OWN, drop_arc(OWN, "Q", "rising_edge"), "0 timing arcs rising_edge from CLK"),
           (OWN, drop_arc(OWN, "D", "setup_rising"), "0 timing arcs setup_rising"),
           (OWN, drop_arc(OWN, "D", "hold_rising"), "0 timing arcs hold_rising"),
           (OWN, drop_arc(OWN, "D", "hold_falling"), "0 timing arcs hold_falling"),
           (OWN, drop_arc(OWN, "CLK", "min_pulse_width"), "0 timing arcs min_pulse_width"),
           (OWN, drop_table(OWN, "Q", "rising_edge", "cell_fall"), "0 cell_fall tables"),
           (OWN, drop_table(OWN, "D", "setup_rising", "fall_constraint"), "0 fall_constraint tables"),
           (OWN, drop_table(OWN, "D", "hold_falling", "rise_constraint"), "0 rise_constraint tables"),
           (OWN, drop_table(OWN, "CLK", "min_pulse_width", "fall_constraint"), "0 fall_constraint tables"),
           (OWN, drop_power(OWN, "CLK"), "0 internal_power groups without when"),
           (OWN, drop_power(OWN, "CLK", "fall_power"), "0 fall_power tables"),
           (OWN, drop_power(OWN, "Q"), "0 internal_power groups from CLK"),
           (OWN, drop_pin(OWN, "Q"), "0 pins Q"),
           (OWN, drop_template("constraint_3x3"), "names template 'constraint_3x3', which the library does not"),
           (KIT, drop_arc(KIT, "Q", "rising_edge"), "0 timing arcs rising_edge from CLK"),
           (KIT, drop_arc(KIT, "D", "hold_rising"), "0 timing arcs hold_rising"),
           (KIT, drop_table(KIT, "D", "setup_rising", "rise_constraint"), "0 rise_constraint tables"),
           (KIT, drop_power(KIT, "CLK"), "0 internal_power groups without when"),
           (KIT, drop_power(KIT, "CLK", "rise_power"), "0 rise_power tables"),
           (KIT, drop_pin(KIT, "D"), "0 pins D")]


@pytest.mark.parametrize("name, drop, message", MISSING)
def test_a_missing_arc_or_table_fails(name, drop, message):
    library = own_library() if name == OWN else kit_library()
    drop(library)
    checks = flop_report.check_figures if name == OWN else lambda library, where: None
    with pytest.raises(SystemExit, match=message):
        flop_report.flop_figures(library, name, "case")
        checks(library, "case")


def test_a_table_without_an_index_in_it_or_its_template_fails():
    library = own_library()
    template = library.get_groups("lu_table_template", "width_3")[0]
    del template["index_1"]
    with pytest.raises(SystemExit, match="has no index_1 in the table or in template width_3"):
        flop_report.check_figures(library, "own")


GARBLED = [(OWN_CASE, '"0.2, 0.15, 0.1"', '"0.2, 0.15x, 0.1"', "is '0.15x', not a number"),
           (OWN_CASE, "area : 191.1168;", "area : big;", "area is 'big', not a number"),
           (OWN_CASE, "cell_leakage_power : 850;", "cell_leakage_power : none;", "cell_leakage_power is 'none'"),
           (OWN_CASE, 'values ("0.03");', 'values ("0.03, 0.04");', "is scalar but holds 2 values"),
           (OWN_CASE, 'values ("0.03");', 'values ("fast");', "is 'fast', not a number"),
           (OWN_CASE, '"0.9, 1.04, 1.5"', '"0.9, 1.04"', "values are not one row of 3"),
           (OWN_CASE, "variable_1 : related_pin_transition;", "variable_1 : output_pin_transition;",
            "variable 'output_pin_transition', which this report does not read"),
           (KIT_CASE, "leakage_power : 510.25;", "leakage_power : 5x;", "cell_leakage_power is '5.0x', not a number"),
           (KIT_CASE, "area : 9.072;", "area : 9.072x;", "sg13g2_and2_1 area is '9.072x'"),
           (KIT_CASE, '"0.010372, 0.011932, 0.01348, 0.016588, 0.022816, 0.03526, 0.060148"',
            '"0.010372, 0.011932, 0.01348, 0.016588, 0.022816, 0.03526"', "values are not one row of 7")]


@pytest.mark.parametrize("case, old, new, message", GARBLED)
def test_a_garbled_number_or_table_fails(tmp_path, case, old, new, message):
    path = edited(tmp_path, case, old, new)
    source = flop_report.own_source if case == OWN_CASE else lambda path: flop_report.kit_source(path, "kit")
    with pytest.raises(SystemExit, match=message):
        source(path)


def test_a_point_on_the_first_index_is_read(tmp_path):
    path = edited(tmp_path, OWN_CASE, '"0.05, 0.4, 1.6"', '"0.1, 0.4, 1.6"', count=-1)
    assert flop_report.own_source(path).figures["flop"]["setup"] == pytest.approx(0.20)


def test_a_point_just_before_the_first_index_fails(tmp_path):
    path = edited(tmp_path, OWN_CASE, '"0.05, 0.4, 1.6"', '"0.1001, 0.4, 1.6"', count=-1)
    with pytest.raises(SystemExit, match="runs from 0.1001 to 1.6 and does not reach 0.1"):
        flop_report.own_source(path)


def test_a_flop_liberty_that_is_not_liberty_fails(tmp_path):
    path = tmp_path / "settoff.lib"
    path.write_text("library (small) { cell (")
    with pytest.raises(SystemExit, match="does not parse"):
        flop_report.own_source(path)


# ---- flop document -----------------------------------------------------------

def test_the_document_names_its_sources_and_the_stated_tmr_area():
    own, kit = flop_report.own_source(OWN_CASE), flop_report.kit_source(KIT_CASE, "kit")
    text = flop_report.document(pairs_of(own, kit))
    assert text.startswith(reporting.RULE + "\n.. settoff-against-kit.rst    written by elmwatch.report")
    for numbered in ("1. Flops compared", "2. Sources", "3. Typical corner", "4. Slow corner",
                     "5. Falling edge and pulse widths", "6. TMR of kit flops"):
        assert f"\n{numbered}" in text
    assert f"``{own.digest}``" in text and f"``{kit.digest}``" in text
    assert reporting.OWN_RUN in text and reporting.KIT_RUN in text
    assert "takes 170.6 um2, which differs from it" in text
    assert "takes 177.8 um2, which rounds to the stated figure" in text


def rows(text, title):
    lines = text.splitlines()
    start = lines.index(f"   * - {title}")
    return [line.strip().removeprefix("- ") for line in lines[start + 1:start + 4]]


@pytest.mark.parametrize("title, shown", [("Clock to Q, Q rising (ps)", ["406.0", "233.0", "1.74"]),
                                          ("Setup of D to the rising CLK edge (ps)", ["212.9", "110.0", "+102.9"]),
                                          ("Hold of D after the rising CLK edge (ps)", ["71.43", "-30.00", "+101.4"]),
                                          ("Clock energy per CLK edge (fJ)", ["25.00", "16.50", "1.52"]),
                                          ("Minimum CLK low width (ps)", ["620.0", "620.0"])])
def test_the_document_rounds_figures_and_ratios(title, shown):
    text = flop_report.document(pairs_of(flop_report.own_source(OWN_CASE), flop_report.kit_source(KIT_CASE, "kit")))
    assert rows(text, title)[:len(shown)] == shown


def test_the_report_run_writes_both_documents(tmp_path, monkeypatch):
    pairs = pairs_of(flop_report.own_source(OWN_CASE), flop_report.kit_source(KIT_CASE, "kit"))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(report, "sources", lambda: [])
    monkeypatch.setattr(report, "document", lambda pairs: "first cells\n")
    monkeypatch.setattr(flop_report, "sources", lambda: pairs)
    assert report.main([]) == 0
    assert (tmp_path / report.OUTPUT).read_text() == "first cells\n"
    assert (tmp_path / flop_report.OUTPUT).read_text() == flop_report.document(pairs)


def test_the_flop_report_exits_non_zero_without_a_flop_liberty(tmp_path):
    run = subprocess.run([sys.executable, "-m", "elmwatch.flop_report"], cwd=tmp_path, capture_output=True,
                         text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert run.returncode != 0
    assert "report: lib/elmw_hv_typ_3p30V_25C.lib is missing" in run.stderr


def test_the_flop_report_takes_no_arguments():
    with pytest.raises(SystemExit, match="takes no arguments"):
        flop_report.main(["lib"])


def test_the_committed_flop_report_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert (ROOT / flop_report.OUTPUT).is_file(), f"{flop_report.OUTPUT} is missing; run make views"
    assert flop_report.document(flop_report.sources()) == (ROOT / flop_report.OUTPUT).read_text()


# ---- imports -----------------------------------------------------------------

MODULES = ("report", "flop_report", "reporting")


def imported(folder):
    """{module: the modules of MODULES that it imports anywhere in its text}."""
    found = {}
    for name in MODULES:
        tree = ast.parse((folder / f"{name}.py").read_text())
        named = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                named.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                named.add(node.module)
                named.update(f"{node.module}.{alias.name}" for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                named.update(f"elmwatch.{node.module or alias.name}" for alias in node.names)
        found[name] = {module for module in MODULES if f"elmwatch.{module}" in named}
    return found


def circles(graph):
    """The imports that would close a circle among the three modules."""
    found = [f"reporting imports {name}" for name in sorted(graph["reporting"])]
    return found + (["flop_report imports report"] if "report" in graph["flop_report"] else [])


def test_the_report_modules_import_in_no_circle():
    assert circles(imported(ROOT / "elmwatch")) == []


def test_an_import_back_into_report_is_seen_as_a_circle(tmp_path):
    shutil.copytree(ROOT / "elmwatch", tmp_path / "elmwatch", ignore=shutil.ignore_patterns("__pycache__"))
    path = tmp_path / "elmwatch" / "reporting.py"
    text = path.read_text()
    assert text.count("\nimport os\n") == 1
    path.write_text(text.replace("\nimport os\n", "\nimport os\n\nfrom elmwatch import report\n"))
    assert circles(imported(tmp_path / "elmwatch")) == ["reporting imports report"]


@pytest.mark.parametrize("order", [MODULES, MODULES[::-1], ("flop_report", "report")])
def test_the_report_modules_import_in_any_order_on_a_fresh_interpreter(order):
    code = "; ".join(f"import elmwatch.{name}" for name in order)
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == "", done.stderr
