# Crusa

Crusa is an always-on acoustic front end in SKY130. A fully differential, capacitively coupled amplifier gives a microphone signal 20 dB of gain, and each side's DC feedback is a sample-and-average feedback resistor (SAFR), so the high-pass corner is set by a clock and a capacitor ratio. A two-bit setting selects one of four normal-mode corners from 0.25 Hz to 3.96 Hz by the feedback rate, and a test mode raises the corner sixteen times over the specification's so that a tester can fit it from a 12 ms step capture. At tt the part draws about 281 nW whenever it runs: 224 nW from vdda, 49 nW in the logic and 8 nW in the phase buffers on vddd. doc/datasheet.md is the user guide, with the pins, the operating conditions, the results, the test-mode procedure and the model.

```
 inp ──||── x_p ──┬── OTA with CT CMFB ──┬── outp ──► test buffer ──► tpp
       C_in       ├──||── C_F ───────────┤ (fbp)
                  └── SAFR ◄─────────────┘      (outn mirrors outp)
 bias: beta multiplier ──► tails, cascodes, vcm, vx, buffer bias, bias_good
 logic: 32 kHz clock, corner[1:0], bias_good ──► s1, s1b, chg, xfer, hold, bufen, ready
```

## Results

The last whole run was `.ci/run` on a clean clone of commit b26300f, beside the project's shared lock, with an empty HOME. It took 20 minutes on 8 cores and 127.9 CPU-minutes, and exited 0. Both configurations' lock checks passed, and signoff/core.toml ended SIGNOFF PASS. signoff/crusa.toml ended SIGNOFF OPEN, with 48 of its 49 rows met at every corner of their rows and all five of its planted faults caught. The row that it missed, vdda_dip_ready, stands in signoff/pending with its best figure and reason, and so do CI's cost, which was over its 120 CPU-minutes in this run, and the parts not built yet. Only a last line of SIGNOFF PASS is signed off, so this design is not signed off.

In that run every bench simulated crusa_core from its drawn layout, extracted by Magic with capacitance only. The bias, the test buffer and the kit's buffer cells that drive the phases are simulated from their schematics, so signoff's own table reads "met on the schematic". The Source column below says which.

