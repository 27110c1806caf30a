.. ----------------------------------------------------------------------------
.. library.rst    datasheet of the elm-watch template and row cells
.. ----------------------------------------------------------------------------

==========================
elm-watch cell library
==========================

1. Design
=========

elm-watch is a standard-cell library for the 3.3 V domain of IHP SG13G2. Every transistor is a
thick-oxide sg13_hv_nmos or sg13_hv_pmos of 0.45 um channel length, drawn inside ThickGateOx.
All cells share one template of 0.48 by 5.04 um sites. elmwatch/template.py holds its numbers
once, and the cell generators, the site LEF and the tests read them from there. Each cell ties
both wells under its own rails, so rows need no tap columns.

2. Cell template
================

2.1 Dimensions
--------------

The template's dimensions follow from the SG13G2 Layout Rules (Rev. 0.4). Coordinates are in um
from the lower-left corner of a cell, with the VSS rail centred on y = 0. W is the cell width.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Item
     - Value
     - Rule
   * - Site
     - elmw_hv_site, 0.48 by 5.04, CLASS CORE, SYMMETRY Y
     - 0.48 is the Metal2 pitch, which holds a wire of Mn.a (0.20) and a space of Mn.b (0.21)
   * - Cell height
     - 5.04
     - twelve Metal1 tracks of 0.42
   * - Cell width
     - a whole number of sites
     - placement on elmw_hv_site
   * - Metal1 rails
     - 0.48 wide, centred on y = 0 (VSS) and y = 5.04 (VDD), full width
     - shared by flipped rows
   * - Metal1 signal tracks
     - y = 0.42 j for j = 2 to 10
     - a 0.16 wire (M1.a) stays M1.e (0.22) from a rail, which is wider than 0.30
   * - Metal2 tracks
     - x = 0.24 + 0.48 i
     - through the site centres
   * - Signal pins
     - Metal1, at least 0.09 um2, covering a Via1 landing of 0.29 by 0.21 on a track crossing
     - M1.d (0.09), V1.a (0.19), V1.c (0.01) and V1.c1 (0.05)
   * - P+ tie stripe
     - y -0.15 to 0.15, full width, contacted to VSS at every site centre
     - Cnt.a (0.16) plus twice Cnt.c (0.07)
   * - nmos band
     - y 0.58 to 1.48
     - pSD.j1 (0.40) from the stripe's pSD, which overlaps it by pSD.c1 (0.03), and NW.d1 (0.62) to NWell
   * - NWell
     - y 2.10 to 5.81, x -0.62 to W + 0.62, in every cell
     - NW.d1, NW.c1 and NW.e1 (each 0.62)
   * - pmos band
     - y 2.72 to 4.46
     - NW.c1 (0.62) inside NWell
   * - pSD band
     - y 2.32 to 4.86, full width, as a Magic mask hint
     - pSD.i1 (0.40) around the pmos gates and pSD.d1 (0.03) to the N+ tie stripe
   * - N+ tie stripe
     - y 4.89 to 5.19, full width, contacted to VDD at every site centre
     - Cnt.c, and NW.e1 (0.62) inside NWell at the top and both ends
   * - ThickGateOx
     - the outline grown by 0.43, as a Magic mask hint
     - TGO.a (0.27) over the stripe ends, and twice 0.43 reaches TGO.e (0.86) so that neighbours merge
   * - Active to a side edge
     - at least 0.105
     - half of Act.b (0.21) across a cell boundary
   * - GatPoly to a side edge
     - at least 0.125
     - half of Gat.b1 (0.25) across a cell boundary
   * - Metal1 to a side edge
     - at least 0.09, rails aside
     - half of M1.b (0.18) across a cell boundary

2.2 Drawing
-----------

A Python generator describes each cell as rectangles of Magic types (hvndiff, hvpdiff, hvnfet,
hvpfet, hvpsd, hvnsd, their contacts, poly, metal1). The Tcl writer checks the description against
the template, adds the rails, tie stripes and NWell, and writes one script per cell. Magic 8.3 runs
the script in batch in its own folder and writes build/mag, build/gds and build/lef. The mask hints
MASKHINTS_THKOX and MASKHINTS_PSD give every cell the same ThickGateOx and pSD rectangles, so
abutted cells leave no notch.

Magic 8.3.629 saves these two properties into the .mag file without their values. The runner
writes the values back into the saved .mag, so that build/mag reloads with its hints.

2.3 Placement rules
-------------------

Rows obey three rules, which the block flow applies.

1. Every empty site is filled with elmw_hv_fill_1, since a gap opens ThickGateOx and NWell spaces.
2. No active lies further than half a cell height from a tie, against the 20 um of LU.a and LU.b.
3. elmw_hv_tap_1 caps both ends of every row. Its P+ column below NWell and its N+ column inside
   NWell close a guard ring with the rail ties of the row.

The tap cell's outer side is at x = 0. Its pSD hint covers only the inner 0.31 um of the band (pSD.a),
and ends pSD.d1 short of the N+ column, so that the column stays N+ and ties the well. The full
band would turn most of the column into P+ inside NWell.

3. Cells
========

3.1 Row cells
-------------

The cells drawn so far are listed below. Areas are the figure CELL.area_um2 of the lvs check in
``signoff run signoff/elm_watch.toml``, as .ci/run runs it.

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 14 44

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
     - Function
   * - elmw_hv_inv_1
     - 3
     - 1.44
     - 7.2576
     - Y = !A
   * - elmw_hv_tap_1
     - 2
     - 0.96
     - 4.8384
     - row end cap with full-height tie columns
   * - elmw_hv_fill_1
     - 1
     - 0.48
     - 2.4192
     - fills a site
   * - elmw_hv_buf_1
     - 5
     - 2.40
     - 12.096
     - X = A
   * - elmw_hv_tie_1
     - 3
     - 1.44
     - 7.2576
     - HI = 1 and LO = 0
   * - elmw_hv_settoff_1
     - 79
     - 37.92
     - 191.1168
     - SETTOFF flop, rising edge (section 3.4)

The buffer takes five sites. Its two stages share the rail contact, and three contact columns
with two 0.45 um gates need 2.17 um between the edge clearances, which four sites (1.92 um) can't
hold.

3.2 Device sizes
----------------

