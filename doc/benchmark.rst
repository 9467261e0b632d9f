Characterisation benchmark and kit median
==========================================

The figures below are from runs on the development machine (8 cores, 24 GiB) on 2026-12-19, on the committed grids of clkinv_4, buf_8 and nand3_2 at tt_025C_1v80. Each table names the run that made it. You repeat the benchmark with ``make bench``, which characterises the sample cells into ``build/bench/`` and prints the table.

Benchmark
---------

Run: ``scripts/bench.py --cells clkinv_4,buf_8,nand3_2 -j 6`` under ``taskset -c 2-7`` (6 cores), while the CI run below held the other two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Jobs (delay and pin capacitance)
     - 18
   * - Points (grid and centres)
     - 1216
   * - Transients (one a slew value of a job)
     - 114
   * - Wall time
     - 277.1 s
   * - ngspice CPU time
     - 1199.7 s
   * - Model load, one deck with one cell
     - 5.78 s
   * - Bare transient time, summed over every job
     - 1075.3 s
   * - Limit: jobs times model load plus bare transient time, over 6 cores
     - 196.6 s
   * - Wall time over limit
     - 1.41

The ratio above 1 comes from the tail of the run, where the last long buf_8 jobs hold a few cores while the others are idle, and from Python and file handling between runs. The bare transient time is 90% of the CPU time, so a smaller point cost would need a coarser time step, which the accuracy at small loads does not allow (a 20 ps step put fast transitions 2 ps off a 1 ps step run).

Per point this is 0.99 s of CPU time. The reference figure of the plan, 0.46 s a point, was taken with a 7 by 7 grid and no refinement. The committed grids hold 11 to 14 values an index, and a point here uses a 5 ps largest time step.

CI on two cores
---------------

Run: ``.ci/run`` on a clean clone of main (commit 01df13d: six cells, Liberty library, driver and link models, timed paths, mapping and ring oscillators) with ``HOME`` empty and ``CI=true``, under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Step
     - Count
     - Time
   * - Delay jobs on the committed grids (``eclink char``, 2 cores)
     - 27 cell-arc-states in 86 jobs, 4518 points
     - 1017 s
   * - pytest, with the link gates (20 link points and the ordering pair), timed paths, mapping and the two rings
     - 572 tests
     - 511 s
   * - Whole ``make test`` (set-up, extraction, characterisation, library products, pytest, signoff with both faults)
     - 
     - 1563 s
   * - Whole ``.ci/run``
     - 
     - 1565 s

The limit for CI is 60 minutes on two cores. The 21 and 41-stage rings took 27 s and 120 s of that pytest time. The earlier run of commit cdf8007 (six cells, before the library, link and ring work) took 1163 s for the same delay jobs and 1230 s in all.

The flow of this table met that limit. With the receiver tables, the side states, 17 more link points and four more rings, it no longer does on this machine: in a ``.ci/run`` of commit c3e7623 under ``taskset -c 0,1`` (2026-12-20), ``make lib`` alone took 63 minutes, with another build on five other cores for half of that time, and the run was stopped there. The item stands in ``signoff/pending``. On all eight cores, ``.ci/run`` of commit 1ec74eb on a clean clone took 37 minutes: ``eclink char`` 1188 s (100 jobs, 5204 points, 14 of them receiver jobs), pytest 991 s (881 tests), and ``make test`` 2237 s in all. With both kits, ``.ci/run`` of commit e4dbad6 on a clean clone took about 28 minutes on all eight cores with nothing else running: ``eclink char`` 528 s for sky130 (100 jobs, 5204 points) and 270 s for the sg13g2 sample (46 jobs, 1957 points), pytest 693 s (945 tests), the three sign-offs, and ``make test`` 1554 s in all.

Kit median and arc errors
-------------------------

