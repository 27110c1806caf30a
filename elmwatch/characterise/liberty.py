# ----------------------------------------------------------------------------
# liberty.py    Liberty files through the liberty-parser package
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import CharacteriseError, cells

TABLE = "delay_7x7"
POWER = "energy_7x7"


def quoted(text):
    return EscapedString(text)


def row(values):
    return ", ".join(f"{value:.6g}" for value in values)


def table(kind, template, slews, loads, values):
    group = Group(kind, [template])
    group["index_1"] = [quoted(row(slews))]
    group["index_2"] = [quoted(row(loads))]
    group["values"] = [quoted(row(line)) for line in np.atleast_2d(values)]
    return group


def header(name, corner, slews, loads):
    """The library group with units, thresholds, conditions and table templates."""
    library = Group("library", [name])
    for key, value in (("delay_model", "table_lookup"),
                       ("time_unit", quoted("1ns")),
                       ("voltage_unit", quoted("1V")),
                       ("current_unit", quoted("1uA")),
                       ("leakage_power_unit", quoted("1pW")),
                       ("pulling_resistance_unit", quoted("1kohm"))):
        library[key] = value
    library.attributes.append(Attribute("capacitive_load_unit", [1, "pf"]))
    for key, value in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                       ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                       ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                       ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
                       ("slew_derate_from_library", 1),
                       ("nom_process", 1), ("nom_temperature", f"{corner.temp:g}"), ("nom_voltage", f"{corner.vdd:g}"),
                       ("default_cell_leakage_power", 0), ("default_fanout_load", 1),
                       ("default_inout_pin_cap", 0.005), ("default_input_pin_cap", 0.005), ("default_output_pin_cap", 0),
                       ("default_max_transition", f"{max(slews):g}"), ("default_max_capacitance", f"{max(loads):g}"),
                       ("default_leakage_power_density", 0)):
        library[key] = value
    library.attributes.append(Attribute("voltage_map", ["VDD", f"{corner.vdd:g}"]))
    library.attributes.append(Attribute("voltage_map", ["VSS", "0"]))
    conditions = Group("operating_conditions", [name])
    conditions["process"] = 1
    conditions["temperature"] = f"{corner.temp:g}"
    conditions["voltage"] = f"{corner.vdd:g}"
    library.groups.append(conditions)
    library["default_operating_conditions"] = name
    for kind, template, slew in (("lu_table_template", TABLE, "input_net_transition"),
                                 ("power_lut_template", POWER, "input_transition_time")):
        group = Group(kind, [template])
        group["variable_1"] = slew
        group["variable_2"] = "total_output_net_capacitance"
        group["index_1"] = [quoted(row(slews))]
        group["index_2"] = [quoted(row(loads))]
        library.groups.append(group)
    return library


def supplies(cell):
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pin = Group("pg_pin", [name])
        pin["voltage_name"] = name
        pin["pg_type"] = kind
        cell.groups.append(pin)


def reach(loads, values, limit):
    """The load at which a row, straight between its points, reaches limit on its way past; None if it stays within."""
    for k, value in enumerate(values):
        if value > limit:
            if k == 0:
                return loads[0]
            return loads[k - 1] + (limit - values[k - 1]) / (value - values[k - 1]) * (loads[k] - loads[k - 1])
    return None


def load_limit(loads, tables, limit, where="output"):
    """max_capacitance: the least load at which a row of any transition table reaches limit, else the last load."""
    found = [load for table in tables for row in np.atleast_2d(table) if (load := reach(loads, row, limit)) is not None]
    if not found:
        return max(loads)
    least = min(found)
    if least <= loads[0]:
        raise CharacteriseError(f"{where}: the transition exceeds {limit:g} ns at the smallest load, {loads[0]:g} pF")

    # rounded down to a whole fF, nudged so that a whole fF less its round-off stays whole
    return math.floor(least * 1e3 + 1e-6) / 1e3


def pin_head(name, direction, function=None):
    group = Group("pin", [name])
    group["direction"] = direction
    if function is not None:
        group["function"] = quoted(function)
    group["related_power_pin"] = "VDD"
    group["related_ground_pin"] = "VSS"
    return group


