# ----------------------------------------------------------------------------
# test_flop_rules.py    the flop characteriser's decks, keys and picks
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from elmwatch.characterise import CharacteriseError, cells, corners, flop, liberty, measure, netlist, spice

from conftest import CASES, ROOT

SPEC  = cells.SEQUENTIAL[flop.CELL]
SLOW  = corners.by_name("slow_3p00V_125C")
RATED = float(SLOW.params["thigh_ns"])

# Made-up load limits of the outputs in pF
LOW_LOADS = {"Q": 0.057, "Error_SET": 0.07, "Error_SEU_bar": 0.053}

# Made-up CLK rise and fall energy in pJ at each CLK slew of the Q tables
CLOCK = {"rise": [0.10 + 0.01 * k for k in range(7)], "fall": [0.20 + 0.02 * k for k in range(7)]}


# ---- decks read back through a recording runner ------------------------------------------

class Recorder:
    """Keeps every deck a Bench runs and answers each measure from answer(name, deck)."""

    def __init__(self, answer):
        self.answer = answer
        self.decks  = []

    def run(self, text, folder, expected, *kind):
        self.decks.append(text)
        return {name: self.answer(name, text) for name in expected}


def bench(tmp_path, answer=lambda name, text: 1e-9):
    net = netlist.Netlist(flop.CELL, SPEC.ports, tmp_path / f"{flop.CELL}.spice", "")
    return flop.Bench(SLOW, net, tmp_path, Recorder(answer))


def source(text, name):
    """(ns, V) points of the PWL source name in a deck."""
    found = re.search(rf"(?m)^{name} \S+ 0 pwl\((.*)\)$", text)
    assert found, f"the deck has no PWL source {name}"
    return [(float(moment), float(volts)) for moment, volts in re.findall(r"(\S+)n (\S+)", found[1])]


def centres(points):
    """(ns, rising) of the middle of each ramp of a PWL."""
    return [((begin[0] + end[0]) / 2, end[1] > begin[1]) for begin, end in zip(points[1::2], points[2::2])]


def high_phases(points):
    """(ns, tolerance) from the middle of each rising ramp of a clock to the middle of the falling one
    after it. PWL times carry six digits, 1 ps at 100 ns, which sets each tolerance."""
    edges = centres(points)
    return [(fall - rise, 1e-5 * fall + 1e-6) for (rise, up), (fall, down) in zip(edges, edges[1:]) if up and not down]


def loads(text):
    return {pin: float(value) for pin, value in re.findall(r"(?m)^cload_(\d+_\w+) \S+ 0 (\S+)p$", text)}


def beyond_rated(text):
    """The high phases of every clock of a deck that differ from the rated one, in ns."""
    clocks = re.findall(r"(?m)^(vclk_\d+) ", text)
    assert clocks, "the deck has no clock source"
    highs = [found for name in clocks for found in high_phases(source(text, name))]
    assert highs, "the deck's clocks have no high phase"
    return [round(high, 6) for high, tolerance in highs if abs(high - RATED) > tolerance]


# ---- the rated high phase and the loads on Q ---------------------------------------------

def every_deck(tmp_path):
    """{name: deck text} of the decks of each kind the flop's characterisation runs, one call each."""
    found = {}

    def keep(name, call):
        recording = bench(tmp_path / name)
        try:
            call(recording)
        except (CharacteriseError, KeyError, TypeError, ValueError):
            pass
        assert recording.runner.decks, f"{name} ran no deck"
        for k, text in enumerate(recording.runner.decks):
            found[name if k == 0 else f"{name}_{k}"] = text

    for kind in ("q", "first", "error"):
        for slew, load in ((0.02, 0.001), (1.6, 0.176)):
            keep(f"{kind}_{slew:g}_{load:g}", lambda b, kind=kind, slew=slew, load=load: flop.table_deck(b, kind, 0, 0, slew, load, 12.0))
    keep("sizing", flop.sizing)
    keep("nominal", lambda b: flop.nominal(b, "rise", 1.6))
    for kind in ("setup", "hold"):
        keep(f"rising_{kind}", lambda b, kind=kind: flop.rising_check(b, kind, "rise", 1.6, 1.6, 1.0, 0.3))
    for direction in ("match", "mismatch"):
        keep(f"falling_{direction}", lambda b, direction=direction: flop.falling_check(b, "rise", direction, 1.6, 1.6, 0.2))
    keep("pins", flop.pins)
    keep("clock", lambda b: flop.clock_deck(b, 6, 1.6, made_up_leakage()))
    for direction in ("rise", "fall"):
        keep(f"pulse_low_{direction}", lambda b, direction=direction: flop.low_check(b, 1.0, direction, LOW_LOADS, 6.0))
    keep("pulse_high", lambda b: flop.high_outcomes(b, RATED, 0.057, 6.0))
    return found


def test_every_deck_runs_the_rated_high_phase(tmp_path):
    for name, text in every_deck(tmp_path).items():
        assert not beyond_rated(text), f"the {name} deck runs high phases of {beyond_rated(text)} ns, not the rated {RATED:g} ns"


