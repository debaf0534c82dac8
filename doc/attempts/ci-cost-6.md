# CI cost, attempt 6

Change: the start-up deck takes Gear integration beside KLU. With the trapezoidal rule its run at tt spent nearly all of its time in the first microseconds of the fast ramp, at 25 Newton iterations a time point (184,819 iterations for 5,856 accepted and 1,701 rejected points), while ss_cold and ff_hot took about 5 s.

| Corner | CPU time before | CPU time after | iref_na before | iref_na after | time_us before | time_us after |
|---|---|---|---|---|---|---|
| tt | 115.6 s | 6.3 s | 9.460 | 9.463 | 69.6 | 68.8 |
| ss_cold | 5.7 s | 6.2 s | 7.668 | 7.668 | 59.6 | 59.8 |
| ff_hot | 5.3 s | 5.3 s | 12.440 | 12.440 | 8.0 | 9.1 |

The settling times moved by up to 1.1 µs, within the deck's 2 µs largest step, against a limit of 1000 µs, and the current by 0.003 nA against a limit of 2 nA. Kept. `signoff sim signoff/crusa.toml startup --corner tt -j 1` then gave 9.463 nA and 68.8 µs in 8.6 s of CPU.

Runs: trial copies of the start-up deck from the last whole run's run folders under `/usr/bin/time -v`, before and after side by side at ss_cold and ff_hot, and the `signoff sim` run above.

In the whole run on commit a049c94 the deck took 5 s at tt and 6 s at ss_cold, but 220 s of wall time at ff_hot, and `signoff sim signoff/crusa.toml startup --corner ff_hot -j 1` then took 142 s of CPU. The trial copies at ff_hot had not run the corner's models. So Gear moved the slow run from tt to ff_hot, and the deck as a whole takes about as long as before (ci-cost-8.md).
