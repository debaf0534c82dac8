Crusa midband gain and bandwidth
.include $ROOT/benches/include/amp_static.spice

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Differential input through 1 kOhm
vcmin cm 0 {vdd/2}
vinp inp0 cm dc 0 ac 0.5
vinn inn0 cm dc 0 ac 0.5 180
rinp inp0 inp 1k
rinn inn0 inn 1k

* Amplifier with next-stage and tester loads
xamp inp inn outp outn tpp tpn vdda vddd amp_static
cop outp 0 1p
con outn 0 1p
ctpp tpp 0 50p
rtpp tpp 0 1meg
ctpn tpn 0 50p
rtpn tpn 0 1meg

.control
save all
op

* Check that x sits at vx
let xerr = 1000*((v(xamp.xcore.xp) + v(xamp.xcore.xn))/2 - v(xamp.vx))
let xdiff = 1000*(v(xamp.xcore.xp) - v(xamp.xcore.xn))
set xerr = $&xerr
echo "x_vs_vx_mv = $&xerr"
echo "x_diff_mv = $&xdiff"

ac dec 40 1 1meg
let gdb = db(v(outp) - v(outn))
meas ac gain1k find gdb at=1e3
let edge = gain1k - 3
meas ac bw when gdb=edge fall=last

* Report only with x at its operating point
let xerrnow = $xerr
if abs(xerrnow) > 20
  echo "error: x is $xerr mV from vx, beyond 20 mV, so no figure is reported"
else
  echo "gain_db = $&gain1k"
  echo "bw_hz = $&bw"
end
.endc
.end
