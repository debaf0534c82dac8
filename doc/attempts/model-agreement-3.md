# Model against transistors, attempt 3

Change: the model solves its charge equations with the plates that were on x and on the output before each edge, and changes them only after the edge is shared (doc/failures/model-edge-totals.md). The block simulations and the parameters are those of attempt 2.

Figures:

| Corner | Normal-mode corner, model | Test-mode corner, model | Test-mode corner, transistors | Agreement |
|---|---|---|---|---|
| tt | 1.0064 Hz | 14.679 Hz | 14.739 Hz | 0.41 % |
| ss_cold | 0.9572 Hz | 14.060 Hz | 14.128 Hz | 0.48 % |
| ff_hot | 1.0454 Hz | 15.239 Hz | 15.260 Hz | 0.14 % |

x's common mode at the step was 5.29 mV above vx in the model at tt and 5.03 mV on the transistors.

Run: `signoff sim signoff/crusa.toml model --corner tt`, then `--corner ss_cold` and `--corner ff_hot`, one at a time, on commit 018cb66.
