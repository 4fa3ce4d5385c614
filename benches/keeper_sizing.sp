* dyn_and4_1 schematic, CLK to X delay against keeper length at tt
.lib cornerMOSlv.lib mos_tt
.param keeper_length=0.5u ramp=290p

* Devices as in cells/dyn_and4_1/dyn_and4_1.cdl, with the keeper length as a parameter
.subckt domino_and4 X A B C D CLK VDD VSS
XPPRE dyn CLK VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XPKEEP dyn X VDD VDD sg13_lv_pmos w=0.15u l={keeper_length}
XNA dyn A n1 VSS sg13_lv_nmos w=1.36u l=0.13u
XNB n1 B n2 VSS sg13_lv_nmos w=1.36u l=0.13u
XNC n2 C n3 VSS sg13_lv_nmos w=1.36u l=0.13u
XND n3 D foot VSS sg13_lv_nmos w=1.36u l=0.13u
XNFOOT foot CLK VSS VSS sg13_lv_nmos w=2.72u l=0.13u ng=2
XPOUT X dyn VDD VDD sg13_lv_pmos w=2.84u l=0.13u ng=4
XNOUT X dyn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends

vdd vdd 0 1.2
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} 1.2 3n 1.2 {3n+ramp} 0)
va a 0 1.2
vb b 0 1.2
vc c 0 1.2
vd d 0 1.2
xcell x a b c d clk vdd 0 domino_and4

* The load of the speed row
cload x 0 39f

.tran 1p 6n
.control
foreach length 0.13u 0.25u 0.50u 1.00u
  alterparam keeper_length = $length
  reset
  run
  meas tran clk_to_x trig v(clk) val=0.6 rise=1 targ v(x) val=0.6 rise=1
  meas tran clk_to_x_fall trig v(clk) val=0.6 fall=1 targ v(x) val=0.6 fall=1
  echo "keeper_length = $length"
end
.endc
.end
