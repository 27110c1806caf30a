# ----------------------------------------------------------------------------
# test_settoff_layout.py    the SETTOFF flop generator's own rules
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import types
from pathlib import Path

import klayout.db as db
import pytest

from elmwatch import cellfile, layout, schematic_drawing as drawing, settoff
from elmwatch.template import TEMPLATE

T     = TEMPLATE
EDGES = drawing.edge_clearances(cellfile.read(settoff.NAME))


@pytest.fixture(scope="module")
def cell():
    return settoff.settoff_1()


def schematic_with(tmp_path, device, **sizes):
    """A copy of the flop's schematic with one device resized."""
    text = settoff.SCHEMATIC.read_text()
    line = next(line for line in text.splitlines() if line.split()[:1] == [device])
    changed = line
    for name, value in sizes.items():
        changed = re.sub(rf"\b{name}=\S+", f"{name}={value}", changed)
    path = tmp_path / f"{settoff.NAME}.spice"
    path.write_text(text.replace(line, changed))
    return path


def placement(path=settoff.SCHEMATIC, slots=settoff.SLOTS):
    return drawing.Placement(drawing.read_schematic(path, settoff.NAME), slots, settoff.STRAIGHT, EDGES)


# ---- the drawn cell ------------------------------------------------------------

def test_the_template_finds_no_fault(cell):
    assert layout.faults(cell) == []


def test_sites_match_the_cell_description(cell):
    assert cellfile.read(settoff.NAME)["sites"] == cell.sites


def test_metal2_keeps_off_half_the_tracks(cell):
    # a router wire on a track needs half its width and a space clear on each side
    reach = T.rules["Mn.a"] / 2 + T.rules["Mn.b"]
    tracks = T.metal2_tracks(cell.width)
    used = {x for x in tracks for kind, rect in cell.shapes
            if kind in ("metal2", "via1") and rect.x1 < x + reach and rect.x2 > x - reach}
    assert used and len(used) <= len(tracks) / 2


def test_every_pin_covers_a_via1_landing(cell):
    names = {port.name for port in cell.ports}
    assert names == {"D", "CLK", "Q", "Error_SET", "Error_SEU_bar"}
    for port in cell.ports:
        assert layout.crossings(port.rect, cell.width), port.name


def test_the_td_node_diffusion_keeps_1um_from_every_edge(cell):
    rects = [rect for region in cell.placement.regions if region.net == "td_node" for rect in region.rects]
    assert rects
    for rect in rects:
        assert min(rect.x1, rect.y1, cell.width - rect.x2, T.height - rect.y2) >= 1.0 - 1e-9, rect.text()


def test_every_device_is_drawn_at_its_schematic_size(cell):
    devices = drawing.read_schematic(settoff.SCHEMATIC, settoff.NAME)
    fets = [rect for kind, rect in cell.shapes if kind in ("hvnfet", "hvpfet")]
    assert len(fets) == len(devices)
    drawn = sorted((round(rect.x2 - rect.x1, 3), round(rect.y2 - rect.y1, 3)) for rect in fets)
    assert drawn == sorted((round(device.l, 3), round(device.w, 3)) for device in devices.values())


def test_internal_nets_are_labelled_on_metal1(cell):
    named = {net for net, _ in cell.labels}
    assert {"N", "N_bar", "master", "master_bar", "td_node", "error_master", "error_slave", "compare",
            "clk_bar", "clk_buf"} <= named


# ---- sizes at and past their limits ----------------------------------------------

@pytest.mark.parametrize("w, fits", [(0.48, True), (0.485, False)])
def test_a_td_node_nmos_fits_only_1um_above_the_bottom_edge(w, fits):
    device = drawing.Device("MN22", "n", "td_node", "x", "y", w, 0.45)
    if fits:
        y1, y2 = drawing.band_span(device, EDGES["td_node"])
        assert y1 >= 1.0 - 1e-9 and y2 <= T.nmos_band[1] + 1e-9
    else:
        with pytest.raises(drawing.DrawError, match="1.0 um clear"):
            drawing.band_span(device, EDGES["td_node"])


