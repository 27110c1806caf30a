# ----------------------------------------------------------------------------
# benches.py    timing and strike benches of elmw_hv_settoff_1
# ----------------------------------------------------------------------------

import threading
from concurrent.futures import ThreadPoolExecutor

from . import deck
from .deck import Measures
from .judge import CLASSES, HIGH, TD_OUTCOMES, StudyError, bisect, classify, level, td_outcome, widest, windows, worst
from .pool import CHAIN, SCAN, Job

# ---- timeline and criteria (ns) -----------------------------------------------

FIRST      = 1.0        # first rising edge
LOW        = 5.0        # low phase of the short benches
SETTLE     = 3.0        # falling edge or strike to the levels that are judged
LEAD       = 0.5        # a measure starts this long before the edge it follows
RESOLUTION = 0.001
SLOWDOWN   = 1.1        # least clock-to-Q times this is still a capture

EDGES = {"rise": (0, 1), "fall": (1, 0)}
OTHER = {"rise": "fall", "fall": "rise"}

# ---- strikes -------------------------------------------------------------------

STRIKE_FC      = 300
CHARGE_BAND    = 0.02
SCAN_NETS      = ("master", "master_bar", "n", "n_bar")
SCAN_TO        = 0.4    # last strike after the falling edge; the first is at the rising edge
SCAN_STEP      = 0.05
LOW_STRIKE     = 2.0    # falling edge to a strike in the low phase
SWEEP_NETS     = ("n", "n_bar")
COARSE_FC      = tuple(range(10, 301, 10))
FINE_FC        = 2

TD_NETS        = ("td_node", "td_bar", "td_fall", "td_rise", "td_foot")
TD_FC          = (100, 300)
TD_STEP        = 0.25   # strike times from the rising edge to the falling edge
TD_ENDED       = 2.0    # strikes that end this far into the high phase...
TD_RESTORED    = 1.0    # ...must see the TD node restored within this long

# A TD strike is judged 10 ns into the low phase rather than at its end. With no further strike
# nothing in the flop moves later in a low phase, and the droop bench covers the whole of it.
TD_LOW         = 10.0

# Nets whose level after a capture the levels bench measures, and the pairs among them that are
# each other's complement.
HELD_NETS = ("master", "master_bar", "n", "n_bar", "td_node", "td_bar")
PAIRS     = (("master", "master_bar"), ("n", "n_bar"), ("td_node", "td_bar"))

# The branch nodes of the TD are n diffusions only, so a strike can pull them only towards VSS,
# whatever they hold.
BRANCH_NODES = ("td_fall", "td_rise", "td_foot")


def struck_level(held, net):
    """The level a strike on net pulls away from, given the levels held after a capture."""
    if net in BRANCH_NODES:
        return 1
    if net not in held:
        raise StudyError(f"no strike polarity for {net}")
    return held[net]


def scan_times(high):
    """Strike times against the falling edge, from the rising edge to SCAN_TO after the falling edge."""
    count = round((SCAN_TO + high) / SCAN_STEP)
    return [round(-high + k * SCAN_STEP, 3) for k in range(count + 1)]


def td_times(high):
    """Strike times into the high phase, from the rising edge to the falling edge."""
    count = round(high / TD_STEP)
    return [round(k * TD_STEP, 3) for k in range(count + 1)]


# ---- study context -------------------------------------------------------------

class Study:
    """Runs each bench once a corner, in its own thread, and hands its result to the benches that need it."""

    def __init__(self, pool):
        self.pool    = pool
        self.futures = {}
        self.lock    = threading.Lock()
        self.drivers = ThreadPoolExecutor(64)

    def future(self, name, corner):
        with self.lock:
            key = (name, corner.name)
            if key not in self.futures:
                self.futures[key] = self.drivers.submit(BENCHES[name], self, corner)
            return self.futures[key]

    def need(self, name, corner):
        return self.future(name, corner).result()

    def held(self, corner, stored):
        """Level of each of HELD_NETS once D = stored is captured, from the levels bench."""
        return self.need("levels", corner)["held"][stored]

    def job(self, bench, corner, name, title, clock, data, start, stop, measures, extra=(), struck=False,
            settled=True):
        """A deck of a flop that has held D = start; with settled False the operating point sets N."""
        vdd = corner.vdd
        n_level = self.held(corner, start)["n"] if settled else None
        text = deck.text(corner, title, deck.wave(clock, vdd), deck.wave(data, vdd, start), n_level, stop, measures,
                         extra, struck)
        retry = text.replace(deck.STRIKE_OPTIONS, deck.RETRY_OPTIONS) if struck else ""
        return Job(bench, corner.name, name, text, measures.required, retry, list(measures.optional))

    def close(self):
        self.drivers.shutdown(wait=True)


