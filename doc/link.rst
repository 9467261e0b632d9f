Link model
==========

A link is a driver cell, a wire on the driver side, a lumped capacitance, a wire on the receiver side and a receiver pin. ``eclink link`` evaluates it four ways and prints OpenSTA's own figure beside them:

.. list-table::
   :header-rows: 1

   * - Model
     - What it is
     - Use
   * - Current-source delay
     - the driver's held-output current table (see the driver models guide) and its fitted Cout driving the link's RC network, 20 pi segments a wire, with the receiver's two-piece capacitance from the library, in eclink's implicit solver, at the driver's slowest side state
     - the link delay that eclink judges, a point gate on every unseen row
   * - Reduced delay
     - the moments of the same network, its pi model (C1, R, C2), the driver's table delay at the effective capacitance of that pi model, and the wire delay by D2M
     - printed with its class; its class figure is judged on the ``unseen2`` rows
   * - Equation (1)
     - equation (1) of Impact of On-Chip Interconnect on the Performance of 3-D Integrated Circuits With Through-Silicon Vias: Part II (section II) with the derived coefficients, the local Rdr and Cdr at the link's total load, and the added receiver term a (rtx Ltx + rrx Lrx) Crx, printed term by term
     - printed with its class; its class figure is judged on the ``unseen2`` rows
   * - 20-segment deck
     - ngspice with the extracted driver and receiver netlists, the same pi segments, the receiver's other inputs tied as for its pin capacitance and the library's input ramp, once for every sensitising state of the driver arc
     - the reference of all of them
   * - OpenSTA
     - OpenSTA's own delay calculation on the link SPEF with the library, from the driver input to the receiver pin, with its default calculator and with ``dmp_ceff_two_pole``
     - the anchor: what a timing engineer's STA makes of the same link

For example:

    eclink link --driver buf_8 --tx met2:400u --lump 50f --rx met2:100u --load nand3_2:A --spef build/link/example.spef --deck build/link/example

The report gives the reduced delay of each edge with its moments, pi model, effective capacitances, table delay, D2M wire delay and receiver slew; equation (1) with its terms; the current-source delay; OpenSTA's two figures; and, with ``--deck``, the deck with the error of every model against it. Both classes are marked on every edge, and a link outside a class is printed as ``OUTSIDE its class ... not for sign-off``.

Without ``--lib`` the command reads ``build/lib/ecl_tt.lib`` when it exists, else the committed ``lib/ecl_tt.lib``, and the first line of the report names the file it read. The SPEF and deck places are checked before the first run. The steps of the run go to standard error and the report to standard output, and an error after the delays are solved still prints the report before the error line.

The receiver-side wire is optional: without ``--rx`` the receiver pin sits on the lump's node. A wire is LAYER:LENGTH with an optional width (met2:400u:0.28u). Lengths and the lump need a SPICE suffix or a unit (met2:400u, met2:400um, 50f): a bare number is refused, because it would be read as metres or farads. Its resistance and capacitance per length come from the kit's technology LEF: r = RPERSQ / width and c = CPERSQDIST × width + 2 × EDGECAPACITANCE. At minimum width met2 (0.14 um) has 0.893 ohm/um and 0.0779 fF/um, and met3 (0.30 um) 0.157 ohm/um and 0.0857 fF/um. The SPEF (IEEE 1481, ps, fF, ohm) holds the same pi segments with the lump on the junction node and the pins named instance:pin. OpenSTA reads it with the merged library with no warning (``tests/test_spef.py``).

Reduction
---------

``eclink.link.reduce`` reduces the link's 20-segment network, with the receiver on its node, in four steps:

1. Moments. A walk of the RC tree from the driver node gives the node voltage moments and, from them, the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 and the transfer moments m1 and m2 from the driver node to the receiver pin (H(s) = 1 + m1 s + m2 s^2). y1 is the total capacitance and -m1 the Elmore delay.
2. Pi model. C2 = y2^2 / y3, C1 = y1 - C2 and R = -y3^2 / y2^3. For an open uniform line this gives C/6, 12R/25 and 5C/6.
3. Effective capacitance. The driver's output is taken as a ramp whose 20% to 80% time is the driver's table transition at the link's input slew. The delay capacitance takes the pi model's charge from the start of the ramp to the delay threshold (50%), the slew capacitance its charge between the two slew thresholds, each equal to that of one capacitor. The ramp is looked up at the slew capacitance, so lookup and charge repeat until both capacitances move by less than 0.01% (at most 30 passes, else an error that names the link and the last values).
4. Wire. The wire delay is D2M = ln2 m1^2 / sqrt(m2). The wire's own slew is that of a lognormal impulse response with mean -m1 and second moment 2 m2, and the receiver slew is the driver's table transition at the slew capacitance and the wire's slew in quadrature.

The reduced delay is the driver's table delay at the delay capacitance plus D2M. The receiver is the first part of its receiver capacitance (the charge up to its threshold), looked up at the receiver slew that the model gives, so the reduction repeats until that slew moves by less than 1% (at most 6 passes). The shielding ratio, the delay capacitance over the total, is 1 for a load that the driver sees whole and falls as the wire's resistance hides the far capacitance from it.

A link with no resistance between driver and receiver (zero-length wires) is not reduced, because y2 and y3 are then zero and the pi model and D2M are 0/0: the effective capacitance is the total and the wire delay zero, the limit of both as the resistance goes to zero. A link with a zero-length driver-side wire and a receiver-side wire is reduced as any other.

``tests/test_reduce.py`` holds the moments of one RC segment and of one pi segment of a link to a hand calculation, the moments and pi model of a uniform line to their closed forms (within 0.2% on 20 segments, 0.001% on 400), D2M of a single pole to its exact delay ln2 RC, one pass of the effective capacitance to a hand calculation, the count limit one pass short, a transition table that sends the iteration between two values, the zero-resistance link, and the reduced receiver slew against the current-source solver's (within 25%, and the two edges differ by more than that). The lognormal slew of a single pole is 0.77 of its exact 20% to 80% time (ln4 RC); it is printed, and not judged.

OpenSTA anchor
--------------

