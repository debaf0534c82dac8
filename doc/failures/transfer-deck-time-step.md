# The transfer deck stopped at ss_cold

With the restoring units on the middle node and vx re-centred, the model bench's transfer deck with the outputs below vcm stopped at ss_cold at chg's rising edge: "Timestep too small ... trouble with node vxn#branch", the ideal source that holds x at vx. Its tight tolerances (abstol 1 fA, chgtol 1e-18) could not be met on the bare source's current. Each x is now held through 1 kOhm, which delays the charge by about 7 ns against a window of 60 us, and the deck then ran at every corner.
