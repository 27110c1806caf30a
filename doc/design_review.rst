.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and the tests that cover them
.. ----------------------------------------------------------------------------

===================================
elm-watch design review findings
===================================

1. Scope
========

elm-watch is a 3.3 V thick-oxide cell library on IHP SG13G2 whose sequential cells follow the
SETTOFF register. This document holds the findings raised against the plan of its first release,
with the fix that each one brought and the test or run that covers it.

Table 1 holds the findings DR-1 to DR-13 of "Design review of the first release plan". Table 2
holds the cases SR-1 to SR-6 of a second review of the same plan. Every row gives the severity, the
failing case, the fix and the test or run. Where the part that carries the test is not built yet,
the row names that part and says "not built yet". The names in ``release:`` and ``elm_watch:`` form
are the rows of signoff/pending that stand for the missing parts.

Five row cells are drawn so far. They are elmw_hv_inv_1, elmw_hv_tap_1, elmw_hv_fill_1,
elmw_hv_buf_1 and elmw_hv_tie_1. ``signoff run signoff/elm_watch.toml`` runs the checks drc,
abutment, lvs, pex, lef, original and rebuilt on each of them, and .ci/run prints the stage times
and signoff/pending after every run. Section 4 gives the meaning of the status words.

2. Findings of the first review
===============================

The findings of "Design review of the first release plan" and the tests that cover them are listed
below. The fixes are part of "elm-watch architecture".

