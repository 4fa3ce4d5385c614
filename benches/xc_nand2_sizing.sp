* Sizing designs of dyn_xc_nand2_1 against sg13g2_and2_1, shared by xc_nand2_sizing_tt.sp and xc_nand2_sizing_ss.sp
.include sg13g2_stdcell.spice
.param ramp=290p load=39f
.param w_stack=0.96u w_parallel=0.64u w_foot=2.88u ng_foot=3 w_pre=0.5u w_keep=0.15u l_keep=0.5u
.param w_pout=2.48u ng_pout=2 w_nout=0.42u w_cross=0.3u

* Schematic of dyn_xc_nand2_1 with its sizes as parameters
.subckt domino_xc X Y A A_N B B_N CLK VDD VSS
XPPREX dx CLK VDD VDD sg13_lv_pmos w={w_pre} l=0.13u
XPKEEPX dx X VDD VDD sg13_lv_pmos w={w_keep} l={l_keep}
XPPREY dy CLK VDD VDD sg13_lv_pmos w={w_pre} l=0.13u
XPKEEPY dy Y VDD VDD sg13_lv_pmos w={w_keep} l={l_keep}
XPCROSSX dx dy VDD VDD sg13_lv_pmos w={w_cross} l=0.13u
XPCROSSY dy dx VDD VDD sg13_lv_pmos w={w_cross} l=0.13u
XNA dx A n1 VSS sg13_lv_nmos w={w_stack} l=0.13u
XNB n1 B foot VSS sg13_lv_nmos w={w_stack} l=0.13u
XNAN dy A_N foot VSS sg13_lv_nmos w={w_parallel} l=0.13u
XNBN dy B_N foot VSS sg13_lv_nmos w={w_parallel} l=0.13u
XNFOOT foot CLK VSS VSS sg13_lv_nmos w={w_foot} l=0.13u ng={ng_foot}
XPOUTX X dx VDD VDD sg13_lv_pmos w={w_pout} l=0.13u ng={ng_pout}
XNOUTX X dx VSS VSS sg13_lv_nmos w={w_nout} l=0.13u
XPOUTY Y dy VDD VDD sg13_lv_pmos w={w_pout} l=0.13u ng={ng_pout}
XNOUTY Y dy VSS VSS sg13_lv_nmos w={w_nout} l=0.13u
.ends

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* CLK edges with A and B high, an A edge with CLK high, and the kit's AND2 on that A edge
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
vclk_early clk_early 0 pwl(0 0 0.3n 0 {0.3n+ramp} {vdd})
va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
xclk x_clk y_clk high low high low clk vdd 0 domino_xc
xa x_a y_a a low high low clk_early vdd 0 domino_xc
xkit x_kit a high vdd 0 sg13g2_and2_1

* The Y rail: a CLK edge with A_N high, and an A_N edge with CLK high
xclk_y x_clk_y y_clk_y low high high low clk vdd 0 domino_xc
xan x_an y_an low a high low clk_early vdd 0 domino_xc
cclk_x x_clk 0 {load}
cclk_y y_clk 0 {load}
ca_x x_a 0 {load}
ca_y y_a 0 {load}
ckit x_kit 0 {load}
cclk_y_x x_clk_y 0 {load}
cclk_y_y y_clk_y 0 {load}
can_x x_an 0 {load}
can_y y_an 0 {load}

.tran 1p 7n
.meas tran clk_rise trig v(clk) val={vdd/2} rise=1 targ v(x_clk) val={vdd/2} rise=1
.meas tran a_rise trig v(a) val={vdd/2} rise=1 targ v(x_a) val={vdd/2} rise=1
.meas tran kit_rise trig v(a) val={vdd/2} rise=1 targ v(x_kit) val={vdd/2} rise=1
.meas tran clk_fall trig v(clk) val={vdd/2} fall=1 targ v(x_clk) val={vdd/2} fall=1
.meas tran clk_y_rise trig v(clk) val={vdd/2} rise=1 targ v(y_clk_y) val={vdd/2} rise=1
.meas tran a_n_rise trig v(a) val={vdd/2} rise=1 targ v(y_an) val={vdd/2} rise=1
.meas tran ratio param='max(max(clk_rise, a_rise), max(clk_y_rise, a_n_rise))/kit_rise'

* Run the designs in turn, each changing the one before up to the final design
.control
echo "design = dcvs_sizes"
run
echo "design = narrow_cross"
alterparam w_cross=0.15u
reset
run
echo "design = long_feedback"
alterparam w_cross=0.3u
alterparam l_keep=1u
reset
run
echo "design = narrow_output_nmos"
alterparam l_keep=0.5u
alterparam w_cross=0.15u
alterparam w_nout=0.3u
reset
run
echo "design = final"
alterparam w_pout=3.72u
alterparam ng_pout=3
reset
run

* Change one size of the final design at a time
echo "design = final_wide_output_nmos"
alterparam w_nout=0.42u
reset
run
echo "design = final_narrow_precharge"
alterparam w_nout=0.3u
alterparam w_pre=0.4u
reset
run
echo "design = final_long_feedback"
alterparam w_pre=0.5u
alterparam l_keep=1u
reset
run
echo "design = final_four_finger_foot"
alterparam l_keep=0.5u
alterparam w_foot=3.84u
alterparam ng_foot=4
reset
run
quit
.endc
