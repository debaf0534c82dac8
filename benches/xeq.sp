Crusa x common mode during the fast settle
.include $ROOT/circuit/crusa.spice
.param testlevel={vddd}
.include $ROOT/benches/include/drive.spice

* Common-mode input step of 35 mV through 1 kOhm
* hold falls at 2.34375 ms and the first 16 transfers follow at 16 kHz, each in slot 1.
* The step comes 9 us after the ninth transfer has ended and lifts x's common mode by about
* 32 mV, so the drift of x per transfer is seen at two levels in one run.
.param tcm=2.884m
.param cmstep=0.035
vinp inp0 0 pwl(0 {vdd/2} {tcm} {vdd/2} {tcm+1u} {vdd/2+cmstep})
vinn inn0 0 pwl(0 {vdd/2} {tcm} {vdd/2} {tcm+1u} {vdd/2+cmstep})
rinp inp0 inp 1k
rinn inn0 inn 1k

.tran 1u 4.25m
.control
save v(xdut.xfer) v(vdda) v(xdut.vx) v(xdut.xcore.xp) v(xdut.xcore.xn)
+ v(xdut.xcore.xota_tailp) v(xdut.xcore.xota_tailn)
run

* Find the transfers that bound both windows
* Window one runs from before transfer 2 to before transfer 9, window two from before
* transfer 12 to before transfer 24. Each sample is taken 3 us before the transfer starts.
meas tran tr2 when v(xdut.xfer)=0.9 rise=2
meas tran tr9 when v(xdut.xfer)=0.9 rise=9
meas tran tr12 when v(xdut.xfer)=0.9 rise=12
meas tran tr24 when v(xdut.xfer)=0.9 rise=24
let ta = tr2 - 3u
let tb = tr9 - 3u
let tc = tr12 - 3u
let td = tr24 - 3u
let span_a_us = 1e6*(tb - ta)
let span_b_us = 1e6*(td - tc)
print span_a_us span_b_us

* Measure x's common mode against vx at each sample
let xcm = (v(xdut.xcore.xp) + v(xdut.xcore.xn))/2
meas tran xa find xcm at=$&ta
meas tran xb find xcm at=$&tb
meas tran xc find xcm at=$&tc
meas tran xd find xcm at=$&td
meas tran vxa find v(xdut.vx) at=$&ta
meas tran vxb find v(xdut.vx) at=$&tb
meas tran vxc find v(xdut.vx) at=$&tc
meas tran vxd find v(xdut.vx) at=$&td
let ea_uv = 1e6*(xa - vxa)
let eb_uv = 1e6*(xb - vxb)
let ec_uv = 1e6*(xc - vxc)
let ed_uv = 1e6*(xd - vxd)
print ea_uv eb_uv ec_uv ed_uv

* Print the input window at the start of each window
meas tran tpa find v(xdut.xcore.xota_tailp) at=$&ta
meas tran tna find v(xdut.xcore.xota_tailn) at=$&ta
meas tran tpc find v(xdut.xcore.xota_tailp) at=$&tc
meas tran tnc find v(xdut.xcore.xota_tailn) at=$&tc
meas tran vdd_a find v(vdda) at=$&ta
let win_lo_a_mv = 1000*(tna - 0.1)
let win_hi_a_mv = 1000*(vdd_a - 0.1 - tpa)
let win_lo_c_mv = 1000*(tnc - 0.1)
let win_hi_c_mv = 1000*(vdd_a - 0.1 - tpc)
print win_lo_a_mv win_hi_a_mv win_lo_c_mv win_hi_c_mv
.endc
.end
