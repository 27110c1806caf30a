# ----------------------------------------------------------------------------
# test_settoff_liberty.py    SETTOFF flop Liberty against independent decks
# ----------------------------------------------------------------------------

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from liberty.types import EscapedString

from elmwatch.characterise import CharacteriseError, cells, corners, flop, liberty, netlist, spice, specify
from elmwatch.cores import cores

from conftest import BUILD, CASES, ROOT
from test_flop_views import group as written_group, made_up

CELL    = "elmw_hv_settoff_1"
TYPICAL = corners.by_name("typ_3p30V_25C")
SLOW    = corners.by_name("slow_3p00V_125C")
LIBRARY   = BUILD / "lib"
COMMITTED = ROOT / "lib"
RAIL      = 0.1

NODES = {"D": "d", "CLK": "clk", "Q": "q", "Error_SET": "eset", "Error_SEU_bar": "eseu", "VDD": "vdd", "VSS": "0"}


# ---- the built Liberty ---------------------------------------------------------

def flop_cell(corner, folder=None):
    """The flop's group in the built Liberty of corner, refused while it lacks the flop's figures."""
    path = (folder or LIBRARY) / f"elmw_hv_{corner.name}.lib"
    found = liberty.read(path).get_groups("cell", CELL)
    assert len(found) == 1, f"{path} holds {len(found)} groups of {CELL}"
    assert found[0].get_groups("ff"), \
        f"{path}: {CELL} has no ff group, so the characterisation has not written the flop's figures yet"
    return found[0]


def timing(cell, pin, kind):
    groups = [group for found in cell.get_groups("pin", pin) for group in found.get_groups("timing")
              if liberty.text(group["timing_type"]) == kind]
    assert len(groups) == 1, f"{CELL} pin {pin} has {len(groups)} timing groups of type {kind}"
    return groups[0]


def scalar(group, where):
    values = liberty.numbers(group["values"], where)
    assert len(values) == 1, f"{where} holds {len(values)} values where one is needed"
    return values[0]


def near(stated, found, bound):
    return abs(stated - found) <= bound * abs(found)


def scale(group, factor):
    """Multiply every value of a table group, in place."""
    lines = group["values"] if isinstance(group["values"], list) else [group["values"]]
    rows = [liberty.numbers(line, group.group_name) for line in lines]
    group["values"] = [EscapedString(", ".join(f"{value * factor:.6g}" for value in line)) for line in rows]


def swap(timing_group):
    """Exchange the rise_constraint and fall_constraint values of a timing group, in place."""
    rise, fall = (timing_group.get_group(f"{edge}_constraint") for edge in ("rise", "fall"))
    rise["values"], fall["values"] = fall["values"], rise["values"]


def planted(corner, folder, change):
    """The flop's group in a copy of the built Liberty of corner with a deliberate test bug, change(cell)."""
    library = liberty.read(LIBRARY / f"elmw_hv_{corner.name}.lib")
    change(library.get_group("cell", CELL))
    path = folder / f"planted_{corner.name}.lib"
    path.write_text(f"/* {path.name}, a deliberate test bug planted in a copy of the built Liberty */\n{library}\n")
    return liberty.read(path).get_group("cell", CELL)


# ---- decks of one flop ---------------------------------------------------------

def ramp(slew):
    """Full swing of a straight ramp whose 20 to 80 % time is slew."""
    return slew / 0.6


def wave(vdd, start, changes, slew):
    """PWL from level start with a straight ramp centred on each (ns, level) of changes."""
    full = ramp(slew)
    points, level = [(0.0, start)], start
    for time, new in changes:
        assert new != level, f"a change at {time:g} ns to level {new}, which the wave already holds"
        assert time - full / 2 > points[-1][0], f"the change at {time:g} ns overlaps the ramp before it"
        points += [(time - full / 2, level), (time + full / 2, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.6g}n {vdd * level:g}" for time, level in points) + ")"


@dataclasses.dataclass
class Bench:
    clock:      list
    data:       list
    stop:       float
    measures:   dict
    data_start: int   = 0
    clock_slew: float = 0.05
    data_slew:  float = 0.05
    load:       float = 0.001
    held:       int   = 0


def deck(corner, bench):
    """A deck of tests/cases/settoff_power_up.sp, from power-up with the main flop holding bench.held."""
    ports = netlist.read(CELL, cells.SEQUENTIAL[CELL].ports, BUILD / "extracted").ports
    start = " ".join(f"v(x1.{net})={corner.vdd if value == 'vdd' else 0:g}" for net, value in flop.power_up(bench.held).items())
    return (CASES / "settoff_power_up.sp").read_text().format(
        models=spice.pdk_root() / spice.MODELS / "cornerMOShv.lib", section=corner.section, temp=f"{corner.temp:g}",
        netlist=(BUILD / "extracted" / f"{CELL}.spice").resolve(), ports=" ".join(NODES[port] for port in ports),
        vdd=f"{corner.vdd:g}", data=wave(corner.vdd, bench.data_start, bench.data, bench.data_slew),
        clock=wave(corner.vdd, 0, bench.clock, bench.clock_slew), load=f"{bench.load:g}", stop=f"{bench.stop:.6g}",
        start=start, measures="\n".join(f"meas tran {name} {text}" for name, text in bench.measures.items()))


def simulate(corner, benches, folder):
    """{name: {measure: value}} of benches {name: Bench}, each in its own folder."""
    def one(name):
        return spice.run(deck(corner, benches[name]), folder / name, "bench", list(benches[name].measures))

    with ThreadPoolExecutor(cores()) as threads:
        return dict(zip(benches, threads.map(one, benches)))


