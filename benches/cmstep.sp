* Alpnull gain across an electrode common-mode step
.options num_threads=1 method=gear
.param ten=10u
.include common/whole.spice

* Electrodes at 0.6 V, down to 0.3 V at 1.81 ms and back at 4.31 ms, with 1 mV at 500 Hz
vcm_source cm 0 pwl(0 0.6 1.81m 0.6 1.82m 0.3 4.31m 0.3 4.32m 0.6)
vsrcp srcp cm sin(0 0.5m 500)
vsrcn srcn cm sin(0 -0.5m 500)
rsrcp srcp inp 10k
rsrcn srcn inn 10k

.control
set num_threads=1
save v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) v(done) v(en_source) v(xdut.gp) v(xdut.gn) v(xdut.xota.tail)
* trtol 7 as in the CI benches, which read the amp bench's gain within 0.001 dB of trtol 1
set xtrtol=7
tran 200n 6.82m
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let gate_cm = (v(xdut.gp) + v(xdut.gn)) / 2
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cmstep.dat vin vout gate_cm v(xdut.xota.tail) v(done) v(en_source)
rusage all
.endc
.end
