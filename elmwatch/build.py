# ----------------------------------------------------------------------------
# build.py    draws every cell and writes the site LEF
# ----------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cellfile, cores, generators, magic, site


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elmwatch.build")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, help="cells drawn at a time (default: CORES, else every core)")
    args = parser.parse_args(argv)
    try:
        workers = cores.workers(args.workers)
    except cores.CoresError as error:
        parser.error(str(error))
    names = args.cells or list(generators.ALL)
    unknown = [name for name in names if name not in generators.ALL]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    for name in names:
        try:
            sites = cellfile.read(name)["sites"]
        except cellfile.CellFileError as error:
            sys.exit(f"build: {error}")
        if sites != generators.ALL[name]().sites:
            sys.exit(f"build: {name}: cell.toml gives {sites} sites and the generator draws {generators.ALL[name]().sites}")

    build = Path(args.build)
    site.write(build / "lef" / site.FILE_NAME)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(magic.run, generators.ALL[name](), build) for name in names}
    failed = 0
    for name, job in jobs.items():
        try:
            job.result()
            print(f"drew {name}")
        except Exception as error:
            print(f"FAIL {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
