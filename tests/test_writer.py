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


STUB = layout.Rect(0.20, 2.70, 0.40, 2.90)


def test_an_internal_net_label_is_written_without_a_port():
    cell = case("inverter_sketch")
    cell.shapes.append(("metal1", STUB))
    cell.labels = [("mid", layout.Rect(0.25, 2.75, 0.35, 2.85))]
    text = magic.script(cell, {"mag": "m", "gds": "g", "lef": "l"})
    block = text[text.index("# ---- internal nets"):text.index("# ---- properties")]
    assert "label mid c metal1" in block and "port" not in block


@pytest.mark.parametrize("rect, words", [
    ((0.30, 2.85, 0.40, 2.95), "not on one Metal1 shape"),
    ((-0.10, 2.70, 0.05, 2.80), "outside the cell"),
])
def test_a_label_off_metal1_or_outside_the_cell_is_refused(rect, words):
    cell = case("inverter_sketch")
    cell.shapes.append(("metal1", STUB))
    cell.labels = [("mid", layout.Rect(*rect))]
    assert any(words in line for line in layout.faults(cell)), layout.faults(cell)
    with pytest.raises(DescriptionError, match=words):
        magic.script(cell, {"mag": "m", "gds": "g", "lef": "l"})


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


# ---- one step past the other template limits ---------------------------------

PAST = [
    (("poly",    (0.120, 0.40, 0.600, 0.58)), "GatPoly nearer than 0.125 um"),
    (("metal1",  (0.085, 2.70, 0.400, 2.90)), "Metal1 nearer than 0.09 um"),
    (("hvnfet",  (0.495, 0.58, 0.945, 1.485)), "outside the nmos band"),
    (("hvpdiff", (0.155, 2.715, 1.285, 4.46)), "outside the pmos band"),
    (("hvpsd",   (0.155, 0.20, 1.285, 1.485)), "P+ tie nearer than NW.f1"),
    (("hvnsd",   (0.155, 2.715, 1.285, 3.00)), "N+ tie nearer than NW.e1"),
]
LIMIT = [
    ("poly",    (0.125, 0.40, 0.600, 0.58)),
    ("metal1",  (0.090, 2.70, 0.400, 2.90)),
    ("hvnfet",  (0.495, 0.58, 0.945, 1.48)),
    ("hvpdiff", (0.155, 2.72, 1.285, 4.46)),
    ("hvpsd",   (0.155, 0.20, 1.285, 1.48)),
    ("hvnsd",   (0.155, 2.72, 1.285, 3.00)),
]


@pytest.mark.parametrize("shape, words", PAST, ids=[shape[0] for shape, _ in PAST])
def test_one_step_past_a_shape_limit_is_refused(shape, words):
    cell = case("inverter_sketch")
    cell.shapes.append((shape[0], layout.Rect(*shape[1])))
    assert any(words in line for line in layout.faults(cell)), layout.faults(cell)


@pytest.mark.parametrize("shape", LIMIT, ids=[shape[0] for shape in LIMIT])
def test_a_shape_at_its_limit_is_taken(shape):
    cell = case("inverter_sketch")
    cell.shapes.append((shape[0], layout.Rect(*shape[1])))
    assert layout.faults(cell) == []