def together(calls):
    """Results of independent calls, each in its own thread, so that their runs share the pool."""
    with ThreadPoolExecutor(len(calls)) as threads:
        futures = {key: threads.submit(call) for key, call in calls.items()}
    return {key: future.result() for key, future in futures.items()}


def nanoseconds(seconds):
    return seconds * 1e9


# ---- 0. levels after a capture -----------------------------------------------------

def held_levels(found, vdd):
    """Levels of HELD_NETS after a capture of D = 0 and of D = 1, from the values of each run.

    A net between levels, a net that does not follow D, a pair that is not complementary, a td_node
    that is not precharged or a Q that does not take D stops the study, since every strike direction
    and the initial state of N follow from these levels.
    """
    held = []
    for stored, values in enumerate(found):
        levels = {net: level(values.get(f"at_{net}"), vdd, f"{net} after capturing D = {stored}")
                  for net in (*HELD_NETS, "q")}
        between = [net for net, value in levels.items() if value is None]
        if between:
            raise StudyError(f"{', '.join(between)} between levels after capturing D = {stored}")
        if levels.pop("q") != stored:
            raise StudyError(f"Q does not take D = {stored} at a capture")
        for one, other in PAIRS:
            if levels[one] == levels[other]:
                raise StudyError(f"{one} and {other} both at {levels[one]} after capturing D = {stored}")
        if levels["td_node"] != 1:
            raise StudyError(f"td_node is not precharged in the high phase after capturing D = {stored}")
        held.append(levels)
    if len(held) != 2:
        raise StudyError(f"levels of {len(held)} captures, not of D = 0 and D = 1")
    fixed = [net for net in ("master", "n") if held[0][net] == held[1][net]]
    if fixed:
        raise StudyError(f"{', '.join(fixed)} does not follow D")
    return held


def levels(study, corner):
    """Level of each net that a strike or the initial state needs, late in the high phase after a capture."""
    high = deck.rated(corner).high_ns
    fall = FIRST + high
    jobs = []
    for stored in (0, 1):
        measures = Measures()
        for net in (*HELD_NETS, "q"):
            measures.at(f"at_{net}", net, fall - 0.1)
        jobs.append(study.job("levels", corner, f"levels_{stored}", f"levels after capturing D = {stored}",
                              deck.clock([FIRST], high), [], stored, fall, measures, settled=False))
    return {"held": held_levels(study.pool.run(jobs, CHAIN), corner.vdd)}


# ---- 1. clock to Q and clock to N ------------------------------------------------

def toggling(high):
    """Three rising edges, the first capturing 0, the second 1 and the third 0 again."""
    rises = [FIRST + k * (high + LOW) for k in range(3)]
    data = [(rises[0] + high + LOW / 2, 1), (rises[1] + high + LOW / 2, 0)]
    return rises, deck.clock(rises, high), data, rises[2] + high + 1.0


def n_edges(study, corner, one, zero):
    """(rise, fall) of N from its changes at the captures of D = 1 and of D = 0."""
    return (one, zero) if study.held(corner, 1)["n"] == 1 else (zero, one)


