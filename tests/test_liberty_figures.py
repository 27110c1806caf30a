# ----------------------------------------------------------------------------
# test_liberty_figures.py    built Liberty against independent decks
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from elmwatch.characterise import cells, corners, liberty, netlist, spice, specify

from conftest import BUILD, CASES

TYPICAL   = corners.by_name("typ_3p30V_25C")
SLOW      = corners.by_name("slow_3p00V_125C")
OUTPUTS   = {"elmw_hv_inv_1": "Y", "elmw_hv_buf_1": "X"}
INVERTING = {"elmw_hv_inv_1": True, "elmw_hv_buf_1": False}
STOP_NS   = 80
TAIL_NS   = 10

# ---- bounds -------------------------------------------------------------------

ENERGY      = 0.10
TIMING      = 0.02
LEAKAGE     = 0.01
CAPACITANCE = 0.03

# The tie cell's supply current is round-off of order 1e-18 A. 1 fW lies far above it and far
# below the least real state, 0.25 pW.
LEAKAGE_PW  = 1e-3


def built(corner):
    return liberty.read(BUILD / "lib" / f"elmw_hv_{corner.name}.lib")


def deck(case, corner, cell, netlist_path=None, **fields):
    path = netlist_path or (BUILD / "extracted" / f"{cell}.spice").resolve()
    return (CASES / case).read_text().format(models=spice.pdk_root() / spice.MODELS / "cornerMOShv.lib",
                                              section=corner.section, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                                              netlist=path, cell=cell, **fields)


def output(cell):
    found = [pin for pin in cell.get_groups("pin") if liberty.text(pin["direction"]) == "output"]
    assert len(found) == 1, f"{cell.args[0]} has {len(found)} outputs"
    return found[0]


def near(stated, found, bound, floor=0.0):
    return abs(stated - found) <= bound * abs(found) + floor


# ---- one edge into one instance ----------------------------------------------

def one_edge(name, corner, slew, load, input_rises, tmp_path):
    """Internal energy (pJ), delay and slew (ns) of one edge, from tests/cases/one_edge.sp."""
    ports = netlist.read(name, ("A", OUTPUTS[name], "VDD", "VSS"), BUILD / "extracted").ports
    assert ports == ("A", OUTPUTS[name], "VDD", "VSS"), f"{name} ports {ports} do not fit the deck's instance line"
    vdd = corner.vdd
    output_rises = input_rises != INVERTING[name]
    edge_in, edge_out = ("rise" if input_rises else "fall"), ("rise" if output_rises else "fall")
    before, after = (0, vdd) if input_rises else (vdd, 0)
    first, second = (0.2 * vdd, 0.8 * vdd) if output_rises else (0.8 * vdd, 0.2 * vdd)
    text = deck("one_edge.sp", corner, name, before=f"{before:g}", after=f"{after:g}", ramp_end=f"{1 + slew / 0.6:.6g}",
                load=f"{load:g}", stop=STOP_NS, tail=STOP_NS - TAIL_NS, half=f"{vdd / 2:g}", first=f"{first:g}",
                second=f"{second:g}", edge_in=edge_in, edge_out=edge_out)
    found = spice.run(text, tmp_path / f"{name}_{corner.name}_{edge_in}", "one_edge", ["q", "qtail", "delay", "slew"])
    leak = found["qtail"] / (TAIL_NS * 1e-9)
    energy = -vdd * (found["q"] - leak * STOP_NS * 1e-9) - (load * 1e-12 * vdd ** 2 if output_rises else 0)
    return {"energy": energy * 1e12, "delay": found["delay"] * 1e9, "slew": found["slew"] * 1e9, "output": edge_out}


# ---- energy ---------------------------------------------------------------------