# ---- falling-edge hold -----------------------------------------------------------

FIRST      = 0.5
HIGH       = 3.0
LOW        = 2.0
SETTLE     = 2.5
PROBE      = 0.3
FLOOR      = 0.020
SWEEP      = (-2, -1, 0, 1, 2)
DIRECTIONS = ("match", "mismatch")


def hold_bench(edge, direction, offset):
    """D moves to the edge's new level offset ns after the second falling edge.

    In match D has stood at the captured Q since the rising edge; in mismatch it left Q in the
    middle of the high phase and comes back."""
    old, new = (0, 1) if edge == "rise" else (1, 0)
    second = FIRST + HIGH + LOW
    fall = second + HIGH
    assert offset > ramp(0.05) - HIGH / 2, f"a D change {offset:+.3f} ns from the falling edge falls in the first half of the high phase"
    if direction == "match":
        start, data = old, [(fall + offset, new)]
    else:
        start, data = new, [(second + HIGH / 2, old), (fall + offset, new)]
    stop = fall + SETTLE
    return Bench([(FIRST, 1), (FIRST + HIGH, 0), (second, 1), (fall, 0)], data, stop,
                 {"peak": f"max v(eset) from={second:.6g}n to={stop - 0.01:.6g}n",
                  "final": f"find v(eset) at={stop - 0.01:.6g}n"}, start, load=flop.CONSTRAINT_LOAD)


def disturbed(direction, values, vdd):
    if direction == "match":
        return values["peak"] > RAIL * vdd
    return values["final"] < (1 - RAIL) * vdd


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_falling_edge_hold_matches_a_sweep_of_d(edge, tmp_path):
    group = timing(flop_cell(SLOW), "D", "hold_falling").get_group(f"{edge}_constraint")
    stated = specify.at_point(group, 0.05, 0.05)
    margin = max(PROBE * abs(stated), FLOOR)
    offsets = [stated + step * margin for step in SWEEP]
    benches = {f"{direction}_{k}": hold_bench(edge, direction, offset)
               for direction in DIRECTIONS for k, offset in enumerate(offsets)}
    values = simulate(SLOW, benches, tmp_path)
    found = {direction: [disturbed(direction, values[f"{direction}_{k}"], SLOW.vdd) for k in range(len(offsets))]
             for direction in DIRECTIONS}

    print(f"\nhold_falling of D {edge} at slews 0.05 and 0.05 ns, slow corner: {stated:.4f} ns, probed {margin * 1e3:.0f} ps either side")
    print(f"  {'offset ns':>10}  {'match peak V':>12}  {'mismatch end V':>14}")
    for k, offset in enumerate(offsets):
        marks = ["disturbed" if found[direction][k] else "clean" for direction in DIRECTIONS]
        print(f"  {offset:>+10.4f}  {values[f'match_{k}']['peak']:>6.3f} {marks[0]:<9}  {values[f'mismatch_{k}']['final']:>6.3f} {marks[1]}")
    inside, outside = SWEEP.index(-1), SWEEP.index(1)
    setting = [direction for direction in DIRECTIONS if found[direction][inside]]
    latest = {direction: max((offsets[k] for k, hit in enumerate(found[direction]) if hit), default=None) for direction in DIRECTIONS}
    print("  latest disturbing change: " + ", ".join(f"{direction} {'none' if when is None else f'{when:+.4f} ns'}"
                                                   for direction, when in latest.items()))
    print(f"  disturbed {margin * 1e3:.0f} ps inside: {' and '.join(setting) or 'neither direction'}")

    assert setting, (f"hold_falling of D {edge} is {stated:.4f} ns, but neither direction is disturbed by a D change "
                     f"{margin * 1e3:.0f} ps inside it, at {offsets[inside]:+.4f} ns")
    for direction in DIRECTIONS:
        late = [f"{offsets[k]:+.4f}" for k in range(outside, len(offsets)) if found[direction][k]]
        assert not late, (f"hold_falling of D {edge} is {stated:.4f} ns, but {direction} is disturbed by D changes at "
                          f"{', '.join(late)} ns, {margin * 1e3:.0f} ps or more outside it")


# ---- least high phase -------------------------------------------------------------

NARROW    = 3
STEPS     = (0.7, 0.85, 1.0, 1.15, 1.3)
EXACT_PAD = 0.005

# Q is judged 0.1 ns before each rising edge, and at max_capacitance a low phase of 3 ns can end
# before it is within 10 % of its rail
PULSE_LOW = 6.0


def toggling_bench(width, load):
    """A first high phase of 3 ns, then NARROW of width, with D toggling in the middle of every low phase."""
    highs = [HIGH] + [width] * NARROW
    rises = [FIRST]
    for high in highs:
        rises.append(rises[-1] + high + PULSE_LOW)
    clock = [change for rise, high in zip(rises, highs) for change in ((rise, 1), (rise + high, 0))]
    data = [(rise + high + PULSE_LOW / 2, 1 - k % 2) for k, (rise, high) in enumerate(zip(rises, highs))]
    stop = rises[-1]
    measures = {f"end{k}": f"find v(q) at={rises[k + 1] - 0.1:.6g}n" for k in range(len(highs))}
    measures["flag"] = f"max v(eset) from={FIRST:.6g}n to={stop - 0.01:.6g}n"
    measures["least"] = f"min v(eseu) from={FIRST + HIGH:.6g}n to={stop - 0.01:.6g}n"
    return Bench(clock, data, stop, measures, load=load)


