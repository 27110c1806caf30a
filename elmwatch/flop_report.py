# ----------------------------------------------------------------------------
# flop_report.py    comparison of the SETTOFF flop with the kit's
# ----------------------------------------------------------------------------

import dataclasses
import hashlib
import itertools
import sys
from pathlib import Path

from liberty.parser import parse_boolean_function

from elmwatch import reporting
from elmwatch.characterise import CharacteriseError, liberty
from elmwatch.reporting import fail, named, number, one, paragraph, significant, text, volts

OWN_CELL  = "elmw_hv_settoff_1"
KIT_FLOP  = "sg13g2_dfrbpq_1"
CLOCK     = "CLK"
OUTPUT    = Path("doc") / "reports" / "settoff-against-kit.rst"
PLAN_AREA = 177.8
INPUTS    = ("Q1", "Q2", "Q3")

# every slew of the report is read at the same point
POINT = {"input_net_transition":         reporting.SLEW,
         "input_transition_time":        reporting.SLEW,
         "constrained_pin_transition":   reporting.SLEW,
         "related_pin_transition":       reporting.SLEW,
         "total_output_net_capacitance": reporting.LOAD}

TEMPLATES = ("lu_table_template", "power_lut_template")


@dataclasses.dataclass(frozen=True)
class Instance:
    net:  str
    cell: str
    pins: dict


@dataclasses.dataclass(frozen=True)
class Voter:
    name:      str
    instances: tuple


# the last instance drives the voter's output
SMALLEST = Voter("NAND voter",
                 (Instance("pair",   "sg13g2_nand2_1", {"A": "Q1", "B": "Q2"}),
                  Instance("third",  "sg13g2_o21ai_1", {"A1": "Q1", "A2": "Q2", "B1": "Q3"}),
                  Instance("X",      "sg13g2_nand2_1", {"A": "pair", "B": "third"})))
AND_OR   = Voter("AND-OR voter",
                 (Instance("both",   "sg13g2_and2_1",  {"A": "Q1", "B": "Q2"}),
                  Instance("either", "sg13g2_or2_1",   {"A": "Q1", "B": "Q2"}),
                  Instance("X",      "sg13g2_a21o_1",  {"A1": "Q3", "A2": "either", "B1": "both"})))
VOTERS   = (SMALLEST, AND_OR)

# key, heading, unit, scale from the Liberty unit, compared by ratio or difference
FLOP_ROWS = (("area",    "Area",                                   "um2", 1,   "ratio"),
             ("rise",    "Clock to Q, Q rising",                   "ps",  1e3, "ratio"),
             ("fall",    "Clock to Q, Q falling",                  "ps",  1e3, "ratio"),
             ("setup",   "Setup of D to the rising CLK edge",      "ps",  1e3, "difference"),
             ("hold",    "Hold of D after the rising CLK edge",    "ps",  1e3, "difference"),
             ("clock",   "Clock energy per CLK edge",              "fJ",  1e3, "ratio"),
             ("capture", "Q energy per capture pair",              "fJ",  1e3, "ratio"),
             ("leakage", "Leakage",                                "pW",  1,   "ratio"))

CHECK_ROWS = (("hold_falling", "Hold of D after the falling CLK edge", "ps", 1e3),
              ("high",         "Minimum CLK high width",               "ps", 1e3),
              ("low",          "Minimum CLK low width",                "ps", 1e3))

TMR_ROWS = (("area",    "Area",                      "um2", 1),
            ("clock",   "Clock energy per CLK edge", "fJ",  1e3),
            ("leakage", "Leakage",                   "pW",  1))


# ---- tables -----------------------------------------------------------------

def numbers(value, where):
    try:
        return liberty.numbers(value, where)
    except CharacteriseError as error:
        fail(error)


