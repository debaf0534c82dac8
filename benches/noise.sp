Crusa input-referred noise estimate
.include $ROOT/benches/include/amp_static.spice
.options sparse

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Input through 1 kOhm, driven on one side for .noise
vcmin cm 0 {vdd/2}
vinp inp0 cm dc 0 ac 1
vinn inn0 cm dc 0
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
op

* Check that x sits at vx
let xerr = 1000*((v(xamp.xcore.xp) + v(xamp.xcore.xn))/2 - v(xamp.vx))
set xerr = $&xerr
echo "x_vs_vx_mv = $&xerr"

* Integrate 100 Hz to 10 kHz
* ngspice has no periodic noise analysis, so the switches are held static
* and the figure is an estimate that leaves out sampled kT/C noise
noise v(outp,outn) vinp dec 50 100 10k
setplot noise2
let vn = 1e6*inoise_total
let xerrnow = $xerr
if abs(xerrnow) > 20
  echo "error: x is $xerr mV from vx, beyond 20 mV, so no figure is reported"
else
  echo "note: vn_uvrms is an estimate from .noise with the switches static"
  echo "vn_uvrms = $&vn"
end
.endc
.end
