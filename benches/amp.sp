* Alpnull closed-loop gain at 500 Hz
.options num_threads=1 method=gear
.param ten=10u
.include common/whole.spice

* Electrodes, 1 mV differential through 10 kOhm per side
vsrcp srcp 0 sin(0.45 0.5m 500)
vsrcn srcn 0 sin(0.45 -0.5m 500)
rsrcp srcp inp 10k
rsrcn srcn inn 10k

.control
set num_threads=1
save v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) v(done) v(en_source) i(vdd) v(xdut.xnpath.phi1) v(xdut.xnpath.phi2) v(xdut.xnpath.phi3) v(xdut.xnpath.phi4)
set xtrtol=7
tran 200n 3.05m
let vsrc = v(srcp) - v(srcn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let isup = -i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata amp.dat vsrc vin vout v(done) v(en_source) isup v(xdut.xnpath.phi1) v(xdut.xnpath.phi2) v(xdut.xnpath.phi3) v(xdut.xnpath.phi4)
rusage all
.endc
.end
