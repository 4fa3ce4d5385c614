* dyn_dff2_1 against dyn_dff_1, charge drawn from CLK at 174 ps CLK slew
* A 20% to 80% slew of 174 ps is a linear ramp of 290 ps from rail to rail
.param ramp=290p rise_start=5n fall_start=8n settle=2n

vdd vdd 0 {vdd}
vlow low 0 0

* Drive each cell from its own CLK source of the same waveform
* The first cycle captures D, so that no Q or latch node switches on the measured edges.
vclk_one clk_one 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0
+ {rise_start} 0 {rise_start+ramp} {vdd} {fall_start} {vdd} {fall_start+ramp} 0)
vclk_two clk_two 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0
+ {rise_start} 0 {rise_start+ramp} {vdd} {fall_start} {vdd} {fall_start+ramp} 0)

* Hold every D low
xone q_one clk_one low vdd 0 dyn_dff_1
xtwo q0_two q1_two clk_two low low vdd 0 dyn_dff2_1

* A step of 5 ps kept every charge within 0.03% and the ratio within 0.0004 of a 0.2 ps step,
* on the schematics and the extracted netlists at tt and ss. A step of 10 ps moved the ratio
* by 0.002 on the schematics at tt.
.tran 5p {fall_start+ramp+settle}

* Integrate each source over each edge and its settling
* ngspice counts a source's current positive into its positive terminal, so the charge that it
* delivers is the negative integral. On the falling edge the source takes charge back, printed positive.
.meas tran one_rise_charge integ par('-i(vclk_one)') from={rise_start-0.1n} to={rise_start+ramp+settle}
.meas tran two_rise_charge integ par('-i(vclk_two)') from={rise_start-0.1n} to={rise_start+ramp+settle}
.meas tran one_fall_charge integ i(vclk_one) from={fall_start-0.1n} to={fall_start+ramp+settle}
.meas tran two_fall_charge integ i(vclk_two) from={fall_start-0.1n} to={fall_start+ramp+settle}
.meas tran ratio param='max(two_rise_charge/one_rise_charge, two_fall_charge/one_fall_charge)'
.end
