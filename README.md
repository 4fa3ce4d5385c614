# Dynamic-logic cells for IHP SG13G2

This library adds domino gates to the IHP SG13G2 digital flow, so that you can place them on critical paths beside the kit's sg13g2_stdcell cells. Every cell sits in the kit's 3.78 um CoreSite row, carries its own substrate and well taps under the rails, and abuts the kit's cells. Each layout is generated from Python, drawn by Magic in batch, and judged by the kit's own DRC and LVS decks.

## Getting started

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and Magic 8.3, KLayout, ngspice 45, Icarus Verilog, OpenROAD, OpenSTA and `signoff` on the `PATH`. Two commands do all of the set-up:

| Command | What it does |
| --- | --- |
| `make` | Installs the Python packages into `.venv`, builds and extracts every layout, characterises every cell into `build/`, copies the generated views onto their committed paths, routes and times the showcase block, runs `signoff run signoff/dyn.toml`, compares its speed benches with the Liberty tables and its keeper benches with an operating point of each held state. |
| `make test` | Installs the Python packages into `.venv` in the same way, and runs the test stages: unit tests, every layout built and extracted, the characterisation with the Verilog models and datasheets while the showcase block is routed and timed beside it, and the whole sign-off run with its faults followed by the checks of the speed and keeper benches, then prints `signoff/pending`. |

`.ci/run` is the CI entry point. It installs the pinned Debian packages that the project uses, checks that the machine's tools are on the `PATH`, and calls `make test` alone, so CI runs the command that you run.

## Sign-off

The project needs the `signoff` command, which judges the library and builds nothing. Its configuration is `signoff/dyn.toml`, which includes the locked specification `signoff/dyn.limits.toml` with the kit and the corners (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). The last line of a run is the verdict, and only a last line of SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. No release is cut while `signoff/pending` holds a row.

The arcs check of `signoff` does not simulate the falling-input window constraints of a domino cell, because no input sequence that the precharge rule allows shows them. The window bench stands in for it (`char/window.py`, run by `signoff` as the `[[bench]]` named window for dyn_and4_1, dcvs_window for dyn_dcvs_nand2_1 and xc_window for dyn_xc_nand2_1). At every point of each setup and hold table, in a transient of its own under `signoff`'s models and netlist, with one ngspice run for the table points of each pin and one for its points between them, it checks that the cell works with the data falling at the value in every side state of the input, and is disturbed in at least one of them with the value cut short by 30% of its size. Between the table points it checks that the cell works in every side state at the setup and hold that STA interpolates there: at 174 ps on both pins where that is no table point, and at the centre of every table cell. A dual-rail input is judged on the output whose function holds it, so A and B on X and A_N and B_N on Y. The spec rows `CELL_window_failures` and `CELL_window_between_failures` must be zero, and the rows `project:tool:CELL/window` of `signoff/pending` record why the stand-in is needed.

A domino cell is worth placing only where it beats the kit's static gate beside it. Every spec row's name begins with the name of its cell, and a keeper row names its node or output. The benches run on the extracted netlists at tt and ss, with an input slew of 174 ps and a load of 39 fF on every output.

