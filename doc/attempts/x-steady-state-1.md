# x's steady state, attempt 1

Change: the ring unit under C_C tied to its lower plate, cc's track next to the diffusion and mid beside it, and three restoring units from mid to vssa in the ring beside C_C, to the left for the p side and to the right for the n side.

Figures: with x held at vx and the outputs at vcm at tt, a transfer pushed 1.29 fC into xp and 0.81 fC into xn, against 1.36 fC and 1.40 fC before. The pull was 64 fF on each side, so x would settle 20 mV and 13 mV above vx. The difference between the sides is a differential output offset of about 30 mV.

Run: a transfer deck built from the model bench's, with x held at vx and 30 mV either side, through `signoff sim` on the extracted core at tt, on a working copy of the layout, not committed, based on 750e8c8.
