* Crusa amplifier core

.include crusa_ota.spice
.include crusa_safr.spice

.subckt crusa_core inp inn outp outn fbp fbn s1 s1b chg xfer hold vcm vx vbp vbn vcp vcn vdda vssa vddd vssd

* Amplifier
xota xp xn outp outn fbp fbn vcm vbp vbn vcp vcn vdda vssa crusa_ota

* Input capacitors, 580 units a side
* C_in is exactly ten times C_F, unit for unit, so the gain is a pure count ratio
xcinp1 xp inp crusa_unit10
xcinp2 xp inp crusa_unit10
xcinp3 xp inp crusa_unit10
xcinp4 xp inp crusa_unit10
xcinp5 xp inp crusa_unit10
xcinp6 xp inp crusa_unit10
xcinp7 xp inp crusa_unit10
xcinp8 xp inp crusa_unit10
xcinp9 xp inp crusa_unit10
xcinp10 xp inp crusa_unit10
xcinp11 xp inp crusa_unit10
xcinp12 xp inp crusa_unit10
xcinp13 xp inp crusa_unit10
xcinp14 xp inp crusa_unit10
xcinp15 xp inp crusa_unit10
xcinp16 xp inp crusa_unit10
xcinp17 xp inp crusa_unit10
xcinp18 xp inp crusa_unit10
xcinp19 xp inp crusa_unit10
xcinp20 xp inp crusa_unit10
xcinp21 xp inp crusa_unit10
xcinp22 xp inp crusa_unit10
xcinp23 xp inp crusa_unit10
xcinp24 xp inp crusa_unit10
xcinp25 xp inp crusa_unit10
xcinp26 xp inp crusa_unit10
xcinp27 xp inp crusa_unit10
xcinp28 xp inp crusa_unit10
xcinp29 xp inp crusa_unit10
xcinp30 xp inp crusa_unit10
xcinp31 xp inp crusa_unit10
xcinp32 xp inp crusa_unit10
xcinp33 xp inp crusa_unit10
xcinp34 xp inp crusa_unit10
xcinp35 xp inp crusa_unit10
xcinp36 xp inp crusa_unit10
xcinp37 xp inp crusa_unit10
xcinp38 xp inp crusa_unit10
xcinp39 xp inp crusa_unit10
xcinp40 xp inp crusa_unit10
xcinp41 xp inp crusa_unit10
xcinp42 xp inp crusa_unit10
xcinp43 xp inp crusa_unit10
xcinp44 xp inp crusa_unit10
xcinp45 xp inp crusa_unit10
xcinp46 xp inp crusa_unit10
xcinp47 xp inp crusa_unit10
xcinp48 xp inp crusa_unit10
xcinp49 xp inp crusa_unit10
xcinp50 xp inp crusa_unit10
xcinp51 xp inp crusa_unit10
xcinp52 xp inp crusa_unit10
xcinp53 xp inp crusa_unit10
xcinp54 xp inp crusa_unit10
xcinp55 xp inp crusa_unit10
xcinp56 xp inp crusa_unit10
xcinp57 xp inp crusa_unit10
xcinp58 xp inp crusa_unit10
xcinn1 xn inn crusa_unit10
xcinn2 xn inn crusa_unit10
xcinn3 xn inn crusa_unit10
xcinn4 xn inn crusa_unit10
xcinn5 xn inn crusa_unit10
xcinn6 xn inn crusa_unit10
xcinn7 xn inn crusa_unit10
xcinn8 xn inn crusa_unit10
xcinn9 xn inn crusa_unit10
xcinn10 xn inn crusa_unit10
xcinn11 xn inn crusa_unit10
xcinn12 xn inn crusa_unit10
xcinn13 xn inn crusa_unit10
xcinn14 xn inn crusa_unit10
xcinn15 xn inn crusa_unit10
xcinn16 xn inn crusa_unit10
xcinn17 xn inn crusa_unit10
xcinn18 xn inn crusa_unit10
xcinn19 xn inn crusa_unit10
xcinn20 xn inn crusa_unit10
xcinn21 xn inn crusa_unit10
xcinn22 xn inn crusa_unit10
xcinn23 xn inn crusa_unit10
xcinn24 xn inn crusa_unit10
xcinn25 xn inn crusa_unit10
xcinn26 xn inn crusa_unit10
xcinn27 xn inn crusa_unit10
xcinn28 xn inn crusa_unit10
xcinn29 xn inn crusa_unit10
xcinn30 xn inn crusa_unit10
xcinn31 xn inn crusa_unit10
xcinn32 xn inn crusa_unit10
xcinn33 xn inn crusa_unit10
xcinn34 xn inn crusa_unit10
xcinn35 xn inn crusa_unit10
xcinn36 xn inn crusa_unit10
xcinn37 xn inn crusa_unit10
xcinn38 xn inn crusa_unit10
xcinn39 xn inn crusa_unit10
xcinn40 xn inn crusa_unit10
xcinn41 xn inn crusa_unit10
xcinn42 xn inn crusa_unit10
xcinn43 xn inn crusa_unit10
xcinn44 xn inn crusa_unit10
xcinn45 xn inn crusa_unit10
xcinn46 xn inn crusa_unit10
xcinn47 xn inn crusa_unit10
xcinn48 xn inn crusa_unit10
xcinn49 xn inn crusa_unit10
xcinn50 xn inn crusa_unit10
xcinn51 xn inn crusa_unit10
xcinn52 xn inn crusa_unit10
xcinn53 xn inn crusa_unit10
xcinn54 xn inn crusa_unit10
xcinn55 xn inn crusa_unit10
xcinn56 xn inn crusa_unit10
xcinn57 xn inn crusa_unit10
xcinn58 xn inn crusa_unit10

* Feedback capacitors, 58 units a side
* 58 units put the normal-mode corner at the middle of its window and the test-mode corner
* 4 % under the middle of its own on the extracted core, where C_C's switched node carries
* about 3.5 fF that does not move with its lower plate
xcfp1 xp fbp crusa_unit10
xcfp2 xp fbp crusa_unit10
xcfp3 xp fbp crusa_unit10
xcfp4 xp fbp crusa_unit10
xcfp5 xp fbp crusa_unit10
xcfpu1 xp fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfpu2 xp fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfpu3 xp fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfpu4 xp fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfpu5 xp fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfpu6 xp fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfpu7 xp fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfpu8 xp fbp sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfn1 xn fbn crusa_unit10
xcfn2 xn fbn crusa_unit10
xcfn3 xn fbn crusa_unit10
xcfn4 xn fbn crusa_unit10
xcfn5 xn fbn crusa_unit10
xcfnu1 xn fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfnu2 xn fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfnu3 xn fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfnu4 xn fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfnu5 xn fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfnu6 xn fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfnu7 xn fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcfnu8 xn fbn sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15

* Feedback resistors
xsafrp fbp xp s1 s1b chg xfer hold vcm vx vdda vssa vssd crusa_safr
xsafrn fbn xn s1 s1b chg xfer hold vcm vx vdda vssa vssd crusa_safr

* Output short during hold
xihn hldn hold vssd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihp hldn hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshn fbp hold fbn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshp fbp hldn fbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends crusa_core

* Ten capacitor units in parallel
.subckt crusa_unit10 top bottom
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu8 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu9 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu10 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
.ends crusa_unit10
