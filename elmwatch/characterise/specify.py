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


def block(cell, lib):
    """The specify lines of one Liberty cell group."""
    lines = [BEGIN.format(lib=lib.as_posix(), slew=SLEW, load=LOAD), "  specify"]
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = liberty.text(timing["related_pin"])
            where = f"{cell.args[0]} pin {pin.args[0]}, arc from {related}"
            rise, fall = (at_point(only(timing, f"cell_{edge}", where)) for edge in ("rise", "fall"))
            lines.append(f"    ({related} => {pin.args[0]}) = ({rise:.4f}, {fall:.4f});")
    return lines + ["  endspecify", END]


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
