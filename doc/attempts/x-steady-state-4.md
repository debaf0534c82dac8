# x's steady state, attempt 4

Change: two restoring units a side in place of four, with the two balance devices kept.

Figures: fewer lines from the restoring units cross the row's xfer track, so the push fell to -0.13 fC and -0.30 fC at tt, 0.08 fC and -0.09 fC at ss_cold, and -0.48 fC and -0.62 fC at ff_hot, against a pull of 49 to 61 fF. At 250 Hz with the leakage, x settled 14.5 mV and 17.4 mV below vx at ff_hot. The two sides' pushes also differed by 0.16 fC at tt, a differential output offset of about 10 mV. One balance device less would move the push by about 0.7 fC, too coarse a step to recentre it, so the core keeps four units and two devices (attempt 3).

Run: the transfer deck of attempt 1 with x held at vx and 25 mV either side, and the static leakage operating point, at tt, ss_cold and ff_hot, on a working copy of the layout, not committed, based on 750e8c8.
