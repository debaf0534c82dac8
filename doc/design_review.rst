Design review
=============

The plan was reviewed before design work, by reading and hand calculation only, and the plan was fixed where a fix is given below. A second review added case S1. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Reset tied x to the outputs, and only the SAFR moves x's common mode, with a time constant of 114 ms in test mode and 1.8 s in normal mode. Every bench then measured with most of the 0.2 V level shift still to come, and at ff_hot the lower swing fell to about 65 mV.
     - high
     - C_C's lower plate switches to vcm while on C_B and to vx while on x, so x settles near vx. While hold is high each x is held at vx, the outputs are shorted, s1, s1b and chg are closed and xfer is open.
     - Every transient bench prints x's common mode against vx at the start of its window and reports no figure beyond 10 mV. The static benches print x's operating point against vx and report no figure beyond 20 mV.
   * - R2
     - With the kit's regular devices, V_GS,n + V_SG,p leaves x a window of only tens of millivolts at ss_cold and 1.62 V when the input pair is read as moderate inversion.
     - high
     - The input pair is biased in deep weak inversion and vx and vcm come from replicas. The flavours and sizes are given in the OTA's netlist.
     - Rows gain, bandwidth and test_corner at ss_cold. The benches print the window and both swing margins. The crossing runs of doc/crossings.md, among them ss at 0 °C and 1.62 V with fast passives and ff at 70 °C and 1.62 V.
   * - R3
     - A 1 kHz tone is 4·f_fb in normal mode, so C_C samples the averaged output at the same phase every transfer and leaves up to 33 mV of DC offset on each output.
     - medium
     - The logic picks the transfer's sample period with an LFSR. This is not built yet and stands in the pending list.
     - The model's record of at least 1 s with coherent tones, and the logic bench's check of one transfer per feedback period. Both are pending.
   * - R4
     - Normal-mode benches that waited 63 ms for ready took CI far past 30 minutes.
     - medium
     - Normal-mode benches measure from 1 ms after hold falls and never wait for ready. Each bench has a CPU budget.
     - The README gives each bench's run time on one thread.
   * - R5
     - C_C was a separate plate, so its edge terms did not track C_F, and the switch PMOS did not conduct at x's level, which left uncancelled NMOS channel charge.
     - medium
     - C_C is one unit of the array that forms C_F and C_in, and C_F is a whole number of units with the switched node's parasitics counted. Every switch pairs a minimum NMOS with an LVT PMOS, which conducts at these levels.
     - Rows test_corner at every corner and test_corner_mismatch over 16 samples, on the extracted core.
   * - S1
     - An early reset release, a few clocks after the supply is up, left x far from vx when hold fell, because the bias takes up to 1 ms to start and only the SAFR's 1.8 s time constant could correct it.
     - high
     - The logic keeps hold high for 64 clock periods (2 ms) after rst_n rises, and hold then falls at a sample-period boundary. The input common mode must be settled by then.
     - Every transient bench checks x against vx at its window. early_release_fast and early_release_slow ramp both supplies from 0 V in 10 us and 1 ms, release rst_n 40 us later and check x against vx as hold falls, at every corner.

First cut
---------

