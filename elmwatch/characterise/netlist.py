# ----------------------------------------------------------------------------
# netlist.py    the extracted netlists that signoff writes
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

from . import CharacteriseError

EXTRACTED = Path("build") / "extracted"


@dataclasses.dataclass(frozen=True)
class Netlist:
    name:  str
    ports: tuple
    path:  Path
    text:  str

    def capacitance(self, net):
        """Wiring capacitance on net, in farads, from the extracted Cw cards."""
        total = 0.0
        for nodes, value in re.findall(r"(?im)^c\S*\s+(\S+\s+\S+)\s+(\S+)", self.text):
            if net in nodes.split():
                total += number(value)
        return total


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise CharacteriseError(f"'{text}' is no number")
    return float(match[1]) * SCALES[match[2]]


def read(name, ports, folder=EXTRACTED):
    """The extracted subcircuit name, which must carry every one of ports."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; run signoff extract first")
    text = path.read_text(errors="replace")
    header = re.findall(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if len(header) != 1 or not re.search(rf"(?im)^\.ends\b", text):
        raise CharacteriseError(f"{path} holds no whole .subckt {name}")
    found = tuple(header[0].split())
    if missing := [port for port in ports if port not in found]:
        raise CharacteriseError(f"{path}: .subckt {name} lacks the ports {' '.join(missing)}")
    if not re.search(r"(?im)^x\S*\s.*\bsg13_hv_[np]mos\b", text):
        raise CharacteriseError(f"{path}: no sg13_hv_nmos or sg13_hv_pmos device")
    return Netlist(name, found, path, text)