.. list-table:: Table 1. Findings DR-1 to DR-13
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - The latency W from a TD upset to Error_TD_final is about 2.4 to 3.5 ns at the slow corner,
       so a 100 MHz symmetric clock turns most of the 5 ns TD interval into an escape window.
       td_fault then falls below its 90 % row, and the planted glitch-filter cut can no longer
       turn a passing row into a failing one.
     - The library is rated at 10 MHz with a 5 ns high phase, which leaves a 95 ns TD interval and
       an escape share near 4 %. W is measured and printed, and a register uses two four-bit
       checkers if W exceeds 4 ns.
     - The td_fault bench at both corners with strikes spread over the TD interval, and the
       td_latency row. Carried by elmw_hv_settoff_1, elmw_hv_selfchk8_1 and the injection
       benches, not built yet (elm_watch:spec:td_fault, release:bench:td_fault).
   * - DR-2
     - high
     - A SETTOFF Q that drives another SETTOFF D directly moves that D 0.3 to 0.8 ns after the
       rising edge, so the error flop sees D xor Q high at the falling edge on every data change.
       OpenSTA checks the falling-edge hold against the falling edge before the launch and reports
       about 5 ns of positive slack.
     - The block SDC puts set_min_delay of the high phase plus the falling-edge hold on every
       SETTOFF D, and the datasheet states it. The OpenSTA report after routing must show no
       negative minimum-delay slack.
     - A planted short path into a SETTOFF D must make the OpenSTA minimum-delay report of block
       elmw_reg8 fail, and ngspice on the extracted flop pair shows Error_SET. Carried by the
       elmw_reg8 SDC, its OpenSTA report and elmw_hv_settoff_1, not built yet
       (release:fault:short_path, release:elmw_reg8).
   * - DR-3
     - high
     - The hold of D against the falling edge never moves Q, and the A constraints of the
       self-checker only move Error_TD_final. A bisection on the delay of Q returns the end of its
       bracket, and the arcs check of signoff fails.
     - The characteriser bisects these constraints on the error output that reacts. The hold keeps
       Error_SET below 10 % of VDD, and the A setup and hold keep Error_TD_final low.
     - A transient sweep of D across the falling edge at the slow corner, compared with the Liberty
       hold, where a case 30 % inside the hold raises Error_SET. The characteriser exists, and
       the bisection on error outputs comes with elmw_hv_settoff_1, not built yet
       (release:elmw_hv_settoff_1).
   * - DR-4
     - medium
     - The clock tree step of the flow stops when the library holds no buffer, and tie repair
       needs tie cells. The central cells alone therefore cannot be routed.
     - elmw_hv_buf_1 and elmw_hv_tie_1 are drawn with the central cells, and the platform names
       them. Both cells are drawn now, and signoff checks them like the other row cells.
     - Block elmw_rows routes through the flow on platform/elmw_hv, which names both cells, and
       signoff's routed check passes on its GDS. Tie repair inserts elmw_hv_tie_1 there. The clock
       tree step runs but finds no sink, since no flop is drawn yet, so a built tree waits for
       elmw_hv_settoff_1 and elmw_reg8 (release:elmw_reg8).
   * - DR-5
     - medium
     - Leakage for every input state of the 17-input self-checker means 131,072 states a corner,
       about 55 minutes on eight cores and a very large Liberty file.
     - Every input state is characterised only for cells with at most six inputs. The self-checker
       gets a fixed list of states and a cell leakage.
     - The rule is in the characteriser now. tests/test_characterise.py requires all 64 states
       of a six-input cell and refuses a seven-input cell that lists no states of its own. The
       time spent on the self-checker at one corner, against its budget, comes with
       elmw_hv_selfchk8_1, not built yet (release:elmw_hv_selfchk8_1).
   * - DR-6
     - high
     - Thirty-two constraint tables on the A pins of the self-checker, at 15 bisection runs a
       point, take about 72 minutes on eight cores. The tables of the flop alone exceed the
       6-minute stage.
     - The A pins carry scalar constraints, each bisection starts from its neighbour's result, and
       characterisation has a budget of 40 core-minutes for both corners.
     - The characterise stage time that .ci/run prints in core-minutes, against 40. The
       characteriser exists and runs on the five row cells. The scalar constraints and the
       neighbour start come with elmw_hv_settoff_1 and elmw_hv_selfchk8_1, not built yet.
   * - DR-7
     - high
     - A single command bench holding every injection figure takes about 50 minutes a corner,
       longer than the bench's default time-out. Each planted fault would run all of it again.
     - Each specification row gets its own command bench. The checker class runs on the
       self-checker alone, and the TD class runs on one flop and the checker with sources on the
       other A inputs.
     - The time of each bench in the signoff report. Carried by the injection benches
       set_capture, main_seu, trd_fault, td_fault and checker_fault, not built yet
       (elm_watch:spec rows).
   * - DR-8
     - high
     - On a two-core machine the fixed simulation work alone takes several hours, so lower sample
       counts cannot bring CI under 60 minutes.
     - The CI budget is kept in core-minutes, 235 in all. The project stays on the eight-core
       machine kind, and a move to fewer cores needs a design review of the counts first.
     - .ci/run prints the wall seconds and CPU core-minutes of each stage in the CI log. Covered
       now for the stages that exist.
   * - DR-9
     - high
     - Two abutted flops could hold their TD-node diffusions 0.21 um apart, so one strike at the
       shared edge upsets both TD parts and flips both Q outputs, which parity cannot see. The
       per-cell rule never pairs nodes of different cells.
     - The TD node keeps at least 1.0 um from every cell edge. The spacing measurement also runs
       on a 2 by 2 array of flops in every flip.
     - The spacing bench on the array, with the worst margin in the node_spacing row. Carried by
       the spacing bench and elmw_hv_settoff_1, not built yet (elm_watch:spec:node_spacing,
       release:bench:spacing).
   * - DR-10
     - medium
     - With a high phase shorter than clock-to-N plus the TD chain delay, the TD is enabled while N
       and its delayed copy still differ. Error_SEU_bar falls on a legal data change and Q
       inverts, and nothing in Liberty refuses such a clock.
     - CLK carries min_pulse_width_high from the measured relation, and the arcs check of signoff
       simulates it again.
     - A flop bench with the high phase stepped down at the slow corner. Carried by
       elmw_hv_settoff_1 and its characterisation, not built yet (release:elmw_hv_settoff_1).
   * - DR-11
     - medium
     - About 52 transistors in 26 thick-oxide columns need at least 45 sites and probably about 66
       rather than about 40, and the self-checker about 190 sites rather than about 90. Every area
       comparison built on the earlier estimates was out by a factor of two.
     - The estimates are revised, and the area of a register bit is stated against TMR of kit flops
       (177.8 um2) and of thick-oxide flops (about 230 um2).
     - The flop area figure from signoff lvs once elmw_hv_settoff_1 is drawn. Not built yet
       (release:elmw_hv_settoff_1).
   * - DR-12
     - low
     - The main-flop SEU class had no outcome for a strike without lasting effect. A strike on a
       transparent latch, which is rewritten at once, therefore counted as a miss.
     - The class gains the outcome "no lasting effect".
     - The main_seu bench classifies such strikes as tolerated. Carried by the main_seu bench and
       elmw_hv_settoff_1, not built yet (elm_watch:spec:main_seu, release:bench:main_seu).
   * - DR-13
     - low
     - A Metal1 pin that covers only one via landing has 0.061 um2, below the 0.09 um2 of M1.d.
     - The template requires every pin to have at least 0.09 um2.
     - tests/test_template.py checks the template arithmetic and fails one step past each rule
       limit, the pin area of M1.d included. tests/test_writer.py refuses a pin under 0.09 um2.
       signoff drc runs on every drawn cell. Covered now.

3. Cases of the second review
=============================

The cases of the second review of the plan are listed below with their status. The fix of SR-2
replaces the constant functions of "elm-watch architecture", section 5.3, and the fix of SR-3
replaces the glitch-filter sizing of its section 5.2.

