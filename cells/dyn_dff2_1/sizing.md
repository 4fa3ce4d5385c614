# Device sizes of dyn_dff2_1

dyn_dff2_1 holds two bits of dyn_dff_1, each with its own master, slave and output inverter at the sizes of dyn_dff_1, and one clock inverter pair that drives both. It exists to save the clock load of a second pair, so the spec row `dyn_dff2_1_clock_ratio` holds the charge that CLK draws over an edge to at most 1.5 times that of dyn_dff_1 in the same deck, for a rising and for a falling edge.

| Device | Net | W / L (um) | Reason |
| --- | --- | --- | --- |
| MNCKN, MPCKN | ckn from CLK | 0.74, 1.12 / 0.13 | About 1.16 times the first inverter of dyn_dff_1, because ckn drives the second inverter and the clocked devices of two bits. |
| MNCKP, MPCKP | ckp from ckn | 0.90, 1.24 / 0.13, two fingers each | Drives the clocked devices of two bits. |
| every other device | both bits | as in dyn_dff_1 | The bits are copies of the bit of dyn_dff_1, so that the two cells can be compared bit for bit. |

The clock widths were chosen by reasoning and not by a sweep. With them, `signoff sim signoff/dyn.toml dff_clock_charge` gave a ratio of 1.1628 at tt and 1.1625 at ss on the schematics, and 0.9925 at tt and 0.9866 at ss on the extracted netlists. The extracted ratio is lower because the layout of dyn_dff_1 couples CLK to ckn by 0.28 fF, against 0.10 fF in dyn_dff2_1, and ckn swings against CLK. The Liberty of the run that wrote the committed files gives a CLK pin capacitance of 3.02 fF at tt and 2.90 fF at ss, against 3.04 fF and 2.94 fF for dyn_dff_1. CLK to Q at 174 ps and 39 fF is 310 ps rising and 288 ps falling at tt, 32 ps and 16 ps slower than dyn_dff_1, because the shared ckn and ckp edges are slower.

## Layout

The cell is 37 sites (17.76 um) wide, and its area is 67.13 um2, three sites less than two dyn_dff_1. Bit 0 is drawn mirrored to the left of the clock pair and bit 1 to its right, by the code of `layout/flop.py` that also draws dyn_dff_1. Each bit takes ckn and ckp on poly bars under and over its rows, as in dyn_dff_1. The D0, D1, Q0 and Q1 pins are 0.30 um wide and centred on Metal2 tracks, and the CLK pin is 0.34 x 0.27 um.
