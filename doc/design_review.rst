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
holds the cases SR-1 to SR-6 of a second review of the same plan. Tables 3 and 4 hold the findings
CR-1 to CR-5 of "Review of the rated clock change" and PR-1 to PR-4 of the schematic probes. Table 5
holds the cases LR-1 to LR-15 found when the first landing was tried as a new user would try it.
Every row gives the severity, the failing case, the fix and the test or run. Where the part that carries the test is not built yet,
the row names that part and says "not built yet". The names in ``release:`` and ``elm_watch:`` form
are the rows of signoff/pending that stand for the missing parts.

Six cells are drawn so far. They are elmw_hv_inv_1, elmw_hv_tap_1, elmw_hv_fill_1,
elmw_hv_buf_1, elmw_hv_tie_1 and the SETTOFF flop elmw_hv_settoff_1. ``signoff run
signoff/elm_watch.toml`` runs the checks drc, abutment, lvs, pex, lef, original and rebuilt on each
of them, and .ci/run prints the stage times and signoff/pending after every run. Table 6 holds the
findings FS-1 to FS-9 of the flop's own study and characterisation, Table 7 the findings XR-7,
XR-9 and XR-10 of the probes on the drawn flop, and Table 8 the findings on the flop's circuit and
its Liberty that its revision answers. Section 10 gives the meaning of the status words.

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
     - The library is rated at 10 MHz with a 3 ns high phase, which leaves a 97 ns TD interval and
       an escape share near 4 % for W of 3.5 ns. W is measured and printed, and a register uses two
       four-bit checkers if W exceeds 4 ns.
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
       elmw_reg8 SDC and its OpenSTA report, not built yet (release:fault:short_path,
       release:elmw_reg8). The README's flow section gives the set_min_delay and its reason.
   * - DR-3
     - high
     - The hold of D against the falling edge never moves Q, and the A constraints of the
       self-checker only move Error_TD_final. A bisection on the delay of Q returns the end of its
       bracket, and the arcs check of signoff fails.
     - The characteriser bisects these constraints on the error output that reacts. The hold keeps
       Error_SET below 10 % of VDD, and the A setup and hold keep Error_TD_final low.
     - elmwatch.characterise bisects the flop's falling-edge hold on Error_SET in both directions
       and keeps the later, and signoff's arcs check simulates it again. test_settoff_liberty.py
       sweeps D across the falling edge at the slow corner, where a case 30 % inside the Liberty
       hold is disturbed and one 30 % outside is not. Covered now. The self-checker's A
       constraints come with elmw_hv_selfchk8_1, not built yet (release:elmw_hv_selfchk8_1).
   * - DR-4
     - medium
     - The clock tree step of the flow stops when the library holds no buffer, and tie repair
       needs tie cells. The central cells alone therefore cannot be routed.
     - elmw_hv_buf_1 and elmw_hv_tie_1 are drawn with the central cells, and the platform names
       them. Both cells are drawn now, and signoff checks them like the other row cells.
     - Block elmw_rows routes through the flow on build/platform/elmw_hv, which ``make platform``
       writes from platform/elmw_hv and which names both cells, and signoff's routed check passes
       on its GDS. Tie repair inserts elmw_hv_tie_1 there, and the clock tree step builds a tree
       of elmw_hv_buf_1 to the block's one flop. A tree over a register waits for elmw_reg8
       (release:elmw_reg8).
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
     - The characterise stage time that .ci/run prints in core-minutes, against 40. The flop's
       constraints are 2 by 2 tables and scalars, each entry after the first started from its
       neighbour, and the characteriser prints its runs and run-minutes by kind. The whole run
       for five cells and the flop took 35.8 core-minutes. Covered now for the flop. The
       checker's scalar constraints come with elmw_hv_selfchk8_1, not built yet
       (release:elmw_hv_selfchk8_1).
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
     - elmwatch.spacing, run by signoff as the bench spacing, measures the flop's pairs and the TD
       nodes of different bits in 2 by 2 arrays of the flop in every flip. The worst margin is
       0.00 um and the node_spacing row passes. Covered now.
   * - DR-10
     - medium
     - With a high phase shorter than clock-to-N plus the TD chain delay, the TD is enabled while N
       and its delayed copy still differ. Error_SEU_bar falls on a legal data change and Q
       inverts, and nothing in Liberty refuses such a clock.
     - CLK carries min_pulse_width_high from the measured relation, and the arcs check of signoff
       simulates it again.
     - CLK carries min_pulse_width with a high phase of 2.84 ns at the slow corner and 1.84 ns at
       typical on the extracted flop, against 1.51 and 1.01 ns on the schematic, and signoff's
       arcs check simulates it again. test_settoff_liberty.py steps the high phase from 0.7 to
       1.3 times the Liberty figure at the slow corner. Covered now. The margin to the rated 3 ns
       is the finding FS-5.
   * - DR-11
     - medium
     - About 52 transistors in 26 thick-oxide columns need at least 45 sites and probably about 66
       rather than about 40, and the self-checker about 190 sites rather than about 90. Every area
       comparison built on the earlier estimates was out by a factor of two.
     - The estimates are revised, and the area of a register bit is stated against TMR of kit flops
       (177.8 um2) and of thick-oxide flops (about 230 um2).
     - signoff lvs gives elmw_hv_settoff_1 191.12 um2 (79 sites), under the 201 um2 of a
       thick-oxide TMR bit. With an eighth of the planned checker a bit comes to about 103 sites,
       1.24 times TMR, and the measured per-bit figure waits for elmw_reg8 (release:elmw_reg8).
   * - DR-12
     - low
     - The main-flop SEU class had no outcome for a strike without lasting effect. A strike on a
       transparent latch, which is rewritten at once, therefore counted as a miss.
     - The class gains the outcome "no lasting effect".
     - The main_seu bench classifies such strikes as tolerated. Carried by the main_seu bench of
       the injection runner, not built yet (elm_watch:spec:main_seu, release:bench:main_seu).
   * - DR-13
     - low
     - A Metal1 pin that covers only one via landing has 0.061 um2, below the 0.09 um2 of M1.d.
     - The template requires every pin to have at least 0.09 um2.
     - tests/test_template.py checks the template arithmetic and fails one step past each rule
       limit, the pin area of M1.d included. tests/test_writer.py refuses a pin under 0.09 um2.
       signoff drc runs on every drawn cell. Covered now.

