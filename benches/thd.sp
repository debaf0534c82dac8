Crusa distortion at 300 mVrms differential output
.include $ROOT/circuit/crusa.spice
.param testlevel=0
.include $ROOT/benches/include/drive.spice

* 1 kHz sine through 1 kOhm, starting as hold falls
* The tone starts at zero phase at release, so no step is left on the outputs.
.param thold=2.09375m
.param amp=21.21m
vinp inp0 0 sin({vdd/2} {amp} 1k {thold} 0 0)
vinn inn0 0 sin({vdd/2} {-amp} 1k {thold} 0 0)
rinp inp0 inp 1k
rinn inn0 inn 1k

.tran 1u 7.2m
.control
save v(outp) v(outn) v(xdut.hold) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vx)
let target = 0.3
let gain = 0
let pass = 0
let amp = 21.21m

* Scale the input until the fundamental is 300 mVrms, two passes at most
while pass < 2
  run
  let vd = v(outp) - v(outn)
  let win = (time ge 3.09375m) and (time lt 7.09375m)
  let re = 2*mean(win*vd*cos(2*pi*1k*(time - 2.09375m)))/mean(win)
  let im = 2*mean(win*vd*sin(2*pi*1k*(time - 2.09375m)))/mean(win)
  let vrms = sqrt(re*re + im*im)/sqrt(2)
  let scale = target/vrms
  echo "pass $&pass: fundamental $&vrms Vrms"
  let pass = pass + 1
  if abs(scale - 1) < 0.01
    break
  end
  let amp = amp*scale
  alterparam amp = $&amp
  reset
end

* Check release time and x at the window
meas tran thf when v(xdut.hold)=0.8 fall=1
meas tran xp1 find v(xdut.xcore.xp) at=3.09375m
meas tran xn1 find v(xdut.xcore.xn) at=3.09375m
meas tran vx1 find v(xdut.vx) at=3.09375m
let xerr = 1000*((xp1 + xn1)/2 - vx1)
let lag = 1e6*(thf - 2.09375m)
echo "x_vs_vx_mv = $&xerr"
if abs(xerr) > 10
  echo "error: x is $&xerr mV from vx at the window, beyond 10 mV"
else
  if abs(lag) > 2
    echo "error: hold fell $&lag us away from the tone's start"
  else
    let vd = v(outp) - v(outn)
    wrdata thd.txt vd
  end
end
.endc
.end
