# KLU and the bias-good flag at the operating point

With the bias-good flag in the circuit, the step and power decks stopped before their first time point at tt: "Too many analog/event-driven solution alternations" at the logic's input for the flag, and "Transient solution failed". Both decks start from DC supplies, so their operating point comes from ngspice's transient fallback, in which the reference starts up and the flag rises. The same decks without `.options klu` started at once, with or without `set xtrtol=7`, and the power figure was the same to 0.01 nW (226.54 nW at tt), so KLU alone decided where the fallback left the flag.

The step and power decks now run with the default solver. The step deck keeps Gear integration, the 10 us print step and `set xtrtol=7`, and the power deck the 10 us print step and xtrtol. The decks that ramp their supplies from 0 V (startup, early_release_fast, early_release_slow, late_vdda, late_vddd and vdda_dip) have an operating point at 0 V and keep KLU.
