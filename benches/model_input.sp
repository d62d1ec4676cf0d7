* Input network capacitances for the model
.options num_threads=1
vdd vdd 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
vcm vcm 0 1.0
vrep vrep 0 0.6
iib ib 0 1u

* Gates driven around vcm through 1 Ohm, so that the gate current can be read
vgate d 0 dc 0 ac 1
egp gpx vcm d 0 0.5
egn gnx vcm d 0 -0.5
rgp gpx gp 1
rgn gnx gn 1

* Chopper sides of Cin and Cfb at their common modes
vchp chp 0 dc 0.45 ac 0
vchn chn 0 dc 0.45 ac 0
vfbp fbp 0 dc 0.6 ac 0
vfbn fbn 0 dc 0.6 ac 0
xinput vdd 0 chp chn chp chn fbp fbn gp gn vcm cal calb inputnet

* OTA gates, biased as in the amplifier, and the top level's estimated wire load on each gate
xota vdd 0 gp gn ap an ib vrep fp fn ota
rap ap vrep 250k
ran an vrep 250k
cwp gp 0 20f
cwn gn 0 20f

.control
set num_threads=1
op

* Every capacitance on the gates, the other plates held
ac lin 1 1k 1k
let in_ctotal_pf = 1e12 * abs(v(gpx) - v(gp)) / (2 * pi * 1e3 * 0.5)
print in_ctotal_pf

* Cin and Cfb, each driven alone into the held gates
alter vgate ac = 0
alter vchp ac = 0.5
alter vchn ac = -0.5
ac lin 1 1k 1k
let in_cin_pf = 1e12 * abs(v(gpx) - v(gp)) / (2 * pi * 1e3 * 0.5)
print in_cin_pf
set cin_pf = "$&in_cin_pf"
alter vchp ac = 0
alter vchn ac = 0
alter vfbp ac = 0.5
alter vfbn ac = -0.5
ac lin 1 1k 1k
let in_cfb_pf = 1e12 * abs(v(gpx) - v(gp)) / (2 * pi * 1e3 * 0.5)
print in_cfb_pf

* Ratio that sets the closed-loop gain
let cin_cfb_ratio = $cin_pf / in_cfb_pf
print cin_cfb_ratio
rusage all
.endc
.end