| Row | Limit | Worst | Worst corner | Range over the corners | Source |
|---|---|---|---|---|---|
| Midband gain at 1 kHz | 19 to 21 dB | 19.87 dB | ss_cold | 19.87 to 19.93 | extracted core |
| Upper -3 dB bandwidth | at least 5 kHz | 6.07 kHz | ss_cold | 6.07 to 9.17 kHz | extracted core |
| Test-mode corner at tt from a 12 ms step | 12.72 to 19.08 Hz | 15.02 Hz | tt | | extracted core |
| Test-mode corner from a 12 ms step | 12.72 to 19.08 Hz | 14.38 Hz | ss_cold | 14.38 to 15.60 | extracted core |
| Test-mode corner, 16 mismatch samples at tt | 12.72 to 19.08 Hz | 14.84 Hz | tt, sample 13 | 14.84 to 15.21 | extracted core |
| THD at 300 mVrms differential, 1 kHz | at most 1 % | 0.081 % | tt | 0.078 to 0.081 | extracted core |
| Input noise, 100 Hz to 10 kHz, estimate | at most 40 µVrms | 18.5 µVrms | tt | | extracted core |
| Analog power, clocks running, buffer off | at most 250 nW | 224 nW | tt | | extracted core |
| Routed logic's power, normal mode after ready (own row) | at most 60 nW | 49.0 nW | tt | | sky130hd flow, gate-level activity |
| Differential phase margin | at least 60° | 89.3° | ff_hot | 89.3 to 89.3 | extracted core |
| Common-mode phase margin | at least 45° | 65.6° | ff_hot | 65.6 to 84.7 | extracted core |
| Test buffer phase margin | at least 45° | 59.9° | ff_hot | 59.9 to 78.6 | schematic buffer, extracted core |
| Reference current after start-up | at least 2 nA | 7.67 nA | ss_cold | 7.67 to 12.44 | schematic bias |
| Reference settling after the ramp | at most 1000 µs | 70 µs | tt | 8 to 70 | schematic bias |
| Normal-mode corner on the model | 0.792 to 1.188 Hz | 0.946 Hz | ss_cold | 0.946 to 1.005 | model, parameters from the extracted core |
| The same, model_alone bench (own row) | 0.792 to 1.188 Hz | 0.946 Hz | ss_cold | 0.946 to 1.005 | model, parameters from the extracted core |
| Normal-mode corner, setting 01, 500 Hz (own row) | 1.584 to 2.376 Hz | 1.880 Hz | ss_cold | 1.880 to 2.013 | model, parameters from the extracted core |
| Normal-mode corner, setting 10, 1 kHz (own row) | 3.168 to 4.752 Hz | 3.716 Hz | ss_cold | 3.716 to 4.000 | model, parameters from the extracted core |
| Normal-mode corner, setting 11, 62.5 Hz (own row) | 0.198 to 0.297 Hz | 0.2355 Hz | ss_cold | 0.2355 to 0.2501 | model, parameters from the extracted core |
| Model against transistors, test-mode corner | at most 10 % | 0.99 % | tt | 0.60 to 0.99 | model and extracted core |
| Logic testbench and reset test failures | 0 | 0 | | | RTL in Icarus |
| Violations after the stock flow | 0 | 0 | | | sky130hd flow |
| Setup slack, slow and fast corners, 5 % derate | at least 0 ns | 19.42 ns | | | sky130hd flow |
| Hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.116 ns | | | sky130hd flow |
| Test-mode corner, 70 °C over 0 °C (stretch) | at most 1.1 | 1.005 | tt | | extracted core |
| Input noise (stretch) | at most 30 µVrms | 18.5 µVrms | tt | | extracted core |
| CM sense error over ±260 mV (own row) | at most 20 mV | 14.8 mV | ss_cold | 8.2 to 14.8 | schematic OTA cell, sense alone |
| x against vx at release, 10 µs ramp (own row) | at most 10 mV | 0.74 mV | tt | 0.14 to 0.74 | extracted core |
| x against vx at release, 1 ms ramp (own row) | at most 10 mV | 0.77 mV | tt | 0.64 to 0.77 | extracted core |
| x's steady state against vx, test mode (own row) | -20 to 20 mV | -4.5 mV | ff_hot | -4.5 to 0.9 | extracted core |
| x's steady state against vx, 250 Hz with leakage (own row) | -20 to 20 mV | -7.5 mV | ff_hot | -7.5 to 0.8 | extracted core |
| x's steady state against vx, 500 Hz with leakage (own row) | -20 to 20 mV | -5.9 mV | ff_hot | -5.9 to 0.9 | extracted core |
| x's steady state against vx, 1 kHz with leakage (own row) | -20 to 20 mV | -5.1 mV | ff_hot | -5.1 to 0.9 | extracted core |
| x's steady state against vx, 62.5 Hz with leakage (own row) | -20 to 20 mV | -17.0 mV | ff_hot | -17.0 to 0.6 | extracted core |
| Smaller input window at x's steady state, every rate (own row) | at least 50 mV | 65.1 mV | ss_cold | 65.1 to 77.3 | extracted core |
| Output offset before the step, 16 mismatch samples (own row) | -30 to 30 mV | -26.1 mV | tt, sample 5 | -26.1 to 21.7 | extracted core |
| Settled output offset, 16 mismatch samples (own row) | -30 to 30 mV | 21.2 mV | tt, sample 6 | -10.1 to 21.2 | extracted core |
| Spread of the 12 ms captures, steps 5.2 to 30 ms after reset (own row) | at most 1 % | 0.36 % | ss_cold | 0.24 to 0.36 | model |
| Error of the 12 ms capture against a 60 ms record (own row) | at most 2 % | 0.32 % | ss_cold | 0.27 to 0.32 | model |
| x against vx as hold falls, vdda 2.2 ms after rst_n (own row) | at most 10 mV | 0.77 mV | tt | 0.04 to 0.77 | extracted core |
| vdda up to hold's fall, vdda late with a 10 µs edge (own row) | at least 2 ms | 2.06 ms | ff_hot | 2.06 to 2.13 | extracted core |
| ready high with vdda under 1.5 V, vdda late (own row) | 0 µs | 0 µs | | | extracted core |
| x against vx as hold falls, vddd late (own row) | at most 10 mV | 0.69 mV | tt | 0.51 to 0.69 | extracted core |
| vdda up to hold's fall, vddd late (own row) | at least 2 ms | 4.46 ms | ss_cold | 4.46 to 4.46 | extracted core |
| ready high with vdda under 1.5 V, vddd late (own row) | 0 µs | 0 µs | | | extracted core |
| vdda's current with vddd at 0 V over that in reset (own row) | at most 100 nA | 7.1 nA | tt | 6.3 to 7.1 | extracted core |
| x against vx as hold falls after a vdda dip (own row) | at most 10 mV | 0.77 mV | tt | 0.69 to 0.77 | extracted core |
| vdda back up to hold's fall after a dip (own row) | at least 2 ms | 2.08 ms | ff_hot | 2.08 to 2.20 | extracted core |
| ready high with vdda under 1.5 V in a dip (own row) | 0 µs | 1.30 µs, missed | ss_cold | 0 to 1.30 | extracted core |

