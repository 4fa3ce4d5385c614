* dyn_dff_1 against sg13g2_dfrbp_1, CLK to Q at 174 ps CLK slew and 39 fF load
* A 20% to 80% slew of 174 ps is a linear ramp of 290 ps from rail to rail
.param ramp=290p load=39f

vdd vdd 0 {vdd}

* Drive CLK rising at 1, 5 and 9 ns
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0
+ 5n 0 {5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0
+ 9n 0 {9n+ramp} {vdd} 11n {vdd} {11n+ramp} 0)

* Capture D low first, so that Q starts known, then high, then low
vd d 0 pwl(0 0 3.5n 0 {3.5n+ramp} {vdd} 7.5n {vdd} {7.5n+ramp} 0)

* Load both flip-flops alike, with RESET_B of the kit's flip-flop tied high
xdyn q_dyn clk d vdd 0 dyn_dff_1
cdyn q_dyn 0 {load}
xkit q_kit q_n_kit clk d vdd vdd 0 sg13g2_dfrbp_1
ckit q_kit 0 {load}

* A step of 5 ps kept every delay within 0.15 ps and the ratio within 0.0003 of a 0.2 ps step,
* on the schematics and the extracted netlists at tt and ss. A step of 10 ps moved the kit's
* fall by 0.5 ps on the schematic at tt.
.tran 5p 11n

* Measure the second edge for Q rising and the third for Q falling
.meas tran dyn_clk_q_rise trig v(clk) val={vdd/2} rise=1 td=4.5n targ v(q_dyn) val={vdd/2} rise=1 td=4.5n
.meas tran kit_clk_q_rise trig v(clk) val={vdd/2} rise=1 td=4.5n targ v(q_kit) val={vdd/2} rise=1 td=4.5n
.meas tran dyn_clk_q_fall trig v(clk) val={vdd/2} rise=1 td=8.5n targ v(q_dyn) val={vdd/2} fall=1 td=8.5n
.meas tran kit_clk_q_fall trig v(clk) val={vdd/2} rise=1 td=8.5n targ v(q_kit) val={vdd/2} fall=1 td=8.5n
.meas tran ratio param='max(dyn_clk_q_rise/kit_clk_q_rise, dyn_clk_q_fall/kit_clk_q_fall)'
.end
