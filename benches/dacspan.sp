* Alpnull trim span at the OTA input
.options num_threads=1 method=gear
.param insert=0

* Codes 0 and 63 in turn, clock stopped, follower always on
vclk clk 0 0
vhalf half_d 0 0
vstrobe strobe_d 0 0
vfollow follow 0 1
vt5 t5_d 0 pwl(0 0 100u 0 100.01u {vdd})
vt4 t4_d 0 pwl(0 0 100u 0 100.01u {vdd})
vt3 t3_d 0 pwl(0 0 100u 0 100.01u {vdd})
vt2 t2_d 0 pwl(0 0 100u 0 100.01u {vdd})
vt1 t1_d 0 pwl(0 0 100u 0 100.01u {vdd})
vt0 t0_d 0 pwl(0 0 100u 0 100.01u {vdd})

.include common/ota_loads.spice

.control
set num_threads=1
save v(gp) v(gn)
tran 100n 200u
let vo = v(gn) - v(gp)
meas tran offset_low avg vo from=80u to=100u
meas tran offset_high avg vo from=180u to=200u
let dac_span_mv = 1e3 * (offset_low - offset_high) / 2
print dac_span_mv
rusage all
.endc
.end
