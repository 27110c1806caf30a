# ----------------------------------------------------------------------------
# test_run_folders.py    one folder per ngspice run, one core count
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from elmwatch.characterise import CharacteriseError, flop, spice
from elmwatch.cores import CoresError, cores, workers

from conftest import BUILD, CASES, ROOT

DIVIDER = (CASES / "divider.sp").read_text()


# ---- the folder of each run -------------------------------------------------

def test_a_second_run_in_one_folder_is_refused_and_leaves_the_first_deck(tmp_path):
    folders = spice.Folders()
    assert spice.run(DIVIDER, tmp_path / "one", "deck", ["half"], folders) == {"half": pytest.approx(0.5)}
    with pytest.raises(CharacteriseError, match="two runs name the folder .*one"):
        spice.run(DIVIDER.replace("r2 b 0 1k", "r2 b 0 3k"), tmp_path / "one", "deck", ["half"], folders)
    assert "3k" not in (tmp_path / "one" / "deck.sp").read_text()


def test_one_folder_named_two_ways_is_one_folder(tmp_path, monkeypatch):
    folders = spice.Folders()
    folders.claim(tmp_path / "one")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(CharacteriseError, match="two runs name the folder"):
        folders.claim("sub/../one")


def test_the_flop_runner_refuses_a_clash_from_another_thread(tmp_path):
    runner = flop.Runner(2)
    runner.run(DIVIDER, tmp_path / "nominal_rise_0.05", ["half"], "nominal")
    with pytest.raises(CharacteriseError, match="two runs name the folder"):
        runner.run(DIVIDER, tmp_path / "nominal_rise_0.05", ["half"], "nominal")
    runner.run(DIVIDER, tmp_path / "nominal_fall_0.05", ["half"], "nominal")
    assert runner.spent["nominal"][0] == 2


def test_every_run_of_the_built_characterisation_kept_its_own_deck_and_log():
    root = BUILD / "characterise"
    decks = sorted(root.rglob("deck.sp"))
    assert decks, f"{root} holds no run; run make lib first"
    for path in decks:
        log = path.with_name("deck.log")
        assert log.is_file() and log.stat().st_size, f"{path.parent} has a deck and no log"
    for corner in ("typ_3p30V_25C", "slow_3p00V_125C"):
        nominal = sorted(path.name for path in (root / corner / flop.CELL).glob("nominal_*"))
        assert nominal == sorted(f"nominal_{edge}_{slew:g}" for edge in ("rise", "fall") for slew in flop.CONSTRAINT_SLEWS), \
            f"{corner}: setup and hold share one settled-data run for each edge and CLK slew"


# ---- one core count -----------------------------------------------------------

def test_cores_comes_from_the_environment_or_the_machine():
    assert cores({"CORES": "3"}) == 3
    assert cores({"CORES": " 12 "}) == 12
    assert cores({}) == len(os.sched_getaffinity(0))
    assert cores({"CORES": ""}) == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", "4x"])
def test_a_garbled_core_count_is_refused(text):
    with pytest.raises(CoresError, match="whole number"):
        cores({"CORES": text})


@pytest.mark.parametrize("module, args", [
    ("elmwatch.characterise", ["--workers", "0"]),
    ("elmwatch.build", ["--workers", "0"]),
    ("benches.settoff.study", ["--workers", "0"]),
])
def test_no_command_starts_with_no_worker(module, args, tmp_path):
    done = subprocess.run([sys.executable, "-m", module, "--build", str(tmp_path / "build"), *args], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert done.returncode != 0 and "at least one worker" in done.stderr, done.stderr[-400:]
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("module", ["elmwatch.characterise", "elmwatch.build", "benches.settoff.study"])
def test_a_garbled_cores_variable_stops_each_command(module, tmp_path):
    done = subprocess.run([sys.executable, "-m", module, "--build", str(tmp_path / "build")], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), CORES="many"), capture_output=True, text=True)
    assert done.returncode != 0 and "CORES='many'" in done.stderr, done.stderr[-400:]
    assert not (tmp_path / "build").exists()


def test_the_makefile_hands_one_core_count_to_every_stage():
    text = (ROOT / "Makefile").read_text()
    assert "export CORES" in text
    for stage in ("elmwatch.build", "elmwatch.characterise", "NUM_CORES="):
        line = next(line for line in text.splitlines() if stage in line)
        assert "$(CORES)" in line, f"the Makefile runs {stage} without $(CORES): {line.strip()}"


@pytest.mark.parametrize("given, expected", [(None, 3), (1, 1), (5, 5)])
def test_a_given_worker_count_comes_before_cores(given, expected, monkeypatch):
    monkeypatch.setenv("CORES", "3")
    assert workers(given) == expected


@pytest.mark.parametrize("given", [0, -2])
def test_no_worker_is_refused(given):
    with pytest.raises(CoresError, match="at least one worker"):
        workers(given)
