Comparator decisions at node a in calibration
.options num_threads=1

* A decision on a node-a input below v_min can be wrong at an OTA input error below v_min / A,
* and that moves the final residual by at most as much. With the OTA's lowest calibrate-mode gain
* (ota_gain_min_db, 67.2 dB or 2290) and a twentieth of the smallest DAC step (0.55 mV), v_min is
* 63 mV. The comparator's offset from mismatch (comparator_offset bench, 11 mV sigma) takes three
* sigma of it, so the small decisions are made at 30 mV.
.param small=30m large=400m

* Supply
Vsup vdd 0 {vdd}

* Clock at 160 kHz and a strobe for one clock in eight, gated as in the top
Vclk ck0 0 pulse(0 {vdd} 1u 2n 2n 3.123u 6.25u)
Vstrobe st0 0 pulse(0 {vdd} 41.7u 2n 2n 6.2u 50u)
Xbufclk ck0 0 0 vdd vdd ckc sky130_fd_sc_hd__buf_2
Xbufstrobe st0 0 0 vdd vdd stc sky130_fd_sc_hd__buf_2
Xand ckc stc 0 0 vdd vdd clkcmp sky130_fd_sc_hd__and2_1

* Differential input of each decision, changed 3.5 us after the previous one
* Decisions at 44.75, 94.75, 144.75 and 194.75 us: large +, small -, large -, small +
Vdif dif 0 pwl(0 {large} 48.25u {large} 48.35u {-small} 98.25u {-small} 98.35u {-large}
+ 148.25u {-large} 148.35u {small})

* Force steps of 50 ps for 100 ns from each decision edge. A longer step lets trapezoidal
* integration flip or stall the latch's growing mode, which reads as a wrong decision.
Vstep1 step1 0 pulse(0 1 44.75u 50p 50p 50p 200p 500)
Vstep2 step2 0 pulse(0 1 94.75u 50p 50p 50p 200p 500)
Vstep3 step3 0 pulse(0 1 144.75u 50p 50p 50p 200p 500)
Vstep4 step4 0 pulse(0 1 194.75u 50p 50p 50p 200p 500)
Rstep1 step1 0 1meg
Rstep2 step2 0 1meg
Rstep3 step3 0 1meg
Rstep4 step4 0 1meg

.include common/node_a.spice

.control
set num_threads=1
save v(vdd) v(dif) v(clkcmp) v(out) v(inp) v(inn) v(vr) i(vcmp)
tran 10n 202u 0 50n

let vh = v(vdd)[0] / 2
let vd = v(inp) - v(inn)
let vcm = abs((v(inp) + v(inn)) / 2 - v(vr))
let inputs = vector(4) * 0
let kicks_cm = vector(4) * 0
let kicks_dm = vector(4) * 0
let delays = vector(4) * 0
let ok = 1
let previous = 0

* Check each decision at the end of its clock and just before the controller reads it
let index = 0
while index < 4
  let tedge = 44.75u + 50u * index
  let tin = tedge - 20n
  let tend = tedge + 3u
  let tread = tedge + 6.2u

  * Read the input and its target just before the edge, and the kicks during the clock
  let input = 1e9
  meas tran input find vd at=$&tin
  let target = 1e9
  meas tran target find v(dif) at=$&tin
  let swing = abs(vd - input)
  let kick_cm = 1e9
  meas tran kick_cm max vcm from=$&tedge to=$&tend
  let kick_dm = 1e9
  meas tran kick_dm max swing from=$&tedge to=$&tend
  if input > 1e8 | target > 1e8 | kick_cm > 1e8 | kick_dm > 1e8
    echo "decision $&index: a measure found nothing"
    let ok = 0
  end
  let inputs[index] = abs(input)
  let kicks_cm[index] = kick_cm
  let kicks_dm[index] = kick_dm

  * Require the node to have settled to within 5 % of the target
  if abs(input - target) > 0.05 * abs(target)
    echo "decision $&index: input $&input V against a target of $&target V"
    let ok = 0
  end

  * Output level at the end of the clock and at the read
  foreach tsample $&tend $&tread
    let level = 1e9
    meas tran level find v(out) at=$tsample
    if level > 1e8 | (target > 0 & level < vh) | (target < 0 & level > vh)
      let ok = 0
    end
  end
  echo "decision $&index: input $&input V, output $&level V"

  * Time each decision that toggles the output, which must finish inside the fine steps
  if index > 0 & target * previous < 0
    let delay = 1
    meas tran delay trig v(clkcmp) val=$&vh rise=1 td=$&tin targ v(out) val=$&vh cross=1 td=$&tin
    if delay > 100n | delay <= 0
      let ok = 0
    end
    let delays[index] = delay
  end
  let previous = target
  let index = index + 1
end

* Average the supply over three decisions, one in eight clocks
let isup = 1
meas tran isup avg i(vcmp) from=50u to=200u
let cmp_supply_ua = -isup * 1e6
if isup > 0.5 | cmp_supply_ua > 1
  let ok = 0
end

let vrep_v = v(vr)[0]
let cmp_input_mv = vecmin(inputs) * 1e3
let cmp_kick_cm_mv = vecmax(kicks_cm) * 1e3
let cmp_kick_dm_mv = vecmax(kicks_dm) * 1e3
let cmp_delay_ns = vecmax(delays) * 1e9
let cmp_ok = ok

echo "vrep_v = $&vrep_v"
echo "cmp_input_mv = $&cmp_input_mv"
echo "cmp_kick_cm_mv = $&cmp_kick_cm_mv"
echo "cmp_kick_dm_mv = $&cmp_kick_dm_mv"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_supply_ua = $&cmp_supply_ua"
echo "cmp_ok = $&cmp_ok"
rusage all
.endc
.end
