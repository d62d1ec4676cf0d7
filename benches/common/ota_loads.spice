* OTA bench harness with the loads of node a in calibrate mode

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bias current from its own source
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u

* Control buffers as in the top, with the loads held in calibrate mode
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

* Known offset in series with the OTA inputs, set by the deck's insert
vinsertp gp gp_ota {-insert/2}
vinsertn gn gn_ota {insert/2}

* OTA, trim, comparator and the loads of node a, with the divider stopped
xbias vdd vss ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias
xota vdd vss gp_ota gn_ota ap an ib_ota vrep fp fn ota
xdac vdd vss ib_dac t0_i t1_i t2_i t3_i t4_i t5_i half_i fp fn trimdac
xnpath vdd vss ap an bp bn vss vss cal_i cks cksb cko ckob npath
xchop_out bp bn sp sn cko ckob vss chopper
xstage2 vdd vss sp sn outn outp ib_st2 vocm vrep cal_i calb_i vss stage2
xcmp vdd vss ap an clk_cmp cmp_i comparator
xbuf_cmp cmp_i vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_2
cloadp outp vss 5p
cloadn outn vss 5p

* Feed back a twentieth of the output while follow is high, both inputs at vcm otherwise.
* The input then settles at minus the offset, and the loop stays well below the OTA's unity gain.
.param feedback=0.05
bfollowp gp_drive 0 v = v(vcm) - 0.5 * {feedback} * v(follow) * (v(ap) - v(an))
bfollown gn_drive 0 v = v(vcm) + 0.5 * {feedback} * v(follow) * (v(ap) - v(an))
rgp gp_drive gp 100
rgn gn_drive gn 100
cgp gp vss 20p
cgn gn vss 20p