Device widths come from the schematic runs of benches/sizing/inv_buf.sp at both corners, with a
22 fF load (four inverter inputs) and a 165 ps input slew. The sizes and the figures of that run
are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Cell
     - nmos / pmos width (um)
     - tpLH typ (ps)
     - tpHL typ (ps)
     - tpLH slow (ps)
     - tpHL slow (ps)
   * - elmw_hv_inv_1
     - 0.64 / 1.74
     - 175
     - 175
     - 241
     - 238
   * - elmw_hv_buf_1
     - 0.44 / 1.40, then 0.64 / 1.74
     - 239
     - 248
     - 344
     - 345

The pmos fills its 1.74 um band. A narrower pmos only slows the rising edge, and an nmos of
0.64 um matches it, a ratio of 2.7. The buffer's first stage is the smallest whose slower edge
stays within 5 % of a first stage equal to the output stage, at both corners.

The tie cell holds a cross-coupled pair. The pmos (1.00 um) drives HI from VDD with its gate on
LO, and the nmos (0.50 um) drives LO to VSS with its gate on HI. Both nodes reach the rails only
through these devices and their junctions, so the pair has one DC state, and a strike on either
node is restored by the other device.

3.3 Views
---------

Each cell has the views listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - View
     - Source
   * - Layout
     - elmwatch/generators.py through the Magic Tcl writer, in build/gds
   * - Schematic
     - cells/CELL/CELL.spice, CDL written apart from the layout
   * - Verilog
     - cells/CELL/CELL.v, behaviour, with specify lines written by elmwatch.characterise.specify from the typical Liberty,
       which refuses a Liberty that lacks a cell with written lines or a delay table
   * - Pins and spacing
     - cells/CELL/cell.toml, with the redundant-node spacing rule (pairs for the flop, none with the
       reason for the other cells)
   * - LEF
     - lef/CELL.lef from Magic's lef write, lef/elm_watch_site.lef from elmwatch/site.py
   * - Liberty
     - lib/elmw_hv_CORNER.lib from elmwatch.characterise on build/extracted, the netlists of ``signoff extract``,
       with footprints and the placer's marks of section 4.3. The flop is characterised at both
       corners. Its group holds the stored states, the tables of its outputs and of its setup, hold
       and pulse-width checks, its pin capacitances, its leakage and dont_use. Section 3.4.5 gives
       its figures from the run of ``make lib`` that wrote the committed Liberty, among them a rising
       clock to Q of 0.570 ns at the typical corner and 0.865 ns at the slow one, at 0.1 ns and
       0.011 pF.

The cell description cells/CELL/cell.toml gives the sites, the function, the pins and the spacing
rule. elmwatch.cellfile checks it before ``make layouts`` draws anything, and
``build/venv/bin/python -m elmwatch.cellfile CELL`` checks one cell alone. The checks are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Must hold
   * - name, sites
     - the folder's name, and the whole number of sites that the generator draws
   * - function
     - ``OUTPUT = EXPRESSION`` for every output, equal in every input state to the function that
       the characteriser writes into Liberty, or ``none`` for a cell with no logic. A flop's
       outputs are functions of its stored states IQ, IE and IT, which are then varied like inputs
   * - pin
     - the ports of the schematic's .SUBCKT in their order, each with a known direction and use
   * - spacing
     - pairs of ``[net, net, least distance in um]`` with nets of the schematic, where the second
       net may be ``edge`` for the cell boundary, or no pair and a reason of at least four words

3.4 SETTOFF flop
----------------

elmw_hv_settoff_1 is a rising-edge SETTOFF flop with the pins D, CLK, Q, Error_SET and
Error_SEU_bar. Its main flop is a static transmission-gate master-slave flop with local clock
inverters. D drives only gates, the input inverter and the detection XOR, and the input inverter
writes the master. The slave's second node N_bar reaches Q through the correction XOR, whose output
q_int drives the output inverter, so that the load on Q reaches neither the slave nor the TD. The
parts of the circuit and their device counts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Part
     - Devices
     - Circuit
   * - local clocks
     - 4
     - two inverters give clk_bar and clk_buf
   * - input inverter
     - 2
     - d_bar from D, the master's data and the detection XOR's complement
   * - master latch
     - 6
     - transmission gate from d_bar, inverter, weak feedback inverter (L = 1 um)
   * - slave latch
     - 6
     - transmission gate from master_bar to N whose nmos takes CLK itself, inverter to N_bar, weak
       feedback inverter (L = 1 um)
   * - correction XOR
     - 4
     - two transmission gates, N_bar to q_int while td_node is high, else N_fresh
   * - output inverter and local complement
     - 4
     - Q and q_int_bar, both from q_int
   * - detection XOR
     - 4
     - two transmission gates on D and d_bar, compare = D xnor q_int, high when D and Q differ
   * - error flop
     - 10
     - falling-edge flop of transmission gates, a static master with a weak feedback inverter
       (L = 2 um) and a slave without keeper, whose output inverter drives Error_SET
   * - TD delay chain
     - 8
     - N_fresh = !N_bar, a long-channel inverter (L = 3 and 2.5 um) to N_slow, and two inverters
       to N_delayed and N_delayed_bar
   * - TD dynamic node
     - 10
     - precharge pmos and foot nmos on clk_bar, one two-device branch for each direction of N,
       full keeper (L = 1 um), inverter to td_bar
   * - Error_SEU_bar buffer
     - 2
     - inverter from td_bar
   * - total
     - 60
     - 

The flop holds four latch states and one dynamic node. master and N belong to the main flop,
error_master to the error flop, and td_node records whether the TD has seen a transition of N since
the clock fell. error_slave holds Error_SET only through a high phase, so it keeps its level on its
own capacitance for 3 ns and needs no keeper. In normal operation td_node is high and q_int follows
N_bar through the correction XOR. A transition of N while CLK is low discharges td_node, and
q_int takes N_fresh, which is the new N buffered, so that Q keeps the value it had before the
upset. Error_SEU_bar falls with it.

Four choices carry the findings of the flop's probes and its revision.

1. The detection XOR compares D with q_int and its local complement q_int_bar, not with N and not
   with the Q pin. It sees what the correction XOR writes, so a TD node discharged in the high
   phase inverts q_int and raises Error_SET, and it does not wait for the load on Q (XR-2, RR-2).
