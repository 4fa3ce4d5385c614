* Ports of the extracted dyn_dff_1, for the area bench tests
.subckt dyn_dff_1 Q CLK D VDD VSS
.ends
