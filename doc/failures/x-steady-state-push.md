# x's common mode settled 45 mV above vx

Each transfer pushed about 1.4 fC into x with x on vx and the outputs at vcm, and pulled x back by 29 fF per volt, so x's common mode settled 45 mV above vx at tt, 37 mV at ss_cold and 50 mV at ff_hot (the transfer deck with x held at vx and 25 mV or 30 mV either side). Three things push: the part of C_C's switched node that does not move with its lower plate (about 3.5 fF, 0.85 fC at tt), the NMOS channels of the transfer switch, which draw their charge from x as they close and give part of it back to cc and mid as they open, and xfer's coupling into mid. The leakage out of x (58 fA at ff_hot, under 2 fA at tt and ss_cold) pulls the other way, and matters only at the normal-mode rates.

The ring unit under C_C is now tied to C_C's lower plate, so cc's line crosses cl instead of vssa, and cc's tracks sit next to the diffusion with mid beside them. Two shorted NMOS on mid, gated by xfrn, give back the switches' charge: xfrn falls just after xfer rises, while mid is joined to x, and rises only after the transfer switch has opened. The push is now 0.06 fC at tt, 0.25 fC at ss_cold and -0.25 fC at ff_hot. Four restoring units from mid to vssa in the ring beside C_C raise the pull to 69 to 90 fF, so x settles within 4 mV of vx in test mode and 7 mV at 250 Hz with the leakage.

The p side's lines from those units cross the row's xfer and chg tracks on their way to the channel, and the n side's did not. That put 0.3 fF more of xfer on the p side's mid, and the two sides' pushes differed by 0.48 fC, which at DC is a differential output offset of about 30 mV (the difference over C_C). The two tracks now reach as far past the n side's lines.
