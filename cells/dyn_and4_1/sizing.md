# Device sizes of dyn_and4_1

dyn_and4_1 is sized to beat sg13g2_and4_1 on the evaluate edge. The speed row of `signoff/dyn.toml` holds the worse of its CLK to X and A to X delays to at most 0.75 of the A to X delay of sg13g2_and4_1, at an input slew of 174 ps and a load of 39 fF, at tt and ss. Every device has the minimum length of 0.13 um except the keeper.

| Device | Net | W / L (um) | Reason |
| --- | --- | --- | --- |
| MPOUT | X pull-up | 2.84 / 0.13, four fingers of 0.71 | Drives the evaluate edge into 39 fF. It is 2.5 times the 1.12 um output PMOS of sg13g2_and4_1. A fifth finger gained 2% in the sizing run, slowed the precharge edge and would not fit in 10 sites. |
| MNOUT | X pull-down | 0.42 / 0.13 | Drives only the precharge edge, so it is kept small to lower the load on the dynamic node and to raise the inverter's switching threshold. |
| MNA to MND | stack | 1.36 / 0.13 | The stack's width sets A to X. 1.36 um fills the NMOS row under the raised well and leaves room above it for one row of gate pads and the 0.71 um output PMOS (see Layout). |
| MNFOOT | foot | 2.72 / 0.13, two fingers of 1.36 | With A to D high through precharge, every stack node charges to about VDD less a threshold, and all of that charge leaves through the foot while CLK is still ramping. A foot as wide as the stack left CLK to X 81 ps behind A to X at ss, and twice the width 52 ps. |
| MPPRE | precharge | 0.70 / 0.13 | Sets the precharge edge (CLK falling to X falling), which the skewed output inverter makes slow. At 0.30 um it took 550 ps at tt and 844 ps at ss, and at 0.70 um 387 ps and 582 ps, for 3 ps to 6 ps more on the evaluate edge. |
| MPKEEP | keeper | 0.15 / 0.50 | Minimum width and a long channel, so that it hardly fights the stack. It holds the node against leakage through the longest evaluate phase, and its strength against noise and charge sharing is for the keeper and charge-sharing decks to judge. |

## Layout

The cell is 10 sites (4.80 um) wide, and its area is 18.14 um2, 1.25 times the 8 sites of sg13g2_and4_1.

In the kit's row an NMOS can be at most 0.96 um wide. Its gate must lie 0.30 um from the pSD of the substrate tap (rule pSD.j) and its diffusion 0.31 um from the N-well, which starts at 1.75 um (rule NW.d). The stack of dyn_and4_1 is 1.36 um wide, from 0.48 um to 1.84 um, so the N-well and the pSD band start at 2.15 um across the whole cell, and every PMOS lies above 2.46 um. The output PMOS therefore has four fingers of 0.71 um, joined by a poly strap under the row that also carries the dynamic node across the cell. The output NMOS lies across the row at the right edge, with a horizontal gate, so that it fits beside the stack.

A kit neighbour draws its N-well 0.24 um into the cell from 1.75 um up. The stack starts 0.55 um from the left edge, 0.31 um from that well, and the output NMOS at the right edge ends below 1.44 um, so the cell abuts the kit's cells as well as itself. The gate pads of A to D lie in one row between the stack and the PMOS, at a pitch of 0.48 um.

## The runs that set the sizes

`benches/and4_sizing_tt.sp` and `benches/and4_sizing_ss.sp` simulate the schematic of dyn_and4_1 with its sizes as parameters beside the schematic of sg13g2_and4_1, with the sources and load of the speed row. Each of the first four designs changes the one above it, and each of the last three changes one size of the final design:

| Design | Change |
| --- | --- |
| drawn | the sizes of the first layout: stack and foot 0.72 um, precharge 0.50 um, keeper 0.30 / 0.25 um, output PMOS 1.12 um |
| output_pmos | output PMOS 2.84 um in four fingers, keeper 0.15 / 0.50 um |
| kit_row | stack 0.96 um, the widest in the kit's row, and a foot of two 0.96 um fingers |
| final | stack 1.36 um under the raised well, foot of two 1.36 um fingers, precharge 0.70 um |
| final_single_foot | the final design with a foot of one 1.36 um finger |
| final_narrow_precharge | the final design with a 0.30 um precharge PMOS |
| final_five_fingers | the final design with an output PMOS of five 0.71 um fingers |

The table gives what the ngspice 45 run of both decks printed, in ps. The ratio is the worse of CLK to X and A to X over A to X of sg13g2_and4_1.

