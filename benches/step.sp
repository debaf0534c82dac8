Crusa test-mode step response
.include $ROOT/circuit/crusa.spice
.param testlevel={vddd}
.include $ROOT/benches/include/drive.spice

* Differential 20 mV step through 1 kOhm
* The step comes after ready, which rises at 5.34 ms.
.param tstep=5.45m
vinp inp0 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+1u} {vdd/2+0.01})
vinn inn0 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+1u} {vdd/2-0.01})
rinp inp0 inp 1k
rinn inn0 inn 1k

* KLU, Gear integration and a 10 us print step, which is also the largest time step
* KLU gave the same time points and figures as the default solver, in less factor and solve time.
.options klu method=gear
.tran 10u 17.55m
.control
* Restore the truncation tolerance that ngspice lowers to 1 for XSPICE devices
* With Gear it left a quarter fewer time points than the trapezoidal rule at trtol 1 and
* kept the corner within 0.13 % at every corner, where the trapezoidal rule moved it by
* 1.2 % at ff_hot.
set xtrtol=7
save v(tpp) v(tpn) v(outp) v(outn) v(ready) v(vdda) v(xdut.vx) v(xdut.xcore.xp) v(xdut.xcore.xn)
+ v(xdut.xcore.xota_tailp) v(xdut.xcore.xota_tailn) v(xdut.xcore.xota_dpp) v(xdut.xcore.xota_dnp)
run

* Check the state at the step
let t0 = 5.45m
meas tran rdy find v(ready) at=$&t0
meas tran xp0 find v(xdut.xcore.xp) at=$&t0
meas tran xn0 find v(xdut.xcore.xn) at=$&t0
meas tran vx0 find v(xdut.vx) at=$&t0
let x_vs_vx_mv = 1000*((xp0 + xn0)/2 - vx0)
print x_vs_vx_mv

* Print the input window and the swing margins at the step
meas tran tailp0 find v(xdut.xcore.xota_tailp) at=$&t0
meas tran tailn0 find v(xdut.xcore.xota_tailn) at=$&t0
meas tran dpp0 find v(xdut.xcore.xota_dpp) at=$&t0
meas tran dnp0 find v(xdut.xcore.xota_dnp) at=$&t0
meas tran outp0 find v(outp) at=$&t0
meas tran vdda0 find v(vdda) at=$&t0
let win_lo_mv = 1000*(tailn0 - 0.1)
let win_hi_mv = 1000*(vdda0 - 0.1 - tailp0)
let swing_lo_mv = 1000*(outp0 - dnp0 - 0.1)
let swing_hi_mv = 1000*(dpp0 - 0.1 - outp0)
print win_lo_mv win_hi_mv swing_lo_mv swing_hi_mv

* Print the differential output offset over the test-mode feedback period before the step
let t00 = 5.2m
let vout = v(outp) - v(outn)
meas tran offset_v avg vout from=$&t00 to=$&t0
let offset_mv = 1000*offset_v
print offset_mv

* Write the pad voltage for the corner fit, and the output for its settled offset
* Nothing is written unless x sits within 10 mV of vx and ready is high, so the fit
* then fails and the bench gives no figure.
let vtp = v(tpp) - v(tpn)
if abs(x_vs_vx_mv) > 10
  echo "error: x is off vx by more than 10 mV at the step"
else
  if rdy < 0.8
    echo "error: ready is low at the step"
  else
    wrdata step.txt vtp
    wrdata out.txt vout
  end
end
.endc
.end
