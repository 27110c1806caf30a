# ----------------------------------------------------------------------------
# settoff.py    SETTOFF flop layout drawn from its schematic
# ----------------------------------------------------------------------------

import functools

from . import cellfile
from .schematic_drawing import draw

NAME      = "elmw_hv_settoff_1"
SCHEMATIC = cellfile.CELLS / NAME / f"{NAME}.spice"

# ---- placement -----------------------------------------------------------------

# One gate position a line, nmos beside pmos. Neighbours in a band share diffusion where
# they share a net, and break it where they do not.
SLOTS = (
    ("MN0",  "MP0"),     # clock inverters
    ("MN1",  "MP1"),
    ("MN17", "MP17"),    # error flop
    ("MN18", "MP18"),
    ("MN16", "MP16"),
    ("MN14", "MP14"),
    ("MN15", "MP15"),
    ("MN13", "MP13"),
    ("MN10", "MP10"),    # input inverter and detection XOR
    ("MN12", "MP11"),
    ("MN11", "MP12"),
    ("MN2",  "MP2"),     # master latch
    ("MN4",  "MP4"),
    ("MN3",  "MP3"),
    ("MN5",  "MP5"),     # slave latch
    ("MN7",  "MP7"),
    ("MN6",  "MP6"),
    ("MN8",  "MP8"),     # correction XOR
    ("MN9",  "MP9"),
    ("MN19", "MP19"),    # TD delay chain
    ("MN20", "MP20"),
    ("MN21", "MP21"),
    ("MN27", "MP25"),    # TD output
    ("MN26", "MP24"),
    ("MN28", "MP23"),    # TD dynamic node
    ("MN25", "MP22"),
    ("MN23", None),
    ("MN22", None),
    ("MN24", None),
    ("MN29", None),
)


# Nets of the TD chain and the correction XOR, where the channel is most crowded, cross it
# on a Metal2 jumper straight over their contact columns; the others cross in Metal1 and
# leave their columns off the Metal2 grid.
STRAIGHT = ("N_fresh", "N_delayed_bar", "Q", "td_node", "td_bar", "Error_SEU_bar")


@functools.cache
def settoff_1():
    """The flop from the schematic, drawn once a process."""
    return draw(NAME, SCHEMATIC, SLOTS, STRAIGHT)
