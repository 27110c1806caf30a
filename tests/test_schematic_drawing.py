# ----------------------------------------------------------------------------
# test_schematic_drawing.py    cells drawn from schematic and column order
# ----------------------------------------------------------------------------

import functools
import shutil

import pytest

from elmwatch import cellfile, layout, schematic_drawing as drawing
from elmwatch.template import TEMPLATE

from conftest import CASES, ROOT

T        = TEMPLATE
FOLDERS  = CASES / "drawing"
NAME     = "elmw_hv_buf_1"
SLOTS    = (("MN0", "MP0"), ("MN1", "MP1"), ("MN2", "MP2"))
MIRRORED = SLOTS[::-1]


def schematic(kind):
    return FOLDERS / kind / NAME / f"{NAME}.spice"


@functools.cache
def buffer(kind, slots=SLOTS):
    """The test buffer of tests/cases/drawing/KIND, drawn once a run."""
    return drawing.draw(NAME, schematic(kind), slots, folder=FOLDERS / kind)


def net_rects(cell, net):
    return [rect for region in cell.placement.regions if region.net == net for rect in region.rects]


def edge_distances(cell, rects):
    return {"left": min(rect.x1 for rect in rects), "right": cell.width - max(rect.x2 for rect in rects),
            "bottom": min(rect.y1 for rect in rects), "top": T.height - max(rect.y2 for rect in rects)}


# ---- the drawn buffer ------------------------------------------------------------

@pytest.mark.parametrize("kind", ["plain", "edge"])
def test_the_buffer_is_drawn_clean(kind):
    cell = buffer(kind)
    assert layout.faults(cell) == []
    assert [port.name for port in cell.ports] == ["A", "X"]
    assert cell.sites == cellfile.read(NAME, FOLDERS / kind)["sites"]


def test_every_device_is_drawn_at_its_schematic_size():
    cell = buffer("plain")
    devices = drawing.read_schematic(schematic("plain"), NAME)
    drawn = sorted((round(rect.x2 - rect.x1, 3), round(rect.y2 - rect.y1, 3))
                   for kind, rect in cell.shapes if kind in ("hvnfet", "hvpfet"))
    assert drawn == sorted((round(device.l, 3), round(device.w, 3)) for device in devices.values())


@pytest.mark.parametrize("slots", [SLOTS, MIRRORED], ids=["net1_left", "net1_right"])
def test_an_edge_pair_keeps_its_net_off_every_edge(slots):
    cell = buffer("edge", slots)
    assert layout.faults(cell) == []
    distances = edge_distances(cell, net_rects(cell, "net1"))
    assert min(distances.values()) >= 1.0 - 1e-9, distances
    for gate in [*cell.placement.gates["n"].values(), *cell.placement.gates["p"].values()]:
        if "net1" in gate.device.ends:
            assert gate.y1 >= 1.0 - 1e-9 and gate.y2 <= T.height - 1.0 + 1e-9, gate.device.name


def test_without_an_edge_pair_the_net_comes_nearer():
    distances = edge_distances(buffer("plain"), net_rects(buffer("plain"), "net1"))
    assert distances["left"] == pytest.approx(T.edge_active)
    assert distances["top"] < 1.0


# ---- edge clearances ---------------------------------------------------------------

@pytest.mark.parametrize("pairs", [
    [["net1", "edge", 0.5], ["net1", "edge", 1.0]],
    [["net1", "edge", 1.0], ["net1", "edge", 0.5]],
])
def test_the_greatest_edge_pair_of_a_net_holds(pairs):
    description = {"spacing": {"pairs": pairs + [["net1", "X", 2.0]]}}
    assert drawing.edge_clearances(description) == {"net1": 1.0}


def test_no_edge_pair_gives_no_clearance():
    assert drawing.edge_clearances(cellfile.read(NAME, FOLDERS / "plain")) == {}
    assert drawing.edge_clearances(cellfile.read(NAME, FOLDERS / "edge")) == {"net1": 1.0}


@pytest.mark.parametrize("drain, source", [("a", "b"), ("b", "a")])
def test_a_device_takes_the_greater_clearance_of_its_nets(drain, source):
    device = drawing.Device("MN0", "n", drain, "g", source, 0.4, 0.45)
    assert drawing.clearance_of(device, {"a": 0.5, "b": 1.0}) == 1.0


@pytest.mark.parametrize("w, fits", [(1.32, True), (1.325, False)])
def test_a_pmos_fits_only_under_its_clearance_from_the_top_edge(w, fits):
    device = drawing.Device("MP0", "p", "net1", "A", "VDD", w, 0.45)
    assert drawing.band_span(device)[1] > T.height - 1.0
    if fits:
        assert drawing.band_span(device, 1.0)[1] <= T.height - 1.0 + 1e-9
    else:
        with pytest.raises(drawing.DrawError, match="1.0 um clear"):
            drawing.band_span(device, 1.0)


# ---- refusals ----------------------------------------------------------------------

def test_a_missing_schematic_is_refused(tmp_path):
    with pytest.raises(drawing.DrawError, match="none.spice is missing"):
        drawing.draw(NAME, tmp_path / "none.spice", SLOTS, folder=FOLDERS / "plain")


def test_a_garbled_schematic_is_refused():
    with pytest.raises(drawing.DrawError, match="garbled"):
        drawing.draw(NAME, FOLDERS / "garbled_buf.spice", SLOTS, folder=FOLDERS / "plain")


def test_a_schematic_of_another_cell_is_refused():
    with pytest.raises(drawing.DrawError, match=f"holds no device of {NAME}"):
        drawing.draw(NAME, ROOT / "cells" / "elmw_hv_inv_1" / "elmw_hv_inv_1.spice", SLOTS, folder=FOLDERS / "plain")


def test_a_cell_without_a_description_is_refused(tmp_path):
    shutil.copy(schematic("plain"), tmp_path / f"{NAME}.spice")
    with pytest.raises(drawing.DrawError, match=f"no cell '{NAME}'"):
        drawing.draw(NAME, tmp_path / f"{NAME}.spice", SLOTS, folder=tmp_path)


def test_a_device_left_out_of_the_slots_is_refused():
    with pytest.raises(drawing.DrawError, match="MN2"):
        drawing.draw(NAME, schematic("plain"), SLOTS[:2] + ((None, "MP2"),), folder=FOLDERS / "plain")


def test_an_nmos_in_the_pmos_place_is_refused():
    devices = drawing.read_schematic(schematic("plain"), NAME)
    with pytest.raises(drawing.DrawError, match="MP1 stands in the nmos place"):
        drawing.Placement(devices, SLOTS[:1] + (("MP1", "MN1"),) + SLOTS[2:])
