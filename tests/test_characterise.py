# ----------------------------------------------------------------------------
# test_characterise.py    the characteriser against estimates and faults
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest
from liberty.parser import parse_liberty

from elmwatch.characterise import CharacteriseError, cells, corners, liberty, measure, netlist, spice, specify
from elmwatch.characterise.cells import Arc, Spec

from conftest import BUILD, CASES, ROOT

TYPICAL = corners.by_name("typ_3p30V_25C")
IDSAT   = {"n": 560e-6, "p": 240e-6}


def delays(name, folder, slew, loads, tmp_path):
    """cell_rise and cell_fall of an inverter netlist at one slew, in ns, and the netlist."""
    spec = Spec(name, ("A",), {"Y": "!A"}, (Arc("A", "Y", "negative_unate"),), (slew,), loads)
    arc = spec.arcs[0]
    net = netlist.read(name, spec.ports, folder)
    job, facts = measure.leakage_job(spec, TYPICAL, net, tmp_path / "leakage")
    leakage = {cells.when(item.state): item for item in measure.leakages(job.run(), facts)}
    job, _ = measure.sizing_job(dataclasses.replace(spec, slews=(max(cells.SLEWS_X1),)), TYPICAL, net, arc, {}, tmp_path / "sizing")
    job, facts = measure.timing_job(spec, TYPICAL, net, arc, {}, slew, tmp_path / name, measure.window(job.run()))
    tables = measure.timing_tables(spec, TYPICAL, arc, [job.run()], [facts], leakage)
    return {edge: tables[edge]["delay"][0] for edge in ("rise", "fall")}, net


def rc_estimate(net, width, kind, load):
    """ln 2 R C, with R = 3 VDD / (4 Idsat W) and C the load plus the output's wiring."""
    resistance = 0.75 * TYPICAL.vdd / (IDSAT[kind] * width)
    return math.log(2) * resistance * (load + net.capacitance("Y")) * 1e9


# ---- RC estimate -------------------------------------------------------------

INVERTERS = [("elmw_hv_inv_1", BUILD / "extracted", 0.64, 1.74), ("skewed_inv", CASES, 0.30, 1.74)]


@pytest.mark.parametrize("name, folder, wn, wp", INVERTERS)
def test_delays_match_the_rc_estimate(name, folder, wn, wp, tmp_path):
    load = 0.088e-12
    found, net = delays(name, folder, 0.02, (load * 1e12,), tmp_path)
    fall, rise = rc_estimate(net, wn, "n", load), rc_estimate(net, wp, "p", load)
    assert 0.7 < found["fall"][0] / fall < 1.5, f"fall delay {found['fall'][0]:.3f} ns against {fall:.3f} ns by the RC estimate"
    assert 0.7 < found["rise"][0] / rise < 1.5, f"rise delay {found['rise'][0]:.3f} ns against {rise:.3f} ns by the RC estimate"


# The load, its wiring, ln 2 and the 3/4 cancel in rise over fall, which leaves Wn Idsat,n over
# Wp Idsat,p. IDSAT holds the kit's figures for wide devices. At the drawn widths the model's saturation
# current per um differs from them by +4 % (nmos 0.30 um), -5 % (nmos 0.64 um) and -10 % (pmos 1.74 um),
# so the ratio may be up to 20 % off. A swap of the edges turns a ratio r into 1/r, which puts the
# inverter whose edges are closest 26 % off.
RATIO_BAND = 0.20


@pytest.mark.parametrize("name, folder, wn, wp", INVERTERS)
def test_rise_over_fall_matches_the_rc_estimate(name, folder, wn, wp, tmp_path):
    found, _ = delays(name, folder, 0.02, (0.088,), tmp_path)
    measured = found["rise"][0] / found["fall"][0]
    estimate = (wn * IDSAT["n"]) / (wp * IDSAT["p"])
    assert abs(measured / estimate - 1) < RATIO_BAND, \
        f"rise delay over fall delay {measured:.3f} against {estimate:.3f} by the RC estimate"


