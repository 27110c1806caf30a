# ----------------------------------------------------------------------------
# schematic_drawing.py    cell layouts drawn from schematic and column order
# ----------------------------------------------------------------------------

import collections
import dataclasses
import heapq
import itertools
import math
from pathlib import Path

import klayout.db as db

from . import cellfile
from .characterise import CharacteriseError, netlist
from .layout import Cell, Port, Rect
from .template import TEMPLATE, snap

T    = TEMPLATE
RULE = T.rules

CUT        = RULE["Cnt.a"]
ENCLOSURE  = RULE["Cnt.c"]
TO_GATE    = RULE["Cnt.f"]
ACTIVE_GAP = RULE["Act.b"]
POLY_CAP   = RULE["Gat.c"]
POLY_ACT   = RULE["Gat.d"]
PC_ACT     = RULE["Cnt.e"]
PC_PAD     = CUT / 2 + RULE["Cnt.d"]
WIRE       = RULE["M1.a"]
SPACE      = RULE["M1.b"]
ENDCAP     = RULE["M1.c1"]
VIA        = RULE["V1.a"]
M2_SPACE   = RULE["Mn.b"]
LONG, SHORT = T.landing()

HALF      = WIRE / 2
PAD       = CUT / 2 + ENDCAP
SIDE      = CUT / 2 + TO_GATE               # contact centre to gate edge
HOLD      = CUT / 2 + ENCLOSURE             # contact centre to the diffusion end
ROUTE     = T.metal1_pitch                  # least pitch of filler columns
M2_WIDTH  = 0.23                            # Mn.a 0.20 grown so that a one-row jumper meets M2.d

# ---- rows of the Metal1 grid ---------------------------------------------------

# Inside the cell the wiring keeps its own rows, far enough apart that a Via1 landing clears
# a wire on the next row; the outer ones are template tracks, where the pins lie.
ROW_Y        = (0.84, 1.26, 1.645, 2.01, 2.375, 2.74, 3.105, 3.47, 3.835, 4.20)
ROWS         = tuple(range(len(ROW_Y)))
NMOS_ROWS    = (0, 1)
CHANNEL_ROWS = (2, 3, 4)
PMOS_ROWS    = (6, 7, 8, 9)
# runs along the channel and the cut rows cost more, so that long nets take the rows over the pmos
ROW_WEIGHT   = (1.5, 2.0, 2.0, 2.0, 2.0, 1.2, 2.0, 1.0, 1.0, 1.5)
PIN_ROWS     = tuple(j for j in ROWS if any(abs(ROW_Y[j] - T.metal1_track(k)) < 1e-9 for k in T.metal1_tracks))

SUPPLIES  = {"VSS": "n", "VDD": "p"}

# ---- Metal2 and route costs ------------------------------------------------------

# Jumpers keep to half the Metal2 tracks, so that the block router has the rest, and span
# two rows or more, since two Via1 one row apart break V1.b.
VIA_COST  = 0.3
SPARE     = 1.0                             # a Via1 on a track outside the planned half
M2_COST   = 0.25                            # a row of Metal2, cheaper than Metal1 across the channel
RISE      = 1.5                             # a row of Metal1 in the vertical
SPANS     = (2, 3)                          # rows of one Metal2 step


class DrawError(ValueError):
    pass


def track(j):
    return ROW_Y[j]


# ---- schematic -----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    w:      float
    l:      float

    @property
    def ends(self):
        return (self.drain, self.source)


def value(text):
    """A SPICE size in um."""
    try:
        return snap(netlist.number(text) * 1e6)
    except CharacteriseError as error:
        raise DrawError(f"size {text!r} is not a number: {error}") from error


def read_schematic(path, name):
    """{name: Device} of the cell's subcircuit; refuses what the generator cannot draw."""
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DrawError(f"{path}: {error}") from error
    devices, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == name
        elif words[0].upper() == ".ENDS":
            inside = False
        elif inside and words[0][0].upper() == "M":
            if len(words) < 6:
                raise DrawError(f"{path}: device line {line!r} is garbled")
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            kind = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}.get(words[5])
            if kind is None:
                raise DrawError(f"{words[0]}: model {words[5]} is no thick-oxide MOS")
            if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
                raise DrawError(f"{words[0]}: only single devices of one finger are drawn")
            try:
                w, l = value(params["w"]), value(params["l"])
            except KeyError as error:
                raise DrawError(f"{words[0]}: no {error.args[0]} given") from error
            if words[4] != {"n": "VSS", "p": "VDD"}[kind]:
                raise DrawError(f"{words[0]}: body on {words[4]}, and only rail bodies are drawn")
            devices[words[0]] = Device(words[0], kind, words[1], words[2], words[3], w, l)
    if not devices:
        raise DrawError(f"{path} holds no device of {name}")
    return devices


# ---- placement -----------------------------------------------------------------

@dataclasses.dataclass
class Gate:
    slot:   int
    device: Device
    x:      float
    y1:     float = 0.0
    y2:     float = 0.0
    left:   str = ""
    right:  str = ""

    @property
    def x1(self):
        return snap(self.x - self.device.l / 2)

    @property
    def x2(self):
        return snap(self.x + self.device.l / 2)


@dataclasses.dataclass
class Region:
    """A contacted piece of diffusion: one net, one contact column, the rows a cut may take."""
    band:  str
    net:   str
    x:     float
    rects: list
    rows:  tuple
    gates: tuple


