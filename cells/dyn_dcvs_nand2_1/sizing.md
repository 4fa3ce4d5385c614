# Device sizes of dyn_dcvs_nand2_1

dyn_dcvs_nand2_1 is sized to beat sg13g2_and2_1 on the evaluate edge of its X rail. The speed row of `signoff/dyn.toml` holds the worse of its CLK to X and A to X delays to at most 0.75 of the A to X delay of sg13g2_and2_1, at an input slew of 174 ps and a load of 39 fF, at tt and ss. Both rails drive 39 fF in that bench. Every device has the minimum length of 0.13 um except the keepers.

| Device | Net | W / L (um) | Reason |
| --- | --- | --- | --- |
| MPOUTX, MPOUTY | X and Y pull-up | 2.48 / 0.13, two fingers of 1.24 | Drive the evaluate edge into 39 fF. 1.24 um is the tallest PMOS of the kit's row, and two fingers on each rail fit within the 12 sites that the NMOS row sets. Three fingers of 1.12 um made the ratio 3.6% better at tt and 5.3% at ss in the sizing run, but would make the cell about 14 sites wide. |
| MNOUTX, MNOUTY | X and Y pull-down | 0.42 / 0.13 | Drive only the precharge edge, so they are kept small to lower the load on the dynamic nodes and to raise the inverters' switching threshold, as in dyn_and4_1. |
| MNA, MNB | X pull-down, in series | 0.96 / 0.13 | The stack sets A to X, which is the slower arc at tt. 0.96 um is the widest NMOS of the kit's row, which the cell keeps so that it abuts every kit cell without a raised well. |
| MNAN, MNBN | Y pull-down, in parallel | 0.64 / 0.13 | Each discharges the Y node alone, so they need less width than the series stack. Their sources load the shared foot, so at 0.96 um the Y rail was 10% faster but the X rail 1% slower at ss. |
| MNFOOT | foot, shared | 2.88 / 0.13, three fingers of 0.96 | Both pull-down networks discharge through it, and with A and B high through precharge the nodes of the X stack charge to about VDD less a threshold, so all of that charge leaves through the foot while CLK ramps. Two fingers left CLK to X 6% slower at ss. |
| MPPREX, MPPREY | precharge | 0.50 / 0.13 | Set the precharge edge (CLK falling to X falling). 0.70 um made it 9% faster and the evaluate edge 1% slower. |
| MPKEEPX, MPKEEPY | keepers | 0.15 / 0.50 | The keeper of dyn_and4_1: minimum width and a long channel, so that it hardly fights the pull-down network. It holds each node against leakage through the longest evaluate phase. |

## Layout

The cell is 12 sites (5.76 um) wide, and its area is 21.77 um2. It replaces an sg13g2_and2_1 and an sg13g2_nand2_1 on each rail pair, which take 16.33 um2 together, so it is 1.33 times their area. The cell keeps the kit's well, so that it abuts every kit cell without the raised well of dyn_and4_1, and it needs one site more than the 11 that an estimate from the sizes gave.

The NMOS row holds two diffusion strips, because X, Y, VSS and dx each have an odd number of device connections, and the two strips with their spacing need more than 11 sites. From the left, the output NMOS of X stands alone (X | MNOUTX | VSS), and one strip holds every other NMOS:

dx | MNA | n1 | MNB | foot | MNFOOT | VSS | MNFOOT | foot | MNBN | dy | MNAN | foot | MNFOOT | VSS | MNOUTY | Y

MNAN and MNBN take the upper 0.64 um of the row and MNOUTY the lower 0.42 um, and each step in the strip keeps 0.23 um of diffusion beyond the foot gates (rule Act.c). The three foot contacts are joined in Metal1, the first two over the middle ground strap and the last two under the dy contact, which sits in the raised part of the strip. The three foot gates are joined by poly under the row.

The PMOS row is one strip:

VDD | MPOUTX | X | MPOUTX | VDD | MPKEEPX | dx | MPPREX | VDD | MPPREY | dy | MPKEEPY | VDD | MPOUTY | Y | MPOUTY | VDD

