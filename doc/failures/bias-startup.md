# Bias start-up

A capacitor from vdda that lifts the injector's gate (su) starts the beta multiplier on both supply ramps, but without it the multiplier stayed below 1 fA for the whole 2.5 ms run at tt and ss_cold. A capacitor alone only acts while vdda moves, so a DC path was wanted. Holding su with the off-state leakage of an NMOS failed, because in this kit a PMOS at zero V_SG leaks more than an NMOS at zero V_GS (0.9 pA against 0.1 pA at tt), and su stayed at 1.53 V.

The detector is now a long PMOS from vbp to su with its gate on vbn and its body on vdda. With the multiplier off it has nearly all of vdda as V_SG and lifts su, and once the multiplier runs its V_SG falls to vbp - vbn with body effect. At ff_hot, judged from su, it then carries well under 0.1 nA against the 10 nA release. With the detector alone the 1 ms ramp at ss_cold left the multiplier at 0.03 nA from 0.5 ms to 0.95 ms, because the release already won at that current, and it settled 113 us after the ramp. The capacitor was put back beside the detector, and the reference settles within 36 us of the end of either ramp at every corner.
