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
     - Rows gain, bandwidth and test_corner at ss_cold. The benches print the window and both swing margins.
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
     - Rows test_corner at every corner and test_corner_mismatch over 16 samples.
   * - S1
     - An early reset release, a few clocks after the supply is up, left x far from vx when hold fell, because the bias takes up to 1 ms to start and only the SAFR's 1.8 s time constant could correct it.
     - high
     - The logic keeps hold high for 64 clock periods (2 ms) after rst_n rises, and hold then falls at a sample-period boundary. The input common mode must be settled by then.
     - Every transient bench releases rst_n 40 us after the supply is up and checks x against vx at its window. A supply ramp with early release stands in the pending list.