The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C, high R and C) and ff_hot (ff, 1.98 V, 70 °C, low R and C). The noise figure is an estimate from .noise with the switches held static, so it leaves out sampled noise. The CM sense row sweeps the sense's subcircuit from the OTA's schematic, because the extracted core is flat. The flow rows come from one run of the stock flow, which times its own slow and fast corners. The output offset before the step is taken over the feedback period before it, about 3 ms after hold falls, when the differential loop has not settled. The settled offset is the level that the step bench's record of the outputs settles to, fitted with any mix of the decays of the corner's two poles (tools/fit_corner.py --level-record), so what is left of the offset's own settling does not count. The datasheet's Known limits give its accuracy on the model. In the same run signoff planted the five faults of signoff/crusa.toml and caught each: a shorted start-up injector in the bias (startup_current fell to 0.0004 nA), a transfer slot picked again at every sample period in the logic (75,436 failures), the rates of the corner settings 01 and 10 swapped (12,242 failures), C_F drawn and netlisted with 44 units (the normal-mode corner on the model_alone bench rose to 1.25 to 1.32 Hz), and a hold that ignores the bias-good flag (hold fell 0.15 ms before vdda was up in late_vdda). signoff/core.toml caught its own, a missing via on C_C's lower plate in the drawing script (lvs).

Test mode's transfer in the first sample period raised the tt corner from 14.74 Hz to 15.57 Hz (`signoff sim` of the step bench on commit 750e8c8), and the restoring units, the balance devices and the re-centred vx then took it to 15.18 Hz. The fit's free zero, which carries the loop's small direct part (Test-mode procedure in doc/datasheet.md), reads 15.02 Hz from the same kind of record, 0.2 % from a 60 ms fit of a longer run, where the earlier form read 1.2 % high at tt and 2.7 % at ss_cold (doc/attempts/capture-error-2.md).

The crossings of the ranges (slow transistors with fast passives, fast and hot at 1.62 V, and the two supplies split both ways) are run outside CI by `make crossings`, on the extracted core. doc/crossings.md gives the figures of its last run, on commit 6bd7a7e. Every row was met at every crossing, and both input windows with x on vx were at least 65 mV, the least being the upper one at ss_cold_fastrc (slow transistors with fast passives, 0 °C, 1.62 V). The run before it, with vx about 17 mV higher, left that window at 47.6 mV.

## Layout

tools/draw_core.py draws crusa_core with the klayout module into build/gds/crusa_core.gds (`make gds`, which `make all` runs). Every capacitor is a 2.15 µm unit MIM in one common-centroid array of 46 by 41 sites with a ring of dummies, in which the p and n units alternate by column so that each capacitor's two sides share a centroid. The script stops when they don't. C_C is one unit of the array, and its switches sit in short rows right under it. The ring unit under each C_C is tied to C_C's lower plate, so C_C's switched line crosses its own lower plate, and the four restoring units of each side take the ring sites beside it, mirrored about the array's centre. The input pairs and the tails are interdigitated with dummies at their ends. The core measures 228 µm by 294 µm (66,969 µm²).

![Drawn core](doc/crusa_core_layout.png)

The picture is made by tools/plot_layout.py (`make plot`). signoff/core.toml judges the drawn core on its own: DRC with the kit's decks, LVS through Magic and netgen, the capacitance-only extraction, and the core_gain bench (benches/core_gain.sp). Its extraction then replaces crusa_core in every bench of signoff/crusa.toml. The wiring puts about 3.2 to 3.6 fF that does not follow C_C's lower plate on each C_C's switched node and 360 fF on each output, which the schematic's estimates had left out, so C_F is 58 units and C_in 580, counts chosen on the extracted core.

## Set-up

