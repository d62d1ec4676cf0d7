* Alpnull gain at 500 Hz with calibration held off
.options num_threads=1 method=gear
.include common/harness.spice

* Step through reset and lead as the controller does, with the trim held at mid-scale and no trial
vcal cal_d 0 pwl(0 {vdd} 120u {vdd} 120.01u 0)
vrun run_d 0 pwl(0 0 20u 0 20.01u {vdd})
vstrobe strobe_d 0 0
vt5 t5_d 0 {vdd}
vt4 t4_d 0 0
vt3 t3_d 0 0
vt2 t2_d 0 0
vt1 t1_d 0 0
vt0 t0_d 0 0
.include common/dut.spice

* Electrodes, 1 mV differential through 10 kOhm per side
vsrcp srcp 0 sin(0.45 0.5m 500)
vsrcn srcn 0 sin(0.45 -0.5m 500)
rsrcp srcp inp 10k
rsrcn srcn inn 10k

.control
set num_threads=1
save v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)
tran 200n 2.62m
let vsrc = v(srcp) - v(srcn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_gain.dat vsrc vin vout
rusage all
.endc
.end
