# ----------------------------------------------------------------------------
# test_flop_energy.py    energy of a clock period against Liberty's sum
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from elmwatch.characterise import CharacteriseError, liberty

from conftest import CASES
from test_flop_cross_checks import (BY_NAME, LEAD, LEDGER, SLOW, CheckError, Sources, clock_edges, each_corner, entry,
                                    flop, flop_cell, holding_one, level, liberty_path, pin_group, plant, ramp,
                                    rated_high, spent, table_group)

# CLK slew and Q load of each period, in ns and pF; 0.088 pF is the largest grid load within
# max_capacitance of Q at both corners
POINTS  = ((0.02, 0.001), (0.1, 0.011), (1.6, 0.011), (0.1, 0.088))
EDGES   = ("rise", "fall")

# The brief's bound on a figure that re-simulates
BOUND   = 0.05

# The low phase before the period lets D settle, and the one in it lets the supply settle to
# leakage, so that its closing current stands for leakage over the whole window
LOW_BEFORE = 6.0
LOW_AFTER  = 10.0
TAIL_PART  = 0.01


# ---- Liberty's sum --------------------------------------------------------------------

def power_entry(group, slew, load, where):
    """A power table at a grid point: a scalar as it is, one index at slew, two at slew and load."""
    name = liberty.text(group.args[0]) if group.args else ""
    lines = group["values"]
    if not lines:
        raise CheckError(f"{where} has no values")
    if name == "scalar":
        try:
            values = [value for line in (lines if isinstance(lines, list) else [lines]) for value in liberty.numbers(line, where)]
        except CharacteriseError as error:
            raise CheckError(str(error)) from error
        if len(values) != 1:
            raise CheckError(f"{where} is scalar but holds {len(values)} values")
        return values[0]
    if group["index_2"] is not None:
        return entry(group, slew, load, where)
    try:
        slews = liberty.numbers(group["index_1"], f"{where} index_1")
        values = [value for line in (lines if isinstance(lines, list) else [lines]) for value in liberty.numbers(line, where)]
    except CharacteriseError as error:
        raise CheckError(str(error)) from error
    if len(values) != len(slews):
        raise CheckError(f"{where} holds {len(values)} values over {len(slews)} slews")
    if slew not in slews:
        raise CheckError(f"{where} has no index point {slew:g}")
    return values[slews.index(slew)]


def stated_energy(cell, slew, load, edge):
    """(CLK rise_power, CLK fall_power, Q power of edge) in pJ, what a tool adds for one capture."""
    clock = pin_group(cell, "CLK").get_groups("internal_power")
    if len(clock) != 1:
        raise CheckError(f"pin CLK has {len(clock)} internal_power groups")
    found = [power_entry(table_group(clock[0], f"{way}_power", "CLK internal_power"), slew, load, f"CLK {way}_power")
             for way in EDGES]
    output = [group for group in pin_group(cell, "Q").get_groups("internal_power")
              if liberty.text(group["related_pin"]) == "CLK"]
    if len(output) != 1:
        raise CheckError(f"pin Q has {len(output)} internal_power groups from CLK")
    found.append(power_entry(table_group(output[0], f"{edge}_power", "Q internal_power"), slew, load, f"Q {edge}_power"))
    return tuple(found)


def energy_misses(stated, found, bound=BOUND):
    """Why Liberty's sum misses the supply energy of a period, [] where it agrees.

    stated and found are {(slew, load, edge): pJ}, found less leakage and any C V2 into the load."""
    if missing := sorted(set(stated) ^ set(found)):
        raise CheckError(f"periods {missing} are in one of the Liberty sums and the decks only")
    return [f"Q {edge} at {slew:g} ns and {load:g} pF: Liberty's sum {stated[key] * 1e3:.1f} fJ, the supply "
            f"{found[key] * 1e3:.1f} fJ" for key in sorted(found) for slew, load, edge in [key]
            if abs(stated[key] - found[key]) > bound * abs(found[key])]


# ---- one period with one capture ----------------------------------------------------------

def period_plan(corner, slew, load, edge):
    """(sources, window start, window end) of a period whose capture moves Q in edge, D still in it."""
    high, new = rated_high(corner), 1 if edge == "rise" else 0
    rises = [LEAD + ramp(slew)]
    rises.append(rises[0] + high + LOW_BEFORE + ramp(slew))
    start, until = rises[1] - ramp(slew) / 2, rises[1] + high + LOW_AFTER
    sources = Sources(f"one capture of {new} at {slew:g} ns into {load * 1e3:g} fF", clock_edges(rises, high),
                      [(rises[0] + high + LOW_BEFORE / 2, new)], until + 0.1, 1 - new, slew, 0.1, load)
    return sources, start, until