You need ngspice 45, Icarus Verilog, Magic, netgen, Yosys, OpenROAD with the stock OpenROAD-flow-scripts flow in FLOW_HOME, KLayout, the sky130A kit in PDK_ROOT, a Python 3 with the klayout module (named by PYTHON_EXE), and `signoff`, the project's sign-off command. `make venv` installs the pinned Python packages (numpy, scipy, matplotlib, pytest) into .venv. Only a last line of SIGNOFF PASS from `signoff` is signed off.

Run the tests:

    make test

Run the sign-off:

    make signoff

`.ci/run` does both on a clean clone, prints signoff/pending and fails on SIGNOFF FAIL or ERROR.

## Benches

Each bench is a plain ngspice deck under benches/, or a command that writes and runs its own decks, that `signoff run` simulates at the corners of its rows. The times below come from the last whole run (Results). Each is the wall time of one run, read from the times of its files, while 8 runs shared 8 cores, and each ngspice run is one thread. Where a command runs two simulations side by side, its CPU in CI is counted as about 1.3 times its wall time for the model benches, 2 times for tempco and 1.1 times for xeq (whose second deck takes seconds), and the flow, on two threads, as 2 times. These factors are estimates. The runs in CI count each corner of the bench's rows and the 16 mismatch samples of the step bench at tt.

| Bench | Figures | Method | Time of one run | Runs in CI | CPU-minutes in CI |
|---|---|---|---|---|---|
| response | gain_db, bw_hz | .ac of the amplifier with the switches static | 1 to 3 s | 3 | 0.1 |
| noise | vn_uvrms | .noise of the same circuit, integrated from 100 Hz to 10 kHz and referred to the input | 1 s | 1 | 0.0 |
| loop | pm_dm_deg, pm_cm_deg, pm_buf_deg | Tian's method, with both loops broken between outp and fbp and between outn and fbn, and a buffer unit broken between its output and its feedback input, in test mode | 7 to 8 s | 3 | 0.3 |
| cmsense | cm_error_mv | DC sweep of the CM sense alone with fbp and fbn at vcm ± d, d up to 260 mV | 1 to 2 s | 3 | 0.1 |
| step | fhp_hz, fp_hz, direct_pct, offset_mv, settled_mv | Whole circuit in test mode, a 20 mV differential step at 5.45 ms, the test pads' 12 ms fitted by tools/fit_corner.py, the differential output offset over the feedback period before the step, and the level that the outputs' record settles to under the fitted poles | 149 to 219 s | 19 | 48.9 |
| tempco | spread | The step deck at 0 °C and 70 °C, two ngspice runs side by side, by tools/tempco.py | 312 s | 1 | 9.1 |
| thd | thd_pct | Whole circuit in normal mode, a 1 kHz tone from release, harmonics 2 to 9 over four cycles from 1 ms after release, by tools/thd.py | 117 to 122 s | 3 | 5.2 |
| power | p_analog_nw, p_drivers_nw | Whole circuit in normal mode, mean vdda current from 1 ms to 5 ms after release, and the part's own vddd current at the fast settle's 8 kHz and 4 kHz rates, taken to 250 Hz on the line through them | 58 s | 1 | 0.8 |
| startup | iref_na, time_us | 10 µs and 1 ms supply ramps, the reference read through a probe tail unit on vbn | 6 to 241 s | 3 | 3.7 |
| model | fhp_normal_hz, fhp_test_model_hz, fhp_test_transistor_hz, agreement_pct | Block simulations of the extracted core (an .ac of the OTA and its loads, three transients of one transfer), the real-number model in test and normal mode, and the step deck beside them, by tools/model_bench.py | 258 to 265 s | 3 | 14.8 |
| model_alone | fhp_normal_hz, fhp_normal_500hz_hz, fhp_normal_1khz_hz, fhp_normal_62hz_hz, capture_spread_pct, capture_error_pct | The same block simulations and the model in normal mode at each corner setting, and the production capture fitted on the model for steps from 5.2 ms to 30 ms after the model's reset and over a 60 ms record, with no transistor step, by `tools/model_bench.py --model-only` | 118 to 121 s | 3 | 6.8 |
| xeq | x_eq_test_mv, x_eq_normal_mv, x_eq_500hz_mv, x_eq_1khz_mv, x_eq_62hz_mv, win_eq_mv | Whole circuit in test mode during the fast settle, with a 35 mV common-mode input step after the ninth transfer, so x's drift per transfer is seen at two levels, and an operating point with the switches static and x tied to vx for the leakage out of x and x's capacitance, by tools/xeq.py | 71 to 85 s | 3 | 3.7 |
| early_release_fast, early_release_slow | x_error_mv | Whole circuit from 0 V on a 10 µs or 1 ms ramp, reset released 40 µs after the supply is up, x against vx 2 µs after hold falls | 24 to 192 s | 3 each | 4.8 |
| late_vdda | x_error_mv, hold_wait_ms, ready_high_us | Test mode, vddd and rst_n from the start, vdda from 0 V in 10 µs, 2.2 ms after rst_n rises | 38 to 42 s | 3 | 1.7 |
| late_vddd | x_error_mv, hold_wait_ms, ready_high_us, idda_excess_na | Test mode, vdda from the start, vddd 2 ms later with rst_n low until it is up, and vdda's current with vddd at 0 V against its current in reset | 31 to 34 s | 3 | 1.4 |
| vdda_dip | x_error_mv, hold_wait_ms, ready_high_us | Test mode, vdda at 0 V for 200 µs after ready, with 10 µs edges | 66 to 73 s | 3 | 3.1 |
| logic | failures | The logic's testbench and reset test in Icarus | 10 s | 1 | 0.2 |
| flow | violations, setup_slack_ns, hold_slack_ns, p_logic_nw | The stock flow and its timing at both corners, on two threads, and the routed logic's power at tt from a gate-level run | 267 s | 1 | 7.8 |
| planted faults | | start-up, model_alone and late_vdda at three corners each and the logic bench twice, side by side | 263 s of wall time together | 11 | 14.1 |
| rest of CI | | installing, building, the tests and signoff/core.toml, not timed and estimated at 1.5 CPU-minutes | | | 1.3 |

