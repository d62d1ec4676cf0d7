Bias output resistance at vrep
.options num_threads=1

vdd vdd 0 {vdd}
iref vdd ibias 1u
xbias vdd 0 ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias

* Load each sink with a receiving PMOS diode, as in the bias bench
xdo ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=16 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48
xdd ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=16 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48
xds ib_st2 ib_st2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load vrep with the gates it drives and its wire, and inject the test current
crep vrep 0 2p
itest 0 vrep dc 0 ac 1

.control
set num_threads=1
op
let vrep_v = v(vrep)
print vrep_v

* Read the impedance at 1 Hz and at the chopping frequency
ac dec 20 1 100k
meas ac rout_ohm find vm(vrep) at=1
meas ac rout_40k_ohm find vm(vrep) at=40k

* Check the small-signal figure with 100 nA each way
dc itest -100n 100n 200n
let rout_dc_ohm = (v(vrep)[1] - v(vrep)[0]) / 200n
print rout_dc_ohm
rusage all
.endc
.end
