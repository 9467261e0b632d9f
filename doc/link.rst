Link model
==========

A link is a driver cell, a wire on the driver side, a lumped capacitance, a wire on the receiver side and a receiver pin. ``eclink link`` evaluates it three ways:

.. list-table::
   :header-rows: 1

   * - Model
     - What it is
     - Use
   * - Current-source delay
     - the driver's held-output current table (see the driver models guide) and its fitted Cout driving the link's RC network, 20 pi segments a wire, with the receiver's two-piece capacitance from the library, in eclink's implicit solver, at the driver's slowest side state
     - the link delay that eclink judges
   * - Equation (1)
     - equation (1) of the first reference document (section II) with the derived coefficients, the local Rdr and Cdr at the link's total load, and the added receiver term a (rtx Ltx + rrx Lrx) Crx, printed term by term
     - printed with its class, never judged
   * - 20-segment deck
     - ngspice with the extracted driver and receiver netlists, the same pi segments, the receiver's other inputs tied as for its pin capacitance and the library's input ramp, once for every sensitising state of the driver arc
     - the reference of both

For example:

    eclink link --driver buf_8 --tx met2:400u --lump 50f --rx met2:100u --load nand3_2:A --spef build/link/example.spef --deck build/link/example

Without ``--lib`` the command reads ``build/lib/ecl_tt.lib`` when it exists, else the committed ``lib/ecl_tt.lib``, and the first line of the report names the file it read. The SPEF and deck places are checked before the first run. The steps of the run go to standard error and the report to standard output, and an error after the delays are solved still prints the report before the error line.

The receiver-side wire is optional: without ``--rx`` the receiver pin sits on the lump's node. A wire is LAYER:LENGTH with an optional width (met2:400u:0.28u). Lengths and the lump need a SPICE suffix or a unit (met2:400u, met2:400um, 50f): a bare number is refused, because it would be read as metres or farads. Its resistance and capacitance per length come from the kit's technology LEF: r = RPERSQ / width and c = CPERSQDIST × width + 2 × EDGECAPACITANCE. At minimum width met2 (0.14 um) has 0.893 ohm/um and 0.0779 fF/um, and met3 (0.30 um) 0.157 ohm/um and 0.0857 fF/um. The SPEF (IEEE 1481, ps, fF, ohm) holds the same pi segments with the lump on the junction node and the pins named instance:pin. OpenSTA reads it with the merged library with no warning (``tests/test_spef.py``).

Receiver
--------

A receiver pin does not take the same charge on both sides of its threshold. Up to its 50% crossing a falling clkinv_4 input takes 7.9 fF, while its pin capacitance, the charge over the whole swing with the output unloaded, is 11.05 fF. Every input pin of a characterised library therefore carries Liberty's CCS receiver model, a ``receiver_capacitance`` group with four tables against input slew and the pin's own output load:

.. list-table::
   :header-rows: 1

   * - Table
     - Charge window, divided by its voltage
   * - ``receiver_capacitance1_rise``, ``receiver_capacitance1_fall``
     - from the rail where the edge starts to the input threshold
   * - ``receiver_capacitance2_rise``, ``receiver_capacitance2_fall``
     - from the input threshold to the far slew threshold (80% of a rise, 20% of a fall)

The current-source solver places part 1 of the receiver's edge on the receiver node until that node crosses its threshold, and part 2 after it. Both are looked up at the slew that the receiver pin sees, which the solver itself gives, so lookup and solve repeat until that slew moves by less than 1% (at most 6 passes, else an error). A receiver in a link drives nothing, so its output load is the first index value of its table (0.5 fF for the sky130 cells). The link report prints both parts and the slew.

Equation (1) keeps the library pin capacitance of the receiver's edge. Its receiver load is a pin capacitance in the first reference document, and its class was chosen with that value.

Side states
-----------

