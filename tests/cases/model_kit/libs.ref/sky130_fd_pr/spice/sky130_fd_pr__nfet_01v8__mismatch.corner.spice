* Made-up nfet mismatch slopes
.param sky130_fd_pr__nfet_01v8__toxe_slope=0.0
.param sky130_fd_pr__nfet_01v8__vth0_slope=6.0e-03
