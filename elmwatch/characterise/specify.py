# ----------------------------------------------------------------------------
# specify.py    Verilog specify blocks from the typical Liberty
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

from . import CharacteriseError, command, liberty

TYPICAL = Path("lib") / "elmw_hv_typ_3p30V_25C.lib"
CELLS   = Path("cells")
SLEW    = 0.1
LOAD    = 0.011
BEGIN   = "  // ---- written by elmwatch.characterise.specify from {lib}, slew {slew:g} ns, load {load:g} pF"
END     = "  // ---- end of written lines"


def at_point(group, slew=SLEW, load=LOAD):
    slews, loads, values = liberty.read_table(group, group.group_name)
    rows, columns = np.flatnonzero(np.isclose(slews, slew)), np.flatnonzero(np.isclose(loads, load))
    if len(rows) != 1 or len(columns) != 1:
        raise CharacteriseError(f"slew {slew:g} ns and load {load:g} pF are no grid point of {group.group_name}")
    return float(values[rows[0]][columns[0]])


def only(parent, kind, where):
    found = parent.get_groups(kind)
    if len(found) != 1:
        raise CharacteriseError(f"{where} holds {len(found)} {kind} tables where one is needed")
    return found[0]


EDGES  = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS = {"setup_rising": "setup", "hold_rising": "hold", "hold_falling": "hold"}


def nearest(group, where, slew=SLEW):
    """A constraint table's entry at the grid point nearest slew on each index, or a scalar's value."""
    lines = group["values"]
    if not lines:
        raise CharacteriseError(f"{where} has no values")
    values = [liberty.numbers(line, f"{where} values") for line in (lines if isinstance(lines, list) else [lines])]
    if not group["index_1"]:
        if len(values) != 1 or len(values[0]) != 1:
            raise CharacteriseError(f"{where} has no index but more than one value")
        return values[0][0]
    if group["index_2"]:
        rows, columns, values = liberty.read_table(group, where)
    else:
        rows, columns = liberty.numbers(group["index_1"], f"{where} index_1"), [slew]
        values = [[value] for value in values[0]]
    pick = lambda index: int(np.argmin([abs(value - slew) for value in index]))
    return values[pick(rows)][pick(columns)]


def path_line(cell, pin, timing):
    related = liberty.text(timing["related_pin"])
    where = f"{cell.args[0]} pin {pin.args[0]}, arc from {related}"
    kind = liberty.text(timing["timing_type"]) if timing["timing_type"] else "combinational"
    edges = [edge for edge in ("rise", "fall") if timing.get_groups(f"cell_{edge}")]
    delays = [at_point(only(timing, f"cell_{edge}", where)) for edge in edges]
    if kind == "combinational":
        if len(delays) != 2:
            raise CharacteriseError(f"{where} holds {len(delays)} of cell_rise and cell_fall")
        return f"    ({related} => {pin.args[0]}) = ({delays[0]:.4f}, {delays[1]:.4f});"
    if kind not in EDGES or not delays:
        raise CharacteriseError(f"{where} is a {kind} arc with no delay that a specify path can state")
    values = ", ".join(f"{delay:.4f}" for delay in delays)
    return f"    ({EDGES[kind]} {related} => ({pin.args[0]} +: {source(cell, pin)})) = ({values});"


def source(cell, pin):
    """The data source of an edge path: a latch's constant data, else the cell's data inputs."""
    function = liberty.text(pin["function"]) if pin["function"] else ""
    for latch in cell.get_groups("latch"):
        data = liberty.text(latch["data_in"])
        if set(re.findall(r"\w+", function)) == {latch.args[0]} and data in ("0", "1"):
            return f"1'b{data}"
    inputs = [group.args[0] for group in cell.get_groups("pin")
              if liberty.text(group["direction"]) == "input" and liberty.text(group["clock"] or "") != "true"]
    if not inputs:
        raise CharacteriseError(f"{cell.args[0]} pin {pin.args[0]} has an edge arc but the cell has no data input")
    return " ^ ".join(inputs)


def check_lines(cell, pin, timing):
    related = liberty.text(timing["related_pin"])
    kind = liberty.text(timing["timing_type"])
    where = f"{cell.args[0]} pin {pin.args[0]}, {kind} against {related}"
    if kind == "min_pulse_width":
        high, low = (nearest(only(timing, f"{edge}_constraint", where), where) for edge in ("rise", "fall"))
        return [f"    $width(posedge {related}, {high:.4f});", f"    $width(negedge {related}, {low:.4f});"]
    if kind not in CHECKS:
        raise CharacteriseError(f"{where} is no check that the specify block knows")
    limit = max(nearest(only(timing, f"{edge}_constraint", where), where) for edge in ("rise", "fall"))
    edge = "negedge" if kind.endswith("falling") else "posedge"
    if limit < 0:
        raise CharacteriseError(f"{where} is {limit:.4f} ns, and a Verilog {CHECKS[kind]} check takes no negative limit")
    if CHECKS[kind] == "setup":
        return [f"    $setup({pin.args[0]}, {edge} {related}, {limit:.4f});"]
    return [f"    $hold({edge} {related}, {pin.args[0]}, {limit:.4f});"]


def block(cell, lib):
    """The specify lines of one Liberty cell group: paths, then timing checks."""
    lines = [BEGIN.format(lib=lib.as_posix(), slew=SLEW, load=LOAD), "  specify"]
    checks = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = liberty.text(timing["timing_type"]) if timing["timing_type"] else "combinational"
            if kind in CHECKS or kind == "min_pulse_width":
                checks += check_lines(cell, pin, timing)
            else:
                lines.append(path_line(cell, pin, timing))
    return lines + checks + ["  endspecify", END]


def written(text):
    return re.search(rf"^{re.escape(BEGIN.split(' from ')[0])}.*?^{re.escape(END)}\n", text, re.M | re.S)


def rewrite(text, lines, name):
    """The Verilog text with its written block replaced, or added before endmodule."""
    found = written(text)
    if found:
        return text[:found.start()] + "\n".join(lines) + "\n" + text[found.end():]
    if text.count("\nendmodule") != 1:
        raise CharacteriseError(f"{name}: no single endmodule to add a specify block before")
    return text.replace("\nendmodule", "\n\n" + "\n".join(lines) + "\nendmodule")


def plan(library, lib, folder=CELLS):
    """{Verilog path: new text}, refused whole if a written block has no cell in the Liberty."""
    groups = {group.args[0]: group for group in library.get_groups("cell")}
    found = {}
    for path in sorted(Path(folder).glob("*/*.v")):
        name = path.parent.name
        if path.stem != name:
            continue
        text = path.read_text()
        cell = groups.get(name)
        if cell is None:
            if written(text):
                raise CharacteriseError(f"{lib} has no cell {name}, whose {path} holds a written specify block")
            continue
        if cell.get_groups("pin"):
            found[path] = rewrite(text, block(cell, lib), path)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        raise CharacteriseError(f"specify takes one Liberty file, got {' '.join(argv)}")
    lib = Path(argv[0]) if argv else TYPICAL
    for path, text in plan(liberty.read(lib), lib).items():
        path.write_text(text)
        print(f"wrote the specify block of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "specify"))
