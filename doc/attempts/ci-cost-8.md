# CI cost, attempt 8

Change: the start-up deck, with KLU, tried with `rshunt=1e15` beside the trapezoidal rule and beside Gear, because each integration method left one corner's run at about 20 Newton iterations a time point for a stretch of one ramp.

| Setting | tt | ss_cold | ff_hot |
|---|---|---|---|
| KLU, Gear (the deck as it is) | about 5 s | about 6 s | 142 s, 89,303 iterations for 4,046 points in the fast ramp |
| KLU, trapezoidal, rshunt=1e15 | 3.9 s | 3.9 s | 105 s, 188,453 iterations in the slow ramp |
| KLU, Gear, rshunt=1e15 | 3.6 s | not run | 122 s, 46,453 iterations in the fast ramp and 160,679 in the slow one |

The times are ngspice's transient analysis time of both ramps. The figures stayed within 0.5 µs and 0.001 nA of the deck's (9.463 nA and 69.8 µs at tt, 12.440 nA and 8.5 to 9.8 µs at ff_hot). No setting kept every corner fast, so the deck keeps KLU and Gear, and its run at ff_hot stays at about 2.4 CPU-minutes.

Runs: copies of benches/startup.sp with `rusage` after each ramp, through a scratch configuration in build/ that includes signoff/crusa.toml, `signoff sim build/su.toml BENCH --corner CORNER --samples 0 -j 1`, on commit a049c94 with local documentation changes only.
