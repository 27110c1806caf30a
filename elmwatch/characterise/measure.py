# ----------------------------------------------------------------------------
# measure.py    timing, energy, capacitance and leakage decks
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np

from . import CharacteriseError, cells, spice

QUICK_SLEW  = 0.05
SETTLE_NS   = 2.0
START_NS    = 0.2
GMIN        = 1e-15

# ---- window sizing and the end-current bound --------------------------------

SIZING_NS   = 60.0
TRANSITIONS = 12
END_RATIO   = 10

# The transient's abstol: no current below it is resolved.
END_FLOOR   = 1e-12


@dataclasses.dataclass
class Job:
    key:      tuple
    deck:     str
    folder:   Path
    expected: list

    def run(self):
        return spice.run(self.deck, self.folder, "deck", self.expected)

    @property
    def path(self):
        return self.folder / "deck.sp"


@dataclasses.dataclass(frozen=True)
class Leakage:
    """One input state: its power, and the DC currents of the VDD source and of each input's source."""

    state:  dict
    watts:  float
    supply: float
    inputs: dict


def ramp(slew):
    """Full swing of a straight ramp whose 20 to 80 % time is slew."""
    return slew / 0.6


def nodes(spec, netlist, k, levels):
    """Instance k of the cell: its port line and the sources on its inputs, with levels {pin: volts or pwl}."""
    names = {"VDD": f"vdd_{k}", "VSS": "0"} | {pin: f"{pin.lower()}_{k}" for pin in spec.inputs}
    names |= {pin: f"{pin.lower()}_{k}" for pin in spec.outputs}
    lines = [f"x{k} {' '.join(names[port] for port in netlist.ports)} {spec.name}", f"vvdd_{k} vdd_{k} 0 {{vdd}}"]
    lines += [f"v{names[pin]} {names[pin]} 0 {value}" for pin, value in levels.items()]
    return names, lines


@dataclasses.dataclass(frozen=True)
class Pulse:
    """A rising then a falling straight ramp, each followed by window ns to settle."""

    wave:    str
    windows: dict
    spans:   dict
    stop:    float


def pulse(vdd, slew, window):
    full = ramp(slew)
    rise = START_NS
    fall = rise + full + window
    end = fall + full + window
    wave = f"pwl(0 0 {rise:.6g}n 0 {rise + full:.6g}n {vdd:g} {fall:.6g}n {vdd:g} {fall + full:.6g}n 0)"
    spans = {"r": (rise, fall), "f": (fall, end)}
    return Pulse(wave, {edge: until - start for edge, (start, until) in spans.items()}, spans, end + 0.01)


def title(spec, corner, netlist, what):
    return f"* {spec.name} {what} at {corner.name}\n{spice.header(corner)}\n.include {netlist.path.resolve()}\n"


def after(side, pin):
    """The input state after each edge of pin, r for its rise and f for its fall."""
    return {"r": side | {pin: 1}, "f": side | {pin: 0}}


def leakage_of(leakage, state, where):
    found = leakage.get(cells.when(state))
    if found is None:
        raise CharacteriseError(f"{where}: no leakage state {cells.when(state)} to take the settled current from")
    return found


def settled(end, leak, where):
    """Refuse a window whose closing current is far above the leakage of the state it settles to."""
    if not abs(end - leak) <= END_RATIO * abs(leak) + END_FLOOR:
        raise CharacteriseError(f"{where}: {end:.3g} A at the end of the window against {leak:.3g} A of leakage, "
                                f"so the window closes while the cell still switches")


# ---- delay, slew and energy --------------------------------------------------

def timing_job(spec, corner, netlist, arc, side, slew, folder, window):
    vdd, full = corner.vdd, ramp(slew)
    edges = pulse(vdd, slew, window)
    out = {"r": "rise" if arc.sense == "positive_unate" else "fall"}
    out["f"] = "fall" if out["r"] == "rise" else "rise"
    lines, expected, measures = [], [], []
    for k, load in enumerate(spec.loads):
        levels = {pin: f"{vdd * level:g}" for pin, level in side.items()} | {arc.pin: edges.wave}
        names, body = nodes(spec, netlist, k, levels)
        lines += body + [f"cload_{k} {names[arc.output]} 0 {load:g}p"]
        node_in, node_out = f"v({names[arc.pin]})", f"v({names[arc.output]})"
        for edge, when in (("r", "rise"), ("f", "fall")):
            start, until = edges.spans[edge]
            low, high = (0.2 * vdd, 0.8 * vdd) if out[edge] == "rise" else (0.8 * vdd, 0.2 * vdd)
            measures += [
                f"meas tran d{edge}{k} trig {node_in} val={vdd / 2:g} {when}=1 targ {node_out} val={vdd / 2:g} {out[edge]}=1",
                f"meas tran s{edge}{k} trig {node_out} val={low:g} {out[edge]}=1 targ {node_out} val={high:g} {out[edge]}=1",
                f"meas tran q{edge}{k} integ i(vvdd_{k}) from={start:.6g}n to={until:.6g}n",
                f"meas tran i{edge}{k} find i(vvdd_{k}) at={until:.6g}n",
            ]
            expected += [f"{kind}{edge}{k}" for kind in "dsqi"]
    step = min(0.005, full / 40)
    deck = "\n".join([title(spec, corner, netlist, f"{arc.pin} to {arc.output} at slew {slew:g} ns"), *lines,
                      f".option gmin={GMIN:g}", ".control",
                      f"tran {step / 10:.4g}n {edges.stop:.6g}n 0 {step:.4g}n", *measures, ".endc", ".end", ""])
    job = Job(("timing", arc, cells.when(side), slew), deck, Path(folder), expected)
    return job, {"windows": edges.windows, "out": out, "after": after(side, arc.pin), "deck": job.path}


