* dyn_and4_1 keeper hold through the longest evaluate phase
* CLK rises at 1 ns with A low and B, C, D high, and stays high for the whole phase
.param ramp=290p evaluate=100u

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
xdut x low high high high clk vdd 0 dyn_and4_1
cload x 0 39f

* The print step alone caps every step at 1 ns. A largest step of 20 ns gave the same
* shares within 0.00002 in signoff sim on the extracted netlists at tt and ss.
.tran 1n {1n+evaluate} 0 20n
.meas tran node_min min v(xdut.dyn) from=1n to={1n+evaluate}
.meas tran output_max max v(x) from=1n to={1n+evaluate}
.meas tran node_share param='node_min/vdd'
.meas tran output_share param='output_max/vdd'
.end
