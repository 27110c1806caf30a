# ----------------------------------------------------------------------------
# test_block.py    the platform, the placed rows and routed timing
# ----------------------------------------------------------------------------

import re
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from elmwatch import platform, rows, site
from elmwatch.characterise import corners
from elmwatch.template import TEMPLATE

from conftest import BUILD, CASES, ROOT

RUN     = BUILD / "block"
RESULTS = RUN / "results" / "elmw_hv" / "elmw_rows" / "base"
REPORTS = RUN / "reports" / "elmw_hv" / "elmw_rows" / "base"
PLACED  = RESULTS / "3_place.odb"
CORNERS = REPORTS / "6_corners.rpt"
REPORT  = RUN / "logs" / "elmw_hv" / "elmw_rows" / "base" / "6_report.log"


# ---- platform numbers ----------------------------------------------------------

def written(tmp_path):
    return platform.write(tmp_path / "elmw_hv")


def test_tracks_and_site_are_the_template_numbers(tmp_path):
    folder = written(tmp_path)
    found = {layer: tuple(map(float, numbers)) for layer, *numbers in
             re.findall(r"^make_tracks (\S+)\s+-x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$",
                        (folder / "make_tracks.tcl").read_text(), re.M)}
    assert found["Metal1"][2:] == (0.0, TEMPLATE.metal1_pitch)
    assert found["Metal2"][:2] == (TEMPLATE.metal2_offset, TEMPLATE.metal2_pitch)
    site = re.search(rf"^SITE {TEMPLATE.site_name}\n.*?SIZE (\S+) BY (\S+) ;", (folder / "elmw_hv.lef").read_text(), re.M | re.S)
    assert (float(site[1]), float(site[2])) == (TEMPLATE.site_width, TEMPLATE.height)
    assert re.search(r"^add_pdn_stripe .*-layer \{Metal1\} -width \{([\d.]+)\} -followpins", (folder / "pdn.tcl").read_text(), re.M)[1] \
        == f"{TEMPLATE.rail_width:.2f}"


def test_upper_tracks_come_from_the_technology_lef():
    tech = platform.layer_pitches("LAYER Metal3\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n  PITCH 0.5 ;\n  OFFSET 0.1 ;\nEND Metal3\n")
    assert tech == {"Metal3": ("HORIZONTAL", 0.5, 0.1)}
    with pytest.raises(platform.PlatformError):
        platform.tracks(tech)


def test_a_platform_without_cell_lef_fails(tmp_path):
    site.write(tmp_path / site.FILE_NAME)
    with pytest.raises(platform.PlatformError, match="no cell LEF"):
        platform.write(tmp_path / "elmw_hv", tmp_path)


# ---- end caps on the placed rows ---------------------------------------------------

def test_the_placed_rows_start_and_end_with_the_tap_cell():
    assert PLACED.is_file(), f"{PLACED} is missing; run make block first"
    assert rows.check(PLACED) == []


@pytest.mark.parametrize("end, words", [("left", "starts with"), ("right", "ends with")])
def test_a_row_without_one_end_cap_fails(end, words, tmp_path):
    broken = tmp_path / f"{end}.odb"
    subprocess.run(["openroad", "-python", "-exit", "-no_splash", str(CASES / "break_row.py"), str(PLACED), str(broken), "ROW_1", end],
                   check=True, capture_output=True, timeout=300)
    found = rows.check(broken)
    assert len(found) == 1 and found[0].startswith(f"ROW_1 {words}"), found


def test_a_missing_or_unreadable_database_fails(tmp_path):
    (tmp_path / "garbled.odb").write_text("not a database")
    for path in (tmp_path / "none.odb", tmp_path / "garbled.odb"):
        with pytest.raises(rows.RowError):
            rows.check(path)


CAP, FILL = "elmw_hv_tap_1", "elmw_hv_fill_1"


@pytest.mark.parametrize("instances, fault", [
    ([("a", CAP, 0, 960, 0, 5040), ("b", FILL, 960, 1440, 0, 5040), ("c", CAP, 1440, 2400, 0, 5040)], None),
    ([("c", CAP, 1440, 2400, 0, 5040), ("b", FILL, 960, 1440, 0, 5040), ("a", CAP, 0, 960, 0, 5040)], None),
    ([("a", FILL, 0, 480, 0, 5040), ("b", CAP, 480, 1440, 0, 5040), ("c", CAP, 1440, 2400, 0, 5040)], "starts with"),
    ([("a", CAP, 0, 960, 0, 5040), ("b", CAP, 960, 1920, 0, 5040), ("c", FILL, 1920, 2400, 0, 5040)], "ends with"),
    ([("a", CAP, 480, 1440, 0, 5040), ("c", CAP, 1440, 2400, 0, 5040)], "starts with"),
])
def test_row_faults_on_listed_rows(instances, fault):
    found = rows.faults([("ROW_0", 0, 2400, 0, 5040)], instances)
    assert (found == []) if fault is None else (len(found) == 1 and fault in found[0]), found


