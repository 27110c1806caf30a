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

from . import benches, deck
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


def spans(tested, chosen):
    """Runs of consecutive tested values that are all chosen, as 'first to last' or a lone value."""
    found, run = [], []
    for value in sorted(tested):
        if value in chosen:
            run.append(value)
            continue
        if run:
            found.append(run)
        run = []
    if run:
        found.append(run)
    return ", ".join(f"{run[0]}" if len(run) == 1 else f"{run[0]} to {run[-1]}" for run in found) or "none"


def charges(net, stored):
    """The charges that leave Q wrong, each span of tested charges that all do so given by its ends."""
    def text(result):
        tested = [run["charge"] for run in result["runs"] if run["net"] == net and run["stored"] == stored]
        return spans(tested, set(result[f"q_wrong_{net}_{stored}"]))
    return text


def outcomes(kind):
    return lambda result: result["counts"][kind]


def misses(result):
    """Strike times (ns into the high phase) of the misses on each TD net."""
    parts = []
    for net in benches.TD_NETS:
        times = sorted({run["into"] for run in result["misses"] if run["net"] == net})
        if times:
            parts.append(f"{net} at {', '.join(f'{time:.2f}' for time in times)}")
    return "; ".join(parts) or "none"


def restore(net=None):
    def text(result):
        found = result[f"restore_{net}" if net else "restore"]
        if found is None:
            return "none"
        if found["restore"] is None:
            return (f"not restored ({found['net']}, {found['charge']} fC at {found['into']:.2f} ns, "
                    f"D = {found['stored']})")
        return found["restore"]
    return text


def restored_in_time(result):
    found = result["restore_td_node"]
    if found is None or found["restore"] is None:
        return "no"
    return "yes" if found["restore"] <= benches.TD_RESTORED else "no"


def offsets(edge):
    return lambda result: ", ".join(f"{offset:g}" for offset in result[f"late_disturbed_{edge}"]) or "none"


def millivolts(key):
    return lambda result: result[key] * 1e3


# ngspice reads nets in lower case, the schematic spells them so
SCHEMATIC_NAME = {"master": "master", "master_bar": "master_bar", "n": "N", "n_bar": "N_bar"}

TD_ROWS = f"high-phase strikes on the TD part, {' and '.join(map(str, benches.TD_FC))} fC"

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
    *[row for net in benches.SWEEP_NETS for stored in (0, 1) for row in (
        (f"critical charge on {SCHEMATIC_NAME[net]}, D = {stored} (fC)", "charge_sweep",
         f"critical_{net}_{stored}", None, None),
        (f"least charge on {SCHEMATIC_NAME[net]} that fires the TD, D = {stored} (fC)", "charge_sweep",
         f"td_fires_{net}_{stored}", None, None),
        (f"charges on {SCHEMATIC_NAME[net]} that leave Q wrong, D = {stored} (fC)", "charge_sweep",
         charges(net, stored), None, None))],
    (f"{TD_ROWS}, Q right at the next rising edge (runs)", "td_strike", outcomes("right"), None, None),
    ("the same, Error_SET raised (runs)",             "td_strike",    outcomes("flagged"),    None,  None),
    ("the same, Q changed in the low phase (runs)",   "td_strike",    outcomes("seen"),       None,  None),
    ("the same, missed (runs)",                       "td_strike",    outcomes("miss"),       None,  None),
    ("the same, misses by net (ns into the high phase)", "td_strike", misses,                 None,  None),
    (f"td_node back above 90 % after a strike on it ending by {benches.TD_ENDED:g} ns, longest (ns)",
     "td_strike", restore("td_node"), None, None),
    ("the same, after a strike on any TD net (ns)",   "td_strike",    restore(),              None,  None),
    (f"td_node back within {benches.TD_RESTORED:g} ns of each such strike on it", "td_strike", restored_in_time,
     None, None),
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


def netlist_name(study):
    """The netlist a record ran on, with the first digits of its SHA-256."""
    if "netlist" not in study or "netlist_sha256" not in study:
        raise StudyError("the record names no netlist; it predates the study on extracted netlists")
    return f"{study['netlist']} ({study['netlist_sha256'][:8]})"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def wrap(text):
    """Lines of 100 characters that break no path or command at a hyphen."""
    return textwrap.wrap(text, 100, break_on_hyphens=False, break_long_words=False)


WINDOWS = (f"A strike window gives the strike times against the falling edge, in steps of "
           f"{benches.SCAN_STEP * 1e3:.0f} ps, and its width counts one step for each time.")


def rst(study):
    made = " and ".join(f"``{line}``" for line in commands(study))
    intro = (f"The study of elmw_hv_settoff_1 on the netlist {netlist_name(study)} gave the figures below ({made}). "
             f"Figures marked * differ from the schematic probe by more than 20 %. {WINDOWS}")
    header = ["Figure", "Typical", "Slow", "Probe typical", "Probe slow"]
    return "\n".join([*wrap(intro), "", *list_table(header, cells(study), (40, 15, 15, 15, 15))])