def clock_to_q(study, corner):
    high, half = deck.rated(corner).high_ns, corner.vdd / 2
    rises, clock, data, stop = toggling(high)
    measures = (Measures()
                .when("clock_up",    "clk", half, "rise",  rises[1] - LEAD)
                .when("q_up",        "q",   half, "rise",  rises[1] - LEAD)
                .when("n_one",       "n",   half, "cross", rises[1] - LEAD)
                .when("clock_again", "clk", half, "rise",  rises[2] - LEAD)
                .when("q_down",      "q",   half, "fall",  rises[2] - LEAD)
                .when("n_zero",      "n",   half, "cross", rises[2] - LEAD)
                .extreme("flag_most", "max", "error_set", rises[0] + high + LEAD, stop)
                .extreme("seu_least", "min", "error_seu_bar", rises[0] + high, stop))
    job = study.job("clock_to_q", corner, "clock_to_q", "clock to Q", clock, data, 0, stop, measures)
    (found,) = study.pool.run([job], CHAIN)
    rise, fall = n_edges(study, corner, found["n_one"] - found["clock_up"], found["n_zero"] - found["clock_again"])
    return {
        "clock_to_q_rise": nanoseconds(found["q_up"] - found["clock_up"]),
        "clock_to_q_fall": nanoseconds(found["q_down"] - found["clock_again"]),
        "clock_to_n_rise": nanoseconds(rise),
        "clock_to_n_fall": nanoseconds(fall),
        "error_set_most":  found["flag_most"],
        "error_seu_bar_least": found["seu_least"],
    }


# ---- 3. Dcomp --------------------------------------------------------------------

def dcomp(study, corner):
    high, half = deck.rated(corner).high_ns, corner.vdd / 2
    rises, clock, data, stop = toggling(high)
    falls = [rise + high for rise in rises]
    measures = (Measures()
                .when("d_up",        "d",       half, "rise", falls[0])
                .when("after_d_up",  "compare", half, "rise", falls[0])
                .when("d_down",      "d",       half, "fall", falls[1])
                .when("after_d_down", "compare", half, "rise", falls[1])
                .when("n_one",       "n",       half, "cross", rises[1] - LEAD)
                .when("after_n_one", "compare", half, "fall",  rises[1] - LEAD)
                .when("n_zero",      "n",       half, "cross", rises[2] - LEAD)
                .when("after_n_zero", "compare", half, "fall", rises[2] - LEAD))
    job = study.job("dcomp", corner, "dcomp", "detection XOR delay", clock, data, 0, stop, measures)
    (found,) = study.pool.run([job], CHAIN)
    rise, fall = n_edges(study, corner, found["after_n_one"] - found["n_one"],
                         found["after_n_zero"] - found["n_zero"])
    delays = {
        "d_rise": nanoseconds(found["after_d_up"] - found["d_up"]),
        "d_fall": nanoseconds(found["after_d_down"] - found["d_down"]),
        "n_rise": nanoseconds(rise),
        "n_fall": nanoseconds(fall),
    }
    edge = worst(delays)
    return {**{f"dcomp_{name}": delay for name, delay in delays.items()}, "dcomp": delays[edge], "dcomp_edge": edge}


# ---- 2. setup and hold of D against the rising edge ------------------------------

def setup_hold(study, corner):
    nominal = study.need("clock_to_q", corner)
    high, half = deck.rated(corner).high_ns, corner.vdd / 2
    first, second = FIRST, FIRST + high + LOW
    stop = second + 2.5

    def search(kind, edge):
        old, new = EDGES[edge]
        check = second + SLOWDOWN * nominal[f"clock_to_q_{edge}"]

        def evaluate(points):
            jobs = []
            for point in points:
                if kind == "setup":
                    data = [(second - point, new)]
                else:
                    data = [(first + high + LOW / 2, new), (second + point, old)]
                measures = Measures().at("q_check", "q", check).at("q_end", "q", stop - 0.05)
                jobs.append(study.job("setup_hold", corner, f"{kind}_{edge}_{point:+.5f}", f"D {kind} on a {edge}",
                                      deck.clock([first, second], high), data, old, stop, measures))
            return [(found["q_check"] > half) == bool(new) and level(found["q_end"], corner.vdd, "Q") == new
                    for found in study.pool.run(jobs, CHAIN)]

        return bisect(evaluate, 2.0, -1.0, RESOLUTION)

    found = together({(kind, edge): (lambda kind=kind, edge=edge: search(kind, edge))
                      for kind in ("setup", "hold") for edge in EDGES})
    result = {f"{kind}_{edge}": value for (kind, edge), value in found.items()}
    for kind in ("setup", "hold"):
        edge = worst({edge: found[(kind, edge)] for edge in EDGES})
        result[kind], result[f"{kind}_edge"] = found[(kind, edge)], edge
    return result


# ---- 4. error flop setup and hold against the falling edge -----------------------