@pytest.mark.parametrize("extra, passes", [(0.0, True), (0.001, False)])
def test_a_high_phase_just_past_the_rated_one_is_seen(extra, passes):
    clock = flop.wave(flop.clock_edges([2.0, 9.0], [RATED, RATED + extra]), SLOW.vdd, 0.05)
    text = f"vclk_0 clk_0 0 {clock}\n"
    assert (not beyond_rated(text)) == passes


def test_table_decks_load_q_with_their_point(tmp_path):
    decks = every_deck(tmp_path)
    for kind in ("q", "first"):
        assert loads(decks[f"{kind}_1.6_0.176"])["0_q"] == pytest.approx(0.176)
        assert loads(decks[f"{kind}_0.02_0.001"])["0_q"] == pytest.approx(0.001)
    assert loads(decks["error_1.6_0.176"])["0_error_set"] == pytest.approx(0.176)


def test_constraint_decks_load_q_with_the_stated_load(tmp_path):
    decks = every_deck(tmp_path)
    for name in ("nominal", "rising_setup", "rising_hold", "falling_match", "falling_mismatch"):
        assert loads(decks[name])["0_q"] == pytest.approx(flop.CONSTRAINT_LOAD), f"the {name} deck loads Q otherwise"
    assert flop.CONSTRAINT_LOAD == 0.02


def test_the_least_high_phase_decks_load_q_with_the_given_load(tmp_path):
    decks = every_deck(tmp_path)
    assert {name: loads(decks[name])["0_q"] for name in ("pulse_high", "pulse_high_1")} == \
        {"pulse_high": pytest.approx(0.057), "pulse_high_1": pytest.approx(0.057)}


# Delays and transitions of the sizing deck's arcs in ns, by instance: 0 times Q, 1 the error outputs
SIZED = {"dfirst0": 1.0, "sfirst0": 0.5, "dup0": 2.0, "sup0": 0.1, "ddown0": 1.5, "sdown0": 0.3,
         "dsetup1": 3.0, "ssetup1": 0.2, "dclear1": 1.0, "sclear1": 1.5, "dseu1": 2.5, "sseu1": 0.1}


def test_each_kind_of_deck_is_sized_by_its_own_arcs(tmp_path):
    needs = flop.sizing(bench(tmp_path, lambda name, text: SIZED[name] * 1e-9))
    assert needs == {"q": pytest.approx(1.0 + flop.PHASE_SLEWS * 0.5), "error": pytest.approx(1.0 + flop.PHASE_SLEWS * 1.5)}


def test_q_decks_take_the_q_size_and_error_decks_theirs(tmp_path):
    recording = bench(tmp_path, capture_answer)
    leakage = {cells.when(state): measure.Leakage(state, 1e-10, 0.0, {}) for state in flop.leakage_states()}
    flop.tables(recording, {"q": 2.0, "error": 30.0}, leakage, CLOCK)
    stops = {}
    for text in recording.runner.decks:
        kind = re.search(r"clocked arcs of (\w+) at 1.6 ns into 0.176 pF", text)
        if kind:
            stops[kind[1]] = float(re.search(r"(?m)^tran \S+ (\S+)n ", text)[1])
    assert stops["q"] < 60 < stops["error"], stops


def test_decks_that_integrate_a_charge_take_the_shorter_step(tmp_path):
    steps = {name: float(re.search(r"(?m)^tran \S+ \S+ 0 (\S+)p$", text)[1]) for name, text in every_deck(tmp_path).items()}
    charged = {name for name in steps if name.startswith(("q_", "pins", "clock"))}
    assert charged and all(steps[name] == flop.CHARGE_STEP_PS for name in charged), steps
    assert all(step == flop.STEP_PS for name, step in steps.items() if name not in charged), steps


@pytest.mark.parametrize("slower", ["rise", "fall"])
@pytest.mark.parametrize("load", [0.011, 0.0165])
def test_the_pulse_decks_wait_for_the_slower_q_edge_as_its_tables_say(load, slower):
    """Delays and transitions straight in the load: 100 and 25 ns/pF for the slower edge, 90 and 20 for the other."""
    loads = np.array(cells.LOADS_X1)
    faster = "fall" if slower == "rise" else "rise"
    found = {"Q": {slower: {"delay": np.tile(100 * loads, (7, 1)), "slew": np.tile(25 * loads, (7, 1))},
                   faster: {"delay": np.tile(90 * loads, (7, 1)), "slew": np.tile(20 * loads, (7, 1))}}}
    assert flop.q_settle(found, load) == pytest.approx((100 + flop.PHASE_SLEWS * 25) * load)


# ---- the D transition that each check is about ---------------------------------------------

@pytest.mark.parametrize("kind, direction, value", [("setup", "rise", 1), ("setup", "fall", 0),
                                                    ("hold", "rise", 0), ("hold", "fall", 1)])
