Crusa logic supply enabled after the analog supply
.include $ROOT/circuit/crusa.spice
.include $ROOT/benches/include/drive_supply.spice
* KLU and Gear integration
* With the trapezoidal rule the late_vdda run at ff_hot took over 20 minutes of CPU, against about
* 2 minutes with Gear and the 5 us print step.
.options klu method=gear

* vdda from 0 V, vddd 2 ms after it, rst_n low until 400 us after vddd is up
* The logic's reset levels while vddd is up give vdda's current to compare with, with the test
* buffer off as it is while vddd is at 0 V.
vdda vdda 0 pwl(0 0 10u {vdd})
vcmin cm 0 pwl(0 0 10u {vdd/2})
vddd vddd 0 pwl(0 0 2.01m 0 2.02m {vddd})
vrst rstin 0 pwl(0 0 2.42m 0 2.4201m {vddd})

.tran 5u 4.6m
.control
save v(xdut.hold) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vx) v(ready) v(vdda) vdda#branch
* Restore the truncation tolerance that ngspice lowers to 1 for XSPICE devices
set xtrtol=7
run

* Compare vdda's current with vddd at 0 V against its current in reset
meas tran ioff avg vdda#branch from=1m to=2m
meas tran inormal avg vdda#branch from=2.2m to=2.4m
let off_na = -1e9*ioff
let normal_na = -1e9*inormal
let excess_na = off_na - normal_na
echo "idda_off_na = $&off_na"
echo "idda_normal_na = $&normal_na"
echo "idda_excess_na = $&excess_na"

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