.. list-table:: Table 2. Cases SR-1 to SR-6
   :header-rows: 1
   :widths: 5 7 26 22 24 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - SR-1
     - high
     - An upset that flips the latch of clock gate elmw_hv_lgcp_1 with GATE low just after CLK
       rises makes GCLK pulse, so the register loads unwanted data while Error_SET stays low
       because D equals Q at the falling edge. A strike on latch elmw_hv_dlhtrd_1 while G is low
       leaves Q wrong with no TD to see it, and the planned benches strike only the flop and the
       checker.
     - The clock gate gets a TRD on GATE with an Error_SET pin and the short-path constraint. The
       latch gets a TD for its closed phase. Both cells get injection benches.
     - The lgcp_upset bench strikes the latch of elmw_hv_lgcp_1 with GATE low and CLK high. The
       dlhtrd_upset bench strikes elmw_hv_dlhtrd_1 in both phases. Not built yet.
     - not built yet (release:elmw_hv_lgcp_1, release:elmw_hv_dlhtrd_1,
       release:bench:lgcp_upset, release:bench:dlhtrd_upset)
   * - SR-2
     - high
     - Liberty gives Error_TD_final and Error_SEU_bar constant functions, so timing analysis drops
       the paths from them and synthesis may remove the recovery logic. A late capture of the
       pulse that the precharge clears is then never reported.
     - These outputs carry no function attribute, and their arcs are characterised, the clear from
       rising CLK included. The datasheet states that the delay and setup of the capture path add
       to W.
     - The error_arcs bench characterises both outputs as timed outputs. Carried by the
       characteriser, not built yet.
     - not built yet (release:bench:error_arcs)
   * - SR-3
     - high
     - After a low-phase upset of N that the flop corrects, the XOR pulse of the TD-checker lasts
       as long as the longer of the correction glitch and the delay chain, about 1 ns. A filter
       sized for 1.5 times the glitch passes it, so a repaired upset raises Error_TD_final, and no
       row looks at Error_TD_final in the main_seu class.
     - The glitch filter is sized for the widest M1 xor M2 pulse. Low-phase main-flop upsets run
       with the checker attached and count as tolerated only if Error_TD_final stays low.
     - The td_filter bench on elmw_hv_settoff_1 with elmw_hv_selfchk8_1 attached, and the
       main_seu bench judged with the checker. Not built yet.
     - not built yet (release:elmw_hv_selfchk8_1, release:bench:td_filter)
   * - SR-4
     - medium
     - Short-path padding of about 4 ns on every SETTOFF D fed by a shift or hold path, built from
       buffers, makes a register bit larger than TMR and adds switching power. Block elmw_reg8 can
       hide this when its D inputs come from ports with an input delay.
     - A compact delay cell of several ns joins the first release. A shift-register or
       hold-multiplexer bit with its padding enters the area and power comparison against TMR.
     - Buffer-chain run benches/padding/buf_chain.sp on the schematic at both corners. A buffer
       stage delays 127 ps at typical and 189 ps at slow, so 4 ns of padding takes 32 buffers
       (387 um2) at typical and 22 (266 um2) at slow. A padded bit then takes about 605 um2,
       against about 230 um2 for thick-oxide TMR, so the case holds.
     - open (release:elmw_hv_delay)
   * - SR-5
     - high
     - With the clock gated off, a first upset discharges M1 and M2 and nothing precharges them
       again. A second upset that restores the old value of N then leaves Q wrong while
       Error_TD_final stays low.
     - The checker takes the ungated clock on CLK, so that M1 and M2 recover in every cycle. A
       bench applies two successive upsets in a register whose clock is stopped.
     - The stopped_clock bench on block elmw_reg8. Not built yet.
     - not built yet (release:elmw_reg8, release:bench:stopped_clock)
   * - SR-6
     - high
     - The full-width pSD band of the template would cover the N+ column of the tap cell inside
       NWell and make it P+. The column then no longer ties the well, and the guard ring is open at
       both row ends, which neither Magic nor LVS shows.
     - elmw_hv_tap_1 carries a pSD hint only on its inner side. The hint ends pSD.d1 (0.03 um)
       short of the N+ column and is at least pSD.a (0.31 um) wide.
     - tests/test_tap.py reads the built GDS and requires the whole N+ column to be active in
       NWell without pSD. A second case draws the tap with the full band and expects more than
       80 % of the column under pSD, which is what the template of the plan would have shipped.
     - fixed

4. Status words
===============

The words used for the state of a row are listed below.

.. list-table:: Table 3. Status words
   :header-rows: 1
   :widths: 20 80

   * - Word
     - Meaning
   * - fixed
     - The fix is in a drawn cell, and a test in tests/ checks it on every run of .ci/run.
   * - covered now
     - A test in tests/, a signoff check or the .ci/run log covers the row on every run.
   * - open
     - The fix still lacks a part or a figure, and signoff/pending lists the part.
   * - not built yet
     - The part that carries the fix or the test does not exist yet. signoff/pending holds a row
       for it, named in parentheses in the tables.
