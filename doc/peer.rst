CharLib peer
============

CharLib 1.0.0 is an open-source characteriser that drives ngspice through PySpice. You run it on the same six cells as eclink, with the same extracted netlists, models, thresholds and grid points, to see where two independent characterisers differ. Its library is compared, never signed off and never merged into eclink's.

    make peer

The run of the guide took 20 minutes on six cores (1125 s for CharLib, 80 s for eclink) and writes everything under ``build/peer/``.

How the peer is run
-------------------

.. list-table::
   :header-rows: 1

   * - Part
     - eclink
     - CharLib peer
   * - ngspice
     - ngspice 45, one program a job
     - Debian's libngspice0 44.2, one shared-library session a cell, through PySpice 1.5
   * - Netlist
     - the extracted netlist
     - the same netlist in a wrapper subcircuit that ties VPB to VPWR and VNB to VGND, because CharLib leaves every port it does not know floating
   * - Input edge
     - a straight ramp whose 20% to 80% time is the index value
     - a straight ramp from rail to rail in the index value divided by 0.6, which has the same 20% to 80% time
   * - Delay and transition
     - 50% to 50%, output 20% to 80%
     - the same thresholds, given in CharLib's configuration
   * - Side states
     - every sensitising state, and the slowest at each grid point
     - every sensitising state, and the one of largest mean delay over the grid for the whole table
   * - Pin capacitance
     - charge over the swing of a 0.1 ns ramp, rise and fall
     - the slope of the input admittance of an AC sweep from 10 Hz to 10 GHz, one value
   * - Three-state arcs
     - three_state_enable and three_state_disable of TE_B
     - none: the enable is held at its enabling level and only A to Z is run

PyPI serves PySpice 1.5, and CharLib 1.0.0 was written against its author's fork of PySpice, which returns the results of ``.meas`` cards as numbers. ngspice keeps those results only as printed text, so PySpice 1.5 returns none. The reader in ``peer/measures.py`` stands in for the fork: it takes the ``Measurements for`` block that ngspice prints after each run, gives each result to PySpice's analysis by name, and fails on a card that ngspice reports as failed, on a line in the block that does not parse and on a card that was not printed. ``peer/charlib_run.py`` installs the reader and then starts CharLib's own ``run`` command. The peer runs Debian's 44.2 library, because in the measurements of the plan's Peer section a shared ngspice 45 session slowed with each deck that it loaded (6.7 s, 21 s, 41 s and 68 s for the first four), and 44.2 took 5.1 s, 8.2 s, 9.1 s and 9.8 s.

CharLib's side states follow Python's string hashing. ``Function.operands`` (``charlib/characterizer/functions/functions.py``) lists a function's inputs by iterating a set of their names, and ``CombinationalTestManager.characterize`` (``TestManager.py``) lays each test vector over the inputs in that order. When CharLib recognises a function of its own table (AOI22 for a22oi_1), it takes the stored vectors of that table, which were written for another order, so with a random hash it can move B1 while B2 is held low, and that measure fails. ``scripts/peer_bench.py`` therefore starts every CharLib process with ``PYTHONHASHSEED=0``. With that seed CharLib recognises neither a22oi_1 nor mux2_4 and derives their vectors from their own truth tables, so each arc gets exactly its sensitising side states. ``peer/charlib_run.py`` refuses to start without a fixed seed, and it stops a cell before its first simulation if one of its vectors does not move the output. Two runs of a22oi_1 alone gave the same 24 side states in the same order and the same library, byte for byte. ``make peer JOBS=4`` under ``taskset -c 2-7`` on 2026-12-21, from a fresh clone of commit 6265694 with these changes, ran through to its histograms in 48.6 minutes (CharLib 2571 s, eclink 170 s) while other runs shared the cores. Its CharLib library equals ``lib/peer/charlib_tt.lib`` at all 845 points, and its medians against the kit are those given below. Against eclink the medians agree within 0.002%, and two worst points moved because ``lib/ecl_tt.lib`` was written again after commit 809b1c1: cell_rise to -0.66% (clkinv_4, 0.01 ns, 5.8 fF) and fall_transition to -14.57% (mux2_4 A0, 1.5 ns, 52 fF).

