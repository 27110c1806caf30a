# ----------------------------------------------------------------------------
# flop.py    characterisation of the SETTOFF flop
# ----------------------------------------------------------------------------

import dataclasses
import itertools
import json
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import CharacteriseError, cells, measure, spice
from .measure import ramp

CELL = "elmw_hv_settoff_1"

# ---- grids and fixed slews (ns, pF) --------------------------------------------

CONSTRAINT_SLEWS = (0.05, 1.6)
ERROR_SLEWS      = (0.02, 0.1, 1.6)
ERROR_LOADS      = (0.001, 0.011, 0.176)
DATA_SLEW        = 0.1
QUICK_SLEW       = 0.05
SIDE_LOAD        = 0.001

# ---- timeline (ns) --------------------------------------------------------------

FIRST         = 1.0
LOW_NS        = 3.0
SETTLE_NS     = 2.5
MISMATCH_LEAD = 1.5
PHASE_FLOOR   = 3.5
SIZING_NS     = 40.0
SHORT_LOW     = 3.0
ERROR_HIGH    = 4.0

# A table phase holds the slowest 50 % crossing plus this many 20-80 % transitions, scaled with
# the load from the sizing run. An RC edge is within 2 % of its rail 2.3 transitions after 50 %.
PHASE_SLEWS = 3

# ---- criteria -------------------------------------------------------------------

SLOWDOWN   = 1.1
RAIL       = 0.1
RESOLUTION = 0.001
START_SPAN = 0.032
MOST_RUNS  = 40

# Power-up nets of Liberty's state 0, as signoff's start key sets them. N is high, so the main
# flop holds 0, the error flop holds 0, and the TD dynamic node is discharged.
START = {"n": "vdd", "error_master": "0", "td_node": "0"}

# ---- stored states for leakage ----------------------------------------------------

STATE_PINS = ("D", "CLK", "Q", "Error_SET")


def leakage_states():
    return [dict(zip(STATE_PINS, levels)) for levels in itertools.product((0, 1), repeat=len(STATE_PINS))]


def inner_levels(state):
    """Levels of the latch nodes that hold a state of D, CLK, Q and Error_SET."""
    d, clk, q, error = (state[pin] for pin in STATE_PINS)
    master, error_master = (q if clk else d), ((d ^ q) if clk else error)
    return {"n": 1 - q, "n_bar": q, "n_fresh": 1 - q, "n_delayed_bar": q, "n_delayed": 1 - q,
            "master": master, "master_bar": 1 - master, "error_master": error_master,
            "error_master_bar": 1 - error_master, "error_slave": 1 - error, "td_node": 1, "td_bar": 0}


# ---- sources ----------------------------------------------------------------------

def wave(changes, vdd, slew, start=0):
    """PWL from level start with straight ramps centred on each (ns, level) or (ns, level, slew).

    A change without its own slew takes slew, a 20-80 % time."""
    points, level, last = [(0.0, start)], start, -1.0
    for change in sorted(changes):
        time, new = change[:2]
        full = ramp(change[2] if len(change) > 2 else slew)
        if new == level:
            raise CharacteriseError(f"a change at {time:g} ns to the level the wave already holds")
        begin, end = time - full / 2, time + full / 2
        if begin <= last or begin <= 0:
            raise CharacteriseError(f"a change at {time:g} ns overlaps the ramp before it or time zero")
        points += [(begin, level), (end, new)]
        level, last = new, end
    return "pwl(" + " ".join(f"{time:.6g}n {vdd * level:g}" for time, level in points) + ")"


@dataclasses.dataclass
class Instance:
    """One flop in a deck, with its own sources and loads."""

    clock:      list
    data:       list
    clock_slew: float
    data_slew:  float = DATA_SLEW
    loads:      dict  = dataclasses.field(default_factory=dict)
    start:      dict  = dataclasses.field(default_factory=lambda: dict(START))
    data_start: int   = 0


def instance_lines(netlist, k, item, vdd):
    names = {"D": f"d_{k}", "CLK": f"clk_{k}", "Q": f"q_{k}", "Error_SET": f"error_set_{k}",
             "Error_SEU_bar": f"error_seu_bar_{k}", "VDD": f"vdd_{k}", "VSS": "0"}
    lines = [f"x{k} {' '.join(names[port] for port in netlist.ports)} {CELL}",
             f"vvdd_{k} vdd_{k} 0 {{vdd}}",
             f"vd_{k} d_{k} 0 {wave(item.data, vdd, item.data_slew, item.data_start)}",
             f"vclk_{k} clk_{k} 0 {wave(item.clock, vdd, item.clock_slew)}"]
    for pin in ("Q", "Error_SET", "Error_SEU_bar"):
        lines.append(f"cload_{k}_{pin.lower()} {names[pin]} 0 {item.loads.get(pin, SIDE_LOAD):g}p")
    levels = {"vdd": vdd, "0": 0.0}
    lines.append(".ic " + " ".join(f"v(x{k}.{net})={levels[value]:g}" for net, value in item.start.items()))
    return lines


