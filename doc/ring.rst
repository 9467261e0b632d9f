Ring oscillators
================

A ring is N stages of one inverting cell, and every stage drives the next stage's input through a link: a driver-side wire, a lumped capacitance and an optional receiver-side wire. This is the arrangement of the 21- and 41-stage rings with one through-silicon via a stage in Design Issues and Considerations for Low-Cost 3D TSV IC Technology (ISSCC 2010, paper 7.8, the paragraph on 2D and 3D ring oscillators), with a routed wire in place of the via. N must be odd, and the stage cell must have one input, one output and the function of an inverter (clkinv_4 is the usual choice).

You predict the period of the test chip's rings with::

    eclink ro --stage clkinv_4 --stages 21,41 --link tx=met3:200u,lump=20f

The link is given as ``tx=LAYER:LENGTH[:WIDTH]``, ``lump=C`` and, when the receiver side has a wire, ``rx=LAYER:LENGTH[:WIDTH]``. Without ``--lib`` the command reads ``build/lib/ecl_tt.lib`` when it exists, else the committed ``lib/ecl_tt.lib``, and the first line of the report names the file it read. Lengths and the lump need a SPICE suffix or a unit (``met3:200u``, ``20f``), and a bare number is refused. The steps of the run, each stage pass and each ring deck, are shown on standard error, and the report goes to standard output.

Prediction
----------

The period is T = N (t_rise + t_fall). Each stage delay runs from the stage input at 50% to the next stage's input pin at 50%, through the current-source link model of the link guide. t_rise is taken for a rising edge at the next input and t_fall for a falling one.

In a ring every input edge is the output of the stage before, seen through its link, and not a straight ramp. Such an edge starts slowly and has a long tail, so a stage driven by it is slower than one driven by a ramp of the same 20% to 80% time. On a five-stage clkinv_4 chain with the statement's link, probed at review, a ramp at the transition tables' fixed-point slew gave 221.1 ps a stage pair and a ramp at the slew that the stage really sees 228.0 ps. The link deck of this release driven by the waveform traced at an input of the 21-stage ring deck gives 243.81 ps (125.44 ps to a rising and 118.37 ps to a falling next input), which is the ring's 243.8 ps. The prediction therefore drives each stage with the waveform that the model itself gives at the next input pin, and repeats until that waveform repeats.

Passes
^^^^^^

.. list-table::
   :header-rows: 1

   * - Pass
     - Stage input
     - Driver
   * - 1
     - straight ramps at the slews that settle the transition tables at the stage's whole load (s_r = rise_transition(s_f, C), s_f = fall_transition(s_r, C), from 0.1 ns, at most 10 iterations)
     - held-output run driven by the ramps, Cout fitted to the library's delay table
   * - 2 and later
     - the waveforms that the previous pass gave at the next input pin, one an edge
     - held-output run driven by those waveforms, with the Cout of pass 1

A pass solves the link for both edges at the next input, with the receiver's two-piece capacitance at its own output load (the link and the next receiver's charge over the swing), and traces the receiver pin to 99.9% of its swing. The passes end when neither delay moves by 0.1% or more from the pass before. Waveforms that have not repeated after 8 passes are refused with an error that names the run folder, and no period is given. The statement's ring and the ring cases below settle in 4 passes.

Mapping of a waveform onto the driver
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The waveform is kept as its times at 46 levels of its swing and at both rails, with the levels closer near the rails (0.5%, 1%, 2%, 3%, 5%, then every 2.5% from 7.5% to 92.5%, then 95% to 99.9%), each at its first crossing. The held-output run takes these points as the input of every copy of the stage cell, while each output is held at one of 19 levels, so its current table holds the driver's response to that very edge. The input crossing of the table is the waveform's own crossing of the input threshold.

Cout, the output capacitance that a held output leaves out, is fitted once, in pass 1, where the input is a straight ramp as in the library, and kept. The library's delay tables hold ramp-driven delays, so a Cout fitted again to them with a waveform-driven table pulls every delay back to that of a ramp: done so, the statement's ring came out at 220.75 ps a stage pair (-9.45%).

The mapping is checked on one stage of the statement's ring in ``tests/test_ro_gate.py``: the stage model driven by the settled waveforms, and the link deck driven by the same waveforms as PWL sources, both with the receiver's output open, must agree within 2% on both edges. ``tests/test_waveform.py`` checks the kept levels against an RC exponential (20% to 80% in tau ln 4, 50% in tau ln 2).

Ring deck
---------

With ``--simulate`` every ring is also run in ngspice. The deck contains N copies of the extracted stage netlist and N links, each of 20 pi segments as in the link deck. Stage k takes node ``n<k>``. An ``.ic`` sets the inputs to alternate levels, so that ``n0`` and the last input are both high and the ring cannot rest. The period is the mean of the last 4 of the first 5 periods at ``n0``, from its rising 50% crossings, and only ``v(n0)`` is saved. A ring started from alternate levels runs at its own period from the first period on (in the CI run of commit 4494eaf the first 8 periods of each of the six rings of the gate agreed within 0.0002%), so only the first period is left out of the mean. The run lasts 7 predicted periods. The sixth rising crossing, the last one measured, comes about 5.5 ring periods after the start, so it stays inside the run with 0.89 of a predicted period to spare for a ring that is 1/0.9 times slower than predicted, the slowest that the 10% bound passes. A ring whose crossings are missing does not oscillate, and a ring whose last two periods differ by more than 1% has not settled. Both are errors that name the run folder, and no period is reported for them. A run longer than 100000 steps of 5 ps is refused before it starts.