def test_the_skewed_inverter_falls_slower_than_it_rises(tmp_path):
    found, _ = delays("skewed_inv", CASES, 0.02, (0.088,), tmp_path)
    assert found["fall"][0] > 1.6 * found["rise"][0], f"fall delay {found['fall'][0]:.3f} ns, rise {found['rise'][0]:.3f} ns"


# ---- worst and listed states -------------------------------------------------

def tables(delay):
    return {edge: {"delay": np.full((2, 2), delay)} for edge in ("rise", "fall")}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_side_state_is_picked_in_either_order(order):
    results = [({"B": 0}, tables(0.10)), ({"B": 1}, tables(0.12))]
    results = [results[k] for k in order]
    assert cells.slowest(results)[0] == {"B": 1}


def test_no_side_state_is_an_error():
    with pytest.raises(CharacteriseError):
        cells.slowest([])


def test_every_state_up_to_six_inputs_and_a_list_beyond():
    six = Spec("six", tuple("ABCDEF"), {"Y": "A&B&C&D&E&F"})
    assert len(cells.leakage_states(six)) == 64
    seven = Spec("seven", tuple("ABCDEFG"), {"Y": "A&B&C&D&E&F&G"})
    with pytest.raises(CharacteriseError, match="fixed list"):
        cells.leakage_states(seven)
    listed = Spec("seven", tuple("ABCDEFG"), {"Y": "A"}, states=(dict.fromkeys("ABCDEFG", 0),))
    assert cells.leakage_states(listed) == [dict.fromkeys("ABCDEFG", 0)]


def test_side_states_follow_the_function():
    spec = Spec("nand", ("A", "B"), {"Y": "!(A&B)"}, (Arc("A", "Y", "negative_unate"),))
    assert cells.side_states(spec, spec.arcs[0]) == [{"B": 1}]
    with pytest.raises(CharacteriseError):
        cells.side_states(spec, Arc("A", "Y", "positive_unate"))


# ---- energy windows ------------------------------------------------------------

LEAK  = -3.1445e-11
BOUND = measure.END_RATIO * abs(LEAK) + measure.END_FLOOR


@pytest.mark.parametrize("sign", [1, -1])
def test_an_end_current_just_inside_its_bound_passes(sign):
    measure.settled(LEAK + sign * 0.99 * BOUND, LEAK, "probe")


@pytest.mark.parametrize("sign", [1, -1])
def test_an_end_current_just_past_its_bound_fails(sign):
    with pytest.raises(CharacteriseError, match="probe"):
        measure.settled(LEAK + sign * 1.01 * BOUND, LEAK, "probe")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_window_follows_the_slower_edge_in_either_order(order):
    delays, slews = (1e-9, 2e-9), (0.5e-9, 0.25e-9)
    values = {"dr0": delays[order[0]], "df0": delays[order[1]], "sr0": slews[order[0]], "sf0": slews[order[1]]}
    assert measure.window(values) == pytest.approx(2 + measure.TRANSITIONS * 0.5)


def probe_tables(end_current):
    spec = Spec("probe", ("A",), {"Y": "!A"}, (Arc("A", "Y", "negative_unate"),), (0.1,), (0.176,))
    leakage = {"A": measure.Leakage({"A": 1}, 94e-12, LEAK, {"A": 0.0}),
               "!A": measure.Leakage({"A": 0}, 18e-12, -6.1e-12, {"A": 0.0})}
    values = {"dr0": 1e-9, "sr0": 1e-9, "qr0": -1e-15, "ir0": end_current,
              "df0": 1e-9, "sf0": 1e-9, "qf0": -5.4e-13, "if0": -6.1e-12}
    facts = {"windows": {"r": 10.0, "f": 10.0}, "out": {"r": "fall", "f": "rise"}, "after": measure.after({}, "A"),
             "deck": "probe/deck.sp"}
    return measure.timing_tables(spec, corners.by_name("slow_3p00V_125C"), spec.arcs[0], [values], [facts], leakage)


def test_a_deck_whose_output_still_moves_is_named():
    with pytest.raises(CharacteriseError, match="probe/deck.sp, fall output into 0.176 pF"):
        probe_tables(-1.5e-7)


