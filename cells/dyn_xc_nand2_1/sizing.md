# Device sizes of dyn_xc_nand2_1

dyn_xc_nand2_1 has the function, the pull-down networks and the foot of dyn_dcvs_nand2_1, and adds a cross-coupled keeper PMOS on each dynamic node, gated by the opposite node. Once one node has discharged, the cross-coupled PMOS of the other node turns on and holds it high, so it never fights the evaluation. While both nodes are high and no input has arrived, both cross-coupled PMOS are off, so each node also keeps the weak feedback keeper of dyn_dcvs_nand2_1, gated by its own output, which holds it through the longest evaluate phase.

The speed row of `signoff/dyn.toml` holds the worst of CLK to X, CLK to Y, A to X and A_N to Y to at most 0.75 of the A to X delay of sg13g2_and2_1, at an input slew of 174 ps and a load of 39 fF, at tt and ss. Every device has the minimum length of 0.13 um except the feedback keepers.

| Device | Net | W / L (um) | Reason |
| --- | --- | --- | --- |
| MPCROSSX, MPCROSSY | cross-coupled keepers | 0.15 / 0.13 | Hold the node that did not evaluate. They add drain capacitance to their own node and gate capacitance to the other, so they are kept at the least width: 0.30 um made the ratio 1.4% worse at tt and 1.5% at ss in the sizing run. |
| MPKEEPX, MPKEEPY | feedback keepers | 0.15 / 0.50 | The keepers of dyn_dcvs_nand2_1. They hold both nodes while both cross-coupled keepers are off. A 1.0 um channel changed the ratio by less than 0.5% at both corners. |
| MNOUTX, MNOUTY | X and Y pull-down | 0.30 / 0.13 | Drive only the precharge edge, so they are kept smaller than the 0.42 um of dyn_dcvs_nand2_1 to lower the load on the dynamic nodes. 0.42 um made the ratio 1.2% worse at tt and at ss, and CLK falling to X falling 14% faster at tt. |
| MPOUTX, MPOUTY | X and Y pull-up | 3.72 / 0.13, three fingers of 1.24 | Drive the evaluate edge into 39 fF. With the two fingers of dyn_dcvs_nand2_1 the cell met the limit on the schematic by 5% at tt, but its first extracted layout missed it (0.753 at tt), so a third finger of the tallest PMOS of the kit's row was added on each rail. |
| MNA, MNB, MNAN, MNBN, MNFOOT | pull-down networks and foot | as in dyn_dcvs_nand2_1 | The same networks, so that the two dual-rail cells can be compared device for device. |
| MPPREX, MPPREY | precharge | 0.50 / 0.13 | As in dyn_dcvs_nand2_1. 0.40 um made the ratio 0.3% better at tt and the precharge edge 7% slower. |

## Layout

The cell is 16 sites (7.68 um) wide, and its area is 29.03 um2. That is four sites and 1.33 times the area of dyn_dcvs_nand2_1, and 1.78 times the 16.33 um2 of an sg13g2_and2_1 and an sg13g2_nand2_1 together. The cell keeps the kit's well, so that it abuts every kit cell.

The NMOS row, the output PMOS at both ends, the pins and their wiring are drawn by the code in `layout/dual_rail.py` that also draws dyn_dcvs_nand2_1, here with three fingers for each output PMOS. The third finger of MPOUTX and of MPOUTY is added on the side of the keepers, where it would end over the pad of A or A_N. The stack from dx to the second MNFOOT finger is therefore moved one Metal2 track (0.48 um) to the right, and B_N and A_N take pads drawn closer to their gates, with A_N one track nearer to B_N than in dyn_dcvs_nand2_1. The Y half of the cell, from the second foot contact on, is moved four tracks (1.92 um) to the right, which leaves room between the output groups for the two cross-coupled keepers.

From the left, the output NMOS of X stands alone (X | MNOUTX | VSS), and two strips hold every other NMOS:

dx | MNA | n1 | MNB | foot | MNFOOT | VSS | MNFOOT | foot

foot | MNBN | dy | MNAN | foot | MNFOOT | VSS | MNOUTY | Y

MNOUTX and MNOUTY take the lower 0.30 um of the row. The strip is split after the second MNFOOT finger, and both parts of the foot are joined on Metal1, so that the foot diffusion does not grow with the move of the Y half.

The PMOS between the output groups are drawn as three columns of diffusion (dx, VDD and dy) that are joined by branches. Along the top of the row, from the left:

X | MPOUTX | VDD | MPOUTX | X | MPOUTX | VDD | MPKEEPX | dx | MPPREX | VDD | MPPREY | dy | MPKEEPY | VDD | MPOUTY | Y | MPOUTY | VDD | MPOUTY | Y

