* Crusa bench drive: supplies, clock, reset and test

* Supplies, from 0 V in 10 us
* Starting from DC supplies left the operating point to ngspice's fallbacks, which could end
* with the reference still starting and the bias-good flag at either level, and ngspice then
* gave up alternating between the analog and the logic solutions. From 0 V the operating point
* is trivial.
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* Clock at 32 kHz through a kit buffer
vclk clkin 0 pulse(0 {vddd} 0 5n 5n 15.62u 31.25u)
xbclk clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* Reset pulse through a kit buffer
* rst_n rises with vddd and falls after time zero, because the co-simulated logic sees no
* event from a level that is already low at the start. It is released at 300 us, after the
* reference has started and raised the bias-good flag at every corner, so hold falls at
* 2.34375 ms in every run.
vrst rstin 0 pwl(0 0 10u {vddd} 15u {vddd} 15.01u 0 300u 0 300.01u {vddd})
xbrst rstin 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* Test mode pin through a kit buffer
vtest testin 0 {testlevel}
xbtest testin 0 0 vddd vddd test sky130_fd_sc_hd__buf_2
