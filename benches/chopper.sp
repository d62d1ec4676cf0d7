Chopper switch resistance
.options num_threads=1

* Supply and clocks, straight position
vck ck 0 {vdd}
vckb ckb 0 0
vss vss 0 0

* Input common mode 0.45 V, 1 mV across the switch
vi1 i1 0 0.4505
vo1 o1 0 0.4495
xin i1 i1 o1 o1 ck ckb vss chopper

* Input common mode 0.3 V
vi2 i2 0 0.3005
vo2 o2 0 0.2995
xlow i2 i2 o2 o2 ck ckb vss chopper

* Feedback and output common mode 0.6 V
vi3 i3 0 0.6005
vo3 o3 0 0.5995
xfb i3 i3 o3 o3 ck ckb vss chopper

.control
set num_threads=1
op

* Halve the current because both straight switches conduct in parallel here
let ron_in_ohm = 2 * 1m / abs(i(vi1))
let ron_in_low_ohm = 2 * 1m / abs(i(vi2))
let ron_fb_ohm = 2 * 1m / abs(i(vi3))
print ron_in_ohm ron_in_low_ohm ron_fb_ohm
.endc
.end
