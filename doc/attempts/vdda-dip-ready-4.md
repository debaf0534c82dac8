# ready during a dip of vdda, attempt 4

Change: a fall detector in crusa_bias. held follows vdda through 5 MΩ and 1 pF, and a copy of a local PMOS diode (1 nA) runs from held into an NMOS diode, whose mirror at twice the current pulls gs down against 5 nA from a copy of the PMOS tail. When vdda falls faster than held follows, the copy's current grows exponentially and the flag falls. The first inverter on vddd was cut to l=0.5, and the capacitor on gs went from 50 fF to 100 fF (see below).

Figures: with vdda falling from its corner's level to 0 V in 10 µs after ready, ready_high_us was 0.178 µs at tt, 1.156 µs at ss_cold and 0 at ff_hot, where ready fell 0.6 µs before vdda reached 1.5 V. The flag fell about 1.8 µs after vdda started to fall at every corner, and vdda passes 1.5 V after 0.74 µs at ss_cold, 1.67 µs at tt and 2.42 µs at ff_hot. hold fell again 2.11, 2.20 and 2.08 ms after vdda returned, with x 0.92, 0.69 and 1.08 mV from vx. The flag draws 4 nA more at tt, and the power bench gave 220.6 nW at tt against 212.9 nW without the detector. A fall slower than about 20 mV/µs still reaches the flag only when the reference stops, near 0.7 V for a 1 ms fall.

With no capacitor on gs, the same benches gave 0 at tt and ff_hot and 0.19 µs at ss_cold, but the benches that start from DC supplies then found no operating point (the failure note "Flag halfway at the operating point"), so that version was not kept. A copy at 2 nA and a mirror at 4 nA, on crusa_bias alone and with no capacitor on gs, took the delay at ss_cold to 0.06 µs after the crossing, for 8 nA.

Run: `signoff sim signoff/crusa.toml vdda_dip --corner C -j 1` at tt, ss_cold and ff_hot, `signoff sim signoff/crusa.toml power --corner tt -j 1`, and the scratch deck of attempt 2 for crusa_bias alone, on the tree of this change.
