* Made-up cells with no chopper switch
.subckt inputnet vdd vss inp inn chp chn fbp fbn gp gn vcm cal calb
XCINP gp chp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=4 m=4
.ends
