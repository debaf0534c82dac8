# Loop bench read 430 degrees of phase margin

The first version of benches/loop.sp took the phase margin as 180 degrees plus the continuous phase of the loop gain at the crossing. Tian's result for the common-mode loop passes through a resonance near 4 Hz, below the start of the sweep at 10 Hz, so its first phase point reads +155 degrees where -205 degrees is meant, the unwrapped phase stays a whole turn off, and the bench printed 430 degrees at tt. The bench now wraps the phase at the crossing into (-180, 180] and reads a positive phase as a lag past 180 degrees, which gives 67 degrees at tt and can only err towards a smaller margin. A step of 20 pA into both outputs of the closed amplifier at tt moved the output common mode by 0.26 mV, undershot by 0.1 mV and settled within a few milliseconds without further ringing, which fits a stable loop with a margin of this size.
