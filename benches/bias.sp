Bias references after a supply ramp
.options num_threads=1

* Ramp the supply in 10 us
Vramp vdd 0 pwl(0 0 10u {vdd})
Vsup vddb vdd 0
Vload vddl vdd 0
Iref vdd ibias 1u

Xbias vddb 0 ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias

* Load each sink with a receiving PMOS diode
Xdo ib_ota ib_ota vddl vddl sky130_fd_pr__pfet_01v8 W=8 L=16 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48
Xdd ib_dac ib_dac vddl vddl sky130_fd_pr__pfet_01v8 W=8 L=16 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48
Xds ib_st2 ib_st2 vddl vddl sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load vcm with the reset switches on 2 x 20 pF
Rsw1 vcm g1 20k
Cin1 g1 0 20p
Rsw2 vcm g2 20k
Cin2 g2 0 20p

* Load vrep and vocm with gates
Crep vrep 0 2p
Cocm vocm 0 0.5p

.control
set num_threads=1
save v(vcm) v(vrep) v(vocm) i(vsup) i(vload) v(ib_ota) v(ib_dac) v(ib_st2)
tran 0.2u 400u 0 0.5u

* Take the final values and the supply current
meas tran vcm_v find v(vcm) at=400u
meas tran vrep_v find v(vrep) at=400u
meas tran vocm_v find v(vocm) at=400u
meas tran isup avg i(vsup) from=300u to=400u
meas tran iota avg i(vload) from=300u to=400u
let bias_supply_ua = -isup*1e6
let load_ua = -iota*1e6

* Find the last time any reference is more than 1 mV off
let err = abs(v(vcm) - vcm_v)
let err2 = abs(v(vrep) - vrep_v)
let err3 = abs(v(vocm) - vocm_v)
let worst = err + (err2 - err + abs(err2 - err)) / 2
let worst = worst + (err3 - worst + abs(err3 - worst)) / 2
let late = time * (worst gt 1e-3)
let settle_us = (vecmax(late) - 10u) * 1e6

echo "vcm_v = $&vcm_v"
echo "vrep_v = $&vrep_v"
echo "vocm_v = $&vocm_v"
echo "bias_supply_ua = $&bias_supply_ua"
echo "sink_total_ua = $&load_ua"
echo "settle_us = $&settle_us"
.endc
.end
