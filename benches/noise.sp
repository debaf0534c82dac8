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
* Newton then starts inside the operating point's basin at every corner.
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
op

* Print the input window and the swing margins
let win_lo_mv = 1000*(v(xamp.xcore.xota_tailn) - 0.1)
let win_hi_mv = 1000*(v(vdda) - 0.1 - v(xamp.xcore.xota_tailp))
let swing_hi_mv = 1000*(v(xamp.xcore.xota_dpp) - 0.1 - v(outp))
let swing_lo_mv = 1000*(v(outp) - v(xamp.xcore.xota_dnp) - 0.1)
print win_lo_mv win_hi_mv swing_lo_mv swing_hi_mv

* Integrate 100 Hz to 10 kHz
* ngspice has no periodic noise analysis, so the switches are held static
* and the figure is an estimate that leaves out sampled kT/C noise
let x_vs_vx_mv = 1000*(v(xamp.xcore.xp) - v(xamp.vx))
print x_vs_vx_mv
if abs(x_vs_vx_mv) > 20
  echo "error: x is off vx by more than 20 mV at the operating point"
else
  noise v(outp,outn) vinp dec 50 100 10k
  setplot noise1
  wrdata noise.txt inoise_spectrum
  setplot noise2
  let vn_uvrms = 1e6*inoise_total
  echo "note: vn_uvrms is an estimate from .noise with the switches static"
  print vn_uvrms
end
.endc
.end
