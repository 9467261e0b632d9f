# eclink

eclink characterises standard cells into Liberty and models the delay of long loaded links between them. Every number that it writes comes from its own ngspice runs on netlists that it extracts from the kit's layouts with Magic. The first corner is tt_025C_1v80 of sky130A with sky130_fd_sc_hd, on six cells: clkinv_4, buf_8, nand3_2, a22oi_1, mux2_4 and ebufn_2. The second kit is IHP's sg13g2 with sg13g2_stdcell at typ_1p20V_25C, on the nearest six cells: inv_4, buf_8, nand3_1, a22oi_1, mux2_2 and ebufn_2 (see sg13g2).

## Quick start

On a fresh machine, from the root of a clone, you need two commands. The first installs eclink into `.venv` and runs the main job, which extracts and characterises the sample cells at tt:

    make lib

The second rebuilds the fixed sample of cells that CI carries, runs the tests and the gates, and signs off both the fresh sample and the committed libraries:

    make test

CI runs `.ci/run`, which installs the Debian and Python packages first and then calls `make test` (see CI).

`make lib` installs the `eclink` command in `.venv/bin`, so you either call `.venv/bin/eclink` or activate the venv first (`. .venv/bin/activate`). Progress lines go to standard error. `char` names the cells, jobs and points of the whole run on its first line, and then gives the jobs done and an estimate of the time left (see Characterisation). `make lib KIT=ihp-sg13g2` builds the sg13g2 cells the same way.

Each command writes to these places unless you give its option:

| Command | Writes by default |
|---|---|
| `extract` | `build/extracted/CELL.spice`, runs under `build/run/extract/` |
| `char` | the Liberty files in `-o` (required; `make lib` uses `build/cells/`), runs under `build/run/char/CORNER/` |
| `merge`, `scale` | the file given with `-o` (required) |
| `subset` | standard output, or the file given with `-o` |
| `diff` | standard output; with `--hist` also `build/diff/FIRST_vs_SECOND.png` |
| `driver --csm` | current tables in `build/csm/`, runs under `build/run/` |
| `link` | standard output; runs in a new folder `build/run/link_*` of its own, named on the report's `runs:` line, so that two runs at once never share one; a SPEF and a deck only where `--spef` and `--deck` name them |
| `ro` | standard output; runs under `build/ro/` |

