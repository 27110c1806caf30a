# ----------------------------------------------------------------------------
# judge.py    bisection, strike classes and window widths
# ----------------------------------------------------------------------------

import math

from elmwatch.characterise import CharacteriseError

HIGH = 0.9
LOW  = 0.1

CLASSES = ("ok", "flagged", "corrected", "miscorrected", "silent", "unsettled")
LEVELS  = ("q", "error_set", "error_seu_bar")

TD_OUTCOMES = ("right", "flagged", "seen", "miss")
TD_VALUES   = ("q_end", "flag_end", "q_turn")


class StudyError(CharacteriseError):
    pass


# ---- bisection -------------------------------------------------------------

def bisect(evaluate, one_end, other_end, resolution):
    """The end of a bracket no wider than resolution that passes, on the boundary between the given ends.

    evaluate takes a list of points and returns whether each passes, so that both ends run together.
    """
    if not resolution > 0:
        raise StudyError(f"bisection resolution {resolution} is not positive")
    ends = evaluate([one_end, other_end])
    if len(ends) != 2:
        raise StudyError(f"bisection: {len(ends)} outcomes for the two ends of the bracket")
    if ends[0] == ends[1]:
        outcome = "passes" if ends[0] else "fails"
        raise StudyError(f"bisection: the bracket {one_end:g} to {other_end:g} {outcome} at both ends, "
                         f"so it holds no boundary")
    passing, failing = (one_end, other_end) if ends[0] else (other_end, one_end)
    while abs(passing - failing) > resolution:
        middle = (passing + failing) / 2
        (outcome,) = evaluate([middle])
        if outcome:
            passing = middle
        else:
            failing = middle
    return passing


# ---- levels and strike classes ----------------------------------------------

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def level(volts, vdd, what):
    """1 above 90 % of vdd, 0 below 10 %, None between."""
    if volts is None:
        raise StudyError(f"no value of {what}")
    if not number(volts):
        raise StudyError(f"{what} is no number: {volts!r}")
    if volts >= HIGH * vdd:
        return 1
    if volts <= LOW * vdd:
        return 0
    return None


def classify(values, stored, vdd):
    """Class of a strike run from the levels at the end of the low phase."""
    lost = [name for name in LEVELS if name not in values]
    if lost:
        raise StudyError(f"strike run without {', '.join(lost)}")
    q, flag, seu_bar = (level(values[name], vdd, name) for name in LEVELS)
    if None in (q, flag, seu_bar):
        return "unsettled"
    if flag:
        return "flagged"
    if not seu_bar:
        return "corrected" if q == stored else "miscorrected"
    return "ok" if q == stored else "silent"


def td_outcome(found, stored, vdd, end_ns):
    """Outcome of a high-phase strike on the TD part.

    right    Q holds D = stored just before the next rising edge
    flagged  else Error_SET is high there
    seen     else Q crossed VDD / 2 after the falling edge, where a self-checker sees it
    miss     none of these

    q_turn is the time (s) of Q's first crossing after the falling edge, None where it did not cross.
    """
    lost = [name for name in TD_VALUES if name not in found]
    if lost:
        raise StudyError(f"TD strike run without {', '.join(lost)}")
    q, flag, turn = level(found["q_end"], vdd, "Q"), level(found["flag_end"], vdd, "Error_SET"), found["q_turn"]
    if turn is not None and not number(turn):
        raise StudyError(f"the crossing time of Q is no number: {turn!r}")
    if q == stored:
        return "right"
    if flag == 1:
        return "flagged"
    if turn is not None and turn * 1e9 < end_ns:
        return "seen"
    return "miss"


# ---- worst of several ---------------------------------------------------------

def worst(found, pick=max):
    """Key of the greatest value of found, or of the least with pick=min."""
    if not found:
        raise StudyError("no figures to pick the worst from")
    lost = [key for key, value in found.items() if value is None]
    if lost:
        raise StudyError(f"no figure for {', '.join(map(str, lost))}")
    return pick(found, key=found.get)


# ---- windows ---------------------------------------------------------------

def windows(times, classes, wanted, step):
    """(first, last, width) of each run of consecutive strike times of class wanted.

    Each strike time stands for one step, so a lone time is a window of one step.
    """
    if len(times) != len(classes):
        raise StudyError(f"{len(times)} strike times against {len(classes)} classes")
    order = sorted(zip(times, classes))
    found, first, last = [], None, None
    for time, kind in order:
        if kind == wanted and first is not None and time - last <= step * 1.5:
            last = time
            continue
        if first is not None:
            found.append((first, last, last - first + step))
            first = None
        if kind == wanted:
            first = last = time
    if first is not None:
        found.append((first, last, last - first + step))
    return found


def widest(found):
    """The widest window, or None."""
    return max(found, key=lambda window: window[2], default=None)


# ---- probe comparison -------------------------------------------------------

PROBE_BAND = 0.20


def differs(found, probe):
    """True when found lies more than PROBE_BAND away from a probe figure."""
    if found is None or probe is None:
        return False
    return abs(found - probe) > PROBE_BAND * abs(probe)