2. Both branches of the dynamic node pair a copy of N with sharp edges (N_bar or N_fresh) with a
   delayed copy with sharp edges (N_delayed or N_delayed_bar). The long-channel stage drives only
   the inverter after it, so its slow ramp gates no branch. A branch stays open for the chain's
   delay after a transition of N, which is longer than the path from N through q_int and the
   detection XOR into the error master, so a late upset that the error flop misses is corrected
   (PR-1, RR-2). The long stage also filters a pulse shorter than its delay, so a slave transient
   that the transparent slave rewrites before the falling edge leaves the delayed copies still
   and closes its branch before the foot conducts (XR-3).
3. The correction XOR takes its control from td_node and td_bar, not from the Error_SEU_bar pin.
   The precharge then reaches q_int in two stages, and the load on Error_SEU_bar does not delay
   Q. The precharge pmos is 1.3 um wide, the widest that keeps 1.0 um from the cell edges, and
   the keeper is weak, so that the first capture after power-up or after a correction is not
   held back by the precharge (XR-5) and a strike on td_node in the high phase is undone (XR-2).
4. The correction XOR passes N_fresh, not N. N is held only by a weak inverter while CLK is low,
   and q_int's load switched onto it could pull the latch back after the correction (FS-2).

3.4.1 Area
~~~~~~~~~~

The flop takes 79 sites, 37.92 um by 5.04 um, which is 191.12 um2 in the lvs figure of
``signoff run signoff/elm_watch.toml``, the width of the first drawn flop with four more devices,
1.32 sites a device against its 1.41. The plan estimated about 83 sites (201 um2) for a bit of
triple-redundant thick-oxide flops with their voter, so the flop alone is 4 sites narrower than
such a bit. A register bit also carries an eighth of the shared self-checker, which the plan puts
at about 190 sites, so a bit comes to about 103 sites, 1.24 times a thick-oxide TMR bit. The plan's
area table reaches parity with thick-oxide TMR only for a flop of about 59 sites, its 83 sites less
the checker's share, and the drawn flop is 20 sites wider.

The column order of elmwatch/settoff.py came from a search over orders that places the devices
with the drawer of section 3.4.4 and scores width and wire length. No order of 78 sites was found,
and of the orders of 79 sites some routed with a net in two pieces or did not route. The chosen
order keeps the slave, the clock inverter beside the slave's CLK gate, the correction XOR and the
output inverter together, and the long-channel stage beside the inverter it drives.

3.4.2 Timing study
~~~~~~~~~~~~~~~~~~

The study runs on the extracted cell, the netlist that ``signoff extract`` writes, at both corners
and the rated clock, with Q loaded by 10 fF, 0.1 ns clock edges and straight-ramp inputs. Its
benches are in benches/settoff/, one run folder per run and one ngspice thread per run, and its
record names the netlist by path and SHA-256. The table below sets the revised flop beside the
first drawn flop, whose netlist was extracted from main at 3b618bc and is not kept in the
repository. The revised column is the run ``build/venv/bin/python -m benches.settoff.study --workers 3`` on the netlist e9899c02, and the first
flop's column the same study on its netlist c4828e0e. The table was written by
``build/venv/bin/python -m benches.settoff.study --against OLD NEW`` from the two records. A strike
window gives the strike times against the falling edge, in steps of 50 ps, and its width counts one
step for each time. A high-phase strike on the TD part is judged 10 ns into the low phase.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - Typical, first flop (c4828e0e)
     - Slow, first flop (c4828e0e)
     - Typical, revised (e9899c02)
     - Slow, revised (e9899c02)
   * - clock to Q, rise (ns)
     - 0.763
     - 1.167
     - 0.552
     - 0.843
   * - clock to Q, fall (ns)
     - 0.880
     - 1.377
     - 0.511
     - 0.798
   * - clock to Q, slower edge (ns)
     - 0.880
     - 1.377
     - 0.552
     - 0.843
   * - clock to N, rise (ns)
     - 0.497
     - 0.752
     - 0.215
     - 0.313
   * - clock to N, fall (ns)
     - 0.417
     - 0.623
     - 0.108
     - 0.151
   * - setup of D, rising edge, worse edge (ns)
     - 0.020
     - 0.068
     - 0.376
     - 0.663
   * - hold of D, rising edge, worse edge (ns)
     - 0.068
     - 0.076
     - 0.059
     - 0.123
   * - Dcomp, detection XOR, worst edge (ns)
     - 0.314
     - 0.487
     - 0.315
     - 0.513
   * - error flop setup plus Dcomp, at D (ns)
     - 0.463
     - 0.873
     - 0.411
     - 0.791
   * - hold of D against the falling edge (ns)
     - -0.140
     - -0.291
     - -0.317
     - -0.616
   * - D moved 0 to 1 ns after the falling edge, rising D disturbs at (ns)
     - none
     - none
     - none
     - none
   * - the same, falling D disturbs at (ns)
     - none
     - none
     - none
     - none
   * - correction glitch at Q, upset of N (ns)
     - 0.903
     - 1.427
     - 0.696
     - 1.097
   * - least high phase, toggling data (ns)
     - 1.899
     - 2.928
     - 1.143
     - 1.748
   * - widest SET on D flagged at 3 ns, width (ns)
     - 2.558
     - 2.200
     - 2.839
     - 2.613
   * - the same, past the rising edge (ns)
     - 2.539
     - 2.132
     - 2.675
     - 2.372
   * - the same, bound from the error flop setup (ns)
     - 2.556
     - 2.195
     - 2.837
     - 2.612
   * - TD node droop over the low phase (mV)
     - 3.094
     - 5.587
     - 5.553
     - 10.1
   * - lowest Error_SEU_bar over the low phase (V)
     - 3.298
     - 2.998
     - 3.300
     - 3.000
   * - silent window, master (ns)
     - none
     - none
     - none
     - none
   * - silent window, master_bar (ns)
     - none
     - none
     - none
     - 0.05 from -0.90 to -0.90 at D = 0
   * - silent window, N (ns)
     - none
     - none
     - none
     - 0.05 from -0.80 to -0.80 at D = 0
   * - silent window, N_bar (ns)
     - none
     - none
     - none
     - none
   * - widest silent window, any net (ns)
     - 0.000
     - 0.000
     - 0.000
     - 0.050
   * - miscorrected window, master (ns)
     - none
     - none
     - none
     - none
   * - miscorrected window, master_bar (ns)
     - none
     - none
     - none
     - none
   * - miscorrected window, N (ns)
     - none
     - none
     - none
     - none
   * - miscorrected window, N_bar (ns)
     - 0.35 from -0.20 to +0.10 at D = 1
     - 0.55 from -0.25 to +0.25 at D = 1
     - 0.30 from -0.50 to -0.25 at D = 0
     - 0.05 from -0.25 to -0.25 at D = 0
   * - critical charge on N, D = 0 (fC)
     - 32
     - 28
     - 32
     - 26
   * - least charge on N that fires the TD, D = 0 (fC)
     - 32
     - 28
     - 32
     - 26
   * - charges on N that leave Q wrong, D = 0 (fC)
     - none
     - none
     - none
     - none
   * - critical charge on N, D = 1 (fC)
     - 40
     - 34
     - 26
     - 22
   * - least charge on N that fires the TD, D = 1 (fC)
     - 40
     - 34
     - 26
     - 22
   * - charges on N that leave Q wrong, D = 1 (fC)
     - none
     - none
     - none
     - none
   * - critical charge on N_bar, D = 0 (fC)
     - 168
     - 148
     - 232
     - 226
   * - least charge on N_bar that fires the TD, D = 0 (fC)
     - 156
     - 140
     - 218
     - 212
   * - charges on N_bar that leave Q wrong, D = 0 (fC)
     - 156 to 166
     - 140 to 146
     - 218 to 230
     - 212 to 224
   * - critical charge on N_bar, D = 1 (fC)
     - 212
     - 194
     - 176
     - 158
   * - least charge on N_bar that fires the TD, D = 1 (fC)
     - 186
     - 162
     - 176
     - 158
   * - charges on N_bar that leave Q wrong, D = 1 (fC)
     - 186 to 210
     - 162 to 192
     - none
     - none
   * - high-phase strikes on the TD part, 100 and 300 fC, Q right at the next rising edge (runs)
     - 221
     - 216
     - 250
     - 250
   * - the same, Error_SET raised (runs)
     - 0
     - 0
     - 0
     - 0
   * - the same, Q changed in the low phase (runs)
     - 27
     - 33
     - 10
     - 10
   * - the same, missed (runs)
     - 12
     - 11
     - 0
     - 0
   * - the same, misses by net (ns into the high phase)
     - td_node at 2.50, 2.75; td_bar at 2.50, 2.75; td_fall at 2.50; td_rise at 2.50
     - td_node at 2.25, 2.50; td_bar at 2.25, 2.50, 2.75
     - none
     - none
   * - td_node back above 90 % after a strike on it ending by 2 ns, longest (ns)
     - 0.743
     - 1.205
     - 0.351
     - 0.593
   * - the same, after a strike on any TD net (ns)
     - 0.774
     - 1.311
     - 0.351
     - 0.593
   * - td_node back within 1 ns of each such strike on it
     - yes
     - no
     - yes
     - yes

