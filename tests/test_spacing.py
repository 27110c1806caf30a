# ----------------------------------------------------------------------------
# test_spacing.py    redundant-node distances on toy cells and the inverter
# ----------------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
import sys

import pytest

from elmwatch import generators, spacing
from elmwatch.template import TEMPLATE

from conftest import CASES, ROOT

INVERTER = "elmw_hv_inv_1"
NO_PAIR  = 'pairs  = []\nreason = "combinational: it stores no state, so no node has a redundant twin"'

source = importlib.util.spec_from_file_location("spacing_cells", CASES / "spacing_cells.py")
toys = importlib.util.module_from_spec(source)
source.loader.exec_module(toys)


@pytest.fixture
def draw(tmp_path):
    def write(items, name="toy", **options):
        return toys.write(tmp_path / f"{name}.gds", name, items, **options)
    return write


def measured(draw, items, pairs, name="toy"):
    return spacing.measure(name, draw(items, name), pairs)


# ---- node pairs --------------------------------------------------------------

@pytest.mark.parametrize("gap, margin", [(1.995, -0.005), (2.0, 0.0), (2.005, 0.005)])
def test_a_pair_just_inside_and_just_outside_its_rule(draw, gap, margin):
    pair, = measured(draw, toys.pair(gap), [["A", "B", 2.0]])
    assert pair.distance == pytest.approx(gap, abs=1e-6)
    assert pair.margin == pytest.approx(margin, abs=1e-6)
    assert (pair.margin < 0) == (gap < 2.0)


@pytest.mark.parametrize("gap, rise", [(1.2, 2.1), (1.6, 1.7)])
def test_the_distance_is_euclidean_between_corners(draw, gap, rise):
    pair, = measured(draw, toys.pair(gap, rise), [["A", "B", 2.0]])
    assert pair.distance == pytest.approx(math.hypot(gap, rise - 0.5), abs=1e-6)


def test_touching_nets_are_0_apart(draw):
    pair, = measured(draw, toys.pair(0.0), [["A", "B", 0.5]])
    assert pair.distance == 0 and pair.margin == -0.5


@pytest.mark.parametrize("pairs", [[["A", "B", 0.5], ["A", "C", 1.8]], [["A", "C", 1.8], ["A", "B", 0.5]]])
def test_the_worst_margin_is_picked_in_either_order(draw, pairs):
    found = measured(draw, toys.three(), pairs)
    assert sorted(pair.margin for pair in found) == pytest.approx([0.2, 0.5])
    assert spacing.worst(found).second == "C"


@pytest.mark.parametrize("flip", [False, True])
def test_the_worst_margin_over_cells_is_picked_in_either_order(draw, flip):
    first = measured(draw, toys.three(), [["A", "B", 0.5], ["A", "C", 1.8]], "toy_three")
    second = measured(draw, toys.pair(2.1), [["A", "B", 2.0]], "toy_pair")
    worst = spacing.worst(second + first if flip else first + second)
    assert (worst.cell, worst.margin) == ("toy_pair", pytest.approx(0.1))


def test_an_empty_measurement_has_no_worst():
    with pytest.raises(spacing.SpacingError, match="no pair"):
        spacing.worst([])


# ---- tracing the nets --------------------------------------------------------

def test_a_gate_splits_one_activ_into_two_nets(draw):
    layout = spacing.Layout("toy", draw(toys.gate_split()))
    assert layout.distance("S", "D") == pytest.approx(0.45)
    assert layout.edges("S")["left"] == pytest.approx(0.6)
    assert layout.edges("D")["left"] == pytest.approx(1.65)


def test_a_net_reaches_its_diffusion_over_metal2_and_via1(draw):
    pair, = measured(draw, toys.over_metal2(), [["A", "R", 1.5]])
    assert pair.distance == pytest.approx(2.0)


def test_a_net_cut_off_at_its_second_via1_reaches_no_diffusion(draw):
    with pytest.raises(spacing.SpacingError, match="toy: net R reaches no diffusion"):
        measured(draw, toys.over_metal2(second_via=False), [["A", "R", 1.5]])


def test_a_missing_label_fails(draw):
    with pytest.raises(spacing.SpacingError, match="toy: net Z has no label over Metal1"):
        measured(draw, toys.pair(2.0), [["A", "Z", 2.0]])


def test_a_label_whose_contact_lands_on_poly_reaches_no_diffusion(draw):
    with pytest.raises(spacing.SpacingError, match="toy: net F reaches no diffusion"):
        measured(draw, toys.floating(), [["A", "F", 1.0]])


# ---- cell edges and the arrays -----------------------------------------------

@pytest.mark.parametrize("gap", [0.995, 1.005])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_the_edge_rule_on_every_edge(draw, side, gap):
    edge, array = measured(draw, toys.near(side, gap), [["T", "edge", 1.0]])
    assert (edge.distance, edge.where) == (pytest.approx(gap), f"{side} edge")
    assert (edge.margin < 0) == (gap < 1.0)
    assert (array.distance, array.rule) == (pytest.approx(2 * gap), 2.0)
    assert (array.margin < 0) == (gap < 1.0)