``eclink.sta.anchor`` writes the timed path's netlist of the driver and the receiver with the link SPEF, and runs ``sta/link.tcl`` once with OpenSTA's default calculator and once with ``set_delay_calculator dmp_ceff_two_pole``. The delay is the arrival at the receiver pin on ``report_checks -rise_through`` and ``-fall_through`` that pin, from the driver input at time zero with the library's input slew. Every report line must parse, and a warning fails. The netlist ties the driver's side inputs as the state at which the deck reports that edge, or, without ``--deck``, as the state of the current-source delay, and each OpenSTA line of the report names it; an edge of each state is timed in a netlist of its own. In OpenSTA 3.1.0 the default gave the same figures as ``dmp_ceff_elmore`` on the long_even link, the one link where both were run (422.5 ps and 371.1 ps, rise and fall).

OpenSTA's two-pole calculator finds no path through a link with no wire resistance: the SPEF joins the two pins with a zero-ohm resistor (without it OpenSTA leaves the receiver pin out of the load), and that calculator reports ``No paths found.`` The anchor then prints ``finds no path`` for it, the row ``brief:anchor:two_pole_zero_resistance`` of ``signoff/pending`` lists it, and any other missing path fails. ``tests/test_anchor.py`` holds the default calculator on a zero-resistance link within 0.1 ps of the table delay at the lump and the pin capacitance, and fails a garbled, warned or incomplete report.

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

Equation (1) keeps the library pin capacitance of the receiver's edge, as its receiver load is a pin capacitance in Impact of On-Chip Interconnect on the Performance of 3-D Integrated Circuits With Through-Silicon Vias: Part II. The reduced delay takes the first part, as the current-source solver does up to the receiver's threshold.

Side states
-----------

A Liberty delay table holds the slowest sensitising side state at each point, so the judged link delay is that of the slowest state too. The deck runs the link once for every sensitising state of the driver arc, each in its own folder, and takes the slowest of each edge. The current-source driver first runs every state into the link's lumped load (wires, lump and the receiver's pin capacitance) at the link's input slew, in one ngspice run with a copy of the cell a state, once for both edges, and takes the slowest state of each edge for its held-output run and its Cout fit. A driver with one state skips that run. The other inputs of the receiver are tied as they were for its pin capacitance. The link report and the points table name the state of each edge. On every unseen row the deck and the current-source driver chose the same state.

Deck batches
------------

Every ngspice process of a link deck first loads the kit's device models, which took about 8 s with the whole sky130 library, while the transient of one link takes under a second. The link points therefore run their decks in batches. Since then every deck reads the pruned copy of the model section (benchmark guide, section Pruned model library), which loads in about 1 s, and the batches still save that second a deck. ``eclink.link.deck.LinkBatches`` writes one deck for each driver arc and side state, and every link of that arc is an instance of its own in it, with its own input source, driver, wires and receiver. The names of its nodes, elements and measures end in ``_1``, ``_2`` and so on. All instances run in the same two transients, one an input edge, and each transient lasts until the latest of their run plans for that edge ends. Each link keeps its own edge times and measures. A deck holds only the links whose runs end within twice the shortest run among them (``RUN_RATIO``), so that no link steps on for long beside the edges of another, and an arc and state with links of very different lengths gets a deck for each length (folders ``deck_..._s0_r1``, ``_r2``). ``tests/test_link_gates.py`` and ``scripts/link_points.py`` run the 53 link points in 34 decks instead of 74, in one pool with the current-source and held-output runs, the largest deck first, and then OpenSTA at each deck's driver states. In the gate's run of 2026-12-21 on eight cores (the run of the three-state driver rows) the 34 decks took 90.0 s of process time, the longest 13.0 s.

A deck of one link, as ``eclink link --deck`` writes it in each state folder, comes from the same templates (``eclink/link/decks/link.sp``, ``link_instance.sp`` and ``link_edge_measures.sp``) with plain names, and you can run it by hand with ``ngspice -b link.sp``.

The input rises in the first transient and falls in the second, each at the plan's first edge time, and each transient starts from the DC operating point with the input at its first rail. A control source ``vsel`` picks the falling waveform of every input with ``alter vsel 1`` between the two. The second edge used to start 2.4 ns to 4.6 ns after the first within one transient, which moved its delay by up to 0.16% against a deck that waited 10 ns. Now it starts from a settled link, as the characterisation's transients do, and ``tests/test_link_deck.py`` holds its delay and slew the same, to the last digit, when the first half is made twice as long. The receiver pin must be within 2% of its rail at the start of each edge and at the end of each transient (``level_start``, ``level_first``, ``level_turn`` and ``level_second``).

Each input is a behavioural source (``b`` element with ``v=pwl(time, ...)``) instead of a PWL voltage source. A PWL source sets a breakpoint at each of its corners, and ngspice shortens its steps after every breakpoint, so with voltage sources the corners of each link changed the time grid of every other link in the deck. A behavioural source sets no breakpoint, and every link then steps on the same 5 ps grid in a batch as in a deck of its own. The table gives the 23 buf_8 A:X links of the points, each method on one core, against the links' own decks of the same kind of source:

.. list-table::
   :header-rows: 1

   * - Method
     - Time
     - Largest difference of delay or pin transition
   * - 23 decks of their own
     - 170 s
     - reference
   * - one transient, PWL voltage sources
     - 177 s
     - 0.093 ps (statement_example, slew_fall)
   * - one ``alter`` sequence, one transient a link with the other sources held still
     - 836 s
     - 0.0084 ps (buf_slow_long)
   * - one transient, behavioural sources
     - 143 s
     - 0.0075 ps (wire_dominated_lump, slew_rise)

The difference with voltage sources is the size of the deck's own discretization error: at its largest time step of 5 ps a figure lies up to 0.26 ps from the same deck at 0.5 ps (buf_short_to_buf, slew_fall), mostly from the linear interpolation of the measures between time points. The ``alter`` sequence keeps each link's own grid, but every transient evaluates every instance, so its time grows with the square of the links. With behavioural sources the remaining difference comes from the Newton iterations, which run until every instance of the deck has converged. The change of source moved the deck figures of the buf_8 links by up to 0.04 ps in delay and 0.13 ps in pin transition.