def deck(corner, netlist, title, items, stop, measures, step_ps=20):
    lines = [measure.title(cells.SEQUENTIAL[CELL], corner, netlist, title)]
    for k, item in enumerate(items):
        lines += instance_lines(netlist, k, item, corner.vdd)
    lines += [f".option gmin={measure.GMIN:g}", ".control", f"tran {step_ps / 10:g}p {stop:.6g}n 0 {step_ps}p",
              *(f"meas tran {line}" for line in measures), ".endc", ".end", ""]
    return "\n".join(lines)


def clock_edges(rises, highs):
    return [change for rise, high in zip(rises, highs) for change in ((rise, 1), (rise + high, 0))]


# ---- runner ------------------------------------------------------------------------

class Runner:
    """Runs ngspice decks from many threads, at most workers at once, and counts runs and seconds by kind."""

    def __init__(self, workers):
        self.slots = threading.Semaphore(max(1, workers))
        self.lock  = threading.Lock()
        self.spent = {}

    @property
    def count(self):
        return sum(runs for runs, _ in self.spent.values())

    def run(self, text, folder, expected, kind):
        with self.slots:
            start = time.time()
            found = spice.run(text, folder, "deck", expected)
            seconds = time.time() - start
        with self.lock:
            runs, total = self.spent.get(kind, (0, 0.0))
            self.spent[kind] = (runs + 1, total + seconds)
        return found


def level(volts, vdd):
    if volts >= (1 - RAIL) * vdd:
        return 1
    if volts <= RAIL * vdd:
        return 0
    return None


# ---- bisection ------------------------------------------------------------------------

class Bisection:
    """Pass or fail of a constraint at a point, each point simulated once."""

    def __init__(self, evaluate, where):
        self.evaluate = evaluate
        self.where    = where
        self.outcomes = {}

    def __call__(self, point):
        key = round(point, 6)
        if key not in self.outcomes:
            if len(self.outcomes) >= MOST_RUNS:
                raise CharacteriseError(f"{self.where}: no boundary within {MOST_RUNS} runs")
            self.outcomes[key] = bool(self.evaluate(key))
        return self.outcomes[key]

    def between(self, passing, failing, resolution=RESOLUTION):
        """The passing end of a bracket no wider than resolution."""
        ends = self(passing), self(failing)
        if ends != (True, False):
            raise CharacteriseError(f"{self.where}: the bracket {passing:g} to {failing:g} ns gives "
                                    f"{'pass' if ends[0] else 'fail'} and {'pass' if ends[1] else 'fail'}, where the "
                                    f"first must pass and the second fail, so it holds no boundary")
        while abs(passing - failing) > resolution:
            middle = (passing + failing) / 2
            if self(middle):
                passing = middle
            else:
                failing = middle
        return passing

    def near(self, guess, outer, sense):
        """Bisection from a neighbour's result, stepping out by four times each step until it brackets.

        sense is +1 where larger values pass, as for a setup or a hold, and -1 where smaller ones do.
        The search never leaves outer, and it fails where outer holds no boundary."""
        lowest, highest = outer
        clip = lambda point: min(max(point, lowest), highest)
        step = START_SPAN
        passing, failing = clip(guess + sense * step), clip(guess - sense * step)
        while True:
            passes, fails = self(passing), not self(failing)
            if passes and fails:
                return self.between(passing, failing)
            if not passes and not fails:
                raise CharacteriseError(f"{self.where}: {passing:g} ns fails and {failing:g} ns passes, the wrong "
                                        f"way round for a constraint")
            step *= 4
            if passes:
                if failing in outer:
                    return self.between(passing, failing)
                passing, failing = failing, clip(failing - sense * step)
            else:
                if passing in outer:
                    return self.between(passing, failing)
                passing, failing = clip(passing + sense * step), passing


# ---- context of one corner ------------------------------------------------------------

@dataclasses.dataclass
class Bench:
    corner:  object
    netlist: object
    folder:  Path
    runner:  Runner

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def half(self):
        return self.corner.vdd / 2

    @property
    def high(self):
        if "thigh_ns" not in self.corner.params:
            raise CharacteriseError(f"corner {self.corner.name} has no thigh_ns, the rated high phase")
        return float(self.corner.params["thigh_ns"])

    def run(self, name, title, items, stop, measures, expected):
        """Values of one deck, run in the folder name under the corner's folder, which no other run names."""
        text = deck(self.corner, self.netlist, title, items, stop, measures)
        return self.runner.run(text, self.folder / name, expected, name.split("_")[0])


