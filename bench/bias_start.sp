* bias start-up on a 10 us and a 1 ms supply ramp
.param eco=0
.param tramp=10u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
veco eco 0 pwl(0 0 {tramp} {eco*vdd})
xdut vdd 0 eco iota1 iota2 vcmi bias

* OTA reference diodes and sampling-plate load
vm1 iota1 d1 0
xl1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cl vcmi 0 20p

.control
set num_threads=1
save i(vm1) v(vcmi) v(vdd) v(eco)

* A final iota1 outside 0.5 to 2 times its design value (20 uA fast,
* 5 uA economy) counts as a failed start, and start_us is then the run length.

* fast ramp
option klu
tran 10n 40u 0 20n
let io = i(vm1)
meas tran ifin avg i(vm1) from=38u to=40u
meas tran vcmi_fin avg v(vcmi) from=38u to=40u
let ecofin = v(eco)[length(time)-1] / v(vdd)[length(time)-1]
let idesign = 20u - 15u * ecofin
let bad = abs(io - ifin) gt 0.02 * abs(ifin)
let tlast = vecmax(bad * time)
let ready_us = tlast / 1u
let start_us = (tlast - 9u) / 1u
if start_us < 0
  let start_us = 0
end
if (ifin < 0.5 * idesign) | (ifin > 2 * idesign)
  let start_us = 40
end
let iota1_ua = ifin / 1u
let vcmi_v = vcmi_fin
echo "start_us = $&start_us"
echo "ready_us = $&ready_us"
echo "iota1_ua = $&iota1_ua"
echo "vcmi_v = $&vcmi_v"
rusage time

* slow ramp
alterparam tramp=1m
reset
tran 1u 1.04m 0 500n
let io = i(vm1)
let ecofin = v(eco)[length(time)-1] / v(vdd)[length(time)-1]
let idesign = 20u - 15u * ecofin
meas tran ifin_slow avg i(vm1) from=1.03m to=1.04m
let bad = abs(io - ifin_slow) gt 0.02 * abs(ifin_slow)
let tlast = vecmax(bad * time)
let ready_slow_us = tlast / 1u
let start_slow_us = (tlast - 0.9m) / 1u
if start_slow_us < 0
  let start_slow_us = 0
end
if (ifin_slow < 0.5 * idesign) | (ifin_slow > 2 * idesign)
  let start_slow_us = 1040
end
echo "start_slow_us = $&start_slow_us"
echo "ready_slow_us = $&ready_slow_us"
rusage time
.endc
.end
