# Flag halfway at the operating point

With the fall detector added and the capacitor on gs left out, the power bench stopped before its first time point: "Too many analog/event-driven solution alternations" at the logic's input for the bias-good flag, after twelve rounds of gmin stepping, source stepping and the transient operating point. The benches that start from DC supplies (step, thd, power and the decks that the tempco and model benches write) all start this way. Their operating point is found only by ngspice's transient fallback, in which the reference starts up, and a gs that rose faster than about 0.05 V/µs left the flag near half of vddd at its end. Each change of the flag then reset the logic or released it, which moved the analog solution again.

gs now carries 100 fF, which holds its rise near 0.03 V/µs against the 3 nA that is left of XMg1's current while vdda holds. The power bench then started at once and gave 220.6 nW at tt. The capacitor also slows the fall detector by about 1 µs at ss_cold.