def first_rise(slew):
    return FIRST + ramp(slew)


# ---- sizing and tables of the clocked arcs -------------------------------------------------

def sequence(kind, slew, phase):
    """(rises, falls, clock, data, stop) of three clock cycles from power-up.

    Kind q captures 0, then 1, then 0, with high phases of phase in which Q settles and short
    low phases in which D moves. Kind error precharges the TD node in its first high phase, moves
    D away from the captured 1 in the middle of the second, so that the error flop takes a
    mismatch at the second falling edge, and clears it at the third, with low phases of phase."""
    gap = SHORT_LOW + ramp(slew)
    rise = first_rise(slew)
    if kind == "q":
        highs, lows = [phase] * 3, [gap, gap]
    else:
        wide = ERROR_HIGH + ramp(slew)
        highs, lows = [phase, wide, wide], [gap, phase]
    rises = [rise, rise + highs[0] + lows[0]]
    rises.append(rises[1] + highs[1] + lows[1])
    falls = [start + high for start, high in zip(rises, highs)]
    if kind == "q":
        data = [(falls[0] + gap / 2, 1), (falls[1] + gap / 2, 0)]
        stop = falls[2]
    else:
        data = [(falls[0] + gap / 2, 1), (rises[1] + highs[1] / 2, 0)]
        stop = falls[2] + phase
    return rises, falls, clock_edges(rises, highs), data, stop


def arc_measures(bench, k, kind, slew, phase):
    """(lines, windows) of instance k: Q arcs and energies (kind q) or the error outputs (kind error)."""
    full, half, vdd = ramp(slew), bench.half, bench.vdd
    rises, falls, _, _, stop = sequence(kind, slew, phase)
    clk, lines = f"v(clk_{k})", []

    def arc(name, out, edge_in, start, edge_out):
        node = f"v({out}_{k})"
        low, high = (0.2 * vdd, 0.8 * vdd) if edge_out == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines.extend([
            f"d{name}{k} trig {clk} val={half:g} {edge_in}=1 td={start - full:.6g}n targ {node} val={half:g} {edge_out}=1 td={start - full:.6g}n",
            f"s{name}{k} trig {node} val={low:g} {edge_out}=1 td={start - full:.6g}n targ {node} val={high:g} {edge_out}=1 td={start - full:.6g}n",
        ])

    windows = {}
    if kind == "q":
        arc("first", "q", "rise", rises[0], "fall")
        arc("up", "q", "rise", rises[1], "rise")
        arc("down", "q", "rise", rises[2], "fall")
        windows = {"up": (rises[1] - full / 2, falls[1] - full / 2), "down": (rises[2] - full / 2, falls[2] - full / 2)}
        for name, (start, until) in windows.items():
            lines += [f"e{name}{k} integ i(vvdd_{k}) from={start:.6g}n to={until:.6g}n",
                      f"l{name}{k} find v(q_{k}) at={until:.6g}n"]
        lines.append(f"lfirst{k} find v(q_{k}) at={falls[0] - full / 2:.6g}n")
    else:
        arc("setup", "error_set", "fall", falls[1], "rise")
        arc("clear", "error_set", "fall", falls[2], "fall")
        arc("seu", "error_seu_bar", "rise", rises[0], "rise")
        lines += [f"lsetup{k} find v(error_set_{k}) at={rises[2] - full / 2:.6g}n",
                  f"lclear{k} find v(error_set_{k}) at={stop - 0.01:.6g}n",
                  f"lseu{k} find v(error_seu_bar_{k}) at={falls[0] - full / 2:.6g}n"]
    return lines, windows


def settled_level(volts, wanted, vdd, where):
    """Refuse a window that closes before its output is within 2 % of the rail it heads for."""
    if abs(volts - wanted * vdd) > 0.02 * vdd:
        raise CharacteriseError(f"{where}: the output is at {volts:.3g} V when its window closes, not settled at "
                                f"{wanted * vdd:g} V")


def sizing(bench):
    """The slowest delay plus PHASE_SLEWS of its transition at the largest slew and load, in ns."""
    slew, load = max(cells.SLEWS_X1), max(cells.LOADS_X1)
    items, lines, stop = [], [], 0.0
    for k, kind in enumerate(("q", "error")):
        *_, clock, data, end = sequence(kind, slew, SIZING_NS)
        pins = ("Q",) if kind == "q" else ("Error_SET", "Error_SEU_bar")
        items.append(Instance(clock, data, slew, loads={pin: load for pin in pins}))
        lines += [line for line in arc_measures(bench, k, kind, slew, SIZING_NS)[0] if line[0] in "ds"]
        stop = max(stop, end)
    values = bench.run("sizing", "sizing at the largest slew and load", items, stop, lines,
                       [line.split()[0] for line in lines])
    return max(values[name] + PHASE_SLEWS * values["s" + name[1:]] for name in values if name[0] == "d") * 1e9