Along the bottom, MPCROSSX joins the inner VDD of the X output group to the dx column, and MPCROSSY joins the VDD column of the precharge to the dy column. The feedback and cross-coupled keepers are 0.15 um necks. The neck of MPCROSSX is raised 0.20 um above the bottom of the PMOS row, so that its gate ends clear of the clock pad. The precharge gates are joined by poly over the row, and MPPREX runs down to the clock pad. Each cross-coupled gate has its poly pad inside the hole that its neck closes. dx runs from its riser along the upper run, through the contact of its column, to the pad of MPCROSSY. dy runs 0.23 um above it, over the dx column, to the pad of MPCROSSX, so that the two nodes pass each other in Metal1 without a jumper. The precharge drains have no contact of their own. The dy contact sits at the bottom edge of the precharge branch, and the dx drain reaches its contact through 0.30 um of its column.

The outer terminal of each output group is an output drain. It is contacted in the Metal1 column that comes up from the output NMOS, and the keeper run joins it to the inner drain, the pin and the keeper gate.

Every signal pin is a Metal1 shape at least 0.21 um wide, so that the router can land a Via1 on it, and each input pin is centred on its own Metal2 track:

| Pin | Size (um) | Metal2 track x (um) |
| --- | --- | --- |
| A, B, B_N, A_N | 0.30 x 0.45 | 1.92, 2.40, 5.28, 5.76 |
| CLK | 0.30 x 0.48 | 2.88 |
| X | 0.475 x 0.50 | 0.48 |
| Y | 0.445 x 0.92 | 6.72 |

The sign-off extraction holds capacitance only, so the resistance of the single-cut contacts and of the diffusion columns does not appear in the netlist that is characterised.

## The runs that set the sizes

`benches/xc_nand2_sizing_tt.sp` and `benches/xc_nand2_sizing_ss.sp` simulate the schematic of dyn_xc_nand2_1 with its sizes as parameters beside the schematic of sg13g2_and2_1, with the sources and load of the speed row. The first design is dyn_dcvs_nand2_1 with cross-coupled keepers of 0.30 um. Each of the next four changes the one above it, and each of the last four changes one size of the final design:

| Design | Change |
| --- | --- |
| dcvs_sizes | the sizes of dyn_dcvs_nand2_1, with cross-coupled keepers of 0.30 / 0.13 um |
| narrow_cross | cross-coupled keepers of 0.15 um |
| long_feedback | dcvs_sizes with feedback keepers of 0.15 / 1.0 um |
| narrow_output_nmos | narrow_cross with output NMOS of 0.30 um |
| final | output PMOS of three 1.24 um fingers |
| final_wide_output_nmos | the final design with output NMOS of 0.42 um |
| final_narrow_precharge | the final design with precharge PMOS of 0.40 um |
| final_long_feedback | the final design with feedback keepers of 0.15 / 1.0 um |
| final_four_finger_foot | the final design with a foot of four 0.96 um fingers |

The table gives what the ngspice 45 run of both decks printed, in ps. The ratio is the worst of the four rising delays over A to X of sg13g2_and2_1, as in the speed row.

| Design | Corner | CLK to X | A to X | CLK to Y | A_N to Y | sg13g2_and2_1 A to X | Ratio | CLK to X falling |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dcvs_sizes | tt | 154 | 165 | 146 | 168 | 230 | 0.729 | 392 |
| narrow_cross | tt | 152 | 162 | 144 | 165 | 230 | 0.719 | 388 |
| long_feedback | tt | 155 | 165 | 147 | 168 | 230 | 0.729 | 394 |
| narrow_output_nmos | tt | 150 | 160 | 143 | 163 | 230 | 0.710 | 451 |
| final | tt | 141 | 154 | 133 | 156 | 230 | 0.679 | 479 |
| final_wide_output_nmos | tt | 143 | 156 | 135 | 158 | 230 | 0.687 | 414 |
| final_narrow_precharge | tt | 140 | 153 | 133 | 156 | 230 | 0.677 | 514 |
| final_long_feedback | tt | 142 | 153 | 134 | 156 | 230 | 0.678 | 482 |
| final_four_finger_foot | tt | 133 | 152 | 125 | 155 | 230 | 0.672 | 484 |
| dcvs_sizes | ss | 233 | 232 | 220 | 232 | 335 | 0.694 | 591 |
| narrow_cross | ss | 230 | 229 | 217 | 229 | 335 | 0.684 | 585 |
| long_feedback | ss | 234 | 234 | 221 | 234 | 335 | 0.699 | 594 |
| narrow_output_nmos | ss | 227 | 226 | 214 | 226 | 335 | 0.676 | 696 |
| final | ss | 213 | 213 | 200 | 212 | 335 | 0.635 | 741 |
| final_wide_output_nmos | ss | 216 | 216 | 202 | 215 | 335 | 0.643 | 626 |
| final_narrow_precharge | ss | 212 | 212 | 199 | 212 | 335 | 0.632 | 796 |
| final_long_feedback | ss | 214 | 214 | 201 | 213 | 335 | 0.638 | 744 |
| final_four_finger_foot | ss | 204 | 211 | 190 | 210 | 335 | 0.628 | 747 |