def templates(library, where):
    found = {}
    for kind in TEMPLATES:
        for group in library.get_groups(kind):
            name = text(group.args[0]) if group.args else ""
            if name in found:
                fail(f"{where} defines the table template {name!r} twice")
            found[name] = group
    return found


def axes(table, template, where):
    """The variables of a table's template and the table's indices, falling back to the template's."""
    name = text(template.args[0])
    if template["variable_1"] is None:
        fail(f"{where}: template {name} gives no variable_1")
    if template["variable_3"] is not None:
        fail(f"{where}: template {name} has three variables, and this report reads at most two")
    variables = [text(template[key]) for key in ("variable_1", "variable_2") if template[key] is not None]
    for variable in variables:
        if variable not in POINT:
            fail(f"{where}: template {name} has variable {variable!r}, which this report does not read")
    indices = []
    for position in range(1, len(variables) + 1):
        key = f"index_{position}"
        source = table if table[key] is not None else template
        if source[key] is None:
            fail(f"{where} has no {key} in the table or in template {name}")
        indices.append(numbers(source[key], f"{where} {key}"))
    return variables, indices


def read(library_templates, parent, kind, where):
    """One table of parent at the report's point: a scalar as it is, one index linearly, two bilinearly."""
    group = one(parent.get_groups(kind), f"{kind} tables", where)
    where = f"{where} {kind}"
    lines = group["values"]
    if lines is None:
        fail(f"{where} has no values")
    rows = [numbers(line, f"{where} values") for line in (lines if isinstance(lines, list) else [lines])]
    name = text(group.args[0]) if group.args else ""
    if name == "scalar":
        if [len(row) for row in rows] != [1]:
            fail(f"{where} is scalar but holds {sum(len(row) for row in rows)} values")
        return rows[0][0]
    if name not in library_templates:
        fail(f"{where} names template {name!r}, which the library does not define")
    variables, indices = axes(group, library_templates[name], where)
    point = [POINT[variable] for variable in variables]
    if len(variables) == 1:
        if len(rows) != 1 or len(rows[0]) != len(indices[0]):
            fail(f"{where} values are not one row of {len(indices[0])}")
        index, across = reporting.span(indices[0], point[0], f"{where} index_1")
        return (1 - across) * rows[0][index] + across * rows[0][index + 1]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        fail(f"{where} values are not {len(indices[0])} by {len(indices[1])}")
    return reporting.bilinear(indices[0], indices[1], rows, point[0], point[1], where)


def worse(library_templates, arc, where):
    """The larger of rise_constraint and fall_constraint, the one that binds."""
    return max(read(library_templates, arc, f"{edge}_constraint", where) for edge in ("rise", "fall"))


# ---- groups -----------------------------------------------------------------

def cell_of(library, name, where):
    return one(named(library, "cell", name), f"cells {name}", where)


def pin_of(cell, name, where):
    return one(named(cell, "pin", name), f"pins {name}", where)


def arc(pin, kind, where):
    found = [group for group in pin.get_groups("timing")
             if text(group["related_pin"]) == CLOCK and text(group["timing_type"]) == kind]
    return one(found, f"timing arcs {kind} from {CLOCK}", where)


def clock_power(pin, where):
    """The CLK pin's internal_power group without a when condition, the library's default for any state."""
    found = [group for group in pin.get_groups("internal_power") if group["when"] is None
             and (group["related_pin"] is None or text(group["related_pin"]) == CLOCK)]
    return one(found, "internal_power groups without when", where)


def output_power(pin, where):
    found = [group for group in pin.get_groups("internal_power") if text(group["related_pin"]) == CLOCK]
    return one(found, f"internal_power groups from {CLOCK}", where)


# ---- figures ----------------------------------------------------------------

