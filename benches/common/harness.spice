* Supplies, bias and clock of the whole amplifier
.include ../../spice/alpnull.spice

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bias current from its own source
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* Clock with real edges
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 3.123u 6.25u)
rclk clk_source clk 100
