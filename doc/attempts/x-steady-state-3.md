# x's steady state, attempt 3

Change: shorted NMOS on mid gated by xfrn (minimum size, repeated), one and then two a side.

Figures: with one device the push at tt was 0.69 fC and 0.71 fC, so x would settle 9 mV above vx. With two it was 0.06 fC and 0.08 fC at tt, 0.25 fC and 0.24 fC at ss_cold, and -0.25 fC and -0.20 fC at ff_hot. With the pull of 69 to 90 fF, x settles within 1 mV of vx at tt, 2.8 mV above it at ss_cold and 3.6 mV below it at ff_hot in test mode. At 250 Hz, with the leakage out of x (58 fA a side at ff_hot), x settles 6.9 mV below vx at ff_hot, and 16.8 mV below it at 62.5 Hz.

Run: the same transfer deck with x held at vx and 25 mV either side, and an operating point with the switches static and x held at vx for the leakage, at tt, ss_cold and ff_hot, on a working copy of the layout, not committed, based on 750e8c8.