def phase_for(slew, load, need):
    return PHASE_FLOOR + ramp(slew) + need * load / max(cells.LOADS_X1)


def table_deck(bench, kind, i, j, slew, load, need):
    """One flop at one point of a table: a deck of its own, since ngspice slows with every copy."""
    phase = phase_for(slew, load, need)
    *_, clock, data, stop = sequence(kind, slew, phase)
    pins = ("Q",) if kind == "q" else ("Error_SET", "Error_SEU_bar")
    lines = arc_measures(bench, 0, kind, slew, phase)[0]
    return bench.run(f"{kind}_{i}_{j}", f"clocked arcs of {kind} at {slew:g} ns into {load:g} pF",
                     [Instance(clock, data, slew, loads={pin: load for pin in pins})], stop, lines,
                     [line.split()[0] for line in lines])


def tables(bench, need, leakage):
    """Q over the 7 by 7 grid and the error outputs over their 3 by 3 grid, with Q's energy."""
    slews, loads, vdd = cells.SLEWS_X1, cells.LOADS_X1, bench.vdd
    plan = [("q", i, j, slew, load) for i, slew in enumerate(slews) for j, load in enumerate(loads)]
    plan += [("error", i, j, slew, load) for i, slew in enumerate(ERROR_SLEWS) for j, load in enumerate(ERROR_LOADS)]
    with ThreadPoolExecutor(len(plan)) as threads:
        futures = [threads.submit(table_deck, bench, *point, need) for point in plan]
    results = [future.result() for future in futures]

    q = {edge: {kind: np.zeros((len(slews), len(loads))) for kind in ("delay", "slew", "energy")} for edge in ("rise", "fall")}
    first, normal = np.zeros((len(slews), len(loads))), np.zeros((len(slews), len(loads)))
    errors = {edge: {kind: np.zeros((len(ERROR_SLEWS), len(ERROR_LOADS))) for kind in ("delay", "slew")} for edge in ("rise", "fall")}
    seu = {kind: np.zeros((len(ERROR_SLEWS), len(ERROR_LOADS))) for kind in ("delay", "slew")}
    for (kind, i, j, slew, load), values in zip(plan, results):
        where = f"{bench.folder / f'{kind}_{i}_{j}'}"
        if kind == "q":
            settled_level(values["lfirst0"], 0, vdd, f"{where}, first capture")
            windows = arc_measures(bench, 0, kind, slew, phase_for(slew, load, need))[1]
            for name, edge, wanted, after in (("up", "rise", 1, {"D": 1, "CLK": 1, "Q": 1, "Error_SET": 0}),
                                              ("down", "fall", 0, {"D": 0, "CLK": 1, "Q": 0, "Error_SET": 0})):
                settled_level(values[f"l{name}0"], wanted, vdd, f"{where}, Q {edge}")
                start, until = windows[name]
                drawn = -vdd * values[f"e{name}0"] - leakage[cells.when(after)].watts * (until - start) * 1e-9
                q[edge]["delay"][i, j] = values[f"d{name}0"] * 1e9
                q[edge]["slew"][i, j] = values[f"s{name}0"] * 1e9
                q[edge]["energy"][i, j] = (drawn - (load * 1e-12 * vdd ** 2 if edge == "rise" else 0.0)) * 1e12
            first[i, j] = values["dfirst0"] * 1e9
            normal[i, j] = q["fall"]["delay"][i, j]

            # the first capture after power-up waits for the TD node's precharge
            if first[i, j] > q["fall"]["delay"][i, j]:
                q["fall"]["delay"][i, j] = first[i, j]
                q["fall"]["slew"][i, j] = values["sfirst0"] * 1e9
        else:
            settled_level(values["lsetup0"], 1, vdd, f"{where}, Error_SET rise")
            settled_level(values["lclear0"], 0, vdd, f"{where}, Error_SET fall")
            settled_level(values["lseu0"], 1, vdd, f"{where}, Error_SEU_bar rise")
            for name, edge in (("setup", "rise"), ("clear", "fall")):
                errors[edge]["delay"][i, j] = values[f"d{name}0"] * 1e9
                errors[edge]["slew"][i, j] = values[f"s{name}0"] * 1e9
            seu["delay"][i, j] = values["dseu0"] * 1e9
            seu["slew"][i, j] = values["sseu0"] * 1e9
    return {"Q": q, "Q_first": first, "Q_normal_fall": normal, "Error_SET": errors, "Error_SEU_bar": seu}


# ---- setup and hold against the rising edge ---------------------------------------------