Clock to Q and clock to N fall by a third, since the load on Q now reaches only the output
inverter and N falls one inverter after the edge through the slave's CLK-gated nmos. The least
high phase with toggling data falls from 2.93 to 1.75 ns at the slow corner, as the long stage
drives one inverter and the TD no longer waits for Q's load. The widest SET on D that is flagged
grows to 2.61 ns at the slow corner. The setup and hold of D against the
rising edge grow, because the slave opens with CLK while the master closes one and two inverters
later, which the set_min_delay on every SETTOFF D covers many times over.

3.4.3 Strike scans
~~~~~~~~~~~~~~~~~~

A strike in the study is a double-exponential current of 300 fC with time constants of 10 ps
and 50 ps, chosen for the study, between the struck net and the rail that flips it. The injection
benches of a later step take theirs from a cited source. The scan strikes master, master_bar, N and
N_bar from the rising edge to 0.4 ns after the falling edge in 50 ps steps, with both stored values,
at both corners, and classifies each run at the end of the low phase.

The revised flop leaves one silent scan point on master_bar and one on N at the slow corner with
D = 0, 0.90 and 0.80 ns before the falling edge. There the master flips late in the high phase,
the error master is not written before it closes, and the TD's delayed copy has already closed the
branch when the foot conducts. The window stands as a pending row (release:fix:silent_window).

Strikes on N_bar before the falling edge still leave a correct Q inverted with Error_SEU_bar low,
in a window of 0.30 ns at typical and 0.05 ns at the slow corner, both at D = 0, against 0.35 and
0.55 ns at D = 1 for the first flop, and a register's self-checker sees the change of Q after the
edge. Strikes on the TD part in the high phase at 100
and 300 fC leave no miss at either corner, against 12 and 11 for the first flop, and td_node
returns above 90 % of VDD within 0.6 ns of a strike that ends by 2.0 ns into the phase.

The charge sweep strikes N and N_bar in the low phase and refines in 2 fC steps where the outcome
changes. On N the TD fires at exactly the critical charge at both corners and both stored values,
and no charge leaves Q wrong, so the TD's threshold lies at the slave's trip point (PR-2). On N_bar
a range of charges below the slave's critical charge still fires the TD, which then inverts a right
Q, as the table lists. The least critical charge of N is now 22 fC at the slow corner with D = 1.

3.4.4 Layout and node spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

elmwatch/schematic_drawing.py draws a cell from its schematic and a column order, and
elmwatch/settoff.py gives it the flop's order. The drawer reads every device's size and nets from
cells/elmw_hv_settoff_1/elmw_hv_settoff_1.spice, places the devices in the given order of columns,
and routes the nets on the Metal1 tracks with Metal2 jumpers on every other Metal2 track only, so
that half of the Metal2 tracks cross the cell free. A net that cell.toml pairs with the cell edge
keeps its diffusion that far from all four edges. Every internal net that has Metal1 carries a
label, which is how the spacing measurement finds N, td_node, master and error_master.

