# ----------------------------------------------------------------------------
# test_settoff_study.py    the SETTOFF timing study's judges and one figure
# ----------------------------------------------------------------------------

import stat

import numpy as np
import pytest

from benches.settoff import benches, deck, judge, study
from benches.settoff.judge import StudyError
from benches.settoff.pool import Job, Pool
from elmwatch.characterise import CharacteriseError, corners, spice

from conftest import CASES

TYPICAL = corners.by_name("typ_3p30V_25C")
VDD     = TYPICAL.vdd
LEVELS  = ["q_end", "flag_end", "seu_bar_end", "n_end", "charge"]
END_NS  = 100.9


def threshold(limit):
    """An outcome that passes at or above limit, and the points it was asked about."""
    asked = []

    def evaluate(points):
        asked.append(list(points))
        return [point >= limit for point in points]
    return evaluate, asked


# ---- bisection -------------------------------------------------------------------

@pytest.mark.parametrize("ends", [(0.5, 2.0), (-1.0, 0.1)], ids=["both_pass", "both_fail"])
def test_a_bracket_whose_ends_agree_fails(ends):
    evaluate, _ = threshold(0.3)
    with pytest.raises(StudyError, match="at both ends"):
        judge.bisect(evaluate, *ends, 0.001)


@pytest.mark.parametrize("ends", [(2.0, 0.2995), (0.2995, 2.0)], ids=["passing_first", "failing_first"])
def test_a_threshold_just_inside_the_bracket_is_found(ends):
    evaluate, asked = threshold(0.3)
    found = judge.bisect(evaluate, *ends, 0.001)
    assert 0.3 <= found <= 0.301
    assert sorted(asked[0]) == sorted(ends), "both ends go to ngspice together"


def test_a_threshold_just_outside_the_bracket_fails():
    evaluate, _ = threshold(0.3)
    with pytest.raises(StudyError, match="passes at both ends"):
        judge.bisect(evaluate, 2.0, 0.3005, 0.001)


def test_a_resolution_that_is_not_positive_fails():
    evaluate, _ = threshold(0.3)
    with pytest.raises(StudyError, match="not positive"):
        judge.bisect(evaluate, 2.0, 0.0, 0.0)


# ---- strike classes ------------------------------------------------------------

@pytest.mark.parametrize("q, flag, seu_bar, expected", [
    (1, 0, 1, "ok"),
    (1, 1, 1, "flagged"),
    (0, 1, 0, "flagged"),
    (1, 0, 0, "corrected"),
    (0, 0, 0, "miscorrected"),
    (0, 0, 1, "silent"),
])
def test_each_strike_class(q, flag, seu_bar, expected):
    values = {"q": q * VDD, "error_set": flag * VDD, "error_seu_bar": seu_bar * VDD}
    assert judge.classify(values, 1, VDD) == expected
    flipped = {"q": (1 - q) * VDD, "error_set": flag * VDD, "error_seu_bar": seu_bar * VDD}
    assert judge.classify(flipped, 0, VDD) == expected


@pytest.mark.parametrize("volts, expected", [(0.1 * VDD, "ok"), (0.1 * VDD + 0.01, "unsettled"),
                                             (0.9 * VDD, "flagged"), (0.9 * VDD - 0.01, "unsettled")])
def test_an_error_set_level_at_and_just_past_each_band(volts, expected):
    assert judge.classify({"q": VDD, "error_set": volts, "error_seu_bar": VDD}, 1, VDD) == expected


def test_a_strike_log_is_read_and_classified():
    found = spice.parse((CASES / "settoff_strike_log.txt").read_text(), LEVELS)
    assert benches.judged(found, 0, 300, TYPICAL, "case") == "flagged"


def test_a_strike_log_missing_a_value_fails():
    log = (CASES / "settoff_strike_log.txt").read_text()
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("seu_bar_end"))
    with pytest.raises(CharacteriseError, match="no value for seu_bar_end"):
        spice.parse(cut, LEVELS)
    with pytest.raises(StudyError, match="without error_seu_bar"):
        judge.classify({"q": 0.0, "error_set": VDD}, 0, VDD)


