# ----------------------------------------------------------------------------
# test_block.py    the flow platform and the placed rows
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from elmwatch import platform, rows
from elmwatch.template import TEMPLATE

from conftest import BUILD, CASES

PLACED = BUILD / "block" / "results" / "elmw_hv" / "elmw_rows" / "base" / "3_place.odb"


# ---- platform numbers ----------------------------------------------------------

def written(tmp_path):
    return platform.write(tmp_path / "elmw_hv")


def test_tracks_and_site_are_the_template_numbers(tmp_path):
    folder = written(tmp_path)
    found = {layer: tuple(map(float, numbers)) for layer, *numbers in
             re.findall(r"^make_tracks (\S+)\s+-x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$",
                        (folder / "make_tracks.tcl").read_text(), re.M)}
    assert found["Metal1"][2:] == (0.0, TEMPLATE.metal1_pitch)
    assert found["Metal2"][:2] == (TEMPLATE.metal2_offset, TEMPLATE.metal2_pitch)
    site = re.search(rf"^SITE {TEMPLATE.site_name}\n.*?SIZE (\S+) BY (\S+) ;", (folder / "elmw_hv.lef").read_text(), re.M | re.S)
    assert (float(site[1]), float(site[2])) == (TEMPLATE.site_width, TEMPLATE.height)
    assert re.search(r"^add_pdn_stripe .*-layer \{Metal1\} -width \{([\d.]+)\} -followpins", (folder / "pdn.tcl").read_text(), re.M)[1] \
        == f"{TEMPLATE.rail_width:.2f}"


def test_upper_tracks_come_from_the_technology_lef():
    tech = platform.layer_pitches("LAYER Metal3\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n  PITCH 0.5 ;\n  OFFSET 0.1 ;\nEND Metal3\n")
    assert tech == {"Metal3": ("HORIZONTAL", 0.5, 0.1)}
    with pytest.raises(platform.PlatformError):
        platform.tracks(tech)


def test_a_platform_without_cell_lef_fails(tmp_path):
    with pytest.raises(platform.PlatformError, match="no cell LEF"):
        platform.write(tmp_path / "elmw_hv", tmp_path)


# ---- end caps on the placed rows ---------------------------------------------------

def test_the_placed_rows_start_and_end_with_the_tap_cell():
    assert PLACED.is_file(), f"{PLACED} is missing; run make block first"
    assert rows.check(PLACED) == []


@pytest.mark.parametrize("end, words", [("left", "starts with"), ("right", "ends with")])
def test_a_row_without_one_end_cap_fails(end, words, tmp_path):
    broken = tmp_path / f"{end}.odb"
    subprocess.run(["openroad", "-python", "-exit", "-no_splash", str(CASES / "break_row.py"), str(PLACED), str(broken), "ROW_1", end],
                   check=True, capture_output=True, timeout=300)
    found = rows.check(broken)
    assert len(found) == 1 and found[0].startswith(f"ROW_1 {words}"), found


def test_a_missing_or_unreadable_database_fails(tmp_path):
    (tmp_path / "garbled.odb").write_text("not a database")
    for path in (tmp_path / "none.odb", tmp_path / "garbled.odb"):
        with pytest.raises(rows.RowError):
            rows.check(path)


CAP, FILL = "elmw_hv_tap_1", "elmw_hv_fill_1"


@pytest.mark.parametrize("instances, fault", [
    ([("a", CAP, 0, 960, 0, 5040), ("b", FILL, 960, 1440, 0, 5040), ("c", CAP, 1440, 2400, 0, 5040)], None),
    ([("c", CAP, 1440, 2400, 0, 5040), ("b", FILL, 960, 1440, 0, 5040), ("a", CAP, 0, 960, 0, 5040)], None),
    ([("a", FILL, 0, 480, 0, 5040), ("b", CAP, 480, 1440, 0, 5040), ("c", CAP, 1440, 2400, 0, 5040)], "starts with"),
    ([("a", CAP, 0, 960, 0, 5040), ("b", CAP, 960, 1920, 0, 5040), ("c", FILL, 1920, 2400, 0, 5040)], "ends with"),
    ([("a", CAP, 480, 1440, 0, 5040), ("c", CAP, 1440, 2400, 0, 5040)], "starts with"),
])
def test_row_faults_on_listed_rows(instances, fault):
    found = rows.faults([("ROW_0", 0, 2400, 0, 5040)], instances)
    assert (found == []) if fault is None else (len(found) == 1 and fault in found[0]), found


def test_no_row_is_a_fault():
    assert rows.faults([], []) == ["the database holds no row"]
