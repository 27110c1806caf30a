# ----------------------------------------------------------------------------
# test_flop_views.py    the flop's Liberty group, specify lines and helpers
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from elmwatch.characterise import CharacteriseError, cells, corners, flop, liberty, measure, netlist, specify

SPEC  = cells.SEQUENTIAL[flop.CELL]
SLOW  = corners.by_name("slow_3p00V_125C")
SLEWS = cells.SLEWS_X1
LOADS = cells.LOADS_X1


# ---- a result of made-up figures --------------------------------------------------

def made_up(setup=0.1, hold=0.05, falling=0.2, high=2.9, low=0.6):
    grid = np.add.outer(np.linspace(0.6, 1.2, len(SLEWS)), np.linspace(0.0, 1.0, len(LOADS)))
    small = np.ones((len(flop.ERROR_SLEWS), len(flop.ERROR_LOADS)))
    q = {edge: {"delay": grid + shift, "slew": grid / 3, "energy": grid / 10} for edge, shift in (("rise", 0), ("fall", 0.1))}
    errors = {edge: {"delay": small * 1.2, "slew": small * 0.4} for edge in ("rise", "fall")}
    states = [measure.Leakage(state, 5e-12 + k * 1e-13, 0.0, {}) for k, state in enumerate(flop.leakage_states())]
    entry = lambda clock, capacitance, energy: {"stored": 0, "clock": clock, "capacitance": capacitance, "energy": energy}
    pins = {"D": {"rise": [entry(0, 0.02, -0.03), entry(1, 0.008, 0.09)], "fall": [entry(0, 0.019, 0.17), entry(1, 0.007, 0.25)]},
            "CLK": {"rise": [entry(None, 0.0034, 0.19)], "fall": [entry(None, 0.0034, 0.21)]}}
    table = lambda value: {"rise": np.full((2, 2), value), "fall": np.full((2, 2), value + 0.01)}
    clock = {"rise": [0.15 + 0.01 * k for k in range(len(SLEWS))], "fall": [0.2 + 0.02 * k for k in range(len(SLEWS))]}
    return {"leakage": states, "pins": pins, "pulse": {"high": high, "low": low}, "clock": clock,
            "tables": {"Q": q, "Error_SET": errors, "Error_SEU_bar": {"delay": small * 1.3, "slew": small * 0.3}},
            "constraints": {"setup": table(setup), "hold": table(hold), "falling": table(falling)}}


def group(result=None):
    cell = liberty.flop_group(SPEC, 191.1168, result or made_up(), SLEWS, LOADS, flop.CONSTRAINT_SLEWS,
                              flop.ERROR_SLEWS, flop.ERROR_LOADS)
    library = liberty.header("probe", SLOW, SLEWS, LOADS)
    library.groups += liberty.flop_templates(flop.CONSTRAINT_SLEWS, flop.ERROR_SLEWS, flop.ERROR_LOADS, SLEWS)
    library.groups.append(cell)
    return parse_liberty(str(library)).get_group("cell", flop.CELL)


def timing(cell, pin, kind):
    found = [item for item in cell.get_group("pin", pin).get_groups("timing") if liberty.text(item["timing_type"]) == kind]
    assert len(found) == 1, f"{pin} holds {len(found)} {kind} groups"
    return found[0]


# ---- Liberty group ------------------------------------------------------------------

def test_three_stored_states_with_their_clocks():
    cell = group()
    ffs = {item.args[0]: item for item in cell.get_groups("ff")}
    assert {name: (liberty.text(item["clocked_on"]), liberty.text(item["next_state"])) for name, item in ffs.items()} \
        == {"IQ": ("CLK", "D"), "IE": ("!CLK", "D ^ IQ")}
    (latch,) = cell.get_groups("latch")
    assert (latch.args[0], liberty.text(latch["enable"]), liberty.text(latch["data_in"])) == ("IT", "CLK", "1")