A Liberty delay table holds the slowest sensitising side state at each point, so the judged link delay is that of the slowest state too. The deck runs the link once for every sensitising state of the driver arc, each in its own folder, and takes the slowest of each edge. The current-source driver first runs every state into the link's lumped load (wires, lump and the receiver's pin capacitance) at the link's input slew, one short ngspice run a state, once for both edges, and takes the slowest state of each edge for its held-output run and its Cout fit. A driver with one state skips that run. The other inputs of the receiver are tied as they were for its pin capacitance. The link report and the points table name the state of each edge. On every unseen row the deck and the current-source driver chose the same state.

Link points
-----------

``tests/cases/link_points.csv`` lists the link points, each in the set ``fit`` or ``unseen``. The unseen rows were written and committed before any model ran on them, in two groups: the first thirteen with the first release, and seventeen with the receiver model and the side states (short links into clkinv_4 and buf_8 inputs, mux2_4, a22oi_1 and nand3_2 drivers on several arcs, and a link into every input pin of the six cells). The output capacitance of the current-source driver is fitted at lumped loads of the library table, and the class of equation (1) was chosen on the fit rows only.

.. list-table:: Gates
   :header-rows: 1

   * - Gate
     - Bound
     - Where it is run
   * - Current-source delay of every unseen point against the deck, rise and fall
     - 5% or 2 ps, whichever is larger
     - ``tests/test_link_gates.py`` in every CI run, on the fresh library
   * - Equation (1) inside its class, worst unseen point
     - 10% or 4 ps (twice the link bound)
     - the same test; a miss must stand in ``signoff/pending`` by name with its figure

The bounds live in ``eclink/bounds.py``.

Equation (1) class
^^^^^^^^^^^^^^^^^^

The class is the links whose wire resistance (rtx Ltx + rrx Lrx) is at most 1.0 times Rdr of the edge. It was chosen on the fit rows: every fit row at or below 1.0 Rdr was within 3.9% of the deck (the largest ratio there was 0.66), and the smallest ratio with an error above 10% was 1.34 (+12.8%).

On the unseen rows the class does not hold its bound. The worst unseen error inside the class is +11.66% (clkinv_long, fall, at 0.72 Rdr), over the 10% of twice the link bound, so equation (1) stands in ``signoff/pending`` with that figure. The second worst is +10.94% (a22oi_short_to_clkinv, fall, at 0.014 Rdr), where the pin capacitance of the clkinv_4 receiver is 40% above the charge that it takes before its falling threshold. The measured reason of the first is its form: step-response coefficients and a linear driver against a ramp-driven transistor driver, which overestimates a resistive link whenever the driver's own resistance is low against the wire's. Outside its class equation (1) reaches +17.33% (wire_dominated_lump, rise). The current-source delay, which is judged, stays within 1.61% of the deck at every unseen point.

Results
^^^^^^^

Run: ``tests/test_link_gates.py`` on the fresh library of the receiver release (``make lib``, then pytest, 2026-12-20, 8 cores, 12 minutes), which writes ``build/link/points_all.csv``. The fit rows, the first thirteen unseen rows and the equation (1) class are those of the first release, whose run of ``scripts/link_points.py`` took ``--set fit`` first and ``--set unseen`` after the class was committed. ``scripts/link_table.py build/link/points_all.csv`` writes the table below. The links themselves are the rows of ``tests/cases/link_points.csv``.