The rings run in parallel threads, one ngspice thread each, under ``build/ro/ring_<cell>_<N>_<link>`` (``-j`` sets the number at once).

Gate
----

``tests/cases/ro/rings.csv`` holds the ring cases: the statement's two rings (clkinv_4, ``tx=met3:200u,lump=20f``, 21 and 41 stages) and four more, written and committed before the prediction ran on them, and three short rings (section Short rings). Every case must be within 10% of its ring deck, and the goal is 3%. ``tests/test_ro_gate.py`` checks this in every CI run on the committed library ``lib/ecl_tt.lib``, writes ``build/ro/rings.csv`` and fails CI when a ring misses. The statement's two rings are run by one ``eclink ro --simulate --measured`` command under ``build/ro/cli``, and the gate judges that command's own prediction and ring decks, so that no pass or deck runs twice. The same run's standard error must show the table slews, one line for each stage pass and one for each ring deck, each naming a folder that the run wrote.

Run: ``tests/test_ro_gate.py`` on the committed library ``lib/ecl_tt.lib`` (2026-12-21, two cores under ``taskset -c 6,7``, 638 s for the whole gate).

.. list-table::
   :header-rows: 1

   * - Case
     - Link
     - Stages
     - Predicted
     - Simulated
     - Error
   * - statement_21
     - tx=met3:200u, lump=20f
     - 21
     - 5.0554 ns
     - 5.1196 ns
     - -1.25%
   * - statement_41
     - tx=met3:200u, lump=20f
     - 41
     - 9.8701 ns
     - 9.9954 ns
     - -1.25%
   * - met2_long_small_lump
     - tx=met2:500u, lump=5f
     - 31
     - 9.0972 ns
     - 9.2191 ns
     - -1.32%
   * - met3_receiver_wire
     - tx=met3:300u, lump=30f, rx=met3:200u
     - 15
     - 6.0371 ns
     - 6.0732 ns
     - -0.59%
   * - met2_short_large_lump
     - tx=met2:100u, lump=60f
     - 25
     - 9.5633 ns
     - 9.6504 ns
     - -0.90%
   * - met2_both_wires
     - tx=met2:250u, lump=10f, rx=met2:250u
     - 19
     - 5.9920 ns
     - 6.0654 ns
     - -1.21%

Every case of the table above is within the 3% goal. With ramp-driven stages (the release before) the statement's rings were -9.46%. The prediction is still fast by 0.6% to 1.3% on every case. In a probe of this release on the statement's ring, with the stage model and the link deck both driven by the waveform traced in the ring deck, the delays agreed within 0.1% (125.34 ps against 125.44 ps, 118.29 ps against 118.37 ps) while the model's receiver-pin edge was 2% faster between the slew thresholds (104.35 ps against 106.65 ps on the rise, 101.12 ps against 103.12 ps on the fall). The passes carry that faster edge into the next stage, which is the measured cause of the remaining error. On a ramp-driven link with a plain capacitor in place of the receiver netlist, the model's slew is within 1.3% of the deck's, so most of the 2% is the two-piece receiver.

Short rings
-----------

Three rings of the other class, a few stages of clkinv_4 with almost no wire, so that the next stage's input is most of each stage's load, were written into ``tests/cases/ro/rings.csv`` and committed before the prediction ran on them. Run: ``tests/test_ro_gate.py`` on ``lib/ecl_tt.lib``, 2026-12-21, five cores under ``taskset -c 0-4``.

.. list-table::
   :header-rows: 1

   * - Case
     - Link
     - Stages
     - Predicted
     - Simulated
     - Error
   * - short_met2_7
     - tx=met2:20u, lump=0f
     - 7
     - 0.5627 ns
     - 0.5966 ns
     - -5.67%
   * - short_met3_9
     - tx=met3:40u, lump=2f
     - 9
     - 0.8849 ns
     - 0.9204 ns
     - -3.85%
   * - short_rx_11
     - tx=met2:10u, lump=0f, rx=met2:30u
     - 11
     - 0.9623 ns
     - 1.0181 ns
     - -5.48%

All three are within the 10% bound of the gate and outside the 3% goal, so the goal of this class stands in ``signoff/pending``. A probe of short_met2_7 (the gate's mapping check on that ring's own prediction) drove one stage in the model and in the link deck with the model's settled waveforms, the receiver outputs open as in a link deck. The model was within -0.80% of the deck on the rise (40.90 ps against 41.23 ps) and -0.46% on the fall (38.88 ps against 39.06 ps), so the single stage's mapping is not the cause. The deck's stage pair there is 80.29 ps, while the ring deck's period gives 85.23 ps a stage pair, 6% more. In the ring each receiver also switches and drives the next stage, and the model carries that only through the two-piece receiver capacitance at the receiver's output load, from tables measured with straight ramps. Which part of that 6% the receiver's own switching takes, and which the difference between the model's waveform and the ring's, was not measured apart in this release.

Measured frequencies
--------------------

With ``--measured FILE.csv`` you print measured frequencies beside the prediction (and the simulation, with ``--simulate``). The file has the header ``stages,link,frequency_hz``, and lines that begin with ``#`` are comments. A link contains commas, so it must be quoted (``21,"tx=met3:200u,lump=20f",FREQUENCY``). ``tests/cases/ro/frequencies.csv`` shows the layout. Its values lie close to the simulated rings and are test input, not measurements, because the tests use simulated values only.

A row is shown when its stage count is one of ``--stages`` and its link is the same wire and lump as ``--link``, however the numbers are spelled (``200um`` and ``0.02p`` match ``200u`` and ``20f``). A wrong header, a missing field, a frequency that is not a positive number, a link that cannot be read, or a second row for the same stage count and link fails with the file and line.