The whole of `.ci/run` in that run took 7,584 s of user time and 91 s of system time (`/usr/bin/time` around it), 127.9 CPU-minutes, over its limit of 120, and the last column shares that total out. Each bench's share starts from its wall times with the factors above, about 146 CPU-minutes in all, and is scaled by 0.875 so that the column sums to the measured total. The faults' share counts each of their runs at its own wall time, with the factors above. A run of the same commit on a clean clone outside the project's folder, where the lock could not be compared, took 123.4 CPU-minutes, so the total moves by a few CPU-minutes between runs of the same code. The run on commit 0a29493 took 106.5 CPU-minutes and the run on commit a58404e 141.3. The step run alone at tt took 179 s of CPU on commit a58404e, against its 150 s and the 149 to 171 s measured before. This stands in signoff/pending (ci_cost). At ff_hot the slow early-release run took 192 s and the start-up run 241 s, because the first microseconds of a ramp take nanosecond time steps there.

The step deck runs with KLU, Gear integration, a 10 µs print step and `set xtrtol=7`, which restores the truncation tolerance that ngspice lowers from 7 to 1 whenever XSPICE devices are present. Against the trapezoidal rule and a 1 µs print step this moved the fitted corner by 0.02 % at tt, 0.11 % at ss_cold and 0.13 % at ff_hot, and KLU moved no figure of the 16 mismatch samples (doc/attempts/ci-cost-4.md). About two thirds of its time points fall within 10 ns after a clock edge, so the print step and the saved vectors no longer matter. The power deck uses xtrtol and a 10 µs print step, the fast early-release deck KLU, Gear, xtrtol and a 5 µs print step, the slow one KLU and xtrtol with the trapezoidal rule, the start-up deck KLU and Gear, and the supply decks KLU, Gear, xtrtol and a 5 µs print step, which took late_vdda at ff_hot from over 20 minutes to about 2. The start-up deck is slow at one corner whatever the integration: with the trapezoidal rule at tt, with Gear at ff_hot (doc/attempts/ci-cost-8.md). The thd deck keeps the default solver, because every other setting moved its THD from 0.073 % to about 0.088 %. The model bench's transistor step is the step deck itself, and the C_F fault reruns the model_alone bench, so no fault reruns a transistor step. The tempco bench is a command that writes its own decks from benches/step.sp, because the co-simulated logic can run only once in each ngspice process.

