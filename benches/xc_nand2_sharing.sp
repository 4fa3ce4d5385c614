* dyn_xc_nand2_1 charge sharing on the vector that leaves n1 discharged
* B and A_N are high in the first evaluate phase, so n1 is at VSS; they fall in precharge,
* and A rises late in the second evaluate phase with B_N high and B low
.param ramp=290p

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0 5n 0 {5n+ramp} {vdd} 9n {vdd})
vfirst first 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 3.5n {vdd} {3.5n+ramp} 0)
vbn bn 0 pwl(0 0 4.5n 0 {4.5n+ramp} {vdd})
va a 0 pwl(0 0 5.5n 0 {5.5n+ramp} {vdd})
vlow low 0 0
xdut x y a first first bn clk vdd 0 dyn_xc_nand2_1
cload_x x 0 39f
cload_y y 0 39f

.tran 5p 9n
.meas tran node_min min v(xdut.dx) from=5.5n to=9n
.meas tran output_max max v(x) from=5.5n to=9n
.meas tran node_share param='node_min/vdd'
.meas tran output_share param='output_max/vdd'
.end