``scripts/peer_map.py`` maps CharLib's library back before it is compared. It turns the upper-case cell names into the kit's, multiplies each slew index by 0.6, gives each cell its own template, writes the timing sense of each arc from the kit's function (CharLib writes none), and leaves out the zero ``rise_capacitance``, ``fall_capacitance`` and output ``capacitance`` that CharLib writes where it measures nothing. eclink's library is cut to CharLib's grid points by the same script, without interpolation, because eclink's refined grids hold every index value of the kit.

Grid sample
-----------

The whole kit grid (7 by 7 points for each cell) does not fit this machine. CharLib keeps every analysis of a cell in memory until the cell is done, and in a run of the whole grid that was stopped after 36 minutes a22oi_1 held 9.8 GB after 579 of its 1176 simulations, while the machine's 23 GB were full and it had begun to swap. The peer therefore runs a fixed sample of every cell: the first, third, fifth and seventh of the kit's index values on both axes, 4 by 4 points (``make peer PEER_SAMPLE=alternate``, the default). eclink's tables and the kit's are cut to the same 16 points of each table, so no value below is interpolated.

What CharLib could not run
--------------------------

Every cell ran. These arcs or kinds are not in CharLib's library, or are in it in another form, as ``build/peer/left_out.csv`` lists them:

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc or kind
     - Reason
   * - ebufn_2
     - TE_B to Z, three_state_enable and three_state_disable
     - CharLib has no three-state arc kind. The enable is held at its enabling level, so the library holds A to Z only
   * - a22oi_1
     - A1, A2, B1 and B2 to Y, three side states each
     - CharLib keeps one side state a table, the one of largest mean delay over the grid
   * - mux2_4
     - A0, A1 and S to X, two side states each
     - the same. S to X is written as one non_unate arc of the kept state, where the kit writes a positive and a negative unate arc
   * - every cell
     - rise_capacitance and fall_capacitance, receiver_capacitance, max_transition and max_capacitance
     - CharLib measures one pin capacitance and writes no receiver tables or pin limits

OpenSTA reads the peer library with one warning, for CharLib's ``bus_naming_style : "%s-%d"``.

Against eclink
--------------

Run: ``make peer`` (``scripts/peer_bench.py -j 6`` under ``taskset -c 2-7``, then the mapping and the diffs) on 2026-12-20, on the grid sample below, with eclink at commit 809b1c1 and its committed ``lib/ecl_tt.lib``. The peer library of this run is committed as ``lib/peer/charlib_tt.lib``. The error is (CharLib - eclink) / eclink at each point. The same histograms are drawn in ``doc/peer/charlib_vs_eclink.png``.

.. list-table::
   :header-rows: 1

   * - Table
     - Points
     - Median
     - Worst
   * - cell_rise
     - 208
     - +0.000%
     - +1.87% (a22oi_1 A1, 0.01 ns, 0.5 fF)
   * - cell_fall
     - 208
     - +0.000%
     - -4.93% (mux2_4 S, 0.01 ns, 0.5 fF)
   * - rise_transition
     - 208
     - -0.003%
     - -42.99% (mux2_4 S, 1.5 ns, 0.5 fF)
   * - fall_transition
     - 208
     - -0.019%
     - -13.71% (a22oi_1 A1, 0.282 ns, 0.5 fF)
   * - capacitance
     - 13 pins
     - -9.91%
     - -15.06% (mux2_4 S)

On the arcs with one side state the two tools agree within 1.91% at every point (buf_8 is the worst). Every larger error is on an arc with several side states (a22oi_1 A1 and A2, mux2_4 A0, A1 and S, 13% to 43% at worst), where CharLib keeps one state for a whole table and eclink the slowest at each point. a22oi_1 B1 and B2 also have three side states and agree within 0.54%. At the worst point, mux2_4 S to X at 1.5 ns and 0.5 fF, eclink's run logs give a rise transition of 50.6 ps with !A0&A1 and 28.8 ps with A0&!A1, and CharLib's 28.8 ps is that of the second state. CharLib's pin capacitance is 7.5% to 15.1% below eclink's on twelve of the thirteen pins. The two methods measure different things: CharLib's is the small-signal admittance at one operating point (the other inputs low), eclink's the charge of a whole transition over its swing, with the other inputs in the sensitising state.

