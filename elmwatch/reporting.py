# ----------------------------------------------------------------------------
# reporting.py    Liberty reading and document parts of both reports
# ----------------------------------------------------------------------------

import bisect
import dataclasses
import math
import os
from pathlib import Path

from liberty.types import WithUnit

from elmwatch.characterise import CharacteriseError, liberty

SLEW      = 0.1
LOAD      = 0.011
KIT       = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_SHOWN = "$PDK_ROOT" / KIT
WRITTEN   = "written by elmwatch.characterise"
OWN_RUN   = ("``make lib``, which runs ``build/venv/bin/python -m elmwatch.characterise`` on build/extracted "
             "from ``signoff extract``, copied into lib/ by ``make views``")
KIT_RUN   = "the kit's Liberty as shipped"
RULE      = ".. " + "-" * 76

UNITS = {"time_unit":            "1ns",
         "voltage_unit":         "1v",
         "capacitive_load_unit": "1pf",
         "leakage_power_unit":   "1pw"}

THRESHOLDS = {"input_threshold_pct_rise":      50,
              "input_threshold_pct_fall":      50,
              "output_threshold_pct_rise":     50,
              "output_threshold_pct_fall":     50,
              "slew_lower_threshold_pct_rise": 20,
              "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80,
              "slew_upper_threshold_pct_fall": 80}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    own:  Path
    kit:  str


CORNERS = (Corner("typical", Path("lib") / "elmw_hv_typ_3p30V_25C.lib",  "sg13g2_stdcell_typ_1p20V_25C.lib"),
           Corner("slow",    Path("lib") / "elmw_hv_slow_3p00V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"))


@dataclasses.dataclass(frozen=True)
class Source:
    shown:   str
    run:     str
    vdd:     float
    temp:    float
    digest:  str
    figures: dict


# ---- reading ----------------------------------------------------------------

def fail(message):
    raise SystemExit(f"report: {message}")


def text(value):
    if isinstance(value, list):
        return "".join(text(part) for part in value)
    if isinstance(value, (int, float)):
        return f"{value:g}"
    return str(getattr(value, "value", value)).strip()


def number(value, where):
    if value is None:
        fail(f"{where} is missing")
    # the parser reads 7.2x as 7.2 with a unit
    if isinstance(value, WithUnit):
        fail(f"{where} is {str(value)!r}, not a number")
    try:
        found = float(getattr(value, "value", value))
    except (TypeError, ValueError):
        found = math.nan
    if not math.isfinite(found):
        fail(f"{where} is {text(value)!r}, not a number")
    return found


def one(found, what, where):
    if len(found) != 1:
        fail(f"{where} holds {len(found)} {what} where one is needed")
    return found[0]


def named(group, kind, name):
    return [child for child in group.get_groups(kind) if child.args and text(child.args[0]) == name]


def load(path):
    try:
        return liberty.read(path)
    except CharacteriseError as error:
        fail(error)


def check_header(library, where):
    for key, unit in UNITS.items():
        if text(library[key]).lower() != unit:
            fail(f"{where}: {key} is {text(library[key])!r}, not {unit}")
    for key, percent in THRESHOLDS.items():
        if number(library[key], f"{where}: {key}") != percent:
            fail(f"{where}: {key} is {text(library[key])}, not {percent}")


# ---- tables -----------------------------------------------------------------

def span(axis, value, where):
    """The index of the interval that holds value, and the fraction across it."""
    if len(axis) < 2 or any(upper <= lower for lower, upper in zip(axis, axis[1:])):
        fail(f"{where} is no rising axis of two or more points")
    if not axis[0] <= value <= axis[-1]:
        fail(f"{where} runs from {axis[0]:g} to {axis[-1]:g} and does not reach {value:g}")
    index = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def bilinear(slews, loads, values, slew, load, where="table"):
    row, down = span(slews, slew, f"{where} index_1")
    column, across = span(loads, load, f"{where} index_2")
    upper = (1 - across) * values[row][column] + across * values[row][column + 1]
    lower = (1 - across) * values[row + 1][column] + across * values[row + 1][column + 1]
    return (1 - down) * upper + down * lower


# ---- sources ----------------------------------------------------------------

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    return Path(root) / KIT


def ratio(own, kit, where):
    if kit == 0:
        fail(f"{where} of the kit's cell is zero and gives no ratio")
    return own / kit


# ---- document ---------------------------------------------------------------

def significant(value, digits=4):
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def volts(value):
    return f"{value:.2f}"


def heading(title, mark="="):
    return [title, mark * len(title), ""]


def list_table(widths, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def paragraph(*sentences):
    return [" ".join(sentences), ""]


def sources_section(pairs, last=5):
    rows = [["Corner", "Cells", "Supply and temperature", "File", "SHA-256, first 12", "Made by"]]
    for corner, own, kit in pairs:
        for side, found in (("elm-watch", own), ("kit", kit)):
            rows.append([corner.name, side, f"{volts(found.vdd)} V, {found.temp:g} C", found.shown,
                         f"``{found.digest}``", found.run])
    return (heading("2. Sources")
            + paragraph(f"The table names the file and the run behind every figure of sections 3 to {last}.")
            + list_table([10, 10, 14, 30, 12, 24], rows))