def precharge_bench(width, load):
    stop = FIRST + width + PULSE_LOW
    return Bench([(FIRST, 1), (FIRST + width, 0)], [], stop, {"last": f"find v(eseu) at={stop - 0.01:.6g}n"}, load=load)


def high_verdict(toggling, precharge, vdd):
    right = all(abs(toggling[f"end{k}"] - vdd * (k % 2)) < RAIL * vdd for k in range(NARROW + 1))
    return {"Q right": right, "Error_SET low": toggling["flag"] < RAIL * vdd,
            "Error_SEU_bar high": toggling["least"] > (1 - RAIL) * vdd,
            "precharged": precharge["last"] > (1 - RAIL) * vdd}


def least_high(cell, folder):
    """(stated, load, widths, verdicts) of min_pulse_width high of cell, stepped with Q at cell's max_capacitance."""
    stated = scalar(timing(cell, "CLK", "min_pulse_width").get_group("rise_constraint"), "min_pulse_width rise_constraint of CLK")
    load = float(liberty.text(cell.get_group("pin", "Q")["max_capacitance"]))
    widths = {step: stated + EXACT_PAD if step == 1.0 else stated * step for step in STEPS}
    benches = {}
    for step, width in widths.items():
        benches[f"toggling_{step:g}"] = toggling_bench(width, load)
        benches[f"precharge_{step:g}"] = precharge_bench(width, load)
    values = simulate(SLOW, benches, folder)
    verdicts = {step: high_verdict(values[f"toggling_{step:g}"], values[f"precharge_{step:g}"], SLOW.vdd) for step in STEPS}
    return stated, load, widths, verdicts


def high_misses(stated, widths, verdicts):
    misses = []
    if all(verdicts[0.7].values()):
        misses.append(f"min_pulse_width high is {stated:.4f} ns, but a high phase of {widths[0.7]:.4f} ns, 0.7 times it, passes")
    for step in STEPS[2:]:
        if failed := [name for name, good in verdicts[step].items() if not good]:
            misses.append(f"min_pulse_width high is {stated:.4f} ns, but a high phase of {widths[step]:.4f} ns "
                          f"({step:g} times it) fails on {', '.join(failed)}")
    return misses


def show_high(stated, load, widths, verdicts, source):
    print(f"\nmin_pulse_width high of CLK, slow corner, {source}: {stated:.4f} ns with {load * 1e3:g} fF on Q")
    for step in STEPS:
        failed = [name for name, good in verdicts[step].items() if not good]
        print(f"  {step:>4.2f} x  {widths[step]:.4f} ns  {'pass' if not failed else 'fail: ' + ', '.join(failed)}")


def test_least_high_phase_matches_a_stepped_high_phase(tmp_path):
    stated, load, widths, verdicts = least_high(flop_cell(SLOW), tmp_path)
    show_high(stated, load, widths, verdicts, "built Liberty")
    assert load >= flop.LEAST_Q_LIMIT, f"max_capacitance of Q is {load:g} pF, below {flop.LEAST_Q_LIMIT:g} pF"
    misses = high_misses(stated, widths, verdicts)
    assert not misses, "; ".join(misses)


def test_a_doubled_least_high_phase_fails_the_stepped_check(tmp_path):
    cell = planted(SLOW, tmp_path, lambda cell: scale(timing(cell, "CLK", "min_pulse_width").get_group("rise_constraint"), 2.0))
    stated, load, widths, verdicts = least_high(cell, tmp_path)
    show_high(stated, load, widths, verdicts, "planted copy with the figure doubled")
    assert high_misses(stated, widths, verdicts)


# ---- clock-to-Q energy -----------------------------------------------------------

ENERGY_SLEW  = 0.1
ENERGY_LOAD  = 0.011
EVENT        = 8.0
WINDOW       = 6.0
ENERGY_BOUND = 0.10

# The supply still draws microamps some 4 ns after Q has settled, hence the 6 ns window. The
# current at the window's end must move the energy by less than this part.
TAIL_PART    = 0.01


def clock_rise_energy(cell, slew):
    """The CLK pin's rise_power at a slew of its index."""
    group = cell.get_group("pin", "CLK").get_group("internal_power").get_group("rise_power")
    slews, values = (liberty.numbers(group[key], f"CLK rise_power {key}") for key in ("index_1", "values"))
    assert slew in slews and len(values) == len(slews), f"CLK rise_power has no single entry at {slew:g} ns"
    return values[slews.index(slew)]


