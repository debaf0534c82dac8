Crusa drawn core gain at 1 kHz
.include $ROOT/circuit/crusa_bias.spice

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Hold the phases static, s1 and chg closed, the rest open
vs1   s1   0 {vddd}
vs1b  s1b  0 0
vchg  chg  0 {vddd}
vxfer xfer 0 0
vhold hold 0 0

* Drive the differential input through 1 kOhm
vcmin cm 0 {vdd/2}
vinp inp0 cm dc 0 ac 0.5
vinn inn0 cm dc 0 ac 0.5 180
rinp inp0 inp 1k
rinn inn0 inn 1k

* Close the feedback at the outputs, as the whole circuit does
xcore inp inn outp outn outp outn s1 s1b chg xfer hold vcm vx vbp vbn vcp vcn vdda 0 vddd 0 crusa_core
xbias 0 vbp vbn vcp vcn vcm vx vbufp vbufn bias_good vdda 0 vddd 0 crusa_bias
cop outp 0 1p
con outn 0 1p

* Tie each x to vx through 1 TH
* x has no DC path while the switches are static, so .op would leave it at the level
* of leakage and gmin. The inductor carries the SAFR's DC level, is open above 1 Hz
* and makes no noise. The 1 kOhm in series lets the operating point converge.
lxp xcore.xp xtiep 1T
lxn xcore.xn xtien 1T
rxp xtiep vx 1k
rxn xtien vx 1k

* Start the outputs, x and the references near their levels
.nodeset v(outp)=0.80 v(outn)=0.80 v(vx)=0.56 v(vcm)=0.80 v(xcore.xp)=0.56 v(xcore.xn)=0.56

* Load every node with 1 POhm, because C_B and C_C float while their switches are open
.options rshunt=1e15

.control
op
let x_mv = 1000*v(xcore.xp)
let vx_mv = 1000*v(vx)
let out_mv = 1000*v(outp)
print x_mv vx_mv out_mv

* Measure only from the right operating point
let x_vs_vx_mv = x_mv - vx_mv
if abs(x_vs_vx_mv) > 20
  echo "error: x is off vx by more than 20 mV at the operating point"
else
  ac dec 10 100 10k
  let gdb = db(v(outp) - v(outn))
  meas ac gain_db find gdb at=1e3
end
.endc
.end
