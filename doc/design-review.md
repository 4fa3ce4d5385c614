# Design review

This page shows what covers each finding of the design review of the plan in the repository today. Where nothing covers a finding yet, the table gives the step of the plan that will bring its test or run.

## Findings of the plan's review

A check named below is part of `signoff run signoff/dyn.toml`. On dyn_and4_1 the run ends SIGNOFF OPEN, with drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec, rebuilt, lock and faults passing. The routed check is open and listed in `signoff/pending`, because no routed block exists yet.

| Finding | What the plan found | What covers it |
|---|---|---|
| R1 | The keeper deck took clock inverter outputs for precharged nodes. | Step 6, keeper deck unit tests on the flip-flop clock inverters, the OR8 window chain and clkneg of sg13g2_dfrbp_1. |
| R2 | The keeper-shrunk and CLKD-mistimed cases had no deck to judge them. | Step 6, structural rules on netlists and the keeper-strength rule at ss. Step 9, the delayed-clock rule. Step 13, the case families. |
| R3 | Two footing values left no place for dyn_or8_1. | Step 6, footing deck with three footing values. Step 10, dyn_or8_1 as the dynamic-node footed cell. |
| R4 | Rebuilt views overwrote their committed copies, and the datasheet waited on QA. | The rebuilt check of `signoff run` compares the committed Tcl, LEF, Verilog model and datasheet of dyn_and4_1 and both Liberty files with a fresh build in `build/`. The datasheet is generated from `cell.toml` and the Liberty files only. |
| R5 | `qa kit` had no declarations for the kit cells. | Step 6, `qa/kit.toml` written from the kit's Liberty, and "not applicable" reports on static cells. |
| R6 | dyn_or8_1 would have been judged after its window had closed. | Step 10, window bench, vectors inside the window, negative setup constraint and the dropped-inverter fault. |
| R7 | The charge-sharing worst case assumed a series stack. | Step 7, charge-sharing deck unit tests on a series stack, a parallel stack under Mn and a dual-rail pair. |
| R8 | The guard band and the corner split set labels and deck against each other. | Step 7, one rule at the worse of tt and ss in `docs/specification.md`. Step 13, cases classified against the critical ratio. |
| R9 | Leakage from `.op` cannot set a stored state. | The characteriser drives each declared state by a transient and reads the power of all sources after holding it for 100 us. The arcs check of `signoff run` compares three states at each corner with its own simulation. Step 8 brings the standby-leakage deck. |
| R10 | Full characterisation took about two hours on two cores. | The characteriser finds each point of a window table with three transients of eight copies of the cell, and prints the transient count of each cell and corner (344 for dyn_and4_1 at each corner). Step 5 brings one transient for all bits of dyn_dff2_1. |
| R11 | The serial CI order put routing and sign-off after the longest stage. | `make test` builds and extracts every layout in stage 2 and characterises in stage 3, before `signoff run` in stage 4, and prints the wall time and transient count of each stage. Step 3 brings the routed block beside the characterisation. |
| R12 | `qa kit` and repeated `qa run` calls cost 20 to 50 minutes. | Step 6, one deck run over the kit GDS and a deck and cell selection in `qa run`. Step 8, one ngspice process for each kit cell's leakage states. |
| R13 | Test cases committed extraction output and simulated each variant twice. | Step 13, recipes applied to the fresh extraction and one transient for each variant and corner. |
| R14 | Bundled steps did not fit three hours. | No check. The order of work holds one cell per step, step 1 holds dyn_and4_1 alone, and dyn_dff4_1 is the last cell, in step 12. |

The faults check applies `tests/faults/drain_cut.patch` to the layout source of dyn_and4_1, and lvs catches the cut precharge drain. It also runs `tests/faults/window_hold_halved.py`, which halves every falling-input hold in the committed Liberty, and the window bench catches it.

## Cases of the second review

A second review of the plan raised five cases. They were found by reading the plan, and no simulation came with them. Case 2 was run on the drawn dyn_and4_1, and its part is now built. Cases 1, 3, 4 and 5 were judged by reading the plan only, because their parts do not exist yet, and each of them has a row in `signoff/pending`.