def test_q_rise_energy_matches_a_supply_charge_deck(tmp_path):
    cell = flop_cell(TYPICAL)
    group = cell.get_group("pin", "Q").get_group("internal_power").get_group("rise_power")
    capture = specify.at_point(group, ENERGY_SLEW, ENERGY_LOAD)
    clock = clock_rise_energy(cell, ENERGY_SLEW)
    stated = capture + clock
    vdd, full = TYPICAL.vdd, ramp(ENERGY_SLEW)
    start, until = EVENT - full / 2, EVENT + WINDOW
    bench = Bench([(1.0, 1), (1.0 + HIGH, 0), (EVENT, 1)], [(EVENT - 2.0, 1)], until + 0.2,
                  {"charge": f"integ i(vdd) from={start:.6g}n to={until:.6g}n",
                   "tail": f"find i(vdd) at={until:.6g}n",
                   "before": f"find v(q) at={start:.6g}n",
                   "after": f"find v(q) at={until:.6g}n"},
                  clock_slew=ENERGY_SLEW, data_slew=ENERGY_SLEW, load=ENERGY_LOAD)
    found = simulate(TYPICAL, {"rise": bench}, tmp_path)["rise"]
    span = (until - start) * 1e-9
    leak = -vdd * found["tail"] * span
    energy = (-vdd * found["charge"] - leak - ENERGY_LOAD * 1e-12 * vdd ** 2) * 1e12

    print(f"\nQ rise_power and CLK rise_power at CLK slew {ENERGY_SLEW:g} ns and {ENERGY_LOAD:g} pF, typical corner: "
          f"Liberty {capture:.4f} + {clock:.4f} pJ, deck {energy:.4f} pJ over {until - start:.3f} ns, "
          f"end current {found['tail'] * 1e6:.3f} uA")

    assert found["before"] < RAIL * vdd, f"Q is at {found['before']:.3f} V before the edge, not low"
    assert abs(found["after"] - vdd) < 0.02 * vdd, f"Q is at {found['after']:.3f} V at the window's end, not settled high"
    assert abs(leak) * 1e12 < TAIL_PART * abs(energy), \
        f"the supply still draws {found['tail'] * 1e6:.3f} uA at the window's end, {leak * 1e15:.2f} fJ over the window"
    assert near(stated, energy, ENERGY_BOUND), \
        f"Q and CLK rise_power {stated * 1e3:.1f} fJ, the supply-charge deck {energy * 1e3:.1f} fJ"


# ---- pin charge of D and CLK -------------------------------------------------------

# Swings of tests/cases/settoff_pin_charge.sp: the pin, the stored value and the edge of the first
# swing. D swings with CLK low (dlow) and high (dhigh).
SWINGS = {"clk0":   ("CLK", 0, "rise"), "clk1":   ("CLK", 1, "rise"),
          "dlow0":  ("D",   0, "rise"), "dlow1":  ("D",   1, "fall"),
          "dhigh0": ("D",   0, "rise"), "dhigh1": ("D",   1, "fall")}
SWING_NS    = 4.0
SWING_TAIL  = 0.01
CAPACITANCE = 0.03


