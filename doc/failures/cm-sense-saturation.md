# Common-mode sense saturated under a full-scale tone

The first common-mode sense was two NMOS pairs in weak inversion, each comparing one output with vcm, with a diode load mirrored into the NMOS tail. A weak-inversion pair is linear over only a few n·U_T, so at 260 mV from vcm its common-mode gain fell to 0.3 % of its small-signal value at tt. The loop then had no authority at the peaks of a 300 mVrms tone, and its single stage also left a static error of 25 mV at tt, because the injection had to move away from its nominal share of the tails. The sense sweep (benches/cmsense.sp) gives the old sense a common-mode error of 1332 mV at tt, 2695 mV at ss_cold and 509 mV at ff_hot.

The fix is a sense with well-driven PMOS pairs and diode source degeneration, which keeps at least 90 % of its gain at 260 mV, followed by a second stage (the injection device on the high-impedance node cmfb) with Miller capacitors from fbp and fbn. Its sweep error is 11 to 15 mV over the corners and the static output offset is about 2 mV.

Two trials on the way failed. With lvt input devices and their gates on vssa, the sources sat only 12 mV above the mirror nodes, so the inputs ran in triode and the gain was a tenth of the expected value. Without the Miller capacitors, the loop gain with two high-impedance nodes crossed unity near 9 kHz with 220 degrees of lag.
