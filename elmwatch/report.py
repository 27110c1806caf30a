# ----------------------------------------------------------------------------
# report.py    comparison of the first cells with the kit's
# ----------------------------------------------------------------------------

import hashlib
import sys
from pathlib import Path

from elmwatch import flop_report
from elmwatch.characterise import CharacteriseError, liberty
from elmwatch.reporting import (CORNERS, KIT_RUN, KIT_SHOWN, LOAD, OWN_RUN, RULE, SLEW, WRITTEN, Source, bilinear,
                                check_header, fail, heading, kit_folder, list_table, load, named, number, one,
                                paragraph, ratio, significant, sources_section, text, volts)

OUTPUT = Path("doc") / "reports" / "first-cells.rst"

PAIRS = (("Inverter", "elmw_hv_inv_1", "sg13g2_inv_1"),
         ("Buffer",   "elmw_hv_buf_1", "sg13g2_buf_1"))

# key, heading, unit, scale from the Liberty unit
COLUMNS = (("area",        "Area",                            "um2", 1),
           ("delay",       "Delay, mean",                     "ps",  1e3),
           ("rise",        "Delay, output rising",            "ps",  1e3),
           ("fall",        "Delay, output falling",           "ps",  1e3),
           ("capacitance", "Input capacitance of A",          "fF",  1e3),
           ("energy",      "Internal energy per toggle pair", "fJ",  1e3),
           ("leakage",     "Leakage",                         "pW",  1))


# ---- tables -----------------------------------------------------------------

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



# ---- document ---------------------------------------------------------------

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
    return flop_report.main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
