* Alpnull common-mode loops of the OTA and stage 2
.options num_threads=1
.include ../spice/alpnull.spice

* OTA loop

* Whole amplifier held in one mode with the clock low, trim at 100000 and the comparator idle
.subckt amplifier vdd cal run servo_on chopper_force
vss vss 0 0
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
vsrcp srcp 0 0.45
vsrcn srcn 0 0.45
rsrcp srcp inp 10k
rsrcn srcn inn 10k
vclk clk 0 0
vstrobe strobe 0 0
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdd vss inp inn outp outn ibias clk run cal strobe trim5 trim4 trim3 trim2 trim1 trim0 cmp_out alpnull
cloadp outp vss 5p
cloadn outn vss 5p

* Hold the counter in phi1 and the choppers straight through 1 kOhm to the level each node takes there.
* The latches would otherwise settle half-way at some corners, and in that state no current flows here.
rq1 vdd xdut.xnpath.q1b 1k
rq2 vdd xdut.xnpath.q2b 1k
rcks vdd xdut.cks 1k
rcksb xdut.cksb vss 1k
rcko chopper_force xdut.cko 1k
rckob xdut.ckob vss 1k

* Hold the output difference in run mode with a servo into the folding nodes that opens above a nanohertz.
* Run mode has no DC feedback, so without it the outputs rail on the trim's lost half step.
bservo servo 0 v = v(servo_on) * (v(outp) - v(outn))
rservo servo servo_filtered 1e9
cservo servo_filtered 0 1
gservo xdut.fp xdut.fn servo_filtered 0 1u
.ends

Vdd vdd 0 {vdd}
Vt t 0 dc 0 ac 1
Vcal cal 0 0
Vrun run 0 {vdd}
Vservo servo_on 0 1
Vchopper chopper_force 0 {vdd}

* Break the loop at cmc across two copies
* The cell has no wire to cut at cmc. One copy has cmc forced and gives the forward half, the other has
* node a forced in common mode and gives the return half, with cmc loaded by its diode and the sinks.
xfwd vdd cal run servo_on chopper_force amplifier
xret vdd cal run servo_on chopper_force amplifier
Cfwd t xfwd.xdut.xota.cmc 1
Cretp t xret.xdut.ap 1
Cretn t xret.xdut.an 1

.control
set num_threads=1
let supply = @vdd[dc]
set vdd_level = "$&supply"

* Step from run mode through the hand-over to calibration
* Run mode closes the Miller loop with phi1 on, the hand-over ties each stage-2 gate to its drain, and
* calibration turns every network phase off and opens the output chopper. Run mode goes first, because
* from the hand-over's operating point it fell back to a transient operating point at ff_1v98_70c.
set ota_modes = ( run handover cal )
set mode_index = 0
set pm_min = 1000
set ugf_worst = 0
set dc_min = 1000
foreach mode $ota_modes
  if $mode_index = 1
    alter vcal dc = $vdd_level
    alter vservo dc = 0
  end
  if $mode_index = 2
    alter vrun dc = 0
    alter vchopper dc = 0
  end
  op
  let phase_on = v(xfwd.xdut.xnpath.phi1)
  let chopper_on = v(xfwd.xdut.cko)
  let cm_error = 1000 * ((v(xfwd.xdut.ap) + v(xfwd.xdut.an)) / 2 - v(xfwd.xdut.vrep))
  echo "mode $mode phi1 $&phase_on V, cko $&chopper_on V, node a common mode less vrep $&cm_error mV"
  ac dec 20 1 1e9

  * multiply the forward and return halves, and read the margin at every 0 dB crossing
  let loop = -(v(xfwd.xdut.ap) + v(xfwd.xdut.an)) / 2 * v(xret.xdut.xota.cmc)
  let mag = db(loop)
  let ph = 180 / pi * cph(loop)
  let f = real(frequency)
  let gain_dc = mag[0]
  let peak = vecmax(mag)
  let n = length(mag)
  let k = 0
  let pm = 1000
  let ugf = 0
  while k < n - 1
    if (mag[k] >= 0 and mag[k+1] < 0) or (mag[k] < 0 and mag[k+1] >= 0)
      let w = mag[k] / (mag[k] - mag[k+1])
      let cross_pm = 180 + ph[k] + w * (ph[k+1] - ph[k])
      if cross_pm < pm
        let pm = cross_pm
        let ugf = f[k] * (f[k+1] / f[k])^w
      end
    end
    let k = k + 1
  end

  * Score a loop without a crossing as zero margin, because it is broken, except in the hand-over.
  * There R_S into the diode-tied stage-2 gates holds node a, and a loop gain that never reaches 0 dB cannot ring.
  if pm = 1000
    if $mode_index = 1
      let pm = 180
      echo "mode $mode loop gain peaks at $&peak dB and never reaches 0 dB, margin taken as 180"
    else
      let pm = 0
      echo "mode $mode loop gain peaks at $&peak dB and never reaches 0 dB, margin taken as 0"
    end
  end
  echo "mode $mode dc_loop_gain_db $&gain_dc ugf_hz $&ugf phase_margin $&pm"

  * Keep the smallest margin of the three modes, and the smallest 1 Hz gain of the two whose DC level the loop sets alone
  if pm < $pm_min
    set pm_min = "$&pm"
    set ugf_worst = "$&ugf"
  end
  if $mode_index <> 1 and gain_dc < $dc_min
    set dc_min = "$&gain_dc"
  end
  set pm_{$mode} = "$&pm"
  set ugf_{$mode} = "$&ugf"
  set dc_{$mode} = "$&gain_dc"
  let next_index = $mode_index + 1
  set mode_index = "$&next_index"
