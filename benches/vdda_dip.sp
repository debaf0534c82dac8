Crusa analog supply lost for 200 us after ready
.include $ROOT/circuit/crusa.spice
.include $ROOT/benches/include/drive_supply.spice
* KLU and Gear integration
* With the trapezoidal rule the late_vdda run at ff_hot took over 20 minutes of CPU, against about
* 2 minutes with Gear and the 5 us print step.
.options klu method=gear

* Both supplies from 0 V, then vdda out from 5.31 ms to 5.51 ms
* ready rises near 5.1 ms. The input common mode follows vdda.
vddd vddd 0 pwl(0 0 10u {vddd})
vdda vdda 0 pwl(0 0 10u {vdd} 5.3m {vdd} 5.31m 0 5.51m 0 5.52m {vdd})
vcmin cm 0 pwl(0 0 10u {vdd/2} 5.3m {vdd/2} 5.31m 0 5.51m 0 5.52m {vdd/2})

* Reset rises with vddd and falls once past the logic threshold
* The co-simulated logic needs a falling edge after time zero to clear its registers.
vrst rstin 0 pwl(0 0 10u {vddd} 15u {vddd} 15.01u 0 50u 0 50.01u {vddd})

.tran 5u 7.85m
.control
save v(xdut.hold) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vx) v(ready) v(vdda)
* Restore the truncation tolerance that ngspice lowers to 1 for XSPICE devices
set xtrtol=7
run

* Take no figure unless ready was high as vdda fell
meas tran ready0 find v(ready) at=5.29m
if ready0 < 0.8
  echo "vdda_dip: ready is low before the dip"
  quit 1
end

* Time from vdda's return to hold's last fall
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
* The dip's part comes from the crossing times, because the flag acts within a fraction of the
* print step.
let out = (v(ready) gt 0.8) * (v(vdda) lt 1.5)
meas tran before integ out from=0 to=5.29m
meas tran tlow when v(vdda)=1.5 fall=last
meas tran tready when v(ready)=0.8 fall=last
let dip = tready - tlow
if tready > tup
  let dip = tup - tlow
end
if dip < 0
  let dip = 0
end
let high_us = 1e6*(before + dip)
echo "ready_high_us = $&high_us"
.endc
.end