def test_every_output_is_a_function_of_state():
    cell = group()
    functions = {name: liberty.text(cell.get_group("pin", name)["function"]) for name in ("Q", "Error_SET", "Error_SEU_bar", "TD")}
    assert functions == {"Q": "!(IQ ^ TD)", "Error_SET": "IE", "Error_SEU_bar": "IT", "TD": "IT"}
    assert liberty.text(cell.get_group("pin", "TD")["direction"]) == "internal"


def test_each_constraint_sits_on_its_edge():
    cell = group(made_up(setup=0.11, hold=0.05, falling=0.21))
    for kind, value in (("setup_rising", 0.11), ("hold_rising", 0.05), ("hold_falling", 0.21)):
        found = timing(cell, "D", kind)
        for edge, shift in (("rise", 0.0), ("fall", 0.01)):
            _, _, values = liberty.read_table(found.get_group(f"{edge}_constraint"), kind)
            assert np.allclose(values, value + shift)


def test_pulse_widths_are_high_then_low():
    found = timing(group(made_up(high=2.9, low=0.6)), "CLK", "min_pulse_width")
    assert [specify.nearest(found.get_group(f"{edge}_constraint"), "w") for edge in ("rise", "fall")] == [2.9, 0.6]


def test_the_clock_arcs_and_their_edges():
    cell = group()
    assert liberty.text(timing(cell, "Q", "rising_edge")["related_pin"]) == "CLK"
    assert liberty.text(timing(cell, "Error_SET", "falling_edge")["related_pin"]) == "CLK"
    seu = timing(cell, "Error_SEU_bar", "rising_edge")
    assert seu.get_groups("cell_rise") and not seu.get_groups("cell_fall")


def test_capacitance_is_the_larger_state_in_either_order():
    result = made_up()
    result["pins"]["D"]["rise"].reverse()
    pin = group(result).get_group("pin", "D")
    assert float(pin["rise_capacitance"]) == pytest.approx(0.02)
    assert float(pin["capacitance"]) == pytest.approx((0.02 + 0.019) / 2)


