# ----------------------------------------------------------------------------
# deck.py    ngspice decks around one elmw_hv_settoff_1
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

from elmwatch.characterise import spice

from .judge import StudyError

ROOT      = Path(__file__).resolve().parents[2]
CELL      = "elmw_hv_settoff_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
NETLIST   = f"{CELL}.spice"
INSTANCE  = "xflop"

EDGE_NS   = 0.1
LOAD_F    = 10e-15

# Largest step. Against 5 ps it moves a clock-to-Q by under 0.5 ps and saves a quarter of the time.
STEP_PS   = 20

# ---- strike ----------------------------------------------------------------

# The study's choice of strike shape, a double exponential of 10 ps rise and 50 ps fall.
STRIKE_RISE_PS = 10
STRIKE_FALL_PS = 50

# A strike drives several mA into a node of a few fF within 10 ps. At the characteriser's reltol
# of 1e-4 ngspice then stops with 'timestep too small'. A reltol of 1e-3 and a 1e12 ohm shunt on
# every node let it step through. The shunt leaks 3 pA at 3 V, far below the devices' own leakage.
STRIKE_OPTIONS = ".option rshunt=1e12 method=gear reltol=1e-3"

# A strike on master while its input gate conducts still stops at a 20 ps step, and not at 5 ps.
# A few strikes on master and master_bar close to the falling edge stop even so; each such run is
# repeated once at a reltol of 3e-3, which got through every one of them.
STRIKE_STEP_PS = 5
RETRY_OPTIONS  = ".option rshunt=1e12 method=gear reltol=3e-3"

# ---- inner nets ------------------------------------------------------------

PORTS = ("d", "clk", "q", "error_set", "error_seu_bar")
INNER = ("clk_bar", "clk_buf", "master", "master_bar", "n", "n_bar", "n_fresh", "n_delayed_bar", "n_delayed",
         "td_node", "td_bar", "compare", "error_master", "error_master_bar", "error_slave")


def node(name):
    """ngspice vector of a port or an inner net of the flop."""
    name = name.lower()
    if name in PORTS:
        return f"v({name})"
    if name in INNER:
        return f"v({INSTANCE}.{name})"
    raise StudyError(f"{CELL} has no net {name}")


def netlist_text(path=SCHEMATIC):
    """The schematic with its M cards as X cards, since the kit's hv devices are subcircuits."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"schematic: {error}") from error
    if f".SUBCKT {CELL}".lower() not in text.lower():
        raise StudyError(f"{path} holds no .subckt {CELL}")
    return re.sub(r"(?m)^M", "XM", text)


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
    amplitude = charge_fc * 1e-15 / ((STRIKE_FALL_PS - STRIKE_RISE_PS) * 1e-12)
    inner = f"{INSTANCE}.{net.lower()}"
    ends = f"{inner} strike_return" if high else f"strike_return {inner}"
    return [f"istrike {ends} exp(0 {amplitude:.6g} {start_ns:.6g}n {STRIKE_RISE_PS}p "
            f"{start_ns:.6g}n {STRIKE_FALL_PS}p)", "vstrike strike_return 0 0"]


# ---- measures --------------------------------------------------------------

class Measures:
    def __init__(self):
        self.lines, self.names = [], []

    def add(self, name, text):
        if name in self.names:
            raise StudyError(f"measure {name} twice in one deck")
        self.lines.append(f"meas tran {name} {text}")
        self.names.append(name)
        return self

    def when(self, name, net, volts, edge, after_ns, count=1):
        """Time of the count-th edge ('rise', 'fall' or 'cross') of net through volts after after_ns."""
        return self.add(name, f"when {node(net)}={volts:g} {edge}={count} td={after_ns:.6g}n")

    def at(self, name, net, time_ns):
        return self.add(name, f"find {node(net)} at={time_ns:.6g}n")

    def extreme(self, name, kind, net, start_ns, stop_ns):
        return self.add(name, f"{kind} {node(net)} from={start_ns:.6g}n to={stop_ns:.6g}n")

    def charge(self, name, start_ns, stop_ns):
        return self.add(name, f"integ i(vstrike) from={start_ns:.6g}n to={stop_ns:.6g}n")


def rest(start, vdd):
    """Initial state of a flop that has held D = start for a while.

    Without it the operating point may leave a latch at either level, or between, until its first
    transparent phase, and Error_SET of the first low phase would show that level.
    """
    return (f".ic v({INSTANCE}.n)={vdd * (1 - start):g} v({INSTANCE}.error_master)=0 "
            f"v({INSTANCE}.td_node)={vdd:g}")


def text(corner, title, clock_wave, data_wave, start, stop_ns, measures, extra=(), struck=False):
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
        rest(start, corner.vdd),
        ".control",
        f"tran {step / 10:g}p {stop_ns:.6g}n 0 {step}p",
        *measures.lines,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
