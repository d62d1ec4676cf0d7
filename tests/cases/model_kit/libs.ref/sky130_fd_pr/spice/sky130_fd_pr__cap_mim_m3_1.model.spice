* Made-up MIM model with the kit's mismatch term, coefficient 5.6 percent um
.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
.param czero = 'carea + cperim+MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.01*5.6*(carea + cperim)/sqrt(wc*lc*mf)'
.ends sky130_fd_pr__cap_mim_m3_1
