Crusa analog supply enabled after the reset
.include $ROOT/circuit/crusa.spice
.include $ROOT/benches/include/drive_supply.spice
* KLU and Gear integration
* With the trapezoidal rule the late_vdda run at ff_hot took over 20 minutes of CPU, against about
* 2 minutes with Gear and the 5 us print step.
.options klu method=gear

* vddd from the start, vdda from 0 V 2.2 ms after rst_n rises
* vddd ramps in the first 10 us, because at ff_hot the run from an operating point with vddd
* already up took 529 s against 282 s. rst_n rises with vddd and falls once past the logic
* threshold, since the co-simulated logic needs a falling edge after time zero.
vddd vddd 0 pwl(0 0 10u {vddd})
vrst rstin 0 pwl(0 0 10u {vddd} 15u {vddd} 15.01u 0 40u 0 40.01u {vddd})
vdda vdda 0 pwl(0 0 2.24m 0 2.25m {vdd})
vcmin cm 0 pwl(0 0 2.24m 0 2.25m {vdd/2})

.tran 5u 4.6m
.control
save v(xdut.hold) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vx) v(ready) v(vdda)
* Restore the truncation tolerance that ngspice lowers to 1 for XSPICE devices
set xtrtol=7
run

* Time from vdda's rise to hold's last fall
meas tran tup when v(vdda)=1.5 rise=last
meas tran thold when v(xdut.hold)=0.8 fall=last
let wait = 1000*(thold - tup)
echo "hold_wait_ms = $&wait"

* Compare x's common mode with vx 2 us after hold falls
let tx = thold + 2u
meas tran xp1 find v(xdut.xcore.xp) at=$&tx
meas tran xn1 find v(xdut.xcore.xn) at=$&tx
meas tran vx1 find v(xdut.vx) at=$&tx
let xerr = 1000*abs((xp1 + xn1)/2 - vx1)
echo "x_error_mv = $&xerr"

* Time with ready high while vdda is under 1.5 V
let out = (v(ready) gt 0.8) * (v(vdda) lt 1.5)
meas tran high integ out from=0 to=4.6m
let high_us = 1e6*high
echo "ready_high_us = $&high_us"
.endc
.end
