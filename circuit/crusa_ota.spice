* Crusa OTA

.subckt crusa_ota xp xn outp outn fbp fbn vcm vbp vbn vcp vcn vdda vssa

* PMOS tail, six units of the reference mirror at 10 nA each
xtp1 tailp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp2 tailp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp3 tailp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp4 tailp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp5 tailp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp6 tailp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, side p
xipp dpp xp tailp tailp sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinp dnp xp tailn vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, side n
xipn dpn xn tailp tailp sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinn dnn xn tailn vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascodes
xcpp outp vcp dpp vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcnp outp vcn dnp vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcpn outn vcp dpn vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcnn outn vcn dnn vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS tail, eight units: the PMOS tail plus the CMFB share
* Two units over the PMOS tail are the CM loop's pull-down when the injection is off. With one,
* the outputs slewed at 4 nA a side onto C_B during hold and were still 280 mV off vcm at release
* at ss_cold.
xtn1 tailn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2 tailn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn3 tailn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn4 tailn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn5 tailn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn6 tailn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn7 tailn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn8 tailn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Common-mode feedback
* The sense drives the high-impedance node cmfb and the injection device turns it into
* current into the NMOS tail. Two stages leave next to no static error in the output
* common mode, whatever share of the tails the injection must carry.
xsense fbp fbn vcm cmfb vbp vdda vssa crusa_cmsense

* Common-mode clamp
* With both outputs near vssa the sense's wells are forward biased, the sense loses its
* sign and the injection turns off, which is a second stable state at ff_hot. The stack
* conducts only while both outputs sit far below cmfb, pulls cmfb down and turns the
* injection back on. With one output at a swing peak the other holds the stack off.
xclp clamp fbp cmfb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcln vssa fbn clamp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Injection into the NMOS tail node
xinj tailn cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one tail unit, near two units of current at balance, off to tens of nA over the cmfb range

* Miller compensation of the common-mode loop, eight array units a side
* The two sides cancel at cmfb, so only the common mode of fbp and fbn reaches it.
* About 85 fF a side puts the loop's crossing near 4 kHz, below the injection pole.
xccp1 cmfb fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccp2 cmfb fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccp3 cmfb fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccp4 cmfb fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccp5 cmfb fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccp6 cmfb fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccp7 cmfb fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccp8 cmfb fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccn1 cmfb fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccn2 cmfb fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccn3 cmfb fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccn4 cmfb fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccn5 cmfb fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccn6 cmfb fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccn7 cmfb fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xccn8 cmfb fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
.ends crusa_ota

* Common-mode sense
* Two pairs compare fbp and fbn with vcm through their wells, so each pair stays linear
* over +-260 mV, and the even part of the two pairs' outputs cancels.
.subckt crusa_cmsense fbp fbn vcm cmfb vbp vdda vssa

* Pair tails
xtp tsp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.8 nA, a fifth of a reference unit
xtn tsn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.8 nA

* Source degeneration
* Each diode, its well on its own source, lifts the linear range about 2.4 times. lvt
* leaves the tails 0.36 V at ss_cold, and the large area keeps their threshold mismatch,
* which reaches the input about three times over, near 1.4 mV a pair.
xdp1 tsp sp1 sp1 tsp sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp2 tsp sp2 sp2 tsp sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn1 tsn sn1 sn1 tsn sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn2 tsn sn2 sn2 tsn sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Well-driven input devices
* The well acts with about a third of the gate's weight. With the gates on vssa the
* regular threshold puts the sources about 0.45 V above the mirror nodes (lvt left them
* in triode). The low end of the swing forward-biases a source-well junction by up to
* 0.24 V at ss_cold and 0.12 V at tt, and the sense sweep includes that leakage.
xip1 d1 vssa sp1 fbp sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well on fbp
xip2 d2 vssa sp2 vcm sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ well on vcm, shared with xin2
xin1 d1 vssa sn1 fbn sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well on fbn
xin2 d2 vssa sn2 vcm sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output-side mirror, 2:1, sinks from cmfb
* Large and long for matching, because every percent of mirror error is about 4 mV of
* common-mode offset
xnd1a d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd1b d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno1 cmfb d1 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm-side mirror, 2:1, folded up to source into cmfb
xnd2a d2 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd2b d2 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno2 fold d2 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf fold fold vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrower than the NMOS, so its drain sits near cmfb's level and the offset stays near 2 mV
xpo cmfb fold vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends crusa_cmsense