| Case | What happens | Held for the plan | Status | Row in `signoff/pending` |
|---|---|---|---|---|
| 1 | dyn_or8_1 joins VDD to VSS in precharge when an input is high. The window net is a delayed inverse of CLK and stays high through most of precharge, so the precharge PMOS, Mn and the input transistor conduct together. | Yes, by reading the plan. No CLK-gated device sits in the path through Mn, and the cell sets no input rule for precharge. | not built yet (step 10) | `project:cell:dyn_or8_1/precharge_path` |
| 2 | An input of dyn_and4_1 that falls after CLK rises leaves X high until CLK falls, because the node has already discharged. A Liberty with delay arcs only reports no violation, and a Verilog model of X = CLK & A & B & C & D lowers X at once. | Yes, on the drawn cell, by the late-fall run below. | built: window constraints in both Liberty files, a Verilog model that keeps X high (`tests/test_verilog.py`), and the window bench | `project:tool:dyn_and4_1/window`, because `signoff` does not simulate these constraints |
| 3 | Rising-edge kit flip-flops on the same clock around dyn_and4_1 capture the precharged 0. The output flip-flop samples X after precharge, and the input flip-flops change while CLK is high and do not return dual-rail pairs low in precharge. | Yes, by reading the plan, which places kit flip-flops around the cells of the routed block. | not built yet (step 3 showcase block, step 15 wallace4) | `project:block:showcase/clocking` |
| 4 | Both nodes of dyn_xc_nand2_1 float while CLK is high and no input has arrived. Both nodes are high, so both cross-coupled PMOS are off. | Yes, by reading the plan, which gives the XC cell cross-coupled keepers only. | not built yet (steps 4 and 6) | `project:cell:dyn_xc_nand2_1/keeper` |
| 5 | The discharged node of dyn_or8_1 floats low after its window closes. X is high and Mn is off, and the precharge and feedback PMOS stay off for the rest of the phase. | Yes, by reading the plan, whose only keeper on dyn_or8_1 is the feedback PMOS from X. | not built yet (steps 10 and 6) | `project:cell:dyn_or8_1/discharged` |

The late-fall run uses `benches/late_fall.sp` with ngspice 45 at tt on the extracted netlist of dyn_and4_1 from `signoff extract`. A to D start high, CLK rises at 1.0 ns, A falls at 1.2 ns and X drives 8 fF. X read 1.20 V at 2.9 ns, while CLK was still high, and 0.00 V at 3.4 ns, after CLK had fallen.

Each part must follow the rule below when it is built.

| Case | Rule for the part |
|---|---|
| 1 | A CLK-gated NMOS is placed in series with Mn and the PDN, and the footing rule for a dynamic-node footed cell accepts it. The sign-off vectors hold inputs high through precharge. |
| 2 | The Liberty constrains the falling edge of each dynamic input with a setup and a hold, both to rising CLK, as the plan's revision (findings L1 and L2 below) asks. The Verilog model keeps an evaluated X high until CLK falls. The input rule in `cells/dyn_and4_1/cell.toml` states that a risen input stays stable until CLK falls. |
| 3 | Domino gates are fed from latches that are open while CLK is low, forced low in precharge where the input rule needs it. Their outputs are captured in latches that are open while CLK is high, and the block is simulated. |
| 4 | Each XC node also carries a weak feedback keeper. The declaration and the keeper deck accept both keeper types on one node, and the keeper-strength test runs with all inputs low and with one input arrived. |
| 5 | A weak pull-down holds the discharged node, from the node to VSS through series NMOS gated by X and CLK. The keeper-strength test holds the discharged state over the longest evaluate phase. |

The floating XC nodes of case 4 are also described in section 2.4 of "Dynamic Circuit Techniques in Deep Submicron Technologies: Domino Logic reconsidered". The window scheme of dyn_or8_1 in cases 1 and 5 is the dynamic-node footed scheme of section II(C) of "High-Performance Noise-Tolerant Circuit Techniques for CMOS Dynamic Logic".

## Findings of the review of the plan's changes

The plan was changed after the first landing, and a review of the change raised five findings. The table gives what covers each in the repository today.

| Finding | What the review found | What covers it |
|---|---|---|
| L1 | 4 x 4 falling setup and hold tables on every dynamic input would cost 30 minutes or more of CI. | The window tables are 2 x 2 on the outer points of the kit's constraint axis. The characteriser runs 48 window transients for dyn_and4_1 at each corner, and stage 3 prints the transient count and wall time. |
| L2 | A falling-edge hold to the falling CLK edge has no failure to measure. | Setup and hold are both to the rising CLK edge. The window bench checks, at every table point, that the cell works at each value and is disturbed 30% short of it. |
| L3 | Timing analysis carries the clock through every domino output, and CTS builds a second tree. | Step 3, the routed block's SDC and its flow log check. Listed as `project:block:showcase/clocking`. |
| L4 | An unfooted cell fed by a footed stage on the same CLK draws crowbar current in precharge. | Step 11, the delayed clock and the crowbar bench of dyn_dcvsu_nand2_1. Listed as `project:cell:dyn_dcvsu_nand2_1`. |
| L5 | The holder of dyn_or8_1 is no keeper type that the deck knows. | Steps 6 and 10, the holder type in the keeper deck and the holder-removed case. Listed as `project:deck:keeper_type` and `project:cell:dyn_or8_1/discharged`. |
