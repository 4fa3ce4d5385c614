* Sizing designs of dyn_xc_nand2_1 against sg13g2_and2_1 at ss (1.08 V, 125 C)
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.include xc_nand2_sizing.sp
.end