def orient(devices):
    """(left net, right net, shares with the left neighbour) for each device of one band, None for none.

    Each device may be turned; the turns that share the most diffusion win."""
    best = []                      # per device: {turn: (score, previous turn)}
    for index, device in enumerate(devices):
        if device is None:
            best.append(None)
            continue
        options = {}
        for turn in (0, 1):
            left = device.ends[turn]
            before = best[index - 1] if index else None
            if not before:
                options[turn] = (0, None)
                continue
            previous = devices[index - 1]
            scores = [(score + (previous.ends[1 - back] == left), back) for back, (score, _) in before.items()]
            options[turn] = max(scores)
        best.append(options)
    found, turn = [None] * len(devices), None
    for index in range(len(devices) - 1, -1, -1):
        if best[index] is None:
            turn = None
            continue
        if turn is None:
            turn = max(best[index], key=lambda key: best[index][key])
        device = devices[index]
        left, right = device.ends[turn], device.ends[1 - turn]
        back = best[index][turn][1]
        shared = back is not None and devices[index - 1].ends[1 - back] == left
        found[index] = (left, right, shared)
        turn = back
    return found


def edge_clearances(description):
    """{net: least distance in um} of the cell description's spacing pairs against the cell edge."""
    found = {}
    for first, second, distance in description["spacing"]["pairs"]:
        if second == cellfile.EDGE:
            found[first] = max(found.get(first, 0.0), float(distance))
    return found


def clearance_of(device, edges):
    """The greatest edge clearance of the nets on a device's diffusion, 0 for none."""
    if device is None:
        return 0.0
    return max((edges[net] for net in device.ends if net in edges), default=0.0)


def band_span(device, clearance=0.0):
    """(y1, y2) of a device's diffusion, reaching the channel-side row so that signals leave it short.

    Devices on a net with an edge clearance keep their diffusion that far from the bottom and top edges."""
    w = device.w
    if device.kind == "n":
        anchor, low, top = track(NMOS_ROWS[-1]), max(T.nmos_band[0], clearance), T.nmos_band[1]
        y2 = max(anchor + CUT / 2 + ENCLOSURE, low + w)
        y1 = y2 - w
        fits = y2 <= top + 1e-9 and y1 <= anchor - CUT / 2 - ENCLOSURE + 1e-9
    else:
        anchor, low, top = track(PMOS_ROWS[0]), T.pmos_band[0], min(T.pmos_band[1], T.height - clearance)
        y1 = min(anchor - CUT / 2 - ENCLOSURE, top - w)
        y2 = y1 + w
        fits = y1 >= low - 1e-9 and y2 >= anchor + CUT / 2 + ENCLOSURE - 1e-9
    if not fits:
        raise DrawError(f"{device.name}: w {w:g} um does not fit its band"
                        + (f" {clearance!r} um clear of the cell edges" if clearance else ""))
    return snap(y1), snap(y2)


def on_track(x):
    """The first Metal2 track at or right of x, so that a node's cut takes a Via1 straight up."""
    first = T.metal2_track(0)
    return snap(first + T.metal2_pitch * math.ceil((x - first) / T.metal2_pitch - 1e-9))


