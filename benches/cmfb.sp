* Alpnull common-mode loops of the OTA and stage 2
.options num_threads=1

* OTA loop

* hold the OTA with its trim DAC at mid code, a differential servo and the amplifier load
.subckt harness vdd vrep rsw=1k rvb=1 rcm=1e9 cb=1p
Vcm cm 0 1.0
Iib ib 0 1u
Iibd ibd 0 1u
Eservo s 0 op on -100
Rservo s sf 1
Cservo sf 0 1e9
Eip ip cm sf 0 0.5
Ein in cm sf 0 -0.5
Rb5 vdd b5 1k
Rb4 b4 0 1k
Rb3 b3 0 1k
Rb2 b2 0 1k
Rb1 b1 0 1k
Rb0 b0 0 1k
Rbh half 0 1k
xota vdd 0 ip in op on ib vrep fp fn ota
xdac vdd 0 ibd b0 b1 b2 b3 b4 b5 half fp fn trimdac
Rswp op ap {rsw}
Cnet ap an 40p
Rswn an on {rsw}
Rsp op bp 250k
Rsn on bn 250k
* Node b sees the stage-2 gates, a virtual ground for the difference only. Their common mode is held by
* nothing but the Miller capacitors to the outputs, so it gets capacitors and a leak to vrep, never a short.
Rvd bp bn {rvb}
Rvp bp vrep {rcm}
Rvn bn vrep {rcm}
Cbp bp 0 {cb}
Cbn bn 0 {cb}
Ccp op 0 20f
Ccn on 0 20f
.ends

Vdd vdd 0 {vdd}
Vrep vrep 0 0.6
Vt t 0 dc 0 ac 1

* break the loop at cmc across two copies
* The cell has no wire to cut at cmc. One copy has cmc forced and gives the forward half, the other has
* its outputs forced in common mode and gives the return half, with cmc loaded by the diode and sinks.

* run mode with one network phase on and R_S into the stage-2 virtual ground
xfr vdd vrep harness rsw=1k rvb=2 rcm=1e9 cb=31p
xrr vdd vrep harness rsw=1k rvb=2 rcm=1e9 cb=31p
Cfr t xfr.xota.cmc 1
Crp t xrr.op 1
Crn t xrr.on 1

* calibration mode with the network phases off and the output chopper open
xfc vdd vrep harness rsw=1e12 rvb=1e12 rcm=1e12 cb=1p
xrc vdd vrep harness rsw=1e12 rvb=1e12 rcm=1e12 cb=1p
Cfc t xfc.xota.cmc 1
Ccp t xrc.op 1
Ccn t xrc.on 1

.control
set num_threads=1
set pm_min = 1000
set ugf_worst = 0
set dc_min = 1000
foreach vr 0.5 0.6 0.7
  alter vrep dc = $vr
  ac dec 20 1 1e9

  * multiply the forward and return halves, one pair per load
  foreach load r c
    let loop = -(v(xf{$load}.op)+v(xf{$load}.on))/2*v(xr{$load}.xota.cmc)
    let mag = db(loop)
    let ph = 180/pi*cph(loop)
    let f = real(frequency)
    let gain_dc = mag[0]
    let n = length(mag)
    let k = 0
    let found = 0
    while k < n-1
      if found = 0
        if mag[k] >= 0
          if mag[k+1] < 0
            let w = mag[k]/(mag[k]-mag[k+1])
            let ugf = f[k]*(f[k+1]/f[k])^w
            let pm = 180 + ph[k] + w*(ph[k+1]-ph[k])
            let found = 1
          end
        end
      end
      let k = k + 1
    end
    * Score a loop that never crosses 0 dB as zero margin, because it is broken
    if found = 1
      echo "vrep $vr load $load dc_loop_gain_db $&gain_dc ugf_hz $&ugf phase_margin $&pm"
    else
      let pm = 0
      let ugf = 0
      echo "vrep $vr load $load dc_loop_gain_db $&gain_dc no crossing, margin taken as 0"
    end
    if pm < $pm_min
      set pm_min = "$&pm"
      set ugf_worst = "$&ugf"
    end
    if gain_dc < $dc_min
      set dc_min = "$&gain_dc"
    end
  end
end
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