# T sits midway along its side, so R0 and MX meet alike beside, and R0 and MY alike above
FACING = {
    "right":  ("beside", ("R0", "MX"),   ("MY", "R180"), 16),
    "left":   ("beside", ("MY", "R180"), ("R0", "MX"),   16),
    "top":    ("above",  ("R0", "MY"),   ("MX", "R180"), 32),
    "bottom": ("above",  ("MX", "R180"), ("R0", "MY"),   32),
}


@pytest.mark.parametrize("side", list(FACING))
def test_the_array_brings_two_bits_close_only_where_their_sides_face(draw, side):
    layout = spacing.Layout("toy", draw(toys.near(side, 0.3)))
    found = layout.array("T")
    least = min(distance for distance, *_ in found)
    assert least == pytest.approx(0.6)
    closest = [(flips, i, j) for distance, flips, i, j in found if distance < least + 1e-6]
    how, lower, upper, count = FACING[side]
    for flips, i, j in closest:
        (x1, y1, _), (x2, y2, _) = spacing.SLOTS[i], spacing.SLOTS[j]
        assert (x2 - x1, y2 - y1) == ((1, 0) if how == "beside" else (0, 1))
        assert flips[i] in lower and flips[j] in upper, (flips, i, j)
    assert len(found) == 32 * 6 and len(closest) == count


# ---- missing and garbled inputs ----------------------------------------------

def test_missing_or_broken_gds_fails(draw, tmp_path):
    with pytest.raises(spacing.SpacingError, match="missing; run make layouts"):
        spacing.Layout("toy", tmp_path / "none.gds")
    (tmp_path / "text.gds").write_text("not a GDS\n")
    with pytest.raises(spacing.SpacingError, match="text.gds"):
        spacing.Layout("toy", tmp_path / "text.gds")
    with pytest.raises(spacing.SpacingError, match="holds no cell other"):
        spacing.Layout("other", draw(toys.pair(2.0)))
    with pytest.raises(spacing.SpacingError, match="prBoundary"):
        spacing.Layout("toy", draw(toys.pair(2.0), boundary=None))
    with pytest.raises(spacing.SpacingError, match="prBoundary"):
        spacing.Layout("toy", draw(toys.pair(2.0), boundary=(0, 0, toys.WIDTH, 4.0)))


