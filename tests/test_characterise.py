# ----------------------------------------------------------------------------
# test_characterise.py    the characteriser against estimates and faults
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from elmwatch.characterise import CharacteriseError, cells, corners, liberty, measure, netlist, spice, specify
from elmwatch.characterise.cells import Arc, Spec

from conftest import BUILD, CASES, ROOT

TYPICAL = corners.by_name("typ_3p30V_25C")
IDSAT   = {"n": 560e-6, "p": 240e-6}


def delays(name, folder, slew, loads, tmp_path):
    """cell_rise and cell_fall of an inverter netlist at one slew, in ns, and the netlist."""
    spec = Spec(name, ("A",), {"Y": "!A"}, (Arc("A", "Y", "negative_unate"),), (slew,), loads)
    net = netlist.read(name, spec.ports, folder)
    job, facts = measure.timing_job(spec, TYPICAL, net, spec.arcs[0], {}, slew, tmp_path / name)
    tables = measure.timing_tables(spec, TYPICAL, spec.arcs[0], [job.run()], [facts])
    return {edge: tables[edge]["delay"][0] for edge in ("rise", "fall")}, net


def rc_estimate(net, width, kind, load):
    """ln 2 R C, with R = 3 VDD / (4 Idsat W) and C the load plus the output's wiring."""
    resistance = 0.75 * TYPICAL.vdd / (IDSAT[kind] * width)
    return math.log(2) * resistance * (load + net.capacitance("Y")) * 1e9


# ---- RC estimate -------------------------------------------------------------

@pytest.mark.parametrize("name, folder, wn, wp", [("elmw_hv_inv_1", BUILD / "extracted", 0.64, 1.74),
                                                  ("skewed_inv", CASES, 0.30, 1.74)])
def test_delays_match_the_rc_estimate(name, folder, wn, wp, tmp_path):
    load = 0.088e-12
    found, net = delays(name, folder, 0.02, (load * 1e12,), tmp_path)
    fall, rise = rc_estimate(net, wn, "n", load), rc_estimate(net, wp, "p", load)
    assert 0.7 < found["fall"][0] / fall < 1.5, f"fall delay {found['fall'][0]:.3f} ns against {fall:.3f} ns by the RC estimate"
    assert 0.7 < found["rise"][0] / rise < 1.5, f"rise delay {found['rise'][0]:.3f} ns against {rise:.3f} ns by the RC estimate"


def test_the_skewed_inverter_falls_slower_than_it_rises(tmp_path):
    found, _ = delays("skewed_inv", CASES, 0.02, (0.088,), tmp_path)
    assert found["fall"][0] > 1.6 * found["rise"][0], f"fall delay {found['fall'][0]:.3f} ns, rise {found['rise'][0]:.3f} ns"


# ---- second simulation -------------------------------------------------------

def test_pin_capacitance_matches_an_independent_deck(tmp_path):
    deck = (CASES / "pin_charge.sp").read_text().format(
        models=spice.pdk_root() / spice.MODELS / "cornerMOShv.lib", netlist=(BUILD / "extracted" / "elmw_hv_inv_1.spice").resolve())
    found = spice.run(deck, tmp_path, "pin_charge", ["qrise", "qfall"])
    library = liberty.read(BUILD / "lib" / "elmw_hv_typ_3p30V_25C.lib")
    pin = library.get_group("cell", "elmw_hv_inv_1").get_group("pin", "A")
    for edge, charge in (("rise", found["qrise"]), ("fall", found["qfall"])):
        stated = float(pin[f"{edge}_capacitance"]) * 1e-12
        assert abs(abs(charge) / TYPICAL.vdd / stated - 1) < 0.03, f"{edge}: {abs(charge) / TYPICAL.vdd * 1e15:.3f} fF in the independent deck"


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
