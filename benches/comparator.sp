Comparator decisions at 1 mV
.options num_threads=1

Vsup vdd 0 {vdd}
Vcmp vddc vdd 0

* Clock at 160 kHz through a kit buffer
Vclk ck0 0 pulse(0 {vdd} 1u 2n 2n 3.123u 6.25u)
Xbuf ck0 0 0 vdd vdd ckc sky130_fd_sc_hd__buf_2

* Step the inputs between groups of four decisions
Vp sp 0 pwl(0 0.4505 22u 0.4505 22.1u 0.4495 47u 0.4495 47.1u 0.7005 72u 0.7005 72.1u 0.6995)
Vn sn 0 pwl(0 0.4495 22u 0.4495 22.1u 0.4505 47u 0.4505 47.1u 0.6995 72u 0.6995 72.1u 0.7005)
Rp sp inp 100k
Cp inp 0 5p
Rn sn inn 100k
Cn inn 0 5p

Xcmp vddc 0 inp inn ckc out comparator
Cout out 0 20f

.control
set num_threads=1
save v(ckc) v(out) v(vdd) i(vcmp) v(inp) v(inn)
tran 10n 97u 0 50n

let vh = v(vdd)[0] / 2
let ok = 1

* Check two decisions in each group
foreach tsample 16u 21.5u 66u 71.5u
  meas tran level find v(out) at=$tsample
  if level < vh
    let ok = 0
  end
  let level = 0
end
foreach tsample 41u 46.5u 91u 96.5u
  meas tran level find v(out) at=$tsample
  if level > vh
    let ok = 0
  end
  let level = 2
end

* Time the first decision after each input change
let cmp_delay_ns = 0
foreach tstart 25.5u 50.5u 75.5u
  let delay = 1
  meas tran delay trig v(ckc) val=$&vh rise=1 td=$tstart targ v(out) val=$&vh cross=1 td=$tstart
  if delay > 0.5u
    let ok = 0
  end
  if delay * 1e9 > cmp_delay_ns
    let cmp_delay_ns = delay * 1e9
  end
end

* Average the supply over twelve clock periods
let isup = 0
meas tran isup avg i(vcmp) from=22u to=97u
let cmp_supply_ua = -isup * 1e6
let cmp_ok = ok

echo "cmp_ok = $&cmp_ok"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_supply_ua = $&cmp_supply_ua"
.endc
.end