@pytest.mark.parametrize("w, fits", [(0.9, True), (0.905, False)])
def test_an_nmos_fits_the_nmos_band(w, fits):
    device = drawing.Device("MN3", "n", "a", "b", "VSS", w, 0.45)
    if fits:
        assert drawing.band_span(device)[0] >= T.nmos_band[0] - 1e-9
    else:
        with pytest.raises(drawing.DrawError, match="does not fit"):
            drawing.band_span(device)


def test_a_longer_chain_device_widens_the_placement(tmp_path):
    now = placement()
    longer = placement(schematic_with(tmp_path, "MN20", l="4.5u"))
    assert longer.right > now.right
    gate = next(gate for gate in longer.gates["n"].values() if gate.device.name == "MN20")
    assert gate.x2 - gate.x1 == pytest.approx(4.5)


def test_a_td_node_device_too_wide_is_refused(tmp_path):
    with pytest.raises(drawing.DrawError, match="MN22"):
        placement(schematic_with(tmp_path, "MN22", w="600n"))


@pytest.mark.parametrize("text, words", [
    ("", "holds no device"),
    (".SUBCKT elmw_hv_settoff_1 D\nMN0 a b c VSS sg13_lv_nmos w=1u l=1u\n.ENDS\n", "no thick-oxide MOS"),
    (".SUBCKT elmw_hv_settoff_1 D\nMN0 a b c VSS sg13_hv_nmos w=1u l=1u m=2\n.ENDS\n", "single devices"),
    (".SUBCKT elmw_hv_settoff_1 D\nMN0 a b c VSS sg13_hv_nmos w=1x l=1u\n.ENDS\n", "not a number"),
])
def test_a_garbled_schematic_is_refused(tmp_path, text, words):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(drawing.DrawError, match=words):
        drawing.read_schematic(path, settoff.NAME)


def test_a_missing_schematic_is_refused(tmp_path):
    with pytest.raises(drawing.DrawError, match="missing"):
        drawing.read_schematic(tmp_path / "none.spice", settoff.NAME)


def test_a_device_left_out_of_the_placement_is_refused():
    slots = tuple(slot for slot in settoff.SLOTS if "MN29" not in slot)
    with pytest.raises(drawing.DrawError, match="MN29"):
        placement(slots=slots)


# ---- jumper tracks, notch fills and repeatability ----------------------------------

def placement_with_columns(count):
    """A stand-in placement with one signal contact on each of the first count Metal2 tracks."""
    regions = [drawing.Region("n", f"net{index}", T.metal2_track(index), [], (0,), ()) for index in range(count)]
    regions.append(drawing.Region("n", "VSS", T.metal2_track(count), [], (0,), ()))
    return types.SimpleNamespace(regions=regions)


@pytest.mark.parametrize("columns, fits", [(10, True), (11, False)])
def test_jumpers_keep_to_half_the_metal2_tracks(columns, fits):
    tracks = T.metal2_tracks(T.width_of(21))
    if fits:
        chosen = drawing.jumper_tracks(placement_with_columns(columns), tracks)
        assert len(chosen) == 10 and chosen[:columns] == tracks[:columns]
    else:
        with pytest.raises(drawing.DrawError, match="more than half of 21"):
            drawing.jumper_tracks(placement_with_columns(columns), tracks)


def test_a_notch_fill_keeps_to_where_both_edges_run():
    pair = db.EdgePair(db.Edge(6335, 920, 6335, 945), db.Edge(6250, 1104, 6250, 920))
    assert drawing.notch_box(pair) == db.Box(6250, 920, 6335, 945)
    swapped = db.EdgePair(db.Edge(6250, 1104, 6250, 920), db.Edge(6335, 920, 6335, 945))
    assert drawing.notch_box(swapped) == db.Box(6250, 920, 6335, 945)
    corner = db.EdgePair(db.Edge(0, 0, 0, 100), db.Edge(150, 200, 150, 300))
    assert drawing.notch_box(corner) == corner.bbox()


def test_the_drawing_does_not_depend_on_the_hash_seed(cell):
    script = "from elmwatch import settoff; print(repr(settoff.settoff_1().shapes))"
    env = dict(os.environ, PYTHONHASHSEED="7")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=env,
                          cwd=Path(settoff.__file__).parent.parent, check=True)
    assert done.stdout.strip() == repr(cell.shapes)
