* Alpnull offset and ripple after calibration
.options num_threads=1 method=gear
.param ten=10u
.include common/whole.spice

* Electrodes at rest through 10 kOhm per side
vsrcp srcp 0 0.45
vsrcn srcn 0 0.45
rsrcp srcp inp 10k
rsrcn srcn inn 10k

* Stop ten chop periods after the window opens, 0.5 ms after done at 0.51 ms
.control
set num_threads=1
save v(outp) v(outn) v(done) v(en_source) v(xdut.xnpath.phi1) v(xdut.xnpath.phi2) v(xdut.xnpath.phi3) v(xdut.xnpath.phi4)
set xtrtol=7
tran 200n 1.26m
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.dat vout v(done) v(en_source) v(xdut.xnpath.phi1) v(xdut.xnpath.phi2) v(xdut.xnpath.phi3) v(xdut.xnpath.phi4)
rusage all
.endc
.end
