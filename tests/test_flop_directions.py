# ----------------------------------------------------------------------------
# test_flop_directions.py    low phase and flag clearing, both ways
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from elmwatch.characterise import CharacteriseError, liberty

from conftest import CASES
from test_flop_cross_checks import (BY_NAME, CELL, LEAD, LEDGER, SLOW, CheckError, Sources, clock_edges, each_corner,
                                    earliest, entry, flop, flop_cell, holding_one, level, liberty_path, number, pin_group,
                                    plant, ramp, rated_high, spent, table_group, timing)

DIRECTIONS = ("rise", "fall")

# The brief's bound on a figure that re-simulates
TOLERANCE = 0.05
FLOOR     = 0.002


def within(stated, found, tolerance=TOLERANCE, floor=FLOOR):
    return abs(stated - found) <= max(tolerance * abs(found), floor)


def start_holding(corner, cell, value):
    return dict(cell.start) if value == 0 else holding_one(cell.start, corner.vdd)


# ---- 1. least low phase, D rising and falling in the high phase before it ------------------

# The characteriser's pulse-low slews, with every output at the max_capacitance that Liberty states
LOW_CLOCK_SLEW = 0.05
LOW_DATA_SLEW  = 0.1
LONG_LOW       = 3.0
READ_BEFORE    = 0.1

# Q is read this long into the low phase after the last high phase, which the slave holds it
# through, since at max_capacitance it may still move when that phase ends
Q_LATE         = 6.0
LOW_OUTER      = (0.1, 4.0)
LOW_RESOLUTION = 0.002
LOW_STEP       = 0.016


def stated_low(cell):
    group = table_group(timing(cell, "CLK", "min_pulse_width"), "fall_constraint", "min_pulse_width of CLK")
    where = f"{CELL} min_pulse_width fall_constraint of CLK"
    try:
        values = liberty.numbers(group["values"], where)
    except CharacteriseError as error:
        raise CheckError(str(error)) from error
    if len(values) != 1:
        raise CheckError(f"{where} holds {len(values)} values where one is needed")
    return values[0]


def output_loads(cell):
    return {pin: number(pin_group(cell, pin), "max_capacitance", f"{CELL} pin {pin}") for pin in ("Q", "Error_SET", "Error_SEU_bar")}


def low_plan(corner, direction, way, width, loads):
    """(sources, read times of Error_SET and Q, wanted Q, wanted Error_SET) of one way of a low phase of width.

    In the taking way the low phase must bring a new D into the master and a new mismatch into the
    error slave; in the clearing way the error slave must clear the mismatch of the cycle before.
    A first cycle precharges the TD node. Error_SET is read before the last falling edge, which
    takes a new comparison."""
    high, new = rated_high(corner), 1 if direction == "rise" else 0
    first = LEAD + ramp(LOW_CLOCK_SLEW)
    rises = [first, first + high + LONG_LOW]
    rises.append(rises[1] + high + width)
    if way not in ("taking", "clearing"):
        raise CheckError(f"no low-phase way {way}")
    moved = rises[1 if way == "taking" else 0] + high / 2
    read, late = rises[-1] + high - READ_BEFORE, rises[-1] + high + Q_LATE
    sources = Sources(f"low phase of {width:.4f} ns after D {direction}, {way}", clock_edges(rises, high),
                      [(moved, new)], late + 0.05, 1 - new, LOW_CLOCK_SLEW, LOW_DATA_SLEW, loads["Q"],
                      error_load=loads["Error_SET"], seu_load=loads["Error_SEU_bar"])
    return sources, (read, late), new, 1 if way == "taking" else 0


def low_outcome(corner, cell, direction, width, loads, folder):
    """Whether a low phase of width is enough after D moves in direction, judged on both ways."""
    def one(way):
        sources, (read, late), q, flag = low_plan(corner, direction, way, width, loads)
        sources.start = start_holding(corner, cell, 1 - q)
        waves = LEDGER.simulate(corner, cell, sources, Path(folder) / f"{way}_{width:.6f}")
        return (level(waves.at("v(q)", late), corner.vdd) == q and level(waves.at("v(error_set)", read), corner.vdd) == flag
                and waves.lowest("v(error_seu_bar)", sources.clock[2][0], read) > 0.9 * corner.vdd)

    with ThreadPoolExecutor(2) as threads:
        return all(threads.map(one, ("taking", "clearing")))


