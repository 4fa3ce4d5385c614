* Sizing designs of dyn_and4_1 against sg13g2_and4_1 at tt (1.2 V, 25 C)
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include and4_sizing.sp
.end
