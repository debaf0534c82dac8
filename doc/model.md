# Real-number model

model/crusa_model.sv is a real-number SystemVerilog model of Crusa for Icarus (`iverilog -g2012`). It instantiates crusa_ctrl from rtl/crusa_ctrl.sv, so the phases, the hold, the fast settle and the dither are those of the logic. The analog part is one equation per node, and every parameter comes from block simulations of the extracted core at the corner being modelled. `make all` builds it into build/crusa_model.vvp.

## Equations

Each side has two active nodes, x and the output o, and the SAFR's floating plates sa (C_A), sb (C_B), cc (C_C's top plate) and cl (its lower plate), and the transfer switch's middle node mid. The model keeps the charge on x and on o and solves their capacitance matrix for the voltages:

    q_x = K_x·v_x − C_F·v_o − C_in·v_in − C_xb·v_b − xfer·C_Cl·vx
    q_o = K_o·v_o − C_F·v_x
    K_x = C_in + C_F + C_x + C_xb + xfer·(C_Cl + C_p + C_m)
    K_o = C_F + C_L + s1·C_A

Here C_Cl is C_C's MIM unit with its wiring to cl, C_p the rest of cc's capacitance (wiring, junctions and the switches' level-dependent charge), C_m the middle node's (its four restoring units, wiring and junctions, and the part of the switches' charge that follows x) and C_xb the wiring from x to its own side's sb. Between phase edges q_x changes only by the side's leakage, dq_x/dt = −I_leak, and at the edges by the charge steps below. The OTA drives the output:

    dq_o/dt = −I_sat·tanh(g_m·(v_xp − v_xn)/(2·I_sat)) − g_o·(v_o − vcm) − g_cm·(v_oc − vcm)

where the sign of the first term is reversed on the n side and v_oc is the mean of the two outputs. The last term is the common-mode loop, a first-order loop with the crossing that Tian's method finds on the transistors. The model steps dq_o/dt by the classic Runge-Kutta method at a fixed step, 8 steps a slot of 15.625 µs in test mode and 4 in normal mode.

At every phase edge the switches that open are taken first, then those that close, and charge is conserved on every node that floats:

| Edge | Charge step |
|---|---|
| s1 opens | sa keeps v_o, and C_A·v_o leaves q_o |
| s1 closes | C_A·v_a joins q_o |
| s1b closes | sa and sb share, with cc while chg is closed |
| chg opens | cc and cl float, cl at vcm |
| chg closes | cl goes to vcm with cc's charge conserved, then cc shares with sb, and mid goes to vx |
| xfer closes | cl goes to vx with cc's charge conserved, then cc and mid join q_x |
| xfer opens | cc and mid keep v_x, their charge leaves q_x, and the side's injected charge q_inj joins q_x |

A transfer therefore carries C_Cl·((V_B − vcm) − (V_x − vx)) + C_p·(V_B − V_x) − C_m·(V_x − vx) + q_inj, with V_x where the amplifier has brought x by the end of the slot. In the common mode, with V_B at vcm, x settles where this charge balances the leakage between transfers, at (C_p·(vcm − vx) + q_inj − I_leak/f_fb)/(C_Cl + C_p + C_m) from vx. While hold is high, x is held at vx, the outputs and every plate at vcm.

The two sides are differential half-circuits. A capacitor from a node to the other side's copy of it counts twice toward ground, and one to the other side's far plate counts against the capacitor it parallels, because the two sides move in opposite senses. The common-mode loop, not the capacitors, sets the common mode of the outputs.

## Parameters

tools/model_bench.py reads each parameter at the corner of its run and passes them as plusargs. The model's own defaults are rounded tt values.

| Parameter | Meaning | Source |
|---|---|---|
| c_in, c_f | C_in and C_F with their wiring | MIM units times the unit capacitor, plus the extraction's wiring |
| c_xb | wiring from x to its own sb | extraction |
| c_a, c_b | C_A and C_B with all their wiring | extraction |
| c_ccl | C_C's unit and its wiring to cl | extraction |
| c_p | the rest of C_C's effective value | slope of a transfer's charge against V_B, less c_ccl |
| c_m | what a transfer returns from x to vx beyond C_C | slope of a transfer's charge against V_x, less that against V_B |
| q_inj_p, q_inj_n | charge that each side's transfer brings with V_B at vcm and V_x at vx, less C_p's share | transfer transient |
| g_m | OTA transconductance, per side | .ac at 100 Hz, outputs shorted |
| g_o | OTA output conductance | .ac at 100 Hz, outputs driven |
| c_x | the rest of x's capacitance (gates, junctions, couplings) | .ac at 100 Hz, from v_in over v_x |
| c_l | output load other than C_F, C_A and x | .ac at 1 kHz, current into the outputs |
| g_cm | CM loop, 2π·f_cm times the output's capacitance | Tian's method on the CM loop |
| i_sat | PMOS tail current | operating point |
| i_leak_p, i_leak_n | leakage out of each x, with the switches static | operating point, the current in each 1 TH tie less that of the 1 PΩ shunt on x |
| vcm, vx, vin | references and input level | operating point, vdd/2 |

The unit capacitor is simulated at the corner, because it moves with the kit's capacitor corner (10.58 fF at tt and 12.79 fF at ss_cold).

## Running the model

    vvp -n build/crusa_model.vvp +test=1 +step_s=5.2e-3 +step_v=0.02 +stop_s=17.3e-3 +record=step.txt

| Plusarg | Meaning | Default |
|---|---|---|
| test | 1 for test mode, 0 for normal mode | 1 |
| step_s, step_v | time and size of a differential input step | 5.2 ms, 0 V |
| tone_hz, tone_v | frequency and differential peak of an input tone from time 0 | 1 kHz, 0 V |
| stop_s | length of the run | 17.3 ms |
| steps_per_slot | integration steps a slot | 8 |
| record, record_from_s, record_every | record file, its start and its spacing in steps | model.txt, 0, 1 |

The record has four columns: time, the differential output, x's common mode against vx and the differential voltage on C_B. tools/wavefile.py reads the first two. The model prints its progress, the time that ready rose, x's common mode against vx at the step and the number of transfers. A 1.28 s normal-mode run takes about 30 s.

## The model bench

The model bench (`signoff sim signoff/crusa.toml model --corner tt`) reads the extraction, simulates the OTA deck and three transfer decks (the outputs at vcm ± 50 mV with x at vx, and the outputs at vcm with x 30 mV above vx), runs the model in test mode with the step bench's step and fit, and in normal mode with a 20 mV step at 80 ms fitted over 1.2 s, while the transistor step runs beside them. It prints the parameters, fhp_normal_hz, fhp_test_model_hz, fhp_test_transistor_hz and agreement_pct, and it writes the parameters to model_params.txt in its run folder. model/params_tt.txt is that file from a run at tt, which the records read.

The model_alone bench (`signoff sim signoff/crusa.toml model_alone --corner tt`) runs `tools/model_bench.py --model-only`, which simulates the same blocks and runs the model in normal mode but runs no transistor step. It prints fhp_normal_hz for its own row at the same limits as the locked normal-mode row, so the planted C_F fault reruns only the blocks and the model at every corner.

It also fits the production capture on the model. Test-mode runs with the 20 mV step at 5.2, 6, 7, 8, 10, 15, 20 and 30 ms after reset are each fitted over the 12 ms after the step, as the tester does, and a run with the step at 5.2 ms is fitted over 60 ms. The bench prints each reading (fhp_at_5200us_hz and so on), the long record's corner (fhp_record_hz), capture_spread_pct (the highest reading over the lowest, less one) and capture_error_pct (the largest error of a reading against the long record's corner). Their rows allow at most 1 % and 2 % at every corner. In the whole run on commit a049c94 the bench gave the following.

| Corner | 12 ms readings | 60 ms record | Spread | Largest error |
|---|---|---|---|---|
| tt | 14.876 to 14.921 Hz | 14.920 Hz | 0.30 % | 0.29 % |
| ss_cold | 14.297 to 14.349 Hz | 14.343 Hz | 0.36 % | 0.32 % |
| ff_hot | 15.494 to 15.531 Hz | 15.536 Hz | 0.24 % | 0.27 % |

The reading from a step at 5.2 ms is the lowest at every corner. Before the fit solved the response's zero, the 12 ms window read 2.1 % high at ss_cold against the 60 ms record (doc/failures/fit-tied-zero.md).

The model leaves out mismatch other than the two sides' injected charge, the OTA's response to x's common mode, the test buffer, and the part of the switches' injected charge that depends on level in the sampling of C_A and C_B. C_m is one value for both sides, from the mean of their slopes.

## Records

`make records` runs the records that are too long for the transistors (`make records-settle`, `records-thd` and `records-offset` run one part each) and writes doc/model_records.md. The offset record without dither is built from a copy of rtl/crusa_ctrl.sv in build/nodither/, patched by model/no_dither.patch.
