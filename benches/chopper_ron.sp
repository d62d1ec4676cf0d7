Chopper switch resistance at 0.65 V common mode
.options num_threads=1

* One chopper with 1 mV across each switch, both inputs above and both outputs below the common mode
.subckt probe ref ck ckb vss
vip ip ref 0.5m
vin in ref 0.5m
vop op ref -0.5m
von on ref -0.5m
xswitch ip in op on ck ckb vss chopper
.ends

* Supply, clock levels and the common mode
vdd vdd 0 {vdd}
vlo lo 0 0
vss vss 0 0
vcm cm 0 0.65

* Straight and crossed positions
xstraight cm vdd lo vss probe
xcrossed cm lo vdd vss probe

.control
set num_threads=1
op

* Take the worst of the four switches
* Straight, vip feeds M1 and vin feeds M2. Crossed, vip feeds M3 and vin feeds M4.
let switches = vector(4)
let switches[0] = 1m / abs(i(v.xstraight.vip))
let switches[1] = 1m / abs(i(v.xstraight.vin))
let switches[2] = 1m / abs(i(v.xcrossed.vip))
let switches[3] = 1m / abs(i(v.xcrossed.vin))
let ron_ohm = vecmax(switches)
let ron_best_ohm = vecmin(switches)
print ron_ohm ron_best_ohm
rusage all
.endc
.end
