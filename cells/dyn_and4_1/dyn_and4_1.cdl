* dyn_and4_1: footed domino AND4 with feedback keeper
.SUBCKT dyn_and4_1 X A B C D CLK VDD VSS
*.PININFO X:O A:I B:I C:I D:I CLK:I VDD:B VSS:B
* precharge and keeper
MPPRE dyn CLK VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MPKEEP dyn X VDD VDD sg13_lv_pmos m=1 w=150.00n l=500.00n ng=1
* pull-down network and foot
MNA dyn A n1 VSS sg13_lv_nmos m=1 w=1.36u l=130.00n ng=1
MNB n1 B n2 VSS sg13_lv_nmos m=1 w=1.36u l=130.00n ng=1
MNC n2 C n3 VSS sg13_lv_nmos m=1 w=1.36u l=130.00n ng=1
MND n3 D foot VSS sg13_lv_nmos m=1 w=1.36u l=130.00n ng=1
MNFOOT foot CLK VSS VSS sg13_lv_nmos m=1 w=2.72u l=130.00n ng=2
* output inverter
MPOUT X dyn VDD VDD sg13_lv_pmos m=1 w=2.84u l=130.00n ng=4
MNOUT X dyn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