class Placement:
    """Gate positions, diffusion and contact regions of both bands."""

    def __init__(self, devices, slots, straight=(), edges=None):
        self.straight = frozenset(straight)
        missing = [name for slot in slots for name in slot if name and name not in devices]
        placed = [name for slot in slots for name in slot if name]
        if missing or sorted(placed) != sorted(devices):
            raise DrawError(f"placement and schematic differ: missing {missing}, "
                            f"unplaced {sorted(set(devices) - set(placed))}")
        self.slots = [{band: devices[name] if name else None for band, name in zip("np", slot)} for slot in slots]
        for index, slot in enumerate(self.slots):
            if slot["n"] is None and slot["p"] is None:
                raise DrawError(f"slot {index} holds no device")
            for band, device in slot.items():
                if device and device.kind != band:
                    raise DrawError(f"slot {index}: {device.name} stands in the {band}mos place")
            if slot["n"] and slot["p"] and slot["n"].gate != slot["p"].gate and min(slot["n"].l, slot["p"].l) < 2 * PC_PAD:
                raise DrawError(f"slot {index}: gate too short for a poly contact")
        self.sides = {band: orient([slot[band] for slot in self.slots]) for band in "np"}
        self.edges = dict(edges or {})
        self.clearance = {band: [clearance_of(slot[band], self.edges) for slot in self.slots] for band in "np"}
        self.gates = {band: {} for band in "np"}
        self.regions = []
        self.place()
        self.mend()

    # ---- x positions ----

    def state(self, band, boundary):
        left = self.sides[band][boundary - 1] if boundary > 0 else None
        right = self.sides[band][boundary] if boundary < len(self.slots) else None
        if left and right:
            return "shared" if right[2] else "break"
        return "end" if left else "start" if right else "none"

    def span(self, band, index):
        return band_span(self.slots[index][band], self.clearance[band][index])

    def tabbed(self, band, net, indices):
        """A supply contact whose devices do not reach the rail-side row gets a tab of diffusion that does."""
        if SUPPLIES.get(net) != band:
            return False
        row = track(NMOS_ROWS[0] if band == "n" else PMOS_ROWS[-1])
        return any(not (y1 <= row - HOLD + 1e-9 and y2 >= row + HOLD - 1e-9) for y1, y2 in (self.span(band, i) for i in indices))

    def margin(self, net):
        """Least distance of a net's diffusion from the side edges."""
        return max(T.edge_active, self.edges.get(net, 0.0))

    def wall(self, nets):
        """A column that joins a straight net in both bands sits on a Metal2 track, so that a jumper takes it up."""
        return len(nets) == 2 and nets["n"] == nets["p"] and nets["n"] in self.straight

    def place(self):
        ends = {"n": -math.inf, "p": -math.inf}
        last = {"n": None, "p": None}
        previous = None
        self.columns, self.contacts = [], []
        for boundary in range(len(self.slots) + 1):
            states = {band: self.state(band, boundary) for band in "np"}
            lefts, sides = [], {}
            for band in "np":
                if states[band] in ("shared", "break", "end"):
                    gate = previous[band]
                    indices = [boundary - 1] + ([boundary] if states[band] == "shared" else [])
                    sides[band] = HOLD + POLY_ACT if self.tabbed(band, gate.right, indices) else SIDE
                    lefts.append(gate.x2 + sides[band])
            left = snap(max(lefts)) if lefts else None
            if left is not None and self.wall({band: previous[band].right for band in "np"
                                               if states[band] in ("shared", "break", "end")}):
                left = on_track(left)
            needs = []
            for band in "np":
                if states[band] == "break":
                    needs.append(left + HOLD + ACTIVE_GAP + HOLD)
                elif states[band] == "start":
                    first = self.margin(self.sides[band][boundary][0]) + HOLD
                    needs.append(max(first, ends[band] + ACTIVE_GAP + HOLD))
                if states[band] in ("break", "start"):
                    net = self.sides[band][boundary][0]
                    sides[band] = HOLD + POLY_ACT if self.tabbed(band, net, [boundary]) else SIDE
            right = left
            if needs and (left is None or max(needs) > left + 1e-9):
                right = max(needs) if left is None else max(max(needs), left + ROUTE)
            right = snap(right) if right is not None else None
            if right is not None and right != left and self.wall({band: self.sides[band][boundary][0] for band in "np"
                                                                   if states[band] in ("break", "start")}):
                right = on_track(right)

            placed = {}
            for band in "np":
                if states[band] in ("shared", "break", "end"):
                    self.contacts.append((band, left, boundary - 1, boundary if states[band] == "shared" else None))
                    ends[band] = left + HOLD
                    last[band] = previous[band].right
                if states[band] in ("start", "break"):
                    placed[band] = right
                    self.contacts.append((band, right, None, boundary))
                elif states[band] == "shared":
                    placed[band] = left
            self.columns += [x for x in (left, right) if x is not None]
            if boundary == len(self.slots):
                break
            slot = self.slots[boundary]
            x = snap(max(placed[band] + sides[band] + slot[band].l / 2 for band in "np" if slot[band]))
            current = {}
            for band in "np":
                device = slot[band]
                if device is None:
                    continue
                gate = Gate(boundary, device, x)
                gate.y1, gate.y2 = self.span(band, boundary)
                gate.left, gate.right = self.sides[band][boundary][:2]
                self.gates[band][boundary] = gate
                current[band] = gate
            previous = current
            self.columns.append(x)
        self.right = max(ends[band] + self.margin(last[band]) for band in "np")
        self.sites = math.ceil((self.right - 1e-9) / T.site_width)
        self.width = T.width_of(self.sites)

    def mend(self):
        """Diffusion of every contact region; a wider side keeps Gat.d from the narrower gate."""
        for band, x, before, after in self.contacts:
            left = self.gates[band][before] if before is not None else None
            right = self.gates[band][after] if after is not None else None
            net = left.right if left else right.left
            gates = [gate for gate in (left, right) if gate]
            low, high = max(gate.y1 for gate in gates), min(gate.y2 for gate in gates)
            x1 = left.x2 if left else x - HOLD
            x2 = right.x1 if right else x + HOLD
            rects = [Rect.of(x1, low, x2, high)]
            for gate, other in ((left, right), (right, left)):
                if gate and other and (gate.y1 < other.y1 or gate.y2 > other.y2):
                    rects.append(Rect.of(x1 if gate is left else x1 + POLY_ACT, gate.y1,
                                         x2 - POLY_ACT if gate is left else x2, gate.y2))
            if SUPPLIES.get(net) == band:
                row = NMOS_ROWS[0] if band == "n" else PMOS_ROWS[-1]
                if self.tabbed(band, net, [gate.slot for gate in gates]):
                    y = track(row)
                    rects.append(Rect.of(x - HOLD, min(y - HOLD, low), x + HOLD, max(y + HOLD, high)))
                rows = (row,)
            else:
                rows = self.cut_rows(band, low, high)
            self.regions.append(Region(band, net, x, rects, rows, tuple(gates)))

    @staticmethod
    def cut_rows(band, y1, y2):
        rows = NMOS_ROWS if band == "n" else PMOS_ROWS
        return tuple(j for j in rows if track(j) - CUT / 2 - ENCLOSURE >= y1 - 1e-9 and track(j) + CUT / 2 + ENCLOSURE <= y2 + 1e-9)

    # ---- shapes ----

    def diffusion(self):
        found = []
        for band in "np":
            fet = "hvnfet" if band == "n" else "hvpfet"
            for gate in self.gates[band].values():
                found.append((fet, Rect.of(gate.x1, gate.y1, gate.x2, gate.y2)))
        for region in self.regions:
            kind = "hvndiff" if region.band == "n" else "hvpdiff"
            found += [(kind, rect) for rect in region.rects]
        return found

    def active(self):
        return [rect for _, rect in self.diffusion()]

    def columns_of_gates(self):
        """{slot: (nmos gate, pmos gate)} with None where a band is empty."""
        return {index: (self.gates["n"].get(index), self.gates["p"].get(index)) for index in range(len(self.slots))}


# ---- gate terminals --------------------------------------------------------------

def gap(a, b):
    return math.hypot(max(0.0, a.x1 - b.x2, b.x1 - a.x2), max(0.0, a.y1 - b.y2, b.y1 - a.y2))


def square(x, y, half):
    return Rect.of(x - half, y - half, x + half, y + half)


@dataclasses.dataclass
class GateTerminal:
    net:     str
    x:       float
    rows:    tuple
    gates:   tuple          # the Gate of each band this poly serves
    split:   bool = False

    def poly(self, chosen):
        """Poly of the column for the rows whose contacts were drawn."""
        found = []
        n = next((gate for gate in self.gates if gate.device.kind == "n"), None)
        p = next((gate for gate in self.gates if gate.device.kind == "p"), None)
        top = max((track(j) + PC_PAD for j in chosen), default=-math.inf)
        bottom = min((track(j) - PC_PAD for j in chosen), default=math.inf)
        if n:
            reach = n.y2 + POLY_CAP if p and not self.split else max(n.y2 + POLY_CAP, top)
            found.append(Rect.of(n.x1, n.y1 - POLY_CAP, n.x2, reach))
        if p:
            reach = p.y1 - POLY_CAP if n and not self.split else min(p.y1 - POLY_CAP, bottom)
            found.append(Rect.of(p.x1, reach, p.x2, p.y2 + POLY_CAP))
        if n and p and not self.split:
            narrow = min(n.device.l, p.device.l) / 2
            found.append(Rect.of(self.x - narrow, n.y2, self.x + narrow, p.y1))
        return found


