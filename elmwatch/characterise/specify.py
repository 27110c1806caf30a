# ----------------------------------------------------------------------------
# specify.py    Verilog specify blocks from the typical Liberty
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

from . import CharacteriseError, liberty

TYPICAL = Path("lib") / "elmw_hv_typ_3p30V_25C.lib"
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


def block(cell, lib):
    """The specify lines of one Liberty cell group."""
    lines = [BEGIN.format(lib=lib.as_posix(), slew=SLEW, load=LOAD), "  specify"]
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = timing["related_pin"].value
            rise, fall = (at_point(timing.get_group(f"cell_{edge}")) for edge in ("rise", "fall"))
            lines.append(f"    ({related} => {pin.args[0]}) = ({rise:.4f}, {fall:.4f});")
    return lines + ["  endspecify", END]


def rewrite(text, lines, name):
    """The Verilog text with its written block replaced, or added before endmodule."""
    start = re.escape(BEGIN.split(" from ")[0])
    found = re.search(rf"^{start}.*?^{re.escape(END)}\n", text, re.M | re.S)
    if found:
        return text[:found.start()] + "\n".join(lines) + "\n" + text[found.end():]
    if text.count("\nendmodule") != 1:
        raise CharacteriseError(f"{name}: no single endmodule to add a specify block before")
    return text.replace("\nendmodule", "\n\n" + "\n".join(lines) + "\nendmodule")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    lib = Path(argv[0]) if argv else TYPICAL
    library = liberty.read(lib)
    for cell in library.get_groups("cell"):
        name = cell.args[0]
        path = Path("cells") / name / f"{name}.v"
        if not cell.get_groups("pin") or not path.is_file():
            continue
        path.write_text(rewrite(path.read_text(), block(cell, lib), path))
        print(f"wrote the specify block of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