::

    cell_rise
      208 points in 13 tables
      median +0.000%, mean +0.144%, worst +1.873% at sky130_fd_sc_hd__a22oi_1 / Y / A1 combinational negative_unate / cell_rise / slew 0.01 / load 0.0005
            below -20.0%   0
        -20.0% to -17.5%   0
        -17.5% to -15.0%   0
        -15.0% to -12.5%   0
        -12.5% to -10.0%   0
         -10.0% to -7.5%   0
          -7.5% to -5.0%   0
          -5.0% to -2.5%   0
           -2.5% to 0.0%  85 ############################
           0.0% to +2.5% 123 ########################################
          +2.5% to +5.0%   0
          +5.0% to +7.5%   0
         +7.5% to +10.0%   0
        +10.0% to +12.5%   0
        +12.5% to +15.0%   0
        +15.0% to +17.5%   0
        +17.5% to +20.0%   0
            above +20.0%   0

::

    cell_fall
      208 points in 13 tables
      median +0.000%, mean -0.141%, worst -4.931% at sky130_fd_sc_hd__mux2_4 / X / S combinational non_unate / cell_fall / slew 0.01 / load 0.0005
            below -20.0%   0
        -20.0% to -17.5%   0
        -17.5% to -15.0%   0
        -15.0% to -12.5%   0
        -12.5% to -10.0%   0
         -10.0% to -7.5%   0
          -7.5% to -5.0%   0
          -5.0% to -2.5%   6 ###
           -2.5% to 0.0%  92 ##################################
           0.0% to +2.5% 110 ########################################
          +2.5% to +5.0%   0
          +5.0% to +7.5%   0
         +7.5% to +10.0%   0
        +10.0% to +12.5%   0
        +12.5% to +15.0%   0
        +15.0% to +17.5%   0
        +17.5% to +20.0%   0
            above +20.0%   0

::

    rise_transition
      208 points in 13 tables
      median -0.003%, mean -1.396%, worst -42.986% at sky130_fd_sc_hd__mux2_4 / X / S combinational non_unate / rise_transition / slew 1.5 / load 0.0005
            below -20.0%   2 #
        -20.0% to -17.5%   0
        -17.5% to -15.0%   0
        -15.0% to -12.5%   4 ##
        -12.5% to -10.0%   6 ##
         -10.0% to -7.5%   2 #
          -7.5% to -5.0%   5 ##
          -5.0% to -2.5%   5 ##
           -2.5% to 0.0% 135 ########################################
           0.0% to +2.5%  49 ###############
          +2.5% to +5.0%   0
          +5.0% to +7.5%   0
         +7.5% to +10.0%   0
        +10.0% to +12.5%   0
        +12.5% to +15.0%   0
        +15.0% to +17.5%   0
        +17.5% to +20.0%   0
            above +20.0%   0

::

    fall_transition
      208 points in 13 tables
      median -0.019%, mean -1.462%, worst -13.709% at sky130_fd_sc_hd__a22oi_1 / Y / A1 combinational negative_unate / fall_transition / slew 0.282311 / load 0.0005
            below -20.0%   0
        -20.0% to -17.5%   0
        -17.5% to -15.0%   0
        -15.0% to -12.5%   6 ##
        -12.5% to -10.0%   4 ##
         -10.0% to -7.5%  14 #####
          -7.5% to -5.0%   0
          -5.0% to -2.5%   8 ###
           -2.5% to 0.0% 134 ########################################
           0.0% to +2.5%  42 #############
          +2.5% to +5.0%   0
          +5.0% to +7.5%   0
         +7.5% to +10.0%   0
        +10.0% to +12.5%   0
        +12.5% to +15.0%   0
        +15.0% to +17.5%   0
        +17.5% to +20.0%   0
            above +20.0%   0

::

    capacitance
      13 points in 13 pins
      median -9.908%, mean -9.976%, worst -15.058% at sky130_fd_sc_hd__mux2_4 / S
            below -20.0% 0
        -20.0% to -17.5% 0
        -17.5% to -15.0% 1 #######
        -15.0% to -12.5% 3 ####################
        -12.5% to -10.0% 2 ##############
         -10.0% to -7.5% 6 ########################################
          -7.5% to -5.0% 0
          -5.0% to -2.5% 0
           -2.5% to 0.0% 1 #######
           0.0% to +2.5% 0
          +2.5% to +5.0% 0
          +5.0% to +7.5% 0
         +7.5% to +10.0% 0
        +10.0% to +12.5% 0
        +12.5% to +15.0% 0
        +15.0% to +17.5% 0
        +17.5% to +20.0% 0
            above +20.0% 0