def error_flop(study, corner):
    high, vdd = deck.rated(corner).high_ns, corner.vdd
    first, second = FIRST, FIRST + high + LOW
    fall = second + high
    check = fall + SETTLE

    def search(kind, edge):
        old, new = EDGES[edge]

        def evaluate(points):
            jobs = []
            for point in points:
                moment = fall - point if kind == "setup" else fall + point
                measures = (Measures().at("flag_end", "error_set", check)
                            .extreme("flag_most", "max", "error_set", second, check))
                jobs.append(study.job("error_flop", corner, f"{kind}_{edge}_{point:+.5f}",
                                      f"error flop {kind} on a {edge} of D", deck.clock([first, second], high),
                                      [(moment, new)], old, check + 0.05, measures))
            if kind == "setup":
                return [level(found["flag_end"], vdd, "Error_SET") == 1 for found in study.pool.run(jobs, CHAIN)]
            return [level(found["flag_most"], vdd, "Error_SET") == 0 for found in study.pool.run(jobs, CHAIN)]

        return bisect(evaluate, 2.0, -1.0, RESOLUTION)

    found = together({(kind, edge): (lambda kind=kind, edge=edge: search(kind, edge))
                      for kind in ("setup", "hold") for edge in EDGES})
    result = {f"error_{kind}_{edge}": value for (kind, edge), value in found.items()}
    for kind in ("setup", "hold"):
        edge = worst({edge: found[(kind, edge)] for edge in EDGES})
        result[f"error_{kind}"], result[f"error_{kind}_edge"] = found[(kind, edge)], edge
    return result


# ---- 4a. next data just after the falling edge -------------------------------------

LATE_OFFSETS = (0.0, 0.05, 0.1, 0.2, 0.3, 0.5, 1.0)


def late_disturbed(found, old, vdd):
    """A late D change disturbs the flop if Q loses the captured value, Error_SET rises or Error_SEU_bar falls."""
    return (level(found["q_end"], vdd, "Q") != old or level(found["flag_most"], vdd, "Error_SET") != 0
            or level(found["seu_bar_least"], vdd, "Error_SEU_bar") != 1)


def late_data(study, corner):
    """D moves at the falling edge or just after it, as through a lockup latch, on both edges of D."""
    high, vdd = deck.rated(corner).high_ns, corner.vdd
    first, second = FIRST, FIRST + high + LOW
    fall = second + high
    check = fall + SETTLE
    jobs = []
    for edge, (old, new) in EDGES.items():
        for offset in LATE_OFFSETS:
            measures = (Measures().at("q_end", "q", check)
                        .extreme("flag_most", "max", "error_set", fall, check)
                        .extreme("seu_bar_least", "min", "error_seu_bar", fall, check))
            jobs.append(study.job("late_data", corner, f"late_{edge}_{offset:+.2f}", f"D {edge} {offset} ns after the falling edge",
                                  deck.clock([first, second], high), [(fall + offset, new)], old, check + 0.05, measures))
    disturbed = {edge: [] for edge in EDGES}
    for job, found in zip(jobs, study.pool.run(jobs, CHAIN)):
        edge, offset = job.name.split("_")[1], float(job.name.split("_")[2])
        if late_disturbed(found, EDGES[edge][0], vdd):
            disturbed[edge].append(offset)
    return {"late_offsets": list(LATE_OFFSETS), "late_disturbed_rise": disturbed["rise"],
            "late_disturbed_fall": disturbed["fall"]}


# ---- strikes -----------------------------------------------------------------------

def strike_job(study, corner, bench, name, net, stored, start, charge, check, measures=None):
    """One capture of D = stored at the first rising edge and a strike on net from start (ns)."""
    high = deck.rated(corner).high_ns
    measures = measures or Measures()
    # a measure named after a node would hide the node's vector from every later measure
    (measures.at("q_end", "q", check).at("flag_end", "error_set", check).at("seu_bar_end", "error_seu_bar", check)
     .at("n_end", "n", check).charge("charge", start, check))
    struck_high = struck_level(study.held(corner, stored), net) == 1
    extra = deck.strike(net, struck_high, charge, start)
    return study.job(bench, corner, name, f"{charge:g} fC on {net} at {start:g} ns, D = {stored}",
                     deck.clock([FIRST], high), [], stored, check + 0.02, measures, extra, struck=True)


