* Crusa bench drive: supplies, clock and reset, and the amplifier with its loads
.include drive_inputs.spice

* Amplifier with next-stage and tester loads
* corner1 and corner0 are tied low, so every row is measured at the 00 setting, the
* specification's 250 Hz feedback rate
xdut inp inn outp outn tpp tpn clk rst_n test 0 0 ready vdda 0 vddd 0 crusa
cop outp 0 1p
con outn 0 1p
ctpp tpp 0 50p
rtpp tpp 0 1meg
ctpn tpn 0 50p
rtpn tpn 0 1meg