The step, thd, power and xeq decks bring both supplies up from 0 V in 10 µs and release rst_n at 300 µs, after the reference has started and raised the bias-good flag at every corner, so hold falls at 2.34375 ms in every run. Started from DC supplies, their operating point came from ngspice's fallbacks, which could end with the flag at either level, and ngspice then gave up in 4 of the 16 mismatch samples (doc/failures/klu-flag-operating-point.md). Each of them holds every node at its operating point for 2 ms before any figure is taken, and each checks x against vx in its window.

The response, noise and loop benches hold the switches static. Each x then has no DC path, so those decks tie it to vx through a 1 TH inductor, which carries the SAFR's DC level and is open above 1 Hz (6 TΩ at 1 Hz against 29 GΩ for C_x). A 1 kΩ resistor in series with each inductor, a 1 PΩ load on every node and a nodeset on the outputs, x, vx, vcm and cmfb (x and vx at 0.56 V) let the operating point converge. Each of these benches gives no figure when x lies more than 20 mV from vx at its operating point. At tt the 1 PΩ loads moved the bandwidth by 0.1 % and the noise by less than 0.01 %. Because both x nodes sit at vx, the differential loop is open at DC in these decks, so an input offset from a mismatch sample would rail the outputs, and these benches are run at the nominal corners only.

Every bench that runs the amplifier prints the input window of the inverter pair (win_lo_mv and win_hi_mv, each tail's V_DS less 0.1 V) and both swing margins (swing_lo_mv and swing_hi_mv, each cascode's headroom less 0.1 V at the output's level). The transient benches also print x against vx at the start of their window and give no figure beyond 10 mV.

## Logic

rtl/crusa_ctrl.sv makes the sampling phases, the transfer pulse and the hold sequence from the 32 kHz clock, and circuit/crusa_ctrl.spice runs it in ngspice through d_cosim with Icarus, driving the kit's buffer cells at transistor level. `make all` compiles it to build/crusa_ctrl.vvp.

| Port | Direction | Function |
|---|---|---|
| clk | in | 32.000 kHz clock |
| rst_n | in | Asynchronous reset, active low, released through a two-flop synchroniser |
| bias_good | in | Bias-good flag from crusa_bias, on vddd, which resets the logic like rst_n while it is low |
| test | in | Test mode, synchronised by two flops |
| corner[1:0] | in | Normal-mode feedback rate, synchronised by two flops and taken once two edges agree |
| s1, s1b | out | Sampling switches of the SAFR |
| chg, xfer | out | Charge and transfer switches of C_C |
| hold | out | High in reset and for 2 ms after the later of rst_n and bias_good rises |
| bufen | out | The synchronised test, which enables the test buffer |
| ready | out | High once the feedback rate is final |

A sample period is two clock periods, or four slots of 15.6 µs. s1 is high in slot 0 and s1b in slot 2. In a sample period that carries a transfer, chg falls at the start of slot 0, xfer is high in slot 1 and chg rises at the start of slot 3, so the two switches on each capacitor are both open for at least one slot between uses. While rst_n or bias_good is low, hold, s1, s1b and chg are high and xfer is low. The two are joined in front of the reset synchroniser, so either asserts the reset at once and the later of the two releases it through the same two flops. hold stays high for 32 sample periods (2 ms) after the synchroniser releases and falls at a sample-period boundary. crusa_bias keeps bias_good low while its reference is not running, with vdda at 0 V too, and pulls it low when vdda falls faster than a 5 µs copy of its own level, so an analog supply that comes up after rst_n, or a dip of vdda in operation, puts the part back in hold and starts the sequence over.

After hold falls, the feedback period starts at one sample period (f_fb = 16 kHz) and doubles after every 16 transfers. It stops at 4 sample periods (4 kHz) in test mode and, in normal mode, at the corner setting's period, and ready then rises and stays high until reset.

| corner[1:0] | Normal-mode feedback period | f_fb | ready after hold falls |
|---|---|---|---|
| 00 | 64 sample periods | 250 Hz | 63 ms |
| 01 | 32 sample periods | 500 Hz | 31 ms |
| 10 | 16 sample periods | 1 kHz | 15 ms |
| 11 | 256 sample periods | 62.5 Hz | 255 ms |

Test mode keeps 4 kHz and 3 ms whatever the setting. Every feedback period holds exactly one transfer. In normal mode it comes in a sample period that a 16-bit LFSR picks, so f_fb stays exact while the transfer is dithered. In test mode it comes in the first sample period of its feedback period, because the dither's pattern within a 12 ms capture moved the fitted corner with the time of the step.

A change of test, or of the setting in normal mode, takes effect at the next sample-period boundary. The feedback period in progress ends there and one at the new rate begins, so no pulse is cut. Before ready, a change to a final rate at or below the rate already reached goes straight to it and raises ready, and any other change lets the step-down carry on toward the new final rate. After ready, the rate follows test and the setting at once. In test mode the setting acts on nothing. corner's two bits may settle on different clock edges, so the synchronised code is taken only once two edges in a row have read it.

The registers that change at most once a sample period take their clocks from the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1), which Icarus runs as a latch and an AND written in the same file. Only the first synchroniser stages, the phase flop and the eight phase flops see every edge of clk. doc/logic_power.md gives the gating, and benches/logic/equivalence.sh compares the outputs with those of the ungated logic of commit b3cf213 at every clock edge under random inputs (520,799 comparisons, none different).

