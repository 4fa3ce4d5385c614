* Sizing designs of dyn_and4_1 against sg13g2_and4_1, shared by and4_sizing_tt.sp and and4_sizing_ss.sp
.include sg13g2_stdcell.spice
.param ramp=290p load=39f
.param w_stack=0.72u w_foot=0.72u ng_foot=1 w_pre=0.5u w_keep=0.3u l_keep=0.25u
.param w_pout=1.12u ng_pout=1 w_nout=0.42u

* Schematic of dyn_and4_1 with its sizes as parameters
.subckt domino_and4 X A B C D CLK VDD VSS
XPPRE dyn CLK VDD VDD sg13_lv_pmos w={w_pre} l=0.13u
XPKEEP dyn X VDD VDD sg13_lv_pmos w={w_keep} l={l_keep}
XNA dyn A n1 VSS sg13_lv_nmos w={w_stack} l=0.13u
XNB n1 B n2 VSS sg13_lv_nmos w={w_stack} l=0.13u
XNC n2 C n3 VSS sg13_lv_nmos w={w_stack} l=0.13u
XND n3 D foot VSS sg13_lv_nmos w={w_stack} l=0.13u
XNFOOT foot CLK VSS VSS sg13_lv_nmos w={w_foot} l=0.13u ng={ng_foot}
XPOUT X dyn VDD VDD sg13_lv_pmos w={w_pout} l=0.13u ng={ng_pout}
XNOUT X dyn VSS VSS sg13_lv_nmos w={w_nout} l=0.13u
.ends

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* CLK edges with A to D high, an A edge with CLK high, and the kit's AND4 on that A edge
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
vclk_early clk_early 0 pwl(0 0 0.3n 0 {0.3n+ramp} {vdd})
va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
xclk x_clk high high high high clk vdd 0 domino_and4
xa x_a a high high high clk_early vdd 0 domino_and4
xkit x_kit a high high high vdd 0 sg13g2_and4_1
cclk x_clk 0 {load}
ca x_a 0 {load}
ckit x_kit 0 {load}

.tran 1p 7n
.meas tran clk_rise trig v(clk) val={vdd/2} rise=1 targ v(x_clk) val={vdd/2} rise=1
.meas tran a_rise trig v(a) val={vdd/2} rise=1 targ v(x_a) val={vdd/2} rise=1
.meas tran kit_rise trig v(a) val={vdd/2} rise=1 targ v(x_kit) val={vdd/2} rise=1
.meas tran ratio param='max(clk_rise, a_rise)/kit_rise'
.meas tran clk_fall trig v(clk) val={vdd/2} fall=1 targ v(x_clk) val={vdd/2} fall=1

* Run the designs in turn, each changing the one before up to the final design
.control
echo "design = drawn"
run
echo "design = output_pmos"
alterparam w_pout=2.84u
alterparam ng_pout=4
alterparam w_keep=0.15u
alterparam l_keep=0.5u
reset
run
echo "design = kit_row"
alterparam w_stack=0.96u
alterparam w_foot=1.92u
alterparam ng_foot=2
reset
run
echo "design = final"
alterparam w_stack=1.36u
alterparam w_foot=2.72u
alterparam w_pre=0.7u
reset
run

* Change one size of the final design at a time
echo "design = final_single_foot"
alterparam w_foot=1.36u
alterparam ng_foot=1
reset
run
echo "design = final_narrow_precharge"
alterparam w_foot=2.72u
alterparam ng_foot=2
alterparam w_pre=0.3u
reset
run
echo "design = final_five_fingers"
alterparam w_pre=0.7u
alterparam w_pout=3.55u
alterparam ng_pout=5
reset
run
quit
.endc