def test_each_rising_edge_check_captures_the_value_of_its_direction(kind, direction, value):
    assert flop.captured(kind, direction) == value


@pytest.mark.parametrize("kind, direction", [("removal", "rise"), ("hold", "up")])
def test_an_unknown_check_or_direction_is_refused(kind, direction):
    with pytest.raises(CharacteriseError, match="no rising-edge check"):
        flop.captured(kind, direction)


def d_transition(text, edge, after):
    """The direction of D's ramp nearest edge on the side after or before it, from a recorded deck."""
    ramps = [(moment, rising) for moment, rising in centres(source(text, "vd_0"))
             if (moment > edge if after else moment < edge)]
    assert ramps, f"D does not move {'after' if after else 'before'} the edge at {edge:g} ns"
    moment, rising = min(ramps, key=lambda item: abs(item[0] - edge))
    return "rise" if rising else "fall"


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_rising_edge_check_moves_d_in_its_direction(kind, direction, tmp_path):
    recording = bench(tmp_path)
    flop.rising_check(recording, kind, direction, 0.05, 0.05, 1.0, 0.2)
    (text,) = recording.runner.decks
    edge = [moment for moment, rising in centres(source(text, "vclk_0")) if rising][-1]
    assert d_transition(text, edge, after=kind == "hold") == direction, \
        f"the {kind} deck of a D {direction} moves D the other way {'after' if kind == 'hold' else 'before'} the edge"


