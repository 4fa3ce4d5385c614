* dyn_and4_1 with input A falling 200 ps after CLK rises
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/dyn_and4_1.spice

vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 1n 50p 50p 2n 4n)
va a 0 pwl(0 1.2 1.2n 1.2 1.25n 0)
vb b 0 1.2
vc c 0 1.2
vd d 0 1.2
xcell x a b c d clk vdd 0 dyn_and4_1
cload x 0 8f

.tran 1p 3.5n
.meas tran x_before_fall find v(x) at=1.19n
.meas tran x_after_fall find v(x) at=2.9n
.meas tran x_after_clk_fall find v(x) at=3.4n
.control
run
.endc
.end