def against(old, new):
    """[figure, old typical, old slow, new typical, new slow] for every row."""
    rows = []
    for label, bench, key, *_ in ROWS:
        rows.append([label, *(figure(study, bench, key, corner)[1] for study in (old, new) for corner in CORNERS)])
    return rows


def rst_against(old, new):
    """One table of an old and a new record, each column naming the netlist it ran on."""
    made = " and ".join(f"``{line}``" for line in sorted(set(commands(old)) | set(commands(new))))
    intro = (f"The study ran on two netlists of elmw_hv_settoff_1, the old one {netlist_name(old)} and the new one "
             f"{netlist_name(new)}, and gave the figures below ({made}). Each column names its netlist by path and "
             f"the first eight digits of its SHA-256. {WINDOWS}")
    header = ["Figure", *(f"{corner}, {role} {netlist_name(study)}" for role, study in (("old", old), ("new", new))
                          for corner in ("Typical", "Slow"))]
    return "\n".join([*wrap(intro), "", *list_table(header, against(old, new), (32, 17, 17, 17, 17))])


def plain(study):
    rows = [["figure", "typical", "slow", "probe typ", "probe slow"], *cells(study)]
    widths = [max(len(row[k]) for row in rows) for k in range(5)]
    lines = [f"netlist {netlist_name(study)}", ""]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    for corner, entry in study["benches"].get("td_strike", {}).items():
        for run in entry.get("result", {}).get("misses", []):
            lines.append(f"miss at {corner}: {run['charge']} fC on {run['net']} {run['into']:.2f} ns into the high "
                         f"phase, D = {run['stored']}")
    lines += ["", "core-minutes per bench (runs)"]
    for bench, runs in study["benches"].items():
        parts = [f"{corner} {entry['core_minutes']:.2f} ({entry['runs']})" for corner, entry in runs.items()]
        lines.append(f"  {bench:14s} " + "   ".join(parts))
    total = sum(entry["core_minutes"] for runs in study["benches"].values() for entry in runs.values())
    lines.append(f"  {'all':14s} {total:.2f}")
    return "\n".join(lines)


# ---- run -----------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m benches.settoff.study",
                                     description="timing and strike study of elmw_hv_settoff_1")
    parser.add_argument("--only", action="append", metavar="NAME", help=f"one of {', '.join(benches.BENCHES)}")
    parser.add_argument("--corner", action="append", metavar="NAME", help="a corner of the limits file")
    parser.add_argument("--workers", type=int, metavar="N", help="ngspice runs at a time (default: CORES, else every core)")
    parser.add_argument("--build", type=Path, default=ROOT / "build", metavar="DIR")
    parser.add_argument("--netlist", type=Path, metavar="PATH",
                        help=f"netlist of the cell (default: DIR/{deck.EXTRACTED}, the extracted cell)")
    parser.add_argument("--table", action="store_true", help="print the reStructuredText table of study.json")
    parser.add_argument("--against", nargs=2, type=Path, metavar=("OLD", "NEW"),
                        help="print one reStructuredText table of two study records, old against new")
    args = parser.parse_args(argv)
    unknown = [name for name in args.only or () if name not in benches.BENCHES]
    if unknown:
        raise StudyError(f"--only {' '.join(unknown)}: the benches are {', '.join(benches.BENCHES)}")
    try:
        args.workers = workers(args.workers)
    except CoresError as error:
        raise StudyError(str(error)) from error
    if args.netlist is None:
        args.netlist = args.build / deck.EXTRACTED
    return args


def load(path, missing_ok=False):
    if not path.is_file():
        if missing_ok:
            return {"benches": {}}
        raise StudyError(f"{path} is missing; run the study first")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path} is no JSON: {error}") from error
    if not isinstance(record, dict) or not isinstance(record.get("benches"), dict):
        raise StudyError(f"{path} is no study record")
    return record


def run(args, line):
    netlist = deck.netlist(args.netlist)
    chosen = [corners.by_name(name) for name in args.corner] if args.corner else corners.read()
    names = args.only or list(benches.BENCHES)
    root = args.build / FOLDER
    path = root / "study.json"
    record = load(path, missing_ok=True)
    if record["benches"] and record.get("netlist_sha256") != netlist.sha256:
        raise StudyError(f"{path} holds a study of {record.get('netlist', 'the schematic')}, not of {netlist.shown}; "
                         f"remove it or give another --build")
    record.update(netlist=netlist.shown, netlist_sha256=netlist.sha256)

    pool = Pool(root, args.workers, netlist)
    study = benches.Study(pool)
    started = time.monotonic()
    futures = {(name, corner.name): study.future(name, corner) for name in names for corner in chosen}
    for future in futures.values():
        future.exception()
    study.close()
    pool.close()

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
    if args.against:
        print(rst_against(*(load(path) for path in args.against)))
        return 0
    if args.table:
        print(rst(load(args.build / FOLDER / "study.json")))
        return 0
    return run(args, shlex.join([interpreter(), "-m", "benches.settoff.study", *argv]))


if __name__ == "__main__":
    sys.exit(command(main, "study"))
