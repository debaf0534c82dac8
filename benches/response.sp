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

* Tie each x to vx through 1 TH
* x has no DC path while the switches are static, so .op would leave it at the level
* of leakage and gmin. The inductor carries the SAFR's DC level, is open above 1 Hz
* (6 TOhm against 29 GOhm for C_x at 1 Hz) and makes no noise. Each has 1 kOhm in series,
* because the operating point with a bare inductor fails in gmin and source stepping.
lxp xamp.xcore.xp xtiep 1T
lxn xamp.xcore.xn xtien 1T
rxp xtiep xamp.vx 1k
rxn xtien xamp.vx 1k

* Start the outputs, x, the references and the CM feedback near their levels
* Newton then starts inside the operating point's basin at every corner. Without the
* references, ss at 0 C with vdda at 1.98 V and vddd at 1.62 V fell back to a transient
* operating point with x 410 mV off vx.
.nodeset v(outp)=0.80 v(outn)=0.80 v(xamp.xcore.xota_cmfb)={vdd-0.82}
+ v(xamp.vx)=0.56 v(xamp.vcm)=0.80 v(xamp.xcore.xp)=0.56 v(xamp.xcore.xn)=0.56

* Load every node with 1 POhm
* Floating nodes (C_B and C_C while their switches are open) otherwise stop Newton in gmin
* and source stepping. 1 POhm is a millionth of C_x's impedance at 1 kHz.
.options rshunt=1e15
cop outp 0 1p
con outn 0 1p
ctpp tpp 0 50p
rtpp tpp 0 1meg
ctpn tpn 0 50p
rtpn tpn 0 1meg

.control
save all
op

* Print the input window and the swing margins
* Each tail and each cascode keeps 0.1 V (4 U_T) to stay saturated.
let tailp = v(xamp.xcore.xota_tailp)
let tailn = v(xamp.xcore.xota_tailn)
let win_lo_mv = 1000*(tailn - 0.1)
let win_hi_mv = 1000*(v(vdda) - 0.1 - tailp)
let swing_hi_mv = 1000*(v(xamp.xcore.xota_dpp) - 0.1 - v(outp))
let swing_lo_mv = 1000*(v(outp) - v(xamp.xcore.xota_dnp) - 0.1)
let x_mv = 1000*v(xamp.xcore.xp)
let vx_mv = 1000*v(xamp.vx)
let vcm_mv = 1000*v(xamp.vcm)
print x_mv vx_mv vcm_mv win_lo_mv win_hi_mv swing_lo_mv swing_hi_mv

* Measure only from the right operating point
let x_vs_vx_mv = x_mv - vx_mv
if abs(x_vs_vx_mv) > 20
  echo "error: x is off vx by more than 20 mV at the operating point"
else
  ac dec 40 1 1meg
  let gdb = db(v(outp) - v(outn))
  meas ac gain_db find gdb at=1e3
  let edge = gain_db - 3
  meas ac bw_hz when gdb=edge fall=last
  wrdata response.txt gdb
end
.endc
.end
