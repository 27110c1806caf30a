# ----------------------------------------------------------------------------
# test_flop_cross_checks.py    the flop's Liberty against a second simulation
# ----------------------------------------------------------------------------

import dataclasses
import re
import shutil
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from liberty.types import EscapedString

from elmwatch.characterise import CharacteriseError, corners, liberty, spice
from elmwatch.characterise import flop as characteriser
from elmwatch.cores import workers

from conftest import BUILD, CASES, ROOT

CELL     = "elmw_hv_settoff_1"
PINS     = ("D", "CLK", "Q", "Error_SET", "Error_SEU_bar", "VDD", "VSS")
NETLIST  = BUILD / "extracted" / f"{CELL}.spice"
SIGNOFF  = ROOT / "signoff" / "elm_watch.toml"
CORNERS  = corners.read()
SLOW     = corners.by_name("slow_3p00V_125C")
BY_NAME  = pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])

# ---- deck timing (ns, pF) -------------------------------------------------------

LEAD      = 1.0
LOW       = 3.0
SIDE_LOAD = 0.001
STEP_PS   = 20
RAIL      = 0.1
WAVES     = "waves.txt"
PROBES    = ("v(clk)", "v(d)", "v(q)", "v(error_set)", "v(error_seu_bar)", "i(vd)", "i(vvdd)")
NODES     = {"D": "d", "CLK": "clk", "Q": "q", "Error_SET": "error_set", "Error_SEU_bar": "error_seu_bar",
             "VDD": "vdd", "VSS": "0"}

# Power-up nets of the error flop and the TD node. Every other net of the start entry belongs to
# the main flop and is inverted for the power-up state that holds 1.
KEPT_PREFIXES = ("error_", "td_")


class CheckError(Exception):
    pass


# ---- inputs ---------------------------------------------------------------------

def configuration(path=SIGNOFF):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path} does not read as TOML: {error}") from error


def liberty_path(corner, config=SIGNOFF):
    """The one Liberty file that the sign-off configuration lists for corner."""
    entries = [entry for entry in configuration(config).get("corner", []) if entry.get("name") == corner.name]
    files = entries[0].get("lib", []) if len(entries) == 1 else []
    if len(files) != 1:
        raise CheckError(f"{config} lists no single Liberty file for corner {corner.name}")
    return ROOT / files[0]


def start_levels(corner, config=SIGNOFF):
    """Volts on the flop's inner nets at power-up, from the start key of its [[cell]] entry."""
    entries = [entry for entry in configuration(config).get("cell", []) if entry.get("name") == CELL]
    start = entries[0].get("start") if len(entries) == 1 else None
    if not isinstance(start, dict) or not start:
        raise CheckError(f"{config} has no [[cell]] entry for {CELL} with a start table")
    levels = {}
    for net, value in start.items():
        text = str(value).strip().lower()
        try:
            volts = corner.vdd if text == "vdd" else float(text)
        except ValueError:
            volts = None
        if volts is None or not 0 <= volts <= corner.vdd:
            raise CheckError(f"{config}: the start level {value!r} of net {net} is neither vdd nor a voltage "
                             f"from 0 to {corner.vdd:g}")
        levels[net] = volts
    return levels


def holding_one(levels, vdd):
    """The power-up levels with the main flop's nets inverted."""
    if all(net.lower().startswith(KEPT_PREFIXES) for net in levels):
        raise CheckError(f"the start entry {levels} names no net of the main flop")
    return {net: volts if net.lower().startswith(KEPT_PREFIXES) else vdd - volts for net, volts in levels.items()}


@dataclasses.dataclass(frozen=True)
class Flop:
    path:  Path
    ports: tuple
    start: dict


