* Alpnull read-back of a known 20 uV input
.options num_threads=1 method=gear
.param ten=10u
.include common/whole.spice

* Electrodes 20 uV apart through 10 kOhm per side
vsrcp srcp 0 dc 0.45
vsrcn srcn 0 dc 0.45
rsrcp srcp inp 10k
rsrcn srcn inn 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(done) v(en_source)

* Run once at rest and once with the known input
tran 200n 2.1m
let vout = v(outp) - v(outn)
wrdata rest.dat vout v(done) v(en_source)
alter vsrcp dc = 0.45001
alter vsrcn dc = 0.44999
tran 200n 2.1m
let vout = v(outp) - v(outn)
wrdata injected.dat vout v(done) v(en_source)
rusage
.endc
.end
