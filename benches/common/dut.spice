* Amplifier with its control lines and next stage

* Control lines into the amplifier
rcal cal_d cal 100
rrun run_d run 100
rstrobe strobe_d strobe 100
rt5 t5_d trim5 100
rt4 t4_d trim4 100
rt3 t3_d trim3 100
rt2 t2_d trim2 100
rt1 t1_d trim1 100
rt0 t0_d trim0 100

* Amplifier and its next stage
xdut vdd vss inp inn outp outn ibias clk run cal strobe trim5 trim4 trim3 trim2 trim1 trim0 cmp_out alpnull
cloadp outp vss 5p
cloadn outn vss 5p
