# ----------------------------------------------------------------------------
# __main__.py    characterises the cells and writes Liberty
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import CharacteriseError, cells, corners, liberty, measure, netlist

LIBRARY = "elmw_hv_{corner}"


def area(name, lef_folder):
    path = Path(lef_folder) / f"{name}.lef"
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text() if path.is_file() else "", re.M)
    if not found:
        raise CharacteriseError(f"{path} is missing or has no SIZE")
    return float(found[1]) * float(found[2])


def plan(spec, corner, net, folder):
    """[(key, job, facts)] for one cell at one corner."""
    found = []
    for arc in spec.arcs:
        for side in cells.side_states(spec, arc):
            for slew in spec.slews:
                where = folder / f"{arc.pin}_{arc.output}_{cells.when(side)}_{slew:g}".replace("!", "n").replace("&", "_")
                job, facts = measure.timing_job(spec, corner, net, arc, side, slew, where)
                found.append((job.key, job, facts))
    if spec.inputs:
        job, facts = measure.capacitance_job(spec, corner, net, folder / "capacitance")
        found.append((job.key, job, facts))
    job, facts = measure.leakage_job(spec, corner, net, folder / "leakage")
    found.append((job.key, job, facts))
    return found


def assemble(spec, corner, done):
    """The result of one cell from {key: (values, facts)}."""
    result = {"timing": {}}
    for arc in spec.arcs:
        tried = []
        for side in cells.side_states(spec, arc):
            keys = [("timing", arc, cells.when(side), slew) for slew in spec.slews]
            tables = measure.timing_tables(spec, corner, arc, [done[key][0] for key in keys], [done[key][1] for key in keys])
            tried.append((side, tables))
        result["timing"][arc] = cells.slowest(tried)[1]
    if spec.inputs:
        result["capacitance"] = measure.capacitances(spec, corner, *done[("capacitance",)])
    result["leakage"] = measure.leakages(*done[("leakage",)])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elmwatch.characterise")
    parser.add_argument("--corner", action="append", help="corner names (default: every corner of the limits file)")
    parser.add_argument("--cells", nargs="*", help="cells (default: all)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    build = Path(args.build)
    chosen = [corners.by_name(name) for name in args.corner] if args.corner else corners.read()
    names = args.cells or [*cells.SPECS, *cells.AREA_ONLY]
    start = time.time()

    work = []
    for corner in chosen:
        for name in names:
            if name in cells.SPECS:
                spec = cells.SPECS[name]
                net = netlist.read(name, spec.ports, build / "extracted")
                folder = build / "characterise" / corner.name / name
                work += [(corner.name, name, key, job, facts) for key, job, facts in plan(spec, corner, net, folder)]
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        values = list(pool.map(lambda entry: entry[3].run(), work))
    done = {}
    for (corner_name, name, key, _, facts), found in zip(work, values):
        done.setdefault((corner_name, name), {})[key] = (found, facts)

    for corner in chosen:
        slews = sorted({slew for name in names if name in cells.SPECS for slew in cells.SPECS[name].slews})
        loads = sorted({load for name in names if name in cells.SPECS for load in cells.SPECS[name].loads})
        library = liberty.header(LIBRARY.format(corner=corner.name), corner, slews, loads)
        for name in names:
            if name in cells.SPECS:
                spec = cells.SPECS[name]
                group = liberty.cell_group(spec, area(name, build / "lef"), assemble(spec, corner, done[(corner.name, name)]))
            elif name in cells.AREA_ONLY:
                group = liberty.cell_group(cells.Spec(name, (), {}), area(name, build / "lef"))
            else:
                raise CharacteriseError(f"{name} is no cell of the library")
            library.groups.append(group)
        path = liberty.write(build / "lib" / f"{LIBRARY.format(corner=corner.name)}.lib", library)
        print(f"wrote {path}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterisation: {len(work)} ngspice runs, {time.time() - start:.1f} s, "
          f"{(used.ru_utime + used.ru_stime) / 60:.2f} core-minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