.. list-table::
   :header-rows: 1

   * - Set
     - Point
     - Edge
     - Driver state
     - R wire / Rdr
     - ngspice (ps)
     - Current source (ps)
     - Error
     - Equation (1) (ps)
     - Error
     - Class
   * - fit
     - long even
     - rise
     - none
     - 1.340
     - 444.79
     - 442.80
     - -0.45%
     - 501.91
     - +12.84%
     - outside
   * - fit
     - long even
     - fall
     - none
     - 3.034
     - 370.87
     - 369.51
     - -0.37%
     - 420.23
     - +13.31%
     - outside
   * - fit
     - long tx
     - rise
     - none
     - 1.474
     - 440.02
     - 438.10
     - -0.44%
     - 495.51
     - +12.61%
     - outside
   * - fit
     - long tx
     - fall
     - none
     - 3.337
     - 385.56
     - 384.65
     - -0.24%
     - 431.58
     - +11.94%
     - outside
   * - fit
     - long no rx
     - rise
     - none
     - 2.010
     - 543.63
     - 541.57
     - -0.38%
     - 614.29
     - +13.00%
     - outside
   * - fit
     - long no rx
     - fall
     - none
     - 4.550
     - 477.78
     - 477.09
     - -0.15%
     - 533.71
     - +11.70%
     - outside
   * - fit
     - short even
     - rise
     - none
     - 0.264
     - 148.94
     - 147.67
     - -0.85%
     - 151.04
     - +1.41%
     - inside
   * - fit
     - short even
     - fall
     - none
     - 0.514
     - 169.01
     - 168.12
     - -0.53%
     - 171.02
     - +1.19%
     - inside
   * - fit
     - met3 even
     - rise
     - none
     - 0.117
     - 227.78
     - 226.73
     - -0.46%
     - 230.45
     - +1.17%
     - inside
   * - fit
     - met3 even
     - fall
     - none
     - 0.247
     - 207.30
     - 206.72
     - -0.28%
     - 210.17
     - +1.38%
     - inside
   * - fit
     - ring stage
     - rise
     - none
     - 0.017
     - 117.28
     - 117.16
     - -0.10%
     - 118.15
     - +0.74%
     - inside
   * - fit
     - ring stage
     - fall
     - none
     - 0.017
     - 109.83
     - 109.75
     - -0.08%
     - 114.00
     - +3.80%
     - inside
   * - fit
     - mid no lump
     - rise
     - none
     - 0.662
     - 189.07
     - 187.55
     - -0.80%
     - 196.47
     - +3.92%
     - inside
   * - fit
     - mid no lump
     - fall
     - none
     - 1.364
     - 196.40
     - 195.17
     - -0.63%
     - 203.72
     - +3.73%
     - outside
   * - unseen
     - statement example
     - rise
     - none
     - 0.332
     - 190.49
     - 189.06
     - -0.75%
     - 199.06
     - +4.50%
     - inside
   * - unseen
     - statement example
     - fall
     - none
     - 0.704
     - 192.93
     - 191.52
     - -0.73%
     - 201.76
     - +4.58%
     - inside
   * - unseen
     - wire dominated lump
     - rise
     - none
     - 1.477
     - 698.46
     - 696.55
     - -0.27%
     - 819.53
     - +17.33%
     - outside
   * - unseen
     - wire dominated lump
     - fall
     - none
     - 3.372
     - 592.16
     - 591.75
     - -0.07%
     - 678.37
     - +14.56%
     - outside
   * - unseen
     - wire dominated no lump
     - rise
     - none
     - 2.684
     - 719.61
     - 716.49
     - -0.43%
     - 804.88
     - +11.85%
     - outside
   * - unseen
     - wire dominated no lump
     - fall
     - none
     - 6.112
     - 633.23
     - 632.47
     - -0.12%
     - 694.54
     - +9.68%
     - outside
   * - unseen
     - mixed met3 met2
     - rise
     - none
     - 0.453
     - 325.56
     - 324.10
     - -0.45%
     - 333.27
     - +2.37%
     - inside
   * - unseen
     - mixed met3 met2
     - fall
     - none
     - 1.025
     - 258.55
     - 257.23
     - -0.51%
     - 267.64
     - +3.52%
     - outside
   * - unseen
     - mixed met2 met3
     - rise
     - none
     - 0.376
     - 286.98
     - 285.61
     - -0.48%
     - 307.38
     - +7.11%
     - inside
   * - unseen
     - mixed met2 met3
     - fall
     - none
     - 0.825
     - 243.16
     - 241.40
     - -0.72%
     - 265.37
     - +9.13%
     - inside
   * - unseen
     - no lump
     - rise
     - none
     - 1.063
     - 262.31
     - 260.63
     - -0.64%
     - 281.28
     - +7.23%
     - outside
   * - unseen
     - no lump
     - fall
     - none
     - 2.252
     - 246.98
     - 245.89
     - -0.44%
     - 266.44
     - +7.88%
     - outside
   * - unseen
     - zero tx
     - rise
     - none
     - 0.399
     - 226.78
     - 225.69
     - -0.48%
     - 225.25
     - -0.68%
     - inside
   * - unseen
     - zero tx
     - fall
     - none
     - 0.845
     - 210.45
     - 210.08
     - -0.17%
     - 209.37
     - -0.51%
     - inside
   * - unseen
     - zero rx
     - rise
     - none
     - 0.082
     - 193.31
     - 192.23
     - -0.56%
     - 195.00
     - +0.88%
     - inside
   * - unseen
     - zero rx
     - fall
     - none
     - 0.173
     - 190.60
     - 189.84
     - -0.40%
     - 192.24
     - +0.86%
     - inside
   * - unseen
     - clkinv ring stage
     - rise
     - none
     - 0.018
     - 112.66
     - 112.51
     - -0.13%
     - 113.61
     - +0.84%
     - inside
   * - unseen
     - clkinv ring stage
     - fall
     - none
     - 0.017
     - 106.11
     - 106.03
     - -0.08%
     - 110.47
     - +4.10%
     - inside
   * - unseen
     - clkinv long
     - rise
     - none
     - 0.754
     - 265.37
     - 264.98
     - -0.14%
     - 287.82
     - +8.46%
     - inside
   * - unseen
     - clkinv long
     - fall
     - none
     - 0.720
     - 258.73
     - 258.45
     - -0.11%
     - 288.91
     - +11.66%
     - inside
   * - unseen
     - nand3 driver
     - rise
     - B&C
     - 0.101
     - 331.48
     - 330.39
     - -0.33%
     - 334.66
     - +0.96%
     - inside
   * - unseen
     - nand3 driver
     - fall
     - B&C
     - 0.098
     - 310.08
     - 309.56
     - -0.17%
     - 328.29
     - +5.87%
     - inside
   * - unseen
     - mux2 driver
     - rise
     - !A1&!S
     - 0.070
     - 472.44
     - 471.98
     - -0.10%
     - 476.74
     - +0.91%
     - inside
   * - unseen
     - mux2 driver
     - fall
     - A1&!S
     - 0.148
     - 495.93
     - 493.36
     - -0.52%
     - 490.94
     - -1.01%
     - inside
   * - unseen
     - slow input
     - rise
     - none
     - 0.598
     - 256.49
     - 253.18
     - -1.29%
     - 266.74
     - +4.00%
     - inside
   * - unseen
     - slow input
     - fall
     - none
     - 1.251
     - 297.85
     - 293.05
     - -1.61%
     - 307.20
     - +3.14%
     - outside
   * - unseen
     - a22oi short to clkinv
     - rise
     - A1&!A2&B2
     - 0.005
     - 443.44
     - 441.09
     - -0.53%
     - 434.64
     - -1.98%
     - inside
   * - unseen
     - a22oi short to clkinv
     - fall
     - A1&!A2&B2
     - 0.014
     - 154.60
     - 154.32
     - -0.18%
     - 171.52
     - +10.94%
     - inside
   * - unseen
     - nand3 b to buf
     - rise
     - A&C
     - 0.004
     - 171.32
     - 170.97
     - -0.20%
     - 173.86
     - +1.48%
     - inside
   * - unseen
     - nand3 b to buf
     - fall
     - A&C
     - 0.004
     - 154.57
     - 154.38
     - -0.12%
     - 160.68
     - +3.95%
     - inside
   * - unseen
     - nand3 c to clkinv
     - rise
     - A&B
     - 0.050
     - 258.43
     - 257.75
     - -0.26%
     - 259.03
     - +0.23%
     - inside
   * - unseen
     - nand3 c to clkinv
     - fall
     - A&B
     - 0.049
     - 225.63
     - 225.31
     - -0.14%
     - 239.73
     - +6.25%
     - inside
   * - unseen
     - mux a0 to nand b
     - rise
     - !A1&!S
     - 0.162
     - 297.76
     - 296.66
     - -0.37%
     - 300.24
     - +0.83%
     - inside
   * - unseen
     - mux a0 to nand b
     - fall
     - A1&!S
     - 0.270
     - 401.27
     - 397.26
     - -1.00%
     - 395.93
     - -1.33%
     - inside
   * - unseen
     - mux a1 to a22oi a2
     - rise
     - !A0&S
     - 0.053
     - 378.89
     - 378.59
     - -0.08%
     - 380.54
     - +0.44%
     - inside
   * - unseen
     - mux a1 to a22oi a2
     - fall
     - A0&S
     - 0.111
     - 448.93
     - 447.51
     - -0.32%
     - 444.05
     - -1.09%
     - inside
   * - unseen
     - mux s to mux s
     - rise
     - A0&!A1
     - 0.163
     - 342.29
     - 341.52
     - -0.23%
     - 344.87
     - +0.75%
     - inside
   * - unseen
     - mux s to mux s
     - fall
     - A0&!A1
     - 0.270
     - 422.39
     - 417.93
     - -1.06%
     - 416.38
     - -1.42%
     - inside
   * - unseen
     - mux a0 lumped
     - rise
     - !A1&!S
     - 0.000
     - 254.26
     - 253.81
     - -0.18%
     - 252.41
     - -0.73%
     - inside
   * - unseen
     - mux a0 lumped
     - fall
     - A1&!S
     - 0.000
     - 369.45
     - 367.76
     - -0.46%
     - 362.69
     - -1.83%
     - inside
   * - unseen
     - a22oi a1 to nand c
     - rise
     - A2&B1&!B2
     - 0.010
     - 589.56
     - 590.51
     - +0.16%
     - 592.39
     - +0.48%
     - inside
   * - unseen
     - a22oi a1 to nand c
     - fall
     - A2&!B1&!B2
     - 0.029
     - 231.60
     - 231.34
     - -0.11%
     - 237.04
     - +2.35%
     - inside
   * - unseen
     - a22oi b2 to a22oi b1
     - rise
     - A1&!A2&B1
     - 0.002
     - 721.95
     - 721.58
     - -0.05%
     - 722.64
     - +0.09%
     - inside
   * - unseen
     - a22oi b2 to a22oi b1
     - fall
     - A1&!A2&B1
     - 0.006
     - 264.00
     - 263.93
     - -0.03%
     - 266.91
     - +1.10%
     - inside
   * - unseen
     - a22oi a2 slow to clkinv
     - rise
     - A1&B1&!B2
     - 0.008
     - 737.09
     - 734.49
     - -0.35%
     - 724.69
     - -1.68%
     - inside
   * - unseen
     - a22oi a2 slow to clkinv
     - fall
     - A1&!B1&!B2
     - 0.023
     - 293.13
     - 292.66
     - -0.16%
     - 309.18
     - +5.47%
     - inside
   * - unseen
     - buf to mux a0
     - rise
     - none
     - 0.530
     - 186.67
     - 185.26
     - -0.75%
     - 193.92
     - +3.89%
     - inside
   * - unseen
     - buf to mux a0
     - fall
     - none
     - 1.091
     - 193.36
     - 192.14
     - -0.63%
     - 200.14
     - +3.51%
     - outside
   * - unseen
     - clkinv short to mux a1
     - rise
     - none
     - 0.021
     - 61.34
     - 61.07
     - -0.45%
     - 60.90
     - -0.72%
     - inside
   * - unseen
     - clkinv short to mux a1
     - fall
     - none
     - 0.019
     - 52.04
     - 51.76
     - -0.55%
     - 52.25
     - +0.39%
     - inside
   * - unseen
     - buf to ebufn a
     - rise
     - none
     - 0.117
     - 216.36
     - 215.37
     - -0.46%
     - 219.15
     - +1.29%
     - inside
   * - unseen
     - buf to ebufn a
     - fall
     - none
     - 0.247
     - 202.44
     - 201.93
     - -0.25%
     - 205.12
     - +1.32%
     - inside
   * - unseen
     - clkinv to ebufn te b
     - rise
     - none
     - 0.200
     - 125.19
     - 125.10
     - -0.07%
     - 127.77
     - +2.06%
     - inside
   * - unseen
     - clkinv to ebufn te b
     - fall
     - none
     - 0.189
     - 119.05
     - 118.97
     - -0.07%
     - 123.71
     - +3.92%
     - inside
   * - unseen
     - buf short to buf
     - rise
     - none
     - 0.094
     - 108.92
     - 107.80
     - -1.03%
     - 109.00
     - +0.07%
     - inside
   * - unseen
     - buf short to buf
     - fall
     - none
     - 0.144
     - 142.45
     - 142.53
     - +0.05%
     - 143.20
     - +0.53%
     - inside
   * - unseen
     - nand3 short to buf
     - rise
     - B&C
     - 0.008
     - 151.48
     - 151.04
     - -0.30%
     - 151.47
     - -0.01%
     - inside
   * - unseen
     - nand3 short to buf
     - fall
     - B&C
     - 0.007
     - 119.54
     - 119.35
     - -0.16%
     - 123.16
     - +3.02%
     - inside
   * - unseen
     - a22oi b1 to a22oi b2
     - rise
     - A1&!A2&B2
     - 0.007
     - 450.18
     - 450.45
     - +0.06%
     - 450.90
     - +0.16%
     - inside
   * - unseen
     - a22oi b1 to a22oi b2
     - fall
     - A1&!A2&B2
     - 0.021
     - 174.56
     - 174.49
     - -0.04%
     - 177.34
     - +1.59%
     - inside


