* Crusa sample-and-average feedback resistor

.subckt crusa_safr out x s1 s1b chg xfer hold vcm vx vdda vssa vssd

* Gate complements on vdda
* minimum inverters: the phases leave a whole slot between uses, so delay is free
* Each PMOS gate sits at vdda while its phase is low, with vddd present or not, so no switch
* conducts with vddd at 0 V. A phase at vddd leaves up to 0.36 V of V_SG on the inverter's PMOS,
* which is long for that reason: at ff_hot a PMOS of l=0.15 leaked 1.8 uA there, one of l=1 25 pA.
xis1n  s1n  s1   vssd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1p  s1n  s1   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1bn s1bn s1b  vssd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1bp s1bn s1b  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xichn  chgn chg  vssd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xichp  chgn chg  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xixfn  xfrn xfer vssd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xixfp  xfrn xfer vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihdn  hldn hold vssd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihdp  hldn hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Transmission gates
* Every gate is a minimum NMOS with an LVT PMOS. At ss_cold the NMOS alone
* is near 6 MOhm at the 0.85 V output level, the LVT PMOS conducts there,
* and the pair also cancels most of the channel charge.
xs1n   out  s1   sa   vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p   out  s1n  sa   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1bn  sa   s1b  sb   vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1bp  sa   s1bn sb   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn   sb   chg  cc   vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchp   sb   chgn cc   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Transfer T-switch
* The middle node goes back to vx whenever C_C sits on C_B, so the switch
* that touches x never sees more than its own offset across it and its
* subthreshold leakage into x stays far below f_fb*C_C*1 mV.
xxan   cc   xfer mid  vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxap   cc   xfrn mid  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxbn   mid  xfer x    vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxbp   mid  xfrn x    vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxcn   mid  chg  vx   vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxcp   mid  chgn vx   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Charge balance on the middle node
* Two shorted NMOS on mid, gated by xfrn, release their channel charge just after xfer
* rises, while mid is joined to x, and take it back only after the transfer switch has
* opened. This cancels the charge that cc's parasitic, the switches' channels and xfer's
* coupling push into x at each transfer (1.4 fC at tt) to within about 0.25 fC at every
* corner. One device left 0.7 fC.
xxd1   mid  xfrn mid  vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxd2   mid  xfrn mid  vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Lower plate of C_C
* vcm while on C_B, vx while on x, so x settles near vx and not at vcm
xlvn   cl   chg  vcm  vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlvp   cl   chgn vcm  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlxn   cl   xfer vx   vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlxp   cl   xfrn vx   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold switch on x
xhdn   x    hold vx   vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdp   x    hldn vx   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Capacitors, units of the core array (2.15 um square, 10.6 fF)
* C_A is 8 units and C_B 128, so C_B = 16*C_A and C_A's series term
* lowers the test-mode corner by under 4 %
xca1  sa vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xca2  sa vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xca3  sa vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xca4  sa vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xca5  sa vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xca6  sa vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xca7  sa vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xca8  sa vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcb1  sb vssa crusa_unit16
xcb2  sb vssa crusa_unit16
xcb3  sb vssa crusa_unit16
xcb4  sb vssa crusa_unit16
xcb5  sb vssa crusa_unit16
xcb6  sb vssa crusa_unit16
xcb7  sb vssa crusa_unit16
xcb8  sb vssa crusa_unit16
* C_C is one unit, top plate on the switched node
xcc   cc cl   sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15

* Restoring units on the middle node
* mid is reset to vx in every sample period and joins x at each transfer, so these four
* units pull x's common mode back to vx against the residual push and the leakage out of x.
* Four keep x within 7 mV of vx at 250 Hz with the leakage at ff_hot (58 fA), and 17 mV at
* 62.5 Hz. Two left it 17 mV below vx at 250 Hz, because their shorter lines also cross less
* of xfer. The units raise the DC gain from the OTA's offset to the output to about 5.
xcr1  mid vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcr2  mid vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcr3  mid vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcr4  mid vssa sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15

.ends crusa_safr

* Sixteen capacitor units in parallel
.subckt crusa_unit16 top bottom
xu1  top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu2  top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu3  top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4  top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu5  top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu6  top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu7  top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu8  top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu9  top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu10 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu11 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu12 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu13 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu14 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu15 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu16 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
.ends crusa_unit16
