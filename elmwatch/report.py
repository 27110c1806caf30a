# ----------------------------------------------------------------------------
# report.py    comparison of the first cells with the kit's
# ----------------------------------------------------------------------------

import bisect
import dataclasses
import hashlib
import math
import os
import sys
from pathlib import Path

from liberty.types import WithUnit

from elmwatch.characterise import CharacteriseError, liberty

SLEW      = 0.1
LOAD      = 0.011
KIT       = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_SHOWN = "$PDK_ROOT" / KIT
OUTPUT    = Path("doc") / "reports" / "first-cells.rst"
WRITTEN   = "written by elmwatch.characterise"
OWN_RUN   = ("``make lib``, which runs ``build/venv/bin/python -m elmwatch.characterise`` on build/extracted "
             "from ``signoff extract``, copied into lib/ by ``make views``")
KIT_RUN   = "the kit's Liberty as shipped"
RULE      = ".. " + "-" * 76

PAIRS = (("Inverter", "elmw_hv_inv_1", "sg13g2_inv_1"),
         ("Buffer",   "elmw_hv_buf_1", "sg13g2_buf_1"))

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

# key, heading, unit, scale from the Liberty unit
COLUMNS = (("area",        "Area",                            "um2", 1),
           ("delay",       "Delay, mean",                     "ps",  1e3),
           ("rise",        "Delay, output rising",            "ps",  1e3),
           ("fall",        "Delay, output falling",           "ps",  1e3),
           ("capacitance", "Input capacitance of A",          "fF",  1e3),
           ("energy",      "Internal energy per toggle pair", "fJ",  1e3),
           ("leakage",     "Leakage",                         "pW",  1))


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


def at_point(parent, kind, where):
    group = one(parent.get_groups(kind), f"{kind} tables", where)
    where = f"{where} {kind}"
    try:
        slews, loads, values = liberty.read_table(group, where)
    except CharacteriseError as error:
        fail(error)
    return bilinear(slews, loads, values, SLEW, LOAD, where)


# ---- figures ----------------------------------------------------------------

def figures(library, name, where):
    """The figures of one cell, in Liberty units."""
    cell = one(named(library, "cell", name), f"cells {name}", where)
    where = f"{where}: {name}"
    source = one(named(cell, "pin", "A"), "pins A", where)
    output = one([pin for pin in cell.get_groups("pin") if text(pin["direction"]) == "output"], "output pins", where)
    arc = one([group for group in output.get_groups("timing") if text(group["related_pin"]) == "A"],
              "timing arcs from A", where)
    power = one([group for group in output.get_groups("internal_power") if text(group["related_pin"]) == "A"],
                "internal_power groups from A", where)
    rise, fall = (at_point(arc, f"cell_{edge}", where) for edge in ("rise", "fall"))
    return {"area":        number(cell["area"], f"{where} area"),
            "delay":       (rise + fall) / 2,
            "rise":        rise,
            "fall":        fall,
            "capacitance": number(source["capacitance"], f"{where} pin A capacitance"),
            "energy":      sum(at_point(power, f"{edge}_power", where) for edge in ("rise", "fall")),
            "leakage":     number(cell["cell_leakage_power"], f"{where} cell_leakage_power")}


def source(path, shown, run, names):
    library = load(path)
    check_header(library, shown)
    return Source(shown, run,
                  number(library["nom_voltage"], f"{shown}: nom_voltage"),
                  number(library["nom_temperature"], f"{shown}: nom_temperature"),
                  hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12],
                  {name: figures(library, name, shown) for name in names})


def own_source(path):
    found = source(path, Path(path).as_posix(), OWN_RUN, [pair[1] for pair in PAIRS])
    if WRITTEN not in Path(path).read_text().partition("\n")[0]:
        fail(f"{path} does not begin with the characteriser's line, so no run of make lib made it")
    return found


def kit_source(folder, name):
    return source(Path(folder) / name, (KIT_SHOWN / name).as_posix(), KIT_RUN, [pair[2] for pair in PAIRS])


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


def cells_section(typical, slow):
    rows = [["Function", "elm-watch cell", "Kit cell"], *([function, f"``{own}``", f"``{kit}``"]
                                                          for function, own, kit in PAIRS)]
    return (heading("1. Cells compared")
            + paragraph("elm-watch is a standard-cell library for the 3.3 V domain of IHP SG13G2.",
                        "This report sets its first two logic cells beside the kit's smallest cells of the same "
                        "function, at a typical and a slow corner.",
                        "The table pairs the cells.")
            + list_table([20, 40, 40], rows)
            + paragraph(f"The kit's cells are thin-oxide {typical[1].vdd:g} V cells, and the kit's slow corner "
                        f"is {slow[1].vdd:g} V and {slow[1].temp:g} C.",
                        f"The elm-watch cells are {typical[0].vdd:g} V thick-oxide cells.",
                        "The ratios in this report therefore give the cost of the 3.3 V domain rather than "
                        "the result of a like-for-like contest.")
            + paragraph(f"Delay and internal energy are read at one point, an input slew of {SLEW:g} ns on A "
                        f"and a load of {LOAD:g} pF on the output.",
                        "Both libraries measure slew from 20 to 80 % and delay at 50 % of the supply.",
                        "The figures come from bilinear interpolation in slew and load, which returns the table "
                        "entry itself where the point lies on the grid.",
                        "Delay is given for the rising output (cell_rise), the falling output (cell_fall) and "
                        "their mean.",
                        "The internal energy per toggle pair is rise_power plus fall_power of the arc from A.")
            + paragraph("All four files state time in ns, capacitance in pF, voltage in V and leakage in pW, "
                        "which puts internal energy in pJ.",
                        "The tables show delay in ps, capacitance in fF and energy in fJ, each to four "
                        "significant figures, and ratios to three."))


