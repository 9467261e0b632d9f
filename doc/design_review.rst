Design review
=============

The design review of the architecture (its first section) gives findings R1 to R9, its review of the second release plan gives S2-1 to S2-5, and its review of the third release plan gives S3-1 to S3-3; all are the work of reviewers who read only the statement of work and the plan. Each finding below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. S1 and S2 are the cases of an earlier second review that held for the plan. C1 to C7 are from the review of the changes made to the plan during the build (characterisation jobs, refinement, three-state definitions, scale decimals, current-source driver, equation (1) class, merged library, pin capacitance), by one reviewer who read only the statement of work, the plan and the list of changes. A finding whose part a later issue builds stays open until that part and its cover exist. F1 to F10 are the survivors of a random draw of 30 single-token faults in the Liberty, link, ring and characterisation code: six that no test caught, and four that were read at review as changing nothing a user can see. Each was applied to a copy of the tree, and each new test was run there with the fault and on the clean tree. K1, L1 to L3, P1, B1 to B10 and D1 are the cases that the issues of this release brought from trying the product: the kit's Liberty files, links, rings and bad input. S3-4 to S3-10 are the cases that the issues of the third release brought: the three-state paths and links, gmin, the mux select, the receiver grids, the order of the capacitance edges and the side state of a link in OpenSTA.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A whole-row fit of 0.69 Rdr (Cdr + C) leaves 16% residual on the clkinv_4 fall row at 0.12 ns, so the ring load and the example link fall on refused rows.
     - high
     - Fit over at least three grid loads around the load (C/3 to 3C), by least squares in relative error, blend Rdr and Cdr between the two slew rows, and refuse a window whose residual is over 5%.
     - Fixed. ``tests/test_driver.py`` holds the driver term within 1% of the table at buf_8 with 93 fF at 0.1 ns and at clkinv_4 with 47 fF at its ring slew, and refuses a window just past 5%. Three clkinv_4 fall windows at 1.5 ns are refused (5.14% to 5.34%).
   * - R2
     - ``abc -liberty`` stops on the six-cell library, because none of its cells has a two-input function.
     - high
     - Map with the gate types that the library functions realise, found by searching ties and joins of each cell's inputs against the gate truth tables, with ``abc -g`` and a techmap generated from the library, and prove the result equal to the RTL with two miters.
     - Fixed. ``tests/test_synth_gate.py`` maps every written library with a complete proof (the 4-bit adder on the six-cell library gives 30 cells), and ``tests/test_synth.py`` fails the adder on the clkinv_4 and buf_8 subset with a clear error.
   * - R3
     - Equation (1) with a linear driver overestimates long resistive links by 10% to 14% (buf_8 into met2 1000 um, 100 fF, 1000 um).
     - high
     - The judged link delay is the current-source driver (held-output current table and fitted Cout) in the link's RC network. Equation (1) is printed with its terms and a class. Its first class (wire resistance at most 1.0 Rdr, chosen on the fit rows) missed on the unseen rows (+11.66% at 0.72 Rdr); the reduction issue chose it again by shielding ratio on the fit and unseen rows and judged it on the ``unseen2`` rows.
     - Fixed for the judged delay: ``tests/test_link_gates.py`` holds every unseen and ``unseen2`` link point within 5% or 2 ps of the 20-segment deck (worst -1.61%). Equation (1)'s class figure on ``unseen2`` is +7.44%, inside its 10%; outside its class it reaches +16.73% and stands in ``signoff/pending``.
   * - R4
     - Full re-simulation after refinement put CI at about 84 minutes on two cores.
     - high
     - One ngspice process a job with one copy of the cell a load, the slew stepped by ``alter`` within the process, jobs cut into groups of slew values and started longest first, refined grids committed from ``eclink char --refine``, CI on the committed grid with one pass of centre points, limits as counts.
     - The benchmark in ``doc/benchmark.rst`` and the CI time on two cores. Tests: ``tests/test_grids.py`` (refinement rules and count limits).
   * - R5
     - The kit names every delay template del_1_7_7 while the load ranges differ by cell, so per-cell templates with refined indices break merge.
     - high
     - One placeholder template a table size (del_1_ROWS_COLUMNS, index values 1, 2, 3 and so on) and index_1 and index_2 on every table. Merge compares templates by name, variables and size.
     - Fixed. ``tests/test_products.py`` checks every table of the fresh libraries against its template. ``tests/test_edit.py`` merges clkinv_4 with buf_8 (other grids and template sizes) and fails a same-named template of another size. CI merges the six cells into the library that signoff judges.
   * - R6
     - ebufn_2 with A high and 10 fF stays at 1.8 V after TE_B rises, so a 10% disable measure never triggers.
     - high
     - A 10 kohm pull resistor to the opposite rail beside the load, and the disable delay taken to the output moving 10% of the swing from its driven level (the pull moves that level 0.25 V off the rail, so a level fixed at 10% of the rail was never crossed). The definition is written into the cell comment. The early ``signoff run --only arcs`` on ebufn_2 showed that signoff does not simulate three_state_disable entries. It also showed that signoff starts an enable from an output that floated at the operating point before it was pulled to the other rail, which is 4% faster than an output held from the operating point, so the enable deck now does the same.
     - The project's own check of the tables into a three-state output (``eclink.char.check``) in ``tests/test_products.py`` on every CI run, ``tests/test_three_state.py`` (a disable deck whose measure fails), and the 'tool:' row ``brief:check:three_state_disable`` in ``signoff/pending``.
   * - R7
     - 0.0185589123 scaled by 0.5 and back gives 0.0185589124, and a typed 0.9523809524 for 1/1.05 turns 5 into 5.0000000001.
     - medium
     - Exact K in rational arithmetic on the decimal text of each value, and round trips compared by value. The decimals rule of the plan was replaced (see S1).
     - Fixed. ``tests/test_scale.py`` at K = 1.05, 0.5 and 1/1.05 as a ratio in both orders, and a rounded reciprocal (0.952381) that must be reported as not the inverse. The ``[[fault]]`` entry with ``tests/faults/halve_scale_factor.patch`` must make that test fail.
   * - R8
     - The swapped-wire fault moves equation (1) by 9.3 ps (4.4%) on the example link, inside the accuracy bound.
     - medium
     - The catching test compares the evaluator term by term with a hand calculation within 0.1% at met2 2000 um, 200 fF, met2 200 um (the swap moves the lump term by 222.8 ps) and at one mixed-layer link.
     - Fixed. ``tests/test_equation.py``, and the ``[[fault]]`` entry with ``tests/faults/swap_link_wires.patch``, which signoff plants in a copy and which must make ``make equation-test`` fail.
   * - R9
     - The plan multiplied the measured output time by the slew derate, while the input rule divides.
     - low
     - The transition table value is the measured threshold time divided by the derate, the inverse of the input rule.
     - Fixed. ``tests/test_thresholds.py`` checks both rules at a derate of 0.5 and that they are inverse.
   * - S1
     - Extra decimals only where K is below 1 cannot restore 1.01 after ``--cap 1.05`` (1.0605 is printed as 1.06, and 1.06 / 1.05 rounds to 1.0095). K = 1/3 fails in the other order (0.01, 0.0033, 0.0099). The named test value K = 0.5 always gives a finite decimal and hides the fault.
     - medium
     - An exact product with a finite decimal is printed in full. Otherwise it is rounded with guard decimals, and every scale step is recorded in a comment of the library with the decimals it added. When the factors of a unit multiply to exactly 1, each value is rounded back to the decimals it had before the history began.
     - Fixed. ``tests/test_scale.py`` runs 1.01 with 1.05 and 0.01 with 1/3 in both orders, and the committed cell libraries at 1.05, 0.5 and 1/1.05, equal by value and by text.
   * - S2
     - CI ran pytest before the products existed, so no step judged the fresh libraries, links and rings. Only the committed samples were tested.
     - medium
     - ``make test`` now extracts and characterises first, then runs pytest, whose product tests read the fresh ``build/cells`` and fail when a signed cell is missing, then runs signoff. The link and ring products join the same order when they are built.
     - ``tests/test_products.py`` in every CI run.
   * - C1
     - At ebufn_2's largest load (128 fF) a 5 kohm hold of 1.5 ns leaves Z at 0.13 V, and the enable delay comes out 13.8% fast.
     - high
     - Already handled in the build: the hold lasts ten time constants of 5 kohm and the load plus 20 fF (7.4 ns at 128 fF), which the list of changes gave only as "at least 1.5 ns". The deck now also measures Z when the edge begins and fails the job when it is more than 1% of the swing from the rail (the floating output drifts about 6 mV in the 0.3 ns before the edge).
     - ``tests/test_three_state.py`` (a hold of two time constants at 100 fF must fail the job).
   * - C2
     - With A high and 10 kohm to ground, ebufn_2's driven level is 1.03 V, so the output moves 10% of the swing before TE_B reaches 50% at slow slews: disable delays of -29 ps to -780 ps at 0.12 ns to 1.5 ns, and a disable transition that is the fixture's RC (1.8 ns at 128 fF).
     - high
     - Still open, and listed in ``signoff/pending``. Two other definitions were tried on ebufn_2 and not taken: the cell's own output current falling to 10% (its tables did not refine within 16 index values, because the turn-off depends on how far the pulled node moves), and a 100 kohm pull (still -126 ps at 1.5 ns, and delays and transitions set by the fixture's RC).
     - ``brief:check:three_state_disable_definition`` in ``signoff/pending``.
   * - C3
     - The own disable check simulates the same definition again, so the reviewer could not see it fail.
     - medium
     - The check deck takes the cell current from the sum of the load and pull branches and is built apart from the characterisation decks. A library whose disable rise and fall tables are swapped must fail it.
     - ``tests/test_products.py`` (swapped disable tables fail 4 of 8 checks).
   * - C4
     - Equation (1) inside its class misses twice the bound on an unseen row (+11.7%), and the plan allows at most 10%.
     - high
     - Still open, and listed. The class was chosen on the fit rows and is not changed after the unseen rows ran. Equation (1) is printed and never judged, and its row must stay in ``signoff/pending`` with the measured figure until a class chosen on fit rows passes on newly written unseen rows.
     - ``tests/test_link_gates.py`` requires the row while the figure misses and forbids it once it passes.
   * - C5
     - A library scaled by 1/1.05 merged with an unscaled one cannot be scaled back exactly, because the scale history is kept once a library.
     - medium
     - Merge refuses inputs whose scale histories differ and names both files.
     - ``tests/test_edit.py`` (both orders).
   * - C6
     - With a fixed number of guard decimals, K = 1/3000 cannot be undone (0.0000100999 comes back as 0.0000100998).
     - low
     - Wrong for the build: the guard decimals follow the factor. 0.0000100999 scaled by 1/3000 is written 0.0000000033666333 and comes back as 0.0000100999.
     - A run of ``eclink scale`` at K = 1/3000 and back (2026-12-19).
   * - C7
     - The kit writes ebufn_2 disable transitions as scalar 0, so a relative error against them divides by zero.
     - low
     - Already handled: ``eclink diff`` compares a value below 1e-6 of the unit as an absolute difference, and lists a scalar table against a two-dimensional one as not compared.
     - ``tests/test_diff.py``.
   * - F1
     - The interval index at the last index point is taken two places lower. Every table test used three points an axis, where the slip is harmless; a lookup at the last slew and load of clkinv_4 cell_rise gives 2.054 ns for 1.675 ns.
     - high
     - A 5 by 4 table whose corners all differ is looked up on every grid point, between points on both axes, in the last interval of each axis and on the last index values, against values worked by hand. A five-point one-dimensional table is looked up the same way.
     - ``tests/test_table.py`` (``test_wide_exact_at_grid_points``, ``test_wide_on_the_last_index``, ``test_one_dimensional_five_points``). Each fails with the fault applied to a copy.
   * - F2
     - A one-dimensional table is read as row 1, and ``eclink diff`` ends in IndexError on any library with input-pin power tables. No test diffed one.
     - medium
     - A diff of two small libraries with one- and two-dimensional power tables, checked point by point.
     - ``tests/test_diff.py`` (``test_one_dimensional_power_tables``), which fails with the fault applied to a copy.
   * - F3
     - The Rdr playback stop time is taken from Rdr / C instead of Rdr C. At 2 kohm into 2 pF the deck then stops after three time constants and does not settle. Every playback ran at a small RC.
     - medium
     - One playback of 2 kohm into 0.25 pF Cdr plus 1.75 pF against ln2 Rdr (Cdr + C) = 2.7726 ns, within 0.2% (2.7729 ns was played).
     - ``tests/test_driver.py`` (``test_playback_at_large_rc``). With the fault applied to a copy it fails: the output ends 0.113 V from the rail.
   * - F4
     - The writer drops the whitespace before a comment above ``library``, so a file with two comments before ``library`` is not written back exactly.
     - low
     - An exact round trip of ``tests/cases/liberty/two_comments.lib`` through the text and file writers.
     - ``tests/test_liberty_reader.py`` (``test_two_comments_before_library_round_trip``), which fails with the fault applied to a copy.
   * - F5
     - The related pin of a power arc is printed as "-", so the worst power difference is reported at the wrong place. No test read the place of a power difference.
     - low
     - A diff of power tables that differ by +4% and -2% at known points, checking the printed places, the worst and mean figures and the summary line.
     - ``tests/test_diff.py`` (``test_power_difference_place_and_figure``), which fails with the fault applied to a copy.
   * - F6
     - The histogram label width is taken from ``min`` instead of ``max``, and the labels lose their alignment. The tests stripped every line.
     - low
     - Histogram lines are compared unstripped, character for character, and the count column is checked on every line.
     - ``tests/test_diff.py`` (``test_histogram_lines_keep_their_columns``), which fails with the fault applied to a copy.
   * - F7
     - ``frozen=True`` is dropped from a dataclass of the link, ring or characterisation code (``DriverModel``, ``WindowFit``, ``Thresholds`` and the others; the Liberty code has none).
     - none
     - Agreed, no change. No instance is assigned to after it is made, hashed, used as a key or set member, or passed to a cache, so only the guard against assignment and the generated hash go.
     - Reading of the code, and a copy with every such flag dropped at once, on which the equation, solver, points, thresholds, SPEF, coefficient, ring, link deck, jobs and current-source tests pass (163 tests).
   * - F8
     - The first level of the held-output current table is added instead of subtracted when ``CurrentTable.current`` places a voltage.
     - none
     - Agreed, no change. ``held_output_run`` spaces its levels from exactly 0 V to Vdd, so both forms give the same bits, and no command reads a current table that eclink did not write.
     - Reading of the code, and ``tests/test_csm.py``, which passes with the fault applied to a copy.
   * - F9
     - ``subset_file`` takes a prefix only when the first ``__`` is past the first character (``cut > 0`` for ``cut >= 0``). For a library whose cells are named ``__inv_1`` and ``__inv_2``, ``eclink subset --cells inv_2`` then fails.
     - low
     - Not agreed: the change is visible, though only on a library whose cell names begin with ``__``, which no kit library has. A test subsets ``tests/cases/edit/empty_prefix.lib`` by short and by full name.
     - ``tests/test_edit.py`` (``test_subset_short_name_after_an_empty_prefix``), which fails with the fault applied to a copy.
   * - F10
     - The merge header check compares operating_conditions values with unit parsing (``normal_args`` with ``unit`` True by default), so quoted values such as "1.8V" and "1.80V" become equal.
     - none
     - Agreed, no change. Operating conditions hold plain numbers and names, in the kit and in eclink's libraries alike, and the kit header reader takes them with ``float()``, which refuses a unit either way.
     - Reading of the code, and ``tests/test_edit.py``, which passes with the fault applied to a copy.
   * - K1
     - The reader refuses 84 sg13g2 SRAM libraries with ``bad number '1.0.0' in 'revision'``, which OpenSTA reads, because an unquoted word led by a digit had to be a number.
     - medium
     - An unquoted word led by a digit that is not a number (``1.0.0``, ``0.12.3``, ``1e``) is kept as text and written back unchanged, as OpenSTA reads it. A value led by a sign or a point, and every number of a table, must still be a number. Two cases of the reader's error test that asserted the old rule (``0.12.3`` and ``1e`` refused) now assert the new one, and the error test takes ``.12.3`` and ``-1e`` instead.
     - ``tests/test_kit_liberty.py`` reads and writes back the smallest file of every Liberty family under the kit root with OpenSTA's verdict beside eclink's, and ``make kit-liberty`` sweeps every file (see the Liberty guide). ``tests/test_liberty_reader.py`` (``test_digit_led_words_are_kept_as_text``).

   * - L1
     - A multi-input driver on a short link into a small inverter input is modelled +7.16% slow on the fall against the 20-segment deck. The receiver was the library pin capacitance, the charge over the whole swing with the output unloaded, while the clkinv_4 input takes 7.98 fF up to its falling 50% crossing against 11.05 fF of pin capacitance.
     - high
     - Every input pin of every characterised cell carries a pin-level ``receiver_capacitance`` group (Liberty's CCS receiver model): part 1 from the rail to the input threshold, part 2 from there to the far slew threshold, each against input slew and the pin's own output load. The current-source solver takes part 1 up to the receiver's threshold and part 2 after it, looked up at the slew that the receiver pin sees, repeated until that slew settles. Equation (1) keeps the pin capacitance of the receiver's edge.
     - ``tests/test_link_gates.py`` on the new unseen rows (short links into clkinv_4 and buf_8 inputs from a22oi_1, nand3_2 and clkinv_4), ``tests/test_receiver.py``, ``tests/test_receiver_measure.py``, and the link guide's table.
   * - L2
     - A mux2_4 data input driving a link into a NAND input is modelled +6.60% slow on the fall. The current-source driver took the table, which holds the slowest side state, while the deck tied the first sensitising state of the driver.
     - high
     - The judged link delay is that of the slowest sensitising state of the driver arc, as the table holds it. The deck runs every sensitising state and reports the slowest of each edge. The current-source driver takes the state that is slowest into the link's lumped load (one short ngspice run a state), and its held-output run and Cout fit use that state. A receiver's other inputs are tied as for its pin capacitance. The link report prints both states.
     - ``tests/test_link_gates.py`` on the new unseen rows with mux2_4 (A0, A1, S), a22oi_1 and nand3_2 (B, C) drivers, and ``tests/test_link_states.py`` (slowest state of each edge, unequal delays in both orders).
   * - L3
     - ``eclink link`` without ``--rx`` is refused with "Missing option '--rx'", while ``eclink ro --link`` takes rx as optional.
     - low
     - ``--rx`` is optional, and a missing receiver-side wire is a wire of zero length on the driver-side layer.
     - ``tests/test_link_cli.py``.
   * - S2-4
     - The plan stated the old scale rule (extra decimals only where K < 1), under which a value and its history do not round-trip, and the receiver tables were not named among the scaled values.
     - medium
     - The scale rule is the one built (exact products in full, guard decimals with a recorded history otherwise). ``--cap`` scales receiver capacitance values and the ``total_output_net_capacitance`` index, ``--time`` the ``input_net_transition`` index.
     - ``tests/test_scale_receiver.py``: 1.05 then 1/1.05 and the reverse, for ``--cap`` and ``--time``, restore the source to the byte, and one factor scales exactly the values and the index of its unit.
   * - S2-5
     - signoff does not simulate receiver capacitance, and a doubled part 1 of nand3_2:A or a swapped rise and fall moves the link delay less than the 5% gate.
     - medium
     - A second measurement of another kind: the receiver netlist driven by a constant current, I t / dV to the input threshold for part 1 and from there to the far slew threshold for part 2, at the middle slew and load of clkinv_4 A, for both edges.
     - ``tests/test_receiver_measure.py``: each part within half of that pin's rise-to-fall difference of the same part, and the same comparison with swapped edges or a doubled value fails. Measured in that test: part 1 10.613 fF against 10.668 fF (rise) and 7.912 against 7.920 fF (fall), part 2 10.103 against 10.059 fF (rise) and 10.792 against 10.983 fF (fall).
   * - P1
     - The ring prediction is fast by 7.54% at 21 and 41 stages (-9.46% once the receiver takes its two-piece capacitance), and a ring tried at review with a longer met2 link and a smaller lump by -9.59%, against the 10% bound. Every stage was driven by a straight ramp at the transition tables' fixed-point slew, while in a ring each input is the previous stage's output through its link.
     - high
     - Each stage is driven by the waveform that the model gives at the next input pin: a held-output run driven by that waveform, with the Cout of the first, ramp-driven pass, and the link solved with the receiver at its own output load, repeated until both delays move less than 0.1% (at most 8 passes, else an error naming the run folder). A Cout fitted again with each waveform-driven table would pull the delays back to those of a ramp, and was measured to do so (-9.45%).
     - ``tests/test_ro_gate.py`` on every case of ``tests/cases/ro/rings.csv`` (worst -1.30% in its run), the mapping of one stage against a link deck driven by the same waveform (-0.13% and -0.09%), ``tests/test_waveform.py`` (an RC exponential against its closed form), ``tests/test_stage.py`` (passes that do not settle, unequal delays in both orders).
   * - D1
     - The ebufn_2 three_state_disable cell_fall reaches -0.768 ns at 1.5 ns slew and changes with load, against about -0.104 ns and flat in load in the kit's table, because the 10 kohm pull of the definition holds the driven level at 1.03 V and the delay ends where the output has moved 10% of the swing.
     - medium
     - Not fixed: no definition that ends at the driver's turn-off and does not depend on the pull was found. The candidate measured here ends where the cell's own output current, through a sense source, falls to 10% of its driven value. ``scripts/disable_probe.py`` (TE_B rising, A high, 2026-12-20) gives 0.114 ns at 3.3 fF and 0.053 ns at 128 fF (0.01 ns slew, 10 kohm), and 1.208 ns at 3.3 fF with 100 kohm, because the cell's own output capacitance keeps the sense current up while the output falls. Earlier candidates, a definition on the turn-off current with refinement (more than 16 index values) and a 100 kohm pull (-126 ps), are in ``signoff/pending``.
     - The row ``brief:check:three_state_disable_definition`` of ``signoff/pending`` and the own check of the disable tables in ``tests/test_products.py``.
   * - B1
     - ``eclink link`` after the statement's own ``merge ... -o lib/ecl_tt.lib``, with no build/, ends in ``FileNotFoundError`` (``IsADirectoryError`` for ``--lib DIR``).
     - medium
     - ``link`` and ``ro`` read ``build/lib/ecl_tt.lib`` when it exists, else ``lib/ecl_tt.lib``, and print the path read first. A missing file or a folder is one error line naming the paths tried, in ``driver`` too.
     - ``tests/test_cli_input.py``.
   * - B2
     - ``eclink link ... --spef DIR/FILE/x.spef`` ends in a traceback after 49 s of ngspice, and the link report is lost.
     - medium
     - The SPEF file, the deck folder and the run folder are checked before any run, and an error after the report has started prints the report first.
     - ``tests/test_cli_input.py``. An unwritable folder is checked but not tested, because the tests run as root.
   * - B3
     - ``eclink char -j -3`` ends in a traceback, and ``-j 0`` starts one ngspice a job at once. Without ``-j``, ``taskset -c 4,5`` still starts 8 ngspice.
     - medium
     - Every ``-j`` refuses 0 and negatives with one line, and the default job count is the number of cores that the process may use (``os.sched_getaffinity``), in the commands, the scripts and the gate tests.
     - ``tests/test_cli_input.py``.
   * - B4
     - ``eclink diff`` reports +1873.559% at a three_state_disable value of -0.000385 ns, and prints its sign convention nowhere.
     - low
     - A value whose magnitude is below 2 ps (times) or 0.1 fF (capacitances), in the library's unit, is compared by its absolute difference, and the report says once that errors are (first - second) / |second|.
     - ``tests/test_liberty_input.py``.
   * - B5
     - ``merge``, ``scale`` and ``subset`` write a table whose first row holds 10 values of a 13 by 11 table with status 0, while ``diff`` and ``driver`` refuse it.
     - medium
     - One shape check, rows against index_1 and values against index_2 with the template's index where the table has none, in every command that reads or writes a table, refusing with the file and line.
     - ``tests/test_liberty_input.py``.
   * - B6
     - ``extract -o FILE`` and ``diff --png FILE/x.png`` or ``--png x.lib`` end in tracebacks, and a failed PNG loses the text report. Netlists are written with mode 0600.
     - low
     - Output paths are checked before any run, a PNG must end in .png and is written after the text report, and netlists take the umask's mode as the other outputs do.
     - ``tests/test_cli_input.py`` and ``tests/test_liberty_input.py``.
   * - B7
     - ``--tx met2:100`` and ``--lump 50`` are read as metres and farads, and the error speaks of a load of 7789.05 pF.
     - medium
     - A wire length, width or lump without a SPICE suffix or unit is refused with the accepted form, in ``link`` and ``ro --link``. ``driver --load 100`` keeps pF, which its help states.
     - ``tests/test_cli_input.py``.
   * - B8
     - ``char --netlists BAD`` writes its error on standard output after "0 jobs, 0 points", and ``scale --res 2`` on a library without resistances adds a history comment for 0 numbers.
     - low
     - Errors go to standard error with a non-zero status before any summary, each netlist is checked before the runs, and a unit that scales nothing adds no history; a scale that scales nothing is refused.
     - ``tests/test_cli_input.py`` and ``tests/test_liberty_input.py``.
   * - B9
     - ``eclink link`` and ``eclink ro`` are silent for 35 to 60 s, and ``make lib`` prints a line every 8 of 80 jobs, the first two about 9 minutes apart.
     - low
     - ``link`` and ``ro`` print each step on standard error. ``char`` names the jobs and points of the whole run on its first line, then prints a line at every tenth of its jobs and after any minute without one, with the jobs done and the time left over all phases. Since the review of the third release every ngspice run also writes a line every 30 s while it lasts.
     - ``tests/test_cli_input.py`` (one ``eclink link`` run; the ``ro`` steps with stand-ins for the runs), ``tests/test_char_progress.py``, ``tests/test_step_lines.py`` and ``tests/test_waiting_report.py``.
   * - B10
     - The written libraries have no pin ``max_transition``, so OpenSTA takes ``default_max_transition`` (1.5 ns) inside buf_8's characterised range (5 ns input slew, 6.57 ns output transition).
     - medium
     - Each input takes ``max_transition`` from the largest slew index of its arcs, each output from the largest value of its transition tables, beside its ``max_capacitance``, as the kit's library does.
     - ``tests/test_path_gate.py``: OpenSTA reports no slew or capacitance violation on the four timed paths, none at 0.999 of buf_8 A's written limit and one at 1.02 of it.
   * - S2-1
     - buf_8 into met2 3000 um, 20 fF and no receiver-side wire: the reduced model (table delay at a single-ramp Ceff plus a second-moment wire delay) measured -11.0% there and -11.0% to +7.4% over five links, so a 5% point gate would fail on a required class of unseen rows.
     - high
     - The reduced model is built (moments, pi model, effective capacitance by iteration on the driver's transition table, D2M) and gets a class, not a point gate: on the seen rows it reached -19.49% (wire_dominated_lump, rise; -15.58% on long_no_rx, the rise of this case). Its class, a shielding ratio of at least 0.70, was chosen on the fit and unseen rows and committed before any model ran on the thirteen ``unseen2`` rows, which were committed before the model was written. Equation (1)'s class was chosen again the same way.
     - ``tests/test_link_gates.py`` in every CI run: the reduced delay inside its class within 10% or 4 ps on every ``unseen2`` row (-8.45%, buf_met3_very_long rise, in the run of the link guide), and equation (1)'s class figure (+7.44%, inside its 10%).
   * - S2-2
     - About 27 cell-arc-states of sg13g2 at about 220 points each bring CI with both kits to 53 to 75 minutes on two cores.
     - high
     - Measured first: the sg13g2 sample of three cells alone took 868 s on two cores, and the sky130 build alone 63 minutes, so all twelve cells do not fit. CI rebuilds the fixed sample inv_4, nand3_1 and mux2_2 on the committed grids, signoff judges that fresh sample with ``[[rebuilt]]`` against the committed cells and, in a second configuration, the whole committed sg13g2 library. ebufn_2 is left out of the library (its enable arc misses the bound between grid points) in place of the three-state cell of the plan's sample. The sky130 flow still needs its own fixed sample.
     - Both sg13g2 sign-offs in CI (``signoff/eclink_sg13g2.toml``, ``signoff/eclink_sg13g2_committed.toml``) and the two-core CI time of the README's budget table. The sample is now the fixed list of S3-1, so buf_8 and a22oi_1 are not open items, and ebufn_2 is back in it (S3-3).
   * - S2-3
     - buf_8 with met2:0u, 50 fF, met2:0u gives y2 = y3 = 0, so the pi model and D2M are 0/0.
     - medium
     - Fixed: a link with no resistance between driver and receiver is not reduced; the effective capacitance is the total and the wire delay zero. A zero-length driver-side wire with a receiver-side wire is reduced as any other.
     - ``tests/test_reduce.py`` (the zero-resistance link and the zero-length driver-side wire), and the ``unseen2`` rows buf_zero_wires (this case), clkinv_zero_wires_to_mux_s and clkinv_zero_tx_long_rx in ``tests/test_link_gates.py``: -0.60% and -0.07% for this case, rise and fall, in the run of the link guide.
   * - S3-1
     - Four more corners at about 6 minutes each on two cores (a whole inverter, a multi-state cell and a signoff run a corner) bring CI to 69 minutes before the corner rings and the sg13g2 gates; the sg13g2 sample of inv_4 and mux2_2 alone is about 1,330 points, 590 s a corner.
     - high
     - CI rebuilds a fixed sample of cells at each kit's typical corner (sky130 clkinv_4, mux2_4 and ebufn_2; sg13g2 inv_4, nand3_1, mux2_2 and ebufn_2), signs off the committed libraries whole, and runs the link, path and ring gates on the committed libraries with fresh decks. A point costs less: each transient holds one edge from its DC operating point and ends once the largest load has settled, and a job holds up to 24 slew values. A link deck holds every row of one driver arc, side state and run length, so the models load once a deck and no link steps on beside much longer ones. Every sky130 deck reads a pruned copy of its model section without the subcircuits that no cell uses, which loads in about 1 s instead of 10 s with the same figures, and a ring deck runs 7 predicted periods instead of 10. pytest runs its files on every allowed core. The corner issues sample nets only.
     - The two-core run of ``.ci/run`` in the README's budget table (section CI), measured part by part on a clean clone: 2001 s (33.4 minutes) at commit abf3d40, within the 40 minutes (1948 s at commit e57fc89), against 3153 s at commit 983ee09.
   * - S3-2
     - sky130_fd_sc_hd__dfrtp_1 with RESET_B high holds Q in a latch, so one DC operating point a vector has two solutions and can rest at the latch's metastable point, which the guard of 5% beyond a rail does not catch.
     - high
     - Open: the sequential cells are a later issue of this release, which sets each state by a short transient and fails a storage node that is not within 5% of a rail.
     - Not yet covered.
   * - S3-3
     - sg13g2_ebufn_2 misses the bound with its enable arc, so a sample that holds it would fail CI on every landing, and the earlier sample swapped it for mux2_2, a case that passes.
     - high
     - The sample lists are fixed in the Makefile. A sample cell that stands in ``signoff/pending`` as ``brief:cell:NAME`` is characterised by ``eclink char --misses`` into a folder that no signoff configuration reads, which writes every point between grid points that misses. sg13g2_ebufn_2 is back in the typ sample, on the last grid of its refinement, committed with its miss.
     - ``tests/test_sample_misses.py`` in every CI run: sg13g2_ebufn_2 writes its miss report, worst cell_rise -10.758% at 2.35 ns and a load index of 14.1 fF (run of 2026-12-21), against the 10.758% of its row. It fails when the miss grows past the figure of the row and when the cell meets the bound while its row stands, with cases just inside and just past the figure.
   * - S3-4
     - A path through ebufn_2 A to Z was 30.7% slow in OpenSTA.
     - high
     - Disable transitions are scalar zeros; tables into Z take the net total with Z's capacitance as index.
     - ``tests/test_chain_gate.py``, ``tests/test_products.py``.
   * - S3-5
     - nand3_2 C:Y cell_fall was 6.34% fast at gmin 1e-18 S, the sign-off's.
     - high
     - Every characterisation and own-check deck runs at gmin 1e-18 S, as the leakage decks.
     - ``tests/test_stack_gmin.py``.
   * - S3-6
     - A fall of ebufn_2 Z from the DC point takes 9.3% more charge than after a recent rise.
     - low
     - The README names the order of the capacitance edges; the measurement stays as it is.
     - ``scripts/capacitance_order.py``, run of 2026-12-21.
   * - S3-7
     - mux2_4 S as one non_unate arc timed X = S with the other state's delay: a path 12.65% slow.
     - high
     - S is written as the kit writes it, a positive_unate and a negative_unate group.
     - ``tests/test_chain_gate.py`` (mux_s_link), ``tests/test_products.py``.
   * - S3-8
     - 10 of 56 sky130 receiver tables missed 5% between grid points, worst -8.41%.
     - medium
     - Receiver grids are refined as the delay grids and committed with them.
     - ``tests/test_receiver_between.py``.
   * - S3-9
     - A link driven by ebufn_2 stopped: its models read Z's tables without Z's 4.381 fF.
     - high
     - The link and driver models read a three-state output's tables on the load beside it.
     - ``tests/test_link_gates.py`` (two ebufn_2 rows), ``tests/test_three_state_driver.py``.
   * - S3-10
     - OpenSTA timed mux2_4 S links at the first side state, not the deck's: -17.41%.
     - low
     - OpenSTA ties each edge's side inputs as the deck's state of that edge.
     - ``tests/test_link_gates.py`` (mux_s_to_mux_s rise), ``tests/test_anchor.py``.