def nominal(bench, edge, clock_slew):
    """Clock to Q of a capture whose data settled long before the edge."""
    new = 1 if edge == "rise" else 0
    rise = first_rise(clock_slew)
    rises = [rise, rise + bench.high + LOW_NS]
    clock = clock_edges(rises, [bench.high] * 2)
    data = [(rise + bench.high + LOW_NS / 2, new)]
    full = ramp(clock_slew)
    lines = [f"c0 trig v(clk_0) val={bench.half:g} rise=1 td={rises[1] - full:.6g}n "
             f"targ v(q_0) val={bench.half:g} {edge}=1 td={rises[1] - full:.6g}n"]
    values = bench.run(f"nominal_{edge}_{clock_slew:g}", f"clock to Q {edge} at CLK slew {clock_slew:g} ns",
                       [Instance(clock, data, clock_slew, data_start=1 - new)], rises[1] + SETTLE_NS, lines, ["c0"])
    return values["c0"] * 1e9


def rising_check(bench, kind, edge, data_slew, clock_slew, delay, point):
    """Whether Q takes the value D held at the second rising edge, in time and with no glitch."""
    new = 1 if edge == "rise" else 0
    rise = first_rise(max(clock_slew, data_slew))
    rises = [rise, rise + bench.high + LOW_NS]
    clock = clock_edges(rises, [bench.high] * 2)
    if kind == "setup":
        data = [(rises[1] - point, new)]
    else:
        data = [(rise + bench.high + 0.5, new, QUICK_SLEW), (rises[1] + point, 1 - new)]
    check = rises[1] + SLOWDOWN * delay
    stop = rises[1] + bench.high + SETTLE_NS
    extreme = "min" if new else "max"
    lines = [f"at0 find v(q_0) at={check:.6g}n",
             f"worst0 {extreme} v(q_0) from={check:.6g}n to={stop - 0.01:.6g}n",
             f"end0 find v(q_0) at={stop - 0.01:.6g}n"]
    item = Instance(clock, data, clock_slew, data_slew, data_start=1 - new)
    name = f"{kind}_{edge}_{data_slew:g}_{clock_slew:g}/at_{point:+.6f}"
    values = bench.run(name, f"{kind} of D {edge} at slews {data_slew:g} and {clock_slew:g} ns, {point:+.4f} ns",
                       [item], stop, lines, ["at0", "worst0", "end0"])
    toward = (lambda volts: volts > bench.half) if new else (lambda volts: volts < bench.half)
    return toward(values["at0"]) and toward(values["worst0"]) and level(values["end0"], bench.vdd) == new


def falling_check(bench, edge, direction, data_slew, clock_slew, point):
    """Whether the error flop keeps the value of D xor Q that stood before D moved by the falling edge.

    In direction match, D and Q agree and D then moves, so Error_SET must stay low. In direction
    mismatch, D moved away from Q MISMATCH_LEAD before the falling edge and comes back, so Error_SET
    must rise. The later D leaves, the later it may come back, and a path that arrives late in the
    high phase leaves about half the phase before the edge."""
    old, new = (0, 1) if edge == "rise" else (1, 0)
    rise = first_rise(max(clock_slew, data_slew))
    rises = [rise, rise + bench.high + LOW_NS]
    fall = rises[1] + bench.high
    clock = clock_edges(rises, [bench.high] * 2)
    if direction == "match":
        start, data = old, [(fall + point, new)]
    else:
        start, data = new, [(fall - MISMATCH_LEAD, old, QUICK_SLEW), (fall + point, new)]
    stop = fall + SETTLE_NS
    lines = [f"most0 max v(error_set_0) from={rises[1]:.6g}n to={stop - 0.01:.6g}n",
             f"end0 find v(error_set_0) at={stop - 0.01:.6g}n"]
    item = Instance(clock, data, clock_slew, data_slew, data_start=start)
    name = f"falling_{edge}_{direction}_{data_slew:g}_{clock_slew:g}/at_{point:+.6f}"
    values = bench.run(name, f"hold of D {edge} against the falling edge, {direction}, {point:+.4f} ns",
                       [item], stop, lines, ["most0", "end0"])
    if direction == "match":
        return values["most0"] < RAIL * bench.vdd
    return level(values["end0"], bench.vdd) == 1