def injected(found, charge, where):
    """Stops a run whose strike did not inject its charge."""
    if abs(abs(found["charge"]) * 1e15 - charge) > CHARGE_BAND * charge:
        raise StudyError(f"{where}: the strike injected {abs(found['charge']) * 1e15:.1f} fC, not {charge:g} fC")


def judged(found, stored, charge, corner, where):
    """Class of a strike run, after the charge it injected is checked."""
    injected(found, charge, where)
    levels = {"q": found["q_end"], "error_set": found["flag_end"], "error_seu_bar": found["seu_bar_end"]}
    return classify(levels, stored, corner.vdd)


# ---- 5. correction glitch ------------------------------------------------------------

def glitch(study, corner):
    high, half = deck.rated(corner).high_ns, corner.vdd / 2
    start = FIRST + high + LOW_STRIKE
    jobs = []
    for stored in (0, 1):
        measures = (Measures().when("q_away", "q", half, "cross", start)
                    .when("q_back", "q", half, "cross", start, count=2)
                    .extreme("seu_least", "min", "error_seu_bar", start, start + SETTLE))
        jobs.append(strike_job(study, corner, "glitch", f"glitch_{stored}", "n", stored, start, STRIKE_FC,
                               start + SETTLE, measures))
    result = {}
    for stored, found in zip((0, 1), study.pool.run(jobs, CHAIN)):
        result[f"glitch_{stored}"] = nanoseconds(found["q_back"] - found["q_away"])
        result[f"class_{stored}"] = judged(found, stored, STRIKE_FC, corner, f"glitch at D = {stored}")
    stored = worst({stored: result[f"glitch_{stored}"] for stored in (0, 1)})
    result["glitch"], result["glitch_stored"] = result[f"glitch_{stored}"], stored
    return result


# ---- 6. least high phase with toggling data ------------------------------------------

CYCLES = 4


def min_high(study, corner):
    rated, vdd = deck.rated(corner), corner.vdd
    seen = {}

    def evaluate(points):
        jobs = []
        for high in points:
            rises = [FIRST, FIRST + rated.high_ns + LOW]
            for _ in range(CYCLES):
                rises.append(rises[-1] + high + LOW)
            highs = [rated.high_ns] + [high] * CYCLES
            clock = [change for rise, width in zip(rises, highs) for change in ((rise, 1), (rise + width, 0))]
            data = [(rise + width + LOW / 2, 1 - k % 2) for k, (rise, width) in enumerate(zip(rises[:CYCLES], highs))]
            stop = rises[-1] - 0.2
            measures = Measures()
            for k in range(1, CYCLES + 1):
                measures.at(f"q_{k}", "q", rises[k + 1] - 0.3)
            measures.extreme("flag_most", "max", "error_set", rises[1], stop)
            measures.extreme("seu_least", "min", "error_seu_bar", rises[1], stop)
            jobs.append(study.job("min_high", corner, f"high_{high:.5f}", f"high phase {high:g} ns, toggling D",
                                  clock, data, 0, stop, measures))
        outcomes = []
        for high, found in zip(points, study.pool.run(jobs, CHAIN)):
            right = all(level(found[f"q_{k}"], vdd, "Q") == k % 2 for k in range(1, CYCLES + 1))
            quiet = level(found["flag_most"], vdd, "Error_SET") == 0
            kept = level(found["seu_least"], vdd, "Error_SEU_bar") == 1
            seen[high] = {"q_right": right, "error_set_most": found["flag_most"], "error_seu_bar_least": found["seu_least"]}
            outcomes.append(right and quiet and kept)
        return outcomes

    least = bisect(evaluate, rated.high_ns, 0.2, RESOLUTION)
    return {"min_high": least, "at_rated": seen[rated.high_ns]}


# ---- 7. widest SET on D that is flagged --------------------------------------------

