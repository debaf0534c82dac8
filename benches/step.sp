Crusa test-mode step response
.include $ROOT/circuit/crusa.spice
.param testlevel={vddd}
.include $ROOT/benches/include/drive.spice

* Differential 20 mV step through 1 kOhm, after ready
.param tstep=2.5m
vinp inp0 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+1u} {vdd/2+0.01})
vinn inn0 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+1u} {vdd/2-0.01})
rinp inp0 inp 1k
rinn inn0 inn 1k

.tran 1u 14.5m
.control
save v(tpp) v(tpn) v(ready) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vx)
run

* Check the state at the step
meas tran rdy find v(ready) at=2.5m
meas tran xp0 find v(xdut.xcore.xp) at=2.5m
meas tran xn0 find v(xdut.xcore.xn) at=2.5m
meas tran vx0 find v(xdut.vx) at=2.5m
let xerr = 1000*((xp0 + xn0)/2 - vx0)
echo "x_vs_vx_mv = $&xerr"

* Write the pad voltage for the corner fit
let vtp = v(tpp) - v(tpn)
if abs(xerr) > 10
  echo "error: x is $&xerr mV from vx at the step, beyond 10 mV"
else
  if rdy < 0.8
    echo "error: ready is low at the step"
  else
    wrdata step.txt vtp
  end
end
.endc
.end
