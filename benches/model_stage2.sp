* Stage 2 gain, transconductance and capacitances for the model
.options num_threads=1
vsup vdd 0 {vdd}
iref vdd ibias 1u
vcal cal 0 0
vcalb calb 0 {vdd}
xbias vdd 0 ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias
rota vdd ib_ota 300k
rdac vdd ib_dac 300k

* Gates driven around vrep through 1 Ohm, so that the gate current can be read
vdiff d 0 dc 0 ac 1
egp gpx vrep d 0 0.5
egn gnx vrep d 0 -0.5
rgp gpx gp 1
rgn gnx gn 1
xst2 vdd 0 gp gn op on ib_st2 vocm vrep cal calb cal stage2

* Next stage, and a coupling capacitor that shorts the outputs to a test source once enlarged
clp op 0 5p
cln on 0 5p
cshortp op opx 1e-18
cshortn on onx 1e-18
vop opx 0 dc 0 ac 0
von onx 0 dc 0 ac 0

.control
set num_threads=1
op

* Differential gain at 1 Hz into the next stage
ac lin 1 1 1
let st2_a2 = abs(v(op) - v(on))
print st2_a2

* Transconductance and gate capacitance with the outputs shorted
alter cshortp = 1
alter cshortn = 1
ac lin 1 10k 10k
let st2_gm_us = 1e6 * abs(i(vop) - i(von))
let st2_cgate_total_pf = 1e12 * abs((v(gpx) - v(gp)) / 1) / (2 * pi * 10e3 * 0.5)
print st2_gm_us st2_cgate_total_pf

* Miller and output capacitance with the gates held and the outputs driven
alter vdiff ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 10k 10k
let st2_cm_pf = 1e12 * abs((v(gpx) - v(gp)) / 1) / (2 * pi * 10e3 * 0.5)
let st2_cout_total_pf = 1e12 * abs(imag(i(vop))) / (2 * pi * 10e3 * 0.5)
print st2_cm_pf st2_cout_total_pf
rusage all
.endc
.end
