* Crusa reference and bias

.subckt crusa_bias bufen vbp vbn vcp vcn vcm vx vbufp vbufn bias_good vdda vssa vddd vssd

* Beta multiplier
* I = n*U_T*ln(4)/R, about 9.5 nA at tt, so both diodes are tail units and vbp and vbn feed the OTA directly
XMp1 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, equal to the diode
XMp2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp diode, the PMOS tail unit
XMn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbn diode, the NMOS tail unit
XMn2a vbp vbn rs vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, ln(4) across the resistor
XMn2b vbp vbn rs vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2c vbp vbn rs vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2d vbp vbn rs vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 rs r1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000 $ five 1 MOhm segments, 5 MOhm in all
XR2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XR3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XR4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XR5 r4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* Start-up
* While the multiplier is off, vbp sits near vdda and vbn near vssa, so the detector lifts su and the
* injector pulls vbp into vbn. The capacitor holds su up while vdda ramps. Once the multiplier runs,
* the release sinks up to 10 nA against the detector's picoamperes and su rests at vssa.
XMs1 vbp su vbn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector
XMs2 su vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release, one tail unit
XMs3 su vbn vbp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ detector, long and body on vdda so it stays off while running
XCs su vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against about 10 fF on su

* vx follower
* vx is the V_GS of a regular NMOS at low density, a steady step above the lvt input's V_GS that
* centres x in its window at ss, 0 C and 1.62 V with x held on vx. The output branch copies the
* reference branch, so its pull-up and pull-down currents each grow exponentially with the error.
XMxs vxa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 nA
XMxr1 vxr vxr xr1 vssa sky130_fd_pr__nfet_01v8 w=0.55 l=17.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ four in series make one 1/127 device, which puts both windows near 65 mV at ss_cold and with fast passives
XMxr2 xr1 vxr xr2 vssa sky130_fd_pr__nfet_01v8 w=0.55 l=17.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMxr3 xr2 vxr xr3 vssa sky130_fd_pr__nfet_01v8 w=0.55 l=17.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMxr4 xr3 vxr vssa vssa sky130_fd_pr__nfet_01v8 w=0.55 l=17.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMxf vxa vxa vxr vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower replica
XMxo vdda vxa vx vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up, equal to the replica
XMxd1 vx vx xd1 vssa sky130_fd_pr__nfet_01v8 w=0.55 l=17.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ pull-down, equal to the reference
XMxd2 xd1 vx xd2 vssa sky130_fd_pr__nfet_01v8 w=0.55 l=17.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMxd3 xd2 vx xd3 vssa sky130_fd_pr__nfet_01v8 w=0.55 l=17.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMxd4 xd3 vx vssa vssa sky130_fd_pr__nfet_01v8 w=0.55 l=17.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* vcn replica
* tn copies the OTA's NMOS tail node at a fiftieth of the input's density, and the regular cascode
* replica above it puts the input's V_DS near 6 U_T with x at vx.
XMns vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 nA
XMnc vcn vcn tn vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode replica
XMni vdda vx tn vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ input replica, takes what is left of 10 nA
XMnt tn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one tail unit

* vcm follower
* The pull-up is referenced to the NMOS side (vcb, above tn) and the pull-down to a PMOS V_SG. Each
* current is exponential in its own error, so vcm settles between the two references, near the
* middle of the output range at every corner.
XMcs vca vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 nA
XMcf vca vca vcb vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower replica, lvt for headroom at ss
XMcb vcb vcb tn vssa sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ NMOS-side reference
XMco vdda vca vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up, equal to the replica
XMcd vssa vssa vcm vcm sky130_fd_pr__pfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ pull-down, PMOS-side reference

* vcp replica
* tp copies the OTA's PMOS tail node, and the cascode replica at the cascode's density puts the
* input's V_SD near 4 U_T with x at vx.
XMpt tp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 nA
XMpi vssa vx tp tp sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ input replica, takes what is left
XMpc tp vcp vcp vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica, body on vdda as in the OTA
XMpk vcp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 nA

* Enable on vdda
* bufen comes from vddd. The first inverter's PMOS sees at most 0.36 V of V_SG when vddd is the lower supply.
XMe1p enb bufen vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe1n enb bufen vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p ena enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2n ena enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias-good flag
* gs follows vdda once the multiplier runs and su has fallen, and sits at vssa while su is up
* or vdda is out. It drives inverters on vddd directly: their PMOS sees at most 0.36 V of V_SG
* when vdda is the lower supply, and with vdda at 0 V every gate on gs is at vssa, so the flag
* is low whatever the order of the supplies. XCg holds gs's rise near 0.03 V/us: at twice that,
* the whole circuit's operating point left the flag halfway and ngspice gave up alternating
* between the analog and the logic solutions.
XMg1 gs vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 nA while running
XMg2 gs su vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds gs low while the start-up injects
XCg gs vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
XMg3p gb gs vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.13 nA at ff_hot with vdda 0.36 V below vddd
XMg3n gb gs vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4p bias_good gb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4n bias_good gb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Fall detector
* The reference keeps running down to about 1 V, so a fall of vdda would reach the flag only
* near 0.4 V. held keeps vdda's level of the last 5 us, and XMk1 copies the local diode from it,
* so its current grows e-fold for every 35 mV or so that vdda falls faster than held follows.
* Once it passes half of XMg1's current, XMk3 pulls gs down and the flag falls. A fall slower
* than about 20 mV/us is left to the reference.
XRh1 hv vdda vssa sky130_fd_pr__res_high_po w=0.35 l=1000 $ five 1 MOhm segments from vdda
XRh2 h1 hv vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XRh3 h2 h1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XRh4 h3 h2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XRh5 held h3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XCh held vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XMkd kd kd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local diode
XMks kd vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA
XCk kd vdda sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, so kd follows vdda within the fall
XMk1 dk kd held vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on vdda, whose forward bias in a fall helps
XMk2 dk dk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gates keep dk quick
XMk3 gs dk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 nA while vdda holds

* Test buffer bias, 20 nA diodes
XMbp1 vbufp vbufp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbufp diode
XMbp2 vbufp ena bpk vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the branch while off
XMbp3 bpk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two tail units
XMbp4 bpk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp5 vbufp ena vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: vbufp to vdda
XMbn1 vbufn vbufn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbufn diode
XMbn2 vbufn enb bnk vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the branch while off
XMbn3 bnk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two tail units
XMbn4 bnk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn5 vbufn enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: vbufn to vssa
.ends crusa_bias
