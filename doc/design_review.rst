Design review
=============

Five reviews of the plan raised the findings in the table below: R1 to R14 in the first, cases 1 to 5 in the second, L1 to L5 in the review of the plan's latch-clocking change, M1 to M5 in the review of the plan's changes after dyn_and4_1 was resized, and N1 to N5 in the review of the plan's budget change after dyn_xc_nand2_1 landed. H1 was found in the hold tables after the flip-flops landed, and H2 in their setup tables after H1 was mended. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it in the repository today. Where the part is not built yet, the row names the step of the plan that brings it and its row in ``signoff/pending``, which stays until the part is built.

A check named in the table is part of ``signoff run signoff/dyn.toml``, which judges dyn_and4_1, dyn_dcvs_nand2_1, dyn_xc_nand2_1, dyn_dff_1, dyn_dff2_1 and the routed showcase block.

Severity
--------

The reviews of the latch-clocking change, of the changes after the resize and of the budget change gave their own severities, which L1 to L5, M1 to M5 and N1 to N5 keep, and H1 and H2 took theirs from their findings. The reviews behind R1 to R14 and cases 1 to 5 gave none, so their severities were assigned for this table by reading each finding against the scale below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Severity
     - Meaning
   * - high
     - A sound cell or block would fail sign-off, a dangerous one would pass, a cell or block would compute a wrong value, or CI would run past its hour.
   * - medium
     - A check, view or figure would be wrong or missing for one part, or a budget would be overspent without running past the hour.
   * - low
     - Only the order or size of the work is affected.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - The keeper deck takes the clock inverter output of every flip-flop and the first node of the OR8 window chain for a precharged node, so ``qa run`` fails every flip-flop.
     - high
     - A precharged node also needs no NMOS with the same gate pulling it down, and a pull-down path through a data-gated NMOS or Mn.
     - Not built yet (step 6). Keeper deck unit tests on the flip-flop clock inverters, the OR8 window chain and clkneg of sg13g2_dfrbp_1. Pending row ``project:deck:keeper_type``.
   * - R2
     - The keeper-shrunk and CLKD-mistimed case families are netlists, while the keeper deck reads only GDS and checks only presence, so no deck judges them.
     - high
     - The structural rules run on netlists too, and the keeper deck gains a strength rule at ss and a delayed-clock timing rule.
     - Not built yet (steps 6, 9 and 13). Pending rows ``project:deck:keeper_strength``, ``project:deck:delayed_clock_keeper``, ``project:cases:keeper_shrunk`` and ``project:cases:delayed_clock_mistimed``.
   * - R3
     - Footing has two values, and dyn_or8_1, whose Mn sits above the PDN and is gated by the window net, fits neither.
     - medium
     - Footing is footed, unfooted or dynamic-node footed, each with its own rule.
     - Not built yet (steps 6 and 10). Footing deck with three values and dyn_or8_1 as the dynamic-node footed cell. Pending rows ``project:deck:footing`` and ``project:cell:dyn_or8_1``.
   * - R4
     - A rebuilt view that overwrites its committed copy is compared with itself and cannot fail, and the datasheet waits on QA results that exist only after sign-off.
     - high
     - Every generator writes into ``build/``, ``make views`` updates the committed copies, and the datasheet is generated from ``cell.toml`` and the Liberty files only.
     - The rebuilt check compares the committed Tcl, LEF, Verilog model and datasheet of dyn_and4_1 and both Liberty files with a fresh build in ``build/``.
   * - R5
     - The kit ships no declarations for its cells, so every deck run by ``qa kit`` either stops or skips.
     - medium
     - A committed script writes ``qa/kit.toml`` from the kit's Liberty, and a deck that needs a dynamic state reports "not applicable" with its reason.
     - Not built yet (step 6). Pending row ``project:qa:runner``.
   * - R6
     - dyn_or8_1 is judged one vector after CLK rises, when its window has closed, so logic and arcs fail the sound cell while the dropped-inverter fault passes logic.
     - high
     - The OR8 samples its inputs in the window, with a negative setup constraint in its Liberty and vectors that raise inputs inside the window.
     - Not built yet (step 10). Window bench, setup check and the dropped-inverter fault. Pending rows ``project:cell:dyn_or8_1`` and ``project:fault:window_inverter_dropped``.
   * - R7
     - The charge-sharing worst vector assumes a series stack, which is a real evaluation or an illegal vector on the parallel stack of the OR8 and on dual-rail cells.
     - high
     - The worst vector is searched over the legal vectors.
     - Not built yet (step 7). Deck unit tests on a series stack, a parallel stack under Mn and a dual-rail pair. Pending row ``project:deck:charge_sharing``.
   * - R8
     - A case inside the guard band is called dangerous by the deck but labelled sound by its transient, and a case dangerous at ss only disagrees with tt.
     - medium
     - One rule judges at the worse of tt and ss, cases are classified against the critical ratio, and the guard band applies to the project's own cells only.
     - Not built yet (steps 7 and 13). The rule goes into ``doc/specification.md``. Pending rows ``project:doc:specification`` and ``project:deck:charge_sharing``.
   * - R9
     - Leakage read by ``.op`` cannot set a stored state, so a latch or a floating dynamic node settles anywhere, and a deck using the same ``.op`` agrees with a wrong entry.
     - medium
     - Each state is driven by a transient and held before the current is read.
     - The characteriser holds each declared state for 100 us before it reads the power of all sources, and the arcs check compares three states at each corner with its own simulation. The standby-leakage deck is not built yet (step 8, pending row ``project:deck:standby_leakage``).
   * - R10
     - Setup and hold bisection on the kit grids needs 12,544 transients, about two hours of characterisation on two cores.
     - high
     - One transient for every bit, bisection bracketed by the neighbouring point, and a printed transient count for each cell.
     - The characteriser searches the window points of each pin and corner in one ngspice session, with transients of two to eight copies of the cell, and prints the transients and copies of every pin's search. The flip-flop search (``char/flop.py``) runs each cell and corner in one ngspice session, with copies that each test one data edge at one clock edge, and both bits of dyn_dff2_1 in the same copies with their own offsets. Stage 3 prints its wall time and transient count.
   * - R11
     - Routing and sign-off wait for the characterisation, the longest stage.
     - medium
     - Every layout is built and extracted first, and the block is routed from the rebuilt LEF and GDS with the committed Liberty beside the characterisation.
     - ``make test`` builds and extracts every layout in stage 2. Stage 3 characterises while ``make block`` routes and times the showcase block beside it, and prints the block's own wall time. ``signoff run`` follows in stage 4, and every stage prints its wall time.
   * - R12
     - ``qa kit`` asks for 168 KLayout runs and 1,274 separate leakage runs, and each fault reruns the whole suite, 20 to 50 minutes of CI.
     - high
     - One deck run over the kit GDS, one ngspice process for each kit cell, one worker pool, and a deck and cell selection for faults.
     - Not built yet (steps 6 and 8). Pending row ``project:qa:runner``.
   * - R13
     - The test cases commit extraction output and simulate every variant twice.
     - medium
     - The cases are committed recipes applied to the fresh extraction, and one transient for each variant and corner serves as both label and confirmation.
     - Not built yet (step 13). Pending rows ``project:cases:keeper_shrunk``, ``project:cases:internal_node_loaded`` and ``project:cases:delayed_clock_mistimed``.
   * - R14
     - One step holds five cells, and dyn_dff4_1 alone needs about 78 minutes of characterisation on two cores, so a step does not fit three hours.
     - low
     - One cell for each step, dyn_dff4_1 last, and one clean-clone CI run in every step.
     - No check. The order of work holds one cell for each step, and each step ends with a clean-clone run of ``.ci/run``.
   * - Case 1
     - dyn_or8_1 joins VDD to VSS in precharge when an input is high, because the window net stays high through most of precharge and the precharge PMOS, Mn and the input transistor conduct together.
     - high
     - A CLK-gated NMOS is placed in series with Mn and the PDN, the footing rule accepts it, and the sign-off vectors hold inputs high through precharge.
     - Not built yet (step 10), held by reading the plan. Pending row ``project:cell:dyn_or8_1/precharge_path``.
   * - Case 2
     - An input of dyn_and4_1 that falls after CLK rises leaves X high until CLK falls, while a Liberty with delay arcs only reports no violation and a Verilog model of X = CLK & A & B & C & D lowers X at once.
     - high
     - Falling-edge setup and hold of each dynamic input to rising CLK in both Liberty files, a Verilog model that keeps an evaluated X high until CLK falls, and an input rule in ``cells/dyn_and4_1/cell.toml``.
     - ``benches/late_fall.sp`` showed the case on the extracted cell (see below). ``tests/test_verilog.py`` simulates the model, and the window bench checks every point of the window tables (spec row ``dyn_and4_1_window_failures``). ``signoff`` does not simulate these constraints, which is pending row ``project:tool:dyn_and4_1/window``.
   * - Case 3
     - Rising-edge kit flip-flops on the same clock around a domino gate capture the precharged 0, and input flip-flops change while CLK is high.
     - high
     - Domino inputs are launched by latches open while CLK is low, outputs are captured by latches open while CLK is high, and the block is simulated.
     - The showcase block's simulation compares every captured output with a reference model on the structural and the routed netlist at tt and ss in ``make block``, and it catches the fault ``capture_flop_on_domino``, which captures one domino output in a rising-edge flip-flop. Its spec row ``showcase_mismatches`` is refused by ``signoff`` (pending row ``dyn:spec:showcase_mismatches``). The wallace4 block is not built yet (step 15, pending row ``project:block:wallace4``).
   * - Case 4
     - Both nodes of dyn_xc_nand2_1 float while CLK is high and no input has arrived, because both cross-coupled PMOS are off.
     - high
     - Each XC node also carries a weak feedback keeper, and the keeper decks accept both keeper types on one node.
     - dyn_xc_nand2_1 carries a 0.15/0.50 um feedback keeper beside the cross-coupled keeper of each node. The spec rows ``dyn_xc_nand2_1_keeper_dx`` and ``dyn_xc_nand2_1_keeper_dy`` hold both nodes with every rail low for the longest evaluate phase, and the fault ``xc_feedback_keepers_removed`` takes both feedback keepers out, which those rows must catch. The keeper-type deck is not built yet (step 6), pending row ``project:deck:keeper_type``.
   * - Case 5
     - The discharged node of dyn_or8_1 floats low once its window closes, with X high, Mn off and the precharge and feedback PMOS off.
     - high
     - A weak pull-down from the node to VSS through NMOS gated by X and CLK holds it, and the keeper-strength test holds the discharged state over the longest evaluate phase.
     - Not built yet (steps 10 and 6), held by reading the plan. Pending rows ``project:cell:dyn_or8_1/discharged`` and ``project:deck:keeper_strength``.
   * - L1
     - Falling setup and hold tables on about 28 dynamic inputs, 4 x 4 at two corners with 8-step bisection, add 5,000 to 14,000 transients, 30 minutes or more of CI on 2 cores.
     - high
     - Two window constraints for each input, both to the rising edge, in small tables searched by sweeps of several copies in one transient.
     - The characteriser prints the transients, copies and time of every pin's window jobs, and stage 3 prints its transient count and wall time.
   * - L2
     - A falling-edge hold to the falling CLK edge has no failure to measure, because X falls with precharge either way.
     - high
     - The hold is to the rising CLK edge, and stability while CLK is high is the block's rule, met by its launch latches.
     - The window bench checks at every table point that the cell works at each value and is disturbed 30% short of it, and it catches the fault ``window_hold_halved`` in the faults check.
   * - L3
     - Timing analysis carries the clock through every domino output into the capture latch, and CTS builds a second tree there that spends the capture latch's hold margin on skew.
     - high
     - The SDC stops clock propagation at domino outputs, CTS builds one tree without insertion delay, and the flow fails when its log shows another tree.
     - ``make block`` stops after CTS unless the clock's net is the one tree in the CTS log (``blocks/flow.py``, with unit tests on a log with one tree and on one where CTS took the domino outputs for clock nets), and ``blocks/showcase/timing.md`` gives the OpenSTA hold slack at tt and ss with its endpoint, a capture latch.
   * - L4
     - An unfooted cell fed by a footed stage on the same CLK sees its inputs high for one precharge delay after CLK falls, with 84 uA peak crowbar current at ss in the review's probe.
     - medium
     - Unfooted cells take a clock whose falling edge lags CLK, and their inputs get a falling-edge setup to that edge.
     - Not built yet (step 11). Crowbar bench of dyn_dcvsu_nand2_1 behind dyn_dcvs_nand2_1. Pending row ``project:cell:dyn_dcvsu_nand2_1``.
   * - L5
     - The holder of dyn_or8_1 is no keeper type that the deck knows, so the sound cell is a finding, or the holder's removal goes unseen.
     - medium
     - A holder type (an NMOS pair from the node to VSS gated by the node's output and CLK) is declared and checked.
     - Not built yet (steps 6 and 10). Keeper-type deck unit tests and the holder-removed case. Pending rows ``project:deck:keeper_type`` and ``project:cell:dyn_or8_1/discharged``.
   * - M1
     - A CLK-gated PMOS on the node under A of dyn_and4_1 makes that node a precharged node without a keeper for the structural rule, and the charge-sharing deck still counts it as discharged, so the remedy fails the cell in the project's own decks and never lowers the ratio.
     - high
     - The stack is tapered first. An internal precharge PMOS is used only after that, on a node that ``cell.toml`` declares as internal, which the keeper rule exempts and the charge-sharing deck counts as charged at the start of evaluation.
     - Not built yet (steps 6 and 7). Keeper-type unit test with an internal precharged node and a charge-sharing test case with the internal precharge. Pending rows ``project:deck:keeper_type``, ``project:deck:charge_sharing`` and ``project:cell:dyn_and4_1/charge_sharing``.
   * - M2
     - A window point whose starting bracket comes from other jobs of the pool gets a result that depends on which jobs finished first, so a Liberty rebuilt on 2 cores differs from one committed from 8 cores.
     - high
     - Each pin and corner is one job with its points in a fixed order, and predictions come only from earlier points of that job.
     - Each pin and corner is one job (``char/search.py``) that searches its points in a fixed order and predicts only from its own earlier points, and the outcomes are gathered in the order of the plan, not of completion. A unit test builds the Liberty with 1 and with 4 workers from a stand-in ngspice whose runs end in scrambled order, and compares the files byte for byte. The rebuilt check compares both Liberty files in every clean-clone CI run on 2 cores with the files committed from a run on more cores.
   * - M3
     - A flip-flop limit under about 0.8 ps, reported 0.25 ps past its bracket, is not upset when the value is cut 30% short, so a sound cell fails the arcs check.
     - high
     - Each bracket narrows to below 0.25 ps and a tenth of its limit, or a fixed sweep count runs out. A limit that is not resolved is an unmet figure in ``signoff/pending``.
     - The window search stops a bracket below 0.25 ps and a tenth of its limit, or after 12 sweeps, and fails on an unresolved limit unless ``signoff/pending`` lists it, with unit tests just inside and past both bounds. The flip-flop search (``char/flop.py``) uses the same stop rule with its own tests just inside and past both bounds, and fails on an unresolved limit unless ``signoff/pending`` lists it. The arcs check of ``signoff run`` simulates the setup and hold of dyn_dff_1 and dyn_dff2_1 at one grid point at tt and ss.
   * - M4
     - At the measured seven transients a point, the window constraints of 28 dynamic inputs alone take about 19 minutes of stage 3 on 2 cores, and dyn_or8_1 with eight inputs passes a per-cell bound even at four a point.
     - high
     - A budget for each dynamic input (20 s at both corners on 2 cores), for the delay arcs of each cell (40 s) and for each flip-flop (120 s), printed by the characteriser.
     - The characteriser prints the time, transient count and simulated copies of the window constraints of every pin and of the delay arcs of every cell, at each corner and over both. The budget is not met yet, which is pending row ``project:budget:window`` with the figures of a run of ``python -m char.run --jobs 2`` on two cores. The characteriser prints the same for each flip-flop, whose budget is not met either, pending row ``project:budget:flop``.
   * - M5
     - The row names ``and4_speed_ratio`` and ``dcvs_keeper_node`` each fit two planned cells (dyn_hs_and4_1 and dyn_dcvsu_nand2_1).
     - medium
     - Every spec row's name begins with the full cell name, and names its node where there is one.
     - ``signoff run`` with every spec row of dyn_and4_1, dyn_dcvs_nand2_1 and dyn_xc_nand2_1 named in that form (``dyn_and4_1_keeper_dyn``, ``dyn_dcvs_nand2_1_keeper_dx``, ``dyn_xc_nand2_1_keeper_dy_evaluated``).
   * - N1
     - The window bench judges setup and hold together at each table point, so scalars taken from different points fail there. For A of dyn_and4_1 at tt, the setup of -2.2 ps cut 30% short is still quiet at the slowest slews, where the true setup is -250 ps.
     - high
     - Scalar windows are withdrawn. The tables stay, and the window bench judges them.
     - The window bench judges every point of the tables of every dynamic input in each ``signoff run``, spec rows ``dyn_and4_1_window_failures``, ``dyn_dcvs_nand2_1_window_failures`` and ``dyn_xc_nand2_1_window_failures``.
   * - N2
     - Setup and hold share each sweep of a point, so three scalar limits on three of four points save a quarter of the work, not five eighths.
     - high
     - Withdrawn with N1. The budget is met by cutting the work per limit and the time per transient instead: one ngspice process for each search, side states screened at the first point, the fewest copies each sweep needs, and a largest step on every long bench.
     - ``char/search.py`` runs each pin and corner in one ngspice session (``char/spice.py``) and screens the side states at the first point, with unit tests of the circuit choice, of a garbled sweep and of a state that leads only at a later point. The characteriser prints the transients, copies and time of every pin's window jobs. ``doc/liberty_comparison.md`` compares the Liberty files before and after the change.
   * - N3
     - The restated budgets contradicted the measurement beside them, the sum of 28 x 20 s, 6 x 40 s and 3 x 120 s was given as 21 minutes, and the measured ranges put CI between 56 and 97 minutes for nine cells.
     - high
     - The budget states the measured job times and sums the job budgets to about 1,160 s of stage 3 on 2 cores. The project's benches under ``signoff`` get 4 minutes of stage 4, the keeper benches take a largest step of 20 ns, and the characteriser cuts its work until its jobs fit.
     - The characteriser's printed job times and the stage times of each clean-clone CI run. ``tests/test_keeper_step.py`` requires the 20 ns step in every keeper bench and runs every keeper fault on the schematic with it at ss, where each must fail the row that its ``[[fault]]`` entry names. What is still over its budget is pending row ``project:budget:window``.
   * - N4
     - A change that compares window limits within 0.5 ps refuses correct searches, because a resolved bracket is up to 0.25 ps wide and another deck's offsets can move the boundary by about 0.4 ps.
     - medium
     - Window limits are compared within 0.75 ps, the bracket plus that shift, and delays and slews within 0.5%.
     - ``char/compare.py``, with unit tests just inside and past each limit, and its report ``doc/liberty_comparison.md`` of the characteriser change that brought the one-process search.
   * - N5
     - After the scalars landed, the committed Liberty would hold no 2 x 2 table for the rule's test to read, and no later run would check the rule again.
     - medium
     - Withdrawn with N1.
     - None needed. Both Liberty files keep the tables, which the window bench reads in each ``signoff run``.
   * - H1
     - Interpolated holds fell short: 86.7 ps at 174 ps, where A of dyn_and4_1 needs 160 ps.
     - high
     - Tables add 174 ps, window holds rise over their cells' centres, flip-flop searches start after a D edge.
     - Spec rows ``CELL_window_between_failures`` and ``CELL_constraints_174``.
   * - H2
     - With a clock edge after D's change, flip-flop benches found falling-D setups 6.0 to 11.7 ps over the Liberty.
     - high
     - A clock pulse loads old Q; the Liberty takes the larger setup, D held or changing.
     - Spec rows ``CELL_constraints_174``.

Late-fall run
-------------

Case 2 was run with ``benches/late_fall.sp`` and ngspice 45 at tt on the extracted netlist of dyn_and4_1 from ``signoff extract``, as the cell was drawn before its characterisation. A to D start high, CLK rises at 1.0 ns, A falls at 1.2 ns and X drives 8 fF. X read 1.20 V at 2.9 ns, while CLK was still high, and 0.00 V at 3.4 ns, after CLK had fallen. Cases 1, 3, 4 and 5 were judged by reading the plan only, because their parts do not exist yet.

The floating XC nodes of case 4 are also described in section 2.4 of "Dynamic Circuit Techniques in Deep Submicron Technologies: Domino Logic reconsidered". The window scheme of dyn_or8_1 in cases 1 and 5 is the dynamic-node footed scheme of section II(C) of "High-Performance Noise-Tolerant Circuit Techniques for CMOS Dynamic Logic".
