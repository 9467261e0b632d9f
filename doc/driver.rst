Driver models
=============

eclink models the driver of a link in two ways. The linear model of equation (1) of Impact of On-Chip Interconnect on the Performance of 3-D Integrated Circuits With Through-Silicon Vias: Part II (section II) is a resistance Rdr behind an output capacitance Cdr, with delay = a Rdr (Cdr + C). The current-source driver is the current of the extracted driver cell against time and output voltage, taken from one ngspice run with its output held at 19 levels. It drives the RC network of a link in a small implicit solver, and its delay is the one that the link gate judges.

Coefficients
------------

``eclink.link.coefficients`` derives both coefficients of equation (1) before they are used. The lumped coefficient a is the time at which 1 - exp(-t/RC) crosses 0.5. The distributed coefficient b is the 50% time of the open far end of a uniform RC line driven by a step, from the Fourier series of the line (at most 200 terms) and a bisection (at most 200 steps).

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Derived
     - Check
   * - a (lumped)
     - 0.693147
     - ln 2 by hand
   * - b (distributed)
     - 0.378748
     - 200-segment pi ladder in ngspice: 0.37875 (``tests/test_coefficients.py``)

A ladder of plain R then C sections gave 0.38064, 0.5% high, because its Elmore delay is RC (N + 1) / 2N. Pi sections have the exact Elmore delay, so the link decks use them too.

Rdr and Cdr
-----------

You get the fit with ``eclink driver LIB --cell CELL --arc RELATED:PIN``. A whole slew row cannot carry one Rdr, so each fit is local: for a load C it takes at least three grid loads around C (from C/3 to 3C where the grid has them), fits Rdr and Cdr by least squares in relative error, and blends Rdr and Cdr linearly between the two slew rows around the input slew. A window whose worst residual is over 5% is refused, and the error names the cell, edge, slew and loads. Without ``--load`` the command prints the fit of every slew row and load window, rise and fall.

The tables below are from ``eclink driver lib/ecl_tt.lib`` on the committed library of this release (run on 2026-12-19), at the slew rows on each side of 0.1 ns and the windows around the loads that the example link and the ring use.

.. list-table:: buf_8 A:X
   :header-rows: 1

   * - Edge
     - Slew (ns)
     - Window (pF)
     - Rdr (kohm)
     - Cdr (pF)
     - Residual
   * - rise
     - 0.07937
     - 0.05 to 0.2321
     - 1.3439
     - 0.09158
     - 0.14%
   * - rise
     - 0.1515
     - 0.05 to 0.2321
     - 1.3430
     - 0.11521
     - 0.09%
   * - fall
     - 0.07937
     - 0.05 to 0.2321
     - 0.6343
     - 0.29744
     - 0.63%
   * - fall
     - 0.1515
     - 0.05 to 0.2321
     - 0.6342
     - 0.37354
     - 0.54%

.. list-table:: clkinv_4 A:Y
   :header-rows: 1

   * - Edge
     - Slew (ns)
     - Window (pF)
     - Rdr (kohm)
     - Cdr (pF)
     - Residual
   * - rise
     - 0.0878
     - 0.01978 to 0.108
     - 1.7868
     - 0.04203
     - 0.08%
   * - rise
     - 0.1225
     - 0.01978 to 0.108
     - 1.8034
     - 0.05387
     - 0.55%
   * - fall
     - 0.0878
     - 0.01978 to 0.108
     - 1.8834
     - 0.03517
     - 0.21%
   * - fall
     - 0.1225
     - 0.01978 to 0.108
     - 1.9215
     - 0.04280
     - 1.19%

Of the 308 windows of buf_8 none is refused. Of the 392 windows of clkinv_4, three are refused, all on the falling edge at a slew of 1.5 ns (residuals 5.15%, 5.34% and 5.14%), so a link driven by clkinv_4 with that slew gets no linear model near those loads.

At the two operating points that the later commands use, the driver term stays within 1% of the interpolated table (``tests/test_driver.py``):

.. list-table::
   :header-rows: 1

   * - Point
     - Edge
     - a Rdr (Cdr + C)
     - Table
     - Difference
   * - buf_8, 93 fF, 0.1 ns (example link)
     - rise
     - 0.17821 ns
     - 0.17841 ns
     - -0.11%
   * - buf_8, 93 fF, 0.1 ns
     - fall
     - 0.18123 ns
     - 0.18221 ns
     - -0.54%
   * - clkinv_4, 47 fF, 0.09024 ns (ring slew)
     - rise
     - 0.11137 ns
     - 0.11147 ns
     - -0.09%
   * - clkinv_4, 47 fF, 0.09024 ns
     - fall
     - 0.10812 ns
     - 0.10836 ns
     - -0.22%

The ring slew is the fixed point of the transition table at 47 fF, reached in five steps from 0.1 ns: 0.09189 ns on the rising edge and 0.08859 ns on the falling one, and 0.09024 ns is their mean. The test holds each edge at its own fixed point within 1%.

Rdr playback
^^^^^^^^^^^^

The fitted model is played back in ngspice as the second simulation of this figure: an ideal ramp of the library's slew through Rdr into Cdr plus the load. Run: ``tests/test_driver.py`` at buf_8, slew 0.0794 ns, load 0.232 pF.

.. list-table::
   :header-rows: 1

   * - Case
     - Rise against table
     - Fall against table
   * - Fitted Rdr and Cdr
     - +0.4%
     - +0.5%
   * - Rdr doubled (must miss)
     - about +100%
     - +99.5%
   * - Other edge's model (must miss)
     - +30.6%
     - -22.7%

Current-source driver
---------------------