def widest_set(study, corner):
    timing, errors = study.need("setup_hold", corner), study.need("error_flop", corner)
    high, vdd = deck.rated(corner).high_ns, corner.vdd
    first, second = FIRST, FIRST + high + LOW
    fall = second + high
    check = fall + SETTLE
    captured = {}

    def search(stored):
        lead = "rise" if stored == 0 else "fall"
        setup = timing[f"setup_{lead}"]

        def evaluate(points):
            jobs = []
            for width in points:
                data = [(second - setup, 1 - stored), (second - setup + width, stored)]
                measures = Measures().at("flag_end", "error_set", check).at("q_held", "q", fall - 0.1)
                jobs.append(study.job("widest_set", corner, f"set_{stored}_{width:.5f}",
                                      f"SET of {width:g} ns on D = {stored}", deck.clock([first, second], high),
                                      data, stored, check + 0.05, measures))
            outcomes = []
            for width, found in zip(points, study.pool.run(jobs, CHAIN)):
                captured[(stored, width)] = level(found["q_held"], vdd, "Q") == 1 - stored
                outcomes.append(level(found["flag_end"], vdd, "Error_SET") == 1)
            return outcomes

        width = bisect(evaluate, setup + 1.0, setup + high + 0.5, RESOLUTION)
        bound = setup + high - errors[f"error_setup_{OTHER[lead]}"]
        return {"width": width, "past_edge": width - setup, "bound": bound, "captured": captured[(stored, width)]}

    found = together({stored: (lambda stored=stored: search(stored)) for stored in (0, 1)})
    result = {f"{key}_{stored}": value for stored, figures in found.items() for key, value in figures.items()}
    stored = worst({stored: figures["width"] for stored, figures in found.items()}, min)
    result.update(widest_set=found[stored]["width"], widest_set_past_edge=found[stored]["past_edge"],
                  widest_set_bound=found[stored]["bound"], widest_set_stored=stored)
    return result


# ---- 8. TD node droop over the rated low phase ----------------------------------------

def droop(study, corner):
    rated, vdd = deck.rated(corner), corner.vdd
    fall, stop = FIRST + rated.high_ns, FIRST + rated.period_ns - 0.1
    jobs = []
    for stored in (0, 1):
        measures = (Measures().at("td_charged", "td_node", fall - 0.1)
                    .extreme("td_least", "min", "td_node", fall, stop)
                    .at("td_end", "td_node", stop)
                    .extreme("seu_least", "min", "error_seu_bar", fall, stop)
                    .extreme("flag_most", "max", "error_set", fall + LEAD, stop)
                    .at("q_end", "q", stop))
        jobs.append(study.job("droop", corner, f"droop_{stored}", f"TD node over the low phase, D = {stored}",
                              deck.clock([FIRST], rated.high_ns), [], stored, stop + 0.02, measures))
    result = {}
    for stored, found in zip((0, 1), study.pool.run(jobs, CHAIN)):
        result[f"droop_{stored}"] = found["td_charged"] - found["td_least"]
        result[f"td_end_{stored}"] = found["td_end"]
        result[f"error_seu_bar_least_{stored}"] = found["seu_least"]
        result[f"error_set_most_{stored}"] = found["flag_most"]
        result[f"q_right_{stored}"] = level(found["q_end"], vdd, "Q") == stored
    stored = worst({stored: result[f"droop_{stored}"] for stored in (0, 1)})
    result.update(droop=result[f"droop_{stored}"], droop_stored=stored,
                  error_seu_bar_least=min(result[f"error_seu_bar_least_{k}"] for k in (0, 1)),
                  seu_kept=all(level(result[f"error_seu_bar_least_{k}"], vdd, "Error_SEU_bar") == 1 for k in (0, 1)))
    return result


# ---- 9. strike scan around the falling edge ----------------------------------------------

def strike_scan(study, corner):
    high = deck.rated(corner).high_ns
    fall = FIRST + high
    cases = [(net, stored, delta) for net in SCAN_NETS for stored in (0, 1) for delta in scan_times(high)]
    jobs = [strike_job(study, corner, "strike_scan", f"strike_{net}_{stored}_{delta:+.2f}", net, stored,
                       fall + delta, STRIKE_FC, fall + SETTLE) for net, stored, delta in cases]
    runs = []
    for (net, stored, delta), found in zip(cases, study.pool.run(jobs, SCAN)):
        kind = judged(found, stored, STRIKE_FC, corner, f"strike on {net} at {delta:+.2f} ns, D = {stored}")
        runs.append({"net": net, "stored": stored, "delta": delta, "class": kind, "retried": "retried" in found})
    return {"runs": runs, **scan_windows(runs)}