def flop_figures(library, name, where):
    """The figures that both flops have, in Liberty units."""
    tables = templates(library, where)
    cell = cell_of(library, name, where)
    where = f"{where}: {name}"
    data, clock, output = (pin_of(cell, pin, where) for pin in ("D", CLOCK, "Q"))
    data_where, clock_where, output_where = (f"{where} pin {pin}" for pin in ("D", CLOCK, "Q"))
    launch = arc(output, "rising_edge", output_where)
    launch_where = f"{output_where} rising_edge"
    edge = clock_power(clock, clock_where)
    capture = output_power(output, output_where)
    return {"area":    number(cell["area"], f"{where} area"),
            "rise":    read(tables, launch, "cell_rise", launch_where),
            "fall":    read(tables, launch, "cell_fall", launch_where),
            "setup":   worse(tables, arc(data, "setup_rising", data_where), f"{data_where} setup_rising"),
            "hold":    worse(tables, arc(data, "hold_rising", data_where), f"{data_where} hold_rising"),
            "clock":   sum(read(tables, edge, f"{kind}_power", clock_where) for kind in ("rise", "fall")) / 2,
            "capture": sum(read(tables, capture, f"{kind}_power", output_where) for kind in ("rise", "fall")),
            "leakage": number(cell["cell_leakage_power"], f"{where} cell_leakage_power")}


def check_figures(library, where):
    """The falling-edge hold and the pulse widths, which only the SETTOFF flop states."""
    tables = templates(library, where)
    cell = cell_of(library, OWN_CELL, where)
    where = f"{where}: {OWN_CELL}"
    data_where, clock_where = f"{where} pin D", f"{where} pin {CLOCK}"
    width = arc(pin_of(cell, CLOCK, where), "min_pulse_width", clock_where)
    width_where = f"{clock_where} min_pulse_width"
    return {"hold_falling": worse(tables, arc(pin_of(cell, "D", where), "hold_falling", data_where),
                                  f"{data_where} hold_falling"),
            "high":         read(tables, width, "rise_constraint", width_where),
            "low":          read(tables, width, "fall_constraint", width_where)}


def output_function(cell, where):
    output = one([pin for pin in cell.get_groups("pin") if text(pin["direction"]) == "output"], "output pins", where)
    if output["function"] is None:
        fail(f"{where} output has no function")
    try:
        return parse_boolean_function(text(output["function"]))
    except Exception as error:
        fail(f"{where} function {text(output['function'])!r} does not parse: {error}")


def check_voter(library, voter, where):
    """Fails unless the voter, evaluated from the kit's own cell functions, gives the majority of its inputs."""
    functions = []
    for instance in voter.instances:
        place = f"{where}: {voter.name} {instance.net} {instance.cell}"
        function = output_function(cell_of(library, instance.cell, where), place)
        pins = {str(symbol) for symbol in function.free_symbols}
        if pins != set(instance.pins):
            fail(f"{place} reads pins {', '.join(sorted(pins))} but the voter connects "
                 f"{', '.join(sorted(instance.pins))}")
        functions.append(function)
    for bits in itertools.product((False, True), repeat=len(INPUTS)):
        nets = dict(zip(INPUTS, bits))
        for instance, function in zip(voter.instances, functions):
            if any(net not in nets for net in instance.pins.values()):
                fail(f"{where}: {voter.name} {instance.net} reads a net before it is driven")
            nets[instance.net] = bool(function.subs({symbol: nets[instance.pins[str(symbol)]]
                                                     for symbol in function.free_symbols}))
        if nets[voter.instances[-1].net] != (sum(bits) >= 2):
            shown = "".join(str(int(bit)) for bit in bits)
            fail(f"{where}: {voter.name} gives {int(nets[voter.instances[-1].net])} for {shown} on "
                 f"{', '.join(INPUTS)}, which is no majority")


def voter_figures(library, voter, where):
    check_voter(library, voter, where)
    cells = [cell_of(library, instance.cell, where) for instance in voter.instances]
    return {"area":    sum(number(cell["area"], f"{where}: {instance.cell} area")
                           for cell, instance in zip(cells, voter.instances)),
            "leakage": sum(number(cell["cell_leakage_power"], f"{where}: {instance.cell} cell_leakage_power")
                           for cell, instance in zip(cells, voter.instances))}


