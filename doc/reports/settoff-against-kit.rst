.. ----------------------------------------------------------------------------
.. settoff-against-kit.rst    written by elmwatch.report from lib/ and the kit's Liberty; do not edit
.. ----------------------------------------------------------------------------

============================
SETTOFF flop against the kit
============================

1. Flops compared
=================

``elmw_hv_settoff_1`` is the SETTOFF flop of elm-watch. It captures D on the rising CLK edge and drives Q, Error_SET and Error_SEU_bar. This report sets it beside ``sg13g2_dfrbpq_1``, the kit's smallest D flop, at a typical and a slow corner, and beside a TMR bit built from three of the kit's flops. The table pairs the cells.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Function
     - elm-watch cell
     - Kit cell
   * - D flop on the rising CLK edge
     - ``elmw_hv_settoff_1``
     - ``sg13g2_dfrbpq_1``
   * - Majority voter of a TMR bit
     - none
     - kit logic cells, section 6

The kit's flop is a thin-oxide 1.2 V cell with an active-low RESET_B, and the kit's slow corner is 1.08 V and 125 C. Its reset arcs are left out, and only its CLK and D groups are read. The elm-watch flop is a 3.3 V thick-oxide cell. The comparison therefore gives the cost of the 3.3 V domain together with the cost of the SETTOFF protection.

Clock to Q is cell_rise and cell_fall of the rising_edge arc of Q from CLK, read at a CLK slew of 0.1 ns and a load of 0.011 pF. Setup and hold are read at a D slew and a CLK slew of 0.1 ns from the setup_rising and hold_rising arcs of D, and each is the worse of rise_constraint and fall_constraint. Tables are read by bilinear interpolation, which returns the table entry itself where the point lies on the grid, and scalar tables are read as they are.

The clock energy per CLK edge is the mean of rise_power and fall_power in the internal_power group of pin CLK that carries no when condition, read at 0.1 ns. The Q energy per capture pair is rise_power plus fall_power of the internal_power group of Q from CLK, read at 0.1 ns and 0.011 pF. Leakage is cell_leakage_power.

All four files state time in ns, capacitance in pF, voltage in V and leakage in pW, which puts internal energy in pJ. The tables show times in ps and energies in fJ, each to four significant figures, and ratios to three.

2. Sources
==========

The table names the file and the run behind every figure of sections 3 to 6.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 30 12 24

   * - Corner
     - Cells
     - Supply and temperature
     - File
     - SHA-256, first 12
     - Made by
   * - typical
     - elm-watch
     - 3.30 V, 25 C
     - lib/elmw_hv_typ_3p30V_25C.lib
     - ``c3e21700ba6a``
     - ``make lib``, which runs ``build/venv/bin/python -m elmwatch.characterise`` on build/extracted from ``signoff extract``, copied into lib/ by ``make views``
   * - typical
     - kit
     - 1.20 V, 25 C
     - $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
     - ``7677a8918689``
     - the kit's Liberty as shipped
   * - slow
     - elm-watch
     - 3.00 V, 125 C
     - lib/elmw_hv_slow_3p00V_125C.lib
     - ``1803c94dbb44``
     - ``make lib``, which runs ``build/venv/bin/python -m elmwatch.characterise`` on build/extracted from ``signoff extract``, copied into lib/ by ``make views``
   * - slow
     - kit
     - 1.08 V, 125 C
     - $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
     - ``1ac6a0301184``
     - the kit's Liberty as shipped

3. Typical corner
=================

The table gives the figures of both flops at the typical corner, from the two typical files of section 2. The elm-watch file is at 3.30 V and 25 C, and the kit's at 1.20 V and 25 C. The last column divides the elm-watch figure by the kit's, except for setup and hold, where it gives the elm-watch figure less the kit's in ps, because a hold time can be negative.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ``elmw_hv_settoff_1``
     - ``sg13g2_dfrbpq_1``
     - elm-watch against kit
   * - Area (um2)
     - 191.1
     - 48.99
     - 3.90
   * - Clock to Q, Q rising (ps)
     - 570.1
     - 224.3
     - 2.54
   * - Clock to Q, Q falling (ps)
     - 644.5
     - 217.5
     - 2.96
   * - Setup of D to the rising CLK edge (ps)
     - 400.4
     - 126.7
     - +273.7
   * - Hold of D after the rising CLK edge (ps)
     - 85.33
     - -43.20
     - +128.5
   * - Clock energy per CLK edge (fJ)
     - 192.8
     - 15.50
     - 12.4
   * - Q energy per capture pair (fJ)
     - 1330
     - 50.70
     - 26.2
   * - Leakage (pW)
     - 6.689
     - 510.5
     - 0.0131

4. Slow corner
==============