def flop(corner, path=NETLIST, config=SIGNOFF):
    """The extracted netlist with its ports and the power-up levels of its inner nets."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; signoff extract writes it")
    text = path.read_text(errors="replace")
    headers = re.findall(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", text)
    if len(headers) != 1:
        raise CheckError(f"{path} holds {len(headers)} .subckt lines of {CELL}")
    ports = tuple(headers[0].split())
    if missing := [pin for pin in PINS if pin not in ports]:
        raise CheckError(f"{path}: .subckt {CELL} lacks the ports {' '.join(missing)}")
    if unknown := [port for port in ports if port not in NODES]:
        raise CheckError(f"{path}: .subckt {CELL} has ports {' '.join(unknown)} that no deck here drives")
    start = start_levels(corner, config)
    nets = set(re.findall(r"[^\s=()]+", text.lower()))
    if absent := [net for net in start if net.lower() not in nets]:
        raise CheckError(f"the start entry names {', '.join(absent)}, which {path} does not hold")
    return Flop(path.resolve(), ports, start)


def rated_high(corner):
    if "thigh_ns" not in corner.params:
        raise CheckError(f"corner {corner.name} has no thigh_ns, the rated high phase")
    return float(corner.params["thigh_ns"])


# ---- Liberty ----------------------------------------------------------------------

def flop_cell(path):
    try:
        library = liberty.read(path)
    except CharacteriseError as error:
        raise CheckError(str(error)) from error
    found = library.get_groups("cell", CELL)
    if len(found) != 1:
        raise CheckError(f"{path} holds {len(found)} groups of {CELL}")
    return found[0]


def pin_group(cell, pin):
    found = cell.get_groups("pin", pin)
    if len(found) != 1:
        raise CheckError(f"{CELL} has {len(found)} groups of pin {pin}")
    return found[0]


def number(group, key, where):
    if group[key] is None:
        raise CheckError(f"{where} has no {key}")
    text = liberty.text(group[key])
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise CheckError(f"{where} {key} is {text!r}, not a number")
    return value


def timing(cell, pin, kind):
    found = [group for group in pin_group(cell, pin).get_groups("timing") if liberty.text(group["timing_type"]) == kind]
    if len(found) != 1:
        raise CheckError(f"{CELL} pin {pin} has {len(found)} timing groups of type {kind}")
    return found[0]


def read_table(group, where):
    try:
        return liberty.read_table(group, where)
    except CharacteriseError as error:
        raise CheckError(str(error)) from error


def entry(group, first, second, where):
    """The value of a table at an index point, which must be one of its own."""
    rows, columns, values = read_table(group, where)
    if first not in rows or second not in columns:
        raise CheckError(f"{where} has no index point {first:g}, {second:g}")
    return values[rows.index(first)][columns.index(second)]


def table_group(timing_group, name, where):
    found = timing_group.get_groups(name)
    if len(found) != 1:
        raise CheckError(f"{where} has {len(found)} {name} groups")
    return found[0]


# ---- planted Liberty bugs ---------------------------------------------------------

def plant(source, bug, target):
    """A copy of the Liberty file source with the deliberate bug that the file bug describes."""
    change = tomllib.loads(Path(bug).read_text())

    def changed(value):
        return f"{value * change.get('scale', 1) + change.get('add', 0):.6g}"

    library = liberty.read(source)
    cell = library.get_group("cell", CELL)
    if "timing" in change:
        group = timing(cell, change["pin"], change["timing"])
    elif change.get("power"):
        found = pin_group(cell, change["pin"]).get_groups("internal_power")
        if len(found) != 1:
            raise CheckError(f"{bug}: pin {change['pin']} has {len(found)} internal_power groups")
        group = found[0]
    else:
        group = pin_group(cell, change["pin"])
    if "tables" in change:
        for name in change["tables"]:
            table = table_group(group, name, str(bug))
            lines = [liberty.numbers(line, name) for line in table["values"]]
            if "text" in change:
                table["values"] = [EscapedString(change["text"]) for _ in lines]
            else:
                table["values"] = [EscapedString(", ".join(map(changed, line))) for line in lines]
    for name in change.get("attributes", []):
        if "text" in change:
            group[name] = EscapedString(change["text"])
        else:
            group[name] = changed(float(liberty.text(group[name])))
    Path(target).write_text(f"/* {Path(target).name}, {Path(bug).name} planted in {Path(source).name} */\n{library}\n")
    return Path(target)


# ---- decks ----------------------------------------------------------------------

def ramp(slew):
    """Full swing of a straight ramp whose 20 to 80 % time is slew."""
    return slew / 0.6


def clock_edges(rises, high):
    return [change for rise in rises for change in ((rise, 1), (rise + high, 0))]


def pwl(vdd, start, changes, slew):
    """A source from level start with a straight ramp centred on each (ns, level) of changes."""
    if not changes:
        return f"dc {vdd * start:g}"
    full = ramp(slew)
    points, level = [(0.0, start)], start
    for moment, new in changes:
        if new == level:
            raise CheckError(f"a change at {moment:g} ns to level {new}, which the source already holds")
        if moment - full / 2 <= points[-1][0]:
            raise CheckError(f"the change at {moment:g} ns overlaps time zero or the ramp before it")
        points += [(moment - full / 2, level), (moment + full / 2, new)]
        level = new
    return "pwl(" + " ".join(f"{moment:.6g}n {vdd * level:g}" for moment, level in points) + ")"


@dataclasses.dataclass
class Sources:
    title:      str
    clock:      list
    data:       list
    stop:       float
    data_start: int   = 0
    clock_slew: float = 0.1
    data_slew:  float = 0.1
    load:       float = SIDE_LOAD
    start:      dict  = None
    error_load: float = SIDE_LOAD
    seu_load:   float = None


def deck(corner, cell, sources):
    vdd = corner.vdd
    start = cell.start if sources.start is None else sources.start
    return "\n".join([
        f"* {CELL}: {sources.title}, {corner.name}",
        spice.header(corner),
        f".include {cell.path}",
        "",
        f"x1    {' '.join(NODES[port] for port in cell.ports)} {CELL}",
        f"vvdd  vdd 0 {vdd:g}",
        f"vd    d   0 {pwl(vdd, sources.data_start, sources.data, sources.data_slew)}",
        f"vclk  clk 0 {pwl(vdd, 0, sources.clock, sources.clock_slew)}",
        f"cq    q             0 {sources.load:g}p",
        f"cset  error_set     0 {sources.error_load:g}p",
        f"cseu  error_seu_bar 0 {sources.error_load if sources.seu_load is None else sources.seu_load:g}p",
        "",
        ".ic " + " ".join(f"v(x1.{net})={volts:g}" for net, volts in start.items()),
        ".option gmin=1e-15",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_PS / 10:g}p {sources.stop:.6g}n 0 {STEP_PS}p",
        f"wrdata {WAVES} {' '.join(PROBES)}",
        ".endc",
        ".end",
        ""])


class Waves:
    """Waveforms that a deck wrote, in ns, volts and amperes."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path} is missing: ngspice wrote no waveforms")
        names = path.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if names[:1] != ["time"] or data.shape[1] != len(names) or len(data) < 2:
            raise CheckError(f"{path} holds no table of time and {', '.join(PROBES)}")
        self.time    = data[:, 0] * 1e9
        self.columns = {name: data[:, k] for k, name in enumerate(names)}

    def __getitem__(self, name):
        if name not in self.columns:
            raise CheckError(f"the waveforms hold no {name}")
        return self.columns[name]

    def at(self, name, moment):
        return float(np.interp(moment, self.time, self[name]))

    def inside(self, name, start, stop):
        keep = (self.time > start) & (self.time < stop)
        times = np.concatenate([[start], self.time[keep], [stop]])
        return times, np.interp(times, self.time, self[name])

    def crossings(self, name, level, start, stop):
        """(ns, +1 or -1) of each time the wave passes level upwards or downwards between start and stop."""
        times, values = self.inside(name, start, stop)
        above = values >= level
        found = []
        for k in np.nonzero(above[:-1] != above[1:])[0]:
            share = (level - values[k]) / (values[k + 1] - values[k])
            found.append((times[k] + share * (times[k + 1] - times[k]), 1 if above[k + 1] else -1))
        return found

    def highest(self, name, start, stop):
        return float(self.inside(name, start, stop)[1].max())

    def lowest(self, name, start, stop):
        return float(self.inside(name, start, stop)[1].min())

    def integral(self, name, start, stop):
        """Integral over start to stop, in the wave's unit times seconds."""
        times, values = self.inside(name, start, stop)
        return float(np.trapezoid(values, times * 1e-9))


class Ledger:
    """Runs at most workers() at once, and counts them and their seconds."""

    def __init__(self):
        self.slots   = threading.Semaphore(workers())
        self.lock    = threading.Lock()
        self.runs    = 0
        self.seconds = 0.0

    def simulate(self, corner, cell, sources, folder):
        with self.slots:
            began = time.monotonic()
            spice.run(deck(corner, cell, sources), folder, "deck", [])
            spent = time.monotonic() - began
        with self.lock:
            self.runs += 1
            self.seconds += spent
        return Waves(Path(folder) / WAVES)


LEDGER = Ledger()


def each_corner(work):
    """{corner name: work(corner)} with the corners run side by side."""
    with ThreadPoolExecutor(len(CORNERS)) as threads:
        futures = {corner.name: threads.submit(work, corner) for corner in CORNERS}
    return {name: future.result() for name, future in futures.items()}


def spent(label, before):
    runs, seconds = LEDGER.runs - before[0], LEDGER.seconds - before[1]
    print(f"\n{label}: {runs} ngspice runs, {seconds / 60:.2f} core-minutes")


def level(volts, vdd):
    if volts >= (1 - RAIL) * vdd:
        return 1
    if volts <= RAIL * vdd:
        return 0
    return None


