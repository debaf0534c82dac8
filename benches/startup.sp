Crusa bias start-up from a supply ramp
.include $ROOT/benches/include/amp_static.spice
.param tramp=10u

* Supplies ramp together from 0 V
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})

* Input common mode follows the supply through 1 kOhm
vcmin cm 0 pwl(0 0 {tramp} {vdd/2})
rinp cm inp 1k
rinn cm inn 1k

* Amplifier with next-stage and tester loads
xamp inp inn outp outn tpp tpn vdda vddd amp_static
cop outp 0 1p
con outn 0 1p
ctpp tpp 0 50p
rtpp tpp 0 1meg
ctpn tpn 0 50p
rtpn tpn 0 1meg

* Probe the reference with one tail unit
* Its drain sits on a fixed source, so the source's current is the unit's current.
vprobe probe 0 0.5
xprobe probe xamp.vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KLU and Gear integration
* With the trapezoidal rule the run at tt took 116 s of CPU, nearly all of it in the first
* microseconds of the fast ramp at 25 Newton iterations a time point, against 6 s with Gear.
.options klu method=gear
.control
save vprobe#branch v(vdda)

* Run the fast ramp, then the slow one
* Each run lasts 1.5 ms past the end of its ramp and takes the last sample as the final value.
tran 100n 1.51m 0 2u
let iref_fast = -vprobe#branch[length(vprobe#branch) - 1]
let outside = abs(-vprobe#branch - iref_fast) gt 0.1*iref_fast
let tlast_fast = vecmax(time*outside) - 10u

* Keep the fast figures as variables, which outlive the run's plot
set iref_fast = "$&iref_fast"
set tlast_fast = "$&tlast_fast"

alterparam tramp=1m
reset
tran 100n 2.5m 0 2u
let iref_slow = -vprobe#branch[length(vprobe#branch) - 1]
let outside = abs(-vprobe#branch - iref_slow) gt 0.1*iref_slow
let tlast_slow = vecmax(time*outside) - 1m
let iref_fast = $iref_fast
let tlast_fast = $tlast_fast

* Report the least current and the longest settling after the ramp
let iref_na = 1e9*iref_fast
if iref_slow < iref_fast
  let iref_na = 1e9*iref_slow
end
let time_us = 0
if tlast_fast > 0
  let time_us = 1e6*tlast_fast
end
if tlast_slow*1e6 > time_us
  let time_us = 1e6*tlast_slow
end
let fast_us = 1e6*tlast_fast
let slow_us = 1e6*tlast_slow
let fast_na = 1e9*iref_fast
let slow_na = 1e9*iref_slow
echo "settle_fast_us = $&fast_us"
echo "settle_slow_us = $&slow_us"
echo "iref_fast_na = $&fast_na"
echo "iref_slow_na = $&slow_na"
echo "iref_na = $&iref_na"
echo "time_us = $&time_us"
.endc
.end
