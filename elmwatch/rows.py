# ----------------------------------------------------------------------------
# rows.py    end caps at both ends of every placed row
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

END_CAP = "elmw_hv_tap_1"
TIMEOUT = 300


class RowError(RuntimeError):
    pass


def faults(rows, instances, cap=END_CAP):
    """Rows as (name, x min, x max, y min, y max); instances as (name, master, x min, x max, y min, y max)."""
    found = []
    if not rows:
        return ["the database holds no row"]
    for name, left, right, bottom, top in rows:
        inside = sorted((x1, x2, master, instance) for instance, master, x1, x2, y1, y2 in instances
                        if y1 >= bottom and y2 <= top and x1 >= left and x2 <= right)
        if not inside:
            found.append(f"{name} holds no cell")
            continue
        first, last = inside[0], max(inside, key=lambda entry: entry[1])
        for end, (x1, x2, master, instance), edge, at in (("starts", first, left, first[0]), ("ends", last, right, last[1])):
            if master != cap or at != edge:
                found.append(f"{name} {end} with {master} {instance} at x = {at / 1000:g} um, not with {cap} at {edge / 1000:g} um")
    return found


# ---- inside OpenROAD -----------------------------------------------------------

def read_database(path):
    import odb

    database = odb.dbDatabase.create()
    odb.read_db(database, str(path))
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        raise RowError(f"{path} holds no block")
    block = chip.getBlock()
    rows = [(row.getName(), row.getBBox().xMin(), row.getBBox().xMax(), row.getBBox().yMin(), row.getBBox().yMax())
            for row in block.getRows()]
    instances = [(inst.getName(), inst.getMaster().getName(), inst.getBBox().xMin(), inst.getBBox().xMax(),
                  inst.getBBox().yMin(), inst.getBBox().yMax()) for inst in block.getInsts() if inst.isPlaced()]
    return rows, instances


def report(path):
    rows, instances = read_database(path)
    found = faults(rows, instances)
    for line in found:
        print(f"ROW FAULT {line}")
    print(f"ROWS CHECKED {len(rows)}")
    return found


# ---- from outside ------------------------------------------------------------

def check(path):
    """Faults of the placed database at path, run in OpenROAD's Python."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path} is missing")
    binary = shutil.which(os.environ.get("OPENROAD", "openroad"))
    if not binary:
        raise RowError("no openroad on PATH")
    done = subprocess.run([binary, "-python", "-exit", "-no_splash", str(Path(__file__).resolve()), str(path.resolve())],
                          capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    checked = re.search(r"^ROWS CHECKED (\d+)$", text, re.M)
    if done.returncode not in (0, 1) or not checked:
        raise RowError(f"openroad could not read {path}: {text.strip()[-300:]}")
    return re.findall(r"^ROW FAULT (.*)$", text, re.M)


if __name__ == "__main__":
    try:
        sys.exit(1 if report(sys.argv[1]) else 0)
    except Exception as error:
        print(f"ROW ERROR {error}")
        sys.exit(2)