### Testbench

Run the logic's testbench and reset test:

    make logic

This is the command of the `logic` bench in signoff/crusa.toml. It compiles and runs the two Icarus testbenches in benches/logic/, prints their progress and then the sum of their failures as `failures = N`. It exits non-zero when a testbench does not compile, stops with an error or does not print its count.

phases_tb.sv has a reference model of its own, which follows the reset synchroniser, the sample periods and the slots from clk, rst_n and bias_good. It follows the test and corner synchronisers, takes a code once two rising edges in a row have read it, and steps a copy of the logic's LFSR, so it predicts the sample period of every transfer. It checks the following:

- Every output, late in every slot, against the reference.
- s1 and s1b are never high together outside hold, chg and xfer never, and xfer is never high while hold is.
- Each switch closes at least one slot after the other switch on its capacitor opened.
- Every complete feedback period holds exactly one transfer, and a period that a change of test ends holds at most one.
- hold falls between 2 ms plus one and plus two clock periods after the later of rst_n and bias_good rises.
- From reset in each mode, each rate holds 16 transfers, ready rises 3 ms after hold falls in test mode and 16·(2^rate − 1) sample periods after it in normal mode (63, 31, 15 and 255 ms for 00, 01, 10 and 11), and each of the next 40 final periods holds one transfer.
- Over 32 final periods the transfers land in at least 8 of the sample periods of a feedback period in normal mode, and in the first of the 4 alone in test mode.
- Outputs change only at a clock edge or as rst_n falls, and at most once in a time step.

It runs normal mode from reset at each setting and test mode at 00 and 11. It then walks the setting through all 12 changes between codes, once before ready and once after, makes three runs of the flag (lost after ready, rising late after the reset, and low as the reset releases), and makes eight runs of 250 ms under fixed seeds. These change test and the setting at random, alone or together, one bit at a time across an edge, for a single edge, and in reset, with resets and losses of the flag between. It fails when any change between two settings was missed before or after ready, or when other kinds of change fall below their least counts.

reset_tb.sv fails on any unknown or floating output from the time rst_n first falls, and on any output off its reset level while rst_n is low. One copy of the logic is reset from its unknown power-up state with the clock running and bias_good unknown, then reset again during a transfer with test unknown, again by a pulse shorter than a clock period, and again by a loss of the flag. A second copy is held in reset from power-up with the clock stopped and test floating. corner starts unknown in both copies, and the running copy is reset in each setting in normal mode, with ready timed from the release.

| Testbench | Simulated time | Checked | Failures |
|---|---|---|---|
| phases_tb | 3.61 s | 54,407 sample periods, 6,763 complete and 190 cut feedback periods, 41 cuts before ready and 149 after, 66 codes read by one edge alone, 46 losses of the flag | 0 |
| reset_tb | 396 ms | 1,627,690 samples of the outputs over both copies | 0 |

Both take about 8 s of CPU together. The figures are those of `make logic` on commit 28ebe1a. The planted fault tests/faults/transfer_slot_repicked.patch steps the LFSR and picks the transfer's sample period at every boundary instead of once in each feedback period, and tests/faults/corner_rate_swapped.patch swaps the rates of the settings 01 and 10.

### Flow

`make flow` runs tools/flow.sh, which takes the logic through the stock OpenROAD-flow-scripts flow for sky130hd into build/flow/, with flow/config.mk and flow/constraint.sdc. The flow repairs at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners at once, and the SDC derates every cell and net by 0.95 early and 1.05 late. The script then times the routed design in an OpenROAD session for each corner, with the SPEF that the flow extracted, and prints the figures of the flow bench. It stops with no figure when a stage fails or a report is missing or can't be read.