@pytest.mark.parametrize("way", ["match", "mismatch"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_a_falling_edge_hold_moves_d_in_its_direction_after_the_edge(direction, way, tmp_path):
    recording = bench(tmp_path)
    flop.falling_check(recording, direction, way, 0.05, 0.05, 0.2)
    (text,) = recording.runner.decks
    edge = [moment for moment, rising in centres(source(text, "vclk_0")) if not rising][-1]
    assert d_transition(text, edge, after=True) == direction


def stub_corner(monkeypatch, rising=None, tables=None, load=0.06, low=None):
    """characterise() with every deck replaced by made-up figures; rising(kind, direction) gives the constraints."""
    grid = np.full((2, 2), 0.0)
    low = low or {"rise": 1.0, "fall": 1.0}
    made = {"Q": {edge: {kind: np.ones((7, 7)) for kind in ("delay", "slew", "energy")} for edge in ("rise", "fall")},
            "Q_first": {edge: {kind: np.ones((7, 7)) for kind in ("delay", "slew")} for edge in ("rise", "fall")},
            "Q_normal": {edge: {kind: np.ones((7, 7)) for kind in ("delay", "slew", "energy")} for edge in ("rise", "fall")},
            "Error_SET": {}, "Error_SET_by_flag": {}, "Error_SEU_bar": {}, "failures": []}
    monkeypatch.setattr(flop, "leakage", lambda bench: [])
    monkeypatch.setattr(flop, "sizing", lambda bench: {"q": 10.0, "error": 10.0})
    monkeypatch.setattr(flop, "tables", tables or (lambda bench, need, leakage, clock: made))
    monkeypatch.setattr(flop, "clock_energy", lambda bench, leakage: CLOCK)
    monkeypatch.setattr(flop, "q_load_limit", lambda found, where: load)
    monkeypatch.setattr(flop, "pins", lambda bench: {})
    monkeypatch.setattr(flop, "nominal", lambda bench, edge, slew: {"rise": 1.0, "fall": 2.0}[edge])
    monkeypatch.setattr(flop, "falling_table", lambda bench, direction: (grid + 0.3, grid + 0.3, grid * np.nan))
    monkeypatch.setattr(flop, "high_check", lambda bench, width, load, low: width >= 2.0)
    monkeypatch.setattr(flop, "low_check", lambda bench, width, direction, loads, settle: width >= low[direction])
    monkeypatch.setattr(flop, "error_load_limits", lambda found, where: {"Error_SET": 0.07, "Error_SEU_bar": 0.05})
    monkeypatch.setattr(flop, "constraint_table", lambda bench, check, outer, sense, where:
                        np.full((2, 2), rising[tuple(where.split(" of D "))] if rising else 0.1))


def test_each_constraint_is_filed_under_the_direction_of_its_d_transition(monkeypatch, tmp_path):
    figures = {("setup", "rise"): 0.11, ("setup", "fall"): 0.12, ("hold", "rise"): 0.21, ("hold", "fall"): 0.22}
    stub_corner(monkeypatch, figures)
    found = flop.characterise(SLOW, None, tmp_path, flop.Runner(1))["constraints"]
    for (kind, direction), value in figures.items():
        assert found[kind][direction] == pytest.approx(np.full((2, 2), value)), f"{kind} of D {direction} is filed elsewhere"
    record = json.loads((tmp_path / "figures.json").read_text())
    assert record["hold_rising"]["rise"] == [[0.21, 0.21], [0.21, 0.21]]


def test_the_least_high_phase_is_bisected_at_the_load_limit(monkeypatch, tmp_path):
    seen = []
    stub_corner(monkeypatch)
    monkeypatch.setattr(flop, "high_check", lambda bench, width, load, low: seen.append(load) or width >= 2.0)
    found = flop.characterise(SLOW, None, tmp_path, flop.Runner(1))
    assert set(seen) == {0.06} and found["pulse"]["high"] == pytest.approx(2.0, abs=flop.RESOLUTION)
    assert json.loads((tmp_path / "figures.json").read_text())["min_pulse_width"]["high_load"] == 0.06


@pytest.mark.parametrize("low", [{"rise": 0.4, "fall": 0.7}, {"rise": 0.7, "fall": 0.4}], ids=["fall_later", "rise_later"])
def test_the_least_low_phase_is_the_later_direction_of_d(low, monkeypatch, tmp_path):
    stub_corner(monkeypatch, low=low)
    found = flop.characterise(SLOW, None, tmp_path, flop.Runner(1))
    assert found["pulse"]["low"] == pytest.approx(0.7, abs=flop.RESOLUTION)
    record = json.loads((tmp_path / "figures.json").read_text())["min_pulse_width"]
    assert record["low_by_direction"] == {direction: pytest.approx(value, abs=flop.RESOLUTION) for direction, value in low.items()}


@pytest.mark.parametrize("given, says", [({"rise": 0.4}, "both rise and fall"), ({}, "of D nothing"),
                                         ({"rise": 0.4, "fall": float("nan")}, "not a number"),
                                         ({"rise": 0.4, "fall": None}, "not a number")])
def test_a_least_low_phase_missing_or_garbled_is_refused(given, says):
    with pytest.raises(CharacteriseError, match=says):
        flop.least_low(given)


@pytest.mark.parametrize("direction, moved", [("rise", (0, 1)), ("fall", (1, 0))])
def test_the_low_phase_decks_move_d_in_their_direction_from_the_value_held(direction, moved, tmp_path):
    recording = bench(tmp_path)
    try:
        flop.low_check(recording, 0.6, direction)
    except (CharacteriseError, KeyError, TypeError, ValueError):
        pass
    (text,) = recording.runner.decks
    for k in (0, 1):
        ramps = centres(source(text, f"vd_{k}"))
        assert [int(rising) for _, rising in ramps] == [moved[1]], f"instance {k}: D moves {ramps}"
        assert source(text, f"vd_{k}")[0][1] == pytest.approx(SLOW.vdd * moved[0])
        held = float(re.search(rf"v\(x{k}\.n\)=(\S+)", text)[1])
        assert held == pytest.approx(SLOW.vdd * moved[0]), f"instance {k} powers up holding {held} V"


def test_the_low_phase_decks_load_every_output_and_read_q_once_settled(tmp_path):
    decks = every_deck(tmp_path)
    for direction in ("rise", "fall"):
        text = decks[f"pulse_low_{direction}"]
        for k in (0, 1):
            assert {pin: value for pin, value in loads(text).items() if pin.startswith(f"{k}_")} == \
                {f"{k}_q": pytest.approx(0.057), f"{k}_error_set": pytest.approx(0.07), f"{k}_error_seu_bar": pytest.approx(0.053)}
        second = [moment for moment, rising in centres(source(text, "vclk_0")) if rising][-1]
        read = {name: float(at) for name, at in re.findall(r"(?m)^meas tran (q0|error_set0) find \S+ at=(\S+)n$", text)}
        assert read["q0"] == pytest.approx(second + 6.0, abs=1e-4)
        assert read["error_set0"] == pytest.approx(second + RATED - 0.1, abs=1e-4)


def test_the_least_low_phase_is_bisected_at_the_load_limits(monkeypatch, tmp_path):
    seen = []
    stub_corner(monkeypatch)
    monkeypatch.setattr(flop, "low_check", lambda bench, width, direction, loads, settle: seen.append(loads) or width >= 1.0)
    flop.characterise(SLOW, None, tmp_path, flop.Runner(1))
    assert seen and all(loads == {"Q": 0.06, "Error_SET": 0.07, "Error_SEU_bar": 0.05} for loads in seen)
    assert json.loads((tmp_path / "figures.json").read_text())["min_pulse_width"]["low_loads"] == seen[0]


def test_a_low_phase_check_of_an_unknown_direction_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no low-phase check"):
        flop.low_check(bench(tmp_path), 0.6, "up")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["second_larger", "first_larger"])
def test_the_larger_of_two_tables_is_taken_at_each_point(order):
    tables = [np.array([[1.0, 3.0], [2.0, 2.0]]), np.array([[2.0, 1.0], [2.5, 1.5]])]
    found = flop.larger([tables[k] for k in order])
    assert found == pytest.approx(np.array([[2.0, 3.0], [2.5, 2.0]]))


@pytest.mark.parametrize("tables, says", [([np.ones((3, 3))], "1 tables"),
                                          ([np.ones((3, 3)), np.ones((3, 2))], "shapes"),
                                          ([np.ones((2, 2)), np.array([[1.0, np.nan], [1.0, 1.0]])], "not a number")])
def test_tables_that_cannot_give_a_larger_are_refused(tables, says):
    with pytest.raises(CharacteriseError, match=says):
        flop.larger(tables)


STA_LIBRARY = CASES / "hold_directions.lib"
STA_PAIR = """\
module pair (clk, d, q);
  input clk, d;
  output q;
  wire link;
  probe_ff launch  (.D(d), .CK(clk), .Q(link));
  probe_ff capture (.D(link), .CK(clk), .Q(q));
endmodule
"""
STA_SCRIPT = """\
read_liberty {library}
read_verilog pair.v
link_design pair
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0 -clock clk [get_ports d]
foreach edge {{rise fall}} {{
  puts "HOLD $edge"
  report_checks -path_delay min -${{edge}}_to [get_pins capture/D] -digits 4
  puts "SETUP $edge"
  report_checks -path_delay max -${{edge}}_to [get_pins capture/D] -digits 4
}}
"""


def opensta_checks(library, folder):
    """{(check, D edge): library time} that OpenSTA reports for the capturing flop of a pair."""
    binary = shutil.which("sta")
    assert binary, "sta is not on the PATH"
    (folder / "pair.v").write_text(STA_PAIR)
    (folder / "checks.tcl").write_text(STA_SCRIPT.format(library=library))
    done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", "checks.tcl"], cwd=folder, capture_output=True,
                          text=True, timeout=120, stdin=subprocess.DEVNULL)
    said = done.stdout + done.stderr
    assert done.returncode == 0 and "Error" not in said, said[-400:]
    found = {}
    for check, edge, report in re.findall(r"^(HOLD|SETUP) (rise|fall)\n(.*?)(?=^HOLD |^SETUP |\Z)", said, re.M | re.S):
        time = re.search(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library {check.lower()} time\s*$", report, re.M)
        arrival = re.search(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+([\^v])\s+capture/D\b", report, re.M)
        assert time and arrival, f"OpenSTA printed no {check.lower()} check of a D {edge}: {report[-300:]}"
        assert arrival[1] == {"rise": "^", "fall": "v"}[edge]
        found[(check.lower(), edge)] = abs(float(time[1]))
    assert len(found) == 4, f"OpenSTA reported {sorted(found)}"
    return found


def test_opensta_applies_each_constraint_to_the_d_transition_it_names(tmp_path):
    found = opensta_checks(STA_LIBRARY, tmp_path)
    assert found == {("hold", "rise"): 0.5, ("hold", "fall"): 0.1, ("setup", "rise"): 0.3, ("setup", "fall"): 0.2}


# ---- first capture against a normal one ---------------------------------------------------

@pytest.mark.parametrize("share, taken", [(flop.AGREE - 0.001, "normal"), (flop.AGREE + 0.001, "first")])
def test_a_first_capture_just_past_agreement_sets_the_entry(share, taken):
    normal = np.array([[1.0, 2.0]])
    first = normal * (1 + share)
    assert flop.worse(first, normal) == pytest.approx(first if taken == "first" else normal)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["first_slower", "normal_slower"])
def test_the_slower_capture_is_kept_in_either_order(order):
    values = [np.array([[1.5]]), np.array([[1.0]])]
    first, normal = values[order[0]], values[order[1]]
    assert flop.worse(first, normal)[0, 0] == pytest.approx(1.5)


@pytest.mark.parametrize("first, normal, says", [
    (np.ones((2, 2)), np.ones((2, 3)), "of shape"),
    (np.array([[1.0, np.nan]]), np.ones((1, 2)), "not a number"),
])
def test_tables_that_do_not_match_are_refused(first, normal, says):
    with pytest.raises(CharacteriseError, match=says):
        flop.worse(first, normal)


# Made-up delays and transitions of each capture in ns, first slower than normal by 40 % in delay
# and faster by 40 % in transition, with every edge unlike the others
CAPTURES = {"q":     {"first": (1.40, 0.30, 0.0), "up": (1.00, 0.50, 1.0), "down": (1.20, 0.60, 0.0)},
            "first": {"first": (1.70, 0.35, 1.0)}}


def capture_answer(name, text):
    """A measure of the table decks at every point, each capture right and settled."""
    kind = "first" if "clocked arcs of first" in text else "error" if "clocked arcs of error" in text else "q"
    vdd = SLOW.vdd
    found = re.fullmatch(r"([a-z]+?)(first|up|down|setup|clear|seu)0", name)
    if name in ("flag0",):
        return 0.0
    if name in ("seu0",):
        return vdd
    assert found, f"no made-up value for {name}"
    part, capture = found[1], found[2]
    if kind == "error":
        return {"d": 1e-9, "s": 0.3e-9, "l": vdd * {"setup": 1, "clear": 0, "seu": 1}[capture]}[part]
    delay, slew, ends = CAPTURES[kind][capture]
    return {"d": delay * 1e-9, "s": slew * 1e-9, "l": vdd * ends, "h": vdd * ends, "e": -1e-13, "v": vdd * ends}[part]


def made_up_tables(tmp_path, answer=capture_answer, tables=flop.tables, clock=CLOCK):
    leakage = {cells.when(state): measure.Leakage(state, 1e-10, 0.0, {}) for state in flop.leakage_states()}
    return tables(bench(tmp_path, answer), {"q": 12.0, "error": 12.0}, leakage, clock)


@pytest.mark.parametrize("later", ["error", "error_rising"])
def test_error_set_entries_are_the_later_flag_polarity(later, tmp_path):
    def answer(name, text):
        kind = re.search(r"clocked arcs of (\w+) at", text)[1]
        if kind == later and name in ("dclear0", "sclear0"):
            return 2 * capture_answer(name, text)
        return capture_answer(name, text)

    found = made_up_tables(tmp_path, answer)
    assert found["Error_SET"]["fall"]["delay"] == pytest.approx(np.full((3, 3), 2.0))
    assert found["Error_SET"]["fall"]["slew"] == pytest.approx(np.full((3, 3), 0.6))
    assert found["Error_SET"]["rise"]["delay"] == pytest.approx(np.full((3, 3), 1.0))
    earlier = "error_rising" if later == "error" else "error"
    assert found["Error_SET_by_flag"][earlier]["fall"]["delay"] == pytest.approx(np.full((3, 3), 1.0))


def made_up_leakage(watts=1e-10):
    return {cells.when(state): measure.Leakage(state, watts, 0.0, {}) for state in flop.leakage_states()}


def test_q_energy_is_what_a_capture_adds_to_the_clock_rise_at_its_slew(tmp_path):
    flat = {"rise": [0.0] * 7, "fall": [0.0] * 7}
    found, base = made_up_tables(tmp_path / "clock"), made_up_tables(tmp_path / "flat", clock=flat)
    for edge in ("rise", "fall"):
        shift = base["Q_normal"][edge]["energy"] - found["Q_normal"][edge]["energy"]
        both = np.array(CLOCK["rise"]) + np.array(CLOCK["fall"])
        assert shift == pytest.approx(np.tile(both[:, None], (1, 7))), f"Q {edge} takes another CLK energy"
        assert found["Q"][edge]["energy"] == pytest.approx(found["Q_normal"][edge]["energy"])


@pytest.mark.parametrize("short", ["rise", "fall"])
def test_a_clock_energy_of_another_length_is_refused(short, tmp_path):
    clock = {edge: [0.1] * (6 if edge == short else 7) for edge in ("rise", "fall")}
    with pytest.raises(CharacteriseError, match="CLK energies of . and . slews for the 7"):
        made_up_tables(tmp_path, clock=clock)


def clock_answer(moved=False, stored_energy=(2e-13, 4e-13)):
    """Measures of a clock deck: instance k draws stored_energy[k] over each window, Q holds unless moved."""
    def answer(name, text):
        kind, k = re.fullmatch(r"([a-z]+)(\d)", name).groups()
        if kind in ("rise", "fall"):
            return -stored_energy[int(k)] / SLOW.vdd
        if kind == "q":
            return SLOW.vdd * ((1 - int(k)) if moved else int(k))
        return 0.0
    return answer


def test_the_clock_energy_is_the_mean_of_both_stored_values_less_leakage(tmp_path):
    recording = bench(tmp_path, clock_answer())
    found = flop.clock_deck(recording, 2, 0.1, made_up_leakage(1e-6))
    (text,) = recording.runner.decks
    spans = {edge: [float(end) - float(begin) for begin, end in
                    re.findall(rf"(?m)^meas tran {edge}\d integ i\(vvdd_\d\) from=(\S+)n to=(\S+)n$", text)]
             for edge in ("rise", "fall")}
    assert spans["rise"] == pytest.approx([RATED, RATED]), "the rise window is not that of a capture"
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx([0.2 - 1e-6 * spans[edge][0] * 1e3, 0.4 - 1e-6 * spans[edge][1] * 1e3])


def test_a_clock_deck_in_which_q_moves_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="CLK pulses move Q"):
        flop.clock_deck(bench(tmp_path, clock_answer(moved=True)), 0, 0.02, made_up_leakage())


