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
     - cells/CELL/CELL.v, behaviour, with specify lines written by elmwatch.characterise.specify from the typical Liberty
   * - Pins and spacing
     - cells/CELL/cell.toml, with the redundant-node spacing rule (none for these five, with the reason)
   * - LEF
     - lef/CELL.lef from Magic's lef write, lef/elmw_hv_site.lef from elmwatch/site.py
   * - Liberty
     - lib/elmw_hv_CORNER.lib from elmwatch.characterise on build/extracted, the netlists of ``signoff extract``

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

The internal energy of an output edge is the supply energy over the edge, less leakage, less the
load's C V\ :sup:`2` on a rising output. A rise and a fall together therefore carry the cell's own
energy, and the tool adds the load's switching energy. Pin capacitance is the charge that the
input draws over one swing divided by the swing, at a 0.05 ns slew and the smallest load. Leakage
is the DC power of every source, for every input state of cells with up to six inputs. A wider
cell must list its own states, and the cell leakage is the mean of the states.

Where an arc has side inputs, every side state that lets the input move the output is simulated,
and the tables of the slowest state are kept. elmw_hv_tap_1 and elmw_hv_fill_1 carry area and
supply pins only. elmw_hv_tie_1 carries its two constant functions and its leakage.

Every ngspice run has its own folder under build/characterise and one thread. A value that
ngspice could not measure stops the run with an error.

5. Routed block
===============

5.1 Platform
------------

platform/elmw_hv holds the flow's settings for rows of elmw_hv_site. ``make block`` completes it
in build/platform/elmw_hv with the parts below, then runs the flow of $FLOW_HOME in build/block.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Part
     - Source
   * - make_tracks.tcl
     - Metal1 and Metal2 from elmwatch/template.py (y pitch 0.42, x pitch 0.48 at offset 0.24), upper layers from the kit's technology LEF
   * - elmw_hv.lef
     - the site LEF and every cell's LEF from lef/, in one file
   * - sg13g2.lyt
     - the kit's KLayout technology, with the kit's layer map named by its full path
   * - Liberty and GDS
     - lib/elmw_hv_typ_3p30V_25C.lib and build/gds

The power grid follows the 0.48 um Metal1 rails and adds Metal4 straps of 1.2 um every 19.2 um.
elmw_hv_tap_1 caps both ends of every row, elmw_hv_fill_1 fills every empty site, and
elmw_hv_buf_1 and elmw_hv_tie_1 serve the clock tree, port buffering and tie repair. The core
margin of 3.36 um is a whole number of Metal1 and Metal2 pitches, so the cells' pin crossings lie
on the tracks.

5.2 elmw_rows
-------------

block/elmw_rows is a structural design of buffers, inverters and a tie cell, with a clock that
feeds a buffer chain. Timing-driven placement is off, because it first removes buffers, and the
buffer chains are the design. The clock tree step runs but finds no clock sink, since no flop is
drawn yet. The result of ``make block`` and ``signoff run signoff/elm_watch.toml`` in .ci/run is
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Die
     - 33.66 by 33.66 um, five rows
   * - Cells
     - 21 elmw_hv_buf_1, 9 elmw_hv_inv_1, 2 elmw_hv_tie_1, 10 elmw_hv_tap_1, 122 elmw_hv_fill_1
   * - Cell area and utilisation
     - 382 um2, 56 %
   * - Flow run time
     - 45 s on eight cores
   * - signoff routed, KLayout DRC
     - no violation
   * - signoff routed, LVS
     - 106 devices match

tests/test_block.py checks placement rule 3 on the placed database with elmwatch.rows, and that
the platform's tracks, site and rail width are the template's.
