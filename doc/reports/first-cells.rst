.. ----------------------------------------------------------------------------
.. first-cells.rst    written by elmwatch.report from lib/ and the kit's Liberty; do not edit
.. ----------------------------------------------------------------------------

===========================
First cells against the kit
===========================

1. Cells compared
=================

elm-watch is a standard-cell library for the 3.3 V domain of IHP SG13G2. This report sets its first two logic cells beside the kit's smallest cells of the same function, at a typical and a slow corner. The table pairs the cells.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Function
     - elm-watch cell
     - Kit cell
   * - Inverter
     - ``elmw_hv_inv_1``
     - ``sg13g2_inv_1``
   * - Buffer
     - ``elmw_hv_buf_1``
     - ``sg13g2_buf_1``

The kit's cells are thin-oxide 1.2 V cells, and the kit's slow corner is 1.08 V and 125 C. The elm-watch cells are 3.3 V thick-oxide cells. The ratios in this report therefore give the cost of the 3.3 V domain rather than the result of a like-for-like contest.

Delay and internal energy are read at one point, an input slew of 0.1 ns on A and a load of 0.011 pF on the output. Both libraries measure slew from 20 to 80 % and delay at 50 % of the supply. The figures come from bilinear interpolation in slew and load, which returns the table entry itself where the point lies on the grid. Delay is given for the rising output (cell_rise), the falling output (cell_fall) and their mean. The internal energy per toggle pair is rise_power plus fall_power of the arc from A.

All four files state time in ns, capacitance in pF, voltage in V and leakage in pW, which puts internal energy in pJ. The tables show delay in ps, capacitance in fF and energy in fJ, each to four significant figures, and ratios to three.

2. Sources
==========

The table names the file and the run behind every figure of sections 3 to 5.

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

The table gives the figures at the typical corner, from the two typical files of section 2. The elm-watch file is at 3.30 V and 25 C, and the kit's at 1.20 V and 25 C. Each ratio row divides the elm-watch cell's figure by the kit cell's figure above it.

.. list-table::
   :header-rows: 1
   :widths: 22 9 10 10 10 12 14 13

   * - Cell
     - Area (um2)
     - Delay, mean (ps)
     - Delay, output rising (ps)
     - Delay, output falling (ps)
     - Input capacitance of A (fF)
     - Internal energy per toggle pair (fJ)
     - Leakage (pW)
   * - ``elmw_hv_inv_1``
     - 7.258
     - 100.1
     - 100.2
     - 100.0
     - 4.585
     - 30.83
     - 0.4441
   * - ``sg13g2_inv_1``
     - 5.443
     - 77.66
     - 79.81
     - 75.51
     - 2.867
     - 3.184
     - 63.00
   * - Ratio, elm-watch / kit
     - 1.33
     - 1.29
     - 1.26
     - 1.32
     - 1.60
     - 9.68
     - 0.00705
   * - ``elmw_hv_buf_1``
     - 12.10
     - 166.0
     - 165.9
     - 166.1
     - 4.059
     - 105.3
     - 0.8008
   * - ``sg13g2_buf_1``
     - 7.258
     - 112.6
     - 113.5
     - 111.7
     - 2.263
     - 11.16
     - 110.3
   * - Ratio, elm-watch / kit
     - 1.67
     - 1.47
     - 1.46
     - 1.49
     - 1.79
     - 9.44
     - 0.00726

4. Slow corner
==============

The table gives the figures at the slow corner, from the two slow files of section 2. The elm-watch file is at 3.00 V and 125 C, and the kit's at 1.08 V and 125 C. Each ratio row divides the elm-watch cell's figure by the kit cell's figure above it.

.. list-table::
   :header-rows: 1
   :widths: 22 9 10 10 10 12 14 13

   * - Cell
     - Area (um2)
     - Delay, mean (ps)
     - Delay, output rising (ps)
     - Delay, output falling (ps)
     - Input capacitance of A (fF)
     - Internal energy per toggle pair (fJ)
     - Leakage (pW)
   * - ``elmw_hv_inv_1``
     - 7.258
     - 136.0
     - 136.6
     - 135.4
     - 4.399
     - 23.82
     - 56.32
   * - ``sg13g2_inv_1``
     - 5.443
     - 106.4
     - 108.8
     - 104.0
     - 2.703
     - 2.625
     - 306.5
   * - Ratio, elm-watch / kit
     - 1.33
     - 1.28
     - 1.25
     - 1.30
     - 1.63
     - 9.07
     - 0.184
   * - ``elmw_hv_buf_1``
     - 12.10
     - 235.3
     - 236.8
     - 233.9
     - 3.919
     - 83.54
     - 102.6
   * - ``sg13g2_buf_1``
     - 7.258
     - 160.7
     - 162.4
     - 159.1
     - 2.115
     - 8.989
     - 531.7
   * - Ratio, elm-watch / kit
     - 1.67
     - 1.46
     - 1.46
     - 1.47
     - 1.85
     - 9.29
     - 0.193

5. Reading the ratios
=====================

A ratio above one means that the elm-watch cell has more area, delay, input capacitance, internal energy or leakage than the kit's cell at the same corner. A ratio below one means less.

The internal energy leaves out the switching energy of the load. Each rising output draws C V^2 from the supply to charge its load, and this energy grows with the square of the supply. The table gives it at the stated load of 0.011 pF.

.. list-table::
   :header-rows: 1
   :widths: 14 17 17 17 17 18

   * - Corner
     - elm-watch supply (V)
     - elm-watch C V^2 (fJ)
     - Kit supply (V)
     - Kit C V^2 (fJ)
     - Ratio, elm-watch / kit
   * - typical
     - 3.30
     - 119.8
     - 1.20
     - 15.84
     - 7.56
   * - slow
     - 3.00
     - 99.00
     - 1.08
     - 12.83
     - 7.72