@pytest.mark.parametrize("log", ["", "q_end = 1.5e-04x\nflag_end = 3.3\nseu_bar_end = 3.3\nn_end = 3.3\ncharge = 3e-13\n",
                                 "\x00\x17garbage\n"], ids=["empty", "garbled_value", "garbage"])
def test_a_garbled_or_empty_log_fails(log):
    with pytest.raises(CharacteriseError, match="no value"):
        spice.parse(log, LEVELS)


@pytest.mark.parametrize("injected, fails", [(1.019, False), (1.021, True)])
def test_a_strike_charge_just_inside_and_past_its_band(injected, fails):
    found = {"q_end": 0.0, "flag_end": 0.0, "seu_bar_end": VDD, "n_end": VDD, "charge": -300e-15 * injected}
    if fails:
        with pytest.raises(StudyError, match="injected"):
            benches.judged(found, 0, 300, TYPICAL, "case")
    else:
        assert benches.judged(found, 0, 300, TYPICAL, "case") == "ok"


# ---- high-phase strikes on the TD part ---------------------------------------------

QUIET = {"q_end": VDD, "flag_end": 0.0, "q_turn": None}


@pytest.mark.parametrize("changed, stored, expected", [
    ({},                                       1, "right"),
    ({"q_end": 0.9 * VDD},                     1, "right"),
    ({"q_end": 0.9 * VDD - 0.01},              1, "miss"),
    ({"q_end": 0.1 * VDD},                     0, "right"),
    ({"q_end": 0.1 * VDD + 0.01},              0, "miss"),
    ({"q_end": 0.0, "flag_end": 0.9 * VDD},        1, "flagged"),
    ({"q_end": 0.0, "flag_end": 0.9 * VDD - 0.01}, 1, "miss"),
    ({"q_end": 0.0, "q_turn": (END_NS - 0.001) * 1e-9}, 1, "seen"),
    ({"q_end": 0.0, "q_turn": (END_NS + 0.001) * 1e-9}, 1, "miss"),
    ({"q_end": 0.0, "flag_end": 0.9 * VDD, "q_turn": 4.1e-9}, 1, "flagged"),
], ids=["right", "q_at_band", "q_past_band", "right_low", "q_low_past_band", "flag_at_band", "flag_past_band",
        "turn_before_end", "turn_after_end", "flag_before_turn"])
def test_a_td_strike_outcome_at_and_just_past_each_limit(changed, stored, expected):
    assert judge.td_outcome(QUIET | changed, stored, VDD, END_NS) == expected


@pytest.mark.parametrize("changed, words", [
    ({"q_end": None},     "no value of Q"),
    ({"flag_end": "3.3"}, "Error_SET is no number"),
    ({"q_turn": float("nan")}, "crossing time of Q is no number"),
    ({"q_turn": "4.1e-9"}, "crossing time of Q is no number"),
], ids=["q_missing", "flag_text", "turn_nan", "turn_text"])
def test_a_garbled_td_strike_value_fails(changed, words):
    with pytest.raises(StudyError, match=words):
        judge.td_outcome(QUIET | changed, 1, VDD, END_NS)


def test_a_td_strike_run_lacking_a_value_fails():
    with pytest.raises(StudyError, match="without q_turn"):
        judge.td_outcome({"q_end": VDD, "flag_end": 0.0}, 1, VDD, END_NS)


@pytest.mark.parametrize("least, back, expected", [
    (0.9 * VDD,        None,                 0.0),
    (0.9 * VDD - 0.01, (2.0 + 0.25 + 0.4) * 1e-9, 0.4),
    (0.9 * VDD - 0.01, (2.0 + 0.1) * 1e-9,   0.0),
    (-1.0,             None,                 None),
], ids=["never_low", "back_after_end", "back_before_end", "not_back"])
def test_the_td_node_restore_counts_from_the_strikes_end(least, back, expected):
    found = benches.td_restore({"td_least": least, "td_back": back}, 2.0, VDD)
    assert found == (None if expected is None else pytest.approx(expected))


