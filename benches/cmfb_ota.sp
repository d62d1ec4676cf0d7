OTA common-mode feedback loop gain
.options num_threads=1

* hold the OTA with its trim DAC at mid code, a differential servo and the amplifier load
.subckt harness vdd vrep rsw=1k rvb=1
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
Rvp bp vrep {rvb}
Rvn bn vrep {rvb}
Cbp bp 0 1p
Cbn bn 0 1p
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
xfr vdd vrep harness rsw=1k rvb=1
xrr vdd vrep harness rsw=1k rvb=1
Cfr t xfr.xota.cmc 1
Crp t xrr.op 1
Crn t xrr.on 1

* calibration mode with the network phases off and the output chopper open
xfc vdd vrep harness rsw=1e12 rvb=1e12
xrc vdd vrep harness rsw=1e12 rvb=1e12
Cfc t xfc.xota.cmc 1
Ccp t xrc.op 1
Ccn t xrc.on 1

.control
set num_threads=1
set pm_min = 1000
set ugf_worst = 0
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
    if found = 1
      echo "vrep $vr load $load dc_loop_gain_db $&gain_dc ugf_hz $&ugf phase_margin $&pm"
      if pm < $pm_min
        set pm_min = "$&pm"
        set ugf_worst = "$&ugf"
      end
    else
      echo "vrep $vr load $load dc_loop_gain_db $&gain_dc no crossing"
    end
  end
end
let phase_margin_deg = $pm_min
let cmfb_ota_ugf_hz = $ugf_worst
print phase_margin_deg cmfb_ota_ugf_hz
.endc
.end
