* Parked-amplifier bench harness
.include ../../spice/alpnull.spice

* Supplies, ramped from supply_start
vdd vdd 0 pwl(0 {supply_start * vdd} 10u {vdd})
vss vss 0 0

* Bias current from its own source
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* Park or calibrate levels, trim at mid-scale
vclk clk_source 0 pulse(0 {clock * vdd} 0 2n 2n 3.123u 6.25u)
rclk clk_source clk 100
vrun run 0 0
vstrobe strobe 0 0
vcal cal 0 pwl(0 {supply_start * calibrate * vdd} 10u {calibrate * vdd})
vt5 trim5 0 pwl(0 {supply_start * vdd} 10u {vdd})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* Amplifier and its next stage
xdut vdd vss inp inn outp outn ibias clk run cal strobe trim5 trim4 trim3 trim2 trim1 trim0 cmp_out alpnull
cloadp outp vss 5p
cloadn outn vss 5p
