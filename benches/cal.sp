* Alpnull OTA offset before and after calibration
.options num_threads=1 method=gear
.param ten=200u

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bias current from its own source
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* Clock with real edges
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 3.123u 6.25u)
rclk clk_source clk 100

* Controller reset and enable
vrst rst_source 0 pwl(0 0 2u 0 2.01u {vdd})
ven en_source 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})

* Calibration controller in Icarus
aadc [cmp_out en_source rst_source clk] [dcmp den drst dclk] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
actl [dcmp den drst dclk] [dstrobe d5 d4 d3 d2 d1 d0 ddone drun dcal] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]
adac [dcal ddone dstrobe d5 d4 d3 d2 d1 d0] [cal_d done strobe_d t5_d t4_d t3_d t2_d t1_d t0_d] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* Half step only while the controller searches
vhalf half_d 0 pwl(0 0 {ten-5u} 0 {ten-5u+10n} {vdd} {ten+800u+1u} {vdd} {ten+800u+1u+10n} 0)

* Control buffers as in the top, with the loads held in calibrate mode after done
xbuf_clk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__buf_2
vcal_hold cal_hold 0 {vdd}
xbuf_cal cal_hold vss vss vdd vdd cal_i sky130_fd_sc_hd__buf_2
xinv_cal cal_i vss vss vdd vdd calb_i sky130_fd_sc_hd__inv_2
xbuf_half half_d vss vss vdd vdd half_i sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_d vss vss vdd vdd strobe_i sky130_fd_sc_hd__buf_2
xand_cmp clk_i strobe_i vss vss vdd vdd clk_cmp sky130_fd_sc_hd__and2_1
xbuf_t5 t5_d vss vss vdd vdd t5_i sky130_fd_sc_hd__buf_2
xbuf_t4 t4_d vss vss vdd vdd t4_i sky130_fd_sc_hd__buf_2
xbuf_t3 t3_d vss vss vdd vdd t3_i sky130_fd_sc_hd__buf_2
xbuf_t2 t2_d vss vss vdd vdd t2_i sky130_fd_sc_hd__buf_2
xbuf_t1 t1_d vss vss vdd vdd t1_i sky130_fd_sc_hd__buf_2
xbuf_t0 t0_d vss vss vdd vdd t0_i sky130_fd_sc_hd__buf_2

* OTA, trim, comparator and the loads of node a in calibrate mode, where the divider is stopped
xbias vdd vss ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias
xota vdd vss gp gn ap an ib_ota vrep fp fn ota
xdac vdd vss ib_dac t0_i t1_i t2_i t3_i t4_i t5_i half_i fp fn trimdac
xnpath vdd vss ap an bp bn vss vss cal_i cks cksb cko ckob npath
xchop_out bp bn sp sn cko ckob vss chopper
xstage2 vdd vss sp sn outn outp ib_st2 vocm vrep cal_i calb_i stage2
xcmp vdd vss ap an clk_cmp cmp_i comparator
xbuf_cmp cmp_i vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_2
cloadp outp vss 5p
cloadn outn vss 5p

* Feed back a twentieth of the output while follow is high, both inputs at vcm otherwise.
* The input then settles at minus the offset, and the loop stays well below the OTA's unity gain.
.param feedback=0.05
vfollow follow 0 pwl(0 1 {ten-10u} 1 {ten-10u+10n} 0 {ten+810u} 0 {ten+810u+10n} 1)
bfollowp gp_drive 0 v = v(vcm) - 0.5 * {feedback} * v(follow) * (v(ap) - v(an))
bfollown gn_drive 0 v = v(vcm) + 0.5 * {feedback} * v(follow) * (v(ap) - v(an))
rgp gp_drive gp 100
rgn gn_drive gn 100
cgp gp vss 20p
cgn gn vss 20p

.control
set num_threads=1
save v(gp) v(gn) v(done) v(en_source) v(t5_d) v(t4_d) v(t3_d) v(t2_d) v(t1_d) v(t0_d)
tran 100n 1.1m
let vo = v(gn) - v(gp)
let code = (32 * v(t5_d) + 16 * v(t4_d) + 8 * v(t3_d) + 4 * v(t2_d) + 2 * v(t1_d) + v(t0_d)) / vecmax(v(en_source))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cal.dat vo code v(done) v(en_source)
rusage
.endc
.end