def sizing_job(spec, corner, netlist, arc, side, folder):
    """The arc at its largest slew and load with long windows, whose delays and transitions size the windows."""
    largest = dataclasses.replace(spec, slews=(max(spec.slews),), loads=(max(spec.loads),))
    job, facts = timing_job(largest, corner, netlist, arc, side, max(spec.slews), folder, SIZING_NS)
    return dataclasses.replace(job, key=("sizing", arc, cells.when(side))), facts


def window(values):
    """ns that each edge settles for after its ramp: the slower delay and TRANSITIONS of the slower transition."""
    return (max(values["dr0"], values["df0"]) + TRANSITIONS * max(values["sr0"], values["sf0"])) * 1e9


def timing_tables(spec, corner, arc, results, layout, leakage):
    """{output edge: {delay, slew, energy}} as 2-D arrays over slew and load, in ns and pJ."""
    tables = {edge: {kind: np.zeros((len(spec.slews), len(spec.loads))) for kind in ("delay", "slew", "energy")} for edge in ("rise", "fall")}
    for i, slew in enumerate(spec.slews):
        values, facts = results[i], layout[i]
        for k, load in enumerate(spec.loads):
            for edge in "rf":
                out = facts["out"][edge]
                where = f"{facts['deck']}, {out} output into {load:g} pF"
                leak = leakage_of(leakage, facts["after"][edge], where).supply
                settled(values[f"i{edge}{k}"], leak, where)
                drawn = -corner.vdd * (values[f"q{edge}{k}"] - leak * facts["windows"][edge] * 1e-9)
                load_energy = load * 1e-12 * corner.vdd ** 2 if out == "rise" else 0.0
                tables[out]["delay"][i, k] = values[f"d{edge}{k}"] * 1e9
                tables[out]["slew"][i, k] = values[f"s{edge}{k}"] * 1e9
                tables[out]["energy"][i, k] = (drawn - load_energy) * 1e12
    return tables


# ---- pin capacitance ---------------------------------------------------------

def capacitance_job(spec, corner, netlist, folder):
    vdd = corner.vdd
    edges = pulse(vdd, QUICK_SLEW, SETTLE_NS)
    lines, measures, expected, states = [], [], [], {}
    for k, pin in enumerate(spec.inputs):
        arcs = [arc for arc in spec.arcs if arc.pin == pin]
        if not arcs:
            raise CharacteriseError(f"{spec.name}: input {pin} has no arc to set its side state for the capacitance run")
        side = cells.side_states(spec, arcs[0])[0]
        states[pin] = after(side, pin)
        levels = {other: f"{vdd * level:g}" for other, level in side.items()} | {pin: edges.wave}
        names, body = nodes(spec, netlist, k, levels)
        lines += body + [f"cload_{k}_{output} {names[output]} 0 {spec.loads[0]:g}p" for output in spec.outputs]
        source = f"v{names[pin]}"
        for edge, (start, until) in edges.spans.items():
            measures += [f"meas tran c{edge}{k} integ i({source}) from={start:.6g}n to={until:.6g}n",
                         f"meas tran j{edge}{k} find i({source}) at={until:.6g}n"]
            expected += [f"c{edge}{k}", f"j{edge}{k}"]
    deck = "\n".join([title(spec, corner, netlist, "pin capacitance"), *lines, f".option gmin={GMIN:g}", ".control",
                      f"tran 0.1p {edges.stop:.6g}n 0 2p", *measures, ".endc", ".end", ""])
    job = Job(("capacitance",), deck, Path(folder), expected)
    return job, {"windows": edges.windows, "after": states, "deck": job.path}


def capacitances(spec, corner, values, facts, leakage):
    """{pin: (rise, fall)} in pF, as charge over swing."""
    found = {}
    for k, pin in enumerate(spec.inputs):
        charges = []
        for edge in "rf":
            where = f"{facts['deck']}, input {pin} {'rising' if edge == 'r' else 'falling'}"
            leak = leakage_of(leakage, facts["after"][pin][edge], where).inputs[pin]
            settled(values[f"j{edge}{k}"], leak, where)
            charges.append(abs(values[f"c{edge}{k}"] - leak * facts["windows"][edge] * 1e-9) / corner.vdd * 1e12)
        found[pin] = tuple(charges)
    return found


# ---- leakage -----------------------------------------------------------------

def leakage_job(spec, corner, netlist, folder):
    states = cells.leakage_states(spec)
    lines, prints, expected = [], [], []
    for k, state in enumerate(states):
        levels = {pin: f"{corner.vdd * level:g}" for pin, level in state.items()}
        names, body = nodes(spec, netlist, k, levels)
        lines += body
        terms = [f"{corner.vdd:g}*i(vvdd_{k})"] + [f"{corner.vdd * level:g}*i(v{names[pin]})" for pin, level in state.items()]
        prints += [f"let p{k} = -({' + '.join(terms)})", f"let d{k} = i(vvdd_{k})", f"print p{k}", f"print d{k}"]
        expected += [f"p{k}", f"d{k}"]
        for j, pin in enumerate(state):
            prints += [f"let g{k}_{j} = i(v{names[pin]})", f"print g{k}_{j}"]
            expected.append(f"g{k}_{j}")
    deck = "\n".join([title(spec, corner, netlist, "leakage"), *lines, f".option gmin={GMIN:g}", ".control", "op", *prints, ".endc", ".end", ""])
    job = Job(("leakage",), deck, Path(folder), expected)
    return job, {"states": states}


def leakages(values, facts):
    """[Leakage] in the order of the states."""
    return [Leakage(state, values[f"p{k}"], values[f"d{k}"], {pin: values[f"g{k}_{j}"] for j, pin in enumerate(state)})
            for k, state in enumerate(facts["states"])]
