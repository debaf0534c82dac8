* Crusa bench drive: supplies, clock and reset

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Clock at 32 kHz through a kit buffer
vclk clkin 0 pulse(0 {vddd} 0 5n 5n 15.62u 31.25u)
xbclk clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* Reset pulse through a kit buffer
* rst_n starts high and falls after time zero, because the co-simulated
* logic sees no event from a level that is already low at the start
vrst rstin 0 pwl(0 {vddd} 5u {vddd} 5.01u 0 40u 0 40.01u {vddd})
xbrst rstin 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* Test mode pin through a kit buffer
vtest testin 0 {testlevel}
xbtest testin 0 0 vddd vddd test sky130_fd_sc_hd__buf_2

* Amplifier with next-stage and tester loads
xdut inp inn outp outn tpp tpn clk rst_n test ready vdda 0 vddd 0 crusa
cop outp 0 1p
con outn 0 1p
ctpp tpp 0 50p
rtpp tpp 0 1meg
ctpn tpn 0 50p
rtpn tpn 0 1meg
