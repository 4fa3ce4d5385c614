* dyn_dff_1: rising-edge D flip-flop, a static master-slave pair of clocked-inverter latches
.SUBCKT dyn_dff_1 Q CLK D VDD VSS
*.PININFO Q:O CLK:I D:I VDD:B VSS:B
* clock inverter pair
MNCKN ckn CLK VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPCKN ckn CLK VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MNCKP ckp ckn VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPCKP ckp ckn VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* master input, open while CLK is low
MPD mp1 D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPDC m1 ckp mp1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNDC m1 ckn mn1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MND mn1 D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* master inverter
MNM m2 m1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPM m2 m1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=2
* master feedback, closed while CLK is high
MPMF mp2 m2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPMFC m1 ckn mp2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNMFC m1 ckp mn2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNMF mn2 m2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* slave input, open while CLK is high
MPS mp3 m2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPSC s1 ckn mp3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNSC s1 ckp mn3 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MNS mn3 m2 VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
* slave inverter
MNSI s2 s1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPSI s2 s1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave feedback, closed while CLK is low
MPSF mp4 s2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPSFC s1 ckp mp4 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNSFC s1 ckn mn4 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNSF mn4 s2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output inverter
MNQ Q s1 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MPQ Q s1 VDD VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=2
.ENDS
