* dyn_dcvs_nand2_1 keeper hold through the longest evaluate phase
* CLK rises at 1 ns and stays high for the whole phase. xheld has every rail low, so both
* keepers hold their nodes. xdx holds the X node with A low and B high, where MNA leaks
* from dx to the discharged foot, and xdy holds the Y node with A and B high.
.param ramp=290p evaluate=100u

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
xheld x_held y_held low low low low clk vdd 0 dyn_dcvs_nand2_1
xdx x_dx y_dx low high high low clk vdd 0 dyn_dcvs_nand2_1
xdy x_dy y_dy high low high low clk vdd 0 dyn_dcvs_nand2_1
cheld_x x_held 0 39f
cheld_y y_held 0 39f
cdx_x x_dx 0 39f
cdx_y y_dx 0 39f
cdy_x x_dy 0 39f
cdy_y y_dy 0 39f

* The print step alone caps every step at 1 ns. A largest step of 20 ns gave the same
* shares within 0.00002 in signoff sim on the extracted netlists at tt and ss.
.tran 1n {1n+evaluate} 0 20n
.meas tran held_dx_min min v(xheld.dx) from=1n to={1n+evaluate}
.meas tran held_dy_min min v(xheld.dy) from=1n to={1n+evaluate}
.meas tran held_x_max max v(x_held) from=1n to={1n+evaluate}
.meas tran held_y_max max v(y_held) from=1n to={1n+evaluate}
.meas tran dx_min min v(xdx.dx) from=1n to={1n+evaluate}
.meas tran x_max max v(x_dx) from=1n to={1n+evaluate}
.meas tran dy_min min v(xdy.dy) from=1n to={1n+evaluate}
.meas tran y_max max v(y_dy) from=1n to={1n+evaluate}
.meas tran dx_share param='min(held_dx_min, dx_min)/vdd'
.meas tran x_share param='max(held_x_max, x_max)/vdd'
.meas tran dy_share param='min(held_dy_min, dy_min)/vdd'
.meas tran y_share param='max(held_y_max, y_max)/vdd'
.end