def test_no_row_is_a_fault():
    assert rows.faults([], []) == ["the database holds no row"]


# ---- timing after extraction ---------------------------------------------------------

def routed(path):
    assert path.is_file(), f"{path} is missing; run make block first"
    return path.read_text()


def test_final_timing_uses_extracted_parasitics():
    log = routed(REPORT)
    assert "OpenRCX is not enabled" not in log
    assert re.search(r"RCX-0435\] Reading extraction model file \S+/IHP_rcx_patterns.rules", log)
    assert re.search(r"RCX-0045\] Extract [1-9]\d* nets", log)
    assert "*D_NET " in routed(RESULTS / "6_final.spef")
    assert routed(CORNERS).startswith("parasitics OpenRCX, ")


def unread_parasitics(text):
    """The warnings of a final report log about SPEF pins and nets that STA found no instance or net for."""
    extracted = re.search(r"RCX-0045\] Extract [1-9]\d* nets", text)
    if not extracted:
        raise ValueError("the log shows no extraction, so no SPEF was written or read")

    # read_spef prints nothing of its own, and report_cell_usage follows it
    if "Cell type report:" not in text[extracted.end():]:
        raise ValueError("the log stops before the SPEF was read back")
    return re.findall(r"^\[WARNING STA-16(?:48|50)\].*$", text, re.M)


def test_the_final_report_reads_every_parasitic():
    found = unread_parasitics(routed(REPORT))
    assert found == [], f"{len(found)} parasitics of {REPORT.name} went unread, first {found[0]}"


READ_BACK = ("[INFO RCX-0045] Extract 50 nets, 126 rsegs, 126 caps, 44 ccs\n{warnings}"
             "Cell type report:                       Count       Area\n")


@pytest.mark.parametrize("warnings, count", [
    ("", 0),
    ("[WARNING STA-1648] ./6_final.spef line 547, instance clkbuf_0_clk_tap\\[1\\]:A not found.\n", 1),
    ("[WARNING STA-1650] ./6_final.spef line 551, net clkbuf_0_clk_tap\\[1\\] not found.\n", 1),
    ("[WARNING STA-1648] ./6_final.spef line 547, instance clkbuf_0_clk_tap\\[1\\]:A not found.\n"
     "[WARNING STA-1650] ./6_final.spef line 551, net clkbuf_0_clk_tap\\[1\\] not found.\n", 2),
    ("[WARNING STA-1111] cell typ/elmw_hv_settoff_1 CLK -> Q timing group Latch En to Q not found in cell slow/elmw_hv_settoff_1.\n", 0),
    ("[WARNING GUI-0076] QStandardPaths: XDG_RUNTIME_DIR not set\n", 0),
])
def test_unread_parasitics_are_counted(warnings, count):
    assert len(unread_parasitics(READ_BACK.format(warnings=warnings))) == count


@pytest.mark.parametrize("text, says", [
    ("[INFO RCX-0045] Extract 50 nets, 126 rsegs, 126 caps, 44 ccs\n", "stops before"),
    ("Cell type report:\n[INFO RCX-0045] Extract 50 nets, 126 rsegs, 126 caps, 44 ccs\n", "stops before"),
    ("OpenRCX is not enabled for this platform.\nCell type report:\n", "no extraction"),
    ("[INFO RCX-0045] Extract 0 nets, 0 rsegs, 0 caps, 0 ccs\nCell type report:\n", "no extraction"),
])
def test_a_final_report_log_that_cannot_show_the_read_back_fails(text, says):
    with pytest.raises(ValueError, match=says):
        unread_parasitics(text)


