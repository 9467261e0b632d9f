Link model
==========

A link is a driver cell, a wire on the driver side, a lumped capacitance, a wire on the receiver side and a receiver pin. ``eclink link`` evaluates it three ways:

.. list-table::
   :header-rows: 1

   * - Model
     - What it is
     - Use
   * - Current-source delay
     - the driver's held-output current table (see the driver models guide) and its fitted Cout driving the link's RC network, 20 pi segments a wire, with the receiver pin capacitance from the library, in eclink's implicit solver
     - the link delay that eclink judges
   * - Equation (1)
     - equation (1) of the first reference document (section II) with the derived coefficients, the local Rdr and Cdr at the link's total load, and the added receiver term a (rtx Ltx + rrx Lrx) Crx, printed term by term
     - printed with its class, never judged
   * - 20-segment deck
     - ngspice with the extracted driver and receiver netlists, the same pi segments, the receiver's other inputs at non-controlling levels and the library's input ramp
     - the reference of both

For example:

    eclink link --driver buf_8 --tx met2:400u --lump 50f --rx met2:100u --load nand3_2:A --spef build/link/example.spef --deck build/link/example

A wire is LAYER:LENGTH with an optional width (met2:400u:0.28u). Its resistance and capacitance per length come from the kit's technology LEF: r = RPERSQ / width and c = CPERSQDIST × width + 2 × EDGECAPACITANCE. At minimum width met2 (0.14 um) has 0.893 ohm/um and 0.0779 fF/um, and met3 (0.30 um) 0.157 ohm/um and 0.0857 fF/um. The SPEF (IEEE 1481, ps, fF, ohm) holds the same pi segments with the lump on the junction node and the pins named instance:pin. OpenSTA reads it with the merged library with no warning (``tests/test_spef.py``).

Link points
-----------

``tests/cases/link_points.csv`` lists the link points, each in the set ``fit`` or ``unseen``. The unseen rows were written and committed before any model ran on them. The output capacitance of the current-source driver is fitted at lumped loads of the library table, and the class of equation (1) was chosen on the fit rows only.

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

On the unseen rows the class does not hold its bound. The worst unseen error inside the class is +11.66% (clkinv_long, fall, at 0.72 Rdr), over the 10% of twice the link bound, so equation (1) stands in ``signoff/pending`` with that figure. The measured reason is its form: step-response coefficients and a linear driver against a ramp-driven transistor driver, which overestimates a resistive link whenever the driver's own resistance is low against the wire's (every error above 4% in the table below is positive). Outside its class equation (1) reaches +17.33% (wire_dominated_lump, rise). The current-source delay, which is judged, stays within 3.84% of the deck at every unseen point.

Results
^^^^^^^

Run: ``scripts/link_points.py`` on the committed ``lib/ecl_tt.lib`` of this release (2026-12-19), first with ``--set fit``, then, after the class was chosen and committed, with ``--set unseen``. CI repeats the whole table on the fresh library in ``tests/test_link_gates.py`` and writes it to ``build/link/points_all.csv``.