| Bench | Spec rows | What it holds |
| --- | --- | --- |
| `benches/and4_speed.sp` | `dyn_and4_1_speed_ratio` | The worse of CLK to X and A to X of dyn_and4_1, at most 0.75 of A to X of sg13g2_and4_1 in the same deck |
| `benches/dcvs_nand2_speed.sp` | `dyn_dcvs_nand2_1_speed_ratio` | The worse of CLK to X and A to X of dyn_dcvs_nand2_1, at most 0.75 of A to X of sg13g2_and2_1 in the same deck |
| `benches/xc_nand2_speed.sp` | `dyn_xc_nand2_1_speed_ratio` | The worst of CLK to X, CLK to Y, A to X and A_N to Y of dyn_xc_nand2_1, at most 0.75 of A to X of sg13g2_and2_1 in the same deck |
| `benches/and4_keeper.sp` | `dyn_and4_1_keeper_dyn`, `dyn_and4_1_keeper_x` | With CLK high and A low for the longest evaluate phase that `cell.toml` declares, the dynamic node above 90% and X below 10% of VDD |
| `benches/dcvs_nand2_keeper.sp` | `dyn_dcvs_nand2_1_keeper_dx`, `_keeper_x`, `_keeper_dy`, `_keeper_y` | The same limits on each node and output, over the longest evaluate phase with every rail low and with the other node discharged |
| `benches/xc_nand2_keeper.sp` | `dyn_xc_nand2_1_keeper_dx`, `_keeper_x`, `_keeper_dy`, `_keeper_y` | The same limits with every rail low, where both cross-coupled keepers are off and only the feedback keepers hold the nodes |
| `benches/xc_nand2_keeper.sp` | `dyn_xc_nand2_1_keeper_dy_evaluated`, `_keeper_y_evaluated`, `_keeper_dx_evaluated`, `_keeper_x_evaluated` | The same limits on the node that did not evaluate, once the other node has discharged and its cross-coupled keeper has turned on |
| `benches/and4_sharing.sp`, `benches/dcvs_nand2_sharing.sp`, `benches/xc_nand2_sharing.sp` | `CELL_sharing_x` | Stretch rows, printed until the charge-sharing deck judges the cells |
| `benches/dff_clk_q.sp` | `dyn_dff_1_clk_q_ratio` | CLK to Q of dyn_dff_1 over that of sg13g2_dfrbp_1 in the same deck, for Q rising and for Q falling, the worse at most 1.0 |
| `benches/area_ratio.py` | `dyn_dff_1_area_ratio` | The area of dyn_dff_1 over that of sg13g2_dfrbp_1, from the SIZE of each macro in its LEF file, at most 0.75 |
| `benches/dff_clock_charge.sp` | `dyn_dff2_1_clock_ratio` | The charge that CLK draws over a rising and over a falling edge, dyn_dff2_1 over dyn_dff_1 in the same deck, the worse at most 1.5 |

The keeper benches hold the cell for 100 us with a largest time step of 20 ns. The print step alone would cap every step at 1 ns, and the larger step gave the same shares within 0.00002 in `signoff sim` on the extracted netlists at tt and ss.

`signoff` takes the figures of these benches as the decks print them, so test stage 4 checks each kind once more after the sign-off run. `python -m char.speed_check` compares the delays of every speed bench with the Liberty tables at the same point. `python -m char.keeper_check` runs an operating point of every held state of the keeper benches on the same extracted netlist, with the held node set near VDD, and requires each node and output figure to lie within 5% of VDD of it, which a figure read from the wrong node, output or rail would miss by most of VDD. Note that the two nodes of a dual-rail cell are both at VDD with every rail low, so a bench that read one for the other there would agree, and the faults that remove each keeper on its own cover that case. The sizing note of each cell (`cells/CELL/sizing.md`) gives the figures of these benches and the runs that set the sizes.

## Cells

| Cell | Function | Style | Width |
| --- | --- | --- | --- |
| dyn_and4_1 | X = A & B & C & D while CLK is high, X low while CLK is low | footed single-rail domino with a feedback keeper | 4.80 um (10 sites) |
| dyn_dcvs_nand2_1 | X = A & B and Y = A_N \| B_N while CLK is high, X and Y low while CLK is low | footed dual-rail DCVS domino with a feedback keeper on each node | 5.76 um (12 sites) |
| dyn_xc_nand2_1 | as dyn_dcvs_nand2_1 | footed dual-rail XC domino with a cross-coupled and a feedback keeper on each node | 7.68 um (16 sites) |
| dyn_dff_1 | Q takes D at the rising CLK edge | static master-slave flip-flop of clocked-inverter latches, no reset | 9.60 um (20 sites) |
| dyn_dff2_1 | Q0 takes D0 and Q1 takes D1 at the rising CLK edge | two such flip-flops that share one clock inverter pair | 17.76 um (37 sites) |

Each cell has a folder under `cells/` with the following files:

| File | Contents |
| --- | --- |
| `CELL.cdl` | Transistor schematic, written by hand |
| `cell.toml` | Declaration of the cell: style, footing, precharged nodes with the type and gate of each keeper, clock pin, input rule and leakage states, or for a flip-flop the data input, output, clock and slave node of each bit |
| `CELL.py` | Layout source, which uses `layout/` |
| `CELL.tcl` | Magic Tcl generated by `CELL.py` |
| `CELL.lef` | LEF abstract written by Magic |
| `CELL.v` | Verilog model with specify delays, generated from `cell.toml` and the tt Liberty |
| `datasheet.md` | One-page datasheet, generated from `cell.toml` and both Liberty files |

The Liberty files of the library are `lib/dyn_tt_1p20V_25C.lib` and `lib/dyn_ss_1p08V_125C.lib`. Every domino cell is marked `dont_use` there, so that synthesis never maps static logic onto a clocked cell, and you instantiate it by name. The flip-flops are not, and each bit is an `ff` group with setup and hold tables of a rising and of a falling data edge on 5 x 5 axes: the kit's four constraint points and 174 ps, where the datasheets and the Verilog read them. Their CLK to Q tables have no reset arc, because the cells have no reset, so place them only where a register needs none.

The setup and hold of a flip-flop are where CLK to Q has grown by 10% over its value with the data edge far from the clock edge, the usual definition for static flip-flops. The characteriser (`char/flop.py`) searches them with copies of the cell in transients of a clock pulse with 30 ps edges and then the tested rising clock edge, in one job for the limits whose output rises and one for those whose output falls. Each copy tests one kind, data edge and history. It starts from the old output level, which an initial condition sets on the slave node that `cell.toml` names for each bit, and which the pulse clocks in again, as the preceding clock edge does in a register. A setup is searched with the data at its old level from the start, as in a register that holds its data, and with the data coming to its old level in a 30 ps edge that ends 0.8 ns before the pulse rises, as in a register whose data changes every cycle, and the Liberty carries the larger of the two. A hold copy's data comes to its old level as the pulse falls, and the first tested data edge or the clock edge of the transient starts 1 ns later, because the stack nodes of the clocked inverters settle for microseconds after a data edge. Both bits of dyn_dff2_1 take their own offsets in the same copies. `signoff` simulates each table value at one grid point in its arcs check, which a push-out well past 10% still passes. The flip-flop bench (`char/flop_check.py`, run by `signoff` as the `[[bench]]` named dff_constraints for dyn_dff_1 and dff2_constraints for dyn_dff2_1) therefore searches every setup and hold again at 174 ps on both pins on the extracted netlist, with its own decks, one ngspice process a transient and an even split of each bracket. The middle of the rising edge of its clock pulse lies 3.3 ns before that of the tested clock edge, and the pulse falls 0.8 ns later, both in 174 ps edges. It searches each setup with the data held at its old level and with the data taking its old level 4.1 ns before the tested edge, and each hold with the data taking the level to be stored 2 ns before it. Every transient has a reference copy of each output edge with the data held. The spec rows `CELL_constraints_174` require the Liberty value within 5% or 2 ps of every limit found there.

Inputs of a domino cell must be monotonic. Each input may rise while CLK is high, and an input that has risen must stay high until CLK falls, because the dynamic node does not recharge before precharge. An input that falls after CLK has risen leaves an evaluated output high until CLK falls. The Verilog model does the same, and the Liberty gives every data input a falling-edge setup and hold to the rising CLK edge, which bound the window around that edge in which a falling input can leave its output wrong or glitching. Keeping inputs stable while CLK is high is the rule of the block, which launches them from latches that are transparent while CLK is low. CLK must stay low until every output has fallen below 10% of VDD, which takes the Liberty's CLK-falling delay plus its fall transition at the output's load. The Liberty holds no min_pulse_width, so STA does not check this.