def constraint_table(bench, check, outer, sense, where, floor=None):
    """A table over D slew (rows) and CLK slew (columns), each point started from its neighbour.

    floor(data_slew), where given, is the earliest point that a deck can hold. Where the check
    passes there the entry is that point, a bound on the constraint rather than its boundary."""
    values = np.zeros((len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS)))
    for i, data_slew in enumerate(CONSTRAINT_SLEWS):
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
            found = Bisection(lambda point: check(data_slew, clock_slew, point),
                              f"{where} at slews {data_slew:g} and {clock_slew:g} ns")
            if floor is not None:
                bounds = (max(outer[0], floor(data_slew)), outer[1])
                if found(bounds[0]):
                    values[i, j] = bounds[0]
                    continue
            else:
                bounds = outer
            if i == 0 and j == 0:
                values[i, j] = found.between(bounds[1] if sense > 0 else bounds[0], bounds[0] if sense > 0 else bounds[1])
            else:
                guess = values[i, j - 1] if j else values[i - 1, j]
                values[i, j] = found.near(min(max(guess, bounds[0]), bounds[1]), bounds, sense)
    return values


# ---- pulse widths -----------------------------------------------------------------------

CYCLES       = 2
PULSE_LOW_NS = 3.0


def high_check(bench, width):
    return all(high_outcomes(bench, width).values())


def high_outcomes(bench, width):
    """Whether Q, Error_SET and Error_SEU_bar stay right with high phases of width and toggling D,
    and whether one such phase precharges a TD node that power-up left discharged."""
    slew, vdd = QUICK_SLEW, bench.vdd
    rise = first_rise(slew)
    rises = [rise, rise + bench.high + PULSE_LOW_NS]
    for _ in range(CYCLES):
        rises.append(rises[-1] + width + PULSE_LOW_NS)
    highs = [bench.high] + [width] * CYCLES + [width]
    clock = clock_edges(rises, highs)
    data = [(rise + high + PULSE_LOW_NS / 2, 1 - k % 2) for k, (rise, high) in enumerate(zip(rises[:CYCLES], highs))]
    stop = rises[-1] - 0.2
    lines = [f"q{k}_0 find v(q_0) at={rises[k + 1] - 0.3:.6g}n" for k in range(1, CYCLES + 1)]
    lines += [f"flag0 max v(error_set_0) from={rises[1]:.6g}n to={stop:.6g}n",
              f"seu0 min v(error_seu_bar_0) from={rises[1]:.6g}n to={stop:.6g}n",
              f"seu1 find v(error_seu_bar_1) at={stop:.6g}n",
              f"q1 find v(q_1) at={stop:.6g}n"]
    items = [Instance(clock, data, slew), Instance(clock_edges([rise], [width]), [], slew)]
    values = bench.run(f"pulse_high/width_{width:.6f}", f"high phases of {width:.4f} ns", items, stop + 0.01, lines,
                       [line.split()[0] for line in lines])
    right = all(level(values[f"q{k}_0"], vdd) == k % 2 for k in range(1, CYCLES + 1))
    toggling = right and level(values["flag0"], vdd) == 0 and level(values["seu0"], vdd) == 1
    precharged = level(values["seu1"], vdd) == 1 and level(values["q1"], vdd) == 0
    return {"toggling": toggling, "precharged": precharged}


def low_check(bench, width):
    """Whether a low phase of width takes the master and the error flop's slave both ways."""
    slew, vdd, high = QUICK_SLEW, bench.vdd, bench.high
    rise = first_rise(slew)
    setting = [rise, rise + high + LOW_NS]
    second = setting[1] + high + width
    taking = [setting[1], second]
    items = [Instance(clock_edges(taking, [high, high]), [(taking[0] + high / 2, 1)], slew),
             Instance(clock_edges([setting[0], setting[1], second], [high] * 3), [(setting[0] + high / 2, 1)], slew)]
    check = second + high - 0.1
    lines = [f"{pin}{k} find v({pin}_{k}) at={check:.6g}n" for k in (0, 1) for pin in ("q", "error_set")]
    lines += [f"seu{k} min v(error_seu_bar_{k}) from={setting[1] + high:.6g}n to={check:.6g}n" for k in (0, 1)]
    values = bench.run(f"pulse_low/width_{width:.6f}", f"low phase of {width:.4f} ns", items, check + 0.01, lines,
                       [line.split()[0] for line in lines])
    return (level(values["q0"], vdd) == 1 and level(values["error_set0"], vdd) == 1
            and level(values["q1"], vdd) == 1 and level(values["error_set1"], vdd) == 0
            and level(values["seu0"], vdd) == 1 and level(values["seu1"], vdd) == 1)


# ---- leakage, pin capacitance and pin energy ----------------------------------------------