def gate_terminals(placement):
    found = []
    active = placement.active()
    for index, (n, p) in placement.columns_of_gates().items():
        if n and p and n.device.gate == p.device.gate:
            terminals = [GateTerminal(n.device.gate, n.x, CHANNEL_ROWS, (n, p))]
        elif n and p:
            terminals = [GateTerminal(n.device.gate, n.x, (CHANNEL_ROWS[0],), (n,), True),
                         GateTerminal(p.device.gate, p.x, (CHANNEL_ROWS[-1],), (p,), True)]
        else:
            gate = n or p
            terminals = [GateTerminal(gate.device.gate, gate.x, CHANNEL_ROWS, (gate,))]
        for terminal in terminals:
            rows = []
            for j in terminal.rows:
                cut = square(terminal.x, track(j), CUT / 2)
                if any(gap(cut, rect) < PC_ACT - 1e-9 for rect in active):
                    continue
                # poly that touches active is this column's own gate; the rest keeps Gat.d
                if any(0 < gap(piece, rect) < POLY_ACT - 1e-9 for piece in terminal.poly([j]) for rect in active):
                    continue
                rows.append(j)
            if terminal.split and len(rows) != len(terminal.rows):
                raise DrawError(f"{terminal.gates[0].device.name}: the split gate's poly contact at row "
                                f"{terminal.rows[0]} is too near active (Cnt.e)")
            if not rows:
                raise DrawError(f"{terminal.gates[0].device.name}: no channel row takes its poly contact")
            terminal.rows = tuple(rows)
            found.append(terminal)
    return found


# ---- routing grid ----------------------------------------------------------------

def jumper_tracks(placement, tracks):
    """The tracks under signal contact columns, then others clear of them, up to half of all tracks."""
    columns = {snap(region.x) for region in placement.regions if region.net not in SUPPLIES}
    chosen = [x for x in tracks if snap(x) in columns]
    budget = len(tracks) // 2
    if len(chosen) > budget:
        raise DrawError(f"{len(chosen)} signal contact columns on Metal2 tracks, more than half of {len(tracks)}")
    for x in tracks[1::2] + tracks[0::2]:
        if len(chosen) >= budget:
            break
        if x not in chosen and all(abs(x - other) > T.metal2_pitch + 1e-9 for other in chosen):
            chosen.append(x)
    return sorted(chosen)


