# ----------------------------------------------------------------------------
# deck.py    ngspice decks around one elmw_hv_settoff_1
# ----------------------------------------------------------------------------

import dataclasses
import hashlib
import re
from pathlib import Path

from elmwatch.characterise import spice

from .judge import StudyError

ROOT      = Path(__file__).resolve().parents[2]
CELL      = "elmw_hv_settoff_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
NETLIST   = f"{CELL}.spice"
EXTRACTED = Path("extracted") / NETLIST
INSTANCE  = "xflop"

EDGE_NS   = 0.1
LOAD_F    = 10e-15

# Largest step. Against 5 ps it moves a clock-to-Q by under 0.5 ps and saves a quarter of the time.
STEP_PS   = 20

# ---- strike ----------------------------------------------------------------

# The study's choice of strike shape, a double exponential of 10 ps rise and 50 ps fall.
STRIKE_RISE_PS = 10
STRIKE_FALL_PS = 50

# A strike counts as ended once it has delivered 99 % of its charge, 0.24 ns after its start.
STRIKE_END_NS  = 0.25

# A strike drives several mA into a node of a few fF within 10 ps. At the characteriser's reltol
# of 1e-4 ngspice then stops with 'timestep too small'. A reltol of 1e-3 and a 1e12 ohm shunt on
# every node let it step through. The shunt leaks 3 pA at 3 V, far below the devices' own leakage.
STRIKE_OPTIONS = ".option rshunt=1e12 method=gear reltol=1e-3"

# A strike on master while its input gate conducts still stops at a 20 ps step, and not at 5 ps.
# A few strikes on master and master_bar close to the falling edge stop even so; each such run is
# repeated once at a reltol of 3e-3, which got through every one of them.
STRIKE_STEP_PS = 5
RETRY_OPTIONS  = ".option rshunt=1e12 method=gear reltol=3e-3"

# ---- netlist and probed nets ----------------------------------------------

PORTS = ("d", "clk", "q", "error_set", "error_seu_bar")
PINS  = (*PORTS, "vdd", "vss")

# Every inner net that a bench measures, strikes or sets with .ic. A netlist that lacks one is refused
# before the first run.
PROBED = ("master", "master_bar", "n", "n_bar", "compare", "error_master",
          "td_node", "td_bar", "td_fall", "td_rise", "td_foot")


def node(name):
    """ngspice vector of a port or a probed inner net of the flop."""
    name = name.lower()
    if name in PORTS:
        return f"v({name})"
    if name in PROBED:
        return f"v({INSTANCE}.{name})"
    raise StudyError(f"{CELL} has no probed net {name}")