def input_pin(name, rise, fall, slews, clock=False):
    """An input with its capacitance as charge over swing on each edge, and their mean."""
    group = pin_head(name, "input")
    if clock:
        group["clock"] = "true"
    group["capacitance"] = f"{(rise + fall) / 2:.6g}"
    group["rise_capacitance"] = f"{rise:.6g}"
    group["fall_capacitance"] = f"{fall:.6g}"
    group["max_transition"] = f"{max(slews):g}"
    return group


def leakage(cell, items, states=True):
    """cell_leakage_power as the mean of the states, and with states a leakage_power group of each."""
    cell["cell_leakage_power"] = f"{np.mean([item.watts for item in items]) * 1e12:.6g}"
    for item in items if states else ():
        group = Group("leakage_power", [])
        group["value"] = f"{item.watts * 1e12:.6g}"
        group["when"] = quoted(cells.when(item.state))
        group["related_pg_pin"] = "VDD"
        cell.groups.append(group)


def cell_group(spec, area, result=None):
    """A cell group: area, footprint and supplies, and with result its pins, arcs, energy and leakage."""
    cell = Group("cell", [spec.name])
    cell["area"] = f"{area:.4f}"
    if not spec.footprint:
        raise CharacteriseError(f"{spec.name} has no footprint")
    cell["cell_footprint"] = quoted(spec.footprint)
    if spec.marker:
        for key in ("dont_touch", "dont_use", spec.marker):
            cell[key] = "true"
    supplies(cell)
    if result is None:
        return cell
    leakage(cell, result["leakage"], states=bool(spec.inputs))
    for pin in spec.inputs:
        cell.groups.append(input_pin(pin, *result["capacitance"][pin], spec.slews))
    for pin, function in spec.outputs.items():
        group = pin_head(pin, "output", function)
        arcs = [arc for arc in spec.arcs if arc.output == pin]
        if arcs:
            transitions = [result["timing"][arc][edge]["slew"] for arc in arcs for edge in ("rise", "fall")]
            limit = load_limit(spec.loads, transitions, max(spec.slews), f"{spec.name} pin {pin}")
            group["max_capacitance"] = f"{limit:g}"
        for arc in arcs:
            tables = result["timing"][arc]
            timing = Group("timing", [])
            timing["related_pin"] = quoted(arc.pin)
            timing["timing_sense"] = arc.sense
            timing["timing_type"] = "combinational"
            for edge in ("rise", "fall"):
                timing.groups.append(table(f"cell_{edge}", TABLE, spec.slews, spec.loads, tables[edge]["delay"]))
                timing.groups.append(table(f"{edge}_transition", TABLE, spec.slews, spec.loads, tables[edge]["slew"]))
            group.groups.append(timing)
            power = Group("internal_power", [])
            power["related_pin"] = quoted(arc.pin)
            power["related_pg_pin"] = "VDD"
            for edge in ("rise", "fall"):
                power.groups.append(table(f"{edge}_power", POWER, spec.slews, spec.loads, tables[edge]["energy"]))
            group.groups.append(power)
        cell.groups.append(group)
    return cell


# ---- the SETTOFF flop ----------------------------------------------------------

CONSTRAINT = "constraint_{n}x{n}"
ERROR      = "delay_{n}x{m}"
PIN_ENERGY = "energy_{n}"


def template(kind, name, variables, indices):
    group = Group(kind, [name])
    for k, (variable, index) in enumerate(zip(variables, indices), start=1):
        group[f"variable_{k}"] = variable
    for k, index in enumerate(indices, start=1):
        group[f"index_{k}"] = [quoted(row(index))]
    return group


def flop_templates(constraint_slews, error_slews, error_loads, clock_slews):
    """Table templates of the flop's constraints, error outputs and clock energy, for the library header."""
    n = len(constraint_slews)
    return [template("lu_table_template", CONSTRAINT.format(n=n), ("constrained_pin_transition", "related_pin_transition"),
                     (constraint_slews, constraint_slews)),
            template("lu_table_template", ERROR.format(n=len(error_slews), m=len(error_loads)),
                     ("input_net_transition", "total_output_net_capacitance"), (error_slews, error_loads)),
            template("power_lut_template", PIN_ENERGY.format(n=len(clock_slews)), ("input_transition_time",), (clock_slews,))]