The spacing rules of cells/elmw_hv_settoff_1/cell.toml are measured on the built GDS by
elmwatch.spacing, which traces each net from its Metal1 label through the contacts to the
diffusion it reaches. The TD node's edge rule is also measured between the TD nodes of different
bits in 2 by 2 arrays of the flop in every flip, where it becomes twice the edge clearance. The
results of ``build/venv/bin/python -m elmwatch.spacing elmw_hv_settoff_1`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pair
     - Distance (um)
     - Rule (um)
     - Margin (um)
   * - N and td_node
     - 8.71
     - 2.0
     - 6.71
   * - N and error_master
     - 8.27
     - 2.0
     - 6.27
   * - master and N
     - 2.72
     - 1.5
     - 1.22
   * - td_node and the bottom edge
     - 1.00
     - 1.0
     - 0.00
   * - td_node of two bits in an array
     - 2.00
     - 2.0
     - 0.00

The worst margin is 0.00 um, which the node_spacing row of the specification accepts. The TD
node's nmos sits at the top of the nmos band and its pmos at the bottom of the pmos band, so both
edge distances are exactly the rule.

3.4.5 Liberty and timing
~~~~~~~~~~~~~~~~~~~~~~~~

The flop's Liberty names three stored states. IQ is the main flop, an ff group clocked on CLK
with next state D. IE is the error flop, an ff group clocked on !CLK with next state D ^ IQ. IT is
the TD dynamic node, a latch that CLK enables with the constant 1 as its data. Error_SET is IE,
Error_SEU_bar is IT, and Q is !(IQ ^ IT), which is IQ once the node is precharged and the
inverse of IQ while it is discharged, as the correction XOR passes N_fresh then. IT is 0 at
power-up. Q reads IT through the internal pin TD, so Liberty writes Q as !(IQ ^ TD). OpenSTA gives
a clock-edge arc the role of the first stored state of the output's function that the clock
drives, and it takes IQ and IT in the order in which they lie in memory, so with both in Q's
function the arc was a register's clock to Q at one corner and a latch's enable to Q at the other
(STA-1111). Through TD, CLK to Q is a register's arc at every corner. The signoff configuration
gives the flop the start state n at 0, error_master at 0 and td_node at 0, which is Liberty's
state 0 of all three, so that Error_SEU_bar shows both levels in the logic check. The cell carries
dont_use, since a register must wire its error outputs to a self-checker and synthesis must not
map a plain flop onto it.

The characteriser works on the extracted netlist, and every deck runs the rated 3 ns high phase.
Q has 7 by 7 tables of clock to Q and of energy per capture, each point a deck of its own with the
load of the point on Q. CLK states the energy of its rise and of its fall with no output change,
over its own slew at the slews of Q's tables. Q's energy is what a whole cycle with a capture draws
beyond those two, so that a tool that books CLK on each of its edges and Q on each of its own adds
up to the supply energy of the cycle. Each delay and transition entry is the worse of a first capture after
power-up, in both directions, and a capture after a capture, unless the two agree within 10 %.
Error_SET has 3 by 3 tables from the falling edge, each entry the later of a flag raised by D
falling below a captured 1 and cleared by a 0 and of one raised by D rising above a captured 0 and
cleared by a 1. Error_SEU_bar has a 3 by 3 table of its rise from the rising edge, over CLK slews of 0.02, 0.1 and 1.6 ns and loads of 0.001, 0.011 and
0.176 pF. The setup and hold of D against both edges are 2 by 2 tables over D and CLK slews of
0.05 and 1.6 ns with 0.02 pF on Q, each entry bisected to 1 ps and started from its neighbour's
result. A rise_constraint or fall_constraint is written for the direction in which D moves in the
check, as timing tools read it, so a hold's rise entry is for D rising after the edge. The pulse
widths are scalars at a CLK slew of 0.05 ns. The figures of the run of ``make lib`` that wrote the
committed Liberty are listed below, at a CLK slew of 0.1 ns and a load of 0.011 pF for delays and
at slews of 0.05 ns for constraints, beside those of the first drawn flop.

.. list-table::
   :header-rows: 1
   :widths: 40 13 13 13 13 8

   * - Figure
     - Typical
     - Slow
     - First flop, typical
     - First flop, slow
     - Bisected on
   * - clock to Q, rise, Liberty (ns)
     - 0.570
     - 0.865
     - 0.782
     - 1.194
     -
   * - clock to Q, fall, a capture after a capture (ns)
     - 0.528
     - 0.819
     - 0.900
     - 1.403
     -
   * - clock to Q, fall, the first capture after power-up, Liberty (ns)
     - 0.644
     - 0.993
     - 1.186
     - 1.833
     -
   * - clock to Q at 0.022 pF, rise and fall, Liberty (ns)
     - 0.633 and 0.703
     - 0.963 and 1.081
     -
     -
     -
   * - falling CLK to Error_SET, rise and fall (ns)
     - 0.540 and 0.688
     - 0.838 and 1.085
     - 0.647 and 1.009
     - 0.994 and 1.668
     -
   * - rising CLK to Error_SEU_bar after power-up (ns)
     - 0.620
     - 0.940
     - 1.174
     - 1.810
     -
   * - setup of D, D rising and falling (ns)
     - 0.160 and 0.369
     - 0.237 and 0.653
     - 0.020 and -0.021
     - 0.072 and -0.021
     - Q
   * - hold of D against the rising edge, D rising and falling (ns)
     - 0.094 and -0.163
     - 0.254 and -0.289
     -
     -
     - Q
   * - hold of D against the falling edge, D rising and falling (ns)
     - 0.171 and 0.086
     - 0.275 and 0.149
     -
     -
     - Error_SET
   * - least high phase with Q at max_capacitance, min_pulse_width rise_constraint (ns)
     - 1.141
     - 1.744
     - 1.844
     - 2.837
     - Q, Error_SET, Error_SEU_bar
   * - least low phase with every output at max_capacitance, min_pulse_width fall_constraint (ns)
     - 0.884
     - 1.181
     - 0.580
     - 0.987
     - Q, Error_SET
   * - max_capacitance of Q (pF)
     - 0.176
     - 0.149
     - 0.102
     - 0.057
     -
   * - pin capacitance, D and CLK (fF)
     - 7.26 and 6.72
     - 7.08 and 6.55
     - 21.0 and 3.40
     - 20.7 and 3.28
     -
   * - energy of a CLK pulse with no output change, at 0.05 ns (fJ)
     - 386
     - 315
     - 412
     - 339
     -
   * - energy that a cycle with a capture adds, Q rising and falling (fJ)
     - 673 and 657
     - 534 and 526
     -
     -
     -
   * - cell leakage, mean of 16 states (pW)
     - 6.69
     - 819
     - 5.43
     - 673
     -

The first flop's hold entries were keyed by the captured value, and its Q energy held a CLK rise
that its CLK pin stated as well, so neither is set beside the new figures. A setup or a rising-edge hold passes where Q takes the value that D held at the edge
within 1.1 times its clock to Q with D settled long before, and stays there. The setup and the
rising-edge hold are longer than the first flop's because the slave opens with CLK itself while the
master closes one and two inverters later, and D reaches the master through the input inverter.
D must not move in the high phase anyway, which the set_min_delay on every SETTOFF D enforces.

The falling-edge hold is the later of two directions. In the match direction, D equals the
captured Q and then moves, and Error_SET must stay below 10 % of VDD. In the mismatch direction, D
moved away from Q early in the high phase and comes back, and Error_SET must still rise above
90 %. The largest entry is 0.794 ns at the slow corner with a 1.6 ns CLK slew. A change of D that
comes back within it loses the flag of the cycle, so that a SET or a late path that ends just after
the falling edge is not reported.

min_pulse_width high is bisected with Q at max_capacitance on three criteria together: with D
toggling every cycle Q must be right before each rising edge, Error_SET must stay low and
Error_SEU_bar high, and one high phase after power-up must precharge the TD node. The slow corner
needs 1.744 ns with 0.149 pF on Q, 0.87 ns inside the 2.61 ns that the rated high phase leaves with
15 % margin. min_pulse_width low is the least low phase that lets the master take D and the error
flop's slave take a new mismatch and clear an old one. It is bisected with every output at its
max_capacitance, with D rising and with D falling in the high phase before it, and the later is
kept. The figures of each case are listed below, from the run that wrote the committed Liberty and,
for 1 fF, from the run of e43a9ba.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Least low phase (ns)
     - Typical, D rising
     - Typical, D falling
     - Slow, D rising
     - Slow, D falling
   * - every output at max_capacitance
     - 0.875
     - 0.884
     - 0.974
     - 1.181
   * - 1 fF on each output
     - 0.423
     - 0.687
     - 0.652
     - 1.181

The master takes a falling D more slowly than a rising one, and the outputs' loads lengthen the
least low phase wherever D falling does not already bind.

The first capture after power-up, and after any corrected upset, still waits for the TD node's
precharge when it lowers Q. Q falls 1.081 ns after the clock at the slow corner with 0.022 pF,
against 0.912 ns for a capture after a capture, 18.5 % later and up to 27 % at the smallest slew
and load. Clock to Q of a capture after a capture is 0.963 ns rising and 0.912 ns falling at that
load, within the 1.0 ns of the revision, and the first capture that raises Q agrees with a normal
one within 3 % at every table point. The Liberty holds the worse of the two, and both the 10 % relation of the first
capture and its 1.0 ns stay open (release:fix:td_precharge).

signoff's arcs check simulates every arc from its own start state, in which td_node is low, and
two of its items stay open. From that state a capture of 1 lets Q dip below half through the
correction XOR and rise again once the precharge switches it, 625 ps after the clock at typical
with 50 ps and 11 fF, 11 % after the table, whose first capture of a rising Q starts from a held 1.
With CLK held high, error_slave floats, and the DC point at the slow corner puts it mid-rail, where
the Error_SET inverter draws 2.9 uA against the 670 pW that Liberty states for that state. The
slave holds its level through a 3 ns high phase, so the rated clock never meets that state, but a
clock stopped high does, and the register's clock gate must therefore stop CLK low.

The run took 1020 ngspice runs, 359 s and 42.88 core-minutes for all cells at both corners on
eight cores, against the budget of 40. The flop's table decks, its first captures, its error decks
in both polarities and its clock decks took 13.7 of them, and its pulse widths 9.4.
Verilog's specify block holds the
delays at 0.1 ns and 0.011 pF and the checks at the grid point nearest 0.1 ns of the typical
Liberty, with $setup, $hold against both edges and $width of both phases.

Block elmw_rows gives CLK a 3 ns high phase in a 100 ns period and carries set_min_delay 3.0 from
port d to u_flop/D. OpenSTA adds the capture clock's latency and the flop's hold_falling at the
path's slews to a minimum delay that ends at a register pin, so the check is the high phase plus
the falling-edge hold at the flop, and the value in the SDC is the high phase alone. d's input
delay of 10 ns meets it.

4. Characterisation
===================

4.1 Corners and conditions
--------------------------

The characteriser reads the corners from the locked limits file and loads the kit's models
through the cornerMOShv sections that signoff uses. The two corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 16 16 18

   * - Liberty file
     - Models
     - VDD
     - Temperature
     - Corner
   * - lib/elmw_hv_typ_3p30V_25C.lib
     - mos_tt
     - 3.30 V
     - 25 C
     - typ_3p30V_25C
   * - lib/elmw_hv_slow_3p00V_125C.lib
     - mos_ss
     - 3.00 V
     - 125 C
     - slow_3p00V_125C

4.2 Measurements
----------------

Each input is a straight ramp. Delays run from the input's 50 % crossing to the output's, and
slews from 20 % to 80 % of the swing, as in the kit's own Liberty. Tables are 7 by 7 over input
slew (0.02 to 1.6 ns) and load (0.001 to 0.176 pF). One ngspice run per slew holds seven copies of
the cell, each with its own load and its own supply source.

The supply current of each edge is integrated over a window that is sized for each cell, arc and
corner. A sizing run at the largest slew and load, with 60 ns after each edge, gives the slower
delay and the slower output transition of the two edges. The window is that delay plus twelve such
transitions after the input ramp. At the end of every window the supply current must lie within ten
times the DC leakage current of the state after the edge, plus 1 pA, or the run stops with an error
that names the deck. The windows of the run of ``make lib`` that wrote the committed Liberty are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell and corner
     - Delay (ns)
     - Transition (ns)
     - Window (ns)
   * - elmw_hv_inv_1, typical
     - 1.387
     - 1.294
     - 16.9
   * - elmw_hv_buf_1, typical
     - 1.195
     - 1.184
     - 15.4
   * - elmw_hv_inv_1, slow
     - 1.833
     - 1.883
     - 24.4
   * - elmw_hv_buf_1, slow
     - 1.679
     - 1.851
     - 23.9

The internal energy of an output edge is the energy that the VDD source delivers over the window,
less the DC leakage power of the state after the edge over the window, less the load's
C V\ :sup:`2` on a rising output. A rise and a fall together therefore carry the cell's own energy,
and the tool adds the load's switching energy. Pin capacitance is the charge that the input draws
over one swing divided by the swing, at a 0.05 ns slew and the smallest load, with a 2 ns window
under the same end-current bound. Leakage is the DC power of every source, for every input state
of cells with up to six inputs. A wider cell must list its own states, and the cell leakage is the
mean of the states.

Each edge keeps the energy that the supply delivers on it, so an entry can be negative. The
inverter's fall_power is negative in 30 of its 49 entries at the typical corner and in 35 at the
slow corner, down to -14.76 fJ at 0.02 ns and 0.001 pF. When A rises, the charge that the pmos gate
holds against its source flows back into VDD within the input ramp. The same charge is drawn from
VDD when A falls and is counted in rise_power. The table below splits the VDD energy of that entry
by what the charge flows through, from tests/cases/supply_split.sp as
test_negative_fall_energy_is_charge_that_the_pmos_returns runs it on build/extracted.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Part on VDD, A rising, typical, 0.02 ns, 0.001 pF
     - Energy (fJ)
   * - pmos source, all of it within the input ramp
     - -16.44
   * - nwell, through the pmos drain junction as Y falls
     - +2.51
   * - wiring capacitance to A, Y and VSS
     - -0.80
   * - Sum
     - -14.72
   * - fall_power of the Liberty
     - -14.76

OpenSTA's report_power adds rise_power and fall_power with their signs, so any activity in which
each rise of an output is followed by a fall gives the cell's whole energy. The kit's sg13g2_inv_1
has no negative entry. Its rise_power and fall_power are nearly equal, 1.52 and 1.55 fJ at its
smallest slew and load in its typical 1.20 V Liberty, so it divides the energy of a pair between
the two edges in a way that its Liberty does not state.

Where an arc has side inputs, every side state that lets the input move the output is simulated,
and the tables of the slowest state are kept. elmw_hv_tie_1 carries its two constant functions and
its leakage. Its two devices hold their nodes at the rails with no voltage across any junction, so
its leakage is the round-off of the operating point, below 1e-4 pW.

Every ngspice run has its own folder under build/characterise and one thread. A value that
ngspice could not measure stops the run with an error. An unknown cell, a list of cells of which
none has timing and a corner named twice are refused before any run.

4.3 Limits and placer attributes
--------------------------------

Each input's max_transition is the largest slew of the index, 1.6 ns. Each output's
max_capacitance is the least load at which its transition reaches 1.6 ns at any input slew, along
the straight lines between the table's points and rounded down to a whole fF. Where no transition
reaches 1.6 ns it is the largest load of the index, so an output at its limit never leaves the
tables. The values of the run of ``make lib`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Output
     - Typical (pF)
     - Slow (pF)
   * - elmw_hv_inv_1 Y
     - 0.176
     - 0.145
   * - elmw_hv_buf_1 X
     - 0.176
     - 0.151
   * - elmw_hv_settoff_1 Q
     - 0.176
     - 0.149
   * - elmw_hv_settoff_1 Error_SET
     - 0.113
     - 0.070
   * - elmw_hv_settoff_1 Error_SEU_bar
     - 0.087
     - 0.053