``tests/test_link_gates.py`` holds three links of different drivers to their own decks, every state, delay and pin transition, rise and fall, within 0.01 ps (``LINK_BATCH_PS`` in ``eclink/bounds.py``): statement_example (buf_8), clkinv_long (clkinv_4) and a22oi_long_to_clkinv (a22oi_1, three side states). The own decks of the last are those of a real ``eclink link --deck`` run that the gate starts beside its pool, and the gate also checks the progress lines of that run on its standard error.

On two cores (``taskset -c 2,3``) the gate module took 792 s, against 810 s with one deck a link and state, and that includes the command-line run and the two own decks that it added. The link decks took 414 s of process time in that run, the longest the 23 buf_8 links with 146 s. The current-source driver still loads the models in every held-output run: its 20 held-output runs took 586 s and its 13 calls of driver state runs (then one process a state) 284 s, so these are now the larger part of the gate. The driver state runs of one call have since been put into one process, with a copy of the cell a state, which gives the same delays to 0.1 fs on the three states of a22oi_1 A1:Y at 0.1 ns and 30 fF.

Link points
-----------

``tests/cases/link_points.csv`` lists the link points, each in the set ``fit``, ``unseen`` or ``unseen2``. Each set of unseen rows below was written and committed before any model that it judges ran on it, but for the last two rows:

- the first thirteen ``unseen`` rows with the first release, and seventeen more with the receiver model and the side states (short links into clkinv_4 and buf_8 inputs, mux2_4, a22oi_1 and nand3_2 drivers on several arcs, and a link into every input pin of the six cells);
- one more ``unseen`` row, ``a22oi_weak_long_to_clkinv`` (a22oi_1 A1:Y through 800 um and 250 um of met2 into clkinv_4 A), written and committed before any model ran on it: a weak driver through a long resistive wire, whose receiver-pin rise slew runs past the receiver's ``max_transition`` of 1.5 ns and past the slew index of its receiver capacitance table. In the link gate's run of 2026-12-21 (``tests/test_link_gates.py`` on six cores) the deck's pin rise slew was 1.57 ns to 2.05 ns over the three side states of a22oi_1, and the whole load, 92 fF with the receiver's first part, lies past the driver table's last load of 88.8 fF. The current-source delay was within -0.86% (rise) and -0.15% (fall) of the deck, the reduced delay within -1.57% and -2.00%, equation (1) within -1.12% and +5.34%, and OpenSTA's default calculator within -1.78% and +3.08%;
- the thirteen ``unseen2`` rows with the reduction, in a commit of their own before the reduced model was written: long and very long links on met2 and met3 from buf_8, clkinv_4, nand3_2, mux2_4 and a22oi_1, a slow input, two links with no wire resistance (buf_8 into 50 fF, the case of review finding S2-3, and clkinv_4 into mux2_4 S) and one with a zero-length driver-side wire only;
- two more ``unseen`` rows with ebufn_2 A:Z as the driver, TE_B low: ``ebufn_statement_example`` (the statement's example link) and ``ebufn_short_to_clkinv`` (50 um of met2 and 5 fF into clkinv_4 A). The models had run on these two links before the rows were written, because they are the failing case of the three-state driver (driver guide, section Three-state driver); they judge the reading of a three-state output's tables, and no model was fitted on them.

The output capacitance of the current-source driver is fitted at lumped loads of the library table. The classes of the reduced model and of equation (1) were chosen on the fit and unseen rows and committed before any model ran on the ``unseen2`` rows.

.. list-table:: Gates
   :header-rows: 1

   * - Gate
     - Bound
     - Where it is run
   * - Current-source delay of every ``unseen`` and ``unseen2`` point against the deck, rise and fall
     - 5% or 2 ps, whichever is larger
     - ``tests/test_link_gates.py`` in every CI run, on the committed ``lib/ecl_tt.lib``
   * - Reduced delay inside its class, every ``unseen2`` point
     - 10% or 4 ps (twice the link bound)
     - the same test; a miss fails CI
   * - Equation (1) inside its class, worst ``unseen2`` point
     - 10% or 4 ps (twice the link bound)
     - the same test; a miss must stand in ``signoff/pending`` by name with its figure

The bounds and the class boundary live in ``eclink/bounds.py``. The same test checks that every row has the reduced delay and both OpenSTA figures, and that only a link with no wire resistance lacks the two-pole one.

Classes
^^^^^^^

The reduced model is not held to 5% a point: on the seen rows it reaches -19.49% (wire_dominated_lump, rise), because a single ramp at the effective capacitance and a step-response wire delay both run fast on a resistive link. It and equation (1) each get a class, chosen by the same measured predictor, the shielding ratio of the reduced model, on every row seen before ``unseen2`` (the 7 fit and 30 unseen rows, rise and fall, from ``scripts/link_points.py`` on ``lib/ecl_tt.lib``, 2026-12-20):

- reduced delay: every seen row at a shielding ratio of 0.713 or more was within -6.99% (mixed_met2_met3, rise, at 0.755); the largest ratio with an error past 10% was 0.676 (clkinv_long, rise, -10.42%);
- equation (1): every seen row at 0.713 or more was within +7.11%, but for a22oi_short_to_clkinv fall (+10.94% at 0.991), whose error is the receiver's pin capacitance, 40% above the charge that the clkinv_4 input takes before its falling threshold, and which no shielding ratio separates; below that, the largest ratio with an error past 10% was 0.666 (clkinv_long, fall, +11.66%).

The class of both is a shielding ratio of at least 0.70, between those ratios. The class of the first release, a wire resistance of at most 1.0 Rdr, chosen on the fit rows, held clkinv_long fall (+11.66% at 0.72 Rdr), and is replaced.

On the ``unseen2`` rows (run below), 14 of the 26 rows lie inside the class:

- the reduced delay's class figure is -8.45% (buf_met3_very_long, rise, at 0.769), inside its 10%; outside the class it reaches -16.04% (buf_long_to_nand_b, rise);
- equation (1)'s class figure is +7.43% (buf_met3_very_long, rise), inside its 10%, so equation (1) no longer stands in ``signoff/pending`` for its class. Outside it reaches +16.72% (clkinv_very_long_no_rx, fall), and that row stays in ``signoff/pending``;
- the current-source delay stays within 0.90% of the deck on every ``unseen2`` row (mux_a1_long_to_nand_a, fall), and within 1.62% on every row of all three sets (slow_input, fall).

The long clkinv_4 links of the ring stage (clkinv_long_ring_stage and clkinv_very_long_no_rx, 1800 and 2000 um of met2) lie outside both classes, at shielding ratios of 0.57 to 0.58, where the reduced delay errs by -12% to -14% and equation (1) by up to +16.7%. The ring model uses the current-source delay.

OpenSTA's default calculator is within 0.76% of the deck at the median of all 106 rows. OpenSTA times each edge of a link with the driver's side inputs tied as the state at which the deck reports that edge, the slowest one, so the two compare one circuit; mux2_4 S, written as a positive_unate and a negative_unate group, is timed at A0 high, A1 low on both its links (mux_s_to_mux_s rise +0.58%, mux_s_met3_to_a22oi_a2 rise +0.13%). ``tests/test_link_gates.py`` holds mux_s_to_mux_s rise to the timed-path bound of 10%. OpenSTA's default calculator is within 4.89% on every ``unseen2`` row (clkinv_very_long_no_rx, rise), and its worst row is a22oi_short_to_clkinv fall (+10.72%), the same pin-capacitance case as equation (1)'s. Its two-pole calculator reaches -15.04% (wire_dominated_lump, rise). The reduced delay is fast on every row but two (nand3_b_to_buf fall, +0.15%, and a22oi_a1_to_nand_c rise, +0.04%; median -1.84%); OpenSTA's own effective capacitance, with a driver resistance behind its ramp, is the closer one on wire-dominated links.

Results
^^^^^^^

Run: ``scripts/link_points.py --set all --lib lib/ecl_tt.lib -j 4`` on 2026-12-21, with OpenSTA at the deck's driver state of each edge, which writes ``build/link/points_all.csv`` (here ``--out build/link_all``). ``tests/test_link_gates.py`` runs the same rows on the committed library in every CI run, with fresh decks. ``scripts/link_table.py`` writes the table below from that CSV; the links themselves are the rows of ``tests/cases/link_points.csv``. An error is the model's delay against the deck, and ``no path`` marks OpenSTA's two-pole calculator on a link with no wire resistance.

.. csv-table::
   :header: "Set", "Point", "Edge", "Driver state", "R wire / Rdr", "Shielding", "ngspice (ps)", "Current source (ps)", "Error", "Reduced (ps)", "Error", "Equation (1) (ps)", "Error", "OpenSTA default (ps)", "Error", "OpenSTA two-pole (ps)", "Error", "Class"

   "fit", "long even", "rise", "none", "1.340", "0.424", "444.81", "442.82", "-0.45%", "371.62", "-16.45%", "501.91", "+12.84%", "422.50", "-5.02%", "412.30", "-7.31%", "outside"
   "fit", "long even", "fall", "none", "3.034", "0.198", "370.87", "369.52", "-0.36%", "338.14", "-8.83%", "420.23", "+13.31%", "371.10", "+0.06%", "346.70", "-6.52%", "outside"
   "fit", "long tx", "rise", "none", "1.474", "0.380", "440.04", "438.12", "-0.44%", "370.04", "-15.91%", "495.51", "+12.61%", "420.90", "-4.35%", "401.90", "-8.67%", "outside"
   "fit", "long tx", "fall", "none", "3.337", "0.237", "385.56", "384.66", "-0.23%", "360.38", "-6.53%", "431.58", "+11.94%", "386.60", "+0.27%", "365.60", "-5.18%", "outside"
   "fit", "long no rx", "rise", "none", "2.010", "0.336", "543.64", "541.57", "-0.38%", "458.97", "-15.58%", "614.29", "+13.00%", "518.80", "-4.57%", "485.30", "-10.73%", "outside"
   "fit", "long no rx", "fall", "none", "4.550", "0.228", "477.77", "477.10", "-0.14%", "450.66", "-5.67%", "533.71", "+11.71%", "473.20", "-0.96%", "455.50", "-4.66%", "outside"
   "fit", "short even", "rise", "none", "0.264", "0.889", "148.97", "147.67", "-0.87%", "145.23", "-2.51%", "151.04", "+1.39%", "148.90", "-0.05%", "149.10", "+0.09%", "inside"
   "fit", "short even", "fall", "none", "0.514", "0.800", "169.02", "168.12", "-0.53%", "165.65", "-1.99%", "171.02", "+1.19%", "169.70", "+0.40%", "170.10", "+0.64%", "inside"
   "fit", "met3 even", "rise", "none", "0.117", "0.948", "227.79", "226.75", "-0.46%", "223.99", "-1.67%", "230.45", "+1.17%", "227.60", "-0.08%", "227.70", "-0.04%", "inside"
   "fit", "met3 even", "fall", "none", "0.247", "0.886", "207.30", "206.72", "-0.28%", "204.07", "-1.56%", "210.17", "+1.38%", "207.80", "+0.24%", "208.00", "+0.34%", "inside"
   "fit", "ring stage", "rise", "none", "0.017", "0.987", "117.30", "117.25", "-0.04%", "116.89", "-0.35%", "118.15", "+0.73%", "118.00", "+0.60%", "118.00", "+0.60%", "inside"
   "fit", "ring stage", "fall", "none", "0.017", "0.987", "109.84", "109.72", "-0.11%", "109.42", "-0.38%", "114.00", "+3.79%", "114.00", "+3.79%", "114.00", "+3.79%", "inside"
   "fit", "mid no lump", "rise", "none", "0.662", "0.740", "189.08", "187.56", "-0.81%", "177.40", "-6.18%", "196.47", "+3.91%", "186.00", "-1.63%", "188.50", "-0.31%", "inside"
   "fit", "mid no lump", "fall", "none", "1.364", "0.548", "196.40", "195.17", "-0.63%", "187.14", "-4.71%", "203.72", "+3.73%", "195.80", "-0.31%", "197.70", "+0.66%", "outside"
   "unseen", "statement example", "rise", "none", "0.332", "0.788", "190.51", "189.06", "-0.76%", "180.58", "-5.21%", "199.06", "+4.49%", "189.20", "-0.69%", "190.30", "-0.11%", "inside"
   "unseen", "statement example", "fall", "none", "0.704", "0.589", "192.91", "191.51", "-0.73%", "183.90", "-4.67%", "201.76", "+4.59%", "192.30", "-0.32%", "193.60", "+0.36%", "outside"
   "unseen", "wire dominated lump", "rise", "none", "1.477", "0.242", "698.47", "696.57", "-0.27%", "562.36", "-19.49%", "819.53", "+17.33%", "674.70", "-3.40%", "593.40", "-15.04%", "outside"
   "unseen", "wire dominated lump", "fall", "none", "3.372", "0.156", "592.15", "591.75", "-0.07%", "550.39", "-7.05%", "678.37", "+14.56%", "601.70", "+1.61%", "554.00", "-6.44%", "outside"
   "unseen", "wire dominated no lump", "rise", "none", "2.684", "0.286", "719.63", "716.67", "-0.41%", "611.02", "-15.09%", "804.94", "+11.85%", "686.00", "-4.67%", "629.70", "-12.50%", "outside"
   "unseen", "wire dominated no lump", "fall", "none", "6.111", "0.210", "633.22", "632.47", "-0.12%", "602.20", "-4.90%", "694.54", "+9.68%", "623.00", "-1.61%", "606.30", "-4.25%", "outside"
   "unseen", "mixed met3 met2", "rise", "none", "0.453", "0.902", "325.57", "324.10", "-0.45%", "314.97", "-3.25%", "333.27", "+2.36%", "324.60", "-0.30%", "325.40", "-0.05%", "inside"
   "unseen", "mixed met3 met2", "fall", "none", "1.025", "0.767", "258.55", "257.22", "-0.51%", "248.33", "-3.95%", "267.64", "+3.52%", "256.50", "-0.79%", "258.80", "+0.10%", "inside"
   "unseen", "mixed met2 met3", "rise", "none", "0.376", "0.755", "286.99", "285.61", "-0.48%", "266.91", "-7.00%", "307.38", "+7.10%", "281.70", "-1.84%", "284.90", "-0.73%", "inside"
   "unseen", "mixed met2 met3", "fall", "none", "0.825", "0.474", "243.15", "241.40", "-0.72%", "224.90", "-7.50%", "265.37", "+9.14%", "241.30", "-0.76%", "241.50", "-0.68%", "outside"
   "unseen", "no lump", "rise", "none", "1.063", "0.589", "262.33", "260.65", "-0.64%", "234.69", "-10.54%", "281.28", "+7.23%", "253.20", "-3.48%", "256.40", "-2.26%", "outside"
   "unseen", "no lump", "fall", "none", "2.252", "0.369", "246.97", "245.88", "-0.44%", "231.39", "-6.31%", "266.44", "+7.88%", "246.40", "-0.23%", "241.70", "-2.13%", "outside"
   "unseen", "zero tx", "rise", "none", "0.399", "0.975", "226.79", "225.71", "-0.48%", "222.02", "-2.11%", "225.25", "-0.68%", "226.30", "-0.22%", "226.40", "-0.17%", "inside"
   "unseen", "zero tx", "fall", "none", "0.845", "0.946", "210.45", "210.08", "-0.17%", "206.59", "-1.83%", "209.37", "-0.51%", "210.90", "+0.21%", "211.30", "+0.40%", "inside"
   "unseen", "zero rx", "rise", "none", "0.082", "0.951", "193.31", "192.24", "-0.56%", "190.22", "-1.60%", "195.03", "+0.89%", "193.10", "-0.11%", "193.20", "-0.06%", "inside"
   "unseen", "zero rx", "fall", "none", "0.173", "0.896", "190.60", "189.84", "-0.40%", "188.15", "-1.28%", "192.24", "+0.86%", "191.20", "+0.31%", "191.30", "+0.37%", "inside"
   "unseen", "clkinv ring stage", "rise", "none", "0.018", "0.987", "112.71", "112.60", "-0.09%", "112.23", "-0.42%", "113.61", "+0.80%", "113.40", "+0.61%", "113.40", "+0.61%", "inside"
   "unseen", "clkinv ring stage", "fall", "none", "0.017", "0.987", "106.14", "106.00", "-0.13%", "105.68", "-0.43%", "110.47", "+4.08%", "110.30", "+3.92%", "110.30", "+3.92%", "inside"
   "unseen", "clkinv long", "rise", "none", "0.754", "0.676", "265.37", "264.99", "-0.15%", "237.75", "-10.41%", "287.82", "+8.46%", "257.00", "-3.15%", "261.60", "-1.42%", "outside"
   "unseen", "clkinv long", "fall", "none", "0.720", "0.666", "258.74", "258.45", "-0.11%", "233.52", "-9.75%", "288.91", "+11.66%", "254.70", "-1.56%", "257.60", "-0.44%", "outside"
   "unseen", "nand3 driver", "rise", "B&C", "0.101", "0.953", "331.49", "330.47", "-0.31%", "324.91", "-1.99%", "334.66", "+0.95%", "330.10", "-0.42%", "330.20", "-0.39%", "inside"
   "unseen", "nand3 driver", "fall", "B&C", "0.098", "0.954", "310.09", "309.53", "-0.18%", "305.34", "-1.53%", "328.29", "+5.87%", "322.90", "+4.13%", "323.00", "+4.16%", "inside"
   "unseen", "mux2 driver", "rise", "!A1&!S", "0.070", "0.965", "472.44", "472.00", "-0.09%", "467.52", "-1.04%", "476.74", "+0.91%", "473.00", "+0.12%", "473.10", "+0.14%", "inside"
   "unseen", "mux2 driver", "fall", "A1&!S", "0.146", "0.934", "495.94", "494.36", "-0.32%", "489.84", "-1.23%", "491.65", "-0.87%", "495.90", "-0.01%", "496.10", "+0.03%", "inside"
   "unseen", "slow input", "rise", "none", "0.598", "0.713", "256.49", "253.20", "-1.28%", "239.70", "-6.55%", "266.74", "+4.00%", "251.00", "-2.14%", "253.90", "-1.01%", "inside"
   "unseen", "slow input", "fall", "none", "1.251", "0.498", "297.87", "293.04", "-1.62%", "283.67", "-4.77%", "307.20", "+3.13%", "294.60", "-1.10%", "296.40", "-0.49%", "outside"
   "unseen", "a22oi short to clkinv", "rise", "A1&!A2&B2", "0.005", "0.997", "443.43", "441.35", "-0.47%", "440.47", "-0.67%", "434.64", "-1.98%", "434.50", "-2.01%", "434.50", "-2.01%", "inside"
   "unseen", "a22oi short to clkinv", "fall", "A1&!A2&B2", "0.014", "0.992", "154.63", "154.28", "-0.22%", "153.90", "-0.47%", "171.55", "+10.94%", "171.20", "+10.72%", "171.20", "+10.72%", "inside"
   "unseen", "nand3 b to buf", "rise", "A&C", "0.004", "0.998", "171.32", "170.97", "-0.21%", "170.94", "-0.22%", "173.86", "+1.48%", "174.00", "+1.56%", "174.00", "+1.56%", "inside"
   "unseen", "nand3 b to buf", "fall", "A&C", "0.004", "0.997", "154.58", "154.83", "+0.16%", "154.81", "+0.15%", "161.22", "+4.30%", "161.30", "+4.35%", "161.30", "+4.35%", "inside"
   "unseen", "nand3 c to clkinv", "rise", "A&B", "0.050", "0.974", "258.44", "257.76", "-0.26%", "255.46", "-1.15%", "259.03", "+0.23%", "257.70", "-0.29%", "257.80", "-0.25%", "inside"
   "unseen", "nand3 c to clkinv", "fall", "A&B", "0.049", "0.973", "225.64", "226.46", "+0.36%", "224.81", "-0.37%", "240.89", "+6.76%", "239.00", "+5.92%", "239.00", "+5.92%", "inside"
   "unseen", "mux a0 to nand b", "rise", "!A1&!S", "0.162", "0.923", "297.76", "296.67", "-0.37%", "293.16", "-1.55%", "300.28", "+0.85%", "299.00", "+0.42%", "299.20", "+0.48%", "inside"
   "unseen", "mux a0 to nand b", "fall", "A1&!S", "0.270", "0.896", "401.27", "397.25", "-1.00%", "396.79", "-1.12%", "395.93", "-1.33%", "403.30", "+0.51%", "403.50", "+0.56%", "inside"
   "unseen", "mux a1 to a22oi a2", "rise", "!A0&S", "0.053", "0.975", "378.89", "378.62", "-0.07%", "375.99", "-0.77%", "380.55", "+0.44%", "378.90", "+0.00%", "379.00", "+0.03%", "inside"
   "unseen", "mux a1 to a22oi a2", "fall", "A0&S", "0.111", "0.958", "448.95", "447.51", "-0.32%", "442.22", "-1.50%", "444.06", "-1.09%", "445.50", "-0.77%", "445.50", "-0.77%", "inside"
   "unseen", "mux s to mux s", "rise", "A0&!A1", "0.163", "0.923", "344.12", "343.35", "-0.22%", "340.03", "-1.19%", "346.71", "+0.75%", "346.10", "+0.58%", "346.30", "+0.63%", "inside"
   "unseen", "mux s to mux s", "fall", "A0&!A1", "0.270", "0.890", "422.40", "418.93", "-0.82%", "416.67", "-1.36%", "417.43", "-1.18%", "424.20", "+0.43%", "424.40", "+0.47%", "inside"
   "unseen", "mux a0 lumped", "rise", "!A1&!S", "0.000", "1.000", "254.27", "253.81", "-0.18%", "253.47", "-0.31%", "252.41", "-0.73%", "254.30", "+0.01%", "no path", "no path", "inside"
   "unseen", "mux a0 lumped", "fall", "A1&!S", "0.000", "1.000", "369.45", "367.75", "-0.46%", "367.50", "-0.53%", "362.69", "-1.83%", "369.10", "-0.09%", "no path", "no path", "inside"
   "unseen", "a22oi a1 to nand c", "rise", "A2&B1&!B2", "0.010", "0.995", "594.03", "595.11", "+0.18%", "594.26", "+0.04%", "596.65", "+0.44%", "596.00", "+0.33%", "596.00", "+0.33%", "inside"
   "unseen", "a22oi a1 to nand c", "fall", "A2&!B1&!B2", "0.029", "0.987", "231.61", "231.32", "-0.12%", "230.64", "-0.42%", "237.04", "+2.35%", "236.40", "+2.07%", "236.40", "+2.07%", "inside"
   "unseen", "a22oi b2 to a22oi b1", "rise", "A1&!A2&B1", "0.002", "0.999", "721.99", "721.64", "-0.05%", "721.35", "-0.09%", "722.64", "+0.09%", "722.70", "+0.10%", "722.70", "+0.10%", "inside"
   "unseen", "a22oi b2 to a22oi b1", "fall", "A1&!A2&B1", "0.006", "0.997", "264.01", "264.20", "+0.07%", "263.94", "-0.03%", "267.19", "+1.20%", "267.00", "+1.13%", "267.00", "+1.13%", "inside"
   "unseen", "a22oi a2 slow to clkinv", "rise", "A1&B1&!B2", "0.008", "0.995", "741.69", "739.61", "-0.28%", "738.16", "-0.48%", "729.50", "-1.64%", "729.00", "-1.71%", "729.00", "-1.71%", "inside"
   "unseen", "a22oi a2 slow to clkinv", "fall", "A1&!B1&!B2", "0.023", "0.989", "293.14", "292.80", "-0.11%", "291.55", "-0.54%", "309.40", "+5.55%", "309.50", "+5.58%", "309.50", "+5.58%", "inside"
   "unseen", "buf to mux a0", "rise", "none", "0.530", "0.765", "186.68", "185.26", "-0.76%", "176.36", "-5.53%", "193.92", "+3.88%", "184.60", "-1.11%", "186.30", "-0.20%", "inside"
   "unseen", "buf to mux a0", "fall", "none", "1.091", "0.569", "193.35", "192.14", "-0.62%", "184.59", "-4.53%", "200.14", "+3.51%", "192.40", "-0.49%", "194.10", "+0.39%", "outside"
   "unseen", "clkinv short to mux a1", "rise", "none", "0.021", "0.994", "61.33", "61.07", "-0.44%", "60.75", "-0.95%", "60.90", "-0.72%", "61.40", "+0.11%", "61.40", "+0.11%", "inside"
   "unseen", "clkinv short to mux a1", "fall", "none", "0.019", "0.994", "52.03", "51.76", "-0.51%", "51.49", "-1.04%", "52.25", "+0.42%", "52.70", "+1.29%", "52.70", "+1.29%", "inside"
   "unseen", "buf to ebufn a", "rise", "none", "0.117", "0.940", "216.38", "215.38", "-0.46%", "212.25", "-1.91%", "219.15", "+1.28%", "216.10", "-0.13%", "216.20", "-0.08%", "inside"
   "unseen", "buf to ebufn a", "fall", "none", "0.247", "0.869", "202.43", "201.92", "-0.25%", "198.85", "-1.77%", "205.12", "+1.33%", "202.60", "+0.08%", "202.90", "+0.23%", "inside"
   "unseen", "clkinv to ebufn te b", "rise", "none", "0.200", "0.898", "125.20", "125.10", "-0.08%", "122.13", "-2.45%", "127.77", "+2.06%", "125.30", "+0.08%", "125.40", "+0.16%", "inside"
   "unseen", "clkinv to ebufn te b", "fall", "none", "0.189", "0.897", "119.06", "118.82", "-0.20%", "116.17", "-2.43%", "123.71", "+3.91%", "120.80", "+1.46%", "121.00", "+1.63%", "inside"
   "unseen", "buf short to buf", "rise", "none", "0.094", "0.963", "108.95", "107.80", "-1.05%", "107.23", "-1.58%", "109.00", "+0.04%", "109.00", "+0.05%", "109.00", "+0.05%", "inside"
   "unseen", "buf short to buf", "fall", "none", "0.144", "0.953", "142.45", "142.46", "+0.01%", "141.33", "-0.78%", "143.20", "+0.53%", "143.30", "+0.60%", "143.30", "+0.60%", "inside"
   "unseen", "nand3 short to buf", "rise", "B&C", "0.008", "0.996", "151.49", "151.04", "-0.30%", "150.68", "-0.54%", "151.47", "-0.01%", "154.90", "+2.25%", "154.90", "+2.25%", "inside"
   "unseen", "nand3 short to buf", "fall", "B&C", "0.007", "0.997", "119.56", "119.18", "-0.31%", "118.73", "-0.69%", "123.16", "+3.01%", "127.40", "+6.56%", "127.40", "+6.56%", "inside"
   "unseen", "a22oi b1 to a22oi b2", "rise", "A1&!A2&B2", "0.007", "0.997", "450.70", "450.75", "+0.01%", "450.13", "-0.13%", "451.04", "+0.07%", "451.10", "+0.09%", "451.10", "+0.09%", "inside"
   "unseen", "a22oi b1 to a22oi b2", "fall", "A1&!A2&B2", "0.021", "0.990", "174.58", "174.49", "-0.05%", "174.03", "-0.31%", "177.37", "+1.60%", "177.10", "+1.44%", "177.10", "+1.44%", "inside"
   "unseen", "a22oi weak long to clkinv", "rise", "A2&B1&!B2", "0.043", "0.980", "1610.68", "1597.80", "-0.80%", "1586.28", "-1.52%", "1593.63", "-1.06%", "1582.90", "-1.72%", "1583.00", "-1.72%", "inside"
   "unseen", "a22oi weak long to clkinv", "fall", "A2&!B1&!B2", "0.121", "0.946", "580.60", "579.72", "-0.15%", "569.02", "-2.00%", "611.63", "+5.34%", "598.50", "+3.08%", "599.00", "+3.17%", "inside"
   "unseen", "ebufn statement example", "rise", "!TE_B", "0.039", "0.973", "866.65", "864.88", "-0.20%", "858.63", "-0.93%", "878.79", "+1.40%", "868.80", "+0.25%", "868.90", "+0.26%", "inside"
   "unseen", "ebufn statement example", "fall", "!TE_B", "0.114", "0.920", "434.16", "433.30", "-0.20%", "426.17", "-1.84%", "448.58", "+3.32%", "436.90", "+0.63%", "437.30", "+0.72%", "inside"
   "unseen", "ebufn short to clkinv", "rise", "!TE_B", "0.004", "0.996", "278.56", "277.29", "-0.46%", "277.50", "-0.38%", "276.81", "-0.63%", "277.60", "-0.34%", "277.60", "-0.34%", "inside"
   "unseen", "ebufn short to clkinv", "fall", "!TE_B", "0.011", "0.991", "218.44", "217.50", "-0.43%", "217.31", "-0.52%", "225.77", "+3.36%", "227.90", "+4.33%", "227.90", "+4.33%", "inside"
   "unseen2", "buf long to nand b", "rise", "none", "2.010", "0.324", "557.01", "554.61", "-0.43%", "467.69", "-16.04%", "627.56", "+12.67%", "532.30", "-4.44%", "494.30", "-11.26%", "outside"
   "unseen2", "buf long to nand b", "fall", "none", "4.550", "0.219", "487.19", "486.48", "-0.15%", "459.08", "-5.77%", "541.60", "+11.17%", "484.20", "-0.61%", "463.60", "-4.84%", "outside"
   "unseen2", "buf long no rx to clkinv", "rise", "none", "0.997", "0.593", "260.28", "258.16", "-0.82%", "232.50", "-10.67%", "280.22", "+7.66%", "250.50", "-3.76%", "253.70", "-2.53%", "outside"
   "unseen2", "buf long no rx to clkinv", "fall", "none", "2.111", "0.379", "242.55", "241.19", "-0.56%", "227.09", "-6.37%", "266.09", "+9.71%", "244.10", "+0.64%", "239.70", "-1.18%", "outside"
   "unseen2", "clkinv long ring stage", "rise", "none", "0.906", "0.580", "347.22", "345.88", "-0.39%", "298.84", "-13.93%", "383.18", "+10.36%", "330.60", "-4.79%", "333.50", "-3.95%", "outside"
   "unseen2", "clkinv long ring stage", "fall", "none", "0.866", "0.573", "332.18", "331.39", "-0.24%", "290.53", "-12.54%", "386.53", "+16.36%", "328.90", "-0.99%", "327.40", "-1.44%", "outside"
   "unseen2", "clkinv very long no rx", "rise", "none", "1.006", "0.583", "346.01", "344.47", "-0.44%", "298.60", "-13.70%", "382.69", "+10.60%", "329.10", "-4.89%", "332.60", "-3.88%", "outside"
   "unseen2", "clkinv very long no rx", "fall", "none", "0.960", "0.577", "330.57", "329.64", "-0.28%", "289.96", "-12.28%", "385.85", "+16.72%", "328.00", "-0.78%", "327.80", "-0.84%", "outside"
   "unseen2", "nand3 long to buf", "rise", "B&C", "0.252", "0.895", "569.55", "568.55", "-0.18%", "544.85", "-4.34%", "591.48", "+3.85%", "568.90", "-0.11%", "570.80", "+0.22%", "inside"
   "unseen2", "nand3 long to buf", "fall", "B&C", "0.245", "0.894", "556.86", "556.40", "-0.08%", "536.97", "-3.57%", "591.04", "+6.14%", "565.10", "+1.48%", "567.10", "+1.84%", "inside"
   "unseen2", "mux a1 long to nand a", "rise", "!A0&S", "0.535", "0.733", "547.74", "546.44", "-0.24%", "504.63", "-7.87%", "584.64", "+6.74%", "535.30", "-2.27%", "543.00", "-0.87%", "inside"
   "unseen2", "mux a1 long to nand a", "fall", "A0&S", "1.121", "0.544", "559.82", "554.78", "-0.90%", "524.68", "-6.28%", "590.38", "+5.46%", "555.90", "-0.70%", "562.80", "+0.53%", "outside"
   "unseen2", "mux s met3 to a22oi a2", "rise", "A0&!A1", "0.117", "0.949", "612.00", "611.84", "-0.03%", "603.60", "-1.37%", "620.06", "+1.32%", "612.80", "+0.13%", "613.00", "+0.16%", "inside"
   "unseen2", "mux s met3 to a22oi a2", "fall", "A0&!A1", "0.246", "0.892", "569.86", "566.38", "-0.61%", "560.78", "-1.59%", "567.45", "-0.42%", "570.30", "+0.08%", "570.90", "+0.18%", "inside"
   "unseen2", "buf met3 very long", "rise", "none", "0.472", "0.769", "573.59", "572.42", "-0.20%", "525.13", "-8.45%", "616.22", "+7.43%", "559.50", "-2.46%", "567.80", "-1.01%", "inside"
   "unseen2", "buf met3 very long", "fall", "none", "1.079", "0.484", "390.48", "389.08", "-0.36%", "350.02", "-10.36%", "439.45", "+12.54%", "384.90", "-1.43%", "379.80", "-2.74%", "outside"
   "unseen2", "a22oi long to clkinv", "rise", "A2&B1&!B2", "0.024", "0.988", "1057.15", "1052.12", "-0.48%", "1047.40", "-0.92%", "1040.20", "-1.60%", "1036.00", "-2.00%", "1036.10", "-1.99%", "inside"
   "unseen2", "a22oi long to clkinv", "fall", "A2&!B1&!B2", "0.069", "0.968", "380.01", "379.54", "-0.12%", "375.47", "-1.19%", "401.36", "+5.62%", "397.10", "+4.50%", "397.20", "+4.52%", "inside"
   "unseen2", "buf slow long", "rise", "none", "1.201", "0.467", "427.44", "424.38", "-0.72%", "375.03", "-12.26%", "466.86", "+9.22%", "412.10", "-3.59%", "408.90", "-4.34%", "outside"
   "unseen2", "buf slow long", "fall", "none", "2.557", "0.279", "475.73", "472.14", "-0.76%", "450.92", "-5.22%", "512.51", "+7.73%", "475.70", "-0.01%", "461.40", "-3.01%", "outside"
   "unseen2", "buf zero wires", "rise", "none", "0.000", "1.000", "142.80", "141.92", "-0.62%", "141.93", "-0.61%", "142.28", "-0.36%", "142.40", "-0.28%", "no path", "no path", "inside"
   "unseen2", "buf zero wires", "fall", "none", "0.000", "1.000", "163.22", "163.04", "-0.11%", "163.08", "-0.08%", "162.79", "-0.26%", "163.60", "+0.23%", "no path", "no path", "inside"
   "unseen2", "clkinv zero wires to mux s", "rise", "none", "0.000", "1.000", "82.18", "81.89", "-0.35%", "81.75", "-0.52%", "82.28", "+0.12%", "83.00", "+1.00%", "no path", "no path", "inside"
   "unseen2", "clkinv zero wires to mux s", "fall", "none", "0.000", "1.000", "74.99", "74.74", "-0.33%", "74.57", "-0.56%", "75.73", "+0.98%", "76.60", "+2.15%", "no path", "no path", "inside"
   "unseen2", "clkinv zero tx long rx", "rise", "none", "0.402", "0.921", "193.90", "193.67", "-0.12%", "187.11", "-3.50%", "196.87", "+1.53%", "194.10", "+0.10%", "194.70", "+0.41%", "inside"
   "unseen2", "clkinv zero tx long rx", "fall", "none", "0.383", "0.919", "190.94", "190.68", "-0.14%", "184.48", "-3.38%", "195.89", "+2.59%", "192.10", "+0.61%", "192.80", "+0.97%", "inside"

The worst current-source error is -1.61% (slow_input, fall), against +3.84% before the receiver model and the side states. The two classes that missed at review of the receiver model are inside the bound: the multi-input drivers into clkinv_4 (a22oi_short_to_clkinv -0.18%, nand3_c_to_clkinv -0.14%, fall) and the mux2_4 data inputs into NAND inputs (mux_a0_to_nand_b -1.00%, fall). The current-source delay errs slightly fast on most rows (-0.1% to -1.6%). The largest errors are on the slowest input (0.3 ns); their cause was not isolated.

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

Impact of On-Chip Interconnect on the Performance of 3-D Integrated Circuits With Through-Silicon Vias: Part II found that moving the lumped load toward the driver shortens the delay. ``tests/test_link_gates.py`` moves a 200 fF lump from the receiver end (met2 1800u then 200u) to the driver end (200u then 1800u) of the same 2000 um wire and checks that the delay falls in the deck, in the current-source delay, in equation (1) and in the reduced delay, rise and fall. Its numbers are not compared with the document's.
