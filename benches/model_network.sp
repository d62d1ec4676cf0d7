* Four-path network elements for the model
.options num_threads=1 method=gear
vdd vdd 0 {vdd}
* Clock low at every operating point, its first edge 1 us into the transient
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 3.123u 6.25u)
vrun run 0 {vdd}
vhold hold 0 0
vref ref 0 0.6

* Drive node a differentially, with node b floating or tied to the reference
vd d 0 dc 0 ac 1
eap apx ref d 0 0.5
ean anx ref d 0 -0.5
rap apx ap 1
ran anx an 1
rbp bp ref 1e12
rbn bn ref 1e12
xnpath vdd 0 ap an bp bn clk run hold cks cksb cko ckob npath

* Chopper gates as loads on the clock outputs
ccks cks 0 20f
ccksb cksb 0 20f
ccko cko 0 10f
cckob ckob 0 10f

.control
set num_threads=1
let lowest = 1e-30

* One path closed: run high with the clock low leaves phi1 on at the operating point
op
let net_phase_on = v(xnpath.phi1) + v(xnpath.phi2) + v(xnpath.phi3) + v(xnpath.phi4)
print net_phase_on
ac lin 1 1k 1k
let zc = (v(ap) - v(an)) / (v(apx) - v(ap))
let net_c_pf = 1e12 / (2 * pi * 1e3 * abs(imag(zc)) + lowest)
print net_c_pf
ac lin 1 1meg 1meg
let zr = (v(ap) - v(an)) / (v(apx) - v(ap))
let net_rsw_ohm = real(zr) / 2
print net_rsw_ohm

* Non-overlap gap between phi1 and phi2, over four clock edges so that phi1 falls from any start
tran 10n 21u
meas tran fall1 when v(xnpath.phi1)=0.9 fall=1
meas tran rise2 when v(xnpath.phi2)=0.9 rise=1 from=$&fall1
let net_gap_ns = (rise2 - fall1) * 1e9
print net_gap_ns
* Node a alone, every path open while run is low
alter vrun dc = 0
op
ac lin 1 10k 10k
let za = (v(ap) - v(an)) / (v(apx) - v(ap))
let net_cpar_pf = 2e12 / (2 * pi * 10e3 * abs(imag(za)) + lowest)
print net_cpar_pf

* R_S from node a into node b tied to the reference, paths open
alter rbp = 1
alter rbn = 1
ac lin 1 1 1
let zs = (v(ap) - v(an)) / (v(apx) - v(ap))
let net_rs_kohm = real(zs) / 2e3
print net_rs_kohm
rusage all
.endc
.end