def test_a_td_restore_without_the_least_td_node_fails():
    with pytest.raises(StudyError, match="no least td_node"):
        benches.td_restore({"td_back": 2e-9}, 2.0, VDD)


def td_run(net, restore, outcome="right", into=0.5):
    return {"net": net, "stored": 1, "into": into, "charge": 100, "outcome": outcome, "q_turn": None,
            "retried": False, "restore": restore}


@pytest.mark.parametrize("order", [(0.31, 0.62), (0.62, 0.31)])
def test_the_longest_td_restore_is_picked_in_either_order(order):
    runs = [td_run("td_node", order[0], into=0.0), td_run("td_node", order[1], into=1.0), td_run("td_bar", 0.05)]
    summary = benches.td_summary(runs)
    assert summary["restore_td_node"]["restore"] == 0.62
    assert summary["restore_td_node"]["into"] == (0.0 if order[0] == 0.62 else 1.0)
    assert summary["restore"]["restore"] == 0.62 and summary["restore_td_bar"]["restore"] == 0.05
    assert summary["restore_td_foot"] is None


def test_a_td_node_not_restored_outranks_any_time_and_misses_are_listed():
    runs = [td_run("td_node", 0.9), td_run("td_node", None, "miss", 1.75), td_run("td_fall", 0.2, "seen")]
    summary = benches.td_summary(runs)
    assert summary["restore"]["restore"] is None and summary["restore"]["into"] == 1.75
    assert summary["counts"] == {"right": 1, "flagged": 0, "seen": 1, "miss": 1}
    assert [run["into"] for run in summary["misses"]] == [1.75]


# ---- windows and worst figures ---------------------------------------------------

TIMES = [round(-1.2 + 0.05 * k, 2) for k in range(33)]


def series(spans):
    return ["silent" if any(first <= time <= last for first, last in spans) else "ok" for time in TIMES]


@pytest.mark.parametrize("spans", [[(-1.0, -0.95), (-0.6, -0.4)], [(-1.0, -0.8), (-0.5, -0.45)]],
                         ids=["wider_second", "wider_first"])
def test_the_widest_window_is_picked_in_either_order(spans):
    found = judge.windows(TIMES, series(spans), "silent", 0.05)
    assert len(found) == 2
    first, last, width = judge.widest(found)
    wider = max(spans, key=lambda span: span[1] - span[0])
    assert (first, last) == wider
    assert width == pytest.approx(wider[1] - wider[0] + 0.05)


def test_a_lone_strike_time_is_one_step_wide():
    assert judge.windows(TIMES, series([(-0.3, -0.3)]), "silent", 0.05) == [(-0.3, -0.3, 0.05)]
    assert judge.widest(judge.windows(TIMES, series([]), "silent", 0.05)) is None


@pytest.mark.parametrize("wider", [0, 1])
def test_the_scan_keeps_the_wider_window_of_both_stored_values(wider):
    runs = []
    for net in benches.SCAN_NETS:
        for stored in (0, 1):
            spans = [(-0.9, -0.5)] if stored == wider else [(-0.9, -0.8)]
            runs += [{"net": net, "stored": stored, "delta": time, "class": kind, "retried": False}
                     for time, kind in zip(TIMES, series(spans if net == "n" else []))]
    found = benches.scan_windows(runs)
    assert found["silent_n"]["stored"] == wider
    assert found["silent_n"]["width"] == pytest.approx(0.45)
    assert found["silent_master"] is None


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_the_worst_edge_is_picked_in_either_order(order):
    figures = dict(zip(order, (0.40, 0.55)))
    assert judge.worst(figures) == order[1]
    assert judge.worst(figures, min) == order[0]


def test_a_missing_figure_has_no_worst():
    with pytest.raises(StudyError, match="no figure for fall"):
        judge.worst({"rise": 0.4, "fall": None})


@pytest.mark.parametrize("found, expected", [(0.55 * 1.199, False), (0.55 * 1.201, True), (0.55 * 0.801, False),
                                             (0.55 * 0.799, True)])
