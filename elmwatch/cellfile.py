# ----------------------------------------------------------------------------
# cellfile.py    reads and checks cells/CELL/cell.toml
# ----------------------------------------------------------------------------

import argparse
import itertools
import re
import sys
import tomllib
from pathlib import Path

from .characterise import CharacteriseError, cells
from .layout import DIRECTIONS, USES

CELLS       = Path(__file__).resolve().parent.parent / "cells"
EDGE        = "edge"
LEAST_WORDS = 4


class CellFileError(ValueError):
    pass


# ---- schematic ---------------------------------------------------------------

def schematic(name, folder=CELLS):
    """(ports, nets) of the .SUBCKT in cells/NAME/NAME.spice."""
    path = Path(folder) / name / f"{name}.spice"
    if not path.is_file():
        raise CellFileError(f"{path} is missing")
    ports, nets, inside = None, set(), False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].upper() == ".ENDS":
            inside = False
        elif inside and words[0][0].upper() in "MXRCD":
            nodes = [word for word in words[1:] if "=" not in word]
            nets.update(nodes[:4] if words[0][0].upper() == "M" else nodes[:-1])
    if ports is None:
        raise CellFileError(f"{path} holds no .SUBCKT {name}")
    return ports, nets | set(ports)


# ---- function ----------------------------------------------------------------

def outputs(function):
    """{output: expression} of a function line such as 'HI = 1, LO = 0'."""
    found = {}
    for part in function.split(","):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*", part)
        if not match or match[1] in found:
            raise CellFileError(f"function {function!r} is not a list of OUTPUT = EXPRESSION")
        found[match[1]] = match[2]
    return found


def function_faults(name, function):
    if name in cells.AREA_ONLY:
        return [] if function == "none" else [f"function {function!r} where the cell has no logic and needs 'none'"]
    spec = cells.SPECS.get(name) or cells.SEQUENTIAL.get(name)
    if spec is None:
        return [f"the characteriser describes no cell {name} to hold its function against"]
    try:
        stated = outputs(function)
    except CellFileError as error:
        return [str(error)]
    if set(stated) != set(spec.outputs):
        return [f"function {function!r} names the outputs {sorted(stated)}, not {sorted(spec.outputs)}"]
    found = []
    for output, expression in stated.items():
        names = spec.inputs + spec.storage
        for levels in itertools.product((0, 1), repeat=len(names)):
            state = dict(zip(names, levels))
            try:
                differs = cells.evaluate(expression, state) != cells.evaluate(spec.outputs[output], state)
            except CharacteriseError as error:
                found.append(f"{output} = {expression}: {error}")
                break
            if differs:
                found.append(f"{output} = {expression} differs from {output} = {spec.outputs[output]} at {cells.when(state)}")
                break
    return found


# ---- pins and spacing ---------------------------------------------------------

def pin_faults(pins, ports):
    if not isinstance(pins, list) or not all(isinstance(pin, dict) for pin in pins):
        return ["[[pin]] is not a list of tables"]
    found = []
    for pin in pins:
        if pin.get("direction") not in DIRECTIONS or pin.get("use") not in USES:
            found.append(f"pin {pin.get('name')!r} has direction {pin.get('direction')!r} and use {pin.get('use')!r}")
    names = [pin.get("name") for pin in pins]
    if names != ports:
        found.append(f"pins {names} are not the schematic's ports {ports} in order")
    return found


def spacing_faults(spacing, nets):
    if not isinstance(spacing, dict):
        return ["[spacing] is missing"]
    pairs, reason = spacing.get("pairs"), spacing.get("reason", "")
    if not isinstance(pairs, list):
        return ["spacing pairs is not a list"]
    if not isinstance(reason, str):
        return ["spacing reason is not text"]
    found = []
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 3 or not all(isinstance(net, str) for net in pair[:2])
                or not isinstance(pair[2], (int, float)) or isinstance(pair[2], bool)):
            found.append(f"spacing pair {pair!r} is not [net, net or '{EDGE}', least distance in um]")
            continue
        first, second, distance = pair
        unknown = [net for net in (first, second) if net not in nets]
        if second == EDGE and first in nets:
            unknown = []
        if unknown:
            found.append(f"spacing pair {pair!r} names {', '.join(unknown)}, which the schematic lacks")
        if first == second:
            found.append(f"spacing pair {pair!r} pairs a net with itself")
        if not distance > 0:
            found.append(f"spacing pair {pair!r} needs a distance above 0 um")
    if not pairs and len(reason.split()) < LEAST_WORDS:
        found.append(f"no spacing pair and a reason of fewer than {LEAST_WORDS} words")
    return found


# ---- the whole file -----------------------------------------------------------

def known(folder=CELLS):
    """The names of the cells in folder, one for each folder in it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CellFileError(f"{folder} is missing")
    return sorted(path.name for path in folder.iterdir() if path.is_dir())


def read(name, folder=CELLS):
    """The checked description of cell name."""
    cells_here = known(folder)
    if name not in cells_here:
        raise CellFileError(f"no cell {name!r} in {folder}, which holds {', '.join(cells_here) or 'no cell'}")
    path = Path(folder) / name / "cell.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellFileError(f"{path}: {error}") from error
    ports, nets = schematic(name, folder)
    found = []
    if data.get("name") != name:
        found.append(f"name {data.get('name')!r} is not the folder's {name}")
    sites = data.get("sites")
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        found.append(f"sites {sites!r} is no whole number of sites")
    function = data.get("function")
    found += function_faults(name, function) if isinstance(function, str) else ["function is missing"]
    found += pin_faults(data.get("pin", []), ports)
    found += spacing_faults(data.get("spacing"), nets)
    if found:
        raise CellFileError(f"{path}: " + "; ".join(found))
    return data


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="elmwatch.cellfile", description="Checks cells/CELL/cell.toml against "
                                     "the schematic and the characteriser.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check (default: every folder of cells/)")
    args = parser.parse_args(argv)
    try:
        names = args.cells or known()
        for name in names:
            read(name)
    except CellFileError as error:
        print(f"cellfile: {error}", file=sys.stderr)
        return 1
    print(f"cellfile: {len(names)} cell descriptions hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
