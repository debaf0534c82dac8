* Crusa phase logic

.subckt crusa_ctrl clk rst_n test corner1 corner0 bias_good s1 s1b chg xfer hold bufen ready vddd vssd

* Sense the inputs at half the logic supply
ain [%vd(clk vssd) %vd(rst_n vssd) %vd(test vssd) %vd(corner1 vssd) %vd(corner0 vssd) %vd(bias_good vssd)]
+ [clk_d rst_n_d test_d corner1_d corner0_d bias_good_d]
+ crusa_ctrl_in
.model crusa_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* Run the RTL in Icarus
* signoff replaces $ROOT with the project's root in every file that a deck includes, and links
* the .vvp into its run folder, because ngspice lowers the case of sim_args. ngspice itself
* expands $ROOT only in .include lines, so a hand-made deck is run through signoff's run folder.
actrl [clk_d rst_n_d test_d corner1_d corner0_d bias_good_d] [s1_d s1b_d chg_d xfer_d hold_d bufen_d ready_d] crusa_ctrl_rtl
.model crusa_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/crusa_ctrl.vvp"] delay=300p

* Drive the flop levels onto the supplies
aout [s1_d s1b_d chg_d xfer_d hold_d bufen_d ready_d]
+ [%vd(s1_a vssd) %vd(s1b_a vssd) %vd(chg_a vssd) %vd(xfer_a vssd) %vd(hold_a vssd) %vd(bufen_a vssd) %vd(ready_a vssd)]
+ crusa_ctrl_out
.model crusa_ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=200p t_fall=200p

* Buffer each output with a kit cell
xs1 s1_a vssd vssd vddd vddd s1 sky130_fd_sc_hd__buf_2
xs1b s1b_a vssd vssd vddd vddd s1b sky130_fd_sc_hd__buf_2
xchg chg_a vssd vssd vddd vddd chg sky130_fd_sc_hd__buf_2
xxfer xfer_a vssd vssd vddd vddd xfer sky130_fd_sc_hd__buf_2
xhold hold_a vssd vssd vddd vddd hold sky130_fd_sc_hd__buf_2
xbufen bufen_a vssd vssd vddd vddd bufen sky130_fd_sc_hd__buf_2
xready ready_a vssd vssd vddd vddd ready sky130_fd_sc_hd__buf_2

.ends crusa_ctrl
