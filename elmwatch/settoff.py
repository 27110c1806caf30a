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
    ("MN17", "MP17"),    # error flop
    ("MN1",  "MP1"),     # clock buffer
    ("MN16", "MP16"),
    ("MN14", "MP14"),
    ("MN15", "MP15"),
    ("MN13", "MP13"),
    ("MN11", "MP11"),    # detection XOR
    ("MN12", "MP12"),
    ("MN31", "MP31"),
    ("MN10", "MP10"),    # input inverter and master latch
    ("MN2",  "MP2"),
    ("MN4",  "MP4"),
    ("MN3",  "MP3"),
    ("MN5",  "MP5"),     # slave latch, clock inverter beside its CLK gate
    ("MN7",  "MP7"),
    ("MN0",  "MP0"),
    ("MN6",  "MP6"),
    ("MN30", "MP30"),    # output inverter and correction XOR
    ("MN8",  "MP9"),
    ("MN9",  "MP8"),
    ("MN19", "MP19"),    # TD chain head and dynamic node
    ("MN25", "MP22"),
    ("MN23", None),
    ("MN22", None),
    ("MN29", None),
    ("MN24", None),
    ("MN28", "MP23"),
    ("MN33", "MP33"),    # TD chain tail and TD outputs
    ("MN21", "MP21"),
    ("MN26", "MP24"),
    ("MN20", "MP20"),
    ("MN27", "MP25"),
)

# The detection XOR pairs its devices by diffusion rather than by gate. Each slot then
# holds the same two nets in both bands and shares them with its neighbours, and its
# gate is split between D and d_bar.

# MN23 stands left of MN22 in the TD node stack. The router may join two cuts of one
# contact through the diffusion alone, and with MN22 first it does so for td_node, whose
# diffusion the spacing measurement then partly misses.

# N_fresh, N_delayed_bar, td_node and Q cross the channel on a Metal2 jumper straight
# over their contact columns; the others cross in Metal1 and leave their columns off the
# Metal2 grid. Error_SEU_bar stays in Metal1, as its column on the grid would cost a site.
STRAIGHT = ("N_fresh", "N_delayed_bar", "Q", "td_node")


@functools.cache
def settoff_1():
    """The flop from the schematic, drawn once a process."""
    return draw(NAME, SCHEMATIC, SLOTS, STRAIGHT)
