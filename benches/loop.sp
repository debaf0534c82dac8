Crusa loop gain by Tian's method

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Drive static phases through kit buffers
* s1 and chg closed, the rest open, as in operation between edges. bufen is high, as in
* test mode, so the one bias block also serves the buffer's own loop.
xbs1   vddd 0 0 vddd vddd s1    sky130_fd_sc_hd__buf_2
xbs1b  0    0 0 vddd vddd s1b   sky130_fd_sc_hd__buf_2
xbchg  vddd 0 0 vddd vddd chg   sky130_fd_sc_hd__buf_2
xbxfer 0    0 0 vddd vddd xfer  sky130_fd_sc_hd__buf_2
xbhold 0    0 0 vddd vddd hold  sky130_fd_sc_hd__buf_2
xbben  vddd 0 0 vddd vddd bufen sky130_fd_sc_hd__buf_2

* Quiet input through 1 kOhm
vcmin cm 0 {vdd/2}
rinp cm inp 1k
rinn cm inn 1k

* Amplifier with its outputs apart from the feedback side
xcore inp inn outp outn fbp fbn s1 s1b chg xfer hold vcm vx vbp vbn vcp vcn vdda 0 vddd 0 crusa_core
xbias bufen vbp vbn vcp vcn vcm vx vbufp vbufn bias_good vdda 0 vddd 0 crusa_bias
xbuf outp outn tpp tpn bufen vbufp vbufn vdda 0 crusa_testbuf
cop outp 0 1p
con outn 0 1p
ctpp tpp 0 50p
rtpp tpp 0 1meg
ctpn tpn 0 50p
rtpn tpn 0 1meg

* Tie each x to vx through 1 TH
* x has no DC path while the switches are static, so .op would leave it at the level
* of leakage and gmin. The inductor carries the SAFR's DC level, is open above 1 Hz
* (6 TOhm against 29 GOhm for C_x at 1 Hz) and makes no noise. Each has 1 kOhm in series,
* because the operating point with a bare inductor fails in gmin and source stepping.
lxp xcore.xp xtiep 1T
lxn xcore.xn xtien 1T
rxp xtiep vx 1k
rxn xtien vx 1k

* Start the outputs, x, the references and the CM feedback near their levels
* Newton then starts inside the operating point's basin at every corner.
.nodeset v(outp)=0.76 v(outn)=0.76 v(fbp)=0.76 v(fbn)=0.76 v(xcore.xota_cmfb)={vdd-0.82}
+ v(vx)=0.56 v(vcm)=0.80 v(xcore.xp)=0.56 v(xcore.xn)=0.56

* Load every node with 1 POhm
* Floating nodes (C_B and C_C while their switches are open) otherwise stop Newton in gmin
* and source stepping. 1 POhm is a millionth of C_x's impedance at 1 kHz.
.options rshunt=1e15

* Break both loops between the outputs and the feedback side
vtp fbp outp dc 0 ac 0
vtn fbn outn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* Test buffer unit at the tester load
xunit vcm bout bfb vdda 0 vbufp vbufn vdda 0 crusa_testbuf_unit
cbout bout 0 50p
rbout bout 0 1meg

* Break the buffer loop between its output and its feedback input
vtb bfb bout dc 0 ac 0
itb 0 bout dc 0 ac 0

.control
save outp outn fbp fbn bout bfb vcm vx vdda xcore.xp xcore.xota_tailn xcore.xota_tailp xcore.xota_dpp xcore.xota_dnp vtp#branch vtn#branch vtb#branch
op
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let x_vs_vx_mv = 1000*(v(xcore.xp) - v(vx))
print out_cm_mv x_vs_vx_mv

* Keep the check on x as a variable, which outlives the operating point's plot
set x_off = 0
if abs(x_vs_vx_mv) > 20
  set x_off = 1
end

* Print the input window and the swing margins
let win_lo_mv = 1000*(v(xcore.xota_tailn) - 0.1)
let win_hi_mv = 1000*(v(vdda) - 0.1 - v(xcore.xota_tailp))
let swing_hi_mv = 1000*(v(xcore.xota_dpp) - 0.1 - v(outp))
let swing_lo_mv = 1000*(v(outp) - v(xcore.xota_dnp) - 0.1)
print win_lo_mv win_hi_mv swing_lo_mv swing_hi_mv

* Inject voltage, differential then common mode
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 20 10 10meg
let tv_dm = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
alter @vtn[acphase] = 0
ac dec 20 10 10meg
let tv_cm = -(v(outp) + v(outn))/(v(fbp) + v(fbn))

* Inject current, differential then common mode
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 20 10 10meg
let ib = -(vtp#branch - vtn#branch)
let ti_dm = (2 - ib)/ib
alter @itn[acphase] = 0
ac dec 20 10 10meg
let ib = -(vtp#branch + vtn#branch)
let ti_cm = (2 - ib)/ib

* Inject into the buffer loop, voltage then current
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtb[acmag] = 1
ac dec 20 10 10meg
let tv_buf = -v(bout)/v(bfb)
alter @vtb[acmag] = 0
alter @itb[acmag] = 1
ac dec 20 10 10meg
let ib = -vtb#branch
let ti_buf = (1 - ib)/ib

* Combine both injections into the loop gain
let t_dm = (ac1.tv_dm*ac3.ti_dm - 1)/(ac1.tv_dm + ac3.ti_dm + 2)
let t_cm = (ac2.tv_cm*ac4.ti_cm - 1)/(ac2.tv_cm + ac4.ti_cm + 2)
let t_buf = (ac5.tv_buf*ti_buf - 1)/(ac5.tv_buf + ti_buf + 2)

* Read each phase margin at unity loop gain
* The loop gain is positive at low frequency for negative feedback. Its phase at the
* crossing is wrapped into (-180, 180], and a positive phase is read as a lag past
* 180 degrees, so a loop that has lost its margin never reads as a large one.
let mag_dm = mag(t_dm)
let mag_cm = mag(t_cm)
let mag_buf = mag(t_buf)
let ph_dm = 180/pi*cph(t_dm)
let ph_cm = 180/pi*cph(t_cm)
let ph_buf = 180/pi*cph(t_buf)
let gain_dm_db = db(t_dm[0])
let gain_cm_db = db(t_cm[0])
let gain_buf_db = db(t_buf[0])
print gain_dm_db gain_cm_db gain_buf_db
meas ac fu_dm_hz when mag_dm=1 fall=last
meas ac fu_cm_hz when mag_cm=1 fall=last
meas ac fu_buf_hz when mag_buf=1 fall=last
meas ac ph_dm_deg find ph_dm at=fu_dm_hz
meas ac ph_cm_deg find ph_cm at=fu_cm_hz
meas ac ph_buf_deg find ph_buf at=fu_buf_hz
let lag_dm = ph_dm_deg - 360*ceil((ph_dm_deg - 180)/360)
let lag_cm = ph_cm_deg - 360*ceil((ph_cm_deg - 180)/360)
let lag_buf = ph_buf_deg - 360*ceil((ph_buf_deg - 180)/360)
let pm_dm_deg = 180 + lag_dm - 360*(lag_dm gt 0)
let pm_cm_deg = 180 + lag_cm - 360*(lag_cm gt 0)
let pm_buf_deg = 180 + lag_buf - 360*(lag_buf gt 0)
if $x_off
  echo "error: x is off vx by more than 20 mV at the operating point"
else
  print pm_dm_deg pm_cm_deg pm_buf_deg
end
.endc
.end
