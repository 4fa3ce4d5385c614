* Sizing designs of dyn_and4_1 against sg13g2_and4_1 at ss (1.08 V, 125 C)
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.include and4_sizing.sp
.end
