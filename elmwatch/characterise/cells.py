# ----------------------------------------------------------------------------
# cells.py    what is characterised for each cell
# ----------------------------------------------------------------------------

import dataclasses
import itertools
import re

from . import CharacteriseError

MOST_INPUTS = 6

# ---- table indices: input slew 20 to 80 % (ns) and load (pF) ----------------

SLEWS_X1 = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
LOADS_X1 = (0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176)


@dataclasses.dataclass(frozen=True)
class Arc:
    pin:    str
    output: str
    sense:  str


@dataclasses.dataclass(frozen=True)
class Spec:
    name:      str
    inputs:    tuple
    outputs:   dict
    arcs:      tuple = ()
    slews:     tuple = SLEWS_X1
    loads:     tuple = LOADS_X1
    states:    tuple = ()
    footprint: str = ""
    marker:    str = ""
    storage:   tuple = ()
    clocks:    tuple = ()

    @property
    def ports(self):
        return (*self.inputs, *self.outputs, "VDD", "VSS")


SPECS = {spec.name: spec for spec in (
    Spec("elmw_hv_inv_1", ("A",), {"Y": "!A"}, (Arc("A", "Y", "negative_unate"),), footprint="inv"),
    Spec("elmw_hv_buf_1", ("A",), {"X": "A"}, (Arc("A", "X", "positive_unate"),), footprint="buf"),
    Spec("elmw_hv_tie_1", (), {"HI": "1", "LO": "0"}, footprint="tie"),
)}

# ---- cells with area and supplies only, marked for the placer ----------------

PHYSICAL = {spec.name: spec for spec in (
    Spec("elmw_hv_tap_1", (), {}, footprint="tap", marker="is_tap_cell"),
    Spec("elmw_hv_fill_1", (), {}, footprint="fill", marker="is_filler_cell"),
)}

AREA_ONLY = tuple(PHYSICAL)

# ---- sequential cells ------------------------------------------------------------

# Outputs are functions of the stored states IQ (main flop), IE (error flop) and IT (TD
# dynamic node), as their Liberty ff and latch groups name them. Q is IQ once the TD node
# is precharged, and its inverse while the node is discharged at power-up or after an upset.
SEQUENTIAL = {spec.name: spec for spec in (
    Spec("elmw_hv_settoff_1", ("D", "CLK"), {"Q": "!(IQ ^ IT)", "Error_SET": "IE", "Error_SEU_bar": "IT"},
         footprint="settoff", storage=("IQ", "IE", "IT"), clocks=("CLK",)),
)}


# ---- functions and states --------------------------------------------------

def evaluate(function, levels):
    """A Liberty function of ! & | ^ and brackets, at levels {pin: 0 or 1}."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"not", "and", "or"}
    if unknown := names - set(levels):
        raise CharacteriseError(f"function {function!r} names {', '.join(sorted(unknown))}, which is no input")
    try:
        return int(bool(eval(text, {"__builtins__": {}}, {name: bool(levels[name]) for name in names})))
    except SyntaxError as error:
        raise CharacteriseError(f"function {function!r} does not parse") from error


def leakage_states(spec):
    """Every input state up to MOST_INPUTS inputs; a wider cell must list its own states."""
    if len(spec.inputs) <= MOST_INPUTS:
        return [dict(zip(spec.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(spec.inputs))]
    if not spec.states:
        raise CharacteriseError(f"{spec.name} has {len(spec.inputs)} inputs; give it a fixed list of leakage states")
    return [dict(state) for state in spec.states]


def side_states(spec, arc):
    """The levels of the other inputs under which arc.pin moves arc.output in its sense."""
    others = [pin for pin in spec.inputs if pin != arc.pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = (evaluate(spec.outputs[arc.output], side | {arc.pin: level}) for level in (0, 1))
        if (low, high) == ((0, 1) if arc.sense == "positive_unate" else (1, 0)):
            found.append(side)
    if not found:
        raise CharacteriseError(f"{spec.name}: {arc.pin} never moves {arc.output} as {arc.sense}")
    return found


def when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items()) or "1"


def slowest(results):
    """The side state whose delays are greatest, as (state, tables); results is [(state, tables)]."""
    if not results:
        raise CharacteriseError("no side state was characterised")
    return max(results, key=lambda item: sum(float(item[1][edge]["delay"].sum()) for edge in ("rise", "fall")))