@pytest.mark.parametrize("corner, slew", [(SLOW, 0.02), (TYPICAL, 1.6)], ids=["slow", "typical"])
@pytest.mark.parametrize("name", ["elmw_hv_inv_1", "elmw_hv_buf_1"])
@pytest.mark.parametrize("input_rises", [True, False], ids=["input_rising", "input_falling"])
def test_energy_at_the_largest_load_matches_a_supply_charge_deck(name, corner, slew, input_rises, tmp_path):
    pin = output(built(corner).get_group("cell", name))
    load = max(liberty.numbers(pin.get_group("internal_power").get_group("rise_power")["index_2"], "index_2"))
    found = one_edge(name, corner, slew, load, input_rises, tmp_path)
    kind = f"{found['output']}_power"
    stated = specify.at_point(pin.get_group("internal_power").get_group(kind), slew, load)
    assert near(stated, found["energy"], ENERGY), \
        f"{name} {kind} at {slew:g} ns and {load:g} pF: {stated * 1e3:.2f} fJ, the deck {found['energy'] * 1e3:.2f} fJ"


# ---- delay and slew -------------------------------------------------------------

TIMING_POINTS = [("delay", TYPICAL, 1.6, "cell_{}"), ("slew", SLOW, 0.05, "{}_transition")]


@pytest.mark.parametrize("figure, corner, slew, table", TIMING_POINTS, ids=["delay", "slew"])
@pytest.mark.parametrize("input_rises", [True, False], ids=["input_rising", "input_falling"])
def test_timing_matches_a_second_deck(figure, corner, slew, table, input_rises, tmp_path):
    load = 0.001
    found = one_edge("elmw_hv_inv_1", corner, slew, load, input_rises, tmp_path)
    timing = output(built(corner).get_group("cell", "elmw_hv_inv_1")).get_group("timing")
    kind = table.format(found["output"])
    stated = specify.at_point(timing.get_group(kind), slew, load)
    assert near(stated, found[figure], TIMING), f"{kind}: {stated:.4f} ns, the deck {found[figure]:.4f} ns"


# ---- leakage -------------------------------------------------------------------

def levels(when):
    """{pin: level} of a when string of single inputs, such as !A."""
    found = {}
    for term in when.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        assert match, f"when {when!r} is no product of single inputs"
        found[match[2]] = 0 if match[1] else 1
    return found


def dc_power(name, corner, level, tmp_path):
    ports = netlist.read(name, (), BUILD / "extracted").ports
    nodes = {"A": "a", "VDD": "vdd", "VSS": "0"}
    text = deck("dc_supply.sp", corner, name, level=f"{level:g}",
                ports=" ".join(nodes.get(port, port.lower()) for port in ports))
    return spice.run(text, tmp_path / f"{name}_{corner.name}_{level:g}", "dc_supply", ["drawn"])["drawn"] * 1e12


@pytest.mark.parametrize("corner", [TYPICAL, SLOW], ids=["typical", "slow"])
@pytest.mark.parametrize("name", ["elmw_hv_inv_1", "elmw_hv_buf_1", "elmw_hv_tie_1"])
def test_each_leakage_state_matches_a_dc_operating_point(name, corner, tmp_path):
    cell = built(corner).get_group("cell", name)
    states = cell.get_groups("leakage_power")
    found = []
    for group in states:
        state = levels(liberty.text(group["when"]))
        assert set(state) == {"A"}, f"{name}: the deck drives A only, not {sorted(state)}"
        power = dc_power(name, corner, state["A"] * corner.vdd, tmp_path)
        stated = float(liberty.text(group["value"]))
        assert near(stated, power, LEAKAGE, LEAKAGE_PW), f"{name} when {liberty.text(group['when'])}: {stated:.4g} pW, op {power:.4g} pW"
        found.append(power)
    if not states:
        found.append(dc_power(name, corner, 0, tmp_path))
    stated = float(liberty.text(cell["cell_leakage_power"]))
    assert near(stated, np.mean(found), LEAKAGE, LEAKAGE_PW), f"{name} cell_leakage_power {stated:.4g} pW, op {np.mean(found):.4g} pW"


# ---- pin capacitance --------------------------------------------------------------

