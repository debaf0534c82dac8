# CI cost, attempt 7

Change: the fast early-release deck takes Gear integration beside KLU, the 5 µs print step and `set xtrtol=7`. Its run at ff_hot was the slowest of the three corners, because the first microseconds of the 10 µs ramp took nanosecond time steps under the trapezoidal rule.

| Corner | CPU time before | CPU time after | x_error_mv before | x_error_mv after |
|---|---|---|---|---|
| tt | 21 s in the last whole run | 13.1 s | 0.653 | 0.638 |
| ss_cold | 17 s in the last whole run | 11.9 s | 0.042 | 0.058 |
| ff_hot | 120.0 s | 18.8 s | 0.563 | 0.600 |

The figure moved by under 0.04 mV against its 10 mV limit. Kept. `signoff sim signoff/crusa.toml early_release_fast --corner ff_hot -j 1` then gave 0.6 mV.

The slow early-release deck with Gear took 98 s at ff_hot and read 0.588 mV against 0.552 mV. Its run before the change was not repeated beside it (113 s of wall time in the last whole run), so that deck was left as it was.

Runs: trial copies of both decks from the last whole run's run folders under `/usr/bin/time -v`, the fast deck at ff_hot before and after side by side, and the `signoff sim` run above.