class Grid:
    """Metal1 nodes on columns and tracks, Via1 on the segments that bracket a jumper track, and what clashes."""

    def __init__(self, placement, width, banned=()):
        self.width = width
        columns = sorted(set(snap(x) for x in placement.columns))
        filled = []
        for x1, x2 in zip(columns, columns[1:]):
            filled.append(x1)
            count = int((x2 - x1 + 1e-9) / ROUTE) - 1
            filled += [snap(x1 + (x2 - x1) * k / (count + 1)) for k in range(1, count + 1)]
        filled.append(columns[-1])
        self.x = filled
        self.index = {x: index for index, x in enumerate(self.x)}
        tracks = T.metal2_tracks(width)
        self.jumper_tracks = [x for x in tracks if x not in banned]
        planned = set(jumper_tracks(placement, tracks))
        self.via_cost = {t: VIA_COST + (0.0 if x in planned else SPARE) for t, x in enumerate(tracks)}
        self.pin_tracks = tracks[0::2]
        # a via lands on a column that sits on its track, or on the Metal1 between two columns
        self.vias, self.column_vias = {}, collections.defaultdict(list)
        for t, x in enumerate(tracks):
            if x not in self.jumper_tracks:
                continue
            on = [c for c, column in enumerate(self.x) if abs(column - x) < 1e-9]
            between = [c for c in range(len(self.x) - 1)
                       if self.x[c] - HALF <= x - LONG / 2 + 1e-9 and x + LONG / 2 <= self.x[c + 1] + HALF + 1e-9]
            if on:
                self.vias[t] = (x, on[0], None)
                self.column_vias[on[0]].append(t)
            elif between:
                c = between[0]
                self.vias[t] = (x, c, c + 1)
                self.column_vias[c].append(t)
        # columns that carry a Via1 straight up cross the channel in Metal2 only
        self.closed = {("v", c, r) for _, c, other in self.vias.values() if other is None
                       for r in range(NMOS_ROWS[-1], PMOS_ROWS[0])}
        self.footprints = {}
        self.cache = {}

    def column(self, x):
        return self.index[snap(x)]

    def build(self, pads):
        """Footprints of every element, then the pairs closer than their layer's space."""
        self.pads = set(pads)
        rows, columns = ROWS, range(len(self.x))
        prints = self.footprints
        for c in columns:
            x = self.x[c]
            for r in rows:
                y = track(r)
                prints[("n", c, r)] = [("m1", Rect.of(x - HALF, y - HALF, x + HALF, y + HALF))]
                if ("n", c, r) in self.pads:
                    prints[("c", c, r)] = [("m1", Rect.of(x - PAD, y - HALF, x + PAD, y + HALF))]
                if c + 1 < len(self.x):
                    prints[("h", c, r)] = [("m1", Rect.of(x, y - HALF, self.x[c + 1], y + HALF))]
                if r < rows[-1]:
                    prints[("v", c, r)] = [("m1", Rect.of(x - HALF, y, x + HALF, track(r + 1)))]
            prints[("s", c)] = [("m1", Rect.of(x - HALF, 0, x + HALF, track(rows[0])))]
            prints[("t", c)] = [("m1", Rect.of(x - HALF, track(rows[-1]), x + HALF, T.height))]
        for t, (xt, c, other) in self.vias.items():
            for r in rows:
                y = track(r)
                # a Via1 straight on a cut would leave a piece of Metal1 under M1.d
                if other is not None or ("n", c, r) not in self.pads:
                    prints[("V", t, r)] = [("m1", Rect.of(xt - LONG / 2, y - SHORT / 2, xt + LONG / 2, y + SHORT / 2)),
                                           ("m2", Rect.of(xt - M2_WIDTH / 2, y - LONG / 2, xt + M2_WIDTH / 2, y + LONG / 2))]
                prints[("m", t, r)] = [("m2", Rect.of(xt - M2_WIDTH / 2, y - M2_WIDTH / 2, xt + M2_WIDTH / 2, y + M2_WIDTH / 2))]
                if r < rows[-1]:
                    prints[("e", t, r)] = [("m2", Rect.of(xt - M2_WIDTH / 2, y, xt + M2_WIDTH / 2, track(r + 1)))]
                for span in SPANS:
                    if r + span <= rows[-1]:
                        prints[("E", t, r, span)] = [("m2", Rect.of(xt - M2_WIDTH / 2, y, xt + M2_WIDTH / 2, track(r + span)))]
        for c in columns[:-1]:
            for r in PIN_ROWS:
                pin = self.pin_rect(c, r)
                if pin:
                    prints[("P", c, r)] = [("m1", pin)]
        self.clash = {key: set() for key in prints}
        spaces = {"m1": SPACE, "m2": M2_SPACE}
        flat = sorted(((rect.x1, layer, rect, key) for key, shapes in prints.items() for layer, rect in shapes),
                      key=lambda item: item[0])
        reach = max(rect.x2 - rect.x1 for _, _, rect, _ in flat) + max(spaces.values())
        for i, (x1, layer, rect, key) in enumerate(flat):
            for x2, other_layer, other, other_key in flat[i + 1:]:
                if x2 > rect.x2 + reach:
                    break
                if other_layer == layer and other_key != key and gap(rect, other) < spaces[layer] - 1e-9:
                    self.clash[key].add(other_key)
                    self.clash[other_key].add(key)

    def pin_rect(self, c, r):
        x1, x2, y = self.x[c], self.x[c + 1], track(r)
        rect = Rect.of(x1 - HALF, y - SHORT / 2, x2 + HALF, y + SHORT / 2)
        if rect.area < T.pin_area - 1e-9:
            return None
        if any(rect.x1 <= t - LONG / 2 + 1e-9 and t + LONG / 2 <= rect.x2 + 1e-9 for t in self.pin_tracks):
            return rect
        return None

    def neighbours(self, node, net):
        kind = node[0]
        if kind == "n":
            _, c, r = node
            weight = ROW_WEIGHT[r]
            if c + 1 < len(self.x):
                yield ("h", c, r), ("n", c + 1, r), (self.x[c + 1] - self.x[c]) * weight
            if c > 0:
                yield ("h", c - 1, r), ("n", c - 1, r), (self.x[c] - self.x[c - 1]) * weight
            if r < ROWS[-1] and ("v", c, r) not in self.closed:
                yield ("v", c, r), ("n", c, r + 1), (track(r + 1) - track(r)) * RISE
            if r > ROWS[0] and ("v", c, r - 1) not in self.closed:
                yield ("v", c, r - 1), ("n", c, r - 1), (track(r) - track(r - 1)) * RISE
            for t in self.column_vias.get(c, ()):
                if ("V", t, r) in self.footprints:
                    yield ("V", t, r), ("m", t, r), self.via_cost[t]
            if net == "VSS" and r == ROWS[0]:
                yield ("s", c), "rail", 0.2
            if net == "VDD" and r == ROWS[-1]:
                yield ("t", c), "rail", 0.2
            for pin in (("P", c, r), ("P", c - 1, r)):
                if pin in self.footprints:
                    yield None, pin, 0.0
        elif kind == "m":
            _, t, r = node
            if ("V", t, r) in self.footprints:
                yield ("V", t, r), ("n", self.vias[t][1], r), self.via_cost[t]
            for span in SPANS:
                if r + span <= ROWS[-1]:
                    yield ("E", t, r, span), ("m", t, r + span), M2_COST * span
                if r - span >= ROWS[0]:
                    yield ("E", t, r - span, span), ("m", t, r - span), M2_COST * span

    def adjacency(self, net):
        """Neighbour lists of every node for one kind of net, made once."""
        kind = net if net in SUPPLIES else ""
        if kind not in self.cache:
            nodes = [("n", c, r) for c in range(len(self.x)) for r in ROWS] + [("m", t, r) for t in self.vias for r in ROWS]
            self.cache[kind] = {node: list(self.neighbours(node, kind)) for node in nodes}
        return self.cache[kind]

    def parts(self, key):
        """The elements that one element brings with it."""
        if key[0] == "P":
            _, c, r = key
            return [key, ("n", c, r), ("n", c + 1, r), ("h", c, r)]
        if key[0] == "V":
            _, t, r = key
            _, c, d = self.vias[t]
            return [key, ("n", c, r)] + ([("n", d, r), ("h", c, r)] if d is not None else [])
        return [key]


# ---- router ----------------------------------------------------------------------

@dataclasses.dataclass
class Net:
    name:      str
    terminals: list          # each a list of candidate nodes
    kinds:     list          # "cut", "gate" or "pin" for each terminal
    supply:    bool = False


# (first present-cost factor, its growth a round, history added a round) tried in turn
SCHEDULES = ((0.5, 1.08, 0.3), (0.5, 1.05, 0.5), (1.0, 1.1, 0.2))
ROUNDS    = 300
TRIES     = 4                               # routings, each with fewer spare Metal2 tracks