def test_a_probe_difference_just_inside_and_past_20_percent(found, expected):
    assert judge.differs(found, 0.55) is expected


# ---- charge sweep -------------------------------------------------------------

def outcomes(flip_from, order, nets=benches.SWEEP_NETS):
    charges = benches.COARSE_FC if order == "rising" else tuple(reversed(benches.COARSE_FC))
    return {(net, stored, charge): {"class": "corrected" if charge >= flip_from else "ok", "flipped": charge >= flip_from}
            for net in nets for stored in (0, 1) for charge in charges}


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_fine_steps_cover_the_change_and_a_step_either_side(order):
    assert benches.fine_charges(outcomes(50, order), "n", 0) == list(range(30, 61, 2))
    assert benches.fine_charges(outcomes(50, order), "n_bar", 1) == list(range(30, 61, 2))


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_the_critical_charge_is_the_least_that_flips_the_slave(order):
    found = outcomes(50, order)
    found[("n", 1, 46)] = {"class": "miscorrected", "flipped": False}
    found[("n_bar", 0, 80)] = {"class": "silent", "flipped": True}
    summary = benches.charge_summary(found)
    assert summary["critical_n_0"] == 50 and summary["critical_n_1"] == 50
    assert summary["td_fires_n_1"] == 46
    assert summary["q_wrong_n_1"] == [46] and summary["q_wrong_n_0"] == []
    assert summary["q_wrong_n_bar_0"] == [80] and summary["critical_n_bar_0"] == 50


def test_both_nets_of_the_slave_are_swept():
    assert benches.SWEEP_NETS == ("n", "n_bar")
    summary = benches.charge_summary(outcomes(400, "rising"))
    assert [summary[f"critical_{net}_{stored}"] for net in ("n", "n_bar") for stored in (0, 1)] == [None] * 4


# ---- late data ---------------------------------------------------------------------

CALM = {"q_end": 3.0, "flag_most": 0.0, "seu_bar_least": 3.0}


@pytest.mark.parametrize("changed, disturbed", [
    ({},                         False),
    ({"seu_bar_least": 2.701},   False),
    ({"seu_bar_least": 2.699},   True),
    ({"flag_most": 0.299},       False),
    ({"flag_most": 0.301},       True),
    ({"q_end": 0.0},             True),
])
def test_a_late_d_change_disturbs_past_each_band(changed, disturbed):
    assert benches.late_disturbed(CALM | changed, 1, 3.0) is disturbed


def test_a_late_d_change_with_a_missing_level_fails():
    with pytest.raises(StudyError, match="Error_SEU_bar"):
        benches.late_disturbed(CALM | {"seu_bar_least": None}, 1, 3.0)


# ---- netlists and decks -------------------------------------------------------------

def extracted_form(tmp_path):
    """The schematic written as an extraction writes it, X cards and nets in lower case."""
    text = deck.SCHEMATIC.read_text().lower()
    path = tmp_path / "extracted.spice"
    path.write_text("* extracted form\n" + "\n".join("x" + line[1:] if line.startswith("m") else line
                                                     for line in text.splitlines()) + "\nc0 n vss 1.2f\n")
    return path


def test_every_device_of_the_schematic_becomes_an_x_card():
    devices = [line for line in deck.SCHEMATIC.read_text().splitlines() if line.startswith("M")]
    text = deck.netlist(deck.SCHEMATIC).text
    assert devices and len([line for line in text.splitlines() if line.startswith("XM")]) == len(devices)
    assert not [line for line in text.splitlines() if line.startswith("M")]