Every cell carries a cell_footprint, which is inv, buf, tie, tap, fill or settoff. elmw_hv_tap_1 and
elmw_hv_fill_1 carry area and supply pins, dont_use and dont_touch, and is_tap_cell or
is_filler_cell. The kit's standard-cell Liberty marks its fill cells the same way, and its IO
Liberty states is_tap_cell for each of its filler cells.

4.4 Independent checks
----------------------

Each kind of figure is compared once with a hand calculation or a deck that is built apart from
the characteriser, with one instance, its own windows and its own leakage. The comparisons are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 48 10 24

   * - Figure
     - Compared with
     - Bound
     - Test
   * - Delay
     - RC estimate of each edge, and rise over fall against Wn Idsat,n over Wp Idsat,p
     - 0.7 to 1.5, 20 %
     - test_delays_match_the_rc_estimate, test_rise_over_fall_matches_the_rc_estimate
   * - Delay
     - tests/cases/one_edge.sp, inverter, typical, 1.6 ns, 0.001 pF, both edges
     - 2 %
     - test_timing_matches_a_second_deck
   * - Slew
     - tests/cases/one_edge.sp, inverter, slow, 0.05 ns, 0.001 pF, both edges
     - 2 %
     - test_timing_matches_a_second_deck
   * - Energy
     - tests/cases/one_edge.sp over 80 ns, less the mean current of its last 10 ns, both cells and
       edges at 0.176 pF, slow at 0.02 ns and typical at 1.6 ns
     - 10 %
     - test_energy_at_the_largest_load_matches_a_supply_charge_deck
   * - Leakage
     - tests/cases/dc_supply.sp, a DC operating point of each state, both corners
     - 1 % or 1 fW
     - test_each_leakage_state_matches_a_dc_operating_point
   * - Capacitance
     - tests/cases/pin_charge.sp, every cell with inputs, both corners
     - 3 %
     - test_pin_capacitance_matches_an_independent_deck
   * - max_capacitance
     - The transition tables at max_capacitance, against max_transition and the slew index
     - none over
     - test_outputs_at_max_capacitance_stay_within_max_transition
   * - Falling-edge hold
     - tests/cases/settoff_bench.sp, D swept across the falling edge of the flop at the slow corner
       in both directions and for both edges of D
     - 30 % either side
     - test_falling_edge_hold_matches_a_sweep_of_d
   * - Pulse width
     - tests/cases/settoff_bench.sp, the flop's high phase stepped from 0.7 to 1.3 times
       min_pulse_width at the slow corner, with toggling D and a precharge from power-up
     - fails at 0.7, passes from 1.0
     - test_least_high_phase_matches_a_stepped_high_phase
   * - Least low phase
     - tests/test_flop_directions.py, the low phase bisected to 2 ps after D rising and after D
       falling in the high phase, every output at max_capacitance, both corners, against the later
     - 5 % or 2 ps
     - test_least_low_phase_holds_for_d_rising_and_falling
   * - Error_SET
     - tests/test_flop_directions.py, a flag raised by D falling and by D rising and then cleared,
       at three grid points of both corners, against the later
     - 5 % or 2 ps
     - test_error_set_entries_are_the_later_flag_polarity
   * - Flop energy
     - tests/cases/settoff_bench.sp, the VDD charge of one rising clock edge that raises Q,
       typical, 0.1 ns, 0.011 pF, against Q's rise_power and CLK's rise_power
     - 10 %
     - test_q_rise_energy_matches_a_supply_charge_deck
   * - Flop energy per cycle
     - tests/test_flop_energy.py, the VDD energy of a cycle with one capture in each direction of Q
       at CLK slews of 0.02, 0.1 and 1.6 ns and Q loads up to 0.088 pF, both corners, against CLK
       rise_power and fall_power plus Q's rise_power or fall_power
     - 5 %
     - test_a_period_with_one_capture_draws_what_liberty_adds_up