Against the kit
---------------

Run: ``make peer`` (``scripts/peer_bench.py -j 6`` under ``taskset -c 2-7``, then the mapping and the diffs) on 2026-12-20, on the grid sample below, with eclink at commit 809b1c1 and its committed ``lib/ecl_tt.lib``. The peer library of this run is committed as ``lib/peer/charlib_tt.lib``. The error is (CharLib - kit) / kit at each point, and the histograms are drawn in ``doc/peer/charlib_vs_kit.png``.

.. list-table::
   :header-rows: 1

   * - Table
     - Points
     - Median
     - Worst
   * - cell_rise
     - 192
     - +6.99%
     - +189.6% (buf_8, 5 ns, 0.5 fF)
   * - cell_fall
     - 192
     - -0.68%
     - +27.79% (ebufn_2 A, 0.01 ns, 3.3 fF)
   * - rise_transition
     - 192
     - +3.08%
     - +71.74% (ebufn_2 A, 0.053 ns, 3.3 fF)
   * - fall_transition
     - 192
     - +0.11%
     - +57.33% (ebufn_2 A, 0.01 ns, 3.3 fF)
   * - capacitance
     - 13 pins
     - -3.53%
     - -9.63% (buf_8 A)

mux2_4 S to X is one non_unate arc in CharLib's library and two arcs, positive and negative unate, in the kit's, so it is listed as an arc in one file only and its 64 points are not in the counts. CharLib's distance from the kit follows eclink's, because both tools simulate the same C-only extracted netlists. The kit median of eclink's own library is in the benchmark guide (5.21% in signoff's reference check).

::

    cell_rise
      192 points in 12 tables
      median +6.994%, mean +6.904%, worst +189.560% at sky130_fd_sc_hd__buf_8 / X / A combinational positive_unate / cell_rise / slew 5 / load 0.0005
            below -20.0%  0
        -20.0% to -17.5%  0
        -17.5% to -15.0%  0
        -15.0% to -12.5%  5 #####
        -12.5% to -10.0%  2 ##
         -10.0% to -7.5%  3 ###
          -7.5% to -5.0% 10 ##########
          -5.0% to -2.5% 11 ###########
           -2.5% to 0.0%  6 ######
           0.0% to +2.5%  9 #########
          +2.5% to +5.0% 23 #######################
          +5.0% to +7.5% 40 ########################################
         +7.5% to +10.0% 38 ######################################
        +10.0% to +12.5% 15 ###############
        +12.5% to +15.0% 10 ##########
        +15.0% to +17.5%  9 #########
        +17.5% to +20.0%  5 #####
            above +20.0%  6 ######

::

    cell_fall
      192 points in 12 tables
      median -0.684%, mean -0.395%, worst +27.793% at sky130_fd_sc_hd__ebufn_2 / Z / A combinational positive_unate / cell_fall / slew 0.01 / load 0.0032537
            below -20.0%  1 #
        -20.0% to -17.5%  0
        -17.5% to -15.0%  2 ##
        -15.0% to -12.5%  0
        -12.5% to -10.0%  3 ###
         -10.0% to -7.5%  8 ########
          -7.5% to -5.0% 24 #######################
          -5.0% to -2.5% 31 #############################
           -2.5% to 0.0% 43 ########################################
           0.0% to +2.5% 40 ######################################
          +2.5% to +5.0% 16 ###############
          +5.0% to +7.5% 10 ##########
         +7.5% to +10.0%  3 ###
        +10.0% to +12.5%  2 ##
        +12.5% to +15.0%  3 ###
        +15.0% to +17.5%  1 #
        +17.5% to +20.0%  2 ##
            above +20.0%  3 ###