The inputs of dyn_dcvs_nand2_1 and dyn_xc_nand2_1 come in dual-rail pairs (A, A_N) and (B, B_N), and both rails of a pair must never be high together, which each cell's `legal` rule in `signoff/dyn.toml` states. A pair that a footed domino stage drives has both rails low in precharge and one rail rising in evaluate. A pair from a latch and a kit inverter has one rail high from precharge on, which the foot allows.

## Showcase block

`blocks/showcase/` shows the domino cells working in a routed block. Its structural netlist (`showcase.v`) launches eight inputs from sg13g2_dllrq_1 latches, which are transparent while CLK is low, so every domino input is stable while CLK is high. dyn_and4_1, dyn_dcvs_nand2_1 and dyn_xc_nand2_1 evaluate in the first stage, and a second dyn_and4_1 and dyn_dcvs_nand2_1 take the first stage's outputs in the same evaluate phase. Each domino output is captured by an sg13g2_dlhq_1 latch, which is transparent while CLK is high and holds the evaluated value when CLK falls and the output precharges. The complement rail of each dual-rail input comes from its launch latch through an sg13g2_inv_1. The project's flip-flops sit at the block's edges on the same clk. d[0] passes through dyn_dff_1 (`input_register`) before launch_0, and its Q changes just after the rising edge, while launch_0 is closed. The capture latches of q[3] and q[4] feed dyn_dff2_1 (`output_register`), which takes, at the rising edge on which those latches open again, the values that they have held since clk fell. Never place a domino gate between rising-edge flip-flops on its own clock, because the flip-flop samples the precharged 0.

The table gives each output from the values that the launch latches hold while it is captured. a[0] is the d[0] that the input register took at the rising edge before, and a[1] to a[7] are d[1] to d[7] of the CLK-low phase just before the capture.

| Output | Value captured in one cycle |
| --- | --- |
| q[0] | a[0] & a[1] & a[2] & a[3], from dyn_and4_1 |
| q[1] | a[4] & a[5], from X of dyn_dcvs_nand2_1 |
| q[2] | !(a[4] & a[5]), from Y of the same cell |
| q[3] | q[0] & q[2] & a[6] & a[7], from the second dyn_and4_1, through the output register one cycle later |
| q[4] | q[1] & a[6], from X of the second dyn_dcvs_nand2_1, through the output register one cycle later |
| q[5] | !(q[1] & a[6]), from Y of the same cell |
| q[6] | a[6] & a[7], from X of dyn_xc_nand2_1 |
| q[7] | !(a[6] & a[7]), from Y of the same cell |

`make block` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform in `build/block/`, from the freshly built LEF and GDS and the committed Liberty (`blocks/showcase/config.mk`), with one thread for each tool and a fixed seed. The SDC (`showcase.sdc`) stops clock propagation at every domino output, and CTS builds one tree, on clk, without insertion delay. `blocks/flow.py` stops the flow after CTS when its log names any other net as a clock net, because CTS otherwise takes each domino output for a clock net of its own. `blocks/timing.py` then times the routed netlist with its SPEF in OpenSTA at tt and ss, with the kit's typ or slow Liberty beside the library's, writes `build/block/timing.md` and fails on a negative setup or hold slack. The SPEF comes from the platform's one extraction corner and serves both corners. `blocks/showcase/timing.md` is the report of a named run.

OpenSTA times each domino output as a path from the clock source through CLK to X into its capture latch, which borrows the time that X takes past the opening edge. The hold check of the capture latch is the race between the latch closing and X falling when CLK falls. The falling-edge setup and hold of every domino input are checked against the launch latches. The input register's path into launch_0 is checked for setup at the falling edge that opens the latch and for hold at the rising edge that closes it, where the register's CLK-to-Q is the margin. The output register's hold check is the race between a capture latch opening and the register sampling on the same rising edge, where the latch's GATE-to-Q is the margin. The report gives the setup and hold slack of every flip-flop pin.

The `routed` check of `signoff` reads the routed ODB and GDS named in the `[routed]` table of `signoff/dyn.toml`, checks that the block uses every cell as now drawn, and runs the kit's DRC and LVS on it.

