Crusa analog power in normal mode
.include $ROOT/circuit/crusa.spice
.param testlevel=0
.include $ROOT/benches/include/drive.spice

* Quiet input through 1 kOhm
vinp inp0 0 {vdd/2}
vinn inn0 0 {vdd/2}
rinp inp0 inp 1k
rinn inn0 inn 1k

.tran 1u 7.2m
.control
save vdda#branch v(vdda) v(xdut.hold) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vx)
run

* Average vdda over 1 ms to 5 ms after hold falls
meas tran thold when v(xdut.hold)=0.8 fall=1
let t1 = thold + 1m
let t2 = thold + 5m
meas tran iavg avg vdda#branch from=$&t1 to=$&t2
meas tran vavg avg v(vdda) from=$&t1 to=$&t2
meas tran xp1 find v(xdut.xcore.xp) at=$&t1
meas tran xn1 find v(xdut.xcore.xn) at=$&t1
meas tran vx1 find v(xdut.vx) at=$&t1
let xerr = 1000*((xp1 + xn1)/2 - vx1)
let pnw = -1e9*iavg*vavg
echo "x_vs_vx_mv = $&xerr"
if abs(xerr) > 10
  echo "error: x is $&xerr mV from vx at the window, beyond 10 mV"
else
  echo "p_analog_nw = $&pnw"
end
.endc
.end