@dataclasses.dataclass(frozen=True)
class Netlist:
    path:   Path
    text:   str
    sha256: str

    @property
    def shown(self):
        """The path as a record names it, from the repository root where it lies inside it."""
        path = self.path.resolve()
        return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def cards(text):
    """Lines of text with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuit(text, where):
    """Pins and the nets named on the cards of the cell's .subckt."""
    lines = cards(text)
    heads = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CELL]]
    if len(heads) != 1:
        raise StudyError(f"{where} holds {len(heads) or 'no'} .subckt {CELL}" + (" definitions" if heads else ""))
    head = heads[0]
    ends = next((k for k in range(head + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if ends is None:
        raise StudyError(f"{where}: .subckt {CELL} has no .ends")
    pins = [word.lower() for word in lines[head].split()[2:] if "=" not in word]
    nets = set(pins)
    for line in lines[head + 1:ends]:
        nets.update(word.lower() for word in line.split()[1:] if "=" not in word)
    return pins, nets


def netlist(path):
    """The cell at path, its M cards as X cards since the kit's hv devices are subcircuits.

    Its pins must come in the order of the bench's instance, and every probed net must be on a card.
    An extracted netlist has X cards already and passes unchanged.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"netlist {path}: {error}") from error
    pins, nets = subcircuit(text, path)
    if pins != list(PINS):
        raise StudyError(f"{path}: .subckt {CELL} has the pins {' '.join(pins)}, not {' '.join(PINS)}")
    lost = [net for net in PROBED if net not in nets]
    if lost:
        raise StudyError(f"{path}: .subckt {CELL} has no net {', '.join(lost)}, which the benches probe")
    return Netlist(path, re.sub(r"(?m)^M", "XM", text), hashlib.sha256(text.encode()).hexdigest())


# ---- rated clock -----------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Clock:
    high_ns:   float
    period_ns: float


def rated(corner):
    """The rated high phase and period of a corner, from its parameters in the limits file."""
    if "thigh_ns" not in corner.params or "tclk_ns" not in corner.params:
        raise StudyError(f"corner {corner.name} lacks thigh_ns or tclk_ns")
    return Clock(float(corner.params["thigh_ns"]), float(corner.params["tclk_ns"]))


# ---- straight-ramp sources -------------------------------------------------

def wave(changes, vdd, start=0):
    """PWL that starts at level start (0 or 1) and ramps over EDGE_NS, centred on each (ns, level)."""
    points, level, last = [(0.0, start)], start, -1.0
    for time, new in sorted(changes):
        if new == level:
            raise StudyError(f"a change at {time:g} ns to the level the wave already holds")
        begin, end = time - EDGE_NS / 2, time + EDGE_NS / 2
        if begin <= last:
            raise StudyError(f"a change at {time:g} ns overlaps the ramp before it")
        points += [(begin, level), (end, new)]
        level, last = new, end
    return "pwl(" + " ".join(f"{time:.6g}n {vdd * level:g}" for time, level in points) + ")"


def clock(rises, high_ns):
    return [change for rise in rises for change in ((rise, 1), (rise + high_ns, 0))]


def strike(net, high, charge_fc, start_ns):
    """Current source of charge_fc on an inner net from start_ns, pulling it away from its level.

    The source returns through a 0 V source, whose current the charge measure integrates.
    """
    if net.lower() not in PROBED:
        raise StudyError(f"{CELL} has no probed net {net} to strike")
    amplitude = charge_fc * 1e-15 / ((STRIKE_FALL_PS - STRIKE_RISE_PS) * 1e-12)
    inner = f"{INSTANCE}.{net.lower()}"
    ends = f"{inner} strike_return" if high else f"strike_return {inner}"
    return [f"istrike {ends} exp(0 {amplitude:.6g} {start_ns:.6g}n {STRIKE_RISE_PS}p "
            f"{start_ns:.6g}n {STRIKE_FALL_PS}p)", "vstrike strike_return 0 0"]


# ---- measures --------------------------------------------------------------

class Measures:
    """Measures of one deck. An optional measure may find nothing, and its value is then None."""

    def __init__(self):
        self.lines, self.names, self.optional = [], [], []

    def add(self, name, text, optional=False):
        if name in self.names:
            raise StudyError(f"measure {name} twice in one deck")
        self.lines.append(f"meas tran {name} {text}")
        self.names.append(name)
        if optional:
            self.optional.append(name)
        return self

    @property
    def required(self):
        return [name for name in self.names if name not in self.optional]

    def when(self, name, net, volts, edge, after_ns, count=1, optional=False):
        """Time of the count-th edge ('rise', 'fall' or 'cross') of net through volts after after_ns."""
        return self.add(name, f"when {node(net)}={volts:g} {edge}={count} td={after_ns:.6g}n", optional)

    def at(self, name, net, time_ns):
        return self.add(name, f"find {node(net)} at={time_ns:.6g}n")

    def extreme(self, name, kind, net, start_ns, stop_ns):
        return self.add(name, f"{kind} {node(net)} from={start_ns:.6g}n to={stop_ns:.6g}n")

    def charge(self, name, start_ns, stop_ns):
        return self.add(name, f"integ i(vstrike) from={start_ns:.6g}n to={stop_ns:.6g}n")


def rest(vdd, n_level=None):
    """Initial state of a flop that has held one value of D for a while, N at n_level (0 or 1).

    Without it the operating point may leave a latch at either level, or between, until its first
    transparent phase, and Error_SET of the first low phase would show that level. With n_level None
    the operating point sets N.
    """
    held = "" if n_level is None else f"v({INSTANCE}.n)={vdd * n_level:g} "
    return f".ic {held}v({INSTANCE}.error_master)=0 v({INSTANCE}.td_node)={vdd:g}"


def text(corner, title, clock_wave, data_wave, n_level, stop_ns, measures, extra=(), struck=False):
    lines = [f"* {CELL} {title} at {corner.name}", spice.header(corner)]
    step = STRIKE_STEP_PS if struck else STEP_PS
    if struck:
        lines.append(STRIKE_OPTIONS)
    lines += [
        f".include {NETLIST}",
        f"{INSTANCE} d clk q error_set error_seu_bar vdd 0 {CELL}",
        "vvdd vdd 0 {vdd}",
        f"vclk clk 0 {clock_wave}",
        f"vd   d   0 {data_wave}",
        f"cq   q   0 {LOAD_F:g}",
        *extra,
        rest(corner.vdd, n_level),
        ".control",
        f"tran {step / 10:g}p {stop_ns:.6g}n 0 {step}p",
        *measures.lines,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