def test_the_clock_energy_takes_each_slew_of_the_tables(tmp_path):
    found = flop.clock_energy(bench(tmp_path, clock_answer(stored_energy=(1e-13, 3e-13))), made_up_leakage(0.0))
    assert found == {"rise": pytest.approx([0.2] * 7), "fall": pytest.approx([0.2] * 7)}


def test_each_q_entry_is_the_worse_capture_of_its_edge(tmp_path):
    found = made_up_tables(tmp_path)
    assert found["failures"] == []
    q = found["Q"]
    assert q["rise"]["delay"] == pytest.approx(np.full((7, 7), 1.70))
    assert q["fall"]["delay"] == pytest.approx(np.full((7, 7), 1.40))
    assert q["rise"]["slew"] == pytest.approx(np.full((7, 7), 0.50))
    assert q["fall"]["slew"] == pytest.approx(np.full((7, 7), 0.60))
    assert found["Q_first"]["rise"]["delay"] == pytest.approx(np.full((7, 7), 1.70))
    assert found["Q_normal"]["fall"]["delay"] == pytest.approx(np.full((7, 7), 1.20))


@pytest.mark.parametrize("name, value", [("dup0", None), ("dfirst0", "garbled")])
def test_a_missing_or_garbled_measure_fails_its_point(name, value, tmp_path):
    def answer(measure_name, text):
        if measure_name == name and "clocked arcs of q at 0.02 ns into 0.001 pF" in text:
            log = f"{name} = {value}\n" if value else ""
            return spice.parse(log, [name])[name]
        return capture_answer(measure_name, text)

    found = made_up_tables(tmp_path, answer)
    assert any("q_0_0" in line or name in line for line in found["failures"]), found["failures"]
    assert np.isnan(found["Q_normal"]["rise"]["delay"][0, 0])
    with pytest.raises(CharacteriseError, match="not whole"):
        flop.q_load_limit(found, "case")


