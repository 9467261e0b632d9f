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

One edge a transient
--------------------

Each row of a delay job now runs two transients, one an input edge, each from the DC operating point with the input at its first rail. A transient ends once the copy with the largest load is within 1% of its final rail (5% for a disable, whose output only the pull moves), where it used to run a fixed plan of 2 ns, twice the ramp, 8 ns and 6 ns a pF for both edges. The flat tail of that plan at the 5 ps largest step was most of the cost. A job now holds up to 24 slew values, so that fewer jobs load the models, and the loads of a slew value are cut at the middle load into two groups with transients of their own, so that the small loads do not wait for the largest to settle.

Runs: ``eclink char`` under ``taskset -c 0,1`` on 2026-12-21, on the committed grids. The column of one edge a transient had other work on the machine's other cores, and the last column is the ``.ci/run`` of commit 983ee09 (README, section CI), alone on the machine.

.. list-table::
   :header-rows: 1

   * - Cells
     - Points
     - Before
     - One edge a transient
     - With load groups
   * - sky130 clkinv_4, mux2_4, ebufn_2
     - 2167
     - 1046 s
     - 460 s
     - 356 s
   * - sg13g2 inv_4, nand3_1, mux2_2
     - 1957
     - 868 s (2026-12-20)
     - 457 s
     - 341 s
   * - sky130, all six cells
     - 5204
     - 63 minutes (``make lib`` of commit c3e7623)
     - 1110 s
     - 
   * - sg13g2, the five cells of the library
     - 4111
     - 
     - 1115 s
     - 

The second edge used to start from the state that the first edge left, and it now starts from the operating point. On cells whose inner nodes settle slowly this moves some tables at the smallest loads: up to 3.0% (sky130 a22oi_1 rise_transition at 1.5 ns and 0.5 fF) and 2.0% (mux2_4), and up to 4.8% (sg13g2 a22oi_1) and 4.2% (mux2_2). Every other cell moved by less than 0.3%. The load groups then moved every table by less than 0.1%, but for the enable arc of sky130 ebufn_2, up to 2.5% (rise_transition at 1.5 ns and 3.3 fF). Its output is held at the other rail before the edge for ten time constants of the group's largest load, so the small loads are now held for a shorter time, and the table at the small loads depends on that time. The committed cells and both merged libraries were written again by runs with the load groups (``eclink char -j 4`` for each kit on four cores, 2026-12-21: sky130 5204 points in 468 s, sg13g2 4111 points in 430 s). ``signoff run`` of ``signoff/eclink_committed.toml`` and ``signoff/eclink_sg13g2_committed.toml`` on them passed every arc item (146 and 126), with kit medians of 5.23% (sky130, 5.21% before) and 4.15% (sg13g2, 4.08% before).

Every characterisation deck now runs at gmin 1e-18 S, the gmin of the leakage decks and of every sign-off configuration, where it ran at ngspice's default of 1e-12 S. The committed cells of both kits were written again at that gmin on their committed grids (``eclink char -j 8``, 2026-12-21: sky130 5204 points in 213 s, sg13g2 4111 points in 241 s, on eight cores), and every centre point met the bound. On them ``tests/test_stack_gmin.py`` holds nand3_2 C:Y ``cell_fall`` at 1.5 ns and 0.5 fF within -0.01% of a run at that gmin (-6.34% on the tables of 2026-12-20), and ebufn_2 TE_B:Z enable ``rise_transition`` at 1.5 ns and a load index of 7.635 fF within +0.05% (+6.28% before). ``signoff run signoff/eclink_committed.toml`` gave a kit median of 5.36% (5.23% before), with every arc item outside ebufn_2 passed (132 of 146, the 14 others are the 'tool:' rows of the three-state load index).

Pruned model library
--------------------

The sky130 model library takes about 10 s to read, because every section of ``sky130.lib.spice`` names the whole ``models_fet.spice`` (42,000 lines, 22 transistor subcircuits), and ngspice reads the files of every section that a library holds. A short deck spent most of its run there. eclink therefore writes a copy of the kit's model files without the subcircuits that no cell of ``sky130_fd_sc_hd`` reaches, and a file of one section for each process, and every deck that eclink writes reads that section file. The copy keeps every other line and every file's place under the kit root, so the devices that the cells use have the same cards. sg13g2's models take 0.4 s to read whole and are read as shipped.