`blocks/simulate.py` simulates the structural and the routed netlist with Icarus Verilog (`iverilog -gspecify`), the project's cells' Verilog models written from the Liberty of the corner, and the kit's Verilog with its UDP file. The testbench (`showcase_tb.v`) drives 500 cycles from a fixed seed, with each input high in three cycles of four, so q[0] is expected high in about a third of them. It compares every captured output with a reference model in plain Verilog just before each rising CLK edge, and every flip-flop output with its one-cycle latency: q[3] and q[4] from the second cycle on, once the output register holds a capture, and the input register's Q, which no output shows directly, through the hierarchical name `dut.input_register.Q`. The specify delays stay on, because with zero delays the capture latch closing and the domino output falling would race on the same CLK edge. Note that the kit's Verilog gives every kit cell zero delay, so only the project's cells carry the delays of the corner. The output register and the capture latch that feeds it therefore switch on the same simulation time step, and the order of those events in Icarus decides which value the register takes. A wrong order would show as mismatches on q[3] and q[4], never hide one, and OpenSTA checks the real margin. `make block` runs the simulation at tt and ss and fails on any mismatch, or when q[0] is expected high in fewer than 100 cycles.

## Building the views

Every generator writes into `build/`. `make layout` writes `build/tcl`, `build/mag`, `build/gds` and `build/lef`, running one Magic process per cell in its own folder under `build/magic/`. `make views` copies the generated Tcl and LEF onto their committed paths, and the `[[rebuilt]]` entries of `signoff/dyn.toml` check that the committed copies equal a fresh build. `make extract` writes the extracted netlists into `build/extracted/` with `signoff extract`. `make char` characterises them into `build/lib/`, `make verilog` writes `build/verilog/` and `make datasheet` writes `build/datasheet/`.

The row template (rails, taps, wells, pSD and the routing tracks) is measured from the kit's GDS and LEF by `layout/measure_template.py`, which writes `layout/template.py` and `doc/template.md`. It reads the cell outlines and pins with KLayout's LEF reader, and the site, the manufacturing grid and the routing tracks, which that reader passes over, from their own LEF statements. `make template` measures again and rewrites both files.

## Characterisation

`char/run.py` characterises every cell at every corner of the specification on the netlist that `signoff extract` writes, with the kit's device models of that corner. It writes one ngspice deck per cell, corner and arc, loops over the grid inside that one ngspice process, and runs as many processes at once as there are cores, each with one thread in its own folder under `build/char/`. The window search of each pin and corner also runs in one ngspice process, as described below. It prints each job as it ends, and then the transient count, the copies of the cell that the transients simulated and the time of the window constraints of every pin and of the delay arcs of every cell, at each corner and over both. Because every job's points run in a fixed order and the outcomes are gathered in the order of the plan, the Liberty is the same whatever the number of workers.

The tables use the kit's 7 x 7 slew and load axes, and the thresholds and units of the kit's typ Liberty header. An input is a straight ramp whose 20% to 80% time is the table's slew.

