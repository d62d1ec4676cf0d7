* Alpnull step response after calibration
.options num_threads=1 method=gear
.param ten=10u
.include common/whole.spice

* Electrodes step by 2 mV at 0.9 ms, through 10 kOhm per side
vsrcp srcp 0 pwl(0 0.45 0.9m 0.45 0.90001m 0.451)
vsrcn srcn 0 pwl(0 0.45 0.9m 0.45 0.90001m 0.449)
rsrcp srcp inp 10k
rsrcn srcn inn 10k

.control
set num_threads=1
save v(outp) v(outn) v(done) v(en_source) v(xdut.xnpath.phi1) v(xdut.xnpath.phi2) v(xdut.xnpath.phi3) v(xdut.xnpath.phi4)
set xtrtol=7
tran 200n 1.91m
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat vout v(done) v(en_source) v(xdut.xnpath.phi1) v(xdut.xnpath.phi2) v(xdut.xnpath.phi3) v(xdut.xnpath.phi4)
rusage all
.endc
.end
