* Whole-amplifier bench harness
.include harness.spice

* Controller reset and enable
vrst rst_source 0 pwl(0 0 2u 0 2.01u {vdd})
ven en_source 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})

* Calibration controller in Icarus
aadc [cmp_out en_source rst_source clk] [dcmp den drst dclk] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
* Delay the outputs by 10 ns, so that d_cosim need not cut back a time step that Icarus has already
* run. Icarus cannot step back, and the 1 ns default stopped runs at done with a time reversal.
actl [dcmp den drst dclk] [dstrobe d5 d4 d3 d2 d1 d0 ddone drun dcal] controller
.model controller d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]
adac [dcal drun ddone dstrobe d5 d4 d3 d2 d1 d0] [cal_d run_d done strobe_d t5_d t4_d t3_d t2_d t1_d t0_d] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

.include dut.spice