The first landed cut was simulated with ideal bias currents in place of the reference block, in a scratch copy. Those runs measured the core alone. The cases below came out of them and out of a second reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - With the switches static, x has no DC path, so the operating point of the response and noise benches put x 40 mV below vx at tt, 237 mV above it at ss_cold and 665 mV below it at ff_hot, far outside the input window.
     - high
     - The static benches tie each x to vx through 1 TH, which carries the SAFR's DC level and is open above 1 Hz. The transient benches keep their 10 mV check on x.
     - response and noise at every corner of their rows, and loop.
   * - L2
     - The weak-inversion CM sense pairs saturated at 300 mVrms, so the output common mode rose 26 to 174 mV above vcm and x drifted 10 mV within 5 ms.
     - high
     - A MOS-only CM sense with a wide linear range, on the feedback side of the outputs.
     - thd at every corner prints the output common mode against vcm and x against vx, and gives no figure beyond 20 mV and 10 mV. cmsense sweeps the sense alone.
   * - L3
     - The reference block was missing, and the test buffer's bias branches draw current whenever their bias is live (324 nA in all at tt).
     - high
     - crusa_bias pulls vbufp to vdda and vbufn to vssa while bufen is low and keeps within 60 nA at tt.
     - power at tt, startup at every corner.
   * - L4
     - The distortion bench rescaled its input with alterparam and reset, and the co-simulated logic came back with no ports, so hold never fell.
     - medium
     - One transient a process, at a fixed input amplitude. The bench prints the output amplitude and gives no figure unless it is within 3 % of 300 mVrms.
     - thd at every corner.
   * - V1
     - At power-up x starts near 0 V and only vx charges it, about 6 pF a side. A 2 nA replica needs 3.6 ms, longer than hold.
     - high
     - vx and vcm are driven by followers whose current grows with their error.
     - early_release_fast and early_release_slow at every corner print x against vx when hold falls, at most 10 mV.
   * - V2
     - Both loops close inside the core, so a drawn and extracted core would leave the loop bench nowhere to break them.
     - high
     - crusa_core has the feedback-side ports fbp and fbn apart from the OTA outputs, and the top level joins them.
     - loop at every corner, on the extracted core.
   * - V3
     - C_A's switched-capacitor resistance sits in series with C_C's, so the test-mode corner falls about 7 % below the simple formula and the normal one 0.5 %.
     - medium
     - The formula and the model carry the term. C_A is 8 units and C_B 128, which halves it. C_F is 58 units (C_in 580), chosen on the extracted core, whose switched-node wiring raised C_C's effective value by about a sixth. There the tt step gave 15.55 Hz, 2 % below the test-mode centre, and the formula with the effective C_C from that step puts the normal-mode corner about 1 % above its own (an estimate until the model runs).
     - step at every corner and its 16 mismatch samples, and the model's corner rows once built.
   * - V4
     - Degenerating or averaging the CM sense with poly resistors needs over 100 MOhm a side at 10 nA, whose capacitance to substrate puts a pole near 850 Hz on the sense or cuts the bandwidth to about 3 kHz.
     - medium
     - The sense is MOS-only, two PMOS pairs driven through their wells with diode degeneration, followed by a second stage on cmfb. Two series PMOS clamp cmfb when both outputs fall far below it, which removes a second stable state at ff_hot.
     - cmsense at every corner sweeps the sense alone to 260 mV a side. loop gives the CM loop's phase margin.
   * - V5
     - Once the fast settle lands, ready rises near 5.09 ms, so a step at 2.5 ms would find ready low.
     - medium
     - The step comes at 5.2 ms and the run ends at 17.3 ms.
     - step at every corner.

Corner closure
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - With C_B at 128 units each shorted output carries about 2.5 pF during hold. At ss_cold the CM loop drove the outputs to 1.48 V while the bias started, and the one NMOS tail unit of pull-down brought them back at 0.76 V/ms, so they were still 280 mV below vcm when hold fell. Their return lifted x through C_F, and the step bench found x 21 mV above vx.
     - high
     - The NMOS tail has eight units against the PMOS tail's six, which doubles the pull-down. The output common mode then settles 0.5 ms before hold falls at ss_cold.
     - step at every corner checks x against vx at the step, at most 10 mV.
   * - C2
     - On the extracted core at ss, 0 °C, vdda 1.98 V and vddd 1.62 V, the response bench's operating point fell back to a transient one with x 410 mV off vx, and the bench reported 15.8 dB of gain as if it were a result.
     - medium
     - The static benches start Newton from the levels that converged runs found (outputs at 0.80 V, 0.76 V in the loop deck, vx and x at 0.527 V, vcm at 0.80 V), and give no figure when x lies more than 20 mV from vx. Nodesets at the schematic's tt levels had still left tt with vdda 1.98 V and vddd 1.62 V without an operating point.
     - make crossings (doc/crossings.md), and response, noise and loop at every corner.

Logic and model
---------------

