Crusa leakage out of x with the switches static
.include $ROOT/benches/include/amp_static.spice

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Quiet input through 1 kOhm
vcmin cm 0 {vdd/2}
rinp cm inp 1k
rinn cm inn 1k

* Amplifier with next-stage and tester loads
xamp inp inn outp outn tpp tpn vdda vddd amp_static
cop outp 0 1p
con outn 0 1p
ctpp tpp 0 50p
rtpp tpp 0 1meg
ctpn tpn 0 50p
rtpn tpn 0 1meg

* Tie each x to vx through 1 TH
* At the operating point the inductor carries exactly the current that leaves x, with x at
* vx. The common-mode source in the tie gives x's own capacitance from an .ac run.
lxp xamp.xcore.xp xtiep 1T
lxn xamp.xcore.xn xtien 1T
rxp xtiep tie 1k
rxn xtien tie 1k
vtie tie xamp.vx dc 0 ac 1

* Start the outputs, x, the references and the CM feedback near their levels
.nodeset v(outp)=0.80 v(outn)=0.80 v(xamp.xcore.xota_cmfb)={vdd-0.82}
+ v(xamp.vx)=0.56 v(xamp.vcm)=0.80 v(xamp.xcore.xp)=0.56 v(xamp.xcore.xn)=0.56

* Load every node with 1 POhm
* Floating nodes otherwise stop Newton. The load's own current out of x is taken off below.
.options rshunt=1e15

.control
save all
op

* Leakage out of each x, less the 1 POhm load
let x_mv = 1000*v(xamp.xcore.xp)
let vx_mv = 1000*v(xamp.vx)
let leak_p_fa = 1e15*(-lxp#branch - v(xamp.xcore.xp)/1e15)
let leak_n_fa = 1e15*(-lxn#branch - v(xamp.xcore.xn)/1e15)
let x_vs_vx_mv = x_mv - vx_mv
print x_mv vx_mv leak_p_fa leak_n_fa

* Measure x's capacitance to the common mode at 10 Hz
if abs(x_vs_vx_mv) > 1
  echo "error: x is off vx by more than 1 mV at the operating point"
else
  ac lin 1 10 10
  let cx_p_ff = 1e15*imag(-lxp#branch/v(xamp.xcore.xp))/(2*pi*10)
  let cx_n_ff = 1e15*imag(-lxn#branch/v(xamp.xcore.xn))/(2*pi*10)
  print cx_p_ff cx_n_ff
end
.endc
.end