@pytest.mark.parametrize("volts, fails", [(0.11, True), (0.09, False)])
def test_a_q_that_leaves_its_value_just_past_the_rail_band_fails(volts, fails):
    values = {"lup0": SLOW.vdd, "hup0": SLOW.vdd * (1 - volts)}
    found = flop.capture_failures(values, (("up", 1),), SLOW.vdd, "case")
    assert bool(found) == fails, found


@pytest.mark.parametrize("name, volts, fails", [("flag0", 0.11, True), ("flag0", 0.09, False),
                                                ("seu0", 0.89, True), ("seu0", 0.91, False)])
def test_a_flag_after_legal_captures_just_past_the_rail_band_fails(name, volts, fails):
    values = {"lup0": SLOW.vdd, "hup0": SLOW.vdd, name: SLOW.vdd * volts}
    assert bool(flop.capture_failures(values, (("up", 1),), SLOW.vdd, "case")) == fails


def test_a_failed_capture_fails_the_corner_after_its_record(monkeypatch, tmp_path):
    tables = flop.tables

    def failing(bench, need, leakage, clock):
        found = made_up_tables(tmp_path / "points", tables=tables)
        found["failures"] = ["q_3_4: Q leaves 1 after the up capture"]
        return found

    stub_corner(monkeypatch, tables=failing)
    with pytest.raises(CharacteriseError, match="1 failures, of which the first is: q_3_4"):
        flop.characterise(SLOW, None, tmp_path, flop.Runner(1))
    record = json.loads((tmp_path / "figures.json").read_text())
    assert record["failures"] == ["q_3_4: Q leaves 1 after the up capture"]
    assert record["q"]["first_over_normal"]["rise"]["delay"]["ratio"] == pytest.approx(1.70 / 1.00)