These cases were found by simulation once the logic had its fast settle and dither and the real-number model ran. They change no part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - With the dither, the transfer lands anywhere in its feedback period, and the ripple that this leaves on the pads is not part of the fitted step model. At tt the fitted test-mode corner fell from 15.57 Hz with the transfer fixed in the first sample period to 14.74 Hz, and the fast settle alone moved it by under 0.1 %.
     - low
     - None at first. Replaced by H3: test mode now keeps its transfer in the first sample period, and normal mode keeps the dither.
     - step at every corner and over mismatch, and the model's agreement, which runs the same logic.
   * - M2
     - The part of C_C's switched node that does not move with its lower plate (about 4 fF of wiring and junctions) and the switches' charge add to x at every transfer, so x's common mode settles 85 mV above vx at tt (67 mV at ss_cold, 105 mV at ff_hot). The fast settle brings the first 5 mV within 5 ms, and the model's power-up record takes 8 s to settle. The upper input window at ss_cold shrinks from 126 mV to about 60 mV.
     - medium
     - Not fixed at first. Replaced by H1: the xeq bench measured the equilibrium on the transistors, 46 mV above vx at tt, and the balance devices and restoring units now hold it within 5 mV in test mode.
     - The model's power-up record, and every transient bench's check of x against vx, which stays within 10 mV at their windows.

Steady state, supplies and CI cost
----------------------------------

