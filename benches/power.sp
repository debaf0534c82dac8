Crusa analog power in normal mode
.include $ROOT/circuit/crusa.spice
.param testlevel=0
.include $ROOT/benches/include/drive_inputs.spice

* Amplifier with next-stage and tester loads, corner tied low
* A meter on its vddd pin keeps the deck's own buffers out of the part's vddd power. It is in
* this deck alone, because with it KLU crawled in two of the step deck's mismatch samples.
xdut inp inn outp outn tpp tpn clk rst_n test 0 0 ready vdda 0 vddd_ip 0 crusa
vmeter vddd vddd_ip 0
cop outp 0 1p
con outn 0 1p
ctpp tpp 0 50p
rtpp tpp 0 1meg
ctpn tpn 0 50p
rtpn tpn 0 1meg

* Quiet input through 1 kOhm
vinp inp0 0 {vdd/2}
vinn inn0 0 {vdd/2}
rinp inp0 inp 1k
rinn inn0 inn 1k

* A 10 us print step, which is also the largest time step
* KLU is left out, because with it the transient operating point failed with the bias-good
* flag halfway, alternating between the analog and the logic solutions.
.tran 10u 7.45m
.control
* Restore the truncation tolerance that ngspice lowers to 1 for XSPICE devices
* This halved the time points at tt and left the power within 0.01 nW.
set xtrtol=7
save vdda#branch vmeter#branch v(vdda) v(vddd) v(outp) v(xdut.hold) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vx)
+ v(xdut.xcore.xota_tailp) v(xdut.xcore.xota_tailn) v(xdut.xcore.xota_dpp) v(xdut.xcore.xota_dnp)
run

* Average vdda over 1 ms to 5 ms after hold falls
meas tran thold when v(xdut.hold)=0.8 fall=1
let t1 = thold + 1m
let t2 = thold + 5m
meas tran iavg avg vdda#branch from=$&t1 to=$&t2
meas tran vavg avg v(vdda) from=$&t1 to=$&t2

* Average the part's vddd current at the 8 kHz and the 4 kHz rates of the fast settle
let t3 = thold + 3m
meas tran iddd_8k avg vmeter#branch from=$&t1 to=$&t3
meas tran iddd_4k avg vmeter#branch from=$&t3 to=$&t2
meas tran vddd1 avg v(vddd) from=$&t1 to=$&t2
meas tran xp1 find v(xdut.xcore.xp) at=$&t1
meas tran xn1 find v(xdut.xcore.xn) at=$&t1
meas tran vx1 find v(xdut.vx) at=$&t1
let x_vs_vx_mv = 1000*((xp1 + xn1)/2 - vx1)
print x_vs_vx_mv

* Print the input window and the swing margins at the window's start
meas tran tailp1 find v(xdut.xcore.xota_tailp) at=$&t1
meas tran tailn1 find v(xdut.xcore.xota_tailn) at=$&t1
meas tran dpp1 find v(xdut.xcore.xota_dpp) at=$&t1
meas tran dnp1 find v(xdut.xcore.xota_dnp) at=$&t1
meas tran outp1 find v(outp) at=$&t1
let win_lo_mv = 1000*(tailn1 - 0.1)
let win_hi_mv = 1000*(vavg - 0.1 - tailp1)
let swing_lo_mv = 1000*(outp1 - dnp1 - 0.1)
let swing_hi_mv = 1000*(dpp1 - 0.1 - outp1)
print win_lo_mv win_hi_mv swing_lo_mv swing_hi_mv

* Report power only with x at its operating point
* The logic runs in Icarus and draws nothing, so the part's vddd power is that of the phase
* buffers and the bias-good flag's last stages. The switches' gate drivers sit on vdda and
* count in p_analog_nw. The deck ends long before the 250 Hz rate, so vddd's power there is
* taken on the line through the two rates, since chg and xfer toggle once a transfer.
let p_analog_nw = -1e9*iavg*vavg
let p_drivers_8k_nw = 1e9*iddd_8k*vddd1
let p_drivers_4k_nw = 1e9*iddd_4k*vddd1
let p_drivers_nw = p_drivers_4k_nw - (p_drivers_8k_nw - p_drivers_4k_nw)*(4000 - 250)/4000
if abs(x_vs_vx_mv) > 10
  echo "error: x is off vx by more than 10 mV at the window"
else
  print p_analog_nw p_drivers_8k_nw p_drivers_4k_nw p_drivers_nw
end
.endc
.end