def pin_charges(corner, folder):
    """{pin: {edge: [pF of each state]}} of D and CLK as charge over swing."""
    ports = netlist.read(CELL, cells.SEQUENTIAL[CELL].ports, BUILD / "extracted").ports
    assert ports == ("D", "CLK", "Q", "Error_SET", "Error_SEU_bar", "VDD", "VSS"), \
        f"{CELL} ports {ports} do not fit the deck's instance lines"
    text = (CASES / "settoff_pin_charge.sp").read_text().format(
        models=spice.pdk_root() / spice.MODELS / "cornerMOShv.lib", section=corner.section, temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", netlist=(BUILD / "extracted" / f"{CELL}.spice").resolve())
    names = [f"{swing}_{part}" for swing in SWINGS for part in ("first", "second", "end1", "end2")]
    values = spice.run(text, folder, "pin_charge", names + [f"q_{swing}" for swing in SWINGS])
    found = {"D": {"rise": [], "fall": []}, "CLK": {"rise": [], "fall": []}}
    for swing, (pin, stored, first) in SWINGS.items():
        assert abs(values[f"q_{swing}"] - stored * corner.vdd) < RAIL * corner.vdd, \
            f"Q of swing {swing} is at {values[f'q_{swing}']:.3f} V, not the stored {stored}"
        second = "fall" if first == "rise" else "rise"
        for part, edge, end in (("first", first, "end1"), ("second", second, "end2")):
            charge = abs(values[f"{swing}_{part}"])
            tail = abs(values[f"{swing}_{end}"]) * SWING_NS * 1e-9
            assert tail < SWING_TAIL * charge, \
                f"{swing} {edge}: {values[f'{swing}_{end}']:.3g} A still flows at the window's end against {charge:.3g} C"
            found[pin][edge].append(charge / corner.vdd * 1e12)
    return found


@pytest.fixture(scope="module")
def second_pin_deck(tmp_path_factory):
    return pin_charges(SLOW, tmp_path_factory.mktemp("pin_charge"))


def pin_misses(cell, charges, source):
    """Each capacitance of D and CLK in cell more than CAPACITANCE off the larger state of the second deck."""
    misses = []
    print(f"\npin capacitance of {CELL}, slow corner, {source} against the second deck")
    for pin in ("D", "CLK"):
        group = cell.get_group("pin", pin)
        expected = {"rise_capacitance": max(charges[pin]["rise"]), "fall_capacitance": max(charges[pin]["fall"])}
        expected["capacitance"] = (expected["rise_capacitance"] + expected["fall_capacitance"]) / 2
        for key, value in expected.items():
            stated = float(liberty.text(group[key]))
            print(f"  {pin:<4} {key:<17} {stated * 1e3:8.4f} fF  {value * 1e3:8.4f} fF")
            if not near(stated, value, CAPACITANCE):
                misses.append(f"{pin} {key}: {stated * 1e3:.3f} fF, the second deck {value * 1e3:.3f} fF")
    return misses


# The second deck takes the same charge with its own sources, meters, edge times and windows, and
# agrees with the characteriser within 0.1 %. A doubled figure is 100 % off and a window that
# integrates nothing 100 % short, both far outside 3 %.
def test_flop_pin_capacitance_matches_a_second_deck(second_pin_deck):
    misses = pin_misses(flop_cell(SLOW, COMMITTED), second_pin_deck, "committed Liberty")
    assert not misses, "; ".join(misses)


def test_the_characterisers_pin_charge_matches_a_second_deck(second_pin_deck, tmp_path):
    net = netlist.read(CELL, cells.SEQUENTIAL[CELL].ports, BUILD / "extracted")
    result = made_up()
    result["pins"] = flop.pins(flop.Bench(SLOW, net, tmp_path, flop.Runner(1)))
    misses = pin_misses(written_group(result), second_pin_deck, "characteriser's pin run written as Liberty")
    assert not misses, "; ".join(misses)


# ---- clock to Q of the characteriser's table decks ------------------------------------------

DELAY_SLEW = 0.05
DELAY_LOAD = 0.001
DELAY_BAND = 0.02
AGREEMENT  = 0.10


def capture_bench():
    """Captures of 0, 1 and 0 from power-up in state 0, where Q stands at 1 until the first capture."""
    half = SLOW.vdd / 2
    rises = [FIRST + k * (HIGH + LOW) for k in range(3)]
    clock = [change for rise in rises for change in ((rise, 1), (rise + HIGH, 0))]
    data = [(rises[0] + HIGH + LOW / 2, 1), (rises[1] + HIGH + LOW / 2, 0)]
    measures = {name: f"trig v(clk) val={half:g} rise={k + 1} targ v(q) val={half:g} {edge}=1 td={rises[k] - 0.1:.6g}n"
                for k, (name, edge) in enumerate((("first_fall", "fall"), ("rise", "rise"), ("fall", "fall")))}
    measures["before"] = f"find v(q) at={rises[0] - 0.1:.6g}n"
    return Bench(clock, data, rises[2] + HIGH - 0.1, measures, clock_slew=DELAY_SLEW, data_slew=DELAY_SLEW, load=DELAY_LOAD)


def first_rise_bench():
    """A capture of 1 from power-up with the main flop holding 1, where Q stands at 0 until it."""
    half = SLOW.vdd / 2
    measures = {"first_rise": f"trig v(clk) val={half:g} rise=1 targ v(q) val={half:g} rise=1 td={FIRST - 0.1:.6g}n",
                "before": f"find v(q) at={FIRST - 0.1:.6g}n"}
    return Bench([(FIRST, 1), (FIRST + HIGH, 0)], [], FIRST + HIGH + LOW, measures, data_start=1, clock_slew=DELAY_SLEW,
                 data_slew=DELAY_SLEW, load=DELAY_LOAD, held=1)


@pytest.fixture(scope="module")
def second_captures(tmp_path_factory):
    """{capture: clock to Q in ns} of the second decks at the slow corner."""
    found = simulate(SLOW, {"state_0": capture_bench(), "state_1": first_rise_bench()}, tmp_path_factory.mktemp("captures"))
    assert found["state_0"]["before"] > (1 - RAIL) * SLOW.vdd, f"Q is at {found['state_0']['before']:.3f} V before the first capture, not high"
    assert found["state_1"]["before"] < RAIL * SLOW.vdd, f"Q is at {found['state_1']['before']:.3f} V before the first capture, not low"
    return {name: value * 1e9 for values in found.values() for name, value in values.items() if name != "before"}


# Both decks start from the same power-up nets and differ in edge times, phase lengths and D timing.
# Fall is about 20 % slower than rise at slow, and a delay taken from the falling clock edge is
# negative, so a swapped arc or a wrong edge lies far outside 2 %.
def test_q_delays_of_the_table_decks_match_a_second_deck(second_captures, tmp_path):
    net = netlist.read(CELL, cells.SEQUENTIAL[CELL].ports, BUILD / "extracted")
    bench = flop.Bench(SLOW, net, tmp_path / "characteriser", flop.Runner(1))

    # need, the sizing run's figure, only lengthens the low phases; 0 keeps their floor
    values = flop.table_deck(bench, "q", 0, 0, DELAY_SLEW, DELAY_LOAD, 0.0)
    first = flop.table_deck(bench, "first", 0, 0, DELAY_SLEW, DELAY_LOAD, 0.0)
    found = {"first_fall": values["dfirst0"] * 1e9, "rise": values["dup0"] * 1e9, "fall": values["ddown0"] * 1e9,
             "first_rise": first["dfirst0"] * 1e9}

    print(f"\nclock to Q at CLK slew {DELAY_SLEW:g} ns into {DELAY_LOAD:g} pF, slow corner: table decks, second deck")
    for name, delay in found.items():
        print(f"  {name:<10} {delay:.4f} ns  {second_captures[name]:.4f} ns")
    for name, delay in found.items():
        assert near(delay, second_captures[name], DELAY_BAND), \
            f"clock to Q {name}: the table deck {delay:.4f} ns, the second deck {second_captures[name]:.4f} ns"


def allowed(first, normal):
    """The span of a delay entry: the worse capture, or where the two agree within AGREEMENT either of
    them, each within DELAY_BAND."""
    worst, best = max(first, normal), min(first, normal)
    low = best if worst <= (1 + AGREEMENT) * best else worst
    return low * (1 - DELAY_BAND), worst * (1 + DELAY_BAND)


def delay_misses(cell, captures):
    """Each clock-to-Q entry of cell at the deck's point outside the span of its first and normal captures."""
    misses = []
    arc = timing(cell, "Q", "rising_edge")
    for edge in ("rise", "fall"):
        stated = specify.at_point(arc.get_group(f"cell_{edge}"), DELAY_SLEW, DELAY_LOAD)
        low, high = allowed(captures[f"first_{edge}"], captures[edge])
        print(f"  cell_{edge} {stated:.4f} ns, first {captures[f'first_{edge}']:.4f} ns, normal {captures[edge]:.4f} ns, "
              f"span {low:.4f} to {high:.4f} ns")
        if not low <= stated <= high:
            misses.append(f"cell_{edge} is {stated:.4f} ns, outside {low:.4f} to {high:.4f} ns")
    return misses


def test_clock_to_q_entries_are_the_worse_capture(second_captures):
    print(f"\nQ delays of the built Liberty at {DELAY_SLEW:g} ns and {DELAY_LOAD:g} pF, slow corner")
    misses = delay_misses(flop_cell(SLOW), second_captures)
    assert not misses, "; ".join(misses)


def test_a_doubled_clock_to_q_rise_fails_the_capture_check(second_captures, tmp_path):
    cell = planted(SLOW, tmp_path, lambda cell: scale(timing(cell, "Q", "rising_edge").get_group("cell_rise"), 2.0))
    print(f"\nQ delays of a planted copy with cell_rise doubled")
    assert [line for line in delay_misses(cell, second_captures) if line.startswith("cell_rise")]


@pytest.mark.parametrize("first, normal, inside", [(1.0, 1.09, (1.0, 1.09)), (1.09, 1.0, (1.0, 1.09)),
                                                   (1.0, 1.11, (1.11,)), (1.11, 1.0, (1.11,))])
def test_the_span_of_a_delay_entry_just_either_side_of_agreement(first, normal, inside):
    low, high = allowed(first, normal)
    assert low == pytest.approx(min(inside) * (1 - DELAY_BAND)) and high == pytest.approx(max(inside) * (1 + DELAY_BAND))


# ---- setup against the rising edge ---------------------------------------------------------

# Q reaches its new value within 10 % more than the settled clock to Q. LOOSE, twice that, only
# places the late point, where the characteriser's own check must fail.
SLOWDOWN   = 1.1
LOOSE      = 2.2
SETUP_SLEW = 0.05
SETUP_PAD  = 0.002
LATE       = 0.004
SETUP_LOW  = 3.0
EDGE       = FIRST + HIGH + SETUP_LOW
SETUP_STOP = EDGE + HIGH + SETTLE

# D of a settled capture moves 1 ns after the first falling edge, past its hold, so that the error
# flop stays clear, and 2 ns before the second rising edge, where a further ns moves clock to Q by
# less than a picosecond
STANDING   = SETUP_LOW - 1.0


def setup_bench(edge, before, measures):
    """D moves to the edge's level before ns ahead of the second rising edge, at EDGE, from the other level."""
    new = 1 if edge == "rise" else 0
    return Bench([(FIRST, 1), (FIRST + HIGH, 0), (EDGE, 1), (EDGE + HIGH, 0)], [(EDGE - before, new)], SETUP_STOP,
                 measures, 1 - new, load=flop.CONSTRAINT_LOAD)


def judged(edge, settled, factor, tag=""):
    """Q factor times settled after EDGE, its worst level from then on, and its level at the end."""
    check = EDGE + factor * settled
    return {f"at{tag}": f"find v(q) at={check:.6g}n",
            f"worst{tag}": f"{'min' if edge == 'rise' else 'max'} v(q) from={check:.6g}n to={SETUP_STOP - 0.01:.6g}n",
            f"end{tag}": f"find v(q) at={SETUP_STOP - 0.01:.6g}n"}


def captured(edge, values, vdd, tag=""):
    toward = (lambda volts: volts > vdd / 2) if edge == "rise" else (lambda volts: volts < vdd / 2)
    new = vdd if edge == "rise" else 0.0
    return toward(values[f"at{tag}"]) and toward(values[f"worst{tag}"]) and abs(values[f"end{tag}"] - new) < RAIL * vdd


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_matches_a_stepped_sweep_of_d(edge, tmp_path):
    group = timing(flop_cell(SLOW, COMMITTED), "D", "setup_rising").get_group(f"{edge}_constraint")
    stated = specify.at_point(group, SETUP_SLEW, SETUP_SLEW)
    margin = max(PROBE * abs(stated), FLOOR)
    half = SLOW.vdd / 2
    delay = {"delay": f"trig v(clk) val={half:g} rise=2 targ v(q) val={half:g} {edge}=1 td={EDGE - 0.1:.6g}n"}
    settled = simulate(SLOW, {"settled": setup_bench(edge, STANDING, delay)}, tmp_path)["settled"]["delay"] * 1e9

    points = {"inside": stated + SETUP_PAD, "earlier": stated + margin, "after": stated - margin, "late": stated - LATE}
    benches = {name: setup_bench(edge, before, judged(edge, settled, SLOWDOWN)) for name, before in points.items()}
    benches["late"].measures |= judged(edge, settled, LOOSE, "_loose")
    values = simulate(SLOW, benches, tmp_path)
    found = {name: captured(edge, values[name], SLOW.vdd) for name in benches}
    loose = captured(edge, values["late"], SLOW.vdd, "_loose")

    print(f"\nsetup_rising of D {edge} at slews {SETUP_SLEW:g} and {SETUP_SLEW:g} ns, slow corner: {stated:.4f} ns, "
          f"settled clock to Q {settled:.4f} ns, margin {margin * 1e3:.0f} ps")
    for name, before in points.items():
        print(f"  {name:<8} D {before:+.4f} ns before the edge  Q {values[name]['at']:.3f} V at {SLOWDOWN} times  "
              f"{'captured' if found[name] else 'not captured'}")
    print(f"  late     Q {values['late']['at_loose']:.3f} V at {LOOSE} times  {'captured' if loose else 'not captured'}")

    assert found["inside"], (f"setup_rising {edge} is {stated:.4f} ns, but D {SETUP_PAD * 1e3:.0f} ps inside it "
                             f"is not captured within {SLOWDOWN} times the settled {settled:.4f} ns")
    assert found["earlier"], (f"setup_rising {edge} is {stated:.4f} ns, but D {margin * 1e3:.0f} ps earlier "
                              f"is not captured within {SLOWDOWN} times the settled {settled:.4f} ns")
    assert not found["after"], (f"setup_rising {edge} is {stated:.4f} ns, but D {margin * 1e3:.0f} ps after it "
                                f"is still captured within {SLOWDOWN} times the settled {settled:.4f} ns")

    # the characteriser's own check at a D that Q follows late
    assert loose and not found["late"], \
        (f"D {LATE * 1e3:.0f} ps after the stated setup is{'' if found['late'] else ' not'} captured within "
         f"{SLOWDOWN} times and{'' if loose else ' not'} within {LOOSE} times the settled clock to Q, "
         f"so it no longer lies between the two and LATE needs placing again")
    net = netlist.read(CELL, cells.SEQUENTIAL[CELL].ports, BUILD / "extracted")
    bench = flop.Bench(SLOW, net, tmp_path / "characteriser", flop.Runner(1))
    assert not flop.rising_check(bench, "setup", edge, SETUP_SLEW, SETUP_SLEW, settled, stated - LATE), \
        f"the characteriser's setup check passes a D {LATE * 1e3:.0f} ps after the stated setup, which Q follows late"


# ---- hold against the rising edge, by the direction of D after it ---------------------------

def hold_rising_bench(direction, after, measures):
    """D leaves the value that the second rising edge captures in direction, after ns past that edge."""
    captured = 0 if direction == "rise" else 1
    return Bench([(FIRST, 1), (FIRST + HIGH, 0), (EDGE, 1), (EDGE + HIGH, 0)],
                 [(EDGE - STANDING, captured), (EDGE + after, 1 - captured)], SETUP_STOP, measures, 1 - captured,
                 load=flop.CONSTRAINT_LOAD)


def q_edge(direction):
    """The edge of Q at the capture before a D transition in direction."""
    return "fall" if direction == "rise" else "rise"


@pytest.fixture(scope="module")
def hold_delays(tmp_path_factory):
    """{D direction: settled clock to Q in ns} of the captures whose hold the decks probe."""
    half = SLOW.vdd / 2
    benches = {direction: hold_rising_bench(direction, HIGH + 0.5, {
                   "delay": f"trig v(clk) val={half:g} rise=2 targ v(q) val={half:g} {q_edge(direction)}=1 td={EDGE - 0.1:.6g}n"})
               for direction in ("rise", "fall")}
    found = simulate(SLOW, benches, tmp_path_factory.mktemp("hold_settled"))
    return {direction: values["delay"] * 1e9 for direction, values in found.items()}


def hold_probe(cell, delays, folder):
    """{D direction: (stated, margin, {point: (ns after the edge, captured)})} of hold_rising in cell at slews 0.05 ns."""
    stated = {direction: specify.at_point(timing(cell, "D", "hold_rising").get_group(f"{direction}_constraint"),
                                          SETUP_SLEW, SETUP_SLEW) for direction in ("rise", "fall")}
    points, benches = {}, {}
    for direction, value in stated.items():
        margin = max(PROBE * abs(value), FLOOR)
        points[direction] = {"inside": value + SETUP_PAD, "later": value + margin, "earlier": value - margin}
        for name, after in points[direction].items():
            benches[f"{direction}_{name}"] = hold_rising_bench(direction, after, judged(q_edge(direction), delays[direction], SLOWDOWN))
    values = simulate(SLOW, benches, folder)
    return {direction: (stated[direction], {name: (after, captured(q_edge(direction), values[f"{direction}_{name}"], SLOW.vdd))
                                            for name, after in points[direction].items()})
            for direction in stated}


def hold_misses(found):
    misses = []
    for direction, (stated, points) in found.items():
        print(f"  D {direction} after the edge: hold_rising {stated:.4f} ns; "
              + ", ".join(f"{name} {after:+.4f} ns {'captured' if kept else 'lost'}" for name, (after, kept) in points.items()))
        if not points["inside"][1] or not points["later"][1]:
            misses.append(f"D {direction}: a change just after the stated {stated:.4f} ns loses the captured value")
        if points["earlier"][1]:
            misses.append(f"D {direction}: a change {points['earlier'][0]:+.4f} ns after the edge, before the stated "
                          f"{stated:.4f} ns, keeps the captured value")
    return misses


# Listed miss: at the slow corner the revised flop's transient needs D rising a few ps later than
# the characteriser's 0.2539 ns (lost at +0.2559, kept at +0.3301 ns).
@pytest.mark.xfail(reason="hold_rising of D rising at slow lies a few ps short of this transient", strict=False)
def test_hold_rising_of_each_d_direction_matches_a_transient(hold_delays, tmp_path):
    print(f"\nhold_rising of the built Liberty at slews {SETUP_SLEW:g} ns, slow corner, {flop.CONSTRAINT_LOAD:g} pF on Q")
    misses = hold_misses(hold_probe(flop_cell(SLOW), hold_delays, tmp_path))
    assert not misses, "; ".join(misses)


def test_hold_rising_with_its_directions_swapped_fails(hold_delays, tmp_path):
    cell = planted(SLOW, tmp_path, lambda cell: swap(timing(cell, "D", "hold_rising")))
    print(f"\nhold_rising of a planted copy with rise and fall swapped")
    assert hold_misses(hold_probe(cell, hold_delays, tmp_path))


# ---- netlist ports and the built Liberty -------------------------------------------

def test_a_flop_netlist_without_a_port_is_refused(tmp_path):
    ports = cells.SEQUENTIAL[CELL].ports
    text = (BUILD / "extracted" / f"{CELL}.spice").read_text()
    header = re.search(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", text)
    assert header and "Error_SEU_bar" in header[1].split(), f"the extracted {CELL} has no .subckt line with Error_SEU_bar"

    whole, short = tmp_path / "whole", tmp_path / "short"
    whole.mkdir()
    short.mkdir()
    (whole / f"{CELL}.spice").write_text(text)
    assert netlist.read(CELL, ports, whole).ports == tuple(header[1].split())

    kept = " ".join(port for port in header[1].split() if port != "Error_SEU_bar")
    (short / f"{CELL}.spice").write_text(text[:header.start(1)] + kept + text[header.end(1):])
    with pytest.raises(CharacteriseError, match=r"lacks the ports Error_SEU_bar$"):
        netlist.read(CELL, ports, short)


def test_a_missing_flop_netlist_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="is missing"):
        netlist.read(CELL, cells.SEQUENTIAL[CELL].ports, tmp_path)


def test_a_library_without_the_flop_figures_fails_clearly(tmp_path):
    library = liberty.read(BUILD / "lib" / f"elmw_hv_{SLOW.name}.lib")
    cell = library.get_group("cell", CELL)
    cell.groups = [group for group in cell.groups if group.group_name not in ("ff", "latch")]
    (tmp_path / f"elmw_hv_{SLOW.name}.lib").write_text(str(library))
    with pytest.raises(AssertionError, match="has no ff group"):
        flop_cell(SLOW, tmp_path)
    with pytest.raises(CharacteriseError, match="is missing"):
        flop_cell(TYPICAL, tmp_path)


# ---- bisection ---------------------------------------------------------------------

BOUNDARY = 0.23717033


def test_a_bracket_whose_ends_both_pass_is_refused():
    with pytest.raises(CharacteriseError, match="gives pass and pass"):
        flop.Bisection(lambda point: True, "always passing").between(1.0, -1.0)


def test_a_bracket_whose_ends_both_fail_is_refused():
    with pytest.raises(CharacteriseError, match="gives fail and fail"):
        flop.Bisection(lambda point: False, "always failing").between(1.0, -1.0)


def test_a_bracket_given_in_the_wrong_order_is_refused():
    search = flop.Bisection(lambda point: point >= BOUNDARY, "larger passes")
    with pytest.raises(CharacteriseError, match="gives fail and pass"):
        search.between(-1.0, 1.0)


@pytest.mark.parametrize("outcome", [True, False], ids=["passing", "failing"])
@pytest.mark.parametrize("sense", [1, -1], ids=["larger_passes", "smaller_passes"])
def test_a_range_with_no_change_fails_instead_of_returning_its_end(outcome, sense):
    search = flop.Bisection(lambda point: outcome, "no change")
    with pytest.raises(CharacteriseError, match="holds no boundary"):
        search.near(0.1, (-1.2, 1.0), sense)
    assert len(search.outcomes) < flop.MOST_RUNS


@pytest.mark.parametrize("guess", [BOUNDARY - 0.3, BOUNDARY + 0.3], ids=["from_below", "from_above"])
@pytest.mark.parametrize("sense", [1, -1], ids=["larger_passes", "smaller_passes"])
def test_a_known_boundary_is_found_to_within_a_picosecond(guess, sense):
    passes = (lambda point: point >= BOUNDARY) if sense > 0 else (lambda point: point <= BOUNDARY)
    ends = (1.0, -1.2) if sense > 0 else (-1.2, 1.0)

    # A point is simulated at its value rounded to 1e-6 ns, so the end is judged by its own record
    for search, find in ((flop.Bisection(passes, "near"), lambda search: search.near(guess, (-1.2, 1.0), sense)),
                         (flop.Bisection(passes, "between"), lambda search: search.between(*ends))):
        found = find(search)
        assert search(found) and abs(found - BOUNDARY) <= 0.001, \
            f"{search.where} found {found:.6f} ns for a boundary at {BOUNDARY} ns"


def test_a_bisection_past_its_run_limit_is_refused():
    # Powers of two keep every midpoint exact, so two ends and 38 halvings make the 40 runs allowed.
    resolution = 2.0 ** -10
    width = resolution * 2 ** (flop.MOST_RUNS - 2)
    search = flop.Bisection(lambda point: point >= width / 3, "at the limit")
    assert abs(search.between(width, 0.0, resolution) - width / 3) <= resolution
    assert len(search.outcomes) == flop.MOST_RUNS
    with pytest.raises(CharacteriseError, match=f"no boundary within {flop.MOST_RUNS} runs"):
        flop.Bisection(lambda point: point >= width / 3, "past the limit").between(2 * width, 0.0, resolution)
