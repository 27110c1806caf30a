# ----------------------------------------------------------------------------
# pool.py    fixed ngspice workers, one run folder each run
# ----------------------------------------------------------------------------

import collections
import dataclasses
import itertools
import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import Future, wait
from pathlib import Path

from elmwatch.characterise import spice

from . import deck
from .judge import StudyError

# ---- priorities ----------------------------------------------------------------

# Bisections are chains of single runs and wait on each step, so they go ahead of scans.
CHAIN = 0
SCAN  = 1

TOO_SMALL = re.compile(r"timestep too small", re.I)


@dataclasses.dataclass
class Job:
    bench:    str
    corner:   str
    name:     str
    text:     str
    expected: list
    retry:    str  = ""
    optional: list = dataclasses.field(default_factory=list)


class Pool:
    def __init__(self, root, workers, netlist):
        if workers < 1:
            raise StudyError(f"--workers {workers}: at least one worker is needed")
        self.root     = Path(root)
        self.netlist  = netlist
        self.seconds  = collections.Counter()
        self.runs     = collections.Counter()
        self.lock     = threading.Lock()
        self.order    = itertools.count()
        self.queue    = queue.PriorityQueue()
        self.threads  = [threading.Thread(target=self.work, daemon=True) for _ in range(workers)]
        for thread in self.threads:
            thread.start()

    def submit(self, job, priority=SCAN):
        future = Future()
        self.queue.put((priority, next(self.order), job, future))
        return future

    def run(self, jobs, priority=SCAN):
        """Values of each job, in order; the first failure is raised once all have finished."""
        futures = [self.submit(job, priority) for job in jobs]
        wait(futures)
        return [future.result() for future in futures]

    def close(self):
        """Stop the workers once the queue is empty."""
        for _ in self.threads:
            self.queue.put((SCAN + 1, next(self.order), None, None))
        for thread in self.threads:
            thread.join()

    def work(self):
        while True:
            _, _, job, future = self.queue.get()
            if job is None:
                return
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(self.simulate(job))
            except Exception as error:
                future.set_exception(error)

    def simulate(self, job):
        """Values of one job.

        A job with a retry deck that stops on 'timestep too small' is run once more with that deck,
        and its values then carry retried = 1.
        """
        folder = self.root / job.corner / job.bench / job.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(spice.init_lines()) + "\n")
        (folder / deck.NETLIST).write_text(self.netlist.text)
        log, status = self.ngspice(job, folder, "deck", job.text)
        if job.retry and TOO_SMALL.search(log):
            log, status = self.ngspice(job, folder, "retry", job.retry)
            return values(log, job, folder / "retry.log", status) | {"retried": 1}
        return values(log, job, folder / "deck.log", status)

    def ngspice(self, job, folder, stem, text):
        """Log and exit status of one ngspice run of text in folder, its CPU time booked to the job's bench."""
        binary = shutil.which(os.environ.get("NGSPICE", "ngspice"))
        if not binary:
            raise StudyError("no ngspice on PATH (or in $NGSPICE)")
        (folder / f"{stem}.sp").write_text(text)
        with open(folder / f"{stem}.log", "w") as log:
            process = subprocess.Popen([binary, "-b", f"{stem}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.seconds[(job.bench, job.corner)] += usage.ru_utime + usage.ru_stime
            self.runs[(job.bench, job.corner)] += 1
        return (folder / f"{stem}.log").read_text(), process.returncode


def values(log, job, where, status):
    """Values of a job's measures, None for an optional measure that ngspice reports as failed.

    Only the reported failure of an optional measure is forgiven. An optional measure with neither
    a value nor a failure, and any other failure or missing value, still stops the job.
    """
    optional = {name.lower() for name in job.optional}
    kept, failed = [], set()
    for line in log.splitlines():
        match = spice.FAILED.match(line)
        if match and next(filter(None, match.groups())).lower() in optional:
            failed.add(next(filter(None, match.groups())).lower())
            continue
        kept.append(line)
    found = spice.parse("\n".join(kept), job.expected, where, status)
    for name in job.optional:
        taken = [float(match[2]) for match in map(spice.VALUE.match, kept) if match and match[1].lower() == name.lower()]
        if taken and name.lower() in failed:
            raise StudyError(f"ngspice gave both a value and a failure for {name}; see {where}")
        if not taken and name.lower() not in failed:
            raise StudyError(f"ngspice took no value for {name} and reported no failure of it; see {where}")
        found[name] = taken[-1] if taken else None
    return found
