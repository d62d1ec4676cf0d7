* Alpnull trim span at the OTA input
.options num_threads=1 method=gear

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bias current from its own source
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* Codes 0 and 63 in turn, clock stopped, loads in calibrate mode
vclk clk 0 0
vcal_hold cal_hold 0 {vdd}
vhalf half_d 0 0
vlow code_low 0 pwl(0 0 100u 0 100.01u {vdd})
xbuf_clk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__buf_2
xbuf_cal cal_hold vss vss vdd vdd cal_i sky130_fd_sc_hd__buf_2
xinv_cal cal_i vss vss vdd vdd calb_i sky130_fd_sc_hd__inv_2
xbuf_half half_d vss vss vdd vdd half_i sky130_fd_sc_hd__buf_2
xbuf_t5 code_low vss vss vdd vdd t5_i sky130_fd_sc_hd__buf_2
xbuf_t4 code_low vss vss vdd vdd t4_i sky130_fd_sc_hd__buf_2
xbuf_t3 code_low vss vss vdd vdd t3_i sky130_fd_sc_hd__buf_2
xbuf_t2 code_low vss vss vdd vdd t2_i sky130_fd_sc_hd__buf_2
xbuf_t1 code_low vss vss vdd vdd t1_i sky130_fd_sc_hd__buf_2
xbuf_t0 code_low vss vss vdd vdd t0_i sky130_fd_sc_hd__buf_2

* OTA, trim and the loads of node a in calibrate mode
xbias vdd vss ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias
xota vdd vss gp gn ap an ib_ota vrep fp fn ota
xdac vdd vss ib_dac t0_i t1_i t2_i t3_i t4_i t5_i half_i fp fn trimdac
xnpath vdd vss ap an bp bn vss vss cal_i cks cksb cko ckob npath
xchop_out bp bn sp sn cko ckob vss chopper
xstage2 vdd vss sp sn outn outp ib_st2 vocm vrep cal_i calb_i stage2
xcmp vdd vss ap an vss cmp_i comparator
cloadp outp vss 5p
cloadn outn vss 5p

* Feed back a twentieth of the output, so the input settles at minus the offset
.param feedback=0.05
bfollowp gp_drive 0 v = v(vcm) - 0.5 * {feedback} * (v(ap) - v(an))
bfollown gn_drive 0 v = v(vcm) + 0.5 * {feedback} * (v(ap) - v(an))
rgp gp_drive gp 100
rgn gn_drive gn 100
cgp gp vss 20p
cgn gn vss 20p

.control
set num_threads=1
save v(gp) v(gn)
tran 100n 200u
let vo = v(gn) - v(gp)
meas tran offset_low avg vo from=80u to=100u
meas tran offset_high avg vo from=180u to=200u
let dac_span_mv = 1e3 * (offset_low - offset_high) / 2
print dac_span_mv
rusage
.endc
.end