class Router:
    """Negotiated routing: nets may overlap at first, and the cost of shared ground rises until none is left."""

    def __init__(self, grid, nets):
        self.grid, self.nets = grid, {net.name: net for net in nets}
        self.log = []
        self.reset(SCHEDULES[0])

    def reset(self, schedule):
        self.present, self.growth, self.step = schedule
        self.history = collections.defaultdict(float)
        self.pressure = collections.defaultdict(collections.Counter)
        self.taken = {name: set() for name in self.nets}
        self.realised = {name: set() for name in self.nets}
        self.factor = self.present
        self.current = set()
        # a terminal with one place for its cut holds that place from the start
        for net in self.nets.values():
            for candidates, kind in zip(net.terminals, net.kinds):
                if kind != "pin" and len(candidates) == 1:
                    self.occupy(net.name, [candidates[0], ("c",) + candidates[0][1:]], +1)

    # ---- cost of ground ----

    def occupy(self, name, keys, sign):
        for key in keys:
            for near in self.grid.clash[key] | {key}:
                counter = self.pressure[near]
                counter[name] += sign
                if counter[name] <= 0:
                    del counter[name]

    def price(self, key, name):
        total = 0.0
        for part in self.grid.parts(key):
            counter = self.pressure.get(part)
            others = (len(counter) - (name in counter)) if counter else 0
            total += (1.0 + self.history[part]) * (1.0 + self.factor * others) - 1.0
        return total

    def free(self, key, name):
        """No other net lies on the element or too near it."""
        return set(self.pressure.get(key, ())) <= {name}

    def place_of(self, node, name):
        if node == "rail":
            return None, (0.0 if name == "VSS" else T.height)
        kind, index, r = node
        if kind == "m":
            return self.grid.vias[index][0], track(r)
        if kind == "P":
            return (self.grid.x[index] + self.grid.x[index + 1]) / 2, track(r)
        return self.grid.x[index], track(r)

    def search(self, name, sources, targets):
        """Least-cost path from any source to any target, as (nodes, edges), sources first."""
        places = [self.place_of(node, name) for node in targets]
        xs = [x for x, _ in places if x is not None] or [0.0, self.grid.width]
        ys = [y for _, y in places]
        box = (min(xs), min(ys), max(xs), max(ys))

        def guess(node):
            x, y = self.place_of(node, name)
            if x is None:
                return 0.0
            return max(0.0, box[0] - x, x - box[2]) + 0.6 * max(0.0, box[1] - y, y - box[3])

        best = {node: 0.0 for node in sources}
        back = {}
        queue = [(guess(node), order, node) for order, node in enumerate(sorted(sources))]
        heapq.heapify(queue)
        counter = itertools.count(len(queue))
        neighbours = self.grid.adjacency(name)
        while queue:
            _, _, node = heapq.heappop(queue)
            cost = best[node]
            if node in targets:
                nodes, edges = [node], []
                while node in back:
                    node, edge = back[node]
                    nodes.append(node)
                    if edge:
                        edges.append(edge)
                return nodes[::-1], edges
            if node == "rail" or node[0] == "P":
                continue
            for edge, after, step in neighbours[node]:
                if after[0] == "P" and after not in targets:
                    continue
                # a second Via1 one row from the net's own would break V1.b
                if edge and edge[0] == "V" and {("V", edge[1], edge[2] - 1), ("V", edge[1], edge[2] + 1)} & self.current:
                    continue
                total = cost + step + (self.price(edge, name) if edge else 0.0)
                if after != "rail":
                    total += self.price(after, name)
                    if after in targets and after[0] == "n":
                        total += self.price(("c",) + after[1:], name)
                if total < best.get(after, math.inf) - 1e-12:
                    best[after] = total
                    back[after] = (node, edge)
                    heapq.heappush(queue, (total + guess(after), next(counter), after))
        return None

    # ---- one net ----

    def route(self, net):
        keys, realised = set(), set()
        self.current = keys

        def take(nodes, edges):
            for key in nodes + edges:
                if key != "rail":
                    keys.update(self.grid.parts(key))

        candidates = {node: index for index, terminal in enumerate(net.terminals) for node in terminal}
        if net.supply:
            for terminal in net.terminals:
                owned = {key for key in keys if key[0] == "n"}
                found = self.search(net.name, set(terminal), {"rail"} | (owned - set(terminal)))
                if found is None:
                    raise DrawError(f"{net.name}: a contact cannot reach the rail")
                take(*found)
                realised |= {node for node in found[0] if node in terminal}
                keys.update(("c",) + node[1:] for node in realised if node[0] == "n")
        else:
            start = next(index for index, kind in enumerate(net.kinds) if kind != "pin")
            joined, tree = {start}, set(net.terminals[start])
            while len(joined) < len(net.terminals):
                targets = {node for node, index in candidates.items() if index not in joined}
                found = self.search(net.name, tree, targets)
                if found is None:
                    raise DrawError(f"{net.name}: a terminal cannot be reached")
                nodes, edges = found
                take(nodes, edges)
                reached = candidates[nodes[-1]]
                joined.add(reached)
                realised |= {node for node in (nodes[0], nodes[-1]) if node in candidates}
                keys.update(("c",) + node[1:] for node in realised if node[0] == "n")
                tree |= {node for node in nodes if node[0] in "nm"}
                if net.kinds[reached] != "pin":
                    tree |= set(net.terminals[reached])
        self.taken[net.name], self.realised[net.name] = keys, realised

    def overlaps(self):
        """{element: nets} where a net's element lies too near another net's."""
        found = {}
        for name, keys in self.taken.items():
            for key in keys:
                counter = self.pressure[key]
                if len(counter) > 1 or (counter and name not in counter):
                    found.setdefault(key, set()).update(counter)
        return found

    def run(self, order, rounds=ROUNDS):
        """Rounds of rip-up and reroute under each schedule in turn, until no two nets overlap."""
        for schedule in SCHEDULES:
            self.reset(schedule)
            for round in range(rounds):
                for name in order:
                    self.occupy(name, self.taken[name], -1)
                    self.route(self.nets[name])
                    self.occupy(name, self.taken[name], +1)
                crowded = self.overlaps()
                self.log.append(len(crowded))
                if not crowded:
                    return len(self.log)
                for key in crowded:
                    self.history[key] += self.step
                self.factor *= self.growth
        worst = sorted({name for names in crowded.values() for name in names})
        raise DrawError(f"routing left overlaps after {len(self.log)} rounds between {', '.join(worst)}")

    @property
    def owner(self):
        return {key: name for name, keys in self.taken.items() for key in keys}

    @property
    def all_realised(self):
        return set().union(*self.realised.values())

    def tidy(self):
        """Join neighbouring pieces of one net, which would otherwise leave a notch."""
        owner = self.owner
        for key in list(self.grid.footprints):
            if key[0] not in "hve" or key in owner:
                continue
            _, c, r = key
            ends = {"h": (("n", c, r), ("n", c + 1, r)), "v": (("n", c, r), ("n", c, r + 1)),
                    "e": (("m", c, r), ("m", c, r + 1))}[key[0]]
            names = {owner.get(end) for end in ends}
            if len(names) == 1 and None not in names:
                name = names.pop()
                if self.free(key, name):
                    self.taken[name].add(key)
                    self.occupy(name, [key], +1)


