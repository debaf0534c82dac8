# ready during a dip of vdda, attempt 3

Change: the 50 fF on gs was left out, so that gs follows vdda down with less lag.

Figures: on crusa_bias alone with the same 10 µs fall, the flag fell 5.2 µs after vdda crossed 1.5 V at tt (6.5 µs with the capacitor), 7.2 µs at ss_cold (8.2 µs) and 3.6 µs at ff_hot (4.6 µs). The trip stays near 0.4 V of vdda, set by the inverter, so the gain is about 1 µs, and gs then has nothing to hold it low against the inverters' coupling from vddd while vdda is out. The change was not kept.

Run: the scratch deck of attempt 2 through `signoff sim` at tt, ss_cold and ff_hot on the tree of commit 56fcbad.