def tmr(flop, voter):
    """Three kit flops and one voter, the voter drawing no clock energy."""
    return {"area":    3 * flop["area"] + voter["area"],
            "clock":   3 * flop["clock"],
            "leakage": 3 * flop["leakage"] + voter["leakage"]}


# ---- sources ----------------------------------------------------------------

def source(path, shown, run, figures):
    library = reporting.load(path)
    reporting.check_header(library, shown)
    return reporting.Source(shown, run,
                            number(library["nom_voltage"], f"{shown}: nom_voltage"),
                            number(library["nom_temperature"], f"{shown}: nom_temperature"),
                            hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12],
                            figures(library, shown))


def own_source(path):
    found = source(path, Path(path).as_posix(), reporting.OWN_RUN,
                   lambda library, where: {"flop":   flop_figures(library, OWN_CELL, where),
                                           "checks": check_figures(library, where)})
    if reporting.WRITTEN not in Path(path).read_text().partition("\n")[0]:
        fail(f"{path} does not begin with the characteriser's line, so no run of make lib made it")
    return found


def kit_source(path, shown):
    return source(path, shown, reporting.KIT_RUN,
                  lambda library, where: {"flop": flop_figures(library, KIT_FLOP, where),
                                          **{voter.name: voter_figures(library, voter, where) for voter in VOTERS}})


def sources():
    folder = reporting.kit_folder()
    return [(corner, own_source(corner.own),
             kit_source(folder / corner.kit, (reporting.KIT_SHOWN / corner.kit).as_posix()))
            for corner in reporting.CORNERS]


# ---- document ---------------------------------------------------------------

def signed(value):
    shown = significant(value)
    return shown if shown.startswith("-") or shown == "0" else f"+{shown}"


def cell_list(voter):
    counts = {}
    for instance in voter.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    named_cells = [f"``{cell}``" + (f" x {count}" if count > 1 else "") for cell, count in counts.items()]
    return ", ".join(named_cells)


def netlist(voter):
    return ", ".join(f"{instance.net} = ``{instance.cell}`` ("
                     + ", ".join(f"{pin} {net}" for pin, net in instance.pins.items()) + ")"
                     for instance in voter.instances)


def flops_section(typical, slow, tmr_number):
    rows = [["Function", "elm-watch cell", "Kit cell"],
            ["D flop on the rising CLK edge", f"``{OWN_CELL}``", f"``{KIT_FLOP}``"],
            ["Majority voter of a TMR bit", "none", f"kit logic cells, section {tmr_number}"]]
    return (reporting.heading("1. Flops compared")
            + paragraph(f"``{OWN_CELL}`` is the SETTOFF flop of elm-watch.",
                        "It captures D on the rising CLK edge and drives Q, Error_SET and Error_SEU_bar.",
                        f"This report sets it beside ``{KIT_FLOP}``, the kit's smallest D flop, at a typical and a "
                        "slow corner, and beside a TMR bit built from three of the kit's flops.",
                        "The table pairs the cells.")
            + reporting.list_table([30, 35, 35], rows)
            + paragraph(f"The kit's flop is a thin-oxide {typical[1].vdd:g} V cell with an active-low RESET_B, and "
                        f"the kit's slow corner is {slow[1].vdd:g} V and {slow[1].temp:g} C.",
                        "Its reset arcs are left out, and only its CLK and D groups are read.",
                        f"The elm-watch flop is a {typical[0].vdd:g} V thick-oxide cell.",
                        "The comparison therefore gives the cost of the 3.3 V domain together with the cost of "
                        "the SETTOFF protection.")
            + paragraph(f"Clock to Q is cell_rise and cell_fall of the rising_edge arc of Q from CLK, read at a CLK "
                        f"slew of {reporting.SLEW:g} ns and a load of {reporting.LOAD:g} pF.",
                        f"Setup and hold are read at a D slew and a CLK slew of {reporting.SLEW:g} ns from the "
                        "setup_rising and hold_rising arcs of D, and each is the worse of rise_constraint and "
                        "fall_constraint.",
                        "Tables are read by bilinear interpolation, which returns the table entry itself where the "
                        "point lies on the grid, and scalar tables are read as they are.")
            + paragraph("The clock energy per CLK edge is the mean of rise_power and fall_power in the internal_power "
                        f"group of pin CLK that carries no when condition, read at {reporting.SLEW:g} ns.",
                        "The Q energy per capture pair is rise_power plus fall_power of the internal_power group of "
                        f"Q from CLK, read at {reporting.SLEW:g} ns and {reporting.LOAD:g} pF.",
                        "Leakage is cell_leakage_power.")
            + paragraph("All four files state time in ns, capacitance in pF, voltage in V and leakage in pW, "
                        "which puts internal energy in pJ.",
                        "The tables show times in ps and energies in fJ, each to four significant figures, and "
                        "ratios to three."))