# ---- finishing the Metal1 --------------------------------------------------------------

UNIT         = 0.001
NOTCH_PASSES = 4


def region_of(rects):
    found = db.Region()
    for rect in rects:
        found.insert(db.Box(round(rect.x1 / UNIT), round(rect.y1 / UNIT), round(rect.x2 / UNIT), round(rect.y2 / UNIT)))
    return found.merged()


def metal1_of(grid, keys):
    return [rect for key in keys if key in grid.footprints for layer, rect in grid.footprints[key] if layer == "m1"]


def grow(router, name):
    """Lengthen any piece of one net's Metal1 that is under M1.d by a free neighbouring grid step."""
    grid = router.grid
    for _ in range(20):
        region = region_of(metal1_of(grid, router.taken[name]))
        small = [polygon for polygon in region.each() if polygon.area() * UNIT * UNIT < RULE["M1.d"] - 1e-9]
        if not small:
            return True
        polygon = small[0]
        nodes = [key for key in sorted(router.taken[name]) if key[0] == "n" and polygon.bbox().contains(
            db.Point(round(grid.x[key[1]] / UNIT), round(track(key[2]) / UNIT)))]
        steps = []
        for _, c, r in nodes:
            steps += [(("v", c, r), ("n", c, r + 1)), (("v", c, r - 1), ("n", c, r - 1)),
                      (("h", c, r), ("n", c + 1, r)), (("h", c - 1, r), ("n", c - 1, r))]
        for edge, node in steps:
            if edge in grid.footprints and node in grid.footprints and edge not in grid.closed \
                    and all(router.free(key, name) for key in (edge, node)):
                router.taken[name] |= {edge, node}
                router.occupy(name, [edge, node], +1)
                break
        else:
            return False
    return False


def short_jumpers(router, name):
    """Trade a one-row Metal2 jumper, whose two Via1 break V1.b, for Metal1 beside it where that is free."""
    grid, keys = router.grid, router.taken[name]
    for key in sorted(key for key in keys if key[0] == "V"):
        _, t, r = key
        above = ("V", t, r + 1)
        if above not in keys or track(r + 1) - track(r) >= VIA + RULE["V1.b"] - 1e-9:
            continue
        column = grid.vias[t][1]
        rise = ("v", column, r)
        if not (router.free(rise, name) and router.free(("n", column, r + 1), name)):
            return False
        ends = [("m", t, r), ("m", t, r + 1)]
        if any(("e", t, row) in keys for row in (r - 1, r + 1)):
            return False
        if any(key[0] == "E" and key[1] == t and key[2] <= r + 1 and key[2] + key[3] >= r for key in keys):
            return False
        dropped = [key, above, ("e", t, r)] + ends
        router.occupy(name, [part for part in dropped if part in keys], -1)
        keys -= set(dropped)
        added = [rise, ("n", column, r + 1)]
        router.occupy(name, [part for part in added if part not in keys], +1)
        keys |= set(added)
    return True


def on_grid(box, step=5):
    """The box grown outward to the 5 nm manufacturing grid."""
    return db.Box(step * math.floor(box.left / step), step * math.floor(box.bottom / step),
                  step * math.ceil(box.right / step), step * math.ceil(box.top / step))


def notch_box(pair):
    """The gap between two facing edges, kept to the stretch where both run; the bounding box otherwise."""
    a, b = pair.first, pair.second
    if a.dx() == 0 and b.dx() == 0:
        low, high = max(min(a.y1, a.y2), min(b.y1, b.y2)), min(max(a.y1, a.y2), max(b.y1, b.y2))
        if high > low:
            return db.Box(min(a.x1, b.x1), low, max(a.x1, b.x1), high)
    if a.dy() == 0 and b.dy() == 0:
        low, high = max(min(a.x1, a.x2), min(b.x1, b.x2)), min(max(a.x1, a.x2), max(b.x1, b.x2))
        if high > low:
            return db.Box(low, min(a.y1, b.y1), high, max(a.y1, b.y1))
    return pair.bbox()


def fill_notches(router):
    """Rectangles that close gaps under M1.b between pieces of one net, where no other net is near."""
    grid, found = router.grid, []
    space = round(SPACE / UNIT)
    whole = {name: region_of(metal1_of(grid, keys)) for name, keys in router.taken.items()}
    for name, region in whole.items():
        others = db.Region()
        for other, piece in whole.items():
            if other != name:
                others += piece
        near = others.sized(space - 1)
        # a fill may leave a narrower notch beside it, so the check runs again with the fills in
        for _ in range(NOTCH_PASSES):
            added = []
            # a hole of one net's Metal1 is closed whole
            for hole in region.holes().each():
                if near.interacting(db.Region(hole)).is_empty():
                    added += [on_grid(piece.bbox()) for piece in hole.decompose_trapezoids()]
            for pair in region.space_check(space).each():
                box = on_grid(notch_box(pair))
                if box.width() == 0 or box.height() == 0:
                    continue
                if near.interacting(db.Region(box)).is_empty():
                    added.append(box)
            if not added:
                break
            for box in added:
                region.insert(box)
                found.append((name, Rect.of(box.left * UNIT, box.bottom * UNIT, box.right * UNIT, box.top * UNIT)))
            region.merge()
    return found