`link` and `ro` read `build/lib/ecl_tt.lib` when it exists, else `lib/ecl_tt.lib` (where the statement's own `merge` writes it), and name the file that they read on the first line of their report.

## Tools

| Tool | Use |
|---|---|
| Magic | extraction of each cell layout, C only |
| ngspice 45 | every simulation, one thread a run |
| `signoff` | sign-off of the written Liberty (logic, liberty, arcs, reference, rebuilt) |
| OpenSTA, Yosys | read by `signoff` |
| CharLib 1.0.0, PySpice 1.5, Debian's libngspice0 (ngspice 44.2) | the peer run only (`make peer`), in `.peer-venv` |

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`.

The kit must be installed under `$PDK_ROOT` (default `/opt/pdk`). The Python dependencies (click, matplotlib, numpy, tqdm, pytest, pytest-xdist, liberty-parser) come from PyPI through `pyproject.toml`. eclink imports neither CharLib nor PySpice. The peer run installs them in a venv of its own (see CharLib peer), with one stand-in: PyPI does not serve the PySpice fork that CharLib 1.0.0 expects, so a measure reader in `peer/measures.py` gives PySpice 1.5 the measure results from ngspice's printed output.

## Commands

    eclink extract clkinv_4 buf_8 nand3_2 a22oi_1 mux2_4 ebufn_2
    eclink char --corner tt_025C_1v80 -o build/cells

`extract` runs Magic in batch mode once for each cell, in its own folder under `build/run/extract/`, and writes `build/extracted/CELL.spice` with the kit's port order and every device and coupling capacitance. `char` reads the header of the kit Liberty of the corner (units, thresholds, slew derate, operating conditions, voltage_map) and the cell attributes (function, pg_pin groups), simulates the delay and transition tables and the pin capacitances, and writes one Liberty file a cell. It never reads a table value of the kit.

Both commands accept short cell names (`clkinv_4`). Before any job starts, `char` checks that each netlist holds exactly one `.subckt` of the cell, closed by one `.ends` (bare or naming the cell), with the kit's ports in the kit's order, and refuses a netlist that does not, naming the file. `--grids` names the folder of the committed grids. A folder that you name must exist and hold a folder for the corner, so that a mistyped path cannot silently change the grids. Only the default, `grids` in the working folder, may be absent, and every cell then takes the kit's index values. With `--refine` the folder is written, so it may be new. A failed run, an unknown cell or a kit that is not installed ends the command with a non-zero status and a message that names the cell and the run folder. A cell whose run fails is left out, and nothing is written in place of a failed value.

You can stop any command with Ctrl-C (SIGINT) or SIGTERM. eclink then kills every ngspice, OpenSTA and Magic process that it started, starts no new one, prints `eclink: COMMAND stopped by SIGNAL` on standard error and ends with status 128 plus the signal number (130 or 143). A Liberty file is written to a temporary file beside it and renamed into place, so a stopped run leaves either the whole file or none. The run folders keep the decks and logs of the stopped runs.

## Characterisation

One ngspice process serves one job: a cell, an arc, a side state and a group of slew values. The job holds one copy of the cell for each load and steps the slew with `alter`, two transients a slew value, one an input edge. Every characterisation deck runs at gmin 1e-18 S, as the leakage decks and the sign-off do: at ngspice's default of 1e-12 S its shunts pull the inner nodes of a series stack below the levels that leakage sets, which made nand3_2 C:Y `cell_fall` 6.34% fast at 1.5 ns and 0.5 fF (`tests/test_stack_gmin.py` on the tables of 2026-12-20). Each transient starts from the DC operating point with the input at its first rail, and it ends once the copy with the largest load is within 1% of the swing of its final rail (5% for a three-state disable, whose output only the pull moves), or at the end of its planned run (2 ns, twice the ramp, 8 ns and 6 ns a pF of the largest load). Every copy must then be within 2% of its rail (10% for a disable), or the job fails. The loads of each slew value are cut at the middle load into two groups, each in transients of its own, so that the small loads do not wait for the large ones to settle. A job holds 4 to 24 slew values of one group, so that few jobs load the models. For sky130 every deck reads a copy of the kit's model section without the transistor subcircuits that no cell uses, which loads in about 1 s instead of 10 s and gives the same figures. eclink writes that copy once into `$ECLINK_CACHE` (default `~/.cache/eclink`), so that folder must be writable (see the benchmark guide, section Pruned model library). `-j N` runs N jobs at once, the longest first; without it, one job runs on each core that the process may use, so `taskset` also limits the jobs. A `-j` above the cores that the process may use is lowered to that count with one line on standard error (`char: -j 1000 lowered to the 2 cores this process may use`), and `extract` and `ro` do the same. While an ngspice run lasts, a line on standard error every 30 s names its run folder and the time so far (`ngspice: build/run/char/tt_025C_1v80/... still running after 60 s`). The interval only paces these lines, and no run fails by its length.

| Quantity | Definition |
|---|---|
| Input edge | straight ramp whose 20% to 80% time, divided by the slew derate, is the index value |
| Delay | input crossing of input_threshold_pct to output crossing of output_threshold_pct |
| Transition | output 20% to 80% time, divided by the slew derate |
| Pin capacitance | charge delivered by the input source over the swing, rise and fall, at 0.1 ns with the output unloaded: one transient from the DC operating point with a rise and, 3 ns later, a fall, so the fall follows a recent rise |
| Receiver capacitance | `receiver_capacitance1_rise` and `_fall`: charge from the rail to the input threshold over that swing; `receiver_capacitance2_rise` and `_fall`: charge from the input threshold to the far slew threshold (80% of a rise, 20% of a fall) over that swing. Each against input slew and the pin's own output load, with the other inputs as for the pin capacitance, on the pin's committed receiver grid (the `receivers` entry of `grids/CORNER/CELL.json`), which `--refine` refines from the kit's index values of the pin's first arc as it refines the delay grids, each interval whose midpoint misses half of a 5% bound split; a cell without that entry takes the kit's index values. `tests/test_receiver_between.py` holds every sky130 receiver table to 5% of a run at 0.35 of every interval of both axes; the sg13g2 receiver tables are still on the kit's index values and are not tested between grid points |
| Table value of an arc | the slowest side state at each grid point |
| three_state_enable | control input threshold to output threshold, the output starting high impedance at the other rail (it floats at the operating point, is pulled there through 5 kohm and is released 0.3 ns before the edge) |
| three_state_disable | control input threshold to the output moving 10% of the swing away from its driven level, with 10 kohm from the output to the other rail beside the load |
| Leakage | `leakage_power` a state of the inputs, with its `when`: the current that the supply delivers times the supply voltage, at one DC operating point with the inputs at the rails and the outputs open, gmin 1e-18 S; one ngspice process a cell, `alter` between states; the states in the order of the kit's own library (sg13g2's `when` strings name the output level too, which must be what the function gives); `cell_leakage_power` is the mean of the states. A state with a node more than 5% of the supply beyond a rail is not a settled operating point and fails its cell (gmin alone can hold an isolated node at 1e18 V while the supply current looks plausible). A three-state output is taken in every state of its inputs, so driven and high impedance. No `related_pg_pin`, because neither kit's library has one there |
| three_state_disable transition | a scalar 0, as in the kit's library: a disable drives no edge, and OpenSTA takes the slew at a pin as the largest over every arc into it, so a table of the pull's own RC would become the slew at the output and time the next stage with it |
| Three-state output capacitance | charge over swing at the output with the driver off, in the same transient as the pin capacitance: a rise from the DC operating point and, 3 ns later, a fall. A fall of ebufn_2 Z after a long high interval takes more charge, because the node between the series NMOS has recharged by then. The written Z `fall_capacitance` is right for the measurement that eclink makes: `scripts/capacitance_order.py` gives 4.386 fF for the fall after the rise and 4.795 fF (+9.3%, past the 5% bound) for a fall from the DC operating point, as the delay definition starts (run of 2026-12-21, gmin 1e-18 S) |
| Load index of a three-state output | the total capacitance of the net, with the output's own written capacitance, because OpenSTA adds that capacitance to the load of the net that the output drives (as sky130's index does: the kit's ebufn_2 index starts at 0.5 fF plus the kit's 2.75 fF). The capacitor beside the output in every table into it, and in the receiver tables of the cell's inputs, is the index less that capacitance. A refinement that starts from the kit's index keeps the kit's capacitors (sky130's index less the kit's capacitance, sg13g2's index as it is) and adds the output's own capacitance, so the grid of sky130 ebufn_2 starts at 4.881 fF and that of sg13g2 ebufn_2 at 11.276 fF. A load index below the written capacitance fails its job |
| Pin limits | an input's `max_transition` is the largest slew index of its arcs, an output's `max_transition` the largest value of its transition tables and its `max_capacitance` the largest load index, as the kit's library writes them |

Arcs come from the function strings of the kit Liberty. For each input, every side-input vector that makes the output sensitive is simulated, so a22oi_1 has three side states an input and the select of mux2_4 has two. An input whose states give both senses, as the select of mux2_4 and of mux2_2, is written as the kit writes it: a positive_unate and a negative_unate timing group, each holding the slowest state of its own sense (for mux2_4 S, A0=0 A1=1 and A0=1 A1=0), so that OpenSTA times the sense that its case analysis gives. The link and driver models read such a pair as one arc of the slower group at each point, as the link deck takes the slowest side state. The definitions of the three-state measurements are also written into the comment of the cell. signoff does not simulate three_state_disable entries, and its arcs check places the load index of a table into a three-state output beside the output as a capacitor, where the index here counts the output's own capacitance as OpenSTA does. So the project checks every delay and transition table into a three-state output itself (`eclink.char.check`, run by `tests/test_products.py`): on the grid, between grid points and at the smallest load, with the index less the output's written capacitance, against 5% or 2 ps. `signoff/pending` keeps both items open with rows whose reason starts with 'tool:'.

The index grids are committed in `grids/tt_025C_1v80/CELL.json`. An ordinary run simulates that grid and the centre of every grid rectangle, and a centre whose interpolated value misses 5% or 2 ps fails the cell. `eclink char --refine` starts from the kit's index values, simulates every midpoint along both axes and at the centres, and splits each interval whose midpoint misses half that bound, for at most three passes and 16 values an index. You commit the grids that it writes.

`char` reports its progress on standard error. Its first line is written before the first job starts. It names the cells, the cores, the jobs and points of the whole run, and the jobs of each phase: pin capacitance, which runs first because the tables into a three-state output count its capacitance, grid and check points (each refinement pass with `--refine`), receiver and leakage. A line at every tenth of the jobs, and after any minute without a line, gives the jobs done and the time left over all phases. The time left scales the time so far by the estimated ngspice work of the jobs still to run against that of the jobs done. When a phase starts, a line names its jobs and how many were left out because their cells failed or missed. A further refinement pass adds its jobs to the count when it is planned. The last line and the summary on standard output give the same count of jobs, failed ones included. On a terminal a tqdm bar takes the place of the counting lines. Elsewhere, such as a pipe or a log, every line is plain text, and `extract` also writes one plain line for each cell.

## sg13g2

The same commands take `--kit ihp-sg13g2` and the kit's corner names:

    eclink extract --kit ihp-sg13g2 inv_4 buf_8 nand3_1 a22oi_1 mux2_2 ebufn_2 -o build/sg13g2/extracted
    eclink char --kit ihp-sg13g2 --corner typ_1p20V_25C --netlists build/sg13g2/extracted -o build/sg13g2/cells

`make lib KIT=ihp-sg13g2` runs both for the six cells and merges them into `build/sg13g2/lib/ecl_sg13g2_typ.lib`. Each kit is described once in `eclink/kit.py`:

| Item | sky130A | ihp-sg13g2 |
|---|---|---|
| Cell library and name prefix | sky130_fd_sc_hd, `sky130_fd_sc_hd__` | sg13g2_stdcell, `sg13g2_` |
| Layout that Magic extracts | one `.mag` a cell | the library's GDS, read whole |
| Magic rc file | `libs.tech/magic/sky130A.magicrc` | `libs.tech/magic/ihp-sg13g2.magicrc` |
| Device models and section | `libs.tech/combined/sky130.lib.spice`, `tt` | `libs.tech/ngspice/models/cornerMOSlv.lib`, `mos_tt` |
| Compiled Verilog-A | none | `libs.tech/ngspice/osdi/psp103.osdi`, loaded with `pre_osdi` at the top of each deck's control block |
| Supplies and body ties | VPWR, VPB to the supply, VGND, VNB to ground | VDD to the supply, VSS to ground (the cells have no body ports) |
| Port order | the kit's SPICE library | the kit's SPICE library (outputs first) |
| Liberty of a corner | `sky130_fd_sc_hd__CORNER.lib` | `sg13g2_stdcell_CORNER.lib` |
| Corner names | `tt_025C_1v80` | `typ_1p20V_25C` (process typ, slow or fast) |
| Technology LEF | `sky130_fd_sc_hd__nom.tlef` | `sg13g2_tech.lef` |

The header, thresholds, derate, units and operating conditions come from the kit's own Liberty of the corner, as for sky130. The kit's sg13g2 library has no `pg_pin` groups and no voltage map, so eclink writes none either. The refined grids are committed in `grids/typ_1p20V_25C/`, the cells in `lib/sg13g2/cells/` and the merged library in `lib/ecl_sg13g2_typ.lib`. A refinement that still misses half the bound after its last pass, or that would need more than 16 values, keeps its grid when every midpoint meets the whole bound.

With the PSP models, ngspice 45 (and 44.2) sometimes stops a transient with a time step too small at a breakpoint that follows a long flat stretch, among them the end time of the transient. A stop at the very end time comes after the last point is stored, so the run is kept. A stop at any other time is run once more with 0.8 of the largest time step, and a second stop fails the run.

CI rebuilds a fixed sample of sg13g2 cells on the committed grids and signoff judges it, together with the whole committed library (see CI). ebufn_2, the three-state cell, is left out of the written library and stands in `signoff/pending` with its measured error: its refinement from the kit's index meets the bound, but on that grid the centre points of an ordinary run, whose loads are cut into two groups, miss it with the enable arc. A sample cell that stands in `signoff/pending` as `brief:cell:NAME` writes a miss report in place of its Liberty file.

## Liberty library

eclink reads and writes Liberty with its own lossless reader (`eclink.liberty`), which keeps every group, attribute and comment in order and every number as its source text, so a file that is read and written again is unchanged to the last byte. A file that does not parse ends the command with an error that names the file and line.

    eclink merge build/cells/*.lib -o build/lib/ecl_tt.lib
    eclink subset build/lib/ecl_tt.lib --cells clkinv_4,buf_8 -o build/lib/ecl_tt_subset.lib
    eclink scale build/lib/ecl_tt.lib --cap 1.05 -o build/lib/ecl_tt_cap105.lib
    eclink diff build/lib/ecl_tt.lib other.lib --hist

| Command | What it does |
|---|---|
| `merge` | Checks the shape of every table (rows against index_1, values against index_2), as `subset`, `scale`, `diff`, `driver`, `link` and `ro` do, and joins libraries whose timing header is equal (units, thresholds, slew derate, nominal conditions, operating conditions, voltage maps). Templates are compared by name, variables and size. A header attribute that differs, a template of the same name and another shape, or a cell that appears twice ends the command with an error that names it. |
| `subset` | Keeps the header and the named cells. A short name (`inv_4`) matches the one cell whose name is a kit prefix (`sky130_fd_sc_hd__`, `sg13g2_`), or any name ending in `__`, followed by it. A short name that matches two cells is refused with both names. |
| `scale` | Multiplies every value and index of a unit by an exact factor (see Scaling). A unit with no values adds no history, and a scale that changes nothing is refused. |
| `diff` | Matches cells, pins, arcs, `receiver_capacitance` groups and tables by name, interpolates where the grids differ, and prints for each table type the median, mean and worst relative error, (first - second) / |second|, with a text histogram. A value below 2 ps (times) or 0.1 fF (capacitances) in magnitude is compared by its absolute difference. `--hist` also writes the histograms as a PNG under `build/diff/`. Leakage states are set side by side by their `when`, whatever the order of its terms, as `leakage_power` and `cell_leakage_power`; the two files must have the same `leakage_power_unit`. A cell, pin, arc, table or leakage state in one file only is listed. Every other table that diff meets and does not compare is counted and listed under not compared with its reason: a table kind that diff does not know (an LVF `ocv_sigma_cell_rise`), a table outside the groups that diff reads (a CCS `normalized_driver_waveform` or a `ccsn_first_stage` table), or two tables of different dimension or axes. |

A table whose values do not fit its indices ends every command that reads the library, whether or not the command uses that table. The error gives the file and line, the table and its template, and the cell and pin that hold it (`ecl_tt.lib:214: receiver_capacitance1_rise (del_1_7_7): values row 3 has 6 values, index_2 has 7, in cell sky130_fd_sc_hd__a22oi_1, pin A1`).

`merge`, `subset` and `scale` refuse an output that is a folder, that lies under a file or whose resolved path is one of their own inputs before they read anything, so an input is never replaced. Missing folders above the output are made, and `scale` removes them again when it fails. A read-only place is left to the write, which names the reason that the system gives.

`make lib` merges the characterised cells into `build/lib/ecl_tt.lib` and writes a subset and a scaled copy beside it. CI writes the same three products of its sample in `build/sample/`. The tests read every one of these files and the per-cell files a second time with liberty-parser from PyPI and compare cells, pins, arcs, capacitances and every table number with eclink's own reading. `lib/ecl_tt.lib` is committed as the merged library, and signoff judges it whole in every CI run.

## Driver and link models

    eclink driver lib/ecl_tt.lib --cell buf_8 --arc A:X
    eclink driver lib/ecl_tt.lib --cell buf_8 --arc A:X --csm --slew 0.1
    eclink link --driver buf_8 --tx met2:400u --lump 50f --rx met2:100u --load nand3_2:A
    eclink link --driver clkinv_4 --tx met3:200u --lump 20f --load clkinv_4:A

`driver` fits Rdr and Cdr of delay = a Rdr (Cdr + C) locally to an arc's delay table, or with `--csm` builds the current-source driver from one held-output ngspice run. `link` prints the reduced delay (the link's moments, its pi model, the driver's table delay at the effective capacitance and the D2M wire delay) and equation (1) of Impact of On-Chip Interconnect on the Performance of 3-D Integrated Circuits With Through-Silicon Vias: Part II, section II term by term, each marked inside or outside its class, then the current-source delay, which is the judged link delay, at the driver's slowest side state and with the receiver's two-piece capacitance, then OpenSTA's delay of the same link SPEF with its default and its two-pole calculator. With `--spef` and `--deck` it writes the SPEF and runs the 20-segment ngspice deck, and prints every model's error against it. OpenSTA times each edge with the driver's side inputs tied as the deck's state of that edge, or, without `--deck`, as the current-source delay's state, and its line names the state. The driver models guide (`doc/driver.rst`) and the link guide (`doc/link.rst`) give the method, the gates and the measured figures.

Without `--load`, `driver` first prints a headline with Rdr and Cdr of both edges at the middle slew and load index of the table (the lower of the two middle values for an even count). Then it prints the fit of every window, and two counts under the table. A window whose residual exceeds 5% is marked `refused`. A fit outside the physical range is marked on its row, and each mark is counted under the table:

| Mark | Fit |
|---|---|
| `Rdr<1ohm` | Rdr below 0.001 kohm, which includes zero and negative values |
| `Rdr>1Mohm` | Rdr above 1000 kohm |
| `Cdr<0` | Cdr below zero |
| `Cdr>Cmax` | Cdr above the largest load index of the edge's table (Cmax, shown above the table) |

A fit exactly at a limit is inside the range, and a fit with Rdr at or below zero is also refused. With `--csm`, `driver` writes a line before the held-output run, naming its folder, and one before the Cout fit of each edge.

The tables into a three-state output, such as ebufn_2 Z, take the net's total capacitance with the output's own written capacitance as their load index (see Characterisation). `driver`, `link` and every model of a link read them on the load beside the output, which is that index less the written capacitance, so a link's load is read in the table at that load plus the output's capacitance, as OpenSTA reads it, and Rdr, Cdr and Cout hold the output's own capacitance. Both `driver` reports then say so in one line, and their loads are those beside the output.

`link` checks the given `--slew` against the slew index of the driver arc's delay tables, and the capacitance of the wires and the lump against its load index (the load beside a three-state output), before any model runs. The error names the options and the range. The receiver pin adds its own capacitance inside the model, so a link within a few fF of the last load index can still stop there with the model's own message. `--spef` must name a file ending in `.spef`, other than the library.

A weak driver through a long resistive wire can give the receiver pin a slew past its `max_transition` and past the slew index of its receiver capacitance table. The link is still reported in full. The report gives one `max_transition` line an edge with the pin's limit (its own `max_transition`, else the library's `default_max_transition`), the current-source model's pin slew and the slack, marked `VIOLATED` as OpenSTA marks it. The current-source and reduced models then take the receiver capacitance at the last slew of the table's index and say so on their own lines, because the receiver table holds no value past it. The deck and OpenSTA need no table value there. The unseen link point `a22oi_weak_long_to_clkinv` is of this kind.

A link deck runs each input edge in a transient of its own, the input rise first and then the input fall, and each transient starts from the DC operating point with the input at its first rail, as the characterisation's own transients do. The second edge therefore starts from a settled link, so its delay does not depend on how long the first edge was given, and the receiver pin must be within 2% of its rail at the start and at the end of each transient. The link points run their ngspice decks in batches: one deck for each driver arc, side state and run length (links whose runs end within twice the shortest of them), with every such link as an instance of its own (its own input, driver, wires and receiver) in the same two transients, so that the device models load once a deck. The inputs are behavioural sources, which set no breakpoints, so every link steps on the same time grid as in a deck of its own, and `tests/test_link_gates.py` holds three links to their own decks within 0.01 ps. `eclink link --deck` still writes a plain deck of its one link in each state folder, which you can run with `ngspice -b link.sp`. The link gate reads the committed `lib/ecl_tt.lib` with fresh decks and the netlists in `build/extracted`.

## Ring oscillators

    eclink ro --stage clkinv_4 --stages 21,41 --link tx=met3:200u,lump=20f --simulate

`ro` predicts the period of a ring of one inverting cell with one link in each stage as N (t_rise + t_fall), with the stage delays from the current-source link model, each stage driven by the waveform that the model gives at the input of the stage before, repeated until that waveform repeats. With `--simulate` it runs the ring in ngspice with the extracted netlists and 20-segment links, and with `--measured FILE.csv` it prints measured frequencies beside both. `tests/test_ro_gate.py` holds the prediction within 10% of the simulated ring on every case of `tests/cases/ro/rings.csv`, the statement's 21 and 41-stage rings and seven more, three of them short rings of a few stages whose 3% goal is not met (see the ring guide). The guide `doc/ring.rst` gives the method and the results. `--slew-start` must be positive and within the slew index of the stage's transition tables and of its input's receiver tables, and the link and the next stage's input together must be within the stage's load index. Both are checked before the first lookup. With `--simulate`, `ro` says how many ring decks run at once. Each deck writes a line on standard error when it starts, naming its run folder. When it ends, it writes its ngspice time and period, or its time if the run fails.

## Timed paths and mapping

OpenSTA times a path from an input port through the link's driver, the link SPEF and the receiver to an output port with `sta/path.tcl`, and `tests/test_path_gate.py` holds it within 10% of the same path in ngspice. A chain path is a row of cells from an input port to an output port, each with its other inputs on tie ports under `set_case_analysis`, and at most one link between two of them (`tests/cases/path/chains.csv`, `sta/chain.tcl`); `tests/test_chain_gate.py` holds each within the same 10%. Yosys maps a small design onto every library that eclink writes, with the gate types that the library's functions realise, and proves the mapped netlist equal to the RTL (`eclink.synth`, scripts in `synth/`). The guide `doc/paths.rst` gives both with their results.

## Sign-off and open items

Each configuration includes the locked limits file of its kit and adds its libraries, cells and extracted netlists:

| Configuration | Judges |
|---|---|
| `signoff/eclink.toml` | the fresh sky130 sample `build/sample/ecl_tt_sample.lib`, with `[[rebuilt]]` of each sample cell against `lib/cells/`, and the two planted faults |
| `signoff/eclink_committed.toml` | the committed sky130 library `lib/ecl_tt.lib`, all six cells |
| `signoff/eclink_sg13g2.toml` | the fresh sg13g2 sample `build/sg13g2/lib/ecl_sg13g2_sample.lib`, with `[[rebuilt]]` against `lib/sg13g2/cells/` |
| `signoff/eclink_sg13g2_committed.toml` | the committed sg13g2 library `lib/ecl_sg13g2_typ.lib`, five cells |

The faults of the statement of work are `[[fault]]` entries: `tests/faults/halve_scale_factor.patch` must make `make scale-test` fail and `tests/faults/swap_link_wires.patch` must make `make equation-test` fail. `signoff/eclink_corners.limits.toml` and `signoff/eclink_sg13g2_corners.limits.toml` are locked copies for the slow and fast corners, which no configuration includes yet. Each configuration sets signoff's ngspice gmin to 1e-18 S (`[spice] options`), the gmin of eclink's leakage decks: signoff prints each leakage state at that gmin and at 1e-15 S, where the shunts add their own current (the all-low state of nand3_2 reads 0.0196 pW at 1e-18 and 0.0265 pW at 1e-15 in signoff's run of 2026-12-20). `signoff/pending` lists every part of the statement of work that is not built yet, one row each with its reason. A test fails when a row names an accuracy check, because an accuracy miss must fail CI instead.

## CI

`make test`, which CI runs, does not characterise every cell. It rebuilds a fixed sample of cells at each kit's typical corner on the committed grids, runs pytest with the link, path and ring gates on the committed libraries with fresh ngspice decks, and signs off both the fresh samples and the committed libraries whole. signoff's arcs check simulates every table of a committed library afresh, on and between grid points, so every cell is judged against ngspice in every CI run. `make lib` rebuilds every cell.

| Kit and corner | CI rebuilds | Only `make lib` rebuilds |
|---|---|---|
| sky130A, tt_025C_1v80 | clkinv_4, mux2_4, ebufn_2 | buf_8, nand3_2, a22oi_1 |
| ihp-sg13g2, typ_1p20V_25C | inv_4, nand3_1, mux2_2, and ebufn_2 as a miss report | buf_8, a22oi_1 |

The nets that CI simulates afresh are every row of `tests/cases/link_points.csv` with every side state of its driver arc, the ordering pair of the link gate, the four timed paths of the path gate, the three chains of `tests/cases/path/chains.csv`, the rings of `tests/cases/ro/rings.csv`, the five stack-node points of `tests/test_stack_gmin.py` and every sky130 receiver table at 0.35 of its intervals, all on `lib/ecl_tt.lib` and the extracted netlists.

The sample lists are fixed in the Makefile (`SAMPLE`, `SG_SAMPLE`) and are never edited after a miss. A sample cell that stands in `signoff/pending` as `brief:cell:NAME` misses the bound, so its make target runs it with `eclink char --misses`, which writes `NAME.misses.csv` (every point between grid points that misses, with its error) in place of its Liberty file, in a folder of its own (`build/sample/misses`, `build/sg13g2/misses`) that no signoff configuration reads. `tests/test_sample_misses.py` holds the worst miss to the figure of the row (`worst miss N%`). It fails when the miss grows past that figure, and when the cell meets the bound while its row still stands.

pytest runs the test files on every allowed core with pytest-xdist, each file on one worker, with the ring and link gates first because they run longest. Each step of `make test` prints the time at which it starts.

The budget below is one run of `.ci/run` on a clean clone with an empty `HOME`, under `taskset -c 0,1` with nothing else running (commit f39cabd, 2026-12-21). The limit of CI is 60 minutes on two cores, and this release keeps it within 40 minutes, so that the slow and fast corners of both kits fit.

| Step | Count | Two cores |
|---|---|---|
| Set-up: Debian packages, tool check, venv and Python packages | | 26 s |
| Extraction, both kits | 12 cells | 3 s |
| sky130 sample at tt_025C_1v80 | 3 cells, 36 jobs | 105 s |
| sg13g2 sample at typ_1p20V_25C, with the sg13g2_ebufn_2 miss report | 3 cells and 1 miss report | 425 s |
| pytest on two workers | 1477 tests, with the link gate (53 rows), the ring gate (9 rings), the path gate (4 paths), the chain gate (3 chains) and the receiver tables between grid points (990 points) | 413 s |
| signoff, four configurations | 2 samples, 2 committed libraries, 2 faults | 26 s |
| Total `.ci/run` | | 998 s (16.6 min) |

In the run of commit e57fc89, within pytest, the link gate's 32 decks took 139 s of process time, its 20 held-output runs 833 s and its 14 driver state runs 57 s, on two cores shared with the other test files. The run before the pruned model section, the link decks grouped by run length and the ring runs of 7 periods (commit 983ee09) took 3153 s.

## CharLib peer

CharLib 1.0.0 characterises the same six cells as a peer, so that you can see where the two tools differ. It is not part of CI, and nothing in the written libraries comes from it.

    make peer

`make peer` installs Debian's `libngspice0` (ngspice 44.2) and a venv `.peer-venv` with CharLib 1.0.0 and PySpice 1.5 from PyPI, and names that library in `NGSPICE_LIBRARY_PATH` for the peer run only. eclink itself runs ngspice 45 as a program. CharLib reads its measures through the reader in `peer/measures.py`, which stands in for the PySpice fork that CharLib was written against. The run then

1. writes CharLib's configuration of each cell from eclink's inputs (`scripts/peer_config.py`): the extracted netlist in a wrapper that ties the body pins, the kit's models and thresholds, and the kit's index values as full-ramp slews (the 20% to 80% value divided by 0.6) in pF and ns,
2. runs CharLib and eclink on the same cells and grid points on the same cores and writes the times (`scripts/peer_bench.py`),
3. maps CharLib's library back to the kit's cell names and slews (`scripts/peer_map.py`), and
4. prints `eclink diff` of CharLib's library against eclink's tables at the same points and against the kit's, with histograms in `build/peer/`.

Every CharLib process runs with `PYTHONHASHSEED=0`, because CharLib orders a function's inputs by Python's string hashing, and with a random seed it can hold a side input of a22oi_1 at a level that blocks the arc. `peer/charlib_run.py` refuses to start without a fixed seed and stops a cell before its first simulation if one of CharLib's test vectors does not move the output.

The peer guide (`doc/peer.rst`) gives the histograms, the medians, the throughput of both tools and every cell or arc that CharLib could not describe. CI runs the reader's own tests and reads the committed peer library `lib/peer/charlib_tt.lib` with liberty-parser and OpenSTA.

## Layout

| Folder | Contents |
|---|---|
| `eclink/` | the package: `kit.py`, `spice.py`, `extract/`, `char/` (deck templates in `char/decks/`), `liberty/`, `link/` (the link models and decks), `ro/`, and `sta/` (every OpenSTA run: the timed path, the chain path, the link anchor, and the `link` command's report that reads them), which build on `link/`, which imports none of them |
| `grids/` | committed index grids, one folder a corner |
| `sta/`, `synth/` | Tcl for OpenSTA and Yosys scripts |
| `lib/` | committed Liberty samples: `ecl_tt.lib` (merged) and `cells/`, one a cell, `ecl_sg13g2_typ.lib` and `sg13g2/cells/`, and `peer/charlib_tt.lib` from the CharLib peer run |
| `peer/` | the CharLib peer's measure reader and launcher, run in `.peer-venv` |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | pytest; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere |
| `doc/` | design review table, benchmark and kit median, driver models, link model, timed paths and mapping, ring oscillators, CharLib peer |
| `scripts/` | `bench.py` (`make bench`), `bench_liberty.py` (`make bench-liberty`), `link_points.py`, and `peer_config.py`, `peer_bench.py` and `peer_map.py` (`make peer`) |

## Scaling

`eclink scale` multiplies every value of a unit in a library by an exact factor and writes the result to a new file:

    eclink scale lib/cells/sky130_fd_sc_hd__buf_8.lib --cap 1.05 --time 1/1.05 -o build/buf_8_scaled.lib

A factor is a decimal (`1.05`) or a ratio of decimals (`1/1.05`), and it must be above zero. It is applied in rational arithmetic to the decimal text of each value, so no binary rounding takes place. The header units do not change.

| Option | Values scaled |
|---|---|
| `--cap` | pin `capacitance`, `rise_capacitance`, `fall_capacitance`, `max_capacitance`, `min_capacitance`, and each table index whose template variable is a capacitance (`total_output_net_capacitance`) |
| `--time` | delay, transition and constraint table values, `max_transition`, `default_max_transition`, and each table index whose template variable is a time (`input_net_transition`, `related_pin_transition`, `constrained_pin_transition`) |
| `--res` | resistance attributes such as `pulling_resistance` |
| `--leakage` | the `value` of every `leakage_power` group and `cell_leakage_power`, in the library's `leakage_power_unit` |

The unit of a table index is taken from the `variable_N` of the table's template. A variable, a table kind or a template that eclink does not know ends the command with an error that names it. The placeholder indices of the templates (1, 2, 3) are left as they are.

When the exact product has a finite decimal expansion, it is written in full with the decimals of the source value plus those that the factor adds (1.01 scaled by 1.05 is written 1.0605). A factor such as 1/3 or 1/1.05 gives products without a finite expansion. These are rounded to nearest, with enough extra decimals that the error stays below a hundredth of a unit in the last source decimal once the inverse factor is applied (0.01 scaled by 1/3 is written 0.00333).

Every step is recorded as a comment at the top of the library group, for example `/* eclink scale cap 21/20, 2 more decimals */`. When the product of the factors of a unit comes back to exactly 1, each value of that unit is rounded to its current decimals less the decimals that the history added, and the comments of that unit are removed. A file scaled by K and then by 1/K, in either order, is therefore the source again, by value and by text for the files that eclink writes. You must give the inverse exactly. A rounded reciprocal such as 0.952381 after 1.05 does not cancel the history, and the values stay scaled. A file that was edited after scaling, so that a value has fewer decimals than the history added, cannot be restored and is refused.

`eclink.liberty.scale.round_trip_restores(source, scaled_back)` compares two libraries value by value and returns the places where they differ, so an empty list means that the round trip restored the source.