end

let ota_pm_cal_deg = $pm_cal
let ota_pm_handover_deg = $pm_handover
let ota_pm_run_deg = $pm_run
let ota_ugf_cal_hz = $ugf_cal
let ota_dc_cal_db = $dc_cal
let ota_dc_handover_db = $dc_handover
let ota_dc_run_db = $dc_run
print ota_pm_cal_deg ota_pm_handover_deg ota_pm_run_deg ota_ugf_cal_hz ota_dc_cal_db ota_dc_handover_db ota_dc_run_db

let phase_margin_deg = $pm_min
let cmfb_ota_ugf_hz = $ugf_worst
let dc_gain_db = $dc_min
print phase_margin_deg cmfb_ota_ugf_hz dc_gain_db
.endc

* Stage-2 loop

Vlo lo 0 0
Vhi hi 0 {vdd}

* Copy rc in run mode, loop closed
Irefrc vdd ibiasrc 1u
Xbiasrc vdd 0 ibiasrc ibotarc ibdacrc ibrc vcmrc vreprc vocmrc bias
Rotarc vdd ibotarc 300k
Rdacrc vdd ibdacrc 300k
Xstrc vdd 0 gprc gnrc oprc onrc ibrc vocmrc vreprc lo hi lo stage2
Rsprc vreprc gprc 250k
Rsnrc vreprc gnrc 250k
Clprc oprc 0 5.25p
Clnrc onrc 0 5.25p
Iinprc 0 oprc dc 0 ac 1
Iinnrc 0 onrc dc 0 ac 1

* Copy ro in run mode, loop held open at the load gates
Irefro vdd ibiasro 1u
Xbiasro vdd 0 ibiasro ibotaro ibdacro ibro vcmro vrepro vocmro bias
Rotaro vdd ibotaro 300k
Rdacro vdd ibdacro 300k
Xstro vdd 0 gpro gnro opro onro ibro vocmro vrepro lo hi lo stage2
Rspro vrepro gpro 250k
Rsnro vrepro gnro 250k
Clpro opro 0 5.25p
Clnro onro 0 5.25p
Iinpro 0 opro dc 0 ac 1
Iinnro 0 onro dc 0 ac 1
* Hold the load gates at the closed copy's DC level, shorted for ac.
* The cell has no net where the loop could be cut, so the open copy pins this node instead.
Rlpro xstrc.vcmfb lpro 1e9
Clp2ro lpro 0 1
Eholdro holdro 0 lpro 0 1
Rholdro holdro xstro.vcmfb 1m

* Copy cc in cal mode, loop closed
Irefcc vdd ibiascc 1u
Xbiascc vdd 0 ibiascc ibotacc ibdaccc ibcc vcmcc vrepcc vocmcc bias
Rotacc vdd ibotacc 300k
Rdaccc vdd ibdaccc 300k
Xstcc vdd 0 gpcc gncc opcc oncc ibcc vocmcc vrepcc hi lo lo stage2
Rspcc vrepcc gpcc 250k
Rsncc vrepcc gncc 250k
Clpcc opcc 0 5.25p
Clncc oncc 0 5.25p
Iinpcc 0 opcc dc 0 ac 1
Iinncc 0 oncc dc 0 ac 1

* Copy co in cal mode, loop held open at the load gates
Irefco vdd ibiasco 1u
Xbiasco vdd 0 ibiasco ibotaco ibdacco ibco vcmco vrepco vocmco bias
Rotaco vdd ibotaco 300k
Rdacco vdd ibdacco 300k
Xstco vdd 0 gpco gnco opco onco ibco vocmco vrepco hi lo lo stage2
Rspco vrepco gpco 250k
Rsnco vrepco gnco 250k
Clpco opco 0 5.25p
Clnco onco 0 5.25p
Iinpco 0 opco dc 0 ac 1
Iinnco 0 onco dc 0 ac 1
Rlpco xstcc.vcmfb lpco 1e9
Clp2co lpco 0 1
Eholdco holdco 0 lpco 0 1
Rholdco holdco xstco.vcmfb 1m