def test_leakage_not_the_end_current_is_taken_off():
    energy = probe_tables(LEAK)["fall"]["energy"][0, 0]
    assert energy == pytest.approx(-3.0 * (-1e-15 - LEAK * 10e-9) * 1e12)


def test_a_missing_leakage_state_is_an_error():
    with pytest.raises(CharacteriseError, match="no leakage state A&B"):
        measure.leakage_of({}, {"A": 1, "B": 1}, "probe")


def test_the_window_of_the_first_landing_fails_at_the_slow_corner(tmp_path):
    slow = corners.by_name("slow_3p00V_125C")
    spec = dataclasses.replace(cells.SPECS["elmw_hv_inv_1"], slews=(0.02,), loads=(0.176,))
    net = netlist.read(spec.name, spec.ports, BUILD / "extracted")
    job, facts = measure.leakage_job(spec, slow, net, tmp_path / "leakage")
    leakage = {cells.when(item.state): item for item in measure.leakages(job.run(), facts)}
    job, facts = measure.timing_job(spec, slow, net, spec.arcs[0], {}, 0.02, tmp_path / "short", 2.0 + 30.0 * 0.176)
    with pytest.raises(CharacteriseError, match="short/deck.sp, rise output into 0.176 pF"):
        measure.timing_tables(spec, slow, spec.arcs[0], [job.run()], [facts], leakage)


# ---- sizing run of the row cells ------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_row_sizing_run_takes_the_largest_slew_and_load(order):
    spec = dataclasses.replace(cells.SPECS["elmw_hv_inv_1"], slews=(0.4, 1.6, 0.02)[::order], loads=(0.011, 0.176, 0.001)[::order])
    net = netlist.Netlist(spec.name, spec.ports, ROOT / "elmw_hv_inv_1.spice", "")
    job, facts = measure.sizing_job(spec, TYPICAL, net, spec.arcs[0], {}, ROOT / "never_run")
    loads = re.findall(r"(?m)^cload_\d+ \S+ 0 (\S+)p$", job.deck)
    assert [float(load) for load in loads] == [0.176], f"the sizing deck loads the output with {loads} pF"
    points = re.search(r"(?m)^va_0 a_0 0 pwl\(([^)]*)\)$", job.deck)
    assert points, "the sizing deck has no PWL on input A"
    times = [float(time) for time in re.findall(r"(\S+)n \S+", points[1])]
    widths = [end - begin for begin, end in zip(times[0::2], times[1::2])]
    assert widths == pytest.approx([1.6 / 0.6] * 2, abs=1e-4), f"the sizing deck ramps input A over {widths} ns"
    assert facts["windows"] == pytest.approx({"r": measure.SIZING_NS + 1.6 / 0.6, "f": measure.SIZING_NS + 1.6 / 0.6})


def test_the_window_reads_the_measures_of_the_sizing_deck():
    spec = cells.SPECS["elmw_hv_inv_1"]
    net = netlist.Netlist(spec.name, spec.ports, ROOT / "elmw_hv_inv_1.spice", "")
    job, _ = measure.sizing_job(spec, TYPICAL, net, spec.arcs[0], {}, ROOT / "never_run")
    values = {name: 1e-6 for name in job.expected} | {"dr0": 1e-9, "df0": 2e-9, "sr0": 0.5e-9, "sf0": 0.25e-9}
    assert measure.window(values) == pytest.approx(2 + measure.TRANSITIONS * 0.5)


# ---- energy tables of the row cells' Liberty ------------------------------------

def test_the_row_writer_states_rise_and_fall_power():
    spec = dataclasses.replace(cells.SPECS["elmw_hv_inv_1"], slews=(0.02, 1.6), loads=(0.001, 0.176))
    arc = spec.arcs[0]
    grid = np.array([[0.1, 0.2], [0.3, 0.4]])
    tables = {"rise": {"delay": grid, "slew": grid / 2, "energy": grid / 10},
              "fall": {"delay": grid + 0.05, "slew": grid / 3, "energy": -grid / 100}}
    result = {"leakage": [measure.Leakage({"A": 0}, 20e-12, 0.0, {}), measure.Leakage({"A": 1}, 90e-12, 0.0, {})],
              "capacitance": {"A": (0.002, 0.0021)}, "timing": {arc: tables}}
    library = liberty.header("probe", TYPICAL, spec.slews, spec.loads)
    library.groups.append(liberty.cell_group(spec, 3.6288, result))
    cell = parse_liberty(str(library)).get_group("cell", spec.name)
    (power,) = cell.get_group("pin", "Y").get_groups("internal_power")
    assert liberty.text(power["related_pin"]) == "A"
    for edge in ("rise", "fall"):
        found = power.get_groups(f"{edge}_power")
        assert len(found) == 1, f"internal_power of Y holds {len(found)} {edge}_power tables"
        assert np.array(liberty.read_table(found[0], f"{edge}_power")[2]) == pytest.approx(tables[edge]["energy"])


