Four-path core rejection
.options num_threads=1 method=gear reltol=1e-4 trtol=7
* Use Gear integration because trapezoidal steps of 0.1 us can flip the counter latches numerically.
* trtol 7, as in the whole-amplifier decks, read the same rejection within 0.01 dB and the same gaps
* as trtol 1 at the three corners and the five range crossings.

* Supply and controls
vdd vdd 0 {vdd}
vss vss 0 0
* Hold run low for the first 0.5 us, before the first clock edge at 1 us, so that the generator
* starts in phi1.
vrun run 0 pwl(0 0 0.5u 0 0.52u {vdd})
vcal cal 0 0

* Clock with 2 ns edges through a driver resistance
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 3.123u 6.25u)
rclk clks clk 200

* Centre both cases on a reference above every vrep of the bias cell (0.553 to 0.624 V)
* The resistor is the bias cell's output resistance at vrep, taken with a test current into vrep
* in benches/bias_rout.sp (sinks into PMOS diodes, 2 pF on vrep). It read 53.2, 52.0 and 56.1 kOhm
* at 1 Hz at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c, and the largest is used.
vref refs 0 0.65
rref refs ref 56k

* DC case, 10 mV differential through 1 kOhm per side
vdp sdp ref 5m
vdn sdn ref -5m
rdp sdp dbp 1k
rdn sdn dbn 1k
xdc vdd vss dap dan dbp dbn clk run cal dks dksb dko dkob npath

* Sine case at 40 kHz, 10 mV differential amplitude, rising through zero as phi1 starts
* Start the counter in the phi1 state so that phi1 begins again at 19.75 us. The initial condition
* sets the latches of the transistor generator; the standard-cell one of the drawn core is reset by run.
.ic v(xac.q1)=0 v(xac.q2)=0
vap sap ref sin(0 5m 40k 0 0 75.6)
van san ref sin(0 -5m 40k 0 0 75.6)
rap sap abp 1k
ran san abn 1k
xac vdd vss aap aan abp abn clk run cal cks cksb cko ckob npath

* Chopper loads on the chopper clocks
xin1 ci1 ci2 co1 co2 cks cksb vss chopper
xfb1 ci1 ci2 co1 co2 cks cksb vss chopper
xout1 ci1 ci2 co1 co2 cko ckob vss chopper
xin2 ci1 ci2 co1 co2 dks dksb vss chopper
xfb2 ci1 ci2 co1 co2 dks dksb vss chopper
xout2 ci1 ci2 co1 co2 dko dkob vss chopper
rc1 ci1 0 10k
rc2 ci2 0 10k
rc3 co1 0 10k
rc4 co2 0 10k

.control
set num_threads=1
save v(vdd) v(ref) v(dap) v(dan) v(aap) v(aan) v(xac.phi1) v(xac.phi2) v(xac.phi3) v(xac.phi4) v(cks) v(cksb) v(cko) v(ckob)

* Run nine signal periods and measure the last two
tran 0.1u 226u
let half = mean(v(vdd)) / 2
let t1 = 176u
let t2 = 226u

* Measure the DC response
let vdc = v(dap) - v(dan)
meas tran dcavg avg vdc from=$&t1 to=$&t2
let hdc = abs(dcavg) / 10m

* Measure the fundamental at 40 kHz
let vac = v(aap) - v(aan)
let vsin = vac * sin(2 * pi * 40k * time)
let vcos = vac * cos(2 * pi * 40k * time)
meas tran isin integ vsin from=$&t1 to=$&t2
meas tran icos integ vcos from=$&t1 to=$&t2
let hac = 2 / (t2 - t1) * sqrt(isin^2 + icos^2) / 10m
let rejection_db = 20 * log10(hac / hdc)

* Measure the non-overlap gaps
meas tran f1 when v(xac.phi1)=$&half fall=1 from=$&t1
meas tran r2 when v(xac.phi2)=$&half rise=1 from=$&f1
meas tran f2 when v(xac.phi2)=$&half fall=1 from=$&r2
meas tran r3 when v(xac.phi3)=$&half rise=1 from=$&f2
meas tran f3 when v(xac.phi3)=$&half fall=1 from=$&r3
meas tran r4 when v(xac.phi4)=$&half rise=1 from=$&f3
meas tran f4 when v(xac.phi4)=$&half fall=1 from=$&r4
meas tran r1 when v(xac.phi1)=$&half rise=1 from=$&f4
let gaps = vector(4)
let gaps[0] = r2 - f1
let gaps[1] = r3 - f2
let gaps[2] = r4 - f3
let gaps[3] = r1 - f4
let gap_ns = 1e9 * vecmin(gaps)
let gapmax_ns = 1e9 * vecmax(gaps)

* Check every chopper clock edge inside the phi2/phi3 and phi4/phi1 gaps
* An edge left unmeasured stays at time zero, which gives a large negative margin.
let f2e = f2 - 100n
let f4e = f4 - 100n
foreach clock cks cksb cko ckob
  let early = 0
  let late = 0
  meas tran early when v($clock)=$&half cross=1 from=$&f2e
  meas tran late when v($clock)=$&half cross=1 from=$&f4e
  let edges = vector(4)
  let edges[0] = early - f2
  let edges[1] = r3 - early
  let edges[2] = late - f4
  let edges[3] = r1 - late
  let margin_{$clock}_ns = 1e9 * vecmin(edges)
end
let margins = vector(4)
let margins[0] = margin_cks_ns
let margins[1] = margin_cksb_ns
let margins[2] = margin_cko_ns
let margins[3] = margin_ckob_ns
let chop_margin_ns = vecmin(margins)

* Report the alignment of the sine to phi1
let align = 360 * r1 / 25u + 75.6
let align_deg = align - 360 * floor(align / 360 + 0.5)

let ref_v = mean(v(ref))
print rejection_db gap_ns gapmax_ns chop_margin_ns
print margin_cks_ns margin_cksb_ns margin_cko_ns margin_ckob_ns
print hdc hac align_deg ref_v
rusage all
.endc
.end