def pin_energy(kind, slews, values):
    """An input pin's energy over its own transition."""
    if len(values) != len(slews):
        raise CharacteriseError(f"{kind} holds {len(values)} values over {len(slews)} slews")
    group = Group(kind, [PIN_ENERGY.format(n=len(slews))])
    group["index_1"] = [quoted(row(slews))]
    group["values"] = [quoted(row(values))]
    return group


def scalar(kind, value):
    group = Group(kind, ["scalar"])
    group["values"] = [quoted(f"{value:.6g}")]
    return group


def edge_arc(related, kind, tables, template, slews, loads, edges=("rise", "fall")):
    timing = Group("timing", [])
    timing["related_pin"] = quoted(related)
    timing["timing_type"] = kind
    for edge in edges:
        timing.groups.append(table(f"cell_{edge}", template, slews, loads, tables[edge]["delay"]))
        timing.groups.append(table(f"{edge}_transition", template, slews, loads, tables[edge]["slew"]))
    return timing


def constraint(kind, values, slews):
    timing = Group("timing", [])
    timing["related_pin"] = quoted("CLK")
    timing["timing_type"] = kind
    name = CONSTRAINT.format(n=len(slews))
    for edge in ("rise", "fall"):
        group = Group(f"{edge}_constraint", [name])
        group["index_1"] = [quoted(row(slews))]
        group["index_2"] = [quoted(row(slews))]
        group["values"] = [quoted(row(line)) for line in np.atleast_2d(values[edge])]
        timing.groups.append(group)
    return timing


# OpenSTA gives a clock-edge arc the role of the first stored state of the output's function that
# the arc's pin clocks, taking the states in the order of their addresses in memory. Q names the
# main flop and the TD latch, which CLK clocks both, so Q reads the latch through an internal pin
# and its arc is a register's clock-to-output at every corner.
TD_PIN = "TD"


def through_pin(function, state, pin):
    """function with the stored state read through an internal pin of that name."""
    found, count = re.subn(rf"\b{state}\b", pin, function)
    if count == 0:
        raise CharacteriseError(f"function {function!r} names no state {state}")
    return found