def test_an_extracted_netlist_passes_unchanged(tmp_path):
    path = extracted_form(tmp_path)
    found = deck.netlist(path)
    assert found.text == path.read_text()
    assert found.shown == str(path.resolve())
    assert deck.netlist(deck.SCHEMATIC).shown == "cells/elmw_hv_settoff_1/elmw_hv_settoff_1.spice"


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("td_foot", "td_base"), "no net td_foot, which the benches probe"),
    (lambda text: text.replace("master_bar", "mb").replace("td_rise", "tr"), "no net master_bar, td_rise"),
    (lambda text: text.replace("elmw_hv_settoff_1", "elmw_hv_other_1"), "no .subckt elmw_hv_settoff_1"),
    (lambda text: text.replace(".ends", ""), "has no .ends"),
    (lambda text: text.replace("error_set error_seu_bar", "error_seu_bar error_set"), "has the pins"),
    (lambda text: text + text, "2 .subckt elmw_hv_settoff_1 definitions"),
], ids=["lacks_a_net", "lacks_two_nets", "other_cell", "no_ends", "pins_swapped", "two_definitions"])
def test_a_netlist_the_benches_cannot_run_is_refused(tmp_path, change, words):
    path = extracted_form(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(StudyError, match=words):
        deck.netlist(path)


@pytest.mark.parametrize("content", [None, b"\xff\xfe\x00garbage"], ids=["missing", "garbled"])
def test_a_missing_or_garbled_netlist_is_refused(tmp_path, content):
    path = tmp_path / "cell.spice"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(StudyError, match="cell.spice"):
        deck.netlist(path)


def test_a_net_the_flop_lacks_is_refused():
    assert deck.node("N") == "v(xflop.n)" and deck.node("Q") == "v(q)"
    with pytest.raises(StudyError, match="no probed net n_late"):
        deck.node("n_late")
    with pytest.raises(StudyError, match="no probed net n_late"):
        deck.strike("n_late", True, 100, 2.0)


# ---- levels after a capture ---------------------------------------------------------

def captured(stored, inverted=False):
    """Values late in the high phase after capturing D = stored; inverted as a flop with an input inverter."""
    master = stored if not inverted else 1 - stored
    held = {"master": master, "master_bar": 1 - master, "n": 1 - master, "n_bar": master, "td_node": 1, "td_bar": 0,
            "q": stored}
    return {f"at_{net}": value * VDD for net, value in held.items()}


@pytest.mark.parametrize("inverted", [False, True], ids=["first_flop", "input_inverter"])
def test_the_strike_directions_follow_the_measured_levels(inverted):
    held = benches.held_levels([captured(0, inverted), captured(1, inverted)], VDD)
    expected = [1, 0, 0, 1] if not inverted else [0, 1, 1, 0]
    assert [benches.struck_level(held[1], net) for net in benches.SCAN_NETS] == expected
    assert [benches.struck_level(held[0], net) for net in benches.TD_NETS] == [1, 0, 1, 1, 1]
    with pytest.raises(StudyError, match="no strike polarity for compare"):
        benches.struck_level(held[0], "compare")


@pytest.mark.parametrize("volts, fails", [(0.9 * VDD, False), (0.9 * VDD - 0.01, True)])
def test_a_held_level_just_inside_and_past_its_band(volts, fails):
    runs = [captured(0), captured(1) | {"at_master": volts}]
    if fails:
        with pytest.raises(StudyError, match="master between levels after capturing D = 1"):
            benches.held_levels(runs, VDD)
    else:
        assert benches.held_levels(runs, VDD)[1]["master"] == 1


@pytest.mark.parametrize("runs, words", [
    ([captured(0), captured(1) | {"at_q": 0.0}],               "Q does not take D = 1"),
    ([captured(0), captured(1) | {"at_n_bar": 0.0}],           "n and n_bar both at 0"),
    ([captured(0), captured(1) | {"at_td_node": 0.0, "at_td_bar": VDD}], "td_node is not precharged"),
    ([captured(0), captured(0) | {"at_q": VDD}],               "master, n does not follow D"),
    ([captured(0)],                                            "levels of 1 captures"),
    ([captured(0), {k: v for k, v in captured(1).items() if k != "at_n"}], "no value of n after capturing D = 1"),
    ([captured(0), captured(1) | {"at_master": "3.3"}],        "is no number"),
], ids=["q_not_d", "pair_equal", "not_precharged", "not_following_d", "one_capture", "missing", "garbled"])
def test_levels_that_give_no_strike_direction_fail(runs, words):
    with pytest.raises(StudyError, match=words):
        benches.held_levels(runs, VDD)


def test_the_scans_run_from_the_rising_edge_of_the_corners_high_phase():
    times = benches.scan_times(3.0)
    assert (times[0], times[-1], len(times)) == (-3.0, 0.4, 69)
    assert benches.scan_times(2.5)[0] == -2.5
    assert benches.td_times(3.0) == [0.25 * k for k in range(13)]


@pytest.mark.parametrize("changes, words", [([(1.0, 1), (1.05, 0)], "overlaps"), ([(1.0, 0)], "already holds")])
def test_a_wave_with_overlapping_or_empty_changes_is_refused(changes, words):
    with pytest.raises(StudyError, match=words):
        deck.wave(changes, VDD)


def test_the_rated_clock_comes_from_the_limits_file(tmp_path):
    assert deck.rated(TYPICAL) == deck.Clock(3.0, 100.0)
    (tmp_path / "bare.toml").write_text("[[corner]]\nname = 'typ_3p30V_25C'\nprocess = 'tt'\nvdd = 3.3\ntemp = 25\n")
    with pytest.raises(StudyError, match="lacks thigh_ns"):
        deck.rated(corners.read(tmp_path / "bare.toml")[0])


# ---- pool and runner ------------------------------------------------------------

FAKE = """#!/bin/sh
case "$2" in
  deck.sp)  cat "$FAKE_DECK" ;;
  retry.sp) cat "$FAKE_RETRY" ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    path = tmp_path / "ngspice"
    path.write_text(FAKE)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("NGSPICE", str(path))

    def logs(first, retry=""):
        (tmp_path / "first.log").write_text(first)
        (tmp_path / "retry.log").write_text(retry)
        monkeypatch.setenv("FAKE_DECK", str(tmp_path / "first.log"))
        monkeypatch.setenv("FAKE_RETRY", str(tmp_path / "retry.log"))
    return logs


def run_one(tmp_path, retry="", expected=LEVELS, optional=()):
    pool = Pool(tmp_path / "runs", 1, deck.netlist(deck.SCHEMATIC))
    try:
        return pool.run([Job("case", TYPICAL.name, "one", "* deck\n", expected, retry, list(optional))])[0], pool
    finally:
        pool.close()


def test_a_run_that_stops_is_repeated_once_with_its_retry_deck(fake_ngspice, tmp_path):
    fake_ngspice("doAnalyses: TRAN:  Timestep too small; time = 4.1e-09\n", (CASES / "settoff_strike_log.txt").read_text())
    found, pool = run_one(tmp_path, retry="* retry\n")
    assert found["retried"] == 1 and found["flag_end"] == pytest.approx(3.3)
    assert pool.runs[("case", TYPICAL.name)] == 2, "the stopped run and its retry are both booked"
    fake_ngspice("doAnalyses: TRAN:  Timestep too small; time = 4.1e-09\n")
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        run_one(tmp_path)


@pytest.mark.parametrize("log", ["", "garbled\x00 output\n"], ids=["empty", "garbled"])
def test_an_empty_or_garbled_ngspice_run_fails_in_the_pool(fake_ngspice, tmp_path, log):
    fake_ngspice(log)
    with pytest.raises(CharacteriseError, match="no value"):
        run_one(tmp_path)


FAILED_BACK = ("td_least = 1.2\nError: measure  td_back  when(WHEN) : out of interval\n"
               " meas tran td_back when v(xflop.td_node)=2.97 rise=1 td=3.75n failed!\n")


def test_an_optional_measure_that_fails_is_none(fake_ngspice, tmp_path):
    fake_ngspice(FAILED_BACK)
    found, _ = run_one(tmp_path, expected=["td_least"], optional=["td_back"])
    assert found == {"td_least": 1.2, "td_back": None}
    fake_ngspice("td_least = 1.2\ntd_back = 2.7e-09\n")
    found, _ = run_one(tmp_path, expected=["td_least"], optional=["td_back"])
    assert found["td_back"] == pytest.approx(2.7e-9)


def test_only_an_optional_measure_may_fail(fake_ngspice, tmp_path):
    fake_ngspice(FAILED_BACK)
    with pytest.raises(CharacteriseError, match="td_back"):
        run_one(tmp_path, expected=["td_least", "td_back"])


@pytest.mark.parametrize("log", ["td_least = 1.2\n", "td_least = 1.2\ntd_back = 2.7e-09x\n",
                                 FAILED_BACK + "td_back = 2.7e-09\n"], ids=["silent", "garbled", "both"])
def test_an_optional_measure_with_no_value_and_no_failure_fails(fake_ngspice, tmp_path, log):
    fake_ngspice(log)
    with pytest.raises(StudyError, match="td_back"):
        run_one(tmp_path, expected=["td_least"], optional=["td_back"])


@pytest.mark.parametrize("argv, words", [(["--only", "clock_to_z"], "the benches are"),
                                         (["--workers", "0"], "at least one worker")])
def test_bad_arguments_are_refused(argv, words):
    with pytest.raises(StudyError, match=words):
        study.parse(argv)


def test_the_table_needs_a_study(tmp_path):
    with pytest.raises(StudyError, match="run the study first"):
        study.main(["--table", "--build", str(tmp_path)])


def test_the_study_reads_the_extracted_cell_of_its_build_by_default(tmp_path):
    assert study.parse(["--build", str(tmp_path)]).netlist == tmp_path / "extracted" / "elmw_hv_settoff_1.spice"
    with pytest.raises(StudyError, match="extracted/elmw_hv_settoff_1.spice"):
        study.main(["--build", str(tmp_path), "--workers", "1"])
    assert not (tmp_path / "benches").exists()


def test_a_record_of_another_netlist_is_not_added_to(tmp_path):
    record = tmp_path / "benches" / "settoff" / "study.json"
    record.parent.mkdir(parents=True)
    record.write_text('{"benches": {"dcomp": {}}, "netlist": "old.spice", "netlist_sha256": "0123"}')
    with pytest.raises(StudyError, match="holds a study of old.spice"):
        study.main(["--build", str(tmp_path), "--workers", "1", "--netlist", str(deck.SCHEMATIC), "--only", "dcomp"])
    assert not (tmp_path / "benches" / "settoff" / TYPICAL.name).exists()


# ---- tables ------------------------------------------------------------------------

def record(netlist, sha, glitch):
    entry = {"command": "study", "core_minutes": 0.1, "runs": 2, "result": {"glitch": glitch}}
    return {"netlist": netlist, "netlist_sha256": sha, "benches": {"glitch": {corner: entry for corner in study.CORNERS}}}


def test_the_table_names_its_netlist():
    text = study.rst(record("build/extracted/elmw_hv_settoff_1.spice", "c4828e0e3d7d", 0.61))
    assert "on the netlist build/extracted/elmw_hv_settoff_1.spice (c4828e0e)" in text
    assert "     - 0.610 *" in text


def test_old_against_new_names_each_columns_netlist():
    old, new = record("first/cell.spice", "aaaa1111bb", 0.61), record("build/extracted/cell.spice", "cccc2222dd", 0.83)
    lines = study.rst_against(old, new).splitlines()
    header = lines[lines.index("   * - Figure"):][:5]
    assert header[1:] == ["     - Typical, old first/cell.spice (aaaa1111)", "     - Slow, old first/cell.spice (aaaa1111)",
                          "     - Typical, new build/extracted/cell.spice (cccc2222)",
                          "     - Slow, new build/extracted/cell.spice (cccc2222)"]
    glitch = lines.index("   * - correction glitch at Q, upset of N (ns)")
    assert lines[glitch + 1:glitch + 5] == ["     - 0.610", "     - 0.610", "     - 0.830", "     - 0.830"]


@pytest.mark.parametrize("longest, expected", [(1.0, "yes"), (1.001, "no"), (None, "no")],
                         ids=["at_limit", "past_limit", "not_restored"])
def test_the_td_node_restore_just_inside_and_past_its_limit(longest, expected):
    found = {"net": "td_node", "stored": 0, "charge": 300, "into": 1.75, "restore": longest}
    assert study.restored_in_time({"restore_td_node": found}) == expected
    assert study.restored_in_time({"restore_td_node": None}) == "no"


def test_the_misses_are_listed_by_net_in_time_order():
    runs = [td_run("td_bar", None, "miss", 3.0), td_run("td_node", None, "miss", 2.75),
            td_run("td_node", None, "miss", 2.5), td_run("td_node", None, "miss", 2.75)]
    assert study.misses(benches.td_summary(runs)) == "td_node at 2.50, 2.75; td_bar at 3.00"
    assert study.misses(benches.td_summary([td_run("td_node", 0.1)])) == "none"


@pytest.mark.parametrize("tested", [[150, 156, 158, 160, 170, 180], [180, 170, 160, 158, 156, 150]],
                         ids=["rising", "falling"])
def test_wrong_charges_are_given_as_spans_of_tested_charges(tested):
    assert study.spans(tested, {156, 158, 160, 180}) == "156 to 160, 180"
    assert study.spans(tested, {150, 170}) == "150, 170"
    assert study.spans(tested, set()) == "none"


def test_a_record_that_names_no_netlist_has_no_table():
    with pytest.raises(StudyError, match="names no netlist"):
        study.rst_against(record("a.spice", "aa", 0.6), {"benches": {}})


@pytest.mark.parametrize("text", ["[1, 2]", "{\"netlist\": 1}", "not json"], ids=["list", "no_benches", "garbled"])
def test_a_garbled_record_is_refused(tmp_path, text):
    path = tmp_path / "study.json"
    path.write_text(text)
    with pytest.raises(StudyError, match="study.json"):
        study.main(["--against", str(path), str(path)])


# ---- clock to Q against a second deck -------------------------------------------

def crossings(time, volts, level, rising):
    """Times at which volts crosses level in one direction, by linear interpolation."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def second_deck(tmp_path):
    """Clock to Q rise and fall (ns) from the written waveforms of tests/cases/settoff_clock_to_q.sp."""
    folder = tmp_path / "second"
    folder.mkdir()
    (folder / "cell.spice").write_text(deck.netlist(deck.SCHEMATIC).text)
    text = (CASES / "settoff_clock_to_q.sp").read_text().format(
        models=spice.pdk_root() / spice.MODELS / "cornerMOShv.lib", section=TYPICAL.section,
        temp=f"{TYPICAL.temp:g}", vdd=f"{VDD:g}", netlist="cell.spice", waves="waves.txt")
    spice.run(text, folder, "second", [])
    waves = np.loadtxt(folder / "waves.txt")
    time, clock, q = waves[:, 0] * 1e9, waves[:, 1], waves[:, 3]
    edges = crossings(time, clock, VDD / 2, True)
    assert len(edges) == 3, f"the second deck has {len(edges)} rising clock edges"
    rise = crossings(time, q, VDD / 2, True)
    fall = crossings(time, q, VDD / 2, False)
    return {"rise": rise[rise > edges[1]][0] - edges[1], "fall": fall[fall > edges[2]][0] - edges[2]}


# The two routes differ in source kind, edge times and step; on one netlist they agree within a
# picosecond. Fall is 19 % slower than rise at typical, so a swapped edge or a doubled figure is far
# outside 2 %.
SECOND_DECK_BAND = 0.02


def test_clock_to_q_matches_a_second_deck(tmp_path):
    pool = Pool(tmp_path / "bench", 1, deck.netlist(deck.SCHEMATIC))
    runs = benches.Study(pool)
    try:
        found = runs.need("clock_to_q", TYPICAL)
    finally:
        runs.close()
        pool.close()
    expected = second_deck(tmp_path)
    for edge in ("rise", "fall"):
        assert found[f"clock_to_q_{edge}"] == pytest.approx(expected[edge], rel=SECOND_DECK_BAND), \
            f"clock to Q {edge} {found[f'clock_to_q_{edge}']:.4f} ns against {expected[edge]:.4f} ns by the second deck"