@pytest.mark.parametrize("rise, fall", [(0.0034, 0.0031), (0.0031, 0.0034)])
def test_clock_capacitance_is_written_as_found(rise, fall):
    result = made_up()
    result["pins"]["CLK"] = {"rise": [{"stored": 0, "clock": None, "capacitance": rise, "energy": 0.19}],
                             "fall": [{"stored": 0, "clock": None, "capacitance": fall, "energy": 0.21}]}
    pin = group(result).get_group("pin", "CLK")
    found = {key: float(pin[key]) for key in ("rise_capacitance", "fall_capacitance", "capacitance")}
    assert found == pytest.approx({"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2})


def test_clock_energy_is_tabled_over_the_clock_slew():
    power = group().get_group("pin", "CLK").get_group("internal_power")
    for edge, first, step in (("rise", 0.15, 0.01), ("fall", 0.2, 0.02)):
        slews, values = (liberty.numbers(power.get_group(f"{edge}_power")[key], edge) for key in ("index_1", "values"))
        assert slews == pytest.approx(list(SLEWS))
        assert values == pytest.approx([first + step * k for k in range(len(SLEWS))])


def test_clock_energy_of_another_length_is_refused():
    result = made_up()
    result["clock"]["fall"] = result["clock"]["fall"][:-1]
    with pytest.raises(CharacteriseError, match="6 values over 7 slews"):
        group(result)


def test_data_energy_is_that_of_the_low_phase():
    power = group().get_group("pin", "D").get_group("internal_power")
    assert specify.nearest(power.get_group("rise_power"), "e") == pytest.approx(-0.03)
    assert specify.nearest(power.get_group("fall_power"), "e") == pytest.approx(0.17)


def test_cell_leakage_is_the_mean_of_the_states():
    cell = group()
    values = [float(item["value"]) for item in cell.get_groups("leakage_power")]
    assert len(values) == 16 and float(cell["cell_leakage_power"]) == pytest.approx(np.mean(values), rel=1e-5)


# ---- specify lines -------------------------------------------------------------------

def test_specify_states_paths_then_checks():
    lines = specify.block(group(made_up(setup=0.11, hold=0.05, falling=0.21, high=2.9, low=0.6)), specify.TYPICAL)
    body = "\n".join(lines)
    assert "(posedge CLK => (Q +: D))" in body and "(negedge CLK => (Error_SET +: D))" in body
    assert "(posedge CLK => (Error_SEU_bar +: 1'b1))" in body
    for line in ("$setup(D, posedge CLK, 0.1200);", "$hold(posedge CLK, D, 0.0600);", "$hold(negedge CLK, D, 0.2200);",
                 "$width(posedge CLK, 2.9000);", "$width(negedge CLK, 0.6000);"):
        assert line in body, body
    assert max(k for k, line in enumerate(lines) if "=>" in line) < min(k for k, line in enumerate(lines) if "$" in line)


@pytest.mark.parametrize("kind", ["hold", "falling", "setup"])
def test_a_negative_check_is_refused(kind):
    figures = {"setup": 0.1, "hold": 0.05, "falling": 0.2} | {kind: -0.3}
    with pytest.raises(CharacteriseError, match="no negative limit"):
        specify.block(group(made_up(**figures)), specify.TYPICAL)


def constraint_table(first, second, values):
    text = ('library (x) { cell (y) { pin (D) { timing () { rise_constraint (t) { index_1 ("%s"); index_2 ("%s"); '
            'values ("%s", "%s"); } } } } }' % (first, second, *values))
    return parse_liberty(text).get_group("cell").get_group("pin").get_group("timing").get_group("rise_constraint")


@pytest.mark.parametrize("first, second, values, expected", [
    ("0.05, 1.6", "0.05, 1.6", ("0.07, -0.1", "0.85, 0.83"), 0.07),
    ("1.6, 0.05", "0.05, 1.6", ("0.85, 0.83", "0.07, -0.1"), 0.07),
    ("0.05, 1.6", "1.6, 0.05", ("-0.1, 0.07", "0.83, 0.85"), 0.07),
])
def test_the_entry_nearest_the_specify_slew_is_taken_in_any_order(first, second, values, expected):
    assert specify.nearest(constraint_table(first, second, values), "t") == expected


@pytest.mark.parametrize("rise, fall", [(0.3, 0.1), (0.1, 0.3)])
def test_the_later_edge_sets_the_check_in_either_order(rise, fall):
    result = made_up()
    result["constraints"]["setup"] = {"rise": np.full((2, 2), rise), "fall": np.full((2, 2), fall)}
    assert "$setup(D, posedge CLK, 0.3000);" in "\n".join(specify.block(group(result), specify.TYPICAL))


# ---- helpers ---------------------------------------------------------------------------

@pytest.mark.parametrize("state, levels", [
    ({"D": 0, "CLK": 0, "Q": 1, "Error_SET": 0}, {"n": 1, "master": 1, "error_master": 0, "error_slave": 1}),
    ({"D": 1, "CLK": 1, "Q": 0, "Error_SET": 1}, {"n": 0, "master": 1, "error_master": 1, "error_slave": 0}),
    ({"D": 1, "CLK": 1, "Q": 1, "Error_SET": 0}, {"n": 1, "master": 0, "error_master": 0, "error_slave": 1}),
])
def test_latch_nodes_hold_each_state(state, levels):
    found = flop.inner_levels(state)
    assert {net: found[net] for net in levels} == levels and found["td_node"] == 1


@pytest.mark.parametrize("volts, passes", [(2.945, True), (2.935, False), (0.055, True), (0.065, False)])
def test_a_window_closes_within_two_percent_of_its_rail(volts, passes):
    wanted = 1 if volts > 1.5 else 0
    if passes:
        flop.settled_level(volts, wanted, 3.0, "case")
    else:
        with pytest.raises(CharacteriseError, match="not settled"):
            flop.settled_level(volts, wanted, 3.0, "case")


@pytest.mark.parametrize("changes", [[(1.0, 1), (1.05, 0)], [(1.0, 0)], [(0.01, 1)]])
def test_a_wave_that_overlaps_or_repeats_is_refused(changes):
    with pytest.raises(CharacteriseError):
        flop.wave(changes, 3.0, 0.1)


def test_a_wave_is_centred_on_its_changes():
    points = [float(value) for value in re.findall(r"([\d.]+)n ", flop.wave([(2.0, 1)], 3.0, 0.06))]
    assert points == pytest.approx([0.0, 1.95, 2.05])


# ---- constraint tables ------------------------------------------------------------------

def test_each_entry_is_bisected_to_its_boundary():
    truth = {(0.05, 0.05): 0.07, (0.05, 1.6): -0.11, (1.6, 0.05): 0.85, (1.6, 1.6): 0.83}
    values = flop.constraint_table(None, lambda data, clock, point: point >= truth[(data, clock)], (-1.0, 2.0), +1, "case")
    assert values == pytest.approx(np.array([[0.07, -0.11], [0.85, 0.83]]), abs=flop.RESOLUTION)


@pytest.mark.parametrize("boundary, expected", [(-0.5, -0.2), (-0.19, -0.19)])
def test_an_entry_that_passes_at_its_floor_is_the_floor(boundary, expected):
    values = flop.constraint_table(None, lambda data, clock, point: point >= boundary, (-1.0, 2.0), +1, "case",
                                   floor=lambda data_slew: -0.2)
    assert values == pytest.approx(np.full((2, 2), expected), abs=flop.RESOLUTION)


def test_a_table_with_no_boundary_fails():
    with pytest.raises(CharacteriseError, match="holds no boundary"):
        flop.constraint_table(None, lambda data, clock, point: False, (-1.0, 2.0), +1, "case")


def test_every_output_has_a_load_limit_from_its_own_tables():
    result = made_up()
    result["tables"]["Error_SET"]["rise"]["slew"] = np.tile([0.2, 0.4, 2.6], (3, 1))
    cell = group(result)
    limits = {name: float(cell.get_group("pin", name)["max_capacitance"]) for name in ("Q", "Error_SET", "Error_SEU_bar")}
    assert limits["Error_SET"] == pytest.approx(0.101)
    assert limits["Error_SEU_bar"] == pytest.approx(max(flop.ERROR_LOADS))


@pytest.mark.parametrize("slower", ["Error_SET", "Error_SEU_bar"])
def test_the_low_phase_loads_are_the_error_limits_that_liberty_states(slower):
    result = made_up()
    tables = result["tables"][slower]["rise"] if slower == "Error_SET" else result["tables"][slower]
    tables["slew"] = np.tile([0.2, 0.4, 2.6], (3, 1))
    cell = group(result)
    stated = {name: float(cell.get_group("pin", name)["max_capacitance"]) for name in ("Error_SET", "Error_SEU_bar")}
    assert flop.error_load_limits(result["tables"], "case") == pytest.approx(stated)
    assert stated[slower] == pytest.approx(0.101)


def test_an_error_table_with_an_empty_point_has_no_load_limit():
    result = made_up()
    result["tables"]["Error_SEU_bar"]["slew"] = np.full((3, 3), np.nan)
    with pytest.raises(CharacteriseError, match="Error_SEU_bar has no load limit"):
        flop.error_load_limits(result["tables"], "case")


@pytest.mark.parametrize("mismatch, match", [(0.21, -0.15), (-0.05, 0.12)])
def test_the_falling_edge_hold_is_the_later_direction_in_either_order(mismatch, match, monkeypatch):
    boundaries = {"mismatch": mismatch, "match": match}
    monkeypatch.setattr(flop, "falling_check",
                        lambda bench, edge, direction, data, clock, point: point >= boundaries[direction])
    values, found_mismatch, found_match = flop.falling_table(None, "rise")
    assert values == pytest.approx(np.full((2, 2), max(mismatch, match)), abs=flop.RESOLUTION)
    assert found_mismatch == pytest.approx(np.full((2, 2), mismatch), abs=flop.RESOLUTION)


# ---- decks read back through a recording runner -----------------------------------------

class Recorded(Exception):
    pass


class Recorder:
    """Keeps each deck a Bench runs and answers its measures from value, or stops at the first deck."""

    def __init__(self, value=None):
        self.value = value
        self.decks = []

    def run(self, text, folder, expected, *kind):
        self.decks.append(text)
        if self.value is None:
            raise Recorded(folder)
        return {name: self.value(name) for name in expected}


def bench(tmp_path, value=None):
    net = netlist.Netlist(flop.CELL, SPEC.ports, tmp_path / f"{flop.CELL}.spice", "")
    return flop.Bench(SLOW, net, tmp_path, Recorder(value))


def source(text, name):
    """(time, volts) points of the PWL source name in a deck, in ns and V."""
    found = re.search(rf"(?m)^{name} \S+ 0 pwl\((.*)\)$", text)
    assert found, f"the deck has no PWL source {name}"
    return [(float(time), float(volts)) for time, volts in re.findall(r"(\S+)n (\S+)", found[1])]


def ramps(points):
    """(begin, end, rising) of each straight ramp of a PWL."""
    return [(begin[0], end[0], end[1] > begin[1]) for begin, end in zip(points[1::2], points[2::2])]


def measure_line(text, name):
    found = re.search(rf"(?m)^meas tran {name} (.*)$", text)
    assert found, f"the deck has no measure {name}"
    return found[1]


def times(line, key):
    return float(re.search(rf"\b{key}=(\S+)n\b", line)[1])


# ---- sizing run of the clocked arcs --------------------------------------------------------

TRANSITIONS = 3
DEFAULT     = {"d": 1.0, "s": 0.1}

# One arc's delay plus three of its transitions leads, in ns. Neither the largest delay nor the
# largest transition alone, nor the two taken from different arcs, gives the same figure.
SIZING_CASES = {
    "q_arc_leads":     ({"dup0": 2.0, "sup0": 0.05, "ddown0": 0.3, "sdown0": 0.6}, 2.0 + TRANSITIONS * 0.05),
    "error_arc_leads": ({"dup0": 2.0, "sup0": 0.05, "dclear1": 0.2, "sclear1": 0.7}, 0.2 + TRANSITIONS * 0.7),
}


@pytest.mark.parametrize("case", SIZING_CASES)
def test_the_sizing_run_adds_three_transitions_to_the_slowest_arc(case, tmp_path):
    values, expected = SIZING_CASES[case]
    found = max(flop.sizing(bench(tmp_path, lambda name: values.get(name, DEFAULT[name[0]]) * 1e-9)).values())
    assert found == pytest.approx(expected, abs=1e-9), f"sizing gives {found:.4f} ns where {expected:g} ns leads"


def test_the_sizing_run_takes_the_largest_slew_and_load(tmp_path):
    sizing_bench = bench(tmp_path, lambda name: DEFAULT[name[0]] * 1e-9)
    flop.sizing(sizing_bench)
    (text,) = sizing_bench.runner.decks
    loads = dict(re.findall(r"(?m)^cload_(\d+_\w+) \S+ 0 (\S+)p$", text))
    largest = max(cells.LOADS_X1)
    assert {pin: float(loads[pin]) for pin in ("0_q", "1_error_set", "1_error_seu_bar")} == \
        {"0_q": largest, "1_error_set": largest, "1_error_seu_bar": largest}, loads
    for k in (0, 1):
        # PWL times carry six digits, some 1 ps at 50 ns, and the next slew is 1.3 ns shorter
        widths = [end - begin for begin, end, _ in ramps(source(text, f"vclk_{k}"))]
        assert widths and widths == pytest.approx([max(cells.SLEWS_X1) / 0.6] * len(widths), abs=0.005), \
            f"instance {k} has CLK ramps of {widths} ns"


# ---- edges that the clocked arcs are timed from --------------------------------------------

# Arc name, instance, output, the clock edge it starts from and its cycle, and the output edge
ARCS = [("first", 0, "q", "rise", 0, "fall"), ("up", 0, "q", "rise", 1, "rise"), ("down", 0, "q", "rise", 2, "fall"),
        ("setup", 1, "error_set", "fall", 1, "rise"), ("clear", 1, "error_set", "fall", 2, "fall"),
        ("seu", 1, "error_seu_bar", "rise", 0, "rise")]


@pytest.mark.parametrize("name, k, output, clock_edge, cycle, output_edge", ARCS, ids=[arc[0] for arc in ARCS])
def test_each_clocked_arc_is_timed_from_its_clock_edge(name, k, output, clock_edge, cycle, output_edge, tmp_path):
    slew, phase = 0.1, 4.0
    kind = "q" if k == 0 else "error"
    lines = flop.arc_measures(bench(tmp_path), k, kind, slew, phase)[0]
    rises, falls, clock, *_ = flop.sequence(kind, slew, phase, float(SLOW.params["thigh_ns"]))
    line = next((line for line in lines if line.startswith(f"d{name}{k} ")), "")
    found = re.fullmatch(rf"d{name}{k} trig v\(clk_{k}\) val=\S+ (rise|fall)=1 td=(\S+)n "
                         rf"targ v\({output}_{k}\) val=\S+ (rise|fall)=1 td=(\S+)n", line)
    assert found, f"no delay measure d{name}{k} from CLK to {output}"
    trig_edge, trig_from, target_edge, target_from = found[1], float(found[2]), found[3], float(found[4])
    crossing = min(time for time, level in clock if level == (trig_edge == "rise") and time > trig_from)
    edge = (rises if clock_edge == "rise" else falls)[cycle]
    assert (trig_edge, crossing) == (clock_edge, pytest.approx(edge)), \
        f"d{name}{k} starts at the CLK {trig_edge} at {crossing:g} ns, not the {clock_edge} at {edge:g} ns"
    assert target_edge == output_edge and target_from <= edge


# ---- pin charge windows ---------------------------------------------------------------------

def test_each_pin_charge_window_runs_forward_over_one_edge(tmp_path):
    flop_bench = bench(tmp_path)
    with pytest.raises(Recorded):
        flop.pins(flop_bench)
    (text,) = flop_bench.runner.decks
    integrals = re.findall(r"(?m)^meas tran ([cw])(\d)_(\d+) integ i\((\w+)\) from=(\S+)n to=(\S+)n$", text)
    assert len(integrals) == 4 * 6, f"{len(integrals)} charge integrals where two edges of six instances need 24"
    driven = {(n, k): current for kind, n, k, current, *_ in integrals if kind == "c"}
    for kind, n, k, current, start, until in integrals:
        start, until = float(start), float(until)
        assert start < until, f"{kind}{n}_{k} integrates i({current}) from {start:g} to {until:g} ns"
        inside = [(begin, end) for begin, end, _ in ramps(source(text, driven[(n, k)])) if start < begin and end < until]
        assert len(inside) == 1, \
            f"{kind}{n}_{k} from {start:g} to {until:g} ns holds {len(inside)} ramps of {driven[(n, k)]}, not one"


# ---- the setup and hold criterion --------------------------------------------------------------

# Q reaches its new value within 10 % more than its nominal delay
SLOWDOWN = 1.1


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_q_is_judged_at_one_tenth_past_the_nominal_clock_to_q(kind, edge, tmp_path):
    delay = 0.8
    flop_bench = bench(tmp_path)
    with pytest.raises(Recorded):
        flop.rising_check(flop_bench, kind, edge, 0.05, 0.05, delay, 0.1)
    (text,) = flop_bench.runner.decks
    second = [(begin + end) / 2 for begin, end, rising in ramps(source(text, "vclk_0")) if rising][-1]
    judged = times(measure_line(text, "at0"), "at")
    assert judged == pytest.approx(second + SLOWDOWN * delay, abs=1e-5), \
        f"Q is judged {judged - second:.4f} ns after the rising edge, not {SLOWDOWN} times {delay} ns"
    assert times(measure_line(text, "worst0"), "from") == pytest.approx(judged, abs=1e-5)