def flop_group(spec, area, result, slews, loads, constraint_slews, error_slews, error_loads):
    """The SETTOFF flop: its three stored states, arcs, constraints, energies and leakage.

    Q is the main flop's state while the TD node is precharged and its inverse before, as the
    correction XOR passes N_fresh while Error_SEU_bar is low. The TD node is a latch that the
    high clock sets; it starts low at power-up and falls again only after an upset."""
    cell = cell_group(spec, area)
    cell["dont_use"] = "true"
    leakage(cell, result["leakage"])
    for kind, names, keys in (("ff", ("IQ", "IQN"), {"clocked_on": "CLK", "next_state": "D"}),
                              ("ff", ("IE", "IEN"), {"clocked_on": "!CLK", "next_state": "D ^ IQ"}),
                              ("latch", ("IT", "ITN"), {"enable": "CLK", "data_in": "1"})):
        group = Group(kind, list(names))
        for key, value in keys.items():
            group[key] = quoted(value)
        cell.groups.append(group)
    node = Group("pin", [TD_PIN])
    node["direction"] = "internal"
    node["function"] = quoted("IT")
    cell.groups.append(node)

    pins = result["pins"]
    constraints = result["constraints"]
    for pin in spec.inputs:
        charges = [max(entry["capacitance"] for entry in pins[pin][edge]) for edge in ("rise", "fall")]
        group = input_pin(pin, *charges, slews, clock=pin in spec.clocks)
        power = Group("internal_power", [])
        power["related_pg_pin"] = "VDD"
        for edge in ("rise", "fall"):
            if pin in spec.clocks:
                power.groups.append(pin_energy(f"{edge}_power", slews, result["clock"][edge]))
                continue
            # D moves in the low phase in normal use, so its energy is the mean of both stored values there
            used = [entry["energy"] for entry in pins[pin][edge] if entry["clock"] in (None, 0)]
            power.groups.append(scalar(f"{edge}_power", float(np.mean(used))))
        group.groups.append(power)
        if pin == "D":
            for kind, name in (("setup", "setup_rising"), ("hold", "hold_rising"), ("falling", "hold_falling")):
                group.groups.append(constraint(name, constraints[kind], constraint_slews))
        else:
            timing = Group("timing", [])
            timing["related_pin"] = quoted("CLK")
            timing["timing_type"] = "min_pulse_width"
            timing.groups.append(scalar("rise_constraint", result["pulse"]["high"]))
            timing.groups.append(scalar("fall_constraint", result["pulse"]["low"]))
            group.groups.append(timing)
        cell.groups.append(group)

    found = result["tables"]
    q = pin_head("Q", "output")
    q["function"] = quoted(through_pin(spec.outputs["Q"], "IT", TD_PIN))
    transitions = [found["Q"][edge]["slew"] for edge in ("rise", "fall")]
    q["max_capacitance"] = f"{load_limit(loads, transitions, max(slews), f'{spec.name} pin Q'):g}"
    q.groups.append(edge_arc("CLK", "rising_edge", found["Q"], TABLE, slews, loads))
    power = Group("internal_power", [])
    power["related_pin"] = quoted("CLK")
    power["related_pg_pin"] = "VDD"
    for edge in ("rise", "fall"):
        power.groups.append(table(f"{edge}_power", POWER, slews, loads, found["Q"][edge]["energy"]))
    q.groups.append(power)
    cell.groups.append(q)

    name = ERROR.format(n=len(error_slews), m=len(error_loads))
    for pin, kind, tables, edges in (("Error_SET", "falling_edge", found["Error_SET"], ("rise", "fall")),
                                     ("Error_SEU_bar", "rising_edge", {"rise": found["Error_SEU_bar"]}, ("rise",))):
        group = pin_head(pin, "output")
        group["function"] = quoted(spec.outputs[pin])
        transitions = [tables[edge]["slew"] for edge in edges]
        group["max_capacitance"] = f"{load_limit(error_loads, transitions, max(slews), f'{spec.name} pin {pin}'):g}"
        group.groups.append(edge_arc("CLK", kind, tables, name, error_slews, error_loads, edges=edges))
        cell.groups.append(group)
    return cell


def text(value):
    if isinstance(value, list):
        return "".join(text(part) for part in value)
    return str(getattr(value, "value", value)).strip()


def numbers(value, where):
    found = []
    for part in text(value).split(","):
        try:
            number = float(part)
        except ValueError:
            number = float("nan")
        if not np.isfinite(number):
            raise CharacteriseError(f"{where} is {part.strip()!r}, not a number")
        found.append(number)
    return found


def read_table(group, where):
    """(index_1, index_2, values as rows) of a table group, each checked for numbers and shape."""
    axes = []
    for key in ("index_1", "index_2"):
        if not group[key]:
            raise CharacteriseError(f"{where} has no {key}")
        axes.append(numbers(group[key], f"{where} {key}"))
    lines = group["values"]
    if not lines:
        raise CharacteriseError(f"{where} has no values")
    values = [numbers(line, f"{where} values") for line in (lines if isinstance(lines, list) else [lines])]
    if len(values) != len(axes[0]) or any(len(line) != len(axes[1]) for line in values):
        raise CharacteriseError(f"{where} values are not {len(axes[0])} by {len(axes[1])}")
    return axes[0], axes[1], values


def write(path, library, notes=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"{path.name}, written by elmwatch.characterise from build/extracted", *notes]
    text = "/* " + "\n   ".join(lines) + " */\n" + f"{library}\n"
    parse_liberty(text)
    path.write_text(text)
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise CharacteriseError(f"{path} does not parse as Liberty: {error}") from error
