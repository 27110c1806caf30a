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

from . import CharacteriseError, cells, liberty, measure, spice
from .measure import ramp

CELL = "elmw_hv_settoff_1"

# ---- grids and fixed slews (ns, pF) --------------------------------------------

CONSTRAINT_SLEWS = (0.05, 1.6)
ERROR_SLEWS      = (0.02, 0.1, 1.6)
ERROR_LOADS      = (0.001, 0.011, 0.176)
DATA_SLEW        = 0.1
QUICK_SLEW       = 0.05
SIDE_LOAD        = 0.001

# Q of every constraint bench carries the load of the clock-to-Q relation
CONSTRAINT_LOAD  = 0.02

# ---- timeline (ns) --------------------------------------------------------------

FIRST         = 1.0
LOW_NS        = 3.0
SETTLE_NS     = 2.5
MISMATCH_LEAD = 1.5
SETTLE_FLOOR  = 3.5
SIZING_NS     = 40.0
SHORT_LOW     = 3.0
LEAD_NS       = 1.0

# A cycle ends this long after its falling clock ramp, and a capture's energy window with it. At the
# slow corner the falling edge still draws 80 uA 0.5 ns after a fast ramp and settles after 2 ns.
AFTER_FALL    = 3.0

# Longest time steps in ps. Edges take steps as short as the truncation error asks, so a deck
# that times crossings or reads levels may stride 50 ps through its quiet stretches. A deck that
# integrates a charge keeps 20 ps, since a fast edge after a quiet stretch then takes too few steps.
STEP_PS        = 50
CHARGE_STEP_PS = 20

# A table window holds the slowest 50 % crossing plus this many 20-80 % transitions, scaled with
# the load from the sizing run. An RC edge is within 2 % of its rail 2.3 transitions after 50 %.
PHASE_SLEWS = 3

# ---- criteria -------------------------------------------------------------------

SLOWDOWN   = 1.1
RAIL       = 0.1
RESOLUTION = 0.001
START_SPAN = 0.032
MOST_RUNS  = 40

# A first capture after power-up that is slower than a normal one by more than this sets the entry
AGREE = 0.10

# max_capacitance of Q is never stated below this, in pF
LEAST_Q_LIMIT = 0.057

# ---- the drawn circuit ------------------------------------------------------------

# Power-up nets of Liberty's state 0, as signoff's start key sets them. N is low, so the main
# flop holds 0, the error flop holds 0, and the TD dynamic node is discharged.
START = {"n": "0", "error_master": "0", "td_node": "0"}

STATE_PINS = ("D", "CLK", "Q", "Error_SET")


def inner_levels(state):
    """Levels of the latch nodes that hold a state of D, CLK, Q and Error_SET."""
    d, clk, q, error = (state[pin] for pin in STATE_PINS)
    master, error_master = ((1 - q) if clk else (1 - d)), ((d ^ q) if clk else error)
    return {"n": q, "n_bar": 1 - q, "n_fresh": q, "n_delayed_bar": 1 - q, "n_delayed": q,
            "q_int": 1 - q, "q_int_bar": q, "master": master, "master_bar": 1 - master,
            "error_master": error_master, "error_master_bar": 1 - error_master, "error_slave": 1 - error,
            "td_node": 1, "td_bar": 0}


# ---- stored states ----------------------------------------------------------------

def leakage_states():
    return [dict(zip(STATE_PINS, levels)) for levels in itertools.product((0, 1), repeat=len(STATE_PINS))]


def power_up(held):
    """Power-up nets with the main flop holding held, the TD node discharged.

    A net of START at its level in the settled state 0 is a state net and takes its level in the
    state that holds held. The others stay as START sets them, and must not depend on held."""
    settled = {value: inner_levels({"D": value, "CLK": 0, "Q": value, "Error_SET": 0}) for value in (0, 1)}
    found = {}
    for net, value in START.items():
        if net not in settled[0] or value not in ("0", "vdd"):
            raise CharacteriseError(f"START sets {net} to {value!r}, where inner_levels must hold the net and "
                                    f"START must give 0 or vdd")
        if settled[0][net] == (value == "vdd"):
            found[net] = "vdd" if settled[held][net] else "0"
        elif settled[0][net] != settled[1][net]:
            raise CharacteriseError(f"START sets {net} to {value} and inner_levels holds it at {settled[0][net]} in "
                                    f"state 0, so one of the two has the other polarity of the main flop")
        else:
            found[net] = value
    return found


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


def deck(corner, netlist, title, items, stop, measures, step_ps=STEP_PS):
    lines = [measure.title(cells.SEQUENTIAL[CELL], corner, netlist, title)]
    for k, item in enumerate(items):
        lines += instance_lines(netlist, k, item, corner.vdd)
    lines += [f".option gmin={measure.GMIN:g}", ".control", f"tran {step_ps / 10:g}p {stop:.6g}n 0 {step_ps}p",
              *(f"meas tran {line}" for line in measures), ".endc", ".end", ""]
    return "\n".join(lines)


def clock_edges(rises, highs):
    return [change for rise, high in zip(rises, highs) for change in ((rise, 1), (rise + high, 0))]


# ---- runner ------------------------------------------------------------------------

def liberty_notes():
    """Comment lines on how the flop's figures were taken, for the head of its Liberty."""
    return [f"{CELL} is characterised at the rated high phase of CLK. Its constraints on D are taken",
            f"with {CONSTRAINT_LOAD:g} pF on Q and named by the direction of the D transition that each is about.",
            f"Delays and transitions of Q are the worse of the first capture after power-up and a normal one",
            f"where the two differ by more than {AGREE * 100:g} %. min_pulse_width of CLK high is taken with",
            f"max_capacitance on Q, and low with max_capacitance on every output. Q's energy is what a cycle with",
            f"a capture draws beyond the energy of both CLK edges, which the CLK pin states over the CLK slew."]


class Claimed:
    """A folder registry for runs whose folder the runner has claimed already."""

    @staticmethod
    def claim(folder):
        return None


