* Alpnull offset with a stage-2 offset through the hand-over
.options num_threads=1 method=gear
.param ten=10u
.include common/whole.spice

* Electrodes at rest through 10 kOhm per side
vsrcp srcp 0 0.45
vsrcn srcn 0 0.45
rsrcp srcp inp 10k
rsrcn srcn inn 10k

.control
set num_threads=1

* Shift one stage-2 input device by 5 mV, about 1 V at the outputs in calibrate mode without the short
alter @m.xdut.xstage2.xmn1.msky130_fd_pr__nfet_01v8[delvto] = 5m

* Stop ten chop periods after the window opens, 0.5 ms after done at 0.51 ms
save v(outp) v(outn) v(done) v(en_source) v(xdut.gp) v(xdut.gn) v(xdut.xnpath.phi1) v(xdut.xnpath.phi2) v(xdut.xnpath.phi3) v(xdut.xnpath.phi4)
set xtrtol=7
tran 200n 1.26m
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.dat vout v(done) v(en_source) v(xdut.gp) v(xdut.gn) v(xdut.xnpath.phi1) v(xdut.xnpath.phi2) v(xdut.xnpath.phi3) v(xdut.xnpath.phi4)
rusage all
.endc
.end
