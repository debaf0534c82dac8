# ready during a dip of vdda, attempt 1

Change: the bias-good flag of crusa_bias as committed. The sense node gs follows vdda through a copy of the PMOS tail, carries 50 fF to vssa, and drives two minimum inverters on vddd (w=0.42 l=1).

Figures: with vdda falling from its corner's level to 0 V in 10 µs after ready, ready stayed high 6.33 µs at tt and 4.46 µs at ff_hot with vdda under 1.5 V. The flag falls only once gs, and vdda with it, is below the first inverter's threshold, about 0.4 V at tt. hold then fell again 2.14 ms (tt) and 2.08 ms (ff_hot) after vdda returned, with x 0.94 mV and 1.04 mV from vx.

Run: `signoff sim signoff/crusa.toml vdda_dip --corner C -j 1` on commit 67b6641 at tt and ff_hot.