def sources_section(pairs, last=5):
    rows = [["Corner", "Cells", "Supply and temperature", "File", "SHA-256, first 12", "Made by"]]
    for corner, own, kit in pairs:
        for side, found in (("elm-watch", own), ("kit", kit)):
            rows.append([corner.name, side, f"{volts(found.vdd)} V, {found.temp:g} C", found.shown,
                         f"``{found.digest}``", found.run])
    return (heading("2. Sources")
            + paragraph(f"The table names the file and the run behind every figure of sections 3 to {last}.")
            + list_table([10, 10, 14, 30, 12, 24], rows))


def corner_section(section, corner, own, kit):
    rows = [["Cell", *(f"{title} ({unit})" for _, title, unit, _ in COLUMNS)]]
    for _, own_name, kit_name in PAIRS:
        mine, theirs = own.figures[own_name], kit.figures[kit_name]
        rows.append([f"``{own_name}``", *(significant(mine[key] * scale) for key, _, _, scale in COLUMNS)])
        rows.append([f"``{kit_name}``", *(significant(theirs[key] * scale) for key, _, _, scale in COLUMNS)])
        rows.append(["Ratio, elm-watch / kit",
                     *(significant(ratio(mine[key], theirs[key], f"{corner.name} {kit_name} {key}"), 3)
                       for key, *_ in COLUMNS)])
    return (heading(f"{section}. {corner.name.capitalize()} corner")
            + paragraph(f"The table gives the figures at the {corner.name} corner, from the two {corner.name} "
                        f"files of section 2.",
                        f"The elm-watch file is at {volts(own.vdd)} V and {own.temp:g} C, and the kit's at "
                        f"{volts(kit.vdd)} V and {kit.temp:g} C.",
                        "Each ratio row divides the elm-watch cell's figure by the kit cell's figure above it.")
            + list_table([22, 9, 10, 10, 10, 12, 14, 13], rows))


def reading_section(pairs):
    rows = [["Corner", "elm-watch supply (V)", "elm-watch C V^2 (fJ)", "Kit supply (V)", "Kit C V^2 (fJ)",
             "Ratio, elm-watch / kit"]]
    for corner, own, kit in pairs:
        mine, theirs = LOAD * own.vdd ** 2, LOAD * kit.vdd ** 2
        rows.append([corner.name, volts(own.vdd), significant(mine * 1e3),
                     volts(kit.vdd), significant(theirs * 1e3), significant(mine / theirs, 3)])
    return (heading("5. Reading the ratios")
            + paragraph("A ratio above one means that the elm-watch cell has more area, delay, input capacitance, "
                        "internal energy or leakage than the kit's cell at the same corner.",
                        "A ratio below one means less.")
            + paragraph("The internal energy leaves out the switching energy of the load.",
                        "Each rising output draws C V^2 from the supply to charge its load, and this energy "
                        "grows with the square of the supply.",
                        f"The table gives it at the stated load of {LOAD:g} pF.")
            + list_table([14, 17, 17, 17, 17, 18], rows))


def document(pairs):
    (_, typical_own, typical_kit), (_, slow_own, slow_kit) = pairs
    title = "First cells against the kit"
    lines = [RULE,
             ".. first-cells.rst    written by elmwatch.report from lib/ and the kit's Liberty; do not edit",
             RULE, "",
             "=" * len(title), title, "=" * len(title), ""]
    lines += cells_section((typical_own, typical_kit), (slow_own, slow_kit))
    lines += sources_section(pairs)
    for section, (corner, own, kit) in enumerate(pairs, start=3):
        lines += corner_section(section, corner, own, kit)
    lines += reading_section(pairs)
    return "\n".join(lines).rstrip() + "\n"


def sources():
    folder = kit_folder()
    return [(corner, own_source(corner.own), kit_source(folder, corner.kit)) for corner in CORNERS]


def main(argv=None):
    if argv:
        fail(f"takes no arguments, got {' '.join(argv)}")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(document(sources()))
    print(f"wrote {OUTPUT}")
    # flop_report reads this module's helpers, so it is imported only here
    from elmwatch import flop_report
    return flop_report.main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