def comparison(mine, theirs, kind, scale, where):
    if kind == "difference":
        return signed((mine - theirs) * scale)
    return significant(reporting.ratio(mine, theirs, where), 3)


def corner_section(section, corner, own, kit):
    mine, theirs = own.figures["flop"], kit.figures["flop"]
    rows = [["Figure", f"``{OWN_CELL}``", f"``{KIT_FLOP}``", "elm-watch against kit"]]
    for key, title, unit, scale, kind in FLOP_ROWS:
        rows.append([f"{title} ({unit})", significant(mine[key] * scale), significant(theirs[key] * scale),
                     comparison(mine[key], theirs[key], kind, scale, f"{corner.name} {KIT_FLOP} {key}")])
    return (reporting.heading(f"{section}. {corner.name.capitalize()} corner")
            + paragraph(f"The table gives the figures of both flops at the {corner.name} corner, from the two "
                        f"{corner.name} files of section 2.",
                        f"The elm-watch file is at {volts(own.vdd)} V and {own.temp:g} C, and the kit's at "
                        f"{volts(kit.vdd)} V and {kit.temp:g} C.",
                        "The last column divides the elm-watch figure by the kit's, except for setup and hold, "
                        "where it gives the elm-watch figure less the kit's in ps, because a hold time can be "
                        "negative.")
            + reporting.list_table([34, 22, 22, 22], rows))


def checks_section(section, pairs):
    rows = [["Figure", *(f"{corner.name.capitalize()}, {volts(own.vdd)} V, {own.temp:g} C"
                         for corner, own, _ in pairs)]]
    for key, title, unit, scale in CHECK_ROWS:
        rows.append([f"{title} ({unit})", *(significant(own.figures["checks"][key] * scale) for _, own, _ in pairs)])
    return (reporting.heading(f"{section}. Falling edge and pulse widths of the SETTOFF flop")
            + paragraph("The SETTOFF flop also samples D at the falling CLK edge, and its checks need a minimum "
                        "high and a minimum low phase of CLK.",
                        "The hold after the falling edge is the worse of rise_constraint and fall_constraint of the "
                        "hold_falling arc of D.",
                        "The high width is rise_constraint and the low width fall_constraint of the min_pulse_width "
                        f"arc of CLK, each taken as it stands where it is scalar and read at a CLK slew of "
                        f"{reporting.SLEW:g} ns where it is a table.",
                        "The table gives these figures of the SETTOFF flop at both corners.")
            + reporting.list_table([46, 27, 27], rows))


