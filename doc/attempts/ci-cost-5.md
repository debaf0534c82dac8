# CI cost, attempt 5

Change: each of these was tried on the step deck with KLU, Gear and the 10 µs print step, one at a time, and dropped.

| Setting | Corner | CPU time | Fitted corner | Against the deck | Time points, rejected | Newton iterations |
|---|---|---|---|---|---|---|
| None (attempt 4) | tt | 171 s | 15.177 Hz | | 45,441, 7,742 | 202,876 |
| `set xtrtol=10` | tt | 147 s | 15.197 Hz | +0.13 % | 42,643, 6,847 | 190,565 |
| `set xtrtol=10` | ss_cold | 136 s | 14.782 Hz | -0.30 % | 42,163, 4,493 | 171,440 |
| `set xtrtol=10` | ff_hot | 153 s | 15.585 Hz | +0.35 % | 42,878, 7,813 | 195,390 |
| `chgtol=1e-13` | tt | 112 s | 14.903 Hz | -1.8 % | 35,654, 2,050 | 141,802 |
| `abstol=1e-11` | tt | 149 s | 15.177 Hz | 0 % | 45,416, 7,719 | 200,880 |
| `itl4=30` | tt | 153 s | 15.177 Hz | 0 % | 45,441, 7,742 | 202,880 |

xtrtol at 10 moved the corner by more than the 0.2 % that a setting may move it at ss_cold and ff_hot. A charge tolerance of 0.1 fC is close to the charge that each transfer moves, so it changed the SAFR's effective resistance. The larger current tolerance and iteration limit left the work nearly unchanged: no time point had failed Newton's limit of 10 iterations, and the time points are set by the truncation error and the breakpoints at the edges. The CPU times were taken on a shared machine and differ by up to 20 s between runs of the same work, so the iteration counts are the better measure.

Runs: trial copies of the step deck from the last whole run's run folders, under `/usr/bin/time -v` with `rusage all`, each fitted by tools/fit_corner.py with the bench's arguments.
