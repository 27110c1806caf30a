# ----------------------------------------------------------------------------
# test_writer.py    cell descriptions, the Tcl writer and Magic runs
# ----------------------------------------------------------------------------

import re

import pytest

from elmwatch import generators, layout, magic
from elmwatch.layout import DescriptionError

from conftest import CASES


def case(name):
    return layout.load(CASES / f"{name}.toml")


# ---- template checks ---------------------------------------------------------

def test_a_legal_sketch_passes():
    assert layout.faults(case("inverter_sketch")) == []


def test_a_pin_just_under_the_area_limit_is_refused():
    with pytest.raises(DescriptionError, match=r"port A .* under 0.09 um2"):
        magic.script(case("small_pin"), {"mag": "m", "gds": "g", "lef": "l"})


def test_a_pin_at_the_area_limit_is_taken():
    assert layout.faults(case("pin_limit")) == []


def test_active_near_a_side_edge_is_refused():
    with pytest.raises(DescriptionError, match=r"hvndiff .* active nearer than 0.105 um to a side edge"):
        magic.script(case("edge_active"), {"mag": "m", "gds": "g", "lef": "l"})


def test_active_at_the_edge_limit_is_taken():
    assert layout.faults(case("edge_active_limit")) == []


def test_a_pin_off_every_track_crossing_is_refused():
    cell = case("inverter_sketch")
    moved = layout.Port("A", layout.Rect(0.40, 1.30, 0.87, 1.52), "input")
    cell.ports[0] = moved
    assert any("covers no Metal2 track crossing" in line for line in layout.faults(cell))


@pytest.mark.parametrize("name", ["garbled", "not_toml", "no_such_file"])
def test_a_garbled_or_missing_description_is_refused(name):
    with pytest.raises(DescriptionError):
        case(name)


@pytest.mark.parametrize("rect", [(0.3, 0.3, 0.3, 0.9), (0.3, 0.9, 0.6, 0.3), (0.3, 0.3, 0.6, 0.9013), ("a", 0, 1, 1)])
def test_a_bad_rectangle_is_refused(rect):
    with pytest.raises(DescriptionError):
        layout.Rect(*rect)


def test_an_unknown_type_and_a_rail_port_are_refused():
    cell = case("inverter_sketch")
    cell.shapes.append(("hvndifff", layout.Rect(0.2, 0.6, 0.4, 0.8)))
    cell.ports.append(layout.Port("VDD", layout.Rect(0, 4.8, 1.44, 5.28), "inout", "power"))
    found = " ".join(layout.faults(cell))
    assert "unknown Magic type" in found and "rails come from the template" in found


def test_every_generated_cell_keeps_to_the_template():
    for name, make in generators.ALL.items():
        cell = make()
        assert cell.name == name
        assert layout.faults(cell) == [], name


# ---- the script and Magic ------------------------------------------------------

def test_script_carries_the_template_hints():
    text = magic.script(generators.inv_1(), {"mag": "m", "gds": "g", "lef": "l"})
    assert 'property MASKHINTS_THKOX "-0.430 -0.430 1.870 5.470"' in text
    assert 'property MASKHINTS_PSD "0.000 2.320 1.440 4.860"' in text
    assert "property LEFsite elmw_hv_site" in text
    assert re.findall(r"^label (\S+) c metal1$", text, re.M) == ["A", "Y", "VDD", "VSS"]


def test_a_missing_magic_binary_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("MAGIC", "magic-not-installed")
    with pytest.raises(magic.MagicError, match="no Magic binary"):
        magic.run(generators.fill_1(), tmp_path)


def test_magic_draws_a_cell_and_keeps_its_hints(tmp_path):
    written = magic.run(generators.fill_1(), tmp_path)
    assert all(path.is_file() and path.stat().st_size for path in written.values())
    text = written["mag"].read_text()
    assert re.search(r"^string MASKHINTS_PSD \d", text, re.M)
    assert re.search(r"^string MASKHINTS_THKOX -\d", text, re.M)
    assert "MACRO elmw_hv_fill_1" in written["lef"].read_text()