You build it with ``eclink driver LIB --cell CELL --arc RELATED:PIN --csm --slew S``. One ngspice deck holds 19 copies of the extracted driver, each with its output held by a source at one level from 0 to vdd, while the input ramps at the library's slew, and records each held source's current. The run must settle: over its last 10% every level's current must move by less than 0.1% of the peak current, or the run fails. The current table is resampled to 1 ps and stored under ``build/csm/``. One output capacitance a edge is fitted by a bounded golden-section search (40 steps) so that the model reproduces the delay table at the three grid loads nearest the link's load. The solver integrates the RC network with the trapezoidal rule at 1 ps, with a scalar Newton solve at the driver node (at most 20 iterations a step).

Errors at lumped loads, from ``eclink driver lib/ecl_tt.lib --cell buf_8 --arc A:X --csm --slew 0.1`` (run on 2026-12-19). The fit loads are 0.05, 0.0955 and 0.141 pF. The test also holds 0.232 pF, which the fit did not use.

.. list-table::
   :header-rows: 1

   * - Edge
     - Cout
     - Load
     - Model
     - Table
     - Error
   * - rise
     - 7.63 fF
     - 0.05 pF
     - 0.13811 ns
     - 0.13802 ns
     - +0.06%
   * - rise
     - 
     - 0.0955 pF
     - 0.18071 ns
     - 0.18077 ns
     - -0.04%
   * - rise
     - 
     - 0.141 pF
     - 0.22299 ns
     - 0.22313 ns
     - -0.06%
   * - rise
     - 
     - 0.232 pF (not fitted)
     - 0.30718 ns
     - 0.30740 ns
     - -0.07%
   * - fall
     - 16.58 fF
     - 0.05 pF
     - 0.16178 ns
     - 0.16136 ns
     - +0.26%
   * - fall
     - 
     - 0.0955 pF
     - 0.18314 ns
     - 0.18343 ns
     - -0.16%
   * - fall
     - 
     - 0.141 pF
     - 0.20285 ns
     - 0.20338 ns
     - -0.26%
   * - fall
     - 
     - 0.232 pF (not fitted)
     - 0.24057 ns
     - 0.24117 ns
     - -0.25%

Current-table playback
^^^^^^^^^^^^^^^^^^^^^^

The current table is played back in ngspice as an XSPICE ``table2D`` source (inputs time and output voltage) into Cout and the load, as the second simulation of the solver. Run: ``tests/test_csm.py``. The table carries one extrapolated row beyond each rail, because buf_8's rising output dips about 70 mV below ground and ``table2D`` holds its output constant outside the table.

.. list-table::
   :header-rows: 1

   * - Case
     - Playback
     - Solver
     - Table
   * - rise, 0.0955 pF
     - 0.18070 ns
     - 0.18071 ns
     - 0.18077 ns
   * - fall, 0.0955 pF
     - 0.18312 ns
     - 0.18314 ns
     - 0.18343 ns
   * - current halved (must miss)
     - 0.276 ns
     - 
     - 0.181 ns
   * - fall table played as rise, 0.232 pF (must miss)
     - 0.241 ns
     - 
     - 0.307 ns

Three-state driver
------------------

A table into a three-state output takes the net's total capacitance, with the output's own written capacitance, as its load index, because OpenSTA adds that capacitance to the load of the net (see the README, section Characterisation). For sky130 ebufn_2 Z that capacitance is 4.381 fF, so the first load index of its tables, 4.881 fF, is a capacitor of 0.5 fF beside Z. The Rdr fit, the current-source driver, the reduced model and equation (1) read these tables on the load beside the output, which is the index less 4.381 fF. A link's load C is then read in the written table at C + 4.381 fF, where OpenSTA reads it, and Cdr and Cout hold Z's own capacitance. Both ``driver`` reports say so in one line, and every load that they print is a load beside Z.

Run: ``eclink driver lib/ecl_tt.lib --cell ebufn_2 --arc A:Z --load 0.09366 --slew 0.1``, and the same with ``--csm``, on 2026-12-21. The point is the whole load of the statement's example link beside Z (wires, lump and the receiver's first part), with TE_B low. The written table is read at 0.09804 pF.

.. list-table:: ebufn_2 A:Z
   :header-rows: 1

   * - Edge
     - Window beside Z (pF)
     - Rdr (kohm)
     - Cdr (pF)
     - a Rdr (Cdr + C)
     - Written table
     - Difference
     - Cout
   * - rise
     - 0.01989 to 0.1254
     - 11.37
     - 0.01526
     - 0.85856 ns
     - 0.85822 ns
     - +0.04%
     - 2.199 fF
   * - fall
     - 0.01989 to 0.1254
     - 3.919
     - 0.06404
     - 0.42833 ns
     - 0.42829 ns
     - +0.01%
     - 4.128 fF

The current-source driver's Cout is fitted at the loads 0.0199, 0.0499 and 0.1254 pF beside Z, and it leaves at most 0.10% against the written table there (rise, +0.10% at 0.0199 pF and -0.10% at 0.0499 pF). Of the 112 windows of the arc none is refused. Nine fall windows at the slews of 0.65 ns and more fit a Cdr above the largest load (0.145 pF to 0.222 pF against 0.125 pF), because a slow input, not the load, then sets most of the delay.

``tests/test_three_state_driver.py`` holds the fitted term within 1% of the written table at the load plus 4.381 fF, and plays Rdr and Cdr back in ngspice as the second simulation of the figure: 0.85950 ns rise (+0.15%) and 0.43021 ns fall (+0.45%) against the written table. It also reads the view off the grid in both axes and in the last interval of a table whose corners all differ, and fails a written capacitance that is missing, garbled or negative and a load index that starts below it. The link points ``ebufn_statement_example`` and ``ebufn_short_to_clkinv`` of the link guide drive whole links with this arc.