CLAIMED = Claimed()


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
        # claimed here, so that a refused folder is not counted as a run
        spice.FOLDERS.claim(folder)
        with self.slots:
            start = time.time()
            try:
                return spice.run(text, folder, "deck", expected, folders=CLAIMED)
            finally:
                seconds = time.time() - start
                with self.lock:
                    runs, total = self.spent.get(kind, (0, 0.0))
                    self.spent[kind] = (runs + 1, total + seconds)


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

    def run(self, name, title, items, stop, measures, expected, step_ps=STEP_PS):
        """Values of one deck, run in the folder name under the corner's folder, which no other run names."""
        text = deck(self.corner, self.netlist, title, items, stop, measures, step_ps)
        return self.runner.run(text, self.folder / name, expected, name.split("_")[0])


def first_rise(slew):
    return FIRST + ramp(slew)


# ---- sizing and tables of the clocked arcs -------------------------------------------------

CYCLES_OF = {"q": 3, "first": 1, "error": 3, "error_rising": 3}
ERROR_KINDS = ("error", "error_rising")


def sequence(kind, slew, settle, high):
    """(rises, falls, clock, data, stop, ends) of the clock cycles of a deck of kind.

    Every high phase is high, the rated one. The outputs of cycle k have settled by ends[k], settle
    after the edge they follow and never before the falling clock has passed, and a low phase goes
    on past that for D to move. Kind q captures 0 from power-up, then 1, then 0. Kind first
    captures 1 from power-up with the main flop holding 1. Kind error precharges the TD node in
    its first high phase, moves D away from the captured 1 in the middle of the second, so that
    the error flop takes a mismatch at the second falling edge, and clears it at the third. Kind
    error_rising does the same with D rising away from a captured 0, so the flag clears on a 1."""
    full, gap = ramp(slew), SHORT_LOW + ramp(slew)
    rises, falls, ends = [first_rise(slew)], [], []
    for k in range(CYCLES_OF[kind]):
        falls.append(rises[k] + high)
        after = falls[k] if kind in ERROR_KINDS and k else rises[k]
        ends.append(max(after + settle, falls[k] + full / 2 + AFTER_FALL))
        if k + 1 < CYCLES_OF[kind]:
            rises.append(ends[k] + gap)
    if kind == "q":
        data = [(ends[0] + gap / 2, 1), (ends[1] + gap / 2, 0)]
    elif kind == "error":
        data = [(ends[0] + gap / 2, 1), (rises[1] + high / 2, 0)]
    elif kind == "error_rising":
        data = [(rises[1] + high / 2, 1)]
    else:
        data = []
    stop = ends[-1] if kind in ERROR_KINDS else ends[-1] + gap
    return rises, falls, clock_edges(rises, [high] * len(rises)), data, stop, ends


def arc_measures(bench, k, kind, slew, settle):
    """(lines, windows) of instance k: Q arcs, the levels they settle at and energies (kinds q and
    first), or the error outputs (kind error).

    The energy window of a capture is its whole cycle, from the start of the rising clock ramp to
    the end of the cycle, after the falling edge and before D moves. Windows are (start, start of
    the falling ramp, end)."""
    full, half, vdd = ramp(slew), bench.half, bench.vdd
    rises, falls, _, _, stop, ends = sequence(kind, slew, settle, bench.high)
    clk, lines = f"v(clk_{k})", []

    def arc(name, out, edge_in, start, edge_out):
        node = f"v({out}_{k})"
        low, high = (0.2 * vdd, 0.8 * vdd) if edge_out == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines.extend([
            f"d{name}{k} trig {clk} val={half:g} {edge_in}=1 td={start - full:.6g}n targ {node} val={half:g} {edge_out}=1 td={start - full:.6g}n",
            f"s{name}{k} trig {node} val={low:g} {edge_out}=1 td={start - full:.6g}n targ {node} val={high:g} {edge_out}=1 td={start - full:.6g}n",
        ])

    windows = {}
    if kind in ("q", "first"):
        captures = [("first", "fall"), ("up", "rise"), ("down", "fall")] if kind == "q" else [("first", "rise")]
        limits = [rises[cycle + 1] - full / 2 for cycle in range(len(rises) - 1)] + [stop - 0.01]
        for cycle, (name, edge) in enumerate(captures):
            arc(name, "q", "rise", rises[cycle], edge)
            lines += [f"l{name}{k} find v(q_{k}) at={ends[cycle]:.6g}n",
                      f"h{name}{k} {'min' if edge == 'rise' else 'max'} v(q_{k}) from={ends[cycle]:.6g}n to={limits[cycle]:.6g}n"]
        if kind == "q":
            windows = {name: (rises[cycle] - full / 2, falls[cycle] - full / 2, ends[cycle])
                       for cycle, name in ((1, "up"), (2, "down"))}
            for name, (start, _, until) in windows.items():
                lines += [f"e{name}{k} integ i(vvdd_{k}) from={start:.6g}n to={until:.6g}n",
                          f"v{name}{k} find v(q_{k}) at={until:.6g}n"]
            lines += [f"flag{k} max v(error_set_{k}) from={falls[0]:.6g}n to={stop - 0.01:.6g}n",
                      f"seu{k} min v(error_seu_bar_{k}) from={ends[0]:.6g}n to={stop - 0.01:.6g}n"]
    else:
        arc("setup", "error_set", "fall", falls[1], "rise")
        arc("clear", "error_set", "fall", falls[2], "fall")
        arc("seu", "error_seu_bar", "rise", rises[0], "rise")
        lines += [f"lsetup{k} find v(error_set_{k}) at={rises[2] - full / 2:.6g}n",
                  f"lclear{k} find v(error_set_{k}) at={stop - 0.01:.6g}n",
                  f"lseu{k} find v(error_seu_bar_{k}) at={ends[0]:.6g}n"]
    return lines, windows


def settled_level(volts, wanted, vdd, where):
    """Refuse a window that closes before its output is within 2 % of the rail it heads for."""
    if abs(volts - wanted * vdd) > 0.02 * vdd:
        raise CharacteriseError(f"{where}: the output is at {volts:.3g} V when its window closes, not settled at "
                                f"{wanted * vdd:g} V")


