Crusa distortion at 300 mVrms differential output
.include $ROOT/circuit/crusa.spice
.param testlevel=0
.include $ROOT/benches/include/drive.spice

* 1 kHz sine through 1 kOhm, starting as hold falls
* The tone starts at zero phase at release, so no step is left on the outputs. Its
* amplitude is fixed, because the co-simulated logic can't be run twice in one process.
* 21.5 mV a side gives 300 mVrms differential at the gain of 19.89 dB.
.param thold=2.34375m
.param amp=21.5m
vinp inp0 0 sin({vdd/2} {amp} 1k {thold} 0 0)
vinn inn0 0 sin({vdd/2} {-amp} 1k {thold} 0 0)
rinp inp0 inp 1k
rinn inn0 inn 1k

.tran 1u 7.45m
.control
save v(outp) v(outn) v(vdda) v(xdut.hold) v(xdut.vx) v(xdut.vcm) v(xdut.xcore.xp) v(xdut.xcore.xn)
+ v(xdut.xcore.xota_tailp) v(xdut.xcore.xota_tailn) v(xdut.xcore.xota_dpp) v(xdut.xcore.xota_dnp)
run

* Window of four cycles from 1 ms after release
let t1 = 3.34375m
let t2 = 7.34375m
let t1e = t1 + 1m
let t2s = t2 - 1m

* Check the release time
meas tran thf when v(xdut.hold)=0.8 fall=1
let lag_us = 1e6*(thf - 2.34375m)
print lag_us

* Measure the fundamental over the window
let vd = v(outp) - v(outn)
let win = (time ge t1) and (time lt t2)
let re = 2*mean(win*vd*cos(2*pi*1k*(time - 2.34375m)))/mean(win)
let im = 2*mean(win*vd*sin(2*pi*1k*(time - 2.34375m)))/mean(win)
let amplitude_mvrms = 1000*sqrt(re*re + im*im)/sqrt(2)
print amplitude_mvrms

* Compare the output common mode with vcm and x with vx, over the first and last cycle
let cm = (v(outp) + v(outn))/2 - v(xdut.vcm)
let xe = (v(xdut.xcore.xp) + v(xdut.xcore.xn))/2 - v(xdut.vx)
meas tran cm1 avg cm from=$&t1 to=$&t1e
meas tran cm2 avg cm from=$&t2s to=$&t2
meas tran xe1 avg xe from=$&t1 to=$&t1e
meas tran xe2 avg xe from=$&t2s to=$&t2
let cm_start_mv = 1000*cm1
let cm_end_mv = 1000*cm2
let x_start_mv = 1000*xe1
let x_end_mv = 1000*xe2
print cm_start_mv cm_end_mv x_start_mv x_end_mv

* Print the input window and the swing margins over the window
meas tran tailp_max max v(xdut.xcore.xota_tailp) from=$&t1 to=$&t2
meas tran tailn_min min v(xdut.xcore.xota_tailn) from=$&t1 to=$&t2
meas tran vdda1 find v(vdda) at=$&t1
let gap_hi = v(xdut.xcore.xota_dpp) - 0.1 - v(outp)
let gap_lo = v(outp) - v(xdut.xcore.xota_dnp) - 0.1
meas tran swing_hi min gap_hi from=$&t1 to=$&t2
meas tran swing_lo min gap_lo from=$&t1 to=$&t2
let win_lo_mv = 1000*(tailn_min - 0.1)
let win_hi_mv = 1000*(vdda1 - 0.1 - tailp_max)
let swing_lo_mv = 1000*swing_lo
let swing_hi_mv = 1000*swing_hi
print win_lo_mv win_hi_mv swing_lo_mv swing_hi_mv

* Write the output only when every condition holds
* Without the file the distortion script fails, so the bench gives no figure.
let cm_bad = (abs(cm_start_mv) gt 20) or (abs(cm_end_mv) gt 20)
let x_bad = (abs(x_start_mv) gt 10) or (abs(x_end_mv) gt 10)
if abs(lag_us) > 2
  echo "error: hold fell away from the tone's start"
else
  if abs(amplitude_mvrms - 300) > 9
    echo "error: the output is not within 3 % of 300 mVrms"
  else
    if cm_bad
      echo "error: the output common mode is more than 20 mV from vcm"
    else
      if x_bad
        echo "error: x is more than 10 mV from vx"
      else
        wrdata thd.txt vd
      end
    end
  end
end
.endc
.end
