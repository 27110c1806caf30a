# ----------------------------------------------------------------------------
# spacing.py    redundant-node distances on the built GDS
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import itertools
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from . import cellfile
from .template import TEMPLATE

# ---- GDS layers as Magic writes them -----------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
LABEL    = (8, 25)
METAL2   = (10, 0)
VIA1     = (19, 0)
BOUNDARY = (189, 4)

# ---- flips that a row may give a cell, and the slots of an array -------------

ROWS  = (("R0", "MY"), ("MX", "R180"))
FLIPS = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180}
SLOTS = ((0, 0, "lower left"), (1, 0, "lower right"), (0, 1, "upper left"), (1, 1, "upper right"))


class SpacingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Pair:
    cell:     str
    first:    str
    second:   str
    distance: float
    rule:     float
    where:    str = ""

    @property
    def margin(self):
        return round(self.distance - self.rule, 4)

    def line(self):
        return (f"{self.cell:<20} {self.first:<14} {self.second:<14} {self.distance:11.4f} {self.rule:8.3f} "
                f"{self.margin:10.4f}  {self.where}").rstrip()


HEADER = f"{'cell':<20} {'net':<14} {'net or edge':<14} {'distance_um':>11} {'rule_um':>8} {'margin_um':>10}  where"


# ---- geometry ----------------------------------------------------------------

