* dyn_xc_nand2_1 against sg13g2_and2_1 at 174 ps input slew and 39 fF load
* A 20% to 80% slew of 174 ps is a linear ramp of 290 ps from rail to rail
.param ramp=290p load=39f

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* CLK edge with A and B high through precharge, A_N and B_N low
vclk clk 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
xclk x_clk y_clk high low high low clk vdd 0 dyn_xc_nand2_1
cclk_x x_clk 0 {load}
cclk_y y_clk 0 {load}

* The same CLK edge with A_N and B high, A and B_N low
xclk_y x_clk_y y_clk_y low high high low clk vdd 0 dyn_xc_nand2_1
cclk_y_x x_clk_y 0 {load}
cclk_y_y y_clk_y 0 {load}

* A edge with CLK high from 0.5 ns, B high, A_N and B_N low
vclk_early clk_early 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd})
va a 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
xa x_a y_a a low high low clk_early vdd 0 dyn_xc_nand2_1
ca_x x_a 0 {load}
ca_y y_a 0 {load}

* The same edge on A_N, with B high, A and B_N low
xan x_an y_an low a high low clk_early vdd 0 dyn_xc_nand2_1
can_x x_an 0 {load}
can_y y_an 0 {load}

* The kit's AND2 on the same A edge
xkit x_kit a high vdd 0 sg13g2_and2_1
ckit x_kit 0 {load}

.tran 1p 4n
.meas tran dyn_clk_x trig v(clk) val={vdd/2} rise=1 targ v(x_clk) val={vdd/2} rise=1
.meas tran dyn_clk_y trig v(clk) val={vdd/2} rise=1 targ v(y_clk_y) val={vdd/2} rise=1
.meas tran dyn_a_x trig v(a) val={vdd/2} rise=1 targ v(x_a) val={vdd/2} rise=1
.meas tran dyn_an_y trig v(a) val={vdd/2} rise=1 targ v(y_an) val={vdd/2} rise=1
.meas tran kit_a_x trig v(a) val={vdd/2} rise=1 targ v(x_kit) val={vdd/2} rise=1
.meas tran ratio param='max(max(dyn_clk_x, dyn_clk_y), max(dyn_a_x, dyn_an_y))/kit_a_x'
.end
