* crusa_core, a small C-only extraction with known capacitances
* A cut-down core in Magic's layout for the model bench's tests. Units are the kit's 2.15 um MIM.
.subckt crusa_core inp inn outp outn fbp fbn s1 s1b chg xfer hold vcm vx vbp vbn vcp vcn vdda vssa vddd vssd
X0 xp inp sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X1 xp inp sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X2 xp inp sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X3 xp inp sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X4 xp fbp sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X5 xp fbp sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X6 xsafrp_sa vssa sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X7 xsafrp_sb vssa sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X8 xsafrp_sb vssa sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X9 xsafrp_sb vssa sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X10 xsafrp_cc xsafrp_cl sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X11 xn inn sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X12 xn inn sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X13 xn inn sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X14 xn inn sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X15 xn fbn sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X16 xn fbn sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X17 xsafrn_sa vssa sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X18 xsafrn_sb vssa sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X19 xsafrn_sb vssa sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X20 xsafrn_sb vssa sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X21 xsafrn_cc xsafrn_cl sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X22 xota_tailp xp xota_dpp xota_tailp sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=2
X23 xota_tailp vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=4
X24 vdda vbp xota_tailp vdda sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=4
X25 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
Cw0 xp inp 2e-15
Cw1 xp inn 5e-16
Cw2 xp fbp 1e-15
Cw3 xp fbn 2.5e-16
Cw4 xp xsafrp_sb 4e-16
Cw5 xp xsafrn_sb 1e-16
Cw6 xsafrp_sa vssa 8e-16
Cw7 xsafrp_sb vssa 3e-15
Cw8 xsafrp_cc xsafrp_cl 3e-16
Cw9 xsafrp_cc vssa 2e-16
Cw10 xn inn 2e-15
Cw11 xn inp 5e-16
Cw12 xn fbn 1e-15
Cw13 xn fbp 2.5e-16
Cw14 xn xsafrn_sb 4e-16
Cw15 xn xsafrp_sb 1e-16
Cw16 xsafrn_sa vssa 8e-16
Cw17 xsafrn_sb vssa 3e-15
Cw18 xsafrn_cc xsafrn_cl 3e-16
Cw19 xsafrn_cc vssa 2e-16
Cw20 xsafrn_sa xsafrp_sa 2e-16
Cw21 xsafrn_sb xsafrp_sb 5e-16
.ends crusa_core