def test_a_missing_final_report_log_fails(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        routed(tmp_path / "6_report.log")


def test_routed_clock_keeps_the_rated_high_phase():
    assert re.search(r"^create_clock -name clk -period 100.0000 -waveform \{0.0000 3.0000\} ", routed(RESULTS / "6_final.sdc"), re.M)


def summary(text):
    """[(corner, check, worst slack)] from the head of the corner report, in its order."""
    found = [(corner, check, float(slack)) for corner, check, slack in
             re.findall(r"^(\w+)\s+(setup|hold|setup_fall)\s+worst slack (-?[\d.]+) ns$", text, re.M)]
    if not found:
        raise ValueError("the corner report holds no worst slack")
    if len({(corner, check) for corner, check, _ in found}) != len(found):
        raise ValueError("a corner and check are reported twice")
    return found


STAGE = re.compile(r"^ {0,3}(?:([\d.]+) +)? +([\d.]+) +(-?[\d.]+) +-?[\d.]+ ([\^v]) (\S+) \((\S+)\)$", re.M)


def stages_of(text):
    return [(float(cap) if cap else None, float(slew), float(delay), edge, pin, cell)
            for cap, slew, delay, edge, pin, cell in STAGE.findall(text)]


def paths(text):
    """Each reported path as (corner, path type, stages, slack, capture); a stage is (cap, slew, delay, edge, pin, kind).

    capture holds the clock stages, minimum delay, hold and required time of a path that ends at a
    register, and is None for a path that ends at a port."""
    found = []
    for block in text.split("Startpoint: ")[1:]:
        corner = re.search(r"^Corner: (\w+)$", block, re.M)
        kind = re.search(r"^Path Type: (max|min)$", block, re.M)
        slack = re.search(r"^ +(-?[\d.]+)   slack \((?:MET|VIOLATED)\)$", block, re.M)
        if not (corner and kind and slack):
            raise ValueError(f"a reported path lacks its corner, type or slack: {block[:60]!r}")
        arrival, after = block.split("data arrival time", 1)
        capture = None
        if re.search(r"^Endpoint: \S+ \((?:rising|falling) edge-triggered flip-flop", block, re.M):
            limit = re.search(r"^ +(-?[\d.]+) +-?[\d.]+   min_delay$", after, re.M)
            hold = re.search(r"^ +(-?[\d.]+) +(-?[\d.]+)   library hold time$", after, re.M)
            if not (limit and hold):
                raise ValueError(f"a path into a register lacks its min_delay or library hold time: {block[:60]!r}")
            capture = {"stages": stages_of(after.split("library hold time")[0]), "min_delay": float(limit[1]),
                       "hold": float(hold[1]), "required": float(hold[2])}
        found.append((corner[1], kind[1], stages_of(arrival), float(slack[1]), capture))
    return found


def constraints(text):
    clock = re.search(r"create_clock -name \S+ -period (\S+) -waveform \{(\S+) (\S+)\}", text)
    limit = re.search(r"^set_min_delay +(\S+) ", text, re.M)
    return {"period": float(clock[1]), "rise": float(clock[2]), "fall": float(clock[3]),
            "input": float(re.search(r"set_input_delay +(\S+)", text)[1]), "output": float(re.search(r"set_output_delay +(\S+)", text)[1]),
            "min_delay": float(limit[1]) if limit else None}


def liberty_delay(library, cell, related, output, edge, slew, load):
    """Bilinear interpolation in the cell_rise or cell_fall table of one arc."""
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    pin = next(group for group in group.get_groups("pin") if group.args[0] == output)
    arc = next(timing for timing in pin.get_groups("timing") if str(timing["related_pin"]).strip('"') == related)
    table = arc.get_group("cell_rise" if edge == "^" else "cell_fall")
    slews, loads, values = table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")
    by_load = [np.interp(load, loads, row) for row in values]
    return float(np.interp(slew, slews, by_load))


def liberty_hold(library, cell, pin, related, kind, edge, data_slew, clock_slew):
    """Bilinear interpolation in one hold table of a register's data pin, D slew by CLK slew."""
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    arc = next(timing for timing in group.get_group("pin", pin).get_groups("timing")
               if str(timing["related_pin"]).strip('"') == related and str(timing["timing_type"]) == kind)
    table = arc.get_group("rise_constraint" if edge == "^" else "fall_constraint")
    data, clock, values = table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")
    by_clock = [np.interp(clock_slew, clock, row) for row in values]
    return float(np.interp(data_slew, data, by_clock))


def clock_latency(stages, libraries, corner):
    """Sum of the capture clock's stage delays, each cell's from its Liberty table; (latency, cells)."""
    latency, cells = stages[0][2], []
    for before, stage in zip(stages, stages[1:]):
        cap, slew, delay, edge, pin, kind = stage
        if cap is None:
            latency += delay
            continue
        table = liberty_delay(libraries[corner], kind, before[4].split("/")[1], pin.split("/")[1], edge, before[1], cap)
        cells.append((pin, table, delay))
        latency += table
    return latency, cells


def hand_slack(stages, check, sdc, libraries, corner, capture=None):
    """Slack from the SDC and the Liberty tables, with the report's port and wire increments.

    A minimum-delay path into the flop's D is held against the SDC's set_min_delay plus the
    capture clock's latency plus the hold of the falling-edge check that OpenSTA adds to it."""
    first = stages[0]
    if first[5] != "in":
        raise ValueError(f"the path starts at {first[4]}, not at a port")
    clock_port = first[4] == "clk"
    arrival = (sdc["fall"] if first[3] == "v" else sdc["rise"]) if clock_port else sdc["rise"] + sdc["input"]
    arrival += first[2]
    cells = []
    for before, stage in zip(stages, stages[1:]):
        cap, slew, delay, edge, pin, kind = stage
        if kind == "out" or cap is None:
            arrival += delay
            continue
        instance, output = pin.split("/")
        related = before[4].split("/")[1]
        table = liberty_delay(libraries[corner], kind, related, output, edge, before[1], cap)
        cells.append((pin, table, delay))
        arrival += table
    if capture is not None:
        latency, clock_cells = clock_latency(capture["stages"], libraries, corner)
        end = capture["stages"][-1]
        data = stages[-1]
        hold = liberty_hold(libraries[corner], end[5], data[4].split("/")[1], "CLK", "hold_falling", data[3], data[1], end[1])
        required = sdc["min_delay"] + latency + hold
        return arrival - required, cells + clock_cells + [(f"{end[4]} hold", hold, capture["hold"])]
    required = sdc["period"] - sdc["output"] if check == "setup" else -sdc["output"]
    return (required - arrival if check == "setup" else arrival - required), cells


def test_corner_slack_agrees_with_a_hand_calculation():
    text = routed(CORNERS)
    sdc = constraints((ROOT / "block" / "elmw_rows" / "elmw_rows.sdc").read_text())
    libraries = {corner: parse_liberty(next((BUILD / "platform" / "elmw_hv" / "lib").glob(f"elmw_hv_{corner}_*.lib")).read_text())
                 for corner in ("typ", "slow")}
    worst = summary(text)
    reported = paths(text)
    assert [(corner, check) for corner, check, _ in worst] == [(corner, check) for corner in ("typ", "slow") for check in ("setup", "hold", "setup_fall")]
    assert len(reported) == len(worst)
    for (corner, check, slack), (path_corner, kind, stages, path_slack, capture) in zip(worst, reported):
        assert (path_corner, kind) == (corner, "min" if check == "hold" else "max")
        assert path_slack == pytest.approx(slack, abs=0.001)
        if check == "setup_fall":
            assert stages[0][4] == "clk" and stages[0][3] == "v"
        by_hand, cells = hand_slack(stages, "hold" if check == "hold" else "setup", sdc, libraries, corner, capture)
        assert len(cells) >= 4
        for pin, table, delay in cells:
            assert table == pytest.approx(delay, rel=0.10), f"{corner} {check} {pin}: Liberty {table:.3f} ns, report {delay:.3f} ns"
        assert by_hand == pytest.approx(slack, abs=0.02), f"{corner} {check}: by hand {by_hand:.3f} ns, report {slack:.3f} ns"


def test_the_minimum_delay_into_the_flop_is_the_rated_high_phase():
    sdc = constraints((ROOT / "block" / "elmw_rows" / "elmw_rows.sdc").read_text())
    assert sdc["min_delay"] == pytest.approx(corners.read()[0].params["thigh_ns"])
    assert {float(corner.params["thigh_ns"]) for corner in corners.read()} == {sdc["fall"] - sdc["rise"]}
    held = [capture for _, kind, _, _, capture in paths(routed(CORNERS)) if capture]
    assert held and all(capture["min_delay"] == sdc["min_delay"] for capture in held)


def test_a_garbled_corner_report_fails():
    with pytest.raises(ValueError, match="reported twice"):
        summary("typ    setup worst slack 1.000 ns\ntyp    setup worst slack 2.000 ns\n")
    with pytest.raises(ValueError, match="no worst slack"):
        summary("no figures here\n")
    with pytest.raises(ValueError, match="lacks its corner"):
        paths("Startpoint: x\nPath Type: max\n")
    with pytest.raises(ValueError, match="lacks its min_delay"):
        paths("Startpoint: d\nEndpoint: u_flop (falling edge-triggered flip-flop clocked by clk)\nPath Type: min\n"
              "Corner: typ\n   10.0   data arrival time\n                              5.636   slack (MET)\n")
