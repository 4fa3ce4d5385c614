# Device sizes of dyn_dff_1

dyn_dff_1 is a rising-edge D flip-flop without a reset. A clock inverter pair makes ckn and ckp from CLK. The master is a clocked inverter from D onto m1, open while CLK is low, an inverter from m1 to m2 and a clocked feedback inverter from m2 back onto m1, closed while CLK is high. The slave is a clocked inverter from m2 onto s1, open while CLK is high, an inverter from s1 to s2 and a clocked feedback inverter from s2 back onto s1, closed while CLK is low. The output inverter drives Q from s1. Every feedback is a clocked inverter, so no node is ever driven from both sides, and both latches are static.

The path from CLK to Q is the clock pair, the slave's clocked inverter and the output inverter. sg13g2_dfrbp_1 has the same clock pair and a transmission gate into its slave, but two inverters from its slave node to Q, so dyn_dff_1 can be as fast with one stage less, and it needs no reset path. The spec row `dyn_dff_1_clk_q_ratio` holds CLK to Q at 174 ps and 39 fF, for Q rising and for Q falling, to at most that of sg13g2_dfrbp_1 in the same deck, and `dyn_dff_1_area_ratio` the area to at most 0.75 of that of sg13g2_dfrbp_1.

| Device | Net | W / L (um) | Reason |
| --- | --- | --- | --- |
| MNCKN, MPCKN | ckn from CLK | 0.64, 0.96 / 0.13 | The first clock inverter sets the CLK pin capacitance. 0.50 and 0.75 um made the sizing ratio 0.808 at tt against 0.778 with these widths. |
| MNCKP, MPCKP | ckp from ckn | 0.64, 1.00 / 0.13 | 0.84 and 1.20 um made the ratio 0.006 worse at tt, because they load ckn. |
| MPD, MPDC, MND, MNDC | master input | 0.42 / 0.13 | Two in series on each side, at the width of the kit's latch stacks. |
| MNM, MPM | m2 from m1 | 0.42, 0.64 / 0.13, the PMOS in two fingers | Drives the slave's clocked inverter and the master's feedback. 0.60 and 0.90 um changed the sizing ratio by less than 0.001, at an output inverter of 0.90 and 1.20 um. |
| MPMF, MPMFC, MNMF, MNMFC | master feedback | 0.30 / 0.13 | Only hold m1, so they are small. |
| MPS, MPSC, MNS, MNSC | slave input | 1.12, 0.84 / 0.13 | On the path from CLK to Q. 1.00 and 0.74 um made the ratio 0.878 against 0.869 with these widths, at an output inverter of 0.90 and 1.20 um. |
| MNSI, MPSI, MPSF, MPSFC, MNSF, MNSFC | slave inverter and feedback | 0.30 / 0.13 | Only hold s1. |
| MNQ, MPQ | Q from s1 | 1.00, 1.60 / 0.13, two fingers each | Drive 39 fF. With the slave input at 0.84 and 0.64 um and the first clock inverter at 0.75 and 0.50 um, the kit's 0.74 and 1.12 um gave a sizing ratio of 0.900 at tt and 0.898 at ss, 1.00 and 1.50 um gave 0.846 and 0.843, and 1.20 and 1.80 um 0.839 and 0.830, which gained little more for a wider cell. |

The sizing ratios above come from a sizing sweep on the schematic, with the kit's CDL of sg13g2_dfrbp_1 beside it in one deck, CLK ramping over 290 ps (174 ps from 20% to 80%) and 39 fF on each Q, at tt and ss. The sweep script was a scratch file and is not committed. With the final widths it gave 0.778 at tt and 0.773 at ss. `signoff sim signoff/dyn.toml dff_clk_q --schematic` gave 0.865 at tt and 0.847 at ss with the committed bench, and on the extracted netlists 0.882 at tt and 0.859 at ss. The committed bench measures each edge against the same edge of the kit cell, which is stricter than the sweep, where the worse edge of dyn_dff_1 was divided by the worse edge of the kit cell.

## Layout

The cell is 20 sites (9.60 um) wide, and its area is 36.29 um2, 0.690 of the 52.62 um2 of sg13g2_dfrbp_1. It keeps the kit's well, so it abuts every kit cell. The drawing code is `layout/flop.py`, which also draws both bits of dyn_dff2_1.

The clock pair stands at the left edge and the bit after it. ckn runs on a poly bar under the NMOS row and ckp on one over the PMOS row, so that the clocks take no Metal1 track across the cell. The master's D and m2 gates join an NMOS and a PMOS on one poly each, and its clocked devices sit in the band between the rows, where the bars leave room. The slave's ckn and ckp gates join its NMOS and PMOS on full poly, and the bars stop before its wide input devices. The bars are long poly lines, and the extraction gives their capacitance but not their resistance.

| Pin | Size (um) |
| --- | --- |
| D | 0.30 x 0.60 |
| Q | 0.30 x 1.00, on the output drain |
| CLK | 0.42 x 0.22 |

Every pin is centred on a Metal2 track. The CLK pin is the smallest, and a Via1 lands on it in one orientation only.
