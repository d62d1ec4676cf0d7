* Alpnull offset and ripple after calibration
.options num_threads=1 method=gear reltol=1e-4
.param ten=10u
.include common/whole.spice

* Electrodes at rest through 10 kOhm per side
vsrcp srcp 0 0.45
vsrcn srcn 0 0.45
rsrcp srcp inp 10k
rsrcn srcn inn 10k

.control
set num_threads=1
save v(outp) v(outn) v(done) v(en_source)
tran 200n 2.1m
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.dat vout v(done) v(en_source)
rusage
.endc
.end
