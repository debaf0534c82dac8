# Model against transistors, attempt 1

Change: the first model and its bench. C_C's effective value came from the slope of one transfer's charge against V_B, read with ngspice's default tolerances.

Figures: at tt the model's test-mode corner was 15.28 Hz against the transistors' 15.55 Hz (1.7 %), and the normal-mode corner 0.990 Hz. At ss_cold the model gave 12.51 Hz against 14.97 Hz (16.4 %), and the normal-mode corner 0.791 Hz, just under 0.792 Hz. The transfer deck had read C_C's effective value as 14.5 fF at ss_cold, less than its MIM unit and its wiring to the lower plate (14.2 fF) with its other wiring besides.

Run: `signoff sim signoff/crusa.toml model --corner tt`, then `--corner ss_cold`, on commit 86b646a before the logic's fast settle and dither were merged.