# ---- leakage of the stored states ---------------------------------------------------------

def leakage_answer(lost=None):
    """Measures of the leakage deck, each state held but lost, and currents of 1, 2 and 3 nA."""
    states = flop.leakage_states()

    def answer(name, text):
        kind, k = name[0], int(name[1:])
        state = states[k]
        shown = {"q": state["Q"], "e": state["Error_SET"], "t": 1}
        if k == lost:
            shown["e"] = 1 - shown["e"]
        return {"s": -1e-9, "a": -2e-9, "b": -3e-9}[kind] if kind in "sab" else SLOW.vdd * shown[kind]
    return answer


def test_each_state_starts_at_its_latch_levels_and_is_read_later(tmp_path):
    recording = bench(tmp_path, leakage_answer())
    found = flop.leakage(recording)
    (text,) = recording.runner.decks
    assert len(re.findall(r"(?m)^\.ic ", text)) == 16 and "\nop\n" not in text
    assert all(float(moment) == flop.LEAKAGE_AT for moment in re.findall(r" at=(\S+)n", text))
    watts = {cells.when(item.state): item.watts for item in found}
    assert watts["D&CLK&Q&Error_SET"] == pytest.approx(SLOW.vdd * 6e-9)
    assert watts["!D&!CLK&!Q&!Error_SET"] == pytest.approx(SLOW.vdd * 1e-9)


def test_a_lost_leakage_state_fails(tmp_path):
    with pytest.raises(CharacteriseError, match=r"the state !D&CLK&Q&!Error_SET was lost"):
        flop.leakage(bench(tmp_path, leakage_answer(lost=6)))


# ---- the load limit of Q --------------------------------------------------------------------

def q_found(reach):
    """Transition tables of Q, straight in the load, that reach 1.6 ns at the load reach, in pF."""
    row = 1.6 + (np.array(cells.LOADS_X1) - reach) * 20
    return {"Q": {edge: {"slew": np.tile(row, (7, 1))} for edge in ("rise", "fall")}}