# ---- the cell ----------------------------------------------------------------------

def nets_of(placement, grid, terminals, pins):
    """Terminals of every net: contact regions, gate columns and the pin."""
    found = {}

    def add(name, nodes, kind):
        net = found.setdefault(name, Net(name, [], [], name in SUPPLIES))
        net.terminals.append(nodes)
        net.kinds.append(kind)

    for region in placement.regions:
        if not region.rows:
            raise DrawError(f"contact of {region.net} at x {region.x:g} has no row for a cut")
        add(region.net, [("n", grid.column(region.x), j) for j in region.rows], "cut")
    for terminal in terminals:
        add(terminal.net, [("n", grid.column(terminal.x), j) for j in terminal.rows], "gate")
    for name in pins:
        if name not in found:
            raise DrawError(f"pin {name} joins no device")
        add(name, [key for key in grid.footprints if key[0] == "P"], "pin")
    return found


def order_of(nets, grid):
    """Supplies first, then the nets of least spread."""
    def spread(net):
        xs = [grid.x[node[1]] for terminal, kind in zip(net.terminals, net.kinds) if kind != "pin" for node in terminal]
        return max(xs) - min(xs)
    supplies = [name for name in nets if nets[name].supply]
    return supplies + sorted((name for name in nets if not nets[name].supply), key=lambda name: (spread(nets[name]), name))


def routed(placement, terminals, pins):
    """Grid and router whose jumpers keep to half the Metal2 tracks; the least used spare tracks are given up in turn."""
    tracks = T.metal2_tracks(placement.width)
    banned = set()
    for _ in range(TRIES):
        grid = Grid(placement, placement.width, banned)
        pads = {("n", grid.column(region.x), j) for region in placement.regions for j in region.rows}
        pads |= {("n", grid.column(terminal.x), j) for terminal in terminals for j in terminal.rows}
        grid.build(pads)
        nets = nets_of(placement, grid, terminals, pins)
        router = Router(grid, list(nets.values()))
        router.run(order_of(nets, grid))
        used = collections.Counter(grid.vias[key[1]][0] for keys in router.taken.values() for key in keys if key[0] in "VmeE")
        excess = len(used) - len(tracks) // 2
        if excess <= 0:
            return grid, router
        spare = sorted((count, x) for x, count in used.items() if grid.via_cost[tracks.index(x)] > VIA_COST)
        banned |= {x for _, x in spare[:excess]}
    raise DrawError(f"jumpers take {len(used)} Metal2 tracks of {len(tracks)} after {TRIES} tries")


def described(name, folder=cellfile.CELLS):
    """The checked cell description, its faults raised as a DrawError."""
    try:
        return cellfile.read(name, folder)
    except cellfile.CellFileError as error:
        raise DrawError(f"{name}: {error}") from error


def draw(name, schematic, slots, straight=(), folder=cellfile.CELLS):
    """The cell as a layout.Cell, with the router's result kept on it for the tests."""
    devices = read_schematic(schematic, name)
    description = described(name, folder)
    placement = Placement(devices, slots, straight, edge_clearances(description))
    pins = [pin for pin in description["pin"] if pin["use"] not in ("power", "ground")]
    terminals = gate_terminals(placement)
    grid, router = routed(placement, terminals, [pin["name"] for pin in pins])
    router.tidy()
    for net in router.nets:
        if not short_jumpers(router, net):
            raise DrawError(f"{net}: a one-row Metal2 jumper cannot give way to Metal1")
        if not grow(router, net):
            raise DrawError(f"{net}: a piece of Metal1 stays under M1.d")
    owner, realised = router.owner, router.all_realised

    shapes = placement.diffusion()
    for terminal in terminals:
        column = grid.column(terminal.x)
        rows = [j for j in terminal.rows if ("n", column, j) in realised]
        shapes += [("poly", rect) for rect in terminal.poly(rows)]
        shapes += [("pc", square(terminal.x, track(j), CUT / 2)) for j in rows]
    for region in placement.regions:
        column = grid.column(region.x)
        cut = "hvndc" if region.band == "n" else "hvpdc"
        shapes += [(cut, square(region.x, track(j), CUT / 2)) for j in region.rows if ("n", column, j) in realised]

    shapes += [("metal1", rect) for _, rect in fill_notches(router)]
    ports, labels, named = [], [], set()
    # Magic puts a label that touches Metal2 on Metal2
    upper = [rect for key in owner if key[0] in "VmeE" and key in grid.footprints
             for layer, rect in grid.footprints[key] if layer == "m2"]
    by_name = {pin["name"]: pin for pin in pins}
    for key, net in sorted(owner.items(), key=lambda item: str(item[0])):
        if key[0] == "P":
            port = by_name[net]
            ports.append(Port(net, grid.footprints[key][0][1], port["direction"], port["use"]))
            continue
        if key not in grid.footprints:
            continue
        for layer, rect in grid.footprints[key]:
            shapes.append(("metal1" if layer == "m1" else "metal2", rect))
        if key[0] == "V":
            shapes.append(("via1", square(grid.vias[key[1]][0], track(key[2]), VIA / 2 + 0.005)))
        if key[0] == "n" and net not in SUPPLIES and net not in by_name and net not in named \
                and not any(gap(grid.footprints[key][0][1], rect) == 0 for rect in upper):
            labels.append((net, grid.footprints[key][0][1]))
            named.add(net)
    ports.sort(key=lambda port: list(by_name).index(port.name))
    cell = Cell(name, placement.sites, shapes, ports, labels=labels)
    cell.placement, cell.grid, cell.router = placement, grid, router
    return cell
