* Sizing designs of dyn_xc_nand2_1 against sg13g2_and2_1 at tt (1.2 V, 25 C)
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include xc_nand2_sizing.sp
.end
