# CI cost, attempt 2

Change: the step deck with KLU and a 10 µs print step also ran `set xtrtol=7` before `run`. ngspice lowers the truncation tolerance trtol from 7 to 1 whenever XSPICE devices are present, and the control variable xtrtol sets it instead.

Figures: at tt the run took 143 s (42,535 time points against 68,915) and fitted 15.549 Hz against 15.565 Hz (-0.10 %). At ss_cold it took 150 s and fitted 14.969 Hz against 14.987 Hz (-0.12 %). At ff_hot it took 142 s and fitted 15.851 Hz against 16.039 Hz (-1.17 %), which is far outside the 0.2 % that an option may move the corner. The thd deck with the same setting took 74 s against 145 s, but THD read 0.0893 % against 0.0725 %. The setting was kept for the power deck (208.51 nW against 208.52 nW, 16,324 time points against 31,255) and the early-release decks (x_error_mv 0.84 and 0.87 mV against 0.89 and 0.92 mV at tt), and dropped for the step and thd decks.

Trials beside it, each at tt with KLU and a 10 µs print step: xtrtol=4 took 184 s and fitted 15.561 Hz; reltol=2e-3 with xtrtol=7 fitted 15.370 Hz (-1.25 %); bypass=1 fitted 14.774 Hz; and an operating point by the transient fallback alone (`optran 0 0 0 100n 10u 0`) left x 33.7 mV above vx at the step, so that deck gave no figure.

Runs: trial copies of benches/step.sp, thd.sp, power.sp, early_release_fast.sp and early_release_slow.sp through a scratch configuration in build/, `signoff sim ... --corner tt` (and ss_cold, ff_hot for the step) with `-j 1`, on commit 750e8c8.
