# ----------------------------------------------------------------------------
# study.py    runs the SETTOFF timing study and tabulates it
# ----------------------------------------------------------------------------

import argparse
import json
import shlex
import sys
import textwrap
import time
from pathlib import Path

from elmwatch.characterise import command, corners
from elmwatch.cores import CoresError, workers

from . import benches
from .judge import StudyError, differs
from .pool import Pool

ROOT    = Path(__file__).resolve().parents[2]
FOLDER  = Path("benches") / "settoff"

# ---- table rows ----------------------------------------------------------------

def slower(result):
    return max(result["clock_to_q_rise"], result["clock_to_q_fall"])


def window(kind, net):
    def text(result):
        found = benches.scan_windows(result["runs"], all_windows=True)[f"{kind}_{net}"]
        if not found:
            return "none"
        return "; ".join(f"{width:.2f} from {first:+.2f} to {last:+.2f} at D = {stored}"
                         for stored, first, last, width in found)
    return text


def widest_silent(result):
    return max((result[f"silent_{net}"]["width"] for net in benches.SCAN_NETS if result[f"silent_{net}"]), default=0.0)


def charges(stored):
    def text(result):
        wrong = result[f"q_wrong_{stored}"]
        return ", ".join(f"{charge}" for charge in wrong) or "none"
    return text


def offsets(edge):
    return lambda result: ", ".join(f"{offset:g}" for offset in result[f"late_disturbed_{edge}"]) or "none"


def millivolts(key):
    return lambda result: result[key] * 1e3


# ngspice reads nets in lower case, the schematic spells them so
SCHEMATIC_NAME = {"master": "master", "master_bar": "master_bar", "n": "N", "n_bar": "N_bar"}

# (figure, bench, key, probe typical, probe slow); a key is a result name or a function of the result.
# The probe figures are those of the schematic probe that chose the rated clock.
ROWS = [
    ("clock to Q, rise (ns)",                         "clock_to_q",   "clock_to_q_rise",      None,  None),
    ("clock to Q, fall (ns)",                         "clock_to_q",   "clock_to_q_fall",      None,  None),
    ("clock to Q, slower edge (ns)",                  "clock_to_q",   slower,                 0.55,  0.81),
    ("clock to N, rise (ns)",                         "clock_to_q",   "clock_to_n_rise",      None,  None),
    ("clock to N, fall (ns)",                         "clock_to_q",   "clock_to_n_fall",      None,  None),
    ("setup of D, rising edge, worse edge (ns)",      "setup_hold",   "setup",                None,  None),
    ("hold of D, rising edge, worse edge (ns)",       "setup_hold",   "hold",                 None,  None),
    ("Dcomp, detection XOR, worst edge (ns)",         "dcomp",        "dcomp",                0.19,  0.28),
    ("error flop setup plus Dcomp, at D (ns)",        "error_flop",   "error_setup",          0.23,  0.37),
    ("hold of D against the falling edge (ns)",       "error_flop",   "error_hold",          -0.12, -0.21),
    ("D moved 0 to 1 ns after the falling edge, rising D disturbs at (ns)", "late_data", offsets("rise"), None, None),
    ("the same, falling D disturbs at (ns)",           "late_data",    offsets("fall"),        None,  None),
    ("correction glitch at Q, upset of N (ns)",       "glitch",       "glitch",               0.42,  0.66),
    ("least high phase, toggling data (ns)",          "min_high",     "min_high",             0.70,  1.05),
    ("widest SET on D flagged at 3 ns, width (ns)",   "widest_set",   "widest_set",           None,  None),
    ("the same, past the rising edge (ns)",           "widest_set",   "widest_set_past_edge", 2.80,  2.68),
    ("the same, bound from the error flop setup (ns)", "widest_set",  "widest_set_bound",     None,  None),
    ("TD node droop over the low phase (mV)",         "droop",        millivolts("droop"),    None,  None),
    ("lowest Error_SEU_bar over the low phase (V)",   "droop",        "error_seu_bar_least",  None,  None),
    *[(f"silent window, {SCHEMATIC_NAME[net]} (ns)", "strike_scan", window("silent", net), None, None)
      for net in benches.SCAN_NETS],
    ("widest silent window, any net (ns)",            "strike_scan",  widest_silent,          0.50,  0.50),
    *[(f"miscorrected window, {SCHEMATIC_NAME[net]} (ns)", "strike_scan", window("miscorrected", net), None, None)
      for net in benches.SCAN_NETS],
    ("critical charge on N, D = 0 (fC)",              "charge_sweep", "critical_0",           None,  None),
    ("critical charge on N, D = 1 (fC)",              "charge_sweep", "critical_1",           None,  None),
    ("least charge on N that fires the TD, D = 0 (fC)", "charge_sweep", "td_fires_0",         None,  None),
    ("least charge on N that fires the TD, D = 1 (fC)", "charge_sweep", "td_fires_1",         None,  None),
    ("charges on N that leave Q wrong, D = 0 (fC)",   "charge_sweep", charges(0),             None,  None),
    ("charges on N that leave Q wrong, D = 1 (fC)",   "charge_sweep", charges(1),             None,  None),
]

CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")


def figure(study, bench, key, corner):
    """(value, text) of one table cell from study.json; the value is None for text or a missing bench."""
    entry = study["benches"].get(bench, {}).get(corner)
    if entry is None:
        return None, "not run"
    if "error" in entry:
        return None, "failed"
    found = key(entry["result"]) if callable(key) else entry["result"][key]
    if found is None:
        return None, "none"
    if isinstance(found, str):
        return None, found
    if isinstance(found, int):
        return found, f"{found}"
    return found, f"{found:.3f}" if abs(found) < 10 else f"{found:.1f}"


def cells(study):
    """[figure, typical, slow, probe typical, probe slow] for every row, a differing figure marked *."""
    rows = []
    for label, bench, key, *probes in ROWS:
        row = [label]
        for corner, probe in zip(CORNERS, probes):
            value, text = figure(study, bench, key, corner)
            row.append(text + (" *" if differs(value, probe) else ""))
        row += ["" if probe is None else f"{probe:.2f}" for probe in probes]
        rows.append(row)
    return rows


def commands(study):
    return sorted({entry["command"] for runs in study["benches"].values() for entry in runs.values()})


def rst(study):
    made = " and ".join(f"``{line}``" for line in commands(study))
    intro = (f"The schematic study of elmw_hv_settoff_1 gave the figures below ({made}). Figures marked * differ "
             f"from the schematic probe by more than 20 %. A strike window gives the strike times against the falling "
             f"edge, in steps of {benches.SCAN_STEP * 1e3:.0f} ps, and its width counts one step for each time.")
    lines = [*textwrap.wrap(intro, 100), "", ".. list-table::", "   :header-rows: 1", "   :widths: 40 15 15 15 15", ""]
    for row in [["Figure", "Typical", "Slow", "Probe typical", "Probe slow"], *cells(study)]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def plain(study):
    rows = [["figure", "typical", "slow", "probe typ", "probe slow"], *cells(study)]
    widths = [max(len(row[k]) for row in rows) for k in range(5)]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines += ["", "core-minutes per bench (runs)"]
    for bench, runs in study["benches"].items():
        parts = [f"{corner} {entry['core_minutes']:.2f} ({entry['runs']})" for corner, entry in runs.items()]
        lines.append(f"  {bench:14s} " + "   ".join(parts))
    return "\n".join(lines)


# ---- run -----------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m benches.settoff.study",
                                     description="schematic timing study of elmw_hv_settoff_1")
    parser.add_argument("--only", action="append", metavar="NAME", help=f"one of {', '.join(benches.BENCHES)}")
    parser.add_argument("--corner", action="append", metavar="NAME", help="a corner of the limits file")
    parser.add_argument("--workers", type=int, metavar="N", help="ngspice runs at a time (default: CORES, else every core)")
    parser.add_argument("--build", type=Path, default=ROOT / "build", metavar="DIR")
    parser.add_argument("--table", action="store_true", help="print the reStructuredText table of study.json")
    args = parser.parse_args(argv)
    unknown = [name for name in args.only or () if name not in benches.BENCHES]
    if unknown:
        raise StudyError(f"--only {' '.join(unknown)}: the benches are {', '.join(benches.BENCHES)}")
    try:
        args.workers = workers(args.workers)
    except CoresError as error:
        raise StudyError(str(error)) from error
    return args


def load(path, missing_ok=False):
    if not path.is_file():
        if missing_ok:
            return {"benches": {}}
        raise StudyError(f"{path} is missing; run the study first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is no JSON: {error}") from error


def run(args, line):
    chosen = [corners.by_name(name) for name in args.corner] if args.corner else corners.read()
    names = args.only or list(benches.BENCHES)
    root = args.build / FOLDER
    pool = Pool(root, args.workers)
    study = benches.Study(pool)
    started = time.monotonic()
    futures = {(name, corner.name): study.future(name, corner) for name in names for corner in chosen}
    for future in futures.values():
        future.exception()
    study.close()
    pool.close()

    path = root / "study.json"
    record = load(path, missing_ok=True)
    failed = []
    for (name, corner), future in sorted(study.futures.items()):
        entry = {"command": line, "core_minutes": pool.seconds[(name, corner)] / 60, "runs": pool.runs[(name, corner)]}
        if future.exception():
            entry["error"] = str(future.exception())
            failed.append(f"{name} at {corner}: {future.exception()}")
        else:
            entry["result"] = future.result()
        record["benches"].setdefault(name, {})[corner] = entry
    record["wall_minutes"] = (time.monotonic() - started) / 60
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(plain(record))
    print(f"\nwrote {path}")
    if failed:
        raise StudyError("benches failed:\n  " + "\n  ".join(failed))
    return 0


def interpreter():
    path = Path(sys.executable)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else "python"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parse(argv)
    if args.table:
        print(rst(load(args.build / FOLDER / "study.json")))
        return 0
    return run(args, shlex.join([interpreter(), "-m", "benches.settoff.study", *argv]))


if __name__ == "__main__":
    sys.exit(command(main, "study"))
