* Crusa bench drive for supply order and loss
* The deck sets the waveforms of vdda, vddd, cm (the input common mode) and rstin.

* Clock at 32 kHz through a kit buffer
vclk clkin 0 pulse(0 {vddd} 0 5n 5n 15.62u 31.25u)
xbclk clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* Reset through a kit buffer
xbrst rstin 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* Test mode from the start
vtest testin 0 {vddd}
xbtest testin 0 0 vddd vddd test sky130_fd_sc_hd__buf_2

* Quiet input through 1 kOhm
rinp cm inp 1k
rinn cm inn 1k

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