def least_low_found(corner, cell, direction, guess, loads, folder):
    found, tried = earliest(lambda width: low_outcome(corner, cell, direction, width, loads, folder), guess,
                            LOW_OUTER, LOW_RESOLUTION, LOW_STEP)
    return found, 2 * len(tried)


def low_misses(stated, found):
    """Why min_pulse_width low differs from the later of the two directions, [] where it agrees."""
    if sorted(found) != sorted(DIRECTIONS):
        raise CheckError(f"least low phases of D {', '.join(sorted(found)) or 'nothing'}, where rise and fall are needed")
    later = max(DIRECTIONS, key=lambda direction: found[direction])
    if within(stated, found[later]):
        return []
    return [f"min_pulse_width low is {stated:.4f} ns, and a low phase after D {later} needs {found[later]:.4f} ns"]


@pytest.fixture(scope="module")
def low_phases(tmp_path_factory):
    before = (LEDGER.runs, LEDGER.seconds)
    folder = tmp_path_factory.mktemp("low_phases")

    def one(corner):
        library = flop_cell(liberty_path(corner))
        stated, loads = stated_low(library), output_loads(library)
        cell = flop(corner)
        with ThreadPoolExecutor(len(DIRECTIONS)) as threads:
            futures = {direction: threads.submit(least_low_found, corner, cell, direction, stated, loads,
                                                 folder / corner.name / direction) for direction in DIRECTIONS}
        return stated, loads, {direction: future.result() for direction, future in futures.items()}

    found = each_corner(one)
    spent("low phases", before)
    return found


@BY_NAME
def test_least_low_phase_holds_for_d_rising_and_falling(corner, low_phases):
    stated, loads, found = low_phases[corner.name]
    print(f"\nleast low phase at {corner.name}, CLK slew {LOW_CLOCK_SLEW:g} ns, D slew {LOW_DATA_SLEW:g} ns, "
          + ", ".join(f"{pin} {load * 1e3:g} fF" for pin, load in loads.items()) + f"; Liberty {stated:.4f} ns")
    print(f"  {'D in the high phase':<20}  {'least low phase':>15}  runs")
    for direction in DIRECTIONS:
        width, runs = found[direction]
        print(f"  {direction:<20}  {width:>12.4f} ns  {runs:>4}")
    misses = low_misses(stated, {direction: found[direction][0] for direction in DIRECTIONS})
    assert not misses, "; ".join(misses)


# ---- 2. Error_SET raised by either direction of D and cleared ------------------------------

ERROR_POINTS = ((0.02, 0.001), (0.1, 0.011), (1.6, 0.176))
ERROR_LOW    = 15.0
POLARITIES   = ("falling", "rising")


def error_plan(corner, polarity, slew, load):
    """(sources, falling edge that raises the flag, falling edge that clears it).

    In polarity falling D falls in the high phase below a captured 1 and the flag clears on a
    captured 0; in polarity rising D rises above a captured 0 and the flag clears on a 1."""
    high = rated_high(corner)
    rises = [LEAD + ramp(slew)]
    for _ in range(2):
        rises.append(rises[-1] + high + ERROR_LOW)
    if polarity == "falling":
        data = [(rises[0] + high + ERROR_LOW / 2, 1), (rises[1] + high / 2, 0)]
    elif polarity == "rising":
        data = [(rises[1] + high / 2, 1)]
    else:
        raise CheckError(f"no flag polarity {polarity}")
    sources = Sources(f"a flag of D {polarity} at {slew:g} ns into {load:g} pF", clock_edges(rises, high), data,
                      rises[2] + high + ERROR_LOW, 0, slew, 0.1, error_load=load)
    return sources, rises[1] + high, rises[2] + high


def edge_of(waves, name, way, start, stop, vdd):
    """(50 % crossing, 20-80 % transition) of the last edge of name in way between start and stop."""
    marks = {}
    for share in (0.2, 0.5, 0.8):
        found = [moment for moment, sense in waves.crossings(name, share * vdd, start, stop) if sense == way]
        if not found:
            raise CheckError(f"{name} does not pass {share * 100:g} % of VDD {'up' if way > 0 else 'down'} "
                             f"between {start:g} and {stop:g} ns")
        marks[share] = found[-1]
    return marks[0.5], abs(marks[0.8] - marks[0.2])


