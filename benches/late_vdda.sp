Crusa analog supply enabled after the reset
.include $ROOT/circuit/crusa.spice
.include $ROOT/benches/include/drive_supply.spice
.options klu

* vddd from the start, vdda from 0 V 2.2 ms after rst_n rises
* The co-simulated logic needs a falling edge of rst_n after time zero to clear its registers.
vddd vddd 0 {vddd}
vrst rstin 0 pwl(0 {vddd} 5u {vddd} 5.01u 0 40u 0 40.01u {vddd})
vdda vdda 0 pwl(0 0 2.24m 0 2.25m {vdd})
vcmin cm 0 pwl(0 0 2.24m 0 2.25m {vdd/2})

.tran 1u 4.6m
.control
save v(xdut.hold) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vx) v(ready) v(vdda)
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