| Design | Corner | CLK to X rising | A to X rising | sg13g2_and4_1 A to X | Ratio | CLK to X falling |
| --- | --- | --- | --- | --- | --- | --- |
| drawn | tt | 386 | 347 | 292 | 1.323 | 347 |
| output_pmos | tt | 277 | 228 | 292 | 0.951 | 378 |
| kit_row | tt | 214 | 191 | 292 | 0.734 | 402 |
| final | tt | 191 | 166 | 292 | 0.654 | 387 |
| final_single_foot | tt | 221 | 172 | 292 | 0.756 | 383 |
| final_narrow_precharge | tt | 188 | 163 | 292 | 0.643 | 550 |
| final_five_fingers | tt | 187 | 163 | 292 | 0.640 | 399 |
| drawn | ss | 606 | 519 | 437 | 1.387 | 523 |
| output_pmos | ss | 420 | 328 | 437 | 0.962 | 570 |
| kit_row | ss | 327 | 271 | 437 | 0.748 | 606 |
| final | ss | 290 | 238 | 437 | 0.664 | 582 |
| final_single_foot | ss | 328 | 247 | 437 | 0.751 | 576 |
| final_narrow_precharge | ss | 284 | 233 | 437 | 0.651 | 844 |
| final_five_fingers | ss | 283 | 232 | 437 | 0.649 | 601 |

The kit_row design meets the limit by 0.3% at ss, which leaves no margin for the layout, so the well was raised for a taller stack instead.

On the extracted netlists the speed row measures the final layout, and `signoff run signoff/dyn.toml` printed these figures (build/signoff/dyn/spec/speed), in ps. The clean-clone CI run of 357bd05, with the widened input pins below, gave the same figures rounded to the picosecond and the same ratios.

| Corner | CLK to X rising | A to X rising | sg13g2_and4_1 A to X | Ratio |
| --- | --- | --- | --- | --- |
| tt | 181 | 171 | 288 | 0.627 |
| ss | 276 | 246 | 432 | 0.640 |

`python -m char.speed_check` compares these figures with the Liberty tables at the same point: the characterisation of dyn_and4_1 on the same netlist, and the kit's own tables of sg13g2_and4_1. Test stage 4 runs it after every sign-off run.

## Pins

Every input pin is a Metal1 bar 0.21 um wide, so that the router can land a Via1 on it (a 0.19 um cut with 0.01 um of Metal1 on two opposite sides). A, B and C reach down over the stack and are widened to the left, because the dynamic-node strap lies 0.18 um to the right of A. Widening them from 0.16 um raised the input capacitances of the datasheet at tt by 0.01 fF (D) to 0.07 fF (B).

## Keeper length

`benches/keeper_sizing.sp` sweeps the keeper length on the final devices at tt with all inputs high, the CLK ramp of the speed row and 39 fF on X. The table gives the delays that it printed, in ps.

| Keeper length (um) | CLK rising to X rising | CLK falling to X falling |
| --- | --- | --- |
| 0.13 | 206 | 386 |
| 0.25 | 194 | 386 |
| 0.50 | 191 | 387 |
| 1.00 | 191 | 389 |

At 0.50 um the keeper costs less than 1% of the evaluate edge against the longest keeper in the sweep.

## Keeper hold and charge sharing

The keeper rows hold the dynamic node through the longest evaluate phase that `cell.toml` declares (100 us), with CLK high, A low and B, C and D high. In the sign-off run the node stayed above 99.98% of VDD and X below 0.1% of VDD at tt and ss. The phase is long enough to show the keeper's work. In `signoff sim` runs of the keeper bench on a copy of the project with `tests/faults/keeper_removed.patch` applied, the node stayed at 98.8% of VDD after 1 us at ss, because the precharge PMOS leaks about as much as the stack, but fell to 54% of VDD at ss within 100 us, and X rose to 88% of VDD. The fault `keeper_removed` plants that cell, and the keeper rows catch it.

The wider stack shares more charge with the dynamic node. `benches/and4_sharing.sp` discharges the stack nodes in one evaluate phase and raises A late in the next, with B and C high and D low. The node fell to 67% of VDD at tt and 64% at ss, while X stayed below 0.5% of VDD. A run of the same bench on the first layout kept the node at 91% and 88%. The charge-sharing deck and its design limit are to judge this, and `signoff/pending` lists it.

You run the schematic benches from a folder that holds the kit's ngspice `.spiceinit`, with `PDK=ihp-sg13g2` set.