def error_run(corner, cell, polarity, slew, load, folder):
    """{edge: (delay, transition)} of Error_SET raised and cleared."""
    sources, raised, cleared = error_plan(corner, polarity, slew, load)
    waves = LEDGER.simulate(corner, cell, sources, folder)
    vdd, found = corner.vdd, {}
    for edge, fall, way, stop in (("rise", raised, +1, cleared - rated_high(corner)), ("fall", cleared, -1, sources.stop)):
        clock = [moment for moment, sense in waves.crossings("v(clk)", vdd / 2, fall - 2 * ramp(slew), fall + 2 * ramp(slew))
                 if sense < 0]
        if len(clock) != 1:
            raise CheckError(f"{folder}: CLK falls {len(clock)} times near {fall:g} ns")
        middle, transition = edge_of(waves, "v(error_set)", way, clock[0], stop, vdd)
        found[edge] = (middle - clock[0], transition)
    return found


def error_misses(cell, found):
    """Why an Error_SET entry is not the later flag polarity at a point, [] where each is.

    found is {(slew, load): {polarity: {edge: (delay, transition)}}}."""
    group = timing(cell, "Error_SET", "falling_edge")
    misses = []
    for (slew, load), polarities in found.items():
        if sorted(polarities) != sorted(POLARITIES):
            raise CheckError(f"flag polarities {', '.join(sorted(polarities))} at {slew:g} ns, {load:g} pF")
        for edge in ("rise", "fall"):
            for part, name in ((0, f"cell_{edge}"), (1, f"{edge}_transition")):
                stated = entry(table_group(group, name, f"Error_SET {name}"), slew, load, f"Error_SET {name}")
                later = max(POLARITIES, key=lambda polarity: polarities[polarity][edge][part])
                if not within(stated, polarities[later][edge][part]):
                    misses.append(f"{name} at {slew:g} ns, {load:g} pF is {stated:.4f} ns, and a flag of D {later} "
                                  f"takes {polarities[later][edge][part]:.4f} ns")
    return misses


@pytest.fixture(scope="module")
def flags(tmp_path_factory):
    before = (LEDGER.runs, LEDGER.seconds)
    folder = tmp_path_factory.mktemp("flags")

    def one(corner):
        cell = flop(corner)
        plan = [(point, polarity) for point in ERROR_POINTS for polarity in POLARITIES]
        with ThreadPoolExecutor(len(plan)) as threads:
            futures = {key: threads.submit(error_run, corner, cell, key[1], *key[0],
                                           folder / corner.name / f"{key[1]}_{key[0][0]:g}_{key[0][1]:g}") for key in plan}
        found = {}
        for (point, polarity), future in futures.items():
            found.setdefault(point, {})[polarity] = future.result()
        return found

    found = each_corner(one)
    spent("flags", before)
    return found


@BY_NAME
def test_error_set_entries_are_the_later_flag_polarity(corner, flags):
    cell = flop_cell(liberty_path(corner))
    group = timing(cell, "Error_SET", "falling_edge")
    print(f"\nError_SET from the falling clock at {corner.name}, delay and transition in ns")
    print(f"  {'slew':>5}  {'load':>6}  {'edge':<4}  {'Liberty':>15}  {'D falling':>15}  {'D rising':>15}")
    for (slew, load), polarities in flags[corner.name].items():
        for edge in ("rise", "fall"):
            stated = [entry(table_group(group, name, name), slew, load, name) for name in (f"cell_{edge}", f"{edge}_transition")]
            shown = [f"{polarities[polarity][edge][0]:.4f} {polarities[polarity][edge][1]:.4f}" for polarity in POLARITIES]
            print(f"  {slew:>5g}  {load:>6g}  {edge:<4}  {stated[0]:.4f} {stated[1]:.4f}  {shown[0]:>15}  {shown[1]:>15}")
    misses = error_misses(cell, flags[corner.name])
    assert not misses, "; ".join(misses)


# ---- 3. planted bugs and made-up figures ---------------------------------------------------

def planted(bug, corner, folder):
    return flop_cell(plant(liberty_path(corner), CASES / bug, Path(folder) / f"planted_{corner.name}.lib"))


