Comparator offset at node a
.options num_threads=1

* Supply
Vsup vdd 0 {vdd}

* One comparator clock edge at 1 us through a kit buffer
Vclk ck0 0 pulse(0 {vdd} 1u 2n 2n 3.123u 6.25u)
Xbufclk ck0 0 0 vdd vdd clkcmp sky130_fd_sc_hd__buf_2

* Differential input, set by the search before each run
Vdif dif 0 0

* Force steps of 50 ps for 100 ns from the edge, as in the decision bench
Vstep step 0 pulse(0 1 1u 50p 50p 50p 200p 500)
Rstep step 0 1meg

.include common/node_a.spice

.control
set num_threads=1
save v(vdd) v(out)

* Search the threshold by successive approximation, one decision a run
let low = -64m
let high = 64m
let ok = 1
let trial = 0
while trial < 9
  let middle = (low + high) / 2
  alter vdif dc = $&middle
  tran 10n 4u 0 50n
  let level = 1e9
  meas tran level find v(out) at=4u
  if level > 1e8
    echo "trial $&trial: no output level"
    let ok = 0
  end
  if level > v(vdd)[0] / 2
    let high = middle
  else
    let low = middle
  end
  echo "trial $&trial: input $&middle V, output $&level V"
  let trial = trial + 1
end

* An offset at either end of the range was not found
let cmp_offset_mv = (low + high) / 2 * 1e3
if abs(cmp_offset_mv) > 63
  let ok = 0
end
let cmp_offset_ok = ok

echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_offset_ok = $&cmp_offset_ok"
rusage all
.endc
.end