The cross-coupled keepers cost 1.4% of the ratio at tt against dyn_dcvs_nand2_1's schematic with the same sizes, and the narrow output NMOS gave that back. With two output fingers (narrow_output_nmos) the schematic met the limit by 5.3% at tt. The first layout, at 14 sites, extracted to 0.753 at tt and 0.723 at ss in `signoff sim signoff/dyn.toml xc_speed`, with A_N to Y the slowest at 168.6 ps, so the third output finger was drawn. A foot of four fingers gained another 1% at tt on the schematic and was not tried in the layout.

On the extracted netlists the speed row measures the final layout, and the sign-off run of `signoff run signoff/dyn.toml` printed these figures (build/signoff/dyn/spec/xc_speed), in ps:

| Corner | CLK to X | A to X | CLK to Y | A_N to Y | sg13g2_and2_1 A to X | Ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 144.0 | 159.0 | 136.8 | 162.2 | 223.8 | 0.725 |
| ss | 219.9 | 222.2 | 207.4 | 222.3 | 327.8 | 0.678 |

The extracted cell is 2% to 5% slower than its schematic, most on A_N to Y, and the extracted sg13g2_and2_1 is 3% faster than its schematic at tt and 2% at ss, so the ratio lies 3.3% inside the limit at tt and 9.6% at ss. `python -m char.speed_check` compares the four delays with the Liberty of the cell on the same netlist and the A to X delay of sg13g2_and2_1 with the kit's tables.

## Keeper hold and charge sharing

`benches/xc_nand2_keeper.sp` holds CLK high for the longest evaluate phase that `cell.toml` declares (100 us) in three copies of the cell. With every rail low, both nodes stay charged, both cross-coupled keepers are off, and only the feedback keepers hold the nodes. With A and B high the X node discharges, and both keepers of the Y node hold it. With A_N and B high the Y node discharges, and both keepers of the X node hold it against the leakage of MNA into the discharged foot. Each node and output has its own row in each state. In the sign-off run, in shares of VDD:

| State | Figure | tt | ss |
| --- | --- | --- | --- |
| every rail low | lowest X node, lowest Y node | 0.99999, 0.99998 | 0.99996, 0.99995 |
| every rail low | highest X, highest Y | 0.00036, 0.00040 | 0.00058, 0.00061 |
| A and B high | lowest Y node, highest Y | 0.979, 0.00031 | 0.977, 0.00037 |
| A_N and B high | lowest X node, highest X | 0.981, 0.00021 | 0.980, 0.00032 |

The lowest voltage of the node that did not evaluate is a dip of about 2% of VDD, coupled from the other node as it falls, and the node returns to VDD once the cross-coupled keeper has turned on. `python -m char.keeper_check` runs an operating point of each held state on the same netlist and finds every figure within 2.4% of VDD of it.

The feedback keepers are needed. The fault `xc_feedback_keepers_removed` takes both out of schematic and layout, and in the sign-off run of the faults the Y node fell to 79% of VDD at tt and 60% at ss with every rail low, and Y rose to 42% of VDD at ss, which the row `dyn_xc_nand2_1_keeper_dy` catches. The X node stayed at 98% of VDD, because once the Y node has fallen by a threshold, the cross-coupled keeper of the X node turns on. The Y node falls first, because MNAN and MNBN leak in parallel while MNA and MNB leak in series.

`benches/xc_nand2_sharing.sp` is the charge-sharing vector of dyn_dcvs_nand2_1: n1 is left at VSS in one evaluate phase, and A rises with B low in the next. The X node fell to 99.8% of VDD at tt and at ss in the sign-off run, and X stayed below 0.1% of VDD. The charge-sharing deck and its design limit are to judge both nodes, and `signoff/pending` lists it.

You run the schematic benches from a folder that holds the kit's ngspice `.spiceinit`, with `PDK=ihp-sg13g2` set.