| Figure | How it is measured |
| --- | --- |
| Delay and output transition | 50% to 50%, and 20% to 80% of the output, after the input edge of the arc. An arc with several side states is first run in each state at the four corners of the grid, in one ngspice process, and the whole grid is run in the state whose delays there add up to the most. |
| Internal energy | Supply energy from the input edge to the end of the run, less the final leakage over that time and less the load's C V squared where the supply charges the load |
| Pin capacitance | Charge delivered by the input's source over the swing, at 174 ps and 1 fF, rising in the state of its arc and falling (data inputs) while CLK is low. The `capacitance` is the larger of the two. |
| Leakage | Power of all sources after each declared state has been driven by a transient and held for 100 us, so that floating internal nodes settle. `cell_leakage_power` is the mean of the states. |
| Falling-input setup and hold | 4 x 4 tables on the ends of the kit's constraint axis and on 174 ps and 640.8 ps of its delay axis, because the hold grows steeply with both slews and has a hump near 1 ns of data slew. The hold's chords lie below it, so interpolation between the points would under-state it, and the job also searches the hold alone at the centre of every table cell. Every corner of a cell whose chord falls short of the hold at the centre rises by 1.25 times the shortfall, because the hold bends most off the centre, and a corner shared by several cells takes the largest rise. The setup's chords lay above it at every point of the five pins and corners searched on the kit's 7 x 7 delay slew grid, so its tables take no rise. Copies of the cell in one transient see the data input fall at different offsets around the rising CLK edge, and each evaluates for 1 ns after the later edge. The setup holds while the output stays below 10% of VDD, the hold once it ends above 90% of VDD, each with 1 fF on every output, where the output is the one whose function holds the input. Each pin and corner is one job, which runs in one ngspice process in pipe mode. The process keeps circuits of 2, 4, 6 and 8 copies loaded, sets their sources with `alter` before each transient, and runs each transient on the smallest circuit that has a copy for every offset, because every copy costs its transistor evaluations whether its edge is needed or not. The job searches its sixteen points in a fixed order, then the centres. The first point starts from the ramps of both edges with eight offsets. Every later point starts from two offsets around each limit predicted from the points before it in the same job, and a prediction that misses is widened past the tested offsets, toward the crossing that the two levels nearest the threshold predict where they give one. Inside a bracket, two offsets straddle the crossing that the levels predict. A bracket is narrowed until it is below 0.25 ps and below a tenth of its limit, or until 12 sweeps have run. A limit that is not resolved then fails the characterisation, unless `signoff/pending` lists it as `project:char:CELL/PIN/CORNER`. Each limit is reported beyond the passing end of its bracket by 0.75 ps, or by a tenth of the limit where that is less, because a deck with other offsets in it can find the boundary up to about 0.4 ps away, and the limit cut 30% short must still lie past the boundary. An input with several side states is searched in each at the first point, and the larger setup and the larger hold are reported, because the states move the window. At the later points each limit is searched in the state that set it at the first point, and every other state is run once with the data edge a guard closer to the clock edge than each value found. A state that fails there is searched too, and the larger value is reported, so every state works at every reported value with the same margin, as the window bench requires. In a search at ss with 174 ps on both pins, A_N of dyn_dcvs_nand2_1 needed a hold of 183.6 ps with B high and 178.0 ps with B low. |

The Verilog model takes its specify delays from the tt Liberty at 174 ps and 39 fF, and its window limits at 174 ps on both pins.

## Tests