The output fingers take the full 1.24 um, and the precharge PMOS and the keeper necks lie at the top of the row, which leaves room below them for the dynamic-node wiring. Each pair of output fingers is joined by poly above the row.

Every signal pin is a Metal1 shape at least 0.21 um wide, so that the router can land a Via1 on it, and each input pin is centred on its own Metal2 track:

| Pin | Size (um) | Metal2 track x (um) |
| --- | --- | --- |
| A, B, B_N, A_N | 0.30 x 0.45 | 1.44, 1.92, 3.36, 4.32 |
| CLK | 0.30 x 0.48 | 2.40 |
| X | 0.475 x 0.50 | 0.48 |
| Y | 0.445 x 0.92 | 4.80 |

Several source and drain contacts have one cut, because wires pass beside them. The sign-off extraction holds capacitance only, so their resistance does not appear in the netlist that is characterised. The kit's Magic extraction rules give a diffusion contact 17 ohm (typical) to 22 ohm (worst case), which is small beside the kilo-ohm or so of a conducting device.

## The runs that set the sizes

`benches/dcvs_nand2_sizing_tt.sp` and `benches/dcvs_nand2_sizing_ss.sp` simulate the schematic of dyn_dcvs_nand2_1 with its sizes as parameters beside the schematic of sg13g2_and2_1, with the sources and load of the speed row. Each of the first five designs changes the one above it, and each of the last five changes one size of the final design:

| Design | Change |
| --- | --- |
| first | stack 0.96 um, parallel pair 0.50 um, a foot of one 0.96 um finger, precharge 0.50 um, keepers 0.15 / 0.50 um, output PMOS two fingers of 1.12 um |
| output_pmos | output PMOS three fingers of 1.12 um |
| two_finger_foot | a foot of two 0.96 um fingers |
| kit_row_pmos | output PMOS two fingers of 1.24 um, the tallest of the kit's row, and a parallel pair of 0.96 um |
| final | a foot of three 0.96 um fingers and a parallel pair of 0.64 um |
| final_two_finger_foot | the final design with a foot of two fingers |
| final_three_pmos_fingers | the final design with output PMOS of three 1.12 um fingers |
| final_wide_parallel | the final design with a parallel pair of 0.96 um |
| final_narrow_output_nmos | the final design with output NMOS of 0.30 um |
| final_wide_precharge | the final design with precharge PMOS of 0.70 um |

The table gives what the ngspice 45 run of both decks printed, in ps. The ratio is the worse of CLK to X and A to X over A to X of sg13g2_and2_1. The last two columns are the Y rail, from CLK rising with A_N high and from A_N rising with CLK high.

| Design | Corner | CLK to X rising | A to X rising | sg13g2_and2_1 A to X | Ratio | CLK to X falling | CLK to Y rising | A_N to Y rising |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first | tt | 193 | 173 | 230 | 0.837 | 366 | 191 | 187 |
| output_pmos | tt | 183 | 166 | 230 | 0.795 | 390 | 183 | 179 |
| two_finger_foot | tt | 153 | 157 | 230 | 0.681 | 395 | 153 | 171 |
| kit_row_pmos | tt | 164 | 162 | 230 | 0.711 | 381 | 152 | 150 |
| final | tt | 149 | 159 | 230 | 0.692 | 384 | 142 | 163 |
| final_two_finger_foot | tt | 161 | 162 | 230 | 0.705 | 378 | 155 | 165 |
| final_three_pmos_fingers | tt | 142 | 153 | 230 | 0.667 | 403 | 134 | 156 |
| final_wide_parallel | tt | 151 | 159 | 230 | 0.692 | 388 | 138 | 147 |
| final_narrow_output_nmos | tt | 147 | 157 | 230 | 0.682 | 447 | 141 | 161 |
| final_wide_precharge | tt | 151 | 161 | 230 | 0.698 | 349 | 144 | 164 |
| first | ss | 280 | 246 | 335 | 0.834 | 551 | 278 | 260 |
| output_pmos | ss | 264 | 232 | 335 | 0.788 | 588 | 264 | 246 |
| two_finger_foot | ss | 227 | 218 | 335 | 0.677 | 595 | 227 | 233 |
| kit_row_pmos | ss | 243 | 229 | 335 | 0.724 | 575 | 221 | 212 |
| final | ss | 226 | 225 | 335 | 0.674 | 579 | 214 | 226 |
| final_two_finger_foot | ss | 240 | 229 | 335 | 0.716 | 569 | 228 | 230 |
| final_three_pmos_fingers | ss | 214 | 214 | 335 | 0.638 | 607 | 201 | 214 |
| final_wide_parallel | ss | 229 | 225 | 335 | 0.681 | 585 | 205 | 207 |
| final_narrow_output_nmos | ss | 223 | 222 | 335 | 0.666 | 690 | 211 | 223 |
| final_wide_precharge | ss | 228 | 227 | 335 | 0.681 | 525 | 216 | 228 |