The table gives the figures of both flops at the slow corner, from the two slow files of section 2. The elm-watch file is at 3.00 V and 125 C, and the kit's at 1.08 V and 125 C. The last column divides the elm-watch figure by the kit's, except for setup and hold, where it gives the elm-watch figure less the kit's in ps, because a hold time can be negative.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ``elmw_hv_settoff_1``
     - ``sg13g2_dfrbpq_1``
     - elm-watch against kit
   * - Area (um2)
     - 191.1
     - 48.99
     - 3.90
   * - Clock to Q, Q rising (ps)
     - 864.9
     - 332.8
     - 2.60
   * - Clock to Q, Q falling (ps)
     - 992.9
     - 326.5
     - 3.04
   * - Setup of D to the rising CLK edge (ps)
     - 680.6
     - 207.6
     - +473.0
   * - Hold of D after the rising CLK edge (ps)
     - 242.6
     - -58.24
     - +300.9
   * - Clock energy per CLK edge (fJ)
     - 156.7
     - 12.47
     - 12.6
   * - Q energy per capture pair (fJ)
     - 1060
     - 40.31
     - 26.3
   * - Leakage (pW)
     - 819.1
     - 2384
     - 0.344

5. Falling edge and pulse widths of the SETTOFF flop
====================================================

The SETTOFF flop also samples D at the falling CLK edge, and its checks need a minimum high and a minimum low phase of CLK. The hold after the falling edge is the worse of rise_constraint and fall_constraint of the hold_falling arc of D. The high width is rise_constraint and the low width fall_constraint of the min_pulse_width arc of CLK, each taken as it stands where it is scalar and read at a CLK slew of 0.1 ns where it is a table. The table gives these figures of the SETTOFF flop at both corners.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - Typical, 3.30 V, 25 C
     - Slow, 3.00 V, 125 C
   * - Hold of D after the falling CLK edge (ps)
     - 182.9
     - 287.0
   * - Minimum CLK high width (ps)
     - 1141
     - 1744
   * - Minimum CLK low width (ps)
     - 883.6
     - 1181

6. TMR of kit flops
===================

A TMR bit of the kit holds three ``sg13g2_dfrbpq_1`` and a majority voter of the kit's logic cells, with Q1, Q2 and Q3 the outputs of the three flops and X the voted output. The NAND voter uses two NAND2 and one O21AI, the smaller of the two. The AND-OR voter uses an AND2, an OR2 and an A21O. The generator checks both against the majority function from the function attributes in the kit's Liberty. The table gives each voter.

.. list-table::
   :header-rows: 1
   :widths: 16 26 46 12

   * - Voter
     - Cells
     - Connection
     - Area (um2)
   * - NAND voter
     - ``sg13g2_nand2_1`` x 2, ``sg13g2_o21ai_1``
     - pair = ``sg13g2_nand2_1`` (A Q1, B Q2), third = ``sg13g2_o21ai_1`` (A1 Q1, A2 Q2, B1 Q3), X = ``sg13g2_nand2_1`` (A pair, B third)
     - 23.59
   * - AND-OR voter
     - ``sg13g2_and2_1``, ``sg13g2_or2_1``, ``sg13g2_a21o_1``
     - both = ``sg13g2_and2_1`` (A Q1, B Q2), either = ``sg13g2_or2_1`` (A Q1, B Q2), X = ``sg13g2_a21o_1`` (A1 Q3, A2 either, B1 both)
     - 30.84

The area of a TMR bit is the sum of the areas of its cells. Its clock energy is three times the flop's, and its leakage is three times the flop's plus the voter's. The SETTOFF row gives the flop alone, without its share of the self-checker. The table gives both TMR bits at both corners and divides the SETTOFF figures by those of the smaller bit.

.. list-table::
   :header-rows: 1
   :widths: 12 34 18 18 18

   * - Corner
     - Register bit
     - Area (um2)
     - Clock energy per CLK edge (fJ)
     - Leakage (pW)
   * - typical
     - ``elmw_hv_settoff_1``
     - 191.1
     - 192.8
     - 6.689
   * - typical
     - TMR, NAND voter
     - 170.6
     - 46.49
     - 1821
   * - typical
     - TMR, AND-OR voter
     - 177.8
     - 46.49
     - 1942
   * - typical
     - Ratio, elm-watch / TMR with NAND voter
     - 1.12
     - 4.15
     - 0.00367
   * - slow
     - ``elmw_hv_settoff_1``
     - 191.1
     - 156.7
     - 819.1
   * - slow
     - TMR, NAND voter
     - 170.6
     - 37.41
     - 8279
   * - slow
     - TMR, AND-OR voter
     - 177.8
     - 37.41
     - 8961
   * - slow
     - Ratio, elm-watch / TMR with NAND voter
     - 1.12
     - 4.19
     - 0.0989

"elm-watch architecture", section 5, states 177.8 um2 for TMR of kit flops. With the NAND voter (``sg13g2_nand2_1`` x 2, ``sg13g2_o21ai_1``) the bit takes 170.6 um2, which differs from it. With the AND-OR voter (``sg13g2_and2_1``, ``sg13g2_or2_1``, ``sg13g2_a21o_1``) the bit takes 177.8 um2, which rounds to the stated figure.
