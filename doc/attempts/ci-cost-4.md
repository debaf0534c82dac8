# CI cost, attempt 4

Change: the step deck takes `.options klu` again, beside Gear integration, the 10 µs print step and `set xtrtol=7`. KLU had been dropped while the supplies started at DC, because the operating point then failed in 4 of the 16 mismatch samples. Since the supplies ramp from 0 V, the operating point is the trivial one and KLU no longer plays a part in it.

Figures: with KLU the deck gave the same run as the default solver, to the digits printed. At tt both accepted 45,441 time points (45,436 in the last whole run) with 7,742 rejected and 202,876 Newton iterations against 202,648, and both fitted 15.177 Hz with x_vs_vx_mv at -0.134, offset_mv at 0.337 and every window and swing margin within 0.01 mV. At ff_hot KLU fitted 15.53 Hz, x_vs_vx_mv -1.987 and offset_mv 2.716, the same as the last whole run. All 16 mismatch samples at tt converged and fitted the same corners as the last whole run, 14.978 Hz to 15.403 Hz, with the offset from -25.75 mV to 22.42 mV. The 17 runs at tt took 43.2 CPU-minutes on two threads, 152 s a run with signoff's own work. ngspice's own accounting shows where the time goes: in a default-solver run of 201.5 s, loading the matrix took 137.9 s, factoring 31.1 s, solving 10.7 s and the truncation error 11.6 s. KLU cut factor and solve together from 41.8 s to 25.3 s, and the rest is the same work.

CPU time at tt, one thread: 200.0 s with the default solver and 171.4 s with KLU, run side by side on the shared machine. Later runs with KLU on a quieter machine took 149 s to 153 s, and the default solver was not rerun then, so about 16 s of the difference is KLU's and the rest is the machine's load. Two thirds of the accepted time points fall within 10 ns after a clock edge (about 42 in every 15.6 µs slot once hold has fallen), so the print step and the largest step don't matter, and the saved vectors are 13 of the 1,771 unknowns.

Kept. The step deck alone still needs about 185 s on a quiet machine, against its 150 s, and the whole run comes to an estimated 133 to 138 CPU-minutes, against 120.

Runs: trial copies of the step deck at tt and ff_hot from the last whole run's run folders, under `/usr/bin/time -v` with `rusage all`, and `signoff sim signoff/crusa.toml step --corner tt -j 2` with all 16 mismatch samples.