The copy is written once into ``$ECLINK_CACHE`` (by default ``~/.cache/eclink``), in a folder named by a hash of the model files and the cell netlist, so a changed kit gets a copy of its own. A deck written by ``eclink link --deck`` names the copy, so you rerun it on the machine that wrote it. The second simulations of the product tests read the shipped library whole.

Runs, 2026-12-21: one clkinv_4 job of two rows (``tests/test_models.py``) took 9.2 s with the shipped library and 1.1 s with the pruned copy, with the same figures. ``eclink char`` of the sky130 sample (clkinv_4, mux2_4 and ebufn_2, 2167 points, ``-j 6`` under ``taskset -c 2-7``) took 169 s with the shipped library and 97 s with the pruned copy, and the three Liberty files were the same byte for byte.

CI on two cores
---------------

The budget of CI on two cores is kept in the README (section CI). The runs below are earlier ones.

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

Leakage against the kits
------------------------

Run: the committed libraries ``lib/ecl_tt.lib`` (``make lib JOBS=4``, 2026-12-20) and ``lib/ecl_sg13g2_typ.lib`` (``eclink char --kit ihp-sg13g2 --corner typ_1p20V_25C`` on the committed grids of the five cells, ``-j 4``, 2026-12-20, then ``eclink merge``), each set against the kit's library of the same corner by ``scripts/leakage_table.py LIBRARY KIT_LIBRARY``, which writes the tables below. A ratio is eclink's state over the kit's same state, matched by its ``when``.

Each state is one DC operating point of the extracted netlist (C only) with the inputs at the rails and the outputs open, and its leakage is the supply current times the supply voltage, at gmin 1e-18 S. The kits' values come from their own characterisation, whose netlists and settings are not known here.

- sky130 (values in nW): 40 states in 6 cells, values in 1nW; median ratio 0.704, worst 0.054 (sky130_fd_sc_hd__a22oi_1 A1&A2&!B1&!B2), 7 within a factor of 1.35
- sg13g2 (values in pW): 36 states in 5 cells, values in 1pW; median ratio 0.751, worst 0.213 (sg13g2_a22oi_1 A1&A2&B1&B2&!Y), 19 within a factor of 1.35

eclink's states lie below the kit's in 26 of the 40 sky130 states and in all 36 sg13g2 states. The sky130 extremes are two states of a22oi_1: A1&A2&!B1&!B2, 0.00025 nW against the kit's 0.0046 nW (signoff's own run of the same netlist gave 0.2512 pW, as written), and A1&A2&B1&B2, 0.0054 nW against 0.0005 nW. Their cause was not traced.

``signoff run`` compares three leakage states a cell with its own ngspice runs within a factor of 1.35. In a probe run of its arcs check (2026-12-20) on the committed sky130 library with the same groups added by eclink's leakage jobs, every state that it took agreed within 2% at the configured gmin of 1e-18 S (the largest difference: the all-low state of nand3_2, 0.01956 pW against 0.01919 pW written, because signoff counts the current of every source, the inputs too); at 1e-15 S, the gmin that signoff also prints, the all-low state of nand3_2 reads 0.0265 pW against 0.0192 pW written, because the shunts of that gmin carry their own current. ``signoff run signoff/eclink_sg13g2_committed.toml`` passed on the committed sg13g2 library the same day.

``tests/test_leakage_second.py`` compares one state with a second simulation of eclink's own: clkinv_4 with its input low, as written in the fresh library, against a 200 ns transient that holds the input low and takes the mean supply power over its last 50 ns. The bound is 1%; the run of 2026-12-20 gave 0.21856 pW against 0.21796 pW (+0.27%). The other state of the cell, 16.24 pW, is far outside that bound, so a swapped state fails.

sky130, tt_025C_1v80:

.. csv-table::
   :header: "Cell", "State", "eclink", "Kit", "Ratio"

   "sky130_fd_sc_hd__a22oi_1", "!A1&!A2&!B1&B2", "0.000222472", "0.000304", "0.732"
   "sky130_fd_sc_hd__a22oi_1", "!A1&!A2&!B1&!B2", "3.50719e-05", "5.88994e-05", "0.595"
   "sky130_fd_sc_hd__a22oi_1", "!A1&!A2&B1&B2", "0.00541546", "0.0079443", "0.682"
   "sky130_fd_sc_hd__a22oi_1", "!A1&!A2&B1&!B2", "0.00017456", "0.0002457", "0.710"
   "sky130_fd_sc_hd__a22oi_1", "!A1&A2&!B1&B2", "0.000409872", "0.0005546", "0.739"
   "sky130_fd_sc_hd__a22oi_1", "!A1&A2&!B1&!B2", "0.000222522", "0.0003095", "0.719"
   "sky130_fd_sc_hd__a22oi_1", "!A1&A2&B1&B2", "0.00541551", "0.0079442", "0.682"
   "sky130_fd_sc_hd__a22oi_1", "!A1&A2&B1&!B2", "0.00036201", "0.0004963", "0.729"
   "sky130_fd_sc_hd__a22oi_1", "A1&!A2&!B1&B2", "0.00036191", "0.0005183", "0.698"
   "sky130_fd_sc_hd__a22oi_1", "A1&!A2&!B1&!B2", "0.00017451", "0.0002731", "0.639"
   "sky130_fd_sc_hd__a22oi_1", "A1&!A2&B1&B2", "0.00541551", "0.0079443", "0.682"
   "sky130_fd_sc_hd__a22oi_1", "A1&!A2&B1&!B2", "0.000313999", "0.0004599", "0.683"
   "sky130_fd_sc_hd__a22oi_1", "A1&A2&!B1&B2", "0.00299394", "0.0045073", "0.664"
   "sky130_fd_sc_hd__a22oi_1", "A1&A2&!B1&!B2", "0.000251112", "0.0046373", "0.054"
   "sky130_fd_sc_hd__a22oi_1", "A1&A2&B1&B2", "0.00540143", "0.0005067", "10.660"
   "sky130_fd_sc_hd__a22oi_1", "A1&A2&B1&!B2", "0.00299419", "0.0045073", "0.664"
   "sky130_fd_sc_hd__buf_8", "A", "0.00975405", "0.0076474", "1.275"
   "sky130_fd_sc_hd__buf_8", "!A", "0.0222679", "0.007193", "3.096"
   "sky130_fd_sc_hd__clkinv_4", "A", "0.0162406", "0.0063418", "2.561"
   "sky130_fd_sc_hd__clkinv_4", "!A", "0.000218558", "0.0018948", "0.115"
   "sky130_fd_sc_hd__ebufn_2", "!A&TE_B", "0.00272631", "0.0023765", "1.147"
   "sky130_fd_sc_hd__ebufn_2", "!A&!TE_B", "0.00552434", "0.0040487", "1.364"
   "sky130_fd_sc_hd__ebufn_2", "A&TE_B", "0.00519158", "0.0039655", "1.309"
   "sky130_fd_sc_hd__ebufn_2", "A&!TE_B", "0.00304565", "0.0030441", "1.001"
   "sky130_fd_sc_hd__mux2_4", "!A0&!A1&S", "0.0137571", "0.0094639", "1.454"
   "sky130_fd_sc_hd__mux2_4", "!A0&!A1&!S", "0.011254", "0.0061145", "1.841"
   "sky130_fd_sc_hd__mux2_4", "!A0&A1&S", "0.00635664", "0.0103948", "0.612"
   "sky130_fd_sc_hd__mux2_4", "!A0&A1&!S", "0.0113938", "0.0065188", "1.748"
   "sky130_fd_sc_hd__mux2_4", "A0&!A1&S", "0.0138969", "0.009817", "1.416"
   "sky130_fd_sc_hd__mux2_4", "A0&!A1&!S", "0.00385354", "0.0081835", "0.471"
   "sky130_fd_sc_hd__mux2_4", "A0&A1&S", "0.00893168", "0.0089766", "0.995"
   "sky130_fd_sc_hd__mux2_4", "A0&A1&!S", "0.00642851", "0.0062184", "1.034"
   "sky130_fd_sc_hd__nand3_2", "!A&!B&C", "3.45864e-05", "7.37492e-05", "0.469"
   "sky130_fd_sc_hd__nand3_2", "!A&!B&!C", "1.91909e-05", "4.05892e-05", "0.473"
   "sky130_fd_sc_hd__nand3_2", "!A&B&C", "0.000408022", "0.0007599", "0.537"
   "sky130_fd_sc_hd__nand3_2", "!A&B&!C", "3.5659e-05", "6.32654e-05", "0.564"
   "sky130_fd_sc_hd__nand3_2", "A&!B&C", "0.000313782", "0.0005963", "0.526"
   "sky130_fd_sc_hd__nand3_2", "A&!B&!C", "3.53701e-05", "7.34656e-05", "0.481"
   "sky130_fd_sc_hd__nand3_2", "A&B&C", "0.0162406", "0.0143381", "1.133"
   "sky130_fd_sc_hd__nand3_2", "A&B&!C", "0.000304469", "0.0004622", "0.659"