# The flop's D and CLK are compared with a deck of their own among the flop's Liberty tests, so
# only the row cells are compared with the deck below.
def test_every_cell_with_inputs_states_its_capacitance():
    for corner in (TYPICAL, SLOW):
        inputs = {cell.args[0]: [pin for pin in cell.get_groups("pin") if liberty.text(pin["direction"]) == "input"]
                  for cell in built(corner).get_groups("cell")}
        stated = {name for name, pins in inputs.items() if any("capacitance" in pin for pin in pins)}
        bare = {name for name, pins in inputs.items() if pins and name not in stated}
        assert stated == set(OUTPUTS) | set(cells.SEQUENTIAL), f"cells with input capacitance at {corner.name}: {sorted(stated)}"
        assert not bare, f"cells with inputs but no capacitance at {corner.name}: {sorted(bare)}"


@pytest.mark.parametrize("corner", [TYPICAL, SLOW], ids=["typical", "slow"])
@pytest.mark.parametrize("name", sorted(OUTPUTS))
def test_pin_capacitance_matches_an_independent_deck(name, corner, tmp_path):
    found = spice.run(deck("pin_charge.sp", corner, name), tmp_path, "pin_charge", ["qrise", "qfall"])
    pin = built(corner).get_group("cell", name).get_group("pin", "A")
    charges = {edge: abs(found[f"q{edge}"]) / corner.vdd * 1e12 for edge in ("rise", "fall")}
    charges["mean"] = (charges["rise"] + charges["fall"]) / 2
    for edge, key in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"), ("mean", "capacitance")):
        stated = float(liberty.text(pin[key]))
        assert near(stated, charges[edge], CAPACITANCE), \
            f"{name} {key}: {stated * 1e3:.3f} fF, the independent deck {charges[edge] * 1e3:.3f} fF"


# ---- transition limits ----------------------------------------------------------

def overshoots(library):
    """Each output whose transition at its max_capacitance passes max_transition or the slew index."""
    limits = [float(liberty.text(library["default_max_transition"]))]
    limits += [float(liberty.text(pin["max_transition"])) for cell in library.get_groups("cell")
               for pin in cell.get_groups("pin") if pin["max_transition"] is not None]
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            timings = pin.get_groups("timing")
            if not timings or liberty.text(pin["direction"]) != "output":
                continue
            where = f"{cell.args[0]} pin {pin.args[0]}"
            if pin["max_capacitance"] is None:
                found.append(f"{where} has no max_capacitance")
                continue
            load = float(liberty.text(pin["max_capacitance"]))
            for timing in timings:
                # the precharge arc of Error_SEU_bar rises only
                kinds = [kind for kind in ("rise_transition", "fall_transition") if timing.get_groups(kind)]
                if not kinds:
                    found.append(f"{where} has an arc with no transition table")
                for kind in kinds:
                    slews, loads, values = liberty.read_table(timing.get_group(kind), f"{where} {kind}")
                    if load > max(loads):
                        found.append(f"{where}: max_capacitance {load:g} pF lies beyond the load index")
                        continue
                    limit = min(*limits, max(slews))
                    for slew, row in zip(slews, values):
                        value = float(np.interp(load, loads, row))
                        if value > limit:
                            found.append(f"{where} {kind} at {slew:g} ns and {load:g} pF is {value:.3f} ns, over {limit:g} ns")
    return found


@pytest.mark.parametrize("corner", [TYPICAL, SLOW], ids=["typical", "slow"])
def test_outputs_at_max_capacitance_stay_within_max_transition(corner):
    assert overshoots(built(corner)) == []


def test_a_max_capacitance_just_past_the_limit_is_found():
    library = built(SLOW)
    pin = output(library.get_group("cell", "elmw_hv_inv_1"))
    load = float(liberty.text(pin["max_capacitance"]))
    assert load < 0.176, f"the slow inverter's max_capacitance {load:g} pF no longer binds"
    pin["max_capacitance"] = f"{load + 0.002:g}"
    assert any("rise_transition" in line for line in overshoots(library))


def test_a_max_capacitance_beyond_the_load_index_is_found():
    library = built(TYPICAL)
    output(library.get_group("cell", "elmw_hv_buf_1"))["max_capacitance"] = "0.18"
    assert any("beyond the load index" in line for line in overshoots(library))


