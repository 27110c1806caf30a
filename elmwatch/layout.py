# ----------------------------------------------------------------------------
# layout.py    cell descriptions and their template checks
# ----------------------------------------------------------------------------

import dataclasses
import tomllib

from .template import TEMPLATE, on_grid, snap

# ---- Magic types -----------------------------------------------------------

NDEVICE  = {"hvndiff", "hvndc", "hvnfet"}
PDEVICE  = {"hvpdiff", "hvpdc", "hvpfet"}
TIES     = {"hvpsd", "hvpsc", "hvnsd", "hvnsc"}
ACTIVE   = NDEVICE | PDEVICE | TIES
POLY     = {"poly", "pc", "hvnfet", "hvpfet"}
CONTACTS = {"hvndc", "hvpdc", "hvpsc", "hvnsc", "pc"}
METAL1   = {"metal1", "via1"} | CONTACTS
TYPES    = ACTIVE | POLY | METAL1 | {"metal2", "nwell"}

DIRECTIONS = {"input", "output", "inout"}
USES       = {"signal", "power", "ground", "clock"}
CLASSES    = {"CORE", "CORE WELLTAP", "CORE SPACER", "CORE TIEHIGH", "CORE TIELOW", "ENDCAP PRE", "ENDCAP POST"}


class DescriptionError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        for value in (self.x1, self.y1, self.x2, self.y2):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise DescriptionError(f"coordinate {value!r} is not a number")
            if not on_grid(value):
                raise DescriptionError(f"coordinate {value:g} is off the 0.005 um grid")
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise DescriptionError(f"rectangle {self.text()} is empty or inverted")

    @classmethod
    def of(cls, x1, y1, x2, y2):
        return cls(snap(x1), snap(y1), snap(x2), snap(y2))

    @property
    def area(self):
        return (self.x2 - self.x1) * (self.y2 - self.y1)

    def covers(self, other):
        return self.x1 <= other.x1 + 1e-9 and self.y1 <= other.y1 + 1e-9 and self.x2 >= other.x2 - 1e-9 and self.y2 >= other.y2 - 1e-9

    def text(self):
        return f"({self.x1:g} {self.y1:g} {self.x2:g} {self.y2:g})"

    def microns(self):
        return " ".join(f"{value:.3f}um" for value in (self.x1, self.y1, self.x2, self.y2))


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    rect: Rect
    direction: str = "input"
    use: str = "signal"


@dataclasses.dataclass
class Cell:
    name: str
    sites: int
    shapes: list
    ports: list
    lef_class: str = "CORE"
    psd: list = None
    labels: list = None

    @property
    def width(self):
        return TEMPLATE.width_of(self.sites)


# ---- reading a description file --------------------------------------------

def load(path):
    """A cell description from TOML, as the tests feed the writer."""
    try:
        data = tomllib.loads(open(path).read())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DescriptionError(f"{path}: {error}") from error
    return from_dict(data)


def from_dict(data):
    try:
        shapes = [(entry["type"], Rect(*entry["rect"])) for entry in data.get("shape", [])]
        ports = [Port(entry["name"], Rect(*entry["rect"]), entry.get("direction", "input"), entry.get("use", "signal"))
                 for entry in data.get("port", [])]
        psd = [Rect(*rect) for rect in data["psd"]] if "psd" in data else None
        return Cell(data["name"], data["sites"], shapes, ports, data.get("class", "CORE"), psd)
    except (KeyError, TypeError) as error:
        raise DescriptionError(f"garbled cell description: {error!r}") from error


# ---- template checks -------------------------------------------------------

def landing_fits(rect, x, y, t=TEMPLATE):
    long, short = t.landing()
    across = Rect.of(x - long / 2, y - short / 2, x + long / 2, y + short / 2)
    along = Rect.of(x - short / 2, y - long / 2, x + short / 2, y + long / 2)
    return rect.covers(across) or rect.covers(along)


def crossings(rect, width, t=TEMPLATE):
    """The Metal2 track crossings on the Metal1 tracks where a Via1 lands inside rect."""
    return [(x, t.metal1_track(j)) for x in t.metal2_tracks(width) for j in t.metal1_tracks
            if landing_fits(rect, x, t.metal1_track(j), t)]


