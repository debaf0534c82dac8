# Restoring term of the transfer read from x's level

The transfer switch's middle node is reset to vx whenever chg is high and joins x at each transfer, so each transfer should also pull x toward vx by the middle node's capacitance. To measure it, both transfer decks of the model bench held x 30 mV above vx (with the outputs at vcm + 50 mV) and 30 mV below it (outputs at vcm - 50 mV). The sum of the two sides' changes then gives the slope of a transfer's charge against V_x, and their difference the slope against V_B as before.

At tt the charge that one transfer brought into x fell by 29.4 fF per volt of V_x (30.3 fF on the p side, 28.8 fF on the n side), against 16.2 fF per volt for C_C with its parasitic, as the slope against V_B gives. The extraction gives the middle node about 6 fF of wiring (2.1 fF of it to x) besides its junctions, so about 6 fF per volt is not explained. The current into x just before the transfer changed by 8 fA only, so the difference comes with the switching and is not a leak. Because the two sides' slopes differ, the combined runs also moved C_p from 4.16 fF to 3.70 fF and each side's injected charge by 0.1 fC, and the model's test-mode corner at tt fell from 15.49 Hz to 15.05 Hz against 15.55 Hz on the transistors.

The transfer decks hold x at vx again, and the model carries no restoring term. It does carry each side's leakage out of x, which the OTA deck reads from the current in each 1 TH tie at the operating point (1.06 fA a side at tt). A restoring term needs transfer runs of their own with x off vx and the outputs at vcm, and the unexplained part of the slope must be found first.

## Fix

The model bench now runs a third transfer deck with the outputs at vcm and x held 30 mV above vx. The difference from the mean of the other two decks, side by side, gives the slope against V_x on its own, and its excess over the slope against V_B is the model's C_m, the charge that the middle node returns to vx. C_p and the injected charges come from the two decks at vx as before, so they no longer move with the two sides' unequal slopes. On the core with the four restoring units a side, C_m came to 63.6 fF at tt and 71.4 fF at ss_cold, so a transfer returns 79.3 fF at tt, against the 78.0 fF that the xeq bench found on the whole circuit in the last whole run. The model's test-mode corner at tt fell from 15.007 Hz to 14.949 Hz, 1.50 % under the transistors' 15.177 Hz (`signoff sim signoff/crusa.toml model --corner tt` on commit e7c9b34 with the change).