The worst unseen current-source error is -1.61% (slow_input, fall), against +3.84% before the receiver model and the side states. The two classes that missed at review are inside the bound: the multi-input drivers into clkinv_4 (a22oi_short_to_clkinv -0.18%, nand3_c_to_clkinv -0.14%, fall) and the mux2_4 data inputs into NAND inputs (mux_a0_to_nand_b -1.00%, fall). The current-source delay now errs slightly fast on most rows (-0.1% to -1.6%). The largest errors are on the slowest input (0.3 ns); their cause was not isolated.

Equation (1) playback
^^^^^^^^^^^^^^^^^^^^^

Equation (1) is played back in ngspice as the second simulation of its figure: the library ramp drives Rdr into Cdr on the driver node, then the link's own pi segments, the lump and the receiver pin capacitance, with no cell. The closed form must lie within 10% of its playback, and a driver with Rdr doubled or taken from the other edge must miss (``tests/test_playback.py``).

Run: ``tests/test_playback.py`` and the same playback at two more links, on the committed ``lib/ecl_tt.lib``, 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Link (buf_8 into nand3_2:A, 0.1 ns)
     - Edge
     - Equation (1)
     - Playback
     - Error
     - Rdr doubled
     - Other edge's driver
   * - met2 400u, 50 fF, met2 100u
     - rise
     - 199.1 ps
     - 208.4 ps
     - -4.5%
     - -48.3%
     - -6.8%
   * - 
     - fall
     - 201.8 ps
     - 213.5 ps
     - -5.5%
     - -48.6%
     - -3.2%
   * - met2 2000u, 200 fF, met2 200u
     - rise
     - 819.5 ps
     - 858.9 ps
     - -4.6%
     - -37.2%
     - +10.0%
   * - 
     - fall
     - 678.4 ps
     - 745.1 ps
     - -9.0%
     - -36.2%
     - -21.0%
   * - met3 1000u, 100 fF, met2 500u (the test)
     - rise
     - 333.3 ps
     - 341.7 ps
     - -2.5%
     - -48.3%
     - +19.2%
   * - 
     - fall
     - 267.6 ps
     - 279.5 ps
     - -4.3%
     - -48.2%
     - -21.7%

The closed form stays below its own network by 2% to 9%, because its coefficients are those of a step while the library drives a ramp. Against the transistor deck it is above, by up to 17%, because the linear driver is too strong a model of a ramp-driven cell on a resistive link. On the example link a driver taken from the other edge stays within 7%, so the test uses the mixed-layer link, where it moves the result by about 20%.

Ordering
^^^^^^^^

The first reference document found that moving the lumped load toward the driver shortens the delay. ``tests/test_link_gates.py`` moves a 200 fF lump from the receiver end (met2 1800u then 200u) to the driver end (200u then 1800u) of the same 2000 um wire and checks that the delay falls in the deck, in the current-source delay and in equation (1), rise and fall. Its numbers are not compared with the document's.