def faults(cell, t=TEMPLATE):
    found = []
    if not isinstance(cell.name, str) or not cell.name.isidentifier():
        found.append(f"cell name {cell.name!r} is no identifier")
    if not isinstance(cell.sites, int) or isinstance(cell.sites, bool) or cell.sites < 1:
        return found + [f"sites {cell.sites!r} is no whole number of sites"]
    if cell.lef_class not in CLASSES:
        found.append(f"LEF class {cell.lef_class!r} is not one of {sorted(CLASSES)}")
    width = cell.width

    for kind, rect in cell.shapes:
        where = f"{kind} {rect.text()}"
        if kind not in TYPES:
            found.append(f"{where}: unknown Magic type")
            continue
        if rect.y1 < -t.rail_width / 2 - 1e-9 or rect.y2 > t.height + t.rail_width / 2 + 1e-9:
            found.append(f"{where}: leaves the cell height")
        if kind == "nwell":
            continue
        clearances = [(t.edge_active, "active", kind in ACTIVE), (t.edge_poly, "GatPoly", kind in POLY),
                      (t.edge_metal1, "Metal1", kind in METAL1 or kind == "metal2")]
        for edge, layer, applies in clearances:
            if applies and (rect.x1 < edge - 1e-9 or rect.x2 > width - edge + 1e-9):
                found.append(f"{where}: {layer} nearer than {edge:g} um to a side edge")
        if kind in NDEVICE and (rect.y1 < t.nmos_band[0] - 1e-9 or rect.y2 > t.nmos_band[1] + 1e-9):
            found.append(f"{where}: outside the nmos band {t.nmos_band}")
        if kind in PDEVICE and (rect.y1 < t.pmos_band[0] - 1e-9 or rect.y2 > t.pmos_band[1] + 1e-9):
            found.append(f"{where}: outside the pmos band {t.pmos_band}")
        if kind in {"hvpsd", "hvpsc"} and rect.y2 > t.nwell_y[0] - t.rules["NW.f1"] + 1e-9:
            found.append(f"{where}: P+ tie nearer than NW.f1 to NWell")
        if kind in {"hvnsd", "hvnsc"} and rect.y1 < t.nwell_y[0] + t.rules["NW.e1"] - 1e-9:
            found.append(f"{where}: N+ tie nearer than NW.e1 to the NWell edge")

    names = [port.name for port in cell.ports]
    if len(set(names)) < len(names):
        found.append(f"port names repeat: {names}")
    for port in cell.ports:
        where = f"port {port.name} {port.rect.text()}"
        if port.direction not in DIRECTIONS or port.use not in USES:
            found.append(f"{where}: direction {port.direction!r} or use {port.use!r} is unknown")
        if port.use in ("power", "ground"):
            found.append(f"{where}: rails come from the template, not the description")
            continue
        if port.rect.area < t.pin_area - 1e-9:
            found.append(f"{where}: pin of {port.rect.area:.4f} um2 is under {t.pin_area:g} um2")
        if not crossings(port.rect, width, t):
            found.append(f"{where}: covers no Metal2 track crossing with a Via1 landing")
        if port.rect.x1 < t.edge_metal1 - 1e-9 or port.rect.x2 > width - t.edge_metal1 + 1e-9:
            found.append(f"{where}: Metal1 nearer than {t.edge_metal1:g} um to a side edge")
    for rect in cell.psd or []:
        if rect.y1 < t.psd_band[0] - 1e-9 or rect.y2 > t.psd_band[1] + 1e-9:
            found.append(f"pSD hint {rect.text()}: outside the pSD band")

    metal1 = [rect for kind, rect in cell.shapes if kind in METAL1] + [port.rect for port in cell.ports]
    outline = Rect(0, 0, width, t.height)
    for net, rect in cell.labels or []:
        where = f"label {net!r} {rect.text()}"
        if not isinstance(net, str) or not net.isidentifier() or net in names or net in ("VDD", "VSS"):
            found.append(f"{where}: no internal net name")
        if not outline.covers(rect):
            found.append(f"{where}: outside the cell")
        elif not any(shape.covers(rect) for shape in metal1):
            found.append(f"{where}: not on one Metal1 shape")
    return found


def check(cell, t=TEMPLATE):
    if found := faults(cell, t):
        raise DescriptionError(f"{cell.name}: " + "; ".join(found))
    return cell
