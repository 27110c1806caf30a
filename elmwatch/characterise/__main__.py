# ----------------------------------------------------------------------------
# __main__.py    characterises the cells and writes Liberty
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cores
from . import CharacteriseError, cells, command, corners, flop, liberty, measure, netlist

LIBRARY = "elmw_hv_{corner}"


def area(name, lef_folder):
    path = Path(lef_folder) / f"{name}.lef"
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text() if path.is_file() else "", re.M)
    if not found:
        raise CharacteriseError(f"{path} is missing or has no SIZE")
    return float(found[1]) * float(found[2])


def chosen_cells(names):
    """The cells to characterise, refused before any run if one is unknown or none has timing."""
    known = [*cells.SPECS, *cells.SEQUENTIAL, *cells.AREA_ONLY]
    names = names or known
    if unknown := [name for name in names if name not in known]:
        raise CharacteriseError(f"{', '.join(unknown)} is no cell of the library, which has "
                                f"{', '.join(known)}")
    if len(set(names)) != len(names):
        raise CharacteriseError(f"--cells names a cell twice: {' '.join(names)}")
    if not any(name in cells.SPECS and cells.SPECS[name].arcs for name in names):
        raise CharacteriseError(f"--cells {' '.join(names)} holds no cell with timing, and a Liberty of these "
                                f"alone would replace the whole library")
    return names


def chosen_corners(names):
    if not names:
        return corners.read()
    if len(set(names)) != len(names):
        raise CharacteriseError(f"--corner names a corner twice: {' '.join(names)}")
    return [corners.by_name(name) for name in names]


def chosen_workers(given):
    try:
        return cores.workers(given)
    except cores.CoresError as error:
        raise CharacteriseError(str(error)) from error


def sizing(spec, corner, net, folder):
    """[(key, job, facts)] of the sizing runs of one cell at one corner."""
    found = []
    for arc in spec.arcs:
        for side in cells.side_states(spec, arc):
            where = folder / "sizing" / f"{arc.pin}_{arc.output}_{cells.when(side)}".replace("!", "n").replace("&", "_")
            job, facts = measure.sizing_job(spec, corner, net, arc, side, where)
            found.append((job.key, job, facts))
    if spec.inputs:
        job, facts = measure.capacitance_job(spec, corner, net, folder / "capacitance")
        found.append((job.key, job, facts))
    job, facts = measure.leakage_job(spec, corner, net, folder / "leakage")
    found.append((job.key, job, facts))
    return found


def timing(spec, corner, net, folder, sized):
    """[(key, job, facts)] of the timing runs of one cell at one corner, with windows from the sizing runs."""
    found = []
    for arc in spec.arcs:
        for side in cells.side_states(spec, arc):
            window = measure.window(sized[("sizing", arc, cells.when(side))][0])
            for slew in spec.slews:
                where = folder / f"{arc.pin}_{arc.output}_{cells.when(side)}_{slew:g}".replace("!", "n").replace("&", "_")
                job, facts = measure.timing_job(spec, corner, net, arc, side, slew, where, window)
                found.append((job.key, job, facts))
    return found


def assemble(spec, corner, done):
    """The result of one cell from {key: (values, facts)}."""
    result = {"leakage": measure.leakages(*done[("leakage",)]), "timing": {}}
    leakage = {cells.when(item.state): item for item in result["leakage"]}
    for arc in spec.arcs:
        tried = []
        for side in cells.side_states(spec, arc):
            keys = [("timing", arc, cells.when(side), slew) for slew in spec.slews]
            tables = measure.timing_tables(spec, corner, arc, [done[key][0] for key in keys], [done[key][1] for key in keys], leakage)
            tried.append((side, tables))
        result["timing"][arc] = cells.slowest(tried)[1]
    if spec.inputs:
        result["capacitance"] = measure.capacitances(spec, corner, *done[("capacitance",)], leakage)
    return result