def copied(tmp_path, old=None, new=None):
    """A project copy with the package, the inverter's folder and its built GDS, old replaced by new in cell.toml."""
    shutil.copytree(ROOT / "elmwatch", tmp_path / "elmwatch", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells" / INVERTER, tmp_path / "cells" / INVERTER)
    path = tmp_path / "cells" / INVERTER / "cell.toml"
    if old is not None:
        assert old in path.read_text()
        path.write_text(path.read_text().replace(old, new))
    return tmp_path


@pytest.mark.parametrize("new, words", [
    ('pairs  = [["Y", "edge", 1.0]', "cell.toml"),
    ('pairs  = [["Y", 1.0]]',        "is not \\[net, net"),
    ('pairs  = [["Y", "Q", 1.0]]',   "Q, which the schematic lacks"),
])
def test_a_garbled_cell_toml_fails(tmp_path, new, words):
    folder = copied(tmp_path, NO_PAIR, new) / "cells"
    with pytest.raises(spacing.SpacingError, match=words):
        spacing.stated(INVERTER, folder)


def test_an_unknown_cell_is_refused(tmp_path):
    with pytest.raises(spacing.SpacingError, match=f"no cell 'nocell' in .*, which holds {INVERTER}$"):
        spacing.stated("nocell", copied(tmp_path) / "cells")


def test_a_cell_without_pairs_is_refused():
    with pytest.raises(spacing.SpacingError, match=f"{INVERTER} states no spacing pair: combinational"):
        spacing.stated(INVERTER)


# ---- the built inverter ------------------------------------------------------

def test_the_inverter_output_clears_the_edges_as_drawn(built_gds):
    cell = generators.inv_1()
    output = next(port.rect for port in cell.ports if port.name == "Y")
    pieces = []
    for kind, diffusion in cell.shapes:
        if kind not in ("hvndiff", "hvpdiff"):
            continue
        gates = [rect for fet, rect in cell.shapes if fet in ("hvnfet", "hvpfet") and diffusion.covers(rect)]
        for cut, contact in cell.shapes:
            if cut in ("hvndc", "hvpdc") and diffusion.covers(contact) and output.covers(contact):
                left = max([gate.x2 for gate in gates if gate.x2 <= contact.x1], default=diffusion.x1)
                right = min([gate.x1 for gate in gates if gate.x1 >= contact.x2], default=diffusion.x2)
                pieces.append((left, diffusion.y1, right, diffusion.y2))
    assert len(pieces) == 2
    drawn = {"left":   min(piece[0] for piece in pieces),
             "right":  cell.width - max(piece[2] for piece in pieces),
             "bottom": min(piece[1] for piece in pieces),
             "top":    TEMPLATE.height - max(piece[3] for piece in pieces)}
    assert spacing.Layout(INVERTER, built_gds(INVERTER)).edges("Y") == pytest.approx(drawn, abs=1e-6)


# ---- command line ------------------------------------------------------------

def command(folder, *words):
    return subprocess.run([sys.executable, "-m", "elmwatch.spacing", *words], cwd=folder, capture_output=True, text=True)


def with_gds(folder, built_gds):
    (folder / "build" / "gds").mkdir(parents=True)
    shutil.copy(built_gds(INVERTER), folder / "build" / "gds")
    return folder


def test_the_command_prints_each_pair_and_the_worst_margin_last(tmp_path, built_gds):
    folder = with_gds(copied(tmp_path, NO_PAIR, 'pairs  = [["Y", "edge", 0.1], ["VSS", "Y", 0.3]]'), built_gds)
    done = command(folder, INVERTER)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().splitlines()
    margins = [float(line.split()[5]) for line in lines[1:-1]]
    assert len(margins) == 3 and all(line.startswith(INVERTER) for line in lines[1:-1])
    assert lines[-1] == f"worst_margin_um = {min(margins):.4f}"


@pytest.mark.parametrize("new, words", [
    (NO_PAIR,                       "states no spacing pair"),
    ('pairs  = [["Y", "A", 0.5]]',  "net A reaches no diffusion"),
    ('pairs  = [["Y", "A", 0.5]',   "cell.toml"),
])
def test_the_command_refuses_in_one_line(tmp_path, built_gds, new, words):
    done = command(with_gds(copied(tmp_path, NO_PAIR, new), built_gds), INVERTER)
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and words in done.stderr, done.stderr


@pytest.mark.parametrize("words", [["nocell"], [INVERTER, "nocell"], ["nocell", INVERTER]])
def test_the_command_refuses_an_unknown_cell_in_one_line(tmp_path, built_gds, words):
    done = command(with_gds(copied(tmp_path, NO_PAIR, 'pairs  = [["Y", "edge", 0.1]]'), built_gds), *words)
    assert done.returncode == 1 and done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("spacing: no cell 'nocell' in ") and INVERTER in lines[0], done.stderr


@pytest.mark.parametrize("word", ["--help", "-h"])
def test_the_command_prints_its_usage_for_help(word):
    done = command(ROOT, word)
    assert done.returncode == 0 and done.stderr == ""
    assert done.stdout.startswith("usage: elmwatch.spacing"), done.stdout
    assert "worst_margin_um" not in done.stdout


def test_the_command_needs_a_cell():
    done = command(ROOT)
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.strip().splitlines()[-1] == "elmwatch.spacing: error: the following arguments are required: CELL"


def test_the_command_refuses_a_missing_gds(tmp_path):
    done = command(copied(tmp_path, NO_PAIR, 'pairs  = [["Y", "edge", 0.1]]'), INVERTER, "--build", "nothing")
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and "run make layouts" in done.stderr, done.stderr


# ---- nets of the extracted netlist -----------------------------------------------

EXTRACTED = """* toy, extracted by Magic
.subckt toy_1 A Y VDD VSS
X0 y_inner A VSS VSS sg13_hv_nmos w=0.64u l=0.45u
Cw0 y_inner Y 1e-16
.ends toy_1
"""


def test_pair_nets_of_the_extracted_cell_hold_whatever_their_case(tmp_path):
    path = tmp_path / "toy_1.spice"
    path.write_text(EXTRACTED)
    nets = spacing.netlist_nets(path, "toy_1")
    spacing.held_in("toy_1", [["Y_inner", "A", 1.0], ["Y", "edge", 1.0]], nets, path)


@pytest.mark.parametrize("text, pairs, words", [
    (EXTRACTED,                          [["y_inner", "td_node", 1.0]], "td_node is no net"),
    (EXTRACTED.replace("toy_1", "toy_2"), [["A", "Y", 1.0]],            "no whole .subckt toy_1"),
    (EXTRACTED.replace(".ends toy_1", ""), [["A", "Y", 1.0]],            "no whole .subckt toy_1"),
])
def test_a_pair_net_missing_from_the_netlist_fails(tmp_path, text, pairs, words):
    path = tmp_path / "toy_1.spice"
    path.write_text(text)
    with pytest.raises(spacing.SpacingError, match=words):
        spacing.held_in("toy_1", pairs, spacing.netlist_nets(path, "toy_1"), path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="netlist"):
        spacing.netlist_nets(tmp_path / "none.spice", "toy_1")


# ---- the flop against its generator ----------------------------------------------

def test_the_flop_td_node_edge_distances_are_the_drawn_ones(built_gds):
    from elmwatch import settoff
    cell = settoff.settoff_1()
    rects = [rect for region in cell.placement.regions if region.net == "td_node" for rect in region.rects]
    drawn = {"left": min(rect.x1 for rect in rects), "right": cell.width - max(rect.x2 for rect in rects),
             "bottom": min(rect.y1 for rect in rects), "top": TEMPLATE.height - max(rect.y2 for rect in rects)}
    measured = spacing.Layout(settoff.NAME, built_gds(settoff.NAME)).edges("td_node")
    assert measured == pytest.approx(drawn, abs=0.001)
