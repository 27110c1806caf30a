# ----------------------------------------------------------------------------
# test_settoff_model.py    Icarus runs of the SETTOFF flop model
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

MODEL   = ROOT / "cells" / "elmw_hv_settoff_1" / "elmw_hv_settoff_1.v"
BENCH   = CASES / "settoff_model_bench.v"
VERDICT = re.compile(r"^VERDICT (PASS|FAIL) (\S+) (.*)$", re.M)
MISS    = re.compile(r"^MISMATCH .*$", re.M)

# A hung simulator is stopped here. The benches bound themselves at 20 clock cycles.
WAIT_S  = 120


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH, so the model benches can't run")
    return path


def run(words, what):
    try:
        done = subprocess.run(words, capture_output=True, text=True, timeout=WAIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not end within {WAIT_S} s") from None
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"{what} ended with code {done.returncode}: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def simulate(bench, folder, *plusargs, model=MODEL):
    """What the bench prints when it runs on the model."""
    image = folder / f"{bench.stem}.vvp"
    compiler, simulator = tool("iverilog"), tool("vvp")
    run([compiler, "-g2012", "-Wall", "-s", bench.stem, "-o", str(image), str(model), str(bench)], f"iverilog on {bench.name}")
    return run([simulator, "-n", str(image), *plusargs], f"vvp on {bench.name}")


def verdict(text):
    """(PASS or FAIL, case, detail) of the one verdict line in a bench's output."""
    found = VERDICT.findall(text)
    if not found:
        raise BenchError(f"the bench printed no verdict: {text.strip()[-300:]!r}")
    if len(found) > 1:
        raise BenchError(f"the bench printed {len(found)} verdicts")
    return found[0]


# ---- cases -------------------------------------------------------------------

CASES_RUN = [
    ("capture",    75),
    ("power_up",   12),
    ("late_d",     27),
    ("after_fall", 27),
    ("low_upset",  41),
    ("high_upset", 33),
]


@pytest.mark.parametrize("name, checks", CASES_RUN)
def test_bench_case_passes(name, checks, tmp_path):
    text = simulate(BENCH, tmp_path, f"+case={name}")
    word, case, detail = verdict(text)
    assert (word, case) == ("PASS", name), text
    assert not MISS.findall(text), text
    assert detail == f"{checks} checks", f"{name} ran {detail}, where {checks} checks were written"


# ---- the benches can fail ----------------------------------------------------

def test_wrong_expectation_reports_fail(tmp_path):
    text = simulate(BENCH, tmp_path, "+case=wrong_expectation")
    word, case, detail = verdict(text)
    assert (word, case, detail) == ("FAIL", "wrong_expectation", "1 of 5 checks missed"), text
    assert [line.split(" at ")[0] for line in MISS.findall(text)] == ["MISMATCH clean low phase: Error_SET"], text


def test_unknown_case_reports_fail(tmp_path):
    text = simulate(BENCH, tmp_path, "+case=nocase")
    assert verdict(text)[:2] == ("FAIL", "nocase"), text
    assert "MISMATCH no case nocase" in text


# Each broken model copy must turn its case to FAIL.
BROKEN = [
    ("capture",    "xnor (Q, td, N);",      "xor (Q, td, N);"),
    ("power_up",   "initial td = 1'b0;",    "initial td = 1'b1;"),
    ("late_d",     "always @(negedge CLK)", "always @(posedge CLK)"),
    ("after_fall", "always @(negedge CLK)", "always @(negedge CLK) #0.2"),
    ("low_upset",  "td <= 1'b0;",           "td <= td;"),
    ("high_upset", "if (!CLK)",             "if (CLK !== 1'bx)"),
]


@pytest.mark.parametrize("name, old, new", BROKEN, ids=[row[0] for row in BROKEN])
def test_bench_case_fails_on_a_broken_model(name, old, new, tmp_path):
    text = MODEL.read_text()
    assert text.count(old) == 1, f"the model no longer holds {old!r} once, so this break needs a new place"
    model = tmp_path / "elmw_hv_settoff_1.v"
    model.write_text(text.replace(old, new))
    found = simulate(BENCH, tmp_path, f"+case={name}", model=model)
    assert verdict(found)[:2] == ("FAIL", name), found
    assert MISS.findall(found), found


@pytest.mark.parametrize("text, words", [
    ("MISMATCH first cycle: Q at 15.00 ns: got 1, want 0\n", "no verdict"),
    ("", "no verdict"),
    ("VERDICT PASS capture 75 checks\nVERDICT PASS capture 75 checks\n", "2 verdicts"),
])
def test_output_without_one_verdict_is_refused(text, words):
    with pytest.raises(BenchError, match=words):
        verdict(text)


@pytest.mark.parametrize("kept, missing", [([], "iverilog"), (["iverilog"], "vvp")])
def test_missing_simulator_is_refused(kept, missing, tmp_path, monkeypatch):
    for name in kept:
        os.symlink(shutil.which(name), tmp_path / name)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match=f"{missing} is not on PATH"):
        simulate(BENCH, tmp_path, "+case=capture")


def test_compiler_warning_is_refused(tmp_path):
    model = tmp_path / "elmw_hv_settoff_1.v"
    model.write_text("module spare;\nendmodule\n" + MODEL.read_text())
    with pytest.raises(BenchError, match="no explicit time unit"):
        simulate(BENCH, tmp_path, "+case=capture", model=model)


# ---- readers of the model ----------------------------------------------------

def test_model_is_plain_verilog_2001(tmp_path):
    run([tool("iverilog"), "-g2001", "-Wall", "-o", str(tmp_path / "model.vvp"), str(MODEL)], "iverilog -g2001 on the model")


def test_yosys_reads_the_model():
    assert run([tool("yosys"), "-q", "-p", f"read_verilog {MODEL}"], "yosys read_verilog").strip() == ""
