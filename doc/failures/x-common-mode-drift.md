# x's common mode settles 85 mV above vx

C_C's lower plate moves from vcm to vx so that a transfer carries no charge once V_B sits at vcm and x at vx. That holds for the MIM unit and its wiring to the lower plate, but not for the rest of cc's capacitance (about 4 fF at tt, wiring to vssa and sb and the switches' junctions), which carries C_p·(V_B − V_x). With the switches' own charge (about 0.37 fC a transfer at tt) every transfer adds charge to x until x has risen by (C_p·(vcm − vx) + q_inj)/(C_Cl + C_p), which is 85 mV at tt. Only the SAFR moves x's common mode, so the rise takes seconds in normal mode. The model's power-up record (doc/model_records.md) shows x more than 10 mV above vx from 16 ms after reset and within 1 mV of 85 mV after 8 s. On the transistors x was 5.0 mV above vx at the step bench's step, and the model gave 5.3 mV there.

By the parameters of each corner, x settles 85 mV above vx at tt, 67 mV at ss_cold and 105 mV at ff_hot. The input pair's tails follow x's common mode, so the upper input window (win_hi_mv) shrinks by as much. At ss_cold it was 126 mV at the step, so about 60 mV would remain. No row is missed, and the benches that check x against vx measure within 6 ms of release, before the rise.

These figures came from the model, which left out the middle node's own capacitance. The xeq bench later measured the equilibrium on the transistors, 46 mV above vx at tt after vx was re-centred, and doc/failures/x-steady-state-push.md gives the fix.
