# Model against transistors, attempt 2

Change: the transfer decks run with Gear integration, reltol 1e-5, abstol 1 fA, chgtol 1e-18 C and a 10 ns largest step (doc/failures/model-transfer-tolerance.md), and each side has its own injected charge. The logic with its fast settle and dither was merged before these runs.

Figures: C_C's effective value read 16.2 fF at tt, 18.5 fF at ss_cold and 13.9 fF at ff_hot. The model's test-mode corner was 15.50 Hz against 14.74 Hz at tt (5.15 %), 14.90 Hz against 14.13 Hz at ss_cold (5.44 %) and 16.01 Hz against 15.26 Hz at ff_hot (4.92 %). The normal-mode corner was 1.061 Hz, 1.013 Hz and 1.096 Hz. Every row was met, with the model about 5 % high at every corner.

A transistor step at tt that saved C_B, C_A and C_C's plates showed that each transfer moved the output by 0.02461 times V_B over its feedback period, against 0.02474 in the model, and that ideal charge sharing with the extraction's C_A and C_B, driven by the transistors' own output, predicted their V_B within 0.3 %. The same check on the model's own record found V_B 5.3 % above its ideal charge sharing, so the error was in the model (doc/failures/model-edge-totals.md).

Run: `signoff sim signoff/crusa.toml model --corner tt`, then ss_cold and ff_hot, on commit 1c16e6b and its parent.