| Figure | What it counts | Last run |
|---|---|---|
| violations | DRC violations of the final detailed route, antenna violations of the routed layout, and slew, capacitance and fanout violations at each corner | 0 |
| setup_slack_ns | Worst setup or recovery slack of both corners | 19.42 ns |
| hold_slack_ns | Worst hold or removal slack of both corners | 0.116 ns |
| p_logic_nw | The routed logic's power at tt, from OpenROAD's report_power with the tt Liberty, the routed SPEF and the activity of a gate-level simulation of 64 ms of normal mode after ready | 48.97 nW |

rst_n, test and corner are asynchronous, so each has a 20 ns bound into its synchroniser and no hold check. That bound gives the worst setup slack, because every path between registers has at least half a clock period. After timing, the script compiles the routed netlist with the kit's cell models in Icarus, runs benches/logic/power_tb.sv, which resets the logic with test and corner low and dumps the 64 ms after ready to a VCD, and has OpenROAD read the VCD and report the power at tt. tools/logic_power.py fails the bench when a pin has no activity from the simulation or the report does not add up, and prints p_logic_nw with its parts. The flow builds the clock trees on the three gated clocks alone, with clkbuf_2 and no dummy loads. The logic is 71 flip-flops and 3 clock gates, and the whole script takes about 4 minutes on two threads.

`make logic-check`, outside CI, runs the routed netlist at transistor level in ngspice over a 1 ms window of the fast settle, and the gate-level testbench can run the same window. On commit d8fd8e8 the report gave 120.4 nW and ngspice 80.9 nW there (doc/logic_power.md).

## Model

model/crusa_model.sv is a real-number SystemVerilog model that contains rtl/crusa_ctrl.sv itself, and `make all` builds it into build/crusa_model.vvp. doc/model.md gives its equations, its parameters and its plusargs. The model bench takes every parameter from block simulations of the extracted core at the corner, runs the model, and runs the transistor step beside it. In the last whole run (Results) it gave these figures.

| Corner | Normal-mode corner, model | Test-mode corner, model | Test-mode corner, transistors | Agreement |
|---|---|---|---|---|
| tt | 0.974 Hz | 14.88 Hz | 15.02 Hz | 0.99 % |
| ss_cold | 0.946 Hz | 14.30 Hz | 14.38 Hz | 0.60 % |
| ff_hot | 1.005 Hz | 15.49 Hz | 15.60 Hz | 0.69 % |

The model carries each side's leakage out of x, read from the OTA deck, and the charge that the transfer switch's middle node returns from x to vx, from a transfer deck with x held off vx (63.5 fF at tt). With C_C it returns 79.3 fF at tt, against the 77.9 fF that the xeq bench finds on the whole circuit.

The model takes the corner setting as `+corner=` (0 to 3 for 00 to 11), and the model_alone bench fits the normal-mode corner at each setting. Each setting's row allows its nominal corner within 20 %.

| Setting | f_fb | Nominal | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 00 | 250 Hz | 0.99 Hz | 0.974 Hz | 0.946 Hz | 1.005 Hz |
| 01 | 500 Hz | 1.98 Hz | 1.952 Hz | 1.880 Hz | 2.013 Hz |
| 10 | 1 kHz | 3.96 Hz | 3.854 Hz | 3.716 Hz | 4.000 Hz |
| 11 | 62.5 Hz | 0.2475 Hz | 0.2425 Hz | 0.2355 Hz | 0.2501 Hz |

`make records` runs the model's records that are too long for the transistors and writes doc/model_records.md: the power-up settle at 250 Hz on the tt parameters, compared with xeq's equilibrium, the power-up at 62.5 Hz on the ff_hot parameters, where the leakage acts longest, compared with xeq's equilibrium for that rate, THD against level and the offset from coherent tones with and without dither. Its last run was on commit da557f3: x settled 0.56 mV from xeq's figure at 250 Hz and 0.07 mV from it at 62.5 Hz. The planted fault tests/faults/feedback_units_short.patch draws and netlists C_F with 44 units a side. It targets the normal-mode row of the model_alone bench, which takes the same figure from the same block simulations and model run but runs no transistor step, and in the last whole run that figure rose to 1.25 to 1.32 Hz over the corners.

