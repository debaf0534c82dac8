* Crusa routed logic on vddd at tt

* The kit's typical models, without mismatch
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.option num_threads=1 klu

* Supplies
* Every node starts at 0 V with the supplies, so no operating point of the flip-flops is needed.
Vddd vddd 0 PWL(0 0 2u 1.8)
Vssd vssd 0 0

* Inputs as in the gate-level testbench
Vclk clk 0 PULSE(0 1.8 15.625u 1n 1n 15.624u 31.25u)
Vrst rst_n 0 PWL(0 0 2u 1.8 7.8125u 1.8 7.8135u 0 39.0625u 0 39.0635u 1.8)
Vtest test 0 0
Vcorner0 corner_0 0 0
Vcorner1 corner_1 0 0
Vbias bias_good 0 PWL(0 0 2u 1.8)

* Logic with the SDC's 10 fF on each output
.include @WORK@/cells.spice
.include @WORK@/routed.spice
Xlogic bias_good bufen chg clk corner_0 corner_1 hold ready rst_n s1 s1b test xfer vddd vssd crusa_ctrl_routed
Cs1 s1 0 10f
Cs1b s1b 0 10f
Cchg chg 0 10f
Cxfer xfer 0 10f
Chold hold 0 10f
Cbufen bufen 0 10f
Cready ready 0 10f

.control
save i(Vddd) hold
tran 1u @STOP@ uic
meas tran i_vddd avg i(Vddd) from=@START@ to=@STOP@
meas tran hold_end avg v(hold) from=@START@ to=@STOP@
let p_vddd_nw = -i_vddd * 1.8 * 1e9
print p_vddd_nw hold_end
.endc

.end