def leakage(bench):
    """[measure.Leakage] of every state of D, CLK, Q and Error_SET, each held by nodesets on its latches."""
    states, vdd = leakage_states(), bench.vdd
    lines = [measure.title(cells.SEQUENTIAL[CELL], bench.corner, bench.netlist, "leakage of the stored states")]
    prints, expected = [], []
    for k, state in enumerate(states):
        names = {"D": f"d_{k}", "CLK": f"clk_{k}", "Q": f"q_{k}", "Error_SET": f"error_set_{k}",
                 "Error_SEU_bar": f"error_seu_bar_{k}", "VDD": f"vdd_{k}", "VSS": "0"}
        lines += [f"x{k} {' '.join(names[port] for port in bench.netlist.ports)} {CELL}",
                  f"vvdd_{k} vdd_{k} 0 {vdd:g}", f"vd_{k} d_{k} 0 {vdd * state['D']:g}",
                  f"vclk_{k} clk_{k} 0 {vdd * state['CLK']:g}",
                  ".nodeset " + " ".join(f"v(x{k}.{net})={vdd * value:g}" for net, value in inner_levels(state).items())]
        terms = [f"{vdd:g}*i(vvdd_{k})", f"{vdd * state['D']:g}*i(vd_{k})", f"{vdd * state['CLK']:g}*i(vclk_{k})"]
        prints += [f"let p{k} = -({' + '.join(terms)})", f"let s{k} = i(vvdd_{k})", f"let q{k} = v(q_{k})",
                   f"let e{k} = v(error_set_{k})", f"let t{k} = v(error_seu_bar_{k})"]
        prints += [f"print {name}{k}" for name in "pseqt"]
        expected += [f"{name}{k}" for name in "pseqt"]
    lines += [f".option gmin={measure.GMIN:g}", ".control", "op", *prints, ".endc", ".end", ""]
    values = bench.runner.run("\n".join(lines), bench.folder / "leakage", expected, "leakage")
    found = []
    for k, state in enumerate(states):
        held = {"Q": level(values[f"q{k}"], vdd), "Error_SET": level(values[f"e{k}"], vdd),
                "Error_SEU_bar": level(values[f"t{k}"], vdd)}
        if held != {"Q": state["Q"], "Error_SET": state["Error_SET"], "Error_SEU_bar": 1}:
            raise CharacteriseError(f"{bench.folder / 'leakage'}: the operating point lost the state "
                                    f"{cells.when(state)}, its outputs settled at {held}")
        found.append(measure.Leakage(state, values[f"p{k}"], values[f"s{k}"], {}))
    return found


PIN_WINDOW = 5.0


def pins(bench):
    """Capacitance of D and CLK as charge over swing, and the energy each of their edges draws.

    D moves with CLK low and high and either stored value; CLK moves with D equal to the stored
    value, so that no output moves. The window's closing current stands for leakage."""
    slew, vdd, full = QUICK_SLEW, bench.vdd, ramp(QUICK_SLEW)
    rise = first_rise(slew)
    items, windows = [], []
    for stored, clock_level in itertools.product((0, 1), (0, 1)):
        settle = rise + bench.high + LOW_NS / 2
        if clock_level:
            clock = clock_edges([rise], [bench.high]) + [(settle - 1.0, 1)]
        else:
            clock = clock_edges([rise], [bench.high])
        edges = [settle, settle + PIN_WINDOW]
        items.append(Instance(clock, [(edges[0], 1 - stored), (edges[1], stored)], slew, slew, data_start=stored))
        windows.append(("D", stored, clock_level, edges))
    for stored in (0, 1):
        second = rise + bench.high + LOW_NS
        clock = clock_edges([rise, second], [bench.high, PIN_WINDOW])
        items.append(Instance(clock, [], slew, data_start=stored))
        windows.append(("CLK", stored, None, [second, second + PIN_WINDOW]))
    stop = max(edges[1] for *_, edges in windows) + PIN_WINDOW
    lines, expected = [], []
    for k, (pin, stored, clock_level, edges) in enumerate(windows):
        source = f"vd_{k}" if pin == "D" else f"vclk_{k}"
        for n, edge in enumerate(edges):
            start, until = edge - full / 2 - 0.02, edge - full / 2 - 0.02 + PIN_WINDOW
            lines += [f"c{n}_{k} integ i({source}) from={start:.6g}n to={until:.6g}n",
                      f"j{n}_{k} find i({source}) at={until:.6g}n",
                      f"w{n}_{k} integ i(vvdd_{k}) from={start:.6g}n to={until:.6g}n",
                      f"u{n}_{k} find i(vvdd_{k}) at={until:.6g}n",
                      f"o{n}_{k} find v(q_{k}) at={until:.6g}n"]
    expected = [line.split()[0] for line in lines]
    values = bench.run("pins", "pin capacitance and energy", items, stop, lines, expected)
    found = {"D": {}, "CLK": {}}
    for k, (pin, stored, clock_level, edges) in enumerate(windows):
        for n, edge in enumerate(("rise", "fall") if pin == "CLK" or stored == 0 else ("fall", "rise")):
            settled_level(values[f"o{n}_{k}"], stored, vdd, f"{bench.folder / 'pins'}, {pin} {edge}, Q")
            charge = abs(values[f"c{n}_{k}"] - values[f"j{n}_{k}"] * PIN_WINDOW * 1e-9)
            energy = -vdd * (values[f"w{n}_{k}"] - values[f"u{n}_{k}"] * PIN_WINDOW * 1e-9)
            found[pin].setdefault(edge, []).append({"stored": stored, "clock": clock_level,
                                                    "capacitance": charge / vdd * 1e12, "energy": energy * 1e12})
    return found