# ---- max_capacitance -----------------------------------------------------------

LOADS = (0.044, 0.088, 0.176)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_load_that_reaches_the_limit_is_kept_in_either_order(order):
    rows = [[0.5, 1.0, 2.0], [0.6, 1.2, 2.4]]
    limit = liberty.load_limit(LOADS, [np.array([rows[k] for k in order])], 1.6)
    assert limit == pytest.approx(0.088 + 0.4 / 1.2 * 0.088, abs=1e-3)
    assert limit <= 0.088 + 0.4 / 1.2 * 0.088


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_tighter_table_sets_the_limit_in_either_order(order):
    tables = [np.array([[0.5, 1.0, 2.0]]), np.array([[0.6, 1.2, 2.4]])]
    assert liberty.load_limit(LOADS, [tables[k] for k in order], 1.6) == pytest.approx(0.117)


@pytest.mark.parametrize("last, expected", [(1.6, 0.176), (1.6001, 0.175)])
def test_a_last_transition_at_or_just_past_the_limit(last, expected):
    assert liberty.load_limit(LOADS, [np.array([[0.5, 1.0, last]])], 1.6) == pytest.approx(expected)


def test_an_output_too_slow_at_the_smallest_load_fails():
    with pytest.raises(CharacteriseError, match="smallest load"):
        liberty.load_limit(LOADS, [np.array([[1.7, 2.0, 3.0]])], 1.6)


# ---- inputs that must fail ---------------------------------------------------

@pytest.mark.parametrize("name, ports, words", [
    ("missing_inv", ("A", "Y", "VDD", "VSS"), "missing"),
    ("garbled_inv", ("A", "Y", "VDD", "VSS"), "no whole .subckt"),
    ("portless_inv", ("A", "Y", "VDD", "VSS"), "lacks the ports VSS"),
])
def test_a_bad_netlist_fails(name, ports, words):
    with pytest.raises(CharacteriseError, match=words):
        netlist.read(name, ports, CASES)


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        spice.run((CASES / "bad_model.sp").read_text(), tmp_path, "bad", ["v(a)"])


def test_a_measure_ngspice_could_not_take_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="took no value"):
        spice.run((CASES / "meas_fails.sp").read_text(), tmp_path, "never", ["never"])


@pytest.mark.parametrize("log", ["dr0 = failed\n", "dr1 = 1.0e-10\n", "dr0 = nan\n", ""])
def test_a_missing_or_failed_value_is_never_a_zero(log):
    with pytest.raises(CharacteriseError):
        spice.parse(log, ["dr0"])


def test_a_value_is_read_with_its_trailing_words():
    assert spice.parse("dr0                 =  4.005724e-11 targ=  3.2e-10 trig=  2.8e-10\n", ["dr0"]) == {"dr0": 4.005724e-11}


def test_corners_come_from_the_limits_file(tmp_path):
    assert [corner.name for corner in corners.read()] == ["typ_3p30V_25C", "slow_3p00V_125C"]
    (tmp_path / "garbled.toml").write_text("[[corner]]\nname = 'x'\n")
    for path in (tmp_path / "none.toml", tmp_path / "garbled.toml"):
        with pytest.raises(CharacteriseError):
            corners.read(path)


# ---- command line ----------------------------------------------------------------

