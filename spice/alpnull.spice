* Alpnull amplifier top

.subckt alpnull vdd vss inp inn outp outn ibias clk run cal strobe trim5 trim4 trim3 trim2 trim1 trim0 cmp_out

* Digital input buffers
xbuf_clk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__buf_2
xbuf_run run vss vss vdd vdd run_i sky130_fd_sc_hd__buf_2
xbuf_cal cal vss vss vdd vdd cal_i sky130_fd_sc_hd__buf_2
xinv_cal cal_i vss vss vdd vdd calb_i sky130_fd_sc_hd__inv_2
xbuf_strobe strobe vss vss vdd vdd strobe_i sky130_fd_sc_hd__buf_2
xbuf_t5 trim5 vss vss vdd vdd t5_i sky130_fd_sc_hd__buf_2
xbuf_t4 trim4 vss vss vdd vdd t4_i sky130_fd_sc_hd__buf_2
xbuf_t3 trim3 vss vss vdd vdd t3_i sky130_fd_sc_hd__buf_2
xbuf_t2 trim2 vss vss vdd vdd t2_i sky130_fd_sc_hd__buf_2
xbuf_t1 trim1 vss vss vdd vdd t1_i sky130_fd_sc_hd__buf_2
xbuf_t0 trim0 vss vss vdd vdd t0_i sky130_fd_sc_hd__buf_2

* Bias and references
xbias vdd vss ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias

* Input chopper and capacitors
xchop_in inp inn chp chn cks cksb vss chopper
xinput vdd vss inp inn chp chn fbp fbn gp gn vcm cal_i calb_i inputnet

* OTA with its trim
xota vdd vss gp gn ap an ib_ota vrep fp fn ota
xdac vdd vss ib_dac t0_i t1_i t2_i t3_i t4_i t5_i cal_i fp fn trimdac

* Four-path network, R_S and phase generator, whose divider stops while run is low
xand_npath clk_i run_i vss vss vdd vdd clk_npath sky130_fd_sc_hd__and2_1
xnpath vdd vss ap an bp bn clk_npath run_i hold_i cks cksb cko ckob npath

* Output chopper into the Miller stage
xchop_out bp bn sp sn cko ckob vss chopper

* Stage 2 drains cross over so that outp follows inp
xstage2 vdd vss sp sn outn outp ib_st2 vocm vrep hold_i holdb_i lead_i stage2

* Feedback chopper, from the drain that falls with gp
xchop_fb outn outp fbp fbn cks cksb vss chopper

* Calibration comparator on node a, clocked once for each trim decision
xand_cmp clk_i strobe_i vss vss vdd vdd clk_cmp sky130_fd_sc_hd__and2_1
xcmp vdd vss ap an clk_cmp cmp_i comparator
xbuf_cmp cmp_i vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_2

* Hand-over phases: hold while cal is high and run low, lead while both are high
* While run leads, the output chopper runs and stage 2 sits with each gate tied to its drain, so the
* network's capacitors and the stage-2 gates reach their chopped-loop values before the loop closes.
xinv_run run_i vss vss vdd vdd runb_i sky130_fd_sc_hd__inv_2
xand_hold cal_i runb_i vss vss vdd vdd hold_i sky130_fd_sc_hd__and2_1
xinv_hold hold_i vss vss vdd vdd holdb_i sky130_fd_sc_hd__inv_2
xand_lead cal_i run_i vss vss vdd vdd lead_i sky130_fd_sc_hd__and2_1

* Estimated wire loads
cw_gp gp vss 20f
cw_gn gn vss 20f
cw_ap ap vss 15f
cw_an an vss 15f
cw_bp bp vss 10f
cw_bn bn vss 10f
cw_sp sp vss 10f
cw_sn sn vss 10f
cw_chp chp vss 20f
cw_chn chn vss 20f
cw_fbp fbp vss 5f
cw_fbn fbn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_cks cks vss 20f
cw_cksb cksb vss 20f
cw_cko cko vss 10f
cw_ckob ckob vss 10f
cw_vcm vcm vss 10f
cw_vrep vrep vss 10f

.ends alpnull
