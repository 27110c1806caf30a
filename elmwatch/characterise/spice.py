# ----------------------------------------------------------------------------
# spice.py    ngspice decks and batch runs
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from . import CharacteriseError

MODELS  = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI    = "ihp-sg13g2/libs.tech/ngspice/osdi"
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12 vntol=1e-6"

VALUE  = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.I)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|(\S+)\s+failed!|(\w+)\s*=\s*failed)", re.I)
ERROR  = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|could not find a valid modelname|undefined parameter|too (few|many) parameters", re.I)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_dir():
        raise CharacteriseError("PDK_ROOT does not hold ihp-sg13g2's ngspice models")
    return Path(root)


def header(corner):
    """Models through cornerMOShv, temperature and options."""
    return "\n".join([
        f".lib {pdk_root() / MODELS / 'cornerMOShv.lib'} {corner.section}",
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f".param vdd={corner.vdd:g}",
    ])


def init_lines():
    osdi = sorted((pdk_root() / OSDI).glob("*.osdi"))
    if not osdi:
        raise CharacteriseError("no OSDI models under $PDK_ROOT/" + OSDI)
    return ["set num_threads=1", "set numdgt=10", *(f"osdi {path}" for path in osdi)]


# ---- run folders ----------------------------------------------------------

class Folders:
    """The folders that runs of this process have named, each handed out once."""

    def __init__(self):
        self.taken = set()
        self.lock  = threading.Lock()

    def claim(self, folder):
        key = Path(folder).resolve()
        with self.lock:
            if key in self.taken:
                raise CharacteriseError(f"two runs name the folder {folder}: the second would rewrite the deck "
                                        f"that the first one's ngspice reads, so every run needs a folder of its own")
            self.taken.add(key)


FOLDERS = Folders()


def run(deck, folder, stem, expected, folders=FOLDERS):
    """Run deck in a folder no other run of this process has named; return {name: value} for expected."""
    binary = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if not binary:
        raise CharacteriseError("no ngspice on PATH (or in $NGSPICE)")
    folder = Path(folder)
    folders.claim(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init_lines()) + "\n")
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    done = subprocess.run([binary, "-b", path.name], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    return parse(log, expected, folder / f"{stem}.log", done.returncode)


def parse(log, expected, where="the log", status=0):
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line) and not FAILED.match(line)]
    if status or errors:
        raise CharacteriseError(f"ngspice failed (exit {status}): {'; '.join(errors[:3]) or 'no message'}; see {where}")
    failed = [next(filter(None, match.groups())) for match in map(FAILED.match, log.splitlines()) if match]
    values = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    lost = [name for name in expected if name.lower() not in values or not math.isfinite(values[name.lower()])]
    if lost or failed:
        raise CharacteriseError(f"ngspice took no value for {', '.join(lost or failed)[:200]}; see {where}")
    return {name: values[name.lower()] for name in expected}