.. list-table::
   :header-rows: 1

   * - Set
     - Point
     - Link
     - Edge
     - R wire / Rdr
     - ngspice (ps)
     - Current source (ps)
     - Error
     - Equation (1) (ps)
     - Error
     - Class
   * - fit
     - long even
     - buf_8 met2:1000u, 100f, met2:1000u to nand3_2:A, 0.1 ns
     - rise
     - 1.340
     - 444.79
     - 443.18
     - -0.36%
     - 501.91
     - +12.84%
     - outside
   * - fit
     - long even
     - buf_8 met2:1000u, 100f, met2:1000u to nand3_2:A, 0.1 ns
     - fall
     - 3.034
     - 370.87
     - 370.97
     - +0.03%
     - 420.23
     - +13.31%
     - outside
   * - fit
     - long tx
     - buf_8 met2:2000u, 50f, met2:200u to nand3_2:A, 0.1 ns
     - rise
     - 1.474
     - 440.02
     - 438.48
     - -0.35%
     - 495.51
     - +12.61%
     - outside
   * - fit
     - long tx
     - buf_8 met2:2000u, 50f, met2:200u to nand3_2:A, 0.1 ns
     - fall
     - 3.337
     - 385.56
     - 386.10
     - +0.14%
     - 431.58
     - +11.94%
     - outside
   * - fit
     - long no rx
     - buf_8 met2:3000u, 20f, met2:0u to nand3_2:A, 0.1 ns
     - rise
     - 2.010
     - 543.63
     - 541.92
     - -0.31%
     - 614.29
     - +13.00%
     - outside
   * - fit
     - long no rx
     - buf_8 met2:3000u, 20f, met2:0u to nand3_2:A, 0.1 ns
     - fall
     - 4.550
     - 477.78
     - 479.02
     - +0.26%
     - 533.71
     - +11.70%
     - outside
   * - fit
     - short even
     - buf_8 met2:200u, 20f, met2:200u to nand3_2:A, 0.1 ns
     - rise
     - 0.264
     - 148.94
     - 148.27
     - -0.45%
     - 151.04
     - +1.41%
     - inside
   * - fit
     - short even
     - buf_8 met2:200u, 20f, met2:200u to nand3_2:A, 0.1 ns
     - fall
     - 0.514
     - 169.01
     - 168.87
     - -0.08%
     - 171.02
     - +1.19%
     - inside
   * - fit
     - met3 even
     - buf_8 met3:500u, 50f, met3:500u to nand3_2:A, 0.1 ns
     - rise
     - 0.117
     - 227.78
     - 227.10
     - -0.30%
     - 230.45
     - +1.17%
     - inside
   * - fit
     - met3 even
     - buf_8 met3:500u, 50f, met3:500u to nand3_2:A, 0.1 ns
     - fall
     - 0.247
     - 207.30
     - 207.24
     - -0.03%
     - 210.17
     - +1.38%
     - inside
   * - fit
     - ring stage
     - clkinv_4 met3:200u, 20f, met3:0u to clkinv_4:A, 0.1 ns
     - rise
     - 0.017
     - 117.28
     - 117.93
     - +0.56%
     - 118.15
     - +0.74%
     - inside
   * - fit
     - ring stage
     - clkinv_4 met3:200u, 20f, met3:0u to clkinv_4:A, 0.1 ns
     - fall
     - 0.017
     - 109.83
     - 113.91
     - +3.71%
     - 114.00
     - +3.80%
     - inside
   * - fit
     - mid no lump
     - buf_8 met2:500u, 0f, met2:500u to nand3_2:A, 0.1 ns
     - rise
     - 0.662
     - 189.07
     - 188.14
     - -0.49%
     - 196.47
     - +3.92%
     - inside
   * - fit
     - mid no lump
     - buf_8 met2:500u, 0f, met2:500u to nand3_2:A, 0.1 ns
     - fall
     - 1.364
     - 196.40
     - 196.10
     - -0.15%
     - 203.72
     - +3.73%
     - outside
   * - unseen
     - statement example
     - buf_8 met2:400u, 50f, met2:100u to nand3_2:A, 0.1 ns
     - rise
     - 0.332
     - 190.49
     - 189.52
     - -0.51%
     - 199.06
     - +4.50%
     - inside
   * - unseen
     - statement example
     - buf_8 met2:400u, 50f, met2:100u to nand3_2:A, 0.1 ns
     - fall
     - 0.704
     - 192.93
     - 192.16
     - -0.40%
     - 201.76
     - +4.58%
     - inside
   * - unseen
     - wire dominated lump
     - buf_8 met2:2000u, 200f, met2:200u to nand3_2:A, 0.1 ns
     - rise
     - 1.477
     - 698.46
     - 696.64
     - -0.26%
     - 819.53
     - +17.33%
     - outside
   * - unseen
     - wire dominated lump
     - buf_8 met2:2000u, 200f, met2:200u to nand3_2:A, 0.1 ns
     - fall
     - 3.372
     - 592.16
     - 593.13
     - +0.16%
     - 678.37
     - +14.56%
     - outside
   * - unseen
     - wire dominated no lump
     - buf_8 met2:3000u, 0f, met2:1000u to nand3_2:B, 0.1 ns
     - rise
     - 2.684
     - 719.61
     - 716.65
     - -0.41%
     - 804.88
     - +11.85%
     - outside
   * - unseen
     - wire dominated no lump
     - buf_8 met2:3000u, 0f, met2:1000u to nand3_2:B, 0.1 ns
     - fall
     - 6.112
     - 633.23
     - 634.90
     - +0.26%
     - 694.54
     - +9.68%
     - outside
   * - unseen
     - mixed met3 met2
     - buf_8 met3:1000u, 100f, met2:500u to nand3_2:A, 0.1 ns
     - rise
     - 0.453
     - 325.56
     - 324.45
     - -0.34%
     - 333.27
     - +2.37%
     - inside
   * - unseen
     - mixed met3 met2
     - buf_8 met3:1000u, 100f, met2:500u to nand3_2:A, 0.1 ns
     - fall
     - 1.025
     - 258.55
     - 258.03
     - -0.20%
     - 267.64
     - +3.52%
     - outside
   * - unseen
     - mixed met2 met3
     - buf_8 met2:300u, 30f, met3:1500u to a22oi_1:A1, 0.1 ns
     - rise
     - 0.376
     - 286.98
     - 285.83
     - -0.40%
     - 307.38
     - +7.11%
     - inside
   * - unseen
     - mixed met2 met3
     - buf_8 met2:300u, 30f, met3:1500u to a22oi_1:A1, 0.1 ns
     - fall
     - 0.825
     - 243.16
     - 241.70
     - -0.60%
     - 265.37
     - +9.13%
     - inside
   * - unseen
     - no lump
     - buf_8 met2:800u, 0f, met2:800u to nand3_2:A, 0.1 ns
     - rise
     - 1.063
     - 262.31
     - 261.18
     - -0.43%
     - 281.28
     - +7.23%
     - outside
   * - unseen
     - no lump
     - buf_8 met2:800u, 0f, met2:800u to nand3_2:A, 0.1 ns
     - fall
     - 2.252
     - 246.98
     - 247.09
     - +0.04%
     - 266.44
     - +7.88%
     - outside
   * - unseen
     - zero tx
     - buf_8 met2:0u, 80f, met2:600u to nand3_2:A, 0.1 ns
     - rise
     - 0.399
     - 226.78
     - 226.19
     - -0.26%
     - 225.25
     - -0.68%
     - inside
   * - unseen
     - zero tx
     - buf_8 met2:0u, 80f, met2:600u to nand3_2:A, 0.1 ns
     - fall
     - 0.845
     - 210.45
     - 210.93
     - +0.23%
     - 209.37
     - -0.51%
     - inside
   * - unseen
     - zero rx
     - buf_8 met3:700u, 40f, met2:0u to nand3_2:C, 0.1 ns
     - rise
     - 0.082
     - 193.31
     - 192.55
     - -0.39%
     - 195.00
     - +0.88%
     - inside
   * - unseen
     - zero rx
     - buf_8 met3:700u, 40f, met2:0u to nand3_2:C, 0.1 ns
     - fall
     - 0.173
     - 190.60
     - 190.26
     - -0.18%
     - 192.24
     - +0.86%
     - inside
   * - unseen
     - clkinv ring stage
     - clkinv_4 met3:200u, 20f, met3:0u to clkinv_4:A, 0.09 ns
     - rise
     - 0.018
     - 112.66
     - 113.29
     - +0.56%
     - 113.61
     - +0.84%
     - inside
   * - unseen
     - clkinv ring stage
     - clkinv_4 met3:200u, 20f, met3:0u to clkinv_4:A, 0.09 ns
     - fall
     - 0.017
     - 106.11
     - 110.19
     - +3.84%
     - 110.47
     - +4.10%
     - inside
   * - unseen
     - clkinv long
     - clkinv_4 met2:1000u, 10f, met2:500u to nand3_2:A, 0.1 ns
     - rise
     - 0.754
     - 265.37
     - 265.52
     - +0.06%
     - 287.82
     - +8.46%
     - inside
   * - unseen
     - clkinv long
     - clkinv_4 met2:1000u, 10f, met2:500u to nand3_2:A, 0.1 ns
     - fall
     - 0.720
     - 258.73
     - 260.18
     - +0.56%
     - 288.91
     - +11.66%
     - inside
   * - unseen
     - nand3 driver
     - nand3_2 met2:300u, 10f, met2:300u to clkinv_4:A, 0.1 ns
     - rise
     - 0.101
     - 331.48
     - 329.44
     - -0.62%
     - 334.66
     - +0.96%
     - inside
   * - unseen
     - nand3 driver
     - nand3_2 met2:300u, 10f, met2:300u to clkinv_4:A, 0.1 ns
     - fall
     - 0.098
     - 310.08
     - 321.49
     - +3.68%
     - 328.29
     - +5.87%
     - inside
   * - unseen
     - mux2 driver
     - mux2_4 met3:800u, 50f, met3:400u to nand3_2:A, 0.1 ns
     - rise
     - 0.070
     - 472.44
     - 472.41
     - -0.01%
     - 476.74
     - +0.91%
     - inside
   * - unseen
     - mux2 driver
     - mux2_4 met3:800u, 50f, met3:400u to nand3_2:A, 0.1 ns
     - fall
     - 0.148
     - 485.51
     - 497.18
     - +2.40%
     - 490.94
     - +1.12%
     - inside
   * - unseen
     - slow input
     - buf_8 met2:600u, 30f, met2:300u to nand3_2:A, 0.3 ns
     - rise
     - 0.598
     - 256.49
     - 253.70
     - -1.09%
     - 266.74
     - +4.00%
     - inside
   * - unseen
     - slow input
     - buf_8 met2:600u, 30f, met2:300u to nand3_2:A, 0.3 ns
     - fall
     - 1.251
     - 297.85
     - 293.89
     - -1.33%
     - 307.20
     - +3.14%
     - outside

The worst unseen current-source errors come where the receiver is a small inverter input driven by clkinv_4 (+3.84%, fall) and where nand3_2 drives (+3.68%, fall). Both drivers hold their output during the held-output run, so the Miller coupling of the receiver and the driver's own output stage is missing from the table, which is the main error left.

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
