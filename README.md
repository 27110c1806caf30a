<!-- ----------------------------------------------------------------------------
     README.md    elm-watch at a glance
     ---------------------------------------------------------------------------- -->

# elm-watch

elm-watch is a radiation-tolerant standard-cell library for the 3.3 V domain of detector and
space read-out chips on IHP SG13G2. Every transistor is a thick-oxide sg13_hv_nmos or
sg13_hv_pmos with a channel length of 0.45 um. The sequential cells tolerate upsets through time
redundancy and self-checking, after the SETTOFF register, so that a register bit costs less than
triple modular redundancy built from sg13g2_stdcell flops.

The library grows cell by cell on one fixed template of 0.48 by 5.04 um sites (elmw_hv_site).
The cells drawn so far are listed below.

| Cell              | Sites | Function |
|-------------------|-------|----------|
| elmw_hv_inv_1     | 3     | Y = !A |
| elmw_hv_tap_1     | 2     | row end cap with full-height tie columns |
| elmw_hv_fill_1    | 1     | fills a site |
| elmw_hv_buf_1     | 5     | X = A |
| elmw_hv_tie_1     | 3     | HI = 1, LO = 0 |
| elmw_hv_settoff_1 | 79    | SETTOFF flop with Error_SET and Error_SEU_bar, characterised at both corners |

doc/library.rst gives the template and the cells as a datasheet. doc/reports/first-cells.rst
compares the first cells with the kit's, doc/reports/settoff-against-kit.rst sets the SETTOFF
flop beside the kit's sg13g2_dfrbpq_1 and a TMR bit of kit flops, and doc/design_review.rst lists
the review findings with the test or run that covers each. `make views` refreshes the committed
LEF, Liberty, specify lines and reports after a change, and `make picture` draws the routed block
into build/block/elmw_rows.png.

## Set-up

Two commands build and check the library.

    make          # every view in build/: layouts, GDS, LEF, extracted netlists, Liberty, routed block
    make check    # the tests, then sign-off, then the list of open items

`make` first makes a Python environment in build/venv from `python3` (or BASE_PYTHON), which
must be Python 3.11 but needs no package, and installs the pinned packages of
`.ci/requirements.txt` into it. Every Python step of the Makefile runs in that environment. Both
commands also need Magic, KLayout, ngspice, OpenROAD with the flow scripts in $FLOW_HOME,
$PDK_ROOT with ihp-sg13g2, and `signoff`, the sign-off command that this project relies on. Only
a run of `signoff run signoff/elm_watch.toml` whose last line is SIGNOFF PASS is signed off. A
last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending, which
`make check` prints.

The variable CORES sets how many cores the build uses, as in `make CORES=4 check`. It gives the
cells drawn at a time, the ngspice runs of the characteriser and of the tests at a time, and the
flow's NUM_CORES, and `make` exports it to the tests. `python -m benches.settoff.study` and a
test run outside make read it from the environment. Without it every step uses every core that
the machine gives.

Each stage of `make` leaves a stamp in build/stamps and runs again only when one of its sources
or an earlier stage is newer than its stamp. `make check` after `make` therefore draws, extracts,
characterises and routes nothing unless a source changed in between, and then only the stages
that follow from it. `make clean` removes build/ and with it every stamp.

## Using the library in a flow

A design instantiates elmw_hv_settoff_1 in structural Verilog and names that netlist in
SYNTH_NETLIST_FILES, which makes the flow skip synthesis. A hardened register wires the flop's
error outputs to a checker and passes its shift paths through a lockup latch, and synthesis of
behavioural flops knows neither. The library also has no logic gates yet, so RTL logic does not
synthesise onto it, and yosys stops on a behavioural flop with
`cannot be legalized: D flip-flops are not supported`. Until the self-checker is drawn, a design
brings Error_SET and Error_SEU_bar out to ports.

The SDC gives the rated clock and a minimum delay into the D input of every SETTOFF flop, as in
the two lines below.

    create_clock -name clk -period 100 -waveform {0 3} [get_ports clk]
    set_min_delay 3 -to [get_pins -of_objects [get_cells -filter "ref_name == elmw_hv_settoff_1"] -filter "name == D"]

The flop's error flop compares D with Q at the falling clock edge, so D must not move before the
falling edge plus the flop's falling-edge hold. Liberty states that hold as hold_falling on D, but
OpenSTA checks it against the falling edge before the launching edge, where it always holds, so
without the set_min_delay a D that moves in the high phase passes timing. The value is the high
phase alone, because OpenSTA adds the capture clock's latency and the hold_falling of the Liberty
to it. A D that comes from a port needs a set_input_delay well past the falling edge, such as the
10 ns of the block elmw_rows.

A path from one flop's Q to another flop's D, as in a shift register, fails the check. It needs
the lockup latch elmw_hv_dllq_1 of a later release, not the buffers that the flow's hold repair
would insert, so until then no SETTOFF Q drives a SETTOFF D.

`make platform` writes build/platform/elmw_hv, a complete platform folder for the flow in
$FLOW_HOME. A design sets PLATFORM to elmw_hv and points PLATFORM_DIR at that folder or at a copy
of it. The folder holds the library LEF with the site first, the Liberty of both corners, the GDS,
a library CDL, the track, tap and power-grid scripts, the KLayout technology and a DRC file that
runs the kit's deck. It also holds verilog/elmw_hv.v, one file with every cell's Verilog model,
so that a simulation of the design reads the library from one file. Outside the folder, its
config.mk names only the kit's technology LEF and OpenRCX rules under $PDK_ROOT.

The platform has the corners typ (3.3 V, 25 C) and slow (3.0 V, 125 C) only. The flow reads the
typical Liberty unless the design sets `CORNERS = typ slow`, and a CORNERS that names any other
corner stops the flow at once with a message that names the two. The folder carries no LVS deck,
so the flow's `make lvs` compares nothing and writes only `LVS not supported on this platform`.
The library has no antenna diode, so the flow's antenna repair warns GRT-0246 and inserts none,
and any antenna violation that the flow's check reports stays in the layout. With
SYNTH_NETLIST_FILES the flow starts again from the netlist at every call, so a design asks for all
its targets in one call, as in `make DESIGN_CONFIG=... finish drc`. The committed
platform/elmw_hv is only the source of the written folder, and a flow pointed at it stops at once
with a message to run `make platform`.

## Layout of the repository

| Path         | Contents |
|--------------|----------|
| elmwatch/    | template, cell descriptions, Magic Tcl writer, cell generators, site LEF writer, characteriser, node spacing measurement |
| cells/CELL/  | schematic (CDL), Verilog model, cell.toml with pins and the node spacing rule |
| lef/         | LEF written by Magic and the site LEF, committed and compared with each build |
| lib/         | Liberty at both corners from the characteriser, committed and compared with each build |
| platform/    | the source of the flow platform that `make platform` writes to build/platform/elmw_hv |
| block/       | structural Verilog, SDC and flow settings of the routed block elmw_rows |
| benches/     | ngspice decks for sizing and estimates, and the SETTOFF flop's timing study (benches/settoff) |
| signoff/     | sign-off configuration, locked limits, open items |
| tests/       | pytest, with own inputs in tests/cases/ |
| doc/         | datasheet of the library and the review table |