def scan_windows(runs, all_windows=False):
    """The widest silent and miscorrected window of each net over both stored values, and the class counts.

    With all_windows, each net gets every window as (stored, first, last, width) instead.
    """
    result = {"counts": {kind: sum(run["class"] == kind for run in runs) for kind in CLASSES},
              "retried": [f"{run['net']} D = {run['stored']} at {run['delta']:+.2f}" for run in runs if run["retried"]]}
    for net in SCAN_NETS:
        for kind in ("silent", "miscorrected"):
            found = []
            for stored in (0, 1):
                series = [run for run in runs if run["net"] == net and run["stored"] == stored]
                found += [(stored, *window) for window in
                          windows([run["delta"] for run in series], [run["class"] for run in series], kind, SCAN_STEP)]
            best = widest([window[1:] for window in found])
            if all_windows:
                result[f"{kind}_{net}"] = found
            elif best is None:
                result[f"{kind}_{net}"] = None
            else:
                stored = next(window[0] for window in found if window[1:] == best)
                result[f"{kind}_{net}"] = {"width": best[2], "first": best[0], "last": best[1], "stored": stored}
    return result


def strike_settle(study, corner):
    """One run of each class found by the scan, held to the end of the rated low phase."""
    scan = study.need("strike_scan", corner)
    rated = deck.rated(corner)
    fall, end = FIRST + rated.high_ns, FIRST + rated.period_ns - 0.1
    picked = {}
    for run in scan["runs"]:
        picked.setdefault(run["class"], run)
    runs = list(picked.values())
    jobs = [strike_job(study, corner, "strike_settle", f"long_{run['net']}_{run['stored']}_{run['delta']:+.2f}",
                       run["net"], run["stored"], fall + run["delta"], STRIKE_FC, end) for run in runs]
    checked = []
    for run, found in zip(runs, study.pool.run(jobs, CHAIN)):
        late = judged(found, run["stored"], STRIKE_FC, corner, f"long strike on {run['net']}")
        checked.append({**run, "long_class": late})
    return {"checked": checked, "agree": all(run["class"] == run["long_class"] for run in checked)}


# ---- 10. charge sweep on N and N_bar in the low phase --------------------------------------

def fine_charges(outcomes, net, stored):
    """Charges in FINE_FC steps over each coarse interval whose ends differ, and one coarse step either side."""
    def outcome(charge):
        found = outcomes[(net, stored, charge)]
        return found["class"], found["flipped"]

    step = COARSE_FC[1] - COARSE_FC[0]
    fine = set()
    for low, high in zip(COARSE_FC, COARSE_FC[1:]):
        if outcome(low) != outcome(high):
            fine.update(range(max(low - step, FINE_FC), min(high + step, COARSE_FC[-1]) + 1, FINE_FC))
    return sorted(fine)


def charge_summary(outcomes):
    """Least charge that flips the slave and least that fires the TD, and the charges that leave Q wrong,
    per struck net and stored value."""
    result = {"runs": [{"net": net, "stored": stored, "charge": charge, **found}
                       for (net, stored, charge), found in sorted(outcomes.items())]}
    for net in SWEEP_NETS:
        for stored in (0, 1):
            series = {charge: found for (struck, value, charge), found in outcomes.items()
                      if struck == net and value == stored}
            if not series:
                continue
            flipped = [charge for charge, found in series.items() if found["flipped"]]
            fired = [charge for charge, found in series.items() if found["class"] in ("corrected", "miscorrected")]
            key = f"{net}_{stored}"
            result[f"critical_{key}"] = min(flipped, default=None)
            result[f"td_fires_{key}"] = min(fired, default=None)
            result[f"q_wrong_{key}"] = sorted(charge for charge, found in series.items()
                                              if found["class"] in ("miscorrected", "silent"))
            result[f"unsettled_{key}"] = sorted(charge for charge, found in series.items()
                                                if found["class"] == "unsettled")
    return result


def charge_sweep(study, corner):
    high, vdd = deck.rated(corner).high_ns, corner.vdd
    start = FIRST + high + LOW_STRIKE
    outcomes = {}

    def sweep(net, stored, charges):
        charges = [charge for charge in charges if (net, stored, charge) not in outcomes]
        jobs = [strike_job(study, corner, "charge_sweep", f"charge_{net}_{stored}_{charge:03d}", net, stored, start,
                           charge, start + SETTLE) for charge in charges]
        for charge, found in zip(charges, study.pool.run(jobs, SCAN)):
            kind = judged(found, stored, charge, corner, f"{charge} fC on {net}, D = {stored}")
            flipped = level(found["n_end"], vdd, "N") != study.held(corner, stored)["n"]
            outcomes[(net, stored, charge)] = {"class": kind, "flipped": flipped, "retried": "retried" in found}

    cases = [(net, stored) for net in SWEEP_NETS for stored in (0, 1)]
    together({case: (lambda case=case: sweep(*case, COARSE_FC)) for case in cases})
    together({case: (lambda case=case: sweep(*case, fine_charges(outcomes, *case))) for case in cases})
    return charge_summary(outcomes)


