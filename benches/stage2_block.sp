Second stage gain, supply and output common mode
.options num_threads=1

Vsup vdd 0 {vdd}
Vst2 vdds vdd 0
Iref vdd ibias 1u
Vcal cal 0 0
Vcalb calb 0 {vdd}

Xbias vdd 0 ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias
Rota vdd ib_ota 300k
Rdac vdd ib_dac 300k

* Drive the gates differentially around vrep
Vdiff d 0 dc 0 ac 1
Egp gp vrep d 0 0.5
Egn gn vrep d 0 -0.5

Xst2 vdds 0 gp gn op on ib_st2 vocm vrep cal calb cal stage2

* Load each output with the next stage, the feedback chopper and Cfb
Clp op 0 5.25p
Cln on 0 5.25p

.control
set num_threads=1
save v(op) v(on) i(vst2) v(vrep)

* Read the operating point
op
let st2_ocm_v = (v(op) + v(on)) / 2
let st2_supply_ua = -i(vst2) * 1e6
let vrep_v = v(vrep)
echo "st2_supply_ua = $&st2_supply_ua"
echo "st2_ocm_v = $&st2_ocm_v"
echo "st2_vrep_v = $&vrep_v"

* Read the differential gain at 1 Hz
ac lin 1 1 1
let st2_gain_db = db(v(op) - v(on))

echo "st2_gain_db = $&st2_gain_db"
.endc
.end
