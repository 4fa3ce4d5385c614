* dyn_and4_1 charge sharing on the vector that leaves the stack nodes discharged
* B and C stay high and D is high in the first evaluate phase, so the stack nodes
* are at VSS; D falls in precharge, and A rises late in the second evaluate phase
.param ramp=290p

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0 5n 0 {5n+ramp} {vdd} 9n {vdd})
vbc bc 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd})
vd d 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 3.5n {vdd} {3.5n+ramp} 0)
va a 0 pwl(0 0 5.5n 0 {5.5n+ramp} {vdd})
xdut x a bc bc d clk vdd 0 dyn_and4_1
cload x 0 39f

.tran 5p 9n
.meas tran node_min min v(xdut.dyn) from=5.5n to=9n
.meas tran output_max max v(x) from=5.5n to=9n
.meas tran node_share param='node_min/vdd'
.meas tran output_share param='output_max/vdd'
.end