Run: ``signoff run signoff/eclink.toml`` in the CI run of commit cdf8007, figure ``kit_median_error_tt_025C_1v80_extracted_pct`` of its ``report.json``, and the 112 delay and slew items of its arcs check. The bound on the kit median is 10% for extracted netlists, with a goal of 5%. The bound on an arc is 5% or 2 ps, whichever is larger, against the slowest side state that signoff simulates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Kit median, six cells, C-only extraction by Magic (the same in the run of commit 01df13d)
     - 5.21%
   * - Worst arc item against its bound
     - 0.43 of the bound: mux2_4 A0 to X fall slew at 23 ps and 52 fF, table 122.12 ps against 124.79 ps (2.14%)
   * - Worst arc item in percent
     - 2.14% (the same item)

The goal of 5% for the kit median is missed by 0.21 points. The three-cell run of commit d22a831 gave 5.27% on 2652 points, and its medians by cell and table show where the distance lies:

.. list-table::
   :header-rows: 1

   * - Cell
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - clkinv_4
     - 4.12%
     - 3.72%
     - 4.65%
     - 4.08%
   * - buf_8
     - 9.92%
     - 2.82%
     - 14.03%
     - 10.11%
   * - nand3_2
     - 7.68%
     - 3.32%
     - 6.18%
     - 5.21%

The rising output of buf_8 is the largest contributor. Resistance extraction is the later option for closing the goal, and it is chosen only by a measured median.

sg13g2 at typ_1p20V_25C
-----------------------

Run: ``signoff run signoff/eclink_sg13g2_committed.toml`` on 2026-12-20 with the committed ``lib/ecl_sg13g2_typ.lib`` (inv_4, buf_8, nand3_1, a22oi_1 and mux2_2, extracted by Magic from the kit's GDS, C only), and ``signoff run signoff/eclink_sg13g2.toml`` on the fresh CI sample of the same day. The bounds are those of sky130: 10% on the kit median for extracted netlists, and 5% or 2 ps on each arc item.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Kit median, five committed cells
     - 4.08%
   * - Kit median, the CI sample (inv_4, nand3_1, mux2_2)
     - 4.76%
   * - Worst arc item against its bound
     - 0.59 of the bound: inv_4 A to Y rise delay between grid points at 563 ps and 6.79 fF, table 85.02 ps against 87.59 ps (-2.93%)
   * - Arc items
     - 108 of 108 passed (committed library), 63 of 63 (sample)

ebufn_2 is not in the library (see ``signoff/pending``), so its tables are in neither figure.

Run: ``make sample-sg13g2 JOBS=2`` under ``taskset -c 0,1`` on 2026-12-20, alone on those cores, on the committed grids.

.. list-table::
   :header-rows: 1

   * - Step
     - Count
     - Time
   * - sg13g2 CI sample (inv_4, nand3_1, mux2_2), delay, receiver and pin capacitance jobs
     - 36 jobs, 1957 points (1614 of them grid and centre points of the delay tables)
     - 868 s on 2 cores
   * - Time a grid or centre point, two cores, the other jobs included
     - 
     - 0.54 s
   * - sky130 ``make lib`` (run of commit c3e7623, see above)
     - 100 jobs
     - 63 minutes on 2 cores

The two figures were measured in separate runs, and no whole ``.ci/run`` on two cores was made with both kits. Their sum is over the 60 minutes of CI on two cores before pytest and signoff begin, so that item stands in ``signoff/pending``. By eclink's own point count, sg13g2 costs about twice as much wall time a point as sky130 on two cores (1957 points in 868 s, 0.44 s, against 4518 points in 1017 s, 0.23 s, in the sky130 run of commit 01df13d above), although its models load in about 0.2 s against about 6 s for sky130.

Liberty reader
--------------

Run: ``scripts/bench_liberty.py`` (``make bench-liberty``) under ``taskset -c 7``, one run that reads the kit's sky130_fd_sc_hd tt_025C_1v80 Liberty (12.8 MB, 173157 lines, 428 cells) with eclink's reader, writes it back, checks that the written text equals the source, and reads the same text with liberty-parser.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - eclink parse
     - 1.41 s
   * - eclink write
     - 0.15 s
   * - liberty-parser parse
     - 6.91 s
   * - liberty-parser over eclink parse
     - 4.89
