# Capture against the long record, attempt 1

Change: the model_alone bench, which fits the production capture (12 ms from the step, tools/fit_corner.py) for steps at 5.2, 6, 7, 8, 10, 15, 20 and 30 ms after reset, and a step at 5.2 ms over 60 ms, on the model with each corner's parameters.

Figures: the largest error of a 12 ms reading against the 60 ms record's corner was 0.55 % at tt, 2.08 % at ss_cold and 0.52 % at ff_hot, against at most 2 %. At ss_cold the readings were 14.887 Hz to 14.907 Hz and the record gave 14.603 Hz. The readings spread by 0.10 %, 0.13 % and 0.09 %, so the time of the step does not matter now that test mode's transfer stays in one sample period. Fitting the same ss_cold record over 20, 30, 45 and 60 ms gave 14.661, 14.618, 14.606 and 14.603 Hz, so the long record's corner has converged and the 12 ms window itself reads about 2 % high at ss_cold. Its second pole also moves with the window (159 Hz over 12 ms, 165 Hz over 60 ms), so the response is not exactly the fitted second-order form.

The transistors show the same at ss_cold. A copy of the step deck run to 65.3 ms fitted 14.970 Hz over the 12 ms window, as the step bench does, and 14.631, 14.565, 14.525 and 14.496 Hz over 20, 30, 45 and 60 ms, so the 12 ms reading lies 3.3 % above the 60 ms one there. On the transistors the long fits had not settled by 60 ms, by 0.2 % between 45 ms and 60 ms. That run took 680 s of CPU.

Runs: `signoff sim signoff/crusa.toml model_alone --corner tt` (and ss_cold, ff_hot) with `-j 1`, tools/fit_corner.py on the record that the ss_cold run wrote, and the step deck with `.tran 10u 65.3m` through a scratch configuration in build/ at ss_cold, on commit 0b3b1a8.