def run_all(work, workers):
    """{(corner, cell): {key: (values, facts)}} of [(corner, cell, key, job, facts)]."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        values = list(pool.map(lambda entry: entry[3].run(), work))
    done = {}
    for (corner_name, name, key, _, facts), found in zip(work, values):
        done.setdefault((corner_name, name), {})[key] = (found, facts)
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elmwatch.characterise")
    parser.add_argument("--corner", action="append", help="corner names (default: every corner of the limits file)")
    parser.add_argument("--cells", nargs="*", help="cells (default: all)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, help="ngspice runs at a time (default: CORES, else every core)")
    args = parser.parse_args(argv)
    workers = chosen_workers(args.workers)
    build = Path(args.build)
    names = chosen_cells(args.cells)
    chosen = chosen_corners(args.corner)
    timed = [name for name in names if name in cells.SPECS]
    start = time.time()

    # runs of an earlier characterisation would stand beside this one's
    for corner in chosen:
        for name in names:
            shutil.rmtree(build / "characterise" / corner.name / name, ignore_errors=True)

    # ---- sizing, capacitance and leakage, then timing ----
    first, nets = [], {}
    for corner in chosen:
        for name in timed:
            spec = cells.SPECS[name]
            nets[name] = nets.get(name) or netlist.read(name, spec.ports, build / "extracted")
            folder = build / "characterise" / corner.name / name
            first += [(corner.name, name, key, job, facts) for key, job, facts in sizing(spec, corner, nets[name], folder)]
    done = run_all(first, workers)
    second = []
    for corner in chosen:
        for name in timed:
            spec = cells.SPECS[name]
            folder = build / "characterise" / corner.name / name
            second += [(corner.name, name, key, job, facts)
                       for key, job, facts in timing(spec, corner, nets[name], folder, done[(corner.name, name)])]
    for place, found in run_all(second, workers).items():
        done[place].update(found)

    # ---- the SETTOFF flop, both corners at once ----
    flops = [name for name in names if name in cells.SEQUENTIAL]
    runner = flop.Runner(workers)
    sequential = {}
    if flops:
        for name in flops:
            nets[name] = netlist.read(name, cells.SEQUENTIAL[name].ports, build / "extracted")
        work = [(corner, name) for corner in chosen for name in flops]
        with ThreadPoolExecutor(len(work)) as threads:
            futures = {(corner.name, name): threads.submit(flop.characterise, corner, nets[name],
                                                           build / "characterise" / corner.name / name, runner)
                       for corner, name in work}
        sequential = {key: future.result() for key, future in futures.items()}

    for corner in chosen:
        slews = sorted({slew for name in timed for slew in cells.SPECS[name].slews})
        loads = sorted({load for name in timed for load in cells.SPECS[name].loads})
        library = liberty.header(LIBRARY.format(corner=corner.name), corner, slews, loads)
        if flops:
            library.groups += liberty.flop_templates(flop.CONSTRAINT_SLEWS, flop.ERROR_SLEWS, flop.ERROR_LOADS, cells.SLEWS_X1)
        for name in names:
            if name in cells.SPECS:
                spec = cells.SPECS[name]
                group = liberty.cell_group(spec, area(name, build / "lef"), assemble(spec, corner, done[(corner.name, name)]))
            elif name in cells.SEQUENTIAL:
                group = liberty.flop_group(cells.SEQUENTIAL[name], area(name, build / "lef"), sequential[(corner.name, name)],
                                           cells.SLEWS_X1, cells.LOADS_X1, flop.CONSTRAINT_SLEWS, flop.ERROR_SLEWS,
                                           flop.ERROR_LOADS)
            else:
                group = liberty.cell_group(cells.PHYSICAL[name], area(name, build / "lef"))
            library.groups.append(group)
        path = liberty.write(build / "lib" / f"{LIBRARY.format(corner=corner.name)}.lib", library,
                             flop.liberty_notes() if flops else ())
        print(f"wrote {path}")

    for kind, (runs, seconds) in sorted(runner.spent.items()):
        print(f"  flop {kind:<10} {runs:5d} runs {seconds / 60:8.2f} run-minutes")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterisation: {len(first) + len(second) + runner.count} ngspice runs, {time.time() - start:.1f} s, "
          f"{(used.ru_utime + used.ru_stime) / 60:.2f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "characterise"))
