* Alpnull start-up in calibrate mode
.options num_threads=1 method=gear
.param calibrate=1 clock=1 supply_start=0
.include common/parked.spice

* Electrodes at rest through 10 kOhm per side
vsrcp srcp 0 0.45
vsrcn srcn 0 0.45
rsrcp srcp inp 10k
rsrcn srcn inn 10k

.control
set num_threads=1
save v(xdut.vcm) v(xdut.vrep) v(xdut.vocm) v(xdut.ap) v(xdut.an) v(outp) v(outn) v(xdut.gp) v(xdut.gn)
tran 100n 300u
let ota_cm = (v(xdut.ap) + v(xdut.an)) / 2
let out_cm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat v(xdut.vcm) v(xdut.vrep) v(xdut.vocm) ota_cm out_cm v(xdut.gp) v(xdut.gn)
rusage all
.endc
.end