5. Routed block
===============

5.1 Platform
------------

``make platform`` writes build/platform/elmw_hv, the folder that a design's PLATFORM_DIR names.
The folder is complete in itself. Its config.mk names files of the folder through
$(PLATFORM_DIR) and the kit's files through $(PDK_ROOT), and nothing of the repository, so a copy
of the folder serves as well. platform/elmw_hv holds the settings from which the folder is
written. Its config.mk stops a flow pointed at the source folder with a one-line message to run
``make platform``, and the writer leaves that line out. The folder holds the parts below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Part
     - Source
   * - config.mk and the Tcl steps
     - platform/elmw_hv: tap, power grid, router layers, wire RC and the clock kept after global route
   * - make_tracks.tcl
     - Metal1 and Metal2 from elmwatch/template.py (y pitch 0.42, x pitch 0.48 at offset 0.24), upper layers from the kit's technology LEF
   * - elmw_hv.lef
     - lef/elm_watch_site.lef first, then the MACRO of every cell LEF in lef/
   * - lib/
     - lib/elmw_hv_typ_3p30V_25C.lib as TYP_LIB_FILES and the default LIB_FILES, lib/elmw_hv_slow_3p00V_125C.lib as SLOW_LIB_FILES
   * - gds/
     - the GDS of every cell from build/gds
   * - cdl/elmw_hv.cdl
     - the schematics cells/CELL/CELL.spice of every cell, as CDL_FILE
   * - sg13g2.lyt
     - the kit's KLayout technology, with the kit's layer map named by its full path
   * - drc/elmw_hv.drc
     - KLAYOUT_DRC_FILE, the kit's sg13g2_maximal.drc read under the flow's names for the layout and the report
   * - RCX_RULES
     - the kit's OpenRCX rules for this metal stack, IHP_rcx_patterns.rules, named in $PDK_ROOT and not copied