def sizing(bench):
    """{kind: ns} of the decks of Q (kind q) and of the error outputs (kind error): the slowest delay
    of their arcs plus PHASE_SLEWS of its transition, at the largest slew and load."""
    slew, load = max(cells.SLEWS_X1), max(cells.LOADS_X1)
    items, lines, stop = [], [], 0.0
    for k, kind in enumerate(("q", "error")):
        *_, clock, data, end, _ = sequence(kind, slew, SIZING_NS, bench.high)
        pins = ("Q",) if kind == "q" else ("Error_SET", "Error_SEU_bar")
        items.append(Instance(clock, data, slew, loads={pin: load for pin in pins}))
        lines += [line for line in arc_measures(bench, k, kind, slew, SIZING_NS)[0] if " trig " in line]
        stop = max(stop, end)
    values = bench.run("sizing", "sizing at the largest slew and load", items, stop, lines,
                       [line.split()[0] for line in lines])
    return {kind: max(values[name] + PHASE_SLEWS * values["s" + name[1:]] for name in values
                      if name[0] == "d" and name.endswith(str(k))) * 1e9
            for k, kind in enumerate(("q", "error"))}


def settle_for(slew, load, need):
    """ns after an edge in which the outputs of a table point settle."""
    return SETTLE_FLOOR + ramp(slew) + need * load / max(cells.LOADS_X1)


def table_deck(bench, kind, i, j, slew, load, need):
    """One flop at one point of a table: a deck of its own, since ngspice slows with every copy."""
    settle = settle_for(slew, load, need)
    *_, clock, data, stop, _ = sequence(kind, slew, settle, bench.high)
    pins = ("Error_SET", "Error_SEU_bar") if kind in ERROR_KINDS else ("Q",)
    held = 1 if kind == "first" else 0
    item = Instance(clock, data, slew, loads={pin: load for pin in pins}, start=power_up(held), data_start=held)
    lines = arc_measures(bench, 0, kind, slew, settle)[0]
    return bench.run(f"{kind}_{i}_{j}", f"clocked arcs of {kind} at {slew:g} ns into {load:g} pF", [item], stop, lines,
                     [line.split()[0] for line in lines], CHARGE_STEP_PS if kind == "q" else STEP_PS)


def worse(first, normal, partial=False):
    """The first capture's figure where it exceeds the normal one by more than AGREE, else the normal one.

    Tables with empty points are refused unless partial, for the record of a failed run."""
    first, normal = np.asarray(first, dtype=float), np.asarray(normal, dtype=float)
    if first.shape != normal.shape:
        raise CharacteriseError(f"a first capture table of shape {first.shape} against a normal one of {normal.shape}")
    if not partial and not (np.isfinite(first).all() and np.isfinite(normal).all()):
        raise CharacteriseError("a first or normal capture table holds a figure that is not a number")
    return np.where(first > (1 + AGREE) * normal, first, normal)


def larger(found, partial=False):
    """The larger entry of equal tables at each point, as for the later of two ways to one edge.

    Tables with empty points are refused unless partial, for the record of a failed run."""
    found = [np.asarray(table, dtype=float) for table in found]
    if len(found) < 2:
        raise CharacteriseError(f"{len(found)} tables given where the larger of two or more is taken")
    if any(table.shape != found[0].shape for table in found):
        raise CharacteriseError(f"tables of shapes {[table.shape for table in found]} where one shape is needed")
    if not partial and not all(np.isfinite(table).all() for table in found):
        raise CharacteriseError("a table holds a figure that is not a number")
    return np.fmax.reduce(found) if partial else np.maximum.reduce(found)


def capture_failures(values, captures, vdd, where):
    """Why the captures of a deck are not legal ones at the rated clock, [] where they are.

    Q must be within 2 % of its new rail when its window closes and stay within 10 % of it until
    the next rising edge; after the first capture Error_SET stays low and Error_SEU_bar high."""
    found = []
    for name, wanted in captures:
        try:
            settled_level(values[f"l{name}0"], wanted, vdd, f"{where}, Q {name}")
        except CharacteriseError as error:
            found.append(str(error))
        if level(values[f"h{name}0"], vdd) != wanted:
            found.append(f"{where}: Q leaves {wanted} after the {name} capture, reaching {values[f'h{name}0']:.3g} V "
                         f"before the next rising edge")
    if "flag0" in values and level(values["flag0"], vdd) != 0:
        found.append(f"{where}: Error_SET reaches {values['flag0']:.3g} V after legal captures")
    if "seu0" in values and level(values["seu0"], vdd) != 1:
        found.append(f"{where}: Error_SEU_bar falls to {values['seu0']:.3g} V after legal captures")
    return found


