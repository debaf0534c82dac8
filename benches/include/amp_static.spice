* Crusa amplifier with static switches

.subckt amp_static inp inn outp outn tpp tpn vdda vddd

* Drive static phases through kit buffers
* s1 and chg closed, the rest open, as in normal operation between edges
xbs1   vddd 0 0 vddd vddd s1    sky130_fd_sc_hd__buf_2
xbs1b  0    0 0 vddd vddd s1b   sky130_fd_sc_hd__buf_2
xbchg  vddd 0 0 vddd vddd chg   sky130_fd_sc_hd__buf_2
xbxfer 0    0 0 vddd vddd xfer  sky130_fd_sc_hd__buf_2
xbhold 0    0 0 vddd vddd hold  sky130_fd_sc_hd__buf_2
xbben  0    0 0 vddd vddd bufen sky130_fd_sc_hd__buf_2

* Amplifier, bias and tester buffers
xcore inp inn outp outn outp outn s1 s1b chg xfer hold vcm vx vbp vbn vcp vcn vdda 0 vddd 0 crusa_core
xbias bufen vbp vbn vcp vcn vcm vx vbufp vbufn bias_good vdda 0 vddd 0 crusa_bias
xbuf outp outn tpp tpn bufen vbufp vbufn vdda 0 crusa_testbuf
.ends amp_static