# ---- 11. high-phase strikes on the TD part ------------------------------------------------

def td_restore(found, start_ns, vdd):
    """Time from the strike's end until td_node is back above 90 % of vdd (ns).

    0 where td_node stayed above it or was back before the strike ended, None where it was not back
    by the end of the run.
    """
    if found.get("td_least") is None:
        raise StudyError("no least td_node after the strike")
    if found["td_least"] >= HIGH * vdd:
        return 0.0
    if found.get("td_back") is None:
        return None
    return max(0.0, nanoseconds(found["td_back"]) - start_ns - deck.STRIKE_END_NS)


def td_job(study, corner, net, stored, into, charge):
    """A strike into ns after the rising edge, judged just before the next rising edge."""
    rated, vdd = deck.rated(corner), corner.vdd
    fall, end = FIRST + rated.high_ns, FIRST + rated.high_ns + TD_LOW
    start = FIRST + into
    measures = Measures().when("q_turn", "q", vdd / 2, "cross", fall, optional=True)
    if into + deck.STRIKE_END_NS <= TD_ENDED + 1e-9:
        (measures.extreme("td_least", "min", "td_node", start, fall)
         .when("td_back", "td_node", HIGH * vdd, "rise", start, optional=True))
    return strike_job(study, corner, "td_strike", f"td_{net}_{stored}_{charge}_{into:.2f}", net, stored, start,
                      charge, end, measures)


def td_summary(runs):
    """Outcome counts, the misses, and the longest restore of td_node per struck net and over all nets."""
    result = {"runs": runs, "counts": {kind: sum(run["outcome"] == kind for run in runs) for kind in TD_OUTCOMES},
              "misses": [run for run in runs if run["outcome"] == "miss"]}
    timed = [run for run in runs if "restore" in run]
    for net in [*TD_NETS, None]:
        series = [run for run in timed if net is None or run["net"] == net]
        key = f"restore_{net}" if net else "restore"
        if not series:
            result[key] = None
            continue
        lasting = [run for run in series if run["restore"] is None]
        longest = lasting[0] if lasting else max(series, key=lambda run: run["restore"])
        result[key] = {field: longest[field] for field in ("net", "stored", "charge", "into", "restore")}
    return result


def td_strike(study, corner):
    rated, vdd = deck.rated(corner), corner.vdd
    fall, end = FIRST + rated.high_ns, FIRST + rated.high_ns + TD_LOW
    cases = [(net, stored, into, charge) for net in TD_NETS for stored in (0, 1) for charge in TD_FC
             for into in td_times(rated.high_ns)]
    jobs = [td_job(study, corner, *case) for case in cases]
    runs = []
    for (net, stored, into, charge), found in zip(cases, study.pool.run(jobs, SCAN)):
        where = f"{charge} fC on {net} {into:.2f} ns into the high phase, D = {stored}"
        injected(found, charge, where)
        run = {"net": net, "stored": stored, "into": into, "charge": charge,
               "outcome": td_outcome(found, stored, vdd, end),
               "q_turn": None if found["q_turn"] is None else nanoseconds(found["q_turn"]) - fall,
               "retried": "retried" in found}
        if "td_least" in found:
            run["restore"] = td_restore(found, FIRST + into, vdd)
        runs.append(run)
    return td_summary(runs)


BENCHES = {
    "levels":        levels,
    "clock_to_q":    clock_to_q,
    "setup_hold":    setup_hold,
    "dcomp":         dcomp,
    "error_flop":    error_flop,
    "late_data":     late_data,
    "glitch":        glitch,
    "min_high":      min_high,
    "widest_set":    widest_set,
    "droop":         droop,
    "strike_scan":   strike_scan,
    "strike_settle": strike_settle,
    "charge_sweep":  charge_sweep,
    "td_strike":     td_strike,
}