def tables(bench, needs, leakage, clock):
    """Q over the 7 by 7 grid and the error outputs over their 3 by 3 grid, with Q's energy.

    Each delay and transition of Q is the worse of the first capture after power-up and a normal
    one, as worse() picks. Q's energy is what a cycle with a capture draws beyond clock["rise"] and
    clock["fall"], the CLK pin's own energy at the same CLK slew, which a timing tool books on every
    clock edge. A point whose captures are not legal at the rated clock is listed in failures and
    keeps what it measured."""
    if any(len(clock[edge]) != len(cells.SLEWS_X1) for edge in ("rise", "fall")):
        raise CharacteriseError(f"CLK energies of {len(clock['rise'])} and {len(clock['fall'])} slews for the "
                                f"{len(cells.SLEWS_X1)} CLK slews of the tables")
    slews, loads, vdd = cells.SLEWS_X1, cells.LOADS_X1, bench.vdd
    plan = [(kind, i, j, slew, load) for kind in ("q", "first") for i, slew in enumerate(slews) for j, load in enumerate(loads)]
    plan += [(kind, i, j, slew, load) for kind in ERROR_KINDS
             for i, slew in enumerate(ERROR_SLEWS) for j, load in enumerate(ERROR_LOADS)]

    def one(point):
        try:
            return table_deck(bench, *point, needs["error" if point[0] in ERROR_KINDS else "q"]), None
        except CharacteriseError as error:
            kind, i, j, *_ = point
            return None, f"{bench.folder / f'{kind}_{i}_{j}'}: {error}"

    with ThreadPoolExecutor(len(plan)) as threads:
        results = list(threads.map(one, plan))

    grid = lambda shape: np.full(shape, np.nan)
    shape, small = (len(slews), len(loads)), (len(ERROR_SLEWS), len(ERROR_LOADS))
    normal = {edge: {kind: grid(shape) for kind in ("delay", "slew", "energy")} for edge in ("rise", "fall")}
    first = {edge: {kind: grid(shape) for kind in ("delay", "slew")} for edge in ("rise", "fall")}
    errors = {flag: {edge: {kind: grid(small) for kind in ("delay", "slew")} for edge in ("rise", "fall")}
              for flag in ERROR_KINDS}
    seu = {flag: {kind: grid(small) for kind in ("delay", "slew")} for flag in ERROR_KINDS}
    failures = []
    for (kind, i, j, slew, load), (values, failed) in zip(plan, results):
        where = f"{bench.folder / f'{kind}_{i}_{j}'}"
        if failed:
            failures.append(failed)
            continue
        if kind == "q":
            failures += capture_failures(values, (("first", 0), ("up", 1), ("down", 0)), vdd, where)
            windows = arc_measures(bench, 0, kind, slew, settle_for(slew, load, needs["q"]))[1]
            for name, edge, new in (("up", "rise", 1), ("down", "fall", 0)):
                start, turn, until = windows[name]
                high, low = ({"D": new, "CLK": clock_level, "Q": new, "Error_SET": 0} for clock_level in (1, 0))
                leaked = leakage[cells.when(high)].watts * (turn - start) + leakage[cells.when(low)].watts * (until - turn)
                drawn = -vdd * values[f"e{name}0"] - leaked * 1e-9
                taken = load * 1e-12 * vdd * values[f"v{name}0"] if edge == "rise" else 0.0
                normal[edge]["delay"][i, j] = values[f"d{name}0"] * 1e9
                normal[edge]["slew"][i, j] = values[f"s{name}0"] * 1e9
                normal[edge]["energy"][i, j] = (drawn - taken) * 1e12 - clock["rise"][i] - clock["fall"][i]
            first["fall"]["delay"][i, j] = values["dfirst0"] * 1e9
            first["fall"]["slew"][i, j] = values["sfirst0"] * 1e9
        elif kind == "first":
            failures += capture_failures(values, (("first", 1),), vdd, where)
            first["rise"]["delay"][i, j] = values["dfirst0"] * 1e9
            first["rise"]["slew"][i, j] = values["sfirst0"] * 1e9
        else:
            for name, pin, wanted in (("setup", "Error_SET", 1), ("clear", "Error_SET", 0), ("seu", "Error_SEU_bar", 1)):
                try:
                    settled_level(values[f"l{name}0"], wanted, vdd, f"{where}, {pin} {name}")
                except CharacteriseError as error:
                    failures.append(str(error))
            for name, edge in (("setup", "rise"), ("clear", "fall")):
                errors[kind][edge]["delay"][i, j] = values[f"d{name}0"] * 1e9
                errors[kind][edge]["slew"][i, j] = values[f"s{name}0"] * 1e9
            seu[kind]["delay"][i, j] = values["dseu0"] * 1e9
            seu[kind]["slew"][i, j] = values["sseu0"] * 1e9

    # a point that took no values stays empty, and the run fails on it
    q = {edge: {"energy": normal[edge]["energy"]} for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        for kind in ("delay", "slew"):
            q[edge][kind] = worse(first[edge][kind], normal[edge][kind], partial=bool(failures))

    # a flag raised by either direction of D clears by the later of the two
    partial = bool(failures)
    flags = {edge: {kind: larger([errors[flag][edge][kind] for flag in ERROR_KINDS], partial) for kind in ("delay", "slew")}
             for edge in ("rise", "fall")}
    seu_worse = {kind: larger([seu[flag][kind] for flag in ERROR_KINDS], partial) for kind in ("delay", "slew")}
    return {"Q": q, "Q_first": first, "Q_normal": normal, "Error_SET": flags, "Error_SET_by_flag": errors,
            "Error_SEU_bar": seu_worse, "failures": failures}


def q_load_limit(found, where):
    """max_capacitance of Q as Liberty states it, refused where a transition table is not whole."""
    transitions = [found["Q"][edge]["slew"] for edge in ("rise", "fall")]
    if not all(np.isfinite(table).all() for table in transitions):
        raise CharacteriseError(f"{where}: a transition table of Q is not whole, so Q has no load limit")
    return liberty.load_limit(cells.LOADS_X1, transitions, max(cells.SLEWS_X1), where)


def error_load_limits(found, where):
    """max_capacitance of Error_SET and Error_SEU_bar as Liberty states them, from their transition tables."""
    limits = {}
    for pin, tables in (("Error_SET", found["Error_SET"]), ("Error_SEU_bar", {"rise": found["Error_SEU_bar"]})):
        transitions = [tables[edge]["slew"] for edge in tables]
        if not all(np.isfinite(table).all() for table in transitions):
            raise CharacteriseError(f"{where}: a transition table of {pin} is not whole, so {pin} has no load limit")
        limits[pin] = liberty.load_limit(ERROR_LOADS, transitions, max(cells.SLEWS_X1), f"{where} {pin}")
    return limits


def q_settle(found, load):
    """ns from a rising clock of QUICK_SLEW until Q settles into load, its slower 50 % crossing plus
    PHASE_SLEWS of its transition, read from Q's tables."""
    if QUICK_SLEW not in cells.SLEWS_X1:
        raise CharacteriseError(f"the Q tables have no row at the CLK slew {QUICK_SLEW:g} ns of the pulse decks")
    row = cells.SLEWS_X1.index(QUICK_SLEW)
    at = lambda table: float(np.interp(load, cells.LOADS_X1, table[row]))
    return max(at(found["Q"][edge]["delay"]) + PHASE_SLEWS * at(found["Q"][edge]["slew"]) for edge in ("rise", "fall"))


# ---- setup and hold against the rising edge ---------------------------------------------

def captured(kind, direction):
    """The value the flop takes at the rising edge in a check of kind on a D transition in direction.

    A rise_constraint or fall_constraint names the transition of D that the check is about, as
    timing tools read it. A setup is about the transition before the edge, which the flop takes,
    and a hold about the transition after it, away from the value taken."""
    if kind not in ("setup", "hold") or direction not in ("rise", "fall"):
        raise CharacteriseError(f"no rising-edge check {kind} of a D {direction}")
    moved = 1 if direction == "rise" else 0
    return moved if kind == "setup" else 1 - moved


def settled(d, q):
    """Start nets of a flop that settled with CLK low, D at d and Q at q, its TD node precharged."""
    return {net: "vdd" if value else "0" for net, value in inner_levels({"D": d, "CLK": 0, "Q": q, "Error_SET": 0}).items()}


def nominal(bench, edge, clock_slew):
    """Clock to Q of a capture whose data settled long before the edge, with Q at CONSTRAINT_LOAD."""
    new = 1 if edge == "rise" else 0
    rise = first_rise(clock_slew) + LEAD_NS
    full = ramp(clock_slew)
    lines = [f"c0 trig v(clk_0) val={bench.half:g} rise=1 td={rise - full:.6g}n "
             f"targ v(q_0) val={bench.half:g} {edge}=1 td={rise - full:.6g}n"]
    item = Instance(clock_edges([rise], [bench.high]), [], clock_slew, loads={"Q": CONSTRAINT_LOAD}, start=settled(new, 1 - new),
                    data_start=new)
    values = bench.run(f"nominal_{edge}_{clock_slew:g}", f"clock to Q {edge} at CLK slew {clock_slew:g} ns",
                       [item], rise + SETTLE_NS, lines, ["c0"])
    return values["c0"] * 1e9


def rising_check(bench, kind, direction, data_slew, clock_slew, delay, point):
    """Whether Q takes the value D held at the rising edge, in time and with no glitch.

    direction is that of the D transition the check is about: before the edge for a setup, after
    it for a hold. The flop starts settled, the value it takes not yet captured."""
    new = captured(kind, direction)
    rise = first_rise(max(clock_slew, data_slew)) + RISING_OUTER[1]
    if kind == "setup":
        start, data = 1 - new, [(rise - point, new)]
    else:
        start, data = new, [(rise + point, 1 - new)]
    check = rise + SLOWDOWN * delay
    stop = rise + bench.high + SETTLE_NS
    extreme = "min" if new else "max"
    lines = [f"at0 find v(q_0) at={check:.6g}n",
             f"worst0 {extreme} v(q_0) from={check:.6g}n to={stop - 0.01:.6g}n",
             f"end0 find v(q_0) at={stop - 0.01:.6g}n"]
    item = Instance(clock_edges([rise], [bench.high]), data, clock_slew, data_slew, loads={"Q": CONSTRAINT_LOAD},
                    start=settled(start, 1 - new), data_start=start)
    name = f"{kind}_{direction}_{data_slew:g}_{clock_slew:g}/at_{point:+.6f}"
    values = bench.run(name, f"{kind} of D {direction} at slews {data_slew:g} and {clock_slew:g} ns, {point:+.4f} ns",
                       [item], stop, lines, ["at0", "worst0", "end0"])
    toward = (lambda volts: volts > bench.half) if new else (lambda volts: volts < bench.half)
    return toward(values["at0"]) and toward(values["worst0"]) and level(values["end0"], bench.vdd) == new


def falling_check(bench, edge, direction, data_slew, clock_slew, point):
    """Whether the error flop keeps the value of D xor Q that stood before D moved by the falling edge.

    edge is the direction of the D transition after the falling edge, which the check is about,
    and Q carries CONSTRAINT_LOAD. In direction match, D and Q agree and D then moves, so Error_SET
    must stay low. In direction mismatch, D moved away from Q MISMATCH_LEAD before the falling edge
    and comes back, so Error_SET must rise. The later D leaves, the later it may come back, and a
    path that arrives late in the high phase leaves about half the phase before the edge. The flop
    starts settled at the value that the rising edge takes again."""
    old, new = (0, 1) if edge == "rise" else (1, 0)
    rise = first_rise(max(clock_slew, data_slew)) + LEAD_NS
    fall = rise + bench.high
    if direction == "match":
        start, data = old, [(fall + point, new)]
    else:
        start, data = new, [(fall - MISMATCH_LEAD, old, QUICK_SLEW), (fall + point, new)]
    stop = fall + SETTLE_NS
    lines = [f"most0 max v(error_set_0) from={rise:.6g}n to={stop - 0.01:.6g}n",
             f"end0 find v(error_set_0) at={stop - 0.01:.6g}n"]
    item = Instance(clock_edges([rise], [bench.high]), data, clock_slew, data_slew, loads={"Q": CONSTRAINT_LOAD},
                    start=settled(start, start), data_start=start)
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


def high_check(bench, width, load, low=PULSE_LOW_NS):
    """Whether high phases of width keep every output right; the precharge runs only where toggling passes."""
    return all(toggling(bench, width, load, low).values()) and precharged(bench, width, load, low)


def high_outcomes(bench, width, load, low=PULSE_LOW_NS):
    return toggling(bench, width, load, low) | {"precharged": precharged(bench, width, load, low)}


def toggling(bench, width, load, low=PULSE_LOW_NS):
    """Whether Q, Error_SET and Error_SEU_bar stay right with high phases of width, D toggling
    every cycle and load on Q.

    Q is judged 0.3 ns before the next rising edge, so the low phases after the narrow ones last
    low, long enough for Q to settle at that load."""
    slew, vdd = QUICK_SLEW, bench.vdd
    rise = first_rise(slew)
    rises = [rise, rise + bench.high + PULSE_LOW_NS]
    for _ in range(CYCLES):
        rises.append(rises[-1] + width + low)
    highs = [bench.high] + [width] * CYCLES + [width]
    lows = [PULSE_LOW_NS] + [low] * CYCLES
    clock = clock_edges(rises, highs)
    data = [(start + high + gap / 2, 1 - k % 2) for k, (start, high, gap) in enumerate(zip(rises[:CYCLES], highs, lows))]
    stop = rises[-1] - 0.2
    lines = [f"q{k}_0 find v(q_0) at={rises[k + 1] - 0.3:.6g}n" for k in range(1, CYCLES + 1)]
    lines += [f"flag0 max v(error_set_0) from={rises[1]:.6g}n to={stop:.6g}n",
              f"seu0 min v(error_seu_bar_0) from={rises[1]:.6g}n to={stop:.6g}n"]
    values = bench.run(f"pulse_high/width_{width:.6f}", f"high phases of {width:.4f} ns into {load:g} pF",
                       [Instance(clock, data, slew, loads={"Q": load})], stop + 0.01, lines, [line.split()[0] for line in lines])
    return {"Q right": all(level(values[f"q{k}_0"], vdd) == k % 2 for k in range(1, CYCLES + 1)),
            "Error_SET low": level(values["flag0"], vdd) == 0,
            "Error_SEU_bar high": level(values["seu0"], vdd) == 1}


def precharged(bench, width, load, low=PULSE_LOW_NS):
    """Whether one high phase of width precharges a TD node that power-up left discharged, and Q
    then shows the main flop's 0."""
    slew, vdd = QUICK_SLEW, bench.vdd
    rise = first_rise(slew)
    stop = rise + width + low
    lines = [f"seu0 find v(error_seu_bar_0) at={stop:.6g}n", f"q0 find v(q_0) at={stop:.6g}n"]
    values = bench.run(f"pulse_high/precharge_{width:.6f}", f"one high phase of {width:.4f} ns into {load:g} pF",
                       [Instance(clock_edges([rise], [width]), [], slew, loads={"Q": load})], stop + 0.01, lines, ["seu0", "q0"])
    return level(values["seu0"], vdd) == 1 and level(values["q0"], vdd) == 0


def low_check(bench, width, direction, loads=None, settle=0.0):
    """Whether a low phase of width takes the master and the error flop's slave both ways, with D
    moving in direction in the high phase before it and loads {pin: pF} on the outputs.

    Both precharge the TD node in a first cycle. Instance 0 then takes a new D into the master and
    a new mismatch into the error slave, instance 1 clears an old mismatch. The master takes a
    falling D more slowly than a rising one, and a heavy load on Error_SET asks for a longer low
    phase. Error_SET is read before the next falling edge, which would take a new comparison, and
    Q settle ns after the next rising edge, since the slave holds it through the low phase after."""
    if direction not in ("rise", "fall"):
        raise CharacteriseError(f"no low-phase check of a D {direction}")
    loads = loads or {}
    slew, vdd, high = QUICK_SLEW, bench.vdd, bench.high
    new = 1 if direction == "rise" else 0
    rise = first_rise(slew)
    setting = [rise, rise + high + LOW_NS]
    second = setting[1] + high + width
    clock = clock_edges([setting[0], setting[1], second], [high] * 3)
    start = dict(start=power_up(1 - new), data_start=1 - new, loads=loads)
    items = [Instance(clock, [(setting[1] + high / 2, new)], slew, **start),
             Instance(clock, [(setting[0] + high / 2, new)], slew, **start)]
    check, late = second + high - 0.1, second + max(high - 0.1, settle)
    lines = [f"error_set{k} find v(error_set_{k}) at={check:.6g}n" for k in (0, 1)]
    lines += [f"q{k} find v(q_{k}) at={late:.6g}n" for k in (0, 1)]
    lines += [f"seu{k} min v(error_seu_bar_{k}) from={setting[1] + high:.6g}n to={check:.6g}n" for k in (0, 1)]
    values = bench.run(f"pulse_low/{direction}_{width:.6f}", f"low phase of {width:.4f} ns after D {direction}", items,
                       late + 0.01, lines, [line.split()[0] for line in lines])
    return (level(values["q0"], vdd) == new and level(values["error_set0"], vdd) == 1
            and level(values["q1"], vdd) == new and level(values["error_set1"], vdd) == 0
            and level(values["seu0"], vdd) == 1 and level(values["seu1"], vdd) == 1)


def least_low(by_direction):
    """min_pulse_width low as the later of the least low phases after D rising and falling."""
    if sorted(by_direction) != ["fall", "rise"]:
        raise CharacteriseError(f"least low phases of D {' and '.join(sorted(by_direction)) or 'nothing'}, "
                                f"where both rise and fall are needed")
    values = [by_direction[direction] for direction in ("rise", "fall")]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise CharacteriseError(f"a least low phase is not a number: {by_direction}")
    return max(values)


# ---- leakage, pin capacitance and pin energy ----------------------------------------------

# An operating point loses a state that a node holds only dynamically while CLK is high, so each
# state starts at its latch levels and is read a little later, when the start has died away.
LEAKAGE_AT = 2.9


def leakage(bench):
    """[measure.Leakage] of every state of D, CLK, Q and Error_SET, each started at the levels of its latches."""
    states, vdd = leakage_states(), bench.vdd
    lines = [measure.title(cells.SEQUENTIAL[CELL], bench.corner, bench.netlist, "leakage of the stored states")]
    measures, expected = [], []
    for k, state in enumerate(states):
        names = {"D": f"d_{k}", "CLK": f"clk_{k}", "Q": f"q_{k}", "Error_SET": f"error_set_{k}",
                 "Error_SEU_bar": f"error_seu_bar_{k}", "VDD": f"vdd_{k}", "VSS": "0"}
        lines += [f"x{k} {' '.join(names[port] for port in bench.netlist.ports)} {CELL}",
                  f"vvdd_{k} vdd_{k} 0 {vdd:g}", f"vd_{k} d_{k} 0 {vdd * state['D']:g}",
                  f"vclk_{k} clk_{k} 0 {vdd * state['CLK']:g}",
                  ".ic " + " ".join(f"v(x{k}.{net})={vdd * value:g}" for net, value in inner_levels(state).items())]
        for name, probe in (("s", f"i(vvdd_{k})"), ("a", f"i(vd_{k})"), ("b", f"i(vclk_{k})"), ("q", f"v(q_{k})"),
                            ("e", f"v(error_set_{k})"), ("t", f"v(error_seu_bar_{k})")):
            measures.append(f"meas tran {name}{k} find {probe} at={LEAKAGE_AT:g}n")
            expected.append(f"{name}{k}")
    lines += [f".option gmin={measure.GMIN:g}", ".control", f"tran {STEP_PS / 10:g}p {LEAKAGE_AT + 0.1:g}n 0 {STEP_PS}p",
              *measures, ".endc", ".end", ""]
    values = bench.runner.run("\n".join(lines), bench.folder / "leakage", expected, "leakage")
    found = []
    for k, state in enumerate(states):
        held = {"Q": level(values[f"q{k}"], vdd), "Error_SET": level(values[f"e{k}"], vdd),
                "Error_SEU_bar": level(values[f"t{k}"], vdd)}
        if held != {"Q": state["Q"], "Error_SET": state["Error_SET"], "Error_SEU_bar": 1}:
            raise CharacteriseError(f"{bench.folder / 'leakage'}: the state {cells.when(state)} was lost, its outputs "
                                    f"settled at {held}")
        watts = -vdd * (values[f"s{k}"] + state["D"] * values[f"a{k}"] + state["CLK"] * values[f"b{k}"])
        found.append(measure.Leakage(state, watts, values[f"s{k}"], {}))
    return found


PIN_WINDOW = 5.0
PIN_LEAD   = 0.5


def pins(bench):
    """Capacitance of D and CLK as charge over swing, and the energy each of their edges draws.

    D moves with CLK low and high and either stored value; CLK moves with D equal to the stored
    value, so that no output moves. The window's closing current stands for leakage. Edges in a
    high phase share its rated length, PIN_LEAD after the rising clock, and end before it falls."""
    slew, vdd, full, high = QUICK_SLEW, bench.vdd, ramp(QUICK_SLEW), bench.high
    rise = first_rise(slew)
    inside = (high - 2 * PIN_LEAD) / 2
    items, windows = [], []
    for stored, clock_level in itertools.product((0, 1), (0, 1)):
        settle = rise + high + LOW_NS / 2
        if clock_level:
            again = settle - PIN_LEAD
            clock = clock_edges([rise, again], [high, high])
            edges, spans = [settle, settle + inside], [inside, inside]
        else:
            clock = clock_edges([rise], [high])
            edges, spans = [settle, settle + PIN_WINDOW], [PIN_WINDOW, PIN_WINDOW]
        items.append(Instance(clock, [(edges[0], 1 - stored), (edges[1], stored)], slew, slew, data_start=stored))
        windows.append(("D", stored, clock_level, edges, spans))
    for stored in (0, 1):
        second = rise + high + LOW_NS
        clock = clock_edges([rise, second], [high, high])
        items.append(Instance(clock, [], slew, data_start=stored))
        windows.append(("CLK", stored, None, [second, second + high], [high - 0.1, PIN_WINDOW]))
    stop = max(edges[1] + spans[1] for *_, edges, spans in windows) + 0.1
    lines, expected = [], []
    for k, (pin, stored, clock_level, edges, spans) in enumerate(windows):
        source = f"vd_{k}" if pin == "D" else f"vclk_{k}"
        for n, (edge, span) in enumerate(zip(edges, spans)):
            start = edge - full / 2 - 0.02
            lines += [f"c{n}_{k} integ i({source}) from={start:.6g}n to={start + span:.6g}n",
                      f"j{n}_{k} find i({source}) at={start + span:.6g}n",
                      f"w{n}_{k} integ i(vvdd_{k}) from={start:.6g}n to={start + span:.6g}n",
                      f"u{n}_{k} find i(vvdd_{k}) at={start + span:.6g}n",
                      f"o{n}_{k} find v(q_{k}) at={start + span:.6g}n"]
    expected = [line.split()[0] for line in lines]
    values = bench.run("pins", "pin capacitance and energy", items, stop, lines, expected, CHARGE_STEP_PS)
    found = {"D": {}, "CLK": {}}
    for k, (pin, stored, clock_level, edges, spans) in enumerate(windows):
        for n, edge in enumerate(("rise", "fall") if pin == "CLK" or stored == 0 else ("fall", "rise")):
            settled_level(values[f"o{n}_{k}"], stored, vdd, f"{bench.folder / 'pins'}, {pin} {edge}, Q")
            charge = abs(values[f"c{n}_{k}"] - values[f"j{n}_{k}"] * spans[n] * 1e-9)
            energy = -vdd * (values[f"w{n}_{k}"] - values[f"u{n}_{k}"] * spans[n] * 1e-9)
            found[pin].setdefault(edge, []).append({"stored": stored, "clock": clock_level,
                                                    "capacitance": charge / vdd * 1e12, "energy": energy * 1e12})
    return found


def clock_deck(bench, i, slew, leakage):
    """pJ of CLK rise and fall at slew with no output change, for stored 0 and 1.

    The rise window runs from the start of the rising ramp to the start of the falling one, where
    the Q tables' windows turn too, and the fall window PIN_WINDOW past the falling ramp."""
    vdd, high, full = bench.vdd, bench.high, ramp(slew)
    rises = [first_rise(slew)]
    rises.append(rises[0] + high + full + LOW_NS)
    windows = {"rise": (rises[1] - full / 2, rises[1] + high - full / 2)}
    windows["fall"] = (windows["rise"][1], windows["rise"][1] + full + PIN_WINDOW)
    stop = windows["fall"][1] + 0.01
    items, lines = [], []
    for k, stored in enumerate((0, 1)):
        items.append(Instance(clock_edges(rises, [high, high]), [], slew, start=power_up(stored), data_start=stored))
        lines += [f"{edge}{k} integ i(vvdd_{k}) from={start:.6g}n to={until:.6g}n" for edge, (start, until) in windows.items()]
        lines += [f"q{k} find v(q_{k}) at={stop - 0.01:.6g}n",
                  f"flag{k} max v(error_set_{k}) from={rises[1]:.6g}n to={stop - 0.01:.6g}n"]
    values = bench.run(f"clock_{i}", f"CLK pulses with no output change at {slew:g} ns", items, stop, lines,
                       [line.split()[0] for line in lines], CHARGE_STEP_PS)
    found = {"rise": [], "fall": []}
    for k, stored in enumerate((0, 1)):
        if level(values[f"q{k}"], vdd) != stored or level(values[f"flag{k}"], vdd) != 0:
            raise CharacteriseError(f"{bench.folder / f'clock_{i}'}: with {stored} stored, CLK pulses move Q to "
                                    f"{values[f'q{k}']:.3g} V or Error_SET to {values[f'flag{k}']:.3g} V")
        for edge, (start, until) in windows.items():
            state = {"D": stored, "CLK": 1 if edge == "rise" else 0, "Q": stored, "Error_SET": 0}
            drawn = -vdd * values[f"{edge}{k}"] - leakage[cells.when(state)].watts * (until - start) * 1e-9
            found[edge].append(drawn * 1e12)
    return found


def clock_energy(bench, leakage):
    """{edge: pJ at each CLK slew of the Q tables}, the CLK pin's own energy as the mean of both stored values."""
    with ThreadPoolExecutor(len(cells.SLEWS_X1)) as threads:
        found = list(threads.map(lambda point: clock_deck(bench, *point, leakage), enumerate(cells.SLEWS_X1)))
    return {edge: [float(np.mean(point[edge])) for point in found] for edge in ("rise", "fall")}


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

RISING_OUTER = (-2.0, 2.0)
LOW_OUTER    = (0.1, 6.0)

# The bracket reaches past the rated 3 ns, so that a flop that needs more gets its own figure
HIGH_OUTER   = (0.3, 6.0)


def listed(table):
    return [[float(value) if np.isfinite(value) else None for value in line] for line in np.atleast_2d(table)]


def apart(first, normal):
    """The largest first over normal ratio of a table and its (slew, load) point, as a record entry."""
    ratio = np.asarray(first, dtype=float) / np.asarray(normal, dtype=float)
    if not np.isfinite(ratio).any():
        return None
    i, j = np.unravel_index(np.nanargmax(ratio), ratio.shape)
    return {"ratio": float(ratio[i, j]), "slew": cells.SLEWS_X1[i], "load": cells.LOADS_X1[j]}


def characterise(corner, netlist, folder, runner):
    """Every figure of the flop at one corner, and its record in figures.json in folder.

    Every part runs to its end. A part that fails, a table point whose captures are not legal at
    the rated clock, or a max_capacitance of Q below LEAST_Q_LIMIT fails the corner once the record
    is written."""
    bench = Bench(corner, netlist, Path(folder), runner)
    states = leakage(bench)
    by_state = {cells.when(item.state): item for item in states}
    directions = ("rise", "fall")

    def rising(kind, direction):
        delays = {slew: nominals[("rise" if captured(kind, direction) else "fall", slew)].result() for slew in CONSTRAINT_SLEWS}
        return constraint_table(bench, lambda data, clock, point: rising_check(bench, kind, direction, data, clock, delays[clock], point),
                                RISING_OUTER, +1, f"{kind} of D {direction}")

    def pulse(check, outer, name):
        width = Bisection(lambda point: check(bench, point), f"min_pulse_width_{name}")
        return width.between(outer[1], outer[0])

    # the pulse widths need the outputs' load limits, so they follow the tables
    def clocked():
        with ThreadPoolExecutor(1) as threads:
            own = threads.submit(clock_energy, bench, by_state)
            needs = sizing(bench)
            clock = own.result()
        found = tables(bench, needs, by_state, clock)
        load = q_load_limit(found, f"{bench.folder}, Q")
        settle = q_settle(found, load)
        low = max(PULSE_LOW_NS, settle)
        loads = {"Q": load, **error_load_limits(found, str(bench.folder))}
        with ThreadPoolExecutor(1 + len(directions)) as threads:
            high = threads.submit(pulse, lambda bench, width: high_check(bench, width, load, low), HIGH_OUTER, "high")
            lows = {direction: threads.submit(pulse, lambda bench, width, direction=direction:
                                              low_check(bench, width, direction, loads, settle), LOW_OUTER, f"low, D {direction}")
                    for direction in directions}
        widths, failed = {}, []
        for direction, future in lows.items():
            try:
                widths[direction] = future.result()
            except CharacteriseError as error:
                failed.append(f"low {direction}: {error}")
        return found, load, high.result(), clock, widths, loads, failed

    calls = {("clocked",): clocked, ("pins",): lambda: pins(bench)}
    for direction in directions:
        calls[("falling", direction)] = lambda direction=direction: falling_table(bench, direction)
        for kind in ("setup", "hold"):
            calls[(kind, direction)] = lambda kind=kind, direction=direction: rising(kind, direction)

    # setup and hold share the settled-data clock to Q of each Q edge, run once
    with ThreadPoolExecutor(len(calls) + len(directions) * len(CONSTRAINT_SLEWS)) as threads:
        nominals = {(edge, slew): threads.submit(nominal, bench, edge, slew) for edge in ("rise", "fall") for slew in CONSTRAINT_SLEWS}
        futures = {key: threads.submit(call) for key, call in calls.items()}
    found, failures = {}, []
    for key, future in futures.items():
        try:
            found[key] = future.result()
        except CharacteriseError as error:
            failures.append(f"{' '.join(key)}: {error}")

    lows, low_loads = {}, None
    if ("clocked",) in found:
        *_, lows, low_loads, failed = found[("clocked",)]
        failures += failed
    try:
        low = least_low(lows)
    except CharacteriseError as error:
        low = None
        failures.append(f"low: {error}")
    record = {"corner": corner.name, "constraint_slews": list(CONSTRAINT_SLEWS), "constraint_load": CONSTRAINT_LOAD,
              "min_pulse_width": {"low": low, "low_by_direction": lows, "low_loads": low_loads}}
    if ("clocked",) in found:
        tables_found, load, high, clock, *_ = found[("clocked",)]
        record["clock_energy"] = {"slews": list(cells.SLEWS_X1), **clock}
        record["error_set_by_flag"] = {flag: {edge: {kind: listed(table) for kind, table in parts.items()}
                                              for edge, parts in by_edge.items()}
                                       for flag, by_edge in tables_found["Error_SET_by_flag"].items()}
        failures += tables_found["failures"]
        if load < LEAST_Q_LIMIT:
            failures.append(f"{bench.folder}, Q: a {max(cells.SLEWS_X1):g} ns transition at {load:g} pF puts max_capacitance "
                            f"below {LEAST_Q_LIMIT:g} pF")
        first, normal = tables_found["Q_first"], tables_found["Q_normal"]
        record["q"] = {"slews": list(cells.SLEWS_X1), "loads": list(cells.LOADS_X1), "max_capacitance": load,
                       "first": {edge: {kind: listed(first[edge][kind]) for kind in first[edge]} for edge in first},
                       "normal": {edge: {kind: listed(normal[edge][kind]) for kind in ("delay", "slew")} for edge in normal},
                       "first_over_normal": {edge: {kind: apart(first[edge][kind], normal[edge][kind]) for kind in first[edge]}
                                             for edge in first}}
        record["min_pulse_width"] |= {"high": high, "high_load": load}
    for kind in ("setup", "hold"):
        record[f"{kind}_rising"] = {direction: listed(found[(kind, direction)]) for direction in directions if (kind, direction) in found}
    record["hold_falling"] = {}
    for direction in directions:
        if ("falling", direction) in found:
            values, mismatch, match = found[("falling", direction)]
            found[("falling", direction)] = values
            record["hold_falling"][direction] = {"entry": listed(values), "mismatch": listed(mismatch),
                                                 "match_where_later": listed(match)}
    record["failures"] = failures
    (Path(folder) / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    if failures:
        raise CharacteriseError(f"{CELL} at {corner.name}: {len(failures)} failures, of which the first is: {failures[0]}; "
                                f"all are listed in {Path(folder) / 'figures.json'}")
    return {"leakage": states, "tables": tables_found, "pins": found[("pins",)], "clock": clock,
            "pulse": {"high": high, "low": low},
            "constraints": {kind: {direction: found[(kind, direction)] for direction in directions}
                            for kind in ("setup", "hold", "falling")}}