::

    rise_transition
      192 points in 12 tables
      median +3.077%, mean +3.813%, worst +71.741% at sky130_fd_sc_hd__ebufn_2 / Z / A combinational positive_unate / rise_transition / slew 0.0531329 / load 0.0032537
            below -20.0%  0
        -20.0% to -17.5%  0
        -17.5% to -15.0%  0
        -15.0% to -12.5%  9 #############
        -12.5% to -10.0%  1 ##
         -10.0% to -7.5%  2 ###
          -7.5% to -5.0% 26 ####################################
          -5.0% to -2.5% 15 #####################
           -2.5% to 0.0% 12 #################
           0.0% to +2.5% 23 ################################
          +2.5% to +5.0% 27 ######################################
          +5.0% to +7.5% 29 ########################################
         +7.5% to +10.0% 23 ################################
        +10.0% to +12.5%  6 #########
        +12.5% to +15.0%  6 #########
        +15.0% to +17.5%  4 ######
        +17.5% to +20.0%  2 ###
            above +20.0%  7 ##########

::

    fall_transition
      192 points in 12 tables
      median +0.109%, mean +0.591%, worst +57.327% at sky130_fd_sc_hd__ebufn_2 / Z / A combinational positive_unate / fall_transition / slew 0.01 / load 0.0032537
            below -20.0%  0
        -20.0% to -17.5%  0
        -17.5% to -15.0%  7 #######
        -15.0% to -12.5%  0
        -12.5% to -10.0%  0
         -10.0% to -7.5% 12 ############
          -7.5% to -5.0% 29 #############################
          -5.0% to -2.5% 18 ##################
           -2.5% to 0.0% 29 #############################
           0.0% to +2.5% 41 ########################################
          +2.5% to +5.0% 28 ############################
          +5.0% to +7.5% 10 ##########
         +7.5% to +10.0%  7 #######
        +10.0% to +12.5%  0
        +12.5% to +15.0%  3 ###
        +15.0% to +17.5%  1 #
        +17.5% to +20.0%  0
            above +20.0%  7 #######

::

    capacitance
      13 points in 13 pins
      median -3.531%, mean -3.764%, worst -9.633% at sky130_fd_sc_hd__buf_8 / A
            below -20.0% 0
        -20.0% to -17.5% 0
        -17.5% to -15.0% 0
        -15.0% to -12.5% 0
        -12.5% to -10.0% 0
         -10.0% to -7.5% 2 ##############
          -7.5% to -5.0% 3 ####################
          -5.0% to -2.5% 6 ########################################
           -2.5% to 0.0% 1 #######
           0.0% to +2.5% 0
          +2.5% to +5.0% 0
          +5.0% to +7.5% 0
         +7.5% to +10.0% 1 #######
        +10.0% to +12.5% 0
        +12.5% to +15.0% 0
        +15.0% to +17.5% 0
        +17.5% to +20.0% 0
            above +20.0% 0



Throughput
----------

Run: ``scripts/peer_bench.py --peer-python .peer-venv/bin/python -j 6`` under ``taskset -c 2-7`` on 2026-12-20, the same run as the histograms. Both tools ran on the same six cores one after the other, on the same cells and grid points. CharLib ran one process a cell, six at once, and eclink its jobs on six threads, one ngspice process each. An edge point is one output edge of one side state at one grid point: a CharLib delay simulation gives one, and an eclink point gives two, because each transient of eclink holds both edges. eclink's count holds the three-state arcs of ebufn_2 (128 edge points), which CharLib does not run. Each CPU time is that of the tool's child processes, with CharLib's Python and PySpice in it, and each includes the pin capacitance runs (13 AC sweeps for CharLib, 6 jobs for eclink).

.. list-table::
   :header-rows: 1

   * - Figure
     - CharLib 1.0.0
     - eclink
   * - ngspice
     - 44.2 (Debian's libngspice0 44.2+ds-1, shared library)
     - 45 (program)
   * - Edge points
     - 768
     - 896
   * - Wall time
     - 1124.8 s
     - 80.2 s
   * - CPU time
     - 2467.1 s
     - 441.6 s
   * - Edge points a CPU-second
     - 0.311
     - 2.029

eclink gives 6.5 times as many edge points a CPU-second. CharLib loads the models for every simulation and runs each transient to 10000 times its slew unless the measures end it, where eclink loads them once a job and runs up to seven loads in one transient. CharLib's wall time is that of a22oi_1, its longest cell, because one cell cannot be spread over processes.

