Crusa early release after a 10 us supply ramp
.include $ROOT/circuit/crusa.spice
.param tramp=10u
.include $ROOT/benches/include/drive_ramp.spice

* Reset rises with vddd and falls once past the logic threshold
* The co-simulated logic needs a falling edge after time zero to clear its registers.
* Release comes 40 us after the supply is up.
vrst rstin 0 pwl(0 0 10u {vddd} 15u {vddd} 15.01u 0 50u 0 50.01u {vddd})

* KLU, Gear integration and a 5 us print step, which is also the largest time step
* Gear took the run at ff_hot from 120 s of CPU to 19 s and moved the figure by under 0.04 mV.
.options klu method=gear
.tran 5u 2.3m
.control
* Restore the truncation tolerance that ngspice lowers to 1 for XSPICE devices
* This halved the time points, and moved the figure by about 0.05 mV at tt and ff_hot.
set xtrtol=7
save v(xdut.hold) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vx)
run

* Compare x's common mode with vx just after hold falls
* The sample is taken 2 us after the edge, so it includes the hold switch's charge.
meas tran thold when v(xdut.hold)=0.8 fall=last
let tx = thold + 2u
meas tran xp1 find v(xdut.xcore.xp) at=$&tx
meas tran xn1 find v(xdut.xcore.xn) at=$&tx
meas tran vx1 find v(xdut.vx) at=$&tx
let xerr = 1000*abs((xp1 + xn1)/2 - vx1)
echo "x_error_mv = $&xerr"
.endc
.end