# ---- placer attributes ----------------------------------------------------------

MARKERS = {"elmw_hv_tap_1": "is_tap_cell", "elmw_hv_fill_1": "is_filler_cell"}


@pytest.mark.parametrize("corner", [TYPICAL, SLOW], ids=["typical", "slow"])
def test_tap_and_fill_are_marked_and_kept_from_synthesis(corner):
    for cell in built(corner).get_groups("cell"):
        name = cell.args[0]
        found = {key: liberty.text(cell[key]) for key in ("dont_use", "dont_touch", *MARKERS.values()) if cell[key] is not None}
        expected = {"dont_use": "true", "dont_touch": "true", MARKERS[name]: "true"} if name in MARKERS else {}
        if name in cells.SEQUENTIAL:
            expected = {"dont_use": "true"}
        assert found == expected, f"{name} at {corner.name}"


@pytest.mark.parametrize("corner", [TYPICAL, SLOW], ids=["typical", "slow"])
def test_every_cell_has_a_footprint(corner):
    expected = {"elmw_hv_inv_1": "inv", "elmw_hv_buf_1": "buf", "elmw_hv_tie_1": "tie", "elmw_hv_tap_1": "tap",
                "elmw_hv_fill_1": "fill", "elmw_hv_settoff_1": "settoff"}
    found = {cell.args[0]: liberty.text(cell["cell_footprint"]) for cell in built(corner).get_groups("cell")}
    assert found == expected


# ---- where the inverter's falling-output energy goes ---------------------------------

def split_supply(text, name):
    """The extracted subcircuit with VDD split into the pmos sources, the pmos wells and the wiring."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = ["VDD_SOURCE VDD_WELL VDD_WIRING" if port == "VDD" else port for port in words[2:]]
            line = " ".join([words[0], f"{name}_split", *ports])
        elif words and words[0][0] in "Xx" and "sg13_hv_pmos" in words:
            assert "VDD" not in words[1:3], f"{line}: a pmos drain or gate on VDD"
            words[3:5] = ["VDD_SOURCE" if words[3] == "VDD" else words[3], "VDD_WELL" if words[4] == "VDD" else words[4]]
            line = " ".join(words)
        elif words and words[0][0] in "Cc":
            line = " ".join("VDD_WIRING" if word == "VDD" else word for word in words)
        elif "VDD" in words[1:]:
            raise AssertionError(f"{line}: a device on VDD that the split does not place")
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_negative_fall_energy_is_charge_that_the_pmos_returns(tmp_path):
    name, slew, load, stop = "elmw_hv_inv_1", 0.02, 0.001, 60
    path = tmp_path / f"{name}_split.spice"
    path.write_text(split_supply((BUILD / "extracted" / f"{name}.spice").read_text(), name))
    text = deck("supply_split.sp", TYPICAL, f"{name}_split", path, ramp_end=f"{1 + slew / 0.6:.6g}", load=f"{load:g}", stop=stop)
    found = spice.run(text, tmp_path, "supply_split", ["qsource", "qwell", "qwiring", "qramp"])
    energy = {key: -TYPICAL.vdd * found[key] * 1e12 for key in found}
    pin = output(built(TYPICAL).get_group("cell", name))
    stated = specify.at_point(pin.get_group("internal_power").get_group("fall_power"), slew, load)
    summed = energy["qsource"] + energy["qwell"] + energy["qwiring"]
    assert stated < 0, f"fall_power at {slew:g} ns and {load:g} pF is {stated * 1e3:.2f} fJ"
    assert near(stated, summed, ENERGY), f"fall_power {stated * 1e3:.2f} fJ, the split deck {summed * 1e3:.2f} fJ"
    assert energy["qsource"] < stated, f"pmos sources {energy['qsource'] * 1e3:.2f} fJ against {stated * 1e3:.2f} fJ"
    assert near(energy["qramp"], energy["qsource"], 0.01), \
        f"pmos sources {energy['qsource'] * 1e3:.2f} fJ, of it {energy['qramp'] * 1e3:.2f} fJ during the input ramp"
