Timed paths and mapping
=======================

Timed paths
-----------

OpenSTA times a path through a link with the written Liberty and the link SPEF, and the same path is simulated in ngspice with the extracted netlists. The path is an input port ``a`` with a 0.1 ns input transition, the link's driver cell, the link net (20 pi segments a wire, the lump on the junction node), the receiver cell with its other inputs at non-controlling levels, and an output port ``y`` with 10 fF. ``sta/path.tcl`` reads the library, the Verilog netlist that ``eclink.sta.path`` writes for the link and the SPEF, and reports the delay from ``a`` to ``y`` for each input edge. A line of OpenSTA's output that contains Warning or Error, a non-zero exit or a report that cannot be parsed fails the run.

The gate is 10% of the ngspice delay over the whole path, rise and fall, and it is run in every CI run on the committed merged library ``lib/ecl_tt.lib`` by ``tests/test_path_gate.py``, which writes ``build/path/paths.csv``.

Run: ``tests/test_path_gate.py`` on the merged library of this release, 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Link
     - Input edge
     - Edge at y
     - OpenSTA
     - ngspice
     - Error
   * - statement_example
     - rise
     - fall
     - 0.2952 ns
     - 0.3055 ns
     - -3.36%
   * - statement_example
     - fall
     - rise
     - 0.2909 ns
     - 0.3009 ns
     - -3.32%
   * - wire_dominated_lump
     - rise
     - fall
     - 0.8718 ns
     - 0.8962 ns
     - -2.72%
   * - wire_dominated_lump
     - fall
     - rise
     - 0.9415 ns
     - 0.9212 ns
     - +2.21%
   * - mixed_met3_met2
     - rise
     - fall
     - 0.4675 ns
     - 0.4726 ns
     - -1.09%
   * - mixed_met3_met2
     - fall
     - rise
     - 0.3860 ns
     - 0.3957 ns
     - -2.45%
   * - clkinv_long
     - rise
     - rise
     - 0.4382 ns
     - 0.4454 ns
     - -1.62%
   * - clkinv_long
     - fall
     - fall
     - 0.3955 ns
     - 0.4075 ns
     - -2.94%

The links are those of the same names in ``tests/cases/link_points.csv``. clkinv_long has an inverting driver, so its whole path does not invert.

Chain paths
-----------

A chain path runs from the input port ``a`` through a row of cells to the output port ``y`` with 10 fF. Each cell names its input, its output and the level of every other input, which sits on a tie port (``tie0`` or ``tie1``) under ``set_case_analysis`` in OpenSTA and on the rail in ngspice. At most one link joins two of the cells, written into the SPEF as for the path gate; the other nets have no wire. You list chains in ``tests/cases/path/chains.csv``, and a stage that does not carry its input to an enabled output fails before any run. ``sta/chain.tcl`` reads the library, the Verilog netlist, the SPEF and the SDC that ``eclink.sta.chain`` writes, and reports ``a`` to ``y`` for each input edge; the same rules of the report hold as for the path gate. The gate is the same 10% of the ngspice delay, run in every CI run on ``lib/ecl_tt.lib`` by ``tests/test_chain_gate.py``, which writes ``build/chain/chains.csv``. A chain of buf_8 and nand3_2 with the statement's example link gives the path gate's own figures of that link to the last printed digit (``tests/test_chain_gate.py``).

Run: ``tests/test_chain_gate.py`` on the merged library of this commit, 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Chain
     - Input edge
     - Edge at y
     - OpenSTA
     - ngspice
     - Error
   * - ebufn_enabled
     - rise
     - fall
     - 0.2982 ns
     - 0.2934 ns
     - +1.63%
   * - ebufn_enabled
     - fall
     - rise
     - 0.3462 ns
     - 0.3436 ns
     - +0.75%
   * - mux_s_link
     - rise
     - fall
     - 0.5817 ns
     - 0.5724 ns
     - +1.62%
   * - mux_s_link
     - fall
     - rise
     - 0.4876 ns
     - 0.4785 ns
     - +1.89%
   * - mux_s_link_ebufn
     - rise
     - rise
     - 0.7126 ns
     - 0.7030 ns
     - +1.37%
   * - mux_s_link_ebufn
     - fall
     - fall
     - 0.6360 ns
     - 0.6396 ns
     - -0.56%

ebufn_enabled is clkinv_4, ebufn_2 A to Z with TE_B at 0, clkinv_4 and clkinv_4. mux_s_link is clkinv_4, mux2_4 S with A0 at 0 and A1 at 1, a link of met3 300 um, 30 fF and met3 100 um, clkinv_4 and clkinv_4; mux_s_link_ebufn has ebufn_2 A to Z after the link in place of the first clkinv_4. With A0 at 0 and A1 at 1, X follows S, and OpenSTA takes the positive_unate group of S, which holds that state alone. Its disable arc writes scalar zero transitions, because OpenSTA takes the slew at Z as the largest over every arc into Z, and the tables into Z take the net's total capacitance with Z's own 4.381 fF as their index, because OpenSTA adds that capacitance to the net (see the README, section Characterisation).

Mapping with Yosys
------------------

ABC cannot map the six-cell library with ``abc -liberty``, because none of the cells has a two-input function. eclink therefore maps with the gate types that the library's own functions realise. For every cell output and every Yosys gate type it searches the ways of tying inputs to 0 or 1 and joining them, and keeps those that match the gate's truth table. ``abc -g`` then maps the design to those gate types, and a techmap generated from the library replaces each gate with its cell. Where a library offers an inverter, a two-input cell and at least three cell classes, ``abc -liberty`` is used instead.

Every mapped netlist must hold only cells of the library and is proven equal to its RTL by two miters (``sat -verify -prove trigger 0``), one with Verilog models generated from the function strings and one with the models that Yosys builds from the Liberty. A design that the library cannot realise, or an undecided proof, fails. ``tests/test_synth_gate.py`` maps every library that ``make lib`` writes in every CI run.

Run: ``tests/test_synth_gate.py`` on the libraries of this release, 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Library
     - Route
     - Design
     - Cells
   * - ecl_tt.lib, ecl_tt_cap105.lib
     - ``abc -g`` and techmap (AND, NAND, OR, NOR, ANDNOT, ORNOT, MUX, AOI3, OAI3, AOI4)
     - 4-bit adder
     - 30 (16 mux2_4, 9 nand3_2, 5 a22oi_1)
   * - ecl_tt_subset.lib (clkinv_4, buf_8)
     - techmap only (NOT and BUF)
     - inverter and buffer
     - 2
   * - sky130_fd_sc_hd__nand3_2.lib
     - ``abc -g`` (NAND)
     - 4-bit adder
     - 48
   * - sky130_fd_sc_hd__a22oi_1.lib
     - ``abc -g`` (NAND, NOR, AOI3, OAI3, AOI4)
     - 4-bit adder
     - 41
   * - sky130_fd_sc_hd__mux2_4.lib
     - ``abc -g`` (AND, OR, ANDNOT, ORNOT, MUX)
     - 4-bit adder
     - 29
   * - sky130_fd_sc_hd__clkinv_4.lib
     - techmap only (NOT)
     - inverter and buffer
     - 1
   * - sky130_fd_sc_hd__buf_8.lib, sky130_fd_sc_hd__ebufn_2.lib
     - techmap only (BUF; ebufn_2 with TE_B tied low)
     - buffer
     - 1

None of these libraries has a tie cell, so constant inputs stay as constants on the cell pins. The adder on the clkinv_4 and buf_8 subset fails with a message that names the missing NAND and XOR functions.
