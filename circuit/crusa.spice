* Crusa acoustic front end

.include crusa_ctrl.spice

.subckt crusa inp inn outp outn tpp tpn clk rst_n test corner1 corner0 ready vdda vssa vddd vssd

* Logic and phase drivers
xctrl clk rst_n test corner1 corner0 bias_good s1 s1b chg xfer hold bufen ready vddd vssd crusa_ctrl

* Amplifier core
xcore inp inn outp outn outp outn s1 s1b chg xfer hold vcm vx vbp vbn vcp vcn vdda vssa vddd vssd crusa_core

* Reference and bias
xbias bufen vbp vbn vcp vcn vcm vx vbufp vbufn bias_good vdda vssa vddd vssd crusa_bias

* Tester buffers
xbuf outp outn tpp tpn bufen vbufp vbufn vdda vssa crusa_testbuf
.ends crusa