* Copy sc with the gates held by an ideal buffer of vrep, loop closed
Irefsc vdd ibiassc 1u
Xbiassc vdd 0 ibiassc ibotasc ibdacsc ibsc vcmsc vrepsc vocmsc bias
Rotasc vdd ibotasc 300k
Rdacsc vdd ibdacsc 300k
Xstsc vdd 0 gpsc gnsc opsc onsc ibsc vocmsc vrepsc lo hi lo stage2
Egpsc gpsc 0 vrepsc 0 1
Egnsc gnsc 0 vrepsc 0 1
Clpsc opsc 0 5.25p
Clnsc onsc 0 5.25p
Iinpsc 0 opsc dc 0 ac 1
Iinnsc 0 onsc dc 0 ac 1

* Copy so with the gates held by an ideal buffer of vrep, loop held open at the load gates
Irefso vdd ibiasso 1u
Xbiasso vdd 0 ibiasso ibotaso ibdacso ibso vcmso vrepso vocmso bias
Rotaso vdd ibotaso 300k
Rdacso vdd ibdacso 300k
Xstso vdd 0 gpso gnso opso onso ibso vocmso vrepso lo hi lo stage2
Egpso gpso 0 vrepso 0 1
Egnso gnso 0 vrepso 0 1
Clpso opso 0 5.25p
Clnso onso 0 5.25p
Iinpso 0 opso dc 0 ac 1
Iinnso 0 onso dc 0 ac 1
Rlpso xstsc.vcmfb lpso 1e9
Clp2so lpso 0 1
Eholdso holdso 0 lpso 0 1
Rholdso holdso xstso.vcmfb 1m

.control
set num_threads=1
save v(oprc) v(onrc) v(opro) v(onro) v(opcc) v(oncc) v(opco) v(onco) v(opsc) v(onsc) v(opso) v(onso)
op
ac dec 20 1 100meg
let pm_min = 180
let ugf_worst = 0
let dc_min = 1000

* Blackman's relation gives the loop gain as Z_open / Z_closed - 1 at the outputs.
* A failed measure leaves ugf at 0 and the margin at 0, which fails the row.

* Compare the run-mode output impedances, open and closed
let loop = (v(opro) + v(onro)) / (v(oprc) + v(onrc)) - 1
let loopmag = mag(loop)
let loopph = cph(loop) * 180 / pi
let ugf = 0
meas ac ugf when loopmag = 1 fall = 1
let phase = -180
meas ac phase find loopph at = ugf
let pm = 180 + phase
let dcgain = db(loopmag[0])
echo "cmfb_st2_pm_run = $&pm"
echo "cmfb_st2_ugf_run_hz = $&ugf"
echo "cmfb_st2_dc_db_run = $&dcgain"
if pm < pm_min
  let pm_min = pm
  let ugf_worst = ugf
end
if dcgain < dc_min
  let dc_min = dcgain
end

* Compare the cal-mode output impedances, open and closed
let loop = (v(opco) + v(onco)) / (v(opcc) + v(oncc)) - 1
let loopmag = mag(loop)
let loopph = cph(loop) * 180 / pi
let ugf = 0
meas ac ugf when loopmag = 1 fall = 1
let phase = -180
meas ac phase find loopph at = ugf
let pm = 180 + phase
let dcgain = db(loopmag[0])
echo "cmfb_st2_pm_cal = $&pm"
echo "cmfb_st2_ugf_cal_hz = $&ugf"
echo "cmfb_st2_dc_db_cal = $&dcgain"
if pm < pm_min
  let pm_min = pm
  let ugf_worst = ugf
end
if dcgain < dc_min
  let dc_min = dcgain
end

* Compare the stiff-gate output impedances, open and closed
let loop = (v(opso) + v(onso)) / (v(opsc) + v(onsc)) - 1
let loopmag = mag(loop)
let loopph = cph(loop) * 180 / pi
let ugf = 0
meas ac ugf when loopmag = 1 fall = 1
let phase = -180
meas ac phase find loopph at = ugf
let pm = 180 + phase
let dcgain = db(loopmag[0])
echo "cmfb_st2_pm_stiff = $&pm"
echo "cmfb_st2_ugf_stiff_hz = $&ugf"
echo "cmfb_st2_dc_db_stiff = $&dcgain"
if pm < pm_min
  let pm_min = pm
  let ugf_worst = ugf
end
if dcgain < dc_min
  let dc_min = dcgain
end

let phase_margin_deg = pm_min
let cmfb_st2_ugf_hz = ugf_worst
echo "phase_margin_deg = $&phase_margin_deg"
echo "cmfb_st2_ugf_hz = $&cmfb_st2_ugf_hz"
echo "dc_gain_db = $&dc_min"
rusage all
.endc
.end