`make test` runs `tests/stages.py`, which prints the wall time and the transient count of each stage and stops at the first stage that fails. The unit tests in `tests/` cover the drawing code, the Magic runner, the template measurement, the design review table, the characteriser (its delay, slew and capacitance measurements against hand calculations on an RC stage and a capacitor, its refusal of missing, empty or garbled ngspice output, its ngspice session in pipe mode, and its window search, whose stop rule is tried just inside and past both bounds and whose Liberty built with 1 and with 4 workers from a stand-in ngspice must be the same), the Verilog and datasheet generators, the window bench, the speed and keeper checks, the parameters of the benches, the comparison of two Liberty files (`char/compare.py`, whose limits are tried just inside and past each), the largest step of 20 ns of every keeper bench with every keeper fault run on the schematic at ss with that step, where it must fail the row that its `[[fault]]` entry names, the block flow's clock-tree check, its timing report and its logic simulation, and the width of every signal pin against a Via1 landing. The faults under `tests/faults/` are deliberate test bugs that `signoff run` plants in a copy of the project, and each must make a check fail. The patch `drain_cut.patch` cuts the precharge drain in the layout source, which LVS must catch, and `window_hold_halved.py` halves every falling-input hold in the committed Liberty, which the window bench must catch. `window_outer_points.py` cuts every window table of the committed Liberty down to its outer points, so that the hold at 174 ps is interpolated between 18.6 ps and 2507.4 ps, which the window bench must catch between the table points, and `flop_without_174.py` drops 174 ps from both axes of every flip-flop table, which the flip-flop bench must catch. The patch `keeper_removed.patch` takes the keeper of dyn_and4_1 out of the schematic and the layout, which its keeper rows must catch, and `dcvs_keeper_x_removed.patch` and `dcvs_keeper_y_removed.patch` do the same to each keeper of dyn_dcvs_nand2_1, which the keeper row of that node must catch. The patch `xc_feedback_keepers_removed.patch` takes both feedback keepers out of dyn_xc_nand2_1 and leaves its cross-coupled keepers, so that with every rail low no keeper holds either node, which the keeper row of the Y node must catch. The patch `capture_flop.patch` captures q[0] of the showcase block in a rising-edge sg13g2_dfrbp_1 on the same clock, which samples the precharged 0, and the block's simulation must report the mismatches without a new route. A unit test applies the same patch to a copy of the netlist and checks that the mismatches are exactly the cycles in which q[0] is expected high. The tests of `char/speed_check.py` plant a factor of two and a swapped edge in the figures of every speed bench, which it must refuse, and the tests of `char/keeper_check.py` plant a node figure read from an output, the wrong rail of a dual-rail cell and a node at VSS. The tests of the block flow run its clock-tree check on a CTS log with one tree and on one in which CTS took the domino outputs for clock nets, and compare the time that OpenSTA reports borrowed through a capture latch with the arrival and the opening edge of the same path. The tests of the block's simulation drop the latency of each flip-flop from the reference model, swap the output register's bits in the reference and in the netlist, and bypass the input register, and the simulation must report mismatches in each. The tests of `char/flop_check.py` try its comparison just inside and past 5% and 2 ps on either side of a limit, with the limits in both orders, hold both searched setups of one data edge to the one Liberty value with either the larger, try its search's bracket with an outcome that flips back, its resolution just inside and past its bound and its widening on either side, check the clock pulse and the data edges before each tested edge, refuse a setup offset just past the end of the pulse, a hold offset just past its preceding data edge and a clock edge just slow enough for the pulse to meet a data edge, and take the offsets and the clock edge just inside, and refuse a missing or garbled Liberty and an output off its old level. The tests of the window search lift a hold that grows with the square root of the clock slew over its centre, and give a corner shared by two cells the larger lift in either order. The tests of the window bench judge points between the table points at their setup and hold only, and find 174 ps among them only where it is no table point. The tests of `char/flop.py` try its stop rule just inside and past both bounds, its bracket with the offsets recorded in both orders, its push-out estimates against a parabola and a flat tail, the bracket of the larger setup of the two data histories with either the larger and with a missing end, the choice of the histories that a point still sweeps, the clock pulse and the data edges before each tested edge, and whole searches of both bits against a stand-in push-out, whose tables must carry the larger setup whichever history gives it, and the tests of `benches/area_ratio.py` compare its ratio with a hand calculation from the committed LEF and refuse a missing or garbled LEF or netlist. The patch `dff2_clk_d_swapped_layout.patch` exchanges the CLK and D0 pins of dyn_dff2_1 in the layout source, which LVS must catch, and `dff2_clk_d_swapped.patch` makes the same exchange in the schematic too, so that LVS passes and the logic check must catch it. Test inputs that the project writes are kept in `tests/cases/`.

## Documents

| Document | Contents |
| --- | --- |
| `doc/template.md` | Row template measured from the kit |
| `doc/design_review.rst` | Every finding of the design reviews, with its severity, its fix and the test or run that covers it |
| `doc/liberty_comparison.md` | Both Liberty files before and after the change that runs each window search in one ngspice session, compared by `char/compare.py`: every delay and slew within 0.5%, every window limit within 0.75 ps |
| `cells/CELL/sizing.md` | Device sizes of the cell, the reasons for them and the bench runs that set them |
| `cells/CELL/datasheet.md` | Function, ports, delays, window constraints, pin capacitances and leakage of the cell at tt and ss |
| `blocks/showcase/timing.md` | Worst setup and hold slack of the routed showcase block, the time borrowed through each latch and the slacks of each flip-flop pin, at tt and ss |
