Chopper switch resistance at the bias-cell references
.options num_threads=1

* One chopper with 1 mV across each switch, both inputs above and both outputs below ref
.subckt probe ref ck ckb vss
vip ip ref 0.5m
vin in ref 0.5m
vop op ref -0.5m
von on ref -0.5m
xswitch ip in op on ck ckb vss chopper
.ends

* Supply and clock levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vss vss 0 0

* Bias cell from the bench's 1 uA, sinks into resistor loads
iref vdd ibias 1u
xbias vdd vss ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias
rota vdd ib_ota 300k
rdac vdd ib_dac 300k
rst2 vdd ib_st2 300k

* Electrode common modes 0.45, 0.3 and 0.6 V
vin045 r045 0 0.45
vin030 r030 0 0.3
vin060 r060 0 0.6

* Feedback chopper at vocm, output chopper at vrep, buffered so that the test current leaves the references alone
efb rfb 0 vocm 0 1
eout rout 0 vrep 0 1

* Straight and crossed positions of each case
xs_in r045 hi lo vss probe
xc_in r045 lo hi vss probe
xs_low r030 hi lo vss probe
xc_low r030 lo hi vss probe
xs_high r060 hi lo vss probe
xc_high r060 lo hi vss probe
xs_fb rfb hi lo vss probe
xc_fb rfb lo hi vss probe
xs_out rout hi lo vss probe
xc_out rout lo hi vss probe

.control
set num_threads=1
op

* Take the worst of the four switches of each case
* Straight, vip feeds M1 and vin feeds M2. Crossed, vip feeds M3 and vin feeds M4.
foreach case in low high fb out
  let switches = vector(4)
  let switches[0] = 1m / abs(i(v.xs_{$case}.vip))
  let switches[1] = 1m / abs(i(v.xs_{$case}.vin))
  let switches[2] = 1m / abs(i(v.xc_{$case}.vip))
  let switches[3] = 1m / abs(i(v.xc_{$case}.vin))
  let ron_{$case}_worst = vecmax(switches)
end

let ron_in_ohm = ron_in_worst
let ron_in_low_ohm = ron_low_worst
let ron_in_high_ohm = ron_high_worst
let ron_fb_ohm = ron_fb_worst
let ron_out_ohm = ron_out_worst
let vrep_v = v(vrep)
let vocm_v = v(vocm)
print ron_in_ohm ron_in_low_ohm ron_in_high_ohm ron_fb_ohm ron_out_ohm
print vrep_v vocm_v
rusage all
.endc
.end
