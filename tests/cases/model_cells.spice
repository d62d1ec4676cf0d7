* Made-up cells for the model's mismatch reading
.subckt inputnet vdd vss inp inn chp chn fbp fbn gp gn vcm cal calb
XCINP gp chp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=4 m=4
XCINN gn chn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=4 m=4
.ends
.subckt chopper ip in op on ck ckb vss
X0 in ckb op vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=4 l=0.25
.ends