@pytest.mark.parametrize("reach, fails", [(0.0575, False), (0.0565, True)])
def test_a_load_limit_just_under_the_least_fails(reach, fails, monkeypatch, tmp_path):
    assert flop.q_load_limit(q_found(reach), "case") == pytest.approx(np.floor(reach * 1e3) / 1e3)
    stub_corner(monkeypatch, load=flop.q_load_limit(q_found(reach), "case"))
    if fails:
        with pytest.raises(CharacteriseError, match="below 0.057 pF"):
            flop.characterise(SLOW, None, tmp_path, flop.Runner(1))
    else:
        flop.characterise(SLOW, None, tmp_path, flop.Runner(1))


def test_the_load_limit_is_the_one_liberty_states():
    found = q_found(0.0731)
    assert flop.q_load_limit(found, "case") == liberty.load_limit(cells.LOADS_X1, [found["Q"]["rise"]["slew"]], 1.6)


# ---- power-up states -------------------------------------------------------------------------

def test_power_up_holding_0_is_the_start_entry():
    assert flop.power_up(0) == flop.START


def test_power_up_holding_1_inverts_only_the_main_flop():
    held = flop.power_up(1)
    changed = {net for net in flop.START if held[net] != flop.START[net]}
    assert changed and all(net in ("n", "n_bar", "master", "master_bar") for net in changed), changed
    assert held["td_node"] == flop.START["td_node"] == "0"


@pytest.mark.parametrize("start, says", [
    ({"n": "vdd" if flop.START["n"] == "0" else "0", "error_master": "0", "td_node": "0"}, "other polarity"),
    ({"no_such_net": "0", "td_node": "0"}, "must hold the net"),
    ({"n": "1.5", "td_node": "0"}, "must give 0 or vdd"),
])
def test_a_start_that_does_not_fit_the_latch_levels_is_refused(start, says, monkeypatch):
    monkeypatch.setattr(flop, "START", start)
    with pytest.raises(CharacteriseError, match=says):
        flop.power_up(1)


def test_the_latch_levels_of_the_revised_flop():
    found = flop.inner_levels({"D": 1, "CLK": 0, "Q": 0, "Error_SET": 0})
    assert {net: found[net] for net in ("n", "n_bar", "q_int", "q_int_bar", "master", "n_fresh")} == \
        {"n": 0, "n_bar": 1, "q_int": 1, "q_int_bar": 0, "master": 0, "n_fresh": 0}
    high = flop.inner_levels({"D": 0, "CLK": 1, "Q": 1, "Error_SET": 0})
    assert (high["master"], high["error_master"]) == (0, 1)


# ---- planted faults ---------------------------------------------------------------------------

# Each patch of tests/cases plants one deliberate bug in a copy of the characteriser, and the
# tests named beside it must fail on that copy and pass on an unchanged one.
FAULTS = {
    "flop_first_edges_swapped.patch":     "worse_capture_of_its_edge",
    "flop_hold_by_captured_value.patch":  "captures_the_value_of_its_direction or moves_d_in_its_direction",
    "flop_high_phase_at_side_load.patch": "bisected_at_the_load_limit",
    "flop_constraint_unloaded.patch":     "stated_load",
    "flop_table_high_phase_longer.patch": "rated_high_phase",
    "flop_load_limit_lowered.patch":      "just_under_the_least",
    "flop_agreement_doubled.patch":       "just_past_agreement",
}
COPIED = ("elmwatch", "signoff/elm_watch.limits.toml", "tests/conftest.py", "tests/test_flop_rules.py",
          "tests/cases/hold_directions.lib")


def copy_with(patch, folder):
    """A copy of the characteriser and these tests in folder, with patch applied where given."""
    for name in COPIED:
        source, target = ROOT / name, folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target)
    if patch:
        text = (CASES / patch).read_text()
        assert text.startswith("deliberate test bug:"), f"{patch} does not begin by saying that it is a deliberate test bug"
        done = subprocess.run(["patch", "-p1", "--forward", "--batch"], cwd=folder, input=text, capture_output=True, text=True)
        assert done.returncode == 0, f"{patch} does not apply: {done.stdout}{done.stderr}"


def run_copy(folder, tests):
    environment = dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_flop_rules.py",
                           "-k", tests], cwd=folder, env=environment, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("patch", FAULTS)
def test_a_planted_fault_fails_its_tests(patch, tmp_path):
    copy_with(patch, tmp_path)
    done = run_copy(tmp_path, FAULTS[patch])
    assert done.returncode == 1 and " failed" in done.stdout, \
        f"the tests {FAULTS[patch]!r} do not fail on a copy with {patch}: {done.stdout[-600:]}{done.stderr[-300:]}"


def test_the_tests_of_the_planted_faults_pass_on_an_unchanged_copy(tmp_path):
    copy_with(None, tmp_path)
    done = run_copy(tmp_path, " or ".join(f"({tests})" for tests in FAULTS.values()))
    assert done.returncode == 0 and " passed" in done.stdout, done.stdout[-600:] + done.stderr[-300:]
