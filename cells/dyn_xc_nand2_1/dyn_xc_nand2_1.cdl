* dyn_xc_nand2_1: footed XC domino AND2/NAND2 with cross-coupled and feedback keepers
.SUBCKT dyn_xc_nand2_1 X Y A A_N B B_N CLK VDD VSS
*.PININFO X:O Y:O A:I A_N:I B:I B_N:I CLK:I VDD:B VSS:B
* precharge and keepers of the X node
MPPREX dx CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPKEEPX dx X VDD VDD sg13_lv_pmos m=1 w=150.00n l=500.00n ng=1
MPCROSSX dx dy VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* precharge and keepers of the Y node
MPPREY dy CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPKEEPY dy Y VDD VDD sg13_lv_pmos m=1 w=150.00n l=500.00n ng=1
MPCROSSY dy dx VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* X pull-down: A and B in series
MNA dx A n1 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNB n1 B foot VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* Y pull-down: A_N and B_N in parallel
MNAN dy A_N foot VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MNBN dy B_N foot VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* foot shared by both pull-down networks
MNFOOT foot CLK VSS VSS sg13_lv_nmos m=1 w=2.88u l=130.00n ng=3
* output inverters
MPOUTX X dx VDD VDD sg13_lv_pmos m=1 w=3.72u l=130.00n ng=3
MNOUTX X dx VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPOUTY Y dy VDD VDD sg13_lv_pmos m=1 w=3.72u l=130.00n ng=3
MNOUTY Y dy VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
