# ----------------------------------------------------------------------------
# test_settoff_liberty.py    SETTOFF flop Liberty against independent decks
# ----------------------------------------------------------------------------

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from elmwatch.characterise import CharacteriseError, cells, corners, flop, liberty, netlist, spice, specify

from conftest import BUILD, CASES

CELL    = "elmw_hv_settoff_1"
TYPICAL = corners.by_name("typ_3p30V_25C")
SLOW    = corners.by_name("slow_3p00V_125C")
LIBRARY = BUILD / "lib"
WORKERS = 2
RAIL    = 0.1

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


def deck(corner, bench):
    ports = netlist.read(CELL, cells.SEQUENTIAL[CELL].ports, BUILD / "extracted").ports
    return (CASES / "settoff_bench.sp").read_text().format(
        models=spice.pdk_root() / spice.MODELS / "cornerMOShv.lib", section=corner.section, temp=f"{corner.temp:g}",
        netlist=(BUILD / "extracted" / f"{CELL}.spice").resolve(), ports=" ".join(NODES[port] for port in ports),
        vdd=f"{corner.vdd:g}", data=wave(corner.vdd, bench.data_start, bench.data, bench.data_slew),
        clock=wave(corner.vdd, 0, bench.clock, bench.clock_slew), load=f"{bench.load:g}", stop=f"{bench.stop:.6g}",
        measures="\n".join(f"meas tran {name} {text}" for name, text in bench.measures.items()))


def simulate(corner, benches, folder):
    """{name: {measure: value}} of benches {name: Bench}, each in its own folder."""
    def one(name):
        return spice.run(deck(corner, benches[name]), folder / name, "bench", list(benches[name].measures))

    with ThreadPoolExecutor(WORKERS) as threads:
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
                  "final": f"find v(eset) at={stop - 0.01:.6g}n"}, start)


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

PULSE_LOW = 3.0
NARROW    = 3
STEPS     = (0.7, 0.85, 1.0, 1.15, 1.3)
EXACT_PAD = 0.005


def toggling_bench(width):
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
    return Bench(clock, data, stop, measures)


def precharge_bench(width):
    stop = FIRST + width + PULSE_LOW
    return Bench([(FIRST, 1), (FIRST + width, 0)], [], stop, {"last": f"find v(eseu) at={stop - 0.01:.6g}n"})


def high_verdict(toggling, precharge, vdd):
    right = all(abs(toggling[f"end{k}"] - vdd * (k % 2)) < RAIL * vdd for k in range(NARROW + 1))
    return {"Q right": right, "Error_SET low": toggling["flag"] < RAIL * vdd,
            "Error_SEU_bar high": toggling["least"] > (1 - RAIL) * vdd,
            "precharged": precharge["last"] > (1 - RAIL) * vdd}


def test_least_high_phase_matches_a_stepped_high_phase(tmp_path):
    group = timing(flop_cell(SLOW), "CLK", "min_pulse_width").get_group("rise_constraint")
    stated = scalar(group, "min_pulse_width rise_constraint of CLK")
    widths = {step: stated + EXACT_PAD if step == 1.0 else stated * step for step in STEPS}
    benches = {}
    for step, width in widths.items():
        benches[f"toggling_{step:g}"] = toggling_bench(width)
        benches[f"precharge_{step:g}"] = precharge_bench(width)
    values = simulate(SLOW, benches, tmp_path)
    verdicts = {step: high_verdict(values[f"toggling_{step:g}"], values[f"precharge_{step:g}"], SLOW.vdd) for step in STEPS}

    print(f"\nmin_pulse_width high of CLK, slow corner: {stated:.4f} ns")
    for step in STEPS:
        failed = [name for name, good in verdicts[step].items() if not good]
        print(f"  {step:>4.2f} x  {widths[step]:.4f} ns  {'pass' if not failed else 'fail: ' + ', '.join(failed)}")
    passing = [step for step in STEPS if all(verdicts[step].values())]
    print(f"  smallest passing step: {f'{passing[0]:.2f} x, {widths[passing[0]]:.4f} ns' if passing else 'none'}")

    assert not all(verdicts[0.7].values()), \
        f"min_pulse_width high is {stated:.4f} ns, but a high phase of {widths[0.7]:.4f} ns, 0.7 times it, passes"
    for step in STEPS[2:]:
        failed = [name for name, good in verdicts[step].items() if not good]
        assert not failed, (f"min_pulse_width high is {stated:.4f} ns, but a high phase of {widths[step]:.4f} ns "
                            f"({step:g} times it) fails on {', '.join(failed)}")


# ---- clock-to-Q energy -----------------------------------------------------------

ENERGY_SLEW  = 0.1
ENERGY_LOAD  = 0.011
EVENT        = 8.0
WINDOW       = 6.0
ENERGY_BOUND = 0.10

# The supply still draws microamps some 4 ns after Q has settled, hence the 6 ns window. The
# current at the window's end must move the energy by less than this part.
TAIL_PART    = 0.01


def test_q_rise_energy_matches_a_supply_charge_deck(tmp_path):
    group = flop_cell(TYPICAL).get_group("pin", "Q").get_group("internal_power").get_group("rise_power")
    stated = specify.at_point(group, ENERGY_SLEW, ENERGY_LOAD)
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

    print(f"\nQ rise_power at CLK slew {ENERGY_SLEW:g} ns and {ENERGY_LOAD:g} pF, typical corner: "
          f"Liberty {stated:.4f} pJ, deck {energy:.4f} pJ over {until - start:.3f} ns, end current {found['tail'] * 1e6:.3f} uA")

    assert found["before"] < RAIL * vdd, f"Q is at {found['before']:.3f} V before the edge, not low"
    assert abs(found["after"] - vdd) < 0.02 * vdd, f"Q is at {found['after']:.3f} V at the window's end, not settled high"
    assert abs(leak) * 1e12 < TAIL_PART * abs(energy), \
        f"the supply still draws {found['tail'] * 1e6:.3f} uA at the window's end, {leak * 1e15:.2f} fJ over the window"
    assert near(stated, energy, ENERGY_BOUND), f"rise_power {stated * 1e3:.1f} fJ, the supply-charge deck {energy * 1e3:.1f} fJ"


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