def plan_sentences(pairs):
    """How the TMR areas stand against the area the plan states, worded from the figures."""
    _, _, kit = pairs[0]
    flop = kit.figures["flop"]
    areas = {voter.name: tmr(flop, kit.figures[voter.name])["area"] for voter in VOTERS}
    sentences = [f"\"elm-watch architecture\", section 5, states {PLAN_AREA:g} um2 for TMR of kit flops."]
    for voter in VOTERS:
        verdict = ("which rounds to the stated figure" if round(areas[voter.name], 1) == PLAN_AREA
                   else "which differs from it")
        sentences.append(f"With the {voter.name} ({cell_list(voter)}) the bit takes "
                         f"{significant(areas[voter.name])} um2, {verdict}.")
    return sentences


def tmr_section(section, pairs):
    voter_rows = [["Voter", "Cells", "Connection", "Area (um2)"]]
    _, _, typical_kit = pairs[0]
    for voter in VOTERS:
        voter_rows.append([voter.name, cell_list(voter), netlist(voter),
                           significant(typical_kit.figures[voter.name]["area"])])
    rows = [["Corner", "Register bit", *(f"{title} ({unit})" for _, title, unit, _ in TMR_ROWS)]]
    for corner, own, kit in pairs:
        mine = own.figures["flop"]
        rows.append([corner.name, f"``{OWN_CELL}``",
                     *(significant(mine[key] * scale) for key, _, _, scale in TMR_ROWS)])
        bits = {voter.name: tmr(kit.figures["flop"], kit.figures[voter.name]) for voter in VOTERS}
        for voter in VOTERS:
            rows.append([corner.name, f"TMR, {voter.name}",
                         *(significant(bits[voter.name][key] * scale) for key, _, _, scale in TMR_ROWS)])
        rows.append([corner.name, f"Ratio, elm-watch / TMR with {SMALLEST.name}",
                     *(significant(reporting.ratio(mine[key], bits[SMALLEST.name][key],
                                                   f"{corner.name} TMR {key}"), 3) for key, *_ in TMR_ROWS)])
    return (reporting.heading(f"{section}. TMR of kit flops")
            + paragraph(f"A TMR bit of the kit holds three ``{KIT_FLOP}`` and a majority voter of the kit's logic "
                        "cells, with Q1, Q2 and Q3 the outputs of the three flops and X the voted output.",
                        "The NAND voter uses two NAND2 and one O21AI, the smaller of the two.",
                        "The AND-OR voter uses an AND2, an OR2 and an A21O.",
                        "The generator checks both against the majority function from the function attributes in "
                        "the kit's Liberty.",
                        "The table gives each voter.")
            + reporting.list_table([16, 26, 46, 12], voter_rows)
            + paragraph("The area of a TMR bit is the sum of the areas of its cells.",
                        "Its clock energy is three times the flop's, and its leakage is three times the flop's "
                        "plus the voter's.",
                        "The SETTOFF row gives the flop alone, without its share of the self-checker.",
                        "The table gives both TMR bits at both corners and divides the SETTOFF figures by those of "
                        "the smaller bit.")
            + reporting.list_table([12, 34, 18, 18, 18], rows)
            + paragraph(*plan_sentences(pairs)))


def document(pairs):
    (_, typical_own, typical_kit), (_, slow_own, slow_kit) = pairs
    title = "SETTOFF flop against the kit"
    lines = [reporting.RULE,
             f".. {OUTPUT.name}    written by elmwatch.report from lib/ and the kit's Liberty; do not edit",
             reporting.RULE, "",
             "=" * len(title), title, "=" * len(title), ""]
    lines += flops_section((typical_own, typical_kit), (slow_own, slow_kit), 4 + len(pairs))
    lines += reporting.sources_section(pairs, last=4 + len(pairs))
    for section, (corner, own, kit) in enumerate(pairs, start=3):
        lines += corner_section(section, corner, own, kit)
    lines += checks_section(3 + len(pairs), pairs)
    lines += tmr_section(4 + len(pairs), pairs)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    if argv:
        fail(f"takes no arguments, got {' '.join(argv)}")
    written = document(sources())
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(written)
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