# ---- the falling-edge hold ----------------------------------------------------------------

FALLING_OUTER = (-0.8, 1.0)


def falling_table(bench, edge):
    """Hold of D against the falling edge: the later of its two directions at each point.

    The mismatch direction is bisected at every point. The match direction is run once at that
    result and bisected only where it fails there."""
    # the return ramp may not start before D has left
    floor = lambda data_slew: -MISMATCH_LEAD + (ramp(data_slew) + ramp(QUICK_SLEW)) / 2 + 0.01
    mismatch = constraint_table(bench, lambda data, clock, point: falling_check(bench, edge, "mismatch", data, clock, point),
                                FALLING_OUTER, +1, f"falling-edge hold of D {edge}, mismatch", floor)
    values, match = mismatch.copy(), np.full(mismatch.shape, np.nan)
    for i, data_slew in enumerate(CONSTRAINT_SLEWS):
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
            found = Bisection(lambda point: falling_check(bench, edge, "match", data_slew, clock_slew, point),
                              f"falling-edge hold of D {edge}, match, at slews {data_slew:g} and {clock_slew:g} ns")
            if not found(mismatch[i, j]):
                values[i, j] = match[i, j] = found.between(FALLING_OUTER[1], mismatch[i, j])
    return values, mismatch, match


# ---- one corner -----------------------------------------------------------------------------

RISING_OUTER = (-1.0, 2.0)
HIGH_OUTER   = (0.3, 3.0)
LOW_OUTER    = (0.1, 6.0)


def characterise(corner, netlist, folder, runner):
    """Every figure of the flop at one corner."""
    bench = Bench(corner, netlist, Path(folder), runner)
    states = leakage(bench)
    by_state = {cells.when(item.state): item for item in states}
    edges = ("rise", "fall")

    def rising(kind, edge):
        delays = {slew: nominals[(edge, slew)].result() for slew in CONSTRAINT_SLEWS}
        return constraint_table(bench, lambda data, clock, point: rising_check(bench, kind, edge, data, clock, delays[clock], point),
                                RISING_OUTER, +1, f"{kind} of D {edge}")

    def pulse(check, outer, name):
        width = Bisection(lambda point: check(bench, point), f"min_pulse_width_{name}")
        return width.between(outer[1], outer[0])

    calls = {("tables",): lambda: tables(bench, sizing(bench), by_state),
             ("pins",): lambda: pins(bench),
             ("high",): lambda: pulse(high_check, HIGH_OUTER, "high"),
             ("low",): lambda: pulse(low_check, LOW_OUTER, "low")}
    for edge in edges:
        calls[("falling", edge)] = lambda edge=edge: falling_table(bench, edge)
        for kind in ("setup", "hold"):
            calls[(kind, edge)] = lambda kind=kind, edge=edge: rising(kind, edge)

    # setup and hold of one edge share its settled-data clock to Q, run once
    with ThreadPoolExecutor(len(calls) + len(edges) * len(CONSTRAINT_SLEWS)) as threads:
        nominals = {(edge, slew): threads.submit(nominal, bench, edge, slew) for edge in edges for slew in CONSTRAINT_SLEWS}
        futures = {key: threads.submit(call) for key, call in calls.items()}
    found = {key: future.result() for key, future in futures.items()}
    record = {"corner": corner.name, "constraint_slews": list(CONSTRAINT_SLEWS),
              "clock_to_q_fall_first": found[("tables",)]["Q_first"].tolist(),
              "clock_to_q_fall_normal": found[("tables",)]["Q_normal_fall"].tolist(),
              "min_pulse_width": {"high": found[("high",)], "low": found[("low",)]}}
    for edge in ("rise", "fall"):
        values, mismatch, match = found[("falling", edge)]
        found[("falling", edge)] = values
        record[f"hold_falling_{edge}"] = {"mismatch": mismatch.tolist(),
                                          "match_where_later": [[None if np.isnan(value) else value for value in line] for line in match]}
    (Path(folder) / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return {"leakage": states, "tables": found[("tables",)], "pins": found[("pins",)],
            "pulse": {"high": found[("high",)], "low": found[("low",)]},
            "constraints": {kind: {edge: found[(kind, edge)] for edge in ("rise", "fall")}
                            for kind in ("setup", "hold", "falling")}}