@BY_NAME
def test_a_doubled_least_low_phase_fails(corner, low_phases, tmp_path):
    stated = stated_low(planted("cross_check_low_phase_doubled.toml", corner, tmp_path))
    assert low_misses(stated, {direction: low_phases[corner.name][2][direction][0] for direction in DIRECTIONS})


def test_a_garbled_error_set_load_limit_fails(tmp_path):
    with pytest.raises(CheckError, match="not a number"):
        output_loads(planted("cross_check_error_load_garbled.toml", SLOW, tmp_path))


def test_a_garbled_least_low_phase_fails(tmp_path):
    with pytest.raises(CheckError, match="not a number"):
        stated_low(planted("cross_check_low_phase_garbled.toml", SLOW, tmp_path))


@BY_NAME
def test_a_doubled_error_set_fall_fails(corner, flags, tmp_path):
    misses = error_misses(planted("cross_check_error_clear_doubled.toml", corner, tmp_path), flags[corner.name])
    assert len([line for line in misses if line.startswith("cell_fall")]) == len(ERROR_POINTS), misses


@pytest.mark.parametrize("found", [{"rise": 0.40, "fall": 0.70}, {"rise": 0.70, "fall": 0.40}], ids=["fall_later", "rise_later"])
def test_the_low_phase_check_takes_the_later_direction(found):
    assert low_misses(0.70, found) == []
    assert low_misses(0.40, found)


@pytest.mark.parametrize("stated, count", [(0.70 * (1 + TOLERANCE) - 1e-4, 0), (0.70 * (1 + TOLERANCE) + 1e-4, 1),
                                           (0.70 * (1 - TOLERANCE) + 1e-4, 0), (0.70 * (1 - TOLERANCE) - 1e-4, 1),
                                           (0.02 + FLOOR - 1e-5, 0), (0.02 + FLOOR + 1e-5, 1)])
def test_a_least_low_phase_just_past_its_bound_fails(stated, count):
    later = 0.02 if stated < 0.1 else 0.70
    assert len(low_misses(stated, {"rise": later, "fall": later / 2})) == count


def test_a_least_low_phase_of_one_direction_is_refused():
    with pytest.raises(CheckError, match="rise and fall are needed"):
        low_misses(0.5, {"rise": 0.5})


def made_up_flags(rising, falling):
    """Made-up Error_SET figures at every point: the fall delay of each polarity, all else as the Liberty states."""
    cell = flop_cell(liberty_path(SLOW))
    group = timing(cell, "Error_SET", "falling_edge")
    found = {}
    for slew, load in ERROR_POINTS:
        stated = {edge: tuple(entry(table_group(group, name, name), slew, load, name)
                              for name in (f"cell_{edge}", f"{edge}_transition")) for edge in ("rise", "fall")}
        found[(slew, load)] = {polarity: {"rise": stated["rise"], "fall": (stated["fall"][0] * scale, stated["fall"][1])}
                               for polarity, scale in (("rising", rising), ("falling", falling))}
    return cell, found


@pytest.mark.parametrize("rising, falling", [(1.0, 1.2), (1.2, 1.0)], ids=["falling_later", "rising_later"])
def test_the_error_check_takes_the_later_flag_polarity(rising, falling):
    cell, found = made_up_flags(rising, falling)
    assert len(error_misses(cell, found)) == len(ERROR_POINTS)
    cell, found = made_up_flags(1.0, 1.0 / 1.2)
    assert error_misses(cell, found) == []


# a figure s times the entry lies just inside the bound where s(1 - TOLERANCE) = 1
@pytest.mark.parametrize("scale, count", [(1 / (1 - TOLERANCE) - 1e-3, 0), (1 / (1 - TOLERANCE) + 1e-3, len(ERROR_POINTS))])
def test_an_error_set_entry_just_past_its_bound_fails(scale, count):
    cell, found = made_up_flags(scale, 1.0)
    assert len(error_misses(cell, found)) == count


def test_an_error_set_figure_of_one_polarity_is_refused():
    cell, found = made_up_flags(1.0, 1.0)
    for polarities in found.values():
        polarities.pop("rising")
    with pytest.raises(CheckError, match="flag polarities falling"):
        error_misses(cell, found)


def test_a_garbled_error_set_table_fails(flags, tmp_path):
    cell = planted("cross_check_error_clear_garbled.toml", SLOW, tmp_path)
    with pytest.raises(CheckError, match="not a number"):
        error_misses(cell, flags[SLOW.name])
