* Alpnull OTA offset before and after calibration
.options num_threads=1 method=gear
* tcal is the controller's 80 cycles from en to done, and the follower and half step follow it.
* en rises on a clock edge, four clock periods in, once the harness is static.
.param ten=25u tcal=500u insert=0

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

* Half step on while cal is high, as in the top, so that code 100000 sits at the true mid-scale
vhalf half_d 0 pwl(0 {vdd} {ten+tcal+1u} {vdd} {ten+tcal+1u+10n} 0)

* Follower on before enable and after done
vfollow follow 0 pwl(0 1 {ten-10u} 1 {ten-10u+10n} 0 {ten+tcal+10u} 0 {ten+tcal+10u+10n} 1)

* Inserted OTA offset, recorded for the post script
vinsert insert_ref 0 {insert}

* Force steps of 2 ns for 24 ns around each comparator decision, which the controller fires at
* ten + 137.5 us and every 50 us after (22 cycles of wait and lead-in, then 8 cycles a bit). At a
* 1 us maximum step and trtol 7 the latch flipped the last decision in four of eight samples at
* ff_1v98_70c (residuals up to 0.75 mV). With these steps sample 2 read code 31, as trtol 1 and a
* 100 ns step do, and the four read residuals within 0.22 mV. The run stops at 600 us, past the
* residual window (done + 40 to 80 us).
vfine0 fine0 0 pulse(0 1 {ten+137.5u-2n} 2n 2n 2n 8n 3)
rfine0 fine0 0 1meg
vfine1 fine1 0 pulse(0 1 {ten+187.5u-2n} 2n 2n 2n 8n 3)
rfine1 fine1 0 1meg
vfine2 fine2 0 pulse(0 1 {ten+237.5u-2n} 2n 2n 2n 8n 3)
rfine2 fine2 0 1meg
vfine3 fine3 0 pulse(0 1 {ten+287.5u-2n} 2n 2n 2n 8n 3)
rfine3 fine3 0 1meg
vfine4 fine4 0 pulse(0 1 {ten+337.5u-2n} 2n 2n 2n 8n 3)
rfine4 fine4 0 1meg
vfine5 fine5 0 pulse(0 1 {ten+387.5u-2n} 2n 2n 2n 8n 3)
rfine5 fine5 0 1meg

.include common/ota_loads.spice

.control
set num_threads=1
save v(gp) v(gn) v(done) v(en_source) v(insert_ref) v(t5_d) v(t4_d) v(t3_d) v(t2_d) v(t1_d) v(t0_d)
set xtrtol=7
tran 1u 600u
let vo = v(gn) - v(gp)
let insert = v(insert_ref)
let code = (32 * v(t5_d) + 16 * v(t4_d) + 8 * v(t3_d) + 4 * v(t2_d) + 2 * v(t1_d) + v(t0_d)) / vecmax(v(en_source))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cal.dat vo code insert v(done) v(en_source)
rusage all
.endc
.end