A design that sets ``CORNERS = typ slow`` is timed at both corners, and otherwise at the typical
one. The flow's global route step writes a reference SDC and in doing so redefines every clock
with its period alone, which moves the falling edge to half the period. keep_clock.tcl runs after
that step and reads back the constraints that the step loaded, so the later steps and the final
report keep the rated 3 ns high phase. The power grid follows the 0.48 um Metal1 rails and adds
Metal4 straps of 1.2 um every 19.2 um. elmw_hv_tap_1 caps both ends of every row, elmw_hv_fill_1
fills every empty site, and elmw_hv_buf_1 and elmw_hv_tie_1 serve the clock tree, port buffering
and tie repair. The core margin of 3.36 um is a whole number of Metal1 and Metal2 pitches, so the
cells' pin crossings lie on the tracks.

5.2 elmw_rows
-------------

block/elmw_rows is a structural design of buffers, inverters, a tie cell and the SETTOFF flop
u_flop, with a clock that feeds a buffer chain. The flop of 79 sites takes CLK from the second
buffer of the chain and is the block's one clock sink. Its SDC gives the clock the rated 3 ns high
phase in a 100 ns period and every port a budget of 10 ns, and holds d against the flop's
falling-edge check as section 3.4.5 describes. ``make block`` writes the platform and runs the flow
in build/block with PLATFORM_DIR at build/platform/elmw_hv and ``CORNERS = typ slow``.
Timing-driven placement is off, because it first removes buffers, and the buffer chains are the
design. The clock taps are scalar nets, because the clock tree step names its buffers after the
net it buffers and OpenROAD's SPEF reader then finds no buffer named after a bus bit. The figures
below are those of the run of ``make check CORES=6`` that routed the block and signed it off for
commit 1da6866, and the slacks those of the run of ``make check CORES=6`` with the revised flop.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Die
     - 65.09 by 30.07 um, four rows
   * - Cells
     - 1 elmw_hv_settoff_1, 30 elmw_hv_buf_1, 9 elmw_hv_inv_1, 2 elmw_hv_tie_1, 8 elmw_hv_tap_1,
       206 elmw_hv_fill_1
   * - Cell area and utilisation
     - 673 um2, 57 %
   * - Flow run time
     - 185 s on six cores, of which global routing takes 72 s and detailed routing 61 s
   * - signoff routed, KLayout DRC
     - no violation
   * - signoff routed, LVS
     - 198 devices match

After detailed routing the flow extracts the block with OpenRCX and the kit's rules and times it
on that extraction. The rules hold one model, so both corners read the same parasitics with their
own Liberty. block/elmw_rows/corner_report.tcl then writes the worst slack of each check at each
corner, with its path, to build/block/reports/elmw_hv/elmw_rows/base/6_corners.rpt. The third
check takes only the paths that the falling clock edge launches, which the high phase times. The
figures of the same run from that report are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Check
     - Path
     - typ, 3.30 V, 25 C
     - slow, 3.00 V, 125 C
   * - Setup, worst slack
     - a[1] to y[1]
     - 79.36 ns
     - 79.03 ns
   * - Hold, worst slack
     - d to u_flop, falling edge
     - 6.29 ns
     - 5.91 ns
   * - Setup from the falling edge, worst slack
     - u_flop to error_set
     - 85.55 ns
     - 84.75 ns

Every port has a budget of 10 ns at each end. A setup path launched by the rising edge has 90 ns
to its required time, less its delay, so the worst setup slack follows the longest lane of
buffers and inverters. The worst hold is the minimum delay into u_flop's D. Its required time is
the 3 ns of the set_min_delay plus the clock latency and hold_falling, and d arrives after the
10 ns input budget. The error flop launches Error_SET from the falling edge, which leaves it the
low phase less the output budget.

tests/test_block.py checks placement rule 3 on the placed database with elmwatch.rows, that the
final timing reads the extraction and the 3 ns high phase, and each corner's slack against a
sum of the Liberty delays along its path. tests/test_platform.py copies the written folder away
from the repository and floorplans the two-cell design of tests/cases/two_cells from the copy.