def period_energy(corner, cell, slew, load, edge, folder):
    """pJ that the supply delivers over the period, less leakage and, for a rising Q, C V2."""
    sources, start, until = period_plan(corner, slew, load, edge)
    sources.start = dict(cell.start) if edge == "rise" else holding_one(cell.start, corner.vdd)
    waves = LEDGER.simulate(corner, cell, sources, folder)
    vdd, new = corner.vdd, 1 if edge == "rise" else 0
    if level(waves.at("v(q)", start), vdd) != 1 - new or level(waves.at("v(q)", until), vdd) != new:
        raise CheckError(f"{folder}: Q does not move from {1 - new} to {new} in the period")
    leak = -vdd * waves.at("i(vvdd)", until) * (until - start) * 1e-9
    drawn = -vdd * waves.integral("i(vvdd)", start, until)
    energy = drawn - leak - new * load * 1e-12 * vdd ** 2
    if abs(leak) > TAIL_PART * abs(energy):
        raise CheckError(f"{folder}: the supply still draws {waves.at('i(vvdd)', until) * 1e6:.3f} uA as the window closes")
    return energy * 1e12


@pytest.fixture(scope="module")
def periods(tmp_path_factory):
    before = (LEDGER.runs, LEDGER.seconds)
    folder = tmp_path_factory.mktemp("periods")

    def one(corner):
        cell = flop(corner)
        plan = [(slew, load, edge) for slew, load in POINTS for edge in EDGES]
        with ThreadPoolExecutor(len(plan)) as threads:
            futures = {key: threads.submit(period_energy, corner, cell, *key, folder / corner.name / f"{key[2]}_{key[0]:g}_{key[1]:g}")
                       for key in plan}
        return {key: future.result() for key, future in futures.items()}

    found = each_corner(one)
    spent("periods", before)
    return found


def stated_sums(cell):
    return {(slew, load, edge): sum(stated_energy(cell, slew, load, edge)) for slew, load in POINTS for edge in EDGES}


@BY_NAME
def test_a_period_with_one_capture_draws_what_liberty_adds_up(corner, periods):
    cell = flop_cell(liberty_path(corner))
    print(f"\nenergy of a period with one capture at {corner.name}, fJ, less leakage and C V2 into Q")
    print(f"  {'slew':>5}  {'load':>6}  {'Q':<4}  {'CLK rise':>8}  {'CLK fall':>8}  {'Q power':>8}  {'sum':>8}  "
          f"{'supply':>8}  {'over':>6}")
    for (slew, load, edge), found in periods[corner.name].items():
        parts = stated_energy(cell, slew, load, edge)
        print(f"  {slew:>5g}  {load:>6g}  {edge:<4}  " + "  ".join(f"{part * 1e3:>8.1f}" for part in parts)
              + f"  {sum(parts) * 1e3:>8.1f}  {found * 1e3:>8.1f}  {(sum(parts) / found - 1) * 100:>5.1f}%")
    misses = energy_misses(stated_sums(cell), periods[corner.name])
    assert not misses, "; ".join(misses)


# ---- planted bugs and made-up figures -------------------------------------------------

def planted(bug, corner, folder):
    return flop_cell(plant(liberty_path(corner), CASES / bug, Path(folder) / f"planted_{corner.name}.lib"))


@BY_NAME
def test_a_doubled_q_fall_energy_fails(corner, periods, tmp_path):
    misses = energy_misses(stated_sums(planted("cross_check_q_fall_energy_doubled.toml", corner, tmp_path)), periods[corner.name])
    assert len([line for line in misses if line.startswith("Q fall")]) == len(POINTS), misses


def test_a_garbled_clock_energy_fails(tmp_path):
    with pytest.raises(CheckError, match="not a number"):
        stated_sums(planted("cross_check_clock_energy_garbled.toml", SLOW, tmp_path))


@pytest.mark.parametrize("share, count", [(BOUND - 0.001, 0), (BOUND + 0.001, 2), (-BOUND + 0.001, 0), (-BOUND - 0.001, 2)])
def test_a_sum_just_past_its_bound_fails(share, count):
    found = {(0.1, 0.011, edge): 1.0 for edge in EDGES}
    assert len(energy_misses({key: value * (1 + share) for key, value in found.items()}, found)) == count


def test_a_period_missing_from_one_side_fails():
    with pytest.raises(CheckError, match="in one of"):
        energy_misses({(0.1, 0.011, "rise"): 1.0}, {(0.1, 0.011, "rise"): 1.0, (0.1, 0.011, "fall"): 1.0})


def test_a_power_table_without_the_slew_fails():
    cell = flop_cell(liberty_path(SLOW))
    with pytest.raises(CheckError, match="no index point"):
        stated_energy(cell, 0.3, 0.011, "fall")
