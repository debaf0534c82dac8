# The bias-good flag at the operating point

With the bias-good flag in the circuit, the step and power decks stopped before their first time point: "Too many analog/event-driven solution alternations" at the logic's input for the flag, and "Transient solution failed". Both decks start from DC supplies, so their operating point comes from ngspice's fallbacks, which end in a short transient in which the reference starts. That transient could end with the reference still starting (the start-up node at 0.62 V and gs near 0 V in a failed mismatch sample) or running, and each change of the flag reset or released the logic, which moved the analog solution again. At tt the decks failed with `.options klu` and ran without it, but without KLU the step deck still failed in 4 of its 16 mismatch samples. A nodeset on gs did not help, and a transient fallback of 300 us made most runs fail.

drive.spice now holds gs at vdda with `.ic` while the operating point is found, so the flag is high there and the logic is left to rst_n's pulse, as before the flag existed. The node is free from the first time point on. The step and power decks also run without KLU. The decks that ramp their supplies from 0 V (startup, early_release_fast, early_release_slow, late_vdda, late_vddd and vdda_dip) have their operating point at 0 V and keep KLU.
