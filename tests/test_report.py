# ----------------------------------------------------------------------------
# test_report.py    interpolation and refusals of the cell comparison
# ----------------------------------------------------------------------------

import pytest

from elmwatch import report

from conftest import ROOT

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
    assert report.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected)


@pytest.mark.parametrize("slew, load, expected", [(0.05, 0.005, 1.0), (0.05, 0.022, 2.0),
                                                  (0.2, 0.005, 3.0), (0.2, 0.022, 5.0)])
def test_a_corner_point_returns_the_table_entry(slew, load, expected):
    assert report.bilinear(SLEWS, LOADS, VALUES, slew, load) == expected


@pytest.mark.parametrize("slew, load", [(0.0499, 0.01), (0.2001, 0.01), (0.1, 0.0049), (0.1, 0.0221)])
def test_a_point_just_past_the_grid_is_refused(slew, load):
    with pytest.raises(SystemExit, match="does not reach"):
        report.bilinear(SLEWS, LOADS, VALUES, slew, load)


@pytest.mark.parametrize("slews", [[0.2, 0.05], [0.05, 0.05], [0.05]])
def test_an_axis_that_does_not_rise_is_refused(slews):
    with pytest.raises(SystemExit, match="no rising axis"):
        report.bilinear(slews, LOADS, VALUES, 0.1, 0.01)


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
        report.ratio(1.0, 0.0, "leakage")


def test_the_committed_report_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert report.document(report.sources()) == (ROOT / report.OUTPUT).read_text()
