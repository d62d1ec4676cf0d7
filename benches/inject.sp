* Alpnull read-back of a known 20 uV input
.options num_threads=1 method=gear reltol=1e-4
.param ten=10u
.include common/whole.spice

* Electrodes at rest, then 20 uV apart from 2.1 ms, through 10 kOhm per side
vsrcp srcp 0 pwl(0 0.45 2.1m 0.45 2.11m 0.45001)
vsrcn srcn 0 pwl(0 0.45 2.1m 0.45 2.11m 0.44999)
rsrcp srcp inp 10k
rsrcn srcn inn 10k

.control
set num_threads=1
save v(outp) v(outn) v(done) v(en_source)
tran 200n 3.4m
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata inject.dat vout v(done) v(en_source)
rusage all
.endc
.end