The signed-off design was reviewed again as a part that runs for hours, with supplies that come up in any order and a tester that steps it at any time. The cases below were found by reading and by simulation of the design as it was then, and the plan was changed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - H1
     - x's steady state was never simulated on transistors. The part of C_C's switched node that does not follow its lower plate, the transfer switch's channel charge and xfer's coupling into the middle node pushed about 1.2 fC into x at every transfer against about 26 fF that returned it to vx, so x settled 46 mV above vx at tt, 45 mV at ss_cold and 43 mV at ff_hot (the xeq bench on the design before the fix). The transient benches measure within 17 ms of reset and saw 5 mV of it.
     - high
     - Fixed. The dummy unit under C_C is tied to C_C's lower plate, two shorted NMOS on the middle node, gated by xfrn, give back the switches' charge, and four MIM units from the middle node to vssa return x to vx at every transfer (doc/failures/x-steady-state-push.md, attempts in doc/attempts/x-steady-state-1.md to -4.md). C_C's switched node still carries about 3.2 to 3.6 fF, against the 1.6 fF that the plan aimed at. The model carries each side's leakage and the charge that the middle node returns to vx (C_m, from a transfer deck with x held 30 mV off vx, doc/failures/model-restoring-term.md), and its power-up record at 250 Hz ends within 0.56 mV of xeq's equilibrium (doc/model_records.md).
     - xeq at every corner: x's equilibrium in test mode and at 250 Hz within 20 mV of vx, and the smaller input window there at least 50 mV. In the run on commit a049c94, with vx about 17 mV lower, x settled between 4.5 mV below and 0.9 mV above vx in test mode, 7.5 mV below at 250 Hz at ff_hot, with a window of at least 65.3 mV. The model's power-up record (`make records`) ends 0.56 mV from xeq's equilibrium at tt.
   * - H2
     - hold ended 2 ms after the reset synchroniser released, whatever vdda did, so an analog supply enabled after the digital reset, or a dip of vdda, left x far from vx with ready high.
     - high
     - Fixed. crusa_bias gives a bias-good flag on vddd, low while the reference is not running and pulled low when vdda falls fast. The logic joins it with rst_n in front of the reset synchroniser. ready stays high for up to 1.3 µs while vdda is under 1.5 V in a 10 µs fall, because the flag trails vdda by about 1.8 µs (four attempts in doc/attempts/vdda-dip-ready-1.md to -4.md), and that row stands on the pending list.
     - late_vdda and vdda_dip at every corner, the logic's testbench with the flag, and the planted fault tests/faults/hold_ignores_bias.patch, caught by late_vdda's hold_wait_ms.
   * - H3
     - With the dither in test mode, the fitted corner depended on when the tester applied its step (14.68 to 16.03 Hz on the model at tt for steps from 5.2 ms to 30 ms).
     - high
     - Fixed. Test mode keeps its transfer in the first sample period of its feedback period, and normal mode keeps the dither. The capture's fit then still read 2.1 % high at ss_cold against a 60 ms record, because it tied the response's zero to the second pole, while the loop has a small direct part from C_B's wiring to x and the amplifier's settling within a slot. The fit now solves the zero with the amplitude (doc/failures/fit-tied-zero.md, doc/attempts/capture-error-1.md and -2.md). In the run on commit a049c94 the readings spread by at most 0.36 % and read within 0.32 % of the 60 ms record at every corner.
     - model_alone at every corner: the spread of the 12 ms readings for steps from 5.2 ms to 30 ms (at most 1 %) and their error against a 60 ms record (at most 2 %). The logic's testbench checks the fixed slot.
   * - H4
     - The logic's power was measured nowhere (234 nW by OpenROAD's report on the routed logic at tt), so the always-on power is about twice the datasheet's analog figure.
     - high
     - Fixed. The registers that change at most once a sample period take gated clocks from the kit's clock-gate cell, their next state is worked out for the sample-period boundary alone, the LFSR steps once a feedback period, the settle counter rests once hold has fallen, and the tree is eleven clkbuf_2 on the gated clocks alone (doc/logic_power.md, attempts in doc/attempts/logic-power-1.md to -3.md). The routed logic drew 240.3 nW before the gating and 49.2 nW after it. The outputs are those of the ungated logic at every clock edge (benches/logic/equivalence.sh, 520,799 comparisons). The phase buffers and the bias-good flag's last stages draw 7.9 nW from vddd, so the always-on total at tt is 281 nW. Over a 1 ms window in the fast settle the report read 120.4 nW and the routed cells at transistor level in ngspice 80.9 nW (tools/logic_spice.py, which writes the kit's model cards once a device size because ngspice's expansion of the 506 cells did not finish, doc/failures/logic-spice-expansion.md).
     - The flow bench's p_logic_nw from OpenROAD's report_power at tt, with the routed SPEF and the activity of a gate-level simulation of 64 ms of normal mode after ready, and its row logic_power (at most 60 nW). The power bench's p_drivers_nw. The logic bench for the behaviour.
   * - H5
     - The drawn core couples hold, xfer and cmfb into the two sides unequally and has no guard rings.
     - medium
     - Not done yet. It stands on the pending list (core_coupling).
     - None yet.
   * - H6
     - CI took about 160 CPU-minutes, mostly in step runs of 260 s, against 120 CPU-minutes for a machine of 2 cores.
     - medium
     - Partly fixed. The step deck runs with KLU, Gear integration, a 10 µs print step and ngspice's truncation tolerance restored, and the C_F fault reruns the model_alone bench, which has no transistor step. The whole of `.ci/run` on a clean clone of commit 0a29493 took 106.5 CPU-minutes by /usr/bin/time (16 minutes on 8 cores), within its 120, and the run on commit a58404e, with the corner settings and the logic's power, 141.3, over it, while benches that the change left alone ran 1.3 to 1.6 times longer. Two runs of commit b26300f, which changed only documents, took 123.4 and 127.9. The step run alone took 179 s of CPU at tt on a58404e against its 150 s, which stands on the pending list (ci_cost) with eight attempts in doc/attempts/ci-cost-1.md to -8.md.
     - The README's table of each bench's CPU time.
   * - H7
     - mask_next was assigned only when a feedback period ended, so Yosys's own reader took the logic as a latch, and the datasheet said that the test buffer follows test during reset.
     - low
     - Fixed. mask_next is assigned on every path, and the datasheet says that bufen is low in reset.
     - The logic bench, the flow, and `read_verilog -sv` with Yosys's own reader.
   * - H8
     - The documents promised hold's 2 ms wait for any late vdda, but the flag rises before a slowly ramping vdda reaches 1.62 V, so the wait is shorter.
     - low
     - The documents give the 10 µs edge.
     - late_vdda.
   * - P1
     - vx was set low so that x would ride up on the parasitic. With x held on vx the lower input window was 40 mV at ss_cold and 49 mV at tt.
     - high
     - Fixed. vx comes from a reference stack of four 0.55/17.5 µm NMOS in series instead of three 1/20 µm. A first stack of five 0.55/20 µm lifted vx by about 50 mV and left the upper window at 47.6 mV at the crossing of slow transistors with fast passives (ss_cold_fastrc), and the four devices lower vx by about 17 mV from there (doc/failures/crossing-upper-window.md). With x on vx both windows are at least 65 mV at every corner and crossing (`make crossings` on commit cd281b8, doc/crossings.md).
     - xeq's window at every corner, and the windows that every amplifier bench prints.
   * - P2
     - About 57 fA leaks out of each x at ff_hot, which moved x's common mode by about 14 mV at 250 Hz with the restoring strength of the time, and the model had no leakage term.
     - high
     - Fixed. With about 72 fF returning x to vx at ff_hot the leakage moves x by 3 mV at 250 Hz and 12.7 mV at 62.5 Hz, the lowest rate that the corner setting offers, so x settles 17.0 mV below vx there. The model carries each side's leakage, read from the OTA deck, and its 10 s power-up at 62.5 Hz on the ff_hot parameters ends 0.07 mV from xeq's equilibrium (doc/model_records.md).
     - xeq at every corner, which measures the leakage with the switches static and prints the equilibrium at every rate as a row. The model's records at the lowest setting.
   * - P3
     - 100 CPU-minutes could not hold the plan's own benches, and the C_F fault reran the model bench's transistor step at every corner.
     - medium
     - The C_F fault targets the model_alone bench, and the supply benches run in test mode. See H6 for what is left.
     - The README's table of each bench's CPU time.
   * - P4
     - With vddd at 0 V and vdda up, every switch's LVT PMOS half had its gate at 0 V, so the lower-plate switches joined vcm to vx and vdda drew about 1 µA.
     - medium
     - Fixed. The switch drivers sit on vdda (doc/failures/switches-without-vddd.md). The datasheet states that rst_n must be low while vddd is below 1.62 V.
     - late_vddd at every corner: vdda's current with vddd at 0 V within 100 nA of its current in reset, and x against vx when hold falls.
   * - P5
     - Any capacitance that returns x to vx also multiplies the OTA's offset at the output, and no bench printed the output offset.
     - medium
     - Fixed. The step bench prints the differential output offset over the feedback period before the step, and the level that its record of the outputs settles to under the fitted poles (settled_mv). In the run on commit a049c94 the offset before the step was −26.1 to 21.7 mV over the 16 samples and the settled offset −10.1 to 21.2 mV, so the offset before the step still carried part of the fast settle's own transient. On the model at tt the settled estimate read 5.52 mV against 5.18 mV from a 300 ms run.
     - step over the 16 mismatch samples at tt, both within 30 mV.


Power and the corner setting
----------------------------

These cases were found while the logic's power was cut and the corner setting was built. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - Q1
     - corner's two bits may settle on different clock edges when both change, so a plain two-flop synchroniser can hand the logic the code between the old and the new one for a clock period, and a boundary there starts a feedback period at the wrong rate.
     - medium
     - Fixed in the design. The synchronised code is taken only once two edges in a row have read it.
     - The logic bench, which changes both bits one at a time across an edge and for a single edge, and fails when a code read by one edge alone acts.
   * - Q2
     - On the model at the 500 Hz and 1 kHz settings, a record spaced 0.25 ms apart led the fit to keep a second pole, and it read 1 % and 8 % low.
     - low
     - Fixed. Those settings are recorded every 31 µs, and the 62.5 Hz setting every 125 µs, where the fits agree within 0.1 % with finer runs (doc/failures/model-setting-record-spacing.md).
     - model_alone at every corner, with a row for each setting's corner.
   * - Q3
     - The SDC gave corner no input delay, so the flow left the paths from corner's pins into its synchroniser untimed.
     - low
     - Fixed. corner has the same 20 ns bound into its first stage as rst_n, bias_good and test, and no hold check.
     - The flow bench's timing at both corners, whose worst setup path now starts at corner.
