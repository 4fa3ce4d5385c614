* dyn_dff2_1: two rising-edge D flip-flops that share one clock inverter pair
.SUBCKT dyn_dff2_1 Q0 Q1 CLK D0 D1 VDD VSS
*.PININFO Q0:O Q1:O CLK:I D0:I D1:I VDD:B VSS:B
* clock inverter pair, shared by both bits
MNCKN ckn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPCKN ckn CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNCKP ckp ckn VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=2
MPCKP ckp ckn VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=2
* bit 0
* master input, open while CLK is low
MPD0 mp1_0 D0 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPDC0 m1_0 ckp mp1_0 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNDC0 m1_0 ckn mn1_0 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MND0 mn1_0 D0 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* master inverter
MNM0 m2_0 m1_0 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPM0 m2_0 m1_0 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=2
* master feedback, closed while CLK is high
MPMF0 mp2_0 m2_0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPMFC0 m1_0 ckn mp2_0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNMFC0 m1_0 ckp mn2_0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNMF0 mn2_0 m2_0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* slave input, open while CLK is high
MPS0 mp3_0 m2_0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPSC0 s1_0 ckn mp3_0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNSC0 s1_0 ckp mn3_0 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MNS0 mn3_0 m2_0 VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
* slave inverter
MNSI0 s2_0 s1_0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPSI0 s2_0 s1_0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave feedback, closed while CLK is low
MPSF0 mp4_0 s2_0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPSFC0 s1_0 ckp mp4_0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNSFC0 s1_0 ckn mn4_0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNSF0 mn4_0 s2_0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output inverter
MNQ0 Q0 s1_0 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MPQ0 Q0 s1_0 VDD VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=2
* bit 1
* master input, open while CLK is low
MPD1 mp1_1 D1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPDC1 m1_1 ckp mp1_1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNDC1 m1_1 ckn mn1_1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MND1 mn1_1 D1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* master inverter
MNM1 m2_1 m1_1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPM1 m2_1 m1_1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=2
* master feedback, closed while CLK is high
MPMF1 mp2_1 m2_1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPMFC1 m1_1 ckn mp2_1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNMFC1 m1_1 ckp mn2_1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNMF1 mn2_1 m2_1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* slave input, open while CLK is high
MPS1 mp3_1 m2_1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPSC1 s1_1 ckn mp3_1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNSC1 s1_1 ckp mn3_1 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MNS1 mn3_1 m2_1 VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
* slave inverter
MNSI1 s2_1 s1_1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPSI1 s2_1 s1_1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave feedback, closed while CLK is low
MPSF1 mp4_1 s2_1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPSFC1 s1_1 ckp mp4_1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNSFC1 s1_1 ckn mn4_1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNSF1 mn4_1 s2_1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output inverter
MNQ1 Q1 s1_1 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MPQ1 Q1 s1_1 VDD VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=2
.ENDS