sg13g2, typ_1p20V_25C:

.. csv-table::
   :header: "Cell", "State", "eclink", "Kit", "Ratio"

   "sg13g2_a22oi_1", "!A1&!A2&!B1&!B2&Y", "94.3614", "98.1921", "0.961"
   "sg13g2_a22oi_1", "!A1&!A2&!B1&B2&Y", "85.4891", "92.4795", "0.924"
   "sg13g2_a22oi_1", "!A1&!A2&B1&!B2&Y", "87.8394", "116.92", "0.751"
   "sg13g2_a22oi_1", "!A1&!A2&B1&B2&!Y", "150.556", "207.202", "0.727"
   "sg13g2_a22oi_1", "!A1&A2&!B1&!B2&Y", "87.8394", "116.992", "0.751"
   "sg13g2_a22oi_1", "!A1&A2&!B1&B2&Y", "78.9673", "111.279", "0.710"
   "sg13g2_a22oi_1", "!A1&A2&B1&!B2&Y", "81.3174", "135.719", "0.599"
   "sg13g2_a22oi_1", "!A1&A2&B1&B2&!Y", "129.372", "210.367", "0.615"
   "sg13g2_a22oi_1", "A1&!A2&!B1&!B2&Y", "85.4893", "92.4612", "0.925"
   "sg13g2_a22oi_1", "A1&!A2&!B1&B2&Y", "76.6172", "86.7485", "0.883"
   "sg13g2_a22oi_1", "A1&!A2&B1&!B2&Y", "78.9673", "111.189", "0.710"
   "sg13g2_a22oi_1", "A1&!A2&B1&B2&!Y", "129.372", "210.277", "0.615"
   "sg13g2_a22oi_1", "A1&A2&!B1&!B2&!Y", "90.5148", "150.691", "0.601"
   "sg13g2_a22oi_1", "A1&A2&!B1&B2&!Y", "88.9448", "175.105", "0.508"
   "sg13g2_a22oi_1", "A1&A2&B1&!B2&!Y", "88.9448", "175.104", "0.508"
   "sg13g2_a22oi_1", "A1&A2&B1&B2&!Y", "28.0039", "131.43", "0.213"
   "sg13g2_buf_8", "A&X", "487.554", "595.512", "0.819"
   "sg13g2_buf_8", "!A&!X", "758.206", "789.869", "0.960"
   "sg13g2_inv_4", "A&!Y", "216.379", "329.63", "0.656"
   "sg13g2_inv_4", "!A&Y", "162.635", "174.15", "0.934"
   "sg13g2_mux2_2", "!A0&!A1&!S", "292.45", "305.868", "0.956"
   "sg13g2_mux2_2", "A0&!A1&!S", "244.526", "286.286", "0.854"
   "sg13g2_mux2_2", "!A0&A1&!S", "286.055", "302.631", "0.945"
   "sg13g2_mux2_2", "A0&A1&!S", "215.304", "279.333", "0.771"
   "sg13g2_mux2_2", "!A0&!A1&S", "282.479", "337.393", "0.837"
   "sg13g2_mux2_2", "A0&!A1&S", "276.084", "334.121", "0.826"
   "sg13g2_mux2_2", "!A0&A1&S", "233.846", "317.846", "0.736"
   "sg13g2_mux2_2", "A0&A1&S", "205.312", "310.857", "0.660"
   "sg13g2_nand3_1", "!A&!B&!C", "66.6708", "68.4871", "0.973"
   "sg13g2_nand3_1", "!A&!B&C", "47.1808", "73.3218", "0.643"
   "sg13g2_nand3_1", "!A&B&!C", "43.3525", "52.5", "0.826"
   "sg13g2_nand3_1", "!A&B&C", "40.6587", "92.0235", "0.442"
   "sg13g2_nand3_1", "A&!B&!C", "46.7452", "51.0803", "0.915"
   "sg13g2_nand3_1", "A&!B&C", "38.3086", "67.6128", "0.567"
   "sg13g2_nand3_1", "A&B&!C", "37.9419", "45.2796", "0.838"
   "sg13g2_nand3_1", "A&B&C", "162.284", "247.173", "0.657"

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
