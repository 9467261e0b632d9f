Ring oscillators
================

A ring is N stages of one inverting cell, and every stage drives the next stage's input through a link: a driver-side wire, a lumped capacitance and an optional receiver-side wire. This is the arrangement of the 21- and 41-stage rings with one through-silicon via a stage in Design Issues and Considerations for Low-Cost 3D TSV IC Technology (ISSCC 2010, paper 7.8, the paragraph on 2D and 3D ring oscillators), with a routed wire in place of the via. N must be odd, and the stage cell must have one input, one output and the function of an inverter (clkinv_4 is the usual choice).

You predict the period of the test chip's rings with::

    eclink ro --stage clkinv_4 --stages 21,41 --link tx=met3:200u,lump=20f

The link is given as ``tx=LAYER:LENGTH[:WIDTH]``, ``lump=C`` and, when the receiver side has a wire, ``rx=LAYER:LENGTH[:WIDTH]``. The library defaults to ``build/lib/ecl_tt.lib``.

Prediction
----------

The period is T = N (t_rise + t_fall). Each stage delay is the current-source delay of the link from the stage input at 50% to the next stage's input pin at 50%, which is the delay that ``eclink link`` judges. t_rise is taken for a rising edge at the next input and t_fall for a falling one.

The input slew of a stage follows from the stage cell's own transition tables at the stage's whole load, which is the wire and lump capacitance plus the next input's pin capacitance. A rising input is the output rise that a falling input caused one stage earlier, so the rising slew s_r and the falling slew s_f must satisfy s_r = rise_transition(s_f, C) and s_f = fall_transition(s_r, C). Both start at 0.1 ns (``--slew-start``) and are iterated until neither moves by 0.1% or more in one step. Slews that have not settled after 10 iterations are refused with an error. Each settled slew then drives one held-output run of the stage cell, and the current table of the edge that this slew drives gives that edge's delay. The prediction reads only the library and these two runs.

Ring deck
---------

With ``--simulate`` every ring is also run in ngspice. The deck contains N copies of the extracted stage netlist and N links, each of 20 pi segments as in the link deck. Stage k takes node ``n<k>``. An ``.ic`` sets the inputs to alternate levels, so that ``n0`` and the last input are both high and the ring cannot rest. The run lasts 12 predicted periods, and the period is the mean of the last 4 of the first 8 periods at ``n0``, from its rising 50% crossings. A ring whose crossings are missing does not oscillate, and a ring whose last two periods differ by more than 1% has not settled. Both are errors that name the run folder, and no period is reported for them. A run longer than 100000 steps of 5 ps is refused before it starts.

The rings run in parallel threads, one ngspice thread each, under ``build/ro/ring_<cell>_<N>`` (``-j`` sets the number at once).

Gate
----

The predicted period must be within 10% of the ring deck at 21 and 41 stages for clkinv_4 with ``tx=met3:200u,lump=20f``. ``tests/test_ro_gate.py`` checks this in every CI run on the fresh library, writes ``build/ro/rings.csv`` and fails CI when a ring misses.

The table below is from the run of ``tests/test_ro_gate.py`` on the fresh library of the receiver release (2026-12-20, 8 cores, shared with other tests), in which the receiver of every stage takes its two-piece receiver capacitance. With the library pin capacitance (2026-12-19) the prediction was 4.7337 ns and 9.2420 ns (-7.54%).

.. list-table::
   :header-rows: 1

   * - Stages
     - Predicted
     - Simulated
     - Error
     - Ring run
   * - 21
     - 4.6353 ns
     - 5.1196 ns
     - -9.46%
     - 45.5 s
   * - 41
     - 9.0499 ns
     - 9.9954 ns
     - -9.46%
     - 226.1 s

The receiver takes less charge before its threshold than its pin capacitance, so each stage delay fell and the prediction moved further from the ring. The prediction is fast by the same share at both lengths. In the first release's run, ``eclink link --driver clkinv_4 --tx met3:200u --lump 20f --rx met3:0u --load clkinv_4:A --deck`` at slews of 0.091 ns and 0.0939 ns gave deck delays of 113.13 ps (rise) and 107.56 ps (fall), so one link driven by a straight ramp takes 220.7 ps for both edges, while a stage of the simulated rings takes 243.8 ps. The current-source delay is within 4% of that deck. The ring differs from the deck in two ways: every input edge is a cell output through the link instead of a straight ramp, and every receiver drives a loaded link instead of an open output. The prediction of this release loads each receiver with the next stage but still drives each stage with a straight ramp, and the miss is inside the 10% gate.

Measured frequencies
--------------------

With ``--measured FILE.csv`` you print measured frequencies beside the prediction (and the simulation, with ``--simulate``). The file has the header ``stages,link,frequency_hz``, and lines that begin with ``#`` are comments. A link contains commas, so it must be quoted (``21,"tx=met3:200u,lump=20f",FREQUENCY``). ``tests/cases/ro/frequencies.csv`` shows the layout. Its values lie close to the simulated rings and are test input, not measurements, because the tests use simulated values only.

A row is shown when its stage count is one of ``--stages`` and its link is the same wire and lump as ``--link``, however the numbers are spelled (``200um`` and ``0.02p`` match ``200u`` and ``20f``). A wrong header, a missing field, a frequency that is not a positive number, a link that cannot be read, or a second row for the same stage count and link fails with the file and line.
