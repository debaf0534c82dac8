# The bias-good flag at the operating point

With the bias-good flag in the circuit, the step and power decks stopped before their first time point: "Too many analog/event-driven solution alternations" at the logic's input for the flag, and "Transient solution failed". Both decks started from DC supplies, so their operating point came from ngspice's fallbacks, which end in a short transient in which the reference starts. That transient could end with the reference still starting (the start-up node at 0.62 V and gs near 0 V in a failed mismatch sample) or running, and each change of the flag reset or released the logic, which moved the analog solution again. At tt the decks failed with `.options klu` and ran without it, but without KLU the step deck still failed in 4 of its 16 mismatch samples. A nodeset on gs did not help, a transient fallback of 300 us made most runs fail, and holding gs at vdda with `.ic` still left 3 of 11 samples without an operating point.

The step, thd, power and xeq decks now bring both supplies up from 0 V in 10 us (benches/include/drive.spice), so their operating point is the trivial one at 0 V, and they release rst_n at 300 us, after the reference has started and raised the flag at every corner. hold then falls at 2.34375 ms in every run, and every fixed time of those decks moved by 250 us. In the whole run on commit 771dfa2 all 16 mismatch samples of the step deck ran. The power deck still runs without KLU. The step deck took KLU again after the change, and all 16 mismatch samples then converged with the same figures as without it.
