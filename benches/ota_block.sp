OTA and trim DAC block bench
.options num_threads=1

* supplies and references
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vrep vrep 0 0.6
Vcm cm 0 1.0
Iib ib 0 1u
Iibd ibd 0 1u

* null v(op)-v(on) at DC with a servo that opens above a nanohertz
.nodeset v(op)=0.6 v(on)=0.6 v(sf)=0
Eservo s 0 op on -100
Rservo s sf 1
Cservo sf 0 1e9
Eip ipx cm sf 0 0.5
Vac ip ipx dc 0 ac 1
Ein in cm sf 0 -0.5

* drive the trim code at CMOS levels through 1 kOhm
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4 0 dc 0
Vc5 c5 0 dc 1
Vch ch 0 dc 0
Bb0 b0r 0 V = v(vddd)*v(c0)
Bb1 b1r 0 V = v(vddd)*v(c1)
Bb2 b2r 0 V = v(vddd)*v(c2)
Bb3 b3r 0 V = v(vddd)*v(c3)
Bb4 b4r 0 V = v(vddd)*v(c4)
Bb5 b5r 0 V = v(vddd)*v(c5)
Bbh hr 0 V = v(vddd)*v(ch)
Rb0 b0r b0 1k
Rb1 b1r b1 1k
Rb2 b2r b2 1k
Rb3 b3r b3 1k
Rb4 b4r b4 1k
Rb5 b5r b5 1k
Rbh hr half 1k

xota vdd 0 ip in op on ib vrep fp fn ota
xdac vddd 0 ibd b0 b1 b2 b3 b4 b5 half fp fn trimdac

* load with R_S, the open output chopper and the comparator gate
Rsp op bp 250k
Rsn on bn 250k
Rvp bp vrep 1e12
Rvn bn vrep 1e12
Cbp bp 0 1p
Cbn bn 0 1p
Ccp op 0 20f
Ccn on 0 20f

* test currents into the outputs for their impedance
Izp 0 op dc 0 ac 0
Izn 0 on dc 0 ac 0

.control
set num_threads=1

* tie R_S to the virtual ground for noise and gm1
alter rvp = 1
alter rvn = 1
noise v(op,on) vac lin 2 40e3 40.001e3
setplot noise1
let ota_vn_40k_nv = inoise_spectrum[0]*1e9
print ota_vn_40k_nv
op
ac lin 1 1 1
let gain = abs(v(op)-v(on))
set gain_load = "$&gain"
alter rvp = 1e12
alter rvn = 1e12

* measure supply and open-loop gain at the nominal point
op
let ota_supply_ua = -i(vdd)*1e6
let dac_supply_ua = -i(vddd)*1e6
print ota_supply_ua dac_supply_ua
ac lin 1 1 1
let gain = abs(v(op)-v(on))
set gain_open = "$&gain"
set gain_min = "$&gain"
let ota_gain_db = db(gain)
let ota_polarity = real(v(op)-v(on))/abs(v(op)-v(on))
print ota_gain_db ota_polarity
* take gm1 from the gain with and without R_S, so the output resistance drops out
let ota_gm1_us = 1e6/(250e3*(1/$gain_load - 1/$gain_open))
print ota_gm1_us

* sweep vrep and the input common mode for gain and output common mode
set cm_error = 0
foreach vr 0.5 0.6 0.7
  foreach vc 0.85 1.0 1.15
    alter vrep dc = $vr
    alter vcm dc = $vc
    op
    let err = abs((v(op)+v(on))/2 - v(vrep))*1000
    if err > $cm_error
      set cm_error = "$&err"
    end
    set err_now = "$&err"
    ac lin 1 1 1
    let gain = abs(v(op)-v(on))
    if gain < $gain_min
      set gain_min = "$&gain"
    end
    echo "point vrep $vr vcm $vc gain $&gain cm error $err_now mV"
  end
end
alter vrep dc = 0.6
alter vcm dc = 1.0
let ota_gain_min_db = db($gain_min)
let ota_cm_error_mv = $cm_error
print ota_gain_min_db ota_cm_error_mv

* null the output at codes 0, 31, 32, 63 and with the half step
* Offsets are input-referred, so a higher code must give a lower figure.
alter vc5 dc = 0
op
let os = -v(sf)
set os_0 = "$&os"
alter vc0 dc = 1
alter vc1 dc = 1
alter vc2 dc = 1
alter vc3 dc = 1
alter vc4 dc = 1
op
let os = -v(sf)
set os_31 = "$&os"
alter vch dc = 1
op
let os = -v(sf)
set os_31h = "$&os"
alter vch dc = 0
alter vc5 dc = 1
op
let os = -v(sf)
set os_63 = "$&os"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
let os = -v(sf)
set os_32 = "$&os"

let dac_span_mv = ($os_0 - $os_63)/2*1000
let dac_step_mv = ($os_0 - $os_63)/63*1000
let dac_half_mv = ($os_31 - $os_31h)*1000
let dac_mid_step_mv = ($os_31 - $os_32)*1000
let ota_offset_mv = ($os_31 + $os_32)/2*1000
print dac_span_mv dac_step_mv dac_half_mv dac_mid_step_mv ota_offset_mv

* output impedance of one side with R_S and the comparator gate lifted, differential then common mode
alter vac ac = 0
alter rsp = 1e15
alter rsn = 1e15
alter ccp = 1e-18
alter ccn = 1e-18
alter izp ac = 0.5
alter izn ac = -0.5
ac lin 1 1 1
let z = abs(v(op) - v(on))
set z_low = "$&z"
ac lin 1 1meg 1meg
let z = abs(v(op) - v(on))
let ota_rout_mohm = $z_low / 1e6
let ota_cout_ff = sqrt(($z_low / z)^2 - 1) / (2 * pi * 1e6 * $z_low) * 1e15
print ota_rout_mohm ota_cout_ff
alter izn ac = 0.5
ac lin 1 1 1
let z = abs(v(op) + v(on))
set z_low = "$&z"
ac lin 1 1meg 1meg
let z = abs(v(op) + v(on))
let ota_rcm_kohm = $z_low / 1e3
let ota_cm_pole_mhz = 1 / sqrt((z / $z_low)^2 - 1)
print ota_rcm_kohm ota_cm_pole_mhz
rusage all
.endc
.end
