# CI cost, attempt 3

Change: the step deck runs with KLU, Gear integration (`method=gear`), a 10 µs print step and `set xtrtol=7`. The power deck takes KLU, a 10 µs print step and `set xtrtol=7`, the early-release decks KLU, a 5 µs print step and `set xtrtol=7`, and the start-up deck KLU. The thd deck is unchanged. The C_F fault now targets a row of the new model_alone bench, which simulates the blocks and runs the model but runs no transistor step.

Figures of the step deck, against the default solver with a 1 µs print step: 15.562 Hz against 15.565 Hz at tt (52,167 time points against 68,915 with KLU and the trapezoidal rule at trtol 1, and 42,535 with the trapezoidal rule at xtrtol=7), 14.970 Hz against 14.987 Hz at ss_cold and 16.018 Hz against 16.039 Hz at ff_hot, so the corner moved by 0.02 %, 0.11 % and 0.13 %. Its CPU time at tt was 188 s and 214 s in two runs with the same time points, because the machine was shared, against about 270 s before. The tempco bench with it took 415 s for both runs and gave a spread of 1.0109 (15.612 Hz at 0 °C, 15.444 Hz at 70 °C). With the trapezoidal rule, xtrtol=7 with a 1 µs or 5 µs print step still fitted 15.842 Hz and 15.851 Hz at ff_hot, so the error comes from the switching edges and not from the largest step. The thd deck read 0.0725 % with the default solver, 0.0875 % with KLU alone or with KLU and Gear, and 0.0893 % with KLU and xtrtol=7. Only xtrtol made it faster (74 s against 145 s), so it keeps the default solver.

Figures of the other decks at tt, before and after: power 208.52 nW and 208.51 nW (31,255 and 16,324 time points); the early-release fast figure 0.894 mV and 0.844 mV (6,819 and 3,484 time points), and 1.043 mV and 0.981 mV at ff_hot (96 s and 23 s); the slow one 0.918 mV and 0.868 mV (38 s and 16 s), and 1.026 mV and 0.965 mV at ff_hot (83 s and 80 s); start-up 9.460 nA and 26.6 µs in both, 10.3 s and 7.9 s, and at ff_hot 12.428 nA and 8.5 µs against 12.429 nA and 8.8 µs (117 s and 88 s), within the deck's 2 µs largest step. The early-release figures moved by about 0.05 mV, a tenth of ngspice's relative tolerance on a node at 0.5 V, against their 10 mV limit.

The estimated CI total after these changes is about 110 CPU-minutes from each bench's time at tt, and about 115 with the slower start-up runs at ff_hot, against about 150 before, so with about 30 CPU-minutes of benches still to come the 120-minute limit is not met. The step deck at about 190 s is also still over its 150 s. The step runs remain most of the cost (19 in the step bench, 2 in tempco and 3 in the model bench).

Runs: `signoff sim signoff/crusa.toml BENCH --corner CORNER --samples 0 -j 1` and trial copies of the decks through a scratch configuration in build/, on commits 750e8c8 to 8aabe08, with other simulations sharing the machine.