3. Cases of the second review
=============================

The cases of the second review of the plan are listed below with their status. The fix of SR-3
replaces the glitch-filter sizing of "elm-watch architecture", section 5.2. SR-2 now carries the fix
of CR-4, and SR-4 the fix of CR-1, after the change of the rated clock in section 4.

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
     - As CR-4. Both outputs get functions of real state. Error_SEU_bar follows the TD dynamic
       node, which the high clock sets and which starts low at power-up (signoff's start key).
       Error_TD_final is !CLK and a parity change since the falling edge. Their arcs are
       characterised, the clear from rising CLK included, and the datasheet states that the delay
       and setup of the capture path add to W.
     - signoff logic, liberty and arcs on elmw_hv_settoff_1 and elmw_hv_selfchk8_1 with their
       constraints simulated, and the error_arcs bench. The flop's Error_SET and Error_SEU_bar
       have functions of state and characterised arcs, which signoff passes. The checker and the
       bench are not built yet.
     - not built yet (release:elmw_hv_selfchk8_1, release:bench:error_arcs)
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
     - Short-path padding of the 3 ns high phase on every SETTOFF D fed by a shift or hold path,
       built from buffers, makes a register bit larger than TMR and adds switching power. Block
       elmw_reg8 can hide this when its D inputs come from ports with an input delay.
     - As CR-1. Padding is dropped, and every shift or hold path passes through the lockup latch
       elmw_hv_dllq_1, which holds while CLK is high. A shift-register bit with its latch enters
       the area and power comparison against TMR.
     - Buffer-chain run benches/padding/buf_chain.sp on the schematic at both corners gave 127 ps a
       buffer stage at typical and 189 ps at slow. At those delays 3 ns of padding
       takes 24 buffers (290 um2) at typical and 16 (194 um2) at slow. A flop of 55 transistors
       (about 201 um2) with that padding takes about 395 to 491 um2, about twice thick-oxide TMR. The area per bit of the routed elmw_reg8, lockup
       latches included, against the thick-oxide TMR register is the test of the fix.
     - not built yet (release:elmw_hv_dllq_1, release:elmw_reg8, release:elmw_tmr8)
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

4. Findings on the change of the rated clock
=============================================

The plan moved the rated high phase from 5 ns to 3 ns after a schematic probe of the flop, replaced
short-path padding by the lockup latch elmw_hv_dllq_1 and gave the error outputs functions of real
state. The findings of "Review of the rated clock change" are listed below with the part that will
carry the test of each.

.. list-table:: Table 3. Findings CR-1 to CR-5
   :header-rows: 1
   :widths: 5 7 26 22 24 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - CR-1
     - high
     - A strike on an inner node of a long-channel delay stage (L = 2.5 um) gives a SET of 2.9 ns at
       50 fC and 4.3 ns at 200 fC at the slow corner, wider than the 2.68 ns detection window. A SET
       that covers the rising edge and the error flop's sample leaves the next bit wrong with
       Error_SET low, and no bench struck the padding.
     - Delay padding is dropped. Shift and hold paths pass through the lockup latch
       elmw_hv_dllq_1, transparent while the clock is low, so D moves only after the falling edge.
     - The lockup_upset bench strikes the latch in both phases with the flop it feeds. Carried by
       elmw_hv_dllq_1 and its bench.
     - not built yet (release:elmw_hv_dllq_1, release:bench:lockup_upset)
   * - CR-2
     - medium
     - A delay cell of L = 2.5 um gives 1.92 ns on its fast edge at typical against the 2.45 ns that
       one cell must pad, so every shift path needs two cells, and a padded bit reaches 250 to
       289 um2, 1.24 to 1.44 times thick-oxide TMR.
     - As CR-1. The lockup latch costs about 11 sites whatever the corner or pulse width, and the
       plan states the area comparison plainly, with a target of 55 transistors for the flop.
     - The area per bit of the routed elmw_reg8, lockup latches included, against the thick-oxide
       TMR register. Carried by both register blocks.
     - not built yet (release:elmw_reg8, release:elmw_tmr8)
   * - CR-3
     - medium
     - The pulse of the shaper was bounded below only by the flop's min_pulse_width_high (1.05 ns),
       but the self-checker needs about 2.55 ns at the slow corner. A 2.0 ns pulse meets the bound,
       and Error_TD_final then rises falsely in about half the cycles of random shift data.
     - The shaper's window at each corner runs from the checker's need with 15 % margin to the
       set_min_delay value, and its delay stage uses the same kind of gates as the checker path.
     - The self-checker's A setup plus the flop's clock-to-Q against the high phase at both corners,
       and the shaper's pulse at both corners against that window. Carried by
       elmw_hv_ckpulse_1, elmw_hv_selfchk8_1 and the window bench.
     - not built yet (release:elmw_hv_ckpulse_1, release:bench:ckpulse_window)
   * - CR-4
     - high
     - With no function on Error_SEU_bar and Error_TD_final, signoff treats the cell's Liberty as
       unreadable and does not simulate any setup, hold or pulse width of it, which covers the three
       constraints the design rests on. Its logic check also fails a cell whose Error_SEU_bar never
       shows two levels.
     - Both outputs get functions of real state. Error_SEU_bar follows the TD dynamic node, set by
       the high clock and low at power-up (signoff's start key). Error_TD_final is !CLK and a
       parity change since the falling edge. Their arcs are characterised.
     - signoff logic, liberty and arcs on both cells with their constraints simulated. The flop's
       Liberty gives Error_SEU_bar the latch state IT and Error_SET the ff state IE, its signoff
       configuration starts td_node low, and logic, liberty and arcs pass with no constraint noted
       as not simulated. The checker is not built yet.
     - open (release:elmw_hv_selfchk8_1, release:bench:error_arcs)
   * - CR-5
     - medium
     - At 60 transistors a SETTOFF bit with an eighth of the checker takes 212 um2, over the
       200 um2 target and over thick-oxide TMR (201 um2), so the target and the claims disagreed.
     - The target is at most 55 transistors for the flop and an unpadded bit no larger than
       thick-oxide TMR. The case against TMR is stated as coverage, self-checking and clock load as
       well as area.
     - The flop has 56 devices, one above the target, for the nmos half of the TD keeper
       ("elm-watch cell library", section 3.4). Its lvs area is 191.12 um2, under a thick-oxide
       TMR bit, but a bit with its share of the checker is about 1.24 times TMR. The area per bit
       of elmw_reg8 is not built yet.
     - open (release:elmw_reg8)

5. Findings of the schematic probes
===================================

Three probes on the kit's models tested the plan's circuits before any sequential cell was drawn,
with decks kept outside the project. Their findings are design relations of the flop and the
self-checker now, and are listed below with the part that will carry the test of each.

.. list-table:: Table 4. Findings PR-1 to PR-4
   :header-rows: 1
   :widths: 5 7 26 22 24 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - PR-1
     - high
     - A flip of a master or slave state node or of N landing between about 0.9 and 0.15 ns before
       the falling edge is seen neither by the TRD part, which needs about 0.65 ns from N to the
       error flop's setup at the slow corner, nor by the TD, enabled at the edge with a chain pulse
       of 0.31 to 0.35 ns. Q stays wrong for the low phase with no flag, in 5.6 % of main-flop
       strikes at slow and 6.9 % at typical.
     - The TD window overlaps the TRD part's last capture instant, through longer chain devices
       (L = 1.5 um closed it in the probe) or a foot of the dynamic node enabled shortly before the
       falling edge.
     - The strike_scan bench of benches/settoff strikes master, master_bar, N and N_bar with
       300 fC in 50 ps steps from 1.2 ns before to 0.4 ns after the falling edge, both stored
       values, both corners. The flop's TD chain keeps each branch open for about 1 ns, and no
       silent window remains at either corner. The scan runs with the study, outside CI.
     - shown
   * - PR-2
     - medium
     - A 135 fC strike on N at D = 1 lifts it to about 1.7 V, which fires the TD while the slave
       recovers, so the correction XOR inverts a correct N and Q stays wrong for the low phase.
     - The TD's input threshold lies at or above the slave latch's trip point.
     - The charge_sweep bench of benches/settoff strikes N with 10 to 300 fC in the low phase and
       refines in 2 fC steps. The TD fires exactly at the critical charge (20 and 24 fC at the
       slow corner, 24 and 30 fC at typical), and no charge leaves Q wrong. Both branches are
       gated by inverter outputs that follow N_bar. The sweep runs with the study, outside CI.
     - shown
   * - PR-3
     - medium
     - The first-cut eight-bit checker needs a high phase of 2.49 to 2.57 ns at the slow corner on
       the schematic, and with 15 % for extraction 2.86 to 2.95 ns, inside 3 ns by almost nothing.
     - Shorter chains, whose window was six times the discharge time. If the extracted checker
       needs more than 2.6 ns, the register uses two four-bit checkers (2.13 ns in the probe), and
       the rated clock stays.
     - The least high phase of the extracted checker with the extracted flop driving it, at the
       slow corner. Carried by elmw_hv_selfchk8_1 and the checker_high_phase bench.
     - not built yet (release:elmw_hv_selfchk8_1, release:bench:checker_high_phase)
   * - PR-4
     - high
     - A narrow corrected-upset glitch (0.49 to 0.54 ns at an A input, about 0.2 ns after the tree)
       fires only the rising branch, since the falling chain swallows it, and the latched mismatch
       raises Error_TD_final at both corners.
     - The chains and the branch inputs are shaped alike, so that a pulse fires both branches or
       neither.
     - Full-swing glitches of 0.3 to 0.8 ns at each A input, both polarities and both parities, at
       both corners, with Error_TD_final observed. Carried by elmw_hv_selfchk8_1 and the
       checker_glitch bench.
     - not built yet (release:elmw_hv_selfchk8_1, release:bench:checker_glitch)

6. Cases found on the first landing
===================================

The first landing was tried as a new user would try it, on a clean clone and on a copy of the
project, and its views were set beside the kit's. The cases that failed are listed below with the
fix and the test that now fails on the old code or the statement that answers the case.

.. list-table:: Table 5. Cases LR-1 to LR-15
   :header-rows: 1
   :widths: 5 7 26 22 24 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - LR-1
     - high
     - On a fresh machine ``make`` stopped in the characteriser with ``No module named 'liberty'``,
       because only .ci/run installed the Python packages.
     - ``make`` makes build/venv from a Python 3.11 that needs no package and installs the pinned
       packages of .ci/requirements.txt into it. Every Python step of the Makefile and the planted
       fault's command run in it.
     - .ci/run makes an empty Python, refuses it if it imports any of the packages, and runs ``make
       check`` from it.
     - fixed
   * - LR-2
     - high
     - A flow pointed at platform/elmw_hv stopped on a missing Liberty, and with ELMW_ROOT set on a
       missing elmw_hv.lef. The committed folder was incomplete and its default ELMW_ROOT pointed
       outside the repository.
     - ``make platform`` writes build/platform/elmw_hv, complete in itself, and the README names it
       as the folder for PLATFORM_DIR. The committed folder stops a flow pointed at it with a one-
       line message.
     - tests/test_platform.py, test_two_cells_floorplan_from_the_copy_alone floorplans
       tests/cases/two_cells from a copy of the folder, and
       test_the_source_folder_stops_with_one_line.
     - fixed
   * - LR-3
     - high
     - ``CORNERS = slow typ`` stopped with ``can't read "::env(SLOW_LIB_FILES)"``, since the slow
       Liberty was never offered to the flow.
     - The written folder offers TYP_LIB_FILES and SLOW_LIB_FILES, with the typical file as the
       default LIB_FILES. Block elmw_rows is routed and timed at both corners.
     - test_both_corners_are_offered_and_typical_is_the_default, the two-cell floorplan with
       ``CORNERS = slow typ``, and ``make block``.
     - fixed
   * - LR-4
     - medium
     - Reading ``lef/*.lef`` in name order gave ODB-0186 for buf, fill and inv, because the site LEF
       sorted after them.
     - The site LEF is lef/elm_watch_site.lef, which sorts before the LEF of every ``elmw_hv_*`` cell.
     - tests/test_site_lef.py, test_committed_lef_reads_in_name_order_without_warnings and
       test_site_file_sorts_first_in_c_and_locale_order, with a case that reads the site last and
       sees the faults.
     - fixed
   * - LR-5
     - low
     - Every cell LEF carried the obsolete NOWIREEXTENSIONATPIN, which readers warn about
       (LEFPARS-2008).
     - elmwatch.magic drops the statement from Magic's output.
     - test_no_committed_lef_holds_nowireextensionatpin and test_an_obsolete_statement_is_seen.
     - fixed
   * - LR-6
     - medium
     - The platform set no RCX_RULES, so the block's reports used global-route estimates, and it
       set no CDL_FILE or KLayout DRC file.
     - The written folder names the kit's OpenRCX rules, a library CDL from the schematics and a
       DRC file that runs the kit's deck under the flow's names. keep_clock.tcl restores the clock
       waveform that the flow's global route step drops.
     - test_final_timing_uses_extracted_parasitics, test_routed_clock_keeps_the_rated_high_phase,
       test_corner_slack_agrees_with_a_hand_calculation and
       test_drc_deck_runs_under_the_flow_variable_names.
     - fixed
   * - LR-7
     - high
     - At the slow corner and 0.176 pF the 7.28 ns energy window closed while the output still
       moved, and the end current was taken off as leakage. rise_power of the largest load was 28 %
       low for the inverter and 42 % low for the buffer.
     - Each window is sized from a sizing run as the slower delay plus twelve output transitions.
       The DC leakage of the state after the edge is taken off, and a deck whose end current is
       over ten times that leakage stops the run.
     - test_energy_at_the_largest_load_matches_a_supply_charge_deck at slow,
       test_the_window_of_the_first_landing_fails_at_the_slow_corner, and the end-current cases
       just inside and just past the bound.
     - fixed
   * - LR-8
     - high
     - Swapped energy tables, C V\ :sup:`2` on the falling edge, doubled leakage, swapped leakage
       states, energy times 1000, doubled capacitance and cell_rise swapped with cell_fall in the
       writer all left every test passing.
     - One comparison for each kind of figure on the built Liberty, against decks built apart from
       the characteriser.
     - tests/test_liberty_figures.py, whose energy, delay, slew, leakage and capacitance tests each
       failed on one of these breaks in a copy ("elm-watch cell library", section 4.4).
     - fixed
   * - LR-9
     - medium
     - The RC-estimate band of 0.7 to 1.5 held a swapped rise and fall on the balanced inverter
       (1.02 and 1.28), so the planted patch failed only on the skewed case.
     - Rise over fall is compared with Wn Idsat,n over Wp Idsat,p within 20 %.
     - test_rise_over_fall_matches_the_rc_estimate, which fails on the balanced inverter under
       tests/faults/swap_rise_fall.patch.
     - fixed
   * - LR-10
     - low
     - The inverter's fall_power was negative in 30 of 49 entries at typical, down to -14.8 fJ,
       with no reason stated.
     - The entries stay as the supply delivered them. doc/library.rst, section 4.2, states the
       convention and splits the charge that the pmos returns into VDD when A rises.
     - test_negative_fall_energy_is_charge_that_the_pmos_returns, with tests/cases/supply_split.sp.
     - fixed
   * - LR-11
     - medium
     - At the slow corner an output at max_capacitance (0.176 pF) rose in 1.85 to 1.88 ns, above
       max_transition and the slew index.
     - max_capacitance is the least load at which an output's transition reaches 1.6 ns at that
       corner, 0.145 pF for the inverter and 0.151 pF for the buffer at slow.
     - test_outputs_at_max_capacitance_stay_within_max_transition, with cases just past the limit
       and beyond the load index.
     - fixed
   * - LR-12
     - medium
     - ``--cells elmw_hv_nand2_1`` and ``--cells elmw_hv_fill_1`` crashed with ``max() arg is an
       empty sequence``, an unknown name was seen only after every simulation, and a repeated
       ``--corner`` ran every folder twice at once.
     - Unknown cells, lists with no timed cell and repeated cells or corners are refused in one
       line before any run.
     - test_bad_arguments_are_refused_before_any_run.
     - fixed
   * - LR-13
     - medium
     - specify exited 0 on a Liberty that lacked elmw_hv_inv_1 and left a stale block, and a
       Liberty without cell_rise gave a raw assertion.
     - specify refuses a Liberty that lacks a cell with a written block or a delay table, before it
       writes anything, in one line.
     - test_specify_refuses_a_liberty_that_lacks_a_part and
       test_specify_writes_every_block_from_a_whole_liberty.
     - fixed
   * - LR-14
     - medium
     - cell.toml accepted ``function = "Y = A"`` for the inverter and a spacing pair
       ``[["nonsense"]]`` with an empty reason.
     - elmwatch.cellfile holds each description against the schematic and the characteriser's
       function before any cell is drawn.
     - tests/test_cellfile.py, test_a_wrong_description_fails and
       test_the_command_refuses_a_wrong_description_in_one_line.
     - fixed
   * - LR-15
     - low
     - Tap and fill carried no dont_use, dont_touch or placer marker, and no cell had a
       cell_footprint.
     - Tap and fill carry dont_use, dont_touch and is_tap_cell or is_filler_cell, and every cell a
       footprint.
     - test_tap_and_fill_are_marked_and_kept_from_synthesis and test_every_cell_has_a_footprint.
     - fixed

7. Findings of the flop's own study
===================================

The circuit of elmw_hv_settoff_1 was tuned on the schematic before its study was written, and
the study then ran as benches/settoff. The characterisation of the extracted flop found FS-5 to
FS-9. The findings below changed the circuit or its views, or remain against it.

.. list-table:: Table 6. Findings FS-1 to FS-9
   :header-rows: 1
   :widths: 5 7 26 22 24 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - FS-1
     - high
     - A branch of the TD gated by the output of the long-channel stage conducted too little while
       its partner was still open, so td_node only dipped and recovered. A strike that lifted N in
       the low phase at the slow corner was left uncorrected.
     - Each branch pairs a copy of N with sharp edges (N_bar or N_fresh) with a delayed copy
       through the long stage.
     - The strike_scan bench, whose low-phase strikes on N are corrected at both stored values and
       both corners.
     - shown
   * - FS-2
     - high
     - With the correction XOR passing N, the Q load, still at the level of the correction
       glitch, was switched onto N, which only a weak inverter holds in the low phase. It pulled
       the latch back, and Q ended wrong with Error_SEU_bar low.
     - The correction XOR passes N_fresh, an inverter output that follows N_bar.
     - The strike_scan and glitch benches, in which every low-phase upset of N is corrected.
     - shown
   * - FS-3
     - medium
     - With a pmos keeper alone, a discharge that a branch left partway was pulled back to VDD by
       the keeper, which undid the correction and left Q wrong with no flag.
     - A full keeper, kept in the revision with L = 1 um.
     - The strike_scan and droop benches.
     - shown
   * - FS-4
     - medium
     - A 300 fC strike on N_bar late in the high phase is rewritten by the transparent slave, but
       N follows it briefly and the long TD chain still carries the swing when the falling edge
       enables the TD. The TD fires and the correction XOR inverts a correct N, so Q ends wrong
       with Error_SEU_bar low. The window is 0.45 ns wide at the slow corner and 0.35 ns at
       typical.
     - The revision gates both branches by sharp inverter outputs behind a long stage that filters
       short transients, which leaves a window of 0.30 ns at typical and 0.05 ns at the slow corner
       (XR-3). The upset is not
       silent, since Error_SEU_bar falls and a register's self-checker sees the change of Q.
     - The strike_scan bench reports the window as miscorrected. The main_seu bench of the
       injection runner will judge it with the checker attached.
     - open (release:bench:main_seu)
   * - FS-5
     - high
     - The first extracted flop needed a high phase of 2.84 ns at the slow corner with toggling
       data, against 1.51 ns on its schematic. The long-channel stage drove 6.8 fF of wiring on
       N_delayed_bar, which doubled the chain delay, and a shorter high phase let the TD fire on
       a legal capture.
     - The revision's long stage drives only the inverter beside it, both delayed copies come from
       inverters, and Q's load no longer reaches the slave. The revised flop needs 1.744 ns at the
       slow corner with 0.149 pF on Q.
     - The characteriser's min_pulse_width with Q at max_capacitance, signoff's arcs check, and
       tests/test_flop_cross_checks.py at 3 ns with Q at max_capacitance.
     - fixed
   * - FS-6
     - medium
     - The first capture after power-up or after a corrected upset waits for the TD node's
       precharge. On the first flop Q showed the inverse of the new data until Error_SEU_bar rose,
       0.43 ns later than a normal capture at the slow corner with 11 fF on Q.
     - The correction XOR takes td_node and td_bar, the precharge pmos is 1.3 um wide and the
       keeper weaker. A first capture that lowers Q is still 18.5 % later than a normal one at
       the slow corner with 0.022 pF, 1.081 ns against 0.912 ns, and Liberty holds the worse.
     - signoff's arcs check from its start state, in which td_node is low, and
       tests/test_flop_cross_checks.py against the tables.
     - open (release:fix:td_precharge)
   * - FS-7
     - medium
     - The falling-edge hold has two directions. D that leaves Q after the edge must not raise
       Error_SET. D that left Q in the high phase and comes back must still raise it, and that
       needs D held up to 0.79 ns after the edge at the slow corner with a 1.6 ns CLK slew. The
       second direction is the later at every entry of both corners, and a return within it loses
       the flag of a late path.
     - hold_falling is the later direction at every entry, and the block's set_min_delay, to which
       OpenSTA adds hold_falling, holds every D change past it.
     - test_settoff_liberty.py sweeps both directions at the slow corner, and test_block.py checks
       the minimum-delay path into the flop by hand.
     - fixed
   * - FS-8
     - medium
     - min_pulse_width low and the Error_SET fall took one direction of D and 1 fF, and the low
       phase needs up to 81 % more.
     - Both directions, both flag polarities and max_capacitance loads run, the later kept.
     - tests/test_flop_directions.py at both corners.
     - fixed
   * - FS-9
     - medium
     - Q's energy held the CLK rise that the CLK pin states too, so a cycle with a capture was
       booked 13 to 15 % over its supply energy.
     - Q holds what the cycle adds, and CLK is tabled over its slew.
     - tests/test_flop_energy.py at both corners.
     - fixed

8. Findings of the probes on the first drawn flop
=================================================

Four probes tried the first drawn flop and the build around it on a clean clone, as listed in
"Design review of the first release plan", section "Findings of the probes on the first drawn
flop". The findings about the flop's circuit and its Liberty figures come with its revision. The
findings about the build, the tests and the flow are listed below.

.. list-table:: Table 7. Findings XR-7, XR-9 and XR-10
   :header-rows: 1
   :widths: 5 7 26 22 24 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - XR-7
     - high
     - ``make check`` failed on a clean clone. The setup and hold runs of one clock edge both ran
       their settled-data capture in one folder, so one rewrote the deck that the other's ngspice
       was reading. The first ``make`` had logged 16 such runs in 8 folders.
     - Every ngspice run of the characteriser has a folder of its own, and a bisection names a
       folder for each point it tries. Setup and hold of one edge share one settled-data run. The
       characteriser refuses a second run that names a folder that a run of the same process has
       named.
     - tests/test_run_folders.py makes the clash with the flop's runner and expects the refusal,
       and checks that every run of the built characterisation kept its own deck and log. The
       characterisation in every run of .ci/run refuses any clash.
     - fixed
   * - XR-9
     - medium
     - Nine of 22 mutants of the characteriser survived every test. They took the sizing run's
       smallest load or slew, dropped fall_power from the row cells' Liberty, doubled the flop's
       CLK capacitance, timed Q from the falling edge, reversed the pin-charge integral or
       loosened the setup criterion from 1.1 to 2.2.
     - A test for each kind, each seen to fail on its mutant in a copy.
     - tests/test_flop_views.py reads the decks of the flop's sizing, table, pin and setup runs.
       tests/test_characterise.py checks the row cells' sizing run and their rise_power and
       fall_power. tests/test_settoff_liberty.py sets the pin capacitance of D and CLK and clock to
       Q against second decks and the setup against a stepped sweep of D.
     - fixed
   * - XR-10
     - medium
     - A new user could not synthesise a design onto the library, and a structural shift register
       failed hold repair, since nothing said that a design instantiates the flop in structural
       Verilog, that every D needs a minimum delay, or that a shift path needs a lockup latch.
     - The README's flow section states structural use, the rated clock, the set_min_delay on
       every SETTOFF D with its reason, and what the platform gives. The platform stops at once on
       a corner other than typ and slow and carries one Verilog file of the cell models. The
       lockup latch comes with elmw_reg8.
     - tests/test_platform.py runs the platform with a wrong corner and compiles its Verilog
       file. A trial kept outside the project, a structural design of four flops with the
       README's two SDC lines, ran through the flow to routing and the kit's DRC with no
       violation.
     - fixed for the README, open for the latch (release:elmw_hv_dllq_1)

9. Findings answered by the flop revision
=========================================

The findings below are those of "Design review of the first release plan", sections "Findings of
the probes on the first drawn flop" and "Review of the flop revision", that concern the flop's
circuit, its layout and its Liberty. The revised circuit is described in "elm-watch cell library",
section 3.4, and its figures stand in sections 3.4.1 to 3.4.5 of that document.

.. list-table:: Table 8. Findings XR-1 to XR-6, XR-8 and RR-1 to RR-5
   :header-rows: 1
   :widths: 5 7 26 22 24 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - XR-1
     - high
     - The least high phase grew about 9 ps per fF of Q load, since Q was driven from the slave
       through the correction XOR, and a legal capture inverted Q at 3 ns above 19 fF at the slow
       corner. The characteriser's decks ran high phases of 3.5 ns or more.
     - An output inverter drives Q from q_int. Every deck of the characteriser runs the rated
       high phase, and min_pulse_width_high is bisected with Q at max_capacitance.
     - tests/test_flop_cross_checks.py captures toggling data at 3 ns with Q at Liberty's
       max_capacitance at both corners. It failed on the first flop's netlist at the slow corner
       from 20 fF and passes on the revised cell.
     - fixed
   * - XR-2
     - high
     - A strike on the TD node in the high phase was not undone by the precharge, the correction
       XOR inverted Q, and neither Error_SET (the comparison used N) nor a checker saw it.
     - The detection XOR compares D with q_int and its local complement, so an inverted q_int
       raises Error_SET. The precharge pmos is 1.3 um wide and the keeper has L = 1 um.
     - The study's td_strike bench strikes td_node, td_bar and the branch nodes at 100 and 300 fC
       across the high phase at both corners. The td_fault bench of the injection runner will
       judge the class with a checker attached.
     - shown, open for the bench (release:bench:td_fault)
   * - XR-3
     - medium
     - A strike on N_bar 0.8 to 0.4 ns before the falling edge fired the TD at the edge, and the
       correction XOR inverted a correct Q until the next rising edge.
     - The TD's delayed copies pass a long-channel stage that filters a transient shorter than its
       delay, and both branches are gated by sharp inverter outputs. The remaining window is
       listed in section 3.4.3 of "elm-watch cell library".
     - The study's strike_scan bench on the extracted cell at both corners. The main_seu bench
       will judge the case with the checker attached.
     - open (release:bench:main_seu)
   * - XR-4
     - medium
     - The hold entries were written by the captured value, so timing tools applied the rise
       entry to a D falling after the edge.
     - A rise_constraint or fall_constraint is written for the direction of the transition of D
       that the check is about, as timing tools read it.
     - tests/test_flop_cross_checks.py runs OpenSTA on a two-flop netlist with D rising and
       falling after the clock and compares the hold it applies with a transient. It showed the
       swap on the first flop's Liberty at both corners. tests/test_flop_rules.py pins the
       mapping in the decks and through OpenSTA on a hand-made Liberty.
     - fixed
   * - XR-5
     - medium
     - A first capture that raised Q was 41 % slower than cell_rise, and fall_transition came from
       the first capture.
     - Each delay and transition entry is the worse of a first capture in both directions and a
       capture after a capture. The correction XOR takes td_node directly and the precharge is
       wider, which shortens the first capture.
     - tests/test_flop_cross_checks.py times first and normal captures in both directions at two
       table points per corner against the Liberty tables.
     - fixed for the tables, open for the 10 % relation (release:fix:td_precharge)
   * - XR-6
     - medium
     - D presented 21 fF, since it drove the master's transmission gate and the detection XOR's.
     - D drives gates only, the input inverter and two devices of the detection XOR.
     - tests/test_flop_cross_checks.py measures the pin charge of D with CLK low and high against
       Liberty and checks the 8 fF limit.
     - fixed
   * - XR-8
     - medium
     - The schematic study did not predict the extracted cell.
     - The study reads the netlist of ``signoff extract`` by default and records its path and
       checksum.
     - ``build/venv/bin/python -m benches.settoff.study`` on the extracted cell, section 3.4.2 of
       "elm-watch cell library", where the first flop's extracted figures stand beside the new
       ones.
     - shown
   * - RR-1
     - high
     - A register's Q changed 1.40 ns after the edge at the slow corner, too late for the checker's
       A setup within the rated high phase.
     - Clock to Q at most 1.0 ns at slow with 20 fF. The slave's nmos takes CLK itself, and the
       slave, the correction XOR and the output inverter sit together in the layout.
     - The Liberty of the slow corner, read at 20 fF by tests/test_flop_cross_checks.py. The
       checker_high_phase bench comes with the self-checker.
     - fixed for the flop, not built yet for the checker (release:bench:checker_high_phase)
   * - RR-2
     - high
     - Comparing D with the loaded Q pin would delay the comparison and reopen the silent window
       of PR-1.
     - The comparison takes q_int through a local complement, and the TD's look-back is set
       against the path from N through q_int into the error master.
     - The study's strike_scan bench from the rising edge to 0.4 ns after the falling edge on
       master, master_bar, N and N_bar at both corners.
     - open (release:fix:silent_window)
   * - RR-3
     - high
     - The precharge is off after the falling edge, and the TD class was struck only in the low
       phase.
     - The relation is judged on high-phase strikes, and the precharge restores td_node within
       1.0 ns of a strike that ends by 2.0 ns into the phase.
     - The study's td_strike bench. The planted comparison patch comes with the td_fault bench.
     - shown, not built yet for the bench (release:bench:td_fault)
   * - RR-4
     - medium
     - min_pulse_width_high found on Q alone missed the comparison, and a smaller max_capacitance
       could have bought the figure.
     - The bisection judges Q right, Error_SET low after a legal change and Error_SEU_bar high
       through the next low phase, with Q at max_capacitance. max_capacitance of Q at slow is at
       least 57 fF.
     - tests/test_settoff_liberty.py bisects the least high phase with Q at max_capacitance against
       the Liberty, and tests/test_flop_rules.py fails a load limit below 0.057 pF.
     - fixed
   * - RR-5
     - medium
     - 60 devices at the first flop's density would need about 85 sites.
     - 60 devices in 79 sites, by a search over column orders with the same drawer.
     - signoff's lvs figures of the flop.
     - fixed

10. Status words
================

The words used for the state of a row are listed below.

.. list-table:: Table 9. Status words
   :header-rows: 1
   :widths: 20 80

   * - Word
     - Meaning
   * - fixed
     - The fix is in a drawn cell, and a test in tests/ checks it on every run of .ci/run.
   * - shown
     - The fix is in a drawn cell, and a study run outside .ci/run, named in the row, shows it. The
       study is run again by hand after a change of the circuit.
   * - covered now
     - A test in tests/, a signoff check or the .ci/run log covers the row on every run.
   * - open
     - The fix still lacks a part or a figure, and signoff/pending lists the part.
   * - not built yet
     - The part that carries the fix or the test does not exist yet. signoff/pending holds a row
       for it, named in parentheses in the tables.
