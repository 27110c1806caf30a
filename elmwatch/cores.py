# ----------------------------------------------------------------------------
# cores.py    the one core count of make, benches and tests
# ----------------------------------------------------------------------------

import os


class CoresError(ValueError):
    pass


def cores(environ=None):
    """Workers from CORES, which make exports, or every core this process may run on."""
    text = (os.environ if environ is None else environ).get("CORES", "").strip()
    if not text:
        return len(os.sched_getaffinity(0))
    if not text.isdecimal() or int(text) < 1:
        raise CoresError(f"CORES={text!r}: give a whole number of at least 1")
    return int(text)


def workers(given=None):
    """A command's --workers where given, else cores()."""
    if given is None:
        return cores()
    if given < 1:
        raise CoresError(f"--workers {given}: at least one worker is needed")
    return given
