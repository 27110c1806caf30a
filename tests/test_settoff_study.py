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

def outcomes(flip_from, order):
    charges = benches.COARSE_FC if order == "rising" else tuple(reversed(benches.COARSE_FC))
    return {(stored, charge): {"class": "corrected" if charge >= flip_from else "ok", "flipped": charge >= flip_from}
            for stored in (0, 1) for charge in charges}


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_fine_steps_cover_the_change_and_a_step_either_side(order):
    assert benches.fine_charges(outcomes(50, order), 0) == list(range(30, 61, 2))


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_the_critical_charge_is_the_least_that_flips_n(order):
    found = outcomes(50, order)
    found[(1, 46)] = {"class": "miscorrected", "flipped": False}
    summary = benches.charge_summary(found)
    assert summary["critical_0"] == 50 and summary["critical_1"] == 50
    assert summary["td_fires_1"] == 46
    assert summary["q_wrong_1"] == [46] and summary["q_wrong_0"] == []


# ---- decks ----------------------------------------------------------------------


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

def test_every_device_of_the_schematic_becomes_an_x_card():
    text = deck.netlist_text()
    assert len([line for line in text.splitlines() if line.startswith("XM")]) == 56
    assert not [line for line in text.splitlines() if line.startswith("M")]


def test_a_net_the_flop_lacks_is_refused():
    assert deck.node("N") == "v(xflop.n)" and deck.node("Q") == "v(q)"
    with pytest.raises(StudyError, match="no net n_late"):
        deck.node("n_late")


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


def run_one(tmp_path, retry=""):
    pool = Pool(tmp_path / "runs", 1)
    try:
        return pool.run([Job("case", TYPICAL.name, "one", "* deck\n", LEVELS, retry)])[0], pool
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


@pytest.mark.parametrize("argv, words", [(["--only", "clock_to_z"], "the benches are"),
                                         (["--workers", "0"], "at least one worker")])
def test_bad_arguments_are_refused(argv, words):
    with pytest.raises(StudyError, match=words):
        study.parse(argv)


def test_the_table_needs_a_study(tmp_path):
    with pytest.raises(StudyError, match="run the study first"):
        study.main(["--table", "--build", str(tmp_path)])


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
    (folder / "cell.spice").write_text(deck.netlist_text())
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
    pool = Pool(tmp_path / "bench", 1)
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