def point_gap(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    along = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length if length else 0.0
    along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def box_gap(a, b):
    return math.hypot(max(0, a.left - b.right, b.left - a.right), max(0, a.bottom - b.top, b.bottom - a.top))


def least(first, second):
    """Least Euclidean distance in database units between two regions; touching or overlapping gives 0."""
    if not first.interacting(second).is_empty():
        return 0.0
    best = math.inf
    for a in first.each():
        for b in second.each():
            if box_gap(a.bbox(), b.bbox()) >= best:
                continue
            # the regions do not interact, so no two edges cross
            for e in a.each_edge():
                for f in b.each_edge():
                    best = min(best, point_gap(e.p1, f), point_gap(e.p2, f), point_gap(f.p1, e), point_gap(f.p2, e))
    return best


# ---- one cell's layout -------------------------------------------------------

class Layout:
    """A cell's GDS, flattened, with its outline and the nets traced down from Metal1 labels."""

    def __init__(self, name, path):
        path = Path(path)
        if not path.is_file():
            raise SpacingError(f"{path} is missing; run make layouts first")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise SpacingError(f"{path}: {error}") from error
        top = layout.cell(name)
        if top is None:
            raise SpacingError(f"{path} holds no cell {name}")
        # regions read from the layout refer to it, so it is kept
        self.name, self.unit, self.nets, self.layout = name, layout.dbu, {}, layout

        def shapes(key, kind=db.Region):
            index = layout.find_layer(db.LayerInfo(*key))
            return kind() if index is None else kind(top.begin_shapes_rec(index))

        self.labels = shapes(LABEL, db.Texts)
        self.metal1, self.metal2 = shapes(METAL1).merged(), shapes(METAL2).merged()
        self.via1, self.cont = shapes(VIA1), shapes(CONT)
        self.diffusion = (shapes(ACTIV) - shapes(GATPOLY)).merged()

        boundary, height = shapes(BOUNDARY).bbox(), round(TEMPLATE.height / self.unit)
        if boundary.empty() or (boundary.left, boundary.bottom, boundary.top) != (0, 0, height):
            raise SpacingError(f"{path}: prBoundary {boundary} on {BOUNDARY} is not (0 0 width {TEMPLATE.height})")
        self.outline = db.Box(0, 0, boundary.right, height)

    def net(self, name):
        """The diffusion pieces that the Metal1 labelled name contacts, also over Via1 and Metal2."""
        if name in self.nets:
            return self.nets[name]
        labels = self.labels.with_text(name, False)
        metal1 = self.metal1.interacting(labels)
        if metal1.is_empty():
            raise SpacingError(f"{self.name}: net {name} has no label over Metal1 (GDS {LABEL[0]}/{LABEL[1]})")
        count = -1
        while metal1.count() != count:
            count = metal1.count()
            metal2 = self.metal2.overlapping(self.via1.overlapping(metal1))
            metal1 = self.metal1.overlapping(metal1 + self.via1.overlapping(metal2))
        diffusion = self.diffusion.overlapping(self.cont.overlapping(metal1))
        if diffusion.is_empty():
            raise SpacingError(f"{self.name}: net {name} reaches no diffusion through Metal1, Via1, Metal2 and Cont")
        self.nets[name] = diffusion
        return diffusion

    def distance(self, first, second):
        return round(least(self.net(first), self.net(second)) * self.unit, 6)

    def edges(self, name):
        """{side: distance} from the net's diffusion to each cell edge, 0 where it touches or crosses."""
        box, outline = self.net(name).bbox(), self.outline
        gaps = {"left": box.left - outline.left, "right": outline.right - box.right,
                "bottom": box.bottom - outline.bottom, "top": outline.top - box.top}
        return {side: round(max(0, gap) * self.unit, 6) for side, gap in gaps.items()}

    def array(self, name):
        """(distance, flips, first slot, second slot) for every two bits of every 2 by 2 array."""
        region, found = self.net(name), []
        width, height = self.outline.width(), self.outline.height()
        for lower, upper in (ROWS, ROWS[::-1]):
            for flips in itertools.product(lower, lower, upper, upper):
                bits = []
                for (column, row, _), flip in zip(SLOTS, flips):
                    turned = self.outline.transformed(FLIPS[flip])
                    move = db.Trans(column * width - turned.left, row * height - turned.bottom)
                    bits.append(region.transformed(move * FLIPS[flip]))
                for i, j in itertools.combinations(range(4), 2):
                    found.append((round(least(bits[i], bits[j]) * self.unit, 6), flips, i, j))
        return found


# ---- measurement -------------------------------------------------------------

def measure(name, gds, pairs):
    """A Pair for each stated pair, then one for each edge-ruled net on the arrays."""
    layout, found = Layout(name, gds), []
    for first, second, rule in pairs:
        if second == cellfile.EDGE:
            gaps = layout.edges(first)
            side = min(gaps, key=gaps.get)
            found.append(Pair(name, first, second, gaps[side], rule, f"{side} edge"))
        else:
            found.append(Pair(name, first, second, layout.distance(first, second), rule))
    for first, second, rule in pairs:
        if second == cellfile.EDGE:
            distance, flips, i, j = min(layout.array(first), key=lambda item: item[0])
            where = (f"array {' '.join(flips[:2])} under {' '.join(flips[2:])}, "
                     f"{SLOTS[i][2]} {flips[i]} to {SLOTS[j][2]} {flips[j]}")
            found.append(Pair(name, first, first, distance, 2 * rule, where))
    return found


def worst(pairs):
    if not pairs:
        raise SpacingError("no pair was measured")
    return min(pairs, key=lambda pair: pair.margin)


def stated(name, folder=cellfile.CELLS):
    """The spacing pairs of cells/NAME/cell.toml; a cell without any is refused."""
    try:
        spacing = cellfile.read(name, folder)["spacing"]
    except cellfile.CellFileError as error:
        raise SpacingError(str(error)) from error
    if not spacing["pairs"]:
        raise SpacingError(f"{name} states no spacing pair: {spacing.get('reason', '')}")
    return spacing["pairs"]


# ---- the extracted netlist ------------------------------------------------------

def netlist_nets(path, name):
    """Lower-case nets of .subckt name in an extracted netlist; Magic writes inner nets in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpacingError(f"netlist {path}: {error}") from error
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise SpacingError(f"netlist {path} holds no whole .subckt {name}")
    nets = set(found[1].lower().split())
    for line in found[2].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() == "x":
            nets.update(word.lower() for word in words[1:5])
        elif words and words[0][0].lower() == "c":
            nets.update(word.lower() for word in words[1:3])
    return nets


def held_in(name, pairs, nets, path):
    """Every net of the pairs must be a net of the extracted cell, so the figures are that circuit's."""
    named = {net for first, second, _ in pairs for net in (first, second) if net != cellfile.EDGE}
    if lost := sorted(net for net in named if net.lower() not in nets):
        raise SpacingError(f"{name}: {', '.join(lost)} is no net of the extracted netlist {path}")


# ---- command line ------------------------------------------------------------

def run(argv=None):
    parser = argparse.ArgumentParser(prog="elmwatch.spacing",
                                     description="Measures the spacing pairs of cells/CELL/cell.toml on the built GDS.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cells whose cell.toml states spacing pairs")
    parser.add_argument("--build", default="build", help="folder that holds gds/CELL.gds (default: build)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose nets the pairs must name (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    found = []
    for name in args.cells:
        pairs = stated(name)
        if args.netlist:
            held_in(name, pairs, netlist_nets(args.netlist, name), args.netlist)
        found += measure(name, Path(args.build) / "gds" / f"{name}.gds", pairs)
    print(HEADER)
    for pair in found:
        print(pair.line())
    print(f"worst_margin_um = {worst(found).margin:.4f}")
    return 0


def main(argv=None):
    try:
        return run(argv)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