def capture(waves, rise, until, captured, vdd):
    """(clock to Q in ns or None, crossings of Q, whether Q ends at captured) of the capture at the edge near rise."""
    clock = [moment for moment, way in waves.crossings("v(clk)", vdd / 2, rise - 1.5, rise + 1.5) if way > 0]
    if len(clock) != 1:
        raise CheckError(f"CLK rises {len(clock)} times near {rise:g} ns")
    passes = waves.crossings("v(q)", vdd / 2, clock[0], until)
    toward = [moment for moment, way in passes if way == (1 if captured else -1)]
    delay = toward[-1] - clock[0] if toward else None
    return delay, passes, level(waves.at("v(q)", until), vdd) == captured


# ---- tolerances -----------------------------------------------------------------

# The second decks share netlist, models and 50 % thresholds with the characteriser and differ in
# timeline, sources and time step, which move a delay or a charge by well under 1 % and a hold by
# about a picosecond. A swapped or doubled entry lies far outside.
HOLD_TOLERANCE  = 0.010
DELAY_TOLERANCE = 0.05
PIN_TOLERANCE   = 0.05

# first and normal captures this close may be written either way
AGREEMENT       = 0.10


# ---- 1. captures at the rated high phase --------------------------------------------

CYCLES       = 5
CAPTURE_SLEW = 0.1

# The least max_capacitance of Q that the slow corner may state, so that a smaller load limit
# cannot buy the least high phase.
LEAST_Q_LOAD = 0.057


def q_load(cell):
    return number(pin_group(cell, "Q"), "max_capacitance", f"{CELL} pin Q")


def q_load_misses(cell):
    load = q_load(cell)
    if load < LEAST_Q_LOAD - 1e-12:
        return [f"max_capacitance of Q is {load * 1e3:g} fF, under the least {LEAST_Q_LOAD * 1e3:g} fF"]
    return []


def capture_plan(corner, load):
    """(sources, rises, captured values) of CYCLES captures with D toggling in every low phase."""
    high = rated_high(corner)
    rises = [LEAD + k * (high + LOW) for k in range(CYCLES)]
    captured = [1 - k % 2 for k in range(CYCLES)]
    data = [(rise + high + LOW / 2, captured[k + 1]) for k, rise in enumerate(rises[:-1])]
    sources = Sources(f"{CYCLES} captures of toggling D into {load * 1e3:g} fF", clock_edges(rises, high), data,
                      rises[-1] + high + LOW, captured[0], CAPTURE_SLEW, CAPTURE_SLEW, load)
    return sources, rises, captured


def capture_verdict(waves, sources, rises, captured, high, vdd):
    """(rows, misses) of Q before each next rising edge, Error_SET after each falling edge and Error_SEU_bar."""
    rows, misses = [], []
    ends = [rise - ramp(sources.clock_slew) / 2 - 0.02 for rise in rises[1:]] + [sources.stop - 0.01]
    for k, (rise, end) in enumerate(zip(rises, ends)):
        q = waves.at("v(q)", end)
        flag = waves.highest("v(error_set)", rise + high, end)
        rows.append((k + 1, captured[k], q, flag))
        if level(q, vdd) != captured[k]:
            misses.append(f"cycle {k + 1}: Q is at {q:.3f} V before the next rising edge after capturing {captured[k]}")
        if flag > RAIL * vdd:
            misses.append(f"cycle {k + 1}: Error_SET reaches {flag:.3f} V after the falling edge")
    least = waves.lowest("v(error_seu_bar)", rises[0] + high, sources.stop)
    if least < (1 - RAIL) * vdd:
        misses.append(f"Error_SEU_bar falls to {least:.3f} V after the first falling edge")
    return rows, least, misses


@pytest.fixture(scope="module")
def captures(tmp_path_factory):
    before = (LEDGER.runs, LEDGER.seconds)
    folder = tmp_path_factory.mktemp("captures")

    def one(corner):
        load = q_load(flop_cell(liberty_path(corner)))
        sources, rises, captured = capture_plan(corner, load)
        waves = LEDGER.simulate(corner, flop(corner), sources, folder / corner.name)
        return (load, *capture_verdict(waves, sources, rises, captured, rated_high(corner), corner.vdd))

    found = each_corner(one)
    spent("captures", before)
    return found


@BY_NAME
def test_captures_of_toggling_d_at_the_rated_high_phase_into_max_capacitance(corner, captures):
    load, rows, least, misses = captures[corner.name]
    print(f"\n{CYCLES} captures at {corner.name}, high phase {rated_high(corner):g} ns, Q at max_capacitance "
          f"{load * 1e3:g} fF, CLK and D slews {CAPTURE_SLEW:g} ns")
    print(f"  {'cycle':>5}  {'captured':>8}  {'Q before next edge':>18}  {'Error_SET highest':>17}")
    for cycle, value, q, flag in rows:
        print(f"  {cycle:>5}  {value:>8}  {q:>16.3f} V  {flag:>15.3f} V")
    print(f"  Error_SEU_bar lowest after the first falling edge {least:.3f} V")
    assert not misses, "; ".join(misses)


def test_q_load_limit_at_the_slow_corner():
    misses = q_load_misses(flop_cell(liberty_path(SLOW)))
    assert not misses, f"{SLOW.name}: {misses[0]}"


# ---- 2. hold against the rising edge, through OpenSTA ---------------------------------

HOLD_SLEW      = 0.05
HOLD_NET_DELAY = 0.1
HOLD_LOAD      = 0.02
HOLD_TAIL      = 1.0
HOLD_OUTER     = (-1.0, 2.0)
SLOWDOWN       = 1.1
RESOLUTION     = 0.001
FIRST_STEP     = 0.016

PAIR = """\
module cross_pair (clk, d, q);
  input  clk, d;
  output q;
  wire   link, set_launch, seu_launch, set_capture, seu_capture;
  elmw_hv_settoff_1 launch  (.D(d),    .CLK(clk), .Q(link), .Error_SET(set_launch),  .Error_SEU_bar(seu_launch));
  elmw_hv_settoff_1 capture (.D(link), .CLK(clk), .Q(q),    .Error_SET(set_capture), .Error_SEU_bar(seu_capture));
endmodule
"""

STA_SCRIPT = """\
read_liberty {{{liberty}}}
read_verilog {{{verilog}}}
link_design cross_pair
create_clock -name clk -period {period:g} -waveform {{0 {high:g}}} [get_ports clk]
set_clock_transition {slew:g} [get_clocks clk]
set_input_delay 0 -clock clk [get_ports d]
set_assigned_delay -net -from [get_pins launch/Q] -to [get_pins capture/D] {delay:g}
set_assigned_transition {slew:g} [get_pins capture/D]
foreach edge {{rise fall}} {{
  puts "REPORT $edge"
  report_checks -path_delay min -${{edge}}_to [get_pins capture/D] -format full_clock_expanded -fields {{slew}} -digits 4
}}
"""