def command(module, *args, cwd=ROOT):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=cwd, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("args, words", [
    (["--cells", "elmw_hv_nand2_1"], "elmw_hv_nand2_1 is no cell"),
    (["--cells", "elmw_hv_inv_1", "elmw_hv_nand2_1"], "elmw_hv_nand2_1 is no cell"),
    (["--cells", "elmw_hv_fill_1"], "no cell with timing"),
    (["--cells", "elmw_hv_tie_1", "elmw_hv_tap_1"], "no cell with timing"),
    (["--cells", "elmw_hv_inv_1", "elmw_hv_inv_1"], "twice"),
    (["--corner", "typ_3p30V_25C", "--corner", "typ_3p30V_25C"], "twice"),
    (["--corner", "nokit"], "no corner nokit"),
])
def test_bad_arguments_are_refused_before_any_run(args, words, tmp_path):
    done = command("elmwatch.characterise", "--build", str(tmp_path / "build"), *args)
    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and words in done.stderr, done.stderr
    assert not (tmp_path / "build").exists()


def specify_case(tmp_path, change):
    """A copy of the cells' Verilog and a changed copy of the typical Liberty; (command, Verilog before)."""
    for path in (ROOT / "cells").glob("*/*.v"):
        (tmp_path / "cells" / path.parent.name).mkdir(parents=True, exist_ok=True)
        (tmp_path / "cells" / path.parent.name / path.name).write_text(path.read_text())
    library = liberty.read(ROOT / specify.TYPICAL)
    change(library)
    (tmp_path / "case.lib").write_text(str(library))
    before = {path: path.read_text() for path in (tmp_path / "cells").glob("*/*.v")}
    assert len(before) == len(list((ROOT / "cells").glob("*/*.v"))) > 0, "the case copied no cell model"
    return command("elmwatch.characterise.specify", "case.lib", cwd=tmp_path), before


def without_inverter(library):
    library.groups = [group for group in library.groups if not (group.group_name == "cell" and group.args[0] == "elmw_hv_inv_1")]


def without_cell_rise(library):
    timing = library.get_group("cell", "elmw_hv_inv_1").get_group("pin", "Y").get_group("timing")
    timing.groups = [group for group in timing.groups if group.group_name != "cell_rise"]


@pytest.mark.parametrize("change, words", [(without_inverter, "no cell elmw_hv_inv_1"), (without_cell_rise, "holds 1 of cell_rise and cell_fall")])
def test_specify_refuses_a_liberty_that_lacks_a_part(change, words, tmp_path):
    done, before = specify_case(tmp_path, change)
    assert done.returncode != 0
    assert done.stderr.startswith("specify:") and done.stderr.count("\n") == 1 and words in done.stderr, done.stderr
    assert {path: path.read_text() for path in before} == before


def test_specify_writes_every_block_from_a_whole_liberty(tmp_path):
    done, before = specify_case(tmp_path, lambda library: None)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("wrote the specify block") == 4


# ---- specify blocks ------------------------------------------------------------

@pytest.mark.parametrize("name", ["elmw_hv_inv_1", "elmw_hv_buf_1", "elmw_hv_tie_1"])
def test_specify_blocks_are_those_of_the_typical_liberty(name):
    lib = specify.TYPICAL
    library = liberty.read(ROOT / lib)
    path = ROOT / "cells" / name / f"{name}.v"
    text = path.read_text()
    assert specify.rewrite(text, specify.block(library.get_group("cell", name), lib), path) == text


def test_a_point_off_the_grid_is_refused():
    library = liberty.read(ROOT / specify.TYPICAL)
    timing = library.get_group("cell", "elmw_hv_inv_1").get_group("pin", "Y").get_group("timing")
    with pytest.raises(CharacteriseError):
        specify.at_point(timing.get_group("cell_rise"), slew=0.15)


def test_table_templates_name_the_variables_their_kind_allows():
    library = liberty.header("probe", TYPICAL, cells.SLEWS_X1, cells.LOADS_X1)
    assert library.get_group("lu_table_template")["variable_1"] == "input_net_transition"
    assert library.get_group("power_lut_template")["variable_1"] == "input_transition_time"
    for kind in ("lu_table_template", "power_lut_template"):
        assert library.get_group(kind)["variable_2"] == "total_output_net_capacitance"