Three fingers of output PMOS beat two in both comparisons of the run, but the PMOS row then needs two more fingers of diffusion, and by an estimate of that row the cell would be about 14 sites wide. With two fingers of the tallest PMOS the wide foot carries the cell, and the final design meets the limit on the schematic by 7.7% at tt and 10.1% at ss.

On the extracted netlists the speed row measures the final layout, and `signoff run signoff/dyn.toml` printed these figures (build/signoff/dyn/spec/dcvs_speed), in ps:

| Corner | CLK to X rising | A to X rising | sg13g2_and2_1 A to X | Ratio |
| --- | --- | --- | --- | --- |
| tt | 148 | 161 | 224 | 0.719 |
| ss | 225 | 229 | 328 | 0.698 |

The extracted cell is within 2% of its schematic, while the extracted sg13g2_and2_1 is 3% faster than its schematic at tt and 2% at ss, so the ratio lies 4.1% inside the limit at tt and 6.9% at ss. `python -m char.speed_check` compares these figures with the Liberty tables at the same point: the characterisation of dyn_dcvs_nand2_1 on the same netlist, and the kit's own tables of sg13g2_and2_1. Test stage 4 runs it after every sign-off run.

## Keeper hold and charge sharing

`benches/dcvs_nand2_keeper.sp` holds CLK high for the longest evaluate phase that `cell.toml` declares (100 us) in three copies of the cell: every rail low, so both keepers hold their nodes, A low with A_N and B high, so the keeper of dx holds it against the leakage of MNA into the discharged foot, and A and B high, so the keeper of dy holds it while X is high. The rows take the worse of the two states of each node. In the sign-off run the X node stayed above 99.99% of VDD and the Y node above 99.8% at tt and ss, and X and Y stayed below 0.05% of VDD.

The keepers are needed over that phase. A run of the same bench on the schematic at ss with both keepers taken out let the X node fall to 58% and the Y node to 54% of VDD, and Y rose to 90% of VDD. The faults `dcvs_keeper_x_removed` and `dcvs_keeper_y_removed` plant each missing keeper in schematic and layout, and the keeper row of that node catches it. In the sign-off run the extracted cells without a keeper let the X node fall to 58% and the Y node to 54% of VDD at ss.

`benches/dcvs_nand2_sharing.sp` leaves n1 at VSS in one evaluate phase and raises A with B low in the next, so that the X node shares its charge with n1. n1 is only the diffusion between MNA and MNB, with no contact, so the X node fell to 99.9% of VDD at tt and 99.8% at ss in the sign-off run, and X stayed below 0.1% of VDD. The Y node has no internal node, because MNAN and MNBN both join it to the foot, which CLK holds at VSS through evaluation. The charge-sharing deck and its design limit are to judge both nodes, and `signoff/pending` lists it.

You run the schematic benches from a folder that holds the kit's ngspice `.spiceinit`, with `PDK=ihp-sg13g2` set.