def opensta_hold(path, corner, folder):
    """{D edge: (library hold time, D slew)} that OpenSTA reports for the capturing flop of a pair."""
    cell = flop_cell(path)
    for edge in ("rise", "fall"):
        read_table(table_group(timing(cell, "D", "hold_rising"), f"{edge}_constraint", "hold_rising"),
                   f"{path} hold_rising {edge}_constraint of D")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pair.v").write_text(PAIR)
    params = corner.params
    if "tclk_ns" not in params:
        raise CheckError(f"corner {corner.name} has no tclk_ns, the rated clock period")
    (folder / "hold.tcl").write_text(STA_SCRIPT.format(liberty=Path(path).resolve(), verilog=folder / "pair.v",
                                                       period=float(params["tclk_ns"]), high=rated_high(corner),
                                                       slew=HOLD_SLEW, delay=HOLD_NET_DELAY))
    binary = shutil.which("sta")
    if not binary:
        raise CheckError("sta is not on the PATH")
    done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", "hold.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    said = done.stdout + done.stderr
    (folder / "hold.log").write_text(said)
    errors = [line for line in said.splitlines() if re.match(r"\s*(\[ERROR|Error)", line)]
    if done.returncode or errors:
        raise CheckError(f"sta stopped with {done.returncode}: {'; '.join(errors[:3]) or said[-300:]}")
    found = {}
    for edge, report in re.findall(r"^REPORT (rise|fall)\n(.*?)(?=^REPORT |\Z)", said, re.M | re.S):
        hold = re.search(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library hold time\s*$", report, re.M)
        data = re.search(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+-?\d+\.\d+\s+([\^v])\s+capture/D\b", report, re.M)
        clock = re.findall(r"([\^v])\s+capture/CLK\b", report)
        if not hold or not data or clock != ["^"]:
            raise CheckError(f"OpenSTA's report for D {edge} at {corner.name} holds no hold check of capture/D "
                             f"against the rising clock; see {folder / 'hold.log'}")
        if data[2] != {"rise": "^", "fall": "v"}[edge]:
            raise CheckError(f"OpenSTA's report for D {edge} shows D {data[2]}")
        found[edge] = (float(hold[1]), float(data[1]))
    if sorted(found) != ["fall", "rise"]:
        raise CheckError(f"OpenSTA reported no hold check for D {' or '.join(sorted({'rise', 'fall'} - set(found)))}; "
                         f"see {folder / 'hold.log'}")
    for edge, (_, slew) in found.items():
        if abs(slew - HOLD_SLEW) > 1e-4:
            raise CheckError(f"OpenSTA read the hold of D {edge} at a D slew of {slew:g} ns, not {HOLD_SLEW:g} ns")
    return found


def hold_plan(corner, edge, point):
    """Sources of a capture of the level D leaves, with D taking the edge's new level point ns after the edge.

    The first rising edge captures the new level, so that Q moves at the second. point None leaves D
    standing, for the settled clock to Q."""
    captured = 0 if edge == "rise" else 1
    high = rated_high(corner)
    rises = [LEAD, LEAD + high + LOW]
    data = [(rises[0] + high + LOW / 2, captured)]
    if point is not None:
        data.append((rises[1] + point, 1 - captured))
    title = f"D {edge} {'never' if point is None else f'{point:+.4f} ns'} after the edge"
    sources = Sources(title, clock_edges(rises, high), data, rises[1] + high + HOLD_TAIL, 1 - captured,
                      HOLD_SLEW, HOLD_SLEW, HOLD_LOAD)
    return sources, rises[1], captured


def hold_run(corner, cell, edge, point, folder):
    """(clock to Q or None, crossings of Q, Q ends right) of the second capture."""
    sources, rise, captured = hold_plan(corner, edge, point)
    waves = LEDGER.simulate(corner, cell, sources, folder)
    before = waves.at("v(q)", rise - ramp(HOLD_SLEW) / 2 - 0.02)
    if level(before, corner.vdd) != 1 - captured:
        raise CheckError(f"{folder}: Q is at {before:.3f} V before the second edge, so the first capture failed")
    return capture(waves, rise, sources.stop - 0.01, captured, corner.vdd)


def earliest(passes, guess, outer=HOLD_OUTER, resolution=RESOLUTION, step=FIRST_STEP):
    """(earliest passing point to within resolution, points tried), bracketed outwards from guess."""
    lowest, highest = outer
    tried = {}

    def judged(point):
        point = round(min(max(point, lowest), highest), 6)
        if point not in tried:
            tried[point] = bool(passes(point))
        return tried[point]

    early, late = max(guess - step, lowest), min(guess + step, highest)
    while judged(early):
        if early <= lowest:
            raise CheckError(f"the check passes at {lowest:g} ns, the earliest point tried, so it holds no boundary")
        step *= 4
        early, late = max(early - step, lowest), early
    while not judged(late):
        if late >= highest:
            raise CheckError(f"the check fails at {highest:g} ns, the latest point tried, so it holds no boundary")
        step *= 4
        early, late = late, min(late + step, highest)
    while late - early > resolution:
        middle = round((early + late) / 2, 6)
        if judged(middle):
            late = middle
        else:
            early = middle
    return late, tried


def transient_hold(corner, cell, edge, guess, folder):
    """(earliest D change after the rising edge that keeps the captured value right, settled clock to Q, runs).

    Right means that Q crosses half the supply once, towards the captured value, no later than
    SLOWDOWN times its clock to Q with D standing, and holds that value into the low phase."""
    nominal, passes, right = hold_run(corner, cell, edge, None, folder / "settled")
    if nominal is None or len(passes) != 1 or not right:
        raise CheckError(f"{folder}: with D standing, Q does not take the captured value once")

    def keeps(point):
        delay, passes, right = hold_run(corner, cell, edge, point, folder / f"at_{point:+.6f}")
        return right and len(passes) == 1 and delay is not None and delay <= SLOWDOWN * nominal

    found, tried = earliest(keeps, guess)
    return found, nominal, len(tried) + 1


def hold_misses(stated, found, tolerance=HOLD_TOLERANCE):
    """Each edge of D whose hold as OpenSTA used it lies more than tolerance from the transient's."""
    return [f"D {edge}: OpenSTA uses a library hold time of {stated[edge][0]:.4f} ns, the transient needs "
            f"{found[edge]:.4f} ns" for edge in ("rise", "fall") if abs(stated[edge][0] - found[edge]) > tolerance]


@pytest.fixture(scope="module")
def holds(tmp_path_factory):
    before = (LEDGER.runs, LEDGER.seconds)
    folder = tmp_path_factory.mktemp("holds")

    def one(corner):
        stated = opensta_hold(liberty_path(corner), corner, folder / corner.name / "sta")
        cell = flop(corner)
        with ThreadPoolExecutor(2) as threads:
            futures = {edge: threads.submit(transient_hold, corner, cell, edge, stated[edge][0],
                                            folder / corner.name / edge) for edge in ("rise", "fall")}
        return stated, {edge: future.result() for edge, future in futures.items()}

    found = each_corner(one)
    spent("holds", before)
    return found


def test_the_hold_deck_loads_q_as_the_characteriser_does():
    assert HOLD_LOAD == characteriser.CONSTRAINT_LOAD, \
        f"the hold deck puts {HOLD_LOAD * 1e3:g} fF on Q, the characteriser {characteriser.CONSTRAINT_LOAD * 1e3:g} fF"


@BY_NAME
def test_opensta_hold_matches_a_transient_of_d_after_the_clock(corner, holds):
    stated, transient = holds[corner.name]
    print(f"\nhold of D against the rising edge at {corner.name}, slews {HOLD_SLEW:g} ns, {HOLD_LOAD * 1e3:g} fF on Q, "
          f"tolerance {HOLD_TOLERANCE * 1e3:g} ps; the transient keeps Q to one crossing, no later than "
          f"{SLOWDOWN:g} times the settled clock to Q")
    print(f"  {'D after the edge':<16}  {'OpenSTA':>9}  {'transient':>9}  {'settled clock to Q':>18}  runs")
    for edge in ("rise", "fall"):
        found, nominal, runs = transient[edge]
        print(f"  {edge:<16}  {stated[edge][0]:>7.4f} ns  {found:>7.4f} ns  {nominal:>16.4f} ns  {runs:>4}")
    misses = hold_misses(stated, {edge: transient[edge][0] for edge in transient})
    assert not misses, "; ".join(misses)


# ---- 3. clock to Q of first and normal captures --------------------------------------

POWERUP_NS = 1.0


def table_points(cell):
    """A small and a large (CLK slew, load) of Q's clock-to-Q index, the load no more than max_capacitance."""
    group = table_group(timing(cell, "Q", "rising_edge"), "cell_rise", "Q rising_edge")
    slews, loads, _ = read_table(group, f"{CELL} Q cell_rise")
    allowed = [load for load in loads if load <= q_load(cell) + 1e-12]
    if len(slews) < 3 or len(allowed) < 3:
        raise CheckError(f"{CELL} Q cell_rise has too short an index for a small and a large point")
    return [(slews[1], loads[1]), (slews[-3], allowed[-1])]


def powerup_q(corner, cell, start, folder):
    sources = Sources("power-up", [], [], POWERUP_NS, start=start)
    waves = LEDGER.simulate(corner, cell, sources, folder)
    found = level(waves.at("v(q)", POWERUP_NS - 0.01), corner.vdd)
    if found is None:
        raise CheckError(f"{folder}: Q stands at {waves.at('v(q)', POWERUP_NS - 0.01):.3f} V after power-up")
    return found


def delay_plan(corner, slew, load, start, first):
    """Sources of a first capture of first after power-up and two normal captures, the other value then first."""
    high = rated_high(corner)
    lead = LEAD + ramp(slew)
    rises = [lead + k * (high + LOW) for k in range(3)]
    captured = [first, 1 - first, first]
    data = [(rise + high + LOW / 2, captured[k + 1]) for k, rise in enumerate(rises[:-1])]
    sources = Sources(f"first and normal captures at {slew:g} ns into {load * 1e3:g} fF", clock_edges(rises, high),
                      data, rises[-1] + high + LOW, first, slew, CAPTURE_SLEW, load, start)
    return sources, rises, captured


def delay_run(corner, cell, slew, load, start, first, folder):
    """{(kind, Q edge): [clock to Q]} of a run from power-up, with a line for each capture that went wrong."""
    sources, rises, captured = delay_plan(corner, slew, load, start, first)
    waves = LEDGER.simulate(corner, cell, sources, folder)
    if level(waves.at("v(q)", rises[0] - ramp(slew) / 2 - 0.02), corner.vdd) != 1 - first:
        raise CheckError(f"{folder}: Q does not stand at {1 - first} before the first capture")
    ends = [rise - ramp(slew) / 2 - 0.02 for rise in rises[1:]] + [sources.stop - 0.01]
    found, wrong = {}, []
    for k, (rise, end, value) in enumerate(zip(rises, ends, captured)):
        delay, _, right = capture(waves, rise, end, value, corner.vdd)
        where = f"capture {k + 1} of {value} from power-up at {slew:g} ns into {load * 1e3:g} fF"
        if delay is None:
            wrong.append(f"{where}: Q never crosses half the supply towards {value}")
            continue
        if not right:
            wrong.append(f"{where}: Q is at {waves.at('v(q)', end):.3f} V before the next rising edge")
            continue
        found.setdefault(("first" if k == 0 else "normal", "rise" if value else "fall"), []).append(delay)
    return found, wrong


def allowed_range(first, normal, tolerance=DELAY_TOLERANCE, agreement=AGREEMENT):
    """The span a Liberty entry may take: the worse capture within tolerance, or where first and normal
    agree within agreement, anything from the better to the worse within tolerance."""
    worse, better = max(first, normal), min(first, normal)
    low = better if worse <= (1 + agreement) * better else worse
    return low * (1 - tolerance), worse * (1 + tolerance)


def delay_misses(cell, found):
    """(rows, misses) of Liberty's cell_rise and cell_fall of Q against first and normal captures."""
    rows, misses = [], []
    group = timing(cell, "Q", "rising_edge")
    for (slew, load), captures in found.items():
        for edge in ("rise", "fall"):
            stated = entry(table_group(group, f"cell_{edge}", "Q rising_edge"), slew, load, f"{CELL} Q cell_{edge}")
            first, normal = (captures.get((kind, edge)) for kind in ("first", "normal"))
            if not first or not normal:
                misses.append(f"cell_{edge} at {slew:g} ns, {load * 1e3:g} fF: no {'first' if not first else 'normal'} "
                              f"capture moved Q that way")
                continue
            low, high = allowed_range(max(first), max(normal))
            rows.append((slew, load, edge, stated, max(first), max(normal), low, high))
            if not low <= stated <= high:
                misses.append(f"cell_{edge} at {slew:g} ns, {load * 1e3:g} fF is {stated:.4f} ns; first capture "
                              f"{max(first):.4f} ns, normal {max(normal):.4f} ns, so it must lie in {low:.4f} "
                              f"to {high:.4f} ns")
    return rows, misses


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    before = (LEDGER.runs, LEDGER.seconds)
    folder = tmp_path_factory.mktemp("delays")

    def one(corner):
        cell, points = flop(corner), table_points(flop_cell(liberty_path(corner)))
        states = {"state 0": cell.start, "state 1": holding_one(cell.start, corner.vdd)}
        here = folder / corner.name

        def shown_by(name):
            return powerup_q(corner, cell, states[name], here / name.replace(" ", "_"))

        def captures_of(item):
            (slew, load), name = item
            return delay_run(corner, cell, slew, load, states[name], 1 - shown[name],
                             here / f"{slew:g}_{load:g}_{name.replace(' ', '_')}")

        with ThreadPoolExecutor(len(states)) as threads:
            shown = dict(zip(states, threads.map(shown_by, states)))
        plan = [(point, name) for point in points for name in states]
        with ThreadPoolExecutor(len(plan)) as threads:
            runs = list(threads.map(captures_of, plan))
        found, wrong = {point: {} for point in points}, []
        for (point, _), (delays_found, lines) in zip(plan, runs):
            for key, values in delays_found.items():
                found[point].setdefault(key, []).extend(values)
            wrong += lines
        return shown, found, wrong

    found = each_corner(one)
    spent("clock to Q", before)
    return found


@BY_NAME
def test_clock_to_q_is_the_worse_of_first_and_normal_captures(corner, delays):
    shown, found, wrong = delays[corner.name]
    rows, misses = delay_misses(flop_cell(liberty_path(corner)), found)
    print(f"\nclock to Q at {corner.name}, high phase {rated_high(corner):g} ns; Q after power-up: "
          f"{', '.join(f'{name} shows {value}' for name, value in shown.items())}")
    print(f"  {'CLK slew':>8}  {'load':>6}  {'Q':<4}  {'Liberty':>9}  {'first':>9}  {'normal':>9}  allowed")
    for slew, load, edge, stated, first, normal, low, high in rows:
        print(f"  {slew:>5g} ns  {load * 1e3:>3g} fF  {edge:<4}  {stated:>6.4f} ns  {first:>6.4f} ns  {normal:>6.4f} ns  "
              f"{low:.4f} to {high:.4f} ns")
    for line in wrong:
        print(f"  {line}")
    assert not wrong + misses, "; ".join(wrong + misses)


# ---- 4. capacitance of D ----------------------------------------------------------

PIN_SLEW   = 0.05

# A swing of D with CLK high moves the error master, whose weak feedback lets D's gate charge
# settle for about 3 ns at the slow corner.
PIN_WINDOW = 4.0
TAIL_SHARE = 0.01
D_LIMIT    = 0.008


def pin_plan(corner, stored, clock_level):
    """D swings away from the stored value and back, with CLK low after one capture or high again."""
    high = rated_high(corner)
    rise = LEAD
    clock = clock_edges([rise], high)
    if clock_level:
        clock.append((rise + high + LOW, 1))
        away = rise + high + LOW + 1.0
    else:
        away = rise + high + LOW / 2
    back = away + PIN_WINDOW + 0.2
    sources = Sources(f"D swings with CLK {'high' if clock_level else 'low'}, stored {stored}", clock,
                      [(away, 1 - stored), (back, stored)], back + PIN_WINDOW + 0.2, stored, PIN_SLEW, PIN_SLEW)
    return sources, {("rise" if stored == 0 else "fall"): away, ("fall" if stored == 0 else "rise"): back}


def pin_run(corner, cell, stored, clock_level, folder):
    """{D edge: pF} as charge over swing, each window's closing current taken as leakage."""
    sources, edges = pin_plan(corner, stored, clock_level)
    waves = LEDGER.simulate(corner, cell, sources, folder)
    found = {}
    for edge, moment in edges.items():
        start = moment - ramp(PIN_SLEW) / 2 - 0.02
        until = start + PIN_WINDOW
        charge = waves.integral("i(vd)", start, until)
        tail = waves.at("i(vd)", until) * PIN_WINDOW * 1e-9
        if abs(tail) > TAIL_SHARE * abs(charge):
            raise CheckError(f"{folder}: D {edge} still draws {waves.at('i(vd)', until):.3g} A at the window's end")
        found[edge] = abs(charge - tail) / corner.vdd * 1e12
    q = waves.at("v(q)", sources.stop - 0.01)
    if level(q, corner.vdd) != stored:
        raise CheckError(f"{folder}: Q is at {q:.3f} V after D swung, not the stored {stored}")
    return found


def pin_misses(cell, found, tolerance=PIN_TOLERANCE):
    """(rows, misses) of Liberty's capacitances of D against the worst state of each edge."""
    group = pin_group(cell, "D")
    worst = {edge: max(values[edge] for values in found.values()) for edge in ("rise", "fall")}
    expected = {"rise_capacitance": worst["rise"], "fall_capacitance": worst["fall"],
                "capacitance": (worst["rise"] + worst["fall"]) / 2}
    rows, misses = [], []
    for key, value in expected.items():
        stated = number(group, key, f"{CELL} pin D")
        rows.append((key, stated, value))
        if abs(stated - value) > tolerance * value:
            misses.append(f"D {key} is {stated * 1e3:.3f} fF, the second deck {value * 1e3:.3f} fF")
    return rows, misses


@pytest.fixture(scope="module")
def pin_charges(tmp_path_factory):
    before = (LEDGER.runs, LEDGER.seconds)
    folder = tmp_path_factory.mktemp("pins")

    def one(corner):
        cell = flop(corner)
        plan = [(stored, clock_level) for clock_level in (0, 1) for stored in (0, 1)]
        with ThreadPoolExecutor(len(plan)) as threads:
            runs = [threads.submit(pin_run, corner, cell, stored, clock_level,
                                   folder / corner.name / f"stored{stored}_clock{clock_level}")
                    for stored, clock_level in plan]
        return {item: run.result() for item, run in zip(plan, runs)}

    found = each_corner(one)
    spent("pin charge", before)
    return found


def show_pins(corner, found, rows):
    print(f"\ncapacitance of D at {corner.name} as charge over swing, tolerance {PIN_TOLERANCE:.0%}")
    for (stored, clock_level), values in found.items():
        print(f"  CLK {'high' if clock_level else 'low ':<4} stored {stored}: rise {values['rise'] * 1e3:7.3f} fF, "
              f"fall {values['fall'] * 1e3:7.3f} fF")
    for key, stated, value in rows:
        print(f"  {key:<17} Liberty {stated * 1e3:7.3f} fF, second deck {value * 1e3:7.3f} fF")


@BY_NAME
def test_d_capacitance_matches_a_second_deck(corner, pin_charges):
    found = pin_charges[corner.name]
    rows, misses = pin_misses(flop_cell(liberty_path(corner)), found)
    show_pins(corner, found, rows)
    assert not misses, "; ".join(misses)


def d_limit_misses(cell, found):
    """The largest capacitance of D in Liberty and in the second deck, each where it exceeds D_LIMIT."""
    group = pin_group(cell, "D")
    largest = {"Liberty": max(number(group, key, f"{CELL} pin D") for key in ("capacitance", "rise_capacitance",
                                                                               "fall_capacitance")),
               "the second deck": max(max(values.values()) for values in found.values())}
    return largest, [f"D takes {value * 1e3:.3f} fF in {source}, over {D_LIMIT * 1e3:g} fF"
                     for source, value in largest.items() if value > D_LIMIT + 1e-12]


@BY_NAME
def test_d_capacitance_within_its_limit(corner, pin_charges):
    largest, misses = d_limit_misses(flop_cell(liberty_path(corner)), pin_charges[corner.name])
    print(f"\nD at {corner.name}: at most {largest['Liberty'] * 1e3:.3f} fF in Liberty and "
          f"{largest['the second deck'] * 1e3:.3f} fF in the second deck, limit {D_LIMIT * 1e3:g} fF")
    assert not misses, "; ".join(misses)


# ---- 5. planted bugs and missing inputs --------------------------------------------

def planted(bug, corner, folder):
    return plant(liberty_path(corner), CASES / bug, Path(folder) / f"planted_{corner.name}.lib")


def test_a_garbled_q_load_fails(tmp_path):
    with pytest.raises(CheckError, match=r"max_capacitance is .*not a number"):
        q_load(flop_cell(planted("cross_check_q_load_garbled.toml", SLOW, tmp_path)))


def test_a_lowered_q_load_fails_its_least_value(tmp_path):
    assert q_load_misses(flop_cell(planted("cross_check_q_load_lowered.toml", SLOW, tmp_path)))


@BY_NAME
def test_a_hold_timed_from_the_falling_edge_fails(corner, holds, tmp_path):
    stated = opensta_hold(planted("cross_check_hold_falling_edge.toml", corner, tmp_path), corner, tmp_path / "sta")
    found = {edge: result[0] for edge, result in holds[corner.name][1].items()}
    assert len(hold_misses(stated, found)) == 2


def test_a_garbled_hold_fails(tmp_path):
    with pytest.raises(CheckError, match="not a number"):
        opensta_hold(planted("cross_check_hold_garbled.toml", SLOW, tmp_path), SLOW, tmp_path / "sta")


@BY_NAME
def test_a_doubled_clock_to_q_rise_fails(corner, delays, tmp_path):
    cell = flop_cell(planted("cross_check_q_rise_doubled.toml", corner, tmp_path))
    _, misses = delay_misses(cell, delays[corner.name][1])
    assert len([line for line in misses if line.startswith("cell_rise")]) == 2, misses


def test_a_garbled_clock_to_q_fall_fails(delays, tmp_path):
    cell = flop_cell(planted("cross_check_q_fall_garbled.toml", SLOW, tmp_path))
    with pytest.raises(CheckError, match="not a number"):
        delay_misses(cell, delays[SLOW.name][1])


@BY_NAME
def test_a_doubled_d_capacitance_fails(corner, pin_charges, tmp_path):
    cell = flop_cell(planted("cross_check_d_capacitance_doubled.toml", corner, tmp_path))
    _, misses = pin_misses(cell, pin_charges[corner.name])
    assert len(misses) == 3, misses


def test_a_garbled_d_capacitance_fails(pin_charges, tmp_path):
    cell = flop_cell(planted("cross_check_d_capacitance_garbled.toml", SLOW, tmp_path))
    with pytest.raises(CheckError, match="not a number"):
        pin_misses(cell, pin_charges[SLOW.name])


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        flop_cell(tmp_path / f"elmw_hv_{SLOW.name}.lib")


def test_a_liberty_that_does_not_parse_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(liberty_path(SLOW).read_text()[:5000])
    with pytest.raises(CheckError, match="does not parse"):
        flop_cell(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing; signoff extract writes it"):
        flop(SLOW, tmp_path / f"{CELL}.spice")


def test_a_netlist_without_error_seu_bar_fails(tmp_path):
    text = NETLIST.read_text()
    path = tmp_path / f"{CELL}.spice"
    path.write_text(re.sub(rf"(?im)^(\.subckt\s+{CELL}\s+.*?)\bError_SEU_bar\b", r"\1", text))
    with pytest.raises(CheckError, match="lacks the ports Error_SEU_bar"):
        flop(SLOW, path)


@pytest.mark.parametrize("start, says", [
    (None,                                   "no \\[\\[cell\\]\\] entry"),
    ('{n = "vdd/2", td_node = "0"}',         "neither vdd nor a voltage"),
    ('{n = "4.5", td_node = "0"}',           "neither vdd nor a voltage"),
    ('{no_such_net = "vdd", td_node = "0"}', "no_such_net, which"),
])
def test_a_start_entry_that_cannot_be_used_fails(start, says, tmp_path):
    text = SIGNOFF.read_text()
    entry_text = "" if start is None else f'[[cell]]\nname  = "{CELL}"\nstart = {start}\n'
    text, count = re.subn(r"(?ms)^\[\[cell\]\]\n.*?(?=^\[\[|^# ----)", lambda _: entry_text + "\n", text)
    assert count == 1, f"{SIGNOFF} holds {count} [[cell]] entries"
    config = tmp_path / "elm_watch.toml"
    config.write_text(text)
    with pytest.raises(CheckError, match=says):
        flop(SLOW, NETLIST, config)


def test_the_state_holding_one_inverts_the_main_flop_alone():
    levels = {"n": 0.0, "q_int": 3.0, "q_int_bar": 0.0, "error_master": 0.0, "td_node": 0.0}
    assert holding_one(levels, 3.0) == {"n": 3.0, "q_int": 0.0, "q_int_bar": 3.0, "error_master": 0.0, "td_node": 0.0}


def test_a_start_entry_with_no_main_flop_net_fails():
    with pytest.raises(CheckError, match="names no net of the main flop"):
        holding_one({"error_master": 0.0, "td_node": 0.0}, 3.0)


def test_a_missing_sta_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="sta is not on the PATH"):
        opensta_hold(liberty_path(SLOW), SLOW, tmp_path / "sta")


@pytest.mark.parametrize("script, says", [
    ("echo 'Error: cross_pair not linked' >&2\nexit 1\n", "sta stopped with 1"),
    ("echo REPORT rise\necho REPORT fall\nexit 0\n",    "holds no hold check"),
    ("exit 0\n",                                        "reported no hold check"),
])
def test_an_sta_that_stops_or_reports_nothing_fails(script, says, tmp_path, monkeypatch):
    stub = tmp_path / "sta"
    stub.write_text("#!/bin/sh\n" + script)
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(CheckError, match=says):
        opensta_hold(liberty_path(SLOW), SLOW, tmp_path / "run")


# ---- comparisons and the bisection on made-up figures -------------------------------

BOUNDARY = 0.0683217


@pytest.mark.parametrize("guess", [BOUNDARY - 0.5, BOUNDARY, BOUNDARY + 0.9], ids=["below", "at", "above"])
def test_the_bisection_finds_a_known_boundary_to_a_picosecond(guess):
    found, tried = earliest(lambda point: point >= BOUNDARY, guess)
    assert found >= BOUNDARY and found - BOUNDARY <= RESOLUTION, found
    assert len(tried) < 20


@pytest.mark.parametrize("outcome, says", [(True, "passes at -1 ns"), (False, "fails at 2 ns")])
def test_a_bisection_with_no_boundary_fails(outcome, says):
    with pytest.raises(CheckError, match=says):
        earliest(lambda point: outcome, 0.05)


@pytest.mark.parametrize("offset, misses", [(HOLD_TOLERANCE - 0.001, 0), (HOLD_TOLERANCE + 0.001, 1),
                                            (-HOLD_TOLERANCE + 0.001, 0), (-HOLD_TOLERANCE - 0.001, 1)])
def test_a_hold_just_past_its_tolerance_fails(offset, misses):
    stated = {"rise": (0.068 + offset, HOLD_SLEW), "fall": (0.044, HOLD_SLEW)}
    assert len(hold_misses(stated, {"rise": 0.068, "fall": 0.044})) == misses


@pytest.mark.parametrize("first, normal", [(1.41, 1.00), (1.00, 1.41)], ids=["first_worse", "normal_worse"])
def test_a_delay_entry_must_be_the_worse_capture(first, normal):
    low, high = allowed_range(first, normal)
    assert low == pytest.approx(1.41 * (1 - DELAY_TOLERANCE)) and high == pytest.approx(1.41 * (1 + DELAY_TOLERANCE))
    assert not low <= 1.0 <= high


@pytest.mark.parametrize("first, normal", [(1.09, 1.00), (1.00, 1.09)], ids=["first_worse", "normal_worse"])
def test_a_delay_entry_may_be_either_capture_where_they_agree(first, normal):
    low, high = allowed_range(first, normal)
    assert low == pytest.approx(1.00 * (1 - DELAY_TOLERANCE)) and high == pytest.approx(1.09 * (1 + DELAY_TOLERANCE))


@pytest.mark.parametrize("share, inside", [(DELAY_TOLERANCE - 0.001, True), (DELAY_TOLERANCE + 0.001, False)])
def test_a_delay_entry_just_past_its_tolerance_fails(share, inside):
    low, high = allowed_range(1.2, 1.0)
    assert (low <= 1.2 * (1 + share) <= high) == inside
    assert (low <= 1.2 * (1 - share) <= high) == inside


def made_up_pin(tmp_path, values):
    text = "library (made_up) {\n  cell (%s) {\n    pin (D) {\n      direction : input;\n%s    }\n  }\n}\n" % (
        CELL, "".join(f"      {key} : {value};\n" for key, value in values.items()))
    path = tmp_path / "made_up.lib"
    path.write_text(text)
    return flop_cell(path)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["low_first", "high_first"])
def test_the_pin_check_takes_the_worst_state_of_each_edge(order, tmp_path):
    states = [{"rise": 0.010, "fall": 0.020}, {"rise": 0.014, "fall": 0.016}]
    found = {(0, clock): states[index] for clock, index in enumerate(order)}
    cell = made_up_pin(tmp_path, {"capacitance": 0.017, "rise_capacitance": 0.014, "fall_capacitance": 0.020})
    rows, misses = pin_misses(cell, found)
    assert misses == [] and [round(value, 6) for _, _, value in rows] == [0.014, 0.020, 0.017]


@pytest.mark.parametrize("share, count", [(PIN_TOLERANCE - 0.001, 0), (PIN_TOLERANCE + 0.001, 3)])
def test_a_pin_capacitance_just_past_its_tolerance_fails(share, count, tmp_path):
    cell = made_up_pin(tmp_path, {key: f"{value * (1 + share):.8f}" for key, value in
                                  (("capacitance", 0.015), ("rise_capacitance", 0.010), ("fall_capacitance", 0.020))})
    _, misses = pin_misses(cell, {(0, 0): {"rise": 0.010, "fall": 0.020}})
    assert len(misses) == count, misses


@pytest.mark.parametrize("load, count", [(LEAST_Q_LOAD, 0), (LEAST_Q_LOAD - 0.001, 1)])
def test_a_q_load_just_under_its_least_value_fails(load, count, tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(f"library (made_up) {{\n  cell ({CELL}) {{\n    pin (Q) {{\n      direction : output;\n"
                    f"      max_capacitance : {load:g};\n    }}\n  }}\n}}\n")
    assert len(q_load_misses(flop_cell(path))) == count


PIN_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")


def test_a_d_capacitance_at_its_limit_passes(tmp_path):
    _, misses = d_limit_misses(made_up_pin(tmp_path, dict.fromkeys(PIN_KEYS, D_LIMIT)),
                               {(0, 0): {"rise": D_LIMIT, "fall": D_LIMIT}})
    assert misses == []


@pytest.mark.parametrize("key", PIN_KEYS)
def test_a_d_capacitance_just_over_its_limit_in_liberty_fails(key, tmp_path):
    values = dict.fromkeys(PIN_KEYS, D_LIMIT) | {key: D_LIMIT + 0.0001}
    _, misses = d_limit_misses(made_up_pin(tmp_path, values), {(0, 0): {"rise": D_LIMIT, "fall": D_LIMIT}})
    assert misses == ["D takes 8.100 fF in Liberty, over 8 fF"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["low_first", "high_first"])
def test_a_d_capacitance_just_over_its_limit_in_one_state_fails(order, tmp_path):
    states = [{"rise": D_LIMIT + 0.0001, "fall": 0.001}, {"rise": 0.001, "fall": D_LIMIT}]
    found = {(0, clock): states[index] for clock, index in enumerate(order)}
    _, misses = d_limit_misses(made_up_pin(tmp_path, dict.fromkeys(PIN_KEYS, D_LIMIT)), found)
    assert misses == ["D takes 8.100 fF in the second deck, over 8 fF"]


def made_up_q(tmp_path, rise, fall):
    tables = "".join(f"""        cell_{edge} (scalar_1x1) {{
          index_1 ("0.05");
          index_2 ("0.005");
          values ("{value}");
        }}
""" for edge, value in (("rise", rise), ("fall", fall)))
    path = tmp_path / "made_up_q.lib"
    path.write_text(f"""library (made_up) {{
  cell ({CELL}) {{
    pin (Q) {{
      direction : output;
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
{tables}      }}
    }}
  }}
}}
""")
    return flop_cell(path)


@pytest.mark.parametrize("normals", [[1.2, 1.5], [1.5, 1.2]], ids=["later_last", "later_first"])
def test_the_delay_check_takes_the_worst_normal_capture(normals, tmp_path):
    found = {(0.05, 0.005): {("first", "rise"): [1.0], ("normal", "rise"): normals,
                             ("first", "fall"): [1.0], ("normal", "fall"): [1.0]}}
    rows, misses = delay_misses(made_up_q(tmp_path, 1.5, 1.0), found)
    assert misses == [] and rows[0][4:6] == (1.0, 1.5)
    _, misses = delay_misses(made_up_q(tmp_path, 1.2, 1.0), found)
    assert [line.split(" is ")[0] for line in misses] == ["cell_rise at 0.05 ns, 5 fF"]
